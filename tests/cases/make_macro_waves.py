#!/usr/bin/env python3
"""Synthetic macro waveforms with known access time, split and errors."""

from pathlib import Path

import numpy as np

VDD = 1.8
BITS = 16
ROWS = 16
STOP_NS = 72.0
EDGES_NS = [10.0, 30.0, 50.0]
RAMP_NS = 0.1


def ramp_wave(start, changes):
    """Corners of a level that starts at start and ramps to each (time ns, level)."""
    points_t, points_v = [0.0], [start]
    level = start
    for when, new in sorted(changes):
        points_t += [when - RAMP_NS / 2, when + RAMP_NS / 2]
        points_v += [level, new]
        level = new
    points_t.append(STOP_NS)
    points_v.append(level)
    return np.array(points_t), np.array(points_v)


def sample(corners):
    """Every wave on the union of all corners, which is exact for ramps."""
    time = np.unique(np.concatenate([points_t for points_t, _ in corners.values()]))
    columns = {"time": time * 1e-9}
    for name, (points_t, points_v) in corners.items():
        columns[name] = np.interp(time, points_t, points_v)
    return columns


def read_columns(words, dout_delays, missing=None, wrong=None):
    """Clock, ready and dout waves of reads at EDGES_NS, dout starting at the complement of the first word."""
    columns = {}
    clock = []
    for edge in EDGES_NS:
        clock += [(edge, VDD), (edge + 10.0, 0.0)]
    columns["v(clk)"] = ramp_wave(0.0, clock)
    columns["v(ready)"] = ramp_wave(VDD, [])
    for bit in range(BITS):
        start = level = VDD * (1 - ((words[0] >> bit) & 1))
        changes = []
        for read, (edge, word) in enumerate(zip(EDGES_NS, words)):
            new = VDD * ((word >> bit) & 1)
            if wrong == (read, bit):
                new = VDD - new
            if missing == (read, bit):
                continue
            if new != level:
                changes.append((edge + dout_delays[read][bit], new))
                level = new
        columns[f"v(dout{bit})"] = ramp_wave(start, changes)
    return columns


def build(words, dout_delays, splits, se_delay_ns=1.5, missing=None, wrong=None,
          swings=None, high_dip=0.0):
    """words: one word a read; dout_delays[read][bit]: ns after the edge.

    With swings, the low side falls on from the split to swings[read][bit]
    below VDD 0.3 ns after se, and the high side dips by high_dip there.
    """
    reads = read_columns(words, dout_delays, missing, wrong)
    columns = {"v(clk)": reads.pop("v(clk)"), "v(ready)": reads.pop("v(ready)")}
    columns["v(xdut.se)"] = ramp_wave(
        0.0, [(edge + step, level) for edge in EDGES_NS
                    for step, level in ((se_delay_ns, VDD), (10.5, 0.0))])
    columns.update(reads)

    # Bitlines: precharged, the low side droops by the split until the edge.
    for bit in range(BITS):
        true_changes, complement_changes = [], []
        for read, (edge, word) in enumerate(zip(EDGES_NS, words)):
            drop = splits[read][bit]
            low_true = not (word >> bit) & 1
            target = true_changes if low_true else complement_changes
            other = complement_changes if low_true else true_changes
            target.append((edge + se_delay_ns - 0.5, VDD - drop))
            if swings is not None:
                target.append((edge + se_delay_ns + 0.3, VDD - swings[read][bit]))
                other += [(edge + se_delay_ns + 0.3, VDD - high_dip), (edge + 10.5, VDD)]
            target.append((edge + 10.5, VDD))
        columns[f"v(xdut.xcol{bit}.bl)"] = ramp_wave(VDD, true_changes)
        columns[f"v(xdut.xcol{bit}.blb)"] = ramp_wave(VDD, complement_changes)
    return sample(columns)


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.7g}" for value in row) + "\n")


def solution_lines(rows, vdda=VDD, undecided=None, logic=0.0):
    """An initial transient solution as ngspice lists it; rows maps row to word."""
    lines = ["Initial Transient Solution", "--------------------------", "",
             "Node                                   Voltage",
             "----                                   -------",
             f"{'vdd':<36}{VDD:>12g}", f"{'xdut.vdda':<36}{vdda:>12g}",
             f"{'xdut.xseq.asleep':<36}{logic:>12g}", f"{'xdut.xseq.ready':<36}{VDD - logic:>12g}",
             f"{'xdut.pre_n':<36}{0.0:>12g}", f"{'xdut.xseq.xcell40.a_1108_47#':<36}{0.9:>12g}"]
    for row in range(ROWS):
        word = rows.get(row, 0x5555 if row % 2 else 0xAAAA)
        for bit in range(BITS):
            q = vdda * ((word >> bit) & 1)
            qb = vdda - q
            if undecided == (row, bit):
                q, qb = 0.52 * vdda, 0.48 * vdda
            lines.append(f"{f'xdut.xcol{bit}.q{row}':<36}{q:>12g}")
            lines.append(f"{f'xdut.xcol{bit}.qb{row}':<36}{qb:>12g}")
    return lines + ["", "Source                                 Current",
                    "------                                 -------", "", "vdd#branch  -2.1e-08", ""]


