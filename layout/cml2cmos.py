# CML to CMOS converter cml2cmos, drawn from SG13_dev PCells with hand-placed wires
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "cml2cmos.gds")

layout, top, canvas = new_cell("cml2cmos")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# The shift always goes in a DVector: DTrans(x, y) with whole numbers is read
# as a rotation and a mirror flag
def place(cell, x, y, rotation=pya.DTrans.R0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


# Schematic sizes. Calculate = "l" keeps the drawn length and derives R from it.
def resistor(width, length):
    return layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": width, "l": length, "b": 0})


def transistor(kind, width, length, fingers=1):
    return layout.create_cell(kind, "SG13_dev", {"w": width, "l": length, "ng": fingers})


npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
tail_resistor = resistor("1u", "7.5u")
drop_resistor = resistor("1u", "12.5u")
input_resistor = resistor("0.5u", "19.2u")
upper_divider = resistor("0.5u", "27.02u")
lower_divider = resistor("0.5u", "65.86u")
error_tail = resistor("0.5u", "29u")
drop_sink = transistor("nmos", "4u", "0.5u")
clamp = transistor("pmos", "2u", "0.13u")
error_pair = transistor("nmos", "2u", "0.5u")
error_load = transistor("pmos", "8u", "0.5u")
amplifier_pair = transistor("nmos", "4u", "0.13u", 2)
amplifier_load = transistor("pmos", "4u", "0.13u", 2)
amplifier_tail = transistor("nmos", "6u", "0.5u")
first_n = transistor("nmos", "1u", "0.13u")
first_p = transistor("pmos", "2u", "0.13u")
second_n = transistor("nmos", "2u", "0.13u")
second_p = transistor("pmos", "4u", "0.13u")
capacitor = layout.create_cell("cmim", "SG13_dev", {"w": "18u", "l": "18u"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})

# Outline and supplies
LEFT, RIGHT, BOTTOM, TOP = 0.0, 68.2, 0.0, 39.2
VSS_STRAP = (BOTTOM, 5.2)
VDD_STRAP = (33.8, 35.8)
VCC_STRAP = (36.3, TOP)
VDD_STRAP_LEFT = 22.5

# Bipolar rows and Metal2 tracks of the input columns
FOLLOWER_Y, TAIL_Y = 35.4, 28.9
INP, CMIN, INN, VBN = 33.08, 32.18, 31.28, 26.6

# Long tracks: vdd to the clamp gates and vctl on Metal2, the s nodes on Metal3
VDD_TRACK, VCTL = 5.51, 10.4
SR, SN, SP = 11.72, 13.4, 15.6
OUT = 24.0

# npn13G2 pins, relative to the emitter centre
BASE_X, BASE_Y = 0.5, -1.14
STRIP_BOTTOM = 1.01


# Collector stacks start at the strip's lower edge, which keeps their Metal1
# clear of the emitter's
def collector(x, y, columns, high):
    via_array(x, y + STRIP_BOTTOM + 0.325, columns, 2, "Metal1", high)


def base(x, y, track):
    vwire("Metal1", x, y + BASE_Y, track, 0.3)
    via(x, track, "Metal1", "Metal2")


# Single-finger gate contact beyond the channel: a poly pad from the finger's
# end to the contact, Metal1 around it and a via stack up
def gate_pad(finger_left, finger_right, contact_x, y, finger_end, high="Metal2"):
    box("GatPoly", min(finger_left, contact_x - 0.15), min(y - 0.22, finger_end),
        max(finger_right, contact_x + 0.15), max(y + 0.22, finger_end))
    box("Cont", contact_x - 0.08, y - 0.08, contact_x + 0.08, y + 0.08)
    via(contact_x, y, "Metal1", high)


def cuts(x, ys):
    for y in ys:
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


# Input paths. P is drawn as N mirrored about x = 9.6, and the replica R is N
# moved right by one pitch. u is the distance from a column's centre, counted
# the N way.
COLUMNS = {"p": (6.6, -1), "n": (12.6, +1), "r": (18.6, +1)}
INPUT_TRACK = {"p": INP, "n": INN, "r": CMIN}
S_TRACK = {"p": SP, "n": SN, "r": SR}


def at(centre, side, u):
    return centre + side * u


def local_box(name, centre, side, u1, y1, u2, y2):
    box(name, at(centre, side, u1), y1, at(centre, side, u2), y2)


def local_place(cell, centre, side, u, width, y):
    place(cell, min(at(centre, side, u), at(centre, side, u + width)), y)


RS_BOTTOM, RT_BOTTOM = 12.0, 17.0
SINK_Y, CLAMP_Y, CLAMP_TAP_Y = 6.0, 6.0, 8.9
SINK_GATE_Y = SINK_Y + 4.4
CLAMP_GATE_Y = VDD_TRACK
VSS_DROP = 4.7

for name, (centre, side) in COLUMNS.items():
    x = centre
    place(npn, x, FOLLOWER_Y)
    place(npn, x, TAIL_Y)

    # Follower collector into the vcc strap, base down to its input track
    collector(x, FOLLOWER_Y, 2, "Metal4")
    base(at(x, side, -BASE_X), FOLLOWER_Y, INPUT_TRACK[name])

    # f on Metal3 from the follower emitter past the tail collector to the drop resistor
    f_x = at(x, side, -0.95)
    via_array(f_x, FOLLOWER_Y, 1, 2, "Metal2", "Metal3")
    collector(f_x, TAIL_Y, 1, "Metal3")
    vwire("Metal3", f_x, FOLLOWER_Y, RS_BOTTOM + 12.78)

    # Tail base on vbn, emitter on Metal3 to its rppd
    t_x = at(x, side, 0.95)
    base(at(x, side, -BASE_X), TAIL_Y, VBN)
    via_array(t_x, TAIL_Y, 1, 2, "Metal2", "Metal3")
    vwire("Metal3", t_x, TAIL_Y, RT_BOTTOM + 7.78)

    # RS and RT side by side under the tail, both heads level at the top and
    # 0.9 um apart for the SalBlock space
    local_place(drop_resistor, x, side, -1.45, 1.0, RS_BOTTOM)
    local_place(tail_resistor, x, side, 0.45, 1.0, RT_BOTTOM)
    via_array(f_x, RS_BOTTOM + 12.78, 2, 1, "Metal1", "Metal3")
    via_array(t_x, RT_BOTTOM + 7.78, 2, 1, "Metal1", "Metal3")

    # RT to vss on a Metal4 riser, which also takes the clamp's drain
    via_array(t_x, RT_BOTTOM - 0.28, 2, 1, "Metal1", "Metal4")
    vwire("Metal4", t_x, RT_BOTTOM - 0.28, VSS_STRAP[1] - 0.2)

    # Drop sink: drain at u = -0.97 up to RS, source at u = -1.85 down to vss.
    # Both stripes are widened outwards to 0.35 um for the 0.26 mA of the drop.
    local_place(drop_sink, x, side, -2.0, 1.18, SINK_Y)
    source_x = at(x, side, -1.85)
    local_box("Metal1", x, side, -1.05, SINK_Y, -0.7, SINK_Y + 4.0)
    local_box("Metal1", x, side, -2.12, SINK_Y, -1.77, SINK_Y + 4.0)
    local_box("Metal1", x, side, -1.05, SINK_Y + 3.9, -0.6, RS_BOTTOM - 0.2)
    box("Metal1", source_x - 0.15, VSS_DROP - 1.6, source_x + 0.15, SINK_Y + 0.3)
    via(source_x, VSS_DROP, "Metal1", "Metal4")
    place(ptap, source_x - 0.39, VSS_DROP - 1.8)
    gate_x = at(x, side, -1.66)
    finger = sorted([at(x, side, -1.66), at(x, side, -1.16)])
    gate_pad(finger[0], finger[1], gate_x, SINK_GATE_Y, SINK_Y + 4.18)

    # s from the sink's drain to its Metal3 track
    s_x = at(x, side, -0.95)
    via(s_x, RS_BOTTOM - 0.28, "Metal1", "Metal3")
    vwire("Metal3", s_x, RS_BOTTOM - 0.28, S_TRACK[name])

    # Clamp in its own n-well tied to s: source at u = 0.44, drain at u = 0.95
    # under the RT riser
    local_place(clamp, x, side, 0.29, 0.81, CLAMP_Y)
    local_place(ntap, x, side, 0.2, 1.0, CLAMP_TAP_Y)
    local_box("NWell", x, side, -0.04, CLAMP_Y - 0.31, 1.44, CLAMP_TAP_Y + 1.24)
    clamp_source = at(x, side, 0.44)
    box("Metal1", clamp_source - 0.08, CLAMP_Y + 1.9, clamp_source + 0.08, CLAMP_TAP_Y + 0.1)
    local_box("Metal1", x, side, -1.05, 8.35, 0.52, 8.95)
    via(t_x, CLAMP_Y + 1.0, "Metal1", "Metal4")
    finger = sorted([at(x, side, 0.63), at(x, side, 0.76)])
    gate_pad(finger[0], finger[1], at(x, side, 0.7), CLAMP_GATE_Y, CLAMP_Y - 0.18)

# Input tracks from the left edge, and vbn under the three tails
hwire("Metal2", INP, LEFT + 0.2, at(6.6, -1, -BASE_X))
hwire("Metal2", INN, LEFT + 0.2, at(12.6, 1, -BASE_X))
hwire("Metal2", CMIN, 3.2, at(18.6, 1, -BASE_X))
hwire("Metal2", VBN, LEFT + 0.2, at(18.6, 1, -BASE_X))

# RCP and RCN upright at the left edge, each head on its input track, and
# cmin from their lower heads up to the replica's track
RCP_X, RCN_X = 0.6, 2.0
place(input_resistor, RCP_X, INP - 19.48)
place(input_resistor, RCN_X, INN - 19.48)
via(RCP_X + 0.25, INP, "Metal1", "Metal2")
via(RCN_X + 0.25, INN, "Metal1", "Metal2")
CMIN_LOW = INN - 19.76
box("Metal1", RCP_X + 0.02, CMIN_LOW - 0.15, RCP_X + 0.48, INP - 19.61)
box("Metal1", RCP_X + 0.02, CMIN_LOW - 0.15, 3.4, CMIN_LOW + 0.15)
via(3.2, CMIN_LOW, "Metal1", "Metal3")
vwire("Metal3", 3.2, CMIN_LOW, CMIN)
via(3.2, CMIN, "Metal2", "Metal3")

# vctl along the sink gates, vdd along the clamp gates
hwire("Metal2", VCTL, at(6.6, -1, -1.66), 58.4)
hwire("Metal2", VDD_TRACK, at(6.6, -1, 0.7), 39.8)

# s tracks to the amplifier and the error amplifier
hwire("Metal3", SP, at(6.6, -1, -0.95), 26.1)
hwire("Metal3", SN, at(12.6, 1, -0.95), 28.1)
hwire("Metal3", SR, at(18.6, 1, -0.95), 62.59)

# Amplifier: MAP MAN over MAT, MAD MAO above them, same orientation
PAIR_X = (24.6, 26.6)
PAIR_Y, LOAD_Y = 26.0, 30.6
TAIL_X, TAIL_MOS_Y = 25.7, 18.6
for x0 in PAIR_X:
    place(amplifier_pair, x0, PAIR_Y)
    place(amplifier_load, x0, LOAD_Y)
    for stripe in (0, 2):
        sx = x0 + 0.15 + stripe * 0.51
        # as: two cuts on each source stripe, 0.2 um Metal2 down to the bus
        cuts(sx, (PAIR_Y + 0.5, PAIR_Y + 1.5))
        box("Metal2", sx - 0.1, PAIR_Y - 0.9, sx + 0.1, PAIR_Y + 1.7)
        # vdd: source stripes, widened to 0.2 um, up into the strap
        box("Metal1", sx - 0.1, LOAD_Y, sx + 0.1, 34.2)
        via(sx, 34.2, "Metal1", "Metal4")
    # ad and ao: 0.3 um Metal2 from the pair's drain to the load's drain
    dx = x0 + 0.66
    cuts(dx, (PAIR_Y + 0.5, PAIR_Y + 1.5, LOAD_Y + 0.5, LOAD_Y + 1.5))
    box("Metal2", dx - 0.15, PAIR_Y + 0.35, dx + 0.15, LOAD_Y + 1.65)
hwire("Metal2", PAIR_Y - 0.7, PAIR_X[0] + 0.15, PAIR_X[1] + 1.17)

# Pair gates: a poly bar above each device with its contact to the right
for x0, track_x in zip(PAIR_X, (26.1, 28.1)):
    bar_y = PAIR_Y + 2.39
    box("GatPoly", x0 + 0.25, PAIR_Y + 2.18, track_x + 0.2, PAIR_Y + 2.6)
    for finger in range(2):
        cx = x0 + 0.405 + finger * 0.51
        box("Cont", cx - 0.08, bar_y - 0.08, cx + 0.08, bar_y + 0.08)
    box("Cont", track_x - 0.08, bar_y - 0.08, track_x + 0.08, bar_y + 0.08)
    box("Metal1", x0 + 0.25, bar_y - 0.13, track_x, bar_y + 0.13)
    via(track_x, bar_y, "Metal1", "Metal3")
vwire("Metal3", 26.1, SP, PAIR_Y + 2.39)
vwire("Metal3", 28.1, SN, PAIR_Y + 2.39)

# Load gates: one poly bar under MAD and MAO, tied to ad where ad crosses it
load_bar = LOAD_Y - 0.45
box("GatPoly", PAIR_X[0] + 0.25, LOAD_Y - 0.62, PAIR_X[1] + 1.08, LOAD_Y - 0.18)
for x0 in PAIR_X:
    for finger in range(2):
        cx = x0 + 0.405 + finger * 0.51
        box("Cont", cx - 0.08, load_bar - 0.08, cx + 0.08, load_bar + 0.08)
box("Metal1", PAIR_X[0] + 0.25, load_bar - 0.13, PAIR_X[1] + 1.08, load_bar + 0.13)
box("Via1", PAIR_X[0] + 0.66 - 0.095, load_bar - 0.095, PAIR_X[0] + 0.66 + 0.095, load_bar + 0.095)

# MAT: drain up to the as bus, source down to vss on 0.4 um Metal1, gate on vctl
place(amplifier_tail, TAIL_X, TAIL_MOS_Y)
tail_drain = TAIL_X + 1.03
cuts(tail_drain, (TAIL_MOS_Y + 1.0, TAIL_MOS_Y + 3.0, TAIL_MOS_Y + 5.0))
box("Metal2", tail_drain - 0.15, TAIL_MOS_Y + 0.85, tail_drain + 0.15, PAIR_Y - 0.5)
box("Metal1", TAIL_X - 0.1, VSS_DROP - 1.6, TAIL_X + 0.3, TAIL_MOS_Y + 6.0)
via_array(TAIL_X + 0.1, VSS_DROP, 2, 1, "Metal1", "Metal4")
place(ptap, TAIL_X + 0.15 - 0.39, VSS_DROP - 1.8)
gate_pad(TAIL_X + 0.34, TAIL_X + 0.84, TAIL_X + 0.84, TAIL_MOS_Y - 0.4, TAIL_MOS_Y - 0.18)
vwire("Metal2", TAIL_X + 0.84, VCTL, TAIL_MOS_Y - 0.4)

# Inverters: each PMOS over its NMOS on one gate line
INVERTER_X = (29.8, 31.8)
for x0, n_cell, p_cell, n_height, p_height in [
    (INVERTER_X[0], first_n, first_p, 1.0, 2.0),
    (INVERTER_X[1], second_n, second_p, 2.0, 4.0),
]:
    place(n_cell, x0, PAIR_Y)
    place(p_cell, x0, LOAD_Y)
    box("GatPoly", x0 + 0.34, PAIR_Y + n_height, x0 + 0.47, LOAD_Y)
    gate_pad(x0 + 0.34, x0 + 0.47, x0 + 0.06, 29.3, 29.3)
    # sources to the straps, drains joined on Metal2
    box("Metal1", x0, VSS_DROP - 1.6, x0 + 0.3, PAIR_Y + n_height)
    via(x0 + 0.15, VSS_DROP, "Metal1", "Metal4")
    place(ptap, x0 + 0.15 - 0.39, VSS_DROP - 1.8)
    box("Metal1", x0 + 0.07, LOAD_Y + p_height - 0.1, x0 + 0.23, 34.2)
    via(x0 + 0.15, 34.2, "Metal1", "Metal4")
    dx = x0 + 0.66
    cuts(dx, (PAIR_Y + n_height / 2, LOAD_Y + 0.5, LOAD_Y + 1.5))
    box("Metal2", dx - 0.15, PAIR_Y + n_height / 2 - 0.15, dx + 0.15, LOAD_Y + 1.65)

# ao to the first inverter, ob to the second, out down to its Metal3 track
box("Metal2", PAIR_X[1] + 0.66, 29.1, INVERTER_X[0] + 0.06, 29.5)
box("Metal2", INVERTER_X[0] + 0.51, 29.1, INVERTER_X[1] + 0.06, 29.5)
out_x = INVERTER_X[1] + 0.66
via(out_x, PAIR_Y + 1.0, "Metal2", "Metal3")
vwire("Metal3", out_x, OUT, PAIR_Y + 1.0)
hwire("Metal3", OUT, out_x, RIGHT - 0.2)

# One n-well over the amplifier loads and inverter PMOS, tied to vdd at its right end
box("NWell", 24.1, LOAD_Y - 0.45, 34.45, LOAD_Y + 4.35)
place(ntap, 33.2, 33.2)
via(33.7, 33.7, "Metal1", "Metal4")

# Error amplifier at the right: MLD MLO over MEP MEN
ERROR_X = (62.0, 64.0)
ERROR_Y, ERROR_LOAD_Y = 21.4, 25.3
for x0 in ERROR_X:
    place(error_pair, x0, ERROR_Y)
    place(error_load, x0, ERROR_LOAD_Y)
    box("Metal1", x0 + 0.07, ERROR_LOAD_Y + 7.9, x0 + 0.23, 34.2)
    via(x0 + 0.15, 34.2, "Metal1", "Metal4")
    dx = x0 + 1.03
    cuts(dx, (ERROR_Y + 1.0, ERROR_LOAD_Y + 2.0, ERROR_LOAD_Y + 6.0))
    box("Metal2", dx - 0.15, ERROR_Y + 0.85, dx + 0.15, ERROR_LOAD_Y + 6.15)
    # es: the sources joined on Metal3
    via(x0 + 0.15, ERROR_Y + 1.0, "Metal1", "Metal3")
hwire("Metal3", ERROR_Y + 1.0, ERROR_X[0] + 0.15, ERROR_X[1] + 0.15)

# Load gates on one bar, tied to ed
error_bar = ERROR_LOAD_Y - 0.39
box("GatPoly", ERROR_X[0] + 0.25, ERROR_LOAD_Y - 0.6, ERROR_X[1] + 0.93, ERROR_LOAD_Y - 0.18)
for x0 in ERROR_X:
    box("Cont", x0 + 0.51, error_bar - 0.08, x0 + 0.67, error_bar + 0.08)
box("Metal1", ERROR_X[0] + 0.25, error_bar - 0.13, ERROR_X[1] + 0.93, error_bar + 0.13)
box("Via1", ERROR_X[0] + 1.03 - 0.095, error_bar - 0.095, ERROR_X[0] + 1.03 + 0.095, error_bar + 0.095)
box("NWell", ERROR_X[0] - 0.5, ERROR_LOAD_Y - 0.6, 67.3, ERROR_LOAD_Y + 8.31)
# The well is wide enough for the deck to derive nBuLay under it, so the tie's
# own nBuLay ends level with that and the two merge (NBL.b)
place(ntap, 66.0, ERROR_LOAD_Y + 6.07)
box("Metal1", 66.35, ERROR_LOAD_Y + 6.6, 66.65, 34.2)
via(66.5, 34.2, "Metal1", "Metal4")

# Pair gates below: sr on Metal3 from its track, vref on Metal2 from the divider
gate_y = ERROR_Y - 0.41
gate_pad(ERROR_X[0] + 0.34, ERROR_X[0] + 0.84, ERROR_X[0] + 0.59, gate_y, ERROR_Y - 0.18, "Metal3")
vwire("Metal3", ERROR_X[0] + 0.59, SR, gate_y)
gate_pad(ERROR_X[1] + 0.34, ERROR_X[1] + 0.84, ERROR_X[1] + 0.59, gate_y, ERROR_Y - 0.18)
VREF_X, VREF_Y = 67.75, 20.3
vwire("Metal2", ERROR_X[1] + 0.59, VREF_Y, gate_y)
hwire("Metal2", VREF_Y, ERROR_X[1] + 0.59, VREF_X)

# Resistor band under the vss strap: RRB, RRT and RET along the cell
RRB_Y, RRT_Y, RET_Y = 1.05, 2.65, 4.25
RRB_X, RRT_X, RET_X = 1.0, 40.1, 37.5


def lying(cell, x, y_centre):
    place(cell, x, y_centre + 0.25, pya.DTrans.R270)


lying(lower_divider, RRB_X, RRB_Y)
lying(upper_divider, RRT_X, RRT_Y)
lying(error_tail, RET_X, RET_Y)
via(RRB_X - 0.28, RRB_Y, "Metal1", "Metal4")
via(RET_X - 0.28, RET_Y, "Metal1", "Metal4")

# vref: both right heads, then up to MEN
rrb_right, rrt_right = RRB_X + 65.86 + 0.28, RRT_X + 27.02 + 0.28
box("Metal1", rrb_right - 0.15, RRB_Y - 0.2, rrt_right + 0.15, RRT_Y + 0.2)
via(rrt_right - 0.1, RRT_Y, "Metal1", "Metal2")
hwire("Metal2", RRT_Y, rrt_right - 0.1, VREF_X)
vwire("Metal2", VREF_X, RRT_Y, VREF_Y)

# es from RET's right head up to the pair's sources
es_x = 63.6
ret_right = RET_X + 29.0 + 0.28
via(ret_right, RET_Y, "Metal1", "Metal3")
hwire("Metal3", RET_Y, es_x, ret_right)
vwire("Metal3", es_x, RET_Y, ERROR_Y + 1.0)

# vdd down to RRT's left head and the clamp gate track: Metal4 from the strap,
# Metal3 below the vss strap's edge
VDD_RISER = 39.8
vwire("Metal4", VDD_RISER, 6.0, VDD_STRAP[0] + 0.2)
via(VDD_RISER, 6.0, "Metal3", "Metal4")
vwire("Metal3", VDD_RISER, RRT_Y, 6.0)
via(VDD_RISER, RRT_Y, "Metal1", "Metal3")
via(VDD_RISER, VDD_TRACK, "Metal2", "Metal3")

# CC over the resistor band. The bottom plate drops to the vss strap through
# Via4 in the plate's margin, and the top plate leaves upwards on a TopMetal1 tab.
CAP_X, CAP_Y = 41.5, 0.6
place(capacitor, CAP_X, CAP_Y)
for k in range(18):
    vx = CAP_X + 0.5 + k * 1.0
    box("Via4", vx - 0.095, 0.205, vx + 0.095, 0.395)
TAB_X, TAB_Y = 57.5, 22.4
box("TopMetal1", TAB_X - 1.0, CAP_Y + 17.4, TAB_X + 1.0, TAB_Y + 1.0)
box("Metal5", TAB_X - 0.7, 21.0, TAB_X + 0.7, 23.2)
box("TopVia1", TAB_X - 0.21, TAB_Y - 0.21, TAB_X + 0.21, TAB_Y + 0.21)
for dx in (-0.205, 0.205):
    box("Via4", TAB_X + dx - 0.095, TAB_Y - 0.095, TAB_X + dx + 0.095, TAB_Y + 0.095)

# vctl: the tab on Metal4 to MLO and MEN, and down to its Metal2 track
vctl_drain = ERROR_X[1] + 1.03
hwire("Metal4", TAB_Y, TAB_X - 0.5, vctl_drain, 0.6)
via(vctl_drain, TAB_Y, "Metal2", "Metal4")
via(58.4, TAB_Y, "Metal2", "Metal4")
vwire("Metal2", 58.4, VCTL, TAB_Y)

# Substrate ties: a column right of the bipolar rows, and one under MEP
TIE_X = 22.79
for y in (19.0, 26.0, 30.5, 36.0):
    place(ptap, TIE_X - 0.39, y - 0.39)
vwire("Metal1", TIE_X, VSS_DROP, 36.0, 0.3)
via(TIE_X, VSS_DROP, "Metal1", "Metal4")
place(ptap, 65.5, 5.6)
via(65.89, 5.99, "Metal1", "Metal4")
box("Metal4", 65.69, VSS_STRAP[1] - 0.2, 66.09, 6.19)

# Supplies
box("Metal4", LEFT, VSS_STRAP[0], RIGHT, VSS_STRAP[1])
box("Metal4", VDD_STRAP_LEFT, VDD_STRAP[0], RIGHT, VDD_STRAP[1])
box("Metal4", LEFT, VCC_STRAP[0], RIGHT, VCC_STRAP[1])

# Ports
EDGE = 0.5
pin("Metal2", "inp", LEFT, INP - 0.2, LEFT + EDGE, INP + 0.2)
pin("Metal2", "inn", LEFT, INN - 0.2, LEFT + EDGE, INN + 0.2)
pin("Metal2", "vbn", LEFT, VBN - 0.2, LEFT + EDGE, VBN + 0.2)
pin("Metal3", "out", RIGHT - EDGE, OUT - 0.2, RIGHT, OUT + 0.2)
pin("Metal4", "vcc", LEFT, VCC_STRAP[0], LEFT + EDGE, VCC_STRAP[1])
pin("Metal4", "vdd", RIGHT - EDGE, VDD_STRAP[0], RIGHT, VDD_STRAP[1])
pin("Metal4", "vss", LEFT, VSS_STRAP[0], LEFT + EDGE, VSS_STRAP[1])

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
