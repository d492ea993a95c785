# ==============================================================================
# ldo.py  Drawn pass device, gate clamp, bleeder and load capacitor
# ==============================================================================

import os

import klayout.db as db

OUTPUT = "build/gds/ldo.gds"

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype) of the kit's layer table
# ------------------------------------------------------------------------------

LAYERS = {
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
}

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# The OTA sits on the left, so every port comes out on the left edge. From the
# bottom up: the VDDA rail, the 150 um follower above it, a substrate tie row
# on VSS, then the pass block beside the two load capacitors, and a VREG rail
# on TopMetal1 along the top edge, which ties the top plates together and is
# where the ring and the level shifter take VREG.

RIGHT_EDGE   = 152.0
VDDA_RAIL    = (0.0, 3.0)            # Metal2
FOLLOWER     = (1.0, 4.2)            # lower left corner of its active area
VSS_ROW      = (5.75, 6.65)          # Metal1 over the substrate tie row
VSS_TIE      = (0.5, 5.8, 0.78)      # x, y and height of that tie row
CAP_Y        = 8.0
CAP_X        = (34.0, 92.9)
CAP_SIZE     = 57.7
VREG_RAIL    = (67.4, 70.4)          # TopMetal1
VREG_BUS     = (27.2, 30.2)          # Metal2 over the series device's drains
VREG_STRAP   = (19.9, 28.6)          # TopMetal1 from VREG_BUS up to VREG_RAIL
VSS_COLUMN   = (31.0, 7.5, 63.5)     # x, bottom and top of the tie column
MID_STRAP    = (0.8, 1.5)            # Metal2 from the follower up to MID
VDDA_STRAPS  = [(3.0, 5.0), (17.0, 19.0)]
PIN_LENGTH   = 0.4

# ------------------------------------------------------------------------------
# PMOS rows
# ------------------------------------------------------------------------------
# Every device has its gates vertical. The even strips (sources) run down to a
# bus under the active area, and the odd strips (drains) run up across a poly
# bar that ties the gates to a bus above it. The pass device has four 1 um
# fingers. The clamp chain sits beside it in the order that lets each link
# drop through the gap between two neighbours: a diode's gate contact sits in
# the gap on its left, on the same net as the source bus of its left neighbour.

# name     w      l     ng  x      y      low       high      contacts
DEVICES = [
    ("XMPP",  4.0,   1.0,  4,  2.60,  11.5,  "vdda",   "mid",    "both"),
    ("XMPG3", 10.0,  1.0,  2,  10.02, 11.5,  "clamp2", "gate",   "left"),
    ("XMPG2", 10.0,  1.0,  2,  14.68, 11.5,  "clamp1", "clamp2", "left"),
    ("XMPG1", 10.0,  1.0,  2,  19.34, 11.5,  "vdda",   "clamp1", "left"),
    ("XMPS",  20.0,  0.5,  4,  2.60,  21.0,  "mid",    "vreg",   "right"),
]

DIODES = {"XMPG1", "XMPG2", "XMPG3"}

# n-well ties under each well: x, y, length and net
NTAPS = [(2.60, 9.0, 19.80, "vdda"), (2.60, 19.0, 3.82, "mid")]

# wells and their thick-oxide cover: x1, y1, x2, y2
WELLS = [(1.98, 8.38, 23.02, 17.12), (1.98, 18.38, 7.04, 26.62)]

STRIP_INSET  = 0.07
STRIP_WIDTH  = 0.16
STRIP_SPACE  = 0.38                  # strip pitch less the gate length
BAR_GAP      = 0.5                   # active edge to poly bar
BAR_HEIGHT   = 0.4
BUS_GAP      = 1.2                   # active edge to the bus across the bar
BUS_HEIGHT   = 0.42
CONTACT_OUT  = 0.45                  # gate contact centre beyond the active

# ------------------------------------------------------------------------------
# Bleeder: one straight rhigh, VREG at its foot and VSS at its head
# ------------------------------------------------------------------------------

BLEEDER = (12.0, 32.5)

