# ==============================================================================
# ring.py  Layout of the NAND-enabled inverter ring
# ==============================================================================
import os

import pya

GDS   = "build/gds/ring.gds"
PITCH      = 1.5
WIDTH      = 0.86    # NMOS PCell; both PCells are symmetric about WIDTH / 2
GAP        = PITCH - WIDTH
NAND_WIDTH = 1.42    # two-finger NMOS PCell

# ------------------------------------------------------------------------------
# Row heights (um)
# ------------------------------------------------------------------------------
# Every NMOS hangs from one top edge, so the gate pads and the stage-to-stage
# tracks sit at the same height in the NAND and in the inverters.

VSS_TOP   = 0.78
NMOS_TOP  = 2.30
PAD_Y     = 2.81
PMOS_Y    = 3.30
NTAP_Y    = 4.40
NTAP_H    = 1.00
TRACK_A   = 2.10    # rightward stage wires, over the NMOS drains
TRACK_B   = 3.60    # leftward stage wires, over the PMOS drains
TRACK_W   = 0.20
LINK_Y    = 2.75
OUT_Y     = 3.58
DUMMY_N_Y = 2.52
DUMMY_P_Y = 3.08
WELL_OVER = 0.24    # NWell beyond the rails, which sets the cell edge
PIN_LENGTH = 0.40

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
    "Via1":    (19, 0),
    "Metal2":  (10, 0),
    "M2pin":   (10, 2),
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


def label(metal, text, y, height):
    """Pin on the left cell edge, across the whole width of its wire."""
    box(metal + "pin", cell_left, y - height / 2, cell_left + PIN_LENGTH, y + height / 2)
    top.shapes(layer[metal + "pin"]).insert(pya.DText(text, cell_left + PIN_LENGTH / 2, y))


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
NSTACK2 = pcell("nmos", model="sg13_lv_nmos", w="2.0u", l="0.18u", ng="2")
PSHARED = pcell("pmos", model="sg13_lv_pmos", w="0.5u", l="0.18u", ng="2")


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# A column is one gate: NMOS below, PMOS above on the same poly line. Its
# shapes are given across the column (u, 0 at the left edge of the NMOS
# PCell). A forward column has its gate pad on the left and its output on
# the right; a returning column is the mirror image, so that every stage
# wire spans the same length whichever way it runs.

class Column:
    def __init__(self, x, forward=True):
        self.x = x
        self.forward = forward

    def at(self, u):
        return self.x + (u if self.forward else WIDTH - u)

    def box(self, name, u1, y1, u2, y2):
        box(name, self.at(u1), y1, self.at(u2), y2)

    @property
    def pad_x(self):
        return self.at(0.19)

    @property
    def out_x(self):
        return self.at(0.725)

    def devices(self, nmos_width, nmos=NMOS):
        self.nmos_y = NMOS_TOP - nmos_width
        place(nmos, self.x, self.nmos_y)
        place(PMOS, self.x - 0.03, PMOS_Y)
        self.box("GatPoly", 0.34, NMOS_TOP, 0.52, PMOS_Y)

    def gate_pad(self, y=PAD_Y):
        self.box("GatPoly", 0.04, y - 0.15, 0.52, y + 0.15)
        square("Cont", self.pad_x, y, 0.16)
        square("Metal1", self.pad_x, y, 0.30)

    # source strips run from the near edge (left) or far edge (right) of the
    # devices to the rails
    def to_vss(self, side):
        left = 0.07 if side == "left" else 0.63
        self.box("Metal1", left, VSS_TOP, left + 0.16, self.nmos_y + 0.1)

    def to_vreg(self, side):
        left = 0.04 if side == "left" else 0.66
        self.box("Metal1", left, PMOS_Y + 0.2, left + 0.16, NTAP_Y)

    def output_strip(self, top_y=PMOS_Y + 0.28):
        self.box("Metal1", 0.63, self.nmos_y, 0.82, top_y)


def inverter(x, forward=True):
    column = Column(x, forward)
    column.devices(0.5)
    column.gate_pad()
    column.to_vss("left")
    column.to_vreg("left")
    column.output_strip()
    return column


