# ==============================================================================
# test_pattern.py  pattern sequence, error count and cell state check
# ==============================================================================

import re

import numpy
import pytest

from flebit import bitline, energy, leakage, pattern, stimulus
from flebit.stimulus import Access


def read_back_table(accesses, corrupt=(), vdd=1.2, step_ns=0.1):
    """A Q table in which every read returns the written data, but for the (cycle, bit) in corrupt."""
    stop = stimulus.stop_ns(accesses)
    time = numpy.arange(0.0, stop, step_ns) * 1e-9
    table = {"time": time, "v(vdd)": numpy.full_like(time, vdd), "v(clk)": numpy.zeros_like(time)}
    levels = numpy.zeros((stimulus.BITS, time.size))
    for cycle, _address, data in stimulus.expected_reads(accesses):
        start = (stimulus.edge_ns(cycle) + 6.0) * 1e-9
        for bit in range(stimulus.BITS):
            value = data >> bit & 1
            if (cycle, bit) in corrupt:
                value ^= 1
            levels[bit, time >= start] = value * vdd
    for bit in range(stimulus.BITS):
        table[f"v(q{bit})"] = levels[bit]
    return table


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def test_sequence_writes_and_reads_every_word_three_times():
    accesses = pattern.sequence()
    assert len(accesses) == 96
    assert sum(access.kind == "write" for access in accesses) == 48
    reads = stimulus.expected_reads(accesses)
    assert len(reads) == 48
    assert {address for _cycle, address, _data in reads} == set(range(16))


def test_patterns_known_words():
    assert pattern.checkerboard(0) == 0xAAAA
    assert pattern.checkerboard(1) == 0x5555
    assert pattern.inverse_checkerboard(0) == 0x5555
    assert pattern.address_in_data(0x3) == 0xC3C3
    assert pattern.address_in_data(0xA) == 0x5A5A


def test_read_before_write_is_refused():
    with pytest.raises(ValueError, match="before any write"):
        stimulus.expected_reads([Access("read", 4)])


@pytest.mark.parametrize("bad", [dict(kind="erase"), dict(kind="read", address=16), dict(kind="write", data=1 << 16)])
def test_bad_access_is_refused(bad):
    with pytest.raises(ValueError):
        Access(**bad)


# ------------------------------------------------------------------------------
# Error count
# ------------------------------------------------------------------------------

def test_clean_read_back_counts_zero():
    accesses = pattern.sequence()
    errors, vdd = pattern.count_errors(read_back_table(accesses), accesses)
    assert errors == 0
    assert vdd == pytest.approx(1.2)


def test_flipped_bits_are_counted_one_by_one():
    accesses = pattern.sequence()
    reads = stimulus.expected_reads(accesses)
    corrupt = {(reads[0][0], 0), (reads[5][0], 15), (reads[-1][0], 7)}
    errors, _vdd = pattern.count_errors(read_back_table(accesses, corrupt), accesses)
    assert errors == 3


def test_midrail_output_is_an_error():
    accesses = pattern.sequence()
    table = read_back_table(accesses)
    table["v(q3)"] = numpy.full_like(table["time"], 0.6)
    errors, _vdd = pattern.count_errors(table, accesses)
    assert errors == 48


def test_run_that_stops_early_fails():
    accesses = pattern.sequence()
    table = read_back_table(accesses)
    cut = table["time"] < 300e-9
    with pytest.raises(ValueError, match="stops at"):
        pattern.count_errors({name: values[cut] for name, values in table.items()}, accesses)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_cells(path, q=1.2, qb=0.0, count=256):
    lines = [f"xr{index // 16}c{index % 16} {q} {qb}" for index in range(count)]
    path.write_text("\n".join(lines) + "\n")


def test_resolved_cells_pass(tmp_path):
    write_cells(tmp_path / "cells.txt")
    assert len(stimulus.check_cells(tmp_path / "cells.txt", 1.2)) == 256