# ------------------------------------------------------------------------------
# Layout and helpers
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ldo")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell.cell_index()


def place(index, x, y):
    top.insert(db.DCellInstArray(index, db.DTrans(db.DVector(x, y))))


def via1(x, y):
    square("Via1", x, y, 0.19)
    square("Metal1", x, y, 0.31)
    square("Metal2", x, y, 0.31)


def gate_contact(x, y):
    square("Cont", x, y, 0.16)
    square("GatPoly", x, y, 0.36)
    square("Metal1", x, y, 0.30)


def stack(bottom, top_layer, x, y, columns, rows, top_columns=1, top_rows=1):
    index = pcell("via_stack", b_layer=bottom, t_layer=top_layer,
                  vn_columns=columns, vn_rows=rows,
                  vt1_columns=top_columns, vt1_rows=top_rows)
    place(index, x, y)


# ------------------------------------------------------------------------------
# PMOS devices, strips, bars and buses
# ------------------------------------------------------------------------------

shapes = {}          # device -> geometry used by the links below

for name, width, length, fingers, x, y, low, high, contacts in DEVICES:
    finger = width / fingers
    pitch = length + STRIP_SPACE
    place(pcell("pmosHV", w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers)), x, y)

    right = x + fingers * pitch + 0.30
    upper = y + finger
    strips = [x + STRIP_INSET + index * pitch for index in range(fingers + 1)]
    gates = [x + 0.34 + index * pitch for index in range(fingers)]

    # poly bar above the active area
    bar = (upper + BAR_GAP, upper + BAR_GAP + BAR_HEIGHT)
    bar_y = sum(bar) / 2
    left_end = gates[0] if contacts == "right" else x - CONTACT_OUT - 0.18
    right_end = gates[-1] + length if contacts == "left" else right + CONTACT_OUT + 0.18
    rect("GatPoly", left_end, bar[0], right_end, bar[1])
    for gate in gates:
        rect("GatPoly", gate, upper, gate + length, bar[0])
    pads = {}
    if contacts in ("left", "both"):
        pads["left"] = (x - CONTACT_OUT, bar_y)
    if contacts in ("right", "both"):
        pads["right"] = (right + CONTACT_OUT, bar_y)
    for pad in pads.values():
        gate_contact(*pad)

    # sources down, drains up
    low_bus = (y - BUS_GAP + 0.28, y - BUS_GAP + 0.28 + BUS_HEIGHT)
    high_bus = (upper + BUS_GAP, upper + BUS_GAP + BUS_HEIGHT)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            rect("Metal1", strip, low_bus[0], strip + STRIP_WIDTH, y)
        else:
            rect("Metal1", strip, upper, strip + STRIP_WIDTH, high_bus[1])
    rect("Metal1", strips[0], low_bus[0], strips[-1] + STRIP_WIDTH, low_bus[1])
    rect("Metal1", strips[1], high_bus[0], strips[-2] + STRIP_WIDTH, high_bus[1])

    # a diode's gate joins its drain bus through the contact on its left
    if name in DIODES:
        cx, cy = pads["left"]
        rect("Metal1", cx - 0.15, cy - 0.15, cx + 0.15, high_bus[1])
        rect("Metal1", cx - 0.15, high_bus[0], strips[1] + STRIP_WIDTH, high_bus[1])

    shapes[name] = {
        "left": x, "right": right, "strips": strips, "pads": pads,
        "low_bus": low_bus, "high_bus": high_bus,
    }

# ------------------------------------------------------------------------------
# Clamp chain and gate links
# ------------------------------------------------------------------------------
# Each link leaves the source bus of the left device, crosses the gap and
# climbs to the gate contact and drain bus of the diode on its right.

for left_name, right_name in (("XMPG3", "XMPG2"), ("XMPG2", "XMPG1")):
    left, right = shapes[left_name], shapes[right_name]
    cx, cy = right["pads"]["left"]
    bus = left["low_bus"]
    rect("Metal1", left["strips"][-1], bus[0], cx + 0.15, bus[1])
    rect("Metal1", cx - 0.15, bus[0], cx + 0.15, cy)

