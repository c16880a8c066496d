# CATRA library at tt, from make library

Written by `python -m catra library-report --corner tt sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__sdlclkp_2` after `make library`, from the tables that its `catra characterise` wrote and signoff's report `build/signoff/catra/report.json` of its `signoff run signoff/catra.toml`. The run that wrote a cell's tables is not always the one that simulated them, because decks already in `build/cache` are read, not run again:

| cell | tables written by | points simulated by |
|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | commit e75b80a on CPUs 0-7 (8 workers), 2026-12-21 15:32:36 UTC | commit e75b80a on CPUs 0-7 (8 workers), 2026-12-21 15:32:36 UTC: 1905 points |
| sky130_fd_sc_hd__dlclkp_4 | commit e75b80a on CPUs 0-7 (8 workers), 2026-12-21 15:32:36 UTC | commit e75b80a on CPUs 0-7 (8 workers), 2026-12-21 15:32:36 UTC: 2137 points |
| sky130_fd_sc_hd__dlxtn_2 | commit e75b80a on CPUs 0-7 (8 workers), 2026-12-21 15:32:36 UTC | commit e75b80a on CPUs 0-7 (8 workers), 2026-12-21 15:32:36 UTC: 2013 points |
| sky130_fd_sc_hd__sdlclkp_2 | commit e75b80a on CPUs 0-7 (8 workers), 2026-12-21 15:32:36 UTC | commit e75b80a on CPUs 0-7 (8 workers), 2026-12-21 15:32:36 UTC: 4324 points |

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

### sky130_fd_sc_hd__dlxtn_2 D->Q

combinational, positive_unate; side state rise: GATE_N=0 buf_Q=0, fall: GATE_N=0 buf_Q=1.
Grid of 7 slews by 7 loads; refinement rounds: 2; fit points: 95; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 282.3, 650.7, 1500.0
- loads (fF): 0.50, 1.44, 4.14, 11.93, 34.35, 98.88, 284.67

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 3.45 | 13.56 | 933.8, 0.81 |
| rise_transition | 0.31 | 2.22 | 76.2, 6.74 |
| cell_fall | 5.10 | 20.31 | 933.8, 6.74 |
| fall_transition | 0.17 | 2.00 | 76.2, 6.74 |

Delays and output transitions of every side state at the grid corners (ps), from the scan that chose the groups:

| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 284.67 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 284.67 fF |
|---|---|---|---|---|---|---|
| rise | GATE_N=0 buf_Q=0 | delay | 223.0 | 1276.8 | 255.4 | 1309.2 |
| rise | GATE_N=0 buf_Q=0 | transition | 14.4 | 1500.0 | 14.4 | 1500.0 |
| fall | GATE_N=0 buf_Q=1 | delay | 155.5 | 631.3 | 473.3 | 949.1 |
| fall | GATE_N=0 buf_Q=1 | transition | 12.8 | 606.2 | 12.9 | 606.2 |

Halving the time step moved no delay or slew by more than 0.042 ps at the four grid corners.

### sky130_fd_sc_hd__dlxtn_2 GATE_N->Q

falling_edge, non_unate; side state rise: D=1 buf_Q=0, fall: D=0 buf_Q=1.
Grid of 7 slews by 7 loads; refinement rounds: 2; fit points: 96; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 282.3, 650.7, 1500.0
- loads (fF): 0.50, 1.44, 4.14, 11.93, 34.35, 98.88, 284.67

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 5.15 | 24.43 | 933.8, 0.81 |
| rise_transition | 0.31 | 2.22 | 76.2, 6.74 |
| cell_fall | 7.00 | 22.66 | 933.8, 6.74 |
| fall_transition | 0.14 | 2.00 | 933.8, 6.74 |

Delays and output transitions of every side state at the grid corners (ps), from the scan that chose the groups:

| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 284.67 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 284.67 fF |
|---|---|---|---|---|---|---|
| rise | D=1 buf_Q=0 | delay | 243.9 | 1297.8 | 577.4 | 1631.3 |
| rise | D=1 buf_Q=0 | transition | 14.4 | 1500.0 | 14.3 | 1500.0 |
| fall | D=0 buf_Q=1 | delay | 162.5 | 638.6 | 533.4 | 1009.7 |
| fall | D=0 buf_Q=1 | transition | 13.1 | 606.2 | 13.3 | 606.2 |

Halving the time step moved no delay or slew by more than 0.043 ps at the four grid corners.

### sky130_fd_sc_hd__sdlclkp_2 CLK->GCLK when !SCE&!GATE

combinational, positive_unate; side state fall: SCE=0 GATE=0 m0=0.
Grid of 11 slews by 10 loads; refinement rounds: 7; fit points: 248; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 202.4, 282.3, 650.7, 863.1, 1075.4, 1287.7, 1500.0
- loads (fF): 0.50, 1.44, 4.14, 8.03, 11.92, 17.51, 23.11, 34.30, 98.70, 284.05

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_fall | 0.71 | 9.51 | 229.0, 0.81 |
| fall_transition | 0.81 | 2.57 | 1358.5, 0.81 |

Delays and output transitions of the side states that `when !SCE&!GATE` allows at the grid corners (ps), from the scan that chose the groups:

| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 284.05 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 284.05 fF |
|---|---|---|---|---|---|---|
| fall | SCE=0 GATE=0 m0=0 | delay | 88.8 | 571.3 | 518.7 | 1013.7 |
| fall | SCE=0 GATE=0 m0=0 | transition | 16.1 | 604.4 | 53.2 | 605.2 |

Halving the time step moved no delay or slew by more than 0.042 ps at the four grid corners.

### sky130_fd_sc_hd__sdlclkp_2 CLK->GCLK when !SCE&GATE

combinational, positive_unate; side state rise: SCE=0 GATE=1 m0=0, fall: SCE=0 GATE=1 m0=0.
Grid of 9 slews by 7 loads; refinement rounds: 4; fit points: 145; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 202.4, 282.3, 650.7, 1075.4, 1500.0
- loads (fF): 0.50, 1.44, 4.14, 11.92, 34.30, 98.70, 284.05

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 3.11 | 13.25 | 1216.9, 6.73 |
| rise_transition | 0.31 | 2.00 | 1216.9, 0.81 |
| cell_fall | 0.88 | 5.70 | 14.4, 6.73 |
| fall_transition | 0.92 | 2.96 | 1216.9, 6.73 |

Delays and output transitions of the side states that `when !SCE&GATE` allows at the grid corners (ps), from the scan that chose the groups:

| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 284.05 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 284.05 fF |
|---|---|---|---|---|---|---|
| rise | SCE=0 GATE=1 m0=0 | delay | 80.5 | 1139.7 | 223.6 | 1310.3 |
| rise | SCE=0 GATE=1 m0=0 | transition | 18.2 | 1499.1 | 41.5 | 1499.9 |
| fall | SCE=0 GATE=1 m0=0 | delay | 89.1 | 570.0 | 515.3 | 1044.9 |
| fall | SCE=0 GATE=1 m0=0 | transition | 16.0 | 606.6 | 45.0 | 609.4 |

Halving the time step moved no delay or slew by more than 0.096 ps at the four grid corners.

### sky130_fd_sc_hd__sdlclkp_2 CLK->GCLK when SCE&!GATE

combinational, positive_unate; side state rise: SCE=1 GATE=0 m0=0, fall: SCE=1 GATE=0 m0=0.
Grid of 9 slews by 7 loads; refinement rounds: 4; fit points: 145; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 202.4, 282.3, 650.7, 1075.4, 1500.0
- loads (fF): 0.50, 1.44, 4.14, 11.92, 34.30, 98.70, 284.05

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 3.11 | 13.25 | 1216.9, 6.73 |
| rise_transition | 0.31 | 2.00 | 1216.9, 0.81 |
| cell_fall | 0.88 | 5.70 | 14.4, 6.73 |
| fall_transition | 0.92 | 2.96 | 1216.9, 6.73 |

