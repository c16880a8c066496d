# Switch-level models and equivalence

Written by `python -m catra equivalence-report sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__sdlclkp_2 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__sdfxtp_4 sky130_fd_sc_hd__sedfxtp_1` from the records of `catra equivalence` in build/models. Each cell's switch-level model comes from its kit netlist and its VeriCell model from the kit's functional Verilog. Both are explored from the state that the initialising sequence reaches (every input pulsed with the others at 0, then at 1), over every single input change.

Delay assumption of the switch model: Every channel-connected component takes one unit of delay: at each step it computes its nets from the gate values of the step before, starting at the old stable state, until no net changes. A net driven to both levels takes the level of the path with fewer switches in series, and X when the two paths are equally long. Floating nets share charge by size, where a net that drives a transistor gate or is an output outweighs a stack node.

| cell | exploration | yosys sat | playback in ngspice | races | derived functions |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_4 | equivalent, 0.01 s | equivalent, 0.13 s | 0 mismatches in 200 changes, 21.6 s | 4 in 20 changes | equal by truth table, the stored bit is the complement in one of them |
| sky130_fd_sc_hd__sdlclkp_2 | equivalent, 0.03 s | equivalent, 0.29 s | 0 mismatches in 200 changes, 21.0 s | 10 in 60 changes | equal by truth table, the same stored bit |
| sky130_fd_sc_hd__dlxtp_1 | equivalent, 0.01 s | equivalent, 0.08 s | 0 mismatches in 200 changes, 18.7 s | 4 in 20 changes | identical |
| sky130_fd_sc_hd__dlxtn_2 | equivalent, 0.01 s | equivalent, 0.08 s | 0 mismatches in 200 changes, 16.8 s | 4 in 20 changes | identical |
| sky130_fd_sc_hd__sdfxtp_4 | equivalent, 0.15 s | equivalent, 0.15 s | 0 mismatches in 200 changes, 29.0 s | 112 in 448 changes | identical |
| sky130_fd_sc_hd__sedfxtp_1 | equivalent, 0.87 s | equivalent, 0.22 s | 0 mismatches in 200 changes, 31.3 s | 378 in 1890 changes | identical |

Checked by commit 73bbadf on CPUs 0-7 (6 workers), 2026-12-20 10:42:10 UTC.

## sky130_fd_sc_hd__dlclkp_4

| | VeriCell | switch |
|---|---|---|
| state nets | m0 | a_477_413#, a_627_153# |
| clock_gating_integrated_cell | `latch_posedge` | `latch_posedge` |
| statetable | `(CLK GATE) (M0) L L : - : L, L H : - : H, H - : - : N` | `(CLK GATE) (IQ) L L : - : H, L H : - : L, H - : - : N` |
| GCLK state_function | `CLK & M0` | `CLK & !IQ` |

The derived functions compare as equal by truth table, the stored bit is the complement in one of them.

- exploration equivalent (10 state pairs, 20 input changes, 0.01 s)
- yosys sat equivalent (induction closed at length 2, 0.13 s)
- playback: 200 changes from seed 20260108, sampling GCLK, a_477_413#, a_627_153#; 0 mismatches; 21.6 s; simulated by commit 73bbadf on CPUs 0-7 (6 workers), 2026-12-20 10:42:10 UTC. The changes make 20 of the 20 distinct input changes from reachable states.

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

- exploration equivalent (20 state pairs, 60 input changes, 0.03 s)
- yosys sat equivalent (induction closed at length 4, 0.29 s)
- playback: 200 changes from seed 20260108, sampling GCLK, a_287_413#, a_465_315#; 0 mismatches; 21.0 s; simulated by commit 73bbadf on CPUs 0-7 (6 workers), 2026-12-20 10:42:10 UTC. The changes make 56 of the 60 distinct input changes from reachable states.

Internal races (ternary settle X where the unit-delay settle is defined): 10 of 60 input changes from reachable states.

