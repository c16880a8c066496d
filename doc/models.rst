Kit views and functional models
===============================

Kit views
---------

``catra.kit`` reads one cell from the kit where it lies (``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd``) and writes its
views under ``build/views/``. Later stages read only these files.

.. list-table::
   :header-rows: 1

   * - view
     - source in the kit
     - contents
   * - ``CELL.spice``
     - ``spice/sky130_fd_sc_hd.spice``
     - the ``.subckt`` as the kit has it; device sizes are in units of 1 um, because the models set ``scale=1.0u``
   * - ``CELL.v``
     - ``verilog/sky130_fd_sc_hd.v``, ``verilog/primitives.v``
     - the functional module without power pins, and every UDP it instantiates
   * - ``CELL.json``
     - the same files and ``lef/sky130_fd_sc_hd.lef``
     - ports, pin directions, size and area, devices, and the timing module's ``specify`` block as declared paths and
       checks, each condition also resolved into a ``when`` over the pins (see :doc:`predictions`)
   * - ``header.CORNER.json``
     - ``lib/sky130_fd_sc_hd__tt_025C_1v80.lib`` (tt)
     - units, thresholds, slew derate, ``default_max_transition``, operating conditions and driver waveform; no cell
       table is read

The kit defines each cell module four times, under ``USE_POWER_PINS`` and ``FUNCTIONAL``. A small preprocessor takes
the functional module with ``FUNCTIONAL`` defined and the timing module with neither defined. The ``.subckt`` parser and
the device list are in ``catra.netlist``, which the switch-level model will build on. A transistor whose model is not an
``nfet`` or ``pfet`` of ``sky130_fd_pr`` is an error, and so is a kit name other than ``sky130hd``.

The declared paths are the arc list of this release: D to Q and GATE to Q (rising edge) of dlxtp_1, and CLK to GCLK of
dlclkp_4.

VeriCell model
--------------

``catra.vericell`` parses gate primitives and UDP tables, with edge entries such as ``(01)`` and ``(?0)``, the
shorthands ``r f p n *`` and the no-change output ``-``. Level entries take precedence over edge entries, and an edge
with no matching row gives X. Settling is event by event, and more than (primitives + 1) squared evaluations is an
oscillation and an error. Yosys cannot read UDPs, which is why the reader is our own.

