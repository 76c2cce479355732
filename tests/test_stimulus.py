"""Tests of the macro benches' input timing."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gen_benches  # noqa: E402

SETUP = gen_benches.INPUT_SETUP_NS
HOLD = gen_benches.INPUT_HOLD_NS


def midpoints(points):
    """Times at which a PWL of levels 0 and 1 crosses the middle, with the new level."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            found.append(((t0 + t1) / 2, v1))
    return found


def test_inputs_change_a_hold_time_after_the_edge():
    stimulus = gen_benches.Stimulus(10.0)
    stimulus.idle(1)
    stimulus.write(0, 0x0001)
    stimulus.idle(1)
    edges = [stimulus.edge_ns(index) for index in range(3)]
    assert midpoints(stimulus.pwl("din0")) == [(edges[0] + HOLD, 1), (edges[1] + HOLD, 0)]


def test_window_restores_a_repeated_value_at_the_setup_time():
    stimulus = gen_benches.Stimulus(10.0, window=True)
    stimulus.idle(1)
    stimulus.write(0, 0x0001)
    stimulus.read(0, 0x0001)
    stimulus.write(1, 0x0000)
    edges = [stimulus.edge_ns(index) for index in range(4)]
    assert midpoints(stimulus.pwl("din0")) == [
        (edges[0] + HOLD, 1), (edges[1] + HOLD, 0), (edges[2] - SETUP, 1), (edges[2] + HOLD, 0)]


def test_window_withdraws_each_value_a_hold_time_after_its_edge():
    stimulus = gen_benches.Stimulus(10.0, window=True)
    stimulus.write(0, 0x0000)
    stimulus.write(0, 0x0000)
    stimulus.write(0, 0x0000)
    edges = [stimulus.edge_ns(index) for index in range(3)]
    assert midpoints(stimulus.pwl("cs")) == [
        (edges[0] + HOLD, 0), (edges[1] - SETUP, 1), (edges[1] + HOLD, 0), (edges[2] - SETUP, 1)]


def test_window_leaves_reset_alone():
    stimulus = gen_benches.Stimulus(10.0, window=True)
    stimulus.idle(3)
    assert midpoints(stimulus.pwl("rst_n")) == []


def test_reset_changes_at_the_falling_edge():
    stimulus = gen_benches.Stimulus(10.0)
    stimulus.idle(1)
    stimulus.cycle(rst_n=0)
    stimulus.idle(1)
    edges = [stimulus.edge_ns(index) for index in range(3)]
    assert midpoints(stimulus.pwl("rst_n")) == [(edges[1] - 5.0, 0), (edges[2] - 5.0, 1)]


@pytest.mark.parametrize("text", ["set input_hold 0.0\n",
                                  "set input_setup 2.0\nset input_setup 1.0\nset input_hold 0.0\n",
                                  "set input_setup two\nset input_hold 0.0\n"])
def test_constraints_without_one_clear_setting_fail(tmp_path, text):
    path = tmp_path / "constraint.sdc"
    path.write_text(text)
    with pytest.raises(SystemExit):
        gen_benches.input_timing(path)


def test_constraints_give_setup_and_hold(tmp_path):
    path = tmp_path / "constraint.sdc"
    path.write_text("set input_setup 1.25\nset input_hold -0.1\n")
    assert gen_benches.input_timing(path) == (1.25, -0.1)
