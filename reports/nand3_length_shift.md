# NAND3xp33 tables under the gate-length fault

This report was written by `tests/faults/nand3_shift.sh`, which applies `tests/faults/nand3_length.patch` to a copy of commit c1b5700, sweeps NAND3xp33_ASAP7_75t_R with the gate length of its device M0 doubled, fits the model library's tables to that sweep with the flavour's stored choice of forms, and compares every entry with the clean build. R comes from the device fit, which the fault does not touch, so the tables move only through the fitted Cp and slope coefficients. The bound of the arcs check is 5 % or 2 ps, whichever is larger.

| pin | table | largest shift (%) | largest shift (ps) | entries past the bound |
|---|---|---|---|---|
| A | cell_fall | 30.32 | 28.06 | 142 of 195 |
| A | cell_rise | 5.23 | 2.82 | 2 of 195 |
| A | fall_transition | 16.39 | 7.40 | 88 of 195 |
| A | rise_transition | 2.73 | 2.06 | 0 of 195 |
| B | cell_fall | 13.23 | 11.69 | 39 of 195 |
| B | cell_rise | 6.37 | 2.44 | 0 of 195 |
| B | fall_transition | 17.57 | 4.39 | 69 of 195 |
| B | rise_transition | 5.13 | 1.08 | 0 of 195 |
| C | cell_fall | 13.72 | 12.77 | 79 of 195 |
| C | cell_rise | 4.58 | 1.97 | 0 of 195 |
| C | fall_transition | 17.63 | 4.74 | 77 of 195 |
| C | rise_transition | 4.70 | 1.08 | 0 of 195 |
