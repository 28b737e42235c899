# PATCH driver layout: C_gc and the INV2 MIM side by side, the transistors in a row above the INV2 MIM, the kick beside it
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402

# MIM sides, as in the schematic
GATE_CAPACITOR = 60.0
LOAD_CAPACITOR = 45.0
KICK_CAPACITOR = 16.4
PLATE_MARGIN = 0.6  # Metal5 past the MIM

# folded rhigh of the INV2 pull-up and the detector reset
# Six stripes of 12.77 um with five bends give the kit's effective length of 80.0 um, as one
# straight 80 um stripe would, in a sixth of the height.
FOLDED_STRIPE = 12.77
FOLDED_BENDS = 5

# transistor row
ACTIVE_Y = 54.0  # bottom edge of every active
STRIP_PITCH = 0.83  # source and drain strips of the kit's MOS cells

# INV1 hold, 2 um long, its gate centre and drain strip in from its left edge
HOLD_LENGTH = 2.0
HOLD_GATE = 1.34
HOLD_DRAIN = 2.53

# supply bands and cell
BAND = 3.0
CELL_WIDTH = 145.4
VDD_BAND_Y = 68.0

# signal tracks on Metal3 above the INV2 MIM
# N2 runs lowest, so that it can turn down to the INV2 MIM's top plate beside the MIM.
TRACKS = {"N1": 50.0, "X1": 49.2, "SENSE": 48.4, "DET": 47.6, "EN": 46.8, "GATE": 46.0, "BOOST": 45.2, "N2": 44.4}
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


def mos(name, width, x, fingers=1, y=ACTIVE_Y):
    parameters = {"w": f"{width:g}u", "l": "0.45u"}
    if fingers > 1:
        parameters["ng"] = f"{fingers}"
    place(pcell(name, **parameters), x, y)


def strip(x, index):
    return x + 0.15 + index * STRIP_PITCH


def gate(x, index=0):
    return x + 0.565 + index * STRIP_PITCH


def gate_pad(centre, reach):
    # poly pad, contact and Metal1 below the gate, with the Metal1 run out to x = reach
    box("GatPoly", centre - 0.225, ACTIVE_Y - 0.70, centre + 0.225, ACTIVE_Y - 0.18)
    box("Cont", centre - 0.08, ACTIVE_Y - 0.52, centre + 0.08, ACTIVE_Y - 0.36)
    box("Metal1", centre - 0.13, ACTIVE_Y - 0.60, reach, ACTIVE_Y - 0.28)


def gate_bar(x, fingers, y, reach):
    # poly bar and contacts along every gate at height y, and a Metal1 bar over them from x = reach
    box("GatPoly", gate(x, 0) - 0.225, y - 0.26, gate(x, fingers - 1) + 0.225, y + 0.26)
    for index in range(fingers):
        centre = gate(x, index)
        box("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
    box("Metal1", min(reach, gate(x, 0) - 0.13), y - 0.16, max(reach, gate(x, fingers - 1) + 0.13), y + 0.16)


def via_column(x, y1, y2):
    rows = int((y2 - y1 - 0.1 + 0.22) // 0.41)
    place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=max(rows, 1)), x, (y1 + y2) / 2)


def via(x, y, bottom, top_layer, cuts=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=cuts, vn_rows=cuts), x, y)


spans = {}


def drop(x, y, net):
    # Metal2 from y to the net's track, and a via onto it
    track = TRACKS[net]
    box("Metal2", x - 0.15, min(y, track - 0.15), x + 0.15, max(y, track + 0.15))
    via(x, track, "Metal2", "Metal3")
    left, right = spans.get(net, (x, x))
    spans[net] = (min(left, x - 0.15), max(right, x + 0.15))


