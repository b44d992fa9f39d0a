# Preamplifier preamp, drawn from SG13_dev PCells with hand-placed wires
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "preamp.gds")

layout, top, canvas = new_cell("preamp")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# The shift goes in a DVector, because DTrans(x, y) with whole numbers is a rotation and a mirror flag
def place(cell, x, y, rotation=pya.DTrans.R0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


def resistor(width, length):
    return layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": f"{width}u", "l": f"{length}u", "b": 0})


# Schematic sizes
single = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
double = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 2})
load = resistor(3, 0.655)
# R3 is 0.695 um long, since 0.693 puts its far head off the 5 nm grid
degeneration = resistor(10, 0.695)
pair_tail = resistor(2, 2.02)
follower_tail = resistor(1, 1.28)
upper_bias = resistor(1, 11.3)
lower_bias = resistor(1, 36.5)
shift_load = resistor(1, 7.47)
emitter_resistor = resistor(1, 6.69)
mute_resistor = resistor(1, 77.1)
bias_cap = layout.create_cell("cmim", "SG13_dev", {"w": "25u", "l": "25u"})
switch = layout.create_cell("nmos", "SG13_dev", {"w": "36u", "l": "0.13u", "ng": 8})
pull_up = layout.create_cell("pmos", "SG13_dev", {"w": "2u", "l": "0.13u", "ng": 1})
pull_down = layout.create_cell("nmos", "SG13_dev", {"w": "0.5u", "l": "0.13u", "ng": 1})
mute_sink = layout.create_cell("nmos", "SG13_dev", {"w": "4u", "l": "0.13u", "ng": 2})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})

# npn13G2 pins, relative to the first emitter's centre
COLLECTOR_Y, BASE_Y = 1.13, -1.14
DOUBLE_COLLECTOR_Y, DOUBLE_MID = 1.24, 0.925
BASE_X = 0.5

# Rows
PAIR_Y = 0.0
CASCODE_Y = 9.0
LOAD_Y = 13.8
TAIL_Y = -15.0
TAIL_RESISTOR_Y = -20.7
VCC_STRAP = (16.5, 20.5)
VSS_STRAP = (-25.5, -21.5)

# Input pair: four devices a side, interleaved A B B A A B B A (A on inp, B on inn)
PITCH = 5.5
PAIR_X = [PITCH * k for k in range(8)]
PAIR_SIDE = "ABBAABBA"
CENTRE = (PAIR_X[0] + PAIR_X[-1]) / 2
Q18_X, Q19_X = CENTRE - PITCH / 2, CENTRE + PITCH / 2
Q10_X, Q9_X = Q18_X - PITCH - 1.85, Q19_X + PITCH

# Tracks of the pair
KA_Y, KB_Y = 2.4, 3.8
INP_Y, INN_Y = -2.0, -4.0
EA_Y, EB_Y = -4.5, -6.0
CASCODE_TRACK = 6.2
TAIL_TRACK = -12.6
VBN_Y = -17.6

# Edges
LEFT, RIGHT = -54.0, 46.0
BOTTOM, TOP = -37.0, VCC_STRAP[1]

# Current widths at ff_cold: 1.8 mA in each half of the pair, 1.7 mA in each follower
HALF_WIDTH = 1.0
FOLLOWER_WIDTH = 1.1


def base(x, y, track):
    vwire("Metal1", x, y + BASE_Y, track, 0.3)
    via(x, track, "Metal1", "Metal2")


# Input pair
for x, side in zip(PAIR_X, PAIR_SIDE):
    place(single, x, PAIR_Y)
    if side == "A":
        via_array(x, PAIR_Y + COLLECTOR_Y, 4, 1, "Metal1", "Metal2")
        box("Metal2", x - 0.4, PAIR_Y + 1.0, x + 0.4, KA_Y)
        base(x - BASE_X, PAIR_Y, INP_Y)
        via_array(x, PAIR_Y, 2, 2, "Metal2", "Metal3")
        box("Metal3", x - 0.4, EA_Y, x + 0.4, PAIR_Y)
    else:
        via_array(x, PAIR_Y + COLLECTOR_Y, 4, 1, "Metal1", "Metal3")
        box("Metal3", x - 0.4, PAIR_Y + 1.0, x + 0.4, KB_Y)
        base(x - BASE_X, PAIR_Y, INN_Y)
        via_array(x, PAIR_Y, 2, 2, "Metal2", "Metal4")
        box("Metal4", x - 0.4, EB_Y, x + 0.4, PAIR_Y)

