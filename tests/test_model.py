# ==============================================================================
# test_model.py  model parameter extraction, parsing and files
# ==============================================================================

from pathlib import Path

import pytest

from flebit import DataError, model
from flebit import model_params as params

CASES = Path(__file__).parent / "cases"
COLUMN_NAMES = [f"t_bl{index}" for index in range(6)] + ["t_wl_low", "t_wl_high"]


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Parameter lines
# ------------------------------------------------------------------------------

def test_column_run_is_read():
    values = params.parse_parameters(case("model_column_tt.txt"), COLUMN_NAMES)
    assert values["t_bl0"] == pytest.approx(1.10887e-9)
    assert values["t_wl_high"] == pytest.approx(1.42101e-8)


def test_measure_lines_are_not_taken_for_parameters():
    values = params.parse_parameters(case("model_column_tt.txt"), COLUMN_NAMES)
    assert set(values) == set(COLUMN_NAMES)


def test_missing_parameter_fails():
    with pytest.raises(DataError, match="no value for t_extra"):
        params.parse_parameters(case("model_column_tt.txt"), COLUMN_NAMES + ["t_extra"])


def test_parameter_printed_twice_fails():
    with pytest.raises(DataError, match="printed twice"):
        params.parse_parameters(case("model_column_repeated.txt"), COLUMN_NAMES)


def test_garbled_parameter_fails():
    with pytest.raises(DataError, match="unreadable parameter line 'param t_bl3 = failed'"):
        params.parse_parameters(case("model_column_garbled.txt"), COLUMN_NAMES)


def test_empty_output_fails():
    with pytest.raises(DataError, match="no value"):
        params.parse_parameters("", COLUMN_NAMES)


def test_infinite_parameter_fails():
    with pytest.raises(DataError, match="not finite"):
        params.parse_parameters("param t_bl0 = 1e999\n", ["t_bl0"])


# ------------------------------------------------------------------------------
# Bitline capacitance
# ------------------------------------------------------------------------------

def test_capacitance_known_answer():
    # 10 uA takes a 20 fF line down 0.6 V in 1.2 ns, then a 40 fF one 0.3 V in 1.2 ns
    table = params.capacitance_table([1.2, 0.6, 0.3], [0.0, 1.2e-9, 2.4e-9], 10e-6)
    assert table == pytest.approx([20e-15, 40e-15])


def test_capacitance_of_the_column_run():
    values = params.parse_parameters(case("model_column_tt.txt"), COLUMN_NAMES)
    levels = [fraction * 1.2 for fraction in model.LEVELS]
    table = params.capacitance_table(levels, [values[f"t_bl{index}"] for index in range(6)], model.DISCHARGE_A)
    assert all(15e-15 < value < 19e-15 for value in table)


def test_capacitance_from_swapped_crossings_fails():
    with pytest.raises(DataError, match="comes before"):
        params.capacitance_table([1.2, 0.6, 0.3], [0.0, 2.4e-9, 1.2e-9], 10e-6)


def test_capacitance_from_rising_levels_fails():
    with pytest.raises(DataError, match="must fall"):
        params.capacitance_table([0.6, 1.2], [0.0, 1e-9], 10e-6)


@pytest.mark.parametrize("current", [0.0, -10e-6])
def test_capacitance_without_current_fails(current):
    with pytest.raises(DataError, match="not positive"):
        params.capacitance_table([1.2, 0.6], [0.0, 1e-9], current)


def test_currents_keep_magnitude_and_refuse_zero():
    assert params.positive_table("cell", [-5e-5, -2e-5]) == [5e-5, 2e-5]
    with pytest.raises(DataError, match="zero"):
        params.positive_table("cell", [-5e-5, 0.0])


# ------------------------------------------------------------------------------
# Controller arcs
# ------------------------------------------------------------------------------

def control_values():
    names = [f"t_{name}" for name, *_rest in model.control_events()]
    return params.parse_parameters(case("model_control_tt.txt"), names)


def test_every_instance_gets_an_arc():
    arcs = params.arc_delays(control_values())
    assert set(arcs) == set(params.ARCS)
    assert all(0 < delay < 1e-9 for pair in arcs.values() for delay in pair)


