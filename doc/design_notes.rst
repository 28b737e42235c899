Design notes
============

Each note records a failure met while the clamp was built, with its cause and the fix. Figures are from ``signoff sim`` runs of the named bench on the schematic, unless a note names a drawn cell's extraction.

Supply ramp fired the shunt
---------------------------

The first driver drew 2.7 mA from the shunt on the 10 us ramp to 3.6 V at tt, and up to 4.6 mA at fast_cold, with GATE at 0.67 V while VDD was below 1.5 V. Below a PMOS threshold, INV2's 1 um PMOS left N2 up to 0.64 V under VDD, so INV3's 200 um PMOS pushed about 45 uA into the 14 kOhm GATE pull-down. The 15 kOhm pull-down of the plan was not enough on its own. The fix is a 240 kOhm rhigh pull-up from VDD to N2, which has no threshold. The ramp bench now gives at most 0.02 uA, and GATE stays below 45 mV.

Early release and retriggering in the zap tail
----------------------------------------------

With a 45 kOhm N2 pull-up, the shunt let go at about 650 ns at slow_hot while the zap still pushed about 20 mA. The rail rebounded, the chain fired again, and the rail showed 9 to 12 maxima (ring_count). The fix has four parts: 240 kOhm for the pull-up, a 0.3/10 um INV1 NMOS, so N1 holds the shunt on until DET passes an NMOS threshold, 5.4 pF for C_gc, and a 2 um INV3 NMOS, which leaves GATE to C_gc once INV3's PMOS turns off. The hbm bench now gives ring_count 0 at all five corners.

Regulating hand-over oscillated
-------------------------------

The plan expected the rail to be regulated near DET + V_T after the current peak. A driver built for that, with a resistor pull-down on N1, limit-cycled at 15 to 30 ns, with 29 to 78 rail maxima and up to 3.9 V at slow_hot. Raising C_gc to 5.2 pF only halved the count. The present driver does not regulate. The shunt stays fully on, the rail follows the shunt's own I-V curve down to below 1 V, and the release is timed by DET reaching an NMOS threshold.

A MIM on N1 made a latch
------------------------

A MIM of 0.1 to 0.9 pF from N1 to VSS cleaned up the zap tail, but the window bench then never released at tt and the fast corners. The rail cycled between 0.9 and 2.9 V for 20 us with DET stuck near 1.1 V. It was not kept. Any change that slows N1's discharge must be checked against the window bench for the same effect.

Fast power-up releases in bursts
--------------------------------

In the window bench the 100 Ohm source and the shunt hold the rail near 0.85 V, and DET can charge only to that level. Each time the chain lets go, the rail rises, the lag passes V_T again and the shunt fires again. DET gains a little in each burst. The on-time is therefore the hold plus this cycling phase, about twice the plan's estimate RC·(0.9·vdd - V_T)/V_T. At tt it is 3.1 us against 1.4 us, and at fast_cold and fast_hot it is 5.9 and 6.2 us. A 60 us run at fast_hot with a stronger INV2 pull-up released at 8.9 us, so the cycling ends, but its length depends strongly on the driver's sizes. The window bench runs for 20 us so that the fast corners release inside it. A supply that rises in nanoseconds through a low impedance will see the rail bounce for a few microseconds before it settles.

The window measure voided runs
------------------------------

At fast_cold and fast_hot the first window bench ran for 4 us, the rail never passed 0.9·vdd, and the failed ``when`` measure voided the run. The deck now runs the ``when`` measure only once the rail is known to cross, and reports the whole run when it never does.

A clamp that never released passed the window row
-------------------------------------------------

The window bench reported a rail that never passed 0.9·vdd as a 20 us window, which met hbm_window. A clamp stuck on would therefore have passed. The bench now prints on_ns, the first pass of 0.9·vdd, and release_us, the last pass after the bursts, only when the rail stays above 0.9·vdd for the last 5 us of the run. Otherwise it prints neither, and both hbm_window and window_release fail. The first pass at fast_hot is 6.18 us, and the last is 6.70 us (window bench, fast_hot). A short window, such as that of a detector resistor cut to a tenth, still prints its small on_ns (509 ns at tt in a scratch copy).

EN carried below VSS after a power-down
---------------------------------------

With EN driven low at a powered rail, then released and the rail taken to 0 V, the 1 pF EN MIM dragged EN to -2.8 V at slow_cold. The next zap found S_EN fully on, and the rail reached 16.7 V. The fix is an NMOS from VDD to EN with its gate on VSS, which catches EN between -0.38 and -0.51 V. The EN keeper, a PMOS gated by DET, then lifts EN within nanoseconds of the zap. The hbm_powerdown bench now peaks at 3.45 V at slow_hot, within 5 mV of the plain zap.

EN pull-up with its gates on VSS
--------------------------------

A floating EN that a tester releases on a powered rail must return to the rail within 1 ms, while the pull-up draws at most 20 nA from a driver that holds EN low. The plan's pull-up was a stack of long hv PMOS devices with their gates on VSS. Three things went wrong with it.

The kit's pmosHV cell and the process data stop at L = 10 um, so the sixteen 0.3/100 um devices of the plan's check lie outside what the models cover. An operating point of that stack also showed that the plan's corners are not the worst ones. Into a low EN it gives 26.8 nA at fast_cold and 12.3 nA at slow_hot, against 21.4 nA at fast_hot and 15.4 nA at slow_cold. Pull is worst at fast_cold and settling at slow_hot.

With the gates on VSS, every power-up must fill about 3.7 pF of channel through the stack's own nanoamps. Built as 240 devices of 0.3/10 um, the stack still drew 21 nA at 130 to 150 us after the standby bench's ramp, so standby_power read 69.4 nW against 66 nW at tt (standby bench, tt). The same channel charge dragged the internal nodes of the stack to -8 V in the quasi-static models on a 10 us ramp, and to over -100 V on a 1 ns edge with 100 um devices. The hbm bench stopped with a time step too small at slow_hot, and the window bench took 500 to 700 s at slow_cold.

