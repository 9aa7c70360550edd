# Scan flip-flop

This report gives the characterisation of sg13g2_sdfrbpq_1 at typ_1p20V_25C and slow_0p90V_m40C: its agreement with the kit and with direct runs, the side state that governs each table that holds for every state, and its cost against the per-table budgets of the architecture. Each figure names the run that made it. The tables of cost, governing states and check errors were printed by `reports/cell_tables.py` from the run records and check reports of the runs named.

## Runs

Runs C and D ran on the 8-core host of the cost report, with both corners at once, so that all eight cores were busy. Run C also ran the test suite beside them. Their core-minutes therefore run higher than those of run S of the cost report for the same work: sg13g2_dfrbp_2 took 36.9 core-minutes at typ_1p20V_25C in run C against 22.9 in run S, and its written tables came out the same to the last digit at both corners.

| run | commit | what ran | workers |
|---|---|---|---|
| C | 80453ed | `anvet corner`, `anvet check` and `anvet merge` of sg13g2_dfrbp_2 at both corners. Its first try of sg13g2_sdfrbpq_1 stopped after the delay grid on a sort of the conditional tables, fixed in the next commit. | 3 at typ_1p20V_25C, 5 at slow_0p90V_m40C |
| D | 2165146 | `anvet corner` and `anvet check` of sg13g2_sdfrbpq_1 at both corners | 3 at typ_1p20V_25C, 5 at slow_0p90V_m40C |
| E | 2165146 and the samples of runs C and D | `signoff run signoff/sample.toml` | |
| F | 226d1ee | `anvet corner` and `anvet check` of sg13g2_sdfrbpq_1 at slow_0p90V_m40C, with four rounds of constraint insertion | 7 |
| I | df16068 and the samples of runs C, D and F | `.ci/run` on a clean clone, which ends with `signoff run signoff/sample.toml` on both corners | 2 |
| J | 4767540 | `python -m anvet.fixed.replay` on run D's truth at slow_0p90V_m40C, with the rules and settings named in section Refinement at slow_0p90V_m40C | |

## Outcome

The cell is written, checked and signed off at both corners. At typ_1p20V_25C run D wrote it, its check passed, and run E signed it off. At slow_0p90V_m40C run D stopped in refinement, because six constraint tables still missed the 1.5 ps bound after the three rounds of insertion that the method then allowed. The method now has a fourth round (DR-34 of the design review). Run F characterised the cell again with it, met the bound in every table, and passed the check. Run I signed off both cells at both corners.

## Refinement at slow_0p90V_m40C

Run D's misses after the third round were these.

| table | worst test error of the last round (ps) |
|---|---|
| SCE_setup_fall | 2.69, at constrained slew 1.533 ns and related slew 0.2932 ns |
| SCE_hold_rise | 2.13 |
| SCE_setup_rise | 2.07 |
| SCD_hold_fall | 1.71 |
| D_setup_fall | 1.50 |
| SCD_setup_fall | 1.50 |

The worst lies in a grid cell of SCE_setup_fall whose corners are governed by different side states, D high and SCD low at the constrained slew 1.4704 ns and D low and SCD high at 1.6778 ns. In every SCE table of this corner the line on which the two states swap runs across both axes. The written table, the larger of two surfaces, folds along it, and bilinear interpolation of a fold misses in proportion to the cell's size, not its square. In D_setup_fall, SCD_setup_fall and SCD_hold_fall one state governs at every grid point, and the misses lie in cells that the third insertion made. They were not examined further.

Up to the third round, run F made the same searches as run D and found the same value at every grid point of every side state, within the 1 fs to which run D's truth is rounded, since the rule and the seeds are the same. It took more transients only for the reference runs, one for each clock slew in each of its seven workers against run D's five. Its tests after the third round missed in the same 15 cells. Its fourth round inserted values in those six tables, and every test after it passed.

| table | grid after three rounds | grid after four | cells missed in the fourth round's tests | transients of the fourth round |
|---|---|---|---|---|
| D_setup_fall | 16 by 17 | 16 by 19 | 1 of 34 | 517 |
| SCD_setup_fall | 16 by 16 | 16 by 20 | 2 of 28 | 813 |
| SCD_hold_fall | 11 by 13 | 11 by 19 | 3 of 22 | 1106 |
| SCE_setup_rise | 21 by 25 | 21 by 30 | 2 of 15 | 1084 |
| SCE_setup_fall | 19 by 24 | 29 by 30 | 5 of 18 | 3904 |
| SCE_hold_rise | 24 by 22 | 24 by 28 | 2 of 32 | 1823 |

