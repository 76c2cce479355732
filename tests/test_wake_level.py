"""Tests of the read margin at the wake detector's trip level."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "wake_level.py"

# One sweep step of the cases
STEP_MV = 2.0


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figure(result):
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("trip_snm_mv = "), result.stdout
    return float(lines[0].split(" = ")[1])


@pytest.mark.parametrize("case", ["wake_level_low_worst", "wake_level_high_worst"])
def test_smaller_lobe_in_either_order(case):
    result = run(CASES / case)
    assert result.returncode == 0, result.stderr
    assert figure(result) == pytest.approx(450.0, abs=STEP_MV)


def test_curves_swept_to_another_level_fail():
    result = run(CASES / "wake_level_other_level")
    assert result.returncode != 0
    assert "trip_snm_mv" not in result.stdout
    assert "supply" in result.stderr


@pytest.mark.parametrize("case", ["wake_level_no_trip", "wake_level_twice", "wake_level_garbled"])
def test_trip_line_missing_doubled_or_garbled_fails(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert "trip_snm_mv" not in result.stdout
    assert "trip_level_mv" in result.stderr


def test_missing_curve_fails(tmp_path):
    for name in ("run.log", "butterfly_q.txt"):
        shutil.copy(CASES / "wake_level_low_worst" / name, tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "butterfly_qb.txt" in result.stderr


def test_empty_folder_fails(tmp_path):
    assert run(tmp_path).returncode != 0
