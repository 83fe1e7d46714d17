# ==============================================================================
# bitline.py  bitline split testbench on the farthest row
# ==============================================================================
"""Write the bitline deck: python3 -m flebit.bitline deck benches/bitline.sp

Row 15 is preloaded, the opposite data is written to row 14, and row 15 is read
in the next cycle. That write pulls low the bitline that the read must keep high,
so precharge left unfinished slows the split instead of helping it. Both data
polarities are read on every column, and the slowest split is reported.
"""

import sys

from flebit import stimulus
from flebit.stimulus import BITS, Access

ROW = 15
NEIGHBOUR = 14
DATA = 0xAAAA
SPLIT_V = 0.1


def sequence():
    inverse = DATA ^ 0xFFFF
    return [
        Access("write", ROW, DATA),
        Access("write", NEIGHBOUR, inverse),
        Access("read", ROW),
        Access("write", ROW, inverse),
        Access("write", NEIGHBOUR, DATA),
        Access("read", ROW),
    ]


def reads(accesses):
    return [(cycle, data) for cycle, _address, data in stimulus.expected_reads(accesses)]


def control(accesses):
    lines = ["let split = 0", "let restore = 0", "let half = v(vdd)[0] / 2"]
    for column in range(BITS):
        lines.append(f"let split{column} = v(bl{column}) - v(blb{column})")
        lines.append(f"let droop{column} = v(vdd) - (v(bl{column}) + v(blb{column}) - abs(split{column})) / 2")
    for cycle, data in reads(accesses):
        edge = stimulus.edge_ns(cycle)
        clock = f"clock_edge{cycle}"
        lines.append(f"meas tran {clock} when v(clk)=$&half rise=1 td={edge - 1:g}n")
        for column in range(BITS):
            sign = "" if data >> column & 1 else "-"
            lines.append(f"let signed = {sign}split{column}")
            name = f"split{cycle}c{column}"
            lines.append(f"meas tran {name} when signed={SPLIT_V:g} rise=1 td={edge:g}n")
            lines.append(f"if {name} - {clock} > split")
            lines.append(f"  let split = {name} - {clock}")
            lines.append("end")

            # Precharge residue at the read edge
            residue = f"residue{cycle}c{column}"
            lines.append(f"meas tran {residue} find droop{column} at={edge:g}n")
            lines.append(f"if {residue} > restore")
            lines.append(f"  let restore = {residue}")
            lines.append("end")
    lines += ["let split_ns = split * 1e9", "let restore_mv = restore * 1e3", "print split_ns restore_mv"]
    return "\n".join(lines)


def deck_text():
    accesses = sequence()
    saves = ["v(clk)", "v(vdd)"] + [f"v({line}{column})" for column in range(BITS) for line in ("bl", "blb")]
    initial = stimulus.initial_states("xarray", stimulus.checkerboard)
    return stimulus.deck("flebit bitline split testbench",
                         "bitline.sp  split on the farthest row, both polarities",
                         accesses, control(accesses), saves, initial=initial)


def main(argv=None):
    return stimulus.command(argv, __doc__, deck_text)


if __name__ == "__main__":
    sys.exit(main())
