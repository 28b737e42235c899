import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

from measure.settled import main, settled_from
from measure.waveform import WaveformError
from tests.test_measure import write_table

UA = 1e-6
US = 1e-6
NS = 1e-9


def pwl(points, moment):
    """The piecewise linear waveform through (time, value) points, flat beyond its ends."""
    if moment <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def burst_train(moment, first, period, width, height):
    """Rectangular bursts of the given height every period from first on, else 0."""
    if moment < first:
        return 0.0
    return height if (moment - first) % period < width else 0.0


def run_folder(folder, stem, sequence, names, columns, step):
    """Write STEM_shunt.txt on a grid of the given step up to the sequence's stop, and STEM_sequence.txt."""
    count = round(sequence["stop"] / step)
    time = [index * step for index in range(count + 1)]
    write_table(Path(folder) / f"{stem}_shunt.txt", ["time", *names],
                [time, *([column(t) for t in time] for column in columns)])
    text = "".join(f"{name} = {value:g}\n" for name, value in sequence.items())
    (Path(folder) / f"{stem}_sequence.txt").write_text(text)


class Figures(unittest.TestCase):
    """Figures as the post step prints them, to four significant digits."""

    def assert_figure(self, found, name, expected):
        self.assertIn(name, found)
        self.assertLessEqual(abs(found[name] - expected), 5e-4 * abs(expected) + 1e-9, f"{name} = {found[name]}, not {expected}")


def figures_of(bench, folder):
    """Exit code, printed figures and error text of the post step on the folder."""
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        code = main([bench, str(folder)])
    found = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return code, found, errors.getvalue()


