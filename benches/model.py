#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py   model parameters from block runs, model against macro
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
import pattern as pattern_bench  # noqa: E402
import sense  # noqa: E402
from macro import BITS, ROOT, ROWS  # noqa: E402
from retain import model, pattern  # noqa: E402
from retain.pattern import Cycle  # noqa: E402

# ==================================================================
# Settings
# ==================================================================

# Supplies of the fits, with the corner's own added; they span the sweep.
FIT_SUPPLIES = (0.98, 1.08, 1.20, 1.32)
SWEEP_SUPPLIES = [round(0.98 + 0.02 * index, 2) for index in range(18)]

# Read path: row 9 reads 1 in column 0 with the whole row on its word
# line, then row 6 reads 0 in the same column.
COLUMN, FIRST_ROW, SECOND_ROW = 0, 9, 6
EDGE = 100e-12
RESET_RELEASE, FIRST_EDGE = 1.0e-9, 4.0e-9
SETTLE = 8e-9
READ_STEP, READ_MAXIMUM_STEP = "10p", "50p"

# read path events at half the supply
READ_EVENTS = {
    "clk1":     ("v(clk)", "rise=1"),
    "acc1":     ("v(acc)", "rise=1"),
    "wlen1":    ("v(wlen)", "rise=1"),
    "wl1":      (f"v(wl{FIRST_ROW})", "rise=1"),
    "rwl1":     ("v(rwl)", "rise=1"),
    "det1":     ("v(xrt.det)", "rise=1"),
    "done1":    ("v(done)", "rise=1"),
    "sae1":     ("v(sae)", "rise=1"),
    "accoff1":  ("v(acc)", "fall=1"),
    "wlenoff1": ("v(wlen)", "fall=1"),
    "q1":       ("v(q)", "rise=1"),
    "clk2":     ("v(clk)", "rise=2"),
    "sae2":     ("v(sae)", "rise=2"),
    "q0":       ("v(q)", "fall=1"),
}

# shared lines of the 15 columns that the read path leaves out (fF)
READ_LOADS = {
    "sae":   sense.WIRE,
    "pre_n": sense.WIRE + 15 * sense.PRECHARGE,
    "wr":    sense.WIRE + 15 * sense.DRIVER,
    "wlen":  sense.WIRE,
    "rd":    sense.WIRE,
}

# Capacitance is taken at the middles of four equal steps of each swing:
# RBL from VDD to the detector's trip, a data bitline through 200 mV.
# The trip point itself is left out, where the detector's gain multiplies
# its gate-drain capacitance.
LOAD_LEVELS = 4
BITLINE_SWING = 0.2

# word-line sweep and cell-current range (V)
WORD_LINE_STEP = 0.01
CURRENT_SPAN = 0.4
CURRENT_STEP = 0.01

# Offset search on one amplifier: inputs held at a common mode 80 mV
# below VDD, 9 halvings of +-100 mV, each read 2 ns after SAE.
OFFSET_COMMON = 0.08
OFFSET_SEARCH, OFFSET_STEPS = 0.100, 9
OFFSET_SAE, OFFSET_STOP = 1.0e-9, 3.0e-9

# write flip: the word line ramps from 0 to 1.5 VDD in 100 ns, both directions
RAMP = 100e-9

# Transistor run and model: four writes, then four reads whose words
# differ in every bit from the one before, the first from the 0 of reset.
SEQUENCE = [
    Cycle("reset", None, 0),
    Cycle("write", 6, 0xFFFF),
    Cycle("write", 9, 0x0000),
    Cycle("write", 0, 0x5555),
    Cycle("write", 15, 0xAAAA),
    Cycle("read", 6, 0xFFFF),
    Cycle("read", 9, 0x0000),
    Cycle("read", 0, 0x5555),
    Cycle("read", 15, 0xAAAA),
]

KIT = ["sg13g2_buf_2", "sg13g2_inv_1"]
MODEL_SOURCES = [ROOT / "model/sram16x16_model.sv", ROOT / "rtl/sram_ctrl.sv"]


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise macro.BenchError(f"ngspice printed {name} = {value}, not a number") from None
    return found


def log_figures(folder, name, wanted):
    """Figures of a run's log, from its repeat if there was one; every wanted name must be there."""
    path = next(path for path in (folder / f"{name}_retry.log", folder / f"{name}.log") if path.is_file())
    found = figures(path.read_text(errors="replace"))
    missing = [item for item in wanted if item not in found or not math.isfinite(found[item])]
    if missing:
        raise macro.BenchError(f"{name}: ngspice printed no {', '.join(missing[:4])}; see {path}")
    return found


def supply_tag(supply):
    return f"{supply:.3f}".replace(".", "v")


