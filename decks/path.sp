* Prinvo path bench: one path of the path table, its input driven by the driver waveform, rising then falling
.include "{{MODEL}}"
{{NETLISTS}}
{{OPTIONS}}
.temp {{TEMP}}

* supplies, stimulus and side constants
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Vin in 0 pwl(0 0 {{INPUT}})
{{SIDES}}

* stages, side loads and the path load
{{INSTANCES}}
{{LOAD}}

.control
echo RES_START
tran {{STEP}} {{STOP}} 0 {{STEP}}
meas tran in1 when v(in)={{HALF}} rise=1
meas tran in2 when v(in)={{HALF}} fall=1
meas tran o1 when v(out)={{HALF}} cross=1 td={{EDGE1}}
meas tran o2 when v(out)={{HALF}} cross=1 td={{EDGE2}}
meas tran low1 when v(out)={{LOW}} cross=1 td={{EDGE1}}
meas tran high1 when v(out)={{HIGH}} cross=1 td={{EDGE1}}
meas tran low2 when v(out)={{LOW}} cross=1 td={{EDGE2}}
meas tran high2 when v(out)={{HIGH}} cross=1 td={{EDGE2}}
meas tran v0 find v(out) at={{EDGE1}}
meas tran v1 find v(out) at={{END1}}
meas tran v2 find v(out) at={{END2}}
let time_points = length(time)
echo "RES in1=$&in1 in2=$&in2 o1=$&o1 o2=$&o2 low1=$&low1 high1=$&high1 low2=$&low2 high2=$&high2 v0=$&v0 v1=$&v1 v2=$&v2 time_points=$&time_points"
.endc
.end
