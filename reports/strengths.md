# Strength rule of the switch model

Written by `python -m catra calibration-report --corner tt` from the record of `catra calibrate` in build/models. Each calibration fight holds a pull-up of p switches from VPWR and a pull-down of n switches from VGND, every switch closed, and ngspice reads the net between them at the operating point of the tt corner (VDD 1.8 V): 1 above 90% of VDD, 0 below 10%, X between. The rule gives the level whose best path is at least the win ratio times as strong as the other's, with n switches counted at the mobility ratio times their W/L, and X otherwise.

| ratio | committed in catra.switchlevel | chosen from this run |
|---|---|---|
| mobility (n over p) | 5.66 | 5.657 |
| win | 4.76 | 4.757 |

The rule reads a fight as 0 up to a pull-up over pull-down ratio by W/L of 1.189 (mobility over win ratio) and as 1 from 26.909 (their product). Each boundary sits midway, on a log scale, across the gap that leaves no fight at a wrong level and the fewest at X.

40 of 44 fights resolve as ngspice does, 4 are left at X where ngspice reads a level (listed misses, each with a row in signoff/pending), and 0 take a wrong level. Simulated by commit cd82ab4 on CPUs 0-1 (1 worker), 2026-12-20 21:25:13 UTC.

| fight | pull-up | pull-down | ratio by W/L | volts | ngspice | rule | |
|---|---|---|---|---|---|---|---|
| sdfxtp_4-clock-overlap | X28 p 0.42/0.15 + X16 p 0.42/0.15 + X9 p 0.42/0.15 | X20 n 0.64/0.15 | 0.219 | 0.0239 | 0 | 0 | agrees |
| sdlclkp_2-matched | X16 p 0.64/0.15 + X22 p 0.64/0.15 | X21 n 0.42/0.15 | 0.762 | 0.0973 | 0 | 0 | agrees |
| sdlclkp_2-ratioed | X16 p 0.64/0.15 + X22 p 0.64/0.15 | X21 n 0.42/4 | 20.317 | 1.5908 | x | x | agrees |
| smallest-pair | P p 0.42/0.15 | N n 0.42/0.15 | 1.000 | 0.1375 | 0 | 0 | agrees |
| p-width-x1.41 | P p 0.59397/0.15 | N n 0.42/0.15 | 1.414 | 0.2020 | x | x | agrees |
| n-length-x1.41 | P p 0.42/0.15 | N n 0.42/0.212132 | 1.414 | 0.1684 | 0 | x | miss |
| n-width-x1.41 | P p 0.42/0.15 | N n 0.59397/0.15 | 0.707 | 0.0927 | 0 | 0 | agrees |
| p-length-x1.41 | P p 0.42/0.212132 | N n 0.42/0.15 | 0.707 | 0.1112 | 0 | 0 | agrees |
| p-width-x2.00 | P p 0.84/0.15 | N n 0.42/0.15 | 2.000 | 0.3077 | x | x | agrees |
| n-length-x2.00 | P p 0.42/0.15 | N n 0.42/0.3 | 2.000 | 0.2163 | x | x | agrees |
| n-width-x2.00 | P p 0.42/0.15 | N n 0.84/0.15 | 0.500 | 0.0576 | 0 | 0 | agrees |
| p-length-x2.00 | P p 0.42/0.3 | N n 0.42/0.15 | 0.500 | 0.0779 | 0 | 0 | agrees |
| p-width-x2.83 | P p 1.18794/0.15 | N n 0.42/0.15 | 2.828 | 0.5151 | x | x | agrees |
| n-length-x2.83 | P p 0.42/0.15 | N n 0.42/0.424264 | 2.828 | 0.3009 | x | x | agrees |
| n-width-x2.83 | P p 0.42/0.15 | N n 1.18794/0.15 | 0.354 | 0.0381 | 0 | 0 | agrees |
| p-length-x2.83 | P p 0.42/0.424264 | N n 0.42/0.15 | 0.354 | 0.0529 | 0 | 0 | agrees |
| p-width-x4.00 | P p 1.68/0.15 | N n 0.42/0.15 | 4.000 | 1.1010 | x | x | agrees |
| n-length-x4.00 | P p 0.42/0.15 | N n 0.42/0.6 | 4.000 | 0.4333 | x | x | agrees |
| n-width-x4.00 | P p 0.42/0.15 | N n 1.68/0.15 | 0.250 | 0.0262 | 0 | 0 | agrees |
| p-length-x4.00 | P p 0.42/0.6 | N n 0.42/0.15 | 0.250 | 0.0367 | 0 | 0 | agrees |
| p-width-x5.66 | P p 2.37588/0.15 | N n 0.42/0.15 | 5.657 | 1.4072 | x | x | agrees |
| n-length-x5.66 | P p 0.42/0.15 | N n 0.42/0.848528 | 5.657 | 0.6384 | x | x | agrees |
| n-width-x5.66 | P p 0.42/0.15 | N n 2.37588/0.15 | 0.177 | 0.0182 | 0 | 0 | agrees |
| p-length-x5.66 | P p 0.42/0.848528 | N n 0.42/0.15 | 0.177 | 0.0262 | 0 | 0 | agrees |
| p-width-x8.00 | P p 3.36/0.15 | N n 0.42/0.15 | 8.000 | 1.5497 | x | x | agrees |
| n-length-x8.00 | P p 0.42/0.15 | N n 0.42/1.2 | 8.000 | 1.0299 | x | x | agrees |
| n-width-x8.00 | P p 0.42/0.15 | N n 3.36/0.15 | 0.125 | 0.0127 | 0 | 0 | agrees |
| p-length-x8.00 | P p 0.42/1.2 | N n 0.42/0.15 | 0.125 | 0.0185 | 0 | 0 | agrees |
| p-width-x11.31 | P p 4.75176/0.15 | N n 0.42/0.15 | 11.314 | 1.6342 | 1 | x | miss |
| n-length-x11.31 | P p 0.42/0.15 | N n 0.42/1.69706 | 11.314 | 1.3633 | x | x | agrees |
| n-width-x11.31 | P p 0.42/0.15 | N n 4.75176/0.15 | 0.088 | 0.0088 | 0 | 0 | agrees |
| p-length-x11.31 | P p 0.42/1.69706 | N n 0.42/0.15 | 0.088 | 0.0130 | 0 | 0 | agrees |
| p-width-x16.00 | P p 6.72/0.15 | N n 0.42/0.15 | 16.000 | 1.6880 | 1 | x | miss |
| n-length-x16.00 | P p 0.42/0.15 | N n 0.42/2.4 | 16.000 | 1.5176 | x | x | agrees |
| n-width-x16.00 | P p 0.42/0.15 | N n 6.72/0.15 | 0.062 | 0.0062 | 0 | 0 | agrees |
| p-length-x16.00 | P p 0.42/2.4 | N n 0.42/0.15 | 0.062 | 0.0091 | 0 | 0 | agrees |
| p-width-x22.63 | P p 9.50352/0.15 | N n 0.42/0.15 | 22.627 | 1.7224 | 1 | x | miss |
| n-length-x22.63 | P p 0.42/0.15 | N n 0.42/3.39411 | 22.627 | 1.6095 | x | x | agrees |
| n-width-x22.63 | P p 0.42/0.15 | N n 9.50352/0.15 | 0.044 | 0.0044 | 0 | 0 | agrees |
| p-length-x22.63 | P p 0.42/3.39411 | N n 0.42/0.15 | 0.044 | 0.0063 | 0 | 0 | agrees |
| p-width-x32.00 | P p 13.44/0.15 | N n 0.42/0.15 | 32.000 | 1.7458 | 1 | 1 | agrees |
| n-length-x32.00 | P p 0.42/0.15 | N n 0.42/4.8 | 32.000 | 1.6690 | 1 | 1 | agrees |
| n-width-x32.00 | P p 0.42/0.15 | N n 13.44/0.15 | 0.031 | 0.0031 | 0 | 0 | agrees |
| p-length-x32.00 | P p 0.42/4.8 | N n 0.42/0.15 | 0.031 | 0.0044 | 0 | 0 | agrees |

Where the kit's fights happen:

- sdfxtp_4-clock-overlap (sky130_fd_sc_hd__sdfxtp_4): a_1099_183# for one unit step of a rising clock, while both clock phases are low
- sdlclkp_2-matched (sky130_fd_sc_hd__sdlclkp_2): a_27_47# with GATE=0 and SCE=1 in a copy whose X16 takes GATE for its gate
- sdlclkp_2-ratioed (sky130_fd_sc_hd__sdlclkp_2): a_27_47# with GATE=0 and SCE=1 in a copy whose X16 takes GATE for its gate and whose X21 is 4 um long
