# Switch-level models and equivalence

Written by `python -m catra equivalence-report sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__sdlclkp_2 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__sdfxtp_4 sky130_fd_sc_hd__sedfxtp_1` from the records of `catra equivalence` in build/models. Each cell's switch-level model comes from its kit netlist and its VeriCell model from the kit's functional Verilog. Both are explored from the state that the initialising sequence reaches (every input pulsed with the others at 0, then at 1), over every single input change.

Delay assumption of the switch model: Every channel-connected component takes one unit of delay: at each step it computes its nets from the gate values of the step before, starting at the old stable state, until no net changes. A net driven to both levels takes the level whose best path is at least the win ratio times as strong as the other's, judged where the two paths part, and X otherwise; conductance is W/L, times the mobility ratio for an n switch (mobility ratio 5.66, win ratio 4.76, from the calibration fights of reports/strengths.md). Floating nets share charge by size during a settle, where a net that drives a transistor gate or is an output outweighs a stack node. A net that drives a gate or is an output and is left undriven once a change has settled is X.

The two decisions prove different things. Exploration compares the two step machines, the VeriCell model and the switch model, over every single input change from the initialised pair. Yosys proves the kit's Verilog equal to the function derived from the switch model, so a switch model whose function cannot be derived leaves Yosys undecided, which fails the cell. A reachable stable state with a net driven to both levels (a fight) or a floating gate net also fails the cell, whatever level the net takes.

| cell | exploration | yosys sat | playback in ngspice | races | derived functions |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_4 | equivalent, 0.00 s | equivalent, 0.13 s | 0 mismatches in 19 changes, 12 of 12 reachable changes made, 6 core-seconds | 4 in 20 changes | equal by truth table, the stored bit is the complement in one of them |
| sky130_fd_sc_hd__sdlclkp_2 | equivalent, 0.01 s | equivalent, 0.42 s | 0 mismatches in 53 changes, 36 of 36 reachable changes made, 10 core-seconds | 11 in 63 changes | equal by truth table, the same stored bit |
| sky130_fd_sc_hd__dlxtp_1 | equivalent, 0.00 s | equivalent, 0.08 s | 0 mismatches in 17 changes, 12 of 12 reachable changes made, 4 core-seconds | 4 in 20 changes | identical |
| sky130_fd_sc_hd__dlxtn_2 | equivalent, 0.00 s | equivalent, 0.10 s | 0 mismatches in 15 changes, 12 of 12 reachable changes made, 4 core-seconds | 4 in 20 changes | identical |
| sky130_fd_sc_hd__sdfxtp_4 | equivalent, 0.04 s | equivalent, 0.21 s | 0 mismatches in 154 changes, 128 of 128 reachable changes made, 32 core-seconds | 120 in 480 changes | identical |
| sky130_fd_sc_hd__sedfxtp_1 | equivalent, 0.22 s | equivalent, 0.36 s | 0 mismatches in 378 changes, 320 of 320 reachable changes made, 72 core-seconds | 441 in 2205 changes | identical |

Checked by commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:25:16 UTC.

## sky130_fd_sc_hd__dlclkp_4

| | VeriCell | switch |
|---|---|---|
| state nets | m0 | a_477_413#, a_627_153# |
| clock_gating_integrated_cell | `latch_posedge` | `latch_posedge` |
| statetable | `(CLK GATE) (M0) L L : - : L, L H : - : H, H - : - : N` | `(CLK GATE) (IQ) L L : - : H, L H : - : L, H - : - : N` |
| GCLK state_function | `CLK & M0` | `CLK & !IQ` |

The derived functions compare as equal by truth table, the stored bit is the complement in one of them.

- exploration equivalent (10 state pairs, 20 input changes, 0.00 s)
- yosys sat equivalent (induction closed at length 2, 0.13 s)
- playback: a covering walk of 19 changes in 1 segment of at most 80, making 12 of the 12 reachable changes (states by inputs and state nets); sampling GCLK, a_477_413#, a_627_153#; 0 mismatches; maximum step 20 ps, and the first segment again at 10 ps with 0 readings that differ; 6 core-seconds, the halved run included; simulated by commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:25:16 UTC.

No reachable stable state has a fight or a floating gate net.

Internal races (ternary settle X where the unit-delay settle is defined): 4 of 20 input changes from reachable states.

| input change | races | changes of this kind | nets left at X |
|---|---|---|---|
| CLK=1 | 4 | 4 | GCLK, a_477_413#, a_627_153# |

## sky130_fd_sc_hd__sdlclkp_2

| | VeriCell | switch |
|---|---|---|
| state nets | m0 | a_287_413#, a_465_315# |
| clock_gating_integrated_cell | `latch_posedge_precontrol` | `latch_posedge_precontrol` |
| statetable | `(CLK SCE GATE) (M0) L L L : - : H, L L H : - : L, L H - : - : L, H - - : - : N` | `(CLK GATE SCE) (IQ) L L L : - : H, L L H : - : L, L H - : - : L, H - - : - : N` |
| GCLK state_function | `CLK & !M0` | `CLK & !IQ` |

The derived functions compare as equal by truth table, the same stored bit.

- exploration equivalent (21 state pairs, 63 input changes, 0.01 s)
- yosys sat equivalent (induction closed at length 4, 0.42 s)
- playback: a covering walk of 53 changes in 1 segment of at most 80, making 36 of the 36 reachable changes (states by inputs and state nets); sampling GCLK, a_287_413#, a_465_315#; 0 mismatches; maximum step 20 ps, and the first segment again at 10 ps with 0 readings that differ; 10 core-seconds, the halved run included; simulated by commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:25:16 UTC.

No reachable stable state has a fight or a floating gate net.

