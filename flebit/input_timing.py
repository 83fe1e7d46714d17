# ==============================================================================
# input_timing.py  setup and hold trials of the inputs at their limits
# ==============================================================================
"""Write the input timing deck: python3 -m flebit.input_timing deck benches/input_timing.sp

The deck clocks the controller through a fixed schedule of edges from reset.
After the first edge every edge is a trial, at which one input kind (all of A,
all of D, WE or CE) changes at its setup or hold limit, A and D side by side.
A reference run with every input 1.0 ns from its edge comes first. It gives
each judged node's crossing for the push-out rule and each pin's delay from its
source, from which the trial run places every trial by the time between the
50 % crossings of the input and CLK at the pins.

Every input is captured inside the routed controller, and every judged node is
a controller output, so the deck simulates the controller with the blocks that
load its outputs as in the macro: the decoder, the 16 columns of write driver
and sense amplifier, and the array's precharge row. The 256 cells and the
array's wire capacitors are left out, because no judged node depends on them.
The precharge row's bitlines and the wordlines carry lumped capacitors. The
columns sit on a fixed split from ideal sources, so that each read decides at
once, and their write drivers pull against those sources in a write.
"""

import dataclasses
import sys

from flebit import stimulus, top
from flebit.stimulus import BITS, WORDS

# ------------------------------------------------------------------------------
# Limits and placement (ns)
# ------------------------------------------------------------------------------

SETUP, HOLD = 1, 2
LIMIT_NS = {SETUP: 0.7, HOLD: 0.5}

# Each trial is aimed this far inside its limit, because a pin's delay in the
# trial can differ by a picosecond or two from the reference run's.
AIM_INSIDE_NS = 0.005

# Every input of the reference run changes this far from its edge, between the
# 50 % points of the input's and CLK's sources.
RELAXED_NS = 1.0

# A pin must cross within this time of its source, or the deck stops.
PIN_DELAY_MAX_NS = 0.5

# A register or phase output that must change may cross at most this much later
# than in the reference run at the same edge, so that a slow capture counts as a
# miss. Each node is held to its own crossing.
PUSH_OUT = 1.1

# ------------------------------------------------------------------------------
# Timing of the run (ns)
# ------------------------------------------------------------------------------

# RST_N rises 2.5 ns ahead of the first edge, as in the whole-macro decks: the
# routed controller's reset buffers take about 0.9 ns at ss and 85 C, and with
# 1.0 ns the read and write registers stayed in reset through the first edge
# (run J8, design failure 4.12). The first cycle only sets the registers, so it
# is cut to 6 ns.
RESET_RELEASE_NS = 0.5
RESET_RECOVERY_NS = 2.5
FIRST_EDGE_NS = RESET_RELEASE_NS + RESET_RECOVERY_NS
FIRST_HIGH_NS = 3.0
HIGH_NS = 5.0
LOW_NS = 5.0
SAMPLE_AFTER_NS = 4.6
SENSE_FROM_NS = 4.9
TAIL_NS = 5.8

# Step limit. At ss and -40 C every judged crossing with 0.5 ns lay within
# 7.7 ps of a run with 0.1 ns, and each run took a quarter less CPU time.
MAX_STEP_NS = 0.5

# ------------------------------------------------------------------------------
# Loads in place of the array
# ------------------------------------------------------------------------------

# The array's own netlists are not included (see the module docstring).
NETLISTS = ["../spice/flebit_decoder.spice", "../spice/flebit_column.spice",
            "../build/flow/flebit_ctrl_routed.spice"]

# Column capacitance, fF: the model bench measured 16.9 to 17.2 fF on the
# extracted array at tt in run H. It loads the precharge row.
BITLINE_FF = 17.0

# Wordline capacitance, fF: an estimate of 32 access gates and the wire across
# 16 cells. It loads only the row drivers, whose outputs no trial judges.
WORDLINE_FF = 10.0

# Split on the columns' bitline ports, V
SENSE_SPLIT_V = 0.1

# ------------------------------------------------------------------------------
# Inputs and judged nodes
# ------------------------------------------------------------------------------

