# Clock buffer clk_buf, drawn from SG13_dev PCells with hand-placed wires
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUT, CUT_PITCH, new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "clk_buf.gds")

layout, top, canvas = new_cell("clk_buf")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# Via4 array between Metal4 and Metal5, on the same pitch as draw.py's arrays
def via4_array(x, y, columns, rows):
    width = CUT + (columns - 1) * CUT_PITCH
    height = CUT + (rows - 1) * CUT_PITCH
    box("Metal4", x - width / 2 - 0.05, y - height / 2 - 0.05, x + width / 2 + 0.05, y + height / 2 + 0.05)
    box("Metal5", x - width / 2 - 0.05, y - height / 2 - 0.05, x + width / 2 + 0.05, y + height / 2 + 0.05)
    for column in range(columns):
        for row in range(rows):
            cx = x - width / 2 + CUT / 2 + column * CUT_PITCH
            cy = y - height / 2 + CUT / 2 + row * CUT_PITCH
            box("Via4", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


# A row of TopVia1 cuts (0.42 um on a 0.84 um pitch) from Metal5 up to a TopMetal1 pad
def top_via(x, y, count):
    span = 0.42 + (count - 1) * 0.84
    box("Metal5", x - span / 2 - 0.1, y - 0.31, x + span / 2 + 0.1, y + 0.31)
    box("TopMetal1", x - span / 2 - 0.42, y - 0.82, x + span / 2 + 0.42, y + 0.82)
    for index in range(count):
        cx = x - span / 2 + 0.21 + index * 0.84
        box("TopVia1", cx - 0.21, y - 0.21, cx + 0.21, y + 0.21)


# The inp side sits above the centre line and the inn side below it, drawn in
# distances v from the centre line (y = side * v). Every npn13G2 is turned so
# that its collector faces the centre line.
def side_box(name, side, x1, v1, x2, v2):
    box(name, x1, side * v1, x2, side * v2)


def side_hwire(name, side, v, x1, x2, width=0.4):
    hwire(name, side * v, x1, x2, width)


def side_vwire(name, side, x, v1, v2, width=0.4):
    vwire(name, x, side * v1, side * v2, width)


def side_via(x, side, v, low, high):
    via(x, side * v, low, high)


def side_array(x, side, v, columns, rows, low, high):
    via_array(x, side * v, columns, rows, low, high)


# DTrans(x, y) with whole numbers is read as a rotation and a mirror flag,
# so the shift always goes in a DVector. A cell's own y becomes v = anchor - y.
def place(cell, x, anchor, side):
    if side > 0:
        trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x, anchor))
    else:
        trans = pya.DTrans(pya.DVector(x, -anchor))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def place_at(cell, x, y, rotation=pya.DTrans.R0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


# Schematic sizes. Calculate = "l" keeps the drawn length and derives R from it.
single = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
double = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 2})
tail_resistor = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "1u", "l": "1.28u", "b": 0})
first_tail = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "3u", "l": "1.93u", "b": 0})
common_load = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "3u", "l": "0.9u", "b": 0})
first_load = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "3u", "l": "2.04u", "b": 0})
second_load = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "4u", "l": "1.68u", "b": 0})
bias_resistor = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "0.5u", "l": "9.3u", "b": 0})
drop_resistor = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "1u", "l": "5.9u", "b": 0})
coupling_cap = layout.create_cell("cmim", "SG13_dev", {"w": "16.3u", "l": "16.3u"})
decoupling_cap = layout.create_cell("cmim", "SG13_dev", {"w": "18u", "l": "18u"})
pmos = layout.create_cell("pmos", "SG13_dev", {"w": "4u", "l": "0.13u", "ng": 2})
nmos = layout.create_cell("nmos", "SG13_dev", {"w": "6u", "l": "0.13u", "ng": 3})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "3.2u", "l": "1u"})

# Rows, as distances from the centre line
PAIR = 7.6
TAIL = 16.6
COLLECTOR = 1.335       # heavy collector arrays, from the emitter centre
BASE = 1.14
BASE_TRACK = PAIR + 2.3
TAIL_TRACK = TAIL - 2.3
VBN_TRACK = TAIL + 1.9
TAIL_INNER = TAIL + 4.94
TAIL_OUTER = TAIL + 6.78
RAIL = (22.8, 24.0)
STRAP = (20.5, 28.1)
LOAD_ANCHOR = 2.8

