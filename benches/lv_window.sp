PATCH_LV detector window after a 10 ns rail edge
.include ../ip/patch_lv_clamp.sp
.include lv_fingers.inc

* clamp, EN floating
XDUT VDD 0 EN patch_lv_clamp
XWEN EN 0 cparasitic c=50f

* supply edge
.param edge=10n start=50n stop=20u
VSUPPLY SOURCE 0 pwl(0 0 {edge} {vdd})
RSUPPLY SOURCE VDD 100

* sequence times and levels for the measures
.csparam start={start} stop={stop} level={vdd}

.control
save v(vdd) v(xdut.det)
let finger = 1
while finger <= fingers
  save @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end
tran 0.1n $&stop 0 2n
let ishunt = 0
let finger = 1
while finger <= fingers
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end

* waveform and sequence for the on-time and the release
* measure.settled ignores the edge itself. The hold ends where the rail first rises through
* 0.9*vdd, and the release is the time from which the rail stays above that level and the shunt
* within 1 uA above its settled current. The rail starts unpowered, so there is no settled current
* before the edge. The shunt's current at the end of the run stands in for it, but only where the
* last 5 us hold the rail within 1 % of vdd and the shunt within 1 uA of that current. Elsewhere
* neither figure is printed, so a clamp that keeps firing or never releases fails both rows.
* The lag vdd - DET at the hold's end, release_lag_v, shows that the driver has tied DET to the
* rail, so the shunt does not fire again.
set wr_singlescale
set wr_vecnames
wrdata lv_window_shunt.txt v(vdd) v(xdut.det) ishunt
echo "start = $&start" > lv_window_sequence.txt
echo "stop = $&stop" >> lv_window_sequence.txt
echo "level = $&level" >> lv_window_sequence.txt
.endc
.end
