# CATRA at tt

Written by `python -m catra report --corner tt sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4 --times reports/ci-time-2cores.json reports/ci-time-6cores.json` from the tables of `catra characterise`, signoff's report `build/signoff/ci/report.json` and the wall-time records of `.ci/run`. The run that wrote a cell's tables is not always the one that simulated them, because decks already in `build/cache` are read, not run again:

| cell | tables written by | points simulated by |
|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | commit 9c095f5 on CPUs 0-7 (8 workers), 2026-12-21 16:07:28 UTC | commit 9c095f5 on CPUs 0-7 (8 workers), 2026-12-21 16:07:28 UTC: 1241 points |
| sky130_fd_sc_hd__dlclkp_4 | commit 9c095f5 on CPUs 0-7 (8 workers), 2026-12-21 16:07:28 UTC | commit 9c095f5 on CPUs 0-7 (8 workers), 2026-12-21 16:07:28 UTC: 1395 points |

## Arcs

### sky130_fd_sc_hd__dlxtp_1 D->Q

combinational, positive_unate; side state rise: GATE=1 buf_Q=0, fall: GATE=1 buf_Q=1.
Grid of 7 slews by 7 loads; refinement rounds: 2; fit points: 95; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 282.3, 650.7, 1500.0
- loads (fF): 0.50, 1.28, 3.29, 8.44, 21.64, 55.51, 142.38

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 3.46 | 13.00 | 933.8, 0.76 |
| rise_transition | 0.16 | 3.00 | 933.8, 5.01 |
| cell_fall | 4.85 | 19.57 | 933.8, 5.01 |
| fall_transition | 0.05 | 2.00 | 14.4, 5.01 |

Delays and output transitions of every side state at the grid corners (ps), from the scan that chose the groups:

| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 142.38 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 142.38 fF |
|---|---|---|---|---|---|---|
| rise | GATE=1 buf_Q=0 | delay | 211.1 | 1261.1 | 243.6 | 1293.6 |
| rise | GATE=1 buf_Q=0 | transition | 15.0 | 1500.0 | 15.0 | 1500.0 |
| fall | GATE=1 buf_Q=1 | delay | 139.4 | 605.9 | 457.1 | 923.6 |
| fall | GATE=1 buf_Q=1 | transition | 10.5 | 605.2 | 10.6 | 605.2 |

Halving the time step moved no delay or slew by more than 0.044 ps at the four grid corners.

### sky130_fd_sc_hd__dlxtp_1 GATE->Q

rising_edge, non_unate; side state rise: D=1 buf_Q=0, fall: D=0 buf_Q=1.
Grid of 7 slews by 7 loads; refinement rounds: 2; fit points: 98; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 282.3, 650.7, 1500.0
- loads (fF): 0.50, 1.28, 3.29, 8.44, 21.64, 55.51, 142.38

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 4.35 | 13.51 | 933.8, 0.76 |
| rise_transition | 0.18 | 3.00 | 14.4, 5.01 |
| cell_fall | 4.76 | 11.28 | 933.8, 0.76 |
| fall_transition | 0.05 | 2.00 | 14.4, 0.76 |

Delays and output transitions of every side state at the grid corners (ps), from the scan that chose the groups:

| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 142.38 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 142.38 fF |
|---|---|---|---|---|---|---|
| rise | D=1 buf_Q=0 | delay | 182.5 | 1232.7 | 271.5 | 1321.7 |
| rise | D=1 buf_Q=0 | transition | 14.9 | 1500.0 | 15.0 | 1500.0 |
| fall | D=0 buf_Q=1 | delay | 145.9 | 612.5 | 218.5 | 685.1 |
| fall | D=0 buf_Q=1 | transition | 10.8 | 605.2 | 10.8 | 605.2 |

Halving the time step moved no delay or slew by more than 0.044 ps at the four grid corners.

### sky130_fd_sc_hd__dlclkp_4 CLK->GCLK when !GATE

combinational, positive_unate; side state fall: GATE=0 m0=1.
Grid of 12 slews by 12 loads; refinement rounds: 6; fit points: 344; cells left at the point limit: 4.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 282.3, 466.5, 650.7, 863.1, 969.2, 1075.4, 1287.7, 1500.0
- loads (fF): 0.50, 1.62, 5.22, 8.13, 11.03, 16.85, 26.25, 35.64, 54.43, 115.12, 175.82, 567.91

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_fall | 1.15 | 18.02 | 527.9, 19.98 |
| fall_transition | 0.79 | 2.62 | 527.9, 19.98 |

