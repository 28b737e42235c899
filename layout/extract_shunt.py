"""Extraction of the drawn shunt: named fingers, strap and spine resistance, and Magic's capacitance."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

# schematic sizes of one finger
FINGERS = 40
FINGER_WIDTH_UM = 62.5
GATE_LENGTH_UM = 0.45
GATES = 2

CELL = "patch_shunt"
PORTS = ["GATE", "VDD", "VSS"]
STRAP_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]
SPINE_METALS = STRAP_METALS + ["TopMetal1", "TopMetal2"]
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "TopVia1": (125, 0), "TopVia2": (133, 0), "TopMetal2.text": (134, 25),
}

# The spine is what remains of a metal after an opening of this radius, which removes the strips.
SPINE_OPENING_UM = 1.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ExtractionError(Exception):
    """An input is missing or garbled, or the layout is not the shunt this script knows."""


@dataclass
class Kit:
    sheet: dict        # Ohm per square, by layer
    via: dict          # Ohm per cut, by layer
    tc1: float         # per kelvin, for every wire


@dataclass
class Strip:
    widths: dict       # um, by strap metal
    length: float      # um along the finger's active
    run_out: float     # um from the active's edge to the spine
    contacts: int
    vias: int          # Via1 cuts


@dataclass
class Spine:
    taps: list         # x of each finger's tap, um
    heights: dict      # um across the spine, by metal, for each segment between taps
    vias1: list        # TopVia1 cuts in each tap's window
    vias2: list        # TopVia2 cuts
    pin: float         # x of the pin on TopMetal2, um


@dataclass
class Shunt:
    drain: list        # one Strip a finger
    source: list       # two Strips a finger
    spines: dict       # Spine by pin name
    area_um2: float


def number(text):
    """A SPICE number such as 10.625p or 31.25u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.I)
    if not match:
        raise ExtractionError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# kit

def read_kit(itf_path, models_path):
    """Sheet and via resistance from the kit's interconnect technology file, tc1 from its Rparasitic."""
    itf_path, models_path = Path(itf_path), Path(models_path)
    for path in (itf_path, models_path):
        if not path.is_file():
            raise ExtractionError(f"{path}: no such kit file")

    sheet, via = {}, {}
    for line in itf_path.read_text().splitlines():
        conductor = re.match(r"\s*CONDUCTOR\s+(\w+)\s*\{([^}]*)\}", line)
        cut = re.match(r"\s*VIA\s+(\w+)\s*\{([^}]*)\}", line)
        if conductor:
            value = re.search(r"RPSQ\s*=\s*([\d.eE+-]+)", conductor.group(2))
            if value:
                sheet[conductor.group(1)] = float(value.group(1))
        elif cut:
            value = re.search(r"RPV\s*=\s*([\d.eE+-]+)", cut.group(2))
            if value:
                via[cut.group(1)] = float(value.group(1))

    needed_via = ["ContIntActiv", "Via1", "TopVia1", "TopVia2"]
    missing = [name for name in SPINE_METALS if name not in sheet] + [name for name in needed_via if name not in via]
    if missing:
        raise ExtractionError(f"{itf_path}: no resistance for {', '.join(missing)}")
    if any(not value > 0 for value in list(sheet.values()) + list(via.values())):
        raise ExtractionError(f"{itf_path}: a resistance is not positive")

    block = re.search(r"\.subckt\s+Rparasitic\b(.*?)\.ends", models_path.read_text(), re.S | re.I)
    tc1 = re.search(r"\bTC1\s*=\s*([\d.eE+-]+)", block.group(1), re.I) if block else None
    if not tc1:
        raise ExtractionError(f"{models_path}: no Rparasitic with a TC1")
    return Kit(sheet=sheet, via=via, tc1=float(tc1.group(1)))


# resistance

