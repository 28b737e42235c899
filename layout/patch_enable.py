# PATCH enable gate layout: the 250-device pull-up stack in one n-well, the latch, keepers, resistors and MIM
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402

# pull-up stack
# Rows of an odd count, so that each row leaves at its bottom where the next row enters at its top.
ROW_COUNTS = (63, 63, 63, 61)
COLUMNS = max(ROW_COUNTS)
STRIP_PITCH = 0.55  # under the 0.84 um of two separate gates, so the gates of a row merge into one plate
ROW_PITCH = 11.2
STRIP = 0.3  # the stack devices' width
STRIP_LENGTH = 10.68  # active of a 0.3/10 um pmosHV, from one contact row to the other
JUMPER = (0.02, 0.28)  # Metal1 over a contact row, from the active's end
STACK_LEFT = 2.6
BOTTOM_ROW = 4.0
TAP = 1.0

# supply straps
STRAP = 2.0
TOP_ROW = BOTTOM_ROW + (len(ROW_COUNTS) - 1) * ROW_PITCH
VDD_STRAP = TOP_ROW + STRIP_LENGTH + 0.52

# resistors, turned so that their terminals face the VDD strap
RESISTOR_WIDTH = 5.26
RESISTOR_TOP = VDD_STRAP - 1.2
GATE_RESISTOR = 41.6
KEEP_RESISTOR = 48.0

# latch, keepers and S_EN, in a second n-well under the VDD strap
LATCH_PMOS = 56.0
KEEP_PMOS = 58.0
ZAP_KEEPER = 60.5
SWITCH = 62.8
SWITCH_FINGER = 10.0

# routing channel below them, one Metal3 track a net
EN_TRACK = 36.8
ENB_TRACK = 36.0
KEEP_TRACK = 35.2
DET_TRACK = 34.4
EN_RISER = 55.3

# MIM, with the latch NMOS and the negative clamp below it
MIM_LEFT = 56.0
MIM_BOTTOM = 8.6
MIM_SIDE = 25.8
LATCH_NMOS = (57.0, 4.5)
NEGATIVE_CLAMP = (66.0, 3.5)
EN_BUS = (2.7, 3.3)

WIDTH = MIM_LEFT + MIM_SIDE + 0.6

GDS = os.environ.get("ENABLE_GDS", "build/gds/patch_enable.gds")

drawing = Drawing("patch_enable")
layout, top = drawing.layout, drawing.top
box, place, pcell, pin = drawing.box, drawing.place, drawing.pcell, drawing.pin


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)

    # The stack's own pads on the metals between are below the minimum area.
    if bottom in METALS:
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
            box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def vertical(metal, x, y1, y2, width=0.4):
    box(metal, x - width / 2, y1, x + width / 2, y2)


def horizontal(metal, y, x1, x2, width=0.4):
    box(metal, x1, y - width / 2, x2, y + width / 2)


def upright(cell, x, y, source_on_top):
    # A 0.3 um device turned upright, its active from y to y + STRIP_LENGTH, and mirrored so that
    # its source is at the top or at the bottom.
    if source_on_top:
        place(cell, x, y + STRIP_LENGTH, pya.DTrans.R270)
    else:
        place(cell, x, y, pya.DTrans.M45)


def side_gate(x, y):
    # gate contact right of an upright device, up to Metal2
    box("GatPoly", x + 0.3, y - 0.5, x + 1.1, y + 0.5)
    via("GatPoly", "Metal2", x + 0.8, y, rows=2)
    return x + 0.8


long_pmos = pcell("pmosHV", w="0.3u", l="10u", ng="1")


# stack rows
# Row 0 is the top row and starts at the right, next to VDD. Its even devices have their source
# at the top, and the odd ones, mirrored, at the bottom. A jumper joins each drain to the next source.
def column_x(column):
    return STACK_LEFT + column * STRIP_PITCH


def row_y(row):
    return TOP_ROW - row * ROW_PITCH


