import tempfile
import unittest
from pathlib import Path

from plots.results import ResultsError, main, markers, read_values, significant, table, worse


class WorstFigure(unittest.TestCase):
    def test_upper_limit_takes_the_larger_in_both_orders(self):
        row = {"max": 5.0}
        self.assertEqual(worse(row, 3.1, 3.4), 3.4)
        self.assertEqual(worse(row, 3.4, 3.1), 3.4)

    def test_lower_limit_takes_the_smaller_in_both_orders(self):
        row = {"min": 450.0}
        self.assertEqual(worse(row, 1336.0, 2588.0), 1336.0)
        self.assertEqual(worse(row, 2588.0, 1336.0), 1336.0)


class Values(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, name, text):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def test_missing_run_fails(self):
        with self.assertRaises(ResultsError):
            read_values(self.folder / "none.csv")

    def test_garbled_value_fails(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nhbm_peak,tt,high,V,schematic\n")
        with self.assertRaises(ResultsError):
            read_values(path)

    def test_samples_and_bias_points_fold_into_their_corner(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\n"
                                        "finger_balance_mismatch,tt sample 1,1.2,%,extracted\n"
                                        "finger_balance_mismatch,tt sample 2,1.3,%,extracted\n"
                                        "ramp_current,fast_hot vdd=3.6,0.02,uA,extracted\n")
        values = read_values(path)
        self.assertEqual(sorted(value for value, _ in values["finger_balance_mismatch"]["tt"]), [1.2, 1.3])
        self.assertEqual(values["ramp_current"]["fast_hot"], [(0.02, "extracted")])

    def test_table_shows_the_worst_sample_and_the_model(self):
        configuration = self.write("signoff/demo.toml", '[[spec]]\nname = "spread"\nfigure = "hbm.spread"\nmax = 20\n'
                                                        '[[spec]]\nname = "agreement"\nfigure = "model.error_pct"\nmax = 10\n')
        self.write("runs/demo/spec/values.csv", "row,where,value,unit,netlist\n"
                                                "spread,tt sample 1,1.3,%,extracted\n"
                                                "spread,tt sample 2,1.2,%,extracted\n"
                                                "agreement,tt,0.2,%,extracted\n")
        lines = table([configuration], self.folder / "runs")
        spread = lines.index("   * - spread (demo)")
        self.assertEqual(lines[spread + 2], "     - 1.3")
        self.assertEqual(lines[spread + 7], "     - extracted")
        agreement = lines.index("   * - agreement (demo)")
        self.assertEqual(lines[agreement + 7], "     - model")

    def test_configured_netlist_is_extracted_only_when_every_cell_is_drawn(self):
        text = ('[library]\ncells = ["one", "two"]\n[[cell]]\nname = "one"\nlayout = "one.gds"\n'
                '[[spec]]\nname = "peak"\nfigure = "hbm.peak"\nmax = 5\n')
        self.write("runs/half/spec/values.csv", "row,where,value,unit,netlist\npeak,tt,3.1,V,configured\n")
        self.write("runs/whole/spec/values.csv", "row,where,value,unit,netlist\npeak,tt,3.1,V,configured\n")
        half = self.write("signoff/half.toml", text)
        whole = self.write("signoff/whole.toml", text + '[[cell]]\nname = "two"\nlayout = "two.gds"\n')
        self.assertEqual(table([half], self.folder / "runs")[-1], "     - configured")
        self.assertEqual(table([whole], self.folder / "runs")[-1], "     - extracted")


class Units(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def row_of(self, limit, unit, figure):
        configuration = self.folder / "signoff" / "demo.toml"
        configuration.parent.mkdir(parents=True, exist_ok=True)
        configuration.write_text(f'[[spec]]\nname = "row"\nfigure = "bench.row"\n{limit}\nunit = "{unit}"\n')
        values = self.folder / "runs" / "demo" / "spec" / "values.csv"
        values.parent.mkdir(parents=True, exist_ok=True)
        values.write_text(f"row,where,value,unit,netlist\nrow,tt,{figure},{unit},extracted\n")
        lines = table([configuration], self.folder / "runs")
        start = lines.index("   * - row (demo)")
        return lines[start + 1], lines[start + 2]

    def test_current_below_a_microampere_reads_in_nanoamperes(self):
        self.assertEqual(self.row_of("max = 1", "uA", "0.0002005"), ("     - at most 1,000 nA", "     - 0.201"))

    def test_time_from_a_thousand_nanoseconds_reads_in_microseconds(self):
        self.assertEqual(self.row_of("min = 450", "ns", "2818"), ("     - at least 0.45 us", "     - 2.82"))

    def test_figure_that_reads_stays_in_its_unit(self):
        self.assertEqual(self.row_of("max = 1000", "nA", "19.85"), ("     - at most 1,000 nA", "     - 19.9"))

    def test_row_without_unit_keeps_three_digits(self):
        self.assertEqual(self.row_of("min = 0.9", "", "0.98765"), ("     - at least 0.9", "     - 0.988"))

    def test_garbled_unit_fails(self):
        with self.assertRaises(ResultsError):
            self.row_of("max = 1", "microamps", "0.0002005")

    def test_figure_that_is_no_number_fails(self):
        with self.assertRaises(ResultsError):
            significant(float("nan"))


class NamedTable(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        configuration = self.folder / "signoff" / "variant.toml"
        configuration.parent.mkdir(parents=True)
        configuration.write_text('[[spec]]\nname = "peak"\nfigure = "hbm.peak"\nmax = 2.5\nunit = "V"\n')
        values = self.folder / "runs" / "variant" / "spec" / "values.csv"
        values.parent.mkdir(parents=True)
        values.write_text("row,where,value,unit,netlist\npeak,tt,1.79,V,schematic\n")
        self.configuration = str(configuration)
        self.datasheet = self.folder / "datasheet.rst"

    def run_main(self, text):
        self.datasheet.write_text(text)
        return main([str(self.folder / "runs"), str(self.datasheet), "--table", "variant", self.configuration])

    def test_named_table_fills_its_own_markers_only(self):
        main_begin, main_end = markers()
        begin, end = markers("variant")
        text = f"{main_begin}\nold main\n{main_end}\n{begin}\nstale figures\n{end}\n"
        self.assertEqual(self.run_main(text), 0)
        written = self.datasheet.read_text()
        self.assertIn(f"{main_begin}\nold main\n{main_end}", written)
        self.assertIn("   * - peak\n     - at most 2.5 V\n     - 1.79\n", written)
        self.assertNotIn("stale figures", written)

    def test_named_table_without_its_markers_fails(self):
        main_begin, main_end = markers()
        self.assertEqual(self.run_main(f"{main_begin}\n{main_end}\n"), 1)


if __name__ == "__main__":
    unittest.main()
