#!/usr/bin/env python3
# ------------------------------------------------------------------
# layout/render.py   GDS to PNG figure for the datasheet
# ------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

MAX_BYTES = 200_000

# plain colours when the kit has no layer properties: (layer, datatype, fill)
PLAIN = [
    (31, 0, 0xC0C0C0),   # NWell
    (1,  0, 0x00C000),   # Activ
    (14, 0, 0xE0A000),   # pSD
    (5,  0, 0xE00000),   # GatPoly
    (6,  0, 0x000000),   # Cont
    (8,  0, 0x0000E0),   # Metal1
    (19, 0, 0x606060),   # Via1
    (10, 0, 0xA000A0),   # Metal2
    (29, 0, 0x404040),   # Via2
    (30, 0, 0x00A0A0),   # Metal3
]


def kit_properties() -> Path | None:
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    return path if path.is_file() else None


def plain_properties(view: lay.LayoutView) -> None:
    for layer, datatype, colour in PLAIN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)


def render(gds: Path, png: Path, width: int) -> None:
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such GDS")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds}: cannot read GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, expected one")
    extent = tops[0].dbbox()
    if extent.empty() or extent.width() <= 0 or extent.height() <= 0:
        raise ValueError(f"{gds}: top cell {tops[0].name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)

    properties = kit_properties()
    if properties is not None:
        view.load_layer_props(str(properties))
    else:
        view.clear_layers()
        plain_properties(view)

    view.max_hier()
    view.zoom_fit()

    # height follows the aspect ratio
    height = min(4 * width, max(16, round(width * extent.height() / extent.width())))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)

    size = png.stat().st_size
    if size > MAX_BYTES:
        raise ValueError(f"{png}: {size} bytes, more than {MAX_BYTES}; render it narrower")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="render a GDS to a PNG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    options = parser.parse_args(argv)

    if not 16 <= options.width <= 4000:
        print(f"render: width {options.width} outside 16 to 4000 pixels", file=sys.stderr)
        return 2
    try:
        render(options.gds, options.png, options.width)
    except (OSError, ValueError) as error:
        print(f"render: {error}", file=sys.stderr)
        return 2
    print(f"render: {options.png}, {options.png.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
