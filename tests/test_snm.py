"""Tests of the read noise margin measurement."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "snm.py"
sys.path.insert(0, str(ROOT / "measure"))

import snm  # noqa: E402

# One sweep step of the step cases.
STEP_TOLERANCE = 0.002


def run_script(folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True)


def test_smaller_lobe_with_q_low():
    worst, upper_left, lower_right = snm.read_snm(CASES / "snm_low_worst")
    assert upper_left == pytest.approx(0.6, abs=STEP_TOLERANCE)
    assert lower_right == pytest.approx(0.8, abs=STEP_TOLERANCE)
    assert worst == pytest.approx(0.6, abs=STEP_TOLERANCE)


def test_smaller_lobe_with_q_high():
    worst, upper_left, lower_right = snm.read_snm(CASES / "snm_high_worst")
    assert upper_left == pytest.approx(0.8, abs=STEP_TOLERANCE)
    assert lower_right == pytest.approx(0.6, abs=STEP_TOLERANCE)
    assert worst == pytest.approx(0.6, abs=STEP_TOLERANCE)


def test_finite_gain_square():
    # Gain 4 from a knee at 0.6 V puts the square's corners at (0, 1.05) and (0.63, 1.68).
    worst, upper_left, lower_right = snm.read_snm(CASES / "snm_linear")
    assert upper_left == pytest.approx(0.63, abs=0.001)
    assert lower_right == pytest.approx(0.63, abs=0.001)
    assert worst == pytest.approx(0.63, abs=0.001)


def test_script_prints_worst_lobe():
    result = run_script(CASES / "snm_high_worst")
    print(result.stderr, file=sys.stderr)
    assert result.returncode == 0
    assert result.stdout.strip().splitlines() == ["snm_mv = 599.18"]


def test_swapped_curves_fail():
    with pytest.raises(snm.CurveError, match="does not rise"):
        snm.read_snm(CASES / "snm_swapped")
    assert run_script(CASES / "snm_swapped").returncode != 0


def test_missing_curve_fails():
    with pytest.raises(snm.CurveError, match="missing"):
        snm.read_snm(CASES / "snm_missing")
    result = run_script(CASES / "snm_missing")
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_garbled_curve_fails():
    with pytest.raises(snm.CurveError, match="not a number"):
        snm.read_snm(CASES / "snm_garbled")
    result = run_script(CASES / "snm_garbled")
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_other_supply_fails():
    with pytest.raises(snm.CurveError, match="supply"):
        snm.read_snm(CASES / "snm_low_worst", supply=1.62)
    assert run_script(CASES / "snm_low_worst", vdd="3.6").returncode != 0


def test_empty_folder_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_short_curve_fails(tmp_path):
    for name in snm.CURVES:
        lines = (CASES / "snm_linear" / name).read_text().splitlines()
        (tmp_path / name).write_text("\n".join(lines[:20]) + "\n")
    with pytest.raises(snm.CurveError, match="points"):
        snm.read_snm(tmp_path)
