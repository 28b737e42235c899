* PATCH enable gate

.subckt patch_enable EN DET VDD VSS

* detector hold
* With EN low a fast edge still fires the shunt, which holds the rail near 0.9 V, so
* the switch has under 1 V of gate drive. 20 um recharges 1.5 pF of DET in about
* 25 ns even then.
XS_EN DET EN VDD VDD sg13_hv_pmos w=20u l=0.45u ng=2

* EN keeper
* DET gates it, so it leaks at most tens of picoamps into a driven-low EN, yet lifts EN
* hard as soon as a zap opens the detector lag. At rest its leakage holds a floating
* EN near VDD.
XPU EN DET VDD VDD sg13_hv_pmos w=1u l=0.45u

* negative clamp
* A power-down with EN released leaves the MIM charged, so it drags EN below VSS.
* This device catches EN about half a volt below ground, where the keeper can lift
* it within nanoseconds of a zap.
XCL VDD VSS EN VSS sg13_hv_nmos w=2u l=0.45u

* zap coupling
* 1 pF, 20 times the 50 fF of EN wiring, keeps EN near VDD through a zap
XC VDD EN cap_cmim w=25.8u l=25.8u

.ends patch_enable
