#!/usr/bin/env python3
"""Lost bits, wake time and wake edges of the retention benches."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from macro_waves import (BITS, CELLS, MeasureError, cell_errors, check_cells,  # noqa: E402
                         check_logic, clock_edge, crossings, load_cell_checks, load_solutions,
                         load_waves, read_errors, run_arguments, value_at, wave, window_end)

WAKE = re.compile(r"^expect retention (\d+) wake (clk|rst_n) (\S+)\s*$")
REQUEST = re.compile(r"^expect retention (\d+) request (\S+) (\d+) ([0-9a-fA-F]{4})\s*$")

# A clock edge within this of a reference time counts as that time's own edge
CLOCK_GUARD_S = 0.05e-9

# Latest rise of ready after the clock edge that raises it
READY_AFTER_EDGE_S = 2e-9


def load_schedule(path):
    """Wake event and read requests of each power-down, as echoed by the deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    downs = {}
    for line in path.read_text().splitlines():
        if not line.startswith("expect"):
            continue
        line = line.strip()
        wake, request = WAKE.match(line), REQUEST.match(line)
        if CELLS.match(line):
            continue
        if wake:
            entry = downs.setdefault(int(wake.group(1)), {"wake": None, "requests": []})
            entry["wake"] = (wake.group(2), float(wake.group(3)))
        elif request:
            entry = downs.setdefault(int(request.group(1)), {"wake": None, "requests": []})
            entry["requests"].append((float(request.group(2)), int(request.group(3)),
                                      int(request.group(4), 16)))
        else:
            raise MeasureError(f"{path}: unparsed line {line!r}")
    if not downs:
        raise MeasureError(f"{path}: no power-down scheduled")
    for number, entry in downs.items():
        if entry["wake"] is None or not entry["requests"]:
            raise MeasureError(f"power-down {number} lacks its wake or its read requests")
        words = {(address, word) for _, address, word in entry["requests"]}
        if len(words) != 1:
            raise MeasureError(f"power-down {number} requests more than one word after wake")
    return downs


def wake_events(waves, kind, scheduled_ns, vdd):
    """The wake at the pins, and the moment the header switch is told to turn on.

    A sampled wake is the clock edge that finds sleep low, and the switch
    turns on at that edge. A reset wake is the release of rst_n, and the
    switch turned on when rst_n fell.
    """
    if kind == "clk":
        edge = clock_edge(waves, scheduled_ns, vdd)
        return edge, edge
    time = waves["time"]
    rst_n = wave(waves, "rst_n")
    found = crossings(time, rst_n, vdd / 2, rising=True)
    near = found[np.abs(found - scheduled_ns * 1e-9) < 2e-9]
    if len(near) != 1:
        raise MeasureError(f"no single rst_n release near {scheduled_ns} ns")
    falls = crossings(time, rst_n, vdd / 2, rising=False)
    falls = falls[falls < near[0]]
    if len(falls) == 0:
        raise MeasureError("rst_n released without a fall before it")
    return float(near[0]), float(falls[-1])


def check_ready_edge(waves, wake, vdd):
    """ready's rise after the wake must follow a rising clock edge, as a flop output does."""
    time = waves["time"]
    rises = crossings(time, wave(waves, "ready"), vdd / 2, rising=True)
    rises = rises[rises > wake]
    if len(rises) == 0:
        return
    edges = crossings(time, wave(waves, "clk"), vdd / 2, rising=True)
    edges = edges[edges < rises[0]]
    if len(edges) == 0 or rises[0] - edges[-1] > READY_AFTER_EDGE_S:
        raise MeasureError(f"ready rises at {rises[0] * 1e9:.3f} ns, not within "
                           f"{READY_AFTER_EDGE_S * 1e9:g} ns of a rising clock edge")


def served_request(waves, requests, vdd):
    """Index of the first request whose clock edge finds ready high."""
    time = waves["time"]
    for index, (scheduled, _, _) in enumerate(requests):
        edge = clock_edge(waves, scheduled, vdd)
        if value_at(time, wave(waves, "ready"), edge) > vdd / 2:
            return index
    raise MeasureError(f"ready stays low through all {len(requests)} read requests after wake")


def edges_between(waves, start, stop, vdd):
    """Rising clock edges after start up to and including stop."""
    edges = crossings(waves["time"], wave(waves, "clk"), vdd / 2, rising=True)
    return int(np.count_nonzero((edges > start + CLOCK_GUARD_S) & (edges < stop + CLOCK_GUARD_S)))


def recovery(waves, switch_on, served_edge, vdd):
    """The detector's vdda_ok rising after the switch turned on, before the served edge."""
    found = crossings(waves["time"], wave(waves, "xdut.vdda_ok"), vdd / 2, rising=True)
    found = found[found > switch_on]
    if len(found) == 0 or found[0] > served_edge:
        raise MeasureError("vdda_ok does not rise between the wake and the first served read")
    return float(found[0])


def first_access(waves, wake, vdd):
    """The first wl_en rise after the wake."""
    found = crossings(waves["time"], wave(waves, "xdut.wl_en"), vdd / 2, rising=True)
    found = found[found > wake]
    if len(found) == 0:
        raise MeasureError("wl_en never rises after the wake")
    return float(found[0])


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


def wake_figures(waves, entry, vdd):
    """Read errors and wake figures of one power-down."""
    time = waves["time"]
    wake, switch_on = wake_events(waves, *entry["wake"], vdd)
    requests = entry["requests"]
    check_ready_edge(waves, wake, vdd)
    served = served_request(waves, requests, vdd)
    served_edge = clock_edge(waves, requests[served][0], vdd)
    recovered = recovery(waves, switch_on, served_edge, vdd)
    access = first_access(waves, wake, vdd)

    # A wordline enable before the served edge is an access that ready never allowed
    early = 0
    if access < served_edge:
        print(f"error: wl_en rises {access * 1e9:.3f} ns, before the first served edge "
              f"at {served_edge * 1e9:.3f} ns", file=sys.stderr)
        early = 1
    reads = [(scheduled, address, word, True) for scheduled, address, word in requests[served:]]
    return {
        "errors": early + read_errors(waves, reads, vdd),
        "wake_ns": first_read_ns(waves, wake, requests[served], vdd) * 1e9,
        "wake_edges": edges_between(waves, wake, served_edge, vdd),
        "recovery_ns": (recovered - switch_on) * 1e9,
        "recovered_edges": edges_between(waves, recovered, served_edge, vdd),
        "access_gap_mv": (vdd - value_at(time, wave(waves, "xdut.vdda"), access)) * 1e3,
    }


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
        figures = []
        for number in sorted(downs):
            print(f"power-down {number}: reading waves_{number}.txt", file=sys.stderr)
            waves = load_waves(folder / f"waves_{number}.txt")
            found = wake_figures(waves, downs[number], args.vdd)
            errors += found.pop("errors") + cell_errors(*checks[number], args.vdd)
            figures.append(found)
        print(f"errors = {errors}")
        for found in figures:
            print(f"wake_ns = {found['wake_ns']:.3f}")
            print(f"wake_edges = {found['wake_edges']}")
            print(f"recovery_ns = {found['recovery_ns']:.3f}")
            print(f"recovered_edges = {found['recovered_edges']}")
            print(f"access_gap_mv = {found['access_gap_mv']:.1f}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
