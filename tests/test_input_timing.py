# ==============================================================================
# test_input_timing.py  input setup and hold trials and their deck
# ==============================================================================

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import input_stand_in
import pytest

from flebit import input_timing, stimulus
from flebit.input_timing import HOLD, KINDS, NODES, PINS, SCHEDULE, SETUP, Edge

NGSPICE = shutil.which("ngspice")


def control_of(text):
    return re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)[1]


def compose(control, name):
    entries = re.search(rf"(?m)^compose {name} values (.*)$", control)[1].split()
    return [float(entry.strip("()")) for entry in entries]


def trial_at(kind, role, level):
    return next(trial for trial in input_timing.trials() if (trial.kind, trial.role, trial.level) == (kind, role, level))


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_every_kind_is_tried_once_each_way_for_setup_and_hold():
    input_timing.check_schedule()
    found = [(trial.kind, trial.role, trial.level) for trial in input_timing.trials()]
    assert len(found) == len(set(found)) == 16
    assert len(SCHEDULE) == 13 and not SCHEDULE[0].trials


def test_control_inputs_stand_alone_and_data_trials_write():
    for edge in SCHEDULE:
        kinds = {kind for kind, _role in edge.trials}
        assert kinds <= {"a", "d"} or kinds in ({"ce"}, {"we"})
        if "d" in kinds:
            assert edge.write()


def test_expected_levels():
    levels = input_timing.expected()
    # CE setup rise writes D into the cleared data register
    before, after, read = levels[1]
    assert before["d_r0"] == 0 and after["d_r0"] == 1 and after["wen_col"] == 1 and not read
    # CE setup fall leaves an idle edge that keeps it
    before, after, read = levels[2]
    assert SCHEDULE[2].d == 0 and before["d_r0"] == after["d_r0"] == 1
    assert after["pre_b"] == after["wl_en"] == after["wen_col"] == 0 and not read
    # WE setup fall is a read
    before, after, read = levels[5]
    assert read and after["pre_b"] == 1 and after["wen_col"] == 0 and before["d_r7"] == after["d_r7"] == 0
    # address setup rise and fall
    assert [levels[7][0]["a_r3"], levels[7][1]["a_r3"], levels[8][1]["a_r3"]] == [0, 1, 0]


def test_changes_sit_at_the_relaxed_end_of_their_edges():
    times = input_timing.edge_times()
    half = stimulus.EDGE_NS / 2
    changes = input_timing.changes()
    for number, trial in enumerate(input_timing.trials()):
        change = next(change for change in changes if change.trial == number)
        clock = times[trial.edge] + half
        centre = change.start + half
        if trial.role == SETUP:
            assert centre == pytest.approx(clock - input_timing.RELAXED_NS)
        else:
            assert centre == pytest.approx(clock + input_timing.RELAXED_NS)
        assert change.kind == trial.kind and change.level == trial.level
    # CE's hold fall trial at edge 3 comes after its relaxed rise into the edge
    rise, fall = [change for change in changes if change.kind == "ce" and times[2] < change.start < times[4]][:2]
    assert (rise.level, rise.trial, fall.level) == (1, -1, 0)
    assert fall.trial == input_timing.trials().index(trial_at("ce", HOLD, 0))


def test_hold_trial_on_the_last_edge_gets_its_change():
    last = len(SCHEDULE) - 1
    change = next(change for change in input_timing.changes() if change.start > input_timing.edge_times()[last])
    assert SCHEDULE[last].role(change.kind) == HOLD
    assert change.level == 1 - SCHEDULE[last].level(change.kind)
    assert input_timing.stop_ns() > change.start + 1


# ------------------------------------------------------------------------------
# Bad schedules
# ------------------------------------------------------------------------------

def replaced(index, **fields):
    schedule = list(SCHEDULE)
    schedule[index] = dataclasses.replace(schedule[index], **fields)
    return tuple(schedule)


