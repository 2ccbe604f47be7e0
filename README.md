# Prinvo

Prinvo is a Rust program that measures ASAP7 standard cells in ngspice, fits first-order CMOS models to the measurements and writes NLDM Liberty from the fitted models. It shows how far the textbook models carry on a 7 nm FinFET kit.

The n and p devices of each flavour (R, L and SL) are fitted with a square law (K, Vth and λ per fin, with K pinned to the simulated on-current) and an equivalent resistance Req averaged over Vds from VDD to VDD/2 with the device held in saturation. A cell arc is then modelled from the device fit alone, with C the output load and Cp a fitted parasitic load:

    delay      = ln 2 · R · (C + Cp) + slope term
    transition = T · R · (C + Cp) + slope term

R is the saturated Req divided by the fins of the switching devices and multiplied by the measured stack factor of their stack height. T is the transition factor of the kit's inverter nearest in fins (INVx1, INVx2, INVx4 or INVx8, measured per flavour and polarity), multiplied for a stack by its transition stack factor over its stack factor. The slope term is a function of the input transition s and of the ratio s/τ, where τ = R (C + Cp), with at most two fitted coefficients per table. A transition form may also take the stage's gain at V_M from a DC transfer sweep, with no fitted coefficient (the crossover form switches from a light load's slope to a heavy load's where τ equals the input's time through the stage's high-gain region). The fit minimises the squared error relative to each training value, taken against at least 20 ps, because the bound allows 2 ps below 40 ps and a value below 20 ps then still weighs twice what the bound gives it. A delay may also carry the switching-threshold term, the input's time from its 50 % crossing to V_M (`(V_M/VDD - 1/2) · s / 0.8` under a straight ramp), taken at the input edge of the first stage, with V_M taken from the fitted law (by current balance of the arc's stacks, the driven device's place in the stack averaged) or from a DC transfer sweep, and no fitted coefficient. The form and the V_M source of each flavour, table kind and input edge are chosen on selection points pooled over the flavour's cells of the full set (24 drawn on INVx1 and 8 on every other arc and side state, and 8 fixed ones at slow inputs and light loads), and every cell of the flavour takes the same choice. A candidate ranks by the number of pooled tables within the bound, then by the worst share among those tables, and a table that misses under every candidate takes no part. No arc coefficient scales R or T, which keeps the device fit visible in the cells.

Two libraries are written for each flavour and corner. The model library holds the fitted model evaluated on the cell's grid, and the direct library holds the measured tables on the same grid. The direct library separates the error of the model from the error of NLDM timing itself. Both grids are fixed per cell in `cells.toml`. The numbers in both libraries come from the project's ngspice runs, and no table of a shipped library is copied.

The procedure that sets Vth and λ is chosen on INVx1 by a fixed rule among three candidates, and the fitted law is then judged on INVx2, INVx4 and INVx8 of the kit at loads the fit never saw. It must predict V_M, both noise margins and both inverter delays within 5 % of ngspice. R and L meet this. SL misses NM_H by up to 5.9 %, so its law is not published as a level-1 card and stands in `signoff/pending`. `reports/devices.md` gives every candidate, every figure and its error.

