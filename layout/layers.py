"""SKY130 drawing layers and contact helpers for the column layout."""

import klayout.db as db

# GDS layer and datatype of each drawing layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "boundary": (235, 4),
}

# Label and pin purposes of the routing layers
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# Database unit, 1 nm
DBU = 0.001

# Cut sizes and enclosures used by the helpers (um)
LICON = 0.17
MCON = 0.17
VIA = 0.15
VIA2 = 0.20


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    """Draw one rectangle, corners in um."""
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(db.DBox(left, bottom, right, top))


def square(cell, name, x, y, size):
    half = size / 2
    box(cell, name, x - half, y - half, x + half, y + half)


def licon(cell, x, y):
    square(cell, "licon", x, y, LICON)


def licon_diff(cell, x, y):
    """Diffusion contact with its li pad, centred at (x, y); the diffusion is the caller's."""
    licon(cell, x, y)
    box(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def licon_poly(cell, x, y):
    """Poly contact with its poly pad, npc and li pad."""
    licon(cell, x, y)
    box(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def mcon(cell, x, y):
    """li to met1 contact with its met1 pad."""
    square(cell, "mcon", x, y, MCON)
    box(cell, "met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def via(cell, x, y):
    """met1 to met2 via with both pads."""
    square(cell, "via", x, y, VIA)
    box(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    """met2 to met3 via with both pads."""
    square(cell, "via2", x, y, VIA2)
    box(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(cell, "met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def label(cell, name, text, x, y):
    """Port label and pin shape on a routing layer, at (x, y)."""
    layout = cell.layout()
    number, datatype = LABELS[name]
    cell.shapes(layout.layer(number, datatype)).insert(db.DText(text, db.DTrans(x, y)))
    number, datatype = PINS[name]
    cell.shapes(layout.layer(number, datatype)).insert(
        db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))


def write_cell(draw, path, size):
    """Write one leaf cell alone, for viewing and DRC while drawing."""
    layout = new_layout()
    draw(layout)
    layout.write(path)
    print(f"wrote {path}: {size}")
