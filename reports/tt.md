# CATRA at tt

Written by `python -m catra report --corner tt sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4 --times reports/ci-time-2cores.json reports/ci-time-8cores.json` from the tables of `catra characterise`, signoff's report `build/signoff/ci/report.json` and the wall-time records of `.ci/run`. The run that wrote a cell's tables is not always the one that simulated them, because decks already in `build/cache` are read, not run again:

| cell | tables written by | points simulated by |
|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:26:37 UTC | commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:26:37 UTC: 890 points |
| sky130_fd_sc_hd__dlclkp_4 | commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:26:37 UTC | commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:26:37 UTC: 1129 points |

## Arcs

### sky130_fd_sc_hd__dlxtp_1 D->Q

combinational, positive_unate; side state rise: GATE=1 buf_Q=0, fall: GATE=1 buf_Q=1.
Grid of 7 slews by 7 loads; refinement rounds: 1; fit points: 85; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 282.3, 650.7, 1500.0
- loads (fF): 0.50, 1.28, 3.29, 8.44, 21.64, 55.51, 142.38

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 3.43 | 12.88 | 933.8, 0.76 |
| rise_transition | 0.16 | 3.00 | 14.4, 5.01 |
| cell_fall | 4.81 | 19.47 | 933.8, 5.01 |
| fall_transition | 0.05 | 2.00 | 76.2, 5.01 |

Delays of every side state at the grid corners (ps), from the scan that chose the groups:

| edge | side state | 10.0 ps, 0.50 fF | 10.0 ps, 142.38 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 142.38 fF |
|---|---|---|---|---|---|
| rise | GATE=1 buf_Q=0 | 209.2 | 1260.2 | 241.1 | 1291.9 |
| fall | GATE=1 buf_Q=1 | 138.2 | 605.0 | 454.9 | 921.8 |

Halving the time step moved no delay or slew by more than 0.045 ps at the four grid corners.

### sky130_fd_sc_hd__dlxtp_1 GATE->Q

rising_edge, non_unate; side state rise: D=1 buf_Q=0, fall: D=0 buf_Q=1.
Grid of 7 slews by 7 loads; refinement rounds: 1; fit points: 85; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 282.3, 650.7, 1500.0
- loads (fF): 0.50, 1.28, 3.29, 8.44, 21.64, 55.51, 142.38

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 4.34 | 13.73 | 933.8, 0.76 |
| rise_transition | 0.18 | 3.00 | 933.8, 5.01 |
| cell_fall | 4.74 | 11.29 | 933.8, 0.76 |
| fall_transition | 0.05 | 2.00 | 76.2, 5.01 |

Delays of every side state at the grid corners (ps), from the scan that chose the groups:

| edge | side state | 10.0 ps, 0.50 fF | 10.0 ps, 142.38 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 142.38 fF |
|---|---|---|---|---|---|
| rise | D=1 buf_Q=0 | 187.0 | 1237.1 | 275.9 | 1326.0 |
| fall | D=0 buf_Q=1 | 147.0 | 613.6 | 218.4 | 685.0 |

Halving the time step moved no delay or slew by more than 0.044 ps at the four grid corners.

### sky130_fd_sc_hd__dlclkp_4 CLK->GCLK when !GATE

combinational, positive_unate; side state fall: GATE=0 m0=1.
Grid of 12 slews by 12 loads; refinement rounds: 4; fit points: 321; cells left at the point limit: 2.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 282.3, 650.7, 756.9, 863.1, 969.2, 1075.4, 1287.7, 1500.0
- loads (fF): 0.50, 1.62, 3.42, 5.22, 8.13, 11.03, 16.85, 26.25, 35.64, 54.43, 175.82, 567.91

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_fall | 0.92 | 27.00 | 1358.5, 0.87 |
| fall_transition | 0.46 | 2.00 | 1358.5, 12.97 |

Delays of the side states that `when !GATE` allows at the grid corners (ps), from the scan that chose the groups:

| edge | side state | 10.0 ps, 0.50 fF | 10.0 ps, 567.91 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 567.91 fF |
|---|---|---|---|---|---|
| fall | GATE=0 m0=1 | 101.1 | 591.0 | 565.0 | 1044.1 |

Halving the time step moved no delay or slew by more than 0.041 ps at the four grid corners.

### sky130_fd_sc_hd__dlclkp_4 CLK->GCLK when GATE

