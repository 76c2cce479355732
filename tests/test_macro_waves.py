"""Tests of the macro waveform measurements."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))

import macro_waves  # noqa: E402

VDD = 1.8


def load(case):
    folder = CASES / case
    return (macro_waves.load_waves(folder / "waves.txt"),
            macro_waves.load_expect(folder / "run.log"))


def test_access_worst_in_first_timed_read():
    waves, reads = load("macro_early")
    assert macro_waves.access_times(waves, reads, VDD) == pytest.approx(3.0e-9, abs=0.02e-9)


def test_access_worst_in_last_read():
    waves, reads = load("macro_late")
    assert macro_waves.access_times(waves, reads, VDD) == pytest.approx(3.5e-9, abs=0.02e-9)


def test_split_smallest_in_first_timed_read():
    waves, reads = load("macro_early")
    assert macro_waves.bitline_split(waves, reads, VDD) == pytest.approx(0.12, abs=0.002)


def test_split_smallest_in_last_read():
    waves, reads = load("macro_late")
    assert macro_waves.bitline_split(waves, reads, VDD) == pytest.approx(0.09, abs=0.002)


def test_swing_worst_in_first_timed_read():
    waves, reads = load("macro_swing_first")
    assert macro_waves.bitline_swing(waves, reads, VDD) == pytest.approx(1.2, abs=0.002)


def test_swing_worst_in_last_read():
    waves, reads = load("macro_swing_last")
    assert macro_waves.bitline_swing(waves, reads, VDD) == pytest.approx(1.1, abs=0.002)


def test_swing_equals_split_when_the_bitline_stops_at_se():
    waves, reads = load("macro_early")
    assert macro_waves.bitline_swing(waves, reads, VDD) == pytest.approx(0.2, abs=0.002)


def test_swing_without_bitline_fails():
    waves, reads = load("macro_swing_first")
    del waves["v(xdut.xcol7.blb)"]
    with pytest.raises(macro_waves.MeasureError, match="no wave for xdut.xcol7.blb"):
        macro_waves.bitline_swing(waves, reads, VDD)


def test_clean_run_has_no_errors():
    waves, reads = load("macro_early")
    assert macro_waves.read_errors(waves, reads, VDD) == 0


def test_wrong_bit_counts_one_error():
    waves, reads = load("macro_wrong_bit")
    assert macro_waves.read_errors(waves, reads, VDD) == 1


def test_missing_edge_gives_no_value():
    waves, reads = load("macro_missing_edge")
    with pytest.raises(macro_waves.MeasureError, match="missing its edge"):
        macro_waves.access_times(waves, reads, VDD)


def test_doubled_supply_fails():
    waves, reads = load("macro_early")
    with pytest.raises(macro_waves.MeasureError, match="clock edge"):
        macro_waves.read_errors(waves, reads, VDD * 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(macro_waves.MeasureError, match="no such file"):
        macro_waves.load_waves(tmp_path / "waves.txt")


def test_garbled_waves_fail(tmp_path):
    text = (CASES / "macro_early" / "waves.txt").read_text().splitlines()
    text[5] = text[5].replace(" ", " x", 1)
    (tmp_path / "waves.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(macro_waves.MeasureError):
        macro_waves.load_waves(tmp_path / "waves.txt")


def test_garbled_expect_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("expect read 30.0 1 zz timed\n")
    with pytest.raises(macro_waves.MeasureError, match="unparsed"):
        macro_waves.load_expect(tmp_path / "run.log")


def test_command_line_prints_figures():
    result = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "macro_waves.py"), "errors", "access", "split",
         "--dir", str(CASES / "macro_early"), "--vdd", str(VDD)],
        capture_output=True, text=True, check=True)
    assert "errors = 0" in result.stdout
    assert "access_ns = 3.0" in result.stdout
    assert "split_mv = 120" in result.stdout


def test_command_line_prints_swing_in_percent():
    result = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "macro_waves.py"), "swing",
         "--dir", str(CASES / "macro_swing_last"), "--vdd", str(VDD)],
        capture_output=True, text=True, check=True)
    assert "swing_mv = 1100.00" in result.stdout
    assert "swing_pct = 61.11" in result.stdout


def test_command_line_fails_without_waves(tmp_path):
    shutil.copy(CASES / "macro_early" / "run.log", tmp_path / "run.log")
    result = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "macro_waves.py"), "errors",
         "--dir", str(tmp_path), "--vdd", str(VDD)], capture_output=True, text=True)
    assert result.returncode != 0


def test_window_ends_at_next_clock_edge():
    waves, _ = load("macro_early")
    edge = macro_waves.clock_edge(waves, 10.0, VDD)
    assert macro_waves.window_end(waves, edge, VDD) == pytest.approx(30e-9, abs=0.01e-9)
    assert macro_waves.window_end(waves, edge, VDD, rising=False) == pytest.approx(20e-9, abs=0.01e-9)


def test_window_of_last_read_ends_with_the_run():
    waves, _ = load("macro_early")
    edge = macro_waves.clock_edge(waves, 50.0, VDD)
    assert macro_waves.window_end(waves, edge, VDD) == pytest.approx(72e-9, abs=0.01e-9)


def test_start_rows_and_solution_read_from_log():
    folder = CASES / "macro_early"
    assert macro_waves.load_start(folder / "run.log") == {0: 0x1234, 15: 0xEDCB}
    solution, = macro_waves.load_solutions(folder / "run.log")
    assert solution["xdut.xcol2.q0"] == pytest.approx(1.8)
    assert solution["xdut.xcol2.qb0"] == pytest.approx(0.0)
    macro_waves.check_cells(solution, {0: 0x1234, 15: 0xEDCB})


def test_set_row_at_wrong_word_fails():
    solution, = macro_waves.load_solutions(CASES / "macro_early" / "run.log")
    with pytest.raises(macro_waves.MeasureError, match="row 15 bit 0"):
        macro_waves.check_cells(solution, {0: 0x1234, 15: 0xEDCA})


def test_undecided_cell_fails():
    solution, = macro_waves.load_solutions(CASES / "macro_undecided" / "run.log")
    with pytest.raises(macro_waves.MeasureError, match="row 7, bit 9 starts undecided"):
        macro_waves.check_cells(solution, {})


def test_log_without_solution_fails(tmp_path):
    lines = (CASES / "macro_early" / "run.log").read_text().splitlines()
    kept = [line for line in lines if line.startswith("expect")]
    (tmp_path / "run.log").write_text("\n".join(kept) + "\n")
    with pytest.raises(macro_waves.MeasureError, match="no initial transient solution"):
        macro_waves.load_solutions(tmp_path / "run.log")


def test_solution_missing_a_cell_fails(tmp_path):
    text = (CASES / "macro_early" / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("xdut.xcol4.qb9 ", "xdut.xcol4.qx9 "))
    solution, = macro_waves.load_solutions(tmp_path / "run.log")
    with pytest.raises(macro_waves.MeasureError, match="lacks"):
        macro_waves.check_cells(solution, {})


def test_command_line_fails_on_undecided_cell():
    result = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "macro_waves.py"), "errors", "access",
         "--dir", str(CASES / "macro_undecided"), "--vdd", str(VDD)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors =" not in result.stdout
    assert "undecided" in result.stderr


def test_garbled_solution_value_fails(tmp_path):
    text = (CASES / "macro_early" / "run.log").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xdut.xcol3.q5 "))
    (tmp_path / "run.log").write_text(text.replace(line, "xdut.xcol3.q5   1.8e"))
    solution, = macro_waves.load_solutions(tmp_path / "run.log")
    with pytest.raises(macro_waves.MeasureError, match="lacks xdut.xcol3.q5"):
        macro_waves.check_cells(solution, {})


def test_logic_at_rails_passes_and_inner_kit_nodes_are_ignored():
    solution, = macro_waves.load_solutions(CASES / "macro_early" / "run.log")
    assert solution["xdut.xseq.xcell40.a_1108_47#"] == pytest.approx(0.9)
    macro_waves.check_logic(solution, VDD)


def test_logic_between_rails_fails():
    solution, = macro_waves.load_solutions(CASES / "macro_logic_undecided" / "run.log")
    with pytest.raises(macro_waves.MeasureError, match="xdut.xseq.asleep 0.700 V, xdut.xseq.ready 1.100 V"):
        macro_waves.check_logic(solution, VDD)


def test_array_supply_may_sit_between_rails():
    text = (CASES / "macro_early" / "run.log").read_text()
    solution, = macro_waves.load_solutions(CASES / "macro_early" / "run.log")
    solution["xdut.vdda"] = 1.2
    macro_waves.check_logic(solution, VDD)
    assert "xdut.vdda" in text


def input_waves(changes):
    """Clock edges at 10, 20 and 30 ns and input pins that ramp at the given times."""
    sys.path.insert(0, str(CASES))
    import make_macro_waves as make
    clock = []
    for edge in (10.0, 20.0, 30.0):
        clock += [(edge, VDD), (edge + 5.0, 0.0)]
    corners = {"v(clk)": make.ramp_wave(0.0, clock)}
    for name, times in changes.items():
        level, toggles = 0.0, []
        for when in times:
            level = VDD - level
            toggles.append((when, level))
        corners[f"v({name})"] = make.ramp_wave(0.0, toggles)
    return make.sample(corners)


def test_input_timing_known_window():
    waves = input_waves({"din0": [10.3, 18.0, 20.3, 28.0]})
    setup, hold = macro_waves.input_timing(waves, VDD, ["din0"])
    assert setup == pytest.approx(2.0e-9, abs=0.01e-9)
    assert hold == pytest.approx(0.3e-9, abs=0.01e-9)


@pytest.mark.parametrize("first, second", [("cs", "din0"), ("din0", "cs")])
def test_input_timing_takes_least_of_each_side(first, second):
    waves = input_waves({first: [10.3, 18.0], second: [20.1, 28.5]})
    setup, hold = macro_waves.input_timing(waves, VDD, [first, second])
    assert setup == pytest.approx(1.5e-9, abs=0.01e-9)
    assert hold == pytest.approx(0.1e-9, abs=0.01e-9)


def test_input_change_before_the_edge_is_a_negative_hold():
    waves = input_waves({"we": [9.8, 18.0]})
    setup, hold = macro_waves.input_timing(waves, VDD, ["we"])
    assert hold == pytest.approx(-0.2e-9, abs=0.01e-9)
    assert setup == pytest.approx(2.0e-9, abs=0.01e-9)


def test_input_timing_without_setup_side_fails():
    waves = input_waves({"cs": [10.3, 20.3]})
    with pytest.raises(macro_waves.MeasureError, match="one side"):
        macro_waves.input_timing(waves, VDD, ["cs"])


def test_input_timing_missing_pin_fails():
    waves = input_waves({"cs": [10.3, 18.0]})
    with pytest.raises(macro_waves.MeasureError, match="no wave for din0"):
        macro_waves.input_timing(waves, VDD, ["cs", "din0"])


def gate_waves(pulses, period=10e-9, cycles=3, edge=0.1e-9):
    """Clock pin and latch_open, with one latch pulse (start after the fall, width) a low phase."""
    time = np.arange(0, cycles * period + 1e-12, 0.01e-9)
    clock = np.zeros_like(time)
    gate = np.zeros_like(time)
    for cycle in range(cycles):
        start = cycle * period
        clock += np.clip((time - start) / edge, 0, 1) - np.clip((time - start - period / 2) / edge, 0, 1)
    for cycle, pulse in enumerate(pulses):
        if pulse is None:
            continue
        delay, width = pulse
        start = cycle * period + period / 2 + delay
        gate += np.clip((time - start) / edge, 0, 1) - np.clip((time - start - width) / edge, 0, 1)
    return {"time": time, "v(clk)": clock * VDD, "v(xdut.xseq.latch_open)": gate * VDD}


def test_latch_window_known_width():
    waves = gate_waves([(2.0e-9, 1.5e-9), (2.0e-9, 1.5e-9)])
    assert macro_waves.latch_window(waves, VDD) == pytest.approx(1.5e-9, abs=0.02e-9)


@pytest.mark.parametrize("pulses", [[(2.0e-9, 1.5e-9), (3.0e-9, 0.7e-9)],
                                    [(3.0e-9, 0.7e-9), (2.0e-9, 1.5e-9)]])
def test_latch_window_takes_the_shortest(pulses):
    assert macro_waves.latch_window(gate_waves(pulses), VDD) == pytest.approx(0.7e-9, abs=0.02e-9)


def test_latch_window_closed_phase_gives_zero():
    waves = gate_waves([(2.0e-9, 1.5e-9), None])
    assert macro_waves.latch_window(waves, VDD) == 0.0


def test_latch_window_of_the_clock_low_phase_only():
    # A gate high through the clock's high phase is no window of a low phase
    waves = gate_waves([(2.0e-9, 1.5e-9), (2.0e-9, 1.5e-9)])
    waves["v(xdut.xseq.latch_open)"] = np.roll(waves["v(xdut.xseq.latch_open)"], -500)
    assert macro_waves.latch_window(waves, VDD) == 0.0


def test_latch_window_open_past_the_edge_fails():
    waves = gate_waves([(2.0e-9, 1.5e-9), (2.0e-9, 6.0e-9)])
    with pytest.raises(macro_waves.MeasureError, match="stays open"):
        macro_waves.latch_window(waves, VDD)


def test_latch_window_without_gate_wave_fails():
    waves = gate_waves([(2.0e-9, 1.5e-9), (2.0e-9, 1.5e-9)])
    del waves["v(xdut.xseq.latch_open)"]
    with pytest.raises(macro_waves.MeasureError, match="no wave"):
        macro_waves.latch_window(waves, VDD)


def test_data_window_skips_phases_without_a_write():
    waves = gate_waves([(2.0e-9, 1.5e-9), None])
    waves["v(xdut.xseq.data_open)"] = waves.pop("v(xdut.xseq.latch_open)")
    width = macro_waves.latch_window(waves, VDD, "xdut.xseq.data_open", every_phase=False)
    assert width == pytest.approx(1.5e-9, abs=0.02e-9)


@pytest.mark.parametrize("pulses", [[(2.0e-9, 1.2e-9), None, (2.5e-9, 0.8e-9)],
                                    [(2.5e-9, 0.8e-9), None, (2.0e-9, 1.2e-9)]])
def test_data_window_takes_the_shortest_write(pulses):
    waves = gate_waves(pulses, cycles=4)
    waves["v(xdut.xseq.data_open)"] = waves.pop("v(xdut.xseq.latch_open)")
    width = macro_waves.latch_window(waves, VDD, "xdut.xseq.data_open", every_phase=False)
    assert width == pytest.approx(0.8e-9, abs=0.02e-9)


def test_data_window_that_never_opens_fails():
    waves = gate_waves([None, None])
    waves["v(xdut.xseq.data_open)"] = waves.pop("v(xdut.xseq.latch_open)")
    with pytest.raises(macro_waves.MeasureError, match="can open"):
        macro_waves.latch_window(waves, VDD, "xdut.xseq.data_open", every_phase=False)
