* PATCH RC detector

.subckt patch_detector DET VDD VSS

* window resistor
* 0.5 um rhigh, 270 um long: about 800 kOhm at 1360 Ohm/sq
XR VDD DET VSS rhigh w=0.5u l=270u

* window capacitor
* about 1,000 um2 of MIM: 1.5 pF, so RC is near 1.2 us
XC DET VSS cap_cmim w=31.6u l=31.6u

.ends patch_detector
