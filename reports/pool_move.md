# Moves of the pooled choice

## Driver waveform

Under the driver waveform every flavour chose again on its pooled selection points (`prinvo run --cells all` on commit c6ea596, committed with its libraries as 71fe1f9). Against the choice of commit 1f938ab, under a straight ramp, these moved. The input edge is the input of the table's first stage.

| flavour | table and input edge | ramp (1f938ab) | driver waveform (71fe1f9) |
|---|---|---|---|
| R | delay, rising input | logarithmic, V_M from the sweep | logarithmic, V_M from the law |
| R | transition, both edges | power law | saturating |
| L | delay, falling input | logarithmic, V_M from the sweep | root-saturating, V_M from the law |
| L | transition, both edges | gain-limited | saturating |
| SL | delay, rising input | saturating, V_M from the sweep | logarithmic, V_M from the sweep |
| SL | delay, falling input | logarithmic, V_M from the sweep | root-saturating, V_M from the sweep |
| SL | transition, both edges | gain-limited | hypot |

The tables were measured again, so the cells' shares moved with the input as well as with the choice, and the two cannot be told apart from these runs. `reports/cells.md` gives every table's share under the new choice, and `cells.toml` lists the cells that left or joined the model library.

## XOR2xp5 and BUFx8

XOR2xp5 and BUFx8 joined the pool on which each flavour chooses its forms, with their 8 selection points on every side state and on both stages of every two-stage arc. One choice moved. In R, a delay table with a falling input (the cell_rise tables of the inverting cells) now takes V_M from the DC sweep instead of the fitted law, with the logarithmic form as before. Every other choice of R, L and SL is unchanged.

The table compares the worst judged share of every timing group in `reports/cells.md` of commit 86dccc3 (the full set before the two cells) with `prinvo run --cells all` on commit 70cc06e, and lists every table that moved by more than 0.005 of the bound. Only R cell_rise tables moved. MAJIxp5 R, left out of the model library before, now misses its review case by more than it did, and no other table crossed the bound.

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

## INVx2, INVx3, INVx4, INVx6 and INVx8

The inverter sizes of the sized path chains joined the pool of R. One choice moved: a transition table with a rising input (the fall_transition tables of the inverting cells, and the rise_transition tables of the positive-unate groups) now takes the power-law form instead of the gain-limited one. The full set of commit 37ba77c then failed, as it must, because its fresh choice of R differed from `lib/choices/tt/R.toml`. The fresh choice was committed, and `prinvo run --cells all` on the commit that adds this section checked every cell with it. Every table that moved by more than 0.005 of the bound is listed. Most of them came closer to ngspice. MAJIxp5 R from B when A * !C (0.566 to 0.665) and BUFx8 R fall_transition (0.652 to 0.703) moved away from it, the two-stage delay tables moved a little with the modelled edge of their inner node, and none crossed the bound. The five new inverters pass at a worst share of 0.785.

| cell | pin | group | table | share before | share after |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * !B2 | fall_transition | 0.2231 | 0.1529 |
| AOI22xp5_ASAP7_75t_R | A1 | A2 * !B1 * B2 | fall_transition | 0.1962 | 0.1143 |
| AOI22xp5_ASAP7_75t_R | A1 | default | fall_transition | 0.2231 | 0.1529 |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * !B2 | fall_transition | 0.4073 | 0.2671 |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * !B1 * B2 | fall_transition | 0.4181 | 0.2968 |
| AOI22xp5_ASAP7_75t_R | A2 | A1 * B1 * !B2 | fall_transition | 0.4118 | 0.2805 |
| AOI22xp5_ASAP7_75t_R | A2 | default | fall_transition | 0.4073 | 0.2671 |
| AOI22xp5_ASAP7_75t_R | B1 | !A1 * A2 * B2 | fall_transition | 0.2633 | 0.1172 |
| AOI22xp5_ASAP7_75t_R | B1 | default | fall_transition | 0.2633 | 0.1172 |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * !A2 * B1 | fall_transition | 0.5072 | 0.3304 |
| AOI22xp5_ASAP7_75t_R | B2 | !A1 * A2 * B1 | fall_transition | 0.5362 | 0.3785 |
| AOI22xp5_ASAP7_75t_R | B2 | A1 * !A2 * B1 | fall_transition | 0.4970 | 0.3237 |
| AOI22xp5_ASAP7_75t_R | B2 | default | fall_transition | 0.5362 | 0.3785 |
| BUFx8_ASAP7_75t_R | A | default | cell_rise | 0.5300 | 0.5350 |
| BUFx8_ASAP7_75t_R | A | default | fall_transition | 0.6519 | 0.7028 |
| BUFx8_ASAP7_75t_R | A | default | rise_transition | 0.3789 | 0.3073 |
| INVx1_ASAP7_75t_R | A | default | fall_transition | 0.5239 | 0.2703 |
| MAJIxp5_ASAP7_75t_R | A | !B * C | fall_transition | 0.4578 | 0.3663 |
| MAJIxp5_ASAP7_75t_R | A | B * !C | fall_transition | 0.4173 | 0.2797 |
| MAJIxp5_ASAP7_75t_R | A | default | fall_transition | 0.4578 | 0.3663 |
| MAJIxp5_ASAP7_75t_R | B | !A * C | fall_transition | 0.8496 | 0.7842 |
| MAJIxp5_ASAP7_75t_R | B | A * !C | fall_transition | 0.5661 | 0.6648 |
| MAJIxp5_ASAP7_75t_R | B | default | fall_transition | 0.8496 | 0.7842 |
| MAJIxp5_ASAP7_75t_R | C | !A * B | fall_transition | 0.4620 | 0.4205 |
| MAJIxp5_ASAP7_75t_R | C | A * !B | fall_transition | 0.8794 | 0.8501 |
| MAJIxp5_ASAP7_75t_R | C | default | fall_transition | 0.8794 | 0.8501 |
| NAND2xp33_ASAP7_75t_R | A | default | fall_transition | 0.3032 | 0.2691 |
| NAND2xp33_ASAP7_75t_R | B | default | fall_transition | 0.5572 | 0.3563 |
| NAND3xp33_ASAP7_75t_R | A | default | fall_transition | 0.5382 | 0.3628 |
| NAND3xp33_ASAP7_75t_R | B | default | fall_transition | 0.3256 | 0.1746 |
| NAND3xp33_ASAP7_75t_R | C | default | fall_transition | 0.2306 | 0.2102 |
| NOR2xp33_ASAP7_75t_R | A | default | fall_transition | 0.4928 | 0.3675 |
| NOR2xp33_ASAP7_75t_R | B | default | fall_transition | 0.5933 | 0.4077 |
| XOR2xp5_ASAP7_75t_R | A | !B | fall_transition | 0.5040 | 0.2238 |
| XOR2xp5_ASAP7_75t_R | A | B | fall_transition | 0.1823 | 0.1338 |
| XOR2xp5_ASAP7_75t_R | B | !A | cell_rise | 0.3495 | 0.3617 |
| XOR2xp5_ASAP7_75t_R | B | !A | fall_transition | 0.4294 | 0.2017 |
| XOR2xp5_ASAP7_75t_R | B | !A | rise_transition | 0.2800 | 0.2865 |
| XOR2xp5_ASAP7_75t_R | B | A | fall_transition | 0.4242 | 0.2962 |
