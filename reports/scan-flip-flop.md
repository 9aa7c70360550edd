# Scan flip-flop

This report gives the characterisation of sg13g2_sdfrbpq_1 at typ_1p20V_25C and slow_0p90V_m40C: its agreement with the kit and with direct runs, the side state that governs each table that holds for every state, and its cost against the per-table budgets of the architecture. Each figure names the run that made it. The tables of cost, governing states and check errors were printed by `reports/cell_tables.py` from the run records and check reports of the runs named.

## Runs

Both runs ran on the 8-core host of the cost report, with both corners at once, so that all eight cores were busy. Run C also ran the test suite beside them. Their core-minutes therefore run higher than those of run S of the cost report for the same work: sg13g2_dfrbp_2 took 36.9 core-minutes at typ_1p20V_25C in run C against 22.9 in run S, and its written tables came out the same to the last digit at both corners.

| run | commit | what ran | workers |
|---|---|---|---|
| C | 80453ed | `anvet corner`, `anvet check` and `anvet merge` of sg13g2_dfrbp_2 at both corners. Its first try of sg13g2_sdfrbpq_1 stopped after the delay grid on a sort of the conditional tables, fixed in the next commit. | 3 at typ_1p20V_25C, 5 at slow_0p90V_m40C |
| D | 2165146 | `anvet corner` and `anvet check` of sg13g2_sdfrbpq_1 at both corners | 3 at typ_1p20V_25C, 5 at slow_0p90V_m40C |
| E | 2165146 and the samples of runs C and D | `signoff run signoff/sample.toml` | |

## Outcome

At typ_1p20V_25C the cell was written, passed `anvet check` and signed off (run E). At slow_0p90V_m40C the refinement of six constraint tables still missed its 1.5 ps bound after the three rounds that the method allows, so no per-cell file was written, the check did not run, and the cell stands on `signoff/pending` as `anvet:liberty:sg13g2_sdfrbpq_1/slow_0p90V_m40C/present`.

| table | worst test error of the last round (ps) |
|---|---|
| SCE_setup_fall | 2.69, at constrained slew 1.533 ns and related slew 0.2932 ns |
| SCE_hold_rise | 2.13 |
| SCE_setup_rise | 2.07 |
| SCD_hold_fall | 1.71 |
| D_setup_fall | 1.50 |
| SCD_setup_fall | 1.50 |

The other six tables met the bound. The worst miss lies in a grid cell of SCE_setup_fall whose corners are governed by different side states, D high and SCD low at the constrained slew 1.4704 ns and D low and SCD high at 1.6778 ns. There the written table, the larger of two surfaces, has a fold that bilinear interpolation does not follow. The other misses were not examined.

## Agreement with the kit

`signoff`'s `reference` check passed at typ_1p20V_25C in run E. From its `models/reference.typ_1p20V_25C.csv`, the median of the absolute difference from the kit's tables is as follows.

| cell | delays and slews | setup and hold |
|---|---|---|
| sg13g2_sdfrbpq_1 | 2.0% over 1120 points | 5.8% over 1837 points |
| sg13g2_dfrbp_2 | 3.4% over 840 points | 6.3% over 569 points |

The kit's SCE setup with SCE falling, at 0.51636 ns on both axes, is 216.5 ps. Run D found 222.1 ps with D low and SCD high, and 268.8 ps with D high and SCD low, and wrote the larger (DR-30 of the design review). `tests/test_constraints.py` repeats that point.

## Check

`anvet check` on the file of run D at typ_1p20V_25C searched every side state at every check point and ran every measured edge of the check's own stimulus. The worst error of each class is given below, and every class is within its bound.

| class | worst table | point | error (ps) | bound (ps) |
|---|---|---|---|---|
| delay | Q clear from RESET_B cell_fall | 0.9592 ns, 0.08134 pF | 6.13 | 28.88 |
| transition | Q clear from RESET_B fall_transition | 2.051 ns, 0.01027 pF | 1.55 | 5.55 |
| setup | D setup_rising from CLK fall_constraint | 2.168 ns, 0.02575 ns | 1.11 | 3.00 |
| hold | SCD hold_rising from CLK rise_constraint | 2.161 ns, 1.788 ns | 0.67 | 3.00 |

`signoff`'s `arcs` check passed with 76 items for both cells (run E). It simulates each constraint at one grid point, where the cell must work at the written value and be disturbed 30% short of it.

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
| slow_0p90V_m40C | D_setup_fall | SCD=1, 272 | SCD=0, 0 | 2.6 to 14.3 |
| slow_0p90V_m40C | D_hold_rise | SCD=1, 192 | SCD=0, 0 | 8.0 to 26.1 |
| slow_0p90V_m40C | D_hold_fall | SCD=1, 0 | SCD=0, 156 | -16.3 to -2.6 |
| slow_0p90V_m40C | SCD_setup_rise | D=1, 113 | D=0, 52 | -2.2 to 2.5 |
| slow_0p90V_m40C | SCD_setup_fall | D=1, 256 | D=0, 0 | 3.1 to 14.6 |
| slow_0p90V_m40C | SCD_hold_rise | D=1, 165 | D=0, 0 | 6.5 to 25.7 |
| slow_0p90V_m40C | SCD_hold_fall | D=1, 0 | D=0, 143 | -16.5 to -3.3 |
| slow_0p90V_m40C | SCE_setup_rise | D=1 SCD=0, 235 | D=0 SCD=1, 290 | -373.5 to 154.8 |
| slow_0p90V_m40C | SCE_setup_fall | D=1 SCD=0, 367 | D=0 SCD=1, 89 | -90.1 to 466.2 |
| slow_0p90V_m40C | SCE_hold_rise | D=1 SCD=0, 386 | D=0 SCD=1, 142 | -72.7 to 377.3 |
| slow_0p90V_m40C | SCE_hold_fall | D=1 SCD=0, 0 | D=0 SCD=1, 72 | -486.4 to -1.5 |

