PATCH 400 mV supply step on a powered rail
.include ../ip/patch_clamp.sp

* clamp, EN floating
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* supply: power-up, then a step up and back down
VSUPPLY SOURCE 0 pwl(0 0 20u {vdd} 40u {vdd} 40.01u {vdd+0.4} 50u {vdd+0.4} 50.01u {vdd} 60u {vdd})
RSUPPLY SOURCE VDD 100

.control
save v(vdd) v(xdut.gate)
let finger = 1
while finger <= 40
  save @n.xdut.xshunt.xf{$&finger}.nsg13_hv_nmos[ids]
  let finger = finger + 1
end
tran 10n 60u 0 10n
let ishunt = 0
let finger = 1
while finger <= 40
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_hv_nmos[ids]
  let finger = finger + 1
end

* 2 us after each edge to the next edge or the end
meas tran after_rise max ishunt from=42.01u to=50u
meas tran after_fall max ishunt from=52.01u to=60u
meas tran edge_peak max ishunt from=40u to=60u
let late_shunt_ua = max(after_rise, after_fall) * 1e6
echo "late_shunt_ua = $&late_shunt_ua"
let step_peak_ua = edge_peak * 1e6
echo "step_peak_ua = $&step_peak_ua"
.endc
.end
