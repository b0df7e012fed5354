Design review
=============

This is the project's own table of review findings. Rows 1 to 14 are the findings of the review of the
architecture, rows R1 to R5 those of the review of the change for cases with no upset at the bracket's
limit (see design.rst), rows S1 to S5 the cases of a second review of the plan (issue 6), rows T1 to T5
those of the review of the critical-charge table's form (issue 8), rows P1 to P5 those of the review of
the pulse and broadening tables (issue 3), rows L1 to L6, C1 to C5 and D1 to D5 those of the three
reviews of the remaining cells (issue 4), rows M1 to M5 those of the review of the masking change (issue
15), rows 21 to 25 the architecture's third reading, rows H1 to H8 those of the review of the change for
fault copies and clean stops (issue 16), rows I1 to I5 those of the review of the capture session (issue 9),
rows 31 and 32 the capture hold-out (issue 23), rows K1 to K8 those of the review of the constraint tables
(issue 35), rows E1 to E10 those of the review of the pin capacitance (issue 36), rows Q1 to Q10 those of
the review of the critical charge's time step (issue 37), and rows B1 to B6 faults found while building. Each names the
test or run that covers it, or says that its part is not built yet; such parts stand on
``signoff/pending``.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 1
     - polarity_swapped on a copy: in-flow playback removed the exchanged rows, and the gate saw only
       rows that had passed
     - high
     - feqcrit never removes a row by its own judgement. A row is left out only when
       ``signoff/pending`` lists it, and feqcrit reads that list and never writes it.
     - signoff run, check faults: charge_scaled_1000, threshold_at_rail and polarity_swapped each fail
       their qcrit_ratio row; ``pending::tests::left_out_rows_match_by_key``
   * - 2
     - the 64-step strike-time sweep misses spans narrower than a step
     - high
     - search by bisection on charge with edges found to 1 ps
     - ``set::window::tests::a_span_off_its_old_centre_is_found_and_followed_to_the_minimum``,
       ``the_charge_bisection_one_trial_short_fails`` (built with issue 9)
   * - 3
     - the latch's loop picks a stored value by its Newton start
     - high
     - stored value as part of the state, set by a write phase and checked on Q
     - ``tests/latch.rs`` (both_stored_values_are_states_of_their_own: six states, D&!SLEEP_B&Q and
       D&!SLEEP_B&!Q among them, each found at its written level;
       a_stored_value_that_the_write_failed_to_set_fails_the_job; a_write_phase_that_leaves_the_wrong_value_fails_the_probe)
   * - 4
     - a pulse filtered by the next stage failed the whole cell
     - high
     - extreme values first; a filtered pulse is recorded with pw_next_ps = 0
     - ``tests/pulses.rs`` (a_filtered_pulse_is_recorded_with_its_extreme: inv_1 at 2.43 fF and r = 1.1,
       whose next stage reaches only 0.06 V); ``set::pulse::tests::a_filtered_pulse_reads_as_zero_width_with_its_extreme``;
       ``sidecar::tests::pulse_rows_round_trip_with_their_states``; the characterize report counts the
       filtered strikes of every case (28 of 133 on inv_1 (!A, Y, negative))
   * - 5
     - a_419_21 of lpflow_isobufsrc_4 with SLEEP = 1 drove the bracket to 1.9 nC
     - high
     - DC masking test; at most 8 doublings and never past 10 pC; polarity_swapped exchanges two rows
       that differ beyond the bound
     - ``tests/limits.rs`` (eight_doublings_reach_an_upset_and_a_ninth_is_not_tried,
       the_bracket_never_passes_ten_picocoulomb); ``tests/polarity.rs``
       (swapped_rows_differ_beyond_the_bound); ``tests/masking.rs`` (a_419_21 of lpflow_isobufsrc_4
       masked in DC with SLEEP = 1 and struck with SLEEP = 0; since issue 15 a DC-masked case is struck at
       the charge limit too, and (A&SLEEP, a_419_21, positive) and a_150_297 of lpflow_inputiso1p_1 are
       bisected from the limit), and the masked rows of (!A&SLEEP, a_419_21, negative) in the written table
   * - 6
     - CI came to about 3.3 hours on 2 cores
     - high
     - counted runs, 3 by 3 constraint tables, playback run once
     - .ci/run on a clean clone of ee362fe: 2586 s on 2 cores with the sample ``ci`` of issue 15; on
       72ea374: 2089 s on 2 cores with six cells on the sample ``ci`` (tests, a
       fresh library, the mapping, signoff run with its seven benches and four faults); 997 s and 1335 s on
       93959c3 and be937a4 with three cells, 829 s on 9281929 before the pulse tables, 425 s on 41f60cc
       before the inner-node rows
   * - 7
     - the full Monte Carlo came to about 11 hours on 8 cores
     - high
     - the search of finding 2
     - not built yet (Monte Carlo)
   * - 8
     - pulses at the largest loads outlast a 1 ns transient
     - medium
     - stop at the strike time plus 5 tau_fall plus three delays at that load, doubled at most twice;
       a single crossing fails the job
     - ``tests/limits.rs`` (a_pulse_that_outlasts_the_stop_time_is_run_again_twice_then_fails) for the
       critical-charge deck; ``tests/pulses.rs`` for the pulse deck (a_pulse_at_the_largest_load_needs_the_doubled_stop_time:
       inv_1 at 0.1403 pF and r = 10, 2172.45 ps after one or two doublings and with no doubling from a
       6 ns stop; a_single_crossing_fails_the_job, which also fails where only the next stage is still out)
   * - 9
     - the latch has no delay at its closing edge
     - medium
     - setup_falling and hold_falling by their own definitions
     - ``tests/setup_hold.rs`` (capture just outside and failure just inside the interpolated value, off
       the grid in the first intervals; the last interval is a listed miss on ``signoff/pending``)
   * - 10
     - capture loads on a net driven by a plain-netlist inv_1
     - medium
     - inv_1 joins the library, extracted and characterised
     - signoff run (logic, liberty, arcs and reference judge inv_1); every qcrit deck drives the next
       stage from the extracted inv_1, and so does every capture deck (``set::capture::job``;
       ``tests/capture.rs``, d_pulse_width_and_height_match_a_second_simulation)
   * - 11
     - three corners tripled the CI work
     - medium
     - a fixed sample at ss and ff in a second configuration
     - not built yet (corners)
   * - 12
     - three passes that halve every interval took axes to 33 and 49 points
     - medium
     - at most two passes and three added points an axis
     - ``table::tests::refinement_takes_the_worst_within_budget_in_either_order``; the characterize
       report prints the added points (3 on each axis of each cell)
   * - 13
     - one strike source cannot be moved to another node
     - low
     - a zero-amplitude source on every candidate node, armed by alter
     - characterize: lpflow_inputiso1p_1 has cases on X and a_68_297 from one session;
       ``tests/polarity.rs``
   * - 14
     - ``Istrike xdut.a_68_297 0`` makes a new, unconnected node
     - medium
     - a renamed copy of the subckt with the struck inner nodes as last ports; playback does the same
       to signoff's netlist
     - ``netlist::tests::renamed_copy_brings_out_inner_nodes``; ``qcrit::tests::none_only_above_the_loads_that_upset``
       (a strike that does nothing fails the job at the smallest load); playback_inputiso1p_1

