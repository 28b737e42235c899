# PATCH driver layout: C_gc and the INV2 MIM side by side, the transistors in one row above the INV2 MIM
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402

# MIM sides, as in the schematic
GATE_CAPACITOR = 60.0
LOAD_CAPACITOR = 45.0
PLATE_MARGIN = 0.6  # Metal5 past the MIM

# INV2 pull-up, folded into six stripes
# Six stripes of 12.77 um with five bends give the kit's effective length of 80.0 um, as one
# straight 80 um stripe would, in a sixth of the height.
PULL_UP_STRIPE = 12.77
PULL_UP_BENDS = 5

# transistor row
ACTIVE_Y = 54.0  # bottom edge of every active
STRIP_PITCH = 0.83  # source and drain strips of the kit's MOS cells

# supply bands and cell
BAND = 3.0
CELL_WIDTH = 111.8
VDD_BAND_Y = 68.0

# signal tracks on Metal3 above the INV2 MIM
TRACKS = {"N2": 50.0, "N1": 49.2, "X1": 48.4, "DET": 47.6, "EN": 46.8}
TRACK_WIDTH = 0.4

GDS = os.environ.get("DRIVER_GDS", "build/gds/patch_driver.gds")

drawing = Drawing("patch_driver")
layout, top = drawing.layout, drawing.top
layer, box, place, pcell, pin, label = drawing.layer, drawing.box, drawing.place, drawing.pcell, drawing.pin, drawing.label

BAND_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def band(name, y1, y2):
    for metal in BAND_METALS:
        box(metal, 0, y1, CELL_WIDTH, y2)
    stack = pcell("via_stack", b_layer="Metal1", t_layer="TopMetal2", vn_columns=2, vn_rows=2)
    x = 2.0
    while x < CELL_WIDTH - 1.5:
        place(stack, x, (y1 + y2) / 2)
        x += 4.0
    pin("TopMetal2", name, 0, y1, CELL_WIDTH, y2)


def mos(name, width, x, fingers=1):
    parameters = {"w": f"{width:g}u", "l": "0.45u"}
    if fingers > 1:
        parameters["ng"] = f"{fingers}"
    place(pcell(name, **parameters), x, ACTIVE_Y)


def strip(x, index):
    return x + 0.15 + index * STRIP_PITCH


def gate(x, index=0):
    return x + 0.565 + index * STRIP_PITCH


def gate_pad(centre, reach):
    # poly pad, contact and Metal1 below the gate, with the Metal1 run out to x = reach
    box("GatPoly", centre - 0.225, ACTIVE_Y - 0.70, centre + 0.225, ACTIVE_Y - 0.18)
    box("Cont", centre - 0.08, ACTIVE_Y - 0.52, centre + 0.08, ACTIVE_Y - 0.36)
    box("Metal1", centre - 0.13, ACTIVE_Y - 0.60, reach, ACTIVE_Y - 0.28)


def via_column(x, y1, y2):
    rows = int((y2 - y1 - 0.1 + 0.22) // 0.41)
    place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=max(rows, 1)), x, (y1 + y2) / 2)


def via(x, y, bottom, top_layer, cuts=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=cuts, vn_rows=cuts), x, y)


def drop(x, y, net):
    # Metal2 from y down to the net's track, and a via onto it
    track = TRACKS[net]
    box("Metal2", x - 0.15, track - 0.15, x + 0.15, y)
    via(x, track, "Metal2", "Metal3")


# supply bands
band("VSS", 0.0, BAND)
band("VDD", VDD_BAND_Y, VDD_BAND_Y + BAND)
place(pcell("ptap1", w=f"{CELL_WIDTH - 1.0:g}u", l="1u"), 0.5, 1.0)

