"""Bitline write driver layout."""

import sys

import layers
from layers import box, square

WIDTH = 4.6
HEIGHT = 4.99

BL_X = 1.15
BLB_X = 3.45
DIN_X = 2.3

# The edge vss straps cover the sense amplifier's (0.07 to 0.33 um), which they meet.
VSS_EDGE = 0.33
VDD_X = 0.65

# pull-down stacks, bitline at the bottom and vss with a butted p-tap at the top
STACKS = (0.235, 2.865)
STACK_W = 1.5
CONTACTS = (0.125, 0.54, 0.96, 1.375)
BITLINE_Y = 0.6
WEN_Y = 0.815
WEN_LINE = 0.985
DATA_Y = 1.37
SOURCE_Y = 1.585
BUTT = 1.745
TAP_Y = 1.925
TAP_TOP = 2.05
VSS_Y = 1.755

# inverter on a vertical din gate, keepers under the bitline tracks
GATE_X = 2.515
INV_LEFT = 2.25
NMOS_Y = 2.325
NWELL_Y = 3.085
PMOS_Y = 3.265
KEEPER_Y = 3.39
BL_KEEPER_GATE_Y = 3.79
BLB_KEEPER_GATE_Y = 4.18
RAIL_Y = 4.45
NTAP_Y = 4.59


def stack_x(left):
    return [left + x for x in CONTACTS]


