"""Tests of the model bench's parsing and figures."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import run_model  # noqa: E402

VDD = 1.8


def progress(message):
    print(f"test_model: {message}", file=sys.stderr, flush=True)


# ngspice figures

def test_row_path_figures_known_answer():
    text = (CASES / "model_row_path" / "row_path.log").read_text()
    figures = blocks.read_figures(text, ["clk_wl_ns", "clk_rdgo_ns", "se_delay_ns"])
    progress(f"row path figures {figures}")
    assert figures["clk_wl_ns"] == pytest.approx(1.16188, abs=1e-5)
    assert figures["clk_rdgo_ns"] == pytest.approx(0.92557, abs=1e-5)
    assert figures["se_delay_ns"] == pytest.approx(0.46614, abs=1e-5)


def test_row_path_split_known_answer():
    # Row path on the extracted column at tt: se 1.50277 ns after the clock
    # pin, and 935.469 mV at 144.36 uA into 23.231 fF takes 150.5 ps.
    text = (CASES / "model_row_path_split" / "row_path.log").read_text()
    figures = blocks.read_figures(text, ["clk_wl_ns", "clk_rdgo_ns", "se_delay_ns", "split_mv"])
    start = blocks.split_start_ns(figures, {"i_read_ua": 144.36}, {"c_bl_ff": 23.231})
    progress(f"row path split {figures['split_mv']} mV, discharge from {start:.4f} ns")
    assert figures["split_mv"] == pytest.approx(935.469)
    assert start == pytest.approx(1.01598 + 0.48679 - 0.935469 * 23.231 / 144.36, abs=1e-6)
    assert start == pytest.approx(1.3522, abs=1e-4)


def test_failed_measure_fails():
    text = (CASES / "model_row_path_failed" / "row_path.log").read_text()
    with pytest.raises(blocks.BlockError, match="clk_wl_ns"):
        blocks.read_figures(text, ["clk_wl_ns", "clk_rdgo_ns", "se_delay_ns"])


def test_missing_and_repeated_figures_fail():
    with pytest.raises(blocks.BlockError, match="not printed: c_bl_ff"):
        blocks.read_figures("i_read_ua = 144.4\n", ["i_read_ua", "c_bl_ff"])
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.read_figures("c_bl_ff = 23.2\nc_bl_ff = 23.3\n", ["c_bl_ff"])
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("c_bl_ff = nan\n", ["c_bl_ff"])


def test_spice_numbers():
    assert blocks.spice_number("4.00f") == pytest.approx(4e-15)
    assert blocks.spice_number("7.4612e-16") == pytest.approx(7.4612e-16)
    assert blocks.spice_number("10meg") == pytest.approx(1e7)
    assert blocks.spice_number("2m") == pytest.approx(2e-3)
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("4.0.0f")


def test_net_capacitance_sums_couplings():
    lines = blocks.subckt_lines(
        ".subckt column bl blb se\nCw0 bl blb 7.5e-16\nCw1 se bl 2.5e-16\nCw2 se vss 1f\n"
        "X0 bl se vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends column\n", "column")
    assert blocks.net_capacitance(lines, "bl") == pytest.approx(1.0e-15)
    assert blocks.net_capacitance(lines, "se") == pytest.approx(1.25e-15)
    with pytest.raises(blocks.BlockError):
        blocks.subckt_lines(".subckt other a\n.ends other\n", "column")


def resolve_figures(reference_ns, low_ns):
    row_path = {"clk_wl_ns": 1.16, "clk_rdgo_ns": 0.93, "se_delay_ns": 0.47, "split_mv": 600.0}
    sense = {"resolve_ref_ns": reference_ns, "resolve_low_ns": low_ns, "dout_ref_ns": 0.42}
    return row_path, {"i_read_ua": 144.0}, {"c_bl_ff": 23.0}, sense, {"offset_mv": -0.04}


def test_latch_time_constant_known_answer():
    ratio = blocks.SPLIT_REF_MV / blocks.SPLIT_LOW_MV
    parameters = blocks.model_parameters(*resolve_figures(0.30, 0.30 + 0.05 * math.log(ratio)))
    progress(f"parameters {parameters}")
    assert parameters["TAU_SA_NS"] == pytest.approx(0.05, rel=1e-6)
    assert parameters["T_SE_DELAY_NS"] == pytest.approx(0.47)
    assert parameters["OFFSET_MV"] == pytest.approx(-0.04)


def test_split_start_known_answer():
    # se 1.40 ns after the clock pin; 144 uA into 23 fF is 6261 mV/ns, so
    # 600 mV takes 95.8 ps.
    parameters = blocks.model_parameters(*resolve_figures(0.30, 0.35))
    progress(f"split start {parameters['T_WL_SPLIT_NS']:.4f} ns")
    assert parameters["T_WL_SPLIT_NS"] == pytest.approx(1.40 - 600.0 * 23.0 / 144e3, abs=1e-6)
    assert parameters["T_WL_SPLIT_NS"] == pytest.approx(1.3042, abs=1e-4)


def test_split_start_moves_with_the_split():
    small = list(resolve_figures(0.30, 0.35))
    small[0] = dict(small[0], split_mv=300.0)
    late = blocks.model_parameters(*small)["T_WL_SPLIT_NS"]
    early = blocks.model_parameters(*resolve_figures(0.30, 0.35))["T_WL_SPLIT_NS"]
    assert late - early == pytest.approx(300.0 * 23.0 / 144e3, abs=1e-6)


def test_zero_read_current_fails():
    figures = list(resolve_figures(0.30, 0.35))
    figures[1] = {"i_read_ua": 0.0}
    with pytest.raises(blocks.BlockError, match="I_READ_UA"):
        blocks.model_parameters(*figures)


def test_latch_faster_on_the_small_split_fails():
    with pytest.raises(blocks.BlockError, match="TAU_SA_NS"):
        blocks.model_parameters(*resolve_figures(0.35, 0.30))


def test_negative_delay_fails():
    figures = list(resolve_figures(0.30, 0.35))
    figures[0] = dict(figures[0], se_delay_ns=-0.1)
    with pytest.raises(blocks.BlockError, match="T_SE_DELAY_NS"):
        blocks.model_parameters(*figures)


# Icarus log

def trace_text(clock_edges, dout_changes, splits):
    lines = []
    for edge in clock_edges:
        lines += [f"model clk {edge:.4f} 1", f"model clk {edge + 5:.4f} 0"]
    lines.append("model ready 75.0000 1")
    for time, word in dout_changes:
        lines.append(f"model dout {time:.4f} {word:016b}")
    for time, split in splits:
        lines.append(f"model se {time:.4f} {split:.4f}")
    lines += ["model done", "model_tb.sv:1: $finish called at 1 (1ps)"]
    return "\n".join(lines) + "\n"


READS = [(5.0, 15, 0x5A3C, False), (15.0, 0, 0xA5C3, True), (25.0, 15, 0x5A3C, True)]


def model_access(first_ns, second_ns):
    start = 200.0
    text = trace_text([start + 5, start + 15, start + 25],
                      [(start + 5 + 1.0, 0x5A3C), (start + 15 + first_ns, 0xA5C3),
                       (start + 25 + second_ns, 0x5A3C)],
                      [(start + 6.4, 900.0)])
    trace = run_model.parse_trace(text)
    waves = run_model.model_waves(trace, VDD, start)
    assert run_model.macro_waves.read_errors(waves, READS, VDD) == 0
    return run_model.macro_waves.access_times(waves, READS, VDD) * 1e9


def test_model_access_known_answer():
    access = model_access(2.0, 2.0)
    progress(f"model access {access:.4f} ns")
    assert access == pytest.approx(2.0, abs=1e-3)


def test_model_access_worst_in_both_orders():
    assert model_access(2.0, 2.5) == pytest.approx(2.5, abs=1e-3)
    assert model_access(2.5, 2.0) == pytest.approx(2.5, abs=1e-3)


def test_model_split_least_in_both_orders():
    for splits in ([(210.0, 900.0), (220.0, 150.0)], [(210.0, 150.0), (220.0, 900.0)]):
        trace = run_model.parse_trace(trace_text([205.0], [(206.0, 0x5A3C)], splits))
        assert run_model.model_split(trace, 200.0) == pytest.approx(150.0)


def test_recorded_trace_known_answer():
    trace = run_model.parse_trace((CASES / "model_trace" / "vvp.log").read_text())
    waves = run_model.model_waves(trace, VDD, run_model.START_NS)
    reads = READS + [(35.0, 0, 0xA5C3, True), (45.0, 15, 0x5A3C, True)]
    access = run_model.macro_waves.access_times(waves, reads, VDD) * 1e9
    progress(f"recorded trace: access {access:.4f} ns, split {run_model.model_split(trace, 200.0)} mV")
    assert access == pytest.approx(2.068, abs=1e-3)
    assert run_model.model_split(trace, run_model.START_NS) == pytest.approx(1429.2393)


def test_unknown_dout_fails():
    text = trace_text([205.0, 215.0], [(206.0, 0x5A3C)], [(206.0, 1.0)])
    text = text.replace("model done", "model dout 216.0000 xxxxxxxxxxxxxxxx\nmodel done")
    with pytest.raises(run_model.BenchError, match="unknown dout"):
        run_model.model_waves(run_model.parse_trace(text), VDD, 200.0)


def test_garbled_or_cut_trace_fails():
    good = trace_text([205.0], [(206.0, 0x5A3C)], [(206.0, 900.0)])
    with pytest.raises(run_model.BenchError, match="not a number"):
        run_model.parse_trace(good.replace("model se 206.0000 900.0000", "model se 206.0 split"))
    with pytest.raises(run_model.BenchError, match="unparsed"):
        run_model.parse_trace(good.replace("model se 206.0000 900.0000", "model se at 206.0"))
    with pytest.raises(run_model.BenchError, match="16 bits"):
        run_model.parse_trace(good.replace("0101101000111100", "01011010"))
    with pytest.raises(run_model.BenchError, match="end"):
        run_model.parse_trace(good.replace("model done\n", ""))
    with pytest.raises(run_model.BenchError, match="no se"):
        run_model.parse_trace(trace_text([205.0], [(206.0, 0x5A3C)], []))


# Agreement

def test_split_error_pct_known_answer_and_direction():
    assert run_model.split_error_pct(450.0, 900.0) == pytest.approx(50.0)
    assert run_model.split_error_pct(900.0, 450.0) == pytest.approx(100.0)
    assert run_model.split_error_pct(690.0, 600.0) == pytest.approx(15.0)
    with pytest.raises(run_model.BenchError, match="transistor"):
        run_model.split_error_pct(600.0, 0.0)
    with pytest.raises(run_model.BenchError, match="model"):
        run_model.split_error_pct(-1.0, 600.0)


def test_error_pct_known_answer_and_direction():
    assert run_model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert run_model.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert run_model.error_pct(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2)
    with pytest.raises(run_model.BenchError):
        run_model.error_pct(2.0, 0.0)
    with pytest.raises(run_model.BenchError):
        run_model.error_pct(-1.0, 2.0)


# Stimulus from the macro deck

def test_pwl_sources_and_edges():
    deck = ("title\nvsrc_cs src_cs 0 pwl(\n+ 0.0000n {vdd} 10.0000n {vdd} 10.1500n 0\n+ )\n"
            "vsrc_clk src_clk 0 pwl(\n+ 0.0000n 0 4.9250n 0 5.0750n {vdd}\n+ )\n")
    sources = run_model.pwl_sources(deck)
    initial, events = run_model.pin_events(sources["cs"])
    assert initial == 1 and events == [(pytest.approx(10.075), 0)]
    initial, events = run_model.pin_events(sources["clk"])
    assert initial == 0 and events == [(pytest.approx(5.0), 1)]
    with pytest.raises(run_model.BenchError, match="neither"):
        run_model.pwl_sources("t\nvsrc_cs src_cs 0 pwl(\n+ 0n {vdd*pattern}\n+ )\n")
    with pytest.raises(run_model.BenchError, match="unterminated"):
        run_model.pwl_sources("t\nvsrc_cs src_cs 0 pwl(\n+ 0n 0\n")


# The model in Icarus

ARRAY_BENCH = """
`timescale 1ns / 1ps
module array_tb;
  logic [3:0] pd_a = 4'b0001, pd_b = 4'b0001;
  logic wl_en = 0, pre_n = 0, sa_pre_n = 0, wen = 0, rd_go = 0, sleep_q = 0, vdda_sense = 0;
  logic [15:0] din_q = 16'ha5c3;
  logic [15:0] dout;
  logic vdda_ok;
  real sense_time;
  sram16x16_array #(.OFFSET_MV(@OFFSET@), .T_WL_SPLIT_NS(@START@), .T_RECOVER_NS(2.0),
                    .T_DETECT_NS(8.0)) dut (.*);

  always @(posedge vdda_ok) $display("ok delay %0.3f", $realtime - sense_time);

  task automatic access(input logic write, input logic late_precharge);
    if (!late_precharge) pre_n = 1;
    sa_pre_n = 1;
    wl_en = 1;
    if (late_precharge) #0.5 pre_n = 1;
    if (write) wen = 1; else rd_go = 1;
    #4;
    wl_en = 0; wen = 0; rd_go = 0; pre_n = 0; sa_pre_n = 0;
    #5;
  endtask

  initial begin
    #5;
    access(1, 0);
    access(0, 0);
    $display("read %h", dout);
    $display("split %0.3f", dut.split_mv);
    sleep_q = 1; #20; sleep_q = 0; #5;
    access(0, 0);
    $display("after sleep %h", dout);
    #0.001 wl_en = 1; rd_go = 1;
    #0.001 wl_en = 0; rd_go = 0;
    #5;
    $display("after glitch %h", dout);
    access(0, 1);
    $display("late precharge %h", dout);

    // Wake: sense with the supply still down, then a read before it is back
    access(0, 0);
    sleep_q = 1; #20;
    vdda_sense = 1; sense_time = $realtime; #20;
    $display("ok asleep %b", vdda_ok);
    vdda_sense = 0; #1;
    sleep_q = 0; vdda_sense = 1; sense_time = $realtime;
    access(0, 0);
    $display("early wake %h", dout);
    #10 vdda_sense = 0; #1;
    $display("ok disabled %b", vdda_ok);
    $finish;
  end
endmodule
"""


def run_array_bench(tmp_path, offset_mv, start_ns=1.0):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"missing tool: {tool}")
    bench = tmp_path / "array_tb.sv"
    bench.write_text(ARRAY_BENCH.replace("@OFFSET@", repr(offset_mv)).replace("@START@", repr(start_ns)))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "array.vvp", "-s", "array_tb",
                               str(ROOT / "model" / "sram16x16.sv"), bench.name],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", "array.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    progress(f"array bench at {offset_mv} mV offset: {result.stdout.split()}")
    return dict(line.rsplit(" ", 1) for line in result.stdout.splitlines() if " " in line
                and not line.startswith(("VCD", "array_tb")))


def test_array_reads_written_word_and_keeps_it_in_sleep(tmp_path):
    results = run_array_bench(tmp_path, 1.0)
    assert results["read"] == "a5c3"
    assert results["after sleep"] == "a5c3"


def test_array_ignores_a_strobe_glitch(tmp_path):
    # A 1 ps pulse on wl_en and rd_go, as zero-delay gates give at a clock edge
    assert run_array_bench(tmp_path, 1.0)["after glitch"] == "a5c3"


def test_array_late_precharge_reads_unknown(tmp_path):
    assert run_array_bench(tmp_path, 1.0)["late precharge"] == "xxxx"


def test_array_reads_unknown_before_the_supply_recovers(tmp_path):
    assert run_array_bench(tmp_path, 1.0)["early wake"] == "xxxx"


def test_detector_waits_for_supply_and_settling(tmp_path):
    # Recovery 2 ns and settling 8 ns from the same moment, then 0.3 ns to the output
    results = run_array_bench(tmp_path, 1.0)
    assert results["ok asleep"] == "0"
    assert float(results["ok delay"]) == pytest.approx(8.3, abs=1e-3)
    assert results["ok disabled"] == "0"


def test_array_split_below_offset_reads_unknown(tmp_path):
    # The default parameters give a split of 250 mV at se
    results = run_array_bench(tmp_path, 2000.0)
    assert results["read"] == "xxxx"


def test_array_split_known_answer(tmp_path):
    # se 1.25 ns after wl_en, 40 uA into 40 fF is 1 mV/ps, from 1.0 ns on
    assert float(run_array_bench(tmp_path, 1.0)["split"]) == pytest.approx(250.0, abs=0.01)
    assert float(run_array_bench(tmp_path, 1.0, 1.15)["split"]) == pytest.approx(100.0, abs=0.01)


def test_array_reads_unknown_within_six_sigma_of_the_offset(tmp_path):
    # A 50 mV split: read with 1.5 mV of offset either way, unknown with 2.5 mV
    # either way, because the guard is 48 mV beyond the offset's size.
    for offset_mv, expected in ((1.5, "a5c3"), (-1.5, "a5c3"), (2.5, "xxxx"), (-2.5, "xxxx")):
        results = run_array_bench(tmp_path, offset_mv, 1.2)
        progress(f"offset {offset_mv} mV, split {results['split']} mV: {results['read']}")
        assert float(results["split"]) == pytest.approx(50.0, abs=0.01)
        assert results["read"] == expected
