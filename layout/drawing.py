# Drawing steps shared by the layout scripts

import os

import pya

# drawing rules, nm
GRID = 5
CUT = 190           # Via1 to Via4

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal3.pin": (30, 2),
}


def fail(message):
    # KLayout swallows the text of SystemExit, so print it and leave with an error status
    print("error: " + message, flush=True)
    os._exit(1)


def snap(value):
    return int(round(value / GRID)) * GRID


def um(value):
    return "%gu" % (value / 1000.0)


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            pya.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail("PCell %s %s was not made" % (name, params))
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(snap(x), snap(y)))))

    def boxes(self, cell, layer):
        found = []
        for shape in cell.begin_shapes_rec(self.layers[layer]):
            if shape.shape().is_box():
                found.append(shape.shape().box.transformed(shape.trans()))
        return found

    def mos_parts(self, cell, kind, fingers):
        """Active area, gate spans and source/drain strip centres of a MOS PCell, checked against its fingers."""
        active = max(self.boxes(cell, "Activ"), key=lambda b: b.area())
        gates = sorted({(b.left, b.right) for b in self.boxes(cell, "GatPoly")})
        strips = sorted({(b.left + b.right) // 2 for b in self.boxes(cell, "Metal1")
                         if b.bottom <= active.bottom and b.top >= active.top})
        if len(gates) != fingers or len(strips) != fingers + 1:
            fail("unexpected %s PCell: %d gates, %d strips" % (kind, len(gates), len(strips)))
        return active, gates, strips
