# Inverter arc models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 7afa512.

## Switching threshold

At a slow input the output switches while the input passes the switching threshold V_M of the stage it drives, so a delay table may add `(V_M/VDD - 1/2) · s / 0.8` for a rising input and `(1/2 - V_M/VDD) · s / 0.8` for a falling input, with no fitted coefficient. V_M comes from the fitted law's current balance or from a DC transfer sweep of the first stage in its side state. A flavour whose law is not published has only the sweep. The gain is the slope of the sweep at V_M, which the gain-limited transition form uses.

| cell | pin and side state | V_M, law (mV) | V_M, sweep (mV) | gain at V_M |
|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A  | 350.39 | 347.51 | 38.64 |
| INVx1_ASAP7_75t_L | A  | 343.78 | 337.37 | 27.05 |
| INVx1_ASAP7_75t_SL | A  | not published | 332.40 | 16.89 |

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
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | law | 0.4170 | 0.4761 | written |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-logarithmic | sweep | 0.4784 | 0.5291 |  |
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

## Written model

The worst judged point of each written table in each timing group, with the form and V_M source that its flavour chose. The set names the points and whether the model's formula or the written table gave the value.

| cell | pin | group | table | worst share | set | at s (ps) | at C (fF) | model or table (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | A | default | cell_fall | 0.5657 | unseen | 30.94 | 21.774 | 73.512 | 71.490 | written |
| INVx1_ASAP7_75t_L | A | default | cell_rise | 0.4891 | table | 60.95 | 3.209 | 27.076 | 28.054 | written |
| INVx1_ASAP7_75t_L | A | default | fall_transition | 0.3902 | unseen | 60.95 | 3.209 | 30.534 | 31.314 | written |
| INVx1_ASAP7_75t_L | A | default | rise_transition | 0.4138 | table | 93.54 | 14.790 | 122.802 | 120.313 | written |
| INVx1_ASAP7_75t_R | A | default | cell_fall | 0.5932 | unseen | 22.76 | 44.198 | 164.590 | 159.849 | written |
| INVx1_ASAP7_75t_R | A | default | cell_rise | 0.4761 | unseen | 226.27 | 4.073 | 72.451 | 74.217 | written |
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
| R | delay | rise | delay-saturating | none | 26 | 26 | 0.9056 |  |
| R | delay | rise | delay-saturating | law | 26 | 26 | 0.8999 |  |
| R | delay | rise | delay-saturating | sweep | 26 | 26 | 0.9414 |  |
| R | delay | rise | delay-power-law | none | 26 | 21 | 0.9779 |  |
| R | delay | rise | delay-power-law | law | 26 | 22 | 0.9713 |  |
| R | delay | rise | delay-power-law | sweep | 26 | 24 | 0.9787 |  |
| R | delay | rise | delay-root-saturating | none | 26 | 19 | 0.9670 |  |
| R | delay | rise | delay-root-saturating | law | 26 | 21 | 0.9669 |  |
| R | delay | rise | delay-root-saturating | sweep | 26 | 24 | 0.9590 |  |
| R | delay | rise | delay-logarithmic | none | 26 | 26 | 0.9028 |  |
| R | delay | rise | delay-logarithmic | law | 26 | 26 | 0.7670 |  |
| R | delay | rise | delay-logarithmic | sweep | 26 | 26 | 0.7191 | chosen |
| R | delay | fall | delay-saturating | none | 26 | 26 | 0.6699 |  |
| R | delay | fall | delay-saturating | law | 26 | 26 | 0.6745 |  |
| R | delay | fall | delay-saturating | sweep | 26 | 26 | 0.6621 |  |
| R | delay | fall | delay-power-law | none | 26 | 17 | 0.9713 |  |
| R | delay | fall | delay-power-law | law | 26 | 20 | 0.9685 |  |
| R | delay | fall | delay-power-law | sweep | 26 | 21 | 0.9867 |  |
| R | delay | fall | delay-root-saturating | none | 26 | 23 | 0.9098 |  |
| R | delay | fall | delay-root-saturating | law | 26 | 25 | 0.9471 |  |
| R | delay | fall | delay-root-saturating | sweep | 26 | 24 | 0.9154 |  |
| R | delay | fall | delay-logarithmic | none | 26 | 26 | 0.7331 |  |
| R | delay | fall | delay-logarithmic | law | 26 | 26 | 0.6168 | chosen |
| R | delay | fall | delay-logarithmic | sweep | 26 | 26 | 0.6279 |  |
| R | transition | rise | transition-power-law | none | 26 | 26 | 0.8140 |  |
| R | transition | rise | transition-saturating | none | 26 | 1 | 0.9581 |  |
| R | transition | rise | transition-hypot | none | 26 | 2 | 0.9479 |  |
| R | transition | rise | transition-gain-limited | none | 26 | 26 | 0.7163 | chosen |
| R | transition | fall | transition-power-law | none | 26 | 26 | 0.5388 | chosen |
| R | transition | fall | transition-saturating | none | 26 | 0 | 0.0000 |  |
| R | transition | fall | transition-hypot | none | 26 | 0 | 0.0000 |  |
| R | transition | fall | transition-gain-limited | none | 26 | 26 | 0.7328 |  |
| L | delay | rise | delay-saturating | none | 26 | 19 | 0.7815 |  |
| L | delay | rise | delay-saturating | law | 26 | 25 | 0.9570 |  |
| L | delay | rise | delay-saturating | sweep | 26 | 24 | 0.9284 |  |
| L | delay | rise | delay-power-law | none | 26 | 11 | 0.9469 |  |
| L | delay | rise | delay-power-law | law | 26 | 16 | 0.7684 |  |
| L | delay | rise | delay-power-law | sweep | 26 | 24 | 0.8364 |  |
| L | delay | rise | delay-root-saturating | none | 26 | 2 | 0.8174 |  |
| L | delay | rise | delay-root-saturating | law | 26 | 8 | 0.9884 |  |
| L | delay | rise | delay-root-saturating | sweep | 26 | 11 | 0.9954 |  |
| L | delay | rise | delay-logarithmic | none | 26 | 10 | 0.9846 |  |
| L | delay | rise | delay-logarithmic | law | 26 | 20 | 0.9611 |  |
| L | delay | rise | delay-logarithmic | sweep | 26 | 26 | 0.7322 | chosen |
| L | delay | fall | delay-saturating | none | 26 | 22 | 0.9914 |  |
| L | delay | fall | delay-saturating | law | 26 | 25 | 0.9643 |  |
| L | delay | fall | delay-saturating | sweep | 26 | 25 | 0.8871 |  |
| L | delay | fall | delay-power-law | none | 26 | 13 | 0.9937 |  |
| L | delay | fall | delay-power-law | law | 26 | 22 | 0.9680 |  |
| L | delay | fall | delay-power-law | sweep | 26 | 23 | 0.9606 |  |
| L | delay | fall | delay-root-saturating | none | 26 | 25 | 0.9534 |  |
| L | delay | fall | delay-root-saturating | law | 26 | 24 | 0.9827 |  |
| L | delay | fall | delay-root-saturating | sweep | 26 | 25 | 0.9243 |  |
| L | delay | fall | delay-logarithmic | none | 26 | 26 | 0.9834 |  |
| L | delay | fall | delay-logarithmic | law | 26 | 26 | 0.8488 |  |
| L | delay | fall | delay-logarithmic | sweep | 26 | 26 | 0.7205 | chosen |
| L | transition | rise | transition-power-law | none | 26 | 25 | 0.8315 |  |
| L | transition | rise | transition-saturating | none | 26 | 0 | 0.0000 |  |
| L | transition | rise | transition-hypot | none | 26 | 0 | 0.0000 |  |
| L | transition | rise | transition-gain-limited | none | 26 | 26 | 0.6882 | chosen |
| L | transition | fall | transition-power-law | none | 26 | 26 | 0.8173 |  |
| L | transition | fall | transition-saturating | none | 26 | 0 | 0.0000 |  |
| L | transition | fall | transition-hypot | none | 26 | 1 | 0.9986 |  |
| L | transition | fall | transition-gain-limited | none | 26 | 26 | 0.6387 | chosen |
| SL | delay | rise | delay-saturating | none | 26 | 8 | 0.8248 |  |
| SL | delay | rise | delay-saturating | sweep | 26 | 25 | 0.8772 | chosen |
| SL | delay | rise | delay-power-law | none | 26 | 7 | 0.9573 |  |
| SL | delay | rise | delay-power-law | sweep | 26 | 21 | 0.9964 |  |
| SL | delay | rise | delay-root-saturating | none | 26 | 1 | 0.4791 |  |
| SL | delay | rise | delay-root-saturating | sweep | 26 | 2 | 0.9917 |  |
| SL | delay | rise | delay-logarithmic | none | 26 | 7 | 0.9036 |  |
| SL | delay | rise | delay-logarithmic | sweep | 26 | 24 | 0.9842 |  |
| SL | delay | fall | delay-saturating | none | 26 | 20 | 0.9720 |  |
| SL | delay | fall | delay-saturating | sweep | 26 | 26 | 0.8776 |  |
| SL | delay | fall | delay-power-law | none | 26 | 12 | 0.9920 |  |
| SL | delay | fall | delay-power-law | sweep | 26 | 25 | 0.9145 |  |
| SL | delay | fall | delay-root-saturating | none | 26 | 24 | 0.9427 |  |
| SL | delay | fall | delay-root-saturating | sweep | 26 | 24 | 0.9620 |  |
| SL | delay | fall | delay-logarithmic | none | 26 | 24 | 0.9333 |  |
| SL | delay | fall | delay-logarithmic | sweep | 26 | 26 | 0.5531 | chosen |
| SL | transition | rise | transition-power-law | none | 26 | 24 | 0.9980 |  |
| SL | transition | rise | transition-saturating | none | 26 | 0 | 0.0000 |  |
| SL | transition | rise | transition-hypot | none | 26 | 1 | 0.9888 |  |
| SL | transition | rise | transition-gain-limited | none | 26 | 26 | 0.8328 | chosen |
| SL | transition | fall | transition-power-law | none | 26 | 25 | 0.9730 |  |
| SL | transition | fall | transition-saturating | none | 26 | 0 | 0.0000 |  |
| SL | transition | fall | transition-hypot | none | 26 | 0 | 0.0000 |  |
| SL | transition | fall | transition-gain-limited | none | 26 | 26 | 0.7948 | chosen |

Tables that miss under every candidate:

None.

`reports/cells.md` gives the errors of every other cell and the histograms.
