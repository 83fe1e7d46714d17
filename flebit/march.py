# ==============================================================================
# march.py  March C- testbench: deck and error count
# ==============================================================================
"""Write the March C- deck, or count the read errors of one of its runs.

    python3 -m flebit.march deck benches/march.sp
    python3 -m flebit.march count RUN_FOLDER
"""

import os
import sys

from flebit import DataError, pattern, stimulus
from flebit.stimulus import BITS, WORDS, Access

Q_FILE = "march_q.txt"
CELL_FILE = "march_cells.txt"
PREFIX = "xarray"
ADDRESS_BITS = 4

ZERO = 0x0000
ONE = 0xFFFF

MAX_STEP_NS = 0.3

# March C- elements as (order, operations); the two "either order" elements run up
ELEMENTS = [
    ("up", ["w0"]),
    ("up", ["r0", "w1"]),
    ("up", ["r1", "w0"]),
    ("down", ["r0", "w1"]),
    ("down", ["r1", "w0"]),
    ("up", ["r0"]),
]


def sequence():
    """One access a cycle, element by element."""
    accesses = []
    for order, operations in ELEMENTS:
        words = range(WORDS - 1, -1, -1) if order == "down" else range(WORDS)
        for word in words:
            for operation in operations:
                kind, value = operation[0], operation[1]
                if kind == "w":
                    accesses.append(Access("write", word, ONE if value == "1" else ZERO))
                else:
                    accesses.append(Access("read", word))
    return accesses


def expected_values():
    """The value that each read of the sequence must return, as March C- states it."""
    values = []
    for _order, operations in ELEMENTS:
        for _word in range(WORDS):
            values += [ONE if operation == "r1" else ZERO for operation in operations if operation[0] == "r"]
    return values


def initial_states(prefix=PREFIX):
    """Every cell starts at 1, so the first element flips all of them."""
    return stimulus.initial_states(prefix, lambda word, bit: 1)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def element_vectors():
    """compose lines that hold the element table for the control loop."""
    # compose reads "1 -1" as one difference, so the order is a 0/1 flag
    order, first, length, write, value = [], [], [], [], []
    for direction, operations in ELEMENTS:
        order.append(int(direction == "down"))
        first.append(len(write))
        length.append(len(operations))
        write += [int(operation[0] == "w") for operation in operations]
        value += [int(operation[1]) for operation in operations]
    vectors = {"element_down": order, "element_first": first, "element_length": length,
               "operation_write": write, "operation_value": value}
    return [f"compose {name} values " + " ".join(str(entry) for entry in entries)
            for name, entries in vectors.items()]


def stimulus_control():
    """Control lines that build the WE, A and D waveforms of the whole sequence and load them.

    Every cycle adds two points to each waveform, the old level where the inputs
    change and the new level one edge later, so waveforms of equal length suffice.
    """
    cycles = len(sequence())
    waves = ["we"] + [f"a{bit}" for bit in range(ADDRESS_BITS)] + ["d"]
    first_change = stimulus.edge_ns(0) - stimulus.SETUP_NS

    lines = ["* March C- elements"] + element_vectors()
    lines += ["", "* Input waveforms, two points a cycle",
              "let level = @vdd[dc]",
              f"let size = {4 * cycles + 2}"]
    lines += [f"let {wave}_wave = vector(size) * 0" for wave in waves]
    lines += [f"let {wave}_old = 0" for wave in waves]
    lines += ["let cycle = 0", "let element = 0", "while element < length(element_down)"]

    operation = [
        "let index = element_first[element] + operation",
        "let we_new = operation_write[index]",
        "let d_new = d_old",
        "if we_new > 0",
        "  let d_new = operation_value[index]",
        "end",
        *[f"let a{bit}_new = floor(address / {1 << bit}) % 2" for bit in range(ADDRESS_BITS)],
        f"let change = ({first_change:g} + {stimulus.PERIOD_NS:g} * cycle) * 1e-9",
        "let at = 2 + 4 * cycle",
    ]
    for wave in waves:
        operation += [f"let {wave}_wave[at] = change",
                      f"let {wave}_wave[at+1] = {wave}_old * level",
                      f"let {wave}_wave[at+2] = change + {stimulus.EDGE_NS:g}e-9",
                      f"let {wave}_wave[at+3] = {wave}_new * level",
                      f"let {wave}_old = {wave}_new"]
    operation += ["let cycle = cycle + 1"]

    word = ["let address = word",
            "if element_down[element] > 0",
            f"  let address = {WORDS - 1} - word",
            "end",
            "let operation = 0",
            "while operation < element_length[element]"]
    word += stimulus.indented(operation) + ["  let operation = operation + 1", "end"]
    element = ["let word = 0", f"while word < {WORDS}"] + stimulus.indented(word) + ["  let word = word + 1", "end"]
    lines += stimulus.indented(element) + ["  let element = element + 1", "end"]

    lines += [f"if cycle ne {cycles}",
              f'  echo "Error: the element table gives $&cycle cycles, the deck expects {cycles}"',
              "  quit 1",
              "end"]
    lines += [f"alter @v{wave}[pwl] = {wave}_wave" for wave in waves]
    return "\n".join(lines)


