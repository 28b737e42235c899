PATCH_LV 2 kV HBM zap onto a powered rail
.include ../ip/patch_lv_clamp.sp
.include lv_fingers.inc
.include hbm_source.inc

* clamp, EN floating
XDUT VDD 0 EN patch_lv_clamp
XWEN EN 0 cparasitic c=50f

* sequence
* The supply ramps up in 20 us and holds the rail for 20 us before the zap, more than ten
* detector time constants at the longest RC. The run goes on for 20 us after the zap.
.param ramp=20u settle=20u tail=20u
.param zap={ramp+settle} stop={zap+tail}

* bench switch
.model relay sw vt=0.5 vh=0 ron=0.01 roff=1e15

* supply
VSUPPLY SOURCE 0 pwl(0 0 {ramp} {vdd})
RSUPPLY SOURCE VDD 100

* HBM source
* switched onto the rail at the zap, charged to zap_v, which a run may set negative
.param zap_v=2000
XHBM PROBE 0 hbm_source charge_v={zap_v}
SHBM PROBE ZAP HBM_ON 0 relay
VHBM_ON HBM_ON 0 pwl(0 0 {zap} 0 {zap+1n} 1)
VHBM ZAP VDD 0

* time step through the zap
* The zap lifts the rail by more than a volt within its first nanosecond. The pulses below
* drive nothing and serve only to put a time point every 25 ps through the first 10 ns,
* which bounds the solver's step there. After that the solver's error control sets the
* step, up to 10 ns. A time point every 5 ps and steps of at most 1 ns move the peak rail
* by less than 3 mV at the five corners.
.param pace=25p fine=10n step_max=10n
VPACE PACE 0 pulse(0 1 {zap} {pace} {pace} {pace} {4*pace} {fine/(4*pace)})
RPACE PACE 0 1k

* solver
.options method=gear

* sequence times and levels for the measures
.csparam zap={zap} stop={stop} step_max={step_max} level={vdd}

.control
save v(vdd) v(en) v(xdut.det) v(xdut.gate) v(xdut.xdriver.n1) v(xdut.xdriver.n2) i(vhbm)
let finger = 1
while finger <= fingers
  save @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end
tran 1n $&stop 0 $&step_max uic
let ishunt = 0
let finger = 1
while finger <= fingers
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end

* settled state before the zap
* DET and EN must sit at the rail, and their drift over the last 5 us before the zap shows
* whether they still move.
let before = zap - 1n
let earlier = zap - 5u
meas tran vdd_before_v find v(vdd) at=$&before
meas tran det_before_v find v(xdut.det) at=$&before
meas tran en_before_v find v(en) at=$&before
meas tran det_earlier find v(xdut.det) at=$&earlier
meas tran en_earlier find v(en) at=$&earlier
let det_drift_mv = (det_before_v - det_earlier) * 1e3
let en_drift_mv = (en_before_v - en_earlier) * 1e3
echo "det_drift_mv = $&det_drift_mv"
echo "en_drift_mv = $&en_drift_mv"

* zap
meas tran peak_rail_v max v(vdd) from=$&zap to=$&stop
meas tran min_rail_v min v(vdd) from=$&zap to=$&stop
meas tran source_peak_a max i(vhbm) from=$&zap to=$&stop
meas tran shunt_peak_a max ishunt from=$&zap to=$&stop
let first = zap + 60n
meas tran early_peak_v max v(vdd) from=$&zap to=$&first

* driver 5 ns into the zap
let early = zap + 5n
meas tran rail_5ns_v find v(vdd) at=$&early
meas tran gate_5ns_v find v(xdut.gate) at=$&early
meas tran n1_5ns_v find v(xdut.xdriver.n1) at=$&early
meas tran n2_5ns_v find v(xdut.xdriver.n2) at=$&early
meas tran det_5ns_v find v(xdut.det) at=$&early

* waveforms and sequence for the release and the ringing figure
* measure.settled takes the release as the time after the zap from which the rail stays within
* 1 % of vdd and the shunt within 1 uA of its current over the 5 us before the zap, since the lv
* shunt leaks microamperes at the fast corners. It prints the release only where both hold over
* the last 5 us of the run: between bursts of a clamp that keeps firing both hold for a while,
* so a figure taken earlier says nothing.
set wr_singlescale
set wr_vecnames
wrdata hbm_powered_rail.txt v(vdd) i(vhbm)
wrdata hbm_powered_shunt.txt v(vdd) ishunt
echo "zap = $&zap" > hbm_powered_sequence.txt
echo "stop = $&stop" >> hbm_powered_sequence.txt
echo "level = $&level" >> hbm_powered_sequence.txt
.endc
.end
