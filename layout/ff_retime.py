# Retiming flip-flop ff_retime, drawn from SG13_dev PCells with hand-placed wires
import os
import pya

out_path = globals().get("out") or os.path.join("build", "layout", "ff_retime.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ff_retime")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
PINS = {"Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = ["Via1", "Via2", "Via3"]


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, y, x1, x2, width=0.4):
    half = width / 2
    box(name, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vwire(name, x, y1, y2, width=0.4):
    half = width / 2
    box(name, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def via(x, y, low, high):
    # 0.4 um pads keep every landing above the 0.144 um2 minimum area
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        box(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(first, last):
        box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin(name, text, x1, y1, x2, y2):
    box(name, x1, y1, x2, y2)
    pin_layer = layout.layer(*PINS[name])
    top.shapes(pin_layer).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(pin_layer).insert(pya.DText(text, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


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


# Stubs on the pin strips stay 0.3 um wide. A 0.4 um stub would end 0.155 um
# from the emitter's Metal1, under the 0.18 um of M1.b.
def collector(x, y, track):
    vwire("Metal1", x + COLLECTOR_X, y + COLLECTOR_Y, track, 0.3)
    via(x + COLLECTOR_X, track, "Metal1", "Metal2")


def base(x, y, track):
    vwire("Metal1", x + BASE_X, y + BASE_Y, track, 0.3)
    via(x + BASE_X, track, "Metal1", "Metal2")


# Metal2 tracks, named after the master's nets (MN and MP carry qn and qp in the slave).
# mn and mp run 4.3 um apart and mfp and mfn 1.8 um apart. At 0.8 um, mn and mp
# coupled 6 fF over the data pair row and slowed the decision by 1.2 ps at tt.
MN, MP = 2.3, 6.6
DP, DN = -1.8, -2.6
MFP_B, MFN_B, SLAVE_B = -1.8, -3.6, -2.7
MFN_C, MFP_C = -4.4, -5.2
VBN = -10.9
VCC_STACK = 11.3
CKP, CKN = -22.0, -22.8
VCC_STRAP = (10.8, 13.8)
VSS_STRAP = (-20.0, -15.3)

# Master data pair, A B B A A B B A (A = QMD1-4, dp onto mn; B = QMD5-8, dn onto mp),
# so a gradient along the row cancels. It takes the outer end of the master, next to dp and dn.
master_data = ["A", "B", "B", "A", "A", "B", "B", "A"]
data_columns = list(range(9, 1, -1))
for kind, k in zip(master_data, data_columns):
    x = column(-1, k)
    place(npn, x, ROW_B)
    collector(x, ROW_B, MN if kind == "A" else MP)
    base(x, ROW_B, DP if kind == "A" else DN)

# med along the row, then down between the latch columns
med_x = -2 * PITCH
hwire("Metal2", ROW_B, column(-1, 9), med_x, 0.6)
via(med_x, ROW_B, "Metal2", "Metal3")

# Regeneration pairs QMR2 QMR1 | QSR2 QSR1 on the inner columns, right under their
# followers, so each loop is one column high
for side in (-1, +1):
    for k, track in [(0, MP), (1, MN)]:
        x = column(side, k)
        place(npn, x, ROW_B)
        collector(x, ROW_B, track)
    hwire("Metal2", ROW_B, column(side, 0), column(side, 1), 0.6)
    via(side * PITCH, ROW_B, "Metal2", "Metal3")

# Slave data pair QSD1 (mfp onto qn) and QSD2 (mfn onto qp), at the outer end of the slave
for k, track, base_track in [(2, MN, MFP_B), (3, MP, MFN_B)]:
    x = column(+1, k)
    place(npn, x, ROW_B)
    collector(x, ROW_B, track)
    base(x, ROW_B, base_track)
sed_x = 2 * PITCH
hwire("Metal2", ROW_B, sed_x, column(+1, 3), 0.6)
via(sed_x, ROW_B, "Metal2", "Metal3")

# Followers QMF2 QMF1 | QSF2 QSF1 in row A, emitters straight down to the regeneration bases
for side in (-1, +1):
    for k, track in [(0, MN), (1, MP)]:
        x = column(side, k)
        place(npn, x, ROW_A)
        base(x, ROW_A, track)
        vwire("Metal1", x + COLLECTOR_X, ROW_A + COLLECTOR_Y, VCC_STACK, 0.3)
        via(x + COLLECTOR_X, VCC_STACK, "Metal1", "Metal4")
        via(x, ROW_A, "Metal2", "Metal3")

# Loads RM2 RM1 | RS2 RS1 under the vcc strap
load_origin_y = ROW_A - 0.79
for side in (-1, +1):
    for centre, track in [(15.0, MN), (21.0, MP)]:
        x = side * centre
        place(load, x - 2.0, load_origin_y)
        vwire("Metal1", x, load_origin_y - 0.28, track)
        via(x, track, "Metal1", "Metal2")
        vwire("Metal1", x, load_origin_y + 1.86, VCC_STACK)
        via(x, VCC_STACK, "Metal1", "Metal4")

# Latch outputs between rows A and B: master ends at its follower, slave runs to the right edge
hwire("Metal2", MN, column(-1, 9) + COLLECTOR_X, column(-1, 0) + BASE_X)
hwire("Metal2", MP, column(-1, 9) + COLLECTOR_X, column(-1, 0) + COLLECTOR_X)
hwire("Metal2", MN, column(+1, 0) + BASE_X, RIGHT - 0.2)
hwire("Metal2", MP, column(+1, 0) + COLLECTOR_X, RIGHT - 0.2)

# Data inputs from the left edge
hwire("Metal2", DP, LEFT + 0.2, column(-1, 2) + BASE_X)
hwire("Metal2", DN, LEFT + 0.2, column(-1, 2) + BASE_X)

# Follower pull-downs in row C, QMFN1 QMFP1 QMFP2 QMFN2 | QSFN1 QSFP1, each over
# its own rppd tail. vbn runs along their bases to the left edge.
pulldowns = [(-1, 0, "n"), (-1, 1, "p"), (-1, 2, "p"), (-1, 3, "n"), (+1, 0, "n"), (+1, 1, "p")]
for side, k, polarity in pulldowns:
    x = column(side, k)
    place(npn, x, ROW_C)
    base(x, ROW_C, VBN)
    if side < 0:
        collector(x, ROW_C, MFN_C if polarity == "n" else MFP_C)
    else:
        vwire("Metal1", x + COLLECTOR_X, ROW_C + COLLECTOR_Y, MFN_C, 0.3)
        via(x + COLLECTOR_X, MFN_C, "Metal1", "Metal2")
    place(tail, x - 0.5, TAIL_Y)
    tail_top = TAIL_Y + 1.56
    via(x, ROW_C, "Metal2", "Metal3")
    vwire("Metal3", x, ROW_C, tail_top)
    via(x, tail_top, "Metal1", "Metal3")
    via(x, TAIL_Y - 0.28, "Metal1", "Metal4")
hwire("Metal2", VBN, LEFT + 0.2, column(+1, 1) + BASE_X)
hwire("Metal2", MFN_C, column(-1, 3) + COLLECTOR_X, column(-1, 0) + COLLECTOR_X)
hwire("Metal2", MFP_C, column(-1, 2) + COLLECTOR_X, column(-1, 1) + COLLECTOR_X)

# Follower outputs on Metal3, one per column, landing on the base and pull-down tracks
# mfp and mfn also cross to the slave data pair on their row B tracks
for x, landings in [
    (column(-1, 1), [MFP_B, MFP_C]),
    (column(-1, 0), [MFN_B, MFN_C]),
]:
    vwire("Metal3", x, ROW_A, landings[-1])
    for y in landings:
        via(x, y, "Metal2", "Metal3")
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
    box("Metal2", x - 0.2, MFN_C - 0.2, x + COLLECTOR_X + 0.2, MFN_C + 0.2)
    via(x, MFN_C, "Metal2", "Metal3")

# Clock NMOS at the bottom centre, MMD MMR | MSR MSD, mirrored like the latches.
# Each clock pin sits halfway between its two gates, so every pin-to-gate path
# is 9.07 um (ckp: 2.5 up, 5.5 across, 1.07 up; ckn: 1.7 up, 5.5 across, 1.87 up).
NMOS_HALF = 1.68
FINGER = 0.51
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

    # drains on the three inner stripes, which keeps the tail node small
    for stripe in (1, 3, 5):
        sx = x0 + 0.15 + stripe * FINGER
        box("Metal1", sx - 0.08, NMOS_Y + 2.0, sx + 0.08, NMOS_Y + 2.6)
    box("Metal1", x0 + 0.58, NMOS_Y + 2.3, x0 + 2.78, NMOS_Y + 2.6)
    drain_y = NMOS_Y + 2.45
    via(x, drain_y, "Metal1", "Metal2")
    hwire("Metal2", drain_y, x, drain_x)
    via(drain_x, drain_y, "Metal2", "Metal3")
    vwire("Metal3", drain_x, ROW_B, drain_y)

    # sources up into the vss strap. Via1 needs 0.21 um of Metal1, so each
    # 0.16 um source stripe gets a pad.
    source_y = NMOS_Y + 1.0
    for stripe in (0, 2, 4, 6):
        sx = x0 + 0.15 + stripe * FINGER
        box("Metal1", sx - 0.125, source_y - 0.15, sx + 0.125, source_y + 0.15)
        box("Via1", sx - 0.095, source_y - 0.095, sx + 0.095, source_y + 0.095)
    box("Metal2", x0, source_y - 0.2, x0 + 3.36, source_y + 0.2)
    via(x, source_y, "Metal2", "Metal4")

hwire("Metal2", CKP, column(-1, 0), column(+1, 1))
hwire("Metal2", CKN, column(-1, 1), column(+1, 0))
vwire("Metal3", PITCH / 2, BOTTOM + 0.2, CKP)
via(PITCH / 2, CKP, "Metal2", "Metal3")
vwire("Metal3", -PITCH / 2, BOTTOM + 0.2, CKN)
via(-PITCH / 2, CKN, "Metal2", "Metal3")

# Supplies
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
