#!/usr/bin/env python3
# ------------------------------------------------------------------
# replica_column.py   replica bitline column and its loads
# ------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import tech                                    # noqa: E402
from layout import array16x16 as array                     # noqa: E402
from layout.tech import rect                               # noqa: E402

# ==================================================================
# Constants (um)
# ==================================================================

ROWS       = 16
REPLICA    = 4        # rows 0 to 3 hold the replica cells
RWL_X      = -2.00    # RWL Metal2 strap

GATES      = 24       # dummy row of access gates, the first half on VSS
GATE_PITCH = 0.60
GATE_X0    = 0.30
Y_GATE_TOP = -2.30    # upper contacts of the dummy row
Y_GATE     = -2.585
Y_GATE_BOT = -2.87
Y_GATE_VDD = -1.85    # Metal1 rails of the dummy row
Y_GATE_VSS = -3.35

Y_LOAD     = -4.50    # gate line of the RBL loads
Y_RBL_M2   = -3.60    # Metal2 run of RBL over the loads
Y_LOAD_TIE = -5.45    # ties of the loads
WELL_X     = (4.40, 7.90)

# name, NMOS, x, w, l, gate net, upper row, lower row
LOADS = [
    ("XLS", True,  0.00, 1.50, 0.26, "RBL", "VSS", "VSS"),
    ("XLN", True,  2.40, 1.00, 0.13, "VSS", "RBL", "VSS"),
    ("XLP", False, 4.80, 1.00, 0.13, "VDD", "RBL", "VDD"),
    ("XLE", False, 6.50, 0.40, 0.13, "VDD", "RBL", "VDD"),
]

VIA_PAD = 0.145


def span():
    return array.PITCH_X


# ==================================================================
# Column
# ==================================================================

def column(top):
    cells = {kind: array.bitcell(f"replica_{kind}", kind) for kind in ("replica", "dummy")}
    for row in range(ROWS):
        array.place(top, cells["replica" if row < REPLICA else "dummy"], 0, row)

    ties = array.tie_row("replica_column_ties", 1)
    top.add(gdstk.Reference(ties, (0, 0)))
    top.add(gdstk.Reference(ties, (0, ROWS * array.PITCH_Y), x_reflection=True))
    array.vss_straps(top, 1, ROWS, range(0, ROWS, 2))

    # replica word lines to the RWL strap, dummy ones to the VSS strap
    right = span() + array.STRAP_X
    for row in range(ROWS):
        y = array.row_y(row, array.Y_WL_M3)
        if row < REPLICA:
            array.hline(top, tech.METAL3, RWL_X - VIA_PAD, 0, y, 0.20)
            array.via2(top, RWL_X, y)
        else:
            array.hline(top, tech.METAL3, span(), right + VIA_PAD, y, 0.20)
            array.via2(top, right, y)


# ==================================================================
# Dummy row of access gates on RWL
# ==================================================================

