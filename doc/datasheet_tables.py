#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet_tables.py   datasheet tables from a sign-off run
# ------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from retain import yield_report  # noqa: E402
from retain.wcd import CELLS, wcd  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CONDITIONS = {"tt": "1.20 V, 27 C", "ss": "1.08 V, 0 C", "ff": "1.32 V, 85 C",
              "sf": "1.08 V, 0 C", "fs": "1.08 V, 85 C"}
BLOCKS = ("array16x16", "replica_column", "sense_amp")

# signoff words every netlist "schematic", so the source of each figure is
# taken from what its bench simulates
SOURCES = {
    "pattern":     "E",
    "standby":     "E",
    "reset_write": "E",
    "wl_level":    "E",
    "sense":       "E",
    "snm":         "S",
    "write_margin": "S",
    "wl_mismatch": "S",
    "model":       "M",
    "logic_bench": "L",
    "logic_flow":  "R",
}
LEGEND = [
    ("E", "transistors, with array16x16, replica_column and sense_amp extracted from their layouts "
          "and the other blocks as schematics"),
    ("S", "transistors, schematic, with local mismatch"),
    ("M", "the real-number model, with parameters from block simulations of the same run"),
    ("L", "the RTL of sram_ctrl inside the model, in Icarus Verilog"),
    ("R", "the routed sram_ctrl from the OpenROAD flow, in OpenSTA"),
]


class TableError(Exception):
    pass


# ==================================================================
# Run folder
# ==================================================================

class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.values_path = self.folder / "spec" / "values.csv"
        if not self.values_path.is_file():
            raise TableError(f"{self.values_path}: no such file")
        with self.values_path.open(newline="") as handle:
            self.values = list(csv.DictReader(handle))
        if not self.values or "row" not in self.values[0]:
            raise TableError(f"{self.values_path}: no rows")

    def rows(self, name):
        return [record for record in self.values if record["row"] == name]

    def figure(self, name, *words):
        """The value of a row whose place holds every one of words."""
        found = [record for record in self.rows(name)
                 if all(re.search(rf"(^|[ ,]){re.escape(word)}($|[ ,])", record["where"]) for word in words)]
        if not found:
            return None
        return [float(record["value"]) for record in found]

    def printed(self, bench, corner):
        """Figures that a bench printed at one corner, read from its log."""
        folders = sorted((self.folder / "spec" / bench).glob(f"{corner}*"), key=lambda path: (len(path.name), path.name))
        return log_figures(folders[0]) if folders else None

    def samples(self, bench, corner, name):
        """One figure from every mismatch sample of a bench at one corner."""
        values = []
        for folder in sorted((self.folder / "spec" / bench).glob(f"{corner}_sample_*")):
            figures = log_figures(folder)
            if figures is None or name not in figures:
                raise TableError(f"{folder}: no {name} in its log")
            values.append(figures[name])
        return values


def log_figures(folder):
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        return None
    figures = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = re.match(r"^([a-z_0-9]+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def text(values, digits, worst=max):
    if not values:
        return "not run"
    return f"{worst(values):.{digits}f}"


# ==================================================================
# Tables
# ==================================================================

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:{width}s}" for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{str(cell):{width}s}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def macro_table(run):
    rows = []
    for corner in CORNERS:
        rows.append(["bits read wrong, pattern at 50 MHz", f"{corner}, {CONDITIONS[corner]}",
                     text(run.figure("pattern", corner, "aged=0"), 0), text(run.figure("pattern", corner, "aged=1"), 0),
                     "0", "E"])
    rows.append(["bits read wrong at 0.98 V (goal)", "tt, 0.98 V, 27 C", "not run",
                 text(run.figure("pattern_0v98", "tt"), 0), "0", "E"])
    for row, place in (("read_access", "ss, 1.08 V, 0 C"), ("read_access_hot", "ss, 1.08 V, 85 C")):
        rows.append([f"read access, CLK to Q valid (ns)", place, text(run.figure(row, "aged=0"), 3),
                     text(run.figure(row, "aged=1"), 3), "at most 5.0", "E"])
    rows.append(["standby current (uA)", "ff, 1.32 V, 85 C", text(run.figure("standby_leakage", "aged=0"), 3),
                 text(run.figure("standby_leakage", "aged=1"), 3), "at most 2.0", "E"])
    samples = [float(record["value"]) for record in run.rows("standby_mismatch")]
    rows.append([f"standby current, highest of {len(samples)} samples (uA)", "ff, 1.32 V, 85 C",
                 text(samples, 3), "not run", "at most 2.0", "E"])
    rows.append(["read energy per 16-bit read (pJ)", "tt, 1.20 V, 27 C", text(run.figure("read_energy", "aged=0"), 3),
                 text(run.figure("read_energy", "aged=1"), 3), "at most 4.0", "E"])
    rows.append(["bits of row 0 changed by a reset in a write", "tt, 1.20 V, 27 C",
                 text(run.figure("reset_in_write", "tt"), 0), "not run", "0", "E"])
    return table(["figure", "corner", "fresh", "aged", "limit", "source"], rows)


