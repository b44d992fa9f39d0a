# Limiting stage la_stage, drawn from SG13_dev PCells with hand-placed wires
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "la_stage.gds")

layout, top, canvas = new_cell("la_stage")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# The shift always goes in a DVector: DTrans(x, y) with whole numbers is read
# as a rotation and a mirror flag
def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


# Schematic sizes. Calculate = "l" keeps the drawn length and derives R from it.
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
sink = layout.create_cell("nmos", "SG13_dev", {"w": "80u", "l": "2u", "ng": 8})
diode = layout.create_cell("nmos", "SG13_dev", {"w": "46u", "l": "2u", "ng": 4})
mirror = layout.create_cell("pmos", "SG13_dev", {"w": "40u", "l": "1u", "ng": 4})
capacitor = layout.create_cell("cmim", "SG13_dev", {"w": "10u", "l": "10u"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "13.82u", "l": "1u"})


def resistor(width, length):
    return layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": width, "l": length, "b": 0})


load = resistor("4u", "1.41u")
degeneration = resistor("4u", "1.15u")
tail = resistor("1u", "1.28u")
replica_tail = resistor("1u", "2.56u")
replica_drop = resistor("1u", "1.5u")
vbt_resistor = resistor("1u", "14u")

# npn13G2 pins, relative to the emitter centre
COLLECTOR_Y, BASE_Y = 1.13, -1.14
STRIP_BOTTOM = 1.01
PITCH = 5.5

# Outline
WIDTH, TOP = 101.5, 71.5
VCC_STRAP = (64.5, TOP)
SPINE = 2.2

# Tail sinks: three per half, stacked at the bottom corners. The bay between
# the halves, x 24.0 to 76.5 and y 0 to 40.0, holds no shape of this cell. It
# is kept for offset_dac's unit array, which meets ep and en on their Metal3
# risers along the bay's walls.
SINK_LEFT = 2.0
SINK_RIGHT = WIDTH - 2.0 - 19.34
SINK_ROWS = (3.0, 15.5, 28.0)
STRIPE = 2.38
EP_RISER, EN_RISER = 23.0, 78.0
RISER_WIDTH = 2.0
BAY = (24.0, 76.5)
VBT_CROSSING = 40.3
VSS_CROSSING = 40.4

# Pair row and its tracks
ROW_PAIR = 50.0
PAIR_X = [35.75 + k * PITCH for k in range(8)]
INP, INN = 48.2, 46.8
INN_LEFT, INN_JOG = 43.0, 33.0
EP_TRACK, EN_TRACK = 45.4, 43.0
EMITTER_TRACK_WIDTH = 2.0
CN, CP = 52.3, 55.6

# Followers over pull-downs at the right, the pair row's pitch carried on
COLUMNS = [74.25 + (k + 1) * PITCH for k in range(4)]
ROW_FOLLOWER = 59.0
TAIL_Y = 41.58
VBN_RIGHT = 48.0
CN_LINE, OUTN_LINE, OUTP_LINE = 53.6, 54.6, 57.0
CN_JOG, VBN_DROP = 77.2, 78.0
VBN = 57.5


