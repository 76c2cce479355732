"""6T bitcell layout."""

import sys

import layers
from layers import box, square

WIDTH = 4.6
HEIGHT = 1.65

# The row edge at y = 0 carries the bitline contacts and the n-tap, the one at
# y = HEIGHT the vss rail and the p-taps. Shapes on an edge are drawn whole and
# symmetric about it, so that the mirrored neighbour row lays the same shapes on top.

BL_X = 1.15
BLB_X = 3.45
VDDA_X = 2.3
STRAP_Y = 0.385


def draw(layout):
    cell = layout.create_cell("bitcell")
    box(cell, "boundary", 0, 0, WIDTH, HEIGHT)

    # draw the array well and its hvt stripe
    box(cell, "nwell", 1.88, -0.305, 2.72, HEIGHT + 0.045)
    box(cell, "hvtp", 1.88, -0.305, 2.72, HEIGHT + 0.045)

    # draw the left access device and pull-down
    box(cell, "diff", 0.94, -0.125, 1.36, 0.42)
    box(cell, "diff", 0.655, 0.42, 1.495, 1.085)
    box(cell, "nsdm", 0.53, -0.25, 1.62, 1.21)

    # draw the right pair, shifted right for the q gate jog
    box(cell, "diff", 3.43, -0.125, 3.85, 0.42)
    box(cell, "diff", 3.43, 0.42, 4.27, 1.085)
    box(cell, "nsdm", 3.305, -0.25, 4.395, 1.21)

    # stack both pull-ups on one strip
    box(cell, "diff", 2.09, 0.405, 2.51, 1.515)
    box(cell, "psdm", 1.965, 0.28, 2.635, HEIGHT)

    # Bridge the n-tap's nsdm to the left NMOS implant, since the gap between them is under 0.38 um.
    box(cell, "tap", 2.095, -0.125, 2.505, 0.125)
    box(cell, "nsdm", 1.62, -0.25, 2.63, 0.25)

    # add the p-taps
    for left in (0.8, 3.39):
        box(cell, "tap", left, 1.355, left + 0.5, 1.945)
        box(cell, "psdm", left - 0.125, 1.23, left + 0.625, 2.07)

    # run the wordline across, contacted at the left
    box(cell, "poly", 0, 0.18, WIDTH, 0.33)
    box(cell, "poly", 0.185, 0.12, 0.515, 0.39)
    layers.licon(cell, 0.35, 0.255)
    box(cell, "npc", 0.165, 0, 0.535, 0.44)

    # draw the qb gate
    box(cell, "poly", 0.525, 0.67, 2.995, 0.82)
    box(cell, "poly", 2.665, 0.61, 2.995, 0.88)
    layers.licon(cell, 2.83, 0.745)
    box(cell, "npc", 2.645, 0.56, 3.015, 0.93)

    # draw the q gate with its jog
    box(cell, "poly", 3.205, 0.67, 4.4, 0.82)
    box(cell, "poly", 3.205, 0.67, 3.355, 1.25)
    box(cell, "poly", 1.605, 1.1, 3.355, 1.25)
    box(cell, "poly", 1.605, 1.04, 1.935, 1.31)
    layers.licon(cell, 1.77, 1.175)
    box(cell, "npc", 1.585, 0.99, 1.955, 1.36)

    # cut the diffusion and tap contacts
    for x, y in [(BL_X, 0), (3.64, 0), (2.3, 0), (1.2, 0.5), (3.64, 0.5), (2.3, 0.53),
                 (2.3, 0.96), (2.3, 1.39), (1.05, 0.96), (3.64, 0.96), (1.05, HEIGHT), (3.64, HEIGHT)]:
        layers.licon(cell, x, y)

    # wire q
    box(cell, "li", 1.035, 0.415, 2.465, 0.615)
    box(cell, "li", 1.685, 0.415, 1.855, 1.34)

    # wire qb
    box(cell, "li", 2.745, 0.415, 3.805, 0.585)
    box(cell, "li", 2.745, 0.415, 2.915, 1.475)
    box(cell, "li", 2.135, 1.305, 2.915, 1.475)

    # lift the wordline to its strap
    box(cell, "li", 0.265, 0.09, 0.435, 0.47)
    square(cell, "mcon", 0.35, STRAP_Y, layers.MCON)

    # land the bitlines
    box(cell, "li", 1.065, -0.175, 1.235, 0.175)
    box(cell, "li", 3.365, -0.085, 3.805, 0.085)
    for x in (BL_X, BLB_X):
        layers.mcon(cell, x, 0)
        layers.via(cell, x, 0)

    # tie the n-tap and pull-up source to vdda
    box(cell, "li", 2.215, -0.175, 2.385, 0.175)
    box(cell, "li", 2.215, 0.795, 2.385, 1.125)
    for y in (0, 0.96):
        layers.mcon(cell, VDDA_X, y)
        layers.via(cell, VDDA_X, y)

    # tie the pull-down sources and p-taps to vss
    for x in (1.05, 3.64):
        box(cell, "li", x - 0.085, 0.795, x + 0.085, 1.815)
        square(cell, "mcon", x, HEIGHT, layers.MCON)

    # draw the wordline strap and vss rail
    box(cell, "met1", 0, STRAP_Y - 0.115, WIDTH, STRAP_Y + 0.115)
    box(cell, "met1", 0, HEIGHT - 0.13, WIDTH, HEIGHT + 0.13)

    # run the bitlines, vdda and the vss edge straps
    box(cell, "met2", BL_X - 0.1, 0, BL_X + 0.1, HEIGHT)
    box(cell, "met2", BLB_X - 0.1, 0, BLB_X + 0.1, HEIGHT)
    box(cell, "met2", VDDA_X - 0.13, 0, VDDA_X + 0.13, HEIGHT)
    box(cell, "met2", 0, 0, 0.15, HEIGHT)
    box(cell, "met2", WIDTH - 0.15, 0, WIDTH, HEIGHT)

    # Run the vss via pads to the edge, so that at the array's ends they merge with the neighbour's.
    for x in (0.16, WIDTH - 0.16):
        square(cell, "via", x, HEIGHT, layers.VIA)
    box(cell, "met2", 0, HEIGHT - 0.16, 0.305, HEIGHT + 0.16)
    box(cell, "met2", WIDTH - 0.305, HEIGHT - 0.16, WIDTH, HEIGHT + 0.16)

    # label the ports, q and qb on li
    for name, text, x, y in [("met2", "bl", BL_X, 0.8), ("met2", "blb", BLB_X, 0.8), ("met1", "wl", 2.3, STRAP_Y),
                             ("met2", "vdda", VDDA_X, 0.5), ("met1", "vss", 2.3, HEIGHT),
                             ("li", "q", 1.77, 0.9), ("li", "qb", 2.83, 1.1)]:
        layers.label(cell, name, text, x, y)
    return cell


def main(path):
    layers.write_cell(draw, path, f"bitcell {WIDTH} x {HEIGHT} um")


if __name__ == "__main__":
    main(sys.argv[1])
