#!/usr/bin/env python3
# ------------------------------------------------------------------
# standby.py   idle supply current of the macro by block
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
from macro import BITS, ROWS  # noqa: E402
from retain import pattern  # noqa: E402

# supply of each block, by its instances in the top level
BLOCKS = [
    ("array",   r"XARR"),
    ("decoder", r"XDEC"),
    ("columns", r"XPRE\d+|XWD\d+"),
    ("sense",   r"XSA\d+"),
    ("control", r"XCTRL"),
    ("replica", r"XRT|XRC"),
]

# Leakiest reachable state: the data flops hold the opposite of their
# inputs and every output latch holds 0. The flops are clocked in writes
# only, so FFFF is written into row 14 first with D = FFFF, and row 15,
# which holds zeros, is read next with D = 0. The clock then stops low and
# CE and A fall to 0.
STATE_ROW, WRITE_ROW, STATE_DATA = 15, 14, 0xFFFF
EDGE = 100e-12
RESET_RELEASE, WRITE_EDGE, READ_EDGE, CLOCK_HIGH = 2e-9, 5e-9, 25e-9, 10e-9
DATA_DOWN, PINS_IDLE = 20e-9, 40e-9
WINDOW = (60e-9, 80e-9)

# Newton stalled in the idle tail on the noise node (NOI) inside one off
# PMOS, XP14 of the RD flop, which has no DC path and next to no charge and
# jumps by tens of uV from step to step. Each stalled step ran to ngspice's
# 100 iterations before it was cut, so vntol is raised to 10 uV. That
# loosens only nodes within 10 mV of ground, since reltol holds the rest.
#
# KLU takes a diagonal pivot down to pivrel times the largest entry of its
# column, and ngspice reuses the pivots of the first transient step from
# then on. At the default of 1e-3 the netlist with the gated data clock
# carried tens of uV of rounding noise on the low storage nodes of a few
# cells in reset, and after D fell the NOI node of XN10 in one data flop
# jumped by mV, so most steps missed vntol and were cut. pivrel is set to 1
# (plain partial pivoting), which cured both, while 0.1 cured only the
# noise in reset. On the old control this moved the total by 0.06 nA of
# 1.86 uA.
OPTIONS = macro.OPTIONS + " vntol=1e-5 pivrel=1"


def fail(message):
    print(f"standby: {message}", file=sys.stderr)
    sys.exit(1)


# ==================================================================
# Netlist
# ==================================================================

def cell_nodes(text):
    """Storage nodes of one cell of the array in this netlist."""
    extracted = macro.is_extracted(macro.subcircuit(text, "array16x16"))
    return lambda row, column: (macro.cell_node("xdut.xarr", extracted, row, column, "q"),
                                macro.cell_node("xdut.xarr", extracted, row, column, "qb"))


def cell_states(nodes):
    """Checkerboard, but for the read row of zeros and the written row."""
    words = {STATE_ROW: 0, WRITE_ROW: STATE_DATA}
    states = []
    for row in range(ROWS):
        word = words.get(row, pattern.checkerboard_word(row))
        for column in range(BITS):
            bit = (word >> column) & 1
            states.append((*nodes(row, column), bit))
    return states


# ==================================================================
# Deck
# ==================================================================

def stimulus(vdd):
    ramp = EDGE / 0.8

    def step(time, start, stop):
        return [(time - ramp / 2, start * vdd), (time + ramp / 2, stop * vdd)]

    def levels(start, changes):
        points = [(0.0, start * vdd)]
        level = start
        for time, value in changes:
            if value != level:
                points += step(time, level, value)
                level = value
        return points

    clock = []
    for edge in (WRITE_EDGE, READ_EDGE):
        clock += [(edge, 1), (edge + CLOCK_HIGH, 0)]
    points = {
        "CLK":   levels(0, clock),
        "RST_N": levels(0, [(RESET_RELEASE, 1)]),
        "CE":    levels(1, [(PINS_IDLE, 0)]),
        "WE":    levels(1, [(DATA_DOWN, 0)]),
    }
    for bit in range(4):
        points[f"A{bit}"] = levels((WRITE_ROW >> bit) & 1, [(DATA_DOWN, (STATE_ROW >> bit) & 1), (PINS_IDLE, 0)])
    for bit in range(BITS):
        points[f"D{bit}"] = levels((STATE_DATA >> bit) & 1, [(DATA_DOWN, 0)])
    return points