def sink_unit(x, y, gate_side):
    """One 80/2 um sink: sources down to a Metal1 bus, drains on Metal2 up past
    the gate bar to a bus. The gate leaves at the left end for gate_side -1 and
    at the right end for +1."""
    place(sink, x, y)
    for stripe in range(9):
        sx = x + 0.15 + stripe * STRIPE
        if stripe % 2 == 0:
            box("Metal1", sx - 0.17, y - 0.8, sx + 0.17, y + 10.0)
        else:
            box("Metal1", sx - 0.135, y, sx + 0.135, y + 10.0)
            for dy in (2.5, 5.0, 7.5):
                box("Via1", sx - 0.095, y + dy - 0.095, sx + 0.095, y + dy + 0.095)
            box("Metal2", sx - 0.2, y + 2.3, sx + 0.2, y + 11.0)
    hwire("Metal1", y - 0.5, x - 1.7, x + 21.04, 0.6)

    # Gate bar over the finger ends
    gate_x = x - 0.5 if gate_side < 0 else x + 19.84
    low, high = (x - 0.7, x + 19.0) if gate_side < 0 else (x + 0.34, x + 20.04)
    box("GatPoly", low, y + 10.18, high, y + 10.6)
    box("Metal1", low, y + 10.26, high, y + 10.52)
    for finger in range(8):
        cx = x + 1.34 + finger * STRIPE
        box("Cont", cx - 0.08, y + 10.31, cx + 0.08, y + 10.47)
    via(gate_x, y + 10.39, "Metal1", "Metal3")

    # Substrate ties on the source bus at both ends
    for tie_x in (x - 1.78, x + 20.34):
        place(ptap, tie_x, y - 0.89)

    # Sources to vss, drains to the riser
    for dx in (4.9, 14.5):
        via_array(x + dx, y - 0.5, 2, 1, "Metal1", "Metal4")
    riser = EP_RISER if gate_side < 0 else EN_RISER
    hwire("Metal2", y + 11.0, min(riser, x + 2.53), max(riser, x + 16.81), 0.6)
    via_array(riser, y + 11.0, 2, 2, "Metal2", "Metal3")
    edge = 0.4 if gate_side < 0 else WIDTH - 0.4
    hwire("Metal4", y - 0.5, edge, x + (15.0 if gate_side < 0 else 4.4), 0.8)


for y in SINK_ROWS:
    sink_unit(SINK_LEFT, y, -1)
    sink_unit(SINK_RIGHT, y, +1)

# ep and en risers, open to the bay over their whole height
half = RISER_WIDTH / 2
box("Metal3", EP_RISER - half, 0.0, EP_RISER + half, EP_TRACK + EMITTER_TRACK_WIDTH / 2)
box("Metal3", EN_RISER - half, 0.0, EN_RISER + half, EN_TRACK + EMITTER_TRACK_WIDTH / 2)

# vbt: a Metal3 line up each outer edge through the gate vias, joined across
# over the bay on Metal2
for x in (SINK_LEFT - 0.5, SINK_RIGHT + 19.84):
    vwire("Metal3", x, SINK_ROWS[0] + 10.39, VBT_CROSSING)
    via(x, VBT_CROSSING, "Metal2", "Metal3")
hwire("Metal2", VBT_CROSSING, SINK_LEFT - 0.5, SINK_RIGHT + 19.84)
vwire("Metal3", SINK_LEFT - 0.5, VBT_CROSSING, 54.39)

# vss: bottom straps beside the bay, edge spines and a crossing over the bay
box("Metal4", 0.0, 0.0, BAY[0], 2.6)
box("Metal4", BAY[1], 0.0, WIDTH, 2.6)
box("Metal4", 0.0, 0.0, SPINE, 49.42)
box("Metal4", WIDTH - SPINE, 0.0, WIDTH, 52.0)
hwire("Metal4", VSS_CROSSING, 0.3, WIDTH - 0.3, 0.6)

# Pair QA = Q1-4 (inp onto cn, emitter ep) and QB = Q5-8 (inn onto cp, emitter en),
# A B B A A B B A so that a gradient along the row cancels
pair_kinds = ["A", "B", "B", "A", "A", "B", "B", "A"]
for kind, x in zip(pair_kinds, PAIR_X):
    place(npn, x, ROW_PAIR)
    track = CN if kind == "A" else CP
    box("Metal1", x - 0.81, ROW_PAIR + STRIP_BOTTOM, x + 0.81, track + 0.115)
    via_array(x, track, 4, 1, "Metal1", "Metal2")
    base_track = INP if kind == "A" else INN
    vwire("Metal1", x - 0.5, ROW_PAIR + BASE_Y, base_track, 0.3)
    via(x - 0.5, base_track, "Metal1", "Metal2")
    via_array(x, ROW_PAIR, 2, 2, "Metal2", "Metal3")
    if kind == "A":
        vwire("Metal3", x, EP_TRACK, ROW_PAIR, 0.8)
        via_array(x, EP_TRACK, 2, 2, "Metal3", "Metal4")
    else:
        vwire("Metal3", x, EN_TRACK, ROW_PAIR, 0.8)

