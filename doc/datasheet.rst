PATCH power-rail ESD clamp
==========================

PATCH is a 3.3 V power-rail ESD clamp macro for IHP SG13G2, built from sg13_hv devices only. It sits between VDD and VSS next to the supply pad of a battery-less sensor tag. An RC detector watches the rail. On a nanosecond edge its node DET lags the rail, a three-inverter driver lifts the gate of a 2,500 um NMOS shunt, and the shunt carries the zap from VDD to VSS as a gate-driven channel. On the specification's 10 us ramp, or a step, the lag stays small and the shunt stays off. A ramp of 5 us fires it at the fast corners. A zap can also land on a rail that a supply already holds at VDD, as on a tag in a reader's field, and the clamp holds that rail within 5.0 V too at the five corners (Known limits) and lets it go once the zap has passed. In standby the clamp draws about a nanowatt.

.. image:: zap.png

The plot shows a 2 kV HBM zap onto the unpowered rail at slow_hot, tt and fast_cold. The driver holds the shunt fully on through the zap, so the rail follows the shunt's own I-V curve down as the current decays. There is no regulated hand-over and no ringing.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
     - Allowed range
   * - VDD
     - supply
     - the protected rail, a TopMetal2 pin over the shunt on the top bus
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground, a TopMetal2 pin under the shunt on the bottom bus
     - 0 V
   * - EN
     - input, Metal4
     - low disables the clamp for IDDQ test, floating or high enables it
     - low at most 0.4 V, high at VDD, at most 50 fF of wiring

A floating EN follows VDD through a 1 pF MIM during a zap and a power-up, and it is enabled. A tester that releases EN on a powered rail leaves it low, and the enable gate's weak pull-up brings it back to the rail within 1 ms. A driver that holds EN low sinks at most 20 nA from that pull-up, and the current settles about 1 ms after EN goes low, so an IDDQ measurement should wait that long. A negative clamp catches EN about 0.5 V below VSS after a power-down.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - 0 C
     - low (short RC window)
   * - slow_hot
     - ss
     - 3.0 V
     - 70 C
     - low (short RC window)
   * - fast_cold
     - ff
     - 3.6 V
     - 0 C
     - high (long RC window)
   * - fast_hot
     - ff
     - 3.6 V
     - 70 C
     - high (long RC window)

Slow transistors go with the short RC window, the worst case for the zap, and fast transistors with the long one, the worst case for a fast supply ramp and for leakage. The zap lands on an unpowered rail, so its rows take the corner's process, resistors, capacitors and temperature but no supply.

Zap on a powered rail
---------------------

On a powered rail DET and N2 sit at the settled rail, so the lag that fires the driver on an unpowered rail is not there at first. Two paths fire the shunt instead. A differentiator from the rail answers the slope of a fast zap within the first nanosecond and drives GATE through a second 200 um PMOS. INV3's PMOS answers the level of a slower one, once the rail rises a PMOS threshold above N2, which follows the rail only through INV2's 240 kOhm resistor. While the shunt carries the zap, GATE stands above two NMOS thresholds and a reset device holds DET at 0 V, so INV1 holds the shunt on until about one detector RC after the zap current has gone. The rail then recovers as fast as INV2's resistor lets N2 follow it, and DET is tied to the rail meanwhile, so the shunt lets go once. EN low keeps the reset off, and the disabled clamp lets go within 200 ns as before.

With the 2 kV source switched onto a rail held at VDD through 100 Ohm, the rail peaks within the first nanosecond, at 4.44 V at slow_cold to 4.78 V at fast_hot, shows no maxima after the current peak, and is back within 1 % of VDD 2.95 us (slow_hot) to 7.94 us (fast_cold) after the zap (hbm_powered bench on the drawn cells, each corner). The smallest level has a row of its own, hbm_powered_200v, because a 200 V zap is too small to set the hold and was once left unclamped. INV3 then regulates the rail a threshold above N2, and the rail peaks at 4.55 V (slow_hot) to 4.75 V (fast_cold) (hbm_powered bench at zap_v = 200 on the drawn cells, signoff sim at each corner). Levels between were run on scratch copies of the schematic only. From 200 V to 2 kV the rail peaked at 4.24 to 4.89 V over the five corners, highest at 700 V at slow_cold. With slow transistors at 3.3 or 3.6 V, or typical ones at 3.6 V, a zap of about 500 V takes the rail above 5.0 V. The hbm_powered bench is not a latch-up test, because ngspice has no parasitic thyristor.