# C_gc, top plate VDD, bottom plate GATE
gate_capacitor_x = 1.0 + PLATE_MARGIN
capacitor_y = 5.0 + PLATE_MARGIN
place(pcell("cmim", w=f"{GATE_CAPACITOR:g}u", l=f"{GATE_CAPACITOR:g}u"), gate_capacitor_x, capacitor_y)
box("TopMetal1", 20.0, capacitor_y + GATE_CAPACITOR - 1.0, 40.0, VDD_BAND_Y + 0.2)
pin("Metal5", "GATE", 0, 30.0, gate_capacitor_x, 34.0)

# INV2 load, top plate N2, bottom plate VSS
# The bottom plate reaches down to the VSS band and up into a Metal5 strip under the row.
load_capacitor_x = 64.6 + PLATE_MARGIN
place(pcell("cmim", w=f"{LOAD_CAPACITOR:g}u", l=f"{LOAD_CAPACITOR:g}u"), load_capacitor_x, capacitor_y)
load_right = load_capacitor_x + LOAD_CAPACITOR + PLATE_MARGIN
load_top = capacitor_y + LOAD_CAPACITOR + PLATE_MARGIN
box("Metal5", 64.6, BAND - 0.1, load_right, 5.0)
box("Metal5", 64.6, load_top - 0.1, load_right, 52.9)

# gate pull-down under C_gc, about 14 kOhm of rppd from GATE to VSS
place(pcell("rppd", w="0.5u", l="27u"), 4.0, 5.0)
box("Metal1", 4.02, BAND - 0.1, 4.48, 4.87)
box("Metal1", 3.9, 32.13, 4.6, 32.9)
via(4.25, 32.6, "Metal1", "Metal5", cuts=2)

# substrate ties under the row, on VSS
place(pcell("ptap1", w="1.6u", l="1u"), 64.8, 51.6)
place(pcell("ptap1", w="4.6u", l="1u"), 95.9, 51.6)
for x in (65.6, 96.4):
    via(x, 52.1, "Metal1", "Metal5", cuts=2)

# INV3 NMOS, small, so that GATE is left to C_gc and the pull-down once the PMOS turns off
inverter3_n = 65.0
mos("nmosHV", 2.0, inverter3_n)
box("Metal1", strip(inverter3_n, 0) - 0.08, 52.5, strip(inverter3_n, 0) + 0.08, ACTIVE_Y)
via_column(strip(inverter3_n, 1), ACTIVE_Y, ACTIVE_Y + 2.0)

# INV3 PMOS, 20 fingers of 10 um
# Even strips are sources on VDD and run up to the Metal1 bar, odd strips are drains on GATE
# and reach the Metal2 sheet through via columns.
inverter3_p = 67.4
mos("pmosHV", 200.0, inverter3_p, fingers=20)
for index in range(0, 21, 2):
    box("Metal1", strip(inverter3_p, index) - 0.08, ACTIVE_Y + 10.0, strip(inverter3_p, index) + 0.08, 64.6)
for index in range(1, 21, 2):
    via_column(strip(inverter3_p, index), ACTIVE_Y, ACTIVE_Y + 10.0)
box("GatPoly", gate(inverter3_p, 0) - 0.225, ACTIVE_Y - 0.70, gate(inverter3_p, 19) + 0.225, ACTIVE_Y - 0.18)
for index in range(20):
    centre = gate(inverter3_p, index)
    box("Cont", centre - 0.08, ACTIVE_Y - 0.52, centre + 0.08, ACTIVE_Y - 0.36)

# N2 gate bar of INV3, from the NMOS gate to the last PMOS gate
gate_pad(gate(inverter3_n), gate(inverter3_p, 19) + 0.13)
via(gate(inverter3_p, 10) - 0.4, ACTIVE_Y - 0.44, "Metal1", "Metal2")
drop(gate(inverter3_p, 10) - 0.4, ACTIVE_Y - 0.44, "N2")

