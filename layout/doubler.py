# ==============================================================================
# doubler.py  Doubler core layout, drawn with klayout.db
# ==============================================================================

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Sizes must agree with circuits/doubler.spice. Finger width times fingers is
# the schematic's w.

#  name       model               drain  gate   source  finger_w  l     nf
DEVICES = {
    "xnla":   ("nfet_01v8",       "LA",  "LB",  "VSS",    2,      0.15, 1),
    "xnlb":   ("nfet_01v8",       "LB",  "LA",  "VSS",    2,      0.15, 1),
    "xpla":   ("pfet_01v8_hvt",   "LA",  "LB",  "VRECT",  4,      0.5,  12),
    "xplb":   ("pfet_01v8_hvt",   "LB",  "LA",  "VRECT",  4,      0.5,  12),
    "xnha":   ("nfet_01v8",       "LA",  "gna", "VSS",    5,      0.15, 20),
    "xnhb":   ("nfet_01v8",       "LB",  "gnb", "VSS",    5,      0.15, 20),
    "xpha":   ("pfet_01v8_hvt",   "LA",  "gpa", "VRECT",  5,      0.15, 136),
    "xphb":   ("pfet_01v8_hvt",   "LB",  "gpb", "VRECT",  5,      0.15, 136),
    "xtna_n": ("nfet_01v8_lvt",   "LB",  "SEL",   "gna",  4,      0.15, 1),
    "xtna_p": ("pfet_01v8_lvt",   "LB",  "SEL_B", "gna",  4,      0.35, 2),
    "xtnb_n": ("nfet_01v8_lvt",   "LA",  "SEL",   "gnb",  4,      0.15, 1),
    "xtnb_p": ("pfet_01v8_lvt",   "LA",  "SEL_B", "gnb",  4,      0.35, 2),
    "xtpa_n": ("nfet_01v8_lvt",   "LB",  "SEL",   "gpa",  4,      0.15, 2),
    "xtpa_p": ("pfet_01v8_lvt",   "LB",  "SEL_B", "gpa",  4,      0.35, 4),
    "xtpb_n": ("nfet_01v8_lvt",   "LA",  "SEL",   "gpb",  4,      0.15, 2),
    "xtpb_p": ("pfet_01v8_lvt",   "LA",  "SEL_B", "gpb",  4,      0.35, 4),
    "xhna":   ("nfet_01v8",       "gna", "SEL_B", "VSS",  1,      0.15, 1),
    "xhnb":   ("nfet_01v8",       "gnb", "SEL_B", "VSS",  1,      0.15, 1),
    "xhpa":   ("pfet_01v8",       "gpa", "SEL",   "VRECT", 2,     0.15, 1),
    "xhpb":   ("pfet_01v8",       "gpb", "SEL",   "VRECT", 2,     0.15, 1),
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bands from top to bottom, each in its own tap ring. A row lists its groups
# as (slot, part, device, fingers). The LB half mirrors the LA half about the
# centre line, and the heavy groups of the two halves alternate in a common
# centroid over two rows.

BANDS = [
    ("bridge_p", "p", [
        [(0, "full", "xpha", 34), (1, "full", "xphb", 34),
         (2, "full", "xphb", 34), (3, "full", "xpha", 34)],
        [(0, "full", "xphb", 34), (1, "full", "xpha", 34),
         (2, "full", "xpha", 34), (3, "full", "xphb", 34)],
        [(1, "full", "xpla", 12), (2, "full", "xplb", 12)],
    ]),
    ("steer_p", "p", [
        [(0, "first", "xtna_p", 2), (0, "second", "xhpa", 1),
         (1, "first", "xtpa_p", 4), (2, "second", "xtpb_p", 4),
         (3, "first", "xhpb", 1),   (3, "second", "xtnb_p", 2)],
    ]),
    ("steer_n", "n", [
        [(0, "first", "xtna_n", 1), (0, "second", "xhna", 1),
         (1, "first", "xtpa_n", 2), (2, "second", "xtpb_n", 2),
         (3, "first", "xhnb", 1),   (3, "second", "xtnb_n", 1)],
    ]),
    ("bridge_n", "n", [
        [(0, "full", "xnha", 10), (1, "full", "xnhb", 10),
         (2, "full", "xnhb", 10), (3, "full", "xnha", 10)],
        [(1, "full", "xnla", 1),  (2, "full", "xnlb", 1)],
    ]),
]

POWER = ["LA", "LB", "VRECT", "VSS"]
SIDE_NETS = ["SEL", "SEL_B", "gna", "gnb", "gpa", "gpb"]

# Straps in met4 across every band, four to a slot. The right half mirrors
# the left with LA and LB exchanged, so both coil ends see the same neighbours.
MIRRORED = ["VSS", "VRECT", "LA", "LB"]
STRAP_ORDER = {0: POWER, 1: POWER, 2: MIRRORED, 3: MIRRORED}

#  dimension       um
SLOTS          = 4
SLOT_W         = 17.0
STRAP_W        = 3.5
STRAP_GAP      = 0.75
SIDE_LINE_W    = 1.0
SIDE_LINE_GAP  = 0.6
BUS_H          = {"bridge": 2.5, "steer": 1.5}
BUS_GAP        = 0.5
TRACK_H        = 0.5
TRACK_PITCH    = 1.0
TIE_H          = 4.0
TIE_GAP        = 0.8
RING_W         = 0.6
RING_MARGIN    = 0.8
BAND_GAP       = 2.5
SD_W           = 0.29

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "met3_label": (70, 5), "met4_label": (71, 5),
}