Internal races (ternary settle X where the unit-delay settle is defined): 11 of 63 input changes from reachable states.

| input change | races | changes of this kind | nets left at X |
|---|---|---|---|
| CLK=1 | 11 | 11 | GCLK, a_287_413#, a_465_315# |

## sky130_fd_sc_hd__dlxtp_1

| | VeriCell | switch |
|---|---|---|
| state nets | buf_Q | a_560_47#, a_713_21# |
| enable | `GATE` | `GATE` |
| data_in | `D` | `D` |
| Q function | `IQ` | `IQ` |

The derived functions compare as identical.

- exploration equivalent (10 state pairs, 20 input changes, 0.00 s)
- yosys sat equivalent (induction closed at length 1, 0.08 s)
- playback: a covering walk of 17 changes in 1 segment of at most 80, making 12 of the 12 reachable changes (states by inputs and state nets); sampling Q, a_560_47#, a_713_21#; 0 mismatches; maximum step 20 ps, and the first segment again at 10 ps with 0 readings that differ; 4 core-seconds, the halved run included; simulated by commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:25:16 UTC.

No reachable stable state has a fight or a floating gate net.

Internal races (ternary settle X where the unit-delay settle is defined): 4 of 20 input changes from reachable states.

| input change | races | changes of this kind | nets left at X |
|---|---|---|---|
| GATE=0 | 4 | 4 | Q, a_560_47#, a_713_21# |

## sky130_fd_sc_hd__dlxtn_2

| | VeriCell | switch |
|---|---|---|
| state nets | buf_Q | a_565_413#, a_728_21# |
| enable | `!GATE_N` | `!GATE_N` |
| data_in | `D` | `D` |
| Q function | `IQ` | `IQ` |

The derived functions compare as identical.

- exploration equivalent (10 state pairs, 20 input changes, 0.00 s)
- yosys sat equivalent (induction closed at length 1, 0.10 s)
- playback: a covering walk of 15 changes in 1 segment of at most 80, making 12 of the 12 reachable changes (states by inputs and state nets); sampling Q, a_565_413#, a_728_21#; 0 mismatches; maximum step 20 ps, and the first segment again at 10 ps with 0 readings that differ; 4 core-seconds, the halved run included; simulated by commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:25:16 UTC.

No reachable stable state has a fight or a floating gate net.

Internal races (ternary settle X where the unit-delay settle is defined): 4 of 20 input changes from reachable states.

| input change | races | changes of this kind | nets left at X |
|---|---|---|---|
| GATE_N=1 | 4 | 4 | Q, a_565_413#, a_728_21# |

## sky130_fd_sc_hd__sdfxtp_4

| | VeriCell | switch |
|---|---|---|
| state nets | buf_Q, mux_out, CLK | a_1099_183#, a_1356_413#, a_1527_315#, a_940_413# |
| clocked_on | `CLK` | `CLK` |
| next_state | `(D & !SCE) \| (SCD & SCE)` | `(D & !SCE) \| (SCD & SCE)` |
| Q function | `IQ` | `IQ` |

The derived functions compare as identical.

- exploration equivalent (120 state pairs, 480 input changes, 0.04 s)
- yosys sat equivalent (induction closed at length 1, 0.21 s)
- playback: a covering walk of 154 changes in 2 segments of at most 80, making 128 of the 128 reachable changes (states by inputs and state nets); sampling Q, a_1099_183#, a_1356_413#, a_1527_315#, a_940_413#; 0 mismatches; maximum step 20 ps, and the first segment again at 10 ps with 0 readings that differ; 32 core-seconds, the halved run included; simulated by commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:25:16 UTC.

No reachable stable state has a fight or a floating gate net.

Internal races (ternary settle X where the unit-delay settle is defined): 120 of 480 input changes from reachable states.

| input change | races | changes of this kind | nets left at X |
|---|---|---|---|
| CLK=0 | 64 | 64 | Q, a_1356_413#, a_1527_315# |
| CLK=1 | 56 | 56 | Q, a_1099_183#, a_1356_413#, a_1527_315#, a_940_413# |

## sky130_fd_sc_hd__sedfxtp_1

| | VeriCell | switch |
|---|---|---|
| state nets | buf_Q, mux_out, CLK | a_1446_413#, a_1610_159#, a_2051_413#, a_791_264# |
| clocked_on | `CLK` | `CLK` |
| next_state | `(D & DE & !SCE) \| (!DE & !SCE & IQ) \| (SCD & SCE)` | `(D & DE & !SCE) \| (!DE & !SCE & IQ) \| (SCD & SCE)` |
| Q function | `IQ` | `IQ` |

The derived functions compare as identical.

- exploration equivalent (441 state pairs, 2205 input changes, 0.22 s)
- yosys sat equivalent (induction closed at length 1, 0.36 s)
- playback: a covering walk of 378 changes in 5 segments of at most 80, making 320 of the 320 reachable changes (states by inputs and state nets); sampling Q, a_1446_413#, a_1610_159#, a_2051_413#, a_791_264#; 0 mismatches; maximum step 20 ps, and the first segment again at 10 ps with 0 readings that differ; 72 core-seconds, the halved run included; simulated by commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:25:16 UTC.

No reachable stable state has a fight or a floating gate net.

Internal races (ternary settle X where the unit-delay settle is defined): 441 of 2205 input changes from reachable states.

| input change | races | changes of this kind | nets left at X |
|---|---|---|---|
| CLK=0 | 220 | 220 | Q, a_1446_413#, a_1610_159#, a_2051_413#, a_791_264# |
| CLK=1 | 221 | 221 | Q, a_1446_413#, a_1610_159#, a_2051_413#, a_791_264# |
