# ==============================================================================
# ota.py  Drawn folded-cascode error amplifier
# ==============================================================================

import os

import klayout.db as db

OUTPUT = "build/gds/ota.gds"

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "pSD":         (14, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Via1":        (19, 0),
    "SalBlock":    (28, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal5":      (67, 0),
    "EXTBlock":    (111, 0),
    "TopMetal1":   (126, 0),
}

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# Rows of devices run left to right from x = 0, each hanging above its own
# routing channel. Source strips on the row's rail climb to it, every other
# terminal drops a Metal1 stub to its net's Metal2 track in the channel.
# Nets that reach more than one channel or rail climb on Metal3 trunks.
# Cc sits in a column left of the rows, and every port leaves on the right
# edge, which faces the pass device.

DEVICE_GAP   = 0.8
WELL_GAP     = 3.6        # between devices of separate n-wells
RAIL_GAP     = 1.0        # tallest device to its row's tie
RAIL_HEIGHT  = 1.0
TRACK_FIRST  = 1.2        # row base to the first track
TRACK_PITCH  = 0.6
TRACK_WIDTH  = 0.3
TRUNK_PITCH  = 0.7
CHANNEL_FOOT = 0.7        # last track to the rail below
PROVISIONAL_GAP = 20.0
PIN_LENGTH   = 0.4

# Each rhigh is one serpentine PCell with one leg for each RESISTOR_LEG of
# its length, so that the extraction gives one device a resistor. Drawn as
# separate straight segments joined in Metal1, the four resistors extracted
# as 112 devices with their own nodes and couplings, which doubled the
# OTA's share of every whole-chain transient. A bend adds the kit model's
# 2 / kappa * weff + ps of length, so the leg is set to keep each
# resistor's total length.
RESISTOR_LEG     = 34.375     # row height, as the straight segments had
RESISTOR_PITCH   = 1.0        # between resistors
BEND_PITCH       = 0.68       # between legs, as the PCell draws them
BEND_LENGTH      = 2 / 1.85 * 0.46 + 0.18

CAP_SIDE   = 60.0
CAP_GAP    = 2.0          # between the two MIM areas
CAP_LEFT   = -66.0        # MIM area of both devices
STACK_X    = -2.2         # via stacks to the plates

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# name, w (whole device), l, fingers, drain, gate, source. Strips alternate
# source, drain, source, ... from the left. A name ending in a letter is one
# part of a schematic device drawn as parallel parts of the same l.

RESISTORS = [
    ("xrnc", 1100.0, "vdda", "nc"),
    ("xren", 1100.0, "vdda", "enb"),
    ("xrrd", 1100.0, "vdda", "nrdy"),
    ("xrup", 550.0,  "vdda", "up"),
]

# sinks interdigitated, with the IBIAS mirrors in the row above
SINK_ROW = [
    ("xmns1a", 12.0, 20.0, 1, "fold1", "ibias", "vss"),
    ("xmns2a", 12.0, 20.0, 1, "fold2", "ibias", "vss"),
    ("xmns1b", 12.0, 20.0, 1, "fold1", "ibias", "vss"),
    ("xmns2b", 12.0, 20.0, 1, "fold2", "ibias", "vss"),
    ("xmnbs",  2.0,  2.0,  1, "bst",   "ibias", "vss"),
    ("xmncl",  8.0,  2.0,  2, "clc",   "ibias", "vreg"),
]

MIRROR_ROW = [
    ("xmnrd", 6.0, 20.0, 1, "nrdy", "ibias", "vss"),
    ("xmnt",  3.0, 20.0, 1, "pbc",  "ibias", "vss"),
    ("xmnb",  3.0, 20.0, 1, "ibias", "ibias", "vss"),
    ("xmnpc", 1.5, 20.0, 1, "pcc",  "ibias", "vss"),
    ("xmnud", 1.0, 30.0, 1, "bon",  "ibias", "vss"),
]

CASCODE_ROW = [
    ("xmnk1",  28.0, 1.0,  4, "mir",   "nc",    "fold1"),
    ("xmnk2",  28.0, 1.0,  4, "gate",  "nc",    "fold2"),
    ("xmnbw",  2.0,  1.0,  1, "fold2", "bon",   "bst"),
    ("xmncc",  4.0,  1.0,  1, "vdda",  "nc",    "clc"),
    ("xmnvr",  2.0,  1.0,  1, "vreg",  "nrdy",  "vss"),
    ("xmntc",  2.0,  1.0,  1, "pb",    "nc",    "pbc"),
    ("xmnpcc", 2.0,  1.0,  1, "pc",    "nc",    "pcc"),
    ("xmnc1",  2.0,  1.0,  1, "nc",    "nc",    "nc1"),
    ("xmnc2",  1.0,  4.0,  1, "nc1",   "nc1",   "vss"),
    ("xmnsb",  2.0,  0.6,  1, "ibias", "enb",   "vss"),
    ("xmnen",  1.0,  1.0,  1, "enb",   "en",    "vss"),
    ("xmnd1",  1.0,  2.0,  1, "enb",   "enb",   "enb1"),
    ("xmnd2",  1.0,  2.0,  1, "enb1",  "enb1",  "vss"),
    ("xmnhc",  0.5,  10.0, 1, "dish",  "nc",    "dishs"),
    ("xmnh",   1.0,  1.0,  1, "dishs", "enb",   "vss"),
    ("xmnh2",  1.0,  1.0,  1, "dishs", "nrdy",  "vss"),
    ("xmnr1",  1.0,  2.0,  1, "nrdy",  "nrdy",  "nrdy1"),
    ("xmnr2",  1.0,  2.0,  1, "nrdy1", "nrdy1", "vss"),
    ("xmkn",   1.0,  1.0,  1, "vdda",  "nc",    "kn"),
    ("xmke",   1.0,  1.0,  1, "kn",    "en",    "ke"),
    ("xmkr",   1.0,  4.0,  1, "ke",    "nrdy",  "ibias"),
]

# slew-boost follower in its own well on UP
BIAS_ROW_UP = [
    ("xmpuf", 20.0, 2.0, 4, "vss", "vtap", "up"),
    ("xmpud", 2.0,  2.0, 1, "bon", "vreg", "up"),
]
# VDDA bias and switches
BIAS_ROW = [
    ("xmpt",   8.0, 10.0, 1, "tail",  "pb",    "vdda"),
    ("xmpb",   4.0, 10.0, 1, "pb",    "pb",    "vdda"),
    ("xmpc",   1.0, 4.0,  1, "pc",    "pc",    "vdda"),
    ("xmpd1",  4.0, 1.0,  1, "dish1", "dish1", "vdda"),
    ("xmpd2",  4.0, 1.0,  1, "dish",  "dish",  "dish1"),
    ("xmppb",  1.0, 0.5,  1, "pb",    "dish",  "vdda"),
    ("xmpoff", 1.0, 0.5,  1, "gate",  "dish",  "vdda"),
]

# common-centroid input pair, ABBA, dummies at both ends on TAIL
DUMMY = ("dummy", 7.5, 2.0, 1, "tail", "tail", "tail")
PAIR_ROW = [
    ("xdum1",) + DUMMY[1:],
    ("xmpina", 30.0, 2.0, 4, "fold1", "vreg", "tail"),
    ("xmpipa", 30.0, 2.0, 4, "fold2", "vtap", "tail"),
    ("xmpipb", 30.0, 2.0, 4, "fold2", "vtap", "tail"),
    ("xmpinb", 30.0, 2.0, 4, "fold1", "vreg", "tail"),
    ("xdum2",) + DUMMY[1:],
]

# loads interdigitated, cascodes side by side, and the long pull-up of DISH
LOAD_ROW = [
    ("xmpl1a", 35.0, 8.0, 2, "load1", "mir", "vdda"),
    ("xmpl2a", 35.0, 8.0, 2, "load2", "mir", "vdda"),
    ("xmpl1b", 35.0, 8.0, 2, "load1", "mir", "vdda"),
    ("xmpl2b", 35.0, 8.0, 2, "load2", "mir", "vdda"),
    ("xmpk1",  56.0, 1.0, 4, "mir",   "pc",  "load1"),
    ("xmpk2",  56.0, 1.0, 4, "gate",  "pc",  "load2"),
    ("xmpk",   0.5,  20.0, 1, "dish", "nc",  "vdda"),
]

# rows from the bottom: kind, then (rail, devices) segments from the left
ROWS = [
    ("rhigh", [(None, RESISTORS)]),
    ("nmos",  [("vss", SINK_ROW)]),
    ("nmos",  [("vss", MIRROR_ROW)]),
    ("nmos",  [("vss", CASCODE_ROW)]),
    ("pmos",  [("up", BIAS_ROW_UP), ("tail", PAIR_ROW), ("vdda", BIAS_ROW)]),
    ("pmos",  [("vdda", LOAD_ROW)]),
]

PORTS = ["vtap", "vreg", "gate", "ibias", "en", "vdda", "vss"]

# ------------------------------------------------------------------------------
# Layout and helpers
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def um(value):
    return f"{value:.4f}u"


def via1(x, y):
    square("Metal1", x, y, 0.31)
    square("Via1", x, y, 0.19)
    square("Metal2", x, y, 0.30)


def via2(x, y):
    square("Metal2", x, y, 0.30)
    square("Via2", x, y, 0.19)
    square("Metal3", x, y, 0.30)


def mos_width(l, fingers):
    return fingers * (l + 0.38) + 0.30


# ------------------------------------------------------------------------------
# Rows: devices, gate pads, strips and ties
# ------------------------------------------------------------------------------

taps = {}           # row -> [(net, x, top of stub)]
rails = {}          # (row, net) -> (x1, x2, y centre)
rows_y = []         # row -> (base, top)
extent_right = 0.0
y = 0.0

for index, (kind, segments) in enumerate(ROWS):
    row_taps = taps.setdefault(index, [])

    if kind == "rhigh":
        base = y
        x = 0.0
        length = RESISTOR_LEG
        for _name, total, first, second in segments[0][1]:
            count = round(total / length)
            bends = count - 1
            leg = round((total - bends * BEND_LENGTH) / count / 0.005) * 0.005
            place(pcell("rhigh", {"w": "0.5u", "l": um(leg), "b": bends, "ps": "0.18u"}), x, base)
            last = x + bends * BEND_PITCH
            row_taps.append((first, x + 0.25, base - 0.41))
            row_taps.append((second, last + 0.25, base - 0.41))
            x = last + RESISTOR_PITCH + 1.0
        left, right = -0.2, x - 1.0 - RESISTOR_PITCH + 0.7
        rect("EXTBlock", left, base - 0.61, right, base + length + 0.61)
        rect("pSD", left + 0.02, base - 0.61, right - 0.02, base + length + 0.61)
        rect("nSD", left + 0.02, base - 0.61, right - 0.02, base + length + 0.61)
        rect("SalBlock", left, base, right, base + length)
        extent_right = max(extent_right, right)
        rows_y.append((base, base + length + 0.61))
        y = base + length + 0.61 + PROVISIONAL_GAP
        continue

    base = y
    tallest = max(w / fingers for _, devices in segments for _, w, _, fingers, *_ in devices)
    rail_y = base + tallest + RAIL_GAP
    x = 0.0
    for number, (rail, devices) in enumerate(segments):
        if number:
            x += WELL_GAP - DEVICE_GAP
        first_x = x
        for name, w, l, fingers, drain, gate, source in devices:
            finger = w / fingers
            model = "nmosHV" if kind == "nmos" else "pmosHV"
            cell = pcell(model, {"w": um(w), "l": um(l), "ng": fingers})
            place(cell, x, base)
            pitch = l + 0.38
            dummy = name.startswith("xdum")

            # fingers joined by a poly bar below, gate contact under the first
            rect("GatPoly", x + 0.34, base - 0.72, x + 0.34 + (fingers - 1) * pitch + l, base - 0.32)
            for k in range(fingers):
                rect("GatPoly", x + 0.34 + k * pitch, base - 0.32, x + 0.34 + k * pitch + l, base)
            gate_x = x + 0.34 + l / 2
            square("Cont", gate_x, base - 0.52, 0.16)
            square("Metal1", gate_x, base - 0.52, 0.26)

            for k in range(fingers + 1):
                strip = x + 0.15 + k * pitch
                net = source if k % 2 == 0 else drain
                if net == rail:
                    rect("Metal1", strip - 0.08, base + finger, strip + 0.08, rail_y)
                else:
                    row_taps.append((net, strip, base))
            if dummy:
                strip = x + 0.15
                rect("Metal1", strip - 0.08, base - 0.65, strip + 0.08, base)
                rect("Metal1", strip - 0.08, base - 0.65, gate_x + 0.13, base - 0.39)
            else:
                row_taps.append((gate, gate_x, base - 0.65))
            x += mos_width(l, fingers) + DEVICE_GAP
        last_x = x - DEVICE_GAP
        rails[(index, rail)] = (first_x, last_x, rail_y + RAIL_HEIGHT / 2)

        # thick oxide, implant and well over the whole segment
        rect("ThickGateOx", first_x - 0.34, base - 1.1, last_x + 0.34, base + tallest + 0.52)
        if kind == "pmos":
            rect("pSD", first_x - 0.18, base - 1.0, last_x + 0.18, base + tallest + 0.40)
            rect("NWell", first_x - 0.62, base - 0.62, last_x + 0.62, rail_y + RAIL_HEIGHT + 0.62)
        extent_right = max(extent_right, last_x)

    rows_y.append((base, rail_y + RAIL_HEIGHT))
    y = rail_y + RAIL_HEIGHT + PROVISIONAL_GAP

# ------------------------------------------------------------------------------
# Trunks and tracks
# ------------------------------------------------------------------------------

right_edge = extent_right + 4.0
VSS_TRUNK = extent_right + 1.4
VDDA_TRUNK = extent_right + 2.6

# nets per channel and rail, to decide which nets need a trunk
touch = {}
for row, row_taps in taps.items():
    for net, x, _ in row_taps:
        touch.setdefault(net, set()).add(("channel", row))
for (row, net) in rails:
    touch.setdefault(net, set()).add(("rail", row))
touch.setdefault("vreg", set()).add(("cap", None))
touch.setdefault("fold2", set()).add(("cap", None))

CAP_CHANNEL = {"vreg": 1, "fold2": 3}
PORT_CHANNEL = {}
for net in PORTS:
    if net in ("vss", "vdda"):
        continue
    PORT_CHANNEL[net] = min(row for kind, row in touch[net] if kind == "channel")

trunk_nets = [net for net, places in touch.items()
              if len({(kind, row) for kind, row in places if kind != "cap"}) > 1]

trunk_x = {"vss": VSS_TRUNK, "vdda": VDDA_TRUNK}
for net in trunk_nets:
    if net in trunk_x:
        continue
    own_rails = [rails[(row, rail)] for (row, rail) in rails if rail == net]
    if own_rails:
        x1, x2, _ = own_rails[0]
        wanted = (x1 + x2) / 2
    else:
        xs = sorted(x for row_taps in taps.values() for n, x, _ in row_taps if n == net)
        wanted = xs[len(xs) // 2]
    trunk_x[net] = wanted


def spread_trunks():
    """Move trunks apart to one trunk pitch, nearest first."""
    placed = {"vss": VSS_TRUNK, "vdda": VDDA_TRUNK}
    for net in sorted(trunk_x, key=lambda n: trunk_x[n]):
        if net in placed:
            continue
        x = trunk_x[net]
        step = 0
        while True:
            for candidate in (x + step * TRUNK_PITCH, x - step * TRUNK_PITCH):
                if 0.5 < candidate < extent_right - 0.5 and all(
                        abs(candidate - other) >= TRUNK_PITCH for other in placed.values()):
                    placed[net] = candidate
                    break
            else:
                step += 1
                continue
            break
    trunk_x.update(placed)


spread_trunks()

# intervals per channel: net -> (x1, x2)
spans = {}
for row, row_taps in taps.items():
    channel = spans.setdefault(row, {})
    for net, x, _ in row_taps:
        x1, x2 = channel.get(net, (x, x))
        channel[net] = (min(x1, x), max(x2, x))
    for net in list(channel):
        x1, x2 = channel[net]
        if net in trunk_x:
            x1, x2 = min(x1, trunk_x[net]), max(x2, trunk_x[net])
        if PORT_CHANNEL.get(net) == row:
            x2 = right_edge
        if CAP_CHANNEL.get(net) == row:
            x1 = STACK_X
        channel[net] = (x1, x2)

# DISH hangs on a 0.5/20 pull-up of about 1 Mohm while enabled, and the
# pull-up's gate channel couples it to NC. Side by side with GATE over 47 um
# it took 8.6 fF, which cost 9 deg of in-band phase at tt, so a quiet net
# keeps the tracks beside it free over its span.
QUIET = {"dish"}

tracks = {}         # row -> {net: track index}
for row, channel in spans.items():
    lanes = []      # track -> [(x1, x2, net)]
    assigned = tracks.setdefault(row, {})
    for net in sorted(channel, key=lambda n: channel[n][0]):
        x1, x2 = channel[net]

        def fits(number):
            if number < len(lanes) and any(x1 - 0.15 <= b + 0.15 + 0.5 and a - 0.15 <= x2 + 0.15 + 0.5
                                           for a, b, _ in lanes[number]):
                return False
            for side in (number - 1, number + 1):
                if 0 <= side < len(lanes) and any(
                        (net in QUIET or other in QUIET) and x1 <= b and a <= x2
                        for a, b, other in lanes[side]):
                    return False
            return True

        number = next(k for k in range(len(lanes) + 2) if fits(k))
        while len(lanes) <= number:
            lanes.append([])
        lanes[number].append((x1, x2, net))
        assigned[net] = number

# ------------------------------------------------------------------------------
# Rows moved up over their channels
# ------------------------------------------------------------------------------
# The rows were drawn apart at provisional heights, since a channel's height
# is known only once its tracks are assigned.

shift = []
final_top = 0.0
for row, (low, high) in enumerate(rows_y):
    count = max(tracks.get(row, {}).values(), default=-1) + 1
    height = TRACK_FIRST + TRACK_PITCH * max(count - 1, 0) + TRACK_WIDTH / 2 + CHANNEL_FOOT
    if ROWS[row][0] == "rhigh":
        height += 0.41
    shift.append(final_top + height - low)
    final_top = high + shift[-1]

bands = [(low - 1.5, high + 1.5, shift[row]) for row, (low, high) in enumerate(rows_y)]


def band_shift(box):
    middle = (box.bottom + box.top) / 2
    for low, high, amount in bands:
        if low <= middle <= high:
            return db.DTrans(db.DVector(0, amount))
    raise ValueError(f"no row band at y = {middle}")


for index in layer.values():
    shapes = list(top.shapes(index).each())
    for shape in shapes:
        shape.transform(band_shift(shape.dbbox()))
for instance in list(top.each_inst()):
    instance.transform(band_shift(instance.dbbox()))

for row in taps:
    taps[row] = [(net, x, y + shift[row]) for net, x, y in taps[row]]
for key, (x1, x2, y) in list(rails.items()):
    rails[key] = (x1, x2, y + shift[key[0]])
rows_y = [(low + shift[row], high + shift[row]) for row, (low, high) in enumerate(rows_y)]


def track_y(row, net):
    base = rows_y[row][0]
    if ROWS[row][0] == "rhigh":
        base -= 0.41
    return base - TRACK_FIRST - TRACK_PITCH * tracks[row][net]


# ------------------------------------------------------------------------------
# Stubs, vias and tracks
# ------------------------------------------------------------------------------

points = {}         # net -> [y] where its trunk lands
for row, row_taps in taps.items():
    by_track = {}
    for net, x, start in row_taps:
        y = track_y(row, net)
        rect("Metal1", x - 0.08, start, x + 0.08, y)
        via1(x, y)
        by_track.setdefault(net, []).append(x)
    for net, xs in by_track.items():
        y = track_y(row, net)
        xs.sort()
        for a, b in zip(xs, xs[1:]):
            if b - a < 0.8:
                rect("Metal1", a, y - 0.155, b, y + 0.155)
    for net, (x1, x2) in spans[row].items():
        y = track_y(row, net)
        if x2 - x1 < 0.3:
            x1, x2 = (x1 + x2) / 2 - 0.15, (x1 + x2) / 2 + 0.15
        rect("Metal2", x1 - 0.15, y - TRACK_WIDTH / 2, x2 + (0 if x2 == right_edge else 0.15), y + TRACK_WIDTH / 2)
        if net in trunk_x:
            via2(trunk_x[net], y)
            points.setdefault(net, []).append(y)

# rails: ties, Metal1, and the vias to their trunks
for (row, net), (x1, x2, y) in rails.items():
    kind = ROWS[row][0]
    if net in ("vss", "vdda"):
        x2 = right_edge
    bottom = y - RAIL_HEIGHT / 2
    tie = "ptap1" if kind == "nmos" else "ntap1"
    tie_left = x1 if net not in ("vss", "vdda") or x1 > 0 else 0.0
    tie_right = min(x2, extent_right)
    place(pcell(tie, {"w": um(tie_right - tie_left), "l": "1u"}), tie_left, bottom)
    rect("Metal1", tie_left, bottom, x2, bottom + RAIL_HEIGHT)
    if net in trunk_x:
        # Metal2 pad long enough for M2.d, since no track joins it
        via1(trunk_x[net], y)
        via2(trunk_x[net], y)
        rect("Metal2", trunk_x[net] - 0.15, y - 0.26, trunk_x[net] + 0.15, y + 0.26)
        points.setdefault(net, []).append(y)

for net, ys in points.items():
    x = trunk_x[net]
    rect("Metal3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)

# ------------------------------------------------------------------------------
# Compensation capacitors
# ------------------------------------------------------------------------------
# Two square MIMs stacked, their Metal5 bottom plates merged on VREG and
# their top plates joined on TopMetal1 across the gap.

cap = pcell("cmim", {"w": um(CAP_SIDE), "l": um(CAP_SIDE)})
cap_bottom = rows_y[0][0]
cap_tops = []
for k in range(2):
    yk = cap_bottom + k * (CAP_SIDE + CAP_GAP)
    place(cap, CAP_LEFT, yk)
    cap_tops.append(yk)
cap_right = CAP_LEFT + CAP_SIDE
rect("Metal5", CAP_LEFT - 0.6, cap_bottom - 0.6, cap_right + 0.6, cap_tops[1] + CAP_SIDE + 0.6)
rect("TopMetal1", cap_right - 20.0, cap_tops[0] + CAP_SIDE - 1.0, cap_right - 0.39, cap_tops[1] + 1.0)


def stack(top_layer, x, y):
    place(pcell("via_stack", {"b_layer": "Metal2", "t_layer": top_layer,
                             "vn_columns": 2, "vn_rows": 2}), x, y)


fold_y = track_y(CAP_CHANNEL["fold2"], "fold2")
vreg_y = track_y(CAP_CHANNEL["vreg"], "vreg")
for y in (fold_y, vreg_y):
    if not cap_bottom + 1.0 < y < cap_tops[1] + CAP_SIDE - 1.0:
        raise ValueError(f"ota.py: plate tab at y = {y:.2f} misses the capacitors")
stack("TopMetal1", STACK_X, fold_y)
rect("TopMetal1", cap_right - 2.0, fold_y - 0.82, STACK_X + 0.82, fold_y + 0.82)
stack("Metal5", STACK_X, vreg_y)
rect("Metal5", cap_right, vreg_y - 0.31, STACK_X + 0.35, vreg_y + 0.31)

# ------------------------------------------------------------------------------
# Port labels on metal, at the right edge
# ------------------------------------------------------------------------------


def label(name, text, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    text = db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
    text.halign = db.HAlign.HAlignRight
    top.shapes(layer[name]).insert(text)


for net, row in PORT_CHANNEL.items():
    y = track_y(row, net)
    label("Metal2.pin", net, right_edge - PIN_LENGTH, y - TRACK_WIDTH / 2, right_edge, y + TRACK_WIDTH / 2)
for net in ("vss", "vdda"):
    row = min(row for (row, rail) in rails if rail == net)
    y = rails[(row, net)][2]
    label("Metal1.pin", net, right_edge - PIN_LENGTH, y - RAIL_HEIGHT / 2, right_edge, y + RAIL_HEIGHT / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")