Before the fourth round was adopted, two rules were replayed on run D's tables as the truth (run J). The replay searches every side state against its own truth. With the bilinear truth of the method's replay, the three-round rule missed only in the SCE tables, because that truth has no bend inside a refined cell. With the cubic truth it missed in SCE_setup_fall by 2.73 ps at run D's worst point, and in each round its count of missed tests in the SCE tables came within two of run D's. Neither truth reproduced the misses of D_setup_fall, SCD_setup_fall and SCD_hold_fall after the third round, so the replay cannot judge a rule by those tables.

| rule, rounds of insertion | truth | tables that still missed | searches | transients |
|---|---|---|---|---|
| searched-middles, 3 | bilinear | SCE_setup_rise, SCE_setup_fall, SCE_hold_rise | 6640 | 39178 |
| searched-middles, 4 | bilinear | none | 7672 | 43689 |
| searched-middles, 3 | cubic | SCE_setup_rise, SCE_setup_fall, SCE_hold_rise | 7606 | 44648 |
| searched-middles, 4 | cubic | none | 8698 | 49414 |
| folds, 3 | cubic | none | 11592 | 64442 |

The rule `folds` cuts an interval whose edge holds a fold into as many parts as a kink needs. It met the bound in three rounds on the cubic truth with 30% more transients than the fourth round. In a table where one state governs throughout, such as D_setup_fall, SCD_setup_fall and SCD_hold_fall, it cuts as the adopted rule does, so it would have repeated run D's searches and misses there. It was not adopted. The replay leaves out the reference and preparing runs, and run D measured 53899 constraint transients in all.

## Agreement with the kit

`signoff`'s `reference` check passed at typ_1p20V_25C in run E. From its `models/reference.typ_1p20V_25C.csv`, the median of the absolute difference from the kit's tables is as follows.

| cell | delays and slews | setup and hold |
|---|---|---|
| sg13g2_sdfrbpq_1 | 2.0% over 1120 points | 5.8% over 1837 points |
| sg13g2_dfrbp_2 | 3.4% over 840 points | 6.3% over 569 points |

The kit's SCE setup with SCE falling, at 0.51636 ns on both axes, is 216.5 ps. Run D found 222.1 ps with D low and SCD high, and 268.8 ps with D high and SCD low, and wrote the larger (DR-30 of the design review). `tests/test_constraints.py` repeats that point.

## Check

`anvet check` searched every side state at every check point and ran every measured edge of the check's own stimulus, on the file of run D at typ_1p20V_25C and on that of run F at slow_0p90V_m40C. The worst error of each class is given below, and every class is within its bound. At slow_0p90V_m40C the check took 192 delay and 679 constraint transients.

| corner | class | worst table | point | error (ps) | bound (ps) |
|---|---|---|---|---|---|
| typ_1p20V_25C | delay | Q clear from RESET_B cell_fall | 0.9592 ns, 0.08134 pF | 6.13 | 28.88 |
| typ_1p20V_25C | transition | Q clear from RESET_B fall_transition | 2.051 ns, 0.01027 pF | 1.55 | 5.55 |
| typ_1p20V_25C | setup | D setup_rising from CLK fall_constraint | 2.168 ns, 0.02575 ns | 1.11 | 3.00 |
| typ_1p20V_25C | hold | SCD hold_rising from CLK rise_constraint | 2.161 ns, 1.788 ns | 0.67 | 3.00 |
| slow_0p90V_m40C | delay | Q clear from RESET_B cell_fall | 1.763 ns, 0.01675 pF | 15.23 | 70.36 |
| slow_0p90V_m40C | transition | Q clear from RESET_B fall_transition | 0.08231 ns, 0.01652 pF | 2.10 | 10.40 |
| slow_0p90V_m40C | setup | D setup_rising from CLK fall_constraint | 1.424 ns, 0.2175 ns | 1.27 | 3.00 |
| slow_0p90V_m40C | hold | SCE hold_rising from CLK fall_constraint | 1.52 ns, 0.2004 ns | 0.84 | 3.00 |

`signoff`'s `arcs` check passed with 76 items for both cells at typ_1p20V_25C in run E, and with 152 items for both cells at both corners in run I. It simulates each constraint at one grid point, where the cell must work at the written value and be disturbed 30% short of it.

## Side states

Each constraint table holds for every side state, and every state was searched at every grid point. The table gives the grid points that each state governs, and the range of the difference between the first state and the second over the table.

