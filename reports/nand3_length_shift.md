# NAND3xp33 tables under the gate-length fault

This report was written by `tests/faults/nand3_shift.sh`, which applies `tests/faults/nand3_length.patch` to a copy of commit 349e356 with uncommitted changes, sweeps NAND3xp33_ASAP7_75t_R with the gate length of its device M0 doubled, fits the model library's tables to that sweep with the flavour's stored choice of forms, and compares every entry with the clean build. R comes from the device fit, which the fault does not touch, so the tables move only through the fitted Cp and slope coefficients. The bound of the arcs check is 5 % or 2 ps, whichever is larger.

| pin | table | largest shift (%) | largest shift (ps) | entries past the bound |
|---|---|---|---|---|
| A | cell_fall | 25.68 | 34.02 | 147 of 195 |
| A | cell_rise | 3.94 | 1.48 | 0 of 195 |
| A | fall_transition | 18.59 | 18.70 | 122 of 195 |
| A | rise_transition | 1.67 | 1.05 | 0 of 195 |
| B | cell_fall | 12.94 | 12.58 | 41 of 195 |
| B | cell_rise | 6.19 | 2.23 | 2 of 195 |
| B | fall_transition | 15.63 | 7.67 | 98 of 195 |
| B | rise_transition | 4.78 | 0.87 | 0 of 195 |
| C | cell_fall | 14.10 | 14.46 | 85 of 195 |
| C | cell_rise | 4.50 | 1.79 | 0 of 195 |
| C | fall_transition | 16.56 | 7.66 | 99 of 195 |
| C | rise_transition | 4.42 | 0.89 | 0 of 195 |