The state bits are the outputs of the sequential UDPs and the nets that an edge entry reads, because an edge is seen
against their previous value. In sdfxtp_4 these are ``buf_Q``, ``mux_out`` (the flip-flop UDP's ``*`` data row) and
``CLK``.

Switch-level model
------------------

``catra.switchlevel`` reads the kit netlist as switches. A transistor is a switch between drain and source that is
closed when its gate is 1 (``nfet``) or 0 (``pfet``). VPWR and VPB are 1, VGND and VNB are 0, and the input pins are
sources at their own level. Any other model name is an error, and so are a gate net that no channel drives and no input
pin supplies, and a port that is neither a pin nor one of the four supplies.

.. list-table::
   :header-rows: 1

   * - part
     - rule
   * - channel-connected components
     - connected components of the drain-source graph with the supplies and inputs removed (networkx)
   * - state nets
     - nets that drive a gate of a component in their own strongly connected component of the component graph
   * - driven net
     - takes the level whose best path is at least the win ratio times as strong as the best path to the other
       level, or to an input or switch at X; X otherwise (the strength rule below)
   * - floating net
     - keeps its value during a settle; floating nets joined by closed switches share charge by size, where a net
       that drives a transistor gate or is an output pin has size 1 and a stack node size 0, and X only where the
       largest nets disagree
   * - settled state
     - a net of size 1 that no closed or unknown switch joins to a source is X once nothing else changes, and the
       settle goes on from there
   * - settle
     - unit delay per component from the old stable state; more than four times the number of components in steps is
       an oscillation and an error

Strength rule
~~~~~~~~~~~~~

A net that closed switches join to both levels is resolved by conductance. A switch conducts W/L, times the mobility
ratio if it is an n switch. Switches between the same two nets add their conductances, and along a path their
resistances add. For each level only the best path counts. The stronger level wins where its best path is at least the
win ratio times as strong as the best path to the other level, and the net is X otherwise. A switch whose gate is X
counts as a rival path, and so does an input at X. A net that both best paths reach through the same last switches
(a latch node behind an open transmission gate) carries no current there, so it is judged where the two paths part.

.. list-table::
   :header-rows: 1

   * - ratio
     - value
     - set by
   * - mobility ratio (n over p)
     - 5.66
     - the calibration fights in ngspice
   * - win ratio
     - 4.76
     - the calibration fights in ngspice

``catra calibrate`` runs the calibration fights in one ngspice deck at the corner's operating point and compares each
with the rule (``catra.fights``, ``reports/strengths.md``). A fight holds a pull-up of p switches from VPWR and a
pull-down of n switches from VGND with every gate on. ngspice's reading is 1 above 90% of VDD, 0 below 10% and X
between, the same reading that playback uses. The set holds three fights of the kit's own devices, and two-switch fights
at the smallest size (0.42/0.15) and with one switch scaled in width or in length by factors of root 2 up to 32. The
volts below and the ratios come from the calibration run of ``.ci/run`` at commit 5fe3675, which
``reports/strengths.md`` gives fight by fight.

.. list-table::
   :header-rows: 1

   * - kit fight
     - paths
     - ngspice
   * - sdfxtp_4 clock overlap (finding B1)
     - X28, X16 and X9 (p 0.42/0.15) in series against X20 (n 0.64/0.15) on a_1099_183#
     - 0.024 V
   * - sdlclkp_2 matched fight (X16 gated by GATE)
     - X16 and X22 (p 0.64/0.15) against X21 (n 0.42/0.15) on a_27_47#
     - 0.097 V
   * - sdlclkp_2 ratioed fight (X16 gated by GATE, X21 4 um long)
     - X16 and X22 against X21 (n 0.42/4)
     - 1.59 V

In pull-up over pull-down conductance by W/L alone, the rule reads a fight as 0 up to the mobility ratio over the win
ratio and as 1 from their product. Each of the two boundaries is placed midway, on a log scale, across the gap between
the fights that ngspice reads one way and those it does not, so that no fight takes a wrong level and the fewest are
left at X. The ratios written in ``catra.switchlevel`` must lie within 1% of the pair that the run chooses. Fights
scaled by width and by length do not fit one mobility ratio, because their midpoints lie near a ratio of 3.5 and 7.3
(third review). In the calibration run the wider pull-up crosses half of VDD between ratios 2.83 and 4.0, and the longer
pull-down between 5.66 and 8.0. At a ratio of 1.41, for example, the longer pull-down reads 0.168 V and the wider
pull-up 0.202 V. Four scaled fights are therefore left at X where ngspice reads a level, and each stands in
``signoff/pending`` under ``study:strengths:``. No fight takes a wrong level.

The rule replaces the fewest-switches rule of finding B1, which counted switches in series and ignored their sizes.
That rule passed the ratioed fight above, where a weak one-switch pull-down loses to a strong two-switch pull-up.
Both decisions said equivalent there, and ngspice read 1.59 V on a net that the model held at 0. The new rule must
still give sdfxtp_4's clock overlap to X20. A win ratio above 4.57 times the mobility ratio leaves a_1099_183# at X
there, the master reads the X through its feedback as it closes, and the settle oscillates
(``tests/test_switchlevel.py``: ``test_win_ratio_past_the_clock_overlap_oscillates``). On a falling clock the opening
master of sdfxtp_4 and sedfxtp_1 fights its own feedback for one unit step within the win ratio, so the master is X for
that step and then takes the new value.

A reachable stable state in which a net still has closed paths to both levels is reported as a fight, with its state,
net and both paths, whichever level wins, and fails the cell. A static cell of this kit has none. A net of size 1 left
floating in a stable state is reported in the same way. With SCE's pull-down X21 tied off, sdlclkp_2's NOR output floats
with GATE=0 and SCE=1, and the latch node behind it drifted to 0.667 V in ngspice (third review) where a model that held
the charge gave 0.

Nets inside series stacks drive no gate and can sit between the rails in ngspice, so they are not state and an X left
on them is a don't-care. A state net or output still at X after a settle means the result depends on internal delays.
The two-phase ternary settle (changing inputs at X, then at their new values) runs beside the unit-delay settle on every
input change from every reachable state. Where it leaves X on a state net or output that the unit-delay settle defines,
the state and the change are listed as an internal race of the cell. Every clock edge of the flip-flops and every
closing edge of the latches and clock gates is such a race, which is why the next state comes from the unit-delay
settle.

.. list-table::
   :header-rows: 1

   * - cell
     - switch-model state nets
   * - dlclkp_4
     - a_477_413#, a_627_153#
   * - sdlclkp_2
     - a_287_413#, a_465_315#
   * - dlxtp_1
     - a_560_47#, a_713_21#
   * - dlxtn_2
     - a_565_413#, a_728_21#
   * - sdfxtp_4
     - a_1099_183#, a_1356_413#, a_1527_315#, a_940_413#
   * - sedfxtp_1
     - a_1446_413#, a_1610_159#, a_2051_413#, a_791_264#

Derived functions
-----------------

``catra.functions`` reads either model through the ``StepMachine`` interface (name, inputs, outputs, state nets,
initial values and a settle). Both models start with every net at X and take the initialising sequence, which sets
every input to 0, pulses each input with the others at 0, sets every input to 1 and pulses each input again. Every
state net and output must then be defined, or the cell cannot be initialised. From there we explore every single input
change and tabulate only the stable states reached. An unreachable combination such as dlxtp_1's storage node and its
inverter output both at 1 does not settle, and is never visited.

A clock gate is recognised by its output's function. Where the output is the clock AND a state net, or AND its
complement, and the latch on that net is open exactly while the clock is low, the cell is a clock gate, and its latch
must store one enable input (``latch_posedge``) or an enable OR a test pin (``latch_posedge_precontrol``). Inputs that
neither the latch nor the output reads are named as ignored. Any other stored function is an error that says what the
latch stores, and such a cell is never taken for a latch. Otherwise each state net is tried in turn as the stored bit
of a latch, and the first that fits gives the function. A flip-flop is read through its output, which may change on
one edge of one input only, and its next state is the output after that edge as a function of the other inputs and
the output before it. The results are minimal sums of products.

A copy of sdlclkp_2 with SCE dead (the gates of X16 and X21 tied to VGND) shows why the order matters. Its latch
stores GATE alone, so it once derived as a latch with enable ``!CLK`` and data GATE, and the predictions then set
clock-gating checks against a latch's setup and hold. It now derives as a ``latch_posedge`` clock gate that ignores
SCE, and the only disagreement left is SCE's clock-gating checks, which the switch model does not predict.

.. list-table::
   :header-rows: 1

   * - cell
     - derived Liberty
   * - dlxtp_1
     - ``latch ("IQ", "IQ_N")`` with ``enable : "GATE"`` and ``data_in : "D"``; Q has ``function : "IQ"``
   * - dlxtn_2
     - ``enable : "!GATE_N"`` and ``data_in : "D"``
   * - dlclkp_4
     - ``clock_gating_integrated_cell : "latch_posedge"``; ``statetable ("CLK GATE", "M0")`` with
       ``L L : - : L, L H : - : H, H - : - : N``; GCLK has ``state_function : "CLK & M0"``
   * - sdlclkp_2
     - ``latch_posedge_precontrol``; GCLK has ``state_function : "CLK & !M0"``
   * - sdfxtp_4
     - ``ff`` with ``clocked_on : "CLK"`` and ``next_state : "(D & !SCE) | (SCD & SCE)"``
   * - sedfxtp_1
     - ``next_state : "(D & DE & !SCE) | (!DE & !SCE & IQ) | (SCD & SCE)"``

The switch model gives the same strings for the latches and flip-flops. For the clock gates the strings differ in form.
dlclkp_4's switch model stores its bit on a_477_413#, the complement of the kit's ``m0``, so its state function reads
``CLK & !IQ``, and sdlclkp_2's inputs come in netlist order. ``functions.compare`` evaluates both by truth table over
every input vector and stored bit, allowing a complemented stored bit. The Liberty writer keeps the VeriCell form and
refuses a cell whose equivalence record does not show the two equal. The VeriCell model also drives the stimulus
planner of the measurement (see :doc:`measurement`).

Equivalence
-----------

``catra.equivalence`` decides per cell whether the two models agree, in two ways that share no settle code and do
not prove the same thing.

- Product exploration compares the two step machines, the VeriCell model and the switch model. It runs both from the
  initialised pair breadth first over every single input change and requires equal, defined outputs in every reached
  pair. A counterexample is printed as the input changes from the initialised pair.
- Yosys proves the kit's Verilog equal to the function derived from the switch model. ``catra.stepverilog``
  translates the kit module UDP by UDP into a synchronous step machine and writes the switch model's derived
  functions as another (``build/models/CELL.switch.v``). A miter of the two toggles exactly one input per clock tick,
  and Yosys runs ``sat -tempinduct -prove trigger 0`` from the initialised pair, given with ``-set-init``, for at most
  20 induction lengths. A switch model whose function cannot be derived leaves this decision undecided.

A disagreement, an undecided proof, a cell that cannot be initialised or a Yosys error fails the cell, and so does a
reachable stable state with a fight or a floating gate net. The set-up is tested on its own, as a self-miter that must
prove and a miter with one output inverted that must fail.

.. list-table::
   :header-rows: 1

   * - netlist copy of sdlclkp_2
     - exploration
     - Yosys
     - reported
   * - ratioed fight (X16 gated by GATE, X21 4 um long)
     - different
     - undecided, no function derived
     - fights on a_27_47# at X
   * - matched fight (X16 gated by GATE)
     - equivalent
     - equivalent
     - fights on a_27_47# at 0, with GATE=0 and SCE=1
   * - floating gate net (X21 gated by VGND)
     - different
     - undecided, no function derived
     - a_287_413# floating with CLK=0, GATE=0 and SCE=1

Playback
--------

The switch model is also played back in ngspice against the netlist it came from (``catra.playback``). A covering walk
makes every reachable single input change. States are counted by the inputs and the state nets, because stack nodes are
a don't-care that playback never samples. From the initialised state, each step of the walk takes the shortest path to
the nearest change not yet made, ties going by input order. The walk is cut into segments of at most 80 changes, each of
which starts again from the all-X start and the initialising sequence and is one ngspice transient. Changes are 2 ns
apart, and before each change every output and state net is sampled. It must read above 90% or below 10% of VDD at the
value the switch model gives. The segments depend on the model alone, never on the number of workers, and the segments
of all cells run in one pool. The counts below come from the equivalence run of ``.ci/run`` at commit 5fe3675
(``reports/equivalence.md``), where every cell played back with no mismatch and no reading that differed at half the
step.

The maximum time step is 20 ps rather than the characterisation's rule, because playback reads levels and not
crossing times. It comes from a halving test, as the measurement decks' step does. Each cell's first segment runs
again at 10 ps, and every sample must give the same reading in both runs. A mismatch, a reading that differs at half
the step, or a reachable change left unmade fails the cell's playback.

.. list-table::
   :header-rows: 1

   * - cell
     - reachable changes
     - changes played
     - segments
   * - dlclkp_4
     - 12
     - 19
     - 1
   * - sdlclkp_2
     - 36
     - 53
     - 1
   * - dlxtp_1
     - 12
     - 17
     - 1
   * - dlxtn_2
     - 12
     - 15
     - 1
   * - sdfxtp_4
     - 128
     - 154
     - 2
   * - sedfxtp_1
     - 320
     - 378
     - 5

In the third review, the random walk of 200 changes that came first made only 101 of sdfxtp_4's reachable changes and
135 of sedfxtp_1's. Counted over every net instead, a stack node of sedfxtp_1 keeps the X of the all-X start, and the
walk grows to about 3,500 changes. ``catra equivalence`` runs both decisions for each cell, then the playback segments
of all cells, and writes ``build/models/CELL.json``. ``reports/equivalence.md`` is written from these records by
``python -m catra equivalence-report`` and gives each cell's changes made over reachable and the core-seconds of its
ngspice runs.