class SettledFrom(unittest.TestCase):

    def test_falls_into_the_band(self):
        # From 3 to 1 between 1 s and 2 s, so 1.5 is crossed at 1.75 s.
        time = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(settled_from(time, [3.0, 3.0, 1.0, 1.0], 0.0, 1.5, 0.0), 1.75, places=12)

    def test_rises_into_the_band(self):
        time = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(settled_from(time, [0.0, 0.0, 2.0, 2.0], 1.5, 5.0, 0.0), 1.75, places=12)

    def test_last_leave_counts(self):
        # In the band at 1 s, out again at 2 s, back at 3 s.
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertAlmostEqual(settled_from(time, [4.0, 0.0, 4.0, 0.0, 0.0], -1.0, 2.0, 0.0), 2.5, places=12)

    def test_never_outside_gives_the_start(self):
        self.assertEqual(settled_from([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0, 2.0, 0.5), 0.5)

    def test_outside_before_the_start_is_ignored(self):
        self.assertEqual(settled_from([0.0, 1.0, 2.0], [9.0, 1.0, 1.0], 0.0, 2.0, 1.0), 1.0)

    def test_outside_at_the_end_gives_none(self):
        self.assertIsNone(settled_from([0.0, 1.0, 2.0], [1.0, 1.0, 3.0], 0.0, 2.0, 0.0))

    def test_start_after_the_end_fails(self):
        with self.assertRaises(WaveformError):
            settled_from([0.0, 1.0], [1.0, 1.0], 0.0, 2.0, 5.0)


class Step(Figures):
    """A 6 uA shunt settled on a 1.2 V rail, stepped up at 40 us and back at 50 us, to 60 us."""

    SEQUENCE = {"rise": 40 * US, "fall": 50 * US, "edge": 10 * NS, "stop": 60 * US, "level": 1.2}

    def shunt(self, after_rise, after_fall, extra=lambda moment: 0.0):
        """Settled at 6 uA, a 50 uA spike at each edge that has gone 1.5 us later, then the given levels."""
        rise, fall, edge = self.SEQUENCE["rise"], self.SEQUENCE["fall"], self.SEQUENCE["edge"]
        points = [(rise, 6 * UA), (rise + edge, 50 * UA), (rise + 1.5 * US, after_rise),
                  (fall, after_rise), (fall + edge, 50 * UA), (fall + 1.5 * US, after_fall)]
        return lambda moment: pwl(points, moment) + extra(moment)

    def rail(self, moment):
        return pwl([(0.0, 0.0), (20 * US, 1.2), (40 * US, 1.2), (40.01 * US, 1.35),
                    (50 * US, 1.35), (50.01 * US, 1.2)], moment)

    def figures(self, shunt, rail=None):
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder, "lv_step", self.SEQUENCE, ["v(vdd)", "ishunt"], [rail or self.rail, shunt], 10 * NS)
            return figures_of("step", folder)

    def test_leaky_shunt_settled_back_passes(self):
        # 0.4 uA above the settled 6 uA after the rise, back to 6 uA after the fall; the 50 uA
        # spikes within 2 us of the edges do not count.
        code, found, _ = self.figures(self.shunt(6.4 * UA, 6.0 * UA))
        self.assertEqual(code, 0)
        self.assert_figure(found, "settled_shunt_ua", 6.0)
        self.assert_figure(found, "late_shunt_ua", 0.4)

    def test_shunt_left_2_ua_high_fails(self):
        code, found, _ = self.figures(self.shunt(6.4 * UA, 8.0 * UA))
        self.assertEqual(code, 0)
        self.assert_figure(found, "late_shunt_ua", 2.0)
        self.assertGreater(found["late_shunt_ua"], 1.0)

    def test_worst_edge_in_both_orders(self):
        for after_rise, after_fall in ((6.7 * UA, 6.3 * UA), (6.3 * UA, 6.7 * UA)):
            _, found, _ = self.figures(self.shunt(after_rise, after_fall))
            self.assert_figure(found, "late_shunt_ua", 0.7)

    def test_reference_is_the_current_just_before_the_step(self):
        # Still drifting from 6.8 uA at 35 us to 6 uA at 40 us, within 1 uA and so settled.
        drift = lambda moment: pwl([(35 * US, 0.8 * UA), (40 * US, 0.0)], moment) if moment <= 40 * US else 0.0
        _, found, _ = self.figures(self.shunt(6.4 * UA, 6.0 * UA, drift))
        self.assert_figure(found, "settled_shunt_ua", 6.0)
        self.assert_figure(found, "late_shunt_ua", 0.4)

    def test_lower_after_the_step_is_negative(self):
        _, found, _ = self.figures(self.shunt(5.5 * UA, 5.7 * UA))
        self.assert_figure(found, "late_shunt_ua", -0.3)

    def test_burst_late_after_the_fall_counts(self):
        burst = lambda moment: 20 * UA if 57 * US <= moment <= 57.5 * US else 0.0
        _, found, _ = self.figures(self.shunt(6.4 * UA, 6.0 * UA, burst))
        self.assert_figure(found, "late_shunt_ua", 20.0)

    def test_shunt_moving_before_the_step_gives_no_figure(self):
        burst = lambda moment: 20 * UA if 37 * US <= moment <= 37.5 * US else 0.0
        code, found, errors = self.figures(self.shunt(6.4 * UA, 6.0 * UA, burst))
        self.assertEqual((code, found), (0, {}))
        self.assertIn("before the step", errors)

    def test_rail_off_its_level_before_the_step_gives_no_figure(self):
        code, found, _ = self.figures(self.shunt(6.4 * UA, 6.0 * UA), lambda moment: 0.95 * self.rail(moment))
        self.assertEqual((code, found), (0, {}))


