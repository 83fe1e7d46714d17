# ==============================================================================
# write_margin.py  Bitline write trip point from swept transients
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from flebit import DataError, read_table, supply_of

SIDES = {
    "bl": ["time", "v(bl)", "v(xcell.q)", "v(xcell.qb)", "v(wl)", "v(vdd)"],
    "blb": ["time", "v(blb)", "v(xcell.qb)", "v(xcell.q)", "v(wl)", "v(vdd)"],
}
RESOLVED = 0.9
SWEEP_END = 0.05
WORDLINE_CLOSED = 0.1
WORDLINE_OPEN = 0.9


def check_held(near, far, vdd, name="sweep"):
    """The cell holds its set state while the wordline is still closed."""
    if near.size == 0:
        raise DataError(f"{name}: no point with the wordline closed before the sweep")
    split = near - far
    if np.any(split < 0):
        raise DataError(f"{name}: the cell starts flipped, the node on the swept bit line is low")
    if np.any(split < RESOLVED * vdd):
        worst = float(split.min())
        raise DataError(f"{name}: cell unresolved with the wordline closed, "
                        f"V(near) - V(far) = {worst:.3f} V, below {RESOLVED} VDD")


def flip_point(bitline, near, far, vdd, name="sweep"):
    """Bit line voltage at which the node on the swept line falls through its partner."""
    split = near - far

    # Start of the sweep. A read lifts the low node while the wordline is open, so
    # only the polarity is checked here; check_held judges the stored level.
    if bitline[0] < 0.95 * vdd:
        raise DataError(f"{name}: swept bit line starts at {bitline[0]:.3f} V, not at the supply")
    if split[0] < 0:
        raise DataError(f"{name}: the cell starts flipped, the node on the swept bit line is low")

    # Whole range covered
    if bitline[-1] > SWEEP_END * vdd:
        raise DataError(f"{name}: sweep stops at {bitline[-1]:.3f} V, short of ground (truncated)")

    # First crossing of the two storage nodes
    crossed = np.nonzero(split <= 0)[0]
    if crossed.size == 0:
        raise DataError(f"{name}: the cell never flips down to {bitline.min():.3f} V")
    after = crossed[0]
    before = after - 1
    fraction = split[before] / (split[before] - split[after])
    trip = bitline[before] + fraction * (bitline[after] - bitline[before])

    if split[-1] > -RESOLVED * vdd:
        raise DataError(f"{name}: the cell does not settle in the written state, "
                        f"V(Q) - V(QB) = {split[-1]:.3f} V at the end")
    return float(trip)


def margin_file(path, side):
    table = read_table(path, SIDES[side])
    time, bitline, near, far, wordline = table[:, :5].T
    vdd = supply_of(path, table[:, 5])
    if not np.all(np.diff(time) > 0):
        raise DataError(f"{path}: time does not increase")

    # Held state before the wordline rises
    rising = np.nonzero(wordline >= WORDLINE_CLOSED * vdd)[0]
    closed_end = rising[0] if rising.size else len(time)
    check_held(near[:closed_end], far[:closed_end], vdd, name=str(path))

    # Sweep with the wordline fully open
    opened = np.nonzero(wordline >= WORDLINE_OPEN * vdd)[0]
    if opened.size == 0:
        raise DataError(f"{path}: the wordline never opens")
    start = opened[0]
    return flip_point(bitline[start:], near[start:], far[start:], vdd, name=str(path))


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m flebit.write_margin RUNFOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        trips = {side: margin_file(folder / f"write_{side}.txt", side) for side in SIDES}
    except DataError as error:
        print(f"write_margin: error: {error}", file=sys.stderr)
        return 1
    for side in SIDES:
        print(f"write_{side}_mv = {1000 * trips[side]:.1f}")
    print(f"write_margin_mv = {1000 * min(trips.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
