#!/usr/bin/env python3
# ------------------------------------------------------------------
# sense.py   read split at sense enable against amplifier offset
# ------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
from macro import BITS, ROWS  # noqa: E402
from retain import pattern  # noqa: E402

# Row 15 is read. In the checkerboard (bit (r + c) mod 2 on q) it holds
# 1 in column 14 and 0 in column 15, so one read gives both polarities.
ROW = 15
COLUMNS = {14: "read1", 15: "read0"}
OFFSET_COLUMN = 15

EDGE = 100e-12
# RST_N reaches all sixteen amplifiers, and at ss its buffer took 0.4 ns
# to lift them, so the clock waits 1 ns after the release.
RESET_RELEASE, CLOCK_EDGE = 0.5e-9, 1.5e-9
STEP, MAXIMUM_STEP = "20p", "200p"

# Q is taken this long after the clock edge, where the run stops.
SETTLE = 6e-9

# loads on the shared lines of the columns that are not built (fF): the
# top level's 15 fF of wire, precharge gates on PRE_N, write-driver gates
# on WR; the search circuit has no decoder, so its WLEN and RD carry the
# NAND3 inputs and clamp switches instead. SAE carries the other columns'
# amplifiers themselves (AMPLIFIERS), since the drawn amplifier loads it
# with about 9.5 fF of its own wiring besides its gates, where 2.2 fF of
# gate had been assumed, and the split at SAE follows that load.
WIRE = 15
PRECHARGE, DRIVER, NAND3, CLAMP = 2.6, 3.2, 1.4, 0.6
READ_LOADS = {
    "sae":   WIRE,
    "pre_n": WIRE + 14 * PRECHARGE,
    "wr":    WIRE + 14 * DRIVER,
    "wlen":  WIRE,
    "rd":    WIRE,
}
SEARCH_LOADS = {
    "sae":   WIRE,
    "pre_n": WIRE + 16 * PRECHARGE,
    "wr":    WIRE + 16 * DRIVER,
    "wlen":  WIRE + 16 * NAND3,
    "rd":    WIRE + 16 * CLAMP,
}

# estimated wires of the schematic array and replica column (fF)
SCHEMATIC_WIRES = {"bitline": 10, "word_line": 12}

# Offset search: bisection over +-250 mV in 9 steps (1 mV), at the levels
# that the read has at SAE. The higher input sits at the read's higher
# bitline and the other is lowered by the step's differential, as one
# bitline of a read falls and the other stays near VDD. A search at the
# read's common mode put the pair near 0.63 V, where the amplifier never
# decided within its window, and found a mean offset of 68 to 88 mV at ss.
# The offset amplifier's output is read after WINDOW times the data
# amplifier's own SAE to Q of this read: a step near the offset decides
# more slowly than the read's full split, and a window of exactly one read
# took a few mV of that delay into the offset. Within UNDECIDED of mid-rail
# (as a share of VDD) the output has not settled. Each step stops SLACK
# after that point.
SEARCH_MV, STEPS = 250, 9
WINDOW, SLACK = 2.0, 0.3e-9
UNDECIDED, NEAR_MV = 0.3, 10.0

# Solver. KLU gave the sparse solver's figures to 0.01 mV at every corner
# with 12 to 18 % less CPU, and 58 % less at ss, where the sparse solver's
# operating points fell back to source stepping. The 1 Tohm shunts are
# kept out of the first run: at ss they pulled the stack nodes of the
# amplifiers and drivers off their leakage levels at t = 0 and moved the
# offset found by up to 20 mV. Sample 15 at sf still stops on the CLK
# input buffer 2.41 ns into the read, on KLU and on the sparse solver
# alike, and goes through only with the shunts, so a run that stops is
# repeated with them, as macro.simulate does by default, and says so.

KIT = ["sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_nor2b_1", "sg13g2_and2_1", "sg13g2_or2_1"]
FIGURES = ["sae", "split_read1", "split_read0", "common", "high", "decide_ns", "q_read1", "q_read0", "acc_clear_ns",
           "search_sae", "offset_found_mv"]


