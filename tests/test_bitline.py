# ==============================================================================
# test_bitline.py  read path deck: sequence and measurements
# ==============================================================================

import re
import shutil
import subprocess

import pytest

from flebit import bitline, stimulus
from flebit.stimulus import BITS

NGSPICE = shutil.which("ngspice")
VDD = 1.2
LONG = len(bitline.long_sequence())


def control_of(text):
    return re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)[1]


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def test_split_reads_follow_an_opposite_write_of_the_neighbour():
    accesses = bitline.sequence()
    found = bitline.split_reads(accesses, LONG)
    assert [data for _cycle, data in found] == [bitline.DATA, bitline.DATA ^ 0xFFFF]
    for cycle, data in found:
        before = accesses[cycle - 1]
        assert before.kind == "write" and before.address == bitline.NEIGHBOUR
        assert before.data == data ^ 0xFFFF


def test_long_reads_cover_each_kind_of_cycle():
    accesses = bitline.sequence()
    reads = [cycle for cycle, _data in bitline.reads(accesses[:LONG])]
    before = [accesses[cycle - 1] for cycle in reads]
    assert any(access.kind == "read" for access in before)
    assert any(access.kind == "write" and access.address == bitline.ROW for access in before)
    assert any(access.kind == "write" and access.address == bitline.NEIGHBOUR for access in before)
    assert bitline.toggling_read(accesses, LONG) == reads[-1]


def test_short_cycles_are_the_clock_shape_sequence():
    accesses = bitline.sequence()
    assert accesses[LONG:] == bitline.shape_sequence()
    assert accesses[-1].kind == "idle" and accesses[-2].address == bitline.NEIGHBOUR


def test_a_read_without_toggling_outputs_is_refused():
    accesses = bitline.long_sequence() + [stimulus.Access("read", bitline.ROW)]
    with pytest.raises(ValueError, match="does not toggle"):
        bitline.toggling_read(accesses, len(accesses))


def test_edges_switch_to_the_short_clock():
    accesses = bitline.sequence()
    rising = bitline.edges(accesses, LONG)
    assert rising[:LONG] == [stimulus.edge_ns(cycle) for cycle in range(LONG)]
    assert rising[LONG] - rising[LONG - 1] == stimulus.PERIOD_NS
    assert rising[LONG + 1] - rising[LONG] == bitline.SHORT_HIGH_NS + bitline.SHORT_LOW_NS


def test_long_reads_run_at_the_tight_reltol():
    accesses = bitline.sequence()
    spans = bitline.tight_spans(accesses, LONG)
    assert spans == [(24.5, 45.0), (54.5, 65.0), (84.5, 95.0)]
    lines = bitline.run_lines(accesses, LONG, bitline.stop_ns(accesses, LONG))
    assert [line for line in lines if line in ("run", "resume")] == ["run"] + ["resume"] * 6
    tight = lines.index(f"option reltol={bitline.TIGHT_RELTOL}")
    assert lines[tight - 3:tight] == ["stop when time > 24.5n", "run", "delete all"]
    assert lines[-2:] == [f"option reltol={bitline.LOOSE_RELTOL}", "resume"]
    assert f".options method=gear reltol={bitline.LOOSE_RELTOL} klu" in bitline.deck_text()


def test_a_span_up_to_the_end_of_the_run_is_refused():
    accesses = bitline.long_sequence()
    with pytest.raises(ValueError, match="does not end before"):
        bitline.run_lines(accesses, LONG, stimulus.edge_ns(LONG))


def test_deck_prints_every_figure_once():
    text = bitline.deck_text()
    control = control_of(text)
    printed = " ".join(line[len("print "):] for line in control.split("\n") if line.startswith("print "))
    names = printed.split()
    assert sorted(names) == sorted(["split_ns", "restore_mv", "overshoot_mv", "reset_kick_mv", "clock_to_q_ns",
                                    "q_margin_ns", "sense_margin_ns", "shape_errors", "shape_high_ns",
                                    "shape_low_ns"])
    assert control.split("\n").count("run") == 1
    assert control.index("resume") < control.index("let half")
    assert "from={$fall_ns}n to={$following_ns}n" in control
    assert not re.search(r"\b(bl|blb|q|split|residue|peak|kick)\d+\b", control)


# ------------------------------------------------------------------------------
# Measurements on stand-in waveforms
# ------------------------------------------------------------------------------

def pwl(points):
    points = sorted(points)
    return "pwl(" + " ".join(f"{time:.4f}n {value:.4f}" for time, value in points) + ")"


def bump(time, height, width=0.1):
    return [(time - width, VDD), (time, VDD + height), (time + width, VDD)]


