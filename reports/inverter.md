# Inverter arc models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit ddf4094 with uncommitted changes.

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
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 0.6699 | 0.5443 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 0.6745 | 0.5474 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 0.6395 | 0.5236 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.0457 | 1.0052 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.0361 | 0.9956 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.1085 | 1.0679 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 1.0198 | 1.0376 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 1.0079 | 1.0262 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 1.0983 | 1.1135 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.4250 | 0.4829 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.4170 | 0.4761 |  |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.4784 | 0.5291 | written |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 0.9056 | 0.6560 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 0.8999 | 0.6525 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 0.9414 | 0.6779 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 1.1544 | 1.1248 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 1.1656 | 1.1360 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 1.0834 | 1.0537 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 1.1197 | 1.1451 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 1.1341 | 1.1592 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 1.0287 | 1.0566 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.6367 | 0.6039 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.6326 | 0.6060 |  |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.6641 | 0.5932 | written |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 0.5127 | 0.5394 | written |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 2.2243 | 2.1237 |  |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.6916 | 2.5433 |  |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 0.7328 | 0.7136 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 0.2223 | 0.2285 | written |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 2.1293 | 2.1436 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.6685 | 2.6099 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 0.4642 | 0.4856 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | none | 1.3651 | 0.7866 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | law | 1.2317 | 0.7093 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | sweep | 1.0600 | 0.6119 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | none | 1.0621 | 1.0369 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | law | 0.9680 | 0.9262 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | sweep | 0.8572 | 0.7976 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | none | 0.7046 | 0.4528 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | law | 0.7036 | 0.6720 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | sweep | 0.9243 | 0.9733 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-logarithmic | none | 0.9834 | 0.5746 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-logarithmic | law | 0.8488 | 0.5053 |  |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-logarithmic | sweep | 0.7205 | 0.4465 | written |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | none | 0.6005 | 0.5504 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | law | 0.9055 | 0.4455 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | sweep | 1.2305 | 0.7377 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | none | 2.1651 | 2.1227 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | law | 1.6469 | 1.6046 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | sweep | 1.1787 | 1.1429 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | none | 2.9473 | 2.9922 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | law | 2.2818 | 2.3007 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | sweep | 1.6314 | 1.6400 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-logarithmic | none | 1.3147 | 1.2814 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-logarithmic | law | 0.9159 | 0.7538 |  |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-logarithmic | sweep | 0.7121 | 0.5657 | written |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-power-law | none | 0.6228 | 0.1900 |  |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-saturating | none | 1.7805 | 1.8363 |  |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-hypot | none | 2.5490 | 2.5636 |  |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-gain-limited | none | 0.3866 | 0.3778 | written |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-power-law | none | 0.6890 | 0.5490 |  |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-saturating | none | 1.6323 | 1.7728 |  |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-hypot | none | 2.3964 | 2.4455 |  |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-gain-limited | none | 0.4035 | 0.3902 | written |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-saturating | none | 1.3926 | 1.0647 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-saturating | sweep | 0.8776 | 0.5487 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-power-law | none | 0.9548 | 0.9878 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-power-law | sweep | 0.6229 | 0.6002 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-root-saturating | none | 0.6484 | 0.2813 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-root-saturating | sweep | 0.8482 | 0.8715 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-logarithmic | none | 1.0408 | 0.7050 |  |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-logarithmic | sweep | 0.5389 | 0.3067 | written |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-saturating | none | 2.3095 | 2.2922 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-saturating | sweep | 1.1190 | 0.9047 | written |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-power-law | none | 3.7978 | 3.9776 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-power-law | sweep | 1.0783 | 1.0810 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-root-saturating | none | 6.8984 | 6.4554 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-root-saturating | sweep | 2.1871 | 2.2979 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-logarithmic | none | 3.2805 | 3.4059 |  |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-logarithmic | sweep | 0.8611 | 0.7278 |  |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-power-law | none | 0.9643 | 0.8533 |  |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-saturating | none | 1.6267 | 1.7297 |  |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-hypot | none | 1.2770 | 1.3788 |  |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-gain-limited | none | 0.6730 | 0.6023 | written |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-power-law | none | 1.1154 | 0.8021 |  |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-saturating | none | 1.6697 | 1.7015 |  |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-hypot | none | 1.4662 | 1.5035 |  |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-gain-limited | none | 0.8328 | 0.6737 | written |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 0.4758 | 0.5995 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 0.4830 | 0.6033 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 0.4275 | 0.5748 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.0207 | 1.0425 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.0235 | 1.0321 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.0824 | 1.1114 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.8533 | 1.0888 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.8405 | 1.0761 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.9362 | 1.1728 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.3864 | 0.4932 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.3812 | 0.4860 |  |
| INVx2_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.4211 | 0.5420 | written |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 0.4796 | 0.6938 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 0.4718 | 0.6897 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 0.5277 | 0.7201 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 1.1245 | 1.1827 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 1.1354 | 1.1951 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 1.0547 | 1.1045 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.9630 | 1.2231 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.9776 | 1.2387 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.8842 | 1.1249 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.6015 | 0.5698 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.6083 | 0.5722 |  |
| INVx2_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.5590 | 0.5549 | written |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 0.4274 | 0.5394 | written |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 2.2609 | 2.1508 |  |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.8807 | 2.7418 |  |
| INVx2_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 0.6724 | 0.7265 |  |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 0.2132 | 0.2073 | written |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 2.1337 | 2.1467 |  |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.5696 | 2.7725 |  |
| INVx2_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 0.4487 | 0.4723 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 0.7664 | 0.5528 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 0.7760 | 0.5572 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 0.7022 | 0.5245 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.0803 | 1.2906 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.0703 | 1.2788 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.1453 | 1.3682 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.8627 | 1.1637 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.8548 | 1.1472 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.9198 | 1.2724 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.3929 | 0.4086 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.3838 | 0.4103 |  |
| INVx3_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.4529 | 0.4600 | written |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 0.9305 | 0.6042 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 0.9177 | 0.5906 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 1.0099 | 0.6885 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 1.1941 | 1.3659 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 1.2057 | 1.3800 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 1.1193 | 1.2764 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 1.1563 | 1.2901 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 1.1654 | 1.3099 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 1.0960 | 1.1642 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.6177 | 0.5894 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.6298 | 0.5966 |  |
| INVx3_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.5418 | 0.5463 | written |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 0.4894 | 0.4978 | written |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 2.3301 | 2.4203 |  |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.9172 | 3.4392 |  |
| INVx3_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 0.7584 | 0.7617 |  |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 0.4241 | 0.3220 | written |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 2.0329 | 2.1841 |  |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.4871 | 3.2087 |  |
| INVx3_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 0.6593 | 0.4856 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 0.4930 | 0.5776 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 0.5002 | 0.5815 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 0.4441 | 0.5523 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.1033 | 1.0702 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.1075 | 1.0750 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.0975 | 1.1214 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.8716 | 1.0924 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.8588 | 1.0797 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.9542 | 1.1772 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.3208 | 0.4890 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.3154 | 0.4817 |  |
| INVx4_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.3564 | 0.5384 | written |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 0.4746 | 0.6759 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 0.4667 | 0.6717 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 0.5233 | 0.7024 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 1.1418 | 1.1973 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 1.1527 | 1.2097 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 1.0724 | 1.1194 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.9832 | 1.2347 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.9976 | 1.2503 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.8897 | 1.1362 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.5619 | 0.5377 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.5687 | 0.5472 |  |
| INVx4_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.5187 | 0.5197 | written |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 0.4125 | 0.5189 | written |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 2.2238 | 2.1113 |  |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.8437 | 2.6855 |  |
| INVx4_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 0.6470 | 0.7100 |  |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 0.2045 | 0.1971 | written |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 2.0872 | 2.0972 |  |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.5256 | 2.7065 |  |
| INVx4_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 0.4199 | 0.4490 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 0.3769 | 0.2851 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 0.3828 | 0.2884 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 0.3371 | 0.2627 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.0759 | 1.0723 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.0788 | 1.0757 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.0569 | 1.0502 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.8482 | 0.9429 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.8370 | 0.9332 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 0.9212 | 1.0077 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.3833 | 0.4787 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.3779 | 0.4737 |  |
| INVx6_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.4185 | 0.5126 | written |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 0.3494 | 0.5600 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 0.3427 | 0.5565 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 0.3912 | 0.5820 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 1.0089 | 0.9205 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 1.0187 | 0.9310 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 0.9460 | 0.8538 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 0.9321 | 1.1089 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 0.9450 | 1.1209 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.8498 | 1.0338 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.5249 | 0.5646 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.5293 | 0.5712 |  |
| INVx6_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.4972 | 0.5241 | written |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 0.7154 | 0.7348 | written |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 2.3156 | 2.1558 |  |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.4755 | 1.8108 |  |
| INVx6_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 0.9249 | 0.9320 |  |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 0.7451 | 0.7571 | written |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 2.4222 | 2.3691 |  |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.2745 | 1.9566 |  |
| INVx6_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 0.9442 | 0.9945 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-saturating | none | 0.5309 | 0.5159 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-saturating | law | 0.5384 | 0.5199 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-saturating | sweep | 0.4801 | 0.4889 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-power-law | none | 1.3028 | 1.2762 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-power-law | law | 1.3072 | 1.2812 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-power-law | sweep | 1.2738 | 1.2428 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-root-saturating | none | 0.9538 | 1.1411 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-root-saturating | law | 0.9412 | 1.1280 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-root-saturating | sweep | 1.0352 | 1.2278 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-logarithmic | none | 0.2543 | 0.5119 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.2421 | 0.5043 |  |
| INVx8_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.3350 | 0.5634 | written |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-saturating | none | 0.4843 | 0.6197 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-saturating | law | 0.4757 | 0.6154 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-saturating | sweep | 0.5374 | 0.6467 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-power-law | none | 1.2238 | 1.2744 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-power-law | law | 1.2344 | 1.2866 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-power-law | sweep | 1.1555 | 1.1973 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-root-saturating | none | 1.0787 | 1.3088 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-root-saturating | law | 1.0928 | 1.3246 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-root-saturating | sweep | 0.9875 | 1.2092 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-logarithmic | none | 0.4655 | 0.5891 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-logarithmic | law | 0.4726 | 0.5989 |  |
| INVx8_ASAP7_75t_R | A | cell_fall | delay-logarithmic | sweep | 0.4203 | 0.5288 | written |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-power-law | none | 0.3851 | 0.4756 | written |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-saturating | none | 2.1341 | 2.0160 |  |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-hypot | none | 2.7572 | 2.5551 |  |
| INVx8_ASAP7_75t_R | A | rise_transition | transition-gain-limited | none | 0.5971 | 0.6758 |  |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 0.2233 | 0.1799 | written |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 1.9730 | 1.9759 |  |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.4223 | 2.5432 |  |
| INVx8_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 0.3517 | 0.3951 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-saturating | none | 0.2929 | 0.3243 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-saturating | law | 0.2960 | 0.3275 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-saturating | sweep | 0.2727 | 0.3031 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-power-law | none | 0.3441 | 0.3446 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-power-law | law | 0.3401 | 0.3402 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-power-law | sweep | 0.3705 | 0.3732 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-root-saturating | none | 0.4435 | 0.4273 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-root-saturating | law | 0.4392 | 0.4232 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-root-saturating | sweep | 0.4726 | 0.4596 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-logarithmic | none | 0.1971 | 0.2761 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-logarithmic | law | 0.1939 | 0.2756 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_rise | delay-logarithmic | sweep | 0.2184 | 0.2792 | written |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-saturating | none | 0.5335 | 0.4767 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-saturating | law | 0.5286 | 0.4723 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-saturating | sweep | 0.5643 | 0.5046 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-power-law | none | 0.2649 | 0.2592 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-power-law | law | 0.2703 | 0.2642 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-power-law | sweep | 0.2308 | 0.2275 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-root-saturating | none | 0.2703 | 0.2722 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-root-saturating | law | 0.2773 | 0.2789 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-root-saturating | sweep | 0.2285 | 0.2547 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-logarithmic | none | 0.1538 | 0.1996 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-logarithmic | law | 0.1495 | 0.2002 |  |
| BUFx8_ASAP7_75t_R | A | stage1:cell_fall | delay-logarithmic | sweep | 0.1809 | 0.2111 | written |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-power-law | none | 4.2170 | 3.5284 | written |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-saturating | none | 1.7736 | 1.7315 |  |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-hypot | none | 3.9664 | 3.2702 |  |
| BUFx8_ASAP7_75t_R | A | stage1:rise_transition | transition-gain-limited | none | 3.3410 | 2.6127 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-power-law | none | 2.0264 | 1.6270 | written |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-saturating | none | 1.3597 | 1.1904 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-hypot | none | 3.0491 | 2.6048 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-gain-limited | none | 2.5037 | 2.0869 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-saturating | none | 0.8618 | 0.9552 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-saturating | law | 0.8630 | 0.9566 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-saturating | sweep | 0.8511 | 0.9427 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-power-law | none | 1.3160 | 1.3917 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-power-law | law | 1.3217 | 1.3962 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-power-law | sweep | 1.2678 | 1.3535 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-root-saturating | none | 0.4950 | 0.5430 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-root-saturating | law | 0.4983 | 0.5466 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-root-saturating | sweep | 0.5159 | 0.5125 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-logarithmic | none | 0.7097 | 0.7813 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-logarithmic | law | 0.7117 | 0.7836 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_rise | delay-logarithmic | sweep | 0.6921 | 0.7613 | written |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-saturating | none | 0.7829 | 0.9947 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-saturating | law | 0.7799 | 0.9913 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-saturating | sweep | 0.8064 | 1.0214 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-power-law | none | 0.9093 | 1.0140 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-power-law | law | 0.9023 | 1.0075 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-power-law | sweep | 0.9671 | 1.0677 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-root-saturating | none | 0.8990 | 1.0630 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-root-saturating | law | 0.9005 | 1.0655 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-root-saturating | sweep | 0.8846 | 1.0416 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-logarithmic | none | 0.6767 | 0.8285 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-logarithmic | law | 0.6802 | 0.8317 |  |
| BUFx8_ASAP7_75t_R | A | stage2:cell_fall | delay-logarithmic | sweep | 0.6474 | 0.8031 | written |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-power-law | none | 0.2667 | 0.2296 | written |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-saturating | none | 0.5501 | 0.9857 |  |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-hypot | none | 0.8184 | 0.3612 |  |
| BUFx8_ASAP7_75t_R | A | stage2:rise_transition | transition-gain-limited | none | 0.3803 | 0.5042 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-power-law | none | 0.5406 | 0.6028 | written |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-saturating | none | 0.9673 | 0.8738 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-hypot | none | 1.0972 | 0.7660 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-gain-limited | none | 0.7616 | 0.7024 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-saturating | none | 0.9553 | 1.0035 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-saturating | law | 0.8707 | 0.9163 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-saturating | sweep | 0.7709 | 0.8164 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-power-law | none | 0.3605 | 0.4578 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-power-law | law | 0.2615 | 0.3836 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-power-law | sweep | 0.1493 | 0.3005 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-root-saturating | none | 0.2699 | 0.4215 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-root-saturating | law | 0.2244 | 0.3198 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-root-saturating | sweep | 0.2938 | 0.2754 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-logarithmic | none | 0.6213 | 0.7122 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-logarithmic | law | 0.5235 | 0.6238 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_rise | delay-logarithmic | sweep | 0.4098 | 0.5243 | written |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-saturating | none | 0.5041 | 0.4942 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-saturating | law | 0.6621 | 0.6525 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-saturating | sweep | 0.8009 | 0.7975 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-power-law | none | 0.3950 | 0.3454 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-power-law | law | 0.2596 | 0.2137 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-power-law | sweep | 0.1357 | 0.1375 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-root-saturating | none | 0.7355 | 0.6909 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-root-saturating | law | 0.5244 | 0.4750 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-root-saturating | sweep | 0.2847 | 0.2696 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-logarithmic | none | 0.1758 | 0.1880 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-logarithmic | law | 0.2312 | 0.2961 |  |
| BUFx8_ASAP7_75t_L | A | stage1:cell_fall | delay-logarithmic | sweep | 0.3820 | 0.4344 | written |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-power-law | none | 3.5271 | 3.0420 |  |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-saturating | none | 4.0056 | 2.7360 |  |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-hypot | none | 5.0724 | 3.7376 |  |
| BUFx8_ASAP7_75t_L | A | stage1:rise_transition | transition-gain-limited | none | 3.8264 | 3.1533 | written |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-power-law | none | 1.1268 | 1.8819 |  |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-saturating | none | 2.1555 | 1.4091 |  |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-hypot | none | 2.6873 | 1.9308 |  |
| BUFx8_ASAP7_75t_L | A | stage1:fall_transition | transition-gain-limited | none | 1.3482 | 1.7193 | written |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-saturating | none | 1.1452 | 1.1465 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-saturating | law | 1.1005 | 1.0979 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-saturating | sweep | 1.0477 | 1.0408 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-power-law | none | 1.4248 | 1.5349 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-power-law | law | 1.2730 | 1.4160 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-power-law | sweep | 1.1183 | 1.3296 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-root-saturating | none | 0.5679 | 0.5806 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-root-saturating | law | 0.6433 | 0.5195 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-root-saturating | sweep | 0.6957 | 0.5774 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-logarithmic | none | 0.9176 | 0.9043 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-logarithmic | law | 0.8449 | 0.8282 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_rise | delay-logarithmic | sweep | 0.7633 | 0.7438 | written |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-saturating | none | 1.0064 | 1.0111 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-saturating | law | 1.1296 | 1.1295 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-saturating | sweep | 1.2251 | 1.2221 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-power-law | none | 0.8554 | 0.9618 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-power-law | law | 0.9282 | 1.0980 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-power-law | sweep | 1.0979 | 1.2290 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-root-saturating | none | 0.8432 | 1.0793 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-root-saturating | law | 0.8189 | 1.0148 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-root-saturating | sweep | 0.7804 | 0.9405 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-logarithmic | none | 0.6100 | 0.7377 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-logarithmic | law | 0.7153 | 0.7457 |  |
| BUFx8_ASAP7_75t_L | A | stage2:cell_fall | delay-logarithmic | sweep | 0.8287 | 0.8492 | written |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-power-law | none | 0.4089 | 0.4252 |  |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-saturating | none | 0.5492 | 0.5858 |  |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-hypot | none | 0.9124 | 0.3996 |  |
| BUFx8_ASAP7_75t_L | A | stage2:rise_transition | transition-gain-limited | none | 0.5193 | 0.2178 | written |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-power-law | none | 0.9220 | 1.1497 |  |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-saturating | none | 0.9710 | 0.9090 |  |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-hypot | none | 0.9116 | 0.7893 |  |
| BUFx8_ASAP7_75t_L | A | stage2:fall_transition | transition-gain-limited | none | 0.6773 | 0.8888 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-saturating | none | 1.0949 | 1.3724 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-saturating | sweep | 0.8714 | 1.1091 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-power-law | none | 0.7470 | 0.9452 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-power-law | sweep | 0.4579 | 0.7005 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-root-saturating | none | 0.6282 | 0.8955 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-root-saturating | sweep | 0.3236 | 0.5859 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-logarithmic | none | 0.8591 | 1.1258 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_rise | delay-logarithmic | sweep | 0.5989 | 0.8571 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-saturating | none | 0.2515 | 0.2675 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-saturating | sweep | 0.7269 | 0.7898 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-power-law | none | 0.6823 | 0.5934 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-power-law | sweep | 0.2409 | 0.2752 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-root-saturating | none | 1.1631 | 1.0922 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-root-saturating | sweep | 0.4703 | 0.3890 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-logarithmic | none | 0.5029 | 0.4164 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:cell_fall | delay-logarithmic | sweep | 0.3678 | 0.4924 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-power-law | none | 3.0557 | 3.6560 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-saturating | none | 4.1074 | 3.8669 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-hypot | none | 4.5012 | 4.1261 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:rise_transition | transition-gain-limited | none | 3.4038 | 3.7887 | written |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-power-law | none | 1.6840 | 2.1959 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-saturating | none | 2.4096 | 1.5595 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-hypot | none | 2.5651 | 1.6447 |  |
| BUFx8_ASAP7_75t_SL | A | stage1:fall_transition | transition-gain-limited | none | 1.4111 | 1.9678 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-saturating | none | 1.2937 | 1.1782 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-saturating | sweep | 1.1174 | 1.0478 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-power-law | none | 1.6429 | 1.7021 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-power-law | sweep | 1.0581 | 1.3347 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-root-saturating | none | 0.7605 | 0.7991 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-root-saturating | sweep | 0.7826 | 0.6494 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-logarithmic | none | 1.1080 | 1.0397 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_rise | delay-logarithmic | sweep | 0.8056 | 0.8257 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-saturating | none | 0.5915 | 0.6267 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-saturating | sweep | 1.0679 | 1.0079 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-power-law | none | 1.0332 | 0.9609 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-power-law | sweep | 0.8126 | 1.1544 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-root-saturating | none | 0.8114 | 1.0443 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-root-saturating | sweep | 0.8005 | 0.9926 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-logarithmic | none | 0.8642 | 1.0052 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:cell_fall | delay-logarithmic | sweep | 0.6449 | 0.6302 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-power-law | none | 0.2827 | 0.5109 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-saturating | none | 0.7620 | 0.9744 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-hypot | none | 0.6995 | 0.4800 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:rise_transition | transition-gain-limited | none | 0.2397 | 0.2422 | written |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-power-law | none | 0.9313 | 1.8117 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-saturating | none | 1.2443 | 1.1374 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-hypot | none | 0.8356 | 0.8548 |  |
| BUFx8_ASAP7_75t_SL | A | stage2:fall_transition | transition-gain-limited | none | 0.7450 | 1.2983 | written |

