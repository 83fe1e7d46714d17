# ==============================================================================
# test_reset.py  Icarus reset test driver and summary parser
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from flebit import reset
from flebit.reset import ResetError

CASES = Path(__file__).parent / "cases"
ICARUS = shutil.which("iverilog") and shutil.which("vvp")

GOOD = """reset: SAE is x at 1.00 ns (reset 0)
reset.checks = 446
reset.wrong_values = 1
reset.unknown_outputs = 3
"""


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def test_summary_known_answer():
    assert reset.parse_summary(GOOD) == {"checks": 446, "wrong_values": 1, "unknown_outputs": 3}


def test_missing_summary_line_fails():
    text = GOOD.replace("reset.unknown_outputs = 3\n", "")
    with pytest.raises(ResetError, match="no summary line for reset.unknown_outputs"):
        reset.parse_summary(text)


@pytest.mark.parametrize("line", ["reset.unknown_outputs = x", "reset.unknown_outputs = -1",
                                  "reset.unknown_outputs = 2.5", "reset.unknown_outputs ="])
def test_garbled_summary_fails(line):
    with pytest.raises(ResetError, match="not a whole number"):
        reset.parse_summary(GOOD.replace("reset.unknown_outputs = 3", line))


def test_repeated_summary_fails():
    with pytest.raises(ResetError, match="printed twice"):
        reset.parse_summary(GOOD + "reset.unknown_outputs = 0\n")


def test_unknown_summary_name_fails():
    with pytest.raises(ResetError, match="unknown summary line"):
        reset.parse_summary(GOOD + "reset.unknwon_outputs = 0\n")


def test_bench_without_checks_fails():
    with pytest.raises(ResetError, match="no output checks"):
        reset.parse_summary(GOOD.replace("checks = 446", "checks = 0"))


@pytest.mark.parametrize("first, second", [(5, 2), (2, 5)])
def test_worst_design_is_taken_in_both_orders(first, second):
    results = {"rtl": {"unknown_outputs": first, "wrong_values": second},
               "netlist": {"unknown_outputs": second, "wrong_values": first}}
    assert reset.worst(results) == {"unknown_outputs": 5, "wrong_values": 5}


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ResetError, match="no such kit model"):
        reset.kit_models(str(tmp_path / "nokit"))


# ------------------------------------------------------------------------------
# Bench in Icarus
# ------------------------------------------------------------------------------

def test_stand_in_with_two_unknown_outputs(tmp_path):
    assert ICARUS, "Icarus is not installed, so the reset bench cannot be run"
    figures = reset.run_design("stand_in", CASES / "reset_ctrl_two_unknown.sv", reset.kit_models(), tmp_path)
    assert figures["unknown_outputs"] == 2
    log = (tmp_path / "reset_stand_in.log").read_text()
    assert "SAE is x" in log and "D_R[3] is z" in log


def test_compile_error_fails(tmp_path):
    assert ICARUS, "Icarus is not installed, so the reset bench cannot be run"
    broken = tmp_path / "broken.sv"
    broken.write_text("module flebit_ctrl (input logic CLK\nendmodule\n")
    with pytest.raises(ResetError, match="iverilog failed"):
        reset.run_design("broken", broken, reset.kit_models(), tmp_path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(ResetError, match="no such file"):
        reset.run_design("none", tmp_path / "none.sv", [], tmp_path)
