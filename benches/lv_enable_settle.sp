PATCH_LV EN released by a tester on a powered rail
.include ../ip/patch_lv_clamp.sp

* clamp
XDUT VDD 0 EN patch_lv_clamp
XWEN EN 0 cparasitic c=50f

* sequence
* The pull-up current into the low EN settles within half a millisecond of power-up, so EN
* is held low for 2 ms before the release.
.param release=2m stop={release+2m}

* bench switch
* 10 Ohm on and 1 TOhm off, as in the enable_toggle bench, where a 10 mOhm switch in series
* with the 1 kOhm driver stopped the simulator on a time step too small.
.model relay sw vt=0.5 vh=0 ron=10 roff=1e12

* supply
VSUPPLY SOURCE 0 pwl(0 0 10u {vdd})
RSUPPLY SOURCE VDD 100

* EN driver
* A tester driver of 1 kOhm output, low from the start, goes to high impedance.
VDRIVER DRIVER 0 0
RDRIVER DRIVER PIN 1k
SDRIVER PIN EN DRIVER_ON 0 relay
VDRIVER_ON DRIVER_ON 0 pwl(0 1 {release} 1 {release+10n} 0)

* solver
* The default 1 uV node tolerance is 1 nA through the driver resistor, so it is tightened here.
* With the default relative tolerance the run stopped on a time step too small at slow_cold and
* slow_hot, once during the ramp and once as the latch took EN to the rail.
.options vntol=1e-9 reltol=1e-4 method=gear

.csparam release={release} stop={stop}

.control
save v(vdd) v(en) i(vdriver)
tran 1u $&stop 0 1u

* pull current into the low EN, settled
let pull_from = release - 0.5m
meas tran pull avg i(vdriver) from=$&pull_from to=$&release
let pull_na = pull * 1e9
echo "pull_na = $&pull_na"

* settle after the release
* The when-measure runs only once EN is known to cross, because a failed measure voids
* the run. An EN that stays below 0.9*vdd prints no figure, so the row fails.
let level = 0.9 * v(vdd)
meas tran level_v find level at=$&stop
meas tran en_end_v find v(en) at=$&stop
if en_end_v >= level_v
  meas tran settled when v(en)=level rise=1 td=$&release
  let settle_us = (settled - release) * 1e6
  echo "settle_us = $&settle_us"
else
  echo "EN stays below 0.9*vdd to the end of the run"
end
.endc
.end