def fail(message):
    print(f"sense: {message}", file=sys.stderr)
    sys.exit(1)


# ==================================================================
# Array slice
# ==================================================================
# The read runs on the array's own devices and wires, cut down to the
# columns that are sensed and the row that is read. Nets of the columns
# left out are tied to their quiet level: bitlines to VDD, cells to the
# checkerboard value.

CELL_NET = re.compile(r"(?i)^xr(\d+)c(\d+)_(q|qb)$")
BITLINE = re.compile(r"(?i)^(BL|BLB)(\d+)$")
WORD_LINE = re.compile(r"(?i)^WL(\d+)$")


def stored(row, column, side):
    """1 when the node holds VDD in the checkerboard."""
    bit = (row + column) % 2
    return bit if side.lower() == "q" else 1 - bit


def array_slice(text, name, columns, row=None):
    """Columns and one row of array16x16 as their own subcircuit, and the wiring on each of its nets (fF)."""
    body = macro.subcircuit(text, "array16x16").splitlines()
    ports = [f"BL{column}" for column in columns] + [f"BLB{column}" for column in columns]
    ports += [f"WL{index}" for index in range(ROWS)] + ["VDD", "VSS"]
    extracted = macro.is_extracted("\n".join(body))

    def kept(net):
        cell = CELL_NET.match(net)
        if cell:
            return int(cell[2]) in columns or int(cell[1]) == row
        line = BITLINE.match(net)
        return bool(line) and int(line[2]) in columns

    def mapped(net):
        if kept(net) or WORD_LINE.match(net) or net.upper() in ("VDD", "VSS"):
            return net
        cell = CELL_NET.match(net)
        if cell:
            return "VDD" if stored(int(cell[1]), int(cell[2]), cell[3]) else "VSS"
        if BITLINE.match(net):
            return "VDD"
        raise macro.BenchError(f"array16x16 net {net} is neither a bitline, a word line nor a cell node")

    lines = [f".subckt {name} " + " ".join(ports)]
    wires = {}
    for line in body[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise macro.BenchError("continuation lines in array16x16 are not read")
        kind = fields[0][0].upper()
        if kind == "X" and not extracted:
            cell = re.match(r"(?i)^xr(\d+)c(\d+)$", fields[0])
            if not cell or (int(cell[2]) not in columns and int(cell[1]) != row):
                continue
            lines.append(" ".join([fields[0]] + [mapped(net) for net in fields[1:4]] + fields[4:]))
        elif kind == "X":
            count = next(index for index, field in enumerate(fields) if "=" in field) - 2
            nets = fields[1:1 + count]
            if any(kept(net) for net in nets):
                lines.append(" ".join([fields[0]] + [mapped(net) for net in nets] + fields[1 + count:]))
        elif kind == "C":
            first, second = fields[1], fields[2]
            if not any(kept(net) or WORD_LINE.match(net) for net in (first, second)):
                continue
            first, second = mapped(first), mapped(second)
            if first == second or {first.upper(), second.upper()} <= {"VDD", "VSS"}:
                continue
            lines.append(" ".join([fields[0], first, second] + fields[3:]))
            for net in (first, second):
                wires[net.upper()] = wires.get(net.upper(), 0.0) + farads(fields[3]) * 1e15
        else:
            raise macro.BenchError(f"array16x16 line not read: {line}")
    lines.append(f".ends {name}")
    return "\n".join(lines), wires, extracted


def farads(value):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"(?i)([-+0-9.e]+)([afpnu]?)f?", value)
    if not match:
        raise macro.BenchError(f"capacitor value {value} in array16x16 is not read")
    return float(match[1]) * scale.get(match[2].lower(), 1.0)


def initial_states(instance, extracted, columns, rows):
    settings = []
    for row in rows:
        for column in columns:
            high, low = ("q", "qb") if stored(row, column, "q") else ("qb", "q")
            settings.append(f".ic v({macro.cell_node(instance, extracted, row, column, high)})={{vdd}} "
                            f"v({macro.cell_node(instance, extracted, row, column, low)})=0")
    return settings


