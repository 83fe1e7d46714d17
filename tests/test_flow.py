# ==============================================================================
# test_flow.py  Flow report parsers and routed netlist writer
# ==============================================================================

import json
from pathlib import Path

import pytest

from flebit import flow
from flebit.flow import FlowError

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------------

def test_setup_paths_known_answer():
    slacks = flow.path_slacks(CASES / "flow_setup.rpt")
    assert [endpoint for _, _, endpoint in slacks] == ["D_R[12]", "u_data_gate_latch"]
    assert slacks[0][0] == pytest.approx(-0.0267)
    # the latch borrows 1.4526 ns of the 4.8911 ns it may take
    assert slacks[1][1] == pytest.approx(0.0)
    assert slacks[1][0] == pytest.approx(4.8911 - 1.4526)


def test_worst_slack_known_answer():
    assert flow.worst_slacks(CASES / "flow_setup_worst.rpt") == (pytest.approx(-0.0267), pytest.approx(0.1034))


@pytest.mark.parametrize("name", ["flow_setup_garbled.rpt", "flow_slack_garbled.rpt", "flow_route.json",
                                  "no_such_file.rpt"])
def test_garbled_timing_report_fails(name):
    with pytest.raises(FlowError):
        flow.path_slacks(CASES / name)


def test_worst_slack_missing_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks(CASES / "flow_setup.rpt")


def test_corner_disagreeing_with_worst_slack_fails(tmp_path):
    report = tmp_path / "timing_slow"
    text = (CASES / "flow_setup.rpt").read_text()
    for suffix, body in ((".max.rpt", text), (".min.rpt", text),
                         (".worst.rpt", "worst slack max -0.0267\nworst slack min -0.5000\n"),
                         (".annotation.rpt", "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n")):
        Path(f"{report}{suffix}").write_text(body)
    with pytest.raises(FlowError, match="differs from report_worst_slack"):
        flow.corner_slacks(report)

    Path(f"{report}.worst.rpt").write_text("worst slack max -0.0267\nworst slack min -0.0267\n")
    setup, hold = flow.corner_slacks(report)
    assert setup == (pytest.approx(-0.0267), "D_R[12]")
    assert hold == (pytest.approx(-0.0267), "D_R[12]")

    Path(f"{report}.annotation.rpt").write_text("Found 3 unannotated drivers.\nFound 0 partially unannotated drivers.\n")
    with pytest.raises(FlowError, match="unannotated"):
        flow.corner_slacks(report)


# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------

def test_route_violations_known_answer():
    assert flow.route_violations(CASES / "flow_route.log", CASES / "flow_route.json") == 0


def test_route_log_cut_off_fails():
    with pytest.raises(FlowError):
        flow.route_violations(CASES / "flow_route_garbled.log", CASES / "flow_route.json")
    with pytest.raises(FlowError, match="not JSON"):
        flow.route_violations(CASES / "flow_route.log", CASES / "flow_setup.rpt")


def test_route_antenna_violations_counted(tmp_path):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    metrics["detailedroute__antenna__violating__nets"] = 2
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    assert flow.route_violations(CASES / "flow_route.log", path) == 2

    del metrics["detailedroute__antenna__violating__nets"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match="antenna"):
        flow.route_violations(CASES / "flow_route.log", path)


# ------------------------------------------------------------------------------
# Reuse of the flow result
# ------------------------------------------------------------------------------

@pytest.fixture
def work(tmp_path, monkeypatch):
    results = tmp_path / "orfs" / "results"
    results.mkdir(parents=True)
    monkeypatch.setattr(flow, "WORK", tmp_path / "orfs")
    monkeypatch.setattr(flow, "RESULTS", results)
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    monkeypatch.setattr(flow, "STAMP", tmp_path / "orfs.inputs")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("MAKEFLAGS", "B")
    for name in flow.RESULT_FILES:
        (results / name).write_text("x")
    calls = []
    monkeypatch.setattr(flow, "run_logged", lambda command, log, env=None: calls.append(env))
    return tmp_path, calls


def test_flow_reused_with_same_inputs(work, monkeypatch):
    root, calls = work
    (root / "orfs.inputs").write_text(flow.flow_inputs(root) + "\n")
    flow.run_flow()
    assert calls == []


def test_flow_rerun_with_other_inputs(work):
    root, calls = work
    (root / "orfs.inputs").write_text("0" * 64 + "\n")
    with pytest.raises(FlowError, match="left no"):
        flow.run_flow()
    # the old result was removed before the stock flow ran, without make's flags
    assert len(calls) == 1 and "MAKEFLAGS" not in calls[0]
    assert not (root / "orfs.inputs").exists()


def test_flow_home_missing_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main([]) == 1


# ------------------------------------------------------------------------------
# Netlist dump and phase chain
# ------------------------------------------------------------------------------

def test_dump_cut_off_fails():
    with pytest.raises(FlowError, match="cut off"):
        flow.read_dump(CASES / "flow_netlist_garbled.dump")


def test_dump_unknown_line_fails(tmp_path):
    path = tmp_path / "bad.dump"
    path.write_text("port CLK input CLK\ninst u1 sg13g2_buf_1\nwire u1 A CLK\nend\n")
    with pytest.raises(FlowError, match="line 3"):
        flow.read_dump(path)


