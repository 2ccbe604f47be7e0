# Inverter arc models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 8956999.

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
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.3643 | 1.4397 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.3725 | 1.4479 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.3043 | 1.3801 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.0178 | 0.9942 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.0237 | 1.0009 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 0.9764 | 0.9462 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.6085 | 0.5445 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.5992 | 0.5339 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.6718 | 0.6177 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.6058 | 0.6858 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.6162 | 0.6925 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.5459 | 0.6379 | written |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.3164 | 1.3919 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.3058 | 1.3813 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.3774 | 1.4526 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.7843 | 0.7720 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.7767 | 0.7633 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.8284 | 0.8227 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.7061 | 0.7081 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.7168 | 0.7145 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.6408 | 0.6697 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.5560 | 0.6383 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.5438 | 0.6259 | written |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6288 | 0.7113 |  |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 1.3067 | 1.3538 |  |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 0.6376 | 0.6734 | written |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.9467 | 2.9849 |  |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 1.0648 | 1.1031 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.7340 | 1.6772 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 0.5457 | 0.7305 | written |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.8070 | 2.8557 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 1.4413 | 1.3739 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | none | 1.7899 | 1.8761 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | law | 1.5802 | 1.6694 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | sweep | 1.2776 | 1.4010 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | none | 1.2167 | 1.2243 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | law | 1.0693 | 1.0525 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | sweep | 0.8833 | 0.8505 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | none | 0.2818 | 0.2896 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | law | 0.4306 | 0.4018 | written |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | sweep | 0.7117 | 0.6970 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-logarithmic | none | 1.0042 | 1.1351 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-logarithmic | law | 0.7398 | 0.8492 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-logarithmic | sweep | 0.4705 | 0.5338 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | none | 0.6781 | 0.7183 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | law | 1.0606 | 1.1575 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | sweep | 1.4566 | 1.5176 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | none | 1.2895 | 1.2292 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | law | 0.9021 | 0.8292 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | sweep | 0.7002 | 0.7065 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | none | 2.1213 | 2.1993 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | law | 1.6731 | 1.7081 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | sweep | 1.2143 | 1.2151 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-logarithmic | none | 0.7012 | 0.6298 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-logarithmic | law | 0.3615 | 0.4001 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-logarithmic | sweep | 0.5188 | 0.5574 | written |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-power-law | none | 1.6100 | 1.5763 |  |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-saturating | none | 0.7066 | 0.8908 | written |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-hypot | none | 2.6341 | 2.6784 |  |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-gain-limited | none | 1.1982 | 1.1472 |  |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-power-law | none | 1.8468 | 1.7754 |  |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-saturating | none | 0.5852 | 0.7290 | written |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-hypot | none | 2.3784 | 2.4520 |  |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-gain-limited | none | 1.4380 | 1.4017 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-saturating | none | 1.8220 | 1.8853 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-saturating | sweep | 1.1209 | 1.2275 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-power-law | none | 1.5316 | 1.5409 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-power-law | sweep | 0.8423 | 0.8770 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-root-saturating | none | 0.4669 | 0.4714 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-root-saturating | sweep | 0.7246 | 0.6911 | written |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-logarithmic | none | 1.2885 | 1.3667 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-logarithmic | sweep | 0.4884 | 0.4932 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-saturating | none | 1.1440 | 1.0575 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-saturating | sweep | 1.2482 | 1.3382 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-power-law | none | 2.1977 | 2.2572 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-power-law | sweep | 0.5880 | 0.5984 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-root-saturating | none | 4.4373 | 4.9676 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-root-saturating | sweep | 1.5864 | 1.6555 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-logarithmic | none | 1.8188 | 1.8397 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-logarithmic | sweep | 0.2917 | 0.2949 | written |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-power-law | none | 1.9210 | 1.9210 |  |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-saturating | none | 0.4966 | 0.5378 |  |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-hypot | none | 1.3518 | 1.3912 | written |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-gain-limited | none | 1.4596 | 1.4847 |  |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-power-law | none | 1.9702 | 1.8923 |  |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-saturating | none | 0.4858 | 0.5178 |  |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-hypot | none | 1.4044 | 1.4423 | written |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-gain-limited | none | 1.5055 | 1.4647 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.4398 | 1.5139 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.4493 | 1.5232 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.3714 | 1.4463 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.0378 | 1.0069 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.0441 | 1.0142 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 0.9925 | 0.9549 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.6923 | 0.6235 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.6823 | 0.6120 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.7608 | 0.7025 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.6089 | 0.6865 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.6207 | 0.6981 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.5261 | 0.6318 | written |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.3948 | 1.4677 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.3827 | 1.4557 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.4643 | 1.5365 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.8074 | 0.7875 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.7992 | 0.7781 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.8556 | 0.8425 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.8060 | 0.7330 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.8176 | 0.7465 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.7351 | 0.6710 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.5591 | 0.6464 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.5452 | 0.6325 | written |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6418 | 0.7285 |  |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 1.3665 | 1.4239 |  |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 0.6249 | 0.7547 | written |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.7526 | 3.1774 |  |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 1.1063 | 1.1502 |  |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.8132 | 1.7742 |  |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 0.5682 | 0.7717 | written |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.4551 | 3.0274 |  |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 1.5032 | 1.4481 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.4926 | 1.6315 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.5030 | 1.6438 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.4160 | 1.5418 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 0.9311 | 1.1040 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 0.9427 | 1.1120 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 0.9052 | 1.0461 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.8359 | 0.8123 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.8270 | 0.7979 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.8948 | 0.9123 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.6772 | 0.7311 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.6904 | 0.7449 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.5849 | 0.6353 | written |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.4730 | 1.5604 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.4593 | 1.5443 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.5514 | 1.6521 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.8721 | 0.8255 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.8825 | 0.8148 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.8096 | 0.8875 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.8508 | 0.9602 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.8597 | 0.9774 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.7949 | 0.8566 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.6387 | 0.6504 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.6236 | 0.6339 | written |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.7277 | 0.7485 |  |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 1.2618 | 1.2536 |  |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 0.6902 | 0.7627 | written |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.7047 | 3.4701 |  |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 0.8845 | 0.8912 |  |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.5830 | 1.6492 |  |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 0.7659 | 0.7324 | written |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.2964 | 3.2255 |  |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 1.1199 | 1.2053 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.4399 | 1.5220 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.4496 | 1.5315 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.3699 | 1.4527 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.1025 | 1.0642 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.1090 | 1.0717 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.0558 | 1.0312 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.7127 | 0.6416 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.7028 | 0.6302 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.7806 | 0.7203 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.5925 | 0.6982 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.6045 | 0.7056 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.5086 | 0.6454 | written |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.3841 | 1.4626 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.3718 | 1.4508 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.4544 | 1.5323 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.8504 | 0.8245 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.8420 | 0.8149 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.8996 | 0.8806 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.8250 | 0.7506 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.8364 | 0.7640 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.7549 | 0.6693 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.5409 | 0.6421 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.5270 | 0.6281 | written |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6240 | 0.7249 |  |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 1.3544 | 1.4237 |  |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 0.6142 | 0.7407 | written |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.7179 | 3.1234 |  |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 1.1008 | 1.1536 |  |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.8056 | 1.7796 |  |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 0.5544 | 0.7588 | written |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.4189 | 2.9636 |  |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 1.5081 | 1.4668 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.4078 | 1.4127 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.4142 | 1.4190 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.3612 | 1.3673 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.1464 | 1.1435 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.1504 | 1.1483 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.1177 | 1.1096 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.6000 | 0.5288 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.5903 | 0.5182 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.6667 | 0.6026 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.7093 | 0.7185 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.7189 | 0.7283 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.6409 | 0.6598 | written |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.3339 | 1.3557 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.3257 | 1.3476 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.3812 | 1.4019 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.8346 | 0.8428 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.8294 | 0.8367 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.8651 | 0.8787 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.6692 | 0.5994 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.6805 | 0.6120 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.6005 | 0.5235 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.6284 | 0.6506 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.6171 | 0.6391 | written |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6955 | 0.7185 |  |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 0.7516 | 1.0736 |  |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 1.0477 | 1.0607 | written |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.3958 | 2.5149 |  |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 0.5964 | 0.8871 |  |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.1317 | 1.4037 |  |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 1.0799 | 1.0657 | written |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.2001 | 2.3739 |  |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 0.9531 | 1.1912 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 1.4222 | 1.5251 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 1.4324 | 1.5349 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 1.3476 | 1.4530 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.2454 | 1.2849 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.2526 | 1.2881 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.1940 | 1.2615 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.7995 | 0.7216 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.7898 | 0.7104 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.8652 | 0.7989 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.5707 | 0.7445 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.5802 | 0.7522 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.5023 | 0.6893 | written |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 1.3349 | 1.4432 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 1.3222 | 1.4319 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.4079 | 1.5083 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 0.9530 | 0.9100 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 0.9440 | 0.9047 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 1.0057 | 0.9669 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.9140 | 0.8336 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.9250 | 0.8466 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.8466 | 0.7544 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.4728 | 0.6449 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.4590 | 0.6364 | written |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.5563 | 0.6944 |  |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 1.3220 | 1.4229 |  |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 0.5876 | 0.7164 | written |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.6321 | 2.9921 |  |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 1.0834 | 1.1597 |  |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 1.7731 | 1.7771 |  |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 0.5285 | 0.7359 | written |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.3204 | 2.8016 |  |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 1.5028 | 1.4930 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-saturating | none | 1.0899 | 1.1132 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-saturating | law | 1.0939 | 1.1174 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-saturating | sweep | 1.0622 | 1.0837 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-power-law | none | 0.3929 | 0.4092 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-power-law | law | 0.3945 | 0.4108 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-power-law | sweep | 0.3816 | 0.3980 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-root-saturating | none | 0.2163 | 0.2461 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-root-saturating | law | 0.2222 | 0.2512 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-root-saturating | sweep | 0.1750 | 0.2327 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-logarithmic | none | 0.6787 | 0.6745 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-logarithmic | law | 0.6831 | 0.6786 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-logarithmic | sweep | 0.6483 | 0.6454 | written |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-saturating | none | 1.0367 | 1.1336 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-saturating | law | 1.0320 | 1.1281 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-saturating | sweep | 1.0641 | 1.1663 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-power-law | none | 0.3367 | 0.3500 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-power-law | law | 0.3349 | 0.3482 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-power-law | sweep | 0.3475 | 0.3607 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-root-saturating | none | 0.1632 | 0.1841 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-root-saturating | law | 0.1564 | 0.1800 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-root-saturating | sweep | 0.2027 | 0.2079 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-logarithmic | none | 0.6222 | 0.6724 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-logarithmic | law | 0.6169 | 0.6664 | written |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-logarithmic | sweep | 0.6533 | 0.7076 |  |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-power-law | none | 2.9119 | 3.2587 |  |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-saturating | none | 2.1372 | 3.4536 | written |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-hypot | none | 2.1977 | 4.4699 |  |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-gain-limited | none | 2.7533 | 3.3264 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-power-law | none | 1.8356 | 2.2135 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-saturating | none | 1.2707 | 1.8341 | written |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-hypot | none | 1.3331 | 2.2375 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-gain-limited | none | 1.6849 | 2.0595 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-saturating | none | 0.5806 | 0.8191 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-saturating | law | 0.5815 | 0.8202 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-saturating | sweep | 0.5716 | 0.8091 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-power-law | none | 0.9371 | 1.2482 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-power-law | law | 0.9399 | 1.2504 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-power-law | sweep | 0.9112 | 1.2280 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-root-saturating | none | 0.4462 | 0.5326 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-root-saturating | law | 0.4439 | 0.5323 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-root-saturating | sweep | 0.4666 | 0.5350 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-logarithmic | none | 0.4165 | 0.6401 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-logarithmic | law | 0.4179 | 0.6417 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-logarithmic | sweep | 0.4035 | 0.6259 | written |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-saturating | none | 0.4770 | 0.8425 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-saturating | law | 0.4756 | 0.8397 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-saturating | sweep | 0.4873 | 0.8634 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-power-law | none | 0.5938 | 0.9438 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-power-law | law | 0.5983 | 0.9421 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-power-law | sweep | 0.5587 | 0.9564 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-root-saturating | none | 0.9434 | 0.9350 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-root-saturating | law | 0.9477 | 0.9366 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-root-saturating | sweep | 0.9100 | 0.9224 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-logarithmic | none | 0.5396 | 0.7367 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-logarithmic | law | 0.5436 | 0.7387 | written |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-logarithmic | sweep | 0.5095 | 0.7213 |  |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-power-law | none | 0.3947 | 0.3541 |  |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-saturating | none | 0.5556 | 0.8683 | written |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-hypot | none | 0.7399 | 0.7655 |  |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-gain-limited | none | 0.2317 | 0.3317 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-power-law | none | 0.5162 | 0.5821 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-saturating | none | 0.8061 | 0.8707 | written |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-hypot | none | 1.1264 | 0.9736 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-gain-limited | none | 0.4778 | 0.4797 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-saturating | none | 1.1244 | 1.2624 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-saturating | law | 1.0502 | 1.1706 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-saturating | sweep | 0.9641 | 1.0656 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-power-law | none | 0.6129 | 0.6596 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-power-law | law | 0.5252 | 0.5682 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-power-law | sweep | 0.4274 | 0.4669 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-root-saturating | none | 0.4375 | 0.5010 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-root-saturating | law | 0.3251 | 0.3886 | written |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-root-saturating | sweep | 0.1940 | 0.3170 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-logarithmic | none | 0.7995 | 0.8949 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-logarithmic | law | 0.7152 | 0.7981 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-logarithmic | sweep | 0.6190 | 0.6892 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-saturating | none | 0.5871 | 0.6017 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-saturating | law | 0.6907 | 0.7234 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-saturating | sweep | 0.7843 | 0.8354 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-power-law | none | 0.1361 | 0.2507 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-power-law | law | 0.1833 | 0.2079 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-power-law | sweep | 0.2236 | 0.2450 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-root-saturating | none | 0.4065 | 0.4682 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-root-saturating | law | 0.2353 | 0.3674 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-root-saturating | sweep | 0.1065 | 0.2302 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-logarithmic | none | 0.2266 | 0.2334 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-logarithmic | law | 0.3368 | 0.3468 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-logarithmic | sweep | 0.4390 | 0.4604 | written |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-power-law | none | 2.8280 | 5.2049 |  |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-saturating | none | 2.4055 | 5.5288 | written |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-hypot | none | 3.9343 | 6.8704 |  |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-gain-limited | none | 2.5725 | 5.3405 |  |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-power-law | none | 2.0710 | 2.5428 |  |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-saturating | none | 1.5375 | 2.2571 | written |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-hypot | none | 1.7993 | 3.1626 |  |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-gain-limited | none | 1.8536 | 2.3314 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-saturating | none | 0.8156 | 0.9204 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-saturating | law | 0.7787 | 0.8819 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-saturating | sweep | 0.7384 | 0.8399 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-power-law | none | 0.9651 | 1.3626 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-power-law | law | 0.8783 | 1.2964 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-power-law | sweep | 0.7881 | 1.2272 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-root-saturating | none | 0.5182 | 0.7412 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-root-saturating | law | 0.5665 | 0.7537 | written |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-root-saturating | sweep | 0.6045 | 0.7751 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-logarithmic | none | 0.5623 | 0.6925 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-logarithmic | law | 0.5084 | 0.6693 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-logarithmic | sweep | 0.4516 | 0.6506 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-saturating | none | 0.5908 | 0.7976 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-saturating | law | 0.6782 | 0.8797 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-saturating | sweep | 0.7525 | 0.9499 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-power-law | none | 0.7344 | 0.9863 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-power-law | law | 0.6618 | 0.9379 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-power-law | sweep | 0.5874 | 0.9893 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-root-saturating | none | 0.7135 | 1.0098 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-root-saturating | law | 0.7007 | 0.9681 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-root-saturating | sweep | 0.6815 | 0.9231 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-logarithmic | none | 0.5166 | 0.7048 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-logarithmic | law | 0.4522 | 0.6500 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-logarithmic | sweep | 0.3913 | 0.6006 | written |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-power-law | none | 0.3775 | 0.3665 |  |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-saturating | none | 0.4764 | 0.7655 | written |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-hypot | none | 0.7096 | 0.6525 |  |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-gain-limited | none | 0.3398 | 0.3025 |  |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-power-law | none | 1.7608 | 1.7702 |  |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-saturating | none | 0.8213 | 0.9032 | written |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-hypot | none | 1.0061 | 0.9565 |  |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-gain-limited | none | 1.5236 | 1.4559 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-saturating | none | 1.0444 | 1.2507 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-saturating | sweep | 0.8702 | 1.0283 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-power-law | none | 0.8224 | 0.9231 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-power-law | sweep | 0.5774 | 0.6819 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-root-saturating | none | 0.6353 | 0.7844 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-root-saturating | sweep | 0.3705 | 0.6584 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-logarithmic | none | 0.8396 | 1.0125 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-logarithmic | sweep | 0.6376 | 0.7797 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-saturating | none | 0.2965 | 0.3658 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-saturating | sweep | 0.6237 | 0.7334 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-power-law | none | 0.3656 | 0.5450 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-power-law | sweep | 0.2249 | 0.3064 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-root-saturating | none | 0.7341 | 0.7626 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-root-saturating | sweep | 0.2555 | 0.4185 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-logarithmic | none | 0.2511 | 0.4356 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-logarithmic | sweep | 0.3510 | 0.4568 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-power-law | none | 3.0421 | 5.0000 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-saturating | none | 2.9106 | 5.3001 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-hypot | none | 4.2433 | 6.1832 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-gain-limited | none | 2.7030 | 5.1213 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-power-law | none | 2.2177 | 2.7646 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-saturating | none | 1.3309 | 2.9376 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-hypot | none | 1.8986 | 3.5754 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-gain-limited | none | 1.9105 | 2.7475 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-saturating | none | 1.0399 | 0.9995 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-saturating | sweep | 0.8971 | 0.9149 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-power-law | none | 1.1953 | 1.4864 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-power-law | sweep | 0.7946 | 1.2494 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-root-saturating | none | 0.4353 | 0.7237 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-root-saturating | sweep | 0.6639 | 0.8181 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-logarithmic | none | 0.8072 | 0.8656 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-logarithmic | sweep | 0.5851 | 0.7627 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-saturating | none | 0.4901 | 0.6979 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-saturating | sweep | 0.6023 | 0.6704 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-power-law | none | 0.9372 | 1.0973 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-power-law | sweep | 0.7367 | 1.0049 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-root-saturating | none | 0.7305 | 1.0379 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-root-saturating | sweep | 0.7086 | 0.9856 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-logarithmic | none | 0.7473 | 0.9023 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-logarithmic | sweep | 0.5111 | 0.7212 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-power-law | none | 0.3166 | 0.5350 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-saturating | none | 0.6163 | 1.0078 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-hypot | none | 0.6171 | 0.5170 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-gain-limited | none | 0.2760 | 0.2679 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-power-law | none | 1.5761 | 1.8813 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-saturating | none | 1.0732 | 1.2311 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-hypot | none | 0.7172 | 0.7620 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-gain-limited | none | 1.2317 | 1.4541 |  |