combinational, positive_unate; side state rise: GATE=1 m0=1, fall: GATE=1 m0=1.
Grid of 8 slews by 8 loads; refinement rounds: 2; fit points: 123; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 282.3, 650.7, 1075.4, 1500.0
- loads (fF): 0.50, 1.62, 5.22, 11.03, 16.85, 54.43, 175.82, 567.91

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 1.70 | 6.72 | 175.8, 0.87 |
| rise_transition | 0.30 | 2.59 | 175.8, 12.97 |
| cell_fall | 1.94 | 27.25 | 1216.9, 12.97 |
| fall_transition | 0.62 | 2.00 | 175.8, 0.87 |

Delays of the side states that `when GATE` allows at the grid corners (ps), from the scan that chose the groups:

| edge | side state | 10.0 ps, 0.50 fF | 10.0 ps, 567.91 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 567.91 fF |
|---|---|---|---|---|---|
| rise | GATE=1 m0=1 | 87.9 | 1152.3 | 245.6 | 1340.8 |
| fall | GATE=1 m0=1 | 101.2 | 590.2 | 563.1 | 1105.2 |

Halving the time step moved no delay or slew by more than 0.129 ps at the four grid corners.

## Constraints

Every setup, hold and clock-gating table of the records is listed with its bisected points and their ngspice transients, confirmations included. A table is written to the Liberty only when no point is void, its held-out error is at most 3.0 ps, and no midpoint left at the limit of 7 points an axis is further than that from the table.

| cell | constrained pin | timing_type | related_pin | kind | size (related x constrained) | points bisected | transients | worst midpoint error of the 3x3 start grid (ps) | worst held-out error (ps) | at related_pin_transition, constrained_pin_transition (ps) | written to the Liberty |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D fall | setup_falling | GATE fall | switch | 7x7 | 112 | 1286 | 31.1 | 2.40 | 1040.8, 47.5 | yes |
| sky130_fd_sc_hd__dlxtp_1 | D fall | hold_falling | GATE fall | stay | 7x7 | 112 | 1176 | 29.3 | 2.80 | 1040.8, 1270.4 | yes |
| sky130_fd_sc_hd__dlxtp_1 | D rise | setup_falling | GATE fall | switch | 7x7 | 112 | 1200 | 15.0 | 2.60 | 47.5, 1270.4 | no: midpoint error 3.78 ps over 3.0 ps at 725.1 ps, 294.7 ps, left at the point limit; midpoint error 3.63 ps over 3.0 ps at 553.0 ps, 294.7 ps, left at the point limit; midpoint error 3.33 ps over 3.0 ps at 380.8 ps, 294.7 ps, left at the point limit |
| sky130_fd_sc_hd__dlxtp_1 | D rise | hold_falling | GATE fall | stay | 7x7 | 112 | 1105 | 15.9 | 3.20 | 1270.4, 47.5 | no: held-out error 3.20 ps over 3.0 ps at 1270.4 ps, 47.5 ps; midpoint error 3.40 ps over 3.0 ps at 983.4 ps, 66.2 ps, left at the point limit; midpoint error 3.40 ps over 3.0 ps at 1327.8 ps, 66.2 ps, left at the point limit |
| sky130_fd_sc_hd__dlclkp_4 | GATE fall | setup_rising | CLK rise | stay | 7x7 | 112 | 1154 | 24.5 | 2.00 | 47.5, 1270.4 | yes |
| sky130_fd_sc_hd__dlclkp_4 | GATE fall | hold_rising | CLK rise | switch | 6x7 | 96 | 1080 | 23.4 | 1.60 | 1040.8, 352.1 | yes |
| sky130_fd_sc_hd__dlclkp_4 | GATE rise | setup_rising | CLK rise | switch | 7x7 | 112 | 1248 | 26.4 | 2.00 | 47.5, 47.5 | no: midpoint error 4.14 ps over 3.0 ps at 725.1 ps, 294.7 ps, left at the point limit; midpoint error 4.01 ps over 3.0 ps at 553.0 ps, 294.7 ps, left at the point limit; midpoint error 3.43 ps over 3.0 ps at 380.8 ps, 294.7 ps, left at the point limit; midpoint error 3.18 ps over 3.0 ps at 208.6 ps, 725.1 ps, left at the point limit; midpoint error 3.10 ps over 3.0 ps at 208.6 ps, 1327.8 ps, left at the point limit; midpoint error 3.00 ps over 3.0 ps at 66.2 ps, 66.2 ps, left at the point limit |
| sky130_fd_sc_hd__dlclkp_4 | GATE rise | hold_rising | CLK rise | stay | 7x7 | 109 | 1075 | 22.8 | 2.80 | 237.3, 352.1 | no: midpoint error 3.51 ps over 3.0 ps at 294.7 ps, 725.1 ps, left at the point limit; midpoint error 3.25 ps over 3.0 ps at 294.7 ps, 553.0 ps, left at the point limit |

