import tempfile
import unittest
from pathlib import Path

from model import sweep
from model.equations import ModelError

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, bench, rows):
    path = Path(folder) / bench / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(HEADER + "".join(f"{row},{where},{value},V,configured\n" for row, where, value in rows))


class TransistorPoints(unittest.TestCase):

    def test_negative_runs_read_at_their_size(self):
        with tempfile.TemporaryDirectory() as folder:
            write_values(folder, "hbm_negative", [("hbm_negative", "tt zap_v=-3000.0", -5.411356),
                                                  ("hbm_negative", "slow_hot zap_v=-1000.0", -2.4)])
            peaks, marks = sweep.transistor_peaks(folder, sweep.NEGATIVE)
        self.assertEqual(peaks, {("tt", 3000): -5.411356, ("slow_hot", 1000): -2.4})
        self.assertEqual(marks, {"configured"})

    def test_positive_runs_keep_their_row(self):
        with tempfile.TemporaryDirectory() as folder:
            write_values(folder, "hbm", [("hbm_peak", "tt zap_v=2000.0", 3.08), ("hbm_typical", "tt zap_v=2000.0", 9.9)])
            peaks, _ = sweep.transistor_peaks(folder, sweep.POSITIVE)
        self.assertEqual(peaks, {("tt", 2000): 3.08})

    def test_run_of_the_wrong_sign_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_values(folder, "hbm_negative", [("hbm_negative", "tt zap_v=3000.0", -5.4)])
            with self.assertRaises(ModelError):
                sweep.transistor_peaks(folder, sweep.NEGATIVE)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_values(folder, "hbm_negative", [("hbm_negative", "tt zap_v=-3000.0", "nope")])
            with self.assertRaises(ModelError):
                sweep.transistor_peaks(folder, sweep.NEGATIVE)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ModelError):
                sweep.transistor_peaks(folder, sweep.NEGATIVE)


class NegativeModel(unittest.TestCase):

    PARAMETERS = {"source": {"capacitance": 100e-12, "inductance": 8.9e-6, "resistance": 1.5e3, "charge_v": 2000.0},
                  "rail_pf": 1.0, "reverse_v": [0.05 * step for step in range(61)],
                  "reverse_a": [0.05 * step / 2.5 for step in range(61)]}

    def test_resistor_clamp_deepens_with_the_level(self):
        # A linear 2.5 Ohm reverse curve gives about -3.01 V at -2 kV, and twice the level twice the depth.
        two = sweep.model_rail(self.PARAMETERS, sweep.NEGATIVE, 2000)
        four = sweep.model_rail(self.PARAMETERS, sweep.NEGATIVE, 4000)
        self.assertAlmostEqual(two, -3.01, delta=0.02)
        self.assertAlmostEqual(four / two, 2.0, delta=0.005)

    def test_parameters_without_a_reverse_curve_fail(self):
        parameters = {key: value for key, value in self.PARAMETERS.items() if not key.startswith("reverse")}
        with self.assertRaises(ModelError):
            sweep.model_rail(parameters, sweep.NEGATIVE, 2000)


if __name__ == "__main__":
    unittest.main()