stack_right = column_x(COLUMNS - 1)
gate_bus = stack_right + 0.9
for row, count in enumerate(ROW_COUNTS):
    y = row_y(row)
    columns = [COLUMNS - 1 - i if row % 2 == 0 else i for i in range(count)]
    for i, column in enumerate(columns):
        upright(long_pmos, column_x(column), y, source_on_top=(i % 2 == 0))
        if i + 1 < count:
            left = column_x(min(column, columns[i + 1]))
            right = column_x(max(column, columns[i + 1])) + STRIP
            if i % 2 == 0:
                box("Metal1", left, y + JUMPER[0], right, y + JUMPER[1])
            else:
                box("Metal1", left, y + STRIP_LENGTH - JUMPER[1], right, y + STRIP_LENGTH - JUMPER[0])

    # gate plate of the row, and its contacts at the right end
    box("GatPoly", column_x(0) - 0.18, y + 0.34, stack_right + 1.2, y + STRIP_LENGTH - 0.34)
    via("GatPoly", "Metal2", gate_bus, y + STRIP_LENGTH / 2, rows=8)

    # link to the next row, in the same column
    if row + 1 < len(ROW_COUNTS):
        x = column_x(columns[-1])
        box("Metal1", x, row_y(row + 1) + STRIP_LENGTH - JUMPER[1], x + STRIP, y + JUMPER[1])

# stack ends
# VDD enters the first device's source at the top right. EN leaves the last device at the bottom.
box("Metal1", stack_right, TOP_ROW + STRIP_LENGTH - JUMPER[1], stack_right + STRIP, VDD_STRAP + 0.5)
stack_end = column_x(ROW_COUNTS[-1] - 1)
box("Metal1", stack_end, EN_BUS[0] + 0.1, stack_end + STRIP, BOTTOM_ROW + JUMPER[1])

# stack well, with taps along both sides and under the VDD strap
# Every p+ strip then lies within 20 um of a tap (LU.a).
well_left = STACK_LEFT - 2.3
well_right = gate_bus + 2.3
well_top = VDD_STRAP + 0.5 + TAP + 0.24
box("NWell", well_left, BOTTOM_ROW - 0.62, well_right, well_top)
box("pSD", STACK_LEFT - 0.4, BOTTOM_ROW - 0.18, stack_right + 0.7, TOP_ROW + STRIP_LENGTH + 0.18)
box("ThickGateOx", STACK_LEFT - 0.62, BOTTOM_ROW - 0.62, gate_bus + 0.6, TOP_ROW + STRIP_LENGTH + 0.62)
side_tap = pcell("ntap1", w=f"{TAP:g}u", l=f"{VDD_STRAP - BOTTOM_ROW:.2f}u")
for x in (STACK_LEFT - 2.0, gate_bus + 1.0):
    place(side_tap, x, BOTTOM_ROW)
    box("Metal1", x + 0.08, VDD_STRAP - 0.5, x + TAP - 0.08, VDD_STRAP + 0.5)
    box("nBuLay", x - 0.24, VDD_STRAP - 0.5, x + TAP + 0.24, VDD_STRAP + 0.5 + TAP)
place(pcell("ntap1", w=f"{well_right - well_left - 0.6:.2f}u", l=f"{TAP:g}u"), well_left + 0.3, VDD_STRAP + 0.5)

# gate and keeper resistors
# Turned by 180 degrees, each has both terminals just below the VDD strap.
resistor = pcell("rhigh", w="0.5u", l="41.5u", b="7")
for x in (GATE_RESISTOR, KEEP_RESISTOR):
    place(resistor, x + RESISTOR_WIDTH, RESISTOR_TOP, pya.DTrans.R180)
terminal = (RESISTOR_TOP + 0.19, RESISTOR_TOP + 0.41)
terminal_y = sum(terminal) / 2

# stack gate bus to the gate resistor
vertical("Metal2", gate_bus, row_y(len(ROW_COUNTS) - 1) + 2.0, terminal_y + 0.2)
gate_end = GATE_RESISTOR + 0.25
horizontal("Metal2", terminal_y, gate_bus - 0.2, gate_end + 0.2)
via("Metal1", "Metal2", gate_end, terminal_y)

# EN trunk between the resistors, from the stack's end up to both resistors' EN ends
box("Metal1", GATE_RESISTOR + RESISTOR_WIDTH - 0.48, terminal[0], KEEP_RESISTOR + 0.48, terminal[1])
en_trunk = (GATE_RESISTOR + RESISTOR_WIDTH + KEEP_RESISTOR) / 2
via("Metal1", "Metal2", en_trunk, terminal_y)
vertical("Metal2", en_trunk, EN_BUS[0], terminal_y + 0.2)
horizontal("Metal1", sum(EN_BUS) / 2, stack_end, en_trunk + 0.2)
via("Metal1", "Metal2", en_trunk, sum(EN_BUS) / 2)

