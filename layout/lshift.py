# ==============================================================================
# lshift.py  Drawn level shifter, VREG to VDDD
# ==============================================================================

import os

import klayout.db as db

OUTPUT = "build/gds/lshift.gds"

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype) of the kit's layer table
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "NWell":      (31, 0),
    "pSD":        (14, 0),
}

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# The bottom row holds every NMOS and the two VREG PMOS, the top row the VDDD
# PMOS, with a channel of horizontal Metal2 tracks between them. VREG and VSS
# come in along the bottom edge and VDDD along the top edge, so no strap along
# one edge can join VREG to VDDD.

ACTIVE_WIDTH = 0.81       # one finger of l = 0.13 um, as the PCell draws it
BOTTOM_EDGE  = 0.0        # channel side of the bottom row
TOP_EDGE     = 4.4        # channel side of the top row
TRACK_FIRST  = 1.0
TRACK_PITCH  = 0.6
LEFT_END     = -0.31
RIGHT_END    = 16.3
BOTTOM_RAIL  = (-3.5, -2.3)
VDDD_RAIL    = (TOP_EDGE + 2.9, TOP_EDGE + 3.7)
VREG_RAIL_END  = 3.92
VSS_RAIL_START = 4.2
PTAP_FIRST   = 4.3
PTAP_STEP    = 3.0
PIN_LENGTH   = 0.4
EN_STRAP     = 0.2        # x of the Metal1 strap between EN's two tracks

# Tracks from the bottom row up. Nets whose spans do not overlap share a
# track. EN runs twice, next to the bottom and the top gate pads, and the
# bottom row's taps of a net on two tracks go to the lower one, the top row's
# to the upper. The latch nodes take no track.
TRACKS = [("en",), ("in", "out"), ("inb", "enb"), ("inp",), ("en",)]

# strip and gate-pad centres across a finger, in the device's own frame
LEFT_STRIP  = (0.07, 0.23)
RIGHT_STRIP = (0.58, 0.74)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The gate contact sits beside the channel over the left strip. The latch is
# two mirror images about x = 10.105, the dummy on nb standing for the NOR
# input on na. Each pull-down shares a column with its limiter, latch node
# strips on the inner side and input gate pads on the outer side, and the
# cross-coupled loads stand side by side in the middle. So each latch node
# stays in its own half, and xa and xb cross between the halves instead.

# name      kind    row       w    x      mirror  gate   left    right
DEVICES = [
    ("XPIN1",  "pmos", "bottom", 1.0, 1.6,   False, "in",  "vreg", "inb"),
    ("XPIN2",  "pmos", "bottom", 2.0, 2.8,   False, "inb", "vreg", "inp"),
    ("XNIN1",  "nmos", "bottom", 0.5, 4.3,   False, "in",  "vss",  "inb"),
    ("XNIN2",  "nmos", "bottom", 1.0, 5.5,   False, "inb", "vss",  "inp"),
    ("XNDUMB", "nmos", "bottom", 1.0, 6.7,   True,  "nb",  "vss",  "vss"),
    ("XPDUMB", "pmos", "top",    2.0, 6.7,   True,  "nb",  "vddd", "vddd"),
    ("XNPDB",  "nmos", "bottom", 1.0, 7.9,   False, "inb", "vss",  "nb"),
    ("XPLIMB", "pmos", "top",    0.6, 7.9,   False, "inb", "xb",   "nb"),
    ("XPCCA",  "pmos", "top",    0.6, 9.1,   False, "nb",  "vddd", "xa"),
    ("XPCCB",  "pmos", "top",    0.6, 10.3,  True,  "na",  "vddd", "xb"),
    ("XPLIMA", "pmos", "top",    0.6, 11.5,  True,  "inp", "xa",   "na"),
    ("XNPDA",  "nmos", "bottom", 1.0, 11.5,  True,  "inp", "vss",  "na"),
    ("XPNORA", "pmos", "top",    2.0, 12.7,  False, "na",  "vddd", "ynor"),
    ("XNNORA", "nmos", "bottom", 1.0, 12.7,  False, "na",  "vss",  "out"),
    ("XPNORE", "pmos", "top",    2.0, 13.9,  True,  "enb", "ynor", "out"),
    ("XNNORE", "nmos", "bottom", 0.5, 13.9,  True,  "enb", "vss",  "out"),
    ("XPENB",  "pmos", "top",    0.5, 15.1,  False, "en",  "vddd", "enb"),
    ("XNENB",  "nmos", "bottom", 0.3, 15.1,  False, "en",  "vss",  "enb"),
]

