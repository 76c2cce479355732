"""sram16x16 column layout."""

import sys

import klayout.db as db

import bitcell
import layers
import precharge
import sense_amp
import write_driver
from layers import box

WIDTH = 4.6
ROWS = 16

# The top row's vss edge shapes (psdm of the p-taps) reach this far above the array.
ARRAY_OVERHANG = 0.42

# ports labelled by the amplifier itself
SENSE_AMP_PORTS = ("se", "sa_pre_n", "dout", "vdd", "vss")


def place(top, cell, y, flipped=False):
    """Place a block with its boundary from y up; a flipped block is mirrored top to bottom."""
    height = cell.dbbox_per_layer(layers.layer(top.layout(), "boundary")).height()
    trans = db.DTrans(db.DTrans.M0, db.DVector(0, y + height)) if flipped else db.DTrans(db.DVector(0, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def labels_of(cell, names):
    """{text: (routing layer, x, y)} of the cell's own port labels."""
    layout, found = cell.layout(), {}
    for name, (number, datatype) in layers.LABELS.items():
        for shape in cell.shapes(layout.layer(number, datatype)).each():
            if shape.is_text() and shape.text_string in names:
                found[shape.text_string] = (name, shape.text_dpos.x, shape.text_dpos.y)
    return found


def draw(layout):
    top = layout.create_cell("column")

    # place the sense amplifier at the foot
    amplifier = sense_amp.draw(layout)
    place(top, amplifier, 0)
    y = amplifier.dbbox_per_layer(layers.layer(layout, "boundary")).height()
    amplifier_top = y

    # stack the write driver and precharge
    driver = write_driver.draw(layout)
    place(top, driver, y)
    driver_y, y = y, y + write_driver.HEIGHT
    charge = precharge.draw(layout)
    place(top, charge, y)
    charge_y, y = y, y + precharge.HEIGHT

    # Stack the rows in mirrored pairs. Row 0 is turned so that its vss edge, not its
    # bitline contacts and n-tap, faces the precharge.
    cell = bitcell.draw(layout)
    array_y = y
    wordlines = []
    for row in range(ROWS):
        trans = place(top, cell, array_y + row * bitcell.HEIGHT, flipped=row % 2 == 0)
        wordlines.append(trans * db.DPoint(bitcell.VDDA_X, bitcell.STRAP_Y))
    array_top = array_y + ROWS * bitcell.HEIGHT

    # run the vss straps past the precharge, which has no vss
    for left in (0, WIDTH - 0.15):
        box(top, "met2", left, charge_y, left + 0.15, array_y)

    # bring din on met3 up to the write driver
    box(top, "met3", write_driver.DIN_X - 0.15, 0, write_driver.DIN_X + 0.15, driver_y)

    box(top, "boundary", 0, 0, WIDTH, array_top + ARRAY_OVERHANG)

    # label every port of the column
    for row, point in enumerate(wordlines):
        layers.label(top, "met1", f"wl{row}", point.x, point.y)
    layers.label(top, "met1", "pre_n", 3.5, charge_y + precharge.BAR)
    layers.label(top, "met1", "wen", 3.5, driver_y + write_driver.WEN_LINE)
    layers.label(top, "met3", "din", write_driver.DIN_X, 0.3)
    layers.label(top, "met2", "vdda", bitcell.VDDA_X, array_y + 8 * bitcell.HEIGHT + 0.5)
    layers.label(top, "met1", "vss", 2.3, array_y + 2 * bitcell.HEIGHT)
    layers.label(top, "met1", "vdd", 3.5, charge_y + 0.15)
    for text, (name, x, y) in labels_of(amplifier, SENSE_AMP_PORTS).items():
        layers.label(top, name, text, x, y)

    print(f"column {WIDTH} x {array_top + ARRAY_OVERHANG:.3f} um: sense amplifier to {amplifier_top:.3f}, "
          f"write driver to {charge_y:.3f}, precharge to {array_y:.3f}, array to {array_top:.3f}")
    return top


def main(path):
    layout = layers.new_layout()
    draw(layout)
    layout.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1])
