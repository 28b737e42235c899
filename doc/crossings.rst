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
its run folder. Do not edit them by hand. The run made 55 ngspice runs with
2 at a time, and took 1227.35 s of user CPU and 618.51 s of wall time.
Every value comes from ``signoff sim crossings/crossings.toml``, the row's bench at the
corner in the second column, on the netlist in the last column.

.. csv-table:: Rows at the crossings
   :header-rows: 1

   row,where,value,unit,netlist
   hbm_typical,fast_hot_low,2.970732,V,configured
   hbm_typical,slow_cold_long,3.282603,V,configured
   hbm_typical,slow_hot_long,3.464112,V,configured
   hbm_typical,fast_cold_short,2.784743,V,configured
   hbm_typical,fast_hot_short,2.972254,V,configured
   hbm_peak,fast_hot_low,2.970732,V,configured
   hbm_peak,slow_cold_long,3.282603,V,configured
   hbm_peak,slow_hot_long,3.464112,V,configured
   hbm_peak,fast_cold_short,2.784743,V,configured
   hbm_peak,fast_hot_short,2.972254,V,configured
   hbm_stability,fast_hot_low,0.0,,configured
   hbm_stability,slow_cold_long,0.0,,configured
   hbm_stability,slow_hot_long,0.0,,configured
   hbm_stability,fast_cold_short,0.0,,configured
   hbm_stability,fast_hot_short,0.0,,configured
   hbm_window,fast_hot_low,5708.18,ns,configured
   hbm_window,slow_cold_long,5736.45,ns,configured
   hbm_window,slow_hot_long,4895.57,ns,configured
   hbm_window,fast_cold_short,3653.99,ns,configured
   hbm_window,fast_hot_short,3218.11,ns,configured
   ramp_current,fast_hot_low vdd=3.6,0.019089,uA,configured
   ramp_current,slow_cold_long vdd=3.6,3.08895e-06,uA,configured
   ramp_current,slow_hot_long vdd=3.6,0.000696982,uA,configured
   ramp_current,fast_cold_short vdd=3.6,0.000188136,uA,configured
   ramp_current,fast_hot_short vdd=3.6,0.018208,uA,configured
   finger_balance,fast_hot_low,0.12,%,configured
   finger_balance,slow_cold_long,0.07849,%,configured
   finger_balance,slow_hot_long,0.09679,%,configured
   finger_balance,fast_cold_short,0.0988,%,configured
   finger_balance,fast_hot_short,0.12,%,configured
   disable_release,fast_hot_low,139.458,ns,configured
   disable_release,slow_cold_long,123.92,ns,configured
   disable_release,slow_hot_long,136.695,ns,configured
   disable_release,fast_cold_short,93.6577,ns,configured
   disable_release,fast_hot_short,106.525,ns,configured
   disable_pull,fast_hot_low,9.34425,nA,configured
   disable_pull,slow_cold_long,9.88611,nA,configured
   disable_pull,slow_hot_long,7.91808,nA,configured
   disable_pull,fast_cold_short,17.3145,nA,configured
   disable_pull,fast_hot_short,13.8918,nA,configured
   enable_settle,fast_hot_low,431.702,us,configured
   enable_settle,slow_cold_long,507.59,us,configured
   enable_settle,slow_hot_long,577.055,us,configured
   enable_settle,fast_cold_short,238.272,us,configured
   enable_settle,fast_hot_short,273.403,us,configured
   entry_pull,fast_hot_low,9.34435,nA,configured
   entry_pull,slow_cold_long,9.88618,nA,configured
   entry_pull,slow_hot_long,7.91832,nA,configured
   entry_pull,fast_cold_short,17.3146,nA,configured
   entry_pull,fast_hot_short,13.8918,nA,configured
   enable_hold,fast_hot_low,0.999878,,configured
   enable_hold,slow_cold_long,0.999872,,configured
   enable_hold,slow_hot_long,0.999984,,configured
   enable_hold,fast_cold_short,0.999939,,configured
   enable_hold,fast_hot_short,0.99994,,configured
   hbm_powered,fast_hot_low,4.219707,V,configured
   hbm_powered,slow_cold_long,4.384513,V,configured
   hbm_powered,slow_hot_long,4.406845,V,configured
   hbm_powered,fast_cold_short,4.805773,V,configured
   hbm_powered,fast_hot_short,4.821653,V,configured
   ripple_current,fast_hot_low,0.183738,uA,configured
   ripple_current,slow_cold_long,4.36695e-05,uA,configured
   ripple_current,slow_hot_long,0.0084688,uA,configured
   ripple_current,fast_cold_short,0.00164359,uA,configured
   ripple_current,fast_hot_short,0.136975,uA,configured
   hbm_powered_stability,fast_hot_low,0.0,,configured
   hbm_powered_stability,slow_cold_long,0.0,,configured
   hbm_powered_stability,slow_hot_long,0.0,,configured
   hbm_powered_stability,fast_cold_short,0.0,,configured
   hbm_powered_stability,fast_hot_short,0.0,,configured
   hbm_powered_release,fast_hot_low,6.59354,us,configured
   hbm_powered_release,slow_cold_long,6.33991,us,configured
   hbm_powered_release,slow_hot_long,5.51479,us,configured
   hbm_powered_release,fast_cold_short,4.21162,us,configured
   hbm_powered_release,fast_hot_short,3.84621,us,configured
   hbm_negative,fast_hot_low,-3.882125,V,configured
   hbm_negative,slow_cold_long,-3.921772,V,configured
   hbm_negative,slow_hot_long,-3.963452,V,configured
   hbm_negative,fast_cold_short,-3.794312,V,configured
   hbm_negative,fast_hot_short,-3.881094,V,configured
   window_release,fast_hot_low,5.70818,us,configured
   window_release,slow_cold_long,5.73645,us,configured
   window_release,slow_hot_long,4.89557,us,configured
   window_release,fast_cold_short,3.65399,us,configured
   window_release,fast_hot_short,3.21811,us,configured
   driver_vt_budget,fast_hot_low,1.15031,V,configured
   driver_vt_budget,slow_cold_long,1.456919,V,configured
   driver_vt_budget,slow_hot_long,1.346184,V,configured
   driver_vt_budget,fast_cold_short,1.418152,V,configured
   driver_vt_budget,fast_hot_short,1.229871,V,configured
   shunt_rail_budget,fast_hot_low,2.959852,V,configured
   shunt_rail_budget,slow_cold_long,3.269415,V,configured
   shunt_rail_budget,slow_hot_long,3.450285,V,configured
   shunt_rail_budget,fast_cold_short,2.773144,V,configured
   shunt_rail_budget,fast_hot_short,2.959852,V,configured

