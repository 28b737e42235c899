import io
import math
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from measure.hbm import figures, finger_spread_pct, main, prominences, ring_count
from measure.waveform import WaveformError, read_table


def write_table(path, names, columns):
    rows = [" ".join(names)]
    rows += [" ".join(f"{value:.10e}" for value in sample) for sample in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


def bump(time, centre, height, width):
    return height * math.exp(-((time - centre) / width) ** 2)


class FingerSpread(unittest.TestCase):

    def test_one_high_finger(self):
        # At the peak the mean is 1.075 A and the worst finger sits 0.225 A above it.
        fingers = [[0.1, 1.3, 0.2], [0.1, 1.0, 0.2], [0.1, 1.0, 0.2], [0.1, 1.0, 0.2]]
        self.assertAlmostEqual(finger_spread_pct(fingers), 0.225 / 1.075 * 100, places=9)

    def test_high_finger_in_either_place(self):
        first = [[1.3], [1.0], [1.0], [1.0]]
        last = [[1.0], [1.0], [1.0], [1.3]]
        self.assertAlmostEqual(finger_spread_pct(first), finger_spread_pct(last), places=12)

    def test_low_finger_is_the_worst(self):
        # 0.5 A lies 0.375 A below the 0.875 A mean, further than the others lie above it.
        self.assertAlmostEqual(finger_spread_pct([[0.5], [1.0], [1.0], [1.0]]), 0.375 / 0.875 * 100, places=9)
        self.assertAlmostEqual(finger_spread_pct([[1.0], [1.0], [1.0], [0.5]]), 0.375 / 0.875 * 100, places=9)

    def test_worst_above_and_below_in_both_orders(self):
        # 1.4 A lies 0.4 A above the 1.0 A mean, 0.7 A only 0.3 A below it.
        for fingers in ([[1.4], [0.7], [0.9], [1.0]], [[0.7], [1.4], [1.0], [0.9]]):
            self.assertAlmostEqual(finger_spread_pct(fingers), 40.0, places=9)

    def test_taken_at_the_peak_of_the_sum(self):
        # Sample 0 is badly spread but small, sample 1 is the peak and balanced within 10 %.
        fingers = [[0.05, 1.1], [0.00, 0.9], [0.01, 1.0]]
        self.assertAlmostEqual(finger_spread_pct(fingers), 10.0, places=9)

    def test_no_current_fails(self):
        with self.assertRaises(WaveformError):
            finger_spread_pct([[0.0, 0.0], [0.0, 0.0]])

    def test_one_finger_fails(self):
        with self.assertRaises(WaveformError):
            finger_spread_pct([[1.0, 2.0]])

    def test_ragged_fingers_fail(self):
        with self.assertRaises(WaveformError):
            finger_spread_pct([[1.0, 2.0], [1.0]])


class Ringing(unittest.TestCase):

    def setUp(self):
        self.time = [index * 1e-9 for index in range(2000)]
        self.source = [bump(t, 20e-9, 1.2, 10e-9) for t in self.time]

    def rail(self, bumps):
        decay = [4.0 * math.exp(-t / 150e-9) for t in self.time]
        return [level + sum(bump(t, centre, height, 20e-9) for centre, height in bumps)
                for t, level in zip(self.time, decay)]

    def test_smooth_decay_has_no_maxima(self):
        self.assertEqual(ring_count(self.rail([]), self.source), 0)

    def test_counts_bumps_above_the_prominence(self):
        # Two bumps of 0.3 V count, one of 0.02 V does not.
        rail = self.rail([(600e-9, 0.3), (900e-9, 0.3), (1300e-9, 0.02)])
        self.assertEqual(ring_count(rail, self.source), 2)

    def test_three_bumps_count_three(self):
        rail = self.rail([(600e-9, 0.3), (900e-9, 0.3), (1300e-9, 0.3)])
        self.assertEqual(ring_count(rail, self.source), 3)

    def test_bumps_before_the_current_peak_are_ignored(self):
        late_source = [bump(t, 1000e-9, 1.2, 10e-9) for t in self.time]
        rail = self.rail([(600e-9, 0.3), (900e-9, 0.3), (1300e-9, 0.3)])
        self.assertEqual(ring_count(rail, late_source), 1)

    def test_prominence_is_measured_from_the_higher_base(self):
        # The small peak at index 3 rises 0.5 above its left base but only 0.1 above its right one.
        values = [0.0, 2.0, 0.0, 0.5, 0.4, 3.0, 1.0]
        found = prominences(values)
        self.assertEqual([index for index, _ in found], [1, 3, 5])
        for (_, height), expected in zip(found, [2.0, 0.1, 2.0]):
            self.assertAlmostEqual(height, expected, places=12)

    def test_plateau_counts_once(self):
        self.assertEqual(prominences([0.0, 1.0, 1.0, 1.0, 0.0]), [(1, 1.0)])

    def test_short_input_fails(self):
        with self.assertRaises(WaveformError):
            ring_count([1.0, 2.0], [0.0, 1.0])


class RunFolder(unittest.TestCase):

    def make_run(self, folder, fingers=4):
        time = [index * 1e-9 for index in range(50)]
        source = [bump(t, 10e-9, 1.2, 5e-9) for t in time]
        rail = [3.0 * s + bump(t, 30e-9, 0.2, 3e-9) for t, s in zip(time, source)]
        write_table(Path(folder) / "hbm_rail.txt", ["time", "v(vdd)", "i(vhbm)"], [time, rail, source])
        for finger in range(1, fingers + 1):
            scale = 1.2 if finger == 2 else 1.0
            current = [scale * s / fingers for s in source]
            name = f"@n.xdut.xshunt.xf{finger}.nsg13_hv_nmos[ids]"
            write_table(Path(folder) / f"hbm_finger{finger}.txt", ["time", name], [time, current])

    def test_figures_of_a_run(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder)
            results = figures(folder)
        self.assertEqual(results["ring_count"], 1)
        self.assertAlmostEqual(results["finger_spread_pct"], 0.15 / 1.05 * 100, places=6)

    def test_main_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder)
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(main([folder]), 0)
        self.assertIn("ring_count = 1\n", output.getvalue())
        self.assertIn("finger_spread_pct = 14.29\n", output.getvalue())

    def assert_damage_fails(self, damage, message):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder)
            damage(Path(folder))
            with redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(main([folder]), 1)
        self.assertIn(message, errors.getvalue())

    def test_missing_finger_fails(self):
        self.assert_damage_fails(lambda folder: (folder / "hbm_finger3.txt").unlink(), "numbered 1 to N")

    def test_missing_rail_fails(self):
        self.assert_damage_fails(lambda folder: (folder / "hbm_rail.txt").unlink(), "no such waveform file")

    def test_garbled_line_fails(self):
        def garble(folder):
            path = folder / "hbm_finger1.txt"
            path.write_text(path.read_text().replace("e-", "x-", 1))
        self.assert_damage_fails(garble, "is not a number")

    def test_no_folder_fails(self):
        with redirect_stderr(io.StringIO()):
            self.assertNotEqual(main(["/nonexistent/run"]), 0)


