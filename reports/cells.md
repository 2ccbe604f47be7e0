# Cell models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C, on the kit's `.sp` netlists with their extracted parasitics. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 71fe1f9.

Each table is the model `R (C + Cp)` scaled by ln 2 or T, plus the slope term and form that its flavour chose on the pooled selection points for the input edge of its first stage. R is the saturated Req of the fitted law over the fins of the switching devices, times the measured stack factor of the stack height, and T is the transition factor of the inverter nearest in fins, times the transition stack factor over the stack factor. Every side state that lets the pin switch the output is simulated and has its own model. A pin with several states has a timing group per state with its `when`, and a default group that holds one state's whole arc per output edge (the state whose delay is the largest at the most training points). The default group's delay is judged against the slowest state. A share is the worst error at the judged points of a table as a share of the bound (5 % or 2 ps). The judged points are the unseen and review points, taken both by the model's formula and by the written table, and the set column tells which gave the worst. Above 1 misses, and the cell is left out of the model library.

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
| INVx1_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5408 | unseen | 29.48 | 6.432 | 64.961 | 63.251 | written |
| INVx1_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.4857 | unseen | 30.94 | 21.774 | 157.371 | 153.640 | written |
| INVx1_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.3994 | unseen | 226.27 | 4.073 | 49.556 | 50.566 | written |
| INVx1_ASAP7_75t_L | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5597 | table | 93.54 | 14.790 | 67.688 | 69.637 | written |
| INVx1_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.4436 | unseen | 30.94 | 21.774 | 171.111 | 167.398 | written |
| INVx1_ASAP7_75t_L | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.4499 | unseen | 30.94 | 21.774 | 135.558 | 132.575 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.6911 | unseen | 226.27 | 4.073 | 40.270 | 41.711 | left out |
| INVx1_ASAP7_75t_SL | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.2741 | table | 93.54 | 14.790 | 57.409 | 58.207 | left out |
| INVx1_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 1.3912 | unseen | 226.27 | 4.073 | 61.735 | 66.350 | left out |
| INVx1_ASAP7_75t_SL | A | default | fall_transition | 1 n | 1.000 | transition-hypot | none | 1.4423 | unseen | 226.27 | 4.073 | 55.940 | 60.287 | left out |
| INVx2_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6425 | table | 93.54 | 29.579 | 96.365 | 99.563 | written |
| INVx2_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6633 | table | 93.54 | 29.579 | 84.356 | 87.250 | written |
| INVx2_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5256 | unseen | 29.48 | 12.864 | 64.414 | 62.764 | written |
| INVx2_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.4768 | unseen | 30.94 | 43.548 | 158.134 | 154.452 | written |
| INVx3_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5291 | table | 29.48 | 12.864 | 30.206 | 31.264 | written |
| INVx3_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.5414 | table | 93.54 | 29.579 | 65.574 | 67.398 | written |
| INVx3_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.7328 | unseen | 30.94 | 43.548 | 139.284 | 134.361 | written |
| INVx3_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.7209 | unseen | 30.94 | 43.548 | 109.794 | 105.974 | written |
| INVx4_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6361 | table | 93.54 | 59.159 | 96.770 | 99.948 | written |
| INVx4_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6527 | table | 93.54 | 59.159 | 84.638 | 87.493 | written |
| INVx4_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5198 | unseen | 29.48 | 25.728 | 65.497 | 63.838 | written |
| INVx4_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.4644 | unseen | 30.94 | 87.096 | 161.585 | 157.918 | written |
| INVx6_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.6496 | unseen | 226.27 | 260.668 | 265.219 | 274.123 | written |
| INVx6_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6543 | table | 93.54 | 118.317 | 103.261 | 106.754 | written |
| INVx6_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.9644 | unseen | 29.48 | 51.457 | 88.218 | 84.159 | written |
| INVx6_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.9970 | unseen | 30.94 | 174.192 | 224.925 | 214.244 | written |
| INVx8_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5997 | table | 93.54 | 118.317 | 97.969 | 100.997 | written |
| INVx8_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6042 | table | 93.54 | 118.317 | 85.563 | 88.228 | written |
| INVx8_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5071 | unseen | 29.48 | 51.457 | 68.204 | 66.517 | written |
| INVx8_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.4347 | unseen | 30.94 | 174.192 | 170.493 | 166.866 | written |
| NAND2xp33_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3879 | unseen | 226.27 | 16.292 | 292.481 | 298.266 | written |
| NAND2xp33_ASAP7_75t_R | A | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5283 | unseen | 7.06 | 12.310 | 119.859 | 116.774 | written |
| NAND2xp33_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.7081 | unseen | 93.54 | 7.395 | 222.387 | 214.783 | written |
| NAND2xp33_ASAP7_75t_R | A | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4624 | unseen | 226.27 | 16.292 | 332.734 | 325.214 | written |
| NAND2xp33_ASAP7_75t_R | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5070 | unseen | 56.57 | 0.509 | 26.753 | 25.739 | written |
| NAND2xp33_ASAP7_75t_R | B | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5208 | table | 93.54 | 7.395 | 101.477 | 104.190 | written |
| NAND2xp33_ASAP7_75t_R | B | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.7288 | unseen | 93.54 | 7.395 | 220.347 | 212.600 | written |
| NAND2xp33_ASAP7_75t_R | B | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4694 | unseen | 30.94 | 10.887 | 212.682 | 207.805 | written |
| NAND2xp33_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.2647 | unseen | 30.94 | 10.887 | 126.245 | 124.596 | written |
| NAND2xp33_ASAP7_75t_L | A | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4103 | unseen | 22.76 | 22.099 | 169.837 | 166.423 | written |
| NAND2xp33_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5602 | unseen | 29.48 | 3.216 | 83.770 | 81.487 | written |
| NAND2xp33_ASAP7_75t_L | A | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5659 | unseen | 226.27 | 16.292 | 284.611 | 276.780 | written |
| NAND2xp33_ASAP7_75t_L | B | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.5581 | unseen | 226.27 | 2.036 | 65.225 | 67.097 | written |
| NAND2xp33_ASAP7_75t_L | B | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4566 | table | 93.54 | 7.395 | 79.702 | 81.564 | written |
| NAND2xp33_ASAP7_75t_L | B | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.6033 | unseen | 29.48 | 3.216 | 81.761 | 79.367 | written |
| NAND2xp33_ASAP7_75t_L | B | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4745 | unseen | 30.94 | 10.887 | 179.647 | 175.484 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.2678 | unseen | 30.94 | 10.887 | 109.658 | 108.209 | left out |
| NAND2xp33_ASAP7_75t_SL | A | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3875 | unseen | 22.76 | 22.099 | 145.135 | 142.376 | left out |
| NAND2xp33_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 0.7105 | unseen | 113.14 | 1.018 | 44.045 | 45.667 | left out |
| NAND2xp33_ASAP7_75t_SL | A | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8874 | unseen | 226.27 | 16.292 | 262.341 | 251.196 | left out |
| NAND2xp33_ASAP7_75t_SL | B | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.4712 | unseen | 226.27 | 2.036 | 55.820 | 57.167 | left out |
| NAND2xp33_ASAP7_75t_SL | B | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3514 | unseen | 22.76 | 22.099 | 147.608 | 145.059 | left out |
| NAND2xp33_ASAP7_75t_SL | B | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 0.9009 | unseen | 226.27 | 2.036 | 78.661 | 82.371 | left out |
| NAND2xp33_ASAP7_75t_SL | B | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 1.0224 | unseen | 226.27 | 2.036 | 65.026 | 68.529 | left out |
| NOR2xp33_ASAP7_75t_R | A | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3487 | unseen | 28.28 | 2.036 | 36.327 | 37.025 | written |
| NOR2xp33_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.5135 | unseen | 22.76 | 22.099 | 246.054 | 239.894 | written |
| NOR2xp33_ASAP7_75t_R | A | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5349 | unseen | 226.27 | 16.292 | 452.211 | 440.431 | written |
| NOR2xp33_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.5735 | unseen | 29.48 | 3.216 | 77.097 | 74.948 | written |
| NOR2xp33_ASAP7_75t_R | B | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4549 | unseen | 56.57 | 0.509 | 24.037 | 23.127 | written |
| NOR2xp33_ASAP7_75t_R | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.5073 | unseen | 22.76 | 22.099 | 245.546 | 239.472 | written |
| NOR2xp33_ASAP7_75t_R | B | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5963 | unseen | 93.54 | 7.395 | 212.161 | 206.019 | written |
| NOR2xp33_ASAP7_75t_R | B | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.5966 | unseen | 29.48 | 3.216 | 75.302 | 73.120 | written |
| NOR2xp33_ASAP7_75t_L | A | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3490 | unseen | 226.27 | 2.036 | 46.519 | 47.345 | written |
| NOR2xp33_ASAP7_75t_L | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.4132 | table | 93.54 | 7.395 | 93.843 | 95.822 | written |
| NOR2xp33_ASAP7_75t_L | A | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5512 | unseen | 226.27 | 16.292 | 380.000 | 369.808 | written |
| NOR2xp33_ASAP7_75t_L | A | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.4660 | unseen | 30.94 | 10.887 | 203.488 | 198.855 | written |
| NOR2xp33_ASAP7_75t_L | B | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.2881 | unseen | 56.57 | 0.509 | 17.958 | 17.382 | written |
| NOR2xp33_ASAP7_75t_L | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.4928 | table | 93.54 | 7.395 | 92.901 | 95.248 | written |
| NOR2xp33_ASAP7_75t_L | B | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.5134 | unseen | 29.48 | 3.216 | 78.132 | 76.177 | written |
| NOR2xp33_ASAP7_75t_L | B | default | fall_transition | 1 n | 1.000 | transition-saturating | none | 0.4681 | unseen | 29.48 | 3.216 | 64.983 | 63.497 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.6721 | unseen | 226.27 | 2.036 | 34.128 | 35.472 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.3485 | table | 93.54 | 7.395 | 80.248 | 81.671 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7703 | unseen | 226.27 | 16.292 | 339.237 | 326.656 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | fall_transition | 1 n | 1.000 | transition-hypot | none | 0.5647 | unseen | 226.27 | 2.036 | 74.920 | 77.097 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.7395 | unseen | 226.27 | 2.036 | 43.890 | 45.575 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.4026 | table | 93.54 | 7.395 | 79.489 | 81.122 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.8256 | unseen | 226.27 | 2.036 | 76.055 | 79.330 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | fall_transition | 1 n | 1.000 | transition-hypot | none | 0.9827 | unseen | 226.27 | 2.036 | 70.381 | 74.018 | written |
| NAND3xp33_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5935 | unseen | 56.57 | 0.509 | 21.000 | 19.813 | written |
| NAND3xp33_ASAP7_75t_R | A | default | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.4930 | unseen | 22.76 | 22.099 | 209.535 | 204.494 | written |
| NAND3xp33_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5760 | unseen | 30.94 | 10.887 | 155.146 | 150.803 | written |
| NAND3xp33_ASAP7_75t_R | A | default | fall_transition | 3 n | 2.538 | transition-saturating | none | 0.4346 | unseen | 30.94 | 10.887 | 209.931 | 205.466 | written |
| NAND3xp33_ASAP7_75t_R | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5729 | unseen | 113.14 | 1.018 | 37.087 | 35.941 | written |
| NAND3xp33_ASAP7_75t_R | B | default | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.5157 | unseen | 22.76 | 22.099 | 208.719 | 203.472 | written |
| NAND3xp33_ASAP7_75t_R | B | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5166 | unseen | 30.94 | 10.887 | 156.636 | 152.692 | written |
| NAND3xp33_ASAP7_75t_R | B | default | fall_transition | 3 n | 2.538 | transition-saturating | none | 0.4638 | unseen | 226.27 | 16.292 | 328.416 | 320.972 | written |
| NAND3xp33_ASAP7_75t_R | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5578 | unseen | 113.14 | 1.018 | 39.016 | 37.900 | written |
| NAND3xp33_ASAP7_75t_R | C | default | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.4985 | unseen | 22.76 | 22.099 | 207.919 | 202.863 | written |
| NAND3xp33_ASAP7_75t_R | C | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5255 | unseen | 30.94 | 10.887 | 158.159 | 154.110 | written |
| NAND3xp33_ASAP7_75t_R | C | default | fall_transition | 3 n | 2.538 | transition-saturating | none | 0.4223 | unseen | 226.27 | 16.292 | 320.787 | 314.154 | written |
| NAND3xp33_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.8832 | unseen | 226.27 | 2.036 | 43.841 | 45.866 | written |
| NAND3xp33_ASAP7_75t_L | A | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.4420 | table | 93.54 | 7.395 | 76.285 | 78.009 | written |
| NAND3xp33_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.5371 | unseen | 30.94 | 10.887 | 131.879 | 128.430 | written |
| NAND3xp33_ASAP7_75t_L | A | default | fall_transition | 3 n | 2.389 | transition-saturating | none | 0.4304 | unseen | 30.94 | 10.887 | 176.059 | 172.350 | written |
| NAND3xp33_ASAP7_75t_L | B | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.3770 | unseen | 28.28 | 16.292 | 97.509 | 95.705 | written |
| NAND3xp33_ASAP7_75t_L | B | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.3787 | unseen | 22.76 | 22.099 | 162.315 | 159.299 | written |
| NAND3xp33_ASAP7_75t_L | B | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.4757 | unseen | 30.94 | 10.887 | 133.469 | 130.368 | written |
| NAND3xp33_ASAP7_75t_L | B | default | fall_transition | 3 n | 2.389 | transition-saturating | none | 0.5351 | unseen | 226.27 | 16.292 | 279.089 | 271.817 | written |
| NAND3xp33_ASAP7_75t_L | C | default | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.2342 | table | 29.48 | 3.216 | 30.146 | 30.614 | written |
| NAND3xp33_ASAP7_75t_L | C | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.3790 | unseen | 22.76 | 22.099 | 161.471 | 158.468 | written |
| NAND3xp33_ASAP7_75t_L | C | default | rise_transition | 1 p | 1.000 | transition-saturating | none | 0.4969 | unseen | 30.94 | 10.887 | 135.116 | 131.841 | written |
| NAND3xp33_ASAP7_75t_L | C | default | fall_transition | 3 n | 2.389 | transition-saturating | none | 0.7904 | unseen | 226.27 | 16.292 | 275.286 | 264.820 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.8500 | unseen | 226.27 | 2.036 | 34.645 | 36.344 | left out |
| NAND3xp33_ASAP7_75t_SL | A | default | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.3635 | table | 93.54 | 7.395 | 63.016 | 64.183 | left out |
| NAND3xp33_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 1.0804 | unseen | 226.27 | 2.036 | 60.201 | 63.639 | left out |
| NAND3xp33_ASAP7_75t_SL | A | default | fall_transition | 3 n | 2.285 | transition-hypot | none | 0.5857 | unseen | 226.27 | 2.036 | 67.327 | 69.358 | left out |
| NAND3xp33_ASAP7_75t_SL | B | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.5480 | unseen | 226.27 | 2.036 | 38.299 | 39.395 | left out |
| NAND3xp33_ASAP7_75t_SL | B | default | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.4230 | unseen | 226.27 | 2.036 | 27.403 | 28.249 | left out |
| NAND3xp33_ASAP7_75t_SL | B | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 0.7422 | unseen | 226.27 | 2.036 | 64.280 | 66.758 | left out |
| NAND3xp33_ASAP7_75t_SL | B | default | fall_transition | 3 n | 2.285 | transition-hypot | none | 0.8709 | unseen | 226.27 | 16.292 | 256.973 | 246.250 | left out |
| NAND3xp33_ASAP7_75t_SL | C | default | cell_rise | 1 p | 1.000 | delay-root-saturating | sweep | 0.3836 | unseen | 28.28 | 16.292 | 85.325 | 83.720 | left out |
| NAND3xp33_ASAP7_75t_SL | C | default | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.5017 | unseen | 226.27 | 16.292 | 111.121 | 108.402 | left out |
| NAND3xp33_ASAP7_75t_SL | C | default | rise_transition | 1 p | 1.000 | transition-hypot | none | 0.5408 | unseen | 30.94 | 10.887 | 121.559 | 118.358 | left out |
| NAND3xp33_ASAP7_75t_SL | C | default | fall_transition | 3 n | 2.285 | transition-hypot | none | 0.7720 | unseen | 226.27 | 2.036 | 60.612 | 63.046 | left out |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5329 | table | 7.06 | 12.310 | 81.917 | 84.159 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3082 | unseen | 113.14 | 1.018 | 35.894 | 35.277 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3196 | table | 29.48 | 3.216 | 39.761 | 40.407 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3082 | unseen | 113.14 | 1.018 | 35.894 | 35.277 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4492 | unseen | 22.76 | 22.099 | 147.931 | 144.682 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4052 | unseen | 22.76 | 22.099 | 147.294 | 144.369 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4516 | unseen | 22.76 | 22.099 | 147.180 | 143.930 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4492 | unseen | 22.76 | 22.099 | 147.931 | 144.682 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.2661 | unseen | 29.48 | 3.216 | 52.927 | 52.232 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4043 | unseen | 93.54 | 7.395 | 147.562 | 144.638 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4218 | unseen | 93.54 | 7.395 | 146.229 | 143.209 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4043 | unseen | 93.54 | 7.395 | 147.562 | 144.638 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3252 | unseen | 29.48 | 3.216 | 50.188 | 49.385 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3617 | unseen | 29.48 | 3.216 | 51.436 | 50.522 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3310 | unseen | 29.48 | 3.216 | 49.558 | 48.751 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3252 | unseen | 29.48 | 3.216 | 50.188 | 49.385 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5996 | table | 7.06 | 12.310 | 81.424 | 83.941 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4041 | table | 29.48 | 3.216 | 40.451 | 41.285 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4359 | table | 29.48 | 3.216 | 39.008 | 39.880 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4041 | table | 29.48 | 3.216 | 40.451 | 41.285 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4965 | table | 93.54 | 7.395 | 79.871 | 81.905 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6055 | table | 93.54 | 7.395 | 79.110 | 81.580 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5274 | table | 93.54 | 7.395 | 78.945 | 81.084 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4965 | table | 93.54 | 7.395 | 79.871 | 81.905 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.2905 | unseen | 29.48 | 3.216 | 51.762 | 51.021 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4235 | unseen | 93.54 | 7.395 | 146.126 | 143.096 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4506 | unseen | 29.48 | 3.216 | 65.271 | 63.833 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4235 | unseen | 93.54 | 7.395 | 146.126 | 143.096 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4470 | unseen | 30.94 | 10.887 | 147.914 | 144.681 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4689 | unseen | 30.94 | 10.887 | 149.207 | 145.789 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4478 | unseen | 30.94 | 10.887 | 147.257 | 144.032 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4470 | unseen | 30.94 | 10.887 | 147.914 | 144.681 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4745 | table | 93.54 | 7.395 | 79.677 | 81.613 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4895 | unseen | 113.14 | 1.018 | 40.217 | 39.238 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4590 | unseen | 56.57 | 0.509 | 23.448 | 22.530 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4895 | unseen | 113.14 | 1.018 | 40.217 | 39.238 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4433 | unseen | 22.76 | 22.099 | 146.456 | 143.280 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.3947 | unseen | 22.76 | 22.099 | 146.636 | 143.798 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4486 | unseen | 22.76 | 22.099 | 146.575 | 143.360 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.3947 | unseen | 22.76 | 22.099 | 146.636 | 143.798 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5311 | unseen | 30.94 | 10.887 | 151.351 | 147.436 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4687 | unseen | 29.48 | 3.216 | 69.566 | 67.973 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4847 | unseen | 30.94 | 10.887 | 199.910 | 195.180 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4687 | unseen | 29.48 | 3.216 | 69.566 | 67.973 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3512 | unseen | 29.48 | 3.216 | 47.878 | 47.052 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3851 | unseen | 29.48 | 3.216 | 49.737 | 48.798 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3473 | unseen | 29.48 | 3.216 | 47.846 | 47.029 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3851 | unseen | 29.48 | 3.216 | 49.737 | 48.798 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5418 | unseen | 56.57 | 0.509 | 19.476 | 18.392 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5749 | unseen | 56.57 | 0.509 | 24.148 | 22.998 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5767 | unseen | 56.57 | 0.509 | 21.958 | 20.805 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.5749 | unseen | 56.57 | 0.509 | 24.148 | 22.998 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5203 | table | 93.54 | 7.395 | 77.899 | 79.980 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5843 | table | 93.54 | 7.395 | 78.242 | 80.596 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4953 | unseen | 56.57 | 0.509 | 19.046 | 18.055 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5843 | table | 93.54 | 7.395 | 78.242 | 80.596 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5374 | unseen | 30.94 | 10.887 | 150.161 | 146.232 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4976 | unseen | 29.48 | 3.216 | 68.037 | 66.386 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5179 | unseen | 29.48 | 3.216 | 66.688 | 65.004 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4976 | unseen | 29.48 | 3.216 | 68.037 | 66.386 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4580 | unseen | 30.94 | 10.887 | 145.476 | 142.219 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4780 | unseen | 30.94 | 10.887 | 147.399 | 143.958 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4508 | unseen | 30.94 | 10.887 | 145.408 | 142.203 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4780 | unseen | 30.94 | 10.887 | 147.399 | 143.958 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4194 | table | 7.06 | 12.310 | 65.468 | 66.870 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.2379 | unseen | 113.14 | 1.018 | 26.646 | 26.171 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.2521 | unseen | 56.57 | 0.509 | 15.982 | 15.478 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.2379 | unseen | 113.14 | 1.018 | 26.646 | 26.171 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3240 | unseen | 22.76 | 22.099 | 117.075 | 115.208 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3060 | unseen | 22.76 | 22.099 | 116.750 | 114.991 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3304 | unseen | 22.76 | 22.099 | 116.455 | 114.562 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3240 | unseen | 22.76 | 22.099 | 117.075 | 115.208 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2292 | unseen | 30.94 | 10.887 | 127.198 | 125.757 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.3890 | unseen | 29.48 | 3.216 | 57.763 | 56.661 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4169 | unseen | 29.48 | 3.216 | 56.368 | 55.217 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.3890 | unseen | 29.48 | 3.216 | 57.763 | 56.661 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4539 | unseen | 226.27 | 16.292 | 202.322 | 197.832 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5416 | unseen | 226.27 | 16.292 | 204.343 | 198.955 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4927 | unseen | 226.27 | 16.292 | 202.142 | 197.282 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4539 | unseen | 226.27 | 16.292 | 202.322 | 197.832 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 1.0362 | unseen | 226.27 | 2.036 | 37.149 | 39.221 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.5998 | table | 226.27 | 2.036 | 41.115 | 42.386 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.8197 | unseen | 226.27 | 2.036 | 38.961 | 40.626 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.5998 | table | 226.27 | 2.036 | 41.115 | 42.386 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4282 | table | 93.54 | 7.395 | 62.295 | 63.658 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4718 | table | 93.54 | 7.395 | 61.922 | 63.418 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4241 | table | 93.54 | 7.395 | 61.589 | 62.923 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4282 | table | 93.54 | 7.395 | 62.295 | 63.658 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2396 | unseen | 30.94 | 10.887 | 126.039 | 124.547 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4192 | unseen | 29.48 | 3.216 | 56.316 | 55.160 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4482 | unseen | 29.48 | 3.216 | 54.921 | 53.718 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4192 | unseen | 29.48 | 3.216 | 56.316 | 55.160 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4021 | unseen | 30.94 | 10.887 | 125.415 | 122.944 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4339 | unseen | 30.94 | 10.887 | 126.618 | 123.930 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4083 | unseen | 30.94 | 10.887 | 124.796 | 122.299 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4021 | unseen | 30.94 | 10.887 | 125.415 | 122.944 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3031 | unseen | 28.28 | 16.292 | 91.596 | 90.228 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3708 | unseen | 113.14 | 1.018 | 31.289 | 30.547 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3851 | unseen | 56.57 | 0.509 | 18.252 | 17.482 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3708 | unseen | 113.14 | 1.018 | 31.289 | 30.547 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.2923 | unseen | 22.76 | 22.099 | 115.706 | 114.040 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3375 | table | 93.54 | 7.395 | 52.520 | 53.422 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.2967 | unseen | 22.76 | 22.099 | 115.808 | 114.115 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3375 | table | 93.54 | 7.395 | 52.520 | 53.422 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.3972 | unseen | 30.94 | 10.887 | 126.662 | 124.196 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4518 | unseen | 30.94 | 10.887 | 168.536 | 164.813 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4645 | unseen | 30.94 | 10.887 | 167.096 | 163.303 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4518 | unseen | 30.94 | 10.887 | 168.536 | 164.813 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4915 | unseen | 226.27 | 16.292 | 200.310 | 195.506 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5242 | unseen | 226.27 | 16.292 | 202.349 | 197.181 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4909 | unseen | 226.27 | 16.292 | 200.306 | 195.507 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.5242 | unseen | 226.27 | 16.292 | 202.349 | 197.181 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.8164 | unseen | 226.27 | 2.036 | 40.521 | 42.246 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3352 | unseen | 226.27 | 2.036 | 49.666 | 50.512 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4679 | unseen | 226.27 | 2.036 | 47.330 | 48.464 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3352 | unseen | 226.27 | 2.036 | 49.666 | 50.512 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4660 | table | 93.54 | 7.395 | 60.567 | 62.012 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5888 | table | 93.54 | 7.395 | 60.740 | 62.582 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4665 | table | 93.54 | 7.395 | 60.638 | 62.086 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5888 | table | 93.54 | 7.395 | 60.740 | 62.582 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.3972 | unseen | 30.94 | 10.887 | 125.428 | 122.985 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4617 | unseen | 30.94 | 10.887 | 166.987 | 163.219 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4733 | unseen | 30.94 | 10.887 | 165.534 | 161.707 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4617 | unseen | 30.94 | 10.887 | 166.987 | 163.219 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4081 | unseen | 30.94 | 10.887 | 122.995 | 120.536 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4340 | unseen | 30.94 | 10.887 | 124.801 | 122.151 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4040 | unseen | 30.94 | 10.887 | 122.954 | 120.519 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4340 | unseen | 30.94 | 10.887 | 124.801 | 122.151 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4770 | unseen | 226.27 | 2.036 | 32.959 | 33.913 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.3075 | unseen | 226.27 | 2.036 | 36.645 | 37.260 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.3876 | unseen | 226.27 | 2.036 | 35.132 | 35.907 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.3075 | unseen | 226.27 | 2.036 | 36.645 | 37.260 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3020 | unseen | 22.76 | 22.099 | 99.915 | 98.428 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3089 | unseen | 22.76 | 22.099 | 99.794 | 98.276 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3339 | unseen | 22.76 | 22.099 | 99.469 | 97.835 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3020 | unseen | 22.76 | 22.099 | 99.915 | 98.428 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.4657 | unseen | 226.27 | 16.292 | 195.720 | 191.266 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7031 | unseen | 226.27 | 16.292 | 242.824 | 234.577 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7585 | unseen | 226.27 | 16.292 | 241.928 | 233.088 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7031 | unseen | 226.27 | 16.292 | 242.824 | 234.577 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8608 | unseen | 226.27 | 16.292 | 190.044 | 182.202 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8780 | unseen | 226.27 | 16.292 | 191.517 | 183.463 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8918 | unseen | 226.27 | 16.292 | 189.958 | 181.849 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8608 | unseen | 226.27 | 16.292 | 190.044 | 182.202 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.6848 | unseen | 226.27 | 2.036 | 29.125 | 30.494 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5195 | unseen | 226.27 | 2.036 | 32.680 | 33.719 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.6388 | unseen | 226.27 | 2.036 | 30.956 | 32.234 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5195 | unseen | 226.27 | 2.036 | 32.680 | 33.719 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3534 | table | 93.54 | 7.395 | 51.557 | 52.484 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3680 | table | 93.54 | 7.395 | 51.260 | 52.221 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2815 | table | 93.54 | 7.395 | 50.971 | 51.698 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3534 | table | 93.54 | 7.395 | 51.557 | 52.484 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.4705 | unseen | 226.27 | 2.036 | 59.104 | 60.528 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7032 | unseen | 226.27 | 16.292 | 241.014 | 232.828 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7569 | unseen | 226.27 | 16.292 | 240.089 | 231.334 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7032 | unseen | 226.27 | 16.292 | 241.014 | 232.828 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7051 | unseen | 226.27 | 2.036 | 60.814 | 63.036 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.4765 | unseen | 30.94 | 10.887 | 114.882 | 112.209 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.5358 | unseen | 226.27 | 2.036 | 62.371 | 64.088 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7051 | unseen | 226.27 | 2.036 | 60.814 | 63.036 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4823 | unseen | 226.27 | 2.036 | 37.196 | 38.160 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.2584 | unseen | 226.27 | 2.036 | 46.062 | 46.666 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.3811 | unseen | 226.27 | 2.036 | 44.292 | 45.153 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.2584 | unseen | 226.27 | 2.036 | 46.062 | 46.666 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3337 | unseen | 226.27 | 2.036 | 18.452 | 19.119 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2611 | unseen | 22.76 | 22.099 | 99.186 | 97.908 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2965 | unseen | 22.76 | 22.099 | 98.911 | 97.466 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.5460 | unseen | 226.27 | 2.036 | 18.027 | 19.119 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.6571 | unseen | 226.27 | 2.036 | 61.943 | 64.047 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.4680 | unseen | 30.94 | 10.887 | 148.702 | 145.302 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.4876 | unseen | 30.94 | 10.887 | 147.252 | 143.748 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.4680 | unseen | 30.94 | 10.887 | 148.702 | 145.302 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9557 | unseen | 226.27 | 16.292 | 188.199 | 179.616 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9587 | unseen | 226.27 | 16.292 | 190.002 | 181.311 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9500 | unseen | 226.27 | 16.292 | 188.231 | 179.696 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9587 | unseen | 226.27 | 16.292 | 190.002 | 181.311 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.7994 | unseen | 226.27 | 2.036 | 33.008 | 34.606 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5701 | unseen | 226.27 | 2.036 | 41.991 | 43.223 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.7511 | unseen | 226.27 | 2.036 | 39.999 | 41.560 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5701 | unseen | 226.27 | 2.036 | 41.991 | 43.223 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3147 | unseen | 56.57 | 0.509 | 10.581 | 9.952 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4000 | table | 93.54 | 7.395 | 50.384 | 51.413 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3072 | unseen | 56.57 | 0.509 | 10.322 | 9.708 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4013 | unseen | 226.27 | 2.036 | 27.900 | 28.702 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.812 | transition-hypot | none | 1.0433 | unseen | 226.27 | 2.036 | 57.941 | 61.130 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7214 | unseen | 226.27 | 2.036 | 66.567 | 69.058 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7639 | unseen | 226.27 | 2.036 | 65.059 | 67.642 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7214 | unseen | 226.27 | 2.036 | 66.567 | 69.058 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9529 | unseen | 226.27 | 2.036 | 56.870 | 59.715 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7666 | unseen | 226.27 | 2.036 | 60.192 | 62.591 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.641 | transition-hypot | none | 1.0027 | unseen | 226.27 | 2.036 | 57.283 | 60.307 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7666 | unseen | 226.27 | 2.036 | 60.192 | 62.591 | left out |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6704 | unseen | 56.57 | 0.509 | 22.387 | 21.047 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6251 | unseen | 56.57 | 0.509 | 24.593 | 23.343 | written |
| MAJIxp5_ASAP7_75t_R | A | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6251 | unseen | 56.57 | 0.509 | 24.593 | 23.343 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5151 | unseen | 56.57 | 0.509 | 21.190 | 20.160 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6258 | table | 29.48 | 3.216 | 33.654 | 34.905 | written |
| MAJIxp5_ASAP7_75t_R | A | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5151 | unseen | 56.57 | 0.509 | 21.190 | 20.160 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.3842 | unseen | 29.48 | 3.216 | 69.858 | 68.542 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.3374 | unseen | 29.48 | 3.216 | 68.498 | 67.362 | written |
| MAJIxp5_ASAP7_75t_R | A | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.3374 | unseen | 29.48 | 3.216 | 68.498 | 67.362 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4852 | review | 228.03 | 0.887 | 46.902 | 45.791 | written |
| MAJIxp5_ASAP7_75t_R | A | B * !C | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4635 | review | 228.03 | 0.887 | 49.257 | 48.141 | written |
| MAJIxp5_ASAP7_75t_R | A | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4852 | review | 228.03 | 0.887 | 46.902 | 45.791 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.6316 | table | 29.48 | 3.216 | 40.889 | 42.223 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7040 | unseen | 56.57 | 0.509 | 27.713 | 26.305 | written |
| MAJIxp5_ASAP7_75t_R | B | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.7040 | unseen | 56.57 | 0.509 | 27.713 | 26.305 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6072 | unseen | 56.57 | 0.509 | 23.817 | 22.602 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6484 | review_table | 298.07 | 3.145 | 65.369 | 67.560 | written |
| MAJIxp5_ASAP7_75t_R | B | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6072 | unseen | 56.57 | 0.509 | 23.817 | 22.602 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.2652 | unseen | 29.48 | 3.216 | 67.822 | 66.934 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5003 | unseen | 29.48 | 3.216 | 69.361 | 67.668 | written |
| MAJIxp5_ASAP7_75t_R | B | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.5003 | unseen | 29.48 | 3.216 | 69.361 | 67.668 | written |
| MAJIxp5_ASAP7_75t_R | B | !A * C | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4306 | unseen | 30.94 | 10.887 | 147.644 | 144.532 | written |
| MAJIxp5_ASAP7_75t_R | B | A * !C | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4314 | unseen | 113.14 | 1.018 | 29.978 | 29.115 | written |
| MAJIxp5_ASAP7_75t_R | B | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4306 | unseen | 30.94 | 10.887 | 147.644 | 144.532 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3885 | table | 29.48 | 3.216 | 41.543 | 42.366 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3579 | table | 29.48 | 3.216 | 41.511 | 42.267 | written |
| MAJIxp5_ASAP7_75t_R | C | default | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4037 | table | 29.48 | 3.216 | 41.511 | 42.366 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4111 | unseen | 22.76 | 22.099 | 148.437 | 145.447 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.2313 | table | 29.48 | 3.216 | 33.498 | 33.960 | written |
| MAJIxp5_ASAP7_75t_R | C | default | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.2313 | table | 29.48 | 3.216 | 33.498 | 33.960 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.2417 | unseen | 29.48 | 3.216 | 67.026 | 66.226 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.3888 | unseen | 93.54 | 7.395 | 147.742 | 144.924 | written |
| MAJIxp5_ASAP7_75t_R | C | default | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.3888 | unseen | 93.54 | 7.395 | 147.742 | 144.924 | written |
| MAJIxp5_ASAP7_75t_R | C | !A * B | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3425 | review_table | 298.07 | 3.145 | 76.528 | 77.862 | written |
| MAJIxp5_ASAP7_75t_R | C | A * !B | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4293 | review_table | 298.07 | 3.145 | 74.029 | 75.653 | written |
| MAJIxp5_ASAP7_75t_R | C | default | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4293 | review_table | 298.07 | 3.145 | 74.029 | 75.653 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3870 | unseen | 7.07 | 4.073 | 32.773 | 33.547 | left out |
| MAJIxp5_ASAP7_75t_L | A | B * !C | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3558 | unseen | 226.27 | 2.036 | 50.165 | 51.073 | left out |
| MAJIxp5_ASAP7_75t_L | A | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3558 | unseen | 226.27 | 2.036 | 50.165 | 51.073 | left out |
| MAJIxp5_ASAP7_75t_L | A | !B * C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4795 | unseen | 56.57 | 0.509 | 15.501 | 14.542 | left out |
| MAJIxp5_ASAP7_75t_L | A | B * !C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6910 | table | 93.54 | 7.395 | 61.208 | 63.398 | left out |
| MAJIxp5_ASAP7_75t_L | A | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4795 | unseen | 56.57 | 0.509 | 15.501 | 14.542 | left out |
| MAJIxp5_ASAP7_75t_L | A | !B * C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2683 | unseen | 11.50 | 1.780 | 35.672 | 35.136 | left out |
| MAJIxp5_ASAP7_75t_L | A | B * !C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2999 | review_table | 209.09 | 7.739 | 150.952 | 153.250 | left out |
| MAJIxp5_ASAP7_75t_L | A | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2999 | review_table | 209.09 | 7.739 | 150.952 | 153.250 | left out |
| MAJIxp5_ASAP7_75t_L | A | !B * C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4149 | review_table | 209.09 | 7.739 | 118.435 | 120.944 | left out |
| MAJIxp5_ASAP7_75t_L | A | B * !C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.2722 | review_table | 209.09 | 7.739 | 120.178 | 121.836 | left out |
| MAJIxp5_ASAP7_75t_L | A | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4149 | review_table | 209.09 | 7.739 | 118.435 | 120.944 | left out |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 1.0041 | unseen | 226.27 | 2.036 | 39.587 | 41.679 | left out |
| MAJIxp5_ASAP7_75t_L | B | A * !C | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.5721 | unseen | 56.57 | 0.509 | 21.564 | 20.420 | left out |
| MAJIxp5_ASAP7_75t_L | B | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.5721 | unseen | 56.57 | 0.509 | 21.564 | 20.420 | left out |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4902 | unseen | 56.57 | 0.509 | 17.555 | 16.575 | left out |
| MAJIxp5_ASAP7_75t_L | B | A * !C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6053 | unseen | 226.27 | 2.036 | 29.331 | 30.542 | left out |
| MAJIxp5_ASAP7_75t_L | B | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4902 | unseen | 56.57 | 0.509 | 17.555 | 16.575 | left out |
| MAJIxp5_ASAP7_75t_L | B | !A * C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2834 | unseen | 29.48 | 3.216 | 57.569 | 56.765 | left out |
| MAJIxp5_ASAP7_75t_L | B | A * !C | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4327 | unseen | 30.94 | 10.887 | 168.449 | 164.882 | left out |
| MAJIxp5_ASAP7_75t_L | B | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4327 | unseen | 30.94 | 10.887 | 168.449 | 164.882 | left out |
| MAJIxp5_ASAP7_75t_L | B | !A * C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4016 | unseen | 30.94 | 10.887 | 125.284 | 122.818 | left out |
| MAJIxp5_ASAP7_75t_L | B | A * !C | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.2784 | unseen | 56.57 | 0.509 | 16.994 | 16.437 | left out |
| MAJIxp5_ASAP7_75t_L | B | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4016 | unseen | 30.94 | 10.887 | 125.284 | 122.818 | left out |
| MAJIxp5_ASAP7_75t_L | C | !A * B | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.2441 | unseen | 56.57 | 0.509 | 17.318 | 16.830 | left out |
| MAJIxp5_ASAP7_75t_L | C | A * !B | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3025 | unseen | 56.57 | 0.509 | 17.567 | 16.962 | left out |
| MAJIxp5_ASAP7_75t_L | C | default | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3566 | table | 29.48 | 3.216 | 32.684 | 33.397 | left out |
| MAJIxp5_ASAP7_75t_L | C | !A * B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.2975 | unseen | 22.76 | 22.099 | 117.474 | 115.752 | left out |
| MAJIxp5_ASAP7_75t_L | C | A * !B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.2874 | unseen | 226.27 | 2.036 | 31.712 | 32.287 | left out |
| MAJIxp5_ASAP7_75t_L | C | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3026 | unseen | 226.27 | 2.036 | 31.712 | 32.317 | left out |
| MAJIxp5_ASAP7_75t_L | C | !A * B | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.2370 | unseen | 29.48 | 3.216 | 56.798 | 56.133 | left out |
| MAJIxp5_ASAP7_75t_L | C | A * !B | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.3858 | unseen | 29.48 | 3.216 | 58.035 | 56.937 | left out |
| MAJIxp5_ASAP7_75t_L | C | default | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.3858 | unseen | 29.48 | 3.216 | 58.035 | 56.937 | left out |
| MAJIxp5_ASAP7_75t_L | C | !A * B | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4843 | unseen | 226.27 | 16.292 | 202.663 | 197.871 | left out |
| MAJIxp5_ASAP7_75t_L | C | A * !B | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.3051 | unseen | 56.57 | 0.509 | 16.895 | 16.285 | left out |
| MAJIxp5_ASAP7_75t_L | C | default | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.3051 | unseen | 56.57 | 0.509 | 16.895 | 16.285 | left out |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4658 | unseen | 226.27 | 2.036 | 42.189 | 43.195 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5931 | unseen | 226.27 | 2.036 | 42.385 | 43.680 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5931 | unseen | 226.27 | 2.036 | 42.385 | 43.680 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3517 | unseen | 56.57 | 0.509 | 12.006 | 11.302 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4557 | table | 93.54 | 7.395 | 50.976 | 52.164 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3517 | unseen | 56.57 | 0.509 | 12.006 | 11.302 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5859 | unseen | 226.27 | 2.036 | 69.305 | 71.396 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7621 | unseen | 226.27 | 2.036 | 67.074 | 69.731 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7621 | unseen | 226.27 | 2.036 | 67.074 | 69.731 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9666 | unseen | 226.27 | 2.036 | 59.078 | 62.078 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7587 | unseen | 226.27 | 2.036 | 61.081 | 63.489 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.9666 | unseen | 226.27 | 2.036 | 59.078 | 62.078 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.8025 | unseen | 226.27 | 2.036 | 31.458 | 33.063 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5624 | unseen | 226.27 | 2.036 | 46.223 | 47.561 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5624 | unseen | 226.27 | 2.036 | 46.223 | 47.561 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4335 | unseen | 226.27 | 2.036 | 31.767 | 32.635 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.5141 | unseen | 226.27 | 16.292 | 94.870 | 92.493 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4335 | unseen | 226.27 | 2.036 | 31.767 | 32.635 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.4980 | unseen | 226.27 | 16.292 | 242.542 | 236.649 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.4960 | unseen | 226.27 | 2.036 | 69.743 | 71.517 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.4960 | unseen | 226.27 | 2.036 | 69.743 | 71.517 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.5963 | unseen | 226.27 | 2.036 | 61.842 | 63.743 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.7504 | unseen | 226.27 | 2.036 | 55.253 | 57.407 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.5963 | unseen | 226.27 | 2.036 | 61.842 | 63.743 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4097 | unseen | 226.27 | 2.036 | 35.969 | 36.789 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.4034 | unseen | 226.27 | 2.036 | 36.338 | 37.145 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.5878 | unseen | 226.27 | 2.036 | 35.969 | 37.145 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3890 | unseen | 226.27 | 2.036 | 20.695 | 21.473 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3832 | unseen | 226.27 | 2.036 | 20.715 | 21.482 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3832 | unseen | 226.27 | 2.036 | 20.715 | 21.482 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5819 | unseen | 226.27 | 2.036 | 66.375 | 68.364 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7380 | unseen | 226.27 | 16.292 | 243.797 | 235.121 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.5819 | unseen | 226.27 | 2.036 | 66.375 | 68.364 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8032 | unseen | 226.27 | 16.292 | 189.867 | 182.537 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8955 | unseen | 226.27 | 2.036 | 56.397 | 59.040 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8955 | unseen | 226.27 | 2.036 | 56.397 | 59.040 | written |
| XOR2xp5_ASAP7_75t_R | A | !B | cell_rise | 2 stages | stage 1 worse (0.354) | delay-logarithmic + delay-logarithmic | law + sweep | 0.4087 | unseen | 113.14 | 1.018 | 44.319 | 43.431 | left out |
| XOR2xp5_ASAP7_75t_R | A | B | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.3401 | table | 29.48 | 3.216 | 40.298 | 40.995 | left out |
| XOR2xp5_ASAP7_75t_R | A | !B | cell_fall | 2 stages | stage 2 worse (0.731) | delay-logarithmic + delay-logarithmic | sweep + law | 0.6940 | unseen | 226.27 | 16.292 | 102.767 | 99.321 | left out |
| XOR2xp5_ASAP7_75t_R | A | B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4404 | unseen | 22.76 | 22.099 | 147.335 | 144.161 | left out |
| XOR2xp5_ASAP7_75t_R | A | !B | rise_transition | 2 stages | stage 2 worse (0.964) | transition-saturating + transition-saturating | none + none | 1.0149 | unseen | 226.27 | 2.036 | 46.834 | 44.572 | left out |
| XOR2xp5_ASAP7_75t_R | A | B | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4138 | unseen | 93.54 | 7.395 | 147.667 | 144.673 | left out |
| XOR2xp5_ASAP7_75t_R | A | !B | fall_transition | 2 stages | stage 1 worse (0.713) | transition-saturating + transition-saturating | none + none | 0.6532 | unseen | 226.27 | 16.292 | 121.652 | 117.804 | left out |
| XOR2xp5_ASAP7_75t_R | A | B | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.3533 | unseen | 29.48 | 3.216 | 50.189 | 49.318 | left out |
| XOR2xp5_ASAP7_75t_R | B | !A | cell_rise | 2 stages | stage 1 worse (0.270) | delay-logarithmic + delay-logarithmic | law + sweep | 0.3710 | unseen | 113.14 | 1.018 | 42.161 | 41.393 | left out |
| XOR2xp5_ASAP7_75t_R | B | A | cell_rise | 2 p | 1.969 | delay-logarithmic | sweep | 0.4625 | table | 29.48 | 3.216 | 39.579 | 40.516 | left out |
| XOR2xp5_ASAP7_75t_R | B | !A | cell_fall | 2 stages | stage 2 worse (0.745) | delay-logarithmic + delay-logarithmic | sweep + law | 0.7594 | unseen | 226.27 | 16.292 | 105.964 | 102.088 | left out |
| XOR2xp5_ASAP7_75t_R | B | A | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5200 | table | 93.54 | 7.395 | 79.286 | 81.403 | left out |
| XOR2xp5_ASAP7_75t_R | B | !A | rise_transition | 2 stages | stage 2 worse (0.964) | transition-saturating + transition-saturating | none + none | 0.9982 | unseen | 226.27 | 2.036 | 47.301 | 45.052 | left out |
| XOR2xp5_ASAP7_75t_R | B | A | rise_transition | 2 p | 1.969 | transition-saturating | none | 0.4373 | unseen | 93.54 | 7.395 | 146.214 | 143.086 | left out |
| XOR2xp5_ASAP7_75t_R | B | !A | fall_transition | 2 stages | stage 1 worse (1.304) | transition-saturating + transition-saturating | none + none | 0.8010 | unseen | 113.14 | 8.146 | 64.372 | 61.894 | left out |
| XOR2xp5_ASAP7_75t_R | B | A | fall_transition | 2 n | 1.765 | transition-saturating | none | 0.4481 | unseen | 30.94 | 10.887 | 147.907 | 144.666 | left out |
| XOR2xp5_ASAP7_75t_L | A | !B | cell_rise | 2 stages | stage 2 worse (0.304) | delay-logarithmic + delay-root-saturating | sweep + law | 0.3578 | unseen | 7.07 | 4.073 | 39.553 | 40.273 | written |
| XOR2xp5_ASAP7_75t_L | A | B | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.2870 | unseen | 56.57 | 0.509 | 16.432 | 15.858 | written |
| XOR2xp5_ASAP7_75t_L | A | !B | cell_fall | 2 stages | stage 2 worse (0.794) | delay-root-saturating + delay-logarithmic | law + sweep | 0.8515 | unseen | 226.27 | 16.292 | 81.227 | 77.910 | written |
| XOR2xp5_ASAP7_75t_L | A | B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3131 | unseen | 22.76 | 22.099 | 116.568 | 114.771 | written |
| XOR2xp5_ASAP7_75t_L | A | !B | rise_transition | 2 stages | stage 2 worse (0.900) | transition-saturating + transition-saturating | none + none | 0.9639 | unseen | 226.27 | 2.036 | 39.575 | 37.647 | written |
| XOR2xp5_ASAP7_75t_L | A | B | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4103 | unseen | 29.48 | 3.216 | 57.561 | 56.404 | written |
| XOR2xp5_ASAP7_75t_L | A | !B | fall_transition | 2 stages | stage 1 worse (1.214) | transition-saturating + transition-saturating | none + none | 0.7052 | unseen | 113.14 | 8.146 | 54.917 | 53.047 | written |
| XOR2xp5_ASAP7_75t_L | A | B | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4826 | unseen | 226.27 | 16.292 | 202.648 | 197.873 | written |
| XOR2xp5_ASAP7_75t_L | B | !A | cell_rise | 2 stages | stage 1 worse (0.212) | delay-logarithmic + delay-root-saturating | sweep + law | 0.2426 | unseen | 113.14 | 1.018 | 30.196 | 29.711 | written |
| XOR2xp5_ASAP7_75t_L | B | A | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.7729 | unseen | 226.27 | 2.036 | 39.661 | 41.255 | written |
| XOR2xp5_ASAP7_75t_L | B | !A | cell_fall | 2 stages | stage 2 worse (0.771) | delay-root-saturating + delay-logarithmic | law + sweep | 0.9270 | unseen | 226.27 | 16.292 | 85.949 | 82.142 | written |
| XOR2xp5_ASAP7_75t_L | B | A | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4250 | table | 93.54 | 7.395 | 61.873 | 63.216 | written |
| XOR2xp5_ASAP7_75t_L | B | !A | rise_transition | 2 stages | stage 2 worse (0.921) | transition-saturating + transition-saturating | none + none | 0.9667 | unseen | 226.27 | 2.036 | 39.965 | 38.031 | written |
| XOR2xp5_ASAP7_75t_L | B | A | rise_transition | 2 p | 1.889 | transition-saturating | none | 0.4434 | unseen | 29.48 | 3.216 | 56.075 | 54.858 | written |
| XOR2xp5_ASAP7_75t_L | B | !A | fall_transition | 2 stages | stage 1 worse (1.797) | transition-saturating + transition-saturating | none + none | 0.8538 | unseen | 113.14 | 8.146 | 55.310 | 53.046 | written |
| XOR2xp5_ASAP7_75t_L | B | A | fall_transition | 2 n | 1.693 | transition-saturating | none | 0.4017 | unseen | 30.94 | 10.887 | 125.296 | 122.829 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | cell_rise | 2 stages | stage 2 worse (0.239) | delay-logarithmic + delay-root-saturating | sweep + sweep | 0.2500 | unseen | 7.07 | 4.073 | 33.378 | 33.878 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.3965 | unseen | 226.27 | 2.036 | 35.500 | 36.293 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | cell_fall | 2 stages | stage 2 worse (0.675) | delay-root-saturating + delay-logarithmic | sweep + sweep | 0.7210 | unseen | 226.27 | 16.292 | 70.087 | 67.648 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3078 | unseen | 22.76 | 22.099 | 99.546 | 98.037 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | rise_transition | 2 stages | stage 1 worse (0.744) | transition-hypot + transition-hypot | none + none | 0.3161 | unseen | 7.07 | 4.073 | 57.849 | 56.949 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7147 | unseen | 226.27 | 16.292 | 242.363 | 234.001 | written |
| XOR2xp5_ASAP7_75t_SL | A | !B | fall_transition | 2 stages | stage 1 worse (1.156) | transition-hypot + transition-hypot | none + none | 0.7336 | unseen | 113.14 | 8.146 | 50.410 | 48.626 | written |
| XOR2xp5_ASAP7_75t_SL | A | B | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.8675 | unseen | 226.27 | 16.292 | 190.272 | 182.362 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | cell_rise | 2 stages | stage 2 worse (0.267) | delay-logarithmic + delay-root-saturating | sweep + sweep | 0.2959 | unseen | 226.27 | 16.292 | 106.647 | 105.092 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | cell_rise | 2 p | 1.812 | delay-root-saturating | sweep | 0.6213 | table | 226.27 | 2.036 | 31.561 | 32.803 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | cell_fall | 2 stages | stage 2 worse (0.691) | delay-root-saturating + delay-logarithmic | sweep + sweep | 0.7124 | unseen | 226.27 | 16.292 | 76.080 | 73.463 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.2951 | table | 93.54 | 7.395 | 51.222 | 51.989 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | rise_transition | 2 stages | stage 1 worse (0.876) | transition-hypot + transition-hypot | none + none | 0.3853 | unseen | 226.27 | 2.036 | 34.321 | 33.550 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | rise_transition | 2 p | 1.812 | transition-hypot | none | 0.7218 | unseen | 226.27 | 16.292 | 240.596 | 232.216 | written |
| XOR2xp5_ASAP7_75t_SL | B | !A | fall_transition | 2 stages | stage 1 worse (1.369) | transition-hypot + transition-hypot | none + none | 0.7296 | unseen | 113.14 | 8.146 | 50.181 | 48.415 | written |
| XOR2xp5_ASAP7_75t_SL | B | A | fall_transition | 2 n | 1.641 | transition-hypot | none | 0.4812 | unseen | 226.27 | 2.036 | 62.969 | 64.522 | written |
| BUFx8_ASAP7_75t_R | A | default | cell_rise | 2 stages | stage 2 worse (0.626) | delay-logarithmic + delay-logarithmic | law + sweep | 0.4664 | table | 11.50 | 28.477 | 39.415 | 40.356 | left out |
| BUFx8_ASAP7_75t_R | A | default | cell_fall | 2 stages | stage 2 worse (0.739) | delay-logarithmic + delay-logarithmic | sweep + law | 0.9251 | unseen | 226.27 | 260.668 | 196.067 | 187.399 | left out |
| BUFx8_ASAP7_75t_R | A | default | rise_transition | 2 stages | stage 1 worse (1.834) | transition-saturating + transition-saturating | none + none | 1.0504 | unseen | 226.27 | 32.583 | 50.802 | 48.267 | left out |
| BUFx8_ASAP7_75t_R | A | default | fall_transition | 2 stages | stage 1 worse (2.440) | transition-saturating + transition-saturating | none + none | 1.4830 | review_table | 252.36 | 8.512 | 20.819 | 23.785 | left out |
| BUFx8_ASAP7_75t_L | A | default | cell_rise | 2 stages | stage 2 worse (0.434) | delay-logarithmic + delay-root-saturating | sweep + law | 0.7114 | unseen | 113.14 | 130.334 | 96.099 | 92.798 | written |
| BUFx8_ASAP7_75t_L | A | default | cell_fall | 2 stages | stage 2 worse (0.601) | delay-root-saturating + delay-logarithmic | law + sweep | 0.8479 | unseen | 226.27 | 260.668 | 157.168 | 150.776 | written |
| BUFx8_ASAP7_75t_L | A | default | rise_transition | 2 stages | stage 1 worse (2.257) | transition-saturating + transition-saturating | none + none | 0.7990 | unseen | 226.27 | 32.583 | 43.781 | 42.099 | written |
| BUFx8_ASAP7_75t_L | A | default | fall_transition | 2 stages | stage 1 worse (3.535) | transition-saturating + transition-saturating | none + none | 0.9364 | unseen | 113.14 | 130.334 | 116.308 | 111.106 | written |
| BUFx8_ASAP7_75t_SL | A | default | cell_rise | 2 stages | stage 2 worse (0.529) | delay-logarithmic + delay-root-saturating | sweep + sweep | 0.6748 | unseen | 226.27 | 260.668 | 138.673 | 134.147 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_fall | 2 stages | stage 2 worse (0.604) | delay-root-saturating + delay-logarithmic | sweep + sweep | 0.7998 | unseen | 226.27 | 260.668 | 136.439 | 131.193 | left out |
| BUFx8_ASAP7_75t_SL | A | default | rise_transition | 2 stages | stage 1 worse (1.730) | transition-hypot + transition-hypot | none + none | 0.4304 | unseen | 56.57 | 8.146 | 14.137 | 14.998 | left out |
| BUFx8_ASAP7_75t_SL | A | default | fall_transition | 2 stages | stage 1 worse (5.174) | transition-hypot + transition-hypot | none + none | 1.2891 | unseen | 56.57 | 8.146 | 12.530 | 15.109 | left out |