def test_delay_cells_are_slower_than_gates():
    arcs = params.arc_delays(control_values())
    assert arcs["u_phase_delay_1"][0] > 4 * arcs["u_access_gate_nand"][0]


def test_delay_known_answer_and_swapped_edge():
    events = {"t_in": 1.0e-9, "t_out": 1.25e-9}
    assert params.delay(events, "out", "in") == pytest.approx(0.25e-9)
    with pytest.raises(DataError, match="does not follow"):
        params.delay(events, "in", "out")


def test_sdf_carries_rise_and_fall_in_ns():
    text = params.sdf_text({"u_sense_buf": (0.118e-9, 0.080e-9)})
    assert '(INSTANCE u_sense_buf)' in text
    assert "(IOPATH A X (0.1180) (0.0800))" in text


# ------------------------------------------------------------------------------
# Sense amplifier levels
# ------------------------------------------------------------------------------

def test_higher_input_stays_at_vdd():
    assert model.input_levels(1.2, 0.1) == pytest.approx((1.2, 1.1))
    assert model.input_levels(1.2, -0.1) == pytest.approx((1.1, 1.2))


def test_overdrives_end_at_what_the_supply_allows():
    assert model.sense_overdrives(1.2, -0.05)[-1] == pytest.approx(1.15)
    assert model.sense_overdrives(1.2, 0.05)[-1] == pytest.approx(1.15)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_model_output_is_read():
    values = params.parse_figures(case("model_read_output.txt"), ["clock_to_data_ns", "read_errors"])
    assert values["clock_to_data_ns"] == pytest.approx(0.737)
    assert values["read_errors"] == 0


def test_cut_model_output_fails():
    with pytest.raises(DataError, match="no value for split_ns, read_errors"):
        params.parse_figures(case("model_read_cut.txt"), ["clock_to_data_ns", "split_ns", "read_errors"])


def test_logic_output_is_read():
    values = params.parse_figures(case("logic_output.txt"), ["checks", "failures"])
    assert (values["checks"], values["failures"]) == (128, 1)


@pytest.mark.parametrize("model_ns, error", [(0.88, 10.0), (0.72, 10.0), (0.8, 0.0)])
def test_error_known_answer_both_sides(model_ns, error):
    assert params.error_pct(model_ns, 0.8) == pytest.approx(error)


def test_error_against_no_transistor_figure_fails():
    with pytest.raises(DataError):
        params.error_pct(0.7, 0.0)
    with pytest.raises(DataError):
        params.error_pct(-0.7, 0.8)


@pytest.mark.parametrize("values", [[2.1e-8, 2.2e-8], [2.2e-8, 2.1e-8]])
def test_slowest_column_in_both_orders(values):
    assert params.slowest(values) == 2.2e-8


def test_slowest_of_nothing_fails():
    with pytest.raises(DataError):
        params.slowest([])


# ------------------------------------------------------------------------------
# Files and command line
# ------------------------------------------------------------------------------

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "run through signoff" in capsys.readouterr().err


def test_bad_supply_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, "x")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(model.BenchError, match="not a number"):
        model.corner()


def test_unknown_verb_is_refused():
    assert model.main(["simulate"]) == 2
    assert model.main(["blocks", "extra"]) == 2


def test_blocks_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["blocks"]) == 1
    assert "run through signoff" in capsys.readouterr().err


MEASURED = {"cell_i": [50e-6], "bitline_c": [17e-15], "sense_offset": -1e-3, "write_trip_v": 0.45,
            "driver_low_v": 0.02}
MODEL_READ = {"clock_to_data_ns": 0.76, "access_ns": 5.76, "split_ns": 1.2}


def test_transistor_figures_only_with_the_transistor_read():
    blocks = dict(model.figures(MEASURED, MODEL_READ))
    assert blocks["sense_offset_mv"] == pytest.approx(-1.0)
    assert not {"transistor_clock_to_data_ns", "clock_to_data_error_pct"} & set(blocks)
    both = dict(model.figures(MEASURED, MODEL_READ, {"clock_to_data": 0.8e-9, "access": 5.8e-9}))
    assert both["clock_to_data_error_pct"] == pytest.approx(5.0)
    assert both["transistor_access_ns"] == pytest.approx(5.8)


