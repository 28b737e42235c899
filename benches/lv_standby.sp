PATCH_LV standby current after a slow power-up
.include ../ip/patch_lv_clamp.sp

* clamp, EN floating
XDUT VDD 0 EN patch_lv_clamp
XWEN EN 0 cparasitic c=50f

* supply
VSUPPLY SOURCE 0 pwl(0 0 100u {vdd})
RSUPPLY SOURCE VDD 100

.save v(vdd) i(vsupply)

.control
tran 100n 150u
meas tran idd avg i(vsupply) from=130u to=150u
let supply_power = -v(vdd) * i(vsupply)
meas tran power avg supply_power from=130u to=150u
let idd_na = -idd * 1e9
let power_nw = power * 1e9
echo "idd_na = $&idd_na"
echo "power_nw = $&power_nw"
.endc
.end
