#!/usr/bin/env python3
# ------------------------------------------------------------------
# logic_flow.py   routed sram_ctrl: slack per corner and violations
# ------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "flow/run.sh"
CORNERS = ("slow", "fast")
DESIGN  = "ihp-sg13g2/sram_ctrl/base"

DRC_METRIC     = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"
DRV_METRICS    = {
    "slew":        "finish__timing__drv__max_slew",
    "capacitance": "finish__timing__drv__max_cap",
    "fanout":      "finish__timing__drv__max_fanout",
}

SLACK_KEYS = ("setup_slack_ns", "hold_slack_ns")
DRC_LINES  = re.compile(r"^(violation type:|srcs:|bbox = |comment:)")


class FlowError(Exception):
    pass


def fail(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no {what}")
    return path.read_text(errors="replace")


# ==================================================================
# Slack reports
# ==================================================================

def read_slack(path, corner):
    """Setup and hold slack in ns from one corner's report of corner_sta.tcl."""
    found = {}
    named = None
    for number, line in enumerate(read_text(path, "slack report").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        key, value = words
        if key == "corner":
            named = value
            continue
        if key not in SLACK_KEYS:
            raise FlowError(f"{path}:{number}: unknown figure {key!r}")
        if key in found:
            raise FlowError(f"{path}:{number}: {key} given twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise FlowError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(found[key]) or abs(found[key]) > 1e3:
            raise FlowError(f"{path}:{number}: {key} = {value} means nothing was timed")
    if named != corner:
        raise FlowError(f"{path}: report is for corner {named!r}, not {corner!r}")
    missing = [key for key in SLACK_KEYS if key not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return {"setup": found["setup_slack_ns"], "hold": found["hold_slack_ns"]}


def worst(values):
    """The smallest value and its name."""
    if not values:
        raise FlowError("no values to take the worst of")
    name = min(values, key=values.get)
    return name, values[name]


# ==================================================================
# Violation counts
# ==================================================================

def read_metrics(path):
    try:
        metrics = json.loads(read_text(path, "metrics file"))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def count(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or value != int(value) or value < 0:
        raise FlowError(f"{source}: {key} = {value!r} is not a count")
    return int(value)


def route_drc(report_path, metrics, source):
    """Routing DRC errors, from the router's report and its metric, which must agree."""
    listed = 0
    for number, line in enumerate(read_text(report_path, "routing DRC report").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if not DRC_LINES.match(text):
            raise FlowError(f"{report_path}:{number}: unparsed line {line!r}")
        listed += text.startswith("violation type:")
    counted = count(metrics, DRC_METRIC, source)
    if listed != counted:
        raise FlowError(f"{report_path} lists {listed} violations but {source} counts {counted}")
    return counted


def antennas(log_path, metrics, source):
    """Nets that break the antenna rule after routing."""
    text = read_text(log_path, "antenna report")
    counted = count(metrics, ANTENNA_METRIC, source)
    if counted == 0 and text.strip():
        raise FlowError(f"{log_path} is not empty but {source} counts no antenna violation")
    return counted


def design_rules(metrics, source):
    return {name: count(metrics, key, source) for name, key in DRV_METRICS.items()}


# ==================================================================
# Bench
# ==================================================================

def collect(work):
    """Every figure of the bench from a finished run of flow/run.sh."""
    work = Path(work)
    logs = work / "orfs/logs" / DESIGN
    reports = work / "orfs/reports" / DESIGN

    slack = {corner: read_slack(work / f"slack_{corner}.rpt", corner) for corner in CORNERS}
    route = read_metrics(logs / "5_2_route.json")
    final = read_metrics(logs / "6_report.json")
    drc = route_drc(reports / "5_route_drc.rpt", route, "5_2_route.json")
    antenna = antennas(reports / "drt_antennas.log", route, "5_2_route.json")
    rules = design_rules(final, "6_report.json")

    figures = {
        "setup_slack_ns": worst({corner: slack[corner]["setup"] for corner in CORNERS})[1],
        "hold_slack_ns":  worst({corner: slack[corner]["hold"] for corner in CORNERS})[1],
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack[corner]["hold"]
    figures["drc_errors"] = drc
    figures["antenna_nets"] = antenna
    for name, value in rules.items():
        figures[f"{name}_violations"] = value
    figures["violations"] = drc + antenna + sum(rules.values())
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set; run this bench through signoff")
    work = Path(folder) / "flow"

    start = time.monotonic()
    run = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if run.returncode != 0:
        fail(f"flow/run.sh exited with {run.returncode}\n{run.stderr.strip()}")

    try:
        figures = collect(work)
    except FlowError as error:
        fail(str(error))

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
