* PATCH clamp

.subckt patch_clamp VDD VSS EN

XDETECTOR DET VDD VSS patch_detector
XENABLE EN DET VDD VSS patch_enable
XDRIVER DET EN GATE VDD VSS patch_driver
XSHUNT GATE VDD VSS patch_shunt

* wire loads
XWDET DET VSS cparasitic c=20f
XWGATE GATE VSS cparasitic c=150f
XWEN EN VSS cparasitic c=10f

.ends patch_clamp
