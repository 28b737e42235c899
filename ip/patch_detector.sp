* PATCH RC detector

.subckt patch_detector DET VDD VSS

* window resistor
* eight 0.5 x 33.2 um stripes of rhigh with 7 bends, folded to the height of the capacitor:
* 876 kOhm at tt with the kit's allowances for bends, ends and width
XR VDD DET VSS rhigh w=0.5u l=33.2u b=7

* window capacitor
* about 1,000 um2 of MIM: 1.5 pF, so RC is near 1.3 us
XC DET VSS cap_cmim w=31.6u l=31.6u

.ends patch_detector