# ka on Metal2, kb on Metal3 across it; ea on Metal3, eb on Metal4 across it
hwire("Metal2", KA_Y, PAIR_X[0], PAIR_X[-1], HALF_WIDTH)
hwire("Metal3", KB_Y, PAIR_X[1], PAIR_X[-2], HALF_WIDTH)
hwire("Metal3", EA_Y, -1.0, PAIR_X[-1], HALF_WIDTH)
hwire("Metal4", EB_Y, PAIR_X[1], 39.5, HALF_WIDTH)

# Cascodes over the middle of the pair: Q18 (cn, ka), Q19 (cp, kb)
for x in (Q18_X, Q19_X):
    place(single, x, CASCODE_Y)
    via_array(x, CASCODE_Y + COLLECTOR_Y, 5, 1, "Metal1", "Metal2")
    box("Metal2", x - 0.5, CASCODE_Y + 1.0, x + 0.5, LOAD_Y - 0.28)
box("Metal2", Q18_X - 0.5, KA_Y, Q18_X + 0.5, CASCODE_Y - 0.5)
via_array(Q19_X, CASCODE_Y, 3, 2, "Metal2", "Metal3")
box("Metal3", Q19_X - 0.5, KB_Y, Q19_X + 0.5, CASCODE_Y)

# Cascode bases on one Metal1 bar, out to the bias on a Metal3 line
box("Metal1", Q18_X - 0.975, CASCODE_Y - 1.26, Q19_X + 0.975, CASCODE_Y - 1.02)
via(CENTRE, CASCODE_Y + BASE_Y, "Metal1", "Metal3")
vwire("Metal3", CENTRE, CASCODE_Y + BASE_Y, CASCODE_TRACK)

# Loads R1 (cn) and R2 (cp), vcc heads into the strap
for x in (Q18_X, Q19_X):
    place(load, x - 1.5, LOAD_Y)
    via_array(x, LOAD_Y - 0.28, 5, 1, "Metal1", "Metal2")
    via_array(x, LOAD_Y + 0.935, 5, 1, "Metal1", "Metal4")
    box("Metal4", x - 1.0, LOAD_Y + 0.8, x + 1.0, VCC_STRAP[0])

# Followers Q10 (cn, outn) and Q9 (cp, outp), collectors into the vcc strap
for x in (Q10_X, Q9_X):
    place(double, x, CASCODE_Y)
    via_array(x + DOUBLE_MID, CASCODE_Y + DOUBLE_COLLECTOR_Y, 8, 1, "Metal1", "Metal4")
    box("Metal4", x + DOUBLE_MID - 1.6, CASCODE_Y + 1.1, x + DOUBLE_MID + 1.6, VCC_STRAP[0])
    via_array(x + DOUBLE_MID, CASCODE_Y, 6, 2, "Metal2", "Metal4")

# Follower bases from the cascode collectors, on Metal2 over the cascodes' tops
CN_JOG, CP_JOG, BASE_TOP = 13.0, 25.5, 12.3
box("Metal1", Q10_X + 2.825, CASCODE_Y - 1.26, CN_JOG + 0.2, CASCODE_Y - 1.02)
box("Metal1", CP_JOG - 0.2, CASCODE_Y - 1.26, Q9_X - 0.975, CASCODE_Y - 1.02)
for jog, collector in ((CN_JOG, Q18_X), (CP_JOG, Q19_X)):
    via(jog, CASCODE_Y + BASE_Y, "Metal1", "Metal2")
    vwire("Metal2", jog, CASCODE_Y + BASE_Y, BASE_TOP)
    hwire("Metal2", BASE_TOP, jog, collector)