The first fix put the gates of the stack on EN, so the stack holds no channel charge once EN is high, and added a latch. An inverter on EN drives a keeper from VDD to EN, so the stack only has to lift EN past the inverter's threshold, near 0.7 V, and the keeper takes it to the rail. The stack is 250 devices of 0.3/10 um. It gives 17.3 nA at fast_cold and 7.9 nA at slow_hot into a low EN, and EN passes 0.9·vdd 139 to 341 us after its release, fast_cold best and slow_hot worst (enable_settle bench, all five corners). Standby current is unchanged because the stack and the latch carry no current once EN is high. Their device currents add up to under 1 pA at tt.

A single 0.3/10 um keeper lifted EN and the stack's gates in about a microsecond. The stack's charge then stopped the enable_settle bench with a time step too small at fast_cold. The keeper became four such devices in series, which gives about 1 uA. The bench limits its time step to 1 us and runs at a relative tolerance of 1e-4, without which it also stopped at slow_cold and slow_hot.

The pull-up current also needs a settled rail. In the disable bench, 15 to 20 us after the rail edge, the driver current read 44.6 nA at fast_hot against 13.9 nA settled, so disable_pull now takes its figure from the enable_settle bench, 1.5 to 2 ms after power-up.

The long stack slowed the simulator's default sparse solver about a hundredfold in the window bench. Every bench of signoff/patch.toml now runs with KLU, which the configuration sets. The step bench at tt took 388 s of CPU without it and 24 s with it, with the same figures (signoff sim, step bench, tt). With the 250 devices the supply current of the standby bench is resolved only to about 0.1 to 0.3 nA. The standby bench at tt read 0.34 nA and 1.12 nW with that gate, and reads 0.39 nW with the present one (make check), where the first cut read 0.71 nW.

EN edges stopped the simulator
------------------------------

A review of the enable gate above drove EN as a tester would, high from power-up and then low through 1 kOhm with a 10 ns edge. ngspice stopped with a time step too small 100 to 150 ns after the edge at tt, slow_cold and fast_cold. No row had caught it, because every bench started with EN already low. The stack's inner nodes, which float while the stack is off, followed its gates several volts below VSS. The review also found that the latch inverter tripped at 0.6 to 0.7 V, so a driver holding EN at a 0.4 V low level drew 189 nA of supply current at fast_hot.

The enable_toggle bench now drives EN high, low and high again with 10 ns edges and then releases it. The fixes were judged on it and on enable_settle, at the five corners and the five crossings (signoff sim, one bench at one corner).

About 1 MOhm of rhigh between EN and the stack's gates lets the falling edge run at every corner, and the inner nodes now stay at or above 1.2 V (first, middle and last node, tt). A 0.3/2 um latch NMOS puts the trip point near 1 V (0.96 V at fast_hot), and with EN held at 0.4 V the supply current at fast_hot is 34.7 nA, the same as at 0 V (DC sweep of EN at fast_hot). A 0.3/10 um NMOS raised the trip point to 1.2 to 1.4 V and the settling time at slow_hot to 894 us, too close to 1 ms, so it was not kept. The latch keeper is one 0.3/10 um device behind about 1 MOhm, so EN rises at a few volts a microsecond when the latch trips.

The rising edge was harder. Three causes were found and two removed.

- The bench switch that releases the driver had 10 mOhm on and 1 POhm off. In series with the 1 kOhm driver it stopped the run at the first point of the rising edge, and so did a plain 1 mOhm resistor in its place. The switch is now 10 Ohm on and 1 TOhm off.
- The kit's non-quasi-static model (rfmode = 1) on the stack ran the rising edge at the five corners, but enable_settle then stopped as the latch tripped at four of the ten corners, and two stayed after the keeper resistor and the switch fix. It also doubled the time of every bench, to 450 s of CPU for one hbm_powerdown run. It was not kept.
- With the quasi-static stack, the gate and keeper resistors and the 10 Ohm switch, enable_settle runs at all ten corners, and enable_toggle at the five corners. At fast_hot_low, fast_hot_short and slow_hot_long it still stops at the first point of the rising edge. In scratch runs, moving the edge by 0.3 us and changing the solver settings (time step, integration method, node tolerance) each moved the failure to other corners or edges rather than removing it. Removing the stack removes it. Those crossings stood in signoff/pending until a truncation error tolerance of 1 let them run (see "EN edges stopped the simulator after extraction").

EN draws more than its settled current just after it goes low, while the stack's channel charge settles. A scratch deck of the same edge at fast_cold read 20.9 nA at 100 us, 17.5 nA at 300 us and 17.3 nA at 1 ms. An IDDQ measurement should therefore wait about 1 ms after EN goes low.

Disabled release is slow
------------------------

With EN driven low, a 10 ns rail edge still fires the shunt. C_gc lifts GATE and the INV2 MIM holds N2 low, so INV3 keeps GATE up even though INV1 never fires. S_EN brings DET to the rail within 25 ns, but the release then waits for N2 to rise through INV2's 1 um PMOS and the 240 kOhm pull-up at a rail held near 0.9 V. The disable bench gives 291 to 444 ns against the project's 200 ns. Three changes were tried and recorded.

.. list-table::
   :header-rows: 1

   * - Attempt
     - off_ns over the corners
     - Side effect
   * - INV2 PMOS 4 um, then 8 um
     - 190 to 249, then 184 to 226 ns
     - The PMOS gate couples N1 up on the edge, so the gain saturates. At 4 um the ramp at fast_hot rises to 2.1 uA and the window at tt no longer releases within 20 us.
   * - INV2 PMOS 8 um with INV1 NMOS 6 um, then 4 um long
     - 151 to 194, then 134 to 176 ns
     - ring_count rises to 1 and then 2 at slow_hot, and the fast-corner windows no longer release within 10 us.
   * - INV2 PMOS 10 um with INV1 NMOS 6 um long
     - 149 to 190 ns
     - ramp_current fails at fast_hot with 1.1 mA, because N1 is coupled up during the ramp, and the fast-corner windows no longer release within 20 us.

The disabled and zap-tail states look alike to the driver, since both hold the rail near 0.9 V with N2 low, so the fix needs EN itself to reach the driver. The driver now has the port EN and an 8 um PMOS from VDD to N2 gated by EN. With EN low it lifts N2 as the rail rises, and the disable bench gives 96 to 138 ns, slow_cold best and fast_hot worst. A 4 um device gave 124 to 175 ns. The device only has the 0.85 V that the firing shunt leaves on the rail, so the wider one was kept for margin.