The tt corner is built. The model library covers INVx1, NAND2xp33, NOR2xp33, NAND3xp33, AOI22xp5, MAJIxp5, XOR2xp5 and BUFx8 in R, L and SL, and the inverter sizes of the path study (INVx2, INVx3, INVx4, INVx6 and INVx8) in R. Every side state that lets a pin switch the output is simulated and fitted on its own, so AOI22xp5 and MAJIxp5 carry a timing group per state with its `when` beside the default group, and each XOR2xp5 pin carries a positive-unate and a negative-unate group with their `when` and no default group, as the kit's own library does. A two-stage arc (BUFx8, and the positive-unate groups of XOR2xp5) is the sum of its stages. Its benches also probe the inner node at a gate of the output stage, found from the structure of the extracted netlist, and each stage is fitted on its own node with its own device-level R, V_M and slope terms. Under the driver waveform, with default groups that hold the largest value over their states and 104 unseen points an arc and side state (12 cell centres, 84 log-uniform draws and 8 fixed points at slow inputs and light loads, full set of commit fa534a2), every cell passes at its unseen points and review cases, formula and written table alike, except five that `cells.toml` leaves out of the model library and `signoff/pending` lists with their measured error. BUFx8 misses its fall transition at 320 ps and 8.15 fF by 2.08, 1.80 and 2.02 of the bound in R, L and SL, INVx6 R its rise transition by 1.07 at 228 fF, and XOR2xp5 L its fall transition by 1.05 at 185 ps and 6.66 fF. `reports/inverter.md` gives every candidate form on INVx1 and the pooled choice of each flavour with every candidate's standing, `reports/pool_move.md` what XOR2xp5, BUFx8 and the inverter sizes moved in that choice, and `reports/cells.md` every cell's worst error per timing group, its stack factor and the error histograms. Thirteen short paths of kit cells are simulated in ngspice and timed in OpenSTA with each library (`reports/paths.md`). The ten paths that the model library holds are within 9.5 % of ngspice on both input edges, and the direct library holds all thirteen within 7.8 %, while the kit's shipped library is up to 17.9 % slow on the sized chains. The other three paths pass a cell that is left out of the model library and stand in `signoff/pending` by name. The FF and SS corners stand there too until they are built.

## Requirements

| tool | use |
|---|---|
| Rust with cargo | builds `prinvo` and runs the tests |
| ngspice 45 with OSDI | all simulations, with BSIM-CMG loaded as an OSDI device |
| OpenSTA (`sta`) | reads the written Liberty |
| Yosys | maps a small design with the written libraries |
| `signoff` | signs off the written libraries (see below) |

Two environment variables must be set. The kit is read in place from them, and nothing of it is copied into the repository.

| variable | files read |
|---|---|
| `PDK_ROOT` | `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`, `$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm` and the netlists `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp` |
| `FLOW_HOME` | the shipped Liberty headers under `$FLOW_HOME/platforms/asap7/lib/NLDM` (thresholds, units and operating conditions) and the LEF under `$FLOW_HOME/platforms/asap7/lef` (cell area) |

The `.sp` netlists are used because they carry the extracted parasitics. Each cell's block is rewritten for ngspice into a copy under `build/`.

## Running

The main job builds the program and runs all steps on the CI cell set:

    cargo build --release && ./target/release/prinvo run --cells ci

`prinvo run` fits the devices with the device gate, checks the driver waveform, sweeps the cells, writes both libraries, applies the accuracy gate, writes the reports, maps a small design with each library and times the paths. It stops at the first step that fails. You can also run the steps one at a time.

| command | reads | writes |
|---|---|---|
| `prinvo devices [--check]` | kit models, the INVx1, INVx2, INVx4 and INVx8 netlists, `decks/` | `build/devices/tt/FLAVOUR.toml`, `build/devices/tt/FLAVOUR.lvl1.sp` (published flavours), `build/devices/tt/inverters.json` |
| `prinvo waveform [--check]` | kit models, the INVx1 netlists, `decks/driver_waveform.sp`, `lib/waveform/tt.toml` with `--check` | `lib/waveform/tt.toml` (not with `--check`), `build/cache/` |
| `prinvo sweep --cells SEL` | kit netlists, `cells.toml`, `decks/`, `lib/waveform/tt.toml` | `build/measure/tt/CELL.json`, `build/cache/` |
| `prinvo library --cells SEL` | device fits, measurements, Liberty header, LEF, `lib/waveform/tt.toml` | `signoff/waveform.toml`, `build/lib/model/tt/CELL.lib`, `build/lib/direct/tt/CELL.lib`, `build/lib/choices/tt/FLAVOUR.toml`, `build/lib/choices.csv`, `build/lib/pool_misses.csv`, `build/lib/errors.csv`, `build/lib/forms.csv`, `build/lib/interpolation.csv`, `build/lib/charges.csv`, `build/lib/run.txt` (the command and commit that wrote them) |
| `prinvo check --cells SEL` | `build/lib/`, `cells.toml`, `signoff/pending` | exit status, with each miss named |
| `prinvo map --cells SEL` | written libraries, `tests/cases/mapping/` | `build/mapping/KIND-FLAVOUR.v`, `build/mapping/summary.csv` |
| `prinvo paths [--cells SET] [--path NAME] [--check]` | `paths/paths.toml`, kit netlists, `decks/path.sp`, `sta/`, `lib/waveform/tt.toml`, written libraries, the shipped Liberty, `build/lib/charges.csv`, `build/lib/models.json`, `signoff/pending` | `build/paths/results.csv`, `build/paths/LIBRARY/PATH/` (Verilog, scripts and logs), `reports/paths.md` (without `--path`) |
| `prinvo report` | device fits, `build/devices/tt/inverters.json`, `lib/waveform/tt.toml`, `build/lib/forms.csv`, `build/lib/errors.csv`, `build/signoff/*/report.json` where signoff has run | `reports/devices.md`, `reports/inverter.md`, `reports/cells.md`, `reports/histograms/*.svg` |

