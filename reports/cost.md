# Cost of a cell-corner

This report gives the cost of characterising sg13g2_dfrbp_2 at typ_1p20V_25C and slow_0p90V_m40C before and after the changes of the cost repair, the accuracy of the result, and the time that CI takes. Its last two sections give the replay of prediction rules and the cost of sg13g2_sdfrbpq_1 with side states decided by proof step. Each figure names the run that made it.

## Runs

Runs A and B are those of the new-corner report, made on an earlier host. Runs K to U were made on an 8-core AMD EPYC host, and runs P, Q and V to Z on the current 8-core host, whose processor reports itself as an Intel Xeon at 2.0 GHz. CPU times of the two hosts do not compare. Runs K, L and M ran both corners at the same time with 4 workers each, so that the two share the machine alike.

| run | commit | command | workers |
|---|---|---|---|
| A | cd6e971 | `make lib CORNER=slow_0p90V_m40C` | 8 |
| B | 8e3588c | `make sample` | 8 |
| K | 858c580 | `anvet corner` at both corners, then `anvet check` | 4 a corner |
| L | dcb6099 | `anvet corner` at both corners | 4 a corner |
| M | f7943a7 | `anvet corner` at both corners, then `anvet check` | 4 a corner |
| S | 13a49a6 | `make sample` in a fresh clone | 8, one corner after the other |
| T | c60a24c | `.ci/run` in a fresh clone with an empty HOME under `taskset -c 2-7` | 6 |
| U | c60a24c | `.ci/run` in a fresh clone with an empty HOME under `taskset -c 0,1`, at the same time as T | 2 |
| V | 9a6eb35 | `anvet check` on the samples of run S, one corner after the other | 4 |
| W | 71d5717 | `anvet check` on the samples of run S, one corner after the other | 4 |
| X | dbfd3ea | `.ci/run` in a fresh clone with an empty HOME under `taskset -c 0,1` | 2 |
| Y | b4ae5db | `.ci/run` in a fresh clone with an empty HOME under `taskset -c 0,1` | 2 |
| P | 40b9ee1 | `anvet corner` at typ_1p20V_25C under `taskset -c 4,5`, at the same time as Q | 2 |
| Q | 5dd3332 | `anvet corner` at typ_1p20V_25C under `taskset -c 6,7`, at the same time as P | 2 |
| Z | 5dd3332 | `.ci/run` in a fresh clone with an empty HOME under `taskset -c 0,1` | 2 |
| N | 1090b59 | `anvet corner` at both corners, one after the other, while tests ran on two other cores | 8 |
| O | 9d3b3da | `anvet corner`, `anvet check` and `anvet merge` at both corners, one corner after the other | 8 |
| G | 1090b59 | `anvet corner` at typ_1p20V_25C under `taskset -c 4,5`, at the same time as H | 2 |
| H | ed64de5 | `anvet corner` at typ_1p20V_25C under `taskset -c 6,7`, at the same time as G | 2 |
| C | 80453ed | `anvet corner`, `anvet check` and `anvet merge` of sg13g2_dfrbp_2 at both corners at once, while the tests ran | 3 at typ_1p20V_25C, 5 at slow_0p90V_m40C |
| AA | ab4ec5d | `anvet corner` and `anvet check` of sg13g2_sdfrbpq_1 at typ_1p20V_25C under `taskset -c 0-5`, while the tests and the prediction replay ran on the other two cores | 6 |
| AB | 902a78a | `anvet corner` and `anvet check` of sg13g2_sdfrbpq_1 at slow_0p90V_m40C under `taskset -c 0-5`, at the same time as AC | 6 |
| AC | 902a78a | `anvet corner` and `anvet check` of sg13g2_dfrbp_2 at typ_1p20V_25C and then at slow_0p90V_m40C under `taskset -c 6,7`, at the same time as AB | 2 |
| AD | a27e0a2 | `anvet corner` and `anvet check` of sg13g2_sdfrbpq_1 at typ_1p20V_25C under `taskset -c 4-6`, at the same time as AE and AF | 3 |
| AE | a27e0a2 | `anvet corner` and `anvet check` of sg13g2_sdfrbpq_1 at slow_0p90V_m40C under `taskset -c 0-3`, at the same time as AD and AF | 4 |
| AG | a27e0a2 | `anvet corner` and `anvet check` of sg13g2_dfrbp_2 at slow_0p90V_m40C under `taskset -c 4-6` once run AD had ended, at the same time as AE | 3 |
| AF | a27e0a2 | `anvet corner` and `anvet check` of sg13g2_dfrbp_2 at typ_1p20V_25C under `taskset -c 7`, at the same time as AD and AE, and for 46 minutes of its corner run with the replay's history study on the same core | 1 |

Run K is the method of the new-corner report on this host. Between K and L the delay edges moved to prepared states, the constraint steps began to stop once decided, the tested edges began to move by `alter` without `reset`, and the refinement rule began to search edge middles at once. Between L and M the delay grid began to be refined by cell tests, and the delay windows began to count from the edge. Between M and S only the CPU accounting by table and edge was added. Run S wrote the samples of sg13g2_dfrbp_2 that stood until the scan flip-flop was added. Run C wrote the same tables of sg13g2_dfrbp_2 as run S at both corners, to the last digit, after the constraint tables were keyed by pin, and the committed slow_0p90V_m40C library is byte for byte that of run S. The per-cell files and run records of sg13g2_dfrbp_2 under `samples/` are those of run C, and its counts and CPU times, on a loaded host, are in the scan flip-flop report.

## Transients and core-minutes by kind

Core-minutes are the CPU time of the worker processes and their ngspice runs, from the run records. From run L on, each delay transient measures one edge from its prepared state, where before one transient measured all six edges of the plan, so the delay transients of K and of L are not alike.

| corner | run | delay transients | delay core-min | constraint transients | constraint core-min | total core-min | wall min |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | B | 193 | 16.4 | 5934 | 41.8 | 58.2 | 8.7 |
| typ_1p20V_25C | K | 193 | 8.9 | 5724 | 24.0 | 32.9 | 9.3 |
| typ_1p20V_25C | L | 1164 | 5.8 | 5779 | 17.5 | 23.3 | 6.1 |
| typ_1p20V_25C | M | 1002 | 4.3 | 5781 | 17.4 | 21.7 | 5.6 |
| typ_1p20V_25C | S | 1002 | 4.0 | 6031 | 18.9 | 22.9 | 3.3 |
| slow_0p90V_m40C | A | 193 | 16.1 | 9770 | 77.2 | 93.3 | 13.4 |
| slow_0p90V_m40C | K | 193 | 9.6 | 9434 | 45.2 | 54.9 | 14.9 |
| slow_0p90V_m40C | L | 1164 | 6.7 | 8790 | 31.2 | 37.9 | 9.8 |
| slow_0p90V_m40C | M | 1002 | 5.3 | 8781 | 29.0 | 34.3 | 8.8 |
| slow_0p90V_m40C | S | 1002 | 5.1 | 9158 | 34.2 | 39.3 | 5.5 |

The same method costs 0.57 times the core-minutes of run B at typ_1p20V_25C and 0.59 times those of run A at slow_0p90V_m40C on this host (run K). Run S ran 8 workers, which each run their own reference steps, so it counted 250 and 377 constraint transients more than run M, and each transient took 4% and 13% more CPU time than in run M.

## Each lever

| lever | what was measured | typ_1p20V_25C | slow_0p90V_m40C |
|---|---|---|---|
| delay from prepared states | delay core-minutes, runs K and L | 8.9 to 5.8 | 9.6 to 6.7 |
| delay grid refined by cell tests, windows from the edge | delay transients and core-minutes, runs L and M | 1164 and 5.8 to 1002 and 4.3 | 1164 and 6.7 to 1002 and 5.3 |
| steps stopped once decided, edges moved by `alter` | core-seconds a constraint transient, runs K and L | 0.251 to 0.181 | 0.288 to 0.213 |
| edge middles searched at once | constraint transients, runs K and L | 5724 to 5779 | 9434 to 8790 |
| edge middles searched at once | replayed transients, truth of runs B and A | 5019 to 4880 | 7134 to 6368 |
| a knot in place of three or more cuts | replayed transients, truth of runs B and A | 4880 to 4892 | 6368 to 6552 |

