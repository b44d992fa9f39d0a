# Retiming flip-flop ff_retime, drawn from SG13_dev PCells with hand-placed wires
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUTS, new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "ff_retime.gds")

layout, top, canvas = new_cell("ff_retime")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# DTrans(x, y) with whole numbers is read as a rotation and a mirror flag,
# so the shift always goes in a DVector
def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


# Schematic sizes. Calculate = "l" keeps the drawn length and derives R from it.
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
load = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "4u", "l": "1.58u", "b": 0})
tail = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "1u", "l": "1.28u", "b": 0})
nmos = layout.create_cell("nmos", "SG13_dev", {"w": "12u", "l": "0.13u", "ng": 6})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})

# Grid
PITCH = 5.5
ROW_A, ROW_B, ROW_C = 9.0, 0.0, -9.0
TAIL_Y, NMOS_Y = -15.5, -20.5
LEFT, RIGHT, BOTTOM = -59.5, 27.0, -24.5


def column(side, k):
    return side * (k + 0.5) * PITCH


# npn13G2 pins, relative to the emitter centre
COLLECTOR_Y, BASE_Y = 1.13, -1.14
COLLECTOR_X, BASE_X = 0.5, -0.5
STRIP_BOTTOM = 1.01

# 2.4 mA of latch tail on Metal2 or Metal3 at 2 mA/um
TAIL_WIDTH = 1.2


# Base stubs stay 0.3 um wide. A 0.4 um stub would end 0.155 um from the
# emitter's Metal1, under the 0.18 um of M1.b. Collector stubs start at the
# strip's lower edge instead, so they can be as wide as their current needs.
def collector(x, y, track, width, count):
    box("Metal1", x + COLLECTOR_X - width / 2, y + STRIP_BOTTOM, x + COLLECTOR_X + width / 2, track)
    via_array(x + COLLECTOR_X, track, count, 1, "Metal1", "Metal2")


def base(x, y, track):
    vwire("Metal1", x + BASE_X, y + BASE_Y, track, 0.3)
    via(x + BASE_X, track, "Metal1", "Metal2")


# 2.4 mA collector: one row of Via1 on the strip and one on a Metal1 tab above it,
# so half the current crosses the tab's 1.5 um width
def heavy_collector(x, y, high="Metal2"):
    via_array(x, y + 1.335, 4, 2, "Metal1", high)


# Metal2 tracks, named after the master's nets (MN and MP carry qn and qp in the slave).
# mn and mp run 4.3 um apart and mfp and mfn 1.8 um apart. At 0.8 um, mn and mp
# coupled 6 fF over the data pair row and slowed the decision by 1.2 ps at tt.
MN, MP = 2.3, 6.6
DP, DN = -1.8, -2.6
MFP_B, MFN_B, SLAVE_B = -1.8, -3.6, -2.7
MFN_C, MFP_C = -4.4, -5.2
VBN = -10.9
CKP, CKN = -22.0, -22.8
VCC_STRAP = (9.8, 15.2)
VSS_STRAP = (-20.5, -15.3)

# Master data pair, A B B A A B B A (A = QMD1-4, dp onto mn; B = QMD5-8, dn onto mp),
# so a gradient along the row cancels. It takes the outer end of the master, next to dp and dn.
master_data = ["A", "B", "B", "A", "A", "B", "B", "A"]
data_columns = list(range(9, 1, -1))
for kind, k in zip(master_data, data_columns):
    x = column(-1, k)
    place(npn, x, ROW_B)
    collector(x, ROW_B, MN if kind == "A" else MP, 0.6, 2)
    base(x, ROW_B, DP if kind == "A" else DN)

# med along the row, then down between the latch columns. It widens only as the
# emitters join, because its capacitance sets the data pair's speed.
med_x = -2 * PITCH
for k, width in [(9, 0.6), (8, 0.6), (7, 0.6), (6, 0.6), (5, 0.9), (4, 0.9), (3, TAIL_WIDTH)]:
    hwire("Metal2", ROW_B, column(-1, k), column(-1, k - 1), width)
