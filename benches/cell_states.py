#!/usr/bin/env python3
# ------------------------------------------------------------------
# cell_states.py   types out the array's start state in plain decks
# ------------------------------------------------------------------
"""Writes the .ic block of every array cell into the plain macro decks.

Each row starts in the complement of the first word that the deck writes
into it, so every first write flips every bit. A row that the deck never
writes starts in the checkerboard that the ageing rewrite assumes.

signoff maps a schematic node name (xarr.xr0c0.q) onto the extracted
array only where the array is instantiated in the deck itself. Below the
macro's top level the extracted name (xdut.xarr.xr0c0_q) is written, so
such a deck runs on the extracted array alone.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from retain.pattern import BITS, held_sides, start_words  # noqa: E402

BEGIN = "* cell states, typed out by benches/cell_states.py"
END   = "* end of cell states"
CELLS_A_LINE = 4

# deck, storage node, first word written into each row
DECKS = {
    "benches/wl_level.sp":    ("xarr.xr{row}c{column}.{side}",      {5: 0x0000}),
    "benches/reset_write.sp": ("xdut.xarr.xr{row}c{column}_{side}", {0: 0xAAAA, 9: 0x5555}),
    "benches/reset_read.sp":  ("xdut.xarr.xr{row}c{column}_{side}", {6: 0xFFFF}),
}


def block(node, first_writes):
    lines = [BEGIN]
    for row, word in enumerate(start_words(first_writes)):
        how = "complement of its first write" if row in first_writes else "checkerboard, never written"
        lines.append(f"* row {row}: {word:04X}, {how}")
        settings = []
        for column in range(BITS):
            high, low = held_sides(word, column)
            settings.append(f"v({node.format(row=row, column=column, side=high)})={{vdd}} "
                            f"v({node.format(row=row, column=column, side=low)})=0")
        for first in range(0, BITS, CELLS_A_LINE):
            lines.append(".ic " + " ".join(settings[first:first + CELLS_A_LINE]))
    lines.append(END)
    return "\n".join(lines)


def rewrite(text, node, first_writes):
    head, begin, rest = text.partition(BEGIN)
    _, end, tail = rest.partition(END)
    if not begin or not end:
        raise ValueError(f"the deck has no block between '{BEGIN}' and '{END}'")
    return head + block(node, first_writes) + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail if a deck's block is out of date")
    args = parser.parse_args(argv)
    stale = []
    for name, (node, first_writes) in DECKS.items():
        path = ROOT / name
        text = path.read_text()
        new = rewrite(text, node, first_writes)
        if new != text:
            stale.append(name)
            if not args.check:
                path.write_text(new)
    if args.check and stale:
        print(f"cell states out of date in {', '.join(stale)}; run {Path(__file__).name}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