def chain(extra=()):
    netlist = flow.Netlist()
    netlist.ports = {"CLK": ("input", "CLK"), "PRE_B": ("output", "PRE_B")}
    netlist.masters = {"u_gate": "sg13g2_nand2_2", "u_delay": "sg13g2_dlygate4sd3_1", "u_out": "sg13g2_nand2_2"}
    netlist.pins = {
        "u_gate": {"A": ("input", "CLK"), "Y": ("output", "gated")},
        "u_delay": {"A": ("input", "gated"), "X": ("output", "delayed")},
        "u_out": {"A": ("input", "gated"), "B": ("input", "delayed"), "Y": ("output", "PRE_B")},
    }
    for inst, master, pins in extra:
        netlist.masters[inst] = master
        netlist.pins[inst] = pins
    return netlist


def test_phase_chain_unchanged():
    phase = ["u_gate", "u_delay", "u_out"]
    # a register buffer added on CLK does not touch the chain
    routed = chain([("clkbuf_registers", "sg13g2_buf_4", {"A": ("input", "CLK"), "X": ("output", "clknet")})])
    assert flow.phase_changes(chain(), routed, phase) == []


def test_phase_chain_changes_counted():
    phase = ["u_gate", "u_delay", "u_out"]
    resized = chain()
    resized.masters["u_delay"] = "sg13g2_dlygate4sd3_2"
    assert flow.phase_changes(chain(), resized, phase) == ["u_delay"]

    buffered = chain([("hold1", "sg13g2_buf_1", {"A": ("input", "delayed"), "X": ("output", "delayed_hold")})])
    buffered.pins["u_out"]["B"] = ("input", "delayed_hold")
    assert flow.phase_changes(chain(), buffered, phase) == ["u_delay", "u_out"]

    removed = chain()
    del removed.masters["u_delay"], removed.pins["u_delay"]
    assert "u_delay" in flow.phase_changes(chain(), removed, phase)


def test_phase_list_read_from_tcl():
    assert "u_phase_delay_1" in flow.phase_instances()
    with pytest.raises(FlowError):
        flow.phase_instances(CASES / "flow_kit.spice")


# ------------------------------------------------------------------------------
# SPEF and routed SPICE
# ------------------------------------------------------------------------------

def test_spef_known_answer():
    caps = flow.read_spef(CASES / "flow_netlist.spef")
    assert caps == {"CLK": pytest.approx(0.0025), "A[0]": pytest.approx(0.001), "Q": pytest.approx(0.004),
                    "n1": pytest.approx(0.00012346), "tie": pytest.approx(0.0005)}


def test_spef_cut_off_fails():
    with pytest.raises(FlowError, match="pair up"):
        flow.read_spef(CASES / "flow_netlist_garbled.spef")


def writer_inputs():
    routed = flow.read_dump(CASES / "flow_netlist.dump")
    caps = flow.read_spef(CASES / "flow_netlist.spef")
    kit = flow.read_subckt(CASES / "flow_kit.spice")
    return routed, caps, kit


def test_spice_known_answer():
    routed, caps, kit = writer_inputs()
    text = flow.spice_text(routed, caps, ["CLK", "A0", "Q", "VDD", "VSS"], kit)
    body = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert body == [
        ".subckt flebit_ctrl CLK A0 Q VDD VSS",
        "Xbuffer1 n1 A0 VDD VSS sg13g2_buf_1",
        "Xr_0___DFF_PN0_ Q CLK n1 tie VDD VSS sg13g2_dfrbpq_1",
        "Xtie1 tie VDD VSS sg13g2_tiehi",
        "Cw_A0 A0 VSS 1.0000f",
        "Cw_CLK CLK VSS 2.5000f",
        "Cw_Q Q VSS 4.0000f",
        "Cw_n1 n1 VSS 0.1235f",
        "Cw_tie tie VSS 0.5000f",
        ".ends flebit_ctrl",
    ]
    assert "1 fill cells are left out" in text


def test_spice_port_mismatch_fails():
    routed, caps, kit = writer_inputs()
    with pytest.raises(FlowError, match="ports differ"):
        flow.spice_text(routed, caps, ["CLK", "A1", "Q", "VDD", "VSS"], kit)


def test_spice_missing_wire_load_fails():
    routed, caps, kit = writer_inputs()
    del caps["n1"]
    with pytest.raises(FlowError, match="no SPEF entry"):
        flow.spice_text(routed, caps, ["CLK", "A0", "Q", "VDD", "VSS"], kit)


def test_spice_unknown_cell_fails():
    routed, caps, kit = writer_inputs()
    del kit["sg13g2_tiehi"]
    with pytest.raises(FlowError, match="not in the kit"):
        flow.spice_text(routed, caps, ["CLK", "A0", "Q", "VDD", "VSS"], kit)


def test_bad_arguments_exit_non_zero():
    assert flow.main(["netlist"]) == 2


def test_spice_open_output_gets_own_node_and_open_input_fails():
    routed, caps, kit = writer_inputs()
    routed.pins["buffer1"]["X"] = ("output", "-")
    routed.pins["r\\[0\\]$_DFF_PN0_"]["D"] = ("input", "-")
    del caps["n1"]
    with pytest.raises(FlowError, match="input D of sg13g2_dfrbpq_1 is not connected"):
        flow.spice_text(routed, caps, ["CLK", "A0", "Q", "VDD", "VSS"], kit)

    del routed.pins["r\\[0\\]$_DFF_PN0_"]["D"]
    routed.pins["r\\[0\\]$_DFF_PN0_"]["D"] = ("input", "tie")
    text = flow.spice_text(routed, caps, ["CLK", "A0", "Q", "VDD", "VSS"], kit)
    assert "Xbuffer1 nc_buffer1_X A0 VDD VSS sg13g2_buf_1" in text.splitlines()