@pytest.mark.parametrize("schedule, message", [
    (replaced(0, trials=(("a", SETUP),)), "first edge"),
    (replaced(7, trials=(("a", SETUP), ("ce", SETUP))), "stand alone"),
    (replaced(7, trials=(("a", SETUP), ("a", HOLD))), "one trial"),
    (replaced(7, trials=(("a", 3),)), "setup or a hold"),
    (replaced(6, we=0, trials=()), "needs a write"),
    (replaced(9, trials=(("a", SETUP), ("d", HOLD))), "setup"),
    (SCHEDULE[:-1], "every kind"),
    (replaced(5, d=0), "differ from the data register"),
])
def test_bad_schedule_is_refused(schedule, message):
    with pytest.raises(ValueError, match=message):
        input_timing.check_schedule(schedule)


def test_level_out_of_range_is_refused():
    with pytest.raises(ValueError, match="0 or 1"):
        input_timing.check_schedule(replaced(3, a=2))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_tables_have_one_entry_for_each_edge_node_trial_and_pin():
    control = control_of(input_timing.deck_text())
    edges, trials = len(SCHEDULE), len(input_timing.trials())
    for name in ("node_before", "node_after", "node_slot"):
        assert len(compose(control, name)) == edges * len(NODES)
    for name in ("trial_kind", "trial_role", "trial_edge", "trial_level", "trial_slot", "trial_change"):
        assert len(compose(control, name)) == trials
    assert compose(control, "edge_time") == input_timing.edge_times()
    assert len(compose(control, "pin_kind")) == sum(len(PINS[kind]) for kind in KINDS) == 22
    slots = compose(control, "node_slot")
    assert slots[7 * len(NODES) + NODES.index("a_r1")] == input_timing.SLOT_A
    assert slots[7 * len(NODES) + NODES.index("d_r9")] == input_timing.SLOT_D
    assert slots[1 * len(NODES) + NODES.index("d_r9")] == input_timing.SLOT_SHARED


def test_reference_waves_in_the_deck_match_the_changes():
    text = input_timing.deck_text().replace("\n+ ", " ")
    for kind in KINDS:
        wave = re.search(rf"(?m)^V{kind}_source {kind}_source 0 pwl\((.*)\)$", text)[1].split()
        starts = [float(value.rstrip("n")) for value in wave[2::4]]
        assert starts == pytest.approx([change.start for change in input_timing.changes() if change.kind == kind])
        assert len(re.findall(rf"(?m)^R\w+ {kind}_source \w+ {stimulus.INPUT_OHMS}$", text)) == len(PINS[kind])


def test_deck_simulates_the_controller_with_its_loads_and_loops():
    text = input_timing.deck_text()
    assert re.findall(r"(?m)^\.include (\S+)$", text) == input_timing.NETLISTS
    assert "flebit_array" not in text and ".ic " not in text
    columns = r"(?m)^xcol(\d+) sense_bl sense_blb d_r\1 wen_col sae rst_n q\1 vdd_write vdd_sense 0 flebit_column$"
    assert len(re.findall(columns, text)) == stimulus.BITS
    assert "flebit_sense_amp" not in text and "flebit_write_driver" not in text
    control = control_of(text)
    assert control.count("tran ") == 1 and "while run < 2" in control
    assert "foreach name $nodes" in control and "foreach name $pins" in control
    assert not re.search(r"v\((a_r|d_r|d)\d+\)", control)
    assert "print setup_failures hold_failures" in control
    assert f" 0 {input_timing.MAX_STEP_NS:g}n uic" in control


def test_committed_deck_is_current():
    deck = Path(__file__).resolve().parents[1] / "benches" / "input_timing.sp"
    assert deck.read_text() == input_timing.deck_text()


def test_reset_is_released_well_ahead_of_the_first_edge():
    assert input_timing.RESET_RECOVERY_NS >= stimulus.SETUP_NS
    text = input_timing.deck_text()
    reset = re.search(r"(?m)^Vrst_n rst_n_source 0 pwl\(0 0 (\S+)n 0 ", text)[1]
    clock = re.search(r"(?m)^Vclk clk_source 0 pwl\(0 0 (\S+)n 0 ", text)[1]
    assert float(clock) - float(reset) >= stimulus.SETUP_NS


# ------------------------------------------------------------------------------
# Trials on a stand-in controller
# ------------------------------------------------------------------------------

