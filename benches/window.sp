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

* on-time and release, ignoring the edge itself
* The shunt first lets the rail pass 0.9*vdd at the end of its hold, and after a train of
* bursts the rail passes it for the last time and stays above. A rail that dips below it in
* the last 5 us of the run has not been released, so neither figure is printed and both
* rows fail.
* The when-measures run only once the rail is known to cross, because a failed measure
* voids the run.
meas tran level_v find v(level) at=50n
meas tran vdd_50n find v(vdd) at=50n
meas tran tail_dip min v(vdd) from=15u to=20u
meas tran late_peak max v(vdd) from=50n to=20u
meas tran late_dip min v(vdd) from=50n to=20u
let released = 0
if vdd_50n >= level_v
  let hold = 50n
  let released = 1
  if late_dip >= level_v
    let last_rise = 50n
  else
    meas tran last_rise when v(vdd)=v(level) rise=last td=50n
  end
else
  if late_peak >= level_v
    meas tran hold when v(vdd)=v(level) rise=1 td=50n
    let released = 1
    meas tran last_rise when v(vdd)=v(level) rise=last td=50n
  end
end
if tail_dip < level_v
  let released = 0
end

if released > 0
  let on_ns = hold * 1e9
  let release_us = last_rise * 1e6
  echo "on_ns = $&on_ns"
  echo "release_us = $&release_us"
else
  echo "the rail is below 0.9*vdd in the last 5 us of the run, so the clamp has not released"
end

* lag at the release
* The driver ties DET to the rail as its hold ends, so the lag as the rail passes 0.9*vdd
* stays far below INV1's threshold, and the shunt does not fire again.
if released > 0
  let lag = v(vdd) - v(xdut.det)
  meas tran release_lag_v find lag at=$&hold
end
.endc
.end
