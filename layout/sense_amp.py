#!/usr/bin/env python3
# ------------------------------------------------------------------
# sense_amp.py   sense-amplifier layout, one row of fingers
# ------------------------------------------------------------------
# Every finger sits on its own island with its gate vertical. Source,
# gate and drain each rise on a Metal2 strip to the Metal3 track of
# their net above the row, so no two strips share an x and no two
# tracks share a y.

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from layout import tech  # noqa: E402
from layout.tech import rect, square  # noqa: E402

# ==================================================================
# Geometry (um)
# ==================================================================

PITCH        = 1.60    # finger to finger
SD_OFFSET    = 0.50    # source and drain contacts from the gate centre
STRIP        = 0.20    # Metal2 strip width
BAR          = 0.21    # Metal1 over a contact column, holding a Via1
BAR_MIN      = 0.45    # bar height for M1.d
POLY_PAD     = 0.30
GATE_CONTACT = 0.25    # gate contact centre above the island
POLY_END     = 0.18    # Gat.c
PSD_GATE     = 0.30    # pSD.i
PSD_ACTIV    = 0.18    # pSD.c
NWELL_ACTIV  = 0.31    # NW.c
TIE_WIDTH    = 0.30
TIE_HEIGHT   = 2.00
TRACK        = 0.30    # Metal3 track width
TRACK_PITCH  = 0.60
TRACK_START  = 3.20    # first track centre

# ==================================================================
# Row
# ==================================================================
# (name, type, W, L, source, gate, drain); "tie" slots hold a substrate
# or NWell tie and "gap" is empty. A and B fingers of each matched pair
# go A B B A B A A B, so both have their centroid at the group's centre,
# with a dummy at each end of the group.

def pair(first, second, width, length, source, gates, drains):
    order = "ABBABAAB"
    fingers = []
    for index, side in enumerate(order):
        name, gate, drain, src = (first, gates[0], drains[0], source[0]) if side == "A" else (second, gates[1], drains[1], source[1])
        fingers.append((f"{name}_{index}", "n" if first.startswith("XN") else "p", width, length, src, gate, drain))
    return fingers


NMOS_DUMMY = ("dummy", "n", 2.00, 0.26, "VSS", "VSS", "VSS")

NMOS = [("tie", "sub")]
NMOS += [NMOS_DUMMY]
NMOS += pair("XNI1", "XNI2", 2.00, 0.26, ("tail", "tail"), ("BL", "BLB"), ("x1", "x2"))
NMOS += [NMOS_DUMMY, ("tie", "sub"), ("dummy", "n", 1.50, 0.26, "VSS", "VSS", "VSS")]
NMOS += pair("XNL1", "XNL2", 1.50, 0.26, ("x1", "x2"), ("outp", "outn"), ("outn", "outp"))
NMOS += [("dummy", "n", 1.50, 0.26, "VSS", "VSS", "VSS")]
NMOS += [
    ("XNT",  "n", 2.00, 0.13, "VSS", "SAE",   "tail"),
    ("tie", "sub"),
    ("XNA1", "n", 0.30, 0.13, "VSS", "outn",  "set"),
    ("XNA2", "n", 0.30, 0.13, "VSS", "outp",  "reset"),
    ("XNA3", "n", 0.30, 0.13, "VSS", "RST_N", "clear"),
    ("XNS1", "n", 0.30, 0.13, "VSS", "reset", "qi"),
    ("XNS2", "n", 0.30, 0.13, "VSS", "clear", "qi"),
    ("XNS3", "n", 0.30, 0.13, "VSS", "qi_n",  "qi"),
    ("XNR1", "n", 0.30, 0.13, "VSS", "set",   "qi_n"),
    ("XNR2", "n", 0.30, 0.13, "VSS", "qi",    "qi_n"),
    ("XNO1", "n", 0.40, 0.13, "VSS", "qi",    "qo_n"),
    ("XNO2", "n", 1.00, 0.13, "VSS", "qo_n",  "Q"),
    ("tie", "sub"),
]

