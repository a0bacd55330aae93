#!/usr/bin/env python3
# ------------------------------------------------------------------
# sizing/delay.py   inverter and NAND delay against load
# ------------------------------------------------------------------

import numpy

import simulator
import tables

# ==================================================================
# Conditions
# ==================================================================

# corner: model section, temperature (C), VDD (V)
CORNERS = {
    "tt": ("mos_tt", 27, 1.20),
    "ss": ("mos_ss", 0, 1.08),
}

LOADS_FF = (2, 5, 10, 20, 50, 100)
LENGTH = 0.13
RAMP_PS = 50
RISE_AT_NS = 1.0
FALL_AT_NS = 9.0
STOP_NS = 17.0
MAX_STEP_PS = 2
SETTLED = 0.05

GENERATOR = "sizing/delay.py"

# ==================================================================
# Gates
# ==================================================================

# name: NMOS width per stacked device (um), PMOS width (um), inputs.
# The switching input is always the last one, whose NMOS is next to
# ground. It is the slow input, because the stack's inner nodes must
# charge and discharge with the output.
OWN_GATES = {
    "inv":    (0.5, 1.0, 1),
    "inv_x2": (1.0, 2.0, 1),
    "nand2":  (1.0, 1.0, 2),
    "nand3":  (1.5, 1.0, 3),
}

# sg13g2_nand2_1 has its last pin (B) on the NMOS next to ground
KIT_GATES = {
    "sg13g2_inv_1":   (0.74, 1.12, 1),
    "sg13g2_nand2_1": (0.74, 1.12, 2),
}

SIZES = {**OWN_GATES, **KIT_GATES}
GATES = tuple(SIZES)


def own_subcircuit(name):
    wn, wp, inputs = OWN_GATES[name]
    pins = " ".join(f"a{index}" for index in range(inputs))
    lines = [f".subckt {name} y {pins} vdd vss"]
    for index in range(inputs):
        lines.append(f"XP{index} y a{index} vdd vdd sg13_lv_pmos w={wp}u l={LENGTH}u")

    # stack from the output down to ground
    nodes = ["y"] + [f"s{index}" for index in range(1, inputs)] + ["vss"]
    for index in range(inputs):
        lines.append(
            f"XN{index} {nodes[index]} a{index} {nodes[index + 1]} vss sg13_lv_nmos w={wn}u l={LENGTH}u"
        )
    lines.append(".ends")
    return lines


def instance(label, gate, switching, output):
    """Gate with its slow input on `switching`, other inputs high."""
    inputs = SIZES[gate][2]
    return f"X{label} {output} {'vdd ' * (inputs - 1)}{switching} vdd 0 {gate}"


# ==================================================================
# Deck
# ==================================================================

def node_names(gate, load):
    return f"m_{gate}_{load}", f"y_{gate}_{load}"