| corner | table | first state, points | second state, points | first less second (ps) |
|---|---|---|---|---|
| typ_1p20V_25C | D_setup_rise | SCD=1, 0 | SCD=0, 121 | -18.5 to -3.5 |
| typ_1p20V_25C | D_setup_fall | SCD=1, 182 | SCD=0, 0 | 5.4 to 18.4 |
| typ_1p20V_25C | D_hold_rise | SCD=1, 120 | SCD=0, 0 | 4.6 to 28.2 |
| typ_1p20V_25C | D_hold_fall | SCD=1, 0 | SCD=0, 144 | -19.2 to -5.6 |
| typ_1p20V_25C | SCD_setup_rise | D=1, 0 | D=0, 121 | -18.4 to -3.0 |
| typ_1p20V_25C | SCD_setup_fall | D=1, 195 | D=0, 0 | 5.5 to 18.5 |
| typ_1p20V_25C | SCD_hold_rise | D=1, 110 | D=0, 0 | 4.3 to 28.2 |
| typ_1p20V_25C | SCD_hold_fall | D=1, 0 | D=0, 144 | -19.2 to -5.7 |
| typ_1p20V_25C | SCE_setup_rise | D=1 SCD=0, 96 | D=0 SCD=1, 84 | -120.3 to 52.9 |
| typ_1p20V_25C | SCE_setup_fall | D=1 SCD=0, 105 | D=0 SCD=1, 39 | -70.0 to 150.2 |
| typ_1p20V_25C | SCE_hold_rise | D=1 SCD=0, 135 | D=0 SCD=1, 45 | -32.7 to 138.7 |
| typ_1p20V_25C | SCE_hold_fall | D=1 SCD=0, 49 | D=0 SCD=1, 147 | -167.6 to 47.7 |
| slow_0p90V_m40C | D_setup_rise | SCD=1, 56 | SCD=0, 109 | -2.5 to 1.0 |
| slow_0p90V_m40C | D_setup_fall | SCD=1, 304 | SCD=0, 0 | 2.6 to 14.4 |
| slow_0p90V_m40C | D_hold_rise | SCD=1, 192 | SCD=0, 0 | 8.0 to 26.1 |
| slow_0p90V_m40C | D_hold_fall | SCD=1, 0 | SCD=0, 156 | -16.3 to -2.6 |
| slow_0p90V_m40C | SCD_setup_rise | D=1, 113 | D=0, 52 | -2.2 to 2.5 |
| slow_0p90V_m40C | SCD_setup_fall | D=1, 320 | D=0, 0 | 3.1 to 14.6 |
| slow_0p90V_m40C | SCD_hold_rise | D=1, 165 | D=0, 0 | 6.5 to 25.7 |
| slow_0p90V_m40C | SCD_hold_fall | D=1, 0 | D=0, 209 | -16.5 to -3.3 |
| slow_0p90V_m40C | SCE_setup_rise | D=1 SCD=0, 309 | D=0 SCD=1, 321 | -373.5 to 154.8 |
| slow_0p90V_m40C | SCE_setup_fall | D=1 SCD=0, 635 | D=0 SCD=1, 235 | -90.1 to 466.2 |
| slow_0p90V_m40C | SCE_hold_rise | D=1 SCD=0, 468 | D=0 SCD=1, 204 | -72.7 to 377.3 |
| slow_0p90V_m40C | SCE_hold_fall | D=1 SCD=0, 0 | D=0 SCD=1, 72 | -486.4 to -1.5 |

The slow_0p90V_m40C figures come from the record of run F. Every SCE table changes its governing state inside the table at typ_1p20V_25C, as DR-21 foresaw. At slow_0p90V_m40C every SCE table but SCE_hold_fall does, and so do D and SCD setup with the data rising. The D and SCD tables of the other cases keep one state throughout, with the other data pin at the level opposite to the new value for setup and equal to it for hold.

In a plain deck with the data pins settled 6.5 ns before the clock edge, the clock-to-output with SCE high and with SCE low agreed within 0.01 ps at three points of the grid at typ_1p20V_25C. The state that governs the arc without `when` is therefore decided by margins of that size, and no value can show a swapped condition. The writer's test compares each `when` and `sdf_cond` with the kit's instead. The run record names the state that governed each grid point of each delay table. In run D at typ_1p20V_25C, the clear's cell_fall took the largest value with CLK low, D high and SCD and SCE low at 27 of its 80 points, and seven other states governed the remaining points.

## Cost

Budgets are those of the architecture: a delay grid at most 4 core-minutes, and a refined constraint table and side state at most 3 core-minutes at typ_1p20V_25C and 5 at slow_0p90V_m40C.

| run | corner | delay transients | delay core-min | constraint transients | constraint core-min | total core-min | wall min | check transients, delay and constraint |
|---|---|---|---|---|---|---|---|---|
| D | typ_1p20V_25C | 3720 | 27.2 | 35216 | 281.1 | 308.3 | 105.7 | 192 and 649 |
| D | slow_0p90V_m40C, stopped in refinement | 2616 | 20.5 | 53899 | 490.2 | 510.7 | 105.6 | not run |
| F | slow_0p90V_m40C | 2616 | 18.1 | 63830 | 573.5 | 591.7 | 86.7 | 192 and 679 |

Run F ran alone on the host with seven workers, and run D beside other runs, so their core-minutes do not compare closely. Run F took 9931 constraint transients more than run D, 18% more. Up to the third round its reference runs added 1264. Its fourth round, the tests that ended run D and the insertions after them, took 9592 against the 1327 of those tests, and its last round of tests took 402.