The stop once decided and `alter` change no step's outcome, so the constraint transients of runs K and L differ only by the refinement rule and by how the reference steps fell to the workers. The two levers were also measured apart on single searches at slow_0p90V_m40C, data slew 0.5 ns and clock slew 1.263 ns, while run K used the other cores. The setup search with D rising took 15 steps and the hold search with D falling 14, and each found the same boundary to the last digit under all four settings.

| steps of | `reset`, whole window | `reset`, stopped once decided | `alter`, whole window | `alter`, stopped once decided |
|---|---|---|---|---|
| setup, D rising | 0.299 | 0.258 | 0.198 | 0.161 |
| hold, D falling | 0.298 | 0.219 | 0.181 | 0.136 |

The values are CPU seconds a step, read from the ngspice process.

The searches of each table show where the rule that searches edge middles at once moved the count. Runs K and M both ran 4 workers a corner. A search of an edge middle replaces the test of two steps that came before it, and at slow_0p90V_m40C fewer searches fell back from their first bracket. But each edge middle that the old rule only tested and never searched is now a search, and at typ_1p20V_25C the setup tables had more fallbacks.

| corner | table | run K: searches, tests, fallbacks, transients | run M: searches, tests, fallbacks, transients |
|---|---|---|---|
| typ_1p20V_25C | setup, D rising | 153, 99, 83, 1163 | 167, 99, 97, 1222 |
| typ_1p20V_25C | setup, D falling | 173, 113, 92, 1271 | 188, 113, 104, 1308 |
| typ_1p20V_25C | hold, D rising | 240, 163, 116, 2073 | 257, 163, 117, 2060 |
| typ_1p20V_25C | hold, D falling | 137, 83, 67, 1217 | 139, 83, 62, 1191 |
| slow_0p90V_m40C | setup, D rising | 192, 114, 91, 1379 | 199, 114, 80, 1306 |
| slow_0p90V_m40C | setup, D falling | 181, 99, 70, 1280 | 185, 99, 60, 1206 |
| slow_0p90V_m40C | hold, D rising | 544, 323, 217, 4491 | 546, 297, 156, 4149 |
| slow_0p90V_m40C | hold, D falling | 290, 131, 128, 2284 | 286, 129, 102, 2120 |

The knot rule was not adopted. The search resolution stays 0.25 ps. In six probe searches of hold with D rising at slow_0p90V_m40C, seeded within 2 ps of their boundary, ITP's second step left the bracket between 0.11 and 0.17 ps wide in the five that needed no widening, so a resolution of 0.5 ps would have saved no step in them.

## By table and round

These are the figures of run S from its run records. A round's transients include its tests, its edge middles and its new grid points, and the preparing runs and reference steps that fell to them. Its core-minutes are the CPU time of the ngspice sessions that ran them, read from `/proc` before and after each point. Each constraint table of sg13g2_dfrbp_2 has one side state, since the cell's `next_state` has no pin but D and the clear rests inactive. The budget is the architecture's, 3 core-minutes a refined constraint table at typ_1p20V_25C and 5 at slow_0p90V_m40C.

| corner | table | grid | round 0 | round 1 | round 2 | round 3 | round 4 | transients | core-min | budget |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | setup, D rising | 11 by 11 | 16, 168 | 91, 586 | 60, 437 | 0, 79 | | 1270 | 4.24 | 3 |
| typ_1p20V_25C | setup, D falling | 11 by 12 | 16, 162 | 95, 585 | 77, 544 | 0, 85 | | 1376 | 4.40 | 3 |
| typ_1p20V_25C | hold, D rising | 14 by 14 | 16, 169 | 93, 622 | 148, 1052 | 0, 301 | | 2144 | 6.50 | 3 |
| typ_1p20V_25C | hold, D falling | 12 by 10 | 16, 171 | 98, 663 | 25, 383 | 0, 24 | | 1241 | 3.62 | 3 |
| slow_0p90V_m40C | setup, D rising | 9 by 17 | 16, 149 | 104, 591 | 63, 466 | 16, 152 | 0, 12 | 1370 | 6.01 | 5 |
| slow_0p90V_m40C | setup, D falling | 10 by 15 | 16, 170 | 78, 448 | 63, 436 | 28, 195 | 0, 10 | 1259 | 5.19 | 5 |
| slow_0p90V_m40C | hold, D rising | 16 by 27 | 16, 161 | 107, 730 | 350, 2327 | 73, 1058 | 0, 39 | 4315 | 14.99 | 5 |
| slow_0p90V_m40C | hold, D falling | 15 by 15 | 16, 167 | 126, 806 | 114, 910 | 30, 307 | 0, 24 | 2214 | 7.75 | 5 |

Each round gives its searches and then its transients. Round 0 is the kit's 4 by 4 starting grid, and the last round holds only tests.

The delay grid took 1002 transients at each corner, 300 on the starting 7 by 7 grid (six preparing runs and six edges at each point) and 702 in refinement, with one load value added in each of three rounds to a final 7 by 10 grid. Its budget is 4 core-minutes. The core-seconds of each measured edge, preparing run included, were these.

| measured edge | typ_1p20V_25C | slow_0p90V_m40C |
|---|---|---|
| CLK rising, Q rising | 38.8 | 46.5 |
| CLK rising, Q falling | 36.5 | 45.1 |
| RESET_B falling, CLK 1, D 1 | 39.4 | 47.8 |
| RESET_B falling, CLK 1, D 0 | 38.4 | 50.9 |
| RESET_B falling, CLK 0, D 1 | 37.5 | 51.6 |
| RESET_B falling, CLK 0, D 0 | 32.0 | 45.4 |
| all edges, ngspice only | 222.6 s, 3.7 core-min | 287.3 s, 4.8 core-min |
| delay by kind, workers included | 240.5 s, 4.0 core-min | 305.7 s, 5.1 core-min |

Every table misses its budget at slow_0p90V_m40C, and every constraint table and, by 0.01 core-minutes, the delay grid miss it at typ_1p20V_25C. The misses stand on `signoff/pending` under `anvet:budget:cell-corner`. The hold table with D rising at slow_0p90V_m40C costs three times its budget. Its bend runs along a diagonal, so its tensor grid needs 432 points, and even at its measured 0.21 core-seconds a transient its budget would allow 3.3 transients a point, tests included.

## Grids

The replayed grids come from `python -m anvet.replay --rule NAME` on the truth of runs A and B in `tests/cases/replay/`. The replay takes the refined table's bilinear interpolation as the truth, so it has no bend inside a refined cell, and its grids come out smaller than measured ones.

| corner | table | run A or B | replay, tested middles | replay, searched middles | replay, knots | run S |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | setup, D rising | 11 by 11 | 11 by 11 | 11 by 11 | 11 by 11 | 11 by 11 |
| typ_1p20V_25C | setup, D falling | 11 by 12 | 11 by 11 | 11 by 11 | 11 by 11 | 11 by 12 |
| typ_1p20V_25C | hold, D rising | 14 by 14 | 13 by 13 | 13 by 13 | 13 by 12 | 14 by 14 |
| typ_1p20V_25C | hold, D falling | 12 by 10 | 11 by 11 | 11 by 11 | 11 by 9 | 12 by 10 |
| slow_0p90V_m40C | setup, D rising | 9 by 17 | 9 by 14 | 9 by 14 | 9 by 14 | 9 by 17 |
| slow_0p90V_m40C | setup, D falling | 10 by 15 | 9 by 14 | 9 by 14 | 9 by 14 | 10 by 15 |
| slow_0p90V_m40C | hold, D rising | 17 by 27 | 15 by 24 | 13 by 23 | 14 by 21 | 16 by 27 |
| slow_0p90V_m40C | hold, D falling | 15 by 16 | 14 by 14 | 13 by 14 | 13 by 14 | 15 by 15 |

Run S's setup and hold tables equal those of run M value for value, and its per-cell libraries equal run M's byte for byte, though run M ran 4 workers and run S 8.

## Accuracy

