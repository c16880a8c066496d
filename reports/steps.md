# Step study

Written by `python -m catra steps --corner tt sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4` (run 5fe3675, 2026-12-20 19:05:02 UTC). At each grid corner of every table, the step rule (the smaller of the input ramp and the output transition, at most the cap) is run at its step and at half of it, and once at a fixed step of 0.25 ps. A cap passes when halving moves no delay or transition by 0.2 ps or more at any corner.

| cap (ps) | worst change under halving (ps) | worst distance from the fine step (ps) | verdict |
|---|---|---|---|
| 10 | 0.129 | 0.153 | passes |
| 15 | 0.097 | 0.134 | passes |
| 20 | 0.168 | 0.228 | passes |
| 30 | 0.389 | 0.518 | fails |

The loosest passing cap is 20 ps.

| cell | table | slew (ps) | load (fF) | halving at 10 ps | halving at 15 ps | halving at 20 ps | halving at 30 ps |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D to Q | 10.0 | 0.50 | 0.016 | 0.009 | 0.009 | 0.009 |
| sky130_fd_sc_hd__dlxtp_1 | D to Q | 10.0 | 142.38 | 0.044 | 0.097 | 0.118 | 0.118 |
| sky130_fd_sc_hd__dlxtp_1 | D to Q | 1500.0 | 0.50 | 0.023 | 0.022 | 0.022 | 0.022 |
| sky130_fd_sc_hd__dlxtp_1 | D to Q | 1500.0 | 142.38 | 0.045 | 0.093 | 0.165 | 0.389 |
| sky130_fd_sc_hd__dlxtp_1 | GATE to Q | 10.0 | 0.50 | 0.003 | 0.002 | 0.002 | 0.002 |
| sky130_fd_sc_hd__dlxtp_1 | GATE to Q | 10.0 | 142.38 | 0.044 | 0.096 | 0.120 | 0.120 |
| sky130_fd_sc_hd__dlxtp_1 | GATE to Q | 1500.0 | 0.50 | 0.020 | 0.025 | 0.025 | 0.025 |
| sky130_fd_sc_hd__dlxtp_1 | GATE to Q | 1500.0 | 142.38 | 0.044 | 0.097 | 0.168 | 0.359 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when !GATE | 10.0 | 0.50 | 0.002 | 0.001 | 0.000 | 0.000 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when !GATE | 10.0 | 567.91 | 0.041 | 0.096 | 0.118 | 0.118 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when !GATE | 1500.0 | 0.50 | 0.023 | 0.049 | 0.088 | 0.062 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when !GATE | 1500.0 | 567.91 | 0.039 | 0.079 | 0.129 | 0.216 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when GATE | 10.0 | 0.50 | 0.002 | 0.004 | 0.001 | 0.001 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when GATE | 10.0 | 567.91 | 0.036 | 0.085 | 0.108 | 0.108 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when GATE | 1500.0 | 0.50 | 0.048 | 0.083 | 0.089 | 0.061 |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK when GATE | 1500.0 | 567.91 | 0.129 | 0.069 | 0.139 | 0.293 |
