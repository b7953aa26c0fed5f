# Section 3 layout

import math
import os
import sys

import klayout.db as db

# device sizes: type, total width, length, fingers, source-drain width
DEVICES = {
    "xfollower": ("n", 40, 0.35, 8, 0.29),
    "xswitchd": ("p", 20, 0.15, 2, 0.29),
    "xsourced": ("p", 20, 0.5, 2, 0.29),
    "xcascoded": ("p", 40, 0.5, 4, 0.29),
    "xfeedback": ("n", 24, 0.18, 4, 0.8),
    "xswitcho": ("p", 400, 0.15, 40, 0.29),
    "xsourceo": ("p", 400, 0.5, 40, 0.29),
    "xcascodeo": ("p", 600, 0.5, 60, 0.29),
    "xclampd": ("p", 1, 0.15, 1, 0.29),
    "xclampm": ("p", 1, 0.15, 1, 0.29),
    "xclampo": ("n", 1, 0.15, 1, 0.29),
}

# source, drain and gate of each device in one half
CONNECTIONS = {
    "xfollower": ("o", "d", "in"),
    "xswitchd": ("vdd", "railsource", "pd"),
    "xsourced": ("railsource", "middled", "pbias"),
    "xcascoded": ("middled", "d", "pcas"),
    "xfeedback": ("vss", "o", "gate"),
    "xswitcho": ("vdd", "railoutput", "pd"),
    "xsourceo": ("railoutput", "middleo", "pbias"),
    "xcascodeo": ("middleo", "o", "pcas"),
    "xclampd": ("vdd", "d", "pd_n"),
    "xclampm": ("vdd", "middled", "pd_n"),
    "xclampo": ("vss", "o", "pd"),
}
SHARED = ("vdd", "vss", "pd", "pd_n", "pbias", "pcas")

# capacitor units of one half, and the unit's side and pitch
CAPACITORS = {"xc1": 4, "xc2": 94}
CAP_UNIT = 5.4
CAP_PITCH = 6.4
CAP_COLUMNS = 8

# side of each neutralising capacitor
NEUTRAL_SIDE = 5.0

# Nets that carry a half's output current (about 1.1 mA at most) get wide
# buses, trunks and bridges, so that metal 1 to 4 stays under 1 mA per um.
POWER = ("o", "middleo", "railoutput", "vdd", "vss")
QUIET = ("d", "gate", "in")
POWER_BUS = 1.0
POWER_TRUNK = 1.2
SUPPLY_TRUNK = 2.4
SIGNAL_BUS = 0.5
SIGNAL_TRUNK = 0.6
QUIET_WIDTH = 0.4

# trunks of the left side, from the transistors outwards
TRUNKS = [("own", "d"), ("own", "gate"), ("own", "in"), ("other", "d"), ("other", "gate"), ("other", "in"),
          ("own", "o"), ("other", "o"), ("own", "middleo"), ("other", "middleo"),
          ("own", "railoutput"), ("other", "railoutput"), ("own", "railsource"), ("own", "middled"),
          ("shared", "vss"), ("shared", "vdd"), ("shared", "pbias"), ("shared", "pcas"),
          ("shared", "pd"), ("shared", "pd_n")]
BRIDGED = ("d", "gate", "in", "o", "middleo", "railoutput")

# The bridges cross between the tubs, where nothing lies under them at the
# axis, since half n dips to metal 3 there and would see any wire below.
BRIDGE_SPACING = 1.5
BRIDGE_MARGIN = 2.0

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

# rules used below, in um
CONTACT = 0.17
RING_WIDTH = 0.41
GAP = 1.0
SPACING = 0.6

# The gate contact sits 0.27 um above the diffusion, not 0.22, because Magic
# asks 0.235 um from a poly contact to p diffusion.
LIFT = 0.27

# The array's halves keep one unit gap at the axis, and the tubs stay far
# enough from it that the mirrored deep n-wells keep their 6.3 um.
AXIS_GAP = 1.0
TUB_AXIS = 2.7

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pomelo_sect3")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
target = [top]


