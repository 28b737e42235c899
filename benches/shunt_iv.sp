PATCH shunt on-resistance and off leakage
.include ../ip/patch_shunt.sp

* shunt on
* 30 Ohm is about the pull-up of the driver's 200 um output PMOS at a 3 V rail
XON GATE_ON RAIL_ON 0 patch_shunt
RGATE_ON RAIL_ON GATE_ON 30

* forced rail
* A 20 us ramp keeps the sweep quasi-static. 17 V through 4 Ohm reaches 2.5 A on the whole shunt,
* the current of a 4 kV zap, and still 1.2 A on a shunt of a quarter of its width.
VFORCE FORCE 0 pwl(0 0 20u 17 40u 17)
RFORCE FORCE RAIL_ON 4

* shunt off
* a low gate source holds GATE at VSS while the rail rises, so only leakage flows
XOFF GATE_OFF RAIL_OFF 0 patch_shunt
RGATE_OFF GATE_OFF 0 35

* powered rail
VSUPPLY SUPPLY 0 pwl(0 0 10u {vdd} 40u {vdd})
RSUPPLY SUPPLY RAIL_OFF 100

.control
save v(rail_on) i(vforce)
let finger = 1
while finger <= 40
  save @n.xoff.xf{$&finger}.nsg13_hv_nmos[ide]
  let finger = finger + 1
end
tran 10n 40u 0 20n

* on-resistance
let ion = -i(vforce)
meas tran rail_0a4_v find v(rail_on) when ion=0.4 rise=1
meas tran rail_1a2_v find v(rail_on) when ion=1.2 rise=1
let on_ohm = rail_1a2_v / 1.2
echo "on_ohm = $&on_ohm"
meas tran peak_a max ion

* I-V table for the model
set wr_singlescale
set wr_vecnames
wrdata shunt_iv.txt v(rail_on) ion

* leakage, well after the ramp
* The drain currents of the fingers are summed because the supply current through the
* milliohm bus resistors resolves only a few pA at 3 V, which is the whole leakage at slow_cold.
let ileak = 0
let finger = 1
while finger <= 40
  let ileak = ileak + @n.xoff.xf{$&finger}.nsg13_hv_nmos[ide]
  let finger = finger + 1
end
meas tran leak avg ileak from=30u to=40u
let leak_na = leak * 1e9
echo "leak_na = $&leak_na"
.endc
.end
