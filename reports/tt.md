# CATRA at tt

Written by `python -m catra report --corner tt sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4 --times reports/ci-time-2cores.json reports/ci-time-8cores.json` from the tables of `catra characterise`, signoff's report `build/signoff/ci/report.json` and the wall-time records of `.ci/run`. The run that wrote a cell's tables is not always the one that simulated them, because decks already in `build/cache` are read, not run again:

| cell | tables written by | points simulated by |
|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | commit 5fe3675 on CPUs 0-7 (8 workers), 2026-12-20 18:44:22 UTC | commit 5fe3675 on CPUs 0-7 (8 workers), 2026-12-20 18:44:22 UTC: 218 points |
| sky130_fd_sc_hd__dlclkp_4 | commit 5fe3675 on CPUs 0-7 (8 workers), 2026-12-20 18:44:22 UTC | commit 5fe3675 on CPUs 0-7 (8 workers), 2026-12-20 18:44:22 UTC: 492 points |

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
| goals | n/a |
| faults | pass |

The run's verdict is OPEN: a check that stands open fails only on rows of `signoff/pending`.

## Against the kit

signoff's `reference` check, status pass, gives a median error of 16.4% against the kit's tt tables (tt/plain: 16.366 % (at most 25), the median of 880 entries; sky130_fd_sc_hd__dlxtp_1 is furthest, at 19.8%).

| cell | table | entries | median error against the kit (%) |
|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_4 | cell_fall | 188 | 14.2 |
| sky130_fd_sc_hd__dlclkp_4 | cell_rise | 56 | 14.9 |
| sky130_fd_sc_hd__dlclkp_4 | fall_transition | 188 | 18.9 |
| sky130_fd_sc_hd__dlclkp_4 | rise_transition | 56 | 17.0 |
| sky130_fd_sc_hd__dlxtp_1 | cell_fall | 98 | 24.6 |
| sky130_fd_sc_hd__dlxtp_1 | cell_rise | 98 | 24.4 |
| sky130_fd_sc_hd__dlxtp_1 | fall_transition | 98 | 15.2 |
| sky130_fd_sc_hd__dlxtp_1 | rise_transition | 98 | 12.2 |

## Run time

| CPUs (taskset list) | usable cores | wall time of .ci/run (min) | exit status | commit | date |
|---|---|---|---|---|---|
| 0,1 | 2 | 9.7 | 0 | 5fe3675 | 2026-12-20 |
| 0-7 | 8 | 7.3 | 0 | 5fe3675 | 2026-12-20 |
