PATCH EN driven high, low and high again by a tester, then released
.include ../ip/patch_clamp.sp

* clamp
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* sequence
* The tester holds EN high from power-up, enters IDDQ mode with a 10 ns falling edge, leaves
* it with a 10 ns rising edge 1 ms later, and then goes to high impedance.
.param entry=200u leave={entry+1m} release={leave+100u} stop={release+100u}

* bench switch
* 10 Ohm on and 1 TOhm off. A 10 mOhm switch in series with the 1 kOhm driver stopped the
* simulator on a time step too small at the start of EN's rising edge.
.model relay sw vt=0.5 vh=0 ron=10 roff=1e12

* supply
VSUPPLY SOURCE 0 pwl(0 0 10u {vdd})
RSUPPLY SOURCE VDD 100

* EN driver
* A tester driver of 1 kOhm output that follows the rail at power-up.
VDRIVER DRIVER 0 pwl(0 0 10u {vdd} {entry} {vdd} {entry+10n} 0 {leave} 0 {leave+10n} {vdd})
RDRIVER DRIVER PIN 1k
SDRIVER PIN EN DRIVER_ON 0 relay
VDRIVER_ON DRIVER_ON 0 pwl(0 1 {release} 1 {release+10n} 0)

* solver
* The default 1 uV node tolerance is 1 nA through the driver resistor, so it is tightened here.
.options vntol=1e-9 reltol=1e-4 method=gear

.csparam entry={entry} leave={leave} release={release} stop={stop}

.control
save v(vdd) v(en) i(vdriver)
tran 1u $&stop 0 1u

* EN current 0.9 to 1 ms into IDDQ mode
let pull_from = leave - 100u
meas tran pull avg i(vdriver) from=$&pull_from to=$&leave
let entry_pull_na = pull * 1e9
echo "entry_pull_na = $&entry_pull_na"

* EN held by the latch once released
meas tran en_end_v find v(en) at=$&stop
meas tran vdd_end_v find v(vdd) at=$&stop
let en_held = en_end_v / vdd_end_v
echo "en_held = $&en_held"
.endc
.end
