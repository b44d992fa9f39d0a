# Lane bias generator bias_gen, drawn from SG13_dev PCells with hand-placed wires
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "bias_gen.gds")

layout, top, canvas = new_cell("bias_gen")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# The shift always goes in a DVector: DTrans(x, y) with whole numbers is read
# as a rotation and a mirror flag
def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


# Schematic sizes. Calculate = "l" keeps the drawn length and derives R from it.
# The long 0.5 um resistors are straight segments in series, which the match merges.
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
pmos = layout.create_cell("pmos", "SG13_dev", {"w": "32u", "l": "2u", "ng": 1})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
decoupling = layout.create_cell("cmim", "SG13_dev", {"w": "40u", "l": "40u"})


def resistor(width, length):
    return layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": width, "l": length, "b": 0})


r1 = resistor("1u", "8u")
r6 = resistor("1u", "1.28u")
r7 = resistor("1u", "16u")
r9 = resistor("1u", "3.85u")

# R3 and R5 are 15 and 7 segments on the 5 nm grid, 0.005% and 0.008% long.
# R8 and R10 are one segment of R2's length each.
R2_SEGMENT, R3_SEGMENT, R4_SEGMENT, R5_SEGMENT = 38.5, 33.335, 31.0, 27.145
r2 = resistor("0.5u", f"{R2_SEGMENT}u")
r3 = resistor("0.5u", f"{R3_SEGMENT}u")
r4 = resistor("0.5u", f"{R4_SEGMENT}u")
r5 = resistor("0.5u", f"{R5_SEGMENT}u")

# npn13G2 pins, relative to the emitter centre, and the inner edges of the
# collector and base strips
COLLECTOR_Y, BASE_Y = 1.13, -1.14
COLLECTOR_EDGE, BASE_EDGE = 1.01, -1.02

# Grid
RIGHT, VSS_TOP = 96.0, 2.4
ROW_LOW, ROW_HIGH = 8.7, 15.2
TAIL_Y = 2.2
VBN = 6.6
PITCH = 6.0
XA, YA = 36.0, 21.5
X_VBE, X_OUT, X_Q10 = 6.5, 14.5, 47.5
X_CAP, Y_CAP = 55.0, 0.9

# PMOS row: Activ from Y_P to Y_P + 32, finger pitch 2.95 um
X_P, Y_P = 9.0, 46.6
FINGER = 2.95
TOP = Y_P + 35.2
VCC_STRAP = (Y_P + 32.4, TOP)
C1_CHANNEL, VBP_CHANNEL = 42.5, 43.3

# Segment pitch. Neighbouring segments share their pSD and EXTBlock, which
# leaves no gap for pSD.b or EXT.b to measure.
SEGMENT_PITCH = 0.84


def series(cell, length, x, y, count, step=SEGMENT_PITCH):
    """Segments from x in steps of step, joined head to head in turn; returns the free heads."""
    for k in range(count):
        place(cell, x + k * step, y)
    for k in range(count - 1):
        head_y = y + length + 0.13 if k % 2 == 0 else y - 0.43
        left = x + min(k * step, (k + 1) * step)
        box("Metal1", left + 0.02, head_y, left + abs(step) + 0.48, head_y + 0.3)
    last_x = x + (count - 1) * step + 0.25
    last_y = y + length + 0.28 if count % 2 else y - 0.28
    return (x + 0.25, y - 0.28), (last_x, last_y)


# Supplies
box("Metal4", 0, 0, RIGHT, VSS_TOP)
box("Metal4", 0, VCC_STRAP[0], RIGHT, VCC_STRAP[1])


# Q13 over R6, drawn as the lane's tail units are
def tail_unit(x, y):
    place(npn, x, y)
    place(r6, x - 0.5, TAIL_Y)
    tail_top = TAIL_Y + 1.56
    via_array(x, y, 2, 1, "Metal2", "Metal3")
    vwire("Metal3", x, y, tail_top)
    via_array(x, tail_top, 2, 1, "Metal1", "Metal3")
    via_array(x, TAIL_Y - 0.28, 2, 1, "Metal1", "Metal4")


# Output: Q13 over R6 with Q14 above it. R9 stands beside them between Q13's
# collector and Q14's base, and R7 beyond it.
tail_unit(X_OUT, ROW_LOW)
place(npn, X_OUT, ROW_HIGH)
R9_X, R9_Y = 18.5, 10.3
R_RISER = R9_X + 0.5
place(r9, R9_X, R9_Y)
r9_top = R9_Y + 3.85 + 0.28