def strap_ohm(strip, kit):
    """Drop of one strip for its current spread evenly along it, over that current.

    Every contact and Via1 cut of the strip carries its share in parallel. Metal2 to Metal5 are one
    conductor, tied by their own via columns, and Metal1 is left out. Evenly spread current sees a
    third of the strip's end-to-end resistance, and the run-out to the spine all of its own.
    """
    if strip.contacts < 1 or strip.vias < 1:
        raise ExtractionError(f"a strip has {strip.contacts} contacts and {strip.vias} Via1 cuts")
    conductance = sum(strip.widths[metal] / kit.sheet[metal] for metal in STRAP_METALS)
    if not conductance > 0 or not strip.length > 0 or strip.run_out < 0:
        raise ExtractionError("a strip has no metal, no length or a negative run-out")
    return (kit.via["ContIntActiv"] / strip.contacts + kit.via["Via1"] / strip.vias
            + strip.length / 3 / conductance + strip.run_out / conductance)


def spine_resistors(spine, kit, prefix):
    """Resistors of one spine as (name, node, node, ohm), with a lower, a TopMetal1 and a TopMetal2 node a tap.

    Metal2 to Metal5 share the lower node, since every strip ties them where it lands. TopVia1 and
    TopVia2 cuts in a tap's window join the levels there. The pin node PIN splits the TopMetal2
    segment that it sits in, or takes the tap that it sits on.
    """
    taps = spine.taps
    if len(taps) < 2:
        raise ExtractionError("a spine needs at least two taps")
    if any(second <= first for first, second in zip(taps, taps[1:])):
        raise ExtractionError(f"the taps of {prefix} are not in order")
    if not taps[0] <= spine.pin <= taps[-1]:
        raise ExtractionError(f"the pin of {prefix} at {spine.pin:g} um lies outside its taps")
    for name in SPINE_METALS:
        if len(spine.heights.get(name, [])) != len(taps) - 1:
            raise ExtractionError(f"{prefix} has no {name} height for each segment")
    if len(spine.vias1) != len(taps) or len(spine.vias2) != len(taps):
        raise ExtractionError(f"{prefix} has no via count for each tap")

    def lower(tap):
        return f"{prefix}_lower{tap}"

    def top1(tap):
        return f"{prefix}_top1_{tap}"

    def top2(tap):
        return f"{prefix}_top2_{tap}"

    resistors = []
    for index in range(len(taps)):
        tap = index + 1
        if spine.vias1[index] < 1 or spine.vias2[index] < 1:
            raise ExtractionError(f"tap {tap} of {prefix} has no TopVia1 or no TopVia2")
        resistors.append((f"R{prefix}_via1_{tap}", lower(tap), top1(tap), kit.via["TopVia1"] / spine.vias1[index]))
        resistors.append((f"R{prefix}_via2_{tap}", top1(tap), top2(tap), kit.via["TopVia2"] / spine.vias2[index]))

    def conductance(names, index):
        value = sum(spine.heights[name][index] / kit.sheet[name] for name in names)
        if not value > 0:
            raise ExtractionError(f"segment {index + 1} of {prefix} has no {' or '.join(names)}")
        return value

    for index in range(len(taps) - 1):
        tap = index + 1
        left, right = taps[index], taps[index + 1]
        resistors.append((f"R{prefix}_lower{tap}", lower(tap), lower(tap + 1),
                          (right - left) / conductance(STRAP_METALS, index)))
        resistors.append((f"R{prefix}_top1_{tap}", top1(tap), top1(tap + 1),
                          (right - left) / conductance(["TopMetal1"], index)))
        top = conductance(["TopMetal2"], index)
        if left < spine.pin < right:
            resistors.append((f"R{prefix}_pin{tap}", top2(tap), "PIN", (spine.pin - left) / top))
            resistors.append((f"R{prefix}_pin{tap + 1}", "PIN", top2(tap + 1), (right - spine.pin) / top))
        else:
            resistors.append((f"R{prefix}_top2_{tap}", top2(tap), top2(tap + 1), (right - left) / top))

    if spine.pin in taps:
        pinned = top2(taps.index(spine.pin) + 1)
        resistors = [(name, "PIN" if first == pinned else first, "PIN" if second == pinned else second, ohm)
                     for name, first, second, ohm in resistors]
    return resistors


