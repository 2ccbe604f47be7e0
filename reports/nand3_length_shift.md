# NAND3xp33 tables under the gate-length fault

This report was written by `tests/faults/nand3_shift.sh`, which applies `tests/faults/nand3_length.patch` to a copy of commit 2a5a787, sweeps NAND3xp33_ASAP7_75t_R with the gate length of its device M0 doubled, and compares every entry of the direct library's tables with the clean build. The bound of the arcs check is 5 % or 2 ps, whichever is larger.

| pin | table | largest shift (%) | largest shift (ps) | entries past the bound |
|---|---|---|---|---|
| A | cell_fall | 31.68 | 34.55 | 184 of 195 |
| A | cell_rise | 6.32 | 2.75 | 3 of 195 |
| A | fall_transition | 15.53 | 51.55 | 188 of 195 |
| A | rise_transition | 2.70 | 1.50 | 0 of 195 |
| B | cell_fall | 12.66 | 26.16 | 101 of 195 |
| B | cell_rise | 6.18 | 2.40 | 0 of 195 |
| B | fall_transition | 15.46 | 51.55 | 157 of 195 |
| B | rise_transition | 5.51 | 1.00 | 0 of 195 |
| C | cell_fall | 12.62 | 26.14 | 115 of 195 |
| C | cell_rise | 4.31 | 1.95 | 0 of 195 |
| C | fall_transition | 15.46 | 51.55 | 166 of 195 |
| C | rise_transition | 5.00 | 1.01 | 0 of 195 |
