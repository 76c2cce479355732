#!/usr/bin/env python3
"""Read noise margin of the bitcell."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import read_table, supply_from_environment  # noqa: E402

CURVES = ("butterfly_q.txt", "butterfly_qb.txt")
MIN_POINTS = 50
MIN_SPAN = 0.5
SUPPLY_TOLERANCE = 0.02


class CurveError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr)


def read_curve(path, forced):
    """Return the q and qb arrays of one wrdata file whose sweep drives `forced`."""
    columns = read_table(path, ("v(q)", "v(qb)"), MIN_POINTS, CurveError)
    q = columns["v(q)"]
    qb = columns["v(qb)"]

    # check the sweep
    sweep = q if forced == "q" else qb
    if np.any(np.diff(sweep) <= 0):
        raise CurveError(f"{path}: forced node v({forced}) does not rise monotonically")
    return q, qb


def lobe_sizes(forced_q, forced_qb, supply=None):
    """Side of the largest square in the upper-left (q low) and lower-right (q high) lobes."""
    q_a, qb_a = forced_q
    q_b, qb_b = forced_qb

    # check that both sweeps span the same range
    low = (q_a[0], qb_b[0])
    high = (q_a[-1], qb_b[-1])
    if abs(low[0] - low[1]) > 1e-3 or abs(high[0] - high[1]) > 1e-3:
        raise CurveError(f"sweeps differ: {low} against {high}")
    if high[0] - low[0] < MIN_SPAN:
        raise CurveError(f"sweep spans only {high[0] - low[0]:.3f} V")
    if supply is not None and abs(high[0] - supply) > SUPPLY_TOLERANCE * supply:
        raise CurveError(f"sweep ends at {high[0]:.3f} V, the supply is {supply:.3f} V")

    # rotate by 45 degrees so that each curve is a function of u
    u_a = (q_a - qb_a) / math.sqrt(2)
    v_a = (q_a + qb_a) / math.sqrt(2)
    u_b = (q_b - qb_b) / math.sqrt(2)
    v_b = (q_b + qb_b) / math.sqrt(2)
    order_a = np.argsort(u_a)
    order_b = np.argsort(u_b)
    u_a, v_a = u_a[order_a], v_a[order_a]
    u_b, v_b = u_b[order_b], v_b[order_b]

    # sample both on the common range, keeping every breakpoint
    start = max(u_a[0], u_b[0])
    stop = min(u_a[-1], u_b[-1])
    if stop <= start:
        raise CurveError("curves do not overlap")
    u = np.concatenate((np.linspace(start, stop, 4001), u_a, u_b))
    u = np.unique(u[(u >= start) & (u <= stop)])
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    # take each lobe's largest diagonal along v
    # Where q is low the curve with q forced lies outside the other, and where q is high inside.
    upper_left = max(0.0, gap.max()) / math.sqrt(2)
    lower_right = max(0.0, -gap.min()) / math.sqrt(2)
    return upper_left, lower_right


def read_snm(folder, supply=None):
    forced_q = read_curve(os.path.join(folder, CURVES[0]), "q")
    forced_qb = read_curve(os.path.join(folder, CURVES[1]), "qb")
    upper_left, lower_right = lobe_sizes(forced_q, forced_qb, supply)
    return min(upper_left, lower_right), upper_left, lower_right


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress("error: give the run folder or set SIGNOFF_DIR")
        return 2
    progress(f"reading butterfly curves in {folder}")
    try:
        snm, upper_left, lower_right = read_snm(folder, supply_from_environment(CurveError))
    except CurveError as error:
        progress(f"error: {error}")
        return 1
    progress(f"lobes {upper_left * 1e3:.1f} mV with q low, {lower_right * 1e3:.1f} mV with q high")
    print(f"snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