# 0.6 mA from R9 into Q13: a 0.7 um Metal1 bar over the whole collector strip
box("Metal1", X_OUT - 0.925, ROW_LOW + COLLECTOR_EDGE, R9_X + 0.98, ROW_LOW + COLLECTOR_EDGE + 0.7)
box("Metal1", X_OUT + 0.9, ROW_HIGH + BASE_Y - 0.12, R9_X + 0.98, r9_top + 0.15)
via_array(R_RISER, r9_top, 2, 1, "Metal1", "Metal2")

# Q14 collector on a 1 um Metal4 column to the vcc strap
via_array(X_OUT, ROW_HIGH + 1.335, 4, 2, "Metal1", "Metal4")
box("Metal4", X_OUT - 0.5, ROW_HIGH + 1.0, X_OUT + 0.5, TOP)

# vbn: Q14 emitter, Q13 base, R7 and the track to the capacitor and the right edge
VBN_X = X_OUT + 2.5
R7_X = 20.4
place(r7, R7_X, TAIL_Y)
r7_top = TAIL_Y + 16.28
via_array(X_OUT, ROW_HIGH, 3, 1, "Metal2", "Metal3")
hwire("Metal3", ROW_HIGH, X_OUT, VBN_X, 0.6)
vwire("Metal3", VBN_X, VBN, r7_top, 0.6)
hwire("Metal3", r7_top, VBN_X, R7_X + 0.5, 0.6)
via_array(R7_X + 0.5, r7_top, 2, 1, "Metal1", "Metal3")
via_array(R7_X + 0.5, TAIL_Y - 0.28, 2, 1, "Metal1", "Metal4")
via_array(VBN_X, VBN, 3, 1, "Metal2", "Metal3")
box("Metal1", X_OUT - 0.65, VBN, X_OUT - 0.35, ROW_LOW + BASE_EDGE)
via(X_OUT - 0.5, VBN, "Metal1", "Metal2")
hwire("Metal2", VBN, X_OUT - 0.5, RIGHT - 0.3, 0.6)

# VBE/R core: Q11 with Q12 above it, Q11's collector straight into Q12's base,
# and R4 in two segments on the left
place(npn, X_VBE, ROW_LOW)
place(npn, X_VBE, ROW_HIGH)
box("Metal1", X_VBE - 0.2, ROW_LOW + COLLECTOR_Y, X_VBE + 0.2, ROW_HIGH + BASE_Y)
via(X_VBE, ROW_LOW, "Metal2", "Metal4")
box("Metal4", X_VBE - 0.2, 0, X_VBE + 0.2, ROW_LOW)

x_vss, x_head = series(r4, R4_SEGMENT, 1.0, TAIL_Y, 2)
via(*x_vss, "Metal1", "Metal4")
X_TRACK, X_RAIL = 4.5, X_VBE + 1.6
via(*x_head, "Metal1", "Metal2")
vwire("Metal2", x_head[0], x_head[1], X_TRACK)
hwire("Metal2", X_TRACK, x_head[0], X_RAIL)
vwire("Metal2", X_RAIL, X_TRACK, ROW_HIGH)
box("Metal2", X_VBE, ROW_HIGH - 0.2, X_RAIL, ROW_HIGH + 0.2)
box("Metal1", X_VBE + 0.35, X_TRACK, X_VBE + 0.65, ROW_LOW + BASE_EDGE)
via(X_VBE + 0.5, X_TRACK, "Metal1", "Metal2")

# y rises on Metal3 left of the pair, ng2 on Metal2 from Q12's collector
Y_RISER = X_VBE - 1.6
JOIN_Y = 12.0
via(X_VBE, JOIN_Y, "Metal1", "Metal3")
hwire("Metal3", JOIN_Y, Y_RISER, X_VBE)
via_array(X_VBE, ROW_HIGH + 1.335, 1, 2, "Metal1", "Metal2")

# PTAT core: Q2 to Q9 around Q1 on a square pitch, all upright
units = [(i, j) for j in (1, 0, -1) for i in (-1, 0, 1) if (i, j) != (0, 0)]
for i, j in [(0, 0)] + units:
    place(npn, XA + i * PITCH, YA + j * PITCH)

# Bases on one Metal1 line per row, collectors of the outer rows likewise.
# c2 and a run on Metal3 spines down both sides.
SPINE_C2, SPINE_A = PITCH + 1.7, PITCH + 2.7
for j in (1, 0, -1):
    y = YA + j * PITCH + BASE_Y
    hwire("Metal1", y, XA - SPINE_A, XA + SPINE_A, 0.24)
    for side in (-1, 1):
        via(XA + side * SPINE_A, y, "Metal1", "Metal3")
