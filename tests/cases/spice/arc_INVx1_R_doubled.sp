* Prinvo arc bench: the input rises and falls with the driver waveform, both output edges measured
.include "MODEL"
.include "BUILD/netlists/INVx1_ASAP7_75t_R.sp"
.options reltol=1e-4 method=gear
.temp 2.500000e1
.param vdd=7.000000e-1 tstart=2p slew=10p tedge=100p load=1f

* supplies and stimulus
Vdd vdd 0 'vdd'
Vss vss 0 0
Vin in 0 pwl(0 0 'tstart+0.000000e0*slew' 0.000000e0 'tstart+1.917100e-2*slew' 7.000000e-3 'tstart+9.585600e-2*slew' 3.500000e-2 'tstart+1.620730e-1*slew' 7.000000e-2 'tstart+2.636090e-1*slew' 1.400000e-1 'tstart+3.512760e-1*slew' 2.100000e-1 'tstart+4.361340e-1*slew' 2.800000e-1 'tstart+5.235220e-1*slew' 3.500000e-1 'tstart+6.172640e-1*slew' 4.200000e-1 'tstart+7.229310e-1*slew' 4.900000e-1 'tstart+8.671210e-1*slew' 5.600000e-1 'tstart+1.162073e0*slew' 6.300000e-1 'tstart+1.551157e0*slew' 6.650000e-1 'tstart+1.940241e0*slew' 7.000000e-1 'tedge+0.000000e0*slew' 7.000000e-1 'tedge+1.917100e-2*slew' 6.930000e-1 'tedge+9.585600e-2*slew' 6.650000e-1 'tedge+1.620730e-1*slew' 6.300000e-1 'tedge+2.636090e-1*slew' 5.600000e-1 'tedge+3.512760e-1*slew' 4.900000e-1 'tedge+4.361340e-1*slew' 4.200000e-1 'tedge+5.235220e-1*slew' 3.500000e-1 'tedge+6.172640e-1*slew' 2.800000e-1 'tedge+7.229310e-1*slew' 2.100000e-1 'tedge+8.671210e-1*slew' 1.400000e-1 'tedge+1.162073e0*slew' 7.000000e-2 'tedge+1.551157e0*slew' 3.500000e-2 'tedge+1.940241e0*slew' 0.000000e0)


* cell and load
X1 vss vdd in out INVx1_ASAP7_75t_R
Cload out 0 'load'

.control
compose edge_v values 5.661037e-11 1.871010e-9 2.988829e-10 6.238771e-10 2.237063e-9
compose end_v values 1.110987e-10 3.735363e-9 5.951398e-10 1.243754e-9 4.467469e-9
compose half1_v values 4.617610e-12 4.617610e-12 2.294088e-11 1.695270e-10 1.695270e-10
compose half2_v values 5.922798e-11 1.873628e-9 3.198238e-10 7.914042e-10 2.404590e-9
compose high1_v values 7.810365e-12 7.810365e-12 4.848292e-11 3.738634e-10 3.738634e-10
compose high2_v values 6.242073e-11 1.876821e-9 3.453658e-10 9.957405e-10 2.608927e-9
compose load_v values 7.200000e-16 4.608000e-14 5.760000e-15 7.200000e-16 4.608000e-14
compose low1_v values 2.810365e-12 2.810365e-12 8.482920e-12 5.386336e-11 5.386336e-11
compose low2_v values 5.742073e-11 1.871821e-9 3.053658e-10 6.757405e-10 2.288927e-9
compose slew_v values 5.000000e-12 5.000000e-12 4.000000e-11 3.200000e-10 3.200000e-10
compose step_v values 6.100000e-14 2.329000e-12 3.130000e-13 1.000000e-12 2.329000e-12
compose stop_v values 1.112512e-10 3.741185e-9 5.959223e-10 1.246254e-9 4.473291e-9

echo RES_START
foreach k 0 1 2 3 4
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
  meas tran d1 trig v(in) val=3.500000e-1 rise=1 targ v(out) val=3.500000e-1 fall=1
  meas tran t1 trig v(out) val=6.300000e-1 fall=1 targ v(out) val=7.000000e-2 fall=1
  meas tran d2 trig v(in) val=3.500000e-1 fall=1 targ v(out) val=3.500000e-1 rise=1
  meas tran t2 trig v(out) val=7.000000e-2 rise=1 targ v(out) val=6.300000e-1 rise=1
  meas tran q1 integ i(Vin) from=0 to=$&edge_now
  meas tran q2 integ i(Vin) from=$&edge_now to=$&end_now
  meas tran w1 integ i(Vin) from=$&low1 to=$&high1
  meas tran w2 integ i(Vin) from=$&low2 to=$&high2
  meas tran h1 integ i(Vin) from=0 to=$&half1
  meas tran h2 integ i(Vin) from=$&edge_now to=$&half2
  meas tran v1 find v(out) at=$&edge_now
  meas tran v2 find v(out) at=$&end_now
  let time_points = length(time)
  echo "RES k=$k d1=$&d1 t1=$&t1 d2=$&d2 t2=$&t2 q1=$&q1 q2=$&q2 w1=$&w1 w2=$&w2 h1=$&h1 h2=$&h2 v1=$&v1 v2=$&v2 time_points=$&time_points"
  destroy all
end
.endc
.end
