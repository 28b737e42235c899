import shutil
import tempfile
import unittest
from pathlib import Path

from plots.ratings import (BEGIN, CASES, END, LEVELS_V, PULSES, RatingsError, main, marks_sentence, pulse_figures,
                           pulse_worst, rating, rating_text, read_log, worst_corner, zap_grid)
from plots.results import CORNERS

CASE_RUN = Path("tests/cases/ratings_run")
CASE_DATASHEET = Path("tests/cases/ratings_datasheet.rst")
POSITIVE, NEGATIVE, POWERED = CASES


def grid_of(rail, **failures):
    """A grid whose rail is rail(level) everywhere, and 6 V (or -6 V) at a corner from its named level up."""
    grid = {(level, corner): rail(level) for level in LEVELS_V for corner in CORNERS}
    for corner, first in failures.items():
        for level in LEVELS_V:
            if level >= first:
                grid[(level, corner)] = 6.0 if rail(level) > 0 else -6.0
    return grid


class Rating(unittest.TestCase):
    def test_known_table_gives_its_level(self):
        # 1.0 V plus 1.2 V a kilovolt passes 5.0 V between 3.0 and 3.5 kV
        grid = grid_of(lambda level: 1.0 + 1.2 * level / 1000)
        self.assertEqual(rating(POSITIVE, grid), (3000, 3500))
        self.assertEqual(rating_text(3000), "3.0 kV")

    def test_rail_at_the_limit_holds_and_the_top_level_is_not_exceeded(self):
        grid = grid_of(lambda level: 1.0 + level / 1000)
        self.assertEqual(rating(POSITIVE, grid), (4000, 4000))
        self.assertEqual(rating_text(4000), "4.0 kV, the highest level run")

    def test_corner_that_fails_first_sets_the_level_in_both_orders(self):
        rail = lambda level: 1.0 + level / 2000
        first = grid_of(rail, slow_hot=2500, tt=3500)
        second = grid_of(rail, slow_hot=3500, tt=2500)
        self.assertEqual(rating(POSITIVE, first), (2000, 2500))
        self.assertEqual(rating(POSITIVE, second), (2000, 2500))
        self.assertEqual(worst_corner(POSITIVE, first, 2500), "slow_hot")
        self.assertEqual(worst_corner(POSITIVE, second, 2500), "tt")

    def test_level_that_holds_above_a_failed_one_does_not_count(self):
        grid = grid_of(lambda level: 4.0)
        grid[(1000, "slow_cold")] = 5.05
        self.assertEqual(rating(POWERED, grid), (500, 1000))

    def test_failure_at_the_lowest_level_rates_nothing(self):
        grid = grid_of(lambda level: 4.0, fast_hot=500)
        self.assertEqual(rating(POSITIVE, grid), (None, 500))
        self.assertEqual(rating_text(None), "none")

    def test_negative_rail_is_judged_below_minus_five_volts(self):
        grid = grid_of(lambda level: -1.0 - level / 1000)
        self.assertEqual(rating(NEGATIVE, grid), (4000, 4000))
        grid[(2500, "fast_cold")] = -5.1
        self.assertEqual(rating(NEGATIVE, grid), (2000, 2500))
        self.assertEqual(worst_corner(NEGATIVE, grid, 2500), "fast_cold")

        # the same rails judged as a positive zap would all hold
        self.assertEqual(rating(POSITIVE, grid), (4000, 4000))

    def test_positive_rail_above_five_volts_fails(self):
        grid = grid_of(lambda level: 4.0)
        grid[(1500, "tt")] = 5.1
        self.assertEqual(rating(POSITIVE, grid), (1000, 1500))


class PulseWorst(unittest.TestCase):
    def test_lowest_current_and_highest_overshoot_in_both_orders(self):
        current, _, overshoot, _ = PULSES
        figures = {"tt": 2.4, "slow_cold": 2.2, "slow_hot": 2.0, "fast_cold": 2.8, "fast_hot": 2.6}
        self.assertEqual(pulse_worst(current, figures), ("slow_hot", 2.0))
        self.assertEqual(pulse_worst(overshoot, figures), ("fast_cold", 2.8))
        figures = {"tt": 2.4, "slow_cold": 2.8, "slow_hot": 2.6, "fast_cold": 2.0, "fast_hot": 2.2}
        self.assertEqual(pulse_worst(current, figures), ("fast_cold", 2.0))
        self.assertEqual(pulse_worst(overshoot, figures), ("slow_cold", 2.8))


