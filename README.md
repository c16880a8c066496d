# CATRA

CATRA (Cell Arc and Timing-check Race Analysis) is a study of one claim: the arcs and timing checks that a sequential
standard cell needs can be decided from its Verilog model and its transistor netlist before any analog run. It derives
them for clock gates, latches and scan flip-flops of sky130_fd_sc_hd, measures them in ngspice, compares the two, and
writes Liberty that OpenSTA and Yosys read.

This release measures four cells at the tt corner: the latches sky130_fd_sc_hd__dlxtp_1 and sky130_fd_sc_hd__dlxtn_2 (D
to Q and the enable to Q, the setup and hold of D to the closing edge of the enable, and the width of the enable's open
pulse), and the clock gates sky130_fd_sc_hd__dlclkp_4 and sky130_fd_sc_hd__sdlclkp_2 (CLK to GCLK, the clock-gating
setup and hold of GATE, and of SCE where the cell has it, to the rising edge of CLK, and the width of the CLK low
pulse). The CI sample is dlxtp_1 and dlclkp_4. The checks and pulse widths it measures are the ones that the order
analysis predicts, and each is found by bisection inside an ngspice deck, confirmed by two more runs and refined up to
12 points an axis (`doc/measurement.rst`). Every measured edge starts from the operating point of its state, with the
stored value picked by `.nodeset`. A table that misses its 3 ps bound, or whose median error against the kit's table
exceeds 25%, is left out of the Liberty and stands in `signoff/pending`. For all six cells of the study (dlclkp_4, sdlclkp_2, dlxtp_1,
dlxtn_2, sdfxtp_4, sedfxtp_1) it builds a switch-level model from the kit netlist, decides its equivalence with the
kit's Verilog model twice (by exploration and by Yosys `sat`), and plays it back in ngspice over every reachable change
(`doc/models.rst`, `reports/equivalence.md`). The switch model resolves fights by conductance, with a mobility ratio and
a win ratio set from calibration fights run in ngspice (`reports/strengths.md`). On both models of the six cells it
predicts the timing checks from order dependence, the pulse widths from pulses that store, and the module paths with
their unateness, and sets them beside the kit's `specify` blocks (`doc/predictions.rst`, `reports/predictions.md`).
Everything else of the study stands in `signoff/pending`, a row each.

<!-- library contents: written by python -m catra library-report; do not edit -->
The Liberty `catra_tt` of the last `make library` holds 4 cells at the tt corner. Its tables were written by commit e75b80a on 2026-12-21 15:32:36 UTC.

| cell | timing arcs | constraint tables | pulse widths |
|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | 2 (combinational 1, rising_edge 1) | D setup_falling fall_constraint, D hold_falling fall_constraint | none |
| sky130_fd_sc_hd__dlclkp_4 | 2 (combinational 2) | GATE setup_rising fall_constraint, GATE hold_rising fall_constraint | CLK min_pulse_width low |
| sky130_fd_sc_hd__dlxtn_2 | 2 (combinational 1, falling_edge 1) | D setup_rising fall_constraint, D hold_rising fall_constraint | none |
| sky130_fd_sc_hd__sdlclkp_2 | 4 (combinational 4) | GATE setup_rising fall_constraint when !SCE, GATE hold_rising fall_constraint when !SCE, SCE setup_rising fall_constraint when !GATE, SCE hold_rising fall_constraint when !GATE | none |

It leaves out the following, each with its row of `signoff/pending` where one lists it.

