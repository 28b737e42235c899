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
     - fault_quarter_shunt, caught by hbm_typical (7.36 V at tt), and fault_quarter_shunt_model, caught by model_peak at every corner.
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
     - Project rows disable_release and disable_pull at every corner. The fix that met disable_release is P3 below.
   * - S2
     - EN driven low, released, and the rail powered down within 10 us leaves the EN MIM charged, so EN is carried to about -3 V and the next zap finds S_EN on.
     - Serious
     - An NMOS from VDD to EN with its gate on VSS catches EN about half a volt below VSS, and the DET-gated keeper lifts EN within nanoseconds of a zap.
     - Project row hbm_powerdown at every corner, which zaps 20 ns after such a power-down.

Second revision
---------------

The plan's second revision (EN into the driver, a weak EN pull-up, window_release, the drawn shunt with a script-written extraction, and the planted faults) was reviewed in the same way by one reader who had no part in it. Its findings are R12 to R18. P1 to P3 are the three repairs of the first cut that the revision asked for.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R12
     - The shunt schematic's estimated straps and spines are ideal elements, so LVS refuses it, and the 80 finger nets of the schematic no longer match an extraction whose resistors signoff shorts.
     - Serious
     - The shunt's schematic holds the forty fingers directly on VDD and VSS. Magic's capacitances come from a configuration of their own with no ``extracted`` key, and both sign-off configurations simulate the extraction script's netlist.
     - lvs of the shunt's configuration (40 devices and 3 ports match), and every bench of signoff/patch.toml running on the drawn shunt.
   * - R13
     - shunt_iv forced 5 V through 0.5 Ohm, so a quarter shunt never reached 1.2 A and its measure voided the run, which is no catch.
     - Serious
     - shunt_iv is forced from 17 V through 4 Ohm. 15 V reached only 2.47 A on the drawn shunt, short of the 2.5 A of a 4 kV zap. The quarter width is planted in the layout script, the schematic and the extraction script together.
     - fault_quarter_shunt, caught by hbm_typical. A quarter shunt reaches 1.2 A at 7.35 V in shunt_iv at tt, so fault_quarter_shunt_model finds data at its peak and is caught by model_peak.
   * - R14
     - Once a cell is drawn its simulations use the extraction of its GDS, so a fault planted in its schematic alone changes nothing.
     - Serious
     - A drawn cell's fault goes into its layout script, and into its schematic where LVS compares the size, with a build that redraws and re-extracts.
     - fault_quarter_shunt patches the shunt's layout script, schematic and extraction script and rebuilds with ``make extract``. fault_detector_resistor patches the detector's layout script and its schematic together and redraws, since LVS fails on a cut in the layout alone.
   * - R15
     - Magic's flat extraction of the whole clamp renames the fingers, so benches that read them by name die there, and the top straps enter no row.
     - Minor
     - The whole clamp's row comes from a bench that reads only the rail and the supply, and the top straps are kept at 20 mOhm or less by calculation.
     - The whole clamp's configuration, with DRC, LVS and the row clamp_window from the window bench, which reads the rail and DET. The top script prints each strap's resistance from the drawn bars and the kit's sheet and via resistance, at most 14.1 mOhm at 27 C.
   * - R16
     - Leakage and subthreshold devices spread by thousands over the corners, and rhigh would need 150 to 400 MOhm, so only a PMOS in strong inversion with W/L near 1e-4 fits an EN pull-up of 2.9 to 20 nA.
     - Minor
     - The kit's HV PMOS stops at L = 10 um, and the plan's gate on VSS left 3.7 pF of channel to refill after every power-up, which failed standby_power. The pull-up is 250 devices of 0.3/10 um in series with their gates fed from EN through about 1 MOhm, and a latch takes EN to the rail once the stack has lifted it past about 1 V (see C1 to C5 below). Pull is worst at fast_cold and settling at slow_hot, not at the corners the finding expected.
     - Project rows enable_settle and disable_pull at every corner, both from the enable_settle bench.
   * - R17
     - A layout fault whose build runs the strict extraction script stops on the open drain, and a run that errors is no catch.
     - Minor
     - The layout fault's build redraws the GDS only.
     - fault_shunt_layout (one finger's drain via stack left out, ``make gds``), caught by lvs:patch_shunt.
   * - R18
     - After a power-down with EN released, EN lags VDD by 0.5 to 0.66 V in the first nanoseconds of a zap, so the new EN device on N2 conducts while N2 must stay low.
     - Minor
     - None needed. The hbm_powerdown bench prints N2 and GATE 3 ns into the zap.
     - Project row hbm_powerdown at every corner, with the figures n2_3ns_v and gate_3ns_v.
   * - P1
     - The window bench reported a clamp that never releases as a 20 us window, which passes hbm_window.
     - Serious
     - The bench prints on_ns and release_us only when the rail stays above 0.9·vdd for the last 5 us of the run, so a clamp stuck on fails both rows.
     - Rows hbm_window and window_release (project, at most 10 us) at every corner.
   * - P2
     - A floating EN that a tester releases on a powered rail returned to enabled only through leakage, in seconds, and a zap in that time found the clamp disabled.
     - Serious
     - The EN pull-up stack and latch of R16.
     - Project row enable_settle (at most 1 ms) at every corner.
   * - P3
     - With EN low a 10 ns rail edge still fired the shunt through C_gc for 0.3 to 0.45 us, because the INV2 MIM held N2 low.
     - Serious
     - The driver gained the port EN and an 8 um PMOS from VDD to N2 gated by EN.
     - Project row disable_release (at most 200 ns) at every corner, and hbm_powerdown for the case of R18.

Change to the enable gate
-------------------------

The enable gate that P2 brought departs from the plan, so it was reviewed by one reader who had no part in it, with the specification, the plan and the circuit. The reader ran scratch benches on the schematic, one bench at one corner at a time. The gate was then changed for C1 to C3 as the design note "EN edges stopped the simulator" describes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A tester drives EN high from power-up and then low through 1 kOhm with a 10 ns edge. ngspice stops with a time step too small at tt, slow_cold and fast_cold, and no bench drove EN from high to low.
     - Serious
     - The stack's gates are fed through about 1 MOhm of rhigh, the latch keeper is one device behind about 1 MOhm, and the bench switch that releases the driver is 10 Ohm rather than 10 mOhm. On the drawn cells ngspice still stopped at the first point of EN's rising edge at some corners, until every bench ran at a truncation error tolerance of 1 (design note "EN edges stopped the simulator after extraction").
     - The enable_toggle bench (EN high, low, high, released) and its project rows entry_pull and enable_hold at every corner.
   * - C2
     - On every EN edge the quasi-static model pulls the stack's inner nodes 5 to 8 V below VSS, beyond what an hv device stands, though a real floating node would stop near EN plus a threshold.
     - Minor
     - The gate resistor of C1. On the same edge the first, middle and last inner nodes stay at or above 1.2 V.
     - Scratch runs of the falling edge at tt and fast_cold with the present gate. No row bounds inner node voltages.
   * - C3
     - The latch tripped at one NMOS threshold, 0.59 to 0.73 V. With EN held at 0.4 V, a usual CMOS low level, the supply current at fast_hot rose from 35 nA to 189 nA, which an IDDQ test reads as a defect.
     - Minor
     - The latch NMOS is 0.3/2 um, so the trip point is near 1 V, and the supply current at 0.4 V equals that at 0 V. The README states a low level of at most 0.4 V.
     - A DC sweep of EN at fast_hot. No row holds it.
   * - C4
     - After IDDQ entry EN draws up to 21 nA for the first 100 us at fast_cold, above the 20 nA that disable_pull sets on the settled current.
     - Minor
     - None in the circuit. The IDDQ measurement waits about 1 ms after EN goes low, which the README states.
     - Row entry_pull, 0.9 to 1 ms after the edge, at every corner.
   * - C5
     - The stack made the ramp, step and standby benches 15 to 60 times slower, as they ran without KLU.
     - Minor
     - signoff/patch.toml sets KLU for every bench.
     - The CI log, which prints the time of the whole run.

Third revision
--------------

The plan's third revision (the powered and negative zaps, the pulse ratings and the integration view) was reviewed in the same way by one reader who had no part in it, against the specification, the plan, the signed-off clamp and the sign-off command's own rules. The disable bench was run once at tt, and the rest was worked by reading. R20 was then checked on the powered-zap runs that had found the case. The findings are R19 to R26. The case that led to the revision goes beyond the specification and is entered as E1. R23 and R24 stay open until the LEF script's test and the datasheet's ratings section are built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The specification's 2 kV source switched onto the drawn clamp while a supply held it at vdd through 100 Ohm peaked at 5.44 V (fast_hot) to 5.79 V (slow_cold), over the 5.0 V that holds on the unpowered rail. INV1's DET-gated pull-down is fully on on a powered rail, so INV1 trips only well above V_T.
     - Serious
     - A hold that keeps the fired shunt on, with a fast set, a release that brings DET and N2 to the rail, and a reset by EN (R19 to R21).
     - Project row hbm_powered at every corner, from the hbm_powered bench, which switches the 2 kV source onto a rail held at vdd through 100 Ohm and runs a 20 us tail.
   * - R19
     - On the 10 ns power-up through 100 Ohm the shunt holds the rail near 0.85 V, so DET charges no higher. A hold that ends on a timer leaves a lag of at least 2.15 V when the supply restores the rail, above the largest V_T of 1.46 V, so the shunt fires again for ever. On the powered zap such a timer would have to end between 0.45 and about 0.82 us at every corner, while the RC spreads 2.4 to 1.
     - Serious
     - The hold ends by bringing DET and N2 to the rail, as an internal disable through S_EN and the N2 device. The disable bench shows that this releases a fired shunt in one step.
     - Rows hbm_window and window_release, and project rows hbm_powered_release and hbm_powered_stability, at every corner and crossing. The driver's detector follow ties DET to the rail as the hold ends, and INV2's resistor paces the recovery, so both benches release once.
   * - R20
     - On a powered rail the chain cannot fire before the rail reaches vdd + V_T, 4.83 V at fast_hot and 4.98 V at fast_cold, while the zap lifts the rail by more than a volt in the first fraction of a nanosecond. Five nanoseconds into the zap the rail stood at 4.92 V at tt and 5.09 V at fast_hot with only C_gc acting, and the first 60 ns peaked at 5.00 V (slow_cold) to 5.12 V (fast_hot).
     - Serious
     - A set path fast enough for the first nanoseconds and referenced to the settled rail, which leaves the 400 mV step and the carrier ripple unfired.
     - Project row hbm_powered at every corner, row step_recovery, and project row ripple_current (a 300 mV ripple at 13.56 MHz on a powered rail). The driver's kick answers the rail's slope within the first nanosecond, and INV3 against the settled N2 answers its level.
   * - R21
     - With EN low a 10 ns edge still fires the shunt fully, 23.7 mA through 100 Ohm at tt, so a hold set from GATE or N2 is set too and keeps the shunt on past the 200 ns of disable_release. After a power-down EN lags the rail by up to 0.93 V just when the hold must set.
     - Serious
     - EN resets the hold itself, sized so that the lag after a power-down cannot defeat the set.
     - Project rows disable_release and hbm_powerdown at every corner. The detector reset runs through a device gated by EN, and hbm_powerdown prints N1 and DET 3 ns into the zap.
   * - R22
     - Between bursts the rail returns within 1 % of vdd and the shunt drops below 1 uA, so a release figure taken at any crossing passes, and so do rail maxima counted over 2 us.
     - Serious
     - The hbm_powered bench runs a 20 us tail after the zap, prints its release only where the rail stays within 1 % of vdd and the shunt below 1 uA over the last 5 us, and counts maxima to the end of the run, as the window bench does. ngspice has no parasitic thyristor, so the bench is no latch-up test.
     - Project rows hbm_powered_release and hbm_powered_stability.
   * - R23
     - signoff's lef check judges the size, the site and rails, each pin on its own net's metal and the obstructions, but not where a pin lies. A LEF with its supply pins at the far end of the 355 um buses passes as well, and a supply joined there adds about 0.28 Ohm a bus, 0.66 V at 1.2 A, that no row sees. The top script labels the whole bus.
     - Serious
     - The top script draws the VDD and VSS pin boxes over the shunt only, the LEF takes them, and the datasheet states the cost of a far-end join as a calculated figure.
     - Open. The LEF script's test, which fails unless every VDD and VSS pin lies within the shunt's extent and EN's pin is open from above, is not yet built.
   * - R24
     - The ratings are simulated clamp levels. The models have no breakdown, snapback or self-heating, the kit's junction model is linear above 2 mA a device while a −2 kV zap puts up to 30 mA into each finger, and EN is never zapped.
     - Minor
     - The datasheet calls the ratings simulated clamp levels under the 5.0 V criterion for the VDD-to-VSS pair, and says that EN bonded to a test pad needs that pad's own protection.
     - Open. The datasheet's ratings section is not yet written.
   * - R25
     - The hbm post step cannot serve the negative zap. Its finger spread raises an error when every finger current is negative, and the deck's largest rail is about 0 V.
     - Minor
     - hbm_negative is a bench entry of its own that prints min_rail_v.
     - Project row hbm_negative, the rail's minimum at −2 kV from the hbm_negative bench.
   * - R26
     - With the set path mended the peak may hold without the hold while stability and release fail, so fault_powered_hold may fail another row than the one declared.
     - Minor
     - The fault is declared against each row that a scratch copy shows it to fail, one entry each.
     - The planted fault fault_powered_hold and its entries.

Driver for the powered rail
---------------------------

The driver that holds a powered rail departs from the plan's Operation section, so its schematic was reviewed by one reader who had no part in it, against the specification, the plan and R19 to R21. The reader ran scratch benches on the schematic, two at a time, while the layout was being drawn: the powered zap at 200 V to 3 kV, the window, disable, hbm_powerdown and ripple benches, a second zap during and after the hold, a 30 ns power-up and a supply dip, at the corners and crossings named below. The step, ramp, standby, driver_threshold, hbm and hbm_negative benches and the powered zap at slow_hot and fast_cold were left for the sign-off run. The driver was then changed for D1 as the design note "A zap on a powered rail" describes, and D2 by a change of the window bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The set path answered only the slope of the rail. In standby the detector follow tied DET to the rail and INV2's PMOS tied N2 to it, so neither INV1 nor INV3 saw a lag. A powered zap too slow for the kick went unclamped: 10.27 V at 200 V at tt, 9.51 V at slow_cold and 9.92 V at fast_hot, and over 12 V at 500 V and 1 kV at tt, while 2 kV held at 4.62 V.
     - Serious
     - INV2 has no PMOS, so N2 holds the settled rail through a zap and INV3's PMOS fires once the rail rises a threshold above it. The detector follow acts only while N2 is low, at the end of a hold.
     - Project rows hbm_powered at 2 kV and hbm_powered_200v at 200 V, each at every corner on the drawn cells (4.55 to 4.75 V at 200 V, signoff sim). The levels between were run on scratch copies of the schematic (4.24 to 4.89 V from 200 V to 2 kV over the five corners) and have no row.
   * - D2
     - The window bench's vt_v took the lag at the end of the hold as the driver's threshold. With the detector follow it read 0.13 to 0.17 V, so the figure and its comment were wrong.
     - Minor
     - The bench prints release_lag_v, the lag as the rail passes 0.9·vdd, which shows that the release opens no lag. The threshold stays with the driver_threshold bench.
     - Window bench, every corner.

1.2 V variant
-------------

The plan's fourth revision (the 1.2 V variant in sg13_lv) was reviewed in the same way by one reader who had no part in it, against the specification, the plan, the built 3.3 V clamp and the kit's lv model parameters. The reader worked by reading, and L1 was then checked by an operating point of the kit's lv devices. The findings are L1 to L3. The variant's own driver work found one more case, which goes beyond the plan and is entered as H1 because it holds for the 3.3 V clamp too.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The 3.3 V enable gate's pull-up, copied in sg13_lv with its gates following EN, returns the lv stack's gate current into a driver that holds EN low, about 56 nA at tt and 250 nA at fast_hot against 20 nA.
     - Serious
     - The lv pull-up's gates follow the latch through an inverter, so their current returns to VSS while EN is low and stops once EN is high. Every lv gate current counts in standby.
     - Rows lv_disable_pull (3.8 to 12.7 nA) and lv_standby_power at every corner they name, in signoff/patch_lv.toml.
   * - L2
     - The 3.3 V decks judge the shunt against an absolute 1 uA, while a correct lv shunt leaks microamperes at fast_hot, so lv_step_recovery and lv_hbm_powered_release would fail a correct circuit. The finger loops read 40 fingers of sg13_hv_nmos.
     - Serious
     - The lv step, powered, window and disable decks judge the shunt against its settled current plus 1 uA through measure/settled.py, and the lv decks read the finger count of benches/lv_fingers.inc and sg13_lv_nmos.
     - The measure's tests, with a settled 6 uA shunt that passes and one left 2 uA high that fails, the finger-count test of the lv shunt, and the rows lv_step_recovery, lv_hbm_powered_release, lv_window_release and lv_disable_release at every corner.
   * - L3
     - The shunt's width was set by the positive zap alone, while the negative zap costs about 0.5 V more, so 1,000 um might reach -2.9 V.
     - Minor
     - The negative zap at slow_hot was among the runs that set the width. It reached -1.51 V at 1,000 um and -1.35 V at the chosen 1,375 um, so it set no floor (design note "Width and bus of the lv shunt").
     - Row lv_hbm_negative at every corner.
   * - H1
     - With the supply behind a few ohms, a 2 kV zap on a powered rail sets the hold and the supply never lets the rail fall far enough for the detector reset to let DET go. The lv clamp stays on at 1 and 3 Ohm at tt and at 10 Ohm at fast_hot, and the 3.3 V clamp holds the rail at 1.38 V at 10 Ohm at tt and fast_hot.
     - Serious
     - None yet. The hold's release would have to end without the rail's help, which changes the architecture of both drivers. The README and the datasheet state the limit.
     - Open. Scratch copies of hbm_powered and lv_hbm_powered with the supply resistance changed (design note "The hold does not let go on a stiff supply"). No row covers a supply below 100 Ohm.
