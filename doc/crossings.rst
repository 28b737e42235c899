.. Written by make crossings from crossings/crossings_head.rst and its run. Do not edit.

Crossings
=========

The five corners of the specification pair slow transistors with the short RC at 3.0 V and fast transistors with the long RC at 3.6 V. Those pairs are the worst cases for the HBM zap and for the supply ramp, but the supply and temperature ranges allow three more crossings that the corners skip. Each block's shortest bench is run once at these crossings, outside CI, by ``make crossings``. The run is not part of the sign-off, and its results are recorded below, failures too.

Corners
-------

hbt has no effect on the clamp, which has no bipolar devices. It follows the process as it does in the five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - res and cap
     - Crossing
   * - fast_hot_low
     - ff
     - 3.0 V
     - 70 C
     - wcs
     - fast and hot at low supply, otherwise as fast_hot
   * - slow_cold_long
     - ss
     - 3.0 V
     - 0 C
     - wcs
     - slow transistors with the long RC
   * - slow_hot_long
     - ss
     - 3.0 V
     - 70 C
     - wcs
     - slow transistors with the long RC
   * - fast_cold_short
     - ff
     - 3.6 V
     - 0 C
     - bcs
     - fast transistors with the short RC
   * - fast_hot_short
     - ff
     - 3.6 V
     - 70 C
     - bcs
     - fast transistors with the short RC

Benches and rows
----------------

The configuration ``crossings/crossings.toml`` lies outside ``signoff/``, because CI runs every configuration there whole. It includes ``signoff/patch.toml``, so its cells, netlists, benches and rows are those of the sign-off, and each row below is the locked row itself, with the specification's limit. ``signoff sim --corner`` runs every row of the chosen benches at the five crossings in place of the row's own corners. hbm_typical is therefore judged at the crossings as well, where it holds the same figure as hbm_peak. ramp_current keeps its own supply of 3.6 V at every corner.

The driver and the shunt have no row of the specification on their own benches, so the configuration adds their design budgets as two rows of its own.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Rows
     - Limit
   * - RC detector
     - window
     - hbm_window (locked)
     - on_ns at least 450 ns
   * - Enable gate
     - disable
     - disable_release (project)
     - off_ns at most 200 ns
   * - Enable gate
     - enable_settle
     - enable_settle and disable_pull (project)
     - settle_us at most 1,000 us, pull_na at most 20 nA
   * - Enable gate
     - enable_toggle
     - entry_pull and enable_hold (project)
     - entry_pull_na at most 20 nA, en_held at least 0.9
   * - Driver
     - driver_threshold
     - driver_vt_budget (crossings only)
     - V_T from 1.1 to 1.6 V, the budget of the design review (finding R4)
   * - Shunt
     - shunt_iv
     - shunt_rail_budget (crossings only)
     - rail at 1.2 A at most 3.5 V, the budget for the rail at the current peak on the schematic
   * - Whole clamp
     - hbm
     - hbm_typical, hbm_peak, hbm_stability and finger_balance (locked)
     - peak rail at most 5.0 V, at most 2 rail maxima, finger spread at most 20 %
   * - Whole clamp
     - ramp
     - ramp_current (locked)
     - peak shunt current at most 100 uA at 3.6 V

The benches are listed once, in ``CROSSINGS_BENCHES`` of the Makefile. A bench that ``signoff/patch.toml`` defines joins the run by adding its name there, and its rows come with it. The configuration serves only ``make crossings``, because a whole ``signoff run`` of it would repeat the sign-off at all ten corners.

Results
-------

The tables below are written by ``make crossings`` from what ``signoff sim`` left in
its run folder. Do not edit them by hand. The run made 40 ngspice runs with
4 at a time, and took 438.73 s of user CPU and 112.81 s of wall time.
Every value comes from ``signoff sim crossings/crossings.toml``, the row's bench at the
corner in the second column, on the netlist in the last column.

