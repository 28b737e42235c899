PATCH_LV fast rail edge with EN held low
.include ../ip/patch_lv_clamp.sp
.include lv_fingers.inc

* clamp, EN driven low
XDUT VDD 0 EN patch_lv_clamp
XWEN EN 0 cparasitic c=50f

* EN driver
* A tester driver of 1 kOhm output with 10 ns edges. It is already low when the
* rail starts to rise, so none of its edges falls inside the run.
VDRIVER DRIVER 0 0
RDRIVER DRIVER EN 1k

* supply edge
.param edge=10n stop=20u
VSUPPLY SOURCE 0 pwl(0 0 {edge} {vdd})
RSUPPLY SOURCE VDD 100

* sequence times and levels for the measures
.csparam stop={stop} level={vdd}

* solver
.options method=gear

.control
save v(vdd) v(xdut.det)
let finger = 1
while finger <= fingers
  save @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end
tran 0.1n $&stop 0 5n
let ishunt = 0
let finger = 1
while finger <= fingers
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end

* shunt release
meas tran shunt_peak max ishunt
let shunt_peak_ma = shunt_peak * 1e3
echo "shunt_peak_ma = $&shunt_peak_ma"

* detector recharge through the enable switch
let lag = v(vdd) - v(xdut.det)
meas tran recharge when lag=0.1 fall=1
let recharge_ns = recharge * 1e9
echo "recharge_ns = $&recharge_ns"

* waveform and sequence for the release
* measure.settled takes the release where the shunt falls for the last time to 1 uA above its
* settled current, and 0 where it never rises above that. The rail starts unpowered, so the
* shunt has no settled current before the edge, and its current at the end of the run stands
* in for it where the last 5 us hold the rail within 1 % of vdd and the shunt within 1 uA of
* that current. A run that fails this prints no release, so a shunt that keeps firing or never
* lets go fails the row.
set wr_singlescale
set wr_vecnames
wrdata lv_disable_shunt.txt v(vdd) ishunt
echo "stop = $&stop" > lv_disable_sequence.txt
echo "level = $&level" >> lv_disable_sequence.txt
.endc
.end
