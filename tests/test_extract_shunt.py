import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import klayout.db as db

from layout.extract_shunt import (ExtractionError, Kit, Spine, Strip, bus_ohm, finger_parameters, main, read_kit,
                                  read_layout, read_magic, strap_ohm)

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
ITF = KIT_ROOT / "parasitics" / "itf" / "sg13g2_typ.itf"
RESISTORS = KIT_ROOT / "ngspice" / "models" / "resistors_mod.lib"

# The kit's typical values, as its interconnect technology file gives them
KIT = Kit(sheet={"Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                 "TopMetal1": 0.018, "TopMetal2": 0.011},
          via={"ContIntActiv": 17.0, "Via1": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}, tc1=3.53e-3)

SPINE_METALS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def magic_netlist(gates, width="31.25u"):
    lines = ["* patch_shunt, extracted by Magic", ".subckt patch_shunt GATE VDD VSS"]
    for index in range(gates):
        # Magic writes half of the gates with the drain and source names exchanged.
        if index % 2:
            lines.append(f"X{index} VDD GATE VSS VSS sg13_hv_nmos ad=5.9375p pd=31.63u as=10.625p ps=63.18u "
                         f"w={width} l=0.45u pre_layout=0")
        else:
            lines.append(f"X{index} VSS GATE VDD VSS sg13_hv_nmos ad=10.625p pd=63.18u as=5.9375p ps=31.63u "
                         f"w={width} l=0.45u pre_layout=0")
    lines += [".ends patch_shunt", ".subckt patch_shunt GATE VDD VSS", "Cw0 GATE VDD 8.59499e-14",
              "Cw1 VDD VSS 1.86168e-12", ".ends patch_shunt"]
    return "\n".join(lines) + "\n"


class Strap(unittest.TestCase):

    def test_drawn_drain_strap(self):
        # 92 contacts at 17 Ohm, 152 Via1 cuts at 9 Ohm, four 0.62 um levels of 0.088 Ohm/sq
        # (28.18 S um) over a third of 31.25 um and all of a 0.9 um run-out:
        # 0.18478 + 0.05921 + 0.36962 + 0.03194 = 0.64555 Ohm.
        strip = Strip(widths=dict.fromkeys(["Metal2", "Metal3", "Metal4", "Metal5"], 0.62),
                      length=31.25, run_out=0.9, contacts=92, vias=152)
        self.assertAlmostEqual(strap_ohm(strip, KIT), 0.645552, places=5)

    def test_narrow_level_counts_for_less(self):
        # Metal5 at half width: 3.5 levels, 24.66 S um, so the metal part is 0.42242 + 0.03650.
        widths = dict.fromkeys(["Metal2", "Metal3", "Metal4"], 0.62)
        widths["Metal5"] = 0.31
        strip = Strip(widths=widths, length=31.25, run_out=0.9, contacts=92, vias=152)
        self.assertAlmostEqual(strap_ohm(strip, KIT), 0.18478 + 0.05921 + 0.42242 + 0.03650, places=4)

    def test_strip_without_vias_fails(self):
        strip = Strip(widths=dict.fromkeys(["Metal2", "Metal3", "Metal4", "Metal5"], 0.62),
                      length=31.25, run_out=0.9, contacts=92, vias=0)
        with self.assertRaises(ExtractionError):
            strap_ohm(strip, KIT)


class Bus(unittest.TestCase):

    def test_ladder_fed_from_the_middle_tap(self):
        # With near-ideal vias the six 8 um levels act as one spine of 1535.35 S um, so a 2.4 um
        # segment is 1.5632 mOhm. The middle finger sees its 10 mOhm strap, the outer two also one
        # segment, and each draws a third of 1 A: (0.01 + 2/3 * 0.0015632) / 3 = 3.6807 mOhm.
        spine = Spine(taps=[0.0, 2.4, 4.8], heights={name: [8.0, 8.0] for name in SPINE_METALS},
                      vias1=[10 ** 7] * 3, vias2=[10 ** 7] * 3, pin=2.4)
        ohm, drops = bus_ohm([0.01, 0.01, 0.01], spine, KIT)
        self.assertAlmostEqual(ohm, 3.6807e-3, delta=2e-7)
        self.assertAlmostEqual(drops[0], drops[2], places=12)
        self.assertAlmostEqual(drops[0] - drops[1], 1.5632e-3 / 3, delta=2e-7)

    def test_pin_between_two_taps(self):
        # By symmetry no current crosses the pin. Each finger's half ampere runs through its 0.2 Ohm
        # strap, four TopVia1 (0.55 Ohm), two TopVia2 (0.55 Ohm) and 1.2 um of 8 um TopMetal2
        # (1.65 mOhm): 0.5 * 1.30165 = 0.650825 Ohm.
        spine = Spine(taps=[0.0, 2.4], heights={name: [8.0] for name in SPINE_METALS},
                      vias1=[4, 4], vias2=[2, 2], pin=1.2)
        ohm, drops = bus_ohm([0.2, 0.2], spine, KIT)
        self.assertAlmostEqual(ohm, 0.650825, places=6)

    def test_far_finger_sees_more(self):
        spine = Spine(taps=[0.0, 2.4, 4.8], heights={name: [8.0, 8.0] for name in SPINE_METALS},
                      vias1=[18] * 3, vias2=[4] * 3, pin=0.0)
        _, drops = bus_ohm([0.5, 0.5, 0.5], spine, KIT)
        self.assertLess(drops[0], drops[1])
        self.assertLess(drops[1], drops[2])

    def test_pin_outside_the_taps_fails(self):
        spine = Spine(taps=[0.0, 2.4], heights={name: [8.0] for name in SPINE_METALS},
                      vias1=[4, 4], vias2=[2, 2], pin=3.0)
        with self.assertRaises(ExtractionError):
            bus_ohm([0.2, 0.2], spine, KIT)

    def test_tap_without_top_vias_fails(self):
        spine = Spine(taps=[0.0, 2.4], heights={name: [8.0] for name in SPINE_METALS},
                      vias1=[4, 0], vias2=[2, 2], pin=1.2)
        with self.assertRaises(ExtractionError):
            bus_ohm([0.2, 0.2], spine, KIT)


class KitFiles(unittest.TestCase):

    def test_reads_the_kit(self):
        kit = read_kit(ITF, RESISTORS)
        self.assertEqual(kit.sheet["Metal2"], 0.088)
        self.assertEqual(kit.sheet["TopMetal2"], 0.011)
        self.assertEqual(kit.via["Via1"], 9.0)
        self.assertEqual(kit.via["ContIntActiv"], 17.0)
        self.assertEqual(kit.tc1, 0.00353)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ExtractionError):
                read_kit(Path(folder) / "nokit.itf", RESISTORS)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.itf"
            garbled.write_text("CONDUCTOR Metal2 {THICKNESS=0.49 RPSQ=0.088 }\nVIA Via1 {RPV=nine}\n")
            with self.assertRaises(ExtractionError):
                read_kit(garbled, RESISTORS)
            with self.assertRaises(ExtractionError):
                read_kit(ITF, garbled)


