* Prinvo arc bench: one input ramps up and back down, both output edges measured
.include "MODEL"
.include "BUILD/netlists/INVx1_ASAP7_75t_R.sp"
.options reltol=1e-4 method=gear
.temp 2.500000e1
.param vdd=7.000000e-1 tstart=2p ramp=10p window=100p load=1f

* supplies and stimulus
Vdd vdd 0 'vdd'
Vss vss 0 0
Vin in 0 pwl(0 0 'tstart' 0 'tstart+ramp' 'vdd' 'tstart+ramp+window' 'vdd' 'tstart+2*ramp+window' 0)


* cell and load
X1 vss vdd in out INVx1_ASAP7_75t_R
Cload out 0 'load'

.control
compose ramp_v values 6.250000e-12 6.250000e-12 5.000000e-11 4.000000e-10 4.000000e-10
compose load_v values 7.200000e-16 4.608000e-14 5.760000e-15 7.200000e-16 4.608000e-14
compose window_v values 2.440000e-11 9.316000e-10 1.252000e-10 2.440000e-11 9.316000e-10
compose step_v values 6.100000e-14 2.329000e-12 3.130000e-13 1.000000e-12 2.329000e-12
compose edge_v values 3.265000e-11 9.398500e-10 1.772000e-10 4.264000e-10 1.333600e-9
compose stop_v values 6.333050e-11 1.878865e-9 3.525565e-10 8.513000e-10 2.666365e-9
compose end_v values 6.317800e-11 1.873042e-9 3.517740e-10 8.488000e-10 2.660542e-9

echo RES_START
foreach k 0 1 2 3 4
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
  meas tran d1 trig v(in) val=3.500000e-1 rise=1 targ v(out) val=3.500000e-1 fall=1
  meas tran t1 trig v(out) val=6.300000e-1 fall=1 targ v(out) val=7.000000e-2 fall=1
  meas tran d2 trig v(in) val=3.500000e-1 fall=1 targ v(out) val=3.500000e-1 rise=1
  meas tran t2 trig v(out) val=7.000000e-2 rise=1 targ v(out) val=6.300000e-1 rise=1
  meas tran q1 integ i(Vin) from=0 to=$&edge_now
  meas tran q2 integ i(Vin) from=$&edge_now to=$&end_now
  meas tran v1 find v(out) at=$&edge_now
  meas tran v2 find v(out) at=$&end_now
  let time_points = length(time)
  echo "RES k=$k d1=$&d1 t1=$&t1 d2=$&d2 t2=$&t2 q1=$&q1 q2=$&q2 v1=$&v1 v2=$&v2 time_points=$&time_points"
  destroy all
end
.endc
.end