Findings of the review of the no-upset change
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - R1
     - a case with one ``none`` load had an interval that playback could not judge, so the whole row had
       to be listed and left out, good loads included
     - high
     - an interval from a charge to ``none`` is a one-sided claim: playback passes where the fresh
       critical charge is at least that charge, within the bound, or where there is no upset
     - ``playback::tests::none_rows_give_one_sided_and_grid_checks``,
       ``playback::tests::judging_just_past_the_bound``
   * - R2
     - refinement next to a ``none`` load was undefined
     - medium
     - first the midpoint of such an interval went into the shared axis, within the three-point budget.
       Since issue 8 the interval is bisected on load for its own case instead (design.rst, Inner
       nodes), and the shared axis no longer takes such midpoints
     - ``make lib`` on 2026-12-19: (!A&!SLEEP, a_68_297, negative) of lpflow_inputiso1p_1 gained four
       loads of the bisection on load, its bracket ending between 0.1305 and 0.1318 pF
   * - R3
     - a ``none`` at the last load was never checked by playback
     - medium
     - playback replays every ``none`` load at the charge it tried and fails on an upset
     - ``playback::tests::none_rows_give_one_sided_and_grid_checks``; playback_inputiso1p_1 before the
       a_68_297 rows were listed
   * - R4
     - the limit is 8 doublings at light loads and 10 pC at heavy ones, so an ordering rule could fail
       a correct job
     - low
     - fail only where a larger load upset at or below the charge that a smaller load tried
     - ``qcrit::tests::none_only_above_the_loads_that_upset``
   * - R5
     - pulse and broadening rows at a ``none`` load are undefined
     - medium
     - those rows are written as ``none`` too
     - the written pulse and broadening tables (the two ``none`` loads of (!A&!SLEEP, a_68_297, negative));
       ``playback::replay::tests::targets_are_counted_from_the_rows`` (a row that was not struck takes the
       claims around it away)

Cases of the second review of the plan (issue 6)
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - S1
     - the minimum capturable width search loses a span that shrinks from its early edge
     - high
     - scan the whole previous span before calling a charge uncaptured
     - ``set::window::tests::a_span_off_its_old_centre_is_found_and_followed_to_the_minimum``,
       ``nothing_in_the_old_span_counts_as_not_captured`` (built with issue 9)
   * - S2
     - ss and ff tables written without any sign-off
     - high
     - a release configuration that lists every written cell, table and corner
     - not built yet; feqcrit-unbuilt:release-configuration
   * - S3
     - capture runs that start 150 ps before the edge cut off the window at large loads
     - high
     - set the start from load and charge, and fail where a captured span touches it
     - ``set::window::tests::a_span_at_either_bound_fails``; the lead follows D's recovery after the
       largest charge of each phase (``set::capture``, built with issue 9)
   * - S4
     - the CI budget left out ss and ff and undercounted the search
     - medium
     - recount when those parts are built; the slice built here is timed whole. A model load of the
       tt section takes about 0.5 s here, not the 10 s the budget assumes.
     - .ci/run on a clean clone of 41f60cc: 425 s on 2 cores, on 9281929 with the inner-node rows
       829 s, and on 93959c3 and be937a4 with the pulse tables and timed paths 997 s and 1335 s
   * - S5
     - a timed-path row could stand on the pending list
     - medium
     - the guard treats every spec row of a signoff configuration, timed paths included, as an
       accuracy gate
     - ``pending::tests::refused_rows_are_found`` lists a path row and expects the guard to find it;
       ``make guard`` in CI

Findings of the review of the table's form (issue 8)
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - T1
     - between the last upset row and the first ``none`` row of a case nothing said what a reader should
       take, and a ``none`` written one row too low could pass
     - high
     - the table's header says that between a charge and ``none`` the critical charge is at least the
       lower row's charge. Playback checks that one third into the gap and replays each ``none`` row at
       its own load, in decks written apart from characterisation
     - ``sidecar::tests::the_header_says_how_to_read_between_rows``,
       ``playback::tests::none_rows_give_one_sided_and_grid_checks``; playback_inputiso1p_1 in
       ``.ci/run`` on 9281929, where the ``none`` rows at 0.1318 and 0.1412 pF did not upset at 10 pC and
       the gap passed
   * - T2
     - a shortfall taken as a difference of totals lets an extra point stand in for a missing one
     - medium
     - every interval, ``none`` row and masked case of the written table is a target; the shortfall counts
       targets with no decided point, and a decided point that the table does not call for fails the
       bench. ``qcrit_points`` is held to the base grid's count
     - ``playback::tests::shortfall_counts_each_target_of_the_table`` (a dropped point, a dropped point
       with an extra one, an unconverged point)
   * - T3
     - parts of the issue were missing from the plan: the second simulation of an inner-node point,
       interpolation tests off the midpoint, and garbled inputs
     - medium
     - all added
     - ``second_simulation::log_interpolation_of_an_inner_node_agrees_with_a_fresh_bisection``;
       ``table::tests::linear_in_last_interval_and_outside``,
       ``table::tests::log_linear_off_grid_and_in_last_interval``,
       ``table::tests::bilinear_reads_each_axis_the_right_way_round``;
       ``sidecar::tests::garbled_tables_fail`` (an unknown or missing interpolation);
       ``pending::tests::garbled_rows_fail``, ``pending::tests::a_missing_list_fails``
   * - T4
     - per-case loads reach the other tables: output-node cases with points of their own would sit at
       different loads, so polarity_swapped would find no partner, and pulses at r = 10 on an 8 pC row
       would strike with 80 pC
     - medium
     - output-node cases keep one sidecar axis a cell; its points below the Liberty's first sidecar load
       are shared by all of them. The pulse tables are to follow each case's rows and not to run a ratio
       whose charge passes 10 pC
     - the written table (both X polarities of lpflow_inputiso1p_1 at the same seven loads);
       ``tests/faults.rs``; the pulse table has a row for each critical-charge row and writes a strike past
       10 pC as ``ceiling`` (the heaviest loads of (!A&!SLEEP, a_68_297, negative))
   * - T5
     - the cost of own points was not counted, and the rows of the bisection on load fell outside the
       cap of eight
     - medium
     - the bisection on load has its own cap of six trial loads (at most six upset rows and one
       ``none``), counted apart from the eight own points; the cost is measured
     - ``.ci/run`` on a clean clone of 9281929: 829 s on 2 cores in all, 51 s of it for the stages of
       the bisection on load and the own points; the characterize report prints the loads, own points and
       bisection loads of every case

Findings of the review of the pulse and broadening tables (issue 3)
--------------------------------------------------------------------

