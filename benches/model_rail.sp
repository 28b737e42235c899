PATCH rail capacitance of the unpowered clamp, for the model
.include ../ip/patch_clamp.sp

* clamp, EN floating
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* rail ramp
* 100 mV in 1 ns is the time scale of the zap's first nanosecond and stays below every threshold,
* so only the capacitance of the rail draws current.
VRAIL VDD 0 pwl(0 0 1n 0.1)

.save i(vrail)

.control
tran 2p 1n
meas tran rail_a avg i(vrail) from=0.5n to=1n
let rail_pf = -rail_a / (0.1 / 1n) * 1e12
echo "rail_pf = $&rail_pf"
.endc
.end
