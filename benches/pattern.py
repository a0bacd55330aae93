#!/usr/bin/env python3
# ------------------------------------------------------------------
# pattern.py   whole-macro write and read pattern bench
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
from macro import BITS, ROWS  # noqa: E402
from retain import pattern  # noqa: E402

SHIFT = 0.025

# Time steps: 20 ps output step and a 500 ps ceiling. The local error sets
# the step through the 100 ps input edges and the sense-amplifier
# resolution, so the ceiling acts only in the quiet part of each cycle. A
# 1 ns ceiling let the step outgrow the supply current's tail after a read,
# which took 0.9 % off the read energy and 2.7 % off the standby current at
# ss. Gear integration, because the trapezoidal rule stopped on the CLK
# buffer at ss and 0 C, and it adds 5 % to the charge of a cycle. A run that
# stops on its time step is repeated once with the shunts of
# macro.RETRY_OPTIONS and a 150 ps ceiling.
STEP, MAXIMUM_STEP, RETRY_STEP = "20p", "500p", "150p"

# Options of this bench alone. Plain Newton did not find the operating
# point with the cells set by .ic at tt or ss, so noopiter starts with the
# gmin stepping that finds it (the same state, 15 s sooner). abstol and vntol a hundred times
# looser save about 4 % of the Newton iterations. chgtol and trtol are left
# alone: a looser chgtol stopped on the CLK buffer, and trtol=14 added 5 %
# to the charge of a cycle.
OPTIONS = macro.OPTIONS + " noopiter abstol=1e-10 vntol=1e-4"


def fail(message):
    print(f"pattern: {message}", file=sys.stderr)
    sys.exit(1)


# ==================================================================
# Deck
# ==================================================================

def deck(header, cells_path, cycles, vdd, maximum_step=MAXIMUM_STEP, options=OPTIONS):
    points = pattern.stimulus(cycles, vdd=vdd)
    pins = ["CLK", "RST_N", "CE", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
    lines = [f"* pattern at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"', f'.include "{cells_path}"', options, ""]

    # supplies: one a block, and the buffers and loads on their own
    # Zero-volt ammeters between one VDD and the blocks stopped the run at
    # its first time point, on the sense amplifiers' branch, at tt.
    lines += [f"VDD{block} vdd_{block} 0 {{vdd}}" for block, _ in macro.BLOCKS] + ["VIO vio 0 {vdd}", ""]

    # inputs through kit buffers
    for pin in pins:
        node = pin.lower()
        lines.append(f"V{pin} s_{node} 0 {pattern.pwl(points[pin])}")
        lines.append(f"XB{pin} {node} s_{node} vio 0 sg13g2_buf_2")
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines.append("")
    supplies = " ".join(f"vdd_{block}" for block, _ in macro.BLOCKS)
    lines.append("XDUT " + " ".join(pin.lower() for pin in pins) + f" {outputs} {supplies} 0 sram16x16_blocks")

    # each output drives a kit inverter
    lines += [f"XL{bit} load{bit} q{bit} vio 0 sg13g2_inv_1" for bit in range(BITS)]

    # array state at t = 0
    text = Path(cells_path).read_text()
    extracted = macro.is_extracted(macro.subcircuit(text, "array16x16"))
    lines += [""] + macro.cell_states("xdut.xarr", extracted, pattern.start_words(pattern.first_writes(cycles)))

    saved = ["v(clk)"] + [f"v(q{bit})" for bit in range(BITS)] + ["v(xdut.sae)"]
    saved += [f"i(vdd{block})" for block, _ in macro.BLOCKS]
    saved += [f"v(xdut.wl{row})" for row in range(ROWS)]
    saved += [f"v(xdut.bl{bit})" for bit in range(BITS)] + [f"v(xdut.blb{bit})" for bit in range(BITS)]
    lines += ["", ".save " + " ".join(saved), f".tran {STEP} {pattern.stop_time(cycles):.6g} 0 {maximum_step}", ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all", "wrdata wave.txt " + " ".join(saved), ".endc", ".end", ""]
    return "\n".join(lines)


def supplied(text):
    """A netlist with the top level's copy that has a supply pin a block, which the deck instantiates."""
    return text + "\n" + macro.block_supplies(text) + "\n"


def supply_current(wave):
    """The whole macro's supply current, as the sum of the blocks' sources."""
    return sum(wave[f"i(vdd{block})"] for block, _ in macro.BLOCKS)


def main():
    try:
        run()
    except macro.BenchError as error:
        fail(str(error))


def run():
    told = macro.environment()
    folder = Path(told["dir"])
    vdd = float(told["vdd"])
    aged = float(os.environ.get("SIGNOFF_AGED", "0") or 0)
    cycles = pattern.sequence()

    cells_path = folder / ("netlist_aged.spice" if aged else "netlist.spice")
    cells_path.write_text(supplied(macro.netlist(told["netlist"], aged, SHIFT)))
    cpu = macro.simulate(folder, "pattern", deck(told["header"], cells_path, cycles, vdd),
                         retry=deck(told["header"], cells_path, cycles, vdd, RETRY_STEP, macro.RETRY_OPTIONS))

    wave = pattern.read_wrdata(folder / "wave.txt")
    wave["i(vdd)"] = supply_current(wave)
    macro.check_start_current(wave["time"], wave["i(vdd)"])
    result = pattern.score(wave, cycles, vdd=vdd)
    start, stop = pattern.standby_window(cycles)
    standby = -pattern.mean_current(wave, "i(vdd)", start, stop)
    if standby <= 0:
        fail(f"the supply delivered {standby:g} A in standby; check the current's sign")
    times = pattern.edges(cycles)
    reads = [times[i] for i, cycle in enumerate(cycles) if cycle.kind == "read"]
    energies = [pattern.cycle_energy(wave, "i(vdd)", edge, edge + pattern.PERIOD, vdd, standby) for edge in reads]

    # read energy by block, each less its own standby current
    by_block = {}
    for block, _ in macro.BLOCKS:
        current = f"i(vdd{block})"
        idle = -pattern.mean_current(wave, current, start, stop)
        by_block[block] = sum(pattern.block_energy(wave, current, edge, edge + pattern.PERIOD, vdd, idle)
                              for edge in reads) / len(reads)
    if abs(sum(by_block.values()) - sum(energies) / len(energies)) > 0.01 * sum(energies) / len(energies):
        fail(f"the blocks add up to {sum(by_block.values()) * 1e12:.4f} pJ against "
             f"{sum(energies) / len(energies) * 1e12:.4f} pJ from VDD")

    print(f"errors = {result['errors']}")
    if "access_ns" in result:
        print(f"access_ns = {result['access_ns']:.4f}")
    for read in result["reads"]:
        if read["word"] != read["expected"]:
            print(f"wrong read in cycle {read['cycle']}, row {read['address']}: {read['word']:04X} for {read['expected']:04X}")
    print(f"standby_ua = {standby * 1e6:.4f}")
    print(f"read_energy_pj = {sum(energies) / len(energies) * 1e12:.4f}")
    for block, energy in by_block.items():
        print(f"energy_{block}_pj = {energy * 1e12:.4f}")
    least, most = pattern.split_range(wave, cycles, vdd=vdd)
    print(f"split_mv = {least * 1e3:.2f}")
    print(f"split_max_mv = {most * 1e3:.2f}")
    print(f"underdrive_mv = {(vdd - pattern.read_level(wave, cycles)) * 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