| corner | table | grid | core-minutes of the first state | core-minutes of the second state |
|---|---|---|---|---|
| typ_1p20V_25C | D_setup_rise | 11 by 11 | 8.1 | 8.6 |
| typ_1p20V_25C | D_setup_fall | 13 by 14 | 13.4 | 12.7 |
| typ_1p20V_25C | D_hold_rise | 12 by 10 | 11.8 | 11.1 |
| typ_1p20V_25C | D_hold_fall | 12 by 12 | 9.5 | 9.9 |
| typ_1p20V_25C | SCD_setup_rise | 11 by 11 | 7.7 | 8.0 |
| typ_1p20V_25C | SCD_setup_fall | 13 by 15 | 13.0 | 12.4 |
| typ_1p20V_25C | SCD_hold_rise | 11 by 10 | 10.8 | 10.1 |
| typ_1p20V_25C | SCD_hold_fall | 12 by 12 | 9.8 | 10.0 |
| typ_1p20V_25C | SCE_setup_rise | 12 by 15 | 14.1 | 12.5 |
| typ_1p20V_25C | SCE_setup_fall | 12 by 12 | 12.1 | 12.3 |
| typ_1p20V_25C | SCE_hold_rise | 15 by 12 | 15.8 | 15.9 |
| typ_1p20V_25C | SCE_hold_fall | 14 by 14 | 15.8 | 13.3 |
| slow_0p90V_m40C | D_setup_rise | 11 by 15 | 13.5 | 13.3 |
| slow_0p90V_m40C | D_setup_fall | 16 by 19 | 22.6 | 21.9 |
| slow_0p90V_m40C | D_hold_rise | 16 by 12 | 17.9 | 16.8 |
| slow_0p90V_m40C | D_hold_fall | 12 by 13 | 17.4 | 18.0 |
| slow_0p90V_m40C | SCD_setup_rise | 11 by 15 | 14.1 | 13.3 |
| slow_0p90V_m40C | SCD_setup_fall | 16 by 20 | 22.4 | 21.6 |
| slow_0p90V_m40C | SCD_hold_rise | 15 by 11 | 16.0 | 15.3 |
| slow_0p90V_m40C | SCD_hold_fall | 11 by 19 | 19.6 | 20.3 |
| slow_0p90V_m40C | SCE_setup_rise | 21 by 30 | 41.4 | 39.6 |
| slow_0p90V_m40C | SCE_setup_fall | 29 by 30 | 48.6 | 50.2 |
| slow_0p90V_m40C | SCE_hold_rise | 24 by 28 | 43.7 | 44.6 |
| slow_0p90V_m40C | SCE_hold_fall | 8 by 9 | 8.4 | 7.8 |

The first state of each table is the one named first in the table of side states. Every table and state misses its budget at both corners, and the delay grid misses its own by a factor of 5 to 7. The delay plan measures 24 edges, against 6 for sg13g2_dfrbp_2: the clock under each of the 8 levels of D, SCD and SCE, and the clear under each of the 16 levels of the clock and those pins. Each side state of a constraint table costs as much as a whole table of sg13g2_dfrbp_2 in run C, or up to twice as much. Runs D and F searched every state in full at every point. The proof step that replaced that search, and its runs, are in the cost report, whose runs AA and AB wrote the per-cell files and run records of sg13g2_sdfrbpq_1 that `samples/` now holds.

## Mapping and the timed path

Yosys's `dfflibmap` leaves sg13g2_sdfrbpq_1 unused, because its `next_state` is neither one pin nor holds `IQ` (method, section Mapping). With both cells in the library of either corner, the register design maps onto sg13g2_dfrbp_2. The timed path into D of sg13g2_sdfrbpq_1 with SCE and SCD tied low passed at both corners in run I, against the 10% limit of the specification.

| corner | edge | OpenSTA (ns) | ngspice (ns) | error of the path delay |
|---|---|---|---|---|
| typ_1p20V_25C | rise | 0.36229 | 0.38492 | -5.88% |
| typ_1p20V_25C | fall | 0.32199 | 0.33476 | -3.82% |
| slow_0p90V_m40C | rise | 1.10586 | 1.16063 | -4.72% |
| slow_0p90V_m40C | fall | 1.00810 | 1.04357 | -3.40% |

## CI time

Run I took 39 min 43 s on two cores. It passed 715 tests, characterised sg13g2_dfrbp_2 at typ_1p20V_25C in 29.8 core-minutes and 15.1 minutes, checked, merged, mapped and timed both cells at both corners, and ended with `SIGNOFF PASS` from `logic` (6 items), `arcs` (152), `reference`, `rebuilt` and the 8 planted faults.
