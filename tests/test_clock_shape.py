# ==============================================================================
# test_clock_shape.py  clock sweep deck and its read checks
# ==============================================================================

import re
import shutil
import subprocess

import pytest

from flebit import clock_shape, stimulus
from flebit.stimulus import BITS

NGSPICE = shutil.which("ngspice")


def control_of(text):
    return re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)[1]


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def test_sweep_shortens_each_phase_with_the_other_at_5_ns():
    control = control_of(clock_shape.sweep_text())
    assert "alterparam clock_high = $value_ns" in control and "alterparam clock_low = 5" in control
    assert "alterparam clock_low = $value_ns" in control and "alterparam clock_high = 5" in control
    assert list(clock_shape.SWEEP_NS) == sorted(clock_shape.SWEEP_NS, reverse=True)
    assert "print min_high_ns min_low_ns" in control


def test_only_the_sweep_is_written():
    assert clock_shape.main(["deck", "x.sp"]) == 2


def test_edges_follow_the_parameters():
    assert clock_shape.rise(0) == "{(5+1*(clock_high+clock_low))*1e-9}"
    assert clock_shape.rise(2, -2.0) == "{(5+3*(clock_high+clock_low)-2)*1e-9}"
    assert clock_shape.fall(0) == "{(5+1*(clock_high+clock_low)+clock_high)*1e-9}"


def test_no_column_is_typed_out():
    control = control_of(clock_shape.sweep_text())
    assert not re.search(r"\bq\d+\b", control)


# ------------------------------------------------------------------------------
# Read checks in ngspice
# ------------------------------------------------------------------------------

def stand_in_deck(high_ns, low_ns, flipped=None):
    """Clock and Q sources only, with Q taking each read's data after its falling edge."""
    accesses = clock_shape.sequence()
    reads = stimulus.expected_reads(accesses)
    waves = clock_shape.waves(accesses)
    lines = ["* stand-in outputs", f".param vdd=1.2 clock_high={high_ns:g} clock_low={low_ns:g}",
             "Vdd vdd 0 {vdd}", f"Vclk clk 0 {waves['CLK']}"]
    for bit in range(BITS):
        points = [("0", 0)]
        for cycle, _address, data in reads:
            level = data >> bit & 1
            if (cycle, bit) == flipped:
                level ^= 1
            points.append((clock_shape.fall(cycle), level))
        lines.append(f"Vq{bit} q{bit} 0 {clock_shape.step_pwl(points)}")
    stop = stimulus.FIRST_EDGE_NS + (len(accesses) + stimulus.RESET_CYCLES) * clock_shape.LONGEST_PERIOD_NS
    lines += [f".tran 0.05n {stop:g}n", ".control", "run", *clock_shape.checks(accesses), "print errors",
              ".endc", ".end", ""]
    return "\n".join(lines)


def errors_of(tmp_path, text):
    assert NGSPICE, "ngspice is not installed, so the read checks cannot be run"
    (tmp_path / "stand_in.sp").write_text(text)
    done = subprocess.run([NGSPICE, "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Error" not in done.stdout + done.stderr, done.stdout + done.stderr
    return float(re.search(r"(?m)^errors\s*=\s*(\S+)", done.stdout)[1])


@pytest.mark.parametrize("high_ns, low_ns", [(4.0, 4.0), (2.0, 5.0), (5.0, 1.5)])
def test_right_outputs_give_no_error(tmp_path, high_ns, low_ns):
    assert errors_of(tmp_path, stand_in_deck(high_ns, low_ns)) == 0


def test_one_wrong_bit_is_counted(tmp_path):
    cycle = stimulus.expected_reads(clock_shape.sequence())[1][0]
    assert errors_of(tmp_path, stand_in_deck(4.0, 4.0, flipped=(cycle, 7))) == 1
