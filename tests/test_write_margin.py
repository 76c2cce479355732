"""Tests of the write margin measurement."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "write_margin.py"
sys.path.insert(0, str(ROOT / "measure"))

import write_margin  # noqa: E402


def levels(case, supply=1.8):
    ramps = write_margin.read_ramps(CASES / case / write_margin.RAMPS)
    return write_margin.write_levels(ramps, supply)


def run_script(folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.strip().splitlines())
    return {name: float(value) for name, value in pairs}


def test_bl_side_worst():
    level_bl, level_blb = levels("write_bl_worst")
    assert level_bl == pytest.approx(0.5, abs=0.001)
    assert level_blb == pytest.approx(0.6, abs=0.001)


def test_blb_side_worst():
    level_bl, level_blb = levels("write_blb_worst")
    assert level_bl == pytest.approx(0.6, abs=0.001)
    assert level_blb == pytest.approx(0.5, abs=0.001)


@pytest.mark.parametrize("case", ["write_bl_worst", "write_blb_worst"])
def test_script_prints_worst_side(case):
    result = run_script(CASES / case)
    print(result.stderr, file=sys.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["write_mv"] == pytest.approx(500, abs=1)


def test_unwritten_cell_fails():
    with pytest.raises(write_margin.RampError, match="q never fell"):
        levels("write_no_flip")
    result = run_script(CASES / "write_no_flip")
    assert result.returncode != 0
    assert "write_mv" not in result.stdout


def test_cell_written_one_way_fails():
    with pytest.raises(write_margin.RampError, match="q never rose"):
        levels("write_one_way")
    assert run_script(CASES / "write_one_way").returncode != 0


def test_missing_ramps_fail():
    with pytest.raises(write_margin.RampError, match="missing"):
        levels("write_missing")
    result = run_script(CASES / "write_missing")
    assert result.returncode != 0
    assert "write_mv" not in result.stdout


def test_garbled_ramps_fail():
    with pytest.raises(write_margin.RampError, match="not a number"):
        levels("write_garbled")
    assert run_script(CASES / "write_garbled").returncode != 0


def test_other_supply_fails():
    with pytest.raises(write_margin.RampError, match="supply"):
        levels("write_bl_worst", supply=3.6)
    assert run_script(CASES / "write_bl_worst", vdd="3.6").returncode != 0


def test_missing_column_fails(tmp_path):
    lines = (CASES / "write_bl_worst" / write_margin.RAMPS).read_text().splitlines()
    lines[0] = lines[0].replace("v(blb)", "v(bl2)")
    (tmp_path / write_margin.RAMPS).write_text("\n".join(lines) + "\n")
    with pytest.raises(write_margin.RampError, match="lacks v\\(blb\\)"):
        write_margin.read_ramps(tmp_path / write_margin.RAMPS)
