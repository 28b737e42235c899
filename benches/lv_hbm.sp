PATCH_LV 2 kV HBM zap onto the unpowered rail
.include ../ip/patch_lv_clamp.sp
.include lv_fingers.inc
.include hbm_source.inc
.include lv_zap.inc
.param zap_v=2000

* same source into a short
XSHORT SHORT_PROBE 0 hbm_source charge_v={zap_v}
VSHORT SHORT_PROBE 0 0

.control
save v(vdd) v(xdut.gate) v(en) i(vhbm) i(vshort)
let finger = 1
while finger <= fingers
  save @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end
tran 0.05n 2u 0 1n uic

* source into a short
meas tran short_peak_a max i(vshort)
meas tran short_10 when i(vshort)=0.1*short_peak_a rise=1
meas tran short_90 when i(vshort)=0.9*short_peak_a rise=1
let source_rise_ns = (short_90 - short_10) * 1e9
echo "source_rise_ns = $&source_rise_ns"

* rail
meas tran peak_rail_v max v(vdd)
meas tran source_peak_a max i(vhbm)

* first nanoseconds
meas tran vdd_1ns find v(vdd) at=1n
meas tran gate_1ns find v(xdut.gate) at=1n
let gate_ratio_1ns = gate_1ns / vdd_1ns
echo "gate_ratio_1ns = $&gate_ratio_1ns"
meas tran gate_3ns_v find v(xdut.gate) at=3n

* EN against the rail
let en_lag = v(vdd) - v(en)
meas tran en_lag_peak_v max en_lag

* waveforms for the finger and ringing figures
let ishunt = 0
let finger = 1
while finger <= fingers
  let ishunt = ishunt + @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end
meas tran shunt_peak_a max ishunt
set wr_singlescale
set wr_vecnames
wrdata hbm_rail.txt v(vdd) i(vhbm)
wrdata hbm_gate.txt v(xdut.gate)
let finger = 1
while finger <= fingers
  wrdata hbm_finger{$&finger}.txt @n.xdut.xshunt.xf{$&finger}.nsg13_lv_nmos[ids]
  let finger = finger + 1
end
.endc
.end
