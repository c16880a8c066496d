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
     - takes the level of the path with the fewest switches in series to a supply or input; X when both levels are
       reached by equally short paths, or when a switch at X could join a net to another level as short as the best
   * - floating net
     - keeps its value; floating nets joined by closed switches share charge by size, where a net that drives a
       transistor gate or is an output pin has size 1 and a stack node size 0, and X only where the largest nets
       disagree
   * - settle
     - unit delay per component from the old stable state; more than four times the number of components in steps is
       an oscillation and an error

The path rule is ours. With the plan's rule, where a net reached by both levels is X whatever the paths, sdfxtp_4
cannot even be initialised. On a rising clock the two clock phases overlap for one unit step. The slave's feedback
and its transmission gate then both conduct, so the inverter output ``a_1099_183#`` fights the slave's pull-up and
takes X, and the master, which reads ``a_1099_183#`` through its feedback, loses its value and the settle oscillates
(``tests/test_switchlevel.py``: ``test_equal_path_strengths_lose_the_master``). In silicon the inverter, one switch
from its rail, holds its output, and the shorter path wins in the model as well.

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

Each state net is tried in turn as the stored bit of a clock gate and then of a latch, and the first that fits gives
the function. A flip-flop is read through its output, which may change on one edge of one input only, and its next
state is the output after that edge as a function of the other inputs and the output before it. The results are
minimal sums of products.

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

``catra.equivalence`` decides per cell whether the two models agree, in two ways that share no settle code.

- Product exploration runs both models from the initialised pair breadth first over every single input change and
  requires equal, defined outputs in every reached pair. A counterexample is printed as the input changes from the
  initialised pair.
- ``catra.stepverilog`` translates the kit module UDP by UDP into a synchronous step machine and writes the switch
  model's derived functions as another (``build/models/CELL.switch.v``). A miter of the two toggles exactly one input
  per clock tick, and Yosys runs ``sat -tempinduct -prove trigger 0`` from the initialised pair, given with
  ``-set-init``, for at most 20 induction lengths.

A disagreement, an undecided proof, a cell that cannot be initialised or a Yosys error fails the cell. The set-up is
tested on its own, as a self-miter that must prove and a miter with one output inverted that must fail.

Playback
--------

The switch model is also played back in ngspice against the netlist it came from (``catra.playback``). One transient
per cell applies the initialising sequence and then 200 single input changes from a fixed seed, 2 ns apart. Before each
change every output and state net is sampled, and it must read above 90% or below 10% of VDD at the value the switch
model gives. ``catra equivalence`` runs both decisions and the playback for each cell and writes
``build/models/CELL.json``. ``reports/equivalence.md`` is written from these records by
``python -m catra equivalence-report``.
