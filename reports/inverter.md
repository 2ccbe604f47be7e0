# Inverter arc models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 9fe1c59 with uncommitted changes.

## Switching threshold

At a slow input the output switches while the input passes the switching threshold V_M of the stage it drives, so a delay table may add `(V_M/VDD - 1/2) · s / 0.8` for a rising input and `(1/2 - V_M/VDD) · s / 0.8` for a falling input, with no fitted coefficient. V_M comes from the fitted law's current balance or from a DC transfer sweep of the first stage in its side state. A flavour whose law is not published has only the sweep. The gain is the slope of the sweep at V_M, which the gain-limited transition form uses.

| cell | pin and side state | V_M, law (mV) | V_M, sweep (mV) | gain at V_M |
|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A  | 350.39 | 347.51 | 38.64 |
| INVx1_ASAP7_75t_L | A  | 343.78 | 337.37 | 27.05 |
| INVx1_ASAP7_75t_SL | A  | not published | 332.40 | 16.89 |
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
| INVx1_ASAP7_75t_R | A | fall_transition | transition-power-law | none | 0.2223 | 0.2285 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-saturating | none | 2.1293 | 2.1436 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-hypot | none | 2.6685 | 2.6099 |  |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-gain-limited | none | 0.4642 | 0.4856 | written |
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
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-power-law | none | 2.0264 | 1.6270 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-saturating | none | 1.3597 | 1.1904 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-hypot | none | 3.0491 | 2.6048 |  |
| BUFx8_ASAP7_75t_R | A | stage1:fall_transition | transition-gain-limited | none | 2.5037 | 2.0869 | written |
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
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-power-law | none | 0.5406 | 0.6028 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-saturating | none | 0.9673 | 0.8738 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-hypot | none | 1.0972 | 0.7660 |  |
| BUFx8_ASAP7_75t_R | A | stage2:fall_transition | transition-gain-limited | none | 0.7616 | 0.7024 | written |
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
| BUFx8_ASAP7_75t_R | A | default | cell_rise | 0.5300 | unseen | 7.07 | 65.167 | 55.994 | 57.518 | written |
| BUFx8_ASAP7_75t_R | A | default | fall_transition | 0.6519 | unseen | 226.27 | 260.668 | 256.271 | 248.181 | written |
| BUFx8_ASAP7_75t_R | A | default | rise_transition | 0.3789 | unseen | 113.14 | 16.292 | 27.258 | 28.015 | written |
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
| INVx1_ASAP7_75t_R | A | default | fall_transition | 0.5239 | table | 93.54 | 14.790 | 111.817 | 108.963 | written |
| INVx1_ASAP7_75t_R | A | default | rise_transition | 0.5611 | table | 60.95 | 3.209 | 39.762 | 38.640 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_fall | 0.9047 | unseen | 226.27 | 32.583 | 123.812 | 129.678 | written |
| INVx1_ASAP7_75t_SL | A | default | cell_rise | 0.3067 | unseen | 30.94 | 21.774 | 73.411 | 72.302 | written |
| INVx1_ASAP7_75t_SL | A | default | fall_transition | 0.6737 | unseen | 60.95 | 3.209 | 29.985 | 31.332 | written |
| INVx1_ASAP7_75t_SL | A | default | rise_transition | 0.6023 | unseen | 60.95 | 3.209 | 33.471 | 34.676 | written |

## Pooled choice of forms

The form and V_M source of each flavour, table kind and input edge are chosen on the selection points of every arc and side state of the flavour's cells in the full set (24 on INVx1, 8 on each other state table). A candidate ranks first by the number of pooled tables whose worst selection share is at most 1, then by the worst share among those tables. A table that misses under every candidate takes no part and is listed below. The unseen points are not read by the choice.

| flavour | table | input edge | form | V_M | tables pooled | within the bound | worst share among them | |
|---|---|---|---|---|---|---|---|---|
| R | delay | rise | delay-saturating | none | 34 | 34 | 0.9092 |  |
| R | delay | rise | delay-saturating | law | 34 | 34 | 0.8999 |  |
| R | delay | rise | delay-saturating | sweep | 34 | 34 | 0.9414 |  |
| R | delay | rise | delay-power-law | none | 34 | 29 | 0.9779 |  |
| R | delay | rise | delay-power-law | law | 34 | 30 | 0.9713 |  |
| R | delay | rise | delay-power-law | sweep | 34 | 32 | 0.9787 |  |
| R | delay | rise | delay-root-saturating | none | 34 | 27 | 0.9670 |  |
| R | delay | rise | delay-root-saturating | law | 34 | 29 | 0.9669 |  |
| R | delay | rise | delay-root-saturating | sweep | 34 | 32 | 0.9590 |  |
| R | delay | rise | delay-logarithmic | none | 34 | 34 | 0.9028 |  |
| R | delay | rise | delay-logarithmic | law | 34 | 34 | 0.7670 |  |
| R | delay | rise | delay-logarithmic | sweep | 34 | 34 | 0.7191 | chosen |
| R | delay | fall | delay-saturating | none | 34 | 34 | 0.8618 |  |
| R | delay | fall | delay-saturating | law | 34 | 34 | 0.8630 |  |
| R | delay | fall | delay-saturating | sweep | 34 | 34 | 0.8511 |  |
| R | delay | fall | delay-power-law | none | 34 | 24 | 0.9713 |  |
| R | delay | fall | delay-power-law | law | 34 | 27 | 0.9685 |  |
| R | delay | fall | delay-power-law | sweep | 34 | 28 | 0.9867 |  |
| R | delay | fall | delay-root-saturating | none | 34 | 31 | 0.9098 |  |
| R | delay | fall | delay-root-saturating | law | 34 | 33 | 0.9471 |  |
| R | delay | fall | delay-root-saturating | sweep | 34 | 32 | 0.9154 |  |
| R | delay | fall | delay-logarithmic | none | 34 | 34 | 0.7331 |  |
| R | delay | fall | delay-logarithmic | law | 34 | 34 | 0.7117 |  |
| R | delay | fall | delay-logarithmic | sweep | 34 | 34 | 0.6921 | chosen |
| R | transition | rise | transition-power-law | none | 33 | 33 | 0.8140 |  |
| R | transition | rise | transition-saturating | none | 33 | 6 | 0.9673 |  |
| R | transition | rise | transition-hypot | none | 33 | 4 | 0.9479 |  |
| R | transition | rise | transition-gain-limited | none | 33 | 33 | 0.7616 | chosen |
| R | transition | fall | transition-power-law | none | 33 | 33 | 0.6770 | chosen |
| R | transition | fall | transition-saturating | none | 33 | 3 | 0.8243 |  |
| R | transition | fall | transition-hypot | none | 33 | 3 | 0.8184 |  |
| R | transition | fall | transition-gain-limited | none | 33 | 33 | 0.8084 |  |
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