def deck(header, cells_path, nodes, vdd):
    points = stimulus(vdd)
    pins = ["CLK", "RST_N", "CE", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
    lines = [f"* standby at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"', f'.include "{cells_path}"',
             OPTIONS, ""]
    lines += ["VDD vdd 0 {vdd}", "VIO vio 0 {vdd}"]
    lines += [f"V{block.upper()} vdd vdd_{block} 0" for block, _ in BLOCKS] + [""]
    for pin in pins:
        node = pin.lower()
        lines.append(f"V{pin} s_{node} 0 {pattern.pwl(points[pin])}")
        lines.append(f"XB{pin} {node} s_{node} vio 0 sg13g2_buf_2")
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    supplies = " ".join(f"vdd_{block}" for block, _ in BLOCKS)
    lines += ["", "XDUT " + " ".join(pin.lower() for pin in pins) + f" {outputs} {supplies} 0 sram16x16_blocks"]
    lines += [f"XL{bit} load{bit} q{bit} vio 0 sg13g2_inv_1" for bit in range(BITS)]

    # cells by .ic: a read or write never reaches them before the window
    lines.append("")
    for q, qb, bit in cell_states(nodes):
        high, low = (q, qb) if bit else (qb, q)
        lines.append(f".ic v({high})={{vdd}} v({low})=0")

    saved = (["i(vdd)"] + [f"i(v{block})" for block, _ in BLOCKS] + [f"v(q{bit})" for bit in range(BITS)]
             + [f"v(xdut.dq{bit})" for bit in range(BITS)])
    lines += ["", ".save " + " ".join(saved), f".tran 50p {WINDOW[1]:.6g} 0 500p", ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata wave.txt " + " ".join(saved), ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        run()
    except macro.BenchError as error:
        fail(str(error))


def run():
    told = macro.environment()
    folder = Path(told["dir"])
    vdd = float(told["vdd"])
    cells_path = folder / "netlist.spice"
    text = macro.netlist(told["netlist"])
    text += "\n" + macro.block_supplies(text, BLOCKS) + "\n"
    cells_path.write_text(text)
    cpu = macro.simulate(folder, "standby", deck(told["header"], cells_path, cell_nodes(text), vdd))

    wave = pattern.read_wrdata(folder / "wave.txt")
    total = -pattern.mean_current(wave, "i(vdd)", *WINDOW)
    if total <= 0:
        fail(f"the supply delivered {total:g} A in standby; check the current's sign")
    wrong = [bit for bit in range(BITS) if pattern.mean_current(wave, f"v(q{bit})", *WINDOW) > vdd / 2]
    if wrong:
        fail(f"outputs {wrong} hold 1 after a read of zeros; the state was not reached")
    cleared = [bit for bit in range(BITS) if pattern.mean_current(wave, f"v(xdut.dq{bit})", *WINDOW) < vdd / 2]
    if cleared:
        fail(f"data flops {cleared} hold 0 after the write of {STATE_DATA:04X}; the state was not reached")

    print(f"standby_ua = {total * 1e6:.4f}")
    parts = 0.0
    for block, _ in BLOCKS:
        current = pattern.mean_current(wave, f"i(v{block})", *WINDOW)
        parts += current
        print(f"standby_{block}_ua = {current * 1e6:.4f}")
    print(f"standby_unassigned_ua = {(total - parts) * 1e6:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
