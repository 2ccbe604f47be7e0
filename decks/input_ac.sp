* Prinvo input capacitance bench: small-signal input current at each static input level
.include "{{MODEL}}"
.include "{{NETLIST}}"
{{OPTIONS}}
.temp {{TEMP}}

* supplies and stimulus
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Vin in 0 dc 0 ac 1

* cell and load
X1 {{PORTS}} {{CELL}}
Cload out 0 {{LOAD}}

.control
echo RES_START
foreach bias {{LEVELS}}
  alter Vin dc = $bias
  ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
  let c = imag(-i(Vin)) / (2 * pi * {{FREQUENCY}})
  echo "RES bias=$bias c=$&c"
  destroy all
end
.endc
.end
