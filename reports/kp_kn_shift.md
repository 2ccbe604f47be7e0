# Model tables under the Kp and Kn swap

This report was written by `tests/faults/kp_kn_shift.sh`, which applies `tests/faults/kp_kn_swap.patch` to a copy of commit 349e356 with uncommitted changes. The copy reuses the project's measurements and the forms that its clean build chose, fits the devices with Kp and Kn swapped and fits the arc models of every cell again. Each row gives the largest change of the model's value over the unseen points of one table, and the worst share of the bound against ngspice before and after the swap.

The transition tables move by 0.31 % at most. T is measured on INVx1 as its transition slope over the fitted R, and the R of every other cell is the same Req scaled by its fins and stack factor, so T·R does not change under the swap, and only a slope term that depends on τ apart from T·τ moves with R. The delay tables carry the swap, and `prinvo devices --check` catches it through the fitted on-currents. XOR2xp5 must have every rise and fall delay table out of tolerance under the swap, and the section after the table lists any that stays within it.

| cell | table | largest shift (%) | worst share, clean | worst share, swapped |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (A2 * !B1 * !B2) | 34.45 | 0.324 | 7.325 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (A2 * !B1 * B2) | 34.58 | 0.306 | 7.327 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (A2 * B1 * !B2) | 34.64 | 0.330 | 7.372 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (default) | 34.45 | 0.324 | 7.325 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (A1 * !B1 * !B2) | 33.47 | 0.379 | 7.093 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (A1 * !B1 * B2) | 33.66 | 0.423 | 7.096 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (A1 * B1 * !B2) | 33.83 | 0.373 | 7.171 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (default) | 33.47 | 0.379 | 7.093 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (!A1 * !A2 * B2) | 35.05 | 0.292 | 7.380 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (!A1 * A2 * B2) | 34.89 | 0.307 | 7.322 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (A1 * !A2 * B2) | 35.02 | 0.297 | 7.376 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (default) | 34.89 | 0.307 | 7.322 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (!A1 * !A2 * B1) | 34.36 | 0.448 | 7.190 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (!A1 * A2 * B1) | 34.22 | 0.538 | 7.099 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (A1 * !A2 * B1) | 34.34 | 0.456 | 7.186 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (default) | 34.22 | 0.538 | 7.099 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (A2 * !B1 * !B2) | 11.11 | 0.419 | 2.594 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (A2 * !B1 * B2) | 14.77 | 0.238 | 2.925 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (A2 * B1 * !B2) | 14.59 | 0.252 | 2.888 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (default) | 14.77 | 0.238 | 2.925 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (A1 * !B1 * !B2) | 13.14 | 1.036 | 2.797 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (A1 * !B1 * B2) | 15.52 | 0.600 | 3.098 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (A1 * B1 * !B2) | 15.51 | 0.820 | 3.078 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (default) | 15.52 | 0.600 | 3.098 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (!A1 * !A2 * B2) | 8.93 | 0.303 | 1.622 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (!A1 * A2 * B2) | 11.96 | 0.371 | 2.342 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (A1 * !A2 * B2) | 11.74 | 0.385 | 2.296 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (default) | 11.96 | 0.371 | 2.342 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (!A1 * !A2 * B1) | 10.20 | 0.816 | 1.793 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (!A1 * A2 * B1) | 12.62 | 0.335 | 2.484 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (A1 * !A2 * B1) | 12.51 | 0.468 | 2.448 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (default) | 12.62 | 0.335 | 2.484 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.454 | 0.454 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A1 (A2 * !B1 * B2) | 0.25 | 0.542 | 0.521 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.493 | 0.493 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A1 (default) | 0.25 | 0.542 | 0.521 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.402 | 0.402 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.434 | 0.434 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.408 | 0.408 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A2 (default) | 0.00 | 0.434 | 0.434 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.491 | 0.491 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.524 | 0.524 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.491 | 0.491 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B1 (default) | 0.00 | 0.524 | 0.524 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.408 | 0.408 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.434 | 0.434 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.404 | 0.404 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B2 (default) | 0.00 | 0.434 | 0.434 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.229 | 0.229 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.389 | 0.389 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.417 | 0.417 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A1 (default) | 0.00 | 0.389 | 0.389 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.240 | 0.240 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.419 | 0.419 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.448 | 0.448 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A2 (default) | 0.00 | 0.419 | 0.419 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.397 | 0.397 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.452 | 0.452 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.465 | 0.465 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B1 (default) | 0.00 | 0.452 | 0.452 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.397 | 0.397 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.462 | 0.462 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.473 | 0.473 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B2 (default) | 0.00 | 0.462 | 0.462 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (A2 * !B1 * !B2) | 35.67 | 0.449 | 7.743 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (A2 * !B1 * B2) | 35.88 | 0.405 | 7.726 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (A2 * B1 * !B2) | 35.89 | 0.452 | 7.792 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (default) | 35.67 | 0.449 | 7.743 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (A1 * !B1 * !B2) | 34.86 | 0.494 | 7.553 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (A1 * !B1 * B2) | 35.21 | 0.594 | 7.514 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (A1 * B1 * !B2) | 35.25 | 0.487 | 7.631 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (default) | 34.86 | 0.494 | 7.553 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (!A1 * !A2 * B2) | 36.13 | 0.443 | 7.816 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (!A1 * A2 * B2) | 36.06 | 0.395 | 7.741 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (A1 * !A2 * B2) | 36.09 | 0.449 | 7.810 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (default) | 36.06 | 0.395 | 7.741 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (!A1 * !A2 * B1) | 35.73 | 0.511 | 7.686 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (!A1 * A2 * B1) | 35.66 | 0.570 | 7.555 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (A1 * !A2 * B1) | 35.67 | 0.495 | 7.680 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (default) | 35.66 | 0.570 | 7.555 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (A2 * !B1 * !B2) | 22.98 | 0.533 | 5.006 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (A2 * !B1 * B2) | 23.94 | 0.308 | 4.727 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (A2 * B1 * !B2) | 24.12 | 0.312 | 4.758 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (default) | 23.94 | 0.308 | 4.727 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (A1 * !B1 * !B2) | 22.94 | 0.600 | 5.050 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (A1 * !B1 * B2) | 24.01 | 0.397 | 4.785 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (A1 * B1 * !B2) | 24.13 | 0.428 | 4.812 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (default) | 24.01 | 0.397 | 4.785 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (!A1 * !A2 * B2) | 23.20 | 0.439 | 4.401 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (!A1 * A2 * B2) | 23.03 | 0.489 | 4.531 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (A1 * !A2 * B2) | 23.16 | 0.459 | 4.559 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (default) | 23.03 | 0.489 | 4.531 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (!A1 * !A2 * B1) | 23.25 | 0.542 | 4.459 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (!A1 * A2 * B1) | 23.05 | 0.575 | 4.582 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (A1 * !A2 * B1) | 23.14 | 0.577 | 4.610 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (default) | 23.05 | 0.575 | 4.582 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.325 | 0.325 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.362 | 0.362 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.331 | 0.331 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A1 (default) | 0.00 | 0.362 | 0.362 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.447 | 0.447 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.469 | 0.469 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.448 | 0.448 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A2 (default) | 0.00 | 0.469 | 0.469 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.351 | 0.351 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.385 | 0.385 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.347 | 0.347 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B1 (default) | 0.00 | 0.385 | 0.385 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.458 | 0.458 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.478 | 0.478 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.451 | 0.451 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B2 (default) | 0.00 | 0.478 | 0.478 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.266 | 0.266 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.404 | 0.404 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.422 | 0.422 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A1 (default) | 0.00 | 0.404 | 0.404 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.290 | 0.290 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.423 | 0.423 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.451 | 0.451 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A2 (default) | 0.00 | 0.423 | 0.423 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.531 | 0.531 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.469 | 0.469 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.485 | 0.485 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B1 (default) | 0.00 | 0.469 | 0.469 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.537 | 0.537 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.498 | 0.498 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.518 | 0.518 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B2 (default) | 0.00 | 0.498 | 0.498 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (A2 * !B1 * !B2) | 37.36 | 0.302 | 7.886 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (A2 * !B1 * B2) | 37.36 | 0.309 | 7.897 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (A2 * B1 * !B2) | 37.41 | 0.334 | 7.937 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (default) | 37.36 | 0.302 | 7.886 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (A1 * !B1 * !B2) | 36.14 | 0.305 | 7.510 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (A1 * !B1 * B2) | 36.24 | 0.319 | 7.534 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (A1 * B1 * !B2) | 36.51 | 0.257 | 7.594 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (default) | 36.14 | 0.305 | 7.510 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (!A1 * !A2 * B2) | 38.03 | 0.334 | 7.943 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (!A1 * A2 * B2) | 37.68 | 0.261 | 7.888 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (A1 * !A2 * B2) | 38.02 | 0.296 | 7.934 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (default) | 37.68 | 0.334 | 7.888 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (!A1 * !A2 * B1) | 37.12 | 0.315 | 7.604 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (!A1 * A2 * B1) | 36.84 | 0.344 | 7.538 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (A1 * !A2 * B1) | 37.05 | 0.307 | 7.603 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (default) | 36.84 | 0.344 | 7.538 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (A2 * !B1 * !B2) | 18.53 | 0.477 | 3.963 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (A2 * !B1 * B2) | 20.60 | 0.307 | 4.062 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (A2 * B1 * !B2) | 20.72 | 0.388 | 4.083 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (default) | 20.60 | 0.307 | 4.062 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (A1 * !B1 * !B2) | 17.69 | 0.685 | 3.839 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (A1 * !B1 * B2) | 19.86 | 0.519 | 3.978 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (A1 * B1 * !B2) | 20.02 | 0.639 | 4.012 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (default) | 19.86 | 0.519 | 3.978 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (!A1 * !A2 * B2) | 17.32 | 0.482 | 3.344 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (!A1 * A2 * B2) | 18.90 | 0.258 | 3.668 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (A1 * !A2 * B2) | 19.02 | 0.381 | 3.676 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (default) | 18.90 | 0.258 | 3.668 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (!A1 * !A2 * B1) | 16.55 | 0.799 | 3.196 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (!A1 * A2 * B1) | 18.24 | 0.570 | 3.576 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (A1 * !A2 * B1) | 18.42 | 0.751 | 3.590 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (default) | 18.24 | 0.570 | 3.576 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.861 | 0.861 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.878 | 0.878 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.892 | 0.892 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A1 (default) | 0.00 | 0.878 | 0.878 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.705 | 0.705 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.476 | 0.476 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.536 | 0.536 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A2 (default) | 0.00 | 0.476 | 0.476 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.956 | 0.956 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.959 | 0.959 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.950 | 0.950 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B1 (default) | 0.00 | 0.959 | 0.959 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.953 | 0.953 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.767 | 0.767 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B2 (A1 * !A2 * B1) | 0.00 | 1.003 | 1.003 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B2 (default) | 0.00 | 0.767 | 0.767 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.466 | 0.466 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.703 | 0.703 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.758 | 0.758 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A1 (default) | 0.00 | 0.703 | 0.703 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.470 | 0.470 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.703 | 0.703 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.757 | 0.757 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A2 (default) | 0.00 | 0.703 | 0.703 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.657 | 0.657 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.468 | 0.468 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.488 | 0.488 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B1 (default) | 0.00 | 0.468 | 0.468 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B2 (!A1 * !A2 * B1) | 0.00 | 1.043 | 1.043 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.721 | 0.721 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.764 | 0.764 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B2 (default) | 0.00 | 0.721 | 0.721 |
| BUFx8_ASAP7_75t_L | cell_fall from A (default) | 28.20 | 0.848 | 5.715 |
| BUFx8_ASAP7_75t_L | cell_rise from A (default) | 8.27 | 0.711 | 1.979 |
| BUFx8_ASAP7_75t_L | fall_transition from A (default) | 0.08 | 0.936 | 0.933 |
| BUFx8_ASAP7_75t_L | rise_transition from A (default) | 0.05 | 0.799 | 0.809 |
| BUFx8_ASAP7_75t_R | cell_fall from A (default) | 29.92 | 0.925 | 6.251 |
| BUFx8_ASAP7_75t_R | cell_rise from A (default) | 6.62 | 0.466 | 1.321 |
| BUFx8_ASAP7_75t_R | fall_transition from A (default) | 0.04 | 0.858 | 0.856 |
| BUFx8_ASAP7_75t_R | rise_transition from A (default) | 0.04 | 1.050 | 1.059 |
| BUFx8_ASAP7_75t_SL | cell_fall from A (default) | 30.64 | 0.800 | 6.116 |
| BUFx8_ASAP7_75t_SL | cell_rise from A (default) | 11.12 | 0.675 | 2.545 |
| BUFx8_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 1.289 | 1.289 |
| BUFx8_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.430 | 0.430 |
| INVx1_ASAP7_75t_L | cell_fall from A (default) | 35.63 | 0.511 | 7.561 |
| INVx1_ASAP7_75t_L | cell_rise from A (default) | 11.00 | 0.399 | 2.096 |
| INVx1_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.450 | 0.450 |
| INVx1_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.444 | 0.444 |
| INVx1_ASAP7_75t_R | cell_fall from A (default) | 36.97 | 0.619 | 8.041 |
| INVx1_ASAP7_75t_R | cell_rise from A (default) | 24.90 | 0.606 | 4.925 |
| INVx1_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.486 | 0.486 |
| INVx1_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.541 | 0.541 |
| INVx1_ASAP7_75t_SL | cell_fall from A (default) | 38.48 | 0.269 | 8.035 |
| INVx1_ASAP7_75t_SL | cell_rise from A (default) | 17.78 | 0.691 | 3.413 |
| INVx1_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 1.442 | 1.442 |
| INVx1_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 1.391 | 1.391 |
| MAJIxp5_ASAP7_75t_L | cell_fall from A (!B * C) | 33.71 | 0.479 | 6.716 |
| MAJIxp5_ASAP7_75t_L | cell_fall from A (B * !C) | 34.24 | 0.640 | 6.692 |
| MAJIxp5_ASAP7_75t_L | cell_fall from A (default) | 33.71 | 0.479 | 6.716 |
| MAJIxp5_ASAP7_75t_L | cell_fall from B (!A * C) | 32.69 | 0.490 | 6.744 |
| MAJIxp5_ASAP7_75t_L | cell_fall from B (A * !C) | 33.94 | 0.605 | 6.782 |
| MAJIxp5_ASAP7_75t_L | cell_fall from B (default) | 32.69 | 0.490 | 6.744 |
| MAJIxp5_ASAP7_75t_L | cell_fall from C (!A * B) | 34.23 | 0.297 | 7.245 |
| MAJIxp5_ASAP7_75t_L | cell_fall from C (A * !B) | 33.68 | 0.287 | 6.892 |
| MAJIxp5_ASAP7_75t_L | cell_fall from C (default) | 33.68 | 0.208 | 6.892 |
| MAJIxp5_ASAP7_75t_L | cell_rise from A (!B * C) | 12.08 | 0.387 | 2.645 |
| MAJIxp5_ASAP7_75t_L | cell_rise from A (B * !C) | 12.67 | 0.356 | 2.671 |
| MAJIxp5_ASAP7_75t_L | cell_rise from A (default) | 12.67 | 0.356 | 2.671 |
| MAJIxp5_ASAP7_75t_L | cell_rise from B (!A * C) | 16.95 | 1.004 | 3.521 |
| MAJIxp5_ASAP7_75t_L | cell_rise from B (A * !C) | 12.94 | 0.572 | 2.667 |
| MAJIxp5_ASAP7_75t_L | cell_rise from B (default) | 12.94 | 0.572 | 2.667 |
| MAJIxp5_ASAP7_75t_L | cell_rise from C (!A * B) | 15.03 | 0.244 | 3.176 |
| MAJIxp5_ASAP7_75t_L | cell_rise from C (A * !B) | 14.92 | 0.302 | 3.003 |
| MAJIxp5_ASAP7_75t_L | cell_rise from C (default) | 14.92 | 0.302 | 3.143 |
| MAJIxp5_ASAP7_75t_L | fall_transition from A (!B * C) | 0.00 | 0.324 | 0.324 |
| MAJIxp5_ASAP7_75t_L | fall_transition from A (B * !C) | 0.00 | 0.222 | 0.222 |
| MAJIxp5_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.222 | 0.222 |
| MAJIxp5_ASAP7_75t_L | fall_transition from B (!A * C) | 0.00 | 0.402 | 0.402 |
| MAJIxp5_ASAP7_75t_L | fall_transition from B (A * !C) | 0.18 | 0.278 | 0.306 |
| MAJIxp5_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.334 | 0.334 |
| MAJIxp5_ASAP7_75t_L | fall_transition from C (!A * B) | 0.17 | 0.484 | 0.471 |
| MAJIxp5_ASAP7_75t_L | fall_transition from C (A * !B) | 0.31 | 0.305 | 0.287 |
| MAJIxp5_ASAP7_75t_L | fall_transition from C (default) | 0.17 | 0.464 | 0.453 |
| MAJIxp5_ASAP7_75t_L | rise_transition from A (!B * C) | 0.00 | 0.268 | 0.268 |
| MAJIxp5_ASAP7_75t_L | rise_transition from A (B * !C) | 0.00 | 0.222 | 0.222 |
| MAJIxp5_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.268 | 0.268 |
| MAJIxp5_ASAP7_75t_L | rise_transition from B (!A * C) | 0.00 | 0.283 | 0.283 |
| MAJIxp5_ASAP7_75t_L | rise_transition from B (A * !C) | 0.00 | 0.433 | 0.433 |
| MAJIxp5_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.343 | 0.343 |
| MAJIxp5_ASAP7_75t_L | rise_transition from C (!A * B) | 0.00 | 0.237 | 0.237 |
| MAJIxp5_ASAP7_75t_L | rise_transition from C (A * !B) | 0.00 | 0.386 | 0.386 |
| MAJIxp5_ASAP7_75t_L | rise_transition from C (default) | 0.00 | 0.386 | 0.386 |
| MAJIxp5_ASAP7_75t_R | cell_fall from A (!B * C) | 35.06 | 0.515 | 7.198 |
| MAJIxp5_ASAP7_75t_R | cell_fall from A (B * !C) | 35.68 | 0.611 | 7.154 |
| MAJIxp5_ASAP7_75t_R | cell_fall from A (default) | 35.06 | 0.515 | 7.198 |
| MAJIxp5_ASAP7_75t_R | cell_fall from B (!A * C) | 34.10 | 0.607 | 7.266 |
| MAJIxp5_ASAP7_75t_R | cell_fall from B (A * !C) | 35.03 | 0.451 | 7.231 |
| MAJIxp5_ASAP7_75t_R | cell_fall from B (default) | 34.10 | 0.607 | 7.266 |
| MAJIxp5_ASAP7_75t_R | cell_fall from C (!A * B) | 35.49 | 0.411 | 7.655 |
| MAJIxp5_ASAP7_75t_R | cell_fall from C (A * !B) | 35.12 | 0.224 | 7.312 |
| MAJIxp5_ASAP7_75t_R | cell_fall from C (default) | 35.12 | 0.224 | 7.312 |
| MAJIxp5_ASAP7_75t_R | cell_rise from A (!B * C) | 23.06 | 0.670 | 4.830 |
| MAJIxp5_ASAP7_75t_R | cell_rise from A (B * !C) | 22.75 | 0.625 | 4.684 |
| MAJIxp5_ASAP7_75t_R | cell_rise from A (default) | 22.75 | 0.625 | 4.684 |
| MAJIxp5_ASAP7_75t_R | cell_rise from B (!A * C) | 22.74 | 0.622 | 4.791 |
| MAJIxp5_ASAP7_75t_R | cell_rise from B (A * !C) | 20.99 | 0.704 | 4.238 |
| MAJIxp5_ASAP7_75t_R | cell_rise from B (default) | 20.99 | 0.704 | 4.238 |
| MAJIxp5_ASAP7_75t_R | cell_rise from C (!A * B) | 23.22 | 0.380 | 4.755 |
| MAJIxp5_ASAP7_75t_R | cell_rise from C (A * !B) | 23.62 | 0.351 | 4.704 |
| MAJIxp5_ASAP7_75t_R | cell_rise from C (default) | 23.42 | 0.380 | 4.755 |
| MAJIxp5_ASAP7_75t_R | fall_transition from A (!B * C) | 0.00 | 0.278 | 0.278 |
| MAJIxp5_ASAP7_75t_R | fall_transition from A (B * !C) | 0.00 | 0.222 | 0.222 |
| MAJIxp5_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.222 | 0.222 |
| MAJIxp5_ASAP7_75t_R | fall_transition from B (!A * C) | 0.00 | 0.431 | 0.431 |
| MAJIxp5_ASAP7_75t_R | fall_transition from B (A * !C) | 0.00 | 0.431 | 0.431 |
| MAJIxp5_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.309 | 0.309 |
| MAJIxp5_ASAP7_75t_R | fall_transition from C (!A * B) | 0.00 | 0.313 | 0.313 |
| MAJIxp5_ASAP7_75t_R | fall_transition from C (A * !B) | 0.00 | 0.322 | 0.322 |
| MAJIxp5_ASAP7_75t_R | fall_transition from C (default) | 0.00 | 0.313 | 0.313 |
| MAJIxp5_ASAP7_75t_R | rise_transition from A (!B * C) | 0.00 | 0.384 | 0.384 |
| MAJIxp5_ASAP7_75t_R | rise_transition from A (B * !C) | 0.00 | 0.337 | 0.337 |
| MAJIxp5_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.384 | 0.384 |
| MAJIxp5_ASAP7_75t_R | rise_transition from B (!A * C) | 0.00 | 0.265 | 0.265 |
| MAJIxp5_ASAP7_75t_R | rise_transition from B (A * !C) | 0.00 | 0.500 | 0.500 |
| MAJIxp5_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.500 | 0.500 |
| MAJIxp5_ASAP7_75t_R | rise_transition from C (!A * B) | 0.00 | 0.242 | 0.242 |
| MAJIxp5_ASAP7_75t_R | rise_transition from C (A * !B) | 0.00 | 0.389 | 0.389 |
| MAJIxp5_ASAP7_75t_R | rise_transition from C (default) | 0.00 | 0.389 | 0.389 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from A (!B * C) | 36.36 | 0.352 | 7.120 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from A (B * !C) | 36.77 | 0.399 | 7.142 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from A (default) | 36.36 | 0.352 | 7.120 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from B (!A * C) | 35.17 | 0.433 | 7.154 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from B (A * !C) | 37.00 | 0.514 | 7.288 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from B (default) | 35.17 | 0.433 | 7.154 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from C (!A * B) | 36.97 | 0.389 | 7.804 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from C (A * !B) | 36.59 | 0.383 | 7.430 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from C (default) | 36.59 | 0.383 | 7.430 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from A (!B * C) | 17.80 | 0.466 | 3.727 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from A (B * !C) | 18.32 | 0.593 | 3.756 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from A (default) | 18.32 | 0.593 | 3.756 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from B (!A * C) | 20.93 | 0.802 | 4.473 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from B (A * !C) | 19.92 | 0.562 | 3.946 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from B (default) | 19.92 | 0.562 | 3.946 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from C (!A * B) | 20.92 | 0.410 | 4.341 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from C (A * !B) | 20.76 | 0.403 | 4.139 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from C (default) | 20.76 | 0.403 | 4.298 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from A (!B * C) | 0.00 | 0.967 | 0.967 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from A (B * !C) | 0.00 | 0.759 | 0.759 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.759 | 0.759 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from B (!A * C) | 0.00 | 0.596 | 0.596 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from B (A * !C) | 0.00 | 0.750 | 0.750 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 0.596 | 0.596 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from C (!A * B) | 0.00 | 0.803 | 0.803 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from C (A * !B) | 0.00 | 0.895 | 0.895 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from C (default) | 0.00 | 0.773 | 0.773 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from A (!B * C) | 0.00 | 0.586 | 0.586 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from A (B * !C) | 0.00 | 0.762 | 0.762 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.586 | 0.586 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from B (!A * C) | 0.00 | 0.498 | 0.498 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from B (A * !C) | 0.00 | 0.496 | 0.496 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.496 | 0.496 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from C (!A * B) | 0.00 | 0.582 | 0.582 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from C (A * !B) | 0.00 | 0.738 | 0.738 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from C (default) | 0.00 | 0.691 | 0.691 |
| NAND2xp33_ASAP7_75t_L | cell_fall from A (default) | 36.24 | 0.410 | 7.790 |
| NAND2xp33_ASAP7_75t_L | cell_fall from B (default) | 35.83 | 0.420 | 7.678 |
| NAND2xp33_ASAP7_75t_L | cell_rise from A (default) | 15.21 | 0.265 | 2.940 |
| NAND2xp33_ASAP7_75t_L | cell_rise from B (default) | 15.72 | 0.558 | 3.050 |
| NAND2xp33_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.566 | 0.566 |
| NAND2xp33_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.474 | 0.474 |
| NAND2xp33_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.560 | 0.560 |
| NAND2xp33_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.603 | 0.603 |
| NAND2xp33_ASAP7_75t_R | cell_fall from A (default) | 37.54 | 0.528 | 8.222 |
| NAND2xp33_ASAP7_75t_R | cell_fall from B (default) | 37.24 | 0.515 | 8.146 |
| NAND2xp33_ASAP7_75t_R | cell_rise from A (default) | 24.92 | 0.388 | 4.888 |
| NAND2xp33_ASAP7_75t_R | cell_rise from B (default) | 24.81 | 0.507 | 4.902 |
| NAND2xp33_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.462 | 0.462 |
| NAND2xp33_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.469 | 0.469 |
| NAND2xp33_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.708 | 0.708 |
| NAND2xp33_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.729 | 0.729 |
| NAND2xp33_ASAP7_75t_SL | cell_fall from A (default) | 39.30 | 0.388 | 8.344 |
| NAND2xp33_ASAP7_75t_SL | cell_fall from B (default) | 38.62 | 0.351 | 8.142 |
| NAND2xp33_ASAP7_75t_SL | cell_rise from A (default) | 20.57 | 0.268 | 3.979 |
| NAND2xp33_ASAP7_75t_SL | cell_rise from B (default) | 20.18 | 0.471 | 3.936 |
| NAND2xp33_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.887 | 0.887 |
| NAND2xp33_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 1.022 | 1.022 |
| NAND2xp33_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.711 | 0.711 |
| NAND2xp33_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.901 | 0.901 |
| NAND3xp33_ASAP7_75t_L | cell_fall from A (default) | 35.16 | 0.405 | 7.466 |
| NAND3xp33_ASAP7_75t_L | cell_fall from B (default) | 35.37 | 0.379 | 7.587 |
| NAND3xp33_ASAP7_75t_L | cell_fall from C (default) | 35.83 | 0.379 | 7.681 |
| NAND3xp33_ASAP7_75t_L | cell_rise from A (default) | 10.43 | 0.883 | 1.853 |
| NAND3xp33_ASAP7_75t_L | cell_rise from B (default) | 9.55 | 0.377 | 1.766 |
| NAND3xp33_ASAP7_75t_L | cell_rise from C (default) | 8.95 | 0.224 | 1.730 |
| NAND3xp33_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.430 | 0.430 |
| NAND3xp33_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.535 | 0.535 |
| NAND3xp33_ASAP7_75t_L | fall_transition from C (default) | 0.21 | 0.790 | 0.777 |
| NAND3xp33_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.537 | 0.537 |
| NAND3xp33_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.476 | 0.476 |
| NAND3xp33_ASAP7_75t_L | rise_transition from C (default) | 0.00 | 0.497 | 0.497 |
| NAND3xp33_ASAP7_75t_R | cell_fall from A (default) | 36.54 | 0.493 | 7.942 |
| NAND3xp33_ASAP7_75t_R | cell_fall from B (default) | 36.68 | 0.516 | 8.041 |
| NAND3xp33_ASAP7_75t_R | cell_fall from C (default) | 37.04 | 0.498 | 8.092 |
| NAND3xp33_ASAP7_75t_R | cell_rise from A (default) | 23.47 | 0.594 | 4.601 |
| NAND3xp33_ASAP7_75t_R | cell_rise from B (default) | 23.40 | 0.573 | 4.564 |
| NAND3xp33_ASAP7_75t_R | cell_rise from C (default) | 23.22 | 0.558 | 4.549 |
| NAND3xp33_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.435 | 0.435 |
| NAND3xp33_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.464 | 0.464 |
| NAND3xp33_ASAP7_75t_R | fall_transition from C (default) | 0.15 | 0.422 | 0.414 |
| NAND3xp33_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.576 | 0.576 |
| NAND3xp33_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.517 | 0.517 |
| NAND3xp33_ASAP7_75t_R | rise_transition from C (default) | 0.00 | 0.525 | 0.525 |
| NAND3xp33_ASAP7_75t_SL | cell_fall from A (default) | 37.97 | 0.329 | 7.906 |
| NAND3xp33_ASAP7_75t_SL | cell_fall from B (default) | 38.43 | 0.423 | 8.119 |
| NAND3xp33_ASAP7_75t_SL | cell_fall from C (default) | 38.94 | 0.502 | 8.261 |
| NAND3xp33_ASAP7_75t_SL | cell_rise from A (default) | 16.34 | 0.850 | 3.082 |
| NAND3xp33_ASAP7_75t_SL | cell_rise from B (default) | 16.86 | 0.548 | 3.201 |
| NAND3xp33_ASAP7_75t_SL | cell_rise from C (default) | 17.82 | 0.384 | 3.419 |
| NAND3xp33_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.586 | 0.586 |
| NAND3xp33_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 0.871 | 0.871 |
| NAND3xp33_ASAP7_75t_SL | fall_transition from C (default) | 0.00 | 0.772 | 0.772 |
| NAND3xp33_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 1.080 | 1.080 |
| NAND3xp33_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.742 | 0.742 |
| NAND3xp33_ASAP7_75t_SL | rise_transition from C (default) | 0.00 | 0.541 | 0.541 |
| NOR2xp33_ASAP7_75t_L | cell_fall from A (default) | 35.61 | 0.400 | 7.655 |
| NOR2xp33_ASAP7_75t_L | cell_fall from B (default) | 35.88 | 0.483 | 7.644 |
| NOR2xp33_ASAP7_75t_L | cell_rise from A (default) | 16.17 | 0.349 | 3.152 |
| NOR2xp33_ASAP7_75t_L | cell_rise from B (default) | 13.93 | 0.288 | 2.690 |
| NOR2xp33_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.466 | 0.466 |
| NOR2xp33_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.468 | 0.468 |
| NOR2xp33_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.551 | 0.551 |
| NOR2xp33_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.513 | 0.513 |
| NOR2xp33_ASAP7_75t_R | cell_fall from A (default) | 36.98 | 0.513 | 8.097 |
| NOR2xp33_ASAP7_75t_R | cell_fall from B (default) | 37.20 | 0.507 | 8.103 |
| NOR2xp33_ASAP7_75t_R | cell_rise from A (default) | 25.97 | 0.349 | 5.100 |
| NOR2xp33_ASAP7_75t_R | cell_rise from B (default) | 25.33 | 0.455 | 4.976 |
| NOR2xp33_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.574 | 0.574 |
| NOR2xp33_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.597 | 0.597 |
| NOR2xp33_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.535 | 0.535 |
| NOR2xp33_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.596 | 0.596 |
| NOR2xp33_ASAP7_75t_SL | cell_fall from A (default) | 38.48 | 0.328 | 8.137 |
| NOR2xp33_ASAP7_75t_SL | cell_fall from B (default) | 38.79 | 0.384 | 8.118 |
| NOR2xp33_ASAP7_75t_SL | cell_rise from A (default) | 21.54 | 0.672 | 4.188 |
| NOR2xp33_ASAP7_75t_SL | cell_rise from B (default) | 19.85 | 0.740 | 3.799 |
| NOR2xp33_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.565 | 0.565 |
| NOR2xp33_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 0.983 | 0.983 |
| NOR2xp33_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.770 | 0.770 |
| NOR2xp33_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.826 | 0.826 |
| XOR2xp5_ASAP7_75t_L | cell_fall from A (!B) | 27.62 | 0.852 | 5.909 |
| XOR2xp5_ASAP7_75t_L | cell_fall from A (B) | 34.60 | 0.313 | 7.342 |
| XOR2xp5_ASAP7_75t_L | cell_fall from B (!A) | 27.70 | 0.927 | 5.924 |
| XOR2xp5_ASAP7_75t_L | cell_fall from B (A) | 33.73 | 0.374 | 7.115 |
| XOR2xp5_ASAP7_75t_L | cell_rise from A (!B) | 13.98 | 0.358 | 2.823 |
| XOR2xp5_ASAP7_75t_L | cell_rise from A (B) | 14.71 | 0.287 | 2.950 |
| XOR2xp5_ASAP7_75t_L | cell_rise from B (!A) | 15.49 | 0.243 | 2.976 |
| XOR2xp5_ASAP7_75t_L | cell_rise from B (A) | 15.56 | 0.773 | 3.127 |
| XOR2xp5_ASAP7_75t_L | fall_transition from A (!B) | 0.04 | 0.705 | 0.703 |
| XOR2xp5_ASAP7_75t_L | fall_transition from A (B) | 0.00 | 0.483 | 0.483 |
| XOR2xp5_ASAP7_75t_L | fall_transition from B (!A) | 0.05 | 0.854 | 0.851 |
| XOR2xp5_ASAP7_75t_L | fall_transition from B (A) | 0.00 | 0.402 | 0.402 |
| XOR2xp5_ASAP7_75t_L | rise_transition from A (!B) | 0.01 | 0.964 | 0.966 |
| XOR2xp5_ASAP7_75t_L | rise_transition from A (B) | 0.00 | 0.410 | 0.410 |
| XOR2xp5_ASAP7_75t_L | rise_transition from B (!A) | 0.01 | 0.967 | 0.968 |
| XOR2xp5_ASAP7_75t_L | rise_transition from B (A) | 0.00 | 0.443 | 0.443 |
| XOR2xp5_ASAP7_75t_R | cell_fall from A (!B) | 29.00 | 0.694 | 6.173 |
| XOR2xp5_ASAP7_75t_R | cell_fall from A (B) | 35.85 | 0.440 | 7.767 |
| XOR2xp5_ASAP7_75t_R | cell_fall from B (!A) | 29.07 | 0.759 | 6.210 |
| XOR2xp5_ASAP7_75t_R | cell_fall from B (A) | 35.15 | 0.494 | 7.583 |
| XOR2xp5_ASAP7_75t_R | cell_rise from A (!B) | 7.15 | 0.409 | 1.425 |
| XOR2xp5_ASAP7_75t_R | cell_rise from A (B) | 23.86 | 0.333 | 4.737 |
| XOR2xp5_ASAP7_75t_R | cell_rise from B (!A) | 8.55 | 0.371 | 1.547 |
| XOR2xp5_ASAP7_75t_R | cell_rise from B (A) | 23.92 | 0.455 | 4.801 |
| XOR2xp5_ASAP7_75t_R | fall_transition from A (!B) | 0.03 | 0.653 | 0.652 |
| XOR2xp5_ASAP7_75t_R | fall_transition from A (B) | 0.00 | 0.353 | 0.353 |
| XOR2xp5_ASAP7_75t_R | fall_transition from B (!A) | 0.04 | 0.801 | 0.799 |
| XOR2xp5_ASAP7_75t_R | fall_transition from B (A) | 0.00 | 0.448 | 0.448 |
| XOR2xp5_ASAP7_75t_R | rise_transition from A (!B) | 0.01 | 1.015 | 1.016 |
| XOR2xp5_ASAP7_75t_R | rise_transition from A (B) | 0.00 | 0.414 | 0.414 |
| XOR2xp5_ASAP7_75t_R | rise_transition from B (!A) | 0.00 | 0.998 | 0.999 |
| XOR2xp5_ASAP7_75t_R | rise_transition from B (A) | 0.00 | 0.437 | 0.437 |
| XOR2xp5_ASAP7_75t_SL | cell_fall from A (!B) | 30.22 | 0.721 | 6.541 |
| XOR2xp5_ASAP7_75t_SL | cell_fall from A (B) | 37.38 | 0.308 | 7.900 |
| XOR2xp5_ASAP7_75t_SL | cell_fall from B (!A) | 30.39 | 0.712 | 6.516 |
| XOR2xp5_ASAP7_75t_SL | cell_fall from B (A) | 36.40 | 0.247 | 7.526 |
| XOR2xp5_ASAP7_75t_SL | cell_rise from A (!B) | 17.79 | 0.250 | 3.535 |
| XOR2xp5_ASAP7_75t_SL | cell_rise from A (B) | 20.72 | 0.397 | 4.117 |
| XOR2xp5_ASAP7_75t_SL | cell_rise from B (!A) | 19.18 | 0.296 | 3.659 |
| XOR2xp5_ASAP7_75t_SL | cell_rise from B (A) | 19.98 | 0.621 | 4.033 |
| XOR2xp5_ASAP7_75t_SL | fall_transition from A (!B) | 0.00 | 0.734 | 0.734 |
| XOR2xp5_ASAP7_75t_SL | fall_transition from A (B) | 0.00 | 0.868 | 0.868 |
| XOR2xp5_ASAP7_75t_SL | fall_transition from B (!A) | 0.00 | 0.730 | 0.730 |
| XOR2xp5_ASAP7_75t_SL | fall_transition from B (A) | 0.00 | 0.481 | 0.481 |
| XOR2xp5_ASAP7_75t_SL | rise_transition from A (!B) | 0.00 | 0.316 | 0.316 |
| XOR2xp5_ASAP7_75t_SL | rise_transition from A (B) | 0.00 | 0.715 | 0.715 |
| XOR2xp5_ASAP7_75t_SL | rise_transition from B (!A) | 0.00 | 0.385 | 0.385 |
| XOR2xp5_ASAP7_75t_SL | rise_transition from B (A) | 0.00 | 0.722 | 0.722 |

## XOR2xp5 delay tables within tolerance under the swap

None: every XOR2xp5 cell_rise and cell_fall table misses the bound under the swap.
