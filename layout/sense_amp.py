#!/usr/bin/env python3
# ------------------------------------------------------------------
# sense_amp.py   sense amplifier in stacked strips, two columns wide
# ------------------------------------------------------------------
# Each strip is a row of diffusion islands with vertical gates. Every
# gate is contacted above its island and every diffusion column below
# it, and each net of a strip gets a horizontal Metal2 strap at its own
# level of that channel. Nets that leave a strip rise on a vertical
# Metal3 trunk at a fixed x, so Metal2 and Metal3 never turn.

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from layout import array16x16, tech  # noqa: E402
from layout.tech import rect, square  # noqa: E402

# ==================================================================
# Geometry (um)
# ==================================================================

CONT_GATE    = 0.14    # contact to gate, above Cnt.f
COLUMN_END   = 0.15    # island end beyond a contact column centre
ISLAND_GAP   = 0.30
BAR          = 0.21    # Metal1 over a contact column
BAR_END      = 0.05    # M1.c1
GATE_PAD     = 0.31    # Metal1 over a gate contact, for M1.d
POLY_PAD     = 0.30
POLY_END     = 0.18    # Gat.c
STRAP        = 0.20    # Metal2 strap, Metal3 trunk
VIA_END      = 0.145   # strap or trunk beyond a via centre
STRAP_MIN    = 0.75    # M2.d and M3.d at 0.20 um wide
STRAP_SPACE  = 0.25
FIRST_LEVEL  = 0.35    # first strap above or below an island
LEVEL_PITCH  = 0.45
STRIP_SPACE  = 0.40    # channel to channel
WELL_SPACE   = 1.00    # extra between the NMOS and PMOS strips
TIE_WIDTH    = 0.30
TIE_MIN      = 0.50    # tie height, for Act.d
TIE_GAP_N    = 0.50
TIE_GAP_P    = 0.70
TIE_PSD      = 0.10    # substrate tie pSD beyond its Activ, for pSD.k
PSD_GATE     = 0.30    # pSD.i
NWELL_ACTIV  = 0.40    # above NW.c

assert GATE_PAD * GATE_PAD >= tech.METAL1_AREA, "gate pad below the Metal1 minimum area"

# ==================================================================
# Strips
# ==================================================================
# An island is (W, [node, gate, node, gate, ..., node]) and its gates take
# the strip's L, or (W, [...], L) for an island of its own length. A gate
# given as (net, L) has its own length. Strips are listed bottom to top.
# The pair sits at the top, where BL and BLB come down from the array.
# The set and reset inverters sit in the middle of logic_n and reset, so
# that the outn and outp straps stay short, and logic_p is placed below
# logic_n, off the path of the outn and outp trunks.
#
# The input pair and the NMOS latch are cross quads: each device has one
# finger in each of two strips, on opposite sides of the column centre,
# with its drain on the inner column in both. The PMOS latch is A B B A.
# The two strips of a quad take opposite strap levels (FLIPPED), so each
# net of a pair lies next to the island in one strip and at the channel
# edge in the other.

PAIR_FINGER  = 1.20
LATCH_FINGER = 2.00

TAIL    = (0.30, ["tail", "SAE", "VSS"], 0.13)
CORE_A  = [(LATCH_FINGER, ["x1", "outp", "outn"]),
           (PAIR_FINGER, ["x1", "BL", "tail", "BLB", "x2"]),
           (LATCH_FINGER, ["outp", "outn", "x2"]),
           TAIL]
CORE_B  = [(TAIL[0], TAIL[1][::-1], TAIL[2]),
           (LATCH_FINGER, ["x2", "outn", "outp"]),
           (PAIR_FINGER, ["x2", "BLB", "tail", "BL", "x1"]),
           (LATCH_FINGER, ["outn", "outp", "x1"])]

STRIPS = [
    # name      type  L     islands
    ("logic_p", "p",  0.13, [(1.00, ["qi_n", "set", "mr1", ("qi", 0.18), "VDD", "qi_n", "Q"]),
                             (0.45, ["qi", "reset", "ms1", "clear", "ms2", "qi_n", "VDD"], 0.18),
                             (0.60, ["VDD", "RST_N", "clear"])]),
    ("logic_n", "n",  0.13, [(0.30, ["clear", "RST_N", "VSS", "clear", "qi", "qi_n", "VSS", "qi", "qi_n"]),
                             (0.40, ["set", "outn", "VSS", "outp", "reset"]),
                             (0.90, ["qi", "reset", "VSS", "set", "qi_n"]),
                             (0.50, ["VSS", "qi_n", "Q"])]),
    ("latch_p", "p",  0.50, [(0.30, ["outn", "outp", "VDD", "outn", "outp"]),
                             (0.30, ["outp", "outn", "VDD", "outp", "outn"])]),
    ("reset",   "p",  0.13, [(0.60, ["outn", "SAE", "VDD", "SAE", "outp"]),
                             (1.40, ["set", "outn", "VDD", "outp", "reset"], 0.18),
                             (0.50, ["x1", "SAE", "VDD", "SAE", "x2"])]),
    ("core_b",  "n",  0.26, CORE_B),
    ("core_a",  "n",  0.26, CORE_A),
]