# EN bus along the bottom, on Metal3
horizontal("Metal3", sum(EN_BUS) / 2, en_trunk - 0.2, WIDTH, width=EN_BUS[1] - EN_BUS[0])
via("Metal2", "Metal3", en_trunk, sum(EN_BUS) / 2)
pin("Metal3", "EN", WIDTH - 1.5, EN_BUS[0], WIDTH, EN_BUS[1])

# keeper resistor's KEEP end, down to its track
keep_end = KEEP_RESISTOR + RESISTOR_WIDTH - 0.25
via("Metal1", "Metal2", keep_end, terminal_y)
vertical("Metal2", keep_end, KEEP_TRACK, terminal_y + 0.2)
via("Metal2", "Metal3", keep_end, KEEP_TRACK)

# latch inverter PMOS and latch keeper, sources on the VDD strap
for x in (LATCH_PMOS, KEEP_PMOS):
    upright(long_pmos, x, TOP_ROW, source_on_top=True)
    box("Metal1", x, TOP_ROW + STRIP_LENGTH - JUMPER[1], x + STRIP, VDD_STRAP + 0.5)
    box("Metal1", x, TOP_ROW - 0.3, x + STRIP, TOP_ROW + JUMPER[1])
    via("Metal1", "Metal2", x + STRIP / 2, TOP_ROW + 0.15)
latch_gate = side_gate(LATCH_PMOS, TOP_ROW + STRIP_LENGTH / 2)
keep_gate = side_gate(KEEP_PMOS, TOP_ROW + STRIP_LENGTH / 2)

# zap keeper, gate on DET below it and drain on EN
zap_bottom = VDD_STRAP - 2.0
place(pcell("pmosHV", w="1u", l="0.45u", ng="1"), ZAP_KEEPER, zap_bottom)
box("Metal1", ZAP_KEEPER + 0.07, zap_bottom, ZAP_KEEPER + 0.23, VDD_STRAP + 0.5)
box("GatPoly", ZAP_KEEPER - 0.6, zap_bottom - 0.75, ZAP_KEEPER + 0.79, zap_bottom - 0.18)
zap_gate = ZAP_KEEPER - 0.3
via("GatPoly", "Metal2", zap_gate, zap_bottom - 0.6, columns=2)
zap_drain = ZAP_KEEPER + 0.98
via("Metal1", "Metal2", zap_drain, zap_bottom + 0.5)

# S_EN, sources on the VDD strap, gate bar below
switch_bottom = TOP_ROW + STRIP_LENGTH - SWITCH_FINGER
place(pcell("pmosHV", w="20u", l="0.45u", ng="2"), SWITCH, switch_bottom)
for strip in (0.15, 1.81):
    box("Metal1", SWITCH + strip - 0.08, switch_bottom, SWITCH + strip + 0.08, VDD_STRAP + 0.5)
box("GatPoly", SWITCH - 0.6, switch_bottom - 0.70, SWITCH + 1.62, switch_bottom - 0.18)
switch_gate = SWITCH - 0.35
via("GatPoly", "Metal2", switch_gate, switch_bottom - 0.44, columns=2)
switch_drain = SWITCH + 0.98
via("Metal1", "Metal2", switch_drain, switch_bottom + 0.5)

# second well, with its tap under the VDD strap
right_well = (EN_RISER - 0.2, SWITCH + 2.6)
box("NWell", right_well[0], TOP_ROW - 0.7, right_well[1], well_top)
box("ThickGateOx", right_well[0], TOP_ROW - 0.7, right_well[1], TOP_ROW + STRIP_LENGTH + 0.62)
place(pcell("ntap1", w=f"{right_well[1] - right_well[0] - 0.6:.2f}u", l=f"{TAP:g}u"), right_well[0] + 0.3,
      VDD_STRAP + 0.5)

# latch NMOS, source on the VSS strap
x, y = LATCH_NMOS
place(pcell("nmosHV", w="0.3u", l="2u", ng="1"), x, y)
box("Metal1", x + 0.07, STRAP - 0.2, x + 0.23, y + 0.3)
box("GatPoly", x + 0.9, y + 0.48, x + 1.8, y + 1.2)
latch_nmos_gate = x + 1.34
via("GatPoly", "Metal2", latch_nmos_gate, y + 0.95, columns=2)
latch_nmos_drain = x + 2.53
box("Metal1", x + 2.38, y - 0.3, x + 2.68, y + 0.3)
via("Metal1", "Metal2", latch_nmos_drain, y + 0.15)