After a power-down with EN released, EN lags the rail by up to 0.55 to 0.66 V in the first nanoseconds of the next zap, and the new device conducts while N2 must stay low. The hbm_powerdown bench shows N2 at 0.20 to 0.32 V and GATE at 1.7 to 2.1 V 3 ns into the zap, and the rail peaks at 3.47 V at slow_hot, 5 mV above the plain zap (make check, all five corners, with the present enable gate and the drawn shunt).

Negative leakage reading
------------------------

The first shunt_iv bench printed -0.0002 nA at slow_cold. It read the leakage as supply current through milliohm bus resistors at 3 V, which cannot resolve a few picoamps. The bench now sums the drain terminal currents of the fingers.

Threshold bench oscillated
--------------------------

With the shunt's drain on the driver's own rail, the driver_threshold bench closed the clamp loop and oscillated at the threshold. V_T then read 1.31 or 1.53 V depending on the feed. The shunt's drain now has its own feed.

Kit metal resistor refused
--------------------------

The sign-off command's netlist check refuses the kit's Rparasitic subcircuit inside a listed cell ("has no .subckt Rparasitic"). The shunt's straps and spines are therefore written as plain R elements with tc1 = 3.53e-3, the coefficient that Rparasitic applies, first in the estimated schematic and now by the extraction script. Rparasitic's scale factor is 1.0 at every corner of the kit, so the values are the same.

Substrate ring corners failed DRC
---------------------------------

The first shunt layout closed its substrate ring with four ptap1 PCells placed edge to edge. At each corner the contacts of a side tap came within 0.18 um of those of a long tap (Cnt.b, 28 errors), and their Metal1 left notches (M1.b, 4 errors), in signoff run --only drc. The side taps now stop 0.4 um short of the corners, and plain p+ active closes the ring there, so the kit's deck finds no violation.

shunt_iv fell short of 2.5 A
----------------------------

Forced from 15 V through 4 Ohm, the drawn shunt reached only 2.47 A at tt and 2.36 A at slow_hot, with the rail at 5.1 and 5.55 V, short of the 2.5 A of a 4 kV zap that the model is to read. The source is now 17 V, which reaches 2.75 A at slow_hot and 2.84 A at tt (signoff sim, shunt_iv, on the drawn shunt), and still brings a quarter-width shunt to 1.2 A at 7.35 V.

Detector-resistor fault caught at the slow corners only
-------------------------------------------------------

The planted fault fault_detector_resistor cuts the detector's rhigh to a tenth, 87.6 kOhm at tt, so RC falls to about 0.13 us. RC alone would give a window of a few tens of nanoseconds. On a copy with the fault, the window bench gave on_ns of 485 ns at tt, 344 ns at slow_cold, 347 ns at slow_hot, 689 ns at fast_cold and 716 ns at fast_hot (signoff sim, window bench, each corner). With so short an RC the lag never reaches V_T, and N1 stays below 0.26 V. The shunt is held instead by C_gc and the INV2 MIM, which keeps N2 low until INV2's pull-ups lift it, the same path that sets the disabled release. The window bench therefore has a floor that the driver sets, not the detector. The fault fails hbm_window at slow_cold and slow_hot only, by about 100 ns. A driver that held N2 low for more than 450 ns at the slow corners would hide the fault, so the fault check (``signoff run signoff/patch.toml --only faults``) must be repeated after any change to INV2.

Enable gate layout failed DRC
-----------------------------

The first drafts of the drawn enable gate failed the kit's deck in five ways, besides the spacing and area of wiring not yet finished (signoff run signoff/patch_enable.toml --only drc). The pSD of each stack row stopped 0.16 um short of the next row's (pSD.b, 190 errors). With a well tap only under the VDD strap, the lower rows lay more than 20 um from it (LU.a, 187 errors). The two rhigh resistors stood 0.34 um apart against 0.42 um of SalBlock space (Sal.b). The buried n-layers of the side taps and of the tap under the strap left a 0.02 um notch (NBL.b), and the drain pads of the latch devices were under the Metal1 area (M1.d). One pSD now covers the whole stack, the stack's well has taps along both sides as well as under the strap, the resistors stand 6.4 um apart, the buried layers are joined, and the drains have pads of their own. The deck then finds no violation.

EN edges stopped the simulator after extraction
-----------------------------------------------

With Magic's extraction of the drawn enable gate, 279 fF of wiring, the enable_toggle bench stopped with a time step too small at the start of EN's rising edge at slow_hot and fast_cold, and at fast_hot_low and fast_hot_short, while it now ran at slow_hot_long (signoff sim, enable_toggle, each corner and crossing). entry_pull and enable_hold therefore failed at two of the five corners. The rest moved little. enable_settle rose from 449 to 471 us at slow_cold and from 281 to 294 us at fast_hot, and the pull current, disable_release and hbm_powerdown's peak rail moved by about 1 % or less (signoff sim, each against the schematic enable gate with the drawn shunt).

No single extracted capacitor causes it. In scratch copies of the fast_cold deck, removing every capacitor of the enable gate's extraction, or only the 2.2 fF between EN and ENB, let the run through, but removing that capacitor at slow_hot did not. At fast_cold, 1 Ohm in series with the MIM and 100 Newton iterations a step (itl4) each still stopped. At slow_hot, 1 TOhm from every node to ground (rshunt) stopped at the falling edge instead.

A truncation error tolerance of 1 (trtol, against 7 by default) ran enable_toggle at all five corners and all five crossings. At tt it moved the figures of every bench by under 2 %, most by under 0.5 %, and did not lengthen the runs, 148 s of CPU for the other benches against 154 s, and 220 s for hbm_powerdown against 219 s (signoff sim, tt). signoff/patch.toml now sets it for every bench. With it every bench of that configuration ran at the five corners and met its rows there (signoff sim, no mismatch samples).

With the detector and the driver drawn, the fault cuts the layout script and the schematic, and the benches simulate their extraction. The fault check gives on_ns of 484 ns at tt, 369 ns at slow_cold, 367 ns at slow_hot, 728 ns at fast_cold and 735 ns at fast_hot, so hbm_window still fails at the slow corners only, by 81 to 83 ns (signoff run signoff/patch.toml --only faults). The detector's own configuration also plants it, as fault_detector_resistor_tau, where detector_tau fails at every corner.