class Table(unittest.TestCase):

    def test_reads_names_and_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            write_table(path, ["time", "v(a)"], [[0.0, 1e-9, 2e-9], [0.0, 0.5, 1.0]])
            names, columns = read_table(path)
        self.assertEqual(names, ["time", "v(a)"])
        self.assertEqual(columns[1], [0.0, 0.5, 1.0])

    def test_time_must_increase(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            write_table(path, ["time", "v(a)"], [[0.0, 2e-9, 1e-9], [0.0, 0.5, 1.0]])
            with self.assertRaises(WaveformError):
                read_table(path)

    def test_repeated_time_keeps_later_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            write_table(path, ["time", "v(a)"], [[0.0, 1e-9, 1e-9, 2e-9], [0.0, 0.5, 0.7, 1.0]])
            _, columns = read_table(path)
        self.assertEqual(columns[0], [0.0, 1e-9, 2e-9])
        self.assertEqual(columns[1], [0.0, 0.7, 1.0])

    def test_sweep_scale_when_asked(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            write_table(path, ["v-sweep", "i(a)"], [[0.0, 0.1, 0.2], [0.0, 1e-6, 4e-6]])
            with self.assertRaises(WaveformError):
                read_table(path)
            names, columns = read_table(path, scale=None)
        self.assertEqual(names[0], "v-sweep")
        self.assertEqual(columns[1], [0.0, 1e-6, 4e-6])

    def test_short_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            path.write_text("time v(a)\n0 1\n1e-9\n2e-9 3\n")
            with self.assertRaises(WaveformError):
                read_table(path)

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            path.write_text("")
            with self.assertRaises(WaveformError):
                read_table(path)


if __name__ == "__main__":
    unittest.main()
