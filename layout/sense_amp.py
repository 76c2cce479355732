"""Sense amplifier layout"""

import math
import sys

import klayout.db as db

import layers
from layers import box, label, layer

WIDTH = 4.6
CENTRE = WIDTH / 2
STRIP = 0.29
PITCH = 0.34
ENDCAP = 0.13
GAP = 0.30
NDIFF_CONTACT = 0.19 + 0.085
PDIFF_CONTACT = 0.235 + 0.085

# Left met2 tracks, mirrored on the right
VSS_EDGE = 0.2
SET_TRACK = 0.6
BL = 1.15
INT = 1.55
OUT = 1.92

# Tie column of the NMOS dummies
TIE = 0.32


def mirror(x):
    return WIDTH - x


def rect(cell, name, x0, y0, x1, y1):
    box(cell, name, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def centred(cell, name, x, y, width, height):
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def spread(a0, a1, size=0.17, margin=0.06, pitch=PITCH):
    """Centres of cuts along a0..a1 with the margin kept at both ends."""
    count = max(1, math.floor((a1 - a0 - 2 * margin - size) / pitch + 1e-9) + 1)
    first = (a0 + a1) / 2 - (count - 1) * pitch / 2
    return [first + n * pitch for n in range(count)]


def contacts_x(cell, x0, x1, y, margin=0.06):
    xs = spread(x0, x1, margin=margin)
    for x in xs:
        centred(cell, "licon", x, y, 0.17, 0.17)
    rect(cell, "li", xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)


def contacts_y(cell, x, y0, y1):
    ys = spread(y0, y1)
    for y in ys:
        centred(cell, "licon", x, y, 0.17, 0.17)
    rect(cell, "li", x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)


def poly_contact(cell, x, y, poly="x", li="y"):
    """Poly contact whose poly and li take their longer enclosure along the named axis."""
    centred(cell, "licon", x, y, 0.17, 0.17)
    centred(cell, "poly", x, y, *((0.33, 0.27) if poly == "x" else (0.27, 0.33)))
    centred(cell, "npc", x, y, 0.37, 0.37)
    centred(cell, "li", x, y, *((0.33, 0.17) if li == "x" else (0.17, 0.33)))


def mcon(cell, x, y, along="x"):
    centred(cell, "mcon", x, y, 0.17, 0.17)
    centred(cell, "met1", x, y, *((0.29, 0.23) if along == "x" else (0.23, 0.29)))


def via(cell, x, y, along="y"):
    """met1 to met2 via; both pads are long along the named axis."""
    size = (0.32, 0.26) if along == "x" else (0.26, 0.32)
    centred(cell, "via", x, y, 0.15, 0.15)
    centred(cell, "met1", x, y, *size)
    centred(cell, "met2", x, y, *size)


def stack(cell, x, y, along="y"):
    centred(cell, "mcon", x, y, 0.17, 0.17)
    via(cell, x, y, along)


class Device:
    """One diffusion island: contacted strips and gates in order along an axis."""

    def __init__(self, cell, kind, axis, start, low, high, parts, contacted=None):
        self.axis = axis
        self.strips, self.gates = [], []
        position = start
        for part in parts:
            size = STRIP if part == "s" else part
            (self.strips if part == "s" else self.gates).append((position, position + size))
            position += size
        self.start, self.end = start, position
        area = self.place(start, low, position, high)
        rect(cell, "diff", *area)
        kind.append(db.DBox(*area))
        for index, (a, b) in enumerate(self.strips):
            if contacted is None or index in contacted:
                if axis == "y":
                    contacts_x(cell, low, high, (a + b) / 2)
                else:
                    contacts_y(cell, (a + b) / 2, low, high)
        for a, b in self.gates:
            rect(cell, "poly", *self.place(a, low - ENDCAP, b, high + ENDCAP))

    def place(self, a0, c0, a1, c1):
        """(along, across) to (x, y)."""
        return (c0, a0, c1, a1) if self.axis == "y" else (a0, c0, a1, c1)

    def strip(self, index):
        return sum(self.strips[index]) / 2

    def gate(self, index):
        return sum(self.gates[index]) / 2


def row(cell, kind, count, start, low, high, parts):
    """Islands of one matched row, a dummy's width apart."""
    islands = []
    for _ in range(count):
        islands.append(Device(cell, kind, "y", start, low, high, parts))
        start = islands[-1].end + GAP
    return islands


def tap_row(cell, kind, y):
    x0, x1 = 0.32, WIDTH - 0.32
    rect(cell, "tap", x0, y - 0.135, x1, y + 0.135)
    kind.append(db.DBox(x0, y - 0.135, x1, y + 0.135))
    contacts_x(cell, x0, x1, y, margin=0.12)


def rail(cell, y, cuts=None):
    """Full-width met1 rail, joined to the tap row at cuts."""
    rect(cell, "met1", 0, y - 0.24, WIDTH, y + 0.24)
    for x in spread(0.5, WIDTH - 0.5, pitch=0.36, margin=0):
        centred(cell, "mcon", x, y if cuts is None else cuts, 0.17, 0.17)


def dummy(cell, y, x0, x1, ties=()):
    """Field poly at a row end, tied to vss at the edge straps."""
    rect(cell, "poly", x0, y - 0.075, x1, y + 0.075)
    for x in ties:
        rect(cell, "poly", min(x, x0), y - 0.075, max(x, x1), y + 0.075)
        poly_contact(cell, x, y, poly="x", li="y")
        mcon(cell, x, y)
        via(cell, VSS_EDGE if x < CENTRE else mirror(VSS_EDGE), y)


def implant(cell, name, boxes):
    """Implant over the diffusions, gaps under the spacing rule filled, kept off the side edges."""
    scale = 1 / layers.DBU
    region = db.Region()
    for item in boxes:
        region.insert(db.Box.from_dbox(item.enlarged(0.125, 0.125) * scale))
    grow = round(0.19 * scale)
    region = region.merged().sized(grow).sized(-grow)
    region &= db.Region(db.Box.from_dbox(db.DBox(0.19, 0, WIDTH - 0.19, 100) * scale))
    cell.shapes(layer(cell.layout(), name)).insert(region)


def merge_npc(cell):
    """Replace npc boxes closer than their spacing rule by their bounding box."""
    npc = layer(cell.layout(), "npc")
    reach = round(0.134 / layers.DBU)
    clusters = db.Region(cell.shapes(npc)).sized(reach).merged()
    cell.shapes(npc).clear()
    for polygon in clusters.each():
        cell.shapes(npc).insert(polygon.bbox().enlarged(-reach, -reach))


def draw_logic(cell, ndiff, pdiff):
    """Hold latch and output driver on one NMOS and one PMOS row, vertical gates."""
    x0 = CENTRE - 3 * 0.44 - STRIP / 2
    parts = ["s", 0.15] * 6 + ["s"]
    nmos = Device(cell, ndiff, "x", x0, 1.25, 1.67, parts)
    Device(cell, pdiff, "x", x0, 2.54, 3.38, parts, contacted={0, 2, 3, 4, 6})
    strip = [nmos.strip(n) for n in range(7)]
    gate = [nmos.gate(n) for n in range(6)]
    for x in gate:
        rect(cell, "poly", x - 0.075, 1.12, x + 0.075, 3.51)

    # tie sources to the rails
    for n in (0, 2, 4, 6):
        rect(cell, "li", strip[n] - 0.085, 0.155, strip[n] + 0.085, 1.5)
    for n in (2, 4):
        rect(cell, "li", strip[n] - 0.085, 3.1, strip[n] + 0.085, 4.285)

    # run dout to the bottom edge
    rect(cell, "li", CENTRE - 0.085, 1.4, CENTRE + 0.085, 2.8)
    stack(cell, CENTRE, 1.46)
    stack(cell, CENTRE, 2.96)
    rect(cell, "met2", CENTRE - 0.1, 0, CENTRE + 0.1, 3.12)

    # route hold under the NMOS row
    hold_y, hold_x = 0.74, mirror(0.635)
    contact = gate[0] + 0.13
    rect(cell, "poly", gate[0] - 0.075, 0.575, gate[0] + 0.075, 1.12)
    poly_contact(cell, contact, hold_y, poly="y", li="y")
    mcon(cell, contact, hold_y)
    rect(cell, "li", strip[5] - 0.085, hold_y - 0.085, strip[5] + 0.085, 1.5)
    mcon(cell, strip[5], hold_y)
    rect(cell, "li", strip[6] - 0.085, 1.795, hold_x + 0.085, 1.965)
    rect(cell, "li", strip[6] - 0.085, 1.795, strip[6] + 0.085, 3.1)
    rect(cell, "li", hold_x - 0.085, hold_y - 0.085, hold_x + 0.085, 1.965)
    mcon(cell, hold_x, hold_y)
    rect(cell, "met1", contact, hold_y - 0.07, hold_x, hold_y + 0.07)

    # route hold_b over the PMOS row
    hold_b_y, hold_b_x = 3.70, 0.635
    rect(cell, "li", hold_b_x - 0.085, 1.795, strip[1] + 0.085, 1.965)
    rect(cell, "li", strip[1] - 0.085, 1.4, strip[1] + 0.085, 1.965)
    rect(cell, "li", hold_b_x - 0.085, 1.795, hold_b_x + 0.085, hold_b_y + 0.085)
    rect(cell, "li", strip[0] - 0.085, 3.1, strip[0] + 0.085, hold_b_y + 0.085)
    rect(cell, "li", hold_b_x - 0.085, hold_b_y - 0.085, strip[0] + 0.085, hold_b_y + 0.085)
    mcon(cell, strip[0], hold_b_y)
    rect(cell, "poly", gate[2] - 0.075, 3.51, gate[3] + 0.075, hold_b_y + 0.135)
    poly_contact(cell, CENTRE, hold_b_y, poly="x", li="x")
    mcon(cell, CENTRE, hold_b_y)
    rect(cell, "poly", gate[5] - 0.075, 3.51, gate[5] + 0.075, hold_b_y)
    poly_contact(cell, gate[5], hold_b_y, poly="y", li="x")
    mcon(cell, gate[5], hold_b_y)
    rect(cell, "met1", strip[0], hold_b_y - 0.07, gate[5], hold_b_y + 0.07)

    # land set and reset from met2
    for x in (gate[1], gate[4]):
        poly_contact(cell, x, 2.22, poly="y", li="x")
        stack(cell, x, 2.22, along="x")
    return gate[1], gate[4]


def draw(layout):
    cell = layout.create_cell("sense_amp")
    ndiff, pdiff, ptap, ntap = [], [], [], []

    # draw the logic between its rails
    rail(cell, 0.24, cuts=0.26)
    tap_row(cell, ptap, 0.26)
    landing = draw_logic(cell, ndiff, pdiff)
    rail(cell, 4.20)
    tap_row(cell, ntap, 4.20)
    rect(cell, "nwell", 0, 2.20, WIDTH, 4.52)
    rail(cell, 4.84)
    tap_row(cell, ptap, 4.84)

    # place the tail on the centre line
    tail = Device(cell, ndiff, "y", 5.245, CENTRE - 0.75, CENTRE + 0.75, ["s", 0.5, "s"])
    se_y = tail.gate(0)
    for x in (CENTRE - 0.75 - NDIFF_CONTACT, CENTRE + 0.75 + NDIFF_CONTACT):
        rect(cell, "poly", x, tail.gates[0][0], CENTRE, tail.gates[0][1])
        poly_contact(cell, x, se_y, poly="x", li="x")
        mcon(cell, x, se_y)
    rect(cell, "met1", 0, se_y - 0.1, WIDTH, se_y + 0.1)
    for x in (CENTRE - 0.44, CENTRE, CENTRE + 0.44):
        rect(cell, "li", x - 0.085, 4.84, x + 0.085, tail.strip(0))

    # draw the input pair
    # The BA island goes next to the tail, so int_b gets the strip that sees se and comm
    # and int gets the strip at the far end of the latch, which balances their wiring.
    low, high = 0.7, 3.9
    first, second = row(cell, ndiff, 2, tail.end + GAP, low, high, ["s", 0.25, "s", 0.25, "s"])
    gate_bl = [first.gate(1), second.gate(0)]
    gate_blb = [first.gate(0), second.gate(1)]
    int_y = [first.strip(2), second.strip(0)]
    int_b_y = [first.strip(0), second.strip(2)]
    contact = low - NDIFF_CONTACT
    for gates, x_contact, x_line in ((gate_bl, contact, BL), (gate_blb, mirror(contact), mirror(BL))):
        for y in gates:
            rect(cell, "poly", x_contact, y - 0.125, CENTRE, y + 0.125)
            poly_contact(cell, x_contact, y, poly="x", li="y")
            mcon(cell, x_contact, y)
            rect(cell, "met1", x_contact, y - 0.13, x_line, y + 0.13)
            via(cell, x_line, y)
    for y in int_y:
        stack(cell, INT, y)
    for y in int_b_y:
        stack(cell, mirror(INT), y)
    comm_y = [tail.strip(1), first.strip(1), second.strip(1)]
    for y in comm_y:
        mcon(cell, CENTRE, y)
    rect(cell, "met1", CENTRE - 0.07, comm_y[0], CENTRE + 0.07, comm_y[-1])

    # draw the latch NMOS, A B B A
    latch_low, latch_high = 0.8, 3.8
    n1, n2, n3, n4 = row(cell, ndiff, 4, second.end + GAP, latch_low, latch_high, ["s", 0.15, "s"])
    contact = latch_low - NDIFF_CONTACT

    # cross-couple in li at the ends
    for x_contact, pairs in ((contact, ((n2, n1.strip(1)), (n3, n4.strip(0)))),
                             (mirror(contact), ((n1, n2.strip(0)), (n4, n3.strip(1))))):
        for gated, drain in pairs:
            y = gated.gate(0)
            rect(cell, "poly", x_contact, y - 0.075, CENTRE, y + 0.075)
            poly_contact(cell, x_contact, y, poly="x", li="y")
            rect(cell, "li", x_contact - 0.085, min(y, drain) - 0.085, x_contact + 0.085, max(y, drain) + 0.085)
            rect(cell, "li", x_contact, drain - 0.085, CENTRE, drain + 0.085)
    for x, strips in ((INT, (n1.strip(0), n4.strip(1))), (OUT, (n1.strip(1), n4.strip(0))),
                      (mirror(OUT), (n2.strip(0), n3.strip(1))), (mirror(INT), (n2.strip(1), n3.strip(0)))):
        for y in strips:
            stack(cell, x, y, along="x")

    # add dummies at ends and gaps
    # A dummy in every gap beside an int strip, not only at the row ends, gives int and
    # int_b the same neighbours. With end dummies alone int picked up 0.2 fF more than
    # int_b. The two gaps between out and out_b strips stay empty, because the
    # cross-coupling li leaves no room for a tie and a floating dummy slows every
    # operating point of the macro.
    ends = (TIE, mirror(TIE))
    x0, x1 = low - ENDCAP, high + ENDCAP
    dummy(cell, first.start - 0.15, x0, x1, ends)
    dummy(cell, first.end + 0.15, x0, x1, ends)
    dummy(cell, second.end + 0.15, x0, x1, ends)
    x0, x1 = latch_low - ENDCAP, latch_high + ENDCAP
    dummy(cell, n2.end + 0.15, x0, x1, ends)
    dummy(cell, n4.end + 0.15, x0, x1, ends)

    # stack the upper part
    buffer_n_low = n4.end + 0.565
    buffer_n_high = buffer_n_low + 0.84
    well = buffer_n_high + 0.34
    p_start = well + 0.18
    buffer_p_low = p_start + 0.375
    gate_y = well - 0.06

    # put the buffers beside the latch
    for side in (1, -1):
        def at(x):
            return x if side == 1 else mirror(x)

        start = 0.43 if side == 1 else mirror(0.43 + 2 * STRIP + 0.15)
        buffer_n = Device(cell, ndiff, "x", start, buffer_n_low, buffer_n_high, ["s", 0.15, "s"])
        Device(cell, pdiff, "x", start, buffer_p_low, buffer_p_low + 0.42, ["s", 0.15, "s"])
        source, drain = (0, 1) if side == 1 else (1, 0)
        xs, xd, xg = buffer_n.strip(source), buffer_n.strip(drain), buffer_n.gate(0)
        rect(cell, "poly", xg - 0.075, buffer_n_low - ENDCAP, xg + 0.075, buffer_p_low + 0.42 + ENDCAP)
        rect(cell, "li", xd - 0.085, buffer_n_low + 0.17, xd + 0.085, buffer_p_low + 0.285)

        # feed the gate from out
        # The via sits below the gate line, to keep its pad 0.14 um from the latch PMOS drain via.
        poly_contact(cell, at(0.66), gate_y, poly="y", li="y")
        mcon(cell, at(0.66), gate_y)
        rect(cell, "met1", at(0.66), gate_y - 0.12, at(OUT), gate_y + 0.02)
        via(cell, at(OUT), gate_y - 0.05, along="x")

        # connect the supplies and output
        mcon(cell, xs, buffer_n_low + 0.19)
        rect(cell, "met1", at(0.07), buffer_n_low + 0.03, xs + 0.145 * side, buffer_n_low + 0.35)
        via(cell, at(VSS_EDGE), buffer_n_low + 0.19)
        set_y = buffer_n_low + 0.65
        mcon(cell, xd, set_y)
        rect(cell, "met1", at(SET_TRACK), set_y - 0.07, xd, set_y + 0.07)
        via(cell, at(SET_TRACK), set_y)
        vdd_y = buffer_p_low + 0.21
        mcon(cell, xs, vdd_y)
        rect(cell, "met1", xs, vdd_y - 0.115, CENTRE, vdd_y + 0.115)

        # take set down to the logic
        jog = 5.0
        target = landing[0] if side == 1 else landing[1]
        rect(cell, "met2", at(SET_TRACK) - 0.07, jog - 0.07, at(SET_TRACK) + 0.07, set_y)
        rect(cell, "met2", min(at(SET_TRACK), target) - 0.07, jog - 0.07,
             max(at(SET_TRACK), target) + 0.07, jog + 0.07)
        rect(cell, "met2", target - 0.07, 2.22, target + 0.07, jog + 0.07)

    # draw the latch PMOS, AB and BA
    p1, p2 = row(cell, pdiff, 2, p_start, 1.8, 2.8, ["s", 0.15, "s", 0.15, "s"])
    contact = 1.8 - PDIFF_CONTACT
    for x_contact, pairs in ((contact, ((p1.gate(1), p1.strip(0)), (p2.gate(0), p2.strip(2)))),
                             (mirror(contact), ((p1.gate(0), p1.strip(2)), (p2.gate(1), p2.strip(0))))):
        for y, drain in pairs:
            rect(cell, "poly", x_contact, y - 0.075, CENTRE, y + 0.075)
            poly_contact(cell, x_contact, y, poly="x", li="y")
            rect(cell, "li", x_contact - 0.085, min(y, drain) - 0.085, x_contact + 0.085, max(y, drain) + 0.085)
            rect(cell, "li", x_contact, drain - 0.085, CENTRE, drain + 0.085)
    for x, strips in ((OUT, (p1.strip(0), p2.strip(2))), (mirror(OUT), (p1.strip(2), p2.strip(0)))):
        for y in strips:
            stack(cell, x, y, along="x")
    stack(cell, CENTRE, p1.strip(1))
    stack(cell, CENTRE, p2.strip(1))

    # tie the PMOS end dummies
    below, gap, above = p1.start - 0.15, p1.end + 0.15, p2.end + 0.15
    for y in (below, above):
        rect(cell, "poly", 1.8 - ENDCAP, y - 0.075, 2.8 + ENDCAP, y + 0.075)
    tie_below, tie_above = below - 0.21, p2.end + 0.32
    poly_contact(cell, CENTRE, tie_below, poly="x", li="x")
    rect(cell, "li", CENTRE - 0.085, tie_below - 0.615, CENTRE + 0.085, tie_below)
    stack(cell, CENTRE, tie_below - 0.53)
    poly_contact(cell, CENTRE, tie_above, poly="x", li="x")
    stack(cell, CENTRE, tie_above)

    # tie the PMOS gap dummy
    tie_x = 0.84
    rect(cell, "poly", tie_x, gap - 0.075, mirror(tie_x), gap + 0.075)
    for x in (tie_x, mirror(tie_x)):
        poly_contact(cell, x, gap, poly="x", li="x")
        mcon(cell, x, gap, along="y")
        rect(cell, "met1", x - 0.07, buffer_p_low + 0.21, x + 0.07, gap)

    # draw the mirrored precharge
    pre_low = 1.30
    left = Device(cell, pdiff, "y", p2.end + 0.64, pre_low, pre_low + 0.84, ["s", 0.15] * 3 + ["s"])
    Device(cell, pdiff, "y", p2.end + 0.64, mirror(pre_low + 0.84), mirror(pre_low), ["s", 0.15] * 3 + ["s"])
    for a, b in left.gates:
        rect(cell, "poly", 1.02, a, mirror(1.02), b)
    sa_pre_n_y = left.end + 0.17
    for x in (1.02, mirror(1.17)):
        rect(cell, "poly", x, left.gates[0][0], x + 0.15, sa_pre_n_y)
    for x in (pre_low - PDIFF_CONTACT, mirror(pre_low - PDIFF_CONTACT)):
        rect(cell, "poly", x, sa_pre_n_y - 0.135, 1.17 if x < CENTRE else mirror(1.17), sa_pre_n_y + 0.135)
        poly_contact(cell, x, sa_pre_n_y, poly="x", li="x")
        mcon(cell, x, sa_pre_n_y)
    rect(cell, "met1", 0, sa_pre_n_y - 0.085, WIDTH, sa_pre_n_y + 0.085)
    for index in (1, 3):
        y = left.strip(index)
        rect(cell, "li", pre_low + 0.2, y - 0.085, mirror(pre_low + 0.2), y + 0.085)
    stack(cell, CENTRE, left.strip(1))
    for x, index in ((INT, 0), (OUT, 2)):
        stack(cell, x, left.strip(index), along="x")
        stack(cell, mirror(x), left.strip(index), along="x")

    # add the top rail and n-tap
    top = round(left.end + 0.905, 3)
    rect(cell, "nwell", 0, well, WIDTH, top)
    rail(cell, top - 0.24, cuts=top - 0.315)
    tap_row(cell, ntap, top - 0.315)
    rect(cell, "li", CENTRE - 0.085, left.strip(3), CENTRE + 0.085, top - 0.315)
    via(cell, CENTRE, top - 0.24)

    # run the vertical met2
    for x in (BL, mirror(BL)):
        rect(cell, "met2", x - 0.1, first.gate(0) - 0.16, x + 0.1, top)
    for x in (INT, mirror(INT)):
        rect(cell, "met2", x - 0.07, first.strip(0) - 0.13, x + 0.07, left.strip(0) + 0.13)
    for x in (OUT, mirror(OUT)):
        rect(cell, "met2", x - 0.07, n1.strip(1) - 0.13, x + 0.07, left.strip(2) + 0.13)
    via(cell, CENTRE, 4.20)
    rect(cell, "met2", CENTRE - 0.07, 4.04, CENTRE + 0.07, top - 0.08)

    # add the edge vss straps
    for x in (VSS_EDGE, mirror(VSS_EDGE)):
        rect(cell, "met2", x - 0.13, 0, x + 0.13, top)
        for y in (0.24, 4.84):
            via(cell, x, y)

    # add implants and npc
    implant(cell, "nsdm", ndiff + ntap)
    implant(cell, "psdm", pdiff + ptap)
    merge_npc(cell)

    # label the ports
    label(cell, "met2", "bl", BL, top - 0.15)
    label(cell, "met2", "blb", mirror(BL), top - 0.15)
    label(cell, "met1", "se", 0.5, se_y)
    label(cell, "met1", "sa_pre_n", 0.5, sa_pre_n_y)
    label(cell, "met1", "vdd", 0.5, top - 0.24)
    label(cell, "met1", "vss", 0.5, 0.24)
    label(cell, "met2", "dout", CENTRE, 0.1)
    rect(cell, "boundary", 0, 0, WIDTH, top)
    return cell


def main():
    layout = layers.new_layout()
    cell = draw(layout)
    path = sys.argv[1] if len(sys.argv) > 1 else "sense_amp.gds"
    cell.write(path)
    height = cell.dbbox().height()
    print(f"wrote {cell.name}, {WIDTH} x {height:.3f} um, to {path}")


if __name__ == "__main__":
    main()