# Trunk x from the column centre; the pairs sit mirrored, and both trunks
# of a pair span the same height. SAE rises on both sides, because it
# moves during the decision and one trunk coupled 0.4 fF more into outn
# than into outp. A slot holds nets of the logic strips below and of the
# core above, which never meet. The slots either side of outn and outp
# stay empty. With trunks there at the minimum space, outn carried 6.5 fF
# to the rails and 2.8 fF to BL, and 19.9 fF of wiring in all against
# 15.9 fF now.
TRUNK_PITCH = 0.42
TRUNK_SLOTS = [["tail"],
               [("x1", "x2"), ("Q", None)],
               [("BL", "BLB"), ("clear", "RST_N")],
               [],
               [("outn", "outp")],
               [],
               [("VSS", "VDD")],
               [("set", "reset")],
               [("SAE", "SAE")],
               [("qi", "qi_n")]]
TRUNK_PAIRS = [pair for slot in TRUNK_SLOTS[1:] for pair in slot]
TRUNKS = {"tail": [0.0]}
for index, slot in enumerate(TRUNK_SLOTS[1:], start=1):
    for pair in slot:
        for sign, net in zip((-1, 1), pair):
            if net:
                TRUNKS.setdefault(net, []).append(sign * index * TRUNK_PITCH)
PAIRS = [("outn", "outp"), ("x1", "x2"), ("BL", "BLB")]

# The gate channel of logic_n is flipped too, which puts outp next to its
# island against outn in latch_p and reset. It took the nominal offset
# from -11.0 to +2.3 mV at ff, extracted.
FLIPPED = {("core_b", "below"), ("core_b", "above"), ("logic_n", "above")}
PORTS = ["BL", "BLB", "SAE", "RST_N", "Q", "VDD", "VSS"]

# The strips that carry outn, outp, x1 or x2 get a tie at each end, and the
# SAE and tail straps are drawn symmetric about the centre. With one tie
# a strip, outn saw 1.7 fF more to the rails than outp (41 mV of offset
# at tt, extracted). logic_n has room for one tie only, and there outn
# and outp reach nothing but the gates of the set and reset inverters.
BOTH_TIES = {"core_a", "core_b", "reset", "latch_p"}
CENTRED   = ["SAE", "tail"]
TOP_PORTS = ["BL", "BLB"]    # run up to the top edge, towards the array


# ==================================================================
# Placement
# ==================================================================

def pitch(length):
    return tech.CONT_SIZE + 2 * CONT_GATE + length


def place(kind, length, islands, both=False):
    """Columns (x, net, W) and gates (x, net, W, L) of a strip, from x = 0."""
    columns, gates, boxes = [], [], []
    x = 0.0
    tallest = max(island[0] for island in islands)
    tie_height = max(tallest, TIE_MIN)
    rail = "VSS" if kind == "n" else "VDD"
    columns.append((x + TIE_WIDTH / 2, rail, tie_height, "tie"))
    x += TIE_WIDTH + (TIE_GAP_N if kind == "n" else TIE_GAP_P)
    for width, nodes, *own in islands:
        gate_length = own[0] if own else length
        left = x
        x += COLUMN_END
        for index, net in enumerate(nodes):
            if index % 2 == 0:
                columns.append((x, net, width, "column"))
                continue
            net, gate = net if isinstance(net, tuple) else (net, gate_length)
            x += pitch(gate) / 2
            gates.append((x, net, width, gate))
            x += pitch(gate) / 2
        x += COLUMN_END
        boxes.append((left, x, width))
        x += ISLAND_GAP
    if both:
        x += (TIE_GAP_N if kind == "n" else TIE_GAP_P) - ISLAND_GAP
        columns.append((x + TIE_WIDTH / 2, rail, tie_height, "tie"))
        x += TIE_WIDTH + ISLAND_GAP
    return columns, gates, boxes, x - ISLAND_GAP


