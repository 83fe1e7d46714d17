# ==============================================================================
# test_sense.py  the two sense amplifier offset decks
# ==============================================================================

import re
from pathlib import Path

import pytest

from flebit import sense

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def control_of(text):
    return re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)[1]


@pytest.mark.parametrize("history, file", [(0, "sense.sp"), (1, "sense_q1.sp")])
def test_committed_decks_are_current(history, file):
    assert (BENCHES / file).read_text() == sense.deck_text(history)


def test_each_deck_runs_one_search_and_prints_its_own_figure():
    plain, after_one = control_of(sense.deck_text(0)), control_of(sense.deck_text(1))
    for control in (plain, after_one):
        assert control.count(f"while step < {sense.LAST_STEP}") == 1
        assert "while history" not in control
        assert "if history" not in control
    assert re.search(r"(?m)^echo \"offset_mv = ", plain) and "offset_q1_mv" not in plain
    assert re.search(r"(?m)^echo \"offset_q1_mv = ", after_one) and "offset_mv =" not in after_one


def test_only_the_plain_search_runs_from_a_single_read():
    plain, after_one = control_of(sense.deck_text(0)), control_of(sense.deck_text(1))
    assert re.findall(r"(?m)^\s*tran .*", plain) == ["  tran 5p 3.9n 0 7.5p", "tran 5p 25.6n"]
    assert re.findall(r"(?m)^\s*tran .*", after_one) == ["  tran 5p 8.9n 0 7.5p"]
    # the search after Q = 1 checks that its first read left Q high
    assert "no Q = 1 history" in after_one and "no Q = 1 history" not in plain


def test_every_step_sets_its_stops_after_reset():
    for history in (0, 1):
        lines = [line.strip() for line in control_of(sense.deck_text(history)).split("\n")]
        reset = lines.index("reset")
        run = next(index for index, line in enumerate(lines) if line.startswith("tran "))
        stops = [line for line in lines[reset:run] if line.startswith("stop ")]
        assert lines[reset + 1] == "delete all" and len(stops) == 2
        assert all(("when time > 5.9e-9" in line) == (history == 1) for line in stops)
        # each stop is the decision that the step then checks: one output low, the other high, Q agreeing
        assert any("v(q) > $high_v" in line and "v(xdut.xsense.set_n) < $low_v" in line for line in stops)
        assert any("v(q) < $low_v" in line and "v(xdut.xsense.clear_n) < $low_v" in line for line in stops)


def test_decks_sense_one_whole_column_with_its_write_driver_idle():
    for history in (0, 1):
        text = sense.deck_text(history)
        assert ".include ../spice/flebit_column.spice" in text
        # BL BLB D WEN_COL SAE RST_N Q VDD_WRITE VDD_SENSE VSS
        instances = re.findall(r"(?m)^Xdut\s+(.*)$", text)
        assert [line.split() for line in instances] == [
            ["bl", "blb", "0", "0", "sae", "rst_n", "q", "vdd", "vdut", "0", "flebit_column"]]
        # every inner probe names the column's sense amplifier, in the dotted form signoff renames
        probes = set(re.findall(r"xdut\.[\w.]+", text))
        assert probes and all(probe.startswith("xdut.xsense.") for probe in probes)


def test_untested_ends_run_only_when_the_bisection_left_them():
    control = control_of(sense.deck_text(0))
    assert f"if step = {sense.BISECTIONS}\n    set trial = $low\n    let expected = 0\n    let skip = low_moved" in control
    assert f"if step = {sense.BISECTIONS + 1}\n    set trial = $high\n    let expected = 1\n    let skip = high_moved" in control


def test_reads_at_100_mv_stay_in_the_plain_deck():
    for name in ("resolve_ns", "q_glitch_mv", "kickback_mv", "energy_fj"):
        assert f'echo "{name} = ' in sense.deck_text(0)
        assert f'echo "{name} = ' not in sense.deck_text(1)


def test_decks_share_the_netlist():
    def netlist(text):
        return text.split("\n", 5)[5].split(".control")[0]
    assert netlist(sense.deck_text(0)) == netlist(sense.deck_text(1))


def test_bad_history_and_command_line_are_refused(tmp_path):
    with pytest.raises(ValueError):
        sense.deck_text(2)
    assert sense.main(["nonsense", str(tmp_path / "x.sp")]) == 2
    assert sense.main(["q1"]) == 2
    assert not (tmp_path / "x.sp").exists()
