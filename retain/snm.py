# ------------------------------------------------------------------
# retain/snm.py   static noise margin from a butterfly
# ------------------------------------------------------------------

from __future__ import annotations

import math
import sys

import numpy as np

from .pattern import read_table

ROOT2 = math.sqrt(2.0)


def _curve(curve, label: str) -> tuple[np.ndarray, np.ndarray]:
    try:
        swept, measured = (np.asarray(part, dtype=float) for part in curve)
    except (TypeError, ValueError):
        raise ValueError(f"curve {label} must be a pair (swept, measured) of numbers") from None
    if swept.ndim != 1 or swept.shape != measured.shape or swept.size < 3:
        raise ValueError(f"curve {label} needs two equal-length vectors of at least 3 points")
    if not (np.all(np.isfinite(swept)) and np.all(np.isfinite(measured))):
        raise ValueError(f"curve {label} holds non-finite values")
    step = np.diff(swept)
    if np.all(step < 0):
        swept, measured = swept[::-1], measured[::-1]
    elif not np.all(step > 0):
        raise ValueError(f"curve {label}: the swept voltage is not monotonic")
    return swept, measured


def _rotated(x: np.ndarray, y: np.ndarray, label: str) -> tuple[np.ndarray, np.ndarray]:
    """Curve in a frame turned by 45 degrees, ordered along the anti-diagonal."""
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    if u[-1] < u[0]:
        u, v = u[::-1], v[::-1]
    if not np.all(np.diff(u) > 0):
        raise ValueError(f"curve {label} is not an inverting transfer curve "
                         "(it folds back in the rotated frame)")
    return u, v


def lobes(curve_a, curve_b) -> tuple[float, float]:
    """Sides in volts of the largest squares in the q = 1 and q = 0 lobes.

    curve_a is (q, qb) with q forced, curve_b is (qb, q) with qb forced.
    """
    q_a, qb_a = _curve(curve_a, "A")
    qb_b, q_b = _curve(curve_b, "B")
    u_a, v_a = _rotated(q_a, qb_a, "A")
    u_b, v_b = _rotated(q_b, qb_b, "B")

    # common axis
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not low < high:
        raise ValueError("the two curves share no part of the rotated axis")
    axis = np.union1d(u_a, u_b)
    axis = axis[(axis >= low) & (axis <= high)]
    gap = np.interp(axis, u_a, v_a) - np.interp(axis, u_b, v_b)

    # runs of one sign, A above B in the q = 0 lobe
    runs: list[list] = []
    for index, value in enumerate(np.sign(gap)):
        if value == 0:
            continue
        if runs and runs[-1][0] == value:
            runs[-1][2] = index
        else:
            runs.append([value, index, index])

    def crossing(left: list, right: list) -> float:
        a, b = left[2], right[1]
        return axis[a] + gap[a] * (axis[b] - axis[a]) / (gap[a] - gap[b])

    # A run that lies past a stable point, toward that state's corner, is the sliver
    # between curves that miss the rails. It is skipped because it is not a lobe.
    q0 = q1 = 0.0
    for position, (value, first, last) in enumerate(runs):
        if value > 0:
            if position > 0 and crossing(runs[position - 1], runs[position]) > 0:
                continue
            q0 = max(q0, float(np.max(gap[first : last + 1])))
        else:
            if position + 1 < len(runs) and crossing(runs[position], runs[position + 1]) < 0:
                continue
            q1 = max(q1, float(-np.min(gap[first : last + 1])))
    return q1 / ROOT2, q0 / ROOT2


def snm(curve_a, curve_b) -> float:
    return min(lobes(curve_a, curve_b))


def read_curve(path: str) -> tuple[np.ndarray, np.ndarray]:
    _, table = read_table(path)
    if table.shape[1] < 2:
        raise ValueError(f"{path}: one column only, the measured voltage is missing")
    return table[:, 0], table[:, 1]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m retain.snm FILE_A FILE_B", file=sys.stderr)
        return 2
    try:
        curve_a = read_curve(argv[0])
        curve_b = read_curve(argv[1])
        q1, q0 = lobes(curve_a, curve_b)
    except (OSError, ValueError) as error:
        print(f"retain.snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {min(q1, q0) * 1e3:.3f}")
    print(f"snm_q1_mv = {q1 * 1e3:.3f}")
    print(f"snm_q0_mv = {q0 * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
