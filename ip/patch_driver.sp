* PATCH driver

.subckt patch_driver DET GATE VDD VSS

* INV1, lag threshold
* the diode-connected PMOS adds one threshold, so N1 rises only when VDD - DET
* exceeds two PMOS thresholds
XP1D X1 X1 VDD VDD sg13_hv_pmos w=4u l=0.45u
XP1 N1 DET X1 X1 sg13_hv_pmos w=4u l=0.45u
XN1 N1 DET VSS VSS sg13_hv_nmos w=0.3u l=4u

* INV2
XP2 N2 N1 VDD VDD sg13_hv_pmos w=1u l=0.45u
XN2 N2 N1 VSS VSS sg13_hv_nmos w=10u l=0.45u

* INV2 load
* holds N2 low through the zap edge, about 6 times INV3's PMOS gate
XC2 N2 VSS cap_cmim w=40u l=40u

* INV3
XP3 GATE N2 VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20
XN3 GATE N2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* Miller capacitor
XCGC VDD GATE cap_cmim w=40u l=40u

* gate pull-down
* 15 kOhm of rppd holds GATE low on a slow ramp
XRPD GATE VSS VSS rppd w=0.5u l=27u

.ends patch_driver