| input change | races | changes of this kind | nets left at X |
|---|---|---|---|
| CLK=1 | 10 | 10 | GCLK, a_287_413#, a_465_315# |

## sky130_fd_sc_hd__dlxtp_1

| | VeriCell | switch |
|---|---|---|
| state nets | buf_Q | a_560_47#, a_713_21# |
| enable | `GATE` | `GATE` |
| data_in | `D` | `D` |
| Q function | `IQ` | `IQ` |

The derived functions compare as identical.

- exploration equivalent (10 state pairs, 20 input changes, 0.01 s)
- yosys sat equivalent (induction closed at length 1, 0.08 s)
- playback: 200 changes from seed 20260108, sampling Q, a_560_47#, a_713_21#; 0 mismatches; 18.7 s; simulated by commit 73bbadf on CPUs 0-7 (6 workers), 2026-12-20 10:42:10 UTC. The changes make 20 of the 20 distinct input changes from reachable states.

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

- exploration equivalent (10 state pairs, 20 input changes, 0.01 s)
- yosys sat equivalent (induction closed at length 1, 0.08 s)
- playback: 200 changes from seed 20260108, sampling Q, a_565_413#, a_728_21#; 0 mismatches; 16.8 s; simulated by commit 73bbadf on CPUs 0-7 (6 workers), 2026-12-20 10:42:10 UTC. The changes make 20 of the 20 distinct input changes from reachable states.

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

- exploration equivalent (112 state pairs, 448 input changes, 0.15 s)
- yosys sat equivalent (induction closed at length 1, 0.15 s)
- playback: 200 changes from seed 20260108, sampling Q, a_1099_183#, a_1356_413#, a_1527_315#, a_940_413#; 0 mismatches; 29.0 s; simulated by commit 73bbadf on CPUs 0-7 (6 workers), 2026-12-20 10:42:10 UTC. The changes make 146 of the 448 distinct input changes from reachable states.

Internal races (ternary settle X where the unit-delay settle is defined): 112 of 448 input changes from reachable states.

| input change | races | changes of this kind | nets left at X |
|---|---|---|---|
| CLK=0 | 64 | 64 | Q, a_1356_413#, a_1527_315# |
| CLK=1 | 48 | 48 | Q, a_1099_183#, a_1356_413#, a_1527_315#, a_940_413# |

## sky130_fd_sc_hd__sedfxtp_1

| | VeriCell | switch |
|---|---|---|
| state nets | buf_Q, mux_out, CLK | a_1446_413#, a_1610_159#, a_2051_413#, a_791_264# |
| clocked_on | `CLK` | `CLK` |
| next_state | `(D & DE & !SCE) \| (!DE & !SCE & IQ) \| (SCD & SCE)` | `(D & DE & !SCE) \| (!DE & !SCE & IQ) \| (SCD & SCE)` |
| Q function | `IQ` | `IQ` |

The derived functions compare as identical.

- exploration equivalent (378 state pairs, 1890 input changes, 0.87 s)
- yosys sat equivalent (induction closed at length 1, 0.22 s)
- playback: 200 changes from seed 20260108, sampling Q, a_1446_413#, a_1610_159#, a_2051_413#, a_791_264#; 0 mismatches; 31.3 s; simulated by commit 73bbadf on CPUs 0-7 (6 workers), 2026-12-20 10:42:10 UTC. The changes make 158 of the 1890 distinct input changes from reachable states.

Internal races (ternary settle X where the unit-delay settle is defined): 378 of 1890 input changes from reachable states.

| input change | races | changes of this kind | nets left at X |
|---|---|---|---|
| CLK=0 | 220 | 220 | Q, a_1446_413#, a_1610_159#, a_2051_413#, a_791_264# |
| CLK=1 | 158 | 158 | Q, a_1446_413#, a_1610_159#, a_2051_413#, a_791_264# |
