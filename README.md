# PATCH

PATCH is a 3.3 V power-rail ESD clamp macro for battery-less sensor tags on IHP SG13G2. It holds the rail at or below 5.0 V through a 2 kV HBM zap, stays off on supply ramps and steps, and draws about a nanowatt in standby. Every device is sg13_hv.

An RC detector watches the rail. On a nanosecond edge its node DET lags the rail, a three-inverter driver lifts the gate of a 2,500 um NMOS shunt, and the shunt carries the zap from VDD to VSS as a gate-driven channel. On a supply ramp or step the lag stays small and the shunt stays off. Pin EN held low keeps the detector idle and the shunt released for IDDQ test. A floating EN means enabled, and the enable gate brings a released EN back to the rail.

```
  VDD ───┬──────────────┬─────────────────────┬────────────────┐
         │              │                     │                │ drain bus
    rhigh R      EN ──┤ S_EN          C_gc ═══╡          ┌─────┴─────┐
         │              │             ┌───────┴──────┐   │   shunt   │
         ├──── DET ─────┴────────────▶│    driver    │──▶│ 40 × 62.5 │
         │                     EN ───▶│ INV1 to INV3 │   │  um NMOS  │
  cap_cmim C                          └───────┬──────┘   └─────┬─────┘
         │                                    │                │ source bus
  VSS ───┴────────────────────────────────────┴────────────────┘
```

## Ports

| Port | Direction | Function | Allowed range |
|---|---|---|---|
| VDD | supply | the protected rail | 3.0 to 3.6 V, 0 to 70 C |
| VSS | supply | its ground | |
| EN | input | driven low, disables the clamp for IDDQ test; floating or driven to VDD, enables it | low at most 0.4 V, high at VDD; a negative clamp catches EN about 0.5 V below VSS; wiring at most 50 fF |

A driver that holds EN low sinks 8 to 17 nA from the enable gate. That current settles about 1 ms after EN goes low, so an IDDQ measurement should wait that long. A tester that releases EN leaves it to the enable gate, which brings it to 0.9·VDD within 0.51 ms at the five corners and 0.55 ms at the crossings of their ranges.

## Blocks

Each block is one hand-written SPICE subcircuit in `ip/`. `ip/patch_clamp.sp` wires them with estimated wire loads.

| Block | Cell | Content |
|---|---|---|
| RC detector | patch_detector | 876 kOhm of rhigh from VDD to DET and 1.5 pF of MIM to VSS |
| Enable gate | patch_enable | S_EN from VDD to DET, a DET-gated keeper that lifts EN in a zap, an NMOS that catches EN below VSS, 1 pF of MIM from EN to VDD, and a pull-up of 250 long hv PMOS in series with a latch that takes a released EN to the rail |
| Driver | patch_driver | INV1 with a two-threshold lag pull-up, INV2 with a resistor pull-up and a 3 pF MIM load, an EN-gated PMOS that lifts INV2's output while EN is low, INV3 with a 200 um PMOS, 5.4 pF of C_gc from VDD to GATE, and 14 kOhm of rppd from GATE to VSS |
| Shunt | patch_shunt | 40 fingers of 62.5 um at L = 0.45 um in one row, drawn in KLayout |

The shunt's fingers are separate instances named XF1 to XF40, so the benches read each finger's current by name. The design and its failures are described in `doc/design_notes.rst`, the review of the plan in `doc/design_review.rst`, and the runs at the crossings of the corner ranges in `doc/crossings.rst`.

## Layout

The shunt is the only block drawn so far. `layout/patch_shunt.py` places the kit's PCells, and `layout/extract_shunt.py` writes its extracted netlist, with each finger under its schematic name, the strap and spine resistances computed from the drawn widths, and Magic's capacitances.

![Layout of the shunt](doc/patch_shunt_layout.png)

| Figure | Value |
|---|---|
| Size | 102.09 um by 49.15 um |
| Area | 5,018 um² |
| Drain bus at 27 C, as the whole shunt sees it | 35.2 mOhm |
| Source bus at 27 C | 30.4 mOhm |
| Drain and source bus | 65.6 mOhm |
| DRC | no violation |
| LVS | 40 devices and 3 ports match |

The fingers k and 41 − k see the same bus, so the drawn shunt balances to 0.12 % at the HBM peak.

## Results

All figures come from the whole sign-off run of `make check` in CI on a clean clone. The detector, the enable gate and the driver are simulated from their schematics with estimated wire loads, and the shunt from its drawn layout and extraction. signoff marks such mixed rows "met on the schematic", and its note names the three schematic cells. The worst corner is shown. The corners are tt (3.3 V, 27 C), slow_cold and slow_hot (ss, 3.0 V, 0 and 70 C, short RC) and fast_cold and fast_hot (ff, 3.6 V, 0 and 70 C, long RC).