The worst held-out error over every setup, hold and clock-gating table is 3.20 ps, over the bound of 3.0 ps, in sky130_fd_sc_hd__dlxtp_1 D rise_constraint hold_falling related_pin GATE at related_pin_transition 1270.4 ps, constrained_pin_transition 47.5 ps. The tables of sky130_fd_sc_hd__dlxtp_1 were written by commit cd82ab4 on CPUs 0-1 (2 workers), 2026-12-20 21:26:37 UTC.

Constraint tables written to the Liberty: 4, worst held-out error 2.80 ps, within the bound of 3.0 ps, in sky130_fd_sc_hd__dlxtp_1 D fall_constraint hold_falling related_pin GATE; 4 tables left out.

signoff's report `build/signoff/ci/report.json` of `make test` gives a median error of 12.0% against the kit's tt constraint tables (kit_median_error_tt_constraints_pct), within the goal of at most 25%.

## Pins

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) | max_capacitance (fF) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D | 1.330 | 1.330 | 1.330 | |
| sky130_fd_sc_hd__dlxtp_1 | GATE | 1.330 | 1.331 | 1.330 | |
| sky130_fd_sc_hd__dlxtp_1 | Q | | | | 142.4 |
| sky130_fd_sc_hd__dlclkp_4 | GATE | 1.279 | 1.286 | 1.272 | |
| sky130_fd_sc_hd__dlclkp_4 | CLK | 3.328 | 3.330 | 3.327 | |
| sky130_fd_sc_hd__dlclkp_4 | GCLK | | | | 567.9 |

## Sign-off

| check | status |
|---|---|
| lock | pass |
| logic | pass |
| liberty | open |
| arcs | pass |
| reference | pass |
| spec | n/a |
| rebuilt | n/a |
| goals | pass |
| faults | pass |

The run's verdict is OPEN: a check that stands open fails only on rows of `signoff/pending`.

## Against the kit

signoff's `reference` check, status pass, gives a median error of 16.4% against the kit's tt tables (tt/plain: 16.366 % (at most 25), the median of 880 entries; sky130_fd_sc_hd__dlxtp_1 is furthest, at 19.8%).

| cell | timing_type | table | entries | median error against the kit (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_4 | combinational | cell_fall | 188 | 14.2 |
| sky130_fd_sc_hd__dlclkp_4 | combinational | cell_rise | 56 | 14.9 |
| sky130_fd_sc_hd__dlclkp_4 | combinational | fall_transition | 188 | 18.9 |
| sky130_fd_sc_hd__dlclkp_4 | combinational | rise_transition | 56 | 17.0 |
| sky130_fd_sc_hd__dlclkp_4 | hold_rising | fall_constraint | 42 | 17.3 |
| sky130_fd_sc_hd__dlclkp_4 | setup_rising | fall_constraint | 49 | 15.6 |
| sky130_fd_sc_hd__dlxtp_1 | combinational | cell_fall | 49 | 18.9 |
| sky130_fd_sc_hd__dlxtp_1 | combinational | cell_rise | 49 | 24.0 |
| sky130_fd_sc_hd__dlxtp_1 | combinational | fall_transition | 49 | 15.2 |
| sky130_fd_sc_hd__dlxtp_1 | combinational | rise_transition | 49 | 12.2 |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling | fall_constraint | 49 | 11.6 |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge | cell_fall | 49 | 34.5 |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge | cell_rise | 49 | 25.8 |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge | fall_transition | 49 | 15.3 |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge | rise_transition | 49 | 12.2 |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling | fall_constraint | 49 | 7.1 |

## Run time

| CPUs (taskset list) | usable cores | wall time of .ci/run (min) | exit status | commit | date |
|---|---|---|---|---|---|
| 0,1 | 2 | 27.8 | 0 | cd82ab4 | 2026-12-20 |
| 0-7 | 8 | 14.3 | 0 | 74a05e3 | 2026-12-20 |