Delays and output transitions of the side states that `when SCE&!GATE` allows at the grid corners (ps), from the scan that chose the groups:

| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 284.05 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 284.05 fF |
|---|---|---|---|---|---|---|
| rise | SCE=1 GATE=0 m0=0 | delay | 80.5 | 1139.7 | 223.6 | 1310.3 |
| rise | SCE=1 GATE=0 m0=0 | transition | 18.2 | 1499.1 | 41.5 | 1499.9 |
| fall | SCE=1 GATE=0 m0=0 | delay | 89.1 | 570.0 | 515.3 | 1044.9 |
| fall | SCE=1 GATE=0 m0=0 | transition | 16.0 | 606.6 | 45.0 | 609.4 |

Halving the time step moved no delay or slew by more than 0.096 ps at the four grid corners.

### sky130_fd_sc_hd__sdlclkp_2 CLK->GCLK when SCE&GATE

combinational, positive_unate; side state rise: SCE=1 GATE=1 m0=0, fall: SCE=1 GATE=1 m0=0.
Grid of 9 slews by 7 loads; refinement rounds: 4; fit points: 145; cells left at the point limit: 0.

- slews (ps): 10.0, 23.1, 53.1, 122.5, 202.4, 282.3, 650.7, 1075.4, 1500.0
- loads (fF): 0.50, 1.44, 4.14, 11.92, 34.30, 98.70, 284.05

| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |
|---|---|---|---|
| cell_rise | 3.11 | 13.25 | 1216.9, 6.73 |
| rise_transition | 0.31 | 2.00 | 1216.9, 0.81 |
| cell_fall | 0.88 | 5.70 | 14.4, 6.73 |
| fall_transition | 0.95 | 2.96 | 1216.9, 6.73 |

Delays and output transitions of the side states that `when SCE&GATE` allows at the grid corners (ps), from the scan that chose the groups:

| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 284.05 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 284.05 fF |
|---|---|---|---|---|---|---|
| rise | SCE=1 GATE=1 m0=0 | delay | 80.4 | 1139.7 | 223.6 | 1310.3 |
| rise | SCE=1 GATE=1 m0=0 | transition | 18.2 | 1499.1 | 41.5 | 1499.9 |
| fall | SCE=1 GATE=1 m0=0 | delay | 89.1 | 570.0 | 515.3 | 1044.9 |
| fall | SCE=1 GATE=1 m0=0 | transition | 16.0 | 606.6 | 45.0 | 609.4 |

Halving the time step moved no delay or slew by more than 0.099 ps at the four grid corners.

## Constraints

Every setup, hold and clock-gating table of the records is listed with its bisected points and their ngspice transients, confirmations included. A table is written to the Liberty only when no point is void, its held-out error is at most 3.0 ps, no midpoint left at the limit of 12 points an axis is further than that from the table, and its median error against the kit's table at its grid points is at most 25%.