| cell, corner or library | row | reason |
|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | `study:constraints:sky130_fd_sc_hd__dlxtp_1/D/setup_falling/rise_constraint` | left out of the Liberty: median error 39.6% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlxtp_1 | `study:constraints:sky130_fd_sc_hd__dlxtp_1/D/hold_falling/rise_constraint` | left out of the Liberty: median error 45.5% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlxtp_1 | `study:constraints:sky130_fd_sc_hd__dlxtp_1/GATE/min_pulse_width/rise_constraint` | left out of the Liberty: median error 36.6% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlclkp_4 | `study:constraints:sky130_fd_sc_hd__dlclkp_4/GATE/setup_rising/rise_constraint` | left out of the Liberty: median error 25.8% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlclkp_4 | `study:constraints:sky130_fd_sc_hd__dlclkp_4/GATE/hold_rising/rise_constraint` | left out of the Liberty: median error 28.0% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlxtn_2 | `study:constraints:sky130_fd_sc_hd__dlxtn_2/D/setup_rising/rise_constraint` | left out of the Liberty: median error 26.2% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlxtn_2 | `study:constraints:sky130_fd_sc_hd__dlxtn_2/D/hold_rising/rise_constraint` | left out of the Liberty: median error 28.3% against the kit's table, over 25% |
| sky130_fd_sc_hd__dlxtn_2 | `study:constraints:sky130_fd_sc_hd__dlxtn_2/GATE_N/min_pulse_width/fall_constraint` | left out of the Liberty: median error 28.2% against the kit's table, over 25% |
| sky130_fd_sc_hd__sdlclkp_2 | `study:constraints:sky130_fd_sc_hd__sdlclkp_2/GATE/setup_rising/rise_constraint/when_!SCE` | left out of the Liberty: median error 27.4% against the kit's table, over 25% |
| sky130_fd_sc_hd__sdlclkp_2 | `study:constraints:sky130_fd_sc_hd__sdlclkp_2/GATE/hold_rising/rise_constraint/when_!SCE` | left out of the Liberty: median error 28.6% against the kit's table, over 25% |
| sky130_fd_sc_hd__sdlclkp_2 | `study:constraints:sky130_fd_sc_hd__sdlclkp_2/SCE/setup_rising/rise_constraint/when_!GATE` | left out of the Liberty: median error 28.7% against the kit's table, over 25% |
| sky130_fd_sc_hd__sdlclkp_2 | `study:constraints:sky130_fd_sc_hd__sdlclkp_2/SCE/hold_rising/rise_constraint/when_!GATE` | left out of the Liberty: median error 26.6% against the kit's table, over 25% |
| sky130_fd_sc_hd__sdlclkp_2 | `study:constraints:sky130_fd_sc_hd__sdlclkp_2/CLK/min_pulse_width/fall_constraint` | left out of the Liberty: median error 31.2% against the kit's table, over 25% |
| ss corner | `ci:liberty:ss/present` | the ss corner is not characterised yet; only tt is built |
| ff corner | `ci:liberty:ff/present` | the ff corner is not characterised yet; only tt is built |
| ss corner | `catra:liberty:ss/present` | the ss corner is not characterised yet; only tt is built |
| ff corner | `catra:liberty:ff/present` | the ff corner is not characterised yet; only tt is built |
| sky130_fd_sc_hd__sdfxtp_4 | `catra:liberty:sky130_fd_sc_hd__sdfxtp_4/tt/present` | not characterised yet; it needs the ff and test_cell groups and its constraints |
| sky130_fd_sc_hd__sedfxtp_1 | `catra:liberty:sky130_fd_sc_hd__sedfxtp_1/tt/present` | not characterised yet; it needs the ff and test_cell groups and its constraints |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | `catra:liberty:sky130_fd_sc_hd__lpflow_inputisolatch_1/tt/present` | planned for the next release, not characterised yet |
| library | `study:liberty:ff-test_cell` | the ff and test_cell groups of the scan flip-flops are not built yet |
| library | `study:liberty:power` | internal_power and leakage_power are not characterised yet; the library holds timing only |
<!-- end of library contents -->

## Commands

