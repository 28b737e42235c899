Design review
=============

The plan was reviewed before any circuit was designed. The findings below were worked by hand against the kit's data, and the plan was changed for each one. Two more cases came from a second reading of the plan and the specification, and they are entered as S1 and S2. Each row names the bench, row or run that covers it now, or the later part that brings it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Once VDD - DET falls to V_T during the zap, the loop from VDD through the three inverters to the shunt regulates the rail with high gain and no dominant pole, while 0.3 to 0.6 A still flows. One nanosecond of low GATE lifts the rail by volts.
     - Serious
     - C_gc from VDD to GATE is the loop's Miller capacitor, and the row hbm_stability counts the rail's maxima after the current peak.
     - Rows hbm_stability and hbm_peak at every corner. The VDD, DET, GATE, EN, N1 and N2 waveforms of the zap were read at slow_cold and fast_hot. The shunt stays fully on and the rail decays along its I-V curve, so the regulated hand-over that the finding feared does not occur with this driver.
   * - R2
     - In the first nanoseconds the rail rises at about 0.22 A/ns into 3 pF. INV3's PMOS couples INV2's output up before INV1 can switch, and GATE stays near 0.2 V.
     - Serious
     - A MIM on INV2's output holds it low through the edge, and C_gc lifts GATE with the rail.
     - Rows hbm_typical and hbm_peak, and the figures gate_ratio_1ns and gate_3ns_v of the hbm bench.
   * - R3
     - On a 10 us supply ramp INV2's weak pull-up leaves its output below VDD, so INV3's PMOS pushes current into GATE and the shunt draws milliamperes.
     - Serious
     - A resistor pull-down on GATE of 15 kOhm or less.
     - Row ramp_current at every corner, and the figure gate_low_peak_v of the ramp bench. The ramp waveforms were read at fast_hot, where the lag peaks near 0.6 V and GATE stays below 45 mV.
   * - R4
     - The window depends on V_T as well as RC, so slow_cold, with the highest V_T, is the worst corner for hbm_window.
     - Serious
     - V_T is budgeted from both sides, INV1's input PMOS has its own n-well, and INV1's NMOS is long and weak.
     - Row hbm_window at every corner, the figure vt_v of the window bench and the driver_threshold block bench.
   * - R5
     - Magic's extraction renumbers the 40 fingers, so probes by schematic name void the run, and lumped resistors summed from finger to pin understate a shared bus.
     - Serious
     - A committed script writes the shunt's extraction from the GDS, with each finger under its schematic name and the buses as a ladder.
     - The extraction script writes each finger under its schematic name with its own strap and the two spines as ladders between finger taps, and its unit tests work a strap and a ladder by hand. Every bench of signoff/patch.toml reads the forty fingers by name on this netlist.
   * - R6
     - No bus slip short of an open moves a finger by 20 %, so the planned layout fault had no row that could see it.
     - Serious
     - With the shunt's planned floorplan, dropping the TopMetal source layers adds only 13.5 mOhm, far short of the 0.6 Ohm assumed. The layout fault is therefore one finger's drain via stack left out, declared against LVS.
     - fault_shunt_layout in the shunt's own configuration, caught by lvs:patch_shunt.
   * - R7
     - 6.8 uH gives a 7.9 ns rise, not the specified 10 ns.
     - Minor
     - 8.9 uH.
     - The hbm bench prints source_rise_ns, the rise of the same source into a short (10.0 ns at tt).
   * - R8
     - A half-width shunt may still pass hbm_typical.
     - Minor
     - The planted fault is a quarter-width shunt.
     - fault_quarter_shunt, caught by hbm_typical (7.36 V at tt). Its model half, fault_quarter_shunt_model, waits for the model and is listed in signoff/pending.
   * - R9
     - A 10:1 EN coupling leaves EN 0.45 V below a 5 V rail, and a 1 uA pull-up hides IDDQ defects.
     - Minor
     - The EN MIM is 20 times the 50 fF EN load, and the EN keeper is gated by DET, so it draws only leakage with EN driven low.
     - The hbm bench's en_lag_peak_v, the largest VDD - EN of the zap (at most 0.11 V), and the project row disable_pull, which holds the disable bench's en_pull_na to 20 nA.
   * - R10
     - 0.22 Ohm of bus at 27 C is 0.25 Ohm at 70 C.
     - Minor
     - At most 0.19 Ohm at 27 C.
     - The extraction script prints the drawn bus at 27 C, 35.2 mOhm of drain and 30.4 mOhm of source, 65.6 mOhm in all, and hbm_peak holds on the drawn shunt at every corner.
   * - R11
     - The main run is about 37 ngspice runs, not 20.
     - Minor
     - The plan counts them, and CI times one HBM and one window run.
     - The CI log.
   * - S1
     - No bench ever drives EN low. With S_EN left out, every row still passes, and on the tester a 10 ns rail edge fires the shunt for microseconds.
     - Serious
     - The disable bench drives EN low through 1 kOhm and applies a 10 ns rail edge.
     - Project rows disable_release and disable_pull at every corner. disable_pull is met. disable_release is missed at 291 to 444 ns against 200 ns and stands in signoff/pending, because the fix needs EN to reach the driver.
   * - S2
     - EN driven low, released, and the rail powered down within 10 us leaves the EN MIM charged, so EN is carried to about -3 V and the next zap finds S_EN on.
     - Serious
     - An NMOS from VDD to EN with its gate on VSS catches EN about half a volt below VSS, and the DET-gated keeper lifts EN within nanoseconds of a zap.
     - Project row hbm_powerdown at every corner, which zaps 20 ns after such a power-down.
