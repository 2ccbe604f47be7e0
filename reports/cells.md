# Cell models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C, on the kit's `.sp` netlists with their extracted parasitics. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit ddf4094 with uncommitted changes.

Each table is the model `R (C + Cp)` scaled by ln 2 or T, plus the slope term and form that its flavour chose on the pooled selection points for the input edge of its first stage. R is the saturated Req of the fitted law over the fins of the switching devices, times the measured stack factor of the stack height, and T is the transition factor of the inverter nearest in fins, times the transition stack factor over the stack factor. Every side state that lets the pin switch the output is simulated and has its own model. A pin with several states has a timing group per state with its `when`, and a default group that holds one state's whole arc per output edge (the state whose delay is the largest at the most training points). The default group's delay is judged against the slowest state. A share is the worst error at the judged points of a table as a share of the bound (5 % or 2 ps). The judged points are the unseen and review points, taken both by the model's formula and by the written table, and the set column tells which gave the worst. Above 1 misses, and the cell is left out of the model library.

## Median error against the kit's tables

| library | median error |
|---|---|
| model | 2.63 %, from the sign-off run on the libraries of this build |
| direct | 2.27 %, from the sign-off run on the libraries of this build |

## Worst judged error

| cell | pin | group | table | stack | stack factor | form | V_M | worst share | set | at s (ps) | at C (fF) | model or table (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5291 | unseen | 226.27 | 4.073 | 72.254 | 74.217 | written |
| INVx1_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5932 | unseen | 22.76 | 44.198 | 164.590 | 159.849 | written |
| INVx1_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5611 | table | 60.95 | 3.209 | 39.762 | 38.640 | written |
| INVx1_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.2703 | table | 93.54 | 14.790 | 110.436 | 108.963 | written |
| INVx1_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4891 | table | 60.95 | 3.209 | 27.076 | 28.054 | written |
| INVx1_ASAP7_75t_L | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5657 | unseen | 30.94 | 21.774 | 73.512 | 71.490 | written |
| INVx1_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4138 | table | 93.54 | 14.790 | 122.802 | 120.313 | written |
| INVx1_ASAP7_75t_L | A | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.3902 | unseen | 60.95 | 3.209 | 30.534 | 31.314 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3067 | unseen | 30.94 | 21.774 | 73.411 | 72.302 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_fall | 1 n | 1.000 | delay-saturating | sweep | 0.9047 | unseen | 226.27 | 32.583 | 123.812 | 129.678 | written |
| INVx1_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.6023 | unseen | 60.95 | 3.209 | 33.471 | 34.676 | written |
| INVx1_ASAP7_75t_SL | A | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.6737 | unseen | 60.95 | 3.209 | 29.985 | 31.332 | written |
| INVx2_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5420 | unseen | 226.27 | 8.146 | 71.412 | 73.402 | written |
| INVx2_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5858 | table | 60.95 | 6.419 | 29.792 | 30.964 | written |
| INVx2_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5590 | table | 60.95 | 6.419 | 39.229 | 38.111 | written |
| INVx2_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.2497 | table | 93.54 | 29.579 | 110.711 | 109.346 | written |
| INVx3_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4600 | unseen | 226.27 | 8.146 | 59.450 | 60.849 | written |
| INVx3_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5463 | unseen | 28.28 | 65.167 | 87.500 | 85.173 | written |
| INVx3_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5452 | table | 93.54 | 29.579 | 100.062 | 97.406 | written |
| INVx3_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.3275 | table | 30.94 | 43.548 | 105.350 | 103.653 | written |
| INVx4_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5384 | unseen | 226.27 | 16.292 | 71.548 | 73.528 | written |
| INVx4_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5675 | table | 60.95 | 12.837 | 29.929 | 31.064 | written |
| INVx4_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5400 | table | 60.95 | 12.837 | 39.718 | 38.638 | written |
| INVx4_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.2281 | table | 93.54 | 59.159 | 112.970 | 111.696 | written |
| INVx6_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5126 | unseen | 226.27 | 32.583 | 82.308 | 84.473 | written |
| INVx6_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5241 | unseen | 226.27 | 32.583 | 73.849 | 75.837 | written |
| INVx6_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.7369 | table | 93.54 | 118.317 | 193.284 | 186.416 | written |
| INVx6_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.7854 | table | 93.54 | 118.317 | 154.284 | 148.454 | written |
| INVx8_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5634 | unseen | 226.27 | 32.583 | 71.830 | 73.912 | written |
| INVx8_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5288 | unseen | 226.27 | 32.583 | 64.473 | 66.224 | written |
| INVx8_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5001 | table | 60.95 | 25.674 | 40.946 | 39.946 | written |
| INVx8_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.1974 | table | 29.48 | 51.457 | 51.023 | 50.524 | written |
| NAND2xp33_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5457 | unseen | 226.27 | 2.036 | 92.483 | 95.077 | written |
| NAND2xp33_ASAP7_75t_R | A | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.6026 | unseen | 22.76 | 22.099 | 214.676 | 208.397 | written |
| NAND2xp33_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.3630 | unseen | 226.27 | 2.036 | 98.683 | 100.507 | written |
| NAND2xp33_ASAP7_75t_R | A | default | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.2691 | unseen | 226.27 | 2.036 | 70.416 | 71.376 | written |
| NAND2xp33_ASAP7_75t_R | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6863 | unseen | 226.27 | 2.036 | 89.711 | 92.899 | written |
| NAND2xp33_ASAP7_75t_R | B | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.6432 | unseen | 226.27 | 2.036 | 69.246 | 71.547 | written |
| NAND2xp33_ASAP7_75t_R | B | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.4280 | table | 43.70 | 1.050 | 37.287 | 36.431 | written |
| NAND2xp33_ASAP7_75t_R | B | default | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.3563 | unseen | 28.28 | 2.036 | 43.691 | 42.926 | written |
| NAND2xp33_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3531 | unseen | 226.27 | 2.036 | 75.177 | 76.528 | written |
| NAND2xp33_ASAP7_75t_L | A | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5563 | unseen | 30.94 | 10.887 | 89.003 | 86.594 | written |
| NAND2xp33_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4923 | table | 93.54 | 7.395 | 180.203 | 175.874 | written |
| NAND2xp33_ASAP7_75t_L | A | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.2951 | unseen | 60.95 | 1.605 | 34.961 | 35.551 | written |
| NAND2xp33_ASAP7_75t_L | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5130 | unseen | 226.27 | 2.036 | 72.179 | 74.079 | written |
| NAND2xp33_ASAP7_75t_L | B | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6270 | unseen | 226.27 | 2.036 | 45.607 | 47.083 | written |
| NAND2xp33_ASAP7_75t_L | B | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5504 | table | 93.54 | 7.395 | 178.503 | 173.722 | written |
| NAND2xp33_ASAP7_75t_L | B | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3879 | table | 29.48 | 3.216 | 56.225 | 55.155 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3455 | table | 60.95 | 1.605 | 31.792 | 32.483 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4032 | unseen | 22.76 | 22.099 | 144.648 | 141.790 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5126 | table | 93.54 | 7.395 | 163.391 | 159.308 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4248 | unseen | 60.95 | 1.605 | 34.218 | 35.068 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4705 | unseen | 226.27 | 2.036 | 62.758 | 64.270 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.5017 | unseen | 113.14 | 8.146 | 72.284 | 74.144 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5088 | table | 93.54 | 7.395 | 161.082 | 157.086 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.7422 | unseen | 60.95 | 1.605 | 36.531 | 38.016 | written |
| NOR2xp33_ASAP7_75t_R | A | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4851 | unseen | 226.27 | 16.292 | 259.851 | 253.697 | written |
| NOR2xp33_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.6157 | unseen | 22.76 | 22.099 | 244.846 | 237.534 | written |
| NOR2xp33_ASAP7_75t_R | A | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2417 | unseen | 226.27 | 2.036 | 88.760 | 89.846 | written |
| NOR2xp33_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.3675 | unseen | 226.27 | 2.036 | 84.657 | 86.241 | written |
| NOR2xp33_ASAP7_75t_R | B | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7192 | unseen | 226.27 | 2.036 | 78.984 | 81.930 | written |
| NOR2xp33_ASAP7_75t_R | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.7038 | unseen | 226.27 | 2.036 | 80.704 | 83.647 | written |
| NOR2xp33_ASAP7_75t_R | B | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4051 | table | 60.95 | 1.605 | 53.761 | 52.694 | written |
| NOR2xp33_ASAP7_75t_R | B | default | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.4077 | table | 60.95 | 1.605 | 43.509 | 42.640 | written |
| NOR2xp33_ASAP7_75t_L | A | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3539 | unseen | 226.27 | 2.036 | 50.336 | 51.243 | written |
| NOR2xp33_ASAP7_75t_L | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5194 | unseen | 30.94 | 10.887 | 107.300 | 104.584 | written |
| NOR2xp33_ASAP7_75t_L | A | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3684 | table | 93.54 | 7.395 | 168.766 | 165.714 | written |
| NOR2xp33_ASAP7_75t_L | A | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4428 | table | 93.54 | 7.395 | 144.227 | 141.103 | written |
| NOR2xp33_ASAP7_75t_L | B | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5492 | unseen | 226.27 | 2.036 | 60.031 | 61.726 | written |
| NOR2xp33_ASAP7_75t_L | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.6065 | unseen | 226.27 | 2.036 | 59.502 | 61.363 | written |
| NOR2xp33_ASAP7_75t_L | B | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.5529 | table | 93.54 | 7.395 | 171.192 | 166.587 | written |
| NOR2xp33_ASAP7_75t_L | B | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4679 | table | 93.54 | 7.395 | 142.496 | 139.239 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5404 | unseen | 226.27 | 2.036 | 36.576 | 37.657 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | cell_fall | 1 n | 1.000 | delay-saturating | sweep | 0.4524 | table | 60.95 | 1.605 | 26.971 | 27.875 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4692 | table | 93.54 | 7.395 | 151.140 | 147.676 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4629 | table | 93.54 | 7.395 | 134.557 | 131.513 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5151 | unseen | 226.27 | 2.036 | 48.665 | 49.951 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | cell_fall | 1 n | 1.000 | delay-saturating | sweep | 0.5036 | table | 60.95 | 1.605 | 25.896 | 26.904 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4122 | table | 29.48 | 3.216 | 66.757 | 65.409 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4056 | table | 29.48 | 3.216 | 57.230 | 56.092 | written |
| NAND3xp33_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5314 | unseen | 226.27 | 2.036 | 66.377 | 68.189 | written |
| NAND3xp33_ASAP7_75t_R | A | default | cell_fall | 3 n | 2.538 | delay-logarithmic | sweep | 0.6913 | unseen | 226.27 | 2.036 | 67.169 | 69.574 | written |
| NAND3xp33_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.4432 | table | 60.95 | 1.605 | 34.978 | 34.092 | written |
| NAND3xp33_ASAP7_75t_R | A | default | fall_transition | 3 n | 2.538 | transition-power-law | none | 0.3628 | unseen | 28.28 | 2.036 | 46.324 | 45.498 | written |
| NAND3xp33_ASAP7_75t_R | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4072 | unseen | 226.27 | 2.036 | 69.263 | 70.703 | written |
| NAND3xp33_ASAP7_75t_R | B | default | cell_fall | 3 n | 2.538 | delay-logarithmic | sweep | 0.6617 | unseen | 226.27 | 2.036 | 61.615 | 63.723 | written |
| NAND3xp33_ASAP7_75t_R | B | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5115 | unseen | 226.27 | 2.036 | 74.340 | 76.291 | written |
| NAND3xp33_ASAP7_75t_R | B | default | fall_transition | 3 n | 2.538 | transition-power-law | none | 0.1746 | unseen | 226.27 | 2.036 | 74.341 | 74.996 | written |
| NAND3xp33_ASAP7_75t_R | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4068 | table | 60.95 | 1.605 | 33.916 | 34.730 | written |
| NAND3xp33_ASAP7_75t_R | C | default | cell_fall | 3 n | 2.538 | delay-logarithmic | sweep | 0.6486 | unseen | 226.27 | 16.292 | 194.317 | 188.213 | written |
| NAND3xp33_ASAP7_75t_R | C | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5867 | unseen | 226.27 | 2.036 | 75.161 | 77.433 | written |
| NAND3xp33_ASAP7_75t_R | C | default | fall_transition | 3 n | 2.538 | transition-power-law | none | 0.2102 | unseen | 113.14 | 1.018 | 36.543 | 36.123 | written |
| NAND3xp33_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3173 | table | 60.95 | 1.605 | 25.432 | 26.067 | written |
| NAND3xp33_ASAP7_75t_L | A | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.5266 | unseen | 30.94 | 10.887 | 87.211 | 84.973 | written |
| NAND3xp33_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4376 | table | 29.48 | 3.216 | 42.601 | 41.689 | written |
| NAND3xp33_ASAP7_75t_L | A | default | fall_transition | 3 n | 2.389 | transition-gain-limited | none | 0.4375 | table | 29.48 | 3.216 | 57.790 | 56.553 | written |
| NAND3xp33_ASAP7_75t_L | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3233 | table | 60.95 | 1.605 | 26.602 | 27.248 | written |
| NAND3xp33_ASAP7_75t_L | B | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.6647 | unseen | 226.27 | 2.036 | 39.926 | 41.299 | written |
| NAND3xp33_ASAP7_75t_L | B | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.3522 | table | 29.48 | 3.216 | 44.078 | 43.315 | written |
| NAND3xp33_ASAP7_75t_L | B | default | fall_transition | 3 n | 2.389 | transition-gain-limited | none | 0.3160 | table | 29.48 | 3.216 | 57.274 | 56.383 | written |
| NAND3xp33_ASAP7_75t_L | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3596 | table | 60.95 | 1.605 | 27.659 | 28.378 | written |
| NAND3xp33_ASAP7_75t_L | C | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.5470 | unseen | 226.27 | 16.292 | 142.810 | 139.008 | written |
| NAND3xp33_ASAP7_75t_L | C | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.3769 | table | 29.48 | 3.216 | 45.636 | 44.792 | written |
| NAND3xp33_ASAP7_75t_L | C | default | fall_transition | 3 n | 2.389 | transition-gain-limited | none | 0.2750 | table | 93.54 | 7.395 | 123.961 | 122.279 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4265 | unseen | 30.94 | 10.887 | 58.846 | 57.617 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | cell_fall | 3 n | 2.285 | delay-saturating | sweep | 0.4250 | unseen | 226.27 | 16.292 | 136.567 | 139.532 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5595 | unseen | 60.95 | 1.605 | 30.803 | 31.922 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | fall_transition | 3 n | 2.285 | transition-gain-limited | none | 0.5769 | unseen | 60.95 | 1.605 | 38.366 | 39.520 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3979 | unseen | 30.94 | 10.887 | 59.364 | 58.206 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | cell_fall | 3 n | 2.285 | delay-saturating | sweep | 0.3809 | unseen | 28.28 | 16.292 | 103.122 | 101.195 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4318 | unseen | 60.95 | 1.605 | 32.802 | 33.666 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | fall_transition | 3 n | 2.285 | transition-gain-limited | none | 0.4963 | unseen | 60.95 | 1.605 | 36.937 | 37.930 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3485 | unseen | 30.94 | 10.887 | 59.892 | 58.867 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | cell_fall | 3 n | 2.285 | delay-saturating | sweep | 0.3994 | unseen | 30.94 | 10.887 | 70.240 | 68.865 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4139 | table | 29.48 | 3.216 | 42.353 | 41.495 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | fall_transition | 3 n | 2.285 | transition-gain-limited | none | 0.5088 | table | 93.54 | 7.395 | 115.113 | 112.257 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4810 | unseen | 7.06 | 12.310 | 81.631 | 83.643 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3350 | unseen | 226.27 | 16.292 | 195.309 | 192.092 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3447 | unseen | 226.27 | 16.292 | 193.995 | 190.708 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3350 | unseen | 226.27 | 16.292 | 195.309 | 192.092 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5536 | unseen | 22.76 | 22.099 | 148.200 | 144.208 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5097 | unseen | 22.76 | 22.099 | 147.564 | 143.896 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5583 | unseen | 22.76 | 22.099 | 147.463 | 143.458 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5536 | unseen | 22.76 | 22.099 | 148.200 | 144.208 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2859 | unseen | 226.27 | 2.036 | 69.587 | 70.596 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.3001 | unseen | 226.27 | 2.036 | 75.015 | 76.158 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2423 | unseen | 226.27 | 2.036 | 74.183 | 75.093 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.3001 | unseen | 226.27 | 2.036 | 75.015 | 76.158 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.1529 | unseen | 226.27 | 2.036 | 61.331 | 61.804 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.1143 | unseen | 60.95 | 1.605 | 33.644 | 33.872 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.1818 | unseen | 60.95 | 1.605 | 31.729 | 32.093 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.1529 | unseen | 226.27 | 2.036 | 61.331 | 61.804 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5529 | table | 7.06 | 12.310 | 81.127 | 83.433 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4055 | unseen | 226.27 | 2.036 | 62.532 | 63.826 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4733 | unseen | 226.27 | 2.036 | 60.066 | 61.522 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4055 | unseen | 226.27 | 2.036 | 62.532 | 63.826 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5989 | unseen | 28.28 | 16.292 | 115.426 | 112.070 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5486 | unseen | 22.76 | 22.099 | 148.960 | 144.983 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.6035 | unseen | 28.28 | 16.292 | 114.686 | 111.327 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5989 | unseen | 28.28 | 16.292 | 115.426 | 112.070 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2463 | unseen | 7.06 | 12.310 | 164.402 | 166.452 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2728 | unseen | 226.27 | 2.036 | 74.059 | 75.083 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.1828 | table | 29.48 | 3.216 | 62.766 | 62.198 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2728 | unseen | 226.27 | 2.036 | 74.059 | 75.083 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.2671 | table | 29.48 | 3.216 | 48.795 | 48.151 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.2968 | table | 29.48 | 3.216 | 50.042 | 49.310 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.2805 | table | 29.48 | 3.216 | 48.205 | 47.538 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.2671 | table | 29.48 | 3.216 | 48.795 | 48.151 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5336 | unseen | 30.94 | 10.887 | 80.341 | 78.254 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5575 | unseen | 226.27 | 2.036 | 71.989 | 74.053 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5751 | unseen | 226.27 | 2.036 | 69.467 | 71.524 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5575 | unseen | 226.27 | 2.036 | 71.989 | 74.053 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5438 | unseen | 22.76 | 22.099 | 146.686 | 142.804 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.4862 | unseen | 22.76 | 22.099 | 146.808 | 143.324 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5415 | unseen | 22.76 | 22.099 | 146.755 | 142.886 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.4862 | unseen | 22.76 | 22.099 | 146.808 | 143.324 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.3768 | table | 93.54 | 7.395 | 109.367 | 107.345 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4338 | unseen | 226.27 | 2.036 | 82.781 | 84.617 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.3539 | table | 93.54 | 7.395 | 141.432 | 138.973 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4338 | unseen | 226.27 | 2.036 | 82.781 | 84.617 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.2150 | unseen | 60.95 | 1.605 | 30.241 | 30.671 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.1172 | table | 29.48 | 3.216 | 47.748 | 47.469 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.2127 | unseen | 60.95 | 1.605 | 30.164 | 30.590 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.1172 | table | 29.48 | 3.216 | 47.748 | 47.469 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5780 | unseen | 226.27 | 2.036 | 60.506 | 62.307 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6728 | unseen | 226.27 | 2.036 | 69.407 | 71.823 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7279 | unseen | 226.27 | 2.036 | 66.679 | 69.198 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6728 | unseen | 226.27 | 2.036 | 69.407 | 71.823 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5877 | unseen | 28.28 | 16.292 | 113.804 | 110.555 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5242 | unseen | 22.76 | 22.099 | 148.097 | 144.315 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5862 | unseen | 28.28 | 16.292 | 113.887 | 110.644 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5242 | unseen | 22.76 | 22.099 | 148.097 | 144.315 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4325 | unseen | 56.57 | 4.073 | 62.372 | 61.052 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4001 | unseen | 226.27 | 2.036 | 81.786 | 83.455 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4491 | unseen | 28.28 | 2.036 | 43.527 | 42.571 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4001 | unseen | 226.27 | 2.036 | 81.786 | 83.455 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.3304 | table | 29.48 | 3.216 | 46.548 | 45.792 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.3785 | table | 29.48 | 3.216 | 48.422 | 47.522 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.3237 | table | 29.48 | 3.216 | 46.494 | 45.754 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.3785 | table | 29.48 | 3.216 | 48.422 | 47.522 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4965 | table | 7.06 | 12.310 | 64.815 | 66.465 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1655 | table | 60.95 | 1.605 | 26.933 | 27.264 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1729 | table | 60.95 | 1.605 | 25.603 | 25.949 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1655 | table | 60.95 | 1.605 | 26.933 | 27.264 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4739 | unseen | 28.28 | 16.292 | 89.861 | 87.781 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4496 | unseen | 28.28 | 16.292 | 89.535 | 87.567 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4895 | unseen | 28.28 | 16.292 | 89.272 | 87.139 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4739 | unseen | 28.28 | 16.292 | 89.861 | 87.781 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2768 | unseen | 226.27 | 2.036 | 67.058 | 66.142 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2499 | table | 29.48 | 3.216 | 56.159 | 55.466 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2582 | table | 29.48 | 3.216 | 54.735 | 54.038 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2499 | table | 29.48 | 3.216 | 56.159 | 55.466 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3148 | unseen | 60.95 | 1.605 | 30.193 | 30.822 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3039 | unseen | 60.95 | 1.605 | 31.533 | 32.141 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3634 | unseen | 60.95 | 1.605 | 29.705 | 30.432 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3148 | unseen | 60.95 | 1.605 | 30.193 | 30.822 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5979 | table | 7.06 | 12.310 | 64.322 | 66.304 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.2679 | unseen | 226.27 | 2.036 | 46.208 | 46.835 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3592 | unseen | 226.27 | 2.036 | 44.159 | 44.967 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.2679 | unseen | 226.27 | 2.036 | 46.208 | 46.835 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5875 | unseen | 30.94 | 10.887 | 66.289 | 64.397 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5479 | unseen | 30.94 | 10.887 | 65.952 | 64.194 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6038 | unseen | 30.94 | 10.887 | 65.692 | 63.767 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5875 | unseen | 30.94 | 10.887 | 66.289 | 64.397 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3293 | unseen | 226.27 | 2.036 | 66.046 | 64.977 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2996 | table | 29.48 | 3.216 | 54.763 | 53.955 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2996 | table | 29.48 | 3.216 | 53.316 | 52.529 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2996 | table | 29.48 | 3.216 | 54.763 | 53.955 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.2863 | unseen | 60.95 | 1.605 | 32.971 | 33.543 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4668 | unseen | 226.27 | 2.036 | 72.627 | 70.970 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3789 | unseen | 60.95 | 1.605 | 32.488 | 33.245 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.2863 | unseen | 60.95 | 1.605 | 32.971 | 33.543 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3932 | unseen | 30.94 | 10.887 | 64.409 | 63.167 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3498 | table | 60.95 | 1.605 | 29.862 | 30.562 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3658 | table | 60.95 | 1.605 | 28.456 | 29.187 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3498 | table | 60.95 | 1.605 | 29.862 | 30.562 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4519 | unseen | 28.28 | 16.292 | 88.547 | 86.591 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4025 | unseen | 22.76 | 22.099 | 116.424 | 114.127 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4607 | unseen | 28.28 | 16.292 | 88.666 | 86.669 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4025 | unseen | 22.76 | 22.099 | 116.424 | 114.127 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2736 | unseen | 226.27 | 2.036 | 68.897 | 67.967 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3706 | table | 29.48 | 3.216 | 56.668 | 55.637 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3972 | table | 29.48 | 3.216 | 55.326 | 54.248 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3706 | table | 29.48 | 3.216 | 56.668 | 55.637 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4160 | unseen | 60.95 | 1.605 | 28.103 | 28.935 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3376 | unseen | 60.95 | 1.605 | 29.950 | 30.625 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4166 | unseen | 60.95 | 1.605 | 28.051 | 28.884 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3376 | unseen | 60.95 | 1.605 | 29.950 | 30.625 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3483 | unseen | 30.94 | 10.887 | 63.928 | 62.834 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3394 | table | 60.95 | 1.605 | 28.833 | 29.512 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3753 | unseen | 226.27 | 2.036 | 53.063 | 54.078 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3394 | table | 60.95 | 1.605 | 28.833 | 29.512 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5776 | unseen | 30.94 | 10.887 | 64.934 | 63.111 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4920 | unseen | 28.28 | 16.292 | 91.154 | 88.965 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5865 | unseen | 30.94 | 10.887 | 65.049 | 63.195 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4920 | unseen | 28.28 | 16.292 | 91.154 | 88.965 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2770 | table | 60.95 | 1.605 | 31.577 | 32.131 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4573 | table | 29.48 | 3.216 | 55.310 | 54.074 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4489 | table | 29.48 | 3.216 | 53.870 | 52.687 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4573 | table | 29.48 | 3.216 | 55.310 | 54.074 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.5123 | table | 60.95 | 1.605 | 30.705 | 31.730 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4301 | unseen | 226.27 | 2.036 | 70.037 | 68.563 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.5177 | unseen | 60.95 | 1.605 | 30.657 | 31.693 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4301 | unseen | 226.27 | 2.036 | 70.037 | 68.563 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4154 | table | 7.06 | 12.310 | 54.604 | 55.762 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3138 | unseen | 226.27 | 2.036 | 41.376 | 42.036 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3538 | unseen | 226.27 | 2.036 | 39.900 | 40.618 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3138 | unseen | 226.27 | 2.036 | 41.376 | 42.036 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4092 | unseen | 28.28 | 16.292 | 75.939 | 74.416 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4061 | unseen | 28.28 | 16.292 | 75.766 | 74.259 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4139 | unseen | 28.28 | 16.292 | 75.345 | 73.817 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4092 | unseen | 28.28 | 16.292 | 75.939 | 74.416 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4692 | unseen | 226.27 | 2.036 | 77.755 | 75.972 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4081 | table | 29.48 | 3.216 | 50.911 | 49.893 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4198 | table | 29.48 | 3.216 | 49.444 | 48.428 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4081 | table | 29.48 | 3.216 | 50.911 | 49.893 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3612 | unseen | 60.95 | 1.605 | 30.872 | 31.595 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3795 | unseen | 226.27 | 2.036 | 77.472 | 76.029 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3902 | unseen | 60.95 | 1.605 | 30.608 | 31.388 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3612 | unseen | 60.95 | 1.605 | 30.872 | 31.595 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5229 | table | 7.06 | 12.310 | 54.184 | 55.639 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4323 | unseen | 226.27 | 2.036 | 36.239 | 37.104 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4900 | unseen | 226.27 | 2.036 | 34.534 | 35.514 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4323 | unseen | 226.27 | 2.036 | 36.239 | 37.104 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4708 | unseen | 226.27 | 16.292 | 112.472 | 115.184 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4976 | unseen | 226.27 | 16.292 | 111.663 | 114.512 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.5102 | unseen | 226.27 | 16.292 | 111.103 | 114.011 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4708 | unseen | 226.27 | 16.292 | 112.472 | 115.184 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4614 | unseen | 226.27 | 2.036 | 74.245 | 72.570 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3761 | table | 29.48 | 3.216 | 49.218 | 48.310 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4761 | unseen | 60.95 | 1.605 | 34.062 | 35.015 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3761 | table | 29.48 | 3.216 | 49.218 | 48.310 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4551 | unseen | 226.27 | 2.036 | 77.770 | 76.040 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.6199 | unseen | 226.27 | 2.036 | 83.184 | 80.683 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5000 | unseen | 60.95 | 1.605 | 32.869 | 33.869 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4551 | unseen | 226.27 | 2.036 | 77.770 | 76.040 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3472 | unseen | 30.94 | 10.887 | 54.334 | 53.407 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3508 | unseen | 30.94 | 10.887 | 70.180 | 68.971 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3498 | unseen | 30.94 | 10.887 | 69.156 | 67.968 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3508 | unseen | 30.94 | 10.887 | 70.180 | 68.971 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4119 | unseen | 226.27 | 16.292 | 91.364 | 93.285 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.5118 | unseen | 226.27 | 16.292 | 90.592 | 92.971 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4293 | unseen | 226.27 | 16.292 | 90.501 | 92.487 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.6817 | unseen | 226.27 | 2.036 | 17.291 | 18.654 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.5560 | unseen | 60.95 | 1.605 | 31.868 | 32.980 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4792 | unseen | 226.27 | 2.036 | 84.424 | 82.448 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.5230 | unseen | 226.27 | 2.036 | 83.321 | 81.198 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4792 | unseen | 226.27 | 2.036 | 84.424 | 82.448 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4821 | unseen | 60.95 | 1.605 | 28.391 | 29.356 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3824 | unseen | 226.27 | 2.036 | 72.702 | 71.338 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4461 | unseen | 60.95 | 1.605 | 28.438 | 29.330 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3824 | unseen | 226.27 | 2.036 | 72.702 | 71.338 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3578 | unseen | 30.94 | 10.887 | 54.069 | 53.119 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3159 | unseen | 30.94 | 10.887 | 69.685 | 68.601 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3609 | unseen | 226.27 | 2.036 | 46.197 | 47.046 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3159 | unseen | 30.94 | 10.887 | 69.685 | 68.601 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.7426 | unseen | 226.27 | 16.292 | 109.299 | 113.514 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.8094 | unseen | 226.27 | 16.292 | 108.757 | 113.344 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.7890 | unseen | 226.27 | 16.292 | 108.388 | 112.839 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.8382 | unseen | 226.27 | 16.292 | 108.757 | 113.514 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.6286 | unseen | 60.95 | 1.605 | 30.288 | 31.545 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4096 | unseen | 226.27 | 2.036 | 81.076 | 79.449 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.5454 | unseen | 60.95 | 1.605 | 35.347 | 36.438 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4096 | unseen | 226.27 | 2.036 | 81.076 | 79.449 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5974 | unseen | 60.95 | 1.605 | 30.351 | 31.546 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5189 | unseen | 226.27 | 2.036 | 78.206 | 76.229 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5653 | unseen | 60.95 | 1.605 | 30.521 | 31.651 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5189 | unseen | 226.27 | 2.036 | 78.206 | 76.229 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.8502 | review_table | 298.07 | 3.145 | 93.218 | 97.357 | left out |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.8768 | review_table | 298.07 | 3.145 | 94.904 | 99.256 | left out |
| MAJIxp5_ASAP7_75t_R | A | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.8768 | review_table | 298.07 | 3.145 | 94.904 | 99.256 | left out |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.6854 | review_table | 298.07 | 3.145 | 83.971 | 86.951 | left out |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.7109 | review_table | 298.07 | 3.145 | 82.379 | 85.415 | left out |
| MAJIxp5_ASAP7_75t_R | A | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.6854 | review_table | 298.07 | 3.145 | 83.971 | 86.951 | left out |
| MAJIxp5_ASAP7_75t_R | A | !B * C | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.3158 | table | 60.95 | 1.605 | 45.627 | 44.917 | left out |
| MAJIxp5_ASAP7_75t_R | A | B * !C | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.5577 | review_table | 298.07 | 3.145 | 113.059 | 116.302 | left out |
| MAJIxp5_ASAP7_75t_R | A | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.5577 | review_table | 298.07 | 3.145 | 113.059 | 116.302 | left out |
| MAJIxp5_ASAP7_75t_R | A | !B * C | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.3663 | review_table | 298.07 | 3.145 | 95.085 | 96.859 | left out |
| MAJIxp5_ASAP7_75t_R | A | B * !C | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.2797 | unseen | 28.28 | 2.036 | 34.896 | 34.336 | left out |
| MAJIxp5_ASAP7_75t_R | A | default | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.3663 | review_table | 298.07 | 3.145 | 95.085 | 96.859 | left out |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7143 | review_table | 298.07 | 3.145 | 83.502 | 86.594 | left out |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 1.1014 | review_table | 298.07 | 3.145 | 96.787 | 102.428 | left out |
| MAJIxp5_ASAP7_75t_R | B | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 1.1014 | review_table | 298.07 | 3.145 | 96.787 | 102.428 | left out |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.9462 | review_table | 298.07 | 3.145 | 85.449 | 89.692 | left out |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.8699 | review_table | 298.07 | 3.145 | 71.586 | 74.841 | left out |
| MAJIxp5_ASAP7_75t_R | B | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.9462 | review_table | 298.07 | 3.145 | 85.449 | 89.692 | left out |
| MAJIxp5_ASAP7_75t_R | B | !A * C | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.3955 | review_table | 298.07 | 3.145 | 103.406 | 105.492 | left out |
| MAJIxp5_ASAP7_75t_R | B | A * !C | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.8190 | review_table | 298.07 | 3.145 | 111.229 | 115.978 | left out |
| MAJIxp5_ASAP7_75t_R | B | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.8190 | review_table | 298.07 | 3.145 | 111.229 | 115.978 | left out |
| MAJIxp5_ASAP7_75t_R | B | !A * C | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.7842 | review_table | 298.07 | 3.145 | 92.359 | 96.128 | left out |
| MAJIxp5_ASAP7_75t_R | B | A * !C | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.6648 | review | 228.03 | 0.887 | 44.848 | 43.405 | left out |
| MAJIxp5_ASAP7_75t_R | B | default | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.7842 | review_table | 298.07 | 3.145 | 92.359 | 96.128 | left out |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4643 | unseen | 226.27 | 16.292 | 198.180 | 193.684 | left out |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4907 | review_table | 298.07 | 3.145 | 86.968 | 89.156 | left out |
| MAJIxp5_ASAP7_75t_R | C | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4907 | review_table | 298.07 | 3.145 | 86.968 | 89.156 | left out |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5097 | unseen | 22.76 | 22.099 | 148.677 | 144.982 | left out |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5354 | unseen | 226.27 | 16.292 | 162.412 | 158.177 | left out |
| MAJIxp5_ASAP7_75t_R | C | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5354 | unseen | 226.27 | 16.292 | 162.412 | 158.177 | left out |
| MAJIxp5_ASAP7_75t_R | C | !A * B | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.5686 | review_table | 298.07 | 3.145 | 101.075 | 104.033 | left out |
| MAJIxp5_ASAP7_75t_R | C | A * !B | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4034 | review_table | 298.07 | 3.145 | 103.390 | 105.518 | left out |
| MAJIxp5_ASAP7_75t_R | C | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4034 | review_table | 298.07 | 3.145 | 103.390 | 105.518 | left out |
| MAJIxp5_ASAP7_75t_R | C | !A * B | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.4205 | review_table | 298.07 | 3.145 | 83.384 | 85.175 | left out |
| MAJIxp5_ASAP7_75t_R | C | A * !B | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.8501 | review_table | 298.07 | 3.145 | 79.186 | 82.702 | left out |
| MAJIxp5_ASAP7_75t_R | C | default | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.8501 | review_table | 298.07 | 3.145 | 79.186 | 82.702 | left out |
| MAJIxp5_ASAP7_75t_L | A | !B * C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4990 | unseen | 7.07 | 4.073 | 31.976 | 32.974 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3089 | unseen | 226.27 | 2.036 | 55.918 | 56.795 | written |
| MAJIxp5_ASAP7_75t_L | A | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3089 | unseen | 226.27 | 2.036 | 55.918 | 56.795 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3743 | unseen | 30.94 | 10.887 | 66.236 | 65.019 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3386 | table | 60.95 | 1.605 | 23.225 | 23.902 | written |
| MAJIxp5_ASAP7_75t_L | A | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3743 | unseen | 30.94 | 10.887 | 66.236 | 65.019 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3407 | unseen | 226.27 | 2.036 | 79.329 | 78.000 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3103 | unseen | 28.28 | 2.036 | 39.345 | 38.725 | written |
| MAJIxp5_ASAP7_75t_L | A | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3103 | unseen | 28.28 | 2.036 | 39.345 | 38.725 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3302 | unseen | 226.27 | 16.292 | 202.988 | 206.395 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4392 | unseen | 226.27 | 2.036 | 71.067 | 69.540 | written |
| MAJIxp5_ASAP7_75t_L | A | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3302 | unseen | 226.27 | 16.292 | 202.988 | 206.395 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.6682 | unseen | 7.07 | 4.073 | 33.122 | 34.458 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4623 | unseen | 226.27 | 2.036 | 58.753 | 60.143 | written |
| MAJIxp5_ASAP7_75t_L | B | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4623 | unseen | 226.27 | 2.036 | 58.753 | 60.143 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5342 | unseen | 226.27 | 2.036 | 44.605 | 45.829 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.7451 | unseen | 226.27 | 2.036 | 30.530 | 32.020 | written |
| MAJIxp5_ASAP7_75t_L | B | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5342 | unseen | 226.27 | 2.036 | 44.605 | 45.829 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4649 | unseen | 226.27 | 2.036 | 72.841 | 71.186 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4636 | unseen | 28.28 | 2.036 | 40.178 | 39.251 | written |
| MAJIxp5_ASAP7_75t_L | B | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4636 | unseen | 28.28 | 2.036 | 40.178 | 39.251 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4218 | table | 29.48 | 3.216 | 42.708 | 41.826 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4969 | unseen | 60.95 | 1.605 | 29.529 | 30.523 | written |
| MAJIxp5_ASAP7_75t_L | B | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4218 | table | 29.48 | 3.216 | 42.708 | 41.826 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.2564 | unseen | 7.07 | 4.073 | 33.647 | 34.160 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1899 | unseen | 226.27 | 2.036 | 48.899 | 49.367 | written |
| MAJIxp5_ASAP7_75t_L | C | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1899 | unseen | 226.27 | 2.036 | 48.899 | 49.367 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4440 | unseen | 28.28 | 16.292 | 90.280 | 88.320 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4271 | unseen | 226.27 | 2.036 | 33.531 | 34.385 | written |
| MAJIxp5_ASAP7_75t_L | C | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5549 | unseen | 226.27 | 2.036 | 33.531 | 34.641 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.1783 | unseen | 7.06 | 12.310 | 183.301 | 184.950 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2528 | table | 29.48 | 3.216 | 56.448 | 55.744 | written |
| MAJIxp5_ASAP7_75t_L | C | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2528 | table | 29.48 | 3.216 | 56.448 | 55.744 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3513 | unseen | 60.95 | 1.605 | 30.376 | 31.079 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.5341 | unseen | 226.27 | 16.292 | 192.453 | 197.733 | written |
| MAJIxp5_ASAP7_75t_L | C | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.5341 | unseen | 226.27 | 16.292 | 192.453 | 197.733 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3455 | unseen | 7.07 | 4.073 | 27.229 | 27.920 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.2858 | unseen | 226.27 | 2.036 | 48.576 | 49.281 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.2858 | unseen | 226.27 | 2.036 | 48.576 | 49.281 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.6713 | unseen | 226.27 | 16.292 | 111.264 | 115.128 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.8464 | unseen | 226.27 | 16.292 | 109.887 | 114.743 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.6713 | unseen | 226.27 | 16.292 | 111.264 | 115.128 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.6729 | unseen | 226.27 | 2.036 | 84.651 | 81.896 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4570 | unseen | 113.14 | 1.018 | 44.086 | 43.101 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4570 | unseen | 113.14 | 1.018 | 44.086 | 43.101 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.6336 | unseen | 226.27 | 16.292 | 190.732 | 196.972 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5384 | unseen | 226.27 | 2.036 | 79.251 | 77.173 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.6336 | unseen | 226.27 | 16.292 | 190.732 | 196.972 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.6648 | unseen | 226.27 | 2.036 | 35.012 | 36.342 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3586 | unseen | 226.27 | 2.036 | 53.280 | 54.253 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3586 | unseen | 226.27 | 2.036 | 53.280 | 54.253 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.3807 | unseen | 56.57 | 0.509 | 14.708 | 13.947 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4965 | unseen | 7.07 | 4.073 | 22.105 | 23.097 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.3807 | unseen | 56.57 | 0.509 | 14.708 | 13.947 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.6453 | unseen | 226.27 | 2.036 | 82.020 | 79.457 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4370 | table | 29.48 | 3.216 | 51.158 | 50.064 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4370 | table | 29.48 | 3.216 | 51.158 | 50.064 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5373 | unseen | 60.95 | 1.605 | 32.836 | 33.910 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5167 | unseen | 60.95 | 1.605 | 30.115 | 31.148 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5373 | unseen | 60.95 | 1.605 | 32.836 | 33.910 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3855 | unseen | 226.27 | 2.036 | 40.710 | 41.510 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4002 | unseen | 226.27 | 2.036 | 41.049 | 41.888 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4002 | unseen | 226.27 | 2.036 | 41.049 | 41.888 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.3679 | unseen | 28.28 | 16.292 | 76.178 | 74.802 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.2579 | unseen | 56.57 | 0.509 | 10.210 | 9.694 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.2579 | unseen | 56.57 | 0.509 | 10.210 | 9.694 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3058 | unseen | 60.95 | 1.605 | 36.165 | 36.777 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3939 | table | 29.48 | 3.216 | 51.264 | 50.274 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3939 | table | 29.48 | 3.216 | 51.264 | 50.274 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3748 | unseen | 60.95 | 1.605 | 31.413 | 32.163 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4231 | unseen | 60.95 | 1.605 | 29.872 | 30.719 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4231 | unseen | 60.95 | 1.605 | 29.872 | 30.719 | written |
| XOR2xp5_ASAP7_75t_R | A | !B | cell_rise | 2 stages | stage 2 worse (0.373) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.2917 | unseen | 7.07 | 4.073 | 49.158 | 49.885 | written |
| XOR2xp5_ASAP7_75t_R | A | B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3518 | unseen | 226.27 | 2.036 | 62.966 | 64.094 | written |
| XOR2xp5_ASAP7_75t_R | A | !B | cell_fall | 2 stages | stage 2 worse (0.705) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.7330 | unseen | 226.27 | 16.292 | 107.414 | 103.616 | written |
| XOR2xp5_ASAP7_75t_R | A | B | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5470 | unseen | 22.76 | 22.099 | 147.620 | 143.690 | written |
| XOR2xp5_ASAP7_75t_R | A | !B | rise_transition | 2 stages | stage 1 worse (0.383) | transition-power-law + transition-power-law | none + none | 0.1347 | unseen | 28.28 | 2.036 | 43.787 | 43.495 | written |
| XOR2xp5_ASAP7_75t_R | A | B | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2747 | unseen | 226.27 | 2.036 | 75.296 | 76.345 | written |
| XOR2xp5_ASAP7_75t_R | A | !B | fall_transition | 2 stages | stage 1 worse (1.003) | transition-power-law + transition-power-law | none + none | 0.2238 | unseen | 11.50 | 1.780 | 17.517 | 17.964 | written |
| XOR2xp5_ASAP7_75t_R | A | B | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.1338 | unseen | 226.27 | 16.292 | 221.472 | 222.964 | written |
| XOR2xp5_ASAP7_75t_R | B | !A | cell_rise | 2 stages | stage 1 worse (0.399) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.3617 | unseen | 113.14 | 1.018 | 45.259 | 44.455 | written |
| XOR2xp5_ASAP7_75t_R | B | A | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4969 | unseen | 226.27 | 2.036 | 60.715 | 62.262 | written |
| XOR2xp5_ASAP7_75t_R | B | !A | cell_fall | 2 stages | stage 2 worse (0.675) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.6931 | unseen | 226.27 | 16.292 | 110.558 | 106.855 | written |
| XOR2xp5_ASAP7_75t_R | B | A | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5893 | unseen | 28.28 | 16.292 | 114.916 | 111.627 | written |
| XOR2xp5_ASAP7_75t_R | B | !A | rise_transition | 2 stages | stage 1 worse (0.398) | transition-power-law + transition-power-law | none + none | 0.2865 | unseen | 113.14 | 1.018 | 28.230 | 27.657 | written |
| XOR2xp5_ASAP7_75t_R | B | A | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2439 | unseen | 226.27 | 2.036 | 74.366 | 75.284 | written |
| XOR2xp5_ASAP7_75t_R | B | !A | fall_transition | 2 stages | stage 1 worse (1.222) | transition-power-law + transition-power-law | none + none | 0.2017 | unseen | 11.50 | 1.780 | 17.663 | 18.066 | written |
| XOR2xp5_ASAP7_75t_R | B | A | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.2962 | table | 29.48 | 3.216 | 48.786 | 48.074 | written |
| XOR2xp5_ASAP7_75t_L | A | !B | cell_rise | 2 stages | stage 2 worse (0.347) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.3304 | unseen | 7.07 | 4.073 | 39.213 | 39.874 | written |
| XOR2xp5_ASAP7_75t_L | A | B | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1866 | unseen | 226.27 | 2.036 | 47.633 | 48.081 | written |
| XOR2xp5_ASAP7_75t_L | A | !B | cell_fall | 2 stages | stage 2 worse (0.782) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.9344 | unseen | 226.27 | 16.292 | 85.195 | 81.392 | written |
| XOR2xp5_ASAP7_75t_L | A | B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4682 | unseen | 28.28 | 16.292 | 89.384 | 87.339 | written |
| XOR2xp5_ASAP7_75t_L | A | !B | rise_transition | 2 stages | stage 1 worse (0.511) | transition-gain-limited + transition-gain-limited | none + none | 0.4328 | unseen | 226.27 | 2.036 | 39.003 | 38.137 | written |
| XOR2xp5_ASAP7_75t_L | A | B | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2717 | table | 29.48 | 3.216 | 56.002 | 55.251 | written |
| XOR2xp5_ASAP7_75t_L | A | !B | fall_transition | 2 stages | stage 1 worse (1.494) | transition-gain-limited + transition-gain-limited | none + none | 0.2818 | unseen | 226.27 | 16.292 | 103.099 | 101.666 | written |
| XOR2xp5_ASAP7_75t_L | A | B | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3240 | unseen | 60.95 | 1.605 | 30.213 | 30.861 | written |
| XOR2xp5_ASAP7_75t_L | B | !A | cell_rise | 2 stages | stage 1 worse (0.288) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.2587 | unseen | 113.14 | 8.146 | 77.248 | 76.261 | written |
| XOR2xp5_ASAP7_75t_L | B | A | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3617 | unseen | 226.27 | 2.036 | 44.809 | 45.634 | written |
| XOR2xp5_ASAP7_75t_L | B | !A | cell_fall | 2 stages | stage 2 worse (0.760) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.9110 | unseen | 226.27 | 16.292 | 90.538 | 86.594 | written |
| XOR2xp5_ASAP7_75t_L | B | A | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5781 | unseen | 30.94 | 10.887 | 65.889 | 64.038 | written |
| XOR2xp5_ASAP7_75t_L | B | !A | rise_transition | 2 stages | stage 2 worse (0.633) | transition-gain-limited + transition-gain-limited | none + none | 0.6435 | unseen | 226.27 | 2.036 | 39.810 | 38.523 | written |
| XOR2xp5_ASAP7_75t_L | B | A | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3259 | table | 29.48 | 3.216 | 54.556 | 53.681 | written |
| XOR2xp5_ASAP7_75t_L | B | !A | fall_transition | 2 stages | stage 1 worse (1.752) | transition-gain-limited + transition-gain-limited | none + none | 0.3309 | unseen | 226.27 | 16.292 | 103.112 | 101.434 | written |
| XOR2xp5_ASAP7_75t_L | B | A | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4047 | unseen | 226.27 | 2.036 | 70.420 | 69.024 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | cell_rise | 2 stages | stage 1 worse (0.399) | delay-saturating + delay-logarithmic | sweep + sweep | 0.3842 | unseen | 113.14 | 8.146 | 65.844 | 64.603 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3737 | unseen | 226.27 | 2.036 | 40.251 | 41.018 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | cell_fall | 2 stages | stage 2 worse (0.335) | delay-logarithmic + delay-saturating | sweep + sweep | 0.4626 | unseen | 226.27 | 16.292 | 72.424 | 70.787 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.3889 | unseen | 28.28 | 16.292 | 75.447 | 74.008 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | rise_transition | 2 stages | stage 1 worse (0.768) | transition-gain-limited + transition-gain-limited | none + none | 0.5224 | unseen | 226.27 | 2.036 | 35.282 | 34.237 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4394 | table | 29.48 | 3.216 | 50.505 | 49.419 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | fall_transition | 2 stages | stage 1 worse (1.529) | transition-gain-limited + transition-gain-limited | none + none | 0.2065 | unseen | 11.50 | 1.780 | 13.513 | 13.926 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3472 | unseen | 60.95 | 1.605 | 31.030 | 31.724 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | cell_rise | 2 stages | stage 1 worse (0.424) | delay-saturating + delay-logarithmic | sweep + sweep | 0.5596 | unseen | 93.54 | 7.395 | 57.902 | 56.326 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4770 | unseen | 226.27 | 2.036 | 35.158 | 36.113 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | cell_fall | 2 stages | stage 1 worse (0.478) | delay-logarithmic + delay-saturating | sweep + sweep | 0.6007 | unseen | 226.27 | 16.292 | 80.645 | 78.294 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4731 | unseen | 113.14 | 8.146 | 57.717 | 59.115 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | rise_transition | 2 stages | stage 2 worse (0.904) | transition-gain-limited + transition-gain-limited | none + none | 0.9172 | unseen | 226.27 | 2.036 | 35.939 | 34.105 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3996 | table | 29.48 | 3.216 | 48.726 | 47.771 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | fall_transition | 2 stages | stage 1 worse (1.735) | transition-gain-limited + transition-gain-limited | none + none | 0.2772 | unseen | 113.14 | 8.146 | 49.423 | 48.747 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5406 | unseen | 226.27 | 2.036 | 80.969 | 78.838 | written |
| BUFx8_ASAP7_75t_R | A | default | cell_rise | 2 stages | stage 2 worse (0.761) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.5350 | unseen | 7.07 | 65.167 | 55.980 | 57.518 | written |
| BUFx8_ASAP7_75t_R | A | default | cell_fall | 2 stages | stage 2 worse (0.803) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.5878 | unseen | 113.14 | 16.292 | 61.854 | 63.727 | written |
| BUFx8_ASAP7_75t_R | A | default | rise_transition | 2 stages | stage 1 worse (1.627) | transition-power-law + transition-power-law | none + none | 0.3073 | unseen | 113.14 | 16.292 | 27.401 | 28.015 | written |
| BUFx8_ASAP7_75t_R | A | default | fall_transition | 2 stages | stage 1 worse (3.528) | transition-power-law + transition-power-law | none + none | 0.7028 | unseen | 113.14 | 16.292 | 23.837 | 25.242 | written |
| BUFx8_ASAP7_75t_L | A | default | cell_rise | 2 stages | stage 2 worse (0.744) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.5522 | table | 7.06 | 196.967 | 102.253 | 105.156 | left out |
| BUFx8_ASAP7_75t_L | A | default | cell_fall | 2 stages | stage 2 worse (0.849) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.7318 | unseen | 226.27 | 260.668 | 162.496 | 156.760 | left out |
| BUFx8_ASAP7_75t_L | A | default | rise_transition | 2 stages | stage 1 worse (1.719) | transition-gain-limited + transition-gain-limited | none + none | 0.3147 | unseen | 113.14 | 16.292 | 24.541 | 25.171 | left out |
| BUFx8_ASAP7_75t_L | A | default | fall_transition | 2 stages | stage 1 worse (3.153) | transition-gain-limited + transition-gain-limited | none + none | 1.0766 | unseen | 113.14 | 16.292 | 21.086 | 23.239 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_rise | 2 stages | stage 2 worse (0.826) | delay-saturating + delay-logarithmic | sweep + sweep | 0.6446 | unseen | 113.14 | 130.334 | 82.495 | 79.919 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_fall | 2 stages | stage 2 worse (1.008) | delay-logarithmic + delay-saturating | sweep + sweep | 0.7238 | unseen | 7.07 | 65.167 | 38.352 | 39.800 | left out |
| BUFx8_ASAP7_75t_SL | A | default | rise_transition | 2 stages | stage 1 worse (1.968) | transition-gain-limited + transition-gain-limited | none + none | 0.3151 | unseen | 5.51 | 7.899 | 12.530 | 13.160 | left out |
| BUFx8_ASAP7_75t_SL | A | default | fall_transition | 2 stages | stage 1 worse (3.789) | transition-gain-limited + transition-gain-limited | none + none | 1.3580 | unseen | 226.27 | 32.583 | 34.542 | 37.258 | left out |

## Left-out cells against the other candidates

Each missed table of a left-out cell, with the written form and the candidate of smallest worst unseen share. The candidates are only reported: the choice stays the flavour's pooled choice, and no form is picked on unseen points.

| cell | pin | side state | table | written | share | best candidate | share |
|---|---|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_L | A |  | stage1:rise_transition | transition-gain-limited, V_M none | 3.153 | transition-saturating, V_M none | 2.736 |
| BUFx8_ASAP7_75t_L | A |  | stage1:fall_transition | transition-gain-limited, V_M none | 1.719 | transition-saturating, V_M none | 1.409 |
| BUFx8_ASAP7_75t_SL | A |  | stage1:rise_transition | transition-gain-limited, V_M none | 3.789 | transition-power-law, V_M none | 3.656 |
| BUFx8_ASAP7_75t_SL | A |  | stage1:fall_transition | transition-gain-limited, V_M none | 1.968 | transition-saturating, V_M none | 1.560 |
| BUFx8_ASAP7_75t_SL | A |  | stage2:cell_fall | delay-saturating, V_M sweep | 1.008 | delay-saturating, V_M none | 0.627 |
| BUFx8_ASAP7_75t_SL | A |  | stage2:fall_transition | transition-gain-limited, V_M none | 1.298 | transition-hypot, V_M none | 0.855 |

## Pooled choice of forms

The form and V_M source of each flavour, table kind and input edge are chosen on the selection points of every arc and side state of the flavour's cells in the full set (24 on INVx1, 8 on each other state table). A candidate ranks first by the number of pooled tables whose worst selection share is at most 1, then by the worst share among those tables. A table that misses under every candidate takes no part and is listed below. The unseen points are not read by the choice.

| flavour | table | input edge | form | V_M | tables pooled | within the bound | worst share among them | |
|---|---|---|---|---|---|---|---|---|
| R | delay | rise | delay-saturating | none | 39 | 39 | 0.9305 |  |
| R | delay | rise | delay-saturating | law | 39 | 39 | 0.9177 |  |
| R | delay | rise | delay-saturating | sweep | 39 | 38 | 0.9414 |  |
| R | delay | rise | delay-power-law | none | 39 | 29 | 0.9779 |  |
| R | delay | rise | delay-power-law | law | 39 | 30 | 0.9713 |  |
| R | delay | rise | delay-power-law | sweep | 39 | 33 | 0.9787 |  |
| R | delay | rise | delay-root-saturating | none | 39 | 30 | 0.9832 |  |
| R | delay | rise | delay-root-saturating | law | 39 | 32 | 0.9976 |  |
| R | delay | rise | delay-root-saturating | sweep | 39 | 36 | 0.9875 |  |
| R | delay | rise | delay-logarithmic | none | 39 | 39 | 0.9028 |  |
| R | delay | rise | delay-logarithmic | law | 39 | 39 | 0.7670 |  |
| R | delay | rise | delay-logarithmic | sweep | 39 | 39 | 0.7191 | chosen |
| R | delay | fall | delay-saturating | none | 39 | 39 | 0.8618 |  |
| R | delay | fall | delay-saturating | law | 39 | 39 | 0.8630 |  |
| R | delay | fall | delay-saturating | sweep | 39 | 39 | 0.8511 |  |
| R | delay | fall | delay-power-law | none | 39 | 24 | 0.9713 |  |
| R | delay | fall | delay-power-law | law | 39 | 27 | 0.9685 |  |
| R | delay | fall | delay-power-law | sweep | 39 | 28 | 0.9867 |  |
| R | delay | fall | delay-root-saturating | none | 39 | 36 | 0.9538 |  |
| R | delay | fall | delay-root-saturating | law | 39 | 38 | 0.9471 |  |
| R | delay | fall | delay-root-saturating | sweep | 39 | 36 | 0.9542 |  |
| R | delay | fall | delay-logarithmic | none | 39 | 39 | 0.7331 |  |
| R | delay | fall | delay-logarithmic | law | 39 | 39 | 0.7117 |  |
| R | delay | fall | delay-logarithmic | sweep | 39 | 39 | 0.6921 | chosen |
| R | transition | rise | transition-power-law | none | 38 | 38 | 0.8140 | chosen |
| R | transition | rise | transition-saturating | none | 38 | 6 | 0.9673 |  |
| R | transition | rise | transition-hypot | none | 38 | 4 | 0.9479 |  |
| R | transition | rise | transition-gain-limited | none | 38 | 38 | 0.9442 |  |
| R | transition | fall | transition-power-law | none | 38 | 38 | 0.7154 | chosen |
| R | transition | fall | transition-saturating | none | 38 | 3 | 0.8243 |  |
| R | transition | fall | transition-hypot | none | 38 | 3 | 0.8184 |  |
| R | transition | fall | transition-gain-limited | none | 38 | 38 | 0.9249 |  |
| L | delay | rise | delay-saturating | none | 34 | 26 | 0.7815 |  |
| L | delay | rise | delay-saturating | law | 34 | 32 | 0.9570 |  |
| L | delay | rise | delay-saturating | sweep | 34 | 31 | 0.9284 |  |
| L | delay | rise | delay-power-law | none | 34 | 19 | 0.9469 |  |
| L | delay | rise | delay-power-law | law | 34 | 24 | 0.9282 |  |
| L | delay | rise | delay-power-law | sweep | 34 | 31 | 0.8364 |  |
| L | delay | rise | delay-root-saturating | none | 34 | 8 | 0.8432 |  |
| L | delay | rise | delay-root-saturating | law | 34 | 15 | 0.9884 |  |
| L | delay | rise | delay-root-saturating | sweep | 34 | 18 | 0.9954 |  |
| L | delay | rise | delay-logarithmic | none | 34 | 17 | 0.9846 |  |
| L | delay | rise | delay-logarithmic | law | 34 | 28 | 0.9611 |  |
| L | delay | rise | delay-logarithmic | sweep | 34 | 34 | 0.8287 | chosen |
| L | delay | fall | delay-saturating | none | 34 | 29 | 0.9914 |  |
| L | delay | fall | delay-saturating | law | 34 | 32 | 0.9643 |  |
| L | delay | fall | delay-saturating | sweep | 34 | 32 | 0.8871 |  |
| L | delay | fall | delay-power-law | none | 34 | 19 | 0.9937 |  |
| L | delay | fall | delay-power-law | law | 34 | 29 | 0.9680 |  |
| L | delay | fall | delay-power-law | sweep | 34 | 30 | 0.9606 |  |
| L | delay | fall | delay-root-saturating | none | 34 | 33 | 0.9534 |  |
| L | delay | fall | delay-root-saturating | law | 34 | 32 | 0.9827 |  |
| L | delay | fall | delay-root-saturating | sweep | 34 | 33 | 0.9243 |  |
| L | delay | fall | delay-logarithmic | none | 34 | 34 | 0.9834 |  |
| L | delay | fall | delay-logarithmic | law | 34 | 34 | 0.8488 |  |
| L | delay | fall | delay-logarithmic | sweep | 34 | 34 | 0.7633 | chosen |
| L | transition | rise | transition-power-law | none | 33 | 32 | 0.9220 |  |
| L | transition | rise | transition-saturating | none | 33 | 5 | 0.9710 |  |
| L | transition | rise | transition-hypot | none | 33 | 3 | 0.9116 |  |
| L | transition | rise | transition-gain-limited | none | 33 | 33 | 0.6882 | chosen |
| L | transition | fall | transition-power-law | none | 32 | 31 | 0.8173 |  |
| L | transition | fall | transition-saturating | none | 32 | 4 | 0.7290 |  |
| L | transition | fall | transition-hypot | none | 32 | 4 | 0.9986 |  |
| L | transition | fall | transition-gain-limited | none | 32 | 32 | 0.9235 | chosen |
| SL | delay | rise | delay-saturating | none | 34 | 15 | 0.9939 |  |
| SL | delay | rise | delay-saturating | sweep | 34 | 32 | 0.8772 | chosen |
| SL | delay | rise | delay-power-law | none | 34 | 12 | 0.9573 |  |
| SL | delay | rise | delay-power-law | sweep | 34 | 29 | 0.9964 |  |
| SL | delay | rise | delay-root-saturating | none | 34 | 5 | 0.8114 |  |
| SL | delay | rise | delay-root-saturating | sweep | 34 | 8 | 0.9917 |  |
| SL | delay | rise | delay-logarithmic | none | 34 | 12 | 0.9036 |  |
| SL | delay | rise | delay-logarithmic | sweep | 34 | 32 | 0.9842 |  |
| SL | delay | fall | delay-saturating | none | 34 | 26 | 0.9720 |  |
| SL | delay | fall | delay-saturating | sweep | 34 | 33 | 0.8776 |  |
| SL | delay | fall | delay-power-law | none | 34 | 19 | 0.9920 |  |
| SL | delay | fall | delay-power-law | sweep | 34 | 32 | 0.9145 |  |
| SL | delay | fall | delay-root-saturating | none | 34 | 32 | 0.9427 |  |
| SL | delay | fall | delay-root-saturating | sweep | 34 | 32 | 0.9620 |  |
| SL | delay | fall | delay-logarithmic | none | 34 | 31 | 0.9333 |  |
| SL | delay | fall | delay-logarithmic | sweep | 34 | 34 | 0.8056 | chosen |
| SL | transition | rise | transition-power-law | none | 33 | 31 | 0.9980 |  |
| SL | transition | rise | transition-saturating | none | 33 | 3 | 0.9216 |  |
| SL | transition | rise | transition-hypot | none | 33 | 4 | 0.9888 |  |
| SL | transition | rise | transition-gain-limited | none | 33 | 33 | 0.8328 | chosen |
| SL | transition | fall | transition-power-law | none | 31 | 30 | 0.9730 |  |
| SL | transition | fall | transition-saturating | none | 31 | 3 | 0.7620 |  |
| SL | transition | fall | transition-hypot | none | 31 | 3 | 0.6995 |  |
| SL | transition | fall | transition-gain-limited | none | 31 | 31 | 0.7948 | chosen |

Tables that miss under every candidate:

| flavour | cell | pin | side state | table | input edge | best candidate | best selection share |
|---|---|---|---|---|---|---|---|
| R | BUFx8_ASAP7_75t_R | A |  | stage1:fall_transition | rise | transition-saturating, V_M none | 1.3597 |
| R | BUFx8_ASAP7_75t_R | A |  | stage1:rise_transition | fall | transition-saturating, V_M none | 1.7736 |
| L | BUFx8_ASAP7_75t_L | A |  | stage1:fall_transition | rise | transition-power-law, V_M none | 1.1268 |
| L | XOR2xp5_ASAP7_75t_L | B | !A | stage1:rise_transition | fall | transition-gain-limited, V_M none | 1.1006 |
| L | BUFx8_ASAP7_75t_L | A |  | stage1:rise_transition | fall | transition-power-law, V_M none | 3.5271 |
| SL | BUFx8_ASAP7_75t_SL | A |  | stage1:fall_transition | rise | transition-gain-limited, V_M none | 1.4111 |
| SL | XOR2xp5_ASAP7_75t_SL | A | !B | stage1:rise_transition | fall | transition-power-law, V_M none | 1.2168 |
| SL | XOR2xp5_ASAP7_75t_SL | B | !A | stage1:rise_transition | fall | transition-saturating, V_M none | 1.1577 |
| SL | BUFx8_ASAP7_75t_SL | A |  | stage1:rise_transition | fall | transition-power-law, V_M none | 3.0557 |

## Error histograms

Each histogram holds the signed error (model − ngspice) / ngspice of the fitted model at every unseen point of the selected cells, for one flavour and one arc class. A pin whose side states differ in sense (XOR2xp5) is non-unate and one whose arc passes two stages (BUFx8) is multi-stage. Otherwise the class follows the stack on the switching side, so a falling table takes the n stack and a rising table the p stack. Bins are 1 % wide from −10 % to +10 %, and each bin holds its lower edge. Points below −10 % and from +10 % up are counted in the outer bars. A miss is a point whose share of the bound exceeds 1.

| flavour | class | model library | points | misses | median \|error\| (%) | worst \|error\| (%) | histogram |
|---|---|---|---|---|---|---|---|
| R | single stage | written | 912 | 0 | 1.138 | 5.145 | [R_single_stage.svg](histograms/R_single_stage.svg) |
| R | stack of two | left out for 1 of 4 cells | 1920 | 0 | 0.863 | 4.749 | [R_stack_of_two.svg](histograms/R_stack_of_two.svg) |
| R | stack of three | written | 144 | 0 | 0.884 | 3.457 | [R_stack_of_three.svg](histograms/R_stack_of_three.svg) |
| R | multi-stage | written | 96 | 0 | 1.126 | 5.568 | [R_multi_stage.svg](histograms/R_multi_stage.svg) |
| R | non-unate | written | 384 | 0 | 0.609 | 3.665 | [R_non_unate.svg](histograms/R_non_unate.svg) |
| L | single stage | written | 432 | 0 | 0.954 | 3.183 | [L_single_stage.svg](histograms/L_single_stage.svg) |
| L | stack of two | written | 1920 | 0 | 0.825 | 5.325 | [L_stack_of_two.svg](histograms/L_stack_of_two.svg) |
| L | stack of three | written | 144 | 0 | 1.187 | 3.323 | [L_stack_of_three.svg](histograms/L_stack_of_three.svg) |
| L | multi-stage | left out | 96 | 1 | 1.470 | 12.420 | [L_multi_stage.svg](histograms/L_multi_stage.svg) |
| L | non-unate | written | 384 | 0 | 0.849 | 4.672 | [L_non_unate.svg](histograms/L_non_unate.svg) |
| SL | single stage | written | 432 | 0 | 0.912 | 6.193 | [SL_single_stage.svg](histograms/SL_single_stage.svg) |
| SL | stack of two | written | 1920 | 0 | 1.009 | 10.363 | [SL_stack_of_two.svg](histograms/SL_stack_of_two.svg) |
| SL | stack of three | written | 144 | 0 | 1.323 | 4.255 | [SL_stack_of_three.svg](histograms/SL_stack_of_three.svg) |
| SL | multi-stage | left out | 96 | 3 | 2.011 | 15.011 | [SL_multi_stage.svg](histograms/SL_multi_stage.svg) |
| SL | non-unate | written | 384 | 0 | 1.143 | 5.379 | [SL_non_unate.svg](histograms/SL_non_unate.svg) |