KINDS = ("a", "d", "we", "ce")
PINS = {"a": [f"a{bit}" for bit in range(4)], "d": [f"d{bit}" for bit in range(BITS)], "we": ["we"], "ce": ["ce"]}
PIN_LIST = [pin for kind in KINDS for pin in PINS[kind]]
NODES = ([f"a_r{bit}" for bit in range(4)] + [f"d_r{bit}" for bit in range(BITS)]
         + ["pre_b", "wl_en", "wen_col"])

# Judging slots: a node counts for the A or D trial of its edge, and otherwise
# for every trial there
SLOT_A, SLOT_D, SLOT_SHARED = 0, 1, 2


def node_kind(node):
    if node.startswith("a_r"):
        return "a"
    if node.startswith("d_r"):
        return "d"
    return None


def role_name(role):
    return {SETUP: "setup", HOLD: "hold"}[role]


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Edge:
    """Levels of CE, WE, A (every bit) and D (every bit) at an edge, and its trials.

    trials holds (kind, SETUP or HOLD). A setup trial moves the change into the
    edge, a hold trial the change after it, towards the next edge's level.
    """
    ce: int
    we: int
    a: int
    d: int
    trials: tuple = ()

    def level(self, kind):
        return getattr(self, kind)

    def write(self):
        return self.ce & self.we

    def read(self):
        return self.ce & (1 - self.we)

    def role(self, kind):
        return dict(self.trials).get(kind)


# Every setup and hold trial of every kind in both directions, one after another.
# CE and WE each stand alone at their edges. The data register holds a value
# other than D at every CE and WE trial, so that a write changes it and a late
# or leaking data clock shows at the other edges.
SCHEDULE = (
    #    CE WE A  D
    Edge(0, 1, 0, 0),
    Edge(1, 1, 0, 1, (("ce", SETUP),)),
    Edge(0, 1, 0, 0, (("ce", SETUP),)),
    Edge(1, 1, 0, 0, (("ce", HOLD),)),
    Edge(0, 1, 0, 1, (("ce", HOLD),)),
    Edge(1, 0, 0, 1, (("we", SETUP),)),
    Edge(1, 1, 0, 1, (("we", SETUP),)),
    Edge(1, 1, 1, 0, (("a", SETUP), ("d", SETUP))),
    Edge(1, 1, 0, 1, (("a", SETUP), ("d", SETUP))),
    Edge(1, 1, 1, 0, (("a", HOLD), ("d", HOLD))),
    Edge(1, 1, 0, 1, (("a", HOLD), ("d", HOLD))),
    Edge(1, 0, 1, 0, (("we", HOLD),)),
    Edge(1, 1, 1, 0, (("we", HOLD),)),
)


@dataclasses.dataclass(frozen=True)
class Trial:
    kind: str
    role: int
    edge: int
    level: int  # level after the timed change, so 1 for a rising one

    def name(self):
        direction = "rise" if self.level else "fall"
        return f"{self.kind} {role_name(self.role)} {direction}"


def next_level(schedule, index, kind):
    """The level of a kind after an edge: the next edge's, or the opposite one after a last hold trial."""
    if index + 1 < len(schedule):
        return schedule[index + 1].level(kind)
    return 1 - schedule[index].level(kind) if schedule[index].role(kind) == HOLD else schedule[index].level(kind)


def data_before(schedule):
    """Data register before each edge; reset clears it."""
    held, before = 0, []
    for edge in schedule:
        before.append(held)
        if edge.write():
            held = edge.d
    return before


def trials(schedule=SCHEDULE):
    found = []
    for index, edge in enumerate(schedule):
        for kind, role in edge.trials:
            level = edge.level(kind) if role == SETUP else next_level(schedule, index, kind)
            found.append(Trial(kind, role, index, level))
    return found


