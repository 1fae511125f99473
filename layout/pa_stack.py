# pa_stack layout: writes build/layout/pa_stack.gds and prints the well junctions

import math
import os

import klayout.db as db

# sizes set by the schematic
STACK_W = 10.0
STACK_NF = 2
STACK_M = 120
STACK_L = 0.15
DIODE_W = 30.0
DIODE_NF = 6
RB_W, RB_L = 5.73, 1.86
# Magic reads a res_high_po body as the drawn length less 0.16 um and wants it at least
# 0.35 um long, so 0.51 um is the shortest length that passes its rules.
RG_W, RG_L = 5.73, 0.51
RS1_COUNT = 12
RG2_COUNT, RG3_COUNT, RG4_COUNT = 16, 4, 4
LADDER_W, LADDER_L = 2.85, 1.8
RW_W, RW_L = 0.35, 10.0
CVB_SIDE = 100.0
C2_SIDE = 44.57
C3_SIDE = 24.34
C4_SIDE = 12.10

# drawing choices
MAX_FINGERS_PER_ROW = 48
MIM_MAX_SIDE = 30.0
MIM_AREA_C, MIM_EDGE_C = 2.0, 0.19
SD = 0.36
BAR_H = 0.6
BAR_GAP = 0.3
STRAP_GAP = 0.5
DIODE_STRAP_W = 1.2
GAP_HALF = 0.6
POLY_BAR_HALF, GATE_BAR_HALF = 0.25, 0.15
CONTACT_W = 0.26
# Source stripes stop 1.5 um short of the drain edge and drain stripes 3.5 um short of the
# source edge, so that the two terminals' metal 1 never runs side by side. The rest of each
# finger is carried by li alone; the drain gives up more of it because series resistance
# there costs less than at the source.
STRIPE_REACH = 0.3
SOURCE_CUT, DRAIN_CUT = 1.5, 3.5
TOOTH_OVER = 0.25
GATE_SPINE_GAP, GATE_SPINE_W = 0.3, 0.6
# n-well inner edge, n-tap inner edge, deep n-well edge and n-well outer edge, beyond the p-tap ring
WELL_EDGES = (1.0, 1.465, 2.03, 2.43)
DNW_GAP = 7.0
D4_STRAP_W = 10.0
MIM_GAP = 2.0
# gate banks: columns each, and where a row's gate strap and node via stack sit in its strip
RS1_COLUMNS, RG2_COLUMNS, RG3_COLUMNS, RG4_COLUMNS = 4, 4, 2, 2
STRIP_GAP = 0.6
NODE_ZONE, GATE_ZONE = (0.6, 2.6), (3.2, 5.4)
LADDER_X_GAP = 11.0
# well feed resistors sit right of the guard ring, their well end above the gate feed
RW_X_OFFSET = 3.0
RW_TOP_OVER = 1.13