class Powered(Figures):
    """A zap at 40 us onto a 1.32 V rail with a 6 uA shunt, run to 60 us."""

    SEQUENCE = {"zap": 40 * US, "stop": 60 * US, "level": 1.32}

    def rail(self, moment):
        # Up in the zap, held near 0.4 V, and back from 44 us to 48 us; 1 % below 1.32 V at 47.9426 us.
        return pwl([(0.0, 1.32), (40 * US, 1.32), (40.001 * US, 1.8), (41 * US, 0.4), (44 * US, 0.4),
                    (48 * US, 1.32)], moment)

    def shunt(self, back_at, settled=6 * UA):
        """6 uA settled, 1 A in the zap, 1 mA held to 44 us, then down along a straight line to settled at back_at."""
        return lambda moment: pwl([(0.0, 6 * UA), (40 * US, 6 * UA), (40.001 * US, 1.0), (41 * US, 1006 * UA),
                                   (44 * US, 1006 * UA), (back_at, settled)], moment)

    def figures(self, shunt, rail=None):
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder, "hbm_powered", self.SEQUENCE, ["v(vdd)", "ishunt"], [rail or self.rail, shunt], 10 * NS)
            return figures_of("powered", folder)

    def test_shunt_settling_last_sets_the_release(self):
        # The shunt falls through 7 uA at 44 us + 5 us * 999/1000.
        code, found, _ = self.figures(self.shunt(49 * US))
        self.assertEqual(code, 0)
        self.assert_figure(found, "settled_shunt_ua", 6.0)
        self.assert_figure(found, "release_us", 8.995)

    def test_rail_settling_last_sets_the_release(self):
        _, found, _ = self.figures(self.shunt(46 * US))
        self.assert_figure(found, "release_us", 4 + 4 * (0.99 * 1.32 - 0.4) / 0.92)

    def test_shunt_back_from_below_its_settled_current(self):
        # With the rail low the shunt leaks 2 uA, and it comes within 1 uA of 6 uA at 49.5 us.
        def shunt(moment):
            return pwl([(0.0, 6 * UA), (40 * US, 6 * UA), (40.001 * US, 1.0), (41 * US, 2 * UA), (48 * US, 2 * UA),
                        (50 * US, 6 * UA)], moment)
        _, found, _ = self.figures(shunt)
        self.assert_figure(found, "release_us", 9.5)

    def test_shunt_left_2_ua_high_gives_no_figure(self):
        code, found, errors = self.figures(self.shunt(49 * US, settled=8 * UA))
        self.assertEqual((code, found), (0, {}))
        self.assertIn("has not released", errors)

    def test_clamp_that_keeps_firing_gives_no_figure(self):
        bursts = lambda moment: burst_train(moment, 50 * US, 3 * US, 0.2 * US, 5e-3)
        code, found, _ = self.figures(lambda moment: self.shunt(46 * US)(moment) + bursts(moment),
                                      lambda moment: self.rail(moment) - 100 * bursts(moment))
        self.assertEqual((code, found), (0, {}))

    def test_rail_left_low_gives_no_figure(self):
        code, found, _ = self.figures(self.shunt(46 * US), lambda moment: self.rail(moment) * (0.98 if moment > 48 * US else 1))
        self.assertEqual((code, found), (0, {}))

    def test_shunt_moving_before_the_zap_gives_no_figure(self):
        burst = lambda moment: 5 * UA if 36 * US <= moment <= 36.1 * US else 0.0
        code, found, errors = self.figures(lambda moment: self.shunt(46 * US)(moment) + burst(moment))
        self.assertEqual((code, found), (0, {}))
        self.assertIn("before the zap", errors)


