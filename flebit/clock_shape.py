# ==============================================================================
# clock_shape.py  whole-macro clock sweep at a short clock high or low
# ==============================================================================
"""Write the clock sweep deck: python3 -m flebit.clock_shape sweep benches/clock_sweep.sp

The bitline testbench's split sequence, a read of row 14 and an idle cycle run
with the clock high for clock_high and low for clock_low nanoseconds. The
deck shortens the high phase at a 5 ns low phase, then the low phase at a 5 ns
high phase, in alterparam steps, and prints the shortest of each at which
every read was right. Row 15 is written, its neighbour is written with the
opposite data, and both are read back with the data flipped in between, so
every column reads both values on the farthest row. Each Q is sampled 0.2 ns
before the next rising edge.
"""

import sys

from flebit import bitline, stimulus
from flebit.stimulus import BITS

# Input changes ahead of each rising edge, inside the shortest period run
SETUP_NS = bitline.SHORT_SETUP_NS

# The run is long enough for two 6 ns phases in every cycle.
LONGEST_PERIOD_NS = 12.0

PERIOD = "(clock_high+clock_low)"

# Sweep steps, each phase shortened from the 5 ns of a 100 MHz clock
SWEEP_NS = (4.0, 3.5, 3.0, 2.5, 2.0, 1.75, 1.5, 1.25, 1.0)
OTHER_PHASE_NS = 5.0


def sequence():
    return bitline.shape_sequence()


def rise(cycle, offset_ns=0.0):
    """Rising edge of a cycle as a parameter expression, in seconds."""
    edges = cycle + stimulus.RESET_CYCLES
    shift = f"{offset_ns:+g}" if offset_ns else ""
    return f"{{({stimulus.FIRST_EDGE_NS:g}+{edges}*{PERIOD}{shift})*1e-9}}"


def fall(cycle):
    edges = cycle + stimulus.RESET_CYCLES
    return f"{{({stimulus.FIRST_EDGE_NS:g}+{edges}*{PERIOD}+clock_high)*1e-9}}"


def step_pwl(points):
    """A PWL text from (time expression, level) steps, each edge EDGE_NS long."""
    level = points[0][1]
    text = ["0 {vdd}" if level else "0 0"]
    for time, new in points[1:]:
        if new == level:
            continue
        old_value, new_value = ("{vdd}" if level else "0"), ("{vdd}" if new else "0")
        later = time.replace(")*1e-9}", f"+{stimulus.EDGE_NS:g})*1e-9}}")
        text.append(f"{time} {old_value} {later} {new_value}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def waves(accesses):
    clock = [("0", 0)]
    for cycle in range(-stimulus.RESET_CYCLES, len(accesses)):
        clock += [(rise(cycle), 1), (fall(cycle), 0)]
    reset = [("0", 0), (rise(0, -SETUP_NS), 1)]

    pins = stimulus.input_steps(accesses, lambda cycle: rise(cycle, -SETUP_NS), "0")
    result = {"CLK": step_pwl(clock), "RST_N": step_pwl(reset)}
    result.update({pin: step_pwl(points) for pin, points in pins.items()})
    return result


def checks(accesses):
    """Control lines that count the wrong Q bits of every read into errors."""
    # The edges that read_loop passes are those of a 10 ns clock, so only the cycles are used.
    return bitline.read_checks(stimulus.expected_reads(accesses))


def sweep_control(accesses):
    steps = " ".join(f"{value:g}" for value in SWEEP_NS)
    lines = [f"compose steps values {steps}"]
    for phase, other in (("high", "low"), ("low", "high")):
        lines += [
            "",
            f"* Shortest clock {phase}",
            f"let min_{phase}_ns = -1",
            "let step = 0",
            "let passing = 1",
            "while step < length(steps) and passing",
            "  let value = steps[step]",
            '  set value_ns = "$&value"',
            f"  alterparam clock_{phase} = $value_ns",
            f"  alterparam clock_{other} = {OTHER_PHASE_NS:g}",
            "  reset",
            "  run",
            *stimulus.indented(checks(accesses)),
            f'  echo "clock_{phase} $value_ns ns: $&errors errors"',
            "  if errors = 0",
            f"    let min_{phase}_ns = value",
            "  else",
            "    let passing = 0",
            "  end",
            "  destroy all",
            "  let step = step + 1",
            "end",
        ]
    lines += ["", "print min_high_ns min_low_ns"]
    return "\n".join(lines)


def shape_deck(title, banner, control_text, high_ns, low_ns):
    accesses = sequence()
    saves = ["v(clk)", "v(vdd)"] + [f"v(q{bit})" for bit in range(BITS)]
    stop = stimulus.FIRST_EDGE_NS + (len(accesses) + stimulus.RESET_CYCLES) * LONGEST_PERIOD_NS
    initial = stimulus.initial_states("xarray", stimulus.checkerboard)
    parameters = f".param clock_high={high_ns:g} clock_low={low_ns:g}"
    return stimulus.deck(title, banner, accesses, control_text, saves, initial=initial, stop_at_ns=stop,
                         waves=waves(accesses), parameters=parameters, run=False)


def sweep_text():
    return shape_deck("flebit clock shape sweep",
                      "clock_sweep.sp  shortest clock high and low of error-free access",
                      sweep_control(sequence()), OTHER_PHASE_NS, OTHER_PHASE_NS)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "sweep":
        print(__doc__.strip(), file=sys.stderr)
        return 2
    with open(argv[1], "w") as stream:
        stream.write(sweep_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
