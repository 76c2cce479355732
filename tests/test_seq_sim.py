"""Tests of the seq_sim runner and bench."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "seq"))

import run_seq_sim  # noqa: E402
from run_seq_sim import BenchError, icarus_sdf, parse_log, plain_names, shared_pins  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seq_logs"
BUG_PATCH = ROOT / "tests" / "seq" / "pre_after_wl.patch"
WAKE_PATCH = ROOT / "tests" / "seq" / "ready_before_ok.patch"


def progress(message):
    print(f"test_seq_sim: {message}", file=sys.stderr, flush=True)


def case(name):
    return (CASES / name).read_text()


# Log parsing
def test_clean_log_figures():
    figures = parse_log(case("clean.log"))
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["reads"] == 1096
    assert figures["writes"] == 722
    assert figures["checks"] == 54364
    assert figures["pd_to_wl_ns"] == pytest.approx(0.459)
    assert figures["sa_pre_to_se_ns"] == pytest.approx(0.282)
    assert figures["rd_go_lead_ns"] == pytest.approx(0.168)


def test_failing_log_keeps_both_counts_apart():
    figures = parse_log(case("failing.log"))
    assert (figures["failures"], figures["unknown_outputs"]) == (3, 1)
    assert figures["pre_to_wl_ns"] == pytest.approx(8.492)


@pytest.mark.parametrize("name, message", [
    ("no_summary.log", "found 0"),
    ("garbled.log", "found 0"),
    ("two_summaries.log", "found 2"),
    ("untimed.log", "without delays"),
    ("sdf_warning.log", "SDF"),
    ("no_reads.log", "no reads"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(BenchError, match=message):
        parse_log(case(name))


def test_empty_log_fails():
    with pytest.raises(BenchError):
        parse_log("")


# Cells with two pins on one net
NETLIST_TEXT = """
  sky130_fd_sc_hd__o211a_1 pre_gate_cell (
    .A1(clk_d2),
    .A2(clk_d2),
    .B1(precharge_enable),
    .C1(awake),
    .X(pre_gate)
  );
  sky130_fd_sc_hd__and2_1 wl_and (
    .A(clk_d),
    .B(active),
    .X(wl_gate)
  );
