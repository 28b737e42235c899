PATCH reverse I-V of the unpowered clamp, for the model of a negative zap
.include ../ip/patch_clamp.sp

* clamp, EN floating
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* forced rail below VSS
* A 20 us ramp keeps the sweep quasi-static. -20 V through 4 Ohm passes the 2.7 A of a -4 kV zap.
VFORCE FORCE 0 pwl(0 0 20u -20)
RFORCE FORCE VDD 4

.save v(vdd) i(vforce)

.control
tran 10n 20u 0 20n

* current into VDD, positive for a rail below VSS
let reverse_a = i(vforce)
let reverse_v = -v(vdd)

* I-V table for the model
set wr_singlescale
set wr_vecnames
wrdata reverse_iv.txt reverse_v reverse_a
.endc
.end
