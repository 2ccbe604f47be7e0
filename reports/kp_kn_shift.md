# Model tables under the Kp and Kn swap

This report was written by `tests/faults/kp_kn_shift.sh`, which applies `tests/faults/kp_kn_swap.patch` to a copy of commit 5178477. The copy reuses the project's measurements, fits the devices with Kp and Kn swapped and fits the arc models again. Each row gives the largest change of the model's value over the unseen points of one table, and the worst share of the bound against ngspice before and after the swap.

The transition tables do not move on any cell. T is measured on INVx1 as its transition slope over the fitted R, and the R of every other cell is the same Req scaled by its fins and stack factor, so T·R does not change under the swap. The delay tables carry the swap, and `prinvo devices --check` catches it through the fitted on-currents. XOR2xp5, whose two stages move in opposite directions, is not built yet.

| cell | table | largest shift (%) | worst share, clean | worst share, swapped |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (A2 * !B1 * !B2) | 33.26 | 0.474 | 7.135 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (A2 * !B1 * B2) | 33.44 | 0.450 | 7.138 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (A2 * B1 * !B2) | 33.63 | 0.489 | 7.216 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A1 (default) | 33.26 | 0.474 | 7.135 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (A1 * !B1 * !B2) | 32.46 | 0.588 | 7.009 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (A1 * !B1 * B2) | 32.63 | 0.548 | 7.012 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (A1 * B1 * !B2) | 32.79 | 0.604 | 7.086 |
| AOI22xp5_ASAP7_75t_L | cell_fall from A2 (default) | 32.46 | 0.588 | 7.009 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (!A1 * !A2 * B2) | 34.06 | 0.452 | 7.218 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (!A1 * A2 * B2) | 33.81 | 0.403 | 7.103 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (A1 * !A2 * B2) | 33.94 | 0.461 | 7.192 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B1 (default) | 33.81 | 0.403 | 7.103 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (!A1 * !A2 * B1) | 33.17 | 0.578 | 7.087 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (!A1 * A2 * B1) | 32.95 | 0.492 | 6.976 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (A1 * !A2 * B1) | 33.04 | 0.587 | 7.060 |
| AOI22xp5_ASAP7_75t_L | cell_fall from B2 (default) | 32.95 | 0.492 | 6.976 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (A2 * !B1 * !B2) | 13.43 | 0.496 | 3.116 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (A2 * !B1 * B2) | 17.18 | 0.150 | 3.385 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (A2 * B1 * !B2) | 17.20 | 0.152 | 3.389 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A1 (default) | 17.18 | 0.150 | 3.385 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (A1 * !B1 * !B2) | 12.34 | 0.598 | 2.991 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (A1 * !B1 * B2) | 16.41 | 0.268 | 3.301 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (A1 * B1 * !B2) | 16.41 | 0.359 | 3.313 |
| AOI22xp5_ASAP7_75t_L | cell_rise from A2 (default) | 16.41 | 0.268 | 3.301 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (!A1 * !A2 * B2) | 12.30 | 0.393 | 2.309 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (!A1 * A2 * B2) | 15.51 | 0.323 | 3.022 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (A1 * !A2 * B2) | 15.47 | 0.337 | 3.017 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B1 (default) | 15.51 | 0.323 | 3.022 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (!A1 * !A2 * B1) | 11.21 | 0.348 | 2.166 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (!A1 * A2 * B1) | 14.74 | 0.312 | 2.936 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (A1 * !A2 * B1) | 14.68 | 0.375 | 2.939 |
| AOI22xp5_ASAP7_75t_L | cell_rise from B2 (default) | 14.74 | 0.312 | 2.936 |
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
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (A2 * !B1 * !B2) | 34.38 | 0.554 | 7.532 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (A2 * !B1 * B2) | 34.71 | 0.510 | 7.495 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (A2 * B1 * !B2) | 34.75 | 0.558 | 7.614 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A1 (default) | 34.38 | 0.554 | 7.532 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (A1 * !B1 * !B2) | 33.91 | 0.599 | 7.449 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (A1 * !B1 * B2) | 34.24 | 0.549 | 7.411 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (A1 * B1 * !B2) | 34.27 | 0.604 | 7.528 |
| AOI22xp5_ASAP7_75t_R | cell_fall from A2 (default) | 33.91 | 0.599 | 7.449 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (!A1 * !A2 * B2) | 35.17 | 0.544 | 7.660 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (!A1 * A2 * B2) | 35.09 | 0.486 | 7.521 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (A1 * !A2 * B2) | 35.12 | 0.541 | 7.646 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B1 (default) | 35.09 | 0.486 | 7.521 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (!A1 * !A2 * B1) | 34.72 | 0.588 | 7.570 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (!A1 * A2 * B1) | 34.64 | 0.524 | 7.434 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (A1 * !A2 * B1) | 34.65 | 0.586 | 7.557 |
| AOI22xp5_ASAP7_75t_R | cell_fall from B2 (default) | 34.64 | 0.524 | 7.434 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (A2 * !B1 * !B2) | 11.69 | 0.483 | 2.764 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (A2 * !B1 * B2) | 15.88 | 0.316 | 3.079 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (A2 * B1 * !B2) | 15.85 | 0.320 | 3.067 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A1 (default) | 15.88 | 0.316 | 3.079 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (A1 * !B1 * !B2) | 11.43 | 0.564 | 2.773 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (A1 * !B1 * B2) | 15.71 | 0.440 | 3.095 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (A1 * B1 * !B2) | 15.69 | 0.516 | 3.093 |
| AOI22xp5_ASAP7_75t_R | cell_rise from A2 (default) | 15.71 | 0.440 | 3.095 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (!A1 * !A2 * B2) | 10.98 | 0.502 | 2.040 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (!A1 * A2 * B2) | 14.55 | 0.454 | 2.801 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (A1 * !A2 * B2) | 14.50 | 0.451 | 2.788 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B1 (default) | 14.55 | 0.454 | 2.801 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (!A1 * !A2 * B1) | 10.65 | 0.574 | 2.049 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (!A1 * A2 * B1) | 14.35 | 0.625 | 2.812 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (A1 * !A2 * B1) | 14.29 | 0.669 | 2.809 |
| AOI22xp5_ASAP7_75t_R | cell_rise from B2 (default) | 14.35 | 0.625 | 2.812 |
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
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (A2 * !B1 * !B2) | 36.37 | 0.409 | 7.770 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (A2 * !B1 * B2) | 36.47 | 0.406 | 7.775 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (A2 * B1 * !B2) | 36.86 | 0.414 | 7.813 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A1 (default) | 36.37 | 0.409 | 7.770 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (A1 * !B1 * !B2) | 35.47 | 0.471 | 7.494 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (A1 * !B1 * B2) | 35.56 | 0.498 | 7.521 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (A1 * B1 * !B2) | 35.91 | 0.510 | 7.584 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from A2 (default) | 35.47 | 0.471 | 7.494 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (!A1 * !A2 * B2) | 37.35 | 0.412 | 7.762 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (!A1 * A2 * B2) | 36.86 | 0.512 | 7.652 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (A1 * !A2 * B2) | 37.23 | 0.429 | 7.701 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B1 (default) | 36.86 | 0.682 | 7.652 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (!A1 * !A2 * B1) | 36.37 | 0.743 | 7.571 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (!A1 * A2 * B1) | 35.85 | 0.809 | 7.466 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (A1 * !A2 * B1) | 36.17 | 0.789 | 7.526 |
| AOI22xp5_ASAP7_75t_SL | cell_fall from B2 (default) | 35.85 | 0.838 | 7.466 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (A2 * !B1 * !B2) | 16.21 | 0.415 | 3.590 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (A2 * !B1 * B2) | 19.59 | 0.314 | 3.823 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (A2 * B1 * !B2) | 19.64 | 0.354 | 3.830 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A1 (default) | 19.59 | 0.314 | 3.823 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (A1 * !B1 * !B2) | 14.75 | 0.523 | 3.395 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (A1 * !B1 * B2) | 18.53 | 0.432 | 3.685 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (A1 * B1 * !B2) | 18.59 | 0.490 | 3.707 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from A2 (default) | 18.53 | 0.432 | 3.685 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (!A1 * !A2 * B2) | 14.81 | 0.347 | 2.921 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (!A1 * A2 * B2) | 17.68 | 0.351 | 3.413 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (A1 * !A2 * B2) | 17.64 | 0.350 | 3.404 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B1 (default) | 17.68 | 0.351 | 3.413 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (!A1 * !A2 * B1) | 13.33 | 0.358 | 2.692 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (!A1 * A2 * B1) | 16.51 | 0.316 | 3.244 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (A1 * !A2 * B1) | 16.45 | 0.361 | 3.242 |
| AOI22xp5_ASAP7_75t_SL | cell_rise from B2 (default) | 16.51 | 0.316 | 3.244 |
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
| INVx1_ASAP7_75t_L | cell_fall from A (default) | 34.39 | 0.566 | 7.452 |
| INVx1_ASAP7_75t_L | cell_rise from A (default) | 13.21 | 0.447 | 2.590 |
| INVx1_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.390 | 0.390 |
| INVx1_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.378 | 0.378 |
| INVx1_ASAP7_75t_R | cell_fall from A (default) | 35.90 | 0.593 | 7.916 |
| INVx1_ASAP7_75t_R | cell_rise from A (default) | 11.86 | 0.476 | 2.681 |
| INVx1_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.486 | 0.486 |
| INVx1_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.539 | 0.539 |
| INVx1_ASAP7_75t_SL | cell_fall from A (default) | 37.81 | 0.905 | 7.978 |
| INVx1_ASAP7_75t_SL | cell_rise from A (default) | 16.01 | 0.307 | 3.107 |
| INVx1_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.674 | 0.674 |
| INVx1_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.602 | 0.602 |
| MAJIxp5_ASAP7_75t_L | cell_fall from A (!B * C) | 32.48 | 0.374 | 6.585 |
| MAJIxp5_ASAP7_75t_L | cell_fall from A (B * !C) | 32.96 | 0.299 | 6.564 |
| MAJIxp5_ASAP7_75t_L | cell_fall from A (default) | 32.48 | 0.374 | 6.585 |
| MAJIxp5_ASAP7_75t_L | cell_fall from B (!A * C) | 31.77 | 0.534 | 6.620 |
| MAJIxp5_ASAP7_75t_L | cell_fall from B (A * !C) | 32.90 | 0.745 | 6.473 |
| MAJIxp5_ASAP7_75t_L | cell_fall from B (default) | 31.77 | 0.534 | 6.620 |
| MAJIxp5_ASAP7_75t_L | cell_fall from C (!A * B) | 33.11 | 0.444 | 7.017 |
| MAJIxp5_ASAP7_75t_L | cell_fall from C (A * !B) | 32.80 | 0.427 | 6.697 |
| MAJIxp5_ASAP7_75t_L | cell_fall from C (default) | 32.80 | 0.555 | 6.697 |
| MAJIxp5_ASAP7_75t_L | cell_rise from A (!B * C) | 14.10 | 0.499 | 3.103 |
| MAJIxp5_ASAP7_75t_L | cell_rise from A (B * !C) | 14.62 | 0.309 | 3.113 |
| MAJIxp5_ASAP7_75t_L | cell_rise from A (default) | 14.62 | 0.309 | 3.113 |
| MAJIxp5_ASAP7_75t_L | cell_rise from B (!A * C) | 16.91 | 0.668 | 3.733 |
| MAJIxp5_ASAP7_75t_L | cell_rise from B (A * !C) | 16.15 | 0.462 | 3.306 |
| MAJIxp5_ASAP7_75t_L | cell_rise from B (default) | 16.15 | 0.462 | 3.306 |
| MAJIxp5_ASAP7_75t_L | cell_rise from C (!A * B) | 17.42 | 0.256 | 3.644 |
| MAJIxp5_ASAP7_75t_L | cell_rise from C (A * !B) | 17.32 | 0.190 | 3.460 |
| MAJIxp5_ASAP7_75t_L | cell_rise from C (default) | 17.32 | 0.190 | 3.588 |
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
| MAJIxp5_ASAP7_75t_R | cell_fall from A (!B * C) | 34.07 | 0.461 | 7.075 |
| MAJIxp5_ASAP7_75t_R | cell_fall from A (B * !C) | 34.66 | 0.459 | 7.026 |
| MAJIxp5_ASAP7_75t_R | cell_fall from A (default) | 34.07 | 0.461 | 7.075 |
| MAJIxp5_ASAP7_75t_R | cell_fall from B (!A * C) | 33.23 | 0.692 | 7.070 |
| MAJIxp5_ASAP7_75t_R | cell_fall from B (A * !C) | 34.04 | 0.669 | 6.977 |
| MAJIxp5_ASAP7_75t_R | cell_fall from B (default) | 33.23 | 0.692 | 7.070 |
| MAJIxp5_ASAP7_75t_R | cell_fall from C (!A * B) | 34.19 | 0.510 | 7.378 |
| MAJIxp5_ASAP7_75t_R | cell_fall from C (A * !B) | 33.93 | 0.535 | 7.118 |
| MAJIxp5_ASAP7_75t_R | cell_fall from C (default) | 33.93 | 0.535 | 7.118 |
| MAJIxp5_ASAP7_75t_R | cell_rise from A (!B * C) | 13.87 | 0.588 | 2.991 |
| MAJIxp5_ASAP7_75t_R | cell_rise from A (B * !C) | 14.23 | 0.609 | 2.974 |
| MAJIxp5_ASAP7_75t_R | cell_rise from A (default) | 14.23 | 0.609 | 2.974 |
| MAJIxp5_ASAP7_75t_R | cell_rise from B (!A * C) | 15.95 | 0.578 | 3.423 |
| MAJIxp5_ASAP7_75t_R | cell_rise from B (A * !C) | 15.21 | 0.743 | 3.074 |
| MAJIxp5_ASAP7_75t_R | cell_rise from B (default) | 15.21 | 0.743 | 3.074 |
| MAJIxp5_ASAP7_75t_R | cell_rise from C (!A * B) | 15.98 | 0.441 | 3.287 |
| MAJIxp5_ASAP7_75t_R | cell_rise from C (A * !B) | 16.01 | 0.306 | 3.152 |
| MAJIxp5_ASAP7_75t_R | cell_rise from C (default) | 16.01 | 0.306 | 3.240 |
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
| MAJIxp5_ASAP7_75t_SL | cell_fall from A (!B * C) | 35.43 | 0.671 | 7.029 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from A (B * !C) | 35.77 | 0.846 | 7.062 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from A (default) | 35.43 | 0.671 | 7.029 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from B (!A * C) | 34.76 | 0.381 | 7.167 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from B (A * !C) | 36.44 | 0.496 | 7.033 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from B (default) | 34.76 | 0.381 | 7.167 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from C (!A * B) | 36.35 | 0.368 | 7.679 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from C (A * !B) | 36.20 | 0.258 | 7.297 |
| MAJIxp5_ASAP7_75t_SL | cell_fall from C (default) | 36.20 | 0.258 | 7.297 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from A (!B * C) | 15.89 | 0.345 | 3.391 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from A (B * !C) | 16.39 | 0.286 | 3.427 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from A (default) | 16.39 | 0.286 | 3.427 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from B (!A * C) | 19.19 | 0.665 | 4.188 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from B (A * !C) | 18.27 | 0.359 | 3.697 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from B (default) | 18.27 | 0.359 | 3.697 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from C (!A * B) | 19.83 | 0.386 | 4.105 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from C (A * !B) | 19.75 | 0.400 | 3.901 |
| MAJIxp5_ASAP7_75t_SL | cell_rise from C (default) | 19.75 | 0.400 | 4.060 |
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
| NAND2xp33_ASAP7_75t_L | cell_fall from A (default) | 35.40 | 0.556 | 7.694 |
| NAND2xp33_ASAP7_75t_L | cell_fall from B (default) | 34.86 | 0.627 | 7.602 |
| NAND2xp33_ASAP7_75t_L | cell_rise from A (default) | 17.42 | 0.353 | 3.377 |
| NAND2xp33_ASAP7_75t_L | cell_rise from B (default) | 16.95 | 0.513 | 3.341 |
| NAND2xp33_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.295 | 0.295 |
| NAND2xp33_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.374 | 0.374 |
| NAND2xp33_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.488 | 0.488 |
| NAND2xp33_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.532 | 0.532 |
| NAND2xp33_ASAP7_75t_R | cell_fall from A (default) | 36.69 | 0.603 | 8.143 |
| NAND2xp33_ASAP7_75t_R | cell_fall from B (default) | 36.43 | 0.643 | 8.078 |
| NAND2xp33_ASAP7_75t_R | cell_rise from A (default) | 16.35 | 0.510 | 3.131 |
| NAND2xp33_ASAP7_75t_R | cell_rise from B (default) | 16.25 | 0.668 | 3.154 |
| NAND2xp33_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.289 | 0.289 |
| NAND2xp33_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.536 | 0.536 |
| NAND2xp33_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.363 | 0.363 |
| NAND2xp33_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.400 | 0.400 |
| NAND2xp33_ASAP7_75t_SL | cell_fall from A (default) | 38.75 | 0.403 | 8.226 |
| NAND2xp33_ASAP7_75t_SL | cell_fall from B (default) | 38.01 | 0.502 | 8.091 |
| NAND2xp33_ASAP7_75t_SL | cell_rise from A (default) | 20.07 | 0.329 | 3.868 |
| NAND2xp33_ASAP7_75t_SL | cell_rise from B (default) | 19.28 | 0.470 | 3.769 |
| NAND2xp33_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.425 | 0.425 |
| NAND2xp33_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 0.742 | 0.742 |
| NAND2xp33_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.500 | 0.500 |
| NAND2xp33_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.487 | 0.487 |
| NAND3xp33_ASAP7_75t_L | cell_fall from A (default) | 34.48 | 0.527 | 7.396 |
| NAND3xp33_ASAP7_75t_L | cell_fall from B (default) | 34.55 | 0.665 | 7.411 |
| NAND3xp33_ASAP7_75t_L | cell_fall from C (default) | 34.71 | 0.547 | 7.516 |
| NAND3xp33_ASAP7_75t_L | cell_rise from A (default) | 10.77 | 0.286 | 2.110 |
| NAND3xp33_ASAP7_75t_L | cell_rise from B (default) | 11.58 | 0.303 | 2.236 |
| NAND3xp33_ASAP7_75t_L | cell_rise from C (default) | 12.55 | 0.327 | 2.448 |
| NAND3xp33_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.430 | 0.430 |
| NAND3xp33_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.308 | 0.308 |
| NAND3xp33_ASAP7_75t_L | fall_transition from C (default) | 0.00 | 0.260 | 0.260 |
| NAND3xp33_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.418 | 0.418 |
| NAND3xp33_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.334 | 0.334 |
| NAND3xp33_ASAP7_75t_L | rise_transition from C (default) | 0.00 | 0.360 | 0.360 |
| NAND3xp33_ASAP7_75t_R | cell_fall from A (default) | 35.87 | 0.691 | 7.853 |
| NAND3xp33_ASAP7_75t_R | cell_fall from B (default) | 35.72 | 0.662 | 7.830 |
| NAND3xp33_ASAP7_75t_R | cell_fall from C (default) | 35.76 | 0.649 | 7.878 |
| NAND3xp33_ASAP7_75t_R | cell_rise from A (default) | 10.77 | 0.546 | 2.338 |
| NAND3xp33_ASAP7_75t_R | cell_rise from B (default) | 10.76 | 0.363 | 2.342 |
| NAND3xp33_ASAP7_75t_R | cell_rise from C (default) | 10.53 | 0.372 | 2.298 |
| NAND3xp33_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.520 | 0.520 |
| NAND3xp33_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.309 | 0.309 |
| NAND3xp33_ASAP7_75t_R | fall_transition from C (default) | 0.00 | 0.220 | 0.220 |
| NAND3xp33_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.432 | 0.432 |
| NAND3xp33_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.511 | 0.511 |
| NAND3xp33_ASAP7_75t_R | rise_transition from C (default) | 0.00 | 0.587 | 0.587 |
| NAND3xp33_ASAP7_75t_SL | cell_fall from A (default) | 37.52 | 0.425 | 7.887 |
| NAND3xp33_ASAP7_75t_SL | cell_fall from B (default) | 37.65 | 0.381 | 8.023 |
| NAND3xp33_ASAP7_75t_SL | cell_fall from C (default) | 38.32 | 0.399 | 8.186 |
| NAND3xp33_ASAP7_75t_SL | cell_rise from A (default) | 13.60 | 0.426 | 2.638 |
| NAND3xp33_ASAP7_75t_SL | cell_rise from B (default) | 14.64 | 0.398 | 2.818 |
| NAND3xp33_ASAP7_75t_SL | cell_rise from C (default) | 15.99 | 0.348 | 3.113 |
| NAND3xp33_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.577 | 0.577 |
| NAND3xp33_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 0.496 | 0.496 |
| NAND3xp33_ASAP7_75t_SL | fall_transition from C (default) | 0.00 | 0.488 | 0.488 |
| NAND3xp33_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.559 | 0.559 |
| NAND3xp33_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.432 | 0.432 |
| NAND3xp33_ASAP7_75t_SL | rise_transition from C (default) | 0.00 | 0.396 | 0.396 |
| NOR2xp33_ASAP7_75t_L | cell_fall from A (default) | 35.14 | 0.519 | 7.644 |
| NOR2xp33_ASAP7_75t_L | cell_fall from B (default) | 35.33 | 0.607 | 7.614 |
| NOR2xp33_ASAP7_75t_L | cell_rise from A (default) | 17.74 | 0.354 | 3.456 |
| NOR2xp33_ASAP7_75t_L | cell_rise from B (default) | 16.38 | 0.549 | 3.174 |
| NOR2xp33_ASAP7_75t_L | fall_transition from A (default) | 0.00 | 0.415 | 0.415 |
| NOR2xp33_ASAP7_75t_L | fall_transition from B (default) | 0.00 | 0.455 | 0.455 |
| NOR2xp33_ASAP7_75t_L | rise_transition from A (default) | 0.00 | 0.352 | 0.352 |
| NOR2xp33_ASAP7_75t_L | rise_transition from B (default) | 0.00 | 0.527 | 0.527 |
| NOR2xp33_ASAP7_75t_R | cell_fall from A (default) | 36.45 | 0.616 | 8.066 |
| NOR2xp33_ASAP7_75t_R | cell_fall from B (default) | 36.67 | 0.704 | 8.063 |
| NOR2xp33_ASAP7_75t_R | cell_rise from A (default) | 17.10 | 0.484 | 3.279 |
| NOR2xp33_ASAP7_75t_R | cell_rise from B (default) | 16.08 | 0.660 | 3.077 |
| NOR2xp33_ASAP7_75t_R | fall_transition from A (default) | 0.00 | 0.493 | 0.493 |
| NOR2xp33_ASAP7_75t_R | fall_transition from B (default) | 0.00 | 0.557 | 0.557 |
| NOR2xp33_ASAP7_75t_R | rise_transition from A (default) | 0.00 | 0.242 | 0.242 |
| NOR2xp33_ASAP7_75t_R | rise_transition from B (default) | 0.00 | 0.381 | 0.381 |
| NOR2xp33_ASAP7_75t_SL | cell_fall from A (default) | 38.20 | 0.430 | 8.154 |
| NOR2xp33_ASAP7_75t_SL | cell_fall from B (default) | 38.41 | 0.475 | 8.110 |
| NOR2xp33_ASAP7_75t_SL | cell_rise from A (default) | 20.26 | 0.540 | 3.920 |
| NOR2xp33_ASAP7_75t_SL | cell_rise from B (default) | 18.32 | 0.515 | 3.517 |
| NOR2xp33_ASAP7_75t_SL | fall_transition from A (default) | 0.00 | 0.450 | 0.450 |
| NOR2xp33_ASAP7_75t_SL | fall_transition from B (default) | 0.00 | 0.393 | 0.393 |
| NOR2xp33_ASAP7_75t_SL | rise_transition from A (default) | 0.00 | 0.450 | 0.450 |
| NOR2xp33_ASAP7_75t_SL | rise_transition from B (default) | 0.00 | 0.406 | 0.406 |