| cell | constrained pin | timing_type | related_pin | kind | size (related x constrained) | points bisected | transients | worst midpoint error of the 3x3 start grid (ps) | worst held-out error (ps) | at related_pin_transition, constrained_pin_transition (ps) | median error against the kit (%) | written to the Liberty |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D fall | setup_falling | GATE fall | switch | 9x9 | 244 | 2620 | 29.9 | 1.20 | 352.1, 466.9 | 8.0 | yes |
| sky130_fd_sc_hd__dlxtp_1 | D fall | hold_falling | GATE fall | stay | 9x8 | 231 | 2263 | 28.6 | 1.20 | 352.1, 294.7 | 13.6 | yes |
| sky130_fd_sc_hd__dlxtp_1 | D rise | setup_falling | GATE fall | switch | 8x9 | 214 | 2223 | 15.1 | 1.00 | 1040.8, 1500.0 | 39.6 | no: median error 39.6% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlxtp_1 | D rise | hold_falling | GATE fall | stay | 9x9 | 236 | 2213 | 15.9 | 0.80 | 10.0, 28.7 | 45.5 | no: median error 45.5% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlclkp_4 | GATE fall | setup_rising | CLK rise | stay | 10x8 | 223 | 2133 | 24.6 | 1.20 | 1500.0, 47.5 | 15.6 | yes |
| sky130_fd_sc_hd__dlclkp_4 | GATE fall | hold_rising | CLK rise | switch | 9x8 | 206 | 2181 | 24.0 | 1.20 | 1500.0, 47.5 | 12.9 | yes |
| sky130_fd_sc_hd__dlclkp_4 | GATE rise | setup_rising | CLK rise | switch | 10x9 | 270 | 2861 | 26.4 | 1.60 | 352.1, 1500.0 | 25.8 | no: median error 25.8% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlclkp_4 | GATE rise | hold_rising | CLK rise | stay | 7x9 | 202 | 1924 | 22.8 | 2.40 | 28.7, 10.0 | 28.0 | no: median error 28.0% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlxtn_2 | D fall | setup_rising | GATE_N rise | switch | 9x9 | 243 | 2538 | 20.2 | 1.80 | 179.9, 28.7 | 14.0 | yes |
| sky130_fd_sc_hd__dlxtn_2 | D fall | hold_rising | GATE_N rise | stay | 9x9 | 240 | 2288 | 21.3 | 1.00 | 179.9, 1500.0 | 11.8 | yes |
| sky130_fd_sc_hd__dlxtn_2 | D rise | setup_rising | GATE_N rise | switch | 10x8 | 245 | 2576 | 22.9 | 1.00 | 352.1, 10.0 | 26.2 | no: median error 26.2% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlxtn_2 | D rise | hold_rising | GATE_N rise | stay | 10x9 | 263 | 2495 | 22.6 | 1.00 | 1500.0, 28.7 | 28.3 | no: median error 28.3% against the kit's table, over 25% |
| sky130_fd_sc_hd__sdlclkp_2 | GATE fall | setup_rising when `!SCE` | CLK rise | stay | 12x10 | 333 | 3192 | 34.7 | 1.40 | 1270.4, 28.7 | 16.2 | yes |
| sky130_fd_sc_hd__sdlclkp_2 | GATE fall | hold_rising when `!SCE` | CLK rise | switch | 12x9 | 296 | 3114 | 38.3 | 2.40 | 352.1, 47.5 | 16.3 | yes |
| sky130_fd_sc_hd__sdlclkp_2 | GATE rise | setup_rising when `!SCE` | CLK rise | switch | 8x10 | 244 | 2560 | 26.1 | 1.60 | 1040.8, 1500.0 | 27.4 | no: median error 27.4% against the kit's table, over 25% |
| sky130_fd_sc_hd__sdlclkp_2 | GATE rise | hold_rising when `!SCE` | CLK rise | stay | 8x9 | 222 | 2071 | 23.4 | 2.00 | 28.7, 10.0 | 28.6 | no: median error 28.6% against the kit's table, over 25% |
| sky130_fd_sc_hd__sdlclkp_2 | SCE fall | setup_rising when `!GATE` | CLK rise | stay | 8x8 | 210 | 2075 | 26.4 | 1.80 | 28.7, 1500.0 | 13.9 | yes |
| sky130_fd_sc_hd__sdlclkp_2 | SCE fall | hold_rising when `!GATE` | CLK rise | switch | 7x8 | 170 | 1879 | 30.1 | 2.40 | 47.5, 1500.0 | 14.6 | yes |
| sky130_fd_sc_hd__sdlclkp_2 | SCE rise | setup_rising when `!GATE` | CLK rise | switch | 9x10 | 257 | 2669 | 28.6 | 1.20 | 10.0, 352.1 | 28.7 | no: median error 28.7% against the kit's table, over 25% |
| sky130_fd_sc_hd__sdlclkp_2 | SCE rise | hold_rising when `!GATE` | CLK rise | stay | 9x10 | 257 | 2379 | 25.7 | 1.60 | 179.9, 1500.0 | 26.6 | no: median error 26.6% against the kit's table, over 25% |