# Columns
LEFT, RIGHT = 0.0, 96.4
Q1_X = 24.0
Q4_X = 37.075            # Nx=2 origin, emitters at 37.075 and 38.925
Q4_MID = 38.0
Q5_X = 54.575
Q5_MID = 55.5
Q7_X = 70.5
QR_X = 8.0

SECOND_TAILS = [33.0, 38.0, 43.0]
FOLLOWER_TAILS = [48.0, 53.0, 58.0, 63.0]
DIVIDER_TAILS = [68.0, 73.0]
CKD_DROP = 72.3
CKD_TRACK = 1.05
VBN_SPINE = 1.0

# The common emitter strips stand beside the collector risers, not over them
S1E_X = 25.2
S2E_X = 39.05

# Metal4 supply columns (x ranges): vcc runs down from the top strap, vss up
# from the bottom strap, both over the full height so both sides see the same
VCC_COLUMNS = [(5.0, 6.2), (19.4, 20.8), (36.0, 40.0), (57.6, 60.0), (67.4, 68.8)]
VSS_COLUMNS = [(11.8, 14.6), (28.0, 30.0), (44.8, 46.8), (64.3, 66.3), (75.4, 77.6)]

# Current widths at ff_cold: 2 mA/um on Metal2 to Metal4
STAGE1_WIDTH = 1.4       # 2.7 mA
SECOND_WIDTH = 1.8       # 3.5 mA
SHARE_WIDTH = 1.0        # 1.8 mA of s2e on each side
TAIL_WIDTH = 1.2         # 2.4 mA

