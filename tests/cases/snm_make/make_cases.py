#!/usr/bin/env python3
"""Butterfly test cases."""

from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parents[1]
SUPPLY = 1.8
STEP = 0.001


def step_inverter(x, threshold, low, high=SUPPLY):
    return np.where(x < threshold, high, low)


def linear_inverter(x, knee, gain):
    return np.clip(SUPPLY - gain * (x - knee), 0.0, SUPPLY)


def write_curve(path, forced, response, supply=SUPPLY):
    sweep = np.arange(0.0, supply + STEP / 2, STEP)
    output = response(sweep)
    q, qb = (sweep, output) if forced == "q" else (output, sweep)
    lines = [" v-sweep        v(q)           v(qb)"]
    lines += [f" {s:.7e}  {a:.7e}  {b:.7e}" for s, a, b in zip(sweep, q, qb)]
    path.write_text("\n".join(lines) + "\n")


def write_case(name, response_q, response_qb, supply=SUPPLY):
    folder = CASES / name
    folder.mkdir(exist_ok=True)
    write_curve(folder / "butterfly_q.txt", "q", response_q, supply)
    write_curve(folder / "butterfly_qb.txt", "qb", response_qb, supply)
    print(f"wrote {folder}")


def main():
    # step inverters, lobe with q low is the smaller
    write_case("snm_low_worst",
               lambda x: step_inverter(x, 0.7, 0.1),
               lambda x: step_inverter(x, 0.9, 0.1))

    # step inverters, lobe with q high is the smaller
    write_case("snm_high_worst",
               lambda x: step_inverter(x, 0.9, 0.1),
               lambda x: step_inverter(x, 0.7, 0.1))

    # equal inverters of gain 4
    write_case("snm_linear",
               lambda x: linear_inverter(x, 0.6, 4.0),
               lambda x: linear_inverter(x, 0.6, 4.0))

    # curves in each other's files
    write_case("snm_swapped",
               lambda x: step_inverter(x, 0.9, 0.1),
               lambda x: step_inverter(x, 0.7, 0.1))
    swapped = CASES / "snm_swapped"
    first = (swapped / "butterfly_q.txt").read_text()
    second = (swapped / "butterfly_qb.txt").read_text()
    (swapped / "butterfly_q.txt").write_text(second)
    (swapped / "butterfly_qb.txt").write_text(first)

    # second file missing
    write_case("snm_missing",
               lambda x: step_inverter(x, 0.8, 0.1),
               lambda x: step_inverter(x, 0.8, 0.1))
    (CASES / "snm_missing" / "butterfly_qb.txt").unlink()

    # one number garbled
    write_case("snm_garbled",
               lambda x: step_inverter(x, 0.8, 0.1),
               lambda x: step_inverter(x, 0.8, 0.1))
    garbled = CASES / "snm_garbled" / "butterfly_qb.txt"
    lines = garbled.read_text().splitlines()
    lines[700] = lines[700].replace("e-01", "e-0x", 1)
    garbled.write_text("\n".join(lines) + "\n")

    # hold butterflies at a 0.9 V array level, each lobe the smaller once
    write_case("hold_low_worst",
               lambda x: step_inverter(x, 0.35, 0.05, 0.9),
               lambda x: step_inverter(x, 0.45, 0.05, 0.9), 0.9)
    write_case("hold_high_worst",
               lambda x: step_inverter(x, 0.45, 0.05, 0.9),
               lambda x: step_inverter(x, 0.35, 0.05, 0.9), 0.9)


if __name__ == "__main__":
    main()
