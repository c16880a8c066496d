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
       checks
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

From the model we tabulate, for every input vector and stored value, the next state and the outputs, and reduce them to
minimal sums of products. This derivation lives in ``catra.functions`` and reads a model only through the
``StepMachine`` interface (name, inputs, outputs, state bits, initial values and a settle), so the switch-level model
can feed it in the same way. It tries a clock gate first and then a latch, and returns a ``ClockGateFunction`` or a
``LatchFunction`` record.

.. list-table::
   :header-rows: 1

   * - cell
     - derived Liberty
   * - dlxtp_1
     - ``latch ("IQ", "IQ_N")`` with ``enable : "GATE"`` and ``data_in : "D"``; Q has ``function : "IQ"``
   * - dlclkp_4
     - ``clock_gating_integrated_cell : "latch_posedge"``; ``statetable ("CLK GATE", "M0")`` with
       ``L L : - : L, L H : - : H, H - : - : N``; GCLK has ``state_function : "CLK & M0"``

The same model drives the stimulus planner of the measurement (see :doc:`measurement`).

Switch-level model (not built yet)
----------------------------------

The switch-level model of the transistor netlists is the next part of the study. Two rules from the reviews apply to it.

- State bits are the nets that drive a transistor gate inside their own strongly connected component of the graph of
  channel-connected components. Nets inside series stacks drive no gate, and X on them is a don't-care.
- The next stable state comes from a settle with unit gate delays, started at the old stable state. Two-phase ternary
  settling would set the clock to X on every clock edge, and both latches of a scan flip-flop would then take X on an
  ordinary falling edge and keep it. The ternary result is kept only as a list of internal races, and the report states
  the unit-delay assumption.
