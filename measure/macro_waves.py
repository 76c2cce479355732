#!/usr/bin/env python3
"""Read errors, access time and bitline split of the macro benches."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

EDGE_WINDOW_NS = 2.0
SAMPLE_BEFORE_NS = 0.5
HOLD_SIDE_NS = 0.5
BITS = 16
ROWS = 16

EXPECT = re.compile(r"^expect read (\S+) (\d+) ([0-9a-fA-F]{4}) (timed|untimed)\s*$")
START = re.compile(r"^expect start (\d+) ([0-9a-fA-F]{4})\s*$")
CELLS = re.compile(r"^expect cells (\d+) (\S+) (\d+) ([0-9a-fA-F]{4})\s*$")
CELL_VALUE = re.compile(r"^cell(\d+)_(\d+)_(\d+)\s*=\s*(\S+)\s*$")
SOLUTION = "Initial Transient Solution"
NODE = re.compile(r"^(\S+)\s+(\S+)\s*$")


class MeasureError(Exception):
    pass


def load_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header does not start with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def load_expect(path):
    """Scheduled reads echoed by the deck: (edge ns, address, word, timed)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    reads = []
    for line in path.read_text().splitlines():
        if not line.startswith("expect"):
            continue
        if START.match(line.strip()) or CELLS.match(line.strip()):
            continue
        match = EXPECT.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        reads.append((float(match.group(1)), int(match.group(2)),
                      int(match.group(3), 16), match.group(4) == "timed"))
    if not reads:
        raise MeasureError(f"{path}: no expected reads")
    return reads


def load_start(path):
    """Rows whose starting words the deck sets: {row: word}."""
    words = {}
    for line in Path(path).read_text().splitlines():
        match = START.match(line.strip())
        if match:
            words[int(match.group(1))] = int(match.group(2), 16)
    return words


def load_solutions(path):
    """Node voltages of each initial transient solution in an ngspice log, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    solutions = []
    table = None
    for line in path.read_text().splitlines():
        if line.strip() == SOLUTION:
            table = {}
            solutions.append(table)
            continue
        if table is None:
            continue
        match = NODE.match(line)
        if not match:
            if table and not line.strip():
                table = None
            continue
        try:
            table[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    if not solutions or not all(solutions):
        raise MeasureError(f"{path}: no initial transient solution listed")
    return solutions


def check_cells(solution, words):
    """Fail on a cell left near its metastable point, or a set row that landed wrong.

    A cell must split q and qb by at least half the array supply, and the
    rows in words must hold those words.
    """
    if "xdut.vdda" not in solution:
        raise MeasureError("initial solution lacks xdut.vdda")
    half = solution["xdut.vdda"] / 2
    wrong = []
    for row in range(ROWS):
        for bit in range(BITS):
            names = (f"xdut.xcol{bit}.q{row}", f"xdut.xcol{bit}.qb{row}")
            if any(name not in solution for name in names):
                raise MeasureError(f"initial solution lacks {names[0]} or {names[1]}")
            q, qb = (solution[name] for name in names)
            if abs(q - qb) < half:
                raise MeasureError(f"cell of row {row}, bit {bit} starts undecided "
                                   f"(q {q:.3f} V, qb {qb:.3f} V)")
            if row in words and (q > qb) != bool((words[row] >> bit) & 1):
                wrong.append(f"row {row} bit {bit}")
    if wrong:
        raise MeasureError("cells start at the wrong state: " + ", ".join(wrong))


def check_logic(solution, vdd):
    """Fail on a net of the sequencer or between the blocks left between the rails.

    Only the array supply xdut.vdda may sit between them.
    """
    undecided = []
    for name, value in solution.items():
        inner = name.startswith("xdut.xseq.") and name.count(".") == 2
        between = name.startswith("xdut.") and name.count(".") == 1 and name != "xdut.vdda"
        if (inner or between) and 0.1 * vdd < value < 0.9 * vdd:
            undecided.append(f"{name} {value:.3f} V")
    if undecided:
        raise MeasureError("nets start between the rails: " + ", ".join(sorted(undecided)))


def wave(waves, node):
    for name in (f"v({node})", node):
        if name in waves:
            return waves[name]
    raise MeasureError(f"no wave for {node}")


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when * 1e9:.3f} ns is outside the simulation")
    return float(np.interp(when, time, values))


def clock_edge(waves, scheduled_ns, vdd):
    """The clock pin's rising crossing nearest the scheduled edge."""
    time = waves["time"]
    edges = crossings(time, wave(waves, "clk"), vdd / 2, rising=True)
    near = edges[np.abs(edges - scheduled_ns * 1e-9) < EDGE_WINDOW_NS * 1e-9]
    if len(near) != 1:
        raise MeasureError(f"no single clock edge near {scheduled_ns} ns")
    return float(near[0])


