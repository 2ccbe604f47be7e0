# Cell models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C, on the kit's `.sp` netlists with their extracted parasitics. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 31fe891.

Each table is the model `R (C + Cp)` scaled by ln 2 or T, plus the slope term and form that its flavour chose on the pooled selection points for the input edge of its first stage. R is the saturated Req of the fitted law over the fins of the switching devices, times the measured stack factor of the stack height, and T is the transition factor of the inverter nearest in fins, times the transition stack factor over the stack factor. Every side state that lets the pin switch the output is simulated and has its own model. A pin with several states has a timing group per state with its `when`, and a default group that holds one state's whole arc per output edge (the state whose delay is the largest at the most training points). The default group's delay is judged against the slowest state. A share is the worst error at the judged points of a table as a share of the bound (5 % or 2 ps). The judged points are the unseen and review points, taken both by the model's formula and by the written table, and the set column tells which gave the worst. Above 1 misses, and the cell is left out of the model library.

## Median error against the kit's tables

| library | median error |
|---|---|
| model | 2.61 %, from the sign-off run on the libraries of this build |
| direct | 2.60 %, from the sign-off run on the libraries of this build |

## Worst judged error

| cell | pin | group | table | stack | stack factor | form | V_M | worst share | set | at s (ps) | at C (fF) | model or table (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.4761 | unseen | 226.27 | 4.073 | 72.451 | 74.217 | written |
| INVx1_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5932 | unseen | 22.76 | 44.198 | 164.590 | 159.849 | written |
| INVx1_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5611 | table | 60.95 | 3.209 | 39.762 | 38.640 | written |
| INVx1_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.5239 | table | 93.54 | 14.790 | 111.817 | 108.963 | written |
| INVx1_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4891 | table | 60.95 | 3.209 | 27.076 | 28.054 | written |
| INVx1_ASAP7_75t_L | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5657 | unseen | 30.94 | 21.774 | 73.512 | 71.490 | written |
| INVx1_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4138 | table | 93.54 | 14.790 | 122.802 | 120.313 | written |
| INVx1_ASAP7_75t_L | A | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.3902 | unseen | 60.95 | 3.209 | 30.534 | 31.314 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3067 | unseen | 30.94 | 21.774 | 73.411 | 72.302 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_fall | 1 n | 1.000 | delay-saturating | sweep | 0.9047 | unseen | 226.27 | 32.583 | 123.812 | 129.678 | written |
| INVx1_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.6023 | unseen | 60.95 | 3.209 | 33.471 | 34.676 | written |
| INVx1_ASAP7_75t_SL | A | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.6737 | unseen | 60.95 | 3.209 | 29.985 | 31.332 | written |
| NAND2xp33_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.5098 | unseen | 226.27 | 16.292 | 283.936 | 276.878 | written |
| NAND2xp33_ASAP7_75t_R | A | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5931 | unseen | 22.76 | 22.099 | 214.677 | 208.494 | written |
| NAND2xp33_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.3631 | unseen | 226.27 | 2.036 | 98.683 | 100.507 | written |
| NAND2xp33_ASAP7_75t_R | A | default | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.3048 | table | 93.54 | 7.395 | 146.750 | 144.547 | written |
| NAND2xp33_ASAP7_75t_R | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.6680 | unseen | 226.27 | 2.036 | 89.796 | 92.899 | written |
| NAND2xp33_ASAP7_75t_R | B | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.6435 | unseen | 226.27 | 2.036 | 69.245 | 71.547 | written |
| NAND2xp33_ASAP7_75t_R | B | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.4284 | table | 43.70 | 1.050 | 37.286 | 36.430 | written |
| NAND2xp33_ASAP7_75t_R | B | default | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.5582 | table | 93.54 | 7.395 | 149.396 | 145.339 | written |
| NAND2xp33_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3534 | unseen | 226.27 | 2.036 | 75.176 | 76.528 | written |
| NAND2xp33_ASAP7_75t_L | A | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5552 | unseen | 30.94 | 10.887 | 89.003 | 86.599 | written |
| NAND2xp33_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4933 | table | 93.54 | 7.395 | 180.203 | 175.865 | written |
| NAND2xp33_ASAP7_75t_L | A | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.2938 | unseen | 60.95 | 1.605 | 34.961 | 35.548 | written |
| NAND2xp33_ASAP7_75t_L | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.5131 | table | 226.27 | 2.036 | 72.179 | 74.079 | written |
| NAND2xp33_ASAP7_75t_L | B | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6272 | unseen | 226.27 | 2.036 | 45.607 | 47.083 | written |
| NAND2xp33_ASAP7_75t_L | B | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5506 | table | 93.54 | 7.395 | 178.502 | 173.719 | written |
| NAND2xp33_ASAP7_75t_L | B | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3885 | table | 29.48 | 3.216 | 56.224 | 55.153 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3450 | table | 60.95 | 1.605 | 31.793 | 32.483 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.3966 | unseen | 22.76 | 22.099 | 144.648 | 141.835 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5141 | table | 93.54 | 7.395 | 163.390 | 159.296 | written |
| NAND2xp33_ASAP7_75t_SL | A | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4238 | unseen | 60.95 | 1.605 | 34.217 | 35.065 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4706 | unseen | 226.27 | 2.036 | 62.758 | 64.270 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.5008 | unseen | 113.14 | 8.146 | 72.285 | 74.142 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5097 | table | 93.54 | 7.395 | 161.082 | 157.079 | written |
| NAND2xp33_ASAP7_75t_SL | B | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.7412 | unseen | 60.95 | 1.605 | 36.531 | 38.013 | written |
| NOR2xp33_ASAP7_75t_R | A | default | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4889 | unseen | 226.27 | 16.292 | 259.946 | 253.743 | written |
| NOR2xp33_ASAP7_75t_R | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.6011 | unseen | 28.28 | 16.292 | 185.632 | 180.216 | written |
| NOR2xp33_ASAP7_75t_R | A | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2562 | unseen | 226.27 | 2.036 | 88.652 | 89.802 | written |
| NOR2xp33_ASAP7_75t_R | A | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4936 | unseen | 226.27 | 16.292 | 357.663 | 349.048 | written |
| NOR2xp33_ASAP7_75t_R | B | default | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.6599 | unseen | 226.27 | 2.036 | 79.227 | 81.930 | written |
| NOR2xp33_ASAP7_75t_R | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.7039 | unseen | 226.27 | 2.036 | 80.703 | 83.647 | written |
| NOR2xp33_ASAP7_75t_R | B | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4054 | table | 60.95 | 1.605 | 53.761 | 52.692 | written |
| NOR2xp33_ASAP7_75t_R | B | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.5940 | table | 60.95 | 1.605 | 43.904 | 42.638 | written |
| NOR2xp33_ASAP7_75t_L | A | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3573 | unseen | 226.27 | 2.036 | 50.332 | 51.247 | written |
| NOR2xp33_ASAP7_75t_L | A | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.5145 | unseen | 30.94 | 10.887 | 107.302 | 104.611 | written |
| NOR2xp33_ASAP7_75t_L | A | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3681 | table | 93.54 | 7.395 | 168.745 | 165.696 | written |
| NOR2xp33_ASAP7_75t_L | A | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4438 | table | 93.54 | 7.395 | 144.226 | 141.095 | written |
| NOR2xp33_ASAP7_75t_L | B | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5493 | unseen | 226.27 | 2.036 | 60.031 | 61.726 | written |
| NOR2xp33_ASAP7_75t_L | B | default | cell_fall | 1 n | 1.000 | delay-logarithmic | sweep | 0.6066 | unseen | 226.27 | 2.036 | 59.502 | 61.363 | written |
| NOR2xp33_ASAP7_75t_L | B | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.5530 | table | 93.54 | 7.395 | 171.191 | 166.585 | written |
| NOR2xp33_ASAP7_75t_L | B | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4685 | table | 93.54 | 7.395 | 142.495 | 139.234 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5487 | unseen | 226.27 | 2.036 | 36.559 | 37.657 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | cell_fall | 1 n | 1.000 | delay-saturating | sweep | 0.4521 | table | 60.95 | 1.605 | 26.971 | 27.875 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4698 | table | 93.54 | 7.395 | 151.128 | 147.659 | written |
| NOR2xp33_ASAP7_75t_SL | A | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4646 | table | 93.54 | 7.395 | 134.556 | 131.501 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5152 | unseen | 226.27 | 2.036 | 48.664 | 49.951 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | cell_fall | 1 n | 1.000 | delay-saturating | sweep | 0.5033 | table | 60.95 | 1.605 | 25.897 | 26.903 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4135 | table | 29.48 | 3.216 | 66.757 | 65.404 | written |
| NOR2xp33_ASAP7_75t_SL | B | default | fall_transition | 1 n | 1.000 | transition-gain-limited | none | 0.4070 | table | 29.48 | 3.216 | 57.230 | 56.088 | written |
| NAND3xp33_ASAP7_75t_R | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.5499 | unseen | 226.27 | 2.036 | 66.314 | 68.189 | written |
| NAND3xp33_ASAP7_75t_R | A | default | cell_fall | 3 n | 2.538 | delay-logarithmic | sweep | 0.6915 | unseen | 226.27 | 2.036 | 67.168 | 69.574 | written |
| NAND3xp33_ASAP7_75t_R | A | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.4419 | table | 60.95 | 1.605 | 34.974 | 34.090 | written |
| NAND3xp33_ASAP7_75t_R | A | default | fall_transition | 3 n | 2.538 | transition-gain-limited | none | 0.5381 | table | 93.54 | 7.395 | 149.169 | 145.261 | written |
| NAND3xp33_ASAP7_75t_R | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.3896 | table | 60.95 | 1.605 | 32.845 | 33.624 | written |
| NAND3xp33_ASAP7_75t_R | B | default | cell_fall | 3 n | 2.538 | delay-logarithmic | sweep | 0.6620 | table | 226.27 | 2.036 | 61.614 | 63.723 | written |
| NAND3xp33_ASAP7_75t_R | B | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5132 | unseen | 226.27 | 2.036 | 74.334 | 76.291 | written |
| NAND3xp33_ASAP7_75t_R | B | default | fall_transition | 3 n | 2.538 | transition-gain-limited | none | 0.3259 | table | 93.54 | 7.395 | 146.773 | 144.420 | written |
| NAND3xp33_ASAP7_75t_R | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | law | 0.3938 | table | 60.95 | 1.605 | 33.943 | 34.730 | written |
| NAND3xp33_ASAP7_75t_R | C | default | cell_fall | 3 n | 2.538 | delay-logarithmic | sweep | 0.6486 | unseen | 226.27 | 16.292 | 194.316 | 188.212 | written |
| NAND3xp33_ASAP7_75t_R | C | default | rise_transition | 1 p | 1.000 | transition-power-law | none | 0.5884 | unseen | 226.27 | 2.036 | 75.154 | 77.433 | written |
| NAND3xp33_ASAP7_75t_R | C | default | fall_transition | 3 n | 2.538 | transition-gain-limited | none | 0.2306 | table | 93.54 | 7.395 | 145.397 | 143.740 | written |
| NAND3xp33_ASAP7_75t_L | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3140 | table | 60.95 | 1.605 | 25.439 | 26.067 | written |
| NAND3xp33_ASAP7_75t_L | A | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.5259 | unseen | 30.94 | 10.887 | 87.211 | 84.977 | written |
| NAND3xp33_ASAP7_75t_L | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4405 | table | 29.48 | 3.216 | 42.600 | 41.682 | written |
| NAND3xp33_ASAP7_75t_L | A | default | fall_transition | 3 n | 2.389 | transition-gain-limited | none | 0.4377 | table | 29.48 | 3.216 | 57.790 | 56.552 | written |
| NAND3xp33_ASAP7_75t_L | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3197 | table | 60.95 | 1.605 | 26.609 | 27.248 | written |
| NAND3xp33_ASAP7_75t_L | B | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.6649 | unseen | 226.27 | 2.036 | 39.926 | 41.299 | written |
| NAND3xp33_ASAP7_75t_L | B | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.3550 | table | 29.48 | 3.216 | 44.077 | 43.308 | written |
| NAND3xp33_ASAP7_75t_L | B | default | fall_transition | 3 n | 2.389 | transition-gain-limited | none | 0.3161 | table | 29.48 | 3.216 | 57.274 | 56.383 | written |
| NAND3xp33_ASAP7_75t_L | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3558 | table | 60.95 | 1.605 | 27.666 | 28.378 | written |
| NAND3xp33_ASAP7_75t_L | C | default | cell_fall | 3 n | 2.389 | delay-logarithmic | sweep | 0.5471 | unseen | 226.27 | 16.292 | 142.809 | 139.006 | written |
| NAND3xp33_ASAP7_75t_L | C | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.3797 | table | 29.48 | 3.216 | 45.636 | 44.785 | written |
| NAND3xp33_ASAP7_75t_L | C | default | fall_transition | 3 n | 2.389 | transition-gain-limited | none | 0.2754 | table | 93.54 | 7.395 | 123.961 | 122.277 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.4172 | unseen | 30.94 | 10.887 | 58.851 | 57.648 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | cell_fall | 3 n | 2.285 | delay-saturating | sweep | 0.4248 | unseen | 226.27 | 16.292 | 136.567 | 139.530 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.5598 | unseen | 60.95 | 1.605 | 30.802 | 31.922 | written |
| NAND3xp33_ASAP7_75t_SL | A | default | fall_transition | 3 n | 2.285 | transition-gain-limited | none | 0.5770 | unseen | 60.95 | 1.605 | 38.366 | 39.520 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3886 | unseen | 30.94 | 10.887 | 59.369 | 58.237 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | cell_fall | 3 n | 2.285 | delay-saturating | sweep | 0.3807 | unseen | 28.28 | 16.292 | 103.122 | 101.196 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4321 | unseen | 60.95 | 1.605 | 32.802 | 33.666 | written |
| NAND3xp33_ASAP7_75t_SL | B | default | fall_transition | 3 n | 2.285 | transition-gain-limited | none | 0.4963 | unseen | 60.95 | 1.605 | 36.937 | 37.930 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | cell_rise | 1 p | 1.000 | delay-logarithmic | sweep | 0.3397 | unseen | 30.94 | 10.887 | 59.897 | 58.897 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | cell_fall | 3 n | 2.285 | delay-saturating | sweep | 0.4001 | unseen | 30.94 | 10.887 | 70.240 | 68.863 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | rise_transition | 1 p | 1.000 | transition-gain-limited | none | 0.4159 | table | 29.48 | 3.216 | 42.352 | 41.490 | written |
| NAND3xp33_ASAP7_75t_SL | C | default | fall_transition | 3 n | 2.285 | transition-gain-limited | none | 0.5094 | table | 93.54 | 7.395 | 115.113 | 112.254 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4991 | unseen | 7.06 | 12.310 | 81.615 | 83.703 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.3170 | unseen | 226.27 | 16.292 | 195.124 | 192.080 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.3194 | unseen | 226.27 | 16.292 | 193.743 | 190.697 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.3170 | unseen | 226.27 | 16.292 | 195.124 | 192.080 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5484 | unseen | 22.76 | 22.099 | 148.200 | 144.245 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5045 | unseen | 22.76 | 22.099 | 147.564 | 143.933 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5532 | unseen | 22.76 | 22.099 | 147.463 | 143.494 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5484 | unseen | 22.76 | 22.099 | 148.200 | 144.245 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2814 | unseen | 226.27 | 2.036 | 69.608 | 70.602 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2973 | unseen | 226.27 | 2.036 | 75.032 | 76.165 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2385 | unseen | 226.27 | 2.036 | 74.203 | 75.099 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2973 | unseen | 226.27 | 2.036 | 75.032 | 76.165 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.2233 | unseen | 226.27 | 2.036 | 61.114 | 61.804 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.1973 | table | 29.48 | 3.216 | 49.687 | 49.202 | written |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.1802 | unseen | 226.27 | 2.036 | 60.941 | 61.496 | written |
| AOI22xp5_ASAP7_75t_R | A1 | default | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.2233 | unseen | 226.27 | 2.036 | 61.114 | 61.804 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.5649 | table | 7.06 | 12.310 | 81.128 | 83.486 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4375 | unseen | 226.27 | 2.036 | 62.426 | 63.822 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.5140 | unseen | 226.27 | 2.036 | 59.937 | 61.518 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4375 | unseen | 226.27 | 2.036 | 62.426 | 63.822 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5928 | unseen | 28.28 | 16.292 | 115.428 | 112.105 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5370 | unseen | 22.76 | 22.099 | 148.961 | 145.066 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5974 | unseen | 28.28 | 16.292 | 114.688 | 111.362 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5928 | unseen | 28.28 | 16.292 | 115.428 | 112.105 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2457 | unseen | 7.06 | 12.310 | 164.404 | 166.449 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2692 | unseen | 226.27 | 2.036 | 74.079 | 75.089 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.1835 | table | 29.48 | 3.216 | 62.770 | 62.199 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.2692 | unseen | 226.27 | 2.036 | 74.079 | 75.089 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.4080 | table | 29.48 | 3.216 | 49.132 | 48.150 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.4191 | table | 29.48 | 3.216 | 50.341 | 49.308 | written |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.4124 | table | 29.48 | 3.216 | 48.517 | 47.536 | written |
| AOI22xp5_ASAP7_75t_R | A2 | default | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.4080 | table | 29.48 | 3.216 | 49.132 | 48.150 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.5003 | unseen | 30.94 | 10.887 | 80.220 | 78.262 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4537 | unseen | 226.27 | 2.036 | 72.373 | 74.053 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4513 | unseen | 226.27 | 2.036 | 69.910 | 71.524 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4537 | unseen | 226.27 | 2.036 | 72.373 | 74.053 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5389 | unseen | 22.76 | 22.099 | 146.687 | 142.838 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.4813 | unseen | 22.76 | 22.099 | 146.808 | 143.358 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5366 | unseen | 22.76 | 22.099 | 146.755 | 142.920 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.4813 | unseen | 22.76 | 22.099 | 146.808 | 143.358 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.3775 | table | 93.54 | 7.395 | 109.366 | 107.340 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4339 | unseen | 226.27 | 2.036 | 82.781 | 84.617 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.3541 | table | 93.54 | 7.395 | 141.431 | 138.971 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4339 | unseen | 226.27 | 2.036 | 82.781 | 84.617 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.2199 | table | 29.48 | 3.216 | 46.223 | 45.720 | written |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.2643 | table | 29.48 | 3.216 | 48.094 | 47.467 | written |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.2169 | table | 29.48 | 3.216 | 46.193 | 45.698 | written |
| AOI22xp5_ASAP7_75t_R | B1 | default | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.2643 | table | 29.48 | 3.216 | 48.094 | 47.467 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.5744 | unseen | 226.27 | 2.036 | 60.517 | 62.307 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.6245 | unseen | 226.27 | 2.036 | 69.580 | 71.823 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.6695 | unseen | 226.27 | 2.036 | 66.881 | 69.198 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.6245 | unseen | 226.27 | 2.036 | 69.580 | 71.823 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5817 | unseen | 28.28 | 16.292 | 113.805 | 110.589 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5128 | unseen | 22.76 | 22.099 | 148.099 | 144.396 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5802 | unseen | 28.28 | 16.292 | 113.889 | 110.678 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5128 | unseen | 22.76 | 22.099 | 148.099 | 144.396 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4327 | unseen | 56.57 | 4.073 | 62.372 | 61.051 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4001 | unseen | 226.27 | 2.036 | 81.786 | 83.455 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4494 | unseen | 28.28 | 2.036 | 43.527 | 42.570 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4001 | unseen | 226.27 | 2.036 | 81.786 | 83.455 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.5074 | table | 29.48 | 3.216 | 46.953 | 45.791 | written |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.5368 | table | 29.48 | 3.216 | 48.796 | 47.521 | written |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.4979 | table | 29.48 | 3.216 | 46.890 | 45.751 | written |
| AOI22xp5_ASAP7_75t_R | B2 | default | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.5368 | table | 29.48 | 3.216 | 48.796 | 47.521 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.5143 | table | 7.06 | 12.310 | 64.809 | 66.519 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1664 | table | 60.95 | 1.605 | 26.928 | 27.260 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1736 | table | 60.95 | 1.605 | 25.598 | 25.945 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1664 | table | 60.95 | 1.605 | 26.928 | 27.260 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4729 | unseen | 28.28 | 16.292 | 89.861 | 87.785 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4482 | unseen | 28.28 | 16.292 | 89.535 | 87.573 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4882 | unseen | 28.28 | 16.292 | 89.271 | 87.144 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4729 | unseen | 28.28 | 16.292 | 89.861 | 87.785 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2791 | unseen | 226.27 | 2.036 | 67.066 | 66.143 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2504 | table | 29.48 | 3.216 | 56.161 | 55.466 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2588 | table | 29.48 | 3.216 | 54.737 | 54.038 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2504 | table | 29.48 | 3.216 | 56.161 | 55.466 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3151 | unseen | 60.95 | 1.605 | 30.192 | 30.822 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3042 | unseen | 60.95 | 1.605 | 31.532 | 32.140 | written |
| AOI22xp5_ASAP7_75t_L | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3635 | unseen | 60.95 | 1.605 | 29.704 | 30.431 | written |
| AOI22xp5_ASAP7_75t_L | A1 | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3151 | unseen | 60.95 | 1.605 | 30.192 | 30.822 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.6141 | table | 7.06 | 12.310 | 64.315 | 66.352 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.2659 | unseen | 226.27 | 2.036 | 46.212 | 46.835 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3571 | unseen | 226.27 | 2.036 | 44.164 | 44.967 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.2659 | unseen | 226.27 | 2.036 | 46.212 | 46.835 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5850 | unseen | 30.94 | 10.887 | 66.291 | 64.407 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5453 | unseen | 30.94 | 10.887 | 65.954 | 64.203 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.6014 | unseen | 30.94 | 10.887 | 65.693 | 63.776 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5850 | unseen | 30.94 | 10.887 | 66.291 | 64.407 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3316 | unseen | 226.27 | 2.036 | 66.055 | 64.977 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3000 | table | 29.48 | 3.216 | 54.764 | 53.955 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3001 | table | 29.48 | 3.216 | 53.318 | 52.530 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3000 | table | 29.48 | 3.216 | 54.764 | 53.955 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.2863 | unseen | 60.95 | 1.605 | 32.970 | 33.542 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4665 | unseen | 226.27 | 2.036 | 72.626 | 70.970 | written |
| AOI22xp5_ASAP7_75t_L | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3793 | unseen | 60.95 | 1.605 | 32.487 | 33.245 | written |
| AOI22xp5_ASAP7_75t_L | A2 | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.2863 | unseen | 60.95 | 1.605 | 32.970 | 33.542 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3905 | unseen | 30.94 | 10.887 | 64.411 | 63.177 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3495 | table | 60.95 | 1.605 | 29.863 | 30.562 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3655 | table | 60.95 | 1.605 | 28.456 | 29.187 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3495 | table | 60.95 | 1.605 | 29.863 | 30.562 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4510 | unseen | 28.28 | 16.292 | 88.547 | 86.594 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3988 | unseen | 22.76 | 22.099 | 116.423 | 114.147 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4597 | unseen | 28.28 | 16.292 | 88.665 | 86.673 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3988 | unseen | 22.76 | 22.099 | 116.423 | 114.147 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2734 | unseen | 226.27 | 2.036 | 68.896 | 67.967 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3712 | table | 29.48 | 3.216 | 56.668 | 55.635 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3978 | table | 29.48 | 3.216 | 55.325 | 54.246 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3712 | table | 29.48 | 3.216 | 56.668 | 55.635 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4160 | unseen | 60.95 | 1.605 | 28.103 | 28.935 | written |
| AOI22xp5_ASAP7_75t_L | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3378 | unseen | 60.95 | 1.605 | 29.950 | 30.625 | written |
| AOI22xp5_ASAP7_75t_L | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4167 | unseen | 60.95 | 1.605 | 28.050 | 28.883 | written |
| AOI22xp5_ASAP7_75t_L | B1 | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3378 | unseen | 60.95 | 1.605 | 29.950 | 30.625 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3461 | unseen | 30.94 | 10.887 | 63.929 | 62.842 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3392 | table | 60.95 | 1.605 | 28.833 | 29.512 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3755 | unseen | 226.27 | 2.036 | 53.063 | 54.078 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3392 | table | 60.95 | 1.605 | 28.833 | 29.512 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5750 | unseen | 30.94 | 10.887 | 64.935 | 63.120 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4863 | unseen | 28.28 | 16.292 | 91.155 | 88.991 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5838 | unseen | 30.94 | 10.887 | 65.050 | 63.205 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4863 | unseen | 28.28 | 16.292 | 91.155 | 88.991 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2775 | table | 29.48 | 3.216 | 41.059 | 40.497 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4577 | table | 29.48 | 3.216 | 55.310 | 54.073 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4494 | table | 29.48 | 3.216 | 53.870 | 52.686 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4577 | table | 29.48 | 3.216 | 55.310 | 54.073 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.5129 | table | 60.95 | 1.605 | 30.704 | 31.730 | written |
| AOI22xp5_ASAP7_75t_L | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4296 | unseen | 226.27 | 2.036 | 70.036 | 68.563 | written |
| AOI22xp5_ASAP7_75t_L | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.5181 | unseen | 60.95 | 1.605 | 30.656 | 31.692 | written |
| AOI22xp5_ASAP7_75t_L | B2 | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4296 | unseen | 226.27 | 2.036 | 70.036 | 68.563 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4310 | table | 7.06 | 12.310 | 54.599 | 55.802 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3115 | unseen | 226.27 | 2.036 | 41.381 | 42.036 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3512 | unseen | 226.27 | 2.036 | 39.905 | 40.618 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3115 | unseen | 226.27 | 2.036 | 41.381 | 42.036 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4094 | unseen | 28.28 | 16.292 | 75.938 | 74.415 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4060 | unseen | 28.28 | 16.292 | 75.766 | 74.259 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4135 | unseen | 28.28 | 16.292 | 75.344 | 73.818 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4094 | unseen | 28.28 | 16.292 | 75.938 | 74.415 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4698 | unseen | 226.27 | 2.036 | 77.757 | 75.972 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4093 | table | 29.48 | 3.216 | 50.912 | 49.891 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4212 | table | 29.48 | 3.216 | 49.446 | 48.426 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4093 | table | 29.48 | 3.216 | 50.912 | 49.891 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * !B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3616 | unseen | 60.95 | 1.605 | 30.871 | 31.595 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * !B1 * B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3792 | unseen | 226.27 | 2.036 | 77.471 | 76.029 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | A2 * B1 * !B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3906 | unseen | 60.95 | 1.605 | 30.607 | 31.388 | written |
| AOI22xp5_ASAP7_75t_SL | A1 | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3616 | unseen | 60.95 | 1.605 | 30.871 | 31.595 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.5373 | table | 7.06 | 12.310 | 54.180 | 55.676 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4299 | unseen | 226.27 | 2.036 | 36.244 | 37.104 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4873 | unseen | 226.27 | 2.036 | 34.539 | 35.514 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.4299 | unseen | 226.27 | 2.036 | 36.244 | 37.104 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4706 | unseen | 226.27 | 16.292 | 112.472 | 115.182 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4974 | unseen | 226.27 | 16.292 | 111.662 | 114.510 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.5099 | unseen | 226.27 | 16.292 | 111.103 | 114.009 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4706 | unseen | 226.27 | 16.292 | 112.472 | 115.182 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4619 | unseen | 226.27 | 2.036 | 74.247 | 72.571 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3770 | table | 29.48 | 3.216 | 49.219 | 48.309 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4762 | unseen | 60.95 | 1.605 | 34.065 | 35.017 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3770 | table | 29.48 | 3.216 | 49.219 | 48.309 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * !B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4547 | unseen | 226.27 | 2.036 | 77.769 | 76.040 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * !B1 * B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.6195 | unseen | 226.27 | 2.036 | 83.183 | 80.683 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | A1 * B1 * !B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5002 | unseen | 60.95 | 1.605 | 32.868 | 33.868 | written |
| AOI22xp5_ASAP7_75t_SL | A2 | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4547 | unseen | 226.27 | 2.036 | 77.769 | 76.040 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3457 | unseen | 30.94 | 10.887 | 54.335 | 53.412 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3492 | unseen | 30.94 | 10.887 | 70.181 | 68.976 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3485 | unseen | 30.94 | 10.887 | 69.157 | 67.973 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3492 | unseen | 30.94 | 10.887 | 70.181 | 68.976 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4112 | unseen | 226.27 | 16.292 | 91.362 | 93.280 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.5112 | unseen | 226.27 | 16.292 | 90.591 | 92.967 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4286 | unseen | 226.27 | 16.292 | 90.500 | 92.482 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.6818 | unseen | 226.27 | 2.036 | 17.291 | 18.654 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.5564 | unseen | 60.95 | 1.605 | 31.867 | 32.980 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4791 | unseen | 226.27 | 2.036 | 84.423 | 82.448 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.5228 | unseen | 226.27 | 2.036 | 83.320 | 81.198 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4791 | unseen | 226.27 | 2.036 | 84.423 | 82.448 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * !A2 * B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4824 | unseen | 60.95 | 1.605 | 28.391 | 29.355 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | !A1 * A2 * B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3821 | unseen | 226.27 | 2.036 | 72.701 | 71.338 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | A1 * !A2 * B2 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4460 | unseen | 60.95 | 1.605 | 28.438 | 29.329 | written |
| AOI22xp5_ASAP7_75t_SL | B1 | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3821 | unseen | 226.27 | 2.036 | 72.701 | 71.338 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3562 | unseen | 30.94 | 10.887 | 54.070 | 53.124 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3147 | unseen | 30.94 | 10.887 | 69.685 | 68.606 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3611 | unseen | 226.27 | 2.036 | 46.196 | 47.046 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3147 | unseen | 30.94 | 10.887 | 69.685 | 68.606 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.7421 | unseen | 226.27 | 16.292 | 109.300 | 113.512 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.8091 | unseen | 226.27 | 16.292 | 108.757 | 113.342 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.7886 | unseen | 226.27 | 16.292 | 108.388 | 112.837 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.8378 | unseen | 226.27 | 16.292 | 108.757 | 113.512 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.6290 | unseen | 60.95 | 1.605 | 30.287 | 31.545 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4094 | unseen | 226.27 | 2.036 | 81.075 | 79.449 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.5454 | unseen | 60.95 | 1.605 | 35.346 | 36.437 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4094 | unseen | 226.27 | 2.036 | 81.075 | 79.449 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * !A2 * B1 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5975 | unseen | 60.95 | 1.605 | 30.350 | 31.545 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | !A1 * A2 * B1 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5185 | unseen | 226.27 | 2.036 | 78.205 | 76.229 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | A1 * !A2 * B1 | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5657 | unseen | 60.95 | 1.605 | 30.520 | 31.651 | written |
| AOI22xp5_ASAP7_75t_SL | B2 | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5185 | unseen | 226.27 | 2.036 | 78.205 | 76.229 | written |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.8031 | review_table | 298.07 | 3.145 | 93.441 | 97.350 | left out |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.8335 | review_table | 298.07 | 3.145 | 95.119 | 99.255 | left out |
| MAJIxp5_ASAP7_75t_R | A | default | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.8335 | review_table | 298.07 | 3.145 | 95.119 | 99.255 | left out |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.6861 | review_table | 298.07 | 3.145 | 83.968 | 86.951 | left out |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.7113 | review_table | 298.07 | 3.145 | 82.377 | 85.415 | left out |
| MAJIxp5_ASAP7_75t_R | A | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.6861 | review_table | 298.07 | 3.145 | 83.968 | 86.951 | left out |
| MAJIxp5_ASAP7_75t_R | A | !B * C | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.3155 | table | 60.95 | 1.605 | 45.621 | 44.913 | left out |
| MAJIxp5_ASAP7_75t_R | A | B * !C | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.5575 | review_table | 298.07 | 3.145 | 113.058 | 116.300 | left out |
| MAJIxp5_ASAP7_75t_R | A | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.5575 | review_table | 298.07 | 3.145 | 113.058 | 116.300 | left out |
| MAJIxp5_ASAP7_75t_R | A | !B * C | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.4580 | review_table | 298.07 | 3.145 | 94.641 | 96.859 | left out |
| MAJIxp5_ASAP7_75t_R | A | B * !C | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.4175 | unseen | 28.28 | 2.036 | 35.170 | 34.336 | left out |
| MAJIxp5_ASAP7_75t_R | A | default | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.4580 | review_table | 298.07 | 3.145 | 94.641 | 96.859 | left out |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.7489 | review_table | 298.07 | 3.145 | 83.340 | 86.582 | left out |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 1.0059 | review_table | 298.07 | 3.145 | 97.276 | 102.428 | left out |
| MAJIxp5_ASAP7_75t_R | B | default | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 1.0059 | review_table | 298.07 | 3.145 | 97.276 | 102.428 | left out |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.9468 | review_table | 298.07 | 3.145 | 85.446 | 89.692 | left out |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.8704 | review_table | 298.07 | 3.145 | 71.584 | 74.841 | left out |
| MAJIxp5_ASAP7_75t_R | B | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.9468 | review_table | 298.07 | 3.145 | 85.446 | 89.692 | left out |
| MAJIxp5_ASAP7_75t_R | B | !A * C | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.3860 | review_table | 298.07 | 3.145 | 103.476 | 105.512 | left out |
| MAJIxp5_ASAP7_75t_R | B | A * !C | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.8190 | review_table | 298.07 | 3.145 | 111.228 | 115.978 | left out |
| MAJIxp5_ASAP7_75t_R | B | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.8190 | review_table | 298.07 | 3.145 | 111.228 | 115.978 | left out |
| MAJIxp5_ASAP7_75t_R | B | !A * C | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.8497 | review_table | 298.07 | 3.145 | 92.044 | 96.128 | left out |
| MAJIxp5_ASAP7_75t_R | B | A * !C | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.5661 | review_table | 298.07 | 3.145 | 80.591 | 82.939 | left out |
| MAJIxp5_ASAP7_75t_R | B | default | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.8497 | review_table | 298.07 | 3.145 | 92.044 | 96.128 | left out |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4397 | unseen | 226.27 | 16.292 | 197.919 | 193.661 | left out |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4564 | review_table | 298.07 | 3.145 | 87.119 | 89.153 | left out |
| MAJIxp5_ASAP7_75t_R | C | default | cell_rise | 2 p | 1.969 | delay-logarithmic | law | 0.4564 | review_table | 298.07 | 3.145 | 87.119 | 89.153 | left out |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5055 | unseen | 22.76 | 22.099 | 148.677 | 145.012 | left out |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5353 | unseen | 226.27 | 16.292 | 162.409 | 158.175 | left out |
| MAJIxp5_ASAP7_75t_R | C | default | cell_fall | 2 n | 1.765 | delay-logarithmic | sweep | 0.5353 | unseen | 226.27 | 16.292 | 162.409 | 158.175 | left out |
| MAJIxp5_ASAP7_75t_R | C | !A * B | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.5603 | review_table | 298.07 | 3.145 | 101.135 | 104.050 | left out |
| MAJIxp5_ASAP7_75t_R | C | A * !B | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4008 | review_table | 298.07 | 3.145 | 103.408 | 105.523 | left out |
| MAJIxp5_ASAP7_75t_R | C | default | rise_transition | 2 p | 1.969 | transition-power-law | none | 0.4008 | review_table | 298.07 | 3.145 | 103.408 | 105.523 | left out |
| MAJIxp5_ASAP7_75t_R | C | !A * B | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.4621 | review_table | 298.07 | 3.145 | 83.207 | 85.175 | left out |
| MAJIxp5_ASAP7_75t_R | C | A * !B | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.8795 | review_table | 298.07 | 3.145 | 79.065 | 82.702 | left out |
| MAJIxp5_ASAP7_75t_R | C | default | fall_transition | 2 n | 1.765 | transition-gain-limited | none | 0.8795 | review_table | 298.07 | 3.145 | 79.065 | 82.702 | left out |
| MAJIxp5_ASAP7_75t_L | A | !B * C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4989 | unseen | 7.07 | 4.073 | 31.972 | 32.970 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3088 | unseen | 226.27 | 2.036 | 55.918 | 56.795 | written |
| MAJIxp5_ASAP7_75t_L | A | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.3088 | unseen | 226.27 | 2.036 | 55.918 | 56.795 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3720 | unseen | 30.94 | 10.887 | 66.237 | 65.028 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3382 | table | 60.95 | 1.605 | 23.225 | 23.902 | written |
| MAJIxp5_ASAP7_75t_L | A | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.3720 | unseen | 30.94 | 10.887 | 66.237 | 65.028 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3425 | unseen | 226.27 | 2.036 | 79.334 | 77.998 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3105 | unseen | 28.28 | 2.036 | 39.345 | 38.724 | written |
| MAJIxp5_ASAP7_75t_L | A | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.3105 | unseen | 28.28 | 2.036 | 39.345 | 38.724 | written |
| MAJIxp5_ASAP7_75t_L | A | !B * C | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3290 | unseen | 226.27 | 16.292 | 202.985 | 206.380 | written |
| MAJIxp5_ASAP7_75t_L | A | B * !C | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4389 | unseen | 226.27 | 2.036 | 71.066 | 69.540 | written |
| MAJIxp5_ASAP7_75t_L | A | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3290 | unseen | 226.27 | 16.292 | 202.985 | 206.380 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.6685 | unseen | 7.07 | 4.073 | 33.099 | 34.436 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4622 | unseen | 226.27 | 2.036 | 58.753 | 60.143 | written |
| MAJIxp5_ASAP7_75t_L | B | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.4622 | unseen | 226.27 | 2.036 | 58.753 | 60.143 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5347 | unseen | 226.27 | 2.036 | 44.604 | 45.829 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.7456 | unseen | 226.27 | 2.036 | 30.529 | 32.020 | written |
| MAJIxp5_ASAP7_75t_L | B | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5347 | unseen | 226.27 | 2.036 | 44.604 | 45.829 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4727 | unseen | 226.27 | 2.036 | 72.873 | 71.190 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4639 | unseen | 28.28 | 2.036 | 40.178 | 39.250 | written |
| MAJIxp5_ASAP7_75t_L | B | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.4639 | unseen | 28.28 | 2.036 | 40.178 | 39.250 | written |
| MAJIxp5_ASAP7_75t_L | B | !A * C | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4224 | table | 29.48 | 3.216 | 42.708 | 41.824 | written |
| MAJIxp5_ASAP7_75t_L | B | A * !C | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4970 | unseen | 60.95 | 1.605 | 29.528 | 30.522 | written |
| MAJIxp5_ASAP7_75t_L | B | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.4224 | table | 29.48 | 3.216 | 42.708 | 41.824 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.2588 | unseen | 7.07 | 4.073 | 33.629 | 34.147 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1892 | unseen | 226.27 | 2.036 | 48.900 | 49.367 | written |
| MAJIxp5_ASAP7_75t_L | C | default | cell_rise | 2 p | 1.889 | delay-logarithmic | sweep | 0.1892 | unseen | 226.27 | 2.036 | 48.900 | 49.367 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4430 | unseen | 28.28 | 16.292 | 90.280 | 88.324 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.4278 | unseen | 226.27 | 2.036 | 33.529 | 34.385 | written |
| MAJIxp5_ASAP7_75t_L | C | default | cell_fall | 2 n | 1.693 | delay-logarithmic | sweep | 0.5556 | unseen | 226.27 | 2.036 | 33.529 | 34.641 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.1781 | unseen | 7.06 | 12.310 | 183.304 | 184.951 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2534 | table | 29.48 | 3.216 | 56.450 | 55.744 | written |
| MAJIxp5_ASAP7_75t_L | C | default | rise_transition | 2 p | 1.889 | transition-gain-limited | none | 0.2534 | table | 29.48 | 3.216 | 56.450 | 55.744 | written |
| MAJIxp5_ASAP7_75t_L | C | !A * B | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.3515 | unseen | 60.95 | 1.605 | 30.375 | 31.079 | written |
| MAJIxp5_ASAP7_75t_L | C | A * !B | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.5328 | unseen | 226.27 | 16.292 | 192.452 | 197.719 | written |
| MAJIxp5_ASAP7_75t_L | C | default | fall_transition | 2 n | 1.693 | transition-gain-limited | none | 0.5328 | unseen | 226.27 | 16.292 | 192.452 | 197.719 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3468 | unseen | 7.07 | 4.073 | 27.224 | 27.917 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.2860 | unseen | 226.27 | 2.036 | 48.576 | 49.281 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.2860 | unseen | 226.27 | 2.036 | 48.576 | 49.281 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.6710 | unseen | 226.27 | 16.292 | 111.264 | 115.126 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.8461 | unseen | 226.27 | 16.292 | 109.887 | 114.741 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.6710 | unseen | 226.27 | 16.292 | 111.264 | 115.126 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.6739 | unseen | 226.27 | 2.036 | 84.655 | 81.895 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4568 | unseen | 113.14 | 1.018 | 44.086 | 43.101 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4568 | unseen | 113.14 | 1.018 | 44.086 | 43.101 | written |
| MAJIxp5_ASAP7_75t_SL | A | !B * C | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.6322 | unseen | 226.27 | 16.292 | 190.730 | 196.956 | written |
| MAJIxp5_ASAP7_75t_SL | A | B * !C | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5382 | unseen | 226.27 | 2.036 | 79.250 | 77.173 | written |
| MAJIxp5_ASAP7_75t_SL | A | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.6322 | unseen | 226.27 | 16.292 | 190.730 | 196.956 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.6592 | unseen | 226.27 | 2.036 | 35.024 | 36.342 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3587 | unseen | 226.27 | 2.036 | 53.280 | 54.253 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3587 | unseen | 226.27 | 2.036 | 53.280 | 54.253 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.3809 | unseen | 56.57 | 0.509 | 14.709 | 13.947 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.4962 | unseen | 7.07 | 4.073 | 22.105 | 23.097 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.3809 | unseen | 56.57 | 0.509 | 14.709 | 13.947 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.6506 | unseen | 226.27 | 2.036 | 82.042 | 79.457 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4378 | table | 29.48 | 3.216 | 51.157 | 50.062 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.4378 | table | 29.48 | 3.216 | 51.157 | 50.062 | written |
| MAJIxp5_ASAP7_75t_SL | B | !A * C | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5375 | unseen | 60.95 | 1.605 | 32.835 | 33.910 | written |
| MAJIxp5_ASAP7_75t_SL | B | A * !C | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5170 | unseen | 60.95 | 1.605 | 30.114 | 31.148 | written |
| MAJIxp5_ASAP7_75t_SL | B | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.5375 | unseen | 60.95 | 1.605 | 32.835 | 33.910 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3815 | unseen | 226.27 | 2.036 | 40.718 | 41.510 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3988 | unseen | 226.27 | 2.036 | 41.052 | 41.888 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | cell_rise | 2 p | 1.812 | delay-logarithmic | sweep | 0.3988 | unseen | 226.27 | 2.036 | 41.052 | 41.888 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.3680 | unseen | 28.28 | 16.292 | 76.178 | 74.801 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.2579 | unseen | 56.57 | 0.509 | 10.209 | 9.694 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | cell_fall | 2 n | 1.641 | delay-saturating | sweep | 0.2579 | unseen | 56.57 | 0.509 | 10.209 | 9.694 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3061 | unseen | 60.95 | 1.605 | 36.175 | 36.787 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3950 | table | 29.48 | 3.216 | 51.265 | 50.272 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | rise_transition | 2 p | 1.812 | transition-gain-limited | none | 0.3950 | table | 29.48 | 3.216 | 51.265 | 50.272 | written |
| MAJIxp5_ASAP7_75t_SL | C | !A * B | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.3750 | unseen | 60.95 | 1.605 | 31.413 | 32.162 | written |
| MAJIxp5_ASAP7_75t_SL | C | A * !B | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4231 | unseen | 60.95 | 1.605 | 29.872 | 30.718 | written |
| MAJIxp5_ASAP7_75t_SL | C | default | fall_transition | 2 n | 1.641 | transition-gain-limited | none | 0.4231 | unseen | 60.95 | 1.605 | 29.872 | 30.718 | written |

## Left-out cells against the other candidates

Each missed table of a left-out cell, with the written form and the candidate of smallest worst unseen share. The candidates are only reported: the choice stays the flavour's pooled choice, and no form is picked on unseen points.

| cell | pin | side state | table | written | share | best candidate | share |
|---|---|---|---|---|---|---|---|

## Pooled choice of forms

The form and V_M source of each flavour, table kind and input edge are chosen on the selection points of every arc and side state of the flavour's cells in the full set (24 on INVx1, 8 on each other state table). A candidate ranks first by the number of pooled tables whose worst selection share is at most 1, then by the worst share among those tables. A table that misses under every candidate takes no part and is listed below. The unseen points are not read by the choice.

| flavour | table | input edge | form | V_M | tables pooled | within the bound | worst share among them | |
|---|---|---|---|---|---|---|---|---|
| R | delay | rise | delay-saturating | none | 26 | 26 | 0.9056 |  |
| R | delay | rise | delay-saturating | law | 26 | 26 | 0.8999 |  |
| R | delay | rise | delay-saturating | sweep | 26 | 26 | 0.9414 |  |
| R | delay | rise | delay-power-law | none | 26 | 21 | 0.9781 |  |
| R | delay | rise | delay-power-law | law | 26 | 22 | 0.9714 |  |
| R | delay | rise | delay-power-law | sweep | 26 | 24 | 0.9796 |  |
| R | delay | rise | delay-root-saturating | none | 26 | 19 | 0.9668 |  |
| R | delay | rise | delay-root-saturating | law | 26 | 21 | 0.9671 |  |
| R | delay | rise | delay-root-saturating | sweep | 26 | 24 | 0.9596 |  |
| R | delay | rise | delay-logarithmic | none | 26 | 26 | 0.9031 |  |
| R | delay | rise | delay-logarithmic | law | 26 | 26 | 0.7672 |  |
| R | delay | rise | delay-logarithmic | sweep | 26 | 26 | 0.7173 | chosen |
| R | delay | fall | delay-saturating | none | 26 | 26 | 0.6699 |  |
| R | delay | fall | delay-saturating | law | 26 | 26 | 0.6745 |  |
| R | delay | fall | delay-saturating | sweep | 26 | 26 | 0.6610 |  |
| R | delay | fall | delay-power-law | none | 26 | 16 | 0.9734 |  |
| R | delay | fall | delay-power-law | law | 26 | 18 | 0.9724 |  |
| R | delay | fall | delay-power-law | sweep | 26 | 20 | 0.9870 |  |
| R | delay | fall | delay-root-saturating | none | 26 | 23 | 0.9100 |  |
| R | delay | fall | delay-root-saturating | law | 26 | 25 | 0.9474 |  |
| R | delay | fall | delay-root-saturating | sweep | 26 | 24 | 0.9155 |  |
| R | delay | fall | delay-logarithmic | none | 26 | 26 | 0.7333 |  |
| R | delay | fall | delay-logarithmic | law | 26 | 26 | 0.6167 | chosen |
| R | delay | fall | delay-logarithmic | sweep | 26 | 26 | 0.6278 |  |
| R | transition | rise | transition-power-law | none | 26 | 26 | 0.8139 |  |
| R | transition | rise | transition-saturating | none | 26 | 1 | 0.9595 |  |
| R | transition | rise | transition-hypot | none | 26 | 2 | 0.9482 |  |
| R | transition | rise | transition-gain-limited | none | 26 | 26 | 0.7162 | chosen |
| R | transition | fall | transition-power-law | none | 26 | 26 | 0.5388 | chosen |
| R | transition | fall | transition-saturating | none | 26 | 0 | 0.0000 |  |
| R | transition | fall | transition-hypot | none | 26 | 0 | 0.0000 |  |
| R | transition | fall | transition-gain-limited | none | 26 | 26 | 0.7328 |  |
| L | delay | rise | delay-saturating | none | 26 | 19 | 0.7816 |  |
| L | delay | rise | delay-saturating | law | 26 | 25 | 0.9575 |  |
| L | delay | rise | delay-saturating | sweep | 26 | 24 | 0.9282 |  |
| L | delay | rise | delay-power-law | none | 26 | 11 | 0.9471 |  |
| L | delay | rise | delay-power-law | law | 26 | 16 | 0.7689 |  |
| L | delay | rise | delay-power-law | sweep | 26 | 24 | 0.8386 |  |
| L | delay | rise | delay-root-saturating | none | 26 | 2 | 0.8178 |  |
| L | delay | rise | delay-root-saturating | law | 26 | 8 | 0.9891 |  |
| L | delay | rise | delay-root-saturating | sweep | 26 | 11 | 0.9960 |  |
| L | delay | rise | delay-logarithmic | none | 26 | 10 | 0.9847 |  |
| L | delay | rise | delay-logarithmic | law | 26 | 20 | 0.9611 |  |
| L | delay | rise | delay-logarithmic | sweep | 26 | 26 | 0.7313 | chosen |
| L | delay | fall | delay-saturating | none | 26 | 22 | 0.9902 |  |
| L | delay | fall | delay-saturating | law | 26 | 25 | 0.9641 |  |
| L | delay | fall | delay-saturating | sweep | 26 | 25 | 0.8868 |  |
| L | delay | fall | delay-power-law | none | 26 | 12 | 0.9979 |  |
| L | delay | fall | delay-power-law | law | 26 | 22 | 0.9680 |  |
| L | delay | fall | delay-power-law | sweep | 26 | 23 | 0.9620 |  |
| L | delay | fall | delay-root-saturating | none | 26 | 25 | 0.9538 |  |
| L | delay | fall | delay-root-saturating | law | 26 | 24 | 0.9821 |  |
| L | delay | fall | delay-root-saturating | sweep | 26 | 25 | 0.9243 |  |
| L | delay | fall | delay-logarithmic | none | 26 | 26 | 0.9834 |  |
| L | delay | fall | delay-logarithmic | law | 26 | 26 | 0.8488 |  |
| L | delay | fall | delay-logarithmic | sweep | 26 | 26 | 0.7205 | chosen |
| L | transition | rise | transition-power-law | none | 26 | 25 | 0.8312 |  |
| L | transition | rise | transition-saturating | none | 26 | 0 | 0.0000 |  |
| L | transition | rise | transition-hypot | none | 26 | 0 | 0.0000 |  |
| L | transition | rise | transition-gain-limited | none | 26 | 26 | 0.6879 | chosen |
| L | transition | fall | transition-power-law | none | 26 | 26 | 0.8227 |  |
| L | transition | fall | transition-saturating | none | 26 | 0 | 0.0000 |  |
| L | transition | fall | transition-hypot | none | 26 | 1 | 0.9990 |  |
| L | transition | fall | transition-gain-limited | none | 26 | 26 | 0.6438 | chosen |
| SL | delay | rise | delay-saturating | none | 26 | 8 | 0.8255 |  |
| SL | delay | rise | delay-saturating | sweep | 26 | 25 | 0.8769 | chosen |
| SL | delay | rise | delay-power-law | none | 26 | 7 | 0.9578 |  |
| SL | delay | rise | delay-power-law | sweep | 26 | 21 | 0.9965 |  |
| SL | delay | rise | delay-root-saturating | none | 26 | 1 | 0.4785 |  |
| SL | delay | rise | delay-root-saturating | sweep | 26 | 2 | 0.9920 |  |
| SL | delay | rise | delay-logarithmic | none | 26 | 7 | 0.9035 |  |
| SL | delay | rise | delay-logarithmic | sweep | 26 | 24 | 0.9852 |  |
| SL | delay | fall | delay-saturating | none | 26 | 20 | 0.9718 |  |
| SL | delay | fall | delay-saturating | sweep | 26 | 26 | 0.8776 |  |
| SL | delay | fall | delay-power-law | none | 26 | 12 | 0.9923 |  |
| SL | delay | fall | delay-power-law | sweep | 26 | 25 | 0.9154 |  |
| SL | delay | fall | delay-root-saturating | none | 26 | 24 | 0.9425 |  |
| SL | delay | fall | delay-root-saturating | sweep | 26 | 24 | 0.9617 |  |
| SL | delay | fall | delay-logarithmic | none | 26 | 24 | 0.9330 |  |
| SL | delay | fall | delay-logarithmic | sweep | 26 | 26 | 0.5508 | chosen |
| SL | transition | rise | transition-power-law | none | 26 | 24 | 0.9975 |  |
| SL | transition | rise | transition-saturating | none | 26 | 0 | 0.0000 |  |
| SL | transition | rise | transition-hypot | none | 26 | 1 | 0.9891 |  |
| SL | transition | rise | transition-gain-limited | none | 26 | 26 | 0.8328 | chosen |
| SL | transition | fall | transition-power-law | none | 26 | 25 | 0.9728 |  |
| SL | transition | fall | transition-saturating | none | 26 | 0 | 0.0000 |  |
| SL | transition | fall | transition-hypot | none | 26 | 0 | 0.0000 |  |
| SL | transition | fall | transition-gain-limited | none | 26 | 26 | 0.7983 | chosen |

Tables that miss under every candidate:

None.

## Error histograms

Each histogram holds the signed error (model − ngspice) / ngspice of the fitted model at every unseen point of the selected cells, for one flavour and one arc class. The class follows the stack on the switching side, so a falling table takes the n stack and a rising table the p stack. Bins are 1 % wide from −10 % to +10 %, and each bin holds its lower edge. Points below −10 % and from +10 % up are counted in the outer bars. A miss is a point whose share of the bound exceeds 1.

| flavour | class | model library | points | misses | median \|error\| (%) | worst \|error\| (%) | histogram |
|---|---|---|---|---|---|---|---|
| R | single stage | written | 432 | 0 | 1.188 | 5.153 | [R_single_stage.svg](histograms/R_single_stage.svg) |
| R | stack of two | left out for 1 of 4 cells | 2592 | 0 | 0.913 | 5.138 | [R_stack_of_two.svg](histograms/R_stack_of_two.svg) |
| R | stack of three | written | 144 | 0 | 1.222 | 3.457 | [R_stack_of_three.svg](histograms/R_stack_of_three.svg) |
| L | single stage | written | 432 | 0 | 0.943 | 3.183 | [L_single_stage.svg](histograms/L_single_stage.svg) |
| L | stack of two | written | 2592 | 0 | 0.812 | 5.304 | [L_stack_of_two.svg](histograms/L_stack_of_two.svg) |
| L | stack of three | written | 144 | 0 | 1.188 | 3.324 | [L_stack_of_three.svg](histograms/L_stack_of_three.svg) |
| SL | single stage | written | 432 | 0 | 0.900 | 6.193 | [SL_single_stage.svg](histograms/SL_single_stage.svg) |
| SL | stack of two | written | 2592 | 0 | 0.989 | 10.361 | [SL_stack_of_two.svg](histograms/SL_stack_of_two.svg) |
| SL | stack of three | written | 144 | 0 | 1.315 | 4.253 | [SL_stack_of_three.svg](histograms/SL_stack_of_three.svg) |