for side in (+1, -1):
    # Stage 1: Q1 (inp, s1n) and Q2 (inn, s1p) over their loads R11 and R12
    place(single, Q1_X, PAIR, side)
    place(first_load, Q1_X - 1.5, LOAD_ANCHOR, side)
    side_array(Q1_X, side, PAIR - COLLECTOR, 4, 2, "Metal1", "Metal2")
    side_box("Metal2", side, Q1_X - 0.9, LOAD_ANCHOR + 0.2, Q1_X + 0.5, PAIR - COLLECTOR)
    side_array(Q1_X, side, LOAD_ANCHOR + 0.28, 7, 1, "Metal1", "Metal2")

    # Input on its base, from the left edge
    side_vwire("Metal1", side, Q1_X - 0.5, PAIR + BASE, BASE_TRACK, 0.3)
    side_via(Q1_X - 0.5, side, BASE_TRACK, "Metal1", "Metal2")
    side_hwire("Metal2", side, BASE_TRACK, LEFT + 0.2, Q1_X - 0.5)

    # s1e: emitter down to the centre line, where it meets the other side and R1T
    side_array(Q1_X, side, PAIR, 4, 2, "Metal2", "Metal3")
    side_box("Metal3", side, S1E_X - STAGE1_WIDTH / 2, 0.0, S1E_X + STAGE1_WIDTH / 2, PAIR + 0.3)

    # Stage 1 collector to the stage 2 base, over on Metal3 between the devices
    jump_x = 30.9
    side_hwire("Metal2", side, PAIR - COLLECTOR, Q1_X, jump_x)
    side_via(jump_x, side, PAIR - COLLECTOR, "Metal2", "Metal3")
    side_vwire("Metal3", side, jump_x, PAIR - COLLECTOR, BASE_TRACK)
    side_via(jump_x, side, BASE_TRACK, "Metal2", "Metal3")
    side_hwire("Metal2", side, BASE_TRACK, jump_x, Q4_X - 0.5)

    # Stage 2: Q4 (s1n, s2p) and Q3 (s1p, s2n) over R22 and R21
    place(double, Q4_X, PAIR, side)
    place(second_load, Q4_MID - 2.0, LOAD_ANCHOR, side)
    side_array(Q4_MID, side, PAIR - COLLECTOR, 7, 2, "Metal1", "Metal2")
    side_box("Metal2", side, Q4_MID - 1.85, LOAD_ANCHOR + 0.2,
             Q4_MID - 1.85 + SECOND_WIDTH, PAIR - COLLECTOR)
    side_array(Q4_MID, side, LOAD_ANCHOR + 0.28, 9, 1, "Metal1", "Metal2")
    side_vwire("Metal1", side, Q4_X - 0.5, PAIR + BASE, BASE_TRACK, 0.3)
    side_via(Q4_X - 0.5, side, BASE_TRACK, "Metal1", "Metal2")

    # s2e: both emitters on one Metal3 strip through the centre line, out to the tails
    side_array(Q4_MID, side, PAIR, 6, 2, "Metal2", "Metal3")
    side_box("Metal3", side, S2E_X - SHARE_WIDTH / 2, 0.0, S2E_X + SHARE_WIDTH / 2, TAIL_TRACK)
    side_array(S2E_X, side, TAIL_TRACK, 3, 2, "Metal2", "Metal3")

    # s2p to the follower bases, over on Metal3 right of Q4
    jump_x = 44.0
    side_hwire("Metal2", side, PAIR - COLLECTOR, Q4_MID, jump_x)
    side_via(jump_x, side, PAIR - COLLECTOR, "Metal2", "Metal3")
    side_vwire("Metal3", side, jump_x, PAIR - COLLECTOR, BASE_TRACK)
    side_via(jump_x, side, BASE_TRACK, "Metal2", "Metal3")
    side_hwire("Metal2", side, BASE_TRACK, jump_x, Q7_X - 0.5)

    # Followers Q5 (efp) and Q7 (ckdp), collectors straight up to their vcc columns
    place(double, Q5_X, PAIR, side)
    side_array(Q5_MID, side, PAIR - COLLECTOR, 8, 2, "Metal1", "Metal4")
    side_box("Metal4", side, Q5_MID - 1.58, 4.2, VCC_COLUMNS[3][0] + 0.1, PAIR - COLLECTOR + 0.32)
    side_vwire("Metal1", side, Q5_X - 0.5, PAIR + BASE, BASE_TRACK, 0.3)
    side_via(Q5_X - 0.5, side, BASE_TRACK, "Metal1", "Metal2")

    place(single, Q7_X, PAIR, side)
    side_array(Q7_X, side, PAIR - COLLECTOR, 4, 2, "Metal1", "Metal4")
    side_box("Metal4", side, VCC_COLUMNS[4][1] - 0.1, 4.9, Q7_X + 0.87, PAIR - COLLECTOR + 0.32)
    side_vwire("Metal1", side, Q7_X - 0.5, PAIR + BASE, BASE_TRACK, 0.3)
    side_via(Q7_X - 0.5, side, BASE_TRACK, "Metal1", "Metal2")

    # efp: emitter up to the pull-down track on Metal3 and up to the coupling
    # cap's top plate on TopMetal1, sized for the 4 mA that charges the cap
    side_array(Q5_MID, side, PAIR, 6, 2, "Metal2", "Metal3")
    side_box("Metal3", side, Q5_MID - TAIL_WIDTH / 2, PAIR, Q5_MID + TAIL_WIDTH / 2, TAIL_TRACK)
    side_array(Q5_MID, side, TAIL_TRACK, 3, 2, "Metal2", "Metal3")
    side_array(Q5_MID, side, PAIR, 5, 2, "Metal3", "Metal4")
    via4_array(Q5_MID, side * PAIR, 5, 2)
    top_via(Q5_MID, side * PAIR, 3)
    box("TopMetal1", Q5_MID, side * (PAIR - 0.82), 80.0, side * (PAIR + 0.82))

    # ckdp: emitter up to its pull-down track, and out sideways and down to
    # the centre line clear of the collector stack
    side_array(Q7_X, side, PAIR, 3, 2, "Metal2", "Metal3")
    side_vwire("Metal3", side, Q7_X, PAIR, TAIL_TRACK, 0.6)
    side_array(Q7_X, side, TAIL_TRACK, 2, 2, "Metal2", "Metal3")
    side_hwire("Metal3", side, PAIR, Q7_X, CKD_DROP)
    side_vwire("Metal3", side, CKD_DROP, PAIR, CKD_TRACK)
    side_via(CKD_DROP, side, CKD_TRACK, "Metal2", "Metal3")

    # Pull-down units: npn13G2 on vbn over its own 400 ohm rppd, 0.6 mA each
    units = [(x, TAIL_TRACK) for x in SECOND_TAILS + FOLLOWER_TAILS + DIVIDER_TAILS]
    if side > 0:
        units.append((QR_X, TAIL_TRACK))
    for x, track in units:
        place(single, x, TAIL, side)
        place(tail_resistor, x - 0.5, TAIL + 6.5, side)
        side_box("Metal1", side, x + 0.2, track, x + 0.8, TAIL - 1.01)
        side_array(x + 0.5, side, track, 2, 1, "Metal1", "Metal2")
        side_vwire("Metal1", side, x - 0.5, TAIL + BASE, VBN_TRACK, 0.3)
        side_via(x - 0.5, side, VBN_TRACK, "Metal1", "Metal2")
        side_array(x, side, TAIL, 2, 1, "Metal2", "Metal3")
        side_vwire("Metal3", side, x, TAIL, TAIL_INNER)
        side_array(x, side, TAIL_INNER, 2, 1, "Metal1", "Metal3")
        side_array(x, side, TAIL_OUTER, 2, 1, "Metal1", "Metal3")

    # Pull-down collector tracks: s2e, efp, ckdp
    side_hwire("Metal2", side, TAIL_TRACK, SECOND_TAILS[0] + 0.5, SECOND_TAILS[-1] + 0.5, 0.6)
    side_hwire("Metal2", side, TAIL_TRACK, FOLLOWER_TAILS[0] + 0.5, FOLLOWER_TAILS[-1] + 0.5, 0.6)
    side_hwire("Metal2", side, TAIL_TRACK, DIVIDER_TAILS[0] + 0.5, DIVIDER_TAILS[-1] + 0.5, 0.6)
    side_hwire("Metal2", side, VBN_TRACK, VBN_SPINE, DIVIDER_TAILS[-1] - 0.5)

    # vss rail under the strap, fed from the vss columns
    side_box("Metal3", side, QR_X - 0.6, RAIL[0], VSS_COLUMNS[-1][1], RAIL[1])
    for x1, x2 in VSS_COLUMNS:
        middle = (x1 + x2) / 2
        side_array(middle, side, STRAP[0] - 0.7, 3, 2, "Metal3", "Metal4")
        side_box("Metal3", side, middle - 0.5, STRAP[0] - 1.0, middle + 0.5, RAIL[1])
        if side < 0:
            side_array(middle, side, sum(RAIL) / 2, 3, 1, "Metal3", "Metal4")

    # Ties at the right end of both bipolar rows
    for x, v in [(76.2, PAIR), (77.2, TAIL)]:
        place_at(ptap, x - 0.39, side * v - 0.39)
        via(x, side * v, "Metal1", "Metal4")

    # Coupling caps: efp and efn on the top plates, ckfp and ckfn on Metal5 below
    if side > 0:
        place_at(coupling_cap, 79.5, 3.1)
    else:
        place_at(coupling_cap, 79.5, -19.4)
    via4_array(95.1, side * 3.4, 5, 2)
    side_box("Metal4", side, 93.8, 2.5, RIGHT, 4.5)

    # RBP and RBN along the gap between the caps, meeting at vg on the centre line
    place_at(bias_resistor, 92.0, 1.4 if side > 0 else -1.9, pya.DTrans.R90)
    side_via(92.28, side, 1.65, "Metal1", "Metal4")
    side_vwire("Metal4", side, 92.28, 1.65, 3.0)
    via4_array(92.28, side * 3.0, 1, 1)