def window_end(waves, edge, vdd, rising=True):
    """The next clock crossing after edge, or the end of the run."""
    time = waves["time"]
    found = crossings(time, wave(waves, "clk"), vdd / 2, rising=rising)
    found = found[found > edge + EDGE_WINDOW_NS * 1e-9 / 2]
    return float(found[0]) if len(found) else float(time[-1])


def read_errors(waves, reads, vdd):
    """Bits of each read that differ from the expected word just before the next edge."""
    time = waves["time"]
    errors = 0
    for scheduled, address, word, _ in reads:
        edge = clock_edge(waves, scheduled, vdd)
        sample = window_end(waves, edge, vdd) - SAMPLE_BEFORE_NS * 1e-9
        if value_at(time, wave(waves, "ready"), edge) < vdd / 2:
            raise MeasureError(f"read of {address} at {scheduled} ns while ready is low")
        for bit in range(BITS):
            level = value_at(time, wave(waves, f"dout{bit}"), sample) > vdd / 2
            if level != bool((word >> bit) & 1):
                errors += 1
    return errors


def load_cell_checks(path):
    """Cell checks of the deck: {label: (words by row, {(row, bit): q less qb})}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    checks = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        expect, value = CELLS.match(line), CELL_VALUE.match(line)
        if expect:
            words, _ = checks.setdefault(int(expect.group(1)), ({}, {}))
            words[int(expect.group(3))] = int(expect.group(4), 16)
        elif value:
            _, values = checks.setdefault(int(value.group(1)), ({}, {}))
            try:
                values[(int(value.group(2)), int(value.group(3)))] = float(value.group(4))
            except ValueError:
                raise MeasureError(f"{path}: unparsed cell value {line!r}") from None
        elif line.startswith("expect cells"):
            raise MeasureError(f"{path}: unparsed line {line!r}")
    return checks


def cell_errors(words, values, vdd):
    """Cells that hold the wrong bit, or whose nodes are split by less than half the supply."""
    errors = 0
    for row in range(ROWS):
        if row not in words:
            raise MeasureError(f"no expected word for row {row} in the cell check")
        for bit in range(BITS):
            if (row, bit) not in values:
                raise MeasureError(f"no value for the cell of row {row}, bit {bit}")
            split = values[(row, bit)]
            one = bool((words[row] >> bit) & 1)
            if abs(split) < vdd / 2 or (split > 0) != one:
                errors += 1
    return errors


def access_times(waves, reads, vdd):
    """Clock pin to dout at half supply, for each bit that must toggle."""
    time = waves["time"]
    times = []
    previous = None
    for scheduled, address, word, timed in reads:
        if timed and previous is not None:
            edge = clock_edge(waves, scheduled, vdd)
            for bit in range(BITS):
                new = (word >> bit) & 1
                if new == (previous >> bit) & 1:
                    continue
                found = crossings(time, wave(waves, f"dout{bit}"), vdd / 2, rising=bool(new))
                found = found[(found > edge) & (found < window_end(waves, edge, vdd))]
                if len(found) == 0:
                    raise MeasureError(
                        f"dout{bit} missing its edge on the read of {address} at {scheduled} ns")
                times.append(found[0] - edge)
        previous = word
    if not times:
        raise MeasureError("no dout edge to time")
    return max(times)


def bitline_split(waves, reads, vdd):
    """Smallest split in the read's direction at the sense-enable midpoint."""
    time = waves["time"]
    enables = crossings(time, wave(waves, "xdut.se"), vdd / 2, rising=True)
    splits = []
    for scheduled, address, word, timed in reads:
        if not timed:
            continue
        edge = clock_edge(waves, scheduled, vdd)
        fall = window_end(waves, edge, vdd, rising=False)
        found = enables[(enables > edge) & (enables < fall)]
        if len(found) != 1:
            raise MeasureError(f"no single sense enable on the read at {scheduled} ns")
        for bit in range(BITS):
            true = value_at(time, wave(waves, f"xdut.xcol{bit}.bl"), found[0])
            complement = value_at(time, wave(waves, f"xdut.xcol{bit}.blb"), found[0])
            sign = 1 if (word >> bit) & 1 else -1
            splits.append(sign * (true - complement))
    if not splits:
        raise MeasureError("no timed read for the split")
    return min(splits)


