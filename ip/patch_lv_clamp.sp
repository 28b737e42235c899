* PATCH_LV clamp
.include patch_detector.sp
.include patch_lv_enable.sp
.include patch_lv_driver.sp
.include patch_lv_shunt.sp

.subckt patch_lv_clamp VDD VSS EN

XDETECTOR DET VDD VSS patch_detector
XENABLE EN DET VDD VSS patch_lv_enable
XDRIVER DET EN GATE VDD VSS patch_lv_driver
XSHUNT GATE VDD VSS patch_lv_shunt

* wiring
* estimated top-level loads until the clamp is drawn, from the 3.3 V clamp's flat extraction
* with margin for the longer GATE run to the shunt
XWDET DET VSS cparasitic c=15f
XWGATE GATE VSS cparasitic c=20f
XWEN EN VSS cparasitic c=5f

.ends patch_lv_clamp