# ==================================================================
# Block decks
# ==================================================================

def levels_deck(header, cells_path, corner_vdd, supplies):
    """Thresholds, the word-line level of one driver, and the replica cells' read current."""
    low, high = min(supplies) - 0.02, max(supplies) + 0.02
    lines = [f"* model levels at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"',
             f'.include "{cells_path}"', macro.SPARSE_OPTIONS, ""]

    # constant-current thresholds, 100 nA a square
    lines += [
        f"VTH vth 0 {corner_vdd}",
        "XTN gn gn 0 0 sg13_lv_nmos w=1.30u l=0.13u",
        "ITN vth gn 1u",
        "XTP gp gp vth vth sg13_lv_pmos w=1.30u l=0.13u",
        "ITP gp 0 1u",
        "",
    ]

    # one selected driver in a read: select, WLEN and RD all at VDD
    lines += [f"VDW vdw 0 {corner_vdd}", "XWL vdw vdw vdw vdw wl vdw 0 wl_driver", ""]

    # replica column, RBL held at its own VDD, RWL swept
    lines += [f"VDC vdc 0 {corner_vdd}", f"VRWL rwl 0 {corner_vdd}", "VRBL vdc rbl 0",
              "XRC rbl rwl vdc 0 replica_column", ""]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"let vtn = v(gn)", f"let vtp = {corner_vdd} - v(gp)",
              'echo "vtn = $&vtn"', 'echo "vtp = $&vtp"',
              f"dc VDW {low:.3f} {high:.3f} {WORD_LINE_STEP}",
              "wrdata word_line.txt v(vdw) v(wl)"]
    for index, supply in enumerate(supplies):
        lines += [f"alter VDC dc = {supply}",
                  f"dc VRWL {supply - CURRENT_SPAN:.3f} {supply + 0.005:.3f} {CURRENT_STEP}",
                  f"wrdata cell_current_{index}.txt v(vdc) v(rwl) i(vrbl)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def loads_deck(header, cells_path, column_slice, extracted, schematic_replica, supplies):
    """Detector trip, and RBL and data bitline capacitance at the levels they pass in a read."""
    lines = [f"* model bitline loads at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"',
             f'.include "{cells_path}"', macro.SPARSE_OPTIONS, "", f"VSUP sup 0 {supplies[0]}", ""]

    # replica bitline with its timing block idle
    lines += ["VRBL rbl 0 dc 0 ac 1",
              "XRT 0 sup 0 0 0 rbl rwl wlen wr pre_n sae done sup 0 replica_timing",
              "XRC rbl rwl sup 0 replica_column"]
    if schematic_replica:
        lines.append(f"XCWrbl rbl 0 cparasitic c={sense.SCHEMATIC_WIRES['bitline']}f")

    # data column with its word lines low, precharge, write driver and amplifier off
    word_lines = " ".join("0" for _ in range(ROWS))
    lines += ["", column_slice, f"XCOL bl blb {word_lines} sup 0 column_slice",
              "VBL bl 0 dc 0 ac 1", "VBLB blb sup 0",
              "XPRE sup bl blb sup 0 precharge", "XWD 0 0 bl blb sup 0 write_driver",
              "XSA bl blb 0 sup q sup 0 sense_amp", "XQL ql q sup 0 sg13g2_inv_1"]
    if not extracted:
        lines += [f"XCW{node} {node} 0 cparasitic c={sense.SCHEMATIC_WIRES['bitline']}f" for node in ("bl", "blb")]

    # Values pass from one analysis to the next as strings, because each
    # analysis starts a plot of its own.
    lines += ["", ".control"]
    for index, supply in enumerate(supplies):
        lines += [f"alter VSUP dc = {supply}", f"alter VBL dc = {supply}",
                  f"dc VRBL 0 {supply:.4f} 0.005",
                  f"meas dc trip_{index} when v(xrt.det)={supply / 2:.5f} fall=1",
                  f'echo "trip_{index} = $&trip_{index}"',
                  f"set trip = $&trip_{index}"]
        for step in range(LOAD_LEVELS):
            share = (step + 0.5) / LOAD_LEVELS
            lines += [f"let level = {supply} - {share} * ({supply} - $trip)",
                      "alter VRBL dc = $&level", f"alter VBL dc = {supply - share * BITLINE_SWING:.4f}",
                      "ac lin 1 1e6 1e6",
                      f"let rbl_ff_{index}_{step} = abs(imag(i(vrbl))) / (2 * pi * 1e6) * 1e15",
                      f"let bl_ff_{index}_{step} = abs(imag(i(vbl))) / (2 * pi * 1e6) * 1e15",
                      f'echo "rbl_ff_{index}_{step} = $&rbl_ff_{index}_{step}"',
                      f'echo "bl_ff_{index}_{step} = $&bl_ff_{index}_{step}"']
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata loads.txt v(bl)", ".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(header, cells_path, supply):
    """One amplifier fired through a kit buffer with its inputs held apart, halved towards its offset."""
    ramp = EDGE / 0.8
    common = supply - OFFSET_COMMON
    sae = pattern.pwl([(0.0, 0.0), (OFFSET_SAE - ramp / 2, 0.0), (OFFSET_SAE + ramp / 2, supply)])
    reset = pattern.pwl([(0.0, 0.0), (0.3e-9, 0.0), (0.3e-9 + ramp, supply)])
    lines = [f"* model sense offset at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"',
             f'.include "{cells_path}"', macro.SPARSE_OPTIONS, "",
             f"VDD vdd 0 {supply}", f"VSAE s_sae 0 {sae}", f"VRST s_rst 0 {reset}",
             "XBSAE sae s_sae vdd 0 sg13g2_buf_2", "XBRST rst_n s_rst vdd 0 sg13g2_buf_2",
             f"VBL bl 0 {common}", f"VBLB blb 0 {common}",
             "XSA bl blb sae rst_n q vdd 0 sense_amp", "XQL ql q vdd 0 sg13g2_inv_1", "",
             ".control", "set wr_singlescale", "set wr_vecnames"]

    def trial(difference):
        return [f"let level_p = {common} + {difference} / 2", f"let level_n = {common} - {difference} / 2",
                "alter VBL dc = $&level_p", "alter VBLB dc = $&level_n",
                f"tran 10p {OFFSET_STOP:.4g} 0 20p", f"let out = v(q)[length(v(q)) - 1] / {supply} - 0.5"]

    # both ends must decide their own way
    lines += trial(f"{OFFSET_SEARCH}") + ['echo "end_high = $&out"']
    lines += trial(f"-{OFFSET_SEARCH}") + ['echo "end_low = $&out"']
    lines += [f"set lo = -{OFFSET_SEARCH}", f"set hi = {OFFSET_SEARCH}", f"repeat {OFFSET_STEPS}",
              "  let mid = ($lo + $hi) / 2", "  set mid = $&mid"]
    lines += ["  " + line for line in trial("$mid")]
    lines += ["  if out > 0", "    set hi = $mid", "  else", "    set lo = $mid", "  end", "end",
              "let offset_mv = ($lo + $hi) / 2 * 1000", 'echo "offset_mv = $&offset_mv"',
              "wrdata offset.txt v(q)", ".endc", ".end", ""]
    return "\n".join(lines)


def write_deck(header, cells_path, supplies):
    """One cell and write driver on each supply; the word line ramps through the flip, 0 then 1."""
    lines = [f"* model write flip at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"',
             f'.include "{cells_path}"', macro.SPARSE_OPTIONS, ""]
    stop = 2 * RAMP + 12e-9
    for index, supply in enumerate(supplies):
        top = 1.5 * supply
        ramp = pattern.pwl([(0.0, 0.0), (2e-9, 0.0), (2e-9 + RAMP, top), (4e-9 + RAMP, 0.0),
                            (10e-9 + RAMP, 0.0), (10e-9 + 2 * RAMP, top)])
        data = pattern.pwl([(0.0, 0.0), (5e-9 + RAMP, 0.0), (5.1e-9 + RAMP, supply)])
        lines += [f"VDD{index} vdd{index} 0 {supply}", f"VWL{index} wl{index} 0 {ramp}",
                  f"VDIN{index} din{index} 0 {data}",
                  f"XWD{index} din{index} vdd{index} bl{index} blb{index} vdd{index} 0 write_driver",
                  f"XCELL{index} bl{index} blb{index} wl{index} vdd{index} 0 bitcell",
                  f".ic v(xcell{index}.q)={supply} v(xcell{index}.qb)=0", ""]
    lines += [f".tran 20p {stop:.6g} 0 20p", "", ".control", "run"]
    for index, supply in enumerate(supplies):
        lines += [f"meas tran start0_{index} find v(xcell{index}.q) at=2n",
                  f"meas tran start1_{index} find v(xcell{index}.qb) at={RAMP + 10e-9:.6g}",
                  f"meas tran flip0_{index} find v(wl{index}) when v(xcell{index}.q)=v(xcell{index}.qb) cross=1",
                  f"meas tran flip1_{index} find v(wl{index}) when v(xcell{index}.q)=v(xcell{index}.qb) cross=2"]
        lines += [f'echo "{name}_{index} = $&{name}_{index}"' for name in ("start0", "start1", "flip0", "flip1")]
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata write.txt v(wl0)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_deck(header, cells_path, supply, read_slice, extracted, schematic_replica):
    """The macro's read path on its own blocks, one column sensed: a read of 1, then of 0."""
    period = pattern.PERIOD
    second = FIRST_EDGE + period
    stop = second + SETTLE
    ramp = EDGE / 0.8

    def steps(changes, initial):
        points, level = [(0.0, initial)], initial
        for time, new in changes:
            points += [(time - ramp / 2, level), (time + ramp / 2, new)]
            level = new
        return pattern.pwl(points)

    address_change = second - period / 4
    stimulus = {
        "CLK":   steps([(FIRST_EDGE, supply), (FIRST_EDGE + period / 2, 0.0), (second, supply)], 0.0),
        "RST_N": steps([(RESET_RELEASE, supply)], 0.0),
        "CE":    pattern.pwl([(0.0, supply)]),
        "WE":    pattern.pwl([(0.0, 0.0)]),
    }
    for bit in range(4):
        first, then = (FIRST_ROW >> bit) & 1, (SECOND_ROW >> bit) & 1
        changes = [(address_change, then * supply)] if then != first else []
        stimulus[f"A{bit}"] = steps(changes, first * supply)

    lines = [f"* model read path at {os.environ.get('SIGNOFF_CORNER', '')}, {supply} V", f'.include "{header}"',
             f'.include "{cells_path}"', macro.OPTIONS, "", f"VDD vdd 0 {supply}", f"VIO vio 0 {supply}", ""]

    # inputs through kit buffers
    for pin, points in stimulus.items():
        node = pin.lower()
        lines += [f"V{pin} s_{node} 0 {points}", f"XB{pin} {node} s_{node} vio 0 sg13g2_buf_2"]

    # control, replica, rows and the sensed column
    word_lines = " ".join(f"wl{row}" for row in range(ROWS))
    data = " ".join("0" for _ in range(BITS))
    outputs = " ".join(f"dq{bit}" for bit in range(BITS))
    lines += [
        "",
        f"XCTRL clk rst_n ce we a0 a1 a2 a3 {data} done wlen aq0 aq1 aq2 aq3 {outputs} weq rd acc vdd 0 sram_ctrl",
        "XRT clk rst_n acc weq rd rbl rwl wlen wr pre_n sae done vdd 0 replica_timing",
        "XRC rbl rwl vdd 0 replica_column",
        f"XDEC aq0 aq1 aq2 aq3 wlen rd {word_lines} vdd 0 row_decoder",
        read_slice,
        f"XREAD bl{COLUMN} blb{COLUMN} {word_lines} vdd 0 read_slice",
        f"XPRE pre_n bl{COLUMN} blb{COLUMN} vdd 0 precharge",
        f"XWD dq{COLUMN} wr bl{COLUMN} blb{COLUMN} vdd 0 write_driver",
        f"XSA bl{COLUMN} blb{COLUMN} sae rst_n q vdd 0 sense_amp",
        "XQL ql q vio 0 sg13g2_inv_1",
    ]
    if not extracted:
        lines += [f"XCW{line}{COLUMN} {line}{COLUMN} 0 cparasitic c={sense.SCHEMATIC_WIRES['bitline']}f"
                  for line in ("bl", "blb")]
        lines += [f"XCWwl{row} wl{row} 0 cparasitic c={sense.SCHEMATIC_WIRES['word_line']}f" for row in range(ROWS)]
    lines += sense.loads(READ_LOADS, schematic_replica) + sense.amplifiers(BITS - 1)
    states = sense.initial_states("xread", extracted, [COLUMN], range(ROWS))
    states += sense.initial_states("xread", extracted, [c for c in range(BITS) if c != COLUMN], [FIRST_ROW])
    lines += [""] + [line.replace("{vdd}", f"{supply}") for line in states]

    # measures
    half = supply / 2
    saved = ["v(clk)", "v(acc)", "v(wlen)", f"v(wl{FIRST_ROW})", f"v(wl{SECOND_ROW})", "v(rwl)", "v(xrt.det)",
             "v(rbl)", "v(done)", "v(sae)", "v(q)", f"v(bl{COLUMN})", f"v(blb{COLUMN})"]
    lines += ["", ".save " + " ".join(saved), ".control", f"tran {READ_STEP} {stop:.6g} 0 {READ_MAXIMUM_STEP}"]
    lines += [f"meas tran {name} when {vector}={half:.5f} {edge}" for name, (vector, edge) in READ_EVENTS.items()]
    lines += [f"meas tran wl_peak max v(wl{FIRST_ROW}) from=$&wlen1 to=$&wlenoff1",
              f"meas tran bl_sae find v(bl{COLUMN}) at=$&sae1",
              f"meas tran blb_sae find v(blb{COLUMN}) at=$&sae1",
              f"meas tran q_end find v(q) at={stop * 0.999:.6g}",
              "let split_mv = (bl_sae - blb_sae) * 1000"]
    lines += [f'echo "{name} = $&{name}"' for name in list(READ_EVENTS) + ["wl_peak", "split_mv", "q_end"]]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata read_{supply_tag(supply)}.txt " + " ".join(saved),
              ".endc", ".end", ""]
    return "\n".join(lines)