`SEL` is either a set of `cells.toml` (`ci` or `all`) or a comma-separated list of cell names, with or without the flavour suffix (`INVx1` selects all three flavours, `INVx1_ASAP7_75t_R` one of them). Each cell lists, per set, the flavours of its model library and of its direct library. CI builds a fixed sample of both: the model library of every cell in R, of INVx1, NAND2xp33, NOR2xp33 and XOR2xp5 in L and SL and of AOI22xp5 in SL (which the path of the planted sense fault passes), and the direct library of INVx1 in every flavour with NAND2xp33 and NOR2xp33 in R. The forms of a flavour are chosen on the selection points of its cells in the full set, so a set that holds only a sample of a flavour's cells takes the choice committed under `lib/choices/CORNER/FLAVOUR.toml`. A set that holds every cell of the flavour chooses afresh and fails when its choice differs from the committed one. After such a failure you check every cell of the flavour with `prinvo run --cells all`, and then commit the fresh choice from `build/lib/choices/`. A list of names builds both libraries. `signoff/cells-LIBRARY-SET.toml` gives `signoff` the same cells, and a unit test holds the two to each other.

A build of a whole cell set also removes the written Liberty files of every cell outside the set from `build/lib/model/CORNER/` and `build/lib/direct/CORNER/`, because `signoff` reads every file in those folders. A `--cells ci` run after a `--cells all` run therefore leaves only the files of the CI set. A build of named cells, such as a fault's rebuild, replaces its own files and leaves those of other cells in place.

`prinvo devices` sweeps one device of each flavour and polarity at 1, 2 and 3 fins, fits the square law by each candidate procedure, measures the kit's inverters (a DC transfer curve with the output unloaded and delays with a 5 ps input) and keeps the procedure that the rule chooses. It also measures the delay and transition stack factors of two and three devices in series, and the transition factor of INVx1, INVx2, INVx4 and INVx8, and writes each published flavour's laws as a level-1 card, which it plays back in an inverter. With `--check`, it fails when a fitted on-current is more than 0.5 % from the simulated one, when the playback's V_M or a delay is more than 1 % from a numerical integration of the same law, or when a published flavour misses V_M, NM_L, NM_H, tpHL or tpLH by more than 5 % at an unseen inverter or load. A flavour listed under `unpublished_device` in `cells.toml` must miss and must stand in `signoff/pending`. `prinvo library` writes whatever it measured and fitted and exits 0 when all runs completed, even when a model misses. `prinvo check` is the accuracy gate. It fails unless, in every timing group of every cell in the model library, both the model's formula and the written table (interpolated bilinearly, as OpenSTA reads it) are within 5 % or 2 ps of ngspice (whichever is larger) at each unseen point and each review case (96 unseen points an arc and side state in the full set, 24 in the CI set), bilinear interpolation on the fixed grid stays within the larger of 1 % of the model and 0.4 ps at the midpoints of every grid cell and its edges, and every cell left out of the model library is named in `signoff/pending`. A left-out cell in `cells.toml` records the worst share that the full set measured, and the full set fails when the run measures another share or when every judged point passes. The CI set draws fewer unseen points, so it only fails when it measures more than the recorded share. A default group's delay is judged against the slowest side state, and its transition against the largest transition over the states.