hwire("Metal2", INP, 0.2, PAIR_X[7] - 0.5)
hwire("Metal2", INN, INN_JOG, PAIR_X[6] - 0.5)

# inn leaves the pair row 4 um below inp, which couples the inputs far less
# than a pair of tracks 0.4 um apart along the whole cell
vwire("Metal2", INN_JOG, INN_LEFT, INN)
hwire("Metal2", INN_LEFT, 0.2, INN_JOG)

# Emitter tracks: ep on Metal4 from its riser, en on Metal3 into its riser
hwire("Metal4", EP_TRACK, EP_RISER, PAIR_X[7], EMITTER_TRACK_WIDTH)
via_array(EP_RISER, EP_TRACK, 5, 2, "Metal3", "Metal4")
hwire("Metal3", EN_TRACK, PAIR_X[1], EN_RISER, EMITTER_TRACK_WIDTH)

# R3 between the emitter tracks at the centre: its upper head under en, the
# lower one up to ep on a Metal4 strap
R3_X = 53.0
R3_Y = 41.58
place(degeneration, R3_X, R3_Y)
via_array(R3_X + 2.0, R3_Y + 1.15 + 0.28, 9, 1, "Metal1", "Metal3")
via_array(R3_X + 2.0, R3_Y - 0.28, 9, 1, "Metal1", "Metal4")
box("Metal4", R3_X, R3_Y - 0.58, R3_X + 4.0, EP_TRACK + 1.0)

# Collector tracks 3.3 um apart, each 1.4 um only where two devices' current
# meets on its way to the load. At 0.5 um apart and 1.4 um wide all along,
# cn and cp coupled 6.2 fF.
R1_X, R2_X = 50.0, 56.0
for track, segments in [
        (CN, [(PAIR_X[0], R1_X + 2.0, 0.8), (R1_X + 2.0, PAIR_X[4], 1.4), (PAIR_X[4], PAIR_X[7], 0.8),
              (PAIR_X[7], CN_JOG, 0.4)]),
        (CP, [(PAIR_X[1], PAIR_X[2], 0.8), (PAIR_X[2], PAIR_X[5], 1.4), (PAIR_X[5], PAIR_X[6], 0.8),
              (PAIR_X[6], COLUMNS[3] - 0.5, 0.4)])]:
    for start, end, width in segments:
        hwire("Metal2", track, start, end, width)

# Loads over the pair's centre, R1 on cn and R2 on cp. Each head takes a Metal1
# tab so that two rows of cuts fit. cn drops on Metal3 across cp.
LOAD_Y = 57.68
LOW_HEAD, HIGH_HEAD = LOAD_Y - 0.62, LOAD_Y + 1.41 + 0.62
for x in (R1_X, R2_X):
    place(load, x, LOAD_Y)
    box("Metal1", x + 0.02, LOAD_Y - 0.94, x + 3.98, LOAD_Y - 0.13)
    box("Metal1", x + 0.02, LOAD_Y + 1.54, x + 3.98, LOAD_Y + 2.35)
    via_array(x + 2.0, HIGH_HEAD, 9, 2, "Metal1", "Metal4")
    box("Metal4", x + 0.3, HIGH_HEAD - 0.3, x + 3.7, VCC_STRAP[0] + 0.5)
via_array(R1_X + 2.0, LOW_HEAD, 9, 2, "Metal1", "Metal3")
box("Metal3", R1_X + 0.6, CN - 0.4, R1_X + 3.4, LOW_HEAD + 0.3)
via_array(R1_X + 2.0, CN, 7, 2, "Metal2", "Metal3")
via_array(R2_X + 2.0, LOW_HEAD, 9, 2, "Metal1", "Metal2")
box("Metal2", R2_X + 0.6, CP, R2_X + 3.4, LOW_HEAD + 0.3)

# cn up to its own line at the follower bases, 2 um under cp's
vwire("Metal2", CN_JOG, CN, CN_LINE)
hwire("Metal2", CN_LINE, CN_JOG, COLUMNS[1] - 0.5)