Folded pull-up refused by LVS
-----------------------------

The INV2 pull-up is a single 80 um stripe of rhigh in the first schematic, too long for the driver's height, so the driver layout folds it into six 12.77 um stripes with five bends. The kit's model gives both the same effective length of 80.0 um. LVS still failed, because it compares a bent resistor's drawn length with the bends counted (``XR2 is rhigh W=0.5 L=80 in the schematic and W=0.5 L=82.52 in the layout``, signoff run signoff/patch_driver.toml --only lvs). The schematic now gives the stripes and bends as drawn, and LVS matches.

First driver layout failed DRC
------------------------------

The first driver layout broke five rules (signoff run signoff/patch_driver.toml --only drc). The NWell reached only the tie cell's own 0.24 um past the well ties, where thick oxide needs 0.62 um (NW.e1). The stacks from Metal1 to Metal5 with one cut left Metal2 to Metal4 pads under the least area (M2.d, M3.d, M4.d). The strap from the INV1 input PMOS to its well tie was one Metal1 width wide and left a notch against the via column (M1.a, M1.b). The wells now reach 0.62 um past the ties, the stacks have two by two cuts, and the strap is 0.4 um wide and overlaps the via column, so the kit's deck finds no violation.

Detector-resistor fault cut in the layout alone
-----------------------------------------------

Once the detector was drawn, the fault fault_detector_resistor had to cut the resistor in the layout script, since every bench simulates the extraction. With the cut in the layout alone, LVS of the detector failed (``XR is rhigh W=0.5 L=273.86 in the schematic and W=0.5 L=30.46 in the layout``, signoff run signoff/patch_detector.toml --only lvs on a copy with the cut), and ``signoff extract`` refused to write the netlist. The fault now cuts the layout script and the schematic together, so the faulted copy still matches its layout.

EN edges stopped the simulator on the extracted driver
------------------------------------------------------

With the detector and the driver simulated from their extraction, two runs of the whole spec stopped with a time step too small at node xdut.det, which voids four enable rows at one corner each (signoff run signoff/patch.toml --only faults, whose clean run simulates every row). The enable_settle bench stopped at fast_cold at 2.23 ms, as EN settles, and the enable_toggle bench at slow_hot at the first point of EN's rising edge, as it does at three crossings on the schematic.

Magic gives each resistor body a node of its own, with the body's capacitance to the substrate and to the wires above it, and signoff ties that node to ground through 1 POhm. Reruns of the two saved decks by hand show how fragile the edge is. Without the three body nodes both runs finish, with EN settled after 245.6 us at fast_cold and held at 0.99999 of the rail at slow_hot. Without the driver's two body nodes alone the slow_hot run finishes, and without the detector's it does not. One more femtofarad on DET lets the fast_cold run finish but not the slow_hot one, and so does a body node tied to ground through 1 GOhm or 1 MOhm in place of 1 POhm. The stop is therefore the enable gate's known fragility at EN edges, which small changes of the netlist move from corner to corner, and not a fault of the drawn cells. The truncation error tolerance of the enable gate's note above, merged later, lets both runs finish on the three drawn cells. enable_settle then settles after 255.8 us at fast_cold with 17.3 nA of pull, and enable_toggle holds EN at 0.99999 of the rail at slow_hot with 7.9 nA of entry pull (signoff sim, each bench at its corner).

Crossings
---------

Each block's shortest bench was run at the five crossings that the corners skip (``make crossings``, recorded in the crossings document). On the first cut every row held there except disable_release, which missed as at the five corners. On the design before the enable gate was drawn every row and budget held there except entry_pull and enable_hold, whose bench stopped at the first point of EN's rising edge at fast_hot_low, fast_hot_short and slow_hot_long (see "EN edges stopped the simulator"). On the present design, with the detector, the enable gate and the driver extracted and every bench at a truncation error tolerance of 1, every row and budget holds at all five crossings (make crossings, 40 runs, 196.65 s of wall time). fast_hot_low gives the lowest V_T, 1.142 V against the budget's 1.1 V (driver_threshold bench), the longest window release, 5.89 us (window bench), and the slowest disabled release, 136.7 ns (disable bench). slow_hot_long gives the slowest enable_settle, 574 us. With the driver that holds a powered rail, and the powered zap, the negative zap and the ripple added to the benches, every row and budget again holds at all five crossings (make crossings, 55 runs, 619 s of wall time). fast_hot_low gives the lowest V_T, 1.150 V, the slowest disabled release, 139 ns, and the longest powered release, 6.59 us. fast_hot_short gives the highest powered peak, 4.82 V, and the shortest window, 3,218 ns.

Model with the coupled gate through the whole zap
-------------------------------------------------

The model's first integration held GATE at the coupling ratio that the hbm run gives at 1 ns, 0.84 at tt, through the whole zap. It peaked at 3.65 V against the transistors' 3.08 V at tt, an error of 18 % (scratch integration on the shunt_iv and hbm runs of signoff sim at tt). The driver takes GATE to the rail within a few nanoseconds. A scratch copy of the hbm deck at tt that wrote GATE out gave 0.84 of the rail at 1 ns, 0.94 at 2 ns, 0.97 at 3 ns and 0.995 at 10 ns, long before the current peaks at 20 ns. The model now holds GATE at the coupling ratio for the first nanosecond, the instant at which the hbm run measures it, and at the rail after that. It peaks at 3.074 V at tt, and its rail at 1 ns is 1.665 V against the transistors' 1.658 V. Full drive from the start, or the coupling ratio up to 3 ns, gave the same peak to within 1 mV (same scratch integration).

Detector deck voided by its slope measure
-----------------------------------------

The model's first detector deck took the slope of its ramp with ngspice's deriv measure, which ngspice 45 does not support ("function 'deriv' currently not supported"). The failed measure voided the run, and the model bench stopped with that message (signoff sim, model bench, tt). The deck now takes the slope from the ramp's voltage at two times.

Model release without the recovery
----------------------------------