# ==================================================================
# Deck
# ==================================================================

def stimulus(vdd):
    ramp = EDGE / 0.8
    return {
        "CLK":   [(0.0, 0.0), (CLOCK_EDGE - ramp / 2, 0.0), (CLOCK_EDGE + ramp / 2, vdd)],
        "RST_N": [(0.0, 0.0), (RESET_RELEASE - ramp / 2, 0.0), (RESET_RELEASE + ramp / 2, vdd)],
        "CE":    [(0.0, vdd)],
        "WE":    [(0.0, 0.0)],
        **{f"A{bit}": [(0.0, ((ROW >> bit) & 1) * vdd)] for bit in range(4)},
    }


def front(title, header, cells_path, vdd, pins):
    """Supplies, inputs through kit buffers, and the mode and access flops as sram_ctrl maps them."""
    points = stimulus(vdd)
    lines = [title, f'.include "{header}"', f'.include "{cells_path}"', macro.OPTIONS, ""]
    lines += ["VDD vdd 0 {vdd}", "VIO vio 0 {vdd}", ""]

    # inputs through kit buffers
    for pin in pins:
        node = pin.lower()
        lines.append(f"V{pin} s_{node} 0 {pattern.pwl(points[pin])}")
        lines.append(f"XB{pin} {node} s_{node} vio 0 sg13g2_buf_2")

    # mode and access flops
    lines += [
        "",
        "XGACC acc_clear_n done  rst_n vdd 0 sg13g2_nor2b_1",
        "XGRD  rd_next     we    ce    vdd 0 sg13g2_nor2b_1",
        "XGWE  we_next     we    ce    vdd 0 sg13g2_and2_1",
        "XFACC acc clk ce      acc_clear_n vdd 0 sg13g2_dfrbpq_1",
        "XFRD  rd  clk rd_next rst_n       vdd 0 sg13g2_dfrbpq_1",
        "XFWE  weq clk we_next rst_n       vdd 0 sg13g2_dfrbpq_1",
    ]

    # Reset holds the flops at 0. Without the hint, the operating point of
    # every search step took three times the iterations of its transient.
    lines.append(".nodeset v(acc)=0 v(rd)=0 v(weq)=0")

    # replica path
    lines += [
        "",
        "XRT clk rst_n acc weq rd rbl rwl wlen wr pre_n sae done vdd 0 replica_timing",
        "XRC rbl rwl vdd 0 replica_column",
    ]
    return lines


def amplifiers(count):
    """Amplifiers of the columns left out, on SAE, each deciding a full split as a read does."""
    return [f"XSAL{index} vdd 0 sae rst_n sal{index} vdd 0 sense_amp" for index in range(count)]


def loads(table, schematic_replica):
    lines = [f"XCW{name} {name} 0 cparasitic c={load:.4g}f" for name, load in table.items()]
    if schematic_replica:
        lines += [f"XCWrbl rbl 0 cparasitic c={SCHEMATIC_WIRES['bitline']}f",
                  f"XCWrwl rwl 0 cparasitic c={SCHEMATIC_WIRES['word_line']}f"]
    return lines


