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
     - disable_release and disable_pull (project)
     - off_ns at most 200 ns, en_pull_na at most 20 nA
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
its run folder. Do not edit them by hand. The run made 30 ngspice runs with
2 at a time, and took 118.43 s of user CPU and 61.30 s of wall time.
Every value comes from ``signoff sim crossings/crossings.toml``, the row's bench at the
corner in the second column, on the netlist in the last column.

.. csv-table:: Rows at the crossings
   :header-rows: 1

   row,where,value,unit,netlist
   hbm_typical,fast_hot_low,2.952248,V,schematic
   hbm_typical,slow_cold_long,3.269445,V,schematic
   hbm_typical,slow_hot_long,3.446957,V,schematic
   hbm_typical,fast_cold_short,2.77005,V,schematic
   hbm_typical,fast_hot_short,2.953179,V,schematic
   hbm_peak,fast_hot_low,2.952248,V,schematic
   hbm_peak,slow_cold_long,3.269445,V,schematic
   hbm_peak,slow_hot_long,3.446957,V,schematic
   hbm_peak,fast_cold_short,2.77005,V,schematic
   hbm_peak,fast_hot_short,2.953179,V,schematic
   hbm_stability,fast_hot_low,0.0,,schematic
   hbm_stability,slow_cold_long,0.0,,schematic
   hbm_stability,slow_hot_long,0.0,,schematic
   hbm_stability,fast_cold_short,0.0,,schematic
   hbm_stability,fast_hot_short,0.0,,schematic
   hbm_window,fast_hot_low,5545.14,ns,schematic
   hbm_window,slow_cold_long,3081.12,ns,schematic
   hbm_window,slow_hot_long,3817.5,ns,schematic
   hbm_window,fast_cold_short,2610.43,ns,schematic
   hbm_window,fast_hot_short,3036.81,ns,schematic
   ramp_current,fast_hot_low vdd=3.6,0.0183069,uA,schematic
   ramp_current,slow_cold_long vdd=3.6,3.08279e-06,uA,schematic
   ramp_current,slow_hot_long vdd=3.6,0.000693772,uA,schematic
   ramp_current,fast_cold_short vdd=3.6,0.000188082,uA,schematic
   ramp_current,fast_hot_short vdd=3.6,0.0181907,uA,schematic
   finger_balance,fast_hot_low,0.3695,%,schematic
   finger_balance,slow_cold_long,0.2418,%,schematic
   finger_balance,slow_hot_long,0.2982,%,schematic
   finger_balance,fast_cold_short,0.3043,%,schematic
   finger_balance,fast_hot_short,0.3695,%,schematic
   disable_release,fast_hot_low,455.161,ns,schematic
   disable_release,slow_cold_long,417.412,ns,schematic
   disable_release,slow_hot_long,448.159,ns,schematic
   disable_release,fast_cold_short,294.045,ns,schematic
   disable_release,fast_hot_short,321.424,ns,schematic
   disable_pull,fast_hot_low,0.030039,nA,schematic
   disable_pull,slow_cold_long,2.63276e-06,nA,schematic
   disable_pull,slow_hot_long,0.00123544,nA,schematic
   disable_pull,fast_cold_short,0.00350103,nA,schematic
   disable_pull,fast_hot_short,0.0421096,nA,schematic
   driver_vt_budget,fast_hot_low,1.141682,V,schematic
   driver_vt_budget,slow_cold_long,1.461004,V,schematic
   driver_vt_budget,slow_hot_long,1.327023,V,schematic
   driver_vt_budget,fast_cold_short,1.379881,V,schematic
   driver_vt_budget,fast_hot_short,1.226005,V,schematic
   shunt_rail_budget,fast_hot_low,2.939295,V,schematic
   shunt_rail_budget,slow_cold_long,3.252959,V,schematic
   shunt_rail_budget,slow_hot_long,3.429381,V,schematic
   shunt_rail_budget,fast_cold_short,2.756947,V,schematic
   shunt_rail_budget,fast_hot_short,2.939295,V,schematic

The verdicts as ``signoff sim`` printed them:

::

   row hbm_typical, met on the schematic: 3.446957 V (at most 5) at slow_hot_long; 5 values from 2.77 to 3.447
   row hbm_peak, met on the schematic: 3.446957 V (at most 5) at slow_hot_long; 5 values from 2.77 to 3.447
   row hbm_stability, met on the schematic: 0 (at most 2) at fast_hot_low; 5 values from 0 to 0
   row hbm_window, met on the schematic: 2610.43 ns (at least 450) at fast_cold_short; 5 values from 2610.4 to 5545.1
   row ramp_current, met on the schematic: 0.0183069 uA (at most 100) at fast_hot_low vdd=3.6; 5 values from 3.0828e-06 to 0.018307
   row finger_balance, met on the schematic: 0.3695 % (at most 20) at fast_hot_low; 5 values from 0.2418 to 0.3695
   row disable_release, missed on the schematic: 455.161 ns (at most 200) at fast_hot_low; 5 values from 294.05 to 455.16, 5 outside
   row disable_pull, met on the schematic: 0.0421096 nA (at most 20) at fast_hot_short; 5 values from 2.6328e-06 to 0.04211
   row driver_vt_budget, met on the schematic: 1.141682 V (at least 1.1, at most 1.6) at fast_hot_low; 5 values from 1.1417 to 1.461
   row shunt_rail_budget, met on the schematic: 3.429381 V (at most 3.5) at slow_hot_long; 5 values from 2.7569 to 3.4294

Every figure that the benches printed, named by bench and corner:

::

   hbm fast_hot_low: short_peak_a=1.2076, short_10=5.6419e-10, short_90=1.0571e-08, source_rise_ns=10.007, peak_rail_v=2.9522, source_peak_a=1.2058, vdd_1ns=1.5939, gate_1ns=1.3382, gate_ratio_1ns=0.83959, gate_3ns_v=1.9161, en_lag_peak_v=0.094757, shunt_peak_a=1.2055, ring_count=0, finger_spread_pct=0.3695
   hbm slow_cold_long: short_peak_a=1.2076, short_10=5.6372e-10, short_90=1.0569e-08, source_rise_ns=10.005, peak_rail_v=3.2694, source_peak_a=1.2057, vdd_1ns=1.734, gate_1ns=1.4712, gate_ratio_1ns=0.84842, gate_3ns_v=2.0738, en_lag_peak_v=0.10436, shunt_peak_a=1.2049, ring_count=0, finger_spread_pct=0.2418
   hbm slow_hot_long: short_peak_a=1.2076, short_10=5.6384e-10, short_90=1.0563e-08, source_rise_ns=9.9993, peak_rail_v=3.447, source_peak_a=1.2056, vdd_1ns=1.8153, gate_1ns=1.5271, gate_ratio_1ns=0.8412, gate_3ns_v=2.1879, en_lag_peak_v=0.11335, shunt_peak_a=1.2047, ring_count=0, finger_spread_pct=0.2982
   hbm fast_cold_short: short_peak_a=1.2075, short_10=5.6407e-10, short_90=1.0558e-08, source_rise_ns=9.9942, peak_rail_v=2.77, source_peak_a=1.2059, vdd_1ns=1.5258, gate_1ns=1.2824, gate_ratio_1ns=0.84049, gate_3ns_v=1.8017, en_lag_peak_v=0.08602, shunt_peak_a=1.2057, ring_count=0, finger_spread_pct=0.3043
   hbm fast_hot_short: short_peak_a=1.2076, short_10=5.6402e-10, short_90=1.0571e-08, source_rise_ns=10.007, peak_rail_v=2.9532, source_peak_a=1.2058, vdd_1ns=1.6033, gate_1ns=1.3353, gate_ratio_1ns=0.83282, gate_3ns_v=1.9159, en_lag_peak_v=0.091024, shunt_peak_a=1.2053, ring_count=0, finger_spread_pct=0.3695
   window fast_hot_low: level_v=2.7, vdd_50n=0.80726, late_peak=3, release=5.5451e-06, on_ns=5545.1, vt_v=1.2123
   window slow_cold_long: level_v=2.7, vdd_50n=0.96598, late_peak=3, release=3.0811e-06, on_ns=3081.1, vt_v=1.5545
   window slow_hot_long: level_v=2.7, vdd_50n=0.94911, late_peak=3, release=3.8175e-06, on_ns=3817.5, vt_v=1.3902
   window fast_cold_short: level_v=3.24, vdd_50n=0.85901, late_peak=3.6, release=2.6104e-06, on_ns=2610.4, vt_v=1.4432
   window fast_hot_short: level_v=3.24, vdd_50n=0.84479, late_peak=3.6, release=3.0368e-06, on_ns=3036.8, vt_v=1.2925
   ramp fast_hot_low vdd=3.6: peak_shunt=1.8307e-08, peak_shunt_ua=0.018307, low_until=4.1679e-06, gate_low_peak_v=0.04362
   ramp slow_cold_long vdd=3.6: peak_shunt=3.0828e-12, peak_shunt_ua=3.0828e-06, low_until=4.1679e-06, gate_low_peak_v=0.036955
   ramp slow_hot_long vdd=3.6: peak_shunt=6.9377e-10, peak_shunt_ua=0.00069377, low_until=4.1679e-06, gate_low_peak_v=0.037809
   ramp fast_cold_short vdd=3.6: peak_shunt=1.8808e-10, peak_shunt_ua=0.00018808, low_until=4.1677e-06, gate_low_peak_v=0.025713
   ramp fast_hot_short vdd=3.6: peak_shunt=1.8191e-08, peak_shunt_ua=0.018191, low_until=4.1677e-06, gate_low_peak_v=0.026181
   disable fast_hot_low: shunt_peak=0.021878, shunt_peak_ma=21.878, off=4.5516e-07, off_ns=455.16, recharge=2.4245e-08, recharge_ns=24.245, en_pull=3.0039e-11, en_pull_na=0.030039
   disable slow_cold_long: shunt_peak=0.020286, shunt_peak_ma=20.286, off=4.1741e-07, off_ns=417.41, recharge=3.1744e-08, recharge_ns=31.744, en_pull=2.6328e-15, en_pull_na=2.6328e-06
   disable slow_hot_long: shunt_peak=0.020453, shunt_peak_ma=20.453, off=4.4816e-07, off_ns=448.16, recharge=2.7769e-08, recharge_ns=27.769, en_pull=1.2354e-12, en_pull_na=0.0012354
   disable fast_cold_short: shunt_peak=0.027385, shunt_peak_ma=27.385, off=2.9404e-07, off_ns=294.05, recharge=1.9842e-08, recharge_ns=19.842, en_pull=3.501e-12, en_pull_na=0.003501
   disable fast_hot_short: shunt_peak=0.027504, shunt_peak_ma=27.505, off=3.2142e-07, off_ns=321.42, recharge=1.7737e-08, recharge_ns=17.737, en_pull=4.211e-11, en_pull_na=0.04211
   driver_threshold fast_hot_low: vt_v=1.1417, vdd_v=2.9991
   driver_threshold slow_cold_long: vt_v=1.461, vdd_v=2.9991
   driver_threshold slow_hot_long: vt_v=1.327, vdd_v=2.9992
   driver_threshold fast_cold_short: vt_v=1.3799, vdd_v=3.5986
   driver_threshold fast_hot_short: vt_v=1.226, vdd_v=3.5988
   shunt_iv fast_hot_low: rail_0a4_v=1.7075, rail_1a2_v=2.9393, on_ohm=2.4494, leak=1.3712e-08, leak_na=13.712
   shunt_iv slow_cold_long: rail_0a4_v=1.8497, rail_1a2_v=3.253, on_ohm=2.7108, leak=2.7312e-12, leak_na=0.0027312
   shunt_iv slow_hot_long: rail_0a4_v=1.9454, rail_1a2_v=3.4294, on_ohm=2.8578, leak=5.2554e-10, leak_na=0.52553
   shunt_iv fast_cold_short: rail_0a4_v=1.6108, rail_1a2_v=2.7569, on_ohm=2.2975, leak=1.9085e-10, leak_na=0.19085
   shunt_iv fast_hot_short: rail_0a4_v=1.7075, rail_1a2_v=2.9393, on_ohm=2.4494, leak=1.84e-08, leak_na=18.4
   Not a sign-off. Schematic of patch_detector, patch_enable, patch_driver, patch_shunt; runs in build/crossings/run/spec
