# ==============================================================================
# ring.py  Layout of the NAND-enabled inverter ring
# ==============================================================================
import os

import pya

GDS   = "build/gds/ring.gds"
PITCH = 1.5

# ------------------------------------------------------------------------------
# Row heights (um)
# ------------------------------------------------------------------------------
# Every NMOS hangs from one top edge, so the gate pads and the stage-to-stage
# wires sit at the same height in the NAND and in the inverters.

VSS_TOP   = 0.78
NMOS_TOP  = 2.30
PAD_Y     = 2.70
PMOS_Y    = 3.30
NTAP_Y    = 4.40
NTAP_H    = 1.00
LOOP_Y    = 0.39
JUMPER_Y  = 3.45
VIA_OUT_Y = 2.00
DUMMY_N_Y = 2.52
DUMMY_P_Y = 3.08

# ------------------------------------------------------------------------------
# Layout and layers
# ------------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ring")

LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "M1pin":   (8, 2),
    "M1text":  (8, 25),
    "Via1":    (19, 0),
    "Metal2":  (10, 0),
    "M2pin":   (10, 2),
    "M2text":  (10, 25),
    "pSD":     (14, 0),
    "NWell":   (31, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("Metal1", x, y, 0.31)
    square("Via1", x, y, 0.19)
    square("Metal2", x, y, 0.30)


def label(metal, text, x, y):
    square(metal + "pin", x, y, 0.16)
    top.shapes(layer[metal + "text"]).insert(pya.DText(text, x, y))


# ------------------------------------------------------------------------------
# Kit PCells, one variant at a time
# ------------------------------------------------------------------------------

def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell.cell_index()


NMOS   = pcell("nmos", model="sg13_lv_nmos", w="0.5u", l="0.18u", ng="1")
NSTACK = pcell("nmos", model="sg13_lv_nmos", w="1.0u", l="0.18u", ng="1")
PMOS   = pcell("pmos", model="sg13_lv_pmos", w="0.25u", l="0.18u", ng="1")


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))


# ------------------------------------------------------------------------------
# Device columns
# ------------------------------------------------------------------------------
# A column is one gate: NMOS below, PMOS above on the same poly line, and a
# poly contact left of the line in the gap. Strips are the source and drain
# Metal1 of each device, left (0.07 to 0.23) and right (0.63 to 0.79) of x.

def column(x, nmos_width, nmos=NMOS):
    nmos_y = NMOS_TOP - nmos_width
    place(nmos, x, nmos_y)
    place(PMOS, x - 0.03, PMOS_Y)

    box("GatPoly", x + 0.34, NMOS_TOP, x + 0.52, PMOS_Y)
    box("GatPoly", x + 0.04, PAD_Y - 0.15, x + 0.52, PAD_Y + 0.15)
    square("Cont", x + 0.19, PAD_Y, 0.16)
    square("Metal1", x + 0.19, PAD_Y, 0.30)
    return nmos_y


def to_vss(x, nmos_y, side):
    left = x + (0.07 if side == "left" else 0.63)
    box("Metal1", left, VSS_TOP, left + 0.16, nmos_y + 0.1)


def to_vreg(x, side):
    left = x + (0.04 if side == "left" else 0.66)
    box("Metal1", left, PMOS_Y + 0.2, left + 0.16, NTAP_Y)


def output_strip(x, nmos_y):
    box("Metal1", x + 0.63, nmos_y, x + 0.82, PMOS_Y + 0.28)


def stage_wire(x):
    box("Metal1", x + 0.63, PAD_Y - 0.15, x + PITCH + 0.34, PAD_Y + 0.15)


# ------------------------------------------------------------------------------
# Cells of the row
# ------------------------------------------------------------------------------

def inverter(x, drives_next=True):
    nmos_y = column(x, 0.5)
    to_vss(x, nmos_y, "left")
    to_vreg(x, "left")
    output_strip(x, nmos_y)
    if drives_next:
        stage_wire(x)


# Every terminal of a dummy sits on its own rail, so LVS drops it as a
# shorted device. Its gate line is cut in the gap, and the two pads sit
# lower and higher than a stage's to keep the poly spacing.
def dummy(x):
    nmos_y = NMOS_TOP - 0.5
    place(NMOS, x, nmos_y)
    place(PMOS, x - 0.03, PMOS_Y)

    for gate_y, lower, upper in ((DUMMY_N_Y, NMOS_TOP, DUMMY_N_Y), (DUMMY_P_Y, DUMMY_P_Y, PMOS_Y)):
        box("GatPoly", x + 0.34, lower, x + 0.52, upper)
        box("GatPoly", x + 0.04, gate_y - 0.15, x + 0.52, gate_y + 0.15)
        square("Cont", x + 0.19, gate_y, 0.16)
        square("Metal1", x + 0.19, gate_y, 0.30)

    to_vss(x, nmos_y, "left")
    to_vss(x, nmos_y, "right")
    box("Metal1", x + 0.07, nmos_y, x + 0.23, DUMMY_N_Y)
    to_vreg(x, "left")
    to_vreg(x, "right")
    box("Metal1", x + 0.04, DUMMY_P_Y, x + 0.20, PMOS_Y + 0.2)