`anvet check` drew its points with seed 1 in both runs. Run K checked its own library with the check of 858c580, and run S with that of 13a49a6, whose direct delay runs are the new prepared edges. Each row is the point of its class with the largest share of its bound.

| corner | arc class | run K error (ps) | run S error (ps) | bound in run S (ps) |
|---|---|---|---|---|
| typ_1p20V_25C | delay | 1.95 | 1.97 | 10.99 |
| typ_1p20V_25C | transition | 0.54 | 0.53 | 2.00 |
| typ_1p20V_25C | setup | 0.40 | 0.40 | 3.00 |
| typ_1p20V_25C | hold | 1.05 | 1.17 | 3.00 |
| slow_0p90V_m40C | delay | 8.76 | 8.78 | 77.42 |
| slow_0p90V_m40C | transition | 1.91 | 1.90 | 9.09 |
| slow_0p90V_m40C | setup | 1.07 | 1.12 | 3.00 |
| slow_0p90V_m40C | hold | 0.53 | 0.56 | 3.00 |

The check of run K measured its delays with the same plan as its characterisation, so it could not see that plan's short data lead. The first row of each clock-to-output table shows it. The values are in ps at the first slew, 0.0186 ns, and the first three loads, 1 fF, 6.725 fF and 12.45 fF.

| corner | table | runs B and A | run S |
|---|---|---|---|
| typ_1p20V_25C | Q `cell_rise` | 224.4, 231.2, 235.8 | 220.3, 227.6, 232.7 |
| typ_1p20V_25C | Q `cell_fall` | 190.0, 197.3, 203.2 | 187.2, 194.8, 200.9 |
| typ_1p20V_25C | Q_N `cell_rise` | 126.3, 143.9, 156.8 | 124.2, 141.7, 154.7 |
| typ_1p20V_25C | Q_N `cell_fall` | 147.2, 167.8, 182.7 | 143.4, 164.4, 179.7 |
| slow_0p90V_m40C | Q `cell_rise` | 735.0, 744.7, 746.3 | 687.0, 705.8, 714.9 |
| slow_0p90V_m40C | Q `cell_fall` | 603.6, 620.7, 632.8 | 592.4, 612.2, 625.9 |
| slow_0p90V_m40C | Q_N `cell_rise` | 410.2, 453.7, 486.6 | 400.2, 445.7, 479.9 |
| slow_0p90V_m40C | Q_N `cell_fall` | 501.4, 549.1, 583.2 | 454.2, 510.6, 551.9 |

`tests/test_clock_to_output.py` runs a plain deck of its own, outside the delay plan, which releases RESET_B, raises D 6.5 ns before the clock and measures CLK to Q rising at the first slew and load. At slow_0p90V_m40C it gives 687.03 ps, against 687.0 ps in the sample of run S and 735.0 ps in the sample of run A, and the test holds the sample within 1 ps of it at both corners.

From run W on, the check measures its delays with a stimulus of its own. Each transient starts from time zero with the cell held in clear and holds one measured edge, after input moves spaced by at least the reference separation, so it shares neither states nor windows with the plan. Run W passed at both corners, with the worst delay error at 1.97 ps against 10.99 ps at typ_1p20V_25C and 8.74 ps against 77.42 ps at slow_0p90V_m40C, and the worst transition error at 0.53 ps and 1.93 ps. Its longer transients cost CPU time, which `time` gives here for the whole command with its setup and hold searches.

| corner | run V delay transients | run W delay transients | run V CPU | run W CPU |
|---|---|---|---|---|
| typ_1p20V_25C | 60 | 48 | 1 min 48 s | 2 min 5 s |
| slow_0p90V_m40C | 65 | 48 | 2 min 6 s | 2 min 30 s |

The timed path of run S passed at both corners, with errors of -6.08% and -4.13% at typ_1p20V_25C and -4.88% and -3.60% at slow_0p90V_m40C for the rising and falling data edge.

## CI time

Runs T and U ran at the same time on disjoint cores of this host. Both passed 453 tests, rebuilt both sample corners, caught the six planted faults and ended with `SIGNOFF PASS`. The libraries that both runs built were identical, byte for byte, to the committed samples of run S, with 2 and 6 workers where run S ran 8. `signoff` put the median error of delays and slews against the kit's typical tables at 3.42%, and that of the constraints at 6.26%.

| run | cores | whole `.ci/run` | typ_1p20V_25C: core-min, wall min | slow_0p90V_m40C: core-min, wall min |
|---|---|---|---|---|
| T | 6 | 17 min 23 s | 26.8, 4.8 | 34.6, 6.1 |
| U | 2 | 35 min 35 s | 20.3, 10.3 | 34.0, 17.2 |

CI characterised both corners within 60 minutes on two cores of the EPYC host. On the current host run X took longer, with the check's own delay stimulus and the second inversion history in its tests. It passed 491 tests, caught the seven planted faults and ended with `SIGNOFF PASS`.

| run | cores | whole `.ci/run` | typ_1p20V_25C: core-min, wall min | slow_0p90V_m40C: core-min, wall min |
|---|---|---|---|---|
| X | 2 | 64 min 2 s | 33.8, 17.2 | 60.4, 30.7 |

CI therefore characterises the cell again at typ_1p20V_25C only. At slow_0p90V_m40C it checks, merges, maps and times the committed library of run S with its run record, and `signoff`'s `rebuilt` check compares the typ_1p20V_25C library alone. Run Y, made that way, took 30 min 9 s on two cores, with 35.2 core-minutes and 18.0 minutes for the typ_1p20V_25C characterisation. It passed 491 tests, caught the seven planted faults and ended with `SIGNOFF PASS`. The row `anvet:budget:ci-sample` of `signoff/pending` stands for this until a rebuild of both corners fits. The row of the cell-corner stays with the figures of run S above.

Runs P and Q compare the worker pool of the failure handling change with the `ProcessPoolExecutor` that it replaced. Both wrote the same library, byte for byte. Both ran 300 delay and 702 refinement transients. Run P ran 5586 constraint transients and run Q 5587, because the reference steps fell to the workers differently.

| run | pool | typ_1p20V_25C: core-min, wall min |
|---|---|---|
| P | before the change | 29.7, 15.1 |
| Q | after the change | 29.3, 14.8 |

Run Z, `.ci/run` with the new pool, took 27 min 6 s on two cores, with 27.1 core-minutes and 13.8 minutes for the typ_1p20V_25C characterisation, against 35.2 and 18.0 in run Y. Runs P and Q show that the pool does not explain that difference, and no run here shows its cause. Run Z passed 527 tests, caught the seven planted faults and ended with `SIGNOFF PASS`.

## Restructuring

Runs N and O ran the same command before and after the package was split into benches, the fixed-supply and ramp paths and the project's checks, with one run setting and one table of timing types. Both ran 8 workers, as run S did. Run O's per-cell libraries, and the libraries that its `anvet merge` wrote, equal the committed samples of run S byte for byte at both corners. Its check passed at both corners, and the worst error of each arc class equals that of run W, the check with its own stimulus on the samples of run S.

| corner | transients | run S | run N | run O |
|---|---|---|---|---|
| typ_1p20V_25C | delay | 300 | 300 | 300 |
| typ_1p20V_25C | refinement | 702 | 702 | 702 |
| typ_1p20V_25C | capacitance | 3 | 3 | 3 |
| typ_1p20V_25C | constraint steps | 6031 | 6023 | 6014 |
| typ_1p20V_25C | setup, D rising | 1270 | 1269 | 1271 |
| typ_1p20V_25C | setup, D falling | 1376 | 1377 | 1365 |
| typ_1p20V_25C | hold, D rising | 2144 | 2142 | 2147 |
| typ_1p20V_25C | hold, D falling | 1241 | 1235 | 1231 |
| slow_0p90V_m40C | delay | 300 | 300 | 300 |
| slow_0p90V_m40C | refinement | 702 | 702 | 702 |
| slow_0p90V_m40C | capacitance | 3 | 3 | 3 |
| slow_0p90V_m40C | constraint steps | 9158 | 9136 | 9146 |
| slow_0p90V_m40C | setup, D rising | 1370 | 1351 | 1362 |
| slow_0p90V_m40C | setup, D falling | 1259 | 1263 | 1259 |
| slow_0p90V_m40C | hold, D rising | 4315 | 4319 | 4316 |
| slow_0p90V_m40C | hold, D falling | 2214 | 2203 | 2209 |

