PATCH driver lag threshold with the shunt as its load
.include ../ip/patch_driver.sp
.include ../ip/patch_shunt.sp

* driver and shunt
* The shunt's drain has its own feed. On the driver's rail its current would pull VDD down,
* close the clamp's loop around the bench and make it oscillate at the threshold. EN sits on
* the rail, where a floating EN settles.
XDRIVER DET VDD GATE VDD 0 patch_driver
XSHUNT GATE DRAIN 0 patch_shunt

* top wires
* the whole clamp's flat extraction less the cells' own
XWDET DET 0 cparasitic c=14f
XWGATE GATE 0 cparasitic c=2f

* supply
VSUPPLY SOURCE 0 pwl(0 0 10u {vdd})
RSUPPLY SOURCE VDD 1
RDRAIN SOURCE DRAIN 1

* detector node
* DET powers up with the rail, then falls so that the lag VDD - DET grows at 25 mV/us
VDETECT DRIVE 0 pwl(0 0 10u {vdd} 20u {vdd} {20u + vdd/25e3} 0)
RDETECT DRIVE DET 10k

.control
save v(vdd) v(drive) v(gate)
tran 20n 170u

* lag at which GATE reaches half the rail
* Once GATE passes two NMOS thresholds the driver's detector reset pulls DET down, so DET
* itself no longer shows the lag that tripped the chain. The lag is read at the source.
let lag = v(vdd) - v(drive)
let half = 0.5 * v(vdd)
meas tran vt_v find lag when v(gate)=half rise=1
meas tran vdd_v find v(vdd) when v(gate)=half rise=1
.endc
.end
