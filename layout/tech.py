# ------------------------------------------------------------------
# tech.py   SG13G2 layers, grid and drawing primitives
# ------------------------------------------------------------------

from __future__ import annotations

import gdstk

GRID = 0.005

# layer, datatype
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
NSD      = (7, 0)
METAL1   = (8, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
NWELL    = (31, 0)

# label texts, one datatype a metal
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ==================================================================
# Rules used by the drawing scripts (um)
# ==================================================================

CONT_SIZE        = 0.16   # Cnt.a
CONT_SPACE       = 0.18   # Cnt.b
ACTIV_OVER_CONT  = 0.07   # Cnt.c
POLY_OVER_CONT   = 0.07   # Cnt.d
CONT_POLY_ACTIV  = 0.14   # Cnt.e
ACTIV_WIDTH      = 0.15   # Act.a
ACTIV_SPACE      = 0.21   # Act.b
POLY_WIDTH       = 0.13   # Gat.a
POLY_SPACE       = 0.18   # Gat.b
POLY_ACTIV       = 0.07   # Gat.d
METAL1_WIDTH     = 0.16   # M1.a
METAL1_SPACE     = 0.18   # M1.b
METAL1_AREA      = 0.09   # M1.d, um2
METAL2_WIDTH     = 0.20   # M2.a
METAL2_SPACE     = 0.21   # M2.b
VIA1_SIZE        = 0.19   # V1.a
VIA1_SPACE       = 0.22   # V1.b


def snap(value: float) -> float:
    """Nearest point of the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


def rect(cell: gdstk.Cell, layer: tuple[int, int], x0: float, y0: float, x1: float, y1: float) -> gdstk.Polygon:
    """A snapped rectangle; the corners may come in either order."""
    left, right = sorted((snap(x0), snap(x1)))
    bottom, top = sorted((snap(y0), snap(y1)))
    if right <= left or top <= bottom:
        raise ValueError(f"empty rectangle on {layer}: {x0}, {y0}, {x1}, {y1}")
    shape = gdstk.rectangle((left, bottom), (right, top), layer=layer[0], datatype=layer[1])
    cell.add(shape)
    return shape


def square(cell: gdstk.Cell, layer: tuple[int, int], x: float, y: float, size: float) -> gdstk.Polygon:
    """A square of the given side centred on (x, y)."""
    half = size / 2
    return rect(cell, layer, x - half, y - half, x + half, y + half)


def label(cell: gdstk.Cell, metal: tuple[int, int], name: str, x: float, y: float) -> None:
    """A port label on a metal; it must sit on that metal's drawn shape."""
    layer, texttype = TEXT[metal]
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer, texttype=texttype))


def write(cell: gdstk.Cell, path: str) -> None:
    """Writes the cell and everything it references into one GDS file."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
