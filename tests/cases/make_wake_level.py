#!/usr/bin/env python3
"""Butterflies of a cell at the wake detector's trip level, with the run log's trip line."""

from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
LEVEL = 1.5
STEP = 0.002


def step_inverter(threshold, low=0.1):
    return lambda x: np.where(x < threshold, LEVEL, low)


def write_curve(path, forced, response):
    sweep = np.arange(0.0, LEVEL + STEP / 2, STEP)
    output = response(sweep)
    q, qb = (sweep, output) if forced == "q" else (output, sweep)
    lines = [" v-sweep        v(q)           v(qb)"]
    lines += [f" {s:.7e}  {a:.7e}  {b:.7e}" for s, a, b in zip(sweep, q, qb)]
    path.write_text("\n".join(lines) + "\n")


def write_case(name, threshold_q, threshold_qb, log_lines):
    folder = CASES / name
    folder.mkdir(exist_ok=True)
    write_curve(folder / "butterfly_q.txt", "q", step_inverter(threshold_q))
    write_curve(folder / "butterfly_qb.txt", "qb", step_inverter(threshold_qb))
    (folder / "run.log").write_text("\n".join(["ngspice log stand-in", *log_lines,
                                               "curves written"]) + "\n")
    print(f"wrote {folder}")


def main():
    trip = [f"trip_gap_mv = {300.0:.1f}", f"trip_level_mv = {LEVEL * 1e3:.1f}"]

    # Lobes of 0.45 V with q low and 0.65 V with q high, then the other way round
    write_case("wake_level_low_worst", 0.55, 0.75, trip)
    write_case("wake_level_high_worst", 0.75, 0.55, trip)

    # The log gives the supply's level, not the level the curves were swept to
    write_case("wake_level_other_level", 0.55, 0.75, ["trip_level_mv = 1800.0"])

    # No trip line, and two of them
    write_case("wake_level_no_trip", 0.55, 0.75, ["trip_gap_mv = 300.0"])
    write_case("wake_level_twice", 0.55, 0.75, trip + trip[1:])

    # A trip level that is not a number
    write_case("wake_level_garbled", 0.55, 0.75, ["trip_level_mv = 1.5e+03x"])


if __name__ == "__main__":
    main()