Every positive zap that sets the hold is also a brown-out of the tag. The shunt holds the rail near 0.9 V until the hold ends, while the supply delivers (VDD - 0.9 V)/100 Ohm into it. The lowest rail after a 2 kV zap was 0.90 V at tt, 0.96 V at slow_cold, 0.95 V at slow_hot, 0.85 V at fast_cold and 0.84 V at fast_hot, and the rail was back within 1 % of VDD 5.0, 3.4, 3.0, 7.9 and 7.3 us after the zap (hbm_powered bench on the drawn cells, min_rail_v and release_us, signoff sim at each corner).

A negative zap of 2 kV takes a powered rail to -3.71 V at tt, -3.75 V at slow_cold and -3.69 V at fast_hot. The supply's recovery after it is itself a fast edge, so the clamp fires as on a fast power-up and holds the rail near 0.9 V until its hold ends. The rail is back within 1 % of VDD 4.3 us (slow_cold), 5.9 us (tt) and 7.9 us (fast_hot) after the zap (hbm_powered bench at zap_v = -2000 on the drawn cells, signoff sim). At fast_cold it takes longer than 7.9 us. This is a brown-out of the tag, which must tolerate it.

ESD ratings
-----------

The clamp's ratings are taken from transistor runs at every corner on the drawn cells. An HBM level is rated where the rail stays within 5.0 V at every corner, and at or above -5.0 V for a negative zap, at that level and at every level below it. The levels run are 0.5 to 4.0 kV in steps of 0.5 kV, for a positive and a negative zap on the unpowered rail and for a positive zap on a rail held at VDD through 100 Ohm. No level above 4.0 kV was run, so none is rated. The powered rating holds at the five corners only. With slow transistors at 3.3 or 3.6 V, or typical ones at 3.6 V, a powered zap of a few hundred volts takes the rail above 5.0 V. The TLP and VF-TLP figures are the currents at which each curve reaches 5.0 V, and the VF-TLP overshoot is the peak rail of a pulse against its quasi-static rail at 1 A, each at the corner where it is worst. The ESD ratings document gives the rail at each level and corner.

.. ratings table, written by make ratings (plots/ratings.py) from its last run

.. list-table::
   :header-rows: 1

   * - Rating
     - Value
     - Worst corner
   * - HBM, positive zap on the unpowered rail, peak rail within 5.0 V
     - 3.0 kV
     - slow_hot
   * - HBM, negative zap on the unpowered rail, lowest rail at or above -5.0 V
     - 2.5 kV
     - slow_hot
   * - HBM, positive zap on the powered rail, peak rail within 5.0 V
     - 3.0 kV
     - slow_hot
   * - TLP current at 5.0 V, 100 ns pulses
     - 2.03 A
     - slow_hot
   * - VF-TLP current at 5.0 V, 5 ns pulses
     - 2.03 A
     - slow_hot
   * - VF-TLP overshoot at 1 A, peak against quasi-static rail
     - 1.32 V
     - slow_hot
   * - VF-TLP current at which the peak rail reaches 5.0 V, 5 ns pulses
     - 1.28 A
     - slow_hot

These figures come from the last run of ``make ratings``, which ran the three HBM benches from 0.5 kV to 4.0 kV in steps of 0.5 kV, and the TLP and VF-TLP benches, at each of tt, slow_cold, slow_hot, fast_cold and fast_hot, on the netlists that signoff/patch.toml configures, the extractions of the four drawn cells. In its output, signoff marks every run "configured".