# outn and outp on Metal4 out to the sides and down to their tail tracks
OUTN_X, OUTP_X = -3.0, 44.0
hwire("Metal4", CASCODE_Y, OUTN_X, Q10_X + DOUBLE_MID, FOLLOWER_WIDTH)
hwire("Metal4", CASCODE_Y, Q9_X + DOUBLE_MID, OUTP_X, FOLLOWER_WIDTH)
for x in (OUTN_X, OUTP_X):
    vwire("Metal4", x, CASCODE_Y, TAIL_TRACK, FOLLOWER_WIDTH)
    via_array(x, TAIL_TRACK, 3, 2, "Metal2", "Metal4")

# Degeneration R3 between ea and eb, tails R4 (ea) and R5 (eb) to vss
R3_Y, R4_X, R5_X = -10.0, -1.0, 39.5
place(degeneration, CENTRE - 5.0, R3_Y)
via_array(CENTRE - 3.25, R3_Y + 0.695 + 0.28, 5, 1, "Metal1", "Metal3")
box("Metal3", CENTRE - 3.75, R3_Y + 0.975, CENTRE - 2.75, EA_Y)
via_array(CENTRE + 3.25, R3_Y - 0.28, 5, 1, "Metal1", "Metal4")
box("Metal4", CENTRE + 2.75, R3_Y - 0.28, CENTRE + 3.75, EB_Y)
for x, top_metal, track in ((R4_X, "Metal3", EA_Y), (R5_X, "Metal4", EB_Y)):
    place(pair_tail, x - 1.0, R3_Y)
    via_array(x, R3_Y + 2.02 + 0.28, 5, 1, "Metal1", top_metal)
    box(top_metal, x - 0.5, R3_Y + 2.3, x + 0.5, track)
    via_array(x, R3_Y - 0.28, 5, 1, "Metal1", "Metal4")
    box("Metal4", x - 0.5, VSS_STRAP[1], x + 0.5, R3_Y - 0.28)

# Follower tails: three units a side on vbn, each over its own rppd
TAILS_N = [2.75, 8.25, 13.75]
TAILS_P = [24.75, 30.25, 35.75]
for x in TAILS_N + TAILS_P:
    place(single, x, TAIL_Y)
    via_array(x, TAIL_Y + COLLECTOR_Y, 4, 1, "Metal1", "Metal2")
    box("Metal2", x - 0.4, TAIL_Y + 1.0, x + 0.4, TAIL_TRACK)
    base(x - BASE_X, TAIL_Y, VBN_Y)
    place(follower_tail, x - 0.5, TAIL_RESISTOR_Y)
    via_array(x, TAIL_Y, 2, 2, "Metal2", "Metal3")
    head = TAIL_RESISTOR_Y + 1.28 + 0.28
    box("Metal3", x - 0.3, head, x + 0.3, TAIL_Y)
    via_array(x, head, 2, 1, "Metal1", "Metal3")
    via_array(x, TAIL_RESISTOR_Y - 0.28, 2, 1, "Metal1", "Metal4")
    box("Metal4", x - 0.35, VSS_STRAP[1], x + 0.35, TAIL_RESISTOR_Y - 0.28)
hwire("Metal2", TAIL_TRACK, OUTN_X, TAILS_N[-1], FOLLOWER_WIDTH)
hwire("Metal2", TAIL_TRACK, TAILS_P[0], OUTP_X, FOLLOWER_WIDTH)
hwire("Metal2", VBN_Y, LEFT + 0.2, TAILS_P[-1] - BASE_X)

# Substrate ties at both ends of the tail row, onto the tails' vss drops
for x, drop in ((-2.0, R4_X), (40.5, R5_X)):
    place(ptap, x - 0.39, TAIL_Y - 0.39)
    via(x, TAIL_Y, "Metal1", "Metal4")
    hwire("Metal4", TAIL_Y, x, drop)

