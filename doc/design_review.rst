Design review table
===================

The design review of the architecture found the cases below. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows whose part is not built yet say so, and that part stands on ``signoff/pending``. Cases R1 to R10 come from the first review, and cases S1 to S3 from a second review of the plan that was made by reading it, with no simulation. Cases T1, T2 and T4 come from a third review, of the revised plan, whose findings were confirmed with measured runs. Cases V1 to V5 come from a review of the loop decks, which ran about twenty small decks of sg13g2_dfrbp_1 at nominal, cases U1, U2, U4 and U6 from a review of the CI sample, and case W2 from a review of the glitch runs, made by reading the plan with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ``.nodeset`` on Q and Q_N alone does not reach the storage loop of sg13g2_dfrbp_1, so half of the held states came out wrong.
     - High
     - The cell description names the storage-loop nodes (net5, net2, net6, net4). Each held state sets every one of them, either as a level or, for the master pair while CLK is low, as a function of D (net4 follows D and net6 its complement). Description validation refuses a state that leaves a loop node unset, and the threshold decks put ``.nodeset`` on all four nodes of both instances and check Q in the first sweep step.
     - ``cell::case_tests::master_nodes_follow_d_while_clk_is_low`` and ``held_states_must_set_every_node_and_reach_their_value``, ``thresholds::nodeset_for_the_other_value_is_an_error`` (one ngspice run with every loop node inverted, refused as a state not reached), and ``thresholds::every_pin_has_vil_and_vih_at_every_corner``, which finds rows from every held state at every corner.
   * - R2
     - RESET_B with Q = 0 and D = 0 sensitises none of Db, net2 and net6, and a failed crossing measurement failed the whole run.
     - High
     - A deck may declare optional measurements. Their failure is recorded as not reached, and any undeclared failure still fails the run.
     - ``spice::output::tests::optional_crossing_not_reached`` and ``failed_crossing_not_optional``, and ``threshold::tests::reset_b_sweep_with_no_node_sensitised`` on the committed ngspice output of that very deck (``tests/cases/threshold``): the three nodes are recorded as not sensitised with no error, and the same output fails once one crossing is left undeclared.
   * - R3
     - Pins held at one level only, and GATE of sg13g2_lgcp_1, never got both VIL and VIH.
     - High
     - A sweep that leaves the stored value unchanged gives both crossings, and a missing VIL or VIH is an error. The pins of sg13g2_dfrbp_1 are each held at both levels, so the pins held at one level only come with their cells.
     - ``threshold::tests::a_pin_without_vil_or_vih_fails`` and ``held_sweep_gives_both_sides_and_a_flip_only_the_near_one``, and ``thresholds::every_pin_has_vil_and_vih_at_every_corner`` over the written noise tables.
   * - R4
     - The width-times-1000 fault makes verification simulate microseconds at a 20 ps step, and a time-out is no catch.
     - High
     - The deck generator refuses a transient of more than 200,000 maximum steps. Before any run, the immunity verification compares every width of every noise-table table with the manifest of its own case (``immunity::check_widths``), and every Liberty width with the manifest of its pin and direction. A width that no search used fails the pin with a message that names the table, and no glitch of that cell and corner is run.
     - ``spice::deck::tests::step_guard_just_past_the_limit``, ``immunity::tests::widths_outside_the_manifest_fail_naming_the_table``, ``immunity::verify::tests::width_outside_the_manifest_fails_before_any_deck`` (widths off by 1000 in a noise-table table and in a Liberty index fail with no deck made), and the ``width_times_1000`` fault in ``tests/faults/``.
   * - R5
     - The highest VIH named burn-in as the worst high-side corner, although its margin is the largest.
     - Medium
     - The report ranks the high side by the supply less VIH, in volts and as a fraction of the supply.
     - ``report::worst::tests::high_side_is_ranked_by_margin_not_by_vih`` (the review's D-pin figures, both orders) and the threshold section of ``build/report/report.md``, which in the clean-clone CI run of commit 2b4745b named typical as the worst corner on both sides for every pin of sg13g2_dfrbp_1.
   * - R6
     - Immunity verification asked for a flip at the supply below the knee, where none can happen, and dropped every table that flips.
     - High
     - A search on width at full height finds the knee of every case that flips, and the widths below it are flagged as no flip up to the supply. The verification checks an interval with a flagged end with one run at the supply, which must not flip, and the knee with full-height runs at 1.05 times its width, which must flip, and at its width divided by 1.05, which must not.
     - ``immunity::search::tests::knee_of_a_case_that_flips_only_at_the_widest_width``, ``immunity::verify::tests::flagged_interval_that_flips_at_the_supply``, ``knee_that_flips_short_of_its_width`` and ``whole_cell_passes_against_its_model``, and ``immunity_verify::full_height_glitches_on_clk_and_reset_b``, which expects CLK at nominal to hold a full-height glitch of 0.03 ns and to flip at 2 ns. In the clean-clone CI run of commit 38b7f7f on 2026-12-21, every table of sg13g2_dfrbp_1 passed at all five corners, with the intervals below the knee and the knee checks, and the study in ``studies/immunity-error`` found all 60 knee checks of its run as the tables say.
   * - R7
     - The CI sample was undercounted and could run past an hour.
     - High
     - Each measured edge is started from its held state, edges that ramp the same pin the same way share a deck, and only the axis that bends is refined (see T1). CI prints the time of each stage.
     - The benchmark in ``doc/benchmark.rst`` and the stage times in the CI log.
   * - R8
     - The XN0 fault misses the cache for every deck of sg13g2_dfrbp_1 and adds half an hour to CI.
     - Medium
     - Each fault's build reruns sg13g2_dfrbp_1 at the nominal corner from the cache that signoff copies with the project, so only the stage the patch touches simulates again.
     - The ``[[fault]]`` entries of ``signoff/occn.toml``. In the clean-clone CI run of commit 2b4745b on 2026-12-21, signoff's faults check caught ``vil_vih_swapped`` and ``xn0_length_doubled`` in 126 s for the two, the XN0 build simulating 17 sweeps and the swap build none. In the clean-clone CI run of commit 38b7f7f on 2026-12-21, the faults check caught all four in 197 s, ``width_times_1000`` at the width check with no glitch run and ``immunity_state_swap`` with 14 of 31 RESET_B bracket runs missing.
   * - R9
     - The whole library runs past one session.
     - Medium
     - The library runs cell by cell, with the cache carried over.
     - Not built yet (``cell/*``).
   * - R10
     - A threshold reference ramp over 2 us costs about 40 s for each ramp.
     - Medium
     - The ramp crosses the supply in 200 ns, after a 20 ns wait, with the first-stage nodes printed at every 2 mV of the ramp.
     - ``occornernoise verify thresholds`` and the same check inside every run. In the clean-clone CI run of commit 2b4745b on 2026-12-21, every written VIL and VIH of sg13g2_dfrbp_1 agreed with its ramp within 2.3 mV at all five corners (limit 10 mV).
   * - S1
     - A latch's D pin is only simulated with the latch closed, so its immunity table holds the supply and Liberty calls D immune, while an open latch passes the glitch and may store it.
     - High
     - A data pin's tables from closed states go into the noise table only, as ``closed_state_immunity`` rows, and never into Liberty. Its Liberty immunity waits for runs with the latch closing on the glitch, or for a flip-flop across the capturing clock edge.
     - The study in ``studies/latch-d-glitch`` (a 1.0 V, 1 ns glitch on D of sg13g2_dlhq_1 at nominal reaches Q at 1.30 V with the latch open, and moves it by 20 uV with it closed). ``noise_table::tests::rows_and_tables_round_trip`` writes a closed-state row of D and reads it back, ``immunity::verify::tests::liberty_faults_fail_with_a_clear_message`` refuses a Liberty table of D because no noise-table state stands behind it, and ``liberty::tests::a_pin_without_a_group_of_the_observed_output_is_listed`` leaves out and lists an immunity given for D. ``immunity::every_held_state_has_a_table_and_every_clock_and_control_pin_its_liberty_groups`` finds no Liberty immunity of D in the written libraries. The Liberty immunity of D stands on ``signoff/pending`` (``case/data-pin-immunity``).
   * - S2
     - CI signs off only the sample cell, so another cell could ship with a failing model.
     - High
     - CI characterises the sample of ``signoff/ci-sample.toml``, which holds every embedded cell at every corner, each whole at the corners it names and with its listed arcs, threshold pins and immunity cases at the others, and signs off all of them as ``occn-sample``. A test fails when ``signoff/occn.toml`` or the sample file leaves an embedded cell out. The full library is signed off as ``occn-full`` after the README's main command.
     - ``signoff_config::signoff_lists_every_embedded_cell`` and ``sample::tests::missing_unknown_or_repeated_cell_fails``.
   * - S3
     - Leaving out one state's table raises the immunity that Liberty gives for the pin, and leaving out one delay table leaves an arc with one edge only.
     - High
     - When one delay or transition table of an arc misses, the whole arc is left out and listed. For noise data, all of a pin's data of that kind is left out when one state's table misses. A pin whose immunity misses in one held state loses every immunity table of every held state, in the Liberty file and in the noise table, and is listed.
     - ``liberty::tests::one_missing_table_drops_the_whole_arc``, ``immunity::tests::one_missed_state_takes_out_every_table_of_its_pin`` and ``immunity::verify::tests::a_pin_with_one_missed_table_is_left_out_whole``.
   * - T1
     - CI cannot take every cell at every corner. Refinement still needed 142 to 147 decks a corner, so sg13g2_dfrbp_1 with its noise data alone needs about 32 minutes of two workers, and six cells at five corners came to 61 to 80 minutes before the build, the tests and signoff. The budget also left out the fault builds.
     - High
     - Each measured edge of the timing sequence is started from its held state with ``.ic`` on the storage-loop nodes, and edges that ramp the same pin the same way share a deck, two decks for each slew and load of sg13g2_dfrbp_1. A missed interval is split at its geometric midpoint. Pin capacitance has decks of its own. CI prints the time of each stage. CI takes sg13g2_dfrbp_1 at every corner, and the sample of the other cells is budgeted from a measured run when the second cell arrives.
     - The side-by-side benchmark in ``doc/benchmark.rst`` and the stage times printed by CI.
   * - T2
     - At slew 0.0186 ns and 1 fF, reltol 1e-4, trtol 1 and a 50 ps maximum step put every transition 0.5 to 0.8 ps high (3 to 6 %) at the nominal corner and 0.3 to 0.6 ps high at the fast and burn-in corners, because the step settings had been chosen on delays only.
     - Medium
     - The settings are chosen on delays and transitions: reltol 1e-3, trtol 0.2, a charge tolerance of 0.1 V on the load (1e-16 C at 1 fF), a 50 ps maximum step, and ``.option autostop`` in the arc decks. Against fixed-step runs at nominal, every delay and transition came within 0.11 ps at 0.0186 ns and 1 fF, 0.55 ps at 0.3294 ns and 23.4 fF, and 0.58 ps at 2.5074 ns and 0.3 pF, at most 0.77 of the bound. trtol 0.5 with a fixed 1e-16 C missed a transition at 23.4 fF by 0.67 ps (0.86 %), and a 200 ps maximum step missed one at 0.3 pF by 5.8 ps (1.29 of the bound), so neither was taken.
     - ``timing_decks::step_settings_hold_delays_and_transitions``, which holds one light and one heavy point within 0.5 % or 0.5 ps of a reference whose step, halved, moves no figure by more than 0.05 ps, and the study in ``studies/step-settings`` (run with the tool of 781e7b0 on 2026-12-21), which adds a middle point and the settings that were not taken.
   * - T4
     - RESET_B immunity at nominal with Q = 1 is 1.008 V with CLK low and 1.102 V with CLK high at 0.12 ns. If the ``when !CLK`` clear group were left out for a timing miss, the remaining group would give 94 mV too much, and nothing would be listed.
     - High
     - Every timing group that holds a pin's immunity holds the envelope over all held states of the pin, not only those that its ``when`` covers. A group of the pin that is left out for a timing miss takes the pin's Liberty immunity out of every group, and the pin is listed as ``<pin> noise_immunity``.
     - ``liberty::tests::envelope_is_written_whatever_the_order_of_the_states`` (the two RESET_B tables in both orders) and ``a_left_out_clear_group_takes_out_the_pin_noise_tables`` (either clear group left out), and ``a_left_out_clock_arc_takes_out_clock_noise_tables`` for CLK.
   * - V1
     - After its control section, ``ngspice -b`` evaluates the deck once more. A deck of 8 loads printed 9 result blocks, a deck that kept its ``.tran`` line ran another transient at the last point's values, and over an aborted last run the extra block printed zero for every delay and transition.
     - High
     - A loop deck has no ``.tran`` line, and its control section ends with ``echo occn-end`` and ``quit``. The parser requires every point marker in order, exactly one result block between two markers, and the end marker, and it never reads what follows the end marker. With ``quit``, no extra block was seen in any recorded case.
     - ``spice::loop_output::tests::aborted_last_point_and_the_repeated_block`` and ``kept_tran_line_repeats_the_last_point`` on outputs recorded without ``quit`` (``tests/cases/loop_output``), ``two_runs_between_markers``, ``marker_missing``, ``marker_out_of_order`` and ``marker_twice``, and ``cli::loop_deck_needs_one_load_for_each_slew``, which checks that a printed loop deck has no ``.tran`` line and ends with the marker and ``quit``.
   * - V2
     - A run that aborted with "Timestep too small" left the exit code at 0, and its failure lines went to stderr, which a shared output file buffers apart from stdout's markers.
     - Medium
     - A loop deck writes its output through ngspice's ``-o`` option, which keeps stderr's lines in order with the markers. The output is split on carriage returns as well as newlines, and an abort or failure line between two markers fails that point alone, naming it.
     - ``spice::loop_output::tests::aborted_middle_point`` (the recorded output of a deck whose middle run aborts, read as written by ``-o`` and as merged by the shell), ``failure_joined_to_a_progress_line`` (the joined line written into a recorded output, as no run produced one) and ``failure_without_abort``, and ``spice::pool::tests::loop_rerun_simulates_only_the_failed_point``, which fails the aborted point alone through the runner.
   * - V3
     - One failing point kept every point of its deck out of the cache, so every rerun repeated the whole deck.
     - Medium
     - Each run's result is cached under the hash of the deck's shared text and the run's own lines, and only the runs without a result go back to ngspice, together in one deck. The shared text holds a placeholder point, so that it is the same however a round groups its points. A glitch run's marker comes from its glitch alone, and the reset that a change of held state needs is left out of its key, so a glitch keeps its key in whatever deck and place it runs. A deck that fails as a whole runs again one run to a deck.
     - ``spice::pool::tests::loop_rerun_simulates_only_the_failed_point``: a deck of three runs whose middle run aborts, rerun so that only that run is simulated, and run a third time from the cache alone. ``spice::pool::tests::a_deck_that_crashes_runs_again_one_run_to_a_deck``, ``spice::deck::tests::a_run_key_leaves_out_the_reset``, ``immunity::decks::tests::a_run_keeps_its_key_text_in_any_deck_and_order`` and ``immunity::verify::tests::run_keeps_its_key_text_in_any_deck_and_order``, and ``immunity::a_bisection_gives_the_same_height_alone_and_among_other_cases_in_either_order``, whose glitch runs have the same keys alone, after a run of their own held state and first after a reset.
   * - V4
     - A run without its own ``option chgtol`` kept its neighbour's value, which moved a transition by 0.48 ps with the order of the runs. A DC ``alter`` on a PWL source was ignored in transient.
     - Medium
     - Every run sets its charge tolerance, every load and every ramp in full, and the ramps are changed only as PWL vectors.
     - ``loop_decks::shuffled_runs_give_identical_blocks_and_match_separate_decks``: three points of both edge groups, run in order and reversed on separate runners, give identical measurements, and the table values that the tool reads from them equal those of the decks of one point.
   * - V5
     - ``.ic`` cannot be changed by ``alter``, and a source that inverted the state was seen only on one storage node at the level check, with a negative delay.
     - Medium
     - The test inverts the held state with a parameterised ``.ic``, ``alterparam`` and ``reset``. The level check covers every output and storage-loop node of every instance, and a delay or transition that is not positive is an error.
     - ``loop_decks::inverted_state_in_the_middle_of_a_loop_is_named``: edge 0's state inverted at the second of three points fails that point as a wrong state, and the other two are read. ``spice::loop_output::tests::inverted_held_state_in_the_middle`` reads the recorded output of such a deck. The glitch runs set their held state the same way, with ``alterparam`` of the ``.ic`` parameters and a ``reset`` where the state changes: ``spice::deck::tests::a_run_resets_only_where_its_state_differs_from_the_run_before``, ``immunity::decks::tests::a_wrong_held_state_is_named_before_the_outcome`` (a storage node off its rail before the glitch fails its run, naming the node), and ``immunity::a_bisection_gives_the_same_height_alone_and_among_other_cases_in_either_order``, which bisects RESET_B at nominal to the same height after a reset and without one.
   * - U1
     - sg13g2_dfrbp_1 whole at five corners costs about 40 minutes of CI with immunity, and the least samples of sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 would bring CI to 80 to 90 minutes.
     - High
     - CI runs a fixed sample, set from a measured cost table with a 50-minute ceiling. The sample runs today with sg13g2_dfrbp_1 whole, and the cost table and the next cells' samples are not built yet. They stand on ``signoff/pending`` (``part/ci-sample``, ``cell/sg13g2_dfrbp_2``).
     - Not covered yet: the stage times of each CI run are given in its closing note.
   * - U2
     - After the main command, ``build/lib`` holds every arc while the committed libraries come from the sample, so ``[[rebuilt]]`` would fail on a good library.
     - High
     - Both the main command and CI write the sample into ``build/sample/``, and ``[[rebuilt]]`` compares ``lib/samples/occn_nominal.lib`` with the sample's nominal library in both runs. The configuration is named ``occn-$scope``, and CI runs it with ``scope = sample``.
     - signoff's ``rebuilt`` check in the CI run of the sample.
   * - U4
     - A sample that runs one of a pin's flipping cases would write that case's immunity as the pin's envelope, which overstates the pin's margin.
     - Medium
     - A pin's Liberty immunity is written only where every case of the pin ran, and the other sampled cases go into the noise table only. The verification fails a library that holds such an envelope.
     - ``immunity::verify::tests::sample_envelope_over_some_cases_of_a_pin_fails``, ``sample::tests::immunity_cases_follow_the_corner``, and a sample run at nominal with one CLK case, whose library held the immunity of RESET_B and none of CLK and passed its verification.
   * - U6
     - One arc of every timing type can leave a pin that carries immunity with no timing group to hold it.
     - Medium
     - The sample file must hold one arc of every timing type and one of every related pin that carries immunity.
     - ``sample::tests::arcs_of_every_type_and_immunity_pin_are_needed``.
   * - W2
     - Running a glitch alone makes its time grid repeatable, not converged. At nominal, RESET_B held high with CLK low at 0.1076 ns bisected to 1057.6 mV with a maximum step of a tenth of the width and to 1061.1 mV with a hundredth, and the check glitches used the search's step rule, so a step bias would pass its own check.
     - High
     - The glitch step settings are chosen by measurement at every corner: a glitch just above the knee and one at 2 ns of every case that flips, bisected with the chosen settings and with a quarter of the maximum step and ``reltol=1e-4``, must agree within 2 mV. The searches take a maximum step of 0.035 of the width, at most 50 ps, and the check glitches half of that, so that the reference never shares the search's time grid.
     - The study in ``studies/glitch-step`` at all five corners, and ``immunity::glitch_step_settings_hold_at_the_corner_with_the_narrowest_knee``, which keeps the comparison for RESET_B with Q = 1 and CLK high at burn-in, bisected to 0.1 mV. ``immunity::decks::tests::step_cap_and_share_just_past_each_other`` and ``immunity::verify::tests::check_step_is_half_the_search_step`` hold the rule.
