# Cell models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C, on the kit's `.sp` netlists with their extracted parasitics. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 8956999.

Each table is the model `R (C + Cp)` scaled by ln 2 or T, plus the slope term and form that its flavour chose on the pooled selection points for the input edge of its first stage. R is the saturated Req of the fitted law over the fins of the switching devices, times the measured stack factor of the stack height, and T is the transition factor of the inverter nearest in fins, times the transition stack factor over the stack factor. Every side state that lets the pin switch the output is simulated and has its own model. A pin with several states has a timing group per state with its `when`, and a default group whose tables each hold the largest value over the states at every grid point. The default group's delay is judged against the slowest state and its transition against the largest transition over the states. A share is the worst error at the judged points of a table as a share of the bound (5 % or 2 ps). The judged points are the unseen and review points, taken both by the model's formula and by the written table, and the set column tells which gave the worst. Above 1 misses, and the cell is left out of the model library.

## Median error against the kit's tables

| library | median error |
|---|---|
| model | not available: signoff has not run on this build |
| direct | not available: signoff has not run on this build |

## Worst judged error

| cell | pin | group | table | stack | stack factor | form | V_M | worst share | set | at s (ps) | at C (fF) | model or table (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6430 | table | 93.54 | 14.790 | 96.713 | 99.925 | written |
| INVx1_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6572 | table | 93.54 | 14.790 | 84.689 | 87.567 | written |
| INVx1_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.6734 | unseen | 243.70 | 1.053 | 45.639 | 44.152 | written |
| INVx1_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.7305 | unseen | 243.70 | 1.053 | 39.358 | 37.897 | written |
| INVx1_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.4018 | unseen | 54.12 | 44.857 | 174.504 | 171.067 | written |
| INVx1_ASAP7_75t_L | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5784 | table | 123.35 | 28.472 | 116.521 | 119.991 | written |
| INVx1_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.8908 | unseen | 243.70 | 1.053 | 40.882 | 39.101 | written |
| INVx1_ASAP7_75t_L | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.7290 | unseen | 243.70 | 1.053 | 37.781 | 36.323 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.6911 | unseen | 226.27 | 4.073 | 40.270 | 41.711 | left out |
| INVx1_ASAP7_75t_SL | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.3123 | table | 31.33 | 10.060 | 34.100 | 34.725 | left out |
| INVx1_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 1.3912 | unseen | 226.27 | 4.073 | 61.735 | 66.350 | left out |
| INVx1_ASAP7_75t_SL | A | default | fall_transition | 1 n | 1.000 | transition-hypot | none | 1.4423 | unseen | 226.27 | 4.073 | 55.940 | 60.287 | left out |
| INVx2_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6425 | table | 93.54 | 29.579 | 96.365 | 99.563 | written |
| INVx2_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6633 | table | 93.54 | 29.579 | 84.356 | 87.250 | written |
| INVx2_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.7547 | unseen | 243.70 | 2.106 | 44.274 | 42.664 | written |
| INVx2_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.7717 | unseen | 243.70 | 2.106 | 38.290 | 36.747 | written |
| INVx3_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6593 | table | 70.17 | 33.564 | 73.377 | 75.878 | written |
| INVx3_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6590 | table | 70.17 | 33.564 | 64.286 | 66.477 | written |
| INVx3_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.7627 | unseen | 56.94 | 52.705 | 171.934 | 165.618 | written |
| INVx3_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.7324 | unseen | 54.12 | 89.713 | 223.346 | 215.456 | written |
| INVx4_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6454 | unseen | 76.95 | 3.166 | 20.253 | 18.963 | written |
| INVx4_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6527 | table | 93.54 | 59.159 | 84.638 | 87.493 | written |
| INVx4_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.7407 | unseen | 243.70 | 4.212 | 44.454 | 42.866 | written |
| INVx4_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.7588 | unseen | 243.70 | 4.212 | 38.444 | 36.926 | written |
| INVx6_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6598 | unseen | 76.95 | 6.332 | 22.940 | 21.621 | left out |
| INVx6_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6543 | table | 93.54 | 118.317 | 103.261 | 106.754 | left out |
| INVx6_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 1.0607 | unseen | 123.35 | 227.772 | 385.746 | 366.319 | left out |
| INVx6_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 1.0657 | unseen | 56.94 | 210.820 | 275.332 | 261.403 | left out |
| INVx8_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6893 | unseen | 76.95 | 6.332 | 20.636 | 19.258 | written |
| INVx8_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6364 | unseen | 76.95 | 6.332 | 18.492 | 17.219 | written |
| INVx8_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.7164 | unseen | 243.70 | 8.424 | 44.880 | 43.327 | written |
| INVx8_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.7359 | unseen | 243.70 | 8.424 | 38.821 | 37.349 | written |
| NAND2xp33_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5813 | unseen | 76.95 | 0.396 | 30.230 | 29.068 | written |
| NAND2xp33_ASAP7_75t_R | A | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5553 | unseen | 9.15 | 20.947 | 200.533 | 195.116 | written |
| NAND2xp33_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.7627 | unseen | 196.54 | 19.108 | 555.526 | 535.119 | written |
| NAND2xp33_ASAP7_75t_R | A | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4958 | unseen | 196.54 | 19.108 | 382.358 | 373.108 | written |
| NAND2xp33_ASAP7_75t_R | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.7195 | unseen | 76.95 | 0.396 | 28.118 | 26.679 | written |
| NAND2xp33_ASAP7_75t_R | B | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6101 | unseen | 76.95 | 0.396 | 21.449 | 20.229 | written |
| NAND2xp33_ASAP7_75t_R | B | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.7691 | unseen | 196.54 | 19.108 | 553.360 | 532.868 | written |
| NAND2xp33_ASAP7_75t_R | B | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5498 | unseen | 56.94 | 13.176 | 259.886 | 252.933 | written |
| NAND2xp33_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.2955 | unseen | 56.94 | 13.176 | 158.876 | 156.563 | written |
| NAND2xp33_ASAP7_75t_L | A | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4282 | unseen | 9.15 | 20.947 | 159.111 | 155.776 | written |
| NAND2xp33_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.6365 | unseen | 123.35 | 14.236 | 349.536 | 338.756 | written |
| NAND2xp33_ASAP7_75t_L | A | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.6007 | unseen | 196.54 | 19.108 | 325.760 | 316.262 | written |
| NAND2xp33_ASAP7_75t_L | B | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.5581 | unseen | 226.27 | 2.036 | 65.225 | 67.097 | written |
| NAND2xp33_ASAP7_75t_L | B | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4805 | unseen | 76.95 | 0.396 | 14.239 | 13.278 | written |
| NAND2xp33_ASAP7_75t_L | B | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.6597 | unseen | 243.70 | 0.527 | 48.829 | 47.270 | written |
| NAND2xp33_ASAP7_75t_L | B | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5268 | unseen | 56.94 | 13.176 | 219.816 | 214.175 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.2965 | unseen | 54.12 | 22.428 | 219.040 | 215.840 | left out |
| NAND2xp33_ASAP7_75t_SL | A | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4176 | unseen | 54.12 | 22.428 | 150.884 | 147.798 | left out |
| NAND2xp33_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 0.7105 | unseen | 113.14 | 1.018 | 44.045 | 45.667 | left out |
| NAND2xp33_ASAP7_75t_SL | A | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8874 | unseen | 226.27 | 16.292 | 262.341 | 251.196 | left out |
| NAND2xp33_ASAP7_75t_SL | B | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.4906 | table | 205.20 | 1.114 | 40.894 | 41.922 | left out |
| NAND2xp33_ASAP7_75t_SL | B | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3514 | unseen | 22.76 | 22.099 | 147.608 | 145.059 | left out |
| NAND2xp33_ASAP7_75t_SL | B | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 0.9009 | unseen | 226.27 | 2.036 | 78.661 | 82.371 | left out |
| NAND2xp33_ASAP7_75t_SL | B | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 1.0224 | unseen | 226.27 | 2.036 | 65.026 | 68.529 | left out |
| NOR2xp33_ASAP7_75t_R | A | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3730 | unseen | 76.95 | 0.396 | 22.205 | 21.459 | written |
| NOR2xp33_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.5454 | unseen | 9.15 | 20.947 | 228.657 | 222.587 | written |
| NOR2xp33_ASAP7_75t_R | A | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5468 | unseen | 196.54 | 19.108 | 520.882 | 507.021 | written |
| NOR2xp33_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.6533 | unseen | 123.35 | 14.236 | 322.734 | 312.525 | written |
| NOR2xp33_ASAP7_75t_R | B | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6368 | unseen | 76.95 | 0.396 | 24.670 | 23.397 | written |
| NOR2xp33_ASAP7_75t_R | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6254 | unseen | 76.95 | 0.396 | 25.100 | 23.849 | written |
| NOR2xp33_ASAP7_75t_R | B | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.6710 | unseen | 123.35 | 14.236 | 393.476 | 380.704 | written |
| NOR2xp33_ASAP7_75t_R | B | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.6473 | unseen | 123.35 | 14.236 | 320.650 | 310.598 | written |
| NOR2xp33_ASAP7_75t_L | A | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3490 | unseen | 226.27 | 2.036 | 46.519 | 47.345 | written |
| NOR2xp33_ASAP7_75t_L | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.4247 | unseen | 9.15 | 20.947 | 189.295 | 185.359 | written |
| NOR2xp33_ASAP7_75t_L | A | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5771 | unseen | 196.54 | 19.108 | 436.585 | 424.340 | written |
| NOR2xp33_ASAP7_75t_L | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.5494 | unseen | 56.94 | 13.176 | 248.556 | 241.911 | written |
| NOR2xp33_ASAP7_75t_L | B | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3841 | unseen | 76.95 | 0.396 | 17.977 | 17.208 | written |
| NOR2xp33_ASAP7_75t_L | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5854 | unseen | 76.95 | 0.396 | 18.332 | 17.161 | written |
| NOR2xp33_ASAP7_75t_L | B | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5727 | unseen | 123.35 | 14.236 | 329.367 | 320.198 | written |
| NOR2xp33_ASAP7_75t_L | B | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.5484 | unseen | 50.44 | 11.212 | 210.643 | 205.021 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.6721 | unseen | 226.27 | 2.036 | 34.128 | 35.472 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.3511 | table | 60.94 | 4.771 | 53.193 | 54.143 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7703 | unseen | 226.27 | 16.292 | 339.237 | 326.656 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | fall_transition | 1 n | 1.000 | transition-hypot | none | 0.6243 | unseen | 205.20 | 1.114 | 56.535 | 58.357 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.7395 | unseen | 226.27 | 2.036 | 43.890 | 45.575 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.4251 | unseen | 76.95 | 0.396 | 14.544 | 13.694 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.8554 | unseen | 189.70 | 1.478 | 60.163 | 62.852 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | fall_transition | 1 n | 1.000 | transition-hypot | none | 0.9913 | unseen | 189.70 | 1.478 | 55.761 | 58.669 | written |
| NAND3xp33_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.7495 | unseen | 76.95 | 0.396 | 22.499 | 21.000 | written |
| NAND3xp33_ASAP7_75t_R | A | default | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.6014 | unseen | 76.95 | 0.396 | 22.916 | 21.713 | written |
| NAND3xp33_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.6494 | unseen | 56.94 | 13.176 | 190.690 | 184.693 | written |
| NAND3xp33_ASAP7_75t_R | A | default | fall_transition | 3 n | 2.538 | transition-saturating | none | 0.5132 | unseen | 56.94 | 13.176 | 255.641 | 249.246 | written |
| NAND3xp33_ASAP7_75t_R | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6590 | unseen | 76.95 | 0.396 | 24.621 | 23.303 | written |
| NAND3xp33_ASAP7_75t_R | B | default | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.5299 | unseen | 9.15 | 20.947 | 195.079 | 190.044 | written |
| NAND3xp33_ASAP7_75t_R | B | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5979 | unseen | 56.94 | 13.176 | 192.257 | 186.677 | written |
| NAND3xp33_ASAP7_75t_R | B | default | fall_transition | 3 n | 2.538 | transition-saturating | none | 0.5043 | unseen | 196.54 | 19.108 | 376.271 | 367.017 | written |
| NAND3xp33_ASAP7_75t_R | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5774 | unseen | 76.95 | 0.396 | 26.405 | 25.250 | written |
| NAND3xp33_ASAP7_75t_R | C | default | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.5304 | unseen | 9.15 | 20.947 | 195.257 | 190.213 | written |
| NAND3xp33_ASAP7_75t_R | C | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.6073 | unseen | 56.94 | 13.176 | 193.812 | 188.100 | written |
| NAND3xp33_ASAP7_75t_R | C | default | fall_transition | 3 n | 2.538 | transition-saturating | none | 0.4285 | unseen | 196.54 | 19.108 | 369.614 | 361.861 | written |
| NAND3xp33_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.8832 | unseen | 226.27 | 2.036 | 43.841 | 45.866 | written |
| NAND3xp33_ASAP7_75t_L | A | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.5131 | unseen | 76.95 | 0.396 | 16.133 | 15.107 | written |
| NAND3xp33_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.6251 | unseen | 243.70 | 0.527 | 41.841 | 40.572 | written |
| NAND3xp33_ASAP7_75t_L | A | default | fall_transition | 3 n | 2.389 | transition-saturating | none | 0.4713 | unseen | 56.94 | 13.176 | 214.617 | 209.676 | written |
| NAND3xp33_ASAP7_75t_L | B | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.4276 | unseen | 54.12 | 22.428 | 138.335 | 135.440 | written |
| NAND3xp33_ASAP7_75t_L | B | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.3902 | unseen | 9.15 | 20.947 | 151.941 | 149.034 | written |
| NAND3xp33_ASAP7_75t_L | B | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5965 | unseen | 199.22 | 0.499 | 38.950 | 37.757 | written |
| NAND3xp33_ASAP7_75t_L | B | default | fall_transition | 3 n | 2.389 | transition-saturating | none | 0.5809 | unseen | 196.54 | 19.108 | 318.405 | 309.418 | written |
| NAND3xp33_ASAP7_75t_L | C | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.2915 | unseen | 76.95 | 0.396 | 19.942 | 19.359 | written |
| NAND3xp33_ASAP7_75t_L | C | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.3915 | unseen | 9.15 | 20.947 | 152.010 | 149.091 | written |
| NAND3xp33_ASAP7_75t_L | C | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5275 | unseen | 56.94 | 13.176 | 165.638 | 161.382 | written |
| NAND3xp33_ASAP7_75t_L | C | default | fall_transition | 3 n | 2.389 | transition-saturating | none | 0.8995 | unseen | 185.21 | 6.659 | 125.253 | 119.862 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.8500 | unseen | 226.27 | 2.036 | 34.645 | 36.344 | left out |
| NAND3xp33_ASAP7_75t_SL | A | default | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.3807 | table | 31.33 | 5.030 | 38.995 | 39.756 | left out |
| NAND3xp33_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 1.0804 | unseen | 226.27 | 2.036 | 60.201 | 63.639 | left out |
| NAND3xp33_ASAP7_75t_SL | A | default | fall_transition | 3 n | 2.285 | transition-hypot | none | 0.5857 | unseen | 226.27 | 2.036 | 67.327 | 69.358 | left out |
| NAND3xp33_ASAP7_75t_SL | B | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.5480 | unseen | 226.27 | 2.036 | 38.299 | 39.395 | left out |
| NAND3xp33_ASAP7_75t_SL | B | default | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.4230 | unseen | 226.27 | 2.036 | 27.403 | 28.249 | left out |
| NAND3xp33_ASAP7_75t_SL | B | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 0.7422 | unseen | 226.27 | 2.036 | 64.280 | 66.758 | left out |
| NAND3xp33_ASAP7_75t_SL | B | default | fall_transition | 3 n | 2.285 | transition-hypot | none | 0.8709 | unseen | 226.27 | 16.292 | 256.973 | 246.250 | left out |
| NAND3xp33_ASAP7_75t_SL | C | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.4111 | unseen | 54.12 | 22.428 | 120.206 | 117.785 | left out |
| NAND3xp33_ASAP7_75t_SL | C | default | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.5210 | unseen | 196.54 | 19.108 | 126.991 | 123.767 | left out |
| NAND3xp33_ASAP7_75t_SL | C | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 0.5956 | unseen | 56.94 | 13.176 | 149.365 | 145.046 | left out |
| NAND3xp33_ASAP7_75t_SL | C | default | fall_transition | 3 n | 2.285 | transition-hypot | none | 0.9530 | unseen | 205.20 | 1.114 | 47.255 | 49.619 | left out |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5698 | unseen | 76.95 | 0.396 | 22.294 | 21.155 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3863 | unseen | 135.15 | 0.644 | 33.737 | 32.965 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3693 | unseen | 135.15 | 0.644 | 31.413 | 30.674 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3863 | unseen | 135.15 | 0.644 | 33.737 | 32.965 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4951 | unseen | 9.15 | 20.947 | 137.688 | 134.362 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4469 | unseen | 9.15 | 20.947 | 137.048 | 134.052 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4966 | unseen | 9.15 | 20.947 | 136.932 | 133.614 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4951 | unseen | 9.15 | 20.947 | 137.688 | 134.362 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.2985 | unseen | 31.33 | 5.030 | 76.531 | 75.405 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4695 | unseen | 123.35 | 14.236 | 268.463 | 262.306 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4856 | unseen | 123.35 | 14.236 | 267.152 | 260.819 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4695 | unseen | 123.35 | 14.236 | 268.463 | 262.306 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4173 | unseen | 123.35 | 14.236 | 197.905 | 193.860 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4440 | unseen | 123.35 | 14.236 | 199.318 | 194.989 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4232 | unseen | 123.35 | 14.236 | 197.320 | 193.232 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4440 | unseen | 123.35 | 14.236 | 199.318 | 194.989 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7338 | unseen | 76.95 | 0.396 | 20.992 | 19.525 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5176 | unseen | 76.95 | 0.396 | 23.337 | 22.301 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5350 | unseen | 76.95 | 0.396 | 21.201 | 20.131 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5176 | unseen | 76.95 | 0.396 | 23.337 | 22.301 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5991 | unseen | 135.15 | 0.644 | 32.987 | 31.789 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6407 | table | 60.94 | 4.771 | 53.119 | 54.877 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5736 | unseen | 76.95 | 0.396 | 22.336 | 21.188 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5991 | unseen | 135.15 | 0.644 | 32.987 | 31.789 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.3180 | unseen | 31.33 | 5.030 | 75.364 | 74.184 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4841 | unseen | 123.35 | 14.236 | 267.034 | 260.723 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5053 | unseen | 123.35 | 14.236 | 265.789 | 259.240 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4841 | unseen | 123.35 | 14.236 | 267.034 | 260.723 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4969 | unseen | 199.64 | 0.489 | 38.058 | 37.064 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5160 | unseen | 56.94 | 13.176 | 182.200 | 177.618 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5048 | unseen | 199.64 | 0.489 | 37.455 | 36.445 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5160 | unseen | 56.94 | 13.176 | 182.200 | 177.618 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5564 | unseen | 76.95 | 0.396 | 22.188 | 21.075 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5719 | unseen | 76.95 | 0.396 | 27.230 | 26.086 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5739 | unseen | 76.95 | 0.396 | 24.870 | 23.722 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5719 | unseen | 76.95 | 0.396 | 27.230 | 26.086 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4832 | unseen | 9.15 | 20.947 | 136.174 | 132.962 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4292 | unseen | 9.15 | 20.947 | 136.337 | 133.473 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4838 | unseen | 9.15 | 20.947 | 136.253 | 133.035 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4292 | unseen | 9.15 | 20.947 | 136.337 | 133.473 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5902 | unseen | 56.94 | 13.176 | 185.712 | 180.389 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5610 | unseen | 56.94 | 13.176 | 245.199 | 238.509 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5755 | unseen | 56.94 | 13.176 | 243.833 | 237.013 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5610 | unseen | 56.94 | 13.176 | 245.199 | 238.509 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4360 | unseen | 123.35 | 14.236 | 195.635 | 191.461 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4580 | unseen | 123.35 | 14.236 | 197.611 | 193.187 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4303 | unseen | 123.35 | 14.236 | 195.551 | 191.432 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4580 | unseen | 123.35 | 14.236 | 197.611 | 193.187 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6987 | unseen | 76.95 | 0.396 | 20.618 | 19.221 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7222 | unseen | 76.95 | 0.396 | 25.595 | 24.151 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7214 | unseen | 76.95 | 0.396 | 23.027 | 21.584 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7222 | unseen | 76.95 | 0.396 | 25.595 | 24.151 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6880 | unseen | 76.95 | 0.396 | 20.096 | 18.720 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.7344 | unseen | 76.95 | 0.396 | 20.568 | 19.099 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6684 | unseen | 76.95 | 0.396 | 20.118 | 18.781 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.7344 | unseen | 76.95 | 0.396 | 20.568 | 19.099 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5928 | unseen | 56.94 | 13.176 | 184.463 | 179.153 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5694 | unseen | 56.94 | 13.176 | 243.625 | 236.881 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5872 | unseen | 56.94 | 13.176 | 242.298 | 235.387 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5694 | unseen | 56.94 | 13.176 | 243.625 | 236.881 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5399 | unseen | 199.22 | 0.499 | 35.192 | 34.112 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5198 | unseen | 56.94 | 13.176 | 180.324 | 175.756 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5381 | unseen | 199.22 | 0.499 | 35.254 | 34.177 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5198 | unseen | 56.94 | 13.176 | 180.324 | 175.756 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4231 | table | 9.15 | 20.947 | 107.412 | 109.733 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3240 | unseen | 76.95 | 0.396 | 18.356 | 17.709 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3318 | unseen | 76.95 | 0.396 | 16.737 | 16.073 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3240 | unseen | 76.95 | 0.396 | 18.356 | 17.709 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3634 | unseen | 9.15 | 20.947 | 109.294 | 107.344 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3462 | unseen | 9.15 | 20.947 | 108.983 | 107.128 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3649 | unseen | 9.15 | 20.947 | 108.646 | 106.699 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3634 | unseen | 9.15 | 20.947 | 109.294 | 107.344 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.3240 | review | 319.23 | 0.910 | 55.229 | 54.349 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4713 | unseen | 123.35 | 14.236 | 225.821 | 220.622 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4894 | unseen | 123.35 | 14.236 | 224.501 | 219.139 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4713 | unseen | 123.35 | 14.236 | 225.821 | 220.622 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4997 | unseen | 123.35 | 14.236 | 169.384 | 165.255 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5629 | unseen | 196.54 | 19.108 | 230.530 | 224.219 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5286 | unseen | 123.35 | 14.236 | 168.987 | 164.636 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5629 | unseen | 196.54 | 19.108 | 230.530 | 224.219 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 1.0362 | unseen | 226.27 | 2.036 | 37.149 | 39.221 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.5998 | table | 226.27 | 2.036 | 41.115 | 42.386 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.8197 | unseen | 226.27 | 2.036 | 38.961 | 40.626 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.5998 | table | 226.27 | 2.036 | 41.115 | 42.386 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4648 | table | 70.17 | 8.391 | 63.044 | 64.544 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5144 | table | 70.17 | 8.391 | 62.665 | 64.320 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4536 | table | 70.17 | 8.391 | 62.400 | 63.848 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4648 | table | 70.17 | 8.391 | 63.044 | 64.544 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4046 | review | 319.23 | 0.910 | 53.738 | 52.672 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4908 | unseen | 123.35 | 14.236 | 224.442 | 219.066 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5108 | unseen | 123.35 | 14.236 | 223.140 | 217.583 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4908 | unseen | 123.35 | 14.236 | 224.442 | 219.066 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4131 | unseen | 54.12 | 22.428 | 250.288 | 245.223 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4379 | unseen | 54.12 | 22.428 | 251.589 | 246.198 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4180 | unseen | 54.12 | 22.428 | 249.683 | 244.572 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4379 | unseen | 54.12 | 22.428 | 251.589 | 246.198 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3205 | review_table | 319.23 | 0.910 | 38.033 | 38.674 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4629 | unseen | 76.95 | 0.396 | 21.249 | 20.324 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4826 | unseen | 76.95 | 0.396 | 19.370 | 18.405 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4629 | unseen | 76.95 | 0.396 | 21.249 | 20.324 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3954 | review_table | 319.23 | 0.910 | 19.235 | 20.026 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3464 | unseen | 76.95 | 0.396 | 11.751 | 11.058 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4154 | review_table | 319.23 | 0.910 | 18.019 | 18.849 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3464 | unseen | 76.95 | 0.396 | 11.751 | 11.058 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.6457 | unseen | 199.22 | 0.499 | 36.849 | 35.558 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5329 | unseen | 199.64 | 0.489 | 41.319 | 40.246 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5675 | unseen | 199.22 | 0.499 | 39.813 | 38.678 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5329 | unseen | 199.64 | 0.489 | 41.319 | 40.246 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5288 | unseen | 123.35 | 14.236 | 167.254 | 162.946 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5532 | unseen | 123.35 | 14.236 | 169.110 | 164.559 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5291 | unseen | 123.35 | 14.236 | 167.234 | 162.924 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5532 | unseen | 123.35 | 14.236 | 169.110 | 164.559 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.8164 | unseen | 226.27 | 2.036 | 40.521 | 42.246 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4660 | review_table | 319.23 | 0.910 | 42.057 | 43.061 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.6191 | review_table | 319.23 | 0.910 | 38.999 | 40.245 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4660 | review_table | 319.23 | 0.910 | 42.057 | 43.061 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5372 | unseen | 76.95 | 0.396 | 13.909 | 12.835 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6388 | table | 31.33 | 5.030 | 36.108 | 37.386 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5574 | unseen | 76.95 | 0.396 | 13.848 | 12.733 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6388 | table | 31.33 | 5.030 | 36.108 | 37.386 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.6666 | review | 319.23 | 0.910 | 54.223 | 52.474 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5790 | unseen | 199.64 | 0.489 | 39.446 | 38.288 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5973 | unseen | 199.22 | 0.499 | 37.911 | 36.716 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5790 | unseen | 199.64 | 0.489 | 39.446 | 38.288 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4517 | unseen | 243.70 | 0.527 | 38.553 | 37.649 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4342 | unseen | 29.55 | 9.074 | 105.535 | 103.293 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4215 | unseen | 199.64 | 0.489 | 34.016 | 33.173 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4342 | unseen | 29.55 | 9.074 | 105.535 | 103.293 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.6078 | review_table | 319.70 | 1.663 | 35.627 | 36.842 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4213 | review_table | 319.70 | 1.663 | 39.642 | 40.495 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5210 | review_table | 319.70 | 1.663 | 37.894 | 38.936 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4213 | review_table | 319.70 | 1.663 | 39.642 | 40.495 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3708 | review_table | 319.70 | 1.663 | 19.903 | 20.644 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3105 | review_table | 319.70 | 1.663 | 18.582 | 19.203 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4548 | review_table | 319.70 | 1.663 | 17.210 | 18.120 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3708 | review_table | 319.70 | 1.663 | 19.903 | 20.644 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5049 | unseen | 123.35 | 14.236 | 159.397 | 155.472 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7553 | table | 196.54 | 19.108 | 273.639 | 263.681 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.8012 | table | 196.54 | 19.108 | 272.676 | 262.173 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7553 | table | 196.54 | 19.108 | 273.639 | 263.681 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8653 | table | 196.54 | 19.108 | 212.523 | 203.710 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9116 | review | 160.09 | 0.640 | 37.194 | 39.017 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8972 | table | 196.54 | 19.108 | 212.331 | 203.215 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9116 | review | 160.09 | 0.640 | 37.194 | 39.017 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.8812 | review_table | 319.70 | 1.663 | 29.550 | 31.312 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.7099 | review_table | 319.70 | 1.663 | 33.349 | 34.769 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.8700 | review_table | 319.70 | 1.663 | 31.288 | 33.028 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.7099 | review_table | 319.70 | 1.663 | 33.349 | 34.769 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3958 | table | 123.35 | 14.236 | 87.031 | 88.788 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4091 | table | 70.17 | 8.391 | 52.452 | 53.547 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4148 | review_table | 319.70 | 1.663 | 29.863 | 30.693 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3958 | table | 123.35 | 14.236 | 87.031 | 88.788 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5343 | unseen | 157.76 | 1.169 | 40.297 | 41.403 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7512 | table | 196.54 | 19.108 | 271.908 | 262.065 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7951 | table | 196.54 | 19.108 | 270.916 | 260.557 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7512 | table | 196.54 | 19.108 | 271.908 | 262.065 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7051 | unseen | 226.27 | 2.036 | 60.814 | 63.036 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.5053 | unseen | 56.94 | 13.176 | 140.923 | 137.450 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.5358 | unseen | 226.27 | 2.036 | 62.371 | 64.088 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.5053 | unseen | 56.94 | 13.176 | 140.923 | 137.450 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5137 | review_table | 306.69 | 1.656 | 40.327 | 41.390 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4383 | review_table | 319.70 | 1.663 | 51.477 | 52.631 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5562 | review_table | 319.70 | 1.663 | 49.444 | 50.859 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4383 | review_table | 319.70 | 1.663 | 51.477 | 52.631 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.5619 | review_table | 319.70 | 1.663 | 14.805 | 15.929 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3635 | review_table | 319.70 | 1.663 | 13.608 | 14.335 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.5300 | review_table | 319.70 | 1.663 | 12.119 | 13.179 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.5619 | review_table | 319.70 | 1.663 | 14.805 | 15.929 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.6571 | unseen | 226.27 | 2.036 | 61.943 | 64.047 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5046 | unseen | 56.94 | 13.176 | 181.478 | 177.012 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5199 | unseen | 56.94 | 13.176 | 180.034 | 175.473 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5046 | unseen | 56.94 | 13.176 | 181.478 | 177.012 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9557 | unseen | 226.27 | 16.292 | 188.199 | 179.616 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9587 | unseen | 226.27 | 16.292 | 190.002 | 181.311 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9500 | unseen | 226.27 | 16.292 | 188.231 | 179.696 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9587 | unseen | 226.27 | 16.292 | 190.002 | 181.311 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.8933 | review_table | 319.70 | 1.663 | 34.809 | 36.596 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.7731 | review_table | 319.70 | 1.663 | 45.163 | 46.979 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.9546 | review_table | 319.70 | 1.663 | 42.838 | 44.985 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.7731 | review_table | 319.70 | 1.663 | 45.163 | 46.979 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.6451 | review_table | 319.70 | 1.663 | 26.649 | 27.939 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4768 | table | 31.15 | 6.565 | 37.230 | 38.184 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.6783 | review_table | 319.70 | 1.663 | 23.693 | 25.050 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.6451 | review_table | 319.70 | 1.663 | 26.649 | 27.939 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.812 | transition-hypot | none | 1.0433 | unseen | 226.27 | 2.036 | 57.941 | 61.130 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7214 | unseen | 226.27 | 2.036 | 66.567 | 69.058 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7639 | unseen | 226.27 | 2.036 | 65.059 | 67.642 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7214 | unseen | 226.27 | 2.036 | 66.567 | 69.058 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9529 | unseen | 226.27 | 2.036 | 56.870 | 59.715 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7666 | unseen | 226.27 | 2.036 | 60.192 | 62.591 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.641 | transition-hypot | none | 1.0027 | unseen | 226.27 | 2.036 | 57.283 | 60.307 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7666 | unseen | 226.27 | 2.036 | 60.192 | 62.591 | left out |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.8296 | unseen | 76.95 | 0.396 | 23.550 | 21.891 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7713 | unseen | 76.95 | 0.396 | 26.059 | 24.516 | written |
| MAJIxp5_ASAP7_75t_R | A | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7713 | unseen | 76.95 | 0.396 | 26.059 | 24.516 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6769 | unseen | 76.95 | 0.396 | 22.641 | 21.288 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.7775 | unseen | 76.95 | 0.396 | 20.549 | 18.994 | written |
| MAJIxp5_ASAP7_75t_R | A | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6769 | unseen | 76.95 | 0.396 | 22.641 | 21.288 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4019 | unseen | 31.33 | 5.030 | 101.297 | 99.302 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4038 | unseen | 199.64 | 0.489 | 43.350 | 42.492 | written |
| MAJIxp5_ASAP7_75t_R | A | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4019 | unseen | 31.33 | 5.030 | 101.297 | 99.302 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.6313 | unseen | 199.22 | 0.499 | 37.077 | 35.814 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4980 | unseen | 199.22 | 0.499 | 39.426 | 38.430 | written |
| MAJIxp5_ASAP7_75t_R | A | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4980 | unseen | 199.22 | 0.499 | 39.426 | 38.430 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6316 | table | 29.48 | 3.216 | 40.889 | 42.223 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.9220 | unseen | 76.95 | 0.396 | 29.501 | 27.657 | written |
| MAJIxp5_ASAP7_75t_R | B | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.9220 | unseen | 76.95 | 0.396 | 29.501 | 27.657 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.8218 | unseen | 76.95 | 0.396 | 25.629 | 23.985 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6484 | review_table | 298.07 | 3.145 | 65.369 | 67.560 | written |
| MAJIxp5_ASAP7_75t_R | B | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.8218 | unseen | 76.95 | 0.396 | 25.629 | 23.985 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.3154 | unseen | 199.64 | 0.489 | 38.848 | 38.217 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5357 | unseen | 56.94 | 13.176 | 244.832 | 238.445 | written |
| MAJIxp5_ASAP7_75t_R | B | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5174 | unseen | 31.33 | 5.030 | 100.776 | 98.235 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5478 | unseen | 199.64 | 0.489 | 37.221 | 36.126 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5989 | unseen | 199.64 | 0.489 | 29.966 | 28.768 | written |
| MAJIxp5_ASAP7_75t_R | B | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.5478 | unseen | 199.64 | 0.489 | 37.221 | 36.126 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3885 | table | 29.48 | 3.216 | 41.543 | 42.366 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4439 | unseen | 135.15 | 0.644 | 33.941 | 33.053 | written |
| MAJIxp5_ASAP7_75t_R | C | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4439 | unseen | 135.15 | 0.644 | 33.941 | 33.053 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4406 | unseen | 9.15 | 20.947 | 138.118 | 135.141 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.2324 | unseen | 9.15 | 20.947 | 138.654 | 137.062 | written |
| MAJIxp5_ASAP7_75t_R | C | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.2324 | unseen | 9.15 | 20.947 | 138.654 | 137.062 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.2598 | unseen | 123.35 | 14.236 | 267.290 | 263.862 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4596 | unseen | 123.35 | 14.236 | 268.651 | 262.616 | written |
| MAJIxp5_ASAP7_75t_R | C | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4200 | unseen | 70.17 | 8.391 | 161.945 | 158.614 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4079 | unseen | 123.35 | 14.236 | 197.812 | 193.858 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4973 | unseen | 199.64 | 0.489 | 29.888 | 28.894 | written |
| MAJIxp5_ASAP7_75t_R | C | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3472 | unseen | 31.33 | 5.030 | 73.168 | 71.920 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3870 | unseen | 7.07 | 4.073 | 32.773 | 33.547 | left out |
| MAJIxp5_ASAP7_75t_L | A | B * !C | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3599 | unseen | 76.95 | 0.396 | 19.596 | 18.876 | left out |
| MAJIxp5_ASAP7_75t_L | A | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3599 | unseen | 76.95 | 0.396 | 19.596 | 18.876 | left out |
| MAJIxp5_ASAP7_75t_L | A | !B * C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5959 | unseen | 76.95 | 0.396 | 16.018 | 14.827 | left out |
| MAJIxp5_ASAP7_75t_L | A | B * !C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.8397 | table | 31.33 | 5.030 | 36.239 | 37.918 | left out |
| MAJIxp5_ASAP7_75t_L | A | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5959 | unseen | 76.95 | 0.396 | 16.018 | 14.827 | left out |
| MAJIxp5_ASAP7_75t_L | A | !B * C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5336 | unseen | 199.22 | 0.499 | 42.355 | 41.255 | left out |
| MAJIxp5_ASAP7_75t_L | A | B * !C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.6829 | unseen | 199.64 | 0.489 | 39.947 | 38.581 | left out |
| MAJIxp5_ASAP7_75t_L | A | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5336 | unseen | 199.22 | 0.499 | 42.355 | 41.255 | left out |
| MAJIxp5_ASAP7_75t_L | A | !B * C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5027 | unseen | 199.64 | 0.489 | 35.868 | 34.863 | left out |
| MAJIxp5_ASAP7_75t_L | A | B * !C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.3634 | unseen | 199.22 | 0.499 | 37.971 | 37.245 | left out |
| MAJIxp5_ASAP7_75t_L | A | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.3634 | unseen | 199.22 | 0.499 | 37.971 | 37.245 | left out |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 1.0041 | unseen | 226.27 | 2.036 | 39.587 | 41.679 | left out |
| MAJIxp5_ASAP7_75t_L | B | A * !C | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.6940 | unseen | 76.95 | 0.396 | 22.855 | 21.467 | left out |
| MAJIxp5_ASAP7_75t_L | B | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.6940 | unseen | 76.95 | 0.396 | 22.855 | 21.467 | left out |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6401 | unseen | 76.95 | 0.396 | 18.329 | 17.049 | left out |
| MAJIxp5_ASAP7_75t_L | B | A * !C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6053 | unseen | 226.27 | 2.036 | 29.331 | 30.542 | left out |
| MAJIxp5_ASAP7_75t_L | B | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6401 | unseen | 76.95 | 0.396 | 18.329 | 17.049 | left out |
| MAJIxp5_ASAP7_75t_L | B | !A * C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2922 | unseen | 70.17 | 8.391 | 136.219 | 134.257 | left out |
| MAJIxp5_ASAP7_75t_L | B | A * !C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5479 | unseen | 199.64 | 0.489 | 40.936 | 39.841 | left out |
| MAJIxp5_ASAP7_75t_L | B | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5479 | unseen | 199.64 | 0.489 | 40.936 | 39.841 | left out |
| MAJIxp5_ASAP7_75t_L | B | !A * C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4186 | unseen | 54.12 | 22.428 | 250.026 | 244.901 | left out |
| MAJIxp5_ASAP7_75t_L | B | A * !C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.3095 | unseen | 76.95 | 0.396 | 17.917 | 17.298 | left out |
| MAJIxp5_ASAP7_75t_L | B | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4128 | unseen | 199.64 | 0.489 | 36.721 | 35.895 | left out |
| MAJIxp5_ASAP7_75t_L | C | !A * B | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3486 | unseen | 76.95 | 0.396 | 18.049 | 17.352 | left out |
| MAJIxp5_ASAP7_75t_L | C | A * !B | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4021 | unseen | 76.95 | 0.396 | 18.441 | 17.637 | left out |
| MAJIxp5_ASAP7_75t_L | C | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4021 | unseen | 76.95 | 0.396 | 18.441 | 17.637 | left out |
| MAJIxp5_ASAP7_75t_L | C | !A * B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3121 | unseen | 9.15 | 20.947 | 109.593 | 107.909 | left out |
| MAJIxp5_ASAP7_75t_L | C | A * !B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.2874 | unseen | 226.27 | 2.036 | 31.712 | 32.287 | left out |
| MAJIxp5_ASAP7_75t_L | C | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.2632 | review_table | 216.73 | 2.947 | 38.342 | 38.868 | left out |
| MAJIxp5_ASAP7_75t_L | C | !A * B | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2512 | unseen | 70.17 | 8.391 | 135.331 | 133.653 | left out |
| MAJIxp5_ASAP7_75t_L | C | A * !B | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4755 | unseen | 123.35 | 14.236 | 226.236 | 220.982 | left out |
| MAJIxp5_ASAP7_75t_L | C | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4439 | unseen | 70.17 | 8.391 | 136.619 | 133.653 | left out |
| MAJIxp5_ASAP7_75t_L | C | !A * B | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5277 | unseen | 123.35 | 14.236 | 169.662 | 165.300 | left out |
| MAJIxp5_ASAP7_75t_L | C | A * !B | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.3411 | unseen | 76.95 | 0.396 | 17.894 | 17.212 | left out |
| MAJIxp5_ASAP7_75t_L | C | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4640 | unseen | 93.54 | 7.395 | 94.480 | 92.338 | left out |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4658 | unseen | 226.27 | 2.036 | 42.189 | 43.195 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5931 | unseen | 226.27 | 2.036 | 42.385 | 43.680 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5931 | unseen | 226.27 | 2.036 | 42.385 | 43.680 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4880 | table | 31.15 | 6.565 | 38.174 | 39.150 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.6401 | table | 31.15 | 6.565 | 37.487 | 38.767 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4880 | table | 31.15 | 6.565 | 38.174 | 39.150 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5859 | unseen | 226.27 | 2.036 | 69.305 | 71.396 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7621 | unseen | 226.27 | 2.036 | 67.074 | 69.731 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5859 | unseen | 226.27 | 2.036 | 69.305 | 71.396 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9666 | unseen | 226.27 | 2.036 | 59.078 | 62.078 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7587 | unseen | 226.27 | 2.036 | 61.081 | 63.489 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7587 | unseen | 226.27 | 2.036 | 61.081 | 63.489 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.8025 | unseen | 226.27 | 2.036 | 31.458 | 33.063 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5624 | unseen | 226.27 | 2.036 | 46.223 | 47.561 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5624 | unseen | 226.27 | 2.036 | 46.223 | 47.561 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4586 | unseen | 76.95 | 0.396 | 14.302 | 13.385 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.5336 | unseen | 196.54 | 19.108 | 106.004 | 103.250 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4586 | unseen | 76.95 | 0.396 | 14.302 | 13.385 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5209 | unseen | 199.64 | 0.489 | 44.279 | 45.462 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.4960 | unseen | 226.27 | 2.036 | 69.743 | 71.517 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.4960 | unseen | 226.27 | 2.036 | 69.743 | 71.517 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.5963 | unseen | 226.27 | 2.036 | 61.842 | 63.743 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8173 | unseen | 205.20 | 1.114 | 44.214 | 46.097 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.5963 | unseen | 226.27 | 2.036 | 61.842 | 63.743 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4097 | unseen | 226.27 | 2.036 | 35.969 | 36.789 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4034 | unseen | 226.27 | 2.036 | 36.338 | 37.145 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4034 | unseen | 226.27 | 2.036 | 36.338 | 37.145 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3962 | table | 205.50 | 4.219 | 33.428 | 34.221 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3832 | unseen | 226.27 | 2.036 | 20.715 | 21.482 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3832 | unseen | 226.27 | 2.036 | 20.715 | 21.482 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.6753 | unseen | 205.20 | 1.114 | 52.531 | 54.367 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7818 | table | 196.54 | 19.108 | 274.527 | 264.199 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7104 | table | 70.17 | 8.391 | 122.756 | 118.545 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8446 | unseen | 205.20 | 1.114 | 46.985 | 49.056 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8955 | unseen | 226.27 | 2.036 | 56.397 | 59.040 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8446 | unseen | 205.20 | 1.114 | 46.985 | 49.056 | written |
| XOR2xp5_ASAP7_75t_R | A | !B | cell_rise | 2 stages | stage 1 worse (0.372) | delay-logarithmic + delay-logarithmic | law + sweep | 0.4763 | unseen | 135.15 | 0.644 | 43.747 | 42.730 | left out |
| XOR2xp5_ASAP7_75t_R | A | B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4346 | unseen | 135.15 | 0.644 | 32.087 | 31.218 | left out |
| XOR2xp5_ASAP7_75t_R | A | !B | cell_fall | 2 stages | stage 2 worse (0.731) | delay-logarithmic + delay-logarithmic | sweep + law | 0.6940 | unseen | 226.27 | 16.292 | 102.767 | 99.321 | left out |
| XOR2xp5_ASAP7_75t_R | A | B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4843 | unseen | 9.15 | 20.947 | 137.082 | 133.841 | left out |
| XOR2xp5_ASAP7_75t_R | A | !B | rise_transition | 2 stages | stage 2 worse (0.964) | transition-saturating + transition-saturating | none + none | 1.0149 | unseen | 226.27 | 2.036 | 46.834 | 44.572 | left out |
| XOR2xp5_ASAP7_75t_R | A | B | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4779 | unseen | 123.35 | 14.236 | 268.560 | 262.293 | left out |
| XOR2xp5_ASAP7_75t_R | A | !B | fall_transition | 2 stages | stage 1 worse (1.195) | transition-saturating + transition-saturating | none + none | 0.8455 | unseen | 185.21 | 6.659 | 54.560 | 52.347 | left out |
| XOR2xp5_ASAP7_75t_R | A | B | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4225 | unseen | 123.35 | 14.236 | 197.989 | 193.893 | left out |
| XOR2xp5_ASAP7_75t_R | B | !A | cell_rise | 2 stages | stage 1 worse (0.285) | delay-logarithmic + delay-logarithmic | law + sweep | 0.4279 | unseen | 135.15 | 0.644 | 41.331 | 40.466 | left out |
| XOR2xp5_ASAP7_75t_R | B | A | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5935 | unseen | 76.95 | 0.396 | 21.968 | 20.781 | left out |
| XOR2xp5_ASAP7_75t_R | B | !A | cell_fall | 2 stages | stage 2 worse (0.745) | delay-logarithmic + delay-logarithmic | sweep + law | 0.7597 | unseen | 196.54 | 19.108 | 113.596 | 109.439 | left out |
| XOR2xp5_ASAP7_75t_R | B | A | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5675 | unseen | 135.15 | 0.644 | 31.825 | 30.690 | left out |
| XOR2xp5_ASAP7_75t_R | B | !A | rise_transition | 2 stages | stage 2 worse (0.964) | transition-saturating + transition-saturating | none + none | 0.9982 | unseen | 226.27 | 2.036 | 47.301 | 45.052 | left out |
| XOR2xp5_ASAP7_75t_R | B | A | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4944 | unseen | 123.35 | 14.236 | 267.119 | 260.676 | left out |
| XOR2xp5_ASAP7_75t_R | B | !A | fall_transition | 2 stages | stage 1 worse (1.304) | transition-saturating + transition-saturating | none + none | 1.0915 | unseen | 185.21 | 6.659 | 55.215 | 52.358 | left out |
| XOR2xp5_ASAP7_75t_R | B | A | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4919 | unseen | 56.94 | 13.176 | 180.852 | 176.511 | left out |
| XOR2xp5_ASAP7_75t_L | A | !B | cell_rise | 2 stages | stage 2 worse (0.304) | delay-logarithmic + delay-root-saturating | sweep + law | 0.3811 | table | 16.82 | 3.857 | 39.992 | 40.769 | left out |
| XOR2xp5_ASAP7_75t_L | A | B | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3750 | unseen | 76.95 | 0.396 | 17.220 | 16.470 | left out |
| XOR2xp5_ASAP7_75t_L | A | !B | cell_fall | 2 stages | stage 2 worse (0.794) | delay-root-saturating + delay-logarithmic | law + sweep | 0.8515 | unseen | 226.27 | 16.292 | 81.227 | 77.910 | left out |
| XOR2xp5_ASAP7_75t_L | A | B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3470 | unseen | 9.15 | 20.947 | 108.760 | 106.905 | left out |
| XOR2xp5_ASAP7_75t_L | A | !B | rise_transition | 2 stages | stage 2 worse (0.900) | transition-saturating + transition-saturating | none + none | 0.9639 | unseen | 226.27 | 2.036 | 39.575 | 37.647 | left out |
| XOR2xp5_ASAP7_75t_L | A | B | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4797 | unseen | 123.35 | 14.236 | 225.560 | 220.276 | left out |
| XOR2xp5_ASAP7_75t_L | A | !B | fall_transition | 2 stages | stage 1 worse (1.696) | transition-saturating + transition-saturating | none + none | 0.8412 | unseen | 185.21 | 6.659 | 47.071 | 45.172 | left out |
| XOR2xp5_ASAP7_75t_L | A | B | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5177 | unseen | 123.35 | 14.236 | 169.488 | 165.211 | left out |
| XOR2xp5_ASAP7_75t_L | B | !A | cell_rise | 2 stages | stage 1 worse (0.239) | delay-logarithmic + delay-root-saturating | sweep + law | 0.2651 | unseen | 137.64 | 2.494 | 40.932 | 40.397 | left out |
| XOR2xp5_ASAP7_75t_L | B | A | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.7729 | unseen | 226.27 | 2.036 | 39.661 | 41.255 | left out |
| XOR2xp5_ASAP7_75t_L | B | !A | cell_fall | 2 stages | stage 2 worse (0.771) | delay-root-saturating + delay-logarithmic | law + sweep | 0.9270 | unseen | 226.27 | 16.292 | 85.949 | 82.142 | left out |
| XOR2xp5_ASAP7_75t_L | B | A | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4625 | table | 70.17 | 8.391 | 62.651 | 64.134 | left out |
| XOR2xp5_ASAP7_75t_L | B | !A | rise_transition | 2 stages | stage 2 worse (0.921) | transition-saturating + transition-saturating | none + none | 0.9667 | unseen | 226.27 | 2.036 | 39.965 | 38.031 | left out |
| XOR2xp5_ASAP7_75t_L | B | A | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5014 | unseen | 123.35 | 14.236 | 224.165 | 218.682 | left out |
| XOR2xp5_ASAP7_75t_L | B | !A | fall_transition | 2 stages | stage 1 worse (1.892) | transition-saturating + transition-saturating | none + none | 1.0921 | unseen | 185.21 | 6.659 | 47.489 | 45.030 | left out |
| XOR2xp5_ASAP7_75t_L | B | A | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4028 | unseen | 54.12 | 22.428 | 250.201 | 245.261 | left out |
| XOR2xp5_ASAP7_75t_SL | A | !B | cell_rise | 2 stages | stage 2 worse (0.239) | delay-logarithmic + delay-root-saturating | sweep + sweep | 0.2676 | table | 16.82 | 3.857 | 33.479 | 34.015 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.3965 | unseen | 226.27 | 2.036 | 35.500 | 36.293 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | cell_fall | 2 stages | stage 2 worse (0.727) | delay-root-saturating + delay-logarithmic | sweep + sweep | 0.7210 | unseen | 226.27 | 16.292 | 70.087 | 67.648 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3078 | unseen | 22.76 | 22.099 | 99.546 | 98.037 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | rise_transition | 2 stages | stage 1 worse (0.921) | transition-hypot + transition-hypot | none + none | 0.3729 | unseen | 199.64 | 0.489 | 15.311 | 16.056 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7675 | table | 196.54 | 19.108 | 273.179 | 263.084 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | fall_transition | 2 stages | stage 1 worse (3.070) | transition-hypot + transition-hypot | none + none | 0.7336 | unseen | 113.14 | 8.146 | 50.410 | 48.626 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8704 | table | 196.54 | 19.108 | 212.656 | 203.787 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | cell_rise | 2 stages | stage 2 worse (0.277) | delay-logarithmic + delay-root-saturating | sweep + sweep | 0.2959 | unseen | 226.27 | 16.292 | 106.647 | 105.092 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.6213 | table | 226.27 | 2.036 | 31.561 | 32.803 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | cell_fall | 2 stages | stage 2 worse (0.704) | delay-root-saturating + delay-logarithmic | sweep + sweep | 0.7124 | unseen | 226.27 | 16.292 | 76.080 | 73.463 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3633 | table | 31.15 | 6.565 | 37.782 | 38.509 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | rise_transition | 2 stages | stage 1 worse (1.014) | transition-hypot + transition-hypot | none + none | 0.4682 | table | 205.50 | 4.219 | 61.100 | 59.703 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7688 | table | 196.54 | 19.108 | 271.479 | 261.430 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | fall_transition | 2 stages | stage 1 worse (3.275) | transition-hypot + transition-hypot | none + none | 0.7654 | table | 185.21 | 6.659 | 43.426 | 41.825 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.4812 | unseen | 226.27 | 2.036 | 62.969 | 64.522 | written |
| BUFx8_ASAP7_75t_R | A | default | cell_rise | 2 stages | stage 1 worse (0.666) | delay-logarithmic + delay-logarithmic | law + sweep | 0.6996 | unseen | 205.50 | 67.512 | 100.722 | 97.318 | left out |
| BUFx8_ASAP7_75t_R | A | default | cell_fall | 2 stages | stage 2 worse (0.739) | delay-logarithmic + delay-logarithmic | sweep + law | 0.9311 | unseen | 185.21 | 106.541 | 119.976 | 114.639 | left out |
| BUFx8_ASAP7_75t_R | A | default | rise_transition | 2 stages | stage 1 worse (1.834) | transition-saturating + transition-saturating | none + none | 1.0504 | unseen | 226.27 | 32.583 | 50.802 | 48.267 | left out |
| BUFx8_ASAP7_75t_R | A | default | fall_transition | 2 stages | stage 1 worse (3.454) | transition-saturating + transition-saturating | none + none | 1.4830 | review_table | 252.36 | 8.512 | 20.819 | 23.785 | left out |
| BUFx8_ASAP7_75t_L | A | default | cell_rise | 2 stages | stage 2 worse (0.754) | delay-logarithmic + delay-root-saturating | sweep + law | 0.9611 | unseen | 185.21 | 106.541 | 92.701 | 88.450 | left out |
| BUFx8_ASAP7_75t_L | A | default | cell_fall | 2 stages | stage 2 worse (0.601) | delay-root-saturating + delay-logarithmic | law + sweep | 0.8928 | unseen | 185.21 | 106.541 | 94.437 | 90.401 | left out |
| BUFx8_ASAP7_75t_L | A | default | rise_transition | 2 stages | stage 1 worse (2.257) | transition-saturating + transition-saturating | none + none | 0.9131 | unseen | 205.50 | 67.512 | 79.189 | 75.731 | left out |
| BUFx8_ASAP7_75t_L | A | default | fall_transition | 2 stages | stage 1 worse (5.529) | transition-saturating + transition-saturating | none + none | 1.4271 | table | 243.70 | 8.424 | 18.154 | 21.009 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_rise | 2 stages | stage 2 worse (0.818) | delay-logarithmic + delay-root-saturating | sweep + sweep | 0.8838 | unseen | 185.21 | 106.541 | 76.310 | 73.081 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_fall | 2 stages | stage 2 worse (0.721) | delay-root-saturating + delay-logarithmic | sweep + sweep | 0.7998 | unseen | 226.27 | 260.668 | 136.439 | 131.193 | left out |
| BUFx8_ASAP7_75t_SL | A | default | rise_transition | 2 stages | stage 1 worse (3.575) | transition-hypot + transition-hypot | none + none | 1.2938 | unseen | 243.70 | 8.424 | 18.568 | 21.156 | left out |
| BUFx8_ASAP7_75t_SL | A | default | fall_transition | 2 stages | stage 1 worse (6.183) | transition-hypot + transition-hypot | none + none | 1.9007 | unseen | 243.70 | 8.424 | 18.091 | 21.893 | left out |

## Left-out cells against the other candidates

Each missed table of a left-out cell, with the written form and the candidate of smallest worst unseen share. The candidates are only reported: the choice stays the flavour's pooled choice, and no form is picked on unseen points.

| cell | pin | side state | table | written | share | best candidate | share |
|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_SL | A |  | rise_transition | transition-hypot, V_M none | 1.391 | transition-saturating, V_M none | 0.538 |
| INVx1_ASAP7_75t_SL | A |  | fall_transition | transition-hypot, V_M none | 1.442 | transition-saturating, V_M none | 0.518 |
| INVx6_ASAP7_75t_R | A |  | rise_transition | transition-saturating, V_M none | 1.061 | transition-gain-limited, V_M none | 0.887 |
| INVx6_ASAP7_75t_R | A |  | fall_transition | transition-saturating, V_M none | 1.066 | transition-saturating, V_M none | 1.066 |
| NAND2xp33_ASAP7_75t_SL | B |  | fall_transition | transition-hypot, V_M none | 1.022 | transition-saturating, V_M none | 0.568 |
| NAND3xp33_ASAP7_75t_SL | A |  | rise_transition | transition-hypot, V_M none | 1.080 | transition-saturating, V_M none | 0.620 |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_rise | delay-root-saturating, V_M law | 1.036 | delay-logarithmic, V_M law | 0.625 |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | rise_transition | transition-hypot, V_M none | 1.043 | transition-saturating, V_M none | 0.359 |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | fall_transition | transition-hypot, V_M none | 1.003 | transition-saturating, V_M none | 0.480 |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_rise | delay-root-saturating, V_M law | 1.004 | delay-root-saturating, V_M none | 0.652 |
| XOR2xp5_ASAP7_75t_R | A | !B | stage1:rise_transition | transition-saturating, V_M none | 1.195 | transition-gain-limited, V_M none | 1.063 |
| XOR2xp5_ASAP7_75t_R | B | !A | stage1:rise_transition | transition-saturating, V_M none | 1.304 | transition-power-law, V_M none | 1.290 |
| XOR2xp5_ASAP7_75t_L | A | !B | stage1:rise_transition | transition-saturating, V_M none | 1.696 | transition-power-law, V_M none | 1.483 |
| XOR2xp5_ASAP7_75t_L | B | !A | stage1:rise_transition | transition-saturating, V_M none | 1.892 | transition-saturating, V_M none | 1.892 |
| BUFx8_ASAP7_75t_R | A |  | stage1:rise_transition | transition-saturating, V_M none | 3.454 | transition-power-law, V_M none | 3.259 |
| BUFx8_ASAP7_75t_R | A |  | stage1:fall_transition | transition-saturating, V_M none | 1.834 | transition-saturating, V_M none | 1.834 |
| BUFx8_ASAP7_75t_L | A |  | stage1:rise_transition | transition-saturating, V_M none | 5.529 | transition-power-law, V_M none | 5.205 |
| BUFx8_ASAP7_75t_L | A |  | stage1:fall_transition | transition-saturating, V_M none | 2.257 | transition-saturating, V_M none | 2.257 |
| BUFx8_ASAP7_75t_SL | A |  | stage1:rise_transition | transition-hypot, V_M none | 6.183 | transition-power-law, V_M none | 5.000 |
| BUFx8_ASAP7_75t_SL | A |  | stage1:fall_transition | transition-hypot, V_M none | 3.575 | transition-gain-limited, V_M none | 2.748 |

## Pooled choice of forms

The form and V_M source of each flavour, table kind and input edge are chosen on the selection points of every arc and side state of the flavour's cells in the full set (24 on INVx1, 8 on each other state table). A candidate ranks first by the number of pooled tables whose worst selection share is at most 1, then by the worst share among those tables. A table that misses under every candidate takes no part and is listed below. The unseen points are not read by the choice.

| flavour | table | input edge | form | V_M | tables pooled | within the bound | worst share among them | |
|---|---|---|---|---|---|---|---|---|
| R | delay | rise | delay-saturating | none | 39 | 26 | 0.9864 |  |
| R | delay | rise | delay-saturating | law | 39 | 27 | 0.9893 |  |
| R | delay | rise | delay-saturating | sweep | 39 | 27 | 0.9990 |  |
| R | delay | rise | delay-power-law | none | 39 | 38 | 0.9879 |  |
| R | delay | rise | delay-power-law | law | 39 | 38 | 0.9925 |  |
| R | delay | rise | delay-power-law | sweep | 39 | 34 | 0.9732 |  |
| R | delay | rise | delay-root-saturating | none | 39 | 37 | 0.9504 |  |
| R | delay | rise | delay-root-saturating | law | 39 | 39 | 0.9477 |  |
| R | delay | rise | delay-root-saturating | sweep | 39 | 39 | 0.9100 |  |
| R | delay | rise | delay-logarithmic | none | 39 | 39 | 0.7196 |  |
| R | delay | rise | delay-logarithmic | law | 39 | 39 | 0.6866 | chosen |
| R | delay | rise | delay-logarithmic | sweep | 39 | 39 | 0.7277 |  |
| R | delay | fall | delay-saturating | none | 39 | 17 | 0.9749 |  |
| R | delay | fall | delay-saturating | law | 39 | 17 | 0.9846 |  |
| R | delay | fall | delay-saturating | sweep | 39 | 23 | 0.9936 |  |
| R | delay | fall | delay-power-law | none | 39 | 25 | 0.9884 |  |
| R | delay | fall | delay-power-law | law | 39 | 28 | 0.9992 |  |
| R | delay | fall | delay-power-law | sweep | 39 | 31 | 0.9925 |  |
| R | delay | fall | delay-root-saturating | none | 39 | 39 | 0.9165 |  |
| R | delay | fall | delay-root-saturating | law | 39 | 39 | 0.8270 |  |
| R | delay | fall | delay-root-saturating | sweep | 39 | 39 | 0.8948 |  |
| R | delay | fall | delay-logarithmic | none | 39 | 39 | 0.8399 |  |
| R | delay | fall | delay-logarithmic | law | 39 | 39 | 0.8358 |  |
| R | delay | fall | delay-logarithmic | sweep | 39 | 39 | 0.6979 | chosen |
| R | transition | rise | transition-power-law | none | 38 | 9 | 0.9347 |  |
| R | transition | rise | transition-saturating | none | 38 | 37 | 0.8124 | chosen |
| R | transition | rise | transition-hypot | none | 38 | 13 | 0.9727 |  |
| R | transition | rise | transition-gain-limited | none | 38 | 24 | 0.9765 |  |
| R | transition | fall | transition-power-law | none | 38 | 24 | 0.9992 |  |
| R | transition | fall | transition-saturating | none | 38 | 37 | 0.8319 | chosen |
| R | transition | fall | transition-hypot | none | 38 | 8 | 0.9671 |  |
| R | transition | fall | transition-gain-limited | none | 38 | 32 | 0.9844 |  |
| L | delay | rise | delay-saturating | none | 34 | 29 | 0.9791 |  |
| L | delay | rise | delay-saturating | law | 34 | 24 | 0.9691 |  |
| L | delay | rise | delay-saturating | sweep | 34 | 26 | 0.9783 |  |
| L | delay | rise | delay-power-law | none | 34 | 26 | 0.8794 |  |
| L | delay | rise | delay-power-law | law | 34 | 33 | 0.9823 |  |
| L | delay | rise | delay-power-law | sweep | 34 | 33 | 0.9721 |  |
| L | delay | rise | delay-root-saturating | none | 34 | 25 | 0.9629 |  |
| L | delay | rise | delay-root-saturating | law | 34 | 26 | 0.9622 |  |
| L | delay | rise | delay-root-saturating | sweep | 34 | 32 | 0.9056 |  |
| L | delay | rise | delay-logarithmic | none | 34 | 29 | 0.9035 |  |
| L | delay | rise | delay-logarithmic | law | 34 | 33 | 0.8007 |  |
| L | delay | rise | delay-logarithmic | sweep | 34 | 34 | 0.7670 | chosen |
| L | delay | fall | delay-saturating | none | 34 | 15 | 0.9344 |  |
| L | delay | fall | delay-saturating | law | 34 | 15 | 0.8290 |  |
| L | delay | fall | delay-saturating | sweep | 34 | 23 | 0.9705 |  |
| L | delay | fall | delay-power-law | none | 34 | 9 | 0.9651 |  |
| L | delay | fall | delay-power-law | law | 34 | 18 | 0.9619 |  |
| L | delay | fall | delay-power-law | sweep | 34 | 26 | 0.9611 |  |
| L | delay | fall | delay-root-saturating | none | 34 | 34 | 0.9041 |  |
| L | delay | fall | delay-root-saturating | law | 34 | 34 | 0.6733 | chosen |
| L | delay | fall | delay-root-saturating | sweep | 34 | 34 | 0.7117 |  |
| L | delay | fall | delay-logarithmic | none | 34 | 26 | 0.9537 |  |
| L | delay | fall | delay-logarithmic | law | 34 | 34 | 0.9575 |  |
| L | delay | fall | delay-logarithmic | sweep | 34 | 34 | 0.7520 |  |
| L | transition | rise | transition-power-law | none | 33 | 8 | 0.9342 |  |
| L | transition | rise | transition-saturating | none | 33 | 33 | 0.8213 | chosen |
| L | transition | rise | transition-hypot | none | 33 | 22 | 0.9795 |  |
| L | transition | rise | transition-gain-limited | none | 33 | 17 | 0.9667 |  |
| L | transition | fall | transition-power-law | none | 32 | 11 | 0.9973 |  |
| L | transition | fall | transition-saturating | none | 32 | 32 | 0.7066 | chosen |
| L | transition | fall | transition-hypot | none | 32 | 15 | 0.8971 |  |
| L | transition | fall | transition-gain-limited | none | 32 | 23 | 0.9560 |  |
| SL | delay | rise | delay-saturating | none | 34 | 19 | 0.9485 |  |
| SL | delay | rise | delay-saturating | sweep | 34 | 27 | 0.9812 |  |
| SL | delay | rise | delay-power-law | none | 34 | 14 | 0.9372 |  |
| SL | delay | rise | delay-power-law | sweep | 34 | 34 | 0.8148 |  |
| SL | delay | rise | delay-root-saturating | none | 34 | 14 | 0.7839 |  |
| SL | delay | rise | delay-root-saturating | sweep | 34 | 28 | 0.9514 |  |
| SL | delay | rise | delay-logarithmic | none | 34 | 16 | 0.9765 |  |
| SL | delay | rise | delay-logarithmic | sweep | 34 | 34 | 0.6897 | chosen |
| SL | delay | fall | delay-saturating | none | 34 | 14 | 0.8764 |  |
| SL | delay | fall | delay-saturating | sweep | 34 | 24 | 0.9948 |  |
| SL | delay | fall | delay-power-law | none | 34 | 9 | 0.9922 |  |
| SL | delay | fall | delay-power-law | sweep | 34 | 26 | 0.9374 |  |
| SL | delay | fall | delay-root-saturating | none | 34 | 32 | 0.9830 |  |
| SL | delay | fall | delay-root-saturating | sweep | 34 | 34 | 0.7246 | chosen |
| SL | delay | fall | delay-logarithmic | none | 34 | 20 | 0.9625 |  |
| SL | delay | fall | delay-logarithmic | sweep | 34 | 34 | 0.7848 |  |
| SL | transition | rise | transition-power-law | none | 33 | 12 | 0.9900 |  |
| SL | transition | rise | transition-saturating | none | 33 | 19 | 0.9922 |  |
| SL | transition | rise | transition-hypot | none | 33 | 32 | 0.9564 | chosen |
| SL | transition | rise | transition-gain-limited | none | 33 | 20 | 0.9635 |  |
| SL | transition | fall | transition-power-law | none | 33 | 7 | 0.9850 |  |
| SL | transition | fall | transition-saturating | none | 33 | 25 | 0.9870 |  |
| SL | transition | fall | transition-hypot | none | 33 | 30 | 0.8259 | chosen |
| SL | transition | fall | transition-gain-limited | none | 33 | 20 | 0.9995 |  |

Tables that miss under every candidate:

| flavour | cell | pin | side state | table | input edge | best candidate | best selection share |
|---|---|---|---|---|---|---|---|
| R | BUFx8_ASAP7_75t_R | A |  | stage1:fall_transition | rise | transition-saturating, V_M none | 1.2707 |
| R | BUFx8_ASAP7_75t_R | A |  | stage1:rise_transition | fall | transition-saturating, V_M none | 2.1372 |
| L | BUFx8_ASAP7_75t_L | A |  | stage1:fall_transition | rise | transition-saturating, V_M none | 1.5375 |
| L | XOR2xp5_ASAP7_75t_L | B | !A | stage1:rise_transition | fall | transition-gain-limited, V_M none | 1.0246 |
| L | BUFx8_ASAP7_75t_L | A |  | stage1:rise_transition | fall | transition-saturating, V_M none | 2.4055 |
| SL | BUFx8_ASAP7_75t_SL | A |  | stage1:fall_transition | rise | transition-saturating, V_M none | 1.3309 |
| SL | BUFx8_ASAP7_75t_SL | A |  | stage1:rise_transition | fall | transition-gain-limited, V_M none | 2.7030 |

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
| R | single stage | left out for 1 of 9 cells | 3648 | 10 | 1.609 | 8.374 | [R_single_stage.svg](histograms/R_single_stage.svg) |
| R | stack of two | written | 7680 | 0 | 1.057 | 8.186 | [R_stack_of_two.svg](histograms/R_stack_of_two.svg) |
| R | stack of three | written | 576 | 0 | 1.079 | 5.539 | [R_stack_of_three.svg](histograms/R_stack_of_three.svg) |
| R | multi-stage | left out | 384 | 5 | 1.915 | 12.197 | [R_multi_stage.svg](histograms/R_multi_stage.svg) |
| R | non-unate | left out | 1536 | 4 | 1.123 | 5.924 | [R_non_unate.svg](histograms/R_non_unate.svg) |
| L | single stage | written | 1728 | 0 | 1.284 | 7.569 | [L_single_stage.svg](histograms/L_single_stage.svg) |
| L | stack of two | left out for 2 of 4 cells | 7680 | 2 | 1.006 | 8.807 | [L_stack_of_two.svg](histograms/L_stack_of_two.svg) |
| L | stack of three | written | 576 | 0 | 1.307 | 6.793 | [L_stack_of_three.svg](histograms/L_stack_of_three.svg) |
| L | multi-stage | left out | 384 | 6 | 1.941 | 13.535 | [L_multi_stage.svg](histograms/L_multi_stage.svg) |
| L | non-unate | left out | 1536 | 1 | 1.127 | 7.175 | [L_non_unate.svg](histograms/L_non_unate.svg) |
| SL | single stage | left out for 3 of 4 cells | 1728 | 21 | 1.323 | 7.211 | [SL_single_stage.svg](histograms/SL_single_stage.svg) |
| SL | stack of two | left out for 2 of 4 cells | 7680 | 5 | 1.264 | 9.698 | [SL_stack_of_two.svg](histograms/SL_stack_of_two.svg) |
| SL | stack of three | left out | 576 | 0 | 1.485 | 6.579 | [SL_stack_of_three.svg](histograms/SL_stack_of_three.svg) |
| SL | multi-stage | left out | 384 | 20 | 2.055 | 19.891 | [SL_multi_stage.svg](histograms/SL_multi_stage.svg) |
| SL | non-unate | written | 1536 | 0 | 1.264 | 11.243 | [SL_non_unate.svg](histograms/SL_non_unate.svg) |
