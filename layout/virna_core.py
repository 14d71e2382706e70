import os
import re

import gdstk

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
OUTPUT = os.path.join(ROOT, "build", "gds", "virna_core.gds")

NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2, NSDM, PSDM, NPC, LVTN = (68, 20), (68, 44), (69, 20), (93, 44), (94, 20), (95, 20), (125, 44)
MET1_LABEL = (68, 5)

# flavour: in the n-well, lvt, body supply
FLAVOURS = {
    "pfet": (True, False, "vdd"),
    "nfet": (False, False, "vss"),
    "nfet_lvt": (False, True, "vss"),
}

# device groups: name, flavour, finger width, segment length, segments in series, count,
# (drain, gate, source), array
GROUPS = [
    ("m1", "nfet_lvt", 10, 20, 1, 2, ("nb", "nb", "vss"), "nb_mirror"),
    ("m2", "nfet_lvt", 10, 20, 1, 8, ("m2_d", "nb", "r"), "nb_mirror"),
    ("mq", "nfet_lvt", 10, 20, 1, 1, ("pc", "nb", "vss"), "nb_side"),
    ("m1x", "nfet_lvt", 60, 20, 1, 1, ("nb", "vss", "vss"), "nb_side"),
    ("mc2", "nfet", 2, 10, 1, 1, ("pb", "vb", "m2_d"), "nb_side"),
    ("m3", "nfet", 1, 14, 4, 1, ("r", "vb", "vss"), "quad"),
    ("m4", "nfet", 1, 18, 10, 1, ("vb", "vb", "vss"), "quad"),
    ("m5", "nfet_lvt", 1, 15.8, 3, 1, ("m5_d", "vb", "vp"), "quad"),
    ("m7", "nfet", 1, 1.8, 1, 2, ("vp", "ns", "vss"), "quad"),
    ("m6", "nfet_lvt", 1, 1, 1, 96, ("ns", "ns", "vp"), "m6"),
    ("mc5", "nfet_lvt", 20, 4, 1, 4, ("pg", "vb", "m5_d"), "m5_cascode"),
    ("mp1k", "pfet", 6, 4, 1, 1, ("nb", "pc", "nb_c"), "p_cascode"),
    ("mp2k", "pfet", 6, 4, 1, 1, ("pb", "pc", "pb_c"), "p_cascode"),
    ("mp4k", "pfet", 6, 4, 1, 1, ("vb", "pc", "vb_c"), "p_cascode"),
    ("mp5k", "pfet", 12, 4, 1, 1, ("pg", "pc", "pg_c"), "p_cascode"),
    ("mp6k", "pfet", 12, 4, 1, 1, ("ns", "pc", "ns_c"), "p_cascode"),
    ("mp1", "pfet", 2, 20, 4, 1, ("nb_c", "pb", "vdd"), "pb_mirror"),
    ("mp2", "pfet", 2, 20, 4, 1, ("pb_c", "pb", "vdd"), "pb_mirror"),
    ("mp4", "pfet", 2, 20, 4, 1, ("vb_c", "pb", "vdd"), "pb_mirror"),
    ("mp5", "pfet", 1, 20, 1, 19, ("pg_c", "pg", "vdd"), "pg_mirror"),
    ("mp6", "pfet", 1, 20, 1, 19, ("ns_c", "pg", "vdd"), "pg_mirror"),
    ("mqp", "pfet", 1, 20, 16, 1, ("pc", "pc", "vdd"), "pc_diode"),
]

# arrays from the bottom up: name, floor, rows, dummies at the ends of each row
ARRAYS = [
    ("nb_mirror", 0, 2, True),
    ("nb_side", 1, 1, False),
    ("quad", 2, 1, True),
    ("m6", 3, 4, True),
    ("m5_cascode", 4, 2, False),
    ("p_cascode", 5, 1, False),
    ("pb_mirror", 6, 1, True),
    ("pg_mirror", 7, 1, True),
    ("pc_diode", 8, 1, False),
]