The verdicts as ``signoff sim`` printed them:

::

   row hbm_typical, met: 3.464112 V (at most 5) at slow_hot_long; 5 values from 2.7847 to 3.4641
   row hbm_peak, met: 3.464112 V (at most 5) at slow_hot_long; 5 values from 2.7847 to 3.4641
   row hbm_stability, met: 0 (at most 2) at fast_hot_low; 5 values from 0 to 0
   row hbm_window, met: 3218.11 ns (at least 450) at fast_hot_short; 5 values from 3218.1 to 5736.4
   row ramp_current, met: 0.019089 uA (at most 100) at fast_hot_low vdd=3.6; 5 values from 3.0889e-06 to 0.019089
   row finger_balance, met: 0.12 % (at most 20) at fast_hot_low; 5 values from 0.07849 to 0.12
   row disable_release, met: 139.458 ns (at most 200) at fast_hot_low; 5 values from 93.658 to 139.46
   row disable_pull, met: 17.3145 nA (at most 20) at fast_cold_short; 5 values from 7.9181 to 17.314
   row enable_settle, met: 577.055 us (at most 1000) at slow_hot_long; 5 values from 238.27 to 577.05
   row entry_pull, met: 17.3146 nA (at most 20) at fast_cold_short; 5 values from 7.9183 to 17.315
   row enable_hold, met: 0.999872 (at least 0.9) at slow_cold_long; 5 values from 0.99987 to 0.99998
   row hbm_powered, met: 4.821653 V (at most 5) at fast_hot_short; 5 values from 4.2197 to 4.8217
   row ripple_current, met: 0.183738 uA (at most 1) at fast_hot_low; 5 values from 4.3669e-05 to 0.18374
   row hbm_powered_stability, met: 0 (at most 2) at fast_hot_low; 5 values from 0 to 0
   row hbm_powered_release, met: 6.59354 us (at most 10) at fast_hot_low; 5 values from 3.8462 to 6.5935
   row hbm_negative, met: -3.963452 V (at least -5) at slow_hot_long; 5 values from -3.9635 to -3.7943
   row window_release, met: 5.73645 us (at most 10) at slow_cold_long; 5 values from 3.2181 to 5.7364
   row driver_vt_budget, met: 1.15031 V (at least 1.1, at most 1.6) at fast_hot_low; 5 values from 1.1503 to 1.4569
   row shunt_rail_budget, met: 3.450285 V (at most 3.5) at slow_hot_long; 5 values from 2.7731 to 3.4503

