# Demux latch cml_latch, drawn from SG13_dev PCells with hand-placed wires
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "cml_latch.gds")

layout, top, canvas = new_cell("cml_latch")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# The shift goes in a DVector, because DTrans(x, y) with whole numbers is a rotation and a mirror flag
def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


# Schematic sizes
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
load = layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": "1u", "l": "2.05u", "b": 0})
FINGER_LENGTH = 7.5
nmos = layout.create_cell("nmos", "SG13_dev", {"w": f"{4 * FINGER_LENGTH:g}u", "l": "0.5u", "ng": 4})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})

# Grid: each pair straddles its own centre, data pair left and regeneration pair right
PAIR, HALF = 5.75, 2.75
Q1, Q2, Q3, Q4 = -PAIR - HALF, -PAIR + HALF, PAIR - HALF, PAIR + HALF
Q5, Q6 = -PAIR, PAIR
ROW_B, ROW_C = 0.0, -6.0
NMOS_Y = -3.7 - FINGER_LENGTH
LEFT, RIGHT, BOTTOM, TOP = -12.0, 12.0, NMOS_Y - 1.1, 8.0

# npn13G2 pins, relative to the emitter centre
COLLECTOR_Y, BASE_Y = 1.13, -1.14
BASE_X = 0.5

# Tracks. qp runs 2.2 um above qn, which gives its collector, load and loop
# risers 4.4 um more than qn's. qn's 4.4 um more of track on the way to the
# right edge makes that up, so both nets are 29.4 um long.
QN_TRACK, QP_TRACK = 1.85, 4.05
LOW_TRACK, DN_TRACK = -2.0, -3.2
QP_DROP, QN_DROP = 4.6, 7.1
LOAD_Y, LOAD_X = 4.9, 1.0
LOAD_LOW, LOAD_HIGH = LOAD_Y - 0.28, LOAD_Y + 2.33
VCC_STRAP = (6.6, TOP)
VSS_STRAP = (BOTTOM, NMOS_Y + 1.1)
STACK_Y = NMOS_Y + 0.7
CLOCK_VIA_Y = -8.0


def base(x, y, track):
    vwire("Metal1", x, y + BASE_Y, track, 0.3)
    via(x, track, "Metal1", "Metal2")


# Latch row: Q1 Q2 | Q3 Q4, every collector on four Via1 along its strip
for x in (Q1, Q2, Q3, Q4):
    place(npn, x, ROW_B)

# qn collectors Q1 and Q3 rise on Metal2, qp collectors Q2 and Q4 on Metal3 across qn
for x in (Q1, Q3):
    via_array(x, ROW_B + COLLECTOR_Y, 4, 1, "Metal1", "Metal2")
    box("Metal2", x - 0.76, ROW_B + 1.015, x + 0.76, QN_TRACK)
for x in (Q2, Q4):
    via_array(x, ROW_B + COLLECTOR_Y, 4, 1, "Metal1", "Metal3")
    vwire("Metal3", x, ROW_B + COLLECTOR_Y, QP_TRACK)
    via_array(x, QP_TRACK, 2, 1, "Metal2", "Metal3")

# Collector tracks, 0.4 um where a load current flows
hwire("Metal2", QN_TRACK, Q1, Q3)
hwire("Metal2", QN_TRACK, Q3, QN_DROP, 0.3)
hwire("Metal2", QP_TRACK, Q2, Q4)
hwire("Metal2", QP_TRACK, Q4, RIGHT - 0.15, 0.3)

# Loads R1 (qn) and R2 (qp) side by side over the middle of the row
for side, track in [(-1, QN_TRACK), (+1, QP_TRACK)]:
    x = side * LOAD_X
    place(load, x - 0.5, LOAD_Y)
    via_array(x, LOAD_HIGH, 2, 1, "Metal1", "Metal4")
    if side < 0:
        via_array(x, LOAD_LOW, 2, 1, "Metal1", "Metal3")
        vwire("Metal3", x, LOAD_LOW, track)
        via_array(x, track, 2, 1, "Metal2", "Metal3")
    else:
        via_array(x, LOAD_LOW, 2, 1, "Metal1", "Metal2")
        vwire("Metal2", x, LOAD_LOW, track)

# Regeneration loop. Both drops come down between Q3 and Q4 and turn under
# the row to the opposite base. qp's drop is 2.2 um the longer, so it goes on
# Metal3 across qn, which has less capacitance per um than Metal1, and the two
# nets end up within 0.1 fF of each other.
via(QP_DROP, QP_TRACK, "Metal2", "Metal3")
vwire("Metal3", QP_DROP, QP_TRACK, LOW_TRACK, 0.3)
via(QP_DROP, LOW_TRACK, "Metal2", "Metal3")
via(QN_DROP, QN_TRACK, "Metal1", "Metal2")
vwire("Metal1", QN_DROP, QN_TRACK, LOW_TRACK, 0.3)
via(QN_DROP, LOW_TRACK, "Metal1", "Metal2")
base(Q3 + BASE_X, ROW_B, LOW_TRACK)
base(Q4 - BASE_X, ROW_B, LOW_TRACK)
hwire("Metal2", LOW_TRACK, Q3 + BASE_X, QP_DROP, 0.3)
hwire("Metal2", LOW_TRACK, QN_DROP, RIGHT - 0.15, 0.3)

