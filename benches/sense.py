#!/usr/bin/env python3
# ------------------------------------------------------------------
# sense.py   bitline split at sense enable against amplifier offset
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROWS = 16

# loads of the 15 columns that the bench leaves out, on the shared lines (fF):
# sense-amplifier tails on SAE, precharge gates on PRE_N, driver gates on WR,
# and 16 NAND3 inputs on WLEN, each with the top level's 15 fF of wire
OTHER_COLUMNS = {"sae": 15 + 15 * 2.2, "pre_n": 15 + 15 * 2.6, "wr": 15 + 15 * 3.2, "wlen": 15 + 16 * 1.4}

# offset search: bisection over +-250 mV in 14 steps (0.03 mV); +-80 mV
# left 8 of 150 samples at its edge
SEARCH_MV, STEPS = 250, 14


def fail(message):
    print(f"sense: {message}", file=sys.stderr)
    sys.exit(1)


def deck(header, cells, vdd):
    lines = [f"* sense at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"', f'.include "{cells}"', ""]
    lines += ["VDD vdd 0 {vdd}", ""]

    # control, as sram_ctrl gives it: two reads at 50 MHz, row 0 then row 1
    edge = "0.1n"
    lines += [
        "* control inputs",
        f"VCLK clk   0 pwl(0 0 2n 0 2.1n {{vdd}} 12n {{vdd}} 12.1n 0 22n 0 22.1n {{vdd}} 32n {{vdd}} 32.1n 0)",
        f"VRST rst_n 0 pwl(0 0 1n 0 1.1n {{vdd}})",
        f"VACC acc   0 pwl(0 0 2.2n 0 2.3n {{vdd}} 6.2n {{vdd}} 6.3n 0 22.2n 0 22.3n {{vdd}} 26.2n {{vdd}} 26.3n 0)",
        "VWEQ weq   0 0",
        "VRD  rd    0 pwl(0 0 2.2n 0 2.3n {vdd})",
        "VDIN din   0 0",
        "VSL0 sel0  0 pwl(0 {vdd} 15n {vdd} 15.1n 0)",
        "VSL1 sel1  0 pwl(0 0 15n 0 15.1n {vdd})",
        "",
        "* replica path",
        "XRT clk rst_n acc weq rd rbl rwl wlen wr pre_n sae done vdd 0 replica_timing",
        "XRC rbl rwl vdd 0 replica_column",
        "XCRBL rbl 0 cparasitic c=10f",
        "XCRWL rwl 0 cparasitic c=12f",
    ]
    lines += [f"XCW{name} {name} 0 cparasitic c={load:.4g}f" for name, load in OTHER_COLUMNS.items()]

    # one data column: rows 0 and 1 driven, the rest held off
    lines += ["", "* data column", "XWL0 sel0 vdd wlen rd wl0 vdd 0 wl_driver", "XWL1 sel1 vdd wlen rd wl1 vdd 0 wl_driver"]
    lines += ["XCWL0 wl0 0 cparasitic c=12f", "XCWL1 wl1 0 cparasitic c=12f"]
    for row in range(ROWS):
        word_line = f"wl{row}" if row < 2 else "0"
        lines.append(f"XC{row} bl blb {word_line} vdd 0 bitcell")
    lines += [
        "XPRE pre_n bl blb vdd 0 precharge",
        "XWD din wr bl blb vdd 0 write_driver",
        "XSA bl blb sae rst_n q vdd 0 sense_amp",
        "XQL ql q vdd 0 sg13g2_inv_1",
        "XCBL bl 0 cparasitic c=10f",
        "XCBLB blb 0 cparasitic c=10f",
    ]

    # cells alternate, so row 0 reads 1 and row 1 reads 0
    settings = []
    for row in range(ROWS):
        high, low = ("q", "qb") if row % 2 == 0 else ("qb", "q")
        settings += [f"v(xc{row}.{high})={{vdd}}", f"v(xc{row}.{low})=0"]
    lines += [".ic " + " ".join(settings), ""]

    # second amplifier for the offset, inputs near the read common mode
    lines += [
        "* offset amplifier",
        "VCM  cm    0 {vdd-0.05}",
        "VDIF dif   0 0",
        "EINP inp cm dif 0 0.5",
        "EINN inn cm dif 0 -0.5",
        f"VSAO saeo  0 pwl(0 0 1.5n 0 1.55n {{vdd}})",
        "XOFF inp inn saeo rst_n qo vdd 0 sense_amp",
        "XOL  ol qo vdd 0 sg13g2_inv_1",
        "",
        ".save v(bl) v(blb) v(sae) v(q) v(qo) v(vdd)",
        ".control",
        "tran 20p 40n 0 100p",
        "let half = v(vdd)[0] / 2",
        "meas tran sae1 when v(sae)=$&half rise=1",
        "meas tran sae2 when v(sae)=$&half rise=2",
        "meas tran split1 find v(bl) at=sae1",
        "meas tran split1b find v(blb) at=sae1",
        "meas tran split2 find v(bl) at=sae2",
        "meas tran split2b find v(blb) at=sae2",
        "meas tran q_read1 find v(q) at=11n",
        "meas tran q_read2 find v(q) at=31n",
        "let read1 = (split1 - split1b) * 1000",
        "let read0 = (split2b - split2) * 1000",
        "echo \"split_read1_mv = $&read1\"",
        "echo \"split_read0_mv = $&read0\"",
        "echo \"q_read1 = $&q_read1\"",
        "echo \"q_read0 = $&q_read2\"",
        "",
        "* the search lives in the constants plot, which every run sees",
        "setplot const",
        f"let lo = -{SEARCH_MV / 1000}",
        f"let hi = {SEARCH_MV / 1000}",
        "let step = 0",
        f"while step < {STEPS}",
        "  let mid = (lo + hi) / 2",
        "  alter vdif dc = $&mid",
        "  tran 10p 2.5n 0 50p",
        "  let out = v(qo)[length(v(qo)) - 1] - v(vdd)[length(v(vdd)) - 1] / 2",
        "  if out > 0",
        "    let hi = mid",
        "  else",
        "    let lo = mid",
        "  end",
        "  let step = step + 1",
        "end",
        "let offset = (lo + hi) / 2 * 1000",
        "echo \"offset_found_mv = $&offset\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        found[name] = float(value)
    return found


def main():
    try:
        header, cells, folder, vdd = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR", "VDD"))
    except KeyError as missing:
        fail(f"{missing} is not set; run this bench through signoff")
    folder, vdd = Path(folder), float(vdd)

    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    load = re.search(r"(?ims)^\.subckt\s+sg13g2_inv_1\s.*?^\.ends\b[^\n]*", kit)[0]
    (folder / "bench_cells.spice").write_text(Path(cells).read_text() + "\n" + load + "\n")
    (folder / "sense.sp").write_text(deck(header, folder / "bench_cells.spice", vdd))
    with open(folder / "sense.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "sense.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "sense.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.search(r"(?i)^\s*error|timestep too small|aborted|failed", line)]
    if done.returncode or bad:
        fail(f"ngspice failed (exit {done.returncode}): {'; '.join(bad[:2])}; see {folder}/sense.log")

    found = figures(text)
    wanted = ["split_read1_mv", "split_read0_mv", "q_read1", "q_read0", "offset_found_mv"]
    if missing := [name for name in wanted if name not in found]:
        fail(f"ngspice printed no {', '.join(missing)}; see {folder}/sense.log")
    if not (found["q_read1"] > vdd / 2 and found["q_read0"] < vdd / 2):
        fail(f"the column read {found['q_read1']:.3f} V and {found['q_read0']:.3f} V for 1 and 0, so its split is no margin")
    offset = found["offset_found_mv"]
    if abs(offset) > SEARCH_MV * 0.99:
        fail(f"the offset lies at the edge of the +-{SEARCH_MV} mV search")

    split = min(found["split_read1_mv"], found["split_read0_mv"])
    print(f"split_mv = {split:.3f}")
    print(f"offset_mv = {offset:.3f}")
    print(f"margin_mv = {split - abs(offset):.3f}")
    print(f"margin_read1_mv = {found['split_read1_mv'] - offset:.3f}")
    print(f"margin_read0_mv = {found['split_read0_mv'] + offset:.3f}")


if __name__ == "__main__":
    main()
