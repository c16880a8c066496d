Measurement
===========

Every delay, slew and capacitance in the library comes from our own ngspice runs of the kit's plain SPICE subcircuits
with the device models of ``libs.tech/combined/sky130.lib.spice``. ``signoff`` simulates the same netlist copy
(``build/views/CELL.spice``) with the same models.

Decks and runs
--------------

A deck holds one cell at one corner. It loads the device models once and runs all its points from the ``.control``
script. Each point alters the input sources' PWL and the output load, runs ``tran``, writes a binary raw file with only
the input and output voltages (or the input currents, for charge), and ends with ``destroy all``. Every PWL ends on a
point far past the transient, so that no source is ever left with a single pair.

The models are not loaded with ``.lib``. ``catra.ngspice.model_section`` reads the corner's section of the kit's
``sky130.lib.spice`` at run time and puts its own lines into the deck: the five ``.param`` lines as they are, and each
``.include`` (or ``.lib`` with a section) with its path made absolute. A line of any other kind, a section that is not in
the file and a file that the section reaches but that does not exist are each a one-line error. Nothing of the kit is
copied into the project. The reader follows every include of every reached file, so the cache key can hash the content
of all of them (118 files for tt), and it reads them once in a process. Both ways of loading give the same delay to
the last bit (``tests/test_ngspice.py``: ``test_section_lines_give_the_delay_of_lib``), and the section's lines load
about 18 times faster (see Cost below).

``catra.ngspice`` runs each deck in its own folder under ``build/runs/CELL/CORNER/JOB/`` and reads the log as well as
the exit code, because ngspice carries on after many errors inside a control script. Any error, a missing raw file or a
failed measurement voids the whole deck, and nothing is filled in. Raw files are deleted once parsed unless
``--keep-raw`` is given. Results are cached in ``build/cache/`` under the SHA-256 of the deck, the netlist text, every
model file the section reaches, ngspice's version and the measuring code, so a change to any of them runs the deck
again. Each cache entry also holds the run that simulated it (commit, with ``-dirty`` when tracked files differed from
it, the date and the CPU list). A later run that reads the entry passes that origin on, so every table record names the
runs whose decks gave its points as well as the run that wrote it, and the report shows both. A cache entry that cannot
be read is an error that names its file, never a miss.

Each cell goes through a fixed list of stages (pin capacitance with the maximum-capacitance search of each output, then
the side-state scans, then the tables of every timing group). Within a stage every flow asks for its next points in
rounds, and the cells run side by side. The points of each request go into decks of eight in plan order, so the same
points make the same decks, and the same cache keys, for any number of workers. A round of a constraint table is the
one exception: all its points stay in one deck, so that each can seed the next. ``-j`` sets only how many decks run at
once (by default the cores that ``os.sched_getaffinity`` allows). Every round prints how many of its points were
simulated and how many came from the cache.

``catra decks --list`` serves several machines. It prints one shell line for each deck of the current round that is not
in the cache, and writes the deck and its measurement as a job under ``build/decks/``. Rounds depend on the results of
earlier ones (max_capacitance sets the load axis, the scans pick side states, refinement and held-out points follow),
so the list is used round by round until it prints nothing, after which ``catra characterise`` simulates nothing. A job
that is already in the cache does nothing, and a machine whose ngspice, netlist or model files give the deck another
cache key refuses the job in one line.

Simulator settings
------------------

The simulator options are Gear integration, ``reltol=1e-3``, ``chgtol=1e-16`` and ``trtol=0.15``. ``.spiceinit``
sets one thread, ``ng_nomodcheck`` and the ``hsa`` compatibility mode.

The maximum step of a point is the smaller of its shortest input ramp and the least output transition expected at its
slew and load, and never more than 10 ps. The side-state scan runs first, at the four grid corners, and knows no output
transition yet, so its points take the ramp and the cap alone. Every table point after it takes the transitions that
the scan measured at the corners, interpolated bilinearly to its slew and load, from the least of the point's output
edges. A clocked output stays sharp at a slow input ramp, so it is the output transition that sets the step at the
high-slew, low-load corner.

Every table proves the rule at its own four grid corners. The first grid round runs the four corners again at half the
step, and ``catra gate`` fails the run when a delay or transition moves by 0.2 ps or more. ``reports/tt.md`` gives the
largest change of every table. In the ``.ci/run`` of commit 5fe3675 it was 0.045 ps (dlxtp_1 D to Q), 0.044 ps (GATE
to Q), 0.041 ps (dlclkp_4 CLK to GCLK when !GATE) and 0.129 ps (when GATE).

