* PATCH_LV driver

.subckt patch_lv_driver DET EN GATE VDD VSS

* INV1, lag threshold
* The diode-connected PMOS adds one threshold, so N1 rises only when VDD - DET exceeds two
* PMOS thresholds. 1/0.5 um puts that lag at 0.70 V at fast_hot to 0.79 V at fast_cold, above
* the supply ramp's lag of about 0.26 V and the 150 mV step, and below the 1.18 V that a powered
* rail may rise before the set path acts. The 5/0.13 um devices of the first cut outran INV1's
* pull-down in subthreshold, where a ramp passes 0.3 V with DET still below an NMOS threshold,
* so N1 followed the rail, N2 sagged and the shunt drew 126 uA at fast_hot.
XP1D X1 X1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XP1 N1 DET X1 X1 sg13_lv_pmos w=1u l=0.5u

* INV1 hold
* Once N2 is low this device shorts the diode above, so N1 is driven while DET is low, even
* when the fired shunt holds the rail near 0.4 to 0.5 V, below the two thresholds. Without it
* the window after a fast power-up at slow_hot falls from 1.4 us to 0.75 us.
XP1H X1 N2 VDD VDD sg13_lv_pmos w=1u l=0.5u

* INV1 pull-down
* N1 has no other discharge path, and this device conducts only once DET passes an NMOS
* threshold, which ends the hold. 10 um long holds it for 1.4 us at slow_hot, where the detector
* is shortest. Its gate sits at the rail in standby, and its 3 um2 of inverted lv oxide draw
* 1.4 nA at tt and 14 nA at fast_hot from DET.
XN1 N1 DET VSS VSS sg13_lv_nmos w=0.3u l=10u

* INV2
* 10 um takes the 3 pF load below down within a nanosecond once N1 rises
XN2 N2 N1 VSS VSS sg13_lv_nmos w=10u l=0.13u

* INV2 resistor pull-up
* INV2 has no PMOS. A resistor has no threshold, so N2 follows a supply ramp even below a PMOS
* threshold, where INV3 would otherwise lift GATE. About 240 kOhm with the MIM below makes
* 0.7 us, so N2 also holds the settled rail through a zap on a powered rail, and INV3's PMOS
* turns on once the rail rises a PMOS threshold above it, whatever the zap's slope.
* It is drawn as six 12.77 um stripes with five bends, as in the 3.3 V driver.
XR2 VDD N2 VSS rhigh w=0.5u l=12.77u b=5

* disabled release
* With EN low a fast edge still fires the shunt through C_gc, and the MIM below holds N2 low.
* This device lifts N2 instead, with only the 0.4 to 0.5 V that the firing shunt leaves on the
* rail, and 8 um releases the shunt 75 to 115 ns after the edge. A floating EN follows the rail
* during a zap, which keeps it off.
XPEN N2 EN VDD VDD sg13_lv_pmos w=8u l=0.13u

* INV2 load
* 3 pF, about ten times INV3's PMOS gate, holds N2 low through the zap edge
XC2 N2 VSS cap_cmim w=45u l=45u

* INV3
* 200 um charges the shunt's 2 pF of gate within a nanosecond. L = 0.16 um halves its off
* current into GATE against the shortest channel, which the fast_hot ramp and standby see. A
* small powered zap, which the shunt regulates a PMOS threshold above N2 without setting the
* hold, reaches 2.15 V at 500 V at slow_cold with this device and 2.22 V with 150/0.2 um.
XP3 GATE N2 VDD VDD sg13_lv_pmos w=200u l=0.16u ng=20
* small, so that GATE is left to C_gc and the pull-down once the PMOS turns off
XN3 GATE N2 VSS VSS sg13_lv_nmos w=2u l=0.13u

* Miller capacitor
* 5.4 pF, near three times the shunt's gate, couples GATE to most of a fast rail edge. In
* the tail of a zap a rebound of the rail lifts GATE through it, so the shunt takes
* the current before the chain retriggers.
XCGC VDD GATE cap_cmim w=60u l=60u

* gate pull-down
* about 14 kOhm of rppd holds GATE at 0 V when INV3 is off, against the under 1 uA of off
* current of INV3 and the boost at fast_hot
XRPD GATE VSS VSS rppd w=0.5u l=27u

* kick
* On a powered rail N2 sits at the rail, so INV3 sees only the rise of the rail, and a 2 kV
* zap lifts a rail of a few picofarads by more than a volt within half a nanosecond. The kick
* answers the slope rather than the level. 0.4 pF of MIM and 8 kOhm of rppd make a 4 ns
* differentiator, which turns its lv NMOS on at about 0.1 V/ns: a zap or a 10 ns power-up,
* but not a 150 mV step with 10 ns edges (0.015 V/ns), which lifts it by 0.05 V.
XCK VDD KICK cap_cmim w=16.4u l=16.4u
XRK KICK VSS VSS rppd w=0.5u l=16u

* boost
* The kick NMOS pulls the boost gate down, and a PMOS of INV3's strength drives GATE from the
* rail with the full rail as its gate drive. The boost node carries only that PMOS gate, so
* six fingers of 10 um take it down within a few hundred picoseconds. About 55 kOhm of rhigh
* restores it in some tens of nanoseconds, after the hold has taken over. The boost PMOS is
* 150/0.2 um, since it sets no regulated level and its off current adds to standby.
XNK BOOST KICK VSS VSS sg13_lv_nmos w=60u l=0.13u ng=6
XRB VDD BOOST VSS rhigh w=0.5u l=20u
XPB GATE BOOST VDD VDD sg13_lv_pmos w=150u l=0.2u ng=16

* detector reset
* A zap on a powered rail finds DET at the rail. While the shunt carries the zap, GATE stands
* above two NMOS thresholds, and the follower and the reset device below hold DET at 0 V, so
* the hold's timer starts only when the zap current has gone and the supply has pulled the
* rail down to 0.4 to 0.5 V. The reset sits in series with an EN-gated device, so EN low leaves
* DET to the enable gate's switch and cannot be fought by the reset. After a power-down EN lags
* the rail by under 0.46 V 3 ns into a zap, which still turns that device on.
XNF VDD GATE SENSE VSS sg13_lv_nmos w=2u l=0.13u
XRF SENSE VSS VSS rhigh w=0.5u l=12.77u b=5
XNR DET SENSE ENABLED VSS sg13_lv_nmos w=10u l=0.13u
XNE ENABLED EN VSS VSS sg13_lv_nmos w=10u l=0.13u

* detector follow
* While N1 is low and N2 has not yet returned to the rail, at the end of a hold, these two
* devices tie DET to the rail, so the rail's recovery opens no lag and the shunt lets go once.
* They are off in standby, where N2 sits at the rail, so DET keeps its RC and INV1 its lag
* threshold.
XPF DET N1 FOLLOW VDD sg13_lv_pmos w=2u l=0.13u
XPF2 FOLLOW N2 VDD VDD sg13_lv_pmos w=2u l=0.13u

* wiring
* estimated loads of the inner nodes until the driver is drawn
XWN1 N1 VSS cparasitic c=5f
XWN2 N2 VSS cparasitic c=10f
XWBOOST BOOST VSS cparasitic c=10f

.ends patch_lv_driver
