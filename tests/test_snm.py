# ------------------------------------------------------------------
# tests/test_snm.py   butterfly square against known answers
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from retain import snm

VDD  = 1.2
ROOT = Path(__file__).resolve().parent.parent


def step_inverter(swept, threshold=VDD / 2):
    return np.where(swept < threshold, VDD, 0.0)


def smooth_inverter(swept, low, high, threshold, width):
    return low + (high - low) * 0.5 * (1 - np.tanh((swept - threshold) / width))


def largest_square(curve_a, curve_b, lobe, step=1e-3):
    """Brute force on a grid: the biggest block of cells inside one lobe."""
    centres = np.arange(step / 2, VDD, step)
    x, y = np.meshgrid(centres, centres)
    above_a = y > np.interp(x, *curve_a)
    left_of_b = x < np.interp(y, *curve_b)
    mask = (~above_a & ~left_of_b) if lobe == "q0" else (above_a & left_of_b)
    table = np.zeros((mask.shape[0] + 1, mask.shape[1] + 1))
    table[1:, 1:] = mask.cumsum(0).cumsum(1)

    def fits(k):
        window = table[k:, k:] - table[:-k, k:] - table[k:, :-k] + table[:-k, :-k]
        return bool((window == k * k).any())

    low, high = 0, mask.shape[0]
    while low < high:
        middle = (low + high + 1) // 2
        if fits(middle):
            low = middle
        else:
            high = middle - 1
    return low * step


# ==================================================================
# Known answers
# ==================================================================

def test_ideal_step_inverters_give_half_vdd():
    swept = np.linspace(0, VDD, 1201)
    curve = (swept, step_inverter(swept))
    q1, q0 = snm.lobes(curve, curve)
    assert q1 == pytest.approx(VDD / 2, abs=2e-3)
    assert q0 == pytest.approx(VDD / 2, abs=2e-3)
    assert snm.snm(curve, curve) == pytest.approx(VDD / 2, abs=2e-3)


# A sags from VDD to 0.7 VDD up to q = 0.6 VDD and then drops, B is a step at
# qb = 0.5 VDD. The q = 0 square sits on q = 0 and qb = 0.5 VDD and meets the
# sagging top, so 0.5 VDD + s = VDD - 0.5 s and s = VDD / 3. The q = 1 square
# sits between the drop at 0.6 VDD and q = VDD, so s = 0.4 VDD.
PWL_A = ([0, 0.6 * VDD, 0.6 * VDD + 1e-4, VDD], [VDD, 0.7 * VDD, 0, 0])
PWL_B = ([0, 0.5 * VDD, 0.5 * VDD + 1e-4, VDD], [VDD, VDD, 0, 0])


def test_piecewise_linear_squares():
    q1, q0 = snm.lobes(PWL_A, PWL_B)
    assert q0 == pytest.approx(VDD / 3, abs=1e-3)
    assert q1 == pytest.approx(0.4 * VDD, abs=1e-3)
    assert snm.snm(PWL_A, PWL_B) == pytest.approx(VDD / 3, abs=1e-3)


def test_swapping_the_curves_swaps_the_lobes():
    q1, q0 = snm.lobes(PWL_A, PWL_B)
    swapped_q1, swapped_q0 = snm.lobes(PWL_B, PWL_A)
    assert swapped_q1 == pytest.approx(q0, abs=1e-9)
    assert swapped_q0 == pytest.approx(q1, abs=1e-9)
    assert q1 - q0 > 0.05


def test_piecewise_linear_matches_brute_force():
    swept = np.linspace(0, VDD, 2401)
    curve_a = (swept, np.interp(swept, *PWL_A))
    curve_b = (swept, np.interp(swept, *PWL_B))
    q1, q0 = snm.lobes(curve_a, curve_b)
    assert q0 == pytest.approx(largest_square(curve_a, curve_b, "q0"), abs=3e-3)
    assert q1 == pytest.approx(largest_square(curve_a, curve_b, "q1"), abs=3e-3)


def test_smooth_unequal_lobes_match_brute_force():
    swept = np.linspace(0, VDD, 1201)
    curve_a = (swept, smooth_inverter(swept, 0.03, 1.19, 0.55, 0.06))
    curve_b = (swept, smooth_inverter(swept, 0.12, VDD, 0.62, 0.05))
    q1, q0 = snm.lobes(curve_a, curve_b)
    assert abs(q1 - q0) > 0.02
    assert q0 == pytest.approx(largest_square(curve_a, curve_b, "q0"), abs=3e-3)
    assert q1 == pytest.approx(largest_square(curve_a, curve_b, "q1"), abs=3e-3)

    swapped_q1, swapped_q0 = snm.lobes(curve_b, curve_a)
    assert (swapped_q1, swapped_q0) == pytest.approx((q0, q1), abs=1e-6)


