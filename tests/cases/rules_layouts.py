"""Drawn cases for the layout rules script."""

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# A small clean block: an NMOS area beside its substrate tie, a PMOS area and an n-well tie in one n-well, an
# n-well tie in a second n-well far from every substrate tie, and wide Metal1 and Metal2 lines at legal spaces.
BLOCK = {
    "Activ": [(0, 0, 2, 1), (3, 0, 4, 1), (0, 4, 2, 5), (3, 4, 4, 5), (42, 2, 44, 4)],
    "pSD": [(2.9, -0.1, 4.1, 1.1), (-0.2, 3.8, 2.2, 5.2)],
    "NWell": [(-1, 3, 5, 7), (40, 0, 50, 10)],
    "Metal1": [(0, -3, 10, -2.5), (0, -2.25, 10, -2.05)],
    "Metal2": [(0, -3, 10, -2.5), (0, -2.2, 10, -2.0)],
}


def boxes(x, y, width, length, space, neighbour_width, run):
    """A wide horizontal line and a neighbour above it that overlaps it by run, centred."""
    wide = (x, y, x + length, y + width)
    start = x + (length - run) / 2
    neighbour = (start, y + width + space, start + run, y + width + space + neighbour_width)
    return [wide, neighbour]


def write(path, shapes=None, block=True, tops=1, labels=()):
    """Write a GDS file of boxes in um ({layer name: [(x1, y1, x2, y2), ...]}).

    The clean block is placed as an instance of its own cell, so that the script must read through the
    hierarchy. With tops=2 a second, unplaced cell makes two top cells. Each label is a Metal1 text at the origin
    of the top cell.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def draw(cell, content):
        for name, items in content.items():
            index = layout.layer(*LAYERS[name])
            for x1, y1, x2, y2 in items:
                cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    if block:
        child = layout.create_cell("block")
        draw(child, BLOCK)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    draw(top, shapes or {})
    for label in labels:
        top.shapes(layout.layer(8, 25)).insert(db.DText(label, db.DTrans()))
    for number in range(1, tops):
        draw(layout.create_cell(f"loose{number}"), {"Metal1": [(0, 0, 1, 1)]})
    layout.write(str(path))
    return path