hwire("Metal2", ROW_B, column(-1, 2), med_x, TAIL_WIDTH)
via_array(med_x, ROW_B, 3, 2, "Metal2", "Metal3")

# Regeneration pairs QMR2 QMR1 | QSR2 QSR1 on the inner columns, right under their
# followers, so each loop is one column high
for side in (-1, +1):
    for k in (0, 1):
        x = column(side, k)
        place(npn, x, ROW_B)
        heavy_collector(x, ROW_B)
    hwire("Metal2", ROW_B, column(side, 0), column(side, 1), TAIL_WIDTH)
    via_array(side * PITCH, ROW_B, 3, 2, "Metal2", "Metal3")

# QMR1 and QSR1 rise straight into mn, QMR2 and QSR2 into mp past the end of mn
for side in (-1, +1):
    x = column(side, 1)
    box("Metal2", x - 0.76, ROW_B + 1.015, x + 0.76, MN)
    x = column(side, 0)
    box("Metal2", x - 0.76, ROW_B + 1.015, x + 0.76, MP)

# Slave data pair QSD1 (mfp onto qn) and QSD2 (mfn onto qp), at the outer end of the slave.
# QSD2 crosses qn on Metal3.
for k, base_track in [(2, MFP_B), (3, MFN_B)]:
    x = column(+1, k)
    place(npn, x, ROW_B)
    base(x, ROW_B, base_track)
x = column(+1, 2)
heavy_collector(x, ROW_B)
box("Metal2", x - 0.76, ROW_B + 1.015, x + 0.76, MN)
x = column(+1, 3)
heavy_collector(x, ROW_B, "Metal3")
box("Metal3", x - 0.76, ROW_B + 1.015, x + 0.76, MP)
via_array(x, MP, 4, 2, "Metal2", "Metal3")
sed_x = 2 * PITCH
hwire("Metal2", ROW_B, sed_x, column(+1, 3), TAIL_WIDTH)
via_array(sed_x, ROW_B, 3, 2, "Metal2", "Metal3")

# Followers QMF2 QMF1 | QSF2 QSF1 in row A, emitters straight down to the regeneration bases.
# Master followers carry 1 mA, slave followers 0.5 mA.
for side in (-1, +1):
    cuts = 3 if side < 0 else 2
    for k in (0, 1):
        x = column(side, k)
        place(npn, x, ROW_A)
        via_array(x, ROW_A + COLLECTOR_Y, cuts, 1, "Metal1", "Metal4")
        via_array(x, ROW_A, cuts, 1, "Metal2", "Metal3")
    base(column(side, 1), ROW_A, MP)

# The column 0 followers take mn off a tap 4.1 um from the centre, which leaves
# the column above QMR2 and QSR2 free for their collectors
TAP_X, JOG_Y = 4.1, 4.4
for side in (-1, +1):
    stub_x = column(side, 0) + BASE_X
    tap_x = side * TAP_X
    vwire("Metal1", stub_x, ROW_A + BASE_Y, JOG_Y, 0.3)
    hwire("Metal1", JOG_Y, stub_x, tap_x, 0.3)
    vwire("Metal1", tap_x, JOG_Y, MN, 0.3)
    via(tap_x, MN, "Metal1", "Metal2")

