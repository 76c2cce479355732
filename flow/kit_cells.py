#!/usr/bin/env python3
"""Kit cells extracted from their layouts."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from routed_to_spice import RoutedError, default_kit_spice, read_instances  # noqa: E402

EXTRACT = """load {cell}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell}.spice
"""
DEVICE = re.compile(r"sky130_fd_pr__(special_)?[np]fet_01v8\w*")
RESISTOR = re.compile(r"sky130_fd_pr__res_generic_\w+")
CAPACITOR = re.compile(r"^C\d+\s+(\S+)\s+(\S+)\s+([\d.]+(?:e-?\d+)?)(f?)$")


def kit_devices(path):
    """{cell: (ports, [(model, w, l)])} of every cell in the kit's netlist."""
    cells = {}
    name = None
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "Xx" and DEVICE.fullmatch(words[5] if len(words) > 5 else ""):
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            cells[name][1].append((words[5], to_um(sizes["w"]), to_um(sizes["l"])))
        elif name and words[0][0] in "Xx" and len(words) > 3 and RESISTOR.fullmatch(words[3]):
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            cells[name][1].append((words[3], to_um(sizes["w"]), to_um(sizes["l"])))
    if not cells:
        raise RoutedError(f"no subcircuit found in {path}")
    return cells


def to_um(value):
    """A kit size (420000u, 0.42) in um: the kit's models take um."""
    value = value.strip().lower()
    number = float(value[:-1]) * 1e-6 if value.endswith("u") else float(value)
    return round(number, 6)


def node(name):
    return name.replace("/", "_")


def convert(cell, text, kit_ports, kit_sizes):
    """Magic's subcircuit in the kit's port order, checked against the kit's devices."""
    lines = text.replace("\n+", " ").splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or header[0].split()[1] != cell:
        raise RoutedError(f"{cell}: Magic wrote no single .subckt {cell}")
    ports = header[0].split()[2:]
    if sorted(ports) != sorted(kit_ports):
        raise RoutedError(f"{cell}: ports {' '.join(ports)} differ from the kit's {' '.join(kit_ports)}")
    body, sizes = [], []
    for line in lines:
        words = re.sub(r"\s*\$.*", "", line).split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0][0] == "X" and len(words) > 5 and DEVICE.fullmatch(words[5]):
            values = dict(word.split("=", 1) for word in words[6:])
            missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
            if missing:
                raise RoutedError(f"{cell}: device {words[0]} lacks {', '.join(missing)}")
            sizes.append((words[5], to_um(values["w"]), to_um(values["l"])))
            body.append(" ".join([words[0], *map(node, words[1:5]), *words[5:]]))
        elif words[0][0] == "X" and len(words) > 3 and RESISTOR.fullmatch(words[3]):
            values = dict(word.split("=", 1) for word in words[4:])
            sizes.append((words[3], to_um(values["w"]), to_um(values["l"])))
            body.append(" ".join([words[0], *map(node, words[1:3]), *words[3:]]))
        elif (match := CAPACITOR.match(" ".join(words))):
            # Magic writes a coupling below its precision as a bare 0
            if float(match[3]) and not match[4]:
                raise RoutedError(f"{cell}: capacitor without its unit: {line}")
            if float(match[3]):
                body.append(f"{words[0]} {node(match[1])} {node(match[2])} {match[3]}f")
        else:
            raise RoutedError(f"{cell}: unparsed line: {line}")
    if sorted(sizes) != sorted(kit_sizes):
        raise RoutedError(f"{cell}: the layout's {len(sizes)} transistors differ from the kit netlist's {len(kit_sizes)}")
    return [f".subckt {cell} {' '.join(kit_ports)}", *body, f".ends {cell}"]


def extract(cells, work):
    """Run Magic once over every cell; return {cell: Magic's netlist text}."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RoutedError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    layouts = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag"
    script = ["drc off", f"addpath {layouts}"] + [EXTRACT.format(cell=cell) for cell in cells] + ["quit -noprompt"]
    (work / "extract.tcl").write_text("\n".join(script) + "\n")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                                cwd=work, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RoutedError(f"Magic did not run: {error}") from None
    (work / "extract.log").write_text(result.stdout + result.stderr)
    texts = {}
    for cell in cells:
        path = work / f"{cell}.spice"
        if not path.exists():
            raise RoutedError(f"Magic wrote no netlist of {cell}; see {work / 'extract.log'}")
        texts[cell] = path.read_text()
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="routed gate netlist whose cells are extracted")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit-spice", help="kit cell SPICE (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        instances, _ = read_instances(args.verilog)
        cells = sorted({cell for _, cell, _ in instances})
        kit = kit_devices(args.kit_spice or default_kit_spice())
        unknown = [cell for cell in cells if cell not in kit]
        if unknown:
            raise RoutedError(f"{', '.join(unknown)} not in the kit's netlist")
        print(f"kit_cells: extracting {len(cells)} cells with Magic")
        output = Path(args.output)
        with tempfile.TemporaryDirectory(dir=output.parent) as work:
            texts = extract(cells, Path(work))
            lines = [f"* {len(cells)} kit cells of {os.path.basename(args.verilog)}, extracted by Magic",
                     "* from the kit's layouts with junction areas and wire capacitance;",
                     "* generated by flow/kit_cells.py, rerun make instead of editing.", ""]
            for cell in cells:
                lines += convert(cell, texts[cell], *kit[cell]) + [""]
        output.write_text("\n".join(lines))
    except (OSError, ValueError, KeyError, RoutedError) as error:
        print(f"kit_cells: error: {error}", file=sys.stderr)
        return 1
    print(f"kit_cells: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