# Mute switch XM1 across the inputs, in an isolated p-well on ctap with XM3.
# Its stripes keep the PCell's 0.16 um and widen only under their cuts, since
# they carry no bias current and inp and inn alternate along them.
XM1_X, XM1_Y = -13.0, -5.0
STRIPE = 0.51
place(switch, XM1_X, XM1_Y)
for stripe in range(9):
    sx = XM1_X + 0.15 + stripe * STRIPE
    cut_y = INP_Y if stripe % 2 == 0 else INN_Y
    box("Metal1", sx - 0.15, cut_y - 0.17, sx + 0.15, cut_y + 0.17)
    box("Via1", sx - 0.095, cut_y - 0.095, sx + 0.095, cut_y + 0.095)
box("GatPoly", XM1_X + 0.25, XM1_Y + 4.68, XM1_X + 4.13, XM1_Y + 5.1)
for finger in range(8):
    cx = XM1_X + 0.405 + finger * STRIPE
    box("Cont", cx - 0.08, XM1_Y + 4.81, cx + 0.08, XM1_Y + 4.97)
GATE_Y = XM1_Y + 4.89
box("Metal1", XM1_X + 0.25, XM1_Y + 4.76, XM1_X + 4.13, XM1_Y + 5.02)

# Inputs from the left edge, 3.6 um apart up to the switch, then across it to the pair.
# At 0.4 um apart all the way the two coupled 16.7 fF.
INP_EDGE_Y, INN_EDGE_Y, INPUT_JOG = -1.0, -4.6, XM1_X - 0.6
hwire("Metal2", INP_EDGE_Y, LEFT + 0.2, INPUT_JOG)
hwire("Metal2", INN_EDGE_Y, LEFT + 0.2, INPUT_JOG)
vwire("Metal2", INPUT_JOG, INP_EDGE_Y, INP_Y)
vwire("Metal2", INPUT_JOG, INN_EDGE_Y, INN_Y)
hwire("Metal2", INP_Y, INPUT_JOG, PAIR_X[-1] - BASE_X)
hwire("Metal2", INN_Y, INPUT_JOG, PAIR_X[-2] - BASE_X)

# Isolated p-well of XM1 and XM3, its n-well ring on vcc
ISO = (-14.3, -6.3, -7.9, 4.3)
iso = layout.create_cell("isolbox", "SG13_dev", {"l": f"{ISO[2] - ISO[0] + 2.1:.2f}u",
                                                 "w": f"{ISO[3] - ISO[1] + 2.1:.2f}u", "cont_ring": "O"})
place(iso, ISO[0], ISO[1])
RING_X = ISO[0] - 0.525
via_array(RING_X, ISO[3] - 0.4, 1, 3, "Metal1", "Metal4")
vwire("Metal4", RING_X, ISO[3] - 0.4, VCC_STRAP[0], 0.6)

# XM3 pulls the gate to ctap; the well's tie beside it is the ctap port's landing
XM3_X, XM3_Y = -12.0, 1.6
place(pull_down, XM3_X, XM3_Y)
box("Metal1", XM3_X, GATE_Y, XM3_X + 0.3, XM3_Y + 0.5)
box("GatPoly", XM3_X + 0.34, XM3_Y + 0.68, XM3_X + 0.47, XM3_Y + 1.0)
box("GatPoly", XM3_X + 0.255, XM3_Y + 1.0, XM3_X + 0.555, XM3_Y + 1.3)
box("Cont", XM3_X + 0.325, XM3_Y + 1.07, XM3_X + 0.485, XM3_Y + 1.23)
SHIFT_PAD = (XM3_X + 0.405, XM3_Y + 1.15)
via(*SHIFT_PAD, "Metal1", "Metal2")
CTAP_X, CTAP_Y = -9.6, 2.0
place(ptap, CTAP_X - 0.39, CTAP_Y - 0.39)
box("Metal1", XM3_X + 0.58, XM3_Y + 0.1, CTAP_X, XM3_Y + 0.4)
via(CTAP_X, CTAP_Y, "Metal1", "Metal2")
CTAP_TRACK = 1.2
vwire("Metal2", CTAP_X, CTAP_TRACK, CTAP_Y)
hwire("Metal2", CTAP_TRACK, LEFT + 0.2, CTAP_X)