The delay, refinement and capacitance counts are equal in all three runs. In every round of every constraint table, the three runs made the same searches, fallbacks, tests, misses, edge points and new grid points, and reached the same grids. Only the constraint transients differ, by at most 22 a corner and 19 a table. Each worker runs its own preparing run and reference steps for every search kind and clock slew that falls to it, so their number follows how the jobs fell to the workers. Run N, made with the code before the change, differs from run S by as much as run O does, so no run can give run S's transient counts exactly.

Runs G and H compare the CPU time before and after the change on disjoint cores at the same time. Both wrote the same library, byte for byte.

| run | code | constraint transients | typ_1p20V_25C: core-min, wall min |
|---|---|---|---|
| G | before the change | 5585 | 33.9, 17.2 |
| H | after the change | 5586 | 34.5, 17.6 |

## Prediction replay

Rules of prediction and of the first bracket of a search were replayed with `python -m anvet.fixed.replay` at commit 6516987, which runs the proof step, on the truths of run D at typ_1p20V_25C and run F at slow_0p90V_m40C of the scan flip-flop report. `extract.py --committed-run` wrote both truths from the run records that the two runs committed, and each was replayed with its bilinear and its cubic shape and four rounds of insertion. Every figure of this section comes from those replays unless it names a run. The replay leaves out the reference runs and the preparing runs, and a replayed step's figure is `tanh` of the separation from the boundary over 12 ps.

The refinement rules differ only in how a search at a new point is seeded. `searched-middles` is the rule in use. `test-widths` sizes each bracket at twice the miss of the interpolation at the tests of the missed cells that the point lies in or on a new line through. `side-predictions` seeds each side state from its own values, interpolated by monotone cubics and bent along a new line by that state's own misses at the line's searched middles, with a proved state's values filled in from its own lines below its bound. `side-test-widths` does both. The bracket rules differ in how a search widens a first bracket that missed and in whether it takes up steps already run at the point. `seed-width` is the rule in use, `geometric` doubles from the missed bracket's own width, `known-ends` takes a test's step or a failed proof step as an end of its first bracket, and `geometric-known-ends` does both.

Transients over all rounds, with "missed" where a table still missed the refinement bound after the last round:

| rule | bracket | run D, bilinear | run D, cubic | run F, bilinear | run F, cubic | all four replays | bound met in every table |
|---|---|---|---|---|---|---|---|
| searched-middles | seed-width | 20699 | 21814 | 31618 | 35436 | 109567 | yes |
| searched-middles | geometric | 20685 | 22193 | 33019 | 35721 | 111618 | yes |
| searched-middles | known-ends | 20389 | 21468 | 31062 | 34821 | 107740 | yes |
| searched-middles | geometric-known-ends | 20418 | 22098 | 32509 | 35389 | 110414 | yes |
| test-widths | seed-width | 21514 | 22287 | 33060 | 37132 | 113993 | yes |
| test-widths | geometric | 21387 | 22766 | 33529 | 37274 | 114956 | yes |
| test-widths | known-ends | 21096 | 21945 | 32464 | 35846 | 111351 | yes |
| test-widths | geometric-known-ends | 21072 | 22451 | 33104 | 36347 | 112974 | yes |
| side-predictions | seed-width | 20266 | 20923 | 31430 (missed) | 34478 (missed) | 107097 | no |
| side-predictions | geometric | 20451 | 21804 | 31829 (missed) | 35019 (missed) | 109103 | no |
| side-predictions | known-ends | 19962 | 20611 | 30970 (missed) | 33929 (missed) | 105472 | no |
| side-predictions | geometric-known-ends | 20139 | 21481 | 31361 (missed) | 34454 (missed) | 107435 | no |
| side-test-widths | seed-width | 21056 | 22275 | 33069 (missed) | 37056 | 113456 | no |
| side-test-widths | geometric | 21503 | 22660 | 33652 (missed) | 37287 | 115102 | no |
| side-test-widths | known-ends | 20720 | 21941 | 32677 (missed) | 36322 | 111660 | no |
| side-test-widths | geometric-known-ends | 21159 | 22326 | 33325 (missed) | 36543 | 113353 | no |

Every miss was on run F's truth, in SCE_setup_fall or SCE_setup_rise, tables whose governing state changes inside them. The rule in use met the bound in SCE_setup_fall only after its fourth round of insertion. Where a rule missed there, its worst test lay 1.66 to 1.80 ps from the interpolation at constrained slew 1.693 ns and related slew 0.3309 ns. In SCE_setup_rise the misses of `side-test-widths` were tests whose steps at the interpolation plus or minus the bound did not decide, while their searched values lay 1.37 to 1.50 ps from it, within the resolution of the bound. The verdict in these tables turns on differences within the search resolution. With every truth point moved by up to 0.05 ps, drawn with three seeds, on run F's bilinear truth, `searched-middles` with `seed-width` met the bound under all three, `side-predictions` with `seed-width` missed it under all three, and `side-test-widths` with `geometric-known-ends` met it under one and missed it under two, once in SCE_setup_rise as well.

The rounds after the starting grid, added (searches, share that fell back from the first bracket, transients a search, and the steps that the searches ran themselves a search):

| rule | bracket | run D, bilinear | run D, cubic | run F, bilinear | run F, cubic |
|---|---|---|---|---|---|
| searched-middles | seed-width | 2207, 46%, 8.34, 4.72 | 2348, 49%, 8.31, 4.76 | 3990, 29%, 7.30, 4.50 | 4504, 29%, 7.32, 4.50 |
| searched-middles | geometric | 2182, 47%, 8.28, 4.65 | 2362, 49%, 8.29, 4.70 | 4137, 31%, 7.27, 4.52 | 4499, 29%, 7.29, 4.49 |
| searched-middles | known-ends | 2207, 41%, 8.21, 4.59 | 2343, 43%, 8.20, 4.63 | 3989, 24%, 7.18, 4.37 | 4510, 23%, 7.18, 4.36 |
| searched-middles | geometric-known-ends | 2182, 41%, 8.18, 4.55 | 2380, 43%, 8.20, 4.60 | 4138, 26%, 7.17, 4.42 | 4527, 23%, 7.19, 4.38 |
| test-widths | seed-width | 2227, 21%, 8.63, 5.04 | 2304, 21%, 8.68, 5.11 | 4018, 17%, 7.61, 4.83 | 4509, 16%, 7.68, 4.80 |
| test-widths | geometric | 2185, 21%, 8.59, 5.01 | 2325, 21%, 8.66, 5.10 | 4034, 17%, 7.59, 4.82 | 4478, 17%, 7.67, 4.79 |
| test-widths | known-ends | 2210, 15%, 8.52, 4.92 | 2304, 15%, 8.54, 4.98 | 4015, 12%, 7.48, 4.70 | 4419, 11%, 7.56, 4.65 |
| test-widths | geometric-known-ends | 2185, 15%, 8.46, 4.88 | 2325, 15%, 8.55, 4.98 | 4045, 12%, 7.48, 4.70 | 4438, 11%, 7.55, 4.67 |
| side-predictions | seed-width | 2205, 35%, 8.15, 4.58 | 2264, 36%, 8.23, 4.63 | 4075, 22%, 7.10, 4.36 | 4432, 20%, 7.22, 4.36 |
| side-predictions | geometric | 2194, 35%, 8.13, 4.55 | 2338, 35%, 8.21, 4.59 | 4079, 21%, 7.09, 4.34 | 4448, 20%, 7.22, 4.35 |
| side-predictions | known-ends | 2205, 34%, 8.02, 4.46 | 2264, 35%, 8.10, 4.51 | 4075, 21%, 7.00, 4.26 | 4433, 19%, 7.10, 4.25 |
| side-predictions | geometric-known-ends | 2194, 34%, 8.01, 4.43 | 2338, 34%, 8.09, 4.48 | 4080, 21%, 6.99, 4.24 | 4449, 19%, 7.10, 4.24 |
| side-test-widths | seed-width | 2183, 9%, 8.60, 5.02 | 2312, 10%, 8.64, 5.07 | 4085, 7%, 7.49, 4.71 | 4574, 7%, 7.56, 4.70 |
| side-test-widths | geometric | 2194, 9%, 8.61, 5.02 | 2320, 10%, 8.64, 5.06 | 4103, 7%, 7.49, 4.72 | 4558, 7%, 7.54, 4.70 |
| side-test-widths | known-ends | 2183, 9%, 8.45, 4.88 | 2312, 9%, 8.51, 4.94 | 4093, 6%, 7.39, 4.61 | 4547, 6%, 7.45, 4.59 |
| side-test-widths | geometric-known-ends | 2194, 8%, 8.47, 4.89 | 2320, 9%, 8.51, 4.94 | 4146, 6%, 7.35, 4.59 | 4532, 7%, 7.43, 4.59 |

