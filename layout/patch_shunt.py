# PATCH shunt layout: forty sg13_hv_nmos fingers in one row between a drain spine and a source spine
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, via_rows  # noqa: E402

# finger
FINGERS = 40
FINGER_WIDTH = 62.5  # both gates together, um
GATE_LENGTH = 0.45
PITCH = 2.4
GATE_WIDTH = FINGER_WIDTH / 2

# strips, from the finger's left edge of active
SOURCE_LEFT = 0.15
DRAIN = 0.98
SOURCE_RIGHT = 1.81
DRAIN_STRIP = 0.62
SOURCE_STRIP = 0.42

# gate bar below the row
POLY_BAR = (-0.70, -0.18)
POLY_LINES = (0.565, 1.395)
GATE_METAL = (-0.60, -0.28)

# spines
RUN_OUT = 0.9
SPINE_WIDTH = 8.0
PIN_LENGTH = 4.0

# substrate ring
RING = 1.0
RING_GAP = 1.0

GDS = os.environ.get("SHUNT_GDS", "build/gds/patch_shunt.gds")

drawing = Drawing("patch_shunt")
layout, top = drawing.layout, drawing.top
box, place, pcell, pin = drawing.box, drawing.place, drawing.pcell, drawing.pin


STRAP_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]
SPINE_METALS = STRAP_METALS + ["TopMetal1", "TopMetal2"]


# row extent
row_left = 0.0
row_right = (FINGERS - 1) * PITCH + 1.96
outer_left = row_left - RING_GAP - RING
outer_right = row_right + RING_GAP + RING
middle = (row_left + row_right) / 2

# fingers
finger = pcell("nmosHV", w=f"{FINGER_WIDTH:g}u", l=f"{GATE_LENGTH:g}u", ng="2")
strap_rows = via_rows(GATE_WIDTH, 0.19, 0.22, 0.05)
drain_column = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=strap_rows)
source_column = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=strap_rows)

drain_spine = (GATE_WIDTH + RUN_OUT, GATE_WIDTH + RUN_OUT + SPINE_WIDTH)
source_spine = (GATE_METAL[0] - 0.4 - SPINE_WIDTH, GATE_METAL[0] - 0.4)

for index in range(FINGERS):
    x = index * PITCH
    place(finger, x, 0)

    # drain strap, up into the drain spine
    place(drain_column, x + DRAIN, GATE_WIDTH / 2)
    half = DRAIN_STRIP / 2
    box("Metal1", x + DRAIN - half, 0, x + DRAIN + half, GATE_WIDTH)
    for metal in STRAP_METALS:
        box(metal, x + DRAIN - half, 0, x + DRAIN + half, drain_spine[0] + 0.5)

    # source straps, down into the source spine
    half = SOURCE_STRIP / 2
    for strip in (SOURCE_LEFT, SOURCE_RIGHT):
        place(source_column, x + strip, GATE_WIDTH / 2)
        box("Metal1", x + strip - half, 0, x + strip + half, GATE_WIDTH)
        for metal in STRAP_METALS:
            box(metal, x + strip - half, source_spine[1] - 0.5, x + strip + half, GATE_WIDTH)

    # gate contacts
    for line in POLY_LINES:
        centre = x + line
        box("Cont", centre - 0.08, -0.52, centre + 0.08, -0.36)

# gate bar and its way out over the ring
box("GatPoly", POLY_LINES[0] - 0.225, POLY_BAR[0], (FINGERS - 1) * PITCH + POLY_LINES[1] + 0.225, POLY_BAR[1])
box("ThickGateOx", row_left - 0.27, POLY_BAR[0] - 0.34, row_right + 0.27, GATE_WIDTH + 0.52)
box("Metal1", -0.75, GATE_METAL[0], (FINGERS - 1) * PITCH + POLY_LINES[1] + 0.08, GATE_METAL[1])
gate_via = pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
place(gate_via, -0.55, sum(GATE_METAL) / 2)
pin("Metal2", "GATE", outer_left - 2.5, GATE_METAL[0], -0.45, GATE_METAL[1])

# spines
for low, high in (drain_spine, source_spine):
    for metal in SPINE_METALS:
        box(metal, outer_left, low, outer_right, high)

# spine vias, one array per finger pitch so that each tap has its own
tv2_rows = via_rows(SPINE_WIDTH, 0.9, 1.06, 0.5)
tv1_rows = via_rows(SPINE_WIDTH, 0.42, 0.42, 0.42)
vn_rows = via_rows(SPINE_WIDTH, 0.19, 0.29, 0.05)
spine_stack = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal2", vn_columns=4, vn_rows=vn_rows,
                    vt1_columns=2, vt1_rows=tv1_rows, vt2_columns=1, vt2_rows=tv2_rows)
for index in range(FINGERS):
    for low, high in (drain_spine, source_spine):
        place(spine_stack, index * PITCH + DRAIN, (low + high) / 2)

# supply pins at the middle of the spines, so fingers k and 41 - k see the same bus
pin("TopMetal2", "VDD", middle - PIN_LENGTH / 2, drain_spine[0], middle + PIN_LENGTH / 2, drain_spine[1])
pin("TopMetal2", "VSS", middle - PIN_LENGTH / 2, source_spine[0], middle + PIN_LENGTH / 2, source_spine[1])

# substrate ring, tied to the source spine along the bottom side
ring_bottom = (source_spine[1] - 0.4 - RING, source_spine[1] - 0.4)
ring_top = (GATE_WIDTH + RING_GAP, GATE_WIDTH + RING_GAP + RING)
length = outer_right - outer_left
place(pcell("ptap1", w=f"{length:.3f}u", l=f"{RING:g}u"), outer_left, ring_bottom[0])
place(pcell("ptap1", w=f"{length:.3f}u", l=f"{RING:g}u"), outer_left, ring_top[0])

# The side taps stop short of the corners, where their contacts would crowd those of the long
# sides, and plain p+ active closes the ring there.
corner = 0.4
height = ring_top[0] - ring_bottom[1] - 2 * corner
side = pcell("ptap1", w=f"{RING:g}u", l=f"{height:.3f}u")
for x in (outer_left, outer_right - RING):
    place(side, x, ring_bottom[1] + corner)
    for y in (ring_bottom[1], ring_top[0] - corner):
        box("Activ", x, y - 0.01, x + RING, y + corner + 0.01)
        box("pSD", x - 0.03, y - 0.01, x + RING + 0.03, y + corner + 0.01)
ties = via_rows(length - 0.4, 0.19, 0.29, 0.0)
tie = pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=ties, vn_rows=1)
place(tie, (outer_left + outer_right) / 2, sum(ring_bottom) / 2)

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
box_um = top.dbbox()
print(f"wrote {GDS}: {box_um.width():.2f} um by {box_um.height():.2f} um")