Every pulse-width table of the records is listed with its bisected points and their ngspice transients, confirmations included. A table is written to the Liberty on the same terms as a setup or hold table, as the rise_constraint of a min_pulse_width group for a high pulse and as the fall_constraint for a low one. It is written as a scalar of its greatest value when every value lies within 3.0 ps of that. Each of our widths stands beside the kit's, from the kit's min_pulse_width table of the same pin and level in its `sky130_fd_sc_hd__tt_025C_1v80.lib`, interpolated linearly in related_pin_transition. The kit's value reads none where the kit has no such table and outside where the slew lies outside its index.

| cell | pin | level | cases | points bisected | transients | worst held-out error (ps) | at related_pin_transition (ps) | median error against the kit (%) | written to the Liberty | width at related_pin_transition (ps), ours / kit's |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | GATE | high | D=0 GATE=0 buf_Q=1; D=1 GATE=0 buf_Q=0 | 20 | 253 | 0.60 | 28.7 | 36.6 | no: median error 36.6% against the kit's table, over 25% | 10.0: 114.5 / 177.5; 66.2: 111.0 / 252.7; 122.5: 204.1 / 328.0; 1500.0: 2500.0 / 2500.0 |
| sky130_fd_sc_hd__dlclkp_4 | CLK | low | GATE=0 CLK=1 m0=1; GATE=1 CLK=1 m0=0 | 24 | 308 | 1.07 | 19.4 | 11.6 | yes | 10.0: 150.4 / 135.2; 38.1: 154.9 / 175.3; 66.2: 168.2 / 215.4; 122.5: 204.1 / 295.5; 1500.0: 2500.0 / 2500.0 |
| sky130_fd_sc_hd__dlxtn_2 | GATE_N | low | D=0 GATE_N=1 buf_Q=1; D=1 GATE_N=1 buf_Q=0 | 28 | 343 | 0.67 | 28.7 | 28.2 | no: median error 28.2% against the kit's table, over 25% | 10.0: 168.8 / 146.7; 66.2: 172.8 / 225.5; 94.4: 177.8 / 264.9; 108.4: 180.7 / 284.6; 122.5: 204.1 / 304.3; 1500.0: 2500.0 / 2500.0 |
| sky130_fd_sc_hd__sdlclkp_2 | CLK | low | SCE=0 GATE=0 CLK=1 m0=0; SCE=0 GATE=1 CLK=1 m0=1 | 36 | 423 | 0.40 | 19.4 | 31.2 | no: median error 31.2% against the kit's table, over 25% | 10.0: 128.1 / 131.6; 38.1: 130.1 / 171.9; 66.2: 143.8 / 212.1; 94.4: 162.8 / 252.4; 101.4: 169.0 / 262.5; 108.4: 180.7 / 272.5; 122.5: 204.1 / 292.7; 1500.0: 2500.0 / 2500.0 |

The worst held-out error over the 20 setup, hold or clock-gating tables and 4 pulse-width tables with held-out points is 2.40 ps, within the bound of 3.0 ps, in sky130_fd_sc_hd__sdlclkp_2 SCE fall_constraint hold_rising related_pin CLK when !GATE at related_pin_transition 47.5 ps, constrained_pin_transition 1500.0 ps. The tables of sky130_fd_sc_hd__sdlclkp_2 were written by commit e75b80a on CPUs 0-7 (8 workers), 2026-12-21 15:32:36 UTC.