Every figure that the benches printed, named by bench and corner:

::

   hbm fast_hot_low: short_peak_a=1.2075, short_10=5.6336e-10, short_90=1.0578e-08, source_rise_ns=10.014, peak_rail_v=2.9707, source_peak_a=1.2057, vdd_1ns=1.4481, gate_1ns=1.345, gate_ratio_1ns=0.92884, gate_3ns_v=1.9262, en_lag_peak_v=0.18754, shunt_peak_a=1.2054, ring_count=0, finger_spread_pct=0.12
   hbm slow_cold_long: short_peak_a=1.2075, short_10=5.6336e-10, short_90=1.0559e-08, source_rise_ns=9.9954, peak_rail_v=3.2826, source_peak_a=1.2055, vdd_1ns=1.5842, gate_1ns=1.4781, gate_ratio_1ns=0.93302, gate_3ns_v=2.0825, en_lag_peak_v=0.20522, shunt_peak_a=1.2046, ring_count=0, finger_spread_pct=0.07849
   hbm slow_hot_long: short_peak_a=1.2075, short_10=5.6327e-10, short_90=1.0581e-08, source_rise_ns=10.017, peak_rail_v=3.4641, source_peak_a=1.2054, vdd_1ns=1.6568, gate_1ns=1.5341, gate_ratio_1ns=0.92595, gate_3ns_v=2.1985, en_lag_peak_v=0.22364, shunt_peak_a=1.2045, ring_count=0, finger_spread_pct=0.09679
   hbm fast_cold_short: short_peak_a=1.2074, short_10=5.6333e-10, short_90=1.0568e-08, source_rise_ns=10.005, peak_rail_v=2.7847, source_peak_a=1.2057, vdd_1ns=1.3729, gate_1ns=1.2888, gate_ratio_1ns=0.93877, gate_3ns_v=1.8093, en_lag_peak_v=0.18449, shunt_peak_a=1.2054, ring_count=0, finger_spread_pct=0.0988
   hbm fast_hot_short: short_peak_a=1.2075, short_10=5.6336e-10, short_90=1.058e-08, source_rise_ns=10.016, peak_rail_v=2.9723, source_peak_a=1.2058, vdd_1ns=1.4416, gate_1ns=1.3454, gate_ratio_1ns=0.93328, gate_3ns_v=1.926, en_lag_peak_v=0.20147, shunt_peak_a=1.2054, ring_count=0, finger_spread_pct=0.12
   window fast_hot_low: level_v=2.7, vdd_50n=0.80466, tail_dip=3, late_peak=3, late_dip=0.80347, hold=5.7082e-06, last_rise=5.7082e-06, on_ns=5708.2, release_us=5.7082, release_lag_v=0.037975
   window slow_cold_long: level_v=2.7, vdd_50n=0.96376, tail_dip=3, late_peak=3, late_dip=0.95849, hold=5.7365e-06, last_rise=5.7365e-06, on_ns=5736.4, release_us=5.7364, release_lag_v=0.053503
   window slow_hot_long: level_v=2.7, vdd_50n=0.94589, tail_dip=3, late_peak=3, late_dip=0.94368, hold=4.8956e-06, last_rise=4.8956e-06, on_ns=4895.6, release_us=4.8956, release_lag_v=0.085333
   window fast_cold_short: level_v=3.24, vdd_50n=0.85456, tail_dip=3.6, late_peak=3.6, late_dip=0.84766, hold=3.654e-06, last_rise=3.654e-06, on_ns=3654, release_us=3.654, release_lag_v=0.042098
   window fast_hot_short: level_v=3.24, vdd_50n=0.83861, tail_dip=3.6, late_peak=3.6, late_dip=0.83773, hold=3.2181e-06, last_rise=3.2181e-06, on_ns=3218.1, release_us=3.2181, release_lag_v=0.056478
   ramp fast_hot_low vdd=3.6: peak_shunt=1.9089e-08, peak_shunt_ua=0.019089, low_until=4.1689e-06, gate_low_peak_v=0.04467
   ramp slow_cold_long vdd=3.6: peak_shunt=3.089e-12, peak_shunt_ua=3.0889e-06, low_until=4.1681e-06, gate_low_peak_v=0.036547
   ramp slow_hot_long vdd=3.6: peak_shunt=6.9698e-10, peak_shunt_ua=0.00069698, low_until=4.1682e-06, gate_low_peak_v=0.037416
   ramp fast_cold_short vdd=3.6: peak_shunt=1.8814e-10, peak_shunt_ua=0.00018814, low_until=4.1679e-06, gate_low_peak_v=0.025311
   ramp fast_hot_short vdd=3.6: peak_shunt=1.8208e-08, peak_shunt_ua=0.018208, low_until=4.1679e-06, gate_low_peak_v=0.025779
   disable fast_hot_low: shunt_peak=0.021754, shunt_peak_ma=21.754, off=1.3946e-07, off_ns=139.46, recharge=2.4341e-08, recharge_ns=24.341
   disable slow_cold_long: shunt_peak=0.020157, shunt_peak_ma=20.157, off=1.2392e-07, off_ns=123.92, recharge=3.2031e-08, recharge_ns=32.031
   disable slow_hot_long: shunt_peak=0.020323, shunt_peak_ma=20.323, off=1.3669e-07, off_ns=136.69, recharge=2.7987e-08, recharge_ns=27.987
   disable fast_cold_short: shunt_peak=0.027209, shunt_peak_ma=27.209, off=9.3658e-08, off_ns=93.658, recharge=2.0214e-08, recharge_ns=20.214
   disable fast_hot_short: shunt_peak=0.027337, shunt_peak_ma=27.337, off=1.0652e-07, off_ns=106.53, recharge=1.818e-08, recharge_ns=18.18
   enable_settle fast_hot_low: pull=9.3442e-09, pull_na=9.3443, level_v=2.7, en_end_v=3, settled=0.0024317, settle_us=431.7
   enable_settle slow_cold_long: pull=9.8861e-09, pull_na=9.8861, level_v=2.7, en_end_v=3, settled=0.0025076, settle_us=507.59
   enable_settle slow_hot_long: pull=7.9181e-09, pull_na=7.9181, level_v=2.7, en_end_v=3, settled=0.0025771, settle_us=577.05
   enable_settle fast_cold_short: pull=1.7315e-08, pull_na=17.314, level_v=3.24, en_end_v=3.6, settled=0.0022383, settle_us=238.27
   enable_settle fast_hot_short: pull=1.3892e-08, pull_na=13.892, level_v=3.24, en_end_v=3.6, settled=0.0022734, settle_us=273.4
   enable_toggle fast_hot_low: pull=9.3443e-09, entry_pull_na=9.3444, en_end_v=2.9996, vdd_end_v=3, en_held=0.99988
   enable_toggle slow_cold_long: pull=9.8862e-09, entry_pull_na=9.8862, en_end_v=2.9996, vdd_end_v=3, en_held=0.99987
   enable_toggle slow_hot_long: pull=7.9183e-09, entry_pull_na=7.9183, en_end_v=3, vdd_end_v=3, en_held=0.99998
   enable_toggle fast_cold_short: pull=1.7315e-08, entry_pull_na=17.315, en_end_v=3.5998, vdd_end_v=3.6, en_held=0.99994
   enable_toggle fast_hot_short: pull=1.3892e-08, entry_pull_na=13.892, en_end_v=3.5998, vdd_end_v=3.6, en_held=0.99994
   hbm_powered fast_hot_low: vdd_before_v=3, det_before_v=2.9999, en_before_v=2.9987, det_earlier=2.9999, en_earlier=2.9971, det_drift_mv=0.033, en_drift_mv=1.609, peak_rail_v=4.2197, min_rail_v=0.80348, source_peak_a=1.2056, shunt_peak_a=1.2056, early_peak_v=4.2197, rail_5ns_v=2.3189, gate_5ns_v=2.2163, n1_5ns_v=-0.25185, n2_5ns_v=2.871, det_5ns_v=2.267, tail_deviation=1.7525e-06, tail_shunt=1.3566e-08, zap_deviation=2.1965, rail_settled=4.6534e-05, shunt_settled=4.6594e-05, release_us=6.5935, ring_count=0
   hbm_powered slow_cold_long: vdd_before_v=3, det_before_v=3, en_before_v=2.9981, det_earlier=2.9998, en_earlier=2.9961, det_drift_mv=0.156, en_drift_mv=2.073, peak_rail_v=4.3845, min_rail_v=0.95849, source_peak_a=1.2052, shunt_peak_a=1.2016, early_peak_v=4.3845, rail_5ns_v=2.5103, gate_5ns_v=2.4006, n1_5ns_v=-0.14881, n2_5ns_v=2.9768, det_5ns_v=2.5807, tail_deviation=2.4894e-07, tail_shunt=2.1145e-12, zap_deviation=2.0415, rail_settled=4.634e-05, shunt_settled=4.628e-05, release_us=6.3399, ring_count=0
   hbm_powered slow_hot_long: vdd_before_v=3, det_before_v=3, en_before_v=2.9986, det_earlier=3, en_earlier=2.9968, det_drift_mv=0.034, en_drift_mv=1.769, peak_rail_v=4.4068, min_rail_v=0.94371, source_peak_a=1.2052, shunt_peak_a=1.1997, early_peak_v=4.4068, rail_5ns_v=2.6512, gate_5ns_v=2.5358, n1_5ns_v=-0.17439, n2_5ns_v=2.9897, det_5ns_v=2.5169, tail_deviation=1.3258e-07, tail_shunt=5.1562e-10, zap_deviation=2.0563, rail_settled=4.5515e-05, shunt_settled=4.5513e-05, release_us=5.5148, ring_count=0
   hbm_powered fast_cold_short: vdd_before_v=3.6, det_before_v=3.6, en_before_v=3.5998, det_earlier=3.6, en_earlier=3.5994, det_drift_mv=-0.002, en_drift_mv=0.457, peak_rail_v=4.8058, min_rail_v=0.84781, source_peak_a=1.2058, shunt_peak_a=1.2135, early_peak_v=4.8058, rail_5ns_v=2.409, gate_5ns_v=2.0751, n1_5ns_v=-0.28359, n2_5ns_v=3.3034, det_5ns_v=2.7712, tail_deviation=8.1019e-08, tail_shunt=1.8215e-10, zap_deviation=2.7522, rail_settled=4.4212e-05, shunt_settled=4.416e-05, release_us=4.2116, ring_count=0
   hbm_powered fast_hot_short: vdd_before_v=3.6, det_before_v=3.5999, en_before_v=3.5999, det_earlier=3.6, en_earlier=3.5995, det_drift_mv=-0.002, en_drift_mv=0.359, peak_rail_v=4.8217, min_rail_v=0.83815, source_peak_a=1.2055, shunt_peak_a=1.2113, early_peak_v=4.8217, rail_5ns_v=2.509, gate_5ns_v=2.2147, n1_5ns_v=-0.32185, n2_5ns_v=3.3111, det_5ns_v=2.7236, tail_deviation=2.2156e-06, tail_shunt=1.7643e-08, zap_deviation=2.7618, rail_settled=4.3827e-05, shunt_settled=4.3846e-05, release_us=3.8462, ring_count=0
   ripple fast_hot_low: ripple_shunt=1.8374e-07, ripple_gate_v=0.11284, ripple_peak_v=3.2936, ripple_shunt_ua=0.18374
   ripple slow_cold_long: ripple_shunt=4.367e-11, ripple_gate_v=0.10379, ripple_peak_v=3.2936, ripple_shunt_ua=4.3669e-05
   ripple slow_hot_long: ripple_shunt=8.4688e-09, ripple_gate_v=0.12401, ripple_peak_v=3.2937, ripple_shunt_ua=0.0084688
   ripple fast_cold_short: ripple_shunt=1.6436e-09, ripple_gate_v=0.073586, ripple_peak_v=3.8957, ripple_shunt_ua=0.0016436
   ripple fast_hot_short: ripple_shunt=1.3697e-07, ripple_gate_v=0.08856, ripple_peak_v=3.8953, ripple_shunt_ua=0.13698
   hbm_negative fast_hot_low: min_rail_v=-3.8821, source_peak_a=-1.2052
   hbm_negative slow_cold_long: min_rail_v=-3.9218, source_peak_a=-1.2052
   hbm_negative slow_hot_long: min_rail_v=-3.9635, source_peak_a=-1.2052
   hbm_negative fast_cold_short: min_rail_v=-3.7943, source_peak_a=-1.2053
   hbm_negative fast_hot_short: min_rail_v=-3.8811, source_peak_a=-1.2053
   driver_threshold fast_hot_low: vt_v=1.1503, vdd_v=2.9985
   driver_threshold slow_cold_long: vt_v=1.4569, vdd_v=2.9976
   driver_threshold slow_hot_long: vt_v=1.3462, vdd_v=2.9992
   driver_threshold fast_cold_short: vt_v=1.4182, vdd_v=3.5956
   driver_threshold fast_hot_short: vt_v=1.2299, vdd_v=3.5961
   shunt_iv fast_hot_low: rail_0a4_v=1.7145, rail_1a2_v=2.9599, on_ohm=2.4665, peak_a=2.8898, leak=1.3712e-08, leak_na=13.712
   shunt_iv slow_cold_long: rail_0a4_v=1.8552, rail_1a2_v=3.2694, on_ohm=2.7245, peak_a=2.7975, leak=2.7312e-12, leak_na=0.0027312
   shunt_iv slow_hot_long: rail_0a4_v=1.9525, rail_1a2_v=3.4503, on_ohm=2.8752, peak_a=2.7514, leak=5.2554e-10, leak_na=0.52553
   shunt_iv fast_cold_short: rail_0a4_v=1.6163, rail_1a2_v=2.7731, on_ohm=2.311, peak_a=2.9386, leak=1.9085e-10, leak_na=0.19085
   shunt_iv fast_hot_short: rail_0a4_v=1.7145, rail_1a2_v=2.9599, on_ohm=2.4665, peak_a=2.8898, leak=1.84e-08, leak_na=18.4
   Not a sign-off. Configured netlists; runs in build/crossings/run/spec
