PATCH supply ramp through 100 Ohm
.include ../ip/patch_clamp.sp

* clamp, EN floating
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* supply
VSUPPLY SOURCE 0 pwl(0 0 10u {vdd})
RSUPPLY SOURCE VDD 100

.control
save v(vdd) v(xdut.gate)
let finger = 1
while finger <= 40
  save @n.xdut.xshunt.xf{$&finger}.nsg13_hv_nmos[ids]
  let finger = finger + 1
end
tran 10n 30u
let ishunt = 0
let finger = 1
while finger <= 40
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_hv_nmos[ids]
  let finger = finger + 1
end
meas tran peak_shunt max ishunt
let peak_shunt_ua = peak_shunt * 1e6
echo "peak_shunt_ua = $&peak_shunt_ua"
meas tran low_until when v(vdd)=1.5 rise=1
meas tran gate_low_peak_v max v(xdut.gate) from=0 to=$&low_until

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ramp_shunt.txt v(vdd) ishunt
.endc
.end
