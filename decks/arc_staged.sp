* Prinvo two-stage arc bench: one input ramps up and back down, both edges of the output and of the inner node measured
.include "{{MODEL}}"
.include "{{NETLIST}}"
{{OPTIONS}}
.temp {{TEMP}}
.param vdd={{VDD}} tstart={{TSTART}} ramp=10p window=100p load=1f

* supplies and stimulus
Vdd vdd 0 'vdd'
Vss vss 0 0
Vin in 0 pwl(0 {{IN_FROM}} 'tstart' {{IN_FROM}} 'tstart+ramp' {{IN_TO}} 'tstart+ramp+window' {{IN_TO}} 'tstart+2*ramp+window' {{IN_FROM}})
{{SIDES}}

* cell and load
X1 {{PORTS}} {{CELL}}
Cload out 0 'load'

.control
{{VECTORS}}
echo RES_START
foreach k {{INDICES}}
  let ramp_now = ramp_v[$k]
  let load_now = load_v[$k]
  let window_now = window_v[$k]
  let step_now = step_v[$k]
  let stop_now = stop_v[$k]
  alterparam ramp = $&ramp_now
  alterparam load = $&load_now
  alterparam window = $&window_now
  reset
  tran $&step_now $&stop_now 0 $&step_now

  * the analysis made a new plot, so read the times again
  let edge_now = edge_v[$k]
  let stop_now = stop_v[$k]
  let end_now = end_v[$k]
  meas tran d1 trig v(in) val={{VIN1}} {{IN_EDGE1}}=1 targ v(out) val={{VOUT1}} {{OUT_EDGE1}}=1
  meas tran t1 trig v(out) val={{OUT1_FROM}} {{OUT_EDGE1}}=1 targ v(out) val={{OUT1_TO}} {{OUT_EDGE1}}=1
  meas tran d2 trig v(in) val={{VIN2}} {{IN_EDGE2}}=1 targ v(out) val={{VOUT2}} {{OUT_EDGE2}}=1
  meas tran t2 trig v(out) val={{OUT2_FROM}} {{OUT_EDGE2}}=1 targ v(out) val={{OUT2_TO}} {{OUT_EDGE2}}=1
  meas tran e1 trig v(in) val={{VIN1}} {{IN_EDGE1}}=1 targ v(x1.{{PROBE}}) val={{VINNER1}} {{INNER_EDGE1}}=1
  meas tran f1 trig v(x1.{{PROBE}}) val={{INNER1_FROM}} {{INNER_EDGE1}}=1 targ v(x1.{{PROBE}}) val={{INNER1_TO}} {{INNER_EDGE1}}=1
  meas tran e2 trig v(in) val={{VIN2}} {{IN_EDGE2}}=1 targ v(x1.{{PROBE}}) val={{VINNER2}} {{INNER_EDGE2}}=1
  meas tran f2 trig v(x1.{{PROBE}}) val={{INNER2_FROM}} {{INNER_EDGE2}}=1 targ v(x1.{{PROBE}}) val={{INNER2_TO}} {{INNER_EDGE2}}=1
  meas tran q1 integ i(Vin) from=0 to=$&edge_now
  meas tran q2 integ i(Vin) from=$&edge_now to=$&end_now
  meas tran v1 find v(out) at=$&edge_now
  meas tran v2 find v(out) at=$&end_now
  let time_points = length(time)
  echo "RES k=$k d1=$&d1 t1=$&t1 d2=$&d2 t2=$&t2 q1=$&q1 q2=$&q2 v1=$&v1 v2=$&v2 e1=$&e1 f1=$&f1 e2=$&e2 f2=$&f2 time_points=$&time_points"
  destroy all
end
.endc
.end