# GATE sheet over the INV3 drains, and its way down to C_gc's plate
box("Metal2", 62.9, ACTIVE_Y + 0.2, inverter3_p + 16.9, ACTIVE_Y + 4.0)
box("Metal5", 62.2 - 0.1, 52.5, 64.0, 57.0)
via(63.4, ACTIVE_Y + 1.0, "Metal2", "Metal5", cuts=2)

# single-finger PMOS on VDD
# Sources run up to the VDD bar, and drains reach Metal2 through via columns.
enable_p = 85.3
inverter2_p = 87.43
diode_p = 89.56
for x, width in ((enable_p, 8.0), (inverter2_p, 1.0), (diode_p, 5.0)):
    mos("pmosHV", width, x)
    box("Metal1", strip(x, 0) - 0.08, ACTIVE_Y + width, strip(x, 0) + 0.08, 64.6)
    via_column(strip(x, 1), ACTIVE_Y, ACTIVE_Y + width)

# disabled release
gate_pad(gate(enable_p), enable_p + 1.75)
drop(enable_p + 1.6, ACTIVE_Y - 0.44, "EN")
via(enable_p + 1.6, ACTIVE_Y - 0.44, "Metal1", "Metal2")
drop(strip(enable_p, 1), ACTIVE_Y + 0.2, "N2")

# INV2 PMOS, weak, so that the MIM wins during the zap edge
gate_pad(gate(inverter2_p), inverter2_p + 1.75)
via(inverter2_p + 1.6, ACTIVE_Y - 0.44, "Metal1", "Metal2")
drop(inverter2_p + 1.6, ACTIVE_Y - 0.44, "N1")
drop(strip(inverter2_p, 1), ACTIVE_Y + 0.2, "N2")

# INV1 diode PMOS, gate and drain on X1
gate_pad(gate(diode_p), strip(diode_p, 1) + 0.08)
box("Metal1", strip(diode_p, 1) - 0.08, ACTIVE_Y - 0.6, strip(diode_p, 1) + 0.08, ACTIVE_Y)
drop(strip(diode_p, 1), ACTIVE_Y + 0.2, "X1")

# VDD bar over the PMOS, the well tie, and the way up to the band
box("Metal1", inverter3_p, 64.5, diode_p + 1.13, 65.7)
place(pcell("ntap1", w=f"{diode_p + 1.13 - inverter3_p:.2f}u", l="1u"), inverter3_p, 65.6)
for x in range(68, 91, 4):
    box("Metal1", x, 66.5, x + 1.0, VDD_BAND_Y + 0.1)
box("NWell", 66.75, ACTIVE_Y - 0.62, diode_p + 1.75, 67.22)

# INV1 input PMOS in its own well on X1, with its tie above it
input_p = 93.73
mos("pmosHV", 5.0, input_p)
via_column(strip(input_p, 0), ACTIVE_Y, ACTIVE_Y + 5.0)
box("Metal1", strip(input_p, 0) - 0.08, ACTIVE_Y + 4.5, strip(input_p, 0) + 0.32, 60.5)
place(pcell("ntap1", w="1.13u", l="1u"), input_p, 60.0)
box("NWell", input_p - 0.62, ACTIVE_Y - 0.62, input_p + 1.75, 61.62)
drop(strip(input_p, 0), ACTIVE_Y + 0.2, "X1")
via_column(strip(input_p, 1), ACTIVE_Y, ACTIVE_Y + 5.0)
drop(strip(input_p, 1), ACTIVE_Y + 0.2, "N1")
gate_pad(gate(input_p), input_p + 1.75)
via(input_p + 1.6, ACTIVE_Y - 0.44, "Metal1", "Metal2")
drop(input_p + 1.6, ACTIVE_Y - 0.44, "DET")