# ==================================================================
# Parameters
# ==================================================================

def parameters(told, folder):
    """Runs the block decks and fits the model's parameters; returns them, notes and the worst fit in %."""
    corner_vdd = float(told["vdd"])
    supplies = sorted(set(FIT_SUPPLIES) | {round(corner_vdd, 4)})
    text = macro.netlist(told["netlist"], kit=KIT)
    cells_path = folder / "netlist.spice"
    cells_path.write_text(pattern_bench.supplied(text))
    read_slice, _, extracted = sense.array_slice(text, "read_slice", [COLUMN], FIRST_ROW)
    column_slice, _, _ = sense.array_slice(text, "column_slice", [COLUMN])
    schematic_replica = not macro.is_extracted(macro.subcircuit(text, "replica_column"))
    replica_cells = count_replica_cells(macro.subcircuit(text, "replica_column"))
    header = told["header"]

    # thresholds, word-line level and cell current
    macro.simulate(folder, "levels", levels_deck(header, cells_path, corner_vdd, supplies), waveform="word_line.txt")
    found = log_figures(folder, "levels", ["vtn", "vtp"])
    vtn, vtp = found["vtn"], found["vtp"]
    if not (0.1 < vtn < 0.8 and 0.1 < vtp < 0.8):
        raise macro.BenchError(f"thresholds of {vtn:.3f} and {vtp:.3f} V are not those of a MOS device")
    sweep = pattern.read_wrdata(folder / "word_line.txt", ["v(vdw)", "v(wl)"])
    clamp_supplies = sweep["v(vdw)"]
    ratio, clamp_alpha, clamp_worst = model.clamp_fit(clamp_supplies, clamp_supplies - sweep["v(wl)"], vtp)
    levels, level_supplies, currents = [], [], []
    for index, supply in enumerate(supplies):
        table = pattern.read_wrdata(folder / f"cell_current_{index}.txt", ["v(rwl)", "i(vrbl)"])
        keep = (table["v(rwl)"] >= supply - CURRENT_SPAN - 1e-6) & (table["v(rwl)"] <= supply + 1e-6)
        levels += list(table["v(rwl)"][keep])
        level_supplies += [supply] * int(keep.sum())
        currents += list(table["i(vrbl)"][keep] * 1e6 / replica_cells)
    cell_k, cell_alpha, cell_beta, cell_worst = model.current_fit(levels, level_supplies, currents, vtn)

    # bitline loads and the detector's trip
    macro.simulate(folder, "loads", loads_deck(header, cells_path, column_slice, extracted, schematic_replica,
                                               supplies), waveform="loads.txt")
    wanted = [f"trip_{index}" for index in range(len(supplies))]
    wanted += [f"{line}_ff_{index}_{step}" for index in range(len(supplies)) for line in ("rbl", "bl")
               for step in range(LOAD_LEVELS)]
    found = log_figures(folder, "loads", wanted)
    trips, rbl_caps, bl_caps = [], [], []
    for index, supply in enumerate(supplies):
        trips.append(found[f"trip_{index}"] / supply)
        rbl_caps.append(sum(found[f"rbl_ff_{index}_{step}"] for step in range(LOAD_LEVELS)) / LOAD_LEVELS)
        bl_caps.append(sum(found[f"bl_ff_{index}_{step}"] for step in range(LOAD_LEVELS)) / LOAD_LEVELS)
    if not all(0.2 < trip < 0.8 for trip in trips):
        raise macro.BenchError(f"the detector trips at {min(trips):.3f} to {max(trips):.3f} of VDD")
    detector_ratio = sum(trips) / len(trips)
    rbl_cap, bitline_cap = sum(rbl_caps) / len(rbl_caps), sum(bl_caps) / len(bl_caps)

    # sense amplifier offset at the corner's supply
    macro.simulate(folder, "offset", offset_deck(header, cells_path, corner_vdd), waveform="offset.txt")
    found = log_figures(folder, "offset", ["end_high", "end_low", "offset_mv"])
    if not (found["end_high"] > 0.3 and found["end_low"] < -0.3):
        raise macro.BenchError(f"the amplifier did not read +-{OFFSET_SEARCH * 1000:g} mV its own way "
                               f"({found['end_high']:+.2f}, {found['end_low']:+.2f} of VDD from mid-rail)")
    offset = found["offset_mv"]
    if abs(offset) > OFFSET_SEARCH * 1000 * 0.98:
        raise macro.BenchError(f"the offset lies at the edge of the +-{OFFSET_SEARCH * 1000:g} mV search")

    # write flip level
    macro.simulate(folder, "write", write_deck(header, cells_path, supplies), waveform="write.txt")
    names = [f"{name}_{index}" for index in range(len(supplies)) for name in ("start0", "start1", "flip0", "flip1")]
    found = log_figures(folder, "write", names)
    flips = []
    for index, supply in enumerate(supplies):
        if min(found[f"start0_{index}"], found[f"start1_{index}"]) < 0.8 * supply:
            raise macro.BenchError(f"the write cell at {supply} V did not start from a full state")
        flips.append(max(found[f"flip0_{index}"], found[f"flip1_{index}"]))
    flip_offset, flip_slope, flip_worst = model.line_fit(supplies, flips, "write flip")

    # read path at each supply
    delays = {stage: [] for stage in model.STAGES}
    replica_measured, read_splits = [], []
    for supply in supplies:
        name = f"read_{supply_tag(supply)}"
        macro.simulate(folder, name, read_deck(header, cells_path, supply, read_slice, extracted, schematic_replica),
                       waveform=f"{name}.txt")
        found = log_figures(folder, name, list(READ_EVENTS) + ["wl_peak", "split_mv", "q_end"])
        if found["q_end"] > supply / 2:
            raise macro.BenchError(f"{name}: the second read left Q at {found['q_end']:.3f} V, not 0")
        stages, replica = read_stages(found, name)
        for stage in model.STAGES:
            delays[stage].append(stages[stage])
        replica_measured.append(replica)
        read_splits.append(found["split_mv"])

    # stage and replica fits
    threshold = model.logic_threshold(vtn, vtp)
    values = {"vtn_v": vtn, "vtp_v": vtp}
    worst = {}
    for stage in model.STAGES:
        k, alpha, error = model.alpha_power_fit(supplies, delays[stage], threshold, stage)
        values[f"{stage}_k_ns"], values[f"{stage}_alpha"] = k, alpha
        worst[stage] = error
    values.update({"clamp_ratio": ratio, "clamp_alpha": clamp_alpha,
                   "cell_k_ua": cell_k, "cell_alpha": cell_alpha, "cell_beta": cell_beta,
                   "replica_cells": replica_cells, "rbl_cap_ff": rbl_cap, "bitline_cap_ff": bitline_cap,
                   "detector_ratio": detector_ratio, "replica_scale": 1.0, "sense_offset_mv": offset,
                   "flip_offset_v": flip_offset, "flip_slope": flip_slope})
    # The equation runs from RWL's 50 % point at its full level, and the
    # replica takes longer because the cells conduct little until RWL nears
    # its top and the detector adds its own delay. The mean ratio becomes
    # the model's replica_scale.
    ratios = [measured / replica_equation(values, supply) for supply, measured in zip(supplies, replica_measured)]
    values["replica_scale"] = sum(ratios) / len(ratios)
    worst["replica"] = max(abs(value / values["replica_scale"] - 1) for value in ratios)

    notes = [
        f"sram16x16 model parameters, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C, written by benches/model.py",
        "fitted at " + ", ".join(f"{supply:g}" for supply in supplies) + " V",
        f"array {'extracted' if extracted else 'schematic'}, replica column "
        f"{'schematic' if schematic_replica else 'extracted'}",
        "worst fit error: " + ", ".join(f"{stage} {error * 100:.1f}%" for stage, error in worst.items())
        + f", cell current {cell_worst * 100:.1f}%, underdrive {clamp_worst * 1000:.2f} mV"
        + f", write flip {flip_worst * 1000:.2f} mV",
        "split at SAE on the read path, transistors against the model: "
        + ", ".join(f"{measured:.0f}/{model.read_figures(values, supply)['split_mv']:.0f} mV at {supply:g} V"
                    for supply, measured in zip(supplies, read_splits)),
    ]
    return values, notes, 100 * max(list(worst.values()) + [cell_worst])