# Each latch node runs straight across the channel on Metal1, from its
# pull-down's drain (first) to its limiter's drain.
LINES = {"na": ("XNPDA", "XPLIMA"), "nb": ("XNPDB", "XPLIMB")}

# Gates taken from a latch node's line at the height of their pads: the
# cross-coupled gates by Metal1 beside the line, the NOR and dummy gates by
# Metal2 over the input's gate line.
JUMPERS = {"XPCCB": "na", "XPCCA": "nb"}
BRIDGES = {"XPNORA": "na", "XNNORA": "na", "XPDUMB": "nb", "XNDUMB": "nb"}

# XNNORA's drain reaches out through XNNORE's below the bottom row, so out
# does not climb the channel beside the NOR gate's pad.
FAR_SIDE = {"XNNORA": "XNNORE"}

# xa and xb cross over the middle on Metal2 above the top row, each at its own
# height over the far edge of the 0.6 um devices.
CROSSING_EDGE = TOP_EDGE + 0.6
CROSSINGS = {"xa": CROSSING_EDGE + 0.5, "xb": CROSSING_EDGE + 1.1}

# n-well ties: x and y of the 1 um ntap1 and its supply
NTAPS = [(0.0, -1.5, "vreg"), (5.0, TOP_EDGE + 0.5, "vddd")]

# ------------------------------------------------------------------------------
# Layout and helpers
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lshift")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def draw(name, box):
    top.shapes(layer[name]).insert(box)


def rect(name, x1, y1, x2, y2):
    draw(name, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, trans):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def frame(row, w, x, mirror):
    """Own frame to layout: active [0, 0.81] x [0, w], channel side at y = w."""
    shift = ACTIVE_WIDTH if mirror else 0
    if row == "bottom":
        code = db.DTrans.M90 if mirror else db.DTrans.R0
        return db.DTrans(code, db.DVector(x + shift, BOTTOM_EDGE - w))
    code = db.DTrans.R180 if mirror else db.DTrans.M0
    return db.DTrans(code, db.DVector(x + shift, TOP_EDGE + w))


def via(x, y, landing=0.29):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - landing / 2, y - landing / 2, x + landing / 2, y + landing / 2)


TRACKS_OF = {}
for index, nets in enumerate(TRACKS):
    for net in nets:
        TRACKS_OF.setdefault(net, []).append(index)


def track_y(net, row="bottom"):
    index = min(TRACKS_OF[net]) if row == "bottom" else max(TRACKS_OF[net])
    return TRACK_FIRST + TRACK_PITCH * index


taps = {}           # (net, track y) -> [(x, y)] in the channel
jogs = {}           # (net, row) -> [(x1, x2, far edge)] beside the active areas
drains = {}         # device -> (x, y) of its channel-side strip end
pads = {}           # device -> (x, y) of its gate contact

# ------------------------------------------------------------------------------
# Transistors, gate contacts and strips
# ------------------------------------------------------------------------------