class Marks(unittest.TestCase):
    def test_one_mark_is_named_once(self):
        self.assertEqual(marks_sentence({"hbm": "configured", "tlp": "configured"}),
                         'signoff marks every run "configured"')

    def test_marks_that_differ_are_named_by_bench(self):
        self.assertEqual(marks_sentence({"hbm": "configured", "tlp": "schematic"}),
                         'signoff marks the hbm runs "configured" and the tlp runs "schematic"')


class Log(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, text):
        path = self.folder / "hbm.log"
        path.write_text(text)
        return path

    def assert_unread(self, text):
        with self.assertRaises(RatingsError):
            read_log(self.write(text), "hbm")

    def test_runs_and_mark_are_read(self):
        runs, mark = read_log(CASE_RUN / "hbm_negative.log", "hbm_negative")
        self.assertEqual(mark, "configured")
        self.assertEqual(runs[("tt", (("zap_v", "-3000.0"),))]["min_rail_v"], -5.4114)
        grid = zap_grid(runs, NEGATIVE)
        self.assertEqual(grid[(3000, "tt")], -5.4114)

    def test_line_cut_short_takes_the_post_step_figures(self):
        runs, mark = read_log(CASE_RUN / "vftlp.log", "vftlp")
        self.assertEqual(mark, "configured")
        figures = runs[("slow_cold", ())]
        self.assertEqual((figures["vftlp_current_5v_a"], figures["overshoot_1a_v"]), (2.9127, 0.93318))
        self.assertEqual(figures["rail_v_01"], 0.3543)

    def test_figure_printed_more_than_once_fails(self):
        path = self.folder / "tlp.log"
        path.write_text("".join(f"tlp {corner}: tlp_current_5v_a=2.1..2.4, rail=4.1\n" for corner in CORNERS)
                        + "Not a sign-off. Configured netlists; runs in x/spec\n")
        runs, _ = read_log(path, "tlp")
        with self.assertRaises(RatingsError):
            pulse_figures(runs, PULSES[0])

    def test_positive_levels_do_not_stand_in_for_negative_ones(self):
        runs, _ = read_log(CASE_RUN / "hbm.log", "hbm")
        with self.assertRaises(RatingsError):
            zap_grid({key: {"min_rail_v": figures["peak_rail_v"]} for key, figures in runs.items()}, NEGATIVE)

    def test_garbled_figure_fails(self):
        self.assert_unread("hbm tt zap_v=500.0: peak_rail_v=1.5g45, ring_count=0\n"
                           "Not a sign-off. Configured netlists; runs in x/spec\n")

    def test_figure_that_is_no_number_fails(self):
        self.assert_unread("hbm tt zap_v=500.0: peak_rail_v=nan\nNot a sign-off. Configured netlists; runs in x/spec\n")

    def test_unknown_line_fails(self):
        self.assert_unread("hbm tt zap_v=500.0: peak_rail_v=1.5945\ntimestep too small at tt\n"
                           "Not a sign-off. Configured netlists; runs in x/spec\n")

    def test_log_without_its_closing_line_fails(self):
        self.assert_unread("hbm tt zap_v=500.0: peak_rail_v=1.5945\n")

    def test_run_printed_twice_fails(self):
        self.assert_unread("hbm tt zap_v=500.0: peak_rail_v=1.5945\nhbm tt zap_v=500.0: peak_rail_v=1.6\n"
                           "Not a sign-off. Configured netlists; runs in x/spec\n")

    def test_missing_log_fails(self):
        with self.assertRaises(RatingsError):
            read_log(self.folder / "none.log", "hbm")