def word_line_table(run):
    rows = []
    for corner in CORNERS:
        for vdd in ("1.08", "1.32"):
            at = f"vdd={vdd}"
            rows.append([corner, vdd,
                         text(run.figure("wl_underdrive", corner, at), 1, min) + " to "
                         + text(run.figure("wl_underdrive", corner, at), 1, max),
                         text(run.figure("wl_write_level", corner, at), 2),
                         text(run.figure("precharge_after_word_line", corner, at), 2),
                         text(run.figure("write_after_precharge", corner, at), 3, min),
                         text(run.figure("rd_lead", corner, at), 3, min) if corner == "ff" else "not run"])
    return table(["corner", "VDD (V)", "underdrive (mV)", "write droop (mV)", "WL at precharge (%)",
                  "WR after precharge (ns)", "RD ahead of WLEN (ns)"], rows)


def margin_table(run):
    """Worst-case distance of every margin row at each corner, fresh / aged."""
    try:
        margins, _ = yield_report.read(run.values_path)
    except ValueError as error:
        raise TableError(str(error)) from None

    rows = []
    for name in dict.fromkeys(margin.row for margin in margins):
        bench = MARGIN_BENCHES.get(name)
        if bench is None:
            raise TableError(f"no bench is known for margin row {name}")
        own = [margin for margin in margins if margin.row == name]
        cells = []
        for corner in CORNERS:
            at = [margin for margin in own if margin.where.split()[0].rstrip(",") == corner]
            cells.append(" / ".join(f"{margin.distance:.1f}" for margin in at) or "not run")
        low = yield_report.worst(own)
        rows.append([name] + cells + [f"{low.chance:.5f}", SOURCES[bench]])
    return table(["row"] + list(CORNERS) + [f"yield, {CELLS} cells", "source"], rows)


MARGIN_BENCHES = {
    "read_snm_wcd": "snm", "read_snm_q1_wcd": "snm", "read_snm_q0_wcd": "snm",
    "write_margin_wcd": "write_margin", "write0_margin_wcd": "write_margin", "write1_margin_wcd": "write_margin",
    "sense_margin_wcd": "sense", "sense_read1_wcd": "sense", "sense_read0_wcd": "sense",
    "wl_floor_wcd": "wl_mismatch", "wl_ceiling_wcd": "wl_mismatch",
}


def model_table(run):
    rows = []
    for corner in CORNERS:
        figures = run.printed("model", corner)
        if figures is None:
            continue
        needed = ("access_ns", "transistor_access_ns", "access_error_pct", "underdrive_mv", "transistor_underdrive_mv")
        missing = [name for name in needed if name not in figures]
        if missing:
            raise TableError(f"model run at {corner} printed no {', '.join(missing)}")
        rows.append([f"{corner}, {CONDITIONS[corner]}", f"{figures['access_ns']:.3f}",
                     f"{figures['transistor_access_ns']:.3f}", f"{figures['access_error_pct']:.1f}",
                     f"{figures['underdrive_mv']:.1f}", f"{figures['transistor_underdrive_mv']:.1f}"])
    if not rows:
        raise TableError("no run of the model bench")
    return table(["corner", "access, M (ns)", "access, E (ns)", "error (%)", "underdrive, M (mV)",
                  "underdrive, E (mV)"], rows)


def logic_table(run):
    bench = run.printed("logic_bench", "")
    flow = run.printed("logic_flow", "")
    if bench is None or flow is None:
        raise TableError("no run of the logic bench or of the flow")
    rows = [["failures of the self-checking testbench", f"{bench.get('failures', float('nan')):.0f}", "0", "L"],
            ["outputs unknown after reset", f"{bench.get('unknown_outputs', float('nan')):.0f}", "0", "L"]]
    for name, label in (("setup_slack_slow_ns", "setup slack, slow corner (ns)"),
                        ("setup_slack_fast_ns", "setup slack, fast corner (ns)"),
                        ("hold_slack_slow_ns", "hold slack, slow corner (ns)"),
                        ("hold_slack_fast_ns", "hold slack, fast corner (ns)")):
        if name not in flow:
            raise TableError(f"the flow printed no {name}")
        rows.append([label, f"{flow[name]:.3f}", "at least 0", "R"])
    if "violations" not in flow:
        raise TableError("the flow printed no violations")
    rows.append(["routing, antenna and design-rule violations", f"{flow['violations']:.0f}", "0", "R"])
    return table(["figure", "value", "limit", "source"], rows)