The model's release was the detector's hold alone, R C ln(V_hold / (V_hold - V_th)), which gave 1.99 us at tt against the window bench's 4.37 us (signoff sim, model and window benches, tt). Since INV2 lost its PMOS, N2 rises only through the 240 kOhm pull-up once the hold ends, and INV3's PMOS keeps the shunt on while the rail stands a threshold above N2, so the rail follows N2 up from the held level. The model now adds that recovery: N2 first charges to a threshold below the held rail, R2 C2 ln(V_hold / V_tp), and the rail then rises to 0.9 vdd at V_tp / (R2 C2). R2, C2 and V_tp come from decks of the driver's own rhigh, MIM and INV3 PMOS at the bench's corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - R2 C2
     - V_tp
     - Hold
     - Recovery
     - Model release
     - Window bench
   * - tt
     - 259.4 kOhm, 3.05 pF
     - 0.641 V
     - 1.99 us
     - 2.83 us
     - 4.82 us
     - 4.37 us
   * - slow_cold
     - 207.0 kOhm, 2.75 pF
     - 0.726 V
     - 1.62 us
     - 1.53 us
     - 3.14 us
     - 2.93 us
   * - slow_hot
     - 176.1 kOhm, 2.75 pF
     - 0.650 V
     - 1.02 us
     - 1.49 us
     - 2.51 us
     - 2.50 us
   * - fast_hot
     - 293.4 kOhm, 3.36 pF
     - 0.537 V
     - 2.03 us
     - 4.85 us
     - 6.88 us
     - 6.23 us

The model is 0.3 to 10.5 % long (signoff sim, model and window benches on the schematic at each corner). A copy of the window deck at tt that wrote N1, N2 and GATE out shows why. N1 falls through half the held rail at 2.17 us, 0.18 us after the model's hold, since INV1's 0.3/10 um pull-down discharges it slowly. The rail then reaches 0.9 vdd in 2.20 us against the model's 2.83 us, because INV3's PMOS must also carry GATE's pull-down current: the rail stands 0.73 V above N2 on average while it rises, against the extrapolated V_tp of 0.64 V, and rises at 0.99 V/us against the model's 0.81 V/us.

Whole clamp
-----------

The first top script placed the enable gate's via farms with the via spacing of a small array. The kit's via cell spaces large arrays at 0.29 um, so the farm above the enable gate came out 14 um wider than asked, reached into the channel and shorted DET to VDD (LVS of the whole clamp, signoff run signoff/patch_clamp.toml --only drc,lvs). The same run found TopMetal2 straps wider than 30 um without slits, off-grid bar edges and a lone Metal3 via pad under the least area. The farms now count their cuts at the large-array spacing, the straps are rows of bars at most 20 um wide on the 5 nm grid, and the pad has two by two cuts. The deck then finds no violation and LVS matches.

The schematic of the whole clamp no longer carries estimated wire loads, since LVS refuses them and the drawn wires can now be measured. Magic's flat extraction of the whole clamp holds 39.5 fF of wiring on DET, 350.5 fF on GATE and 41.6 fF on EN. The four cells' own extractions hold 25.5, 348.8 and 37.6 fF of that, so the top's wires add about 14, 2 and 4 fF, against the 20, 150 and 10 fF that were estimated before. The driver_threshold bench now loads DET and GATE with these 14 and 2 fF. The window bench at tt gives 2,831 ns on the flat extraction and 2,818 ns on the four extracted cells without the top's wires (signoff sim, window bench, tt, signoff/patch_clamp.toml and signoff/patch.toml).

Fault builds collided in the kit's PCells
-----------------------------------------

One whole run failed fault_quarter_shunt because its build stopped in KLayout with ``No such file or directory: '/tmp/via_stack_code_pre.py'`` (CI on a clean clone, signoff run signoff/patch.toml). signoff builds the three circuit faults side by side, and every layout script now places the kit's via stacks. The kit's PCell library writes each preprocessed PCell to a fixed name in the temporary folder and deletes it after loading, so two KLayout runs at once can delete each other's file. Two earlier whole runs had passed. The Makefile now runs every KLayout script under one lock file, so the runs take turns. The drawing itself is unchanged.

A zap on a powered rail
-----------------------

The specification's 2 kV source switched onto the drawn clamp while a supply held it at vdd through 100 Ohm peaked at 5.44 V at fast_hot to 5.77 V at slow_cold, and rang with about 14 ns between rail maxima until the shunt let go near 0.6 us (hbm_powered bench, all five corners). The reading behind the third revision of the plan held on our own runs. INV1's pull-down is gated by DET, which starts at the rail, so it holds N1 low, and only the Miller capacitor and INV3's PMOS, whose gate the INV2 MIM holds at the settled rail, lift GATE. Half a nanosecond into the zap the rail has risen by 1.3 V at fast_hot, with only 0.1 A flowing, and GATE stands at 0.92 V. Seven attempts were made on the schematic, each judged on a scratch copy of the powered zap that starts from a settled operating point (25 s a run), and on the window, ramp and disable benches at the corners named.

1. A differentiator from the rail (0.4 pF and 8 kOhm) drove a 40 um NMOS on N2 and a 10 um NMOS on DET, and a 2 um PMOS gated by N1 tied DET to the rail. The differentiator reached only 1.08 V at tt, so the NMOS on N2 barely moved the 3 pF of the INV2 MIM, while the PMOS on DET carried DET up with the rail. The rail reached 19.9 V at tt.
2. A 30 um PMOS gated by DET with an NMOS follower fed N1 once the lag passed one PMOS threshold, and an NMOS on DET, gated from GATE through a diode, held DET low while the zap current flowed. The hold now set and let go once, and the rail peaked at 4.75 V at tt and 4.95 V at fast_hot, but the diode in the reset's source left DET at 0.5 to 0.6 V, so the hold lasted over 3 us. A follower from GATE in place of the diode sets the reset's threshold at two NMOS thresholds with no floor on DET, and the hold then let go after 2 to 3 us. The peak still came within the first nanosecond, 4.98 V at fast_hot, because the lag is only about 1 V and a PMOS gated by it gives some microamperes a micrometre. A 7.9 pF Miller capacitor gave 5.00 V and a 400 um INV3 PMOS 4.95 V at fast_hot, neither enough.
3. The differentiator instead pulls down the gate of a second 200 um PMOS from VDD to GATE, whose gate node carries nothing else, so the rail's full height drives it within some hundred picoseconds. The lag-driven PMOS and its follower were removed. The peak fell to 4.80 V at fast_hot and 4.45 V at slow_cold, but the window bench let go after 330 to 560 ns. A 10 ns power-up through 100 Ohm rises at only 0.3 V/ns, the Miller capacitor catches the rail at 1.0 V, and neither the differentiator (0.49 V at slow_cold) nor INV1's two thresholds set the hold.
4. A 5 um PMOS gated by N2 shorted INV1's diode, so a low N2 sets N1 at any rail. The window grew to 1.3 to 2.8 us with a single release, but the ramp bench drew 3.5 mA at fast_hot. Below 0.8 V on the ramp N2 trails the rail by 0.3 V and DET by 0.4 V, and the subthreshold currents of the new PMOS, INV1's input PMOS and a 40 um INV2 NMOS closed a loop that pulled N2 down.
5. The N2-gated PMOS is now 1 um, INV2's NMOS is back at 10 um, and a 0.3/10 um NMOS gated by VDD drains N1's leakage. The ramp bench gives 0.018 uA at fast_hot again, and every row held at the five corners on the schematic.

