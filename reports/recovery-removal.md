# Recovery and removal

This report gives the recovery and removal tables of RESET_B of sg13g2_dfrbp_2 and sg13g2_sdfrbpq_1 at typ_1p20V_25C and slow_0p90V_m40C. It gives their errors in the check, one point of each against the kit's typical table, the side states and histories that govern them, the reset-release path timed by OpenSTA, and their cost against the per-table budgets of the architecture. The method is that of section Recovery and removal of the method. The tables were printed by `python reports/recovery_removal.py` from the committed run records and check verdicts and from the reports that `anvet reset` wrote on the merged libraries.

## Runs

| run | commit | what ran | workers |
|---|---|---|---|
| AK | e08779f | `anvet corner` of sg13g2_sdfrbpq_1 at typ_1p20V_25C, and its check at 786e62c | 3 |
| AL | e08779f | `anvet corner` of sg13g2_sdfrbpq_1 at slow_0p90V_m40C, and its check at 786e62c | 4, and 7 for the check |
| AM | e08779f | `anvet corner` of sg13g2_dfrbp_2 at typ_1p20V_25C, and its check at 237eab3 | 1, and 2 for the check |
| AN | e08779f | `anvet corner` of sg13g2_dfrbp_2 at slow_0p90V_m40C, and its check at 6a48045 | 1, and 2 for the check |

The four runs shared the machine's eight cores, so their wall times are longer than those of runs AD to AG. Between e08779f and the check commits the characterisation path did not change. The twelve setup and hold tables of sg13g2_sdfrbpq_1 in run AK came out equal, grid and values, to those of run AD.

| run | constraint transients | history study transients | constraint core-min | total core-min | wall min | check transients (delay, constraint, forced steps) |
|---|---|---|---|---|---|---|
| AK | 54721 | 2361 | 385.2 | 430.9 | 158.1 | 192, 2172, 632 |
| AL | 71137 | 2203 | 579.1 | 621.3 | 178.0 | 192, 2086, 856 |
| AM | 10491 | 374 | 52.8 | 61.3 | 62.5 | 48, 351, 72 |
| AN | 16134 | 355 | 89.3 | 99.2 | 101.2 | 48, 370, 136 |

Against runs AD to AG, which held no recovery or removal, the constraint transients rose by 36% in run AK, 8% in run AL, 63% in run AM and 22% in run AN.

## Check

Every table of the four cell-corners passed its check. The worst point of each recovery and removal table is this, against the 3 ps bound that the specification sets for setup and hold.

| corner | cell | table | worst point (ns) | table (ps) | ngspice (ps) | error (ps) | bound (ps) | within |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_dfrbp_2 | RESET_B_recovery_rise | 0.2428, 2.161 | 56.34 | 57.20 | 0.86 | 3.00 | yes |
| typ_1p20V_25C | sg13g2_dfrbp_2 | RESET_B_removal_rise | 0.6523, 0.08045 | -257.02 | -257.77 | 0.75 | 3.00 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | 2.477, 2.413 | 487.36 | 486.60 | 0.76 | 3.00 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 0.8732, 0.6221 | -233.54 | -233.29 | 0.25 | 3.00 | yes |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_recovery_rise | 1.43, 2.215 | 592.83 | 593.59 | 0.76 | 3.00 | yes |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_removal_rise | 2.375, 0.7369 | -1295.67 | -1294.73 | 0.94 | 3.00 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | 0.7469, 0.2442 | 747.89 | 747.32 | 0.56 | 3.00 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 2.37, 1.12 | -1168.57 | -1169.07 | 0.50 | 3.00 | yes |

## Against the kit

At the kit-comparison point, 0.51636 ns on both axes, every side state and history was searched in full. The kit's typical table is compared with the written value there at typ_1p20V_25C (runs AK and AM). The written recovery lies 7.84 ps (4.1%) above the kit's for sg13g2_dfrbp_2 and 3.35 ps (1.7%) above for sg13g2_sdfrbpq_1, and the written removal 1.09 ps below and 0.54 ps above.

