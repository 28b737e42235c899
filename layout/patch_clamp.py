# PATCH clamp layout: the four drawn cells in one row between a VSS bus and a VDD bus
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PIN_DATATYPE, TEXT_DATATYPE, Drawing, fail, via_rows  # noqa: E402
from extract_shunt import read_kit  # noqa: E402

GDS_FOLDER = os.environ.get("CLAMP_GDS_FOLDER", "build/gds")
GDS = os.path.join(GDS_FOLDER, "patch_clamp.gds")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech")

# row, left to right
# The shunt is mirrored so that its GATE stub faces the driver, and the enable gate and the
# detector so that their DET and EN pins face the driver.
ROW = [("patch_shunt", True), ("patch_driver", False), ("patch_enable", True), ("patch_detector", True)]
CHANNEL = 6.0

# supply buses on TopMetal2, overlapping the cells' own supply bands
BUS = 12.0
BUS_OVERLAP = 2.0
STRAP_BAR = 20.0
STRAP_GAP = 2.5
GRID = 0.005

# enable gate supply
# Its supply bands are Metal2, so via farms from Metal2 to TopMetal2 join them to the buses.
FARM_HEIGHT = 12.0
FARM_GAP = 2.0

# shunt current at the peak of the 2 kV zap, for the far-end drop
ZAP_PEAK = 1.2

# signal wires
WIRE = 1.0
DET_TRACK_GAP = 2.0


drawing = Drawing("patch_clamp")
layout, top = drawing.layout, drawing.top
layer, box, place, pin, pcell = drawing.layer, drawing.box, drawing.place, drawing.pin, drawing.pcell


def read_cell(name):
    path = os.path.join(GDS_FOLDER, name + ".gds")
    if not os.path.isfile(path):
        fail(f"{path} is missing; draw the cell first")
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
    layout.read(path, options)
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} has no cell {name}")
    return cell


