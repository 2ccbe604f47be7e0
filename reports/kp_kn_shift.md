# Model tables under the Kp and Kn swap

This report was written by `tests/faults/kp_kn_shift.sh`, which applies `tests/faults/kp_kn_swap.patch` to a copy of commit 67cd3d2 with uncommitted changes. The copy reuses the project's measurements, fits the devices with Kp and Kn swapped and fits the arc models again. Each row gives the largest change of the model's value over the unseen points of one table, and the worst share of the bound against ngspice before and after the swap.

The transition tables of INVx1 do not move, because the transition factor T is measured on INVx1 as its transition slope over the fitted R, so T absorbs any error of R on that cell. On other cells the same T meets their own R, and the swap will show there.

| cell | table | largest shift (%) | worst share, clean | worst share, swapped |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | cell_fall | 57.40 | 1.402 | 7.115 |
| AOI22xp5_ASAP7_75t_L | cell_rise | 25.36 | 0.802 | 3.246 |
| AOI22xp5_ASAP7_75t_L | fall_transition | 13.88 | 0.820 | 0.820 |
| AOI22xp5_ASAP7_75t_L | rise_transition | 14.05 | 0.411 | 0.411 |
| AOI22xp5_ASAP7_75t_R | cell_fall | 36.59 | 0.647 | 7.507 |
| AOI22xp5_ASAP7_75t_R | cell_rise | 16.18 | 0.615 | 3.102 |
| AOI22xp5_ASAP7_75t_R | fall_transition | 16.57 | 0.504 | 0.504 |
| AOI22xp5_ASAP7_75t_R | rise_transition | 14.27 | 0.599 | 0.599 |
| AOI22xp5_ASAP7_75t_SL | cell_fall | 91.40 | 0.629 | 7.767 |
| AOI22xp5_ASAP7_75t_SL | cell_rise | 38.07 | 0.430 | 3.665 |
| AOI22xp5_ASAP7_75t_SL | fall_transition | 12.09 | 1.540 | 1.540 |
| AOI22xp5_ASAP7_75t_SL | rise_transition | 12.85 | 0.510 | 0.510 |
| INVx1_ASAP7_75t_L | cell_fall | 34.45 | 0.550 | 7.452 |
| INVx1_ASAP7_75t_L | cell_rise | 11.47 | 0.672 | 2.267 |
| INVx1_ASAP7_75t_L | fall_transition | 0.00 | 0.390 | 0.390 |
| INVx1_ASAP7_75t_L | rise_transition | 0.00 | 0.378 | 0.378 |
| INVx1_ASAP7_75t_R | cell_fall | 35.88 | 0.606 | 7.916 |
| INVx1_ASAP7_75t_R | cell_rise | 11.86 | 0.476 | 2.681 |
| INVx1_ASAP7_75t_R | fall_transition | 0.00 | 0.229 | 0.229 |
| INVx1_ASAP7_75t_R | rise_transition | 0.00 | 0.539 | 0.539 |
| INVx1_ASAP7_75t_SL | cell_fall | 37.24 | 0.728 | 7.978 |
| INVx1_ASAP7_75t_SL | cell_rise | 13.04 | 0.307 | 2.509 |
| INVx1_ASAP7_75t_SL | fall_transition | 0.00 | 0.674 | 0.674 |
| INVx1_ASAP7_75t_SL | rise_transition | 0.00 | 0.602 | 0.602 |
| MAJIxp5_ASAP7_75t_L | cell_fall | 35.07 | 0.532 | 6.672 |
| MAJIxp5_ASAP7_75t_L | cell_rise | 25.36 | 0.537 | 3.211 |
| MAJIxp5_ASAP7_75t_L | fall_transition | 17.64 | 1.159 | 1.159 |
| MAJIxp5_ASAP7_75t_L | rise_transition | 7.80 | 0.709 | 0.709 |
| MAJIxp5_ASAP7_75t_R | cell_fall | 36.35 | 0.667 | 7.090 |
| MAJIxp5_ASAP7_75t_R | cell_rise | 23.18 | 0.734 | 3.235 |
| MAJIxp5_ASAP7_75t_R | fall_transition | 20.31 | 0.955 | 0.955 |
| MAJIxp5_ASAP7_75t_R | rise_transition | 9.00 | 0.790 | 0.790 |
| MAJIxp5_ASAP7_75t_SL | cell_fall | 69.31 | 0.644 | 7.295 |
| MAJIxp5_ASAP7_75t_SL | cell_rise | 32.84 | 0.363 | 3.407 |
| MAJIxp5_ASAP7_75t_SL | fall_transition | 12.79 | 1.449 | 1.449 |
| MAJIxp5_ASAP7_75t_SL | rise_transition | 9.26 | 0.738 | 0.738 |
| NAND2xp33_ASAP7_75t_L | cell_fall | 68.45 | 4.960 | 7.658 |
| NAND2xp33_ASAP7_75t_L | cell_rise | 19.94 | 0.446 | 2.825 |
| NAND2xp33_ASAP7_75t_L | fall_transition | 14.01 | 0.761 | 0.761 |
| NAND2xp33_ASAP7_75t_L | rise_transition | 12.36 | 0.532 | 0.532 |
| NAND2xp33_ASAP7_75t_R | cell_fall | 36.63 | 0.983 | 8.095 |
| NAND2xp33_ASAP7_75t_R | cell_rise | 16.72 | 0.543 | 3.173 |
| NAND2xp33_ASAP7_75t_R | fall_transition | 16.25 | 0.387 | 0.387 |
| NAND2xp33_ASAP7_75t_R | rise_transition | 10.25 | 0.401 | 0.401 |
| NAND2xp33_ASAP7_75t_SL | cell_fall | 59.92 | 0.787 | 8.199 |
| NAND2xp33_ASAP7_75t_SL | cell_rise | 23.02 | 0.471 | 3.143 |
| NAND2xp33_ASAP7_75t_SL | fall_transition | 10.42 | 1.072 | 1.072 |
| NAND2xp33_ASAP7_75t_SL | rise_transition | 15.20 | 0.502 | 0.502 |
| NAND3xp33_ASAP7_75t_L | cell_fall | 72.94 | 2.316 | 7.516 |
| NAND3xp33_ASAP7_75t_L | cell_rise | 31.19 | 0.504 | 2.367 |
| NAND3xp33_ASAP7_75t_L | fall_transition | 20.66 | 1.130 | 1.130 |
| NAND3xp33_ASAP7_75t_L | rise_transition | 31.51 | 0.421 | 0.421 |
| NAND3xp33_ASAP7_75t_R | cell_fall | 37.10 | 1.284 | 7.878 |
| NAND3xp33_ASAP7_75t_R | cell_rise | 28.11 | 0.424 | 2.351 |
| NAND3xp33_ASAP7_75t_R | fall_transition | 23.51 | 0.607 | 0.607 |
| NAND3xp33_ASAP7_75t_R | rise_transition | 25.08 | 0.588 | 0.588 |
| NAND3xp33_ASAP7_75t_SL | cell_fall | 114.95 | 0.811 | 8.187 |
| NAND3xp33_ASAP7_75t_SL | cell_rise | 31.61 | 0.417 | 2.493 |
| NAND3xp33_ASAP7_75t_SL | fall_transition | 13.85 | 1.583 | 1.583 |
| NAND3xp33_ASAP7_75t_SL | rise_transition | 38.62 | 0.560 | 0.560 |
| NOR2xp33_ASAP7_75t_L | cell_fall | 35.98 | 0.607 | 7.607 |
| NOR2xp33_ASAP7_75t_L | cell_rise | 27.18 | 2.067 | 3.849 |
| NOR2xp33_ASAP7_75t_L | fall_transition | 13.79 | 0.456 | 0.456 |
| NOR2xp33_ASAP7_75t_L | rise_transition | 10.38 | 0.486 | 0.486 |
| NOR2xp33_ASAP7_75t_R | cell_fall | 37.13 | 0.597 | 8.026 |
| NOR2xp33_ASAP7_75t_R | cell_rise | 17.13 | 0.881 | 3.301 |
| NOR2xp33_ASAP7_75t_R | fall_transition | 11.56 | 0.368 | 0.368 |
| NOR2xp33_ASAP7_75t_R | rise_transition | 10.77 | 0.719 | 0.719 |
| NOR2xp33_ASAP7_75t_SL | cell_fall | 38.86 | 0.637 | 8.123 |
| NOR2xp33_ASAP7_75t_SL | cell_rise | 38.25 | 0.549 | 4.745 |
| NOR2xp33_ASAP7_75t_SL | fall_transition | 16.83 | 0.450 | 0.450 |
| NOR2xp33_ASAP7_75t_SL | rise_transition | 6.90 | 0.398 | 0.398 |
