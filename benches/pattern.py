#!/usr/bin/env python3
# ------------------------------------------------------------------
# pattern.py   whole-macro write and read pattern bench
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from retain import ageing, pattern  # noqa: E402

HIERARCHY = ["spice/array16x16.sp", "spice/row_decoder.sp", "spice/sram16x16.sp"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BENCH_CELLS = ["sg13g2_buf_2", "sg13g2_inv_1"]
BITS = ROWS = 16
SHIFT = 0.025

# Time steps: 20 ps output step and a 200 ps ceiling keep the 100 ps input
# edges and the sense-amplifier resolution resolved, while the long quiet
# part of each cycle costs few points. Gear integration, because the
# trapezoidal rule stopped on the CLK buffer at ss and 0 C.
STEP, MAXIMUM_STEP = "20p", "200p"


def fail(message):
    print(f"pattern: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as missing:
        fail(f"{missing} is not set; run this bench through signoff")


# ==================================================================
# Netlist
# ==================================================================

def subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def kit_cells(wanted, defined):
    """The bench's own kit cells, taken from the kit's file unless the netlist has them."""
    if not KIT_CELLS.is_file():
        fail(f"no standard-cell netlist at {KIT_CELLS}")
    text = KIT_CELLS.read_text()
    found = []
    for name in wanted:
        if name.lower() in defined:
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            fail(f"{name} is not in {KIT_CELLS}")
        found.append(match[0])
    return "\n".join(found)


def netlist(cells, aged):
    text = Path(cells).read_text()
    for path in HIERARCHY:
        text += "\n" + (ROOT / path).read_text()
    if aged:
        text = ageing.age_netlist(text, shift=SHIFT * aged)
    return text + "\n" + kit_cells(BENCH_CELLS, subcircuits(text)) + "\n"


# ==================================================================
# Deck
# ==================================================================

def deck(header, cells_path, cycles, vdd):
    points = pattern.stimulus(cycles, vdd=vdd)
    pins = ["CLK", "RST_N", "CE", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
    lines = [f"* pattern at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"', f'.include "{cells_path}"', ".option klu method=gear", ""]

    # supplies: buffers and loads on their own
    lines += ["VDD vdd 0 {vdd}", "VIO vio 0 {vdd}", ""]

    # inputs through kit buffers
    for pin in pins:
        node = pin.lower()
        lines.append(f"V{pin} s_{node} 0 {pattern.pwl(points[pin])}")
        lines.append(f"XB{pin} {node} s_{node} vio 0 sg13g2_buf_2")
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines.append("")
    lines.append("XDUT " + " ".join(pin.lower() for pin in pins) + f" {outputs} vdd 0 sram16x16")

    # each output drives a kit inverter
    lines += [f"XL{bit} load{bit} q{bit} vio 0 sg13g2_inv_1" for bit in range(BITS)]

    saved = ["v(clk)"] + [f"v(q{bit})" for bit in range(BITS)] + ["v(xdut.sae)", "i(vdd)"]
    saved += [f"v(xdut.wl{row})" for row in range(ROWS)]
    saved += [f"v(xdut.bl{bit})" for bit in range(BITS)] + [f"v(xdut.blb{bit})" for bit in range(BITS)]
    lines += ["", ".save " + " ".join(saved), f".tran {STEP} {pattern.stop_time(cycles):.6g} 0 {MAXIMUM_STEP}", ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata wave.txt " + " ".join(saved), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    (folder / "pattern.sp").write_text(text)
    before = os.times()
    with open(folder / "pattern.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "pattern.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    log_text = (folder / "pattern.log").read_text(errors="replace")
    bad = [line for line in log_text.splitlines() if re.search(r"(?i)^\s*error|timestep too small|aborted", line)]
    if done.returncode != 0 or bad or not (folder / "wave.txt").is_file():
        fail(f"ngspice failed (exit {done.returncode}): {'; '.join(bad[:2]) or 'no waveform'}; see {folder}/pattern.log")
    return cpu


def main():
    told = environment()
    folder = Path(told["dir"])
    vdd = float(told["vdd"])
    aged = float(os.environ.get("SIGNOFF_AGED", "0") or 0)
    cycles = pattern.sequence()

    cells_path = folder / ("netlist_aged.spice" if aged else "netlist.spice")
    cells_path.write_text(netlist(told["netlist"], aged))
    cpu = simulate(folder, deck(told["header"], cells_path, cycles, vdd))

    wave = pattern.read_wrdata(folder / "wave.txt")
    result = pattern.score(wave, cycles, vdd=vdd)
    start, stop = pattern.standby_window(cycles)
    standby = -pattern.mean_current(wave, "i(vdd)", start, stop)
    if standby <= 0:
        fail(f"the supply delivered {standby:g} A in standby; check the current's sign")
    times = pattern.edges(cycles)
    energies = [pattern.cycle_energy(wave, "i(vdd)", times[i], times[i] + pattern.PERIOD, vdd, standby)
                for i, cycle in enumerate(cycles) if cycle.kind == "read"]

    print(f"errors = {result['errors']}")
    if "access_ns" in result:
        print(f"access_ns = {result['access_ns']:.4f}")
    for read in result["reads"]:
        if read["word"] != read["expected"]:
            print(f"wrong read in cycle {read['cycle']}, row {read['address']}: {read['word']:04X} for {read['expected']:04X}")
    print(f"standby_ua = {standby * 1e6:.4f}")
    print(f"read_energy_pj = {sum(energies) / len(energies) * 1e12:.4f}")
    print(f"split_mv = {pattern.sense_split(wave, cycles, vdd=vdd) * 1e3:.2f}")
    print(f"underdrive_mv = {(vdd - pattern.read_level(wave, cycles)) * 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