A review of the fifth attempt's schematic against R19 to R21 found that smaller zaps on a powered rail went unclamped. In idle N1 is low, so the detector follow tied DET to the rail within nanoseconds, INV1's lag could no longer fire, and INV2's PMOS tied N2 to the rail as well. Only the kick could fire, and a 200 V zap rises too slowly for it. The rail reached 10.27 V at tt, 9.51 V at slow_cold and 9.92 V at fast_hot at 200 V, and over 12 V at 500 V and 1 kV at tt, while the 2 kV zap held (scratch copy of the powered zap at each level, schematic). The driver before the change reached 5.27 V at 200 V at tt.

6. INV2 lost its PMOS, so N2 follows the rail only through its 240 kOhm resistor and holds the settled rail through a zap. INV3's PMOS then turns on once the rail rises a PMOS threshold above N2, whatever the zap's slope. The detector follow gained a PMOS gated by N2 in series, so it acts only at the end of a hold and DET keeps its RC in standby. At 200 V to 2 kV the rail now peaks at 4.24 to 4.89 V over the five corners, worst at 700 V at slow_cold, where the shunt regulates the rail a threshold above N2 rather than setting the hold, and N2 creeps up with it (scratch copy of the powered zap at 200, 300, 500, 700, 1000, 1500 and 2000 V). Without INV2's PMOS the release is paced by the resistor, so it takes longer.

7. The sixth attempt failed driver_threshold, which read the lag at DET. Adding the new parts one at a time to the earlier driver found the first cause. The detector reset pulls DET down once GATE passes two NMOS thresholds, so DET no longer shows the lag that tripped the chain, and the earlier driver with the reset alone read 2.08 V at tt against 1.38 V without it. The bench now reads the lag at its source. The sixth attempt then read 1.79 to 2.04 V, and 1.35 to 1.71 V with its INV1 pull-down back at 0.3/10 um, because the N1 leak device adds to that pull-down. The N1 leak device is gone, and the INV1 hold is 1/2 um in place of 1/0.45 um, which breaks the ramp's loop instead. V_T is 1.22 to 1.49 V, and the ramp bench gives 0.030 uA at fast_hot (driver_threshold and ramp benches on the schematic, all five corners).

The driver of the seventh attempt is the present one. A 2 kV zap on the powered rail peaks at 4.45 to 4.80 V within the first nanosecond, slow_cold best and fast_hot worst, with no rail maxima after the current peak, and lets go once, 2.9 to 7.8 us after the zap, fast_cold longest (hbm_powered bench on the schematic, all five corners). The window bench gives a single release after 2.50 to 6.96 us, and disable_release 93 to 136 ns. The kick stays below 0.14 V on a 400 mV step with 10 ns edges and below 0.1 V on a 300 mV ripple at 13.56 MHz, which draws 0.2 uA of shunt current at fast_hot (ripple bench). The release is paced by INV2's resistor rather than by the detector, so it is longer than before and depends little on the detector's RC.

The planted fault fault_powered_hold leaves out the detector reset. With it the rail passes 5.0 V at slow_cold and slow_hot, 5.11 and 5.14 V, while the stability and release rows still hold (hbm_powered bench on a scratch copy with the fault, drawn cells). Leaving out the INV1 hold instead failed no powered row. The powered releases came 0.4 to 0.8 us later, at most 8.77 us at fast_cold, and the window at fast_cold fell from 7.05 to 3.95 us (same bench and the window bench on such a copy), so that device lengthens the hold but does not make it.

Detector-resistor fault no longer caught
----------------------------------------

With the detector resistor cut to a tenth, the present driver still holds the shunt on for 1.26 us at slow_cold and 1.41 us at slow_hot after a 10 ns power-up, against 2.93 and 2.50 us uncut (window bench on a scratch copy, schematic). Once DET passes INV1's threshold, the rail recovers only as fast as INV2's resistor lets N2 follow it, so the window no longer falls below 450 ns, and fault_detector_resistor fails no row of signoff/patch.toml. The same cut on the scratch copy met every row of the hbm, hbm_powered, disable, ripple and step benches at the corners run. The fault stays planted, and signoff/pending lists it as a miss. The cut is still caught in the detector's own configuration, by detector_tau (fault_detector_resistor_tau). The driver was not made weaker to catch it.

Four further attempts were made to let the window follow the detector again, so that the cut fails hbm_window. Each was judged by the window bench at slow_cold on a scratch copy that simulates the driver's schematic, with the detector's schematic too where the cut was applied, and the other cells extracted.

