PATCH detector resistance and capacitance, for the model
.include ../ip/patch_detector.sp

* resistance
* the rail at vdd and DET held at 0 V, as at the start of a release
XRES DET_RES RAIL_RES 0 patch_detector
VRAIL_RES RAIL_RES 0 {vdd}
VDET_RES DET_RES 0 0

* capacitance
* DET and the rail ramped together, so the resistor carries no current
XCAP NODE NODE 0 patch_detector
VNODE NODE 0 pwl(0 0 1u {vdd})

.save v(rail_res) v(node) i(vdet_res) i(vnode)

.control
tran 2n 1u
meas tran rail_v avg v(rail_res) from=0.5u to=1u
meas tran resistor_a avg i(vdet_res) from=0.5u to=1u
meas tran node_start_v find v(node) at=0.5u
meas tran node_end_v find v(node) at=1u
meas tran ramp_a avg i(vnode) from=0.5u to=1u
let detector_kohm = rail_v / resistor_a / 1e3
let detector_pf = -ramp_a * 0.5u / (node_end_v - node_start_v) * 1e12
echo "detector_kohm = $&detector_kohm"
echo "detector_pf = $&detector_pf"
.endc
.end
