PATCH_LV 2 kV HBM zap just after a power-down with EN held low
.include ../ip/patch_lv_clamp.sp
.include lv_fingers.inc
.include hbm_source.inc

* clamp
XDUT VDD 0 EN patch_lv_clamp
XWEN EN 0 cparasitic c=50f

* sequence
* EN is held low through the slow power-up, released, and the rail is taken down
* in 1 us before the zap. The wait runs from the rail reaching 0 V to the zap, and
* the supply is disconnected during its first 10 ns.
.param release=120u fall=121u fall_time=1u wait=20n
.param down={fall+fall_time}
.param zap={down+wait} stop={zap+2u}

* bench switches
.model relay sw vt=0.5 vh=0 ron=0.01 roff=1e15

* supply, disconnected once the rail is down
VSUPPLY SOURCE 0 pwl(0 0 100u {vdd} {fall} {vdd} {down} 0)
RSUPPLY SOURCE SUPPLY 100
SSUPPLY SUPPLY VDD SUPPLY_ON 0 relay
VSUPPLY_ON SUPPLY_ON 0 pwl(0 1 {down} 1 {down+10n} 0)

* EN driver
* A tester driver of 1 kOhm output, low from the start, goes to high impedance.
VDRIVER DRIVER 0 0
RDRIVER DRIVER PIN 1k
SDRIVER PIN EN DRIVER_ON 0 relay
VDRIVER_ON DRIVER_ON 0 pwl(0 1 {release} 1 {release+10n} 0)

* HBM source
* switched onto the rail at the zap
XHBM PROBE 0 hbm_source
SHBM PROBE ZAP HBM_ON 0 relay
VHBM_ON HBM_ON 0 pwl(0 0 {zap} 0 {zap+1n} 1)
VHBM ZAP VDD 0

* solver
.options method=gear

* sequence times for the measures
.csparam zap={zap} stop={stop}

.control
save v(vdd) v(en) v(xdut.det) v(xdut.gate) v(xdut.xdriver.n1) v(xdut.xdriver.n2) i(vhbm)
let finger = 1
while finger <= fingers
  save @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end
tran 2n $&stop 0 2n uic
let ishunt = 0
let finger = 1
while finger <= fingers
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end

* state just before the zap
let before = zap - 1n
meas tran vdd_before_v find v(vdd) at=$&before
meas tran en_before_v find v(en) at=$&before
meas tran det_before_v find v(xdut.det) at=$&before

* zap
meas tran peak_rail_v max v(vdd) from=$&zap to=$&stop
meas tran source_peak_a max i(vhbm) from=$&zap to=$&stop
meas tran shunt_peak_a max ishunt from=$&zap to=$&stop
let en_lag = v(vdd) - v(en)
meas tran en_lag_peak_v max en_lag from=$&zap to=$&stop

* driver 3 ns into the zap
* EN still lags the rail here, so the driver's EN device conducts while N2 must stay low
* for INV3 to hold GATE up. The hold is set where N1 is high and DET is low, which the EN-gated
* detector reset must still reach with EN behind the rail.
let early = zap + 3n
meas tran n1_3ns_v find v(xdut.xdriver.n1) at=$&early
meas tran det_3ns_v find v(xdut.det) at=$&early
meas tran n2_3ns_v find v(xdut.xdriver.n2) at=$&early
meas tran gate_3ns_v find v(xdut.gate) at=$&early
meas tran en_lag_3ns_v find en_lag at=$&early

.endc
.end