def snap(value):
    return int(round(value * 200.0)) * 5


def rect(layer, x1, y1, x2, y2):
    target[0].shapes(index[layer]).insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via_column(layer, cx, y1, y2, size, pitch):
    # Place square cuts centred on cx from y1 up to y2.
    y = y1
    while y + size <= y2 + 1e-6:
        rect(layer, cx - size / 2, y, cx + size / 2, y + size)
        y += pitch


def via_row(layer, x1, x2, cy, size, pitch):
    x = x1
    while x + size <= x2 + 1e-6:
        rect(layer, x, cy - size / 2, x + size, cy + size / 2)
        x += pitch


# cut size, spacing and the enclosure kept on every side
CUTS = {"via1": (0.15, 0.17, 0.09), "via2": (0.2, 0.2, 0.1), "via3": (0.2, 0.2, 0.1)}


def via_array(layer, x1, y1, x2, y2):
    # Fill the overlap of two wires with cuts; return the count.
    size, space, margin = CUTS[layer]
    columns = max(1, int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6))
    x0 = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)
    return columns * rows


def via3(cx, cy):
    rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def width_of(net, kind):
    # Width of a net's bus or trunk from the current it carries.
    if net in ("vdd", "vss") and kind == "trunk":
        return SUPPLY_TRUNK
    if net in POWER:
        return POWER_BUS if kind == "bus" else POWER_TRUNK
    if net in QUIET:
        return QUIET_WIDTH
    return SIGNAL_BUS if kind == "bus" else SIGNAL_TRUNK


# transistor rows

def block(name, side, fingers=None, dummies=True):
    # One block of a device on the own or the other half, with its nets as (side, net).
    kind, width, length, total, sd = DEVICES[name]
    source, drain, gate = CONNECTIONS[name]
    count = fingers or total

    def tag(net):
        return ("shared", net) if net in SHARED else (side, net)

    return dict(kind=kind, fw=width / total, l=length, nf=count, sd=sd, dummies=dummies,
                S=tag(source), D=tag(drain), G=tag(gate))


def block_span(b):
    fingers = b["nf"] + (2 if b["dummies"] else 0)
    return fingers * b["l"] + (fingers + 1) * b["sd"]


