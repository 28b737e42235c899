import unittest

from plots.zap import ZapError, limit_row, sentence

ROW = {"name": "hbm_typical", "figure": "hbm.peak_rail_v", "max": 5.0, "unit": "V"}
RUN = ("hbm tt zap_v=2000.0: short_peak_a=1.2073, peak_rail_v=3.0798, ring_count=0, finger_spread_pct=0.09693\n"
       "row hbm_typical, met: 3.079758 V (at most 5) at tt zap_v=2000.0\n")


class Sentence(unittest.TestCase):
    def test_known_run(self):
        self.assertEqual(sentence(RUN, ROW),
                         "A 2 kV HBM zap at tt peaks the rail at 3.08 V, against a limit of 5.0 V.")

    def test_missing_figure_fails(self):
        with self.assertRaises(ZapError):
            sentence(RUN.replace("peak_rail_v=3.0798, ", ""), ROW)

    def test_run_that_printed_nothing_fails(self):
        with self.assertRaises(ZapError):
            sentence("", ROW)

    def test_limit_comes_from_the_locked_row(self):
        row = limit_row("signoff/patch.limits.toml", "hbm_typical")
        self.assertEqual((row["figure"], row["max"], row["unit"]), ("hbm.peak_rail_v", 5.0, "V"))


if __name__ == "__main__":
    unittest.main()