# Delays of a stand-in (ns) whose every input passes with margin
GOOD = dict(address_ns=0.25, data_clock_ns=0.1, write_ns=0.3, hold_ns=0.05)


def run_trials(tmp_path, text=None, **delays):
    assert NGSPICE, "ngspice is not installed, so the trials cannot be run"
    deck = input_stand_in.deck(text or input_timing.deck_text(), input_timing.MAX_STEP_NS, "  if run > 0\n",
                               **{**GOOD, **delays})
    (tmp_path / "stand_in.sp").write_text(deck)
    done = subprocess.run([NGSPICE, "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    failed = {int(number) for number, flag in
              re.findall(r"(?m)^input_timing: trial (\d+) at edge \d+, .* failed (\d)$", done.stdout) if flag == "1"}
    return done, figures, failed


def numbers(*wanted):
    return {input_timing.trials().index(trial_at(*key)) for key in wanted}


def test_trials_pass_at_the_limits_with_the_pins_placed_inside(tmp_path):
    # The stand-in's WE needs 0.3 ns and two gates of setup, and its data
    # register 0.1 ns and a gate of hold: both pass at the limits and would
    # fail at half of them.
    done, figures, failed = run_trials(tmp_path, write_ns=0.55, data_clock_ns=0.4)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    assert figures["setup_failures"] == 0 and figures["hold_failures"] == 0 and not failed
    for kind in KINDS:
        assert figures[f"{kind}_setup_ns"] == pytest.approx(0.7 - input_timing.AIM_INSIDE_NS, abs=0.002)
        assert figures[f"{kind}_hold_ns"] == pytest.approx(0.5 - input_timing.AIM_INSIDE_NS, abs=0.002)


@pytest.mark.parametrize("delays, setup, first", [
    # WE late by 0.8 ns fails both WE setup trials
    (dict(write_ns=0.8), True, {("we", SETUP, 0), ("we", SETUP, 1)}),
    # the data register clocked 0.55 ns late fails both D hold trials
    (dict(data_clock_ns=0.55), False, {("d", HOLD, 0), ("d", HOLD, 1)}),
])
def test_late_inputs_are_counted(tmp_path, delays, setup, first):
    done, figures, failed = run_trials(tmp_path, **delays)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    # A failed trial can leave a register that later edges find wrong, so later
    # trials may fail with it, but none before it.
    assert numbers(*first) <= failed and min(failed) == min(numbers(*first))
    counted, other = ("setup_failures", "hold_failures") if setup else ("hold_failures", "setup_failures")
    assert figures[counted] >= 2 and figures[other] == 0
    # each node and SAE counts once
    nodes = [int(count) for count in re.findall(r"(?m)^input_timing: trial .* (\d+) nodes failed", done.stdout)]
    assert len(nodes) == len(input_timing.trials()) and 0 < max(nodes) <= len(NODES) + 1


def test_trial_placed_over_its_limit_is_counted(tmp_path):
    text = input_timing.deck_text()
    aimed = [f"- {0.7 - input_timing.AIM_INSIDE_NS:g}", f"+ {0.5 - input_timing.AIM_INSIDE_NS:g}"]
    assert all(aim in text for aim in aimed)
    text = text.replace(aimed[0], "- 0.71").replace(aimed[1], "+ 0.51")
    done, figures, failed = run_trials(tmp_path, text=text)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    assert figures["setup_failures"] == 8 and figures["hold_failures"] == 8
    assert figures["setup_ns"] == pytest.approx(0.71, abs=0.002)


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r"(?m)^Rd5 .*\n", "", text),
    lambda text: text.replace("Rd5 d_source d5", "Rd5 a_source d5"),
    lambda text: text.replace("Rwe we_source we", "Rwe ce_source we"),
])
def test_missing_or_garbled_input_fails(tmp_path, change):
    text = change(input_timing.deck_text())
    assert text != input_timing.deck_text()
    done, figures, _failed = run_trials(tmp_path, text=text)
    failures = figures.get("setup_failures", 0) + figures.get("hold_failures", 0)
    assert done.returncode != 0 or "Error" in done.stdout or failures > 0
    assert "setup_failures" not in figures or failures > 0