| command | what it does |
|---|---|
| `make test` | the tests, the equivalence, playback and predictions of the six cells, then the CI sample characterised with the constraint tables that `.ci/constraint-tables` names, its Liberty written, compared with the kit's tables by arc type and gated, and `signoff run signoff/ci.toml` run whole |
| `make library` | the main job: the equivalence, playback and predictions of the six cells, every built cell characterised and `signoff run signoff/catra.toml` run whole, then a summary of the Liberty (`python -m catra summary`) |
| `make models CELLS=...` | the views of the named cells, the calibration fights of the strength rule (`python -m catra calibrate`), the cells' equivalence decisions and playback (`python -m catra equivalence`), into `build/models/`, and their predicted checks and paths (`python -m catra predictions`), into `build/predictions/`, which `python -m catra characterise` reads for the checks it measures |
| `make report` | `reports/tt.md` from the tables and signoff report of the last `make test`, with the wall-time records in `reports/` |
| `make library-report` | `reports/library-tt.md` from the tables and signoff report (`build/signoff/catra/report.json`) of the last `make library`, and the table of the library's contents above, between its two marker lines, generated from those tables and `signoff/pending` |
| `make library-sample` | `tests/cases/library/`: the Liberty and Verilog view of sdlclkp_2 alone, from the tables of the last `make library`, which `tests/test_library_points.py` runs again in ngspice at the points of `tests/cases/library_points.csv` |
| `make equivalence-report` | `reports/equivalence.md` from the equivalence records of the last `make test` |
| `make predictions-report` | `reports/predictions.md` from the prediction records of the last `make test` |
| `make calibration-report` | `reports/strengths.md` from the calibration record of the last `make test` |
| `make cost-report` | `reports/cost.md`: the CPU time of a catra deck and of `signoff`'s deck for the same dlxtp_1 points, and of their model loads, from the last `make test` (a benchmark, not a test) |
| `make history-report` | `reports/history.md`: the middle grid point of every table of the last `make test` run again after the earlier rule's set-up walk, beside the table's settled value, and a 1 ps skew scan at the same point of every constraint table (`python -m catra history`) |
| `make extraction-report` | `reports/extraction.md`: dlxtp_1's GATE to Q at three grid points on the kit's layout-extracted netlist (`signoff extract`), beside the plain netlist and the kit's table (`python -m catra extraction`), from the tables of the last `make test` |
| `make step-report` | `reports/steps.md`: the step halved at the four grid corners of every table of the last `make test` under caps of 10 to 30 ps |

`make test` is the test command that CI (`.ci/run`) calls. Both make targets fail when any step fails, and so on:

- a table that misses its bound in `python -m catra gate`, unless it is a constraint table that is left out of the
  Liberty and has its own `study:constraints:` row,
- an arc type whose median error against the kit's tables exceeds 25% in `python -m catra gate`, once every cell whose
  own median of that type exceeds 25% is left out of the Liberty, or a cell left out without its
  `NAME:liberty:CELL/tt/present` row in `signoff/pending` giving that median,
- a cell that fails equivalence or playback without a `study:equivalence:CELL` row,
- a calibration fight at a wrong level or left at X without a `study:strengths:FIGHT` row,
- a model that the order analysis cannot explore,
- `signoff run`.

The gate reads our entries beside the kit's from signoff's own reference table, so the characterisation writes the
Liberty of every cell, runs `signoff run signoff/NAME.toml --only reference` (a few seconds, whose verdict is PARTIAL),
gates, and writes the Liberty again without the cells left out. A disagreement among the predictions and the kit is a
result and is reported, not failed. `JOBS=N` sets the number of ngspice workers; the default is the number of cores this
process may use.

From an empty `build/`, `.ci/run` on a clean clone of commit 3d59bde took 29.8 minutes on two cores
(`taskset -c 0,1`) and 20.5 minutes on six (`taskset -c 2-7`), the two running at the same time. The constraint tables
refine in rounds that depend on each other, so more cores gain little. The figures of `.ci/run` are kept in
`reports/ci-time-*.json`. On a clean clone of commit e75b80a, `make library` of the four cells ran 24.8 minutes on
eight cores from an empty `build/`, the making of `.venv` and the whole signoff run included, 22.0 of them in
`catra characterise`.

A deck whose cache key is already in `build/cache` is read, not run. A characterisation is therefore fresh only when it
starts from an empty `build/`, which `make clean` gives and which `.ci/run` has on a clean clone. A `make test` after
`make library` takes every point of the CI sample from the cache, and the tables record which run simulated each point.
`make report` and `make library-report` each read the signoff report of their own run and name the make target to run
first when it is missing.

`python -m catra characterise` and `python -m catra equivalence` print each stage as it starts and a line for each cell
as it finishes. A characterisation round of fewer than eight decks also prints a line with the name of each deck as
it finishes, and a larger round prints one at each quarter of its decks.
`make library` ends with the path of the Liberty, its cells and the arcs of each, read back from the written file.
Ctrl-C ends a run with one line and exit status 130. The decks that finished are kept in `build/cache` and are read, not
run, by the next run, and a deck that was interrupted leaves no cache entry. A cache entry that is not whole stops the
run with one line that names its file, and that file must be deleted before the run is started again.

