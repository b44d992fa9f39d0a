# Drawing primitives shared by the layout scripts: layers, boxes, wires, vias and pins
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "EXTBlock": (111, 0),
}
PINS = {"Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "TopMetal2": (134, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = ["Via1", "Via2", "Via3"]
CUT, CUT_PITCH = 0.19, 0.41


class Canvas:
    """Shapes in one top cell, in um."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, name, y, x1, x2, width=0.4):
        half = width / 2
        self.box(name, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def vwire(self, name, x, y1, y2, width=0.4):
        half = width / 2
        self.box(name, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)

    def via(self, x, y, low, high):
        # 0.4 um pads keep every landing above the 0.144 um2 minimum area
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.box(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for level in range(first, last):
            self.box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # Cut arrays for current. Up to three rows the deck asks only 0.22 um between
    # cuts (V1.b to V3.b), so every array sits on a 0.41 um pitch.
    def via_array(self, x, y, columns, rows, low, high):
        width = CUT + (columns - 1) * CUT_PITCH
        height = CUT + (rows - 1) * CUT_PITCH
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.box(METALS[level], x - width / 2 - 0.05, y - height / 2 - 0.02,
                     x + width / 2 + 0.05, y + height / 2 + 0.02)
        for level in range(first, last):
            for column_index in range(columns):
                for row_index in range(rows):
                    cx = round(x - width / 2 + CUT / 2 + column_index * CUT_PITCH, 3)
                    cy = round(y - height / 2 + CUT / 2 + row_index * CUT_PITCH, 3)
                    self.box(CUTS[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    def pin(self, name, text, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2)
        pin_layer = self.layout.layer(*PINS[name])
        self.top.shapes(pin_layer).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(pin_layer).insert(
            pya.DText(text, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def new_cell(name):
    """A layout in um steps of 1 nm with one top cell, and its canvas."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top, Canvas(layout, top)