def read_stages(found, name="read"):
    """Stage delays and the replica's own delay (det1 - rwl1) of one read path run, in ns."""
    stages = {
        "clk_acc":  found["acc1"] - found["clk1"],
        "acc_wlen": found["wlen1"] - found["acc1"],
        "wlen_wl":  found["wl1"] - found["wlen1"],
        "acc_rwl":  found["rwl1"] - found["acc1"],
        "det_sae":  found["sae1"] - found["det1"],
        "det_done": found["done1"] - found["det1"],
        "done_acc": found["accoff1"] - found["done1"],
        "sae_q1":   found["q1"] - found["sae1"],
        "sae_q0":   found["q0"] - found["sae2"],
    }
    stages["replica"] = found["det1"] - found["rwl1"]
    for stage, delay in stages.items():
        if not delay > 0:
            raise macro.BenchError(f"{name}: stage {stage} took {delay * 1e9:.4f} ns")
    nanoseconds = {stage: delay * 1e9 for stage, delay in stages.items()}
    return nanoseconds, nanoseconds.pop("replica")


def count_replica_cells(body):
    """Devices with the gate on RWL and a channel end on RBL."""
    count = 0
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "sg13_lv_nmos" not in fields:
            continue
        drain, gate, source = (field.upper() for field in fields[1:4])
        if gate == "RWL" and "RBL" in (drain, source):
            count += 1
    if count == 0:
        raise macro.BenchError("replica_column has no cell on RWL and RBL")
    return count


