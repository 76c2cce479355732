#!/usr/bin/env python3
"""Sequencer netlist to SPICE subcircuit on sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def default_kit_spice():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set and no --kit-spice was given")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")


def read_kit_ports(path):
    """Return {subcircuit name: [ports]} for every kit cell in the file."""
    ports = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            # Join continuation lines
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
        index += 1
    if not ports:
        raise NetlistError(f"no subcircuit found in {path}")
    return ports


def flat_name(name, width, bit):
    return name if width == 1 else f"{name}{bit}"


def spice_safe(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    return name or "net"


def pin_direction(design, cell_type, pin):
    """Direction of a kit cell's pin, from its blackbox module in the netlist."""
    module = design.get("modules", {}).get(cell_type)
    if module is None or pin not in module.get("ports", {}):
        return None
    return module["ports"][pin].get("direction")


def build_netlist(design, top, kit_ports):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]

    # Name port bits
    net_names = {}
    ports = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for bit, net in enumerate(port["bits"]):
            if isinstance(net, str):
                raise NetlistError(f"port {name}[{bit}] is tied to constant {net}")
            flat = flat_name(name, width, bit)
            if net in net_names:
                raise NetlistError(f"ports {net_names[net]} and {flat} share one net")
            net_names[net] = flat
            ports.append(flat)

    # Name internal nets, public names first
    used = {name.lower() for name in net_names.values()} | {"vdd", "vss"}
    candidates = sorted(module["netnames"].items(),
                        key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, info in candidates:
        width = len(info["bits"])
        for bit, net in enumerate(info["bits"]):
            if isinstance(net, str) or net in net_names:
                continue
            base = spice_safe(flat_name(name, width, bit))
            if info.get("hide_name", 0):
                base = f"n{net}"
            unique = base
            suffix = 1
            while unique.lower() in used:
                unique = f"{base}_{suffix}"
                suffix += 1
            used.add(unique.lower())
            net_names[net] = unique

    # Map each instance onto its kit subcircuit
    instances = []
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        cell_type = cell["type"]
        if not cell_type.startswith(CELL_PREFIX) or cell_type not in kit_ports:
            raise NetlistError(f"instance {name} of {cell_type} has no kit subcircuit")
        nodes = []
        for pin in kit_ports[cell_type]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in cell["connections"]:
                # Give an unused output its own net, as the tie cell's spare one
                if pin_direction(design, cell_type, pin) != "output":
                    raise NetlistError(f"instance {name} ({cell_type}) leaves input {pin} open")
                nodes.append(f"unused{index}_{pin.lower()}")
                continue
            bits = cell["connections"][pin]
            if len(bits) != 1:
                raise NetlistError(f"instance {name} pin {pin} is {len(bits)} bits wide")
            net = bits[0]
            if isinstance(net, str):
                raise NetlistError(f"instance {name} pin {pin} is tied to constant {net}"
                                   " instead of a tie cell")
            if net not in net_names:
                raise NetlistError(f"instance {name} pin {pin} connects to unnamed net {net}")
            nodes.append(net_names[net])
        extra = set(cell["connections"]) - set(kit_ports[cell_type])
        if extra:
            raise NetlistError(f"instance {name} has pins {sorted(extra)} unknown to {cell_type}")
        label = spice_safe(name) if not cell.get("hide_name", 0) else f"cell{index}"
        instances.append((f"x{label}", nodes, cell_type))
    if not instances:
        raise NetlistError(f"module {top} has no instances")
    return ports, instances


def write_spice(path, top, ports, instances, source):
    lines = [
        f"* {top}: generated by rtl/verilog_to_spice.py from {source}",
        "* Generated file: edit rtl/sram_sequencer.sv and rerun make instead.",
        f"* {len(instances)} sky130_fd_sc_hd instances",
        "",
    ]
    header = f".subckt {top} " + " ".join(ports) + " vdd vss"
    lines += wrap(header)
    for label, nodes, cell_type in instances:
        lines += wrap(" ".join([label] + nodes + [cell_type]))
    lines += [f".ends {top}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def wrap(text, width=100):
    words = text.split()
    rows = []
    row = words[0]
    for word in words[1:]:
        if len(row) + 1 + len(word) > width:
            rows.append(row)
            row = "+ " + word
        else:
            row += " " + word
    rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sram_sequencer")
    parser.add_argument("--kit-spice", help="kit cell SPICE (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        print(f"verilog_to_spice: reading {args.netlist}")
        with open(args.netlist) as handle:
            design = json.load(handle)
        kit_spice = args.kit_spice or default_kit_spice()
        kit_ports = read_kit_ports(kit_spice)
        ports, instances = build_netlist(design, args.top, kit_ports)
        write_spice(args.output, args.top, ports, instances, os.path.basename(args.netlist))
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"verilog_to_spice: wrote {args.output} with {len(instances)} instances"
          f" and {len(ports)} signal ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())
