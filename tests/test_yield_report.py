# ------------------------------------------------------------------
# tests/test_yield_report.py   yield table from sign-off values
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from retain import yield_report
from retain.wcd import wcd_of_spread

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "yield"


def run(path):
    return subprocess.run([sys.executable, "-m", "retain.yield_report", str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def reversed_copy(source, tmp_path):
    header, *lines = source.read_text().splitlines()
    target = tmp_path / "reversed.csv"
    target.write_text("\n".join([header, *reversed(lines)]) + "\n")
    return target


# ==================================================================
# Known answers
# ==================================================================

@pytest.mark.parametrize("spread, distance", [(0.25, 4.0), (0.2, 5.0), (0.5, 2.0)])
def test_distance_of_a_spread(spread, distance):
    assert wcd_of_spread(spread) == pytest.approx(distance, rel=1e-12)


@pytest.mark.parametrize("spread", [0.0, -0.25, float("nan"), float("inf")])
def test_bad_spread_fails(spread):
    with pytest.raises(ValueError):
        wcd_of_spread(spread)


def test_well_formed_values():
    margins, others = yield_report.read(CASES / "well_formed.csv")
    assert others == 2
    found = {(margin.row, margin.where.split(",")[0]): margin for margin in margins}
    assert len(found) == 3

    fresh = found[("read_snm_wcd", "ff aged=0")]
    assert fresh.distance == pytest.approx(4.0, rel=1e-12)
    assert fresh.chance == pytest.approx(0.99193, abs=1e-5)

    aged = found[("read_snm_wcd", "ff aged=1")]
    assert aged.distance == pytest.approx(5.0, rel=1e-12)
    assert aged.chance == pytest.approx(0.99993, abs=1e-5)

    write = found[("write_margin_wcd", "sf aged=0")]
    assert write.distance == pytest.approx(3.0, rel=1e-12)
    assert write.chance == pytest.approx(0.7076, abs=1e-4)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_row_in_either_order(tmp_path, order):
    path = CASES / "well_formed.csv"
    if order == "reversed":
        path = reversed_copy(path, tmp_path)
    margins, _ = yield_report.read(path)
    low = yield_report.worst(margins)
    assert low.row == "write_margin_wcd"
    assert low.distance == pytest.approx(3.0, rel=1e-12)

    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "worst: write_margin_wcd, sf aged=0, sigma/mean of 30 samples: WCD 3.00, " \
           "yield of 256 cells 0.70765" in result.stdout


def test_table_lists_every_margin():
    result = run(CASES / "well_formed.csv")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split()[:4] == ["row", "where", "sigma/mean", "WCD"]
    rows = [line for line in lines[1:] if line.startswith(("read_snm", "write_margin"))]
    assert len(rows) == 3
    assert "write_margin_3sigma" not in result.stdout.split("worst:")[0]
    assert "other rows left out: 2" in result.stdout


# ==================================================================
# Inputs that must fail
# ==================================================================

@pytest.mark.parametrize("name, message", [
    ("garbled_number.csv",  "is not a number"),
    ("missing_column.csv",  "missing column value"),
    ("empty.csv",           "empty"),
    ("header_only.csv",     "no sigma/mean row"),
    ("no_spread_rows.csv",  "no sigma/mean row"),
    ("zero_spread.csv",     "must be above zero"),
    ("negative_spread.csv", "must be above zero"),
    ("short_line.csv",      "wrong number of fields"),
    ("absent.csv",          "no such file"),
])
def test_bad_input_fails(name, message):
    result = run(CASES / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert "worst:" not in result.stdout