#  cut     size  space  enclosure below  enclosure above
CUTS = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon":  (0.17, 0.19, 0.0,  0.06),
    "via":   (0.15, 0.17, 0.085, 0.085),
    "via2":  (0.20, 0.20, 0.085, 0.065),
    "via3":  (0.20, 0.20, 0.09, 0.065),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("doubler")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200.0)) * 5


def box(layer, x0, y0, x1, y1):
    top.shapes(layer_index[layer]).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def label(layer, text, x, y):
    top.shapes(layer_index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cut_array(cut, x0, y0, x1, y1, inset_x=None, inset_y=None):
    size, space, enclose_below, enclose_above = CUTS[cut]
    default = max(enclose_below, enclose_above)
    inset_x = default if inset_x is None else inset_x
    inset_y = inset_x if inset_y is None else inset_y
    columns = int((x1 - x0 - 2 * inset_x + space + 1e-6) // (size + space))
    rows = int((y1 - y0 - 2 * inset_y + space + 1e-6) // (size + space))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {cut} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    start_x = x0 + (x1 - x0 - (columns * size + (columns - 1) * space)) / 2
    start_y = y0 + (y1 - y0 - (rows * size + (rows - 1) * space)) / 2
    for column in range(columns):
        for row in range(rows):
            cx = start_x + column * (size + space)
            cy = start_y + row * (size + space)
            box(cut, cx, cy, cx + size, cy + size)


def stack(bottom, top_metal, x0, y0, x1, y1):
    """Metal and cuts from one routing layer up to another over one rectangle."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": "via", "met2": "via2", "met3": "via3"}
    for metal in order[order.index(bottom):order.index(top_metal) + 1]:
        box(metal, x0, y0, x1, y1)
    for metal in order[order.index(bottom):order.index(top_metal)]:
        cut_array(cuts[metal], x0, y0, x1, y1)


# ------------------------------------------------------------------------------
# Finger row
# ------------------------------------------------------------------------------
# Poly bar and gate strap below the diffusion, drain and source buses in met2
# and met3 above it, so no wire crosses a gate.

def finger_row(x0, y0, part_x0, part_x1, device, fingers, bus_h):
    model, drain, gate, source, finger_w, length, _ = DEVICES[device]
    pitch = length + SD_W
    diff_x1 = x0 + fingers * length + (fingers + 1) * SD_W
    box("diff", x0, y0, diff_x1, y0 + finger_w)

    # gates and poly bar
    for finger in range(fingers):
        gx = x0 + SD_W + finger * pitch
        box("poly", gx, y0 - 0.2, gx + length, y0 + finger_w + 0.13)
    bar_x0 = x0 + SD_W - 0.1
    bar_x1 = x0 + SD_W + (fingers - 1) * pitch + length + 0.1
    box("poly", bar_x0, y0 - 0.55, bar_x1, y0 - 0.2)
    box("npc", bar_x0 - 0.05, y0 - 0.56, bar_x1 + 0.05, y0 - 0.19)
    cut_array("licon", bar_x0, y0 - 0.55, bar_x1, y0 - 0.2, 0.09, 0.09)
    box("li1", bar_x0, y0 - 0.46, bar_x1, y0 - 0.29)
    cut_array("mcon", bar_x0, y0 - 0.46, bar_x1, y0 - 0.29, 0.06, 0.0)
    box("met1", bar_x0, y0 - 0.52, bar_x1, y0 - 0.23)

    # drain and source strips
    drain_bus = (y0 + finger_w + 0.4, y0 + finger_w + 0.4 + bus_h)
    source_bus = (drain_bus[1] + BUS_GAP, drain_bus[1] + BUS_GAP + bus_h)
    for strip in range(fingers + 1):
        sx = x0 + strip * pitch
        centre = sx + SD_W / 2
        box("li1", centre - 0.085, y0, centre + 0.085, y0 + finger_w)
        cut_array("licon", centre - 0.085, y0, centre + 0.085, y0 + finger_w, 0.0, 0.08)
        cut_array("mcon", centre - 0.085, y0, centre + 0.085, y0 + finger_w, 0.0, 0.06)
        bus = source_bus if strip % 2 == 0 else drain_bus
        box("met1", centre - 0.13, y0, centre + 0.13, bus[1])
        cut_array("via", centre - 0.13, bus[0], centre + 0.13, bus[1], 0.055, 0.085)

    # buses in met2 and met3
    buses = {}
    for net, (bus_y0, bus_y1) in ((drain, drain_bus), (source, source_bus)):
        box("met2", part_x0, bus_y0, part_x1, bus_y1)
        box("met3", part_x0, bus_y0, part_x1, bus_y1)
        cut_array("via2", part_x0, bus_y0, part_x1, bus_y1)
        buses.setdefault(net, []).append((part_x0, bus_y0, part_x1, bus_y1))

    # implants and threshold layers
    implant = "psdm" if model.startswith("pfet") else "nsdm"
    box(implant, x0 - 0.125, y0 - 0.125, diff_x1 + 0.125, y0 + finger_w + 0.125)
    if model.endswith("lvt"):
        box("lvtn", x0 - 0.25, y0 - 0.25, diff_x1 + 0.25, y0 + finger_w + 0.25)

    return {
        "gate": (gate, bar_x0, y0 - 0.52, bar_x1, y0 - 0.23),
        "buses": buses,
        "diff": (x0, y0, diff_x1, y0 + finger_w),
    }


# ------------------------------------------------------------------------------
# Tap ring
# ------------------------------------------------------------------------------

def tap_ring(x0, y0, x1, y1, kind):
    implant = "nsdm" if kind == "p" else "psdm"
    outer = (x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W)
    edges = [
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for ex0, ey0, ex1, ey1 in edges:
        box("tap", ex0, ey0, ex1, ey1)
        box("li1", ex0, ey0, ex1, ey1)
        box("met1", ex0, ey0, ex1, ey1)
        box(implant, ex0 - 0.125, ey0 - 0.125, ex1 + 0.125, ey1 + 0.125)
    for ex0, ey0, ex1, ey1 in edges[:2]:
        cut_array("licon", ex0, ey0, ex1, ey1, 0.12)
        cut_array("mcon", ex0, ey0, ex1, ey1, 0.12)
    for ex0, ey0, ex1, ey1 in edges[2:]:
        cut_array("licon", ex0, ey0 + 0.3, ex1, ey1 - 0.3, 0.12)
        cut_array("mcon", ex0, ey0 + 0.3, ex1, ey1 - 0.3, 0.12)
    return outer


def tap_strip(x0, y0, x1, y1, kind):
    implant = "nsdm" if kind == "p" else "psdm"
    box("tap", x0, y0, x1, y1)
    box("li1", x0, y0, x1, y1)
    box("met1", x0, y0, x1, y1)
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cut_array("licon", x0, y0 + 0.3, x1, y1 - 0.3, 0.12, 0.12)
    cut_array("mcon", x0, y0 + 0.3, x1, y1 - 0.3, 0.12, 0.12)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

side_x = {net: index * (SIDE_LINE_W + SIDE_LINE_GAP) for index, net in enumerate(SIDE_NETS)}
slots_x0 = len(SIDE_NETS) * (SIDE_LINE_W + SIDE_LINE_GAP) + 2.0
slots_x1 = slots_x0 + SLOTS * SLOT_W

straps = []
for slot in range(SLOTS):
    for index, net in enumerate(STRAP_ORDER[slot]):
        sx = slots_x0 + slot * SLOT_W + STRAP_GAP / 2 + index * (STRAP_W + STRAP_GAP)
        straps.append((net, sx, sx + STRAP_W))


def part_range(slot, part):
    left = slots_x0 + slot * SLOT_W
    half = left + SLOT_W / 2
    return {"full": (left, left + SLOT_W), "first": (left, half),
            "second": (half, left + SLOT_W)}[part]


def channel_nets(rows, index):
    """Gate nets of the row above and gate-net buses of the row below."""
    nets = set()
    if index > 0:
        for _, _, device, _ in rows[index - 1]:
            nets.add(DEVICES[device][2])
    if index < len(rows):
        for _, _, device, _ in rows[index]:
            for net in (DEVICES[device][1], DEVICES[device][3]):
                if net not in POWER:
                    nets.add(net)
    return sorted(nets)


side_spans = {net: [] for net in SIDE_NETS}
bus_shapes = []
well_rings = []
y = 0.0

for band_name, kind, rows in BANDS:
    bus_h = BUS_H[band_name.split("_")[0]]
    band_top = y
    y -= RING_W + RING_MARGIN
    channel_tracks = []
    row_origins = []
    for index in range(len(rows) + 1):
        nets = channel_nets(rows, index)
        tracks = {}
        if nets:
            y -= 0.4
            for net in nets:
                tracks[net] = (y - TRACK_H, y)
                y -= TRACK_PITCH
            y -= 0.1
        channel_tracks.append(tracks)
        if index < len(rows):
            finger_w = max(DEVICES[device][4] for _, _, device, _ in rows[index])
            y -= 0.4 + 2 * bus_h + BUS_GAP + finger_w
            row_origins.append((y, finger_w))
            y -= 0.55
    y -= RING_MARGIN
    band_bottom = y - RING_W

    # rows and their stubs
    requests = [dict() for _ in channel_tracks]
    for index, groups in enumerate(rows):
        row_y, row_w = row_origins[index]
        for slot, part, device, fingers in groups:
            part_x0, part_x1 = part_range(slot, part)
            # buses shorter than the slot keep clear of the next slot's bus
            bus_x0, bus_x1 = part_x0 + 0.3, part_x1 - 0.3
            finger_w = DEVICES[device][4]
            shift = row_w - finger_w
            drawn = finger_row(part_x0 + 0.8, row_y + shift, bus_x0, bus_x1, device, fingers, bus_h)
            gate, gx0, gy0, _, _ = drawn["gate"]
            requests[index + 1].setdefault(gate, []).append(("down", gx0, gy0))
            for net, rects in drawn["buses"].items():
                for rect in rects:
                    if net in POWER:
                        bus_shapes.append((net, rect))
                    else:
                        stub_x = max(rect[2] - 0.7, drawn["diff"][2] + 0.3)
                        assert stub_x + 0.3 <= rect[2] - 0.1, device
                        requests[index].setdefault(net, []).append(("up", stub_x, rect))

    # channels
    for index, tracks in enumerate(channel_tracks):
        for net, (ty0, ty1) in tracks.items():
            xs = []
            for direction, sx, anchor in requests[index].get(net, []):
                if direction == "down":
                    box("met1", sx, ty0, sx + 0.3, anchor + 0.29)
                    cut_array("via", sx, ty0, sx + 0.3, ty1, 0.075, 0.085)
                    xs += [sx, sx + 0.3]
                else:
                    bx0, by0, bx1, by1 = anchor
                    box("met1", sx, by0, sx + 0.3, ty1)
                    cut_array("via", sx, by0, sx + 0.3, by1, 0.075, 0.085)
                    cut_array("via", sx, ty0, sx + 0.3, ty1, 0.075, 0.085)
                    xs += [sx, sx + 0.3]
            if net in SIDE_NETS:
                lx = side_x[net]
                xs.append(lx)
                box("via2", lx + 0.4, ty0 + 0.15, lx + 0.6, ty0 + 0.35)
                side_spans[net] += [ty0, ty1]
            else:
                centre = (min(xs) + max(xs)) / 2
                _, sx0, sx1 = min((strap for strap in straps if strap[0] == net),
                                  key=lambda strap: abs(strap[1] + STRAP_W / 2 - centre))
                stack("met2", "met4", sx0, ty0, sx1, ty1)
                xs += [sx0, sx1]
            box("met2", min(xs) - 0.1, ty0, max(xs) + 0.1, ty1)

    # ring and wells
    inner = (slots_x0 - 1.0, band_bottom + RING_W, slots_x1 + 0.5, band_top - RING_W)
    outer = tap_ring(*inner, kind)
    ring_net = "VRECT" if kind == "p" else "VSS"
    well_rings.append((ring_net, outer))
    # Tap strips between the slots keep every diffusion of a bridge band within
    # the latch-up distance of a tap.
    if band_name.startswith("bridge"):
        for slot in range(1, SLOTS):
            boundary = slots_x0 + slot * SLOT_W
            tap_strip(boundary - 0.35, inner[1], boundary + 0.15, inner[3], kind)
    if kind == "p":
        box("nwell", outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
    if band_name == "bridge_p":
        box("hvtp", inner[0] + 0.4, inner[1] + 0.4, inner[2] - 0.4, inner[3] - 0.4)
    y = band_bottom - BAND_GAP

cell_bottom = y + BAND_GAP

# ------------------------------------------------------------------------------
# Straps, ties and ports
# ------------------------------------------------------------------------------
# met3 ties above and below join the straps of each net.

tie_top = {}
tie_bottom = {}
for index, net in enumerate(POWER):
    ty1 = 2.0 + TIE_GAP + (len(POWER) - index) * (TIE_H + TIE_GAP)
    tie_top[net] = (ty1 - TIE_H, ty1)
    by0 = cell_bottom - 2.0 - TIE_GAP - (len(POWER) - index) * (TIE_H + TIE_GAP)
    tie_bottom[net] = (by0, by0 + TIE_H)
    for ty0, ty1 in (tie_top[net], tie_bottom[net]):
        box("met3", slots_x0, ty0, slots_x1, ty1)

strap_y0 = min(y0 for y0, _ in tie_bottom.values())
strap_y1 = max(y1 for _, y1 in tie_top.values())
for net, sx0, sx1 in straps:
    box("met4", sx0, strap_y0, sx1, strap_y1)
    for ty0, ty1 in (tie_top[net], tie_bottom[net]):
        cut_array("via3", sx0, ty0, sx1, ty1)
    for bus_net, (bx0, by0, bx1, by1) in bus_shapes:
        if bus_net == net and sx0 < bx1 and sx1 > bx0:
            cut_array("via3", max(sx0, bx0), by0, min(sx1, bx1), by1)
    for ring_net, (rx0, ry0, rx1, ry1) in well_rings:
        if ring_net == net:
            for ey0, ey1 in ((ry1 - RING_W, ry1), (ry0, ry0 + RING_W)):
                stack("met1", "met4", sx0, ey0, sx1, ey1)

for net in SIDE_NETS:
    lx = side_x[net]
    low, high = min(side_spans[net]), max(side_spans[net])
    box("met3", lx, low, lx + SIDE_LINE_W, high)
    if net.startswith("SEL"):
        box("met3", lx, high, lx + SIDE_LINE_W, strap_y1)
        label("met3_label", net, lx + SIDE_LINE_W / 2, strap_y1 - 1.0)

for net in POWER:
    for strap_net, sx0, sx1 in straps:
        if strap_net == net:
            label("met4_label", net, (sx0 + sx1) / 2, strap_y1 - TIE_H / 2)
            break

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/doubler.gds"
layout.write(output)
