# Drawing helpers for SG13G2

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}

CONT = 0.16
CONT_SPACE = 0.18
VIA = 0.19
PAD = 0.29          # via landing with 0.05 of metal on every side
ENDCAP = 0.18       # poly past the active


def nm(value):
    return int(round(value * 1000))


class Sheet:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.holes = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def cut(self, layer, x1, y1, x2, y2):
        """Leave a box of layer empty when the sheet is merged."""
        self.holes.setdefault(layer, db.Region()).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y, metal="tall"):
        # metal reaches 0.05 past the cut on two opposite sides
        self.square("Cont", x, y, CONT)
        if metal == "tall":
            self.box("Metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)
        else:
            self.box("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)

    def poly_contact(self, x, y):
        self.square("GatPoly", x, y, CONT + 0.14)
        self.contact(x, y)

    def via1(self, x, y):
        self.square("Via1", x, y, VIA)
        self.square("Metal1", x, y, PAD + 0.02)
        self.square("Metal2", x, y, PAD)

    def via2(self, x, y):
        # square pads big enough for the minimum area when nothing else lands there
        self.square("Via2", x, y, VIA)
        self.square("Metal2", x, y, 0.4)
        self.square("Metal3", x, y, 0.4)

    def label(self, metal, text, x, y):
        self.square(metal + ".pin", x, y, 0.1)
        self.cell.shapes(self.layers[metal + ".pin"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def place(self, other, x=0.0, y=0.0, mirror=False):
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), db.Trans(0 if not mirror else 2, mirror, nm(x), nm(y))))

    def merge(self):
        for name, layer in self.layers.items():
            region = db.Region(self.cell.shapes(layer))
            if name in self.holes:
                region -= self.holes[name]
            texts = [shape.text for shape in self.cell.shapes(layer).each(db.Shapes.STexts)]
            self.cell.shapes(layer).clear()
            self.cell.shapes(layer).insert(region.merged())
            for text in texts:
                self.cell.shapes(layer).insert(text)


def contact_row(sheet, x1, x2, y):
    """Contacts across a strip from x1 to x2, with one Metal1 bar over them."""
    inner = x2 - x1 - 0.14
    count = max(1, int((inner - CONT) // (CONT + CONT_SPACE)) + 1)
    pitch = CONT + CONT_SPACE
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        sheet.square("Cont", start + index * pitch, y, CONT)
    sheet.box("Metal1", start - 0.13, y - 0.08, start + (count - 1) * pitch + 0.13, y + 0.08)
    return start, start + (count - 1) * pitch


def strip(sheet, x1, x2, rows, gates, narrow_gates=()):
    """A vertical device strip from x1 to x2, contact rows at the y of rows, gates (y centre, length).

    narrow_gates gives (y centre, length, width) for gates over a narrower part of the strip.
    """
    low = min([y - 0.15 for y in rows] + [y - length / 2 - 0.23 for y, length in gates])
    high = max([y + 0.15 for y in rows] + [y + length / 2 + 0.23 for y, length in gates])
    sheet.box("Activ", x1, low, x2, high)
    for y in rows:
        contact_row(sheet, x1, x2, y)
    for y, length in gates:
        sheet.box("GatPoly", x1 - ENDCAP, y - length / 2, x2 + ENDCAP, y + length / 2)
    return low, high


def ground_via(sheet, x, y, metal1=(0.29, 0.29)):
    """A Metal1 point down to a Metal3 ground rail at x, y.

    The ground rails are on Metal3, away from the bitlines. The Metal2 step is tall for its
    minimum area because the bitline leaves no room beside it. The sense amplifier takes a
    Metal1 landing 0.21 um wide at the column edges, clear of its own Metal1 beside them.
    """
    sheet.square("Via1", x, y, 0.19)
    sheet.box("Metal1", x - metal1[0] / 2, y - metal1[1] / 2, x + metal1[0] / 2, y + metal1[1] / 2)
    sheet.box("Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    sheet.square("Via2", x, y, 0.19)
    sheet.box("Metal3", x - 0.10, y - 0.145, x + 0.10, y + 0.145)