.. end of ratings table

These figures are simulated clamp levels under the 5.0 V criterion, and they cover the pair VDD to VSS only. They are neither HBM classes nor failure currents. The kit's device models have no breakdown, no snapback and no self-heating, so the shunt conducts as a gate-driven channel at every level and no run can show a device failing. The kit's junction model turns linear above 2 mA a device, and that linear part sets how much of a negative zap the shunt's drain junctions carry.

EN is a pin of the macro, not of the package. If EN is bonded to a test pad, that pad needs its own protection, which these ratings do not cover.

Results
-------

Every row of the six sign-off configurations is shown at each corner where it is judged, with the worst figure there (the worst of ten mismatch samples for finger_balance_mismatch). The figures come from one whole run of CI on a clean clone, ``make check`` at 8 jobs in 1,026 s. Five of these configurations ended SIGNOFF PASS, as did PATCH_LV's. signoff/patch.toml ended SIGNOFF OPEN, because its planted fault fault_detector_resistor is no longer caught and is listed as open, while every one of its rows was met. "extracted" marks a figure simulated on the drawn cells: Magic's extraction of the detector, the enable gate and the driver, and the extraction script's netlist of the shunt with its named fingers and bus ladder. The row clamp_window is simulated on Magic's flat extraction of the whole clamp. "model" marks the Python model's figures, whose parameters the model bench takes from block runs on the same extracted cells at each corner. The specification's rows are those without a cell name, the project's own rows follow them, and a cell's own configuration is named after its row. Each figure is given in the unit of its row's limit.

.. results table, written by make results (plots/results.py) from the last whole run

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Netlist
   * - hbm_typical
     - at most 5 V
     - 3.08
     - 
     - 
     - 
     - 
     - extracted
   * - hbm_peak
     - at most 5 V
     - 3.08
     - 3.28
     - 3.47
     - 2.78
     - 2.97
     - extracted
   * - hbm_stability
     - at most 2
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - hbm_window
     - at least 0.45 us
     - 4.44
     - 3
     - 2.55
     - 7.05
     - 6.29
     - extracted
   * - ramp_current
     - at most 100,000 nA
     - 0.201
     - 0.00306
     - 0.689
     - 0.192
     - 19.1
     - extracted
   * - step_recovery
     - at most 1,000 nA
     - 0.203
     - 0.00312
     - 0.695
     - 0.193
     - 18.4
     - extracted
   * - standby_current
     - at most 1,000 nA
     - 
     - 
     - 
     - 
     - 22
     - extracted
   * - standby_power
     - at most 66 nW
     - 0.389
     - 
     - 
     - 
     - 
     - extracted
   * - standby_power_stretch (stretch)
     - at most 10 nW
     - 0.389
     - 
     - 
     - 
     - 
     - extracted
   * - finger_balance
     - at most 20 %
     - 0.0969
     - 0.0785
     - 0.0968
     - 0.0988
     - 0.12
     - extracted
   * - finger_balance_mismatch
     - at most 20 %
     - 1.5
     - 
     - 
     - 
     - 
     - extracted
   * - model_agreement
     - at most 10 %
     - 0.117
     - 0.182
     - 0.197
     - 0.0852
     - 0.09
     - model
   * - disable_release
     - at most 200 ns
     - 112
     - 94
     - 105
     - 121
     - 136
     - extracted
   * - disable_pull
     - at most 20 nA
     - 12.2
     - 9.89
     - 7.92
     - 17.3
     - 13.9
     - extracted
   * - hbm_powerdown
     - at most 5 V
     - 3.08
     - 3.29
     - 3.47
     - 2.79
     - 2.97
     - extracted
   * - enable_settle
     - at most 1,000 us
     - 362
     - 473
     - 538
     - 257
     - 295
     - extracted
   * - entry_pull
     - at most 20 nA
     - 12.2
     - 9.89
     - 7.92
     - 17.3
     - 13.9
     - extracted
   * - enable_hold
     - at least 0.9
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted
   * - hbm_powered
     - at most 5 V
     - 4.6
     - 4.44
     - 4.46
     - 4.76
     - 4.78
     - extracted
   * - hbm_powered_200v
     - at most 5 V
     - 4.62
     - 4.58
     - 4.55
     - 4.75
     - 4.69
     - extracted
   * - ripple_current
     - at most 1,000 nA
     - 2.08
     - 0.0278
     - 5.69
     - 2.45
     - 196
     - extracted
   * - hbm_powered_stability
     - at most 2
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - hbm_powered_release
     - at most 10 us
     - 5.04
     - 3.38
     - 2.95
     - 7.94
     - 7.3
     - extracted
   * - hbm_negative
     - at least -5 V
     - -3.89
     - -3.92
     - -3.96
     - -3.8
     - -3.88
     - extracted
   * - window_release
     - at most 10 us
     - 4.44
     - 3
     - 2.55
     - 7.05
     - 6.29
     - extracted
   * - model_peak
     - at most 5 V
     - 3.07
     - 3.28
     - 3.46
     - 2.78
     - 2.97
     - model
   * - shunt_rail_1a2 (patch_shunt)
     - at most 3.5 V
     - 3.07
     - 3.27
     - 3.45
     - 2.77
     - 2.96
     - extracted
   * - detector_tau (patch_detector)
     - at least 0.66 and at most 3 us
     - 1.34
     - 0.961
     - 0.818
     - 1.95
     - 1.66
     - extracted
   * - driver_threshold (patch_driver)
     - at least 1.1 and at most 1.6 V
     - 1.41
     - 1.49
     - 1.35
     - 1.41
     - 1.22
     - extracted
   * - enable_gate_settle (patch_enable)
     - at most 1,000 us
     - 358
     - 467
     - 531
     - 254
     - 291
     - extracted
   * - clamp_window (patch_clamp)
     - at least 0.45 us
     - 4.45
     - 3.01
     - 2.56
     - 7.07
     - 6.3
     - extracted