class MagicNetlist(unittest.TestCase):

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "patch_shunt.spice"
            path.write_text(text)
            return read_magic(path)

    def test_finger_from_two_gates(self):
        devices, capacitors = self.read(magic_netlist(80))
        finger = finger_parameters(devices)
        # The VDD end of each gate is the shared drain: 2 x 5.9375p; the VSS ends are the outer sources.
        self.assertAlmostEqual(finger["w"], 62.5e-6, places=12)
        self.assertAlmostEqual(finger["ad"], 11.875e-12, places=18)
        self.assertAlmostEqual(finger["as"], 21.25e-12, places=18)
        self.assertAlmostEqual(finger["pd"], 63.26e-6, places=12)
        self.assertEqual(capacitors[1], ("VDD", "VSS", 1.86168e-12))

    def test_quarter_width_fails_against_the_schematic(self):
        devices, _ = self.read(magic_netlist(80, width="7.81u"))
        with self.assertRaises(ExtractionError):
            finger_parameters(devices)

    def test_missing_gate_fails(self):
        devices, _ = self.read(magic_netlist(79))
        with self.assertRaises(ExtractionError):
            finger_parameters(devices)

    def test_missing_file_fails(self):
        with self.assertRaises(ExtractionError):
            read_magic("build/no_such_folder/patch_shunt.spice")

    def test_garbled_file_fails(self):
        for text in (magic_netlist(80).replace("w=31.25u", "w=wide", 1),
                     magic_netlist(80).replace("Cw0 GATE VDD 8.59499e-14", "Cw0 GATE VDD"),
                     magic_netlist(80).replace(".subckt patch_shunt GATE VDD VSS", ".subckt other A B", 1)):
            with self.assertRaises(ExtractionError):
                self.read(text)


