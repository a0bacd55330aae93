#!/usr/bin/env python3
# ------------------------------------------------------------------
# array16x16.py   6T bit cell and its 16 x 16 array
# ------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import tech                                    # noqa: E402
from layout.tech import rect, square                       # noqa: E402

# ==================================================================
# Cell geometry (um)
# ==================================================================
# The left half holds PG_L and PD_L on one NMOS strip and PU_L on one
# PMOS strip, and the right half is its mirror about the middle. The
# right inverter's gate line sits higher (G2 against G1), because each
# cross-coupling riser lands on a poly pad that the other gate line passes.

ROWS = COLUMNS = 16

WIDTH      = 4.08     # cell width, between the shared contact centres
HEIGHT     = 1.61     # cell height
PITCH_X    = 4.08     # placement pitches of the array
PITCH_Y    = 1.61

N_LEFT     = 0.27     # NMOS strip, left edge
N_ACCESS   = 0.52     # right edge under the access gate (w 0.25)
N_BIT      = 0.62     # right edge at the bitline contact
N_PULL     = 0.67     # right edge from the storage contact up (w 0.40)
N_CONTACT  = 0.47     # NMOS contact column

P_LEFT     = 1.29     # PMOS strip, left edge
P_GATE     = 1.44     # right edge under the pull-up gate (w 0.15)
P_WIDE     = 1.59     # right edge at its contacts
P_CONTACT  = 1.44

WELL_LEFT  = 0.98     # NWell and pSD column
RISER_Q    = 1.81     # q riser to the right gate line
RISER_QB   = 2.27     # qb riser to the left gate line

Y_WL       = 0.285    # word-line poly
Y_NODE     = 0.57     # storage contacts
G1         = 0.88     # left inverter gate line
G2         = 1.30     # right inverter gate line
Y_WL_M3    = 0.80     # word line on Metal3
WELL_OVER  = 0.50     # NWell past the top edge, for the lone cell
PSD_OVER   = 0.35

L_PASS     = 0.13     # access and pull-down length
L_UP       = 0.18     # pull-up length
PAD        = 0.30     # poly pad and contact-with-enclosure size
CONT       = tech.CONT_SIZE
VIA        = tech.VIA1_SIZE

# tie rows
TIE_WELL   = 1.00     # NWell below the array edge
TIE_N      = (0.45, 0.75)     # NWell tie, depth range below the edge
TIE_P      = (1.25, 1.55)     # substrate tie
STRAP_X    = 1.00     # VSS Metal2 strap, outside the array
STRAP_W    = 0.50


def mirror_x(x):
    return WIDTH - x


# ==================================================================
# Primitives
# ==================================================================

def contact(cell, x, y):
    square(cell, tech.CONT, x, y, CONT)


def via1(cell, x, y):
    square(cell, tech.VIA1, x, y, VIA)


def via2(cell, x, y):
    square(cell, tech.VIA2, x, y, VIA)


def poly_pad(cell, x, y):
    square(cell, tech.GATPOLY, x, y, PAD)
    contact(cell, x, y)