# INV2 NMOS
inverter2_n = 96.2
mos("nmosHV", 10.0, inverter2_n)
box("Metal1", strip(inverter2_n, 0) - 0.08, 52.5, strip(inverter2_n, 0) + 0.08, ACTIVE_Y)
via_column(strip(inverter2_n, 1), ACTIVE_Y, ACTIVE_Y + 10.0)
drop(strip(inverter2_n, 1), ACTIVE_Y + 0.2, "N2")
gate_pad(gate(inverter2_n), inverter2_n + 1.75)
via(inverter2_n + 1.6, ACTIVE_Y - 0.44, "Metal1", "Metal2")
drop(inverter2_n + 1.6, ACTIVE_Y - 0.44, "N1")

# INV1 NMOS, 0.3 by 10 um, turned upright
# The source is at the bottom, the drain at the top and the gate tab on the right.
inverter1_n = 99.6
place(pcell("nmosHV", w="0.3u", l="10u"), inverter1_n, ACTIVE_Y, rotation=1)
box("Metal1", inverter1_n - 0.3, 52.5, inverter1_n, ACTIVE_Y + 0.23)
box("Metal1", inverter1_n - 0.3, ACTIVE_Y + 10.4, inverter1_n + 0.02, ACTIVE_Y + 10.75)
via(inverter1_n - 0.15, ACTIVE_Y + 10.55, "Metal1", "Metal2")
drop(inverter1_n - 0.15, ACTIVE_Y + 10.55, "N1")
box("GatPoly", inverter1_n + 0.18, 58.7, inverter1_n + 0.85, 59.3)
box("Cont", inverter1_n + 0.45, 58.92, inverter1_n + 0.61, 59.08)
box("Metal1", inverter1_n + 0.38, 58.82, inverter1_n + 1.0, 59.18)
via(inverter1_n + 0.8, 59.0, "Metal1", "Metal2")
drop(inverter1_n + 0.8, 59.0, "DET")

# thick oxide over the row
box("ThickGateOx", 64.4, 52.9, 101.2, 67.6)

# INV2 pull-up, turned so that both ends sit at the top
# The right end is VDD and the left end N2.
pull_up = pcell("rhigh", w="0.5u", l=f"{PULL_UP_STRIPE:g}u", b=f"{PULL_UP_BENDS}")
turn = pya.DTrans(2, False, 106.1, 66.0)
top.insert(pya.DCellInstArray(pull_up.cell_index(), turn))
ends = sorted((turn * shape.dbbox() for shape in pull_up.shapes(layer("Metal1")).each()), key=lambda end: end.left)
n2_end, vdd_end = ends
box("Metal1", vdd_end.left, vdd_end.bottom, vdd_end.right, VDD_BAND_Y + 0.1)
via(n2_end.center().x, n2_end.center().y, "Metal1", "Metal2")
drop(n2_end.center().x, n2_end.center().y, "N2")

# N2 up to the INV2 MIM's top plate, through a stack beside the VSS strip
plate_x, plate_y = 109.5, 55.0
box("Metal3", plate_x - 0.2, TRACKS["N2"] - 0.2, plate_x + 0.2, plate_y)
place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2), plate_x, plate_y)
box("TopMetal1", 107.0, capacitor_y + LOAD_CAPACITOR - 1.0, plate_x + 0.82, plate_y + 0.82)

# tracks, each from its first drop to its last
spans = {"N2": (75.7, plate_x + 0.2), "N1": (88.85, 99.6), "X1": (90.35, 94.05), "DET": (95.15, CELL_WIDTH), "EN": (86.7, CELL_WIDTH)}
for net, (left, right) in spans.items():
    y = TRACKS[net]
    box("Metal3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
for net in ("DET", "EN"):
    y = TRACKS[net]
    pin("Metal3", net, CELL_WIDTH - 1.0, y - TRACK_WIDTH / 2, CELL_WIDTH, y + TRACK_WIDTH / 2)
label("Metal3", "N2", 80.0, TRACKS["N2"])

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
box_um = top.dbbox()
print(f"wrote {GDS}: {box_um.width():.2f} um by {box_um.height():.2f} um")
