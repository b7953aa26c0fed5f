# Section 3 layout

import os
import sys

import klayout.db as db

# device sizes: type, total width, length, fingers
DEVICES = {
    "xfollower": ("n", 40, 0.35, 10),
    "xswitchd": ("p", 20, 0.15, 2),
    "xsourced": ("p", 20, 0.5, 2),
    "xcascoded": ("p", 40, 0.5, 4),
    "xfeedback": ("n", 24, 0.18, 4),
    "xswitcho": ("p", 400, 0.15, 40),
    "xsourceo": ("p", 400, 0.5, 40),
    "xcascodeo": ("p", 600, 0.5, 60),
    "xclampd": ("p", 1, 0.15, 1),
    "xclampm": ("p", 1, 0.15, 1),
    "xclampo": ("n", 1, 0.15, 1),
}

# capacitor units of one half, and the unit's side
CAPACITORS = {"xc1": 5, "xc2": 92}
CAP_UNIT = 5.4

# side of each neutralising capacitor, and the nets of its top and bottom plates
NEUTRAL_SIDE = 5.0
NEUTRALISERS = {"xneutralp": ("inp", "outn"), "xneutraln": ("inn", "outp")}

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
PORT_NAMES = {"in": "in", "o": "out", "d": "d", "gate": "gate"}

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

# rules used below, in um
SD = 0.29
CONTACT = 0.17
BUS_WIDTH = 0.5
BUS_PITCH = 0.9
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 1.2
RING_WIDTH = 0.41
GAP = 1.0
QUIET_WIDTH = 0.4

# The gate contact sits 0.27 um above the diffusion, not 0.22, because Magic
# asks 0.235 um from a poly contact to p diffusion.
LIFT = 0.27

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pomelo_sect3")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
target = [top]


def snap(value):
    return int(round(value * 200.0)) * 5


def rect(layer, x1, y1, x2, y2):
    target[0].shapes(index[layer]).insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def net_name(net, half):
    if net in SHARED:
        return net
    return PORT_NAMES.get(net, net) + half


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


def via1(cx, cy):
    rect("via1", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)