def check_schedule(schedule=SCHEDULE):
    """Raise ValueError unless the schedule holds every trial once, each judged as it must be."""
    if not schedule or schedule[0].trials:
        raise ValueError("schedule: the first edge only sets the registers and holds no trial")
    held = data_before(schedule)
    for index, edge in enumerate(schedule):
        for kind in KINDS:
            if edge.level(kind) not in (0, 1):
                raise ValueError(f"schedule edge {index}: {kind} must be 0 or 1")
        kinds = [kind for kind, _role in edge.trials]
        if len(set(kinds)) != len(kinds) or any(kind not in KINDS for kind in kinds):
            raise ValueError(f"schedule edge {index}: each kind takes one trial at an edge")
        if any(role not in (SETUP, HOLD) for _kind, role in edge.trials):
            raise ValueError(f"schedule edge {index}: a trial is a setup or a hold")
        if ("ce" in kinds or "we" in kinds) and len(kinds) > 1:
            raise ValueError(f"schedule edge {index}: CE and WE trials stand alone")
        if "ce" in kinds and not edge.we:
            raise ValueError(f"schedule edge {index}: CE is tried with WE high")
        if "we" in kinds and not edge.ce:
            raise ValueError(f"schedule edge {index}: WE is tried with CE high")
        if ("ce" in kinds or "we" in kinds) and edge.d == held[index]:
            raise ValueError(f"schedule edge {index}: D must differ from the data register at a CE or WE trial")
        previous = schedule[index - 1] if index else None
        for kind, role in edge.trials:
            if kind == "d":
                if not edge.write() or edge.d == held[index]:
                    raise ValueError(f"schedule edge {index}: a D trial needs a write that changes the data register")
            elif edge.level(kind) == previous.level(kind):
                raise ValueError(f"schedule edge {index}: {kind} must change the register at its trial")
            if role == SETUP:
                if edge.level(kind) == previous.level(kind):
                    raise ValueError(f"schedule edge {index}: {kind} does not change ahead of its setup trial")
                if previous.role(kind) == HOLD:
                    raise ValueError(f"schedule edge {index}: the change into the edge is the hold trial before")
            elif next_level(schedule, index, kind) == edge.level(kind):
                raise ValueError(f"schedule edge {index}: {kind} does not change after its hold trial")
        for kind in KINDS:
            if previous and previous.role(kind) == HOLD and edge.level(kind) == previous.level(kind):
                raise ValueError(f"schedule edge {index}: {kind} must take the level of its hold trial")
    covered = [(trial.kind, trial.role, trial.level) for trial in trials(schedule)]
    wanted = [(kind, role, level) for kind in KINDS for role in (SETUP, HOLD) for level in (1, 0)]
    if sorted(covered) != sorted(wanted):
        raise ValueError("schedule: every kind needs one setup and one hold trial in each direction")


def expected(schedule=SCHEDULE):
    """Level of every node before and after each edge, and whether SAE pulses after it."""
    held = data_before(schedule)
    levels = []
    for index, edge in enumerate(schedule):
        before, after = {}, {}
        address_before = schedule[index - 1].a if index else 0
        for bit in range(4):
            before[f"a_r{bit}"], after[f"a_r{bit}"] = address_before, edge.a
        for bit in range(BITS):
            before[f"d_r{bit}"] = held[index]
            after[f"d_r{bit}"] = edge.d if edge.write() else held[index]
        for node in ("pre_b", "wl_en", "wen_col"):
            before[node] = 0
        after["pre_b"] = after["wl_en"] = edge.ce
        after["wen_col"] = edge.write()
        levels.append((before, after, edge.read()))
    return levels


def edge_times(schedule=SCHEDULE):
    """Start of each rising CLK ramp (ns)."""
    times = [FIRST_EDGE_NS]
    for index in range(1, len(schedule)):
        times.append(FIRST_EDGE_NS + 2 * FIRST_HIGH_NS + (index - 1) * (HIGH_NS + LOW_NS))
    return times


def stop_ns(schedule=SCHEDULE):
    return edge_times(schedule)[-1] + TAIL_NS


@dataclasses.dataclass(frozen=True)
class Change:
    kind: str
    start: float  # start of the source ramp in the reference run (ns)
    level: int
    trial: int  # index of the trial that times it, or -1