Delays and output transitions of the side states that `when !GATE` allows at the grid corners (ps), from the scan that chose the groups:

| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 567.91 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 567.91 fF |
|---|---|---|---|---|---|---|
| fall | GATE=0 m0=1 | delay | 101.1 | 591.1 | 565.8 | 1045.1 |
| fall | GATE=0 m0=1 | transition | 18.1 | 604.7 | 28.3 | 605.5 |

Halving the time step moved no delay or slew by more than 0.041 ps at the four grid corners.

### sky130_fd_sc_hd__dlclkp_4 CLK->GCLK when GATE

combinational, positive_unate; side state rise: GATE=1 m0=1, fall: GATE=1 m0=1.
Grid of 8 slews by 8 loads; refinement rounds: 3; fit points: 147; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 282.3, 650.7, 1075.4, 1500.0
- loads (fF): 0.50, 1.62, 5.22, 11.03, 16.85, 54.43, 175.82, 567.91

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 1.69 | 6.76 | 175.8, 0.87 |
| rise_transition | 0.32 | 2.59 | 175.8, 12.97 |
| cell_fall | 1.94 | 27.25 | 1216.9, 12.97 |
| fall_transition | 0.62 | 2.00 | 175.8, 0.87 |

Delays and output transitions of the side states that `when GATE` allows at the grid corners (ps), from the scan that chose the groups:

| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 567.91 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 567.91 fF |
|---|---|---|---|---|---|---|
| rise | GATE=1 m0=1 | delay | 88.6 | 1152.9 | 246.6 | 1341.7 |
| rise | GATE=1 m0=1 | transition | 18.6 | 1499.3 | 42.4 | 1500.1 |
| fall | GATE=1 m0=1 | delay | 101.2 | 590.3 | 563.1 | 1105.3 |
| fall | GATE=1 m0=1 | transition | 18.1 | 607.5 | 48.2 | 610.2 |

Halving the time step moved no delay or slew by more than 0.131 ps at the four grid corners.

## Constraints

Every setup, hold and clock-gating table of the records is listed with its bisected points and their ngspice transients, confirmations included. A table is written to the Liberty only when no point is void, its held-out error is at most 3.0 ps, no midpoint left at the limit of 12 points an axis is further than that from the table, and its median error against the kit's table at its grid points is at most 25%.

| cell | constrained pin | timing_type | related_pin | kind | size (related x constrained) | points bisected | transients | worst midpoint error of the 3x3 start grid (ps) | worst held-out error (ps) | at related_pin_transition, constrained_pin_transition (ps) | median error against the kit (%) | written to the Liberty |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D fall | setup_falling | GATE fall | switch | 9x9 | 244 | 2620 | 29.9 | 1.20 | 352.1, 466.9 | 8.0 | yes |
| sky130_fd_sc_hd__dlxtp_1 | D fall | hold_falling | GATE fall | stay | 9x8 | 231 | 2263 | 28.6 | 1.20 | 352.1, 294.7 | 13.6 | yes |
| sky130_fd_sc_hd__dlclkp_4 | GATE fall | setup_rising | CLK rise | stay | 10x8 | 223 | 2133 | 24.6 | 1.20 | 1500.0, 47.5 | 15.6 | yes |
| sky130_fd_sc_hd__dlclkp_4 | GATE fall | hold_rising | CLK rise | switch | 9x8 | 206 | 2181 | 24.0 | 1.20 | 1500.0, 47.5 | 12.9 | yes |

Every pulse-width table of the records is listed with its bisected points and their ngspice transients, confirmations included. A table is written to the Liberty on the same terms as a setup or hold table, as the rise_constraint of a min_pulse_width group for a high pulse and as the fall_constraint for a low one. It is written as a scalar of its greatest value when every value lies within 3.0 ps of that. Each of our widths stands beside the kit's, from the kit's min_pulse_width table of the same pin and level in its `sky130_fd_sc_hd__tt_025C_1v80.lib`, interpolated linearly in related_pin_transition. The kit's value reads none where the kit has no such table and outside where the slew lies outside its index.

