#!/usr/bin/env python3
"""Synthetic retention waveforms with known wake times, wake edges and errors."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from make_macro_waves import BITS, ROWS, VDD, ramp_wave, sample, solution_lines, write_waves  # noqa: E402

# Clock edges every 10 ns from 10 ns, each high for 5 ns
EDGES_NS = [10.0, 20.0, 30.0, 40.0, 50.0, 60.0]
RESET_FALL_NS = 2.0
RESET_RELEASE_NS = 4.0
SLEEP_LEVEL = 1.2
AWAKE_LEVEL = 1.7


def power_down(kind, word, ready_edge, ok_ns, delays, wrong=None, missing=None, early=None,
               ready_delay=0.5):
    """One power-down from the wake on.

    A clock wake is the edge at 10 ns and the reads are requested from 20 ns,
    a reset wake releases rst_n at 4 ns and the reads are requested from
    10 ns. ready rises ready_delay after ready_edge (never, if None), vdda_ok at
    ok_ns, and vdda reaches AWAKE_LEVEL 5 ns after the wake and stays there.
    Every served request pulses wl_en, and early adds a pulse at that edge.
    dout starts at the complement of word and takes it delays[bit] after the
    first served edge; wrong is (request edge, bit) that settles wrong there
    until the next edge.
    """
    wake_ns = EDGES_NS[0] if kind == "clk" else RESET_FALL_NS
    requests = EDGES_NS[1:] if kind == "clk" else EDGES_NS
    served = [edge for edge in requests if ready_edge is not None and edge > ready_edge]

    clock = []
    for edge in EDGES_NS:
        clock += [(edge, VDD), (edge + 5.0, 0.0)]
    columns = {"v(clk)": ramp_wave(0.0, clock)}
    columns["v(ready)"] = ramp_wave(0.0, [] if ready_edge is None else [(ready_edge + ready_delay, VDD)])
    resets = [(RESET_FALL_NS, 0.0), (RESET_RELEASE_NS, VDD)] if kind == "rst_n" else []
    columns["v(rst_n)"] = ramp_wave(VDD, resets)
    columns["v(xdut.vdda)"] = ramp_wave(SLEEP_LEVEL, [(wake_ns + 5.0, AWAKE_LEVEL)])
    columns["v(xdut.vdda_ok)"] = ramp_wave(0.0, [] if ok_ns is None else [(ok_ns, VDD)])
    pulses = sorted(set(served) | ({early} if early is not None else set()))
    columns["v(xdut.wl_en)"] = ramp_wave(
        0.0, [change for edge in pulses for change in ((edge + 1.0, VDD), (edge + 4.0, 0.0))])

    for bit in range(BITS):
        one = (word >> bit) & 1
        start = VDD * (1 - one)
        changes = []
        if served and missing != bit:
            changes.append((served[0] + delays[bit], VDD * one))
        if wrong is not None and wrong[1] == bit:
            changes += [(wrong[0] + 2.0, start), (wrong[0] + 12.0, VDD * one)]
        columns[f"v(dout{bit})"] = ramp_wave(start, changes)
    return sample(columns), requests


def cell_lines(number, word, cells):
    """Cell check of one power-down: q less qb of every cell, as ngspice prints a measure.

    Row 0 holds word and the others 0x0f0f; cells maps (row, bit) to a split
    that replaces the healthy one.
    """
    check_ns = EDGES_NS[-1] + 10.0
    stored = {row: word if row == 0 else 0x0F0F for row in range(ROWS)}
    lines = []
    for row in range(ROWS):
        for bit in range(BITS):
            split = VDD if (stored[row] >> bit) & 1 else -VDD
            split = cells.get((row, bit), split)
            lines.append(f"cell{number}_{row}_{bit}               =  {split:e}")
    lines += [f"expect cells {number} {check_ns:.4f} {row} {stored[row]:04x}" for row in range(ROWS)]
    return lines


def case(name, downs, undecided=None, cells=None):
    """downs: (kind, word, keyword arguments of power_down) for power-downs 1 and 2."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    lines = ["ngspice log stand-in"]
    for number, (kind, word, settings) in enumerate(downs, start=1):
        columns, requests = power_down(kind, word, **settings)
        write_waves(folder / f"waves_{number}.txt", columns)

        # The array sits at a retention level below VDD in each operating point
        lines += solution_lines({}, vdda=SLEEP_LEVEL, undecided=undecided if number == 2 else None)
        wake = EDGES_NS[0] if kind == "clk" else RESET_RELEASE_NS
        lines.append(f"expect retention {number} wake {kind} {wake:.4f}")
        lines += [f"expect retention {number} request {edge:.4f} 0 {word:04x}" for edge in requests]
        lines += cell_lines(number, word, (cells or {}).get(number, {}))
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def delays(late_bit, late_ns):
    found = [2.0] * BITS
    found[late_bit] = late_ns
    return found


