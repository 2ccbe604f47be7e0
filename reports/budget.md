# CI budget

CI must end within 60 minutes on a 2-core machine, and `.ci/run` is planned for 40. The figures below were measured by `.ci/run` on a clean clone with an empty `HOME` and `CI=true`, pinned to two cores of this 8-core machine with `taskset -c 0,1` (or `2,3`) while other work ran on the other cores. Each step prints its wall time and the user and system time of all its processes, and the core-seconds are their sum. Core-seconds over two understate a 2-core run, so only the pinned wall time counts against the budget.

## Slow light-load points

Commit 4f6d311 gives every arc and side state 8 fixed unseen points and every pooled arc and side state 8 fixed selection points at slow inputs and light loads, adds the crossover transition candidate, and returns AOI22xp5 SL and the planted AOI22xp5 sense fault to the CI model sample. It was measured on a clean clone pinned to cores 0 and 1 while a full-set `signoff run` used cores 2 to 7 for the first 9 minutes and the other cores were idle after that.

| step | commit 4f6d311, wall (s) | core-seconds |
|---|---|---|
| `cargo build --release` (from clean, crates fetched) | 126 | 223 |
| `cargo test --release` | 208 | 299 |
| `prinvo run --cells ci`, with the paths | 774 | 1,471 |
| `signoff run`, model library, with its three fault rebuilds | 296 | 570 |
| `signoff run`, direct library, with its fault rebuild | 59 | 100 |
| whole `.ci/run` | 1,461 (24.4 min) | 2,663 |

It exits 0 with both `signoff` variants OPEN on pending rows only (model: 568 of 568 arcs items and all three faults caught; direct: 56 of 56 and its fault caught). The run is shorter than the one of 26b5020 although it sweeps more points, because the other cores were busy for only part of it, so the two runs do not compare step by step.

## Path study

Commit 26b5020 adds `prinvo paths --check` to `prinvo run`: 13 ngspice sessions and their Yosys and OpenSTA runs with the model, direct and shipped libraries, and the path tests of `tests/paths.rs`. It was measured on a clean clone pinned to cores 2 and 3 while other work used the other cores.

| step | commit 26b5020, wall (s) | core-seconds |
|---|---|---|
| `cargo build --release` (from clean, crates fetched) | 249 | 411 |
| `cargo test --release` | 355 | 508 |
| `prinvo run --cells ci`, with the paths | 864 | 1,625 |
| `signoff run`, model library, with its fault rebuilds | 310 | 583 |
| `signoff run`, direct library, with its fault rebuild | 99 | 163 |
| whole `.ci/run` | 1,877 (31.3 min) | 3,290 |

It exits 0 with both `signoff` variants OPEN on pending rows only (model: 384 of 384 arcs items and both faults caught; direct: 56 of 56 and its fault caught). The paths add about 47 s on two workers to `prinvo run` (`prinvo --jobs 2 paths --cells ci` alone on commit 879f87b, 86 core-seconds), and the step as a whole took 864 s against 892 s before them, within the spread of runs that share the machine.

## Default groups over their states

Commit 349e356 writes each default group as the largest value over its side states and draws 96 unseen points an arc in the full set, while the CI set keeps its 24. It was measured on a clean clone pinned to cores 0 and 1 while other pinned runs and `signoff` used the other cores.

| step | commit 349e356, wall (s) | core-seconds |
|---|---|---|
| `cargo build --release` (from clean, crates fetched) | 220 | 388 |
| `cargo test --release` | 327 | 473 |
| `prinvo run --cells ci` | 892 | 1,631 |
| `signoff run`, model library, with its fault rebuilds | 297 | 568 |
| `signoff run`, direct library, with its fault rebuild | 94 | 155 |
| whole `.ci/run` | 1,829 (30.5 min) | 3,216 |

It exits 0 with both `signoff` variants OPEN on pending rows only (model: 384 of 384 arcs items, both faults caught, kit median 4.50 %; direct: 56 of 56, its fault caught, 4.46 %). The larger draw costs only the full set, whose sweep of the extra points and review cases took 14.2 minutes on 4 workers (`prinvo --jobs 4 run --cells all` on commit cb3bca2 with the cache of the full set before it, 3,162 core-seconds).