def replica_equation(values, supply):
    """The model's replica delay before its scale is fitted (ns)."""
    try:
        _, current = model.read_current(values, supply)
    except ValueError:
        raise macro.BenchError(f"the fitted cell current at {supply} V is zero") from None
    return model.replica_ns({**values, "replica_scale": 1.0}, supply, current)


# ==================================================================
# Model in Icarus
# ==================================================================

def testbench(cycles):
    """The sequence's pin changes at the middle of each edge of pattern's stimulus."""
    points = pattern.stimulus(cycles, vdd=1.0)
    initial, changes = {}, []
    for pin, trace in points.items():
        initial[pin] = int(round(trace[0][1]))
        for (start, before), (end, after) in zip(trace, trace[1:]):
            if before != after:
                changes.append(((start + end) / 2, pin, int(round(after))))
    changes.sort()

    def target(pin):
        if pin[0] in "AD" and pin[1:].isdigit():
            return f"{pin[0]}[{pin[1:]}]"
        return pin

    stop = pattern.stop_time(cycles)
    lines = [
        "`timescale 1ns/1ps",
        "",
        "module model_tb;",
        "",
        "    logic        CLK, RST_N, CE, WE;",
        "    logic [3:0]  A;",
        "    logic [15:0] D;",
        "    wire  [15:0] Q;",
        "    real         supply = 0.0;",
        "",
        "    sram16x16_model dut (.CLK, .RST_N, .CE, .WE, .A, .D, .Q, .VDD(supply), .VSS(0.0));",
        "",
        "    always @(CLK) $display(\"clk %.4f %b\", $realtime, CLK);",
        "    always @(Q)   $display(\"q %.4f %b\", $realtime, Q);",
        "",
        "    initial begin",
        "        if (!$value$plusargs(\"vdd=%f\", supply))",
        "            $fatal(1, \"model_tb: give the supply as +vdd=<volts>\");",
    ]
    lines += [f"        {target(pin)} = 1'b{level};" for pin, level in sorted(initial.items())]
    now = 0.0
    for time, pin, level in changes:
        delay = (time - now) * 1e9
        lines.append(f"        #{delay:.4f} {target(pin)} = 1'b{level};")
        now = time
    lines += [
        f"        #{(stop - now) * 1e9:.4f};",
        "        $display(\"figure access_ns %.6f\", dut.access_ns);",
        "        $display(\"figure underdrive_mv %.6f\", dut.underdrive_mv);",
        "        $display(\"figure split_mv %.6f\", dut.split_mv);",
        "        $display(\"figure read_margin_mv %.6f\", dut.read_margin_mv);",
        "        $display(\"figure write_margin_mv %.6f\", dut.write_margin_mv);",
        "        $display(\"figure margin_failures %0d\", dut.margin_failures);",
        "        $finish;",
        "    end",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def compile_model(folder):
    bench = folder / "model_tb.sv"
    bench.write_text(testbench(SEQUENCE))
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model_tb.vvp"), str(bench)]
                          + [str(path) for path in MODEL_SOURCES], capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise macro.BenchError(f"iverilog failed (exit {done.returncode}): {done.stderr.strip()[:300]}")


def run_model(folder, parameter_file, supply):
    done = subprocess.run(["vvp", "-n", str(folder / "model_tb.vvp"), f"+sram_params={parameter_file}",
                           f"+vdd={supply}"], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / f"model_{supply_tag(supply)}.log").write_text(output)
    bad = [line for line in output.splitlines() if re.search(r"(?i)fatal|error", line)]
    if done.returncode != 0 or bad:
        raise macro.BenchError(f"the model failed in Icarus at {supply} V (exit {done.returncode}): "
                               f"{'; '.join(bad[:2])}")
    log = model.read_model_log(output)
    wanted = ["access_ns", "underdrive_mv", "split_mv", "read_margin_mv", "write_margin_mv", "margin_failures"]
    missing = [name for name in wanted if name not in log["figures"]]
    if missing:
        raise macro.BenchError(f"the model printed no {', '.join(missing)} at {supply} V")
    return log


# ==================================================================
# Run
# ==================================================================

def main():
    arguments = argparse.ArgumentParser(description="model parameters from block runs, and the model against the macro")
    arguments.add_argument("--parameters", type=Path, help="run the block simulations only and write this file")
    options = arguments.parse_args()
    try:
        if options.parameters:
            told = macro.environment()
            folder = Path(told["dir"])
            values, notes, fit_error = parameters(told, folder)
            model.write_parameters(options.parameters, values, notes)
            # no figure lines here, since the caller's own bench prints its figures
            print(f"model: {len(values)} parameters in {options.parameters}, "
                  f"worst fit error {fit_error:.2f}%", file=sys.stderr)
        else:
            run()
    except (macro.BenchError, ValueError, KeyError, FileNotFoundError) as error:
        fail(str(error))


def run():
    told = macro.environment()
    folder = Path(told["dir"])
    vdd = float(told["vdd"])

    # parameters from the blocks
    values, notes, fit_error = parameters(told, folder)
    parameter_file = folder / "model.params"
    model.write_parameters(parameter_file, values, notes)

    # the model through the sequence
    compile_model(folder)
    log = run_model(folder, parameter_file, vdd)
    model_result = model.score_model(log, SEQUENCE)

    # the macro on transistors through the same sequence
    cells_path = folder / "netlist.spice"
    macro.simulate(folder, "macro", pattern_bench.deck(told["header"], cells_path, SEQUENCE, vdd),
                   retry=pattern_bench.deck(told["header"], cells_path, SEQUENCE, vdd,
                                            pattern_bench.RETRY_STEP, macro.RETRY_OPTIONS))
    wave = pattern.read_wrdata(folder / "wave.txt")
    macro.check_start_current(wave["time"], pattern_bench.supply_current(wave))
    transistor = pattern.score(wave, SEQUENCE, vdd=vdd)
    transistor_underdrive = (vdd - pattern.read_level(wave, SEQUENCE)) * 1000
    transistor_split = pattern.sense_split(wave, SEQUENCE, vdd=vdd) * 1000

    # Datasheet curve. A supply where the model reads wrong keeps its row
    # with no access time, and is counted.
    rows = ["vdd,access_ns,underdrive_mv,split_mv,read_margin_mv,write_margin_mv"]
    sweep_failures = 0
    for supply in SWEEP_SUPPLIES:
        swept = run_model(folder, parameter_file, supply)
        result = model.score_model(swept, SEQUENCE)
        access = f"{result['access_ns']:.4f}" if "access_ns" in result else ""
        sweep_failures += not access
        figures_at = swept["figures"]
        rows.append(f"{supply:.2f},{access},{figures_at['underdrive_mv']:.3f},{figures_at['split_mv']:.3f},"
                    f"{figures_at['read_margin_mv']:.3f},{figures_at['write_margin_mv']:.3f}")
    (folder / "model_sweep.csv").write_text("\n".join(rows) + "\n")

    found = log["figures"]
    print(f"model_errors = {model_result['errors']}")
    print(f"transistor_errors = {transistor['errors']}")
    print(f"underdrive_mv = {found['underdrive_mv']:.3f}")
    print(f"transistor_underdrive_mv = {transistor_underdrive:.3f}")
    print(f"split_mv = {found['split_mv']:.3f}")
    print(f"read_margin_mv = {found['read_margin_mv']:.3f}")
    print(f"transistor_split_mv = {transistor_split:.3f}")
    print(f"write_margin_mv = {found['write_margin_mv']:.3f}")
    print(f"margin_failures = {int(found['margin_failures'])}")
    print(f"fit_error_pct = {fit_error:.3f}")
    print(f"sweep_failures = {sweep_failures}")
    if "access_ns" not in model_result or "access_ns" not in transistor:
        fail(f"no access time: the model read {model_result['errors']} bits wrong "
             f"({model_result['unknown']} unknown), the transistors {transistor['errors']}")
    print(f"access_ns = {model_result['access_ns']:.4f}")
    print(f"transistor_access_ns = {transistor['access_ns']:.4f}")
    print(f"access_error_pct = {model.access_error_pct(model_result['access_ns'], transistor['access_ns']):.3f}")
    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system:.1f}")


if __name__ == "__main__":
    main()
