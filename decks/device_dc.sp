* Prinvo device bench: one FinFET, transfer curves at |Vds| = VDD and at a small |Vds|, and output curves
.include "{{MODEL}}"
{{OPTIONS}}
.temp {{TEMP}}

* terminals: the source and bulk sit on {{SOURCE}}, so a p device sees negative Vgs and Vds
Vsrc src 0 {{SOURCE}}
Vd d 0 {{DRAIN}}
Vg g 0 {{GATE}}
N1 d g src src {{DEVICE}} L={{LENGTH}} nfin={{NFIN}}

.control
echo RES_START

* transfer curve
dc Vg {{GATE_FROM}} {{GATE_TO}} {{GATE_STEP}}
let id = abs(i(Vd))
let vg = abs(v(g) - {{SOURCE}})
let count = length(vg)
let j = 0
while j < count
  let vg_now = vg[j]
  let id_now = id[j]
  echo "RES curve=0 vgs=$&vg_now vds={{VDD}} id=$&id_now"
  let j = j + 1
end
destroy all

* transfer curve in the linear region
alter Vd dc = {{DRAIN_LINEAR}}
dc Vg {{GATE_FROM}} {{GATE_TO}} {{GATE_STEP}}
let id = abs(i(Vd))
let vg = abs(v(g) - {{SOURCE}})
let vd_lin = abs({{DRAIN_LINEAR}} - {{SOURCE}})
let count = length(vg)
let j = 0
while j < count
  let vg_now = vg[j]
  let id_now = id[j]
  echo "RES curve=2 vgs=$&vg_now vds=$&vd_lin id=$&id_now"
  let j = j + 1
end
destroy all
alter Vd dc = {{DRAIN}}

* output curves, one gate voltage at a time
foreach gate {{OUTPUT_GATES}}
  alter Vg dc = $gate
  dc Vd {{DRAIN_FROM}} {{DRAIN_TO}} {{DRAIN_STEP}}
  let id = abs(i(Vd))
  let vd = abs(v(d) - {{SOURCE}})
  let vgs = abs($gate - {{SOURCE}})
  let count = length(vd)
  let j = 0
  while j < count
    let vd_now = vd[j]
    let id_now = id[j]
    echo "RES curve=1 vgs=$&vgs vds=$&vd_now id=$&id_now"
    let j = j + 1
  end
  destroy all
end
.endc
.end
