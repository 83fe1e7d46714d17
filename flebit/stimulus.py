# ==============================================================================
# stimulus.py  access sequences and whole-macro testbench decks
# ==============================================================================
"""Cycle-based stimulus for the whole macro, written out as an ngspice deck."""

import dataclasses
import os
import sys

from flebit import top

WORDS = top.WORDS
BITS = top.BITS
PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.08
SETUP_NS = 2.5
SAMPLE_NS = 9.5
RESET_CYCLES = 1
Q_LOAD_FF = 10.0
RELTOL = "1e-3"

# Source impedance of each driven pin
CLOCK_OHMS = 200
INPUT_OHMS = 1000

RULE = top.RULE
BANNER = top.BANNER
wrap = top.wrap

NETLISTS = [
    "../spice/flebit_decoder.spice",
    "../spice/flebit_array.spice",
    "../spice/flebit_column.spice",
    "../spice/flebit_bitcell.spice",
    "../build/flow/flebit_ctrl_routed.spice",
]


@dataclasses.dataclass(frozen=True)
class Access:
    kind: str  # "write", "read" or "idle"
    address: int = 0
    data: int = 0

    def __post_init__(self):
        if self.kind not in ("write", "read", "idle"):
            raise ValueError(f"unknown access kind '{self.kind}'")
        if not 0 <= self.address < WORDS:
            raise ValueError(f"address {self.address} is outside 0..{WORDS - 1}")
        if not 0 <= self.data < 1 << BITS:
            raise ValueError(f"data {self.data:#x} is wider than {BITS} bits")


def edge_ns(cycle):
    """Rising clock edge of a cycle, counted after the reset cycles."""
    return FIRST_EDGE_NS + (cycle + RESET_CYCLES) * PERIOD_NS


def stop_ns(accesses):
    return edge_ns(len(accesses)) + 0.5


def expected_reads(accesses):
    """(cycle, address, data) of every read, with the data last written there."""
    memory = {}
    reads = []
    for cycle, access in enumerate(accesses):
        if access.kind == "write":
            memory[access.address] = access.data
        elif access.kind == "read":
            if access.address not in memory:
                raise ValueError(f"cycle {cycle} reads word {access.address} before any write to it")
            reads.append((cycle, access.address, memory[access.address]))
    return reads


