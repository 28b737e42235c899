import io
import math
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np
from scipy.integrate import solve_ivp

from model import bench, equations, spice
from model.equations import ModelError, Source

HBM = Source(capacitance=100e-12, inductance=8.9e-6, resistance=1.5e3, charge_v=2000.0)


def series_rlc_peak_current(source, shunt_ohm):
    """Peak current of the HBM capacitor into a resistor, from the overdamped series RLC."""
    # i(t) = V0 / (L (s1 - s2)) (exp(s1 t) - exp(s2 t)), with s = -a +- sqrt(a^2 - w0^2)
    damping = (source.resistance + shunt_ohm) / (2 * source.inductance)
    natural = 1 / math.sqrt(source.inductance * source.capacitance)
    root = math.sqrt(damping ** 2 - natural ** 2)
    slow, fast = -damping + root, -damping - root
    peak_s = math.log(fast / slow) / (slow - fast)
    return source.charge_v / (source.inductance * (slow - fast)) * (math.exp(slow * peak_s) - math.exp(fast * peak_s))


def followed_recovery(time_constant, threshold_v, held_v, released_v):
    """Time for a rail that stays at the held level or a threshold above N2 to reach released_v, integrated."""
    # dN2/dt = (V_rail - N2) / (R2 C2), with V_rail = max(V_hold, N2 + V_tp)
    def rate(_, state):
        return [(max(held_v, state[0] + threshold_v) - state[0]) / time_constant]

    def released(_, state):
        return max(held_v, state[0] + threshold_v) - released_v
    released.terminal = True

    solved = solve_ivp(rate, (0.0, 100 * time_constant), [0.0], events=released, rtol=1e-10, atol=1e-12,
                       max_step=time_constant / 100)
    return float(solved.t_events[0][0])


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in sample) for sample in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


class Zap(unittest.TestCase):

    def test_resistor_shunt_follows_the_series_rlc(self):
        # 2.5 Ohm and 1 pF give 2.5 ps, so the rail is the shunt's drop at the current peak:
        # 2.5 Ohm times 1.2055 A.
        shunt_ohm = 2.5
        expected = shunt_ohm * series_rlc_peak_current(HBM, shunt_ohm)
        time, rail = equations.zap(HBM, 1e-12, lambda rail_v: rail_v / shunt_ohm, coupling_ratio=1.0)
        self.assertAlmostEqual(equations.peak(rail), expected, delta=expected * 0.002)
        self.assertAlmostEqual(time[rail.argmax()], 20.9e-9, delta=1e-9)

    def test_peak_scales_with_the_shunt(self):
        # A shunt of twice the resistance gives about twice the rail, so a lost factor shows.
        small = equations.peak(equations.zap(HBM, 1e-12, lambda rail_v: rail_v / 2.5, 1.0)[1])
        large = equations.peak(equations.zap(HBM, 1e-12, lambda rail_v: rail_v / 5.0, 1.0)[1])
        self.assertAlmostEqual(large / small, 5.0 / 2.5 * series_rlc_peak_current(HBM, 5.0)
                               / series_rlc_peak_current(HBM, 2.5), places=3)

    def test_coupled_gate_halves_the_shunt_at_first(self):
        # With GATE at half the rail a resistor shunt carries half its current, so the rail doubles
        # while the charge on 1 pF is still small against the shunt's current.
        full_time, full = equations.zap(HBM, 1e-12, lambda rail_v: rail_v / 2.5, 1.0, run_s=2e-9)
        half_time, half = equations.zap(HBM, 1e-12, lambda rail_v: rail_v / 2.5, 0.5, run_s=2e-9)
        at = 0.8e-9
        self.assertAlmostEqual(np.interp(at, half_time, half) / np.interp(at, full_time, full), 2.0, delta=0.02)

    def test_time_increases(self):
        time, _ = equations.zap(HBM, 1e-12, lambda rail_v: rail_v / 2.5, 0.8, run_s=5e-9)
        self.assertTrue(np.all(np.diff(time) > 0))

    def test_bad_parameters_fail(self):
        with self.assertRaises(ModelError):
            equations.zap(HBM, 0.0, lambda rail_v: rail_v, 1.0)
        with self.assertRaises(ModelError):
            equations.zap(HBM, 1e-12, lambda rail_v: rail_v, 0.0)