def via2(cx, cy):
    rect("via2", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def via3(cx, cy):
    rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


# transistor rows

def split_blocks(name, halves=("p", "n"), parts=1):
    # Cut each half into 2 parts blocks and order them A B B A, parts times over;
    # odd counts stay whole.
    kind, width, length, fingers = DEVICES[name]
    finger_width = width / fingers
    while parts > 1 and fingers % (2 * parts):
        parts -= 1
    if fingers % (2 * parts) == 0 and len(halves) == 2:
        count = fingers // (2 * parts)
        order = [halves[0], halves[1], halves[1], halves[0]] * parts
    else:
        count = fingers
        order = list(halves)
    blocks = []
    for half in order:
        source, drain, gate = CONNECTIONS[name]
        blocks.append(dict(kind=kind, fw=finger_width, l=length, nf=count,
                           S=net_name(source, half), D=net_name(drain, half), G=net_name(gate, half)))
    return blocks


def draw_block(block, x0, yd):
    # Draw one multi-finger device with diffusion from yd up; return its strips and gate.
    fw, length, fingers = block["fw"], block["l"], block["nf"]
    span = fingers * length + (fingers + 1) * SD
    rect("diff", x0, yd, x0 + span, yd + fw)

    # gates and their strap
    for i in range(fingers):
        gx = x0 + SD + i * (length + SD)
        rect("poly", gx, yd - 0.13, gx + length, yd + fw + LIFT + 0.22)
    strap_left = x0 + SD
    strap_right = x0 + span - SD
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

    # source and drain contacts
    strips = []
    for j in range(fingers + 1):
        cx = x0 + j * (length + SD) + SD / 2
        count = int((fw - 0.24 - CONTACT) / 0.34) + 1
        first = yd + 0.12
        last = first + (count - 1) * 0.34 + CONTACT
        via_column("licon", cx, first, last, CONTACT, 0.34)
        rect("li", cx - 0.085, first - 0.08, cx + 0.085, last + 0.08)
        mcon_count = int((last + 0.08 - first - CONTACT) / 0.36) + 1
        via_column("mcon", cx, first, first + (mcon_count - 1) * 0.36 + CONTACT, CONTACT, 0.36)
        strips.append((cx, block["S"] if j % 2 == 0 else block["D"], first + (mcon_count - 1) * 0.36 + CONTACT + 0.06))
    gate_x = (mcon_x[0] + mcon_x[-1] + CONTACT) / 2
    return span, strips, gate_x


def draw_row(blocks, x0, y0, lines):
    # Draw a row of blocks with its drain and source buses below and gate lines above.
    bus_nets = []
    gate_nets = []
    for block in blocks:
        for net in (block["S"], block["D"]):
            if net not in bus_nets:
                bus_nets.append(net)
        if block["G"] not in gate_nets:
            gate_nets.append(block["G"])

    # Order lines p half, shared, n half, so that no line of one half runs
    # beside the same line of the other.
    def side(net):
        if net in SHARED:
            return 1
        return 0 if net.endswith("p") else 2

    bus_nets.sort(key=side)
    gate_nets.sort(key=side)
    yd = y0 + 0.6 + len(bus_nets) * BUS_PITCH
    tallest = max(block["fw"] for block in blocks)

    def bus_center(net):
        return yd - 0.6 - bus_nets.index(net) * BUS_PITCH - BUS_WIDTH / 2

    def gate_center(net):
        return yd + tallest + 0.8 + gate_nets.index(net) * BUS_PITCH + BUS_WIDTH / 2

    x = x0
    left = {}
    for block in blocks:
        span, strips, gate_x = draw_block(block, x, yd)
        for cx, net, top_y in strips:
            cy = bus_center(net)
            rect("met1", cx - 0.13, cy - 0.175, cx + 0.13, top_y)
            via1(cx, cy)
            left[net] = min(left.get(net, cx), cx)
        gy = gate_center(block["G"])
        rect("met1", gate_x - 0.13, yd + block["fw"] + LIFT - 0.03, gate_x + 0.13, gy + 0.175)
        via1(gate_x, gy)
        left[block["G"]] = min(left.get(block["G"], gate_x), gate_x)
        x += span + GAP
    right = x - GAP

    # implant over the row
    implant = "nsdm" if blocks[0]["kind"] == "n" else "psdm"
    rect(implant, x0 - 0.125, yd - 0.125, right + 0.125, yd + tallest + 0.125)

    for net in bus_nets:
        lines.append((net, bus_center(net), left[net] - 0.3))
    for net in gate_nets:
        lines.append((net, gate_center(net), left[net] - 0.3))
    top_y = gate_center(gate_nets[-1]) + BUS_WIDTH / 2 + 0.6
    return right, top_y


def draw_ring(x1, y1, x2, y2, kind):
    # Draw a tap ring of the given kind just inside the box.
    w = RING_WIDTH
    sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
    for side in sides:
        rect("tap", *side)
        rect("li", *side)
        rect("met1", *side)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + w + 0.125)
    rect(implant, x1 - 0.125, y2 - w - 0.125, x2 + 0.125, y2 + 0.125)
    rect(implant, x1 - 0.125, y1 - 0.125, x1 + w + 0.125, y2 + 0.125)
    rect(implant, x2 - w - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    for layer, pitch in (("licon", 0.5), ("mcon", 0.5)):
        via_row(layer, x1 + w + 0.2, x2 - w - 0.2, y1 + w / 2, CONTACT, pitch)
        via_row(layer, x1 + w + 0.2, x2 - w - 0.2, y2 - w / 2, CONTACT, pitch)
        via_column(layer, x1 + w / 2, y1 + w + 0.2, y2 - w - 0.2, CONTACT, pitch)
        via_column(layer, x2 - w / 2, y1 + w + 0.2, y2 - w - 0.2, CONTACT, pitch)


def ring_tap(x2, y2, net, lines):
    # Tie a ring to its trunk from the ring's upper right corner.
    cx = x2 - RING_WIDTH / 2
    cy = y2 - RING_WIDTH / 2
    via1(cx, cy)
    lines.append((net, cy, cx - 0.3))


def row_width(blocks):
    return sum(block["nf"] * block["l"] + (block["nf"] + 1) * SD for block in blocks) + GAP * (len(blocks) - 1)


def draw_region(rows, x0, y0, kind, ring_net, lines, margin=0.9):
    # Draw rows stacked from y0 inside a tap ring, flush right; return the ring's box.
    inner_x = x0 + RING_WIDTH + margin
    widest = max(row_width(blocks) for blocks in rows)
    y = y0 + RING_WIDTH + margin
    right = inner_x
    straps = []
    for number, blocks in enumerate(rows):
        row_right, y = draw_row(blocks, inner_x + widest - row_width(blocks), y, lines)
        right = max(right, row_right)
        if number < len(rows) - 1:
            straps.append(y)
            y += RING_WIDTH + 0.6
    box = (x0, y0, right + margin + RING_WIDTH, y + margin + RING_WIDTH - 0.6)
    draw_ring(*box, kind)

    # Tie the wells between rows as well, since Magic wants every diffusion
    # within 15 um of a tap.
    implant = "nsdm" if kind == "n" else "psdm"
    for strap in straps:
        for layer in ("tap", "li", "met1"):
            rect(layer, box[0], strap, box[2], strap + RING_WIDTH)
        rect(implant, box[0] - 0.125, strap - 0.125, box[2] + 0.125, strap + RING_WIDTH + 0.125)
        for layer in ("licon", "mcon"):
            via_row(layer, box[0] + RING_WIDTH + 0.2, box[2] - RING_WIDTH - 0.2, strap + RING_WIDTH / 2, CONTACT, 0.5)
    ring_tap(box[2], box[3], ring_net, lines)
    return box


def draw_tub(half, x0, y0, lines):
    # Draw M1 of one half in an isolated p-well, body ring on its output.
    well = 2.0
    start = x0 + well + 0.6
    blocks = split_blocks("xfollower", halves=(half,))
    inner = draw_region([blocks], start, y0 + well + 0.6, "p", net_name("o", half), lines)
    outer = (x0, y0, inner[2] + 0.6 + well, inner[3] + 0.6 + well)
    rect("nwell", outer[0], outer[1], outer[2], outer[1] + well)
    rect("nwell", outer[0], outer[3] - well, outer[2], outer[3])
    rect("nwell", outer[0], outer[1], outer[0] + well, outer[3])
    rect("nwell", outer[2] - well, outer[1], outer[2], outer[3])
    rect("dnwell", outer[0] + 0.5, outer[1] + 0.5, outer[2] - 0.5, outer[3] - 0.5)
    inset = (well - RING_WIDTH) / 2
    tap_box = (outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset)
    draw_ring(*tap_box, "n")
    ring_tap(tap_box[2], tap_box[3], "vdd", lines)
    return outer


def in_cell(name, draw, *arguments):
    # Draw one region into its own cell; return the cell, its box and its lines.
    cell = layout.create_cell(name)
    target[0] = cell
    local = []
    box = draw(*arguments, local)
    target[0] = top
    return cell, box, local


def place(cell, box, local, x, y, lines):
    # Put a region's lower left corner at (x, y) and carry its lines along.
    dx, dy = x - box[0], y - box[1]
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(snap(dx), snap(dy)))))
    for net, line_y, x_left in local:
        lines.append((net, line_y + dy, x_left + dx))
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def draw_transistors(lines):
    # Stack the two tubs, the n region and the p region from the bottom, all
    # flush right, so that the lines to the trunks stay short.
    # The output devices take two rows each, A B B A in both, to keep the
    # region about as wide as the cascode row.
    cascodes = split_blocks("xcascodeo", parts=2)
    sources = split_blocks("xsourceo", parts=2)
    p_rows = [
        split_blocks("xswitchd") + split_blocks("xsourced") + split_blocks("xclampm")
        + split_blocks("xcascoded") + split_blocks("xclampd"),
        cascodes[:4],
        cascodes[4:],
        sources[:4],
        sources[4:],
        split_blocks("xswitcho"),
    ]
    p_rows = [row for row in p_rows if row]
    n_rows = [split_blocks("xfeedback") + split_blocks("xclampo")]
    regions = [
        in_cell("tub_p", draw_tub, "p", 0.0, 0.0),
        in_cell("tub_n", draw_tub, "n", 0.0, 0.0),
        in_cell("n_region", draw_region, n_rows, 0.0, 0.0, "p", "vss"),
        in_cell("p_region", draw_p_region, p_rows),
    ]
    right = max(box[2] - box[0] for cell, box, local in regions)
    spacing = [7.0, 3.0, 2.5]
    boxes = []
    y = 0.0
    for number, (cell, box, local) in enumerate(regions):
        placed = place(cell, box, local, right - (box[2] - box[0]), y, lines)
        boxes.append(placed)
        if number < len(spacing):
            y = placed[3] + spacing[number]
    return boxes