Against the tables of the ``.ci/run`` of 2379bff, which used the earlier rule, every grid is the same and no entry moved
by more than 0.24 ps. The largest moves are transitions at the 10 ps and 23 ps slews, where the step grew from about
1 ps to 10 ps, so they are larger than what one halving shows.

.. list-table::
   :header-rows: 1

   * - table
     - largest move of an entry (ps)
   * - dlxtp_1 D to Q: cell_rise, rise_transition, cell_fall, fall_transition
     - 0.050, 0.204, 0.111, 0.231
   * - dlxtp_1 GATE to Q: cell_rise, rise_transition, cell_fall, fall_transition
     - 0.028, 0.196, 0.112, 0.234
   * - dlclkp_4 CLK to GCLK when !GATE: cell_fall, fall_transition
     - 0.071, 0.150
   * - dlclkp_4 CLK to GCLK when GATE: cell_rise, rise_transition, cell_fall, fall_transition
     - 0.122, 0.202, 0.134, 0.241

Pin capacitance and max_capacitance did not move, because their points take the cap at their slews under both rules.

The rule was loosened as far as two checks allowed, and no further.

* The halving test at the four corners of every table of the CI sample, under caps of 10, 15, 20 and 30 ps
  (``python -m catra steps``, ``reports/steps.md``). A cap of 20 ps still passes and 30 ps fails.
* The closed form of an RC driven by a linear ramp (``tests/test_arcs.py``). At a 10 ps slew the fall delay lies
  0.10 ps from the closed form with the cap at 10 ps, and more than 0.2 ps from it at 15 ps
  (``test_rc_hand_calculation_misses_at_a_cap_past_the_rule``).

The cap therefore stays at 10 ps, and the step below it is the ramp or the transition itself rather than a twentieth of
the ramp. The earlier rule gave a 0.8 ps step at the 10 ps slew. Gear integration with the tight ``trtol`` is what keeps
the fastest edge accurate. At dlclkp_4's CLK to GCLK edge at 10 ps and 0.5 fF, the rule's 10 ps step lies within
0.06 ps of a run at ``reltol=1e-5`` and a 0.1 ps step, while the trapezoidal method at ngspice's own tolerances is about
1 ps off (``test_rule_at_the_fastest_clock_edge_is_within_the_limit_of_a_tight_run``, whose figures at commit da77287
these are).

Cost
----

``python -m catra cost`` (``make cost-report``) times the dlxtp_1 points of signoff's own arc deck from
``build/signoff/ci/models/`` beside a catra deck of the same arc points, one ngspice process at a time on one core, in
seven alternating rounds. signoff's deck runs as it is, from a scratch folder. Each deck's model load is timed alone,
from the same circuit with only an operating point. The figures below are medians of CPU seconds from
``reports/cost.md``, written at commit 6c0d38f after the ``.ci/run`` of e67de0e (whose tables and decks it times).

.. list-table::
   :header-rows: 1

   * - item
     - catra
     - signoff
   * - model load by the section's lines
     - 0.36 s
     - 0.28 s
   * - model load by ``.lib sky130.lib.spice tt``
     - 6.4 s
     -
   * - one point (11 paired points, and signoff's 15 transients)
     - 0.155 s
     - 0.086 s
   * - one simulated nanosecond
     - 0.039 s
     - 0.012 s

A point of ours costs about 2.1 times one of signoff's. Under the earlier rule of a twentieth of the ramp, a run of the
same tool on a working tree at commit 39926e5 gave 0.44 s a point. The rest of the gap is the 10 ps cap. signoff's deck lets the step grow to ten times its
print step (100 to 450 ps here), which the closed-form RC check does not allow us.

The CI sample (710 points at commit 5fe3675) is characterised in 64 s on eight cores and 134 s on two, where the
earlier rule and ``.lib`` took 151 s on eight (the ``.ci/run`` of 2379bff).

Where our tables and signoff's runs part
----------------------------------------

At grid points, signoff's own runs read up to 1.8 ps slower than our tables, mostly with the same sign. The largest
case is dlxtp_1's D to Q rise at 23 ps and 3.3 fF (236.9 ps in the table, 238.7 ps in signoff's run). The same edge
was run four ways by ``test_set_up_walk_and_not_the_settings_moves_the_latch_d_rise``, and the table gives its figures
at commit da77287.