def pwl(points):
    """A PWL source text from (time_ns, level) steps, level 0 or 1 of VDD."""
    text = ["0 0"] if points[0][1] == 0 else ["0 {vdd}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        old_value = "{vdd}" if level else "0"
        new_value = "{vdd}" if new else "0"
        text.append(f"{time:.3f}n {old_value} {time + EDGE_NS:.3f}n {new_value}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def input_steps(accesses, change_at, start):
    """(time, level) steps of CE, WE, A and D, each access set at change_at(cycle)."""
    pins = {"CE": [(start, 0)], "WE": [(start, 0)]}
    pins.update({f"A{bit}": [(start, 0)] for bit in range(4)})
    pins.update({f"D{bit}": [(start, 0)] for bit in range(BITS)})
    for cycle, access in enumerate(accesses):
        change = change_at(cycle)
        pins["CE"].append((change, int(access.kind != "idle")))
        pins["WE"].append((change, int(access.kind == "write")))
        for bit in range(4):
            pins[f"A{bit}"].append((change, access.address >> bit & 1))
        if access.kind == "write":
            for bit in range(BITS):
                pins[f"D{bit}"].append((change, access.data >> bit & 1))
    return pins


def input_waveforms(accesses, stop_clock_after=None, change_after_ns=None):
    """Levels of every macro input over the sequence, as PWL texts by pin.

    The inputs of an access change SETUP_NS ahead of its rising edge, or with change_after_ns
    given, that long after the rising edge before it.
    """
    cycles = len(accesses)
    last_clock = cycles if stop_clock_after is None else stop_clock_after
    clock = [(0.0, 0)]
    for cycle in range(-RESET_CYCLES, last_clock):
        rise = FIRST_EDGE_NS + (cycle + RESET_CYCLES) * PERIOD_NS
        clock += [(rise, 1), (rise + PERIOD_NS / 2, 0)]
    reset = [(0.0, 0), (edge_ns(0) - SETUP_NS, 1)]

    if change_after_ns is None:
        pins = input_steps(accesses, lambda cycle: edge_ns(cycle) - SETUP_NS, 0.0)
    else:
        pins = input_steps(accesses, lambda cycle: edge_ns(cycle) - PERIOD_NS + change_after_ns, 0.0)
    waves = {"CLK": pwl(clock), "RST_N": pwl(reset)}
    waves.update({pin: pwl(points) for pin, points in pins.items()})
    return waves


def supply_net(block):
    return f"vdd_{block}"


def macro_lines():
    """The top level's instances at deck level, each block on its own supply source.

    The blocks stand at deck level so that signoff renames probes such as
    xarray.xr0c0.q to the extracted array's xarray.xr0c0_q.
    """
    lines = [f"V{supply_net(block)} {supply_net(block)} 0 {{vdd}}" for block in top.BLOCKS]
    lines += [line if line.startswith("*") else line.lower() for line in top.body(supply_net, "0")]
    return lines


def supply_current(blocks=top.BLOCKS):
    """ngspice expression of the current drawn from the given supply branches."""
    return "(" + " + ".join(f"i(v{supply_net(block)})" for block in blocks) + ")"


def deck(title, banner, accesses, control, saves, initial="", options="", stop_clock_after=None,
         max_step_ns=0.1, stop_at_ns=None, setup="", waves=None, parameters="", run=True, reltol=RELTOL):
    """The text of a whole-macro deck: sources, macro, loads, analysis and control.

    setup holds the control lines that must come before the run, such as save commands.
    waves, by pin, replaces the PWL texts that input_waveforms would write, and parameters
    holds the .param lines that they use. With run false, control holds its own run commands.
    """
    lines = [f"* {title}", BANNER, f"* {banner}", BANNER,
             "* Generated by the flebit package (flebit/stimulus.py); edit the generator, not this file.", ""]
    lines += [f".include {path}" for path in NETLISTS]
    lines += ["", RULE, "* Supply and inputs", RULE]
    lines += [parameters] if parameters else []
    lines.append("Vdd vdd 0 {vdd}")
    waves = waves or input_waveforms(accesses, stop_clock_after)
    for pin, wave in waves.items():
        ohms = CLOCK_OHMS if pin == "CLK" else INPUT_OHMS
        node = pin.lower()
        lines.append(wrap(f"V{node} {node}_source 0 {wave}"))
        lines.append(f"R{node} {node}_source {node} {ohms}")
    lines += ["", RULE, "* Block supplies", RULE] + macro_lines()
    lines += ["", RULE, "* Output loads", RULE]
    lines += [f"Cq{bit} q{bit} 0 {Q_LOAD_FF:g}f" for bit in range(BITS)]
    if initial:
        lines += ["", RULE, "* Initial cell states", RULE]
        lines += [wrap(card) for card in initial.rstrip().split("\n")]
    lines += ["", RULE, "* Analysis", RULE]
    # Never set interp here: with it, ngspice 45 wrote clock and bitline samples tens of
    # volts off the rails on this macro. KLU at reltol 1e-3 gave the same waveforms as
    # the default solver in two thirds of the time.
    lines.append(f".options method=gear reltol={reltol} klu" + (" " + options if options else ""))
    lines += [".save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8)]
    stop = stop_ns(accesses) if stop_at_ns is None else stop_at_ns
    lines.append(f".tran 0.05n {stop:.3f}n 0 {max_step_ns:g}n")
    lines += ["", ".control"] + ([setup.rstrip()] if setup else []) + (["run"] if run else [])
    lines += [control.rstrip(), ".endc", ".end", ""]
    return "\n".join(lines)


def checkerboard(word, column):
    """Stored bit of a checkerboard, the starting state of most whole-macro decks."""
    return (word + column) % 2


def initial_states(prefix, bit):
    """.ic cards that set every storage node, bit(word, column) giving the stored value."""
    cards = []
    for row in range(WORDS):
        nodes = []
        for column in range(BITS):
            high, low = ("q", "qb") if bit(row, column) else ("qb", "q")
            nodes.append(f"v({prefix}.xr{row}c{column}.{high})={{vdd}} v({prefix}.xr{row}c{column}.{low})=0")
        cards.append(".ic " + " ".join(nodes))
    return "\n".join(cards)


def indented(lines, depth=1):
    return ["  " * depth + line if line else line for line in lines]


def column_loop(body):
    """Control lines that run body for every column, with $cc holding its number."""
    return (["let column = 0", f"while column < {BITS}", '  set cc = "$&column"'] + indented(body)
            + ["  let column = column + 1", "end"])


def cell_loop(body):
    """Control lines that run body for every cell, with $rr and $cc holding its row and column."""
    return (["let row = 0", f"while row < {WORDS}", '  set rr = "$&row"'] + indented(column_loop(body))
            + ["  let row = row + 1", "end"])


def read_loop(cycles, body, values=None, edges=None):
    """Control lines that run body for every read cycle given.

    Inside, cycle and edge (ns) hold the cycle and its rising edge, $kk and $edge_ns the same as
    text, and each name of values holds that read's entry of its list. edges gives the rising
    edges where the clock is not the 10 ns one of edge_ns.
    """
    values = dict(values or {})
    values["edges"] = [edge_ns(cycle) for cycle in cycles] if edges is None else list(edges)
    lines = ["compose read_cycles values " + " ".join(str(cycle) for cycle in cycles)]
    lines += [f"compose read_{name} values " + " ".join(f"{value:g}" for value in entries)
              for name, entries in values.items()]
    head = ["let cycle = read_cycles[read]", "let edge = read_edges[read]"]
    head += [f"let {name} = read_{name}[read]" for name in values if name != "edges"]
    head += ['set kk = "$&cycle"', 'set edge_ns = "$&edge"']
    return (lines + ["let read = 0", "while read < length(read_cycles)"] + indented(head + body)
            + ["  let read = read + 1", "end"])


def keep_largest(largest, value):
    """Control lines that raise the vector largest to value where value is larger."""
    # ngspice leaves {$name} unexpanded in an if condition, so the value goes through a vector.
    return [f"let candidate = {value}", f"if candidate > {largest}", f"  let {largest} = candidate", "end"]


def probe_form(name, base_name, base, inner, node, block):
    """Control lines that set {name}_sep to the separator of base.inner.node, or stop the run.

    The probe is dotted on a schematic and flat ("_") where signoff simulates
    the extracted block whose instance is base.
    """
    return [
        f"* signoff renames this literal probe where the {block} is extracted, but never a name built",
        "* at run time. The names compared with it are built from a variable to stay as written.",
        f'set {name}_probe = "{base}.{inner}.{node}"',
        f'set {name}_{base_name} = "{base}"',
        f'strcmp {name}_dotted "${name}_probe" "{{${name}_{base_name}}}.{inner}.{node}"',
        f'strcmp {name}_flat "${name}_probe" "{{${name}_{base_name}}}.{inner}_{node}"',
        f"if ${name}_dotted = 0",
        f'  set {name}_sep = "."',
        "else",
        f"  if ${name}_flat = 0",
        f'    set {name}_sep = "_"',
        "  else",
        f'    echo "Error: {name} probe ${name}_probe is neither the dotted nor the flat node name"',
        "    quit 1",
        "  end",
        "end",
    ]


def cell_form(prefix):
    """Control lines that set cell_sep to the separator of the cell nodes, or stop the run."""
    return probe_form("cell", "array", prefix, "xr0c0", "q", "array")


def cell_node(prefix, side):
    """A storage node of the cell that cell_loop has reached, in the form that cell_form found."""
    return f"v({prefix}.xr{{$rr}}c{{$cc}}{{$cell_sep}}{side})"


def cell_saves(prefix):
    """Control lines, ahead of the run, that save both storage nodes of every cell."""
    lines = cell_form(prefix)
    lines += cell_loop([f"save {cell_node(prefix, 'q')} {cell_node(prefix, 'qb')}"])
    return "\n".join(lines)


def cell_state_control(prefix, path):
    """Control lines that write every storage node at the final time to a file.

    They use the cell_sep that cell_saves set before the run.
    """
    line = '"xr{$rr}c{$cc} $&cq $&cqb"'
    lines = ["let last = length(time) - 1"]
    lines += cell_loop([
        f"let cq = {cell_node(prefix, 'q')}[last]",
        f"let cqb = {cell_node(prefix, 'qb')}[last]",
        "if row = 0 and column = 0",
        f"  echo {line} > {path}",
        "else",
        f"  echo {line} >> {path}",
        "end",
    ])
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Column probes
# ------------------------------------------------------------------------------
# Every column is one flebit_column instance at deck level, xcol0 to xcol15,
# with its sense amplifier as xsense and its write driver as xwrite inside.

COLUMN_INSTANCE = "xcol"


def column_form():
    """Control lines that set column_sep to the separator inside a column, or stop the run."""
    return probe_form("column", "instance", f"{COLUMN_INSTANCE}0", "xsense", "set_n", "column")


def column_node(column, block, node):
    """A node inside a column's block in the form that column_form found; column may be {$cc}."""
    return f"v({COLUMN_INSTANCE}{column}.{block}{{$column_sep}}{node})"


def check_cells(path, vdd, fraction=0.9):
    """Raise ValueError unless every cell in the file holds a resolved state."""
    cells = read_cells(path)
    if len(cells) != WORDS * BITS:
        raise ValueError(f"{path}: {len(cells)} cells, expected {WORDS * BITS}")
    unresolved = [name for name, (q, qb) in cells.items() if abs(q - qb) < fraction * vdd]
    if unresolved:
        raise ValueError(f"{path}: {len(unresolved)} cells unresolved (|Q - QB| below "
                         f"{fraction:g} VDD), first {unresolved[0]}")
    return cells


def command(argv, usage, deck_text, checks=None):
    """Command line of a deck module: 'deck PATH' writes the deck, the other verbs check a run folder."""
    argv = sys.argv[1:] if argv is None else argv
    checks = checks or {}
    if len(argv) != 2 or argv[0] not in ("deck", *checks):
        print(usage.strip(), file=sys.stderr)
        return 2
    if argv[0] == "deck":
        with open(argv[1], "w") as stream:
            stream.write(deck_text())
        return 0
    return checks[argv[0]](argv[1])


def check_run(name, folder, file):
    """Exit status of a post script that checks the cell states of one run."""
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print(f"{name}: SIGNOFF_VDD is not set, so the state check has no supply to compare with", file=sys.stderr)
        return 1
    try:
        check_cells(os.path.join(folder, file), float(vdd))
    except (OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def read_cells(path):
    cells = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise ValueError(f"{path}:{number}: expected 'cell q qb', got '{line.strip()}'")
            try:
                cells[words[0]] = (float(words[1]), float(words[2]))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    return cells