def test_keep_without_a_run_fails(tmp_path):
    with pytest.raises(model.BenchError, match="no such file"):
        model.keep(tmp_path / "run", tmp_path / "target")


def test_keep_refuses_files_of_two_runs(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / model.PARAMETER_FILE).write_text("// Generated by flebit/model.py from run A.\n")
    (run / model.SDF_FILE).write_text('(PROGRAM "flebit/model.py, generated from run B")\n')
    with pytest.raises(model.BenchError, match="another run"):
        model.keep(run, tmp_path / "target")


def test_controller_netlist_is_named_once(monkeypatch, tmp_path):
    routed = tmp_path / "flebit_ctrl_routed.spice"
    routed.write_text("* routed controller\n")
    monkeypatch.setattr(model, "CONTROLLER_NETLIST", str(routed))
    netlists = model.macro_netlists({"pdk": tmp_path})
    assert netlists[-1] == routed
    assert [path for path in netlists if Path(path).name.startswith("flebit_ctrl")] == [routed]


def test_missing_controller_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "CONTROLLER_NETLIST", str(tmp_path / "flebit_ctrl_routed.spice"))
    with pytest.raises(model.BenchError, match="no controller netlist"):
        model.macro_netlists({"pdk": tmp_path})


def test_macro_netlists_leave_the_column_to_signoff(monkeypatch, tmp_path):
    routed = tmp_path / "flebit_ctrl_routed.spice"
    routed.write_text("* routed controller\n")
    monkeypatch.setattr(model, "CONTROLLER_NETLIST", str(routed))
    names = [Path(path).name for path in model.macro_netlists({"pdk": tmp_path})]
    assert "flebit_column.spice" not in names and "flebit_array.spice" not in names
    assert "flebit_decoder.spice" in names


# ------------------------------------------------------------------------------
# Column form in the netlist from signoff
# ------------------------------------------------------------------------------

SCHEMATIC_COLUMN = """.subckt flebit_column BL BLB D WEN_COL SAE RST_N Q VDD_WRITE VDD_SENSE VSS
Xwrite BL BLB D WEN_COL VDD_WRITE VSS flebit_write_driver
Xsense BL BLB SAE RST_N Q VDD_SENSE
+ VSS flebit_sense_amp
.ends flebit_column
"""

EXTRACTED_COLUMN = """.subckt flebit_column BL BLB D WEN_COL SAE RST_N Q VDD_WRITE VDD_SENSE VSS
X0 xsense_state xsense_state_n VDD_SENSE VDD_SENSE sg13_lv_pmos w=0.15u l=0.13u
X1 xsense_state_n xsense_state VDD_SENSE VDD_SENSE sg13_lv_pmos w=0.15u l=0.13u
.ends flebit_column
"""


def test_schematic_column_is_probed_dotted(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_COLUMN)
    (tmp_path / "netlist.spice").write_text("* cells of the bench\n.include cells.spice\n")
    assert model.column_separator(tmp_path / "netlist.spice") == "."


def test_extracted_column_is_probed_flat(tmp_path):
    (tmp_path / "netlist.spice").write_text(EXTRACTED_COLUMN)
    assert model.column_separator(tmp_path / "netlist.spice") == "_"


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC_COLUMN.replace("Xsense", "Xamp"), "neither an instance xsense"),
    (EXTRACTED_COLUMN.replace("xsense_state_n", "xsense_node"), "neither an instance xsense"),
    ("* no column\n", "no .subckt flebit_column"),
    (".include missing.spice\n", "cannot read the netlist"),
])
def test_column_of_neither_form_fails(tmp_path, text, message):
    (tmp_path / "netlist.spice").write_text(text)
    with pytest.raises(model.BenchError, match=message):
        model.column_separator(tmp_path / "netlist.spice")