def changes(schedule=SCHEDULE):
    """Every source change. Inputs start low in reset, and each change sits RELAXED_NS from its edge."""
    times = edge_times(schedule)
    half = stimulus.EDGE_NS / 2
    trial_list = trials(schedule)
    numbers = {(trial.edge, trial.kind): number for number, trial in enumerate(trial_list)}
    found = []
    for kind in KINDS:
        level = 0
        for index, edge in enumerate(schedule):
            if edge.level(kind) != level:
                if index and schedule[index - 1].role(kind) == HOLD:
                    centre, number = times[index - 1] + half + RELAXED_NS, numbers[(index - 1, kind)]
                else:
                    centre = times[index] + half - RELAXED_NS
                    number = numbers[(index, kind)] if edge.role(kind) == SETUP else -1
                found.append(Change(kind, centre - half, edge.level(kind), number))
                level = edge.level(kind)
        last = len(schedule) - 1
        if schedule[last].role(kind) == HOLD:
            found.append(Change(kind, times[last] + RELAXED_NS, 1 - level, numbers[(last, kind)]))
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def compose(name, entries):
    """A compose line. A negative entry is bracketed, because compose reads "0 -0.1" as a difference."""
    def number(value):
        return f"({value:g})" if value < 0 else f"{value:g}"
    return f"compose {name} values " + " ".join(number(entry) for entry in entries)


def tables(schedule=SCHEDULE):
    trial_list = trials(schedule)
    change_list = changes(schedule)
    slots = {"a": SLOT_A, "d": SLOT_D}
    node_before, node_after, node_slot, read = [], [], [], []
    for index, (before, after, sense) in enumerate(expected(schedule)):
        for node in NODES:
            node_before.append(before[node])
            node_after.append(after[node])
            kind = node_kind(node)
            node_slot.append(slots[kind] if kind and schedule[index].role(kind) else SLOT_SHARED)
        read.append(sense)
    trial_change = [next(number for number, change in enumerate(change_list) if change.trial == index)
                    for index in range(len(trial_list))]
    vectors = {
        "edge_time": edge_times(schedule), "edge_read": read,
        "node_before": node_before, "node_after": node_after, "node_slot": node_slot,
        "trial_kind": [KINDS.index(trial.kind) for trial in trial_list],
        "trial_role": [trial.role for trial in trial_list],
        "trial_edge": [trial.edge for trial in trial_list],
        "trial_level": [trial.level for trial in trial_list],
        "trial_slot": [slots.get(trial.kind, SLOT_SHARED) for trial in trial_list],
        "trial_change": trial_change,
        "change_kind": [KINDS.index(change.kind) for change in change_list],
        "change_start": [change.start for change in change_list],
        "change_level": [change.level for change in change_list],
        "change_trial": [change.trial for change in change_list],
        "pin_kind": [KINDS.index(kind) for kind in KINDS for _pin in PINS[kind]],
    }
    return [compose(name, entries) for name, entries in vectors.items()]


def crossing_lines(result, signal, index):
    """Control lines that set result (ns) to the VDD/2 crossing of signal between samples index - 1 and index."""
    return [
        f"let fraction = (half - {signal}[{index} - 1]) / ({signal}[{index}] - {signal}[{index} - 1])",
        f"let {result} = ns[{index} - 1] + fraction * (ns[{index}] - ns[{index} - 1])",
    ]


def waveform_lines():
    """Control lines that load every source's PWL with the trial changes at change_at."""
    edge = stimulus.EDGE_NS
    return [
        "let source = 0",
        "foreach name $sources",
        "  let count = 0",
        "  let change = 0",
        "  while change < length(change_kind)",
        "    if change_kind[change] = source",
        "      let count = count + 1",
        "    end",
        "    let change = change + 1",
        "  end",
        "  let wave = vector(4 * count + 4) * 0",
        "  let point = 2",
        "  let previous = 0",
        "  let change = 0",
        "  while change < length(change_kind)",
        "    if change_kind[change] = source",
        "      let start = change_at[change]",
        "      let wave[point] = start * 1e-9",
        "      let wave[point + 1] = previous * level",
        f"      let wave[point + 2] = (start + {edge:g}) * 1e-9",
        "      let wave[point + 3] = change_level[change] * level",
        "      let previous = change_level[change]",
        "      let point = point + 4",
        "    end",
        "    let change = change + 1",
        "  end",
        f"  let wave[point] = {stop_ns() + 2:g}e-9",
        "  let wave[point + 1] = previous * level",
        "  alter @v{$name}[pwl] = wave",
        "  let source = source + 1",
        "end",
    ]


