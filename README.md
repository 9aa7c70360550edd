# ANVET

ANVET re-characterises the sequential cells of the IHP SG13G2 standard-cell library (`sg13g2_stdcell`) at supply and temperature corners that the kit's shipped Liberty files do not cover. It serves a reliability engineer who must time a design at reduced supply and at hot and cold extremes. Every delay, transition, constraint and pin capacitance that it writes comes from its own ngspice runs on the kit's SPICE netlists with the kit's PSP models. Only structure (pins, functions, state groups, the arc list, index grids and the header's units and thresholds) is read from the shipped Liberty.

The output is one Liberty library per corner, `build/lib/anvet_sg13g2_<corner>.lib`, which OpenSTA and Yosys read. The method is described in `doc/method.rst`, and its review in `doc/design_review.rst`.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | cell netlists, device models, LEF and the typical Liberty |
| Python 3.11 with `venv` | the `anvet` package and its tests |
| Yosys | mapping a small design onto each written library |
| OpenSTA (`sta`) | reading each written library, and timing the paths of the timed-path and reset-release gates |
| `signoff` | the project's sign-off, which re-simulates the written libraries |
| CharLib 1.0.0 with PySpice 1.5, from PyPI | the peer comparison only, in `build/peer-venv`, which `anvet peer charlib` makes on its first run |

`signoff` is the machine's sign-off command and the project does not rebuild any of its checks. A library is signed off only when the last line of `signoff run` is `SIGNOFF PASS`.

The Python packages are numpy, scipy, matplotlib, liberty-parser and pytest. `make` installs them into `.venv`.

## Use

Two commands do all set-up on a fresh machine. The first builds the sample libraries of sg13g2_dfrbp_2 and the scan flip-flop sg13g2_sdfrbpq_1. It characterises sg13g2_dfrbp_2 at typ_1p20V_25C and takes the committed per-cell files of every other cell and corner. At each corner it checks the cells at points off their grids, merges them into `build/lib/anvet_sg13g2_<corner>.lib`, maps a small register design onto that library with Yosys and runs the timed-path and reset-release gates through each cell.

    make sample

The second installs the same environment and passes the tests.

    make test

Other corners and cells are characterised with the command itself or through make.

    .venv/bin/anvet corner --vdd 1.2 --temp 25 --process tt --cells cells/sign_off.txt
    .venv/bin/anvet check typ_1p20V_25C --cells cells/sign_off.txt
    .venv/bin/anvet merge typ_1p20V_25C --cells cells/sign_off.txt
    .venv/bin/anvet path --corner typ_1p20V_25C --liberty build/lib/anvet_sg13g2_typ_1p20V_25C.lib [--case scan]
    .venv/bin/anvet reset --corner typ_1p20V_25C --liberty build/lib/anvet_sg13g2_typ_1p20V_25C.lib [--case scan]
    make lib CORNER=slow_0p90V_m40C

The ramp sweep gives an arc's delay against VDD from one transient. `make sweep` runs it on sg13g2_dfrbp_2 CLK to Q at 125 C, and `make seed-deck` runs the reference inverter chain through the same scanner.

    .venv/bin/anvet sweep sg13g2_dfrbp_2 --arc CLK:Q --temp 125

`anvet invert` repeats the sweep at several temperatures in one ngspice session and reports the supply below which the arc gets faster as it gets hotter.

    .venv/bin/anvet invert sg13g2_dllrq_1 --temps -40,25,125

`anvet peer charlib` runs the open-source characteriser CharLib on the same netlist, models, corner, slews and loads as the cell's ANVET library, the built one where there is one and otherwise the committed sample, and prints the difference of each table that both hold. `reports/peer.md` gives what it printed for both flip-flops.

    .venv/bin/anvet peer charlib sg13g2_sdfrbpq_1

`ANVET_JOBS` sets the number of worker processes, which defaults to the number of cores. Each worker runs one single-threaded ngspice process at a time in its own folder under `build/runs/`.

## Commands

