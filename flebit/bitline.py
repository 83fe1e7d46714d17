# ==============================================================================
# bitline.py  bitline split testbench on the farthest row
# ==============================================================================
"""Write the bitline deck: python3 -m flebit.bitline deck benches/bitline.sp

Row 15 is preloaded, the opposite data is written to row 14, and row 15 is read
in the next cycle. That write pulls low the bitline that the read must keep high,
so precharge left unfinished slows the split instead of helping it. Both data
polarities are read on every column, and the slowest split is reported. Every Q
toggles in the last read, which gives the clock-to-Q time from the falling edge,
and the time by which the sense latches have decided (their outputs split by
half of VDD) and Q is valid before precharge turns back on.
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
    read_list = reads(accesses)
    column = [
        "let difference = v(bl{$cc}) - v(blb{$cc})",
        "let bit = floor(data / 2^column) % 2",
        "let signed = (2 * bit - 1) * difference",
        f"meas tran split{{$kk}}c{{$cc}} when signed={SPLIT_V:g} rise=1 td={{$edge_ns}}n",
        *stimulus.keep_largest("split", "split{$kk}c{$cc} - clock"),
        "",
        "* Precharge residue at the read edge",
        "let droop = v(vdd) - (v(bl{$cc}) + v(blb{$cc}) - abs(difference)) / 2",
        "meas tran residue{$kk}c{$cc} find droop at={$edge_ns}n",
        *stimulus.keep_largest("restore", "residue{$kk}c{$cc}"),
    ]
    read = [
        "let clock_from = edge - 1",
        'set clock_ns = "$&clock_from"',
        "meas tran clock_edge{$kk} when v(clk)=$&half rise=1 td={$clock_ns}n",
        "let clock = clock_edge{$kk}",
        "",
        *stimulus.column_loop(column),
    ]
    lines = ["let split = 0", "let restore = 0", "let half = v(vdd)[0] / 2", ""]
    lines += stimulus.read_loop([cycle for cycle, _data in read_list], read,
                                {"data": [data for _cycle, data in read_list]})
    last_fall = stimulus.edge_ns(read_list[-1][0]) + stimulus.PERIOD_NS / 2
    output = [
        f"meas tran q_at{{$cc}} when v(q{{$cc}})=$&half cross=1 td={last_fall:g}n",
        *stimulus.keep_largest("q_last", "q_at{$cc}"),
        "let latch_split = abs(v(xsense{$cc}.set_n) - v(xsense{$cc}.clear_n))",
        f"meas tran decided{{$cc}} when latch_split=$&half rise=1 td={last_fall:g}n",
        *stimulus.keep_largest("decided_last", "decided{$cc}"),
    ]
    lines += [
        "",
        "* Clock to Q, last read",
        "let q_last = 0",
        "let decided_last = 0",
        f"meas tran clock_fall when v(clk)=$&half fall=1 td={last_fall - 1:g}n",
        f"meas tran precharge_on when v(pre_b)=$&half fall=1 td={last_fall - 1:g}n",
        *stimulus.column_loop(output),
        "let clock_to_q_ns = (q_last - clock_fall) * 1e9",
        "let q_margin_ns = (precharge_on - q_last) * 1e9",
        "let sense_margin_ns = (precharge_on - decided_last) * 1e9",
    ]
    lines += ["", "let split_ns = split * 1e9", "let restore_mv = restore * 1e3",
              "print split_ns restore_mv clock_to_q_ns q_margin_ns sense_margin_ns"]
    return "\n".join(lines)


def deck_text():
    accesses = sequence()
    saves = ["v(clk)", "v(vdd)", "v(pre_b)"] + [f"v({line}{column})" for column in range(BITS) for line in ("bl", "blb")]
    saves += [f"v(q{column})" for column in range(BITS)]
    saves += [f"v(xsense{column}.{node})" for column in range(BITS) for node in ("set_n", "clear_n")]
    initial = stimulus.initial_states("xarray", stimulus.checkerboard)
    return stimulus.deck("flebit bitline split testbench",
                         "bitline.sp  split on the farthest row, both polarities",
                         accesses, control(accesses), saves, initial=initial)


def main(argv=None):
    return stimulus.command(argv, __doc__, deck_text)


if __name__ == "__main__":
    sys.exit(main())