# Rows stay short enough that every finger lies within 15 um of the end taps (latch-up).
FINGER_W = STACK_W / STACK_NF
FINGERS = STACK_NF * STACK_M
STACK_ROWS = next(rows for rows in range(-(-FINGERS // MAX_FINGERS_PER_ROW), FINGERS + 1) if FINGERS % rows == 0)
FINGERS_PER_ROW = FINGERS // STACK_ROWS
PITCH = STACK_L + SD

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
PINS = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}
TEXTS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pa_stack")
to_dbu = db.CplxTrans(layout.dbu).inverted()
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


class Pen:
    """Draws boxes in um through an optional rotation and offset."""

    def __init__(self, x=0.0, y=0.0, rotation=0):
        self.trans = db.DCplxTrans(1.0, rotation, False, x, y)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        top.shapes(index[layer]).insert(shape.transformed(to_dbu))
        return shape

    def cuts(self, layer, size, space, x1, y1, x2, y2):
        """A centred array of square cuts inside the box."""
        columns = int((x2 - x1 - size) / (size + space) + 1e-6) + 1
        rows = int((y2 - y1 - size) / (size + space) + 1e-6) + 1
        if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            return
        left = snap(x1 + (x2 - x1 - (columns * size + (columns - 1) * space)) / 2)
        bottom = snap(y1 + (y2 - y1 - (rows * size + (rows - 1) * space)) / 2)
        step = round((size + space) * 1000)
        for column in range(columns):
            for row in range(rows):
                x = (round(left * 1000) + column * step) / 1000
                y = (round(bottom * 1000) + row * step) / 1000
                self.box(layer, x, y, x + size, y + size)


def snap(value):
    return round(value / 0.005) * 0.005


plain = Pen()


# vias between metals

def via_stack(pen, low, high, x1, y1, x2, y2):
    """Pads and cuts from metal low up to metal high over one box."""
    order = ["m1", "m2", "m3", "m4"]
    cut = {"m1": ("via1", 0.15, 0.17, 0.085), "m2": ("via2", 0.2, 0.2, 0.1), "m3": ("via3", 0.2, 0.2, 0.1)}
    for metal in order[order.index(low):order.index(high) + 1]:
        pen.box(metal, x1, y1, x2, y2)
    for metal in order[order.index(low):order.index(high)]:
        layer, size, space, inset = cut[metal]
        pen.cuts(layer, size, space, x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def label(layer, text, x, y, pin=True):
    size = 0.3
    if pin:
        top.shapes(layout.layer(*PINS[layer])).insert(db.DBox(x - size, y - size, x + size, y + size).transformed(to_dbu))
        top.shapes(layout.layer(*PINS[layer])).insert(db.DText(text, x, y).transformed(to_dbu))
    else:
        top.shapes(layout.layer(*TEXTS[layer])).insert(db.DText(text, x, y).transformed(to_dbu))


# tap rings

def tap_ring(pen, x1, y1, x2, y2, width, implant, metal_sides=("bottom", "top")):
    """A contacted tap ring whose inner edge is the box; metal 1 only on the named sides."""
    sides = {
        "left": (x1 - width, y1 - width, x1, y2 + width), "right": (x2, y1 - width, x2 + width, y2 + width),
        "bottom": (x1 - width, y1 - width, x2 + width, y1), "top": (x1 - width, y2, x2 + width, y2 + width),
    }
    for side, (a, b, c, d) in sides.items():
        pen.box("tap", a, b, c, d)
        pen.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        pen.box("li", a + 0.08, b + 0.08, c - 0.08, d - 0.08)
        along_x = side in ("bottom", "top")
        if along_x:
            pen.cuts("licon", 0.17, 0.17, a + width + 0.1, b + 0.1, c - width - 0.1, d - 0.1)
        else:
            pen.cuts("licon", 0.17, 0.17, a + 0.1, b + width + 0.1, c - 0.1, d - width - 0.1)
        if side in metal_sides:
            pen.box("m1", a, b, c, d)
            if along_x:
                pen.cuts("mcon", 0.17, 0.19, a + 0.1, b + 0.1, c - 0.1, d - 0.1)
            else:
                pen.cuts("mcon", 0.17, 0.19, a + 0.1, b + width + 0.2, c - 0.1, d - width - 0.2)
    return sides


# one stacked device: rows side by side, source and drain combs on opposite ends

def stack_block(x0, y0, deep_well):
    """Rows of horizontal fingers. Source teeth in metal 2 and 3 run down to the sheet below
    the block and drain teeth up to the sheet above it, so that the two terminals meet
    only at the finger stripes."""
    pen = Pen(x0, y0)
    length = FINGERS_PER_ROW * PITCH + SD
    row_pitch = FINGER_W + 2 * GAP_HALF
    width = STACK_ROWS * row_pitch
    centres = [j * PITCH + SD / 2 for j in range(FINGERS_PER_ROW + 1)]
    roles = ["S" if j % 2 == 0 else "D" for j in range(FINGERS_PER_ROW + 1)]
    spine_low, spine_high = -GATE_SPINE_GAP - GATE_SPINE_W, length + GATE_SPINE_GAP + GATE_SPINE_W
    ptap_inner = (-POLY_BAR_HALF - 0.5, spine_low - 0.3, width + POLY_BAR_HALF + 0.5, spine_high + 0.3)
    spine_x = (ptap_inner[0] - 1.7, ptap_inner[0] - 0.9)

    # gate bars, shared by neighbouring rows
    for bar in range(STACK_ROWS + 1):
        x = bar * row_pitch
        pen.box("poly", x - POLY_BAR_HALF, -0.2, x + POLY_BAR_HALF, length + 0.2)
        pen.box("npc", x - 0.185, centres[0] - 0.185, x + 0.185, centres[-1] + 0.185)
        pen.box("li", x - 0.085, centres[0] - 0.165, x + 0.085, centres[-1] + 0.165)
        pen.box("m1", x - GATE_BAR_HALF, spine_low, x + GATE_BAR_HALF, spine_high)
        for y in centres:
            pen.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            pen.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    # gate spines: across both ends, and up both sides for the feeds
    pen.box("m1", spine_x[0], spine_low, width - spine_x[0], -GATE_SPINE_GAP)
    pen.box("m1", spine_x[0], length + GATE_SPINE_GAP, width - spine_x[0], spine_high)
    for a, b in (spine_x, (width - spine_x[1], width - spine_x[0])):
        pen.box("m1", a, spine_low, b, spine_high)
        pen.box("m2", a, spine_low, b, spine_high)
        pen.cuts("via1", 0.15, 0.17, a + 0.085, spine_low + 0.085, b - 0.085, spine_high - 0.085)

    # rows; row r has its source on the left when r is even
    pen.box("nsdm", GAP_HALF - 0.125, -0.125, width - GAP_HALF + 0.125, length + 0.125)
    for row in range(STACK_ROWS):
        left = row * row_pitch + GAP_HALF
        right = left + FINGER_W
        pen.box("diff", left, 0, right, length)
        for gate in range(FINGERS_PER_ROW):
            y = SD + gate * PITCH
            pen.box("poly", left - GAP_HALF - POLY_BAR_HALF, y, right + GAP_HALF + POLY_BAR_HALF, y + STACK_L)
        source_left = row % 2 == 0
        for y, role in zip(centres, roles):
            pen.cuts("licon", 0.17, 0.17, left + 0.1, y - 0.085, right - 0.1, y + 0.085)
            pen.box("li", left + 0.1, y - 0.085, right - 0.1, y + 0.085)
            cut = SOURCE_CUT if role == "S" else DRAIN_CUT
            if (role == "S") == source_left:
                a, b = left - STRIPE_REACH, right - cut
                via_x = a + 0.085
            else:
                a, b = left + cut, right + STRIPE_REACH
                via_x = b - 0.235
            pen.box("m1", a, y - CONTACT_W / 2, b, y + CONTACT_W / 2)
            pen.cuts("mcon", 0.17, 0.19, max(a, left + 0.1) + 0.06, y - 0.085, min(b, right - 0.1) - 0.06, y + 0.085)
            pen.box("via1", via_x, y - 0.075, via_x + 0.15, y + 0.075)

    # teeth over the gate bars: source to the plate below, drain to the plate above
    first = {role: min(y for y, r in zip(centres, roles) if r == role) for role in "SD"}
    last = {role: max(y for y, r in zip(centres, roles) if r == role) for role in "SD"}
    ptap_outer_bottom = ptap_inner[1] - 0.5
    drain_plate = ptap_inner[3] + 0.5 + WELL_EDGES[0]
    half = GAP_HALF + TOOTH_OVER
    for bar in range(STACK_ROWS + 1):
        x = bar * row_pitch
        if bar % 2 == 0:
            low, high = ptap_outer_bottom, last["S"] + 0.16
        else:
            low, high = first["D"] - 0.16, drain_plate + 0.5
        pen.box("m2", x - half, low, x + half, high)
        pen.box("m3", x - half, low, x + half, high)
        pen.cuts("via2", 0.2, 0.2, x - half + 0.1, max(low, 0) + 0.1, x + half - 0.1, min(high, length) - 0.1)

    # p-well ring, on the source below
    ptap = tap_ring(pen, *ptap_inner, 0.5, "psdm", metal_sides=("bottom",))
    a, b, c, d = ptap["bottom"]
    pen.cuts("via1", 0.15, 0.17, a + 0.1, b + 0.1, c - 0.1, d - 0.1)
    outline = (ptap_inner[0] - 0.5, ptap_inner[1] - 0.5, ptap_inner[2] + 0.5, ptap_inner[3] + 0.5)
    well = None
    if deep_well:
        ox1, oy1, ox2, oy2 = outline
        mx = my = WELL_EDGES
        # deep n-well ring, its own net: it reaches its drain only through the feed resistor
        well = tap_ring(pen, ox1 - mx[1], oy1 - my[1], ox2 + mx[1], oy2 + my[1], 0.5, "nsdm",
                        metal_sides=("top", "right"))
        pen.box("nwell", ox1 - mx[3], oy1 - my[3], ox2 + mx[3], oy1 - my[0])
        pen.box("nwell", ox1 - mx[3], oy2 + my[0], ox2 + mx[3], oy2 + my[3])
        pen.box("nwell", ox1 - mx[3], oy1 - my[3], ox1 - mx[0], oy2 + my[3])
        pen.box("nwell", ox2 + mx[0], oy1 - my[3], ox2 + mx[3], oy2 + my[3])
        pen.box("dnwell", ox1 - mx[2], oy1 - my[2], ox2 + mx[2], oy2 + my[2])
        deep = (ox1 - mx[2], oy1 - my[2], ox2 + mx[2], oy2 + my[2])
        outline = (ox1 - mx[3], oy1 - my[3], ox2 + mx[3], oy2 + my[3])

    def moved(box):
        return (x0 + box[0], y0 + box[1], x0 + box[2], y0 + box[3])

    return {
        "length": length, "width": width,
        "outline": moved(outline),
        "source_top": y0 + ptap_inner[1], "drain_bottom": y0 + drain_plate,
        "plate_x": (x0 + ptap_inner[0] - 0.5, x0 + ptap_inner[2] + 0.5),
        "left_spine": moved((spine_x[0], spine_low, spine_x[1], spine_high)),
        "right_spine": moved((width - spine_x[1], spine_low, width - spine_x[0], spine_high)),
        "dnwell": moved(deep) if deep_well else None,
        "ring_right": moved(well["right"]) if deep_well else None,
    }


# ladder diode with its rings

def diode_block(x0, y0, fingers, rows, finger_w, source_parity, strap_w, deep_well, ring_to_source=True, gate_to_drain=False,
                pfet=False):
    """A ladder diode, or a switch: rows of fingers between shared gate bars, S and D bands in metal 2
    and 3, metal 4 straps above. A pfet sits in its own n-well inside an n-tap ring.

    Returns the strap boxes as (net role, x1, x2) and the outlines that the column needs."""
    pen = Pen(x0, y0)
    implant, ring_implant = ("psdm", "nsdm") if pfet else ("nsdm", "psdm")
    length = fingers * PITCH + SD
    row_pitch = BAR_H + 2 * BAR_GAP + finger_w
    height = rows * row_pitch + BAR_H
    centres = [j * PITCH + SD / 2 for j in range(fingers + 1)]

    # straps
    count = int((length + STRAP_GAP) / (strap_w + STRAP_GAP) + 1e-6)
    count -= count % 2
    start = (length - (count * strap_w + (count - 1) * STRAP_GAP)) / 2
    straps = []
    for number in range(count):
        left = snap(start + number * (strap_w + STRAP_GAP))
        straps.append(("S" if number % 2 == source_parity else "D", left, left + strap_w))

    # gate bars
    for bar in range(rows + 1):
        bottom = bar * row_pitch
        centre = bottom + BAR_H / 2
        pen.box("poly", -0.2, bottom, length + 0.2, bottom + BAR_H)
        pen.box("npc", centres[0] - 0.185, centre - 0.185, centres[-1] + 0.185, centre + 0.185)
        pen.box("li", centres[0] - 0.165, centre - 0.085, centres[-1] + 0.165, centre + 0.085)
        pen.box("m1", -2.2, centre - 0.25, length + 2.2, centre + 0.25)
        for x in centres:
            pen.box("licon", x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
            pen.box("mcon", x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)

    # spines
    spine_bottom, spine_top = BAR_H / 2 - 0.25, height - BAR_H / 2 + 0.25
    for a, b in ((-2.2, -1.4), (length + 1.4, length + 2.2)):
        pen.box("m1", a, spine_bottom, b, spine_top)
        pen.box("m2", a, spine_bottom, b, spine_top)
        pen.cuts("via1", 0.15, 0.17, a + 0.085, spine_bottom + 0.085, b - 0.085, spine_top - 0.085)

    # rows
    pen.box(implant, -0.125, BAR_H + BAR_GAP - 0.125, length + 0.125, height - BAR_H - BAR_GAP + 0.125)
    for row in range(rows):
        base = row * row_pitch + BAR_H + BAR_GAP
        pen.box("diff", 0, base, length, base + finger_w)
        for gate in range(fingers):
            x = SD + gate * PITCH
            pen.box("poly", x, row * row_pitch, x + STACK_L, (row + 1) * row_pitch + BAR_H)
        bands = {"S": (base + 0.05, base + finger_w / 2 - 0.15), "D": (base + finger_w / 2 + 0.15, base + finger_w - 0.05)}
        for j, x in enumerate(centres):
            pen.cuts("licon", 0.17, 0.17, x - 0.085, base + 0.1, x + 0.085, base + finger_w - 0.1)
            pen.box("li", x - 0.085, base + 0.1, x + 0.085, base + finger_w - 0.1)
            pen.cuts("mcon", 0.17, 0.19, x - 0.085, base + 0.1, x + 0.085, base + finger_w - 0.1)
            pen.box("m1", x - 0.16, base + 0.05, x + 0.16, base + finger_w - 0.05)
            low, high = bands["S" if j % 2 == 0 else "D"]
            pen.cuts("via1", 0.15, 0.17, x - 0.075, low + 0.1, x + 0.075, high - 0.1)
        for role, (low, high) in bands.items():
            a, b = centres[0] - 0.16, centres[-1] + 0.16
            if gate_to_drain and role == "D":
                a, b = -2.2, length + 2.2
            pen.box("m2", a, low, b, high)
            pen.box("m3", centres[0] - 0.16, low, centres[-1] + 0.16, high)
            pen.cuts("via2", 0.2, 0.2, centres[0] - 0.06, low + 0.1, centres[-1] + 0.06, high - 0.1)
            for strap_role, left, right in straps:
                if strap_role == role:
                    pen.cuts("via3", 0.2, 0.2, left + 0.1, low + 0.1, right - 0.1, high - 0.1)

    # rings
    ptap = tap_ring(pen, -0.5, -0.3, length + 0.5, height + 0.3, 0.5, ring_implant)
    if ring_to_source:
        for side in ("bottom", "top"):
            _, b, _, d = ptap[side]
            for role, left, right in straps:
                if role == "S":
                    via_stack(pen, "m1", "m4", left, b, right, d)
    outline = (-1.0, -0.8, length + 1.0, height + 0.8)
    if pfet:
        outline = (-1.2, -1.0, length + 1.2, height + 1.0)
        pen.box("nwell", *outline)
    if deep_well:
        well = tap_ring(pen, -3.265, -2.265, length + 3.265, height + 2.265, 0.5, "nsdm")
        for side in ("bottom", "top"):
            _, b, _, d = well[side]
            for role, left, right in straps:
                if role == "D":
                    via_stack(pen, "m1", "m4", left, b, right, d)
        pen.box("nwell", -4.23, -3.23, length + 4.23, -1.8)
        pen.box("nwell", -4.23, height + 1.8, length + 4.23, height + 3.23)
        pen.box("nwell", -4.23, -3.23, -2.8, height + 3.23)
        pen.box("nwell", length + 2.8, -3.23, length + 4.23, height + 3.23)
        pen.box("dnwell", -3.83, -2.83, length + 3.83, height + 2.83)
        outline = (-4.23, -3.23, length + 4.23, height + 3.23)
    return {
        "length": length, "height": height,
        "straps": [(role, x0 + left, x0 + right) for role, left, right in straps],
        "bands": {role: (x0 + centres[0] - 0.16, y0 + BAR_H + BAR_GAP + low, x0 + centres[-1] + 0.16, y0 + BAR_H + BAR_GAP + high)
                  for role, (low, high) in (("S", (0.05, finger_w / 2 - 0.15)), ("D", (finger_w / 2 + 0.15, finger_w - 0.05)))},
        "outline": (x0 + outline[0], y0 + outline[1], x0 + outline[2], y0 + outline[3]),
        "left_spine": (x0 - 2.2, y0 + spine_bottom, x0 - 1.4, y0 + spine_top),
        "right_spine": (x0 + length + 1.4, y0 + spine_bottom, x0 + length + 2.2, y0 + spine_top),
        "ptap": {side: (x0 + a, y0 + b, x0 + c, y0 + d) for side, (a, b, c, d) in ptap.items()},
        "dnwell": (x0 - 3.83, y0 - 2.83, x0 + length + 3.83, y0 + height + 2.83) if deep_well else None,
        "well": {side: (x0 + a, y0 + b, x0 + c, y0 + d) for side, (a, b, c, d) in well.items()} if deep_well else None,
    }


# high-resistance poly

HEAD = 2.08
RPM_MIN_W = 1.27


def resistor(pen, x, y, w, l):
    """One res_high_po strip with current along x from x; returns the head metal of each end."""
    span = l + 2 * HEAD
    pen.box("poly", x, y, x + span, y + w)
    pen.box("polyres", x + HEAD, y, x + HEAD + l, y + w)
    slots = int((w - 0.57 - 0.19) / 0.71 + 1e-6) + 1
    first = y + (w - ((slots - 1) * 0.71 + 0.19)) / 2
    heads = []
    for left, right, slot_x in ((x, x + HEAD, x + HEAD - 2.0), (x + HEAD + l, x + span, x + HEAD + l)):
        for slot in range(slots):
            bottom = snap(first + slot * 0.71)
            pen.box("licon", slot_x, bottom, slot_x + 2.0, bottom + 0.19)
        outer = left == x
        pen.box("li", left, y, right, y + w)
        inset = 0.15 if w >= 0.47 else (w - 0.17) / 2
        pen.cuts("mcon", 0.17, 0.19, left + 0.2 if outer else left + 0.12, y + inset,
                 right - 0.12 if outer else right - 0.2, y + w - inset)
        head = (left + 0.06, y + 0.02, right + 0.025, y + w - 0.02) if outer else (left - 0.025, y + 0.02, right - 0.06, y + w - 0.02)
        pen.box("m1", *head)
        heads.append(head)
    return heads


def resistor_column(pen, x, y, w, l, count, space=0.6):
    """count strips stacked in y; returns the left and right head bars in metal 1."""
    pitch = w + space
    for number in range(count):
        resistor(pen, x, y + number * pitch, w, l)
    span = l + 2 * HEAD
    top_y = y + (count - 1) * pitch + w
    left = (x + 0.06, y + 0.02, x + HEAD + 0.025, top_y - 0.02)
    right = (x + HEAD + l - 0.025, y + 0.02, x + span - 0.06, top_y - 0.02)
    pen.box("m1", *left)
    pen.box("m1", *right)
    return left, right, (x, y, x + span, top_y)


def resistor_implants(pen, x1, y1, x2, y2):
    """psdm, npc and rpm over a group of strips whose poly spans the box."""
    pen.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    pen.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    grow_x = max(0.2, (RPM_MIN_W - (x2 - x1)) / 2)
    grow_y = max(0.2, (RPM_MIN_W - (y2 - y1)) / 2)
    pen.box("rpm", x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)


# MIM capacitors

def mim_pieces(side):
    """Count, side, columns and rows of the equal squares that replace one side x side MIM.

    The kit's MIM is at most 30 um a side. The pieces' extra edge is paid for with area, at the
    kit's typical area and fringe capacitance, so that the capacitance stays that of the
    schematic; the area then stays within LVS's 1% of the schematic's too."""
    count = math.ceil(side * side / MIM_MAX_SIDE ** 2 - 1e-9)
    if count == 1:
        return 1, side, 1, 1
    total = MIM_AREA_C * side * side + MIM_EDGE_C * 4 * side
    a, b, c = MIM_AREA_C, MIM_EDGE_C * 4, -total / count
    piece = snap((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    columns = math.ceil(math.sqrt(count))
    return count, piece, columns, math.ceil(count / columns)


def mim(pen, x, y, side):
    """MIM pieces on one metal 3 bottom plate under one metal 4 top plate. Returns both plates."""
    count, piece, columns, rows = mim_pieces(side)
    width = columns * piece + (columns - 1) * MIM_GAP
    height = rows * piece + (rows - 1) * MIM_GAP
    bottom = pen.box("m3", x - 0.5, y - 0.5, x + width + 0.5, y + height + 0.5)
    for number in range(count):
        a = x + number % columns * (piece + MIM_GAP)
        b = y + number // columns * (piece + MIM_GAP)
        pen.box("capm", a, b, a + piece, b + piece)
        pen.cuts("via3", 0.2, 0.2, a + 0.3, b + 0.3, a + piece - 0.3, b + piece - 0.3)
    plate = pen.box("m4", x + 0.195, y + 0.195, x + width - 0.195, y + height - 0.195)
    return bottom, plate


def mim_size(side):
    _, piece, columns, rows = mim_pieces(side)
    return columns * piece + (columns - 1) * MIM_GAP, rows * piece + (rows - 1) * MIM_GAP


# stack column

blocks = [stack_block(0.0, 0.0, False)]
row_length = blocks[0]["length"]
column_width = blocks[0]["width"]
block_low = -(GATE_SPINE_GAP + GATE_SPINE_W + 0.3 + 0.5)
block_high = row_length - block_low
block_pitch = block_high - block_low + 2 * WELL_EDGES[2] + DNW_GAP
for level in range(1, 4):
    blocks.append(stack_block(0.0, level * block_pitch, True))
dnwell_x = POLY_BAR_HALF + 1.0 + WELL_EDGES[2]
# guard ring 1 um outside the outer n-well edges
column_left = -(POLY_BAR_HALF + 1.0 + WELL_EDGES[3] + 1.5)
column_right = column_width - column_left
guard_bottom = block_low - WELL_EDGES[3] - 1.5
guard_top = 3 * block_pitch + block_high + WELL_EDGES[3] + 1.5


def gap_middle(level):
    return level * block_pitch + block_high + WELL_EDGES[2] + DNW_GAP / 2


def level_centre(level):
    return level * block_pitch + row_length / 2


# substrate guard ring with a strip between each pair of deep n-wells
tap_ring(plain, column_left + 0.5, guard_bottom + 0.5, column_right - 0.5, guard_top - 0.5, 0.5, "psdm",
         metal_sides=("bottom", "top", "left", "right"))
for level in range(3):
    middle = gap_middle(level)
    plain.box("tap", column_left + 0.5, middle - 0.25, column_right - 0.5, middle + 0.25)
    plain.box("psdm", column_left + 0.375, middle - 0.375, column_right - 0.375, middle + 0.375)
    plain.box("li", column_left + 0.08, middle - 0.17, column_right - 0.08, middle + 0.17)
    plain.cuts("licon", 0.17, 0.17, column_left + 0.6, middle - 0.15, column_right - 0.6, middle + 0.15)
    plain.box("m1", column_left + 0.5, middle - 0.25, column_right - 0.5, middle + 0.25)
    plain.cuts("mcon", 0.17, 0.19, column_left + 0.6, middle - 0.15, column_right - 0.6, middle + 0.15)


def sheet(x1, y1, x2, y2):
    for metal in ("m2", "m3"):
        plain.box(metal, x1, y1, x2, y2)
    plain.cuts("via2", 0.2, 0.2, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


# Each device's drain plate is the next device's source plate: one wide sheet per node
# across the gap between the wells, beside no other node of the stack.
plate_x = blocks[0]["plate_x"]
for level, name in enumerate(("s2", "s3", "s4")):
    low, high = blocks[level]["drain_bottom"], blocks[level + 1]["source_top"]
    sheet(plate_x[0], low, plate_x[1], high)
    label("m3", name, column_width / 2, gap_middle(level))

# supply and output buses
bus_bottom = (guard_bottom - 4.0, guard_bottom - 1.0)
bus_top = (guard_top + 1.0, guard_top + 4.0)
sheet(column_left - 3.0, bus_bottom[0], plate_x[1], bus_bottom[1])
sheet(plate_x[0], bus_bottom[1], plate_x[1], blocks[0]["source_top"])
plain.cuts("via1", 0.15, 0.17, plate_x[0] + 0.1, guard_bottom + 0.1, plate_x[1] - 0.1, guard_bottom + 0.4)
# d4 leaves the deep n-well in metal 4 alone, the metal farthest from the substrate
dnwell_top = blocks[3]["dnwell"][3]
sheet(plate_x[0], blocks[3]["drain_bottom"], plate_x[1], dnwell_top)
drain_bottom = blocks[3]["drain_bottom"]
plain.box("m4", plate_x[0], drain_bottom, plate_x[1], dnwell_top)
plain.box("m4", column_width / 2 - D4_STRAP_W / 2, drain_bottom, column_width / 2 + D4_STRAP_W / 2, bus_top[1])
plain.cuts("via3", 0.2, 0.2, plate_x[0] + 0.1, drain_bottom + 0.1, plate_x[1] - 0.1, dnwell_top - 0.1)
label("m3", "vss_ps", column_width / 2, sum(bus_bottom) / 2)
label("m4", "d4", column_width / 2, sum(bus_top) / 2)

# vss_ps rail in metal 3 for the MIM bottom plates
rail = (column_left - 3.0, bus_bottom[0], column_left - 1.0, guard_top)
plain.box("m3", *rail)


# gate resistor banks

def gate_bank(right, centre, count, columns, spine):
    """count strips in columns side by side, right edge at right, centred on centre in y.

    Neighbouring columns share a head bar. The two outer bars and every second bar between
    them are the gate side, joined in metal 2 at each row to the gate spine; the others are
    the node side. Returns the node bars, each row's bottom and the bank's extent."""
    rows = count // columns
    assert rows * columns == count and columns % 2 == 0, f"{count} strips do not fill {columns} columns"
    span = RG_L + 2 * HEAD
    left_x = right - (columns * span + (columns - 1) * STRIP_GAP)
    bottom = centre - (rows * RG_W + (rows - 1) * STRIP_GAP) / 2
    bars = []
    for column in range(columns):
        left, right_bar, extent = resistor_column(plain, left_x + column * (span + STRIP_GAP), bottom, RG_W, RG_L, rows)
        if bars:
            bars[-1] = (bars[-1][0], left[1], left[2], left[3])
            plain.box("m1", *bars[-1])
        else:
            bars.append(left)
        bars.append(right_bar)
    extent = (left_x, bottom, right, extent[3])
    resistor_implants(plain, *extent)

    row_bottoms = [bottom + row * (RG_W + STRIP_GAP) for row in range(rows)]
    for y in row_bottoms:
        low, high = y + GATE_ZONE[0], y + GATE_ZONE[1]
        plain.box("m2", bars[0][0], low, spine[2], high)
        for bar in bars[0::2]:
            plain.cuts("via1", 0.15, 0.17, bar[0] + 0.085, low + 0.085, bar[2] - 0.085, high - 0.085)
    return bars[1::2], row_bottoms, extent


# bottom gate: series resistors, feed resistor and the vb_ps MIM

spine = blocks[0]["left_spine"]
g1_bars, rows, g1_extent = gate_bank(rail[0] - 1.0, level_centre(0), RS1_COUNT, RS1_COLUMNS, spine)
label("m2", "g1i", (rail[2] + column_left) / 2, rows[0] + sum(GATE_ZONE) / 2, pin=False)

# feed resistor below the bank, current along y, its g1 end on a bar joining the g1 heads
rb_pen = Pen(0, 0, 90)
rb_x = (g1_extent[0] + g1_extent[2]) / 2 - RB_W / 2
rb_top = g1_extent[1] - 3.0
rb_bottom = rb_top - (RB_L + 2 * HEAD)
# rotated by 90 degrees: local (x, y) lands at (-y, x)
heads = resistor(rb_pen, rb_bottom, -(rb_x + RB_W), RB_W, RB_L)
resistor_implants(rb_pen, rb_bottom, -(rb_x + RB_W), rb_top, -rb_x)
rb_heads = [db.DBox(*head).transformed(rb_pen.trans) for head in heads]
vb_head, g1_head = sorted(rb_heads, key=lambda box: box.bottom)
joint_top = g1_extent[1] - 0.4
plain.box("m1", g1_bars[0][0], g1_head.bottom, g1_bars[-1][2], joint_top)
for bar in g1_bars:
    plain.box("m1", bar[0], joint_top - 0.5, bar[2], bar[3])
label("m1", "g1", (g1_bars[0][0] + g1_bars[0][2]) / 2, level_centre(0))

# gate networks of gates 2 to 4

# Each MIM sits left of its bank, moved up when it would run into the bank or MIM below. Its
# top plate reaches the node bars in metal 4 and its bottom plate the rail in metal 3, at
# every row that the plates cover.
gate_mims = []
mim_floor = g1_extent[3] + MIM_GAP
for level, side, count, columns, gate in ((1, C2_SIDE, RG2_COUNT, RG2_COLUMNS, "g2"), (2, C3_SIDE, RG3_COUNT, RG3_COLUMNS, "g3"),
                                          (3, C4_SIDE, RG4_COUNT, RG4_COLUMNS, "g4")):
    centre = level_centre(level)
    node_bars, rows, extent = gate_bank(rail[0] - 1.0, centre, count, columns, blocks[level]["left_spine"])
    middle_row = rows[len(rows) // 2]
    label("m2", gate, (rail[2] + column_left) / 2 + 1.0, middle_row + sum(GATE_ZONE) / 2)

    mim_width, mim_height = mim_size(side)
    mim_y = max(centre - mim_height / 2, mim_floor + 0.5)
    bottom, plate = mim(plain, extent[0] - 3.0 - mim_width, mim_y, side)
    gate_mims.append(bottom)
    mim_floor = bottom.top + MIM_GAP

    plate_rows = bottom_rows = 0
    for y in rows:
        low, high = y + NODE_ZONE[0], y + NODE_ZONE[1]
        for bar in node_bars:
            via_stack(plain, "m1", "m4", bar[0], low, bar[2], high)
        reach = (max(low, plate.bottom + 0.5), min(high, plate.top - 0.5))
        if reach[1] - reach[0] >= 1.0:
            plain.box("m4", plate.right - 1.0, reach[0], node_bars[-1][2], reach[1])
            plate_rows += 1
        else:
            plain.box("m4", node_bars[0][0], low, node_bars[-1][2], high)
        low, high = y + GATE_ZONE[0], y + GATE_ZONE[1]
        if bottom.bottom + 0.5 <= low and high <= bottom.top - 0.5:
            plain.box("m3", bottom.right - 1.0, low, rail[0] + 0.5, high)
            bottom_rows += 1
    assert plate_rows and bottom_rows, f"{gate}: MIM out of reach of its bank"


# deep n-well feeds of devices 2 to 4

# Each ring leaves on its right side in metal 2 across the guard ring to the bottom of its
# strip; the strip's top meets a metal 3 tongue of the drain sheet above the well.
feed_x = column_right + RW_X_OFFSET
feed_pen = Pen(0, 0, 90)
for level in range(1, 4):
    block = blocks[level]
    top_end = block["drain_bottom"] + RW_TOP_OVER
    low_end = top_end - (RW_L + 2 * HEAD)
    heads = resistor(feed_pen, low_end, -(feed_x + RW_W), RW_W, RW_L)
    resistor_implants(feed_pen, low_end, -(feed_x + RW_W), top_end, -feed_x)
    well_head, drain_head = sorted((db.DBox(*head).transformed(feed_pen.trans) for head in heads), key=lambda box: box.bottom)
    pad_x = (feed_x - 0.4, feed_x + RW_W + 0.4)

    # well end
    ring = block["ring_right"]
    well_y = (well_head.bottom + 0.2, well_head.top - 0.2)
    via_stack(plain, "m1", "m2", pad_x[0], well_y[0], pad_x[1], well_y[1])
    plain.box("m2", ring[0], well_y[0], pad_x[1], well_y[1])
    plain.cuts("via1", 0.15, 0.17, ring[0] + 0.1, well_y[0] + 0.1, ring[2] - 0.1, well_y[1] - 0.1)
    label("m2", f"w{level + 1}", (ring[2] + pad_x[0]) / 2, sum(well_y) / 2)

    # drain end
    drain_y = (block["drain_bottom"] + 0.1, block["drain_bottom"] + 0.93)
    assert drain_head.bottom < drain_y[0] and drain_y[1] < drain_head.top, "well feed misses its drain tongue"
    via_stack(plain, "m1", "m3", pad_x[0], drain_y[0], pad_x[1], drain_y[1])
    plain.box("m3", plate_x[1] - 1.0, drain_y[0], pad_x[1], drain_y[1])


# Vgs-tracking ladder

diode_x = column_width + dnwell_x + LADDER_X_GAP + 3.83
diode_finger_w = DIODE_W / DIODE_NF
diode_height = BAR_H + 2 * BAR_GAP + diode_finger_w + BAR_H
diodes = []
for level in range(4):
    diodes.append(diode_block(diode_x, level_centre(level) - diode_height / 2, DIODE_NF, 1, diode_finger_w,
                               source_parity=0, strap_w=DIODE_STRAP_W, deep_well=level > 0,
                               ring_to_source=level > 0, gate_to_drain=True))

# gate feeds from the stack's right spines
for level in range(1, 4):
    centre = level_centre(level)
    plain.box("m2", blocks[level]["right_spine"][0], centre - 1.0, diodes[level]["left_spine"][2], centre + 1.0)

# D1 sits in the substrate: its ring joins the guard ring and its source is vss
ring = diodes[0]["ptap"]["bottom"]
plain.box("m1", column_right - 0.5, ring[1], ring[0] + 0.5, ring[3])


def overlap(strap, head):
    return max(strap[1], head.left), min(strap[2], head.right)


# ladder resistors above each diode, current along y
strip_x = diode_x + diodes[0]["length"] / 2 - LADDER_W / 2
r_pen = Pen(0, 0, 90)
strap_ends = {}
for level, diode in enumerate(diodes):
    source, drain = diode["straps"]
    lower = diode["outline"][3] + 2.5
    upper = lower + LADDER_L + 2 * HEAD
    heads = resistor(r_pen, lower, -(strip_x + LADDER_W), LADDER_W, LADDER_L)
    resistor_implants(r_pen, lower, -(strip_x + LADDER_W), upper, -strip_x)
    low_head, high_head = sorted((db.DBox(*head).transformed(r_pen.trans) for head in heads), key=lambda box: box.bottom)

    # low end on the diode's own drain strap
    a, b = overlap(drain, low_head)
    via_stack(plain, "m1", "m4", a, low_head.bottom + 0.2, b, low_head.top - 0.2)
    bottom = diode["well"]["bottom"][1] if diode["well"] else diode["ptap"]["bottom"][1]
    plain.box("m4", drain[1], bottom, drain[2], low_head.top - 0.2)

    # high end on the next diode's source strap, or on vps
    if level < 3:
        next_source = diodes[level + 1]["straps"][0]
        a, b = overlap(next_source, high_head)
        via_stack(plain, "m1", "m4", a, high_head.bottom + 0.2, b, high_head.top - 0.2)
        strap_ends[level + 1] = high_head.bottom + 0.2
        label("m4", f"a{level + 1}", (next_source[1] + next_source[2]) / 2, high_head.top + 1.0)
    else:
        a, b = overlap(source, high_head)
        via_stack(plain, "m1", "m4", a, high_head.bottom + 0.2, b, high_head.top + 3.0)
        label("m4", "head", (a + b) / 2, high_head.top + 2.0, pin=False)

# source straps: vss under D1, a1 to a3 down to the resistor below
for level, diode in enumerate(diodes):
    source = diode["straps"][0]
    bottom = strap_ends.get(level, diode["outline"][1] - 4.0)
    plain.box("m4", source[1], bottom, source[2], diode["ptap"]["top"][3])
    if level == 0:
        label("m4", "foot", (source[1] + source[2]) / 2, bottom + 1.0, pin=False)


# vb_ps MIM under everything
_, cvb_height = mim_size(CVB_SIDE)
cvb_x = min(box.left for box in gate_mims) + 0.5
cvb_bottom, cvb_plate = mim(plain, cvb_x, bus_bottom[0] - 3.5 - cvb_height, CVB_SIDE)
plain.box("m3", rail[0], cvb_bottom.top - 1.0, rail[2], bus_bottom[1])
vb_stack = (vb_head.left, vb_head.bottom + 0.3, vb_head.right, vb_head.top - 0.3)
via_stack(plain, "m1", "m4", *vb_stack)
vb_x = (vb_stack[0], vb_stack[0] + 3.0)
plain.box("m4", vb_x[0], cvb_plate.top - 1.0, vb_x[1], vb_stack[3])
label("m4", "vb_ps", sum(vb_x) / 2, (cvb_plate.top + vb_stack[1]) / 2)


# off state: ladder switches, head switch drive and the divider

# A column of devices right of the ladder, a channel of metal 3 tracks, one a net, and a
# column of 0.35 um strips for the high-value resistors. Device and stack lines reach the
# tracks in metal 4, strip ends in metal 2.
DEVICE_X = 65.0
TRACK_X, TRACK_PITCH, TRACK_W = 80.0, 0.85, 0.4
STRIP_X, STRIP_L, STRIP_PITCH = 98.0, 62.5, RW_W + 0.6
HOP_X = 58.5
NETS = ("vps", "vss_ps", "s2", "s23", "s3", "s4", "g2", "g3", "g4", "q3", "q4", "hg", "y", "x", "xm", "xn",
        "foot", "vss", "ladder_en", "fg")
# the foot delay's MIM, below the strips: its top plate meets the fg track in metal 4 and
# its bottom plate the vss track in metal 3, below every other track
CFD_SIDE = 22.36
CFD_X, CFD_Y = 101.0, -32.0
track = {net: TRACK_X + number * TRACK_PITCH for number, net in enumerate(NETS)}
reach = {net: [] for net in NETS}


def to_track_m4(net, x, y1, y2):
    """A metal 4 line from x to the net's track, dropped onto it."""
    tx = track[net]
    plain.box("m4", x, y1, tx + TRACK_W, y2)
    via_stack(plain, "m3", "m4", tx, y1, tx + TRACK_W, y2)
    reach[net].append((y1, y2))


def to_track_m2(net, x, yc):
    """A metal 2 stub 0.4 um high from x left to the net's track."""
    tx = track[net]
    plain.box("m2", tx, yc - 0.2, x, yc + 0.2)
    via_stack(plain, "m2", "m3", tx, yc - 0.2, tx + TRACK_W, yc + 0.2)
    reach[net].append((yc - 0.2, yc + 0.2))


def switch(y0, fingers, finger_w, gate, source, drain, pfet=False, rows=1):
    """A switch right of the ladder; rows of one have their terminals taken to the tracks."""
    block = diode_block(DEVICE_X, y0, fingers, rows, finger_w, source_parity=0, strap_w=DIODE_STRAP_W,
                        deep_well=False, ring_to_source=pfet, pfet=pfet)
    exit_x = DEVICE_X + block["length"] + 2.8
    spine = block["right_spine"]
    low, high = y0 + 0.05, y0 + 0.55
    plain.box("m2", spine[0], low, exit_x + 0.5, high)
    via_stack(plain, "m2", "m4", exit_x, low, exit_x + 0.5, high)
    to_track_m4(gate, exit_x, low, high)
    if rows == 1:
        for role, net in (("S", source), ("D", drain)):
            if net is None:
                continue
            x1, b1, x2, b2 = block["bands"][role]
            plain.box("m3", x2, b1, exit_x + 0.5, b2)
            via_stack(plain, "m3", "m4", exit_x, b1, exit_x + 0.5, b2)
            to_track_m4(net, exit_x, b1, b2)
    return block


# foot switch below the ladder's foot, its drain on D1's source strap
ladder_foot = diodes[0]["straps"][0]
foot_switch = switch(1.0, 4, 5.0, "fg", "vss", "foot")
x1, b1, x2, b2 = foot_switch["bands"]["D"]
plain.box("m3", ladder_foot[1], b1, x1 + 0.5, b2)
plain.box("m4", ladder_foot[1], b1, ladder_foot[2], diodes[0]["outline"][1])
plain.cuts("via3", 0.2, 0.2, ladder_foot[1] + 0.1, b1 + 0.1, ladder_foot[2] - 0.1, b2 - 0.1)

# foot delay: the diode from ladder_en to fg, and its MIM below the strips
switch(78.0, 1, 2.0, "ladder_en", "fg", "ladder_en")
cfd_bottom, cfd_plate = mim(plain, CFD_X, CFD_Y, CFD_SIDE)
fg_y = (cfd_plate.bottom + cfd_plate.top) / 2
to_track_m4("fg", cfd_plate.left + 1.0, fg_y - 0.4, fg_y + 0.4)
vss_y = cfd_bottom.bottom + 0.1
plain.box("m3", track["vss"], vss_y, cfd_bottom.left + 1.0, vss_y + 0.8)
reach["vss"].append((vss_y, vss_y + 0.8))

# head switch drive
switch(14.0, 1, 2.0, "ladder_en", "vss", "xn")
switch(38.0, 2, 5.0, "q3", "xn", "xm")
switch(58.0, 2, 5.0, "q4", "x", "y")

# head switch above the g4 line: source straps down to a vps bar, drain straps up to a
# head bar that meets R4's top in metal 3
head_switch = switch(133.15, 20, 5.0, "hg", None, None, pfet=True, rows=2)
ring_top = head_switch["ptap"]["top"][3]
ring_bottom = head_switch["ptap"]["bottom"][1]
head_bar = (ring_top + 0.4, ring_top + 1.4)
vps_bar = (ring_bottom - 1.35, ring_bottom - 0.4)
for role, left, right in head_switch["straps"]:
    if role == "D":
        plain.box("m4", left, head_switch["bands"]["D"][1], right, head_bar[1])
    else:
        plain.box("m4", left, vps_bar[0], right, ring_top)
straps_x = [(left, right) for _, left, right in head_switch["straps"]]
plain.box("m4", DEVICE_X - 3.0, head_bar[0], straps_x[-1][1], head_bar[1])
plain.box("m4", straps_x[0][0], vps_bar[0], straps_x[-1][1], vps_bar[1])
to_track_m4("vps", straps_x[-1][1], *vps_bar)
r4_top = diodes[3]["straps"][0]
plain.box("m3", r4_top[1], head_bar[0], DEVICE_X - 2.0, head_bar[1])
via_stack(plain, "m3", "m4", DEVICE_X - 3.0, head_bar[0], DEVICE_X - 2.0, head_bar[1])

# stack and ladder nets: metal 2 past the ladder, metal 4 over the devices
def hop(net, x, y1, y2, via1=False):
    plain.box("m2", x, y1, HOP_X + 0.8, y2)
    if via1:
        plain.cuts("via1", 0.15, 0.17, x + 0.03, y1 + 0.1, x + 0.37, y2 - 0.1)
    via_stack(plain, "m2", "m4", HOP_X, y1, HOP_X + 0.8, y2)
    to_track_m4(net, HOP_X, y1, y2)


hop("vss_ps", column_right - 0.5, 26.0, 26.6, via1=True)
for level, net, y in ((0, "s2", 31.0), (1, "s3", 70.0), (2, "s4", 110.0)):
    hop(net, plate_x[1] - 1.0, y, y + 0.8)
for level, net in ((1, "g2"), (2, "g3"), (3, "g4")):
    spine = diodes[level]["right_spine"]
    y = level_centre(level) - 0.4 if level < 3 else 128.6
    hop(net, spine[0], y, y + 0.8)


# high-value strips: one serpentine a resistor or string, ends and taps on the left
def serpentine(bottom, count, ends):
    """count strips from bottom up in series; ends maps a join index (0 and count for the two
    ends, k for the join below strip k) to its net. Returns the top."""
    heads = []
    for number in range(count):
        y = bottom + number * STRIP_PITCH
        left, right = resistor(plain, STRIP_X, y, RW_W, STRIP_L)
        heads.append((left, right))
    for number in range(count - 1):
        side = 1 if number % 2 == 0 else 0
        a, b = heads[number][side], heads[number + 1][side]
        plain.box("m1", a[0], a[1], a[2], b[3])
    for join, net in ends.items():
        if join in (0, count):
            head = heads[0][0] if join == 0 else heads[-1][0]
            yc = (head[1] + head[3]) / 2
        else:
            assert join % 2 == 0, f"join {join} is on the right"
            yc = (heads[join - 1][0][1] + heads[join][0][3]) / 2
        if net is None:
            continue
        plain.box("m1", STRIP_X - 0.9, yc - 0.2, STRIP_X + 0.3, yc + 0.2)
        via_stack(plain, "m1", "m2", STRIP_X - 0.9, yc - 0.2, STRIP_X - 0.4, yc + 0.2)
        to_track_m2(net, STRIP_X - 0.9, yc)
    return bottom + count * STRIP_PITCH


strips_bottom = 12.0
chains = (
    (16, {0: "ladder_en", 16: "fg"}),
    (8, {0: "foot", 8: "vss"}),
    (16, {0: "vss_ps", 4: "s2", 6: "s23", 8: "s3", 12: "s4", 16: "vps"}),
    (8, {0: "s2", 8: "g2"}),
    (8, {0: "s23", 8: "xn"}),
    (8, {0: "s3", 8: "g3"}),
    (20, {0: "s4", 16: "x", 20: "xm"}),
    (8, {0: "s4", 8: "g4"}),
    (32, {0: "vss_ps", 8: None, 16: "q3", 24: "q4", 32: "vps"}),
    (16, {0: "vps", 10: "hg", 16: "y"}),
)
y = strips_bottom
for count, ends in chains:
    y = serpentine(y, count, ends) + STRIP_PITCH
resistor_implants(plain, STRIP_X, strips_bottom, STRIP_X + STRIP_L + 2 * HEAD, y - 2 * STRIP_PITCH + RW_W)

# tracks, with the new ports and the internal nets named
for net in NETS:
    low = min(a for a, _ in reach[net])
    high = max(b for _, b in reach[net])
    # a net reached once still gets a track long enough for the metal 3 area rule
    plain.box("m3", track[net], low - 0.3, track[net] + TRACK_W, high + 0.3)
    label("m3", net, track[net] + TRACK_W / 2, (low + high) / 2,
          pin=net in ("vps", "vss", "ladder_en"))


os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/pa_stack.gds")
size = top.dbbox()
print(f"pa_stack: {size.width():.2f} x {size.height():.2f} um")

# The extraction leaves out the well junctions, so the benches add them with the kit's
# diode models at these drawn areas and perimeters.
nwell = db.Region(top.begin_shapes_rec(index["nwell"]))
unit = layout.dbu
print("device  pwell_area_um2  pwell_perimeter_um  dnwell_area_um2  dnwell_perimeter_um  nwell_outline_area_um2  nwell_outline_perimeter_um")
for name, block in [(f"M{level + 1}", blocks[level]) for level in (1, 2, 3)] + [(f"D{level + 1}", diodes[level]) for level in (1, 2, 3)]:
    deep = db.Region(db.DBox(*block["dnwell"]).transformed(to_dbu))
    pwell = deep - nwell
    outline = db.Region(db.DBox(*block["outline"]).transformed(to_dbu))
    print(f"{name:6}  {pwell.area() * unit ** 2:14.2f}  {pwell.perimeter() * unit:18.2f}  {deep.area() * unit ** 2:15.2f}  "
          f"{deep.perimeter() * unit:19.2f}  {outline.area() * unit ** 2:22.2f}  {outline.perimeter() * unit:26.2f}")
