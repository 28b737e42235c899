PATCH carrier ripple on a powered rail
.include ../ip/patch_clamp.sp

* clamp, EN floating
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* supply
* A tag's rectified rail carries the reader's 13.56 MHz carrier. The ripple of 300 mV peak
* starts once DET and EN have settled after a 20 us power-up, and runs for 10 us.
.param ramp=20u settle=20u ripple=10u amplitude=0.3 carrier=13.56meg
.param start={ramp+settle} stop={start+ripple}
VSUPPLY SOURCE 0 pwl(0 0 {ramp} {vdd})
VRIPPLE CARRIER SOURCE sin(0 {amplitude} {carrier} {start})
RSUPPLY CARRIER VDD 100

.csparam start={start} stop={stop}

.control
save v(vdd) v(xdut.gate)
let finger = 1
while finger <= 40
  save @n.xdut.xshunt.xf{$&finger}.nsg13_hv_nmos[ids]
  let finger = finger + 1
end
tran 2n $&stop 0 2n
let ishunt = 0
let finger = 1
while finger <= 40
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_hv_nmos[ids]
  let finger = finger + 1
end

* shunt and gate under the ripple
meas tran ripple_shunt max ishunt from=$&start to=$&stop
meas tran ripple_gate_v max v(xdut.gate) from=$&start to=$&stop
meas tran ripple_peak_v max v(vdd) from=$&start to=$&stop
let ripple_shunt_ua = ripple_shunt * 1e6
echo "ripple_shunt_ua = $&ripple_shunt_ua"
.endc
.end
