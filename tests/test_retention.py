"""Tests of the retention measurement."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "retention.py"
VDD = "1.8"


def run(folder, vdd=VDD):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), "--vdd", vdd],
                          capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values.setdefault(name, []).append(float(number))
    return values


def test_clean_run_gives_both_wakes():
    result = run(CASES / "retention_clean")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["errors"] == [0]
    assert values["wake_ns"] == pytest.approx([33.0, 38.5], abs=0.01)
    assert values["wake_edges"] == [3, 4]
    assert values["recovery_ns"] == pytest.approx([13.0, 7.0], abs=0.01)
    assert values["recovered_edges"] == [2, 4]
    assert values["access_gap_mv"] == pytest.approx([100.0, 100.0], abs=0.5)


def test_latest_bit_found_in_either_order():
    result = run(CASES / "retention_swapped")
    assert result.returncode == 0, result.stderr
    assert figures(result)["wake_ns"] == pytest.approx([33.0, 38.5], abs=0.01)


def test_served_edge_follows_ready():
    result = run(CASES / "retention_ready_moved")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["wake_ns"] == pytest.approx([43.0, 28.5], abs=0.01)
    assert values["wake_edges"] == [4, 3]
    assert values["recovered_edges"] == [3, 3]


def test_wrong_bit_after_reset_wake_counts_one_error():
    result = run(CASES / "retention_wrong_bit")
    assert result.returncode == 0, result.stderr
    assert figures(result)["errors"] == [1]


def test_access_before_ready_counts_one_error():
    result = run(CASES / "retention_early_access")
    assert result.returncode == 0, result.stderr
    assert figures(result)["errors"] == [1]
    assert "before the first served edge" in result.stderr


def test_missing_edge_gives_no_value():
    result = run(CASES / "retention_missing_edge")
    assert result.returncode != 0
    assert "wake_ns" not in result.stdout
    assert "no edge" in result.stderr


def test_ready_never_rising_gives_no_value():
    result = run(CASES / "retention_never_ready")
    assert result.returncode != 0
    assert "wake_ns" not in result.stdout
    assert "ready stays low" in result.stderr


def test_ready_rising_away_from_a_clock_edge_gives_no_value():
    result = run(CASES / "retention_ready_between_edges")
    assert result.returncode != 0
    assert "wake_ns" not in result.stdout
    assert "not within 2 ns of a rising clock edge" in result.stderr


def test_detector_never_rising_gives_no_value():
    result = run(CASES / "retention_no_detector")
    assert result.returncode != 0
    assert "recovery_ns" not in result.stdout
    assert "vdda_ok" in result.stderr


def test_missing_second_waves_fail(tmp_path):
    shutil.copy(CASES / "retention_clean" / "run.log", tmp_path)
    shutil.copy(CASES / "retention_clean" / "waves_1.txt", tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "waves_2.txt" in result.stderr


def test_garbled_waves_fail(tmp_path):
    for name in ("run.log", "waves_1.txt", "waves_2.txt"):
        shutil.copy(CASES / "retention_clean" / name, tmp_path)
    lines = (tmp_path / "waves_2.txt").read_text().splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    (tmp_path / "waves_2.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0


def test_garbled_schedule_line_fails(tmp_path):
    for name in ("waves_1.txt", "waves_2.txt"):
        shutil.copy(CASES / "retention_clean" / name, tmp_path)
    text = (CASES / "retention_clean" / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("wake rst_n", "wake reset", 1))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "unparsed" in result.stderr


def test_requests_of_two_words_fail(tmp_path):
    for name in ("waves_1.txt", "waves_2.txt"):
        shutil.copy(CASES / "retention_clean" / name, tmp_path)
    text = (CASES / "retention_clean" / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("request 30.0000 0 a5c3", "request 30.0000 1 a5c3", 1))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "more than one word" in result.stderr


def test_missing_waves_column_fails(tmp_path):
    for name in ("run.log", "waves_2.txt"):
        shutil.copy(CASES / "retention_clean" / name, tmp_path)
    lines = (CASES / "retention_clean" / "waves_1.txt").read_text().splitlines()
    names = lines[0].split()
    drop = names.index("v(xdut.vdda_ok)")
    kept = ["\n".join(" ".join(field for index, field in enumerate(line.split()) if index != drop)
                      for line in lines)]
    (tmp_path / "waves_1.txt").write_text(kept[0] + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "xdut.vdda_ok" in result.stderr


def test_doubled_supply_fails():
    result = run(CASES / "retention_clean", vdd="3.6")
    assert result.returncode != 0


def test_undecided_cell_in_second_solution_fails():
    result = run(CASES / "retention_undecided")
    assert result.returncode != 0
    assert "errors =" not in result.stdout
    assert "row 3, bit 12 starts undecided" in result.stderr


def test_missing_second_solution_fails(tmp_path):
    for name in ("waves_1.txt", "waves_2.txt"):
        shutil.copy(CASES / "retention_clean" / name, tmp_path)
    text = (CASES / "retention_clean" / "run.log").read_text()
    first = text.index("Initial Transient Solution")
    second = text.index("Initial Transient Solution", first + 1)
    (tmp_path / "run.log").write_text(text[:second] + text[second:].replace(
        "Initial Transient Solution", "Transient Solution", 1))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "initial solutions" in result.stderr


def test_lost_and_weak_cells_count_one_error_each():
    result = run(CASES / "retention_lost_cell")
    assert result.returncode == 0, result.stderr
    assert figures(result)["errors"] == [2]


def test_missing_cell_value_fails(tmp_path):
    for name in ("waves_1.txt", "waves_2.txt"):
        shutil.copy(CASES / "retention_clean" / name, tmp_path)
    lines = (CASES / "retention_clean" / "run.log").read_text().splitlines()
    lines = [line for line in lines if not line.startswith("cell2_7_3 ")]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "row 7, bit 3" in result.stderr


def test_garbled_cell_value_fails(tmp_path):
    for name in ("waves_1.txt", "waves_2.txt"):
        shutil.copy(CASES / "retention_clean" / name, tmp_path)
    text = (CASES / "retention_clean" / "run.log").read_text()
    start = text.index("cell1_5_5 ")
    end = text.index("\n", start)
    (tmp_path / "run.log").write_text(text[:start] + "cell1_5_5 = 1.8e+00x" + text[end:])
    result = run(tmp_path)
    assert result.returncode != 0


def test_missing_cell_check_of_one_power_down_fails(tmp_path):
    for name in ("waves_1.txt", "waves_2.txt"):
        shutil.copy(CASES / "retention_clean" / name, tmp_path)
    lines = (CASES / "retention_clean" / "run.log").read_text().splitlines()
    lines = [line for line in lines if not line.startswith(("cell2_", "expect cells 2 "))]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cell checks" in result.stderr