# Data inputs from the left edge
base(Q1 + BASE_X, ROW_B, LOW_TRACK)
base(Q2 - BASE_X, ROW_B, DN_TRACK)
hwire("Metal2", LOW_TRACK, LEFT + 0.15, Q1 + BASE_X, 0.3)
hwire("Metal2", DN_TRACK, LEFT + 0.15, Q2 - BASE_X, 0.3)

# Emitter pairs nd and nr, each joined across its pair on Metal2
hwire("Metal2", ROW_B, Q1, Q2)
hwire("Metal2", ROW_B, Q3, Q4)

# Clock pair Q5 under the data pair, Q6 under the regeneration pair, collectors
# up on Metal3 to the middle of nd and nr, bases down to the bottom edge
for x, clock_x in [(Q5, Q5 + BASE_X), (Q6, Q6 - BASE_X)]:
    place(npn, x, ROW_C)
    via_array(x, ROW_C + COLLECTOR_Y, 4, 1, "Metal1", "Metal3")
    vwire("Metal3", x, ROW_C + COLLECTOR_Y, ROW_B)
    via_array(x, ROW_B, 2, 1, "Metal2", "Metal3")
    vwire("Metal1", clock_x, ROW_C + BASE_Y, CLOCK_VIA_Y, 0.3)
    via(clock_x, CLOCK_VIA_Y, "Metal1", "Metal3")
    vwire("Metal3", clock_x, CLOCK_VIA_Y, BOTTOM + 0.2)

# nt joins the clock emitters through the tail sink
hwire("Metal2", ROW_C, Q5, Q6)

# Tail sink between the clock devices, its fingers reaching down from
# under nt. The stripes are widened to 0.3 um so none carries more than
# 1 mA/um. Drains take one Via1 each under nt, sources a stack to the vss
# strap near their lower end.
NMOS_X = -1.91
STRIPE, FINGER = 0.88, 0.59
place(nmos, NMOS_X, NMOS_Y)
for stripe in range(5):
    sx = NMOS_X + 0.15 + stripe * STRIPE
    box("Metal1", sx - 0.15, NMOS_Y, sx + 0.15, NMOS_Y + FINGER_LENGTH)
    if stripe % 2:
        box("Via1", sx - 0.095, ROW_C - 0.095, sx + 0.095, ROW_C + 0.095)
    else:
        via(sx, STACK_Y, "Metal1", "Metal4")

# gate fingers joined below the channel, vbt down to the bottom edge
box("GatPoly", NMOS_X + 0.34, NMOS_Y - 0.6, NMOS_X + 3.48, NMOS_Y - 0.18)
for finger in range(4):
    cx = NMOS_X + FINGER + finger * STRIPE
    box("Cont", cx - 0.08, NMOS_Y - 0.47, cx + 0.08, NMOS_Y - 0.31)
box("Metal1", NMOS_X + 0.34, NMOS_Y - 0.52, NMOS_X + 3.48, NMOS_Y - 0.26)
via(0.0, NMOS_Y - 0.5, "Metal1", "Metal3")
vwire("Metal3", 0.0, NMOS_Y - 0.5, BOTTOM + 0.2)

# Supplies
box("Metal4", LEFT, VCC_STRAP[0], RIGHT, VCC_STRAP[1])
box("Metal4", LEFT, VSS_STRAP[0], RIGHT, VSS_STRAP[1])

# Substrate ties at both ends of the clock row, each pair on one Metal1 strip
# into the vss strap. They keep 0.59 um from the npn pSD, because a tie closer
# than 0.4 um fails Act.b and pSD.b.
for tie_x in (-10.11, 10.11):
    for tie_y in (STACK_Y, -4.5):
        place(ptap, tie_x - 0.39, tie_y - 0.39)
    vwire("Metal1", tie_x, STACK_Y, -4.5)
    via(tie_x, STACK_Y, "Metal1", "Metal4")

# Ports
EDGE = 0.5
pin("Metal2", "dp", LEFT, LOW_TRACK - 0.15, LEFT + EDGE, LOW_TRACK + 0.15)
pin("Metal2", "dn", LEFT, DN_TRACK - 0.15, LEFT + EDGE, DN_TRACK + 0.15)
pin("Metal2", "qp", RIGHT - EDGE, QP_TRACK - 0.15, RIGHT, QP_TRACK + 0.15)
pin("Metal2", "qn", RIGHT - EDGE, LOW_TRACK - 0.15, RIGHT, LOW_TRACK + 0.15)
pin("Metal3", "ckp", Q5 + BASE_X - 0.2, BOTTOM, Q5 + BASE_X + 0.2, BOTTOM + EDGE)
pin("Metal3", "ckn", Q6 - BASE_X - 0.2, BOTTOM, Q6 - BASE_X + 0.2, BOTTOM + EDGE)
pin("Metal3", "vbt", -0.2, BOTTOM, 0.2, BOTTOM + EDGE)
pin("Metal4", "vcc", LEFT, VCC_STRAP[0], LEFT + EDGE, VCC_STRAP[1])
pin("Metal4", "vss", LEFT, VSS_STRAP[0], LEFT + EDGE, VSS_STRAP[1])

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