def dummy_row(top):
    last = GATE_X0 + GATE_PITCH * (GATES - 1)
    for index in range(GATES):
        x = GATE_X0 + GATE_PITCH * index
        rect(top, tech.ACTIV, x - 0.125, Y_GATE_BOT - 0.15, x + 0.125, Y_GATE_TOP + 0.15)
        for y in (Y_GATE_TOP, Y_GATE_BOT):
            rect(top, tech.ACTIV, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            array.contact(top, x, y)
        if index < GATES // 2:
            rect(top, tech.METAL1, x - 0.08, Y_GATE_VSS, x + 0.08, Y_GATE_TOP + 0.13)
        else:
            rect(top, tech.METAL1, x - 0.08, Y_GATE_BOT - 0.13, x + 0.08, Y_GATE_VDD)

    # RWL poly out to its strap
    rect(top, tech.GATPOLY, RWL_X, Y_GATE - 0.065, last + 0.125 + 0.18, Y_GATE + 0.065)
    array.poly_pad(top, RWL_X, Y_GATE)
    rect(top, tech.METAL1, RWL_X - 0.15, Y_GATE - 0.16, RWL_X + 0.15, Y_GATE + 0.16)
    array.via1(top, RWL_X, Y_GATE)

    # rails: VSS to the left strap, VDD up to the tie row's supply column
    half = GATE_X0 + GATE_PITCH * (GATES // 2 - 1)
    array.hline(top, tech.METAL1, -array.STRAP_X - VIA_PAD, half + 0.08, Y_GATE_VSS, 0.21)
    array.via1(top, -array.STRAP_X, Y_GATE_VSS)
    supply = array.P_CONTACT
    array.hline(top, tech.METAL1, supply - VIA_PAD, last + 0.08, Y_GATE_VDD, 0.21)
    array.via1(top, supply, Y_GATE_VDD)
    y_tie = -sum(array.TIE_N) / 2
    rect(top, tech.METAL2, supply - 0.10, Y_GATE_VDD - VIA_PAD, supply + 0.10, y_tie)


# ==================================================================
# RBL loads
# ==================================================================

def load(top, nmos, x0, width, length, gate, upper, lower):
    """One straight-gate device; returns its upper and lower contact rows."""
    y_up = Y_LOAD + length / 2 + 0.19
    y_low = Y_LOAD - length / 2 - 0.19
    rect(top, tech.ACTIV, x0, y_low - 0.15, x0 + width, y_up + 0.15)
    count = int((width - 0.30) / 0.34 + 1e-9) + 1
    step = (width - 0.30) / max(count - 1, 1)
    for y in (y_up, y_low):
        for index in range(count):
            array.contact(top, x0 + 0.15 + step * index, y)
        # a narrow device's rows grow to the left to reach the Metal1 area rule
        rect(top, tech.METAL1, min(x0 + 0.02, x0 + width - 0.50), y - 0.105,
             x0 + width - 0.02, y + 0.105)
    return y_up, y_low


def loads(top):
    rows = {}
    for name, nmos, x0, width, length, gate, upper, lower in LOADS:
        rows[name] = load(top, nmos, x0, width, length, gate, upper, lower)

    tie_y = Y_LOAD_TIE
    vss_top = Y_LOAD - 0.32 - 0.105

    # XLS: gate on RBL from the right, both rows on VSS by a bar on the left
    xls_up, xls_low = rows["XLS"]
    rect(top, tech.GATPOLY, -0.18, Y_LOAD - 0.13, 1.68, Y_LOAD + 0.13)
    array.poly_pad(top, 1.83, Y_LOAD)
    rect(top, tech.METAL1, 1.68, Y_LOAD - 0.15, 1.98, Y_LOAD + 0.15)
    array.via1(top, 1.83, Y_LOAD)
    rect(top, tech.METAL2, 1.73, Y_LOAD - VIA_PAD, 1.93, Y_RBL_M2)
    rect(top, tech.METAL1, -0.40, tie_y, -0.20, xls_up + 0.105)
    rect(top, tech.METAL1, -0.40, xls_up - 0.105, 0.10, xls_up + 0.105)
    rect(top, tech.METAL1, -0.40, xls_low - 0.105, 0.10, xls_low + 0.105)

    # XLN: gate on VSS from the right, source down to the tie
    xln_up, xln_low = rows["XLN"]
    rect(top, tech.GATPOLY, 2.22, Y_LOAD - 0.065, 3.58, Y_LOAD + 0.065)
    array.poly_pad(top, 3.73, Y_LOAD)
    rect(top, tech.METAL1, 3.58, tie_y, 3.88, Y_LOAD + 0.15)
    rect(top, tech.METAL1, 3.30, xln_low - 0.105, 3.88, xln_low + 0.105)

    # XLP and XLE: one gate line on VDD, pad on the right
    xlp_up, xlp_low = rows["XLP"]
    rect(top, tech.GATPOLY, 4.62, Y_LOAD - 0.065, 7.08, Y_LOAD + 0.065)
    array.poly_pad(top, 7.23, Y_LOAD)
    rect(top, tech.METAL1, 7.08, tie_y, 7.38, Y_LOAD + 0.15)
    rect(top, tech.METAL1, 4.82, xlp_low - 0.105, 7.38, xlp_low + 0.105)

    # drains on RBL
    for name, x in (("XLN", 2.90), ("XLP", 5.30), ("XLE", 6.70)):
        y_up = rows[name][0]
        array.via1(top, x, y_up)
        rect(top, tech.METAL2, x - 0.10, y_up - VIA_PAD, x + 0.10, Y_RBL_M2)
    bit = array.N_CONTACT
    array.hline(top, tech.METAL2, bit - 0.10, 6.80, Y_RBL_M2, 0.20)
    rect(top, tech.METAL2, bit - 0.10, Y_RBL_M2, bit + 0.10, 0)

    # PMOS well, implant and NWell tie
    rect(top, tech.NWELL, WELL_X[0], tie_y - 0.40, WELL_X[1], Y_LOAD + 0.75)
    rect(top, tech.PSD, 4.50, Y_LOAD - 0.60, 7.20, Y_LOAD + 0.60)
    rect(top, tech.ACTIV, 4.70, tie_y - 0.15, 7.60, tie_y + 0.15)
    for x in (4.9, 5.6, 6.3, 7.0):
        array.contact(top, x, tie_y)
    rect(top, tech.METAL1, 4.70, tie_y - 0.105, 7.65, tie_y + 0.105)

    # VDD from the dummy row's rail down to the NWell tie
    rect(top, tech.METAL2, 7.40, tie_y - VIA_PAD, 7.60, Y_GATE_VDD + VIA_PAD)
    array.via1(top, 7.50, tie_y)
    array.via1(top, 7.50, Y_GATE_VDD)

    # substrate tie of the NMOS loads, on the VSS strap
    left = -array.STRAP_X - VIA_PAD - 0.05
    rect(top, tech.ACTIV, left, tie_y - 0.15, 3.95, tie_y + 0.15)
    rect(top, tech.PSD, left - 0.03, tie_y - 0.18, 3.98, tie_y + 0.18)
    for x in (-array.STRAP_X, -0.3, 0.5, 1.3, 2.1, 2.9, 3.73):
        array.contact(top, x, tie_y)
    rect(top, tech.METAL1, left, tie_y - 0.105, 3.95, tie_y + 0.105)
    array.via1(top, -array.STRAP_X, tie_y)
    rect(top, tech.METAL2, -array.STRAP_X - array.STRAP_W / 2, tie_y - VIA_PAD,
         -array.STRAP_X + array.STRAP_W / 2, -array.TIE_P[1])


# ==================================================================
# Top
# ==================================================================

def replica_column():
    top = gdstk.Cell("replica_column")
    column(top)
    dummy_row(top)
    loads(top)

    height = ROWS * array.PITCH_Y + array.TIE_P[1]
    rect(top, tech.METAL2, RWL_X - 0.25, Y_GATE - 0.25, RWL_X + 0.25, height)
    tech.label(top, tech.METAL2, "RBL", array.N_CONTACT, array.HEIGHT / 2)
    tech.label(top, tech.METAL2, "RWL", RWL_X, array.HEIGHT)
    tech.label(top, tech.METAL1, "VDD", span() / 2, -sum(array.TIE_N) / 2)
    tech.label(top, tech.METAL2, "VSS", -array.STRAP_X, array.HEIGHT)
    return top


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/replica_column.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    tech.write(replica_column(), str(output))
