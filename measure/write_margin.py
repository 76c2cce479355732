#!/usr/bin/env python3
"""Write margin of the bitcell."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import read_table, supply_from_environment  # noqa: E402

RAMPS = "write_ramp.txt"
COLUMNS = ("time", "v(bl)", "v(blb)", "v(q)", "v(qb)")
MIN_POINTS = 50

# A flip counts only once its bitline has left the supply by this much.
RAMP_START = 0.02
SUPPLY_TOLERANCE = 0.02


class RampError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr)


def read_ramps(path):
    """Return a dict of arrays, one for each column of the wrdata file."""
    ramps = read_table(path, COLUMNS, MIN_POINTS, RampError)
    if np.any(np.diff(ramps["time"]) <= 0):
        raise RampError(f"{path}: time does not rise monotonically")
    return ramps


def crossings(difference, rising):
    """Indices i where difference passes zero between samples i and i + 1."""
    if rising:
        return np.where((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    return np.where((difference[:-1] > 0) & (difference[1:] <= 0))[0]


def flip_level(ramps, index, driven):
    """Level of the driven bitline where v(q) = v(qb), between samples index and index + 1."""
    difference = ramps["v(q)"] - ramps["v(qb)"]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    line = ramps[driven]
    return line[index] + fraction * (line[index + 1] - line[index])


def write_levels(ramps, expected_supply=None):
    """Bitline levels that flip the cell, writing 0 into q first and then into qb."""
    difference = ramps["v(q)"] - ramps["v(qb)"]
    supply = max(ramps["v(bl)"][0], ramps["v(blb)"][0])
    if expected_supply is not None and abs(supply - expected_supply) > SUPPLY_TOLERANCE * expected_supply:
        raise RampError(f"bitlines start at {supply:.3f} V, the supply is {expected_supply:.3f} V")
    if difference[0] <= 0:
        raise RampError("the cell does not start with q = 1")

    # write 0 into q as bl falls
    falls = crossings(difference, rising=False)
    if len(falls) == 0:
        raise RampError("q never fell: the cell was not written through bl")
    first = falls[0]
    level_bl = flip_level(ramps, first, "v(bl)")
    if level_bl > supply - RAMP_START:
        raise RampError(f"q fell with bl still at {level_bl:.3f} V, before its ramp")
    if ramps["v(blb)"][first] < supply - RAMP_START:
        raise RampError("q fell while blb was low")

    # write 0 into qb as blb falls
    rises = crossings(difference, rising=True)
    rises = rises[rises > first]
    if len(rises) == 0:
        raise RampError("q never rose: the cell was not written through blb")
    second = rises[0]
    level_blb = flip_level(ramps, second, "v(blb)")
    if level_blb > supply - RAMP_START:
        raise RampError(f"q rose with blb still at {level_blb:.3f} V, before its ramp")
    if ramps["v(bl)"][second] < supply - RAMP_START:
        raise RampError("q rose while bl was low")

    # check that the second write holds
    if np.any(falls > second):
        raise RampError("q fell again after the blb write")
    return level_bl, level_blb


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress("error: give the run folder or set SIGNOFF_DIR")
        return 2
    path = os.path.join(folder, RAMPS)
    progress(f"reading bitline ramps in {path}")
    try:
        level_bl, level_blb = write_levels(read_ramps(path), supply_from_environment(RampError))
    except RampError as error:
        progress(f"error: {error}")
        return 1
    print(f"write_bl_mv = {level_bl * 1e3:.2f}")
    print(f"write_blb_mv = {level_blb * 1e3:.2f}")
    print(f"write_mv = {min(level_bl, level_blb) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
