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
tran 0.1n 20u 0 2n

* release, ignoring the edge itself
* The when-measure runs only once the rail is known to cross, because a failed
* measure voids the run; a clamp still on at the end reports the whole run.
meas tran level_v find v(level) at=50n
meas tran vdd_50n find v(vdd) at=50n
meas tran late_peak max v(vdd) from=50n to=20u
if vdd_50n >= level_v
  let release = 50n
else
  if late_peak < level_v
    let release = 20u
  else
    meas tran release when v(vdd)=v(level) rise=1 td=50n
  end
end
let on_ns = release * 1e9
echo "on_ns = $&on_ns"

* lag threshold
* The loop lets the rail pass 0.9*vdd only once the lag has fallen to the chain's threshold,
* so the lag at the release is the threshold that the driver_threshold bench measures. Before
* the release the shunt holds the rail near 1 V and the lag says nothing about it.
let lag = v(vdd) - v(xdut.det)
meas tran vt_v find lag at=$&release
.endc
.end
