# ------------------------------------------------------------------
# test_datasheet_tables.py   datasheet tables from run values
# ------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_tables as tables  # noqa: E402

RUN = ROOT / "tests/cases/datasheet/run"


def line_of(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, lines
    return found[0].split()


def test_macro_figures_fresh_and_aged():
    lines = tables.macro_table(tables.Run(RUN))
    words = line_of(lines, "bits read wrong, pattern at 50 MHz           tt")
    assert words[-4:-2] == ["0", "2"]
    access = [line for line in lines if line.startswith("read access") and "0 C" in line][0].split()
    assert "3.607" in access and "3.603" in access


def test_underdrive_range_takes_both_reads():
    lines = tables.word_line_table(tables.Run(RUN))
    assert "91.4 to 91.8" in " ".join(line_of(lines, "tt      1.08"))


def test_margin_worst_in_both_orders():
    lines = tables.margin_table(tables.Run(RUN))
    words = line_of(lines, "write0_margin_wcd")
    # WCD 4.0 fresh and 5.0 aged at sf; the yield is taken at the worst, 4.0
    assert "4.0 / 5.0" in " ".join(words)
    assert words[-2] == "0.99192"


def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.Run(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nwrite0_margin_wcd,\"sf aged=0, sigma/mean of 30 samples\",abc,,schematic\n")
    with pytest.raises(tables.TableError):
        tables.margin_table(tables.Run(tmp_path))


def test_model_table_needs_a_model_run():
    with pytest.raises(tables.TableError):
        tables.model_table(tables.Run(RUN))


def test_energy_table_takes_the_fresh_run_and_its_shares():
    lines = tables.energy_table(tables.Run(RUN))
    assert line_of(lines, "sense amplifiers")[-2:] == ["2.297", "57.4"]
    assert line_of(lines, "whole macro")[-2:] == ["4.000", "100.0"]


def run_with_log(folder, bench, point, log):
    """A run folder with one row of values and one bench log."""
    (folder / "spec" / bench / point).mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npattern,tt aged=0,0.0,,schematic\n")
    (folder / "spec" / bench / point / "command.log").write_text(log)
    return tables.Run(folder)


def test_energy_table_needs_every_block(tmp_path):
    run = run_with_log(tmp_path, "pattern", "tt_aged_0", "read_energy_pj = 4.0\nenergy_sense_pj = 2.0\n")
    with pytest.raises(tables.TableError, match="timing"):
        tables.energy_table(run)


def test_read_path_gives_split_offset_and_distance():
    lines = tables.read_path_table(tables.Run(RUN))
    row = " ".join(line_of(lines, "tt,"))
    assert "156 215" in row
    # offsets 2, 6 and -2 mV: mean 2.0, sigma 4.0; margins 150, 140, 170: mean 153.3, sigma 15.3
    assert "2.0 +- 4.0 (3)" in row
    assert row.endswith("10.0")
    assert "not run" in " ".join(line_of(lines, "ss,"))


def test_read_path_fails_on_a_sample_without_its_figure(tmp_path):
    run = run_with_log(tmp_path, "sense", "tt_sample_1", "split_mv = 150.0\nmargin_mv = 140.0\n")
    with pytest.raises(tables.TableError, match="offset_mv"):
        tables.read_path_table(run)