class Window(Figures):
    """A 10 ns edge to 1.32 V onto an unpowered rail, run to 20 us, with the shunt settling at 6 uA."""

    SEQUENCE = {"start": 50 * NS, "stop": 20 * US, "level": 1.32}

    def rail(self, moment):
        # Held at 0.4 V to 2 us, back to 1.32 V at 4 us; through 0.9*1.32 at 3.71304 us.
        return pwl([(0.0, 0.0), (10 * NS, 0.4), (2 * US, 0.4), (4 * US, 1.32)], moment)

    def shunt(self, back_at, settled=6 * UA):
        return lambda moment: pwl([(0.0, 0.0), (10 * NS, 9006 * UA), (2 * US, 9006 * UA), (back_at, settled)], moment)

    def figures(self, shunt, rail=None, detector=None):
        rail = rail or self.rail
        detector = detector or (lambda moment: rail(moment) - 0.1)
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder, "lv_window", self.SEQUENCE, ["v(vdd)", "v(xdut.det)", "ishunt"], [rail, detector, shunt], 10 * NS)
            return figures_of("window", folder)

    def test_shunt_settling_last_sets_the_release(self):
        # The shunt falls through 7 uA at 2 us + 3 us * 8999/9000.
        code, found, _ = self.figures(self.shunt(5 * US))
        self.assertEqual(code, 0)
        self.assert_figure(found, "on_ns", 2000 + 2000 * (1.188 - 0.4) / 0.92)
        self.assert_figure(found, "release_us", 2 + 3 * 8999 / 9000)
        self.assert_figure(found, "settled_shunt_ua", 6.0)
        self.assert_figure(found, "release_lag_v", 0.1)

    def test_rail_settling_last_sets_the_release(self):
        _, found, _ = self.figures(self.shunt(3 * US))
        self.assert_figure(found, "release_us", 2 + 2 * (1.188 - 0.4) / 0.92)

    def test_last_rise_of_a_burst_train_is_the_release(self):
        # A second burst pulls the rail down from 6 us to 7 us, and it is back through 0.9*vdd at 7.71304 us.
        def rail(moment):
            return pwl([(0.0, 0.0), (10 * NS, 0.4), (2 * US, 0.4), (4 * US, 1.32), (6 * US, 1.32), (6.001 * US, 0.4),
                        (6 * US + 2 * US, 1.32)], moment) if moment >= 6 * US else self.rail(moment)
        def shunt(moment):
            return 9006 * UA if 6 * US <= moment <= 7 * US else self.shunt(3 * US)(moment)
        _, found, _ = self.figures(shunt, rail)
        self.assert_figure(found, "on_ns", 2000 + 2000 * (1.188 - 0.4) / 0.92)
        self.assert_figure(found, "release_us", 6.001 + 1.999 * (1.188 - 0.4) / 0.92)

    def test_no_hold_gives_the_start(self):
        code, found, _ = self.figures(self.shunt(30 * NS), lambda moment: pwl([(0.0, 0.0), (10 * NS, 1.32)], moment))
        self.assertEqual(code, 0)
        self.assert_figure(found, "on_ns", 50.0)

    def test_shunt_still_falling_2_ua_high_gives_no_figure(self):
        # 8 uA at the start of the last 5 us and 6 uA at the end.
        slow = lambda moment: pwl([(0.0, 0.0), (10 * NS, 9006 * UA), (2 * US, 9006 * UA), (3 * US, 10 * UA),
                                   (15 * US, 8 * UA), (20 * US, 6 * UA)], moment)
        code, found, errors = self.figures(slow)
        self.assertEqual((code, found), (0, {}))
        self.assertIn("has not released", errors)

    def test_clamp_that_keeps_firing_gives_no_figure(self):
        bursts = lambda moment: burst_train(moment, 5 * US, 2 * US, 0.3 * US, 9e-3)
        code, found, _ = self.figures(lambda moment: self.shunt(5 * US)(moment) + bursts(moment),
                                      lambda moment: self.rail(moment) - 100 * bursts(moment))
        self.assertEqual((code, found), (0, {}))

    def test_clamp_that_never_releases_gives_no_figure(self):
        code, found, _ = self.figures(self.shunt(30 * US), lambda moment: pwl([(0.0, 0.0), (10 * NS, 0.4)], moment))
        self.assertEqual((code, found), (0, {}))


class Disable(Figures):
    """A 10 ns edge to 1.32 V with EN low, run to 20 us, with the shunt settling at 6 uA."""

    SEQUENCE = {"stop": 20 * US, "level": 1.32}

    def rail(self, moment):
        return pwl([(0.0, 0.0), (10 * NS, 0.5), (100 * NS, 0.5), (300 * NS, 1.32)], moment)

    def shunt(self, points):
        return lambda moment: pwl(points, moment)

    def figures(self, shunt, rail=None):
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder, "lv_disable", self.SEQUENCE, ["v(vdd)", "ishunt"], [rail or self.rail, shunt], 1 * NS)
            return figures_of("disable", folder)

    def test_release_of_a_leaky_shunt(self):
        # From 1006 uA at 100 ns to 6 uA at 200 ns, so through 7 uA at 199.9 ns.
        code, found, _ = self.figures(self.shunt([(0.0, 0.0), (5 * NS, 9 * 1e-3), (100 * NS, 1006 * UA), (200 * NS, 6 * UA)]))
        self.assertEqual(code, 0)
        self.assert_figure(found, "off_ns", 199.9)
        self.assert_figure(found, "settled_shunt_ua", 6.0)

    def test_last_release_counts(self):
        points = [(0.0, 0.0), (5 * NS, 1e-3), (100 * NS, 6 * UA), (150 * NS, 6 * UA), (151 * NS, 1e-3), (160 * NS, 1e-3),
                  (170 * NS, 6 * UA)]
        _, found, _ = self.figures(self.shunt(points))
        self.assert_figure(found, "off_ns", 160 + 10 * (1e-3 - 7 * UA) / (1e-3 - 6 * UA))

    def test_shunt_that_never_fires_gives_zero(self):
        code, found, _ = self.figures(self.shunt([(0.0, 0.0), (300 * NS, 6 * UA)]))
        self.assertEqual(code, 0)
        self.assertEqual(found["off_ns"], 0.0)

    def test_shunt_left_2_ua_high_until_late_gives_no_figure(self):
        code, found, _ = self.figures(self.shunt([(0.0, 0.0), (5 * NS, 1e-3), (100 * NS, 8 * UA), (16 * US, 8 * UA),
                                                  (16.001 * US, 6 * UA)]))
        self.assertEqual((code, found), (0, {}))

    def test_shunt_that_never_lets_go_gives_no_figure(self):
        code, found, _ = self.figures(self.shunt([(0.0, 0.0), (5 * NS, 9e-3)]), lambda moment: pwl([(0.0, 0.0), (10 * NS, 0.4)], moment))
        self.assertEqual((code, found), (0, {}))