`prinvo waveform` measures the driver waveform at tt and writes `lib/waveform/tt.toml`, which is the one source of the waveform for every corner. Each flavour's deck drives a chain of INVx1 with a 20 ps ramp. Every stage drives the next one and three loads, and every load drives four INVx1 with open outputs. Both edges are sampled at the inputs of the third and fourth stages where they cross 1, 5 and 95 % of the swing and every 10 % from 10 to 90 %, each crossing after the start of the input edge that causes it. An edge is normalised to its own 10 to 90 % time and centred on its 50 % crossing, and shares 0 and 100 % extend its 1 to 5 % and 90 to 95 % segments in a straight line. The waveform is the mean of the 12 edges, and the file's comments give the least and greatest time of the edges at each share. The bench takes about 50 s of one core a flavour, so only `prinvo run --cells all` measures it again. That run fails when a share has moved by more than 1 % of the slew from the committed file, and every other set reads the committed file. `prinvo waveform --check` makes the same comparison without writing. After such a failure you run `prinvo waveform`, check the new spread and commit the file.

A pin with several enabling side states (AOI22xp5, MAJIxp5) has a timing group per state, with its `when` and its own model, and a default group without `when`. Each table of the default group holds, at every grid point, the largest value over the states, the delay of the slowest state and the largest transition, each table on its own, so both stay continuous where two states tie. In the model library the largest value is taken over the states' models, and in the direct library over the measured states. A build of a whole cell set (`ci` or `all`) chooses each flavour's forms on its pool and stores the choice in `build/lib/choices/`, and a build of named cells, such as a fault's rebuild, reuses the stored choice. A set build whose fresh choice differs from the stored one fails unless the set checks every cell of the flavour.

An input pin's `rise_capacitance` and `fall_capacitance` are the charge drawn between the input's 10 and 90 % crossings of that edge at the middle training point, over 0.8 VDD, and `capacitance` is their mean. OpenSTA uses one number per pin and edge for the delay and the transition of the arc that drives the net, and a receiving gate draws less charge before its input reaches the delay threshold than afterwards, so neither the charge up to 50 % nor the charge over the whole swing times a path well. The charge bench measures all three, and `reports/cells.md` gives them for every pin. `signoff` compares pin capacitance with its own charge over the whole swing, which the slew-window value falls below on some stacked pins, so `signoff/prinvo.toml` declares the project's definition under `[models] differs.capacitance`. A test of the bench on a linear capacitor in place of a pin stands in for that comparison, because all three definitions must give the capacitor back.

A review case (`[[cell.review]]` in `cells.toml`) is a point that a review found beyond the bound. It is swept with its cell and judged like the unseen points. A cell whose side states can turn on devices in parallel with the switching path gives its transistor network in `network` (AOI22xp5, whose rising output in the state with both devices of the other pair on sees one device in series with a parallel pair). R of such a state is scaled by the network's series-parallel resistance in devices over the stack height, 0.75 there, against a measured delay slope of 0.776 of the other states.

`prinvo map` synthesises a 4-bit adder and an 8-input parity tree (`tests/cases/mapping/adder_parity.v`) in Yosys with `abc -liberty` over the written files of each library kind and flavour, merged into one file because ABC refuses a library of one cell, and proves the mapped netlist equal to the source with a SAT miter. ABC's default mapper crashes on a library without a buffer, so the script maps with `amap`. A kind and flavour whose written files lack INVx1, NAND2xp33 or NOR2xp33 is not mapped, and the command fails unless `signoff/pending` lists it as `project:mapping:SET:KIND_FLAVOUR` for the cell set (`ci`, `all`, or `cells` for a list of names), and fails when such a row stands for a library that maps.