# Every terminal of a dummy sits on its own rail, so LVS drops it as a
# shorted device. Its gate line is cut in the gap, and the two pads sit
# lower and higher than a stage's to keep the poly spacing.
def dummy(x):
    column = Column(x)
    column.nmos_y = NMOS_TOP - 0.5
    place(NMOS, x, column.nmos_y)
    place(PMOS, x - 0.03, PMOS_Y)

    for gate_y, lower, upper in ((DUMMY_N_Y, NMOS_TOP, DUMMY_N_Y), (DUMMY_P_Y, DUMMY_P_Y, PMOS_Y)):
        box("GatPoly", x + 0.34, lower, x + 0.52, upper)
        box("GatPoly", x + 0.04, gate_y - 0.15, x + 0.52, gate_y + 0.15)
        square("Cont", x + 0.19, gate_y, 0.16)
        square("Metal1", x + 0.19, gate_y, 0.30)

    column.to_vss("left")
    column.to_vss("right")
    box("Metal1", x + 0.07, column.nmos_y, x + 0.23, DUMMY_N_Y)
    column.to_vreg("left")
    column.to_vreg("right")
    box("Metal1", x + 0.04, DUMMY_P_Y, x + 0.20, PMOS_Y + 0.2)


# The NAND is one two-finger NMOS stack and one two-finger PMOS, enable gate
# left (bottom of the stack) and loop gate right (next to the output), so the
# stack's middle node and the shared PMOS drain need no wire. The output drops
# from the PMOS drain between the gate lines and jogs over the loop gate to the
# stack's top drain. The loop gate carries no contact: a poly link reaches it
# from the buffer's gate.
def nand(x):
    nmos_y = NMOS_TOP - 1.0
    place(NSTACK2, x, nmos_y)
    place(PSHARED, x - 0.03, PMOS_Y)

    enable = Column(x)
    enable.nmos_y = nmos_y
    enable.box("GatPoly", 0.34, NMOS_TOP, 0.52, PMOS_Y)
    box("GatPoly", x + 0.90, NMOS_TOP, x + 1.08, PMOS_Y - 0.155)
    box("GatPoly", x + 0.90, NMOS_TOP + 0.18, x + 1.14, PMOS_Y - 0.155)
    enable.gate_pad()
    enable.to_vss("left")
    enable.to_vreg("left")
    box("Metal1", x + 1.28, PMOS_Y + 0.2, x + 1.44, NTAP_Y)

    jog = NMOS_TOP + 0.18
    box("Metal1", x + 0.66, jog, x + 0.82, PMOS_Y + 0.28)
    box("Metal1", x + 0.66, jog, x + 1.35, jog + 0.16)
    box("Metal1", x + 1.13, NMOS_TOP - 0.155, x + 1.44, jog + 0.16)

    loop = Column(x + 0.56)
    loop.nmos_y = nmos_y
    return enable, loop


def stub(x, track, length):
    """Dead-end Metal2 away from the pads: down from track A, up from track B."""
    half = TRACK_W / 2
    end = track - half - length if track == TRACK_A else track + half + length
    box("Metal2", x - half, track, x + half, end)


def stage_wire(source, target, track, via_y=None, trim=0.0):
    """Metal2 from one column's output strip to another column's gate pad.
    The via on the strip sits on the track unless via_y is given."""
    half = TRACK_W / 2
    via_y = track if via_y is None else via_y
    via1(source.out_x, via_y)
    via1(target.pad_x, PAD_Y)
    box("Metal2", source.out_x - half, via_y, source.out_x + half, track)
    box("Metal2", target.pad_x - half, PAD_Y, target.pad_x + half, track)
    box("Metal2", source.out_x, track - half, target.pad_x, track + half)
    for x in (source.out_x, target.pad_x):
        box("Metal2", x - half, track - half, x + half, track + half)
    if trim:
        # off the gap's middle, so the stub keeps M2.b from the via's pad
        gap_x = source.x + WIDTH + GAP / 2 + 0.02 if target.x > source.x else source.x - GAP / 2 - 0.02
        box("Metal2", min(gap_x, source.out_x) - half, track - half, max(gap_x, source.out_x) + half, track + half)
        stub(gap_x, track, trim)


# ------------------------------------------------------------------------------
# Row: dummy, NAND, buffer, 20 interleaved inverters, dummy
# ------------------------------------------------------------------------------
# The stages run out to the right on every other column (forward) and come
# back on the columns between (returning), so every stage drives a gate two
# columns away: NAND, n20, n1, n19, n2, ... The buffer sits between the NAND
# and the last stage, whose output reaches it on Metal1 as in a plain row.

