#!/usr/bin/env python3
"""Synthetic retention waveforms with known wake times and errors."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from make_macro_waves import (BITS, EDGES_NS, ROWS, VDD, ramp_wave, read_columns,  # noqa: E402
                              sample, solution_lines, write_waves)

RESET_RELEASE_NS = 4.0


def power_down(words, delays, wrong=None, missing=None):
    """Reads at EDGES_NS, dout starting at the complement of the first word."""
    reads = read_columns(words, delays, missing, wrong)
    columns = {"v(clk)": reads.pop("v(clk)"), "v(ready)": reads.pop("v(ready)")}
    columns["v(rst_n)"] = ramp_wave(0.0, [(RESET_RELEASE_NS, VDD)])
    columns.update(reads)
    return sample(columns)


def cell_lines(number, words, cells):
    """Cell check of one power-down: q less qb of every cell, as ngspice prints a measure.

    Rows beyond the read words hold 0x0f0f; cells maps (row, bit) to a split
    that replaces the healthy one.
    """
    check_ns = EDGES_NS[-1] + 20.0
    stored = {row: words[row] if row < len(words) else 0x0F0F for row in range(ROWS)}
    lines = []
    for row in range(ROWS):
        for bit in range(BITS):
            split = VDD if (stored[row] >> bit) & 1 else -VDD
            split = cells.get((row, bit), split)
            lines.append(f"cell{number}_{row}_{bit}               =  {split:e}")
    lines += [f"expect cells {number} {check_ns:.4f} {row} {word:04x}" for row, word in stored.items()]
    return lines


def write_log(path, downs, undecided=None, cells=None):
    lines = ["ngspice log stand-in"]
    for number, (kind, when, words) in enumerate(downs, start=1):
        # The array sits at a retention level below VDD in each operating point.
        lines += solution_lines({}, vdda=1.2, undecided=undecided if number == 2 else None)
        lines.append(f"expect retention {number} wake {kind} {when:.4f}")
        for read, (edge, word) in enumerate(zip(EDGES_NS, words)):
            lines.append(f"expect retention {number} read {edge:.4f} {read} {word:04x}")
        lines += cell_lines(number, words, (cells or {}).get(number, {}))
    Path(path).write_text("\n".join(lines) + "\n")


def flat(value):
    return [[value] * BITS for _ in EDGES_NS]


def case(name, first, second, undecided=None, cells=None):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    write_waves(folder / "waves_1.txt", power_down(*first[2:]))
    write_waves(folder / "waves_2.txt", power_down(*second[2:]))
    write_log(folder / "run.log", [(first[0], first[1], first[2]), (second[0], second[1], second[2])],
              undecided, cells)


def main():
    words = [0xA5C3, 0x5A3C, 0x0FF0]
    complement = [~word & 0xFFFF for word in words]

    # Wake by clock at 10 ns, bit 0 last at 3.0 ns; wake by reset at 4 ns, bit 15 last at 2.5 ns
    first_delays = flat(2.0)
    first_delays[0][0] = 3.0
    second_delays = flat(2.0)
    second_delays[0][15] = 2.5
    case("retention_clean", ("clk", 10.0, words, first_delays),
         ("rst_n", RESET_RELEASE_NS, complement, second_delays))

    # Same, with the late bits swapped between the two power-downs
    first_delays = flat(2.0)
    first_delays[0][15] = 3.0
    second_delays = flat(2.0)
    second_delays[0][0] = 2.5
    case("retention_swapped", ("clk", 10.0, words, first_delays),
         ("rst_n", RESET_RELEASE_NS, complement, second_delays))

    # Bit 6 of the third read after the second wake settles wrong
    case("retention_wrong_bit", ("clk", 10.0, words, flat(2.0)),
         ("rst_n", RESET_RELEASE_NS, complement, flat(2.0), (2, 6)))

    # Bit 3 never moves on the first read after the first wake
    case("retention_missing_edge", ("clk", 10.0, words, flat(2.0), None, (0, 3)),
         ("rst_n", RESET_RELEASE_NS, complement, flat(2.0)))

    # A cell of row 3 sits undecided in the second operating point
    case("retention_undecided", ("clk", 10.0, words, flat(2.0)),
         ("rst_n", RESET_RELEASE_NS, complement, flat(2.0)), undecided=(3, 12))

    # A cell of row 9 lost its bit in the first power-down, and one of row 12
    # is left split by only 0.5 V after the second
    case("retention_lost_cell", ("clk", 10.0, words, flat(2.0)),
         ("rst_n", RESET_RELEASE_NS, complement, flat(2.0)),
         cells={1: {(9, 2): -1.7}, 2: {(12, 0): 0.5}})
    print("wrote retention_clean, retention_swapped, retention_wrong_bit, retention_missing_edge, "
          "retention_undecided, retention_lost_cell")


if __name__ == "__main__":
    main()