for j in (1, -1):
    y = YA + j * PITCH + COLLECTOR_Y
    hwire("Metal1", y, XA - SPINE_C2, XA + SPINE_C2, 0.24)
    for side in (-1, 1):
        via(XA + side * SPINE_C2, y, "Metal1", "Metal3")
for side in (-1, 1):
    y = YA + COLLECTOR_Y
    hwire("Metal1", y, XA + side * PITCH, XA + side * SPINE_C2, 0.24)
    via(XA + side * SPINE_C2, y, "Metal1", "Metal3")
C2_TRACK = 3.2
vwire("Metal3", XA - SPINE_C2, C2_TRACK, YA + PITCH + COLLECTOR_Y)
vwire("Metal3", XA + SPINE_C2, YA - PITCH + COLLECTOR_Y, YA + PITCH + COLLECTOR_Y)
vwire("Metal3", XA - SPINE_A, TAIL_Y - 0.28, YA + PITCH + BASE_Y)
vwire("Metal3", XA + SPINE_A, YA - PITCH + BASE_Y, YA + PITCH)

# Emitters: a pinwheel on Metal3. Each unit pairs with its clockwise neighbour and
# every pair's midpoint runs the same L to the centre, so all eight paths are 2 pitches.
for i, j in units:
    via(XA + i * PITCH, YA + j * PITCH, "Metal2", "Metal3")
half = PITCH / 2
for quarter in range(4):
    def turn(u, v, q=quarter):
        for _ in range(q):
            u, v = v, -u
        return XA + u, YA + v
    points = [turn(-PITCH, PITCH), turn(0, PITCH)]
    path = [turn(-half, PITCH), turn(-half, 0), turn(0, 0)]
    for (x1, y1), (x2, y2) in zip([points[0]] + path[:-1], [points[1]] + path[1:]):
        box("Metal3", min(x1, x2) - 0.2, min(y1, y2) - 0.2, max(x1, x2) + 0.2, max(y1, y2) + 0.2)

# e2 from the centre to R1 below the array on Metal4
place(r1, XA - 0.5, TAIL_Y)
r1_top = TAIL_Y + 8.28
via(XA, YA, "Metal3", "Metal4")
vwire("Metal4", XA, r1_top, YA)
via(XA, r1_top, "Metal1", "Metal4")
via_array(XA, TAIL_Y - 0.28, 2, 1, "Metal1", "Metal4")

# Q1: emitter to vss down the column right of the centre unit, collector c1 up
Q1_DROP = XA + 1.8
box("Metal2", XA - 0.2, YA - half - 0.2, XA + 0.2, YA)
hwire("Metal2", YA - half, XA, Q1_DROP)
vwire("Metal2", Q1_DROP, YA - PITCH - 3.0, YA - half)
via(Q1_DROP, YA - PITCH - 3.0, "Metal2", "Metal4")
box("Metal4", Q1_DROP - 0.2, 0, Q1_DROP + 0.2, YA - PITCH - 3.0)
box("Metal1", XA - 0.2, YA + COLLECTOR_EDGE, XA + 0.2, YA + 1.8)
via(XA, YA + 1.6, "Metal1", "Metal2")
C1_RISER = X_Q10 + 2.3
vwire("Metal2", XA, YA + 1.6, YA + half)
hwire("Metal2", YA + half, XA, C1_RISER)
vwire("Metal2", C1_RISER, YA + half, C1_CHANNEL)
via(C1_RISER, C1_CHANNEL, "Metal2", "Metal3")

# Q10: base from c1, emitter onto the right base spine, collector to R10 beside it
Q10_Y = YA + PITCH
place(npn, X_Q10, Q10_Y)
box("Metal1", X_Q10 - 0.65, YA + half, X_Q10 - 0.35, Q10_Y + BASE_EDGE)
via(X_Q10 - 0.5, YA + half, "Metal1", "Metal2")
via(X_Q10, Q10_Y, "Metal2", "Metal3")
hwire("Metal3", Q10_Y, XA + SPINE_A, X_Q10)
R10_X = 51.4
c10_y = Q10_Y + 1.335
place(r2, R10_X, TAIL_Y)
r10_low, r10_high = (R10_X + 0.25, TAIL_Y - 0.28), (R10_X + 0.25, TAIL_Y + R2_SEGMENT + 0.28)
via_array(X_Q10, c10_y, 1, 2, "Metal1", "Metal3")
hwire("Metal3", c10_y, X_Q10, r10_low[0])
vwire("Metal3", r10_low[0], r10_low[1], c10_y)
via(*r10_low, "Metal1", "Metal3")
via(*r10_high, "Metal1", "Metal4")
hwire("Metal4", r10_high[1], X_Q10, r10_high[0])
box("Metal4", X_Q10 - 0.2, r10_high[1] - 0.2, X_Q10 + 0.2, TOP)