class BrokenInput(Figures):
    """Every bench's post step fails on a missing or garbled file, and prints no figure."""

    def make(self, folder):
        sequence = {"stop": 20 * US, "level": 1.32}
        run_folder(folder, "lv_disable", sequence, ["v(vdd)", "ishunt"],
                   [lambda moment: 1.32, lambda moment: pwl([(0.0, 1e-3), (100 * NS, 6 * UA)], moment)], 10 * NS)
        return Path(folder)

    def assert_fails(self, damage, message, bench="disable"):
        with tempfile.TemporaryDirectory() as folder:
            damage(self.make(folder))
            code, found, errors = figures_of(bench, folder)
        self.assertEqual((code, found), (1, {}))
        self.assertIn(message, errors)

    def test_intact_run_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make(folder)
            code, found, _ = figures_of("disable", folder)
        self.assertEqual(code, 0)
        self.assert_figure(found, "off_ns", 100 * (1e-3 - 7 * UA) / (1e-3 - 6 * UA))

    def test_missing_table_fails(self):
        self.assert_fails(lambda folder: (folder / "lv_disable_shunt.txt").unlink(), "no such waveform file")

    def test_missing_sequence_fails(self):
        self.assert_fails(lambda folder: (folder / "lv_disable_sequence.txt").unlink(), "no such sequence file")

    def test_garbled_table_fails(self):
        def garble(folder):
            path = folder / "lv_disable_shunt.txt"
            path.write_text(path.read_text().replace("e-", "x-", 1))
        self.assert_fails(garble, "is not a number")

    def test_garbled_sequence_fails(self):
        def garble(folder):
            path = folder / "lv_disable_sequence.txt"
            path.write_text(path.read_text().replace("level = 1.32", "level = 1.3.2"))
        self.assert_fails(garble, "is not 'name = number'")

    def test_missing_sequence_value_fails(self):
        self.assert_fails(lambda folder: (folder / "lv_disable_sequence.txt").write_text("stop = 2e-05\n"), "no value for level")

    def test_table_cut_short_fails(self):
        def cut(folder):
            path = folder / "lv_disable_shunt.txt"
            path.write_text("\n".join(path.read_text().splitlines()[:1000]) + "\n")
        self.assert_fails(cut, "not at the run's stop")

    def test_wrong_columns_fail(self):
        def rename(folder):
            path = folder / "lv_disable_shunt.txt"
            path.write_text(path.read_text().replace("ishunt", "v(xdut.gate)", 1))
        self.assert_fails(rename, "not ['time', 'v(vdd)', 'ishunt']")

    def test_other_bench_on_this_folder_fails(self):
        self.assert_fails(lambda folder: None, "no such sequence file", bench="window")

    def test_unknown_bench_fails(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(main(["ramp", "/nonexistent/run"]), 2)
            self.assertEqual(main([]), 2)

    def test_no_folder_given_fails(self):
        with redirect_stderr(io.StringIO()), mock.patch.dict("os.environ", clear=True):
            self.assertEqual(main(["step"]), 2)


if __name__ == "__main__":
    unittest.main()