GRID = 0.005
CONTACT = 0.17
END = 0.33            # diffusion past the gate: contact gap, licon, enclosure
SLOT_LEFT = 0.5       # room left of a diffusion, for the poly end and lvtn
SLOT_RIGHT = 0.6      # room right of a diffusion, for the gate contact
PITCH = 0.6           # metal tracks and straps
STRAP = 0.32
TAP_SLOT = 1.4
STRIPE_GAP = 0.5
ARRAY_GAP = 2.0
CHANNEL = 2.4
RING_MARGIN = 2.5
RING_WIDTH = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_row(cell, x0, x1, y):
    # licons centred on y across x0..x1, covered by li
    count = max(1, int((x1 - x0 - 0.16 - CONTACT) / 0.5) + 1)
    span = (count - 1) * 0.5
    first = (x0 + x1) / 2 - span / 2
    for index in range(count):
        square(cell, LICON, first + index * 0.5, y, CONTACT)
    rect(cell, LI, first - 0.165, y - 0.165, first + span + 0.165, y + 0.165)


def schematic_ports():
    with open(os.path.join(ROOT, "spice", "virna_core.spice")) as handle:
        match = re.search(r"^\.subckt\s+virna_core\s+(.*)$", handle.read(), re.MULTILINE | re.IGNORECASE)
    return match.group(1).split()


# units and their order

def group_units(group):
    name, flavour, width, length, series, count, (drain, gate, source), _ = group
    units = []
    for stack in range(count):
        nodes = [drain] + [f"{name}_{stack}_{k}" for k in range(1, series)] + [source]
        for k in range(series):
            # alternate segments turn over, so every inner node of a stack lies on one side of the row
            top, bottom = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
            units.append(dict(flavour=flavour, w=width, l=length, top=top, bottom=bottom, gate=gate))
    return units


