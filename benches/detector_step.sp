PATCH detector time constant on a rail step
.include ../ip/patch_detector.sp

* detector alone
XDUT DET VDD 0 patch_detector

* rail step with a 1 ns edge
VSUPPLY VDD 0 pwl(0 0 1n {vdd})

* 1 - 1/e of the rail
VMARK MARK 0 {0.63212*vdd}

.save v(det) v(mark)

.control
tran 2n 10u

* time constant, from the middle of the edge to DET at 1 - 1/e of the rail
meas tran crossing when v(det)=v(mark) rise=1
let tau_us = (crossing - 0.5n) * 1e6
echo "tau_us = $&tau_us"
.endc
.end