# R2 (two segments) and R8 left of the array. R2 runs from vss to the left a
# spine, R8 from c2 at its foot to vbp at its head.
R_BLOCK = 22.3
a_vss, a_head = series(r2, R2_SEGMENT, R_BLOCK, TAIL_Y, 2)
via(*a_head, "Metal1", "Metal3")
hwire("Metal3", a_head[1], a_head[0], XA - SPINE_A)
via(*a_vss, "Metal1", "Metal4")
R8_X = R_BLOCK + 2 * SEGMENT_PITCH
place(r2, R8_X, TAIL_Y)
r8_low, r8_high = (R8_X + 0.25, TAIL_Y - 0.28), (R8_X + 0.25, TAIL_Y + R2_SEGMENT + 0.28)
via(*r8_low, "Metal1", "Metal2")
vwire("Metal2", r8_low[0], r8_low[1], C2_TRACK)
hwire("Metal2", C2_TRACK, r8_low[0], XA - SPINE_C2)
via(XA - SPINE_C2, C2_TRACK, "Metal2", "Metal3")
via(*r8_high, "Metal1", "Metal3")
vwire("Metal3", r8_high[0], r8_high[1], VBP_CHANNEL)

# Substrate ties, each on a Metal4 drop to the vss strap
for x, y in [(X_VBE - 2.5, 3.5), (X_OUT - 2.5, 3.5), (XA - 10.55, YA), (XA + 10.2, YA)]:
    place(ptap, x - 0.39, y - 0.39)
    via(x, y, "Metal1", "Metal4")
    box("Metal4", x - 0.2, 0, x + 0.2, y)

# Decoupling capacitor. Its bottom plate takes Via4 onto the vss strap, and the
# top plate leaves on TopMetal1 to a Metal5 landing beside it.
place(decoupling, X_CAP, Y_CAP)
for k in range(20):
    x = X_CAP + 1.0 + k * 2.0
    box("Via4", x - 0.095, Y_CAP - 0.495, x + 0.095, Y_CAP - 0.305)
LANDING = X_CAP - 2.0
box("TopMetal1", LANDING - 0.65, VBN - 1.0, X_CAP + 1.0, VBN + 1.0)
box("TopVia1", LANDING - 0.21, VBN - 0.21, LANDING + 0.21, VBN + 0.21)
box("Metal5", LANDING - 0.35, VBN - 0.35, LANDING + 0.35, VBN + 0.35)
box("Via4", LANDING - 0.095, VBN - 0.095, LANDING + 0.095, VBN + 0.095)
via(LANDING, VBN, "Metal2", "Metal4")

# PMOS row, from the left: M3 M4 M6 (14) M5 (6) M2 M1. Every finger has its
# source on the left and its drain on the right.
order = ["M3", "M4"] + ["M6"] * 14 + ["M5"] * 6 + ["M2", "M1"]
finger_x = [X_P + k * FINGER for k in range(len(order))]
for x in finger_x:
    place(pmos, x, Y_P)

# Sources up to the upper well tie
UPPER_TIE = Y_P + 32.9
LOWER_TIE = Y_P - 2.3
for x in finger_x:
    box("Metal1", x + 0.07, Y_P + 31.9, x + 0.23, UPPER_TIE + 0.5)

# Gates joined by a poly bar under the row, one bar for ng2 and one for vbp
GATE_BAR = Y_P - 0.5
for members in (range(0, 16), range(16, 24)):
    first, last = finger_x[members[0]], finger_x[members[-1]]
    box("GatPoly", first + 0.34, Y_P - 0.75, last + 2.34, Y_P - 0.18)
    for k in members:
        for offset in (0.84, 1.34, 1.84):
            cx = finger_x[k] + offset
            box("Cont", cx - 0.08, GATE_BAR - 0.08, cx + 0.08, GATE_BAR + 0.08)
    box("Metal1", first + 0.34, GATE_BAR - 0.2, last + 2.34, GATE_BAR + 0.2)

# Diodes M4 and M2: drain stripe down into the gate bar
for k in (1, 22):
    box("Metal1", finger_x[k] + 2.45, GATE_BAR, finger_x[k] + 2.61, Y_P + 0.5)

