# PATCH

PATCH is a 3.3 V power-rail ESD clamp macro for battery-less sensor tags on IHP SG13G2. It holds the rail at or below 5.0 V through a 2 kV HBM zap, stays off on supply ramps and steps, and draws about a nanowatt in standby. Every device is sg13_hv.

An RC detector watches the rail. On a nanosecond edge its node DET lags the rail, a three-inverter driver lifts the gate of a 2,500 um NMOS shunt, and the shunt carries the zap from VDD to VSS as a gate-driven channel. On a supply ramp or step the lag stays small and the shunt stays off. Pin EN held low keeps the detector idle for IDDQ test, and a floating EN means enabled.

```
  VDD ───┬──────────────┬─────────────────────┬────────────────┐
         │              │                     │                │ drain bus
    rhigh R      EN ──┤ S_EN          C_gc ═══╡          ┌─────┴─────┐
         │              │             ┌───────┴──────┐   │   shunt   │
         ├──── DET ─────┴────────────▶│    driver    │──▶│ 40 × 62.5 │
         │                            │ INV1 to INV3 │   │  um NMOS  │
  cap_cmim C                          └───────┬──────┘   └─────┬─────┘
         │                                    │                │ source bus
  VSS ───┴────────────────────────────────────┴────────────────┘
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | the protected rail |
| VSS | supply | its ground |
| EN | input | low disables the clamp; floating or high enables it; keep its wiring at or below 50 fF |

## Blocks

Each block is one hand-written SPICE subcircuit in `ip/`. `ip/patch_clamp.sp` wires them with estimated wire loads.

| Block | Cell | Content |
|---|---|---|
| RC detector | patch_detector | about 800 kOhm of rhigh from VDD to DET and 1.5 pF of MIM to VSS |
| Enable gate | patch_enable | S_EN from VDD to DET, a keeper on EN gated by DET, an NMOS that catches EN below VSS, and 1 pF of MIM from EN to VDD |
| Driver | patch_driver | INV1 with a two-threshold lag pull-up, INV2 with a resistor pull-up and a 3 pF MIM load, INV3 with a 200 um PMOS, 5.4 pF of C_gc from VDD to GATE, and 14 kOhm of rppd from GATE to VSS |
| Shunt | patch_shunt | 40 fingers of 62.5 um at L = 0.45 um in one row, with drain and source buses estimated as a ladder of lumped resistors |

The shunt's fingers are separate instances named XF1 to XF40, so the benches read each finger's current by name. The design and its failures are described in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.

## Results

All figures come from the whole sign-off run (`make signoff`) on the schematics, with estimated wire loads and bus resistance. No layout is drawn yet, so no figure comes from an extracted netlist. The worst corner is shown. The corners are tt (3.3 V, 27 C), slow_cold and slow_hot (ss, 3.0 V, 0 and 70 C, short RC) and fast_cold and fast_hot (ff, 3.6 V, 0 and 70 C, long RC).

| Row | Limit | Worst, schematic | Corner | Status |
|---|---|---|---|---|
| hbm_typical, peak rail of the 2 kV zap | at most 5.0 V | 3.06 V | tt | met |
| hbm_peak, the same at every corner | at most 5.0 V | 3.45 V | slow_hot | met |
| hbm_stability, rail maxima after the current peak | at most 2 | 0 | every corner | met |
| hbm_window, shunt on-time after a 10 ns edge | at least 450 ns | 1,344 ns | slow_cold | met |
| ramp_current, 10 us ramp to 3.6 V | at most 100 uA | 0.018 uA | fast_hot | met |
| step_recovery, 400 mV step at 3.3 V | at most 1 uA | 0.018 uA | fast_hot | met |
| standby_current, 3.6 V, 70 C, fast | at most 1,000 nA | 21.2 nA | fast_hot | met |
| standby_power, 3.3 V, 27 C, typical | at most 66 nW | 0.71 nW | tt | met |
| standby_power_stretch | at most 10 nW | 0.71 nW | tt | met |
| finger_balance, at the HBM peak | at most 20 % | 0.37 % | fast_hot | met |
| finger_balance_mismatch, 10 samples | at most 20 % | 1.56 % | tt | met |
| model_agreement | at most 10 % | none | | model not built |
| disable_release (project), EN low, 10 ns edge | at most 200 ns | 444 ns | fast_hot | missed, pending |
| disable_pull (project), EN driver current | at most 20 nA | 0.042 nA | fast_hot | met |
| hbm_powerdown (project), zap 20 ns after a power-down with EN released | at most 5.0 V | 3.45 V | slow_hot | met |

The project's own rows cover the enable pin, which the specification's rows leave untested. Open items, each with its best figure and reason, are listed in `signoff/pending`.

Note that ngspice models channel conduction only, with no snapback or breakdown, so every figure describes the shunt as a gate-driven channel.

## Known limits

- With EN driven low, a 10 ns rail edge still fires the shunt for 0.3 to 0.45 us, where the project aims at 0.2 us.
- A supply that rises in nanoseconds through a low impedance makes the clamp fire, and the rail bounces for 1.3 to 6 us before it settles.
- A floating EN that a tester releases on a powered rail returns to enabled only through leakage, which takes seconds. Until then a zap finds the clamp disabled. Once the rail has been powered down the clamp works again, as the hbm_powerdown row shows.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending` the run ends with SIGNOFF OPEN.

Simulate the 2 kV zap at tt and print the peak rail:

    make zap

Run the tests, then the whole sign-off run:

    make check

`make sim BENCH=window CORNER=slow_cold` runs one bench at one corner.
