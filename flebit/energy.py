# ==============================================================================
# energy.py  read energy and idle current testbench
# ==============================================================================
"""Write the energy deck, or check the cell states of one of its runs.

    python3 -m flebit.energy deck benches/energy.sp
    python3 -m flebit.energy check RUN_FOLDER

Two words hold opposite data and are read in turn, so every Q toggles on every
read. Both words are then written with their inverse, so every cell of the
written row flips and every D_R toggles. One idle cycle with CE low follows,
then the clock stops low, and the current drawn in that standby state is
printed beside the read and write energy.
"""

import sys

from flebit import stimulus
from flebit.stimulus import Access
from flebit.top import BLOCKS

PREFIX = "xarray"
CELL_FILE = "energy_cells.txt"
WARM_READS = 2
COUNTED_READS = 4
IDLE_SETTLE_NS = 30


WRITES = 2
FIRST_READ = 2 + WARM_READS
FIRST_WRITE = FIRST_READ + COUNTED_READS


def sequence():
    accesses = [Access("write", 0, 0x5555), Access("write", 1, 0xAAAA)]
    accesses += [Access("read", index % 2) for index in range(WARM_READS + COUNTED_READS)]
    accesses += [Access("write", 0, 0xAAAA), Access("write", 1, 0x5555)]
    accesses.append(Access("idle"))
    return accesses


def deck_text():
    accesses = sequence()
    start, stop = stimulus.edge_ns(FIRST_READ), stimulus.edge_ns(FIRST_WRITE)
    write_stop = stimulus.edge_ns(FIRST_WRITE + WRITES)
    idle_from = stimulus.edge_ns(len(accesses)) + IDLE_SETTLE_NS
    idle_to = idle_from + 10
    control = [
        f"let supply_total = {stimulus.supply_current()}",
        f"meas tran read_charge integ supply_total from={start:g}n to={stop:g}n",
        f"meas tran supply find v(vdd) at={start:g}n",
        f"let read_pj = -read_charge * supply / {COUNTED_READS} * 1e12",
        f"meas tran write_charge integ supply_total from={stop:g}n to={write_stop:g}n",
        f"let write_pj = -write_charge * supply / {WRITES} * 1e12",
    ]

    # Split by supply branch
    for block in BLOCKS:
        control += [
            f"meas tran {block}_charge integ i(v{stimulus.supply_net(block)}) from={start:g}n to={stop:g}n",
            f"let read_{block}_pj = -{block}_charge * supply / {COUNTED_READS} * 1e12",
        ]

    control += [
        f"meas tran idle_current avg supply_total from={idle_from:g}n to={idle_to:g}n",
        "let idle_ua = -idle_current * 1e6",
        "print read_pj " + " ".join(f"read_{block}_pj" for block in BLOCKS) + " write_pj idle_ua",
        stimulus.cell_state_control(PREFIX, CELL_FILE),
    ]
    control = "\n".join(control)
    saves = ["v(clk)", "v(vdd)"] + [f"i(v{stimulus.supply_net(block)})" for block in BLOCKS] + [f"v(q{bit})" for bit in range(stimulus.BITS)]
    initial = stimulus.initial_states(PREFIX, stimulus.checkerboard)
    return stimulus.deck("flebit read energy testbench", "energy.sp  read energy and idle current",
                         accesses, control, saves, initial=initial, stop_clock_after=len(accesses),
                         stop_at_ns=idle_to + 0.5, setup=stimulus.cell_saves(PREFIX))


def main(argv=None):
    check = lambda folder: stimulus.check_run("energy", folder, CELL_FILE)
    return stimulus.command(argv, __doc__, deck_text, {"check": check})


if __name__ == "__main__":
    sys.exit(main())
