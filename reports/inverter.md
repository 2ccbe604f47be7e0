# Inverter arc models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 4f6d311.

## Switching threshold

At a slow input the output switches while the input passes the switching threshold V_M of the stage it drives, so a delay table may add `(V_M/VDD - 1/2) · s / 0.8` for a rising input and `(1/2 - V_M/VDD) · s / 0.8` for a falling input, with no fitted coefficient. V_M comes from the fitted law's current balance or from a DC transfer sweep of the first stage in its side state. A flavour whose law is not published has only the sweep. The gain is the slope of the sweep at V_M, which the gain-limited transition form uses.

| cell | pin and side state | V_M, law (mV) | V_M, sweep (mV) | gain at V_M |
|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A  | 350.39 | 347.51 | 38.64 |
| INVx1_ASAP7_75t_L | A  | 343.78 | 337.37 | 27.05 |
| INVx1_ASAP7_75t_SL | A  | not published | 332.40 | 16.89 |
| INVx2_ASAP7_75t_R | A  | 350.39 | 347.51 | 38.62 |
| INVx3_ASAP7_75t_R | A  | 350.39 | 347.51 | 38.61 |
| INVx4_ASAP7_75t_R | A  | 350.39 | 347.51 | 38.59 |
| INVx6_ASAP7_75t_R | A  | 350.39 | 347.51 | 38.56 |
| INVx8_ASAP7_75t_R | A  | 350.39 | 347.51 | 38.52 |
| BUFx8_ASAP7_75t_R | A  | 350.39 | 347.51 | 38.61 |
| BUFx8_ASAP7_75t_L | A  | 343.78 | 337.37 | 27.02 |
| BUFx8_ASAP7_75t_SL | A  | not published | 332.40 | 16.86 |

## Forms

Each table is `R (C + Cp)` scaled by ln 2 (delay) or T (transition), plus a slope term with at most two coefficients, fitted on nine training points with R and T fixed by the device fit. Every delay form is tried without the switching-threshold term and with it from each V_M source. The form and the V_M source are chosen per flavour, table kind and input edge on the selection points pooled over the flavour's cells (see the pooled choice below), which are neither training nor unseen points. Every cell of the flavour takes the choice of its first stage's input edge, and no choice is made on the unseen points. A share is the worst error as a share of the bound (5 % or 2 ps), and above 1 misses. The table gives every candidate on INVx1.

