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
2 at a time, and took 683.62 s of user CPU and 345.77 s of wall time.
Every value comes from ``signoff sim crossings/crossings.toml``, the row's bench at the
corner in the second column, on the netlist in the last column.

.. csv-table:: Rows at the crossings
   :header-rows: 1

   row,where,value,unit,netlist
   hbm_typical,fast_hot_low,2.972977,V,schematic
   hbm_typical,slow_cold_long,3.286471,V,schematic
   hbm_typical,slow_hot_long,3.467892,V,schematic
   hbm_typical,fast_cold_short,2.786294,V,schematic
   hbm_typical,fast_hot_short,2.973826,V,schematic
   hbm_peak,fast_hot_low,2.972977,V,schematic
   hbm_peak,slow_cold_long,3.286471,V,schematic
   hbm_peak,slow_hot_long,3.467892,V,schematic
   hbm_peak,fast_cold_short,2.786294,V,schematic
   hbm_peak,fast_hot_short,2.973826,V,schematic
   hbm_stability,fast_hot_low,0.0,,schematic
   hbm_stability,slow_cold_long,0.0,,schematic
   hbm_stability,slow_hot_long,0.0,,schematic
   hbm_stability,fast_cold_short,0.0,,schematic
   hbm_stability,fast_hot_short,0.0,,schematic
   hbm_window,fast_hot_low,5376.88,ns,schematic
   hbm_window,slow_cold_long,2717.95,ns,schematic
   hbm_window,slow_hot_long,3550.76,ns,schematic
   hbm_window,fast_cold_short,2426.27,ns,schematic
   hbm_window,fast_hot_short,2952.74,ns,schematic
   ramp_current,fast_hot_low vdd=3.6,0.0182926,uA,schematic
   ramp_current,slow_cold_long vdd=3.6,3.08015e-06,uA,schematic
   ramp_current,slow_hot_long vdd=3.6,0.000693207,uA,schematic
   ramp_current,fast_cold_short vdd=3.6,0.00018793,uA,schematic
   ramp_current,fast_hot_short vdd=3.6,0.0181767,uA,schematic
   finger_balance,fast_hot_low,0.12,%,schematic
   finger_balance,slow_cold_long,0.07847,%,schematic
   finger_balance,slow_hot_long,0.09677,%,schematic
   finger_balance,fast_cold_short,0.09879,%,schematic
   finger_balance,fast_hot_short,0.12,%,schematic
   disable_release,fast_hot_low,137.291,ns,schematic
   disable_release,slow_cold_long,123.797,ns,schematic
   disable_release,slow_hot_long,134.495,ns,schematic
   disable_release,fast_cold_short,92.6087,ns,schematic
   disable_release,fast_hot_short,104.973,ns,schematic
   window_release,fast_hot_low,5.97068,us,schematic
   window_release,slow_cold_long,3.68368,us,schematic
   window_release,slow_hot_long,4.21162,us,schematic
   window_release,fast_cold_short,2.73104,us,schematic
   window_release,fast_hot_short,3.21629,us,schematic
   driver_vt_budget,fast_hot_low,1.14192,V,configured
   driver_vt_budget,slow_cold_long,1.461889,V,configured
   driver_vt_budget,slow_hot_long,1.327698,V,configured
   driver_vt_budget,fast_cold_short,1.379967,V,configured
   driver_vt_budget,fast_hot_short,1.226065,V,configured
   shunt_rail_budget,fast_hot_low,2.959852,V,configured
   shunt_rail_budget,slow_cold_long,3.269415,V,configured
   shunt_rail_budget,slow_hot_long,3.450285,V,configured
   shunt_rail_budget,fast_cold_short,2.773144,V,configured
   shunt_rail_budget,fast_hot_short,2.959852,V,configured

The verdicts as ``signoff sim`` printed them:

::

   row hbm_typical, met on the schematic: 3.467892 V (at most 5) at slow_hot_long; 5 values from 2.7863 to 3.4679
   row hbm_peak, met on the schematic: 3.467892 V (at most 5) at slow_hot_long; 5 values from 2.7863 to 3.4679
   row hbm_stability, met on the schematic: 0 (at most 2) at fast_hot_low; 5 values from 0 to 0
   row hbm_window, met on the schematic: 2426.27 ns (at least 450) at fast_cold_short; 5 values from 2426.3 to 5376.9
   row ramp_current, met on the schematic: 0.0182926 uA (at most 100) at fast_hot_low vdd=3.6; 5 values from 3.0802e-06 to 0.018293
   row finger_balance, met on the schematic: 0.12 % (at most 20) at fast_hot_low; 5 values from 0.07847 to 0.12
   row disable_release, met on the schematic: 137.291 ns (at most 200) at fast_hot_low; 5 values from 92.609 to 137.29
   row disable_pull, not measured: 1 of 5 runs gave no value: at slow_hot_long, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00253665, timestep = 1.25e-18: trouble with node "xdut.det", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_settle/slow_hot_long/run.log
   row enable_settle, not measured: 1 of 5 runs gave no value: at slow_hot_long, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00253665, timestep = 1.25e-18: trouble with node "xdut.det", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_settle/slow_hot_long/run.log
   row entry_pull, not measured: 1 of 5 runs gave no value: at fast_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0012, timestep = 1.25e-18: trouble with node "xdut.det", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_toggle/fast_hot_low/run.log
   row enable_hold, not measured: 1 of 5 runs gave no value: at fast_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0012, timestep = 1.25e-18: trouble with node "xdut.det", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_toggle/fast_hot_low/run.log
   row window_release, met on the schematic: 5.97068 us (at most 10) at fast_hot_low; 5 values from 2.731 to 5.9707
   row driver_vt_budget, met: 1.14192 V (at least 1.1, at most 1.6) at fast_hot_low; 5 values from 1.1419 to 1.4619
   row shunt_rail_budget, met: 3.450285 V (at most 3.5) at slow_hot_long; 5 values from 2.7731 to 3.4503

