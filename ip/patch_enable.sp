* PATCH enable gate

* pull-up segment
* A tester that releases EN on a powered rail leaves it low, and the pull-up stack lifts it to
* the latch. It must draw at most 20 nA from a driver that holds EN low, yet lift about
* 1.1 pF within 1 ms at the slow corners, so its current may spread only a few times over
* the corners. Only a PMOS in strong inversion does that, with W/L near 1e-4. 250 devices
* of 0.3/10 um in series, the longest that the kit's models cover, give 17 nA at fast_cold
* and 8 nA at slow_hot into a low EN. The enable gate places 25 of these segments of ten.
.subckt patch_enable_pull_segment HIGH LOW GATE WELL
XP1 PULL1 GATE HIGH WELL sg13_hv_pmos w=0.3u l=10u
XP2 PULL2 GATE PULL1 WELL sg13_hv_pmos w=0.3u l=10u
XP3 PULL3 GATE PULL2 WELL sg13_hv_pmos w=0.3u l=10u
XP4 PULL4 GATE PULL3 WELL sg13_hv_pmos w=0.3u l=10u
XP5 PULL5 GATE PULL4 WELL sg13_hv_pmos w=0.3u l=10u
XP6 PULL6 GATE PULL5 WELL sg13_hv_pmos w=0.3u l=10u
XP7 PULL7 GATE PULL6 WELL sg13_hv_pmos w=0.3u l=10u
XP8 PULL8 GATE PULL7 WELL sg13_hv_pmos w=0.3u l=10u
XP9 PULL9 GATE PULL8 WELL sg13_hv_pmos w=0.3u l=10u
XP10 LOW GATE PULL9 WELL sg13_hv_pmos w=0.3u l=10u
.ends patch_enable_pull_segment

.subckt patch_enable EN DET VDD VSS

* detector hold
* With EN low a fast edge still fires the shunt, which holds the rail near 0.9 V, so
* the switch has under 1 V of gate drive. 20 um recharges 1.5 pF of DET in about
* 25 ns even then.
XS_EN DET EN VDD VDD sg13_hv_pmos w=20u l=0.45u ng=2

* EN zap keeper
* DET gates it, so it leaks at most tens of picoamps into a driven-low EN, yet lifts EN
* hard as soon as a zap opens the detector lag.
XPU EN DET VDD VDD sg13_hv_pmos w=1u l=0.45u

* EN pull-up
* The gates follow EN rather than VSS, so the stack is off and holds no channel charge once
* EN is high. With its gates on VSS its 3.7 pF of channel would have to fill through its own
* nanoamps after every power-up, and would draw that for about a millisecond.
XSEGMENT1 VDD SEGMENT1 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT2 SEGMENT1 SEGMENT2 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT3 SEGMENT2 SEGMENT3 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT4 SEGMENT3 SEGMENT4 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT5 SEGMENT4 SEGMENT5 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT6 SEGMENT5 SEGMENT6 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT7 SEGMENT6 SEGMENT7 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT8 SEGMENT7 SEGMENT8 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT9 SEGMENT8 SEGMENT9 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT10 SEGMENT9 SEGMENT10 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT11 SEGMENT10 SEGMENT11 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT12 SEGMENT11 SEGMENT12 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT13 SEGMENT12 SEGMENT13 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT14 SEGMENT13 SEGMENT14 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT15 SEGMENT14 SEGMENT15 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT16 SEGMENT15 SEGMENT16 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT17 SEGMENT16 SEGMENT17 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT18 SEGMENT17 SEGMENT18 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT19 SEGMENT18 SEGMENT19 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT20 SEGMENT19 SEGMENT20 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT21 SEGMENT20 SEGMENT21 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT22 SEGMENT21 SEGMENT22 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT23 SEGMENT22 SEGMENT23 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT24 SEGMENT23 SEGMENT24 GATE_PULL VDD patch_enable_pull_segment
XSEGMENT25 SEGMENT24 EN GATE_PULL VDD patch_enable_pull_segment

* stack gate feed
* About 1 MOhm with the stack's gate capacitance slows a tester's 10 ns EN edge to microseconds
* at the gates, so the edge does not kick the stack's inner nodes.
XRG EN GATE_PULL VSS rhigh w=0.5u l=41.5u b=7

* EN latch
* Once the stack has lifted EN past the inverter's threshold, near 1 V, the keeper takes EN
* to the rail and holds a floating EN there. Both inverter devices are long, so a driver that
* holds EN at a 0.4 V low level still sees no through current. One keeper device gives at
* most 3 uA, a few millivolts across a 1 kOhm driver.
XLP ENB EN VDD VDD sg13_hv_pmos w=0.3u l=10u
XLN ENB EN VSS VSS sg13_hv_nmos w=0.3u l=2u
XLK KEEP ENB VDD VDD sg13_hv_pmos w=0.3u l=10u

* keeper resistor
* About 1 MOhm slows the latch's own edge, so that EN rises by a few volts a microsecond once
* the latch trips rather than by a volt in nanoseconds.
XRK KEEP EN VSS rhigh w=0.5u l=41.5u b=7

* negative clamp
* A power-down with EN released leaves the MIM charged, so it drags EN below VSS.
* This device catches EN about half a volt below ground, where the DET-gated keeper can lift
* it within nanoseconds of a zap.
XCL VDD VSS EN VSS sg13_hv_nmos w=2u l=0.45u

* zap coupling
* 1 pF, 20 times the 50 fF of EN wiring, keeps EN near VDD through a zap
XC VDD EN cap_cmim w=25.8u l=25.8u

.ends patch_enable