PMOS = [("tie", "well")]
PMOS += pair("XPL1", "XPL2", 1.00, 0.50, ("VDD", "VDD"), ("outp", "outn"), ("outn", "outp"))[:4]
PMOS += [
    ("XPR1", "p", 0.60, 0.13, "VDD", "SAE",   "outn"),
    ("XPR2", "p", 0.60, 0.13, "VDD", "SAE",   "outp"),
    ("XPR3", "p", 0.50, 0.13, "VDD", "SAE",   "x1"),
    ("XPR4", "p", 0.50, 0.13, "VDD", "SAE",   "x2"),
    ("XPA1", "p", 0.60, 0.13, "VDD", "outn",  "set"),
    ("XPA2", "p", 0.60, 0.13, "VDD", "outp",  "reset"),
    ("XPA3", "p", 0.60, 0.13, "VDD", "RST_N", "clear"),
    ("tie", "well"),
    ("XPS1", "p", 0.90, 0.13, "ms1", "reset", "qi"),
    ("XPS2", "p", 0.90, 0.13, "ms2", "clear", "ms1"),
    ("XPS3", "p", 0.90, 0.13, "VDD", "qi_n",  "ms2"),
    ("XPR5", "p", 0.60, 0.13, "mr1", "set",   "qi_n"),
    ("XPR6", "p", 0.60, 0.13, "VDD", "qi",    "mr1"),
    ("XPO1", "p", 0.80, 0.13, "VDD", "qi",    "qo_n"),
    ("XPO2", "p", 2.00, 0.13, "VDD", "qo_n",  "Q"),
    ("tie", "well"),
]

# pair() fills eight fingers; the PMOS latch has two a side, so it
# keeps the first four (A B B A)

NETS = ["VSS", "BL", "BLB", "tail", "x1", "x2", "outn", "outp", "SAE", "set", "reset",
        "clear", "RST_N", "qi", "qi_n", "ms1", "ms2", "mr1", "qo_n", "Q", "VDD"]
PORTS = ["BL", "BLB", "SAE", "RST_N", "Q", "VDD", "VSS"]


# ==================================================================
# Pieces
# ==================================================================

