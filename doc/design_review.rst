Design review findings
======================

The findings below come from the design review of the plan (R1 to R11), from a second review of the plan and the
specification (S1 and S2), from the review of the revised plan (V1 to V4), from building the switch-level model (B1),
from the third review, which ran netlist copies with planted changes through the landed models (W1 to W7), and from
the fourth review of the constraint landing (X1 to X5), and from a direct run against the written library (L1). Every
finding has a row with the part that answers it. A finding whose part is not built yet says so, and its part stands in
``signoff/pending`` until it is built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - In dlxtp_1 only the stack nodes float, so "nets that can float" as state bits leaves a_644_413# at X in one
       order of (D falls, GATE rises) and predicts a check on the opening edge that no cell needs.
     - high
     - State bits are the nets that drive a transistor gate inside their own strongly connected component of the
       component graph (``catra.switchlevel``).
     - ``tests/test_switchlevel.py``: ``test_dlxtp_1_state_nets_are_the_storage_loop`` requires exactly a_560_47# and
       a_713_21#. ``tests/test_order.py``: ``test_latch_opening_edge_is_order_independent`` requires (D, GATE rising)
       to be order-independent in every reachable state of both models, and (D, GATE falling) order-dependent in
       every one.
   * - R2
     - The stack nodes of dlxtp_1 sit between 0.6 and 1.4 V in ngspice, so a sweep that judges every net voids every
       window.
     - high
     - Judge only the outputs and the nets that drive a gate, and read the stored value back through the output.
       Not built yet.
     - Not built yet (pending ``study:skew:sweep``). The run that comes with it sweeps dlxtp_1 with no void window and
       sees (D, GATE falling) as order-dependent.
   * - R3
     - dlclkp_4's GATE hold has no GCLK edge in its passing case, so a 10% pushout deadline borrowed from the enabled
       case passes a run with a full false GCLK pulse.
     - high
     - Two pass tests by class (``catra.constraints``): where the output switches, it must lie past 50% of VDD from
       1.1 times its delay at a large skew to the end of the window; where it must stay, within 10% of VDD of its rail
       over the whole window, whose end shows the stored value. The control script measures only with ``max``,
       ``min`` and ``find ... at=``.
     - ``tests/test_constraint_runs.py``: ``test_clock_gate_hold_fails_a_late_false_edge_that_a_deadline_sample_passes``
       (GATE rising 40 ps before CLK at 10 ps slews: GCLK rises to 1.8 V, crossing 50% 212.7 ps after CLK, while at
       the borrowed deadline of 96.9 ps it is still low, and the pass test fails the run).
       ``tests/test_constraints.py``: ``test_failed_measure_voids_only_its_point`` and
       ``test_stay_glitch_limit``.
   * - R4
     - 3 by 3 constraint tables miss the 3 ps held-out bound. In the CI run of 74a05e3, the 3 by 3 start grids of the
       eight tables of dlxtp_1 and dlclkp_4 miss their own midpoints by 15.0 to 31.1 ps (the worst is dlxtp_1's D fall
       setup at a related slew of 811.2 ps and a constrained slew of 66.2 ps).
     - high
     - Refined constraint axes (case S2 below, and X2 and X3 of the fourth review), brackets seeded by the previous
       point or by the table, checked at both ends and halved to 0.4 ps.
     - ``catra gate`` in CI: the worst held-out error of the tables that the Liberty holds, bounded by 3 ps (1.20 ps
       over the four tables of the CI sample in the ``.ci/run`` of 198702d). In ``make library`` at the same commit
       all eight tables of dlxtp_1 and dlclkp_4 keep within 3 ps at 7 to 10 points an axis (``reports/library-tt.md``).
   * - R5
     - Yosys ``sat`` fails at step 1 from undefined states and stops at the first ``$dlatch``.
     - high
     - Both models become synchronous step machines (``catra.stepverilog``), so no ``$dlatch`` reaches ``sat`` and
       ``clk2fflogic`` is not needed. The proof starts from the initialised pair, given with ``-set-init``.
     - ``tests/test_stepverilog.py``: the self-miters of dlxtp_1, sdfxtp_4 and sedfxtp_1 prove, and the same miters
       with Q inverted fail. ``tests/test_equivalence.py``: the planted edge-triggered enable latch of dlclkp_4 and a
       swapped scan mux in sdfxtp_4 fail both decisions.
   * - R6
     - The CI budget was counted per transient rather than per simulated nanosecond and came to about twice the plan.
     - high
     - Cost counted per simulated nanosecond, a fixed CI sample, the full library in ``make library``.
     - ``.ci/run`` timed on this machine and under ``taskset -c 0,1``; both figures are in ``reports/tt.md``.
   * - R7
     - A held-out point at the centre of the last load interval repeats a midpoint run that refinement already
       accepted, so the gate cannot fail there.
     - medium
     - Held-out points lie one third across a cell on both axes, in the first, a middle and the last interval, and
       are never run during refinement. ``Refinement.add`` refuses any point that is not a grid point or a cell centre.
     - ``tests/test_tables.py``: ``test_heldout_points_avoid_grid_and_fit_points``,
       ``test_heldout_points_seven_by_seven``, ``test_refinement_garbled_input_raises``.
   * - R8
     - A flat 10 ps step puts dlclkp_4's fastest CLK to GCLK edge about 1 ps off the converged answer.
     - medium
     - Gear integration with ``trtol=0.15`` and ``chgtol=1e-16``, and a maximum step of the smaller of the input ramp
       and the output transition, never above 10 ps (see V2). Every table runs its four grid corners again at half the
       step, and ``catra gate`` fails when a delay or slew moves by 0.2 ps or more. The 1 ps error of the failing case
       comes from the trapezoidal method at ngspice's own tolerances, not from the step.
     - The step-halving figures of every table in ``reports/tt.md``; ``tests/test_gate.py``:
       ``test_convergence_just_past_the_limit_is_a_miss``; ``tests/test_arcs.py``: ``convergence_ok`` tests and
       ``test_rule_at_the_fastest_clock_edge_is_within_the_limit_of_a_tight_run``, which runs the failing case.
   * - R9
     - The default save writes 164 vectors, ngspice keeps every plot across ``reset``, and ``os.cpu_count()`` ignores
       ``taskset``.
     - medium
     - Each point saves only the vectors it needs and ends with ``destroy all``; raw files are deleted once parsed;
       the pool size comes from ``os.sched_getaffinity``.
     - ``tests/test_ngspice.py`` (pool size under a narrowed affinity, raw files deleted after parsing);
       ``.ci/run`` prints the size of ``build/``.
   * - R10
     - With about 100 ps borrowed, tables that are all 2% slow fail the 10% borrowed-time gate.
     - medium
     - The path clock makes the borrowed time at least half the arrival at the latch. Not built yet.
     - Not built yet (pending ``study:path:time-borrowing``).
   * - R11
     - ``clockgate -liberty`` always picks dlclkp_4, so sdlclkp_2 and sedfxtp_1 never appear in the mapped design.
     - medium
     - A second ``clockgate`` pass on a named submodule and ``-min_net_size``. Not built yet.
     - Not built yet (pending ``study:mapping:yosys``).

