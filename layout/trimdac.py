import sys

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# ARRAY PLACEMENT
# Row 0 is at the bottom. Every bit and the reference are mirrored about both centre lines, so a
# linear gradient along either axis cancels within each of them. The nine groups of four sites
# off those lines go four to bit 4, three to the reference and one each to bits 3 and 2, at mixed
# distances from the centre. The pairs on the centre row and column take bit 1, the two spare
# sites (dummies) and the rest of bit 3 and the reference. Bit 0 is in the middle.
PLACEMENT = [
    "r4rxr4r",
    "434r434",
    "r42324r",
    "3r101r3",
    "r42324r",
    "434r434",
    "r4rxr4r",
]
NETS = {"r": "iref", "0": "drain0", "1": "drain1", "2": "drain2", "3": "drain3", "4": "drain4", "x": "vss"}

PITCH_X = 17.2
PITCH_Y = 8.0
SITES = 9
# Every pair of tracks has a grounded met2 shield between it. A drain net sits on iout or on dump
# depending on the code, so coupling between two drain tracks is capacitance from in to pre in
# parallel with the preamplifier's 0.2 pF Cf, and coupling into iref kicks every unit's gate at a
# code change. The wide shield also covers the cascodes' drain rows, which no track may cross.
TRACK_Y = {"iref": 0.3, "drain0": 1.44, "drain1": 2.58, "drain4": 4.52, "drain3": 5.66, "drain2": 6.8}
SHIELDS = [(0.87, 0.16), (2.01, 0.16), (3.55, 0.56), (5.09, 0.16), (6.23, 0.16)]
BUS_PITCH = 2.4
BUS_ORDER = ["iref", "drain4", "drain3", "drain2", "drain1", "drain0"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("trimdac")


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cuts(layer, x1, y1, x2, y2, size, space, margin_x, margin_y):
    pitch = size + space
    count_x = max(1, int((x2 - x1 - 2 * margin_x + space) / pitch + 1e-6))
    count_y = max(1, int((y2 - y1 - 2 * margin_y + space) / pitch + 1e-6))
    start_x = (x1 + x2 - count_x * pitch + space) / 2
    start_y = (y1 + y2 - count_y * pitch + space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * pitch, start_y + j * pitch
            box(layer, x, y, x + size, y + size)


# CONTACTS
def diffusion_contact(x1, y1, x2, y2, metal=True):
    """Licons, li and optionally met1 over a source or drain strip 0.29 um across."""
    if y2 - y1 >= x2 - x1:
        cx = (x1 + x2) / 2
        cuts(LICON, cx - 0.085, y1, cx + 0.085, y2, 0.17, 0.17, 0, 0.075)
        box(LI, cx - 0.085, y1 - 0.01, cx + 0.085, y2 + 0.01)
        if metal:
            cuts(MCON, cx - 0.085, y1, cx + 0.085, y2, 0.17, 0.19, 0, 0.07)
            box(MET1, cx - 0.115, y1 - 0.01, cx + 0.115, y2 + 0.01)
    else:
        cy = (y1 + y2) / 2
        cuts(LICON, x1, cy - 0.085, x2, cy + 0.085, 0.17, 0.17, 0.075, 0)
        box(LI, x1 - 0.01, cy - 0.085, x2 + 0.01, cy + 0.085)
        if metal:
            cuts(MCON, x1, cy - 0.085, x2, cy + 0.085, 0.17, 0.19, 0.07, 0)
            box(MET1, x1 - 0.01, cy - 0.115, x2 + 0.01, cy + 0.115)


def poly_contact(cx, cy, metal_wide=0.145):
    box(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box(NPC, cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
    box(LI, cx - 0.165, cy - 0.085, cx + 0.165, cy + 0.085)
    box(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box(MET1, cx - metal_wide, cy - 0.115, cx + metal_wide, cy + 0.115)


def via1(cx, cy):
    box(VIA1, cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
    box(MET1, cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)
    box(MET2, cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)


def via2(cx, cy):
    box(VIA2, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    box(MET2, cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
    box(MET3, cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)


def tap_ring(x1, y1, x2, y2, width=0.5):
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for sx1, sy1, sx2, sy2 in sides:
        box(TAP, sx1, sy1, sx2, sy2)
        box(PSDM, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
        box(LI, sx1, sy1, sx2, sy2)
        box(MET1, sx1, sy1, sx2, sy2)
        cuts(LICON, sx1, sy1, sx2, sy2, 0.17, 0.17, 0.25, 0.25)
        cuts(MCON, sx1, sy1, sx2, sy2, 0.17, 0.19, 0.25, 0.25)


# UNIT CELL
# A self-cascoded sink: the W = 2, L = 16 sink below and the W = 7, L = 1 cascode above it,
# turned so that its current flows upwards. One poly plate carries both gates.
def unit(ox, oy, net):
    box(DIFF, ox, oy, ox + 16.58, oy + 2)
    box(POLY, ox + 0.29, oy - 0.13, ox + 16.29, oy + 2.13)
    box(DIFF, ox + 9.58, oy + 2.4, ox + 16.58, oy + 3.98)
    box(POLY, ox + 0.29, oy + 2.69, ox + 16.71, oy + 3.69)
    box(POLY, ox + 0.29, oy + 2.0, ox + 9.38, oy + 2.69)

    diffusion_contact(ox, oy, ox + 0.29, oy + 2)
    diffusion_contact(ox + 16.29, oy, ox + 16.58, oy + 2, metal=False)
    diffusion_contact(ox + 9.58, oy + 2.4, ox + 16.58, oy + 2.69, metal=False)
    diffusion_contact(ox + 9.58, oy + 3.69, ox + 16.58, oy + 3.98)
    poly_contact(ox + 1.085, oy + 2.985, metal_wide=0.16)

    # sink drain to cascode source
    box(LI, ox + 16.35, oy + 2.0, ox + 16.52, oy + 2.63)
    box(MET1, ox + 0.03, oy - 0.9, ox + 0.26, oy + 2.0)

    if net == "vss":
        box(LI, ox + 16.35, oy + 2.0, ox + 16.52, oy + 3.92)
        box(MET1, ox + 0.03, oy + 2.0, ox + 0.26, oy + 3.95)
        box(MET1, ox + 0.03, oy + 3.72, ox + 16.59, oy + 3.95)
        box(MET1, ox + 0.925, oy + 2.87, ox + 1.245, oy + 3.95)
    else:
        box(MET1, ox + 0.925, oy + 0.14, ox + 1.245, oy + 3.1)
        via1(ox + 1.085, oy + TRACK_Y["iref"])
        track = oy + TRACK_Y[net]
        box(MET1, ox + 10.0, min(track - 0.16, oy + 3.72), ox + 10.32, max(track + 0.16, oy + 3.95))
        via1(ox + 10.16, track)


def site_net(row, column):
    if row in (0, SITES - 1) or column in (0, SITES - 1):
        return "vss"
    return NETS[PLACEMENT[row - 1][column - 1]]


# ARRAY
array_right = (SITES - 1) * PITCH_X + 16.71
array_top = (SITES - 1) * PITCH_Y + 3.98
ring = (-1.6, -2.5, array_right + 1.6, array_top + 1.6)
bus_x = {net: ring[2] + 1.6 + BUS_PITCH * index for index, net in enumerate(BUS_ORDER)}
bus_points = {net: [] for net in BUS_ORDER}

for row in range(SITES):
    for column in range(SITES):
        unit(column * PITCH_X, row * PITCH_Y, site_net(row, column))
    box(NSDM, -0.3, row * PITCH_Y - 0.25, array_right - 0.13 + 0.3, row * PITCH_Y + 4.23)

    # Magic's latch-up rule wants a substrate tap within 15 um of every n-diffusion, so every
    # row's vss rail sits on a tap strip.
    bottom, top_edge = row * PITCH_Y - 0.85, row * PITCH_Y - 0.45
    box(MET1, ring[0], bottom - 0.05, ring[2], top_edge + 0.05)
    box(TAP, ring[0], bottom, ring[2], top_edge)
    box(PSDM, ring[0], bottom - 0.125, ring[2], top_edge + 0.125)
    box(LI, ring[0], bottom, ring[2], top_edge)
    cuts(LICON, ring[0] + 0.6, bottom, ring[2] - 0.6, top_edge, 0.17, 0.17, 0.1, 0.1)
    cuts(MCON, ring[0] + 0.6, bottom, ring[2] - 0.6, top_edge, 0.17, 0.19, 0.1, 0.1)

    if row not in (0, SITES - 1):
        for offset, half in SHIELDS:
            shield = row * PITCH_Y + offset
            box(MET2, ring[0], shield - half, bus_x[BUS_ORDER[-1]] + 0.3, shield + half)
            via1(ring[0] + 0.25, shield)
            via1(ring[2] - 0.25, shield)

    for net in BUS_ORDER:
        columns = [column for column in range(SITES) if site_net(row, column) == net
                   or (net == "iref" and site_net(row, column) != "vss")]
        if not columns:
            continue
        track = row * PITCH_Y + TRACK_Y[net]
        start = min(columns) * PITCH_X + (0.925 if net == "iref" else 10.0)
        box(MET2, start, track - 0.16, bus_x[net] + 0.3, track + 0.16)
        via2(bus_x[net], track)
        bus_points[net].append(track)

tap_ring(*ring)

# SWITCHES AND DRIVERS
# Five slices, bit 0 at the bottom. In each, inverter A turns trim into the dump switch's gate
# and inverter B drives the steering switch. Both switches share the bit's diffusion.
# The slices share the row pitch, and this origin puts each slice's drain line, 0.3 um below
# the slice, in the gap above a row's top track, where it crosses no track on its way.
origin_x = bus_x["drain0"] + 3.5
origin_y = 15.85
INVERTER_A, INVERTER_B, SWITCH, VDD_BAR = 2.0, 3.5, 5.5, 0.6
switch_ring = (origin_x - 1.5, origin_y - 2.5, origin_x + 8.9, origin_y + 4 * PITCH_Y + 5.4)


def inverter(x, y):
    box(DIFF, x, y, x + 0.73, y + 0.42)
    box(DIFF, x, y + 1.7, x + 0.73, y + 2.54)
    box(POLY, x + 0.29, y - 0.13, x + 0.44, y + 2.67)
    box(POLY, x - 0.05, y + 0.78, x + 0.44, y + 1.16)
    poly_contact(x + 0.115, y + 0.97)
    for bottom, top_edge in ((0, 0.42), (1.7, 2.54)):
        diffusion_contact(x, y + bottom, x + 0.29, y + top_edge)
        diffusion_contact(x + 0.44, y + bottom, x + 0.73, y + top_edge)
    box(MET1, x + 0.03, y - 0.75, x + 0.26, y + 0.2)
    box(MET1, x + 0.03, y + 2.3, x + 0.26, y + 3.3)
    box(MET1, x + 0.47, y, x + 0.70, y + 2.54)


for bit in range(5):
    x0, y0 = origin_x, origin_y + bit * PITCH_Y
    xa, xb, xs = x0 + INVERTER_A, x0 + INVERTER_B, x0 + SWITCH

    inverter(xa, y0)
    inverter(xb, y0)
    box(MET1, xa - 0.6, y0 + 0.855, xa + 0.26, y0 + 1.085)
    label(MET1, f"trim{bit}", xa - 0.4, y0 + 0.97)
    box(MET1, xa + 0.47, y0 + 0.855, xb + 0.26, y0 + 1.085)

    # steering pair: iout, steer gate, drain, dump gate, dump
    box(DIFF, xs, y0, xs + 1.87, y0 + 1)
    for gate in (0.29, 1.08):
        box(POLY, xs + gate, y0 - 0.13, xs + gate + 0.5, y0 + 1.44)
        box(LICON, xs + gate + 0.165, y0 + 1.19, xs + gate + 0.335, y0 + 1.36)
        box(NPC, xs + gate + 0.065, y0 + 1.09, xs + gate + 0.435, y0 + 1.46)
        box(LI, xs + gate, y0 + 1.19, xs + gate + 0.5, y0 + 1.36)
        box(MCON, xs + gate + 0.165, y0 + 1.19, xs + gate + 0.335, y0 + 1.36)
    for left in (0, 0.79, 1.58):
        diffusion_contact(xs + left, y0, xs + left + 0.29, y0 + 1)

    box(MET1, xb + 0.47, y0 + 1.16, xs + 0.77, y0 + 1.39)
    box(MET1, xs + 1.17, y0 + 1.16, xs + 1.49, y0 + 1.87)
    via1(xa + 0.585, y0 + 1.71)
    via1(xs + 1.33, y0 + 1.71)
    box(MET2, xa + 0.425, y0 + 1.55, xs + 1.49, y0 + 1.87)

    box(MET1, xs + 0.775, y0 - 0.47, xs + 1.095, y0 - 0.05)
    box(MET1, xs + 0.82, y0 - 0.06, xs + 1.05, y0 + 0.1)
    via1(xs + 0.935, y0 - 0.3)
    drain = f"drain{bit}"
    box(MET2, bus_x[drain] - 0.3, y0 - 0.47, xs + 1.095, y0 - 0.13)
    via2(bus_x[drain], y0 - 0.3)
    bus_points[drain].append(y0 - 0.3)

    for column in (0.145, 1.725):
        via1(xs + column, y0 + 0.5)
        via2(xs + column, y0 + 0.5)

    # wells, implants and supply rails
    box(NSDM, xa - 0.125, y0 - 0.125, xs + 1.995, y0 + 1.125)
    box(PSDM, xa - 0.125, y0 + 1.575, xb + 0.855, y0 + 2.665)
    box(NWELL, xa - 0.4, y0 + 1.4, xb + 1.03, y0 + 3.85)
    box(TAP, xa - 0.1, y0 + 3.22, xb + 0.83, y0 + 3.63)
    box(NSDM, xa - 0.225, y0 + 3.095, xb + 0.955, y0 + 3.755)
    cuts(LICON, xa - 0.1, y0 + 3.22, xb + 0.83, y0 + 3.63, 0.17, 0.17, 0.12, 0.12)
    box(LI, xa - 0.1, y0 + 3.22, xb + 0.83, y0 + 3.63)
    cuts(MCON, xa - 0.1, y0 + 3.22, xb + 0.83, y0 + 3.63, 0.17, 0.19, 0.12, 0.12)
    box(MET1, x0 + VDD_BAR - 0.25, y0 + 3.2, xb + 0.9, y0 + 3.65)
    via1(x0 + VDD_BAR, y0 + 3.425)
    via2(x0 + VDD_BAR, y0 + 3.425)
    box(MET1, switch_ring[0], y0 - 1.2, switch_ring[2], y0 - 0.7)

tap_ring(*switch_ring)

# BUSES AND PORTS
for net in BUS_ORDER:
    box(MET3, bus_x[net] - 0.3, min(bus_points[net]) - 0.3, bus_x[net] + 0.3, max(bus_points[net]) + 0.3)
label(MET3, "iref", bus_x["iref"], max(bus_points["iref"]))

# grounded met3 between the buses, tied to the row shields below
low = min(min(points) for points in bus_points.values()) - 0.3
high = max(max(points) for points in bus_points.values()) + 0.3
high = max(high, (SITES - 2) * PITCH_Y + SHIELDS[3][0] + 0.3)
for left in BUS_ORDER[:-1]:
    x = bus_x[left] + BUS_PITCH / 2
    box(MET3, x - 0.15, low, x + 0.15, high)
    for row in range(1, SITES - 1):
        via2(x, row * PITCH_Y + SHIELDS[3][0])

port_top = switch_ring[3] + 1.0
for name, column in (("iout", 0.145), ("dump", 1.725)):
    x = origin_x + SWITCH + column
    box(MET3, x - 0.2, origin_y + 0.3, x + 0.2, port_top)
    label(MET3, name, x, port_top - 0.3)
# A grounded met3 line between iout and dump keeps them from adding to Cf
x = origin_x + SWITCH + 0.935
box(MET3, x - 0.15, origin_y - 1.15, x + 0.15, port_top - 0.6)
for bit in range(5):
    via1(x, origin_y + bit * PITCH_Y - 0.95)
    via2(x, origin_y + bit * PITCH_Y - 0.95)

x = origin_x + VDD_BAR
box(MET3, x - 0.2, origin_y + 3.2, x + 0.2, port_top)
label(MET3, "vdd", x, port_top - 0.3)

box(MET1, ring[2] - 0.5, switch_ring[1], switch_ring[0] + 0.5, switch_ring[1] + 0.5)
label(MET1, "vss", ring[0] + 0.25, ring[1] + 0.25)

layout.write(sys.argv[1])
