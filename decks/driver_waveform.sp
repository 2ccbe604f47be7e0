* Prinvo driver waveform bench: an INVx1 chain under a 20 ps ramp, both edges sampled at the inputs of its third and fourth stages
.include "{{MODEL}}"
.include "{{NETLIST}}"
{{OPTIONS}}
.temp {{TEMP}}
.param vdd={{VDD}} ramp=20p rise_at=10p fall_at=200p
.csparam swing={vdd} rise_at={rise_at} fall_at={fall_at}

* supplies and a straight ramp from 0 to VDD and back
Vdd vdd 0 'vdd'
Vss vss 0 0
Vin in1 0 pwl(0 0 'rise_at' 0 'rise_at+ramp' 'vdd' 'fall_at' 'vdd' 'fall_at+ramp' 0)

* chain: each stage drives the next one and three loads (the last stage four loads), and each load drives four inverters with open outputs
{{CHAIN}}

.control
{{SHARES}}
tran 0.1p 360p 0 0.1p

* levels at the start of each input edge
meas tran third_before_rise find v(in3) at=$&rise_at
meas tran fourth_before_rise find v(in4) at=$&rise_at
meas tran third_before_fall find v(in3) at=$&fall_at
meas tran fourth_before_fall find v(in4) at=$&fall_at

echo RES_START
foreach k {{INDICES}}
  let share = share_v[$k]
  let up = share * swing
  let down = (1 - share) * swing

  * A failed measure keeps the value of the last pass, so each result is removed first.
  unlet third_rise fourth_fall third_fall fourth_rise
  meas tran third_rise when v(in3)=$&up rise=1 td=$&rise_at
  meas tran fourth_fall when v(in4)=$&down fall=1 td=$&rise_at
  meas tran third_fall when v(in3)=$&down fall=1 td=$&fall_at
  meas tran fourth_rise when v(in4)=$&up rise=1 td=$&fall_at
  echo "RES stage=3 rising=1 start=$&rise_at from=$&third_before_rise share=$&share time=$&third_rise"
  echo "RES stage=4 rising=0 start=$&rise_at from=$&fourth_before_rise share=$&share time=$&fourth_fall"
  echo "RES stage=3 rising=0 start=$&fall_at from=$&third_before_fall share=$&share time=$&third_fall"
  echo "RES stage=4 rising=1 start=$&fall_at from=$&fourth_before_fall share=$&share time=$&fourth_rise"
end
.endc
.end