.. end of results table

Curves
------

.. image:: sweep.png

The peak rail against the zap level, from the model and from the transistors at 1, 2, 3 and 4 kV, and the lowest rail of a negative zap at the same levels. For the negative zap the model takes the whole clamp's reverse I-V below VSS from a run of its own, in which the drain junctions and the shunt's channel with VDD as its source carry the current. The model agrees with the transistors within 0.4 % for the positive zap and 0.6 % for the negative one at every corner (make sweep on the drawn cells). The sweep and its tables are in the sweep document.

.. image:: ramp.png

A 10 us supply ramp to 3.6 V through 100 Ohm. The shunt draws well under a nanoampere more than its leakage.

.. image:: shunt_iv.png

The shunt alone with its gate on the rail, forced from 17 V through 4 Ohm. This I-V is what the model takes as the shunt's conduction.

Pulse curves
------------

.. image:: tlp.png

The TLP curve shows the current that 100 ns pulses with 10 ns edges drive from a 50 Ohm source into the unpowered rail, with EN floating, against the rail averaged over 70 to 90 % of each pulse. The rail reaches 5.0 V at 2.03 A at slow_hot, 2.39 A at tt and 2.75 A at fast_cold. Above about 5.5 V the curves bend towards more current, because the kit's hv NMOS model adds a drain-to-bulk current from impact ionisation in the shunt's fingers. That is not a snapback, which the models do not have.

.. image:: vftlp.png

The VF-TLP curves show the same quasi-static rail for 5 ns pulses with 100 ps edges, together with the peak rail of each pulse. The peak comes at the top of the rising edge, while only C_gc drives GATE. At 1 A it stands 1.32 V above the quasi-static rail at slow_hot (4.40 V against 3.08 V), 1.13 V at tt and 0.99 V at fast_cold. The peak rail reaches 5.0 V at 1.28 A at slow_hot, 1.61 A at tt and 1.93 A at fast_cold, while the quasi-static rail does so at 2.03, 2.39 and 2.75 A, as in the TLP curve. A pulse source with faster edges gives a higher peak, by about 85 mV at 50 V and tt for a 70 ps ramp in place of 100 ps.

