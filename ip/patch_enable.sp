* PATCH enable gate

.subckt patch_enable EN DET VDD VSS

* detector hold
* recharges 1.5 pF of DET within 50 ns when EN is low
XS_EN DET EN VDD VDD sg13_hv_pmos w=2u l=0.45u

* pull-up, off in steady state
* DET gates it, so it draws only leakage while EN is driven low, and it lifts EN hard
* as soon as a zap opens the detector lag.
XPU EN DET VDD VDD sg13_hv_pmos w=1u l=0.45u

* negative clamp
* lets EN recover towards an unpowered rail after a power-down with EN low
XCL VDD VSS EN VSS sg13_hv_nmos w=2u l=0.45u

* zap coupling
* 1 pF, 20 times the 50 fF of EN wiring, keeps EN near VDD through a zap
XC VDD EN cap_cmim w=25.8u l=25.8u

.ends patch_enable