The transients a search count every transient of the rounds, the tests, proof steps and output-still steps included, over the searches. The searches' own steps leave out a test's or proof step's step that a search took up as an end of its bracket. The rows add every round after the starting grid, the last round of tests included.

`known-ends` with `searched-middles` is the cheapest rule that met the bound in every table of all four replays, and it needed fewer transients than the rule in use in each of them, 1.7% fewer over the four. It is not adopted yet. Runs AA, AB and AC below were made with `seed-width` before the replay ended, and the saving did not justify making them again within the same change, so `seed-width` stays in force. By round, against the rule in use (searches, transients and fallbacks, then transients a search and the searches' own steps a search):

Run D's truth, bilinear:

| round | seed-width: searches, transients, fallbacks | transients a search | own steps a search | known-ends: searches, transients, fallbacks | transients a search | own steps a search |
|---|---|---|---|---|---|---|
| 0 | 233, 2293, 216 | 9.84 | 8.14 | 233, 2267, 216 | 9.73 | 8.03 |
| 1 | 997, 7211, 650 | 7.23 | 5.21 | 997, 7111, 615 | 7.13 | 5.12 |
| 2 | 1083, 8784, 361 | 8.11 | 4.33 | 1083, 8624, 274 | 7.96 | 4.18 |
| 3 | 127, 2277, 15 | 17.93 | 4.14 | 127, 2253, 8 | 17.74 | 3.96 |
| 4 | 0, 134, 0 |  |  | 0, 134, 0 |  |  |
| after the first | 2207, 18406, 1026 | 8.34 | 4.72 | 2207, 18122, 897 | 8.21 | 4.59 |

Run D's truth, cubic:

| round | seed-width: searches, transients, fallbacks | transients a search | own steps a search | known-ends: searches, transients, fallbacks | transients a search | own steps a search |
|---|---|---|---|---|---|---|
| 0 | 233, 2293, 216 | 9.84 | 8.14 | 233, 2267, 216 | 9.73 | 8.03 |
| 1 | 1025, 7401, 662 | 7.22 | 5.21 | 1025, 7287, 626 | 7.11 | 5.10 |
| 2 | 1187, 9617, 464 | 8.10 | 4.42 | 1197, 9533, 370 | 7.96 | 4.29 |
| 3 | 136, 2417, 21 | 17.77 | 4.19 | 121, 2305, 10 | 19.05 | 4.01 |
| 4 | 0, 86, 0 |  |  | 0, 76, 0 |  |  |
| after the first | 2348, 19521, 1147 | 8.31 | 4.76 | 2343, 19201, 1006 | 8.20 | 4.63 |

Run F's truth, bilinear:

| round | seed-width: searches, transients, fallbacks | transients a search | own steps a search | known-ends: searches, transients, fallbacks | transients a search | own steps a search |
|---|---|---|---|---|---|---|
| 0 | 231, 2487, 211 | 10.77 | 9.05 | 231, 2438, 209 | 10.55 | 8.84 |
| 1 | 1253, 8554, 537 | 6.83 | 4.96 | 1252, 8386, 500 | 6.70 | 4.83 |
| 2 | 1244, 9948, 363 | 8.00 | 4.32 | 1244, 9733, 233 | 7.82 | 4.15 |
| 3 | 839, 6514, 201 | 7.76 | 4.33 | 839, 6444, 177 | 7.68 | 4.25 |
| 4 | 654, 3973, 64 | 6.07 | 4.17 | 654, 3919, 57 | 5.99 | 4.09 |
| 5 | 0, 142, 0 |  |  | 0, 142, 0 |  |  |
| after the first | 3990, 29131, 1165 | 7.30 | 4.50 | 3989, 28624, 967 | 7.18 | 4.37 |

Run F's truth, cubic:

| round | seed-width: searches, transients, fallbacks | transients a search | own steps a search | known-ends: searches, transients, fallbacks | transients a search | own steps a search |
|---|---|---|---|---|---|---|
| 0 | 231, 2487, 211 | 10.77 | 9.05 | 231, 2438, 209 | 10.55 | 8.84 |
| 1 | 1253, 8590, 533 | 6.86 | 4.99 | 1251, 8397, 494 | 6.71 | 4.84 |
| 2 | 1521, 11645, 408 | 7.66 | 4.36 | 1544, 11485, 251 | 7.44 | 4.15 |
| 3 | 1127, 8497, 305 | 7.54 | 4.30 | 1112, 8343, 247 | 7.50 | 4.22 |
| 4 | 603, 4103, 56 | 6.80 | 4.20 | 603, 4044, 51 | 6.71 | 4.12 |
| 5 | 0, 114, 0 |  |  | 0, 114, 0 |  |  |
| after the first | 4504, 32949, 1302 | 7.32 | 4.50 | 4510, 32383, 1043 | 7.18 | 4.36 |

The rule reaches neither target set for the predictions. The share of searches that fell back after the starting grid is 23% to 43% against at most 10%, and the transients a search are 7.18 to 8.21 against at most 5.0, or 4.36 to 4.63 counted in the searches' own steps. Only the rules that size brackets from the test's miss brought the fallbacks near 10%, and they cost more transients than they saved. A replayed fallback costs about one step more than a search whose first bracket held the boundary, because the figure is nearly straight across a 3 ps bracket, so the first widening step, extrapolated from the two ends, lands about as far past the boundary as the nearer end lay before it. A search whose first bracket holds the boundary still runs its two ends and two steps of ITP, so its own steps stay near four. Whether a real step's figure extrapolates as well is not measured, so the replay cannot tell whether narrower fallbacks would pay in a real run. For comparison, the run records of runs D and F, in which every side state was searched at every point, count 4368 and 9028 searches after the starting grid, 48% and 26% of them falling back, and 7.15 and 6.62 transients a search with the reference runs and preparing runs.

## Proof step

Runs AA, AB and AC made the samples with the proof step of section Side states of the method and with the rule `seed-width` in force. Commits ab4ec5d and 902a78a hold the same code under `src/`, and both keep every constraint session of a cell open in each worker, where earlier runs kept eight and opened a session again, with its preparing run and reference steps, whenever a point needed one that had been closed. Runs D and F of the scan flip-flop report searched every state in full at every point. sg13g2_dfrbp_2 has one side state, so the proof step does not touch it. Run AC wrote the libraries of sg13g2_dfrbp_2 byte for byte as run C did at both corners, with 5611 constraint transients at typ_1p20V_25C and 8583 at slow_0p90V_m40C against run C's 5706 and 8983. Its searches are those of run C, so the difference is in the preparing runs and reference steps of sessions that were opened again in run C. Its check passed at both corners.

| figure | run D or F | run AA or AB | target | missed by |
|---|---|---|---|---|
| sg13g2_sdfrbpq_1 constraint transients at slow_0p90V_m40C | 63830 (F) | 43630 (AB) | at most 34000 | 9630 |
| sg13g2_sdfrbpq_1 constraint transients at typ_1p20V_25C | 35216 (D) | 26390 (AA) | at most 19000 | 7390 |
| transients a search, rounds after the first | 7.15 (D), 6.62 (F) | 9.97 (AA), 8.30 (AB) | at most 5.0 | 4.97 (AA), 3.30 (AB) |
| share of searches that fell back from their first bracket, rounds after the first | 48% (D), 26% (F) | 48% (AA), 28% (AB) | at most 10% | 38 points (AA), 18 points (AB) |

The proof step halved the searches after the starting grid, from 4368 to 2377 at typ_1p20V_25C and from 9028 to 4929 at slow_0p90V_m40C, at the cost of 3213 and 6101 proof steps, of which 69 and 189 failed and started a search. The transients fell by 25% and 32%. They fell less than the searches because the transients of a round count every test step, proof step, output-still step, reference step and preparing run, and only the searches count in the divisor. Taken without the proof steps, a search costs 8.62 transients in run AA and 7.06 in run AB. The share of fallbacks did not move, since the predictions and the brackets are those of runs D and F. The prediction replay above found no rule that meets either target for the predictions, and the one that replayed cheapest, `known-ends`, is not in force in these runs.

Every table met the refinement bound, after three rounds of insertion at typ_1p20V_25C and four at slow_0p90V_m40C, and `anvet check` passed both corners with every side state searched in full at its points. At typ_1p20V_25C every table but SCE_hold_fall (15 by 13, against 14 by 14) kept the size of run D's grid. The largest difference at a grid point shared with run D was 0.238 ps, in SCE_hold_fall. At slow_0p90V_m40C the grids differ from run F's in size. Of the shared grid points, one differs by more than the 0.25 ps resolution: SCE_hold_rise at 0.26748 ns and 0.295133 ns, -443.07 ps in run F and -442.82 ps in run AB. Each is a passing end of the larger state's boundary, found from different brackets, and run AB's lies at most 0.25 ps above a boundary that its proof step showed to be the larger.

| run | corner | check delay transients | check constraint transients | worst setup error (ps) | worst hold error (ps) | bound (ps) |
|---|---|---|---|---|---|---|
| AA | typ_1p20V_25C | 192 | 883 | 1.11, D setup_rising fall_constraint | 2.59, SCE hold_rising fall_constraint | 3.00 |
| AB | slow_0p90V_m40C | 192 | 852 | 1.27, D setup_rising fall_constraint | 0.84, SCE hold_rising fall_constraint | 3.00 |

By round, for the twelve constraint tables of sg13g2_sdfrbpq_1 together. Transients a search count every transient of the round over its searches, and the next column leaves the proof steps out of the transients. The full searches are those of the kit-comparison point and of the points drawn one in twenty.

| run, corner | round | searches | transients | transients a search | without proof steps | fallbacks | proof steps | failed proof steps | full searches |
|---|---|---|---|---|---|---|---|---|---|
| D, typ_1p20V_25C | 0 | 384 | 3989 | 10.39 | 10.39 | 360 (94%) | 0 | 0 | 0 |
| D, typ_1p20V_25C | 1 | 1940 | 12984 | 6.69 | 6.69 | 1251 (64%) | 0 | 0 | 0 |
| D, typ_1p20V_25C | 2 | 2244 | 14935 | 6.66 | 6.66 | 848 (38%) | 0 | 0 | 0 |
| D, typ_1p20V_25C | 3 | 184 | 3207 | 17.43 | 17.43 | 6 (3%) | 0 | 0 | 0 |
| D, typ_1p20V_25C | 4 | 0 | 101 |  |  | 0 | 0 | 0 | 0 |
| D, typ_1p20V_25C | after the first | 4368 | 31227 | 7.15 | 7.15 | 2105 (48%) | 0 | 0 | 0 |
| AA, typ_1p20V_25C | 0 | 233 | 2694 | 11.56 | 10.37 | 216 (93%) | 278 | 18 | 23 |
| AA, typ_1p20V_25C | 1 | 1061 | 9240 | 8.71 | 7.39 | 670 (63%) | 1402 | 33 | 58 |
| AA, typ_1p20V_25C | 2 | 1215 | 11478 | 9.45 | 8.09 | 467 (38%) | 1649 | 32 | 61 |
| AA, typ_1p20V_25C | 3 | 101 | 2892 | 28.63 | 27.03 | 12 (12%) | 162 | 4 | 7 |
| AA, typ_1p20V_25C | 4 | 0 | 86 |  |  | 0 | 0 | 0 | 0 |
| AA, typ_1p20V_25C | after the first | 2377 | 23696 | 9.97 | 8.62 | 1149 (48%) | 3213 | 69 | 126 |
| F, slow_0p90V_m40C | 0 | 384 | 4032 | 10.50 | 10.50 | 360 (94%) | 0 | 0 | 0 |
| F, slow_0p90V_m40C | 1 | 2220 | 14849 | 6.69 | 6.69 | 1053 (47%) | 0 | 0 | 0 |
| F, slow_0p90V_m40C | 2 | 2896 | 19834 | 6.85 | 6.85 | 771 (27%) | 0 | 0 | 0 |
| F, slow_0p90V_m40C | 3 | 2210 | 15121 | 6.84 | 6.84 | 466 (21%) | 0 | 0 | 0 |
| F, slow_0p90V_m40C | 4 | 1702 | 9592 | 5.64 | 5.64 | 43 (3%) | 0 | 0 | 0 |
| F, slow_0p90V_m40C | 5 | 0 | 402 |  |  | 0 | 0 | 0 | 0 |
| F, slow_0p90V_m40C | after the first | 9028 | 59798 | 6.62 | 6.62 | 2333 (26%) | 0 | 0 | 0 |
| AB, slow_0p90V_m40C | 0 | 231 | 2723 | 11.79 | 10.57 | 211 (91%) | 281 | 16 | 23 |
| AB, slow_0p90V_m40C | 1 | 1248 | 10026 | 8.03 | 6.77 | 534 (43%) | 1578 | 69 | 69 |
| AB, slow_0p90V_m40C | 2 | 1573 | 13816 | 8.78 | 7.52 | 410 (26%) | 1989 | 60 | 82 |
| AB, slow_0p90V_m40C | 3 | 1259 | 10748 | 8.54 | 7.27 | 347 (28%) | 1598 | 32 | 72 |
| AB, slow_0p90V_m40C | 4 | 849 | 6062 | 7.14 | 6.04 | 78 (9%) | 936 | 28 | 45 |
| AB, slow_0p90V_m40C | 5 | 0 | 255 |  |  | 0 | 0 | 0 | 0 |
| AB, slow_0p90V_m40C | after the first | 4929 | 40907 | 8.30 | 7.06 | 1369 (28%) | 6101 | 189 | 268 |
The proof steps of round 0 include those of the kit-comparison point, where the second state is stepped and then searched in full.

By table and side state, from `python reports/cell_tables.py sg13g2_sdfrbpq_1 typ_1p20V_25C slow_0p90V_m40C` on the records and check reports of runs AA and AB. A state's grid points searched count the points where the record holds its searched value, and every other point holds its bound. Every table and state still misses its per-table budget, at both corners, except SCE_hold_fall with D high and SCD low at slow_0p90V_m40C.

| corner | table | grid | side state | grid points governed | grid points searched | searches | proof steps | failed proof steps | transients | core-min |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | D_setup_rise | 11 by 11 | SCD=1 SCE=0 | 0 | 10 | 12 | 150 | 0 | 440 | 3.7 (over) |
| typ_1p20V_25C | D_setup_rise | 11 by 11 | SCD=0 SCE=0 | 121 | 121 | 151 | 1 | 1 | 1070 | 8.1 (over) |
| typ_1p20V_25C | D_setup_fall | 13 by 14 | SCD=1 SCE=0 | 182 | 182 | 240 | 0 | 0 | 1603 | 12.9 (over) |
| typ_1p20V_25C | D_setup_fall | 13 by 14 | SCD=0 SCE=0 | 0 | 9 | 14 | 240 | 0 | 663 | 5.9 (over) |
| typ_1p20V_25C | D_hold_rise | 12 by 10 | SCD=1 SCE=0 | 120 | 120 | 170 | 0 | 0 | 1488 | 11.2 (over) |
| typ_1p20V_25C | D_hold_rise | 12 by 10 | SCD=0 SCE=0 | 0 | 7 | 13 | 340 | 0 | 785 | 6.0 (over) |
| typ_1p20V_25C | D_hold_fall | 12 by 12 | SCD=1 SCE=0 | 0 | 10 | 12 | 362 | 0 | 749 | 5.3 (over) |
| typ_1p20V_25C | D_hold_fall | 12 by 12 | SCD=0 SCE=0 | 144 | 144 | 182 | 1 | 1 | 1400 | 9.2 (over) |
| typ_1p20V_25C | SCD_setup_rise | 11 by 11 | D=1 SCE=1 | 0 | 10 | 12 | 150 | 0 | 446 | 3.6 (over) |
| typ_1p20V_25C | SCD_setup_rise | 11 by 11 | D=0 SCE=1 | 121 | 121 | 151 | 1 | 1 | 1073 | 7.9 (over) |
| typ_1p20V_25C | SCD_setup_fall | 13 by 15 | D=1 SCE=1 | 195 | 195 | 254 | 0 | 0 | 1678 | 12.8 (over) |
| typ_1p20V_25C | SCD_setup_fall | 13 by 15 | D=0 SCE=1 | 0 | 14 | 16 | 254 | 0 | 683 | 5.8 (over) |
| typ_1p20V_25C | SCD_hold_rise | 11 by 10 | D=1 SCE=1 | 110 | 110 | 160 | 0 | 0 | 1426 | 10.2 (over) |
| typ_1p20V_25C | SCD_hold_rise | 11 by 10 | D=0 SCE=1 | 0 | 8 | 11 | 320 | 0 | 737 | 5.4 (over) |
| typ_1p20V_25C | SCD_hold_fall | 12 by 12 | D=1 SCE=1 | 0 | 11 | 12 | 362 | 0 | 738 | 5.5 (over) |
| typ_1p20V_25C | SCD_hold_fall | 12 by 12 | D=0 SCE=1 | 144 | 144 | 182 | 1 | 1 | 1401 | 9.9 (over) |
| typ_1p20V_25C | SCE_setup_rise | 12 by 15 | D=1 SCD=0 | 96 | 111 | 138 | 107 | 14 | 1155 | 11.6 (over) |
| typ_1p20V_25C | SCE_setup_rise | 12 by 15 | D=0 SCD=1 | 84 | 96 | 118 | 116 | 8 | 1091 | 9.9 (over) |
| typ_1p20V_25C | SCE_setup_fall | 12 by 12 | D=1 SCD=0 | 105 | 116 | 161 | 41 | 6 | 1275 | 11.5 (over) |
| typ_1p20V_25C | SCE_setup_fall | 12 by 12 | D=0 SCD=1 | 39 | 51 | 60 | 152 | 12 | 781 | 7.6 (over) |
| typ_1p20V_25C | SCE_hold_rise | 15 by 12 | D=1 SCD=0 | 135 | 142 | 194 | 123 | 11 | 1732 | 14.8 (over) |
| typ_1p20V_25C | SCE_hold_rise | 15 by 12 | D=0 SCD=1 | 45 | 64 | 85 | 344 | 8 | 1301 | 10.9 (over) |
| typ_1p20V_25C | SCE_hold_fall | 15 by 13 | D=1 SCD=0 | 49 | 68 | 86 | 304 | 8 | 1175 | 10.2 (over) |
| typ_1p20V_25C | SCE_hold_fall | 15 by 13 | D=0 SCD=1 | 146 | 154 | 176 | 122 | 16 | 1500 | 11.5 (over) |
| slow_0p90V_m40C | D_setup_rise | 11 by 15 | SCD=1 SCE=0 | 57 | 81 | 119 | 101 | 1 | 1060 | 9.5 (over) |
| slow_0p90V_m40C | D_setup_rise | 11 by 15 | SCD=0 SCE=0 | 108 | 114 | 135 | 114 | 28 | 1067 | 9.4 (over) |
| slow_0p90V_m40C | D_setup_fall | 16 by 19 | SCD=1 SCE=0 | 304 | 304 | 403 | 0 | 0 | 2348 | 20.1 (over) |
| slow_0p90V_m40C | D_setup_fall | 16 by 19 | SCD=0 SCE=0 | 0 | 23 | 30 | 403 | 0 | 992 | 9.1 (over) |
| slow_0p90V_m40C | D_hold_rise | 16 by 12 | SCD=1 SCE=0 | 192 | 192 | 238 | 0 | 0 | 1842 | 14.5 (over) |
| slow_0p90V_m40C | D_hold_rise | 16 by 12 | SCD=0 SCE=0 | 0 | 14 | 17 | 476 | 0 | 945 | 7.7 (over) |
| slow_0p90V_m40C | D_hold_fall | 12 by 13 | SCD=1 SCE=0 | 0 | 13 | 21 | 492 | 0 | 1047 | 8.0 (over) |
| slow_0p90V_m40C | D_hold_fall | 12 by 13 | SCD=0 SCE=0 | 156 | 156 | 247 | 1 | 1 | 1939 | 14.0 (over) |
| slow_0p90V_m40C | SCD_setup_rise | 11 by 15 | D=1 SCE=1 | 119 | 136 | 188 | 32 | 0 | 1364 | 11.5 (over) |
| slow_0p90V_m40C | SCD_setup_rise | 11 by 15 | D=0 SCE=1 | 46 | 54 | 64 | 186 | 21 | 778 | 6.8 (over) |
| slow_0p90V_m40C | SCD_setup_fall | 16 by 20 | D=1 SCE=1 | 320 | 320 | 411 | 0 | 0 | 2388 | 20.4 (over) |
| slow_0p90V_m40C | SCD_setup_fall | 16 by 20 | D=0 SCE=1 | 0 | 22 | 30 | 411 | 0 | 992 | 9.1 (over) |
| slow_0p90V_m40C | SCD_hold_rise | 15 by 11 | D=1 SCE=1 | 165 | 165 | 211 | 0 | 0 | 1669 | 13.9 (over) |
| slow_0p90V_m40C | SCD_hold_rise | 15 by 11 | D=0 SCE=1 | 0 | 13 | 17 | 422 | 0 | 872 | 7.3 (over) |
| slow_0p90V_m40C | SCD_hold_fall | 12 by 14 | D=1 SCE=1 | 0 | 14 | 21 | 520 | 0 | 1096 | 8.5 (over) |
| slow_0p90V_m40C | SCD_hold_fall | 12 by 14 | D=0 SCE=1 | 168 | 168 | 261 | 1 | 1 | 2011 | 14.8 (over) |
| slow_0p90V_m40C | SCE_setup_rise | 21 by 30 | D=1 SCD=0 | 309 | 356 | 402 | 324 | 11 | 2875 | 29.9 (over) |
| slow_0p90V_m40C | SCE_setup_rise | 21 by 30 | D=0 SCD=1 | 321 | 344 | 379 | 373 | 35 | 2811 | 28.6 (over) |
| slow_0p90V_m40C | SCE_setup_fall | 29 by 30 | D=1 SCD=0 | 621 | 671 | 739 | 223 | 5 | 4264 | 39.8 (over) |
| slow_0p90V_m40C | SCE_setup_fall | 29 by 30 | D=0 SCD=1 | 249 | 287 | 307 | 721 | 46 | 2725 | 27.3 (over) |
| slow_0p90V_m40C | SCE_hold_rise | 24 by 28 | D=1 SCD=0 | 468 | 508 | 561 | 366 | 10 | 4053 | 36.3 (over) |
| slow_0p90V_m40C | SCE_hold_rise | 24 by 28 | D=0 SCD=1 | 204 | 242 | 263 | 1039 | 45 | 3234 | 28.7 (over) |
| slow_0p90V_m40C | SCE_hold_fall | 8 by 9 | D=1 SCD=0 | 0 | 7 | 7 | 176 | 0 | 452 | 4.4 |
| slow_0p90V_m40C | SCE_hold_fall | 8 by 9 | D=0 SCD=1 | 72 | 72 | 89 | 1 | 1 | 806 | 7.2 (over) |
Where one state governed throughout a table, the other was searched at 7 to 23 grid points. These are the kit-comparison point, the drawn points and the points where its proof step failed, and its cost is then mostly its proof steps, its preparing run and the reference steps of each worker. Where the governing state changes inside a table, as in every SCE table but SCE_hold_fall at slow_0p90V_m40C and in D and SCD setup with the data rising at slow_0p90V_m40C, each state was searched at a third of the grid points or more. SCE_setup_fall at slow_0p90V_m40C, 29 by 30, took 6989 transients and 67.1 core-minutes over both states, against a budget of 10 core-minutes a state (DR-37).

## Preparing histories

Runs AD to AG made the samples with the preparing histories of section Preparing histories of the method, from commit a27e0a2, and with the rule `seed-width` in force. Each ran the history study of its cell before the constraint tables, then searched every history as a side state. The figures below come from their run records and check reports. Runs AA to AC, the samples before, are the comparison.

| cell and corner | constraint transients before | with histories | added | history study transients | history study core-min | core-min of the run | wall min and workers |
|---|---|---|---|---|---|---|---|
| sg13g2_sdfrbpq_1, typ_1p20V_25C | 26390 (AA) | 40257 (AD) | 52.5% | 2061 | 22.0 | 351.5 | 120.8 on 3 |
| sg13g2_sdfrbpq_1, slow_0p90V_m40C | 43630 (AB) | 65740 (AE) | 50.7% | 1865 | 22.8 | 599.8 | 157.4 on 4 |
| sg13g2_dfrbp_2, typ_1p20V_25C | 5611 (AC) | 6434 (AF) | 14.7% | 243 | 1.8 | 44.4 | 77.2 on 1 |
| sg13g2_dfrbp_2, slow_0p90V_m40C | 8583 (AC) | 13196 (AG) | 53.7% | 211 | 2.0 | 80.4 | 29.8 on 3 |

The constraint transients of the scan flip-flop rose by about half, as the replay below predicted (52% to 55%), since its 24 side states gained 24 histories at each corner, most of them decided by a proof step at each point. sg13g2_dfrbp_2 gained one history in two of its four tables at typ_1p20V_25C and in all four at slow_0p90V_m40C, which the counts follow. The written libraries of sg13g2_dfrbp_2 at typ_1p20V_25C moved by 0.14 ps at most, in D hold falling, and the floating-nodes report gives the moves of the other cell-corners.

The check grew as well. Its constraint searches cover each side state with kept nets twice, in the present preparation and in the check's own state at the other ends, and its forced steps add a session for each kept net, end and search variant. The check of run AD ran 192 delay, 1520 constraint and 568 forced-step transients, where that of run AA ran 192 and 883. CI therefore checks again only the cell that it characterises again (section CI time and the row `anvet:budget:ci-sample`).

The kept-session pool held every session of a cell in each worker, 75 for sg13g2_sdfrbpq_1 at typ_1p20V_25C, and the runs held some 520 ngspice processes at once with 7 GB of memory in use.

### Replay

The rule of section Preparing histories of the method was replayed with `python -m anvet.fixed.replay --bracket seed-width --histories STUDY.json` at commit 80415ec, with the refinement rule `searched-middles` and four rounds of insertion, on the two truths of section Prediction replay in both shapes. Run D's truth at typ_1p20V_25C was paired with `tests/cases/replay/study_typ_1p20V_25C.json`, the history study of sg13g2_sdfrbpq_1 that `reports/floating_nodes.py study` made at typ_1p20V_25C and that run AD repeats. Run F's truth at slow_0p90V_m40C was paired with `tests/cases/replay/study_slow_0p90V_m40C.json`, which the same command made at slow_0p90V_m40C for the replay. Each truth was also replayed without histories. Every figure of this section comes from those eight replays.

Each history of a study is one more side state of its table, placed after the state that it prepares, and the replay decides it by a proof step or a full search as it decides any state. Its truth is its state's truth moved by a constant, the kept shift of largest magnitude over the state's search variants, as the study measured it at the kit-comparison point. That truth is a stand-in, since no history was searched at any other point. The typical study gives 24 histories from 20 side states, with shifts from -4.53 ps to 5.00 ps. The slow study gives 24 histories from 24 side states, with shifts from -20.10 ps to 19.30 ps. A history with a negative shift lies below its state at every point, so its proof step passes wherever it is not searched in full. A history with a positive shift lies above its state at every point, so that state never governs. In 22 of the 23 hold states of the two studies that keep a net, the largest shift is that of the output-still rule, and the stand-in moves the switching boundary by it as well.

Transients over all rounds:

| truth | shape | without histories | with histories | added |
|---|---|---|---|---|
| run D | bilinear | 20699 | 31381 | 51.6% |
| run D | cubic | 21814 | 33741 | 54.7% |
| run F | bilinear | 31618 | 48061 | 52.0% |
| run F | cubic | 35436 | 54925 | 55.0% |
| all four replays | | 109567 | 168108 | 53.4% |

The histories added more than half again to the transients of each replay. After the starting grid the searches rose by 6.0% to 9.6% and the proof steps about threefold, and the added proof steps make up about three fifths of the added transients. Every table met the refinement bound by the replay's tests in all eight replays. On run D's truth, SCE_hold_rise needed a fourth round of insertion with histories, where three sufficed without them. SCE_hold_fall of run D's truth ended at 8 by 10 with histories on the bilinear truth and 9 by 10 on the cubic one, against 15 by 13 and 15 by 11 without. Its test in the cell from 1.263 ns to 2.5074 ns of constrained slew and from 0.0186 ns to 0.51636 ns of related slew passed in the first round, and no part of that cell was tested again.

By round (searches, transients and proof steps). Round 0 is the starting grid, and a round's transients include its tests and proof steps.

Run D's truth, bilinear:

| round | without: searches, transients, proof steps | with: searches, transients, proof steps |
|---|---|---|
| 0 | 233, 2293, 278 | 294, 3346, 889 |
| 1 | 997, 7211, 1298 | 1109, 10855, 4004 |
| 2 | 1083, 8784, 1486 | 1103, 13392, 4308 |
| 3 | 127, 2277, 215 | 75, 3068, 333 |
| 4 | 0, 134, 0 | 52, 648, 251 |
| 5 |  | 0, 72, 0 |
| after the first | 2207, 18406, 2999 | 2339, 28035, 8896 |

Run D's truth, cubic:

| round | without: searches, transients, proof steps | with: searches, transients, proof steps |
|---|---|---|
| 0 | 233, 2293, 278 | 294, 3346, 889 |
| 1 | 1025, 7401, 1335 | 1140, 11133, 4114 |
| 2 | 1187, 9617, 1615 | 1243, 14911, 4885 |
| 3 | 136, 2417, 180 | 119, 3698, 385 |
| 4 | 0, 86, 0 | 49, 581, 233 |
| 5 |  | 0, 72, 0 |
| after the first | 2348, 19521, 3130 | 2551, 30395, 9617 |

Run F's truth, bilinear:

| round | without: searches, transients, proof steps | with: searches, transients, proof steps |
|---|---|---|
| 0 | 231, 2487, 281 | 290, 3592, 846 |
| 1 | 1253, 8554, 1579 | 1420, 13280, 4835 |
| 2 | 1244, 9948, 1533 | 1376, 15994, 4613 |
| 3 | 839, 6514, 1021 | 850, 9455, 2631 |
| 4 | 654, 3973, 718 | 658, 5514, 1862 |
| 5 | 0, 142, 0 | 0, 226, 0 |
| after the first | 3990, 29131, 4851 | 4304, 44469, 13941 |

Run F's truth, cubic:

| round | without: searches, transients, proof steps | with: searches, transients, proof steps |
|---|---|---|
| 0 | 231, 2487, 281 | 290, 3592, 846 |
| 1 | 1253, 8590, 1578 | 1421, 13298, 4826 |
| 2 | 1521, 11645, 1894 | 1710, 18860, 5804 |
| 3 | 1127, 8497, 1401 | 1246, 13619, 4183 |
| 4 | 603, 4103, 674 | 558, 5404, 1510 |
| 5 | 0, 114, 0 | 0, 152, 0 |
| after the first | 4504, 32949, 5547 | 4935, 51333, 16323 |
