# CI budget

CI must end within 60 minutes on a 2-core machine, and `.ci/run` is planned for 40. The figures below were measured by `.ci/run` on a clean clone of commit 0e138df, with an empty `HOME` and `CI=true`, on this machine with 8 cores and an empty build folder. Each step prints its wall time and the user and system time of all its processes. The core-seconds are the sum of user and system time. The estimate for 2 cores is the core-seconds divided by 2, or the measured wall time where that is larger, because the sweeps keep every worker busy with one single-threaded ngspice each.

| step | wall on 8 cores (s) | core-seconds | estimate on 2 cores (s) |
|---|---|---|---|
| `cargo build --release` (from clean, crates fetched) | 50 | 257 | 129 |
| `cargo test --release` (217 tests: unit tests with the stack and playback benches, the finer-step tests of the single stage and the stacks of two and three, the transfer bench, mapping) | 125 | 292 | 146 |
| `prinvo run --cells ci` (devices with the inverter study, sweep, library, check, report, map) | 337 | 2,178 | 1,089 |
| `signoff run`, model library (with the Kp and Kn fault rebuild) | 130 | 269 | 135 |
| `signoff run`, direct library (with the CL and NAND3 gate-length fault rebuilds) | 87 | 507 | 253 |
| whole `.ci/run` | 730 | 3,503 | 1,752 |

On 2 cores CI is therefore expected to take about 30 minutes, against the 40 minutes planned for `.ci/run`. The sweep of the CI cell set is the largest item. It measures, in every flavour, INVx1 on its full grid with its training, unseen and selection points (243 points), the five stacked cells of the model library at their 33 training and unseen points in every side state (25 arcs and side states a flavour), and NAND2xp33, NOR2xp33 and NAND3xp33 of R on their full 15 by 13 grid. Each arc and side state also gets a DC transfer sweep (about 1.5 core-seconds) and a pin charge bench at ten times the step.

Before the stacked cells were added, the same measurement on commit 3cec3d1, with INVx1 alone in three flavours, took 391 s wall and 870 core-seconds, about 7 minutes on 2 cores.

## Sweep cost per point

The benchmark `cargo bench --bench sweep_cost` sweeps every point of INVx1 in R and the CI points of NAND3xp33 in R with an empty cache on 2 workers. The time point count is exact, so it compares across machines, while core-seconds vary with the load of the machine.

| policy | run | points | core-seconds per point | ngspice time points per point |
|---|---|---|---|---|
| step from the fast time constant over 60, window 4 time constants (first build) | the plan's measurement on 20 points | 20 | 0.475 | 5,866 |
| the same | the benchmark on the sweep code of commit fb99186 in a scratch copy | 243 | 0.342 to 0.385 | 5,086 |
| step from the larger of the fast time constant and the ramp over 10, 40 steps per edge, window 1.5 time constants for one device and 3 for a stack | the benchmark on commit 33907f4 | 243 | 0.086 | 1,095 |

The issue's limits of 0.15 core-seconds and 1,600 time points per INVx1 point are met. With 60 steps per edge the new step would take 1,634 time points per point on the same 243 points, which is why 40 was chosen.

### Stacked cells

A stacked cell in the benchmark takes its training and unseen points and 8 selection points in every side state, 41 points a state, and the grid of its direct library is left out. Other cells and flavours can be named after `--`. The first stacked build sized both windows of a point on the fewest fins of the cell, with 3 time constants for any stack, and its step on the most fins. Each output edge is now sized on the stack that drives it, with 1.5, 3.5 and 3 time constants for one, two and three devices in series, and the step bound counts every device in series. The figures below were taken with the benchmark on commit 016ead6 and on the commit that followed it, on this machine while other runs shared it, so only the time points compare.

| cell | side states | points a flavour | time points per point, before | time points per point, after | core-seconds, R, L and SL, before | core-seconds, R, L and SL, after |
|---|---|---|---|---|---|---|
| INVx1 (R only) | 1 | 243 | 1,095 | 1,095 | 20 | 30 |
| NAND2xp33 | 2 | 82 | 3,150 | 1,096 | 81 | 47 |
| NOR2xp33 | 2 | 82 | 3,150 | 1,096 | 83 | 53 |
| NAND3xp33 | 3 | 123 | 2,473 | 1,218 | 177 | 100 |
| AOI22xp5 | 12 | 492 | 1,822 | 1,187 | 773 | 466 |
| MAJIxp5 | 6 | 246 | 1,822 | 1,187 | 464 | 367 |

The time points do not depend on the flavour, because the bounds are fixed. Over the 3,075 stacked points of the three flavours the mean falls from 2,113 to 1,176 time points, and the core-seconds from 1,578 to 1,035 although the second run found the machine busier (INVx1 took 0.124 core-seconds a point against 0.082). No point needed a doubled window in either run, and `prinvo sweep --cells ci` on the new bounds reported 0 of 4,506 points.

The finer-step tests hold the chosen step to 0.5 % of ten times as many steps on delay and transition at the four corners of the grid of INVx1 and NAND2xp33 (pin A), NAND3xp33 (every pin) and AOI22xp5 (pin A1 in its three side states), all in R. The worst difference is 0.22 % (INVx1 cell_fall, and AOI22xp5 cell_rise from A1). The same comparison on every side state of the five stacked cells in R, L and SL (1,200 delays and transitions) stays within 0.25 %, except at 320 ps and 0.36 fF in SL, where cell_fall from B of NAND2xp33 (-0.387 ps against -0.381 ps) and from B1 of AOI22xp5 with A1, A2 and B2 at 0, 0 and 1 (-0.628 ps against -0.623 ps) differ by 5.8 and 5.3 fs, 0.58 % and 0.53 % of the 1 ps floor. The step at that point is set by the input ramp and did not change, and the first stacked build gave the same values. The file `tests/simulation.rs` took 61 s on one test thread with the new cases, against 37 s before.

## The full cell set

`prinvo run --cells all` writes the direct library of every built cell in every flavour, which CI does not. On this machine with 8 cores and a cache that held the CI set, on commit d1e35e4, it took 865 s wall and 6,710 core-seconds, about 56 minutes on 2 cores, so it stays out of CI. `signoff run -D set=all` then took 106 s wall for the direct library and 128 s for the model library, on the same build with the sign-off configuration of the commit that followed (the rebuilt samples of each set in its own cell list). Both ended OPEN with only pending rows open: the direct library of all 18 cells passed 405 of 405 arcs items and both of its faults, with a kit median of 2.37 %, and the model library passed 189 of 189 arcs items, with a kit median of 2.72 %. The mapping step of that run mapped and proved the direct libraries of R, L and SL and the model library of R.