# negative clamp, gate and body on VSS, source on EN, drain on VDD
x, y = NEGATIVE_CLAMP
place(pcell("nmosHV", w="2u", l="0.45u", ng="1"), x, y)
box("GatPoly", x + 0.34, y - 0.9, x + 0.79, y - 0.18)
via("GatPoly", "Metal1", x + 0.565, y - 0.6)
box("Metal1", x + 0.435, 0, x + 0.695, y - 0.6)
clamp_source = x + 0.15
via("Metal1", "Metal2", clamp_source, y + 1.0)
clamp_drain = x + 0.98
via("Metal1", "Metal2", clamp_drain, y + 1.0)
vertical("Metal2", clamp_drain, y + 0.8, VDD_STRAP + 1.0, width=0.3)

# EN riser from the bottom bus to its track, and the bottom bus's taps
vertical("Metal2", EN_RISER, sum(EN_BUS) / 2, EN_TRACK + 0.2)
for x in (EN_RISER, latch_nmos_gate, clamp_source):
    via("Metal2", "Metal3", x, sum(EN_BUS) / 2)
for x, y in ((latch_nmos_gate, LATCH_NMOS[1] + 0.95), (clamp_source, NEGATIVE_CLAMP[1] + 1.0)):
    vertical("Metal2", x, sum(EN_BUS) / 2, y, width=0.3)

# Metal2 risers to the tracks
risers = {
    EN_TRACK: [EN_RISER, latch_gate, zap_drain, switch_gate],
    ENB_TRACK: [LATCH_PMOS + STRIP / 2, keep_gate, latch_nmos_drain],
    KEEP_TRACK: [keep_end, KEEP_PMOS + STRIP / 2],
    DET_TRACK: [zap_gate, switch_drain],
}
starts = {
    latch_gate: TOP_ROW + STRIP_LENGTH / 2, keep_gate: TOP_ROW + STRIP_LENGTH / 2,
    LATCH_PMOS + STRIP / 2: TOP_ROW + 0.15, KEEP_PMOS + STRIP / 2: TOP_ROW + 0.15,
    zap_drain: zap_bottom + 0.5, zap_gate: zap_bottom - 0.6,
    switch_gate: switch_bottom - 0.44, switch_drain: switch_bottom + 0.5,
    latch_nmos_drain: LATCH_NMOS[1] + 0.15,
}
for track, xs in risers.items():
    for x in xs:
        if x in starts:
            vertical("Metal2", x, track, starts[x], width=0.3)
        via("Metal2", "Metal3", x, track)
    horizontal("Metal3", track, min(xs) - 0.2, max(xs) + 0.2)

# DET out to the right edge
horizontal("Metal3", DET_TRACK, zap_gate, WIDTH)
pin("Metal3", "DET", WIDTH - 1.5, DET_TRACK - 0.2, WIDTH, DET_TRACK + 0.2)

# MIM, its top plate on VDD and its bottom plate on the EN bus
place(pcell("cmim", w=f"{MIM_SIDE:g}u", l=f"{MIM_SIDE:g}u"), MIM_LEFT, MIM_BOTTOM)
tab = WIDTH - 3.0
box("Metal5", tab - 1.0, EN_BUS[0] - 0.2, tab + 1.0, MIM_BOTTOM)
via("Metal3", "Metal5", tab, sum(EN_BUS) / 2, columns=2, rows=2)
box("TopMetal1", tab - 2.0, MIM_BOTTOM + MIM_SIDE - 1.0, tab + 2.0, VDD_STRAP + STRAP)
place(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=4, vn_rows=4, vt1_columns=2,
            vt1_rows=2), tab, VDD_STRAP + STRAP / 2)

# supply straps along the bottom and top edges, on Metal1 and Metal2
place(pcell("ptap1", w=f"{WIDTH:.2f}u", l=f"{TAP:g}u"), 0, (STRAP - TAP) / 2)
for low in (0, VDD_STRAP):
    box("Metal1", 0, low, WIDTH, low + STRAP)
    via("Metal1", "Metal2", WIDTH / 2, low + STRAP / 2, columns=int(WIDTH / 0.48) - 1, rows=3)
pin("Metal2", "VSS", 0, 0, WIDTH, STRAP)
pin("Metal2", "VDD", 0, VDD_STRAP, WIDTH, VDD_STRAP + STRAP)

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
box_um = top.dbbox()
print(f"wrote {GDS}: {box_um.width():.2f} um by {box_um.height():.2f} um")