def stand_in(split_fall=None, residue=None, overshoot=None, kick=None, decoy=None, clock_to_q=None,
             decided=None, precharge_on=1.6, wrong=None, swapped=None, flat=False):
    """Sources only, with the nodes that the control reads.

    split_fall maps (cycle, column) to the fall time of the read bitline (ns, VDD to 0), residue,
    overshoot and kick map (cycle, column, line) to a dip or bump (V), clock_to_q and decided map a
    column to the time of its Q and latch step after the toggling read's falling edge. decoy maps
    (cycle, column, line) to bumps outside both windows on the line that stays high, and wrong and
    swapped name a (cycle, column) whose Q or whose falling bitline is the wrong one. With flat,
    the latch nodes are those of an extracted column, and the literal probe is renamed as
    signoff renames it.
    """
    split_fall, residue = split_fall or {}, residue or {}
    overshoot, kick, decoy = overshoot or {}, kick or {}, decoy or {}
    clock_to_q, decided = clock_to_q or {}, decided or {}
    accesses = bitline.sequence()
    rising = bitline.edges(accesses, LONG)
    reads = stimulus.expected_reads(accesses)
    toggle = bitline.toggling_read(accesses, LONG)
    fall = rising[toggle] + stimulus.PERIOD_NS / 2

    lines = ["* stand-in read path", f".param vdd={VDD}", "Vdd vdd 0 {vdd}",
             f"Vclk clk 0 {bitline.waves(accesses, LONG)['CLK']}"]

    wordline = [(0.0, 0.0)]
    for cycle, address, _data in reads:
        if cycle < LONG and address == bitline.ROW:
            edge = rising[cycle]
            wordline += [(edge + 1.2, 0.0), (edge + 1.3, VDD), (edge + 5.0, VDD), (edge + 5.1, 0.0)]
    lines.append(f"Vwl wl{bitline.ROW} 0 {pwl(wordline)}")
    lines.append(f"Vpre pre_b 0 {pwl([(0.0, VDD), (fall + precharge_on, VDD), (fall + precharge_on + 0.1, 0.0)])}")

    for column in range(BITS):
        points = {"bl": [(0.0, VDD)], "blb": [(0.0, VDD)]}
        for cycle, address, data in reads:
            if cycle >= LONG or address != bitline.ROW:
                continue
            edge = rising[cycle]
            low = "blb" if data >> column & 1 else "bl"
            if (cycle, column) == swapped:
                low = "bl" if low == "blb" else "blb"
            start = edge + 1.0
            points[low] += [(start, VDD), (start + split_fall.get((cycle, column), 2.4), 0.0),
                            (edge + 5.5, 0.0), (edge + 6.0, VDD)]
            for line in ("bl", "blb"):
                key = (cycle, column, line)
                if key in residue:
                    points[line] += [(edge - 0.3, VDD), (edge, VDD - residue[key]), (edge + 0.3, VDD)]
                if key in overshoot:
                    points[line] += bump(edge + 0.5, overshoot[key])
                if key in kick:
                    points[line] += bump(edge + 7.0, kick[key])
                if key in decoy and line != low:
                    points[line] += bump(edge + 1.6, decoy[key]) + bump(edge + 3.0, decoy[key])
        for line, line_points in points.items():
            lines.append(f"V{line}{column} {line}{column} 0 {pwl(line_points)}")

        level = [(0.0, VDD * (bitline.DATA >> column & 1))]
        step = fall + clock_to_q.get(column, 0.8)
        level += [(step, level[-1][1]), (step + 0.1, VDD * ((bitline.DATA ^ 0xFFFF) >> column & 1))]
        for cycle, _address, data in reads:
            if cycle < LONG:
                continue
            value = data >> column & 1
            if (cycle, column) == wrong:
                value ^= 1
            time = rising[cycle] + bitline.SHORT_HIGH_NS + 0.5
            level += [(time, level[-1][1]), (time + 0.1, VDD * value)]
        lines.append(f"Vq{column} q{column} 0 {pwl(level)}")

        latch = decided.get(column, 0.3)
        set_wave = pwl([(0.0, VDD), (fall + latch, VDD), (fall + latch + 0.1, 0.0)])
        if flat:
            lines += [f".subckt column{column}", f"Vset xsense_set_n 0 {set_wave}", "Vclear xsense_clear_n 0 {vdd}",
                      f".ends column{column}"]
        else:
            lines += [f".subckt latch{column}", f"Vset set_n 0 {set_wave}", "Vclear clear_n 0 {vdd}",
                      f".ends latch{column}", f".subckt column{column}", f"Xsense latch{column}",
                      f".ends column{column}"]
        lines.append(f"Xcol{column} column{column}")

    stop = rising[-1] + 0.5
    setup = bitline.latch_saves()
    if flat:
        setup = setup.replace('"xcol0.xsense.set_n"', '"xcol0.xsense_set_n"', 1)
    lines += [".save " + " ".join(bitline.saves()), f".tran 0.05n {stop:g}n 0 0.02n", ".control",
              setup, bitline.control(accesses, LONG), ".endc", ".end", ""]
    return "\n".join(lines)


