# 8 GHz CML latch cml_latch_8g, drawn from SG13_dev PCells with hand-placed wires
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUTS, new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "cml_latch_8g.gds")

layout, top, canvas = new_cell("cml_latch_8g")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# DTrans(x, y) with whole numbers is read as a rotation and a mirror flag,
# so the shift always goes in a DVector
def place(cell, x, y, turned=False):
    rotation = pya.DTrans.R180 if turned else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


# Schematic sizes. The sink is drawn as four quarters of 4 fingers each, which
# the match merges into the schematic's 16 fingers.
FINGER_LENGTH = 7.5
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
load = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "4u", "l": "2.05u", "b": 0})
sink = layout.create_cell("nmos", "SG13_dev", {"w": f"{4 * FINGER_LENGTH:g}u", "l": "0.5u", "ng": 4})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})

# Grid
PITCH = 5.0
ROW_Y, CLOCK_Y, SINK_Y = 0.0, -6.5, -10.7 - FINGER_LENGTH
LEFT, RIGHT, BOTTOM = -11.2, 11.2, SINK_Y - 1.0
Q1, Q2, Q3, Q4 = -1.5 * PITCH, -0.5 * PITCH, 0.5 * PITCH, 1.5 * PITCH
Q5, Q6 = -PITCH, PITCH

# npn13G2 pins, relative to the emitter centre of an upright device
COLLECTOR_Y = 1.335
STRIP_INNER = 1.08
TAB, TAP = 0.45, 0.6

# 2.4 mA of tail on Metal2, Metal3 or Metal4 at 2 mA/um
TAIL_WIDTH = 1.2
SIGNAL_WIDTH = 0.2

# Tracks: qn above the row, qp below it, dn and dp next to the row
QN, QP = 2.6, -2.25
DN, DP = 1.55, -1.8


# Base stubs start inside the strip, because a stub that reaches past it
# ends closer to the emitter's Metal1 than the 0.18 um of M1.b. They are as
# wide as the via pads, which otherwise leave a notch next to the strip.
def base(x, y, track, high="Metal2", turned=False):
    inner = y + STRIP_INNER if turned else y - STRIP_INNER
    box("Metal1", x - 0.2, track, x + 0.2, inner)
    via(x, track, "Metal1", high)


# 2.4 mA collector: one row of Via1 on the strip and one on a Metal1 tab beyond it
def collector(x, y, high="Metal2", turned=False):
    via_array(x, y - COLLECTOR_Y if turned else y + COLLECTOR_Y, 4, 2, "Metal1", high)


# Row of pairs: data pair Q1 Q2 on the left, regeneration pair Q3 Q4 on the right.
# Q2 and Q4 are turned over, so every qn terminal faces up and every qp terminal
# faces down, and the two outputs never cross.
for x in (Q1, Q3):
    place(npn, x, ROW_Y)
for x in (Q2, Q4):
    place(npn, x, ROW_Y, turned=True)

# Common emitters: nd and nr strips, then Metal4 straight down to the clock pair
for left, right, centre in [(Q1, Q2, Q5), (Q3, Q4, Q6)]:
    hwire("Metal2", ROW_Y, left, right, TAIL_WIDTH)
    via_array(centre, ROW_Y, 3, 2, "Metal2", "Metal4")
    box("Metal4", centre - TAIL_WIDTH / 2, CLOCK_Y + COLLECTOR_Y, centre + TAIL_WIDTH / 2, ROW_Y)

# qn: Q1 and Q3 collectors, Q4's base and the port. It is 1.2 um wide only
# between the collectors, where the load current flows.
collector(Q1 + TAB, ROW_Y)
collector(Q3 + TAB, ROW_Y)
for x in (Q1 + TAB, Q3 + TAB):
    box("Metal2", x - TAIL_WIDTH / 2, ROW_Y + COLLECTOR_Y, x + TAIL_WIDTH / 2, QN)
hwire("Metal2", QN, Q1 + TAB, Q3 + TAB, TAIL_WIDTH)
hwire("Metal2", QN, Q3 + TAB, RIGHT - SIGNAL_WIDTH / 2, SIGNAL_WIDTH)
base(Q4 - TAP, ROW_Y, QN, turned=True)

# qp the same way round: Q2 and Q4 collectors, Q3's base, R2's riser and the port
LOAD_RISER = Q4 + TAB
collector(Q2 + TAB, ROW_Y, turned=True)
collector(Q4 + TAB, ROW_Y, turned=True)
for x in (Q2 + TAB, Q4 + TAB):
    box("Metal2", x - TAIL_WIDTH / 2, QP, x + TAIL_WIDTH / 2, ROW_Y - COLLECTOR_Y)
