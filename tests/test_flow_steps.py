"""Tests of the access step margins of macro_read."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import macro_waves  # noqa: E402

VDD = 1.8
RAMP_NS = 0.1
EDGES_NS = (10.0, 30.0)
ADDRESSES = (0, 15)
STOP_NS = 50.0
# A ramp centred at t reaches 90 % of its swing at t + 0.04 ns, and a
# falling wordline reaches 0.1 V at t + 0.0444 ns.
SETTLE_NS = 0.04
WORDLINE_LOW_NS = 0.05 * (1 - 2 * 0.1 / VDD)


def ramp(start, changes):
    points_t, points_v, level = [0.0], [start], start
    for when, new in sorted(changes):
        points_t += [when - RAMP_NS / 2, when + RAMP_NS / 2]
        points_v += [level, new]
        level = new
    return points_t + [STOP_NS], points_v + [level]


def build(enable_ns=(1.0, 1.0), predecode_ns=(0.5, 0.5), release_ns=(1.2, 1.2),
          wordline_ns=(0.6, 0.6), se_ns=(0.4, 0.4), drop=None):
    """Two reads; each tuple gives a delay per read, the last three after the clock fall."""
    corners = {}
    corners["v(clk)"] = ramp(0.0, [(edge, VDD) for edge in EDGES_NS]
                             + [(edge + 10.0, 0.0) for edge in EDGES_NS])
    corners["v(xdut.wl_en)"] = ramp(0.0, [(edge + enable_ns[read], VDD) for read, edge in enumerate(EDGES_NS)]
                                    + [(edge + 10.3, 0.0) for edge in EDGES_NS])
    corners["v(xdut.pre_n)"] = ramp(0.0, [(edge + 0.3, VDD) for edge in EDGES_NS]
                                    + [(edge + 10.0 + release_ns[read], 0.0)
                                       for read, edge in enumerate(EDGES_NS)])
    corners["v(xdut.se)"] = ramp(0.0, [(edge + 1.5, VDD) for edge in EDGES_NS]
                                 + [(edge + 10.0 + se_ns[read], 0.0) for read, edge in enumerate(EDGES_NS)])
    for read, (edge, address) in enumerate(zip(EDGES_NS, ADDRESSES)):
        corners[f"v(xdut.wl{address})"] = ramp(0.0, [(edge + 1.2, VDD),
                                                    (edge + 10.0 + wordline_ns[read], 0.0)])
    # Predecode: row 0 is selected from the start, then row 15 at each new address
    levels = {f"xdut.pd_{group}{bit}": VDD * (bit == 0) for group in "ab" for bit in range(4)}
    changes = {name: [] for name in levels}
    for read, (edge, address) in enumerate(zip(EDGES_NS, ADDRESSES)):
        for group, bit in (("a", address & 3), ("b", address >> 2)):
            for other in range(4):
                name = f"xdut.pd_{group}{other}"
                want = VDD * (other == bit)
                if want != levels[name]:
                    changes[name].append((edge + predecode_ns[read], want))
                    levels[name] = want
    for name, points in changes.items():
        corners[f"v({name})"] = ramp(VDD * name.endswith("0"), points)
    for name in drop or ():
        corners.pop(name)

    time = np.unique(np.concatenate([np.array(t) for t, _ in corners.values()]))
    waves = {"time": time * 1e-9}
    for name, (points_t, points_v) in corners.items():
        waves[name] = np.interp(time, points_t, points_v)
    reads = [(edge, address, 0, True) for edge, address in zip(EDGES_NS, ADDRESSES)]
    return waves, reads


def margins(**delays):
    wordline, precharge = macro_waves.step_margins(*build(**delays), VDD)
    print(f"wl_margin {wordline * 1e9:.4f} ns, pre_margin {precharge * 1e9:.4f} ns")
    return wordline * 1e9, precharge * 1e9


def test_known_margins():
    # Step 2 waits for the predecode lines of the second read, step 5 for the wordline
    wordline, precharge = margins()
    assert wordline == pytest.approx(1.0 - (0.5 + SETTLE_NS), abs=0.005)
    assert precharge == pytest.approx(1.2 - (0.6 + WORDLINE_LOW_NS), abs=0.005)


def test_step2_waits_for_precharge_off():
    # With early predecode the pre_n rise at 0.3 ns is the last condition
    wordline, _ = margins(predecode_ns=(0.1, 0.1))
    assert wordline == pytest.approx(1.0 - (0.3 + SETTLE_NS), abs=0.005)


def test_step5_waits_for_se():
    _, precharge = margins(se_ns=(0.9, 0.9))
    assert precharge == pytest.approx(1.2 - (0.9 + SETTLE_NS), abs=0.005)


@pytest.mark.parametrize("enable_ns, worst", [((0.8, 1.6), 0.8), ((1.6, 0.8), 0.8)])
def test_step2_worst_in_either_read(enable_ns, worst):
    wordline, _ = margins(enable_ns=enable_ns, predecode_ns=(0.1, 0.1))
    assert wordline == pytest.approx(worst - (0.3 + SETTLE_NS), abs=0.005)


@pytest.mark.parametrize("release_ns, worst", [((0.9, 1.5), 0.9), ((1.5, 0.9), 0.9)])
def test_step5_worst_in_either_read(release_ns, worst):
    _, precharge = margins(release_ns=release_ns)
    assert precharge == pytest.approx(worst - (0.6 + WORDLINE_LOW_NS), abs=0.005)


def test_swapped_edges_are_negative():
    # wl_en before the predecode settles, pre_n before the wordline is off
    wordline, precharge = margins(predecode_ns=(1.4, 1.4), wordline_ns=(1.5, 1.5))
    assert wordline == pytest.approx(1.0 - (1.4 + SETTLE_NS), abs=0.005)
    assert precharge == pytest.approx(1.2 - (1.5 + WORDLINE_LOW_NS), abs=0.005)


@pytest.mark.parametrize("node", ["v(xdut.wl_en)", "v(xdut.se)", "v(xdut.wl15)", "v(xdut.pre_n)"])
def test_missing_wave_fails(node):
    with pytest.raises(macro_waves.MeasureError):
        macro_waves.step_margins(*build(drop=[node]), VDD)


def test_missing_edge_fails():
    # The wordline of the second read never falls
    waves, reads = build()
    waves["v(xdut.wl15)"] = np.where(waves["time"] > 31.2e-9, VDD, waves["v(xdut.wl15)"])
    with pytest.raises(macro_waves.MeasureError, match="wl15 missing"):
        macro_waves.step_margins(waves, reads, VDD)
