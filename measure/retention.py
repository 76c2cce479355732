#!/usr/bin/env python3
"""Lost bits and wake time of the retention bench's power-downs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from macro_waves import (BITS, CELLS, MeasureError, cell_errors, check_cells,  # noqa: E402
                         check_logic, clock_edge, crossings, load_cell_checks, load_solutions,
                         load_waves, read_errors, run_arguments, wave, window_end)

WAKE = re.compile(r"^expect retention (\d+) wake (clk|rst_n) (\S+)\s*$")
READ = re.compile(r"^expect retention (\d+) read (\S+) (\d+) ([0-9a-fA-F]{4})\s*$")


def load_schedule(path):
    """Wake event and reads of each power-down, as echoed by the deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    downs = {}
    for line in path.read_text().splitlines():
        if not line.startswith("expect"):
            continue
        line = line.strip()
        wake, read = WAKE.match(line), READ.match(line)
        if CELLS.match(line):
            continue
        if wake:
            entry = downs.setdefault(int(wake.group(1)), {"wake": None, "reads": []})
            entry["wake"] = (wake.group(2), float(wake.group(3)))
        elif read:
            entry = downs.setdefault(int(read.group(1)), {"wake": None, "reads": []})
            entry["reads"].append((float(read.group(2)), int(read.group(3)),
                                   int(read.group(4), 16)))
        else:
            raise MeasureError(f"{path}: unparsed line {line!r}")
    if not downs:
        raise MeasureError(f"{path}: no power-down scheduled")
    for number, entry in downs.items():
        if entry["wake"] is None or not entry["reads"]:
            raise MeasureError(f"{path}: power-down {number} lacks its wake or its reads")
    return downs


def wake_time(waves, kind, scheduled_ns, vdd):
    """The wake event at the pins: the clock edge that samples sleep low, or rst_n rising."""
    if kind == "clk":
        return clock_edge(waves, scheduled_ns, vdd)
    found = crossings(waves["time"], wave(waves, "rst_n"), vdd / 2, rising=True)
    near = found[np.abs(found - scheduled_ns * 1e-9) < 2e-9]
    if len(near) != 1:
        raise MeasureError(f"no single rst_n release near {scheduled_ns} ns")
    return float(near[0])


def first_read_ns(waves, wake, read, vdd):
    """Wake to the last dout bit reaching the first read's word; dout starts at its complement."""
    time = waves["time"]
    scheduled, address, word = read
    edge = clock_edge(waves, scheduled, vdd)
    latest = None
    for bit in range(BITS):
        one = bool((word >> bit) & 1)
        found = crossings(time, wave(waves, f"dout{bit}"), vdd / 2, rising=one)
        found = found[(found > edge) & (found < window_end(waves, edge, vdd))]
        if len(found) == 0:
            raise MeasureError(f"dout{bit} makes no edge on the first read after wake "
                               f"(address {address} at {scheduled} ns)")
        latest = found[0] if latest is None else max(latest, found[0])
    return latest - wake


def main(argv=None):
    args = run_arguments(argparse.ArgumentParser(description=__doc__), argv)

    try:
        folder = Path(args.dir)
        downs = load_schedule(folder / "run.log")
        solutions = load_solutions(folder / "run.log")
        if len(solutions) != len(downs):
            raise MeasureError(f"{len(solutions)} initial solutions for {len(downs)} power-downs")
        for solution in solutions:
            check_cells(solution, {})
            check_logic(solution, args.vdd)
        checks = load_cell_checks(folder / "run.log")
        if sorted(checks) != sorted(downs):
            raise MeasureError(f"cell checks for power-downs {sorted(checks)}, "
                               f"scheduled {sorted(downs)}")
        errors = 0
        wakes = []
        for number in sorted(downs):
            entry = downs[number]
            print(f"power-down {number}: reading waves_{number}.txt", file=sys.stderr)
            waves = load_waves(folder / f"waves_{number}.txt")
            wake = wake_time(waves, *entry["wake"], args.vdd)
            wakes.append(first_read_ns(waves, wake, entry["reads"][0], args.vdd))
            reads = [(scheduled, address, word, True) for scheduled, address, word in entry["reads"]]
            errors += read_errors(waves, reads, args.vdd)
            errors += cell_errors(*checks[number], args.vdd)
        print(f"errors = {errors}")
        for value in wakes:
            print(f"wake_ns = {value * 1e9:.3f}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