All these figures and both curves come from the same ``make ratings`` run as the ratings table, on the drawn cells at each corner, and the ESD ratings document gives slow_cold and fast_hot too.

Layout
------

.. image:: patch_clamp_layout.png

The four cells sit in one row between a VSS bus along the bottom edge and a VDD bus along the top, each 14 um of TopMetal2, 12 um beyond the cells and 2 um over their own supply bands. Each bus is a pin of the clamp over the shunt only (Integration). From left to right they are the shunt, the driver, the enable gate and the detector. The shunt, the enable gate and the detector are mirrored, so that the shunt's gate stub faces the driver's GATE pin and the DET and EN pins face the driver across a 6 um channel. GATE runs on Metal5, DET and EN on Metal4, and DET crosses over the enable gate to the detector. EN's pin is on Metal4 in that channel. The top's wires add about 14 fF to DET, 2 fF to GATE and 4 fF to EN.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um²)
     - VDD strap (mOhm)
     - VSS strap (mOhm)
   * - patch_shunt
     - 102.09 by 49.15
     - 5,018
     - 2.4
     - on the bus
   * - patch_driver
     - 145.40 by 71.00
     - 10,323
     - on the bus
     - on the bus
   * - patch_enable
     - 82.46 by 50.85
     - 4,193
     - 13.1
     - 14.1
   * - patch_detector
     - 41.00 by 44.60
     - 1,829
     - 7.0
     - on the bus
   * - patch_clamp
     - 388.95 by 95.00
     - 36,950
     -
     -

The strap resistances are calculated by the top script at 27 C from the drawn TopMetal2 bars and via farms and the kit's sheet and via resistances. They are about 15 % higher at 70 C and stay below 20 mOhm at every corner. Only the shunt's strap carries the zap, and it adds 2.4 mOhm to the shunt's own 65.6 mOhm of drain and source bus. The rest of each bus carries the other cells' currents of a few milliamperes at most, and the supply is joined at the pins over the shunt. Every cell and the whole clamp pass the kit's DRC deck with no violation and match their schematics in LVS.

Integration
-----------

.. image:: patch_clamp_pins.png

The clamp is a block, and its LEF abstract ``build/lef/patch_clamp.lef`` is written from the drawn GDS by ``make lef``. It is 388.95 um by 95.00 um. The VDD and VSS buses run the whole length of the row, but only the shunt carries the zap, so the supply pins cover the shunt's part of the buses and nothing more. Every other piece of metal, the rest of both buses included, is an obstruction. EN's pin is on Metal4 in the channel between the driver and the enable gate, with no obstruction above it, so a router reaches it with a via from Metal5.

The table gives the pins in the macro's placement frame, with its lower left corner at 0, 0. The LEF keeps the layout's coordinates and places them with ORIGIN 0 12.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - x (um)
     - y (um)
     - Use
   * - VDD
     - TopMetal2
     - 0 to 102.09
     - 89 to 95
     - power, the outer 6 um of the VDD bus over the shunt
   * - VSS
     - TopMetal2
     - 0 to 102.09
     - 0 to 6
     - ground, the outer 6 um of the VSS bus under the shunt
   * - EN
     - Metal4
     - 255.24 to 255.74
     - 16.3 to 20.3
     - input, open from above

Join the supply to VDD and VSS at their pins. A supply joined further along a bus sends the zap through that bus to the shunt. Each bus is 14 um of TopMetal2, and from the far end of the row to the pin's edge it runs 286.86 um, or 20.5 squares. At the kit's typical 0.011 Ohm per square that is 225 mOhm a bus at 27 C, and 451 mOhm for VDD and VSS together. At the 1.2 A peak of a 2 kV zap the two buses drop 0.54 V, which adds to the clamp level that the protected circuit sees. The cost grows in proportion to the bus between the join and the pin's edge. These figures are calculated by the top script from the drawn bus and the kit's sheet resistance, and they are about 15 % higher at 70 C. No row simulates a join away from the pins.

