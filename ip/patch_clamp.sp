* PATCH clamp
.include patch_detector.sp
.include patch_enable.sp
.include patch_driver.sp
.include patch_shunt.sp

.subckt patch_clamp VDD VSS EN

XDETECTOR DET VDD VSS patch_detector
XENABLE EN DET VDD VSS patch_enable
XDRIVER DET EN GATE VDD VSS patch_driver
XSHUNT GATE VDD VSS patch_shunt

.ends patch_clamp