# Followers Q16 Q22 (cn, outn) and Q15 Q21 (cp, outp) over pull-downs Q19 Q20
# and Q17 Q18, each pull-down over its rppd tail
outputs = ["n", "n", "p", "p"]
for side, x in zip(outputs, COLUMNS):
    # Follower
    place(npn, x, ROW_FOLLOWER)
    via_array(x, ROW_FOLLOWER + COLLECTOR_Y, 3, 1, "Metal1", "Metal4")
    vwire("Metal4", x, ROW_FOLLOWER + COLLECTOR_Y, VCC_STRAP[0] + 0.5, 0.8)
    line = CN_LINE if side == "n" else CP
    vwire("Metal1", x - 0.5, ROW_FOLLOWER + BASE_Y, line, 0.3)
    via(x - 0.5, line, "Metal1", "Metal2")
    via_array(x, ROW_FOLLOWER, 2, 1, "Metal2", "Metal3")

    # Pull-down collector up to the follower's emitter
    place(npn, x, ROW_PAIR)
    box("Metal1", x - 0.4, ROW_PAIR + STRIP_BOTTOM, x + 0.4, ROW_PAIR + 2.25)
    via_array(x, ROW_PAIR + 2.0, 2, 1, "Metal1", "Metal3")
    vwire("Metal3", x, ROW_PAIR + 2.0, ROW_FOLLOWER, 0.5)
    via_array(x, OUTN_LINE if side == "n" else OUTP_LINE, 2, 1, "Metal3", "Metal4")

    # Pull-down base and emitter, tail to vss
    vwire("Metal1", x - 0.5, ROW_PAIR + BASE_Y, VBN_RIGHT, 0.3)
    via(x - 0.5, VBN_RIGHT, "Metal1", "Metal2")
    via_array(x, ROW_PAIR, 2, 1, "Metal2", "Metal3")
    place(tail, x - 0.5, TAIL_Y)
    vwire("Metal3", x, TAIL_Y + 1.28 + 0.28, ROW_PAIR, 0.5)
    via_array(x, TAIL_Y + 1.28 + 0.28, 2, 1, "Metal1", "Metal3")
    via_array(x, TAIL_Y - 0.28, 2, 1, "Metal1", "Metal4")
box("Metal4", EN_RISER + 1.0, 40.1, WIDTH, 41.8)

# Outputs on Metal4, between and above the Metal2 lines of cn and cp. On Metal2
# 0.4 um from cp's line, outn coupled 2.1 fF to cp.
hwire("Metal4", OUTN_LINE, COLUMNS[0], WIDTH - 0.2)
hwire("Metal4", OUTP_LINE, COLUMNS[2], WIDTH - 0.2)

# vbn: Metal4 from the left edge over the pair, down at the right to the pull-down bases
hwire("Metal4", VBN, 0.2, VBN_DROP)
via(VBN_DROP, VBN, "Metal3", "Metal4")
vwire("Metal3", VBN_DROP, VBN_RIGHT, VBN, 0.5)
via(VBN_DROP, VBN_RIGHT, "Metal2", "Metal3")
hwire("Metal2", VBN_RIGHT, VBN_DROP, COLUMNS[3] - 0.5)

# Replica: Q23 with R14 to vss and R15 up to the mirror's gate
Q23_X, Q23_Y = 25.5, 56.5
place(npn, Q23_X, Q23_Y)
vwire("Metal1", Q23_X - 0.5, Q23_Y + BASE_Y, 54.6, 0.3)
via(Q23_X - 0.5, 54.6, "Metal1", "Metal4")
vwire("Metal4", Q23_X - 0.5, 54.6, VBN)
via_array(Q23_X, Q23_Y, 2, 1, "Metal2", "Metal3")

R14_X, R14_Y = 28.5, 49.4
place(replica_tail, R14_X, R14_Y)
hwire("Metal3", Q23_Y, Q23_X, R14_X + 0.5, 0.4)
vwire("Metal3", R14_X + 0.5, R14_Y + 2.56 + 0.28, Q23_Y, 0.4)
via(R14_X + 0.5, R14_Y + 2.56 + 0.28, "Metal1", "Metal3")
via(R14_X + 0.5, R14_Y - 0.28, "Metal1", "Metal4")
hwire("Metal4", R14_Y - 0.28, 0.3, 31.8, 0.6)