.. list-table::
   :header-rows: 1

   * - Supply joined at
     - Bus between join and pin (um)
     - Added resistance at 27 C (mOhm)
     - Added drop at 1.2 A (V)
   * - the pins, over the shunt
     - 0
     - 0
     - 0
   * - the far end, VDD or VSS alone
     - 286.86
     - 225
     - 0.27
   * - the far end, VDD and VSS
     - 286.86 each
     - 451
     - 0.54

The lef check of the clamp's sign-off configuration judges the abstract's size, that each pin lies on its own net's metal and that all metal lies under a pin or an obstruction. A test of the LEF script judges where the pins lie. It fails unless every VDD and VSS rectangle lies within the shunt's columns and nothing on a layer above Metal4 covers EN's pin.

1.2 V variant
-------------

PATCH_LV protects the tag's 1.2 V core rail, whose sg13_lv gate oxide is 2.24 nm thick for the NMOS and 1.97 nm for the PMOS, against 7.43 nm for sg13_hv. It has PATCH's four blocks and operation, with every MOS device sg13_lv and the same detector, and holds the rail within 2.5 V through the 2 kV zap, about twice the highest VDD. It has PATCH's pins in the same order, with VDD from 1.08 to 1.32 V at 0 to 70 C. EN is low at most 0.4 V, and a driver that holds it low sinks at most 12.7 nA. The shunt is 22 fingers of 62.5 um at L = 0.13 um, 1,375 um in all, and leaks 165 nA at tt and 5.3 uA at 1.32 V and 70 C on the fast corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold, slow_hot
     - ss
     - 1.08 V
     - 0 C, 70 C
     - low (short RC window)
   * - fast_cold, fast_hot
     - ff
     - 1.32 V
     - 0 C, 70 C
     - high (long RC window)

PATCH_LV is not drawn yet, so every figure below is simulated on its schematic, with the kit's junction areas and estimated wire loads and bus resistances. The table comes from the same CI run, in which ``signoff run signoff/patch_lv.toml`` ended SIGNOFF PASS in 132 s. The shunt's leakage at fast_hot is some microamperes, so the step, the powered release, the window and the disable rows judge the shunt against its settled current plus 1 uA. A positive zap on a powered rail sets the hold as in PATCH and leaves the rail at 0.38 V (fast_hot) to 0.53 V (slow_cold) until it lets go, at most 6.0 us after the zap (lv_hbm_powered, min_rail_v and release_us, in the same CI run). This brown-out of the core rail is deeper than that of the 3.3 V rail, because an lv NMOS threshold is lower.