def side_resistors(straps, spine, kit, prefix):
    """Each finger's strap from its node Fk to its tap, and the spine behind them."""
    if len(straps) != len(spine.taps):
        raise ExtractionError(f"{len(straps)} straps on {len(spine.taps)} taps")
    resistors = [(f"R{prefix}_strap{finger}", f"F{finger}", f"{prefix}_lower{finger}", ohm)
                 for finger, ohm in enumerate(straps, start=1)]
    return resistors + spine_resistors(spine, kit, prefix)


def bus_drops(resistors, fingers):
    """Drop from PIN to each finger node F1 to FN when every finger draws 1/N A."""
    nodes = sorted({node for _, first, second, _ in resistors for node in (first, second)} - {"PIN"})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for name, first, second, ohm in resistors:
        if not ohm > 0 or not math.isfinite(ohm):
            raise ExtractionError(f"{name} has {ohm} Ohm")
        for node in (first, second):
            if node != "PIN":
                matrix[index[node], index[node]] += 1 / ohm
        if "PIN" not in (first, second):
            matrix[index[first], index[second]] -= 1 / ohm
            matrix[index[second], index[first]] -= 1 / ohm

    current = numpy.zeros(len(nodes))
    for finger in range(1, fingers + 1):
        if f"F{finger}" not in index:
            raise ExtractionError(f"finger node F{finger} is not on the bus")
        current[index[f"F{finger}"]] = -1 / fingers
    try:
        voltage = numpy.linalg.solve(matrix, current)
    except numpy.linalg.LinAlgError:
        raise ExtractionError("part of the bus reaches no pin") from None
    return [-voltage[index[f"F{finger}"]] for finger in range(1, fingers + 1)]


def bus_ohm(straps, spine, kit):
    """One side's resistance as the whole shunt sees it, the mean finger drop for 1 A in all, and the drops."""
    drops = bus_drops(side_resistors(straps, spine, kit, "BUS"), len(straps))
    return sum(drops) / len(drops), drops


def source_straps(shunt, kit):
    """The two source strips of a finger in parallel."""
    return [1 / sum(1 / strap_ohm(strip, kit) for strip in strips) for strips in shunt.source]


# layout

