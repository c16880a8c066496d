# sky130_fd_sc_hd__dlxtp_1 GATE-Q on the extracted netlist

Written by `python -m catra extraction --corner tt sky130_fd_sc_hd__dlxtp_1`. Our delays and transitions are measured on the kit's plain SPICE netlist, and the kit's Liberty was made from netlists extracted from its layout. Here the same delay deck runs at three grid points of the table on both netlists, each edge from the settled start of the characterisation with .nodeset on the switch model's state nets. The extracted netlist names them a_560_47 (a_560_47# in the plain one), a_713_21 (a_713_21# in the plain one). The maximum step comes from the table's least output transition at the point, as in the history report.

The extracted netlist is `build/extracted/sky130_fd_sc_hd__dlxtp_1.spice`, as `signoff extract signoff/ci.toml sky130_fd_sc_hd__dlxtp_1` writes it. Simulated by commit dead37a on CPUs 2-7 (2 workers), 2026-12-21 03:59:19 UTC. Table values from the tables written by commit dead37a on CPUs 2-7 (6 workers), 2026-12-21 03:48:06 UTC. Kit values are the kit_ps column of signoff's `build/signoff/ci/models/reference.tt.csv`, at our grid point.

| grid point | table | plain (ps) | extracted (ps) | kit (ps) | extracted minus plain (%) |
|---|---|---|---|---|---|
| 10.0 ps, 0.50 fF | cell_rise | 182.51 | 278.49 | 272.74 | +52.6 |
| 10.0 ps, 0.50 fF | cell_fall | 145.88 | 257.94 | 240.89 | +76.8 |
| 10.0 ps, 0.50 fF | rise_transition | 14.94 | 25.77 | 23.48 | +72.5 |
| 10.0 ps, 0.50 fF | fall_transition | 10.77 | 17.92 | 16.75 | +66.3 |
| 122.5 ps, 8.44 fF | cell_rise | 275.29 | 378.88 | 367.59 | +37.6 |
| 122.5 ps, 8.44 fF | cell_fall | 212.60 | 333.31 | 317.08 | +56.8 |
| 122.5 ps, 8.44 fF | rise_transition | 95.76 | 104.90 | 92.14 | +9.5 |
| 122.5 ps, 8.44 fF | fall_transition | 42.94 | 49.95 | 50.70 | +16.3 |
| 1500.0 ps, 142.38 fF | cell_rise | 1321.66 | 1498.45 | 1395.81 | +13.4 |
| 1500.0 ps, 142.38 fF | cell_fall | 685.13 | 888.30 | 911.76 | +29.7 |
| 1500.0 ps, 142.38 fF | rise_transition | 1499.99 | 1508.58 | 1329.78 | +0.6 |
| 1500.0 ps, 142.38 fF | fall_transition | 605.16 | 608.87 | 634.46 | +0.6 |

Extracted minus plain lies between +0.6% (rise_transition at 1500.0 ps, 142.38 fF) and +76.8% (cell_fall at 10.0 ps, 0.50 fF). Over these rows the median error against the kit is 25.0% on the plain netlist and 6.1% on the extracted one. The plain run differs from the stored table by at most 0.000 ps (cell_rise at 10.0 ps, 0.50 fF).
