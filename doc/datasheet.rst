PATCH power-rail ESD clamp
==========================

PATCH is a 3.3 V power-rail ESD clamp macro for IHP SG13G2, built from sg13_hv devices only. It sits between VDD and VSS next to the supply pad of a battery-less sensor tag. An RC detector watches the rail. On a nanosecond edge its node DET lags the rail, a three-inverter driver lifts the gate of a 2,500 um NMOS shunt, and the shunt carries the zap from VDD to VSS as a gate-driven channel. On a supply ramp or step the lag stays small, and the shunt stays off. In standby the clamp draws about a nanowatt.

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
     - the protected rail, a TopMetal2 bus along the top edge
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground, a TopMetal2 bus along the bottom edge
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

Results
-------

RESULTS_RUN

.. results table, written by make results (plots/results.py) from the last whole run
.. end of results table

Curves
------

.. image:: sweep.png

The peak rail against the zap level, from the model and from the transistors at 1, 2, 3 and 4 kV. The sweep and its table are in the sweep document.

.. image:: ramp.png

A 10 us supply ramp to 3.6 V through 100 Ohm. The shunt draws well under a nanoampere more than its leakage.

.. image:: shunt_iv.png

The shunt alone with its gate on the rail, forced from 17 V through 4 Ohm. This I-V is what the model takes as the shunt's conduction.

Layout
------

.. image:: patch_clamp_layout.png

LAYOUT_TEXT

Known limits
------------

- ngspice models channel conduction only, with no snapback or breakdown. Every figure describes the shunt as a gate-driven channel, and the parasitic bipolar action of a real NMOS under a zap is not simulated.
- A supply that rises in nanoseconds through a low impedance fires the clamp, and the rail bounces for a few microseconds before it settles (window_release).
- After a power-down with EN released, EN starts the next zap about 0.5 V below VSS and lags the rail. The rail then peaks a few millivolts above the plain zap (hbm_powerdown).
