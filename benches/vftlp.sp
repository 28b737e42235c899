PATCH 5 ns VF-TLP pulses onto the unpowered rail
.include ../ip/patch_clamp.sp

* clamp, EN floating
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* VF-TLP source
* A pulse source behind 50 Ohm, whose level is its open-circuit voltage. The width runs
* between the half points of the edges, so the flat top is one edge shorter. Each edge is a
* linear ramp over the whole 100 ps, 80 ps from 10 to 90 %, and the peak rail depends on it:
* at 50 V and tt a 125 ps ramp peaks about 85 mV lower and a 70 ps ramp about 85 mV higher.
.param level=10 start=0.5n edge=100p width=5n
VTLP SOURCE 0 pulse(0 {level} {start} {edge} {edge} {width-edge})
RTLP SOURCE PROBE 50
VSENSE PROBE VDD 0

* quasi-static window, 70 to 90 % of the width
.param window_from={start+edge/2+0.7*width} window_to={start+edge/2+0.9*width}

* time step
* The rail peaks at the top of the rising edge, before INV3 takes GATE from C_gc. The step is
* bounded at a tenth of the edge through the whole run. At tt, bounds of 1 ps and 20 ps moved
* the peak by less than 1 mV from that of 5 ps.
.param stop={start+width+edge+2n} step_max=10p

* solver
.options method=gear

* times for the measures
.csparam window_from={window_from} window_to={window_to} stop={stop} step_max={step_max}

.control

* levels
* the TLP bench's levels, about 0.2 A apart up to about 4 A
let pulse = 0
foreach value 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210
  let pulse = pulse + 1
  if pulse < 10
    set number = "0$&pulse"
  else
    set number = "$&pulse"
  end

  * one pulse from a discharged clamp
  alterparam level = $value
  reset
  save v(vdd) i(vsense)
  tran $&step_max $&stop 0 $&step_max uic

  * quasi-static point and peak
  meas tran rail_v_$number avg v(vdd) from=$&window_from to=$&window_to
  meas tran current_a_$number avg i(vsense) from=$&window_from to=$&window_to
  meas tran peak_v_$number max v(vdd)
  destroy all
end
echo "pulses = $&pulse"
.endc
.end
