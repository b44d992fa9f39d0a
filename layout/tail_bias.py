# Tail bias tail_bias, drawn from SG13_dev PCells with hand-placed wires
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "tail_bias.gds")

layout, top, canvas = new_cell("tail_bias")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# The shift always goes in a DVector: DTrans(x, y) with whole numbers is read
# as a rotation and a mirror flag
def place(cell, x, y, rotation=pya.DTrans.R0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


# Schematic sizes. Calculate = "l" keeps the drawn length and derives R from it.
# M1 and M2 are drawn finger by finger (w=20u, ng=1 each) so that they can
# interleave. The match adds parallel fingers back up and ignores ng.
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
short_resistor = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "1u", "l": "1.28u", "b": 0})
long_resistor = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "1u", "l": "7.4u", "b": 0})
pmos = layout.create_cell("pmos", "SG13_dev", {"w": "20u", "l": "1u", "ng": 1})
FINGER_LENGTH = 7.5
nmos = layout.create_cell("nmos", "SG13_dev", {"w": f"{4 * FINGER_LENGTH:g}u", "l": "0.5u", "ng": 4})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "20u", "l": "1u"})

# Grid
LEFT, RIGHT, TOP = 0.0, 22.3, 24.13
VSS_STRAP = (6.6 - FINGER_LENGTH, 2.6)
VCC_STRAP = (TOP - 2.2, TOP)
BRANCH_WIDTH = 0.6

# PMOS mirror: four 20 um fingers turned to run along the cell, from the
# bottom M1 M2 M2 M1, so the diode and the copy share one centroid
STACK_X, STACK_Y = 1.6, 13.33
FINGER_PITCH = 2.18
FINGER_HEIGHT = 1.68
STACK_END = STACK_X + 20.0


def finger_y(index):
    return STACK_Y + index * FINGER_PITCH


for index in range(4):
    place(pmos, STACK_END, finger_y(index), pya.DTrans.R90)

# The fingers' own pSD leaves 0.14 um gaps between them (pSD.b), so one pSD
# covers the stack
box("pSD", STACK_X - 0.3, STACK_Y - 0.18, STACK_END + 0.3, finger_y(3) + FINGER_HEIGHT + 0.18)

# One n-well over the stack and its tie. It reaches as far below the lower
# M1 finger as above the upper one, so the well edge does not shift M1 against M2.
NTAP_Y = finger_y(3) + FINGER_HEIGHT + 0.9
WELL_MARGIN = 0.9 + 1.24
place(ntap, STACK_X, NTAP_Y)
box("NWell", STACK_X - 0.31, STACK_Y - WELL_MARGIN, STACK_END + 0.31, NTAP_Y + 1.24)

# Stripes between fingers are joined into one strip per net. The outer
# strips are pg, the middle one rd, and vcc runs between them.
PG_LOW = (STACK_Y - 0.4, STACK_Y + 0.23)
VCC_LOW = (finger_y(0) + 1.45, finger_y(1) + 0.23)
RD_STRIP = (finger_y(1) + 1.45, finger_y(2) + 0.23)
VCC_HIGH = (finger_y(2) + 1.45, finger_y(3) + 0.23)
PG_HIGH = (finger_y(3) + 1.45, finger_y(3) + 1.85)
GATE_LEFT, GATE_RIGHT = STACK_X - 1.0, STACK_X - 0.3
for low, high in (VCC_LOW, RD_STRIP, VCC_HIGH):
    box("Metal1", STACK_X, low, STACK_END, high)
for low, high in (PG_LOW, PG_HIGH):
    box("Metal1", GATE_LEFT, low, STACK_END, high)

# Gates joined by a poly bar at the left end. Its Metal1 also carries M1's
# upper finger current down to the lower pg strip, hence 0.7 um.
box("GatPoly", STACK_X - 0.7, finger_y(0) + 0.34, STACK_X - 0.18, finger_y(3) + 1.34)
for index in range(4):
    centre = finger_y(index) + 0.84
    for offset in (-0.34, 0.0, 0.34):
        box("Cont", STACK_X - 0.52, centre + offset - 0.08, STACK_X - 0.36, centre + offset + 0.08)
box("Metal1", GATE_LEFT, PG_LOW[0], GATE_RIGHT, PG_HIGH[1])

# vcc risers on Metal2 from both vcc strips and the well tie up to the strap
NTAP_CENTRE = NTAP_Y + 0.5
for x in (STACK_X + 2.0, STACK_X + 12.0, STACK_X + 18.5):
    vwire("Metal2", x, sum(VCC_LOW) / 2, NTAP_CENTRE, BRANCH_WIDTH)
    via_array(x, sum(VCC_LOW) / 2, 2, 2, "Metal1", "Metal2")
    via_array(x, sum(VCC_HIGH) / 2, 2, 2, "Metal1", "Metal2")
    via_array(x, NTAP_CENTRE, 2, 2, "Metal1", "Metal4")

# Q1 at the left, vbn on its base from the left edge
Q_X, Q_Y = 3.6, 6.2
VBN_Y = Q_Y - 1.9
place(npn, Q_X, Q_Y)
vwire("Metal1", Q_X - 0.5, Q_Y - 1.14, VBN_Y, 0.3)
via(Q_X - 0.5, VBN_Y, "Metal1", "Metal2")
hwire("Metal2", VBN_Y, LEFT + 0.2, Q_X - 0.5)

