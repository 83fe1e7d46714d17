# ==============================================================================
# butterfly.py  Butterfly static noise margin from open-loop sweeps
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from flebit import DataError, read_table, supply_of

COLUMNS = ["v-sweep", "v(inleft)", "v(outleft)", "v(inright)", "v(outright)", "v(vdd)"]
MODES = ("read", "hold")
RESOLVED = 0.9
GAP_FLOOR = 1e-4
SQRT2 = np.sqrt(2.0)


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def rotate(x, y, name):
    u = (x - y) / SQRT2
    v = (x + y) / SQRT2
    step = np.diff(u)
    if np.all(step > 0):
        return u, v
    if np.all(step < 0):
        return u[::-1], v[::-1]
    raise DataError(f"{name} transfer curve folds back on itself")


def lobe_squares(left_in, left_out, right_in, right_out, points=4001):
    """Side of the largest square in each butterfly lobe, as (Q high, Q low)."""
    # Plane with QB across and Q up: the left half cell maps QB to Q, the right one Q to QB.
    left_u, left_v = rotate(left_in, left_out, "left")
    right_u, right_v = rotate(right_out, right_in, "right")

    low = max(left_u[0], right_u[0])
    high = min(left_u[-1], right_u[-1])
    if high <= low:
        raise DataError("the two transfer curves do not overlap")

    # The square diagonal lies along the rotated vertical, so the side is the gap over root 2.
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, left_u, left_v) - np.interp(grid, right_u, right_v)

    # Split the lobes at the metastable point, where the gap turns from positive to negative.
    # A monostable pair has no such point, and the regions left between its curves are no lobes.
    signed = np.nonzero(np.abs(gap) > GAP_FLOOR)[0]
    turns = [index for index, following in zip(signed[:-1], signed[1:])
             if gap[index] > 0 and gap[following] < 0]
    if not turns:
        return 0.0, 0.0
    if len(turns) > 1:
        raise DataError(f"butterfly has {len(turns)} metastable points, expected one")
    split = turns[0] + 1
    q_high = max(gap[:split].max(), 0.0) / SQRT2
    q_low = max(-gap[split:].min(), 0.0) / SQRT2
    return q_high, q_low


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def check_sweep(path, swept, vdd, name):
    if not np.all(np.diff(swept) > 0):
        raise DataError(f"{path}: {name} input is not a rising sweep")
    if swept[0] > 0.01 * vdd or swept[-1] < 0.99 * vdd:
        raise DataError(f"{path}: {name} input covers {swept[0]:.3f} V to {swept[-1]:.3f} V, "
                        f"not 0 to {vdd:.3f} V (truncated sweep)")


def check_resolved(path, swept, output, vdd, name):
    split = abs(output[0] - swept[0])
    if split < RESOLVED * vdd:
        raise DataError(f"{path}: {name} half cell unresolved at the start of the sweep, "
                        f"|out - in| = {split:.3f} V, below {RESOLVED} VDD")


def margin_file(path):
    table = read_table(path, COLUMNS)
    left_in, left_out, right_in, right_out = table[:, 1], table[:, 2], table[:, 3], table[:, 4]
    vdd = supply_of(path, table[:, 5])

    check_sweep(path, left_in, vdd, "left")
    check_sweep(path, right_in, vdd, "right")
    check_resolved(path, left_in, left_out, vdd, "left")
    check_resolved(path, right_in, right_out, vdd, "right")

    return min(lobe_squares(left_in, left_out, right_in, right_out))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m flebit.butterfly RUNFOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        margins = {mode: margin_file(folder / f"snm_{mode}.txt") for mode in MODES}
    except DataError as error:
        print(f"butterfly: error: {error}", file=sys.stderr)
        return 1
    for mode in MODES:
        print(f"{mode}_snm_mv = {1000 * margins[mode]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
