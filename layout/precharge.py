"""Bitline precharge and equalizer layout."""

import sys

import layers
from layers import box, square

WIDTH = 4.6

# The top 1.32 um stays free of well, because the array well on vdda reaches
# 0.045 um below the array's edge and must keep 1.27 um from this well on vdd.
HEIGHT = 2.9

BL_X = 1.15
BLB_X = 3.45

# One PMOS row mirrored about the column centre (vdd, xpre_bl, bl, xeq, blb, xpre_blb, vdd)
ROW = 0.4
GATES = (1.745, 2.225, 2.705)
BAR = ROW + 1.32


def draw(layout):
    cell = layout.create_cell("precharge")
    box(cell, "boundary", 0, 0, WIDTH, HEIGHT)

    # draw the well and the vdd rail, which merge with the write driver's below
    box(cell, "nwell", 0, 0, WIDTH, ROW + 1.18)
    box(cell, "met1", 0, 0, WIDTH, 0.3)

    # draw the row, narrowed to 0.84 um under the equalizer
    box(cell, "diff", 1.445, ROW, 2.145, ROW + 1.0)
    box(cell, "diff", 2.145, ROW + 0.08, 2.455, ROW + 0.92)
    box(cell, "diff", 2.455, ROW, 3.155, ROW + 1.0)
    box(cell, "psdm", 1.445, ROW - 0.125, 3.155, ROW + 1.125)

    # butt an n-tap to each vdd end
    box(cell, "tap", 1.1, ROW, 1.445, ROW + 1.0)
    box(cell, "tap", 3.155, ROW, 3.5, ROW + 1.0)
    box(cell, "nsdm", 0.975, ROW - 0.125, 1.445, ROW + 1.125)
    box(cell, "nsdm", 3.155, ROW - 0.125, 3.625, ROW + 1.125)

    # join the pre_n gates above the row, 0.235 um clear of the pdiff
    for left in GATES:
        box(cell, "poly", left, ROW - 0.13, left + 0.15, BAR + 0.135)
    box(cell, "poly", GATES[0], BAR - 0.135, GATES[2] + 0.15, BAR + 0.135)
    layers.licon(cell, 2.3, BAR)
    box(cell, "npc", 2.115, BAR - 0.185, 2.485, BAR + 0.185)
    box(cell, "li", 2.135, BAR - 0.085, 2.465, BAR + 0.085)
    layers.mcon(cell, 2.3, BAR)
    box(cell, "met1", 0, BAR - 0.115, WIDTH, BAR + 0.115)

    # cut the tap, vdd, bl and blb contacts
    for x in (1.26, 1.6, 2.06, 2.54, 3.0, 3.34):
        for y in (ROW + 0.3, ROW + 0.7):
            layers.licon(cell, x, y)

    # tie the vdd ends to the rail
    for left in (1.175, 2.915):
        box(cell, "li", left, 0.085, left + 0.51, ROW + 0.865)
        square(cell, "mcon", left + 0.255, 0.17, layers.MCON)

    # take bl and blb across to their tracks
    for x, track in ((2.06, BL_X), (2.54, BLB_X)):
        box(cell, "li", x - 0.085, ROW + 0.135, x + 0.085, ROW + 0.865)
        square(cell, "mcon", x, ROW + 0.5, layers.MCON)
        layers.via(cell, track, ROW + 0.5)
        box(cell, "met1", min(x, track) - 0.16, ROW + 0.37, max(x, track) + 0.16, ROW + 0.63)

    # run the bitline tracks
    for x in (BL_X, BLB_X):
        box(cell, "met2", x - 0.1, 0, x + 0.1, HEIGHT)

    # label the ports
    for name, text, x, y in [("met2", "bl", BL_X, 2.0), ("met2", "blb", BLB_X, 2.0),
                             ("met1", "pre_n", 3.5, BAR), ("met1", "vdd", 3.5, 0.15)]:
        layers.label(cell, name, text, x, y)
    return cell


def main(path):
    layers.write_cell(draw, path, f"precharge {WIDTH} x {HEIGHT} um")


if __name__ == "__main__":
    main(sys.argv[1])
