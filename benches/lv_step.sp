PATCH_LV 150 mV supply step on a powered rail
.include ../ip/patch_lv_clamp.sp
.include lv_fingers.inc

* clamp, EN floating
XDUT VDD 0 EN patch_lv_clamp
XWEN EN 0 cparasitic c=50f

* sequence
* The supply ramps up in 20 us and holds the rail for 20 us before the step, then steps up and
* back down with 10 ns edges 10 us apart.
.param ramp=20u rise=40u fall=50u edge=10n stop=60u step_v=0.15

* supply
VSUPPLY SOURCE 0 pwl(0 0 {ramp} {vdd} {rise} {vdd} {rise+edge} {vdd+step_v} {fall} {vdd+step_v}
+ {fall+edge} {vdd} {stop} {vdd})
RSUPPLY SOURCE VDD 100

* sequence times and levels for the measures
.csparam rise={rise} fall={fall} edge={edge} stop={stop} level={vdd}

.control
save v(vdd) v(xdut.gate)
let finger = 1
while finger <= fingers
  save @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end
tran 10n $&stop 0 10n
let ishunt = 0
let finger = 1
while finger <= fingers
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end

* peak at the edges
meas tran edge_peak max ishunt from=$&rise to=$&stop
let step_peak_ua = edge_peak * 1e6
echo "step_peak_ua = $&step_peak_ua"

* waveform and sequence for the late shunt current
* measure.settled takes the shunt from 2 us after each edge, less its settled current in
* the 5 us before the step, since the lv shunt leaks microamperes at the fast corners.
set wr_singlescale
set wr_vecnames
wrdata lv_step_shunt.txt v(vdd) ishunt
echo "rise = $&rise" > lv_step_sequence.txt
echo "fall = $&fall" >> lv_step_sequence.txt
echo "edge = $&edge" >> lv_step_sequence.txt
echo "stop = $&stop" >> lv_step_sequence.txt
echo "level = $&level" >> lv_step_sequence.txt
.endc
.end
