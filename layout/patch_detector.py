# PATCH RC detector layout: the window MIM with the folded rhigh beside it, between a VSS band and a VDD band
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402

# window resistor, as in the schematic
RESISTOR_WIDTH = 0.5
RESISTOR_STRIPE = 33.2  # um per stripe
RESISTOR_BENDS = 7

# window capacitor, as in the schematic
CAPACITOR_SIDE = 31.6

# supply bands along the bottom and top edges
BAND = 3.0
CELL_WIDTH = 41.0

# the MIM's Metal5 plate reaches 0.6 um past the MIM
PLATE_MARGIN = 0.6

GDS = os.environ.get("DETECTOR_GDS", "build/gds/patch_detector.gds")

drawing = Drawing("patch_detector")
layout, top = drawing.layout, drawing.top
box, place, pcell, pin = drawing.box, drawing.place, drawing.pcell, drawing.pin

BAND_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def band(name, y1, y2):
    for metal in BAND_METALS:
        box(metal, 0, y1, CELL_WIDTH, y2)
    stack = pcell("via_stack", b_layer="Metal1", t_layer="TopMetal2", vn_columns=2, vn_rows=2)
    middle = (y1 + y2) / 2
    x = 2.0
    while x < CELL_WIDTH - 1.5:
        place(stack, x, middle)
        x += 4.0
    pin("TopMetal2", name, 0, y1, CELL_WIDTH, y2)


# supply bands
vss_band = (0.0, BAND)
vdd_band = (41.6, 41.6 + BAND)
band("VSS", *vss_band)
band("VDD", *vdd_band)

# substrate tie under the VSS band
place(pcell("ptap1", w=f"{CELL_WIDTH - 1.0:g}u", l="1u"), 0.5, 1.0)

# window capacitor, top plate DET, bottom plate VSS
capacitor_x = 1.0 + PLATE_MARGIN
capacitor_y = 5.0 + PLATE_MARGIN
place(pcell("cmim", w=f"{CAPACITOR_SIDE:g}u", l=f"{CAPACITOR_SIDE:g}u"), capacitor_x, capacitor_y)
box("Metal5", 1.0, BAND - 0.1, capacitor_x + CAPACITOR_SIDE + PLATE_MARGIN, capacitor_y)

# window resistor, turned so that both ends sit at the top
# After the turn its VDD end lies at x 39.38 to 39.84 and its DET end at 34.62 to 35.08.
resistor_x = 39.86
resistor_y = 39.42
resistor = pcell("rhigh", w=f"{RESISTOR_WIDTH:g}u", l=f"{RESISTOR_STRIPE:g}u", b=f"{RESISTOR_BENDS}")
place(resistor, resistor_x, resistor_y, rotation=2)
box("Metal1", 39.38, 39.57, 39.84, vdd_band[0] + 0.1)

# DET, from the resistor end up to the top plate
# The stack's Metal5 clears the VSS plate, and a TopMetal1 tab reaches into the top plate.
det_x, det_y = 34.0, 39.0
place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2), det_x, det_y)
box("Metal1", det_x - 0.35, 39.57, 35.08, 39.83)
box("Metal1", det_x - 0.35, det_y - 0.31, det_x + 0.35, 39.83)
box("TopMetal1", 31.5, capacitor_y + CAPACITOR_SIDE - 1.0, det_x + 0.82, det_y + 0.82)
pin("Metal2", "DET", det_x - 0.35, det_y - 0.2, CELL_WIDTH, det_y + 0.2)

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
box_um = top.dbbox()
print(f"wrote {GDS}: {box_um.width():.2f} um by {box_um.height():.2f} um")