for name, kind, row, w, x, mirror, gate, left, right in DEVICES:
    trans = frame(row, w, x, mirror)
    place(kind, {"w": f"{w}u", "l": "0.13u", "ng": 1}, trans)

    def own(name, x1, y1, x2, y2):
        draw(name, trans * db.DBox(x1, y1, x2, y2))

    # gate contact beside the channel, over the left strip
    own("GatPoly", 0.34, w + 0.18, 0.47, w + 0.50)
    own("GatPoly", 0.0, w + 0.20, 0.47, w + 0.50)
    own("Cont", 0.07, w + 0.27, 0.23, w + 0.43)
    own("Metal1", 0.07, w + 0.22, 0.23, w + 0.48)

    far = (trans * db.DPoint(0, 0)).y
    near = (trans * db.DPoint(0, w)).y

    def centre(edges):
        return (trans * db.DPoint(sum(edges) / 2, 0)).x

    pads[name] = (centre(LEFT_STRIP), (trans * db.DPoint(0, w + 0.35)).y)
    drains[name] = (centre(RIGHT_STRIP), near)
    if gate in TRACKS_OF:
        taps.setdefault((gate, track_y(gate, row)), []).append(pads[name])
    if right in TRACKS_OF and name not in FAR_SIDE:
        taps.setdefault((right, track_y(right, row)), []).append(drains[name])

    for net, edges in ((left, LEFT_STRIP), (right, RIGHT_STRIP)):
        x1, x2 = sorted([(trans * db.DPoint(edges[0], 0)).x, (trans * db.DPoint(edges[1], 0)).x])
        if net in ("vss", "vreg"):
            rect("Metal1", x1, far, x2, BOTTOM_RAIL[1])
        elif net == "vddd":
            rect("Metal1", x1, far, x2, VDDD_RAIL[0])
        elif net not in LINES and net not in TRACKS_OF:
            jogs.setdefault((net, row), []).append((x1, x2, far))
        elif net == right and (name in FAR_SIDE or name in FAR_SIDE.values()):
            jogs.setdefault((net, row), []).append((x1, x2, far))

# ------------------------------------------------------------------------------
# Channel: Metal1 stubs, vias and Metal2 tracks
# ------------------------------------------------------------------------------

PINS = {"in": LEFT_END, "en": LEFT_END, "out": RIGHT_END}

for (net, y), points in taps.items():
    for x, start in points:
        rect("Metal1", x - 0.08, start, x + 0.08, y)
        via(x, y)
    xs = [x for x, _ in points]
    left = min(xs) - 0.145
    right = max(xs) + 0.145
    if net in PINS:
        left = min(left, PINS[net])
        right = max(right, PINS[net])
    rect("Metal2", left, y - 0.145, right, y + 0.145)

# EN's two tracks joined at the left edge
lower, upper = track_y("en", "bottom"), track_y("en", "top")
rect("Metal1", EN_STRAP - 0.08, lower, EN_STRAP + 0.08, upper)
via(EN_STRAP, lower)
via(EN_STRAP, upper)

# ------------------------------------------------------------------------------
# Latch nodes: one Metal1 line each, jumpers and bridges to the gates
# ------------------------------------------------------------------------------

line_x = {}
for net, (bottom, upper_device) in LINES.items():
    x = drains[bottom][0]
    if abs(drains[upper_device][0] - x) > 1e-6:
        raise ValueError(f"lshift.py: {bottom} and {upper_device} drains of {net} are not in line")
    line_x[net] = x
    rect("Metal1", x - 0.08, BOTTOM_EDGE, x + 0.08, TOP_EDGE)

for device, net in JUMPERS.items():
    x, y = pads[device]
    rect("Metal1", min(x, line_x[net]) - 0.08, y - 0.13, max(x, line_x[net]) + 0.08, y + 0.13)

# a gate pad and its landing alone must still make the Metal1 area (M1.d)
for device, net in BRIDGES.items():
    x, y = pads[device]
    via(x, y, landing=0.31)
    via(line_x[net], y)
    rect("Metal2", min(x, line_x[net]) - 0.145, y - 0.145, max(x, line_x[net]) + 0.145, y + 0.145)

# ------------------------------------------------------------------------------
# Series nodes above the top row
# ------------------------------------------------------------------------------
# ynor and the NOR's bottom drains are jogged on Metal1 past the far edge.
# xa and xb rise to Metal2 to cross the VDDD straps of the cross-coupled
# loads.