| cell | pin | level | cases | points bisected | transients | worst held-out error (ps) | at related_pin_transition (ps) | median error against the kit (%) | written to the Liberty | width at related_pin_transition (ps), ours / kit's |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | GATE | high | D=0 GATE=0 buf_Q=1; D=1 GATE=0 buf_Q=0 | 20 | 253 | 0.60 | 28.7 | 36.6 | no: median error 36.6% against the kit's table, over 25% | 10.0: 114.5 / 177.5; 66.2: 111.0 / 252.7; 122.5: 204.1 / 328.0; 1500.0: 2500.0 / 2500.0 |
| sky130_fd_sc_hd__dlclkp_4 | CLK | low | GATE=0 CLK=1 m0=1; GATE=1 CLK=1 m0=0 | 24 | 308 | 1.07 | 19.4 | 11.6 | yes | 10.0: 150.4 / 135.2; 38.1: 154.9 / 175.3; 66.2: 168.2 / 215.4; 122.5: 204.1 / 295.5; 1500.0: 2500.0 / 2500.0 |

The worst held-out error over the 4 setup, hold or clock-gating tables and 2 pulse-width tables with held-out points is 1.20 ps, within the bound of 3.0 ps, in sky130_fd_sc_hd__dlxtp_1 D fall_constraint setup_falling related_pin GATE at related_pin_transition 352.1 ps, constrained_pin_transition 466.9 ps. The tables of sky130_fd_sc_hd__dlxtp_1 were written by commit 9c095f5 on CPUs 0-7 (8 workers), 2026-12-21 16:07:28 UTC.

Constraint tables written to the Liberty: 5 (4 setup, hold or clock-gating tables and 1 pulse-width table), worst held-out error 1.20 ps, within the bound of 3.0 ps, in sky130_fd_sc_hd__dlxtp_1 D fall_constraint setup_falling related_pin GATE; 1 table left out (0 setup, hold or clock-gating tables and 1 pulse-width table).

signoff's report `build/signoff/ci/report.json` of `make test` gives a median error of 11.3% against the kit's tt constraint tables (kit_median_error_tt_constraints_pct), within the goal of at most 25%.

## Pins

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) | max_capacitance (fF) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D | 1.331 | 1.331 | 1.330 | |
| sky130_fd_sc_hd__dlxtp_1 | GATE | 1.330 | 1.331 | 1.330 | |
| sky130_fd_sc_hd__dlxtp_1 | Q | | | | 142.4 |
| sky130_fd_sc_hd__dlclkp_4 | GATE | 1.283 | 1.286 | 1.280 | |
| sky130_fd_sc_hd__dlclkp_4 | CLK | 3.339 | 3.352 | 3.327 | |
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

## Against the kit by arc type

Every delay, slew and constraint entry of the written arcs, against the kit's table at our grid point, from `build/signoff/ci/models/reference.tt.csv`. `catra gate` bounds each arc type's median at 25%. The medians of the delays alone and the slews alone are given beside it and are not gated.

| timing_type | entries | cells | median (%) | delays alone (%) | slews alone (%) |
|---|---|---|---|---|---|
| combinational | 684 | 2 | 15.6 | 14.9 | 17.0 |
| hold_falling | 72 | 1 | 13.6 |  |  |
| hold_rising | 72 | 1 | 12.9 |  |  |
| min_pulse_width | 5 | 1 | 11.6 |  |  |
| rising_edge | 196 | 1 | 23.5 | 30.7 | 12.5 |
| setup_falling | 81 | 1 | 8.0 |  |  |
| setup_rising | 80 | 1 | 15.6 |  |  |

The gate left no cell out: every arc type's median over every cell is within 25%.

Histograms of the error in percent, in 5% bins (PNG plots of the same in `build/plots`, kit-combinational.png, kit-hold_falling.png, kit-hold_rising.png, kit-min_pulse_width.png, kit-rising_edge.png, kit-setup_falling.png, kit-setup_rising.png):

combinational, 684 entries:

```
      0 to 5 %     22  ####
     5 to 10 %     56  #########
    10 to 15 %    238  ########################################
    15 to 20 %    141  ########################
    20 to 25 %    109  ##################
    25 to 30 %     61  ##########
    30 to 35 %     20  ###
    35 to 40 %     20  ###
    40 to 45 %      4  #
    45 to 50 %      4  #
 50 and over %      9  ##
```

hold_falling, 72 entries:

```
      0 to 5 %     14  ########################################
     5 to 10 %     12  ##################################
    10 to 15 %     14  ########################################
    15 to 20 %      8  #######################
    20 to 25 %      5  ##############
    25 to 30 %      5  ##############
    30 to 35 %      4  ###########
    35 to 40 %      2  ######
    40 to 45 %      1  ###
    45 to 50 %      0  
 50 and over %      7  ####################
```