def judge_lines():
    """Control lines, in the plot of a run, that judge every edge and time every trial's pins."""
    nodes = len(NODES)
    edge = stimulus.EDGE_NS
    return [
        "let ns = time * 1e9",
        "let index = vector(length(time))",
        "let last = length(time) - 1",
        "",
        "* CLK crossing of every edge",
        "let clock_at = edge_time * 0",
        "let clock_first = edge_time * 0",
        "let clock_high = v(clk) gt half",
        "let edge = 0",
        "while edge < length(edge_time)",
        "  let from = edge_time[edge] - 0.5",
        "  let right = vecmin(index + (1 - clock_high * (ns ge from)) * 1e9)",
        "  if right > last",
        '    echo "Error: CLK never rises at edge $&edge"',
        "    quit 1",
        "  end",
        "  if clock_high[right - 1] > 0",
        '    echo "Error: CLK is high ahead of edge $&edge"',
        "    quit 1",
        "  end",
        *stimulus.indented(crossing_lines("crossing", "v(clk)", "right")),
        "  let clock_at[edge] = crossing",
        "  let clock_first[edge] = right",
        "  let edge = edge + 1",
        "end",
        "",
        "* right level at the sample point, no crossing where none is due, no",
        "* crossing later than in the reference run where one is, and SAE",
        "let errors = vector(3 * length(edge_time)) * 0",
        f"let node_crossing = vector({nodes} * length(edge_time)) * 0",
        "let edge = 0",
        "while edge < length(edge_time)",
        "  let clock_index = clock_first[edge]",
        f"  let sample_at = clock_at[edge] + {SAMPLE_AFTER_NS:g}",
        "  let end_at = ns[last]",
        "  if edge < length(edge_time) - 1",
        "    let end_at = clock_at[edge + 1]",
        "  end",
        "  let window = (ns ge clock_at[edge]) * (ns le sample_at)",
        "  * a node due to change is searched from the last sample before the edge, which",
        "  * must still be on the old side, because the next one can already be past it",
        "  let change_window = (index ge clock_index - 1) * (ns le sample_at)",
        "  let sample_index = vecmax(index * (ns le sample_at))",
        "  let node = 0",
        "  foreach name $nodes",
        f"    let at = edge * {nodes} + node",
        "    let slot = node_slot[at]",
        "    let signal = v($name)",
        "    let wrong = (signal gt half) ne node_after[at]",
        "    let bad = 0",
        "    if wrong[sample_index] > 0",
        "      let bad = 1",
        "    else",
        "      if node_before[at] = node_after[at]",
        "        if vecmax(window * wrong) > 0",
        "          let bad = 1",
        "        end",
        "      else",
        "        let last_wrong = vecmax(index * change_window * wrong)",
        "        if last_wrong < clock_index - 1",
        "          let bad = 1",
        "        else",
        "          let right = last_wrong + 1",
        *stimulus.indented(crossing_lines("crossing", "signal", "right"), 5),
        "          let node_crossing[at] = crossing - clock_at[edge]",
        "          if run > 0",
        f"            if node_crossing[at] > {PUSH_OUT:g} * node_reference[at]",
        "              let bad = 1",
        "            end",
        "          end",
        "        end",
        "      end",
        "    end",
        "    let errors[3 * edge + slot] = errors[3 * edge + slot] + bad",
        "    let node = node + 1",
        "  end",
        "",
        "  * sense pulse on a read only",
        "  let sense_high = (v(sae) gt half) * (ns le end_at)",
        "  if edge_read[edge] > 0",
        f"    if vecmax(sense_high * (ns ge (clock_at[edge] + {SENSE_FROM_NS:g}))) < 1",
        f"      let errors[3 * edge + {SLOT_SHARED}] = errors[3 * edge + {SLOT_SHARED}] + 1",
        "    end",
        "  else",
        "    if vecmax(sense_high * (ns ge clock_at[edge])) > 0",
        f"      let errors[3 * edge + {SLOT_SHARED}] = errors[3 * edge + {SLOT_SHARED}] + 1",
        "    end",
        "  end",
        "  let edge = edge + 1",
        "end",
        "",
        "* pins of every trial: delay from the source, and time from CLK at the pins",
        "let delay_low = trial_kind * 0 + 1e3",
        "let delay_high = trial_kind * 0 - 1e3",
        "let pin_time = trial_kind * 0 - 1e3",
        "let trial = 0",
        "while trial < length(trial_kind)",
        "  let change = trial_change[trial]",
        f"  let centre = change_at[change] + {edge / 2:g}",
        "  let clock = clock_at[trial_edge[trial]]",
        "  let new_level = trial_level[trial]",
        "  let pin = 0",
        "  foreach name $pins",
        "    if pin_kind[pin] = trial_kind[trial]",
        "      let settled = (v($name) gt half) eq new_level",
        "      let right = vecmin(index + (1 - settled * (ns ge (centre - 0.3))) * 1e9)",
        "      if right > last",
        '        echo "Error: pin $name never reaches its level of trial $&trial"',
        "        quit 1",
        "      end",
        "      if settled[right - 1] > 0",
        '        echo "Error: pin $name is at its level of trial $&trial ahead of its source"',
        "        quit 1",
        "      end",
        *stimulus.indented(crossing_lines("crossing", f"v($name)", "right"), 3),
        "      let delay = crossing - centre",
        f"      if delay > {PIN_DELAY_MAX_NS:g}",
        '        echo "Error: pin $name crosses $&delay ns after its source in trial $&trial"',
        "        quit 1",
        "      end",
        "      let delay_low[trial] = min(delay_low[trial], delay)",
        "      let delay_high[trial] = max(delay_high[trial], delay)",
        "      let measured = clock - crossing",
        f"      if trial_role[trial] = {HOLD}",
        "        let measured = crossing - clock",
        "      end",
        "      let pin_time[trial] = max(pin_time[trial], measured)",
        "    end",
        "    let pin = pin + 1",
        "  end",
        "  let trial = trial + 1",
        "end",
        f"let clock_delay = clock_at - edge_time - {edge / 2:g}",
    ]


