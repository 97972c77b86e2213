"""Read static noise margin from the butterfly"""

import os
import sys

import numpy as np

# Gaps below this are taken as the two curves touching
TOUCH_V = 1e-5

# Spacing of the diagonal grid
GRID_V = 2.5e-4


class ButterflyError(Exception):
    pass


def load_curve(path):
    """Return the (Q, QB) points of one half, as written by ngspice wrdata."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ButterflyError(f"{path}: {error}") from error
    if table.shape[0] < 10 or table.shape[1] != 4:
        raise ButterflyError(f"{path}: expected 4 columns and at least 10 rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ButterflyError(f"{path}: values that are not finite")
    return table[:, 1], table[:, 3]


def diagonal(q, qb):
    """Map a curve to the rotated frame (Q - QB along the grid, Q + QB across it)."""
    along = q - qb
    across = q + qb
    order = np.argsort(along)
    along, across = along[order], across[order]
    if np.any(np.diff(along) <= 0):
        raise ButterflyError("a transfer curve folds back on the 45 degree axis")
    return along, across


def lobes(curve_q, curve_qb):
    """Return the squares of the Q=0 and Q=1 lobes in volts, zero for a lobe that is missing.

    curve_q is the half with Q forced and curve_qb the half with QB forced, each as (Q, QB).
    """
    along_q, across_q = diagonal(*curve_q)
    along_qb, across_qb = diagonal(*curve_qb)
    start = max(along_q[0], along_qb[0])
    stop = min(along_q[-1], along_qb[-1])
    if stop <= start:
        raise ButterflyError("the two halves do not overlap")
    grid = np.linspace(start, stop, int((stop - start) / GRID_V) + 2)
    gap = np.interp(grid, along_q, across_q) - np.interp(grid, along_qb, across_qb)

    # split the gap into runs of one sign
    sign = np.where(np.abs(gap) <= TOUCH_V, 0, np.sign(gap))
    runs = []
    for index in np.flatnonzero(sign):
        if runs and runs[-1]["sign"] == sign[index] and runs[-1]["stop"] == index - 1:
            runs[-1]["stop"] = index
            runs[-1]["peak"] = max(runs[-1]["peak"], abs(gap[index]))
        else:
            runs.append({"sign": sign[index], "start": index, "stop": index, "peak": abs(gap[index])})

    # keep runs closed by a crossing or by touching curves at both ends
    # A run that reaches the end of the grid with the curves still apart is bounded by the
    # supply rails, not by the other curve, so it is outside the butterfly.
    closed = []
    for number, run in enumerate(runs):
        left = number > 0 or run["start"] > 0
        right = number < len(runs) - 1 or run["stop"] < len(grid) - 1
        if left and right:
            closed.append(run)
    if len(closed) < 2:
        return 0.0, 0.0

    # The diagonal of a square spans twice its side in Q + QB.
    return closed[0]["peak"] / 2, closed[-1]["peak"] / 2


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("snm.py: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        curve_q = load_curve(os.path.join(folder, "butterfly_q.txt"))
        curve_qb = load_curve(os.path.join(folder, "butterfly_qb.txt"))
        print(f"read {len(curve_q[0])} and {len(curve_qb[0])} butterfly points from {folder}")
        lobe_q0, lobe_q1 = lobes(curve_q, curve_qb)
    except ButterflyError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"lobe_q0_mv = {lobe_q0 * 1e3:.2f}")
    print(f"lobe_q1_mv = {lobe_q1 * 1e3:.2f}")
    print(f"snm_mv = {min(lobe_q0, lobe_q1) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