def read_cell(gds_path, name, error):
    """A GDS file's layout and its cell of that name, or the given error where either is missing."""
    import klayout.db as db

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise error(f"{gds_path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as problem:
        raise error(f"{gds_path}: {problem}") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{gds_path}: no cell {name}")
    return layout, cell


def read_layout(gds_path, fingers=FINGERS, gate_width=FINGER_WIDTH_UM / GATES):
    """The drawn shunt's strips and spines, in um."""
    import klayout.db as db

    layout, cell = read_cell(gds_path, CELL, ExtractionError)

    def um(value):
        return value * layout.dbu

    def dbu(value):
        return int(round(value / layout.dbu))

    def shapes(name, merged=True):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        found = db.Region(cell.begin_shapes_rec(index))
        return found.merged() if merged else found

    def count(cuts, box):
        return sum(1 for cut in cuts.each() if box.contains(cut.bbox().center()))

    # fingers
    actives = sorted((polygon.bbox() for polygon in
                      shapes("Activ").not_interacting(shapes("pSD")).interacting(shapes("GatPoly")).each()),
                     key=lambda box: box.left)
    if len(actives) != fingers:
        raise ExtractionError(f"{gds_path}: {len(actives)} transistor actives where the schematic has {fingers} fingers")
    for finger, box in enumerate(actives, start=1):
        if abs(um(box.height()) - gate_width) > 0.006:
            raise ExtractionError(f"finger {finger} is {um(box.height()):g} um wide, "
                                  f"where the schematic has {gate_width:g} um a gate")
    top = max(box.top for box in actives)
    bottom = min(box.bottom for box in actives)

    # supply pins
    pins = {}
    index = layout.find_layer(*LAYERS["TopMetal2.text"])
    if index is not None:
        texts = cell.begin_shapes_rec(index)
        while not texts.at_end():
            if texts.shape().is_text():
                text = texts.shape().text.transformed(texts.trans())
                pins.setdefault(text.string, []).append(text.position())
            texts.next()
    sides = {}
    for name in ("VDD", "VSS"):
        if len(pins.get(name, [])) != 1:
            raise ExtractionError(f"{gds_path}: {len(pins.get(name, []))} {name} labels on TopMetal2, not one")
        position = pins[name][0]
        if bottom <= position.y <= top:
            raise ExtractionError(f"{gds_path}: the {name} pin lies over the fingers")
        sides[name] = "above" if position.y > top else "below"
    if sides["VDD"] == sides["VSS"]:
        raise ExtractionError(f"{gds_path}: VDD and VSS lie on the same side of the row")

    metals = {name: shapes(name) for name in SPINE_METALS}
    opening = dbu(SPINE_OPENING_UM)
    spines = {name: region.sized(-opening).sized(opening) & region for name, region in metals.items()}
    contacts, vias1 = shapes("Cont", merged=False), shapes("Via1", merged=False)
    topvias1, topvias2 = shapes("TopVia1", merged=False), shapes("TopVia2", merged=False)

    def spine_span(x, side):
        """The near and far edges of the spine on one side, across x."""
        line = db.Region(db.Box(x - 1, bottom - dbu(200), x + 1, top + dbu(200)))
        pieces = [polygon.bbox() for polygon in (spines["Metal2"] & line).each()]
        if side == "above":
            pieces = [piece for piece in pieces if piece.bottom >= top]
            if pieces:
                piece = min(pieces, key=lambda box: box.bottom)
                return piece.bottom, piece.top
        else:
            pieces = [piece for piece in pieces if piece.top <= bottom]
            if pieces:
                piece = max(pieces, key=lambda box: box.top)
                return piece.top, piece.bottom
        raise ExtractionError(f"{gds_path}: no spine {side} the row at x = {um(x):g} um")

    def width_at(region, x, y):
        band = region & db.Region(db.Box(x - dbu(3), y - 1, x + dbu(3), y + 1))
        for polygon in band.each():
            if polygon.bbox().left <= x <= polygon.bbox().right:
                return um(polygon.bbox().width())
        return 0.0

    def strip(box, x, side, what):
        middle = (box.top + box.bottom) // 2
        widths = {metal: width_at(metals[metal], x, middle) for metal in STRAP_METALS}
        if min(widths.values()) <= 0:
            raise ExtractionError(f"{what} lacks {', '.join(metal for metal, width in widths.items() if width <= 0)}")
        near, _ = spine_span(x, side)
        edge = box.top if side == "above" else box.bottom
        if (db.Region(db.Box(x - 1, min(edge, near), x + 1, max(edge, near))) - metals["Metal2"]).count():
            raise ExtractionError(f"{what} does not reach its spine on Metal2")
        half = dbu(max(widths.values()) / 2)
        column = db.Box(x - half, box.bottom, x + half, box.top)
        return Strip(widths=widths, length=um(box.height()), run_out=um(abs(near - edge)),
                     contacts=count(contacts, column), vias=count(vias1, column))

    # strips
    drain, source, taps = [], [], []
    for finger, box in enumerate(actives, start=1):
        columns = sorted({cut.bbox().center().x for cut in (contacts & db.Region(box)).each()})
        if len(columns) != 3:
            raise ExtractionError(f"finger {finger} has {len(columns)} contact columns, not a source, a drain and a source")
        left, middle, right = columns
        drain.append(strip(box, middle, sides["VDD"], f"the drain strip of finger {finger}"))
        source.append([strip(box, left, sides["VSS"], f"the left source strip of finger {finger}"),
                       strip(box, right, sides["VSS"], f"the right source strip of finger {finger}")])
        taps.append(middle)

    # spines
    result = {}
    for name in ("VDD", "VSS"):
        near, far = spine_span(taps[0], sides[name])
        low, high = min(near, far), max(near, far)
        edges = [taps[0] - dbu(1000)] + [(first + second) // 2 for first, second in zip(taps, taps[1:])] + [taps[-1] + dbu(1000)]
        windows = [db.Box(left, low, right - 1, high) for left, right in zip(edges, edges[1:])]
        heights = {metal: [] for metal in SPINE_METALS}
        for first, second in zip(taps, taps[1:]):
            line = db.Region(db.Box((first + second) // 2 - 1, low, (first + second) // 2 + 1, high))
            for metal in SPINE_METALS:
                heights[metal].append(um(sum(polygon.bbox().height() for polygon in (spines[metal] & line).each())))
        result[name] = Spine(taps=[um(tap) for tap in taps], heights=heights,
                             vias1=[count(topvias1, window) for window in windows],
                             vias2=[count(topvias2, window) for window in windows],
                             pin=um(pins[name][0].x))

    box = cell.bbox()
    return Shunt(drain=drain, source=source, spines=result, area_um2=um(box.width()) * um(box.height()))


# Magic's netlist

def read_magic(path):
    """Magic's devices, as parameter dicts, and its capacitors, as (node, node, farad)."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such netlist; run signoff extract first")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    header = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if not header or header[0][1] != CELL or header[0][2:] != PORTS:
        raise ExtractionError(f"{path}: no .subckt {CELL} {' '.join(PORTS)}")

    devices, capacitors = [], []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X":
            if len(fields) < 6 or fields[5] != "sg13_hv_nmos":
                raise ExtractionError(f"{path}: {fields[0]} is not an sg13_hv_nmos")
            parameters = {}
            for pair in fields[6:]:
                key, _, value = pair.partition("=")
                parameters[key.lower()] = number(value)
            nodes = fields[1:5]
            if nodes[1] != "GATE" or nodes[3] != "VSS" or sorted((nodes[0], nodes[2])) != ["VDD", "VSS"]:
                raise ExtractionError(f"{path}: {fields[0]} is on {' '.join(nodes)}, not between VDD and VSS with its gate on GATE")
            for key in ("w", "l", "as", "ad", "ps", "pd"):
                if key not in parameters:
                    raise ExtractionError(f"{path}: {fields[0]} has no {key}")
            parameters["drain"] = nodes[0]
            devices.append(parameters)
        elif kind == "C":
            if len(fields) != 4 or not set(fields[1:3]) <= set(PORTS):
                raise ExtractionError(f"{path}: unreadable capacitor {line!r}")
            capacitors.append((fields[1], fields[2], number(fields[3])))
        elif fields[0].lower() not in (".subckt", ".ends", ".end"):
            raise ExtractionError(f"{path}: unexpected line {line!r}")
    if not devices:
        raise ExtractionError(f"{path}: no transistors")
    return devices, capacitors


def finger_parameters(devices):
    """One finger's sizes from Magic's gates, which it writes one by one and all alike."""
    if len(devices) != FINGERS * GATES:
        raise ExtractionError(f"Magic found {len(devices)} gates where the schematic has {FINGERS * GATES}")

    # Magic names either end the drain; the VDD end is the finger's drain.
    def ends(device):
        vdd, vss = ("ad", "pd"), ("as", "ps")
        if device["drain"] != "VDD":
            vdd, vss = vss, vdd
        return (device["w"], device["l"], device[vdd[0]], device[vdd[1]], device[vss[0]], device[vss[1]])

    sizes = {tuple(round(value, 18) for value in ends(device)) for device in devices}
    if len(sizes) != 1:
        raise ExtractionError(f"Magic's gates differ in size: {sorted(sizes)}")
    width, length, drain_area, drain_perimeter, source_area, source_perimeter = sizes.pop()
    if abs(width * GATES - FINGER_WIDTH_UM * 1e-6) > 1e-9 or abs(length - GATE_LENGTH_UM * 1e-6) > 1e-9:
        raise ExtractionError(f"Magic's gates are {width * 1e6:g} by {length * 1e6:g} um, "
                              f"where the schematic has {FINGER_WIDTH_UM / GATES:g} by {GATE_LENGTH_UM:g} um")
    return {"w": width * GATES, "l": length, "ad": drain_area * GATES, "pd": drain_perimeter * GATES,
            "as": source_area * GATES, "ps": source_perimeter * GATES}


# netlist

def write_netlist(path, shunt, kit, finger, capacitors, source_name):
    drain_straps = [strap_ohm(strip, kit) for strip in shunt.drain]
    sources = source_straps(shunt, kit)
    tc1 = f"tc1={kit.tc1:g}"

    lines = [f"* {CELL}, extracted from {source_name} by layout/extract_shunt.py", "",
             f".subckt {CELL} {' '.join(PORTS)}", "", "* fingers"]
    sizes = (f"w={finger['w'] * 1e6:.6g}u l={finger['l'] * 1e6:.6g}u ng={GATES} ad={finger['ad'] * 1e12:.6g}p "
             f"pd={finger['pd'] * 1e6:.6g}u as={finger['as'] * 1e12:.6g}p ps={finger['ps'] * 1e6:.6g}u pre_layout=0")
    for index in range(1, FINGERS + 1):
        lines.append(f"XF{index} D{index} GATE S{index} VSS sg13_hv_nmos {sizes}")

    for title, pin, straps, device in (("drain", "VDD", drain_straps, "D"), ("source", "VSS", sources, "S")):
        lines += ["", f"* {title} straps and spine"]
        for name, first, second, ohm in side_resistors(straps, shunt.spines[pin], kit, pin):
            nodes = [pin if node == "PIN" else node for node in (first, second)]
            nodes = [device + node[1:] if node.startswith("F") else node for node in nodes]
            lines.append(f"{name} {nodes[0]} {nodes[1]} {ohm:.6g} {tc1}")

    lines += ["", "* Magic's wiring capacitance"]
    for index, (first, second, farad) in enumerate(capacitors):
        lines.append(f"CW{index} {first} {second} {farad * 1e15:.6g}f")
    lines += ["", f".ends {CELL}", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(arguments=None):
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("magic", help="Magic's netlist of the same GDS, from signoff extract")
    parser.add_argument("output")
    parser.add_argument("--itf", default=kit_root / "parasitics" / "itf" / "sg13g2_typ.itf")
    parser.add_argument("--models", default=kit_root / "ngspice" / "models" / "resistors_mod.lib")
    options = parser.parse_args(arguments)

    try:
        kit = read_kit(options.itf, options.models)
        devices, capacitors = read_magic(options.magic)
        finger = finger_parameters(devices)
        shunt = read_layout(options.gds)
        write_netlist(options.output, shunt, kit, finger, capacitors, options.gds)
        drain, drain_drops = bus_ohm([strap_ohm(strip, kit) for strip in shunt.drain], shunt.spines["VDD"], kit)
        source, source_drops = bus_ohm(source_straps(shunt, kit), shunt.spines["VSS"], kit)
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # mirror check: finger k against finger 41 - k
    drops = [first + second for first, second in zip(drain_drops, source_drops)]
    mirror = max(abs(first - second) for first, second in zip(drops, reversed(drops))) / (sum(drops) / len(drops))
    print(f"wrote {options.output}")
    print("bus resistance at 27 C, as the whole shunt sees it:")
    print(f"bus_drain_ohm = {drain:.5f}")
    print(f"bus_source_ohm = {source:.5f}")
    print(f"bus_total_ohm = {drain + source:.5f}")
    print(f"bus_mirror_pct = {mirror * 100:.3g}")
    print(f"area_um2 = {shunt.area_um2:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