def draw(layout):
    cell = layout.create_cell("write_driver")
    box(cell, "boundary", 0, 0, WIDTH, HEIGHT)

    # Draw the stacks with their butted p-taps. Their implants run to the column edges,
    # where the neighbour's stacks continue them.
    for left in STACKS:
        box(cell, "diff", left, BITLINE_Y - 0.145, left + STACK_W, BUTT)
        box(cell, "tap", left, BUTT, left + STACK_W, TAP_TOP)
    box(cell, "nsdm", 0, BITLINE_Y - 0.27, STACKS[0] + STACK_W + 0.125, BUTT)
    box(cell, "nsdm", STACKS[1] - 0.125, BITLINE_Y - 0.27, WIDTH, BUTT)
    box(cell, "psdm", 0, BUTT, STACKS[0] + STACK_W + 0.125, TAP_TOP + 0.125)
    box(cell, "psdm", STACKS[1] - 0.125, BUTT, WIDTH, TAP_TOP + 0.125)

    # run wen across, contacted between the stacks
    box(cell, "poly", 0, WEN_Y - 0.075, WIDTH, WEN_Y + 0.075)
    box(cell, "poly", 2.135, WEN_Y - 0.135, 2.465, WEN_Y + 0.135)
    layers.licon(cell, 2.3, WEN_Y)
    box(cell, "li", 2.215, WEN_Y - 0.165, 2.385, WEN_LINE + 0.085)
    square(cell, "mcon", 2.3, WEN_LINE, layers.MCON)
    box(cell, "met1", 0, WEN_LINE - 0.115, WIDTH, WEN_LINE + 0.115)

    # draw the data gates, din_n on bl and din on blb
    box(cell, "poly", 0.105, DATA_Y - 0.075, 2.145, DATA_Y + 0.075)
    box(cell, "poly", 1.875, DATA_Y - 0.165, 2.145, DATA_Y + 0.165)
    layers.licon(cell, 2.01, DATA_Y)
    box(cell, "poly", 2.455, DATA_Y - 0.075, 4.495, DATA_Y + 0.075)
    box(cell, "poly", 2.455, DATA_Y - 0.165, 2.725, DATA_Y + 0.165)
    layers.licon(cell, 2.59, DATA_Y)
    box(cell, "npc", 1.825, WEN_Y - 0.185, 2.775, DATA_Y + 0.185)

    # cut the stack contacts, the tap's 0.12 um in from its ends
    for left in STACKS:
        for x in stack_x(left):
            layers.licon(cell, x, BITLINE_Y)
            layers.licon(cell, x, SOURCE_Y)
        for x in (left + 0.3, left + 0.75, left + 1.2):
            layers.licon(cell, x, TAP_Y)

    # take the drains to the bitline tracks
    for left, track in zip(STACKS, (BL_X, BLB_X)):
        box(cell, "li", left - 0.04, BITLINE_Y - 0.085, left + STACK_W + 0.04, BITLINE_Y + 0.085)
        layers.mcon(cell, track, BITLINE_Y)
        layers.via(cell, track, BITLINE_Y)

    # tie the sources and taps to the vss rail
    for left in STACKS:
        box(cell, "li", left + 0.04, SOURCE_Y - 0.165, left + STACK_W - 0.04, TAP_Y + 0.165)
        for x in (left + 0.265, left + 0.75, left + 1.235):
            square(cell, "mcon", x, VSS_Y, layers.MCON)
    box(cell, "met1", 0, VSS_Y - 0.115, WIDTH, VSS_Y + 0.115)
    box(cell, "met1", 0, VSS_Y - 0.13, 0.33, VSS_Y + 0.13)
    box(cell, "met1", WIDTH - 0.33, VSS_Y - 0.13, WIDTH, VSS_Y + 0.13)

    # bring din on met3 from the bottom edge down to its gate
    box(cell, "met3", DIN_X - 0.15, 0, DIN_X + 0.15, DATA_Y + 0.165)
    box(cell, "met3", DIN_X - 0.15, DATA_Y - 0.165, 2.755, DATA_Y + 0.165)
    box(cell, "li", 2.505, DATA_Y - 0.165, 2.675, DATA_Y + 0.165)
    layers.mcon(cell, 2.59, DATA_Y)
    layers.via(cell, 2.59, DATA_Y)
    layers.via2(cell, 2.59, DATA_Y)

    # run the din gate up through the inverter
    box(cell, "poly", GATE_X, DATA_Y, GATE_X + 0.15, PMOS_Y + 0.97)

    # draw the inverter NMOS
    box(cell, "diff", INV_LEFT, NMOS_Y, INV_LEFT + 0.68, NMOS_Y + 0.42)
    box(cell, "nsdm", INV_LEFT - 0.125, NMOS_Y - 0.125, INV_LEFT + 0.805, NMOS_Y + 0.545)
    for x in (INV_LEFT + 0.125, INV_LEFT + 0.555):
        layers.licon(cell, x, NMOS_Y + 0.21)
    box(cell, "li", 2.72, VSS_Y - 0.045, 2.905, NMOS_Y + 0.375)
    box(cell, "li", 2.72, VSS_Y - 0.045, 3.0, TAP_Y + 0.165)

    # wire din_n down to the bl data gate
    box(cell, "li", 1.925, DATA_Y - 0.165, 2.095, NMOS_Y + 0.375)
    box(cell, "li", 1.925, NMOS_Y + 0.045, 2.46, NMOS_Y + 0.375)
    box(cell, "li", 2.29, NMOS_Y + 0.045, 2.46, PMOS_Y + 0.795)

    # draw the well, which merges with the precharge well above
    box(cell, "nwell", 0, NWELL_Y, WIDTH, HEIGHT)

    # draw the inverter PMOS
    box(cell, "diff", INV_LEFT, PMOS_Y, INV_LEFT + 0.68, PMOS_Y + 0.84)
    for x in (INV_LEFT + 0.125, INV_LEFT + 0.555):
        for y in (PMOS_Y + 0.21, PMOS_Y + 0.63):
            layers.licon(cell, x, y)
    box(cell, "psdm", INV_LEFT - 0.125, PMOS_Y - 0.125, 3.785, PMOS_Y + 0.965)

    # draw the keepers under their bitline tracks
    box(cell, "psdm", BL_X - 0.335, PMOS_Y - 0.125, BL_X + 0.335, PMOS_Y + 0.805)
    for track, pad in ((BL_X, 0.62), (BLB_X, WIDTH - 0.62)):
        box(cell, "diff", track - 0.21, PMOS_Y, track + 0.21, PMOS_Y + 0.68)
        layers.licon(cell, track, KEEPER_Y)
        layers.licon(cell, track, KEEPER_Y + 0.43)
        gate = KEEPER_Y + 0.215
        box(cell, "poly", min(pad - 0.165, track - 0.34), gate - 0.075, max(pad + 0.165, track + 0.34), gate + 0.075)
        box(cell, "poly", pad - 0.165, gate - 0.135, pad + 0.165, gate + 0.135)
        layers.licon(cell, pad, gate)
        box(cell, "npc", pad - 0.185, gate - 0.185, pad + 0.185, gate + 0.185)
        box(cell, "li", track - 0.085, KEEPER_Y - 0.165, track + 0.085, KEEPER_Y + 0.165)
        layers.mcon(cell, track, KEEPER_Y)
        layers.via(cell, track, KEEPER_Y)

    # Fill the blb track between its two keeper vias, whose pads would leave a notch.
    box(cell, "met2", BLB_X - 0.13, KEEPER_Y, BLB_X + 0.13, BL_KEEPER_GATE_Y)

    # cross the keeper gates to the other bitline
    for pad, line, track in ((0.62, BL_KEEPER_GATE_Y, BLB_X), (WIDTH - 0.62, BLB_KEEPER_GATE_Y, BL_X)):
        gate = KEEPER_Y + 0.215
        box(cell, "li", pad - 0.085, gate - 0.165, pad + 0.085, line + 0.085)
        square(cell, "mcon", pad, line, layers.MCON)
        layers.via(cell, track, line)
        box(cell, "met1", min(pad, track) - 0.16, line - 0.115, max(pad, track) + 0.16, line + 0.115)

    # tie the n-tap and the vdd sources to the top rail
    box(cell, "tap", 0.3, NTAP_Y - 0.125, 4.3, NTAP_Y + 0.125)
    box(cell, "nsdm", 0, NTAP_Y - 0.25, WIDTH, NTAP_Y + 0.25)
    for x in (0.55, 1.0, 1.45, 1.9, 2.35, 2.8, 3.25, 3.7, 4.05):
        layers.licon(cell, x, NTAP_Y)
    box(cell, "li", 0.385, NTAP_Y - 0.085, 4.215, NTAP_Y + 0.085)
    for left in (BL_X - 0.165, BLB_X - 0.165):
        box(cell, "li", left, KEEPER_Y + 0.345, left + 0.33, KEEPER_Y + 0.515)
        box(cell, "li", left + 0.08, KEEPER_Y + 0.345, left + 0.25, NTAP_Y + 0.085)
    box(cell, "li", 2.72, PMOS_Y + 0.045, 2.89, NTAP_Y + 0.085)
    for x in (0.55, 1.45, 2.35, 3.25, 4.05):
        square(cell, "mcon", x, NTAP_Y, layers.MCON)
    box(cell, "met1", 0, RAIL_Y, WIDTH, HEIGHT)

    # draw the bottom vdd rail, which merges with the sense amplifier's top rail
    box(cell, "met1", 0, 0, WIDTH, 0.26)

    # run the bitline tracks, the vdd straps and the vss edge straps
    for x in (BL_X, BLB_X):
        box(cell, "met2", x - 0.1, 0, x + 0.1, HEIGHT)
    for x in (VDD_X, WIDTH - VDD_X):
        box(cell, "met2", x - 0.13, 0, x + 0.13, HEIGHT)
        square(cell, "via", x, 0.13, layers.VIA)
        box(cell, "met2", x - 0.16, 0, x + 0.16, 0.26)
        layers.via(cell, x, HEIGHT - 0.2)
    box(cell, "met2", 0, 0, VSS_EDGE, HEIGHT)
    box(cell, "met2", WIDTH - VSS_EDGE, 0, WIDTH, HEIGHT)
    for x in (0.16, WIDTH - 0.16):
        square(cell, "via", x, VSS_Y, layers.VIA)
        box(cell, "met2", x - 0.145, VSS_Y - 0.16, x + 0.145, VSS_Y + 0.16)

    # label the ports
    for name, text, x, y in [("met2", "bl", BL_X, 2.0), ("met2", "blb", BLB_X, 2.0), ("met3", "din", DIN_X, 0.4),
                             ("met1", "wen", 3.5, WEN_LINE), ("met1", "vdd", 2.3, 0.13), ("met1", "vss", 2.3, VSS_Y)]:
        layers.label(cell, name, text, x, y)
    return cell


def main(path):
    layers.write_cell(draw, path, f"write_driver {WIDTH} x {HEIGHT} um")


if __name__ == "__main__":
    main(sys.argv[1])
