#!/usr/bin/env python3
"""Sequencer through the kit's OpenROAD flow, and its routed timing."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from routed_to_spice import INSTANCE, flat_net

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from gen_benches import input_timing  # noqa: E402

WORK = ROOT / "build" / "flow" / "orfs"
PLATFORM = "sky130hd"
DESIGN = "sram_sequencer"
FLOW_THREADS = 2
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$", re.M)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\s*$", re.M)
INPUT_PORTS = ["cs", "we", "sleep"] + [f"addr[{bit}]" for bit in range(4)] + [f"din[{bit}]" for bit in range(16)]
INPUT_HEADER = re.compile(r"^input (\S+) (max|min)\s*$")
PATH_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$")
BORROW = re.compile(r"^(max|actual) time borrow\s+(-?\d+\.\d+)\s*$")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


def stage_dir(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / "base"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    env = dict(os.environ, PROJECT_ROOT=str(ROOT), NUM_CORES=str(FLOW_THREADS),
               OPENROAD_NUM_THREADS=str(FLOW_THREADS))
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={Path(work).resolve()}", f"NUM_CORES={FLOW_THREADS}", "finish"]
    print("seq_flow: " + " ".join(command), flush=True)
    status = subprocess.run(command, env=env).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}")
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (stage_dir(work, "results") / name).is_file():
            raise FlowError(f"the flow left no {name}")
    print(f"seq_flow: routed {DESIGN} in {stage_dir(work, 'results')}")


def gate_cells(path):
    """{instance: cell} of a flat gate netlist."""
    text = Path(path).read_text()
    cells = {}
    for cell, name, _ in INSTANCE.findall(text):
        cells[name.replace("\\", "").strip()] = cell
    if not cells:
        raise FlowError(f"{path}: no kit cells")
    return cells


def check_hand_cells(synthesised, routed):
    """Every cell instantiated by name in the RTL is routed as it was synthesised."""
    hand = {name: cell for name, cell in gate_cells(synthesised).items()
            if not name.startswith("_") and "$" not in name}
    if not hand:
        raise FlowError(f"{synthesised}: no hand-placed cells")
    final = gate_cells(routed)
    changed = [f"{name} ({cell} -> {final.get(name, 'removed')})"
               for name, cell in sorted(hand.items()) if final.get(name) != cell]
    if changed:
        raise FlowError("hand-placed cells changed: " + ", ".join(changed))
    return len(hand)


def parse_sta(text, corner):
    """Worst setup and hold slack of one OpenSTA log, in ns."""
    slacks = dict(SLACK.findall(text))
    if set(slacks) != {"max", "min"}:
        raise FlowError(f"{corner}: no worst slack line for {sorted({'max', 'min'} - set(slacks))}")
    if re.search(r"^(Error|ERROR)", text, re.M):
        raise FlowError(f"{corner}: OpenSTA reported an error")
    count = UNANNOTATED.search(text)
    if not count:
        raise FlowError(f"{corner}: no parasitic annotation report")
    # Only a tie cell's spare output may lack a wire
    listed = re.findall(r"^\s+(\S+/(?:HI|LO))\s*$", text, re.M)
    if int(count.group(1)) != len(listed):
        raise FlowError(f"{corner}: {count.group(1)} nets without extracted parasitics")
    return float(slacks["max"]), float(slacks["min"])


def parse_inputs(text, corner):
    """Worst setup and hold margin from each data input of one OpenSTA log, in ns.

    A setup path into a latch that borrows time reports a slack of zero or
    less; its margin is that slack plus the borrow it still has left.
    """
    blocks = {}
    port = None
    for line in text.splitlines():
        header = INPUT_HEADER.match(line)
        if header:
            port = header.groups()
            if port in blocks:
                raise FlowError(f"{corner}: input {port[0]} {port[1]} reported twice")
            blocks[port] = []
        elif port:
            blocks[port].append(line)
    margins = {}
    for (name, delay), lines in blocks.items():
        slacks = [float(match.group(1)) for match in map(PATH_SLACK.match, lines) if match]
        if len(slacks) != 1:
            raise FlowError(f"{corner}: {len(slacks)} slack lines for input {name} {delay}")
        borrow = dict(match.groups() for match in map(BORROW.match, lines) if match)
        if borrow and set(borrow) != {"max", "actual"}:
            raise FlowError(f"{corner}: partial time borrowing for input {name} {delay}")
        margins[(name, delay)] = slacks[0] + (float(borrow["max"]) - float(borrow["actual"])
                                              if borrow else 0.0)
    missing = [f"{name} {delay}" for name in INPUT_PORTS for delay in ("max", "min")
               if (name, delay) not in margins]
    if missing:
        raise FlowError(f"{corner}: no slack for input " + ", ".join(missing))
    return {name: (margins[(name, "max")], margins[(name, "min")]) for name in INPUT_PORTS}


def input_times(slacks, setup_ns, hold_ns):
    """Setup and hold that each input needs at the clk pin, from its slack against the constraints."""
    return {name: (setup_ns - setup, hold_ns - hold) for name, (setup, hold) in slacks.items()}


def worst_needs(times):
    """Longest setup and hold over (setup, hold) pairs."""
    return max(setup for setup, _ in times), max(hold for _, hold in times)


def run_sta(work, corner, log_dir):
    results = stage_dir(work, "results")
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    env = dict(os.environ, SEQ_LIBERTY=str(library / LIBERTY[corner]),
               SEQ_VERILOG=str(results / "6_final.v"), SEQ_SPEF=str(results / "6_final.spef"),
               SEQ_SDC=str(ROOT / "flow" / "constraint.sdc"))
    for name in ("SEQ_LIBERTY", "SEQ_VERILOG", "SEQ_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{env[name]}: no such file")
    print(f"seq_flow: timing the routed netlist at the {corner} corner", flush=True)
    run = subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
                         env=env, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (Path(log_dir) / f"sta_{corner}.log").write_text(text)
    if run.returncode != 0:
        raise FlowError(f"{corner}: OpenSTA stopped with status {run.returncode}")
    return parse_sta(text, corner), parse_inputs(text, corner)


def route_violations(work):
    path = stage_dir(work, "logs") / "5_2_route.json"
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    metrics = json.loads(path.read_text())
    missing = [key for key in ROUTE_KEYS if key not in metrics]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return sum(int(metrics[key]) for key in ROUTE_KEYS)


def worst(slacks):
    """Worst setup and hold slack over the corners' (setup, hold) pairs."""
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def check_netlist(netlist, routed):
    """The simulated sequencer netlist holds exactly the routed cells."""
    if not netlist or not Path(netlist).is_file():
        raise FlowError(f"no sequencer netlist to compare ({netlist or 'SIGNOFF_NETLIST unset'})")
    text = Path(netlist).read_text()
    block = re.search(r"^\.subckt\s+sram_sequencer\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise FlowError(f"{netlist}: no sram_sequencer subcircuit")
    simulated = {}
    for line in block.group(1).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            simulated[words[0].lower()] = words[-1]
    routed_cells = {"x" + flat_net(name).lower(): cell for name, cell in gate_cells(routed).items()}
    if simulated != routed_cells:
        differ = sorted(set(simulated.items()) ^ set(routed_cells.items()))
        raise FlowError(f"{netlist} is not the routed netlist: {differ[:4]}")
    return len(simulated)


def check(work, log_dir):
    results = stage_dir(work, "results")
    kept = check_hand_cells(results / "1_2_yosys.v", results / "6_final.v")
    print(f"seq_flow: {kept} hand-placed cells routed as synthesised")
    count = check_netlist(os.environ.get("SIGNOFF_NETLIST"), results / "6_final.v")
    print(f"seq_flow: the simulated netlist holds the {count} routed cells")
    runs = {corner: run_sta(work, corner, log_dir) for corner in LIBERTY}
    setup, hold = worst([slacks for slacks, _ in runs.values()])

    # Print what each input needs at the pin
    setup_ns, hold_ns = input_timing(ROOT / "flow" / "constraint.sdc")
    needs = []
    for corner, (_, inputs) in runs.items():
        for name, (setup_time, hold_time) in input_times(inputs, setup_ns, hold_ns).items():
            print(f"seq_flow: {name} at the {corner} corner needs setup {setup_time:.3f} ns "
                  f"and hold {hold_time:.3f} ns")
            needs.append((setup_time, hold_time))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    setup_need, hold_need = worst_needs(needs)
    print(f"input_setup_ns = {setup_need:.4f}")
    print(f"input_hold_ns = {hold_need:.4f}")
    print(f"route_violations = {route_violations(work)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["build", "check"])
    parser.add_argument("--work", default=str(WORK), help="the flow's work area")
    args = parser.parse_args(argv)
    try:
        if args.step == "build":
            run_flow(args.work)
        else:
            check(args.work, os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, ValueError, FlowError) as error:
        print(f"seq_flow: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
