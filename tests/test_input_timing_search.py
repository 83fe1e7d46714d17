# ==============================================================================
# test_input_timing_search.py  input setup and hold search and its deck
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import input_stand_in
import pytest

from flebit import input_timing_search, stimulus
from flebit.input_timing_search import HOLD, NODES, SETUP, SOURCES, Search

NGSPICE = shutil.which("ngspice")

# Timing error of the stand-in at the pins (ns)
TOLERANCE_NS = 0.03
GATE_NS = input_stand_in.GATE_NS


def stand_in_deck(**delays):
    """The search deck with every block replaced by a stand-in."""
    return input_stand_in.deck(input_timing_search.deck_text(), input_timing_search.MAX_STEP_NS,
                               "while step < search_runs[search]\n", **delays)


def run_search(tmp_path, **delays):
    assert NGSPICE, "ngspice is not installed, so the search cannot be run"
    (tmp_path / "stand_in.sp").write_text(stand_in_deck(**delays))
    done = subprocess.run([NGSPICE, "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"(?m)^(\w+_ns) = (\S+)$", done.stdout))
    return done, {name: float(value) for name, value in figures.items()}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def reported(edge, window, bisections):
    """The trial that the search reports for an edge: the closest passing one."""
    low, high = window
    closest = input_timing_search.RELAXED_NS
    for _ in range(bisections):
        trial = (low + high) / 2
        if trial >= edge:
            closest = high = trial
        else:
            low = trial
    return closest


def assert_figure(figures, name, edge, window, bisections):
    # Offsets run from the start of the CLK ramp and pin figures from its middle,
    # half an edge later. An edge within the tolerance of a trial may fall on
    # either side of it.
    later = stimulus.EDGE_NS / 2 if name.endswith("setup_ns") else -stimulus.EDGE_NS / 2
    candidates = {reported(edge - later + shift, window, bisections) + later
                  for shift in (-TOLERANCE_NS, TOLERANCE_NS)}
    assert any(abs(figures[name] - candidate) <= TOLERANCE_NS for candidate in candidates), \
        (name, figures[name], edge, sorted(candidates))


@pytest.mark.parametrize("delays, worst_setup, worst_hold", [
    (dict(address_ns=0.25, data_clock_ns=0.3, write_ns=0.4, hold_ns=0.05), "we_setup_ns", "d_hold_ns"),
    # the address setup and the CE hold lie above their windows, so they are
    # reported at the relaxed end
    (dict(address_ns=0.75, data_clock_ns=0.1, write_ns=0.25, hold_ns=0.35), "a_setup_ns", "ce_hold_ns"),
])
def test_stand_in_figures(tmp_path, delays, worst_setup, worst_hold):
    done, figures = run_search(tmp_path, **delays)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    address, data_clock, write, hold = (delays[name] for name in ("address_ns", "data_clock_ns", "write_ns", "hold_ns"))
    setup, hold_window = input_timing_search.SETUP_WINDOW_NS, input_timing_search.HOLD_WINDOW_NS
    bisections = {search.name: search.bisections for search in input_timing_search.searches()}
    both = bisections["address and data"]
    assert bisections["we setup rise"] == bisections["we setup fall"]
    assert bisections["ce hold rise"] == bisections["ce hold fall"]
    assert_figure(figures, "a_setup_ns", address, setup, both)
    assert_figure(figures, "a_hold_ns", -address, hold_window, both)
    assert_figure(figures, "d_setup_ns", -data_clock - GATE_NS, setup, both)
    assert_figure(figures, "d_hold_ns", data_clock + GATE_NS, hold_window, both)
    assert_figure(figures, "we_setup_ns", write + 2 * GATE_NS, setup, bisections["we setup rise"])
    assert_figure(figures, "ce_hold_ns", hold + GATE_NS, hold_window, bisections["ce hold rise"])
    assert figures["setup_ns"] == figures[worst_setup]
    assert figures["hold_ns"] == figures[worst_hold]


def test_input_that_misses_at_the_relaxed_end_stops_the_run(tmp_path):
    done, figures = run_search(tmp_path, address_ns=1.5, data_clock_ns=0.1, write_ns=0.1, hold_ns=0.05)
    assert done.returncode != 0
    assert "fails at the relaxed end" in done.stdout
    assert "setup_ns" not in figures


def search_named(name):
    return next(search for search in input_timing_search.searches() if search.name == name)


def control_of(text):
    return re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)[1]


def compose(control, name):
    return [int(entry) for entry in re.search(rf"(?m)^compose {name} values (.*)$", control)[1].split()]


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def test_every_input_is_tested_both_ways_for_setup_and_hold():
    covered = set()
    for search in input_timing_search.searches():
        for source, kind in search.tests.items():
            first, edge = search.levels[source]
            covered.add((input_timing_search.input_of(source), kind, edge))
    assert covered == {(name, kind, edge) for name in input_timing_search.INPUTS for kind in (SETUP, HOLD) for edge in (0, 1)}


def test_data_groups_cover_every_pin_once():
    pins = [bit for source in SOURCES if source.startswith("d_group") for bit in input_timing_search.data_pins(source)]
    assert sorted(pins) == list(range(stimulus.BITS))
    assert input_timing_search.data_pins("d_group1") == [1, 5, 9, 13]
    assert input_timing_search.pin_of("d_group3") == "d3"


def test_address_and_data_expectations():
    search = search_named("address and data")
    before, after, read = search.expected()
    assert [before[f"a_r{bit}"] for bit in range(4)] == [0, 1, 0, 1]
    assert [after[f"a_r{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert before["d_r1"] == 1 and after["d_r1"] == 0
    assert before["d_r4"] == 0 and after["d_r4"] == 1
    assert after["wen_col"] == 1 and after["pre_b"] == 1 and not read
    assert search.after("a2") == 0 and search.after("a0") == 1
    assert search.owner("a_r2") == "a2"
    assert search.owner("d_r13") == "d_group1"
    assert search.owner("wl_en") is None


def test_idle_edge_keeps_the_data_register():
    before, after, read = search_named("ce setup fall").expected()
    assert after["pre_b"] == 0 and after["wl_en"] == 0 and after["wen_col"] == 0 and not read
    assert all(before[f"d_r{bit}"] == after[f"d_r{bit}"] for bit in range(stimulus.BITS))
    assert any(before[f"d_r{bit}"] for bit in range(stimulus.BITS))


def test_read_edge_senses_and_keeps_the_data_register():
    search = search_named("we hold fall")
    before, after, read = search.expected()
    assert read and after["wen_col"] == 0 and after["pre_b"] == 1
    assert all(before[f"d_r{bit}"] == after[f"d_r{bit}"] for bit in range(stimulus.BITS))
    assert search.after("we") == 1


def test_write_edge_after_idle_loads_the_data_register():
    before, after, read = search_named("ce setup rise").expected()
    assert not any(before[f"d_r{bit}"] for bit in range(stimulus.BITS))
    assert [after[f"d_r{bit}"] for bit in range(4)] == [0, 1, 0, 1]
    assert after["wen_col"] == 1 and not read


# ------------------------------------------------------------------------------
# Bad searches
# ------------------------------------------------------------------------------

def levels():
    return input_timing_search.steady((1, 1), (1, 1))


def test_missing_source_is_refused():
    partial = levels()
    del partial["a3"]
    with pytest.raises(ValueError, match="levels must cover"):
        Search("partial", partial, {"a0": SETUP})


def test_source_that_does_not_change_is_refused():
    with pytest.raises(ValueError, match="does not change"):
        Search("flat", levels(), {"ce": SETUP})


def test_control_input_shares_no_search():
    both = levels()
    both["ce"] = (0, 1)
    with pytest.raises(ValueError, match="only source under test"):
        Search("shared", both, {"ce": SETUP, "a0": HOLD})


@pytest.mark.parametrize("tests", [{}, {"a0": 3}, {"clk": SETUP}])
def test_bad_tests_are_refused(tests):
    with pytest.raises(ValueError):
        Search("bad", levels(), tests)


def test_level_out_of_range_is_refused():
    wrong = levels()
    wrong["we"] = (1, 2)
    with pytest.raises(ValueError, match="two of 0 and 1"):
        Search("wrong", wrong, {"a0": SETUP})


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_tables_have_one_entry_for_each_source_and_node():
    searches = input_timing_search.searches()
    control = control_of(input_timing_search.deck_text())
    for name in ("source_role", "source_first", "source_edge", "source_after"):
        assert len(compose(control, name)) == len(searches) * len(SOURCES)
    for name in ("node_before", "node_after", "node_owner"):
        assert len(compose(control, name)) == len(searches) * len(NODES)
    assert compose(control, "search_sense") == [int(search.expected()[2]) for search in searches]
    assert compose(control, "search_runs") == [search.bisections + 1 for search in searches]
    for name in ("window_low", "window_high"):
        entries = re.search(rf"(?m)^compose {name} values (.*)$", control)[1].split()
        assert len(entries) == len(searches) * len(SOURCES)
        assert all(re.fullmatch(r"\(-[\d.]+\)|[\d.]+", entry) for entry in entries), entries
    owners = compose(control, "node_owner")
    assert owners[NODES.index("a_r2")] == SOURCES.index("a2")
    assert owners[NODES.index("pre_b")] == input_timing_search.SHARED


def test_deck_simulates_the_controller_with_its_loads_and_loops():
    text = input_timing_search.deck_text()
    includes = re.findall(r"(?m)^\.include (\S+)$", text)
    assert includes == input_timing_search.NETLISTS
    assert not any("array" in path or "bitcell" in path for path in includes)
    assert "flebit_array" not in text and ".ic " not in text
    instances = re.findall(r"(?m)^x(\w+?)\d*\s.*?(\w+)$", text.replace("\n+ ", " "), re.IGNORECASE)
    counts = {}
    for _name, cell in instances:
        counts[cell] = counts.get(cell, 0) + 1
    assert counts == {"flebit_ctrl": 1, "flebit_decoder": 1, "flebit_precharge": stimulus.BITS,
                      "flebit_column": stimulus.BITS}
    # every column sits on the fixed split, every precharge cell on its own column's bitlines
    assert len(re.findall(r"(?m)^xcol\d+ sense_bl sense_blb d_r\d+ wen_col sae rst_n q\d+ ", text)) == stimulus.BITS
    assert all(f"Xprecharge{column} bl{column} blb{column} pre_b " in text for column in range(stimulus.BITS))
    control = control_of(text)
    assert f"while search < {len(input_timing_search.searches())}" in control
    assert "while step < search_runs[search]" in control
    assert "foreach name $nodes" in control
    assert not re.search(r"v\((a_r|d_r)\d+\)", control)
    assert "print setup_ns hold_ns" in control


def test_committed_deck_is_current():
    deck = Path(__file__).resolve().parents[1] / "benches" / "input_timing_search.sp"
    assert deck.read_text() == input_timing_search.deck_text()


def test_reset_is_released_well_ahead_of_the_first_edge():
    # the whole-macro decks release RST_N SETUP_NS ahead of the first access edge
    text = input_timing_search.deck_text()
    reset = re.search(r"(?m)^Vrst_n rst_n_source 0 pwl\(0 0 (\S+)n 0 ", text)[1]
    clock = re.search(r"(?m)^Vclk clk_source 0 pwl\(0 0 (\S+)n 0 ", text)[1]
    assert float(clock) - float(reset) >= stimulus.SETUP_NS