## Driver waveform

Commit 2d45e3f drives every arc and charge bench with the measured driver waveform, whose edge spans 1.94 input transitions from 0 to 100 % against 1.25 for a straight ramp, and counts each window from the input's 90 % crossing. It was measured on a clean clone pinned to cores 2 and 3 while a full-set run and another pinned run used the other cores.

| step | commit 2d45e3f, wall (s) | core-seconds |
|---|---|---|
| `cargo build --release` (from clean, crates fetched) | 207 | 326 |
| `cargo test --release` | 332 | 478 |
| `prinvo run --cells ci` | 805 | 1,531 |
| `signoff run`, model library, with its fault rebuilds | 341 | 610 |
| `signoff run`, direct library, with its fault rebuild | 114 | 185 |
| whole `.ci/run` | 1,799 (30.0 min) | 3,131 |

It exits 0 with both `signoff` variants OPEN on pending rows only (model: 424 of 424 arcs items and both faults caught; direct: 56 of 56 and its fault caught; kit median 4.40 % and 4.46 %). `prinvo run --cells ci` took 805 s against 858 s under the ramp on commit cad8dbb. The two runs shared the machine with different loads, and their time points were not counted, so the cost of the longer edges alone is not known from them. The driver waveform bench runs in the full-set run only (about 55 s on 3 workers, 154 core-seconds). The full-set run of commit c6ea596 took 33.5 minutes on 6 workers (`prinvo --jobs 6 run --cells all`, 10,161 core-seconds), from an empty cache.

## XOR2xp5, BUFx8 and the fixed sample

| step | commit e786a5c, wall (s) | core-seconds | commit 587f579, wall (s) | core-seconds |
|---|---|---|---|---|
| `cargo build --release` (from clean, crates fetched) | 252 | 398 | 223 | 396 |
| `cargo test --release` | 427 | 579 | 426 | 573 |
| `prinvo run --cells ci` (devices, sweep, library, check, report, map) | 1,696 | 3,177 | 1,106 | 2,020 |
| `signoff run`, model library, with its fault rebuilds | 325 | 609 | 308 | 583 |
| `signoff run`, direct library, with its fault rebuild | 90 | 151 | 91 | 156 |
| whole `.ci/run` | 2,791 (46.5 min) | 4,914 | 2,155 (35.9 min) | 3,728 |

Commit e786a5c builds XOR2xp5 and BUFx8 in the model library of R, L and SL, with every other cell of the model library in all three flavours, as the CI set stood before. It exits 0 with both `signoff` variants OPEN on pending rows only, and takes 46.5 minutes, over the 40 planned. Commit 587f579 makes the last cut of the plan. The model library's CI set is a fixed sample, every cell in R and INVx1, NAND2xp33, NOR2xp33 and XOR2xp5 in L and SL, and the cells of L and SL take the pooled choice of their flavour committed under `lib/choices`, which `prinvo run --cells all` holds its fresh choice to. The same commit also adds INVx2, INVx3, INVx4, INVx6 and INVx8 in R to both sets. It takes 35.9 minutes. Its model `signoff` run failed on two pending rows that only the full set needs (BUFx8 in L and SL, outside the sample), which commit cad8dbb moves to rows named by the cell set. That commit is measured below. The two runs shared the machine with each other and with path runs on the other cores, so their `cargo build` took 223 to 252 s against 164 s alone.

In the CI set of 587f579 the sweep measures INVx1 in every flavour on its full grid with its training, unseen and 24 selection points, the other cells of the sample at their 9 training, 24 unseen and 8 selection points in every side state, and the full 15 by 13 grid of the direct library of NAND2xp33 and NOR2xp33 in R. The test step holds the finer-step test of the two-stage class (XOR2xp5 and BUFx8 at their four grid corners, about 180 s on two cores).

Commit cad8dbb, the sample with the sign-off runs named by cell set, was measured alone on cores 0 and 1 while the other cores held only light work:

| step | commit cad8dbb, wall (s) | core-seconds |
|---|---|---|
| `cargo build --release` (from clean, crates fetched) | 151 | 277 |
| `cargo test --release` (260 tests) | 345 | 487 |
| `prinvo run --cells ci` | 858 | 1,604 |
| `signoff run`, model library, with its fault rebuilds | 273 | 512 |
| `signoff run`, direct library, with its fault rebuild | 91 | 155 |
| whole `.ci/run` | 1,717 (28.6 min) | 3,035 |