# Loads RM2 RM1 | RS2 RS1 under the vcc strap, 2.4 mA each. Nine cuts spread along
# each head keep the head's own Metal1 light, and the metal above stays as wide as
# the row until the current has gathered. mp and qp loads drop to their track on
# Metal2, mn and qn loads cross mp on Metal3.
load_origin_y = ROW_A - 0.79
load_low, load_high = load_origin_y - 0.28, load_origin_y + 1.86
HEAD = 3.57
for side in (-1, +1):
    for centre, track in [(15.0, MN), (21.0, MP)]:
        x = side * centre
        place(load, x - 2.0, load_origin_y)
        via_array(x, load_high, 9, 1, "Metal1", "Metal4")
        if track == MP:
            via_array(x, load_low, 9, 1, "Metal1", "Metal2")
            box("Metal2", x - HEAD / 2, track, x + HEAD / 2, load_low)
        else:
            via_array(x, load_low, 9, 1, "Metal1", "Metal3")
            box("Metal3", x - HEAD / 2, load_low - 0.45, x + HEAD / 2, load_low)
            box("Metal3", x - TAIL_WIDTH / 2, track, x + TAIL_WIDTH / 2, load_low)
            via_array(x, track, 3, 2, "Metal2", "Metal3")

# Latch outputs between rows A and B. Each track is 1.2 um wide only between its
# load and the regeneration collector, which can take the whole tail in a long
# run of equal bits. The data pair ends taper with the share of the tail they
# carry, and the ends that feed only bases stay 0.4 um.
for track, load_x, far_collector, taper in [
    (MN, -15.0, column(-1, 1), [(column(-1, 5), 0.9), (column(-1, 6), 0.6), (column(-1, 9), 0.4)]),
    (MP, -21.0, column(-1, 0), [(column(-1, 4), 0.9), (column(-1, 7), 0.6), (column(-1, 9), 0.4)]),
]:
    hwire("Metal2", track, load_x, far_collector, TAIL_WIDTH)
    start = load_x
    for end, width in taper:
        hwire("Metal2", track, start, end + COLLECTOR_X, width)
        start = end + COLLECTOR_X
hwire("Metal2", MN, column(-1, 1), -TAP_X)
hwire("Metal2", MN, TAP_X, column(+1, 1))
hwire("Metal2", MN, column(+1, 1), 15.0, TAIL_WIDTH)
hwire("Metal2", MN, 15.0, RIGHT - 0.2)
hwire("Metal2", MP, column(+1, 0), 21.0, TAIL_WIDTH)
hwire("Metal2", MP, 21.0, RIGHT - 0.2)

# Data inputs from the left edge
hwire("Metal2", DP, LEFT + 0.2, column(-1, 2) + BASE_X)
hwire("Metal2", DN, LEFT + 0.2, column(-1, 2) + BASE_X)

# Follower pull-downs in row C, QMFN1 QMFP1 QMFP2 QMFN2 | QSFN1 QSFP1, each over
# its own rppd tail and carrying 0.5 mA. vbn runs along their bases to the left edge.
pulldowns = [(-1, 0, "n"), (-1, 1, "p"), (-1, 2, "p"), (-1, 3, "n"), (+1, 0, "n"), (+1, 1, "p")]
for side, k, polarity in pulldowns:
    x = column(side, k)
    place(npn, x, ROW_C)
    base(x, ROW_C, VBN)
    collector(x, ROW_C, MFP_C if polarity == "p" and side < 0 else MFN_C, 0.5, 2)
    place(tail, x - 0.5, TAIL_Y)
    tail_top = TAIL_Y + 1.56
    via_array(x, ROW_C, 2, 1, "Metal2", "Metal3")
    vwire("Metal3", x, ROW_C, tail_top)
    via_array(x, tail_top, 2, 1, "Metal1", "Metal3")
    via_array(x, TAIL_Y - 0.28, 2, 1, "Metal1", "Metal4")
hwire("Metal2", VBN, LEFT + 0.2, column(+1, 1) + BASE_X)
hwire("Metal2", MFN_C, column(-1, 3) + COLLECTOR_X, column(-1, 0) + COLLECTOR_X)
hwire("Metal2", MFP_C, column(-1, 2) + COLLECTOR_X, column(-1, 1) + COLLECTOR_X)