def gate_drop(x, net):
    # via from a gate pad's Metal1 up to Metal2, and down to the net's track
    via(x, ACTIVE_Y - 0.44, "Metal1", "Metal2")
    drop(x, ACTIVE_Y - 0.44, net)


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
# The bottom plate reaches down to the VSS band and up into a Metal5 strip under the row, which
# carries VSS on to the row's substrate ties.
load_capacitor_x = 64.6 + PLATE_MARGIN
place(pcell("cmim", w=f"{LOAD_CAPACITOR:g}u", l=f"{LOAD_CAPACITOR:g}u"), load_capacitor_x, capacitor_y)
load_right = load_capacitor_x + LOAD_CAPACITOR + PLATE_MARGIN
load_top = capacitor_y + LOAD_CAPACITOR + PLATE_MARGIN
box("Metal5", 64.6, BAND - 0.1, load_right, 5.0)
box("Metal5", 64.6, load_top - 0.1, 137.3, 52.9)

# gate pull-down under C_gc, about 14 kOhm of rppd from GATE to VSS
place(pcell("rppd", w="0.5u", l="27u"), 4.0, 5.0)
box("Metal1", 4.02, BAND - 0.1, 4.48, 4.87)
box("Metal1", 3.9, 32.13, 4.6, 32.9)
via(4.25, 32.6, "Metal1", "Metal5", cuts=2)

# substrate ties under the row, on VSS
place(pcell("ptap1", w="1.6u", l="1u"), 64.8, 51.6)
place(pcell("ptap1", w="13.8u", l="1u"), 117.8, 51.6)
for x in (65.6, 125.2, 128.4):
    via(x, 52.1, "Metal1", "Metal5", cuts=2)

# INV3 NMOS, small, so that GATE is left to C_gc and the pull-down once the PMOS turns off
inverter3_n = 65.0
mos("nmosHV", 2.0, inverter3_n)
box("Metal1", strip(inverter3_n, 0) - 0.08, 52.5, strip(inverter3_n, 0) + 0.08, ACTIVE_Y)
via_column(strip(inverter3_n, 1), ACTIVE_Y, ACTIVE_Y + 2.0)

# INV3 PMOS and the boost PMOS beside it, 20 fingers of 10 um each
# Even strips are sources on VDD and run up to the Metal1 bar, odd strips are drains on GATE
# and reach the Metal2 sheet through via columns.
inverter3_p = 67.4
boost_p = 85.0
for x in (inverter3_p, boost_p):
    mos("pmosHV", 200.0, x, fingers=20)
    for index in range(0, 21, 2):
        box("Metal1", strip(x, index) - 0.08, ACTIVE_Y + 10.0, strip(x, index) + 0.08, 64.6)
    for index in range(1, 21, 2):
        via_column(strip(x, index), ACTIVE_Y, ACTIVE_Y + 10.0)
    box("GatPoly", gate(x, 0) - 0.225, ACTIVE_Y - 0.70, gate(x, 19) + 0.225, ACTIVE_Y - 0.18)
    for index in range(20):
        centre = gate(x, index)
        box("Cont", centre - 0.08, ACTIVE_Y - 0.52, centre + 0.08, ACTIVE_Y - 0.36)

# N2 gate bar of INV3, from the NMOS gate to the last PMOS gate
gate_pad(gate(inverter3_n), gate(inverter3_p, 19) + 0.13)
gate_drop(gate(inverter3_p, 10) - 0.4, "N2")

# BOOST gate bar of the boost PMOS
box("Metal1", gate(boost_p, 0) - 0.13, ACTIVE_Y - 0.60, gate(boost_p, 19) + 0.13, ACTIVE_Y - 0.28)
gate_drop(gate(boost_p, 10) - 0.4, "BOOST")

# GATE sheet over both PMOS drains, its way down to C_gc's plate, and its drop to the track
gate_sheet_right = boost_p + 17.25
box("Metal2", 62.9, ACTIVE_Y + 0.2, gate_sheet_right, ACTIVE_Y + 4.0)
box("Metal5", 62.2 - 0.1, 52.5, 64.0, 57.0)
via(63.4, ACTIVE_Y + 1.0, "Metal2", "Metal5", cuts=2)
drop(gate_sheet_right - 0.15, ACTIVE_Y + 0.3, "GATE")