def deck(corner):
    section, temperature, vdd = CORNERS[corner]
    rise = RISE_AT_NS
    fall = FALL_AT_NS
    ramp = RAMP_PS / 1000
    lines = [
        f"* gate delay against load at {corner}",
        f".lib {simulator.mos_library()} {section}",
        f".include {simulator.stdcell_netlist()}",
        f".temp {temperature}",
        ".option method=gear reltol=1e-4",
        f"VDD vdd 0 {vdd}",
        f"VIN in 0 pwl(0 0 {rise}n 0 {rise + ramp}n {vdd} {fall}n {vdd} {fall + ramp}n 0)",
    ]
    for gate in OWN_GATES:
        lines += own_subcircuit(gate)

    # driver, gate under test, load
    probes = []
    for gate in GATES:
        for load in LOADS_FF:
            middle, output = node_names(gate, load)
            lines.append(instance(f"d_{gate}_{load}", gate, "in", middle))
            lines.append(instance(f"u_{gate}_{load}", gate, middle, output))
            lines.append(f"C_{gate}_{load} {output} 0 {load}f")
            probes += [f"v({middle})", f"v({output})"]

    probes = " ".join(probes)
    lines += [
        ".control",
        f"save {probes}",
        f"tran 1p {STOP_NS}n 0 {MAX_STEP_PS}p",
        f"wrdata {output_name(corner)} {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def output_name(corner):
    return f"delay_{corner}.txt"


# ==================================================================
# Measurement
# ==================================================================

def crossing(time, wave, level, rising, start, what):
    """First time after `start` that `wave` crosses `level`."""
    index = numpy.searchsorted(time, start)
    before, after = wave[index:-1], wave[index + 1:]
    if rising:
        hits = numpy.nonzero((before < level) & (after >= level))[0]
    else:
        hits = numpy.nonzero((before > level) & (after <= level))[0]
    if len(hits) == 0:
        raise simulator.SpiceError(f"{what}: no {'rising' if rising else 'falling'} crossing of {level:.3f} V")
    low = index + hits[0]
    fraction = (level - wave[low]) / (wave[low + 1] - wave[low])
    return time[low] + fraction * (time[low + 1] - time[low])


def level_at(time, wave, moment, expected, vdd, what):
    value = numpy.interp(moment, time, wave)
    if abs(value - expected) > SETTLED * vdd:
        raise simulator.SpiceError(f"{what}: {value:.3f} V at {moment * 1e9:.2f} ns, expected {expected:.2f} V")


def measure(corner, folder):
    vdd = CORNERS[corner][2]
    time, waves = simulator.read_wrdata(folder / output_name(corner), 2 * len(GATES) * len(LOADS_FF))
    if time[-1] < 0.999 * STOP_NS * 1e-9:
        raise simulator.SpiceError(f"delay {corner}: transient stopped at {time[-1] * 1e9:.2f} ns")
    rise, fall = RISE_AT_NS * 1e-9, FALL_AT_NS * 1e-9
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd

    rows = []
    column = 0
    for gate in GATES:
        wn, wp, _ = SIZES[gate]
        for load in LOADS_FF:
            middle, output = waves[:, column], waves[:, column + 1]
            column += 2
            what = f"{gate} {load} fF at {corner}"

            # full swing before each edge
            level_at(time, output, rise, 0, vdd, what)
            level_at(time, output, fall, vdd, vdd, what)
            level_at(time, output, time[-1], 0, vdd, what)

            # input falls, output rises
            input_half = crossing(time, middle, half, False, rise, what)
            output_low = crossing(time, output, low, True, rise, what)
            output_half = crossing(time, output, half, True, rise, what)
            output_high = crossing(time, output, high, True, rise, what)
            low_to_high = output_half - input_half
            rise_time = output_high - output_low

            # input rises, output falls
            input_half = crossing(time, middle, half, True, fall, what)
            output_high = crossing(time, output, high, False, fall, what)
            output_half = crossing(time, output, half, False, fall, what)
            output_low = crossing(time, output, low, False, fall, what)
            high_to_low = output_half - input_half
            fall_time = output_low - output_high

            rows.append((
                gate, wn, wp, load,
                low_to_high * 1e12, high_to_low * 1e12, rise_time * 1e12, fall_time * 1e12,
            ))
    return rows


# ==================================================================
# Main
# ==================================================================

def main():
    folder = simulator.prepare("delay")
    jobs = []
    for corner in CORNERS:
        name = f"delay_{corner}.cir"
        (folder / name).write_text(deck(corner))
        jobs.append((name, [output_name(corner)]))
    simulator.run_all(folder, jobs)

    # measure both corners before writing either
    results = {corner: measure(corner, folder) for corner in CORNERS}
    for corner, rows in results.items():
        _, temperature, vdd = CORNERS[corner]
        own = ", ".join(f"{gate} {wn}/{wp}" for gate, (wn, wp, _) in OWN_GATES.items())
        notes = (
            f"corner {corner}, VDD = {vdd} V, {temperature} C, L = {LENGTH} um for own gates",
            f"Wn/Wp in um, Wn per NMOS of the stack: {own}",
            "sg13g2_inv_1 and sg13g2_nand2_1 are the kit's pre-layout cells (0.74/1.12)",
            f"each gate is driven by an identical gate fed by a {RAMP_PS} ps ramp and loads a capacitor alone",
            "the switching input is the one next to ground (B of sg13g2_nand2_1), other inputs high",
            "tpLH and tpHL are 50% to 50%, rise and fall are 20% to 80% of the output",
        )
        tables.write(
            f"delay_{corner}", GENERATOR,
            ("gate", "Wn_um", "Wp_um", "load_fF", "tpLH_ps", "tpHL_ps", "rise_ps", "fall_ps"),
            rows, notes,
        )
    print(f"wrote {len(CORNERS)} tables under {tables.FOLDER}")


if __name__ == "__main__":
    try:
        main()
    except (simulator.SpiceError, tables.TableError) as error:
        simulator.fail(str(error))