1. A release path lifted N2 at the end of a hold. Two 8 um PMOS in series, gated by N1 and by a memory node, ran from VDD to N2, and a 10 um PMOS gated by the memory joined the detector follow. The memory node sat on a 1 pF MIM to VDD, was pulled down by a 1 um NMOS gated by N1 during the hold and restored through 876 kOhm of rhigh. Uncut, the window grew from 2.94 to 3.12 us. N1 falls slowly at the end of a hold, from 0.90 V at 1.5 us to 0.03 V at 2.4 us, because INV1's pull-down conducts only once DET creeps within about 0.2 V of the 0.96 V rail. The memory had decayed before N1 was low enough for the path to conduct.
2. The memory was restored instead by a 0.3/10 um PMOS gated by GATE, so it lasts until the shunt lets go, with the 1 um NMOS and the 1 pF MIM of the first attempt. Uncut, the rail rose from 1.38 to 2.99 V within 0.2 us at the end of the hold, and the window fell to 2.33 us. With the cut the window was 1.38 us. A 2 um NMOS and a 0.3 pF MIM gave 1.34 us. N1 rose only to about 0.71 V, since DET rises before INV1 sets, so the memory fell only to about 0.49 V and never armed the path. A 10 um NMOS and a 0.15 pF MIM gave 1.27 us, with N1 at about 0.64 V.
3. A 1 um CMOS inverter of N1 gated the INV1 hold in place of N2, to make INV1 a latch. With the cut the window was 1.26 us and N1 rose only to about 0.60 V. On the 1 V rail that the fired shunt leaves, the inverter and the 1/2 um hold are below threshold and do not regenerate.
4. INV2's resistor at about a third, 80 kOhm with the same MIM, shortens N2's memory to 0.24 us. The cut then gave 433 ns and would be caught. The same driver let the 200 V zap on a powered rail peak at 5.36 V at slow_cold against 4.59 V with the present resistor, which fails hbm_powered_200v (hbm_powered bench at 200 V, same copy). This weakens the clamp, so it was not kept.

With the cut, the hold never properly sets, since N1 stays below the rail, and the on-time is the time that N2's memory keeps INV3 on. That memory is what clamps the small zaps on a powered rail, so the window cannot fall below 450 ns with the cut unless the clamp loses them. The present driver is unchanged, and the fault stays a listed miss.

The 1.2 V variant
-----------------

PATCH_LV began as a port of the 3.3 V cells to sg13_lv at L = 0.13 um, with the same sizes and the 3.3 V detector unchanged. At tt it met every row but disable_pull, and over the five corners it missed lv_ramp_current, lv_step_recovery, lv_hbm_powered_release, lv_disable_release and lv_disable_pull (signoff sim of every lv bench, five corners). The notes below record how each was mended. Figures are from signoff sim runs of signoff/patch_lv.toml on the schematic, and the final figures from ``signoff run signoff/patch_lv.toml``, which ended SIGNOFF PASS in 128 s at 8 jobs in a CI run on a clean clone.

Leakage read as a shunt that had not let go
-------------------------------------------

The lv shunt leaks 4.8 uA at fast_hot, so the step bench's absolute 1 uA read 5.72 uA there, and the powered and disable benches printed no release at all, although the waveforms showed the shunt back at its leakage. The four decks now write the rail and the shunt current, and a post step (measure/settled.py) takes the shunt's settled current as the reference and allows 1 uA above it. The step and the powered zap take it over the 5 us before the event. The window and the disable bench start from an unpowered rail, so they take the current at the end of a run whose last 5 us are settled, and a clamp that keeps firing or never lets go prints no figure. At fast_hot the step now reads 0.38 uA above a settled 4.83 uA, and the powered release 6.0 us. The window's release also waits for the shunt now, because the shunt still carries about 1 mA when the rail passes 0.9·vdd.

Supply ramp fired the lv shunt
------------------------------

The first cut drew 126 uA on the 10 us ramp at fast_hot. The shunt did fire, weakly. Near a 0.3 V rail, with DET still below an NMOS threshold, INV1's 5/0.13 um stack outran its 0.3/10 um pull-down in subthreshold. N1 rose to 0.18 V, INV2 pulled N2 0.19 V below the rail, and INV3 lifted GATE to 0.17 V (lv_ramp, fast_hot). INV1's two PMOS at 1/0.5 um brought the ramp to 8.9 uA. The rest came from N2 trailing the rail by R2·C2 times the slope, about 0.1 V, with INV3 in subthreshold. INV3 at 200/0.16 um and the boost PMOS at 150/0.2 um brought it to 5.8 uA against a settled leakage of 4.8 uA, and cut standby by 0.7 uA at fast_hot. A 2 um INV2 NMOS gave 9.1 uA but never reached V_T at slow_cold, so it was not kept. V_T is now 0.70 V at fast_hot to 0.79 V at fast_cold, above the ramp's lag of 0.26 V (scratch port of the driver_threshold bench, five corners).

EN pull-up of the 1.2 V variant
-------------------------------

The first cut's pull-up, five 0.15/10 um lv PMOS with their gates on VSS, drew 63 to 184 nA from a driver that held EN low (lv_enable_settle, five corners). The lv oxide also conducts, 0.08 nA/um² at tt and 0.37 nA/um² at fast_hot for an inverted PMOS, and about six times that for an NMOS, so a stack whose gates followed EN, as in the 3.3 V gate, would return its gate current into that driver. The pull-up is now 80 devices of 0.15/10 um in eight segments. Its gates follow the latch through an inverter and about 1 MOhm, so their current returns to VSS while EN is low, and once EN is high they sit at the rail and the stack holds no oxide voltage. The driver now sinks 3.8 to 12.7 nA, of which the stack is 6.4 nA at fast_hot and the keeper's off current, S_EN's gate, the driver's EN device and the negative clamp give the rest.

A tester's EN edges dragged the stack's inner nodes to -5.8 V at the rising edge and to -2.9 V at the falling edge in the quasi-static models. About 1 MOhm of rhigh between the stack and EN, and the 1 MOhm in the gate feed, remove both. With a latch NMOS of four devices in series, lv_enable_settle stopped at fast_hot with a time step too small as the latch tripped, and the latch now has two. The first latch tripped at 0.50 to 0.69 V and drew 0.1 to 0.55 uA of supply current with EN driven to a 0.4 V low level. The present one trips at 0.57 to 0.89 V and draws 29 to 126 nA more at that level (scratch decks of the enable_toggle bench and of a driver at 0 and 0.4 V, five corners). Four NMOS in series would halve that at 1.4 nA more standby at tt, a trade that is left open.

Width and bus of the lv shunt
-----------------------------