Cases of the second review
--------------------------

Both cases were found by reading. Neither part is built yet, so no simulation could show them. Both held for the plan
as written, and the rule each needs is written into the part's notes (:doc:`models` and :doc:`measurement`).

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - id
     - case
     - rule
     - status
   * - S1
     - Two-phase ternary settling sets the clock to X in phase one, so both latches of sdfxtp_4 and sedfxtp_1 take X
       on an ordinary falling clock edge, and the closed slave keeps it. Q ends at X where the cell holds its value.
     - The next state comes from a settle with unit gate delays from the old stable state. The ternary result is
       kept only as a list of internal races, and the report states the delay assumption.
     - ``tests/test_switchlevel.py``: ``test_sdfxtp_4_falling_clock_keeps_q`` (SCE=0, CLK=1, Q=1, D=0, CLK falls, Q
       stays 1 at every unit step) and ``test_sdfxtp_4_falling_clock_is_a_ternary_race``. ``reports/equivalence.md``
       lists the races of every cell and states the delay assumption.
   * - S2
     - The delay tables' midpoint rule (1 ps or 3%) on constraint tables admits 14.0 ps at the largest value of
       dlclkp_4's GATE fall setup table (468.3 ps) in the CI run of 74a05e3, against a 3 ps bound, and held-out points
       sample only three intervals of each axis.
     - Constraint tables split on a midpoint error above 2 ps with no percentage term, one new point an axis a round
       for the worst cell, and a table still above 3 ps at its point limit is a miss.
     - ``tests/test_constraints.py``: ``test_midpoint_exactly_at_the_split_bound_stays``,
       ``test_midpoint_just_past_the_split_bound_splits``, ``test_one_new_point_an_axis_a_step`` and
       ``test_limited_midpoint_error_limit``. ``tests/test_gate.py``:
       ``test_listed_constraint_miss_is_left_out_and_a_passing_row_is_stale``. The same gap in the delay tables is
       closed: ``catra gate`` fails on a cell left at the 12-point limit whose midpoint misses the held-out bound
       (``tests/test_gate.py``: ``test_limited_cell_past_the_heldout_bound_is_a_miss``,
       ``test_limited_cell_uses_the_floor_on_small_values``).