.. list-table::
   :header-rows: 1

   * - start of the D edge
     - our settings
     - ``reltol=1e-5``, 0.1 ps step
   * - after our set-up walk (GATE rises, then D)
     - 236.83 ps
     - 236.80 ps
   * - from the operating point with GATE high, as signoff starts
     - 238.65 ps
     - 238.61 ps

The step, ``reltol`` and ``trtol`` move it by less than 0.05 ps, and the threshold crossing is the same code in both
rows. The start state accounts for the whole difference. The stack node ``a_465_369#`` (between the p devices X4 and X3
of the latch's feedback path) is cut off from both rails in this state, so it keeps the charge of the last edge that
reached it. In runs of both starts at commit 39926e5 it sat at 0.84 V when the D edge began after our walk, and at
0.50 V at the operating point, where leakage sets it. The bias is one of physics, not of the simulator, and a table
that copies one history cannot match a run that starts from the other. It takes up to 1.8 ps of the 2 ps floor of the
held-out bound at the points where it appears. Every measured edge now starts from the operating point (see Stimulus
below), as signoff's runs start, so the walk no longer enters the tables. ``make history-report`` runs the middle grid
point of every table of the CI sample again after the walk and writes the difference per table to
``reports/history.md``.

Stimulus
--------

The stimulus comes from the VeriCell model, not from hand-written sequences. ``catra.stimulus`` holds the planner, the
point timelines and the deck rendering, which the delay, charge and constraint measurements share. The planner settles
the model from the all-X state with every input at 0, searches single input changes breadth-first, and lists the side
states of an arc: the defined states in which the related pin's edge alone moves the output the wanted way.