class NegativeZap(unittest.TestCase):

    def test_resistor_clamp_follows_the_series_rlc(self):
        # A -2 kV charge into 2.5 Ohm gives the positive zap's rail with its sign turned.
        source = Source(capacitance=100e-12, inductance=8.9e-6, resistance=1.5e3, charge_v=-2000.0)
        expected = -2.5 * series_rlc_peak_current(HBM, 2.5)
        time, rail = equations.negative_zap(source, 1e-12, lambda depth_v: depth_v / 2.5)
        self.assertAlmostEqual(equations.lowest(rail), expected, delta=abs(expected) * 0.002)
        self.assertAlmostEqual(time[rail.argmin()], 20.9e-9, delta=1e-9)

    def test_lowest_rail_scales_with_the_clamp(self):
        source = Source(capacitance=100e-12, inductance=8.9e-6, resistance=1.5e3, charge_v=-2000.0)
        small = equations.lowest(equations.negative_zap(source, 1e-12, lambda depth_v: depth_v / 2.5)[1])
        large = equations.lowest(equations.negative_zap(source, 1e-12, lambda depth_v: depth_v / 5.0)[1])
        self.assertAlmostEqual(large / small, 5.0 / 2.5 * series_rlc_peak_current(HBM, 5.0)
                               / series_rlc_peak_current(HBM, 2.5), places=3)

    def test_positive_charge_fails(self):
        with self.assertRaises(ModelError):
            equations.negative_zap(HBM, 1e-12, lambda depth_v: depth_v / 2.5)

    def test_lowest_and_peak_in_both_orders(self):
        self.assertEqual(equations.lowest([1.0, -3.0, 2.0]), -3.0)
        self.assertEqual(equations.lowest([2.0, -3.0, 1.0]), -3.0)
        with self.assertRaises(ModelError):
            equations.lowest([])


class Fit(unittest.TestCase):

    def test_line_with_a_known_slope(self):
        current = np.linspace(0.1, 2.5, 50)
        ripple = 0.001 * (-1) ** np.arange(50)
        slope, intercept = equations.fit_line(current, 1.1 + 1.6 * current + ripple)
        self.assertAlmostEqual(slope, 1.6, delta=2e-3)
        self.assertAlmostEqual(intercept, 1.1, delta=3e-3)

    def test_shunt_table_and_its_line_above(self):
        # Below 1 V nothing flows, above it 2 Ohm: the fitted slope and the line above the table.
        rail_v = np.linspace(0.0, 7.0, 701)
        current = np.clip((rail_v - 1.0) / 2.0, 0.0, None) + 1e-9 * rail_v
        shunt = equations.shunt_curve(rail_v, current, top_a=2.5)
        self.assertAlmostEqual(shunt.on_ohm, 2.0, places=6)
        self.assertAlmostEqual(shunt.current[-1], 2.5, places=6)
        self.assertAlmostEqual(float(shunt(3.0)), 1.0, places=6)
        self.assertAlmostEqual(float(shunt(8.0)), 3.5, places=6)
        self.assertEqual(float(shunt(-1.0)), 0.0)

    def test_table_that_steps_back_is_cleaned(self):
        rail_v = np.concatenate([np.linspace(0, 5, 60), [4.9, 5.2], np.linspace(5.3, 6, 10)])
        current = rail_v / 2.0
        shunt = equations.shunt_curve(rail_v, current)
        self.assertTrue(np.all(np.diff(shunt.voltage) > 0))
        self.assertAlmostEqual(shunt.on_ohm, 2.0, places=6)

    def test_table_without_current_fails(self):
        with self.assertRaises(ModelError):
            equations.shunt_curve(np.linspace(0, 5, 100), np.zeros(100))

    def test_short_table_fails(self):
        with self.assertRaises(ModelError):
            equations.shunt_curve([0.0, 1.0, 2.0], [0.0, 0.5, 1.0])

    def test_threshold_of_a_square_law_device(self):
        # linear region: I = k ((Vg - Vt) Vds - Vds^2 / 2), so the extrapolation returns Vt
        gate_v = np.linspace(0.0, 3.3, 331)
        drain_v, threshold = 0.05, 0.7
        drain_a = np.where(gate_v > threshold, 1e-4 * ((gate_v - threshold) * drain_v - drain_v ** 2 / 2), 0.0)
        drain_a = np.maximum(drain_a, 0.0) * (1 - 0.05 * gate_v)
        self.assertAlmostEqual(equations.extrapolated_threshold(gate_v, drain_a, drain_v), threshold, delta=0.02)

    def test_threshold_of_a_dead_device_fails(self):
        with self.assertRaises(ModelError):
            equations.extrapolated_threshold(np.linspace(0, 3.3, 100), np.zeros(100), 0.05)