| cell | pin | table | form | V_M | worst selection share | worst unseen share | |
|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.2529 | 1.3131 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.2595 | 1.3220 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.2048 | 1.2488 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.0581 | 1.0361 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.0634 | 1.0423 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.0200 | 0.9918 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.5252 | 0.5352 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.5201 | 0.5309 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.5592 | 0.5635 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.7152 | 0.7297 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.7245 | 0.7373 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.6490 | 0.6752 | written |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.1596 | 1.1925 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.1515 | 1.1845 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.2059 | 1.2463 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.8511 | 0.8406 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.8447 | 0.8332 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.8882 | 0.8840 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.4947 | 0.6325 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.5001 | 0.6379 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.4781 | 0.6006 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.6285 | 0.6402 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.6178 | 0.6312 | written |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6912 | 0.7076 |  |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 1.2449 | 1.2775 |  |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 0.6291 | 0.6387 |  |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 3.0655 | 3.0989 |  |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 1.0036 | 1.0287 |  |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-crossover | none | 0.6505 | 0.6143 | written |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.5227 | 1.4180 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 0.8132 | 0.8250 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 3.0795 | 3.0988 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 1.2252 | 1.1386 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-crossover | none | 0.5356 | 0.5604 | written |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | none | 1.3227 | 1.4673 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | law | 1.1956 | 1.2855 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | sweep | 1.0153 | 1.0634 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | none | 1.1440 | 1.1618 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | law | 1.0321 | 1.0231 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | sweep | 0.8851 | 0.8495 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | none | 0.2934 | 0.3234 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | law | 0.2845 | 0.3318 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | sweep | 0.5158 | 0.5220 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-logarithmic | none | 0.9268 | 0.9800 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-logarithmic | law | 0.7455 | 0.7699 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-logarithmic | sweep | 0.5262 | 0.5742 | written |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | none | 0.5081 | 0.6074 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | law | 0.7144 | 0.7715 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | sweep | 0.9441 | 1.0033 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | none | 1.1905 | 1.2154 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | law | 0.9140 | 0.9489 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | sweep | 0.7356 | 0.7479 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | none | 1.1538 | 1.1900 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | law | 0.9138 | 0.9257 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | sweep | 0.6409 | 0.6698 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-logarithmic | none | 0.4780 | 0.5012 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-logarithmic | law | 0.3279 | 0.3775 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-logarithmic | sweep | 0.4298 | 0.4859 | written |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-power-law | none | 1.5039 | 1.4440 |  |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-saturating | none | 0.9097 | 0.9234 | written |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-hypot | none | 2.8667 | 2.8836 |  |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-gain-limited | none | 1.0897 | 1.0153 |  |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-crossover | none | 0.5482 | 0.5511 |  |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-power-law | none | 1.5942 | 1.5958 |  |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-saturating | none | 0.8088 | 0.8210 | written |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-hypot | none | 2.6680 | 2.6894 |  |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-gain-limited | none | 1.2007 | 1.2124 |  |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-crossover | none | 0.4755 | 0.5293 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-saturating | none | 1.2667 | 1.4204 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-saturating | sweep | 0.7892 | 0.8471 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-power-law | none | 1.3652 | 1.3826 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-power-law | sweep | 0.8214 | 0.8672 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-root-saturating | none | 0.4517 | 0.5038 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-root-saturating | sweep | 0.5219 | 0.5285 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-logarithmic | none | 0.9341 | 0.9591 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-logarithmic | sweep | 0.4149 | 0.4885 | written |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-saturating | none | 0.6420 | 0.6559 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-saturating | sweep | 0.6297 | 0.6708 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-power-law | none | 1.1824 | 1.1817 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-power-law | sweep | 0.6280 | 0.7038 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-root-saturating | none | 1.2903 | 1.4117 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-root-saturating | sweep | 0.5596 | 0.6908 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-logarithmic | none | 0.7071 | 0.7064 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-logarithmic | sweep | 0.2672 | 0.3279 | written |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-power-law | none | 1.8261 | 1.7977 |  |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-saturating | none | 0.4949 | 0.5206 |  |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-hypot | none | 1.4890 | 1.5003 |  |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-gain-limited | none | 1.3892 | 1.3888 |  |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-crossover | none | 0.5949 | 0.5691 | written |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-power-law | none | 1.7513 | 1.7477 |  |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-saturating | none | 0.4791 | 0.5074 |  |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-hypot | none | 1.5880 | 1.6032 |  |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-gain-limited | none | 1.3364 | 1.2999 |  |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-crossover | none | 0.6075 | 0.5995 | written |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.2757 | 1.3238 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.2829 | 1.3335 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.2229 | 1.2533 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.0691 | 1.0412 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.0748 | 1.0478 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.0285 | 0.9940 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.5786 | 0.5878 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.5731 | 0.5831 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.6155 | 0.6188 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.7177 | 0.7487 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.7278 | 0.7571 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.6462 | 0.6890 | written |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.1701 | 1.1979 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.1612 | 1.1893 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.2207 | 1.2470 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.8685 | 0.8517 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.8618 | 0.8477 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.9079 | 0.8978 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.5460 | 0.6190 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.5518 | 0.6246 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.5095 | 0.5856 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.6211 | 0.6489 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.6096 | 0.6390 | written |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6886 | 0.7066 |  |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 1.2816 | 1.3183 |  |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 0.6793 | 0.7228 |  |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 3.2891 | 3.2820 |  |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 1.0242 | 1.0496 |  |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-crossover | none | 0.6416 | 0.6065 | written |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.5689 | 1.4717 |  |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 0.8927 | 0.9145 |  |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 3.2287 | 3.2523 |  |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 1.2558 | 1.1589 |  |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-crossover | none | 0.5237 | 0.5505 | written |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.3099 | 1.3400 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.3201 | 1.3484 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.2359 | 1.2788 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 0.9439 | 1.0997 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 0.9414 | 1.1067 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 0.9873 | 1.0490 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.6389 | 0.6609 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.6285 | 0.6512 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.7095 | 0.7273 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.6852 | 0.7743 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.6970 | 0.7846 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.6015 | 0.7010 | written |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.1612 | 1.2045 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.1489 | 1.1941 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.2318 | 1.2642 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.9151 | 0.9515 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.9220 | 0.9575 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.8732 | 0.9589 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.6219 | 0.6341 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.6325 | 0.6440 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.5566 | 0.5732 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.5671 | 0.6427 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.5577 | 0.6306 | written |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6377 | 0.7141 |  |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 1.0478 | 1.0696 |  |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 0.9137 | 0.9318 |  |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 3.7435 | 3.7636 |  |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 0.7220 | 0.7486 |  |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-crossover | none | 0.7165 | 0.7942 | written |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.1362 | 1.2667 |  |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 1.0744 | 1.0823 |  |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 3.5828 | 3.5986 |  |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 0.9028 | 0.9912 |  |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-crossover | none | 0.6738 | 0.7679 | written |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.2920 | 1.3339 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.2994 | 1.3438 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.2382 | 1.2623 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.1287 | 1.0934 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.1346 | 1.1003 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.0863 | 1.0500 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.6151 | 0.6250 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.6096 | 0.6204 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.6512 | 0.6552 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.7264 | 0.7696 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.7366 | 0.7781 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.6538 | 0.7091 | written |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.1790 | 1.1982 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.1700 | 1.1894 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.2303 | 1.2522 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.9073 | 0.8847 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.9003 | 0.8779 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.9479 | 0.9321 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.5790 | 0.5805 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.5847 | 0.5851 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.5431 | 0.5508 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.6244 | 0.6629 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.6128 | 0.6530 | written |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6924 | 0.7210 |  |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 1.2780 | 1.3253 |  |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 0.6684 | 0.7074 |  |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 3.2349 | 3.2277 |  |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 1.0263 | 1.0620 |  |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-crossover | none | 0.6308 | 0.5973 | written |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.5852 | 1.5049 |  |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 0.8708 | 0.8936 |  |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 3.1480 | 3.1722 |  |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 1.2826 | 1.1899 |  |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-crossover | none | 0.5095 | 0.5357 | written |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.2582 | 1.3186 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.2646 | 1.3265 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.2122 | 1.2614 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.1761 | 1.1775 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.1800 | 1.1821 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.1485 | 1.1449 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.5981 | 0.6208 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.5916 | 0.6150 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.6422 | 0.6604 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.7143 | 0.7410 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.7227 | 0.7478 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.6540 | 0.6922 | written |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.1337 | 1.2200 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.1270 | 1.2107 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.1786 | 1.2740 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.8833 | 0.8924 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.8787 | 0.8869 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.9101 | 0.9242 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.5780 | 0.5912 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.5852 | 0.5976 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.5335 | 0.5515 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.6396 | 0.6559 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.6299 | 0.6479 | written |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6967 | 0.7027 |  |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 0.7628 | 1.0627 |  |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 1.0409 | 1.0511 |  |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.6401 | 2.6395 |  |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 0.6097 | 0.8845 |  |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-crossover | none | 1.0550 | 1.0699 | written |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.1391 | 1.3564 |  |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 1.0671 | 1.0535 |  |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.5240 | 2.5226 |  |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 0.9685 | 1.1502 |  |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-crossover | none | 1.0892 | 1.0693 | written |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.3292 | 1.3542 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.3369 | 1.3645 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.2724 | 1.2920 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.2671 | 1.2927 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.2737 | 1.2955 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.2193 | 1.2722 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.7320 | 0.7445 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.7269 | 0.7403 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.7662 | 0.7725 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.7404 | 0.8256 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.7509 | 0.8344 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.6651 | 0.7630 | written |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.1998 | 1.2118 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.1905 | 1.2042 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.2535 | 1.2631 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 1.0067 | 0.9826 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.9990 | 0.9894 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 1.0515 | 1.0164 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.6981 | 0.7013 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.7035 | 0.7056 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.6644 | 0.6739 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.6262 | 0.7063 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.6143 | 0.6962 | written |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6961 | 0.7657 |  |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 1.2637 | 1.3385 |  |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 0.6380 | 0.6811 |  |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 3.1030 | 3.0969 |  |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 1.0259 | 1.0828 |  |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-crossover | none | 0.6040 | 0.5756 | written |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.6067 | 1.5661 |  |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 0.8197 | 0.8418 |  |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.9465 | 2.9719 |  |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 1.3307 | 1.2776 |  |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-crossover | none | 0.4764 | 0.5000 | written |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-saturating | none | 1.0893 | 1.1126 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-saturating | law | 1.0933 | 1.1168 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-saturating | sweep | 1.0616 | 1.0831 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-power-law | none | 0.3925 | 0.4088 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-power-law | law | 0.3941 | 0.4103 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-power-law | sweep | 0.3812 | 0.3975 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-root-saturating | none | 0.2161 | 0.2460 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-root-saturating | law | 0.2220 | 0.2510 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-root-saturating | sweep | 0.1748 | 0.2336 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-logarithmic | none | 0.6783 | 0.6740 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-logarithmic | law | 0.6826 | 0.6782 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-logarithmic | sweep | 0.6478 | 0.6450 | written |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-saturating | none | 1.0363 | 1.1333 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-saturating | law | 1.0317 | 1.1278 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-saturating | sweep | 1.0637 | 1.1660 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-power-law | none | 0.3365 | 0.3498 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-power-law | law | 0.3347 | 0.3480 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-power-law | sweep | 0.3473 | 0.3605 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-root-saturating | none | 0.1631 | 0.1840 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-root-saturating | law | 0.1564 | 0.1800 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-root-saturating | sweep | 0.2026 | 0.2078 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-logarithmic | none | 0.6220 | 0.6721 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-logarithmic | law | 0.6167 | 0.6662 | written |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-logarithmic | sweep | 0.6531 | 0.7074 |  |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-power-law | none | 4.5427 | 4.7263 |  |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-saturating | none | 4.5679 | 4.7263 |  |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-hypot | none | 4.5201 | 4.5537 |  |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-gain-limited | none | 4.5542 | 4.7263 |  |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-crossover | none | 4.5656 | 4.7226 | written |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-power-law | none | 1.8286 | 2.2084 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-saturating | none | 1.8176 | 1.9302 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-hypot | none | 1.8474 | 2.2347 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-gain-limited | none | 1.8097 | 2.0548 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-crossover | none | 1.8227 | 1.9302 | written |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-saturating | none | 0.5004 | 0.7151 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-saturating | law | 0.5013 | 0.7161 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-saturating | sweep | 0.4922 | 0.7061 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-power-law | none | 0.9715 | 1.1590 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-power-law | law | 0.9726 | 1.1610 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-power-law | sweep | 0.9617 | 1.1411 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-root-saturating | none | 0.6709 | 0.7091 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-root-saturating | law | 0.6686 | 0.7067 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-root-saturating | sweep | 0.6919 | 0.7303 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-logarithmic | none | 0.5477 | 0.5616 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-logarithmic | law | 0.5475 | 0.5630 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-logarithmic | sweep | 0.5497 | 0.5581 | written |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-saturating | none | 0.4727 | 0.7392 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-saturating | law | 0.4730 | 0.7368 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-saturating | sweep | 0.4701 | 0.7569 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-power-law | none | 0.8865 | 0.9129 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-power-law | law | 0.8837 | 0.9170 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-power-law | sweep | 0.9100 | 0.9101 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-root-saturating | none | 1.0978 | 1.1243 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-root-saturating | law | 1.1016 | 1.1282 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-root-saturating | sweep | 1.0674 | 1.0940 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-logarithmic | none | 0.7106 | 0.7376 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-logarithmic | law | 0.7148 | 0.7395 | written |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-logarithmic | sweep | 0.6780 | 0.7229 |  |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-power-law | none | 0.4086 | 0.4188 |  |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-saturating | none | 0.9844 | 1.0014 |  |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-hypot | none | 1.0626 | 1.1008 |  |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-gain-limited | none | 0.3778 | 0.3928 |  |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-crossover | none | 0.9912 | 1.0271 | written |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-power-law | none | 0.4756 | 0.5482 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-saturating | none | 1.0848 | 1.1248 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-hypot | none | 1.5463 | 1.5980 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-gain-limited | none | 0.6643 | 0.6886 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-crossover | none | 1.5329 | 1.5820 | written |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-saturating | none | 1.1243 | 1.2623 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-saturating | law | 1.0501 | 1.1704 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-saturating | sweep | 0.9640 | 1.0655 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-power-law | none | 0.6129 | 0.6596 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-power-law | law | 0.5252 | 0.5682 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-power-law | sweep | 0.4274 | 0.4668 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-root-saturating | none | 0.4375 | 0.5010 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-root-saturating | law | 0.3565 | 0.3886 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-root-saturating | sweep | 0.3718 | 0.3772 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-logarithmic | none | 0.7994 | 0.8948 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-logarithmic | law | 0.7151 | 0.7980 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-logarithmic | sweep | 0.6190 | 0.6891 | written |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-saturating | none | 0.5873 | 0.6018 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-saturating | law | 0.6909 | 0.7236 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-saturating | sweep | 0.7845 | 0.8355 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-power-law | none | 0.2452 | 0.2506 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-power-law | law | 0.2166 | 0.2211 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-power-law | sweep | 0.2235 | 0.2448 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-root-saturating | none | 0.4116 | 0.4869 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-root-saturating | law | 0.2859 | 0.3673 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-root-saturating | sweep | 0.2316 | 0.2301 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-logarithmic | none | 0.2267 | 0.2335 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-logarithmic | law | 0.3369 | 0.3470 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-logarithmic | sweep | 0.4392 | 0.4605 | written |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-power-law | none | 5.1801 | 5.2205 |  |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-saturating | none | 5.1860 | 5.5576 | written |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-hypot | none | 5.3632 | 6.8398 |  |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-gain-limited | none | 5.2006 | 5.3505 |  |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-crossover | none | 5.1886 | 5.5629 |  |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-power-law | none | 2.9712 | 3.1171 |  |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-saturating | none | 2.9965 | 3.1171 | written |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-hypot | none | 2.9773 | 3.1592 |  |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-gain-limited | none | 2.9926 | 3.1171 |  |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-crossover | none | 3.0200 | 3.1171 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-saturating | none | 0.5869 | 0.7124 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-saturating | law | 0.5761 | 0.6951 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-saturating | sweep | 0.5897 | 0.6804 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-power-law | none | 0.9247 | 1.1432 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-power-law | law | 0.8905 | 1.0943 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-power-law | sweep | 0.8522 | 1.0599 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-root-saturating | none | 0.6320 | 0.7119 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-root-saturating | law | 0.6455 | 0.7373 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-root-saturating | sweep | 0.6823 | 0.7541 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-logarithmic | none | 0.6446 | 0.6448 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-logarithmic | law | 0.6472 | 0.6464 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-logarithmic | sweep | 0.6466 | 0.6434 | written |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-saturating | none | 0.5168 | 0.5433 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-saturating | law | 0.5149 | 0.5192 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-saturating | sweep | 0.5108 | 0.5318 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-power-law | none | 0.7864 | 0.9844 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-power-law | law | 0.7446 | 0.9534 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-power-law | sweep | 0.7564 | 0.9213 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-root-saturating | none | 0.7009 | 0.9759 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-root-saturating | law | 0.6843 | 0.9404 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-root-saturating | sweep | 0.6689 | 0.9055 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-logarithmic | none | 0.5760 | 0.7470 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-logarithmic | law | 0.5374 | 0.7011 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-logarithmic | sweep | 0.5329 | 0.6625 | written |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-power-law | none | 0.3473 | 0.3616 |  |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-saturating | none | 0.8251 | 0.8283 | written |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-hypot | none | 1.0694 | 1.1128 |  |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-gain-limited | none | 0.4067 | 0.4239 |  |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-crossover | none | 1.0298 | 1.0720 |  |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-power-law | none | 0.8239 | 0.8423 |  |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-saturating | none | 0.7993 | 0.8869 | written |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-hypot | none | 1.0239 | 1.0333 |  |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-gain-limited | none | 0.8004 | 0.8007 |  |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-crossover | none | 0.9804 | 0.9874 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-saturating | none | 1.0581 | 1.2607 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-saturating | sweep | 0.8823 | 1.0366 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-power-law | none | 0.8304 | 0.9284 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-power-law | sweep | 0.7643 | 0.7959 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-root-saturating | none | 0.7455 | 0.7959 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-root-saturating | sweep | 0.7851 | 0.7959 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-logarithmic | none | 0.8513 | 1.0207 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-logarithmic | sweep | 0.7476 | 0.7959 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-saturating | none | 0.3959 | 0.4174 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-saturating | sweep | 0.6256 | 0.7346 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-power-law | none | 0.4848 | 0.5443 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-power-law | sweep | 0.3994 | 0.4174 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-root-saturating | none | 0.7591 | 0.7973 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-root-saturating | sweep | 0.4287 | 0.4265 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-logarithmic | none | 0.4424 | 0.4366 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-logarithmic | sweep | 0.3764 | 0.4578 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-power-law | none | 4.1501 | 5.0270 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-saturating | none | 4.1841 | 5.3474 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-hypot | none | 4.3611 | 6.0997 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-gain-limited | none | 4.1833 | 5.1454 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-crossover | none | 4.2562 | 5.3806 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-power-law | none | 3.3229 | 3.4271 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-saturating | none | 3.3931 | 3.4271 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-hypot | none | 3.4287 | 3.5760 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-gain-limited | none | 3.3512 | 3.4271 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-crossover | none | 3.4225 | 3.4271 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-saturating | none | 0.6528 | 0.8019 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-saturating | sweep | 0.5281 | 0.7434 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-power-law | none | 0.8005 | 1.1577 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-power-law | sweep | 0.6761 | 1.0418 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-root-saturating | none | 0.6108 | 0.6914 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-root-saturating | sweep | 0.6646 | 0.7737 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-logarithmic | none | 0.5728 | 0.7266 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-logarithmic | sweep | 0.5822 | 0.6451 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-saturating | none | 0.6132 | 0.7824 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-saturating | sweep | 0.4631 | 0.6310 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-power-law | none | 0.9197 | 1.0894 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-power-law | sweep | 0.8316 | 1.0212 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-root-saturating | none | 0.7188 | 1.0221 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-root-saturating | sweep | 0.7034 | 0.9227 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-logarithmic | none | 0.7148 | 0.8763 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-logarithmic | sweep | 0.6157 | 0.7791 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-power-law | none | 0.3800 | 0.3800 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-saturating | none | 1.0668 | 1.0713 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-hypot | none | 0.8548 | 0.8821 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-gain-limited | none | 0.2567 | 0.2649 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-crossover | none | 0.7927 | 0.8182 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-power-law | none | 1.8465 | 1.8865 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-saturating | none | 1.2999 | 1.3034 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-hypot | none | 0.7123 | 0.7625 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-gain-limited | none | 1.5958 | 1.6368 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-crossover | none | 0.6889 | 0.7484 | written |

