# Cell models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C, on the kit's `.sp` netlists with their extracted parasitics. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 0e138df.

Each table is the model `R (C + Cp)` scaled by ln 2 or T, plus the slope term and form that its flavour chose on INVx1 for the input edge of its first stage. R is the saturated Req of the fitted law over the fins of the switching devices, times the measured stack factor of the stack height. Every side state that lets the pin switch the output is simulated, and each table takes the slowest state at every point. A share is the worst error at the 24 unseen points as a share of the bound (5 % or 2 ps); above 1 misses, and the cell is left out of the model library.

## Median error against the kit's tables

| library | median error |
|---|---|
| model | 2.72 %, from the sign-off run on the libraries of this build |
| direct | 2.60 %, from the sign-off run on the libraries of this build |

## Worst unseen error

| cell | pin | table | stack | stack factor | form | V_M | worst unseen share | at s (ps) | at C (fF) | model (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.4761 | 226.27 | 4.073 | 72.451 | 74.217 | written |
| INVx1_ASAP7_75t_R | A | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6060 | 28.28 | 32.583 | 125.788 | 122.089 | written |
| INVx1_ASAP7_75t_R | A | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5394 | 60.95 | 3.209 | 39.719 | 38.640 | written |
| INVx1_ASAP7_75t_R | A | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.2285 | 56.57 | 8.146 | 62.041 | 61.341 | written |
| INVx1_ASAP7_75t_L | A | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.6720 | 226.27 | 4.073 | 54.535 | 56.431 | written |
| INVx1_ASAP7_75t_L | A | cell_fall | 1 n | 1.000 | delay-saturating | none | 0.5504 | 30.94 | 21.774 | 73.458 | 71.490 | written |
| INVx1_ASAP7_75t_L | A | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.3778 | 93.54 | 14.790 | 122.586 | 120.313 | written |
| INVx1_ASAP7_75t_L | A | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.3902 | 60.95 | 3.209 | 30.534 | 31.314 | written |
| INVx1_ASAP7_75t_SL | A | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3067 | 30.94 | 21.774 | 73.411 | 72.302 | written |
| INVx1_ASAP7_75t_SL | A | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.7278 | 30.94 | 21.774 | 64.912 | 62.633 | written |
| INVx1_ASAP7_75t_SL | A | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.6023 | 60.95 | 3.209 | 33.471 | 34.676 | written |
| INVx1_ASAP7_75t_SL | A | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.6737 | 60.95 | 3.209 | 29.985 | 31.332 | written |
| NAND2xp33_ASAP7_75t_R | A | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.5098 | 226.27 | 16.292 | 283.936 | 276.878 | written |
| NAND2xp33_ASAP7_75t_R | A | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6112 | 226.27 | 16.292 | 209.185 | 202.982 | written |
| NAND2xp33_ASAP7_75t_R | A | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.3631 | 226.27 | 2.036 | 98.683 | 100.507 | written |
| NAND2xp33_ASAP7_75t_R | A | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.3867 | 7.06 | 12.310 | 229.235 | 233.754 | written |
| NAND2xp33_ASAP7_75t_R | B | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.6680 | 226.27 | 2.036 | 89.796 | 92.899 | written |
| NAND2xp33_ASAP7_75t_R | B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6732 | 226.27 | 2.036 | 69.138 | 71.547 | written |
| NAND2xp33_ASAP7_75t_R | B | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.4008 | 43.70 | 1.050 | 37.231 | 36.430 | written |
| NAND2xp33_ASAP7_75t_R | B | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.3865 | 7.06 | 12.310 | 229.237 | 233.754 | written |
| NAND2xp33_ASAP7_75t_L | A | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.4646 | 226.27 | 2.036 | 74.751 | 76.528 | left out |
| NAND2xp33_ASAP7_75t_L | A | cell_fall | 2 n | 1.693 | delay-saturating | none | 4.9597 | 226.27 | 2.036 | 26.833 | 36.752 | left out |
| NAND2xp33_ASAP7_75t_L | A | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4885 | 226.27 | 16.292 | 392.092 | 382.744 | left out |
| NAND2xp33_ASAP7_75t_L | A | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.7524 | 7.06 | 12.310 | 189.185 | 196.581 | left out |
| NAND2xp33_ASAP7_75t_L | B | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.8793 | 226.27 | 2.036 | 70.822 | 74.079 | left out |
| NAND2xp33_ASAP7_75t_L | B | cell_fall | 2 n | 1.693 | delay-saturating | none | 2.0203 | 226.27 | 2.036 | 42.327 | 47.083 | left out |
| NAND2xp33_ASAP7_75t_L | B | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5325 | 226.27 | 16.292 | 390.686 | 380.554 | left out |
| NAND2xp33_ASAP7_75t_L | B | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.7609 | 7.06 | 12.310 | 189.101 | 196.580 | left out |
| NAND2xp33_ASAP7_75t_SL | A | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3287 | 60.95 | 1.605 | 31.826 | 32.483 | left out |
| NAND2xp33_ASAP7_75t_SL | A | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.7872 | 226.27 | 16.292 | 129.834 | 124.917 | left out |
| NAND2xp33_ASAP7_75t_SL | A | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5019 | 226.27 | 16.292 | 355.781 | 347.071 | left out |
| NAND2xp33_ASAP7_75t_SL | A | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 1.0607 | 7.06 | 12.310 | 167.006 | 176.359 | left out |
| NAND2xp33_ASAP7_75t_SL | B | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4706 | 226.27 | 2.036 | 62.758 | 64.270 | left out |
| NAND2xp33_ASAP7_75t_SL | B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.7757 | 30.94 | 10.887 | 78.555 | 75.622 | left out |
| NAND2xp33_ASAP7_75t_SL | B | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4884 | 93.54 | 7.395 | 160.915 | 157.079 | left out |
| NAND2xp33_ASAP7_75t_SL | B | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 1.0724 | 7.06 | 12.310 | 166.902 | 176.359 | left out |
| NOR2xp33_ASAP7_75t_R | A | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4889 | 226.27 | 16.292 | 259.946 | 253.743 | written |
| NOR2xp33_ASAP7_75t_R | A | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.6012 | 28.28 | 16.292 | 185.633 | 180.216 | written |
| NOR2xp33_ASAP7_75t_R | A | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.5416 | 226.27 | 16.292 | 439.348 | 427.764 | written |
| NOR2xp33_ASAP7_75t_R | A | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.3675 | 226.27 | 2.036 | 84.656 | 86.241 | written |
| NOR2xp33_ASAP7_75t_R | B | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.6599 | 226.27 | 2.036 | 79.227 | 81.930 | written |
| NOR2xp33_ASAP7_75t_R | B | cell_fall | 1 n | 1.000 | delay-logarithmic | law | 0.7608 | 226.27 | 2.036 | 80.465 | 83.647 | written |
| NOR2xp33_ASAP7_75t_R | B | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.7192 | 226.27 | 16.292 | 443.935 | 428.526 | written |
| NOR2xp33_ASAP7_75t_R | B | fall_transition | 1 n | 1.000 | transition-power-law | none | 0.3676 | 60.95 | 1.605 | 43.422 | 42.638 | written |
| NOR2xp33_ASAP7_75t_L | A | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.7739 | 226.27 | 2.036 | 49.264 | 51.247 | written |
| NOR2xp33_ASAP7_75t_L | A | cell_fall | 1 n | 1.000 | delay-saturating | none | 0.6068 | 60.95 | 1.605 | 31.773 | 32.987 | written |
| NOR2xp33_ASAP7_75t_L | A | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3071 | 93.54 | 7.395 | 168.240 | 165.696 | written |
| NOR2xp33_ASAP7_75t_L | A | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4162 | 93.54 | 7.395 | 144.031 | 141.095 | written |
| NOR2xp33_ASAP7_75t_L | B | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.7172 | 226.27 | 2.036 | 59.512 | 61.726 | written |
| NOR2xp33_ASAP7_75t_L | B | cell_fall | 1 n | 1.000 | delay-saturating | none | 0.6069 | 60.95 | 1.605 | 30.891 | 32.105 | written |
| NOR2xp33_ASAP7_75t_L | B | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4861 | 93.54 | 7.395 | 170.634 | 166.585 | written |
| NOR2xp33_ASAP7_75t_L | B | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4557 | 28.28 | 2.036 | 41.660 | 40.732 | written |
| NOR2xp33_ASAP7_75t_SL | A | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5487 | 226.27 | 2.036 | 36.559 | 37.657 | written |
| NOR2xp33_ASAP7_75t_SL | A | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.4882 | 30.94 | 10.887 | 94.305 | 92.058 | written |
| NOR2xp33_ASAP7_75t_SL | A | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3413 | 7.06 | 12.310 | 228.766 | 232.738 | written |
| NOR2xp33_ASAP7_75t_SL | A | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4504 | 29.48 | 3.216 | 59.319 | 58.012 | written |
| NOR2xp33_ASAP7_75t_SL | B | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5152 | 226.27 | 2.036 | 48.664 | 49.951 | written |
| NOR2xp33_ASAP7_75t_SL | B | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.6368 | 226.27 | 2.036 | 47.289 | 48.844 | written |
| NOR2xp33_ASAP7_75t_SL | B | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3981 | 226.27 | 2.036 | 91.973 | 90.178 | written |
| NOR2xp33_ASAP7_75t_SL | B | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.3947 | 29.48 | 3.216 | 57.195 | 56.088 | written |
| NAND3xp33_ASAP7_75t_R | A | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.5499 | 226.27 | 2.036 | 66.314 | 68.189 | written |
| NAND3xp33_ASAP7_75t_R | A | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.6791 | 226.27 | 2.036 | 67.212 | 69.574 | written |
| NAND3xp33_ASAP7_75t_R | A | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.4305 | 60.95 | 1.605 | 34.951 | 34.090 | written |
| NAND3xp33_ASAP7_75t_R | A | fall_transition | 3 n | 2.538 | transition-power-law | none | 0.5908 | 22.76 | 22.099 | 395.621 | 407.663 | written |
| NAND3xp33_ASAP7_75t_R | B | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.3656 | 226.27 | 2.036 | 69.410 | 70.703 | written |
| NAND3xp33_ASAP7_75t_R | B | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.7150 | 226.27 | 2.036 | 61.445 | 63.723 | written |
| NAND3xp33_ASAP7_75t_R | B | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5132 | 226.27 | 2.036 | 74.334 | 76.291 | written |
| NAND3xp33_ASAP7_75t_R | B | fall_transition | 3 n | 2.538 | transition-power-law | none | 0.5926 | 22.76 | 22.099 | 395.583 | 407.663 | written |
| NAND3xp33_ASAP7_75t_R | C | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.3577 | 60.95 | 1.605 | 34.015 | 34.730 | written |
| NAND3xp33_ASAP7_75t_R | C | cell_fall | 3 n | 2.538 | delay-logarithmic | law | 0.7087 | 226.27 | 16.292 | 194.881 | 188.212 | written |
| NAND3xp33_ASAP7_75t_R | C | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5884 | 226.27 | 2.036 | 75.154 | 77.433 | written |
| NAND3xp33_ASAP7_75t_R | C | fall_transition | 3 n | 2.538 | transition-power-law | none | 0.6072 | 226.27 | 16.292 | 299.664 | 309.047 | written |
| NAND3xp33_ASAP7_75t_L | A | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 1.1119 | 226.27 | 2.036 | 48.411 | 51.261 | left out |
| NAND3xp33_ASAP7_75t_L | A | cell_fall | 3 n | 2.389 | delay-saturating | none | 0.4501 | 22.76 | 22.099 | 162.724 | 159.143 | left out |
| NAND3xp33_ASAP7_75t_L | A | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4210 | 29.48 | 3.216 | 42.560 | 41.682 | left out |
| NAND3xp33_ASAP7_75t_L | A | fall_transition | 3 n | 2.389 | transition-gain-limited | none | 1.1267 | 7.06 | 12.310 | 181.738 | 192.588 | left out |
| NAND3xp33_ASAP7_75t_L | B | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.4860 | 226.27 | 2.036 | 52.691 | 54.003 | left out |
| NAND3xp33_ASAP7_75t_L | B | cell_fall | 3 n | 2.389 | delay-saturating | none | 0.9951 | 226.27 | 2.036 | 39.244 | 41.299 | left out |
| NAND3xp33_ASAP7_75t_L | B | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.3369 | 29.48 | 3.216 | 44.038 | 43.308 | left out |
| NAND3xp33_ASAP7_75t_L | B | fall_transition | 3 n | 2.389 | transition-gain-limited | none | 1.1229 | 22.76 | 22.099 | 321.135 | 340.238 | left out |
| NAND3xp33_ASAP7_75t_L | C | cell_rise | 1 p | 1.000 | delay-root-saturating | law | 0.3415 | 60.95 | 1.605 | 27.695 | 28.378 | left out |
| NAND3xp33_ASAP7_75t_L | C | cell_fall | 3 n | 2.389 | delay-saturating | none | 2.3161 | 226.27 | 2.036 | 27.497 | 32.130 | left out |
| NAND3xp33_ASAP7_75t_L | C | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.3629 | 29.48 | 3.216 | 45.598 | 44.785 | left out |
| NAND3xp33_ASAP7_75t_L | C | fall_transition | 3 n | 2.389 | transition-gain-limited | none | 1.1301 | 22.76 | 22.099 | 321.013 | 340.239 | left out |
| NAND3xp33_ASAP7_75t_SL | A | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4172 | 30.94 | 10.887 | 58.851 | 57.648 | left out |
| NAND3xp33_ASAP7_75t_SL | A | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.5632 | 30.94 | 10.887 | 73.720 | 71.701 | left out |
| NAND3xp33_ASAP7_75t_SL | A | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5598 | 60.95 | 1.605 | 30.802 | 31.922 | left out |
| NAND3xp33_ASAP7_75t_SL | A | fall_transition | 3 n | 2.285 | transition-gain-limited | none | 1.5835 | 7.06 | 12.310 | 158.510 | 172.139 | left out |
| NAND3xp33_ASAP7_75t_SL | B | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3886 | 30.94 | 10.887 | 59.369 | 58.237 | left out |
| NAND3xp33_ASAP7_75t_SL | B | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.6051 | 226.27 | 2.036 | 28.215 | 29.425 | left out |
| NAND3xp33_ASAP7_75t_SL | B | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4321 | 60.95 | 1.605 | 32.802 | 33.666 | left out |
| NAND3xp33_ASAP7_75t_SL | B | fall_transition | 3 n | 2.285 | transition-gain-limited | none | 1.5680 | 22.76 | 22.099 | 280.132 | 303.963 | left out |
| NAND3xp33_ASAP7_75t_SL | C | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3397 | 30.94 | 10.887 | 59.897 | 58.897 | left out |
| NAND3xp33_ASAP7_75t_SL | C | cell_fall | 3 n | 2.285 | delay-logarithmic | sweep | 0.8106 | 226.27 | 16.292 | 112.871 | 108.474 | left out |
| NAND3xp33_ASAP7_75t_SL | C | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.3979 | 29.48 | 3.216 | 42.315 | 41.490 | left out |
| NAND3xp33_ASAP7_75t_SL | C | fall_transition | 3 n | 2.285 | transition-gain-limited | none | 1.5716 | 7.06 | 12.310 | 158.613 | 172.139 | left out |
| AOI22xp5_ASAP7_75t_R | A1 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.3170 | 226.27 | 16.292 | 195.124 | 192.080 | written |
| AOI22xp5_ASAP7_75t_R | A1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5521 | 22.76 | 22.099 | 148.227 | 144.245 | written |
| AOI22xp5_ASAP7_75t_R | A1 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4268 | 22.76 | 22.099 | 395.566 | 387.301 | written |
| AOI22xp5_ASAP7_75t_R | A1 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.5044 | 226.27 | 16.292 | 217.212 | 222.831 | written |
| AOI22xp5_ASAP7_75t_R | A2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4375 | 226.27 | 2.036 | 62.426 | 63.822 | written |
| AOI22xp5_ASAP7_75t_R | A2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5849 | 28.28 | 16.292 | 115.383 | 112.105 | written |
| AOI22xp5_ASAP7_75t_R | A2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4371 | 22.76 | 22.099 | 394.145 | 385.716 | written |
| AOI22xp5_ASAP7_75t_R | A2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.4556 | 7.06 | 12.310 | 157.342 | 161.010 | written |
| AOI22xp5_ASAP7_75t_R | B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4537 | 226.27 | 2.036 | 72.373 | 74.053 | written |
| AOI22xp5_ASAP7_75t_R | B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6313 | 226.27 | 2.036 | 51.268 | 52.939 | written |
| AOI22xp5_ASAP7_75t_R | B1 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.5575 | 93.54 | 7.395 | 144.237 | 140.325 | written |
| AOI22xp5_ASAP7_75t_R | B1 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.4371 | 226.27 | 16.292 | 217.378 | 222.235 | written |
| AOI22xp5_ASAP7_75t_R | B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.6245 | 226.27 | 2.036 | 69.580 | 71.823 | written |
| AOI22xp5_ASAP7_75t_R | B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5626 | 226.27 | 2.036 | 59.663 | 61.390 | written |
| AOI22xp5_ASAP7_75t_R | B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.5988 | 93.54 | 7.395 | 142.893 | 138.739 | written |
| AOI22xp5_ASAP7_75t_R | B2 | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.4311 | 22.76 | 22.099 | 276.328 | 282.416 | written |
| AOI22xp5_ASAP7_75t_L | A1 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.2340 | 226.27 | 2.036 | 48.773 | 49.350 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | cell_fall | 2 n | 1.693 | delay-saturating | none | 0.4805 | 28.28 | 16.292 | 89.894 | 87.785 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2086 | 29.48 | 3.216 | 56.045 | 55.466 | left out |
| AOI22xp5_ASAP7_75t_L | A1 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.8053 | 7.06 | 12.310 | 130.434 | 135.906 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.8757 | 226.27 | 2.036 | 44.785 | 46.835 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | cell_fall | 2 n | 1.693 | delay-saturating | none | 0.4306 | 22.76 | 22.099 | 118.839 | 116.334 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2563 | 29.48 | 3.216 | 54.646 | 53.955 | left out |
| AOI22xp5_ASAP7_75t_L | A2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.8199 | 7.06 | 12.310 | 130.335 | 135.907 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.3307 | 60.95 | 1.605 | 29.900 | 30.562 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | cell_fall | 2 n | 1.693 | delay-saturating | none | 1.4022 | 226.27 | 2.036 | 28.717 | 31.522 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3268 | 29.48 | 3.216 | 56.544 | 55.635 | left out |
| AOI22xp5_ASAP7_75t_L | B1 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.7911 | 7.06 | 12.310 | 129.768 | 135.112 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.5800 | 226.27 | 2.036 | 54.593 | 56.223 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | cell_fall | 2 n | 1.693 | delay-saturating | none | 0.4724 | 28.28 | 16.292 | 91.093 | 88.991 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4112 | 29.48 | 3.216 | 55.184 | 54.073 | left out |
| AOI22xp5_ASAP7_75t_L | B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.7908 | 7.06 | 12.310 | 129.771 | 135.113 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3115 | 226.27 | 2.036 | 41.381 | 42.036 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.6020 | 30.94 | 10.887 | 53.936 | 52.360 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3814 | 7.06 | 12.310 | 158.085 | 161.158 | left out |
| AOI22xp5_ASAP7_75t_SL | A1 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 1.0954 | 7.06 | 12.310 | 115.723 | 122.428 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4299 | 226.27 | 2.036 | 36.244 | 37.104 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.6291 | 30.94 | 10.887 | 56.704 | 54.975 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4138 | 60.95 | 1.605 | 35.269 | 36.096 | left out |
| AOI22xp5_ASAP7_75t_SL | A2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 1.1194 | 7.06 | 12.310 | 115.577 | 122.429 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3492 | 30.94 | 10.887 | 70.181 | 68.976 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.3813 | 113.14 | 1.018 | 12.118 | 11.355 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.5101 | 226.27 | 2.036 | 84.551 | 82.448 | left out |
| AOI22xp5_ASAP7_75t_SL | B1 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 1.1028 | 113.14 | 1.018 | 38.358 | 36.152 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3147 | 30.94 | 10.887 | 69.685 | 68.606 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.5490 | 113.14 | 1.018 | 18.491 | 17.393 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4667 | 113.14 | 1.018 | 43.665 | 42.670 | left out |
| AOI22xp5_ASAP7_75t_SL | B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 1.5395 | 113.14 | 1.018 | 41.025 | 37.946 | left out |
| MAJIxp5_ASAP7_75t_R | A | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.6084 | 226.27 | 2.036 | 70.274 | 72.479 | written |
| MAJIxp5_ASAP7_75t_R | A | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.5204 | 226.27 | 2.036 | 61.866 | 63.519 | written |
| MAJIxp5_ASAP7_75t_R | A | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4473 | 226.27 | 2.036 | 82.173 | 84.053 | written |
| MAJIxp5_ASAP7_75t_R | A | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.7289 | 22.76 | 22.099 | 276.104 | 286.547 | written |
| MAJIxp5_ASAP7_75t_R | B | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.7413 | 226.27 | 2.036 | 73.003 | 75.813 | written |
| MAJIxp5_ASAP7_75t_R | B | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.6566 | 226.27 | 2.036 | 64.239 | 66.420 | written |
| MAJIxp5_ASAP7_75t_R | B | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.6828 | 226.27 | 2.036 | 81.181 | 84.050 | written |
| MAJIxp5_ASAP7_75t_R | B | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.5663 | 226.27 | 2.036 | 67.649 | 69.620 | written |
| MAJIxp5_ASAP7_75t_R | C | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.2557 | 226.27 | 2.036 | 65.101 | 65.945 | written |
| MAJIxp5_ASAP7_75t_R | C | cell_fall | 2 n | 1.765 | delay-logarithmic | law | 0.4982 | 226.27 | 16.292 | 162.115 | 158.175 | written |
| MAJIxp5_ASAP7_75t_R | C | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.7902 | 43.70 | 1.050 | 31.383 | 29.802 | written |
| MAJIxp5_ASAP7_75t_R | C | fall_transition | 2 n | 1.765 | transition-power-law | none | 0.9554 | 226.27 | 16.292 | 213.456 | 224.165 | written |
| MAJIxp5_ASAP7_75t_L | A | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.5899 | 226.27 | 2.036 | 55.120 | 56.795 | left out |
| MAJIxp5_ASAP7_75t_L | A | cell_fall | 2 n | 1.693 | delay-saturating | none | 0.3361 | 226.27 | 2.036 | 42.038 | 42.757 | left out |
| MAJIxp5_ASAP7_75t_L | A | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2890 | 28.28 | 2.036 | 39.302 | 38.724 | left out |
| MAJIxp5_ASAP7_75t_L | A | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 1.1153 | 7.06 | 12.310 | 129.620 | 137.275 | left out |
| MAJIxp5_ASAP7_75t_L | B | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.4159 | 226.27 | 2.036 | 58.892 | 60.143 | left out |
| MAJIxp5_ASAP7_75t_L | B | cell_fall | 2 n | 1.693 | delay-saturating | none | 0.3552 | 22.76 | 22.099 | 120.305 | 118.206 | left out |
| MAJIxp5_ASAP7_75t_L | B | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4433 | 28.28 | 2.036 | 40.137 | 39.250 | left out |
| MAJIxp5_ASAP7_75t_L | B | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.7909 | 7.06 | 12.310 | 130.613 | 135.990 | left out |
| MAJIxp5_ASAP7_75t_L | C | cell_rise | 2 p | 1.889 | delay-root-saturating | law | 0.2834 | 226.27 | 2.036 | 48.668 | 49.367 | left out |
| MAJIxp5_ASAP7_75t_L | C | cell_fall | 2 n | 1.693 | delay-saturating | none | 0.5325 | 226.27 | 2.036 | 33.576 | 34.641 | left out |
| MAJIxp5_ASAP7_75t_L | C | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.7089 | 19.15 | 0.889 | 22.951 | 21.534 | left out |
| MAJIxp5_ASAP7_75t_L | C | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 1.1589 | 226.27 | 16.292 | 186.262 | 197.719 | left out |
| MAJIxp5_ASAP7_75t_SL | A | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.2860 | 226.27 | 2.036 | 48.576 | 49.281 | left out |
| MAJIxp5_ASAP7_75t_SL | A | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.5020 | 30.94 | 10.887 | 56.911 | 55.517 | left out |
| MAJIxp5_ASAP7_75t_SL | A | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.6715 | 7.06 | 12.310 | 156.966 | 162.420 | left out |
| MAJIxp5_ASAP7_75t_SL | A | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 1.4491 | 7.06 | 12.310 | 114.680 | 123.638 | left out |
| MAJIxp5_ASAP7_75t_SL | B | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3594 | 226.27 | 2.036 | 53.278 | 54.253 | left out |
| MAJIxp5_ASAP7_75t_SL | B | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.6440 | 30.94 | 10.887 | 58.320 | 56.501 | left out |
| MAJIxp5_ASAP7_75t_SL | B | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4156 | 113.14 | 1.018 | 45.525 | 44.598 | left out |
| MAJIxp5_ASAP7_75t_SL | B | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 1.0923 | 7.06 | 12.310 | 115.812 | 122.502 | left out |
| MAJIxp5_ASAP7_75t_SL | C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3628 | 226.27 | 2.036 | 41.128 | 41.888 | left out |
| MAJIxp5_ASAP7_75t_SL | C | cell_fall | 2 n | 1.641 | delay-logarithmic | sweep | 0.4939 | 226.27 | 2.036 | 20.439 | 21.427 | left out |
| MAJIxp5_ASAP7_75t_SL | C | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.7379 | 19.15 | 0.889 | 21.453 | 19.978 | left out |
| MAJIxp5_ASAP7_75t_SL | C | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 1.4047 | 7.06 | 12.310 | 114.954 | 123.638 | left out |

## Left-out cells against the other candidates

Each missed table of a left-out cell, with the written form and the candidate of smallest worst unseen share. The candidates are only reported: the choice stays the flavour's choice on INVx1, and no form is picked on unseen points.

| cell | pin | table | written | share | best candidate | share |
|---|---|---|---|---|---|---|
| NAND2xp33_ASAP7_75t_L | A | cell_fall | delay-saturating, V_M none | 4.960 | delay-saturating, V_M sweep | 0.442 |
| NAND2xp33_ASAP7_75t_L | B | cell_fall | delay-saturating, V_M none | 2.020 | delay-saturating, V_M law | 0.624 |
| NAND2xp33_ASAP7_75t_SL | A | fall_transition | transition-gain-limited, V_M none | 1.061 | transition-hypot, V_M none | 1.019 |
| NAND2xp33_ASAP7_75t_SL | B | fall_transition | transition-gain-limited, V_M none | 1.072 | transition-saturating, V_M none | 1.007 |
| NAND3xp33_ASAP7_75t_L | A | cell_rise | delay-root-saturating, V_M law | 1.112 | delay-logarithmic, V_M sweep | 0.274 |
| NAND3xp33_ASAP7_75t_L | A | fall_transition | transition-gain-limited, V_M none | 1.127 | transition-saturating, V_M none | 1.071 |
| NAND3xp33_ASAP7_75t_L | B | fall_transition | transition-gain-limited, V_M none | 1.123 | transition-hypot, V_M none | 1.077 |
| NAND3xp33_ASAP7_75t_L | C | cell_fall | delay-saturating, V_M none | 2.316 | delay-saturating, V_M sweep | 0.398 |
| NAND3xp33_ASAP7_75t_L | C | fall_transition | transition-gain-limited, V_M none | 1.130 | transition-hypot, V_M none | 1.123 |
| NAND3xp33_ASAP7_75t_SL | A | fall_transition | transition-gain-limited, V_M none | 1.583 | transition-hypot, V_M none | 1.517 |
| NAND3xp33_ASAP7_75t_SL | B | fall_transition | transition-gain-limited, V_M none | 1.568 | transition-hypot, V_M none | 1.534 |
| NAND3xp33_ASAP7_75t_SL | C | fall_transition | transition-gain-limited, V_M none | 1.572 | transition-hypot, V_M none | 1.565 |
| AOI22xp5_ASAP7_75t_L | B1 | cell_fall | delay-saturating, V_M none | 1.402 | delay-logarithmic, V_M sweep | 0.397 |
| AOI22xp5_ASAP7_75t_SL | A1 | fall_transition | transition-gain-limited, V_M none | 1.095 | transition-hypot, V_M none | 1.054 |
| AOI22xp5_ASAP7_75t_SL | A2 | fall_transition | transition-gain-limited, V_M none | 1.119 | transition-hypot, V_M none | 1.029 |
| AOI22xp5_ASAP7_75t_SL | B1 | fall_transition | transition-gain-limited, V_M none | 1.103 | transition-hypot, V_M none | 1.041 |
| AOI22xp5_ASAP7_75t_SL | B2 | fall_transition | transition-gain-limited, V_M none | 1.540 | transition-hypot, V_M none | 1.005 |
| MAJIxp5_ASAP7_75t_L | A | fall_transition | transition-gain-limited, V_M none | 1.115 | transition-saturating, V_M none | 1.040 |
| MAJIxp5_ASAP7_75t_L | C | fall_transition | transition-gain-limited, V_M none | 1.159 | transition-saturating, V_M none | 1.092 |
| MAJIxp5_ASAP7_75t_SL | A | fall_transition | transition-gain-limited, V_M none | 1.449 | transition-hypot, V_M none | 1.349 |
| MAJIxp5_ASAP7_75t_SL | B | fall_transition | transition-gain-limited, V_M none | 1.092 | transition-hypot, V_M none | 1.028 |
| MAJIxp5_ASAP7_75t_SL | C | fall_transition | transition-gain-limited, V_M none | 1.405 | transition-saturating, V_M none | 1.397 |

## Error histograms

Each histogram holds the signed error (model − ngspice) / ngspice of the fitted model at every unseen point of the selected cells, for one flavour and one arc class. The class follows the stack on the switching side, so a falling table takes the n stack and a rising table the p stack. Bins are 1 % wide from −10 % to +10 %, and each bin holds its lower edge. Points below −10 % and from +10 % up are counted in the outer bars. A miss is a point whose share of the bound exceeds 1.

| flavour | class | model library | points | misses | median \|error\| (%) | worst \|error\| (%) | histogram |
|---|---|---|---|---|---|---|---|
| R | single stage | written | 432 | 0 | 1.141 | 5.153 | [R_single_stage.svg](histograms/R_single_stage.svg) |
| R | stack of two | written | 864 | 0 | 1.304 | 5.303 | [R_stack_of_two.svg](histograms/R_stack_of_two.svg) |
| R | stack of three | written | 144 | 0 | 1.673 | 3.575 | [R_stack_of_three.svg](histograms/R_stack_of_three.svg) |
| L | single stage | left out for 2 of 4 cells | 432 | 1 | 1.047 | 5.560 | [L_single_stage.svg](histograms/L_single_stage.svg) |
| L | stack of two | left out for 3 of 4 cells | 864 | 29 | 1.116 | 28.345 | [L_stack_of_two.svg](histograms/L_stack_of_two.svg) |
| L | stack of three | left out | 144 | 17 | 2.152 | 14.417 | [L_stack_of_three.svg](histograms/L_stack_of_three.svg) |
| SL | single stage | left out for 2 of 4 cells | 432 | 0 | 0.928 | 4.729 | [SL_single_stage.svg](histograms/SL_single_stage.svg) |
| SL | stack of two | left out for 3 of 4 cells | 864 | 34 | 1.247 | 8.114 | [SL_stack_of_two.svg](histograms/SL_stack_of_two.svg) |
| SL | stack of three | left out | 144 | 25 | 2.138 | 7.918 | [SL_stack_of_three.svg](histograms/SL_stack_of_three.svg) |