R15_X, R15_Y = 25.0, 61.4
place(replica_drop, R15_X, R15_Y)
box("Metal1", Q23_X - 0.3, Q23_Y + STRIP_BOTTOM, Q23_X + 0.3, R15_Y - 0.13)
PG_X = 17.6
via(R15_X + 0.5, R15_Y + 1.5 + 0.28, "Metal1", "Metal2")
hwire("Metal2", R15_Y + 1.5 + 0.28, PG_X, R15_X + 0.5)
vwire("Metal2", PG_X, 58.61, R15_Y + 1.5 + 0.28)

# Substrate tie at the pair row's left end
place(ptap, 31.0, 49.0)
via(31.39, 49.39, "Metal1", "Metal4")

# PMOS mirror M7 (diode, pg) and M8 (rd) in one n-well under the vcc strap
M7_X, M8_X, MIRROR_Y = 3.0, 11.0, 59.0
MIRROR_PITCH = 1.38
for x in (M7_X, M8_X):
    place(mirror, x, MIRROR_Y)
    for stripe in range(5):
        sx = x + 0.15 + stripe * MIRROR_PITCH
        if stripe % 2 == 0:
            box("Metal1", sx - 0.17, MIRROR_Y, sx + 0.17, MIRROR_Y + 10.8)
        elif x == M7_X:
            box("Metal1", sx - 0.135, MIRROR_Y - 0.26, sx + 0.135, MIRROR_Y + 10.0)
        else:
            box("Metal1", sx - 0.135, MIRROR_Y, sx + 0.135, MIRROR_Y + 10.0)
            for dy in (1.5, 4.0, 6.5):
                box("Via1", sx - 0.095, MIRROR_Y + dy - 0.095, sx + 0.095, MIRROR_Y + dy + 0.095)
            box("Metal2", sx - 0.2, 57.6, sx + 0.2, MIRROR_Y + 6.7)
hwire("Metal1", MIRROR_Y + 10.5, M7_X - 0.02, M8_X + 5.84, 0.6)
for x in (6.0, 14.0):
    via_array(x, MIRROR_Y + 10.5, 2, 1, "Metal1", "Metal4")

# Gate bar under both mirrors, pg from R15 at its right end
box("GatPoly", M7_X + 0.2, MIRROR_Y - 0.6, PG_X + 0.2, MIRROR_Y - 0.18)
box("Metal1", M7_X + 0.2, MIRROR_Y - 0.52, PG_X + 0.2, MIRROR_Y - 0.26)
for x in (M7_X, M8_X):
    for finger in range(4):
        cx = x + 0.84 + finger * MIRROR_PITCH
        box("Cont", cx - 0.08, MIRROR_Y - 0.47, cx + 0.08, MIRROR_Y - 0.31)
via(PG_X, MIRROR_Y - 0.39, "Metal1", "Metal2")

# rd from M8's drains down to R16's upper head
R16_X, R16_Y = 14.5, 41.5
place(vbt_resistor, R16_X, R16_Y)
hwire("Metal2", 57.8, M8_X + 1.53, M8_X + 4.29)
vwire("Metal2", R16_X + 0.5, R16_Y + 14.28, 57.8)
via(R16_X + 0.5, R16_Y + 14.28, "Metal1", "Metal2")
vwire("Metal1", R16_X + 0.5, VBT_CROSSING, R16_Y - 0.28, 0.3)
via(R16_X + 0.5, VBT_CROSSING, "Metal1", "Metal2")

# n-well tie above the mirrors. The well reaches as far past each outer finger
# as the PCell's own and ends level with the tie's.
NTAP_Y = 70.2
place(ntap, M7_X, NTAP_Y)
via_array(9.9, NTAP_Y + 0.5, 2, 1, "Metal1", "Metal4")
box("NWell", M7_X - 0.31, MIRROR_Y - 0.31, M8_X + 5.82 + 0.31, NTAP_Y + 1.24)

# M9, the NMOS diode of vbt, with its drains run straight into the gate bar
M9_X, M9_Y = 3.0, 42.5
place(diode, M9_X, M9_Y)
for stripe in range(5):
    sx = M9_X + 0.15 + stripe * STRIPE
    if stripe % 2 == 0:
        box("Metal1", sx - 0.17, M9_Y - 0.8, sx + 0.17, M9_Y + 11.5)
    else:
        box("Metal1", sx - 0.135, M9_Y, sx + 0.135, M9_Y + 11.76)
