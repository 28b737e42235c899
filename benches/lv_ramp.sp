PATCH_LV supply ramp through 100 Ohm
.include ../ip/patch_lv_clamp.sp
.include lv_fingers.inc

* clamp, EN floating
XDUT VDD 0 EN patch_lv_clamp
XWEN EN 0 cparasitic c=50f

* supply
VSUPPLY SOURCE 0 pwl(0 0 10u {vdd})
RSUPPLY SOURCE VDD 100

.control
save v(vdd) v(xdut.gate) v(xdut.xdriver.n1)
let finger = 1
while finger <= fingers
  save @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end
tran 10n 30u
let ishunt = 0
let finger = 1
while finger <= fingers
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end
meas tran peak_shunt max ishunt
let peak_shunt_ua = peak_shunt * 1e6
echo "peak_shunt_ua = $&peak_shunt_ua"
* GATE while the rail is below about two lv thresholds
meas tran low_until when v(vdd)=0.6 rise=1
meas tran gate_low_peak_v max v(xdut.gate) from=0 to=$&low_until

* firing or leakage
* The lv shunt leaks microamperes at fast_hot, so the peak is read against the settled current
* at the end of the run. A chain that fires on the ramp lifts N1 while the rail is low, where
* INV1's pull-down is still below its threshold.
meas tran settled_shunt find ishunt at=30u
let settled_shunt_ua = settled_shunt * 1e6
echo "settled_shunt_ua = $&settled_shunt_ua"
meas tran n1_low_peak_v max v(xdut.xdriver.n1) from=0 to=$&low_until

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ramp_shunt.txt v(vdd) ishunt
.endc
.end
