# ------------------------------------------------------------------
# test_logic_bench.py   log reading and tool errors of logic_bench
# ------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_bench"

sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def needs_icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


# ==================================================================
# Known answers
# ==================================================================

def test_failures_count():
    assert logic_bench.summary(case("failures_12.log"), "failures") == 12


def test_margin_failures_are_not_the_total():
    text = case("failures_12.log")
    assert logic_bench.summary(text, "margin_failures") == 2
    assert logic_bench.summary(text, "reads_checked") == 424


def test_unknown_outputs_count():
    text = case("unknown_37.log")
    assert logic_bench.summary(text, "unknown_outputs") == 37
    assert logic_bench.summary(text, "samples") == 1040


def test_failure_lines_kept():
    lines = logic_bench.failure_lines(case("failures_12.log"))
    assert len(lines) == 2 and "read row 3" in lines[0]
    assert len(logic_bench.failure_lines(case("unknown_37.log"))) == 3


# ==================================================================
# Missing and garbled lines
# ==================================================================

@pytest.mark.parametrize("name, figure, message", [
    ("truncated.log",   "failures",        "no 'failures = N' line"),
    ("unknown_37.log",  "failures",        "no 'failures = N' line"),
    ("garbled.log",     "failures",        "is not a count"),
    ("negative.log",    "failures",        "is not a count"),
    ("fraction.log",    "unknown_outputs", "is not a count"),
    ("empty_value.log", "unknown_outputs", "is not a count"),
    ("repeated.log",    "failures",        "2 lines give failures"),
    ("fatal.log",       "failures",        "no 'failures = N' line"),
])
def test_bad_summary_fails(name, figure, message):
    with pytest.raises(BenchError, match=message):
        logic_bench.summary(case(name), figure)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        logic_bench.summary("", "failures")


def test_fatal_line_fails():
    with pytest.raises(BenchError, match="FATAL"):
        logic_bench.check_run(case("fatal.log"), 0, "vvp")


def test_exit_code_fails():
    with pytest.raises(BenchError, match="exit 1"):
        logic_bench.check_run(case("failures_12.log"), 1, "vvp")


def test_clean_run_passes():
    logic_bench.check_run(case("failures_12.log"), 0, "vvp")


# ==================================================================
# Tools
# ==================================================================

def test_compile_error_fails(tmp_path):
    needs_icarus()
    with pytest.raises(BenchError, match="iverilog failed"):
        logic_bench.compile_bench([CASES / "broken.sv"], tmp_path / "broken.vvp")
    assert not (tmp_path / "broken.vvp").exists()


@pytest.mark.parametrize("name, message", [
    ("fatal_tb",  "stopped on purpose"),
    ("error_tb",  "a checker error"),
])
def test_simulator_error_fails(tmp_path, name, message):
    needs_icarus()
    image = tmp_path / f"{name}.vvp"
    logic_bench.compile_bench([CASES / f"{name}.sv"], image)
    with pytest.raises(BenchError, match=message):
        logic_bench.simulate(image, [], tmp_path / f"{name}.log")


def test_clean_simulation_reads(tmp_path):
    needs_icarus()
    image = tmp_path / "clean_tb.vvp"
    logic_bench.compile_bench([CASES / "clean_tb.sv"], image)
    text = logic_bench.simulate(image, [], tmp_path / "clean_tb.log")
    assert logic_bench.summary(text, "failures") == 4
    assert (tmp_path / "clean_tb.log").read_text() == text


def test_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/logic_bench.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert done.stdout == ""


def test_benches_compile_against_the_model(tmp_path):
    needs_icarus()
    for name, testbench, _, _ in logic_bench.BENCHES:
        sources = [ROOT / path for path in logic_bench.DESIGN] + [ROOT / testbench]
        logic_bench.compile_bench(sources, tmp_path / f"{name}.vvp")
