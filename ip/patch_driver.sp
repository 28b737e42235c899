* PATCH driver

.subckt patch_driver DET EN GATE VDD VSS

* INV1, lag threshold
* The diode-connected PMOS adds one threshold, so N1 rises only when VDD - DET exceeds two
* PMOS thresholds. 5 um puts that lag at 1.41 V typical, 1.49 V at slow_cold and 1.22 V at
* fast_hot.
XP1D X1 X1 VDD VDD sg13_hv_pmos w=5u l=0.45u
XP1 N1 DET X1 X1 sg13_hv_pmos w=5u l=0.45u

* INV1 hold
* Once N2 is low this device shorts the diode above, so N1 is driven to the rail while DET is
* low, even when the fired shunt holds the rail near 0.9 V, below the two thresholds. Without
* it N1 is only left floating high, and the window after a fast power-up at fast_cold falls
* from about 7 us to about 4 us. On a supply ramp N2 trails
* the rail by about 0.3 V, and the subthreshold current of a 1/0.45 um device here, of INV1's
* input PMOS and of INV2's NMOS closed a loop that fired the shunt at fast_hot. 1/2 um breaks
* that loop and still sets N1 within tens of nanoseconds at 0.9 V.
XP1H X1 N2 VDD VDD sg13_hv_pmos w=1u l=2u

* INV1 pull-down
* N1 has no other discharge path, and this device conducts only once DET passes an NMOS
* threshold, which ends the hold. 10 um long holds it past 1 us at slow_hot, where the
* detector is shortest, and keeps INV1's lag threshold, with the device fully on at a settled
* DET, within 1.6 V.
XN1 N1 DET VSS VSS sg13_hv_nmos w=0.3u l=10u

* INV2
XN2 N2 N1 VSS VSS sg13_hv_nmos w=10u l=0.45u

* INV2 resistor pull-up
* INV2 has no PMOS. A resistor has no threshold, so N2 follows a supply ramp even below a PMOS
* threshold, where INV3 would otherwise lift GATE. About 240 kOhm with the MIM below makes
* 0.7 us, so N2 also holds the settled rail through a zap on a powered rail, and INV3's PMOS
* turns on once the rail rises a PMOS threshold above it, whatever the zap's slope. A PMOS
* here would tie N2 to the rail within nanoseconds, and a 200 V zap then lifted the rail to
* 10 V with nothing firing.
* It is drawn as six 12.77 um stripes with five bends, which the kit's model counts as 80.0 um,
* the length of the single 80 um stripe that it replaces. LVS compares the stripes and bends,
* so the schematic gives them too.
XR2 VDD N2 VSS rhigh w=0.5u l=12.77u b=5

* disabled release
* With EN low a fast edge still fires the shunt through C_gc, and the MIM below holds N2 low,
* so INV3 would keep GATE up for 0.3 to 0.45 us. This device lifts N2 instead, but only with
* the 0.85 V that the firing shunt leaves on the rail, so it is sized up to 8 um for margin
* against the 200 ns release. A floating EN follows the rail during a zap, which keeps it off.
XPEN N2 EN VDD VDD sg13_hv_pmos w=8u l=0.45u

* INV2 load
* 3 pF, about ten times INV3's PMOS gate, holds N2 low through the zap edge
XC2 N2 VSS cap_cmim w=45u l=45u

* INV3
* 200 um charges about 6 pF of shunt gate within the zap edge
XP3 GATE N2 VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20
* small, so that GATE is left to C_gc and the pull-down once the PMOS turns off
XN3 GATE N2 VSS VSS sg13_hv_nmos w=2u l=0.45u

* Miller capacitor
* 5.4 pF couples GATE to about three quarters of a fast rail edge. In the tail of a zap a
* rebound of the rail lifts GATE through it, so the shunt takes the current before the chain
* retriggers.
XCGC VDD GATE cap_cmim w=60u l=60u

* gate pull-down
* about 14 kOhm of rppd holds GATE at 0 V when INV3 is off
XRPD GATE VSS VSS rppd w=0.5u l=27u

* kick
* On a powered rail N2 sits at the rail, so INV3 sees only the rise of the rail, and a 2 kV
* zap lifts a rail of a few picofarads by more than a volt within half a nanosecond. The kick
* answers the slope rather than the level. 0.4 pF of MIM and 8 kOhm of rppd make a 4 ns
* differentiator, which turns its NMOS on at about 0.15 V/ns: a zap or a 10 ns power-up,
* but not a 400 mV step with 10 ns edges (0.04 V/ns) or a carrier ripple of some hundred
* millivolts at 13.56 MHz (0.03 V/ns).
XCK VDD KICK cap_cmim w=16.4u l=16.4u
XRK KICK VSS VSS rppd w=0.5u l=16u

* boost
* The kick NMOS pulls the boost gate down, and a PMOS as wide as INV3's drives GATE from the
* rail with the full rail as its gate drive. The boost node carries only that PMOS gate, so
* six fingers of 10 um take it down within a few hundred picoseconds. About 55 kOhm of rhigh
* restores it in some tens of nanoseconds, after the hold has taken over.
XNK BOOST KICK VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6
XRB VDD BOOST VSS rhigh w=0.5u l=20u
XPB GATE BOOST VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20

* detector reset
* A zap on a powered rail finds DET at the rail. While the shunt carries the zap, GATE stands
* above two NMOS thresholds, and the follower and the reset device below hold DET at 0 V, so
* the hold's timer starts only when the zap current has gone and the rail has fallen to about
* 1 V. The reset sits in series with an EN-gated device, so EN low leaves DET to the enable
* gate's switch and cannot be fought by the reset. After a power-down EN lags the rail by
* under 1 V, which still turns that device on.
XNF VDD GATE SENSE VSS sg13_hv_nmos w=2u l=0.45u
XRF SENSE VSS VSS rhigh w=0.5u l=12.77u b=5
XNR DET SENSE ENABLED VSS sg13_hv_nmos w=10u l=0.45u
XNE ENABLED EN VSS VSS sg13_hv_nmos w=10u l=0.45u

* detector follow
* While N1 is low and N2 has not yet returned to the rail, at the end of a hold, these two
* devices tie DET to the rail, so the rail's recovery opens no lag and the shunt lets go once.
* They are off in standby, where N2 sits at the rail, so DET keeps its RC and INV1 its lag
* threshold. 2 um keeps DET within 0.2 V of the rail through a recovery that INV2's resistor
* paces at under 1 V/us.
XPF DET N1 FOLLOW VDD sg13_hv_pmos w=2u l=0.45u
XPF2 FOLLOW N2 VDD VDD sg13_hv_pmos w=2u l=0.45u

.ends patch_driver
