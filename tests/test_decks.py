# ==============================================================================
# test_decks.py  control loops of the whole-macro decks
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from flebit import bitline, energy, leakage, pattern, stimulus, top
from flebit.stimulus import BITS, WORDS

ROOT = Path(__file__).resolve().parents[1]

DECKS = {"bitline": bitline, "energy": energy, "leakage": leakage, "pattern": pattern}
CELL_DECKS = ("energy", "leakage", "pattern")
NGSPICE = shutil.which("ngspice")


def control_of(text):
    return re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)[1]


def instances(text):
    """(instance, cell) of every subcircuit instance, continuation lines joined."""
    lines = (line.split() for line in text.replace("\n+ ", " ").split("\n"))
    return [(words[0].lower(), words[-1].lower()) for words in lines if words and words[0][0] in "xX"]


# ------------------------------------------------------------------------------
# Top level and columns
# ------------------------------------------------------------------------------

def test_top_level_instantiates_sixteen_columns():
    text = top.subcircuit()
    assert (ROOT / "spice" / "flebit.spice").read_text() == text
    cells = [cell for _name, cell in instances(text)]
    assert cells.count("flebit_column") == BITS
    assert "flebit_sense_amp" not in cells and "flebit_write_driver" not in cells
    lines = text.split("\n")
    for column in range(BITS):
        assert (f"Xcol{column} BL{column} BLB{column} D_R{column} WEN_COL SAE RST_N Q{column} VDD VDD VSS "
                "flebit_column") in lines


def test_columns_draw_from_the_write_and_sense_supplies():
    lines = stimulus.macro_lines()
    for column in range(BITS):
        assert (f"xcol{column} bl{column} blb{column} d_r{column} wen_col sae rst_n q{column} vdd_write vdd_sense 0 "
                "flebit_column") in lines


# The sense offset benches keep the amplifier alone until they move to the column.
BENCHES = sorted(path.name for path in (ROOT / "benches").glob("*.sp") if not path.name.startswith("sense"))


@pytest.mark.parametrize("name", BENCHES)
def test_no_bench_instantiates_a_sense_amplifier_or_write_driver_alone(name):
    cells = [cell for _name, cell in instances((ROOT / "benches" / name).read_text())]
    assert "flebit_sense_amp" not in cells and "flebit_write_driver" not in cells


def test_write_driver_bench_holds_its_sense_amplifier_reset():
    found = [line.split() for line in (ROOT / "benches" / "write_driver.sp").read_text().split("\n")
             if line.endswith(" flebit_column")]
    assert len(found) == 1
    _name, bl, blb, _data, _wen, sae, reset, *_rest = found[0]
    assert (bl, blb, sae, reset) == ("bl", "blb", "0", "0")


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", DECKS)
def test_no_column_is_typed_out(name):
    control = control_of(DECKS[name].deck_text())
    assert not re.search(r"\b(bl|blb|split|residue|peak|kick)\d+", control)
    assert len(re.findall(r"xr\d+c\d+", control)) <= 3


@pytest.mark.parametrize("name", CELL_DECKS)
def test_cells_are_saved_in_a_loop_before_the_run(name):
    text = DECKS[name].deck_text()
    control = control_of(text).split("\n")
    assert not re.search(r"(?m)^\.save .*xr\d+c\d+", text)
    assert control.count("run") == 1
    run = control.index("run")
    assert any(line.strip().startswith("save ") for line in control[:run])
    assert 'set cell_probe = "xarray.xr0c0.q"' in control[:run]
    assert control_of(text).count("xarray.xr0c0.q") == 1


# ------------------------------------------------------------------------------
# Cell loops in ngspice
# ------------------------------------------------------------------------------

def stand_in_deck(flat, control):
    """A stand-in array of resistors whose cells hold a checkerboard, with the given control lines."""
    lines = ["* stand-in array", "Vdd vdd 0 1.2"]
    if flat:
        lines.append(".subckt stand_in high low")
        for row in range(WORDS):
            for column in range(BITS):
                one, zero = ("high", "low") if stimulus.checkerboard(row, column) else ("low", "high")
                lines += [f"Rq{row}_{column} xr{row}c{column}_q {one} 1k",
                          f"Rqb{row}_{column} xr{row}c{column}_qb {zero} 1k"]
        lines += [".ends stand_in", "Xarray vdd 0 stand_in"]
    else:
        lines += [".subckt cell high low", "Rq q high 1k", "Rqb qb low 1k", ".ends cell",
                  ".subckt stand_in high low"]
        for row in range(WORDS):
            for column in range(BITS):
                ports = "high low" if stimulus.checkerboard(row, column) else "low high"
                lines.append(f"Xr{row}c{column} {ports} cell")
        lines += [".ends stand_in", "Xarray vdd 0 stand_in"]
    lines += [".tran 0.1n 1n", ".control", control, ".endc", ".end", ""]
    return "\n".join(lines)


def run_stand_in(tmp_path, flat, probe=None):
    assert NGSPICE, "ngspice is not installed, so the cell loops cannot be run"
    control = "\n".join([stimulus.cell_saves("xarray"), "run", stimulus.cell_state_control("xarray", "cells.txt")])
    if probe:
        control = control.replace('"xarray.xr0c0.q"', f'"{probe}"', 1)
    (tmp_path / "stand_in.sp").write_text(stand_in_deck(flat, control))
    return subprocess.run([NGSPICE, "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("flat, probe", [(False, None), (True, "xarray.xr0c0_q")])
def test_cell_states_are_written_for_both_node_forms(tmp_path, flat, probe):
    done = run_stand_in(tmp_path, flat, probe)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr
    cells = stimulus.check_cells(tmp_path / "cells.txt", 1.2)
    assert list(cells)[:2] == ["xr0c0", "xr0c1"] and list(cells)[-1] == "xr15c15"
    for row in range(WORDS):
        for column in range(BITS):
            q, qb = cells[f"xr{row}c{column}"]
            assert (q > qb) == bool(stimulus.checkerboard(row, column))


def test_unknown_node_form_stops_the_run(tmp_path):
    done = run_stand_in(tmp_path, True, "xarray.xr0c0:q")
    assert done.returncode != 0
    assert "neither the dotted nor the flat" in done.stdout
    assert not (tmp_path / "cells.txt").exists()
