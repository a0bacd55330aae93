#!/usr/bin/env python3
# ------------------------------------------------------------------
# layout/rules.py   LU.b and wide-metal space checks on a GDS
# ------------------------------------------------------------------

from __future__ import annotations

import argparse
import bisect
import sys
from collections import defaultdict
from dataclasses import dataclass

import gdstk
import numpy

import tech

NM        = 1000     # database steps a micron
PRECISION = 1e-3     # um, for gdstk booleans and offsets

METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

# ==================================================================
# Rules (um), as the SG13G2 layout rules give them
# ==================================================================

# Every portion of N+ Activ in the PWell lies within this distance of a
# substrate tie. The distance is Euclidean: the tie zone is an offset
# with round joins of 1000 points a circle, drawn 1 nm beyond the limit,
# so its edge lies between 20.000 and 20.002 um of the nearest tie.
LATCHUP_DISTANCE = 20.0
ZONE_MARGIN      = 0.001
ZONE_POINTS      = 1000


@dataclass(frozen=True)
class WideSpace:
    name:  str
    layer: tuple[int, int]
    width: float     # the line must be wider than this
    run:   float     # the parallel run must be longer than this
    space: float     # the space must be at least this


# The kit deck triggers strictly above both thresholds, and so does this.
# TM2.bR does not leave out inductor (IND) regions, as the macro has none.
WIDE_SPACE = [
    WideSpace("M1.e",   tech.METAL1,  0.30,  1.0,  0.22),
    WideSpace("M1.f",   tech.METAL1, 10.0,  10.0,  0.60),
    WideSpace("M2.e",   tech.METAL2,  0.39,  1.0,  0.24),
    WideSpace("M2.f",   tech.METAL2, 10.0,  10.0,  0.60),
    WideSpace("M3.e",   tech.METAL3,  0.39,  1.0,  0.24),
    WideSpace("M3.f",   tech.METAL3, 10.0,  10.0,  0.60),
    WideSpace("M4.e",   METAL4,       0.39,  1.0,  0.24),
    WideSpace("M4.f",   METAL4,      10.0,  10.0,  0.60),
    WideSpace("M5.e",   METAL5,       0.39,  1.0,  0.24),
    WideSpace("M5.f",   METAL5,      10.0,  10.0,  0.60),
    WideSpace("TM2.bR", TOPMETAL2,    5.0,  50.0,  5.00),
]


class LayoutError(Exception):
    pass


@dataclass
class Violation:
    rule:  str
    text:  str
    box:   tuple[float, float, float, float]

    def __str__(self) -> str:
        x0, y0, x1, y1 = self.box
        return f"{self.rule:7s} {self.text} at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um"


# ==================================================================
# Reading
# ==================================================================

def top_cell(path: str, name: str | None) -> gdstk.Cell:
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except OSError as error:
        raise LayoutError(f"{path}: cannot read GDS ({error})") from None

    if name is not None:
        cells = [cell for cell in library.cells if cell.name == name]
        if not cells:
            raise LayoutError(f"{path}: no cell named {name}")
        return cells[0]

    tops = library.top_level()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path}: several top cells ({names}), name one with --top")
    return tops[0]


def merged(cell: gdstk.Cell, layer: tuple[int, int]) -> list[gdstk.Polygon]:
    shapes = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(shapes, [], "or", precision=PRECISION)


def bounds(polygon: gdstk.Polygon) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


# ==================================================================
# LU.b
# ==================================================================

def latchup(activ, psd, nwell) -> list[Violation]:
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not", precision=PRECISION),
                          nwell, "not", precision=PRECISION)
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and", precision=PRECISION),
                         nwell, "not", precision=PRECISION)

    if ties:
        zone = gdstk.offset(ties, LATCHUP_DISTANCE + ZONE_MARGIN, join="round",
                            tolerance=ZONE_POINTS, precision=PRECISION, use_union=True)
        outside = gdstk.boolean(nplus, zone, "not", precision=PRECISION)
        text = f"N+ Activ farther than {LATCHUP_DISTANCE:g} um (Euclidean) from every substrate tie"
    else:
        outside = nplus
        text = "N+ Activ with no substrate tie in the layout"

    return [Violation("LU.b", f"{text}, {piece.area():.3f} um2", bounds(piece))
            for piece in outside if piece.area() > 0]


# ==================================================================
# Wide-metal space
# ==================================================================

# A boundary piece is keyed by (axis, side): axis "y" holds horizontal
# edges at a y coordinate, "x" vertical ones; side is the sign of the
# outward normal along that axis. Coordinates are integers in nm.

def signed_area(points) -> float:
    x, y = points[:, 0], points[:, 1]
    return 0.5 * float((x * numpy.roll(y, -1) - numpy.roll(x, -1) * y).sum())


