# Cost per point beside signoff's transient

Written by `python -m catra cost sky130_fd_sc_hd__dlxtp_1` in the run of commit 6c0d38f on CPUs 3, 2026-12-20 19:28:18 UTC, with ngspice-45. Every deck ran once to be checked, then 7 timed rounds ran the decks one after another in the order of the tables below, one ngspice process at a time. Figures are CPU seconds (user and system) of the ngspice process, with the median, least and greatest over the rounds. Per-point figures and ratios are taken within a round.

## Model load

A load deck holds a deck's circuit with a control script that only solves the operating point.

| model load | median (s) | min (s) | max (s) |
|---|---|---|---|
| section lines, catra deck | 0.359 | 0.273 | 0.448 |
| own lines, signoff deck | 0.284 | 0.265 | 0.446 |
| `.lib sky130.lib.spice tt`, catra deck | 6.410 | 5.742 | 8.287 |

## Per point

A point costs the deck less its model load, divided by the deck's transients.

| deck | transients | simulated (ns) | whole deck (s) | per point (s) | per simulated ns (s) |
|---|---|---|---|---|---|
| catra | 11 | 43.9 | 1.994 | 0.1547 | 0.0387 |
| signoff | 15 | 111.8 | 1.560 | 0.0863 | 0.0116 |

| per point | median (s) | min (s) | max (s) |
|---|---|---|---|
| catra | 0.1547 | 0.1354 | 0.2018 |
| signoff | 0.0863 | 0.0707 | 0.1025 |

## Ratios

| ratio | median | min | max |
|---|---|---|---|
| catra over signoff, per point | 2.12 | 1.32 | 2.35 |
| catra over signoff, per model load | 1.01 | 0.98 | 1.41 |
| `.lib` over the section lines | 18.49 | 15.15 | 22.49 |

## Points

Each transient of signoff's deck is played through the cell's function. A transient is paired when exactly one input edge in its saved window moves exactly one output, no input edge follows it, and the state before the edge is one of our side states of that arc. Our point has the same arc, side state, input slew and load, with our own stimulus and step rule. Signoff's deck runs all its transients, so its per-point figure counts the ones left out too.

| transient | arc | slew (ps) | load (fF) | signoff stop (ns) | catra stop (ns) | signoff max step (ps) | catra max step (ps) |
|---|---|---|---|---|---|---|---|
| 0 | D fall to Q fall | 50.00 | 0.500 | 2.21 | 2.03 | 108.3 | 10.00 |
| 1 | D rise to Q rise | 50.00 | 0.500 | 2.21 | 1.43 | 108.3 | 10.00 |
| 6 | GATE rise to Q rise | 50.00 | 0.500 | 8.17 | 2.63 | 108.3 | 10.00 |
| 7 | D fall to Q fall | 10.00 | 55.511 | 5.57 | 6.60 | 273.0 | 10.00 |
| 8 | D fall to Q fall | 466.53 | 0.891 | 3.60 | 2.75 | 177.8 | 10.00 |
| 9 | D rise to Q rise | 23.05 | 3.289 | 2.12 | 1.62 | 103.8 | 10.00 |
| 10 | D rise to Q rise | 16.53 | 38.577 | 4.17 | 4.58 | 204.7 | 10.00 |
| 11 | GATE rise to Q fall | 53.13 | 8.438 | 8.18 | 3.90 | 108.9 | 10.00 |
| 12 | GATE rise to Q fall | 16.53 | 98.948 | 35.99 | 11.47 | 451.9 | 10.00 |
| 13 | GATE rise to Q rise | 650.74 | 0.500 | 10.17 | 3.63 | 208.5 | 10.00 |
| 14 | GATE rise to Q rise | 202.39 | 5.863 | 8.67 | 3.33 | 133.7 | 10.00 |

Left out of the pairing:

| transient | reason |
|---|---|
| 2 | no output moves in the saved window |
| 3 | no output moves in the saved window |
| 4 | no output moves in the saved window |
| 5 | no output moves in the saved window |

## Decks

The model files of signoff's deck are those that the section lines of our deck reach. Its netlist copy has the lines of our netlist view with its nets renamed one to one. Signoff's decks ran with its own start-up file (`build/signoff/ci/spice/.spiceinit`), ours with catra's. By the logs, our deck solves with SPARSE 1.3 and signoff's with KLU.

| run | deck |
|---|---|
| catra deck | `build/cost/sky130_fd_sc_hd__dlxtp_1/tt/catra/deck.sp` |
| signoff deck | `build/signoff/ci/models/sky130_fd_sc_hd__dlxtp_1/tt/arcs1-0.sp` |
| catra model load (section lines) | `build/cost/sky130_fd_sc_hd__dlxtp_1/tt/catra_load/deck.sp` |
| signoff model load (its own lines) | `build/cost/sky130_fd_sc_hd__dlxtp_1/tt/signoff_load/deck.sp` |
| model load by .lib | `build/cost/sky130_fd_sc_hd__dlxtp_1/tt/lib_load/deck.sp` |