A fresh reviewer read the issue, the architecture and the proposed form of the two tables before the
playback was built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - P1
     - at the next stage's filtering edge a (load, ratio) cell has both filtered and pulse corners, so it
       has no value, and a row written ``filtered`` by mistake would only make its cells one-sided and pass
     - high
     - such a cell keeps a one-sided claim, which the header states, with the error (fresh less the widest
       corner) over the larger of 5% of the fresh width and 2 ps. Every struck row next to one of the other
       kind is replayed at its own load and charge, so a wrong ``filtered`` fails on its own row. The
       reviewer's bound of 5% of vdd on an interpolated next-stage extreme was not taken, because that bound
       is not the specification's
     - ``playback::replay::tests::targets_are_counted_from_the_rows`` (the filtered row and its two
       neighbours are edge targets), ``playback::replay::tests::judging_just_past_the_bound`` (a filtered
       row whose fresh strike passes 2.01 ps fails; the one-sided claim just past its bound fails);
       playback benches of the runs named in design.rst
   * - P2
     - the 10 pC ceiling leaves cells and broadening intervals without a claim, and a broadening row whose
       neighbours reach other ratios would never be judged
     - high
     - the ceiling stays, since 10 pC is the strike model's limit (row T4), and the header says that a
       ``ceiling`` row has no value. Broadening intervals are judged only between rows that reach the same
       ratio, and every broadening row that no interval judges is replayed at its own load
     - ``playback::replay::tests::targets_are_counted_from_the_rows`` (a listed row leaves its neighbour a
       row target; two rows up to different ratios are both row targets)
   * - P3
     - the stop rule names only the output, so a next stage whose second crossing comes later would fail a
       correct job
     - medium
     - none needed: the pulse deck runs again while either waveform has not come back
     - ``tests/pulses.rs`` (a_single_crossing_fails_the_job: a first stop of 0.585 ns passes and one of
       0.575 ns, where only the next stage is still out after two doublings, fails)
   * - P4
     - a minimum count taken from the written tables shrinks with them
     - medium
     - the minimum counts in ``signoff/feqcrit.toml`` are literal, the counts of the run named in
       design.rst, so more ``ceiling``, ``none`` or ``listed`` rows fail them
     - signoff run, rows pulse_points_* and bf_points_*
   * - P5
     - a strike that flips the latch crosses once, which fails the job, and has no state of its own
     - low
     - a ``flip`` state, in the pulse and broadening tables of a holding latch
     - ``set::pulse::tests``, ``playback::replay::tests::flip_cells_must_flip``, ``tests/latch.rs``

Findings of the review of the remaining cells (issue 4)
--------------------------------------------------------

A fresh reviewer read the issue, the architecture and the proposed change for the latch's holding
states, one critical-charge session a case and faults built for their own cell (rows L1 to L6). A second
fresh reviewer read the proposals to refine the constraint tables past 3 by 3 and to step the
critical-charge transients at 4 ps (rows C1 to C5). Neither proposal of the second change was taken. A
third read the fixed sample that CI builds (rows D1 to D5).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - L1
     - a holding latch's Q still across vdd/2 at the stop was called a flip, though a strike on Q, which
       lies outside the loop, comes back (about 4 ns for 1.5 pC on 150 fF)
     - high
     - a flip is a Q settled within 10% of vdd of the far rail and moving less than 2% of vdd over the
       last tenth of the run; anything else has its stop doubled as in the other cells, and an output still
       across after two doublings but short of the far rail fails the job. The critical charge of a holding
       state is decided at the first stop, since an upset that flips never comes back; the pulse table says
       which strikes flipped. The loop's own nodes are not named, because they are the extraction's names
     - ``tests/latch.rs`` (a_stored_value_that_the_write_failed_to_set_fails_the_job: at 1.5 times the
       critical charge a strike on a_476_47 flips the latch holding 1, and one on Q is a pulse that comes back);
       playback applies the rule again in its own deck, and a crossing that never settles fails a flip cell
       (``playback::replay::tests::flip_cells_must_flip``, ``a_settled_flip_reads_without_widths``)
   * - L2
     - forcing a node to the rail masked strikes that drive it past the rail: a_381_47 driven below ground
       turns on the transmission nFET that is off while the latch holds
     - high
     - the masking test forces a node 0.7 V past the rail, in the probe and in playback. Four cases of the
       latch that forcing at the rail called masked now upset, a_381_47 with !D&!SLEEP_B&!Q at 52 fC
     - ``tests/masking.rs`` (a_419_21 of lpflow_isobufsrc_4 stays masked with SLEEP = 1 at the clamp); the
       latch's rows of a_381_47, a_560_413 and a_381_369 in the written table
   * - L3
     - a holding state's node levels from a DC point that is not unique
     - medium
     - none needed: levels and forced outputs of a holding state are read at the end of the write phase's
       transient, never from ``op``; only the node capacitance, which starts the bracket, is taken from the
       open state that passes the same stored value
     - ``tests/latch.rs`` (both_stored_values_are_states_of_their_own: Q sits at the written level in all
       six states)
   * - L4
     - a pulse cell with flip and pulse corners has no value
     - medium
     - such a cell is not claimed; a cell whose four corners flipped is replayed one third in and must flip.
       A ratio bisected to where flips start is not built and stands on ``signoff/pending``
       (feqcrit-unbuilt:pulse/flip-edge)
     - ``playback::replay::tests::flip_cells_must_flip``; playback_inputisolatch_1
   * - L5
     - a fault built for one cell might fail for the wrong reason
     - medium
     - signoff's fault check runs only the named row in the copy, and a cell's characterisation reads only
       its own netlist and the next stage's, so the copy writes that cell's rows as the main build does
     - signoff run, check faults: each row passes in the main run and fails on a value in its copy
   * - L6
     - the budget did not fit 45 minutes on 2 cores
     - medium
     - open states strike at the configured time, with no write phase; a settled flip needs no doubled
       run; the bracket of each load starts from the heavier neighbour's charge. The sum is restated in
       design.rst from the run that made it
     - .ci/run on a clean clone (design.rst, Figures)
   * - C1
     - setup against D's transition is concave, so a refined table would still read optimistic inside the
       bound, and a symmetric margin could not fail on it
     - high
     - the constraint tables stay 3 by 3 as the issue and the architecture say. Their miss off the grid in
       the last interval is measured and listed, and the tables that miss are left out of the Liberty
     - ``tests/setup_hold.rs`` (the last-interval check, a listed miss); ``signoff/pending``
   * - C2
     - at 4 ps a row beside a case's masking load moved 6.3%, which playback would list and drop
     - high
     - the 2 ps step is kept
     - none needed
   * - C3
     - a 0.31% difference is near the bisection's own 0.2% width
     - medium
     - the 2 ps step is kept
     - none needed
   * - C4
     - refined constraint tables of unequal sizes under a 3 by 3 template
     - medium
     - no refinement; every table writes its own index_1 and index_2
     - signoff run, check liberty (OpenSTA reads the Liberty with no warning)
   * - C5
     - refinement of four constraint tables would cost about 700 core-seconds with no outcome at its cap
     - medium
     - no refinement
     - none needed
   * - D1
     - CI builds the sample ``ci`` only, so a change that breaks the latch's open states or the inner-node
       rows of lpflow_isobufsrc_4 goes green, and the latch's pulse path (its kept cases all flip) is never
       replayed in CI
     - high
     - the whole build was run and judged in this issue (design.rst, Figures), and a job that runs it on
       every merge is an open row of ``signoff/pending`` (feqcrit-unbuilt:ci/whole-build), as is the speed
       work that would bring it under 45 minutes on 2 cores. The sample keeps an open state of no cell of the
       latch, which is stated there too
     - the whole build's playback of this issue (design.rst, Figures)
   * - D2
     - the latch fault might move the sampled cases by less than the bound
     - high
     - a test applies the fault's patch in a copy, reads the latch's netlist there through the patched
       ``Subckt::read``, and measures both sampled cases with and without the fault
     - ``tests/latch.rs`` (the_feedback_fault_moves_both_sampled_cases_beyond_the_bound: 10.28 against
       9.57 fC and 17.23 against 15.01 fC at 5 fF); signoff run, check faults
   * - D3
     - the sample and the whole build write the same files, and the minimum counts are the sample's, so a
       whole build that lost cases would pass them
     - medium
     - every sidecar header names the sample and its ``not_sampled`` cases, and the Liberty's first line
       carries the command; the minimum counts in ``signoff/feqcrit.toml`` are said to be the sample's. A
       second configuration with the whole build's counts comes with the whole-build job
     - ``tests/samples.rs`` reads the committed tables, which are the sample's
   * - D4
     - ``not_sampled`` worked out from what a table lacks would let a listed case of the sample pass the
       guard
     - medium
     - none needed: ``not_sampled`` comes from the ``[[sample]]`` entries alone, and a case that pending
       leaves out is on the ``left_out`` line
     - ``pending::tests::a_row_that_lists_nothing_is_stale`` (a row of a case not named ``not_sampled``
       stays stale)
   * - D5
     - a user of the pulse and broadening tables could read a case missing from the sample as no upset
     - medium
     - the three sidecar headers carry ``sample`` and ``not_sampled``
     - the committed samples in ``doc/samples/``