def contact_column(cell, x, bottom, top):
    """Contacts up an island edge and the Metal1 bar over them; returns the bar's top."""
    count = max(1, int((top - bottom - 2 * tech.ACTIV_OVER_CONT + tech.CONT_SPACE) // (tech.CONT_SIZE + tech.CONT_SPACE)))
    span = count * tech.CONT_SIZE + (count - 1) * tech.CONT_SPACE
    first = (bottom + top - span) / 2 + tech.CONT_SIZE / 2
    for index in range(count):
        square(cell, tech.CONT, x, first + index * (tech.CONT_SIZE + tech.CONT_SPACE), tech.CONT_SIZE)
    low = first - tech.CONT_SIZE / 2 - 0.05
    high = first + span - tech.CONT_SIZE / 2 + 0.05
    if high - low < BAR_MIN:
        middle = (low + high) / 2
        low, high = middle - BAR_MIN / 2, middle + BAR_MIN / 2
    rect(cell, tech.METAL1, x - BAR / 2, low, x + BAR / 2, high)
    return tech.snap(high)


def strip(cell, x, bottom, net, ends):
    """A Via1 at bottom and a Metal2 strip up to the net's track."""
    via = tech.snap(bottom - 0.05 - tech.VIA1_SIZE / 2)
    square(cell, tech.VIA1, x, via, tech.VIA1_SIZE)
    track = track_y(net)
    rect(cell, tech.METAL2, x - STRIP / 2, via - tech.VIA1_SIZE / 2 - 0.05, x + STRIP / 2, track + tech.VIA1_SIZE / 2 + 0.05)
    square(cell, tech.VIA2, x, track, tech.VIA1_SIZE)
    low, high = ends.get(net, (x, x))
    ends[net] = (min(low, x), max(high, x))


def track_y(net):
    return tech.snap(TRACK_START + NETS.index(net) * TRACK_PITCH)


def finger(cell, x, width, length, source, gate, drain, ends):
    left, right = x - SD_OFFSET - 0.08 - tech.ACTIV_OVER_CONT, x + SD_OFFSET + 0.08 + tech.ACTIV_OVER_CONT
    rect(cell, tech.ACTIV, left, 0, right, width)
    rect(cell, tech.GATPOLY, x - length / 2, -POLY_END, x + length / 2, width + GATE_CONTACT)

    # gate contact above the island
    contact_y = width + GATE_CONTACT
    square(cell, tech.GATPOLY, x, contact_y, POLY_PAD)
    square(cell, tech.CONT, x, contact_y, tech.CONT_SIZE)
    square(cell, tech.METAL1, x, contact_y, 0.29)
    strip(cell, x, contact_y + tech.VIA1_SIZE / 2 + 0.05, gate, ends)

    for side, net in ((-1, source), (1, drain)):
        top = contact_column(cell, x + side * SD_OFFSET, 0, width)
        strip(cell, x + side * SD_OFFSET, top, net, ends)


def tie(cell, x, kind, ends):
    rect(cell, tech.ACTIV, x - TIE_WIDTH / 2, 0, x + TIE_WIDTH / 2, TIE_HEIGHT)
    if kind == "sub":
        rect(cell, tech.PSD, x - TIE_WIDTH / 2 - 0.03, -0.03, x + TIE_WIDTH / 2 + 0.03, TIE_HEIGHT + 0.03)
    top = contact_column(cell, x, 0, TIE_HEIGHT)
    strip(cell, x, top, "VSS" if kind == "sub" else "VDD", ends)


# ==================================================================
# Cell
# ==================================================================

def build():
    cell = gdstk.Cell("sense_amp")
    ends = {}

    x = 0.0
    for slot in NMOS:
        if slot[0] == "tie":
            tie(cell, x, slot[1], ends)
        else:
            _, _, width, length, source, gate, drain = slot
            finger(cell, x, width, length, source, gate, drain, ends)
        x += PITCH
    nmos_end = x - PITCH

    # one empty slot to the NWell (NW.d)
    x += PITCH
    pmos_start = x
    for slot in PMOS:
        if slot[0] == "tie":
            tie(cell, x, slot[1], ends)
        else:
            _, _, width, length, source, gate, drain = slot
            finger(cell, x, width, length, source, gate, drain, ends)
        x += PITCH
    pmos_end = x - PITCH

    # implant and well over the PMOS fingers, leaving the ties out
    tallest = max(slot[2] for slot in PMOS if slot[0] != "tie")
    runs, run = [], []
    for index, slot in enumerate(PMOS):
        if slot[0] == "tie":
            if run:
                runs.append(run)
            run = []
        else:
            run.append(pmos_start + index * PITCH)
    if run:
        runs.append(run)
    edge = SD_OFFSET + 0.08 + tech.ACTIV_OVER_CONT + PSD_ACTIV
    for run in runs:
        rect(cell, tech.PSD, run[0] - edge, -PSD_GATE, run[-1] + edge, tallest + PSD_GATE)
    well_left = pmos_start - TIE_WIDTH / 2 - 0.24
    well_right = pmos_end + TIE_WIDTH / 2 + 0.24
    rect(cell, tech.NWELL, well_left, -NWELL_ACTIV - PSD_GATE, well_right, max(tallest, TIE_HEIGHT) + NWELL_ACTIV + PSD_GATE)
    assert well_left - (nmos_end + SD_OFFSET + 0.15) >= 0.31, "NWell too close to the NMOS row"

    # net tracks and port labels
    for net, (low, high) in ends.items():
        y = track_y(net)
        rect(cell, tech.METAL3, low - 0.15, y - TRACK / 2, high + 0.15, y + TRACK / 2)
        if net in PORTS:
            tech.label(cell, tech.METAL3, net, low, y)
    missing = [net for net in PORTS if net not in ends]
    if missing:
        raise SystemExit(f"sense_amp: no track for {', '.join(missing)}")
    return cell


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sense_amp.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    cell = build()
    tech.write(cell, str(target))
    (left, bottom), (right, top) = cell.bounding_box()
    print(f"sense_amp: {right - left:.2f} x {top - bottom:.2f} um = {(right - left) * (top - bottom):.1f} um2, {target}")


if __name__ == "__main__":
    main()
