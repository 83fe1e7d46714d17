# ==============================================================================
# input_timing_search.py  setup and hold search deck of the inputs
# ==============================================================================
"""Write the input timing search deck: python3 -m flebit.input_timing_search deck benches/input_timing_search.sp

Each search clocks the controller twice from reset. The first edge sets the
registers to a known state and the second is the edge under test, at which one
or more sources change at a trial offset. Sources that change at the same time
drive different registers, so each keeps its own bisection in the same runs.
The controller and its loads are those of the trial deck (flebit/input_timing.py).
"""

import dataclasses
import sys

from flebit import stimulus
from flebit.input_timing import (FIRST_EDGE_NS, FIRST_HIGH_NS, NETLISTS, PUSH_OUT, RELAXED_NS, RESET_RELEASE_NS,
                                 SAMPLE_AFTER_NS, SENSE_FROM_NS, block_lines)
from flebit.stimulus import BITS

# ------------------------------------------------------------------------------
# Timing of one run (ns)
# ------------------------------------------------------------------------------

# The first edge, RST_N and the judging times are those of the trial deck.
TEST_EDGE_NS = FIRST_EDGE_NS + 2 * FIRST_HIGH_NS
MID_CYCLE_NS = FIRST_EDGE_NS + FIRST_HIGH_NS / 2
STOP_NS = TEST_EDGE_NS + 5.8
MAX_STEP_NS = 0.1

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

STEADY, SETUP, HOLD = 0, 1, 2

# Offset of a source from the edge under test (ns), positive on the relaxed side.
# Each search first runs every source at the relaxed end, RELAXED_NS, then
# bisects a window below it. The figure is that of the closest passing trial,
# so an edge below the window reports the lowest trial and one above the
# highest trial reports the relaxed end.
SETUP_WINDOW_NS = (0.0, 0.8)
HOLD_WINDOW_NS = (-0.1, 0.7)

# One run takes half a minute or more on the whole macro, so the searches are
# kept short. The address and data search judges eight sources in each run and
# takes three bisections (0.1 ns), the CE and WE setup searches take two
# (0.2 ns), and the CE and WE hold searches one, a single trial at 0.3 ns,
# because their edges lie near zero.
ADDRESS_DATA_BISECTIONS = 3
CONTROL_BISECTIONS = {SETUP: 2, HOLD: 1}

# A register or phase output that must change may cross at most PUSH_OUT times
# later than at the relaxed end, so that a slow capture counts as a miss.

INPUTS = ("a", "d", "we", "ce")
GROUPS = 4

# Sources: CE, WE, one for each address bit and one for each group of four data bits
SOURCES = ("ce", "we", "a0", "a1", "a2", "a3") + tuple(f"d_group{group}" for group in range(GROUPS))
NODES = ([f"a_r{bit}" for bit in range(4)] + [f"d_r{bit}" for bit in range(BITS)]
         + ["pre_b", "wl_en", "wen_col"])


# Owner index of a node that counts for every test of its search
SHARED = len(SOURCES)


