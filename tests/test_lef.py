import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from layout.lef import LefError, judge, main, read_gds, read_lef, shunt_box
from plots import pins

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GDS = ROOT / "build" / "gds" / "patch_clamp.gds"
LEF = ROOT / "build" / "lef" / "patch_clamp.lef"

# the shunt of the cases, as (left, bottom, right, top) in um
SHUNT = (0.0, 0.0, 100.0, 50.0)
WIDE_SHUNT = (0.0, 0.0, 300.0, 50.0)


def case(name):
    return read_lef(CASES / f"lef_{name}.lef")


class DrawnClamp(unittest.TestCase):
    """The LEF that make lef writes, judged against the shunt placed in the drawn clamp."""

    def setUp(self):
        for path in (GDS, LEF):
            self.assertTrue(path.is_file(), f"{path} is missing; run make all")

    def test_pins_lie_over_the_shunt_and_en_is_open(self):
        layout, top = read_gds(GDS)
        self.assertEqual(judge(read_lef(LEF), shunt_box(layout, top)), [])

    def test_pins_are_the_clamp_ports(self):
        macro = read_lef(LEF)
        self.assertEqual(sorted(macro.pins), ["EN", "VDD", "VSS"])
        self.assertEqual({layer for layer, _ in macro.pins["EN"]}, {"Metal4"})
        self.assertEqual({layer for layer, _ in macro.pins["VDD"] + macro.pins["VSS"]}, {"TopMetal2"})
        self.assertEqual((macro.uses["VDD"], macro.uses["VSS"]), ("POWER", "GROUND"))
        self.assertEqual(macro.klass, "BLOCK")

    def test_shunt_is_narrower_than_the_clamp(self):
        # A shunt box as wide as the clamp would let a pin along the whole bus pass.
        layout, top = read_gds(GDS)
        shunt = shunt_box(layout, top)
        macro = read_lef(LEF)
        self.assertLess(shunt[2] - shunt[0], macro.size[0] / 2)


class Cases(unittest.TestCase):
    def test_good_case_passes(self):
        self.assertEqual(judge(case("good"), SHUNT), [])

    def test_vdd_past_the_shunt_is_refused(self):
        problems = judge(case("vdd_past_shunt"), SHUNT)
        self.assertEqual(len(problems), 1, problems)
        self.assertTrue(problems[0].startswith("VDD pin"), problems)

    def test_vss_before_the_shunt_is_refused(self):
        problems = judge(case("vss_before_shunt"), SHUNT)
        self.assertEqual(len(problems), 1, problems)
        self.assertTrue(problems[0].startswith("VSS pin"), problems)

    def test_good_case_on_a_shifted_shunt_is_refused(self):
        # Both supply pins run past a shunt that starts 1 um further right.
        problems = judge(case("good"), (1.0, 0.0, 100.0, 50.0))
        self.assertEqual(sorted(problem.split()[0] for problem in problems), ["VDD", "VSS"])

    def test_obstruction_over_en_is_refused(self):
        problems = judge(case("obs_over_en"), SHUNT)
        self.assertEqual(len(problems), 1, problems)
        self.assertIn("obstruction on Metal5 covers EN", problems[0])

    def test_other_pin_over_en_is_refused(self):
        problems = judge(case("vdd_over_en"), WIDE_SHUNT)
        self.assertEqual(len(problems), 1, problems)
        self.assertIn("pin VDD on TopMetal2 covers EN", problems[0])

    def test_missing_pin_is_refused(self):
        macro = case("good")
        del macro.pins["EN"]
        self.assertEqual(judge(macro, SHUNT), ["pin EN has no rectangle"])

    def test_garbled_lef_fails(self):
        with self.assertRaisesRegex(LefError, "not a RECT statement"):
            case("garbled")

    def test_truncated_lef_fails(self):
        with self.assertRaisesRegex(LefError, "not ended"):
            case("truncated")

    def test_missing_lef_fails(self):
        with self.assertRaisesRegex(LefError, "no such LEF"):
            read_lef(CASES / "lef_absent.lef")

    def test_missing_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "patch_clamp.lef"
            with redirect_stderr(io.StringIO()) as errors:
                status = main([str(Path(folder) / "patch_clamp.gds"), str(output)])
            self.assertEqual(status, 1)
            self.assertIn("no such GDS", errors.getvalue())
            self.assertFalse(output.exists())


class Picture(unittest.TestCase):
    def test_good_case_is_drawn(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "pins.png"
            with redirect_stdout(io.StringIO()):
                self.assertEqual(pins.main([str(CASES / "lef_good.lef"), str(output)]), 0)
            self.assertEqual(output.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")

    def test_garbled_lef_is_not_drawn(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "pins.png"
            with redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(pins.main([str(CASES / "lef_garbled.lef"), str(output)]), 1)
            self.assertIn("not a RECT statement", errors.getvalue())
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
