# Input pads, ESD clamps and termination of ck_term and rx_term, drawn from SG13_dev PCells with hand-placed wires
import os

import pya

import draw
from draw import new_cell


# Metal levels with the cut above each: size, space and the enclosure taken on
# both sides. Fields of more than three rows need 0.29 um between Via1-Via4 cuts.
LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.1),
    "Metal2": ("Via2", 0.19, 0.29, 0.1),
    "Metal3": ("Via3", 0.19, 0.29, 0.1),
    "Metal4": ("Via4", 0.19, 0.29, 0.1),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42),
}

# Columns, left to right
PAD_SIZE = 80.0
CLAMP_X = 91.0
VCC_TRUNK = (104.0, 129.0)
VSS_TRUNK = (131.0, 156.0)
MIM_X = 159.0
TIE_X = 185.6
TERM_X = 189.0
DIVIDER_X = 196.0
RIGHT = 199.5

# Rows, as distances from the centre line
PAD_LOW = 3.0
PAD_MID = PAD_LOW + PAD_SIZE / 2
CLAMP_LOW, CLAMP_HIGH = 4.5, 44.55
STRAP = (87.0, 112.0)
MIM_LOW = 1.6
TERM_V = 42.0
DIVIDER_V = 2.5
ROUTE = (42.8, 45.8)

# Terminals of the clamp cells, in the cells' own frame: the pad comb on the
# left, the supply comb on the right (vcc on diodevdd, vss on diodevss) and the
# outer ring, which is the other supply
PAD_COMB = (-2.08, 7.76, 1.48, 29.30)
SUPPLY_COMB = (7.38, 3.74, 10.94, 33.32)
RING_LOW, RING_HIGH = (0.0, 1.35), (35.7, 37.05)

# Cut rows on the rppd heads, this far beyond each end of the body
HEAD = 0.28

TERM_MID = TERM_X + 2.5
SPINE_WIDTH = 1.5
DIVIDER_MID = DIVIDER_X + 0.5
EDGE = 0.5


