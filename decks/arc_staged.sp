* Prinvo two-stage arc bench: the input rises and falls with the driver waveform, both edges of the output and of the inner node measured
.include "{{MODEL}}"
.include "{{NETLIST}}"
{{OPTIONS}}
.temp {{TEMP}}
.param vdd={{VDD}} tstart={{TSTART}} slew=10p tedge=100p load=1f

* supplies and stimulus
Vdd vdd 0 'vdd'
Vss vss 0 0
Vin in 0 pwl(0 0 {{INPUT}})
{{SIDES}}

* cell and load
X1 {{PORTS}} {{CELL}}
Cload out 0 'load'

.control
{{VECTORS}}
echo RES_START
foreach k {{INDICES}}
  let slew_now = slew_v[$k]
  let load_now = load_v[$k]
  let edge_now = edge_v[$k]
  let step_now = step_v[$k]
  let stop_now = stop_v[$k]
  alterparam slew = $&slew_now
  alterparam load = $&load_now
  alterparam tedge = $&edge_now
  reset
  tran $&step_now $&stop_now 0 $&step_now

  * the analysis made a new plot, so read the times again
  let edge_now = edge_v[$k]
  let stop_now = stop_v[$k]
  let end_now = end_v[$k]
  let low1 = low1_v[$k]
  let half1 = half1_v[$k]
  let high1 = high1_v[$k]
  let low2 = low2_v[$k]
  let half2 = half2_v[$k]
  let high2 = high2_v[$k]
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
  meas tran w1 integ i(Vin) from=$&low1 to=$&high1
  meas tran w2 integ i(Vin) from=$&low2 to=$&high2
  meas tran h1 integ i(Vin) from=0 to=$&half1
  meas tran h2 integ i(Vin) from=$&edge_now to=$&half2
  meas tran v1 find v(out) at=$&edge_now
  meas tran v2 find v(out) at=$&end_now
  let time_points = length(time)
  echo "RES k=$k d1=$&d1 t1=$&t1 d2=$&d2 t2=$&t2 q1=$&q1 q2=$&q2 w1=$&w1 w2=$&w2 h1=$&h1 h2=$&h2 v1=$&v1 v2=$&v2 e1=$&e1 f1=$&f1 e2=$&e2 f2=$&f2 time_points=$&time_points"
  destroy all
end
.endc
.end