for (net, row), strips in jogs.items():
    if net in CROSSINGS:
        y = CROSSINGS[net]
        for x1, x2, far in strips:
            rect("Metal1", x1, far, x2, y)
            via((x1 + x2) / 2, y)
        xs = [(x1 + x2) / 2 for x1, x2, _ in strips]
        rect("Metal2", min(xs) - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)
        continue
    if row == "top":
        edge = max(far for _, _, far in strips) + 0.30
    else:
        edge = min(far for _, _, far in strips) - 0.46
    for x1, x2, far in strips:
        rect("Metal1", x1, far, x2, edge + 0.16 if row == "top" else edge)
    rect("Metal1", min(s[0] for s in strips), edge, max(s[1] for s in strips), edge + 0.16)

# ------------------------------------------------------------------------------
# Rails, wells and ties
# ------------------------------------------------------------------------------

def span(names):
    xs = [x for name, _k, _r, _w, x, *_ in DEVICES if name in names]
    return min(xs), max(xs) + ACTIVE_WIDTH


rect("Metal1", LEFT_END, BOTTOM_RAIL[0], VREG_RAIL_END, BOTTOM_RAIL[1])
rect("Metal1", VSS_RAIL_START, BOTTOM_RAIL[0], RIGHT_END, BOTTOM_RAIL[1])
rect("Metal1", NTAPS[1][0], VDDD_RAIL[0], RIGHT_END, VDDD_RAIL[1])

# separate wells for VREG and VDDD, each under 3 um tall to avoid a buried layer
vreg_left, vreg_right = span({"XPIN1", "XPIN2"})
vddd_left, vddd_right = span({name for name, _k, row, *_ in DEVICES if row == "top"})
rect("NWell", LEFT_END, BOTTOM_EDGE - 2.31, vreg_right + 0.31, BOTTOM_EDGE + 0.31)
rect("NWell", NTAPS[1][0] - 0.31, TOP_EDGE - 0.31, vddd_right + 0.31, TOP_EDGE + 2.31)

# one implant over each PMOS group, whose own pSD would leave slivers
rect("pSD", vreg_left - 0.18, BOTTOM_EDGE - 2.30, vreg_right + 0.18, BOTTOM_EDGE + 0.30)
rect("pSD", vddd_left - 0.18, TOP_EDGE - 0.30, vddd_right + 0.18, TOP_EDGE + 2.30)

for x, y, net in NTAPS:
    place("ntap1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(x, y)))
    rail = BOTTOM_RAIL[1] if net == "vreg" else VDDD_RAIL[0]
    rect("Metal1", x + 0.08, y + 0.5, x + 0.92, rail)

x = PTAP_FIRST
while x + 1.0 <= RIGHT_END:
    place("ptap1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(x, BOTTOM_RAIL[0] + 0.1)))
    x += PTAP_STEP

# ------------------------------------------------------------------------------
# Port labels on metal, each at the cell edge
# ------------------------------------------------------------------------------


def label(name, text, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    text = db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
    if max(x1, x2) >= RIGHT_END:
        text.halign = db.HAlign.HAlignRight
    top.shapes(layer[name]).insert(text)


for net, edge in PINS.items():
    y = track_y(net)
    inner = edge + PIN_LENGTH if edge == LEFT_END else edge - PIN_LENGTH
    label("Metal2.pin", net, edge, y - 0.145, inner, y + 0.145)
label("Metal1.pin", "vreg", LEFT_END, BOTTOM_RAIL[0], LEFT_END + PIN_LENGTH, BOTTOM_RAIL[1])
label("Metal1.pin", "vss", RIGHT_END - PIN_LENGTH, BOTTOM_RAIL[0], RIGHT_END, BOTTOM_RAIL[1])
label("Metal1.pin", "vddd", RIGHT_END - PIN_LENGTH, VDDD_RAIL[0], RIGHT_END, VDDD_RAIL[1])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
