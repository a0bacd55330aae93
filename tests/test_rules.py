# ------------------------------------------------------------------
# tests/test_rules.py   LU.b and wide-metal space known answers
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV  = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD    = (14, 0)
NWELL  = (31, 0)


# ==================================================================
# Helpers
# ==================================================================

def box(cell, layer, x0, y0, x1, y1, swap=False):
    if swap:
        x0, y0, x1, y1 = y0, x0, y1, x1
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x0=0.0, y0=0.0, size=0.5):
    box(cell, ACTIV, x0, y0, x0 + size, y0 + size)
    box(cell, PSD, x0 - 0.1, y0 - 0.1, x0 + size + 0.1, y0 + size + 0.1)


def write(tmp_path, cell, name="case.gds"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, cwd=ROOT)
    return result


def count(result, rule):
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == rule and words[3].startswith("violation"):
            return int(words[2])
    raise AssertionError(f"no count line for {rule}:\n{result.stdout}{result.stderr}")


# ==================================================================
# LU.b
# ==================================================================

def strip_case(tmp_path, far_end):
    # near end 0.5 um from the tie, far end far_end um from it
    cell = gdstk.Cell("STRIP")
    tie(cell)
    box(cell, ACTIV, 1.0, 0.0, 0.5 + far_end, 0.5)
    return write(tmp_path, cell)


@pytest.mark.parametrize("far_end, expected", [(19.9, 0), (20.0, 0), (20.005, 1), (20.1, 1), (35.0, 1)])
def test_far_end_of_a_long_strip(tmp_path, far_end, expected):
    result = run(strip_case(tmp_path, far_end))
    assert count(result, "LU.b") == expected
    assert result.returncode == (1 if expected else 0)


def test_violation_gives_its_place(tmp_path):
    result = run(strip_case(tmp_path, 22.0))
    lines = [line for line in result.stdout.splitlines() if "LU.b" in line and " at (" in line]
    assert len(lines) == 1
    assert "(20.501, 0.000) to (22.500, 0.500)" in lines[0]


@pytest.mark.parametrize("offset, expected", [(14.1, 0), (14.2, 1)])
def test_distance_is_euclidean(tmp_path, offset, expected):
    # far corner on the diagonal: 14.1 * sqrt 2 = 19.94 um, 14.2 * sqrt 2 = 20.08 um
    cell = gdstk.Cell("DIAGONAL")
    tie(cell)
    corner = 0.5 + offset
    box(cell, ACTIV, corner - 0.5, corner - 0.5, corner, corner)
    assert count(run(write(tmp_path, cell)), "LU.b") == expected


def test_nplus_inside_nwell_is_exempt(tmp_path):
    cell = gdstk.Cell("WELL")
    tie(cell)
    box(cell, ACTIV, 40.0, 0.0, 41.0, 1.0)
    box(cell, NWELL, 39.0, -1.0, 42.0, 2.0)
    assert count(run(write(tmp_path, cell)), "LU.b") == 0


def test_ptap_inside_nwell_is_no_tie(tmp_path):
    cell = gdstk.Cell("WELLTIE")
    tie(cell, 0.0, 0.0)
    box(cell, NWELL, -1.0, -1.0, 1.5, 1.5)
    box(cell, ACTIV, 3.0, 0.0, 4.0, 1.0)
    result = run(write(tmp_path, cell))
    assert count(result, "LU.b") == 1
    assert "no substrate tie" in result.stdout


def test_partial_psd_leaves_nplus(tmp_path):
    # one Activ shape, pSD over its left end only
    cell = gdstk.Cell("SPLIT")
    box(cell, ACTIV, 0.0, 0.0, 25.0, 0.5)
    box(cell, PSD, -0.1, -0.1, 0.6, 0.6)
    assert count(run(write(tmp_path, cell)), "LU.b") == 1


# ==================================================================
# Wide-metal space
# ==================================================================

