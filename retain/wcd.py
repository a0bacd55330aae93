# ------------------------------------------------------------------
# retain/wcd.py   worst-case distance and array yield
# ------------------------------------------------------------------

from __future__ import annotations

import math

import numpy as np

CELLS = 256


def wcd(values, bound: float) -> float:
    """(mean - bound) / sigma, sigma the sample standard deviation."""
    samples = np.asarray(values, dtype=float).ravel()
    if samples.size < 2:
        raise ValueError(f"worst-case distance needs at least 2 values, got {samples.size}")
    if not np.all(np.isfinite(samples)) or not math.isfinite(bound):
        raise ValueError("worst-case distance of non-finite values")
    sigma = float(np.std(samples, ddof=1))
    if sigma == 0:
        raise ValueError("all values are equal, so sigma is zero")
    return (float(np.mean(samples)) - bound) / sigma


def array_yield(wcd: float, cells: int = CELLS) -> float:
    """Chance that every cell of the array lies inside the bound."""
    if not math.isfinite(wcd):
        raise ValueError(f"worst-case distance {wcd} is not finite")
    if cells < 1:
        raise ValueError(f"cell count {cells} must be at least 1")
    return (0.5 * (1 + math.erf(wcd / math.sqrt(2)))) ** cells


def wcd_of_spread(ratio: float) -> float:
    """Worst-case distance from sigma/mean of a margin whose bound is taken off."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"sigma/mean {ratio} must be finite and above zero")
    return 1.0 / ratio