def draw_block(b, x0, yd):
    # Draw one multi-finger device with diffusion from yd up; return its strips and gate.
    fw, length, fingers, sd = b["fw"], b["l"], b["nf"], b["sd"]
    span = block_span(b)
    rect("diff", x0, yd, x0 + span, yd + fw)
    first_gate = x0 + sd + (length + sd if b["dummies"] else 0.0)
    gates = [first_gate + i * (length + sd) for i in range(fingers)]
    strip_x = [g - sd / 2 for g in gates] + [gates[-1] + length + sd / 2]
    nets = [b["S"] if j % 2 == 0 else b["D"] for j in range(fingers + 1)]

    # gates and their strap
    for gx in gates:
        rect("poly", gx, yd - 0.13, gx + length, yd + fw + LIFT + 0.22)
    strap_left, strap_right = gates[0], gates[-1] + length
    if strap_right - strap_left < 0.37:
        middle = (strap_left + strap_right) / 2
        strap_left, strap_right = middle - 0.185, middle + 0.185
    rect("poly", strap_left, yd + fw + LIFT - 0.05, strap_right, yd + fw + LIFT + 0.22)
    licon_x = [strap_left + 0.1 + i * 0.34 for i in range(int((strap_right - strap_left - 0.37) / 0.34) + 1)]
    for x in licon_x:
        rect("licon", x, yd + fw + LIFT, x + CONTACT, yd + fw + LIFT + CONTACT)
    rect("npc", licon_x[0] - 0.1, yd + fw + LIFT - 0.1, licon_x[-1] + CONTACT + 0.1, yd + fw + LIFT + 0.27)
    rect("li", strap_left, yd + fw + LIFT - 0.08, strap_right, yd + fw + LIFT + 0.25)
    mcon_x = [strap_left + 0.1 + i * 0.36 for i in range(int((strap_right - strap_left - 0.37) / 0.36) + 1)]
    for x in mcon_x:
        rect("mcon", x, yd + fw + LIFT, x + CONTACT, yd + fw + LIFT + CONTACT)
    rect("met1", mcon_x[0] - 0.06, yd + fw + LIFT - 0.03, mcon_x[-1] + CONTACT + 0.06, yd + fw + LIFT + 0.2)

    # Tie each end dummy's gate to its outer strip, which carries the net of
    # the device's end strip, so the dummy stays off with no net of its own.
    if b["dummies"]:
        for dummy_x, outer_x in ((x0 + sd, x0 + sd / 2), (x0 + span - sd - length, x0 + span - sd / 2)):
            rect("poly", dummy_x, yd - 0.13, dummy_x + length, yd + fw + LIFT + 0.22)
            centre = dummy_x + length / 2
            head = max(length, 0.27) / 2
            rect("poly", centre - head, yd + fw + LIFT - 0.08, centre + head, yd + fw + LIFT + 0.25)
            rect("licon", centre - CONTACT / 2, yd + fw + LIFT, centre + CONTACT / 2, yd + fw + LIFT + CONTACT)
            strap_npc = licon_x[0] - 0.1 if centre < strap_left else licon_x[-1] + CONTACT + 0.1
            rect("npc", min(centre - CONTACT / 2 - 0.1, strap_npc), yd + fw + LIFT - 0.1,
                 max(centre + CONTACT / 2 + 0.1, strap_npc), yd + fw + LIFT + 0.27)
            rect("li", min(outer_x - 0.085, centre - CONTACT / 2), yd + fw + LIFT - 0.08,
                 max(outer_x + 0.085, centre + CONTACT / 2), yd + fw + LIFT + 0.25)
            rect("li", outer_x - 0.085, yd + 0.04, outer_x + 0.085, yd + fw + LIFT)
        strip_x = [x0 + sd / 2] + strip_x + [x0 + span - sd / 2]
        nets = [nets[0]] + nets + [nets[-1]]

    # source and drain contacts
    strips = []
    metal = max(0.26, sd - 0.15)
    for cx, net in zip(strip_x, nets):
        count = int((fw - 0.24 - CONTACT) / 0.34) + 1
        first = yd + 0.12
        last = first + (count - 1) * 0.34 + CONTACT
        via_column("licon", cx, first, last, CONTACT, 0.34)
        rect("li", cx - 0.085, first - 0.08, cx + 0.085, last + 0.08)
        mcon_count = int((last + 0.08 - first - CONTACT) / 0.36) + 1
        via_column("mcon", cx, first, first + (mcon_count - 1) * 0.36 + CONTACT, CONTACT, 0.36)
        strips.append((cx, net, first + (mcon_count - 1) * 0.36 + CONTACT + 0.06, metal))
    gate_x = (mcon_x[0] + mcon_x[-1] + CONTACT) / 2
    return span, strips, gate_x


def row_width(blocks):
    return sum(block_span(b) for b in blocks) + GAP * (len(blocks) - 1)


