PATCH fast rail edge with EN held low
.include ../ip/patch_clamp.sp

* clamp, EN driven low
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* EN driver
* A tester driver of 1 kOhm output with 10 ns edges. It is already low when the
* rail starts to rise, so none of its edges falls inside the run.
VDRIVER DRIVER 0 0
RDRIVER DRIVER EN 1k

* supply edge
VSUPPLY SOURCE 0 pwl(0 0 10n {vdd})
RSUPPLY SOURCE VDD 100

* solver
.options method=gear

.control
save v(vdd) v(xdut.det)
let finger = 1
while finger <= 40
  save @n.xdut.xshunt.xf{$&finger}.nsg13_hv_nmos[ids]
  let finger = finger + 1
end
tran 0.1n 20u 0 5n
let ishunt = 0
let finger = 1
while finger <= 40
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_hv_nmos[ids]
  let finger = finger + 1
end

* shunt release
meas tran shunt_peak max ishunt
let shunt_peak_ma = shunt_peak * 1e3
echo "shunt_peak_ma = $&shunt_peak_ma"
* A shunt that never reaches 1 uA was never on, and the when-measure would void the run.
if shunt_peak > 1u
  meas tran off when ishunt=1u fall=last
  let off_ns = off * 1e9
else
  let off_ns = 0
end
echo "off_ns = $&off_ns"

* detector recharge through the enable switch
let lag = v(vdd) - v(xdut.det)
meas tran recharge when lag=0.1 fall=1
let recharge_ns = recharge * 1e9
echo "recharge_ns = $&recharge_ns"

.endc
.end