# pass gate to the top diode, and out to the GATE port
pass_device, top_diode = shapes["XMPP"], shapes["XMPG3"]
px, py = pass_device["pads"]["right"]
cx, cy = top_diode["pads"]["left"]
rect("Metal1", px - 0.15, py - 0.15, cx + 0.15, py + 0.15)
rect("Metal1", cx - 0.15, py - 0.15, cx + 0.15, cy)
gate_x, gate_y = pass_device["pads"]["left"]
rect("Metal1", 0.0, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)

# ------------------------------------------------------------------------------
# N-well ties, wells and thick oxide
# ------------------------------------------------------------------------------

for x, y, length, net in NTAPS:
    place(pcell("ntap1", w=f"{length:.2f}u", l="1u"), x, y)
    rect("Metal1", x, y, x + length, y + 1.0)

for x1, y1, x2, y2 in WELLS:
    rect("NWell", x1, y1, x2, y2)
    rect("ThickGateOx", x1, y1, x2, y2)

# VDDA sources and bulk: the pass device and the bottom diode drop into the tie
for name in ("XMPP", "XMPG1"):
    device = shapes[name]
    rect("Metal1", device["strips"][0], NTAPS[0][1], device["strips"][-1] + STRIP_WIDTH,
         device["low_bus"][1])

# MID: pass drains up to the series device's sources and its well tie
mid_bottom = NTAPS[1][1]
mid_top = shapes["XMPS"]["low_bus"][1]
drains = pass_device["strips"]
rect("Metal1", drains[1], pass_device["high_bus"][0], drains[-2] + STRIP_WIDTH, mid_top)
rect("Metal1", MID_STRAP[0], mid_bottom, shapes["XMPS"]["right"], mid_top)

# ------------------------------------------------------------------------------
# Follower, 0.5 / 150 um, drain and gate on VDDA at its right end
# ------------------------------------------------------------------------------

fx, fy = FOLLOWER
place(pcell("nmosHV", w="0.5u", l="150u", ng="1"), fx, fy)
follower_right = fx + 150.68

# thick oxide grown over the gate pad below
rect("ThickGateOx", fx - 0.27, fy - 0.9, follower_right + 0.27, fy + 1.02)

# gate pad under the channel, near the drain
pad_x = fx + 150.04
rect("GatPoly", pad_x - 0.3, fy - 0.65, fx + 150.34, fy - 0.18)
square("Cont", pad_x, fy - 0.45, 0.16)
drain_x = fx + 150.45
rect("Metal1", pad_x - 0.2, VDDA_RAIL[1] - 0.4, RIGHT_EDGE - 0.2, fy - 0.3)
rect("Metal1", drain_x, fy - 0.3, drain_x + STRIP_WIDTH, fy)
for x in (pad_x - 0.05, pad_x + 0.41):
    square("Via1", x, VDDA_RAIL[1] - 0.2, 0.19)

# source up to MID on Metal2
source_x = fx + 0.15
via1(source_x, fy + 0.25)
rect("Metal2", MID_STRAP[0], fy, MID_STRAP[1], mid_bottom + 1.0)
via1(sum(MID_STRAP) / 2, mid_bottom + 0.75)

# ------------------------------------------------------------------------------
# VDDA rail and straps
# ------------------------------------------------------------------------------

rect("Metal2", 0.0, VDDA_RAIL[0], RIGHT_EDGE, VDDA_RAIL[1])
tie_y = NTAPS[0][1] + 0.5
for x1, x2 in VDDA_STRAPS:
    rect("Metal2", x1, VDDA_RAIL[0], x2, tie_y + 0.5)
    x = x1 + 0.3
    while x < x2 - 0.2:
        square("Via1", x, tie_y, 0.19)
        x += 0.48

# ------------------------------------------------------------------------------
# VSS: tie row, tie column, series gate, bleeder head, bottom plates
# ------------------------------------------------------------------------------

