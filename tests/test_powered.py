import io
import math
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

from measure.powered import figures, main
from tests.test_measure import bump, write_table

RAIL_FILE = "hbm_powered_rail.txt"
VDD = 3.3


def powered_run(folder, bumps, zap=5e-6):
    """A rail ramped to vdd, a zap at the given time, and rail bumps of (delay after the zap, height)."""
    time = [index * 2e-9 for index in range(5000)]
    source = [bump(t, zap + 20e-9, 1.2, 10e-9) for t in time]
    rail = []
    for t in time:
        level = VDD * min(t / 2e-6, 1.0)
        level += 1.5 * math.exp(-(t - zap) / 150e-9) if t >= zap else 0.0
        level += sum(bump(t, zap + delay, height, 8e-9) for delay, height in bumps)
        rail.append(level)
    write_table(Path(folder) / RAIL_FILE, ["time", "v(vdd)", "i(vhbm)"], [time, rail, source])


class PoweredRings(unittest.TestCase):

    def count(self, bumps, **keywords):
        with tempfile.TemporaryDirectory() as folder:
            powered_run(folder, bumps, **keywords)
            return figures(folder)["ring_count"]

    def test_settled_rail_has_no_maxima(self):
        self.assertEqual(self.count([]), 0)

    def test_three_rings_count_three(self):
        self.assertEqual(self.count([(200e-9, 0.3), (400e-9, 0.25), (600e-9, 0.2)]), 3)

    def test_small_ring_in_either_order(self):
        # 0.3 V counts and 0.02 V does not, whichever comes first.
        self.assertEqual(self.count([(200e-9, 0.3), (400e-9, 0.02)]), 1)
        self.assertEqual(self.count([(200e-9, 0.02), (400e-9, 0.3)]), 1)

    def test_ring_before_the_zap_is_ignored(self):
        # The bump sits 3 us before the zap, on the settled rail.
        self.assertEqual(self.count([(-3e-6, 0.3), (300e-9, 0.3)]), 1)

    def test_main_prints_the_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            powered_run(folder, [(200e-9, 0.3), (400e-9, 0.3)])
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(main([folder]), 0)
        self.assertEqual(output.getvalue(), "ring_count = 2\n")

    def assert_damage_fails(self, damage, message):
        with tempfile.TemporaryDirectory() as folder:
            powered_run(folder, [(200e-9, 0.3)])
            damage(Path(folder) / RAIL_FILE)
            with redirect_stderr(io.StringIO()) as errors, redirect_stdout(io.StringIO()) as output:
                self.assertEqual(main([folder]), 1)
        self.assertIn(message, errors.getvalue())
        self.assertEqual(output.getvalue(), "")

    def test_missing_rail_fails(self):
        self.assert_damage_fails(lambda path: path.unlink(), "no such waveform file")

    def test_garbled_line_fails(self):
        self.assert_damage_fails(lambda path: path.write_text(path.read_text().replace("e-", "x-", 1)),
                                 "is not a number")

    def test_rail_without_the_source_current_fails(self):
        def drop_current(path):
            rows = [line.split()[:2] for line in path.read_text().splitlines()]
            path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
        self.assert_damage_fails(drop_current, "not the rail voltage and the source current")

    def test_no_folder_given_fails(self):
        with redirect_stderr(io.StringIO()), mock.patch.dict("os.environ", clear=True):
            self.assertEqual(main([]), 2)


if __name__ == "__main__":
    unittest.main()