.. lv results table, written by make results (plots/results.py) from the last whole run

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Netlist
   * - lv_hbm_typical
     - at most 2.5 V
     - 1.61
     - 
     - 
     - 
     - 
     - schematic
   * - lv_hbm_peak
     - at most 2.5 V
     - 1.61
     - 1.77
     - 1.9
     - 1.44
     - 1.53
     - schematic
   * - lv_hbm_stability
     - at most 2
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - lv_finger_balance
     - at most 20 %
     - 0.684
     - 0.515
     - 0.568
     - 0.773
     - 0.85
     - schematic
   * - lv_finger_balance_mismatch
     - at most 20 %
     - 1.51
     - 
     - 
     - 
     - 
     - schematic
   * - lv_hbm_negative
     - at least -2.5 V
     - -1.35
     - -1.35
     - -1.35
     - -1.34
     - -1.33
     - schematic
   * - lv_hbm_window
     - at least 0.45 us
     - 2.52
     - 1.52
     - 1.42
     - 4.15
     - 4.53
     - schematic
   * - lv_window_release
     - at most 10 us
     - 2.8
     - 1.7
     - 1.59
     - 4.67
     - 5.45
     - schematic
   * - lv_ramp_current
     - at most 100 uA
     - 0.15
     - 0.00157
     - 0.0897
     - 0.273
     - 5.84
     - schematic
   * - lv_step_recovery
     - at most 1,000 nA
     - 13.3
     - 0.158
     - 8.44
     - 22.6
     - 382
     - schematic
   * - lv_standby_current
     - at most 15 uA
     - 
     - 
     - 
     - 
     - 5.3
     - schematic
   * - lv_standby_power
     - at most 600 nW
     - 198
     - 
     - 
     - 
     - 
     - schematic
   * - lv_standby_power_stretch (stretch)
     - at most 240 nW
     - 198
     - 
     - 
     - 
     - 
     - schematic
   * - lv_hbm_powered
     - at most 2.5 V
     - 1.83
     - 1.79
     - 1.9
     - 1.89
     - 1.85
     - schematic
   * - lv_hbm_powered_stability
     - at most 2
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - lv_hbm_powered_release
     - at most 10 us
     - 3.03
     - 1.81
     - 1.81
     - 4.98
     - 5.99
     - schematic
   * - lv_disable_release
     - at most 200 ns
     - 90.4
     - 75.3
     - 89.3
     - 93.5
     - 115
     - schematic
   * - lv_disable_pull
     - at most 20 nA
     - 6.69
     - 4.63
     - 3.76
     - 11.1
     - 12.7
     - schematic
   * - lv_enable_settle
     - at most 1,000 us
     - 148
     - 139
     - 187
     - 142
     - 185
     - schematic
   * - lv_hbm_powerdown
     - at most 2.5 V
     - 1.61
     - 1.77
     - 1.9
     - 1.44
     - 1.53
     - schematic

.. end of lv results table

Known limits
------------

- Both clamps can stay on after a zap or a fast power-up on a rail that a stiff supply holds. With the supply behind 10 Ohm the 3.3 V clamp held the rail at 1.38 V to the end of a 20 us tail at tt and fast_hot, and PATCH_LV stayed on at 1 and 3 Ohm at tt and at 10 Ohm at fast_hot (scratch copies of the powered-zap benches). The detector reset lets DET go only once the supply lets the rail fall below about two NMOS thresholds. The powered rows hold the supply behind 100 Ohm, as a tag's rectifier does, and no row covers a stiffer one.

- ngspice models channel conduction only, with no snapback or breakdown. Every figure describes the shunt as a gate-driven channel, and the parasitic bipolar action of a real NMOS under a zap is not simulated.
- The clamp is specified for a 2 kV zap. At 4 kV the rail passes 5.0 V at tt and at the slow corners, in the model and the transistors alike (sweep document).
- A supply that rises in nanoseconds, or ramps in a few microseconds, fires the clamp. Behind 100 Ohm it holds the rail near 0.9 V and lets it go once, within the window_release figure in the results. Behind a stiffer supply it can stay on, as after a zap. A 10 ns rise through 10 Ohm left it on at tt and fast_hot, a 2 us ramp through 1 Ohm at tt and the fast corners, and a 5 us one at the fast corners. Through 30 Ohm it let go later than 10 us at fast_hot (scratch copies of the window and ramp benches).
- A powered zap too small to set the hold is regulated a PMOS threshold above the settled rail while it lasts, and the rail creeps up as N2 follows it. At the five corners the highest rail seen on the scratch runs was 4.89 V, at 700 V and slow_cold. With slow transistors at 3.3 or 3.6 V, or typical ones at 3.6 V, it passes 5.0 V (scratch copies of hbm_powered at 500 V on the drawn cells).
- A positive zap on a powered rail that sets the hold leaves the rail at 0.84 to 0.96 V for 3 to 8 us, a brown-out of the tag (Zap on a powered rail).
- After a power-down with EN released, EN starts the next zap about 0.5 V below VSS and lags the rail by up to 0.93 V. The rail then peaks a few millivolts above the plain zap (hbm_powerdown).
