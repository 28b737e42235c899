* PATCH driver

.subckt patch_driver DET EN GATE VDD VSS

* INV1, lag threshold
* The diode-connected PMOS adds one threshold, so N1 rises only when VDD - DET exceeds two
* PMOS thresholds. 5 um puts that lag at 1.38 V typical, 1.46 V at slow_cold and 1.23 V at
* fast_hot.
XP1D X1 X1 VDD VDD sg13_hv_pmos w=5u l=0.45u
XP1 N1 DET X1 X1 sg13_hv_pmos w=5u l=0.45u

* INV1 pull-down
* N1 has no other discharge path, and this device conducts only once DET passes an NMOS
* threshold. N1 therefore stays high while the shunt holds the rail and DET below about 1 V,
* which keeps the shunt on through the tail of a zap. 10 um long holds it past 1 us at
* slow_hot, where the detector is shortest.
XN1 N1 DET VSS VSS sg13_hv_nmos w=0.3u l=10u

* INV2
* weak PMOS, so that the MIM below wins during the zap edge
XP2 N2 N1 VDD VDD sg13_hv_pmos w=1u l=0.45u
XN2 N2 N1 VSS VSS sg13_hv_nmos w=10u l=0.45u

* INV2 resistor pull-up
* Below a PMOS threshold the PMOS above leaves N2 far under VDD on a supply ramp, and INV3
* then lifts GATE. A resistor has no threshold. About 240 kOhm with the MIM below makes
* 0.7 us, far slower than a zap edge and slow enough that the shunt does not let go while
* a zap still drives the rail.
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
* 5.4 pF couples GATE to about half of a fast rail edge. In the tail of a zap a rebound of
* the rail lifts GATE through it, so the shunt takes the current before the chain retriggers.
XCGC VDD GATE cap_cmim w=60u l=60u

* gate pull-down
* about 14 kOhm of rppd holds GATE at 0 V when INV3 is off
XRPD GATE VSS VSS rppd w=0.5u l=27u

.ends patch_driver