def pair_case(tmp_path, layer, wide, gap, run_length, wide_below=True, swap=False):
    cell = gdstk.Cell("PAIR")
    tie(cell, -5.0, -5.0)
    narrow = 0.2
    lower, upper = (wide, narrow) if wide_below else (narrow, wide)
    box(cell, layer, 0.0, 0.0, 3.0, lower, swap)
    box(cell, layer, 3.0 - run_length, lower + gap, 4.0, lower + gap + upper, swap)
    return write(tmp_path, cell)


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("gap, expected", [(0.215, 1), (0.225, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, gap, expected, wide_below, swap):
    result = run(pair_case(tmp_path, METAL1, 0.31, gap, 1.1, wide_below, swap))
    assert count(result, "M1.e") == expected
    assert count(result, "M2.e") == 0
    assert result.returncode == (1 if expected else 0)


def test_metal1_line_of_exactly_the_width_does_not_trigger(tmp_path):
    assert count(run(pair_case(tmp_path, METAL1, 0.30, 0.215, 1.1)), "M1.e") == 0


@pytest.mark.parametrize("run_length, expected", [(1.0, 0), (1.005, 1)])
def test_metal1_run_must_pass_one_micron(tmp_path, run_length, expected):
    assert count(run(pair_case(tmp_path, METAL1, 0.31, 0.215, run_length)), "M1.e") == expected


def test_metal1_violation_gives_its_place(tmp_path):
    result = run(pair_case(tmp_path, METAL1, 0.31, 0.215, 1.1))
    lines = [line for line in result.stdout.splitlines() if "M1.e" in line and " at (" in line]
    assert len(lines) == 1
    assert "space 0.215 um" in lines[0] and "run 1.100 um" in lines[0]
    assert "(1.900, 0.310) to (3.000, 0.525)" in lines[0]


def test_two_wide_lines_give_one_violation(tmp_path):
    cell = gdstk.Cell("BOTH")
    tie(cell, -5.0, -5.0)
    box(cell, METAL1, 0.0, 0.0, 3.0, 0.4)
    box(cell, METAL1, 0.0, 0.6, 3.0, 1.0)
    assert count(run(write(tmp_path, cell)), "M1.e") == 1


def test_notch_of_one_wide_shape(tmp_path):
    # a U whose two wide arms are 0.2 um apart over 2 um
    cell = gdstk.Cell("NOTCH")
    tie(cell, -5.0, -5.0)
    box(cell, METAL1, 0.0, 0.0, 0.4, 3.0)
    box(cell, METAL1, 0.6, 0.0, 1.0, 3.0)
    box(cell, METAL1, 0.0, 0.0, 1.0, 0.4)
    assert count(run(write(tmp_path, cell)), "M1.e") == 1


@pytest.mark.parametrize("gap, expected", [(0.215, 1), (0.225, 0)])
def test_line_inside_a_wide_ring(tmp_path, gap, expected):
    # gdstk writes the merged ring as one polygon with a cut to its hole
    cell = gdstk.Cell("RING")
    tie(cell, -5.0, -5.0)
    outer = gdstk.rectangle((0.0, 0.0), (3.0, 3.0))
    hole = gdstk.rectangle((0.4, 0.4), (2.6, 2.6))
    cell.add(*gdstk.boolean(outer, hole, "not", layer=8, datatype=0))
    box(cell, METAL1, 0.4 + gap, 0.8, 0.4 + gap + 0.2, 2.2)
    assert count(run(write(tmp_path, cell)), "M1.e") == expected


def test_off_axis_metal_is_not_a_pass(tmp_path):
    cell = gdstk.Cell("SLANT")
    tie(cell, -5.0, -5.0)
    cell.add(gdstk.Polygon([(0.0, 0.0), (2.0, 0.0), (2.5, 0.5), (0.0, 0.5)], layer=8, datatype=0))
    result = run(write(tmp_path, cell))
    assert result.returncode != 0
    assert "off-axis edge, not measured" in result.stdout


@pytest.mark.parametrize("wide, gap, expected", [(0.40, 0.235, 1), (0.40, 0.245, 0), (0.39, 0.235, 0)])
def test_metal2_space_beside_a_wide_line(tmp_path, wide, gap, expected):
    result = run(pair_case(tmp_path, METAL2, wide, gap, 1.1, wide_below=False))
    assert count(result, "M2.e") == expected
    assert count(result, "M1.e") == 0


@pytest.mark.parametrize("layer, rule", [((30, 0), "M3.e"), ((50, 0), "M4.e"), ((67, 0), "M5.e")])
@pytest.mark.parametrize("gap, expected", [(0.235, 1), (0.245, 0)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, layer, rule, gap, expected):
    result = run(pair_case(tmp_path, layer, 0.40, gap, 1.1))
    assert count(result, rule) == expected
    assert count(result, "M2.e") == 0


@pytest.mark.parametrize("gap, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, gap, expected):
    cell = gdstk.Cell("TOP2")
    tie(cell, -5.0, -5.0)
    box(cell, (134, 0), 0.0, 0.0, 60.0, 5.05)
    box(cell, (134, 0), 0.0, 5.05 + gap, 50.5, 5.05 + gap + 2.0)
    assert count(run(write(tmp_path, cell)), "TM2.bR") == expected


@pytest.mark.parametrize("gap, expected", [(0.55, 1), (0.65, 0)])
def test_metal1_space_beside_a_very_wide_line(tmp_path, gap, expected):
    cell = gdstk.Cell("PLATE")
    tie(cell, -5.0, -5.0)
    box(cell, METAL1, 0.0, 0.0, 12.0, 10.05)
    box(cell, METAL1, 0.0, 10.05 + gap, 10.5, 10.05 + gap + 0.2)
    result = run(write(tmp_path, cell))
    assert count(result, "M1.f") == expected
    assert count(result, "M1.e") == 0


# ==================================================================
# Inputs that must fail
# ==================================================================

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "cannot read GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    good = strip_case(tmp_path, 5.0)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:40])
    result = run(garbled)
    assert result.returncode != 0
    assert "cannot read GDS" in result.stderr


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    assert run(path).returncode != 0


def test_layout_without_activ_fails(tmp_path):
    cell = gdstk.Cell("METALONLY")
    box(cell, METAL1, 0.0, 0.0, 1.0, 1.0)
    result = run(write(tmp_path, cell))
    assert result.returncode != 0
    assert "no Activ" in result.stderr


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    result = run(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("FIRST", "SECOND"):
        cell = library.new_cell(name)
        tie(cell)
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    assert run(path).returncode != 0
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--top", "SECOND"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0


def test_references_are_flattened(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("CHILD")
    box(child, ACTIV, 0.0, 0.0, 1.0, 0.5)
    top = library.new_cell("TOP")
    tie(top)
    top.add(gdstk.Reference(child, (30.0, 0.0)))
    path = tmp_path / "flat.gds"
    library.write_gds(str(path))
    assert count(run(path), "LU.b") == 1


def test_one_bad_file_fails_the_run(tmp_path):
    result = run(strip_case(tmp_path, 5.0), tmp_path / "absent.gds")
    assert result.returncode != 0
    assert count(result, "LU.b") == 0
