* Prinvo stack bench: series devices on one input switch the output into each load
.include "{{MODEL}}"
{{OPTIONS}}
.temp {{TEMP}}
.param vdd={{VDD}} tstart={{TSTART}} ramp={{RAMP}} load=1f

* supplies and stimulus
Vdd vdd 0 'vdd'
Vss vss 0 0
Vin in 0 pwl(0 {{IN_FROM}} 'tstart' {{IN_FROM}} 'tstart+ramp' {{IN_TO}})

* stack, opposing device and load
{{DEVICES}}
Cload out 0 'load'

.control
{{VECTORS}}
echo RES_START
foreach k {{INDICES}}
  let load_now = load_v[$k]
  let step_now = step_v[$k]
  let stop_now = stop_v[$k]
  alterparam load = $&load_now
  reset
  tran $&step_now $&stop_now 0 $&step_now

  * the analysis made a new plot, so read the end time again
  let end_now = end_v[$k]
  meas tran tp trig v(in) val={{VIN}} {{IN_EDGE}}=1 targ v(out) val={{VOUT}} {{OUT_EDGE}}=1
  meas tran tslew trig v(out) val={{SLEW_FROM}} {{OUT_EDGE}}=1 targ v(out) val={{SLEW_TO}} {{OUT_EDGE}}=1
  meas tran vend find v(out) at=$&end_now
  echo "RES k=$k tp=$&tp tslew=$&tslew vend=$&vend"
  destroy all
end
.endc
.end