def boundary(polygons) -> tuple[dict, list]:
    """Axis-parallel outline pieces of merged polygons, and off-axis edges."""
    weights = defaultdict(list)
    off_axis = []

    for polygon in polygons:
        points = polygon.points
        if signed_area(points) < 0:
            points = points[::-1]
        steps = [(round(x * NM), round(y * NM)) for x, y in points]

        for index, start in enumerate(steps):
            end = steps[(index + 1) % len(steps)]
            if start == end:
                continue
            if start[1] == end[1]:
                # interior on the left, so an edge running +x faces down
                sign = 1 if end[0] > start[0] else -1
                weights[("y", start[1])].append((min(start[0], end[0]), max(start[0], end[0]), sign))
            elif start[0] == end[0]:
                sign = 1 if end[1] > start[1] else -1
                weights[("x", start[0])].append((min(start[1], end[1]), max(start[1], end[1]), sign))
            else:
                off_axis.append((start, end))

    # Keyhole cuts of gdstk polygons with holes run both ways on one line
    # and cancel here.
    pieces = defaultdict(list)
    for (axis, coordinate), spans in weights.items():
        changes = defaultdict(int)
        for start, end, sign in spans:
            changes[start] += sign
            changes[end] -= sign
        events = sorted(changes)
        net = 0
        for low, high in zip(events, events[1:]):
            net += changes[low]
            if net == 0:
                continue
            if axis == "y":
                side = -1 if net > 0 else 1
            else:
                side = 1 if net > 0 else -1
            runs = pieces[(axis, side)]
            if runs and runs[-1][0] == coordinate and runs[-1][2] == low:
                runs[-1] = (coordinate, runs[-1][1], high)
            else:
                runs.append((coordinate, low, high))

    for runs in pieces.values():
        runs.sort()
    return pieces, off_axis


def clip(wide: dict, metal: dict) -> dict:
    """Parts of the wide outline that lie on the metal outline."""
    clipped = defaultdict(list)
    for key, runs in wide.items():
        lines = defaultdict(list)
        for coordinate, low, high in metal.get(key, []):
            lines[coordinate].append((low, high))
        for coordinate, low, high in runs:
            for start, end in lines.get(coordinate, []):
                if min(high, end) > max(low, start):
                    clipped[key].append((coordinate, max(low, start), min(high, end)))
    return clipped


def wide_space(rule: WideSpace, metal) -> list[Violation]:
    outline, off_axis = boundary(metal)
    violations = [Violation(rule.name, "off-axis edge, not measured",
                            (min(a[0], b[0]) / NM, min(a[1], b[1]) / NM,
                             max(a[0], b[0]) / NM, max(a[1], b[1]) / NM))
                  for a, b in off_axis]

    # opening by half the width, so a line of exactly that width vanishes
    half = rule.width / 2
    core = gdstk.offset(metal, -half, join="miter", precision=PRECISION)
    wide = gdstk.offset(core, half, join="miter", precision=PRECISION, use_union=True)
    if not wide:
        return violations
    wide_outline, _ = boundary(wide)
    wide_outline = clip(wide_outline, outline)

    space = round(rule.space * NM)
    run = round(rule.run * NM)
    found = {}

    for (axis, side), runs in wide_outline.items():
        facing = outline.get((axis, -side), [])
        coordinates = [piece[0] for piece in facing]
        for coordinate, low, high in runs:
            if side > 0:
                first = bisect.bisect_right(coordinates, coordinate)
                last = bisect.bisect_left(coordinates, coordinate + space)
            else:
                first = bisect.bisect_right(coordinates, coordinate - space)
                last = bisect.bisect_left(coordinates, coordinate)
            for other, start, end in facing[first:last]:
                overlap = min(high, end) - max(low, start)
                if overlap <= run:
                    continue
                near, far = sorted((coordinate, other))
                key = (axis, near, far, max(low, start), min(high, end))
                found[key] = far - near

    for (axis, near, far, start, end), gap in sorted(found.items()):
        if axis == "y":
            box = (start / NM, near / NM, end / NM, far / NM)
        else:
            box = (near / NM, start / NM, far / NM, end / NM)
        text = (f"space {gap / NM:.3f} um below {rule.space:.2f} um beside a line wider than "
                f"{rule.width:g} um, run {(end - start) / NM:.3f} um")
        violations.append(Violation(rule.name, text, box))
    return violations


# ==================================================================
# Command
# ==================================================================

def check(path: str, top: str | None) -> dict[str, list[Violation]]:
    cell = top_cell(path, top)

    activ = merged(cell, tech.ACTIV)
    if not activ:
        raise LayoutError(f"{path}: cell {cell.name} has no Activ (1/0)")

    results = {"LU.b": latchup(activ, merged(cell, tech.PSD), merged(cell, tech.NWELL))}
    for rule in WIDE_SPACE:
        results[rule.name] = wide_space(rule, merged(cell, rule.layer))
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="LU.b and wide-metal space checks")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell name, if not the only unreferenced cell")
    options = parser.parse_args(argv)

    status = 0
    for path in options.gds:
        try:
            results = check(path, options.top)
        except LayoutError as error:
            print(f"rules: {error}", file=sys.stderr)
            status = 2
            continue

        for violations in results.values():
            for violation in violations:
                print(f"{path}: {violation}")
        for name, violations in results.items():
            count = len(violations)
            print(f"{path}: {name:7s} {count} violation{'' if count == 1 else 's'}")
            if count and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