# single-finger PMOS on VDD
# Sources run up to the VDD bar.
enable_p = 102.8
diode_p = 104.93
hold_p = 107.06
follow_upper_p = 110.74
follow_lower_p = 112.87
for x, width in ((enable_p, 8.0), (diode_p, 5.0), (follow_upper_p, 2.0)):
    mos("pmosHV", width, x)
    box("Metal1", strip(x, 0) - 0.08, ACTIVE_Y + width, strip(x, 0) + 0.08, 64.6)

# disabled release
gate_pad(gate(enable_p), enable_p + 1.75)
gate_drop(enable_p + 1.6, "EN")
via_column(strip(enable_p, 1), ACTIVE_Y, ACTIVE_Y + 8.0)
drop(strip(enable_p, 1), ACTIVE_Y + 0.2, "N2")

# INV1 diode PMOS, gate and drain on X1
gate_pad(gate(diode_p), strip(diode_p, 1) + 0.08)
box("Metal1", strip(diode_p, 1) - 0.08, ACTIVE_Y - 0.6, strip(diode_p, 1) + 0.08, ACTIVE_Y)
via_column(strip(diode_p, 1), ACTIVE_Y, ACTIVE_Y + 5.0)
drop(strip(diode_p, 1), ACTIVE_Y + 0.2, "X1")

# INV1 hold, 1 by 2 um, across the diode PMOS
place(pcell("pmosHV", w="1u", l=f"{HOLD_LENGTH:g}u"), hold_p, ACTIVE_Y)
box("Metal1", hold_p + 0.07, ACTIVE_Y + 1.0, hold_p + 0.23, 64.6)
via_column(hold_p + HOLD_DRAIN, ACTIVE_Y, ACTIVE_Y + 1.0)
drop(hold_p + HOLD_DRAIN, ACTIVE_Y + 0.2, "X1")
gate_pad(hold_p + HOLD_GATE, hold_p + HOLD_GATE + 0.3)
gate_drop(hold_p + HOLD_GATE, "N2")

# detector follow, two PMOS in series
# The upper one's source is on VDD and its drain, FOLLOW, is strapped across to the lower one's
# source, whose drain is DET.
mos("pmosHV", 2.0, follow_lower_p)
gate_pad(gate(follow_upper_p), follow_upper_p + 1.75)
gate_drop(follow_upper_p + 1.6, "N2")
box("Metal1", strip(follow_upper_p, 1) - 0.08, ACTIVE_Y + 1.6, strip(follow_lower_p, 0) + 0.08, ACTIVE_Y + 2.0)
via_column(strip(follow_lower_p, 1), ACTIVE_Y, ACTIVE_Y + 2.0)
drop(strip(follow_lower_p, 1), ACTIVE_Y + 0.2, "DET")
gate_pad(gate(follow_lower_p), follow_lower_p + 1.75)
gate_drop(follow_lower_p + 1.6, "N1")

# VDD bar over the PMOS, the well tie, and the way up to the band
vdd_well_right = follow_lower_p + 1.13
box("Metal1", inverter3_p, 64.5, vdd_well_right, 65.7)
place(pcell("ntap1", w=f"{vdd_well_right - inverter3_p:.2f}u", l="1u"), inverter3_p, 65.6)
for x in range(68, 115, 4):
    box("Metal1", x, 66.5, x + 1.0, VDD_BAND_Y + 0.1)
box("NWell", 66.75, ACTIVE_Y - 0.62, vdd_well_right + 0.62, 67.22)