## Left-out cells against the other candidates

Each missed table of a left-out cell, with the written form and the candidate of smallest worst unseen share. The candidates are only reported: the choice stays the flavour's pooled choice, and no form is picked on unseen points.

| cell | pin | side state | table | written | share | best candidate | share |
|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_SL | A |  | rise_transition | transition-hypot, V_M none | 1.391 | transition-saturating, V_M none | 0.444 |
| INVx1_ASAP7_75t_SL | A |  | fall_transition | transition-hypot, V_M none | 1.442 | transition-saturating, V_M none | 0.484 |
| NAND2xp33_ASAP7_75t_SL | B |  | fall_transition | transition-hypot, V_M none | 1.022 | transition-saturating, V_M none | 0.515 |
| NAND3xp33_ASAP7_75t_SL | A |  | rise_transition | transition-hypot, V_M none | 1.080 | transition-saturating, V_M none | 0.577 |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_rise | delay-root-saturating, V_M law | 1.036 | delay-logarithmic, V_M law | 0.625 |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | rise_transition | transition-hypot, V_M none | 1.043 | transition-saturating, V_M none | 0.355 |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | fall_transition | transition-hypot, V_M none | 1.003 | transition-saturating, V_M none | 0.458 |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_rise | delay-root-saturating, V_M law | 1.004 | delay-root-saturating, V_M none | 0.652 |
| XOR2xp5_ASAP7_75t_R | B | !A | stage1:rise_transition | transition-saturating, V_M none | 1.304 | transition-gain-limited, V_M none | 1.164 |
| BUFx8_ASAP7_75t_R | A |  | stage1:rise_transition | transition-saturating, V_M none | 2.440 | transition-saturating, V_M none | 2.440 |
| BUFx8_ASAP7_75t_R | A |  | stage1:fall_transition | transition-saturating, V_M none | 1.834 | transition-hypot, V_M none | 1.326 |
| BUFx8_ASAP7_75t_SL | A |  | stage1:rise_transition | transition-hypot, V_M none | 5.174 | transition-power-law, V_M none | 4.022 |
| BUFx8_ASAP7_75t_SL | A |  | stage1:fall_transition | transition-hypot, V_M none | 1.730 | transition-hypot, V_M none | 1.730 |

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
| R | single stage | written | 912 | 0 | 1.627 | 6.837 | [R_single_stage.svg](histograms/R_single_stage.svg) |
| R | stack of two | written | 1920 | 0 | 1.135 | 6.402 | [R_stack_of_two.svg](histograms/R_stack_of_two.svg) |
| R | stack of three | written | 144 | 0 | 1.140 | 4.074 | [R_stack_of_three.svg](histograms/R_stack_of_three.svg) |
| R | multi-stage | left out | 96 | 1 | 1.941 | 5.305 | [R_multi_stage.svg](histograms/R_multi_stage.svg) |
| R | non-unate | left out | 384 | 1 | 1.156 | 5.075 | [R_non_unate.svg](histograms/R_non_unate.svg) |
| L | single stage | written | 432 | 0 | 1.202 | 5.986 | [L_single_stage.svg](histograms/L_single_stage.svg) |
| L | stack of two | left out for 2 of 4 cells | 1920 | 2 | 1.022 | 7.174 | [L_stack_of_two.svg](histograms/L_stack_of_two.svg) |
| L | stack of three | written | 144 | 0 | 1.290 | 5.289 | [L_stack_of_three.svg](histograms/L_stack_of_three.svg) |
| L | multi-stage | written | 96 | 0 | 2.005 | 11.140 | [L_multi_stage.svg](histograms/L_multi_stage.svg) |
| L | non-unate | written | 384 | 0 | 1.153 | 5.121 | [L_non_unate.svg](histograms/L_non_unate.svg) |
| SL | single stage | left out for 3 of 4 cells | 432 | 5 | 1.318 | 7.211 | [SL_single_stage.svg](histograms/SL_single_stage.svg) |
| SL | stack of two | left out for 2 of 4 cells | 1920 | 3 | 1.232 | 8.375 | [SL_stack_of_two.svg](histograms/SL_stack_of_two.svg) |
| SL | stack of three | left out | 144 | 0 | 1.504 | 5.467 | [SL_stack_of_three.svg](histograms/SL_stack_of_three.svg) |
| SL | multi-stage | left out | 96 | 2 | 2.008 | 17.064 | [SL_multi_stage.svg](histograms/SL_multi_stage.svg) |
| SL | non-unate | written | 384 | 0 | 1.317 | 6.533 | [SL_non_unate.svg](histograms/SL_non_unate.svg) |