def deck_text():
    accesses = sequence()
    period = stimulus.PERIOD_NS
    first_change = stimulus.edge_ns(0) - stimulus.SETUP_NS
    edge = stimulus.EDGE_NS
    enable = f"pwl(0 0 {first_change:.3f}n 0 {first_change + edge:.3f}n {{vdd}})"

    lines = ["* flebit March C- testbench", stimulus.BANNER, "* march.sp  March C- over all 16 words, solid data",
             stimulus.BANNER, "* Generated by flebit/march.py; edit the generator, not this file.", ""]
    lines += [f".include {path}" for path in stimulus.NETLISTS]

    lines += ["", stimulus.RULE, "* Supply and inputs", stimulus.RULE, "Vdd vdd 0 {vdd}"]
    lines += ["* The control section loads the WE, A and D waveforms before the run.",
              f"Vclk clk_source 0 pulse(0 {{vdd}} {stimulus.FIRST_EDGE_NS:g}n {edge * 1e3:g}p {edge * 1e3:g}p "
              f"{period / 2 - edge:g}n {period:g}n)",
              f"Rclk clk_source clk {stimulus.CLOCK_OHMS}"]
    for pin, wave in (("rst_n", enable), ("ce", enable), ("we", "pwl(0 0)")):
        lines += [f"V{pin} {pin}_source 0 {wave}", f"R{pin} {pin}_source {pin} {stimulus.INPUT_OHMS}"]
    for bit in range(ADDRESS_BITS):
        lines += [f"Va{bit} a{bit}_source 0 pwl(0 0)", f"Ra{bit} a{bit}_source a{bit} {stimulus.INPUT_OHMS}"]
    lines += ["* solid data, one source with a resistor to each pin", "Vd d_source 0 pwl(0 0)"]
    lines += [f"Rd{bit} d_source d{bit} {stimulus.INPUT_OHMS}" for bit in range(BITS)]

    lines += ["", stimulus.RULE, "* Block supplies", stimulus.RULE] + stimulus.macro_lines()
    lines += ["", stimulus.RULE, "* Output loads", stimulus.RULE]
    lines += [f"Cq{bit} q{bit} 0 {stimulus.Q_LOAD_FF:g}f" for bit in range(BITS)]
    lines += ["", stimulus.RULE, "* Initial cell states", stimulus.RULE]
    lines += [stimulus.wrap(card) for card in initial_states().split("\n")]

    saves = ["v(clk)", "v(vdd)"] + [f"v(q{bit})" for bit in range(BITS)]
    lines += ["", stimulus.RULE, "* Analysis", stimulus.RULE]
    lines.append(".options method=gear reltol=1e-3 klu")
    lines += [".save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8)]
    lines.append(f".tran 0.05n {stimulus.stop_ns(accesses):.3f}n 0 {MAX_STEP_NS:g}n")

    after = ["set wr_singlescale", "set wr_vecnames",
             f"wrdata {Q_FILE} " + " ".join(pattern.Q_COLUMNS[1:]),
             stimulus.cell_state_control(PREFIX, CELL_FILE)]
    lines += ["", ".control", stimulus_control(), "", stimulus.cell_saves(PREFIX), "run", *after, ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Error count
# ------------------------------------------------------------------------------

def count(folder):
    try:
        accesses = sequence()
        written = [data for _cycle, _address, data in stimulus.expected_reads(accesses)]
        if written != expected_values():
            raise ValueError("the sequence does not read back what March C- expects")
        table = pattern.read_outputs(os.path.join(folder, Q_FILE))
        errors, vdd = pattern.count_errors(table, accesses)
        stimulus.check_cells(os.path.join(folder, CELL_FILE), vdd)
    except (OSError, ValueError, DataError) as error:
        print(f"march: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    return 0


def main(argv=None):
    return stimulus.command(argv, __doc__, deck_text, {"count": count})


if __name__ == "__main__":
    sys.exit(main())