def main():
    word = 0xA5C3
    complement = ~word & 0xFFFF

    # Clock wake: vdda_ok at 23 ns, ready from the edge at 30 ns, the read
    # served at 40 ns and bit 0 last at 3.0 ns. Reset wake: vdda_ok at 9 ns,
    # ready from the edge at 30 ns, served at 40 ns, bit 15 last at 2.5 ns.
    clock = {"ready_edge": 30.0, "ok_ns": 23.0, "delays": delays(0, 3.0)}
    reset = {"ready_edge": 30.0, "ok_ns": 9.0, "delays": delays(15, 2.5)}
    case("retention_clean", [("clk", word, clock), ("rst_n", complement, reset)])

    # Same, with the late bits swapped between the two power-downs
    case("retention_swapped", [("clk", word, clock | {"delays": delays(15, 3.0)}),
                               ("rst_n", complement, reset | {"delays": delays(0, 2.5)})])

    # ready one edge later on the clock wake, one edge sooner on the reset wake
    case("retention_ready_moved", [("clk", word, clock | {"ready_edge": 40.0}),
                                   ("rst_n", complement, reset | {"ready_edge": 20.0})])

    # Bit 6 of the request at 50 ns after the reset wake settles wrong
    case("retention_wrong_bit", [("clk", word, clock),
                                 ("rst_n", complement, reset | {"wrong": (50.0, 6)})])

    # Bit 3 never moves on the first read after the clock wake
    case("retention_missing_edge", [("clk", word, clock | {"missing": 3}),
                                    ("rst_n", complement, reset)])

    # wl_en rises at 20 ns after the clock wake, while ready is still low
    case("retention_early_access", [("clk", word, clock | {"early": 20.0}),
                                    ("rst_n", complement, reset)])

    # ready never rises after the reset wake
    case("retention_never_ready", [("clk", word, clock),
                                   ("rst_n", complement, reset | {"ready_edge": None})])

    # ready rises 5 ns after the edge at 20 ns, away from any edge
    case("retention_ready_between_edges", [("clk", word, clock | {"ready_edge": 20.0, "ready_delay": 5.0}),
                                           ("rst_n", complement, reset)])

    # vdda_ok never rises after the clock wake
    case("retention_no_detector", [("clk", word, clock | {"ok_ns": None}),
                                   ("rst_n", complement, reset)])

    # A cell of row 3 sits undecided in the second operating point
    case("retention_undecided", [("clk", word, clock), ("rst_n", complement, reset)],
         undecided=(3, 12))

    # A cell of row 9 lost its bit in the first power-down, and one of row 12
    # is left split by only 0.5 V after the second
    case("retention_lost_cell", [("clk", word, clock), ("rst_n", complement, reset)],
         cells={1: {(9, 2): -1.7}, 2: {(12, 0): 0.5}})
    print("wrote retention_clean, retention_swapped, retention_ready_moved, retention_wrong_bit, "
          "retention_missing_edge, retention_early_access, retention_never_ready, "
          "retention_ready_between_edges, retention_no_detector, retention_undecided, "
          "retention_lost_cell")


if __name__ == "__main__":
    main()