def draw_termination(cell_name, out_path, ctap_port):
    layout, top, canvas = new_cell(cell_name)
    box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
    via_array, pin = canvas.via_array, canvas.pin

    def cut_field(name, size, space, x1, y1, x2, y2):
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        pitch = size + space
        columns = max(1, int((x2 - x1 + space) / pitch + 1e-6))
        rows = max(1, int((y2 - y1 + space) / pitch + 1e-6))
        x0 = round((x1 + x2) / 2 - (columns * pitch - space) / 2, 3)
        y0 = round((y1 + y2) / 2 - (rows * pitch - space) / 2, 3)
        for column in range(columns):
            for row in range(rows):
                cx, cy = round(x0 + column * pitch, 3), round(y0 + row * pitch, 3)
                box(name, cx, cy, cx + size, cy + size)

    # One box on every level from low to high, filled with cuts between them
    def stack(x1, y1, x2, y2, low, high):
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        first, last = LEVELS.index(low), LEVELS.index(high)
        for level in LEVELS[first:last + 1]:
            box(level, x1, y1, x2, y2)
        for level in LEVELS[first:last]:
            name, size, space, inset = CUTS[level]
            cut_field(name, size, space, x1 + inset, y1 + inset, x2 - inset, y2 - inset)

    # Plain text on a metal's text purpose (.25), the only labels the kit's LVS deck reads
    def text(name, string, x, y):
        layer = draw.LAYERS[name][0]
        top.shapes(layout.layer(layer, 25)).insert(pya.DText(string, pya.DTrans(pya.DVector(x, y))))

    # The padn side is the padp side mirrored about y = 0. Everything on a side is
    # drawn in v, the distance from the centre line.
    def side_box(name, side, x1, v1, x2, v2):
        box(name, x1, side * v1, x2, side * v2)

    def side_stack(side, x1, v1, x2, v2, low, high):
        stack(x1, side * v1, x2, side * v2, low, high)

    # DTrans(x, y) with whole numbers is read as a rotation and a mirror flag,
    # so the shift always goes in a DVector
    def place(cell, x, v, side):
        if side > 0:
            trans = pya.DTrans(pya.DVector(x, v))
        else:
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x, -v))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # Schematic sizes. The bond pad keeps TopMetal2 over a TopMetal1 frame and
    # nothing lower, so the pad sees only field oxide below it.
    pad = layout.create_cell("bondpad", "SG13_dev", {"shape": "square", "stack": "t", "bottomMetal": "TM1", "fill": "nil"})
    clamp_vdd = layout.create_cell("esd", "SG13_dev", {"model": "diodevdd_2kv"})
    clamp_vss = layout.create_cell("esd", "SG13_dev", {"model": "diodevss_2kv"})
    termination = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "5u", "l": "0.69u", "b": 0})
    upper_divider = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "1u", "l": "15.5u", "b": 0})
    lower_divider = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "1u", "l": "16.2u", "b": 0})
    mim = layout.create_cell("cmim", "SG13_dev", {"w": "25u", "l": "25u"})
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})

    for side in (+1, -1):
        place(pad, PAD_SIZE / 2, PAD_MID, side)
        place(clamp_vss, CLAMP_X, CLAMP_LOW, side)
        place(clamp_vdd, CLAMP_X, CLAMP_HIGH, side)

        # Pad to both clamps: TopMetal1 leaves the pad for 12.5 um and drops to each
        # pad comb on a full stack over the comb's whole length. The clamps' Activ
        # keeps the 11.2 um from the pad that Pad.d1R recommends.
        x1, v1, x2, v2 = PAD_COMB
        for low in (CLAMP_LOW, CLAMP_HIGH):
            side_stack(side, CLAMP_X + x1, low + v1, CLAMP_X + x2, low + v2, "Metal2", "TopMetal1")
        side_box("TopMetal1", side, PAD_SIZE - 4.0, CLAMP_LOW + v1, CLAMP_X + x2, CLAMP_HIGH + v2)

        # diodevss supply comb to the vss trunk on Metal2, under the vcc trunk
        x1, v1, x2, v2 = SUPPLY_COMB
        side_box("Metal2", side, CLAMP_X + x1, CLAMP_LOW + v1, VSS_TRUNK[1], CLAMP_LOW + v2)
        side_stack(side, VSS_TRUNK[0], CLAMP_LOW + v1, VSS_TRUNK[1], CLAMP_LOW + v2, "Metal2", "Metal3")

        # diodevdd supply comb straight into the vcc trunk on Metal3
        side_box("Metal3", side, CLAMP_X + x1, CLAMP_HIGH + v1, VCC_TRUNK[1], CLAMP_HIGH + v2)
        cut_field("Via2", 0.19, 0.29, CLAMP_X + x1 + 0.1, side * (CLAMP_HIGH + v1 + 0.1),
                  CLAMP_X + x2 - 0.1, side * (CLAMP_HIGH + v2 - 0.1))

        # Guard rings: the diodevss ring (vcc) along its top edge, the diodevdd
        # ring (vss) along its bottom edge, each on a Metal2 bar to its trunk
        ring_vcc = (CLAMP_LOW + RING_HIGH[0], CLAMP_LOW + RING_HIGH[1])
        ring_vss = (CLAMP_HIGH + RING_LOW[0], CLAMP_HIGH + RING_LOW[1])
        for (v1, v2), trunk in [(ring_vcc, VCC_TRUNK), (ring_vss, VSS_TRUNK)]:
            cut_field("Via1", 0.19, 0.22, CLAMP_X + 1.5, side * (v1 + 0.38), CLAMP_X + 8.2, side * (v2 - 0.38))
            side_box("Metal2", side, CLAMP_X + 1.4, v1 + 0.1, trunk[1], v2 - 0.1)
            side_stack(side, trunk[0], v1 + 0.1, trunk[1], v2 - 0.1, "Metal2", "Metal3")

    # Trunks and straps for the ESD current, 25 um of Metal3 and Metal4 as one
    # supply rail of the kit's IO cells, tied over their whole area. Each trunk
    # runs into its own strap and stops 2 um short of the other one. The trunk's
    # cuts stay out of the strap, whose own cuts lie on another grid.
    for side in (+1, -1):
        side_stack(side, 0.0, STRAP[0], RIGHT, STRAP[1], "Metal3", "Metal4")
    for (x1, x2), side in [(VCC_TRUNK, +1), (VSS_TRUNK, -1)]:
        for level in ("Metal3", "Metal4"):
            side_box(level, side, x1, -(STRAP[0] - 2.0), x2, STRAP[0])
        cut_field("Via3", 0.19, 0.29, x1 + 0.1, side * -(STRAP[0] - 2.1), x2 - 0.1, side * (STRAP[0] - 0.5))

    # C5: two units mirrored about the centre line on one Metal5 plate, which
    # reaches back over the vss trunk and out to the substrate ties
    for side in (+1, -1):
        place(mim, MIM_X, MIM_LOW, side)
    box("Metal5", VSS_TRUNK[0], -(MIM_LOW + 25.6), TIE_X + 1.4, MIM_LOW + 25.6)
    cut_field("Via4", 0.19, 0.29, VSS_TRUNK[0] + 0.1, -(MIM_LOW + 25.5), VSS_TRUNK[1] - 0.1, MIM_LOW + 25.5)

    # Substrate ties beside the resistors, up to the vss plate
    for side in (+1, -1):
        for v in (6.0, 20.0):
            place(ptap, TIE_X, v, side)
            side_stack(side, TIE_X + 0.14, v + 0.14, TIE_X + 0.64, v + 0.64, "Metal1", "Metal5")

    # R1 and R2 under their pad routes, each a 1.5 um Metal2 ctap spine down to
    # the centre line, where C5's top plates and R3 and R4 join it
    for side in (+1, -1):
        place(termination, TERM_X, TERM_V, side)
        via_array(TERM_MID, side * (TERM_V - HEAD), 12, 1, "Metal1", "Metal2")
        side_box("Metal2", side, TERM_MID - SPINE_WIDTH / 2, 0.0, TERM_MID + SPINE_WIDTH / 2, TERM_V - HEAD + 0.135)

        # pad side of the termination: TopMetal1 from the pad down onto the head
        head = TERM_V + 0.69 + HEAD
        via_array(TERM_MID, side * head, 12, 1, "Metal1", "Metal3")
        side_box("TopMetal1", side, PAD_SIZE - 4.0, ROUTE[0], TERM_X + 5.0, ROUTE[1])
        side_stack(side, TERM_X, head - 0.12, TERM_X + 5.0, ROUTE[1], "Metal3", "TopMetal1")

    # ctap from both C5 top plates down to the spine
    box("TopMetal1", MIM_X + 20.0, -6.0, TERM_MID + 1.75, 6.0)
    stack(TERM_MID - 1.75, -1.5, TERM_MID + 1.75, 1.5, "Metal2", "TopMetal1")

    # ck_term names ctap on the spine as plain text, which neither Magic nor the
    # kit's deck takes for a port; rx_term brings it out as a port below
    if not ctap_port:
        text("Metal2", "ctap", TERM_MID, 10.0)

    # R3 from vcc and R4 to vss, each from the spine's foot to its strap
    for side, divider, length in [(+1, upper_divider, 15.5), (-1, lower_divider, 16.2)]:
        place(divider, DIVIDER_X, DIVIDER_V, side)
        foot = DIVIDER_V - HEAD
        crown = DIVIDER_V + length + HEAD
        via_array(DIVIDER_MID, side * foot, 2, 1, "Metal1", "Metal2")
        hwire("Metal2", side * foot, TERM_MID, DIVIDER_MID)
        via_array(DIVIDER_MID, side * crown, 2, 1, "Metal1", "Metal2")
        vwire("Metal2", DIVIDER_MID, side * crown, side * (STRAP[0] + 1.0))
        side_stack(side, DIVIDER_MID - 0.6, STRAP[0] + 0.4, DIVIDER_MID + 0.6, STRAP[0] + 1.6, "Metal2", "Metal3")

    # Ports: each pad labelled on its own TopMetal2 and again on Metal3 at the
    # right edge, where clk_buf or the preamplifier takes it; vcc along the top,
    # vss along the bottom. Every pin label is repeated as plain text for the
    # kit's LVS deck.
    def port(name, string, x1, y1, x2, y2):
        pin(name, string, x1, min(y1, y2), x2, max(y1, y2))
        text(name, string, (x1 + x2) / 2, (y1 + y2) / 2)

    for side, pad_name in [(+1, "padp"), (-1, "padn")]:
        side_box("Metal3", side, TERM_X + 5.0, PAD_MID + 0.5, RIGHT, PAD_MID + 1.5)
        port("Metal3", pad_name, RIGHT - EDGE, side * (PAD_MID + 0.5), RIGHT, side * (PAD_MID + 1.5))
        port("TopMetal2", pad_name, PAD_SIZE / 2 - 10.0, side * (PAD_MID - 10.0), PAD_SIZE / 2 + 10.0, side * (PAD_MID + 10.0))
    port("Metal4", "vcc", 0.0, STRAP[0], EDGE, STRAP[1])
    port("Metal4", "vss", 0.0, -STRAP[1], EDGE, -STRAP[0])

    # ctap to the preamplifier on Metal3 at the right edge, on the centre line
    if ctap_port:
        box("Metal3", TERM_MID, -0.6, RIGHT, 0.6)
        port("Metal3", "ctap", RIGHT - EDGE, -0.6, RIGHT, 0.6)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)
    print("wrote", out_path)
