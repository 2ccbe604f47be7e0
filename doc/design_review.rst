Design review
=============

Before design work, the plan went to reviewers who had only the requirements and the plan. They worked concrete cases through it and reported each fault with a case that fails. Each case was then fixed in the plan. The rows marked SR come from a later reading of the plan, rows DR-13 to DR-21 from a second review of the changed plan, rows DR-22 to DR-25 from a third review after the stacked cells were built, rows DR-31 to DR-36 from a review of the driver waveform, the pin capacitance and the default groups, and row DR-37 from a review of the model library at slow inputs and light loads. The last column names the test or run that covers each fix, or the later step that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 7 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A transition of ln 9 · R · (C + Cp) fixes the transition slope at ln 9 / ln 2 = 3.17 times the delay slope, but the measured ratio is 2.0 to 2.2. With R right for delay, INVx1 fall transition at 160 ps and 46.08 fF comes out 509 ps against 322 ps.
     - high
     - A transition factor T per flavour and polarity, taken from INVx1 training transients and reported beside the square-law value.
     - ``prinvo devices`` (T in ``build/devices/tt/FLAVOUR.toml``), ``reports/devices.md`` and the unseen-point gate of ``prinvo check`` on the transition tables. On the stacked cells of SL the transition factor of INVx1 leaves the fall transition up to 1.58 of the bound, and those cells are listed in ``signoff/pending``.
   * - DR-2
     - A square-law stack acts as one device with K/n, which gives a stack term of 3.0 (3.27 with λ). Three devices in series measure 2.38 to 2.54 and two measure 1.76, so NAND3 fall would be 26 to 29 % slow.
     - high
     - Stack factors per flavour, polarity and stack height from stacked transient benches.
     - ``prinvo devices`` (stack benches of 2 and 3 devices of 3 fins per flavour and polarity, beside the square-law value; unit tests in ``src/device/stack.rs``) and ``reports/devices.md``. The nmos_rvt stack of three measures 2.54 against 3.27 for the fitted square law. ``reports/cells.md`` gives the stack factor that each table of the stacked cells uses.
   * - DR-3
     - A slope term in s alone gives the same delay slope against load at every input transition. INVx1 fall needs 3.19 to 3.63 ps/fF at 5 ps and at least 6.03 ps/fF at 320 ps, and the best fit of that form is 38 % off at 320 ps and 11.52 fF.
     - high
     - A slope term in s and s/τ with two coefficients per table, its form chosen on INVx1 data.
     - ``prinvo library`` (``build/lib/forms.csv`` holds four delay forms, each with and without the switching-threshold term, and five transition forms, with their worst selection and unseen shares) and ``reports/inverter.md``.
   * - DR-4
     - The square root of Id has no straight part on these devices, so K and Vth move with the fit window (R flavour K per fin 363/310 µA/V² on 0.3 to 0.7 V against 250/252 µA/V² on 0.5 to 0.7 V). Req from the fit moved from 21 % below to 2 % above the transient figure.
     - high
     - K is pinned to the simulated on-current in every procedure, and Req is the saturated average of the law. Three candidate procedures for Vth and λ are compared on INVx1 by a rule fixed in the code (the smallest worst error over V_M, NM_L, NM_H, tpHL and tpLH in every flavour), and the chosen one is judged on INVx2, INVx4 and INVx8.
     - Unit tests in ``src/device/procedure.rs`` (each window with one sample more and one less at each end, a known law recovered) and ``src/device/fit.rs`` (the saturated Req against its closed form and a Simpson integral), ``rule_in_both_orders`` in ``src/device/figures.rs``, and ``prinvo devices --check`` (on-current within 0.5 %, five figures within 5 % at unseen inverters). ``reports/devices.md`` lists every candidate.
   * - DR-5
     - The planted Kp and Kn swap, rebuilt with ``prinvo library`` alone, reads the clean fit and never runs the patched code. With Kn/Kp between 0.93 and 1.17, R moves only 0 to 7 % even when the swap does run.
     - high
     - The fault is rebuilt with ``cargo build``, ``prinvo devices``, ``prinvo sweep`` (all from the cache) and ``prinvo library``, and caught by the on-current check of ``prinvo devices --check``, which reads the written law.
     - The faults check of ``signoff run signoff/prinvo.toml -D library=model``, which builds the fault in a copy (a build that stops counts as no catch) and expects ``prinvo devices --check`` to fail, and ``reports/kp_kn_shift.md`` (the XOR2 shift waits for XOR2xp5). The project's tests no longer rebuild the faults themselves (DR-13).
   * - DR-6
     - CL read in pF, planted in the deck rendering, left the simulation window sized for fF. INVx1 at 46.08 "pF" needs about 157 ns and got 7 ns after two doublings, every measure failed and the build crashed, which does not count as a catch.
     - high
     - One function (``load_farads`` in ``src/spice/deck.rs``) feeds both the deck and the window, and the fault is planted there.
     - The faults check of ``signoff run signoff/prinvo.toml -D library=direct``, which builds the fault in a copy and counts a build that stops as no catch.
   * - DR-7
     - With all faults in one configuration, the direct run planted a model fault (the Kp and Kn swap), which cannot change a measured table, and its faults check failed on a clean tree.
     - high
     - One fault file per variant, ``signoff/faults-model.toml`` and ``signoff/faults-direct.toml``, included as ``signoff/faults-$library.toml``.
     - Both ``signoff run`` variants in CI.
   * - DR-8
     - With INVx1 left out of a flavour's model library, ABC fails, OpenSTA cannot link a path and the catch of the flipped timing sense is lost.
     - high
     - Mapping runs per library, and a left-out cell is a listed miss instead of a crash.
     - ``prinvo map`` in ``prinvo run`` (each library kind and flavour that holds INVx1, NAND2xp33 and NOR2xp33 is mapped and proved; the others must stand in ``signoff/pending``) and ``tests/mapping.rs`` (the three-cell rule, the pending rule both ways, planted wrong netlists that fail the proof). The sense-flip catch through paths is a later step.
   * - DR-9
     - A level-1 playback held to 1 % of the closed forms fails on a clean tree. An inverter with KP 280 µA/V², VTO 0.183 V and 5.76 fF gives tpHL 54.83 ps, while 0.69 Req CL on the same law gives 56.50 ps (3.0 %).
     - medium
     - The playback is held to 1 % of a numerical integration of the same square law with the same stimulus. The closed forms are reported with their errors and not gated.
     - ``prinvo devices --check`` (the level-1 card of each flavour played back within 1 % of the integrated law in V_M and in tpHL and tpLH at 5 and 100 ps ramps and three loads; ``reports/devices.md``) and the unit tests in ``src/device/playback.rs``, one of which flips the sign of the p VTO and sees the bound fail.
   * - DR-10
     - Sized chains into a load of 64 INVx1 inputs need x16, x22 and x32 inverters, which the kit lacks, so only a stage ratio of 8 can be built.
     - medium
     - A load of 16 INVx1 inputs, with stage ratios 2, about e, 4 and 16.
     - later step: paths.
   * - DR-11
     - CI did not close. A time step tied to the input ramp read INVx1 fall transition 17 % wrong (55.0 ps against 47.0 ps at 320 ps and 0.72 fF), and windows taken from the fit entered every hashed deck, so three faults re-ran 2.3 full sweeps (60 to 88 minutes in all).
     - high
     - The step is bounded by the output transition and tested against a ten times finer step. The window comes from fixed bounds in ``cells.toml``, and no fit enters a deck.
     - ``tests/simulation.rs`` (the finer step at the four corners of the grid) and ``reports/budget.md``.
   * - DR-12
     - The 2 ps floor lets a 7.5 ps INVx1 stage at fanout 1 be 1.8 ps (25 %) slow while its arc passes. A six-stage chain came out 58.5 ps against 47.4 ps (23 %).
     - medium
     - The arc fit minimises relative error, with training points at the smallest load and transition. The path report gives the error without the floor.
     - ``arc::model::fit`` (sum of squared relative errors). later step: the path report.
   * - SR-1
     - The ``.sp`` netlists carry extracted parasitics, yet the median error against the kit's tables was held to the 25 % bound for plain netlists.
     - high
     - The median is held to the specification's 10 % for extracted netlists, through a goal of the sign-off configuration on the figure ``kit_median_error_tt_plain_pct`` of the reference check. The reference check itself allows 25 %, because it counts the ASAP7 ``.sp`` as plain, and an included limit can't be tightened.
     - ``signoff run`` (goals check) in CI. In ``.ci/run`` on a clean clone of commit 87c3a25 the median was 2.2 % for the direct library (INVx1 in three flavours) and 3.6 % for the model library (INVx1 in R).
   * - SR-2
     - A missed device figure (V_M, NM_L, NM_H, tpHL or tpLH) could stand on the pending list while the same K and Vth still feed every table.
     - high
     - ``prinvo devices --check`` fails on any of the five figures beyond 5 % at an unseen size or load of a published flavour. A flavour that misses is not published (no level-1 card) and is listed by name in ``cells.toml`` and ``signoff/pending`` with each miss, and the check fails when such a flavour passes or has no pending row.
     - ``prinvo devices --check`` in CI and the unit tests ``figure_gate_edges`` and ``unpublished_flavour_rules`` in ``src/flow/devices.rs``.
   * - SR-3
     - The direct grid depended on a model that is fitted only after the sweep, so a changed fit would need points that were never measured.
     - high
     - A fixed grid per cell in ``cells.toml`` (the kit's index, its geometric midpoints and two more points in the slowest transition intervals, 15 by 13 for x1 cells), used by both ``prinvo sweep`` and ``prinvo library``. ``prinvo check`` fails when bilinear interpolation of the model on it is more than 1 % from the model.
     - ``prinvo check`` and its unit tests in ``src/flow/check.rs``.
   * - DR-13
     - CI could not close. A direct sample of one cell of every arc class in three flavours, the model library at 48 unseen points and fault rebuilds that re-sweep every deck they touch add up to about 10,400 core-seconds, 86 minutes on 2 cores. Input charge at 30 steps per edge is projected at 0.56 %, past the step test's 0.5 %.
     - high
     - A smaller direct sample (INVx1 in three flavours, NAND2xp33, NOR2xp33 and NAND3xp33 in R), 24 unseen points per arc, the sense-flip fault in the model variant, faults that rebuild only their own cells, pin capacitance from its own fine-step bench, and no fault rebuilds in the tests.
     - ``cells.toml`` (the per-library sets, 12 cell centres and 12 draws per arc), ``tests/simulation.rs`` (the finer-step test for the single stage and the stacks of two and three), ``benches/sweep_cost.rs`` and ``reports/budget.md``, measured from ``.ci/run`` on a clean clone.
   * - DR-14
     - SL misses NM_H by 6.0 % with the chosen procedure, so the plan took every SL cell out of the model library, although with K pinned to the on-current the saturated Req depends on the on-current and λ alone and Vth enters no table.
     - high
     - A flavour whose law misses a device figure loses its level-1 card and is listed with each miss. Its cells stay in the model library while their own arcs pass ``prinvo check``. The gate still fails CI for every published flavour.
     - ``prinvo devices --check`` and the unit test ``unpublished_flavour_rules`` in ``src/flow/devices.rs``. ``reports/devices.md`` lists every figure of every flavour.
   * - DR-15
     - With Cp fitted on all three training loads, the predicted inverter delay missed by up to 8.8 % at small loads on INVx2 and INVx4, even with the transient Req.
     - high
     - Cp per fin is fitted on INVx1 at 0.72 and 5.76 fF only, with R held at the law's saturated Req, and the ramp correction is reported with and without.
     - ``prinvo devices --check`` on INVx2, INVx4 and INVx8, the unit test ``cp_fit_recovers_a_known_load`` in ``src/device/figures.rs`` and ``reports/devices.md``.
   * - DR-16
     - A CI direct sample of study cells only gives ABC no two-input gate, so the mapping check of the direct library would fail every landing.
     - high
     - Mapping runs on each library that holds INVx1, NAND2xp33 and NOR2xp33 of a flavour, and the direct sample holds all three in R.
     - ``cells.toml`` (NAND2xp33, NOR2xp33 and NAND3xp33 in the direct set ``ci`` in R) and ``prinvo map`` in CI, which maps and proves the direct library of R.
   * - DR-17
     - A grid that gains points until the model interpolates within 1 % would need direct points that were never measured after a refit.
     - medium
     - The grid is fixed per cell in ``cells.toml``, and ``prinvo check`` fails when the model interpolates more than 1 % off on it.
     - ``prinvo check`` and its unit tests in ``src/flow/check.rs`` (as SR-3).
   * - DR-18
     - The sign of the switching-threshold term was tied to the output edge. BUFx8 SL with a falling output at 320 ps has a falling input at its first stage, which crosses V_M late, so the delay gains about 5.6 ps, while the rule gave -5.6 ps, 8 to 11 ps off at an unseen centre against a 2 ps bound.
     - high
     - The sign follows the input edge at the first stage (``arc::model::input_rises``), and each arc takes the form chosen for that input edge.
     - The unit tests of ``threshold_shift`` and ``input_rises`` in ``src/arc/model.rs`` (hand value at one point, and a buffer against an inverter with the same output edge). Each stage of a two-stage arc takes the sign of its own input edge (``fit_cell`` in ``src/flow/library.rs``), and ``prinvo check`` judges every BUFx8 and XOR2xp5 table at its unseen points in CI.
   * - DR-19
     - The term uses V_M, but the device gate allows 5 %. SL's law V_M is 2.3 % from ngspice, which moves the ln form's SL fall from 1.02 to 1.84 of the bound, and an unpublished SL law would still feed every SL table through V_M.
     - high
     - A DC transfer sweep of the first stage in its side state is a second V_M source, chosen on selection points that are neither training nor unseen points. An unpublished flavour takes V_M from the sweep only.
     - ``prinvo library`` (``build/lib/forms.csv`` holds every form with each V_M source), the pooled ranking's unit tests ``pooled_ranking_in_both_orders`` and ``a_table_that_misses_everywhere_takes_no_part`` in ``src/flow/library.rs`` (see DR-23), the disjointness test of ``src/arc/points.rs``, and ``reports/inverter.md`` (V_M of the law and of the sweep side by side). SL chose the sweep. For a stack the law's V_M is the current balance of the series devices (``src/device/series.rs`` and its tests), averaged over the driven device's place, because a single device of K over the height put NAND3xp33 R at 1.28 of the bound where the series balance gives 0.72.
   * - DR-20
     - SL fall transition has no form under the bound (1.15 with the power law), and the form is fixed for every SL cell.
     - medium
     - A transition form whose slow-input limit is the input edge over the stage's gain near V_M, with the gain from the same sweep. A table that stays over the bound leaves its cell out and is listed, and no bound is widened.
     - ``prinvo check`` on INVx1 SL and the unit tests of the gain-limited form in ``src/arc/model.rs``. ``reports/inverter.md`` gives both transition forms per flavour.
   * - DR-21
     - With side constants set, OpenSTA takes each arc's sense from the cell's function and follows only the arcs that fit it. A sense flipped on the AOI22xp5 ``when`` group that the path's constants select then gives no path at all, and a flip on the default group or on another state's group is disabled by the constants, so edge pairing alone sees nothing in either case. Timing a path with the default groups is impossible while the constants are set.
     - high
     - The planted fault flips exactly the ``when`` group that mixed_aoi22's constants select, and a unit test holds the patch to ``paths/paths.toml``. ``prinvo paths --check`` fails, naming the path and the input edge, when ngspice switches the output and OpenSTA reports no path. The figure with default groups is dropped.
     - ``sense_fault_flips_the_group_that_mixed_aoi22_selects`` in ``src/paths/table.rs`` and ``edges_pair_in_both_orders`` in ``src/paths/compare.rs``. The patch was applied to a copy of commit 879f87b, whose CI model library still held AOI22xp5 SL and INVx1 SL, and ``prinvo paths --check --path mixed_aoi22`` failed there with "ngspice switches out (it falls) and OpenSTA reports no path" on both input edges. Under the driver waveform both cells are left out of the model library, so the path is not timed and the fault is not in ``signoff/faults-model.toml``. It stands in ``signoff/pending`` until both cells pass.
   * - DR-22
     - A group without ``when`` is timed by ``signoff`` in the slowest state that it allows. At AOI22xp5 SL from B2 (113 ps, 1.02 fF) two states give 17.39 and 17.33 ps of delay but 37.95 and 40.79 ps of fall transition, so a default group holding the second state's arc is judged 2.84 ps off (1.42 of the bound), a miss that cannot be pending.
     - high
     - Each enabling side state has its own timing group with its ``when`` and its own model. The default group holds one state's whole arc per output edge (the state whose delay is the largest at the most training points), and ``signoff/prinvo.toml`` declares ``[models] differs.side_states`` with that reason. ``prinvo check`` judges the default group's delay against the slowest state at every unseen point, and every ``when`` group in its own state.
     - ``prinvo check`` in CI on every group, the unit tests ``default_state_in_both_orders_and_on_a_tie``, ``slowest_delay_in_both_orders`` and ``missing_when_state_fails`` in ``src/flow/library.rs``, and the arcs items of both ``signoff run`` variants, which judge every ``when`` group.
   * - DR-23
     - A choice that minimises the worst share over the pool is set by a table that misses under every candidate. NAND3xp33 SL rise at 1.583 (gain-limited) against 1.565 (hypot) could choose hypot and move INVx1 SL fall transition from 0.67 to 1.50. A rebuild of one named cell would also choose on that cell alone.
     - high
     - Candidates rank by the number of pooled tables within the bound, then by the worst share among those tables. A table that misses under every candidate takes no part and is listed in ``build/lib/pool_misses.csv``. The pool is the flavour's cells of the full set, a build of a whole set stores the choice in ``build/lib/choices/``, and a build of named cells reuses it. A changed choice fails a set build that does not check every cell of the flavour.
     - The unit tests ``pooled_ranking_in_both_orders``, ``a_table_that_misses_everywhere_takes_no_part`` (the case above) and ``named_cells_reuse_the_stored_choice`` in ``src/flow/library.rs``, and ``reports/inverter.md`` and ``reports/cells.md``, which give every candidate's standing.
   * - DR-24
     - The grid rule of a fifth of the bound, added to a model that may use the whole bound, lets the written table sit 1.2 bounds from ngspice. MAJIxp5 R C fall transition is at 0.955 of the bound with bilinear chords on the same side as its error, and NAND2xp33 SL misses the old 1 % rule at 0.44 ps, where a delay crosses zero.
     - medium
     - ``prinvo check`` judges the written table, interpolated bilinearly as OpenSTA reads it, at every unseen and review point as well as the model's formula. The grid rule is the larger of 1 % of the model's magnitude and 0.4 ps at the midpoints of every grid cell and of its edges.
     - ``prinvo check`` in CI (the ``table`` and ``review_table`` rows of ``build/lib/errors.csv`` and the grid shares of ``build/lib/interpolation.csv``), and the unit tests of ``src/arc/grid.rs`` (just past 1 % and just past 0.4 ps, a negative model value) and of ``src/flow/check.rs`` (a written table just past the bound at an unseen point).
   * - DR-25
     - The budget did not close after its cuts. 4,336 + 320 + 1,500 + 400 core-seconds less 330 for the NAND3 direct grid leaves 1,430 for the step cut, 39 % of the work it applies to, while the only measured stacked setting saved 29 %, about 5,200 core-seconds (43 minutes on 2 cores) before the ``signoff`` runs of the ``when`` groups.
     - medium
     - The step of the stacked class and of the multi-stage class is set from their own settle and finer-step measurements. The model library's CI set is a fixed sample (every cell in R, and INVx1, NAND2xp33, NOR2xp33 and XOR2xp5 in L and SL), each flavour's pooled choice is committed under ``lib/choices`` with the header of its generator, a build of a sample takes it, and ``prinvo run --cells all`` fails when its fresh choice differs from it.
     - ``.ci/run`` on clean clones pinned to two cores before and after the cut, with the totals in ``reports/budget.md``. The finer-step test ``two_stages_step_matches_ten_times_finer_step`` in ``tests/simulation.rs`` holds the multi-stage step, and the unit test ``choices_by_kind_and_edge`` in ``src/artefacts/choices.rs`` holds a fresh choice to the committed one in both orders and fails on a missing file.
   * - DR-31
     - The waveform was sampled at 0 and 100 %, but a gate's output never reaches its rail during its edge. The rising edge at the third stage dips to −17 mV and approaches 0.7 V from below, so its only 0.7 V crossing is the kick of the next edge, 15.9 slews later.
     - high
     - The bench samples 1 to 95 % of the swing, each crossing after the edge's own start, and reaches 0 and 100 % by extending the 1 to 5 % and 90 to 95 % segments in a straight line.
     - The normalisation tests of the driver waveform bench in ``src/device/driver.rs`` (a hand-made edge, an edge that never reaches 95 %, a crossing before the edge's own start) and ``prinvo waveform``, whose output was committed as ``lib/waveform/tt.toml`` in 77f7634. The full-set run of commit c6ea596 measured it again within 0.01 of the slew at every share.
   * - DR-32
     - CI starts from an empty cache, so the longer input edge is paid on every run. With the waveform out to 99 % an INVx1 R point took 1,595 to 2,133 time points against 1,105 to 1,352 under a ramp, and the waveform bench took 71.6 core-seconds a flavour.
     - high
     - The waveform ends at 95 % (1.70 slews), each bench's window is counted from the input's 90 % crossing, the waveform bench runs in the full-set run only, and ``.ci/run`` is measured pinned to two cores before landing.
     - ``scaled_input_crossings_against_hand_values`` in ``tests/simulation.rs`` (the window from the 90 % crossing, and the wait for the end of a long tail), and ``.ci/run`` of commit 2d45e3f pinned to two cores, 30.0 minutes (``reports/budget.md``).
   * - DR-33
     - The gain-limited transition candidate kept the ramp's slow-input limit ``s / G``. The measured waveform crosses 40 to 60 % in 0.174 slews, so its limit is 0.70 · s / G, and INVx1 SL at 320 ps would be 5.7 ps too slow.
     - medium
     - The limit is ``0.8 · w'(V_M/VDD) · s / G`` with the committed waveform's slope (``arc::model::slow_input_slope``), and the V_M term is the waveform's time from 50 % to V_M (``arc::model::threshold_shift``).
     - ``ramp_reproduces_the_straight_ramp_terms`` and ``measured_waveform_terms_against_hand_values`` in ``src/arc/model.rs``, with the ramp's ``(V_M/VDD - 1/2) · s / 0.8`` and ``s / G`` on both edges.
   * - DR-34
     - Nothing tied ``signoff/waveform.toml`` to the waveform source or to the Liberty groups, and ``signoff validate`` accepts a waveform whose time runs backwards. A stale copy makes ``signoff`` judge good tables under another input, a 9.9 to 10.9 % miss in the trial.
     - medium
     - ``lib/waveform/tt.toml`` is the one source. ``prinvo library`` writes ``signoff/waveform.toml`` and every Liberty file's ``normalized_driver_waveform`` from it, and a missing, garbled, unordered, non-increasing or un-normalised file fails with its name.
     - ``committed_signoff_file_is_generated``, ``files_that_fail_name_themselves`` and ``malformed_samples_fail`` in ``src/kit/waveform.rs``, and ``inverter_read_by_sta`` in ``src/liberty/writer.rs`` (OpenSTA reads the group without a warning).
   * - DR-35
     - The plan said that the shipped library has no driver waveform. The kit's INVBUF RVT TT header declares one (PreDriver20.5), close to a straight ramp at 1.33 slews from 0 to 100 %.
     - low
     - The path study notes that the shipped column is timed with the project's input, which the shipped library's own waveform does not match on the first stage.
     - ``reports/paths.md``, whose shipped column says so (``prinvo paths --cells all``).
   * - DR-36
     - A default group held one state's whole arc, the state slowest at the most training points, and ``prinvo check`` held its delay to the slowest state at the 24 unseen points only. A random draw of 10,368 points found the default cell_fall of AOI22xp5 SL from B1 at 11.48 ps where another state takes 14.24 ps (306.69 ps, 1.66 fF), 1.38 of the bound, and the default transitions of AOI22xp5 L and SL up to 2.15 of it.
     - high
     - Each table of a default group holds, at every grid point, the largest value over its states (``TableModel::Worst`` in the model library, the largest measured value in the direct library), and ``prinvo check`` judges it against the largest ngspice value over the states. The full set draws 96 unseen points an arc and side state, and the draw's misses are review cases in ``cells.toml``.
     - ``default_table_follows_the_larger_state_in_both_orders`` and ``worst_over_states_in_both_orders`` (a transition just past the bound of the largest state that lies within the bound of the slowest-delay state) and ``ci_and_full_set_unseen_counts`` in ``src/flow/library.rs``, ``full_set_extends_the_unseen_draw`` in ``src/arc/points.rs``, and ``prinvo run --cells all`` on commit cb3bca2 with its library and check steps again on 8956999, which judged every review case of the draw: each default-group case now lies within the bound (AOI22xp5 SL from B1 at 306.69 ps and 1.66 fF 0.51, from B2 at 174.47 ps and 0.73 fF fall transition 0.65), and ``signoff run -D set=all`` on commit 349e356 for both libraries ended OPEN on pending rows only (model 480 of 480 arcs items, kit median 4.44 %; direct 952 of 952, 3.89 %).
   * - DR-37
     - Slow inputs at light loads went unjudged, and MAJIxp5 SL missed there by 1.43.
     - high
     - Fixed slow light-load unseen and selection points, a crossover transition form, fit errors against 20 ps at least.
     - ``slow_light_points``, ``fit_error_floor``, the full-set run of fa534a2.