## Decks on other machines

`python -m catra decks --list CELLS` prints one shell line for each deck of the current round that is not in
`build/cache`, and writes that deck's job file under `build/decks`. A job file is JSON, named by the deck's cache key.
GNU parallel (`parallel < build/decks/lines`, or over ssh with `--sshlogin`) or a Slurm job array with one line a task
runs them into the cache. Each round depends on the results of the one before, so the list is made again after each
round until it prints nothing. `catra characterise` then takes every point from the cache and simulates none. The loop
below keeps the lines in `build/decks/lines`, so the checkout itself gets no new file.

```
mkdir -p build/decks
while .venv/bin/python -m catra decks --list CELLS > build/decks/lines && [ -s build/decks/lines ]; do
    parallel --halt now,fail=1 < build/decks/lines
done
.venv/bin/python -m catra characterise CELLS
```

The lines and decks name the checkout, the Python interpreter, the cell netlists and the kit's model files by absolute
path. Every machine must therefore see the checkout and the kit at the same paths and share `build/`. A machine whose
ngspice, netlist or model files differ gives a deck another cache key, and it refuses the job in one line rather than
write an entry that no run would read. A file that `--list` did not write, such as a pickled job of an earlier catra,
is refused in one line too, and nothing is written.

## Setting up

The first `make test` or `make library` on a machine makes the virtual environment `.venv` with `python3.11` and
installs the package with its test tools into it from PyPI. It installs them again whenever `pyproject.toml` is newer
than that install. Besides Python 3.11 it needs the Debian packages that `.ci/run` installs (ngspice, iverilog, yosys,
patch, rsync, make, parallel), OpenSTA, `signoff` on the PATH and the kit in `$PDK_ROOT`. Every command runs
`.venv/bin/python` whatever the PATH holds, so no environment needs activating. `PYTHON=` names another interpreter that
has the packages, and `PYTHON_BASE=` another Python 3.11 to make `.venv` with.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, networkx, spicelib, jinja2, matplotlib, pytest | the package and its tests |
| GNU parallel | running listed decks, in a test and on other machines |
| ngspice 45 | every delay, slew, capacitance and constraint, and the playback of the switch-level models |
| Yosys | the `sat -tempinduct` equivalence decision, and tests of the written Liberty |
| iverilog, OpenSTA (`sta`) | tests of the written Verilog and Liberty |
| `signoff` | the project's sign-off |
| the sky130A PDK in `$PDK_ROOT` | the cells' SPICE, Verilog, LEF and Liberty headers, and the device models |

`signoff` is a tool the project needs. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all
that failed stands in `signoff/pending`. Every package named above was served by PyPI; none had to be replaced.

## Layout

| folder | contents |
|---|---|
| catra/ | the Python package, one module a stage |
| catra/decks/ | the SPICE deck templates: `transient.sp` for delays, slews and charge, `constraint.sp` for bisection |
| signoff/ | `ci.toml`, `catra.toml`, the locked `catra.limits.toml` and `pending` |
| tests/ | pytest tests; `cases/` own inputs, `fixtures/` extracts of kit files and of signoff's outputs, `faults/` planted-bug patches |
| doc/ | engineering notes, `design_review.rst` among them |
| reports/ | short generated reports with the records they were made from |
| build/ | everything generated (not in git) |

## Development

The locked limits are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`, run from the
project's root; `signoff run` compares the copy with the lock. CI never copies them.

The fault commands of `signoff/*.toml` run `$python`, which make sets to its own `PYTHON` with `-D python=...`. A
`signoff run` called directly takes `.venv/bin/python`. Signoff plants each fault in a copy of the project that has a
`.venv` of its own, whose editable install points at the copy, so the test imports the patched `catra`.

Signoff's fault step prints nothing until every fault has run, which took 74 s on two workers for the five faults of
`signoff/ci.toml`. The output of each fault's command is in `build/signoff/NAME/faults/FAULT/command.log` as it runs,
and that of the runs without a fault in `build/signoff/NAME/faults/clean-*.log`.
