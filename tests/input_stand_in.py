# ==============================================================================
# input_stand_in.py  event-driven controller with known input timing
# ==============================================================================

import re

from flebit.stimulus import BITS, WORDS

# Delay of every stand-in gate (ns), with outputs and registers slow enough
# that a 10 % push-out is well above the time step
GATE_NS = 0.03


def controller(address_ns, data_clock_ns, write_ns, hold_ns):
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


def block(name, ports):
    """A block whose every port is held by a resistor to VSS."""
    lines = [f".subckt {name} " + " ".join(ports)]
    lines += [f"R{port} {port} VSS 1meg" for port in ports if port != "VSS"]
    return lines + [f".ends {name}"]


def deck(text, max_step_ns, reset_after, **delays):
    """A deck's text with every block replaced by a stand-in.

    XSPICE keeps its event state from one run to the next, so the stand-in is
    reset after the line reset_after, ahead of loading each later run's
    waveforms. Event times follow the analog time points, so the stand-in
    takes short steps.
    """
    wordlines = [f"WL{row}" for row in range(WORDS)]
    lines = controller(**delays)
    lines += block("flebit_decoder", [f"A{bit}" for bit in range(4)] + ["WL_EN"] + wordlines + ["VDD", "VSS"])
    lines += block("flebit_precharge", ["BL", "BLB", "PRE_B", "VDD"])
    lines += block("flebit_column", ["BL", "BLB", "D", "WEN_COL", "SAE", "RST_N", "Q", "VDD_WRITE", "VDD_SENSE",
                                     "VSS"])

    text = re.sub(r"(?m)^\.include .*\n", "", text)
    text = re.sub(r"(?m)^\.ic .*\n(\+ .*\n)*", "", text)
    assert reset_after in text
    indent = re.match(r"\s*", reset_after)[0]
    text = text.replace(reset_after, f"{reset_after}{indent}  reset\n", 1)
    step = f" 0 {max_step_ns:g}n uic"
    assert step in text
    text = text.replace(step, " 0 0.002n uic")
    title, rest = text.split("\n", 1)
    return "\n".join([title, ".param vdd=1.2", *lines, rest])