## Written model

The worst judged point of each written table in each timing group, with the form and V_M source that its flavour chose. The set names the points and whether the model's formula or the written table gave the value.

| cell | pin | group | table | worst share | set | at s (ps) | at C (fF) | model or table (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_L | A | default | cell_fall | 1.0331 | unseen | 185.21 | 106.541 | 95.071 | 90.401 | left out |
| BUFx8_ASAP7_75t_L | A | default | cell_rise | 0.8283 | unseen | 205.50 | 67.512 | 75.881 | 72.863 | left out |
| BUFx8_ASAP7_75t_L | A | default | fall_transition | 1.7953 | unseen | 320.00 | 8.146 | 19.041 | 22.632 | left out |
| BUFx8_ASAP7_75t_L | A | default | rise_transition | 1.1342 | unseen | 320.00 | 8.146 | 20.017 | 22.285 | left out |
| BUFx8_ASAP7_75t_R | A | default | cell_fall | 0.9232 | unseen | 185.21 | 106.541 | 119.931 | 114.639 | left out |
| BUFx8_ASAP7_75t_R | A | default | cell_rise | 0.6834 | unseen | 205.50 | 67.512 | 100.643 | 97.318 | left out |
| BUFx8_ASAP7_75t_R | A | default | fall_transition | 2.0827 | unseen | 320.00 | 8.146 | 21.089 | 25.254 | left out |
| BUFx8_ASAP7_75t_R | A | default | rise_transition | 1.2736 | unseen | 320.00 | 8.146 | 22.515 | 25.062 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_fall | 1.0526 | unseen | 185.21 | 106.541 | 81.284 | 77.220 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_rise | 1.1112 | unseen | 320.00 | 8.146 | 36.944 | 39.167 | left out |
| BUFx8_ASAP7_75t_SL | A | default | fall_transition | 2.0207 | unseen | 320.00 | 8.146 | 20.201 | 24.242 | left out |
| BUFx8_ASAP7_75t_SL | A | default | rise_transition | 1.4755 | unseen | 320.00 | 8.146 | 20.239 | 23.190 | left out |
| INVx1_ASAP7_75t_L | A | default | cell_fall | 0.4859 | unseen | 76.95 | 0.791 | 12.595 | 11.623 | written |
| INVx1_ASAP7_75t_L | A | default | cell_rise | 0.5742 | unseen | 76.95 | 0.791 | 15.899 | 14.751 | written |
| INVx1_ASAP7_75t_L | A | default | fall_transition | 0.8210 | unseen | 320.00 | 2.036 | 55.703 | 53.506 | written |
| INVx1_ASAP7_75t_L | A | default | rise_transition | 0.9234 | unseen | 320.00 | 2.036 | 60.987 | 58.295 | written |
| INVx1_ASAP7_75t_R | A | default | cell_fall | 0.6312 | unseen | 76.95 | 0.791 | 18.919 | 17.657 | written |
| INVx1_ASAP7_75t_R | A | default | cell_rise | 0.6752 | unseen | 76.95 | 0.791 | 21.179 | 19.829 | written |
| INVx1_ASAP7_75t_R | A | default | fall_transition | 0.5604 | unseen | 56.94 | 26.352 | 193.737 | 188.456 | written |
| INVx1_ASAP7_75t_R | A | default | rise_transition | 0.6143 | unseen | 31.33 | 10.060 | 97.602 | 94.694 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_fall | 0.3279 | unseen | 167.49 | 6.541 | 38.828 | 38.172 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_rise | 0.4885 | unseen | 137.64 | 4.988 | 38.762 | 37.785 | written |
| INVx1_ASAP7_75t_SL | A | default | fall_transition | 0.5995 | unseen | 56.94 | 26.352 | 153.483 | 149.017 | written |
| INVx1_ASAP7_75t_SL | A | default | rise_transition | 0.5691 | unseen | 50.44 | 22.423 | 161.091 | 156.634 | written |
| INVx2_ASAP7_75t_R | A | default | cell_fall | 0.6390 | unseen | 76.95 | 1.583 | 18.091 | 16.813 | written |
| INVx2_ASAP7_75t_R | A | default | cell_rise | 0.6890 | unseen | 76.95 | 1.583 | 20.247 | 18.870 | written |
| INVx2_ASAP7_75t_R | A | default | fall_transition | 0.5505 | unseen | 56.94 | 52.705 | 194.795 | 189.577 | written |
| INVx2_ASAP7_75t_R | A | default | rise_transition | 0.6065 | unseen | 31.33 | 20.120 | 97.231 | 94.370 | written |
| INVx3_ASAP7_75t_R | A | default | cell_fall | 0.6306 | unseen | 76.95 | 1.583 | 15.886 | 14.625 | written |
| INVx3_ASAP7_75t_R | A | default | cell_rise | 0.7010 | unseen | 76.95 | 1.583 | 17.795 | 16.393 | written |
| INVx3_ASAP7_75t_R | A | default | fall_transition | 0.7679 | unseen | 54.12 | 89.713 | 223.728 | 215.456 | written |
| INVx3_ASAP7_75t_R | A | default | rise_transition | 0.7942 | unseen | 56.94 | 52.705 | 172.195 | 165.618 | written |
| INVx4_ASAP7_75t_R | A | default | cell_fall | 0.6530 | unseen | 76.95 | 3.166 | 18.212 | 16.906 | written |
| INVx4_ASAP7_75t_R | A | default | cell_rise | 0.7091 | unseen | 76.95 | 3.166 | 20.381 | 18.963 | written |
| INVx4_ASAP7_75t_R | A | default | fall_transition | 0.5357 | unseen | 56.94 | 105.410 | 198.940 | 193.750 | written |
| INVx4_ASAP7_75t_R | A | default | rise_transition | 0.5973 | unseen | 31.33 | 40.240 | 98.917 | 96.049 | written |
| INVx6_ASAP7_75t_R | A | default | cell_fall | 0.6479 | unseen | 76.95 | 6.332 | 20.567 | 19.272 | left out |
| INVx6_ASAP7_75t_R | A | default | cell_rise | 0.6922 | unseen | 76.95 | 6.332 | 23.005 | 21.621 | left out |
| INVx6_ASAP7_75t_R | A | default | fall_transition | 1.0693 | unseen | 56.94 | 210.820 | 275.379 | 261.403 | left out |
| INVx6_ASAP7_75t_R | A | default | rise_transition | 1.0699 | unseen | 123.35 | 227.772 | 385.916 | 366.319 | left out |
| INVx8_ASAP7_75t_R | A | default | cell_fall | 0.6962 | unseen | 76.95 | 6.332 | 18.612 | 17.219 | written |
| INVx8_ASAP7_75t_R | A | default | cell_rise | 0.7630 | unseen | 76.95 | 6.332 | 20.784 | 19.258 | written |
| INVx8_ASAP7_75t_R | A | default | fall_transition | 0.5000 | unseen | 56.94 | 210.820 | 209.644 | 204.530 | written |
| INVx8_ASAP7_75t_R | A | default | rise_transition | 0.5756 | unseen | 31.33 | 80.479 | 103.130 | 100.245 | written |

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
| BUFx8_ASAP7_75t_R | A | rise | 0.7741 | 0.6273 | 0.8398 | 0.922 |
| BUFx8_ASAP7_75t_R | A | fall | 0.7427 | 0.6298 | 0.8397 | 0.884 |
| BUFx8_ASAP7_75t_L | A | rise | 0.8572 | 0.6593 | 0.8704 | 0.985 |
| BUFx8_ASAP7_75t_L | A | fall | 0.8157 | 0.6633 | 0.8704 | 0.937 |
| BUFx8_ASAP7_75t_SL | A | rise | 0.9160 | 0.6998 | 0.9011 | 1.017 |
| BUFx8_ASAP7_75t_SL | A | fall | 0.8759 | 0.6997 | 0.9011 | 0.972 |

`reports/cells.md` gives the errors of every other cell and the histograms.
