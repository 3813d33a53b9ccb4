"""Preamplifier core of lagless-preamp, drawn with klayout.db on sky130A layers."""
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NPC, NSDM, PSDM, LVTN, RPM, POLYRES = (95, 20), (93, 44), (94, 20), (125, 44), (86, 20), (66, 13)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# CUTS: size, space, enclosure by the layer below, enclosure by the layer above
CUTS = {
    MCON: (0.17, 0.19, 0.0, 0.06, LI, MET1),
    VIA1: (0.15, 0.17, 0.085, 0.085, MET1, MET2),
    VIA2: (0.20, 0.20, 0.085, 0.085, MET2, MET3),
    VIA3: (0.20, 0.20, 0.09, 0.065, MET3, MET4),
}
SD = 0.29  # contact column between gates: licon and 0.06 to each gate

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("preamp")


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    top.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def label(layer, x, y, text):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def array(cut, x1, y1, x2, y2, size, space):
    """Cuts centred in a box, as many as fit."""
    pitch = size + space
    columns = max(int((x2 - x1 - size) / pitch + 1e-9) + 1, 1)
    rows = max(int((y2 - y1 - size) / pitch + 1e-9) + 1, 1)
    left = (x1 + x2 - (columns - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cut, x, y, x + size, y + size)


def via(cut, x1, y1, x2, y2):
    """Cuts of one kind over a box, with both metals enclosing them."""
    size, space, below, above, lower, upper = CUTS[cut]
    margin = max(below, above)
    array(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)
    box(lower, x1, y1, x2, y2)
    box(upper, x1, y1, x2, y2)


def stack(x, y, low, high, width=0.6, height=0.6):
    """Via stack centred on (x, y) from one metal up to another."""
    order = [MET1, MET2, MET3, MET4]
    cuts = {MET1: VIA1, MET2: VIA2, MET3: VIA3}
    for layer in order[order.index(low):order.index(high)]:
        via(cuts[layer], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def mos(x0, y0, w, l, nf, kind, lvt=False, dummies=False, bus=1.0, tie=None, buses=True):
    """Fingered transistor with its sources and drains on two met2 buses and its gates on a met1 bar."""
    ends = 1 if dummies else 0
    fingers = nf + 2 * ends
    pitch = l + SD
    width = fingers * l + (fingers + 1) * SD
    diff = box(DIFF, x0, y0, x0 + width, y0 + w)
    box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    if lvt:
        box(LVTN, x0 - 0.18, y0 - 0.18, x0 + width + 0.18, y0 + w + 0.18)

    # Buses over the diffusion: source low, drain high
    source = (x0, y0 + 0.25, x0 + width, y0 + 0.25 + bus)
    drain = (x0, y0 + w - 0.25 - bus, x0 + width, y0 + w - 0.25)

    # Contact columns
    rows = int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1
    first = y0 + (w - (rows - 1) * 0.34 - 0.17) / 2
    for column in range(fingers + 1):
        cx = x0 + column * pitch
        for row in range(rows):
            box(LICON, cx + 0.06, first + row * 0.34, cx + 0.23, first + row * 0.34 + 0.17)
        li_low, li_high = first - 0.08, first + (rows - 1) * 0.34 + 0.17 + 0.08
        box(LI, cx + 0.06, li_low, cx + 0.23, li_high)
        array(MCON, cx + 0.06, li_low + 0.06, cx + 0.23, li_high - 0.06, 0.17, 0.19)
        box(MET1, cx + 0.015, li_low, cx + 0.275, li_high)
        if ends and column in (0, fingers):
            box(LI, cx + 0.06, tie, cx + 0.23, li_high)
            continue
        net = source if (column - ends) % 2 == 0 else drain
        if buses:
            array(VIA1, cx + 0.07, net[1] + 0.1, cx + 0.22, net[3] - 0.1, 0.15, 0.17)
    if buses:
        box(MET2, *source)
        box(MET2, *drain)

    # Gates, with the active ones joined by a poly bar above the diffusion
    bar_low = y0 + w + 0.35
    for finger in range(fingers):
        gx = x0 + SD + finger * pitch
        dummy = ends and finger in (0, fingers - 1)
        box(POLY, gx, y0 - 0.15 if not dummy else y0 - 0.68, gx + l, bar_low + 0.33 if not dummy else y0 + w + 0.15)
        if dummy:
            # Dummy gate to the outer column, which the guard ring ties to ground
            box(POLY, gx, y0 - 0.68, gx + l, y0 - 0.35)
            cx = gx + l / 2
            box(LICON, cx - 0.085, y0 - 0.6, cx + 0.085, y0 - 0.43)
            box(NPC, cx - 0.185, y0 - 0.7, cx + 0.185, y0 - 0.33)
            outer = x0 if finger == 0 else x0 + fingers * pitch
            box(LI, min(cx - 0.165, outer + 0.06), y0 - 0.6, max(cx + 0.165, outer + 0.23), y0 - 0.43)
    gate_left = x0 + SD + ends * pitch
    gate_right = x0 + SD + (fingers - 1 - ends) * pitch + l
    box(POLY, gate_left, bar_low, gate_right, bar_low + 0.33)
    licon_low = bar_low + 0.08
    array(LICON, gate_left + 0.08, licon_low, gate_right - 0.08, licon_low + 0.17, 0.17, 0.17)
    box(NPC, gate_left - 0.02, licon_low - 0.1, gate_right + 0.02, licon_low + 0.27)
    box(LI, gate_left, licon_low, gate_right, licon_low + 0.17)
    array(MCON, gate_left + 0.03, licon_low, gate_right - 0.03, licon_low + 0.17, 0.17, 0.19)
    gate = box(MET1, gate_left, licon_low - 0.06, gate_right, licon_low + 0.23)
    return {"source": source, "drain": drain, "gate": gate, "diff": diff}


def tap_strip(x1, y1, x2, y2, kind):
    """Substrate or well tap with its licon row, li and met1."""
    box(TAP, x1, y1, x2, y2)
    box(PSDM if kind == "p" else NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = (x2 - x1) > (y2 - y1)
    if horizontal:
        array(LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
        box(LI, x1 + 0.04, y1 + 0.12, x2 - 0.04, y2 - 0.12)
    else:
        array(LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
        box(LI, x1 + 0.12, y1 + 0.04, x2 - 0.12, y2 - 0.04)


def resistor(x0, y0, length, w, contacts):
    """Horizontal res_high_po: body from x0 to x0 + length, a contact head on each end."""
    head = 2.08
    box(POLY, x0 - head, y0, x0 + length + head, y0 + w)
    box(POLYRES, x0, y0, x0 + length, y0 + w)
    box(PSDM, x0 - head - 0.11, y0 - 0.11, x0 + length + head + 0.11, y0 + w + 0.11)
    box(NPC, x0 - head - 0.095, y0 - 0.095, x0 + length + head + 0.095, y0 + w + 0.095)
    heads = []
    for start in (x0 - 2.0, x0 + length):
        span = contacts * 0.19 + (contacts - 1) * 0.17
        low = y0 + (w - span) / 2
        for slot in range(contacts):
            box(LICON, start, low + slot * 0.36, start + 2.0, low + slot * 0.36 + 0.19)
        hx1, hx2 = (x0 - head, x0 + 0.08) if start < x0 else (x0 + length - 0.08, x0 + length + head)
        box(LI, hx1, y0, hx2, y0 + w)
        array(MCON, hx1 + 0.12, y0 + 0.07, hx2 - 0.12, y0 + w - 0.07, 0.17, 0.19)
        heads.append(box(MET1, hx1 + 0.05, y0, hx2 - 0.05, y0 + w))
    return heads


def mim(x0, y0, side):
    """cap_mim_m3_1: met3 bottom plate around capm, met4 top plate on an array of via3."""
    box(CAPM, x0, y0, x0 + side, y0 + side)
    bottom = box(MET3, x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    array(VIA3, x0 + 0.5, y0 + 0.5, x0 + side - 0.5, y0 + side - 0.5, 0.2, 0.6)
    top_plate = box(MET4, x0 + 0.3, y0 + 0.3, x0 + side - 0.3, y0 + side - 0.3)
    return bottom, top_plate


def wire(layer, x1, y1, x2, y2, width):
    """Straight wire of a given width between two points on one axis."""
    half = width / 2
    if x1 == x2:
        return box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    return box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)


# SUBSTRATE TAP AND GROUND RAIL
tap_strip(1.0, 0.8, 91.0, 1.21, "p")
box(MET1, 1.0, 0.8, 91.0, 1.21)
array(MCON, 1.05, 0.8, 90.95, 1.21, 0.17, 0.19)
array(VIA1, 1.1, 0.8, 90.9, 1.21, 0.15, 0.17)
vss_rail = box(MET2, 1.0, 0.4, 91.0, 1.6)

# INPUT DEVICE
# One row of 30 fingers, a grounded dummy finger at each end, and a guard ring.
m1 = mos(49.0, 4.0, 20.0, 0.5, 30, "n", lvt=True, dummies=True, bus=3.0, tie=2.7)
ring = (47.89, 2.59, 75.68, 25.61)
tap_strip(ring[0], ring[1], ring[2], ring[1] + 0.41, "p")
tap_strip(ring[0], ring[3] - 0.41, ring[2], ring[3], "p")
tap_strip(ring[0], ring[1] + 0.41, ring[0] + 0.41, ring[3] - 0.41, "p")
tap_strip(ring[2] - 0.41, ring[1] + 0.41, ring[2], ring[3] - 0.41, "p")
box(LI, ring[0] + 0.12, ring[1] + 0.04, ring[0] + 0.29, ring[3] - 0.04)
box(LI, ring[2] - 0.29, ring[1] + 0.04, ring[2] - 0.12, ring[3] - 0.04)
array(MCON, ring[0] + 0.5, ring[1] + 0.12, ring[2] - 0.5, ring[1] + 0.29, 0.17, 0.19)
box(MET1, ring[0] + 0.45, ring[1] + 0.06, ring[2] - 0.45, ring[1] + 0.35)

# CASCODES AND FOLLOWERS
mc1 = mos(40.0, 15.0, 10.0, 0.15, 5, "n", lvt=True)
mc2 = mos(44.0, 15.0, 10.0, 0.15, 5, "n", lvt=True)
ma = mos(16.5, 15.0, 10.0, 0.15, 8, "n", lvt=True)
mb = mos(22.0, 15.0, 10.0, 0.15, 8, "n", lvt=True)
msa = mos(2.0, 3.5, 4.0, 1.0, 20, "n")
msb = mos(2.0, 8.8, 4.0, 1.0, 20, "n")
# Substrate tap beside the followers, which sit more than 15 um from any other tap
tap_strip(26.6, 14.8, 27.01, 25.2, "p")
box(MET1, 26.6, 14.8, 27.01, 25.2)
array(MCON, 26.6, 14.9, 27.01, 25.1, 0.17, 0.19)

# LOAD AND INJECTOR
box(NWELL, 1.0, 27.5, 91.5, 41.5)
mp4 = mos(2.0, 29.0, 10.0, 1.0, 24, "p")
mp5 = mos(35.0, 29.0, 10.0, 0.5, 20, "p")
minj = mos(53.5, 29.0, 10.0, 1.0, 23, "p", lvt=True)
# The fingers switched off in the low range, with their drains on the injector's
minjl = mos(83.8, 29.0, 10.0, 1.0, 5, "p", lvt=True)
box(MET2, 83.4, 37.75, 83.9, 38.75)
box(PSDM, 83.5, 28.875, 83.8, 39.125)
box(MET1, 83.1, 39.37, 84.2, 39.66)
tap_strip(1.5, 40.5, 94.3, 40.91, "n")
box(MET1, 1.5, 40.5, 94.3, 40.91)
array(MCON, 1.55, 40.5, 94.25, 40.91, 0.17, 0.19)
array(VIA1, 1.6, 40.5, 94.2, 40.91, 0.15, 0.17)
vdd_rail = box(MET2, 1.5, 40.3, 94.3, 41.1)

# PASSIVES
# Rf runs as four segments in series, a serpentine with both ends on the right beside Cf.
segments = [resistor(4.0, 43.5 + 2.0 * index, 76.75, 1.0, 2) for index in range(4)]
box(RPM, 1.72, 43.3, 83.03, 50.7)
resinj = resistor(82.0, 10.0, 7.5, 4.11, 11)
resinjl = resistor(85.0, 7.0, 7.5, 0.96, 2)
box(RPM, 79.72, 6.8, 94.78, 15.2)
cc_bottom, cc_top = mim(2.0, 14.2, 11.8)
cf_bottom, cf_top = mim(85.0, 43.0, 10.0)

# GROUND
box(MET3, 2.7, 0.7, 3.3, 14.2)
for y in (1.0, 4.25, 9.55):
    stack(3.0, y, MET2, MET3)
box(MET3, 61.7, 0.7, 62.3, 6.05)
stack(62.0, 1.0, MET2, MET3)
stack(62.0, 2.8, MET1, MET3)
stack(62.0, 5.75, MET2, MET3)

box(MET3, 26.5, 0.7, 27.1, 20.3)
stack(26.8, 1.0, MET2, MET3)
stack(26.8, 20.0, MET1, MET3)

# SUPPLY
box(MET3, 2.7, 29.45, 3.3, 41.0)
stack(3.0, 29.75, MET2, MET3)
stack(3.0, 40.7, MET2, MET3)
box(MET2, 20.31, 23.75, 22.0, 24.75)
box(MET3, 20.9, 23.95, 21.5, 41.0)
stack(21.2, 24.25, MET2, MET3)
stack(21.2, 40.7, MET2, MET3)
box(MET3, 90.2, 12.2, 90.8, 41.0)
stack(90.5, 12.5, MET1, MET3)
stack(90.5, 40.7, MET2, MET3)

# DRAIN OF THE INPUT DEVICE
box(MET3, 40.9, 15.45, 41.5, 22.55)
stack(41.2, 15.75, MET2, MET3)
stack(41.2, 22.25, MET2, MET3)
box(MET2, 40.9, 21.95, 49.2, 22.55)
box(MET3, 54.7, 21.95, 55.3, 38.55)
stack(55.0, 22.25, MET2, MET3)
stack(55.0, 38.25, MET2, MET3)

# BETWEEN THE CASCODES
box(MET2, 42.49, 23.75, 43.5, 24.75)
box(MET2, 42.9, 15.25, 44.0, 16.25)
box(MET3, 42.9, 15.45, 43.5, 24.55)
stack(43.2, 24.25, MET2, MET3)
stack(43.2, 15.75, MET2, MET3)

# GAIN NODE
# Kept short: cascode drain, load drain and follower gates meet Cc's top plate on met4.
box(MET3, 44.9, 23.95, 45.5, 38.55)
stack(45.2, 24.25, MET2, MET3)
stack(45.2, 38.25, MET2, MET3)
stack(45.2, 26.0, MET3, MET4)
box(MET4, 13.3, 25.2, 45.5, 26.8)
box(MET1, 20.0, 25.37, 22.3, 25.66)
stack(17.4, 25.5, MET1, MET4)

# LOAD CASCODE SOURCE
box(MET2, 33.25, 37.75, 34.4, 38.75)
box(MET2, 33.8, 29.25, 35.0, 30.25)
box(MET3, 33.8, 29.45, 34.4, 38.55)
stack(34.1, 38.25, MET2, MET3)
stack(34.1, 29.75, MET2, MET3)

# FOLLOWER OUTPUTS
box(MET3, 17.7, 6.45, 18.3, 16.05)
stack(18.0, 6.75, MET2, MET3)
stack(18.0, 15.75, MET2, MET3)
box(MET3, 23.7, 11.75, 24.3, 16.05)
stack(24.0, 12.05, MET2, MET3)
stack(24.0, 15.75, MET2, MET3)

# SINK GATES
box(MET1, 1.3, 7.87, 1.6, 13.46)
box(MET1, 1.3, 7.87, 2.4, 8.16)
box(MET1, 1.3, 13.17, 2.4, 13.46)

# INPUT AND FEEDBACK
box(MET1, 73.4, 24.37, 77.3, 24.66)
stack(77.0, 24.5, MET1, MET3)
box(MET3, 76.7, 24.2, 77.3, 44.3)
box(MET3, 76.7, 43.7, 84.9, 44.3)
stack(81.75, 44.0, MET1, MET3)
stack(81.75, 50.0, MET1, MET4)
box(MET4, 81.45, 49.7, 85.4, 50.3)
box(MET1, 2.5, 44.0, 3.5, 46.0)
box(MET1, 81.25, 46.0, 82.25, 48.0)
box(MET1, 2.5, 48.0, 3.5, 50.0)

# INJECTOR DEGENERATION
box(MET3, 80.7, 12.2, 81.3, 30.05)
stack(81.0, 12.5, MET1, MET3)
stack(81.0, 29.75, MET2, MET3)

# LOW RANGE: INJECTOR SWITCH
# In its own corner of the well, between the supply rail and the far end of the fingers' resistor
box(NWELL, 91.5, 27.5, 95.0, 41.5)
minjs = mos(92.4, 29.0, 5.0, 0.15, 2, "p")
box(MET2, 92.7, 33.0, 93.3, 40.6)
box(MET3, 84.0, 7.18, 84.6, 30.05)
stack(84.3, 7.48, MET1, MET3)
stack(84.3, 29.75, MET2, MET3)
box(MET3, 92.7, 7.18, 93.3, 30.05)
stack(93.0, 7.48, MET1, MET3)
stack(93.0, 29.75, MET2, MET3)
box(MET1, 93.0, 34.37, 94.6, 34.66)
stack(94.3, 34.5, MET1, MET4)
box(MET4, 94.0, 34.2, 101.8, 34.8)

# LOW RANGE: SECOND SINK
# Beside the followers' sinks, its switch at the source and the switch's drain on the ground rail
msl = mos(29.2, 3.0, 8.0, 1.0, 10, "n")
msls = mos(43.2, 3.0, 5.0, 0.15, 4, "n")
box(MET2, 42.39, 3.25, 43.2, 4.25)
stack(44.2, 7.25, MET2, MET3)
box(MET3, 43.9, 0.7, 44.5, 7.55)
stack(44.2, 1.0, MET2, MET3)
stack(27.8, 6.75, MET2, MET3)
box(MET3, 27.5, 6.45, 28.1, 10.55)
box(MET3, 27.5, 9.95, 30.4, 10.55)
stack(30.1, 10.25, MET2, MET3)
box(MET1, 27.5, 13.17, 29.8, 13.46)
box(MET1, 29.5, 11.37, 29.8, 13.46)

# LOW RANGE: CC2
# Top plate on hg beside Cc, bottom plate to its switch and the weak drain below
tap_strip(-30.0, 0.8, -0.2, 1.21, "p")
box(MET1, -30.0, 0.8, -0.2, 1.21)
array(MCON, -29.95, 0.8, -0.25, 1.21, 0.17, 0.19)
array(VIA1, -29.9, 0.8, -0.3, 1.21, 0.15, 0.17)
box(MET2, -30.0, 0.4, 1.0, 1.6)
cc2_bottom, cc2_top = mim(-29.5, 13.0, 28.0)
box(MET4, -1.8, 20.0, 2.3, 22.0)
mccs = mos(-4.5, 3.0, 5.0, 0.15, 2, "n")
box(MET2, -4.5, 1.0, -3.33, 4.25)
stack(-3.9, 7.25, MET2, MET3)
box(MET3, -4.2, 6.95, -3.6, 13.0)
# A finger too narrow for two buses, so its contact columns are wired on met1
mccl = mos(-16.0, 9.5, 0.55, 8.0, 1, "n", buses=False)
box(MET1, -27.7, 9.61, -15.725, 9.94)
stack(-27.7, 9.775, MET1, MET2)
box(MET2, -28.0, 1.0, -27.4, 10.075)
box(MET1, -7.695, 9.61, -3.6, 9.94)
stack(-3.9, 9.775, MET1, MET3)
box(MET1, -7.71, 10.42, 1.6, 10.71)

# LOW RANGE: RF2 AND CF2
# Rf2 as four segments in series like Rf, Cf2 as three units above it, the last one ending under
# Cf's right edge, where the strap to the feedback switch lands
RF2_SEGMENT, CF2_SIDE = 24.5, 10.22
for index in range(4):
    resistor(25.0, 55.5 + 2.0 * index, RF2_SEGMENT, 1.0, 2)
rf2_end = 25.0 + RF2_SEGMENT + 1.0
box(RPM, 22.72, 55.3, rf2_end + 1.28, 62.7)
box(MET1, 23.5, 56.0, 24.5, 58.0)
box(MET1, rf2_end - 0.5, 58.0, rf2_end + 0.5, 60.0)
box(MET1, 23.5, 60.0, 24.5, 62.0)
units = [95.0 - CF2_SIDE - index * (CF2_SIDE + 2.0) for index in (2, 1, 0)]
for x in units:
    mim(x, 55.5, CF2_SIDE)
for left, right in zip(units, units[1:]):
    box(MET3, left + CF2_SIDE + 0.2, 55.3, right - 0.2, 55.7 + CF2_SIDE)
    box(MET4, left + CF2_SIDE - 0.3, 60.0, right + 0.3, 61.0)
box(MET3, 94.7, 53.2, 95.2, 55.3)
stack(rf2_end, 56.0, MET1, MET3)
box(MET3, rf2_end - 0.3, 55.7, units[0] - 0.2, 56.3)
stack(rf2_end, 62.0, MET1, MET4)
box(MET4, rf2_end - 0.3, 61.7, units[0] + 0.3, 62.3)

# LOW RANGE: FEEDBACK SWITCH
# Beside Cf, its own substrate tap tied to the ground rail on met3
mfs = mos(97.0, 50.0, 5.0, 0.15, 4, "n")
stack(97.6, 50.75, MET2, MET4)
box(MET4, 94.7, 50.45, 97.9, 51.05)
stack(97.6, 54.25, MET2, MET4)
box(MET4, 97.3, 53.95, 97.9, 56.5)
box(MET4, 94.7, 55.9, 97.9, 56.5)
tap_strip(99.8, 50.0, 100.21, 55.0, "p")
box(MET1, 99.8, 50.0, 100.21, 55.0)
array(MCON, 99.8, 50.1, 100.21, 54.9, 0.17, 0.19)
stack(100.0, 50.6, MET1, MET3)
box(MET3, 99.7, 0.7, 100.3, 50.9)
box(MET2, 91.0, 0.4, 100.6, 1.6)
stack(100.0, 1.0, MET2, MET3)

# RANGE
# One met4 line over the ground rail, up to each switch gate
box(MET1, -6.3, 8.37, -4.21, 8.66)
stack(-6.0, 8.5, MET1, MET4)
box(MET4, -6.3, 0.7, -5.7, 8.8)
stack(44.2, 8.5, MET1, MET4)
box(MET4, 43.9, 0.7, 44.5, 8.8)
box(MET1, 98.7, 55.37, 101.8, 55.66)
stack(101.5, 55.5, MET1, MET4)
box(MET4, 101.2, 0.7, 101.8, 55.8)
range_line = box(MET4, -6.3, 0.7, 101.8, 1.3)


# PORTS
def centre(rect):
    return (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2


label(MET3, 77.0, 30.0, "in")
label(MET4, 83.0, 50.0, "fb")
label(MET3, 18.0, 10.0, "pre")
label(MET3, 24.0, 14.0, "preb")
label(MET2, 10.0, 40.7, "vdd")
label(MET2, 10.0, 1.0, "vss")
label(MET1, 1.45, 10.0, "vsink")
label(MET4, 20.0, 1.0, "range")
for name, device in (("vbif", minj), ("vbpf", mp4), ("vbpc", mp5), ("rc1", mc1), ("rc2", mc2)):
    label(MET1, *centre(device["gate"]), name)

target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
