# ==============================================================================
# bitline.py  read path testbench on the farthest row
# ==============================================================================
"""Write the read path deck: python3 -m flebit.bitline deck benches/bitline.sp

Row 15 is written and read twice at 100 MHz, so that one read follows a write
of its own row and one follows a read. The opposite data is then written to
row 14 and row 15 is read in the next cycle, once for each data polarity. That
write pulls low the bitline that the read must keep high, so precharge left
unfinished slows the split instead of helping it. The slowest split of every
column and polarity is reported, with the precharge residue at the read edge.
Every Q toggles in the last of these reads, which gives the clock-to-Q time
from the falling edge and the time by which the sense latches have decided
(their outputs split by half of VDD) before precharge turns back on.

Between each read's rising edge and its wordline's rise the bitlines must sit
at VDD, since a bitline above the supply puts more than VDD across the access
devices. The reset kick is the same excursion from the read's falling edge to
the next rising edge, while the sense amplifiers reset under precharge.

The same run then goes on with CLK 4 ns high and 4 ns low in the same cycles.
Row 15 and row 14 are written and read back with the data flipped in between,
so every column reads both values on the farthest row, and each Q is sampled
0.2 ns before the next rising edge.
"""

import sys

from flebit import stimulus
from flebit.stimulus import BITS, Access

ROW = 15
NEIGHBOUR = 14
DATA = 0xAAAA
SPLIT_V = 0.1

# Short-clock cycles
SHORT_HIGH_NS = 4.0
SHORT_LOW_NS = 4.0
SHORT_SETUP_NS = 2.0
SAMPLE_AHEAD_NS = 0.2
LEVEL_FRACTION = 0.2

# Time steps
TIGHT_RELTOL = "1e-4"
LOOSE_RELTOL = "3e-3"
TIGHT_LEAD_NS = 0.5


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def split_sequence():
    inverse = DATA ^ 0xFFFF
    return [
        Access("write", ROW, DATA),
        Access("write", NEIGHBOUR, inverse),
        Access("read", ROW),
        Access("write", ROW, inverse),
        Access("write", NEIGHBOUR, DATA),
        Access("read", ROW),
    ]


def shape_sequence():
    return split_sequence() + [Access("read", NEIGHBOUR), Access("idle")]


def long_sequence():
    """The 10 ns cycles, with a read after a write of its own row and a read after a read ahead of the split reads."""
    first, *rest = split_sequence()
    return [first, Access("read", ROW), Access("read", ROW), *rest]


def sequence():
    return long_sequence() + shape_sequence()


def edges(accesses, long_cycles):
    """Rising edge of every cycle (ns), 10 ns apart for the long cycles and then at the short clock."""
    short_period = SHORT_HIGH_NS + SHORT_LOW_NS
    first_short = stimulus.edge_ns(long_cycles)
    return [stimulus.edge_ns(cycle) if cycle < long_cycles else first_short + (cycle - long_cycles) * short_period
            for cycle in range(len(accesses))]


def reads(accesses):
    return [(cycle, data) for cycle, _address, data in stimulus.expected_reads(accesses)]


def split_reads(accesses, cycles):
    """Reads of the row that follow a write of the opposite data to its neighbour."""
    found = []
    for cycle, data in reads(accesses[:cycles]):
        before = accesses[cycle - 1]
        if before.kind == "write" and before.address == NEIGHBOUR and before.data == data ^ 0xFFFF:
            found.append((cycle, data))
    return found