def placement_lines():
    """Control lines that move each trial's change to its limit, from the reference run's delays."""
    half = stimulus.EDGE_NS / 2
    return [
        "let trial = 0",
        "while trial < length(trial_kind)",
        "  let change = trial_change[trial]",
        "  let edge = trial_edge[trial]",
        f"  let clock = edge_time[edge] + {half:g} + clock_delay[edge]",
        f"  let centre = clock - delay_low[trial] - {LIMIT_NS[SETUP] - AIM_INSIDE_NS:g}",
        f"  if trial_role[trial] = {HOLD}",
        f"    let centre = clock - delay_high[trial] + {LIMIT_NS[HOLD] - AIM_INSIDE_NS:g}",
        "  end",
        f"  let change_at[change] = centre - {half:g}",
        "  let trial = trial + 1",
        "end",
    ]


def control(schedule=SCHEDULE):
    trial_list = trials(schedule)
    lines = ["* " + "-" * 78, "* Schedule", "* " + "-" * 78]
    lines += [f"* trial {number}: {trial.name()} at edge {trial.edge}" for number, trial in enumerate(trial_list)]
    lines += tables(schedule)
    lines += [
        f"set sources = ( {' '.join(f'{kind}_source' for kind in KINDS)} )",
        f"set pins = ( {' '.join(PIN_LIST)} )",
        f"set nodes = ( {' '.join(NODES)} )",
        "let level = @vdd[dc]",
        "let half = level / 2",
        "let change_at = change_start",
        f"let node_reference = vector({len(NODES)} * length(edge_time)) * 0",
        "",
        "* " + "-" * 78,
        "* Reference run, then the trial run",
        "* " + "-" * 78,
        "",
        "let run = 0",
        "while run < 2",
        "  if run > 0",
        "    * trial changes at their limits",
        *stimulus.indented(placement_lines(), 2),
        *stimulus.indented(waveform_lines(), 2),
        "  end",
        "  * Every run starts from uic with reset held, which clears every register, latch",
        "  * and sense amplifier.",
        f"  tran 0.05n {stop_ns(schedule):g}n 0 {MAX_STEP_NS:g}n uic",
        "  set run_plot = $curplot",
        *stimulus.indented(judge_lines()),
        "  setplot const",
        "  let errors = {$run_plot}.errors",
        "  let pin_time = {$run_plot}.pin_time",
        "  if run = 0",
        "    let node_reference = {$run_plot}.node_crossing",
        "    let delay_low = {$run_plot}.delay_low",
        "    let delay_high = {$run_plot}.delay_high",
        "    let clock_delay = {$run_plot}.clock_delay",
        "  end",
        "  destroy $run_plot",
        "",
        "  * the first edge holds no trial, and the reference run must pass everywhere",
        "  let edge = 0",
        "  while edge < length(edge_time)",
        "    let count = errors[3 * edge] + errors[3 * edge + 1] + errors[3 * edge + 2]",
        "    if count > 0",
        "      if run = 0 or edge = 0",
        '        echo "Error: run $&run fails at edge $&edge with every input changing '
        f'{RELAXED_NS:g} ns from it"',
        "        quit 1",
        "      end",
        "    end",
        "    let edge = edge + 1",
        "  end",
        "  let run = run + 1",
        "end",
        "",
        "* " + "-" * 78,
        "* Failed trials and the largest time at the pins of each kind",
        "* " + "-" * 78,
        "",
        f"let setup_worst = vector({len(KINDS)}) * 0 - 1e3",
        f"let hold_worst = vector({len(KINDS)}) * 0 - 1e3",
        "let setup_failures = 0",
        "let hold_failures = 0",
        "let trial = 0",
        "while trial < length(trial_kind)",
        "  let edge = trial_edge[trial]",
        "  let role = trial_role[trial]",
        "  let kind = trial_kind[trial]",
        f"  let nodes_failed = errors[3 * edge + {SLOT_SHARED}]",
        f"  if trial_slot[trial] < {SLOT_SHARED}",
        "    let nodes_failed = nodes_failed + errors[3 * edge + trial_slot[trial]]",
        "  end",
        "  let pins_ns = pin_time[trial]",
        "  let failed = nodes_failed gt 0",
        f"  if role = {SETUP}",
        f"    if pins_ns > {LIMIT_NS[SETUP]:g}",
        "      let failed = 1",
        "    end",
        "    let setup_failures = setup_failures + failed",
        "    let setup_worst[kind] = max(setup_worst[kind], pins_ns)",
        "  else",
        f"    if pins_ns > {LIMIT_NS[HOLD]:g}",
        "      let failed = 1",
        "    end",
        "    let hold_failures = hold_failures + failed",
        "    let hold_worst[kind] = max(hold_worst[kind], pins_ns)",
        "  end",
        '  echo "input_timing: trial $&trial at edge $&edge, $&pins_ns ns at the pins, '
        '$&nodes_failed nodes failed, failed $&failed"',
        "  let trial = trial + 1",
        "end",
    ]
    names = []
    for index, kind in enumerate(KINDS):
        lines += [f"let {kind}_setup_ns = setup_worst[{index}]", f"let {kind}_hold_ns = hold_worst[{index}]"]
        names += [f"{kind}_setup_ns", f"{kind}_hold_ns"]
    lines += ["let setup_ns = vecmax(setup_worst)", "let hold_ns = vecmax(hold_worst)",
              "print setup_failures hold_failures", "print setup_ns hold_ns", "print " + " ".join(names)]
    return "\n".join(lines)