# INV1 input PMOS in its own well on X1, with its tie above it
input_p = 117.04
mos("pmosHV", 5.0, input_p)
via_column(strip(input_p, 0), ACTIVE_Y, ACTIVE_Y + 5.0)
box("Metal1", strip(input_p, 0) - 0.08, ACTIVE_Y + 4.5, strip(input_p, 0) + 0.32, 60.5)
place(pcell("ntap1", w="1.13u", l="1u"), input_p, 60.0)
box("NWell", input_p - 0.62, ACTIVE_Y - 0.62, input_p + 1.75, 61.62)
drop(strip(input_p, 0), ACTIVE_Y + 0.2, "X1")
via_column(strip(input_p, 1), ACTIVE_Y, ACTIVE_Y + 5.0)
drop(strip(input_p, 1), ACTIVE_Y + 0.2, "N1")
gate_pad(gate(input_p), input_p + 1.75)
gate_drop(input_p + 1.6, "DET")

# INV2 NMOS
inverter2_n = 119.51
mos("nmosHV", 10.0, inverter2_n)
box("Metal1", strip(inverter2_n, 0) - 0.08, 52.5, strip(inverter2_n, 0) + 0.08, ACTIVE_Y)
via_column(strip(inverter2_n, 1), ACTIVE_Y, ACTIVE_Y + 10.0)
drop(strip(inverter2_n, 1), ACTIVE_Y + 0.2, "N2")
gate_pad(gate(inverter2_n), inverter2_n + 1.75)
gate_drop(inverter2_n + 1.6, "N1")

# INV1 NMOS, 0.3 by 10 um, turned upright
# The source is at the bottom, the drain at the top and the gate tab on the right.
inverter1_n = 122.91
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

# detector reset follower, drain on VDD, source on SENSE
sense_n = 125.6
mos("nmosHV", 2.0, sense_n)
box("Metal1", strip(sense_n, 0) - 0.08, ACTIVE_Y + 2.0, strip(sense_n, 0) + 0.08, VDD_BAND_Y + 0.1)
via_column(strip(sense_n, 1), ACTIVE_Y, ACTIVE_Y + 2.0)
drop(strip(sense_n, 1), ACTIVE_Y + 0.2, "SENSE")
gate_pad(gate(sense_n), sense_n + 1.75)
gate_drop(sense_n + 1.6, "GATE")

# detector reset in series with its EN device
# The EN device's drain and the reset's source face each other and share a Metal1 strap on ENABLED.
enabled_n = 128.0
reset_n = 130.2
mos("nmosHV", 10.0, enabled_n)
mos("nmosHV", 10.0, reset_n)
box("Metal1", strip(enabled_n, 0) - 0.08, 52.5, strip(enabled_n, 0) + 0.08, ACTIVE_Y)
gate_pad(gate(enabled_n), enabled_n + 1.75)
gate_drop(enabled_n + 1.6, "EN")
box("Metal1", strip(enabled_n, 1) - 0.08, ACTIVE_Y + 9.7, strip(reset_n, 0) + 0.08, ACTIVE_Y + 10.3)
via_column(strip(reset_n, 1), ACTIVE_Y, ACTIVE_Y + 10.0)
drop(strip(reset_n, 1), ACTIVE_Y + 0.2, "DET")
gate_pad(gate(reset_n), reset_n + 1.75)
gate_drop(reset_n + 1.6, "SENSE")

# thick oxide over the row
box("ThickGateOx", 64.4, 52.9, reset_n + 1.75, 67.6)

# detector reset resistor, ends at the bottom
# The left end is SENSE and the right end VSS, on the Metal5 strip.
sense_resistor = pcell("rhigh", w="0.5u", l=f"{FOLDED_STRIPE:g}u", b=f"{FOLDED_BENDS}")
place(sense_resistor, 133.2, 53.0)
via(133.45, 52.715, "Metal1", "Metal2")
drop(133.45, 52.715, "SENSE")
via(136.85, 52.4, "Metal1", "Metal5", cuts=2)

