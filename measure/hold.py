#!/usr/bin/env python3
"""Hold margin of the bitcell at the retention level of the array supply."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import snm  # noqa: E402
from wrdata import read_table  # noqa: E402

LEVEL_DECK = ROOT / "benches" / "hold_level.sp"
HOLD_DECK = ROOT / "benches" / "cell_hold.sp"
LEVEL_FIGURES = ["level_v", "iret_na"]
CELLS_FILE = "array_cells.txt"
ROWS = 16
BITS = 16


class HoldError(Exception):
    pass


def progress(message):
    print(f"hold: {message}", file=sys.stderr, flush=True)


def deck_text(path, header, netlist, parameters=()):
    """A bench deck with the corner's models and cells, and extra .param lines."""
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].startswith((".", "+")):
        raise HoldError(f"{path} does not start with a title line")
    params = [f".param {name}={value:.6g}" for name, value in parameters]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *params,
                      *lines[1:], ""])


def array_level(log_text):
    """Settled vdda in volts and the array current in nA, from the level deck's log."""
    try:
        figures = blocks.read_figures(log_text, LEVEL_FIGURES)
    except blocks.BlockError as error:
        raise HoldError(f"level deck: {error}") from None
    level, current = figures["level_v"], figures["iret_na"]
    if not level > 0:
        raise HoldError(f"array level {level:g} V is not positive")
    return level, current


def least_split(path):
    """Smallest difference between the two nodes of any cell of the array, in volts."""
    names = [f"xrow{row}.{node}{bit}" for row in range(ROWS) for bit in range(BITS)
             for node in ("q", "qb")]
    columns = read_table(path, names, 1, HoldError)
    return min(abs(float(columns[f"xrow{row}.q{bit}"][0] - columns[f"xrow{row}.qb{bit}"][0]))
               for row in range(ROWS) for bit in range(BITS))


def check_cells(split, level):
    """Fail when a cell holds its state by less than half the level.

    A cell left near its metastable point draws crowbar current and pulls
    vdda down, so the level would be wrong.
    """
    if split < level / 2:
        raise HoldError(f"a cell of the array holds its state by {split * 1e3:.1f} mV only, "
                        f"at a level of {level * 1e3:.1f} mV")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise HoldError("not set: " + ", ".join(missing))
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def main():
    try:
        folder, header, netlist = environment()

        # Settle the array on the header
        progress("simulating the array asleep on the header")
        log = blocks.run_ngspice(deck_text(LEVEL_DECK, header, netlist), folder, "hold_level")
        level, current = array_level(log)
        check_cells(least_split(folder / CELLS_FILE), level)
        progress(f"array at {level * 1e3:.1f} mV, {current:.4g} nA, "
                 f"{child_seconds():.1f} s of CPU")

        # Sweep the butterfly at that level
        progress("simulating the hold butterfly")
        blocks.run_ngspice(deck_text(HOLD_DECK, header, netlist, [("level", level)]),
                           folder, "cell_hold")
        margin, upper_left, lower_right = snm.read_snm(folder, supply=level)
        progress(f"{child_seconds():.1f} s of CPU for both decks")
    except (HoldError, blocks.BlockError, snm.CurveError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    progress(f"lobes {upper_left * 1e3:.1f} mV with q low, {lower_right * 1e3:.1f} mV with q high")
    print(f"hold_mv = {margin * 1e3:.2f}")
    print(f"level_mv = {level * 1e3:.2f}")
    print(f"iret_na = {current:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
