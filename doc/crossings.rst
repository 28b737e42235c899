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
4 at a time, and took 756.45 s of user CPU and 196.65 s of wall time.
Every value comes from ``signoff sim crossings/crossings.toml``, the row's bench at the
corner in the second column, on the netlist in the last column.

.. csv-table:: Rows at the crossings
   :header-rows: 1

   row,where,value,unit,netlist
   hbm_typical,fast_hot_low,2.972851,V,configured
   hbm_typical,slow_cold_long,3.28579,V,configured
   hbm_typical,slow_hot_long,3.467979,V,configured
   hbm_typical,fast_cold_short,2.786146,V,configured
   hbm_typical,fast_hot_short,2.973855,V,configured
   hbm_peak,fast_hot_low,2.972851,V,configured
   hbm_peak,slow_cold_long,3.28579,V,configured
   hbm_peak,slow_hot_long,3.467979,V,configured
   hbm_peak,fast_cold_short,2.786146,V,configured
   hbm_peak,fast_hot_short,2.973855,V,configured
   hbm_stability,fast_hot_low,0.0,,configured
   hbm_stability,slow_cold_long,0.0,,configured
   hbm_stability,slow_hot_long,0.0,,configured
   hbm_stability,fast_cold_short,0.0,,configured
   hbm_stability,fast_hot_short,0.0,,configured
   hbm_window,fast_hot_low,5244.01,ns,configured
   hbm_window,slow_cold_long,2675.78,ns,configured
   hbm_window,slow_hot_long,3494.98,ns,configured
   hbm_window,fast_cold_short,2347.56,ns,configured
   hbm_window,fast_hot_short,2911.18,ns,configured
   ramp_current,fast_hot_low vdd=3.6,0.0182926,uA,configured
   ramp_current,slow_cold_long vdd=3.6,3.08015e-06,uA,configured
   ramp_current,slow_hot_long vdd=3.6,0.000693206,uA,configured
   ramp_current,fast_cold_short vdd=3.6,0.00018793,uA,configured
   ramp_current,fast_hot_short vdd=3.6,0.0181766,uA,configured
   finger_balance,fast_hot_low,0.12,%,configured
   finger_balance,slow_cold_long,0.07849,%,configured
   finger_balance,slow_hot_long,0.09678,%,configured
   finger_balance,fast_cold_short,0.0988,%,configured
   finger_balance,fast_hot_short,0.12,%,configured
   disable_release,fast_hot_low,136.723,ns,configured
   disable_release,slow_cold_long,121.474,ns,configured
   disable_release,slow_hot_long,133.855,ns,configured
   disable_release,fast_cold_short,91.8622,ns,configured
   disable_release,fast_hot_short,104.423,ns,configured
   disable_pull,fast_hot_low,9.34425,nA,configured
   disable_pull,slow_cold_long,9.88611,nA,configured
   disable_pull,slow_hot_long,7.91815,nA,configured
   disable_pull,fast_cold_short,17.3146,nA,configured
   disable_pull,fast_hot_short,13.8918,nA,configured
   enable_settle,fast_hot_low,429.051,us,configured
   enable_settle,slow_cold_long,504.689,us,configured
   enable_settle,slow_hot_long,573.811,us,configured
   enable_settle,fast_cold_short,236.607,us,configured
   enable_settle,fast_hot_short,271.531,us,configured
   entry_pull,fast_hot_low,9.34435,nA,configured
   entry_pull,slow_cold_long,9.88612,nA,configured
   entry_pull,slow_hot_long,7.91828,nA,configured
   entry_pull,fast_cold_short,17.3146,nA,configured
   entry_pull,fast_hot_short,13.8918,nA,configured
   enable_hold,fast_hot_low,0.999878,,configured
   enable_hold,slow_cold_long,0.999872,,configured
   enable_hold,slow_hot_long,0.999984,,configured
   enable_hold,fast_cold_short,0.999939,,configured
   enable_hold,fast_hot_short,0.99994,,configured
   window_release,fast_hot_low,5.89178,us,configured
   window_release,slow_cold_long,3.61337,us,configured
   window_release,slow_hot_long,4.14163,us,configured
   window_release,fast_cold_short,2.68481,us,configured
   window_release,fast_hot_short,3.17101,us,configured
   driver_vt_budget,fast_hot_low,1.14192,V,configured
   driver_vt_budget,slow_cold_long,1.461846,V,configured
   driver_vt_budget,slow_hot_long,1.327722,V,configured
   driver_vt_budget,fast_cold_short,1.379971,V,configured
   driver_vt_budget,fast_hot_short,1.226049,V,configured
   shunt_rail_budget,fast_hot_low,2.959852,V,configured
   shunt_rail_budget,slow_cold_long,3.269415,V,configured
   shunt_rail_budget,slow_hot_long,3.450285,V,configured
   shunt_rail_budget,fast_cold_short,2.773144,V,configured
   shunt_rail_budget,fast_hot_short,2.959852,V,configured