# One n-well with a tie above and below the row, no finger more than 17.3 um from one
well_left, well_right = X_P - 0.3, finger_x[-1] + 2.98
tie = layout.create_cell("ntap1", "SG13_dev", {"w": f"{well_right - well_left:.2f}u", "l": "1u"})
for y in (LOWER_TIE, UPPER_TIE):
    place(tie, well_left, y)
box("NWell", well_left - 0.24, LOWER_TIE - 0.24, well_right + 0.24, UPPER_TIE + 1.24)
for k in range(11):
    via(well_left + 3.0 + k * 6.2, UPPER_TIE + 0.5, "Metal1", "Metal4")
# The lower tie reaches the strap on three Metal4 columns, two of which go on
# down to Q14's collector and R10's head
for x in (X_OUT, X_Q10, 72.0):
    via(x, LOWER_TIE + 0.5, "Metal1", "Metal4")
    box("Metal4", x - 0.2, LOWER_TIE + 0.3, x + 0.2, TOP)

# r: drains of M5 and M6 on one Metal2 bus, down to Q13 and Q14
R_BUS = Y_P + 16.0
for k, name in enumerate(order):
    if name in ("M5", "M6"):
        via(finger_x[k] + 2.53, R_BUS, "Metal1", "Metal2")
hwire("Metal2", R_BUS, finger_x[2] + 2.53, finger_x[21] + 2.53)
vwire("Metal2", R_RISER, r9_top, R_BUS)

# ng2 from Q12 to the left end of its gate bar
box("Metal1", X_VBE - 0.2, GATE_BAR - 0.2, finger_x[0] + 0.34, GATE_BAR + 0.2)
via(X_VBE, GATE_BAR, "Metal1", "Metal2")
vwire("Metal2", X_VBE, ROW_HIGH + 1.335, GATE_BAR)

# R5 left of the row: M3's drain and y at its lower right head, vcc at the top
R5_Y = Y_P + 0.78
DRAIN_TAP = Y_P + 0.5
y_head, r5_vcc = series(r5, R5_SEGMENT, 0.9 + 6 * SEGMENT_PITCH, R5_Y, 7, -SEGMENT_PITCH)
via(*y_head, "Metal1", "Metal3")
via(finger_x[0] + 2.53, DRAIN_TAP, "Metal1", "Metal3")
hwire("Metal3", DRAIN_TAP, Y_RISER, finger_x[0] + 2.53)
vwire("Metal3", Y_RISER, JOIN_Y, DRAIN_TAP)
via(*r5_vcc, "Metal1", "Metal4")
box("Metal4", r5_vcc[0] - 0.2, r5_vcc[1], r5_vcc[0] + 0.2, TOP)

# vbp: from the gate bar down to the channel, then to R8 and to the right edge
VBP_RISER = finger_x[16] + 1.3
via(VBP_RISER, GATE_BAR, "Metal1", "Metal2")
vwire("Metal2", VBP_RISER, VBP_CHANNEL, GATE_BAR)
via(VBP_RISER, VBP_CHANNEL, "Metal2", "Metal3")
hwire("Metal3", VBP_CHANNEL, r8_high[0], RIGHT - 0.3)

# c1: channel to M1's drain and R3's first head
R3_X = 81.7
C1_UP = R3_X - 1.1
hwire("Metal3", C1_CHANNEL, C1_RISER, C1_UP)
via(C1_UP, C1_CHANNEL, "Metal2", "Metal3")
vwire("Metal2", C1_UP, C1_CHANNEL, DRAIN_TAP)
c1_head, r3_vcc = series(r3, R3_SEGMENT, R3_X, R5_Y, 15)
via(finger_x[23] + 2.53, DRAIN_TAP, "Metal1", "Metal2")
hwire("Metal2", DRAIN_TAP, finger_x[23] + 2.53, c1_head[0])
via(*c1_head, "Metal1", "Metal2")
via(*r3_vcc, "Metal1", "Metal4")

# Ports
EDGE = 0.5
pin("Metal2", "vbn", RIGHT - EDGE, VBN - 0.3, RIGHT, VBN + 0.3)
pin("Metal3", "vbp", RIGHT - EDGE, VBP_CHANNEL - 0.2, RIGHT, VBP_CHANNEL + 0.2)
pin("Metal4", "vcc", 0, VCC_STRAP[0], EDGE, VCC_STRAP[1])
pin("Metal4", "vss", 0, 0, EDGE, VSS_TOP)

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