# INV2 pull-up, turned so that both ends sit at the top
# The right end is VDD and the left end N2.
pull_up = pcell("rhigh", w="0.5u", l=f"{FOLDED_STRIPE:g}u", b=f"{FOLDED_BENDS}")
turn = pya.DTrans(2, False, 142.2, 66.0)
top.insert(pya.DCellInstArray(pull_up.cell_index(), turn))
ends = sorted((turn * shape.dbbox() for shape in pull_up.shapes(layer("Metal1")).each()), key=lambda end: end.left)
n2_end, vdd_end = ends
box("Metal1", vdd_end.left, vdd_end.bottom, vdd_end.right, VDD_BAND_Y + 0.1)
via(n2_end.center().x, n2_end.center().y, "Metal1", "Metal2")
drop(n2_end.center().x, n2_end.center().y, "N2")

# boost restore, VDD at the top and BOOST at the bottom, on its track
boost_resistor_x = 143.4
place(pcell("rhigh", w="0.5u", l="20u"), boost_resistor_x, 45.8)
box("Metal1", boost_resistor_x + 0.02, 65.95, boost_resistor_x + 0.48, VDD_BAND_Y + 0.1)
via(boost_resistor_x + 0.25, 45.52, "Metal1", "Metal2")
drop(boost_resistor_x + 0.25, 45.52, "BOOST")

# N2 down to the INV2 MIM's top plate, through a stack beside the MIM
plate_x, plate_y = 112.4, 42.8
box("Metal3", plate_x - 0.2, plate_y, plate_x + 0.2, TRACKS["N2"])
place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2), plate_x, plate_y)
box("TopMetal1", 107.0, plate_y - 0.82, plate_x + 0.82, plate_y + 0.82)

# kick MIM, top plate VDD, bottom plate KICK, strapped up to the VDD band
kick_capacitor_x = 115.2
kick_capacitor_y = 17.1
place(pcell("cmim", w=f"{KICK_CAPACITOR:g}u", l=f"{KICK_CAPACITOR:g}u"), kick_capacitor_x, kick_capacitor_y)
box("TopMetal1", 119.0, kick_capacitor_y + KICK_CAPACITOR - 1.0, 127.0, VDD_BAND_Y + 0.2)
kick_plate_right = kick_capacitor_x + KICK_CAPACITOR + PLATE_MARGIN
kick_plate_bottom = kick_capacitor_y - PLATE_MARGIN

# kick NMOS, six fingers of 10 um under the kick MIM
# Sources run down to the VSS band, drains reach a Metal2 sheet that rises to the BOOST track, and
# the gates take KICK from a tab of the MIM's bottom plate.
kick_n = 124.4
kick_y = 4.5
mos("nmosHV", 60.0, kick_n, fingers=6, y=kick_y)
for index in range(0, 7, 2):
    box("Metal1", strip(kick_n, index) - 0.08, BAND - 0.1, strip(kick_n, index) + 0.08, kick_y)
for index in range(1, 7, 2):
    via_column(strip(kick_n, index), kick_y, kick_y + 10.0)
boost_riser = 132.5
box("Metal2", strip(kick_n, 1) - 0.2, kick_y + 0.2, boost_riser + 0.15, kick_y + 1.8)
drop(boost_riser, kick_y + 0.2, "BOOST")
kick_gate_y = kick_y + 10.44
gate_bar(kick_n, 6, kick_gate_y, kick_n - 0.8)
via(kick_n - 0.8, kick_gate_y, "Metal1", "Metal5", cuts=2)
box("Metal5", kick_n - 1.15, kick_gate_y - 0.31, kick_n - 0.45, kick_plate_bottom)

# kick resistor, KICK at the top and VSS at the bottom
kick_resistor_x = 133.6
place(pcell("rppd", w="0.5u", l="16u"), kick_resistor_x, 4.6)
box("Metal1", kick_resistor_x + 0.02, BAND - 0.1, kick_resistor_x + 0.48, 4.47)
via(kick_resistor_x + 0.25, 21.0, "Metal1", "Metal5", cuts=2)
box("Metal5", kick_plate_right - 0.1, 20.6, kick_resistor_x + 0.6, 21.4)

# tracks, each from its first drop to its last, and DET and EN on to their pins
spans["DET"] = (spans["DET"][0], CELL_WIDTH)
spans["EN"] = (spans["EN"][0], CELL_WIDTH)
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
