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
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  save @n.xdut.xshunt.xf{$finger}.nsg13_hv_nmos[ids]
end
tran 10n 30u
let ishunt = 0
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let ishunt = ishunt + @n.xdut.xshunt.xf{$finger}.nsg13_hv_nmos[ids]
end
meas tran peak_shunt max ishunt
let peak_shunt_ua = peak_shunt * 1e6
echo "peak_shunt_ua = $&peak_shunt_ua"
meas tran low_until when v(vdd)=1.5 rise=1
meas tran gate_low_peak_v max v(xdut.gate) from=0 to=$&low_until
.endc
.end