.. csv-table:: Rows at the crossings
   :header-rows: 1

   row,where,value,unit,netlist
   hbm_typical,fast_hot_low,2.973042,V,schematic
   hbm_typical,slow_cold_long,3.285946,V,schematic
   hbm_typical,slow_hot_long,3.467799,V,schematic
   hbm_typical,fast_cold_short,2.786441,V,schematic
   hbm_typical,fast_hot_short,2.97404,V,schematic
   hbm_peak,fast_hot_low,2.973042,V,schematic
   hbm_peak,slow_cold_long,3.285946,V,schematic
   hbm_peak,slow_hot_long,3.467799,V,schematic
   hbm_peak,fast_cold_short,2.786441,V,schematic
   hbm_peak,fast_hot_short,2.97404,V,schematic
   hbm_stability,fast_hot_low,0.0,,schematic
   hbm_stability,slow_cold_long,0.0,,schematic
   hbm_stability,slow_hot_long,0.0,,schematic
   hbm_stability,fast_cold_short,0.0,,schematic
   hbm_stability,fast_hot_short,0.0,,schematic
   hbm_window,fast_hot_low,5497.82,ns,schematic
   hbm_window,slow_cold_long,3060.22,ns,schematic
   hbm_window,slow_hot_long,3794.3,ns,schematic
   hbm_window,fast_cold_short,2588.03,ns,schematic
   hbm_window,fast_hot_short,3012.31,ns,schematic
   ramp_current,fast_hot_low vdd=3.6,0.0182923,uA,schematic
   ramp_current,slow_cold_long vdd=3.6,3.07998e-06,uA,schematic
   ramp_current,slow_hot_long vdd=3.6,0.000693171,uA,schematic
   ramp_current,fast_cold_short vdd=3.6,0.000187925,uA,schematic
   ramp_current,fast_hot_short vdd=3.6,0.0181763,uA,schematic
   finger_balance,fast_hot_low,0.12,%,schematic
   finger_balance,slow_cold_long,0.07848,%,schematic
   finger_balance,slow_hot_long,0.09677,%,schematic
   finger_balance,fast_cold_short,0.09879,%,schematic
   finger_balance,fast_hot_short,0.12,%,schematic
   disable_release,fast_hot_low,136.016,ns,schematic
   disable_release,slow_cold_long,119.231,ns,schematic
   disable_release,slow_hot_long,133.516,ns,schematic
   disable_release,fast_cold_short,92.0417,ns,schematic
   disable_release,fast_hot_short,103.976,ns,schematic
   disable_pull,fast_hot_low,9.34707,nA,schematic
   disable_pull,slow_cold_long,9.88611,nA,schematic
   disable_pull,slow_hot_long,7.91815,nA,schematic
   disable_pull,fast_cold_short,17.3174,nA,schematic
   disable_pull,fast_hot_short,13.8994,nA,schematic
   enable_settle,fast_hot_low,412.206,us,schematic
   enable_settle,slow_cold_long,483.996,us,schematic
   enable_settle,slow_hot_long,550.286,us,schematic
   enable_settle,fast_cold_short,226.349,us,schematic
   enable_settle,fast_hot_short,258.442,us,schematic
   window_release,fast_hot_low,6.122,us,schematic
   window_release,slow_cold_long,3.98239,us,schematic
   window_release,slow_hot_long,4.42233,us,schematic
   window_release,fast_cold_short,2.88548,us,schematic
   window_release,fast_hot_short,3.26877,us,schematic
   driver_vt_budget,fast_hot_low,1.141677,V,schematic
   driver_vt_budget,slow_cold_long,1.461026,V,schematic
   driver_vt_budget,slow_hot_long,1.327034,V,schematic
   driver_vt_budget,fast_cold_short,1.379877,V,schematic
   driver_vt_budget,fast_hot_short,1.225991,V,schematic
   shunt_rail_budget,fast_hot_low,2.959852,V,configured
   shunt_rail_budget,slow_cold_long,3.269415,V,configured
   shunt_rail_budget,slow_hot_long,3.450285,V,configured
   shunt_rail_budget,fast_cold_short,2.773144,V,configured
   shunt_rail_budget,fast_hot_short,2.959852,V,configured

The verdicts as ``signoff sim`` printed them:

::

   row hbm_typical, met on the schematic: 3.467799 V (at most 5) at slow_hot_long; 5 values from 2.7864 to 3.4678
   row hbm_peak, met on the schematic: 3.467799 V (at most 5) at slow_hot_long; 5 values from 2.7864 to 3.4678
   row hbm_stability, met on the schematic: 0 (at most 2) at fast_hot_low; 5 values from 0 to 0
   row hbm_window, met on the schematic: 2588.03 ns (at least 450) at fast_cold_short; 5 values from 2588 to 5497.8
   row ramp_current, met on the schematic: 0.0182923 uA (at most 100) at fast_hot_low vdd=3.6; 5 values from 3.08e-06 to 0.018292
   row finger_balance, met on the schematic: 0.12 % (at most 20) at fast_hot_low; 5 values from 0.07848 to 0.12
   row disable_release, met on the schematic: 136.016 ns (at most 200) at fast_hot_low; 5 values from 92.042 to 136.02
   row disable_pull, met on the schematic: 17.3174 nA (at most 20) at fast_cold_short; 5 values from 7.9181 to 17.317
   row enable_settle, met on the schematic: 550.286 us (at most 1000) at slow_hot_long; 5 values from 226.35 to 550.29
   row entry_pull, not measured: 3 of 5 runs gave no value: at fast_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0012, timestep = 1.25e-18: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_toggle/fast_hot_low/run.log
   row enable_hold, not measured: 3 of 5 runs gave no value: at fast_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0012, timestep = 1.25e-18: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_toggle/fast_hot_low/run.log
   row window_release, met on the schematic: 6.122 us (at most 10) at fast_hot_low; 5 values from 2.8855 to 6.122
   row driver_vt_budget, met on the schematic: 1.141677 V (at least 1.1, at most 1.6) at fast_hot_low; 5 values from 1.1417 to 1.461
   row shunt_rail_budget, met: 3.450285 V (at most 3.5) at slow_hot_long; 5 values from 2.7731 to 3.4503