def toggling_read(accesses, cycles):
    """The last long read, whose Q must toggle on every bit."""
    long_reads = reads(accesses[:cycles])
    (_cycle, previous), (cycle, data) = long_reads[-2:]
    if previous ^ data != (1 << BITS) - 1:
        raise ValueError(f"the read of cycle {cycle} does not toggle every Q")
    return cycle


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def waves(accesses, long_cycles):
    rising = edges(accesses, long_cycles)
    clock = [(0.0, 0), (stimulus.FIRST_EDGE_NS, 1), (stimulus.FIRST_EDGE_NS + stimulus.PERIOD_NS / 2, 0)]
    for cycle, edge in enumerate(rising):
        high = stimulus.PERIOD_NS / 2 if cycle < long_cycles else SHORT_HIGH_NS
        clock += [(edge, 1), (edge + high, 0)]
    reset = [(0.0, 0), (rising[0] - stimulus.SETUP_NS, 1)]

    def change_at(cycle):
        return rising[cycle] - (stimulus.SETUP_NS if cycle < long_cycles else SHORT_SETUP_NS)

    pins = stimulus.input_steps(accesses, change_at, 0.0)
    result = {"CLK": stimulus.pwl(clock), "RST_N": stimulus.pwl(reset)}
    result.update({pin: stimulus.pwl(points) for pin, points in pins.items()})
    return result


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def tight_spans(accesses, cycles):
    """(start, end) in ns of the long reads, each from just ahead of its edge to the next edge."""
    spans = []
    for cycle, _data in reads(accesses[:cycles]):
        start, end = stimulus.edge_ns(cycle) - TIGHT_LEAD_NS, stimulus.edge_ns(cycle + 1)
        if spans and start <= spans[-1][1]:
            spans[-1] = (spans[-1][0], end)
        else:
            spans.append((start, end))
    return spans


def run_lines(accesses, cycles, stop_at_ns):
    # At reltol 1e-3 throughout, the split at ss and 85 C came out 81 ps late against a 10 ps
    # step at reltol 1e-4. ngspice has no step control that changes with time, so the run stops
    # around each long read and resumes there at 1e-4, and runs the writes and short-clock
    # cycles, where nothing is timed, at 3e-3. delete also clears the save list, which the
    # running analysis no longer reads. A resume after the end of the run ran it again from zero.
    spans = tight_spans(accesses, cycles)
    if spans[-1][1] >= stop_at_ns:
        raise ValueError(f"the tight span up to {spans[-1][1]:g} ns does not end before the run stops "
                         f"at {stop_at_ns:g} ns")
    lines = ["* Long reads at the tight reltol"]
    command = "run"
    for start, end in spans:
        lines += [f"stop when time > {start:g}n", command, "delete all", f"option reltol={TIGHT_RELTOL}",
                  f"stop when time > {end:g}n", "resume", "delete all", f"option reltol={LOOSE_RELTOL}"]
        command = "resume"
    return lines + [command]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def split_lines(accesses, cycles):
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
    found = split_reads(accesses, cycles)
    lines = ["* Split and precharge residue", "let split = 0", "let restore = 0"]
    return lines + stimulus.read_loop([cycle for cycle, _data in found], read,
                                      {"data": [data for _cycle, data in found]})


def excursion_lines(accesses, cycles):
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
    lines = ["* Bitlines above VDD around each read", "let overshoot = -1", "let kick = -1"]
    return lines + stimulus.read_loop([cycle for cycle, _data in reads(accesses[:cycles])], read)


def output_lines(accesses, cycles):
    fall = stimulus.edge_ns(toggling_read(accesses, cycles)) + stimulus.PERIOD_NS / 2
    output = [
        f"meas tran q_at{{$cc}} when v(q{{$cc}})=$&half cross=1 td={fall:g}n",
        *stimulus.keep_largest("q_last", "q_at{$cc}"),
        f"let latch_split = abs({stimulus.column_node('{$cc}', 'xsense', 'set_n')} - "
        f"{stimulus.column_node('{$cc}', 'xsense', 'clear_n')})",
        f"meas tran decided{{$cc}} when latch_split=$&half rise=1 td={fall:g}n",
        *stimulus.keep_largest("decided_last", "decided{$cc}"),
    ]
    return [
        "* Clock to Q, every Q toggling",
        "let q_last = 0",
        "let decided_last = 0",
        f"meas tran clock_fall when v(clk)=$&half fall=1 td={fall - 1:g}n",
        f"meas tran precharge_on when v(pre_b)=$&half fall=1 td={fall - 1:g}n",
        *stimulus.column_loop(output),
        "let clock_to_q_ns = (q_last - clock_fall) * 1e9",
        "let q_margin_ns = (precharge_on - q_last) * 1e9",
        "let sense_margin_ns = (precharge_on - decided_last) * 1e9",
    ]


