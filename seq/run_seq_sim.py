#!/usr/bin/env python3
"""seq_sim, the routed sequencer netlist around the array model in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import routed_to_spice  # noqa: E402
import seq_flow  # noqa: E402

FLOW_RESULTS = seq_flow.stage_dir(seq_flow.WORK, "results")
NETLIST = FLOW_RESULTS / "6_final.v"
SPEF = FLOW_RESULTS / "6_final.spef"
MODEL = ROOT / "model" / "sram16x16.sv"
BENCH = ROOT / "seq" / "seq_tb.sv"
SDF_SCRIPT = ROOT / "seq" / "write_sdf.tcl"
CORNER = "tt_025C_1v80"

SUMMARY = re.compile(r"^summary failures = (\d+) unknown_outputs = (\d+)$", re.MULTILINE)
COUNTS = re.compile(r"^reads = (\d+) writes = (\d+) checks = (\d+)$", re.MULTILINE)
MARGIN = re.compile(r"^margin (\w+) = (-?\d+(?:\.\d+)?)$", re.MULTILINE)
SDF_PROBLEM = re.compile(r"^SDF (?:WARNING|ERROR).*$", re.MULTILINE)
UNMATCHED_PATH = re.compile(r"Unable to match ModPath (\w+) -> \w+ in (?:\S+\.)?(\w+)$")


class BenchError(Exception):
    pass


def progress(message):
    print(f"seq_sim: {message}", file=sys.stderr, flush=True)


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise BenchError(f"missing tool: {', '.join(missing)}")


def require_file(path, hint=""):
    if not Path(path).is_file():
        raise BenchError(f"missing file: {path}{hint}")
    return Path(path)


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [require_file(folder / "primitives.v"), require_file(folder / "sky130_fd_sc_hd.v")]


def run(command, folder, log_name, env=None):
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        # Icarus prints thousands of warnings on the kit models
        lines = [line for line in output.splitlines() if "warning:" not in line]
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, "
                         f"see {folder / log_name}\n" + "\n".join(lines[-40:]))
    return result.stdout


# Netlist and delay file
# Icarus cannot annotate an escaped instance name that holds a dot (the
# generate loop flops), so instance names are made plain before timing.
def plain_names(text):
    return re.sub(r"\\(\S+)", lambda match: re.sub(r"\W", "_", match.group(1)), text)


def plain_sdf_names(text):
    """The same plain names in a delay file, where each special character is escaped."""
    return re.sub(r"\\(\W)", "_", text)


def top_level_groups(text):
    """Split the body of an SDF group into its parenthesised subgroups."""
    start = text.index("(") + 1
    groups = []
    depth = 0
    begin = None
    for index in range(start, len(text)):
        char = text[index]
        if char == "(":
            if depth == 0:
                begin = index
            depth += 1
        elif char == ")":
            if depth == 0:
                return groups
            depth -= 1
            if depth == 0:
                groups.append(text[begin:index + 1])
    raise ValueError("unbalanced parentheses in the delay file")


def keyword(group):
    return group[1:].split(None, 1)[0]


def icarus_sdf(text):
    """Keep the cell delays that Icarus can annotate.

    The top cell carries only zero interconnect delays, which Icarus cannot
    place on ports, the operating-condition triples have no typical value,
    and Icarus ignores timing checks with a warning for each.
    """
    kept = []
    cells = 0
    for group in top_level_groups(text):
        name = keyword(group)
        if name in ("VOLTAGE", "PROCESS", "TEMPERATURE"):
            continue
        if name == "CELL":
            if '(CELLTYPE "sram_sequencer")' in group:
                continue
            parts = [part for part in top_level_groups(group) if keyword(part) != "TIMINGCHECK"]
            if not any(keyword(part) == "DELAY" for part in parts):
                continue
            group = "(CELL\n  " + "\n  ".join(parts) + "\n)"
            cells += 1
        kept.append(group)
    if cells == 0:
        raise ValueError("the delay file has no cell delays")
    return "(DELAYFILE\n" + "\n".join(kept) + "\n)\n", cells


def write_delays(netlist, spef, folder, corner=CORNER):
    env = dict(os.environ, SEQ_CORNER=corner, SEQ_NETLIST=str(netlist),
               SEQ_SDF=str(folder / "sta.sdf"))
    if spef is not None:
        env["SEQ_SPEF"] = str(spef)
    run(["sta", "-no_init", "-no_splash", "-exit", str(SDF_SCRIPT)], folder, "sta.log", env)
    try:
        text, cells = icarus_sdf((folder / "sta.sdf").read_text())
    except ValueError as error:
        raise BenchError(f"{folder / 'sta.sdf'}: {error}") from error
    sdf = folder / "sequencer.sdf"
    sdf.write_text(plain_sdf_names(text))
    progress(f"{cells} cell delays at {corner}")
    return sdf


# Pins tied to a net that an earlier pin of the same cell already takes
# Icarus merges such pins and cannot place the second one's delay, which the
# first one's path then carries.
def shared_pins(netlist_text):
    shared = set()
    for _, instance, body in routed_to_spice.INSTANCE.findall(netlist_text):
        seen = set()
        for pin, net in routed_to_spice.PIN.findall(body):
            net = net.strip()
            if net in seen:
                shared.add((instance, pin))
            seen.add(net)
    return shared


# Bench log
def parse_log(log, shared=frozenset()):
    """Return the figures of one bench log, or raise BenchError."""
    if "seq_sim bench, timed" not in log:
        raise BenchError("the bench ran without delays")
    problems = []
    for line in SDF_PROBLEM.findall(log):
        match = UNMATCHED_PATH.search(line)
        if match and (match.group(2), match.group(1)) in shared:
            progress(f"note: {line}, the pin shares its net with another input")
        else:
            problems.append(line)
    if problems:
        raise BenchError(f"{len(problems)} SDF warnings or errors, the delays are incomplete: "
                         + problems[0])
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise BenchError(f"expected one summary line, found {len(found)}")
    counts = COUNTS.findall(log)
    if len(counts) != 1:
        raise BenchError(f"expected one count line, found {len(counts)}")
    figures = {"failures": int(found[0][0]), "unknown_outputs": int(found[0][1])}
    figures.update(zip(("reads", "writes", "checks"), map(int, counts[0])))
    if figures["reads"] == 0 or figures["checks"] == 0:
        raise BenchError("the bench made no reads or no checks")
    for name, value in MARGIN.findall(log):
        figures[name] = float(value)
    return figures


# Bench run
def run_bench(folder, netlist=NETLIST, spef=SPEF, model=MODEL, corner=CORNER):
    require_tools("iverilog", "vvp", "sta")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = kit_models()
    netlist = require_file(netlist, ", run `make all` first").resolve()
    if spef is not None:
        spef = require_file(spef, ", run `make all` first").resolve()
    model = require_file(model).resolve()
    require_file(BENCH)
    require_file(SDF_SCRIPT)

    # Time the netlist under its own names, which the wire file uses, then
    # plain the names in both the netlist and the delays.
    local = folder / "sram_sequencer.v"
    local.write_text(plain_names(netlist.read_text()))
    sdf = write_delays(netlist, spef, folder, corner)

    progress(f"compiling in {folder}")
    run(["iverilog", "-g2012", "-gspecify", "-o", "seq_sim.vvp", "-s", "seq_tb",
         *map(str, models), str(local), str(model), str(BENCH)], folder, "iverilog.log")

    progress("running vvp")
    log = run(["vvp", "-n", "seq_sim.vvp", f"+sdf={sdf}"], folder, "vvp.log")
    (folder / "bench.log").write_text(log)
    for line in log.splitlines():
        if line.startswith(("case ", "FAIL")):
            progress(line)
    return parse_log(log, shared_pins(local.read_text()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR or build/seq_sim)")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--spef", type=Path, default=SPEF)
    parser.add_argument("--model", type=Path, default=MODEL)
    args = parser.parse_args(argv)
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_sim"))

    try:
        figures = run_bench(folder, args.netlist, args.spef, args.model)
    except BenchError as error:
        print(f"seq_sim: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