Constraint tables written to the Liberty: 11 (10 setup, hold or clock-gating tables and 1 pulse-width table), worst held-out error 2.40 ps, within the bound of 3.0 ps, in sky130_fd_sc_hd__sdlclkp_2 SCE fall_constraint hold_rising related_pin CLK when !GATE; 13 tables left out (10 setup, hold or clock-gating tables and 3 pulse-width tables).

signoff's report `build/signoff/catra/report.json` of `make library` gives a median error of 13.7% against the kit's tt constraint tables (kit_median_error_tt_constraints_pct), within the goal of at most 25%.

## Pins

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) | max_capacitance (fF) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D | 1.331 | 1.331 | 1.330 | |
| sky130_fd_sc_hd__dlxtp_1 | GATE | 1.330 | 1.331 | 1.330 | |
| sky130_fd_sc_hd__dlxtp_1 | Q | | | | 142.4 |
| sky130_fd_sc_hd__dlclkp_4 | GATE | 1.283 | 1.286 | 1.280 | |
| sky130_fd_sc_hd__dlclkp_4 | CLK | 3.339 | 3.352 | 3.327 | |
| sky130_fd_sc_hd__dlclkp_4 | GCLK | | | | 567.9 |
| sky130_fd_sc_hd__dlxtn_2 | D | 1.330 | 1.330 | 1.330 | |
| sky130_fd_sc_hd__dlxtn_2 | GATE_N | 1.330 | 1.331 | 1.330 | |
| sky130_fd_sc_hd__dlxtn_2 | Q | | | | 284.7 |
| sky130_fd_sc_hd__sdlclkp_2 | SCE | 1.314 | 1.310 | 1.318 | |
| sky130_fd_sc_hd__sdlclkp_2 | GATE | 1.331 | 1.331 | 1.331 | |
| sky130_fd_sc_hd__sdlclkp_2 | CLK | 2.630 | 2.637 | 2.622 | |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK | | | | 284.0 |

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

Every delay, slew and constraint entry of the written arcs, against the kit's table at our grid point, from `build/signoff/catra/models/reference.tt.csv`. `catra gate` bounds each arc type's median at 25%. The medians of the delays alone and the slews alone are given beside it and are not gated.

| timing_type | entries | cells | median (%) | delays alone (%) | slews alone (%) |
|---|---|---|---|---|---|
| combinational | 1856 | 4 | 13.1 | 13.6 | 12.4 |
| falling_edge | 196 | 1 | 18.3 | 22.1 | 11.4 |
| hold_falling | 72 | 1 | 13.6 |  |  |
| hold_rising | 317 | 3 | 14.1 |  |  |
| min_pulse_width | 5 | 1 | 11.6 |  |  |
| rising_edge | 196 | 1 | 23.5 | 30.7 | 12.5 |
| setup_falling | 81 | 1 | 8.0 |  |  |
| setup_rising | 345 | 3 | 15.3 |  |  |

The gate left no cell out: every arc type's median over every cell is within 25%.

Histograms of the error in percent, in 5% bins (PNG plots of the same in `build/plots`, kit-combinational.png, kit-falling_edge.png, kit-hold_falling.png, kit-hold_rising.png, kit-min_pulse_width.png, kit-rising_edge.png, kit-setup_falling.png, kit-setup_rising.png):

combinational, 1856 entries:

```
      0 to 5 %    238  ###################
     5 to 10 %    375  ##############################
    10 to 15 %    499  ########################################
    15 to 20 %    322  ##########################
    20 to 25 %    243  ###################
    25 to 30 %    101  ########
    30 to 35 %     34  ###
    35 to 40 %     26  ##
    40 to 45 %      5  
    45 to 50 %      4  
 50 and over %      9  #
```

falling_edge, 196 entries:

