# ==============================================================================
# flow.py  Controller through the stock OpenROAD flow
# ==============================================================================
"""Run the controller through the stock flow, or write its routed netlist.

    python3 -m flebit.flow          run the flow, print its figures
    python3 -m flebit.flow spice    run the flow, write build/flow/flebit_ctrl_routed.spice
"""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "flebit_ctrl"
RTL = ROOT / "rtl" / "flebit_ctrl.sv"
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "orfs"
RESULTS = WORK / "results" / "ihp-sg13g2" / "flebit_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "flebit_ctrl" / "base"
SYNTH_SPICE = ROOT / "build" / "ctrl" / "flebit_ctrl.spice"
ROUTED_SPICE = BUILD / "flebit_ctrl_routed.spice"
STAMP = BUILD / "orfs.inputs"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIBERTY = {
    "slow": "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SUPPLIES = ("VDD", "VSS")
PHYSICAL_ONLY = re.compile(r"^sg13g2_fill_\d+$")
RESULT_FILES = ("1_synth.odb", "6_final.odb", "6_final.spef")
CORES = 2


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Running the tools
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run_logged(command, log, env=None):
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(map(str, command[:3]))} exited with {result.returncode}, see {log}\n"
                        + "\n".join(tail))


def flow_inputs(flow_home):
    """Digest of everything the stock flow reads from the project."""
    digest = hashlib.sha256(str(flow_home.resolve()).encode())
    if not RTL.is_file() or not FLOW.is_dir():
        raise FlowError(f"{RTL} or {FLOW} is missing")
    for path in [RTL, *sorted(FLOW.iterdir())]:
        digest.update(f"\0{path.name}\0".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def run_flow():
    flow_home = environment("FLOW_HOME")
    inputs = flow_inputs(flow_home)

    # make flow and the flow bench share one result. It is reused only when
    # it was made from the same inputs, because the stock flow's stages do not
    # depend on its scripts or settings.
    done = all((RESULTS / name).is_file() for name in RESULT_FILES)
    if done and STAMP.is_file() and STAMP.read_text().strip() == inputs:
        print(f"flow: reusing {WORK}, made from the same inputs", file=sys.stderr)
        return
    STAMP.unlink(missing_ok=True)
    if WORK.exists():
        shutil.rmtree(WORK)

    # A make above this one (make -B all in CI) must not force the stock
    # flow's own stages, so its flags are dropped.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]
    start = time.monotonic()
    run_logged(command, BUILD / "orfs.log", env)
    for name in RESULT_FILES:
        if not (RESULTS / name).is_file():
            raise FlowError(f"the flow left no {RESULTS / name}")
    STAMP.write_text(inputs + "\n")
    print(f"flow: stock flow took {time.monotonic() - start:.0f} s", file=sys.stderr)


def openroad(script, log, **variables):
    env = dict(os.environ, **{f"FLEBIT_{key.upper()}": str(value) for key, value in variables.items()})
    run_logged(["openroad", "-no_init", "-exit", str(FLOW / script)], log, env)


def run_timing():
    flow_home = environment("FLOW_HOME")
    reports = {}
    for corner, liberty in LIBERTY.items():
        report = BUILD / f"timing_{corner}"
        for suffix in (".annotation.rpt", ".worst.rpt", ".max.rpt", ".min.rpt"):
            Path(f"{report}{suffix}").unlink(missing_ok=True)
        openroad("timing.tcl", BUILD / f"timing_{corner}.log", corner=corner, lib=flow_home / liberty,
                 odb=RESULTS / "6_final.odb", spef=RESULTS / "6_final.spef",
                 sdc=FLOW / "constraint.sdc", report=report)
        reports[corner] = report
    return reports


def dump(odb, name):
    path = BUILD / f"{name}.dump"
    path.unlink(missing_ok=True)
    openroad("netlist_dump.tcl", BUILD / f"{name}.dump.log", odb=odb, dump=path)
    return read_dump(path)


# ------------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"{path}: file is empty")
    return text


def number(pattern, text, path, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path}: expected one {what}, found {len(found)}")
    return float(found[0])


def path_slacks(path):
    """Slack of every path in a report_checks file. A latch that borrows is
    judged by what is left of its largest borrow."""
    text = read_text(path)
    blocks = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise FlowError(f"{path}: text ahead of the first path: {blocks[0].strip()[:60]}")
    if len(blocks) < 2:
        raise FlowError(f"{path}: no timing paths")
    slacks = []
    for block in blocks[1:]:
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        if not endpoint:
            raise FlowError(f"{path}: a path has no endpoint")
        where = f"{path} ({endpoint.group(1)})"
        printed = number(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", block, where, "slack")
        slack = printed
        if "time borrowed from endpoint" in block:
            largest = number(r"^max time borrow\s+(-?\d+\.\d+)\s*$", block, where, "max time borrow")
            actual = number(r"^actual time borrow\s+(-?\d+\.\d+)\s*$", block, where, "actual time borrow")
            slack = largest - actual
        slacks.append((slack, printed, endpoint.group(1)))
    return slacks


def worst_slacks(path):
    text = read_text(path)
    return (number(r"^worst slack max (-?\d+\.\d+)\s*$", text, path, "worst max slack"),
            number(r"^worst slack min (-?\d+\.\d+)\s*$", text, path, "worst min slack"))


def check_annotation(path):
    text = read_text(path)
    for what in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {what} drivers\.", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{path}: no count of {what} drivers")
        if int(found[0]) != 0:
            raise FlowError(f"{path}: {found[0]} {what} drivers, the SPEF does not cover the design")


def corner_slacks(report):
    """Worst setup and hold slack of one corner, checked against report_worst_slack."""
    check_annotation(f"{report}.annotation.rpt")
    worst_max, worst_min = worst_slacks(f"{report}.worst.rpt")
    result = []
    for kind, worst in (("max", worst_max), ("min", worst_min)):
        slacks = path_slacks(f"{report}.{kind}.rpt")
        printed = min(path[1] for path in slacks)
        if abs(printed - worst) > 1e-3:
            raise FlowError(f"{report}.{kind}.rpt: worst path {printed} differs from report_worst_slack {worst}")
        slack, _, endpoint = min(slacks)
        result.append((slack, endpoint))
    return result


# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------

def route_violations(log, metrics):
    """Detailed-route and antenna violations left after routing."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read_text(log))
    if not counts:
        raise FlowError(f"{log}: no violation count from the detailed router")
    try:
        values = json.loads(read_text(metrics))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics}: not JSON ({error})") from None
    found = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = values.get(key) if isinstance(values, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{metrics}: no count {key}")
        found.append(value)
    drc, antenna = found
    if drc != int(counts[-1]):
        raise FlowError(f"{log}: last count {counts[-1]} differs from {metrics} ({drc})")
    return drc + antenna


# ------------------------------------------------------------------------------
# Netlist dumps and the phase chain
# ------------------------------------------------------------------------------

class Netlist:
    def __init__(self):
        self.ports = {}        # port: (direction, net)
        self.masters = {}      # instance: master
        self.pins = {}         # instance: {pin: (direction, net)}

    def net_pins(self):
        nets = {}
        for port, (_, net) in self.ports.items():
            nets.setdefault(net, set()).add(("port", port))
        for inst, pins in self.pins.items():
            for pin, (_, net) in pins.items():
                if net != "-":
                    nets.setdefault(net, set()).add((inst, pin))
        return nets


def read_dump(path):
    lines = read_text(path).splitlines()
    if lines[-1] != "end":
        raise FlowError(f"{path}: no end line, the dump is cut off")
    netlist = Netlist()
    for number_, line in enumerate(lines[:-1], start=1):
        words = line.split()
        if words[:1] == ["port"] and len(words) == 4:
            netlist.ports[words[1]] = (words[2], words[3])
        elif words[:1] == ["inst"] and len(words) == 3:
            netlist.masters[words[1]] = words[2]
            netlist.pins[words[1]] = {}
        elif words[:1] == ["pin"] and len(words) == 5 and words[1] in netlist.pins:
            netlist.pins[words[1]][words[2]] = (words[3], words[4])
        else:
            raise FlowError(f"{path}: line {number_} is not understood: {line[:60]}")
    if not netlist.ports or not netlist.masters:
        raise FlowError(f"{path}: no ports or no instances")
    return netlist


def phase_instances(path=FLOW / "phase_chain.tcl"):
    found = re.search(r"^set phase_instances \{([^}]*)\}", read_text(path), re.MULTILINE)
    if not found or not found.group(1).split():
        raise FlowError(f"{path}: no phase_instances list")
    return found.group(1).split()


def chain_nets(netlist, phase):
    """Pins of phase instances and ports on each net that CLK or a phase instance drives."""
    nets = netlist.net_pins()
    drivers = [("port", "CLK")] + [(inst, pin) for inst in phase if inst in netlist.pins
                                   for pin, (direction, _) in netlist.pins[inst].items() if direction == "output"]
    chain = {}
    for driver in drivers:
        inst, pin = driver
        net = netlist.ports[pin][1] if inst == "port" else netlist.pins[inst][pin][1]
        if net == "-":
            continue
        chain[driver] = {item for item in nets[net] if item[0] == "port" or item[0] in phase}
    return chain


def phase_changes(synthesised, routed, phase):
    """Phase instances that the flow removed, resized or buffered around."""
    missing = [inst for inst in phase if inst not in synthesised.masters]
    if missing:
        raise FlowError(f"phase instances missing from the synthesised netlist: {' '.join(missing)}")
    if "CLK" not in synthesised.ports or "CLK" not in routed.ports:
        raise FlowError("port CLK is missing")

    changed = {inst for inst in phase
               if routed.masters.get(inst) != synthesised.masters[inst]}
    before = chain_nets(synthesised, phase)
    after = chain_nets(routed, phase)
    for driver, pins in before.items():
        if driver[0] in changed:
            continue
        moved = pins.symmetric_difference(after.get(driver, set()))
        changed.update(inst for inst, _ in moved if inst != "port")
        if moved and driver[0] != "port":
            changed.add(driver[0])
    return sorted(changed)


# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------

def unescape(name):
    return name.replace("\\", "")


def read_spef(path):
    """Total capacitance of each net in pF, by its unescaped name."""
    text = read_text(path)
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if not units or units.group(2).upper() not in ("PF", "FF"):
        raise FlowError(f"{path}: no *C_UNIT in pF or fF")
    scale = float(units.group(1)) * (1.0 if units.group(2).upper() == "PF" else 1e-3)

    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*D_NET", 1)[0], re.MULTILINE))
    nets = re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if not nets or text.count("*D_NET") != len(nets) or text.count("*END") != len(nets):
        raise FlowError(f"{path}: *D_NET and *END sections do not pair up")
    caps = {}
    for key, value in nets:
        name = unescape(names.get(key, key))
        if name.startswith("*"):
            raise FlowError(f"{path}: {key} is not in the name map")
        try:
            cap = float(value) * scale
        except ValueError:
            raise FlowError(f"{path}: net {name} has capacitance {value}") from None
        if not cap >= 0:
            raise FlowError(f"{path}: net {name} has capacitance {value}")
        caps[name] = cap
    return caps


# ------------------------------------------------------------------------------
# Routed SPICE netlist
# ------------------------------------------------------------------------------

def read_subckt(path, name=None):
    text = read_text(path).replace("\n+", " ")
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if name is not None:
        if name not in cells:
            raise FlowError(f"{path}: no .subckt {name}")
        return cells[name]
    if not cells:
        raise FlowError(f"{path}: no .subckt found")
    return cells


def flat(name):
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", unescape(name))
    return bit.group(1) + bit.group(2) if bit else re.sub(r"[^A-Za-z0-9_]", "_", unescape(name))


def spice_text(routed, caps, ports, kit, top="flebit_ctrl"):
    if ports[-2:] != list(SUPPLIES):
        raise FlowError(f"the synthesised .subckt {top} does not end in {' '.join(SUPPLIES)}")
    by_flat = {flat(port): port for port in routed.ports}
    if sorted(by_flat) != sorted(ports[:-2]):
        extra = sorted(set(by_flat) ^ set(ports[:-2]))
        raise FlowError(f"routed and synthesised ports differ: {' '.join(extra)}")

    # net names
    nodes = {}
    for port in ports[:-2]:
        net = routed.ports[by_flat[port]][1]
        if net in nodes:
            raise FlowError(f"net {net} reaches ports {nodes[net]} and {port}")
        nodes[net] = port
    taken = set(nodes.values()) | set(SUPPLIES)
    for net in sorted(routed.net_pins()):
        if net not in nodes:
            node = flat(net)
            if node in taken or node.upper() in SUPPLIES:
                raise FlowError(f"net {net} flattens to {node}, which is taken")
            nodes[net] = node
            taken.add(node)

    # instances
    lines, skipped, names = [], 0, set()
    for inst in sorted(routed.masters):
        master = routed.masters[inst]
        if PHYSICAL_ONLY.match(master):
            skipped += 1
            continue
        if master not in kit:
            raise FlowError(f"{inst}: cell {master} is not in the kit netlist")
        pins = routed.pins[inst]
        if unknown := sorted(set(pins) - set(kit[master])):
            raise FlowError(f"{inst}: {master} has no pin {' '.join(unknown)}")
        terminals = []
        for pin in kit[master]:
            if pin in SUPPLIES:
                terminals.append(pin)
                continue
            direction, net = pins.get(pin, ("input", "-"))
            if net == "-":
                if direction != "output":
                    raise FlowError(f"{inst}: input {pin} of {master} is not connected")
                net = f"{inst}/{pin}"
                nodes[net] = f"nc_{flat(inst)}_{pin}"
            terminals.append(nodes[net])
        name = "X" + flat(inst)
        if name in names:
            raise FlowError(f"{inst}: instance name {name} is taken")
        names.add(name)
        lines.append(" ".join([name, *terminals, master]))

    # wire loads
    wired = sorted(routed.net_pins())
    if missing := [net for net in wired if unescape(net) not in caps]:
        raise FlowError(f"nets with no SPEF entry: {' '.join(missing[:5])}")
    if extra := sorted(set(caps) - {unescape(net) for net in wired}):
        raise FlowError(f"SPEF nets not in the routed netlist: {' '.join(extra[:5])}")
    loads = [f"Cw_{nodes[net]} {nodes[net]} VSS {1000 * caps[unescape(net)]:.4f}f" for net in wired]

    rule = "* " + "=" * 78
    return "\n".join([
        rule,
        f"* {ROUTED_SPICE.name}  {top} as routed, with extracted wire loads",
        rule,
        "* Generated by the flebit package (flebit/flow.py) from 6_final.odb and",
        "* 6_final.spef; edit the generator or the flow, not this file.",
        f"* {skipped} fill cells are left out. Every net gets its SPEF total,",
        "* coupling included, as one capacitor to VSS.",
        "",
        " ".join([".subckt", top, *ports]),
        *lines,
        "",
        *loads,
        f".ends {top}",
        "",
    ])


def write_spice(routed, out=ROUTED_SPICE):
    kit = read_subckt(environment("PDK_ROOT") / KIT_SPICE)
    if not SYNTH_SPICE.is_file():
        raise FlowError(f"{SYNTH_SPICE}: no such file, run make ctrl first")
    ports = read_subckt(SYNTH_SPICE, "flebit_ctrl")
    caps = read_spef(RESULTS / "6_final.spef")
    text = spice_text(routed, caps, ports, kit)
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_suffix(".part")
    part.write_text(text)
    part.replace(out)
    return out


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def figures():
    reports = run_timing()
    setup, hold = [], []
    for corner, report in reports.items():
        worst_setup, worst_hold = corner_slacks(report)
        setup.append(worst_setup + (corner,))
        hold.append(worst_hold + (corner,))
    violations = route_violations(LOGS / "5_2_route.log", LOGS / "5_2_route.json")

    phase = phase_instances()
    changes = phase_changes(dump(RESULTS / "1_synth.odb", "synth"), dump(RESULTS / "6_final.odb", "final"), phase)

    setup_slack, setup_end, setup_corner = min(setup)
    hold_slack, hold_end, hold_corner = min(hold)
    print(f"flow: worst setup at {setup_end} ({setup_corner}), worst hold at {hold_end} ({hold_corner})",
          file=sys.stderr)
    if changes:
        print(f"flow: phase instances changed: {' '.join(changes)}", file=sys.stderr)
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"route_violations = {violations}")
    print(f"phase_chain_changes = {len(changes)}")


def main(argv):
    if argv not in ([], ["spice"]):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        run_flow()
        if argv == ["spice"]:
            out = write_spice(dump(RESULTS / "6_final.odb", "final"))
            print(f"flow: wrote {out.relative_to(ROOT)}")
        else:
            figures()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