It exits 0 with both `signoff` variants OPEN on pending rows only (model: 450 of 450 arcs items, both faults caught; direct: 63 of 63, its fault caught). The commits after it change one constructor of the transfer bench, which renders the same decks, and the documents.

## Earlier measurements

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

A stacked cell in the benchmark takes its training and unseen points and its selection points in every side state, and the grid of its direct library is left out. At the commits below that was 41 points a state (8 selection points). With the 8 fixed unseen and 8 fixed selection points at slow inputs and light loads it is 57, and the benchmark was not run again for them. Other cells and flavours can be named after `--`. The first stacked build sized both windows of a point on the fewest fins of the cell, with 3 time constants for any stack, and its step on the most fins. Each output edge is now sized on the stack that drives it, with 1.5, 3.5 and 3 time constants for one, two and three devices in series, and the step bound counts every device in series. The figures below were taken with the benchmark on the changes of commits ef8bf4d (before) and 35a9ffb (after), run on a branch before they were applied here with no change to the sweep, on this machine while other runs shared it, so only the time points compare.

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

### Two-stage cells

A two-stage arc is stepped on its output stage, whose window gains 1.5 time constants for the second stage. At a slow input each further stage sharpens the edge, so the edge bound is the full ramp over 10 and again over 2 for every stage past the first (`ramp_to_edge_ratio_per_stage`). Without that second ratio XOR2xp5 R from A with B low missed the finer-step test at 320 ps and 0.36 fF (fall_transition 14.97 against 14.82 ps, 1.03 %). Over 10 it passed at 0.11 % and cost 4,055 time points a point in the full-set sweep, and over 2 it passes at 0.25 %. The benchmark on commit 587f579, `cargo bench --bench sweep_cost -- XOR2xp5_ASAP7_75t_R BUFx8_ASAP7_75t_R`, gave these, with the machine shared:

| cell | side states | points a flavour | time points per point | core-seconds per point | points run again with a doubled window |
|---|---|---|---|---|---|
| XOR2xp5 (R) | 4 | 164 | 1,888 | 0.905 | 0 |
| BUFx8 (R) | 1 | 41 | 2,192 | 2.000 | 2 |

These stay above the 1,100 time points of INVx1 that the class aimed at. The finer-step test `two_stages_step_matches_ten_times_finer_step` holds delay and transition of XOR2xp5 R (pin A with B low, both stages) and BUFx8 R within 0.5 % of ten times the steps per edge at the four grid corners, the worst being 0.25 % (XOR2xp5 fall_transition at 320 ps and 0.36 fF). It prints the inner node's edges and does not gate them, because an inner delay error moves between the two stage fits and leaves their sum: they differ by up to 1.59 % on XOR2xp5 and 2.66 % on BUFx8 (inner delay_fall at 5 ps and 368.64 fF), where the step is set by the output stage.

## The full cell set

`prinvo run --cells all` writes the direct library of every built cell in every flavour, which CI does not. The stop time of every arc deck moved by half a step in this issue, so the cache held none of the decks. With 6 workers the first sweep of every cell then took 24.2 minutes and 7,460 core-seconds, and the sweep of XOR2xp5 and BUFx8 again after their slow-input step changed to the rule of commit 9fe1c59 took 8.6 minutes. `signoff run -D set=all` on the build of commit ddf4094 ended OPEN for both libraries with only pending rows open: the model library of its 26 cells passed 918 of 918 arcs items and both of its faults, with a kit median of 2.63 %, and the direct library of all 29 cells passed 1,011 of 1,011 arcs items and its fault, with a kit median of 2.27 %. The mapping step mapped and proved the model and direct libraries of R, L and SL. Commit cad8dbb renamed the sign-off runs by cell set and its rows, and `signoff run -D set=all` on the same build under the new names (commit d083b13) again ended OPEN for both libraries on pending rows only, with the same items and kit medians.

A sweep of the CI set in a fresh clone at another path, with the cache of this checkout copied in, took 2.9 s and wrote no deck and no cache entry, so it ran no ngspice job.