def stack_m1_m3(cell, x, y):
    """Via1 and via2 on one spot, with the Metal2 pad between."""
    via1(cell, x, y)
    rect(cell, tech.METAL2, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    via2(cell, x, y)


def hline(cell, layer, x0, x1, y, width):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


# ==================================================================
# Bit cell
# ==================================================================

def half_devices(cell, side, pull_up=True, pull_down_top=True):
    """NMOS and PMOS strips of one half; side 1 is the left, -1 the right."""
    def x(value):
        return value if side == 1 else mirror_x(value)

    # NMOS strip: bitline contact, access gate, node, pull-down, VSS
    rect(cell, tech.ACTIV, x(N_LEFT), -0.15, x(N_BIT), 0.15)
    rect(cell, tech.ACTIV, x(N_LEFT), -0.15, x(N_ACCESS), 0.42)
    top = HEIGHT + 0.15 if pull_down_top else Y_NODE + 0.15
    rect(cell, tech.ACTIV, x(N_LEFT), 0.42, x(N_PULL), top)
    contact(cell, x(N_CONTACT), 0)
    contact(cell, x(N_CONTACT), Y_NODE)
    if pull_down_top:
        contact(cell, x(N_CONTACT), HEIGHT)

    if pull_up:
        rect(cell, tech.ACTIV, x(P_LEFT), 0.42, x(P_GATE), HEIGHT + 0.15)
        rect(cell, tech.ACTIV, x(P_LEFT), 0.42, x(P_WIDE), 0.72)
        rect(cell, tech.ACTIV, x(P_LEFT), HEIGHT - 0.15, x(P_WIDE), HEIGHT + 0.15)
        contact(cell, x(P_CONTACT), Y_NODE)
        contact(cell, x(P_CONTACT), HEIGHT)


def gate_line(cell, side, y, pull_up=True):
    """Gate of one inverter, from its outer endcap to its pad in the middle."""
    def x(value):
        return value if side == 1 else mirror_x(value)

    narrow = L_PASS / 2
    wide = L_UP / 2
    pad_x = RISER_QB if side == 1 else RISER_Q
    if pull_up:
        rect(cell, tech.GATPOLY, x(N_LEFT - 0.18), y - narrow, x(P_LEFT - 0.18), y + narrow)
        rect(cell, tech.GATPOLY, x(P_LEFT - 0.18), y - wide, x(P_GATE + 0.18), y + wide)
        rect(cell, tech.GATPOLY, x(P_GATE + 0.18), y - narrow, pad_x, y + narrow)
    else:
        rect(cell, tech.GATPOLY, x(N_LEFT - 0.18), y - narrow, pad_x, y + narrow)
    poly_pad(cell, pad_x, y)


def word_line(cell):
    rect(cell, tech.GATPOLY, 0, Y_WL - L_PASS / 2, WIDTH, Y_WL + L_PASS / 2)
    for x in (0, WIDTH):
        poly_pad(cell, x, Y_WL)
        rect(cell, tech.METAL1, x - 0.105, Y_WL - 0.13, x + 0.105, Y_WL_M3 + 0.145)
        stack_m1_m3(cell, x, Y_WL_M3)
    hline(cell, tech.METAL3, -0.145, WIDTH + 0.145, Y_WL_M3, 0.20)


def rails(cell):
    # bitline contacts onto the Metal2 bitlines
    for x in (N_CONTACT, mirror_x(N_CONTACT)):
        rect(cell, tech.METAL1, x - 0.105, -0.215, x + 0.105, 0.215)
        via1(cell, x, 0)

    # VDD contacts onto the Metal2 supply columns
    for x in (P_CONTACT, mirror_x(P_CONTACT)):
        rect(cell, tech.METAL1, x - 0.105, HEIGHT - 0.215, x + 0.105, HEIGHT + 0.215)
        via1(cell, x, HEIGHT)

    # VSS contacts out to the cell edges and up to the Metal3 rail
    hline(cell, tech.METAL1, -0.145, N_CONTACT + 0.13, HEIGHT, 0.21)
    hline(cell, tech.METAL1, mirror_x(N_CONTACT) - 0.13, WIDTH + 0.145, HEIGHT, 0.21)
    for x in (0, WIDTH):
        stack_m1_m3(cell, x, HEIGHT)
    hline(cell, tech.METAL3, -0.145, WIDTH + 0.145, HEIGHT, 0.21)

    # vertical Metal2: BL, VDD, VDD, BLB
    for x in (N_CONTACT, P_CONTACT, mirror_x(P_CONTACT), mirror_x(N_CONTACT)):
        rect(cell, tech.METAL2, x - 0.10, -0.145, x + 0.10, HEIGHT + 0.145)

    rect(cell, tech.NWELL, WELL_LEFT, 0, mirror_x(WELL_LEFT), HEIGHT + WELL_OVER)
    rect(cell, tech.PSD, WELL_LEFT, 0, mirror_x(WELL_LEFT), HEIGHT + PSD_OVER)


def node_q(cell, right_gate=True):
    """q: left node contacts, then the riser to the right gate line."""
    hline(cell, tech.METAL1, N_CONTACT - 0.13, RISER_Q + 0.08, Y_NODE, 0.16)
    if right_gate:
        rect(cell, tech.METAL1, RISER_Q - 0.08, Y_NODE - 0.08, RISER_Q + 0.08, G2 + 0.13)


def node_qb(cell, x_end=None):
    """qb: right node contacts, then the riser to the left gate line."""
    x_end = mirror_x(N_CONTACT) + 0.13 if x_end is None else x_end
    hline(cell, tech.METAL1, RISER_QB - 0.08, x_end, Y_NODE, 0.16)
    rect(cell, tech.METAL1, RISER_QB - 0.08, Y_NODE - 0.08, RISER_QB + 0.08, G1 + 0.13)


def draw_cell(cell, kind="data"):
    """Draws a cell of the given kind into cell.

    data     the 6T cell
    replica  PD_L and PU_L gated by VDD, so that q reads 0; PG_R with both
             ends on VDD; no right inverter
    dummy    PG_L and PD_L only, PD_L gated by VDD
    """
    word_line(cell)
    rails(cell)
    if kind == "data":
        half_devices(cell, 1)
        half_devices(cell, -1)
        gate_line(cell, 1, G1)
        gate_line(cell, -1, G2)
        node_q(cell)
        node_qb(cell)
        return

    tie_to_vdd = mirror_x(P_CONTACT)
    if kind == "replica":
        half_devices(cell, 1)
        half_devices(cell, -1, pull_up=False, pull_down_top=False)
        gate_line(cell, 1, G1)
        node_q(cell, right_gate=False)
        node_qb(cell)
        # PG_R drain joined to its source, both on VDD
        x = mirror_x(N_CONTACT)
        rect(cell, tech.METAL1, x - 0.08, 0.1, x + 0.08, Y_NODE)
        rect(cell, tech.METAL1, RISER_QB - 0.08, Y_NODE - 0.08, tie_to_vdd + 0.145, G1)
    elif kind == "dummy":
        half_devices(cell, 1, pull_up=False)
        gate_line(cell, 1, G1, pull_up=False)
        hline(cell, tech.METAL1, N_CONTACT - 0.13, N_CONTACT + 0.47, Y_NODE, 0.16)
        rect(cell, tech.METAL1, RISER_QB - 0.08, G1 - 0.13, RISER_QB + 0.08, G1 + 0.13)
    else:
        raise ValueError(f"unknown cell kind {kind}")

    # left gate line to the VDD column
    hline(cell, tech.METAL1, RISER_QB - 0.08, tie_to_vdd + 0.145, G1, 0.21)
    via1(cell, tie_to_vdd, G1)


def bitcell(name="bitcell", kind="data"):
    cell = gdstk.Cell(name)
    draw_cell(cell, kind)
    return cell


# ==================================================================
# Array
# ==================================================================

def place(top, cell, column, row, x0=0.0, y0=0.0):
    """Cell (row, column), mirrored in x on odd columns and in y on odd rows."""
    flip_x, flip_y = column % 2, row % 2
    origin = (x0 + (column + flip_x) * PITCH_X, y0 + (row + flip_y) * PITCH_Y)
    if flip_x and flip_y:
        top.add(gdstk.Reference(cell, origin, rotation=3.141592653589793))
    elif flip_x:
        top.add(gdstk.Reference(cell, origin, rotation=3.141592653589793, x_reflection=True))
    elif flip_y:
        top.add(gdstk.Reference(cell, origin, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, origin))


def row_y(row, y):
    """Array y of a cell-local y in the given row."""
    return (row + 1) * PITCH_Y - y if row % 2 else row * PITCH_Y + y


def column_x(column, x):
    return (column + 1) * PITCH_X - x if column % 2 else column * PITCH_X + x


def tie_row(name, columns):
    """NWell ties on VDD and a substrate tie on VSS below the array edge."""
    cell = gdstk.Cell(name)
    span = columns * PITCH_X
    for column in range(columns):
        left = column * PITCH_X
        rect(cell, tech.NWELL, left + WELL_LEFT, -TIE_WELL, left + mirror_x(WELL_LEFT), 0)
        rect(cell, tech.ACTIV, left + P_LEFT, -TIE_N[1], left + mirror_x(P_LEFT), -TIE_N[0])
        for x in (P_CONTACT, WIDTH / 2, mirror_x(P_CONTACT)):
            contact(cell, left + x, -sum(TIE_N) / 2)
        for x in (P_CONTACT, mirror_x(P_CONTACT)):
            rect(cell, tech.METAL2, left + x - 0.10, -sum(TIE_N) / 2 - 0.145, left + x + 0.10, 0)
            via1(cell, left + x, -sum(TIE_N) / 2)
        for x in (0.5, 1.5, 2.5, 3.5):
            contact(cell, left + x, -sum(TIE_P) / 2)
    hline(cell, tech.METAL1, WELL_LEFT - 0.1, span - WELL_LEFT + 0.1, -sum(TIE_N) / 2, 0.21)

    reach = STRAP_X + STRAP_W / 2 + 0.05
    rect(cell, tech.ACTIV, -reach, -TIE_P[1], span + reach, -TIE_P[0])
    rect(cell, tech.PSD, -reach - 0.03, -TIE_P[1] - 0.03, span + reach + 0.03, -TIE_P[0] + 0.03)
    hline(cell, tech.METAL1, -reach, span + reach, -sum(TIE_P) / 2, 0.21)
    for x in (-STRAP_X, span + STRAP_X):
        contact(cell, x, -sum(TIE_P) / 2)
        via1(cell, x, -sum(TIE_P) / 2)
    return cell


def vss_straps(top, columns, rows, rail_rows):
    """Metal2 straps on both sides, joining both tie rows and every VSS rail."""
    span = columns * PITCH_X
    bottom, height = -TIE_P[1], rows * PITCH_Y + TIE_P[1]
    for x in (-STRAP_X, span + STRAP_X):
        rect(top, tech.METAL2, x - STRAP_W / 2, bottom, x + STRAP_W / 2, height)
    for row in rail_rows:
        y = row_y(row, HEIGHT)
        hline(top, tech.METAL3, -STRAP_X - 0.15, span + STRAP_X + 0.15, y, 0.21)
        for x in (-STRAP_X, span + STRAP_X):
            via2(top, x, y)


def array(cell=None):
    cell = cell or bitcell()
    top = gdstk.Cell("array16x16")
    for row in range(ROWS):
        for column in range(COLUMNS):
            place(top, cell, column, row)

    ties = tie_row("array16x16_ties", COLUMNS)
    top.add(gdstk.Reference(ties, (0, 0)))
    top.add(gdstk.Reference(ties, (0, ROWS * PITCH_Y), x_reflection=True))
    vss_straps(top, COLUMNS, ROWS, range(0, ROWS, 2))

    # word lines out to the left edge for their labels
    span = COLUMNS * PITCH_X
    for row in range(ROWS):
        y = row_y(row, Y_WL_M3)
        hline(top, tech.METAL3, -STRAP_X - 0.6, 0, y, 0.20)
        tech.label(top, tech.METAL3, f"WL{row}", -STRAP_X - 0.5, y)
    for column in range(COLUMNS):
        tech.label(top, tech.METAL2, f"BL{column}", column_x(column, N_CONTACT), HEIGHT / 2)
        tech.label(top, tech.METAL2, f"BLB{column}", column_x(column, mirror_x(N_CONTACT)),
                   HEIGHT / 2)
    tech.label(top, tech.METAL1, "VDD", span / 2, -sum(TIE_N) / 2)
    tech.label(top, tech.METAL2, "VSS", -STRAP_X, HEIGHT)
    return top


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/array16x16.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    cell = bitcell()
    tech.write(cell, str(output.with_name("bitcell.gds")))
    tech.write(array(cell), str(output))
