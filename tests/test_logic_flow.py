# ------------------------------------------------------------------
# tests/test_logic_flow.py   slack and violation counts of the flow
# ------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_flow"

# the bench is a script, so it is loaded by path
spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "benches" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)

FlowError    = logic_flow.FlowError
antennas     = logic_flow.antennas
collect      = logic_flow.collect
count        = logic_flow.count
design_rules = logic_flow.design_rules
read_metrics = logic_flow.read_metrics
read_slack   = logic_flow.read_slack
route_drc    = logic_flow.route_drc
worst        = logic_flow.worst


def work_folder(tmp_path, route="route_two.json", final="final_rules.json",
                drc="route_drc_two.rpt", antenna="antenna_one.log",
                slow="slack_slow.rpt", fast="slack_fast.rpt"):
    """A run folder laid out as flow/run.sh leaves it, from the named cases."""
    logs = tmp_path / "orfs/logs" / logic_flow.DESIGN
    reports = tmp_path / "orfs/reports" / logic_flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for case, target in [(route, logs / "5_2_route.json"), (final, logs / "6_report.json"),
                         (drc, reports / "5_route_drc.rpt"), (antenna, reports / "drt_antennas.log"),
                         (slow, tmp_path / "slack_slow.rpt"), (fast, tmp_path / "slack_fast.rpt")]:
        if case is not None:
            shutil.copy(CASES / case, target)
    return tmp_path


# ==================================================================
# Slack reports
# ==================================================================

def test_slack_known_answer():
    assert read_slack(CASES / "slack_slow.rpt", "slow") == {"setup": -0.25, "hold": 0.12}
    assert read_slack(CASES / "slack_fast.rpt", "fast") == {"setup": 0.31, "hold": -0.04}


def test_slack_of_another_corner_fails():
    with pytest.raises(FlowError, match="corner 'slow', not 'fast'"):
        read_slack(CASES / "slack_slow.rpt", "fast")


@pytest.mark.parametrize("case, message", [
    ("slack_garbled.rpt",  "is not a number"),
    ("slack_no_hold.rpt",  "no hold_slack_ns"),
    ("slack_untimed.rpt",  "nothing was timed"),
    ("slack_twice.rpt",    "given twice"),
    ("slack_cut.rpt",      "unparsed line"),
    ("missing.rpt",        "no slack report"),
])
def test_bad_slack_report_fails(case, message):
    with pytest.raises(FlowError, match=message):
        read_slack(CASES / case, "slow")


@pytest.mark.parametrize("values, expected", [
    ({"slow": -0.25, "fast": 0.31}, ("slow", -0.25)),
    ({"slow": 0.31, "fast": -0.25}, ("fast", -0.25)),
    ({"slow": 0.12, "fast": 0.05}, ("fast", 0.05)),
    ({"slow": 0.05, "fast": 0.12}, ("slow", 0.05)),
])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        worst({})


# ==================================================================
# Violation counts
# ==================================================================

def test_route_drc_known_answer():
    metrics = read_metrics(CASES / "route_two.json")
    assert route_drc(CASES / "route_drc_two.rpt", metrics, "route") == 2


def test_route_drc_disagreement_fails():
    metrics = read_metrics(CASES / "route_clean.json")
    with pytest.raises(FlowError, match="lists 2 violations but route counts 0"):
        route_drc(CASES / "route_drc_two.rpt", metrics, "route")


@pytest.mark.parametrize("case, message", [
    ("route_drc_garbled.rpt", "unparsed line"),
    ("missing.rpt",           "no routing DRC report"),
])
def test_bad_route_drc_fails(case, message):
    metrics = read_metrics(CASES / "route_two.json")
    with pytest.raises(FlowError, match=message):
        route_drc(CASES / case, metrics, "route")


def test_antennas_known_answer():
    assert antennas(CASES / "antenna_one.log", read_metrics(CASES / "route_two.json"), "route") == 1


def test_antenna_log_against_a_clean_metric_fails():
    with pytest.raises(FlowError, match="not empty"):
        antennas(CASES / "antenna_one.log", read_metrics(CASES / "route_clean.json"), "route")


def test_missing_antenna_metric_fails():
    with pytest.raises(FlowError, match="no metric detailedroute__antenna__violating__nets"):
        antennas(CASES / "antenna_one.log", read_metrics(CASES / "route_no_antenna.json"), "route")


def test_design_rules_known_answer():
    rules = design_rules(read_metrics(CASES / "final_rules.json"), "final")
    assert rules == {"slew": 1, "capacitance": 0, "fanout": 3}


@pytest.mark.parametrize("case, message", [
    ("final_fractional.json", "is not a count"),
    ("final_cut.json",        "not JSON"),
    ("route_two.json",        "no metric finish__timing__drv__max_slew"),
    ("missing.json",          "no metrics file"),
])
def test_bad_design_rules_fail(case, message):
    with pytest.raises(FlowError, match=message):
        design_rules(read_metrics(CASES / case), "final")


@pytest.mark.parametrize("value", [-1, True, "0", None, 2.5])
def test_count_rejects_what_is_not_a_count(value):
    with pytest.raises(FlowError):
        count({"key": value}, "key", "case")


# ==================================================================
# Whole run folder
# ==================================================================

def test_collect_known_answer(tmp_path):
    figures = collect(work_folder(tmp_path))
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == -0.04
    assert figures["setup_slack_slow_ns"] == -0.25
    assert figures["setup_slack_fast_ns"] == 0.31
    assert figures["hold_slack_slow_ns"] == 0.12
    assert figures["hold_slack_fast_ns"] == -0.04
    assert (figures["drc_errors"], figures["antenna_nets"]) == (2, 1)
    assert (figures["slew_violations"], figures["capacitance_violations"],
            figures["fanout_violations"]) == (1, 0, 3)
    assert figures["violations"] == 7


def test_collect_with_corners_swapped(tmp_path):
    figures = collect(work_folder(tmp_path, slow="slack_slow_swapped.rpt", fast="slack_fast_swapped.rpt"))
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (-0.25, -0.04)
    assert (figures["setup_slack_fast_ns"], figures["hold_slack_slow_ns"]) == (-0.25, -0.04)


@pytest.mark.parametrize("missing", ["route", "final", "drc", "antenna", "slow", "fast"])
def test_collect_with_a_report_missing_fails(tmp_path, missing):
    with pytest.raises(FlowError, match="no "):
        collect(work_folder(tmp_path, **{missing: None}))


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, str(ROOT / "benches/logic_flow.py")],
                         capture_output=True, text=True, env=environment, cwd=ROOT)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
