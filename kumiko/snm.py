"""Read SNM from the butterfly curves."""

import os
import sys
from pathlib import Path

import numpy as np

RIGHT_HALF = "snm_q.txt"
LEFT_HALF = "snm_qb.txt"
SPAN_TOLERANCE = 0.005
MIN_POINTS = 50
CROSSING_TOLERANCE = 1e-4


class CurveError(Exception):
    pass


def load_half(path):
    """Return the forced node, the free node and the supply of one half."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    if path.stat().st_size == 0:
        raise CurveError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: not a numeric table ({error})") from None

    # check shape and values
    if data.shape[0] < MIN_POINTS or data.shape[1] != 3:
        raise CurveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected at least {MIN_POINTS} rows of forced node, free node and supply")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: holds a value that is not finite")
    forced, free, supply = data.T
    vdd = supply[0]
    if vdd <= 0 or np.ptp(supply) > SPAN_TOLERANCE:
        raise CurveError(f"{path}: supply column is not one positive value")

    # check the sweep covers the whole supply
    if np.any(np.diff(forced) <= 0):
        raise CurveError(f"{path}: forced node does not rise monotonically")
    if abs(forced[0]) > SPAN_TOLERANCE or abs(forced[-1] - vdd) > SPAN_TOLERANCE:
        raise CurveError(f"{path}: sweep runs from {forced[0]:.4g} to {forced[-1]:.4g} V, "
                         f"not from 0 to {vdd:.4g} V")
    if free.min() < -0.1 * vdd or free.max() > 1.1 * vdd:
        raise CurveError(f"{path}: free node leaves the supply range")
    return forced, free, vdd


def lobe_squares(q_forced, qb_free, qb_forced, q_free):
    """Return the sides of the largest squares in the Q-high and Q-low lobes.

    Both halves are drawn in the (Q, QB) plane and rotated by 45 degrees, so that
    across = Q - QB runs perpendicular to the square's diagonal and along = Q + QB
    runs with it. Along one diagonal line the gap between the halves is the
    square's diagonal times sqrt(2), so the side is half the gap in `along`.

    The Q-high lobe is the one below the diagonal Q = QB, next to the stable
    point at Q = VDD. A higher threshold on the QB pull-down shrinks it.
    """
    right_across = q_forced - qb_free
    right_along = q_forced + qb_free
    left_across = q_free - qb_forced
    left_along = q_free + qb_forced

    # each half must cross every diagonal line once
    if np.any(np.diff(right_across) <= 0) or np.any(np.diff(left_across) >= 0):
        raise CurveError("a half is not a falling transfer curve")
    left_across = left_across[::-1]
    left_along = left_along[::-1]

    # compare the halves at every breakpoint of either
    low = max(right_across[0], left_across[0])
    high = min(right_across[-1], left_across[-1])
    if low >= high:
        raise CurveError("the halves do not overlap")
    across = np.union1d(right_across, left_across)
    across = across[(across >= low) & (across <= high)]
    gap = np.interp(across, left_across, left_along) - np.interp(across, right_across, right_along)

    # Past each stable point the halves part again in a corner that is no lobe.
    # Only gaps beyond the first opposite crossing count, so a cell with one
    # stable state reads zero rather than the size of that corner.
    below = np.flatnonzero(gap < -CROSSING_TOLERANCE)
    above = np.flatnonzero(gap > CROSSING_TOLERANCE)
    q_high = gap[below[0]:].max() / 2 if below.size else 0.0
    q_low = -gap[:above[-1] + 1].min() / 2 if above.size else 0.0
    return max(q_high, 0.0), max(q_low, 0.0)


def measure(run_dir):
    """Return the Q-high, smaller and larger lobe squares in mV."""
    print(f"reading {RIGHT_HALF} and {LEFT_HALF} in {run_dir}", file=sys.stderr)
    q_forced, qb_free, vdd_right = load_half(Path(run_dir) / RIGHT_HALF)
    qb_forced, q_free, vdd_left = load_half(Path(run_dir) / LEFT_HALF)
    if abs(vdd_right - vdd_left) > SPAN_TOLERANCE:
        raise CurveError(f"halves ran at {vdd_right:.4g} and {vdd_left:.4g} V")

    q_high, q_low = lobe_squares(q_forced, qb_free, qb_forced, q_free)
    print(f"lobes: Q high {q_high * 1e3:.2f} mV, Q low {q_low * 1e3:.2f} mV", file=sys.stderr)
    return q_high * 1e3, min(q_high, q_low) * 1e3, max(q_high, q_low) * 1e3


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("snm: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        snm, small, large = measure(run_dir)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    # Report the same lobe in every sample. The smaller lobe of each sample
    # would fold the distribution and flatter its mean minus 4 sigma.
    print(f"snm_mv = {snm:.3f}")
    print(f"snm_small_mv = {small:.3f}")
    print(f"snm_large_mv = {large:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
