import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

from measure.pulse import current_at_rail, figures, main, overshoot, read_points, value_at_current, worst
from measure.waveform import WaveformError
from plots import pulse as plots

# Rails and currents of four pulses, with 5.0 V between the third and the fourth
RAILS = [1.5, 3.0, 4.5, 5.5]
CURRENTS = [0.4, 1.2, 2.0, 2.8]
PEAKS = [2.5, 4.6, 6.0, 7.0]


def meas_line(name, value, tail):
    """One result line as ngspice's meas prints it."""
    return f"{name:<20}=  {value:.6e} {tail}"


def run_log(rails, currents, peaks=None, count=None, extra=()):
    lines = ["Circuit: * run at tt, 3.3 v, 27 c", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for pulse, (rail, current) in enumerate(zip(rails, currents), start=1):
        lines.append("Reset re-loads circuit * run at tt, 3.3 v, 27 c")
        lines.append(meas_line(f"rail_v_{pulse:02d}", rail, "from=  7.700000e-08 to=  9.700000e-08"))
        lines.append(meas_line(f"current_a_{pulse:02d}", current, "from=  7.700000e-08 to=  9.700000e-08"))
        if peaks is not None:
            lines.append(meas_line(f"peak_v_{pulse:02d}", peaks[pulse - 1], "at=  6.075000e-10"))
    lines += list(extra)
    lines.append(f"pulses = {len(rails) if count is None else count}")
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


class CurrentAtRail(unittest.TestCase):

    def test_known_answer(self):
        # 5.0 V lies half way from 4.5 V to 5.5 V, so the current lies half way from 2.0 A to 2.8 A.
        self.assertAlmostEqual(current_at_rail(RAILS, CURRENTS), 2.4, places=12)

    def test_interpolates_within_the_step(self):
        # a quarter of the way from 4.0 V to 6.0 V
        self.assertAlmostEqual(current_at_rail([2.0, 4.0, 6.0], [1.0, 2.0, 3.0], rail=4.5), 2.25, places=12)

    def test_first_crossing_stands(self):
        # The rail reaches 5.0 V at the second pulse, falls back and passes it again later.
        rails = [4.0, 6.0, 4.8, 7.0]
        currents = [1.0, 2.0, 2.5, 3.0]
        self.assertAlmostEqual(current_at_rail(rails, currents), 1.5, places=12)

    def test_rail_exactly_on_the_level(self):
        self.assertAlmostEqual(current_at_rail([4.0, 5.0, 6.0], [1.0, 2.0, 3.0]), 2.0, places=12)

    def test_curve_below_the_level_fails(self):
        with self.assertRaisesRegex(WaveformError, "never reaches 5 V"):
            current_at_rail([1.0, 2.0, 4.99], [0.5, 1.0, 2.0])

    def test_first_pulse_above_the_level_fails(self):
        # Only a bound is known then, which must not be printed as a value.
        with self.assertRaisesRegex(WaveformError, "no pulse lies below"):
            current_at_rail([5.2, 6.0], [2.0, 3.0])

    def test_one_pulse_fails(self):
        with self.assertRaises(WaveformError):
            current_at_rail([6.0], [3.0])


class Overshoot(unittest.TestCase):

    def test_values_at_one_ampere(self):
        # 1 A lies three quarters of the way from 0.4 A to 1.2 A.
        self.assertAlmostEqual(value_at_current(CURRENTS, RAILS, 1.0), 2.625, places=12)
        self.assertAlmostEqual(value_at_current(CURRENTS, PEAKS, 1.0), 4.075, places=12)

    def test_known_answer(self):
        self.assertAlmostEqual(overshoot(CURRENTS, RAILS, PEAKS), 4.075 - 2.625, places=12)

    def test_sign_follows_peak_less_rail(self):
        self.assertAlmostEqual(overshoot(CURRENTS, PEAKS, RAILS), 2.625 - 4.075, places=12)

    def test_currents_below_one_ampere_fail(self):
        with self.assertRaisesRegex(WaveformError, "current never reaches 1 A"):
            overshoot([0.2, 0.5, 0.9], [1.0, 1.5, 2.0], [1.5, 2.5, 3.0])

    def test_first_pulse_above_one_ampere_fails(self):
        with self.assertRaisesRegex(WaveformError, "no pulse lies below"):
            overshoot([1.1, 2.0], [3.0, 4.0], [4.0, 5.0])


class Worst(unittest.TestCase):

    def test_lowest_current_in_both_orders(self):
        self.assertEqual(worst({"slow_hot": 2.0, "tt": 2.4, "fast_cold": 2.8}, lowest=True), ("slow_hot", 2.0))
        self.assertEqual(worst({"fast_cold": 2.8, "tt": 2.4, "slow_hot": 2.0}, lowest=True), ("slow_hot", 2.0))

    def test_highest_overshoot_in_both_orders(self):
        self.assertEqual(worst({"slow_hot": 1.3, "tt": 1.1, "fast_cold": 0.9}, lowest=False), ("slow_hot", 1.3))
        self.assertEqual(worst({"fast_cold": 0.9, "tt": 1.1, "slow_hot": 1.3}, lowest=False), ("slow_hot", 1.3))

    def test_no_corner_fails(self):
        with self.assertRaises(WaveformError):
            worst({}, lowest=True)


class RunOutput(unittest.TestCase):

    def folder_with(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        if text is not None:
            (Path(folder.name) / "run.log").write_text(text)
        return folder.name

    def test_reads_points_in_pulse_order(self):
        folder = self.folder_with(run_log(RAILS, CURRENTS, PEAKS))
        points = read_points(Path(folder) / "run.log", ("rail_v", "current_a", "peak_v"))
        self.assertEqual(points["rail_v"], RAILS)
        self.assertEqual(points["current_a"], CURRENTS)
        self.assertEqual(points["peak_v"], PEAKS)

    def test_reads_echoed_points(self):
        text = "rail_v_01 = 4.0\ncurrent_a_01 = 1.0\nrail_v_02 = 6.0\ncurrent_a_02 = 3.0\npulses = 2\n"
        folder = self.folder_with(text)
        self.assertAlmostEqual(figures(folder, "tlp")["tlp_current_5v_a"], 2.0, places=12)

    def test_tlp_figures(self):
        folder = self.folder_with(run_log(RAILS, CURRENTS))
        results = figures(folder, "tlp")
        self.assertEqual(list(results), ["tlp_current_5v_a"])
        self.assertAlmostEqual(results["tlp_current_5v_a"], 2.4, places=6)

    def test_vftlp_figures(self):
        folder = self.folder_with(run_log(RAILS, CURRENTS, PEAKS))
        results = figures(folder, "vftlp")
        self.assertAlmostEqual(results["vftlp_current_5v_a"], 2.4, places=6)
        self.assertAlmostEqual(results["overshoot_1a_v"], 1.45, places=6)
        # peak 4.6 V at 1.2 A and 6.0 V at 2.0 A
        self.assertAlmostEqual(results["peak_current_5v_a"], 1.2 + 0.4 / 1.4 * 0.8, places=6)

    def test_main_prints_the_figures(self):
        folder = self.folder_with(run_log(RAILS, CURRENTS, PEAKS))
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(main(["vftlp", folder]), 0)
        self.assertEqual(output.getvalue(), "vftlp_current_5v_a = 2.4\novershoot_1a_v = 1.45\npeak_current_5v_a = 1.429\n")

    def test_main_reads_the_signoff_folder(self):
        folder = self.folder_with(run_log(RAILS, CURRENTS))
        output = io.StringIO()
        with redirect_stdout(output), mock.patch.dict("os.environ", {"SIGNOFF_DIR": folder}):
            self.assertEqual(main(["tlp"]), 0)
        self.assertEqual(output.getvalue(), "tlp_current_5v_a = 2.4\n")

    def assert_fails(self, text, message, bench="tlp"):
        folder = self.folder_with(text)
        with redirect_stderr(io.StringIO()) as errors, redirect_stdout(io.StringIO()) as output:
            self.assertEqual(main([bench, folder]), 1)
        self.assertIn(message, errors.getvalue())
        self.assertEqual(output.getvalue(), "")

    def test_curve_that_never_reaches_five_volts_fails(self):
        self.assert_fails(run_log([1.5, 3.0, 4.5, 4.9], CURRENTS), "never reaches 5 V")

    def test_missing_output_fails(self):
        self.assert_fails(None, "no such run output")

    def test_missing_pulse_count_fails(self):
        text = run_log(RAILS, CURRENTS).replace("pulses = 4\n", "")
        self.assert_fails(text, "no pulse count")

    def test_missing_pulse_fails(self):
        self.assert_fails(run_log(RAILS, CURRENTS, count=5), "not 1 to 5")

    def test_missing_current_fails(self):
        lines = [line for line in run_log(RAILS, CURRENTS).splitlines() if not line.startswith("current_a_03")]
        self.assert_fails("\n".join(lines) + "\n", "current_a is printed for pulses [1, 2, 4]")

    def test_missing_peak_fails_for_vftlp(self):
        self.assert_fails(run_log(RAILS, CURRENTS), "peak_v is printed for pulses []", bench="vftlp")

    def test_repeated_pulse_fails(self):
        extra = [meas_line("rail_v_02", 3.1, "from=  7.700000e-08 to=  9.700000e-08")]
        self.assert_fails(run_log(RAILS, CURRENTS, extra=extra), "rail_v of pulse 2 is printed twice")

    def test_garbled_value_fails(self):
        text = run_log(RAILS, CURRENTS).replace("4.500000e+00", "4.5x0000e+00")
        self.assert_fails(text, "is not a number")

    def test_value_that_is_not_finite_fails(self):
        text = run_log(RAILS, CURRENTS).replace("4.500000e+00", "nan")
        self.assert_fails(text, "is not finite")

    def test_garbled_line_fails(self):
        text = run_log(RAILS, CURRENTS).replace("rail_v_02 ", "rail_v_2b ")
        self.assert_fails(text, "cannot read a pulse figure")

    def test_garbled_count_fails(self):
        text = run_log(RAILS, CURRENTS).replace("pulses = 4", "pulses = four")
        self.assert_fails(text, "cannot read the pulse count")

    def test_unknown_bench_fails(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(main(["hbm", "/nonexistent/run"]), 2)

    def test_no_folder_given_fails(self):
        with redirect_stderr(io.StringIO()), mock.patch.dict("os.environ", clear=True):
            self.assertEqual(main(["tlp"]), 2)


class Plots(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        # slow_hot reaches 5.0 V first, at 2.0 A, and fast_cold overshoots most
        shifts = {"slow_hot": 0.5, "tt": 0.0, "fast_cold": -0.5}
        for corner, shift in shifts.items():
            rails = [rail + shift for rail in RAILS]
            peaks = [peak - shift for peak in PEAKS]
            self.write("tlp", corner, run_log(rails, CURRENTS))
            self.write("vftlp", corner, run_log(rails, CURRENTS, peaks))

    def write(self, bench, corner, text):
        run = self.folder / bench / "spec" / bench / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text(text)

    def plot(self, suffix=""):
        pictures = [self.folder / "tlp.png", self.folder / "vftlp.png"]
        folders = [self.folder / "tlp", self.folder / "vftlp"]
        if suffix:
            folders = [folder.with_name(folder.name + "_" + suffix) for folder in folders]
        arguments = [str(path) for path in folders + pictures]
        with redirect_stdout(io.StringIO()) as output, redirect_stderr(io.StringIO()) as errors:
            status = plots.main(arguments)
        return status, output.getvalue(), errors.getvalue(), pictures

    def test_draws_both_curves_and_picks_the_worst(self):
        status, output, _, pictures = self.plot()
        self.assertEqual(status, 0)
        for path in pictures:
            self.assertGreater(path.stat().st_size, 1000)
        self.assertIn("tlp_current_5v_a: slow_hot 2, tt 2.4, fast_cold 2.8 A; lowest 2 A at slow_hot", output)
        self.assertIn("overshoot_1a_v: slow_hot 0.45, tt 1.45, fast_cold 2.45 V; highest 2.45 V at fast_cold", output)

    def test_missing_corner_fails(self):
        (self.folder / "vftlp" / "spec" / "vftlp" / "tt" / "run.log").unlink()
        status, _, errors, pictures = self.plot()
        self.assertEqual(status, 1)
        self.assertIn("no vftlp run at tt", errors)
        self.assertFalse(any(path.exists() for path in pictures))

    def test_missing_figure_fails(self):
        self.write("tlp", "fast_cold", run_log([1.5, 3.0, 4.5, 4.9], CURRENTS))
        status, _, errors, pictures = self.plot()
        self.assertEqual(status, 1)
        self.assertIn("never reaches 5 V", errors)
        self.assertFalse(any(path.exists() for path in pictures))


if __name__ == "__main__":
    unittest.main()
