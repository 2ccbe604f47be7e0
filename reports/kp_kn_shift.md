# Model tables under the Kp and Kn swap

This report was written by `tests/faults/kp_kn_shift.sh`, which applies `tests/faults/kp_kn_swap.patch` to a copy of commit bfcc5e2. The copy reuses the project's measurements, fits the devices with Kp and Kn swapped and fits the arc models again. Each row gives the largest change of the model's value over the unseen points of one table, and the worst share of the bound against ngspice before and after the swap.

The transition tables of INVx1 do not move, because the transition factor T is measured on INVx1 as its transition slope over the fitted R, so T absorbs any error of R on that cell. On other cells the same T meets their own R, and the swap will show there.

| cell | table | largest shift (%) | worst share, clean | worst share, swapped |
|---|---|---|---|---|
| INVx1_ASAP7_75t_L | cell_fall | 27.19 | 1.784 | 7.707 |
| INVx1_ASAP7_75t_L | cell_rise | 21.15 | 1.294 | 3.210 |
| INVx1_ASAP7_75t_L | fall_transition | 0.00 | 0.641 | 0.641 |
| INVx1_ASAP7_75t_L | rise_transition | 0.00 | 0.638 | 0.638 |
| INVx1_ASAP7_75t_R | cell_fall | 38.81 | 0.965 | 9.102 |
| INVx1_ASAP7_75t_R | cell_rise | 27.46 | 0.821 | 4.897 |
| INVx1_ASAP7_75t_R | fall_transition | 0.00 | 0.243 | 0.243 |
| INVx1_ASAP7_75t_R | rise_transition | 0.00 | 0.540 | 0.540 |
| INVx1_ASAP7_75t_SL | cell_fall | 27.72 | 3.336 | 9.667 |
| INVx1_ASAP7_75t_SL | cell_rise | 21.65 | 2.580 | 2.308 |
| INVx1_ASAP7_75t_SL | fall_transition | 0.00 | 1.151 | 1.151 |
| INVx1_ASAP7_75t_SL | rise_transition | 0.00 | 0.935 | 0.935 |