# XM2 pulls the gate to vcc, in its own n-well left of the ring
XM2_X, XM2_Y = -19.0, 1.6
place(pull_up, XM2_X, XM2_Y)
place(ntap, XM2_X - 1.5, XM2_Y)
box("NWell", XM2_X - 1.74, XM2_Y - 0.31, XM2_X + 1.12, XM2_Y + 2.31)
box("Metal1", XM2_X - 1.42, XM2_Y + 0.3, XM2_X + 0.23, XM2_Y + 0.7)
via(XM2_X - 1.0, XM2_Y + 0.5, "Metal1", "Metal4")
vwire("Metal4", XM2_X - 1.0, XM2_Y + 0.5, VCC_STRAP[0], 0.6)
DRAIN_X = XM2_X + 0.66
box("Metal1", DRAIN_X - 0.15, GATE_Y, DRAIN_X + 0.15, XM2_Y + 1.0)
via(DRAIN_X, GATE_Y, "Metal1", "Metal2")
via(XM1_X + 0.5, GATE_Y, "Metal1", "Metal2")
hwire("Metal2", GATE_Y, DRAIN_X, XM1_X + 0.5)
box("GatPoly", XM2_X + 0.34, XM2_Y + 2.18, XM2_X + 0.47, XM2_Y + 2.5)
box("GatPoly", XM2_X + 0.255, XM2_Y + 2.5, XM2_X + 0.555, XM2_Y + 2.8)
box("Cont", XM2_X + 0.325, XM2_Y + 2.57, XM2_X + 0.485, XM2_Y + 2.73)
via(XM2_X + 0.405, XM2_Y + 2.65, "Metal1", "Metal2")

# shift: XM2 and XM3 gates, Q17's collector and R12
Q17_X, Q17_Y = -12.0, 10.5
SHIFT_X = -9.0
hwire("Metal2", SHIFT_PAD[1], XM2_X + 0.405, SHIFT_X)
vwire("Metal2", XM2_X + 0.405, SHIFT_PAD[1], XM2_Y + 2.65)
place(single, Q17_X, Q17_Y)
via_array(Q17_X, Q17_Y + COLLECTOR_Y, 4, 1, "Metal1", "Metal2")
SHIFT_TOP = Q17_Y + 2.0
box("Metal2", Q17_X - 0.4, Q17_Y + COLLECTOR_Y, Q17_X + 0.4, SHIFT_TOP)
hwire("Metal2", SHIFT_TOP, Q17_X, SHIFT_X)
vwire("Metal2", SHIFT_X, SHIFT_PAD[1], SHIFT_TOP)
R12_X, R12_Y = -7.0, 8.0
place(shift_load, R12_X - 0.5, R12_Y)
via_array(R12_X, R12_Y - 0.28, 2, 1, "Metal1", "Metal2")
hwire("Metal2", R12_Y - 0.28, SHIFT_X, R12_X)
via_array(R12_X, R12_Y + 7.47 + 0.28, 2, 1, "Metal1", "Metal4")
vwire("Metal4", R12_X, R12_Y + 7.75, VCC_STRAP[0], 0.7)

# Q17's base on the cascode line, its emitter over to R13
base(Q17_X - BASE_X, Q17_Y, CASCODE_TRACK)
via(Q17_X - BASE_X, CASCODE_TRACK, "Metal2", "Metal3")
R13_X, R13_Y = -16.5, 8.0
place(emitter_resistor, R13_X - 0.5, R13_Y)
hwire("Metal2", Q17_Y, R13_X, Q17_X)
vwire("Metal2", R13_X, Q17_Y, R13_Y + 6.69 + 0.28)
via_array(R13_X, R13_Y + 6.69 + 0.28, 2, 1, "Metal1", "Metal2")

