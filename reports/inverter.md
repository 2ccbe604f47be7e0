# Inverter arc models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 7d50f23 with uncommitted changes.

## Arc models

Each table is `R (C + Cp)` scaled by ln 2 (delay) or T (transition), plus a slope term with two coefficients, fitted on nine training points. R and T come from the device fit and are never scaled by the arc fit. The share is the worst error at the unseen points as a share of the bound (5 % or 2 ps); a share above 1 misses.

| cell | pin | table | form | worst unseen share |
|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | 0.7988 |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | 1.0120 |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | 1.0373 |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | 0.8210 |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | 1.1247 |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | 1.1446 |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-power-law | 0.5405 |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-saturating | 2.1237 |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-hypot | 2.6533 |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-power-law | 0.2435 |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-saturating | 2.1434 |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-hypot | 2.6151 |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | 1.3724 |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | 1.0613 |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | 0.7210 |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | 0.6075 |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | 2.1206 |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | 2.9889 |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-power-law | 0.6377 |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-saturating | 1.8367 |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-hypot | 2.5696 |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-power-law | 0.6410 |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-saturating | 1.7724 |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-hypot | 2.4514 |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-saturating | 1.4592 |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-power-law | 1.0486 |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-root-saturating | 0.6600 |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-saturating | 2.2871 |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-power-law | 3.9860 |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-root-saturating | 7.8226 |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-power-law | 0.9355 |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-saturating | 1.7299 |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-hypot | 1.3793 |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-power-law | 1.1515 |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-saturating | 1.7339 |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-hypot | 1.5045 |

## Written model

Delay uses `ln2·τ + k1·s·τ/(τ + k2·s)` and transition `T·τ·(1 + (k1·s/τ)^2)^k2`, with three coefficients per table (Cp, k1, k2).

| cell | pin | table | worst unseen share | at s (ps) | at C (fF) | model (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | A | cell_fall | 0.6075 | 56.57 | 32.583 | 112.016 | 108.714 | left out |
| INVx1_ASAP7_75t_L | A | cell_rise | 1.3724 | 226.27 | 16.292 | 108.969 | 116.998 | left out |
| INVx1_ASAP7_75t_L | A | fall_transition | 0.6410 | 226.27 | 16.292 | 130.231 | 134.543 | left out |
| INVx1_ASAP7_75t_L | A | rise_transition | 0.6377 | 226.27 | 2.036 | 57.437 | 55.662 | left out |
| INVx1_ASAP7_75t_R | A | cell_fall | 0.8210 | 226.27 | 16.292 | 123.274 | 128.551 | written |
| INVx1_ASAP7_75t_R | A | cell_rise | 0.7988 | 226.27 | 1.018 | 41.348 | 39.750 | written |
| INVx1_ASAP7_75t_R | A | fall_transition | 0.2435 | 226.27 | 8.146 | 95.079 | 96.251 | written |
| INVx1_ASAP7_75t_R | A | rise_transition | 0.5405 | 60.95 | 3.209 | 39.720 | 38.639 | written |
| INVx1_ASAP7_75t_SL | A | cell_fall | 2.2871 | 226.27 | 4.073 | 26.865 | 31.439 | left out |
| INVx1_ASAP7_75t_SL | A | cell_rise | 1.4592 | 226.27 | 16.292 | 91.082 | 98.251 | left out |
| INVx1_ASAP7_75t_SL | A | fall_transition | 1.1515 | 226.27 | 16.292 | 125.441 | 133.104 | left out |
| INVx1_ASAP7_75t_SL | A | rise_transition | 0.9355 | 226.27 | 16.292 | 141.920 | 148.884 | left out |

## Error histograms

Each histogram holds the signed error (model − ngspice) / ngspice of the fitted model at every unseen point of the selected cells, for one flavour and one arc class. The class follows the stack on the switching side, so a falling table takes the n stack and a rising table the p stack. Bins are 1 % wide from −10 % to +10 %, and each bin holds its lower edge. Points below −10 % and from +10 % up are counted in the outer bars. A miss is a point whose share of the bound exceeds 1.

| flavour | class | model library | points | misses | median \|error\| (%) | worst \|error\| (%) | histogram |
|---|---|---|---|---|---|---|---|
| R | single stage | written | 192 | 0 | 0.875 | 5.090 | [R_single_stage.svg](histograms/R_single_stage.svg) |
| L | single stage | left out | 192 | 3 | 1.157 | 8.840 | [L_single_stage.svg](histograms/L_single_stage.svg) |
| SL | single stage | left out | 192 | 23 | 2.747 | 18.918 | [SL_single_stage.svg](histograms/SL_single_stage.svg) |