# R1 under R2 in one column right of Q1. qe leaves the emitter sideways between
# the base and collector strips. qc doubles the whole collector strip, whose
# 0.24 um alone would carry only 0.24 mA.
COLUMN_X = 8.45
R1_Y, R2_Y = 2.28, Q_Y + 1.59
place(short_resistor, COLUMN_X - 0.5, R1_Y)
place(short_resistor, COLUMN_X - 0.5, R2_Y)
hwire("Metal1", Q_Y, Q_X, COLUMN_X, BRANCH_WIDTH)
box("Metal1", COLUMN_X - 0.3, R1_Y + 1.56, COLUMN_X + 0.3, Q_Y + 0.3)
via_array(COLUMN_X, R1_Y - 0.28, 2, 1, "Metal1", "Metal4")
box("Metal1", Q_X - 0.925, Q_Y + 1.01, COLUMN_X + 0.3, Q_Y + 1.61)

# pg from R2 straight up into the lower pg strip
box("Metal1", COLUMN_X - 0.3, R2_Y + 1.56, COLUMN_X + 0.3, PG_LOW[1])

# R3 along the cell under the stack, rd at its left head and vbt at its right
R3_X, R3_Y = 17.8, 9.2
RD_X, VBT_HEAD_X = R3_X - 7.68, R3_X + 0.28
HEAD_Y = R3_Y + 0.5
place(long_resistor, R3_X, R3_Y, pya.DTrans.R90)
via_array(RD_X, sum(RD_STRIP) / 2, 2, 2, "Metal1", "Metal2")
vwire("Metal2", RD_X, sum(RD_STRIP) / 2, HEAD_Y, BRANCH_WIDTH)
via_array(RD_X, HEAD_Y, 1, 2, "Metal1", "Metal2")
via_array(VBT_HEAD_X, HEAD_Y, 1, 2, "Metal1", "Metal2")

# M3 under R3's right head, as the tree's sink unit is drawn. Stripes: sources
# at 0, 2 and 4 down to a Metal1 bus on the vss strap, drains at 1 and 3 up to
# a Metal2 bus over the gate bar, which the drain fingers tie to the gates.
# Its fingers reach down into the vss strap, which the cell grows for.
M3_X, M3_Y = VBT_HEAD_X - 1.91, 7.8 - FINGER_LENGTH
M3_TOP = M3_Y + FINGER_LENGTH
STRIPE_PITCH = 0.88
VBT_BUS = M3_TOP + 1.1
place(nmos, M3_X, M3_Y)

box("GatPoly", M3_X + 0.25, M3_TOP + 0.18, M3_X + 3.57, M3_TOP + 0.6)
for finger in range(4):
    cx = M3_X + 0.59 + finger * STRIPE_PITCH
    box("Cont", cx - 0.08, M3_TOP + 0.31, cx + 0.08, M3_TOP + 0.47)
box("Metal1", M3_X + 0.25, M3_TOP + 0.26, M3_X + 3.57, M3_TOP + 0.52)

SOURCE_BUS = M3_Y - 0.5
for stripe in range(5):
    sx = M3_X + 0.15 + stripe * STRIPE_PITCH
    if stripe % 2 == 0:
        box("Metal1", sx - 0.17, SOURCE_BUS, sx + 0.17, M3_TOP)
    else:
        box("Metal1", sx - 0.135, M3_Y, sx + 0.135, M3_TOP)
        for dy in [1.25 + 2.5 * k for k in range(int(FINGER_LENGTH / 2.5))]:
            box("Via1", sx - 0.095, M3_Y + dy - 0.095, sx + 0.095, M3_Y + dy + 0.095)
        box("Via1", sx - 0.095, M3_TOP + 0.295, sx + 0.095, M3_TOP + 0.485)
        box("Metal2", sx - 0.2, M3_Y + 1.05, sx + 0.2, VBT_BUS)
hwire("Metal1", SOURCE_BUS, M3_X - 0.02, M3_X + 3.99, BRANCH_WIDTH)
for x in (M3_X + 1.03, M3_X + 2.79):
    via_array(x, SOURCE_BUS, 2, 1, "Metal1", "Metal4")

# vbt bus from the drains past R3's head to the right edge
hwire("Metal2", VBT_BUS, M3_X + 1.03, RIGHT - 0.3, BRANCH_WIDTH)
box("Metal2", VBT_HEAD_X - 0.25, VBT_BUS, VBT_HEAD_X + 0.25, HEAD_Y)

# Supplies
box("Metal4", LEFT, VCC_STRAP[0], RIGHT, VCC_STRAP[1])
box("Metal4", LEFT, VSS_STRAP[0], RIGHT, VSS_STRAP[1])

# Substrate ties under Q1 and beside M3
for x in (Q_X, M3_X - 1.6):
    place(ptap, x - 0.39, 1.5)
    via(x, 1.89, "Metal1", "Metal4")

# Ports
EDGE = 0.5
pin("Metal2", "vbn", LEFT, VBN_Y - 0.2, LEFT + EDGE, VBN_Y + 0.2)
pin("Metal2", "vbt", RIGHT - EDGE, VBT_BUS - 0.3, RIGHT, VBT_BUS + 0.3)
pin("Metal4", "vcc", LEFT, VCC_STRAP[0], LEFT + EDGE, VCC_STRAP[1])
pin("Metal4", "vss", LEFT, VSS_STRAP[0], LEFT + EDGE, VSS_STRAP[1])

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
