* Prinvo transfer bench: one input swept from 0 to VDD at two steps, the other inputs at their side levels
.include "{{MODEL}}"
.include "{{NETLIST}}"
{{OPTIONS}}
.temp {{TEMP}}

* supplies and inputs
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Vin in 0 0
{{SIDES}}

* cell, output unloaded
X1 {{PORTS}} {{CELL}}

.control
echo RES_START
foreach sweep 0 1
  if $sweep = 0
    dc Vin 0 {{VDD}} {{STEP}}
  else
    dc Vin 0 {{VDD}} {{HALF_STEP}}
  end
  let vin = v(in)
  let vout = {{PROBE}}

  * echo prints six digits, so the output goes out as whole microvolts plus the rest
  let whole = floor(vout * 1e6) * 1e-6
  let rest = vout - whole
  let count = length(vin)
  let j = 0
  while j < count
    let vin_now = vin[j]
    let whole_now = whole[j]
    let rest_now = rest[j]
    echo "RES sweep=$sweep vin=$&vin_now vout=$&whole_now rest=$&rest_now"
    let j = j + 1
  end
  destroy all
end
.endc
.end