def array_lines():
    """The array's precharge row on lumped bitlines, and lumped wordlines."""
    lines = ["* Precharge row of the array on lumped bitlines"]
    for column in range(BITS):
        lines += [f"Xprecharge{column} bl{column} blb{column} pre_b {stimulus.supply_net('array')} flebit_precharge",
                  f"Cbl{column} bl{column} 0 {BITLINE_FF:g}f", f"Cblb{column} blb{column} 0 {BITLINE_FF:g}f"]
    lines += ["* Wordline loads"]
    lines += [f"Cwl{row} wl{row} 0 {WORDLINE_FF:g}f" for row in range(WORDS)]
    return lines


def block_lines():
    """The macro's blocks as in stimulus.macro_lines(), with the array replaced by
    array_lines() and the columns on the fixed split."""
    macro = stimulus.macro_lines()
    supplies, body = macro[:len(top.BLOCKS)], macro[len(top.BLOCKS):]
    if not all(line.startswith("Vvdd_") for line in supplies):
        raise RuntimeError("input_timing: the macro lines do not start with the block supplies")
    lines = supplies + ["Vsense_bl sense_bl 0 {vdd}", f"Vsense_blb sense_blb 0 {{vdd - {SENSE_SPLIT_V:g}}}"]
    replaced = set()
    for line in body:
        if line.startswith("xarray "):
            lines += array_lines()
            replaced.add("array")
        elif line.startswith(stimulus.COLUMN_INSTANCE):
            name, _bl, _blb, rest = line.split(" ", 3)
            lines.append(f"{name} sense_bl sense_blb {rest}")
            replaced.add("column")
        else:
            lines.append(line)
    if replaced != {"array", "column"}:
        raise RuntimeError("input_timing: the macro's top level has no array or no column to replace")
    return lines