def levels(spans, flip=False):
    """Levels for the straps {net: (low, high)}, nearest the island first.

    The nets of each pair take mirrored levels, the outer pair outermost,
    and the other nets fill the levels between them, left edge first. A
    flipped channel puts the second net of each pair next to the island.
    """
    pairs = [pair for pair in PAIRS if pair[0] in spans and pair[1] in spans]
    paired = {net for pair in pairs for net in pair}
    rows, middle = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        if net in paired:
            continue
        for index, end in enumerate(rows):
            if low - VIA_END >= end + VIA_END + STRAP_SPACE:
                rows[index] = high
                middle[net] = index
                break
        else:
            rows.append(high)
            middle[net] = len(rows) - 1
    result = {net: len(pairs) + level for net, level in middle.items()}
    for index, (first, second) in enumerate(pairs):
        if flip:
            first, second = second, first
        result[first] = index
        result[second] = len(pairs) + len(rows) + len(pairs) - 1 - index
    return result, 2 * len(pairs) + len(rows)


def spans(points, centre, trunked):
    """x extent of each net's strap, reaching its trunk and mirrored for pairs."""
    extent = {}
    for x, net in points:
        low, high = extent.get(net, (x, x))
        extent[net] = (min(low, x), max(high, x))
    for net in extent:
        if net in trunked:
            low, high = extent[net]
            xs = [centre + x for x in TRUNKS[net]]
            extent[net] = (min([low] + xs), max([high] + xs))
    for first, second in PAIRS + [(net, net) for net in CENTRED]:
        if first in extent and second in extent:
            (a, b), (c, d) = extent[first], extent[second]
            low = min(a, 2 * centre - d, c, 2 * centre - b)
            extent[first] = extent[second] = (low, 2 * centre - low)
    for net, (low, high) in extent.items():
        short = STRAP_MIN - (high - low + 2 * VIA_END)
        if short > 0:
            extent[net] = (low - short / 2, high + short / 2)
    return extent


# ==================================================================
# Drawing
# ==================================================================

def via1(cell, x, y):
    square(cell, tech.VIA1, x, y, tech.VIA1_SIZE)


def contacts(cell, x, bottom, top):
    count = max(1, int((top - bottom - 2 * tech.ACTIV_OVER_CONT + tech.CONT_SPACE) / (tech.CONT_SIZE + tech.CONT_SPACE) + 1e-6))
    span = count * tech.CONT_SIZE + (count - 1) * tech.CONT_SPACE
    first = (bottom + top - span) / 2 + tech.CONT_SIZE / 2
    for index in range(count):
        square(cell, tech.CONT, x, first + index * (tech.CONT_SIZE + tech.CONT_SPACE), tech.CONT_SIZE)
    return first + span - tech.CONT_SIZE / 2


def strap(cell, layer, low, high, y):
    rect(cell, layer, low - VIA_END, y - STRAP / 2, high + VIA_END, y + STRAP / 2)


def draw_strip(cell, strip, x0, y0, centre, trunked, vias):
    name, kind, length, islands = strip
    columns, gates, boxes, span = place(kind, length, islands, name in BOTH_TIES)
    tallest = max(width for _, _, width in boxes)

    below = spans([(x0 + x, net) for x, net, _, _ in columns], centre, trunked)
    above = spans([(x0 + x, net) for x, net, _, _ in gates], centre, trunked)
    low_levels, low_count = levels(below, (name, "below") in FLIPPED)
    high_levels, high_count = levels(above, (name, "above") in FLIPPED)
    base = y0 + FIRST_LEVEL + (low_count - 1) * LEVEL_PITCH
    low_y = {net: tech.snap(base - FIRST_LEVEL - level * LEVEL_PITCH) for net, level in low_levels.items()}
    high_y = {net: tech.snap(base + tallest + FIRST_LEVEL + level * LEVEL_PITCH) for net, level in high_levels.items()}

    # islands and implant
    for left, right, width in boxes:
        rect(cell, tech.ACTIV, x0 + left, base, x0 + right, base + width)
    if kind == "p":
        rect(cell, tech.PSD, x0 + boxes[0][0] - PSD_GATE, base - PSD_GATE,
             x0 + boxes[-1][1] + PSD_GATE, base + tallest + PSD_GATE)

    # diffusion columns and ties, down to their straps
    for x, net, width, role in columns:
        x += x0
        if role == "tie":
            rect(cell, tech.ACTIV, x - TIE_WIDTH / 2, base, x + TIE_WIDTH / 2, base + width)
            if kind == "n":
                rect(cell, tech.PSD, x - TIE_WIDTH / 2 - TIE_PSD, base - TIE_PSD,
                     x + TIE_WIDTH / 2 + TIE_PSD, base + width + TIE_PSD)
        top = contacts(cell, x, base, base + width)
        rect(cell, tech.METAL1, x - BAR / 2, low_y[net] - VIA_END, x + BAR / 2, top + BAR_END)
        via1(cell, x, low_y[net])

    # gates, up to their straps
    for x, net, width, length in gates:
        x += x0
        y = high_y[net]
        pad = max(POLY_PAD, length)
        rect(cell, tech.GATPOLY, x - length / 2, base - POLY_END, x + length / 2, y)
        rect(cell, tech.GATPOLY, x - pad / 2, y - POLY_PAD / 2, x + pad / 2, y + POLY_PAD / 2)
        square(cell, tech.CONT, x, y, tech.CONT_SIZE)
        square(cell, tech.METAL1, x, y, GATE_PAD)
        via1(cell, x, y)

    for extent, y_of in ((below, low_y), (above, high_y)):
        for net, (low, high) in extent.items():
            strap(cell, tech.METAL2, low, high, y_of[net])
            if net in trunked:
                vias.setdefault(net, []).append(y_of[net])

    p_box = None
    if kind == "p":
        p_box = (x0, base, x0 + span, base + max(tallest, TIE_MIN))
    return y_of_top(high_y, base + tallest), p_box


