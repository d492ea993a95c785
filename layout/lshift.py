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
# The NMOS row sits below a channel of horizontal Metal2 tracks and the PMOS
# row above it. Every device has its own column, so that the Metal1 stubs of
# the two rows never meet in the channel.

ACTIVE_WIDTH = 0.81       # one finger of l = 0.13 um, as the PCell draws it
NMOS_EDGE    = 0.0        # channel side of the NMOS active areas
PMOS_EDGE    = 6.4        # channel side of the PMOS active areas
TRACK_FIRST  = 1.0
TRACK_PITCH  = 0.6
VSS_RAIL     = (-2.6, -1.4)
SUPPLY_RAIL  = (9.3, 10.1)
WELL_SPAN    = (PMOS_EDGE - 0.31, PMOS_EDGE + 2.31)
TAP_BOTTOM   = PMOS_EDGE + 0.5
PTAP_STEP    = 3.0

TRACKS = ["in", "inb", "inp", "na", "nb", "enb", "en", "out"]

# Both latch nodes get one track span. The nb track runs on unconnected to
# the output NOR, so that it carries as much wire as na.
LATCH_NODES = ("na", "nb")

# strip and gate-pad centres across a finger, in the device's own frame
LEFT_STRIP  = (0.07, 0.23)
RIGHT_STRIP = (0.58, 0.74)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The left strip (the gate contact's side) always leaves away from the channel,
# to a rail or to a jog beside its partner. The A and B halves of the latch
# are mirror images about the line between XPLIMA and XPLIMB.

# name      kind    w     x      mirror  gate   left    right
DEVICES = [
    ("XNIN1",  "nmos", 0.5,  1.3,   False, "in",  "vss",  "inb"),
    ("XPIN1",  "pmos", 1.0,  2.5,   False, "in",  "vreg", "inb"),
    ("XNIN2",  "nmos", 1.0,  3.7,   False, "inb", "vss",  "inp"),
    ("XPIN2",  "pmos", 2.0,  4.9,   False, "inb", "vreg", "inp"),
    ("XNPDA",  "nmos", 1.0,  6.6,   False, "inp", "vss",  "na"),
    ("XPCCA",  "pmos", 0.6,  8.3,   False, "nb",  "vddd", "xa"),
    ("XPLIMA", "pmos", 0.6,  9.5,   False, "inp", "xa",   "na"),
    ("XPLIMB", "pmos", 0.6,  10.7,  True,  "inb", "xb",   "nb"),
    ("XPCCB",  "pmos", 0.6,  11.9,  True,  "na",  "vddd", "xb"),
    ("XNPDB",  "nmos", 1.0,  13.6,  True,  "inb", "vss",  "nb"),
    ("XNENB",  "nmos", 0.3,  16.0,  False, "en",  "vss",  "enb"),
    ("XPENB",  "pmos", 0.5,  17.2,  False, "en",  "vddd", "enb"),
    ("XNNORE", "nmos", 0.5,  18.4,  False, "enb", "vss",  "out"),
    ("XPNORE", "pmos", 2.0,  19.6,  False, "enb", "vddd", "ynor"),
    ("XPNORA", "pmos", 2.0,  20.8,  False, "na",  "ynor", "out"),
    ("XNNORA", "nmos", 1.0,  22.0,  False, "na",  "vss",  "out"),
]

# n-well ties: x of the 1 um ntap1 and its supply
NTAPS = [(0.0, "vreg"), (14.8, "vddd"), (23.4, "vddd")]

SUPPLY_OF = {"nmos": "vss", "vreg": "vreg", "vddd": "vddd"}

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


def frame(kind, w, x, mirror):
    """Own frame to layout: active [0, 0.81] x [0, w], channel side at y = w."""
    if kind == "nmos":
        code = db.DTrans.M90 if mirror else db.DTrans.R0
        return db.DTrans(code, db.DVector(x + (ACTIVE_WIDTH if mirror else 0), NMOS_EDGE - w))
    code = db.DTrans.R180 if mirror else db.DTrans.M0
    return db.DTrans(code, db.DVector(x + (ACTIVE_WIDTH if mirror else 0), PMOS_EDGE + w))


def via(x, y):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def track_y(net):
    return TRACK_FIRST + TRACK_PITCH * TRACKS.index(net)


taps = {}           # net -> [(x, y)] in the channel
jogs = {}           # net -> [(x, far edge)] beside the active areas

# ------------------------------------------------------------------------------
# Transistors, gate contacts and strips
# ------------------------------------------------------------------------------

for name, kind, w, x, mirror, gate, left, right in DEVICES:
    trans = frame(kind, w, x, mirror)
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

    taps.setdefault(gate, []).append((centre(LEFT_STRIP), (trans * db.DPoint(0, w + 0.35)).y))
    if right in TRACKS:
        taps.setdefault(right, []).append((centre(RIGHT_STRIP), near))

    for net, edges in ((left, LEFT_STRIP), (right, RIGHT_STRIP)):
        if net in TRACKS:
            continue
        x1, x2 = sorted([(trans * db.DPoint(edges[0], 0)).x, (trans * db.DPoint(edges[1], 0)).x])
        if net in ("vss", "vreg", "vddd"):
            rail = VSS_RAIL[1] if kind == "nmos" else SUPPLY_RAIL[0]
            rect("Metal1", x1, far, x2, rail)
        else:
            jogs.setdefault(net, []).append((x1, x2, far))

# ------------------------------------------------------------------------------
# Channel: Metal1 stubs, vias and one Metal2 track a net
# ------------------------------------------------------------------------------

for net, points in taps.items():
    y = track_y(net)
    for x, start in points:
        rect("Metal1", x - 0.08, start, x + 0.08, y)
        via(x, y)
    xs = [x for x, _ in points]
    if net in LATCH_NODES:
        xs = [x for node in LATCH_NODES for x, _ in taps[node]]
    rect("Metal2", min(xs) - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)

# ------------------------------------------------------------------------------
# Series nodes xa, xb and ynor, jogged on Metal1 past the far edge
# ------------------------------------------------------------------------------

for net, strips in jogs.items():
    edge = max(far for _, _, far in strips) + 0.30
    for x1, x2, far in strips:
        rect("Metal1", x1, far, x2, edge + 0.16)
    rect("Metal1", min(s[0] for s in strips), edge, max(s[1] for s in strips), edge + 0.16)

# ------------------------------------------------------------------------------
# Rails, wells and ties
# ------------------------------------------------------------------------------

def span(names):
    xs = [x for name, _k, _w, x, *_ in DEVICES if name in names]
    return min(xs), max(xs) + ACTIVE_WIDTH


vreg_left, vreg_right = span({"XPIN1", "XPIN2"})
vddd_left, vddd_right = span({"XPCCA", "XPNORA"})
vreg_left = min(vreg_left, NTAPS[0][0])
vddd_right = max(vddd_right, NTAPS[-1][0] + 1.0)
left_end = -0.5
right_end = vddd_right + 0.5

rect("Metal1", left_end, VSS_RAIL[0], right_end, VSS_RAIL[1])
rect("Metal1", vreg_left, SUPPLY_RAIL[0], vreg_right, SUPPLY_RAIL[1])
rect("Metal1", vddd_left, SUPPLY_RAIL[0], vddd_right, SUPPLY_RAIL[1])

# separate wells for VREG and VDDD, each under 3 um tall to avoid a buried layer
rect("NWell", vreg_left - 0.31, WELL_SPAN[0], vreg_right + 0.31, WELL_SPAN[1])
rect("NWell", vddd_left - 0.31, WELL_SPAN[0], vddd_right + 0.31, WELL_SPAN[1])

# one implant over neighbouring PMOS, whose own pSD would leave slivers
for first, last, w in (("XPCCA", "XPCCB", 0.6), ("XPNORE", "XPNORA", 2.0)):
    x1, x2 = span({first, last})
    rect("pSD", x1 - 0.18, PMOS_EDGE - 0.30, x2 + 0.18, PMOS_EDGE + w + 0.30)

for x, net in NTAPS:
    place("ntap1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(x, TAP_BOTTOM)))
    rect("Metal1", x + 0.08, TAP_BOTTOM + 0.5, x + 0.92, SUPPLY_RAIL[0])

x = 0.0
while x + 1.0 <= right_end:
    place("ptap1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(x, VSS_RAIL[0] + 0.1)))
    x += PTAP_STEP

# ------------------------------------------------------------------------------
# Port labels on metal
# ------------------------------------------------------------------------------


def label(name, text, x, y):
    rect(name, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


for net in ("in", "en", "out"):
    label("Metal2.pin", net, min(x for x, _ in taps[net]), track_y(net))
label("Metal1.pin", "vss", left_end + 0.3, sum(VSS_RAIL) / 2)
label("Metal1.pin", "vreg", vreg_left + 0.5, sum(SUPPLY_RAIL) / 2)
label("Metal1.pin", "vddd", vddd_right - 0.5, sum(SUPPLY_RAIL) / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