## Written model

The worst judged point of each written table in each timing group, with the form and V_M source that its flavour chose. The set names the points and whether the model's formula or the written table gave the value.

| cell | pin | group | table | worst share | set | at s (ps) | at C (fF) | model or table (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_L | A | default | cell_fall | 0.8928 | unseen | 185.21 | 106.541 | 94.437 | 90.401 | left out |
| BUFx8_ASAP7_75t_L | A | default | cell_rise | 0.9611 | unseen | 185.21 | 106.541 | 92.701 | 88.450 | left out |
| BUFx8_ASAP7_75t_L | A | default | fall_transition | 1.4271 | table | 243.70 | 8.424 | 18.154 | 21.009 | left out |
| BUFx8_ASAP7_75t_L | A | default | rise_transition | 0.9131 | unseen | 205.50 | 67.512 | 79.189 | 75.731 | left out |
| BUFx8_ASAP7_75t_R | A | default | cell_fall | 0.9311 | unseen | 185.21 | 106.541 | 119.976 | 114.639 | left out |
| BUFx8_ASAP7_75t_R | A | default | cell_rise | 0.6996 | unseen | 205.50 | 67.512 | 100.722 | 97.318 | left out |
| BUFx8_ASAP7_75t_R | A | default | fall_transition | 1.4830 | review_table | 252.36 | 8.512 | 20.819 | 23.785 | left out |
| BUFx8_ASAP7_75t_R | A | default | rise_transition | 1.0504 | unseen | 226.27 | 32.583 | 50.802 | 48.267 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_fall | 0.7998 | unseen | 226.27 | 260.668 | 136.439 | 131.193 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_rise | 0.8838 | unseen | 185.21 | 106.541 | 76.310 | 73.081 | left out |
| BUFx8_ASAP7_75t_SL | A | default | fall_transition | 1.9007 | unseen | 243.70 | 8.424 | 18.091 | 21.893 | left out |
| BUFx8_ASAP7_75t_SL | A | default | rise_transition | 1.2938 | unseen | 243.70 | 8.424 | 18.568 | 21.156 | left out |
| INVx1_ASAP7_75t_L | A | default | cell_fall | 0.5784 | table | 123.35 | 28.472 | 116.521 | 119.991 | written |
| INVx1_ASAP7_75t_L | A | default | cell_rise | 0.4018 | unseen | 54.12 | 44.857 | 174.504 | 171.067 | written |
| INVx1_ASAP7_75t_L | A | default | fall_transition | 0.7290 | unseen | 243.70 | 1.053 | 37.781 | 36.323 | written |
| INVx1_ASAP7_75t_L | A | default | rise_transition | 0.8908 | unseen | 243.70 | 1.053 | 40.882 | 39.101 | written |
| INVx1_ASAP7_75t_R | A | default | cell_fall | 0.6572 | table | 93.54 | 14.790 | 84.689 | 87.567 | written |
| INVx1_ASAP7_75t_R | A | default | cell_rise | 0.6430 | table | 93.54 | 14.790 | 96.713 | 99.925 | written |
| INVx1_ASAP7_75t_R | A | default | fall_transition | 0.7305 | unseen | 243.70 | 1.053 | 39.358 | 37.897 | written |
| INVx1_ASAP7_75t_R | A | default | rise_transition | 0.6734 | unseen | 243.70 | 1.053 | 45.639 | 44.152 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_fall | 0.3123 | table | 31.33 | 10.060 | 34.100 | 34.725 | left out |
| INVx1_ASAP7_75t_SL | A | default | cell_rise | 0.6911 | unseen | 226.27 | 4.073 | 40.270 | 41.711 | left out |
| INVx1_ASAP7_75t_SL | A | default | fall_transition | 1.4423 | unseen | 226.27 | 4.073 | 55.940 | 60.287 | left out |
| INVx1_ASAP7_75t_SL | A | default | rise_transition | 1.3912 | unseen | 226.27 | 4.073 | 61.735 | 66.350 | left out |
| INVx2_ASAP7_75t_R | A | default | cell_fall | 0.6633 | table | 93.54 | 29.579 | 84.356 | 87.250 | written |
| INVx2_ASAP7_75t_R | A | default | cell_rise | 0.6425 | table | 93.54 | 29.579 | 96.365 | 99.563 | written |
| INVx2_ASAP7_75t_R | A | default | fall_transition | 0.7717 | unseen | 243.70 | 2.106 | 38.290 | 36.747 | written |
| INVx2_ASAP7_75t_R | A | default | rise_transition | 0.7547 | unseen | 243.70 | 2.106 | 44.274 | 42.664 | written |
| INVx3_ASAP7_75t_R | A | default | cell_fall | 0.6590 | table | 70.17 | 33.564 | 64.286 | 66.477 | written |
| INVx3_ASAP7_75t_R | A | default | cell_rise | 0.6593 | table | 70.17 | 33.564 | 73.377 | 75.878 | written |
| INVx3_ASAP7_75t_R | A | default | fall_transition | 0.7324 | unseen | 54.12 | 89.713 | 223.346 | 215.456 | written |
| INVx3_ASAP7_75t_R | A | default | rise_transition | 0.7627 | unseen | 56.94 | 52.705 | 171.934 | 165.618 | written |
| INVx4_ASAP7_75t_R | A | default | cell_fall | 0.6527 | table | 93.54 | 59.159 | 84.638 | 87.493 | written |
| INVx4_ASAP7_75t_R | A | default | cell_rise | 0.6454 | unseen | 76.95 | 3.166 | 20.253 | 18.963 | written |
| INVx4_ASAP7_75t_R | A | default | fall_transition | 0.7588 | unseen | 243.70 | 4.212 | 38.444 | 36.926 | written |
| INVx4_ASAP7_75t_R | A | default | rise_transition | 0.7407 | unseen | 243.70 | 4.212 | 44.454 | 42.866 | written |
| INVx6_ASAP7_75t_R | A | default | cell_fall | 0.6543 | table | 93.54 | 118.317 | 103.261 | 106.754 | left out |
| INVx6_ASAP7_75t_R | A | default | cell_rise | 0.6598 | unseen | 76.95 | 6.332 | 22.940 | 21.621 | left out |
| INVx6_ASAP7_75t_R | A | default | fall_transition | 1.0657 | unseen | 56.94 | 210.820 | 275.332 | 261.403 | left out |
| INVx6_ASAP7_75t_R | A | default | rise_transition | 1.0607 | unseen | 123.35 | 227.772 | 385.746 | 366.319 | left out |
| INVx8_ASAP7_75t_R | A | default | cell_fall | 0.6364 | unseen | 76.95 | 6.332 | 18.492 | 17.219 | written |
| INVx8_ASAP7_75t_R | A | default | cell_rise | 0.6893 | unseen | 76.95 | 6.332 | 20.636 | 19.258 | written |
| INVx8_ASAP7_75t_R | A | default | fall_transition | 0.7359 | unseen | 243.70 | 8.424 | 38.821 | 37.349 | written |
| INVx8_ASAP7_75t_R | A | default | rise_transition | 0.7164 | unseen | 243.70 | 8.424 | 44.880 | 43.327 | written |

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
| BUFx8_ASAP7_75t_R | A | rise | 0.7741 | 0.6273 | 0.8398 | 0.922 |
| BUFx8_ASAP7_75t_R | A | fall | 0.7427 | 0.6298 | 0.8397 | 0.884 |
| BUFx8_ASAP7_75t_L | A | rise | 0.8572 | 0.6593 | 0.8704 | 0.985 |
| BUFx8_ASAP7_75t_L | A | fall | 0.8157 | 0.6633 | 0.8704 | 0.937 |
| BUFx8_ASAP7_75t_SL | A | rise | 0.9160 | 0.6998 | 0.9011 | 1.017 |
| BUFx8_ASAP7_75t_SL | A | fall | 0.8759 | 0.6997 | 0.9011 | 0.972 |

`reports/cells.md` gives the errors of every other cell and the histograms.
