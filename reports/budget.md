# CI budget

CI must end within 60 minutes on a 2-core machine, and `.ci/run` is planned for 40. The figures below were measured by `.ci/run` on a clean clone with an empty `HOME` and `CI=true`, pinned to two cores of this 8-core machine with `taskset -c 0,1` while other work ran on the other six. Each step prints its wall time and the user and system time of all its processes, and the core-seconds are their sum. Core-seconds over two understate a 2-core run, so only the pinned wall time counts against the budget.

| step | commit 30ebe96, wall (s) | core-seconds | commit bc70af2, wall (s) | core-seconds |
|---|---|---|---|---|
| `cargo build --release` (from clean, crates fetched) | 160 | 295 | 164 | 296 |
| `cargo test --release` | 233 | 344 | 219 | 326 |
| `prinvo run --cells ci` (devices, sweep, library, check, report, map) | 1,529 | 2,950 | 988 | 1,892 |
| `signoff run`, model library, with its fault rebuilds | 256 | 369 | 364 | 661 |
| `signoff run`, direct library, with its fault rebuilds | 384 | 696 | 93 | 150 |
| whole `.ci/run` | 2,561 (42.7 min) | 4,653 | 1,828 (30.5 min) | 3,325 |

Commit 30ebe96 is the stacked-cell repair: a timing group per side state, the pooled choice of forms with 8 selection points on every stacked arc and side state, and the transition stack factor. It was over the 40 minutes planned and under the 60 of the specification. Commit bc70af2 adds two cuts, and both exit 0 with both `signoff` variants OPEN on pending rows only.

| cut | what moved | sweep time points of the CI set |
|---|---|---|
| none (30ebe96) | | 12.72 million in 5,232 points, 2,432 a point |
| the window and step of each output edge sized on its own stack, windows by stack depth (below) | every stacked point | about 11.34 million at the old step become 6.26 million |
| the NAND3 gate-length fault moved to the model variant, so NAND3xp33 R leaves the direct CI sample | 558 points of its direct grid, about 1.38 million time points at the old step, and the fault's rebuild moves from the direct `signoff` run to the model run | |
| both (bc70af2) | | 6.26 million in 4,674 points, 1,338 a point |

Both cuts landed before the second pinned run, so the split between them comes from the time points of the two caches, which are exact, and not from a run of each. The later commits (9af108e, c1b5700 and the reports) change the review-case check of `prinvo check`, the committed samples and the reports, and no deck.

In the CI set the sweep measures, in every flavour, INVx1 on its full grid with its training, unseen and 24 selection points, and the five stacked cells of the model library at their 9 training, 24 unseen and 8 selection points in every side state (25 arcs and side states a flavour), with the two review cases of MAJIxp5 R. The direct library adds the full 15 by 13 grid of NAND2xp33 and NOR2xp33 in R. Each arc and side state also gets a DC transfer sweep and a pin charge bench at ten times the step.

## Sweep cost per point

The benchmark `cargo bench --bench sweep_cost` sweeps every point of INVx1 in R and the CI points of NAND3xp33 in R with an empty cache on 2 workers. The time point count is exact, so it compares across machines, while core-seconds vary with the load of the machine.

| policy | run | points | core-seconds per point | ngspice time points per point |
|---|---|---|---|---|
| step from the fast time constant over 60, window 4 time constants (first build) | the plan's measurement on 20 points | 20 | 0.475 | 5,866 |
| the same | the benchmark on the sweep code of commit fb99186 in a scratch copy | 243 | 0.342 to 0.385 | 5,086 |
| step from the larger of the fast time constant and the ramp over 10, 40 steps per edge, window 1.5 time constants for one device and 3 for a stack | the benchmark on commit 33907f4 | 243 | 0.086 | 1,095 |

The issue's limits of 0.15 core-seconds and 1,600 time points per INVx1 point are met. With 60 steps per edge the new step would take 1,634 time points per point on the same 243 points, which is why 40 was chosen.

### Stacked cells

A stacked cell in the benchmark takes its training and unseen points and 8 selection points in every side state, 41 points a state, and the grid of its direct library is left out. Other cells and flavours can be named after `--`. The first stacked build sized both windows of a point on the fewest fins of the cell, with 3 time constants for any stack, and its step on the most fins. Each output edge is now sized on the stack that drives it, with 1.5, 3.5 and 3 time constants for one, two and three devices in series, and the step bound counts every device in series. The figures below were taken with the benchmark on the changes of commits ef8bf4d (before) and 35a9ffb (after), run on a branch before they were applied here with no change to the sweep, on this machine while other runs shared it, so only the time points compare.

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

`prinvo run --cells all` writes the direct library of every built cell in every flavour, which CI does not. On this machine, on commit bc70af2 with 6 workers on six cores and a cache that held the CI set of the same commit, it took 977 s wall and 5,398 core-seconds, so it stays out of CI. `signoff run -D set=all` on that build (with the check of commit 9af108e, which changes no file that `signoff` reads) ended OPEN for both libraries with only pending rows open: the direct library of all 18 cells passed 837 of 837 arcs items and its fault, with a kit median of 2.28 %, and the model library of its 17 cells passed 762 of 762 arcs items and both of its faults, with a kit median of 2.61 %. The mapping step of that run mapped and proved the model and direct libraries of R, L and SL.

A sweep of the CI set in a fresh clone at another path, with the cache of this checkout copied in, took 2.9 s and wrote no deck and no cache entry, so it ran no ngspice job.
