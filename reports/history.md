# History of the start state

Written by `python -m catra history --corner tt sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4`. Every measured edge of the tables starts from the operating point of its state, with the stored value picked by .nodeset. For the middle grid point of every delay and constraint table, the same edge is run again after the earlier rule's set-up walk (the moves from the all-x start, each side state in turn in one transient) and set beside the table's settled value.

Settled values from the tables written by commit 198702d on CPUs 2-7 (6 workers), 2026-12-21 01:20:34 UTC. Walked values run by commit 198702d on CPUs 2-7 (6 workers), 2026-12-21 01:37:03 UTC.

| cell | table | quantity | point | settled (ps) | after the walk (ps) | walk minus settled (ps) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D_fall_setup_falling | fall_constraint | 466.9 ps, 466.9 ps | 25.03 | 25.00 | -0.03 |
| sky130_fd_sc_hd__dlxtp_1 | D_fall_hold_falling | fall_constraint | 466.9 ps, 466.9 ps | -21.66 | -21.88 | -0.21 |
| sky130_fd_sc_hd__dlxtp_1 | D_rise_setup_falling | rise_constraint | 294.7 ps, 466.9 ps | 125.88 | 124.22 | -1.66 |
| sky130_fd_sc_hd__dlxtp_1 | D_rise_hold_falling | rise_constraint | 294.7 ps, 466.9 ps | -115.86 | -114.06 | +1.79 |
| sky130_fd_sc_hd__dlclkp_4 | GATE_fall_setup_rising | fall_constraint | 466.9 ps, 639.0 ps | 231.56 | 225.78 | -5.78 |
| sky130_fd_sc_hd__dlclkp_4 | GATE_fall_hold_rising | fall_constraint | 294.7 ps, 639.0 ps | -227.29 | -221.48 | +5.80 |
| sky130_fd_sc_hd__dlclkp_4 | GATE_rise_setup_rising | rise_constraint | 466.9 ps, 466.9 ps | 137.40 | 137.50 | +0.10 |
| sky130_fd_sc_hd__dlclkp_4 | GATE_rise_hold_rising | rise_constraint | 294.7 ps, 466.9 ps | -93.24 | -92.97 | +0.27 |
| sky130_fd_sc_hd__dlxtp_1 | D to Q | cell_rise | 122.5 ps, 8.44 fF | 298.92 | 297.26 | -1.66 |
| sky130_fd_sc_hd__dlxtp_1 | D to Q | rise_transition | 122.5 ps, 8.44 fF | 95.76 | 95.75 | -0.01 |
| sky130_fd_sc_hd__dlxtp_1 | D to Q | cell_fall | 122.5 ps, 8.44 fF | 222.43 | 221.29 | -1.13 |
| sky130_fd_sc_hd__dlxtp_1 | D to Q | fall_transition | 122.5 ps, 8.44 fF | 42.89 | 42.88 | -0.01 |
| sky130_fd_sc_hd__dlxtp_1 | GATE to Q | cell_rise | 122.5 ps, 8.44 fF | 275.29 | 279.78 | +4.49 |
| sky130_fd_sc_hd__dlxtp_1 | GATE to Q | rise_transition | 122.5 ps, 8.44 fF | 95.76 | 95.76 | -0.00 |
| sky130_fd_sc_hd__dlxtp_1 | GATE to Q | cell_fall | 122.5 ps, 8.44 fF | 212.60 | 213.67 | +1.07 |
| sky130_fd_sc_hd__dlxtp_1 | GATE to Q | fall_transition | 122.5 ps, 8.44 fF | 42.94 | 42.93 | -0.02 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when !GATE | cell_fall | 650.7 ps, 26.25 fF | 412.13 | 412.14 | +0.00 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when !GATE | fall_transition | 650.7 ps, 26.25 fF | 59.38 | 59.32 | -0.07 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when GATE | cell_rise | 282.3 ps, 16.85 fF | 202.60 | 201.87 | -0.73 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when GATE | rise_transition | 282.3 ps, 16.85 fF | 63.03 | 63.08 | +0.04 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when GATE | cell_fall | 282.3 ps, 16.85 fF | 258.47 | 258.47 | -0.00 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when GATE | fall_transition | 282.3 ps, 16.85 fF | 39.36 | 39.36 | +0.00 |

The largest difference is +5.80 ps, in sky130_fd_sc_hd__dlclkp_4 GATE_fall_hold_rising fall_constraint.

## Second method

At the same middle grid point of every constraint table, the skew is stepped by 1 ps over 6 ps either side of the table's value, each skew a plain transient from the settled start, judged in Python by the pass test of the bisection. The least passing skew must lie within 1 ps of the table.

| cell | table | point | table (ps) | least passing skew of the scan (ps) | difference (ps) | agrees |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D_fall_setup_falling | 466.9 ps, 466.9 ps | 25.03 | 25.0 | -0.03 | yes |
| sky130_fd_sc_hd__dlxtp_1 | D_fall_hold_falling | 466.9 ps, 466.9 ps | -21.66 | -21.0 | +0.66 | yes |
| sky130_fd_sc_hd__dlxtp_1 | D_rise_setup_falling | 294.7 ps, 466.9 ps | 125.88 | 126.0 | +0.12 | yes |
| sky130_fd_sc_hd__dlxtp_1 | D_rise_hold_falling | 294.7 ps, 466.9 ps | -115.86 | -116.0 | -0.14 | yes |
| sky130_fd_sc_hd__dlclkp_4 | GATE_fall_setup_rising | 466.9 ps, 639.0 ps | 231.56 | 232.0 | +0.44 | yes |
| sky130_fd_sc_hd__dlclkp_4 | GATE_fall_hold_rising | 294.7 ps, 639.0 ps | -227.29 | -227.0 | +0.29 | yes |
| sky130_fd_sc_hd__dlclkp_4 | GATE_rise_setup_rising | 466.9 ps, 466.9 ps | 137.40 | 138.0 | +0.60 | yes |
| sky130_fd_sc_hd__dlclkp_4 | GATE_rise_hold_rising | 294.7 ps, 466.9 ps | -93.24 | -93.0 | +0.24 | yes |