## Written model

The worst judged point of each written table in each timing group, with the form and V_M source that its flavour chose. The set names the points and whether the model's formula or the written table gave the value.

| cell | pin | group | table | worst share | set | at s (ps) | at C (fF) | model or table (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_L | A | default | cell_fall | 0.7318 | unseen | 226.27 | 260.668 | 162.496 | 156.760 | left out |
| BUFx8_ASAP7_75t_L | A | default | cell_rise | 0.5522 | table | 7.06 | 196.967 | 102.253 | 105.156 | left out |
| BUFx8_ASAP7_75t_L | A | default | fall_transition | 1.0766 | unseen | 113.14 | 16.292 | 21.086 | 23.239 | left out |
| BUFx8_ASAP7_75t_L | A | default | rise_transition | 0.3147 | unseen | 113.14 | 16.292 | 24.541 | 25.171 | left out |
| BUFx8_ASAP7_75t_R | A | default | cell_fall | 0.5878 | unseen | 113.14 | 16.292 | 61.854 | 63.727 | written |
| BUFx8_ASAP7_75t_R | A | default | cell_rise | 0.5350 | unseen | 7.07 | 65.167 | 55.980 | 57.518 | written |
| BUFx8_ASAP7_75t_R | A | default | fall_transition | 0.7028 | unseen | 113.14 | 16.292 | 23.837 | 25.242 | written |
| BUFx8_ASAP7_75t_R | A | default | rise_transition | 0.3073 | unseen | 113.14 | 16.292 | 27.401 | 28.015 | written |
| BUFx8_ASAP7_75t_SL | A | default | cell_fall | 0.7238 | unseen | 7.07 | 65.167 | 38.352 | 39.800 | left out |
| BUFx8_ASAP7_75t_SL | A | default | cell_rise | 0.6446 | unseen | 113.14 | 130.334 | 82.495 | 79.919 | left out |
| BUFx8_ASAP7_75t_SL | A | default | fall_transition | 1.3580 | unseen | 226.27 | 32.583 | 34.542 | 37.258 | left out |
| BUFx8_ASAP7_75t_SL | A | default | rise_transition | 0.3151 | unseen | 5.51 | 7.899 | 12.530 | 13.160 | left out |
| INVx1_ASAP7_75t_L | A | default | cell_fall | 0.5657 | unseen | 30.94 | 21.774 | 73.512 | 71.490 | written |
| INVx1_ASAP7_75t_L | A | default | cell_rise | 0.4891 | table | 60.95 | 3.209 | 27.076 | 28.054 | written |
| INVx1_ASAP7_75t_L | A | default | fall_transition | 0.3902 | unseen | 60.95 | 3.209 | 30.534 | 31.314 | written |
| INVx1_ASAP7_75t_L | A | default | rise_transition | 0.4138 | table | 93.54 | 14.790 | 122.802 | 120.313 | written |
| INVx1_ASAP7_75t_R | A | default | cell_fall | 0.5932 | unseen | 22.76 | 44.198 | 164.590 | 159.849 | written |
| INVx1_ASAP7_75t_R | A | default | cell_rise | 0.5291 | unseen | 226.27 | 4.073 | 72.254 | 74.217 | written |
| INVx1_ASAP7_75t_R | A | default | fall_transition | 0.2703 | table | 93.54 | 14.790 | 110.436 | 108.963 | written |
| INVx1_ASAP7_75t_R | A | default | rise_transition | 0.5611 | table | 60.95 | 3.209 | 39.762 | 38.640 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_fall | 0.9047 | unseen | 226.27 | 32.583 | 123.812 | 129.678 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_rise | 0.3067 | unseen | 30.94 | 21.774 | 73.411 | 72.302 | written |
| INVx1_ASAP7_75t_SL | A | default | fall_transition | 0.6737 | unseen | 60.95 | 3.209 | 29.985 | 31.332 | written |
| INVx1_ASAP7_75t_SL | A | default | rise_transition | 0.6023 | unseen | 60.95 | 3.209 | 33.471 | 34.676 | written |
| INVx2_ASAP7_75t_R | A | default | cell_fall | 0.5858 | table | 60.95 | 6.419 | 29.792 | 30.964 | written |
| INVx2_ASAP7_75t_R | A | default | cell_rise | 0.5420 | unseen | 226.27 | 8.146 | 71.412 | 73.402 | written |
| INVx2_ASAP7_75t_R | A | default | fall_transition | 0.2497 | table | 93.54 | 29.579 | 110.711 | 109.346 | written |
| INVx2_ASAP7_75t_R | A | default | rise_transition | 0.5590 | table | 60.95 | 6.419 | 39.229 | 38.111 | written |
| INVx3_ASAP7_75t_R | A | default | cell_fall | 0.5463 | unseen | 28.28 | 65.167 | 87.500 | 85.173 | written |
| INVx3_ASAP7_75t_R | A | default | cell_rise | 0.4600 | unseen | 226.27 | 8.146 | 59.450 | 60.849 | written |
| INVx3_ASAP7_75t_R | A | default | fall_transition | 0.3275 | table | 30.94 | 43.548 | 105.350 | 103.653 | written |
| INVx3_ASAP7_75t_R | A | default | rise_transition | 0.5452 | table | 93.54 | 29.579 | 100.062 | 97.406 | written |
| INVx4_ASAP7_75t_R | A | default | cell_fall | 0.5675 | table | 60.95 | 12.837 | 29.929 | 31.064 | written |
| INVx4_ASAP7_75t_R | A | default | cell_rise | 0.5384 | unseen | 226.27 | 16.292 | 71.548 | 73.528 | written |
| INVx4_ASAP7_75t_R | A | default | fall_transition | 0.2281 | table | 93.54 | 59.159 | 112.970 | 111.696 | written |
| INVx4_ASAP7_75t_R | A | default | rise_transition | 0.5400 | table | 60.95 | 12.837 | 39.718 | 38.638 | written |
| INVx6_ASAP7_75t_R | A | default | cell_fall | 0.5241 | unseen | 226.27 | 32.583 | 73.849 | 75.837 | written |
| INVx6_ASAP7_75t_R | A | default | cell_rise | 0.5126 | unseen | 226.27 | 32.583 | 82.308 | 84.473 | written |
| INVx6_ASAP7_75t_R | A | default | fall_transition | 0.7854 | table | 93.54 | 118.317 | 154.284 | 148.454 | written |
| INVx6_ASAP7_75t_R | A | default | rise_transition | 0.7369 | table | 93.54 | 118.317 | 193.284 | 186.416 | written |
| INVx8_ASAP7_75t_R | A | default | cell_fall | 0.5288 | unseen | 226.27 | 32.583 | 64.473 | 66.224 | written |
| INVx8_ASAP7_75t_R | A | default | cell_rise | 0.5634 | unseen | 226.27 | 32.583 | 71.830 | 73.912 | written |
| INVx8_ASAP7_75t_R | A | default | fall_transition | 0.1974 | table | 29.48 | 51.457 | 51.023 | 50.524 | written |
| INVx8_ASAP7_75t_R | A | default | rise_transition | 0.5001 | table | 60.95 | 25.674 | 40.946 | 39.946 | written |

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

`reports/cells.md` gives the errors of every other cell and the histograms.