def pins(cell, transformation):
    """Each labelled pin of a cell as a box in the clamp's coordinates, by name."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_DATATYPE:
            continue
        shapes = cell.shapes(layout.layer(info.layer, PIN_DATATYPE))
        for text in cell.shapes(index).each():
            if not text.is_text():
                continue
            point = text.text.trans.disp.to_dtype(layout.dbu)
            boxes = [shape.dbbox() for shape in shapes.each() if shape.dbbox().contains(point)]
            if len(boxes) > 1:
                fail(f"{cell.name} label {text.text.string} is on {len(boxes)} pin shapes")
            if boxes:
                found[text.text.string] = transformation * boxes[0]
    return found


# cells in a row, bottoms aligned
placed = {}
x = 0.0
for name, mirrored in ROW:
    cell = read_cell(name)
    extent = cell.dbbox()
    if mirrored:
        transformation = pya.DCplxTrans(1, 0, False, x + extent.right, -extent.bottom) * pya.DCplxTrans(pya.DTrans.M90)
    else:
        transformation = pya.DCplxTrans(1, 0, False, x - extent.left, -extent.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(transformation.s_trans())))
    top_metal = pya.Region(cell.begin_shapes_rec(layer("TopMetal2"))).bbox().to_dtype(layout.dbu)
    placed[name] = {"box": transformation * extent, "pins": pins(cell, transformation),
                    "top_metal": transformation * top_metal}
    x += extent.width() + CHANNEL
row_right = x - CHANNEL
row_top = max(cell["box"].top for cell in placed.values())

# supply buses
kit = read_kit(os.path.join(KIT, "parasitics", "itf", "sg13g2_typ.itf"),
               os.path.join(KIT, "ngspice", "models", "resistors_mod.lib"))
vss_bus = (-BUS, BUS_OVERLAP)
vdd_bus = (row_top - BUS_OVERLAP, row_top + BUS)
box("TopMetal2", 0, vss_bus[0], row_right, vss_bus[1])
box("TopMetal2", 0, vdd_bus[0], row_right, vdd_bus[1])

# supply pins over the shunt
# The shunt alone carries the zap, so a supply joined further along a bus adds that bus's
# resistance to the clamp level.
shunt_box = placed["patch_shunt"]["box"]
pin("TopMetal2", "VSS", shunt_box.left, vss_bus[0], shunt_box.right, vss_bus[0] + BUS / 2)
pin("TopMetal2", "VDD", shunt_box.left, vdd_bus[1] - BUS / 2, shunt_box.right, vdd_bus[1])

# straps from the shorter cells' VDD bands up to the bus
# TopMetal2 wider than 30 um needs slits, so each strap is a row of bars, and its resistance runs
# from the top of the band to the bus.
def strap(left, right, bottom, top_edge, length):
    bars = math.ceil((right - left + STRAP_GAP) / (STRAP_BAR + STRAP_GAP))
    bar = math.floor((right - left - (bars - 1) * STRAP_GAP) / bars / GRID) * GRID
    for index in range(bars):
        x = left + index * (bar + STRAP_GAP)
        box("TopMetal2", x, bottom, right if index == bars - 1 else x + bar, top_edge)
    return length / (bars * bar) * kit.sheet["TopMetal2"]


straps = {}
for name in ("patch_shunt", "patch_detector"):
    band = placed[name]["pins"]["VDD"]
    metal = placed[name]["top_metal"]
    straps[name] = strap(metal.left, metal.right, band.bottom, vdd_bus[0] + BUS_OVERLAP, vdd_bus[0] - band.top)
straps["patch_driver"] = 0.0


# enable gate via farms, above its VDD band and under the VSS bus
def farm(left, right, bottom, top_edge):
    width, height = right - left, top_edge - bottom
    lower = (via_rows(width, 0.19, 0.29, 0.1), via_rows(height, 0.19, 0.29, 0.1))
    top1 = (via_rows(width, 0.42, 0.42, 0.5), via_rows(height, 0.42, 0.42, 0.5))
    top2 = (via_rows(width, 0.9, 1.06, 0.6), via_rows(height, 0.9, 1.06, 0.6))
    stack = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal2", vn_columns=lower[0], vn_rows=lower[1],
                  vt1_columns=top1[0], vt1_rows=top1[1], vt2_columns=top2[0], vt2_rows=top2[1])
    place(stack, (left + right) / 2, (bottom + top_edge) / 2)

    # Via2, Via3 and Via4 share one array, so each level has its cut count.
    cuts = {"Via2": lower, "Via3": lower, "Via4": lower, "TopVia1": top1, "TopVia2": top2}
    return sum(kit.via[name] / (columns * rows) for name, (columns, rows) in cuts.items())


enable = placed["patch_enable"]
enable_box = enable["box"]
vdd_band = enable["pins"]["VDD"]
vss_band = enable["pins"]["VSS"]
vdd_farm = (vdd_band.top + FARM_GAP, vdd_band.top + FARM_GAP + FARM_HEIGHT)
vss_farm = (vss_bus[0] + 0.5, vss_bus[0] + 0.5 + BUS - 1.0)
box("Metal2", vdd_band.left, vdd_band.bottom, vdd_band.right, vdd_farm[1])
box("Metal2", vss_band.left, vss_farm[0], vss_band.right, vss_band.top)
vdd_farm_ohm = farm(vdd_band.left, vdd_band.right, *vdd_farm)
vss_farm_ohm = farm(vss_band.left, vss_band.right, *vss_farm)
straps["patch_enable"] = vdd_farm_ohm + strap(vdd_band.left, vdd_band.right, vdd_farm[0], vdd_bus[0] + BUS_OVERLAP,
                                              vdd_bus[0] - vdd_farm[1])

# GATE, from the shunt's stub up the channel to the driver's pin
stub = placed["patch_shunt"]["pins"]["GATE"]
gate = placed["patch_driver"]["pins"]["GATE"]
column = stub.right - WIRE / 2
pad = pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
place(pad, column, stub.center().y)
box("Metal2", stub.right - 2 * WIRE, stub.bottom, stub.right, stub.top)
box("Metal5", column - WIRE / 2, stub.center().y, column + WIRE / 2, gate.top)
box("Metal5", column - WIRE / 2, gate.bottom, gate.right, gate.top)

# EN and DET, in the channel between the driver and the enable gate
driver_pins = placed["patch_driver"]["pins"]
enable_pins = enable["pins"]
channel = (placed["patch_driver"]["box"].right, enable_box.left)
via = pcell("via_stack", b_layer="Metal3", t_layer="Metal4", vn_columns=1, vn_rows=1)
columns = {"EN": channel[0] + CHANNEL / 3, "DET": channel[0] + 2 * CHANNEL / 3}
det_track = vdd_farm[1] + DET_TRACK_GAP
for net, column in columns.items():
    ends = []
    for pins_of in (driver_pins, enable_pins):
        end = pins_of[net]
        y = end.center().y
        box("Metal3", min(end.left, column), end.bottom, max(end.right, column), end.top)
        place(via, column, y)
        ends.append(y)
    if net == "DET":
        ends.append(det_track + WIRE / 2)
    box("Metal4", column - WIRE / 4, min(ends), column + WIRE / 4, max(ends))

# DET over the enable gate to the detector
detector_det = placed["patch_detector"]["pins"]["DET"]
detector_column = enable_box.right + CHANNEL / 2
box("Metal4", columns["DET"] - WIRE / 4, det_track, detector_column + WIRE / 2, det_track + WIRE)
box("Metal4", detector_column - WIRE / 2, detector_det.bottom, detector_column + WIRE / 2, det_track + WIRE)
box("Metal2", detector_column - WIRE / 2, detector_det.bottom, detector_det.right, detector_det.top)
det_via = pcell("via_stack", b_layer="Metal2", t_layer="Metal4", vn_columns=2, vn_rows=2)
place(det_via, detector_column, detector_det.center().y)

# EN pin on its channel column, below the tracks
en_column = columns["EN"]
en_low = enable_pins["EN"]
pin("Metal4", "EN", en_column - WIRE / 4, en_low.top + 1.0, en_column + WIRE / 4, en_low.top + 5.0)

os.makedirs(GDS_FOLDER, exist_ok=True)
layout.write(GDS)
extent = top.dbbox()
print(f"wrote {GDS}: {extent.width():.2f} um by {extent.height():.2f} um")

# strap resistance at 27 C
for name, ohm in straps.items():
    print(f"VDD strap of {name}: {ohm * 1e3:.1f} mOhm")
print(f"VSS via farm of patch_enable: {vss_farm_ohm * 1e3:.1f} mOhm")

# far-end join at 27 C
# A supply joined at the bus's far end, rather than at its pin, sends the zap along the bus from
# there to the pin's edge, and each bus adds its drop to the clamp level.
far_end = row_right - shunt_box.right
far_end_ohm = 0.0
for name, (bottom, top_edge) in (("VDD", vdd_bus), ("VSS", vss_bus)):
    ohm = far_end / (top_edge - bottom) * kit.sheet["TopMetal2"]
    far_end_ohm += ohm
    squares = far_end / (top_edge - bottom)
    print(f"{name} bus from its far end to the pin: {far_end:.2f} um of {top_edge - bottom:.1f} um TopMetal2, "
          f"{squares:.1f} squares, {ohm * 1e3:.0f} mOhm, {ohm * ZAP_PEAK:.2f} V at {ZAP_PEAK:g} A")
print(f"both buses joined at their far ends: {far_end_ohm * 1e3:.0f} mOhm, "
      f"{far_end_ohm * ZAP_PEAK:.2f} V at {ZAP_PEAK:g} A")