Every measured edge starts from the settled state, in a transient of its own. The inputs hold their levels of that
state from time zero, so the transient begins at the operating point, and the measured edge starts 0.2 ns later. A
latch or clock gate has two operating points for most input levels, so ``.nodeset`` on the switch model's state nets
picks the stored value. The planner's path to the state is played on the switch model, whose state nets give the
levels (``a_560_47#`` and ``a_713_21#`` for dlxtp_1, ``a_477_413#`` and ``a_627_153#`` for dlclkp_4). A state in which the
switch model leaves a state net undefined cannot be planned. The transient deck sets the values through ``.param`` and
``alterparam``. ngspice applies a changed ``.nodeset`` only after ``reset``, which also undoes every ``alter``, so the
points of a deck are ordered side state by side state and a reset is spent only where the state changes. The
operating point must hold every state net on its level's side of VDD/2, and a point where it does not is void with the
net and its voltage. The measured edge is a linear ramp from rail to rail over slew / 0.6, which is the kit's ``ramp``
driver waveform.

Each measured edge is checked before it is used. The output must lie within 2% of VDD of its old rail when the edge
starts and within 2% of its new rail when the window ends, and both crossings must exist in the window.

Delay and slew tables
---------------------

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input 50% to output 50%, from the kit header's thresholds
   * - transition
     - output 20% to 80%, divided by ``slew_derate_from_library`` (1.0)
   * - starting grid
     - 7 slews from 10 ps to ``default_max_transition`` (1.5 ns), 7 loads from 0.5 fF to ``max_capacitance``, both
       geometric
   * - refinement
     - the centre of every grid cell is run and compared with the bilinear value; a cell off by more than 1 ps or 3%
       is split along the axis whose curvature explains the error, at most 12 points an axis
   * - held-out points
     - one third across a cell on both axes, in the first, a middle and the last interval of each axis, run only
       after the table is final
   * - accuracy gate
     - the worst held-out error of every table within 5% or 2 ps, whichever is larger
   * - step convergence
     - the four grid corners run again at half the maximum step move no delay or slew by 0.2 ps or more

A cell that refinement could not split at the 12-point limit is never sampled by a held-out point unless it happens to
lie in one of the three sampled intervals. ``catra gate`` therefore also fails on such a cell when its midpoint misses
the held-out bound. A table that misses is left out of the written library and named with its error by ``catra gate``,
which fails CI.

Side states and timing groups
-----------------------------

Every legal side state of an arc is run at the grid's four corners, each run giving a delay and an output transition.
When the states' delays and their transitions both agree within the held-out bound at every corner, the slowest state
(the largest delay at most corners, then the largest sum) gives the arc's single timing group. When either differs by
more, each ``when`` condition of the other inputs gets its own timing group with its own grid, refinement and held-out
points. Each such group also carries the same condition as ``sdf_cond`` in SDF form (``GATE == 1'b1``, terms joined by
``&&``), so that an SDF file with ``COND`` entries annotates each group on its own.

In the library, the falling GCLK of both clock gates splits this way. With the enable low while CLK is high, the latch
opens during a slow falling CLK and pulls GCLK down sooner. In dlclkp_4 the two delays differ by more than 5% at a
1.5 ns clock slew and the largest load. In sdlclkp_2 the delays agree and the transitions do not: in the scan of
``make library`` at commit e75b80a, the fall transition at a 1.5 ns clock slew and 0.5 fF is 53.2 ps with SCE and GATE
low and 45.0 ps in each of the three enabled states, 8.2 ps apart against a bound of 2.7 ps. The clock gate's CLK to
GCLK therefore has four groups, one for each ``when`` of SCE and GATE, and the disabled one holds only the fall. The
scan tables of ``reports/tt.md`` and ``reports/library-tt.md`` give both quantities of every side state.
``tests/test_library_points.py`` runs sdlclkp_2's falling GCLK in each state at a 1.5 ns clock slew and 14.7 fF, and the
state SCE=0 GATE=1 at three more points, against the group of a Liberty sample written from the same tables.

Pins
----

Input capacitance is the charge delivered by the pin's source over one edge and 1 ns after it, divided by VDD, at the
middle slew of the grid (122 ps). Each pin is moved up and down once in every combination of the other inputs that the
cell can reach. ``rise_capacitance`` and ``fall_capacitance`` are the largest over those states and ``capacitance`` is
their mean.

``max_capacitance`` is the load at which the slowest output edge of any arc reaches ``default_max_transition`` at the
largest input slew. Four loads from 20 fF to 540 fF give a first line through slew against load, and secant steps on the
two measurements either side of 1.5 ns follow until the slew lies within 0.2% of it, at most six rounds.

Setup, hold and clock-gating checks
-----------------------------------

The checks to measure come from the order analysis (``doc/predictions.rst``), not from the kit's ``specify`` block.
``catra characterise`` reads the predictions of both models from ``build/predictions``, refuses a cell whose two models
predict different checks, and measures each predicted check as one setup and one hold table for each edge of the
constrained pin (``rise_constraint`` and ``fall_constraint``). For each table it takes the first defined reachable state
in which the order of the two edges decides an output. The skew is read between the 50% crossings of the two inputs, and
a larger skew is always the safe side: a setup skew is the time by which the constrained edge comes before the
reference edge, a hold skew the time by which it comes after.

Pass tests
~~~~~~~~~~

Whether the output moves in the passing order decides the pass test.

.. list-table::
   :header-rows: 1

   * - class
     - tables of this release
     - a skew passes when
   * - the output switches
     - dlxtp_1 D setup (both edges), dlclkp_4 GATE rise setup (GCLK must pulse), dlclkp_4 GATE fall hold (the pulse
       must not be cut)
     - the output lies past 50% of VDD towards its new rail from the deadline to the end of the window; the deadline
       is 1.1 times the delay at the largest skew searched, timed from the edge that moves the output (the D edge for
       latch setup, the CLK edge for the clock gate)
   * - the output must stay
     - dlxtp_1 D hold (both edges), dlclkp_4 GATE fall setup and GATE rise hold (GCLK must stay low)
     - the output keeps within 10% of VDD of its rail from the start of the earlier edge to the end of the window

The window ends 1.5 ns after the later of the two edges. The output then shows the stored value, because dlxtp_1 is
closed and dlclkp_4 passes its latch to GCLK while CLK is high, so the window itself reads the stored value back. Every
output carries 0.5 fF, the least load of the delay tables. The maximum step follows the delay tables' rule with the two
input ramps.

The delay that sets a deadline is measured at a skew of 1.5 ns in an ordinary transient deck, with the crossing code of
the delay tables, in the round before the bisection of its points.

Bisection
~~~~~~~~~

Each round of a table is one deck, so the models load once and every point of the round can seed the next. The
bisection runs in the deck's control script. A run is judged with ``meas ... max`` (or ``min``) over the window and
``meas ... find ... at=`` at both ends of it, which cannot fail inside the window, and the three must all lie on the
passing side. ``trig`` and ``targ`` measures are not used, because a failed one stops the deck.

.. list-table::
   :header-rows: 1

   * - step
     - rule
   * - first point of a deck with no seed
     - a scan down from a skew of 1.5 ns in steps of 100 ps to the first failing skew
   * - later points of the first round
     - a bracket of 25.6 ps either side of the previous point's result
   * - points of later rounds and held-out points
     - a bracket of 3.2 ps either side of the table's bilinear value
   * - a bracket that does not hold
     - widened by doubling up to 6 times, then the point is void
   * - halving
     - until the bracket is 0.4 ps wide or less; the result is its passing end
   * - confirmation
     - runs 0.5 ps inside the result (must pass) and 0.5 ps outside it (must fail)

The two confirmation runs write raw files. Python reads the skew back from the input waveforms (it must lie within 0.01
ps of the one asked for) and judges the output with its own window code under the same rule. A confirmation that
disagrees with the script or with the expected verdict voids its point. A void point is never filled in, and a table
with a void point is not finished.

Tables
~~~~~~

A table has the related pin's slew as ``index_1`` and the constrained pin's slew as ``index_2``. It starts at three
geometric points from 10 ps to 1.5 ns on both axes and is refined up to 12 points an axis, the limit of the delay
tables. Constraint surfaces curve in opposite directions along their two axes, so the bilinear error can cancel at a
cell's centre while the midpoints of the grid lines miss. Refinement therefore predicts the error of every interval on
every grid line from the second differences of the table's own values along that axis (h²/8 times the second
derivative), and bisects the grid-line midpoint directly wherever the prediction exceeds 1 ps, besides the centre of
every cell. A centre more than 2 ps off the bilinear value splits the axis whose second differences explain the error,
and a grid-line midpoint more than 2 ps off splits its own interval, with no percentage term. A round adds at most one
point an axis, taken by the worst miss. A midpoint that is still more than 3 ps off when its axis is full is a miss.