Every figure that the benches printed, named by bench and corner:

::

   hbm fast_hot_low: short_peak_a=1.2076, short_10=5.6337e-10, short_90=1.0566e-08, source_rise_ns=10.003, peak_rail_v=2.973, source_peak_a=1.2058, vdd_1ns=1.5952, gate_1ns=1.3374, gate_ratio_1ns=0.83838, gate_3ns_v=1.9257, en_lag_peak_v=0.1429, shunt_peak_a=1.2058, ring_count=0, finger_spread_pct=0.12
   hbm slow_cold_long: short_peak_a=1.2075, short_10=5.6357e-10, short_90=1.0556e-08, source_rise_ns=9.9927, peak_rail_v=3.2859, source_peak_a=1.2056, vdd_1ns=1.7371, gate_1ns=1.4751, gate_ratio_1ns=0.84918, gate_3ns_v=2.0795, en_lag_peak_v=0.15704, shunt_peak_a=1.2052, ring_count=0, finger_spread_pct=0.07848
   hbm slow_hot_long: short_peak_a=1.2075, short_10=5.6353e-10, short_90=1.0559e-08, source_rise_ns=9.9954, peak_rail_v=3.4678, source_peak_a=1.2054, vdd_1ns=1.818, gate_1ns=1.5283, gate_ratio_1ns=0.84068, gate_3ns_v=2.1976, en_lag_peak_v=0.17184, shunt_peak_a=1.2049, ring_count=0, finger_spread_pct=0.09677
   hbm fast_cold_short: short_peak_a=1.2076, short_10=5.6334e-10, short_90=1.0572e-08, source_rise_ns=10.008, peak_rail_v=2.7864, source_peak_a=1.2059, vdd_1ns=1.5279, gate_1ns=1.2828, gate_ratio_1ns=0.83961, gate_3ns_v=1.8081, en_lag_peak_v=0.13463, shunt_peak_a=1.2059, ring_count=0, finger_spread_pct=0.09879
   hbm fast_hot_short: short_peak_a=1.2076, short_10=5.6337e-10, short_90=1.057e-08, source_rise_ns=10.007, peak_rail_v=2.974, source_peak_a=1.2058, vdd_1ns=1.6076, gate_1ns=1.3375, gate_ratio_1ns=0.83196, gate_3ns_v=1.925, en_lag_peak_v=0.14761, shunt_peak_a=1.2058, ring_count=0, finger_spread_pct=0.12
   window fast_hot_low: level_v=2.7, vdd_50n=0.80766, tail_dip=3, late_peak=3, late_dip=0.8037, hold=5.4978e-06, last_rise=6.122e-06, on_ns=5497.8, release_us=6.122, vt_v=1.2141
   window slow_cold_long: level_v=2.7, vdd_50n=0.96633, tail_dip=3, late_peak=3, late_dip=0.96642, hold=3.0602e-06, last_rise=3.9824e-06, on_ns=3060.2, release_us=3.9824, vt_v=1.5547
   window slow_hot_long: level_v=2.7, vdd_50n=0.9495, tail_dip=3, late_peak=3, late_dip=0.94954, hold=3.7943e-06, last_rise=4.4223e-06, on_ns=3794.3, release_us=4.4223, vt_v=1.3914
   window fast_cold_short: level_v=3.24, vdd_50n=0.85947, tail_dip=3.6, late_peak=3.6, late_dip=0.85952, hold=2.588e-06, last_rise=2.8855e-06, on_ns=2588, release_us=2.8855, vt_v=1.4458
   window fast_hot_short: level_v=3.24, vdd_50n=0.84532, tail_dip=3.6, late_peak=3.6, late_dip=0.83826, hold=3.0123e-06, last_rise=3.2688e-06, on_ns=3012.3, release_us=3.2688, vt_v=1.2966
   ramp fast_hot_low vdd=3.6: peak_shunt=1.8292e-08, peak_shunt_ua=0.018292, low_until=4.1681e-06, gate_low_peak_v=0.042701
   ramp slow_cold_long vdd=3.6: peak_shunt=3.08e-12, peak_shunt_ua=3.08e-06, low_until=4.1681e-06, gate_low_peak_v=0.036059
   ramp slow_hot_long vdd=3.6: peak_shunt=6.9317e-10, peak_shunt_ua=0.00069317, low_until=4.1681e-06, gate_low_peak_v=0.036926
   ramp fast_cold_short vdd=3.6: peak_shunt=1.8792e-10, peak_shunt_ua=0.00018793, low_until=4.1679e-06, gate_low_peak_v=0.024942
   ramp fast_hot_short vdd=3.6: peak_shunt=1.8176e-08, peak_shunt_ua=0.018176, low_until=4.1679e-06, gate_low_peak_v=0.025413
   disable fast_hot_low: shunt_peak=0.021742, shunt_peak_ma=21.742, off=1.3602e-07, off_ns=136.02, recharge=2.4143e-08, recharge_ns=24.143
   disable slow_cold_long: shunt_peak=0.020129, shunt_peak_ma=20.129, off=1.1923e-07, off_ns=119.23, recharge=3.1575e-08, recharge_ns=31.575
   disable slow_hot_long: shunt_peak=0.020308, shunt_peak_ma=20.308, off=1.3352e-07, off_ns=133.52, recharge=2.791e-08, recharge_ns=27.91
   disable fast_cold_short: shunt_peak=0.027152, shunt_peak_ma=27.152, off=9.2042e-08, off_ns=92.042, recharge=1.9596e-08, recharge_ns=19.596
   disable fast_hot_short: shunt_peak=0.027311, shunt_peak_ma=27.311, off=1.0398e-07, off_ns=103.98, recharge=1.7849e-08, recharge_ns=17.849
   enable_settle fast_hot_low: pull=9.3471e-09, pull_na=9.3471, level_v=2.7, en_end_v=3, settled=0.0024122, settle_us=412.21
   enable_settle slow_cold_long: pull=9.8861e-09, pull_na=9.8861, level_v=2.7, en_end_v=3, settled=0.002484, settle_us=484
   enable_settle slow_hot_long: pull=7.9182e-09, pull_na=7.9181, level_v=2.7, en_end_v=3, settled=0.0025503, settle_us=550.29
   enable_settle fast_cold_short: pull=1.7317e-08, pull_na=17.317, level_v=3.24, en_end_v=3.6, settled=0.0022263, settle_us=226.35
   enable_settle fast_hot_short: pull=1.3899e-08, pull_na=13.899, level_v=3.24, en_end_v=3.6, settled=0.0022584, settle_us=258.44
   enable_toggle fast_hot_low: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0012, timestep = 1.25e-18: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_toggle/fast_hot_low/run.log
   enable_toggle slow_cold_long: pull=9.8861e-09, entry_pull_na=9.8861, en_end_v=2.9996, vdd_end_v=3, en_held=0.99987
   enable_toggle slow_hot_long: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0012, timestep = 1.25e-18: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_toggle/slow_hot_long/run.log
   enable_toggle fast_cold_short: pull=1.7317e-08, entry_pull_na=17.317, en_end_v=3.5998, vdd_end_v=3.6, en_held=0.99994
   enable_toggle fast_hot_short: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0012, timestep = 1.25e-18: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_toggle/fast_hot_short/run.log
   driver_threshold fast_hot_low: vt_v=1.1417, vdd_v=2.9991
   driver_threshold slow_cold_long: vt_v=1.461, vdd_v=2.9991
   driver_threshold slow_hot_long: vt_v=1.327, vdd_v=2.9992
   driver_threshold fast_cold_short: vt_v=1.3799, vdd_v=3.5986
   driver_threshold fast_hot_short: vt_v=1.226, vdd_v=3.5988
   shunt_iv fast_hot_low: rail_0a4_v=1.7145, rail_1a2_v=2.9599, on_ohm=2.4665, peak_a=2.8898, leak=1.3712e-08, leak_na=13.712
   shunt_iv slow_cold_long: rail_0a4_v=1.8552, rail_1a2_v=3.2694, on_ohm=2.7245, peak_a=2.7975, leak=2.7312e-12, leak_na=0.0027312
   shunt_iv slow_hot_long: rail_0a4_v=1.9525, rail_1a2_v=3.4503, on_ohm=2.8752, peak_a=2.7514, leak=5.2554e-10, leak_na=0.52553
   shunt_iv fast_cold_short: rail_0a4_v=1.6163, rail_1a2_v=2.7731, on_ohm=2.311, peak_a=2.9386, leak=1.9085e-10, leak_na=0.19085
   shunt_iv fast_hot_short: rail_0a4_v=1.7145, rail_1a2_v=2.9599, on_ohm=2.4665, peak_a=2.8898, leak=1.84e-08, leak_na=18.4
   Not a sign-off. Schematic of patch_detector, patch_enable, patch_driver; runs in build/crossings/run/spec