tie_x, tie_bottom, tie_top = VSS_COLUMN
place(pcell("ptap1", w=f"{RIGHT_EDGE - 2 * VSS_TIE[0]:.2f}u", l=f"{VSS_TIE[2]:.2f}u"),
      VSS_TIE[0], VSS_TIE[1])
place(pcell("ptap1", w="1u", l=f"{tie_top - tie_bottom:.2f}u"), tie_x, tie_bottom)
rect("Metal1", 0.0, VSS_ROW[0], RIGHT_EDGE, VSS_ROW[1])
rect("Metal1", tie_x - 0.1, VSS_ROW[0], tie_x + 1.1, tie_top + 0.1)

series = shapes["XMPS"]
sx, sy = series["pads"]["right"]
rect("Metal1", sx - 0.15, sy - 0.15, tie_x, sy + 0.15)

# bottom plates: Metal5 tabs onto stacks along the row and the column
plate_left = CAP_X[0] - 0.6
for y in (14.0, 24.0, 34.0, 44.0, 54.0):
    stack("Metal1", "Metal5", tie_x + 0.5, y, 4, 2)
    rect("Metal5", tie_x - 0.3, y - 0.5, plate_left + 0.1, y + 0.5)
row_y = sum(VSS_ROW) / 2
x = CAP_X[0] + 4.0
while x < RIGHT_EDGE - 4.0:
    stack("Metal1", "Metal5", x, row_y, 4, 2)
    rect("Metal5", x - 0.9, row_y - 0.35, x + 0.9, CAP_Y - 0.5)
    x += 10.0

# ------------------------------------------------------------------------------
# Bleeder
# ------------------------------------------------------------------------------

bx, by = BLEEDER
place(pcell("rhigh", w="1u", l="30u", b="0", ps="0.18u"), bx, by)
rect("Metal1", bx + 0.02, VREG_BUS[1] - 0.5, bx + 0.98, by - 0.15)
via1(bx + 0.5, VREG_BUS[1] - 0.3)
rect("Metal1", bx + 0.02, by + 30.15, tie_x, by + 30.41)

# ------------------------------------------------------------------------------
# VREG: drains onto the Metal2 bus, up to TopMetal1, rail and top plates
# ------------------------------------------------------------------------------

rect("Metal2", 0.0, VREG_BUS[0], VREG_STRAP[1], VREG_BUS[1])
bus_y = sum(series["high_bus"]) / 2
for strip in series["strips"][1::2]:
    via1(strip + 0.08, bus_y)

strap_y = VREG_BUS[0] + 1.5
for x in (21.2, 24.2, 27.2):
    stack("Metal2", "TopMetal1", x, strap_y, 4, 4, 2, 2)
rect("TopMetal1", VREG_STRAP[0], strap_y - 1.05, VREG_STRAP[1], VREG_RAIL[1])
rect("TopMetal1", 0.0, VREG_RAIL[0], RIGHT_EDGE, VREG_RAIL[1])

# The tabs onto the top plates cross the MIM edge square on, so MIM.e (TopMetal1
# 0.6 um from MIM) finds no facing edge. The rail itself keeps 1.7 um.
for x in CAP_X:
    place(pcell("cmim", w=f"{CAP_SIZE}u", l=f"{CAP_SIZE}u"), x, CAP_Y)
    rect("TopMetal1", x + 5.0, CAP_Y + CAP_SIZE - 1.5, x + CAP_SIZE - 5.0, VREG_RAIL[0])

# ------------------------------------------------------------------------------
# Port labels on metal, each at the left edge
# ------------------------------------------------------------------------------


def label(name, text, y1, y2):
    rect(name, 0.0, y1, PIN_LENGTH, y2)
    top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector(PIN_LENGTH / 2, (y1 + y2) / 2))))


label("Metal2.pin", "vdda", *VDDA_RAIL)
label("Metal1.pin", "vss", *VSS_ROW)
label("Metal1.pin", "gate", gate_y - 0.15, gate_y + 0.15)
label("Metal2.pin", "vreg", *VREG_BUS)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
