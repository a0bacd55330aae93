# ------------------------------------------------------------------
# tests/test_wcd.py   worst-case distance and yield
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from retain.wcd import array_yield, wcd


def test_distance_uses_the_sample_sigma():
    # mean 5, sample sigma 2 (population sigma would be sqrt(3))
    values = [2.0, 4.0, 6.0, 8.0]
    sigma = math.sqrt(20 / 3)
    assert wcd(values, 1.0) == pytest.approx(4 / sigma, rel=1e-12)
    assert wcd(values, 9.0) == pytest.approx(-4 / sigma, rel=1e-12)


def test_distance_of_a_known_spread():
    values = np.array([-1.0, 1.0]) * math.sqrt(0.5) + 10.0
    assert wcd(values, 6.0) == pytest.approx(4.0, rel=1e-12)
    assert wcd(values[::-1], 6.0) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("distance, expected, digits", [
    (3.0, 0.7076, 4),
    (4.0, 0.99193, 5),
    (5.0, 0.99993, 5),
])
def test_yield_of_256_cells(distance, expected, digits):
    # tolerance is one unit in the last digit given
    assert array_yield(distance) == pytest.approx(expected, abs=10.0 ** -digits)


def test_yield_depends_on_the_cell_count():
    assert array_yield(3.0, cells=1) == pytest.approx(0.998650, abs=1e-6)
    assert array_yield(3.0, cells=512) == pytest.approx(array_yield(3.0) ** 2, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan"), 2.0], [3.0, 3.0, 3.0]])
def test_bad_samples_fail(values):
    with pytest.raises(ValueError):
        wcd(values, 0.0)


def test_bad_distance_fails():
    with pytest.raises(ValueError):
        array_yield(float("nan"))
    with pytest.raises(ValueError):
        array_yield(4.0, cells=0)
