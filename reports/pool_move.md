# Pooled choice with XOR2xp5 and BUFx8

XOR2xp5 and BUFx8 joined the pool on which each flavour chooses its forms, with their 8 selection points on every side state and on both stages of every two-stage arc. One choice moved. In R, a delay table with a falling input (the cell_rise tables of the inverting cells) now takes V_M from the DC sweep instead of the fitted law, with the logarithmic form as before. Every other choice of R, L and SL is unchanged.

The table compares the worst judged share of every timing group in `reports/cells.md` of commit 86dccc3 (the full set before the two cells) with `prinvo run --cells all` on the commit that adds this report, and lists every table that moved by more than 0.005 of the bound. Only R cell_rise tables moved. MAJIxp5 R, left out of the model library before, now misses its review case by more than it did, and no other table crossed the bound.

| cell | pin | group | table | share before | share after |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | cell_rise | 0.3161 | 0.3350 |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * B1 * !B2 | cell_rise | 0.3197 | 0.3447 |
| AOI22xp5_ASAP7_75t_R | A1 | default | cell_rise | 0.3161 | 0.3350 |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | cell_rise | 0.5637 | 0.5529 |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | cell_rise | 0.4398 | 0.4055 |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | cell_rise | 0.5156 | 0.4733 |
| AOI22xp5_ASAP7_75t_R | A2 | default | cell_rise | 0.4398 | 0.4055 |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * !A2 * B2 | cell_rise | 0.5021 | 0.5336 |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | cell_rise | 0.4542 | 0.5575 |
| AOI22xp5_ASAP7_75t_R | B1 | A1 * !A2 * B2 | cell_rise | 0.4511 | 0.5751 |
| AOI22xp5_ASAP7_75t_R | B1 | default | cell_rise | 0.4542 | 0.5575 |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | cell_rise | 0.6249 | 0.6728 |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | cell_rise | 0.6693 | 0.7279 |
| AOI22xp5_ASAP7_75t_R | B2 | default | cell_rise | 0.6249 | 0.6728 |
| INVx1_ASAP7_75t_R | A | default | cell_rise | 0.4761 | 0.5291 |
| MAJIxp5_ASAP7_75t_R | A | !B * C | cell_rise | 0.8051 | 0.8502 |
| MAJIxp5_ASAP7_75t_R | A | B * !C | cell_rise | 0.8347 | 0.8768 |
| MAJIxp5_ASAP7_75t_R | A | default | cell_rise | 0.8347 | 0.8768 |
| MAJIxp5_ASAP7_75t_R | B | !A * C | cell_rise | 0.7573 | 0.7143 |
| MAJIxp5_ASAP7_75t_R | B | A * !C | cell_rise | 1.0078 | 1.1014 |
| MAJIxp5_ASAP7_75t_R | B | default | cell_rise | 1.0078 | 1.1014 |
| MAJIxp5_ASAP7_75t_R | C | !A * B | cell_rise | 0.4406 | 0.4643 |
| MAJIxp5_ASAP7_75t_R | C | A * !B | cell_rise | 0.4579 | 0.4907 |
| MAJIxp5_ASAP7_75t_R | C | default | cell_rise | 0.4579 | 0.4907 |
| NAND2xp33_ASAP7_75t_R | A | default | cell_rise | 0.5102 | 0.5457 |
| NAND2xp33_ASAP7_75t_R | B | default | cell_rise | 0.6679 | 0.6863 |
| NAND3xp33_ASAP7_75t_R | A | default | cell_rise | 0.5458 | 0.5314 |
| NOR2xp33_ASAP7_75t_R | B | default | cell_rise | 0.6601 | 0.7192 |