Every figure that the benches printed, named by bench and corner:

::

   hbm fast_hot_low: short_peak_a=1.2075, short_10=5.6358e-10, short_90=1.0566e-08, source_rise_ns=10.002, peak_rail_v=2.973, source_peak_a=1.2057, vdd_1ns=1.587, gate_1ns=1.3376, gate_ratio_1ns=0.84286, gate_3ns_v=1.9248, en_lag_peak_v=0.14845, shunt_peak_a=1.2055, ring_count=0, finger_spread_pct=0.12
   hbm slow_cold_long: short_peak_a=1.2076, short_10=5.6352e-10, short_90=1.0568e-08, source_rise_ns=10.005, peak_rail_v=3.2865, source_peak_a=1.2057, vdd_1ns=1.7282, gate_1ns=1.4759, gate_ratio_1ns=0.85399, gate_3ns_v=2.0789, en_lag_peak_v=0.16365, shunt_peak_a=1.2054, ring_count=0, finger_spread_pct=0.07847
   hbm slow_hot_long: short_peak_a=1.2075, short_10=5.6357e-10, short_90=1.0566e-08, source_rise_ns=10.002, peak_rail_v=3.4679, source_peak_a=1.2055, vdd_1ns=1.81, gate_1ns=1.5287, gate_ratio_1ns=0.84458, gate_3ns_v=2.1969, en_lag_peak_v=0.1785, shunt_peak_a=1.2049, ring_count=0, finger_spread_pct=0.09677
   hbm fast_cold_short: short_peak_a=1.2076, short_10=5.6366e-10, short_90=1.0548e-08, source_rise_ns=9.9839, peak_rail_v=2.7863, source_peak_a=1.2059, vdd_1ns=1.5151, gate_1ns=1.2834, gate_ratio_1ns=0.8471, gate_3ns_v=1.8085, en_lag_peak_v=0.14082, shunt_peak_a=1.2059, ring_count=0, finger_spread_pct=0.09879
   hbm fast_hot_short: short_peak_a=1.2076, short_10=5.6367e-10, short_90=1.0548e-08, source_rise_ns=9.9848, peak_rail_v=2.9738, source_peak_a=1.2058, vdd_1ns=1.5956, gate_1ns=1.3384, gate_ratio_1ns=0.8388, gate_3ns_v=1.9267, en_lag_peak_v=0.15404, shunt_peak_a=1.2055, ring_count=0, finger_spread_pct=0.12
   window fast_hot_low: level_v=2.7, vdd_50n=0.807, tail_dip=3, late_peak=3, late_dip=0.80373, hold=5.3769e-06, last_rise=5.9707e-06, on_ns=5376.9, release_us=5.9707, vt_v=1.2127
   window slow_cold_long: level_v=2.7, vdd_50n=0.96474, tail_dip=3, late_peak=3, late_dip=0.96491, hold=2.7179e-06, last_rise=3.6837e-06, on_ns=2717.9, release_us=3.6837, vt_v=1.5853
   window slow_hot_long: level_v=2.7, vdd_50n=0.94857, tail_dip=3, late_peak=3, late_dip=0.94868, hold=3.5508e-06, last_rise=4.2116e-06, on_ns=3550.8, release_us=4.2116, vt_v=1.4132
   window fast_cold_short: level_v=3.24, vdd_50n=0.85739, tail_dip=3.6, late_peak=3.6, late_dip=0.85776, hold=2.4263e-06, last_rise=2.731e-06, on_ns=2426.3, release_us=2.731, vt_v=1.449
   window fast_hot_short: level_v=3.24, vdd_50n=0.8444, tail_dip=3.6, late_peak=3.6, late_dip=0.83837, hold=2.9527e-06, last_rise=3.2163e-06, on_ns=2952.7, release_us=3.2163, vt_v=1.2979
   ramp fast_hot_low vdd=3.6: peak_shunt=1.8293e-08, peak_shunt_ua=0.018293, low_until=4.1681e-06, gate_low_peak_v=0.043131
   ramp slow_cold_long vdd=3.6: peak_shunt=3.0801e-12, peak_shunt_ua=3.0802e-06, low_until=4.1682e-06, gate_low_peak_v=0.036141
   ramp slow_hot_long vdd=3.6: peak_shunt=6.9321e-10, peak_shunt_ua=0.00069321, low_until=4.1681e-06, gate_low_peak_v=0.037009
   ramp fast_cold_short vdd=3.6: peak_shunt=1.8793e-10, peak_shunt_ua=0.00018793, low_until=4.1679e-06, gate_low_peak_v=0.024994
   ramp fast_hot_short vdd=3.6: peak_shunt=1.8177e-08, peak_shunt_ua=0.018177, low_until=4.1679e-06, gate_low_peak_v=0.025454
   disable fast_hot_low: shunt_peak=0.021758, shunt_peak_ma=21.758, off=1.3729e-07, off_ns=137.29, recharge=2.4915e-08, recharge_ns=24.915
   disable slow_cold_long: shunt_peak=0.020165, shunt_peak_ma=20.165, off=1.238e-07, off_ns=123.8, recharge=3.2586e-08, recharge_ns=32.586
   disable slow_hot_long: shunt_peak=0.020329, shunt_peak_ma=20.329, off=1.3449e-07, off_ns=134.5, recharge=2.842e-08, recharge_ns=28.42
   disable fast_cold_short: shunt_peak=0.027208, shunt_peak_ma=27.208, off=9.2609e-08, off_ns=92.609, recharge=2.0676e-08, recharge_ns=20.676
   disable fast_hot_short: shunt_peak=0.027338, shunt_peak_ma=27.338, off=1.0497e-07, off_ns=104.97, recharge=1.8284e-08, recharge_ns=18.284
   enable_settle fast_hot_low: pull=9.3471e-09, pull_na=9.3471, level_v=2.7, en_end_v=3, settled=0.0024122, settle_us=412.25
   enable_settle slow_cold_long: pull=9.8861e-09, pull_na=9.8861, level_v=2.7, en_end_v=3, settled=0.002484, settle_us=484.05
   enable_settle slow_hot_long: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00253665, timestep = 1.25e-18: trouble with node "xdut.det", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_settle/slow_hot_long/run.log
   enable_settle fast_cold_short: pull=1.7317e-08, pull_na=17.317, level_v=3.24, en_end_v=3.6, settled=0.0022263, settle_us=226.35
   enable_settle fast_hot_short: pull=1.3899e-08, pull_na=13.899, level_v=3.24, en_end_v=3.6, settled=0.0022596, settle_us=259.62
   enable_toggle fast_hot_low: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0012, timestep = 1.25e-18: trouble with node "xdut.det", tran simulation(s) aborted and 1 more; see build/crossings/run/spec/enable_toggle/fast_hot_low/run.log
   enable_toggle slow_cold_long: pull=9.8861e-09, entry_pull_na=9.8861, en_end_v=2.9996, vdd_end_v=3, en_held=0.99987
   enable_toggle slow_hot_long: pull=7.9183e-09, entry_pull_na=7.9183, en_end_v=2.9999, vdd_end_v=3, en_held=0.99998
   enable_toggle fast_cold_short: pull=1.7317e-08, entry_pull_na=17.317, en_end_v=3.5998, vdd_end_v=3.6, en_held=0.99994
   enable_toggle fast_hot_short: pull=1.3899e-08, entry_pull_na=13.899, en_end_v=3.5998, vdd_end_v=3.6, en_held=0.99994
   driver_threshold fast_hot_low: vt_v=1.1419, vdd_v=2.9991
   driver_threshold slow_cold_long: vt_v=1.4619, vdd_v=2.9991
   driver_threshold slow_hot_long: vt_v=1.3277, vdd_v=2.9992
   driver_threshold fast_cold_short: vt_v=1.38, vdd_v=3.5986
   driver_threshold fast_hot_short: vt_v=1.2261, vdd_v=3.5988
   shunt_iv fast_hot_low: rail_0a4_v=1.7145, rail_1a2_v=2.9599, on_ohm=2.4665, peak_a=2.8898, leak=1.3712e-08, leak_na=13.712
   shunt_iv slow_cold_long: rail_0a4_v=1.8552, rail_1a2_v=3.2694, on_ohm=2.7245, peak_a=2.7975, leak=2.7312e-12, leak_na=0.0027312
   shunt_iv slow_hot_long: rail_0a4_v=1.9525, rail_1a2_v=3.4503, on_ohm=2.8752, peak_a=2.7514, leak=5.2554e-10, leak_na=0.52553
   shunt_iv fast_cold_short: rail_0a4_v=1.6163, rail_1a2_v=2.7731, on_ohm=2.311, peak_a=2.9386, leak=1.9085e-10, leak_na=0.19085
   shunt_iv fast_hot_short: rail_0a4_v=1.7145, rail_1a2_v=2.9599, on_ohm=2.4665, peak_a=2.8898, leak=1.84e-08, leak_na=18.4
   Not a sign-off. Schematic of patch_enable; runs in build/crossings/run/spec
