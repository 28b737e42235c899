PATCH enable gate alone, EN released by a tester on a powered rail
.include ../ip/patch_enable.sp

* enable gate
* DET sits on the rail, as the detector holds it once the rail has settled.
XDUT EN VDD VDD 0 patch_enable
XWEN EN 0 cparasitic c=50f

* sequence
* EN is held low for 1.5 ms, and the pull-up current is read over the last 0.5 ms of it.
* The limit on the settling time is 1 ms, so the run ends 1 ms after the release.
.param release=1.5m stop={release+1m}

* bench switch
* 10 Ohm on and 1 TOhm off, as in the enable_settle bench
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
* The same tolerances as the enable_settle bench, where the default 1 uV node tolerance is
* 1 nA through the driver resistor.
.options vntol=1e-9 reltol=1e-4 method=gear

.csparam release={release} stop={stop}

.control
save v(vdd) v(en) i(vdriver)
tran 1u $&stop 0 1u

* pull current into the low EN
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