hwire("Metal1", M9_Y - 0.5, 1.2, M9_X + 9.84, 0.6)
place(ptap, 1.1, M9_Y - 0.89)
box("GatPoly", M9_X - 0.7, M9_Y + 11.68, M9_X + 9.48, M9_Y + 12.1)
box("Metal1", M9_X - 0.7, M9_Y + 11.76, M9_X + 9.48, M9_Y + 12.02)
for finger in range(4):
    cx = M9_X + 1.34 + finger * STRIPE
    box("Cont", cx - 0.08, M9_Y + 11.81, cx + 0.08, M9_Y + 11.97)
via(M9_X - 0.5, M9_Y + 11.89, "Metal1", "Metal3")
hwire("Metal3", M9_Y + 11.89, SINK_LEFT - 0.5, 3.5)
for x in (5.0, 10.0):
    via_array(x, M9_Y - 0.5, 2, 1, "Metal1", "Metal4")
box("Metal4", 0.0, 41.5, 13.0, 43.0)

# C5 over M9: the lower plate to vss by Via4 in its margin, the upper plate
# out on a TopMetal1 tab to vbt
CAP_X, CAP_Y = 2.5, 43.0
TAB_X, TAB_Y = 3.5, 56.5
place(capacitor, CAP_X, CAP_Y)
for k in range(10):
    vx = CAP_X + 0.5 + k * 1.0
    box("Via4", vx - 0.095, CAP_Y - 0.395, vx + 0.095, CAP_Y - 0.205)
box("TopMetal1", TAB_X - 1.0, CAP_Y + 9.4, TAB_X + 1.0, TAB_Y + 1.0)
box("Metal5", TAB_X - 0.7, TAB_Y - 1.1, TAB_X + 0.7, TAB_Y + 1.1)
box("TopVia1", TAB_X - 0.21, TAB_Y - 0.21, TAB_X + 0.21, TAB_Y + 0.21)
for dx in (-0.205, 0.205):
    box("Via4", TAB_X + dx - 0.095, TAB_Y - 0.095, TAB_X + dx + 0.095, TAB_Y + 0.095)
box("Metal4", TAB_X - 0.7, TAB_Y - 0.4, TAB_X + 0.7, TAB_Y + 0.4)
via(TAB_X, TAB_Y, "Metal3", "Metal4")
vwire("Metal3", TAB_X, M9_Y + 11.89, TAB_Y)

# Substrate ties at the right end of the follower and pull-down rows
for y in (ROW_PAIR, ROW_FOLLOWER):
    place(ptap, 100.3, y - 0.39)
via(100.69, ROW_PAIR, "Metal1", "Metal4")
vwire("Metal1", 100.69, ROW_PAIR, ROW_FOLLOWER)

# Supplies
box("Metal4", 0.0, VCC_STRAP[0], WIDTH, VCC_STRAP[1])

# Ports
EDGE = 0.5
pin("Metal2", "inp", 0.0, INP - 0.2, EDGE, INP + 0.2)
pin("Metal2", "inn", 0.0, INN_LEFT - 0.2, EDGE, INN_LEFT + 0.2)
pin("Metal4", "outp", WIDTH - EDGE, OUTP_LINE - 0.2, WIDTH, OUTP_LINE + 0.2)
pin("Metal4", "outn", WIDTH - EDGE, OUTN_LINE - 0.2, WIDTH, OUTN_LINE + 0.2)
pin("Metal3", "ep", EP_RISER - 1.0, 0.0, EP_RISER + 1.0, EDGE)
pin("Metal3", "en", EN_RISER - 1.0, 0.0, EN_RISER + 1.0, EDGE)
pin("Metal4", "vbn", 0.0, VBN - 0.2, EDGE, VBN + 0.2)
pin("Metal4", "vcc", 0.0, VCC_STRAP[0], EDGE, VCC_STRAP[1])
pin("Metal4", "vss", 0.0, 0.0, EDGE, 2.6)

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