def y_of_top(high_y, island_top):
    return max(list(high_y.values()) + [island_top]) + VIA_END


def build():
    cell = gdstk.Cell("sense_amp")
    widths = [place(kind, length, islands, name in BOTH_TIES)[3] for name, kind, length, islands in STRIPS]
    span = max(widths)
    centre = tech.snap(span / 2)

    counts = {}
    for name, kind, length, islands in STRIPS:
        columns, gates, _, _ = place(kind, length, islands, name in BOTH_TIES)
        for net in {net for _, net, _, _ in columns} | {net for _, net, _, _ in gates}:
            counts[net] = counts.get(net, 0) + 1
    trunked = {net for net, count in counts.items() if count > 1} | set(PORTS)
    missing = trunked - set(TRUNKS)
    if missing:
        raise SystemExit(f"sense_amp: no trunk for {', '.join(sorted(missing))}")

    vias, wells = {}, []
    y = 0.0
    previous = STRIPS[0][1]
    for strip, width in zip(STRIPS, widths):
        if strip[1] != previous:
            y += WELL_SPACE
            previous = strip[1]
            if strip[1] == "p":
                wells.append([])
        x0 = tech.snap(centre - width / 2)
        top, p_box = draw_strip(cell, strip, x0, y, centre, trunked, vias)
        if p_box:
            if not wells:
                wells.append([])
            wells[-1].append(p_box)
        y = top + STRIP_SPACE + VIA_END

    # one NWell over each run of PMOS strips
    for boxes in wells:
        rect(cell, tech.NWELL, min(box[0] for box in boxes) - NWELL_ACTIV,
             min(box[1] for box in boxes) - NWELL_ACTIV,
             max(box[2] for box in boxes) + NWELL_ACTIV,
             max(box[3] for box in boxes) + NWELL_ACTIV)

    # trunks and port labels
    top_edge = y - STRIP_SPACE
    reach = {net: (min(ys), max(ys)) for net, ys in vias.items()}
    for pair in TRUNK_PAIRS:
        if all(net in reach for net in pair):
            low = min(reach[net][0] for net in pair)
            high = max(reach[net][1] for net in pair)
            for net in pair:
                reach[net] = (low, high)
    drawn = []
    for net, ys in vias.items():
        low, high = reach[net]
        if net in TOP_PORTS:
            high = top_edge - VIA_END
        if high - low + 2 * VIA_END < STRAP_MIN:
            middle = (low + high) / 2
            low, high = middle - STRAP_MIN / 2 + VIA_END, middle + STRAP_MIN / 2 - VIA_END
        for offset in TRUNKS[net]:
            for other, x_other, low_other, high_other in drawn:
                if (other != net and abs(x_other - offset) < 1e-6
                        and low - VIA_END < high_other + VIA_END + STRAP_SPACE
                        and low_other - VIA_END < high + VIA_END + STRAP_SPACE):
                    raise SystemExit(f"sense_amp: trunks of {other} and {net} meet at x = {offset:+.2f}")
            drawn.append((net, offset, low, high))
            rect(cell, tech.METAL3, centre + offset - STRAP / 2, low - VIA_END,
                 centre + offset + STRAP / 2, high + VIA_END)
            for y_via in ys:
                square(cell, tech.VIA2, centre + offset, y_via, tech.VIA1_SIZE)
        x = centre + TRUNKS[net][0]
        if net in TOP_PORTS:
            tech.label(cell, tech.METAL3, net, x, high)
        elif net in PORTS:
            tech.label(cell, tech.METAL3, net, x, ys[0])
    return cell


def size(cell):
    (left, bottom), (right, top) = cell.bounding_box()
    return right - left, top - bottom


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sense_amp.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    cell = build()
    tech.write(cell, str(target))
    width, height = size(cell)
    pitch = array16x16.PITCH_X
    print(f"sense_amp: {width:.2f} x {height:.2f} um, {width / pitch:.2f} column pitches "
          f"of {pitch:.2f} um wide (two tiers fit within {2 * pitch:.2f} um), {target}")


if __name__ == "__main__":
    main()