# ld from R13 down to a track under XM4 and down the left edge to R14
HEAD_Y = R13_Y - 0.28
via_array(R13_X, HEAD_Y, 2, 1, "Metal1", "Metal2")
XM4_X, XM4_Y = -46.0, 6.5
LD_Y = XM4_Y - 0.6
LD_EDGE = -49.38
vwire("Metal2", R13_X, LD_Y, HEAD_Y)
hwire("Metal2", LD_Y, LD_EDGE, R13_X)
via(LD_EDGE, LD_Y, "Metal2", "Metal3")

# XM4 sinks the mute driver's 0.63 mA, so each stripe takes its current on
# cuts spread along it into a Metal2 strap of its own: the drain strap runs
# down to ld, the source straps out to the tie, the right one over on Metal3
place(mute_sink, XM4_X, XM4_Y)
for stripe in range(3):
    sx = XM4_X + 0.15 + stripe * STRIPE
    box("Metal1", sx - 0.15, XM4_Y, sx + 0.15, XM4_Y + 2.0)
    cuts = (0.35, 1.0, 1.65) if stripe == 1 else (0.5, 1.5)
    for cut in cuts:
        box("Via1", sx - 0.095, XM4_Y + cut - 0.095, sx + 0.095, XM4_Y + cut + 0.095)
    if stripe == 1:
        box("Metal2", sx - 0.15, LD_Y, sx + 0.15, XM4_Y + 1.8)
    else:
        box("Metal2", sx - 0.15, XM4_Y + 0.35, sx + 0.15, XM4_Y + 1.65)
SOURCE_Y = XM4_Y + 1.0
TIE_X = XM4_X - 1.5
box("Metal2", TIE_X, SOURCE_Y - 0.15, XM4_X + 0.3, SOURCE_Y + 0.15)
via_array(XM4_X + 1.17, SOURCE_Y, 1, 1, "Metal2", "Metal3")
hwire("Metal3", SOURCE_Y, TIE_X, XM4_X + 1.17, 0.3)
place(ptap, TIE_X - 0.39, SOURCE_Y - 0.39)
via_array(TIE_X, SOURCE_Y, 1, 2, "Metal1", "Metal4")
vwire("Metal4", TIE_X, VSS_STRAP[1], SOURCE_Y)

# mute on the gate bar, out to the left edge
box("GatPoly", XM4_X + 0.25, XM4_Y + 2.18, XM4_X + 1.07, XM4_Y + 2.6)
for finger in range(2):
    cx = XM4_X + 0.405 + finger * STRIPE
    box("Cont", cx - 0.08, XM4_Y + 2.31, cx + 0.08, XM4_Y + 2.47)
box("Metal1", XM4_X + 0.25, XM4_Y + 2.26, XM4_X + 1.07, XM4_Y + 2.52)
MUTE_Y = XM4_Y + 2.39
box("Via1", XM4_X + 0.31, MUTE_Y - 0.095, XM4_X + 0.5, MUTE_Y + 0.095)
hwire("Metal2", MUTE_Y, LEFT + 0.2, XM4_X + 0.4)

# R14 along the bottom edge, ld at its left end and vss at its right
R14_X, R14_Y = 28.0, -35.5
place(mute_resistor, R14_X, R14_Y, pya.DTrans.R90)
via_array(R14_X + 0.28, R14_Y + 0.5, 1, 2, "Metal1", "Metal4")
vwire("Metal4", R14_X + 0.28, R14_Y + 0.5, VSS_STRAP[0], 0.4)
via_array(LD_EDGE, R14_Y + 0.5, 1, 2, "Metal1", "Metal3")
vwire("Metal3", LD_EDGE, R14_Y + 0.5, LD_Y)

# Cascode bias: R15 from vcc, R16 to vss, both heads of the cascode on the Metal3 line
R15_X, R15_Y = -23.5, 3.8
R16_X, R16_Y = -25.5, -21.0
place(upper_bias, R15_X - 0.5, R15_Y)
place(lower_bias, R16_X - 0.5, R16_Y)
via_array(R15_X, R15_Y - 0.28, 2, 1, "Metal1", "Metal3")
vwire("Metal3", R15_X, R15_Y - 0.28, CASCODE_TRACK)
via_array(R15_X, R15_Y + 11.3 + 0.28, 2, 1, "Metal1", "Metal4")
vwire("Metal4", R15_X, R15_Y + 11.58, VCC_STRAP[0], 0.7)
via_array(R16_X, R16_Y + 36.5 + 0.28, 2, 1, "Metal1", "Metal3")
vwire("Metal3", R16_X, R16_Y + 36.78, CASCODE_TRACK)
via_array(R16_X, R16_Y - 0.28, 2, 1, "Metal1", "Metal4")
vwire("Metal4", R16_X, VSS_STRAP[1], R16_Y - 0.28, 0.7)
LANDING_X = -28.8
hwire("Metal3", CASCODE_TRACK, LANDING_X, CENTRE)