def test_metastable_cells_fail(tmp_path):
    write_cells(tmp_path / "cells.txt", q=0.55, qb=0.53)
    with pytest.raises(ValueError, match="unresolved"):
        stimulus.check_cells(tmp_path / "cells.txt", 1.2)


def test_missing_cells_fail(tmp_path):
    write_cells(tmp_path / "cells.txt", count=255)
    with pytest.raises(ValueError, match="255 cells"):
        stimulus.check_cells(tmp_path / "cells.txt", 1.2)


def test_garbled_cells_fail(tmp_path):
    (tmp_path / "cells.txt").write_text("xr0c0 1.2 nope\n")
    with pytest.raises(ValueError, match="not a number"):
        stimulus.check_cells(tmp_path / "cells.txt", 1.2)


def test_count_command_fails_without_files(tmp_path, capsys):
    assert pattern.main(["count", str(tmp_path)]) == 1
    assert "pattern_q.txt" in capsys.readouterr().err


def test_count_command_fails_on_garbled_table(tmp_path):
    (tmp_path / pattern.Q_FILE).write_text("time v(clk)\n0 0\n1e-9 garbage\n")
    write_cells(tmp_path / pattern.CELL_FILE)
    assert pattern.main(["count", str(tmp_path)]) == 1


def test_check_command_needs_supply(tmp_path, monkeypatch):
    write_cells(tmp_path / leakage.CELL_FILE)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert leakage.main(["check", str(tmp_path)]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    assert leakage.main(["check", str(tmp_path)]) == 0


def test_unknown_command_is_refused():
    assert pattern.main(["plot", "x"]) == 2
    assert energy.main([]) == 2


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_bitline_split_sign_follows_data():
    text = bitline.control(bitline.sequence(), len(bitline.long_sequence()))
    assert "compose read_cycles values 4 7" in text
    assert f"compose read_data values {bitline.DATA} {bitline.DATA ^ 0xFFFF}" in text
    assert "let bit = floor(data / 2^column) % 2" in text


def test_pwl_levels_follow_sequence():
    waves = stimulus.input_waveforms([Access("write", 5, 0x0001), Access("read", 5)])
    assert "{vdd}" in waves["D0"] and waves["D1"] == "pwl(0 0)"
    assert waves["A1"] == "pwl(0 0)"
    assert f"{stimulus.edge_ns(0) - stimulus.SETUP_NS:.3f}n" in waves["A0"]


def test_inputs_can_change_after_the_edge_before():
    accesses = [Access("write", 1, 0x0001), Access("read", 0)]
    waves = stimulus.input_waveforms(accesses, change_after_ns=5.0)
    assert waves["A0"] == "pwl(0 0 10.000n 0 10.080n {vdd} 20.000n {vdd} 20.080n 0)"
    assert waves["WE"] == "pwl(0 0 10.000n 0 10.080n {vdd} 20.000n {vdd} 20.080n 0)"
    assert waves["CLK"] == stimulus.input_waveforms(accesses)["CLK"]
    assert waves["RST_N"] == stimulus.input_waveforms(accesses)["RST_N"]


def pwl_corners(text, source):
    line = re.search(rf"(?ms)^V{source} \S+ 0 pwl\((.*?)\)", text)[1].replace("\n+", " ")
    return {word for word in line.split()[::2] if word.endswith("n")}


def test_pattern_inputs_switch_on_falling_clock_edges():
    text = pattern.deck_text()
    clock = pwl_corners(text, "clk")
    falling = {f"{stimulus.edge_ns(cycle) - stimulus.PERIOD_NS / 2 + shift:.3f}n"
               for cycle in range(len(pattern.sequence())) for shift in (0.0, stimulus.EDGE_NS)}
    assert falling <= clock
    for pin in ["ce", "we", "a0", "a3", "d0", "d15"]:
        corners = pwl_corners(text, pin)
        assert corners and corners <= falling, pin
