Predicted checks and module paths
=================================

``catra.order`` predicts, from either functional model of a cell, which timing checks and module paths the cell needs.
It runs the same code on the VeriCell model and on the switch-level model (see :doc:`models`) through the
``StepMachine`` interface, and the kit's ``specify`` block is set beside both as a third column.

Order independence
------------------

Each model is explored from the state its initialising sequence reaches, with the inputs pulsed in name order, over
every single input change. The reachable stable states and the steps between them form a graph. In every reachable
stable state we take every pair of distinct inputs, change them one after the other in both orders and compare the two
end states. Both changes start from stable states, so each order is two steps of the graph and no settle is run twice.

Two end states are compared through the outputs only. They are the same when no later sequence of input changes gives
a different output from them. The states are split into classes by their outputs and refined by the classes of their
successors until no class splits (the minimisation of a Moore machine), so the comparison is exact over every read-back
sequence. For each difference we give the shortest read-back sequence, the least by pin name among the shortest. For
the six cells the difference always shows at an output at once, because Q or GCLK follows the stored bit after the
closing edge.

A pair whose two orders end in different classes is order-dependent in that state. A difference in an internal net
alone does not count. The switch model of dlxtp_1, for example, has 10 reachable states in 6 classes, because its
stack nodes (a_465_369#, a_465_47#, a_644_413#, a_659_47#) keep charges that no output tells apart. In every switch
model of the six cells, the states of one class differ only in such stack nodes.

Check types
-----------

An order-dependent pair maps to a check by the input that stores in the model's derived function.

.. list-table::
   :header-rows: 1

   * - derived function
     - reference
     - check on the other input
     - Liberty timing_type
   * - flip-flop
     - the clock, on the edge in ``clocked_on``
     - setup and hold
     - setup_rising, hold_rising
   * - latch
     - the enable pin, on the edge that ends the enable
     - setup and hold
     - setup_falling, hold_falling (open high); setup_rising, hold_rising (open low)
   * - clock gate
     - the clock, on the rising edge that closes the enable latch
     - clock-gating setup and hold
     - setup_rising, hold_rising

The reference must also decide what is stored in every state where the pair is order-dependent. After the reference
edge a change of the other input and back must leave no trace, and before it the same change must leave one. A pair
that fails any part keeps its order dependence and gets no check type. It is listed with the reason, for example when
the reference moves on its other edge, as the opening edge of a latch would under the stack-node rule of review R1.

The derived function is needed because the decision test alone cannot find the reference. A flip-flop's data edge
passes it in a state where the clock pulse after it stores what Q already holds, and in sedfxtp_1 a falling DE, which
selects Q, passes it in every state. No cell of the set has an asynchronous set or reset, so the recovery and removal
row of the plan is not reached, and a reset paired with a clock would be listed without a check type.

Conditions
----------

The condition of a check is the set of pin values before the two edges in which the order decides. It is written as a
minimal sum of products over the other inputs, with unreached values free. When the inputs alone do not separate the
states where the order decides from those where it does not, the outputs are added, as Q in the DE check of
sedfxtp_1. When even the pins do not separate them, the condition holds wherever the order decided and is marked as
not decided by the pins alone. This does not happen in the six cells.

Module paths
------------

An input has a path to an output when a change of that input alone moves the output in some reachable state.

- The path is ``rising_edge`` or ``falling_edge`` when only one edge of the input moves the output and the output's
  value after that edge is not the same in every state, so that it comes from another input or the stored bit.
  Otherwise it is ``combinational``.
- The sense is ``positive_unate`` when the output always moves with the input, ``negative_unate`` when always against
  it, and ``non_unate`` otherwise.
- For an edge path we also name the input whose value, or its complement, the output takes on every such edge. GATE to
  Q of dlxtp_1 takes D, and CLK to Q of the flip-flops takes no one input.
- The condition is over the inputs before the change, with the outputs added where needed. For an edge path the source
  is left out, because its edge fixes its level.

Pulse widths
------------

A pulse on an input is its change and its change back, two steps of the graph from a stable state. The pulse stores
when the state after it is in a different class from the state before it, that is when some read-back shows the
difference at an output. A width check is predicted for every input and level (the input's level during the pulse) at
which a pulse stores from some reachable state, with the pin values of those states. A pulse that moves only an
internal net predicts nothing.

On the six cells both models predict the widths that the kit declares with ``$width`` and no others. A latch stores on
a pulse that opens its enable (GATE high in dlxtp_1, GATE_N low in dlxtn_2), and a clock gate on a low pulse of CLK,
which opens its enable latch. The flip-flops store on CLK pulses of both levels, because a low pulse gives a second
rising edge that takes D again after D changed while CLK was high.

Declared checks and paths
-------------------------

``catra.kit`` reads the timing module's ``specify`` block. The conditions of ``$setuphold`` and ``$recrem`` (the
timestamp and timecheck arguments) and the ``&&&`` event conditions are resolved through the module's ``assign``
statements into a Liberty condition over the cell's pins. A power pin compared with a constant is the level it has in
a powered cell, so ``awake`` is always true, and ``NAME_delayed`` stands for the pin NAME. An unknown name, an x or z
constant or a cycle of assigns is an error. dfrbp_1 and dfrbp_2 of the kit use a wire ``awake`` that no statement
assigns, so their views cannot be read. Neither is a cell of this study.

Comparison
----------

For every check and path, the report gives the VeriCell, switch and declared columns and lists each disagreement. A
condition is compared on the pin values that the model reaches. We list where the kit's condition holds and the order
does not decide, and where the order decides and the kit's condition does not hold, each as a sum of products.
Disagreements are results and do not fail the run. Pulse widths are compared by pin and level only. A predicted width
keeps the states where the pulse stores and not the others, so the conditions of the kit's width checks are shown but
not compared.

The run of ``catra predictions`` in the ``.ci/run`` of commit b9bee76, recorded in ``reports/predictions.md``, gives these results.

- The two models predict the same checks, conditions and paths on all six cells, as expected after the equivalence
  proofs. They differ only in the number of states, because the switch model holds more internal states per class.
- The predicted checks match the declared ones in pin, edge and reference on every cell. The conditions match too,
  including the scan conditions of sdlclkp_2 and sdfxtp_4, with two exceptions in sedfxtp_1.
- sedfxtp_1 DE is declared under ``awake`` alone, and the models find the order to decide only when SCE is 0 and D
  differs from Q. The kit's check is wider than needed.
- sedfxtp_1 SCE is declared when DE is 1 and D differs from SCD. The models also find the order to decide when DE is 0
  and Q differs from SCD, because the scan multiplexer then chooses between SCD and the stored bit. The kit's Verilog
  checks no SCE timing in those states.
- The kit names CLK as the data of the CLK to Q edge path of both flip-flops (``( posedge CLK => ( Q : CLK ) )``). Q
  copies no one input on the clock edge, so this is listed as a disagreement of the data source.

Commands
--------

``python -m catra predictions CELL ...`` writes ``build/predictions/CELL.json`` for each cell and prints one line per
cell. It fails only when a model cannot be explored, for example when it oscillates or cannot be initialised.
``make models`` runs it after the equivalence decisions, so ``make test`` and ``make library`` run it on all six cells.
``python -m catra predictions-report`` (``make predictions-report``) writes ``reports/predictions.md``. The ngspice
column and the confusion tables against it come with the skew sweep, in a later issue.
