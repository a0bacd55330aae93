#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_profile.py   time taken by each bench of a sign-off run
# ------------------------------------------------------------------
"""Prints the profile table of a sign-off run folder as Markdown.

A run's time is its CPU seconds where the bench prints cpu_s, and
otherwise the wall time from its command file to the last line of its log.
In CI every simulation has one core to itself, so the two agree closely.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

LOGS = (("run.log.cmd", "run.log"), ("command.log.cmd", "command.log"))


def run_time(folder):
    """Seconds of one run, and whether they are CPU seconds."""
    for command, log in LOGS:
        command_path, log_path = folder / command, folder / log
        if command_path.is_file() and log_path.is_file():
            printed = re.findall(r"(?m)^\s*cpu_s\s*=\s*([0-9.eE+-]+)", log_path.read_text(errors="replace"))
            if printed:
                return sum(float(value) for value in printed), True
            return log_path.stat().st_mtime - command_path.stat().st_mtime, False
    return None


def runs(root):
    """(group, point folder) of every run below a sign-off folder."""
    for point in sorted(root.glob("spec/*/*")):
        if point.is_dir():
            yield point.parent.name, point
    for point in sorted(root.glob("faults/*/run/spec/*/*")):
        if point.is_dir():
            fault = point.parents[3].name
            yield f"fault {fault} ({point.parent.name})", point


def profile(root):
    groups = defaultdict(list)
    cpu = defaultdict(bool)
    missing = []
    for group, point in runs(root):
        timed = run_time(point)
        if timed is None:
            missing.append(point)
            continue
        groups[group].append((timed[0], point.name))
        cpu[group] |= timed[1]
    return groups, cpu, missing


def table(groups, cpu):
    lines = ["| bench | runs | s a run | CPU minutes | longest run |",
             "|-------|------|---------|-------------|-------------|"]
    total = 0.0
    for group, timed in sorted(groups.items(), key=lambda item: -sum(seconds for seconds, _ in item[1])):
        seconds = sum(value for value, _ in timed)
        longest = max(timed)
        total += seconds
        kind = "" if cpu[group] else " (wall)"
        lines.append(f"| {group}{kind} | {len(timed)} | {seconds / len(timed):.0f} | {seconds / 60:.1f} | "
                     f"{longest[0]:.0f} s, {longest[1]} |")
    lines.append(f"| all | {sum(len(timed) for timed in groups.values())} | | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/signoff/sram16x16", type=Path)
    args = parser.parse_args(argv)
    groups, cpu, missing = profile(args.folder)
    if not groups:
        print(f"run_profile: no run below {args.folder}", file=sys.stderr)
        return 1
    print(table(groups, cpu))
    for point in missing:
        print(f"run_profile: no command file or log in {point}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
