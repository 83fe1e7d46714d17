# ==============================================================================
# test_march.py  March C- sequence, deck and error count
# ==============================================================================

import re
import shutil
from pathlib import Path

import numpy
import pytest

from flebit import march, pattern, stimulus
from flebit.stimulus import BITS, WORDS

CASES = Path(__file__).resolve().parent / "cases"


def write_run(folder, corrupt=(), vdd=1.2, unresolved=None, step_ns=0.5):
    """A run folder whose Q table reads back March C- but for the (read, bit) in corrupt."""
    accesses = march.sequence()
    time = numpy.arange(0.0, stimulus.stop_ns(accesses), step_ns) * 1e-9
    columns = {"time": time, "v(clk)": numpy.zeros_like(time), "v(vdd)": numpy.full_like(time, vdd)}
    levels = numpy.zeros((BITS, time.size))
    for read, (cycle, _address, data) in enumerate(stimulus.expected_reads(accesses)):
        start = (stimulus.edge_ns(cycle) + 6.0) * 1e-9
        for bit in range(BITS):
            value = (data >> bit & 1) ^ ((read, bit) in corrupt)
            levels[bit, time >= start] = value * vdd
    for bit in range(BITS):
        columns[f"v(q{bit})"] = levels[bit]
    rows = numpy.column_stack([columns[name] for name in pattern.Q_COLUMNS])
    with open(folder / march.Q_FILE, "w") as stream:
        stream.write(" ".join(pattern.Q_COLUMNS) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    with open(folder / march.CELL_FILE, "w") as stream:
        for row in range(WORDS):
            for column in range(BITS):
                name = f"xr{row}c{column}"
                q, qb = (vdd / 2, vdd / 2) if name == unresolved else (0.0, vdd)
                stream.write(f"{name} {q} {qb}\n")
    return folder


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def test_sequence_has_ten_operations_a_word():
    accesses = march.sequence()
    assert len(accesses) == 10 * WORDS
    assert sum(access.kind == "read" for access in accesses) == 5 * WORDS
    assert accesses[0] == stimulus.Access("write", 0, march.ZERO)
    assert accesses[WORDS] == stimulus.Access("read", 0)


def test_down_elements_start_at_the_last_word():
    accesses = march.sequence()
    down = 1 * WORDS + 2 * 2 * WORDS
    assert accesses[down] == stimulus.Access("read", WORDS - 1)
    assert accesses[down + 1] == stimulus.Access("write", WORDS - 1, march.ONE)
    assert accesses[down + 2] == stimulus.Access("read", WORDS - 2)


def test_reads_expect_what_march_c_states():
    reads = [data for _cycle, _address, data in stimulus.expected_reads(march.sequence())]
    assert reads == march.expected_values()
    assert reads[:WORDS] == [march.ZERO] * WORDS
    assert reads[WORDS:2 * WORDS] == [march.ONE] * WORDS


def test_cells_start_opposite_to_the_first_write():
    cards = march.initial_states().split("\n")
    assert len(cards) == WORDS
    assert "v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)=0" in cards[0]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_element_table():
    lines = march.element_vectors()
    assert lines[0] == "compose element_down values 0 0 0 1 1 0"
    assert lines[1] == "compose element_first values 0 1 3 5 7 9"
    assert lines[2] == "compose element_length values 1 2 2 2 2 1"


def test_deck_builds_its_waveforms_in_a_loop():
    text = march.deck_text()
    for path in stimulus.NETLISTS:
        assert f".include {path}" in text
    control = re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)[1]
    assert "while element < length(element_down)" in control
    assert f"if cycle ne {10 * WORDS}" in control
    assert control.count("alter @v") == 6
    assert len(re.findall(r"xr\d+c\d+", control)) <= 3


def test_committed_deck_is_current():
    deck = Path(__file__).resolve().parents[1] / "benches" / "march.sp"
    assert deck.read_text() == march.deck_text()


# ------------------------------------------------------------------------------
# Error count
# ------------------------------------------------------------------------------

def test_clean_run_counts_zero(tmp_path, capsys):
    assert march.count(write_run(tmp_path)) == 0
    assert capsys.readouterr().out.strip() == "errors = 0"


def test_flipped_bits_are_counted(tmp_path, capsys):
    corrupt = {(0, 0), (17, 15), (79, 8)}
    assert march.count(write_run(tmp_path, corrupt)) == 0
    assert capsys.readouterr().out.strip() == "errors = 3"


def test_missing_folder_fails(tmp_path, capsys):
    assert march.count(tmp_path / "absent") == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, capsys):
    write_run(tmp_path)
    shutil.copy(CASES / "march_q_garbled.txt", tmp_path / march.Q_FILE)
    assert march.count(tmp_path) == 1
    assert "not numeric" in capsys.readouterr().err


def test_short_table_fails(tmp_path, capsys):
    write_run(tmp_path)
    lines = (tmp_path / march.Q_FILE).read_text().splitlines(keepends=True)
    (tmp_path / march.Q_FILE).write_text("".join(lines[:len(lines) // 2]))
    assert march.count(tmp_path) == 1
    assert "stops at" in capsys.readouterr().err


def test_unresolved_cell_fails(tmp_path, capsys):
    assert march.count(write_run(tmp_path, unresolved="xr7c9")) == 1
    assert "unresolved" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["count"], ["erase", "x"], ["deck", "a", "b"]])
def test_bad_command_line_fails(argv):
    assert march.main(argv) == 2