"""


def test_shared_pins_found():
    assert shared_pins(NETLIST_TEXT) == {("pre_gate_cell", "A2")}


def test_unmatched_path_on_shared_pin_is_kept():
    figures = parse_log(case("sdf_shared_pin.log"), shared_pins(NETLIST_TEXT))
    assert (figures["failures"], figures["unknown_outputs"]) == (8835, 2489)


def test_unmatched_path_on_own_pin_fails():
    with pytest.raises(BenchError, match="SDF"):
        parse_log(case("sdf_shared_pin.log"), {("pre_gate_cell", "A1")})


# Delay file
def test_delay_file_keeps_cell_delays_only():
    text = ('(DELAYFILE\n (SDFVERSION "3.0")\n (VOLTAGE 1.800::1.800)\n'
            ' (CELL\n  (CELLTYPE "sram_sequencer")\n  (INSTANCE)\n'
            '  (DELAY (ABSOLUTE (INTERCONNECT a b/A (0.0:0.0:0.0)))))\n'
            ' (CELL\n  (CELLTYPE "sky130_fd_sc_hd__buf_2")\n  (INSTANCE u1)\n'
            '  (DELAY (ABSOLUTE (IOPATH A X (0.1:0.1:0.1) (0.2:0.2:0.2)))))\n'
            ' (CELL\n  (CELLTYPE "sky130_fd_sc_hd__dfxtp_1")\n  (INSTANCE u2)\n'
            '  (DELAY (ABSOLUTE (IOPATH CLK Q (0.3:0.3:0.3) (0.4:0.4:0.4))))\n'
            '  (TIMINGCHECK (SETUP D (posedge CLK) (0.1:0.1:0.1))))\n)\n')
    kept, cells = icarus_sdf(text)
    assert cells == 2
    for dropped in ("INTERCONNECT", "VOLTAGE", "TIMINGCHECK", '"sram_sequencer"'):
        assert dropped not in kept
    assert "(IOPATH A X (0.1:0.1:0.1) (0.2:0.2:0.2))" in kept
    assert "(IOPATH CLK Q (0.3:0.3:0.3) (0.4:0.4:0.4))" in kept


def test_delay_file_without_cells_fails():
    with pytest.raises(ValueError, match="no cell delays"):
        icarus_sdf('(DELAYFILE\n (SDFVERSION "3.0")\n)\n')


def test_unbalanced_delay_file_fails():
    with pytest.raises(ValueError, match="unbalanced"):
        icarus_sdf('(DELAYFILE\n (CELL (CELLTYPE "x")\n')


def test_plain_names():
    assert plain_names("dfrtp_4 \\pd_flops[1].pd_a_flop  (") == "dfrtp_4 pd_flops_1__pd_a_flop  ("


# Runner exit status
def test_missing_model_exits_non_zero(tmp_path):
    status = run_seq_sim.main(["--out", str(tmp_path), "--model", str(tmp_path / "nothing.sv")])
    assert status != 0


def test_missing_tool_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = run_seq_sim.main(["--out", str(tmp_path)])
    assert status != 0


# Bench runs
def require_model():
    if not run_seq_sim.MODEL.is_file():
        pytest.fail(f"{run_seq_sim.MODEL.relative_to(ROOT)} is missing")
    if not run_seq_sim.NETLIST.is_file():
        pytest.fail(f"{run_seq_sim.NETLIST.relative_to(ROOT)} is missing, run `make all` first")


def test_bench_passes(tmp_path):
    require_model()
    figures = run_seq_sim.run_bench(tmp_path)
    progress(f"failures = {figures['failures']} unknown_outputs = {figures['unknown_outputs']}")
    assert figures["unknown_outputs"] == 0
    assert figures["failures"] == 0


def synthesise_with_patch(patch, folder):
    """Synthesise a patched copy of the sequencer with the quick synthesis script."""
    for tool in ("yosys", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"missing tool: {tool}")
    (folder / "rtl").mkdir(parents=True)
    for name in ("sram_sequencer.sv", "synth.tcl"):
        shutil.copy(ROOT / "rtl" / name, folder / "rtl" / name)
    subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder, check=True,
                   capture_output=True)
    if (folder / "rtl" / "sram_sequencer.sv").read_text() == (
            ROOT / "rtl" / "sram_sequencer.sv").read_text():
        pytest.fail("the patch changed nothing")
    progress(f"synthesising the patched sequencer in {folder}")
    subprocess.run(["yosys", "-q", "-l", "synth.log", "-c", "rtl/synth.tcl"], cwd=folder,
                   check=True, capture_output=True)
    return folder / "build" / "rtl" / "sram_sequencer.v"


def test_bench_catches_precharge_after_wordline(tmp_path):
    require_model()
    netlist = synthesise_with_patch(BUG_PATCH, tmp_path / "synth")
    figures = run_seq_sim.run_bench(tmp_path / "bench", netlist=netlist, spef=None)
    log = (tmp_path / "bench" / "bench.log").read_text()
    progress(f"failures = {figures['failures']} under the patch")
    assert "wl_en rose with pre_n low" in log
    assert figures["failures"] > 0


def test_bench_catches_ready_before_the_array_recovers(tmp_path):
    require_model()
    netlist = synthesise_with_patch(WAKE_PATCH, tmp_path / "synth")
    figures = run_seq_sim.run_bench(tmp_path / "bench", netlist=netlist, spef=None)
    log = (tmp_path / "bench" / "bench.log").read_text()
    progress(f"failures = {figures['failures']} under the patch")
    assert "ready rose without a new rise of vdda_ok" in log
    assert figures["failures"] > 0


def test_delay_file_names_are_plained_as_in_the_netlist():
    text = '(INSTANCE pd_flops\\[1\\]\\.pd_a_flop)\n(INSTANCE read_active\\$_DFF_PN0_)\n(INSTANCE _31_)'
    assert run_seq_sim.plain_sdf_names(text).splitlines() == [
        "(INSTANCE pd_flops_1__pd_a_flop)", "(INSTANCE read_active__DFF_PN0_)", "(INSTANCE _31_)"]
    netlist = "sky130_fd_sc_hd__dfrtp_1 \\pd_flops[1].pd_a_flop (.CLK(clk));"
    assert "pd_flops_1__pd_a_flop" in run_seq_sim.plain_names(netlist)