def read_checks(read_list, edge_list=None):
    """Control lines that count the wrong Q bits of the (cycle, address, data) reads into errors."""
    column = [
        "let bit = floor(data / 2^column) % 2",
        "meas tran level find v(q{$cc}) at=$&sample_at",
        # A comparison in let is written gt and lt, since > and < would redirect its output.
        "let right = bit * (level gt (1 - fraction) * vdd_level) + (1 - bit) * (level lt fraction * vdd_level)",
        "let errors = errors + 1 - right",
    ]
    read = [
        # The reset cycle's edge is the first rise, so cycle c is followed by rise c + 3.
        "let next_rise = cycle + 3",
        'set next_ns = "$&next_rise"',
        "meas tran next_edge when v(clk)=$&half rise=$next_ns",
        "let sample_at = next_edge - sample_ahead",
        *stimulus.column_loop(column),
    ]
    lines = [
        "let errors = 0",
        "let vdd_level = v(vdd)[0]",
        "let half = vdd_level / 2",
        f"let fraction = {LEVEL_FRACTION:g}",
        f"let sample_ahead = {SAMPLE_AHEAD_NS:g}e-9",
    ]
    return lines + stimulus.read_loop([cycle for cycle, _address, _data in read_list], read,
                                      {"data": [data for _cycle, _address, data in read_list]}, edge_list)


def shape_lines(accesses, cycles):
    rising = edges(accesses, cycles)
    short_reads = [read for read in stimulus.expected_reads(accesses) if read[0] >= cycles]
    lines = ["* Reads at the short clock"]
    lines += read_checks(short_reads, [rising[cycle] for cycle, _address, _data in short_reads])
    first = cycles + 2
    return lines + [
        "let shape_errors = errors",
        "",
        "* Short clock as run",
        f"meas tran short_rise when v(clk)=$&half rise={first}",
        f"meas tran short_fall when v(clk)=$&half fall={first}",
        f"meas tran short_next when v(clk)=$&half rise={first + 1}",
        "let shape_high_ns = (short_fall - short_rise) * 1e9",
        "let shape_low_ns = (short_next - short_fall) * 1e9",
    ]


def stop_ns(accesses, cycles):
    return edges(accesses, cycles)[-1] + 0.5


def control(accesses, cycles):
    lines = run_lines(accesses, cycles, stop_ns(accesses, cycles)) + ["", "let half = v(vdd)[0] / 2", ""]
    lines += split_lines(accesses, cycles) + [""]
    lines += excursion_lines(accesses, cycles) + [""]
    lines += output_lines(accesses, cycles) + [""]
    lines += shape_lines(accesses, cycles) + [""]
    lines += [
        "let split_ns = split * 1e9",
        "let restore_mv = restore * 1e3",
        "let overshoot_mv = overshoot * 1e3",
        "let reset_kick_mv = kick * 1e3",
        "print split_ns restore_mv overshoot_mv reset_kick_mv",
        "print clock_to_q_ns q_margin_ns sense_margin_ns",
        "print shape_errors shape_high_ns shape_low_ns",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def saves():
    nodes = ["v(clk)", "v(vdd)", "v(pre_b)", f"v(wl{ROW})"]
    nodes += [f"v({line}{column})" for column in range(BITS) for line in ("bl", "blb")]
    return nodes + [f"v(q{column})" for column in range(BITS)]


def latch_saves():
    """Control lines, ahead of the run, that save both latch outputs of every sense amplifier."""
    nodes = " ".join(stimulus.column_node("{$cc}", "xsense", node) for node in ("set_n", "clear_n"))
    return "\n".join(stimulus.column_form() + stimulus.column_loop([f"save {nodes}"]))


def deck_text():
    accesses = sequence()
    cycles = len(long_sequence())
    initial = stimulus.initial_states("xarray", stimulus.checkerboard)
    return stimulus.deck("flebit read path testbench",
                         "bitline.sp  split, excursions, clock to Q and short clock",
                         accesses, control(accesses, cycles), saves(), initial=initial,
                         stop_at_ns=stop_ns(accesses, cycles), waves=waves(accesses, cycles), run=False,
                         reltol=LOOSE_RELTOL, setup=latch_saves())


def main(argv=None):
    return stimulus.command(argv, __doc__, deck_text)


if __name__ == "__main__":
    sys.exit(main())
