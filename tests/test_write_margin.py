# ==============================================================================
# test_write_margin.py  Write trip extraction on synthetic sweeps
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from flebit import DataError
from flebit.write_margin import SIDES, flip_point, main, margin_file

CASES = Path(__file__).parent / "cases"
VDD = 1.08


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def sweep(trip, vdd=VDD, points=2001):
    """Bit line ramp from the supply to ground, and storage nodes that swap at trip."""
    time = np.linspace(3e-9, 203e-9, points)
    bitline = np.linspace(vdd, 0.0, points)
    near = vdd / (1.0 + np.exp(-(bitline - trip) / 0.004))
    far = vdd - near
    return time, bitline, near, far


def run(trip, vdd=VDD, bump=0.12, held_split=None):
    """A whole run: wordline closed, opened at 0.5 ns with a read bump on the low node, then the sweep."""
    time_held = np.linspace(0.0, 0.45e-9, 10)
    time_open = np.linspace(0.6e-9, 2.95e-9, 20)
    held = vdd if held_split is None else held_split
    rows = [[t, vdd, held, 0.0, 0.0] for t in time_held]
    rows += [[t, vdd, vdd, bump, vdd] for t in time_open]
    time, bitline, near, far = sweep(trip, vdd)
    far = np.maximum(far, bump * (bitline > trip))
    rows += [[t, b, n, f, vdd] for t, b, n, f in zip(time, bitline, near, far)]
    return np.array(rows)


def write_side(path, side, trip, rows=None, flipped=False, **options):
    table = run(trip, **options)
    if flipped:
        table[:, [2, 3]] = table[:, [3, 2]]
    table = np.column_stack([table, np.full(len(table), VDD)])
    if rows is not None:
        table = table[:rows]
    lines = [" ".join(f"{name:<14}" for name in SIDES[side])]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Flip point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("trip", [0.150, 0.262, 0.480])
def test_known_flip_point(trip):
    assert flip_point(*sweep(trip)[1:], VDD) == pytest.approx(trip, abs=5e-4)


def test_starting_flipped_fails():
    _, bitline, near, far = sweep(0.25)
    with pytest.raises(DataError, match="starts flipped"):
        flip_point(bitline, far, near, VDD)


def test_read_bump_at_sweep_start_passes():
    # With the wordline open the low node sits well above ground; only polarity counts.
    _, bitline, near, far = sweep(0.25)
    far = np.maximum(far, 0.3)
    assert flip_point(bitline, near, far, VDD) == pytest.approx(0.25, abs=5e-3)


def test_unresolved_with_wordline_closed_fails(tmp_path):
    path = write_side(tmp_path / "write_bl.txt", "bl", 0.25, held_split=0.8 * VDD)
    with pytest.raises(DataError, match="unresolved with the wordline closed"):
        margin_file(path, "bl")


def test_no_closed_wordline_point_fails(tmp_path):
    path = write_side(tmp_path / "write_bl.txt", "bl", 0.25)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[11:]) + "\n")
    with pytest.raises(DataError, match="no point with the wordline closed"):
        margin_file(path, "bl")


def test_file_with_read_bump_gives_trip(tmp_path):
    path = write_side(tmp_path / "write_bl.txt", "bl", 0.262, bump=0.2)
    assert margin_file(path, "bl") == pytest.approx(0.262, abs=5e-4)


def test_never_flipping_fails():
    _, bitline, _, _ = sweep(0.25)
    near = np.full_like(bitline, VDD)
    far = np.zeros_like(bitline)
    with pytest.raises(DataError, match="never flips"):
        flip_point(bitline, near, far, VDD)


# ------------------------------------------------------------------------------
# Sweep files, both sides
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("trip_bl, trip_blb", [(0.210, 0.305), (0.305, 0.210)])
def test_smaller_side_is_reported(tmp_path, capsys, trip_bl, trip_blb):
    write_side(tmp_path / "write_bl.txt", "bl", trip_bl)
    write_side(tmp_path / "write_blb.txt", "blb", trip_blb)
    assert main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["write_bl_mv"]) == pytest.approx(1000 * trip_bl, abs=0.5)
    assert float(figures["write_blb_mv"]) == pytest.approx(1000 * trip_blb, abs=0.5)
    assert float(figures["write_margin_mv"]) == pytest.approx(210.0, abs=0.5)


def test_file_starting_flipped_fails(tmp_path, capsys):
    write_side(tmp_path / "write_bl.txt", "bl", 0.25)
    write_side(tmp_path / "write_blb.txt", "blb", 0.25, flipped=True)
    assert main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "starts flipped" in captured.err


def test_truncated_file_fails(tmp_path):
    # Cut before the flip, and then after it but short of ground.
    for rows in (830, 1830):
        path = write_side(tmp_path / "write_bl.txt", "bl", 0.25, rows=rows)
        with pytest.raises(DataError):
            margin_file(path, "bl")


def test_file_cut_mid_line_fails(tmp_path):
    path = write_side(tmp_path / "write_bl.txt", "bl", 0.25)
    text = path.read_text()
    path.write_text(text[:-20])
    with pytest.raises(DataError, match="truncated"):
        margin_file(path, "bl")


def test_swapped_columns_fail(tmp_path):
    path = write_side(tmp_path / "write_bl.txt", "bl", 0.25)
    with pytest.raises(DataError, match="columns"):
        margin_file(path, "blb")


def test_garbled_file_fails():
    with pytest.raises(DataError, match="not numeric"):
        margin_file(CASES / "write_garbled.txt", "bl")


def test_missing_file_exits_nonzero(tmp_path, capsys):
    write_side(tmp_path / "write_bl.txt", "bl", 0.25)
    assert main([str(tmp_path)]) == 1
    assert "write_blb.txt: no such file" in capsys.readouterr().err
