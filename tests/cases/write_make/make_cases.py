#!/usr/bin/env python3
"""Write ramp test cases."""

from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parents[1]
SUPPLY = 1.8
STEP = 20e-12
FLIP = 0.1e-9

# bitline ramps of the bench, (time, level as a fraction of the supply)
BL = ((0, 1), (2e-9, 1), (42e-9, 0), (44e-9, 0), (45e-9, 1), (100e-9, 1))
BLB = ((0, 1), (50e-9, 1), (90e-9, 0), (92e-9, 0), (93e-9, 1), (100e-9, 1))


def ramp(points, time):
    times, levels = zip(*points)
    return SUPPLY * np.interp(time, times, levels)


def fall_time(points, level):
    """Time at which the falling ramp of `points` passes `level`."""
    start, stop = points[1][0], points[2][0]
    return start + (1 - level / SUPPLY) * (stop - start)


def write_case(name, level_bl, level_blb, garble=False):
    time = np.arange(0, 95e-9 + STEP / 2, STEP)
    bl = ramp(BL, time)
    blb = ramp(BLB, time)

    # flip q at the given bitline levels, q and qb crossing at mid-supply
    q = np.full_like(time, SUPPLY)
    if level_bl is not None:
        first = fall_time(BL, level_bl)
        q = 0.5 * SUPPLY * (1 + np.clip((first - time) / FLIP, -1, 1))
        if level_blb is not None:
            second = fall_time(BLB, level_blb)
            q += 0.5 * SUPPLY * (1 + np.clip((time - second) / FLIP, -1, 1))
    qb = SUPPLY - q

    # write in the layout of wrdata
    lines = [" time           v(bl)          v(blb)         v(q)           v(qb)"]
    lines += [" " + "  ".join(f"{value:.7e}" for value in row)
              for row in zip(time, bl, blb, q, qb)]
    if garble:
        lines[1200] = lines[1200].replace("e-", "e-x", 1)
    folder = CASES / name
    folder.mkdir(exist_ok=True)
    (folder / "write_ramp.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {folder}")


def main():
    write_case("write_bl_worst", 0.5, 0.6)
    write_case("write_blb_worst", 0.6, 0.5)
    write_case("write_no_flip", None, None)
    write_case("write_one_way", 0.6, None)
    write_case("write_garbled", 0.6, 0.6, garble=True)
    (CASES / "write_missing").mkdir(exist_ok=True)
    (CASES / "write_missing" / "README").write_text("An empty run folder, with no write_ramp.txt.\n")


if __name__ == "__main__":
    main()