Faults found while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - B1
     - a midpoint that missed in two tables was counted twice against the budget of three, so only two
       points were added
     - medium
     - each point's worst miss is taken once
     - ``table::tests::refinement_takes_the_worst_within_budget_in_either_order``
   * - B2
     - a case with one load left in a pass composed a one-value vector, which ngspice makes a scalar that
       cannot be indexed
     - medium
     - a one-value vector gets a spare copy
     - ``tests/limits.rs``, whose bisections ask one load
   * - B3
     - the rerun count and the bisection's step and doubling counts were read with a cast, so 2.9 read as 2
       and passed the limit of two doublings, and -1 read as 0
     - low
     - counts are read as whole numbers that are not negative
     - ``ngspice::tests::counts_are_whole_and_not_negative``,
       ``set::pulse::tests::inconsistent_or_garbled_results_fail``
   * - B4
     - dfxtp_1's 3 by 3 setup and hold and 3-point pulse widths missed between grid points, up to 15.9
       times the bound; the test read the fastest point only
     - high
     - pulse widths refined; setup and hold listed
     - ``tests/flop_constraints.rs``
   * - B5
     - rise and fall capacitance by charge over the whole swing made inv_1 into lpflow_clkinvkapwr_2
       13.5% slow in STA with slow inputs
     - high
     - charge from 20% to 50% of the swing
     - short-path spec rows; ``tests/second_simulation.rs``
   * - B6
     - the last charge of lpflow_inputiso1p_1's (!A&!SLEEP, a_68_297, negative) before it stops upsetting
       was set by the 2 ps step, 1.32 of the bound low
     - high
     - each charge checked at half its step
     - ``tests/second_simulation.rs``

Findings of the review of the masking change (issue 15)
-------------------------------------------------------

