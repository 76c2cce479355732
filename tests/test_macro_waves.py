"""Tests of the macro waveform measurements."""

import shutil
import subprocess
import sys
from pathlib import Path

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


def test_command_line_fails_without_waves(tmp_path):
    shutil.copy(CASES / "macro_early" / "run.log", tmp_path / "run.log")
    result = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "macro_waves.py"), "errors",
         "--dir", str(tmp_path), "--vdd", str(VDD)], capture_output=True, text=True)
    assert result.returncode != 0
