# Offset DAC offset_dac, drawn from SG13_dev PCells with hand-placed wires.
# Coordinates are la_stage's: the unit array fills the bay that la_stage
# leaves between its tail halves (x 24.5 to 76.5, y 0 to 39.9), and the rest
# of the DAC lies below la_stage's bottom edge.
import itertools
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_cell  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "offset_dac.gds")

layout, top, canvas = new_cell("offset_dac")
box, hwire, vwire = canvas.box, canvas.hwire, canvas.vwire
via, via_array, pin = canvas.via, canvas.via_array, canvas.pin


# The shift always goes in a DVector: DTrans(x, y) with whole numbers is read
# as a rotation and a mirror flag
def place(cell, x, y, transform=pya.DTrans.R0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(transform, pya.DVector(x, y))))


def transistor(kind, width, length, fingers=1):
    return layout.create_cell(kind, "SG13_dev", {"w": width, "l": length, "ng": fingers})


def resistor(width, length):
    return layout.create_cell("rppd", "SG13_dev", {"Calculate": "l", "w": width, "l": length, "b": 0})


def activ(cell):
    """Activ extent of a PCell, in um."""
    found = pya.DBox()
    shapes = cell.begin_shapes_rec(layout.layer(1, 0))
    while not shapes.at_end():
        found += shapes.shape().dbbox().transformed(shapes.dtrans())
        shapes.next()
    return found


def contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# Schematic sizes
unit = transistor("nmos", "6u", "2u")
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
mirror = transistor("pmos", "30u", "1u")
ptat = transistor("pmos", "32u", "2u")
r1 = resistor("1u", "9.9u")
r2 = resistor("1u", "21.4u")
capacitor = layout.create_cell("cmim", "SG13_dev", {"w": "10u", "l": "10u"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
switches = {bit: transistor("nmos", f"{1.5 * (1 << bit):g}u", "0.13u", 1 << bit) for bit in range(6)}
FINGERS = [1, 1, 1, 1, 2, 4]
drivers = {bit: (transistor("nmos", f"{0.15 * (1 << bit):g}u", "0.13u", FINGERS[bit]),
                 transistor("pmos", f"{0.3 * (1 << bit):g}u", "0.13u", FINGERS[bit])) for bit in range(6)}

# Stripes of a 0.13 um PCell sit on a 0.51 um pitch from 0.15 um
STRIPE, STRIPE_PITCH = 0.15, 0.51
POLY_LEFT, POLY_WIDTH = 0.34, 0.13


# Unit array

# Four rows of sixteen units. Each column of a row pair holds two units of
# one bit, mirrored about the channel between them, so that their drains
# share one line across it. Bit 5 takes the checkerboard, and the other bits
# take pairs of places mirrored through the array's centre, so every bit
# with two or more column pairs has its centroid there.
PITCH, COLUMNS = 2.9, 16
X0 = 27.41
ROW_BOTTOM = [1.6, 12.42, 21.6, 32.42]
GATE_BUS = [0.75, 19.27, 20.75, 39.27]
TRACK_PITCH = 0.62
NETS = ["x0", "x1", "x2", "x3", "x4", "x5", "xd"]


def track(pair, net):
    return 8.15 + 20.0 * pair + TRACK_PITCH * NETS.index(net)


def column_x(column):
    return X0 + PITCH * column


places = {}
for pair in (0, 1):
    for column in range(COLUMNS):
        if (pair + column) % 2 == 0:
            places[(pair, column)] = "x5"
# The remaining places pair up through the centre, from the middle outwards
rest = sorted([(0, column) for column in range(COLUMNS) if column % 2 == 1],
              key=lambda place_: abs(place_[1] - 7.5))
share = {0: "centre", 1: "x4", 2: "x3", 3: "x4", 4: "x2", 5: "x4", 6: "x3", 7: "x4"}
for rank, (pair, column) in enumerate(rest):
    net = share[rank]
    mirrored = (1 - pair, COLUMNS - 1 - column)
    if net == "centre":
        places[(pair, column)] = ("x0", "xd")
        places[mirrored] = "x1"
    else:
        places[(pair, column)] = net
        places[mirrored] = net

for row, bottom in enumerate(ROW_BOTTOM):
    upright = row % 2 == 0
    for column in range(COLUMNS):
        x = column_x(column)
        if upright:
            place(unit, x, bottom)
        else:
            place(unit, x, bottom + 6.0, pya.DTrans.M0)

        # gate contact beyond the outer end, on the row's ng bus
        bus = GATE_BUS[row]
        if upright:
            box("GatPoly", x + 0.34, bus - 0.2, x + 2.34, bottom - 0.1)
        else:
            box("GatPoly", x + 0.34, bottom + 6.1, x + 2.34, bus + 0.2)
        contact(x + 1.34, bus)

        # source on a stack to the row's vss strap
        via(x + 0.15, bottom + 3.0, "Metal1", "Metal4")

    # Poly dummies at both ends of each row. Dummy transistors would be
    # devices of offset_dac and move every later mismatch draw of the front end.
    for left in (X0 - 2.6, column_x(COLUMNS - 1) + 2.68 + 0.6):
        box("GatPoly", left, bottom - 0.18, left + 2.0, bottom + 6.18)
    hwire("Metal1", GATE_BUS[row], 25.1, column_x(COLUMNS - 1) + 2.34)

# Drain lines across each channel, with a stack to the line's track
for (pair, column), net in places.items():
    x = column_x(column) + 2.53
    low, high = ROW_BOTTOM[2 * pair] + 6.0, ROW_BOTTOM[2 * pair + 1]
    if isinstance(net, tuple):
        lower, upper = net
        box("Metal1", x - 0.13, low - 0.1, x + 0.13, track(pair, lower) + 0.2)
        box("Metal1", x - 0.13, track(pair, upper) - 0.2, x + 0.13, high + 0.1)
        via(x, track(pair, lower), "Metal1", "Metal3")
        via(x, track(pair, upper), "Metal1", "Metal3")
    else:
        box("Metal1", x - 0.13, low - 0.1, x + 0.13, high + 0.1)
        via(x, track(pair, net), "Metal1", "Metal3")

ARRAY_RIGHT = column_x(COLUMNS - 1) + 2.68
for pair in (0, 1):
    for net in NETS:
        hwire("Metal3", track(pair, net), X0 + 0.3, ARRAY_RIGHT - 0.1)

# vss over the rows on Metal4, joined at both ends of the bay. The lowest
# strip carries la_stage's vss strap (y 0 to 2.6) across the bay.
for y1, y2 in [(0.0, 7.3), (12.7, 27.3), (32.7, 38.9)]:
    box("Metal4", 24.5, y1, 76.5, y2)
box("Metal4", 24.0, 0.0, 24.5, 2.6)
for x in (24.6, 75.4):
    box("Metal4", x, 0.0, x + 1.0, 38.9)

# Substrate ties between the two row pairs, on every fourth column boundary
TIE_Y = 20.01
for column in range(2, COLUMNS, 4):
    x = column_x(column) - 0.11
    place(ptap, x - 0.39, TIE_Y - 0.39)
    via(x, TIE_Y, "Metal1", "Metal4")

# ng: the four gate buses on a Metal2 riser at the bay's left end
NG_X = 25.3
for bus in GATE_BUS:
    via(NG_X, bus, "Metal1", "Metal2")
vwire("Metal2", NG_X, -0.4, GATE_BUS[-1])


# Switch rows and drivers under the array

# Each bit has a column: its Metal2 drop from the array at the left, the tp
# switch over the tn switch, and the two inverters under them. The drop jogs
# below the bay from its array column to its bit column, each on a level of
# its own, so no two jogs cross.
TP_BOTTOM, TN_BOTTOM = -7.6, -11.1
VBN_BAR = -13.0
P_BOTTOM, N_TOP = -16.2, -17.2
GATE_Y = -16.7
VSS_BAR = -19.2
VSS_STRAP = (-21.0, -18.6)
BOTTOM_EDGE = -41.0
LINE_WIDTH = 1.0
JOG_PITCH = 0.72

# x5 carries 32 units, 0.90 mA at ff_cold: 0.6 um of Metal2 and two cuts
# from each channel's track
WIDE = {"x5": 0.6}


def jog_level(level):
    return -1.2 - JOG_PITCH * level


def switch(cell, x, bottom, gate_x, bus_width=0.4):
    """A switch PCell: even stripes on its Metal2 x bus, odd ones on the Metal3 line of
    the row, fingers joined by a poly bar under the row with a contact at gate_x.
    Returns the stripes' x."""
    fingers = round((activ(cell).width() - 0.3) / STRIPE_PITCH)
    place(cell, x, bottom)
    stripes = [x + STRIPE + STRIPE_PITCH * index for index in range(fingers + 1)]
    for index, stripe in enumerate(stripes):
        if index % 2 == 0:
            via(stripe, bottom + 0.35, "Metal1", "Metal2")
        else:
            via(stripe, bottom + 1.15, "Metal1", "Metal3")
    hwire("Metal2", bottom + 0.35, x - 0.6, stripes[-1] - (0 if fingers % 2 == 0 else STRIPE_PITCH), bus_width)
    gate_y = bottom - 0.6
    left = min(x + POLY_LEFT, gate_x - 0.2)
    right = max(x + POLY_LEFT + STRIPE_PITCH * (fingers - 1) + POLY_WIDTH, gate_x + 0.2)
    box("GatPoly", left, gate_y - 0.25, right, bottom - 0.15)
    contact(gate_x, gate_y)
    box("Metal1", gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
    return stripes


def inverter(bit, x):
    """One inverter of a bit at x: its NMOS under its PMOS on one gate, the gate contact
    left of them on Metal2. Returns the drains' x and the right edge."""
    n_cell, p_cell = drivers[bit]
    n_box, p_box = activ(n_cell), activ(p_cell)
    fingers = FINGERS[bit]
    narrow = fingers == 1 and n_box.width() > p_box.width() + 0.03
    n_height = 0.3 if narrow else n_box.height()
    place(p_cell, x, P_BOTTOM)
    n_y = N_TOP - n_height
    place(n_cell, x, n_y)
    gate_x = x - 0.45

    # gates: the fingers joined between the rows, and the contact
    n_poly = 0.37 if narrow else POLY_LEFT
    right = x + max(n_poly, POLY_LEFT) + STRIPE_PITCH * (fingers - 1) + POLY_WIDTH
    box("GatPoly", gate_x - 0.15, GATE_Y - 0.25, right, GATE_Y + 0.25)
    for index in range(fingers):
        box("GatPoly", x + POLY_LEFT + STRIPE_PITCH * index, GATE_Y,
            x + POLY_LEFT + STRIPE_PITCH * index + POLY_WIDTH, P_BOTTOM)
        box("GatPoly", x + n_poly + STRIPE_PITCH * index, N_TOP,
            x + n_poly + STRIPE_PITCH * index + POLY_WIDTH, GATE_Y)
    contact(gate_x, GATE_Y)
    via(gate_x, GATE_Y, "Metal1", "Metal2")

    # sources out to the rails, drains joined on Metal2
    p_stripes = [x + STRIPE + STRIPE_PITCH * index for index in range(fingers + 1)]
    n_stripes = [x + 0.15, x + 0.72] if narrow else p_stripes
    drains = []
    for index in range(fingers + 1):
        if index % 2 == 0:
            box("Metal1", n_stripes[index] - 0.1, VSS_BAR, n_stripes[index] + 0.1, n_y + 0.1)
            box("Metal1", p_stripes[index] - 0.1, P_BOTTOM + p_box.height() - 0.1,
                p_stripes[index] + 0.1, VBN_BAR)
        else:
            n_mid = n_y + n_height / 2
            p_mid = P_BOTTOM + p_box.height() / 2
            via(n_stripes[index], n_mid, "Metal1", "Metal2")
            via(p_stripes[index], p_mid, "Metal1", "Metal2")
            box("Metal2", min(n_stripes[index], p_stripes[index]) - 0.2, n_mid - 0.2,
                max(n_stripes[index], p_stripes[index]) + 0.2, p_mid + 0.2)
            drains.append(max(n_stripes[index], p_stripes[index]))
    return drains, x + max(n_box.width(), p_box.width())


# Bit columns from left to right, with the array column of each drop
ORDER = ["x5", "x4", "x3", "x2", "x1", "x0", "xd"]
DROP_COLUMN = {net: 1 + 2 * index for index, net in enumerate(ORDER)}
COLUMN_LEFT = 17.0
COLUMN_GAP = 0.6
dummy_switch = transistor("nmos", "1.5u", "0.13u")

left = COLUMN_LEFT
drops = {}
for net in ORDER:
    drop_x = left + 0.2
    switch_x = left + 0.8
    drops[net] = (column_x(DROP_COLUMN[net]) + 1.34, drop_x)
    if net == "xd":
        # the dummy unit's switch to tn, held on from vbn
        gate_x = switch_x + 0.4
        switch(dummy_switch, switch_x, TN_BOTTOM, gate_x)
        box("Metal1", gate_x - 0.2, VBN_BAR, gate_x + 0.2, TN_BOTTOM - 0.6)
        last_right = switch_x + 1.2
        break
    bit = int(net[1])
    first = left + 1.4
    first_drains, first_edge = inverter(bit, first)
    db_x = first_edge + 0.6
    second = db_x + 1.2
    second_drains, second_edge = inverter(bit, second)
    switch_right = switch_x + activ(switches[bit]).width()
    dd_x = max(second_edge + 0.6, switch_right + 0.6)

    # d in from the bottom edge, db to the tn gate and the second inverter, dd to the tp gate
    vwire("Metal2", first - 0.45, BOTTOM_EDGE, GATE_Y)
    pin("Metal2", f"d{bit}", first - 0.65, BOTTOM_EDGE, first - 0.25, BOTTOM_EDGE + 0.5)
    hwire("Metal2", GATE_Y, first_drains[0], second - 0.45)
    hwire("Metal2", GATE_Y, second_drains[0], dd_x)
    switch(switches[bit], switch_x, TN_BOTTOM, db_x, WIDE.get(net, 0.4))
    via(db_x, TN_BOTTOM - 0.6, "Metal1", "Metal2")
    vwire("Metal2", db_x, GATE_Y, TN_BOTTOM - 0.6)
    switch(switches[bit], switch_x, TP_BOTTOM, dd_x, WIDE.get(net, 0.4))
    via(dd_x, TP_BOTTOM - 0.6, "Metal1", "Metal2")
    vwire("Metal2", dd_x, GATE_Y, TP_BOTTOM - 0.6)
    tp_right = switch_right

    # vbn well tie at the column's left, substrate tie and vss stack at its right
    place(ntap, left, VBN_BAR - 0.5)
    place(ptap, dd_x - 0.59, VSS_BAR - 1.0)
    box("Metal1", dd_x - 0.45, VSS_BAR - 0.86, dd_x + 0.05, VSS_BAR)
    via(dd_x - 0.2, VSS_BAR, "Metal1", "Metal4")
    last_right = dd_x + 0.3
    left = last_right + COLUMN_GAP


# Jog levels: each drop runs down from its array column to its level, across
# to its bit column and down to the tn bus. A search picks levels where no
# jog crosses another drop's riser.
def crossings(levels):
    count = 0
    for net, level in levels.items():
        a, b = drops[net]
        low, high = min(a, b) - 0.61, max(a, b) + 0.61
        for other, other_level in levels.items():
            if other == net:
                continue
            oa, ob = drops[other]
            x = oa if other_level > level else ob
            if low < x < high:
                count += 1
    return count


best = None
for order in itertools.permutations(range(len(ORDER))):
    levels = dict(zip(ORDER, order))
    if crossings(levels) == 0:
        best = levels
        break
if best is None:
    raise RuntimeError("no jog levels without a crossing")

for net, level in best.items():
    array_x, drop_x = drops[net]
    width = WIDE.get(net, 0.4)
    for pair in (0, 1):
        if net in WIDE:
            via_array(array_x, track(pair, net), 2, 1, "Metal2", "Metal3")
        else:
            via(array_x, track(pair, net), "Metal2", "Metal3")
    vwire("Metal2", array_x, jog_level(level), track(1, net), width)
    hwire("Metal2", jog_level(level), drop_x, array_x, width)
    vwire("Metal2", drop_x, TN_BOTTOM + 0.35, jog_level(level), width)

# tp and tn lines along their rows, up to la_stage's risers. Each carries the
# whole DAC at most, 1.80 mA at ff_cold, on 1 um of Metal3 and 2 um risers.
hwire("Metal3", TP_BOTTOM + 1.15, COLUMN_LEFT + 0.8, tp_right, LINE_WIDTH)
hwire("Metal3", TN_BOTTOM + 1.15, COLUMN_LEFT + 0.8, 78.0, LINE_WIDTH)
box("Metal3", 22.0, TP_BOTTOM + 1.15 - 0.5, 24.0, 0.5)
box("Metal3", 77.0, TN_BOTTOM + 1.15 - 0.5, 79.0, 0.5)
pin("Metal3", "tp", 22.0, 0.0, 24.0, 0.5)
pin("Metal3", "tn", 77.0, 0.0, 79.0, 0.5)

# Rails of the drivers: vbn on Metal1 with the well over the PMOS row, vss
# on Metal1 with a Metal4 strap under it
hwire("Metal1", VBN_BAR, 0.3, last_right, 0.3)
box("NWell", COLUMN_LEFT - 1.5, P_BOTTOM - 0.31, last_right, VBN_BAR + 0.74)
hwire("Metal1", VSS_BAR, COLUMN_LEFT, last_right, 0.3)


# Reference: Q1 on R1 at the right of the drivers, then the PMOS mirrors,
# R2, the NMOS reference diodes and C1

RIGHT = 137.0
VCC_STRAP = (-40.5, -37.9)
box("Metal4", 0.0, VSS_STRAP[0], 124.0, VSS_STRAP[1])
# the array's vss joins the drivers' strap down both ends of the bay
for x in (24.6, 75.4):
    box("Metal4", x, VSS_STRAP[0], x + 1.0, 0.5)
box("Metal4", 89.0, VCC_STRAP[0], RIGHT, VCC_STRAP[1])

# Q1, its base on the vbn bar, emitter down to R1
Q1_X, Q1_Y = 84.0, VBN_BAR + 1.14
place(npn, Q1_X, Q1_Y)
hwire("Metal1", VBN_BAR, 0.3, Q1_X, 0.3)
R1_X, R1_Y = Q1_X - 0.5, -27.0
place(r1, R1_X, R1_Y)
vwire("Metal2", Q1_X, R1_Y + 9.9 + 0.28, Q1_Y - 0.5)
via(Q1_X, R1_Y + 9.9 + 0.28, "Metal1", "Metal2")
via(Q1_X, R1_Y - 0.28, "Metal1", "Metal4")
vwire("Metal4", Q1_X, R1_Y - 0.28, VSS_STRAP[0] + 0.5)

# PMOS: M1 (pg diode), M2, then M112 in four fingers, sources down to vcc
P_TOP = -5.0
PMOS_X = [90.0, 93.0, 96.0, 99.0, 102.0, 105.0]
for index, x in enumerate(PMOS_X):
    cell = mirror if index < 2 else ptat
    length = 1.0 if index < 2 else 2.0
    height = 30.0 if index < 2 else 32.0
    place(cell, x, P_TOP - height)
    drain = x + length + 0.53
    gate = x + 0.34 + length / 2
    box("Metal1", x + 0.07, VCC_STRAP[1] - 0.2, x + 0.23, P_TOP - height + 0.1)
    via(x + 0.15, VCC_STRAP[1] - 0.2, "Metal1", "Metal4")
    box("GatPoly", x + 0.34, P_TOP + 0.1, x + 0.34 + length, P_TOP + 0.62)
    if index != 1:
        contact(gate, P_TOP + 0.4)
        box("Metal1", gate - 0.2, P_TOP + 0.2, gate + 0.2, P_TOP + 0.6)
    if index == 0:
        box("Metal1", drain - 0.08, P_TOP - 0.1, drain + 0.08, P_TOP + 0.6)
        hwire("Metal1", P_TOP + 0.4, gate, drain, 0.4)
    else:
        via(drain, P_TOP - 0.5, "Metal1", "Metal2")
    if index >= 2:
        via(gate, P_TOP + 0.4, "Metal1", "Metal2")

    # a well tie above each finger on its source
    place(ntap, x - 0.35, P_TOP + 1.2)
    box("Metal1", x + 0.07, P_TOP - 0.1, x + 0.23, P_TOP + 1.5)
box("GatPoly", PMOS_X[0] + 1.34, P_TOP + 0.1, PMOS_X[1] + 0.34, P_TOP + 0.62)
well_left, well_right = PMOS_X[0] - 0.31, PMOS_X[-1] + 2.68 + 0.31
for x in PMOS_X:
    place(ntap, x + 0.5, VCC_STRAP[1] - 0.7)
box("NWell", well_left - 1.6, VCC_STRAP[1] - 0.94, well_right, P_TOP + 2.44)
hwire("Metal1", VCC_STRAP[1] - 0.2, PMOS_X[0], PMOS_X[-1] + 2.6, 0.4)

# pg from Q1's collector over to the mirror gates on Metal3
PG_Y = P_TOP + 0.4
via(Q1_X, Q1_Y + 1.3, "Metal1", "Metal3")
vwire("Metal3", Q1_X, Q1_Y + 1.3, PG_Y)
hwire("Metal3", PG_Y, Q1_X, PMOS_X[0] + 0.84)
via(PMOS_X[0] + 0.84, PG_Y, "Metal1", "Metal3")

# rd from the mirror drains to R2's head
R2_X, R2_Y = 109.5, -30.0
place(r2, R2_X, R2_Y)
rd_head = R2_Y + 21.4 + 0.28
hwire("Metal2", P_TOP - 0.5, PMOS_X[1] + 1.53, R2_X + 0.5)
vwire("Metal2", R2_X + 0.5, rd_head, P_TOP - 0.5)
via(R2_X + 0.5, rd_head, "Metal1", "Metal2")

# Reference diodes, two rows of four with the vss strap between them
DIODE_X = [112.5 + 2.9 * index for index in range(4)]
DIODE_ROWS = [-17.0, -27.0]
for bottom in DIODE_ROWS:
    for x in DIODE_X:
        place(unit, x, bottom)
        box("GatPoly", x + 0.34, bottom + 6.1, x + 2.34, bottom + 6.8)
        contact(x + 1.34, bottom + 6.6)
        box("Metal1", x + 2.45, bottom + 5.9, x + 2.61, bottom + 6.8)
        via(x + 0.15, bottom + 3.0, "Metal1", "Metal4")
    hwire("Metal1", bottom + 6.6, DIODE_X[0] - 0.9, DIODE_X[-1] + 2.61)
    via(DIODE_X[0] - 0.9, bottom + 6.6, "Metal1", "Metal2")
    box("Metal4", DIODE_X[0] - 0.3, bottom + 0.5, DIODE_X[-1] + 2.9, bottom + 5.5)
box("Metal4", DIODE_X[0] - 0.3, DIODE_ROWS[1] + 0.5, DIODE_X[0] + 0.7, DIODE_ROWS[0] + 5.5)
for x in (DIODE_X[0] + 1.3, DIODE_X[2] + 1.3):
    place(ptap, x - 0.39, -18.5 - 0.39)
    via(x, -18.5, "Metal1", "Metal4")

# ng: the diode gates and R2's foot, and the array's riser on Metal1 above the drivers
NG_RISER = DIODE_X[0] - 0.9
vwire("Metal2", NG_RISER, R2_Y - 0.28, -0.4)
hwire("Metal2", R2_Y - 0.28, R2_X + 0.5, NG_RISER)
via(R2_X + 0.5, R2_Y - 0.28, "Metal1", "Metal2")
via(NG_X, -0.4, "Metal1", "Metal2")
via(NG_RISER, -0.4, "Metal1", "Metal2")
hwire("Metal1", -0.4, NG_X, NG_RISER)

# C1 from vbp to vcc: its top plate from the M112 gates on Metal3, its
# bottom plate on Via4 to a vcc patch that drops to the strap
CAP_X, CAP_Y = 125.5, -12.0
place(capacitor, CAP_X, CAP_Y)
VBP_Y = P_TOP + 0.4
via(PMOS_X[-1] + 1.34 + 0.9, VBP_Y, "Metal2", "Metal3")
hwire("Metal2", VBP_Y, PMOS_X[2] + 1.34, PMOS_X[-1] + 1.34 + 0.9)
LANDING = CAP_X - 1.5
hwire("Metal3", VBP_Y, PMOS_X[-1] + 1.34 + 0.9, RIGHT)
via(LANDING, VBP_Y, "Metal3", "Metal4")
box("Via4", LANDING - 0.095, VBP_Y - 0.095, LANDING + 0.095, VBP_Y + 0.095)
box("Metal5", LANDING - 0.35, VBP_Y - 0.35, LANDING + 0.35, VBP_Y + 0.35)
box("TopVia1", LANDING - 0.21, VBP_Y - 0.21, LANDING + 0.21, VBP_Y + 0.21)
box("TopMetal1", LANDING - 0.85, VBP_Y - 0.85, CAP_X + 1.0, VBP_Y + 0.85)
box("Metal4", CAP_X - 0.3, CAP_Y - 0.3, CAP_X + 10.3, CAP_Y + 3.0)
for k in range(9):
    x = CAP_X + 1.0 + k * 1.0
    box("Via4", x - 0.095, CAP_Y + 0.905, x + 0.095, CAP_Y + 1.095)
box("Metal4", CAP_X + 8.8, VCC_STRAP[0], CAP_X + 10.3, CAP_Y)

# Ports
pin("Metal2", "vbn", 0.0, VBN_BAR - 0.2, 0.5, VBN_BAR + 0.2)
via(0.5, VBN_BAR, "Metal1", "Metal2")
pin("Metal3", "vbp", RIGHT - 0.5, VBP_Y - 0.2, RIGHT, VBP_Y + 0.2)
pin("Metal4", "vcc", RIGHT - 0.5, VCC_STRAP[0], RIGHT, VCC_STRAP[1])
pin("Metal4", "vss", 0.0, VSS_STRAP[0], 0.5, VSS_STRAP[1])

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print("wrote", out_path)
