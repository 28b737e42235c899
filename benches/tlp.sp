PATCH 100 ns TLP pulses onto the unpowered rail
.include ../ip/patch_clamp.sp

* clamp, EN floating
XDUT VDD 0 EN patch_clamp
XWEN EN 0 cparasitic c=50f

* TLP source
* A pulse source behind 50 Ohm, whose level is its open-circuit voltage. The width runs
* between the half points of the edges, so the flat top is one edge shorter.
.param level=10 start=2n edge=10n width=100n
VTLP SOURCE 0 pulse(0 {level} {start} {edge} {edge} {width-edge})
RTLP SOURCE PROBE 50
VSENSE PROBE VDD 0

* quasi-static window, 70 to 90 % of the width
.param window_from={start+edge/2+0.7*width} window_to={start+edge/2+0.9*width}

* time step
* a fiftieth of the edge, which gave the same points to five digits as 0.05 ns at tt
.param stop={start+width+edge+10n} step_max=0.2n

* solver
.options method=gear

* times for the measures
.csparam window_from={window_from} window_to={window_to} stop={stop} step_max={step_max}

.control

* levels
* 10 V steps put about 0.2 A between points, up to about 4 A at 210 V.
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
  tran 0.1n $&stop 0 $&step_max uic

  * quasi-static point
  meas tran rail_v_$number avg v(vdd) from=$&window_from to=$&window_to
  meas tran current_a_$number avg i(vsense) from=$&window_from to=$&window_to
  destroy all
end
echo "pulses = $&pulse"
.endc
.end
