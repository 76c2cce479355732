#!/usr/bin/env python3
"""Routed sequencer to SPICE with wire capacitance."""

import argparse
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CELL_PREFIX = "sky130_fd_sc_hd__"
# Pins that may stay open: outputs only
OPEN_OUTPUTS = {"HI", "LO", "Q", "Q_N", "X", "Y"}
PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", re.M)
INSTANCE = re.compile(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]*)\s*\)")


class RoutedError(Exception):
    pass


def default_kit_spice():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RoutedError("PDK_ROOT is not set and no kit netlist was given")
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
        raise RoutedError(f"no subcircuit found in {path}")
    return ports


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


def flat_net(name):
    """Verilog or SPEF net name to a SPICE node: pd_a[0] -> pd_a0."""
    name = name.replace("\\", "").strip()
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    if not name:
        raise RoutedError("empty net name")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if name[0].isalpha() else "n" + name


def rtl_ports(path):
    """Port bits in the order of the RTL's port list, buses from bit 0 up."""
    ports = []
    for _, high, low, name in PORT.findall(Path(path).read_text()):
        if high:
            high, low = int(high), int(low)
            step = 1 if high >= low else -1
            ports += [f"{name}{bit}" for bit in range(low, high + step, step)]
        else:
            ports.append(name)
    if not ports:
        raise RoutedError(f"{path}: no ports found")
    return ports


def read_instances(path):
    """(name, cell, {pin: net}) of every kit cell in a flat gate netlist."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    if not re.search(r"^\s*module\s", text, re.M) or "endmodule" not in text:
        raise RoutedError(f"{path}: no module")
    # Take a port's name for the net that an assign joins to it
    aliases = {}
    for line in re.findall(r"^\s*assign\s+(.*?);", text, re.M):
        match = re.fullmatch(r"(\\\S+\s|[\w\[\]]+)\s*=\s*(\\\S+\s|[\w\[\]]+)\s*", line)
        if not match:
            raise RoutedError(f"{path}: unparsed assign: {line}")
        aliases[flat_net(match.group(2))] = flat_net(match.group(1))
    instances = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {}
        for pin, net in PIN.findall(body):
            pins[pin] = net.strip()
        if body.count(".") != len(pins):
            raise RoutedError(f"{path}: instance {name}: unparsed connections")
        instances.append((name.replace("\\", "").strip(), cell, pins))
    if not instances:
        raise RoutedError(f"{path}: no kit cell instances")
    return instances, aliases


def read_spef(path):
    """Total capacitance of each net in farads, by flat net name."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not unit:
        raise RoutedError(f"{path}: no *C_UNIT")
    scale = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}.get(unit.group(2).upper())
    if scale is None:
        raise RoutedError(f"{path}: unknown capacitance unit {unit.group(2)}")
    scale *= float(unit.group(1))
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)\n\s*\n", text, re.M | re.S)
    if block:
        for line in block.group(1).splitlines():
            words = line.split()
            if len(words) != 2 or not words[0].startswith("*"):
                raise RoutedError(f"{path}: unparsed name map line: {line}")
            names[words[0]] = words[1]
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        net = flat_net(names.get(key, key))
        try:
            caps[net] = float(value) * scale
        except ValueError:
            raise RoutedError(f"{path}: unparsed capacitance {value} of {net}") from None
    if not caps:
        raise RoutedError(f"{path}: no *D_NET")
    return caps


def build(instances, aliases, kit_ports, ports, spef_caps):
    caps = {}
    for net, value in spef_caps.items():
        net = aliases.get(net, net)
        caps[net] = caps.get(net, 0.0) + value
    lines = []
    nets = set()
    seen = {}
    for index, (name, cell, pins) in enumerate(instances):
        if cell not in kit_ports:
            raise RoutedError(f"instance {name}: {cell} has no kit subcircuit")
        label = "x" + flat_net(name)
        if label.lower() in seen:
            raise RoutedError(f"instances {seen[label.lower()]} and {name} share {label}")
        seen[label.lower()] = name
        extra = set(pins) - set(kit_ports[cell])
        if extra:
            raise RoutedError(f"instance {name}: pins {sorted(extra)} unknown to {cell}")
        nodes = []
        for pin in kit_ports[cell]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pins.get(pin):
                net = flat_net(pins[pin])
                net = aliases.get(net, net)
                nets.add(net)
                nodes.append(net)
            elif pin in OPEN_OUTPUTS:
                nodes.append(f"open{index}_{pin.lower()}")
            else:
                raise RoutedError(f"instance {name} ({cell}) leaves input {pin} open")
        # One line each, so that a reader finds the cell and its output last
        lines.append(" ".join([label] + nodes + [cell]))
    missing = [port for port in ports if port not in nets]
    if missing:
        raise RoutedError(f"ports {', '.join(missing)} reach no cell")
    unknown = sorted(set(caps) - nets)
    if unknown:
        raise RoutedError(f"SPEF nets {', '.join(unknown[:5])} are not in the netlist")
    bare = sorted(nets - set(caps))
    if bare:
        raise RoutedError(f"nets {', '.join(bare[:5])} have no SPEF capacitance")
    lines += ["", "* wire capacitance of each net, coupling lumped to ground"]
    for net in sorted(nets):
        lines.append(f"cw_{net} {net} vss {caps[net] * 1e15:.4f}f")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="routed gate netlist (6_final.v)")
    parser.add_argument("spef", help="extracted parasitics (6_final.spef)")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--rtl", default="rtl/sram_sequencer.sv", help="RTL for the port order")
    parser.add_argument("--top", default="sram_sequencer")
    parser.add_argument("--kit-spice", help="kit cell SPICE (default from PDK_ROOT)")
    parser.add_argument("--cells", help="extracted kit cells to carry in the output in place of the kit's netlists")
    args = parser.parse_args(argv)

    try:
        print(f"routed_to_spice: reading {args.verilog} and {args.spef}")
        ports = rtl_ports(args.rtl)
        instances, aliases = read_instances(args.verilog)
        caps = read_spef(args.spef)
        kit_ports = read_kit_ports(args.cells or args.kit_spice or default_kit_spice())
        body = build(instances, aliases, kit_ports, ports, caps)
        cells = Path(args.cells).read_text().splitlines() if args.cells else []
        text = [f"* {args.top}: routed, generated by flow/routed_to_spice.py from "
                f"{os.path.basename(args.verilog)} and {os.path.basename(args.spef)}",
                "* Generated file: edit rtl/sram_sequencer.sv or flow/ and rerun make instead.",
                f"* {len(instances)} sky130_fd_sc_hd instances, taps and fill left out", ""]
        text += wrap(f".subckt {args.top} " + " ".join(ports) + " vdd vss")
        text += body + [f".ends {args.top}", ""]
        if cells:
            # Kit cells as extracted, which ngspice takes over the kit's own netlists
            text += [f"* kit cells from {os.path.basename(args.cells)}", *cells, ""]
        Path(args.output).write_text("\n".join(text))
    except (OSError, ValueError, RoutedError) as error:
        print(f"routed_to_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"routed_to_spice: wrote {args.output} with {len(instances)} instances"
          f" and {len(caps)} net capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