def figures_of(tmp_path, text):
    assert NGSPICE, "ngspice is not installed, so the read path measurements cannot be run"
    (tmp_path / "stand_in.sp").write_text(text)
    done = subprocess.run([NGSPICE, "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    if re.search(r"(?im)^\s*error|failed|^warning", output):
        raise RuntimeError(output)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)$", done.stdout)}


def split_of(fall_ns):
    """Split time from the clock's 50 % crossing, for a bitline falling from VDD at 1 ns over fall_ns."""
    return 1.0 + fall_ns * 0.1 / VDD - stimulus.EDGE_NS / 2


@pytest.mark.parametrize("worst", [(4, 2), (7, 13)])
def test_slowest_split_is_found_in_either_read(tmp_path, worst):
    figures = figures_of(tmp_path, stand_in(split_fall={worst: 4.0}))
    assert figures["split_ns"] == pytest.approx(split_of(4.0), abs=2e-3)
    assert figures["shape_errors"] == 0


def test_known_figures(tmp_path):
    figures = figures_of(tmp_path, stand_in(
        residue={(4, 5, "bl"): 0.004, (7, 9, "blb"): 0.002},
        overshoot={(2, 3, "blb"): 0.030, (7, 11, "bl"): 0.020},
        kick={(1, 6, "bl"): 0.045, (4, 0, "blb"): 0.010},
        clock_to_q={4: 1.10, 12: 0.90}, decided={8: 0.55, 1: 0.40}))
    assert figures["split_ns"] == pytest.approx(split_of(2.4), abs=2e-3)
    assert figures["restore_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(30.0, abs=0.05)
    assert figures["reset_kick_mv"] == pytest.approx(45.0, abs=0.05)
    # Q and the latch step over 0.1 ns from the times given, the clock over 0.08 ns.
    assert figures["clock_to_q_ns"] == pytest.approx(1.10 + 0.05 - 0.04, abs=2e-3)
    assert figures["q_margin_ns"] == pytest.approx(1.6 - 1.10, abs=2e-3)
    assert figures["sense_margin_ns"] == pytest.approx(1.6 - 0.55, abs=2e-3)
    assert figures["shape_errors"] == 0
    assert figures["shape_high_ns"] == pytest.approx(bitline.SHORT_HIGH_NS, abs=1e-3)
    assert figures["shape_low_ns"] == pytest.approx(bitline.SHORT_LOW_NS, abs=1e-3)


def test_worst_excursions_in_both_orders(tmp_path):
    figures = figures_of(tmp_path, stand_in(overshoot={(1, 1, "bl"): 0.050, (7, 14, "blb"): 0.025},
                                            kick={(2, 15, "blb"): 0.060, (4, 2, "bl"): 0.015}))
    assert figures["overshoot_mv"] == pytest.approx(50.0, abs=0.05)
    assert figures["reset_kick_mv"] == pytest.approx(60.0, abs=0.05)
    figures = figures_of(tmp_path, stand_in(overshoot={(1, 1, "bl"): 0.025, (7, 14, "blb"): 0.050},
                                            kick={(2, 15, "blb"): 0.015, (4, 2, "bl"): 0.060}))
    assert figures["overshoot_mv"] == pytest.approx(50.0, abs=0.05)
    assert figures["reset_kick_mv"] == pytest.approx(60.0, abs=0.05)


def test_bumps_outside_the_windows_are_not_counted(tmp_path):
    # just after the wordline's rise and mid-cycle, on the bitline that stays high
    figures = figures_of(tmp_path, stand_in(decoy={(2, 4, "blb"): 0.3, (7, 9, "blb"): 0.3},
                                            overshoot={(4, 0, "bl"): 0.010}, kick={(4, 0, "bl"): 0.012}))
    assert figures["overshoot_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["reset_kick_mv"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("order", [(3, 14), (14, 3)])
def test_slowest_output_and_latch_in_both_orders(tmp_path, order):
    slow, fast = order
    figures = figures_of(tmp_path, stand_in(clock_to_q={slow: 1.3, fast: 1.0}, decided={fast: 0.7, slow: 0.4}))
    assert figures["clock_to_q_ns"] == pytest.approx(1.3 + 0.01, abs=2e-3)
    assert figures["sense_margin_ns"] == pytest.approx(1.6 - 0.7, abs=2e-3)


def test_latch_of_an_extracted_column_is_read(tmp_path):
    figures = figures_of(tmp_path, stand_in(decided={5: 0.8}, flat=True))
    assert figures["sense_margin_ns"] == pytest.approx(1.6 - 0.8, abs=2e-3)


def test_latch_probe_of_neither_form_stops_the_run(tmp_path):
    assert NGSPICE, "ngspice is not installed, so the read path measurements cannot be run"
    text = stand_in().replace('"xcol0.xsense.set_n"', '"xcol0.xsense.set"', 1)
    (tmp_path / "stand_in.sp").write_text(text)
    done = subprocess.run([NGSPICE, "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "column probe xcol0.xsense.set is neither the dotted nor the flat node name" in done.stdout
    assert "sense_margin_ns" not in done.stdout


def test_one_wrong_bit_at_the_short_clock_is_counted(tmp_path):
    cycle = [read[0] for read in stimulus.expected_reads(bitline.sequence()) if read[0] >= LONG][1]
    figures = figures_of(tmp_path, stand_in(wrong=(cycle, 7)))
    assert figures["shape_errors"] == 1


def test_a_bitline_falling_on_the_wrong_side_fails(tmp_path):
    with pytest.raises(RuntimeError, match="split7c6"):
        figures_of(tmp_path, stand_in(swapped=(7, 6)))