STAGES = 20
dummy(0.0)
enable, loop = nand(PITCH)

buffer = inverter(PITCH + NAND_WIDTH + GAP, forward=False)
first = buffer.x + PITCH
columns = {}
for stage in range(1, STAGES + 1):
    if stage <= STAGES // 2:
        position = 2 * stage - 1
    else:
        position = 2 * (STAGES - stage)
    columns[stage] = inverter(first + position * PITCH, forward=stage <= STAGES // 2)
columns[0] = loop

last_x = first + (STAGES - 1) * PITCH
dummy(last_x + PITCH)

row_left = -0.40
row_right = last_x + PITCH + WIDTH + 0.40
cell_left = row_left - WELL_OVER
cell_right = row_right + WELL_OVER

# ------------------------------------------------------------------------------
# Stage wires
# ------------------------------------------------------------------------------
# Rightward wires run on track A and leftward ones on track B, each over the
# one column between driver and load. The turn at the right end (n10) spans
# no column, so its via sits on track A and the wire climbs to track B on the
# driver's side to make up the length. The stubs (um of dead-end Metal2 in
# the gap beside the driver) bring every net up to the NAND output, which
# carries the stack's own drains and crosses the buffer. n20 has no track
# and gets a via and a stub on the last stage's output. Set from signoff
# extract on this layout.

TRIM = {stage: 1.75 for stage in range(1, STAGES // 2 - 1)}
TRIM.update({stage: 1.2 for stage in range(STAGES // 2 + 1, STAGES - 1)})
TRIM.update({
    STAGES // 2 - 1: 1.3,
    STAGES // 2:     1.0,
    STAGES - 1:      1.3,
    STAGES:          1.0,
})

for stage in range(STAGES):
    source, target = columns[stage], columns[stage + 1]
    trim = TRIM.get(stage, 0.0)
    if target.x > source.x:
        stage_wire(source, target, TRACK_A, trim=trim)
    elif stage == STAGES // 2:
        stage_wire(source, target, TRACK_B, via_y=TRACK_A, trim=trim)
    else:
        stage_wire(source, target, TRACK_B, trim=trim)

# n20 reaches the buffer's pad on Metal1, and the loop gate through a poly
# link from the buffer's gate line under both output strips.
last = columns[STAGES]
box("Metal1", buffer.pad_x, PAD_Y - 0.15, last.out_x, PAD_Y + 0.15)
box("GatPoly", loop.at(0.34), LINK_Y - 0.09, buffer.at(0.34), LINK_Y + 0.09)
via1(last.out_x, TRACK_B)
stub(last.out_x, TRACK_B, TRIM[STAGES])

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

box("Metal1", cell_left, 0.0, cell_right, VSS_TOP)
box("Metal1", cell_left, NTAP_Y, cell_right, NTAP_Y + NTAP_H)
box("pSD", row_left, PMOS_Y - 0.275, row_right, PMOS_Y + 0.575)
box("NWell", cell_left, PMOS_Y - 0.31, cell_right, NTAP_Y + NTAP_H + WELL_OVER)

# ------------------------------------------------------------------------------
# Enable and output on Metal2
# ------------------------------------------------------------------------------

via1(enable.pad_x, PAD_Y)
box("Metal2", enable.pad_x - 0.15, TRACK_A, enable.pad_x + 0.15, PAD_Y)
box("Metal2", cell_left, TRACK_A - 0.15, enable.pad_x + 0.15, TRACK_A + 0.15)

via1(buffer.out_x, OUT_Y)
box("Metal2", buffer.out_x - 0.15, OUT_Y, buffer.out_x + 0.15, NTAP_Y + NTAP_H / 2)
box("Metal2", cell_left, NTAP_Y + NTAP_H / 2 - 0.15, buffer.out_x + 0.15, NTAP_Y + NTAP_H / 2 + 0.15)

# ------------------------------------------------------------------------------
# Ports on the left edge
# ------------------------------------------------------------------------------

label("M1", "vss", VSS_TOP / 2, VSS_TOP)
label("M1", "vreg", NTAP_Y + NTAP_H / 2, NTAP_H)
label("M2", "en", TRACK_A, 0.30)
label("M2", "out", NTAP_Y + NTAP_H / 2, 0.30)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