def read_deck(header, cells_path, vdd, read_slice, extracted, schematic_replica):
    pins = ["CLK", "RST_N", "CE", "WE"] + [f"A{bit}" for bit in range(4)]
    lines = front(f"* sense read at {os.environ.get('SIGNOFF_CORNER', '')}", header, cells_path, vdd, pins)

    # address flops, cleared by reset unless a word line may be up
    lines.append("XGADR addr_clear_n rst_n wlen vdd 0 sg13g2_or2_1")
    lines += [f"XFA{bit} aq{bit} clk a{bit} addr_clear_n vdd 0 sg13g2_dfrbpq_1" for bit in range(4)]

    # rows and the read slice of the array
    word_lines = " ".join(f"wl{index}" for index in range(ROWS))
    bitlines = " ".join([f"bl{column}" for column in COLUMNS] + [f"blb{column}" for column in COLUMNS])
    lines += [
        "",
        read_slice,
        f"XDEC aq0 aq1 aq2 aq3 wlen rd {word_lines} vdd 0 row_decoder",
        f"XREAD {bitlines} {word_lines} vdd 0 read_slice",
    ]
    if not extracted:
        lines += [f"XCW{line}{column} {line}{column} 0 cparasitic c={SCHEMATIC_WIRES['bitline']}f"
                  for column in COLUMNS for line in ("bl", "blb")]
        lines += [f"XCWwl{index} wl{index} 0 cparasitic c={SCHEMATIC_WIRES['word_line']}f" for index in range(ROWS)]
    lines += loads(READ_LOADS, schematic_replica) + amplifiers(BITS - len(COLUMNS))

    # sensed columns
    for column in COLUMNS:
        lines += [
            f"XPRE{column} pre_n bl{column} blb{column} vdd 0 precharge",
            f"XWD{column} 0 wr bl{column} blb{column} vdd 0 write_driver",
            f"XSA{column} bl{column} blb{column} sae rst_n q{column} vdd 0 sense_amp",
            f"XQL{column} ql{column} q{column} vio 0 sg13g2_inv_1",
        ]
    lines += [""] + initial_states("xread", extracted, list(COLUMNS), range(ROWS))
    lines += initial_states("xread", extracted, [column for column in range(16) if column not in COLUMNS], [ROW])

    # ==============================================================
    # Read
    # ==============================================================
    stop = CLOCK_EDGE + SETTLE
    saved = ["v(vdd)", "v(clk)", "v(acc)", "v(rd)", "v(done)", "v(wlen)", "v(rbl)", "v(rwl)", "v(sae)",
             f"v(wl{ROW})"] + [f"v({line}{column})" for column in COLUMNS for line in ("bl", "blb", "q")]
    one, zero = (next(column for column, name in COLUMNS.items() if name == read) for read in ("read1", "read0"))
    lines += [
        "",
        ".save " + " ".join(saved),
        ".control",
        f"tran {STEP} {stop:.6g} 0 {MAXIMUM_STEP}",
        "let half = v(vdd)[0] / 2",
        "meas tran sae when v(sae)=$&half rise=1",
        "meas tran done_rise when v(done)=$&half rise=1",
        "meas tran acc_fall when v(acc)=$&half fall=1",
        f"meas tran q_rise when v(q{next(column for column, name in COLUMNS.items() if name == 'read1')})=$&half rise=1",
    ]
    for column in COLUMNS:
        lines += [
            f"meas tran bl{column}_sae find v(bl{column}) at=sae",
            f"meas tran blb{column}_sae find v(blb{column}) at=sae",
            f"meas tran q{column}_end find v(q{column}) at={stop * 0.999:.6g}",
        ]
    lines += [
        f"let split_read1 = (bl{one}_sae - blb{one}_sae) * 1000",
        f"let split_read0 = (blb{zero}_sae - bl{zero}_sae) * 1000",
        "let common = (" + " + ".join(f"bl{column}_sae + blb{column}_sae" for column in COLUMNS)
        + f") / {2 * len(COLUMNS)}",
        f"let high = (bl{one}_sae + blb{zero}_sae) / 2",
        "let decide_ns = (q_rise - sae) * 1e9",
        f"let q_read1 = q{one}_end",
        f"let q_read0 = q{zero}_end",
        "let acc_clear_ns = (acc_fall - done_rise) * 1e9",
    ]
    for name in ("sae", "split_read1", "split_read0", "common", "high", "decide_ns", "q_read1", "q_read0",
                 "acc_clear_ns"):
        lines.append(f'echo "{name} = $&{name}"')
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt " + " ".join(saved),
        "",
        "* search on the second circuit, at this read's bitline levels",
        "set search_high = $&high",
        f"let window = (q_rise - sae) * {WINDOW:g}",
        "set window = $&window",
        f"let search_stop = sae + window + {SLACK:.6g}",
        "set search_stop = $&search_stop",
        "source search.sp",
        f"set lo = -{SEARCH_MV / 1000}",
        f"set hi = {SEARCH_MV / 1000}",
        f"repeat {STEPS}",
        "  let mid = ($lo + $hi) / 2",
        "  set mid = $&mid",
        "  let drop_p = 0",
        "  let drop_n = mid",
        "  if mid < 0",
        "    let drop_p = 0 - mid",
        "    let drop_n = 0",
        "  end",
        "  let level_p = $search_high - drop_p",
        "  let level_n = $search_high - drop_n",
        "  alter vhp dc = $&level_p",
        "  alter vhn dc = $&level_n",
        f"  tran {STEP} $search_stop 0 {MAXIMUM_STEP}",
        "  let half = v(vdd)[0] / 2",
        "  meas tran search_sae when v(sae)=$&half rise=1",
        "  let decided_at = search_sae + $window",
        "  meas tran out find v(qo) at=$&decided_at",
        "  let out = out / v(vdd)[0] - 0.5",
        "  if out > 0",
        "    set hi = $mid",
        "  else",
        "    set lo = $mid",
        "  end",
        '  echo "search step $mid $&out"',
        "end",
        "let offset_found_mv = ($lo + $hi) / 2 * 1000",
        'echo "search_sae = $&search_sae"',
        'echo "offset_found_mv = $&offset_found_mv"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def search_deck(header, cells_path, vdd, load_slice, extracted, schematic_replica, wire):
    """The replica path again, firing a second amplifier whose inputs are held at the search levels."""
    pins = ["CLK", "RST_N", "CE", "WE"]
    lines = front(f"* sense offset search at {os.environ.get('SIGNOFF_CORNER', '')}", header, cells_path, vdd, pins)
    lines += loads(SEARCH_LOADS, schematic_replica) + amplifiers(BITS - 1)

    # Bitline copy: the sensed column with its word lines low. Switches
    # hold both inputs at the search levels and open one stage ahead of
    # SAE, so the inputs float into the decision and take its kickback as
    # bitlines do. They follow the SAE latch, not the read-done pulse,
    # which ends as DONE clears ACC and closed them again mid-decision.
    word_lines = " ".join("0" for _ in range(ROWS))
    lines += [
        "",
        load_slice,
        f"XLOAD inp inn {word_lines} vdd 0 load_slice",
        "XPREO vdd inp inn vdd 0 precharge",
        "XWDO 0 0 inp inn vdd 0 write_driver",
        "XOFF inp inn sae rst_n qo vdd 0 sense_amp",
        "XOL ol qo vio 0 sg13g2_inv_1",
        "VHP hold_p 0 {vdd}",
        "VHN hold_n 0 {vdd}",
        ".model hold sw vt={vdd/2} vh=0 ron=100 roff=1e12",
        "SHP inp hold_p xrt.sae_n 0 hold",
        "SHN inn hold_n xrt.sae_n 0 hold",
    ]
    if not extracted:
        lines += [f"XCW{node} {node} 0 cparasitic c={wire}f" for node in ("inp", "inn")]
    lines += [""] + initial_states("xload", extracted, [OFFSET_COLUMN], range(ROWS))
    lines += ["", ".save v(vdd) v(sae) v(qo) v(inp) v(inn)", ".end", ""]
    return "\n".join(lines)