```
      0 to 5 %     25  ##########################
     5 to 10 %     31  #################################
    10 to 15 %     29  ###############################
    15 to 20 %     25  ##########################
    20 to 25 %     38  ########################################
    25 to 30 %     28  #############################
    30 to 35 %     20  #####################
    35 to 40 %      0  
    40 to 45 %      0  
    45 to 50 %      0  
 50 and over %      0  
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

hold_rising, 317 entries:

```
      0 to 5 %     61  ########################################
     5 to 10 %     53  ###################################
    10 to 15 %     54  ###################################
    15 to 20 %     41  ###########################
    20 to 25 %     30  ####################
    25 to 30 %     15  ##########
    30 to 35 %     11  #######
    35 to 40 %      9  ######
    40 to 45 %      8  #####
    45 to 50 %      2  #
 50 and over %     33  ######################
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

setup_rising, 345 entries:

```
      0 to 5 %     66  ######################################
     5 to 10 %     42  ########################
    10 to 15 %     62  ####################################
    15 to 20 %     69  ########################################
    20 to 25 %     20  ############
    25 to 30 %     21  ############
    30 to 35 %     19  ###########
    35 to 40 %     10  ######
    40 to 45 %      1  #
    45 to 50 %      3  ##
 50 and over %     32  ###################
```

## Against the kit by table

signoff's `reference` check, status pass, gives a median error of 13.7% against the kit's tt tables (tt/plain: 13.67 % (at most 25), the median of 2248 entries; sky130_fd_sc_hd__dlxtp_1 is furthest, at 19.7%).

| cell | timing_type | table | entries | median error against the kit (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_4 | combinational | cell_fall | 188 | 14.2 |
| sky130_fd_sc_hd__dlclkp_4 | combinational | cell_rise | 56 | 14.6 |
| sky130_fd_sc_hd__dlclkp_4 | combinational | fall_transition | 188 | 18.4 |
| sky130_fd_sc_hd__dlclkp_4 | combinational | rise_transition | 56 | 17.0 |
| sky130_fd_sc_hd__dlclkp_4 | hold_rising | fall_constraint | 72 | 12.9 |
| sky130_fd_sc_hd__dlclkp_4 | min_pulse_width | fall_constraint | 5 | 11.6 |
| sky130_fd_sc_hd__dlclkp_4 | setup_rising | fall_constraint | 80 | 15.6 |
| sky130_fd_sc_hd__dlxtn_2 | combinational | cell_fall | 49 | 17.8 |
| sky130_fd_sc_hd__dlxtn_2 | combinational | cell_rise | 49 | 24.8 |
| sky130_fd_sc_hd__dlxtn_2 | combinational | fall_transition | 49 | 14.2 |
| sky130_fd_sc_hd__dlxtn_2 | combinational | rise_transition | 49 | 6.5 |
| sky130_fd_sc_hd__dlxtn_2 | falling_edge | cell_fall | 49 | 20.0 |
| sky130_fd_sc_hd__dlxtn_2 | falling_edge | cell_rise | 49 | 23.6 |
| sky130_fd_sc_hd__dlxtn_2 | falling_edge | fall_transition | 49 | 14.4 |
| sky130_fd_sc_hd__dlxtn_2 | falling_edge | rise_transition | 49 | 6.8 |
| sky130_fd_sc_hd__dlxtn_2 | hold_rising | fall_constraint | 81 | 11.8 |
| sky130_fd_sc_hd__dlxtn_2 | setup_rising | fall_constraint | 81 | 14.0 |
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
| sky130_fd_sc_hd__sdlclkp_2 | combinational | cell_fall | 299 | 10.1 |
| sky130_fd_sc_hd__sdlclkp_2 | combinational | cell_rise | 189 | 14.1 |
| sky130_fd_sc_hd__sdlclkp_2 | combinational | fall_transition | 299 | 10.4 |
| sky130_fd_sc_hd__sdlclkp_2 | combinational | rise_transition | 189 | 6.1 |
| sky130_fd_sc_hd__sdlclkp_2 | hold_rising | fall_constraint | 164 | 15.4 |
| sky130_fd_sc_hd__sdlclkp_2 | setup_rising | fall_constraint | 184 | 15.4 |
