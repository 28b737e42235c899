* PATCH_LV clamp under the HBM source

* clamp, EN floating
XDUT VDD 0 EN patch_lv_clamp
XWEN EN 0 cparasitic c=50f

* HBM source onto the rail, charged to zap_v
XHBM PROBE 0 hbm_source charge_v={zap_v}
VHBM PROBE VDD 0