Cases of the review of the revised plan
---------------------------------------

The revised plan was read once more, with the kit netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - id
     - case
     - rule
     - test or status
   * - V1
     - When dlxtp_1 closes after writing 1 over 0, a closed switch joins the storage node (1) to a stack node still at
       0. If floating nets that disagree take X, the storage node and its inverter alternate until the settle bound,
       and dlxtn_2, dlclkp_4 and sedfxtp_1 fail the same way.
     - Charge sharing by size. A net that drives a gate, or an output pin, has size 1 and a stack node size 0, and a
       floating group takes the value of its largest nets.
     - ``tests/test_switchlevel.py``: ``test_closing_edges_keep_the_stored_value`` (dlxtp_1 writing 1 after 0,
       dlxtn_2 writing 0 after 1, sedfxtp_1's slave when CLK falls after Q rose),
       ``test_dlclkp_4_second_initialising_pulse``, and ``test_without_sizes_a_stack_node_spoils_the_stored_value``,
       which gives every net size 1 and sees the oscillation.
   * - V2
     - The step-halving test runs only at (10 ps, least load) and (1.5 ns, most load), where a step rule that follows
       the input ramp cannot drift, while a clocked output edge stays sharp at a slow input ramp.
     - Step from the smaller of the input ramp and the output transition, at most 10 ps, and halving at all four grid
       corners of every table.
     - ``tests/test_arcs.py``: ``test_table_flow_halves_the_step_at_all_four_corners``,
       ``test_table_flow_step_change_at_the_limit`` (0.199 and 0.201 ps), ``test_step_is_the_least_of_ramp_transition_and_cap``
       and the transition estimate tests. ``reports/steps.md`` runs every corner of the CI tables under caps of 10 to
       30 ps, and ``test_rc_hand_calculation_misses_at_a_cap_past_the_rule`` shows why the cap stops at 10 ps.
   * - V3
     - dlxtp_1 with GATE at 0 and both storage nets at 1 never settles, so tabulating every state fails every cell.
     - Tabulate and explore only the states reached from the initialised state.
     - ``catra.functions.explore`` starts from the initialised state; every derived-function and equivalence test in
       ``tests/test_functions.py`` and ``tests/test_equivalence.py`` runs through it.
   * - V4
     - The tt section of ``sky130.lib.spice`` holds five ``.param`` lines besides its includes, and the cache key holds
       only the top model file's path and size.
     - Take the section's lines as they are, hash every file the section reaches, and require one delay to equal the
       same point run with ``.lib``.
     - ``tests/test_ngspice.py``: ``test_section_lines_give_the_delay_of_lib`` (dlxtp_1 D to Q, equal to the last
       bit), ``test_one_byte_of_a_nested_file_changes_the_digest_and_the_deck_key``,
       ``test_missing_reached_file_is_one_line`` and ``test_unusable_section_is_one_line``.

Case found while building the switch-level model
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - id
     - case
     - rule
     - test
   * - B1
     - With the plan's rule that a net reached by both levels is X, sdfxtp_4 cannot be initialised. On a rising clock
       the clock phases a_27_47# and a_193_47# overlap for one unit step, the slave's transmission gate and its
       feedback both conduct, and the inverter output a_1099_183# takes X. The master reads a_1099_183# through its
       own feedback as it closes, loses its value, and the settle oscillates.
     - First a driven net took the level of the path with the fewest switches in series. That rule is gone (finding
       W1). The strength rule of :doc:`models` replaced it: conductance by W/L with a mobility ratio and a win ratio
       set from ngspice, and this overlap is one of the calibration fights (X20 against X28, X16 and X9, 0.024 V in
       ngspice).
     - ``tests/test_switchlevel.py``: ``test_loading_zero_over_one_on_the_rising_clock`` (X20 wins the overlap) and
       ``test_win_ratio_past_the_clock_overlap_oscillates`` (a win ratio 1% past the overlap's conductance ratio
       oscillates, 1% inside loads 0). ``tests/test_fights.py``: ``test_calibration_fights_resolve_as_ngspice_does``.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - id
     - case
     - rule
     - test or run
   * - W1
     - sdlclkp_2 with X16's gate moved from SCE to GATE and X21 4 um long: a weak one-switch pull-down fights a strong
       two-switch pull-up with GATE=0 and SCE=1. The fewest-switches rule said 0, both decisions said equivalent,
       and ngspice read 1.59 V. With X16's gate moved alone, a DC path from VPWR to VGND passed everything.
     - Fights are resolved by path conductance with a mobility ratio and a win ratio set from ngspice. A reachable
       stable state with a net driven to both levels is reported as a fight and fails the cell.
     - ``tests/test_equivalence.py``: ``test_ratioed_fight_fails_both_decisions`` (exploration different, Yosys
       undecided) and ``test_matched_fight_is_reported_with_its_state`` (both decisions equivalent, fights on
       a_27_47# with GATE=0 and SCE=1, the cell fails). ``tests/test_switchlevel.py``:
       ``test_win_ratio_just_inside_and_past`` and ``test_win_ratio_against_a_switch_at_x``.
   * - W2
     - sdlclkp_2 with X21's gate tied to VGND. The NOR output floats with GATE=0 and SCE=1, the model held the latch
       node at 0 by charge, and ngspice read 0.667 V.
     - A net that drives a gate or is an output and is left undriven once a change has settled is X, and is
       reported with its state. Charge still holds during a settle.
     - ``tests/test_equivalence.py``: ``test_floating_gate_net_fails_both_decisions``. ``tests/test_switchlevel.py``:
       ``test_floating_gate_net_holds_during_the_settle_and_is_x_after`` and
       ``test_floating_stack_node_keeps_its_charge``. The six cells have no floating gate net in a reachable stable
       state (``test_both_decisions_say_equivalent``).
   * - W3
     - The 200-change random walk made 101 of sdfxtp_4's 128 reachable changes and 135 of sedfxtp_1's 320, and never
       the SCE rise from CLK=0 D=0 SCD=0 SCE=0 with the master holding 1.
     - A covering walk over the reachable changes, states counted by inputs and state nets, in segments of a fixed
       number of changes from the initialising sequence.
     - ``tests/test_playback.py``: the cover of each of the six cells makes every reachable change, and the missed
       SCE rise is in the walk. ``reports/equivalence.md`` gives made over reachable for every cell.
   * - W4
     - Counted over every net, sedfxtp_1 has 1,890 changes and the walk grows to about 3,500. A playback transient
       costs 0.12 s of one core per simulated ns, which the budget did not count.
     - Count states by inputs and state nets. The playback step (20 ps) comes from a halving test, and each cell's
       first segment runs again at half the step with identical readings required.
     - ``reports/equivalence.md`` gives the core-seconds of every cell's playback and its halving run. The
       ``.ci/run`` wall time on two and on six cores is in ``reports/ci-time-2cores.json`` and
       ``reports/ci-time-6cores.json``.
   * - W5
     - Rounds of a characterisation depend on earlier results, so a deck list run once leaves most points to the
       next run.
     - The list is used round by round until it prints nothing, and the README says that every machine must see the
       checkout and the kit at the same paths.
     - ``tests/test_decklist.py``: ``test_parallel_characterises_a_cell_round_by_round`` (dlxtp_1 through GNU
       parallel in five rounds, after which ``characterise`` simulates nothing) and
       ``test_deck_list_does_not_depend_on_the_workers``.
   * - W6
     - A constraint table split over decks of a fixed count leaves the first point of every later deck without a
       neighbour to seed its bracket.
     - Every round of a table is one deck, whatever its size, and the models load once in it.
     - ``tests/test_flow.py``: ``test_a_constraint_table_round_stays_in_one_deck``. In the CI run of 74a05e3 the
       constraint tables took 9,324 transients, 10.6 a bisected point on average.
   * - W7
     - One mobility ratio fits a fight scaled by width at about 3.5 and one scaled by length at about 7.3.
     - The calibration set holds fights of both kinds and sdfxtp_4's clock overlap, and each must resolve as
       ngspice resolves it. Fights that the rule leaves at X where ngspice reads a level stay in as listed misses.
     - ``tests/test_fights.py``: ``test_calibration_fights_resolve_as_ngspice_does`` and
       ``test_one_fight_by_a_second_simulation``. ``reports/strengths.md`` gives every fight with its ngspice level
       beside the rule's, and four misses stand in ``signoff/pending`` under ``study:strengths:``.

Findings of the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - X1
     - A measured edge carries the history of a set-up walk or of the transient's first edge. dlclkp_4's GATE fall
       ``setup_rising`` at 10 ps and 466.9 ps read 252.6 ps from the operating point against 247.9 ps in the table.
     - high
     - Every measured edge, delay, charge and constraint alike, starts from the operating point of its state in a
       transient of its own, with ``.nodeset`` on the switch model's state nets. An operating point on the wrong side
       of VDD/2 voids its point.
     - ``tests/test_constraint_runs.py``: ``test_bisected_value_agrees_with_a_one_picosecond_scan`` (the deck's
       bisection against a 1 ps scan of plain transients, at one point of every table of the CI sample).
       ``tests/test_settled.py``: a ``.nodeset`` on the wrong rail voids its delay point and its constraint point.
       ``reports/history.md`` (``make history-report``): the walk against the settled start at the middle grid point of
       every table, and the 1 ps scan against the table.
   * - X2
     - Four rising-edge constraint tables miss 3 ps at the 7-point limit.
     - high
     - 12 points an axis, as the delay tables.
     - ``tests/test_constraints.py``: ``test_table_that_needs_a_thirteenth_point_is_a_miss`` and
       ``test_table_that_fits_in_twelve_points_is_kept``. The tables of every run are written or listed by name with
       their error (``catra gate``).
   * - X3
     - A saddle-shaped table meets its cell centres and its held-out points one third across both axes, while its
       grid-line midpoints miss by +3.4 and -3.6 ps.
     - high
     - The error of every grid-line interval is predicted from the table's second differences, the midpoint is
       bisected where the prediction exceeds 1 ps and splits its interval when it misses by more than 2 ps, and
       held-out points also lie one third along grid lines. The delay tables run the same grid-line midpoints above
       half their split bound.
     - ``tests/test_constraints.py``: ``test_saddle_with_no_centre_error_splits``, ``test_saddle_splits_the_axis_its_curvature_names``
       (both axis orders) and ``test_grid_line_midpoints_run_past_the_prediction_bound`` (just past and at 1 ps).
       ``tests/test_tables.py``: ``test_heldout_points_on_grid_lines_seven_by_seven`` and
       ``test_refinement_saddle_of_a_delay_table``.
   * - X4
     - The constraint budget counted a quarter of the transients that the eight tables took.
     - high
     - A fixed list of constraint tables for CI (``.ci/constraint-tables``, read by the Makefile) and every table in
       ``make library``.
     - ``tests/test_table_list.py`` (an unknown table name fails in one line). ``.ci/run`` of 198702d took 20.1
       minutes under ``taskset -c 0,1``, with 9,197 constraint transients, and that of 3d59bde, which also measures
       the two pulse widths of the CI sample, 29.8 minutes (``reports/ci-time-2cores.json``). The eight tables of ``make library`` at 198702d took 18,418.
   * - X5
     - The brief's 25% median against the kit is per arc type, and nothing gated it. rising_edge stood at 23.6% (its
       delays alone at 29.6%, every one faster than the kit's). A miss that stripped the type's arcs would leave
       dlxtp_1 without GATE to Q, so OpenSTA would build no latch enable and borrow nothing, with no warning.
     - high
     - ``catra gate`` takes every arc type's median from signoff's reference table of the Liberty written of every
       cell. Where a type misses, each cell whose own median of that type exceeds 25% is left out of the Liberty whole
       and must stand in ``signoff/pending`` with its median, and every type is taken again over the cells that stay.
       A type with no entries, or a garbled or stale reference table, fails.
     - ``tests/test_comparison.py``: ``test_median_of_five_entries_by_hand``, ``test_type_at_the_bound_passes``,
       ``test_type_just_past_the_bound_leaves_its_cell_out``, ``test_the_worse_of_two_cells_is_left_out_in_either_order``,
       ``test_leaving_a_cell_out_takes_every_type_again``, ``test_an_arc_type_with_no_entries_fails`` and
       ``test_garbled_reference_fails_with_one_line``. ``tests/test_gate.py``:
       ``test_gate_leaves_a_cell_out_whole_and_needs_its_pending_row``. ``tests/test_liberty.py``:
       ``test_a_library_with_a_cell_left_out_whole_reads_without_warning``. The medians of each run stand in
       ``reports/tt.md`` under "Against the kit by arc type".

Case found against the written library
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - L1
     - sdlclkp_2, GATE=1 SCE=0, 1.5 ns, 14.7 fF: GCLK fall_transition written 53.4 ps (``make library`` of
       4b17a68), direct 79.8 ps.
     - high
     - Side states share a group only when delays and transitions agree.
     - ``tests/test_library_points.py``; ``tests/test_arcs.py``: ``test_group_sides_split_by_transitions_alone``.
