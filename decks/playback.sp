* Prinvo playback bench: level-1 inverter from the fitted square law, static levels and both 50 % delays
.include "{{CARD}}"
{{OPTIONS}}
.temp {{TEMP}}
.param vdd={{VDD}} tstart={{TSTART}} ramp=5p hold=100p load=1f

* supplies and stimulus
Vdd vdd 0 'vdd'
Vin in 0 dc 0 pwl(0 0 'tstart' 0 'tstart+ramp' 'vdd' 'tstart+ramp+hold' 'vdd' 'tstart+2*ramp+hold' 0)

* inverter and load
Mp out in vdd vdd playback_p W={{WIDTH}} L={{LENGTH}}
Mn out in 0 0 playback_n W={{WIDTH}} L={{LENGTH}}
Cload out 0 'load'

.control
{{VECTORS}}
echo RES_START

* switching threshold
dc Vin 0 {{VDD}} {{DC_STEP}}
meas dc vm when v(out)=v(in)

* unity-gain points
* The gain falls through -1 at V_IL and rises back through it at V_IH, so a curve that starts
* steeper than -1 leaves one of them unmeasured instead of naming the wrong crossing.
let gain = deriv(v(out))
meas dc vil when gain=-1 fall=1
meas dc vih when gain=-1 rise=1

* output levels at the ends of the sweep
* Read by index, because meas at the sweep end point reports it out of interval.
let vol = v(out)[length(v(out)) - 1]
let voh = v(out)[0]
echo "RES vm=$&vm vil=$&vil vih=$&vih vol=$&vol voh=$&voh"
destroy all

* one transient a point, input rising then falling
foreach k {{INDICES}}
  let ramp_now = ramp_v[$k]
  let hold_now = hold_v[$k]
  let load_now = load_v[$k]
  let step_now = step_v[$k]
  let stop_now = stop_v[$k]
  alterparam ramp = $&ramp_now
  alterparam hold = $&hold_now
  alterparam load = $&load_now
  reset
  tran $&step_now $&stop_now 0 $&step_now
  meas tran tphl trig v(in) val={{HALF}} rise=1 targ v(out) val={{HALF}} fall=1
  meas tran tplh trig v(in) val={{HALF}} fall=1 targ v(out) val={{HALF}} rise=1
  echo "RES k=$k tphl=$&tphl tplh=$&tplh"
  destroy all
end
.endc
.end