hwire("Metal2", QP, Q2 + TAB, LOAD_RISER, TAIL_WIDTH)
hwire("Metal2", QP, LOAD_RISER, RIGHT - SIGNAL_WIDTH / 2, SIGNAL_WIDTH)
base(Q3 + TAP, ROW_Y, QP)

# Data inputs on Metal3: dn above the row across Q1's collector, dp under it.
# dp runs on past its own base as far as dn, so the previous latch sees the
# same wire on both outputs.
base(Q1 - TAP, ROW_Y, DP, "Metal3")
base(Q2 - TAP, ROW_Y, DN, "Metal3", turned=True)
hwire("Metal3", DN, LEFT + SIGNAL_WIDTH / 2, Q2 - TAP, SIGNAL_WIDTH)
hwire("Metal3", DP, LEFT + SIGNAL_WIDTH / 2, Q2 - TAP, SIGNAL_WIDTH)

# Loads R1 (qn) and R2 (qp) side by side above qn. Nine cuts spread along each
# head onto a bar under it. R1 drops onto qn from the middle of its bar, so the
# bar carries half the current. R2 reaches qp on a Metal4 riser over Q4's
# collector, which crosses qn where it is narrow. That riser takes R2's bar at
# its end, so the bar is 1.2 um wide.
R1, R2 = Q5 + 1.5, Q6 + 1.5
HEAD_LOW = 5.0
HEAD_HIGH = HEAD_LOW + 2.61
VCC_STRAP = (HEAD_HIGH - 0.5, HEAD_HIGH + 1.1)
for centre in (R1, R2):
    place(load, centre - 2.0, HEAD_LOW + 0.28)
    via_array(centre, HEAD_HIGH, 9, 1, "Metal1", "Metal4")
via_array(R1, HEAD_LOW, 9, 1, "Metal1", "Metal2")
box("Metal2", R1 - 1.785, HEAD_LOW - 0.5, R1 + 1.785, HEAD_LOW + 0.115)
box("Metal2", R1 - TAIL_WIDTH / 2, QN, R1 + TAIL_WIDTH / 2, HEAD_LOW)
via_array(R2, HEAD_LOW, 9, 1, "Metal1", "Metal4")
box("Metal4", R2 - 1.785, HEAD_LOW + 0.115 - TAIL_WIDTH, LOAD_RISER + TAIL_WIDTH / 2, HEAD_LOW + 0.115)
box("Metal4", LOAD_RISER - TAIL_WIDTH / 2, QP, LOAD_RISER + TAIL_WIDTH / 2, HEAD_LOW)
via_array(LOAD_RISER, QP, 3, 2, "Metal2", "Metal4")

# Clock pair under the pair centres, collectors onto the nd and nr risers
for x in (Q5, Q6):
    place(npn, x, CLOCK_Y)
    collector(x, CLOCK_Y, "Metal4")
    base(x, CLOCK_Y, CLOCK_Y - 1.8, "Metal3")

# Sink quarters, two under each clock device on either side of its clock line
SINK_WIDTH = 3.82
FINGER = 0.88
CHANNEL = 1.08
DRAIN_BUS = SINK_Y + FINGER_LENGTH + 0.5
VSS_STRAP = (BOTTOM, SINK_Y + 2.0)
quarters = []
for clock_x in (Q5, Q6):
    quarters.append((clock_x - CHANNEL / 2 - SINK_WIDTH, clock_x))
    quarters.append((clock_x + CHANNEL / 2, clock_x))