Once the table is final, held-out points are bisected directly. They lie one third across the first, a middle and the
last interval of each axis, inside the cells and also on the first, middle and last grid lines of the other axis, 27
points for a table of at least three points an axis. None is a point that refinement ran. The worst error over every
setup, hold and clock-gating table is one figure, bounded by 3 ps. ``catra gate`` fails on a miss of either kind or on a
void table, and ``catra liberty`` leaves such a table out.

The delay tables share the blind spot in a smaller form, because most of their transition tables curve in opposite
directions too. Their refinement runs the same grid-line midpoints where the prediction exceeds half their split bound
(1.5% or 0.5 ps), and their held-out points stay inside the cells.

Results
~~~~~~~

The figures below come from two runs at commit 198702d: the ``.ci/run`` on eight cores, which measures the four
tables that ``.ci/constraint-tables`` names, and ``make library`` in the same clone on six cores, which measures all
eight tables of dlxtp_1 and dlclkp_4 and reads the first four from the cache. ``reports/tt.md`` and
``reports/library-tt.md`` give every table.

.. list-table::
   :header-rows: 1

   * - figure
     - CI sample (4 tables)
     - ``make library`` (8 tables)
   * - table sizes, related by constrained
     - 9x9, 9x8, 10x8 and 9x8
     - the same, and 8x9, 9x9, 10x9 and 7x9
   * - bisected points, with midpoints and held-out points
     - 904
     - 1,826
   * - ngspice transients, with the delay runs and confirmations
     - 9,197 (10.2 a point)
     - 18,418 (10.1 a point)
   * - ngspice CPU time of the constraint decks
     - 1,146 s (0.125 s a transient)
     - 2,176 s (0.118 s a transient)
   * - worst midpoint error of the 3 by 3 start grids
     - 24.0 to 29.9 ps
     - 15.1 to 29.9 ps
   * - worst held-out error
     - 1.20 ps
     - 2.40 ps (dlclkp_4's GATE rise hold)
   * - median error against the kit, per table
     - 8.0 to 15.6%
     - the same, and 25.8 to 45.5% for the rising constrained edge
   * - ``kit_median_error_tt_constraints_pct`` of the written tables
     - 11.3%
     - 11.3%, the same four tables

No table reaches the 12-point limit, and no point is void. The four tables of the rising constrained edge keep within
the 3 ps bound, but their medians against the kit's tables are 39.6% (dlxtp_1's D rise setup), 45.5% (D rise hold),
25.8% (dlclkp_4's GATE rise setup) and 28.0% (GATE rise hold), all on the same side, below the kit's values. They are
left out of the Liberty, and each stands in ``signoff/pending`` by name with its median. Written, they raised the
median of the CI sample to 25.7%, over the goal of 25%.

The budget of the plan counted 3,400 transients for the constraints of the CI sample. The eight tables took 18,418,
about 2,300 a table, at 0.12 s of CPU a transient, because the settled start leaves out the walk's several
nanoseconds. The CI list keeps four of them, 1,146 s of CPU. ``.ci/run`` took 18.7 minutes on eight cores
and 20.1 minutes on two (``reports/ci-time-*.json``), within the 40 minutes allowed on two.

Pulse widths
------------

The pulse widths to measure also come from the order analysis. A pulse on an input is its change and its change back,
and it stores when the state after it is told apart from the state before it. On the four latches and clock gates this
gives dlxtp_1's GATE high, dlxtn_2's GATE_N low and the CLK low of dlclkp_4 and sdlclkp_2, which are the widths that the
kit declares. ``catra characterise`` refuses a cell whose two models predict different widths.

A width is read between the 50% crossings of the pulse's two edges, and both edges take the slew of the table's point.
A pulse narrower than its own ramp never reaches the far rail. Its two ramps meet below it, and the crossings still lie
the width apart, so the search runs down to a width of zero, where the pulse just touches 50%. The bisected width is
the cell's own least width. The table takes the greater of it and the least width whose pulse reaches the far rail,
which is the full ramp for 50% thresholds. A clock or enable pulse that never reaches the rail is no pulse that a
timing check should accept, and the kit's tables follow the same rule (their values at 0.5 ns and 1.5 ns are the ramp
times, 0.833 ns and 2.5 ns). Each point records both widths.