# Follower outputs on Metal3, one per column, landing on the base and pull-down tracks
# mfp and mfn also cross to the slave data pair on their row B tracks
for x, landings in [
    (column(-1, 1), [MFP_B, MFP_C]),
    (column(-1, 0), [MFN_B, MFN_C]),
]:
    vwire("Metal3", x, ROW_A, landings[-1], 0.5)
    via(x, landings[0], "Metal2", "Metal3")
    via_array(x, landings[1], 3, 1, "Metal2", "Metal3")
hwire("Metal2", MFP_B, column(-1, 1) + BASE_X, column(+1, 2) + BASE_X)
hwire("Metal2", MFN_B, column(-1, 0) + BASE_X, column(+1, 3) + BASE_X)
base(column(-1, 1), ROW_B, MFP_B)
base(column(-1, 0), ROW_B, MFN_B)

# Slave followers: sfn and sfp land between the mfp and mfn tracks that cross them
for k in (0, 1):
    x = column(+1, k)
    vwire("Metal3", x, ROW_A, MFN_C)
    base(x, ROW_B, SLAVE_B)
    box("Metal2", x + BASE_X - 0.2, SLAVE_B - 0.2, x + 0.2, SLAVE_B + 0.2)
    via(x, SLAVE_B, "Metal2", "Metal3")
    box("Metal2", x - 0.35, MFN_C - 0.2, x + COLLECTOR_X + 0.35, MFN_C + 0.2)
    via_array(x, MFN_C, 2, 1, "Metal2", "Metal3")

# Clock NMOS at the bottom centre, MMD MMR | MSR MSD, mirrored like the latches.
# Each clock pin sits halfway between its two gates, so every pin-to-gate path
# is 9.07 um (ckp: 2.5 up, 5.5 across, 1.07 up; ckn: 1.7 up, 5.5 across, 1.87 up).
NMOS_HALF = 1.68
FINGER = 0.51
BUS_Y = NMOS_Y + 2.8
tails = [(-1, 1, CKN, -2 * PITCH), (-1, 0, CKP, -PITCH), (+1, 0, CKN, PITCH), (+1, 1, CKP, 2 * PITCH)]
for side, k, clock, drain_x in tails:
    x = column(side, k)
    x0 = x - NMOS_HALF
    place(nmos, x0, NMOS_Y)

    # gate fingers joined below the channel
    box("GatPoly", x0 + 0.25, NMOS_Y - 0.6, x0 + 3.11, NMOS_Y - 0.18)
    for finger in range(6):
        cx = x0 + 0.405 + finger * FINGER
        box("Cont", cx - 0.08, NMOS_Y - 0.51, cx + 0.08, NMOS_Y - 0.35)
    box("Metal1", x0 + 0.25, NMOS_Y - 0.56, x0 + 3.11, NMOS_Y - 0.30)
    vwire("Metal1", x, NMOS_Y - 0.43, clock)
    via(x, clock, "Metal1", "Metal2")

    # Every stripe is widened to 0.27 um and takes two Via1, so no stretch of
    # Metal1 carries more than 0.26 mA. Sources go straight up to the vss strap
    # on 0.2 um strips, drains up to a bus above the channel on 0.4 um fingers.
    # The source strips stay under 1 um long, so the 0.21 um between them and
    # the drain fingers does not fall under the 0.24 um of M2.e.
    for stripe in range(7):
        sx = x0 + 0.15 + stripe * FINGER
        box("Metal1", sx - 0.135, NMOS_Y, sx + 0.135, NMOS_Y + 2.0)
        if stripe % 2 == 0:
            for dy in (0.65, 1.35):
                for cut in CUTS:
                    box(cut, sx - 0.095, NMOS_Y + dy - 0.095, sx + 0.095, NMOS_Y + dy + 0.095)
            box("Metal2", sx - 0.1, NMOS_Y + 0.505, sx + 0.1, NMOS_Y + 1.495)
            box("Metal3", sx - 0.1, NMOS_Y + 0.505, sx + 0.1, NMOS_Y + 1.495)
        else:
            for dy in (0.5, 1.5):
                box("Via1", sx - 0.095, NMOS_Y + dy - 0.095, sx + 0.095, NMOS_Y + dy + 0.095)
            box("Metal2", sx - 0.2, NMOS_Y + 0.355, sx + 0.2, BUS_Y)

    # drain bus, then Metal3 up to the emitter strip
    inner = x0 + 0.15 + FINGER - 0.2
    outer = x0 + 0.15 + 5 * FINGER + 0.2
    bus_end = drain_x + side * 0.625
    hwire("Metal2", BUS_Y, min(inner, bus_end) + TAIL_WIDTH / 2, max(outer, bus_end) - TAIL_WIDTH / 2, TAIL_WIDTH)
    via_array(drain_x, BUS_Y, 3, 2, "Metal2", "Metal3")
    vwire("Metal3", drain_x, ROW_B, BUS_Y, TAIL_WIDTH)