The first cut's estimated bus, 0.1 Ohm straps on 8 and 13 mOhm spine segments, spread the fingers by 3.3 % at slow_hot and 4.0 % at tt. The drawn 3.3 V shunt's extraction gives about 1 Ohm of strap and tap vias a finger, which ballasts the fingers, and the estimate now takes those values. The spread is 0.85 % at worst and 1.51 % over ten mismatch samples. The width was set from the runs below, each on a scratch copy of the shunt at slow_hot for the zaps and at tt and fast_hot for standby.

.. list-table::
   :header-rows: 1

   * - Fingers of 62.5 um
     - lv_hbm
     - lv_hbm_negative
     - lv_hbm_powered
     - Standby at tt
     - Standby at fast_hot
   * - 12 (750 um)
     - 2.93 V
     - -1.71 V
     - 2.90 V
     - 125 nW
     - 3.78 uA
   * - 16 (1,000 um)
     - 2.36 V
     - -1.51 V
     - 2.35 V
     - 158 nW
     - 4.66 uA
   * - 20 (1,250 um)
     - 2.02 V
     - -1.39 V
     - 2.02 V
     - 191 nW
     - 5.55 uA
   * - 22 (1,375 um)
     - 1.90 V
     - -1.35 V
     - 1.90 V
     - 207 nW
     - 5.99 uA
   * - 24 (1,500 um)
     - 1.80 V
     - -1.32 V
     - 1.80 V
     - 223 nW
     - 6.43 uA
   * - 32 (2,000 um)
     - 1.53 V
     - -1.21 V
     - 1.73 V
     - 289 nW
     - 8.20 uA

The plan expected the negative zap to set a floor near 1,300 um, from about -2.9 V at 1,000 um. The runs give -1.51 V at 1,000 um and -1.71 V at 750 um, so the negative zap sets no floor. At slow_hot the channel carries at most 6.3 mA a finger of the negative zap with GATE at -0.76 V, and the drain junctions carry the rest. The powered zap peaks in its first nanosecond at fast_cold, 1.87 V at both 22 and 24 fingers, so a wider shunt lowers the worst zap row by only 0.03 V and costs 16 nW of the stretch margin. 22 fingers leave 0.6 V of margin at slow_hot and meet the 240 nW stretch row. The standby figures above are from before the driver's longer INV3 and boost channels, which took 9 nW and 0.7 uA off them.

The hold does not let go on a stiff supply
------------------------------------------

The powered rows are judged with the supply behind 100 Ohm. With 1 Ohm or 3 Ohm at tt, and 10 Ohm at fast_hot, the lv clamp stays on after a 2 kV zap, with the rail at 0.90 V and 0.30 A in the shunt at tt, and DET held at 0 V by the detector reset (scratch copies of lv_hbm_powered). The reset lets DET go only once the supply lets the rail fall below about two NMOS thresholds, and a stiff supply never does. The 3.3 V clamp has the same hold. With 10 Ohm it holds the rail at 1.38 V to the end of the run at tt and fast_hot, with 30 Ohm it lets go after 4.7 us at tt and 13.6 us at fast_hot, and with 1 Ohm the hold never sets and the rail is back within 0.54 us (scratch copies of hbm_powered on the drawn cells). No row covers a supply below 100 Ohm, and the hold's release was not changed. The design review lists the case as open.

Ratings and pulse tests
-----------------------

The ratings run (``make ratings``, at 8 jobs) took the three HBM benches from 0.5 to 4.0 kV at every corner on the drawn cells. The rail first leaves 5.0 V at slow_hot in every case, at 3.5 kV with 5.14 V on the unpowered rail, at -3.0 kV with -5.53 V, and at 3.5 kV with 5.11 V on the powered rail. The ratings are therefore 3.0 kV, 2.5 kV and 3.0 kV (ESD ratings document). A 500 V zap on the powered rail is too small to set the hold at four corners. The rail there peaks at 4.57 to 4.79 V, highest at slow_cold, with one or two rail maxima after the current peak, and the clamp lets go after about 1.05 us with no brown-out (hbm_powered in the same run).

signoff sim refused the tlp and vftlp benches at five corners in one call, because neither deck uses the corner's supply and a bench with no row has nowhere to give the reason. Each bench now has a row in ratings/ratings.toml, whose reason says that the pulses land on an unpowered rail. The row asks that the quasi-static rail reach 5.0 V no sooner than the 1.21 A peak of the 2 kV zap, since a clamp that did could not meet the zap's own row.

A VF-TLP run of this kind on the drawn clamp at tt had given a peak of 3.86 V at 0.95 A against 2.67 V quasi-static. The vftlp bench gives 3.77 V at 0.947 A against 2.66 V. The peak did not move with the time step, the integration method or the solver's step control, and the schematic gives 3.72 V. It moves with the edge. A linear ramp of 125 ps gives 3.69 V, of 80 ps 3.83 V and of 70 ps 3.86 V, so the earlier run most likely had a faster edge. The deck's edge is a linear ramp over the whole 100 ps, 80 ps from 10 to 90 %, and it says so (vftlp at tt, scratch runs).

Above about 5.5 V the pulse curves bend towards more current. The kit's hv NMOS model has impact ionisation switched on, and the shunt's fingers draw a drain-to-bulk current beside the channel current, 8 mA at 4.23 V, 0.13 A at 5.70 V and 0.41 A at 6.29 V at tt (scratch runs of the tlp deck, and one finger on its own). This is the model's substrate current and not a snapback, which the models do not have. It lies above the 5.0 V criterion, so it moves no rating.

The peak rail of a VF-TLP pulse comes at the top of the 100 ps edge, while only C_gc drives GATE, and it passes 5.0 V at a much lower current than the quasi-static rail does. The vftlp bench therefore also prints peak_current_5v_a, and the ratings table takes its worst corner.

The model's sweep covers the negative zap with the whole clamp's reverse I-V below VSS, from a 20 us ramp of the unpowered clamp to -20 V through 4 Ohm (model_reverse). It agrees with the hbm_negative bench within 0.02 % at every corner and level but one, fast_cold at -1 kV, where it is 0.60 % less deep (make sweep). The reverse I-V is quasi-static and holds no coupling phase, since the drain junctions and the shunt's channel with VDD as its source carry the current whatever GATE does.