def small_shunt(path, drop_drain_vias=False):
    """Two fingers with 4 um gates, drawn by rectangles the way the shunt's layout script draws them."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("patch_shunt")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    metals = [(10, 0), (30, 0), (50, 0), (67, 0)]
    for finger in range(2):
        x = finger * 2.4
        box((1, 0), x, 0, x + 1.96, 4.0)
        for line in (0.34, 1.17):
            box((5, 0), x + line, -0.18, x + line + 0.45, 4.18)
        for strip, width, top in ((0.15, 0.42, 4.0), (0.98, 0.62, 5.4), (1.81, 0.42, 4.0)):
            bottom = 0.0 if strip == 0.98 else -1.4
            for row in range(10):
                box((6, 0), x + strip - 0.08, 0.07 + 0.34 * row, x + strip + 0.08, 0.23 + 0.34 * row)
            if not (drop_drain_vias and strip == 0.98):
                for row in range(8):
                    box((19, 0), x + strip - 0.095, 0.1 + 0.45 * row, x + strip + 0.095, 0.29 + 0.45 * row)
            for metal in metals:
                box(metal, x + strip - width / 2, bottom, x + strip + width / 2, top)

    # spines: drain above from 4.9 to 8.9 um, source below from -5.0 to -1.0 um
    for low, high in ((4.9, 8.9), (-5.0, -1.0)):
        for metal in metals + [(126, 0), (134, 0)]:
            box(metal, -1.0, low, 5.36, high)
        for finger in range(2):
            x = finger * 2.4 + 0.98
            for row in range(3):
                box((125, 0), x - 0.21, low + 0.5 + row * 0.84, x + 0.21, low + 0.92 + row * 0.84)
            box((133, 0), x - 0.45, low + 1.0, x + 0.45, low + 1.9)
    cell.shapes(layout.layer(134, 25)).insert(db.DText("VDD", db.DTrans(2.18, 6.9)))
    cell.shapes(layout.layer(134, 25)).insert(db.DText("VSS", db.DTrans(2.18, -3.0)))
    layout.write(str(path))


class Layout(unittest.TestCase):

    def test_small_shunt(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "small.gds"
            small_shunt(path)
            shunt = read_layout(path, fingers=2, gate_width=4.0)

        drain = shunt.drain[1]
        self.assertEqual(drain.widths, dict.fromkeys(["Metal2", "Metal3", "Metal4", "Metal5"], 0.62))
        self.assertEqual((drain.length, drain.contacts, drain.vias), (4.0, 10, 8))
        self.assertAlmostEqual(drain.run_out, 0.9, places=6)
        left, right = shunt.source[0]
        self.assertEqual((left.widths["Metal3"], right.widths["Metal5"]), (0.42, 0.42))
        self.assertAlmostEqual(left.run_out, 1.0, places=6)

        spine = shunt.spines["VDD"]
        self.assertEqual(spine.taps, [0.98, 3.38])
        self.assertEqual(spine.heights["TopMetal2"], [4.0])
        self.assertEqual((spine.vias1, spine.vias2), ([3, 3], [1, 1]))
        self.assertAlmostEqual(spine.pin, 2.18, places=6)
        self.assertEqual(shunt.spines["VSS"].heights["Metal2"], [4.0])

    def test_open_drain_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "small.gds"
            small_shunt(path, drop_drain_vias=True)
            shunt = read_layout(path, fingers=2, gate_width=4.0)
            with self.assertRaises(ExtractionError):
                strap_ohm(shunt.drain[0], KIT)

    def test_wrong_finger_count_or_width_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "small.gds"
            small_shunt(path)
            with self.assertRaises(ExtractionError):
                read_layout(path, fingers=3, gate_width=4.0)
            with self.assertRaises(ExtractionError):
                read_layout(path, fingers=2, gate_width=1.0)

    def test_missing_or_garbled_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ExtractionError):
                read_layout(Path(folder) / "none.gds")
            garbled = Path(folder) / "garbled.gds"
            garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
            with self.assertRaises(ExtractionError):
                read_layout(garbled)


class Command(unittest.TestCase):

    def test_missing_magic_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            error = io.StringIO()
            with redirect_stderr(error), redirect_stdout(io.StringIO()):
                status = main([str(Path(folder) / "none.gds"), str(Path(folder) / "none.spice"),
                               str(Path(folder) / "out.spice")])
            self.assertEqual(status, 1)
            self.assertIn("no such netlist", error.getvalue())
            self.assertFalse((Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