def data_pins(source):
    """The D pins of a data group: group g drives bits g, g + 4, g + 8 and g + 12."""
    group = int(source.removeprefix("d_group"))
    return [group + GROUPS * step for step in range(BITS // GROUPS)]


def pin_of(source):
    """The pin at which a source's edge is timed."""
    if source.startswith("d_group"):
        return f"d{data_pins(source)[0]}"
    return source


def input_of(source):
    if source.startswith("d_group"):
        return "d"
    if source.startswith("a"):
        return "a"
    return source


@dataclasses.dataclass(frozen=True)
class Search:
    """Levels of every source at the two edges, and the sources under test.

    levels maps each source to (first, edge); tests maps a source under test to
    SETUP or HOLD. A source under hold test returns to its first level after the
    edge under test. bisections counts the trials after the relaxed end.
    """
    name: str
    levels: dict
    tests: dict
    bisections: int = 1

    def __post_init__(self):
        if set(self.levels) != set(SOURCES):
            raise ValueError(f"search {self.name}: levels must cover {', '.join(SOURCES)}")
        for source, pair in self.levels.items():
            if len(pair) != 2 or any(level not in (0, 1) for level in pair):
                raise ValueError(f"search {self.name}: levels of {source} must be two of 0 and 1")
        if not self.tests:
            raise ValueError(f"search {self.name}: no source under test")
        for source, kind in self.tests.items():
            if source not in SOURCES or kind not in (SETUP, HOLD):
                raise ValueError(f"search {self.name}: bad test {source}={kind}")
            first, edge = self.levels[source]
            if first == edge:
                raise ValueError(f"search {self.name}: {source} is under test but does not change at the edge")
        if self.bisections < 1:
            raise ValueError(f"search {self.name}: at least one bisection is needed")
        control = [source for source in ("ce", "we") if source in self.tests]
        if control and len(self.tests) > 1:
            raise ValueError(f"search {self.name}: CE or WE under test must be the only source under test")

    def role(self, source):
        return self.tests.get(source, STEADY)

    def window(self, source):
        """Bisection window of a source under test, or (0, 0) for a steady one."""
        return {SETUP: SETUP_WINDOW_NS, HOLD: HOLD_WINDOW_NS}.get(self.role(source), (0, 0))

    def after(self, source):
        first, edge = self.levels[source]
        return 1 - edge if self.role(source) == HOLD else edge

    def owner(self, node):
        """The source under test that a node belongs to, or None where it counts for every test."""
        if node.startswith("a_r") and f"a{node[3:]}" in self.tests:
            return f"a{node[3:]}"
        if node.startswith("d_r"):
            source = f"d_group{int(node[3:]) % GROUPS}"
            if source in self.tests:
                return source
        return None

    def expected(self):
        """Level of each node before the edge under test and at the sample point, and the sense pulse."""
        def level(source, which):
            return self.levels[source][which]

        def data(which):
            word = 0
            for source in SOURCES:
                if source.startswith("d_group"):
                    for bit in data_pins(source):
                        word |= level(source, which) << bit
            return word

        first_write = level("ce", 0) & level("we", 0)
        edge_write = level("ce", 1) & level("we", 1)
        edge_read = level("ce", 1) & (1 - level("we", 1))
        data_before = data(0) if first_write else 0
        data_after = data(1) if edge_write else data_before

        before, after = {}, {}
        for bit in range(4):
            before[f"a_r{bit}"] = level(f"a{bit}", 0)
            after[f"a_r{bit}"] = level(f"a{bit}", 1)
        for bit in range(BITS):
            before[f"d_r{bit}"] = data_before >> bit & 1
            after[f"d_r{bit}"] = data_after >> bit & 1
        for node in ("pre_b", "wl_en", "wen_col"):
            before[node] = 0
        after["pre_b"] = after["wl_en"] = level("ce", 1)
        after["wen_col"] = edge_write
        return before, after, edge_read


def steady(ce, we, address=(0b0011, 0b1100), data=(0b0101, 0b1010)):
    """Levels with CE and WE as given, address and data groups changing mid-cycle."""
    levels = {"ce": ce, "we": we}
    for bit in range(4):
        levels[f"a{bit}"] = (address[0] >> bit & 1, address[1] >> bit & 1)
    for group in range(GROUPS):
        levels[f"d_group{group}"] = (data[0] >> group & 1, data[1] >> group & 1)
    return levels


def searches():
    # Address and data bits are tested side by side in writes, one direction of
    # each kind on each address bit and data group.
    both = steady((1, 1), (1, 1), address=(0b1010, 0b0101), data=(0b1010, 0b0101))
    address_data = Search("address and data", both,
                          {"a0": SETUP, "a1": SETUP, "a2": HOLD, "a3": HOLD,
                           "d_group0": SETUP, "d_group1": SETUP, "d_group2": HOLD, "d_group3": HOLD},
                          bisections=ADDRESS_DATA_BISECTIONS)
    found = [address_data]
    for source, other in (("ce", "we"), ("we", "ce")):
        for kind, kind_name in ((SETUP, "setup"), (HOLD, "hold")):
            for first, edge, direction in ((0, 1, "rise"), (1, 0, "fall")):
                levels = steady((first, edge), (1, 1)) if source == "ce" else steady((1, 1), (first, edge))
                found.append(Search(f"{source} {kind_name} {direction}", levels, {source: kind},
                                    bisections=CONTROL_BISECTIONS[kind]))
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def compose_number(value):
    """A compose entry. A negative one is bracketed, because compose reads "0 -0.1" as a difference."""
    return f"({value:g})" if value < 0 else f"{value:g}"


def tables(search_list):
    """compose lines holding every search's source levels and node expectations."""
    role, first, edge, after, window_low, window_high = [], [], [], [], [], []
    node_before, node_after, node_owner, sense, runs = [], [], [], [], []
    for search in search_list:
        runs.append(search.bisections + 1)
        for source in SOURCES:
            role.append(search.role(source))
            window_low.append(compose_number(search.window(source)[0]))
            window_high.append(compose_number(search.window(source)[1]))
            first.append(search.levels[source][0])
            edge.append(search.levels[source][1])
            after.append(search.after(source))
        before, expected_after, read = search.expected()
        for node in NODES:
            owner = search.owner(node)
            node_before.append(before[node])
            node_after.append(expected_after[node])
            node_owner.append(SHARED if owner is None else SOURCES.index(owner))
        sense.append(read)
    vectors = {"source_role": role, "source_first": first, "source_edge": edge, "source_after": after,
               "node_before": node_before, "node_after": node_after, "node_owner": node_owner,
               "search_sense": sense, "search_runs": runs, "window_low": window_low, "window_high": window_high,
               "source_input": [INPUTS.index(input_of(source)) for source in SOURCES]}
    return [f"compose {name} values " + " ".join(str(entry) for entry in entries)
            for name, entries in vectors.items()]


def crossing_lines(result, signal, index):
    """Control lines that set result to the VDD/2 crossing of signal between samples index - 1 and index."""
    return [
        f"let fraction = (half - {signal}[{index} - 1]) / ({signal}[{index}] - {signal}[{index} - 1])",
        f"let {result} = time[{index} - 1] + fraction * (time[{index}] - time[{index} - 1])",
    ]


def waveform_lines():
    """Control lines that load every source's PWL for the trial of this run."""
    edge = stimulus.EDGE_NS
    lines = [
        "let source = 0",
        "foreach name $sources",
        "  let at = search * source_count + source",
        "  let role = source_role[at]",
        f"  let change = {MID_CYCLE_NS:g}",
        f"  let back = {STOP_NS + 1:g}",
        "  if role = 1",
        f"    let change = {TEST_EDGE_NS:g} - trial[source] - {edge / 2:g}",
        "    let change_at[source] = change",
        "  end",
        "  if role = 2",
        f"    let back = {TEST_EDGE_NS:g} + trial[source] - {edge / 2:g}",
        "    let change_at[source] = back",
        "  end",
        "  let wave = vector(12) * 0",
        "  let wave[1] = source_first[at] * level",
        "  let wave[2] = change * 1e-9",
        "  let wave[3] = source_first[at] * level",
        f"  let wave[4] = (change + {edge:g}) * 1e-9",
        "  let wave[5] = source_edge[at] * level",
        "  let wave[6] = back * 1e-9",
        "  let wave[7] = source_edge[at] * level",
        f"  let wave[8] = (back + {edge:g}) * 1e-9",
        "  let wave[9] = source_after[at] * level",
        f"  let wave[10] = {STOP_NS + 2:g}e-9",
        "  let wave[11] = source_after[at] * level",
        "  alter @v{$name}[pwl] = wave",
        "  let source = source + 1",
        "end",
    ]
    return lines


def judge_lines():
    """Control lines, in the plot of a run, that judge every node and time every source's pin."""
    lines = [
        "* clock edge under test and the sample point",
        "let index = vector(length(time))",
        "let clock_high = v(clk) gt half",
        f"let clock_index = vecmin(index + (1 - clock_high * (time ge {TEST_EDGE_NS - 1:g}e-9)) * 1e9)",
        "if clock_index > length(time) - 1",
        '  echo "Error: CLK never rises near the edge under test"',
        "  quit 1",
        "end",
        *crossing_lines("clock_at", "v(clk)", "clock_index"),
        f"let sample_at = clock_at + {SAMPLE_AFTER_NS:g}e-9",
        "let window = (time ge clock_at) * (time le sample_at)",
        "* a node due to change is searched from the last sample before the edge, which",
        "* must still be on the old side, because the next one can already be past it",
        "let change_window = (index ge clock_index - 1) * (time le sample_at)",
        "let sample_index = vecmax(index * (time le sample_at))",
        "",
        "* right level at the sample point, no crossing where none is due, and",
        "* no crossing later than at the relaxed end where one is",
        f"let errors = vector({len(SOURCES) + 1}) * 0",
        f"let node_crossing = vector({len(NODES)}) * 0",
        "let node = 0",
        "foreach name $nodes",
        "  let at = search * node_count + node",
        "  let owner = node_owner[at]",
        "  let signal = v($name)",
        "  let wrong = (signal gt half) ne node_after[at]",
        "  let bad = 0",
        "  let crossing = 0",
        "  if wrong[sample_index] > 0",
        "    let bad = 1",
        "  else",
        "    if node_before[at] = node_after[at]",
        "      if vecmax(window * wrong) > 0",
        "        let bad = 1",
        "      end",
        "    else",
        "      let last_wrong = vecmax(index * change_window * wrong)",
        "      if last_wrong < clock_index - 1",
        "        let bad = 1",
        "      else",
        "        let right = last_wrong + 1",
        *stimulus.indented(crossing_lines("crossing", "signal", "right"), 4),
        "        let crossing = crossing - clock_at",
        "        let node_crossing[node] = crossing",
        "        if step > 0",
        f"          if crossing > {PUSH_OUT:g} * node_reference[node]",
        "            let bad = 1",
        "          end",
        "        end",
        "      end",
        "    end",
        "  end",
        "  let errors[owner] = errors[owner] + bad",
        "  let node = node + 1",
        "end",
        "",
        "* sense pulse on a read only",
        "let sense_high = v(sae) gt half",
        "if search_sense[search] > 0",
        f"  if vecmax(sense_high * (time ge (clock_at + {SENSE_FROM_NS:g}e-9))) < 1",
        "    let errors[shared] = errors[shared] + 1",
        "  end",
        "else",
        "  if vecmax(sense_high * (time ge clock_at)) > 0",
        "    let errors[shared] = errors[shared] + 1",
        "  end",
        "end",
        "",
        "* pin edge of every source under test",
        f"let run_pin_figure = vector({len(SOURCES)}) * 0",
        "let source = 0",
        "foreach name $pins",
        "  let at = search * source_count + source",
        "  let role = source_role[at]",
        "  if role > 0",
        "    let new_level = source_edge[at]",
        "    if role = 2",
        "      let new_level = source_after[at]",
        "    end",
        "    let pin = v($name)",
        "    let settled = (pin gt half) eq new_level",
        "    let from = time ge ((change_at[source] - 0.3) * 1e-9)",
        "    let right = vecmin(index + (1 - settled * from) * 1e9)",
        "    if right > length(time) - 1",
        '      echo "Error: pin $name never reaches its new level"',
        "      quit 1",
        "    end",
        *stimulus.indented(crossing_lines("pin_at", "pin", "right"), 2),
        "    if role = 1",
        "      let run_pin_figure[source] = (clock_at - pin_at) * 1e9",
        "    else",
        "      let run_pin_figure[source] = (pin_at - clock_at) * 1e9",
        "    end",
        "  end",
        "  let source = source + 1",
        "end",
    ]
    return lines


def control(search_list):
    sources = len(SOURCES)
    lines = ["* " + "-" * 78, "* Search tables", "* " + "-" * 78]
    lines += [f"* {index}: {search.name}" for index, search in enumerate(search_list)]
    lines += tables(search_list)
    lines += [
        f"let source_count = {sources}",
        f"let shared = {SHARED}",
        f"let node_count = {len(NODES)}",
        f"set sources = ( {' '.join(f'{source}_source' for source in SOURCES)} )",
        f"set pins = ( {' '.join(pin_of(source) for source in SOURCES)} )",
        f"set nodes = ( {' '.join(NODES)} )",
        "let level = @vdd[dc]",
        "let half = level / 2",
        f"let setup_worst = vector({len(INPUTS)}) * 0 - 1e3",
        f"let hold_worst = vector({len(INPUTS)}) * 0 - 1e3",
        f"let change_at = vector({sources}) * 0",
        "",
        "* " + "-" * 78,
        "* Searches",
        "* " + "-" * 78,
        "",
        "let search = 0",
        f"while search < {len(search_list)}",
    ]
    body = [
        "* bisection window of each source, and its closest passing trial",
        f"let low = window_low[search * source_count, search * source_count + {sources - 1}]",
        f"let high = window_high[search * source_count, search * source_count + {sources - 1}]",
        f"let closest = vector({sources}) * 0 + {RELAXED_NS:g}",
        f"let figure = vector({sources}) * 0",
        f"let node_reference = vector({len(NODES)}) * 0",
        "let step = 0",
        "while step < search_runs[search]",
        f"  let trial = vector({sources}) * 0 + {RELAXED_NS:g}",
        "  if step > 0",
        "    let trial = (low + high) / 2",
        "  end",
        *stimulus.indented(waveform_lines()),
        "  * Every run starts from uic with reset held, which clears every register, latch",
        "  * and sense amplifier, and the cells are set by .ic. The operating point needs gmin",
        "  * stepping on this macro and took half of each run.",
        f"  tran 0.05n {STOP_NS:g}n 0 {MAX_STEP_NS:g}n uic",
        "  set run_plot = $curplot",
        *stimulus.indented(judge_lines()),
        "",
        "  * each test counts its own nodes and the shared ones",
        f"  let shared_errors = vector({sources}) * 0 + errors[shared]",
        f"  let test_errors = errors[0,{sources - 1}] + shared_errors",
        "  setplot const",
        "",
        "  if step = 0",
        "    let node_reference = {$run_plot}.node_crossing",
        "  end",
        "  let passed = {$run_plot}.test_errors eq 0",
        "  let pin_figure = {$run_plot}.run_pin_figure",
        "  destroy $run_plot",
        "",
        "  * keep the figure of the closest passing trial",
        "  let source = 0",
        f"  while source < {sources}",
        "    let role = source_role[search * source_count + source]",
        "    if role > 0",
        "      if passed[source] > 0",
        "        let closest[source] = trial[source]",
        "        let figure[source] = pin_figure[source]",
        "        if step > 0",
        "          let high[source] = trial[source]",
        "        end",
        "      else",
        "        if step = 0",
        f'          echo "Error: search $&search fails at the relaxed end, {RELAXED_NS:g} ns, on source $&source"',
        "          quit 1",
        "        end",
        "        let low[source] = trial[source]",
        "      end",
        "    end",
        "    let source = source + 1",
        "  end",
        "  let step = step + 1",
        "end",
        "",
        "* worst figure of each input",
        "let source = 0",
        f"while source < {sources}",
        "  let role = source_role[search * source_count + source]",
        "  let input = source_input[source]",
        "  if role = 1",
        "    if figure[source] > setup_worst[input]",
        "      let setup_worst[input] = figure[source]",
        "    end",
        "  end",
        "  if role = 2",
        "    if figure[source] > hold_worst[input]",
        "      let hold_worst[input] = figure[source]",
        "    end",
        "  end",
        "  if role > 0",
        "    let offset = closest[source]",
        "    let pin_ns = figure[source]",
        '    echo "input_timing: search $&search, source $&source, offset $&offset ns, $&pin_ns ns at the pin"',
        "  end",
        "  let source = source + 1",
        "end",
        "let search = search + 1",
    ]
    lines += stimulus.indented(body) + ["end", ""]
    lines += ["* " + "-" * 78, "* Figures", "* " + "-" * 78]
    names = []
    for index, name in enumerate(INPUTS):
        lines += [f"let {name}_setup_ns = setup_worst[{index}]", f"let {name}_hold_ns = hold_worst[{index}]"]
        names += [f"{name}_setup_ns", f"{name}_hold_ns"]
    lines += ["let setup_ns = vecmax(setup_worst)", "let hold_ns = vecmax(hold_worst)",
              "print setup_ns hold_ns", "print " + " ".join(names)]
    return "\n".join(lines)


def deck_text():
    search_list = searches()
    lines = ["* flebit input setup and hold search", stimulus.BANNER,
             "* input_timing_search.sp  setup and hold search of A, D, WE and CE", stimulus.BANNER,
             "* Generated by the flebit package (flebit/input_timing_search.py); edit the generator, not this file.",
             ""]
    lines += [f".include {path}" for path in NETLISTS]

    edge = stimulus.EDGE_NS
    high = stimulus.PERIOD_NS / 2
    clock = (f"pwl(0 0 {FIRST_EDGE_NS:g}n 0 {FIRST_EDGE_NS + edge:g}n {{vdd}} {FIRST_EDGE_NS + FIRST_HIGH_NS:g}n {{vdd}} "
             f"{FIRST_EDGE_NS + FIRST_HIGH_NS + edge:g}n 0 {TEST_EDGE_NS:g}n 0 {TEST_EDGE_NS + edge:g}n {{vdd}} "
             f"{TEST_EDGE_NS + high:g}n {{vdd}} {TEST_EDGE_NS + high + edge:g}n 0)")
    reset = f"pwl(0 0 {RESET_RELEASE_NS:g}n 0 {RESET_RELEASE_NS + edge:g}n {{vdd}})"
    lines += ["", stimulus.RULE, "* Supply and inputs", stimulus.RULE, "Vdd vdd 0 {vdd}"]
    lines += [stimulus.wrap(f"Vclk clk_source 0 {clock}"), f"Rclk clk_source clk {stimulus.CLOCK_OHMS}",
              f"Vrst_n rst_n_source 0 {reset}", f"Rrst_n rst_n_source rst_n {stimulus.INPUT_OHMS}"]
    lines += ["* The control section loads every PWL below before each run."]
    placeholder = "pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0)"
    for source in SOURCES:
        lines.append(f"V{source}_source {source}_source 0 {placeholder}")
        pins = [f"d{bit}" for bit in data_pins(source)] if source.startswith("d_group") else [source]
        lines += [f"R{pin} {source}_source {pin} {stimulus.INPUT_OHMS}" for pin in pins]

    lines += ["", stimulus.RULE, "* Block supplies", stimulus.RULE] + block_lines()
    lines += ["", stimulus.RULE, "* Output loads", stimulus.RULE]
    lines += [f"Cq{bit} q{bit} 0 {stimulus.Q_LOAD_FF:g}f" for bit in range(BITS)]

    saves = ["v(clk)", "v(sae)"] + [f"v({node})" for node in NODES] + [f"v({pin_of(source)})" for source in SOURCES]
    lines += ["", stimulus.RULE, "* Analysis", stimulus.RULE]
    lines.append(".options method=gear reltol=1e-3 klu")
    lines += [".save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8)]
    lines += ["", ".control", control(search_list), ".endc", ".end", ""]
    return "\n".join(lines)


def main(argv=None):
    return stimulus.command(argv, __doc__, deck_text)


if __name__ == "__main__":
    sys.exit(main())