# The enable gate (left) sits at the bottom of the stack and the loop gate
# (right) next to the output. The left PMOS drain reaches the output through
# a Metal2 jumper over the PMOS row.
def nand(x):
    enable_x = x
    loop_x = x + PITCH
    nmos_y = column(enable_x, 1.0, NSTACK)
    column(loop_x, 1.0, NSTACK)

    to_vss(enable_x, nmos_y, "left")
    box("Metal1", enable_x + 0.63, nmos_y + 0.40, loop_x + 0.23, nmos_y + 0.66)
    to_vreg(enable_x, "right")
    to_vreg(loop_x, "left")
    output_strip(loop_x, nmos_y)
    stage_wire(loop_x)

    via1(enable_x + 0.12, JUMPER_Y)
    via1(loop_x + 0.725, JUMPER_Y)
    box("Metal2", enable_x + 0.12, JUMPER_Y - 0.15, loop_x + 0.725, JUMPER_Y + 0.15)
    return enable_x + 0.19, loop_x + 0.19


# ------------------------------------------------------------------------------
# Row: dummy, NAND, 20 inverters, output buffer, dummy
# ------------------------------------------------------------------------------

STAGES = 20
dummy(0.0)
enable_pad, loop_pad = nand(PITCH)
first = 3 * PITCH
for index in range(STAGES):
    inverter(first + index * PITCH)
last_stage = first + (STAGES - 1) * PITCH
buffer_x = last_stage + PITCH
inverter(buffer_x, drives_next=False)
dummy(buffer_x + PITCH)

row_left = -0.40
row_right = buffer_x + PITCH + 0.86 + 0.40

# ------------------------------------------------------------------------------
# Rails and ties
# ------------------------------------------------------------------------------
# One substrate tie and one well tie run under and over the whole row, so no
# N+ is more than about 2 um from a tie and every stage sees the same rails.
# The PMOS implant is one strip, because the gaps between the PCells' own
# pSD would be narrower than pSD.b.

tie_length = f"{row_right - row_left:.3f}u"
place(pcell("ptap1", w=tie_length, l="0.78u"), row_left, 0.0)
place(pcell("ntap1", w=tie_length, l=f"{NTAP_H:.2f}u"), row_left, NTAP_Y)

box("Metal1", row_left, 0.0, row_right, VSS_TOP)
box("Metal1", row_left, NTAP_Y, row_right, NTAP_Y + NTAP_H)
box("pSD", row_left, PMOS_Y - 0.275, row_right, PMOS_Y + 0.575)
box("NWell", row_left - 0.24, PMOS_Y - 0.31, row_right + 0.24, NTAP_Y + NTAP_H + 0.24)

# ------------------------------------------------------------------------------
# Loop return, enable and output on Metal2
# ------------------------------------------------------------------------------
# The loop return runs over the VSS rail, which shields it from the substrate
# and keeps it clear of the stage wires.

loop_out_x = last_stage + 0.725
via1(loop_out_x, VIA_OUT_Y)
via1(loop_pad, PAD_Y)
box("Metal2", loop_out_x - 0.15, LOOP_Y - 0.15, loop_out_x + 0.15, VIA_OUT_Y)
box("Metal2", loop_pad - 0.15, LOOP_Y - 0.15, loop_pad + 0.15, PAD_Y)
box("Metal2", loop_pad - 0.15, LOOP_Y - 0.15, loop_out_x + 0.15, LOOP_Y + 0.15)

via1(enable_pad, PAD_Y)
box("Metal2", row_left, PAD_Y - 0.15, enable_pad, PAD_Y + 0.15)

out_x = buffer_x + 0.725
via1(out_x, VIA_OUT_Y)
box("Metal2", out_x - 0.15, VIA_OUT_Y - 0.15, row_right, VIA_OUT_Y + 0.15)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label("M1", "vss", row_left + 0.3, VSS_TOP / 2)
label("M1", "vreg", row_left + 0.3, NTAP_Y + NTAP_H / 2)
label("M2", "en", row_left + 0.2, PAD_Y)
label("M2", "out", row_right - 0.2, VIA_OUT_Y)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
