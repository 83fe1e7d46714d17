# ==============================================================================
# test_butterfly.py  Butterfly extraction against analytic inverters
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from flebit import DataError
from flebit.butterfly import COLUMNS, lobe_squares, main, margin_file

CASES = Path(__file__).parent / "cases"
SWEEP = np.linspace(0.0, 1.0, 1001)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def inverter(x, threshold, gain, vdd=1.0):
    """Piecewise-linear inverter through (threshold, vdd / 2) with slope -gain."""
    return vdd * np.clip(0.5 - gain * (x / vdd - threshold), 0.0, 1.0)


def write_sweep(path, left_out, right_out, vdd=1.0, rows=None):
    swept = SWEEP * vdd
    table = np.column_stack([swept, swept, left_out, swept, right_out, np.full_like(swept, vdd)])
    if rows is not None:
        table = table[:rows]
    lines = [" ".join(f"{name:<14}" for name in COLUMNS)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Analytic curves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, side", [(2.0, 0.25), (5.0, 0.40), (1000.0, 0.4995)])
def test_symmetric_pwl_inverters(gain, side):
    # Two identical inverters of gain g leave a square of side vdd (1/2 - 1/2g) in each lobe.
    curve = inverter(SWEEP, 0.5, gain)
    q_high, q_low = lobe_squares(SWEEP, curve, SWEEP, curve)
    assert q_high == pytest.approx(side, abs=1e-3)
    assert q_low == pytest.approx(side, abs=1e-3)


def test_scales_with_supply():
    vdd = 1.2
    curve = inverter(SWEEP * vdd, 0.5, 5.0, vdd)
    q_high, q_low = lobe_squares(SWEEP * vdd, curve, SWEEP * vdd, curve)
    assert q_high == pytest.approx(0.48, abs=1e-3)
    assert q_low == pytest.approx(0.48, abs=1e-3)


@pytest.mark.parametrize("left, right, expected", [
    (0.45, 0.55, (0.35, 0.45)),
    (0.55, 0.45, (0.45, 0.35)),
])
def test_unequal_lobes(left, right, expected):
    # With thresholds t and 1 - t the lobes are t - 1/2g and 1 - t - 1/2g.
    lobes = lobe_squares(SWEEP, inverter(SWEEP, left, 5.0), SWEEP, inverter(SWEEP, right, 5.0))
    assert lobes == pytest.approx(expected, abs=1e-3)


def test_step_inverters_unequal_lobes():
    lobes = lobe_squares(SWEEP, inverter(SWEEP, 0.4, 1000.0), SWEEP, inverter(SWEEP, 0.6, 1000.0))
    assert lobes == pytest.approx((0.4, 0.6), abs=2e-3)


def test_monostable_pair_has_no_margin():
    curve = inverter(SWEEP, 0.5, 0.8)
    assert lobe_squares(SWEEP, curve, SWEEP, curve) == (0.0, 0.0)


def test_collapsed_lobe_has_no_margin():
    # A left half cell that never pulls Q above 0.3 leaves only the Q-low state.
    weak = np.minimum(inverter(SWEEP, 0.5, 5.0), 0.3)
    q_high, q_low = lobe_squares(SWEEP, weak, SWEEP, inverter(SWEEP, 0.5, 5.0))
    assert min(q_high, q_low) == 0.0


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("left, right", [(0.45, 0.55), (0.55, 0.45)])
def test_file_reports_smaller_lobe(tmp_path, left, right):
    path = write_sweep(tmp_path / "snm_read.txt", inverter(SWEEP, left, 5.0), inverter(SWEEP, right, 5.0))
    assert margin_file(path) == pytest.approx(0.35, abs=1e-3)


def test_command_line_prints_both_figures(tmp_path, capsys):
    write_sweep(tmp_path / "snm_read.txt", inverter(SWEEP, 0.45, 5.0), inverter(SWEEP, 0.55, 5.0))
    write_sweep(tmp_path / "snm_hold.txt", inverter(SWEEP, 0.5, 5.0), inverter(SWEEP, 0.5, 5.0))
    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["read_snm_mv = 350.0", "hold_snm_mv = 400.0"]


def test_truncated_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "snm_read.txt", inverter(SWEEP, 0.5, 5.0), inverter(SWEEP, 0.5, 5.0), rows=600)
    with pytest.raises(DataError, match="truncated"):
        margin_file(path)


def test_file_cut_mid_line_fails(tmp_path):
    path = write_sweep(tmp_path / "snm_read.txt", inverter(SWEEP, 0.5, 5.0), inverter(SWEEP, 0.5, 5.0))
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(DataError, match="truncated"):
        margin_file(path)


def test_unresolved_half_cell_fails(tmp_path):
    path = write_sweep(tmp_path / "snm_read.txt", inverter(SWEEP, 0.5, 5.0) * 0.8, inverter(SWEEP, 0.5, 5.0))
    with pytest.raises(DataError, match="unresolved"):
        margin_file(path)


def test_garbled_file_fails():
    with pytest.raises(DataError, match="not numeric"):
        margin_file(CASES / "snm_garbled.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "snm_read.txt"
    path.write_text("")
    with pytest.raises(DataError, match="empty"):
        margin_file(path)


def test_missing_file_exits_nonzero(tmp_path, capsys):
    write_sweep(tmp_path / "snm_read.txt", inverter(SWEEP, 0.5, 5.0), inverter(SWEEP, 0.5, 5.0))
    assert main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "snm_hold.txt: no such file" in captured.err
