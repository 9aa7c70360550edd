# New corner: sg13g2_dfrbp_2 at slow_0p90V_m40C

This report gives the accuracy and the cost of sg13g2_dfrbp_2 with refined setup and hold tables at typ_1p20V_25C and at slow_0p90V_m40C, the first corner that the kit does not ship. Each figure names the run that made it.

## Runs

| run | commit | command | cores |
|---|---|---|---|
| A | cd6e971 | `make lib CORNER=slow_0p90V_m40C` | 8 |
| B | 8e3588c | `make sample` | 8 |
| C | 0218730 | `anvet corner --vdd 1.08 --temp -40 --process ss --cells cells/sample.txt` | 8 |
| D | f26f5bd | `.ci/run` in a fresh clone with an empty HOME, under `taskset -c 2-7` | 6 |
| E | f26f5bd | `.ci/run` in a fresh clone with an empty HOME, under `taskset -c 0,1` | 2 |

Run A wrote the committed sample `samples/anvet_sg13g2_slow_0p90V_m40C.lib` and its run record `samples/records/slow_0p90V_m40C/sg13g2_dfrbp_2.json`. Run B wrote the committed sample `samples/anvet_sg13g2_typ_1p20V_25C.lib`, and checked and timed both samples. The method of 8e3588c and f26f5bd is that of cd6e971. Run C used the refinement of 0218730, which cut every interval that missed for 1.5 ps in all three rounds, and is given for its cost only.

## Accuracy

`anvet check` compared every table with direct fixed-supply runs at its fixed points off the grid, drawn with seed 1. The table below gives the worst point of each arc class, as the largest share of its bound, in run A at slow_0p90V_m40C and in run B at typ_1p20V_25C. Slews are in ns and loads in pF, and a setup or hold point gives the data slew and then the clock slew.

