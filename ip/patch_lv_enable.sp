* PATCH_LV enable gate

* pull-up segment
* A tester that releases EN on a powered rail leaves it low, and the pull-up stack lifts it to
* the latch. It must draw at most 20 nA from a driver that holds EN low, yet lift about 1.1 pF
* past the latch within 1 ms at every corner, so its current may spread only a few times over
* the corners. A PMOS in strong inversion with W/L near 2e-4 does that. 80 devices of 0.15/10
* um in series, the narrowest and longest that the kit's models cover, give 3.6 nA at slow_hot
* to 9.1 nA at fast_cold into a low EN. The enable gate places eight segments of ten.
.subckt patch_lv_enable_pull_segment HIGH LOW GATE WELL
XP1 PULL1 GATE HIGH WELL sg13_lv_pmos w=0.15u l=10u
XP2 PULL2 GATE PULL1 WELL sg13_lv_pmos w=0.15u l=10u
XP3 PULL3 GATE PULL2 WELL sg13_lv_pmos w=0.15u l=10u
XP4 PULL4 GATE PULL3 WELL sg13_lv_pmos w=0.15u l=10u
XP5 PULL5 GATE PULL4 WELL sg13_lv_pmos w=0.15u l=10u
XP6 PULL6 GATE PULL5 WELL sg13_lv_pmos w=0.15u l=10u
XP7 PULL7 GATE PULL6 WELL sg13_lv_pmos w=0.15u l=10u
XP8 PULL8 GATE PULL7 WELL sg13_lv_pmos w=0.15u l=10u
XP9 PULL9 GATE PULL8 WELL sg13_lv_pmos w=0.15u l=10u
XP10 LOW GATE PULL9 WELL sg13_lv_pmos w=0.15u l=10u
.ends patch_lv_enable_pull_segment

.subckt patch_lv_enable EN DET VDD VSS

* detector hold
* With EN low a fast edge still fires the shunt, which holds the rail near 0.4 to 0.5 V, so
* the switch has only that much gate drive. 20 um recharges 1.5 pF of DET in 16 to 29 ns even
* then. Its gate current into a low EN is 1.9 nA at fast_hot.
XS_EN DET EN VDD VDD sg13_lv_pmos w=20u l=0.13u ng=2

* EN zap keeper
* DET gates it, so it leaks at most 2.6 nA into a driven-low EN, at fast_hot, yet lifts EN hard
* as soon as a zap opens the detector lag.
XPU EN DET VDD VDD sg13_lv_pmos w=1u l=0.13u

* EN pull-up
* The lv oxide conducts, 0.08 nA/um2 at tt and 0.37 nA/um2 at fast_hot for an inverted PMOS,
* so a stack whose gates followed EN would return its gate current into the driver that holds
* EN low. The gates follow the latch instead. While EN is low the stack's gate current returns
* to VSS through the gate driver below, and once EN is high the gates sit at the rail with the
* channels, so the stack holds no oxide voltage and costs nothing in standby.
XSEGMENT1 VDD SEGMENT1 PULL_GATE VDD patch_lv_enable_pull_segment
XSEGMENT2 SEGMENT1 SEGMENT2 PULL_GATE VDD patch_lv_enable_pull_segment
XSEGMENT3 SEGMENT2 SEGMENT3 PULL_GATE VDD patch_lv_enable_pull_segment
XSEGMENT4 SEGMENT3 SEGMENT4 PULL_GATE VDD patch_lv_enable_pull_segment
XSEGMENT5 SEGMENT4 SEGMENT5 PULL_GATE VDD patch_lv_enable_pull_segment
XSEGMENT6 SEGMENT5 SEGMENT6 PULL_GATE VDD patch_lv_enable_pull_segment
XSEGMENT7 SEGMENT6 SEGMENT7 PULL_GATE VDD patch_lv_enable_pull_segment
XSEGMENT8 SEGMENT7 STACK_END PULL_GATE VDD patch_lv_enable_pull_segment

* stack feed
* About 1 MOhm between the stack and EN slows a tester's 10 ns EN edge at the stack's last node
* to some tens of nanoseconds. Without it the rising edge dragged the next node to -5.8 V in
* the quasi-static models.
XRS STACK_END EN VSS rhigh w=0.5u l=41.5u b=7

* stack gate driver
* About 1 MOhm with the stack's gate capacitance slows the gates' edges to microseconds. Without
* it the falling edge dragged the stack's first node to -2.9 V.
XGP GATE_DRIVE ENB VDD VDD sg13_lv_pmos w=0.15u l=1u
XGN GATE_DRIVE ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRG GATE_DRIVE PULL_GATE VSS rhigh w=0.5u l=41.5u b=7

* EN latch
* Once the stack has lifted EN past the inverter's threshold, 0.57 V at slow_cold to 0.89 V at
* fast_hot, the keeper takes EN to the rail and holds a floating EN there. A driver that holds
* EN at a 0.4 V low level leaves ENB within 10 mV of the rail. The NMOS is two 0.15/10 um in
* series, which passes at most 0.13 uA at 0.4 V, and its 3 um2 of oxide, inverted in standby,
* draw 1.4 nA at tt. One keeper device behind about 1 MOhm gives at most 1 uA, a millivolt
* across a 1 kOhm driver.
XLP ENB EN VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XLN1 ENB EN LATCH VSS sg13_lv_nmos w=0.15u l=10u
XLN2 LATCH EN VSS VSS sg13_lv_nmos w=0.15u l=10u
XLK KEEP ENB VDD VDD sg13_lv_pmos w=0.15u l=1u
XRK KEEP EN VSS rhigh w=0.5u l=41.5u b=7

* negative clamp
* A power-down with EN released leaves the MIM charged, so it drags EN below VSS. This device
* catches EN 0.27 to 0.41 V below ground, where the DET-gated keeper lifts it within
* nanoseconds of a zap. Its off current into a low EN is 1 nA at fast_hot.
XCL VDD VSS EN VSS sg13_lv_nmos w=1u l=0.13u

* zap coupling
* 1 pF, about ten times EN's own load, keeps EN within 0.1 V of VDD through a zap
XC VDD EN cap_cmim w=25.8u l=25.8u

* wiring
* estimated loads of the inner nodes until the gate is drawn
XWENB ENB VSS cparasitic c=5f
XWLATCH LATCH VSS cparasitic c=1f
XWPULL PULL_GATE VSS cparasitic c=5f

.ends patch_lv_enable