def bitline_swing(waves, reads, vdd):
    """Largest drop below vdd of the bitline that a read discharges, over every read.

    The falling bitline is bl for a 0 and blb for a 1, and its lowest level is
    taken from the read's clock edge to the next rising edge.
    """
    time = waves["time"]
    swings = []
    for scheduled, _, word, _ in reads:
        edge = clock_edge(waves, scheduled, vdd)
        inside = (time >= edge) & (time <= window_end(waves, edge, vdd))
        if not np.any(inside):
            raise MeasureError(f"no samples in the read at {scheduled} ns")
        for bit in range(BITS):
            node = f"xdut.xcol{bit}.{'blb' if (word >> bit) & 1 else 'bl'}"
            swings.append(vdd - float(np.min(wave(waves, node)[inside])))
    if not swings:
        raise MeasureError("no read for the swing")
    return max(swings)


def settle_time(time, values, start, stop, vdd):
    """Last time in (start, stop) that values entered the 10 to 90 % band of its final rail."""
    final = value_at(time, values, stop) > vdd / 2
    found = crossings(time, values, (0.9 if final else 0.1) * vdd, rising=final)
    found = found[(found > start) & (found < stop)]
    return float(found[-1]) if len(found) else None


def last_crossing(waves, node, level, rising, start, stop, what):
    time = waves["time"]
    found = crossings(time, wave(waves, node), level, rising)
    found = found[(found > start) & (found < stop)]
    if len(found) == 0:
        raise MeasureError(f"{node} missing its edge on {what}")
    return float(found[-1])


def step_margins(waves, reads, vdd):
    """Worst margins of access steps 2 and 5 over every read.

    Step 2: wl_en rises through half supply after the predecode lines have
    settled within 10 % of their rails and pre_n has risen to 90 %. Step 5:
    pre_n falls through half supply after the selected wordline is below
    0.1 V and se below 10 % of the supply.
    """
    time = waves["time"]
    predecode = [f"xdut.pd_{group}{bit}" for group in "ab" for bit in range(4)]
    wordline_margins, precharge_margins = [], []
    for scheduled, address, _, _ in reads:
        edge = clock_edge(waves, scheduled, vdd)
        fall = window_end(waves, edge, vdd, rising=False)
        end = window_end(waves, edge, vdd)
        what = f"the read of {address} at {scheduled} ns"

        # Step 2
        enable = crossings(time, wave(waves, "xdut.wl_en"), vdd / 2, rising=True)
        enable = enable[(enable > edge) & (enable < fall)]
        if len(enable) != 1:
            raise MeasureError(f"no single wl_en rise on {what}")
        ready = [last_crossing(waves, "xdut.pre_n", 0.9 * vdd, True, edge, fall, what)]
        for node in predecode:
            settled = settle_time(time, wave(waves, node), edge, end, vdd)
            if settled is not None:
                ready.append(settled)
        wordline_margins.append(float(enable[0]) - max(ready))

        # Step 5
        release = last_crossing(waves, "xdut.pre_n", vdd / 2, False, fall, end, what)
        low = [last_crossing(waves, f"xdut.wl{address}", 0.1, False, edge, end, what),
               last_crossing(waves, "xdut.se", 0.1 * vdd, False, edge, end, what)]
        precharge_margins.append(release - max(low))
    if not reads:
        raise MeasureError("no read for the step margins")
    return min(wordline_margins), min(precharge_margins)


def input_timing(waves, vdd, inputs):
    """Least setup and hold of the input pins around the clock pin's rising edges.

    Each input crossing is taken against its nearest clock edge. One later
    than HOLD_SIDE_NS before that edge is a change after the old value was
    sampled, and its offset is a hold (negative if it came before the edge).
    An earlier one is the arrival of the next value, and its lead is a setup.
    """
    time = waves["time"]
    edges = crossings(time, wave(waves, "clk"), vdd / 2, rising=True)
    if len(edges) == 0:
        raise MeasureError("no clock edge")
    holds, setups = [], []
    for node in inputs:
        values = wave(waves, node)
        changes = np.concatenate([crossings(time, values, vdd / 2, rising=True),
                                  crossings(time, values, vdd / 2, rising=False)])
        for change in changes:
            offset = change - edges[np.argmin(np.abs(edges - change))]
            if offset > -HOLD_SIDE_NS * 1e-9:
                holds.append(offset)
            else:
                setups.append(-offset)
    if not holds or not setups:
        raise MeasureError("no input change on one side of the clock edges")
    return min(setups), min(holds)