| corner | arc class | table | point | table value (ps) | ngspice (ps) | error (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| slow_0p90V_m40C | delay | Q_N cell_rise from CLK | slew 2.2299, load 0.016846 | 1539.74 | 1548.50 | 8.76 | 77.43 |
| slow_0p90V_m40C | transition | Q_N fall_transition from CLK | slew 2.2299, load 0.016846 | 179.86 | 181.77 | 1.91 | 9.09 |
| slow_0p90V_m40C | setup | D setup_rising fall_constraint | 1.0569, 0.1715 | 935.75 | 936.82 | 1.07 | 3.00 |
| slow_0p90V_m40C | hold | D hold_rising fall_constraint | 1.7552, 0.4153 | -682.04 | -682.57 | 0.53 | 3.00 |
| typ_1p20V_25C | delay | Q_N cell_rise from CLK | slew 0.29186, load 0.0024646 | 217.99 | 219.94 | 1.95 | 11.00 |
| typ_1p20V_25C | transition | Q_N fall_transition from CLK | slew 0.29186, load 0.0024646 | 35.20 | 35.75 | 0.54 | 2.00 |
| typ_1p20V_25C | setup | D setup_rising fall_constraint | 2.2799, 0.0449 | 584.04 | 584.43 | 0.40 | 3.00 |
| typ_1p20V_25C | hold | D hold_rising rise_constraint | 2.2234, 0.4026 | -289.84 | -290.89 | 1.05 | 3.00 |

Both cells passed. The largest delay error in picoseconds at slow_0p90V_m40C is 9.70 ps against a bound of 148.16 ps, a smaller share than the point above.

The timed path passed at both corners in run B. The error is OpenSTA's arrival at u2/D less the ngspice arrival, as a share of the ngspice path delay.

| corner | edge | OpenSTA (ns) | ngspice (ns) | error |
|---|---|---|---|---|
| typ_1p20V_25C | rise | 0.35847 | 0.38162 | -6.07% |
| typ_1p20V_25C | fall | 0.31877 | 0.33215 | -4.03% |
| slow_0p90V_m40C | rise | 1.09856 | 1.15501 | -4.89% |
| slow_0p90V_m40C | fall | 1.00182 | 1.03900 | -3.58% |

## Setup and hold before and after refinement

The error before refinement is that of the kit's 4 by 4 grid, read from the refined table, at the same check points. The searches and transients of refinement are those that it added to the starting grid's. Its transients include the tests that only decided a point, which are not searches.

| corner | table | grid | starting grid: searches, transients | refinement: searches, transients | worst check error before (ps) | after (ps) |
|---|---|---|---|---|---|---|
| slow_0p90V_m40C | setup, D rising | 9 by 17 | 16, 148 | 176, 1286 | 4.39 | 1.01 |
| slow_0p90V_m40C | setup, D falling | 10 by 15 | 16, 169 | 165, 1170 | 5.83 | 1.07 |
| slow_0p90V_m40C | hold, D rising | 17 by 27 | 16, 159 | 528, 4491 | 20.66 | 0.13 |
| slow_0p90V_m40C | hold, D falling | 15 by 16 | 16, 165 | 274, 2182 | 19.84 | 0.53 |
| typ_1p20V_25C | setup, D rising | 11 by 11 | 16, 167 | 137, 1043 | 3.60 | 0.38 |
| typ_1p20V_25C | setup, D falling | 11 by 12 | 16, 161 | 157, 1166 | 6.51 | 0.40 |
| typ_1p20V_25C | hold, D rising | 14 by 14 | 16, 167 | 224, 1982 | 12.03 | 1.05 |
| typ_1p20V_25C | hold, D falling | 12 by 10 | 16, 169 | 121, 1079 | 6.71 | 0.41 |

The hold table with D rising at slow_0p90V_m40C grows most. Along the clock slew its slope bends sharply, and the bend moves from a clock slew near 0.45 ns at the shortest data slews to near 1.3 ns at the longest, so bilinear interpolation needs new values on both axes along it. In both runs the output-switching search gave the written hold at every grid point, and no output-still search ran.

The searches and transients of each round are in the run records, `samples/records/slow_0p90V_m40C/sg13g2_dfrbp_2.json` for run A. For the hold table with D rising at slow_0p90V_m40C they were as follows.

| round | cells tested | missed | worst test error (ps) | edge middles | new values, data and clock axes | new grid points | searches | transients |
|---|---|---|---|---|---|---|---|---|
| 1 | 9 | 9 | 15.52 | 24 | 6 and 7 | 77 | 107 | 740 |
| 2 | 90 | 41 | 7.95 | 105 | 5 and 16 | 269 | 360 | 2611 |
| 3 | 216 | 4 | 1.73 | 7 | 2 and 0 | 48 | 61 | 1113 |
| last tests | 8 | 0 | | | | | | 27 |

## Cost

Core-minutes are the CPU time of the ngspice runs of each kind, from the run records. Delay counts both the grid and the interval middles of its refinement.

| corner | run | delay transients | delay core-minutes | constraint transients | constraint core-minutes | total core-minutes | wall minutes |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | B | 193 | 16.4 | 5934 | 41.8 | 58.2 | 8.7 |
| slow_0p90V_m40C | A | 193 | 16.1 | 9770 | 77.2 | 93.3 | 13.4 |
| slow_1p08V_m40C | C | 193 | 15.7 | 8010 | 72.9 | 88.6 | 12.9 |

The constraint transients of runs A and B leave out the preparing run that opens each ngspice session, one for each of the six search kinds in each of the eight workers, so at most 48 at a corner, and later commits count them. Pin capacitance took three transients at each corner. At typ_1p20V_25C the 5934 constraint transients served 703 searches and 458 tests at 0.42 core-seconds a transient, and at slow_0p90V_m40C the 9770 served 1207 searches and 667 tests at 0.47 core-seconds a transient. `anvet check` took 8 delay transients and 90 constraint transients at typ_1p20V_25C, and 8 and 88 at slow_0p90V_m40C.

## CI time

Runs D and E ran at the same time on disjoint cores of this 8-core machine. Both ended with `SIGNOFF PASS`, and the typ_1p20V_25C library that each built was identical, byte for byte, to the committed sample.

| run | cores | whole `.ci/run` | characterisation of typ_1p20V_25C | its core-minutes |
|---|---|---|---|---|
| D | 6 | 15 min 54 s | 11.4 min | 57.3 |
| E | 2 | 32 min 57 s | 27.1 min | 52.4 |

The counts of constraint transients differ between runs, 5934 in run B, 5847 in run D and 5526 in run E, because each worker runs its own reference steps and fewer workers run fewer of them. The libraries of runs B, D and E are identical, so the number of workers did not change a written value.

## Budget

Each constraint step starts from the prepared state and costs 0.42 to 0.47 core-seconds, and a delay transient about 5 core-seconds. The refined tables themselves are the cost. Their grids hold between 120 and 459 points, and each point needs a search. With refined tables the cell costs 58.2 core-minutes at typ_1p20V_25C and 88.6 to 93.3 at the two slow corners, against 15 budgeted. Run E took 33 minutes on two cores with typ_1p20V_25C alone. The 93.3 core-minutes of slow_0p90V_m40C would add about 47 minutes there, and the 88.6 of slow_1p08V_m40C about 44, so CI cannot characterise the cell at typ_1p20V_25C and at either slow corner within 60 minutes. The fallback that moves the new corner to slow_1p08V_m40C does not fit either, by run C.

CI therefore characterises the cell at typ_1p20V_25C only. At slow_0p90V_m40C it checks, merges, maps and times the committed library of run A with its run record, and `signoff` judges both libraries. The unseen-point check at slow_0p90V_m40C runs its direct simulations again in CI, but the characterisation of that corner is not repeated there. Both overruns stand on `signoff/pending` as `anvet:budget:cell-corner` and `anvet:budget:ci-sample`.