def write_log(path, words, start=None, undecided=None, logic=0.0):
    start = {0: 0x1234, 15: 0xEDCB} if start is None else start
    lines = ["ngspice log stand-in"] + solution_lines(start, undecided=undecided, logic=logic)
    for read, (edge, word) in enumerate(zip(EDGES_NS, words)):
        flag = "untimed" if read == 0 else "timed"
        lines.append(f"expect read {edge:.4f} {read} {word:04x} {flag}")
    lines += [f"expect start {row} {word:04x}" for row, word in sorted(start.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def uniform(value):
    return [[value] * BITS for _ in EDGES_NS]


def main():
    here = Path(__file__).resolve().parent
    words = [0x0000, 0x00FF, 0xFF00]

    # Worst access on bit 3 of the first timed read (3.0 ns), split 120 mV on bit 5.
    delays = uniform(2.0)
    delays[1][3] = 3.0
    delays[2] = [2.5] * 8 + [2.2] * 8
    splits = uniform(0.2)
    splits[1][5] = 0.12
    early = here / "macro_early"
    early.mkdir(exist_ok=True)
    write_waves(early / "waves.txt", build(words, delays, splits))
    write_log(early / "run.log", words)

    # Worst access on bit 9 of the last read (3.5 ns), split 90 mV on bit 12 there.
    delays = uniform(2.0)
    delays[1][3] = 2.4
    delays[2][9] = 3.5
    splits = uniform(0.2)
    splits[1][5] = 0.15
    splits[2][12] = 0.09
    late = here / "macro_late"
    late.mkdir(exist_ok=True)
    write_waves(late / "waves.txt", build(words, delays, splits))
    write_log(late / "run.log", words)

    # Bit 6 of the last read settles wrong: one error.
    wrong = here / "macro_wrong_bit"
    wrong.mkdir(exist_ok=True)
    write_waves(wrong / "waves.txt", build(words, uniform(2.0), uniform(0.2), wrong=(2, 6)))
    write_log(wrong / "run.log", words)

    # Bit 3 never rises on the first timed read.
    missing = here / "macro_missing_edge"
    missing.mkdir(exist_ok=True)
    write_waves(missing / "waves.txt", build(words, uniform(2.0), uniform(0.2), missing=(1, 3)))
    write_log(missing / "run.log", words)

    # Bit 9 of row 7 starts undecided in the operating point.
    undecided = here / "macro_undecided"
    undecided.mkdir(exist_ok=True)
    write_waves(undecided / "waves.txt", build(words, uniform(2.0), uniform(0.2)))
    write_log(undecided / "run.log", words, undecided=(7, 9))

    # The sequencer's asleep net starts between the rails.
    logic = here / "macro_logic_undecided"
    logic.mkdir(exist_ok=True)
    write_waves(logic / "waves.txt", build(words, uniform(2.0), uniform(0.2)))
    write_log(logic / "run.log", words, logic=0.7)

    # Bitline swing: 1.2 V on bit 4 of the first timed read, 0.9 V elsewhere,
    # and the high side dips by 1.0 V, more than most low sides fall.
    swings = [[0.9] * BITS for _ in EDGES_NS]
    swings[1][4] = 1.2
    first = here / "macro_swing_first"
    first.mkdir(exist_ok=True)
    write_waves(first / "waves.txt", build(words, uniform(2.0), uniform(0.2), swings=swings,
                                           high_dip=1.0))
    write_log(first / "run.log", words)

    # The same with the largest swing, 1.1 V, on bit 11 of the last read.
    swings = [[0.9] * BITS for _ in EDGES_NS]
    swings[1][4] = 1.0
    swings[2][11] = 1.1
    last = here / "macro_swing_last"
    last.mkdir(exist_ok=True)
    write_waves(last / "waves.txt", build(words, uniform(2.0), uniform(0.2), swings=swings,
                                          high_dip=1.0))
    write_log(last / "run.log", words)
    print("wrote macro_early, macro_late, macro_wrong_bit, macro_missing_edge, macro_undecided, "
          "macro_logic_undecided, macro_swing_first, macro_swing_last")


if __name__ == "__main__":
    main()