The verdicts as ``signoff sim`` printed them:

::

   row hbm_typical, met: 3.467979 V (at most 5) at slow_hot_long; 5 values from 2.7861 to 3.468
   row hbm_peak, met: 3.467979 V (at most 5) at slow_hot_long; 5 values from 2.7861 to 3.468
   row hbm_stability, met: 0 (at most 2) at fast_hot_low; 5 values from 0 to 0
   row hbm_window, met: 2347.56 ns (at least 450) at fast_cold_short; 5 values from 2347.6 to 5244
   row ramp_current, met: 0.0182926 uA (at most 100) at fast_hot_low vdd=3.6; 5 values from 3.0802e-06 to 0.018293
   row finger_balance, met: 0.12 % (at most 20) at fast_hot_low; 5 values from 0.07849 to 0.12
   row disable_release, met: 136.723 ns (at most 200) at fast_hot_low; 5 values from 91.862 to 136.72
   row disable_pull, met: 17.3146 nA (at most 20) at fast_cold_short; 5 values from 7.9181 to 17.315
   row enable_settle, met: 573.811 us (at most 1000) at slow_hot_long; 5 values from 236.61 to 573.81
   row entry_pull, met: 17.3146 nA (at most 20) at fast_cold_short; 5 values from 7.9183 to 17.315
   row enable_hold, met: 0.999872 (at least 0.9) at slow_cold_long; 5 values from 0.99987 to 0.99998
   row window_release, met: 5.89178 us (at most 10) at fast_hot_low; 5 values from 2.6848 to 5.8918
   row driver_vt_budget, met: 1.14192 V (at least 1.1, at most 1.6) at fast_hot_low; 5 values from 1.1419 to 1.4618
   row shunt_rail_budget, met: 3.450285 V (at most 3.5) at slow_hot_long; 5 values from 2.7731 to 3.4503

Every figure that the benches printed, named by bench and corner:

::

   hbm fast_hot_low: short_peak_a=1.2075, short_10=5.6374e-10, short_90=1.0564e-08, source_rise_ns=9.9999, peak_rail_v=2.9729, source_peak_a=1.2058, vdd_1ns=1.5755, gate_1ns=1.3413, gate_ratio_1ns=0.85131, gate_3ns_v=1.9264, en_lag_peak_v=0.1604, shunt_peak_a=1.2055, ring_count=0, finger_spread_pct=0.12
   hbm slow_cold_long: short_peak_a=1.2074, short_10=5.6347e-10, short_90=1.0567e-08, source_rise_ns=10.004, peak_rail_v=3.2858, source_peak_a=1.2054, vdd_1ns=1.7156, gate_1ns=1.4753, gate_ratio_1ns=0.85992, gate_3ns_v=2.0828, en_lag_peak_v=0.17719, shunt_peak_a=1.2045, ring_count=0, finger_spread_pct=0.07849
   hbm slow_hot_long: short_peak_a=1.2075, short_10=5.6366e-10, short_90=1.0573e-08, source_rise_ns=10.01, peak_rail_v=3.468, source_peak_a=1.2055, vdd_1ns=1.7963, gate_1ns=1.5303, gate_ratio_1ns=0.85193, gate_3ns_v=2.1974, en_lag_peak_v=0.19318, shunt_peak_a=1.2045, ring_count=0, finger_spread_pct=0.09678
   hbm fast_cold_short: short_peak_a=1.2074, short_10=5.6363e-10, short_90=1.0579e-08, source_rise_ns=10.015, peak_rail_v=2.7861, source_peak_a=1.2058, vdd_1ns=1.5048, gate_1ns=1.286, gate_ratio_1ns=0.85461, gate_3ns_v=1.8088, en_lag_peak_v=0.15587, shunt_peak_a=1.2055, ring_count=0, finger_spread_pct=0.0988
   hbm fast_hot_short: short_peak_a=1.2075, short_10=5.6361e-10, short_90=1.0575e-08, source_rise_ns=10.011, peak_rail_v=2.9739, source_peak_a=1.2058, vdd_1ns=1.5848, gate_1ns=1.3408, gate_ratio_1ns=0.84606, gate_3ns_v=1.9267, en_lag_peak_v=0.17023, shunt_peak_a=1.2054, ring_count=0, finger_spread_pct=0.12
   window fast_hot_low: level_v=2.7, vdd_50n=0.80701, tail_dip=3, late_peak=3, late_dip=0.80374, hold=5.244e-06, last_rise=5.8918e-06, on_ns=5244, release_us=5.8918, vt_v=1.2346
   window slow_cold_long: level_v=2.7, vdd_50n=0.96474, tail_dip=3, late_peak=3, late_dip=0.96487, hold=2.6758e-06, last_rise=3.6134e-06, on_ns=2675.8, release_us=3.6134, vt_v=1.5823
   window slow_hot_long: level_v=2.7, vdd_50n=0.94857, tail_dip=3, late_peak=3, late_dip=0.9486, hold=3.495e-06, last_rise=4.1416e-06, on_ns=3495, release_us=4.1416, vt_v=1.4084
   window fast_cold_short: level_v=3.24, vdd_50n=0.8574, tail_dip=3.6, late_peak=3.6, late_dip=0.85748, hold=2.3476e-06, last_rise=2.6848e-06, on_ns=2347.6, release_us=2.6848, vt_v=1.479
   window fast_hot_short: level_v=3.24, vdd_50n=0.84441, tail_dip=3.6, late_peak=3.6, late_dip=0.83838, hold=2.9112e-06, last_rise=3.171e-06, on_ns=2911.2, release_us=3.171, vt_v=1.2934
   ramp fast_hot_low vdd=3.6: peak_shunt=1.8293e-08, peak_shunt_ua=0.018293, low_until=4.1681e-06, gate_low_peak_v=0.043136
   ramp slow_cold_long vdd=3.6: peak_shunt=3.0801e-12, peak_shunt_ua=3.0802e-06, low_until=4.1681e-06, gate_low_peak_v=0.036143
   ramp slow_hot_long vdd=3.6: peak_shunt=6.9321e-10, peak_shunt_ua=0.00069321, low_until=4.1681e-06, gate_low_peak_v=0.03701
   ramp fast_cold_short vdd=3.6: peak_shunt=1.8793e-10, peak_shunt_ua=0.00018793, low_until=4.1679e-06, gate_low_peak_v=0.024995
   ramp fast_hot_short vdd=3.6: peak_shunt=1.8177e-08, peak_shunt_ua=0.018177, low_until=4.1679e-06, gate_low_peak_v=0.025454
   disable fast_hot_low: shunt_peak=0.021756, shunt_peak_ma=21.756, off=1.3672e-07, off_ns=136.72, recharge=2.448e-08, recharge_ns=24.48
   disable slow_cold_long: shunt_peak=0.020161, shunt_peak_ma=20.161, off=1.2147e-07, off_ns=121.47, recharge=3.1973e-08, recharge_ns=31.973
   disable slow_hot_long: shunt_peak=0.020326, shunt_peak_ma=20.326, off=1.3385e-07, off_ns=133.85, recharge=2.8072e-08, recharge_ns=28.072
   disable fast_cold_short: shunt_peak=0.027209, shunt_peak_ma=27.209, off=9.1862e-08, off_ns=91.862, recharge=2.0411e-08, recharge_ns=20.411
   disable fast_hot_short: shunt_peak=0.027336, shunt_peak_ma=27.336, off=1.0442e-07, off_ns=104.42, recharge=1.8219e-08, recharge_ns=18.219
   enable_settle fast_hot_low: pull=9.3442e-09, pull_na=9.3443, level_v=2.7, en_end_v=3, settled=0.0024291, settle_us=429.05
   enable_settle slow_cold_long: pull=9.8861e-09, pull_na=9.8861, level_v=2.7, en_end_v=3, settled=0.0025047, settle_us=504.69
   enable_settle slow_hot_long: pull=7.9181e-09, pull_na=7.9181, level_v=2.7, en_end_v=3, settled=0.0025738, settle_us=573.81
   enable_settle fast_cold_short: pull=1.7315e-08, pull_na=17.315, level_v=3.24, en_end_v=3.6, settled=0.0022366, settle_us=236.61
   enable_settle fast_hot_short: pull=1.3892e-08, pull_na=13.892, level_v=3.24, en_end_v=3.6, settled=0.0022715, settle_us=271.53
   enable_toggle fast_hot_low: pull=9.3443e-09, entry_pull_na=9.3444, en_end_v=2.9996, vdd_end_v=3, en_held=0.99988
   enable_toggle slow_cold_long: pull=9.8861e-09, entry_pull_na=9.8861, en_end_v=2.9996, vdd_end_v=3, en_held=0.99987
   enable_toggle slow_hot_long: pull=7.9183e-09, entry_pull_na=7.9183, en_end_v=3, vdd_end_v=3, en_held=0.99998
   enable_toggle fast_cold_short: pull=1.7315e-08, entry_pull_na=17.315, en_end_v=3.5998, vdd_end_v=3.6, en_held=0.99994
   enable_toggle fast_hot_short: pull=1.3892e-08, entry_pull_na=13.892, en_end_v=3.5998, vdd_end_v=3.6, en_held=0.99994
   driver_threshold fast_hot_low: vt_v=1.1419, vdd_v=2.9991
   driver_threshold slow_cold_long: vt_v=1.4618, vdd_v=2.999
   driver_threshold slow_hot_long: vt_v=1.3277, vdd_v=2.9992
   driver_threshold fast_cold_short: vt_v=1.38, vdd_v=3.5986
   driver_threshold fast_hot_short: vt_v=1.226, vdd_v=3.5988
   shunt_iv fast_hot_low: rail_0a4_v=1.7145, rail_1a2_v=2.9599, on_ohm=2.4665, peak_a=2.8898, leak=1.3712e-08, leak_na=13.712
   shunt_iv slow_cold_long: rail_0a4_v=1.8552, rail_1a2_v=3.2694, on_ohm=2.7245, peak_a=2.7975, leak=2.7312e-12, leak_na=0.0027312
   shunt_iv slow_hot_long: rail_0a4_v=1.9525, rail_1a2_v=3.4503, on_ohm=2.8752, peak_a=2.7514, leak=5.2554e-10, leak_na=0.52553
   shunt_iv fast_cold_short: rail_0a4_v=1.6163, rail_1a2_v=2.7731, on_ohm=2.311, peak_a=2.9386, leak=1.9085e-10, leak_na=0.19085
   shunt_iv fast_hot_short: rail_0a4_v=1.7145, rail_1a2_v=2.9599, on_ohm=2.4665, peak_a=2.8898, leak=1.84e-08, leak_na=18.4
   Not a sign-off. Configured netlists; runs in build/crossings/run/spec
