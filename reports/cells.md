# Cell models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C, on the kit's `.sp` netlists with their extracted parasitics. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 4f6d311.

Each table is the model `R (C + Cp)` scaled by ln 2 or T, plus the slope term and form that its flavour chose on the pooled selection points for the input edge of its first stage. R is the saturated Req of the fitted law over the fins of the switching devices, times the measured stack factor of the stack height, and T is the transition factor of the inverter nearest in fins, times the transition stack factor over the stack factor. Every side state that lets the pin switch the output is simulated and has its own model. A pin with several states has a timing group per state with its `when`, and a default group whose tables each hold the largest value over the states at every grid point. The default group's delay is judged against the slowest state and its transition against the largest transition over the states. A share is the worst error at the judged points of a table as a share of the bound (5 % or 2 ps). The judged points are the unseen and review points, taken both by the model's formula and by the written table, and the set column tells which gave the worst. Above 1 misses, and the cell is left out of the model library.

## Median error against the kit's tables

| library | median error |
|---|---|
| model | 4.13 %, from the sign-off run on the libraries of this build |
| direct | 3.89 %, from the sign-off run on the libraries of this build |

## Worst judged error

| cell | pin | group | table | stack | stack factor | form | V_M | worst share | set | at s (ps) | at C (fF) | model or table (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6752 | unseen | 76.95 | 0.791 | 21.179 | 19.829 | written |
| INVx1_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6312 | unseen | 76.95 | 0.791 | 18.919 | 17.657 | written |
| INVx1_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.6143 | unseen | 31.33 | 10.060 | 97.602 | 94.694 | written |
| INVx1_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 0.5604 | unseen | 56.94 | 26.352 | 193.737 | 188.456 | written |
| INVx1_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5742 | unseen | 76.95 | 0.791 | 15.899 | 14.751 | written |
| INVx1_ASAP7_75t_L | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.4859 | unseen | 76.95 | 0.791 | 12.595 | 11.623 | written |
| INVx1_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.9234 | unseen | 320.00 | 2.036 | 60.987 | 58.295 | written |
| INVx1_ASAP7_75t_L | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.8210 | unseen | 320.00 | 2.036 | 55.703 | 53.506 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4885 | unseen | 137.64 | 4.988 | 38.762 | 37.785 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.3279 | unseen | 167.49 | 6.541 | 38.828 | 38.172 | written |
| INVx1_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.5691 | unseen | 50.44 | 22.423 | 161.091 | 156.634 | written |
| INVx1_ASAP7_75t_SL | A | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 0.5995 | unseen | 56.94 | 26.352 | 153.483 | 149.017 | written |
| INVx2_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6890 | unseen | 76.95 | 1.583 | 20.247 | 18.870 | written |
| INVx2_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6390 | unseen | 76.95 | 1.583 | 18.091 | 16.813 | written |
| INVx2_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.6065 | unseen | 31.33 | 20.120 | 97.231 | 94.370 | written |
| INVx2_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 0.5505 | unseen | 56.94 | 52.705 | 194.795 | 189.577 | written |
| INVx3_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.7010 | unseen | 76.95 | 1.583 | 17.795 | 16.393 | written |
| INVx3_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6306 | unseen | 76.95 | 1.583 | 15.886 | 14.625 | written |
| INVx3_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.7942 | unseen | 56.94 | 52.705 | 172.195 | 165.618 | written |
| INVx3_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 0.7679 | unseen | 54.12 | 89.713 | 223.728 | 215.456 | written |
| INVx4_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.7091 | unseen | 76.95 | 3.166 | 20.381 | 18.963 | written |
| INVx4_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6530 | unseen | 76.95 | 3.166 | 18.212 | 16.906 | written |
| INVx4_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.5973 | unseen | 31.33 | 40.240 | 98.917 | 96.049 | written |
| INVx4_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 0.5357 | unseen | 56.94 | 105.410 | 198.940 | 193.750 | written |
| INVx6_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6922 | unseen | 76.95 | 6.332 | 23.005 | 21.621 | left out |
| INVx6_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6479 | unseen | 76.95 | 6.332 | 20.567 | 19.272 | left out |
| INVx6_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 1.0699 | unseen | 123.35 | 227.772 | 385.916 | 366.319 | left out |
| INVx6_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 1.0693 | unseen | 56.94 | 210.820 | 275.379 | 261.403 | left out |
| INVx8_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.7630 | unseen | 76.95 | 6.332 | 20.784 | 19.258 | written |
| INVx8_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6962 | unseen | 76.95 | 6.332 | 18.612 | 17.219 | written |
| INVx8_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.5756 | unseen | 31.33 | 80.479 | 103.130 | 100.245 | written |
| INVx8_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 0.5000 | unseen | 56.94 | 210.820 | 209.644 | 204.530 | written |
| NAND2xp33_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5624 | unseen | 100.26 | 0.593 | 38.214 | 37.089 | written |
| NAND2xp33_ASAP7_75t_R | A | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5417 | unseen | 9.15 | 20.947 | 200.401 | 195.116 | written |
| NAND2xp33_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.7035 | unseen | 196.54 | 19.108 | 553.943 | 535.119 | written |
| NAND2xp33_ASAP7_75t_R | A | default | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5209 | unseen | 196.54 | 19.108 | 382.826 | 373.108 | written |
| NAND2xp33_ASAP7_75t_R | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6627 | unseen | 76.95 | 0.396 | 28.004 | 26.679 | written |
| NAND2xp33_ASAP7_75t_R | B | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5910 | unseen | 76.95 | 0.396 | 21.411 | 20.229 | written |
| NAND2xp33_ASAP7_75t_R | B | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.7734 | unseen | 196.54 | 19.108 | 553.474 | 532.868 | written |
| NAND2xp33_ASAP7_75t_R | B | default | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5562 | unseen | 56.94 | 13.176 | 259.967 | 252.933 | written |
| NAND2xp33_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4627 | unseen | 135.15 | 0.644 | 35.166 | 34.240 | written |
| NAND2xp33_ASAP7_75t_L | A | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4088 | unseen | 9.15 | 20.947 | 158.960 | 155.776 | written |
| NAND2xp33_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.6346 | unseen | 123.35 | 14.236 | 349.505 | 338.756 | written |
| NAND2xp33_ASAP7_75t_L | A | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.6106 | unseen | 196.54 | 19.108 | 325.917 | 316.262 | written |
| NAND2xp33_ASAP7_75t_L | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6254 | unseen | 76.95 | 0.396 | 21.879 | 20.628 | written |
| NAND2xp33_ASAP7_75t_L | B | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4832 | unseen | 76.95 | 0.396 | 14.244 | 13.278 | written |
| NAND2xp33_ASAP7_75t_L | B | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.6428 | unseen | 123.35 | 14.236 | 347.342 | 336.527 | written |
| NAND2xp33_ASAP7_75t_L | B | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5230 | unseen | 56.94 | 13.176 | 219.775 | 214.175 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4364 | unseen | 157.76 | 1.169 | 41.125 | 40.247 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3717 | unseen | 54.12 | 22.428 | 150.545 | 147.798 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.6717 | unseen | 123.35 | 14.236 | 313.562 | 303.374 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.8210 | table | 196.54 | 19.108 | 297.545 | 285.812 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5335 | unseen | 76.95 | 0.396 | 18.769 | 17.702 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3446 | unseen | 22.76 | 22.099 | 147.558 | 145.059 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.6648 | unseen | 123.35 | 14.236 | 311.111 | 301.102 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5980 | unseen | 56.94 | 13.176 | 198.928 | 193.153 | written |
| NOR2xp33_ASAP7_75t_R | A | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3814 | unseen | 135.15 | 0.644 | 32.420 | 31.657 | written |
| NOR2xp33_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.5495 | unseen | 135.15 | 0.644 | 40.004 | 38.904 | written |
| NOR2xp33_ASAP7_75t_R | A | default | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.5545 | unseen | 196.54 | 19.108 | 521.078 | 507.021 | written |
| NOR2xp33_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 0.6454 | unseen | 123.35 | 14.236 | 322.610 | 312.525 | written |
| NOR2xp33_ASAP7_75t_R | B | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6056 | unseen | 76.95 | 0.396 | 24.608 | 23.397 | written |
| NOR2xp33_ASAP7_75t_R | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.5767 | unseen | 76.95 | 0.396 | 25.003 | 23.849 | written |
| NOR2xp33_ASAP7_75t_R | B | default | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.6759 | unseen | 123.35 | 14.236 | 393.570 | 380.704 | written |
| NOR2xp33_ASAP7_75t_R | B | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 0.6550 | unseen | 123.35 | 14.236 | 320.770 | 310.598 | written |
| NOR2xp33_ASAP7_75t_L | A | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4771 | unseen | 76.95 | 0.396 | 15.882 | 14.927 | written |
| NOR2xp33_ASAP7_75t_L | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.4157 | unseen | 9.15 | 20.947 | 189.212 | 185.359 | written |
| NOR2xp33_ASAP7_75t_L | A | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5725 | unseen | 196.54 | 19.108 | 436.487 | 424.340 | written |
| NOR2xp33_ASAP7_75t_L | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.5470 | unseen | 56.94 | 13.176 | 248.527 | 241.911 | written |
| NOR2xp33_ASAP7_75t_L | B | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.6431 | unseen | 76.95 | 0.396 | 18.494 | 17.208 | written |
| NOR2xp33_ASAP7_75t_L | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.6015 | unseen | 76.95 | 0.396 | 18.364 | 17.161 | written |
| NOR2xp33_ASAP7_75t_L | B | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5686 | unseen | 31.33 | 5.030 | 117.221 | 113.981 | written |
| NOR2xp33_ASAP7_75t_L | B | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.5439 | unseen | 50.44 | 11.212 | 210.596 | 205.021 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3281 | unseen | 76.95 | 0.396 | 11.716 | 11.060 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.3422 | unseen | 9.15 | 20.947 | 167.216 | 164.403 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.7171 | table | 196.54 | 19.108 | 386.917 | 373.524 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 0.6661 | unseen | 123.35 | 14.236 | 256.354 | 248.091 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5275 | unseen | 76.95 | 0.396 | 14.892 | 13.837 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.4573 | unseen | 76.95 | 0.396 | 14.608 | 13.694 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.6248 | unseen | 123.35 | 14.236 | 291.207 | 282.385 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | fall_transition | 1 n | 1.000 | transition-crossover | none | 0.6538 | unseen | 123.35 | 14.236 | 254.159 | 246.113 | written |
| NAND3xp33_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.7484 | unseen | 76.95 | 0.396 | 22.497 | 21.000 | written |
| NAND3xp33_ASAP7_75t_R | A | default | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.5708 | unseen | 76.95 | 0.396 | 22.855 | 21.713 | written |
| NAND3xp33_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.6650 | unseen | 56.94 | 13.176 | 190.834 | 184.693 | written |
| NAND3xp33_ASAP7_75t_R | A | default | fall_transition | 3 n | 2.538 | transition-crossover | none | 0.5164 | unseen | 56.94 | 13.176 | 255.682 | 249.246 | written |
| NAND3xp33_ASAP7_75t_R | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6507 | unseen | 100.26 | 0.593 | 30.177 | 28.876 | written |
| NAND3xp33_ASAP7_75t_R | B | default | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.5125 | unseen | 9.15 | 20.947 | 194.914 | 190.044 | written |
| NAND3xp33_ASAP7_75t_R | B | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.6035 | unseen | 56.94 | 13.176 | 192.310 | 186.677 | written |
| NAND3xp33_ASAP7_75t_R | B | default | fall_transition | 3 n | 2.538 | transition-crossover | none | 0.5194 | unseen | 196.54 | 19.108 | 376.549 | 367.017 | written |
| NAND3xp33_ASAP7_75t_R | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5761 | unseen | 100.26 | 0.593 | 32.128 | 30.976 | written |
| NAND3xp33_ASAP7_75t_R | C | default | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.5235 | unseen | 9.15 | 20.947 | 195.192 | 190.213 | written |
| NAND3xp33_ASAP7_75t_R | C | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.6024 | unseen | 56.94 | 13.176 | 193.766 | 188.100 | written |
| NAND3xp33_ASAP7_75t_R | C | default | fall_transition | 3 n | 2.538 | transition-crossover | none | 0.4458 | unseen | 320.00 | 1.018 | 50.212 | 51.356 | written |
| NAND3xp33_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6935 | unseen | 76.95 | 0.396 | 17.034 | 15.647 | written |
| NAND3xp33_ASAP7_75t_L | A | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.5301 | unseen | 76.95 | 0.396 | 16.167 | 15.107 | written |
| NAND3xp33_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.6617 | unseen | 294.50 | 1.018 | 56.481 | 54.672 | written |
| NAND3xp33_ASAP7_75t_L | A | default | fall_transition | 3 n | 2.389 | transition-saturating | none | 0.4694 | unseen | 56.94 | 13.176 | 214.597 | 209.676 | written |
| NAND3xp33_ASAP7_75t_L | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5895 | unseen | 76.95 | 0.396 | 18.822 | 17.643 | written |
| NAND3xp33_ASAP7_75t_L | B | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.4415 | review_table | 320.00 | 2.458 | 46.311 | 47.356 | written |
| NAND3xp33_ASAP7_75t_L | B | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5773 | unseen | 199.22 | 0.499 | 38.912 | 37.757 | written |
| NAND3xp33_ASAP7_75t_L | B | default | fall_transition | 3 n | 2.389 | transition-saturating | none | 0.5838 | unseen | 196.54 | 19.108 | 318.449 | 309.418 | written |
| NAND3xp33_ASAP7_75t_L | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4699 | unseen | 76.95 | 0.396 | 20.298 | 19.359 | written |
| NAND3xp33_ASAP7_75t_L | C | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.4771 | review_table | 320.00 | 2.458 | 36.107 | 37.061 | written |
| NAND3xp33_ASAP7_75t_L | C | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5248 | unseen | 56.94 | 13.176 | 165.617 | 161.382 | written |
| NAND3xp33_ASAP7_75t_L | C | default | fall_transition | 3 n | 2.389 | transition-saturating | none | 0.9111 | unseen | 185.21 | 6.659 | 125.323 | 119.862 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5120 | unseen | 76.95 | 0.396 | 13.456 | 12.431 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.4084 | unseen | 76.95 | 0.396 | 12.716 | 11.899 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.6826 | unseen | 56.94 | 13.176 | 146.153 | 141.329 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | fall_transition | 3 n | 2.285 | transition-crossover | none | 0.5236 | unseen | 56.94 | 13.176 | 193.388 | 188.454 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4457 | unseen | 76.95 | 0.396 | 15.339 | 14.448 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.3803 | unseen | 320.00 | 2.036 | 29.309 | 30.070 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.6258 | unseen | 56.94 | 13.176 | 147.942 | 143.453 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | fall_transition | 3 n | 2.285 | transition-crossover | none | 0.7868 | table | 196.54 | 19.108 | 289.945 | 278.970 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3956 | unseen | 76.95 | 0.396 | 16.978 | 16.187 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.5136 | unseen | 196.54 | 19.108 | 126.945 | 123.767 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | rise_transition | 1 p | 1.000 | transition-crossover | none | 0.6455 | unseen | 56.94 | 13.176 | 149.727 | 145.046 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | fall_transition | 3 n | 2.285 | transition-crossover | none | 0.7434 | unseen | 205.20 | 1.114 | 47.774 | 49.619 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6063 | unseen | 76.95 | 0.396 | 22.367 | 21.155 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3903 | unseen | 135.15 | 0.644 | 33.745 | 32.965 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3839 | unseen | 135.15 | 0.644 | 31.442 | 30.674 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3903 | unseen | 135.15 | 0.644 | 33.745 | 32.965 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4827 | unseen | 9.15 | 20.947 | 137.605 | 134.362 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4396 | unseen | 9.15 | 20.947 | 136.998 | 134.052 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4832 | unseen | 9.15 | 20.947 | 136.842 | 133.614 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4827 | unseen | 9.15 | 20.947 | 137.605 | 134.362 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.3045 | unseen | 31.33 | 5.030 | 76.553 | 75.405 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.4759 | unseen | 123.35 | 14.236 | 268.548 | 262.306 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.4923 | unseen | 123.35 | 14.236 | 267.239 | 260.819 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.4759 | unseen | 123.35 | 14.236 | 268.548 | 262.306 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4389 | unseen | 123.35 | 14.236 | 198.115 | 193.860 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4549 | unseen | 123.35 | 14.236 | 199.424 | 194.989 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4436 | unseen | 123.35 | 14.236 | 197.518 | 193.232 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4549 | unseen | 123.35 | 14.236 | 199.424 | 194.989 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7811 | unseen | 76.95 | 0.396 | 21.087 | 19.525 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5176 | unseen | 76.95 | 0.396 | 23.337 | 22.301 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5466 | unseen | 76.95 | 0.396 | 21.225 | 20.131 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5176 | unseen | 76.95 | 0.396 | 23.337 | 22.301 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6126 | unseen | 135.15 | 0.644 | 33.014 | 31.789 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6647 | unseen | 135.15 | 0.644 | 32.078 | 30.748 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6004 | unseen | 135.15 | 0.644 | 31.412 | 30.212 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6126 | unseen | 135.15 | 0.644 | 33.014 | 31.789 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.3337 | unseen | 31.33 | 5.030 | 75.422 | 74.184 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.4942 | unseen | 123.35 | 14.236 | 267.165 | 260.723 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.5140 | unseen | 123.35 | 14.236 | 265.903 | 259.240 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.4942 | unseen | 123.35 | 14.236 | 267.165 | 260.723 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4941 | unseen | 56.94 | 13.176 | 180.848 | 176.488 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5156 | unseen | 56.94 | 13.176 | 182.197 | 177.618 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4894 | unseen | 56.94 | 13.176 | 180.163 | 175.860 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5156 | unseen | 56.94 | 13.176 | 182.197 | 177.618 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5432 | unseen | 100.26 | 0.593 | 27.204 | 26.117 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5388 | unseen | 76.95 | 0.396 | 27.163 | 26.086 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5467 | unseen | 76.95 | 0.396 | 24.816 | 23.722 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5388 | unseen | 76.95 | 0.396 | 27.163 | 26.086 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4577 | unseen | 9.15 | 20.947 | 136.005 | 132.962 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4139 | unseen | 76.95 | 0.396 | 17.777 | 16.949 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4586 | unseen | 320.00 | 1.018 | 39.308 | 40.231 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4139 | unseen | 76.95 | 0.396 | 17.777 | 16.949 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.5782 | unseen | 56.94 | 13.176 | 185.604 | 180.389 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.6151 | table | 294.50 | 4.073 | 124.990 | 128.956 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.5689 | table | 294.50 | 4.073 | 123.884 | 127.511 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.6151 | table | 294.50 | 4.073 | 124.990 | 128.956 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4659 | unseen | 123.35 | 14.236 | 195.921 | 191.461 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4730 | unseen | 123.35 | 14.236 | 197.756 | 193.187 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4615 | unseen | 123.35 | 14.236 | 195.849 | 191.432 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4730 | unseen | 123.35 | 14.236 | 197.756 | 193.187 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6973 | unseen | 76.95 | 0.396 | 20.615 | 19.221 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6854 | unseen | 76.95 | 0.396 | 25.521 | 24.151 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7051 | unseen | 76.95 | 0.396 | 22.994 | 21.584 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6854 | unseen | 76.95 | 0.396 | 25.521 | 24.151 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6805 | unseen | 76.95 | 0.396 | 20.081 | 18.720 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.7417 | unseen | 76.95 | 0.396 | 20.582 | 19.099 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6528 | unseen | 76.95 | 0.396 | 20.087 | 18.781 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.7417 | unseen | 76.95 | 0.396 | 20.582 | 19.099 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.6010 | unseen | 56.94 | 13.176 | 184.537 | 179.153 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.5646 | unseen | 56.94 | 13.176 | 243.568 | 236.881 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.5887 | unseen | 56.94 | 13.176 | 242.315 | 235.387 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.5646 | unseen | 56.94 | 13.176 | 243.568 | 236.881 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5061 | unseen | 56.94 | 13.176 | 178.429 | 174.025 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5280 | unseen | 56.94 | 13.176 | 180.396 | 175.756 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4989 | unseen | 56.94 | 13.176 | 178.338 | 173.998 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5280 | unseen | 56.94 | 13.176 | 180.396 | 175.756 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.6687 | unseen | 76.95 | 0.396 | 16.909 | 15.572 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4642 | unseen | 100.26 | 0.593 | 22.256 | 21.328 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4815 | unseen | 76.95 | 0.396 | 17.036 | 16.073 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4642 | unseen | 100.26 | 0.593 | 22.256 | 21.328 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3517 | unseen | 9.15 | 20.947 | 109.231 | 107.344 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3446 | unseen | 9.15 | 20.947 | 108.974 | 107.128 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3519 | unseen | 9.15 | 20.947 | 108.576 | 106.699 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3517 | unseen | 9.15 | 20.947 | 109.231 | 107.344 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.3031 | unseen | 320.00 | 1.018 | 56.785 | 55.937 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4703 | unseen | 123.35 | 14.236 | 225.810 | 220.622 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4855 | unseen | 123.35 | 14.236 | 224.459 | 219.139 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4703 | unseen | 123.35 | 14.236 | 225.810 | 220.622 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5050 | unseen | 123.35 | 14.236 | 169.427 | 165.255 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5620 | unseen | 196.54 | 19.108 | 230.520 | 224.219 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5332 | unseen | 196.54 | 19.108 | 228.505 | 222.571 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5620 | unseen | 196.54 | 19.108 | 230.520 | 224.219 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.8274 | unseen | 76.95 | 0.396 | 15.770 | 14.115 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.6165 | unseen | 76.95 | 0.396 | 17.487 | 16.254 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.6365 | unseen | 76.95 | 0.396 | 15.768 | 14.495 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.6165 | unseen | 76.95 | 0.396 | 17.487 | 16.254 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4784 | unseen | 76.95 | 0.396 | 17.003 | 16.046 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4743 | unseen | 76.95 | 0.396 | 16.608 | 15.659 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4633 | unseen | 76.95 | 0.396 | 15.745 | 14.818 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4784 | unseen | 76.95 | 0.396 | 17.003 | 16.046 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.3630 | unseen | 320.00 | 1.018 | 55.291 | 54.305 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4873 | unseen | 123.35 | 14.236 | 224.403 | 219.066 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5025 | unseen | 123.35 | 14.236 | 223.049 | 217.583 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4873 | unseen | 123.35 | 14.236 | 224.403 | 219.066 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4117 | unseen | 54.12 | 22.428 | 250.270 | 245.223 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4362 | unseen | 54.12 | 22.428 | 251.567 | 246.198 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4162 | unseen | 54.12 | 22.428 | 249.661 | 244.572 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4362 | unseen | 54.12 | 22.428 | 251.567 | 246.198 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5422 | unseen | 76.95 | 0.396 | 17.127 | 16.043 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5301 | unseen | 100.26 | 0.593 | 25.830 | 24.770 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5538 | unseen | 76.95 | 0.396 | 19.513 | 18.405 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5301 | unseen | 100.26 | 0.593 | 25.830 | 24.770 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3897 | unseen | 76.95 | 0.396 | 11.210 | 10.431 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4056 | unseen | 76.95 | 0.396 | 11.869 | 11.058 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3881 | unseen | 76.95 | 0.396 | 11.136 | 10.360 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4056 | unseen | 76.95 | 0.396 | 11.869 | 11.058 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.6312 | unseen | 294.50 | 1.018 | 55.281 | 53.589 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5301 | unseen | 199.64 | 0.489 | 41.313 | 40.246 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5528 | unseen | 199.22 | 0.499 | 39.784 | 38.678 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5301 | unseen | 199.64 | 0.489 | 41.313 | 40.246 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5260 | unseen | 123.35 | 14.236 | 167.232 | 162.946 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5478 | unseen | 123.35 | 14.236 | 169.067 | 164.559 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5328 | unseen | 123.35 | 14.236 | 167.264 | 162.924 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5478 | unseen | 123.35 | 14.236 | 169.067 | 164.559 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.6815 | unseen | 76.95 | 0.396 | 15.742 | 14.379 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.7031 | unseen | 76.95 | 0.396 | 19.971 | 18.565 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.7161 | unseen | 76.95 | 0.396 | 17.937 | 16.505 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.7031 | unseen | 76.95 | 0.396 | 19.971 | 18.565 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5766 | unseen | 76.95 | 0.396 | 13.988 | 12.835 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6240 | unseen | 76.95 | 0.396 | 14.879 | 13.631 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5885 | unseen | 76.95 | 0.396 | 13.911 | 12.733 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6240 | unseen | 76.95 | 0.396 | 14.879 | 13.631 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.6877 | unseen | 294.50 | 1.018 | 53.633 | 51.850 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5669 | unseen | 199.64 | 0.489 | 39.422 | 38.288 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5756 | unseen | 199.22 | 0.499 | 37.867 | 36.716 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5669 | unseen | 199.64 | 0.489 | 39.422 | 38.288 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4597 | unseen | 243.70 | 0.527 | 38.569 | 37.649 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4314 | unseen | 54.12 | 22.428 | 249.662 | 244.391 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4442 | unseen | 243.70 | 0.527 | 39.081 | 38.193 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4314 | unseen | 54.12 | 22.428 | 249.662 | 244.391 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5320 | table | 45.82 | 9.824 | 52.124 | 53.549 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3046 | unseen | 76.95 | 0.396 | 15.355 | 14.746 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3146 | unseen | 76.95 | 0.396 | 14.074 | 13.444 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3046 | unseen | 76.95 | 0.396 | 15.355 | 14.746 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2871 | unseen | 22.76 | 22.099 | 99.841 | 98.428 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2918 | unseen | 22.76 | 22.099 | 99.710 | 98.276 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2968 | unseen | 54.12 | 22.428 | 104.208 | 102.684 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2871 | unseen | 22.76 | 22.099 | 99.841 | 98.428 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.4640 | review | 160.09 | 0.640 | 38.529 | 39.456 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.6570 | table | 196.54 | 19.108 | 272.343 | 263.681 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.6878 | table | 196.54 | 19.108 | 271.189 | 262.173 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.6570 | table | 196.54 | 19.108 | 272.343 | 263.681 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.7400 | table | 196.54 | 19.108 | 211.247 | 203.710 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.7882 | review | 160.09 | 0.640 | 37.441 | 39.017 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.7389 | table | 196.54 | 19.108 | 210.723 | 203.215 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.7882 | review | 160.09 | 0.640 | 37.441 | 39.017 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.6076 | unseen | 76.95 | 0.396 | 12.394 | 11.178 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4249 | unseen | 76.95 | 0.396 | 13.871 | 13.021 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4369 | unseen | 76.95 | 0.396 | 12.427 | 11.553 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4249 | unseen | 76.95 | 0.396 | 13.871 | 13.021 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3585 | unseen | 76.95 | 0.396 | 13.491 | 12.774 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3264 | unseen | 76.95 | 0.396 | 13.091 | 12.438 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3156 | unseen | 76.95 | 0.396 | 12.115 | 11.484 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3585 | unseen | 76.95 | 0.396 | 13.491 | 12.774 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.4990 | review_table | 174.47 | 0.730 | 38.857 | 39.855 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.6755 | table | 123.35 | 14.236 | 200.261 | 193.718 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.7042 | table | 123.35 | 14.236 | 198.964 | 192.197 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.6755 | table | 123.35 | 14.236 | 200.261 | 193.718 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.4999 | unseen | 56.94 | 13.176 | 139.954 | 136.541 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5394 | unseen | 56.94 | 13.176 | 141.157 | 137.450 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5226 | unseen | 56.94 | 13.176 | 139.419 | 135.869 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5394 | unseen | 56.94 | 13.176 | 141.157 | 137.450 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5105 | table | 45.82 | 9.824 | 53.598 | 55.002 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4727 | unseen | 76.95 | 0.396 | 18.660 | 17.714 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4626 | unseen | 76.95 | 0.396 | 17.157 | 16.232 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4727 | unseen | 76.95 | 0.396 | 18.660 | 17.714 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2799 | unseen | 226.27 | 16.292 | 92.227 | 90.955 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2530 | unseen | 22.76 | 22.099 | 99.146 | 97.908 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3216 | unseen | 226.27 | 16.292 | 91.951 | 90.496 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2736 | unseen | 226.27 | 16.292 | 92.227 | 90.983 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.4461 | unseen | 56.94 | 13.176 | 138.521 | 135.498 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.5540 | unseen | 56.94 | 13.176 | 181.916 | 177.012 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.5723 | unseen | 56.94 | 13.176 | 180.494 | 175.473 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.5540 | unseen | 56.94 | 13.176 | 181.916 | 177.012 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.8026 | table | 196.54 | 19.108 | 209.261 | 201.188 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.8276 | review | 174.47 | 0.730 | 36.835 | 38.490 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.8369 | table | 196.54 | 19.108 | 209.649 | 201.229 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.8276 | review | 174.47 | 0.730 | 36.835 | 38.490 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5404 | table | 31.15 | 6.565 | 36.566 | 37.647 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5825 | unseen | 76.95 | 0.396 | 16.992 | 15.827 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5668 | unseen | 76.95 | 0.396 | 15.299 | 14.165 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5825 | unseen | 76.95 | 0.396 | 16.992 | 15.827 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3907 | unseen | 76.95 | 0.396 | 10.600 | 9.819 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4167 | unseen | 76.95 | 0.396 | 11.201 | 10.367 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3791 | unseen | 76.95 | 0.396 | 10.080 | 9.322 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4167 | unseen | 76.95 | 0.396 | 11.201 | 10.367 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.4389 | unseen | 56.94 | 13.176 | 137.169 | 134.224 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.5516 | unseen | 56.94 | 13.176 | 180.188 | 175.351 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.5674 | unseen | 56.94 | 13.176 | 178.744 | 173.813 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.5516 | unseen | 56.94 | 13.176 | 180.188 | 175.351 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5160 | unseen | 56.94 | 13.176 | 137.461 | 134.004 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5343 | unseen | 56.94 | 13.176 | 139.185 | 135.564 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5225 | unseen | 56.94 | 13.176 | 137.483 | 133.983 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5343 | unseen | 56.94 | 13.176 | 139.185 | 135.564 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.8408 | unseen | 76.95 | 0.396 | 23.573 | 21.891 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7372 | unseen | 76.95 | 0.396 | 25.991 | 24.516 | written |
| MAJIxp5_ASAP7_75t_R | A | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7372 | unseen | 76.95 | 0.396 | 25.991 | 24.516 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6708 | unseen | 76.95 | 0.396 | 22.629 | 21.288 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.8068 | unseen | 76.95 | 0.396 | 20.608 | 18.994 | written |
| MAJIxp5_ASAP7_75t_R | A | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6708 | unseen | 76.95 | 0.396 | 22.629 | 21.288 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.3901 | unseen | 31.33 | 5.030 | 101.239 | 99.302 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.4655 | table | 294.50 | 4.073 | 125.473 | 128.463 | written |
| MAJIxp5_ASAP7_75t_R | A | default | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.3901 | unseen | 31.33 | 5.030 | 101.239 | 99.302 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5899 | unseen | 199.22 | 0.499 | 36.994 | 35.814 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4222 | unseen | 199.22 | 0.499 | 39.274 | 38.430 | written |
| MAJIxp5_ASAP7_75t_R | A | default | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4222 | unseen | 199.22 | 0.499 | 39.274 | 38.430 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6093 | table | 29.48 | 3.216 | 40.937 | 42.223 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.8787 | unseen | 76.95 | 0.396 | 29.414 | 27.657 | written |
| MAJIxp5_ASAP7_75t_R | B | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.8787 | unseen | 76.95 | 0.396 | 29.414 | 27.657 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.7834 | unseen | 76.95 | 0.396 | 25.552 | 23.985 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.7706 | unseen | 320.00 | 2.036 | 55.088 | 57.296 | written |
| MAJIxp5_ASAP7_75t_R | B | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.7834 | unseen | 76.95 | 0.396 | 25.552 | 23.985 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.2865 | unseen | 123.35 | 14.236 | 268.348 | 264.558 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.6359 | table | 294.50 | 4.073 | 124.285 | 128.366 | written |
| MAJIxp5_ASAP7_75t_R | B | default | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.6359 | table | 294.50 | 4.073 | 124.285 | 128.366 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5615 | unseen | 199.64 | 0.489 | 37.249 | 36.126 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.6012 | unseen | 199.64 | 0.489 | 29.970 | 28.768 | written |
| MAJIxp5_ASAP7_75t_R | B | default | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5615 | unseen | 199.64 | 0.489 | 37.249 | 36.126 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3829 | table | 29.48 | 3.216 | 41.555 | 42.366 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4486 | unseen | 135.15 | 0.644 | 33.950 | 33.053 | written |
| MAJIxp5_ASAP7_75t_R | C | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4486 | unseen | 135.15 | 0.644 | 33.950 | 33.053 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4320 | unseen | 9.15 | 20.947 | 138.060 | 135.141 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.3280 | unseen | 320.00 | 1.018 | 45.237 | 45.992 | written |
| MAJIxp5_ASAP7_75t_R | C | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.3172 | unseen | 320.00 | 1.018 | 45.262 | 45.992 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.2677 | unseen | 123.35 | 14.236 | 267.394 | 263.862 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.4659 | unseen | 123.35 | 14.236 | 268.734 | 262.616 | written |
| MAJIxp5_ASAP7_75t_R | C | default | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.4240 | unseen | 70.17 | 8.391 | 161.976 | 158.614 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4323 | unseen | 123.35 | 14.236 | 198.048 | 193.858 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.5398 | unseen | 199.64 | 0.489 | 29.973 | 28.894 | written |
| MAJIxp5_ASAP7_75t_R | C | default | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.3531 | unseen | 70.17 | 8.391 | 119.314 | 117.244 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.8325 | unseen | 76.95 | 0.396 | 19.060 | 17.395 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.7529 | unseen | 76.95 | 0.396 | 20.382 | 18.876 | written |
| MAJIxp5_ASAP7_75t_L | A | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.7529 | unseen | 76.95 | 0.396 | 20.382 | 18.876 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6467 | unseen | 76.95 | 0.396 | 16.120 | 14.827 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.7116 | unseen | 76.95 | 0.396 | 15.209 | 13.786 | written |
| MAJIxp5_ASAP7_75t_L | A | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6467 | unseen | 76.95 | 0.396 | 16.120 | 14.827 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5271 | unseen | 199.22 | 0.499 | 42.342 | 41.255 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.6792 | unseen | 199.64 | 0.489 | 39.939 | 38.581 | written |
| MAJIxp5_ASAP7_75t_L | A | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5271 | unseen | 199.22 | 0.499 | 42.342 | 41.255 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5505 | unseen | 199.22 | 0.499 | 36.075 | 34.974 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.3657 | unseen | 199.22 | 0.499 | 37.976 | 37.245 | written |
| MAJIxp5_ASAP7_75t_L | A | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.3657 | unseen | 199.22 | 0.499 | 37.976 | 37.245 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.7890 | unseen | 76.95 | 0.396 | 17.216 | 15.639 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.7774 | unseen | 76.95 | 0.396 | 23.022 | 21.467 | written |
| MAJIxp5_ASAP7_75t_L | B | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.7774 | unseen | 76.95 | 0.396 | 23.022 | 21.467 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6514 | unseen | 76.95 | 0.396 | 18.352 | 17.049 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.8911 | unseen | 320.00 | 2.036 | 30.949 | 32.731 | written |
| MAJIxp5_ASAP7_75t_L | B | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6514 | unseen | 76.95 | 0.396 | 18.352 | 17.049 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2908 | unseen | 70.17 | 8.391 | 136.209 | 134.257 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5465 | unseen | 199.64 | 0.489 | 40.934 | 39.841 | written |
| MAJIxp5_ASAP7_75t_L | B | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5465 | unseen | 199.64 | 0.489 | 40.934 | 39.841 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4472 | unseen | 199.64 | 0.489 | 36.790 | 35.895 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.3529 | unseen | 76.95 | 0.396 | 18.004 | 17.298 | written |
| MAJIxp5_ASAP7_75t_L | B | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4472 | unseen | 199.64 | 0.489 | 36.790 | 35.895 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5441 | unseen | 76.95 | 0.396 | 18.440 | 17.352 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5481 | unseen | 76.95 | 0.396 | 18.733 | 17.637 | written |
| MAJIxp5_ASAP7_75t_L | C | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5481 | unseen | 76.95 | 0.396 | 18.733 | 17.637 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3180 | unseen | 76.95 | 0.396 | 13.774 | 13.138 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5406 | unseen | 320.00 | 2.036 | 34.133 | 35.214 | written |
| MAJIxp5_ASAP7_75t_L | C | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3054 | unseen | 226.27 | 16.292 | 118.862 | 117.074 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2526 | unseen | 123.35 | 14.236 | 224.902 | 222.097 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4744 | unseen | 123.35 | 14.236 | 226.223 | 220.982 | written |
| MAJIxp5_ASAP7_75t_L | C | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4417 | unseen | 70.17 | 8.391 | 136.605 | 133.653 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5311 | unseen | 196.54 | 19.108 | 229.067 | 223.142 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.3451 | unseen | 76.95 | 0.396 | 17.902 | 17.212 | written |
| MAJIxp5_ASAP7_75t_L | C | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4634 | unseen | 113.14 | 8.146 | 104.552 | 102.184 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.6349 | unseen | 76.95 | 0.396 | 16.737 | 15.467 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.6492 | unseen | 76.95 | 0.396 | 17.370 | 16.071 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.6492 | unseen | 76.95 | 0.396 | 17.370 | 16.071 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4540 | unseen | 76.95 | 0.396 | 12.066 | 11.158 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4706 | unseen | 76.95 | 0.396 | 11.590 | 10.649 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4540 | unseen | 76.95 | 0.396 | 12.066 | 11.158 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.3338 | unseen | 123.35 | 14.236 | 206.952 | 203.554 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.2968 | review_table | 320.00 | 2.458 | 89.061 | 90.403 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.3338 | unseen | 123.35 | 14.236 | 206.952 | 203.554 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.4572 | unseen | 320.00 | 2.036 | 75.322 | 77.085 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.3457 | table | 205.20 | 1.114 | 49.840 | 50.717 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.3457 | table | 205.20 | 1.114 | 49.840 | 50.717 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.7270 | unseen | 76.95 | 0.396 | 13.778 | 12.324 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.7241 | unseen | 76.95 | 0.396 | 20.000 | 18.551 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.7241 | unseen | 76.95 | 0.396 | 20.000 | 18.551 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.6698 | review_table | 320.00 | 2.458 | 38.367 | 39.707 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.5513 | unseen | 226.27 | 16.292 | 95.042 | 92.493 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.6698 | review_table | 320.00 | 2.458 | 38.367 | 39.707 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.4424 | table | 123.35 | 14.236 | 201.608 | 197.245 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.5320 | unseen | 56.94 | 13.176 | 181.754 | 177.044 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.5320 | unseen | 56.94 | 13.176 | 181.754 | 177.044 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5741 | unseen | 320.00 | 2.036 | 77.575 | 79.868 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.6575 | review | 320.00 | 2.458 | 73.194 | 75.682 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5741 | unseen | 320.00 | 2.036 | 77.575 | 79.868 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4844 | unseen | 76.95 | 0.396 | 15.235 | 14.266 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3746 | unseen | 76.95 | 0.396 | 15.369 | 14.620 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3746 | unseen | 76.95 | 0.396 | 15.369 | 14.620 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4280 | review_table | 320.00 | 3.476 | 31.105 | 31.960 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4785 | review_table | 320.00 | 3.476 | 31.045 | 32.002 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4487 | review_table | 320.00 | 3.476 | 31.105 | 32.002 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.5098 | review | 320.00 | 2.458 | 87.244 | 89.526 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.6777 | table | 196.54 | 19.108 | 273.152 | 264.199 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.6256 | table | 70.17 | 8.391 | 122.253 | 118.545 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.7109 | table | 196.54 | 19.108 | 211.128 | 203.881 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.6889 | review | 320.00 | 2.458 | 75.796 | 78.500 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.6821 | unseen | 157.76 | 1.169 | 40.162 | 41.580 | written |
| XOR2xp5_ASAP7_75t_R | A | !B | cell_rise | 2 stages | stage 1 worse (0.372) | delay-logarithmic + delay-logarithmic | law + sweep | 0.4853 | unseen | 135.15 | 0.644 | 43.766 | 42.730 | written |
| XOR2xp5_ASAP7_75t_R | A | B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4502 | unseen | 135.15 | 0.644 | 32.118 | 31.218 | written |
| XOR2xp5_ASAP7_75t_R | A | !B | cell_fall | 2 stages | stage 2 worse (0.689) | delay-logarithmic + delay-logarithmic | sweep + law | 0.6504 | unseen | 226.27 | 16.292 | 102.551 | 99.321 | written |
| XOR2xp5_ASAP7_75t_R | A | B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4729 | unseen | 9.15 | 20.947 | 137.005 | 133.841 | written |
| XOR2xp5_ASAP7_75t_R | A | !B | rise_transition | 2 stages | stage 1 worse (0.474) | transition-crossover + transition-crossover | none + none | 0.1634 | unseen | 320.00 | 4.073 | 79.605 | 78.960 | written |
| XOR2xp5_ASAP7_75t_R | A | B | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.4842 | unseen | 123.35 | 14.236 | 268.643 | 262.293 | written |
| XOR2xp5_ASAP7_75t_R | A | !B | fall_transition | 2 stages | stage 1 worse (1.517) | transition-crossover + transition-crossover | none + none | 0.4833 | table | 185.21 | 6.659 | 53.612 | 52.347 | written |
| XOR2xp5_ASAP7_75t_R | A | B | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4387 | unseen | 123.35 | 14.236 | 198.146 | 193.893 | written |
| XOR2xp5_ASAP7_75t_R | B | !A | cell_rise | 2 stages | stage 1 worse (0.285) | delay-logarithmic + delay-logarithmic | law + sweep | 0.4075 | unseen | 135.15 | 0.644 | 41.290 | 40.466 | written |
| XOR2xp5_ASAP7_75t_R | B | A | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6063 | unseen | 76.95 | 0.396 | 21.994 | 20.781 | written |
| XOR2xp5_ASAP7_75t_R | B | !A | cell_fall | 2 stages | stage 2 worse (0.719) | delay-logarithmic + delay-logarithmic | sweep + law | 0.7333 | unseen | 196.54 | 19.108 | 113.452 | 109.439 | written |
| XOR2xp5_ASAP7_75t_R | B | A | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5940 | unseen | 135.15 | 0.644 | 31.878 | 30.690 | written |
| XOR2xp5_ASAP7_75t_R | B | !A | rise_transition | 2 stages | stage 1 worse (0.384) | transition-crossover + transition-crossover | none + none | 0.3537 | table | 137.64 | 2.494 | 53.214 | 52.289 | written |
| XOR2xp5_ASAP7_75t_R | B | A | rise_transition | 2 p | 1.969 | transition-crossover | none | 0.5045 | unseen | 123.35 | 14.236 | 267.252 | 260.676 | written |
| XOR2xp5_ASAP7_75t_R | B | !A | fall_transition | 2 stages | stage 1 worse (1.861) | transition-crossover + transition-crossover | none + none | 0.6273 | unseen | 320.00 | 0.509 | 14.131 | 15.386 | written |
| XOR2xp5_ASAP7_75t_R | B | A | fall_transition | 2 n | 1.765 | transition-crossover | none | 0.4898 | unseen | 56.94 | 13.176 | 180.834 | 176.511 | written |
| XOR2xp5_ASAP7_75t_L | A | !B | cell_rise | 2 stages | stage 1 worse (0.253) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.3120 | table | 16.82 | 3.857 | 40.133 | 40.769 | left out |
| XOR2xp5_ASAP7_75t_L | A | B | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5300 | unseen | 76.95 | 0.396 | 17.530 | 16.470 | left out |
| XOR2xp5_ASAP7_75t_L | A | !B | cell_fall | 2 stages | stage 2 worse (0.662) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.8160 | unseen | 226.27 | 16.292 | 81.089 | 77.910 | left out |
| XOR2xp5_ASAP7_75t_L | A | B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3382 | unseen | 9.15 | 20.947 | 108.713 | 106.905 | left out |
| XOR2xp5_ASAP7_75t_L | A | !B | rise_transition | 2 stages | stage 2 worse (0.980) | transition-saturating + transition-saturating | none + none | 0.9931 | unseen | 320.00 | 2.036 | 40.238 | 38.252 | left out |
| XOR2xp5_ASAP7_75t_L | A | B | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4790 | unseen | 123.35 | 14.236 | 225.552 | 220.276 | left out |
| XOR2xp5_ASAP7_75t_L | A | !B | fall_transition | 2 stages | stage 1 worse (2.465) | transition-saturating + transition-saturating | none + none | 0.8125 | unseen | 185.21 | 6.659 | 47.007 | 45.172 | left out |
| XOR2xp5_ASAP7_75t_L | A | B | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5188 | unseen | 123.35 | 14.236 | 169.497 | 165.211 | left out |
| XOR2xp5_ASAP7_75t_L | B | !A | cell_rise | 2 stages | stage 1 worse (0.239) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.3017 | unseen | 137.64 | 2.494 | 41.006 | 40.397 | left out |
| XOR2xp5_ASAP7_75t_L | B | A | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.6629 | unseen | 76.95 | 0.396 | 16.396 | 15.070 | left out |
| XOR2xp5_ASAP7_75t_L | B | !A | cell_fall | 2 stages | stage 2 worse (0.660) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.8582 | unseen | 172.26 | 13.047 | 72.197 | 69.226 | left out |
| XOR2xp5_ASAP7_75t_L | B | A | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4614 | unseen | 76.95 | 0.396 | 16.122 | 15.199 | left out |
| XOR2xp5_ASAP7_75t_L | B | !A | rise_transition | 2 stages | stage 2 worse (0.909) | transition-saturating + transition-saturating | none + none | 0.9337 | unseen | 226.27 | 2.036 | 39.899 | 38.031 | left out |
| XOR2xp5_ASAP7_75t_L | B | A | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4976 | unseen | 123.35 | 14.236 | 224.123 | 218.682 | left out |
| XOR2xp5_ASAP7_75t_L | B | !A | fall_transition | 2 stages | stage 1 worse (2.951) | transition-saturating + transition-saturating | none + none | 1.0486 | unseen | 185.21 | 6.659 | 47.391 | 45.030 | left out |
| XOR2xp5_ASAP7_75t_L | B | A | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4008 | unseen | 54.12 | 22.428 | 250.176 | 245.261 | left out |
| XOR2xp5_ASAP7_75t_SL | A | !B | cell_rise | 2 stages | stage 2 worse (0.214) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.2639 | unseen | 320.00 | 1.018 | 32.684 | 33.212 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3401 | unseen | 76.95 | 0.396 | 14.459 | 13.779 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | cell_fall | 2 stages | stage 2 worse (0.540) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.6472 | unseen | 196.54 | 19.108 | 75.690 | 73.318 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2805 | unseen | 22.76 | 22.099 | 99.412 | 98.037 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | rise_transition | 2 stages | stage 1 worse (0.840) | transition-crossover + transition-crossover | none + none | 0.3915 | unseen | 199.64 | 0.489 | 15.274 | 16.056 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.6704 | table | 123.35 | 14.236 | 201.252 | 194.725 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | fall_transition | 2 stages | stage 1 worse (2.962) | transition-crossover + transition-crossover | none + none | 0.7551 | unseen | 113.14 | 8.146 | 50.462 | 48.626 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.7174 | table | 196.54 | 19.108 | 211.097 | 203.787 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | cell_rise | 2 stages | stage 2 worse (0.274) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.3073 | unseen | 226.27 | 16.292 | 106.707 | 105.092 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4451 | unseen | 76.95 | 0.396 | 12.971 | 12.081 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | cell_fall | 2 stages | stage 2 worse (0.520) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.6881 | unseen | 196.54 | 19.108 | 81.128 | 78.429 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3152 | unseen | 76.95 | 0.396 | 12.497 | 11.867 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | rise_transition | 2 stages | stage 1 worse (0.860) | transition-crossover + transition-crossover | none + none | 0.6174 | unseen | 320.00 | 4.073 | 59.695 | 57.907 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | rise_transition | 2 p | 1.812 | transition-crossover | none | 0.6893 | table | 123.35 | 14.236 | 199.744 | 193.089 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | fall_transition | 2 stages | stage 1 worse (3.061) | transition-crossover + transition-crossover | none + none | 0.8383 | table | 185.21 | 6.659 | 43.579 | 41.825 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | fall_transition | 2 n | 1.641 | transition-crossover | none | 0.5061 | unseen | 56.94 | 13.176 | 139.812 | 136.361 | written |
| BUFx8_ASAP7_75t_R | A | default | cell_rise | 2 stages | stage 1 worse (0.666) | delay-logarithmic + delay-logarithmic | law + sweep | 0.6834 | unseen | 205.50 | 67.512 | 100.643 | 97.318 | left out |
| BUFx8_ASAP7_75t_R | A | default | cell_fall | 2 stages | stage 2 worse (0.740) | delay-logarithmic + delay-logarithmic | sweep + law | 0.9232 | unseen | 185.21 | 106.541 | 119.931 | 114.639 | left out |
| BUFx8_ASAP7_75t_R | A | default | rise_transition | 2 stages | stage 1 worse (1.930) | transition-crossover + transition-crossover | none + none | 1.2736 | unseen | 320.00 | 8.146 | 22.515 | 25.062 | left out |
| BUFx8_ASAP7_75t_R | A | default | fall_transition | 2 stages | stage 1 worse (4.723) | transition-crossover + transition-crossover | none + none | 2.0827 | unseen | 320.00 | 8.146 | 21.089 | 25.254 | left out |
| BUFx8_ASAP7_75t_L | A | default | cell_rise | 2 stages | stage 2 worse (0.643) | delay-logarithmic + delay-logarithmic | sweep + sweep | 0.8283 | unseen | 205.50 | 67.512 | 75.881 | 72.863 | left out |
| BUFx8_ASAP7_75t_L | A | default | cell_fall | 2 stages | stage 1 worse (0.689) | delay-logarithmic + delay-logarithmic | sweep + sweep | 1.0331 | unseen | 185.21 | 106.541 | 95.071 | 90.401 | left out |
| BUFx8_ASAP7_75t_L | A | default | rise_transition | 2 stages | stage 1 worse (3.117) | transition-saturating + transition-saturating | none + none | 1.1342 | unseen | 320.00 | 8.146 | 20.017 | 22.285 | left out |
| BUFx8_ASAP7_75t_L | A | default | fall_transition | 2 stages | stage 1 worse (5.558) | transition-saturating + transition-saturating | none + none | 1.7953 | unseen | 320.00 | 8.146 | 19.041 | 22.632 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_rise | 2 stages | stage 2 worse (0.645) | delay-logarithmic + delay-logarithmic | sweep + sweep | 1.1112 | unseen | 320.00 | 8.146 | 36.944 | 39.167 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_fall | 2 stages | stage 1 worse (0.796) | delay-logarithmic + delay-logarithmic | sweep + sweep | 1.0526 | unseen | 185.21 | 106.541 | 81.284 | 77.220 | left out |
| BUFx8_ASAP7_75t_SL | A | default | rise_transition | 2 stages | stage 1 worse (3.427) | transition-crossover + transition-crossover | none + none | 1.4755 | unseen | 320.00 | 8.146 | 20.239 | 23.190 | left out |
| BUFx8_ASAP7_75t_SL | A | default | fall_transition | 2 stages | stage 1 worse (5.381) | transition-crossover + transition-crossover | none + none | 2.0207 | unseen | 320.00 | 8.146 | 20.201 | 24.242 | left out |

## Left-out cells against the other candidates

Each missed table of a left-out cell, with the written form and the candidate of smallest worst unseen share. The candidates are only reported: the choice stays the flavour's pooled choice, and no form is picked on unseen points.

| cell | pin | side state | table | written | share | best candidate | share |
|---|---|---|---|---|---|---|---|
| INVx6_ASAP7_75t_R | A |  | rise_transition | transition-crossover, V_M none | 1.070 | transition-gain-limited, V_M none | 0.884 |
| INVx6_ASAP7_75t_R | A |  | fall_transition | transition-crossover, V_M none | 1.069 | transition-saturating, V_M none | 1.054 |
| XOR2xp5_ASAP7_75t_L | A | !B | stage1:rise_transition | transition-saturating, V_M none | 2.465 | transition-hypot, V_M none | 2.418 |
| XOR2xp5_ASAP7_75t_L | B | !A | stage1:rise_transition | transition-saturating, V_M none | 2.951 | transition-hypot, V_M none | 2.864 |
| BUFx8_ASAP7_75t_R | A |  | stage1:rise_transition | transition-crossover, V_M none | 4.723 | transition-hypot, V_M none | 4.554 |
| BUFx8_ASAP7_75t_R | A |  | stage1:fall_transition | transition-crossover, V_M none | 1.930 | transition-saturating, V_M none | 1.930 |
| BUFx8_ASAP7_75t_R | A |  | stage2:rise_transition | transition-crossover, V_M none | 1.027 | transition-gain-limited, V_M none | 0.393 |
| BUFx8_ASAP7_75t_R | A |  | stage2:fall_transition | transition-crossover, V_M none | 1.582 | transition-power-law, V_M none | 0.548 |
| BUFx8_ASAP7_75t_L | A |  | stage1:rise_transition | transition-saturating, V_M none | 5.558 | transition-power-law, V_M none | 5.221 |
| BUFx8_ASAP7_75t_L | A |  | stage1:fall_transition | transition-saturating, V_M none | 3.117 | transition-power-law, V_M none | 3.117 |
| BUFx8_ASAP7_75t_SL | A |  | stage1:rise_transition | transition-crossover, V_M none | 5.381 | transition-power-law, V_M none | 5.027 |
| BUFx8_ASAP7_75t_SL | A |  | stage1:fall_transition | transition-crossover, V_M none | 3.427 | transition-power-law, V_M none | 3.427 |

## Pooled choice of forms

The form and V_M source of each flavour, table kind and input edge are chosen on the selection points of every arc and side state of the flavour's cells in the full set (24 drawn on INVx1 and 8 on each other state table, and 8 fixed ones at slow inputs and light loads). A candidate ranks first by the number of pooled tables whose worst selection share is at most 1, then by the worst share among those tables. A table that misses under every candidate takes no part and is listed below. The unseen points are not read by the choice.

| flavour | table | input edge | form | V_M | tables pooled | within the bound | worst share among them | |
|---|---|---|---|---|---|---|---|---|
| R | delay | rise | delay-saturating | none | 39 | 20 | 0.8710 |  |
| R | delay | rise | delay-saturating | law | 39 | 21 | 0.9533 |  |
| R | delay | rise | delay-saturating | sweep | 39 | 23 | 0.9948 |  |
| R | delay | rise | delay-power-law | none | 39 | 36 | 0.9690 |  |
| R | delay | rise | delay-power-law | law | 39 | 37 | 0.9990 |  |
| R | delay | rise | delay-power-law | sweep | 39 | 34 | 0.9580 |  |
| R | delay | rise | delay-root-saturating | none | 39 | 37 | 0.9643 |  |
| R | delay | rise | delay-root-saturating | law | 39 | 37 | 0.9231 |  |
| R | delay | rise | delay-root-saturating | sweep | 39 | 37 | 0.7528 |  |
| R | delay | rise | delay-logarithmic | none | 39 | 39 | 0.7583 |  |
| R | delay | rise | delay-logarithmic | law | 39 | 39 | 0.7177 | chosen |
| R | delay | rise | delay-logarithmic | sweep | 39 | 39 | 0.7846 |  |
| R | delay | fall | delay-saturating | none | 39 | 16 | 0.8074 |  |
| R | delay | fall | delay-saturating | law | 39 | 17 | 0.9928 |  |
| R | delay | fall | delay-saturating | sweep | 39 | 20 | 0.9982 |  |
| R | delay | fall | delay-power-law | none | 39 | 21 | 0.9973 |  |
| R | delay | fall | delay-power-law | law | 39 | 24 | 0.9985 |  |
| R | delay | fall | delay-power-law | sweep | 39 | 28 | 0.9991 |  |
| R | delay | fall | delay-root-saturating | none | 39 | 39 | 0.9722 |  |
| R | delay | fall | delay-root-saturating | law | 39 | 39 | 0.9784 |  |
| R | delay | fall | delay-root-saturating | sweep | 39 | 39 | 0.9272 |  |
| R | delay | fall | delay-logarithmic | none | 39 | 39 | 0.8258 |  |
| R | delay | fall | delay-logarithmic | law | 39 | 39 | 0.8217 |  |
| R | delay | fall | delay-logarithmic | sweep | 39 | 39 | 0.7098 | chosen |
| R | transition | rise | transition-power-law | none | 38 | 12 | 0.9988 |  |
| R | transition | rise | transition-saturating | none | 38 | 35 | 0.8927 |  |
| R | transition | rise | transition-hypot | none | 38 | 5 | 0.8609 |  |
| R | transition | rise | transition-gain-limited | none | 38 | 32 | 0.9982 |  |
| R | transition | rise | transition-crossover | none | 38 | 36 | 0.6738 | chosen |
| R | transition | fall | transition-power-law | none | 36 | 24 | 0.9882 |  |
| R | transition | fall | transition-saturating | none | 36 | 33 | 0.9844 |  |
| R | transition | fall | transition-hypot | none | 36 | 2 | 0.2824 |  |
| R | transition | fall | transition-gain-limited | none | 36 | 30 | 0.9070 |  |
| R | transition | fall | transition-crossover | none | 36 | 35 | 0.9912 | chosen |
| L | delay | rise | delay-saturating | none | 34 | 30 | 0.9912 |  |
| L | delay | rise | delay-saturating | law | 34 | 31 | 0.9990 |  |
| L | delay | rise | delay-saturating | sweep | 34 | 31 | 0.9943 |  |
| L | delay | rise | delay-power-law | none | 34 | 18 | 0.9129 |  |
| L | delay | rise | delay-power-law | law | 34 | 30 | 0.9897 |  |
| L | delay | rise | delay-power-law | sweep | 34 | 33 | 0.9452 |  |
| L | delay | rise | delay-root-saturating | none | 34 | 12 | 0.7009 |  |
| L | delay | rise | delay-root-saturating | law | 34 | 24 | 0.9998 |  |
| L | delay | rise | delay-root-saturating | sweep | 34 | 31 | 0.9905 |  |
| L | delay | rise | delay-logarithmic | none | 34 | 27 | 0.9781 |  |
| L | delay | rise | delay-logarithmic | law | 34 | 33 | 0.8745 |  |
| L | delay | rise | delay-logarithmic | sweep | 34 | 34 | 0.8044 | chosen |
| L | delay | fall | delay-saturating | none | 34 | 16 | 0.9965 |  |
| L | delay | fall | delay-saturating | law | 34 | 19 | 0.9876 |  |
| L | delay | fall | delay-saturating | sweep | 34 | 24 | 0.9914 |  |
| L | delay | fall | delay-power-law | none | 34 | 11 | 0.9855 |  |
| L | delay | fall | delay-power-law | law | 34 | 23 | 0.9958 |  |
| L | delay | fall | delay-power-law | sweep | 34 | 30 | 0.9936 |  |
| L | delay | fall | delay-root-saturating | none | 34 | 33 | 0.8884 |  |
| L | delay | fall | delay-root-saturating | law | 34 | 32 | 0.8665 |  |
| L | delay | fall | delay-root-saturating | sweep | 34 | 34 | 0.9678 |  |
| L | delay | fall | delay-logarithmic | none | 34 | 27 | 0.9969 |  |
| L | delay | fall | delay-logarithmic | law | 34 | 33 | 0.9204 |  |
| L | delay | fall | delay-logarithmic | sweep | 34 | 34 | 0.7151 | chosen |
| L | transition | rise | transition-power-law | none | 33 | 9 | 0.9515 |  |
| L | transition | rise | transition-saturating | none | 33 | 33 | 0.8161 | chosen |
| L | transition | rise | transition-hypot | none | 33 | 15 | 0.9516 |  |
| L | transition | rise | transition-gain-limited | none | 33 | 19 | 0.9549 |  |
| L | transition | rise | transition-crossover | none | 33 | 33 | 0.9804 |  |
| L | transition | fall | transition-power-law | none | 31 | 9 | 0.9613 |  |
| L | transition | fall | transition-saturating | none | 31 | 31 | 0.9639 | chosen |
| L | transition | fall | transition-hypot | none | 31 | 12 | 0.8476 |  |
| L | transition | fall | transition-gain-limited | none | 31 | 27 | 0.9954 |  |
| L | transition | fall | transition-crossover | none | 31 | 30 | 0.6689 |  |
| SL | delay | rise | delay-saturating | none | 34 | 25 | 0.9868 |  |
| SL | delay | rise | delay-saturating | sweep | 34 | 34 | 0.8177 |  |
| SL | delay | rise | delay-power-law | none | 34 | 14 | 0.9637 |  |
| SL | delay | rise | delay-power-law | sweep | 34 | 34 | 0.9380 |  |
| SL | delay | rise | delay-root-saturating | none | 34 | 12 | 0.9034 |  |
| SL | delay | rise | delay-root-saturating | sweep | 34 | 33 | 0.9603 |  |
| SL | delay | rise | delay-logarithmic | none | 34 | 19 | 0.9888 |  |
| SL | delay | rise | delay-logarithmic | sweep | 34 | 34 | 0.6157 | chosen |
| SL | delay | fall | delay-saturating | none | 34 | 18 | 0.9950 |  |
| SL | delay | fall | delay-saturating | sweep | 34 | 34 | 0.9010 |  |
| SL | delay | fall | delay-power-law | none | 34 | 12 | 0.9240 |  |
| SL | delay | fall | delay-power-law | sweep | 34 | 31 | 0.9625 |  |
| SL | delay | fall | delay-root-saturating | none | 34 | 33 | 0.9761 |  |
| SL | delay | fall | delay-root-saturating | sweep | 34 | 33 | 0.7851 |  |
| SL | delay | fall | delay-logarithmic | none | 34 | 30 | 0.9592 |  |
| SL | delay | fall | delay-logarithmic | sweep | 34 | 34 | 0.7476 | chosen |
| SL | transition | rise | transition-power-law | none | 33 | 12 | 0.9943 |  |
| SL | transition | rise | transition-saturating | none | 33 | 19 | 0.9161 |  |
| SL | transition | rise | transition-hypot | none | 33 | 26 | 0.9076 |  |
| SL | transition | rise | transition-gain-limited | none | 33 | 21 | 0.9773 |  |
| SL | transition | rise | transition-crossover | none | 33 | 33 | 0.8648 | chosen |
| SL | transition | fall | transition-power-law | none | 31 | 7 | 0.9911 |  |
| SL | transition | fall | transition-saturating | none | 31 | 21 | 0.9867 |  |
| SL | transition | fall | transition-hypot | none | 31 | 28 | 0.9521 |  |
| SL | transition | fall | transition-gain-limited | none | 31 | 19 | 0.9996 |  |
| SL | transition | fall | transition-crossover | none | 31 | 31 | 0.7927 | chosen |

Tables that miss under every candidate:

| flavour | cell | pin | side state | table | input edge | best candidate | best selection share |
|---|---|---|---|---|---|---|---|
| R | BUFx8_ASAP7_75t_R | A |  | stage1:fall_transition | rise | transition-gain-limited, V_M none | 1.8097 |
| R | XOR2xp5_ASAP7_75t_R | A | !B | stage1:rise_transition | fall | transition-power-law, V_M none | 1.4299 |
| R | XOR2xp5_ASAP7_75t_R | B | !A | stage1:rise_transition | fall | transition-saturating, V_M none | 1.7568 |
| R | BUFx8_ASAP7_75t_R | A |  | stage1:rise_transition | fall | transition-hypot, V_M none | 4.5201 |
| L | BUFx8_ASAP7_75t_L | A |  | stage1:fall_transition | rise | transition-power-law, V_M none | 2.9712 |
| L | XOR2xp5_ASAP7_75t_L | A | !B | stage1:rise_transition | fall | transition-power-law, V_M none | 2.3475 |
| L | XOR2xp5_ASAP7_75t_L | B | !A | stage1:rise_transition | fall | transition-saturating, V_M none | 2.7980 |
| L | BUFx8_ASAP7_75t_L | A |  | stage1:rise_transition | fall | transition-power-law, V_M none | 5.1801 |
| SL | BUFx8_ASAP7_75t_SL | A |  | stage1:fall_transition | rise | transition-power-law, V_M none | 3.3229 |
| SL | XOR2xp5_ASAP7_75t_SL | A | !B | stage1:rise_transition | fall | transition-power-law, V_M none | 2.6359 |
| SL | XOR2xp5_ASAP7_75t_SL | B | !A | stage1:rise_transition | fall | transition-power-law, V_M none | 2.9525 |
| SL | BUFx8_ASAP7_75t_SL | A |  | stage1:rise_transition | fall | transition-power-law, V_M none | 4.1501 |

## Pin capacitance

Each input edge is measured at the middle training point under the driver waveform. The written `rise_capacitance` and `fall_capacitance` are the charge between the input's 10 and 90 % crossings over 0.8 VDD. The charge up to the 50 % crossing (over 0.5 VDD) and over the whole edge (over VDD) are given beside it, and the last column is the written value over the whole-swing value, which `signoff` holds to a factor of 1.35 unless the capacitance is declared to differ.

| cell | pin | edge | slew window (fF) | up to 50 % (fF) | whole swing (fF) | window over swing |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | rise | 0.5018 | 0.4593 | 0.6151 | 0.816 |
| INVx1_ASAP7_75t_R | A | fall | 0.4912 | 0.4602 | 0.6148 | 0.799 |
| INVx1_ASAP7_75t_L | A | rise | 0.5531 | 0.4790 | 0.6381 | 0.867 |
| INVx1_ASAP7_75t_L | A | fall | 0.5360 | 0.4825 | 0.6380 | 0.840 |
| INVx1_ASAP7_75t_SL | A | rise | 0.6016 | 0.5029 | 0.6612 | 0.910 |
| INVx1_ASAP7_75t_SL | A | fall | 0.5806 | 0.5059 | 0.6611 | 0.878 |
| INVx2_ASAP7_75t_R | A | rise | 0.9591 | 0.8753 | 1.1740 | 0.817 |
| INVx2_ASAP7_75t_R | A | fall | 0.9372 | 0.8768 | 1.1734 | 0.799 |
| INVx3_ASAP7_75t_R | A | rise | 1.4854 | 1.2827 | 1.7360 | 0.856 |
| INVx3_ASAP7_75t_R | A | fall | 1.4399 | 1.2863 | 1.7350 | 0.830 |
| INVx4_ASAP7_75t_R | A | rise | 1.8753 | 1.7017 | 2.2959 | 0.817 |
| INVx4_ASAP7_75t_R | A | fall | 1.8310 | 1.7046 | 2.2943 | 0.798 |
| INVx6_ASAP7_75t_R | A | rise | 2.7194 | 2.5215 | 3.4138 | 0.797 |
| INVx6_ASAP7_75t_R | A | fall | 2.6687 | 2.5246 | 3.4104 | 0.783 |
| INVx8_ASAP7_75t_R | A | rise | 3.7300 | 3.3284 | 4.5380 | 0.822 |
| INVx8_ASAP7_75t_R | A | fall | 3.6312 | 3.3326 | 4.5326 | 0.801 |
| NAND2xp33_ASAP7_75t_R | A | rise | 0.3042 | 0.2438 | 0.3324 | 0.915 |
| NAND2xp33_ASAP7_75t_R | A | fall | 0.2743 | 0.2832 | 0.3251 | 0.844 |
| NAND2xp33_ASAP7_75t_R | B | rise | 0.2581 | 0.2397 | 0.3545 | 0.728 |
| NAND2xp33_ASAP7_75t_R | B | fall | 0.2731 | 0.2736 | 0.3544 | 0.771 |
| NAND2xp33_ASAP7_75t_L | A | rise | 0.3222 | 0.2846 | 0.3445 | 0.935 |
| NAND2xp33_ASAP7_75t_L | A | fall | 0.2931 | 0.2938 | 0.3402 | 0.862 |
| NAND2xp33_ASAP7_75t_L | B | rise | 0.2797 | 0.2467 | 0.3662 | 0.764 |
| NAND2xp33_ASAP7_75t_L | B | fall | 0.2947 | 0.2844 | 0.3662 | 0.805 |
| NAND2xp33_ASAP7_75t_SL | A | rise | 0.3411 | 0.3001 | 0.3560 | 0.958 |
| NAND2xp33_ASAP7_75t_SL | A | fall | 0.3116 | 0.3033 | 0.3545 | 0.879 |
| NAND2xp33_ASAP7_75t_SL | B | rise | 0.3023 | 0.2552 | 0.3777 | 0.800 |
| NAND2xp33_ASAP7_75t_SL | B | fall | 0.3159 | 0.2950 | 0.3777 | 0.836 |
| NOR2xp33_ASAP7_75t_R | A | rise | 0.2795 | 0.2846 | 0.3278 | 0.853 |
| NOR2xp33_ASAP7_75t_R | A | fall | 0.2942 | 0.2455 | 0.3278 | 0.898 |
| NOR2xp33_ASAP7_75t_R | B | rise | 0.2794 | 0.2745 | 0.3565 | 0.784 |
| NOR2xp33_ASAP7_75t_R | B | fall | 0.2524 | 0.2410 | 0.3565 | 0.708 |
| NOR2xp33_ASAP7_75t_L | A | rise | 0.2995 | 0.2934 | 0.3420 | 0.876 |
| NOR2xp33_ASAP7_75t_L | A | fall | 0.3134 | 0.2774 | 0.3420 | 0.916 |
| NOR2xp33_ASAP7_75t_L | B | rise | 0.3028 | 0.2837 | 0.3678 | 0.823 |
| NOR2xp33_ASAP7_75t_L | B | fall | 0.2700 | 0.2493 | 0.3678 | 0.734 |
| NOR2xp33_ASAP7_75t_SL | A | rise | 0.3194 | 0.3025 | 0.3562 | 0.897 |
| NOR2xp33_ASAP7_75t_SL | A | fall | 0.3337 | 0.2996 | 0.3562 | 0.937 |
| NOR2xp33_ASAP7_75t_SL | B | rise | 0.3257 | 0.2944 | 0.3793 | 0.859 |
| NOR2xp33_ASAP7_75t_SL | B | fall | 0.2893 | 0.2578 | 0.3793 | 0.763 |
| NAND3xp33_ASAP7_75t_R | A | rise | 0.3591 | 0.3474 | 0.5079 | 0.707 |
| NAND3xp33_ASAP7_75t_R | A | fall | 0.4103 | 0.3798 | 0.5077 | 0.808 |
| NAND3xp33_ASAP7_75t_R | B | rise | 0.3877 | 0.3252 | 0.4630 | 0.837 |
| NAND3xp33_ASAP7_75t_R | B | fall | 0.3838 | 0.3695 | 0.4509 | 0.851 |
| NAND3xp33_ASAP7_75t_R | C | rise | 0.4383 | 0.3474 | 0.4766 | 0.920 |
| NAND3xp33_ASAP7_75t_R | C | fall | 0.3964 | 0.3891 | 0.4634 | 0.855 |
| NAND3xp33_ASAP7_75t_L | A | rise | 0.3909 | 0.3576 | 0.5277 | 0.741 |
| NAND3xp33_ASAP7_75t_L | A | fall | 0.4536 | 0.3992 | 0.5276 | 0.860 |
| NAND3xp33_ASAP7_75t_L | B | rise | 0.4133 | 0.3749 | 0.4831 | 0.856 |
| NAND3xp33_ASAP7_75t_L | B | fall | 0.4213 | 0.3880 | 0.4755 | 0.886 |
| NAND3xp33_ASAP7_75t_L | C | rise | 0.4704 | 0.4078 | 0.4967 | 0.947 |
| NAND3xp33_ASAP7_75t_L | C | fall | 0.4326 | 0.4074 | 0.4879 | 0.887 |
| NAND3xp33_ASAP7_75t_SL | A | rise | 0.4252 | 0.3689 | 0.5469 | 0.777 |
| NAND3xp33_ASAP7_75t_SL | A | fall | 0.4955 | 0.4206 | 0.5469 | 0.906 |
| NAND3xp33_ASAP7_75t_SL | B | rise | 0.4442 | 0.3969 | 0.5024 | 0.884 |
| NAND3xp33_ASAP7_75t_SL | B | fall | 0.4582 | 0.4068 | 0.4990 | 0.918 |
| NAND3xp33_ASAP7_75t_SL | C | rise | 0.5026 | 0.4373 | 0.5160 | 0.974 |
| NAND3xp33_ASAP7_75t_SL | C | fall | 0.4682 | 0.4248 | 0.5115 | 0.915 |
| AOI22xp5_ASAP7_75t_R | A1 | rise | 0.4802 | 0.4390 | 0.5032 | 0.954 |
| AOI22xp5_ASAP7_75t_R | A1 | fall | 0.4647 | 0.4389 | 0.4965 | 0.936 |
| AOI22xp5_ASAP7_75t_R | A2 | rise | 0.4365 | 0.4285 | 0.5367 | 0.813 |
| AOI22xp5_ASAP7_75t_R | A2 | fall | 0.4715 | 0.4285 | 0.5367 | 0.878 |
| AOI22xp5_ASAP7_75t_R | B1 | rise | 0.4882 | 0.4206 | 0.5413 | 0.902 |
| AOI22xp5_ASAP7_75t_R | B1 | fall | 0.4371 | 0.4214 | 0.5347 | 0.818 |
| AOI22xp5_ASAP7_75t_R | B2 | rise | 0.4463 | 0.4168 | 0.5745 | 0.777 |
| AOI22xp5_ASAP7_75t_R | B2 | fall | 0.4517 | 0.4175 | 0.5745 | 0.786 |
| AOI22xp5_ASAP7_75t_L | A1 | rise | 0.5148 | 0.4856 | 0.5294 | 0.972 |
| AOI22xp5_ASAP7_75t_L | A1 | fall | 0.4998 | 0.4741 | 0.5255 | 0.951 |
| AOI22xp5_ASAP7_75t_L | A2 | rise | 0.4769 | 0.4436 | 0.5626 | 0.848 |
| AOI22xp5_ASAP7_75t_L | A2 | fall | 0.5137 | 0.4634 | 0.5626 | 0.913 |
| AOI22xp5_ASAP7_75t_L | B1 | rise | 0.5343 | 0.4680 | 0.5647 | 0.946 |
| AOI22xp5_ASAP7_75t_L | B1 | fall | 0.4794 | 0.4415 | 0.5609 | 0.855 |
| AOI22xp5_ASAP7_75t_L | B2 | rise | 0.4959 | 0.4336 | 0.5976 | 0.830 |
| AOI22xp5_ASAP7_75t_L | B2 | fall | 0.5007 | 0.4386 | 0.5975 | 0.838 |
| AOI22xp5_ASAP7_75t_SL | A1 | rise | 0.5509 | 0.5062 | 0.5551 | 0.992 |
| AOI22xp5_ASAP7_75t_SL | A1 | fall | 0.5364 | 0.5039 | 0.5539 | 0.968 |
| AOI22xp5_ASAP7_75t_SL | A2 | rise | 0.5172 | 0.4602 | 0.5891 | 0.878 |
| AOI22xp5_ASAP7_75t_SL | A2 | fall | 0.5602 | 0.4930 | 0.5891 | 0.951 |
| AOI22xp5_ASAP7_75t_SL | B1 | rise | 0.5783 | 0.4938 | 0.5878 | 0.984 |
| AOI22xp5_ASAP7_75t_SL | B1 | fall | 0.5241 | 0.4611 | 0.5866 | 0.893 |
| AOI22xp5_ASAP7_75t_SL | B2 | rise | 0.5473 | 0.4536 | 0.6206 | 0.882 |
| AOI22xp5_ASAP7_75t_SL | B2 | fall | 0.5517 | 0.4613 | 0.6206 | 0.889 |
| MAJIxp5_ASAP7_75t_R | A | rise | 0.4503 | 0.4230 | 0.5862 | 0.768 |
| MAJIxp5_ASAP7_75t_R | A | fall | 0.4312 | 0.4240 | 0.5860 | 0.736 |
| MAJIxp5_ASAP7_75t_R | B | rise | 0.9112 | 0.8230 | 1.0973 | 0.830 |
| MAJIxp5_ASAP7_75t_R | B | fall | 0.8798 | 0.8506 | 1.0689 | 0.823 |
| MAJIxp5_ASAP7_75t_R | C | rise | 0.9172 | 0.8021 | 0.9472 | 0.968 |
| MAJIxp5_ASAP7_75t_R | C | fall | 0.8716 | 0.8175 | 0.9190 | 0.948 |
| MAJIxp5_ASAP7_75t_L | A | rise | 0.4923 | 0.4385 | 0.6091 | 0.808 |
| MAJIxp5_ASAP7_75t_L | A | fall | 0.4737 | 0.4416 | 0.6091 | 0.778 |
| MAJIxp5_ASAP7_75t_L | B | rise | 0.9890 | 0.8729 | 1.1442 | 0.864 |
| MAJIxp5_ASAP7_75t_L | B | fall | 0.9597 | 0.8962 | 1.1261 | 0.852 |
| MAJIxp5_ASAP7_75t_L | C | rise | 0.9834 | 0.8851 | 0.9984 | 0.985 |
| MAJIxp5_ASAP7_75t_L | C | fall | 0.9450 | 0.8946 | 0.9800 | 0.964 |
| MAJIxp5_ASAP7_75t_SL | A | rise | 0.5435 | 0.4573 | 0.6322 | 0.860 |
| MAJIxp5_ASAP7_75t_SL | A | fall | 0.5105 | 0.4594 | 0.6322 | 0.808 |
| MAJIxp5_ASAP7_75t_SL | B | rise | 1.0942 | 0.9339 | 1.1903 | 0.919 |
| MAJIxp5_ASAP7_75t_SL | B | fall | 1.0417 | 0.9429 | 1.1823 | 0.881 |
| MAJIxp5_ASAP7_75t_SL | C | rise | 1.0521 | 0.9632 | 1.0485 | 1.003 |
| MAJIxp5_ASAP7_75t_SL | C | fall | 1.0194 | 0.9550 | 1.0400 | 0.980 |
| XOR2xp5_ASAP7_75t_R | A | rise | 0.9879 | 0.8526 | 0.9652 | 1.023 |
| XOR2xp5_ASAP7_75t_R | A | fall | 0.9681 | 0.8215 | 0.9593 | 1.009 |
| XOR2xp5_ASAP7_75t_R | B | rise | 0.9813 | 0.7998 | 0.8085 | 1.214 |
| XOR2xp5_ASAP7_75t_R | B | fall | 0.8708 | 0.6631 | 0.8176 | 1.065 |
| XOR2xp5_ASAP7_75t_L | A | rise | 1.0476 | 0.9053 | 1.0114 | 1.036 |
| XOR2xp5_ASAP7_75t_L | A | fall | 1.0349 | 0.8964 | 1.0078 | 1.027 |
| XOR2xp5_ASAP7_75t_L | B | rise | 0.9919 | 0.8590 | 0.8351 | 1.188 |
| XOR2xp5_ASAP7_75t_L | B | fall | 0.9018 | 0.6996 | 0.8474 | 1.064 |
| XOR2xp5_ASAP7_75t_SL | A | rise | 1.1041 | 0.9556 | 1.0574 | 1.044 |
| XOR2xp5_ASAP7_75t_SL | A | fall | 1.0953 | 0.9634 | 1.0562 | 1.037 |
| XOR2xp5_ASAP7_75t_SL | B | rise | 1.0052 | 0.9217 | 0.8633 | 1.164 |
| XOR2xp5_ASAP7_75t_SL | B | fall | 0.9251 | 0.7393 | 0.8774 | 1.054 |
| BUFx8_ASAP7_75t_R | A | rise | 0.7741 | 0.6273 | 0.8398 | 0.922 |
| BUFx8_ASAP7_75t_R | A | fall | 0.7427 | 0.6298 | 0.8397 | 0.884 |
| BUFx8_ASAP7_75t_L | A | rise | 0.8572 | 0.6593 | 0.8704 | 0.985 |
| BUFx8_ASAP7_75t_L | A | fall | 0.8157 | 0.6633 | 0.8704 | 0.937 |
| BUFx8_ASAP7_75t_SL | A | rise | 0.9160 | 0.6998 | 0.9011 | 1.017 |
| BUFx8_ASAP7_75t_SL | A | fall | 0.8759 | 0.6997 | 0.9011 | 0.972 |

## Error histograms

Each histogram holds the signed error (model − ngspice) / ngspice of the fitted model at every unseen point of the selected cells, for one flavour and one arc class. A pin whose side states differ in sense (XOR2xp5) is non-unate and one whose arc passes two stages (BUFx8) is multi-stage. Otherwise the class follows the stack on the switching side, so a falling table takes the n stack and a rising table the p stack. Bins are 1 % wide from −10 % to +10 %, and each bin holds its lower edge. Points below −10 % and from +10 % up are counted in the outer bars. A miss is a point whose share of the bound exceeds 1.

| flavour | class | model library | points | misses | median \|error\| (%) | worst \|error\| (%) | histogram |
|---|---|---|---|---|---|---|---|
| R | single stage | left out for 1 of 9 cells | 3952 | 11 | 1.596 | 9.222 | [R_single_stage.svg](histograms/R_single_stage.svg) |
| R | stack of two | written | 8320 | 0 | 1.076 | 8.496 | [R_stack_of_two.svg](histograms/R_stack_of_two.svg) |
| R | stack of three | written | 624 | 0 | 1.033 | 5.258 | [R_stack_of_three.svg](histograms/R_stack_of_three.svg) |
| R | multi-stage | left out | 416 | 11 | 1.490 | 16.494 | [R_multi_stage.svg](histograms/R_multi_stage.svg) |
| R | non-unate | written | 1664 | 0 | 0.992 | 8.154 | [R_non_unate.svg](histograms/R_non_unate.svg) |
| L | single stage | written | 1872 | 0 | 1.449 | 9.126 | [L_single_stage.svg](histograms/L_single_stage.svg) |
| L | stack of two | written | 8320 | 0 | 1.135 | 12.031 | [L_stack_of_two.svg](histograms/L_stack_of_two.svg) |
| L | stack of three | written | 624 | 0 | 1.287 | 7.017 | [L_stack_of_three.svg](histograms/L_stack_of_three.svg) |
| L | multi-stage | left out | 416 | 17 | 1.893 | 15.865 | [L_multi_stage.svg](histograms/L_multi_stage.svg) |
| L | non-unate | left out | 1664 | 1 | 1.147 | 10.663 | [L_non_unate.svg](histograms/L_non_unate.svg) |
| SL | single stage | written | 1872 | 0 | 1.222 | 8.527 | [SL_single_stage.svg](histograms/SL_single_stage.svg) |
| SL | stack of two | written | 8320 | 0 | 1.267 | 18.121 | [SL_stack_of_two.svg](histograms/SL_stack_of_two.svg) |
| SL | stack of three | written | 624 | 0 | 1.373 | 7.271 | [SL_stack_of_three.svg](histograms/SL_stack_of_three.svg) |
| SL | multi-stage | left out | 416 | 28 | 1.907 | 17.257 | [SL_multi_stage.svg](histograms/SL_multi_stage.svg) |
| SL | non-unate | written | 1664 | 0 | 1.166 | 10.498 | [SL_non_unate.svg](histograms/SL_non_unate.svg) |
