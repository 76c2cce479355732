"""Tests of the hold-margin bench's measurement."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "hold.py"
sys.path.insert(0, str(ROOT / "measure"))

import hold  # noqa: E402
import snm  # noqa: E402

LEVEL_CASE = CASES / "hold_level_tt"


def progress(message):
    print(f"test_hold: {message}", file=sys.stderr, flush=True)


# Array level

def test_recorded_level_known_answer():
    level, current = hold.array_level((LEVEL_CASE / "hold_level.log").read_text())
    split = hold.least_split(LEVEL_CASE / "array_cells.txt")
    progress(f"level {level} V, {current} nA, least split {split:.4f} V")
    assert level == pytest.approx(1.19569)
    assert current == pytest.approx(0.956084)
    assert split == pytest.approx(1.19569, abs=1e-3)
    hold.check_cells(split, level)


def test_missing_or_garbled_level_fails():
    text = (LEVEL_CASE / "hold_level.log").read_text()
    with pytest.raises(hold.HoldError, match="level_v"):
        hold.array_level(text.replace("level_v = 1.19569", ""))
    with pytest.raises(hold.HoldError, match="iret_na"):
        hold.array_level(text.replace("iret_na = 0.956084", "iret_na = 0.95.6"))
    with pytest.raises(hold.HoldError, match="positive"):
        hold.array_level(text.replace("level_v = 1.19569", "level_v = -1.19569"))


def undecided_cells(tmp_path, row, bit):
    """The recorded cell states with one cell moved to its metastable point."""
    lines = (LEVEL_CASE / "array_cells.txt").read_text().splitlines()
    names = lines[0].split()
    values = lines[1].split()
    for node in ("q", "qb"):
        values[names.index(f"xrow{row}.{node}{bit}")] = "5.0000000e-01"
    path = tmp_path / "array_cells.txt"
    path.write_text(lines[0] + "\n" + " ".join(values) + "\n")
    return path


def test_undecided_cell_fails(tmp_path):
    for row, bit in ((0, 0), (15, 15), (7, 3)):
        split = hold.least_split(undecided_cells(tmp_path, row, bit))
        assert split == pytest.approx(0.0)
        with pytest.raises(hold.HoldError, match="holds its state"):
            hold.check_cells(split, 1.19569)


def test_weakly_split_cell_fails_at_half_the_level():
    hold.check_cells(0.61, 1.2)
    with pytest.raises(hold.HoldError):
        hold.check_cells(0.59, 1.2)


def test_missing_or_garbled_cells_fail(tmp_path):
    with pytest.raises(hold.HoldError, match="missing"):
        hold.least_split(tmp_path / "array_cells.txt")
    lines = (LEVEL_CASE / "array_cells.txt").read_text().splitlines()
    path = tmp_path / "array_cells.txt"
    path.write_text(lines[0].replace("xrow3.qb9", "xrow3.qc9") + "\n" + lines[1] + "\n")
    with pytest.raises(hold.HoldError, match="xrow3.qb9"):
        hold.least_split(path)
    path.write_text(lines[0] + "\n" + lines[1].replace("e", "x", 1) + "\n")
    with pytest.raises(hold.HoldError, match="not a number"):
        hold.least_split(path)


# Butterfly at the level

def test_hold_margin_at_the_level_known_answer():
    # Step inverters at 0.9 V: trips at 0.35 and 0.45 V, low level 0.05 V
    margin, upper_left, lower_right = snm.read_snm(CASES / "hold_low_worst", supply=0.9)
    progress(f"lobes {upper_left:.4f} and {lower_right:.4f} V")
    assert upper_left == pytest.approx(0.30, abs=0.002)
    assert lower_right == pytest.approx(0.40, abs=0.002)
    assert margin == pytest.approx(0.30, abs=0.002)


def test_hold_margin_smaller_lobe_in_both_orders():
    margin, upper_left, lower_right = snm.read_snm(CASES / "hold_high_worst", supply=0.9)
    assert upper_left == pytest.approx(0.40, abs=0.002)
    assert lower_right == pytest.approx(0.30, abs=0.002)
    assert margin == pytest.approx(0.30, abs=0.002)


def test_sweep_short_of_the_level_fails():
    with pytest.raises(snm.CurveError, match="supply"):
        snm.read_snm(CASES / "hold_low_worst", supply=1.8)


# Deck and script

def test_deck_takes_title_header_and_level(tmp_path):
    text = hold.deck_text(ROOT / "benches" / "cell_hold.sp", "h.spice", "n.spice", [("level", 0.9)])
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:4] == [".include h.spice", ".include n.spice", ".param level=0.9"]
    deck = tmp_path / "deck.sp"
    deck.write_text(".include x\n")
    with pytest.raises(hold.HoldError, match="title"):
        hold.deck_text(deck, "h", "n")
    with pytest.raises(hold.HoldError, match="missing"):
        hold.deck_text(tmp_path / "none.sp", "h", "n")


def test_script_without_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "hold_mv" not in result.stdout