def test_closed_lobe_gives_zero():
    swept = np.linspace(0, VDD, 1201)
    curve_a = (swept, smooth_inverter(swept, 0.0, VDD, 0.6, 0.05))
    # q never falls below 0.7 V, so only the q = 1 state survives
    curve_b = (swept, smooth_inverter(swept, 0.7, VDD, 0.5, 0.05))
    q1, q0 = snm.lobes(curve_a, curve_b)
    assert q0 == 0.0
    assert q1 == pytest.approx(largest_square(curve_a, curve_b, "q1"), abs=3e-3)
    assert q1 > 0.2
    assert snm.snm(curve_a, curve_b) == 0.0

    swapped_q1, swapped_q0 = snm.lobes(curve_b, curve_a)
    assert swapped_q1 == 0.0
    assert swapped_q0 == pytest.approx(q1, abs=1e-6)


def test_sliver_outside_the_butterfly_is_not_a_lobe():
    # both curves stop short of the rails, which leaves a 20 mV sliver past the
    # q = 1 stable point on the q = 0 side of the curves
    swept = np.linspace(0, VDD, 1201)
    curve_a = (swept, smooth_inverter(swept, 0.03, 1.17, 0.6, 0.05))
    curve_b = (swept, smooth_inverter(swept, 0.7, 1.18, 0.5, 0.05))
    assert largest_square(curve_a, curve_b, "q0") > 0.01
    q1, q0 = snm.lobes(curve_a, curve_b)
    assert q0 == 0.0
    assert q1 == pytest.approx(largest_square(curve_a, curve_b, "q1"), abs=3e-3)


def test_non_monotonic_sweep_fails():
    swept = np.linspace(0, VDD, 101)
    swept[50], swept[51] = swept[51], swept[50]
    curve = (swept, step_inverter(swept))
    with pytest.raises(ValueError, match="monotonic"):
        snm.lobes(curve, curve)


# ==================================================================
# Command line and files
# ==================================================================

def write_curve(path, swept, measured, header="v-sweep v(out)", extra=False):
    lines = [header]
    for x, y in zip(swept, measured):
        lines.append(f" {x:.8e}  {y:.8e}" + ("  1.0" if extra else ""))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cli_prints_the_three_figures(tmp_path, capsys):
    swept = np.linspace(0, VDD, 2401)
    file_a = write_curve(tmp_path / "a.txt", swept, np.interp(swept, *PWL_A),
                         header=" v-sweep  v(qb)  v(q)", extra=True)
    file_b = write_curve(tmp_path / "b.txt", swept, np.interp(swept, *PWL_B))
    assert snm.main([str(file_a), str(file_b)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"snm_mv", "snm_q1_mv", "snm_q0_mv"}
    assert float(figures["snm_q0_mv"]) == pytest.approx(400, abs=2)
    assert float(figures["snm_q1_mv"]) == pytest.approx(480, abs=2)
    assert float(figures["snm_mv"]) == pytest.approx(400, abs=2)


def test_cli_runs_as_a_module(tmp_path):
    swept = np.linspace(0, VDD, 1201)
    file_a = write_curve(tmp_path / "a.txt", swept, step_inverter(swept))
    run = subprocess.run([sys.executable, "-m", "retain.snm", str(file_a), str(file_a)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "snm_mv = 59" in run.stdout


@pytest.mark.parametrize("content, message", [
    (None, "no such"),
    ("", "empty"),
    ("v-sweep v(qb)\n0 1.2\n0.6 oops\n1.2 0\n", "not numeric"),
    ("v-sweep\n0\n0.6\n1.2\n", "one column"),
    ("v-sweep v(qb)\n0 1.2\n0.8 0.1\n0.6 0.6\n1.2 0\n", "monotonic"),
    ("v-sweep v(qb)\n0 1.2 7\n1.2 0\n", "values"),
])
def test_bad_files_fail(tmp_path, capsys, content, message):
    good = write_curve(tmp_path / "good.txt", np.linspace(0, VDD, 11),
                       step_inverter(np.linspace(0, VDD, 11)))
    bad = tmp_path / "bad.txt"
    if content is not None:
        bad.write_text(content)
    for files in ([bad, good], [good, bad]):
        assert snm.main([str(path) for path in files]) == 1
        assert message in capsys.readouterr().err