| command | writes | exit status |
|---|---|---|
| `anvet corner --vdd V --temp T [--process ss] --cells FILE` | `build/cells/<corner>/<cell>.lib` and a run record `<cell>.json` for each cell. The earlier pair of a cell moves to `build/cells/<corner>/previous/` when the cell starts. | 0, or 1 when any cell failed (the other cells are still written). A supply or temperature that the corner name cannot carry, or that cannot be simulated, exits 2 before anything runs. |
| `anvet check CORNER [CELL ...] [--cells FILE] [--seed N]` | `build/check/<corner>/<cell>.json`, the errors at fixed points off each table's grid and the cell's verdict | 0, or 1 when a cell missed a bound or its check could not run; with `--seed` the report goes to `build/check/<corner>/seed_N/` as a score, no verdict is written, and the status is 0 when it ran |
| `anvet merge CORNER [--cells FILE]` | `build/lib/anvet_sg13g2_<corner>.lib` from the cells whose check passed on their current file | 0, or 1 when no cell passed or a listed cell was left out with no `signoff/pending` row |
| `anvet path --corner CORNER --liberty FILE [--case plain|scan] [--out FOLDER]` | `build/path/<corner>/report.json`, the arrival at the second flip-flop of a timed path by OpenSTA and by ngspice, or with `--case scan` at D of sg13g2_sdfrbpq_1 in `build/path/<corner>/scan/` | 0 when both edges agree within 10% of the path delay, 1 when either misses or the gate could not run, 2 on a usage error |
| `anvet reset --corner CORNER --liberty FILE [--case plain|scan] [--out FOLDER]` | `build/path/<corner>/reset/report.json`, the recovery and removal requirements that OpenSTA reports at RESET_B of sg13g2_dfrbp_2, released from a register through the timed path's RC wire, beside the written tables interpolated by hand at the same slews, or with `--case scan` at sg13g2_sdfrbpq_1 in `build/path/<corner>/reset/scan/` | 0 when both checks are reported and each requirement agrees with the hand value within the report's rounding, 1 when either misses or the gate could not run, 2 on a usage error |
| `anvet sweep CELL --arc FROM:TO --temp T [--process tt] [--vmin 0.7 --vmax 1.5] [--periods 200] [--load PF]` | `build/sweep/<cell>_<from>_<to>_<typ|slow|fast>_<temperature>C.csv` and `.png`, the delay of each output edge against the supply at its reference edge | 0, or 1 when a run failed or the quasi-static check missed; 2 on a usage error |
| `anvet invert CELL [--arc FROM:TO] --temps -40,25,125` with the options of `sweep` | `build/invert/<cell>_<from>_<to>_<typ|slow|fast>.csv`, `_worst.csv` and `.png`, the curves at each temperature, the slowest temperature at each supply and the inversion supplies on two histories with their difference and sensitivity, which are also printed | 0, or 1 when a run failed, a sweep missed its quasi-static check or an inversion bracket of either history held no sign change; 2 on a usage error |
| `anvet peer charlib CELL [--corner C]` | `build/peer/<corner>/<cell>/` with CharLib's configuration, `.spiceinit`, output and Liberty, and on standard output the median and worst difference of each table that both libraries hold, matched by pin, `related_pin`, `timing_type`, `when` and table name, and the tables that only one holds. The corner defaults to typ_1p20V_25C. | 0, or 3 with a line `CharLib did not run:` and the first error it saw when CharLib cannot be installed, imported or run or writes no Liberty that can be read; 1 when ANVET has no library of the cell at the corner |

A cell list holds one cell name per line, and `#` starts a comment.

Every command exits 2 with one line, before any folder is touched, when `ANVET_JOBS` is not a whole number of at least 1 or `PDK_ROOT` is not set. `corner`, `check` and `merge` lock the corner's run folder `build/runs/<corner>/`, and a command that finds it locked by another run exits 4 with one line naming that run's process. SIGINT and SIGTERM end a command and every process it started, with one line naming what was running, and exit 130 and 143. A failed ngspice or worker process fails its cell with one line naming the table, the point and how the process ended. The Makefile goes on after status 0 or 1 only.

## Sign-off

    signoff run signoff/sample.toml

`signoff/sample.toml` judges the sample libraries of both corners that `make sample` leaves in `build/lib/`. `samples/` holds the merged library of each corner, `samples/cells/<corner>/` the per-cell files that it was merged from, and `samples/records/<corner>/` the run record that `anvet corner` wrote with each, and `samples/checks/<corner>/` the verdict that `anvet check` gave on each. `cells/sample.txt` lists the sample cells and `cells/rebuilt.txt` the ones that `make sample` characterises again at typ_1p20V_25C, where `signoff`'s `rebuilt` check compares the new library with the committed one. The other cell-corners take longer to characterise than CI may on two cores, so `make sample` merges, maps and times their committed files with their run records and verdicts, and `make lib CORNER=<corner>` characterises and checks both cells again. `anvet merge` takes a verdict only for the very file that it judged. `reports/rested-inputs.md` names the runs that wrote the samples, and `reports/cost.md`, `reports/scan-flip-flop.md`, `reports/floating-nodes.md` and `reports/recovery-removal.md` the runs before them. `signoff/pending` lists every part of the specification that is not built yet and every unmet figure, and CI prints it. CI runs `.ci/run`, which installs what it uses, runs `make test` and `make sample`, and then runs `signoff` whole.