class Release(unittest.TestCase):

    def test_one_time_constant(self):
        # DET reaches 1 - 1/e of the held rail after one R C.
        held = 0.9
        self.assertAlmostEqual(equations.hold_time(1e6, 1e-12, held * (1 - math.exp(-1)), held), 1e-6, places=12)

    def test_threshold_above_the_held_rail_never_releases(self):
        self.assertEqual(equations.hold_time(1e6, 1e-12, 0.95, 0.9), math.inf)

    def test_garbled_hold_fails(self):
        with self.assertRaises(ModelError):
            equations.hold_time(1e6, 1e-12, math.nan, 0.9)
        with self.assertRaises(ModelError):
            equations.hold_time(0.0, 1e-12, 0.7, 0.9)

    def test_recovery_worked_by_hand(self):
        # 1 MOhm and 1 pF, V_tp = 0.5 V, held at 1.0 V, released at 3.0 V:
        # N2 waits 1 us ln(1.0 / 0.5) = 0.693 us, and the rail then rises 2.0 V at 0.5 V/us in 4 us.
        self.assertAlmostEqual(equations.recovery_time(1e6, 1e-12, 0.5, 1.0, 3.0), (math.log(2) + 4) * 1e-6, places=15)

    def test_recovery_follows_the_integrated_follower(self):
        # the tt figures: 259 kOhm and 3.05 pF, V_tp = 0.64 V, held at 0.89 V, released at 0.9 of 3.3 V
        expected = followed_recovery(259e3 * 3.05e-12, 0.64, 0.89, 2.97)
        self.assertAlmostEqual(equations.recovery_time(259e3, 3.05e-12, 0.64, 0.89, 2.97), expected, delta=expected * 1e-4)

    def test_recovery_with_threshold_and_held_rail_exchanged(self):
        # With V_tp above the held rail, N2 needs no wait and the rail rises from V_tp: 2.0 V at 1 V/us.
        self.assertAlmostEqual(equations.recovery_time(1e6, 1e-12, 1.0, 0.5, 3.0), 2e-6, places=15)
        self.assertAlmostEqual(equations.recovery_time(1e6, 1e-12, 1.0, 0.5, 3.0),
                               followed_recovery(1e-6, 1.0, 0.5, 3.0), delta=2e-10)
        self.assertAlmostEqual(equations.recovery_time(1e6, 1e-12, 0.5, 1.0, 3.0),
                               followed_recovery(1e-6, 0.5, 1.0, 3.0), delta=5e-10)

    def test_recovery_with_resistance_and_capacitance_exchanged(self):
        self.assertEqual(equations.recovery_time(2.6e5, 3e-12, 0.64, 0.89, 2.97),
                         equations.recovery_time(3e-12, 2.6e5, 0.64, 0.89, 2.97))

    def test_garbled_recovery_fails(self):
        for arguments in ((1e6, 1e-12, 0.0, 1.0, 3.0), (1e6, 1e-12, -0.5, 1.0, 3.0), (1e6, 1e-12, math.nan, 1.0, 3.0),
                          (0.0, 1e-12, 0.5, 1.0, 3.0), (1e6, -1e-12, 0.5, 1.0, 3.0), (1e6, 1e-12, 0.5, math.inf, 3.0)):
            with self.subTest(arguments=arguments), self.assertRaises(ModelError):
                equations.recovery_time(*arguments)

    def test_release_below_the_start_fails(self):
        with self.assertRaisesRegex(ModelError, "not above the recovery's start"):
            equations.recovery_time(1e6, 1e-12, 0.5, 1.0, 0.9)
        with self.assertRaisesRegex(ModelError, "not above the recovery's start"):
            equations.recovery_time(1e6, 1e-12, 3.5, 1.0, 3.0)

    def test_release_is_the_hold_then_the_recovery(self):
        hold = equations.hold_time(1e6, 1e-12, 0.9 * (1 - math.exp(-1)), 0.9)
        recovery = equations.recovery_time(1e6, 1e-12, 0.5, 0.9, 3.0)
        self.assertAlmostEqual(equations.release_time(hold, recovery), 1e-6 + recovery, places=15)

    def test_held_rail_of_a_resistor_shunt(self):
        # 3.3 V through 100 Ohm into 10 Ohm: 0.3 V
        self.assertAlmostEqual(equations.held_rail(lambda rail_v: rail_v / 10.0, 3.3, 100.0), 0.3, places=5)

    def test_standby_power(self):
        self.assertAlmostEqual(equations.standby_power(3.3, 0.2e-9), 0.66e-9, places=18)