hwire("Metal2", CKP, column(-1, 0), column(+1, 1))
hwire("Metal2", CKN, column(-1, 1), column(+1, 0))
vwire("Metal3", PITCH / 2, BOTTOM + 0.2, CKP)
via(PITCH / 2, CKP, "Metal2", "Metal3")
vwire("Metal3", -PITCH / 2, BOTTOM + 0.2, CKN)
via(-PITCH / 2, CKN, "Metal2", "Metal3")

# Supplies, 5.4 um and 5.2 um of Metal4 for the block's 9.6 mA at ff_cold
box("Metal4", LEFT, VCC_STRAP[0], RIGHT, VCC_STRAP[1])
box("Metal4", LEFT, VSS_STRAP[0], RIGHT, VSS_STRAP[1])

# Substrate ties: three beside the clock NMOS for LU.b, and one at each end
# of the bipolar rows on a Metal3 vss rail
for x in (-13.0, 0.0, 13.0):
    place(ptap, x - 0.39, NMOS_Y + 0.61)
    via(x, NMOS_Y + 1.0, "Metal1", "Metal4")

RAIL_LEFT, RAIL_RIGHT = -57.9, 25.4
vwire("Metal3", RAIL_LEFT, VSS_STRAP[0], ROW_A, 1.0)
vwire("Metal3", RAIL_RIGHT, VSS_STRAP[0], ROW_A, 1.0)
for rail, tap_x in [(RAIL_LEFT, -56.5), (RAIL_RIGHT, 24.0)]:
    via(rail, VSS_STRAP[1] - 0.5, "Metal3", "Metal4")
    for y in (ROW_A, ROW_B, ROW_C):
        place(ptap, tap_x - 0.39, y - 0.39)
        hwire("Metal1", y, rail, tap_x)
        via(rail, y, "Metal1", "Metal3")

# Ports where the lane meets them: data in on the left, q out on the right,
# clocks from the bottom centre
EDGE = 0.5
pin("Metal2", "dp", LEFT, DP - 0.2, LEFT + EDGE, DP + 0.2)
pin("Metal2", "dn", LEFT, DN - 0.2, LEFT + EDGE, DN + 0.2)
pin("Metal2", "vbn", LEFT, VBN - 0.2, LEFT + EDGE, VBN + 0.2)
pin("Metal2", "qp", RIGHT - EDGE, MP - 0.2, RIGHT, MP + 0.2)
pin("Metal2", "qn", RIGHT - EDGE, MN - 0.2, RIGHT, MN + 0.2)
pin("Metal3", "ckp", PITCH / 2 - 0.2, BOTTOM, PITCH / 2 + 0.2, BOTTOM + EDGE)
pin("Metal3", "ckn", -PITCH / 2 - 0.2, BOTTOM, -PITCH / 2 + 0.2, BOTTOM + EDGE)
pin("Metal4", "vcc", LEFT, VCC_STRAP[0], LEFT + EDGE, VCC_STRAP[1])
pin("Metal4", "vss", LEFT, VSS_STRAP[0], LEFT + EDGE, VSS_STRAP[1])

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