def draw_p_region(rows, lines):
    box = draw_region(rows, 0.0, 0.0, "n", "vdd", lines)
    rect("nwell", box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
    return box


# capacitor array

def plan_array():
    # Assign each unit of the array to a net; return the plan and each column's exit.
    # C2 takes columns A B B A with one exit up and one down for each half, so each
    # half's units sit about the array's centre. C1 sits in the first column, next
    # to the trunks, since every femtofarad of wire on d moves Q; the rest of the
    # first column and all of the last are dummies.
    c1_units, c2_units = CAPACITORS["xc1"], CAPACITORS["xc2"]
    columns = 10
    rows = max(-(-c2_units // 4), 2 * c1_units + 2)
    plan = {(c, r): "vss" for c in range(columns) for r in range(rows)}
    exits = {}
    for c in range(1, columns - 1):
        k = c - 1
        exits[c] = ("p" if k % 4 in (0, 3) else "n", k % 4 in (0, 1))

    # C2 down each column, then at the column ends, leaving dummies first
    # at the foot of the first columns
    ends = {"p": [(1, 0), (5, 0), (4, rows - 1), (8, rows - 1)], "n": [(2, 0), (6, 0), (3, rows - 1), (7, rows - 1)]}
    for half in ("p", "n"):
        for c, (column_half, up) in exits.items():
            if column_half == half:
                for r in (range(1, rows) if up else range(rows - 1)):
                    plan[(c, r)] = net_name("o", half)
        spare = 4 * rows - c2_units
        for c, r in ends[half][spare:]:
            plan[(c, r)] = net_name("o", half)

    # C1 p n n p down the middle of the first column
    first = (rows - 2 * c1_units) // 2
    for i in range(2 * c1_units):
        plan[(0, first + i)] = net_name("d", "p" if i % 4 in (0, 3) else "n")

    counts = {}
    for net in plan.values():
        counts[net] = counts.get(net, 0) + 1
    for half in ("p", "n"):
        assert counts[net_name("d", half)] == c1_units
        assert counts[net_name("o", half)] == c2_units
    return columns, rows, plan, exits, first + c1_units


def draw_capacitors(xa, ya, lines_met4):
    # Draw the MIM array with its lower left unit at (xa, ya); return the plate box.
    columns, rows, plan, exits, middle = plan_array()
    pitch = CAP_UNIT + 1.0
    margin = 1.2
    left_margin = 2.4
    plate = (xa - left_margin, ya - margin, xa + (columns - 1) * pitch + CAP_UNIT + margin, ya + (rows - 1) * pitch + CAP_UNIT + margin)
    rect("met3", *plate)
    line_nets = [net_name("o", "p"), net_name("o", "n")]

    def line_y(net, up):
        offset = margin + 1.3 + 0.3 + line_nets.index(net) * 1.6
        return plate[3] - margin + offset if up else plate[1] + margin - offset

    def centre(c, r):
        return xa + c * pitch + CAP_UNIT / 2, ya + r * pitch + CAP_UNIT / 2

    # units and their top-plate contacts
    for c in range(columns):
        for r in range(rows):
            x, y = xa + c * pitch, ya + r * pitch
            rect("capm", x, y, x + CAP_UNIT, y + CAP_UNIT)
            cx, cy = centre(c, r)
            for i in range(4):
                for j in range(4):
                    via3(cx - 0.6 + 0.4 * i, cy - 0.6 + 0.4 * j)
            rect("met4", cx - 1.0, cy - 1.0, cx + 1.0, cy + 1.0)

    # dummies tied to the plate beside their unit
    for (c, r), net in plan.items():
        if net != "vss":
            continue
        cx, cy = centre(c, r)
        x, y = xa + c * pitch, ya + r * pitch
        if c == 0:
            rect("met4", x - 0.7, cy - 1.0, cx, cy + 1.0)
            for j in range(4):
                via3(x - 0.4, cy - 0.6 + 0.4 * j)
        elif c == columns - 1:
            rect("met4", cx, cy - 1.0, x + CAP_UNIT + 0.7, cy + 1.0)
            for j in range(4):
                via3(x + CAP_UNIT + 0.4, cy - 0.6 + 0.4 * j)
        elif r == 0:
            rect("met4", cx - 1.0, y - 0.7, cx + 1.0, cy)
            for i in range(4):
                via3(cx - 0.6 + 0.4 * i, y - 0.4)
        else:
            rect("met4", cx - 1.0, cy, cx + 1.0, y + CAP_UNIT + 0.7)
            for i in range(4):
                via3(cx - 0.6 + 0.4 * i, y + CAP_UNIT + 0.4)

    # C1 straight to its trunk
    for r in range(rows):
        net = plan[(0, r)]
        if net != "vss":
            cx, cy = centre(0, r)
            lines_met4.append((net, cy, cx))

    # straps from each column to the lines above and below
    reach = {}
    for c, (half, up) in exits.items():
        for r in range(rows):
            net = plan[(c, r)]
            if net == "vss":
                continue
            cx, cy = centre(c, r)
            if net == net_name("o", half):
                going_up = up
            else:
                going_up = r == rows - 1
            ly = line_y(net, going_up)
            end = ly + 0.3 if going_up else ly - 0.3
            rect("met4", cx - 1.0, cy, cx + 1.0, end)
            via3(cx - 0.5, ly)
            via3(cx + 0.5, ly)
            reach[(net, going_up)] = max(reach.get((net, going_up), cx), cx)

    # lines on met3 over the array, on met4 beyond its left edge
    turn = plate[0] - 1.5
    for (net, up), far in reach.items():
        ly = line_y(net, up)
        rect("met3", turn - 0.3, ly - 0.3, far + 1.2, ly + 0.3)
        via3(turn, ly)
        lines_met4.append((net, ly, turn + 0.3))

    # plate to the vss line, in a gap of the first column below C1
    first = middle - CAPACITORS["xc1"]
    mid = ya + max(first - 1, 1) * pitch - 0.5
    for j in range(6):
        via3(plate[0] + 0.6, mid - 1.0 + 0.4 * j)
    rect("met4", plate[0] + 0.4, mid - 1.2, plate[0] + 0.9, mid + 1.2)
    lines_met4.append(("vss", mid, plate[0] + 0.9))
    return plate


# neutralising capacitors

def draw_neutralisers(trunk_x, low, high):
    # Draw one capacitor per side below the trunks and wire it to its trunks.
    # The two sit mirrored about the middle of the input trunks, as the trunks
    # of each pair do, so both sides get the same wires. Each has its own
    # bottom plate on the output, which carries C2 and hides the plate's load.
    side = NEUTRAL_SIDE
    plate_half = side / 2 + 1.2
    axis = (trunk_x["inp"] + trunk_x["inn"]) / 2
    first = trunk_x["inp"] - TRUNK_WIDTH / 2 - 1.2 - plate_half
    line_in = min(y for y in low.values() if y is not None) - 2.0
    capm_top = line_in - 1.0
    capm_bottom = capm_top - side
    via_level = capm_bottom - 1.0
    plate_bottom = capm_bottom - 1.6

    # outn one line below outp, as the array's lines are, so both trunks grow alike
    line_out = {"outp": plate_bottom - 1.0, "outn": plate_bottom - 2.6}
    centres = {"xneutralp": first, "xneutraln": 2 * axis - first}
    for name, (top_net, bottom_net) in NEUTRALISERS.items():
        x = centres[name]
        rect("met3", x - plate_half, plate_bottom, x + plate_half, capm_top + 1.2)
        rect("capm", x - side / 2, capm_bottom, x + side / 2, capm_top)

        # top plate up to the input line
        cy = (capm_top + capm_bottom) / 2
        for i in range(4):
            for j in range(4):
                via3(x - 0.6 + 0.4 * i, cy - 0.6 + 0.4 * j)
        rect("met4", x - 1.0, cy - 1.0, x + 1.0, line_in + 0.3)
        tx = trunk_x[top_net]
        rect("met4", x - 1.0, line_in - 0.3, tx, line_in + 0.3)
        rect("met4", tx - 0.3, line_in - 0.3, tx + 0.3, line_in + 0.3)
        via3(tx, line_in)

        # bottom plate down to the output line
        for i in range(4):
            via3(x - 0.6 + 0.4 * i, via_level)
        ly = line_out[bottom_net]
        rect("met4", x - 1.0, ly - 0.3, x + 1.0, via_level + 0.3)
        tx = trunk_x[bottom_net]
        rect("met4", x - 1.0, ly - 0.3, tx, ly + 0.3)
        rect("met4", tx - 0.3, ly - 0.3, tx + 0.3, ly + 0.3)
        via3(tx, ly)
        low[top_net] = min(low[top_net], line_in)
        low[bottom_net] = min(low[bottom_net], ly)

    # Run both input trunks over the same span, so that each input carries
    # the same wire.
    top_in = max(high["inp"], high["inn"])
    high["inp"] = high["inn"] = top_in


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pomelo_sect3.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)

    # transistors
    print("layout: drawing transistor rows")
    lines = []
    boxes = draw_transistors(lines)
    right = max(box[2] for box in boxes)
    bottom = min(box[1] for box in boxes)
    height = max(box[3] for box in boxes)

    # trunks, one a net, vss nearest the capacitors
    # Each d and gate trunk runs narrow between empty slots and quiet lines,
    # away from the other half and from o, since wire on d lowers both f0 and
    # Q. The level above joins each d to its gate; a loop bench breaks them.
    half_nets = ("in", "railsource", "middled", "railoutput", "middleo", "o")
    nets = ["nbias", "ncas"] + [net_name(n, "p") for n in half_nets]
    nets += ["pd", "", net_name("gate", "p"), "", net_name("d", "p"), "", "pbias", "vdd", "pcas"]
    nets += ["", net_name("d", "n"), "", net_name("gate", "n"), "", "pd_n"]
    nets += [net_name(n, "n") for n in reversed(half_nets)] + ["vss"]
    trunk_x = {net: right + 2.0 + i * TRUNK_PITCH + TRUNK_WIDTH / 2 for i, net in enumerate(nets)}
    nets = [net for net in nets if net]
    quiet = tuple(net_name(net, half) for net in ("d", "gate") for half in ("p", "n"))

    # capacitors beside the trunks
    print("layout: drawing capacitor array")
    lines_met4 = []
    xa = trunk_x["vss"] + TRUNK_WIDTH / 2 + 5.0
    # Centre C1 on the lines of d and of the M2 gate.
    gate_levels = [y for net, y, x_left in lines if net in (net_name("d", "p"), net_name("gate", "p"))]
    ya = sorted(gate_levels)[len(gate_levels) // 2] - plan_array()[4] * (CAP_UNIT + 1.0) + 0.5
    plate = draw_capacitors(xa, ya, lines_met4)

    # horizontal lines to the trunks
    print("layout: joining %d lines to %d trunks" % (len(lines) + len(lines_met4), len(nets)))
    low = {net: None for net in nets}
    high = {net: None for net in nets}
    for net, y, x_left in lines:
        tx = trunk_x[net]
        half_width = (QUIET_WIDTH if net in quiet else BUS_WIDTH) / 2
        rect("met2", x_left, y - half_width, tx + TRUNK_WIDTH / 2, y + half_width)
        via2(tx, y)
        low[net] = y if low[net] is None else min(low[net], y)
        high[net] = y if high[net] is None else max(high[net], y)
    for net, y, x_right in lines_met4:
        tx = trunk_x[net]
        half_width = (QUIET_WIDTH if net in quiet else 0.6) / 2
        rect("met4", tx - TRUNK_WIDTH / 2, y - half_width, x_right, y + half_width)
        via3(tx, y)
        low[net] = y if low[net] is None else min(low[net], y)
        high[net] = y if high[net] is None else max(high[net], y)

    # neutralising capacitors below the trunks
    print("layout: drawing neutralising capacitors")
    draw_neutralisers(trunk_x, low, high)

    # trunks, each only as long as its lines; ports labelled at the upper end
    ports = ("vdd", "vss", "inp", "inn", "outp", "outn", "dp", "dn", "gatep", "gaten",
             "nbias", "ncas", "pbias", "pcas", "pd", "pd_n")
    for net in nets:
        tx = trunk_x[net]
        if low[net] is None:
            low[net] = high[net] = height - 2.0
        y2 = high[net] + (1.4 if net in ports else 0.4)
        half_width = (QUIET_WIDTH if net in quiet else TRUNK_WIDTH) / 2
        rect("met3", tx - half_width, low[net] - 0.4, tx + half_width, y2)
        if net in ports:
            rect("met3_pin", tx - TRUNK_WIDTH / 2, y2 - 1.0, tx + TRUNK_WIDTH / 2, y2)
            text = db.Text(net, db.Trans(db.Point(snap(tx), snap(y2 - 0.5))))
            top.shapes(index["met3_label"]).insert(text)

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
    view.save_image(png, 720, int(720 * box.height() / box.width()) + 20)
    print("layout: wrote %s, %d bytes" % (png, os.path.getsize(png)))


if __name__ == "__main__":
    main()