def pwl(points):
    """A PWL text from (start_ns, level) ramps of one EDGE_NS each, from 0 V at time 0."""
    text, level = ["0 0"], 0
    for start, new in points:
        old_value = "{vdd}" if level else "0"
        new_value = "{vdd}" if new else "0"
        text.append(f"{start:.3f}n {old_value} {start + stimulus.EDGE_NS:.3f}n {new_value}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def supply_and_input_lines(schedule=SCHEDULE):
    """CLK, RST_N and one source for each input kind, each through its source impedance."""
    times = edge_times(schedule)
    clock = []
    for index, start in enumerate(times):
        clock += [(start, 1), (start + (FIRST_HIGH_NS if index == 0 else HIGH_NS), 0)]
    lines = ["Vdd vdd 0 {vdd}"]
    lines += [stimulus.wrap(f"Vclk clk_source 0 {pwl(clock)}"), f"Rclk clk_source clk {stimulus.CLOCK_OHMS}",
              f"Vrst_n rst_n_source 0 {pwl([(RESET_RELEASE_NS, 1)])}",
              f"Rrst_n rst_n_source rst_n {stimulus.INPUT_OHMS}"]
    lines += ["* The reference run's waves; the control section loads the trial run's."]
    change_list = changes(schedule)
    for kind in KINDS:
        points = [(change.start, change.level) for change in change_list if change.kind == kind]
        lines.append(stimulus.wrap(f"V{kind}_source {kind}_source 0 {pwl(points)}"))
        lines += [f"R{pin} {kind}_source {pin} {stimulus.INPUT_OHMS}" for pin in PINS[kind]]
    return lines


def deck_text():
    check_schedule()
    lines = ["* flebit input setup and hold testbench", stimulus.BANNER,
             "* input_timing.sp  setup and hold trials of A, D, WE and CE at their limits", stimulus.BANNER,
             "* Generated by the flebit package (flebit/input_timing.py); edit the generator, not this file.", ""]
    lines += [f".include {path}" for path in NETLISTS]
    lines += ["", stimulus.RULE, "* Supply and inputs", stimulus.RULE] + supply_and_input_lines()
    lines += ["", stimulus.RULE, "* Block supplies", stimulus.RULE] + block_lines()
    lines += ["", stimulus.RULE, "* Output loads", stimulus.RULE]
    lines += [f"Cq{bit} q{bit} 0 {stimulus.Q_LOAD_FF:g}f" for bit in range(BITS)]

    saves = ["v(clk)", "v(sae)"] + [f"v({node})" for node in NODES] + [f"v({pin})" for pin in PIN_LIST]
    lines += ["", stimulus.RULE, "* Analysis", stimulus.RULE]
    lines.append(".options method=gear reltol=1e-3 klu")
    lines += [".save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8)]
    lines += ["", ".control", control(), ".endc", ".end", ""]
    return "\n".join(lines)


def main(argv=None):
    return stimulus.command(argv, __doc__, deck_text)


if __name__ == "__main__":
    sys.exit(main())
