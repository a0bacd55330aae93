# ------------------------------------------------------------------
# retain/yield_report.py   worst-case distance and yield table
# ------------------------------------------------------------------

from __future__ import annotations

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .wcd import CELLS, array_yield, wcd_of_spread

COLUMNS = ("row", "where", "value", "unit", "netlist")
SPREAD  = "sigma/mean"


@dataclass
class Margin:
    row:      str
    where:    str
    netlist:  str
    spread:   float
    distance: float
    chance:   float


def read(path: Path) -> tuple[list[Margin], int]:
    """Margin rows of a values.csv and the count of other rows."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise ValueError(f"{path}: empty, no header line")
        missing = [name for name in COLUMNS if name not in reader.fieldnames]
        if missing:
            raise ValueError(f"{path}: missing column {', '.join(missing)}")

        margins = []
        others = 0
        for line, record in enumerate(reader, start=2):
            if None in record or any(record[name] is None for name in COLUMNS):
                raise ValueError(f"{path}:{line}: wrong number of fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}:{line}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{line}: value {record['value']} is not finite")

            if SPREAD not in record["where"]:
                others += 1
                continue
            if value <= 0:
                raise ValueError(f"{path}:{line}: {SPREAD} {value} of {record['row']} must be above zero")

            # The margin rows already have their bound taken off, so the
            # distance is mean over sigma.
            distance = wcd_of_spread(value)
            margins.append(Margin(record["row"], record["where"], record["netlist"],
                                  value, distance, array_yield(distance)))

    if not margins:
        raise ValueError(f"{path}: no {SPREAD} row")
    return margins, others


def worst(margins: list[Margin]) -> Margin:
    return min(margins, key=lambda margin: margin.distance)


def table(margins: list[Margin], others: int) -> list[str]:
    row_width = max(len("row"), *(len(margin.row) for margin in margins))
    where_width = max(len("where"), *(len(margin.where) for margin in margins))

    lines = [f"{'row':{row_width}s}  {'where':{where_width}s}  {'sigma/mean':>10s}  "
             f"{'WCD':>6s}  {f'yield of {CELLS}':>12s}  netlist"]
    for margin in margins:
        lines.append(f"{margin.row:{row_width}s}  {margin.where:{where_width}s}  "
                     f"{margin.spread:10.4f}  {margin.distance:6.2f}  {margin.chance:12.5f}  {margin.netlist}")

    low = worst(margins)
    lines.append("")
    lines.append(f"worst: {low.row}, {low.where}: WCD {low.distance:.2f}, "
                 f"yield of {CELLS} cells {low.chance:.5f}")
    lines.append(f"other rows left out: {others} (statistics other than {SPREAD})")
    return lines


def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m retain.yield_report VALUES.csv", file=sys.stderr)
        return 2
    try:
        margins, others = read(Path(arguments[0]))
    except (OSError, ValueError) as error:
        print(f"yield_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(margins, others)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