Each point of an arc is one transient in which the input rises, the output settles, and the input falls. Both input edges follow the driver waveform of `lib/waveform/tt.toml`, scaled so that its 10 to 90 % time is the table's input transition. The committed waveform reaches 50 % after 0.36 of its 10 to 90 % time and spans 1.94 of it from 0 to 100 %, against 0.5 and 1.25 for a straight ramp (`prinvo waveform` of commit 77f7634). `prinvo library` writes `signoff/waveform.toml` and the `normalized_driver_waveform` group of every Liberty file from the same file, so that `signoff` drives its own runs with it. The device step keeps a straight ramp for its inverter delays, because the device gate compares the law with ngspice under the input that the textbook figures assume.

The window after each input edge, counted from its 90 % crossing, and the maximum time step come from fixed bounds in the `[simulation]` table of `cells.toml`, never from a fit. Each output edge is sized on the stack that drives it, with its polarity's fins and the number of devices in series, and the point takes the shorter of the two edges' steps. A point whose output has not come within 1 % of VDD of its rail by the end of a window is run again with its windows doubled, at most twice, and `prinvo sweep` prints how many points needed it. The comments in `cells.toml` give the measurements behind each bound.

Measurements are cached in `build/cache/`. The key is the SHA-256 of the rendered deck with the checkout's build folder taken out of it, the text of the cell's own subcircuits, the model file, the simulator options and the ngspice version line. No path of the checkout enters the key, so you can copy `build/cache/` to another checkout or share it between machines, and it is reused there. The key changed to this form with the commit that took the build folder out of it, so a cache made before that commit is not reused and is simulated again once. Nothing from a fit enters a deck, and a changed fit reuses the measurements. A failed job is never cached.

`--jobs N` sets the number of workers. Each worker owns one run folder (`build/runs/worker-K`) and runs ngspice with one thread.

## Path study

The paths of `paths/paths.toml` are four INVx1 chains of six stages at fanout 1 to 4 (the side loads have open outputs), four chains through NAND3xp33, AOI22xp5, MAJIxp5 and XOR2xp5 in mixed flavours, a chain with BUFx8 driving 150 fF, and four inverter chains from INVx1 to 16 INVx1 inputs at stage ratios near 2, e, 4 and 16. Every path starts at port `in` and ends at port `out`, and the side inputs of its stages are constants.

`prinvo paths` writes each path as structural Verilog of kit cells, reads it in Yosys against each library (a cell that the library lacks stops Yosys, which names it) and times it in OpenSTA from `sta/path.tcl` with a 20 ps input transition and the path's own load, for a rising and a falling input. The constants are set with `set_case_analysis`, and `sta_cond_default_arcs_enabled 0` makes OpenSTA time each stage with the `when` group that they select. The same kit `.sp` cells, with their parasitics, are simulated in one ngspice session a path from `decks/path.sp`. The input follows the committed driver waveform at 20 ps from 10 to 90 %, rising and then falling, and the side constants are DC sources. The sessions run on the worker pool, and the window of each edge is doubled while the output has not settled, at most twice. The 13 sessions and their timing runs take about half a minute on 4 workers.

Each input edge is paired with the output edge that follows it in ngspice and in OpenSTA. The libraries timed are the model library, the direct library and the kit's shipped library, which is read in place for timing only. The shipped files declare their own near-ramp driver waveform (PreDriver20.5), while the first stage in ngspice sees the project's waveform. A second table times the model and direct libraries again with each of the three pin capacitances of the charge bench, in temporary copies under `build/paths/capacitance/`. The sized chains are reported with the stage ratios achieved, the chain of least delay in ngspice and in OpenSTA, and the optimum ratio with self-loading, ρ = exp(1 + γ/ρ), where γ is the mean Cp of the INVx1 R delay fits in `build/lib/models.json` over its pin capacitance.