class BlockResults(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_columns_by_name(self):
        write_table(self.path / "t.txt", ["time", "v(rail_on)", "ion"], [[0, 1, 2], [0, 1, 2], [0, 0.5, 1]])
        rail, current = spice.columns(self.path / "t.txt", ["v(rail_on)", "ion"])
        self.assertEqual(current, [0.0, 0.5, 1.0])

    def test_missing_table_fails(self):
        with self.assertRaisesRegex(ModelError, "no such waveform file"):
            spice.columns(self.path / "none.txt", ["ion"])

    def test_missing_column_fails(self):
        write_table(self.path / "t.txt", ["time", "v(rail_on)"], [[0, 1, 2], [0, 1, 2]])
        with self.assertRaisesRegex(ModelError, "no column ion"):
            spice.columns(self.path / "t.txt", ["ion"])

    def test_garbled_table_fails(self):
        (self.path / "t.txt").write_text("time ion\n0 0\n1e-9 nan\n2e-9 0.2\n")
        with self.assertRaisesRegex(ModelError, "not finite"):
            spice.columns(self.path / "t.txt", ["ion"])
        (self.path / "t.txt").write_text("time ion\n0 0\n1e-9 0.1 0.3\n2e-9 0.2\n")
        with self.assertRaisesRegex(ModelError, "fields"):
            spice.columns(self.path / "t.txt", ["ion"])

    def test_figures_from_a_log(self):
        log = "peak_rail_v         =  3.080008e+00 at=  2.044923e-08\ngate_ratio_1ns = 0.841575\n"
        self.assertEqual(spice.figures(log, ["peak_rail_v", "gate_ratio_1ns"], "hbm"),
                         {"peak_rail_v": 3.080008, "gate_ratio_1ns": 0.841575})

    def test_missing_or_failed_figure_fails(self):
        with self.assertRaisesRegex(ModelError, "no line 'leak_na = number'"):
            spice.figures("on_ohm = 2.5\n", ["leak_na"], "shunt_iv")
        with self.assertRaisesRegex(ModelError, "not a number"):
            spice.figures("leak_na = failed\n", ["leak_na"], "shunt_iv")

    def test_log_errors_are_found(self):
        self.assertTrue(spice.ERRORS.search("Error: measure  slope failed:"))
        self.assertTrue(spice.ERRORS.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9"))
        self.assertTrue(spice.FAILED_MEASURE.search(" meas tran short_10 when i(vshort)=0.1 failed!"))
        self.assertFalse(spice.ERRORS.search("peak_rail_v         =  3.080008e+00 at=  2.044923e-08"))

    def test_deck_takes_the_netlist_for_its_cells(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt patch_shunt GATE VDD VSS\n.ends patch_shunt\n")
        deck = spice.deck_from_bench(spice.BENCHES / "shunt_iv.sp", "/run/header.spice", netlist)
        lines = deck.splitlines()
        self.assertEqual(lines[1:3], [".include /run/header.spice", f".include {netlist}"])
        self.assertNotIn("../ip/patch_shunt.sp", deck)

    def test_deck_keeps_the_top_level_and_the_source(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt patch_shunt GATE VDD VSS\n.ends patch_shunt\n")
        deck = spice.deck_from_bench(spice.BENCHES / "hbm.sp", "/run/header.spice", netlist, {"zap_v": "4000"})
        self.assertIn(f".include {spice.ROOT / 'ip' / 'patch_clamp.sp'}", deck)
        self.assertIn(f".include {spice.BENCHES / 'hbm_source.inc'}", deck)
        self.assertIn(".param zap_v=4000", deck)

    def test_deck_without_the_parameter_fails(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt patch_shunt GATE VDD VSS\n.ends patch_shunt\n")
        with self.assertRaisesRegex(ModelError, "no .param line for zap_v"):
            spice.deck_from_bench(spice.BENCHES / "shunt_iv.sp", "/run/header.spice", netlist, {"zap_v": "4000"})

    def test_driver_nmos_on_det(self):
        netlist = (".subckt patch_driver DET EN GATE VDD VSS\n"
                   "XP1 N1 DET X1 X1 sg13_hv_pmos w=5u l=0.45u\n"
                   "XN1 N1 DET VSS VSS sg13_hv_nmos\n+ w=0.3u l=10u\n"
                   "XN2 N2 N1 VSS VSS sg13_hv_nmos w=10u l=0.45u\n.ends patch_driver\n")
        self.assertEqual(spice.gate_devices(netlist, "patch_driver", "sg13_hv_nmos", "DET"),
                         [("N1", "VSS", "VSS", "w=0.3u l=10u")])

    def test_threshold_deck_takes_an_exchanged_device(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt patch_driver DET EN GATE VDD VSS\n"
                           "X3 VSS DET a_12_7# VSS sg13_hv_nmos ad=1p w=0.3u l=10u\n.ends patch_driver\n")
        deck = bench.threshold_deck(netlist, "/run/header.spice", 3.3)
        self.assertIn("XINV1_0 DRAIN GATE 0 0 sg13_hv_nmos ad=1p w=0.3u l=10u", deck)
        self.assertIn("dc vgate 0 3.3 0.01", deck)

    def test_threshold_deck_without_the_device_fails(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt patch_driver DET EN GATE VDD VSS\n"
                           "XN1 N1 DET X9 VSS sg13_hv_nmos w=0.3u l=10u\n.ends patch_driver\n")
        with self.assertRaisesRegex(ModelError, "not from VSS"):
            bench.threshold_deck(netlist, "/run/header.spice", 3.3)
        netlist.write_text(".subckt patch_driver DET EN GATE VDD VSS\n.ends patch_driver\n")
        with self.assertRaisesRegex(ModelError, "no sg13_hv_nmos with its gate on DET"):
            bench.threshold_deck(netlist, "/run/header.spice", 3.3)

    def test_inverter2_deck_from_the_schematic(self):
        # the driver's own devices: XR2 between VDD and N2, not XRB on BOOST or XRF on SENSE
        deck = bench.inverter2_deck(spice.ROOT / "ip" / "patch_driver.sp", "/run/header.spice", 3.3)
        self.assertIn("XR2_0 RAIL_RES N2_RES 0 rhigh w=0.5u l=12.77u b=5", deck)
        self.assertIn("XR2_CAP_0 NODE NODE 0 rhigh w=0.5u l=12.77u b=5", deck)
        self.assertIn("XC2_0 NODE 0 cap_cmim w=45u l=45u", deck)
        self.assertNotIn("XR2_1", deck)
        self.assertNotIn("XC2_1", deck)
        self.assertIn("VRAIL_RES RAIL_RES 0 3.3", deck)

    def test_inverter2_deck_takes_renamed_exchanged_and_split_parts(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt patch_driver DET EN GATE VDD VSS\n"
                           "X4 N2 VDD VSS rhigh l=12.77u w=0.5u b=5 ps=0.18u\n"
                           "X7 VSS N2 cap_cmim l=45u w=22.5u\n"
                           "X8 N2 VSS cap_cmim l=45u w=22.5u\n"
                           "X9 VDD BOOST VSS rhigh l=20u w=0.5u\n.ends patch_driver\n")
        deck = bench.inverter2_deck(netlist, "/run/header.spice", 3.0)
        self.assertIn("XR2_0 N2_RES RAIL_RES 0 rhigh l=12.77u w=0.5u b=5 ps=0.18u", deck)
        self.assertIn("XC2_0 0 NODE cap_cmim l=45u w=22.5u", deck)
        self.assertIn("XC2_1 NODE 0 cap_cmim l=45u w=22.5u", deck)
        self.assertNotIn("l=20u", deck)

    def test_inverter2_deck_without_its_devices_fails(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt patch_driver DET EN GATE VDD VSS\n"
                           "XC2 N2 VSS cap_cmim w=45u l=45u\n.ends patch_driver\n")
        with self.assertRaisesRegex(ModelError, "no rhigh between N2 and VDD"):
            bench.inverter2_deck(netlist, "/run/header.spice", 3.3)
        netlist.write_text(".subckt patch_driver DET EN GATE VDD VSS\n"
                           "XR2 VDD N2 VSS rhigh w=0.5u l=12.77u b=5\n.ends patch_driver\n")
        with self.assertRaisesRegex(ModelError, "no cap_cmim between N2 and VSS"):
            bench.inverter2_deck(netlist, "/run/header.spice", 3.3)
        netlist.write_text(".subckt patch_driver DET EN GATE VDD VSS\n"
                           "XR2 VDD N2 VDD rhigh w=0.5u l=12.77u b=5\nXC2 N2 VSS cap_cmim w=45u l=45u\n.ends patch_driver\n")
        with self.assertRaisesRegex(ModelError, "bulk on VDD, not on VSS"):
            bench.inverter2_deck(netlist, "/run/header.spice", 3.3)

    def test_inverter3_threshold_deck_from_the_schematic(self):
        # INV3's PMOS alone among the PMOS with their gates on N2
        deck = bench.inverter3_threshold_deck(spice.ROOT / "ip" / "patch_driver.sp", "/run/header.spice", 3.3)
        self.assertIn("XINV3_0 DRAIN GATE 0 0 sg13_hv_pmos w=200u l=0.45u ng=20", deck)
        self.assertNotIn("XINV3_1", deck)
        self.assertIn("dc vgate 0 3.3 0.01", deck)

    def test_inverter3_threshold_deck_takes_exchanged_parts(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt patch_driver DET EN GATE VDD VSS\n"
                           "X1 VDD N2 GATE VDD sg13_hv_pmos ad=2p w=10u l=0.45u\n"
                           "X2 GATE N2 VDD VDD sg13_hv_pmos ad=2p w=10u l=0.45u\n"
                           "X3 a_5_9# N2 VDD VDD sg13_hv_pmos w=1u l=2u\n"
                           "X5 GATE N2 VSS VSS sg13_hv_nmos w=2u l=0.45u\n.ends patch_driver\n")
        deck = bench.inverter3_threshold_deck(netlist, "/run/header.spice", 3.6)
        self.assertIn("XINV3_0 DRAIN GATE 0 0 sg13_hv_pmos ad=2p w=10u l=0.45u", deck)
        self.assertIn("XINV3_1 DRAIN GATE 0 0 sg13_hv_pmos ad=2p w=10u l=0.45u", deck)
        self.assertNotIn("XINV3_2", deck)

    def test_inverter3_threshold_deck_without_the_device_fails(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt patch_driver DET EN GATE VDD VSS\n"
                           "XP3 GATE BOOST VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20\n.ends patch_driver\n")
        with self.assertRaisesRegex(ModelError, "no sg13_hv_pmos from VDD to GATE with its gate on N2"):
            bench.inverter3_threshold_deck(netlist, "/run/header.spice", 3.3)
        netlist.write_text(".subckt patch_driver DET EN GATE VDD VSS\n"
                           "XP3 GATE N2 VDD VSS sg13_hv_pmos w=200u l=0.45u ng=20\n.ends patch_driver\n")
        with self.assertRaisesRegex(ModelError, "bulk on VSS, not on VDD"):
            bench.inverter3_threshold_deck(netlist, "/run/header.spice", 3.3)

    def test_device_lines_without_parameters_or_with_continuations(self):
        netlist = (".subckt patch_driver DET EN GATE VDD VSS\n"
                   "XR2 VDD N2 VSS rhigh\n+ w=0.5u l=12.77u b=5\nXC2 N2 VSS cap_cmim\n.ends patch_driver\n")
        self.assertEqual(spice.instances(netlist, "patch_driver", "rhigh"), [(["VDD", "N2", "VSS"], "w=0.5u l=12.77u b=5")])
        self.assertEqual(spice.instances(netlist, "patch_driver", "cap_cmim"), [(["N2", "VSS"], "")])

    def test_hbm_source_from_its_subcircuit(self):
        source = bench.hbm_source(2000.0)
        self.assertAlmostEqual(source.capacitance, 100e-12, places=20)
        self.assertAlmostEqual(source.inductance, 8.9e-6, places=15)
        self.assertAlmostEqual(source.resistance, 1.5e3, places=9)

    def test_spice_numbers(self):
        self.assertAlmostEqual(spice.spice_number("8.9u"), 8.9e-6, places=15)
        self.assertAlmostEqual(spice.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(spice.spice_number("100pF"), 100e-12, places=20)
        with self.assertRaises(ModelError):
            spice.spice_number("ten")

    def test_bench_outside_signoff_fails_plainly(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        errors = io.StringIO()
        with mock.patch.dict(os.environ, environment, clear=True), redirect_stderr(errors), redirect_stdout(io.StringIO()):
            self.assertEqual(bench.main(), 1)
        self.assertIn("SIGNOFF_DIR is not set", errors.getvalue())

    def test_run_outside_signoff_fails_plainly(self):
        with mock.patch.dict(os.environ, {"SPICE_USERINIT_DIR": str(self.path)}):
            with self.assertRaisesRegex(ModelError, "no .spiceinit"):
                spice.run("title\n.end\n", self.path, "empty")


if __name__ == "__main__":
    unittest.main()
