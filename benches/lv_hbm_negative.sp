PATCH_LV -2 kV HBM zap onto the unpowered rail
.include ../ip/patch_lv_clamp.sp
.include hbm_source.inc
.include lv_zap.inc
.param zap_v=-2000

.control
save v(vdd) i(vhbm)
tran 0.05n 2u 0 1n uic

* rail
meas tran min_rail_v min v(vdd)
meas tran source_peak_a min i(vhbm)
.endc
.end
