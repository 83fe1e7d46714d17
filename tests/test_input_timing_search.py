# ==============================================================================
# test_input_timing_search.py  input timing deck on a stand-in macro
# ==============================================================================

import re
import shutil
import subprocess

import pytest

from flebit import input_timing, stimulus
from flebit.stimulus import BITS, WORDS

NGSPICE = shutil.which("ngspice")

# Delay of every stand-in gate (ns), with outputs and registers slow enough
# that a 10 % push-out is well above the time step
GATE_NS = 0.03

# Timing error of the stand-in at the pins (ns)
TOLERANCE_NS = 0.03


def stand_in_controller(address_ns, data_clock_ns, write_ns, hold_ns):
    """An event-driven controller with known input timing.

    The address reaches its flip-flops address_ns late (setup address_ns, hold
    -address_ns), the data flip-flops are clocked data_clock_ns late, and WE
    reaches the access flip-flops write_ns late. The CE latch closes hold_ns
    after the edge. Digital nets carry an "e_" prefix, because ngspice folds
    case and CLK would otherwise be the port itself.
    """
    def late(name, source, ns):
        return [f"A{name} e_{source} e_{name} late_{name}",
                f".model late_{name} d_buffer(rise_delay={ns:g}n fall_delay={ns:g}n)"]

    def events(names):
        return "[" + " ".join(f"e_{name}" for name in names) + "]"

    inputs = ["clk", "rst_n", "ce", "we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
    outputs = ([f"a_r{bit}" for bit in range(4)] + [f"d_r{bit}" for bit in range(BITS)]
               + ["pre_b", "wl_en", "wen_col", "sae"])
    lines = [".subckt flebit_ctrl " + " ".join(name.upper() for name in inputs + outputs) + " VDD VSS",
             ".model adc adc_bridge(in_low=0.599 in_high=0.601 rise_delay=1p fall_delay=1p)",
             ".model dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p)",
             ".model dff d_dff(clk_delay=150p reset_delay=50p rise_delay=1p fall_delay=1p)",
             ".model latch d_dlatch(data_delay=50p enable_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)",
             f".model gate d_and(rise_delay={GATE_NS:g}n fall_delay={GATE_NS:g}n)",
             f".model either d_or(rise_delay={GATE_NS:g}n fall_delay={GATE_NS:g}n)",
             f".model invert d_inverter(rise_delay={GATE_NS:g}n fall_delay={GATE_NS:g}n)",
             ".model phase d_buffer(rise_delay=1n fall_delay=1n)",
             ".model sense d_buffer(rise_delay=1.5n fall_delay=1.5n)",
             f"Ain [{' '.join(name.upper() for name in inputs)}] {events(inputs)} adc",
             "Areset e_rst_n e_reset invert",
             "Aclock_b e_clk e_clk_b invert"]
    lines += late("clk_open", "clk_b", hold_ns)
    lines += late("we_late", "we", write_ns)
    lines += ["Awe_b e_we_late e_we_b invert",
              "Aread [e_ce e_we_b] e_read_next gate",
              "Awrite [e_ce e_we_late] e_write_next gate",
              "Aread_q e_read_next e_clk null e_reset e_read_q null dff",
              "Awrite_q e_write_next e_clk null e_reset e_write_q null dff",
              "Aaccess e_ce e_clk_open null e_reset e_access null latch",
              "Awrite_held e_write_next e_clk_open null e_reset e_write_held null latch"]
    lines += ["Adata_gate [e_clk e_write_held] e_data_gate gate"]
    lines += late("data_clock", "data_gate", data_clock_ns)
    for bit in range(4):
        lines += late(f"a{bit}_late", f"a{bit}", address_ns)
        lines.append(f"Aa_r{bit} e_a{bit}_late e_clk null e_reset e_a_r{bit} null dff")
    lines += [f"Ad_r{bit} e_d{bit} e_data_clock null e_reset e_d_r{bit} null dff" for bit in range(BITS)]
    lines += ["Aaccess_clock [e_clk e_access] e_access_clock gate",
              "Adelayed e_access_clock e_delayed phase",
              "Asense_delayed e_access_clock e_sense_delayed sense",
              "Apre [e_access_clock e_delayed] e_pre_b either",
              "Awl [e_access_clock e_delayed] e_wl_en gate",
              "Awen [e_wl_en e_write_q] e_wen_col gate",
              "Asae [e_clk_b e_read_q e_sense_delayed] e_sae gate",
              f"Aout {events(outputs)} [{' '.join(name.upper() for name in outputs)}] dac",
              ".ends flebit_ctrl"]
    return lines


def stand_in_block(name, ports):
    """A block whose every port is held by a resistor to VSS."""
    lines = [f".subckt {name} " + " ".join(ports)]
    lines += [f"R{port} {port} VSS 1meg" for port in ports if port != "VSS"]
    return lines + [f".ends {name}"]


def stand_in_deck(**delays):
    """The input timing deck with every block replaced by a stand-in."""
    wordlines = [f"WL{row}" for row in range(WORDS)]
    lines = stand_in_controller(**delays)
    lines += stand_in_block("flebit_decoder", [f"A{bit}" for bit in range(4)] + ["WL_EN"] + wordlines + ["VDD", "VSS"])
    lines += stand_in_block("flebit_precharge", ["BL", "BLB", "PRE_B", "VDD"])
    lines += stand_in_block("flebit_write_driver", ["BL", "BLB", "D", "WEN_COL", "VDD", "VSS"])
    lines += stand_in_block("flebit_sense_amp", ["BL", "BLB", "SAE", "RST_N", "Q", "VDD", "VSS"])

    text = input_timing.deck_text()
    text = re.sub(r"(?m)^\.include .*\n", "", text)
    text = re.sub(r"(?m)^\.ic .*\n(\+ .*\n)*", "", text)
    # XSPICE keeps its event state from one run to the next, so the stand-in
    # is reset before each trial's waveforms are loaded.
    step = "while step < search_runs[search]\n"
    assert step in text
    text = text.replace(step, step + "    reset\n", 1)
    # Event times follow the analog time points, so the stand-in takes short steps.
    text = text.replace(f" 0 {input_timing.MAX_STEP_NS:g}n uic", " 0 0.002n uic")
    title, rest = text.split("\n", 1)
    return "\n".join([title, ".param vdd=1.2", *lines, rest])


def run_search(tmp_path, **delays):
    assert NGSPICE, "ngspice is not installed, so the search cannot be run"
    (tmp_path / "stand_in.sp").write_text(stand_in_deck(**delays))
    done = subprocess.run([NGSPICE, "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"(?m)^(\w+_ns) = (\S+)$", done.stdout))
    return done, {name: float(value) for name, value in figures.items()}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def reported(edge, window, bisections):
    """The trial that the search reports for an edge: the closest passing one."""
    low, high = window
    closest = input_timing.RELAXED_NS
    for _ in range(bisections):
        trial = (low + high) / 2
        if trial >= edge:
            closest = high = trial
        else:
            low = trial
    return closest


def assert_figure(figures, name, edge, window, bisections):
    # Offsets run from the start of the CLK ramp and pin figures from its middle,
    # half an edge later. An edge within the tolerance of a trial may fall on
    # either side of it.
    later = stimulus.EDGE_NS / 2 if name.endswith("setup_ns") else -stimulus.EDGE_NS / 2
    candidates = {reported(edge - later + shift, window, bisections) + later
                  for shift in (-TOLERANCE_NS, TOLERANCE_NS)}
    assert any(abs(figures[name] - candidate) <= TOLERANCE_NS for candidate in candidates), \
        (name, figures[name], edge, sorted(candidates))


@pytest.mark.parametrize("delays, worst_setup, worst_hold", [
    (dict(address_ns=0.25, data_clock_ns=0.3, write_ns=0.4, hold_ns=0.05), "we_setup_ns", "d_hold_ns"),
    # the address setup and the CE hold lie above their windows, so they are
    # reported at the relaxed end
    (dict(address_ns=0.75, data_clock_ns=0.1, write_ns=0.25, hold_ns=0.35), "a_setup_ns", "ce_hold_ns"),
])
def test_stand_in_figures(tmp_path, delays, worst_setup, worst_hold):
    done, figures = run_search(tmp_path, **delays)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    address, data_clock, write, hold = (delays[name] for name in ("address_ns", "data_clock_ns", "write_ns", "hold_ns"))
    setup, hold_window = input_timing.SETUP_WINDOW_NS, input_timing.HOLD_WINDOW_NS
    bisections = {search.name: search.bisections for search in input_timing.searches()}
    both = bisections["address and data"]
    assert bisections["we setup rise"] == bisections["we setup fall"]
    assert bisections["ce hold rise"] == bisections["ce hold fall"]
    assert_figure(figures, "a_setup_ns", address, setup, both)
    assert_figure(figures, "a_hold_ns", -address, hold_window, both)
    assert_figure(figures, "d_setup_ns", -data_clock - GATE_NS, setup, both)
    assert_figure(figures, "d_hold_ns", data_clock + GATE_NS, hold_window, both)
    assert_figure(figures, "we_setup_ns", write + 2 * GATE_NS, setup, bisections["we setup rise"])
    assert_figure(figures, "ce_hold_ns", hold + GATE_NS, hold_window, bisections["ce hold rise"])
    assert figures["setup_ns"] == figures[worst_setup]
    assert figures["hold_ns"] == figures[worst_hold]


def test_input_that_misses_at_the_relaxed_end_stops_the_run(tmp_path):
    done, figures = run_search(tmp_path, address_ns=1.5, data_clock_ns=0.1, write_ns=0.1, hold_ns=0.05)
    assert done.returncode != 0
    assert "fails at the relaxed end" in done.stdout
    assert "setup_ns" not in figures
