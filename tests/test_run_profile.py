# ------------------------------------------------------------------
# test_run_profile.py   profile table of a sign-off run folder
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import run_profile  # noqa: E402


def point(root, bench, name, log, text, seconds):
    folder = root / bench / name
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("cd . && ngspice -b run.sp\n")
    (folder / log).write_text(text)
    start = 1_000_000.0
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (start + seconds, start + seconds))
    return folder


def test_cpu_seconds_where_printed_else_wall(tmp_path):
    point(tmp_path / "spec", "pattern", "tt_aged_0", "command.log", "errors = 0\ncpu_s = 700.0\n", 900)
    point(tmp_path / "spec", "wl_level", "tt_vdd_1.08", "run.log", "underdrive_mv = 91\n", 120)
    point(tmp_path / "spec", "wl_level", "ss_vdd_1.08", "run.log", "underdrive_mv = 91\n", 180)
    point(tmp_path / "faults/clamp_width/run/spec", "wl_level", "tt_vdd_1.08", "run.log", "", 60)
    groups, cpu, missing = run_profile.profile(tmp_path)
    assert not missing
    assert groups["pattern"] == [(700.0, "tt_aged_0")] and cpu["pattern"]
    assert sorted(groups["wl_level"]) == [(120.0, "tt_vdd_1.08"), (180.0, "ss_vdd_1.08")]
    assert not cpu["wl_level"]
    assert groups["fault clamp_width (wl_level)"] == [(60.0, "tt_vdd_1.08")]
    table = run_profile.table(groups, cpu)
    assert "| pattern | 1 | 700 | 11.7 | 700 s, tt_aged_0 |" in table
    assert "| wl_level (wall) | 2 | 150 | 5.0 | 180 s, ss_vdd_1.08 |" in table


def test_a_run_without_its_log_is_reported(tmp_path):
    (tmp_path / "spec/sense/tt_sample_1").mkdir(parents=True)
    point(tmp_path / "spec", "sense", "tt_sample_2", "command.log", "cpu_s = 30\n", 40)
    _, _, missing = run_profile.profile(tmp_path)
    assert [folder.name for folder in missing] == ["tt_sample_1"]
    assert run_profile.main([str(tmp_path)]) == 1


def test_an_empty_folder_fails(tmp_path):
    assert run_profile.main([str(tmp_path)]) == 1
