"""Tests of the sequencer gate netlist on the kit cell models."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "rtl" / "sram_sequencer.v"
BENCH = ROOT / "tests" / "seq" / "sequencer_tb.v"
SDF_SCRIPT = ROOT / "tests" / "seq" / "write_sdf.tcl"
BUG_PATCH = ROOT / "tests" / "seq" / "pre_after_wl.patch"
CORNER = "tt_025C_1v80"
UNIT_DELAY_NS = 0.1
SUMMARY = re.compile(r"^failures = (\d+) unknown_outputs = (\d+)$", re.MULTILINE)


def progress(message):
    print(f"test_sequencer: {message}", file=sys.stderr, flush=True)


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        pytest.fail(f"missing tool: {', '.join(missing)}")


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            pytest.fail(f"kit cell model not found: {model}")
    return models


def gate_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing, run `make all` first")
    return NETLIST


def run(command, folder, log_name, env=None):
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"{command[0]} exited with {result.returncode}, see {folder / log_name}\n"
                    + (result.stdout + result.stderr)[-3000:])
    return result.stdout


# Netlist and delay file preparation
# Icarus cannot annotate an escaped instance name that holds a dot (the
# generate loop flops), so instance names are made plain before timing.
def plain_names(text):
    return re.sub(r"\\(\S+)", lambda match: re.sub(r"\W", "_", match.group(1)), text)


def top_level_groups(text):
    """Split the body of an SDF file into its top-level parenthesised groups."""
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
                break
            depth -= 1
            if depth == 0:
                groups.append(text[begin:index + 1])
    if depth != 0:
        raise ValueError("unbalanced parentheses in the delay file")
    return groups


def icarus_sdf(text):
    """Keep the cell delays that Icarus can annotate.

    The top cell carries only zero interconnect delays, which Icarus cannot
    place on ports, and the operating-condition triples have no typical value.
    """
    kept = []
    cells = 0
    for group in top_level_groups(text):
        keyword = group[1:].split(None, 1)[0]
        if keyword in ("VOLTAGE", "PROCESS", "TEMPERATURE"):
            continue
        if keyword == "CELL":
            if '(CELLTYPE "sram_sequencer")' in group:
                continue
            cells += 1
        kept.append(group)
    if cells == 0:
        raise ValueError("the delay file has no cell delays")
    return "(DELAYFILE\n" + "\n".join(kept) + "\n)\n", cells


def write_delays(netlist, folder):
    env = dict(os.environ, SEQ_CORNER=CORNER, SEQ_NETLIST=str(netlist),
               SEQ_SDF=str(folder / "sta.sdf"))
    run(["sta", "-no_init", "-no_splash", "-exit", str(SDF_SCRIPT)], folder, "sta.log", env)
    text, cells = icarus_sdf((folder / "sta.sdf").read_text())
    sdf = folder / "sequencer.sdf"
    sdf.write_text(text)
    progress(f"{cells} cell delays at {CORNER}")
    return sdf


# Bench run
def parse_summary(log):
    """Return (failures, unknown outputs) from the one summary line of a bench log."""
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one summary line, found {len(found)}")
    return tuple(map(int, found[0]))


def run_bench(netlist, folder, timed=True, plusargs=()):
    """Simulate the gate netlist and return (failures, unknown outputs, log)."""
    require_tools("iverilog", "vvp")
    folder.mkdir(parents=True, exist_ok=True)
    local = folder / "sram_sequencer.v"
    local.write_text(plain_names(netlist.read_text()))

    if timed:
        require_tools("sta")
        sdf = write_delays(local, folder)
        options = ["-gspecify"]
        plusargs = [f"+sdf={sdf}", *plusargs]
    else:
        options = ["-DFUNCTIONAL", f"-DUNIT_DELAY=#{UNIT_DELAY_NS}"]
        plusargs = [f"+settle_ps={round(UNIT_DELAY_NS * 2000)}", *plusargs]

    progress(f"compiling {'timed' if timed else 'unit-delay'} bench in {folder}")
    run(["iverilog", "-g2012", *options, "-o", "sequencer.vvp", "-s", "sequencer_tb",
         *map(str, kit_models()), str(local), str(BENCH)], folder, "iverilog.log")

    progress("running vvp")
    log = run(["vvp", "-n", "sequencer.vvp", *plusargs], folder, "vvp.log")
    (folder / "bench.log").write_text(log)
    for line in log.splitlines():
        if line.startswith("FAIL"):
            progress(line)
    try:
        failures, unknown = parse_summary(log)
    except ValueError as error:
        pytest.fail(f"{error} in {folder / 'bench.log'}")
    progress(f"failures = {failures} unknown_outputs = {unknown}")
    return failures, unknown, log


def synthesise_with_patch(patch, folder):
    """Synthesise a patched copy of the sequencer with the project script."""
    require_tools("yosys", "patch")
    (folder / "rtl").mkdir(parents=True)
    for name in ("sram_sequencer.sv", "synth.tcl"):
        shutil.copy(ROOT / "rtl" / name, folder / "rtl" / name)
    run(["patch", "-p1", "--forward", "-i", str(patch)], folder, "patch.log")
    if (folder / "rtl" / "sram_sequencer.sv").read_text() == (
            ROOT / "rtl" / "sram_sequencer.sv").read_text():
        pytest.fail("the patch changed nothing")
    progress(f"synthesising the patched sequencer in {folder}")
    run(["yosys", "-q", "-l", "synth.log", "-c", "rtl/synth.tcl"], folder, "yosys.log")
    return folder / "build" / "rtl" / "sram_sequencer.v"


# Tests
def test_timed_netlist_passes(tmp_path):
    failures, unknown, log = run_bench(gate_netlist(), tmp_path)
    assert "sequencer bench, timed" in log
    assert unknown == 0
    assert failures == 0


def test_unit_delay_netlist_passes(tmp_path):
    failures, unknown, log = run_bench(gate_netlist(), tmp_path, timed=False)
    assert "sequencer bench, functional" in log
    assert unknown == 0
    assert failures == 0


def test_clock_stopped_high_keeps_precharge(tmp_path):
    failures, unknown, log = run_bench(gate_netlist(), tmp_path, plusargs=["+stop_high"])
    assert "clock stopped high" in log
    assert unknown == 0
    assert failures == 0


def test_reset_in_access_keeps_order(tmp_path):
    failures, unknown, log = run_bench(gate_netlist(), tmp_path, plusargs=["+reset_in_access"])
    assert "reset during a write" in log
    assert unknown == 0
    assert failures == 0


def test_bench_catches_precharge_after_wordline(tmp_path):
    gate_netlist()
    netlist = synthesise_with_patch(BUG_PATCH, tmp_path / "synth")
    failures, unknown, log = run_bench(netlist, tmp_path / "bench")
    assert "wl_en rose with pre_n low" in log
    assert failures > 0


def test_summary_is_parsed():
    assert parse_summary("checks = 9\nfailures = 3 unknown_outputs = 1\n") == (3, 1)


def test_missing_summary_fails():
    with pytest.raises(ValueError, match="found 0"):
        parse_summary("checks = 10\nfailures = 0\n")


def test_delay_file_keeps_cells_only():
    text = ('(DELAYFILE\n (SDFVERSION "3.0")\n (VOLTAGE 1.800::1.800)\n'
            ' (CELL\n  (CELLTYPE "sram_sequencer")\n  (INSTANCE)\n'
            '  (DELAY (ABSOLUTE (INTERCONNECT a b/A (0.0:0.0:0.0)))))\n'
            ' (CELL\n  (CELLTYPE "sky130_fd_sc_hd__buf_2")\n  (INSTANCE u1)\n'
            '  (DELAY (ABSOLUTE (IOPATH A X (0.1:0.1:0.1) (0.2:0.2:0.2)))))\n)\n')
    kept, cells = icarus_sdf(text)
    assert cells == 1
    assert "INTERCONNECT" not in kept and "VOLTAGE" not in kept
    assert "(IOPATH A X (0.1:0.1:0.1) (0.2:0.2:0.2))" in kept


def test_plain_names():
    assert plain_names("dfrtp_4 \\pd_flops[1].pd_a_flop  (") == "dfrtp_4 pd_flops_1__pd_a_flop  ("
