#!/usr/bin/env python3
# ------------------------------------------------------------------
# curves.py   datasheet curves of sram16x16
# ------------------------------------------------------------------
#
# Writes the PNG curves of the datasheet into doc/. The butterfly and
# word-line curves come from their benches rerun here through signoff
# sim and ngspice; the write-margin and access curves are read from a
# sign-off run folder (build/signoff/sram16x16 unless given).

import argparse
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from retain import pattern, snm  # noqa: E402

CONFIG  = "signoff/sram16x16.toml"
DOC     = ROOT / "doc"
SIZE    = (6.4, 4.0)
DPI     = 90


class CurveError(Exception):
    pass


# ==================================================================
# Runs
# ==================================================================

def signoff_sim(out, bench, corner, *settings, samples=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "2"]
    for setting in settings:
        command += ["--at", setting]
    if samples is not None:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CurveError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def first_run(out, bench):
    decks = sorted((Path(out) / "spec" / bench).glob("*/run.sp"))
    if not decks:
        raise CurveError(f"no run of {bench} under {out}")
    return decks[0]


def rerun(deck_path, folder, edits):
    """A copy of a signoff deck, edited and run by ngspice in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = deck_path.parent
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    init = next((parent / "spice" / ".spiceinit" for parent in deck_path.parents
                 if (parent / "spice" / ".spiceinit").is_file()), None)
    if init is None:
        raise CurveError(f"no .spiceinit above {deck_path}")
    shutil.copy(init, folder / ".spiceinit")

    text = deck_path.read_text()
    for old, new in edits:
        if old not in text:
            raise CurveError(f"{deck_path}: no {old!r} to edit")
        text = text.replace(old, new)
    (folder / "run.sp").write_text(text)

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small", log):
        raise CurveError(f"ngspice failed in {folder}")
    return folder


# ==================================================================
# Read butterfly
# ==================================================================

def butterfly(work, corner):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]), sharey=True)
    for axis, aged in zip(axes, (0, 1)):
        out = work / f"snm_{corner}_aged{aged}"
        signoff_sim(out, "snm", corner, f"aged={aged}", samples=2)
        deck = first_run(out, "snm")

        # clamp off: RD of the driver at VSS, so the word line reaches VDD
        cases = [("underdrive", "-", []),
                 ("clamp off", "--", [("XWL vdd vdd vdd vdd wl", "XWL vdd vdd vdd 0 wl")])]
        for label, style, edits in cases:
            folder = rerun(deck, work / f"butterfly_{corner}_aged{aged}_{label.replace(' ', '_')}",
                           [(text, text.replace("_mismatch", "")) for text in _mismatch_lines(deck)] + edits)
            forced_q = snm.read_curve(str(folder / "butterfly_q.txt"))
            forced_qb = snm.read_curve(str(folder / "butterfly_qb.txt"))
            margin = snm.snm(forced_q, forced_qb)
            line, = axis.plot(forced_q[0], forced_q[1], style, label=f"{label}, SNM {margin * 1e3:.0f} mV")
            axis.plot(forced_qb[1], forced_qb[0], style, color=line.get_color())
        axis.set_title(f"{corner}, {'aged' if aged else 'fresh'}")
        axis.set_xlabel("q (V)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="upper right")
    axes[0].set_ylabel("qb (V)")
    return _save(figure, "curve_butterfly.png")


def _mismatch_lines(deck):
    return [line for line in deck.read_text().splitlines() if line.startswith(".lib") and "_mismatch" in line]


# ==================================================================
# Word line in a read and a write
# ==================================================================

def word_line(work, corner, vdd):
    out = work / f"wl_level_{corner}"
    signoff_sim(out, "wl_level", corner, f"vdd={vdd}")
    deck = first_run(out, "wl_level")
    folder = rerun(deck, work / f"word_line_{corner}",
                   [("\nrun\n", "\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata word_line.txt v(clk) v(wlen) v(rd) v(wl5)\n")])
    wave = pattern.read_wrdata(folder / "word_line.txt")
    time = wave["time"] * 1e9

    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True,
                                gridspec_kw={"height_ratios": [1, 2]})
    axes[0].plot(time, wave["v(clk)"], label="CLK")
    axes[0].plot(time, wave["v(rd)"], label="RD")
    axes[0].plot(time, wave["v(wlen)"], label="WLEN")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, ncol=3, loc="upper right")
    axes[1].plot(time, wave["v(wl5)"], color="black", label="selected word line")
    axes[1].axhline(vdd, color="grey", lw=0.8)
    axes[1].axhspan(vdd - 0.150, vdd - 0.060, color="green", alpha=0.15, label="read window, 60 to 150 mV below VDD")
    axes[1].set_ylim(vdd - 0.4, vdd + 0.05)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(fontsize=8, loc="lower right")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"read, write, read, write at {corner}, {vdd:.2f} V, 50 MHz")
    return _save(figure, "curve_word_line.png")


# ==================================================================
# Write margin at sf
# ==================================================================

def write_margins(run, corner="sf"):
    groups = {}
    for log in sorted((run / "spec" / "write_margin").glob(f"{corner}_aged_*_sample_*/run.log")):
        age = re.search(r"_aged_([0-9.]+)_sample", log.parent.name)[1]
        found = re.search(r"(?m)^wm_mv = ([-0-9.eE+]+)", log.read_text())
        if not found:
            raise CurveError(f"{log}: no wm_mv")
        groups.setdefault(float(age), []).append(float(found[1]))
    if not groups:
        raise CurveError(f"no write-margin samples at {corner} under {run}")

    figure, axis = plt.subplots(figsize=SIZE)
    for age, values in sorted(groups.items()):
        values = np.array(values)
        bound = values.mean() - 4 * values.std(ddof=1)
        axis.hist(values, bins=12, alpha=0.55,
                  label=f"{'aged' if age else 'fresh'}: {len(values)} samples, mean - 4 sigma {bound:.0f} mV")
    axis.axvline(100, color="red", lw=1, label="100 mV")
    axis.set_xlabel("write margin, worse direction (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"write margin at {corner}, 1.08 V, 0 C, schematic cell")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    return _save(figure, "curve_write_margin.png")


# ==================================================================
# Access time against VDD at ss
# ==================================================================

def access(run, extra, corner="ss"):
    sweep = run / "spec" / "model" / corner / "model_sweep.csv"
    if not sweep.is_file():
        raise CurveError(f"{sweep}: no such file")
    with sweep.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CurveError(f"{sweep}: empty")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([float(row["vdd"]) for row in rows], [float(row["access_ns"]) for row in rows], "-",
              label=f"model, {corner}, 0 C")

    # the model bench's own transistor run, at the corner's supply and at
    # any supplies of the extra runs
    points = []
    for folder in [run] + extra:
        for log in sorted((folder / "spec" / "model").glob(f"{corner}*/command.log")):
            found = re.search(r"(?m)^transistor_access_ns = ([0-9.eE+-]+)", log.read_text())
            vdd = re.search(r"vdd_([0-9.]+)", log.parent.name)
            if not found:
                raise CurveError(f"{log}: no transistor_access_ns")
            points.append((float(vdd[1]) if vdd else 1.08, float(found[1]), "model bench, extracted, 0 C"))
    with (run / "spec" / "values.csv").open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in ("read_access", "read_access_hot"):
                hot = "85 C" if "temp=85" in record["where"] else "0 C"
                aged = "aged" if "aged=1" in record["where"] else "fresh"
                points.append((1.08, float(record["value"]), f"pattern bench, {hot}, {aged}"))
    if not points:
        raise CurveError(f"no transistor access at {corner} under {run}")
    markers = iter("osD^v<>")
    for label in dict.fromkeys(point[2] for point in points):
        chosen = [point for point in points if point[2] == label]
        axis.plot([point[0] for point in chosen], [point[1] for point in chosen], next(markers),
                  fillstyle="none", label=label)
    axis.axhline(5.0, color="red", lw=1, label="5 ns")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("read access, CLK to Q valid (ns)")
    axis.set_title(f"read access at {corner}")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    return _save(figure, "curve_access.png")


# ==================================================================
# Output
# ==================================================================

def _save(figure, name):
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--run", default="build/signoff/sram16x16", help="sign-off run folder")
    parser.add_argument("--work", default="build/curves", help="scratch folder")
    parser.add_argument("--extra", nargs="*", default=[], help="run folders of the model bench at other supplies")
    parser.add_argument("--only", nargs="*", default=["butterfly", "word_line", "write_margin", "access"])
    arguments = parser.parse_args(argv)
    run, work = ROOT / arguments.run, ROOT / arguments.work
    work.mkdir(parents=True, exist_ok=True)

    makers = {"butterfly":    lambda: butterfly(work, "fs"),
              "word_line":    lambda: word_line(work, "tt", 1.2),
              "write_margin": lambda: write_margins(run),
              "access":       lambda: access(run, [ROOT / folder for folder in arguments.extra])}
    try:
        for name in arguments.only:
            print(f"curves: wrote {makers[name]().relative_to(ROOT)}")
    except (CurveError, OSError, KeyError, ValueError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