Each value that the pulse can store is one case, taken from the first defined reachable state in which the output after
the pulse differs from the output before it. Every case is a switching test of the kind used for setup. The output must
lie past 50% of VDD towards its new rail from the deadline to 1.5 ns after the pulse ends. The deadline is 1.1 times
the delay of a pulse long enough for the output to settle before the second edge starts. It is timed from the edge
that moves the output, which is the first edge where the output follows the pin through the open latch (dlxtp_1,
dlxtn_2, and a clock gate that stores 0) and the second edge where the output shows the stored value only after the
clock returns (a clock gate that stores 1).

.. list-table::
   :header-rows: 1

   * - cell and pulse
     - cases
     - deadline timed from
   * - dlxtp_1 GATE high, dlxtn_2 GATE_N low
     - Q stores 1, Q stores 0
     - the opening edge in both
   * - dlclkp_4 and sdlclkp_2 CLK low
     - GCLK stores 1, GCLK stores 0
     - CLK rise for 1, CLK fall for 0

Bisection, seeds and confirmations are those of the setup and hold tables, on the width instead of the skew. Every
transient starts from the settled state of its case, with ``.nodeset`` on the switch model's state nets, and a point
whose operating point leaves a state net on the wrong side of VDD/2 is void. The scan starts at 1.5 ns and steps down
by 100 ps, and runs a width of zero once before a point that still passes there is void. The confirmations read both
crossings back from the raw file. A table has one axis, the pin's slew, with the greatest width over the cases at each
slew. It starts at three geometric points from 10 ps to 1.5 ns, and every interval whose centre lies more than 2 ps off
the straight line is split there, worst first, up to 12 points. Held-out slews one third along the first, a middle and
the last interval are bisected directly and join the one figure of every constraint table, bounded by 3 ps. A table
whose values all lie within 3 ps of its greatest is written as a scalar. As for the setup and hold tables, a table
whose median error against the kit's table at our slews exceeds 25% is left out of the Liberty and stands in
``signoff/pending`` with that median.

The ``make library`` of commit e75b80a on eight cores simulated these widths (``reports/library-tt.md``). Each is the
table's value, the greater of the bisected width and the full-swing pulse, beside the kit's value interpolated at the
same slew. All four tables meet the 3 ps bound at their held-out slews.

