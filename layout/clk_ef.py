# Clock follower clk_ef, drawn from SG13_dev PCells with hand-placed wires
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "clk_ef.gds")

layout, top, canvas = new_cell("clk_ef")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# The outp side sits above the centre line and the outn side below it. Both are
# drawn in distances v from the centre line, y = side * v, and a cell's own
# y becomes v = row - y, so every collector faces the centre line.
def local_box(name, side, x1, v1, x2, v2):
    box(name, x1, side * v1, x2, side * v2)


# DTrans(x, y) with whole numbers is read as a rotation and a mirror flag,
# so the shift always goes in a DVector
def place(cell, x, row, side):
    if side > 0:
        trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x, row))
    else:
        trans = pya.DTrans(pya.DVector(x, -row))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


# Schematic sizes. Calculate = "l" keeps the drawn length and derives R from it.
follower = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
sink = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 6})
emitter_resistor = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "6u", "l": "1.28u", "b": 0})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})

# Grid, with x = 0 on the sink's first emitter
ROW = 4.6
RESISTOR_ROW = 10.3
UNIT = 1.85
SINK_X, FOLLOWER_X = 0.0, 14.75
SINK_MID = SINK_X + 2.5 * UNIT
LEFT, RIGHT = -4.9, 18.5
STRAP = (11.1, 14.7)

# Tracks, as distances from the centre line
INPUT = ROW + 2.2
VBN = ROW + 3.4
BAR_EDGE = ROW - 1.185
OUT_LOW, OUT_HIGH = ROW - 0.77, ROW + 0.98
JOIN = (11.75, 13.5)
VBN_SPINE = -4.2

# 3.5 mA per side on Metal2 or Metal3 at 2 mA/um
SIDE_WIDTH = 1.75

for side in (+1, -1):
    place(sink, SINK_X, ROW, side)
    place(follower, FOLLOWER_X, ROW, side)

    # Collector bar under the sink. It takes 0.58 mA at each unit and
    # narrows with the current it still carries. The cuts sit 0.06 um off the
    # strip's centre, so the bar keeps 0.415 um from the emitter strip. At
    # 0.255 um it coupled 2.8 fF from outp to e1, against 2.0 fF now.
    for k in range(6):
        via_array(SINK_X + k * UNIT, side * (ROW - 1.30), 2, 1, "Metal1", "Metal2")
    local_box("Metal2", side, SINK_X - 0.4, BAR_EDGE - 0.4, SINK_X, BAR_EDGE)
    for k, width in enumerate([0.4, 0.6, 0.9, 1.2, 1.5]):
        local_box("Metal2", side, SINK_X + k * UNIT, BAR_EDGE - width, SINK_X + (k + 1) * UNIT, BAR_EDGE)
    local_box("Metal2", side, SINK_X + 5 * UNIT, BAR_EDGE - SIDE_WIDTH, JOIN[1], BAR_EDGE)

    # Follower emitter to the bar and out on the right edge, 1.75 um of Metal2
    # all the way. The join keeps 0.285 um from the collector stack.
    local_box("Metal2", side, JOIN[0], BAR_EDGE - SIDE_WIDTH, JOIN[1], OUT_HIGH)
    local_box("Metal2", side, JOIN[0], OUT_LOW, RIGHT, OUT_HIGH)

    # Follower collector straight up to the vcc column
    via_array(FOLLOWER_X, side * (ROW - 1.335), 5, 2, "Metal1", "Metal4")

    # Bases: the follower on its input track, the sink on vbn
    local_box("Metal1", side, FOLLOWER_X - 0.65, ROW + 1.02, FOLLOWER_X - 0.35, INPUT)
    via(FOLLOWER_X - 0.5, side * INPUT, "Metal1", "Metal2")
    hwire("Metal2", side * INPUT, LEFT + 0.2, FOLLOWER_X - 0.5)
    for x in (SINK_X + UNIT, SINK_X + 4 * UNIT):
        local_box("Metal1", side, x - 0.15, ROW + 1.02, x + 0.15, VBN)
        via(x, side * VBN, "Metal1", "Metal2")
    hwire("Metal2", side * VBN, VBN_SPINE, SINK_X + 4 * UNIT)
    via(VBN_SPINE, side * VBN, "Metal2", "Metal3")

    # Sink emitter to its rppd over a 1.8 um Metal3 riser. Fourteen cuts
    # spread over each 6 um head keep the head's own Metal1 light.
    via_array(SINK_MID, side * ROW, 4, 3, "Metal2", "Metal3")
    place(emitter_resistor, SINK_MID - 3.0, RESISTOR_ROW, side)
    inner_head = RESISTOR_ROW - 1.56
    outer_head = RESISTOR_ROW + 0.28
    via_array(SINK_MID, side * inner_head, 14, 1, "Metal1", "Metal3")
    local_box("Metal3", side, SINK_MID - 0.9, ROW - 0.525, SINK_MID + 0.9, inner_head)
    via_array(SINK_MID, side * outer_head, 14, 1, "Metal1", "Metal4")

# vbn spine down the left edge
vwire("Metal3", VBN_SPINE, -VBN, VBN)
hwire("Metal2", 0.0, LEFT + 0.2, VBN_SPINE)
via(VBN_SPINE, 0.0, "Metal2", "Metal3")

# Supplies. Straps carry 7 mA on 3.6 um of Metal4. The vcc column over the
# followers and the vss column over the rppd run the full height, so both
# sides see the same Metal4 above them.
box("Metal4", LEFT, STRAP[0], RIGHT, STRAP[1])
box("Metal4", LEFT, -STRAP[1], RIGHT, -STRAP[0])
box("Metal4", FOLLOWER_X - 1.8, -STRAP[0] + 0.3, FOLLOWER_X + 1.8, STRAP[1])
box("Metal4", SINK_MID - 1.1, -STRAP[1], SINK_MID + 1.1, STRAP[0] - 0.3)

# The outn side's rppd joins the vss strap over its whole head for the 7 mA
box("Metal4", SINK_MID - 2.81, -STRAP[0], SINK_MID + 2.81, -(RESISTOR_ROW + 0.28))

# Substrate ties on the centre line, 0.4 um clear of the npn13G2 outlines
TIES = [SINK_X + 1.0, SINK_MID, SINK_X + 5 * UNIT - 1.0, FOLLOWER_X]
for x in TIES:
    place(ptap, x - 0.39, 0.39, -1)
hwire("Metal1", 0.0, TIES[0], TIES[-1], 0.5)
via(SINK_MID, 0.0, "Metal1", "Metal4")

# Ports: inputs and vbn on the left, outputs on the right next to each other
EDGE = 0.5
pin("Metal2", "inp", LEFT, INPUT - 0.2, LEFT + EDGE, INPUT + 0.2)
pin("Metal2", "inn", LEFT, -INPUT - 0.2, LEFT + EDGE, -INPUT + 0.2)
pin("Metal2", "vbn", LEFT, -0.2, LEFT + EDGE, 0.2)
pin("Metal2", "outp", RIGHT - EDGE, OUT_LOW, RIGHT, OUT_HIGH)
pin("Metal2", "outn", RIGHT - EDGE, -OUT_HIGH, RIGHT, -OUT_LOW)
pin("Metal4", "vcc", LEFT, STRAP[0], LEFT + EDGE, STRAP[1])
pin("Metal4", "vss", LEFT, -STRAP[1], LEFT + EDGE, -STRAP[0])

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