# vg between the bias resistors, up to the Metal5 line from the replica
vwire("Metal1", 82.42, -1.65, 1.65, 0.3)
via(82.42, 0.0, "Metal1", "Metal4")
via4_array(82.42, 0.0, 1, 1)

# R1T on the centre line: s1e on its left head, vss on its right
place_at(first_tail, 28.7, -1.5, pya.DTrans.R90)
box("Metal3", S1E_X, -STAGE1_WIDTH / 2, 26.6, STAGE1_WIDTH / 2)
via_array(26.49, 0.0, 1, 7, "Metal1", "Metal3")
via_array(28.98, 0.0, 1, 7, "Metal1", "Metal4")

# R1C on the centre line: vcc on its left head, s1top on its right, joined to
# the inner heads of R11 and R12 on Metal1 with Metal2 above for the 2.7 mA
place_at(common_load, 21.3, -1.5, pya.DTrans.R90)
via_array(20.12, 0.0, 1, 7, "Metal1", "Metal4")
box("Metal1", 21.43, -1.48, 22.3, 1.48)
box("Metal1", 21.43, -0.63, Q1_X + 1.48, 0.63)
box("Metal2", 21.6, -0.55, Q1_X + 1.3, 0.55)
via_array(21.87, 0.0, 1, 7, "Metal1", "Metal2")
via_array(Q1_X, 0.0, 7, 2, "Metal1", "Metal2")

# R11 and R12 stand 0.3 um apart, under the 0.31 um of pSD.b and EXTB.b, so
# their implant and block are joined across the centre line
box("pSD", Q1_X - 1.68, -0.16, Q1_X + 1.68, 0.16)
box("EXTBlock", Q1_X - 1.68, -0.16, Q1_X + 1.68, 0.16)

