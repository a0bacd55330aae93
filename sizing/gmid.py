#!/usr/bin/env python3
# ------------------------------------------------------------------
# sizing/gmid.py   gm/ID, threshold and on/off current tables
# ------------------------------------------------------------------

import numpy

import simulator
import tables

# ==================================================================
# Sweep
# ==================================================================

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
WIDTH = 1.0

# corner: model section, temperature (C), VDD (V)
CORNERS = {
    "tt": ("mos_tt", 27, 1.20),
    "ss": ("mos_ss", 0, 1.08),
    "ff": ("mos_ff", 85, 1.32),
}

VDS_POINTS = (0.6, 1.2)
VDS_LINEAR = 0.05
VGS_MAX = 1.2
VGS_TABLE_STEP = 0.025
VGS_FINE_STEP = 0.005
VTH_CURRENT = 100e-9
GM_TOLERANCE = 0.05

GENERATOR = "sizing/gmid.py"


# ==================================================================
# Deck
# ==================================================================

def deck(device, corner):
    section, temperature, vdd = CORNERS[corner]
    sign = -1 if device.endswith("pmos") else 1

    # gmin is cut so that it adds nothing to the off current. A tighter
    # reltol stalls the PMOS in gmin stepping and is not needed here.
    lines = [
        f"* gm/ID sweep of {device} at {corner}",
        f".lib {simulator.mos_library()} {section}",
        f".temp {temperature}",
        ".option abstol=1e-16 gmin=1e-18",
        "VG g 0 0",
        "VD d 0 0",
    ]

    # one ammeter per length on a shared drain
    for index, length in enumerate(LENGTHS):
        lines.append(f"Vm{index} d d{index} 0")
        lines.append(f"XM{index} d{index} g 0 0 {device} w={WIDTH}u l={length}u")

    probes = []
    for index in range(len(LENGTHS)):
        instance = f"@n.xm{index}.n{device}"
        probes += [f"i(Vm{index})", f"{instance}[gm]", f"{instance}[gds]"]
    probes = " ".join(probes)
    lines += [".control", f"save {probes}"]
    for vds in (VDS_LINEAR, *VDS_POINTS):
        lines.append(f"dc VG 0 {sign * VGS_MAX} {sign * VGS_FINE_STEP} VD {sign * vds} {sign * vds} 1")
        lines.append(f"wrdata {output_name(device, corner, vds)} {probes}")

    # VGS = 0 and VGS = VDD, both at VDS = VDD
    lines.append(f"dc VG 0 {sign * vdd} {sign * vdd} VD {sign * vdd} {sign * vdd} 1")
    lines.append(f"wrdata {output_name(device, corner, 'vdd')} {probes}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_name(device, corner, point):
    return f"{device}_{corner}_{point}.txt"


# ==================================================================
# Extraction
# ==================================================================

def read_sweep(path, points):
    """|VGS|, then |ID|, gm and gds shaped (point, length)."""
    scale, data = simulator.read_wrdata(path, 3 * len(LENGTHS))
    if len(scale) != points:
        raise simulator.SpiceError(f"{path} holds {len(scale)} rows, expected {points}")
    return numpy.abs(scale), numpy.abs(data[:, 0::3]), data[:, 1::3], data[:, 2::3]


def threshold(vgs, current, length, where):
    """|VGS| where |ID| crosses 100 nA * W/L, on a log scale."""
    target = VTH_CURRENT * WIDTH / length
    above = numpy.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise simulator.SpiceError(f"{where}: ID never crosses {target:.3g} A in the sweep")
    index = above[0]
    low, high = numpy.log(current[index - 1]), numpy.log(current[index])
    fraction = (numpy.log(target) - low) / (high - low)
    return vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1])


def extract(device, corner, folder):
    gmid_rows, vth_rows = [], []
    points = round(VGS_MAX / VGS_FINE_STEP) + 1
    thin = round(VGS_TABLE_STEP / VGS_FINE_STEP)
    for vds in (VDS_LINEAR, *VDS_POINTS):
        vgs, currents, gms, gdss = read_sweep(folder / output_name(device, corner, vds), points)
        for column, length in enumerate(LENGTHS):
            current, gm, gds = currents[:, column], gms[:, column], gdss[:, column]
            where = f"{device} {corner} L = {length} um VDS = {vds} V"
            if numpy.any(current <= 0) or numpy.any(gm <= 0) or numpy.any(gds <= 0):
                raise simulator.SpiceError(f"{where}: ID, gm or gds is not positive")

            # operating-point gm against the slope of the drain current
            slope = numpy.gradient(current, vgs, edge_order=2)
            conducting = current > 1e-8 * WIDTH
            error = numpy.abs(slope[conducting] / gm[conducting] - 1)
            if len(error) == 0 or error.max() > GM_TOLERANCE:
                raise simulator.SpiceError(f"{where}: operating-point gm disagrees with dID/dVGS")

            vth_rows.append((device, corner, length, vds, threshold(vgs, current, length, where)))

            # the linear sweep gives the threshold alone
            if vds == VDS_LINEAR:
                continue
            for index in range(0, points, thin):
                gmid_rows.append((
                    length, vds, vgs[index], current[index] / WIDTH,
                    gm[index] / current[index], gm[index] / gds[index],
                ))

    vdd = CORNERS[corner][2]
    _, currents, _, _ = read_sweep(folder / output_name(device, corner, "vdd"), 2)
    off, on = currents
    current_rows = [
        (device, corner, length, vdd, on[column] / WIDTH, off[column] / WIDTH)
        for column, length in enumerate(LENGTHS)
    ]
    return gmid_rows, vth_rows, current_rows


# ==================================================================
# Main
# ==================================================================

def main():
    folder = simulator.prepare("gmid")
    jobs = []
    for device in DEVICES:
        for corner in CORNERS:
            name = f"gmid_{device}_{corner}.cir"
            (folder / name).write_text(deck(device, corner))
            outputs = [output_name(device, corner, point) for point in (VDS_LINEAR, *VDS_POINTS, "vdd")]
            jobs.append((name, outputs))
    simulator.run_all(folder, jobs)

    # extract every table before writing any
    gmid_tables, vth_rows, current_rows = {}, [], []
    for device in DEVICES:
        for corner in CORNERS:
            gmid, vth, currents = extract(device, corner, folder)
            gmid_tables[f"gmid_{device}_{corner}"] = gmid
            vth_rows += vth
            current_rows += currents

    for name, rows in gmid_tables.items():
        tables.write(name, GENERATOR, ("L_um", "VDS_V", "VGS_V", "ID_A_per_um", "gm_ID_per_V", "gm_gds"), rows)
    tables.write("vth", GENERATOR, ("device", "corner", "L_um", "VDS_V", "Vth_cc_V"), vth_rows)
    tables.write(
        "ion_ioff", GENERATOR,
        ("device", "corner", "L_um", "VDD_V", "Ion_A_per_um", "Ioff_A_per_um"), current_rows,
    )
    print(f"wrote {len(DEVICES) * len(CORNERS) + 2} tables under {tables.FOLDER}")


if __name__ == "__main__":
    try:
        main()
    except (simulator.SpiceError, tables.TableError) as error:
        simulator.fail(str(error))