With `--check`, the command is the path gate. It fails when a path that the model library holds is more than 10 % from ngspice on either input edge, when the output edges disagree, and when ngspice switches the output while OpenSTA reports no path, naming the path and the input edge. A path whose cells are not all in the model library folder is named with the cells that it lacks, is not judged, and must stand in `signoff/pending` as `project:paths:SET:PATH` for the cell set given by `--cells` (`ci` by default). The gate fails when such a row is missing and when a row stands for a path that the library holds. `--path NAME` runs one path and writes no report. `prinvo run` runs `prinvo paths --check` after `map`, so `--cells all` fills the whole table.

## Testing

The tests are run with

    cargo test --release

CI runs `bash .ci/run`. It checks that the tools and both environment variables are present, runs the tests and `prinvo run --cells ci`, then signs off both libraries with `signoff run signoff/prinvo.toml -D library=model -D set=ci` and `signoff run signoff/prinvo.toml -D library=direct -D set=ci`, and prints `signoff/pending`.

The cost of the sweep is shown by a benchmark, not by a timed test. `cargo bench --bench sweep_cost` sweeps INVx1, NAND3xp33 and XOR2xp5 in R with an empty cache on 2 workers, and prints for each the core-seconds, the ngspice time points per point and the points that needed a doubled window. INVx1 takes every point of its sweep, and a stacked or two-stage cell takes its training and unseen points and 16 selection points (8 drawn, 8 fixed at slow inputs and light loads) in every side state. You can name other cells or flavours after `--`, for example `cargo bench --bench sweep_cost -- AOI22xp5`. The time point count is exact, so it compares across machines. `reports/budget.md` gives its figures.

## Sign-off

`signoff` is a tool installed on the machine and is not part of this repository. It reads the written libraries, compares them with the kit's tables and with its own ngspice runs on and off the grid, checks logic and capacitance, and plants the faults of `signoff/faults-$library.toml` in a copy of the project. Its last line decides the result. Only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| fault | patch under `tests/faults/` | variant | caught by |
|---|---|---|---|
| Kp and Kn swapped in the fit | `kp_kn_swap.patch` | model | `prinvo devices --check` (fitted on-current per polarity) |
| CL read in pF instead of fF | `cl_in_pf.patch` | direct | `signoff` arcs on INVx1 R |
| gate length doubled on one NAND3xp33 transistor | `nand3_length.patch` | model | `signoff` arcs on the NAND3xp33 R tables, which are fitted to the faulty sweep while `signoff` simulates the kit's netlist |
| `timing_sense` flipped on the AOI22xp5 R group from A1 when `A2 * !B1 * !B2` | `aoi22_sense.patch` | model | not run by `signoff` yet: `prinvo paths --check --path mixed_aoi22` would catch it, because OpenSTA finds no path under the side constants while ngspice switches the output, but that path also passes AOI22xp5 SL and INVx1 SL, which are left out of the model library, so the path is not timed and the fault stands in `signoff/pending` |

`signoff/prinvo.toml` selects the library through the variable `library` (`model` or `direct`). The limits of the specification are a locked copy in `signoff/prinvo.limits.toml`, which must not be edited. Because the `.sp` netlists carry extracted parasitics, a goal holds the median error against the kit's tables to the specification's 10 %, although the reference check counts the ASAP7 `.sp` as plain and allows 25 %.

Small samples of the written libraries are committed under `lib/model/tt/` and `lib/direct/tt/` for the CI set, and under `lib/all/` for the full set. The rebuilt check of `signoff` compares the samples of the set it runs on with the libraries just built, so copy `build/lib/KIND/tt/*.lib` to the set's folder after a change that moves a table.

## Open items

`signoff/pending` lists every figure that is not met yet and every cell, corner, path and fault of the specification that is not built yet, a row each. A release waits for it to be empty.

## Packages

The crates named in the specification are used as named: nom parses the Liberty header and the ngspice output, nalgebra solves the least-squares fits, clap reads the command line and rayon runs the jobs. serde with serde_json and toml reads and writes the cell table, fits and measurements, sha2 makes the cache key, flate2 reads the gzipped Liberty headers, indicatif shows the sweep's progress, and rand with rand_chacha draws the unseen points from a fixed seed. anyhow carries the error messages.