# R21 and R22 share one vcc head block across the centre line. Its cuts
# stand left of the s2e strip.
box("Metal1", Q4_MID - 1.98, -0.99, Q4_MID + 1.98, 0.99)
via_array(Q4_MID - 1.55, 0.0, 2, 3, "Metal1", "Metal4")
via_array(Q4_MID - 0.5, 0.0, 2, 3, "Metal1", "Metal4")

# ckdp and ckdn either side of the centre line, then down under CCN to their
# pins. Both drops are 6.35 um, so the two paths stay equal.
CKDP_PIN = -CKD_TRACK - 4.25
CKDN_PIN = CKDP_PIN - 2 * CKD_TRACK
hwire("Metal2", CKD_TRACK, CKD_DROP, 90.0)
via(90.0, CKD_TRACK, "Metal2", "Metal3")
vwire("Metal3", 90.0, CKD_TRACK, CKDP_PIN)
via(90.0, CKDP_PIN, "Metal2", "Metal3")
hwire("Metal2", CKDP_PIN, 90.0, RIGHT - 0.2)
hwire("Metal2", -CKD_TRACK, CKD_DROP, 91.0)
via(91.0, -CKD_TRACK, "Metal2", "Metal3")
vwire("Metal3", 91.0, -CKD_TRACK, CKDN_PIN)
via(91.0, CKDN_PIN, "Metal2", "Metal3")
hwire("Metal2", CKDN_PIN, 91.0, RIGHT - 0.2)

# Replica under CVG: QR is the last unit of the upper pull-down row, MP1 and
# MP2 sit side by side in one n-well, RD drops pd to vg, MR is the vg diode
MP_Y = 3.0
for x in (3.6, 5.6):
    place_at(pmos, x, MP_Y)
box("pSD", 3.42, MP_Y - 0.3, 7.1, MP_Y + 2.3)

# Gates joined by a poly bar below the channel, on pg
box("GatPoly", 3.85, MP_Y - 0.6, 6.67, MP_Y - 0.18)
for x in (4.005, 4.515, 6.005, 6.515):
    box("Cont", x - 0.08, MP_Y - 0.47, x + 0.08, MP_Y - 0.31)
box("Metal1", 3.85, MP_Y - 0.8, 7.45, MP_Y - 0.2)

# pg from QR's collector down to the gate bar
PG_X = 7.2
hwire("Metal2", TAIL_TRACK, PG_X, QR_X + 0.5)
via_array(PG_X, TAIL_TRACK, 1, 2, "Metal2", "Metal3")
vwire("Metal3", PG_X, MP_Y - 0.5, TAIL_TRACK)
via_array(PG_X, MP_Y - 0.5, 1, 2, "Metal1", "Metal3")

# Sources up to a Metal1 bar and the vcc column. Each drain stripe is widened
# to 0.27 um and hands its 0.6 mA to Metal2 through two Via1: MP1's goes down
# to the gate bar, MP2's (pd) over to RD.
for x in (3.67, 4.69, 5.67, 6.69):
    box("Metal1", x - 0.07, MP_Y + 1.9, x + 0.23, MP_Y + 2.3)
box("Metal1", 3.67, MP_Y + 2.25, 6.85, MP_Y + 2.85)
via_array(5.6, MP_Y + 2.55, 3, 1, "Metal1", "Metal4")
place_at(ntap, 3.67, MP_Y + 3.3)
via_array(5.27, MP_Y + 3.8, 3, 1, "Metal1", "Metal4")
box("NWell", 3.29, MP_Y - 0.31, 7.16, MP_Y + 4.6)
for drain in (4.26, 6.26):
    box("Metal1", drain - 0.135, MP_Y + 0.3, drain + 0.135, MP_Y + 1.7)
    for y in (MP_Y + 0.6, MP_Y + 1.4):
        box("Via1", drain - 0.095, y - 0.095, drain + 0.095, y + 0.095)
    box("Metal2", drain - 0.2, MP_Y + 0.4, drain + 0.2, MP_Y + 1.6)
box("Metal2", 4.06, MP_Y - 0.7, 4.46, MP_Y + 0.4)
via_array(4.26, MP_Y - 0.5, 1, 2, "Metal1", "Metal2")

RD_X, RD_Y = 9.0, -0.2
place_at(drop_resistor, RD_X, RD_Y)
hwire("Metal2", MP_Y + 1.0, 6.26, RD_X + 0.5)
vwire("Metal2", RD_X + 0.5, MP_Y + 1.0, RD_Y + 6.18)
via_array(RD_X + 0.5, RD_Y + 6.18, 2, 1, "Metal1", "Metal2")