risers = []
for x0, clock_x in quarters:
    place(sink, x0, SINK_Y)

    # gate fingers joined below the channel
    box("GatPoly", x0 + 0.34, SINK_Y - 0.6, x0 + 3.48, SINK_Y - 0.18)
    for finger in range(4):
        cx = x0 + 0.59 + finger * FINGER
        box("Cont", cx - 0.08, SINK_Y - 0.51, cx + 0.08, SINK_Y - 0.35)
    box("Metal1", x0 + 0.34, SINK_Y - 0.56, x0 + 3.48, SINK_Y - 0.30)

    # Stripes widened to 0.26 um with two cuts each, so no stretch of Metal1
    # carries more than 0.21 mA. Sources go up to the vss strap over the lower
    # part of the channel, drains to a bus above it.
    drains = []
    for stripe in range(5):
        sx = x0 + 0.15 + stripe * FINGER
        box("Metal1", sx - 0.13, SINK_Y, sx + 0.13, SINK_Y + FINGER_LENGTH)
        if stripe % 2 == 0:
            for dy in (0.7, 1.5):
                for cut in CUTS:
                    box(cut, sx - 0.095, SINK_Y + dy - 0.095, sx + 0.095, SINK_Y + dy + 0.095)
            box("Metal2", sx - 0.13, SINK_Y + 0.555, sx + 0.13, SINK_Y + 1.645)
            box("Metal3", sx - 0.13, SINK_Y + 0.555, sx + 0.13, SINK_Y + 1.645)
        else:
            for dy in (FINGER_LENGTH - 1.5, FINGER_LENGTH - 0.7):
                box("Via1", sx - 0.095, SINK_Y + dy - 0.095, sx + 0.095, SINK_Y + dy + 0.095)
            box("Metal2", sx - 0.15, SINK_Y + FINGER_LENGTH - 1.645, sx + 0.15, DRAIN_BUS)
            drains.append(sx)

    # Each quarter rises to the nt strip from the drain nearest its clock
    # line, which still leaves 1.4 um between the two
    hwire("Metal2", DRAIN_BUS, drains[0], drains[1], 0.3)
    riser_x = min(drains, key=lambda drain: abs(drain - clock_x))
    vwire("Metal2", riser_x, DRAIN_BUS, CLOCK_Y, 0.3)
    risers.append(riser_x)

# nt: 0.6 um between the clock emitters for the 1.2 mA that crosses to the far
# half of the sink, 0.3 um out to the outer risers
hwire("Metal2", CLOCK_Y, Q5, Q6, 0.6)
hwire("Metal2", CLOCK_Y, min(risers), Q5, 0.3)
hwire("Metal2", CLOCK_Y, Q6, max(risers), 0.3)

# vbt along the gate bars to the left edge
hwire("Metal1", SINK_Y - 0.43, LEFT + 0.3, quarters[-1][0] + 3.48 - 0.13, 0.26)
via(LEFT + 0.3, SINK_Y - 0.43, "Metal1", "Metal2")

# Clock lines straight down the channels to the bottom edge
for x in (Q5, Q6):
    vwire("Metal3", x, CLOCK_Y - 1.8, BOTTOM + SIGNAL_WIDTH / 2, SIGNAL_WIDTH)

# Supplies: Metal4 straps of 1.6 and 3 um for the latch's 2.4 mA
box("Metal4", LEFT, VCC_STRAP[0], RIGHT, VCC_STRAP[1])
box("Metal4", LEFT, VSS_STRAP[0], RIGHT, VSS_STRAP[1])

# Substrate ties: one between the inner sink quarters, and one at each end of
# the clock row on a Metal3 rail. The rail lands on the outer source stripe's
# own cuts, since a via of its own there would overlap them.
place(ptap, -0.39, SINK_Y + 0.6)
via(0.0, SINK_Y + 0.99, "Metal1", "Metal4")
for side in (-1, +1):
    tap_x = side * (PITCH + CHANNEL / 2 + SINK_WIDTH - 0.15)
    place(ptap, tap_x - 0.39, CLOCK_Y - 0.39)
    via(tap_x, CLOCK_Y, "Metal1", "Metal3")
    vwire("Metal3", tap_x, CLOCK_Y, SINK_Y + 1.1)

# Ports
EDGE = 0.5
half = SIGNAL_WIDTH / 2
pin("Metal3", "dp", LEFT, DP - half, LEFT + EDGE, DP + half)
pin("Metal3", "dn", LEFT, DN - half, LEFT + EDGE, DN + half)
pin("Metal2", "vbt", LEFT, SINK_Y - 0.63, LEFT + EDGE, SINK_Y - 0.23)
pin("Metal2", "qp", RIGHT - EDGE, QP - half, RIGHT, QP + half)
pin("Metal2", "qn", RIGHT - EDGE, QN - half, RIGHT, QN + half)
pin("Metal3", "ckp", Q5 - half, BOTTOM, Q5 + half, BOTTOM + EDGE)
pin("Metal3", "ckn", Q6 - half, BOTTOM, Q6 + half, BOTTOM + EDGE)
pin("Metal4", "vcc", LEFT, VCC_STRAP[0], LEFT + EDGE, VCC_STRAP[1])
pin("Metal4", "vss", LEFT, VSS_STRAP[0], LEFT + EDGE, VSS_STRAP[1])

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