| Row | Limit | Worst | Corner | Netlist | Status |
|---|---|---|---|---|---|
| hbm_typical, peak rail of the 2 kV zap | at most 5.0 V | 3.08 V | tt | schematic, drawn shunt | met |
| hbm_peak, the same at every corner | at most 5.0 V | 3.47 V | slow_hot | schematic, drawn shunt | met |
| hbm_stability, rail maxima after the current peak | at most 2 | 0 | every corner | schematic, drawn shunt | met |
| hbm_window, shunt on-time after a 10 ns edge | at least 450 ns | 1,336 ns | slow_cold | schematic, drawn shunt | met |
| ramp_current, 10 us ramp to 3.6 V | at most 100 uA | 0.018 uA | fast_hot | schematic, drawn shunt | met |
| step_recovery, 400 mV step at 3.3 V | at most 1 uA | 0.018 uA | fast_hot | schematic, drawn shunt | met |
| standby_current, 3.6 V, 70 C, fast | at most 1,000 nA | 21.0 nA | fast_hot | schematic, drawn shunt | met |
| standby_power, 3.3 V, 27 C, typical | at most 66 nW | 0.39 nW | tt | schematic, drawn shunt | met |
| standby_power_stretch | at most 10 nW | 0.39 nW | tt | schematic, drawn shunt | met |
| finger_balance, at the HBM peak | at most 20 % | 0.12 % | fast_hot | schematic, drawn shunt | met |
| finger_balance_mismatch, 10 samples | at most 20 % | 1.31 % | tt | schematic, drawn shunt | met |
| model_agreement | at most 10 % | none | | | model not built |
| window_release (project), last pass of 0.9·vdd | at most 10 us | 6.67 us | fast_hot | schematic, drawn shunt | met |
| disable_release (project), EN low, 10 ns edge | at most 200 ns | 132 ns | fast_hot | schematic, drawn shunt | met |
| disable_pull (project), EN driver current, settled | at most 20 nA | 17.3 nA | fast_cold | schematic, drawn shunt | met |
| entry_pull (project), EN driver current 1 ms after IDDQ entry | at most 20 nA | 17.3 nA | fast_cold | schematic, drawn shunt | met |
| enable_settle (project), released EN to 0.9·vdd | at most 1,000 us | 509 us | slow_hot | schematic, drawn shunt | met |
| enable_hold (project), EN after low, high and release | at least 0.9·vdd | 0.9999·vdd | tt | schematic, drawn shunt | met |
| hbm_powerdown (project), zap 20 ns after a power-down with EN released | at most 5.0 V | 3.47 V | slow_hot | schematic, drawn shunt | met |
| shunt_rail_1a2 (shunt alone), rail at 1.2 A | at most 3.5 V | 3.45 V | slow_hot | drawn shunt | met |

The project's own rows cover the enable pin and the release of the detector, which the specification's rows leave untested. The three planted faults are caught in the same run: a quarter-width shunt fails hbm_typical (7.36 V at tt), a detector resistor cut to a tenth fails hbm_window (343 ns at slow_cold), and one finger's drain via stack left out fails the shunt's LVS. Open items, each with its best figure and reason, are listed in `signoff/pending`.

Note that ngspice models channel conduction only, with no snapback or breakdown, so every figure describes the shunt as a gate-driven channel.

## Benches

| Bench | Stimulus | Figures |
|---|---|---|
| hbm | 100 pF at 2 kV through 8.9 uH and 1.5 kOhm onto the unpowered rail, 2 us | peak_rail_v, ring_count, finger_spread_pct |
| window | 0 to vdd in 10 ns through 100 Ohm, 20 us | on_ns, release_us |
| ramp | 0 to vdd in 10 us through 100 Ohm | peak_shunt_ua |
| step | 400 mV up and down with 10 ns edges at vdd | late_shunt_ua |
| standby | 100 us ramp, then held | idd_na, power_nw |
| disable | EN low through 1 kOhm, 10 ns rail edge | off_ns |
| enable_settle | EN low through 1 kOhm on a powered rail, then released | pull_na, settle_us |
| enable_toggle | EN high, low and high through 1 kOhm with 10 ns edges, then released | entry_pull_na, en_held |
| hbm_powerdown | the zap 20 ns after a power-down with EN released | peak_rail_v, n2_3ns_v |
| shunt_iv | the shunt alone with its gate on the rail, forced from 17 V through 4 Ohm | on_ohm, rail_1a2_v, leak_na, and its I–V table |
| driver_threshold | the driver with the shunt as its load, lag rising at 25 mV/us | vt_v |

## Known limits

- A supply that rises in nanoseconds through a low impedance makes the clamp fire, and the rail bounces for 1.7 to 6.7 us before it settles.
- ngspice stops with a time step too small at the first point of EN's rising edge in the enable_toggle bench at three crossings of the corner ranges (fast_hot_low, fast_hot_short and slow_hot_long). The 250-device pull-up stack causes it, and it runs at the five corners.
- After a power-down with EN released, EN starts the next zap about 0.5 V below VSS and lags the rail by up to 0.91 V. The rail then peaks 5 mV above the plain zap.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Python 3 with NumPy and the klayout module, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending` the run of `signoff/patch.toml` ends with SIGNOFF OPEN.

Draw and extract the shunt, then simulate the 2 kV zap at tt and print the peak rail:

    make all
    make zap

Run the tests, then both sign-off configurations whole:

    make check

`make sim BENCH=window CORNER=slow_cold` runs one bench at one corner. `make crossings` runs each block's shortest bench at the crossings of the corner ranges and writes `doc/crossings.rst`, and `make picture` draws the layout picture.
