# ==============================================================================
# divider.py  Drawn reference divider, one interleaved rppd row
# ==============================================================================

import os
import re

import klayout.db as db

SCHEMATIC = "analog/divider.spice"
OUTPUT    = "build/gds/divider.gds"

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype) of the kit's layer table
# ------------------------------------------------------------------------------

LAYERS = {
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "pSD":        (14, 0),
    "EXTBlock":   (111, 0),
}

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# Every unit is the same rppd PCell, body from y = 0 to UNIT_L, with its
# Metal1 heads below and above. Metal1 stubs run from the heads to Metal2
# tracks in a channel under and over the row, and the ptap ring lies outside.

UNIT_W      = 1.0
UNIT_L      = 18.7
PITCH       = 1.4
HEAD_BOTTOM = -0.28       # centre of the PCell's lower Metal1 head
HEAD_TOP    = UNIT_L + 0.28

FIRST_TRACK = 0.80        # from a head's centre to the first track
TRACK_PITCH = 0.70
TRACK_HALF  = 0.15
STUB_HALF   = 0.155
VIA_HALF    = 0.095

RING_GAP    = 0.80        # last track to the inner edge of the ring
RING_SIDE   = 1.50        # outer row edge to the inner edge of the ring
RING_WIDTH  = 0.78
PIN_LENGTH  = 0.40

# ------------------------------------------------------------------------------
# Schematic: the series chain from VREF to VSS
# ------------------------------------------------------------------------------
# A stage is one unit or a pair of parallel units between the same two nets.

