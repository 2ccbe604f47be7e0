# Model tables under the Kp and Kn swap

This report was written by `tests/faults/kp_kn_shift.sh`, which applies `tests/faults/kp_kn_swap.patch` to a copy of commit e4d7eeb with uncommitted changes. The copy reuses the project's measurements and the forms that its clean build chose, fits the devices with Kp and Kn swapped and fits the arc models of every cell again. Each row gives the largest change of the model's value over the unseen points of one table, and the worst share of the bound against ngspice before and after the swap.

The transition tables do not move on any cell. T is measured on INVx1 as its transition slope over the fitted R, and the R of every other cell is the same Req scaled by its fins and stack factor, so T·R does not change under the swap. The delay tables carry the swap, and `prinvo devices --check` catches it through the fitted on-currents. XOR2xp5 must have every rise and fall delay table out of tolerance under the swap, and the section after the table lists any that stays within it.

| cell | table | largest shift (%) | worst share, clean | worst share, swapped |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (A2 * !B1 * !B2) | 34.21 | 0.474 | 7.465 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (A2 * !B1 * B2) | 34.33 | 0.450 | 7.466 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (A2 * B1 * !B2) | 34.45 | 0.489 | 7.513 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (default) | 34.21 | 0.474 | 7.465 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (A1 * !B1 * !B2) | 33.62 | 0.588 | 7.324 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (A1 * !B1 * B2) | 33.81 | 0.548 | 7.324 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (A1 * B1 * !B2) | 34.00 | 0.604 | 7.367 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (default) | 33.62 | 0.588 | 7.324 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (!A1 * !A2 * B2) | 34.98 | 0.452 | 7.524 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (!A1 * A2 * B2) | 34.78 | 0.403 | 7.463 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (A1 * !A2 * B2) | 34.96 | 0.461 | 7.520 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (default) | 34.78 | 0.403 | 7.463 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (!A1 * !A2 * B1) | 34.52 | 0.578 | 7.382 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (!A1 * A2 * B1) | 34.35 | 0.492 | 7.326 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (A1 * !A2 * B1) | 34.49 | 0.587 | 7.380 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (default) | 34.35 | 0.492 | 7.326 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (A2 * !B1 * !B2) | 21.59 | 0.496 | 4.707 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (A2 * !B1 * B2) | 22.56 | 0.150 | 4.464 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (A2 * B1 * !B2) | 22.63 | 0.152 | 4.478 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (default) | 22.56 | 0.150 | 4.464 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (A1 * !B1 * !B2) | 22.67 | 0.598 | 4.996 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (A1 * !B1 * B2) | 23.70 | 0.268 | 4.758 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (A1 * B1 * !B2) | 23.80 | 0.359 | 4.787 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (default) | 23.70 | 0.268 | 4.758 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (!A1 * !A2 * B2) | 22.39 | 0.393 | 4.346 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (!A1 * A2 * B2) | 22.63 | 0.323 | 4.453 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (A1 * !A2 * B2) | 22.71 | 0.337 | 4.472 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (default) | 22.63 | 0.323 | 4.453 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (!A1 * !A2 * B1) | 23.00 | 0.348 | 4.533 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (!A1 * A2 * B1) | 23.34 | 0.312 | 4.659 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (A1 * !A2 * B1) | 23.42 | 0.375 | 4.687 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (default) | 23.34 | 0.312 | 4.659 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.315 | 0.315 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.304 | 0.304 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.363 | 0.363 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A1 (default) | 0.00 | 0.315 | 0.315 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.286 | 0.286 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.467 | 0.467 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.379 | 0.379 |
| AOI22xp5_ASAP7_75t_L | fall_transition from A2 (default) | 0.00 | 0.286 | 0.286 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.416 | 0.416 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.338 | 0.338 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.417 | 0.417 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B1 (default) | 0.00 | 0.338 | 0.338 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.510 | 0.510 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.430 | 0.430 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.518 | 0.518 |
| AOI22xp5_ASAP7_75t_L | fall_transition from B2 (default) | 0.00 | 0.430 | 0.430 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.277 | 0.277 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.242 | 0.242 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.250 | 0.250 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A1 (default) | 0.00 | 0.242 | 0.242 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.329 | 0.329 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.291 | 0.291 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.290 | 0.290 |
| AOI22xp5_ASAP7_75t_L | rise_transition from A2 (default) | 0.00 | 0.291 | 0.291 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.274 | 0.274 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.359 | 0.359 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.384 | 0.384 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B1 (default) | 0.00 | 0.359 | 0.359 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.268 | 0.268 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.444 | 0.444 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.435 | 0.435 |
| AOI22xp5_ASAP7_75t_L | rise_transition from B2 (default) | 0.00 | 0.444 | 0.444 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (A2 * !B1 * !B2) | 35.62 | 0.554 | 7.874 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (A2 * !B1 * B2) | 35.83 | 0.510 | 7.858 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (A2 * B1 * !B2) | 35.83 | 0.558 | 7.924 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (default) | 35.62 | 0.554 | 7.874 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (A1 * !B1 * !B2) | 35.05 | 0.599 | 7.797 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (A1 * !B1 * B2) | 35.40 | 0.549 | 7.779 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (A1 * B1 * !B2) | 35.45 | 0.604 | 7.845 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (default) | 35.05 | 0.599 | 7.797 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (!A1 * !A2 * B2) | 36.10 | 0.544 | 7.949 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (!A1 * A2 * B2) | 36.06 | 0.486 | 7.873 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (A1 * !A2 * B2) | 36.07 | 0.541 | 7.943 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (default) | 36.06 | 0.486 | 7.873 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (!A1 * !A2 * B1) | 35.96 | 0.588 | 7.870 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (!A1 * A2 * B1) | 35.89 | 0.524 | 7.795 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (A1 * !A2 * B1) | 35.92 | 0.586 | 7.865 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (default) | 35.89 | 0.524 | 7.795 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (A2 * !B1 * !B2) | 24.40 | 0.481 | 5.243 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (A2 * !B1 * B2) | 24.87 | 0.335 | 4.887 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (A2 * B1 * !B2) | 25.11 | 0.345 | 4.929 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (default) | 24.87 | 0.335 | 4.887 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (A1 * !B1 * !B2) | 24.51 | 0.553 | 5.319 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (A1 * !B1 * B2) | 25.03 | 0.406 | 4.965 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (A1 * B1 * !B2) | 25.25 | 0.473 | 5.011 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (default) | 25.03 | 0.406 | 4.965 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (!A1 * !A2 * B2) | 24.72 | 0.534 | 4.655 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (!A1 * A2 * B2) | 24.83 | 0.557 | 4.868 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (A1 * !A2 * B2) | 25.06 | 0.575 | 4.912 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (default) | 24.83 | 0.557 | 4.868 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (!A1 * !A2 * B1) | 24.87 | 0.578 | 4.737 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (!A1 * A2 * B1) | 24.98 | 0.673 | 4.945 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (A1 * !A2 * B1) | 25.20 | 0.728 | 4.995 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (default) | 24.98 | 0.673 | 4.945 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.223 | 0.223 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.188 | 0.188 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.180 | 0.180 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A1 (default) | 0.00 | 0.223 | 0.223 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.393 | 0.393 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.404 | 0.404 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.397 | 0.397 |
| AOI22xp5_ASAP7_75t_R | fall_transition from A2 (default) | 0.00 | 0.393 | 0.393 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.209 | 0.209 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.254 | 0.254 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.206 | 0.206 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B1 (default) | 0.00 | 0.254 | 0.254 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.493 | 0.493 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.531 | 0.531 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.481 | 0.481 |
| AOI22xp5_ASAP7_75t_R | fall_transition from B2 (default) | 0.00 | 0.531 | 0.531 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.286 | 0.286 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.300 | 0.300 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.242 | 0.242 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A1 (default) | 0.00 | 0.300 | 0.300 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.246 | 0.246 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.273 | 0.273 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.180 | 0.180 |
| AOI22xp5_ASAP7_75t_R | rise_transition from A2 (default) | 0.00 | 0.273 | 0.273 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.364 | 0.364 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.434 | 0.434 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.346 | 0.346 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B1 (default) | 0.00 | 0.434 | 0.434 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.432 | 0.432 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.400 | 0.400 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.449 | 0.449 |
| AOI22xp5_ASAP7_75t_R | rise_transition from B2 (default) | 0.00 | 0.400 | 0.400 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (A2 * !B1 * !B2) | 37.55 | 0.409 | 8.055 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (A2 * !B1 * B2) | 37.59 | 0.406 | 8.065 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (A2 * B1 * !B2) | 37.77 | 0.414 | 8.106 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (default) | 37.55 | 0.409 | 8.055 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (A1 * !B1 * !B2) | 36.43 | 0.471 | 7.806 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (A1 * !B1 * B2) | 36.53 | 0.498 | 7.813 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (A1 * B1 * !B2) | 36.91 | 0.510 | 7.849 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (default) | 36.43 | 0.471 | 7.806 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (!A1 * !A2 * B2) | 38.25 | 0.412 | 8.114 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (!A1 * A2 * B2) | 38.04 | 0.512 | 8.050 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (A1 * !A2 * B2) | 38.26 | 0.429 | 8.096 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (default) | 38.04 | 0.682 | 8.050 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (!A1 * !A2 * B1) | 37.58 | 0.743 | 7.859 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (!A1 * A2 * B1) | 37.19 | 0.809 | 7.805 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (A1 * !A2 * B1) | 37.58 | 0.789 | 7.846 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (default) | 37.19 | 0.838 | 7.805 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (A2 * !B1 * !B2) | 18.69 | 0.415 | 4.076 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (A2 * !B1 * B2) | 16.93 | 0.314 | 3.287 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (A2 * B1 * !B2) | 17.32 | 0.354 | 3.363 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (default) | 16.93 | 0.314 | 3.287 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (A1 * !B1 * !B2) | 23.12 | 0.523 | 5.026 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (A1 * !B1 * B2) | 24.21 | 0.432 | 4.823 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (A1 * B1 * !B2) | 24.30 | 0.490 | 4.849 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (default) | 24.21 | 0.432 | 4.823 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (!A1 * !A2 * B2) | 20.03 | 0.347 | 3.968 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (!A1 * A2 * B2) | 18.03 | 0.351 | 3.483 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (A1 * !A2 * B2) | 18.23 | 0.350 | 3.524 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (default) | 18.03 | 0.351 | 3.483 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (!A1 * !A2 * B1) | 22.73 | 0.358 | 4.570 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (!A1 * A2 * B1) | 22.88 | 0.316 | 4.523 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (A1 * !A2 * B1) | 22.88 | 0.361 | 4.533 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (default) | 22.88 | 0.316 | 4.523 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.361 | 0.361 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.380 | 0.380 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.390 | 0.390 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A1 (default) | 0.00 | 0.361 | 0.361 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.455 | 0.455 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.620 | 0.620 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.500 | 0.500 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from A2 (default) | 0.00 | 0.455 | 0.455 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.482 | 0.482 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.382 | 0.382 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.446 | 0.446 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B1 (default) | 0.00 | 0.382 | 0.382 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.597 | 0.597 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.519 | 0.519 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.565 | 0.565 |
| AOI22xp5_ASAP7_75t_SL | fall_transition from B2 (default) | 0.00 | 0.519 | 0.519 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A1 (A2 * !B1 * !B2) | 0.00 | 0.469 | 0.469 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A1 (A2 * !B1 * B2) | 0.00 | 0.399 | 0.399 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A1 (A2 * B1 * !B2) | 0.00 | 0.410 | 0.410 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A1 (default) | 0.00 | 0.399 | 0.399 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A2 (A1 * !B1 * !B2) | 0.00 | 0.461 | 0.461 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A2 (A1 * !B1 * B2) | 0.00 | 0.366 | 0.366 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A2 (A1 * B1 * !B2) | 0.00 | 0.476 | 0.476 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from A2 (default) | 0.00 | 0.366 | 0.366 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B1 (!A1 * !A2 * B2) | 0.00 | 0.556 | 0.556 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B1 (!A1 * A2 * B2) | 0.00 | 0.479 | 0.479 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B1 (A1 * !A2 * B2) | 0.00 | 0.523 | 0.523 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B1 (default) | 0.00 | 0.479 | 0.479 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B2 (!A1 * !A2 * B1) | 0.00 | 0.629 | 0.629 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B2 (!A1 * A2 * B1) | 0.00 | 0.410 | 0.410 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B2 (A1 * !A2 * B1) | 0.00 | 0.545 | 0.545 |
| AOI22xp5_ASAP7_75t_SL | rise_transition from B2 (default) | 0.00 | 0.410 | 0.410 |
| BUFx8_ASAP7_75t_L | cell_fall from A (default) | 29.47 | 0.732 | 5.874 |
| BUFx8_ASAP7_75t_L | cell_rise from A (default) | 6.28 | 0.551 | 1.241 |
| BUFx8_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 1.077 | 1.077 |
| BUFx8_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.315 | 0.315 |
| BUFx8_ASAP7_75t_R | cell_fall from A (default) | 31.13 | 0.588 | 6.418 |
| BUFx8_ASAP7_75t_R | cell_rise from A (default) | 6.73 | 0.530 | 1.722 |
| BUFx8_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.652 | 0.652 |
| BUFx8_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.379 | 0.379 |
| BUFx8_ASAP7_75t_SL | cell_fall from A (default) | 32.93 | 0.724 | 6.224 |
| BUFx8_ASAP7_75t_SL | cell_rise from A (default) | 6.14 | 0.645 | 1.482 |
| BUFx8_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 1.358 | 1.358 |
| BUFx8_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.315 | 0.315 |
| INVx1_ASAP7_75t_L | cell_fall from A (default) | 35.80 | 0.566 | 7.741 |
| INVx1_ASAP7_75t_L | cell_rise from A (default) | 24.66 | 0.447 | 4.886 |
| INVx1_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.390 | 0.390 |
| INVx1_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.378 | 0.378 |
| INVx1_ASAP7_75t_R | cell_fall from A (default) | 37.26 | 0.593 | 8.196 |
| INVx1_ASAP7_75t_R | cell_rise from A (default) | 26.07 | 0.529 | 5.126 |
| INVx1_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.486 | 0.486 |
| INVx1_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.539 | 0.539 |
| INVx1_ASAP7_75t_SL | cell_fall from A (default) | 39.03 | 0.905 | 8.226 |
| INVx1_ASAP7_75t_SL | cell_rise from A (default) | 25.06 | 0.307 | 4.926 |
| INVx1_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.674 | 0.674 |
| INVx1_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.602 | 0.602 |
| MAJIxp5_ASAP7_75t_L | cell_fall from A (!B * C) | 33.87 | 0.374 | 6.954 |
| MAJIxp5_ASAP7_75t_L | cell_fall from A (B * !C) | 34.38 | 0.299 | 6.938 |
| MAJIxp5_ASAP7_75t_L | cell_fall from A (default) | 33.87 | 0.374 | 6.954 |
| MAJIxp5_ASAP7_75t_L | cell_fall from B (!A * C) | 32.91 | 0.534 | 7.102 |
| MAJIxp5_ASAP7_75t_L | cell_fall from B (A * !C) | 33.92 | 0.745 | 6.907 |
| MAJIxp5_ASAP7_75t_L | cell_fall from B (default) | 32.91 | 0.534 | 7.102 |
| MAJIxp5_ASAP7_75t_L | cell_fall from C (!A * B) | 33.99 | 0.444 | 7.381 |
| MAJIxp5_ASAP7_75t_L | cell_fall from C (A * !B) | 33.65 | 0.427 | 7.010 |
| MAJIxp5_ASAP7_75t_L | cell_fall from C (default) | 33.65 | 0.555 | 7.010 |
| MAJIxp5_ASAP7_75t_L | cell_rise from A (!B * C) | 23.59 | 0.499 | 4.971 |
| MAJIxp5_ASAP7_75t_L | cell_rise from A (B * !C) | 23.11 | 0.309 | 4.792 |
| MAJIxp5_ASAP7_75t_L | cell_rise from A (default) | 23.11 | 0.309 | 4.792 |
| MAJIxp5_ASAP7_75t_L | cell_rise from B (!A * C) | 21.72 | 0.668 | 4.675 |
| MAJIxp5_ASAP7_75t_L | cell_rise from B (A * !C) | 19.77 | 0.462 | 4.025 |
| MAJIxp5_ASAP7_75t_L | cell_rise from B (default) | 19.77 | 0.462 | 4.025 |
| MAJIxp5_ASAP7_75t_L | cell_rise from C (!A * B) | 20.59 | 0.256 | 4.272 |
| MAJIxp5_ASAP7_75t_L | cell_rise from C (A * !B) | 21.80 | 0.190 | 4.356 |
| MAJIxp5_ASAP7_75t_L | cell_rise from C (default) | 21.80 | 0.190 | 4.477 |
| MAJIxp5_ASAP7_75t_L | fall_transition from A (!B * C) | 0.00 | 0.330 | 0.330 |
| MAJIxp5_ASAP7_75t_L | fall_transition from A (B * !C) | 0.00 | 0.439 | 0.439 |
| MAJIxp5_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.330 | 0.330 |
| MAJIxp5_ASAP7_75t_L | fall_transition from B (!A * C) | 0.00 | 0.405 | 0.405 |
| MAJIxp5_ASAP7_75t_L | fall_transition from B (A * !C) | 0.00 | 0.497 | 0.497 |
| MAJIxp5_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.405 | 0.405 |
| MAJIxp5_ASAP7_75t_L | fall_transition from C (!A * B) | 0.00 | 0.351 | 0.351 |
| MAJIxp5_ASAP7_75t_L | fall_transition from C (A * !B) | 0.00 | 0.534 | 0.534 |
| MAJIxp5_ASAP7_75t_L | fall_transition from C (default) | 0.00 | 0.534 | 0.534 |
| MAJIxp5_ASAP7_75t_L | rise_transition from A (!B * C) | 0.00 | 0.341 | 0.341 |
| MAJIxp5_ASAP7_75t_L | rise_transition from A (B * !C) | 0.00 | 0.310 | 0.310 |
| MAJIxp5_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.310 | 0.310 |
| MAJIxp5_ASAP7_75t_L | rise_transition from B (!A * C) | 0.00 | 0.465 | 0.465 |
| MAJIxp5_ASAP7_75t_L | rise_transition from B (A * !C) | 0.00 | 0.464 | 0.464 |
| MAJIxp5_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.464 | 0.464 |
| MAJIxp5_ASAP7_75t_L | rise_transition from C (!A * B) | 0.00 | 0.178 | 0.178 |
| MAJIxp5_ASAP7_75t_L | rise_transition from C (A * !B) | 0.00 | 0.245 | 0.245 |
| MAJIxp5_ASAP7_75t_L | rise_transition from C (default) | 0.00 | 0.245 | 0.245 |
| MAJIxp5_ASAP7_75t_R | cell_fall from A (!B * C) | 35.30 | 0.461 | 7.436 |
| MAJIxp5_ASAP7_75t_R | cell_fall from A (B * !C) | 35.95 | 0.459 | 7.411 |
| MAJIxp5_ASAP7_75t_R | cell_fall from A (default) | 35.30 | 0.461 | 7.436 |
| MAJIxp5_ASAP7_75t_R | cell_fall from B (!A * C) | 34.46 | 0.692 | 7.569 |
| MAJIxp5_ASAP7_75t_R | cell_fall from B (A * !C) | 35.08 | 0.669 | 7.336 |
| MAJIxp5_ASAP7_75t_R | cell_fall from B (default) | 34.46 | 0.692 | 7.569 |
| MAJIxp5_ASAP7_75t_R | cell_fall from C (!A * B) | 35.45 | 0.510 | 7.780 |
| MAJIxp5_ASAP7_75t_R | cell_fall from C (A * !B) | 35.09 | 0.535 | 7.415 |
| MAJIxp5_ASAP7_75t_R | cell_fall from C (default) | 35.09 | 0.535 | 7.415 |
| MAJIxp5_ASAP7_75t_R | cell_rise from A (!B * C) | 25.23 | 0.640 | 5.233 |
| MAJIxp5_ASAP7_75t_R | cell_rise from A (B * !C) | 24.90 | 0.656 | 5.090 |
| MAJIxp5_ASAP7_75t_R | cell_rise from A (default) | 24.90 | 0.656 | 5.090 |
| MAJIxp5_ASAP7_75t_R | cell_rise from B (!A * C) | 24.56 | 0.530 | 5.122 |
| MAJIxp5_ASAP7_75t_R | cell_rise from B (A * !C) | 24.30 | 0.844 | 4.887 |
| MAJIxp5_ASAP7_75t_R | cell_rise from B (default) | 24.30 | 0.844 | 4.887 |
| MAJIxp5_ASAP7_75t_R | cell_rise from C (!A * B) | 24.59 | 0.464 | 4.999 |
| MAJIxp5_ASAP7_75t_R | cell_rise from C (A * !B) | 24.78 | 0.343 | 4.910 |
| MAJIxp5_ASAP7_75t_R | cell_rise from C (default) | 24.78 | 0.343 | 4.989 |
| MAJIxp5_ASAP7_75t_R | fall_transition from A (!B * C) | 0.00 | 0.370 | 0.370 |
| MAJIxp5_ASAP7_75t_R | fall_transition from A (B * !C) | 0.00 | 0.417 | 0.417 |
| MAJIxp5_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.370 | 0.370 |
| MAJIxp5_ASAP7_75t_R | fall_transition from B (!A * C) | 0.00 | 0.640 | 0.640 |
| MAJIxp5_ASAP7_75t_R | fall_transition from B (A * !C) | 0.00 | 0.395 | 0.395 |
| MAJIxp5_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.640 | 0.640 |
| MAJIxp5_ASAP7_75t_R | fall_transition from C (!A * B) | 0.00 | 0.260 | 0.260 |
| MAJIxp5_ASAP7_75t_R | fall_transition from C (A * !B) | 0.00 | 0.491 | 0.491 |
| MAJIxp5_ASAP7_75t_R | fall_transition from C (default) | 0.00 | 0.491 | 0.491 |
| MAJIxp5_ASAP7_75t_R | rise_transition from A (!B * C) | 0.00 | 0.306 | 0.306 |
| MAJIxp5_ASAP7_75t_R | rise_transition from A (B * !C) | 0.00 | 0.463 | 0.463 |
| MAJIxp5_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.463 | 0.463 |
| MAJIxp5_ASAP7_75t_R | rise_transition from B (!A * C) | 0.00 | 0.247 | 0.247 |
| MAJIxp5_ASAP7_75t_R | rise_transition from B (A * !C) | 0.00 | 0.705 | 0.705 |
| MAJIxp5_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.705 | 0.705 |
| MAJIxp5_ASAP7_75t_R | rise_transition from C (!A * B) | 0.00 | 0.381 | 0.381 |
| MAJIxp5_ASAP7_75t_R | rise_transition from C (A * !B) | 0.00 | 0.299 | 0.299 |
| MAJIxp5_ASAP7_75t_R | rise_transition from C (default) | 0.00 | 0.299 | 0.299 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from A (!B * C) | 36.80 | 0.671 | 7.406 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from A (B * !C) | 37.14 | 0.846 | 7.417 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from A (default) | 36.80 | 0.671 | 7.406 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from B (!A * C) | 35.72 | 0.381 | 7.563 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from B (A * !C) | 37.45 | 0.496 | 7.430 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from B (default) | 35.72 | 0.381 | 7.563 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from C (!A * B) | 37.37 | 0.368 | 7.967 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from C (A * !B) | 37.17 | 0.258 | 7.579 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from C (default) | 37.17 | 0.258 | 7.579 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from A (!B * C) | 23.39 | 0.345 | 4.873 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from A (B * !C) | 22.19 | 0.286 | 4.578 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from A (default) | 22.19 | 0.286 | 4.578 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from B (!A * C) | 19.79 | 0.665 | 4.305 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from B (A * !C) | 12.71 | 0.359 | 2.856 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from B (default) | 12.71 | 0.359 | 2.856 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from C (!A * B) | 11.85 | 0.386 | 2.711 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from C (A * !B) | 14.71 | 0.400 | 2.892 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from C (default) | 14.71 | 0.400 | 3.060 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from A (!B * C) | 0.00 | 0.634 | 0.634 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from A (B * !C) | 0.00 | 0.538 | 0.538 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.634 | 0.634 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from B (!A * C) | 0.00 | 0.537 | 0.537 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from B (A * !C) | 0.00 | 0.517 | 0.517 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 0.537 | 0.537 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from C (!A * B) | 0.00 | 0.375 | 0.375 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from C (A * !B) | 0.00 | 0.423 | 0.423 |
| MAJIxp5_ASAP7_75t_SL | fall_transition from C (default) | 0.00 | 0.423 | 0.423 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from A (!B * C) | 0.00 | 0.673 | 0.673 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from A (B * !C) | 0.00 | 0.457 | 0.457 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.457 | 0.457 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from B (!A * C) | 0.00 | 0.645 | 0.645 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from B (A * !C) | 0.00 | 0.424 | 0.424 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.424 | 0.424 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from C (!A * B) | 0.00 | 0.306 | 0.306 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from C (A * !B) | 0.00 | 0.384 | 0.384 |
| MAJIxp5_ASAP7_75t_SL | rise_transition from C (default) | 0.00 | 0.384 | 0.384 |
| NAND2xp33_ASAP7_75t_L | cell_fall from A (default) | 36.20 | 0.556 | 7.895 |
| NAND2xp33_ASAP7_75t_L | cell_fall from B (default) | 35.96 | 0.627 | 7.826 |
| NAND2xp33_ASAP7_75t_L | cell_rise from A (default) | 24.52 | 0.353 | 4.806 |
| NAND2xp33_ASAP7_75t_L | cell_rise from B (default) | 24.80 | 0.513 | 4.915 |
| NAND2xp33_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.295 | 0.295 |
| NAND2xp33_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.374 | 0.374 |
| NAND2xp33_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.488 | 0.488 |
| NAND2xp33_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.532 | 0.532 |
| NAND2xp33_ASAP7_75t_R | cell_fall from A (default) | 37.47 | 0.603 | 8.323 |
| NAND2xp33_ASAP7_75t_R | cell_fall from B (default) | 37.39 | 0.643 | 8.284 |
| NAND2xp33_ASAP7_75t_R | cell_rise from A (default) | 26.16 | 0.546 | 5.109 |
| NAND2xp33_ASAP7_75t_R | cell_rise from B (default) | 26.24 | 0.686 | 5.163 |
| NAND2xp33_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.289 | 0.289 |
| NAND2xp33_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.536 | 0.536 |
| NAND2xp33_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.363 | 0.363 |
| NAND2xp33_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.400 | 0.400 |
| NAND2xp33_ASAP7_75t_SL | cell_fall from A (default) | 39.52 | 0.403 | 8.459 |
| NAND2xp33_ASAP7_75t_SL | cell_fall from B (default) | 39.09 | 0.502 | 8.311 |
| NAND2xp33_ASAP7_75t_SL | cell_rise from A (default) | 15.06 | 0.329 | 2.932 |
| NAND2xp33_ASAP7_75t_SL | cell_rise from B (default) | 24.20 | 0.470 | 4.759 |
| NAND2xp33_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.425 | 0.425 |
| NAND2xp33_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 0.742 | 0.742 |
| NAND2xp33_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.500 | 0.500 |
| NAND2xp33_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.487 | 0.487 |
| NAND3xp33_ASAP7_75t_L | cell_fall from A (default) | 35.30 | 0.527 | 7.651 |
| NAND3xp33_ASAP7_75t_L | cell_fall from B (default) | 35.28 | 0.665 | 7.691 |
| NAND3xp33_ASAP7_75t_L | cell_fall from C (default) | 35.67 | 0.547 | 7.724 |
| NAND3xp33_ASAP7_75t_L | cell_rise from A (default) | 23.49 | 0.286 | 4.661 |
| NAND3xp33_ASAP7_75t_L | cell_rise from B (default) | 23.15 | 0.303 | 4.559 |
| NAND3xp33_ASAP7_75t_L | cell_rise from C (default) | 22.50 | 0.327 | 4.444 |
| NAND3xp33_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.430 | 0.430 |
| NAND3xp33_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.308 | 0.308 |
| NAND3xp33_ASAP7_75t_L | fall_transition from C (default) | 0.00 | 0.260 | 0.260 |
| NAND3xp33_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.418 | 0.418 |
| NAND3xp33_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.334 | 0.334 |
| NAND3xp33_ASAP7_75t_L | rise_transition from C (default) | 0.00 | 0.360 | 0.360 |
| NAND3xp33_ASAP7_75t_R | cell_fall from A (default) | 36.68 | 0.691 | 8.135 |
| NAND3xp33_ASAP7_75t_R | cell_fall from B (default) | 36.70 | 0.662 | 8.133 |
| NAND3xp33_ASAP7_75t_R | cell_fall from C (default) | 36.92 | 0.649 | 8.117 |
| NAND3xp33_ASAP7_75t_R | cell_rise from A (default) | 24.98 | 0.531 | 4.869 |
| NAND3xp33_ASAP7_75t_R | cell_rise from B (default) | 24.76 | 0.407 | 4.802 |
| NAND3xp33_ASAP7_75t_R | cell_rise from C (default) | 24.54 | 0.370 | 4.783 |
| NAND3xp33_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.520 | 0.520 |
| NAND3xp33_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.309 | 0.309 |
| NAND3xp33_ASAP7_75t_R | fall_transition from C (default) | 0.00 | 0.220 | 0.220 |
| NAND3xp33_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.432 | 0.432 |
| NAND3xp33_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.511 | 0.511 |
| NAND3xp33_ASAP7_75t_R | rise_transition from C (default) | 0.00 | 0.587 | 0.587 |
| NAND3xp33_ASAP7_75t_SL | cell_fall from A (default) | 38.22 | 0.425 | 8.157 |
| NAND3xp33_ASAP7_75t_SL | cell_fall from B (default) | 38.64 | 0.381 | 8.254 |
| NAND3xp33_ASAP7_75t_SL | cell_fall from C (default) | 39.13 | 0.399 | 8.350 |
| NAND3xp33_ASAP7_75t_SL | cell_rise from A (default) | 23.84 | 0.426 | 4.694 |
| NAND3xp33_ASAP7_75t_SL | cell_rise from B (default) | 22.69 | 0.398 | 4.439 |
| NAND3xp33_ASAP7_75t_SL | cell_rise from C (default) | 19.04 | 0.348 | 3.725 |
| NAND3xp33_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.577 | 0.577 |
| NAND3xp33_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 0.496 | 0.496 |
| NAND3xp33_ASAP7_75t_SL | fall_transition from C (default) | 0.00 | 0.488 | 0.488 |
| NAND3xp33_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.559 | 0.559 |
| NAND3xp33_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.432 | 0.432 |
| NAND3xp33_ASAP7_75t_SL | rise_transition from C (default) | 0.00 | 0.396 | 0.396 |
| NOR2xp33_ASAP7_75t_L | cell_fall from A (default) | 35.79 | 0.519 | 7.812 |
| NOR2xp33_ASAP7_75t_L | cell_fall from B (default) | 36.05 | 0.607 | 7.799 |
| NOR2xp33_ASAP7_75t_L | cell_rise from A (default) | 25.43 | 0.354 | 5.002 |
| NOR2xp33_ASAP7_75t_L | cell_rise from B (default) | 25.12 | 0.549 | 4.934 |
| NOR2xp33_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.415 | 0.415 |
| NOR2xp33_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.455 | 0.455 |
| NOR2xp33_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.352 | 0.352 |
| NOR2xp33_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.527 | 0.527 |
| NOR2xp33_ASAP7_75t_R | cell_fall from A (default) | 37.18 | 0.616 | 8.274 |
| NOR2xp33_ASAP7_75t_R | cell_fall from B (default) | 37.43 | 0.704 | 8.270 |
| NOR2xp33_ASAP7_75t_R | cell_rise from A (default) | 26.44 | 0.485 | 5.163 |
| NOR2xp33_ASAP7_75t_R | cell_rise from B (default) | 26.32 | 0.719 | 5.140 |
| NOR2xp33_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.493 | 0.493 |
| NOR2xp33_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.557 | 0.557 |
| NOR2xp33_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.242 | 0.242 |
| NOR2xp33_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.381 | 0.381 |
| NOR2xp33_ASAP7_75t_SL | cell_fall from A (default) | 38.81 | 0.430 | 8.336 |
| NOR2xp33_ASAP7_75t_SL | cell_fall from B (default) | 39.03 | 0.475 | 8.313 |
| NOR2xp33_ASAP7_75t_SL | cell_rise from A (default) | 26.69 | 0.540 | 5.216 |
| NOR2xp33_ASAP7_75t_SL | cell_rise from B (default) | 26.00 | 0.515 | 5.067 |
| NOR2xp33_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.450 | 0.450 |
| NOR2xp33_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 0.393 | 0.393 |
| NOR2xp33_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.450 | 0.450 |
| NOR2xp33_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.406 | 0.406 |
| XOR2xp5_ASAP7_75t_L | cell_fall from A (!B) | 27.93 | 0.934 | 5.961 |
| XOR2xp5_ASAP7_75t_L | cell_fall from A (B) | 34.39 | 0.468 | 7.482 |
| XOR2xp5_ASAP7_75t_L | cell_fall from B (!A) | 27.96 | 0.911 | 6.017 |
| XOR2xp5_ASAP7_75t_L | cell_fall from B (A) | 33.90 | 0.578 | 7.330 |
| XOR2xp5_ASAP7_75t_L | cell_rise from A (!B) | 6.93 | 0.330 | 1.396 |
| XOR2xp5_ASAP7_75t_L | cell_rise from A (B) | 22.23 | 0.187 | 4.431 |
| XOR2xp5_ASAP7_75t_L | cell_rise from B (!A) | 8.32 | 0.259 | 1.527 |
| XOR2xp5_ASAP7_75t_L | cell_rise from B (A) | 23.70 | 0.362 | 4.796 |
| XOR2xp5_ASAP7_75t_L | fall_transition from A (!B) | 0.00 | 0.282 | 0.282 |
| XOR2xp5_ASAP7_75t_L | fall_transition from A (B) | 0.00 | 0.324 | 0.324 |
| XOR2xp5_ASAP7_75t_L | fall_transition from B (!A) | 0.00 | 0.331 | 0.331 |
| XOR2xp5_ASAP7_75t_L | fall_transition from B (A) | 0.00 | 0.405 | 0.405 |
| XOR2xp5_ASAP7_75t_L | rise_transition from A (!B) | 0.00 | 0.433 | 0.433 |
| XOR2xp5_ASAP7_75t_L | rise_transition from A (B) | 0.00 | 0.264 | 0.264 |
| XOR2xp5_ASAP7_75t_L | rise_transition from B (!A) | 0.00 | 0.643 | 0.643 |
| XOR2xp5_ASAP7_75t_L | rise_transition from B (A) | 0.00 | 0.317 | 0.317 |
| XOR2xp5_ASAP7_75t_R | cell_fall from A (!B) | 29.33 | 0.733 | 6.291 |
| XOR2xp5_ASAP7_75t_R | cell_fall from A (B) | 35.78 | 0.547 | 7.899 |
| XOR2xp5_ASAP7_75t_R | cell_fall from B (!A) | 29.42 | 0.693 | 6.436 |
| XOR2xp5_ASAP7_75t_R | cell_fall from B (A) | 35.35 | 0.589 | 7.813 |
| XOR2xp5_ASAP7_75t_R | cell_rise from A (!B) | 7.70 | 0.290 | 1.491 |
| XOR2xp5_ASAP7_75t_R | cell_rise from A (B) | 24.99 | 0.352 | 4.934 |
| XOR2xp5_ASAP7_75t_R | cell_rise from B (!A) | 8.87 | 0.349 | 1.583 |
| XOR2xp5_ASAP7_75t_R | cell_rise from B (A) | 25.14 | 0.497 | 5.016 |
| XOR2xp5_ASAP7_75t_R | fall_transition from A (!B) | 0.00 | 0.504 | 0.504 |
| XOR2xp5_ASAP7_75t_R | fall_transition from A (B) | 0.00 | 0.173 | 0.173 |
| XOR2xp5_ASAP7_75t_R | fall_transition from B (!A) | 0.00 | 0.429 | 0.429 |
| XOR2xp5_ASAP7_75t_R | fall_transition from B (A) | 0.00 | 0.410 | 0.410 |
| XOR2xp5_ASAP7_75t_R | rise_transition from A (!B) | 0.00 | 0.135 | 0.135 |
| XOR2xp5_ASAP7_75t_R | rise_transition from A (B) | 0.00 | 0.275 | 0.275 |
| XOR2xp5_ASAP7_75t_R | rise_transition from B (!A) | 0.00 | 0.280 | 0.280 |
| XOR2xp5_ASAP7_75t_R | rise_transition from B (A) | 0.00 | 0.244 | 0.244 |
| XOR2xp5_ASAP7_75t_SL | cell_fall from A (!B) | 31.56 | 0.463 | 6.556 |
| XOR2xp5_ASAP7_75t_SL | cell_fall from A (B) | 37.73 | 0.389 | 8.068 |
| XOR2xp5_ASAP7_75t_SL | cell_fall from B (!A) | 31.39 | 0.601 | 6.499 |
| XOR2xp5_ASAP7_75t_SL | cell_fall from B (A) | 36.77 | 0.473 | 7.803 |
| XOR2xp5_ASAP7_75t_SL | cell_rise from A (!B) | 8.38 | 0.384 | 1.652 |
| XOR2xp5_ASAP7_75t_SL | cell_rise from A (B) | 16.43 | 0.374 | 3.217 |
| XOR2xp5_ASAP7_75t_SL | cell_rise from B (!A) | 9.89 | 0.560 | 1.792 |
| XOR2xp5_ASAP7_75t_SL | cell_rise from B (A) | 24.20 | 0.477 | 4.855 |
| XOR2xp5_ASAP7_75t_SL | fall_transition from A (!B) | 0.00 | 0.206 | 0.206 |
| XOR2xp5_ASAP7_75t_SL | fall_transition from A (B) | 0.00 | 0.347 | 0.347 |
| XOR2xp5_ASAP7_75t_SL | fall_transition from B (!A) | 0.00 | 0.277 | 0.277 |
| XOR2xp5_ASAP7_75t_SL | fall_transition from B (A) | 0.00 | 0.541 | 0.541 |
| XOR2xp5_ASAP7_75t_SL | rise_transition from A (!B) | 0.00 | 0.522 | 0.522 |
| XOR2xp5_ASAP7_75t_SL | rise_transition from A (B) | 0.00 | 0.430 | 0.430 |
| XOR2xp5_ASAP7_75t_SL | rise_transition from B (!A) | 0.00 | 0.917 | 0.917 |
| XOR2xp5_ASAP7_75t_SL | rise_transition from B (A) | 0.00 | 0.389 | 0.389 |

## XOR2xp5 delay tables within tolerance under the swap

None: every XOR2xp5 cell_rise and cell_fall table misses the bound under the swap.