.. list-table::
   :header-rows: 1

   * - pulse
     - slews
     - at 10 ps, ours / kit (ps)
     - at 66.2 ps, ours / kit (ps)
     - median against the kit
     - written
   * - dlxtp_1 GATE high
     - 4
     - 114.5 / 177.5
     - 111.0 / 252.7
     - 36.6%
     - no
   * - dlclkp_4 CLK low
     - 5
     - 150.4 / 135.2
     - 168.2 / 215.4
     - 11.6%
     - yes
   * - dlxtn_2 GATE_N low
     - 6
     - 168.8 / 146.7
     - 172.8 / 225.5
     - 28.2%
     - no
   * - sdlclkp_2 CLK low
     - 8
     - 128.1 / 131.6
     - 143.8 / 212.1
     - 31.2%
     - no

The kit indexes its widths at 10 ps, 0.5 ns and 1.5 ns only, and its values at the two slow slews are the full-swing
widths. Between 10 ps and 0.5 ns the kit's table is read on a straight line, which lies far above the full-swing width
there (252.7 ps against our 111.0 ps at 66.2 ps for dlxtp_1). Most of the three misses come from these interior slews.
At 10 ps ours are 35% narrower than the kit's for dlxtp_1 and 15% wider for dlxtn_2, so the pass test and the kit's
differ too. Three tables stay out of the Liberty and stand in ``signoff/pending`` with their medians.