A fresh reviewer read the issue's items on masking and on the direction of an upset, the architecture and
the proposed change (a DC-masked case struck at the charge limit at its lightest and heaviest load, and
an upset only toward the other rail) before it was built. The reviewer ran decks of its own on the kit's
plain netlists with estimated diffusion areas.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - M1
     - a case that only the charge limit upsets needs more than eight doublings from the load's charge at
       vdd: the latch (!D&!SLEEP_B&!Q, a_27_47, negative) needs about 5.6 pC at the lightest load, where
       the bracket tops out near 2.2 pC, so the case ends ``none`` at its smallest load and fails the job
     - high
     - such a case starts its brackets at the charge limit (``from_limit``); playback's own bracket
       already doubles up to the limit
     - ``tests/masking.rs`` (a_case_that_only_the_limit_upsets_starts_its_bracket_there); the whole
       build of this issue failed on exactly that case before the fix ("no upset up to
       3.15e-12 C at the smallest load") and ran through after it (design.rst, Figures)
   * - M2
     - the claim that no other value moves is wrong: several holding cases of the latch and a_150_297 of
       lpflow_inputiso1p_1 upset at the limit too, and CI's cost grows
     - medium
     - every case that changes is named in the tables' ``past_clamp`` header line, the committed sample
       table changes with them, and CI's core-seconds before and after are stated
     - the whole build and ``.ci/run`` of this issue (design.rst, Figures)
   * - M3
     - the unmasked rows rest on the ideal source driving the node tens of volts past the rail (a_419_21 at
       about 15 V at 3 pC), far past breakdown, where a real junction stops collecting 0.7 V past the rail
     - medium
     - the rows stay, since the issue asks that ``masked`` be true of the table's own strike model, but the
       critical-charge header lists those cases on ``past_clamp`` and says what they rest on, so a user can
       drop them. A column with the node's extreme was not added
     - ``tests/masking.rs`` (the A&SLEEP case upsets only at the limit; the written table's
       ``past_clamp`` line)
   * - M4
     - new ``ceiling`` rows make (load, ratio) cells that the architecture does not define
     - medium
     - none needed beyond the header: a cell with a ``ceiling`` corner was already neither claimed nor
       counted by playback, as for a_68_297 of lpflow_inputiso1p_1; the pulse header now says so
     - ``playback::replay::tests::targets_are_counted_from_the_rows`` (a ceiling corner takes the cell's
       claim away)
   * - M5
     - the masked points were pooled into the critical-charge row, with another bound, and their
       transients replayed only loads that characterisation had struck
     - low
     - playback prints ``masked_worst_ratio`` and ``masked_points`` with [[spec]] rows of their own, and
       strikes each masked case at the limit one third into its first interval as well
     - ``playback::tests::a_masked_point_misses_past_half_the_swing``; rows masked_ratio_isobufsrc_4 and
       masked_points_isobufsrc_4 of ``signoff/feqcrit.toml``

Findings of the architecture's third reading
--------------------------------------------

The architecture's own review was read a third time after the six cells at tt (rows 21 to 25 of its
table). Each part that these rows name is built by a later issue, so the covering test or run is that
issue's.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 21
     - a holding state from a ``.nodeset`` DC point puts the floating a_381_47 (!D&!SLEEP_B&!Q) at 0.01 V
       in place of the write phase's 0.85 V, and two strike cases leave the table, among them the flip at
       52 fC
     - high
     - the DC point holds every node at the level that one write-phase transient left (``.ic`` without
       ``uic``); the write phase stays in every strike transient until that is built
     - not built yet (issue 18, the latch's states from a DC point, with a test that compares every
       node's level and class and the case list with the write phase's); today's write phase is
       covered by ``tests/latch.rs`` and ``tests/masking.rs`` (a_381_47 not masked)
   * - 22
     - a broadening factor taken from widest pulses of different axes would rise from 1.049 to about 1.13
       on inv_1 (!A, Y, negative) at 2.43 fF from the axes alone
     - medium
     - both widest pulses come from the same strikes of the r axis
     - the factor today takes both from the same strikes (``stage::pulses::tables``); the s axis and the
       test with pw_next equal to pw_out come with issue 17
   * - 23
     - the pass charge can lie below the critical charge (inv_1 (A, Y, positive) at 140.3 fF), so a
       search inside the pulse deck would fail or return Qcrit
     - high
     - the pass-charge search judges only the next stage and starts from a charge seen to be filtered
     - not built yet (issue 17, q_pass_fc, with this case as a test)
   * - 24
     - a fault copy that builds only its row's table fails its row on a missing file with any patch, and
       the fault counts as caught
     - high
     - split playback into a critical-charge bench and a pulse bench a cell, and test that each fault
       row's bench reads only what its build writes
     - ``tests/fault_inputs.rs`` (each fault's bench reads only what its ``TABLES=qcrit`` build writes);
       signoff run, check faults, on the qcrit builds; rows H2 and H4 below
   * - 25
     - the budgets did not close: CI Monte Carlo about 1,500 core-seconds, windows about 670, CI about
       49 minutes before dfxtp_1 and the ss and ff sample
     - medium
     - warm-started Monte Carlo counted on 5 samples, no s axis where every strike flips, Q_flip from the
       critical-charge bisection, dfxtp_1 at ss and ff as Liberty only, and every step that adds CI cost
       states CI's core-seconds before and after
     - issues 9, 10, 17 and 18 state their CI core-seconds; this issue's change to the sample ``ci`` states
       its own in design.rst (Figures)

Findings of the review of the change for fault copies and clean stops (issue 16)
--------------------------------------------------------------------------------

A fresh reviewer read issue 16, the architecture and the proposed change: ``--tables qcrit``, playback
split into a critical-charge and a pulse bench a cell, the test of the faults' inputs, stopping on a
signal with a lock on the runs folder, the folders checked before the first run, the hash of a result's
values, the configuration's cell checks and plain miss lines.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - H1
     - the pass and flip charges of the architecture have no bench once playback is split, and a qcrit
       build has no pulse session to measure them in, so it might write ``none`` for them
     - high
     - they are not built yet (issue 17): no table holds a q_pass_fc or q_flip_fc column today. When they
       are built, the pulse bench prints their figures, and a qcrit build writes no such column
     - not built yet (issue 17)
   * - H2
     - the test compares two declared lists, so a copy could still fail on a missing input (the next
       stage not built, a sample without the cell) or on a narrower table that the unpatched copy would
       also fail
     - high
     - playback opens its inputs only through ``Part::reads`` and characterize names its outputs only from
       ``Tables::written``, so the lists are the code's. The test also checks that the build characterises
       the bench's cell and that its sample exists; characterize always builds the next stage. Each
       fault's build and bench were run without the patch, and met their ratio row
     - ``fault_inputs::each_fault_bench_reads_only_what_its_build_writes``,
       ``fault_inputs::a_fault_whose_bench_reads_more_than_its_build_is_refused``,
       ``fault_inputs::playback_of_the_critical_charge_loads_from_a_qcrit_build_alone``; unpatched controls
       on 1833d07 (design.rst, Faults: 0.0627, 0.1346 and 0.094 of the bound)
   * - H3
     - Ctrl-C in a terminal reaches ngspice too; it may abort one analysis, go on through its deck and exit
       0, and the run's cut-off values would be kept under a valid hash
     - high
     - once a signal is caught no run writes ``result.txt``, whatever its exit; a run folder is kept only
       when ngspice ended on its own before the signal
     - ``ngspice::tests::a_stopped_run_leaves_no_result_and_no_ngspice``,
       ``stop::a_stopped_run_ends_its_ngspice_and_the_rerun_resumes`` (SIGTERM to feqcrit, then SIGINT to
       its whole process group, ngspice included; each rerun's tables are byte-equal to an uninterrupted
       run's)
   * - H4
     - ``make lib TABLES=qcrit`` after ``make`` overwrites the full Liberty with one without the latch's
       constraints and leaves the old pulse tables beside it
     - medium
     - the Liberty and the critical-charge table name ``--tables qcrit`` in their command line, and the
       pulse and broadening tables of an earlier build are removed, saying so, after the new files are
       written. A folder of its own for qcrit builds was not taken: the fault copies and playback read
       the configured output folder
     - ``stop::a_stopped_run_ends_its_ngspice_and_the_rerun_resumes`` (its last part: a qcrit build in a
       built folder)
   * - H5
     - a lock that is a file's existence outlives a killed process and refuses every later run; run-job is
       not locked
     - medium
     - the lock is the system's file lock (``File::try_lock``), which ends with the process. ``run-job``
       takes no lock: a scheduler that runs one planned folder twice while characterize also runs it is
       left alone, since plan mode runs nothing itself
     - ``stop::a_second_run_on_the_same_folder_is_refused`` (a second run refused at once, and the lock
       free again after SIGTERM and after SIGKILL); ``stop::tests::a_held_folder_is_refused_until_released``
   * - H6
     - the pulse bench bisects again the critical charges that anchor its strikes, which may eat the
       faults' saving
     - medium
     - it did: in ``.ci/run`` on 14bdffe the spec check took 1080 s against 726 s before, while the faults
       went from 530 to 389 s, and CI took 2990 s. The critical-charge bench now starts 5% either side of
       the table's charge and stops at a twentieth of the bound, each stage hands out its largest jobs
       first, and the sample ci leaves out two X cases of lpflow_inputiso1p_1. Sharing the bisections
       between the two benches was not taken, since signoff gives each bench its own folder, and a narrow
       start for the pulse bench's anchors saved 7% of that bench and moved its worst width ratio, so it
       was not taken either
     - ``.ci/run`` on this issue's head (design.rst, Figures); ``jobs::tests::the_largest_jobs_go_first``
   * - H7
     - a check of permission bits passes on a read-only mount, and a chmod test passes as root
     - low
     - each folder is made, and a probe file written and removed in it, before the first run; the test
       uses a path below a regular file, which fails for root too
     - ``runs::an_unwritable_folder_fails_before_any_run``,
       ``stage::tables::tests::a_table_that_cannot_be_written_names_its_path``
   * - H8
     - a miss line without the corner or the ratio cannot be matched to a pending key, and a cell judged
       unknown for a missing netlist would mislead before ``signoff extract``
     - low
     - each miss line starts with CELL/CORNER/WHEN/NODE/POLARITY, gives the load and, for pulses, the ratio
       or charge struck and the rows' keys. A cell is unknown when the kit's LEF has no MACRO of its name;
       a kit cell without its netlist keeps the hint to extract
     - ``playback::tests::miss_lines_are_plain_words``, ``playback::replay::tests::miss_lines_are_plain_words``,
       ``runs::a_name_that_is_no_kit_cell_is_refused``,
       ``cell::tests::a_kit_cell_without_its_netlist_asks_for_the_extraction``

Findings of the review of the capture session (issue 9)
-------------------------------------------------------

A fresh reviewer read issue 9, the architecture and a proposed change: capture searches run in an ngspice
session that feqcrit drives over a pipe (``ngspice -p``), with the sweep, the edge bisections, the scan of
the previous span and the bisection on charge written in Rust behind a one-method capture trait, so that a
test drives the same search with an oracle.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - I1
     - five charges of 64 sweep runs and a scan of up to 400 runs at each uncaptured trial make a job
       about 680 runs, 20 jobs about 3,400 core-seconds, where CI has room for about 1,600 runs
     - high
     - each job prints its run count by phase, CI's sample of the capture tables is dfxtp_1 with D at 1 at
       its two lightest loads, the scan starts at the late edge, stops at the first captured time, steps
       4 ps and is capped by count
     - ``make lib SAMPLE=ci`` (design.rst, Capture bench: 341 and 355 runs a job);
       ``set::window::tests::a_scan_one_time_past_its_limit_fails``,
       ``a_coarser_scan_finds_the_same_minimum_within_its_tolerance``
   * - I2
     - a 64-step sweep over 1.2 ns is 23 ps a step, so a window of a few ps at 1.1 times the minimum
       charge falls between the steps and reads 0
     - high
     - the sweep runs once, at a charge whose D pulse is wider than half a clock-to-Q delay; every other
       charge is reached by tracking the span of the nearest charge done, and a charge at or above the
       minimum that shows no span fails the job
     - ``set::window::tests::windows_fail_where_a_span_goes_missing``,
       ``windows_do_not_hang_on_the_order_of_charges``
   * - I3
     - with t = 0 placed a fixed time before the strike, a late strike starts the run with the clock
       already active, where the flop's or latch's loop has two DC solutions and Q follows the solver
     - high
     - the sampling edge stays at a fixed time in every run and the strike moves, as the architecture has
       it; every run checks at t = 0 that the clock is at rest and D at its value, and fails otherwise
     - ``set::capture`` (``Capture::captured``) and ``playback::capture`` (``Fresh::captured``), run in
       ``make lib SAMPLE=ci`` and ``playback_capture_dfxtp_1``
   * - I4
     - the run folder's hash covers the deck alone, while the charges, strike times and judging time come
       from Rust, so a changed CLK-to-Q delay or search code would reuse an old result
     - medium
     - the run folder holds ``search.txt``, every setting of the search (clock-to-Q delay, judging
       multiple, ratio axis, counts and tolerances) and a hash of the search's code, and it is hashed with
       the deck; a file written by other code is refused
     - ``set::capture::tests::settings_round_trip_and_garbled_ones_fail``
   * - I5
     - in pipe mode ngspice prints prompts, meas's own lines, "failed!" on stdout and the reason on
       stderr, and an aborted tran only on stderr, so a strict reader fails every batch and a full stderr
       pipe can block ngspice
     - medium
     - stderr shares the pipe with stdout, each value is printed as a tagged vector with 17 digits
       (``print`` after ``set numdgt=16``; ``echo`` gives 6), echoed commands are dropped before the check,
       and "failed!", "aborted", "No. of Data Rows : 0" and the error signs of batch runs fail the batch
     - ``session::tests`` (14 tests against ngspice, among them ``a_failed_meas_fails_the_batch``,
       ``an_aborted_transient_fails_the_batch``, ``values_keep_their_digits``,
       ``ngspice_quitting_mid_batch_ends_the_batch``)

Findings of the capture hold-out (issue 23)
-------------------------------------------

Rows 31 and 32 of the architecture's review came from decks written apart that replayed the whole build's
capture and window tables at unseen points. Issue 23 built their fixes with the other capture gates.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 31
     - dfxtp_1 with D at 1 at 2.33 fF: the rows were reproduced only with Q starting at the opposite of D,
       where the DC point with CLK low happened to leave the slave; a flop that already holds D needs 2 to
       9% more charge, and no header said which was measured
     - high
     - every flop capture run first stores Q at the opposite of D by a warm-up edge, and D moves to its
       value after it; at each load the search checks Q already at D (not captured at the least charge
       within the span and 16 ps either side, no wider window at the largest ratio), searches that value
       too where the check fails and writes the worse; a ``previous`` column names what was written
     - ``set::capture::tests::a_worse_other_previous_value_is_searched_and_written``,
       ``the_other_previous_value_just_past_the_margin_is_not_captured``; ``tests/capture.rs``
       (least_charges_and_window_edges_match_a_second_simulation, whose deck stores Q by a warm-up edge
       of its own); ``make lib SAMPLE=ci`` and the whole build, where each search prints the other value's
       check (design.rst, Runs of issue 23)
   * - 32
     - the latch with D at 1 between 8.38 and 21.43 fF: its least captured charge dips to about 62 fC,
       where the rows read linearly give about 70 fC, 2.59 of the charge bound, and playback compared
       only widths and windows
     - high
     - playback replays charge_fc one third into each load interval against the charge bound (5% or
       0.5 fC) in a spec row of its own, and refinement searches each load interval's midpoint for its least
       charge and nominal width and adds the load where either misses by more than half its bound, three
       loads at most over two passes
     - spec row ``charge_ratio_dfxtp_1``;
       ``stage::capture::tests::capture_loads_are_added_where_the_charge_or_the_width_misses_its_midpoint``;
       the whole build's capture bench of the latch (design.rst, Runs of issue 23)

Finding 29 (issue 25)
---------------------

Row 29 of the architecture's review asks for a speed step before the later items. Issue 25 built the
levers below; the goal of CI under 3,000 core-seconds is not reached, and the later items do not start
(``signoff/pending``, the ``feqcrit-unbuilt:speed/`` rows).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 29
     - from about 4,800 core-seconds, the supply, clock slew and sg13g2 items would take CI to about
       7,100 core-seconds, about 70 minutes on 2 cores, and the section named no saving for them
     - high
     - playback's capture search starts from the table's least charge and span (e706b17); the pulse
       stage strikes no ratio or load midpoint of a case whose budget is spent; each arc's Liberty points
       run in two jobs; critical-charge brackets started from a guess were built and taken out again,
       since they moved pulse rows by more than a tenth of the bound (design.rst, Jobs and the bracket).
       The later items stay behind the speed rows of ``signoff/pending`` until CI is under 3,000
       core-seconds
     - ``set::window::tests`` (the four ``minimum_near`` tests);
       ``stage::pulses::tests::a_spent_budget_strikes_no_midpoint_and_keeps_the_axis``;
       ``stage::liberty::tests::each_arc_splits_into_two_jobs_that_keep_every_point_once``; .ci/run at
       d305c3a and 788c2ec and the whole build of d305c3a (design.rst, Runs of issue 25)

Findings of the review of the constraint tables (issue 35)
---------------------------------------------------------

A fresh reviewer read issue 35, the architecture and the proposed change: the pulse width tables refined
by the architecture's rule for tables, dfxtp_1's setup and hold left out and listed, and the tests between
grid points. Its findings are rows K1 to K8.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - K1
     - the build never bisects the midpoints of the intervals that its last round made, and one budget
       for a shared axis lets a table ship that misses between its points
     - high
     - the high and the low pulse each have an axis and a budget of their own. The last round's new
       midpoints are not bisected by the build, as for the Liberty's delay tables; the written tables are
       checked at every midpoint and every third in CI, on the committed sample that signoff's rebuilt
       check holds equal to the build
     - ``stage::constraints::tests`` (the_last_round_adds_points_and_bisects_no_more,
       the_budget_takes_the_worst_misses_in_either_order); ``tests/flop_constraints.rs``
       (pulse_widths_hold_at_every_midpoint)
   * - K2
     - at ss and ff the flop's setup and hold would be written at 3 by 3 and judged by nothing
     - high
     - none needed yet: only tt is built. The two corner rows of ``signoff/pending`` say that a corner,
       when it is built, needs rows of its own for the latch's and the flop's setup and hold, or a test
       between their grid points
     - ``signoff/pending`` (feqcrit-unbuilt:corner/ss_n40C_1v60 and ff_n40C_1v95);
       ``tests/flop_constraints.rs`` (setup_and_hold_of_the_sample_hold_at_every_midpoint) at tt
   * - K3
     - all four tables are dropped on one pooled figure, in which the 1 ps resolution at the 2 ps floor
       may explain the residual, and hold_rising goes with setup_rising
     - medium
     - the pulse tables have axes of their own. Setup and hold stay out: each of the four misses at 3 by
       3 by 1.9 to 15.9 times the bound, and in the survey the curvature in CLK's transition, not the
       resolution, sets the remaining misses (2 to 3 ps between 0.1225 and 0.2823 ns); 10 or more points
       an axis would cost about 1,200 core-seconds a build
     - the survey of design.rst (The flip-flop); ``tests/flop_constraints.rs``
       (setup_and_hold_hold_at_every_midpoint, ignored as the listed miss)
   * - K4
     - with setup and hold gone OpenSTA checks nothing at dfxtp_1's D, and a user is not told
     - medium
     - the Liberty's second comment line names every group that ``signoff/pending`` leaves out, and the
       README's table of outputs says that STA checks no setup or hold at the two D pins. The mapped
       design is combinational, so the paths bench meets no flop
     - the committed sample's second line; signoff run, check liberty (OpenSTA reads it with no warning)
   * - K5
     - a high pulse just too short lets Q cross and fall back, and a writer that swaps rise_constraint and
       fall_constraint goes unseen where the test reuses its mapping
     - medium
     - none needed: a check passes only where Q also ends within 10% of vdd of the new rail 1.5 ns after
       the pulse, and the test maps rise_constraint to the high pulse in its own code. OpenSTA reads the
       tables in signoff's liberty check, and its arcs check simulates each pulse width at one grid point
     - ``tests/flop_constraints.rs`` (pulse_widths_hold_at_every_midpoint);
       ``constraint::tests::refined_pulse_tables_write_their_own_axis``
   * - K6
     - refinement already bisected most midpoints that the test checks, so few are points the fit never
       saw, and an arithmetic midpoint may miss the knee of a curve
     - medium
     - the test checks the point one third into every interval too, which no build bisects, besides the
       midpoints and the fastest point
     - ``tests/flop_constraints.rs`` (pulse_widths_hold_at_every_midpoint: 23 points over the two tables)
   * - K7
     - the setup and hold test gives only pass or fail, and as an ignored test it would not judge the
       groups if a later change wrote them again
     - medium
     - the test bisects each miss afresh in its own deck and prints its error over the bound, which the
       pending rows carry. A test that runs in CI checks each group that the sample writes at every point
       off its grid, and fails where the sample leaves a group out that the list does not name
     - ``tests/flop_constraints.rs`` (setup_and_hold_of_the_sample_hold_at_every_midpoint,
       setup_and_hold_hold_at_every_midpoint)
   * - K8
     - the change adds CI time with no saving named, refines the latch's table outside the issue, and
       leaves the architecture's "3 by 3" standing
     - medium
     - a setup or hold that the list leaves out is not characterised, which saves more than the
       refinement costs (design.rst, Runs of issue 35). The latch's pulse width follows the same rule, and
       its 3-point table missed at 0.8112 ns by 1.7 times the bound. design.rst states where the tables
       depart from the architecture
     - .ci/run before and after (design.rst, Runs of issue 35); ``tests/setup_hold.rs``
       (pulse_width_holds_off_the_grid_in_the_last_interval, on the written table)

Findings of the review of the pin capacitance (issue 36)
--------------------------------------------------------

A fresh reviewer read issue 36, the architecture and a proposed change in which rise_capacitance and
fall_capacitance were the charge from the start of each edge to 50%, over half of vdd. Its fourth finding
held, so the window now starts at 20% of the swing (design.rst, Pin capacitance). Its findings are rows E1
to E10.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - E1
     - the issue's 4.06 and 1.96 fF came from elsewhere, so the pins deck might give other values, and the
       paths' figures might not carry over
     - high
     - the deck's values were measured before the change was taken: 3.999 and 1.939 fF from the start to
       50%, 4.213 and 2.010 fF from 20%, and the short paths were timed on scratch Liberties with each
     - the sample build's pins runs (design.rst, Pin capacitance);
       ``second_simulation::pin_capacitance_agrees_with_a_second_deck``
   * - E2
     - on a rising edge the output moves before the pin reaches 50%, so the value takes Miller charge,
       may pass the charge over the swing, and moves with the ramp and the output's load
     - high
     - none beyond the tests: the written rise value of lpflow_clkinvkapwr_2's A is 5.509 fF against 5.502
       over the swing, and inv_1 into that pin holds within 2.0% of its capacitor at 0.05, 0.4 and 1.0 ns.
       A range attribute was not written. The reviewer's runs at 10 ps and 1.5 ns ramps and at
       max_capacitance were not made
     - ``second_simulation::a_driver_into_a_pin_has_the_delay_of_its_written_capacitance``; the
       short-path spec rows
   * - E3
     - the driver's transition runs on to 80%, where the Miller charge of a falling pin lies, so STA's
       slew at the pin is too fast and a long chain may drift
     - medium
     - none needed while the paths hold: NLDM has one load for delay and transition. The window from 20%
       keeps the first half of the transition's charge, and the short paths hold within the figures of
       design.rst. A chain of six stages at 1.0 ns was not run
     - the short-path spec rows (two stages); the timed_paths bench (seven cells at 50 ps)
   * - E4
     - signoff's 1.35 check may read rise_capacitance and fall_capacitance too, and the charge to 50% of
       lpflow_clkinvkapwr_2's A is 1.376 below the charge over the swing
     - high
     - it does: signoff's arcs check failed on a scratch Liberty with the charge to 50% ("fall_capacitance
       is 3.999 fF"). The window starts at 20%, whose largest ratio is 1.306
     - signoff run, check arcs (the capacitance items of every pin)
   * - E5
     - at ss and ff the ratio to the charge over the swing moves, and may pass 1.35
     - medium
     - none yet: only tt is built. signoff's arcs check judges every pin of a corner when that corner is
       built
     - ``signoff/pending`` (the two corner rows); signoff run, check arcs, at tt
   * - E6
     - the sidecar's lightest load and the capture D load stay on the charge over the swing, so a net's load
       read from STA falls below the first row
     - medium
     - the headers of the sidecar tables and the README say that a load holds the Liberty capacitance, the
       charge over the whole swing
     - ``sidecar::tests`` (the load line); ``samples::every_case_starts_at_the_next_stage_input_alone``
   * - E7
     - a flop's or latch's pin is measured in one state, with the other pin low, where another state draws
       other charge
     - medium
     - none needed today: no STA path ends at those pins (setup and hold are listed), and the state is the
       one their charge over the swing has always used
     - signoff run, check arcs (the capacitance items of D, CLK and SLEEP_B)
   * - E8
     - a reader that applies attributes in file order would let ``capacitance`` override the two values
     - medium
     - ``capacitance`` is written before them, and OpenSTA 3.1.0, the version here, loads the net by edge
     - ``tests/paths.rs`` (a_short_report_holds_both_edges_at_the_settings_asked_for: the Cap column on
       the net into lpflow_clkinvkapwr_2 is its fall value as it falls and its rise value as it rises)
   * - E9
     - ABC reads the per-edge values, so the mapping of iso_parity and the timed paths may change
     - low
     - none needed beyond renewing the figures; the mapping kept its 24 cells
     - ``tests/paths.rs`` (iso_parity_maps_and_each_path_is_sensitised); the timed_paths bench of .ci/run
   * - E10
     - switching power and max_capacitance sums read the smaller per-edge values
     - low
     - none needed yet: the Liberty has no power groups, and ``capacitance`` stays the charge over the
       whole swing for them
     - ``signoff/pending`` (feqcrit-unbuilt:liberty/power)

Findings of the review of the critical charge's time step (issue 37)
--------------------------------------------------------------------

A fresh reviewer read issue 37, the architecture and the proposed change: each charge checked a tenth of
its bound either side at half its maximum step, and bisected again at that step where the check fails.
Its findings are rows Q1 to Q10.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - Q1
     - at one step the charge still depends on the bracket's path (8852 against 8938 fC at 0.5 ps for the
       row of issue 37, 0.19 of the bound), so a row can pass its check and sit off
     - high
     - none beyond the check: it strikes the written charge itself at half the step, so it bounds that
       charge's move, and the test's step-converged charge lies 0.09 of the bound from the row. The lattice
       of charges that would remove the path belongs to issue 17
     - ``second_simulation::the_last_inner_row_agrees_with_a_step_converged_bisection``
   * - Q2
     - upset may not rise steadily with charge, and strikes a tenth of the bound either side cannot see a
       lower island
     - high
     - both checks always run, and one that upsets below and not above fails the job. Strikes further
       below were not added
     - ``make lib SAMPLE=ci`` and the whole build of 8585f60, which met no such case (design.rst, Runs of
       issue 37)
   * - Q3
     - a failed upper check can double into the limit, and the bisection on load took its verdicts at 2 ps
     - high
     - a charge that doubles into the limit without an upset becomes a ``none``, which is checked at its
       largest charge at half the step. The bisection on load runs the same case block, so each of its
       verdicts is checked
     - ``tests/limits.rs`` (eight_doublings_reach_an_upset_and_a_ninth_is_not_tried, whose ``none`` is
       checked at its largest charge, not at the limit); the whole build of 8585f60
   * - Q4
     - the cost of the checks and the bisections again is not stated
     - high
     - CI before and after, side by side
     - ``.ci/run`` on df2720f and 8585f60 (design.rst, Runs of issue 37)
   * - Q5
     - at 1 ps a reltol of 1e-4 moves the row 83 fC, so below 0.25 ps halving may wander and fail the job
     - medium
     - none: the issue asks for convergence in step, and the default reltol stays; the last check runs at
       0.125 ps. The reviewer's runs at reltol 1e-4 were not made
     - ``second_simulation::the_last_inner_row_agrees_with_a_step_converged_bisection`` (0.5 to 0.25 ps
       moves it 21 fC, under the tenth of 44.6 fC)
   * - Q6
     - the halved step and the bracket's start carry over between loads, so rows after a moved charge move
       too
     - medium
     - the step, its halvings and the ``none`` flag are set afresh for each load and echoed. The bracket
       still starts from the heavier load's charge, so the rows that follow a moved one moved in the
       fourth digit, as design.rst records
     - ``make lib SAMPLE=ci`` at 8585f60 against the sample before it (design.rst, Time step of the
       critical charge)
   * - Q7
     - in a holding latch a flip that a finer step delays past the first stop reads as no upset
     - medium
     - none needed today: such a check fails above and the charge is bisected again at the finer step. The
       flip charge is not built yet (issue 17). The whole build bisected 62 of the latch's charges again,
       42 of them in holding states, and its rows hold in playback
     - the whole build of 8585f60 and its spec run (design.rst, Runs of issue 37; the report counts the
       charges bisected again for each case)
   * - Q8
     - pulse rows anchored on a moved charge move with it, and the pass and flip charges are not checked
     - medium
     - the pulses still run at their own deck's step; their rows moved with the anchor and hold in
       playback. The pass and flip charges are not built yet (issue 17)
     - playback_pulse_inputiso1p_1 and playback_pulse_isobufsrc_4 in ``.ci/run``
   * - Q9
     - playback's bisections step at 1 ps, below the step-converged charge near the ``none`` row, where it
       checks only that the charge is at least the row's
     - medium
     - not changed, since the issue asks for the written charges: the new test holds the row against a
       step-converged bisection in CI
     - ``second_simulation::the_last_inner_row_agrees_with_a_step_converged_bisection``
   * - Q10
     - a charge that does not converge by 0.125 ps fails the whole job where a miss elsewhere is listed
     - low
     - none: an undecided charge is never written, and the job names the case, load, step and charge. The
       reader fails on any step but 2 ps halved up to three times
     - ``qcrit::tests::steps_from_the_first_to_the_last_halving_read_and_others_fail``