| cell | table | state | point (ns) | value (ps) | kit typical (ps) | difference (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | RESET_B_recovery_rise | D=1 | 0.51636, 0.51636 | 198.83 | 190.98 | 7.84 |
| sg13g2_dfrbp_2 | RESET_B_recovery_rise | D=1 history=RESET_B | 0.51636, 0.51636 | 196.92 | 190.98 | 5.94 |
| sg13g2_dfrbp_2 | RESET_B_recovery_rise | written | 0.51636, 0.51636 | 198.83 | 190.98 | 7.84 |
| sg13g2_dfrbp_2 | RESET_B_removal_rise | D=1 | 0.51636, 0.51636 | -183.89 | -180.80 | -3.09 |
| sg13g2_dfrbp_2 | RESET_B_removal_rise | D=1 history=RESET_B | 0.51636, 0.51636 | -181.89 | -180.80 | -1.09 |
| sg13g2_dfrbp_2 | RESET_B_removal_rise | D=1 history=CLK | 0.51636, 0.51636 | -184.39 | -180.80 | -3.59 |
| sg13g2_dfrbp_2 | RESET_B_removal_rise | written | 0.51636, 0.51636 | -181.89 | -180.80 | -1.09 |
| sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | D=1 SCD=1 SCE=0 | 0.51636, 0.51636 | 199.43 | 196.08 | 3.35 |
| sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | D=1 SCD=1 SCE=0 history=RESET_B | 0.51636, 0.51636 | 197.49 | 196.08 | 1.41 |
| sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | D=1 SCD=0 SCE=0 | 0.51636, 0.51636 | 199.42 | 196.08 | 3.35 |
| sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | D=1 SCD=0 SCE=0 history=RESET_B | 0.51636, 0.51636 | 197.49 | 196.08 | 1.41 |
| sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | written | 0.51636, 0.51636 | 199.43 | 196.08 | 3.35 |
| sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=1 SCE=0 | 0.51636, 0.51636 | -177.92 | -175.71 | -2.21 |
| sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=1 SCE=0 history=RESET_B | 0.51636, 0.51636 | -175.17 | -175.71 | 0.54 |
| sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=1 SCE=0 history=CLK | 0.51636, 0.51636 | -179.02 | -175.71 | -3.31 |
| sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=0 SCE=0 | 0.51636, 0.51636 | -177.92 | -175.71 | -2.21 |
| sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=0 SCE=0 history=RESET_B | 0.51636, 0.51636 | -175.17 | -175.71 | 0.54 |
| sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=0 SCE=0 history=CLK | 0.51636, 0.51636 | -179.02 | -175.71 | -3.31 |
| sg13g2_sdfrbpq_1 | RESET_B_removal_rise | written | 0.51636, 0.51636 | -175.17 | -175.71 | 0.54 |

## Side states, histories and cost

The history study keeps net10 in every recovery and removal table, at the end that a release pulse leaves. It keeps net9 as well in every removal table and in the recovery tables at slow_0p90V_m40C, where its furthest end comes from a clock pulse at typ_1p20V_25C and from a release pulse at slow_0p90V_m40C. A release pulse lowers recovery and raises removal. The release pulse's history therefore governs every point of every removal table, and the operating point governs every point of the recovery tables except 49 of the 713 of sg13g2_sdfrbpq_1 at typ_1p20V_25C. In sg13g2_sdfrbpq_1 both levels of SCD give the same removal at the kit-comparison point, and SCD high governs 546 of the 713 points of recovery at typ_1p20V_25C. Only the kept nets are listed here, and the run records hold every listed net under `floating`.

| corner | cell | table | side state | kept net | idle end (V) | other end (V) | pulsed pin | shift (ps) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_dfrbp_2 | RESET_B_recovery_rise | D=1 | net10 | 1.030 | 0.806 | RESET_B | -1.61 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | RESET_B_removal_rise | D=1 | net10 | 1.030 | 0.806 | RESET_B | 1.70 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | RESET_B_removal_rise | D=1 | net9 | 0.064 | 0.384 | CLK | -0.38 |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | D=1 SCD=1 SCE=0 | net10 | 1.030 | 0.806 | RESET_B | -1.63 |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | D=1 SCD=0 SCE=0 | net10 | 1.030 | 0.806 | RESET_B | -1.63 |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=1 SCE=0 | net10 | 1.030 | 0.806 | RESET_B | 1.75 |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=1 SCE=0 | net9 | 0.064 | 0.384 | CLK | -1.14 |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=0 SCE=0 | net10 | 1.030 | 0.806 | RESET_B | 1.75 |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=0 SCE=0 | net9 | 0.064 | 0.384 | CLK | -1.09 |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_recovery_rise | D=1 | net10 | 0.730 | 0.419 | RESET_B | -9.51 |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_recovery_rise | D=1 | net9 | 0.175 | -0.374 | RESET_B | -1.02 |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_removal_rise | D=1 | net11 | 0.117 | -0.244 | RESET_B | -0.30 |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_removal_rise | D=1 | net10 | 0.730 | 0.419 | RESET_B | 9.60 |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_removal_rise | D=1 | net9 | 0.175 | -0.374 | RESET_B | 13.05 |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | D=1 SCD=1 SCE=0 | net10 | 0.730 | 0.419 | RESET_B | -9.66 |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | D=1 SCD=1 SCE=0 | net9 | 0.175 | -0.374 | RESET_B | -1.17 |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | D=1 SCD=0 SCE=0 | net10 | 0.730 | 0.419 | RESET_B | -9.66 |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | D=1 SCD=0 SCE=0 | net9 | 0.175 | -0.374 | RESET_B | -1.12 |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=1 SCE=0 | net10 | 0.730 | 0.419 | RESET_B | 9.70 |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=1 SCE=0 | net9 | 0.175 | -0.374 | RESET_B | 15.30 |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=0 SCE=0 | net10 | 0.730 | 0.419 | RESET_B | 9.70 |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | D=1 SCD=0 SCE=0 | net9 | 0.175 | -0.374 | RESET_B | 15.30 |

Grid points governed, searches, transients and core-minutes by table and side state, against the architecture's budget of 3 core-minutes a constraint table and side state at typ_1p20V_25C and 5 at slow_0p90V_m40C, are these. A state with its histories counts against one budget line, and the table names each history so that the governing one shows. The recovery of sg13g2_sdfrbpq_1 at typ_1p20V_25C grew to 23 by 31 points. It rises from 130 ps to 1220 ps along the RESET_B slew at the first clock slew and bends most above 1 ns of RESET_B slew, as the kit's typical table does (1237.7 ps at the last RESET_B slew), and it cost 74.7 core-minutes of the run's 385.2.

| corner | cell | table | grid | side state | grid points governed | searches | transients | core-min | budget | within |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_dfrbp_2 | RESET_B_recovery_rise | 10 by 11 | D=1 | 110 | 154 | 1085 | 6.1 | 3 | no |
| typ_1p20V_25C | sg13g2_dfrbp_2 | RESET_B_recovery_rise | 10 by 11 | D=1 history=RESET_B | 0 | 11 | 341 | 2.0 | 3 | yes |
| typ_1p20V_25C | sg13g2_dfrbp_2 | RESET_B_removal_rise | 11 by 11 | D=1 | 0 | 13 | 394 | 2.1 | 3 | yes |
| typ_1p20V_25C | sg13g2_dfrbp_2 | RESET_B_removal_rise | 11 by 11 | D=1 history=RESET_B | 121 | 162 | 1840 | 10.2 | 3 | no |
| typ_1p20V_25C | sg13g2_dfrbp_2 | RESET_B_removal_rise | 11 by 11 | D=1 history=CLK | 0 | 12 | 397 | 2.1 | 3 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | 23 by 31 | D=1 SCD=1 SCE=0 | 507 | 714 | 4352 | 30.0 | 3 | no |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | 23 by 31 | D=1 SCD=1 SCE=0 history=RESET_B | 39 | 120 | 2038 | 14.3 | 3 | no |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | 23 by 31 | D=1 SCD=0 SCE=0 | 157 | 248 | 2484 | 17.7 | 3 | no |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | 23 by 31 | D=1 SCD=0 SCE=0 history=RESET_B | 10 | 59 | 1831 | 12.7 | 3 | no |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 11 by 11 | D=1 SCD=1 SCE=0 | 0 | 13 | 403 | 2.6 | 3 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 11 by 11 | D=1 SCD=1 SCE=0 history=RESET_B | 120 | 162 | 1836 | 12.1 | 3 | no |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 11 by 11 | D=1 SCD=1 SCE=0 history=CLK | 0 | 12 | 383 | 2.5 | 3 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 11 by 11 | D=1 SCD=0 SCE=0 | 0 | 12 | 387 | 2.5 | 3 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 11 by 11 | D=1 SCD=0 SCE=0 history=RESET_B | 1 | 13 | 380 | 2.5 | 3 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 11 by 11 | D=1 SCD=0 SCE=0 history=CLK | 0 | 12 | 383 | 2.5 | 3 | yes |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_recovery_rise | 8 by 13 | D=1 | 104 | 137 | 930 | 6.4 | 5 | no |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_recovery_rise | 8 by 13 | D=1 history=RESET_B | 0 | 11 | 338 | 2.3 | 5 | yes |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_removal_rise | 10 by 13 | D=1 | 0 | 14 | 446 | 3.0 | 5 | yes |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | RESET_B_removal_rise | 10 by 13 | D=1 history=RESET_B | 130 | 175 | 1910 | 12.5 | 5 | no |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | 8 by 13 | D=1 SCD=1 SCE=0 | 47 | 80 | 733 | 5.0 | 5 | no |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | 8 by 13 | D=1 SCD=1 SCE=0 history=RESET_B | 0 | 11 | 407 | 3.0 | 5 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | 8 by 13 | D=1 SCD=0 SCE=0 | 57 | 77 | 661 | 4.6 | 5 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_recovery_rise | 8 by 13 | D=1 SCD=0 SCE=0 history=RESET_B | 0 | 11 | 403 | 3.0 | 5 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 10 by 13 | D=1 SCD=1 SCE=0 | 0 | 13 | 435 | 2.9 | 5 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 10 by 13 | D=1 SCD=1 SCE=0 history=RESET_B | 125 | 175 | 1887 | 12.1 | 5 | no |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 10 by 13 | D=1 SCD=0 SCE=0 | 0 | 12 | 419 | 2.8 | 5 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | RESET_B_removal_rise | 10 by 13 | D=1 SCD=0 SCE=0 history=RESET_B | 5 | 16 | 424 | 2.7 | 5 | yes |

## Reset-release path

`anvet reset` timed the release path of section Reset release of the method on the sample libraries merged from runs AK to AN, into each flip-flop at each corner. OpenSTA reported both checks, and each requirement agreed with the written table interpolated by hand at OpenSTA's slews. The slack is that of the path as the gate sets it, with a clock period of 3 ns at typ_1p20V_25C and 10.67 ns at slow_0p90V_m40C, scaled with the corner's settling time as in the timed path.

| corner | capture cell | check | OpenSTA (ps) | table by hand (ps) | slack (ps) | agrees |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_dfrbp_2 | recovery | 154.08 | 154.08 | 2483.12 | yes |
| typ_1p20V_25C | sg13g2_dfrbp_2 | removal | -133.91 | -133.91 | 496.71 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | recovery | 154.63 | 154.63 | 2482.57 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | removal | -129.24 | -129.24 | 492.04 | yes |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | recovery | 499.59 | 499.59 | 9061.07 | yes |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | removal | -411.72 | -411.72 | 1517.72 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | recovery | 499.31 | 499.30 | 9061.35 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | removal | -395.64 | -395.64 | 1501.65 | yes |

## Probes

These probes ran while the tables were built, each a single search or a few transients outside any run record, and they chose the present preparation of the release searches and the check's own sequences.

The first version of the release plan released RESET_B, clocked a 1 in and asserted RESET_B again before each search. At commit b7710c9 its recovery of sg13g2_dfrbp_2 at typ_1p20V_25C, 0.51636 ns on both axes, was 197.03 ps. The deck of `tests/test_release.py`, written by hand from power-up with no preparing edge, was bisected to 0.06 ps at the same point and put the boundary at 198.87 ps with its time step at 1 ps and at 5 ps with a 50 ps limit alike, so the time step was not the cause. The two prepared states differed on five nets, and net10 was 0.787 V after the first version's edges against 1.030 V at the operating point. With the operating point as the present preparation (commit e08779f), the same search gave 198.83 ps.

The first version of the check's own state forced every kept net of a side state by `.ic` to its recorded other end at once. In run AM it missed the removal of sg13g2_dfrbp_2 at typ_1p20V_25C by 3.13 ps at (0.6523, 0.08045) ns. At that point, with the search code of commit 4ca1c2a and a resolution of 0.05 ps, the removal boundary was as follows.

| prepared state | removal (ps) |
|---|---|
| operating point | -260.15 |
| after a RESET_B pulse | -257.80 |
| after a CLK pulse | -261.75 |
| net10 at 0.806 V | -258.80 |
| net10, net8 and net11 at the ends of the RESET_B pulse | -258.75 |
| net10 at 0.806 V and net9 at 0.384 V, the first check state | -260.35 |
| all four | -260.30 |

The RESET_B pulse leaves net9 at -0.251 V, below its idle 0.064 V, while its recorded other end is the 0.384 V that a CLK pulse leaves. The first check state thus mixed the ends of two pulses and fell 2.55 ps below the history that governs the table. The check now prepares each history with its own sequence (method, section Preparing histories), and in run AM's check with it the removal's worst error was 0.75 ps.

## Not done

The states in which SCE selects SCD are not searched for recovery or removal of sg13g2_sdfrbpq_1, since the architecture has the selected data pin carry the value. The latches' recovery and removal wait for the latch bench and stand on `signoff/pending`. No table and side state meets its budget in full, and the budget row of `signoff/pending` gives the figures.
