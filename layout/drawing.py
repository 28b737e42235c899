"""Drawing helpers shared by the layout scripts: the kit's layers, boxes, pins and PCells."""

import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Via1": (19, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25


def fail(message):
    # KLayout exits with status 0 on a SystemExit that carries a message.
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def via_rows(length, size, space, enclosure):
    """How many cuts of a via array fit along a length."""
    return int((length - 2 * enclosure + space) // (size + space) + 1e-9)


class Drawing:
    """One cell of the kit's technology, drawn in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        metal, _, purpose = name.partition(".")
        number, datatype = LAYERS[metal]
        if purpose:
            datatype = {"pin": PIN_DATATYPE, "text": TEXT_DATATYPE}[purpose]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y, rotation=0):
        # rotation is a quarter-turn count or one of pya.DTrans's constants, which also mirror
        if isinstance(rotation, int):
            rotation = pya.DTrans(rotation, False, 0, 0)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))

    def pcell(self, name, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            fail(f"library SG13_dev has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
        return cell

    def label(self, metal, name, x, y):
        self.top.shapes(self.layer(metal + ".text")).insert(pya.DText(name, pya.DTrans(x, y)))

    def pin(self, metal, name, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.box(metal + ".pin", x1, y1, x2, y2)
        self.label(metal, name, (x1 + x2) / 2, (y1 + y2) / 2)