units = []
with open(SCHEMATIC) as netlist:
    for line in netlist:
        match = re.match(r"(xr\w+)\s+(\w+)\s+(\w+)\s+\w+\s+rppd\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if match:
            name, first, second, width, length = match.groups()
            if (float(width), float(length)) != (UNIT_W, UNIT_L):
                raise ValueError(f"{SCHEMATIC}: {name} is not a {UNIT_W} x {UNIT_L} um unit")
            units.append((name, first, second))

if not units:
    raise ValueError(f"{SCHEMATIC}: no rppd unit of the chain")

stages = []
for name, first, second in units:
    if stages and stages[-1][:2] == (first, second):
        stages[-1][2].append(name)
    else:
        stages.append((first, second, [name]))
if stages[0][0] != "vref" or stages[-1][1] != "vss":
    raise ValueError(f"{SCHEMATIC}: the chain does not run from vref to vss")
tap = next(index for index, stage in enumerate(stages) if stage[0] == "vtap")
upper = [(first, second, name) for first, second, names in stages[:tap] for name in names]
lower = [(first, second, name) for first, second, names in stages[tap:] for name in names]

# ------------------------------------------------------------------------------
# Interleaving
# ------------------------------------------------------------------------------
# The upper units take the row's middle position and pairs of positions
# mirrored about it, the k-th pair k times the row length over the upper
# count out, rounded. A linear gradient moves a chain by the centroid of its
# units weighted by their share of its resistance, which is 1 for a single
# unit and 1/4 for each of two paralleled ones. The upper pair takes the
# first mirrored pair and the lower pair the positions beside the middle, so
# both weighted centroids and both plain ones are the middle exactly. The
# mean square distance from the middle is 327 against 332 pitches squared, so
# a bow along the row moves the halves almost alike too.

positions = len(upper) + len(lower)
middle = (positions - 1) // 2
spread = positions / len(upper)
offsets = [0] + [round(k * spread) for k in range(1, len(upper) // 2 + 1)]
upper_positions = sorted({middle + sign * offset for offset in offsets for sign in (1, -1)})
lower_positions = [p for p in range(positions) if p not in upper_positions]
if positions % 2 == 0 or len(upper_positions) != len(upper):
    raise ValueError(f"{len(upper)} upper units do not mirror about the middle of {positions}")
if len(stages[tap - 1][2]) != 2 or len(stages[tap][2]) != 2:
    raise ValueError(f"{SCHEMATIC}: the units beside the tap are not pairs")

# The upper chain runs from VREF at the left end up to the middle's left,
# jumps to the right half, and comes back to the middle unit, which feeds the
# pair beside it. The lower chain leaves its pair beside the middle, runs out
# to the left end, jumps back over the middle and runs out to the right end.
upper_pair = [middle - offsets[1], middle + offsets[1]]
upper_singles = [p for p in upper_positions if p not in upper_pair + [middle]]
lower_pair = [middle - 1, middle + 1]
lower_left = [p for p in lower_positions if p < middle - 1]
lower_right = [p for p in lower_positions if p > middle + 1]

upper_order = upper_singles + [middle] + upper_pair
lower_order = lower_pair + lower_left[::-1] + lower_right
placed = dict(zip(upper_order, upper))
placed.update(zip(lower_order, lower))

for group in (upper, lower):
    chain = [(stage, name) for stage in stages for name in stage[2] if (stage[0], stage[1], name) in group]
    weights = {name: 1 / len(stage[2]) ** 2 for stage, name in chain}
    spot = {unit[2]: position for position, unit in placed.items()}
    weighted = sum(weights[name] * spot[name] for name in weights) / sum(weights.values())
    plain = sum(spot[name] for name in weights) / len(weights)
    if abs(weighted - middle) > 1e-9 or abs(plain - middle) > 1e-9:
        raise ValueError(f"centroids {plain:.3f} and {weighted:.3f}, not the middle {middle}")

# ------------------------------------------------------------------------------
# Layout and helpers
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("divider")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell.cell_index()


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell, db.DTrans(db.DVector(x, y))))


def via(x, y):
    rect("Via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
    rect("Metal1", x - STUB_HALF, y - STUB_HALF, x + STUB_HALF, y + STUB_HALF)


UNIT = pcell("rppd", w=f"{UNIT_W}u", l=f"{UNIT_L}u", b="0", ps="0.18u")

# ------------------------------------------------------------------------------
# Row: dummy, 63 units, dummy
# ------------------------------------------------------------------------------

slots = positions + 2
for slot in range(slots):
    place(UNIT, slot * PITCH, 0.0)


def centre(slot):
    return slot * PITCH + UNIT_W / 2


row_left = -0.20
row_right = (slots - 1) * PITCH + UNIT_W + 0.20

# one implant and one extraction block over the row, whose own boxes would
# leave slivers between the units
for name in ("pSD", "EXTBlock"):
    rect(name, row_left, -0.61, row_right, UNIT_L + 0.61)

# ------------------------------------------------------------------------------
# Chain wires: sides and tracks
# ------------------------------------------------------------------------------
# Nets are counted along the chain from VREF (0) to VSS. A unit's end on an
# even net is its lower head, so every chain wire joins heads on one side.
# Short wires take the tracks nearest the row. VREF and VTAP take the
# farthest bottom track, from which they drop to their pins on the bottom
# edge without crossing another track.

PINNED = ("vref", "vtap")
chain_nets = [stages[0][0]] + [second for _first, second, _names in stages]


def side(net):
    return "bottom" if chain_nets.index(net) % 2 == 0 else "top"


terminals = {}
for position, (first, second, name) in placed.items():
    for net in (first, second):
        terminals.setdefault(net, []).append((position + 1, side(net)))
    if side(first) == side(second):
        raise ValueError(f"{name}: both ends on the {side(first)} side")

wires = {"bottom": [], "top": []}
for net, ends in terminals.items():
    if net != "vss":
        xs = sorted(centre(slot) for slot, _where in ends)
        wires[ends[0][1]].append((net, xs))


def free(track, xs):
    return all(xs[-1] + 0.6 < other[0] or other[-1] + 0.6 < xs[0] for _net, other in track)


tracks = {}
for where, group in wires.items():
    lanes = []
    for net, xs in sorted(group, key=lambda wire: wire[1][-1] - wire[1][0]):
        if net in PINNED:
            continue
        lane = next((lane for lane in lanes if free(lane, xs)), None)
        if lane is None:
            lane = []
            lanes.append(lane)
        lane.append((net, xs))
    for net, xs in group:
        if net in PINNED:
            if not lanes or not free(lanes[-1], xs):
                lanes.append([])
            lanes[-1].append((net, xs))
    tracks[where] = lanes

ring_bottom = HEAD_BOTTOM - FIRST_TRACK - (len(tracks["bottom"]) - 1) * TRACK_PITCH - RING_GAP
ring_top = HEAD_TOP + FIRST_TRACK + (len(tracks["top"]) - 1) * TRACK_PITCH + RING_GAP
left_edge = row_left - RING_SIDE - RING_WIDTH
right_edge = row_right + RING_SIDE + RING_WIDTH
bottom_edge = ring_bottom - RING_WIDTH

# ------------------------------------------------------------------------------
# Chain wires: stubs, vias and tracks
# ------------------------------------------------------------------------------

pins = {}
for where, lanes in tracks.items():
    head = HEAD_BOTTOM if where == "bottom" else HEAD_TOP
    direction = -1 if where == "bottom" else 1
    for index, lane in enumerate(lanes):
        y = head + direction * (FIRST_TRACK + index * TRACK_PITCH)
        for net, xs in lane:
            rect("Metal2", xs[0] - TRACK_HALF, y - TRACK_HALF, xs[-1] + TRACK_HALF, y + TRACK_HALF)
            for x in xs:
                rect("Metal1", x - STUB_HALF, head, x + STUB_HALF, y)
                via(x, y)
            if net in PINNED:
                pins[net] = (xs[0] + xs[-1]) / 2 if len(xs) % 2 == 0 else xs[len(xs) // 2]
                x = pins[net]
                rect("Metal2", x - TRACK_HALF, bottom_edge, x + TRACK_HALF, y)

# VSS heads and both heads of each dummy run straight to the ring on Metal1
vss_heads = terminals["vss"] + [(slot, where) for slot in (0, slots - 1) for where in ("bottom", "top")]
for slot, where in vss_heads:
    x = centre(slot)
    if where == "bottom":
        rect("Metal1", x - STUB_HALF, ring_bottom, x + STUB_HALF, HEAD_BOTTOM)
    else:
        rect("Metal1", x - STUB_HALF, HEAD_TOP, x + STUB_HALF, ring_top)

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------

length = f"{right_edge - left_edge:.3f}u"
height = f"{ring_top - ring_bottom:.3f}u"
width = f"{RING_WIDTH:.2f}u"
place(pcell("ptap1", w=length, l=width), left_edge, bottom_edge)
place(pcell("ptap1", w=length, l=width), left_edge, ring_top)
place(pcell("ptap1", w=width, l=height), left_edge, ring_bottom)
place(pcell("ptap1", w=width, l=height), right_edge - RING_WIDTH, ring_bottom)

rect("Metal1", left_edge, bottom_edge, right_edge, ring_bottom)
rect("Metal1", left_edge, ring_top, right_edge, ring_top + RING_WIDTH)
rect("Metal1", left_edge, ring_bottom, left_edge + RING_WIDTH, ring_top)
rect("Metal1", right_edge - RING_WIDTH, ring_bottom, right_edge, ring_top)

# ------------------------------------------------------------------------------
# Port labels on metal, each at the bottom edge
# ------------------------------------------------------------------------------


def label(name, text, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


for net, x in pins.items():
    label("Metal2.pin", net, x - TRACK_HALF, bottom_edge, x + TRACK_HALF, bottom_edge + PIN_LENGTH)
label("Metal1.pin", "vss", left_edge, bottom_edge, left_edge + PIN_LENGTH, ring_bottom)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
