# ==============================================================================
# overshoot.py  bitline excursion above VDD before the wordline opens
# ==============================================================================
"""Write the overshoot deck: python3 -m flebit.overshoot deck benches/overshoot.sp

A read that follows a read, and reads that follow writes, on the farthest row.
Between the rising edge and the wordline's rise the bitlines must sit at VDD,
since a bitline above the supply puts more than VDD across the access devices.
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
    lines = ["let overshoot = -1", "let half = v(vdd)[0] / 2"]
    for cycle, _address, _data in stimulus.expected_reads(accesses):
        edge = stimulus.edge_ns(cycle)
        wordline = f"wordline{cycle}"
        lines.append(f"meas tran {wordline} when v(wl{ROW})=$&half rise=1 td={edge:g}n")
        for column in range(BITS):
            for line in ("bl", "blb"):
                peak = f"peak{cycle}{line}{column}"
                lines.append(f"meas tran {peak} max v({line}{column}) from={edge:g}n to=$&{wordline}")
                lines.append(f"if {peak} - v(vdd)[0] > overshoot")
                lines.append(f"  let overshoot = {peak} - v(vdd)[0]")
                lines.append("end")
    lines += ["let overshoot_mv = overshoot * 1e3", "print overshoot_mv"]
    return "\n".join(lines)


def deck_text():
    accesses = sequence()
    saves = ["v(clk)", "v(vdd)", f"v(wl{ROW})", f"v(wl{NEIGHBOUR})", "v(pre_b)", "v(sae)"]
    saves += [f"v({line}{column})" for column in range(BITS) for line in ("bl", "blb")]
    initial = stimulus.initial_states("xarray", stimulus.checkerboard)
    return stimulus.deck("flebit bitline overshoot testbench",
                         "overshoot.sp  bitlines above VDD before the wordline opens",
                         accesses, control(accesses), saves, initial=initial)


def main(argv=None):
    return stimulus.command(argv, __doc__, deck_text)


if __name__ == "__main__":
    sys.exit(main())
