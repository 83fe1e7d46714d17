#!/usr/bin/env python3
# ==============================================================================
# ctrl_netlist.py  SPICE netlist of the synthesised controller
# ==============================================================================

import argparse
import json
import os
import re
import sys
from pathlib import Path

PORT_ORDER = ["CLK", "RST_N", "CE", "WE", "A", "D", "A_R", "D_R", "PRE_B", "WL_EN", "WEN_COL", "SAE"]
SUPPLIES = ["VDD", "VSS"]
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_kit_pins(path):
    text = Path(path).read_text(errors="replace").replace("\n+", " ")
    pins = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

def flat_name(name, index, width):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return base if width == 1 else f"{base}{index}"


def bit_names(module):
    names = {}
    for port in PORT_ORDER:
        if port not in module["ports"]:
            raise NetlistError(f"port {port} is missing from the synthesised module")
    extra = sorted(set(module["ports"]) - set(PORT_ORDER))
    if extra:
        raise NetlistError(f"ports not in the pin order: {' '.join(extra)}")

    ranked = sorted(module["netnames"].items(), key=lambda item: (item[0] not in module["ports"], item[1].get("hide_name", 0), item[0]))
    for name, net in ranked:
        if net.get("upto"):
            raise NetlistError(f"net {name} is declared [low:high], which this writer does not order")
        offset, width = net.get("offset", 0), len(net["bits"])
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = flat_name(name, offset + position, width)

    used = {}
    for bit, name in names.items():
        if name.upper() in SUPPLIES:
            raise NetlistError(f"net {name} collides with a supply name")
        if name in used:
            raise NetlistError(f"nets {used[name]} and {bit} both flatten to {name}")
        used[name] = bit
    return names


def port_pins(module, names):
    pins = []
    for port in PORT_ORDER:
        bits = module["ports"][port]["bits"]
        if any(not isinstance(bit, int) for bit in bits):
            raise NetlistError(f"port {port} is tied to a constant")
        pins += [names[bit] for bit in bits]
    return pins


# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

def instance_name(label, cell, names):
    if not cell.get("hide_name"):
        return "X" + re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\"))
    outputs = [pin for pin, direction in cell.get("port_directions", {}).items() if direction == "output"]
    bits = [bit for pin in sorted(outputs) for bit in cell["connections"].get(pin, []) if isinstance(bit, int)]
    if not bits:
        raise NetlistError(f"{label}: {cell['type']} drives no net")
    suffix = "reg" if re.search(r"_(df|sdf)", cell["type"]) else "gate"
    return f"X{names[bits[0]]}_{suffix}"


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def instance_lines(module, names, kit):
    lines, drivers, loads, instances = [], {}, {}, {}
    for label, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"{label}: cell {kind} is not in the kit netlist")
        if cell.get("parameters"):
            raise NetlistError(f"{label}: parameters on a kit cell: {cell['parameters']}")
        signal_pins = [pin for pin in kit[kind] if pin not in SUPPLIES]
        connected = cell["connections"]
        if unknown := sorted(set(connected) - set(signal_pins)):
            raise NetlistError(f"{label}: {kind} has no pin {' '.join(unknown)}")
        if missing := [pin for pin in signal_pins if pin not in connected]:
            raise NetlistError(f"{label}: {kind} pin {' '.join(missing)} is not connected")

        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = connected[pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"{label}: pin {pin} is connected to {bits}, not to one net")
            nodes.append(names[bits[0]])
            direction = cell.get("port_directions", {}).get(pin)
            (drivers if direction == "output" else loads).setdefault(bits[0], []).append(f"{label}.{pin}")

        instance = instance_name(label, cell, names)
        if instance in instances:
            raise NetlistError(f"{label}: instance name {instance} is taken by {instances[instance]}")
        instances[instance] = label
        lines.append(" ".join([instance, *nodes, kind]))
    return lines, drivers, loads


def check_nets(module, names, drivers, loads):
    inputs = {bit for port in module["ports"].values() if port["direction"] == "input" for bit in port["bits"]}
    outputs = {bit for port in module["ports"].values() if port["direction"] == "output" for bit in port["bits"]}
    for bit, pins in drivers.items():
        if len(pins) > 1:
            raise NetlistError(f"net {names[bit]} has {len(pins)} drivers: {' '.join(pins)}")
        if bit in inputs:
            raise NetlistError(f"input {names[bit]} is driven by {pins[0]}")
    for bit in outputs:
        if bit not in drivers:
            raise NetlistError(f"output {names[bit]} has no driver")
    for bit in loads:
        if bit not in drivers and bit not in inputs:
            raise NetlistError(f"net {names[bit]} has loads but no driver")
    for bit in inputs:
        if bit not in loads:
            raise NetlistError(f"input {names[bit]} reaches no cell")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def write_netlist(json_path, kit_path, top, out_path):
    try:
        design = json.loads(Path(json_path).read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"{json_path}: {error}") from None
    if not isinstance(design, dict) or top not in design.get("modules", {}):
        raise NetlistError(f"{json_path}: no module {top}")
    module = design["modules"][top]
    kit = read_kit_pins(kit_path)

    names = bit_names(module)
    pins = port_pins(module, names)
    lines, drivers, loads = instance_lines(module, names, kit)
    check_nets(module, names, drivers, loads)

    text = [
        "* " + "=" * 78,
        f"* {Path(out_path).name}  {top} on sg13g2_stdcell, written from {Path(json_path).name}",
        "* " + "=" * 78,
        "",
        " ".join([".subckt", top, *pins, *SUPPLIES]),
        *sorted(lines, key=natural),
        f".ends {top}",
        "",
    ]
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(text))
    return len(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the controller's SPICE netlist from Yosys JSON.")
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--top", default="flebit_ctrl")
    parser.add_argument("--kit-spice", help="kit standard cell SPICE (default: $PDK_ROOT/" + KIT_SPICE + ")")
    arguments = parser.parse_args()

    kit_path = arguments.kit_spice
    if kit_path is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set and --kit-spice is not given")
        kit_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
    try:
        count = write_netlist(arguments.json, kit_path, arguments.top, arguments.output)
    except (NetlistError, OSError) as error:
        print(f"ctrl_netlist: error: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError) as error:
        print(f"ctrl_netlist: error: {arguments.json} is not Yosys JSON as expected ({type(error).__name__}: {error})", file=sys.stderr)
        return 1
    print(f"ctrl_netlist: {count} cells written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