def draw_row(blocks, x0, y0, lines):
    # Draw a row of blocks with its buses below and gate lines above; return its top.
    bus_nets, gate_nets = [], []
    for b in blocks:
        for net in (b["S"], b["D"]):
            if net not in bus_nets:
                bus_nets.append(net)
        if b["G"] not in gate_nets:
            gate_nets.append(b["G"])

    # Stack the buses downwards from the diffusion, each as wide as its current asks.
    bus_center = {}
    y = 0.0
    for net in bus_nets:
        w = width_of(net[1], "bus")
        bus_center[net] = y + w / 2
        y += w + SPACING
    yd = y0 + y + 0.3
    for net in bus_nets:
        bus_center[net] = yd - 0.3 - bus_center[net]
    tallest = max(b["fw"] for b in blocks)
    gate_center = {net: yd + tallest + 0.8 + i * (SIGNAL_BUS + SPACING) + SIGNAL_BUS / 2 for i, net in enumerate(gate_nets)}

    x = x0
    far = {}
    for b in blocks:
        span, strips, gate_x = draw_block(b, x, yd)
        for cx, net, top_y, metal in strips:
            cy = bus_center[net]
            w = width_of(net[1], "bus")
            rect("met1", cx - metal / 2, cy - w / 2, cx + metal / 2, top_y)
            via_array("via1", cx - metal / 2, cy - w / 2, cx + metal / 2, cy + w / 2)
            far[net] = max(far.get(net, cx), cx)
        gy = gate_center[b["G"]]
        rect("met1", gate_x - 0.13, yd + b["fw"] + LIFT - 0.03, gate_x + 0.13, gy + SIGNAL_BUS / 2)
        via_array("via1", gate_x - 0.13, gy - SIGNAL_BUS / 2, gate_x + 0.13, gy + SIGNAL_BUS / 2)
        far[b["G"]] = max(far.get(b["G"], gate_x), gate_x)
        x += span + GAP
    right = x - GAP

    # implant over the row
    implant = "nsdm" if blocks[0]["kind"] == "n" else "psdm"
    rect(implant, x0 - 0.125, yd - 0.125, right + 0.125, yd + tallest + 0.125)

    for net in bus_nets:
        lines.append((net, bus_center[net], far[net] + 0.5, width_of(net[1], "bus")))
    for net in gate_nets:
        lines.append((net, gate_center[net], far[net] + 0.5, SIGNAL_BUS))
    return gate_center[gate_nets[-1]] + SIGNAL_BUS / 2 + 0.6


def draw_ring(x1, y1, x2, y2, kind, open_right=False):
    # Draw a tap ring just inside the box; an open ring leaves its right side to the mirror.
    w = RING_WIDTH
    sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2)]
    if not open_right:
        sides.append((x2 - w, y1, x2, y2))
    implant = "nsdm" if kind == "n" else "psdm"
    for side in sides:
        rect("tap", *side)
        rect("li", *side)
        rect("met1", *side)
        rect(implant, side[0] - 0.125, side[1] - 0.125, side[2] + (0 if open_right and side[2] == x2 else 0.125), side[3] + 0.125)
    end = x2 if open_right else x2 - w - 0.2
    for layer in ("licon", "mcon"):
        via_row(layer, x1 + w + 0.2, end - 0.25, y1 + w / 2, CONTACT, 0.5)
        via_row(layer, x1 + w + 0.2, end - 0.25, y2 - w / 2, CONTACT, 0.5)
        via_column(layer, x1 + w / 2, y1 + w + 0.2, y2 - w - 0.2, CONTACT, 0.5)
        if not open_right:
            via_column(layer, x2 - w / 2, y1 + w + 0.2, y2 - w - 0.2, CONTACT, 0.5)