# C5 under the bias: bottom plate onto the vss strap through Via4 on its right
# rim, top plate up on TopMetal1 to a landing on the cascode line
CAP_X, CAP_Y = -52.5, -33.0
place(bias_cap, CAP_X, CAP_Y)
for k in range(7):
    cy = VSS_STRAP[0] + 0.5 + k * 0.5
    box("Via4", CAP_X + 25.305, cy - 0.095, CAP_X + 25.495, cy + 0.095)
via(LANDING_X, CASCODE_TRACK, "Metal3", "Metal4")
box("Via4", LANDING_X - 0.095, CASCODE_TRACK - 0.095, LANDING_X + 0.095, CASCODE_TRACK + 0.095)
box("Metal5", LANDING_X - 0.35, CASCODE_TRACK - 0.35, LANDING_X + 0.35, CASCODE_TRACK + 0.35)
box("TopVia1", LANDING_X - 0.21, CASCODE_TRACK - 0.21, LANDING_X + 0.21, CASCODE_TRACK + 0.21)
box("TopMetal1", LANDING_X - 1.0, CAP_Y + 23.5, LANDING_X + 1.0, CASCODE_TRACK + 1.0)

# outn over to the right edge on Metal3, clear of the outp track below it
OUTN_RISE = 16.5
hwire("Metal2", TAIL_TRACK, TAILS_N[-1], OUTN_RISE, FOLLOWER_WIDTH)
via_array(OUTN_RISE, TAIL_TRACK, 2, 2, "Metal2", "Metal3")
OUTN_Y = -11.6
vwire("Metal3", OUTN_RISE, TAIL_TRACK, OUTN_Y)
hwire("Metal3", OUTN_Y, OUTN_RISE, RIGHT - 0.2)
hwire("Metal4", CASCODE_Y, OUTP_X, RIGHT - FOLLOWER_WIDTH / 2, FOLLOWER_WIDTH)

# Supplies
box("Metal4", LEFT, VCC_STRAP[0], RIGHT, VCC_STRAP[1])
box("Metal4", LEFT, VSS_STRAP[0], RIGHT, VSS_STRAP[1])

# Ports
EDGE = 0.5
pin("Metal2", "inp", LEFT, INP_EDGE_Y - 0.2, LEFT + EDGE, INP_EDGE_Y + 0.2)
pin("Metal2", "inn", LEFT, INN_EDGE_Y - 0.2, LEFT + EDGE, INN_EDGE_Y + 0.2)
pin("Metal2", "ctap", LEFT, CTAP_TRACK - 0.2, LEFT + EDGE, CTAP_TRACK + 0.2)
pin("Metal2", "mute", LEFT, MUTE_Y - 0.2, LEFT + EDGE, MUTE_Y + 0.2)
pin("Metal2", "vbn", LEFT, VBN_Y - 0.2, LEFT + EDGE, VBN_Y + 0.2)
pin("Metal4", "outp", RIGHT - EDGE, CASCODE_Y - 0.55, RIGHT, CASCODE_Y + 0.55)
pin("Metal3", "outn", RIGHT - EDGE, OUTN_Y - 0.2, RIGHT, OUTN_Y + 0.2)
pin("Metal4", "vcc", LEFT, VCC_STRAP[0], LEFT + EDGE, VCC_STRAP[1])
pin("Metal4", "vss", LEFT, VSS_STRAP[0], LEFT + EDGE, VSS_STRAP[1])


os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
