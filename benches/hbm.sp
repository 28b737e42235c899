PATCH 2 kV HBM zap onto the unpowered rail
.include ../ip/patch_clamp.sp

* clamp, EN floating
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* HBM source
* 8.9 uH rather than the usual 7.5 uH gives the specified 10 ns rise, because the
* 150 ns decay runs during the rise.
CHBM CHARGE 0 100p ic=2000
LHBM CHARGE SERIES 8.9u
RHBM SERIES PROBE 1.5k
VHBM PROBE VDD 0

* same source into a short
CSHORT SHORT_CHARGE 0 100p ic=2000
LSHORT SHORT_CHARGE SHORT_SERIES 8.9u
RSHORT SHORT_SERIES SHORT_PROBE 1.5k
VSHORT SHORT_PROBE 0 0

.control
save v(vdd) v(xdut.gate) v(en) i(vhbm) i(vshort)
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  save @n.xdut.xshunt.xf{$finger}.nsg13_hv_nmos[ids]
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
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let ishunt = ishunt + @n.xdut.xshunt.xf{$finger}.nsg13_hv_nmos[ids]
end
meas tran shunt_peak_a max ishunt
set wr_singlescale
set wr_vecnames
wrdata hbm_rail.txt v(vdd) i(vhbm)
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  wrdata hbm_finger{$finger}.txt @n.xdut.xshunt.xf{$finger}.nsg13_hv_nmos[ids]
end
.endc
.end