MR_X, MR_Y = 11.2, -1.0
place_at(nmos, MR_X, MR_Y)
box("GatPoly", MR_X + 0.25, MR_Y + 2.18, MR_X + 1.58, MR_Y + 2.6)
for finger in range(3):
    cx = MR_X + 0.405 + finger * 0.51
    box("Cont", cx - 0.08, MR_Y + 2.31, cx + 0.08, MR_Y + 2.47)
box("Metal1", 10.0, MR_Y + 2.2, MR_X + 1.83, MR_Y + 2.8)
for stripe in range(4):
    sx = MR_X + 0.15 + stripe * 0.51
    if stripe % 2:
        box("Metal1", sx - 0.15, MR_Y + 1.9, sx + 0.15, MR_Y + 2.3)
    else:
        box("Metal1", sx - 0.15, MR_Y - 0.3, sx + 0.15, MR_Y + 0.1)
box("Metal1", MR_X, MR_Y - 0.9, MR_X + 1.83, MR_Y - 0.3)
via_array(MR_X + 0.9, MR_Y - 0.6, 2, 1, "Metal1", "Metal4")

# vg: RD's lower head to MR's gate bar on Metal1, then over on Metal2 and up
# to the Metal5 line that runs along the centre line to the bias resistors
box("Metal1", RD_X + 0.02, RD_Y - 0.73, 10.6, RD_Y - 0.13)
box("Metal1", 10.0, RD_Y - 0.73, 10.6, MR_Y + 2.8)
via(12.9, MR_Y + 2.4, "Metal1", "Metal2")
vwire("Metal2", 12.9, MR_Y + 2.4, 2.2)
hwire("Metal2", 2.2, 12.9, 21.3)
via(21.3, 2.2, "Metal2", "Metal4")
via4_array(21.3, 2.2, 1, 1)
box("Metal5", 21.1, -0.2, 21.5, 2.4)
box("Metal5", 21.1, -0.2, 82.62, 0.2)

# CVG over the replica, its top plate brought out to the vg line
place_at(decoupling_cap, 1.1, -9.0)
box("TopMetal1", 18.0, -0.82, 23.03, 0.82)
top_via(22.4, 0.0, 1)
via4_array(13.2, -8.0, 5, 2)

# Tie beside MR
place_at(ptap, 14.0, MR_Y + 0.2)
via(14.39, MR_Y + 0.59, "Metal1", "Metal4")

# vbn spine down the left edge
vwire("Metal3", VBN_SPINE, -VBN_TRACK, VBN_TRACK)
for v in (VBN_TRACK, -VBN_TRACK, 0.0):
    via(VBN_SPINE, v, "Metal2", "Metal3")
hwire("Metal2", 0.0, LEFT + 0.2, VBN_SPINE)

# Supplies: 7.6 um straps for the block's 15 mA, and the columns between them
box("Metal4", LEFT, STRAP[0], RIGHT, STRAP[1])
box("Metal4", LEFT, -STRAP[1], RIGHT, -STRAP[0])
for x1, x2 in VCC_COLUMNS:
    box("Metal4", x1, -STRAP[0] + 0.3, x2, STRAP[0])
for x1, x2 in VSS_COLUMNS:
    box("Metal4", x1, -STRAP[0], x2, STRAP[0] - 0.3)

# Ports
EDGE = 0.5
pin("Metal2", "inp", LEFT, BASE_TRACK - 0.2, LEFT + EDGE, BASE_TRACK + 0.2)
pin("Metal2", "inn", LEFT, -BASE_TRACK - 0.2, LEFT + EDGE, -BASE_TRACK + 0.2)
pin("Metal2", "vbn", LEFT, -0.2, LEFT + EDGE, 0.2)
pin("Metal4", "ckfp", RIGHT - EDGE, 2.5, RIGHT, 4.5)
pin("Metal4", "ckfn", RIGHT - EDGE, -4.5, RIGHT, -2.5)
pin("Metal2", "ckdp", RIGHT - EDGE, CKDP_PIN - 0.2, RIGHT, CKDP_PIN + 0.2)
pin("Metal2", "ckdn", RIGHT - EDGE, CKDN_PIN - 0.2, RIGHT, CKDN_PIN + 0.2)
pin("Metal4", "vcc", LEFT, STRAP[0], LEFT + EDGE, STRAP[1])
pin("Metal4", "vss", LEFT, -STRAP[1], LEFT + EDGE, -STRAP[0])

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
