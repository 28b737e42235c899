* PATCH_LV shunt's finger count, as placed in ip/patch_lv_shunt.sp, for the finger loops
.csparam fingers=22