The slow_0p90V_m40C figures come from the record that run D left in `build/cells/slow_0p90V_m40C/partial/` when the cell stopped. Every SCE table changes its governing state inside the table at typ_1p20V_25C, as DR-21 foresaw, and so do D and SCD setup with the data rising at slow_0p90V_m40C. The D and SCD tables of the other cases keep one state throughout, with the other data pin at the level opposite to the new value for setup and equal to it for hold.

In a plain deck with the data pins settled 6.5 ns before the clock edge, the clock-to-output with SCE high and with SCE low agreed within 0.01 ps at three points of the grid at typ_1p20V_25C. The state that governs the arc without `when` is therefore decided by margins of that size, and no value can show a swapped condition. The writer's test compares each `when` and `sdf_cond` with the kit's instead. The run record names the state that governed each grid point of each delay table. In run D at typ_1p20V_25C, the clear's cell_fall took the largest value with CLK low, D high and SCD and SCE low at 27 of its 80 points, and seven other states governed the remaining points.

## Cost

Budgets are those of the architecture: a delay grid at most 4 core-minutes, and a refined constraint table and side state at most 3 core-minutes at typ_1p20V_25C and 5 at slow_0p90V_m40C.

| corner | delay transients | delay core-min | constraint transients | constraint core-min | total core-min | wall min | check transients, delay and constraint |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 3720 | 27.2 | 35216 | 281.1 | 308.3 | 105.7 | 192 and 649 |
| slow_0p90V_m40C | 2616 | 20.5 | 53899 | 490.2 | 510.7 | 105.6 | not run |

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
| slow_0p90V_m40C | D_setup_rise | 11 by 15 | 13.8 | 13.7 |
| slow_0p90V_m40C | D_setup_fall | 16 by 17 | 20.8 | 19.8 |
| slow_0p90V_m40C | D_hold_rise | 16 by 12 | 17.0 | 16.1 |
| slow_0p90V_m40C | D_hold_fall | 12 by 13 | 16.6 | 17.1 |
| slow_0p90V_m40C | SCD_setup_rise | 11 by 15 | 14.3 | 13.7 |
| slow_0p90V_m40C | SCD_setup_fall | 16 by 16 | 19.6 | 18.6 |
| slow_0p90V_m40C | SCD_hold_rise | 15 by 11 | 16.0 | 15.2 |
| slow_0p90V_m40C | SCD_hold_fall | 11 by 13 | 15.5 | 15.9 |
| slow_0p90V_m40C | SCE_setup_rise | 21 by 25 | 36.2 | 35.1 |
| slow_0p90V_m40C | SCE_setup_fall | 19 by 24 | 30.6 | 31.6 |
| slow_0p90V_m40C | SCE_hold_rise | 24 by 22 | 35.3 | 36.5 |
| slow_0p90V_m40C | SCE_hold_fall | 8 by 9 | 9.0 | 8.2 |

The first state of each table is the one named first in the table of side states. Every table and state misses its budget at both corners, and the delay grid misses its own by a factor of 5 to 7. The delay plan measures 24 edges, against 6 for sg13g2_dfrbp_2: the clock under each of the 8 levels of D, SCD and SCE, and the clear under each of the 16 levels of the clock and those pins. Each side state of a constraint table costs as much as a whole table of sg13g2_dfrbp_2 in run C, or up to twice as much. The saving that the architecture allows, leaving a state out of a grid cell where it trails the other by more than 3 ps at all four corners and at the test point, is not built. On the governing counts above it would save most of the second state's searches in the D and SCD tables at typ_1p20V_25C, where one state trails throughout, and little in the SCE tables. These figures stand under `anvet:budget:cell-corner` on `signoff/pending`, and the characterisation does not fit CI, which takes the committed file of run D at typ_1p20V_25C.

## Mapping and the timed path

Yosys's `dfflibmap` leaves sg13g2_sdfrbpq_1 unused, because its `next_state` is neither one pin nor holds `IQ` (method, section Mapping). With both cells in the typ_1p20V_25C library, the register design maps onto sg13g2_dfrbp_2. The timed path into D of sg13g2_sdfrbpq_1 with SCE and SCD tied low passes at typ_1p20V_25C. At slow_0p90V_m40C both are left out with the cell, and `tests/test_mapping.py` lists its scan cases there as expected failures that name the pending row.