def interleave(groups):
    # each group's units go half to the left and mirrored to the right, so all share one centroid
    pools = {group[0]: group_units(group) for group in groups}
    halves = {name: len(units) // 2 for name, units in pools.items()}
    order = sorted(((k + 0.5) / halves[name], index, name)
                   for index, name in enumerate(pools) for k in range(halves[name]))
    left = [name for _, _, name in order]
    middle = [name for name, units in pools.items() if len(units) % 2]
    sequence = left + middle + left[::-1]
    return [pools[name].pop(0) for name in sequence]


def dummy(unit):
    supply = FLAVOURS[unit["flavour"]][2]
    return dict(unit, top=supply, bottom=supply, gate=supply)


def array_rows(name, rows, dummies):
    units = interleave([group for group in GROUPS if group[7] == name])
    size = -(-len(units) // rows)
    chunks = [units[index * size:(index + 1) * size] for index in range(rows)]
    if dummies:
        chunks = [[dummy(chunk[0])] + chunk + [dummy(chunk[-1])] for chunk in chunks]
    return chunks


# drawing

def draw_unit(cell, x0, y0, unit):
    width, length = unit["w"], unit["l"]
    lvt = FLAVOURS[unit["flavour"]][1]
    top = y0 + 2 * END + length
    rect(cell, DIFF, x0, y0, x0 + width, top)
    rect(cell, POLY, x0 - 0.14, y0 + END, x0 + width + 0.5, y0 + END + length)
    if lvt:
        rect(cell, LVTN, x0 - SLOT_LEFT, y0, x0 + width + SLOT_RIGHT, top)

    bottom_y, top_y = y0 + END - 0.165, top - END + 0.165
    contact_row(cell, x0, x0 + width, bottom_y)
    contact_row(cell, x0, x0 + width, top_y)
    centre = x0 + width / 2
    square(cell, MCON, centre, bottom_y, CONTACT)
    square(cell, MCON, centre, top_y, CONTACT)

    # gate contact on the poly beside the diffusion, under npc
    gate_x, gate_y = x0 + width + 0.335, y0 + END + length / 2
    square(cell, LICON, gate_x, gate_y, CONTACT)
    square(cell, NPC, gate_x, gate_y, CONTACT + 0.2)
    square(cell, LI, gate_x, gate_y, CONTACT + 0.16)
    square(cell, MCON, gate_x, gate_y, CONTACT)
    return [(unit["top"], centre, top_y, "up"), (unit["bottom"], centre, bottom_y, "down"),
            (unit["gate"], gate_x, gate_y, "up")]


def draw_taps(cell, x0, x1, height, in_well, supply):
    # a tap ring round each row keeps every diffusion within the latch-up distance of a tap
    implant = NSDM if in_well else PSDM
    low, high = -STRIPE_GAP - 0.4, height + STRIPE_GAP + 0.4
    for left in (x0, x1 - TAP_SLOT):
        x = left + TAP_SLOT / 2
        rect(cell, TAP, x - 0.25, low, x + 0.25, high)
        rect(cell, LI, x - 0.25, low, x + 0.25, high)
        rect(cell, implant, left, low - 0.13, left + TAP_SLOT, high + 0.13)
    for y in (low + 0.2, high - 0.2):
        rect(cell, TAP, x0 + 0.45, y - 0.2, x1 - 0.45, y + 0.2)
        rect(cell, LI, x0 + 0.45, y - 0.2, x1 - 0.45, y + 0.2)
        rect(cell, implant, x0, y - 0.33, x1, y + 0.33)
        steps = int((x1 - x0 - 2 * TAP_SLOT) / 2.0)
        for step in range(steps + 1):
            square(cell, LICON, x0 + TAP_SLOT + step * 2.0, y, CONTACT)
    pins = []
    for x in (x0 + TAP_SLOT / 2, x1 - TAP_SLOT / 2):
        for step in range(int((high - low - 0.6) / 1.0) + 1):
            square(cell, LICON, x, low + 0.4 + step * 1.0, CONTACT)
        square(cell, MCON, x, high - 0.2, CONTACT)
        pins.append((supply, x, high - 0.2, "up"))
    return pins


def draw_level(cell, segments):
    wells = {FLAVOURS[unit["flavour"]][0] for segment in segments for unit in segment}
    assert len(wells) == 1, "a row holds one polarity"
    in_well = wells.pop()
    implant, supply = (PSDM, "vdd") if in_well else (NSDM, "vss")
    height = 2 * END + max(unit["l"] for segment in segments for unit in segment)

    pins = []
    x = TAP_SLOT
    for number, segment in enumerate(segments):
        if number:
            x += ARRAY_GAP
        start = x
        for unit in segment:
            pins += draw_unit(cell, x + SLOT_LEFT, 0, unit)
            x += SLOT_LEFT + unit["w"] + SLOT_RIGHT
        rect(cell, implant, start, -0.13, x, height + 0.13)
    pins += draw_taps(cell, 0, x + TAP_SLOT, height, in_well, supply)
    return dict(cell=cell, pins=pins, height=height, width=x + TAP_SLOT, in_well=in_well)


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top_cell = library.new_cell("virna_core")

    floors = {}
    for name, floor, rows, dummies in ARRAYS:
        floors.setdefault(floor, []).append(array_rows(name, rows, dummies))
    levels = []
    for floor in sorted(floors):
        for row in range(max(len(array) for array in floors[floor])):
            segments = [array[row] for array in floors[floor] if row < len(array)]
            levels.append(draw_level(gdstk.Cell(f"row{len(levels)}"), segments))

    # channel k lies under row k: tracks for the top pins of row k - 1, then for the bottom pins of row k
    tracks = {}
    straps = []
    y = 0.0
    for index in range(len(levels) + 1):
        below = levels[index - 1]["pins"] if index else []
        above = levels[index]["pins"] if index < len(levels) else []
        up = [pin for pin in below if pin[3] == "up"]
        down = [pin for pin in above if pin[3] == "down"]
        channel_start = y
        y += 0.8
        for side, pins in (("up", up), ("down", down)):
            for net in dict.fromkeys(pin[0] for pin in pins):
                tracks[(net, index, side)] = y
                y += PITCH
        y = max(y + 0.8 - PITCH, channel_start + CHANNEL)
        if index == len(levels):
            break
        if index and levels[index]["in_well"] != levels[index - 1]["in_well"]:
            y += 2.0
        level = levels[index]
        level["y"] = y
        top_cell.add(*[polygon.translate(0, y) for polygon in level["cell"].polygons])
        for net, x, pin_y, side in level["pins"]:
            straps.append((net, x, pin_y + y, index + (side == "up"), side))
        y += level["height"]
    top = y
    right = max(level["width"] for level in levels)

    # straps from contacts to tracks
    for net, x, pin_y, channel, side in straps:
        track_y = tracks[(net, channel, side)]
        low, high = sorted((pin_y, track_y))
        rect(top_cell, MET1, x - STRAP / 2, low - 0.145, x + STRAP / 2, high + 0.16)
        square(top_cell, VIA, x, track_y, 0.15)

    # tracks, joined across channels in a side channel
    ports = schematic_ports()
    pieces = {}
    for (net, channel, side), track_y in tracks.items():
        pieces.setdefault(net, []).append(track_y)
    joined = [net for net in pieces if len(pieces[net]) > 1 or net in ports]
    side_x = {net: right + 1.5 + number * PITCH for number, net in enumerate(joined)}
    for (net, channel, side), track_y in tracks.items():
        xs = [strap[1] for strap in straps if strap[0] == net and strap[3] == channel and strap[4] == side]
        if net in side_x:
            xs.append(side_x[net])
        rect(top_cell, MET2, min(xs) - 0.16, track_y - STRAP / 2, max(xs) + 0.16, track_y + STRAP / 2)
    ring = (-RING_MARGIN, -RING_MARGIN, right + 1.5 + len(joined) * PITCH + RING_MARGIN, top + RING_MARGIN)
    for net, x in side_x.items():
        low, high = min(pieces[net]), max(pieces[net])
        if net == "vss":
            low = ring[1]
        rect(top_cell, MET1, x - STRAP / 2, low - 0.16, x + STRAP / 2, high + 0.16)
        for track_y in pieces[net]:
            square(top_cell, VIA, x, track_y, 0.15)
    for port in ports:
        if port not in side_x:
            raise SystemExit(f"virna_core.py: port {port} has no metal")
        label_y = (min(pieces[port]) + max(pieces[port])) / 2
        top_cell.add(gdstk.Label(port, (snap(side_x[port]), snap(label_y)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    # one n-well over the pfet rows
    wells = [level for level in levels if level["in_well"]]
    if wells:
        rect(top_cell, NWELL, -1.0, min(level["y"] for level in wells) - 1.5,
             max(level["width"] for level in wells) + 1.0,
             max(level["y"] + level["height"] for level in wells) + 1.5)

    draw_ring(top_cell, *ring)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)


def draw_ring(cell, x0, y0, x1, y1):
    half = RING_WIDTH / 2
    sides = [(x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)]
    for ax, ay, bx, by in sides:
        rect(cell, TAP, ax - half, ay - half, bx + half, by + half)
        rect(cell, PSDM, ax - half - 0.13, ay - half - 0.13, bx + half + 0.13, by + half + 0.13)
        rect(cell, LI, ax - half, ay - half, bx + half, by + half)
        rect(cell, MET1, ax - half, ay - half, bx + half, by + half)
        length = max(bx - ax, by - ay)
        steps = int((length - 1.0) / 1.0)
        for step in range(steps + 1):
            fraction = (0.5 + step * 1.0) / length
            x, y = ax + (bx - ax) * fraction, ay + (by - ay) * fraction
            square(cell, LICON, x, y, CONTACT)
            if step % 2 == 0:
                square(cell, MCON, x, y, CONTACT)


if __name__ == "__main__":
    build()
