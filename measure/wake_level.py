#!/usr/bin/env python3
"""Read noise margin of the bitcell at the wake detector's trip level."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from snm import CurveError, read_snm  # noqa: E402

TRIP = re.compile(r"^trip_level_mv\s*=\s*(\S+)\s*$")


def trip_level(log_path):
    """vdda at the detector's trip in volts, printed once in the run log."""
    path = Path(log_path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    found = [match.group(1) for match in map(TRIP.match, path.read_text().splitlines()) if match]
    if len(found) != 1:
        raise CurveError(f"{path}: {len(found)} trip_level_mv lines, expected one")
    try:
        level = float(found[0]) / 1e3
    except ValueError:
        raise CurveError(f"{path}: trip_level_mv is not a number: {found[0]!r}") from None
    if not 0.0 < level < 5.0:
        raise CurveError(f"{path}: trip level {level:.3f} V is out of range")
    return level


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    print(f"reading the trip level and the butterfly curves in {folder}", file=sys.stderr)
    try:
        level = trip_level(Path(folder) / "run.log")
        snm, upper_left, lower_right = read_snm(folder, level)
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cell at {level:.4f} V: lobes {upper_left * 1e3:.1f} mV with q low, "
          f"{lower_right * 1e3:.1f} mV with q high", file=sys.stderr)
    print(f"trip_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