def ring_tap(x1, y2, net, lines):
    # Tie a ring to its trunk from the ring's upper left corner.
    cx = x1 + RING_WIDTH / 2
    cy = y2 - RING_WIDTH / 2
    via_array("via1", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
    lines.append((net, cy, cx + 0.3, SIGNAL_BUS))


def draw_region(rows, x_right, y0, kind, ring_net, lines, margin=0.9, open_right=True):
    # Draw rows stacked from y0 inside a tap ring, each starting at the same x; return the box.
    widest = max(row_width(blocks) for blocks in rows)
    x_left = x_right - margin - widest - margin - RING_WIDTH
    inner_x = x_left + RING_WIDTH + margin
    y = y0 + RING_WIDTH + margin
    straps = []
    for number, blocks in enumerate(rows):
        y = draw_row(blocks, inner_x, y, lines)
        if number < len(rows) - 1:
            straps.append(y)
            y += RING_WIDTH + 0.6
    box = (x_left, y0, x_right, y + margin + RING_WIDTH - 0.6)
    draw_ring(*box, kind, open_right)

    # Tie the wells between rows as well, since Magic wants every diffusion
    # within 15 um of a tap.
    implant = "nsdm" if kind == "n" else "psdm"
    for strap in straps:
        for layer in ("tap", "li", "met1"):
            rect(layer, box[0], strap, box[2], strap + RING_WIDTH)
        rect(implant, box[0] - 0.125, strap - 0.125, box[2] + (0 if open_right else 0.125), strap + RING_WIDTH + 0.125)
        for layer in ("licon", "mcon"):
            via_row(layer, box[0] + RING_WIDTH + 0.2, box[2] - 0.45, strap + RING_WIDTH / 2, CONTACT, 0.5)
    ring_tap(box[0], box[3], ring_net, lines)
    return box


def draw_tub(side, x_right, y0, lines):
    # Draw M1 of one half in an isolated p-well, body ring on its output.
    well = 2.0
    fingers = DEVICES["xfollower"][3] // 2
    blocks = [block("xfollower", side, fingers)]
    inner_right = x_right - well - 0.6
    inner = draw_region([blocks], inner_right, y0 + well + 0.6, "p", (side, "o"), lines, open_right=False)
    outer = (inner[0] - 0.6 - well, y0, x_right, inner[3] + 0.6 + well)
    rect("nwell", outer[0], outer[1], outer[2], outer[1] + well)
    rect("nwell", outer[0], outer[3] - well, outer[2], outer[3])
    rect("nwell", outer[0], outer[1], outer[0] + well, outer[3])
    rect("nwell", outer[2] - well, outer[1], outer[2], outer[3])
    rect("dnwell", outer[0] + 0.5, outer[1] + 0.5, outer[2] - 0.5, outer[3] - 0.5)
    inset = (well - RING_WIDTH) / 2
    tap_box = (outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset)
    draw_ring(*tap_box, "n")
    ring_tap(tap_box[0], tap_box[3], ("shared", "vdd"), lines)
    return outer


def bridge_band():
    # Stack each net's pair of bridge levels; return the levels and the band's height.
    levels = {}
    y = 0.0
    for net in BRIDGED:
        w = width_of(net, "trunk")
        levels[net] = (y + w / 2, y + w + SPACING + w / 2)
        y += 2 * w + SPACING + BRIDGE_SPACING
    return levels, y - BRIDGE_SPACING


def draw_transistors(lines):
    # Stack the p region, the n region and the two tubs from the bottom, all
    # against the axis. Each matched device has one block per half in each of
    # two rows, own over other here and other over own in the mirror, so that
    # both halves share one centroid.
    half = DEVICES["xswitcho"][3] // 2
    p_rows = [
        [block("xswitcho", "own", half), block("xsourceo", "own", half)],
        [block("xswitcho", "other", half), block("xsourceo", "other", half)],
        [block("xcascodeo", "own", DEVICES["xcascodeo"][3] // 2)],
        [block("xcascodeo", "other", DEVICES["xcascodeo"][3] // 2)],
        [block("xswitchd", "own"), block("xclampd", "own", dummies=False), block("xclampm", "own", dummies=False),
         block("xsourced", "own", dummies=False), block("xcascoded", "own")],
    ]
    feedback = DEVICES["xfeedback"][3] // 2
    n_rows = [
        [block("xfeedback", "own", feedback), block("xclampo", "own", dummies=False)],
        [block("xfeedback", "other", feedback)],
    ]
    right = 0.0
    boxes = []
    p_box = draw_region(p_rows, right, 0.0, "n", ("shared", "vdd"), lines)
    rect("nwell", p_box[0] - 0.18, p_box[1] - 0.18, 0.0, p_box[3] + 0.18)
    boxes.append(p_box)
    n_box = draw_region(n_rows, right, p_box[3] + 2.5, "p", ("shared", "vss"), lines)
    boxes.append(n_box)
    lower = draw_tub("other", -TUB_AXIS, n_box[3] + 3.0, lines)
    upper = draw_tub("own", -TUB_AXIS, lower[3] + max(7.0, bridge_band()[1] + 2 * BRIDGE_MARGIN), lines)
    boxes += [lower, upper]
    return boxes


# capacitor array

def plan_array():
    # Assign each unit of the half array to a net; return the plan and its row count.
    # Row 0, the last row and the outer column are the dummy ring. C1 takes
    # the first inner row next to the axis, C2 the rest, spares stay dummies.
    c1_units, c2_units = CAPACITORS["xc1"], CAPACITORS["xc2"]
    assert c1_units <= CAP_COLUMNS
    inner_rows = math.ceil((c1_units + c2_units) / CAP_COLUMNS)
    rows = inner_rows + 2
    plan = {(c, r): "dummy" for c in range(CAP_COLUMNS + 1) for r in range(rows)}
    left = c2_units
    for r in range(1, rows - 1):
        for c in range(CAP_COLUMNS):
            if r == 1 and c < c1_units:
                plan[(c, r)] = "d"
            elif left > 0:
                plan[(c, r)] = "o"
                left -= 1
    return plan, rows


def draw_capacitors(ya, lines_met4):
    # Draw the half array with its lowest units at ya, columns counted outwards from the axis; return the plate box.
    plan, rows = plan_array()
    margin = 1.2

    def corner(c, r):
        return -AXIS_GAP / 2 - CAP_UNIT - c * CAP_PITCH, ya + r * CAP_PITCH

    def centre(c, r):
        x, y = corner(c, r)
        return x + CAP_UNIT / 2, y + CAP_UNIT / 2

    plate = (corner(CAP_COLUMNS, 0)[0] - 2.4, ya - margin, 0.0, ya + (rows - 1) * CAP_PITCH + CAP_UNIT + margin)
    rect("met3", *plate)

    # units with their top-plate pads
    # A dummy's pad sits in its outer upper corner and drops to the plate in
    # the gap beside it, clear of the bars and straps that cross the unit.
    for (c, r), net in plan.items():
        x, y = corner(c, r)
        rect("capm", x, y, x + CAP_UNIT, y + CAP_UNIT)
        if net == "dummy":
            for i in range(2):
                for j in range(2):
                    via3(x + 0.5 + 0.4 * i, y + CAP_UNIT - 0.9 + 0.4 * j)
                via3(x - 0.4, y + CAP_UNIT - 0.9 + 0.4 * i)
            rect("met4", x - 0.7, y + CAP_UNIT - 1.2, x + 1.1, y + CAP_UNIT - 0.3)
        else:
            cx, cy = centre(c, r)
            for i in range(4):
                for j in range(4):
                    via3(cx - 0.6 + 0.4 * i, cy - 0.6 + 0.4 * j)
            rect("met4", cx - 1.0, cy - 1.0, cx + 1.0, cy + 1.0)

    # bars along each row to the outer C2 column, and that column down past the ring
    line_d, line_o = plate[1] - 2.0, plate[1] - 3.6
    strap_column = CAP_COLUMNS - 1
    for r in range(1, rows - 1):
        members = [c for c in range(CAP_COLUMNS) if plan[(c, r)] == "o"]
        if members:
            y = centre(0, r)[1]
            rect("met4", centre(strap_column, r)[0] - 0.6, y - 0.6, centre(min(members), r)[0], y + 0.6)
    top_row = max(r for (c, r), net in plan.items() if net == "o")
    sx = centre(strap_column, 0)[0]
    rect("met4", sx - 0.6, line_o - 0.6, sx + 0.6, centre(0, top_row)[1])
    lines_met4.append((("own", "o"), line_o, sx, POWER_TRUNK))

    # C1 along its row and down its middle column
    c1_units = CAPACITORS["xc1"]
    y1 = centre(0, 1)[1]
    rect("met4", centre(c1_units - 1, 1)[0], y1 - 0.6, centre(0, 1)[0], y1 + 0.6)
    dx = centre((c1_units - 1) // 2, 1)[0]
    rect("met4", dx - 0.6, line_d - 0.2, dx + 0.6, y1)
    lines_met4.append((("own", "d"), line_d, dx, QUIET_WIDTH))
    return plate


def draw_neutraliser(x_right, y_bottom, lines_met4):
    # Draw this side's capacitor, input on top and the other half's output below; return its box.
    side = NEUTRAL_SIDE
    plate = (x_right - side - 2.4, y_bottom, x_right, y_bottom + side + 4.0)
    rect("met3", *plate)
    x = (plate[0] + plate[2]) / 2
    capm_bottom = y_bottom + 2.4
    rect("capm", x - side / 2, capm_bottom, x + side / 2, capm_bottom + side)

    # top plate pad
    cy = capm_bottom + side / 2
    for i in range(4):
        for j in range(4):
            via3(x - 0.6 + 0.4 * i, cy - 0.6 + 0.4 * j)
    rect("met4", x - 1.0, cy - 1.0, x + 1.0, cy + 1.0)
    lines_met4.append((("own", "in"), cy, x, QUIET_WIDTH))

    # bottom plate pad below the capacitor
    level = y_bottom + 1.0
    for i in range(4):
        via3(x - 0.6 + 0.4 * i, level)
    rect("met4", x - 1.0, level - 0.3, x + 1.0, level + 0.3)
    lines_met4.append((("other", "o"), level, x, 0.6))
    return plate


def draw_half(cell, bridge_levels):
    # Draw the left half; return its trunks, their upper ends, the array plate and the region boxes.
    target[0] = cell
    lines = []
    boxes = draw_transistors(lines)
    region_left = min(box[0] for box in boxes)

    # trunk positions, from the transistors outwards
    trunk_x = {}
    x = region_left - 2.0
    for key in TRUNKS:
        w = width_of(key[1], "trunk")
        trunk_x[key] = x - w / 2
        x -= w + SPACING

    # neutraliser beside the tubs
    lines_met4 = []
    upper, lower = boxes[3], boxes[2]
    neutral = draw_neutraliser(lower[0] - 1.5, lower[1], lines_met4)
    assert neutral[0] - 1.2 > trunk_x[TRUNKS[0]] + QUIET_WIDTH / 2

    # capacitor array above the tubs
    plate = draw_capacitors(upper[3] + 6.0 + 1.2, lines_met4)
    assert plate[0] < trunk_x[("shared", "vss")] - POWER_TRUNK

    # lines to their trunks
    low, high = {}, {}
    for net, y, x_far, w in lines:
        tx = trunk_x[net]
        rect("met2", tx - width_of(net[1], "trunk") / 2, y - w / 2, x_far if net[0] != "shared" else 0.0, y + w / 2)
        via_array("via2", tx - width_of(net[1], "trunk") / 2, y - w / 2, tx + width_of(net[1], "trunk") / 2, y + w / 2)
        low[net] = min(low.get(net, y), y)
        high[net] = max(high.get(net, y), y)
    for net, y, x_near, w in lines_met4:
        tx = trunk_x[net]
        tw = width_of(net[1], "trunk")
        rect("met4", min(tx - tw / 2, x_near), y - w / 2, max(tx + tw / 2, x_near), y + w / 2)
        via_array("via3", tx - tw / 2, y - w / 2, tx + tw / 2, y + w / 2)
        low[net] = min(low.get(net, y), y)
        high[net] = max(high.get(net, y), y)
    for net, levels in bridge_levels.items():
        for key in (("own", net), ("other", net)):
            low[key] = min(low.get(key, min(levels)), min(levels))
            high[key] = max(high.get(key, max(levels)), max(levels))

    # trunks, each only as long as its lines; vss runs on into the array's plate
    high[("shared", "vss")] = plate[1] + 0.5
    for key in TRUNKS:
        if key not in low:
            continue
        tw = width_of(key[1], "trunk")
        rect("met3", trunk_x[key] - tw / 2, low[key] - 0.6, trunk_x[key] + tw / 2, high[key] + 0.6)
    target[0] = top
    return trunk_x, high, plate, boxes


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pomelo_sect3.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)

    # Place the bridges between the tubs.
    print("layout: drawing the left half")
    probe = layout.create_cell("probe")
    target[0] = probe
    boxes = draw_transistors([])
    target[0] = top
    layout.delete_cell(probe.cell_index())
    levels, height = bridge_band()
    start = boxes[2][3] + (boxes[3][1] - boxes[2][3] - height) / 2
    bridge_levels = {net: (start + low, start + high) for net, (low, high) in levels.items()}

    half = layout.create_cell("pomelo_sect3_half")
    trunk_x, high, plate, boxes = draw_half(half, bridge_levels)

    # one half and its mirror image about the axis
    print("layout: mirroring it about the axis")
    top.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, 0, 0)))

    # Cross each matched net to its block on the far side on metal 4. The
    # halves' bridges are a twisted pair that swaps levels at the axis, so
    # each bridge is the mirror image of the other but for the few um where
    # half n dips to metal 3 under half p.
    print("layout: bridging %d nets across the axis" % len(BRIDGED))
    for net in BRIDGED:
        w = width_of(net, "trunk")
        low_y, high_y = bridge_levels[net]
        own_x, other_x = trunk_x[("own", net)], trunk_x[("other", net)]
        turn = w / 2 + 0.6
        dip = turn + w + 0.6

        # half p: low on the left, high on the right
        rect("met4", own_x - w / 2, low_y - w / 2, -turn + w / 2, low_y + w / 2)
        rect("met4", -turn - w / 2, low_y - w / 2, -turn + w / 2, high_y + w / 2)
        rect("met4", -turn - w / 2, high_y - w / 2, -other_x + w / 2, high_y + w / 2)

        # half n: high on the left, low on the right, under half p at the axis
        rect("met4", other_x - w / 2, high_y - w / 2, -dip + w / 2, high_y + w / 2)
        rect("met3", -dip - w / 2, high_y - w / 2, turn + w / 2, high_y + w / 2)
        rect("met3", turn - w / 2, low_y - w / 2, turn + w / 2, high_y + w / 2)
        rect("met4", turn - w / 2, low_y - w / 2, -own_x + w / 2, low_y + w / 2)
        for x, y in ((-dip, high_y), (turn, low_y)):
            via_array("via3", x - w / 2, y - w / 2, x + w / 2, y + w / 2)

        # ends on the trunks
        for x, y in ((own_x, low_y), (-other_x, high_y), (other_x, high_y), (-own_x, low_y)):
            via_array("via3", x - w / 2, y - w / 2, x + w / 2, y + w / 2)

    # port labels at the upper ends of the trunks
    ports = {("own", "in"): ("inp", "inn"), ("own", "o"): ("outp", "outn"), ("own", "d"): ("dp", "dn"),
             ("own", "gate"): ("gatep", "gaten")}
    # Pin the supplies on both sides, so that each half draws its current
    # from its own trunk and no bus carries the other half's.
    for net in SHARED:
        ports[("shared", net)] = (net, net if net in ("vdd", "vss") else None)
    for key, names in ports.items():
        tw = width_of(key[1], "trunk")
        y2 = high[key] + 0.6
        for sign, name in zip((1, -1), names):
            if name is None:
                continue
            tx = sign * trunk_x[key]
            rect("met3_pin", tx - tw / 2, y2 - 1.0, tx + tw / 2, y2)
            top.shapes(index["met3_label"]).insert(db.Text(name, db.Trans(db.Point(snap(tx), snap(y2 - 0.5)))))

    # The bias lines of the other sections pass through as unused ports.
    for number, name in enumerate(("nbias", "ncas")):
        y = -3.0 - 2.0 * number
        rect("met3", -0.3, y - 1.0, 0.3, y)
        rect("met3_pin", -0.3, y - 1.0, 0.3, y)
        top.shapes(index["met3_label"]).insert(db.Text(name, db.Trans(db.Point(0, snap(y - 0.5)))))

    layout.write(output)
    box = top.dbbox()
    print("layout: wrote %s, %.1f x %.1f um" % (output, box.width(), box.height()))
    picture(output, os.path.splitext(output)[0] + ".png")


def picture(gds, png):
    # Render a small picture of the cell with the kit's layer colours.
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, 480, int(480 * box.height() / box.width()) + 20)
    print("layout: wrote %s, %d bytes" % (png, os.path.getsize(png)))


if __name__ == "__main__":
    main()