class Writer(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.run = self.folder / "run"
        shutil.copytree(CASE_RUN, self.run)
        self.datasheet = self.folder / "datasheet.rst"
        self.datasheet.write_text(CASE_DATASHEET.read_text())
        self.ratings = self.folder / "ratings.rst"

    def write(self):
        return main([str(self.run), str(self.ratings), str(self.datasheet)])

    def edit(self, bench, old, new):
        path = self.run / f"{bench}.log"
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def assert_fails(self):
        self.assertEqual(self.write(), 1)
        self.assertFalse(self.ratings.exists())
        self.assertEqual(self.datasheet.read_text(), CASE_DATASHEET.read_text())

    def test_known_run_gives_its_ratings(self):
        self.assertEqual(self.write(), 0)
        table = self.datasheet.read_text()
        for rating, value, corner in [
                ("HBM, positive zap on the unpowered rail, peak rail within 5.0 V", "3.5 kV", "slow_hot"),
                ("HBM, negative zap on the unpowered rail, lowest rail at or above -5.0 V", "2.0 kV", "slow_hot"),
                ("HBM, positive zap on the powered rail, peak rail within 5.0 V", "0.5 kV", "slow_cold"),
                ("TLP current at 5.0 V, 100 ns pulses", "2.01 A", "slow_hot"),
                ("VF-TLP current at 5.0 V, 5 ns pulses", "2.72 A", "slow_hot"),
                ("VF-TLP overshoot at 1 A, peak against quasi-static rail", "0.933 V", "slow_cold")]:
            self.assertIn(f"   * - {rating}\n     - {value}\n     - {corner}\n", table)
        self.assertIn('``make ratings``', table)
        self.assertIn('signoff marks every run "configured"', table)
        self.assertNotIn("Stale ratings", table)
        self.assertTrue(table.startswith("Clamp\n=====\n"))
        self.assertTrue(table.endswith(f"{END}\n\nThe figures are simulated clamp levels.\n"))
        self.assertEqual(table.count(BEGIN), 1)

        written = self.ratings.read_text()
        self.assertTrue(written.startswith(".. This file is generated by make ratings (plots/ratings.py)"))
        self.assertIn("up to 3.5 kV. At 4.0 kV it reaches 5.310 V at slow_hot.", written)
        self.assertIn("up to 2.0 kV. At 2.5 kV it reaches -5.022 V at slow_hot.", written)
        self.assertIn("up to 0.5 kV. At 1.0 kV it reaches 5.047 V at slow_cold.", written)

    def test_missing_corner_fails(self):
        path = self.run / "hbm.log"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("hbm fast_cold ")))
        self.assert_fails()

    def test_missing_level_fails(self):
        self.edit("hbm_powered", "hbm_powered tt zap_v=2500.0: peak_rail_v=4.6015, ", "hbm_powered tt zap_v=2500.0: ")
        self.assert_fails()

    def test_level_that_did_not_run_fails(self):
        path = self.run / "hbm_negative.log"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if "zap_v=-4000.0:" not in line))
        self.assert_fails()

    def test_garbled_line_fails(self):
        self.edit("hbm", "hbm slow_hot zap_v=1500.0: peak_rail_v=2.8742,", "hbm slow_hot zap_v=1500.0 peak_rail_v=2.8742,")
        self.assert_fails()

    def test_missing_pulse_corner_fails(self):
        path = self.run / "vftlp.log"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("vftlp fast_hot:")))
        self.assert_fails()

    def test_missing_pulse_figure_fails(self):
        (self.run / "tlp" / "spec" / "tlp" / "slow_cold" / "post.log").write_text("")
        self.assert_fails()

    def test_missing_post_step_output_fails(self):
        (self.run / "vftlp" / "spec" / "vftlp" / "tt" / "post.log").unlink()
        self.assert_fails()

    def test_garbled_post_step_output_fails(self):
        (self.run / "vftlp" / "spec" / "vftlp" / "fast_cold" / "post.log").write_text(
            "vftlp_current_5v_a = 3.5032\nTraceback (most recent call last):\n")
        self.assert_fails()

    def test_missing_pulse_log_fails(self):
        (self.run / "tlp.log").unlink()
        self.assert_fails()

    def test_datasheet_without_markers_fails(self):
        self.datasheet.write_text("Clamp\n=====\n")
        self.assertEqual(self.write(), 1)
        self.assertFalse(self.ratings.exists())


if __name__ == "__main__":
    unittest.main()