The same run measured the twelve setup, hold and clock-gating tables of dlxtn_2 (D against GATE_N) and sdlclkp_2
(GATE when !SCE and SCE when !GATE, against CLK). All of them meet the 3 ps bound, with a worst held-out error of
2.40 ps (sdlclkp_2's SCE fall hold). As for dlxtp_1 and dlclkp_4, every table of the falling constrained edge is
written, and every table of the rising edge misses the kit's median by 26.2 to 28.7% and is left out. The whole
``make library`` took 26.7 minutes on eight cores until the gate stopped it on the rows that were not yet in
``signoff/pending``. With the rows in place it ran again from the cache in 2.5 minutes to SIGNOFF OPEN.

Liberty and Verilog views
-------------------------

``catra liberty`` writes ``build/lib/tt/catra_tt.lib`` with the kit header's units and thresholds, its own table
templates, a ``ramp`` driver waveform built from the slew axis, ``pg_pin`` groups, the ``latch`` group of dlxtp_1 and
the ``clock_gating_integrated_cell``, ``statetable`` and ``state_function`` of dlclkp_4, all taken from the functions
derived from the VeriCell model. It also writes ``build/lib/verilog/CELL.v``: the extracted functional module with a
``specify`` block whose delays are the minimum, the middle entry and the maximum of the written tables. ``signoff``'s
``liberty`` check requires every Liberty arc to have such a delay in the Verilog model, so ``[library] verilog`` points
at these files rather than at the bare views.

Each constraint table that passes its checks becomes a ``rise_constraint`` or ``fall_constraint`` in a ``timing``
group of the constrained pin, one group for each related pin, ``timing_type`` and ``when``, with ``sdf_cond`` beside a
``when``. Its template names ``related_pin_transition`` as ``variable_1`` and ``constrained_pin_transition`` as
``variable_2``, and each table carries its own indices. dlclkp_4 keeps ``clock_gate_enable_pin`` on GATE, so OpenSTA
times GATE as a clock-gating check. The Verilog view gains a ``$setuphold`` for each edge pair whose setup and hold
tables are both written (``$setup`` or ``$hold`` alone otherwise), with the same minimum, middle entry and maximum. A
lone ``$setup`` or ``$hold`` writes a negative limit as zero, because such a check flags nothing on the far side of
its reference edge.

``tests/test_liberty.py`` (``test_opensta_checks_come_from_the_constraint_tables``) times a latch and a register
clocked through dlclkp_4 in OpenSTA, with input slews that lie off both axes of the tables, and compares every setup,
hold and clock-gating figure of ``report_checks`` with a bilinear lookup of the test's own tables. OpenSTA prints the
latch's setup only under its time-borrowing lines, with the sign turned.

Comparison with the kit
-----------------------

Every delay, slew and constraint entry of the written arcs is compared with the kit's tt table at our grid point. We
take these pairs from signoff's own reference table, ``build/signoff/NAME/models/reference.tt.csv``, rather than
interpolate the kit's tables a second time. The error of an entry is ``|ours - kit| / |kit|`` in percent, and a kit
value of zero stops the gate, because no percentage can be taken of it. The arc type is the Liberty ``timing_type``.

Signoff writes the reference table only of a Liberty, so ``make characterise`` runs in this order:

#. ``catra liberty`` writes the Liberty of every cell whose arcs pass their own checks.
#. ``signoff run signoff/NAME.toml --only reference`` writes the reference table of it, in a few seconds.
#. ``catra gate`` takes each arc type's median and decides which cells are left out. It writes its decision to
   ``build/tables/tt/kit-types.json``.
#. ``catra liberty --leave-out`` writes the Liberty again without those cells.

The whole ``signoff run`` then judges the second Liberty. The gate fails when the reference table is missing, older
than the Liberty, or has a line that does not parse. It also fails when a type of the Liberty has no entries, or when the
table holds a cell or type that the Liberty lacks.

Each arc type's median over all its entries is bounded by 25%, at most. Where a type misses, every cell whose own
median of that type exceeds 25% is left out of the Liberty whole, because a latch without its enable arc or a clock gate
without its checks reads cleanly in OpenSTA and times nothing. Every type is then taken again over the cells that stay,
and a type that still misses fails the gate. A pooled median never exceeds the greatest median of its cells, so the type
that missed passes once its cells are out. A miss that stays comes from another type, whose good entries left with the
cell. A cell that is left out must stand in ``signoff/pending`` as ``NAME:liberty:CELL/tt/present``, with a reason that
gives its median of each type that missed (such as ``rising_edge 30.0%``). The medians of a type's delays alone and its
slews alone are printed beside it and are not gated.

The per-table rule of the constraint tables comes first. A constraint table whose own median misses 25% is left out of
the Liberty, so it is in neither the reference table nor the arc type's median.

The ``.ci/run`` of 3d59bde on two cores gave these medians (``reports/tt.md``, which also gives a text histogram of
each type; ``make report`` draws a PNG of each in ``build/plots/``). The same figures came from the ``.ci/run`` of
dead37a, before the pulse widths. ``make library`` of the four cells gives its own in ``reports/library-tt.md``
(rising_edge the same 23.5%, and no type above it).

.. list-table::
   :header-rows: 1

   * - timing_type
     - entries
     - median (%)
     - delays alone (%)
     - slews alone (%)
   * - combinational
     - 684
     - 15.6
     - 14.9
     - 17.0
   * - rising_edge
     - 196
     - 23.5
     - 30.7
     - 12.5
   * - setup_falling
     - 81
     - 8.0
     -
     -
   * - hold_falling
     - 72
     - 13.6
     -
     -
   * - setup_rising
     - 80
     - 15.6
     -
     -
   * - hold_rising
     - 72
     - 12.9
     -
     -
   * - min_pulse_width
     - 5
     - 11.6
     -
     -

No type misses, so no cell is left out. rising_edge, which holds dlxtp_1's GATE to Q alone, is the closest to the bound.
Every one of its delays is faster than the kit's.

Extracted netlist
~~~~~~~~~~~~~~~~~

The kit's Liberty was characterised on netlists extracted from its layout, and ours on its plain SPICE netlists, which
carry no wiring capacitance and no junction areas. ``make extraction-report`` runs our own delay deck for dlxtp_1's
GATE to Q at the first corner, the middle and the far corner of the 7 by 7 table. The same settled start is used on
both the plain netlist and the one that ``signoff extract`` writes, whose state nets lose their ``#``
(``reports/extraction.md``, run on the six-core clone of dead37a).

.. list-table::
   :header-rows: 1

   * - GATE slew, Q load
     - table
     - plain (ps)
     - extracted (ps)
     - kit (ps)
   * - 10 ps, 0.50 fF
     - cell_rise / cell_fall
     - 182.5 / 145.9
     - 278.5 / 257.9
     - 272.7 / 240.9
   * - 122.5 ps, 8.44 fF
     - cell_rise / cell_fall
     - 275.3 / 212.6
     - 378.9 / 333.3
     - 367.6 / 317.1
   * - 1500 ps, 142.38 fF
     - cell_rise / cell_fall
     - 1321.7 / 685.1
     - 1498.5 / 888.3
     - 1395.8 / 911.8

The extracted delays are 13 to 77% slower than the plain ones, and at the 12 delay and transition entries the median
error against the kit falls from 25.0% on the plain netlist to 6.1% on the extracted one. The plain run gives the
stored table's values to within 0.001 ps. Most of the rising_edge median is therefore the difference between the two
netlists. The brief bounds plain netlists at 25%, and we keep characterising them.
