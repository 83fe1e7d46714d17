# ==============================================================================
# overshoot.py  bitline excursions above VDD around each read
# ==============================================================================
"""Write the overshoot deck: python3 -m flebit.overshoot deck benches/overshoot.sp

A read that follows a read, and reads that follow writes, on the farthest row.
Between the rising edge and the wordline's rise the bitlines must sit at VDD,
since a bitline above the supply puts more than VDD across the access devices.
The reset kick is the same excursion from the falling edge of each read to the
next rising edge, while the sense amplifiers reset under precharge.
"""

import sys

from flebit import stimulus
from flebit.stimulus import BITS, Access

ROW = 15
NEIGHBOUR = 14
DATA = 0xAAAA


def sequence():
    inverse = DATA ^ 0xFFFF
    return [
        Access("write", ROW, DATA),
        Access("read", ROW),
        Access("read", ROW),
        Access("write", NEIGHBOUR, inverse),
        Access("read", ROW),
    ]


def control(accesses):
    side = [
        "meas tran peak{$kk}{$side}{$cc} max v({$side}{$cc}) from={$edge_ns}n to=$&opened",
        *stimulus.keep_largest("overshoot", "peak{$kk}{$side}{$cc} - v(vdd)[0]"),
        "",
        "* Sense amplifier reset under precharge",
        "meas tran kick{$kk}{$side}{$cc} max v({$side}{$cc}) from={$fall_ns}n to={$following_ns}n",
        *stimulus.keep_largest("kick", "kick{$kk}{$side}{$cc} - v(vdd)[0]"),
    ]
    read = [
        f"let fall = edge + {stimulus.PERIOD_NS / 2:g}",
        f"let following = edge + {stimulus.PERIOD_NS:g}",
        'set fall_ns = "$&fall"',
        'set following_ns = "$&following"',
        f"meas tran wordline{{$kk}} when v(wl{ROW})=$&half rise=1 td={{$edge_ns}}n",
        "let opened = wordline{$kk}",
        "",
        *stimulus.column_loop(["foreach side bl blb", *stimulus.indented(side), "end"]),
    ]
    lines = ["let overshoot = -1", "let kick = -1", "let half = v(vdd)[0] / 2", ""]
    lines += stimulus.read_loop([cycle for cycle, _address, _data in stimulus.expected_reads(accesses)], read)
    lines += ["", "let overshoot_mv = overshoot * 1e3", "let reset_kick_mv = kick * 1e3",
              "print overshoot_mv", "print reset_kick_mv"]
    return "\n".join(lines)


def deck_text():
    accesses = sequence()
    saves = ["v(clk)", "v(vdd)", f"v(wl{ROW})", f"v(wl{NEIGHBOUR})", "v(pre_b)", "v(sae)"]
    saves += [f"v({line}{column})" for column in range(BITS) for line in ("bl", "blb")]
    initial = stimulus.initial_states("xarray", stimulus.checkerboard)
    return stimulus.deck("flebit bitline overshoot testbench",
                         "overshoot.sp  bitlines above VDD around each read",
                         accesses, control(accesses), saves, initial=initial)


def main(argv=None):
    return stimulus.command(argv, __doc__, deck_text)


if __name__ == "__main__":
    sys.exit(main())