hold_rising, 72 entries:

```
      0 to 5 %     21  ########################################
     5 to 10 %     13  #########################
    10 to 15 %      3  ######
    15 to 20 %      3  ######
    20 to 25 %      5  ##########
    25 to 30 %      3  ######
    30 to 35 %      1  ##
    35 to 40 %      3  ######
    40 to 45 %      1  ##
    45 to 50 %      1  ##
 50 and over %     18  ##################################
```

min_pulse_width, 5 entries:

```
      0 to 5 %      1  ####################
     5 to 10 %      0  
    10 to 15 %      2  ########################################
    15 to 20 %      0  
    20 to 25 %      1  ####################
    25 to 30 %      0  
    30 to 35 %      1  ####################
    35 to 40 %      0  
    40 to 45 %      0  
    45 to 50 %      0  
 50 and over %      0  
```

rising_edge, 196 entries:

```
      0 to 5 %     15  ###############
     5 to 10 %     39  ########################################
    10 to 15 %     15  ###############
    15 to 20 %     19  ###################
    20 to 25 %     22  #######################
    25 to 30 %     13  #############
    30 to 35 %     30  ###############################
    35 to 40 %     33  ##################################
    40 to 45 %      6  ######
    45 to 50 %      4  ####
 50 and over %      0  
```

setup_falling, 81 entries:

```
      0 to 5 %     25  ########################################
     5 to 10 %     24  ######################################
    10 to 15 %     15  ########################
    15 to 20 %      6  ##########
    20 to 25 %      1  ##
    25 to 30 %      4  ######
    30 to 35 %      1  ##
    35 to 40 %      1  ##
    40 to 45 %      0  
    45 to 50 %      0  
 50 and over %      4  ######
```

setup_rising, 80 entries:

```
      0 to 5 %     27  ########################################
     5 to 10 %      7  ##########
    10 to 15 %      6  #########
    15 to 20 %      6  #########
    20 to 25 %      4  ######
    25 to 30 %      2  ###
    30 to 35 %      5  #######
    35 to 40 %      2  ###
    40 to 45 %      0  
    45 to 50 %      1  #
 50 and over %     20  ##############################
```

## Against the kit by table

signoff's `reference` check, status pass, gives a median error of 16.2% against the kit's tt tables (tt/plain: 16.21 % (at most 25), the median of 880 entries; sky130_fd_sc_hd__dlxtp_1 is furthest, at 19.7%).

| cell | timing_type | table | entries | median error against the kit (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_4 | combinational | cell_fall | 188 | 14.2 |
| sky130_fd_sc_hd__dlclkp_4 | combinational | cell_rise | 56 | 14.6 |
| sky130_fd_sc_hd__dlclkp_4 | combinational | fall_transition | 188 | 18.4 |
| sky130_fd_sc_hd__dlclkp_4 | combinational | rise_transition | 56 | 17.0 |
| sky130_fd_sc_hd__dlclkp_4 | hold_rising | fall_constraint | 72 | 12.9 |
| sky130_fd_sc_hd__dlclkp_4 | min_pulse_width | fall_constraint | 5 | 11.6 |
| sky130_fd_sc_hd__dlclkp_4 | setup_rising | fall_constraint | 80 | 15.6 |
| sky130_fd_sc_hd__dlxtp_1 | combinational | cell_fall | 49 | 18.5 |
| sky130_fd_sc_hd__dlxtp_1 | combinational | cell_rise | 49 | 23.5 |
| sky130_fd_sc_hd__dlxtp_1 | combinational | fall_transition | 49 | 15.2 |
| sky130_fd_sc_hd__dlxtp_1 | combinational | rise_transition | 49 | 12.2 |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling | fall_constraint | 72 | 13.6 |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge | cell_fall | 49 | 34.7 |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge | cell_rise | 49 | 26.9 |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge | fall_transition | 49 | 15.3 |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge | rise_transition | 49 | 12.2 |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling | fall_constraint | 81 | 8.0 |

## Run time

| CPUs (taskset list) | usable cores | wall time of .ci/run (min) | exit status | commit | date |
|---|---|---|---|---|---|
| 0,1 | 2 | 29.8 | 0 | 3d59bde | 2026-12-21 |
| 2-7 | 6 | 20.5 | 0 | 3d59bde | 2026-12-21 |