def latch_window(waves, vdd, node="xdut.xseq.latch_open", every_phase=True):
    """Shortest time a latch gate spends above half supply in a low phase of the clock pin.

    Each falling clock edge that a rising one follows opens a phase, which
    ends EDGE_WINDOW_NS after that rising edge so that the latch gate's own
    fall is taken in. A gate that must open in every phase gives 0 for a
    phase in which it never rises; one that opens ahead of some edges only
    is timed over the phases in which it opens.
    """
    time = waves["time"]
    clock = wave(waves, "clk")
    gate = wave(waves, node)
    falls = crossings(time, clock, vdd / 2, rising=False)
    rises = crossings(time, clock, vdd / 2, rising=True)
    opened = crossings(time, gate, vdd / 2, rising=True)
    closed = crossings(time, gate, vdd / 2, rising=False)
    widths = []
    for fall in falls:
        later = rises[rises > fall]
        if not len(later):
            continue
        end = later[0] + EDGE_WINDOW_NS * 1e-9
        starts = opened[(opened > fall) & (opened < end)]
        if not len(starts) and not every_phase:
            continue
        width = 0.0
        for start in starts:
            stops = closed[closed > start]
            if not len(stops) or stops[0] > end:
                raise MeasureError(f"{node} opens at {start * 1e9:.3f} ns and stays open past the next clock edge")
            width = max(width, float(stops[0] - start))
        widths.append(width)
    if not widths:
        raise MeasureError(f"no low phase of the clock in which {node} can open")
    return min(widths)


def run_arguments(parser, argv):
    """Run folder and supply, from the command line or from signoff's environment."""
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float,
                        default=float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None)
    args = parser.parse_args(argv)
    if not args.dir or args.vdd is None:
        parser.error("needs the run folder (--dir or SIGNOFF_DIR) and the supply (--vdd or SIGNOFF_VDD)")
    return args


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="+", choices=["errors", "access", "split", "swing", "steps", "inputs", "window"])
    args = run_arguments(parser, argv)

    try:
        folder = Path(args.dir)
        print(f"checking the cells in {folder / 'run.log'}", file=sys.stderr)
        start = load_start(folder / "run.log")
        for solution in load_solutions(folder / "run.log"):
            check_cells(solution, start)
            check_logic(solution, args.vdd)
        print(f"reading {folder / 'waves.txt'}", file=sys.stderr)
        waves = load_waves(folder / "waves.txt")
        reads = load_expect(folder / "run.log")
        print(f"{len(reads)} reads scheduled", file=sys.stderr)
        if "errors" in args.figures:
            errors = read_errors(waves, reads, args.vdd)
            for words, values in load_cell_checks(folder / "run.log").values():
                errors += cell_errors(words, values, args.vdd)
            print(f"errors = {errors}")
        if "inputs" in args.figures:
            pins = ["cs", "we", "sleep"] + [f"addr{bit}" for bit in range(4)]
            setup, hold = input_timing(waves, args.vdd, pins + [f"din{bit}" for bit in range(BITS)])
            print(f"input_setup_ns = {setup * 1e9:.4f}")
            print(f"input_hold_ns = {hold * 1e9:.4f}")
        if "window" in args.figures:
            print(f"latch_window_ns = {latch_window(waves, args.vdd) * 1e9:.4f}")
            data = latch_window(waves, args.vdd, "xdut.xseq.data_open", every_phase=False)
            print(f"data_window_ns = {data * 1e9:.4f}")
        if "access" in args.figures:
            print(f"access_ns = {access_times(waves, reads, args.vdd) * 1e9:.4f}")
        if "split" in args.figures:
            print(f"split_mv = {bitline_split(waves, reads, args.vdd) * 1e3:.2f}")
        if "swing" in args.figures:
            swing = bitline_swing(waves, reads, args.vdd)
            print(f"swing_mv = {swing * 1e3:.2f}")
            print(f"swing_pct = {swing / args.vdd * 100:.2f}")
        if "steps" in args.figures:
            wordline, precharge = step_margins(waves, reads, args.vdd)
            print(f"wl_margin_ns = {wordline * 1e9:.4f}")
            print(f"pre_margin_ns = {precharge * 1e9:.4f}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
