# ==============================================================================
# pattern.py  pattern testbench: sequence, deck and error count
# ==============================================================================
"""Write the pattern deck, or count the read errors of one of its runs.

    python3 -m flebit.pattern deck benches/pattern.sp
    python3 -m flebit.pattern count RUN_FOLDER
"""

import os
import sys

import numpy

from flebit import DataError, read_table, stimulus
from flebit.stimulus import BITS, WORDS, Access

Q_FILE = "pattern_q.txt"
CELL_FILE = "pattern_cells.txt"
PREFIX = "xarray"

Q_COLUMNS = ["time", "v(clk)", "v(vdd)"] + [f"v(q{bit})" for bit in range(BITS)]

# A read bit counts as correct only within this share of VDD of its rail
LEVEL_FRACTION = 0.2

# Inputs switch with the falling clock edge, 5 ns from either rising edge, so
# their PWL corners fall on the clock's own breakpoints and add no time points.
CHANGE_AFTER_NS = stimulus.PERIOD_NS / 2

# No step limit of its own: the clock's breakpoints and the truncation error set
# the step. Without a limit ngspice would hold it to the 50 ps print step.
MAX_STEP_NS = stimulus.PERIOD_NS / 2

# The direct operating point failed at tt and at ss, so the run goes straight
# to gmin stepping, which finds the same solution in fewer iterations.
OPTIONS = "noopiter"


def checkerboard(word):
    return 0x5555 if word % 2 else 0xAAAA


def inverse_checkerboard(word):
    return checkerboard(word) ^ 0xFFFF


def address_in_data(word):
    """The address and its complement in alternate nibbles, so every column sees both values."""
    low = word & 0xF
    high = ~word & 0xF
    return low | high << 4 | low << 8 | high << 12


PATTERNS = {
    "checkerboard": checkerboard,
    "inverse": inverse_checkerboard,
    "address_in_data": address_in_data,
}


def sequence():
    """Each pattern written to all 16 words, then read back in the same order."""
    accesses = []
    for pattern in PATTERNS.values():
        accesses += [Access("write", word, pattern(word)) for word in range(WORDS)]
        accesses += [Access("read", word) for word in range(WORDS)]
    return accesses


def initial_states(prefix=PREFIX):
    """Every cell starts opposite to the first pattern, so the first writes flip all of them."""
    first = next(iter(PATTERNS.values()))
    return stimulus.initial_states(prefix, lambda word, bit: (first(word) >> bit & 1) ^ 1)


def deck_text():
    accesses = sequence()
    q_nodes = [f"v(q{bit})" for bit in range(BITS)]
    saves = ["v(clk)", "v(vdd)"] + q_nodes
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {Q_FILE} " + " ".join(Q_COLUMNS[1:]),
        stimulus.cell_state_control(PREFIX, CELL_FILE),
    ])
    waves = stimulus.input_waveforms(accesses, change_after_ns=CHANGE_AFTER_NS)
    return stimulus.deck("flebit pattern testbench", "pattern.sp  checkerboard, inverse and address-in-data",
                         accesses, control, saves, initial=initial_states(), max_step_ns=MAX_STEP_NS,
                         setup=stimulus.cell_saves(PREFIX), waves=waves, options=OPTIONS)


def count_errors(table, accesses):
    """Wrong bits over every read, sampled just before the next rising edge."""
    time = table["time"]
    vdd = float(numpy.median(table["v(vdd)"]))
    errors = 0
    for cycle, _address, data in stimulus.expected_reads(accesses):
        when = (stimulus.edge_ns(cycle) + stimulus.SAMPLE_NS) * 1e-9
        if when > time[-1]:
            raise ValueError(f"the run stops at {time[-1] * 1e9:.1f} ns, before the read of cycle {cycle}")
        for bit in range(BITS):
            level = numpy.interp(when, time, table[f"v(q{bit})"])
            expected = vdd if data >> bit & 1 else 0.0
            if abs(level - expected) > LEVEL_FRACTION * vdd:
                errors += 1
    return errors, vdd


def read_outputs(path):
    """The output waveforms that the deck writes with wrdata, by column name."""
    data = read_table(path, Q_COLUMNS)
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(Q_COLUMNS)}


def count(folder):
    try:
        table = read_outputs(os.path.join(folder, Q_FILE))
        errors, vdd = count_errors(table, sequence())
        stimulus.check_cells(os.path.join(folder, CELL_FILE), vdd)
    except (OSError, ValueError, DataError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    return 0


def main(argv=None):
    return stimulus.command(argv, __doc__, deck_text, {"count": count})


if __name__ == "__main__":
    sys.exit(main())
