PATCH detector window after a 10 ns rail edge
.include ../ip/patch_clamp.sp

* clamp, EN floating
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* supply edge
VSUPPLY SOURCE 0 pwl(0 0 10n {vdd})
RSUPPLY SOURCE VDD 100
VLEVEL LEVEL 0 {0.9*vdd}

.save v(vdd) v(xdut.det) v(level)

.control
tran 0.1n 4u 0 2n

* release, ignoring the edge itself
meas tran level_v find v(level) at=50n
meas tran vdd_50n find v(vdd) at=50n
let release = 4u
meas tran release when v(vdd)=v(level) rise=1 td=50n
if vdd_50n >= level_v
  let release = 50n
end
let on_ns = release * 1e9
echo "on_ns = $&on_ns"

* lag threshold in the middle of the window
let lag = v(vdd) - v(xdut.det)
let middle = release / 2
meas tran vt_v find lag at=$&middle
.endc
.end
