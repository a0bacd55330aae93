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

# Leakiest reachable state: a read of row 15 holding all zeros with
# D = 0xFFFF on the pins, then the clock stopped low and A and D at 0. The
# flops then hold the opposite of their inputs, and every output latch
# holds 0.
STATE_ROW, STATE_DATA = 15, 0xFFFF
EDGE = 100e-12
RESET_RELEASE, CLOCK_RISE, PINS_IDLE = 2e-9, 5e-9, 20e-9
WINDOW = (40e-9, 60e-9)

# Newton stalled in the idle tail on the noise node (NOI) inside one off
# PMOS, XP14 of the RD flop, which has no DC path and next to no charge and
# jumps by tens of uV from step to step. Each stalled step ran to ngspice's
# 100 iterations before it was cut, so vntol is raised to 10 uV. That
# loosens only nodes within 10 mV of ground, since reltol holds the rest.
OPTIONS = macro.OPTIONS + " vntol=1e-5"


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
    """Checkerboard in every row but the state row, which holds zeros."""
    states = []
    for row in range(ROWS):
        word = 0 if row == STATE_ROW else pattern.checkerboard_word(row)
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
        return [(0.0, start * vdd), (time - ramp / 2, start * vdd), (time + ramp / 2, stop * vdd)]

    points = {
        "CLK":   step(CLOCK_RISE, 0, 1)[:3] + [(CLOCK_RISE + 10e-9 - ramp / 2, vdd), (CLOCK_RISE + 10e-9 + ramp / 2, 0.0)],
        "RST_N": step(RESET_RELEASE, 0, 1),
        "CE":    step(PINS_IDLE, 1, 0),
        "WE":    [(0.0, 0.0)],
    }
    for bit in range(4):
        points[f"A{bit}"] = step(PINS_IDLE, (STATE_ROW >> bit) & 1, 0)
    for bit in range(BITS):
        points[f"D{bit}"] = step(PINS_IDLE, (STATE_DATA >> bit) & 1, 0)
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

    saved = ["i(vdd)"] + [f"i(v{block})" for block, _ in BLOCKS] + [f"v(q{bit})" for bit in range(BITS)]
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
