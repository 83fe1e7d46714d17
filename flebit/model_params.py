# ==============================================================================
# model_params.py  block figures to model parameters and figures
# ==============================================================================

import math
import re

from flebit import DataError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETER_LINE = re.compile(rf"^param (\w+) = ({NUMBER})\s*$")
FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")

# ------------------------------------------------------------------------------
# Controller arcs
# ------------------------------------------------------------------------------
# Each annotated instance has an output rise and an output fall, each timed
# from the input event that causes it. Events are named crossings at half VDD
# in the controller testbench.

ARCS = {
    "u_access_gate_nand":  ("sg13g2_nand2_2",      ("acb_rise", "clk_fall"), ("acb_fall", "clk_rise")),
    "u_phase_delay_1":     ("sg13g2_dlygate4sd3_1", ("d1_rise", "acb_rise"), ("d1_fall", "acb_fall")),
    "u_phase_delay_2":     ("sg13g2_dlygate4sd3_1", ("d2_rise", "d1_rise"), ("d2_fall", "d1_fall")),
    "u_phase_delay_3":     ("sg13g2_dlygate4sd3_1", ("d3_rise", "d2_rise"), ("d3_fall", "d2_fall")),
    "u_precharge_nand":    ("sg13g2_nand2_2",      ("pre_rise", "acb_fall"), ("pre_fall", "d2_rise")),
    "u_wordline_nor":      ("sg13g2_nor2_2",       ("wl_en_rise", "d2_fall"), ("wl_en_fall", "acb_rise")),
    "u_sense_nor":         ("sg13g2_nor2b_1",      ("window_rise", "clk_fall"), ("window_fall", "clk_next_rise")),
    "u_sense_cut":         ("sg13g2_nor2b_1",      ("enable_rise", "window_rise"), ("enable_fall", "d3_rise")),
    "u_sense_buf":         ("sg13g2_buf_4",        ("sae_rise", "enable_rise"), ("sae_fall", "enable_fall")),
    "u_column_write_nand": ("sg13g2_nand2_2",      ("cwb_rise", "w_wl_en_fall"), ("cwb_fall", "w_wl_en_rise")),
    "u_column_write_inv":  ("sg13g2_inv_4",        ("wen_rise", "cwb_fall"), ("wen_fall", "cwb_rise")),
    "u_data_gate_and":     ("sg13g2_and2_1",       ("dcr_rise", "w_clk_rise"), ("dcr_fall", "w_clk_fall")),
    "u_data_clock_buf":    ("sg13g2_buf_4",        ("dc_rise", "dcr_rise"), ("dc_fall", "dcr_fall")),
    "u_data_gate_latch":   ("sg13g2_dllrq_1",      ("weh_rise", "wn_rise"), ("weh_fall", "wn_fall")),
    "u_access_gate_latch": ("sg13g2_dllrq_1",      ("ah_rise", "ce_rise"), ("ah_fall", "ce_fall")),
}

# Input pins of each cell, all given the instance's own rise and fall delay.
# The latches get their D arc only, because a closing gate changes no output.
PINS = {
    "sg13g2_nand2_2": (("A", "Y"), ("B", "Y")),
    "sg13g2_nor2_2": (("A", "Y"), ("B", "Y")),
    "sg13g2_nor2b_1": (("A", "Y"), ("B_N", "Y")),
    "sg13g2_dlygate4sd3_1": (("A", "X"),),
    "sg13g2_buf_4": (("A", "X"),),
    "sg13g2_inv_4": (("A", "Y"),),
    "sg13g2_and2_1": (("A", "X"), ("B", "X")),
    "sg13g2_dllrq_1": (("D", "Q"),),
}


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_parameters(text, expected, source="ngspice output"):
    """Values of 'param NAME = VALUE' lines; every expected name must appear once and be finite."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("param "):
            continue
        match = PARAMETER_LINE.match(line)
        if not match:
            raise DataError(f"{source}: unreadable parameter line '{line}'")
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise DataError(f"{source}: parameter {name} printed twice")
        if not math.isfinite(value):
            raise DataError(f"{source}: parameter {name} is not finite")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise DataError(f"{source}: no value for {', '.join(missing)}")
    return values


def parse_figures(text, expected, source="model output"):
    """Values of 'NAME = VALUE' lines from the model run."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in expected if name not in values]
    if missing:
        raise DataError(f"{source}: no value for {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def capacitance_table(levels, times, current):
    """Capacitance of each segment between bitline levels, from a constant discharge current.

    levels fall from the top, times are their crossings under the current.
    """
    if len(levels) != len(times) or len(levels) < 2:
        raise DataError("capacitance table needs two or more levels with a crossing time each")
    if current <= 0:
        raise DataError(f"discharge current {current} A is not positive")
    table = []
    for index in range(len(levels) - 1):
        step = levels[index] - levels[index + 1]
        elapsed = times[index + 1] - times[index]
        if step <= 0:
            raise DataError("bitline levels must fall")
        if elapsed <= 0:
            raise DataError(f"crossing of {levels[index + 1]:.3f} V comes before that of {levels[index]:.3f} V")
        table.append(current * elapsed / step)
    return table


def positive_table(name, values):
    table = [abs(value) for value in values]
    if any(value <= 0 for value in table):
        raise DataError(f"{name}: a current in the table is zero or of the wrong sign")
    return table


def delay(parameters, output_event, input_event):
    """Delay from one named crossing to another, which must come after it."""
    start = parameters[f"t_{input_event}"]
    end = parameters[f"t_{output_event}"]
    if end <= start:
        raise DataError(f"{output_event} at {end:.4g} s does not follow {input_event} at {start:.4g} s")
    return end - start


def arc_delays(parameters):
    """(rise, fall) delay in seconds of every annotated controller instance."""
    return {instance: (delay(parameters, *rise), delay(parameters, *fall))
            for instance, (_cell, rise, fall) in ARCS.items()}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def slowest(values):
    """Largest of the per-column delays; an empty list has no slowest."""
    values = list(values)
    if not values:
        raise DataError("no column delay to take the slowest of")
    return max(values)


def error_pct(model, transistors):
    if transistors <= 0:
        raise DataError(f"transistor figure {transistors} is not positive")
    if model <= 0:
        raise DataError(f"model figure {model} is not positive")
    return 100.0 * abs(model - transistors) / transistors


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def sdf_text(delays, design="flebit_ctrl", origin="the model bench"):
    lines = ["(DELAYFILE", '(SDFVERSION "3.0")', f'(DESIGN "{design}")',
             f'(PROGRAM "flebit/model.py, generated from {origin}")', "(TIMESCALE 1ns)"]
    for instance, (rise, fall) in delays.items():
        cell = ARCS[instance][0]
        paths = " ".join(f"(IOPATH {pin} {output} ({rise * 1e9:.4f}) ({fall * 1e9:.4f}))"
                         for pin, output in PINS[cell])
        lines.append(f'(CELL (CELLTYPE "{cell}") (INSTANCE {instance})')
        lines.append(f" (DELAY (ABSOLUTE {paths})))")
    lines.append(")")
    return "\n".join(lines) + "\n"


def svh_real_array(name, values):
    """A real array of the model, filled at time zero, since Icarus takes no array parameters."""
    lines = [f"real {name} [{len(values)}];", "initial begin"]
    lines += [f"    {name}[{index}] = {value:.6g};" for index, value in enumerate(values)]
    return "\n".join(lines + ["end"])