def area_table():
    import gdstk

    rows = []
    for block in BLOCKS:
        path = ROOT / "build" / "layout" / f"{block}.gds"
        if not path.is_file():
            raise TableError(f"{path}: no such file; run make layouts")
        library = gdstk.read_gds(str(path))
        top = library.top_level()
        if len(top) != 1:
            raise TableError(f"{path}: {len(top)} top cells")
        (x0, y0), (x1, y1) = top[0].bounding_box()
        rows.append([block, f"{x1 - x0:.2f}", f"{y1 - y0:.2f}", f"{(x1 - x0) * (y1 - y0):.1f}"])
    return table(["block", "width (um)", "height (um)", "area (um2)"], rows)


# ==================================================================
# Output
# ==================================================================

def read_path_table(run):
    """Split at SAE against the amplifier offset that the sense bench finds beside the same read."""
    rows = []
    for corner in CORNERS:
        figures = run.printed("pattern", corner) or {}
        offsets = run.samples("sense", corner, "offset_mv")
        margins = run.samples("sense", corner, "margin_mv")
        split = run.samples("sense", corner, "split_mv")
        rows.append([f"{corner}, {CONDITIONS[corner]}",
                     f"{figures['split_mv']:.0f}" if "split_mv" in figures else "not run",
                     f"{figures['split_max_mv']:.0f}" if "split_max_mv" in figures else "not run",
                     spread(split, 0), spread(offsets, 1), distance(margins)])
    return table(["corner", "least split, pattern (mV)", "largest split, pattern (mV)",
                  "split, sense (mV)", "offset (mV)", "margin mean/sigma"], rows)


def spread(values, digits):
    """Mean and sample sigma as 'mean +- sigma (N)'."""
    if len(values) < 2:
        return "not run"
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    return f"{mean:.{digits}f} +- {sigma:.{digits}f} ({len(values)})"


def distance(values):
    """Mean over sigma, the worst-case distance of the margin to 0 mV."""
    if len(values) < 2:
        return "not run"
    try:
        return f"{wcd(values, 0.0):.1f}"
    except ValueError:
        return "no spread"


ENERGY_BLOCKS = [
    ("sense",     "sense amplifiers (16)"),
    ("timing",    "replica timing, SAE and PRE_N buffers"),
    ("control",   "control logic (sram_ctrl)"),
    ("precharge", "precharge (16 columns)"),
    ("rows",      "row decoder, word-line drivers and clamps"),
    ("array",     "array"),
    ("replica",   "replica column"),
    ("write",     "write drivers (16)"),
]


def energy_table(run):
    figures = run.printed("pattern", "tt")
    if figures is None:
        raise TableError("the run holds no pattern run at tt")
    missing = [block for block, _ in ENERGY_BLOCKS if f"energy_{block}_pj" not in figures]
    if missing or "read_energy_pj" not in figures:
        raise TableError(f"the pattern run at tt printed no energy of {', '.join(missing) or 'the read'}")
    total = figures["read_energy_pj"]
    rows = [[name, f"{figures[f'energy_{block}_pj']:.3f}", f"{100 * figures[f'energy_{block}_pj'] / total:.1f}"]
            for block, name in ENERGY_BLOCKS]
    rows.append(["whole macro", f"{total:.3f}", "100.0"])
    return table(["block", "energy a read (pJ)", "share (%)"], rows)


TABLES = {"macro": macro_table, "word_line": word_line_table, "margins": margin_table,
          "model": model_table, "logic": logic_table, "read_path": read_path_table, "energy": energy_table}


def write(run, name, folder):
    """One reStructuredText table a file, for the datasheet to include."""
    folder.mkdir(parents=True, exist_ok=True)
    bodies = {key: maker(run) for key, maker in TABLES.items()}
    bodies["area"] = area_table()
    bodies["sources"] = [f"- {code}: {meaning}" for code, meaning in LEGEND] + [""]
    for key, body in bodies.items():
        header = [f".. Generated by doc/datasheet_tables.py from the {name}.",
                  "   Edit the script, not this file.", ""]
        (folder / f"{key}.rst").write_text("\n".join(header + body))
    return sorted(bodies)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("name", help="the run, as the datasheet names it (e.g. 'CI run of commit 0123abc')")
    parser.add_argument("--run", default="build/signoff/sram16x16", help="sign-off run folder")
    parser.add_argument("--out", default="doc/tables", help="folder of the table files")
    arguments = parser.parse_args(argv)
    try:
        written = write(Run(ROOT / arguments.run), arguments.name, ROOT / arguments.out)
    except (TableError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_tables: wrote {', '.join(written)} into {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
