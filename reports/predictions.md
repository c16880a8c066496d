# Predicted timing checks and module paths

Written by `python -m catra predictions-report sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__sdlclkp_2 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__sdfxtp_4 sky130_fd_sc_hd__sedfxtp_1` from the records of `catra predictions` in build/predictions. For each cell, both the VeriCell model (the kit's functional Verilog) and the switch-level model (the kit netlist) are explored from the state their initialising sequence reaches, with the inputs in name order. In every reachable stable state, every pair of inputs is changed in both orders, and the two end states are compared through the outputs, after any later input changes that bring a difference to an output. A pair whose orders end differently is order-dependent in that state.

A check is predicted on the other input of an order-dependent pair when one input is the one that stores in the model's derived function (the clock of a flip-flop or clock gate, the enable of a latch), its edge is the storing edge, and in every such state a change of the other input and back leaves no trace after that edge and leaves one before it. The condition of a check or path is over the other inputs, and the outputs where the inputs alone do not decide it. The declared column is the kit's specify block, with the conditions of its checks resolved through the module's assign statements.

The ngspice column and the confusion tables against it come with the skew sweep, in a later issue. Disagreements are results, and none of them fails the run.

| cell | function | reachable states | order-dependent pairs | checks | module paths | disagreements |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_4 | clock gate / clock gate | 6 / 10 | 2 of 6 / 4 of 10 | 2 / 2 / 2 | 1 / 1 / 1 | 0 |
| sky130_fd_sc_hd__sdlclkp_2 | clock gate / clock gate | 12 / 21 | 4 of 36 / 10 of 63 | 4 / 4 / 4 | 1 / 1 / 1 | 0 |
| sky130_fd_sc_hd__dlxtp_1 | latch / latch | 6 / 10 | 2 of 6 / 4 of 10 | 2 / 2 / 2 | 2 / 2 / 2 | 0 |
| sky130_fd_sc_hd__dlxtn_2 | latch / latch | 6 / 10 | 2 of 6 / 4 of 10 | 2 / 2 / 2 | 2 / 2 / 2 | 0 |
| sky130_fd_sc_hd__sdfxtp_4 | flip-flop / flip-flop | 32 / 120 | 24 of 192 / 84 of 720 | 6 / 6 / 6 | 1 / 1 / 1 | 1 |
| sky130_fd_sc_hd__sedfxtp_1 | flip-flop / flip-flop | 64 / 441 | 48 of 640 / 320 of 4410 | 8 / 8 / 8 | 1 / 1 / 1 | 5 |

Figures are VeriCell / switch, then declared. Analysed by commit cd82ab4 on CPUs 0-1 (1 worker), 2026-12-20 21:26:33 UTC.

## sky130_fd_sc_hd__dlclkp_4

| constrained pin | reference | VeriCell | switch | declared |
|---|---|---|---|---|
| GATE fall | CLK rise | setup_rising, hold_rising (1 state) | setup_rising, hold_rising (2 states) | setuphold |
| GATE rise | CLK rise | setup_rising, hold_rising (1 state) | setup_rising, hold_rising (2 states) | setuphold |

The kit also declares pulse-width checks on CLK fall. A width check is not an order dependence of two inputs, so the analysis predicts none.

One state of each check in the switch model:

- GATE fall against CLK rise: from `CLK=0 GATE=1 GCLK=0 \| a_477_413#=0 a_627_153#=1`, GCLK=1 after CLK first, GCLK=0 after GATE first.
- GATE rise against CLK rise: from `CLK=0 GATE=0 GCLK=0 \| a_477_413#=1 a_627_153#=0`, GCLK=0 after CLK first, GCLK=1 after GATE first.

| from | to | VeriCell | switch | declared |
|---|---|---|---|---|
| CLK | GCLK | combinational, positive_unate when `(!CLK & GATE) \| GCLK` | combinational, positive_unate when `(!CLK & GATE) \| GCLK` | combinational, positive sense |

Disagreements:

- none

## sky130_fd_sc_hd__sdlclkp_2

| constrained pin | reference | VeriCell | switch | declared |
|---|---|---|---|---|
| GATE fall | CLK rise | setup_rising, hold_rising when `!SCE` (1 state) | setup_rising, hold_rising when `!SCE` (2 states) | setuphold when `!SCE` |
| GATE rise | CLK rise | setup_rising, hold_rising when `!SCE` (1 state) | setup_rising, hold_rising when `!SCE` (3 states) | setuphold when `!SCE` |
| SCE fall | CLK rise | setup_rising, hold_rising when `!GATE` (1 state) | setup_rising, hold_rising when `!GATE` (2 states) | setuphold when `!GATE` |
| SCE rise | CLK rise | setup_rising, hold_rising when `!GATE` (1 state) | setup_rising, hold_rising when `!GATE` (3 states) | setuphold when `!GATE` |

The kit also declares pulse-width checks on CLK fall. A width check is not an order dependence of two inputs, so the analysis predicts none.

One state of each check in the switch model:

- GATE fall against CLK rise: from `CLK=0 GATE=1 SCE=0 GCLK=0 \| a_287_413#=0 a_465_315#=1`, GCLK=1 after CLK first, GCLK=0 after GATE first.
- GATE rise against CLK rise: from `CLK=0 GATE=0 SCE=0 GCLK=0 \| a_287_413#=1 a_465_315#=0`, GCLK=0 after CLK first, GCLK=1 after GATE first.
- SCE fall against CLK rise: from `CLK=0 GATE=0 SCE=1 GCLK=0 \| a_287_413#=0 a_465_315#=1`, GCLK=1 after CLK first, GCLK=0 after SCE first.
- SCE rise against CLK rise: from `CLK=0 GATE=0 SCE=0 GCLK=0 \| a_287_413#=1 a_465_315#=0`, GCLK=0 after CLK first, GCLK=1 after SCE first.

| from | to | VeriCell | switch | declared |
|---|---|---|---|---|
| CLK | GCLK | combinational, positive_unate when `(!CLK & GATE) \| (!CLK & SCE) \| GCLK` | combinational, positive_unate when `(!CLK & GATE) \| (!CLK & SCE) \| GCLK` | combinational, positive sense |

Disagreements:

- none

## sky130_fd_sc_hd__dlxtp_1

| constrained pin | reference | VeriCell | switch | declared |
|---|---|---|---|---|
| D fall | GATE fall | setup_falling, hold_falling (1 state) | setup_falling, hold_falling (2 states) | setuphold |
| D rise | GATE fall | setup_falling, hold_falling (1 state) | setup_falling, hold_falling (2 states) | setuphold |

The kit also declares pulse-width checks on GATE rise. A width check is not an order dependence of two inputs, so the analysis predicts none.

One state of each check in the switch model:

- D fall against GATE fall: from `D=1 GATE=1 Q=1 \| a_560_47#=1 a_713_21#=0`, Q=0 after D first, Q=1 after GATE first.
- D rise against GATE fall: from `D=0 GATE=1 Q=0 \| a_560_47#=0 a_713_21#=1`, Q=1 after D first, Q=0 after GATE first.

| from | to | VeriCell | switch | declared |
|---|---|---|---|---|
| D | Q | combinational, positive_unate when `GATE` | combinational, positive_unate when `GATE` | combinational, positive sense |
| GATE | Q | rising_edge, non_unate, takes D when `(D & !Q) \| (!D & Q)` | rising_edge, non_unate, takes D when `(D & !Q) \| (!D & Q)` | posedge GATE, data +D |

Disagreements:

- none

## sky130_fd_sc_hd__dlxtn_2

| constrained pin | reference | VeriCell | switch | declared |
|---|---|---|---|---|
| D fall | GATE_N rise | setup_rising, hold_rising (1 state) | setup_rising, hold_rising (2 states) | setuphold |
| D rise | GATE_N rise | setup_rising, hold_rising (1 state) | setup_rising, hold_rising (2 states) | setuphold |

The kit also declares pulse-width checks on GATE_N fall. A width check is not an order dependence of two inputs, so the analysis predicts none.

One state of each check in the switch model:

- D fall against GATE_N rise: from `D=1 GATE_N=0 Q=1 \| a_565_413#=1 a_728_21#=0`, Q=0 after D first, Q=1 after GATE_N first.
- D rise against GATE_N rise: from `D=0 GATE_N=0 Q=0 \| a_565_413#=0 a_728_21#=1`, Q=1 after D first, Q=0 after GATE_N first.

| from | to | VeriCell | switch | declared |
|---|---|---|---|---|
| D | Q | combinational, positive_unate when `!GATE_N` | combinational, positive_unate when `!GATE_N` | combinational, positive sense |
| GATE_N | Q | falling_edge, non_unate, takes D when `(D & !Q) \| (!D & Q)` | falling_edge, non_unate, takes D when `(D & !Q) \| (!D & Q)` | negedge GATE_N, data +D |

Disagreements:

- none

## sky130_fd_sc_hd__sdfxtp_4

| constrained pin | reference | VeriCell | switch | declared |
|---|---|---|---|---|
| D fall | CLK rise | setup_rising, hold_rising when `!SCE` (4 states) | setup_rising, hold_rising when `!SCE` (12 states) | setuphold when `!SCE` |
| D rise | CLK rise | setup_rising, hold_rising when `!SCE` (4 states) | setup_rising, hold_rising when `!SCE` (16 states) | setuphold when `!SCE` |
| SCD fall | CLK rise | setup_rising, hold_rising when `SCE` (4 states) | setup_rising, hold_rising when `SCE` (12 states) | setuphold when `SCE` |
| SCD rise | CLK rise | setup_rising, hold_rising when `SCE` (4 states) | setup_rising, hold_rising when `SCE` (16 states) | setuphold when `SCE` |
| SCE fall | CLK rise | setup_rising, hold_rising when `(D & !SCD) \| (!D & SCD)` (4 states) | setup_rising, hold_rising when `(D & !SCD) \| (!D & SCD)` (14 states) | setuphold when `(D & !SCD) \| (!D & SCD)` |
| SCE rise | CLK rise | setup_rising, hold_rising when `(D & !SCD) \| (!D & SCD)` (4 states) | setup_rising, hold_rising when `(D & !SCD) \| (!D & SCD)` (14 states) | setuphold when `(D & !SCD) \| (!D & SCD)` |

The kit also declares pulse-width checks on CLK rise, CLK fall. A width check is not an order dependence of two inputs, so the analysis predicts none.

One state of each check in the switch model:

- D fall against CLK rise: from `CLK=0 D=1 SCD=0 SCE=0 Q=0 \| a_1099_183#=1 a_1356_413#=0 a_1527_315#=1 a_940_413#=0`, Q=1 after CLK first, Q=0 after D first.
- D rise against CLK rise: from `CLK=0 D=0 SCD=0 SCE=0 Q=0 \| a_1099_183#=0 a_1356_413#=0 a_1527_315#=1 a_940_413#=1`, Q=0 after CLK first, Q=1 after D first.
- SCD fall against CLK rise: from `CLK=0 D=0 SCD=1 SCE=1 Q=0 \| a_1099_183#=1 a_1356_413#=0 a_1527_315#=1 a_940_413#=0`, Q=1 after CLK first, Q=0 after SCD first.
- SCD rise against CLK rise: from `CLK=0 D=0 SCD=0 SCE=1 Q=0 \| a_1099_183#=0 a_1356_413#=0 a_1527_315#=1 a_940_413#=1`, Q=0 after CLK first, Q=1 after SCD first.
- SCE fall against CLK rise: from `CLK=0 D=0 SCD=1 SCE=1 Q=0 \| a_1099_183#=1 a_1356_413#=0 a_1527_315#=1 a_940_413#=0`, Q=1 after CLK first, Q=0 after SCE first.
- SCE rise against CLK rise: from `CLK=0 D=0 SCD=1 SCE=0 Q=0 \| a_1099_183#=0 a_1356_413#=0 a_1527_315#=1 a_940_413#=1`, Q=0 after CLK first, Q=1 after SCE first.

| from | to | VeriCell | switch | declared |
|---|---|---|---|---|
| CLK | Q | rising_edge, non_unate when `(D & !SCE & !Q) \| (!D & !SCE & Q) \| (SCD & SCE & !Q) \| (!SCD & SCE & Q)` | rising_edge, non_unate when `(D & !SCE & !Q) \| (!D & !SCE & Q) \| (SCD & SCE & !Q) \| (!SCD & SCE & Q)` | posedge CLK, data CLK |

Disagreements:

- CLK to Q: the kit names CLK as the data of the edge path, and in the VeriCell and switch models Q copies no one input

## sky130_fd_sc_hd__sedfxtp_1

| constrained pin | reference | VeriCell | switch | declared |
|---|---|---|---|---|
| D fall | CLK rise | setup_rising, hold_rising when `DE & !SCE` (4 states) | setup_rising, hold_rising when `DE & !SCE` (40 states) | setuphold when `DE & !SCE` |
| D rise | CLK rise | setup_rising, hold_rising when `DE & !SCE` (4 states) | setup_rising, hold_rising when `DE & !SCE` (32 states) | setuphold when `DE & !SCE` |
| DE fall | CLK rise | setup_rising, hold_rising when `(D & !SCE & !Q) \| (!D & !SCE & Q)` (4 states) | setup_rising, hold_rising when `(D & !SCE & !Q) \| (!D & !SCE & Q)` (32 states) | setuphold |
| DE rise | CLK rise | setup_rising, hold_rising when `(D & !SCE & !Q) \| (!D & !SCE & Q)` (4 states) | setup_rising, hold_rising when `(D & !SCE & !Q) \| (!D & !SCE & Q)` (37 states) | setuphold |
| SCD fall | CLK rise | setup_rising, hold_rising when `SCE` (8 states) | setup_rising, hold_rising when `SCE` (40 states) | setuphold when `SCE` |
| SCD rise | CLK rise | setup_rising, hold_rising when `SCE` (8 states) | setup_rising, hold_rising when `SCE` (32 states) | setuphold when `SCE` |
| SCE fall | CLK rise | setup_rising, hold_rising when `(D & DE & !SCD) \| (!D & DE & SCD) \| (!DE & SCD & !Q) \| (!DE & !SCD & Q)` (8 states) | setup_rising, hold_rising when `(D & DE & !SCD) \| (!D & DE & SCD) \| (!DE & SCD & !Q) \| (!DE & !SCD & Q)` (34 states) | setuphold when `(D & DE & !SCD) \| (!D & DE & SCD)` |
| SCE rise | CLK rise | setup_rising, hold_rising when `(D & DE & !SCD) \| (!D & DE & SCD) \| (!DE & SCD & !Q) \| (!DE & !SCD & Q)` (8 states) | setup_rising, hold_rising when `(D & DE & !SCD) \| (!D & DE & SCD) \| (!DE & SCD & !Q) \| (!DE & !SCD & Q)` (73 states) | setuphold when `(D & DE & !SCD) \| (!D & DE & SCD)` |

The kit also declares pulse-width checks on CLK rise, CLK fall. A width check is not an order dependence of two inputs, so the analysis predicts none.

One state of each check in the switch model:

- D fall against CLK rise: from `CLK=0 D=1 DE=1 SCD=0 SCE=0 Q=0 \| a_1446_413#=0 a_1610_159#=1 a_2051_413#=1 a_791_264#=0`, Q=1 after CLK first, Q=0 after D first.
- D rise against CLK rise: from `CLK=0 D=0 DE=1 SCD=0 SCE=0 Q=0 \| a_1446_413#=1 a_1610_159#=0 a_2051_413#=1 a_791_264#=0`, Q=0 after CLK first, Q=1 after D first.
- DE fall against CLK rise: from `CLK=0 D=0 DE=1 SCD=0 SCE=0 Q=1 \| a_1446_413#=1 a_1610_159#=0 a_2051_413#=0 a_791_264#=1`, Q=0 after CLK first, Q=1 after DE first.
- DE rise against CLK rise: from `CLK=0 D=0 DE=0 SCD=0 SCE=0 Q=1 \| a_1446_413#=0 a_1610_159#=1 a_2051_413#=0 a_791_264#=1`, Q=1 after CLK first, Q=0 after DE first.
- SCD fall against CLK rise: from `CLK=0 D=0 DE=0 SCD=1 SCE=1 Q=0 \| a_1446_413#=0 a_1610_159#=1 a_2051_413#=1 a_791_264#=0`, Q=1 after CLK first, Q=0 after SCD first.
- SCD rise against CLK rise: from `CLK=0 D=0 DE=0 SCD=0 SCE=1 Q=0 \| a_1446_413#=1 a_1610_159#=0 a_2051_413#=1 a_791_264#=0`, Q=0 after CLK first, Q=1 after SCD first.
- SCE fall against CLK rise: from `CLK=0 D=0 DE=0 SCD=0 SCE=1 Q=1 \| a_1446_413#=1 a_1610_159#=0 a_2051_413#=0 a_791_264#=1`, Q=0 after CLK first, Q=1 after SCE first.
- SCE rise against CLK rise: from `CLK=0 D=0 DE=0 SCD=0 SCE=0 Q=1 \| a_1446_413#=0 a_1610_159#=1 a_2051_413#=0 a_791_264#=1`, Q=1 after CLK first, Q=0 after SCE first.

| from | to | VeriCell | switch | declared |
|---|---|---|---|---|
| CLK | Q | rising_edge, non_unate when `(D & DE & !SCE & !Q) \| (!D & DE & !SCE & Q) \| (SCD & SCE & !Q) \| (!SCD & SCE & Q)` | rising_edge, non_unate when `(D & DE & !SCE & !Q) \| (!D & DE & !SCE & Q) \| (SCD & SCE & !Q) \| (!SCD & SCE & Q)` | posedge CLK, data CLK |

Disagreements:

- DE fall against CLK rise: by the VeriCell and switch models, the kit's condition holds where the order does not decide ((D & Q) | (!D & !Q) | SCE)
- DE rise against CLK rise: by the VeriCell and switch models, the kit's condition holds where the order does not decide ((D & Q) | (!D & !Q) | SCE)
- SCE fall against CLK rise: by the VeriCell and switch models, the order decides where the kit's condition does not hold ((!DE & SCD & !Q) | (!DE & !SCD & Q))
- SCE rise against CLK rise: by the VeriCell and switch models, the order decides where the kit's condition does not hold ((!DE & SCD & !Q) | (!DE & !SCD & Q))
- CLK to Q: the kit names CLK as the data of the edge path, and in the VeriCell and switch models Q copies no one input