# ==================================================================
# Run
# ==================================================================

def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}


def main():
    try:
        run()
    except macro.BenchError as error:
        fail(str(error))


def run():
    told = macro.environment()
    folder = Path(told["dir"])
    vdd = float(told["vdd"])

    text = macro.netlist(told["netlist"], hierarchy=["spice/array16x16.sp", "spice/row_decoder.sp"], kit=KIT)
    read_slice, _, extracted = array_slice(text, "read_slice", list(COLUMNS), ROW)
    load_slice, wires, _ = array_slice(text, "load_slice", [OFFSET_COLUMN])
    schematic_replica = not macro.is_extracted(macro.subcircuit(text, "replica_column"))
    cells_path = folder / "netlist.spice"
    cells_path.write_text(text)

    search = folder / "search.sp"
    search.write_text(search_deck(told["header"], cells_path, vdd, load_slice, extracted,
                                  schematic_replica, SCHEMATIC_WIRES["bitline"]))
    cpu = macro.simulate(folder, "sense", read_deck(told["header"], cells_path, vdd, read_slice, extracted,
                                                    schematic_replica),
                         before_retry=lambda: search.write_text(macro.with_retry_options(search.read_text())))

    # the log of the run that went through, after a repeat if there was one
    log_path = next(path for path in (folder / "sense_retry.log", folder / "sense.log") if path.is_file())
    log = log_path.read_text(errors="replace")
    bad = [line.strip() for line in log.splitlines()
           if re.search(r"(?i)no such vector|not found|can't find|equals what|source stepping failed", line)]
    if bad:
        fail(f"ngspice: {'; '.join(bad[:2])}; see {log_path}")

    # Gmin stepping can fall short of an operating point, and source
    # stepping then finds it. Every analysis must end with one.
    analyses = len(re.findall(r"(?m)^Initial Transient Solution", log))
    if analyses != STEPS + 1 or log.count("Starting source stepping") != log.count("Source stepping completed"):
        fail(f"{analyses} of the {STEPS + 1} transients found an operating point; see {log_path}")
    found = figures(log)
    if missing := [name for name in FIGURES if name not in found]:
        fail(f"ngspice printed no {', '.join(missing)}; see {log_path}")
    if not (found["q_read1"] > vdd / 2 and found["q_read0"] < vdd / 2):
        fail(f"the columns read {found['q_read1']:.3f} V and {found['q_read0']:.3f} V for 1 and 0, "
             "so the split is no margin")
    if found["acc_clear_ns"] <= 0:
        fail(f"ACC fell {found['acc_clear_ns']:.3f} ns from DONE, not after it")
    offset = found["offset_found_mv"]
    steps = [(float(mid) * 1000, float(out)) for mid, out in re.findall(r"(?m)^search step (\S+) (\S+)\s*$", log)]
    if len(steps) != STEPS:
        fail(f"the search logged {len(steps)} of its {STEPS} steps; see {log_path}")

    # A step near the offset can still be resolving when its output is read,
    # and its sign still steers the search. Further out it means a broken
    # amplifier.
    undecided = [mid for mid, out in steps if abs(out) < UNDECIDED]
    if far := [mid for mid in undecided if abs(mid - offset) > NEAR_MV]:
        fail(f"the offset amplifier was undecided {WINDOW * found['decide_ns']:.3g} ns after SAE at {far[0]:.2f} mV, "
             f"{abs(far[0] - offset):.2f} mV from the offset found")
    if abs(offset) > SEARCH_MV * 0.99:
        fail(f"the offset lies at the edge of the +-{SEARCH_MV} mV search")

    split1, split0 = found["split_read1"], found["split_read0"]
    print(f"split_mv = {min(split1, split0):.3f}")
    print(f"split_read1_mv = {split1:.3f}")
    print(f"split_read0_mv = {split0:.3f}")
    print(f"offset_mv = {offset:.3f}")
    print(f"margin_mv = {min(split1, split0) - abs(offset):.3f}")
    print(f"margin_read1_mv = {split1 - offset:.3f}")
    print(f"margin_read0_mv = {split0 + offset:.3f}")
    print(f"common_mode_v = {found['common']:.4f}")
    print(f"high_bitline_v = {found['high']:.4f}")
    print(f"decide_ns = {found['decide_ns']:.4f}")
    print(f"bitline_wire_ff = {wires.get(f'BL{OFFSET_COLUMN}', SCHEMATIC_WIRES['bitline']):.3f}")
    print(f"acc_clear_ns = {found['acc_clear_ns']:.4f}")
    print(f"undecided_steps = {len(undecided)}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