def test_sense_deck_probes_the_column_in_its_form(tmp_path):
    (tmp_path / "netlist.spice").write_text(EXTRACTED_COLUMN)
    where = {"header": "header.spice", "netlist": tmp_path / "netlist.spice", "pdk": tmp_path, "vdd": 1.2}
    body = "\n".join(model.sense_body(where, [17e-15]))
    assert ".ic v(xcol0.xsense_state)=0 v(xcol0.xsense_state_n)={vdd} v(q0)=0" in body
    assert "flebit_sense_amp" not in body and body.count("flebit_column") == 16


def test_controller_drives_the_columns_as_in_the_macro(monkeypatch, tmp_path):
    routed = tmp_path / "flebit_ctrl_routed.spice"
    routed.write_text("* routed controller\n")
    monkeypatch.setattr(model, "CONTROLLER_NETLIST", str(routed))
    where = {"header": "header.spice", "netlist": "cells.spice", "pdk": tmp_path, "vdd": 1.2}
    lines = model.control_deck(where, [17e-15], 10e-15).split("\n")
    columns = [line.split() for line in lines if line.endswith(" flebit_column")]
    writing = [words for words in columns if words[3] == words[0].lower().replace("xwrite", "d_r")]
    sensing = [words for words in columns if words[5:7] == ["sae", "rst_n"]]
    assert len(columns) == len(writing) + len(sensing) == 32 and len(writing) == 16
    # the write drivers drive the precharge row's bitlines, the sense amplifiers read fixed inputs
    assert all(words[1].startswith("bl") and words[4:7] == ["wen_col", "0", "vdd"] for words in writing)
    assert all(words[1:5] == ["high", "low", "0", "0"] for words in sensing)


def test_committed_typical_parameters_name_their_run():
    text = (model.ROOT / model.TYPICAL / model.PARAMETER_FILE).read_text()
    found = model.ORIGIN_LINE.search(text)
    assert found and "corner tt" in found.group(1)
    assert found.group(1) in (model.ROOT / model.TYPICAL / model.SDF_FILE).read_text()


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------
# Flat tables give answers by hand: a bitline of 20 fF falls 100 mV in
# 200 ps under 10 uA, and Q follows the falling edge after three gates of
# 50 ps and a resolution of 0.5 ns.

GATE_S = 0.05e-9
RESOLUTION_S = 0.5e-9


def flat_parameters(cell_current, offset=0.0):
    return {
        "bitline_c": [20e-15] * 5,
        "cell_i": [cell_current] * 6,
        "driver_i": [400e-6] * 6,
        "write_trip_v": 0.4,
        "driver_low_v": 0.0,
        "wordline_rise": 0.2e-9,
        "wordline_fall": 0.2e-9,
        "sense_offset": offset,
        "sense_overdrive": list(model.SPLITS_V) + [1.1],
        "sense_rise": [RESOLUTION_S] * 7,
        "sense_fall": [RESOLUTION_S] * 7,
        "arcs": {instance: (GATE_S, GATE_S) for instance in params.ARCS},
    }


def read_once(folder, measured):
    folder.mkdir()
    model.write_parameters({"vdd": 1.2}, measured, folder, "a test")
    return model.run_model(folder)


def test_split_follows_current_into_capacitance(tmp_path):
    full = read_once(tmp_path / "full", flat_parameters(10e-6))
    half = read_once(tmp_path / "half", flat_parameters(5e-6))
    assert half["split_ns"] - full["split_ns"] == pytest.approx(0.2, abs=0.01)
    assert full["read_errors"] == half["read_errors"] == 0


def test_clock_to_data_adds_gates_and_resolution(tmp_path):
    figures = read_once(tmp_path / "run", flat_parameters(10e-6))
    assert figures["clock_to_data_ns"] == pytest.approx((3 * GATE_S + RESOLUTION_S) * 1e9, abs=0.002)
    assert figures["access_ns"] - figures["clock_to_data_ns"] == pytest.approx(5.0, abs=0.001)


def test_offset_beyond_the_split_reads_ones(tmp_path):
    # Eight of the sixteen columns of row 15 hold 0 and read 1 under this offset.
    figures = read_once(tmp_path / "run", flat_parameters(10e-6, offset=-2.0))
    assert figures["read_errors"] == 8
