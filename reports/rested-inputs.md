# Rested inputs

This report gives the setup and hold tables of sg13g2_dfrbp_2 and sg13g2_sdfrbpq_1 at typ_1p20V_25C and slow_0p90V_m40C after the change of issue 42 (DR-45 and DR-46 of the design review). Every setup and hold search now starts from the held state's DC point, the clock is a preparing history of every setup and hold table, and the history study keeps an end of each net on both sides of its idle one (method, sections Steps and Preparing histories). The tables below were printed by `python reports/rested_inputs.py` from the committed run records, from `reports/rested/points.json` and from `reports/rested/rests.json`.

## Runs

| run | commit | what ran | workers |
|---|---|---|---|
| AO | d547d2c | `anvet corner` of sg13g2_dfrbp_2 at typ_1p20V_25C, and its check | 3, and 1 for the check |
| AP | d547d2c | `anvet corner` of sg13g2_sdfrbpq_1 at typ_1p20V_25C, in the same process as run AO, and its check | 3, and 4 for the check |
| AQ | d547d2c | `anvet corner` of sg13g2_dfrbp_2 at slow_0p90V_m40C, and its check | 5, and 1 for the check |
| AR | d547d2c | `anvet corner` of sg13g2_sdfrbpq_1 at slow_0p90V_m40C, in the same process as run AQ, and its check | 5, and 4 for the check |
| AS | d547d2c | `rested_inputs.py rests`, the search of issue 42's first point after each way of resting the stored state | 1 |
| AT | after AR | `rested_inputs.py points`, issue 42's four points by a deck that rests every input from the DC point, against the samples of runs AK and AL and of runs AP and AR | 1 |

Runs AO to AR shared the machine's eight cores. The core-minutes are those of this machine, which ran a constraint transient of sg13g2_dfrbp_2 at typ_1p20V_25C in 0.13 core-seconds, where the machine of run AM took 0.30, so they are compared with runs AK to AN by transients only. Against those runs the constraint transients rose by 25% (AO against AM), 20% (AP against AK), 21% (AQ against AN) and 28% (AR against AL), from the clock's histories and the opposite ends.

| run | cell | corner | constraint transients | history study transients | core-min | wall min | delay core-min | states within budget |
|---|---|---|---|---|---|---|---|---|
| AO | sg13g2_dfrbp_2 | typ_1p20V_25C | 13128 | 461 | 33.2 | 11.7 | 2.5 | 1 of 6 |
| AP | sg13g2_sdfrbpq_1 | typ_1p20V_25C | 65732 | 3057 | 227.6 | 79.3 | 10.7 | 2 of 28 |
| AQ | sg13g2_dfrbp_2 | slow_0p90V_m40C | 19512 | 449 | 52.3 | 11.4 | 3.0 | 2 of 6 |
| AR | sg13g2_sdfrbpq_1 | slow_0p90V_m40C | 91328 | 3005 | 348.7 | 73.5 | 8.2 | 4 of 28 |

## Issue 42's points

The deck of `tests/test_rested_inputs.py` holds every input at its level from the DC operating point, gives one clock pulse that stores the old value and then the tested edges, with no `.ic`. Run AT bisected it to 0.25 ps at each point and read the written setup of both sets of samples there. The samples of runs AK and AL lay 6.6 to 18.8 ps below it, and those of runs AP and AR lie within 0.9 ps.

| corner | table | side state | slews (ns) | direct (ps) | AK and AL (ps) | error (ps) | AP and AR (ps) | error (ps) |
|---|---|---|---|---|---|---|---|---|
| slow_0p90V_m40C | D setup_rising fall_constraint | SCE=0 SCD=0 | 2.4037, 0.0808 | 1815.9 | 1801.7 | -14.2 | 1814.9 | -0.9 |
| slow_0p90V_m40C | SCD setup_rising fall_constraint | SCE=1 D=0 | 2.4037, 0.0808 | 1815.8 | 1801.8 | -13.9 | 1815.0 | -0.8 |
| slow_0p90V_m40C | SCE setup_rising fall_constraint | D=1 SCD=0 | 2.4556, 2.3 | 1173.1 | 1154.3 | -18.8 | 1172.3 | -0.8 |
| typ_1p20V_25C | SCE setup_rising fall_constraint | D=1 SCD=0 | 2.1963, 2.1963 | 324.5 | 318.0 | -6.6 | 324.4 | -0.2 |

## Ways of resting

Run AS searched setup of D falling with SCD and SCE low at the first point of issue 42, 0.25 ps apart, after each preparation. A transient rest at the held levels comes down from the value of the stored state, whose clock pulse is recent, to the DC point's value after 0.1 s, and the DC point and the rests of 0.1 s and 1 s agree within 0.01 ps. The check rests each stored state by the transient of 1 s. A D pulse 2 ns before the tested edges lowers the setup, and the clock's setting moves raise it back to the stored state's value, so the clock's history governs this point.

| preparation | setup (ps) | transients |
|---|---|---|
| the stored state, not rested | 1815.5 | 8 |
| operating point | 1811.4 | 9 |
| transient of 0.001 s | 1815.1 | 9 |
| transient of 0.01 s | 1812.6 | 10 |
| transient of 0.1 s | 1811.4 | 10 |
| transient of 1 s | 1811.4 | 10 |
| operating point, then a D pulse | 1772.1 | 10 |
| operating point, then the clock's setting moves | 1815.5 | 8 |

## Histories

The clock's history governs most grid points of the setup and hold tables at slow_0p90V_m40C and more than a third at typ_1p20V_25C, as the counts below show for the tables of D, SCD and SCE. At slow_0p90V_m40C the clock's end of net7 (0.745 V against 0.871 V at rest) raises setup with the data falling by 5.0 to 5.7 ps at the kit-comparison point and lowers hold by 5.2 to 6.3 ps. That end lies on the other side of the idle end from the 1.087 V that a data pulse leaves, and the study kept it or the clock's end of net9 as an opposite end in 21 search variants of the two cells there. At typ_1p20V_25C the data pulse's end of net7 is the opposite one, and the study kept 22 opposite ends of net7 and net9. The run records list every net with its ends under `floating`.

| run | grid points of the setup and hold tables | governed by the present state | by the clock's history | by a data pin's history |
|---|---|---|---|---|
| AO | 570 | 121 | 318 | 131 |
| AP | 1845 | 454 | 695 | 696 |
| AQ | 912 | 153 | 722 | 37 |
| AR | 3451 | 1070 | 2091 | 290 |

## Check

Every table of the four cell-corners passed its check, which searched each side state and the check's own histories at four points a table, rested by its own transient, and stepped each kept net at each of its ends. No forced step failed: 80, 560, 100 and 656 of them ran in the checks of runs AO to AR, 16, 80, 20 and 112 of them at an opposite end. The worst setup and hold points are these, against the 3 ps bound.

| corner | cell | kind | table | worst point (ns) | table (ps) | ngspice (ps) | error (ps) | within |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_dfrbp_2 | setup | D setup_rising from CLK rise_constraint | 0.6623, 0.4115 | 230.27 | 231.23 | 0.96 | yes |
| typ_1p20V_25C | sg13g2_dfrbp_2 | hold | D hold_rising from CLK fall_constraint | 0.5785, 0.03129 | -170.05 | -170.88 | 0.83 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | setup | D setup_rising from CLK fall_constraint | 2.168, 0.02575 | 534.58 | 536.08 | 1.50 | yes |
| typ_1p20V_25C | sg13g2_sdfrbpq_1 | hold | SCE hold_rising from CLK fall_constraint | 2.401, 0.6397 | -331.93 | -330.61 | 1.32 | yes |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | setup | D setup_rising from CLK rise_constraint | 2.247, 1.823 | 1000.29 | 1001.00 | 0.71 | yes |
| slow_0p90V_m40C | sg13g2_dfrbp_2 | hold | D hold_rising from CLK rise_constraint | 2.45, 1.367 | -755.54 | -756.46 | 0.91 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | setup | SCD setup_rising from CLK rise_constraint | 0.947, 0.7215 | 905.71 | 906.70 | 0.99 | yes |
| slow_0p90V_m40C | sg13g2_sdfrbpq_1 | hold | SCE hold_rising from CLK fall_constraint | 1.52, 0.2004 | -1035.08 | -1036.02 | 0.94 | yes |

The check transients (delay, constraint, forced steps) were 48, 466 and 116 in run AO, 192, 3786 and 872 in run AP, 48, 459 and 148 in run AQ, and 192, 3717 and 1064 in run AR.

## Cost by table and side state

Each row counts a side state with its histories against one budget line of the architecture, 3 core-minutes at typ_1p20V_25C and 5 at slow_0p90V_m40C. The budget rows of `signoff/pending` take their figures from here.

| run | table | side state | histories | grid points governed | transients | core-min |
|---|---|---|---|---|---|---|
| AO | RESET_B_recovery_rise | D=1 | RESET_B | 110 | 1512 | 3.8 |
| AO | RESET_B_removal_rise | D=1 | RESET_B, CLK | 121 | 2637 | 6.2 |
| AO | D_setup_rise | one state | none | 121 | 1197 | 2.8 |
| AO | D_setup_fall | one state | CLK, D | 121 | 2131 | 5.0 |
| AO | D_hold_rise | one state | CLK | 196 | 3109 | 6.2 |
| AO | D_hold_fall | one state | D, CLK | 132 | 2542 | 5.2 |
| AP | RESET_B_recovery_rise | D=1 SCD=1 SCE=0 | RESET_B | 546 | 6392 | 18.6 |
| AP | RESET_B_recovery_rise | D=1 SCD=0 SCE=0 | RESET_B | 167 | 4317 | 12.7 |
| AP | RESET_B_removal_rise | D=1 SCD=1 SCE=0 | RESET_B, CLK | 120 | 2622 | 7.3 |
| AP | RESET_B_removal_rise | D=1 SCD=0 SCE=0 | RESET_B, CLK | 1 | 1150 | 3.1 |
| AP | D_setup_rise | SCD=1 SCE=0 | D | 0 | 790 | 2.6 |
| AP | D_setup_rise | SCD=0 SCE=0 | none | 121 | 1028 | 3.1 |
| AP | D_setup_fall | SCD=1 SCE=0 | CLK, D | 195 | 2776 | 8.8 |
| AP | D_setup_fall | SCD=0 SCE=0 | D, CLK | 0 | 1833 | 6.0 |
| AP | D_hold_rise | SCD=1 SCE=0 | D, CLK | 110 | 2725 | 8.0 |
| AP | D_hold_rise | SCD=0 SCE=0 | D, CLK | 0 | 2101 | 6.1 |
| AP | D_hold_fall | SCD=1 SCE=0 | D, CLK | 0 | 2079 | 5.7 |
| AP | D_hold_fall | SCD=0 SCE=0 | D, CLK | 144 | 2676 | 7.2 |
| AP | SCD_setup_rise | D=1 SCE=1 | SCD | 0 | 787 | 2.5 |
| AP | SCD_setup_rise | D=0 SCE=1 | none | 121 | 1019 | 3.0 |
| AP | SCD_setup_fall | D=1 SCE=1 | CLK, SCD | 182 | 2668 | 8.5 |
| AP | SCD_setup_fall | D=0 SCE=1 | SCD, CLK | 0 | 1740 | 5.8 |
| AP | SCD_hold_rise | D=1 SCE=1 | SCD, CLK | 120 | 2807 | 8.3 |
| AP | SCD_hold_rise | D=0 SCE=1 | SCD, CLK | 0 | 2137 | 6.2 |
| AP | SCD_hold_fall | D=1 SCE=1 | SCD, CLK | 0 | 2068 | 5.7 |
| AP | SCD_hold_fall | D=0 SCE=1 | SCD, CLK | 144 | 2685 | 7.4 |
| AP | SCE_setup_rise | D=1 SCD=0 | D, CLK | 96 | 2239 | 8.6 |
| AP | SCE_setup_rise | D=0 SCD=1 | D | 84 | 1545 | 5.4 |
| AP | SCE_setup_fall | D=1 SCD=0 | SCD | 129 | 1912 | 7.0 |
| AP | SCE_setup_fall | D=0 SCD=1 | SCD, CLK | 51 | 2045 | 7.8 |
| AP | SCE_hold_rise | D=1 SCD=0 | D, CLK | 130 | 3263 | 10.6 |
| AP | SCE_hold_rise | D=0 SCD=1 | D, CLK | 38 | 2885 | 9.1 |
| AP | SCE_hold_fall | D=1 SCD=0 | SCD, CLK | 41 | 2602 | 8.8 |
| AP | SCE_hold_fall | D=0 SCD=1 | SCD, CLK | 139 | 2841 | 8.9 |
| AQ | RESET_B_recovery_rise | D=1 | RESET_B | 104 | 1440 | 4.2 |
| AQ | RESET_B_removal_rise | D=1 | RESET_B | 130 | 2364 | 6.5 |
| AQ | D_setup_rise | one state | none | 153 | 1343 | 3.6 |
| AQ | D_setup_fall | one state | D, CLK | 150 | 2292 | 6.2 |
| AQ | D_hold_rise | one state | D, CLK | 384 | 7626 | 16.8 |
| AQ | D_hold_fall | one state | D, CLK | 225 | 4447 | 10.0 |
| AR | RESET_B_recovery_rise | D=1 SCD=1 SCE=0 | RESET_B | 47 | 1148 | 3.7 |
| AR | RESET_B_recovery_rise | D=1 SCD=0 SCE=0 | RESET_B | 57 | 1072 | 3.4 |
| AR | RESET_B_removal_rise | D=1 SCD=1 SCE=0 | RESET_B | 125 | 2324 | 7.5 |
| AR | RESET_B_removal_rise | D=1 SCD=0 SCE=0 | RESET_B | 5 | 845 | 2.7 |
| AR | D_setup_rise | SCD=1 SCE=0 | D | 68 | 1777 | 6.3 |
| AR | D_setup_rise | SCD=0 SCE=0 | D | 97 | 1573 | 5.6 |
| AR | D_setup_fall | SCD=1 SCE=0 | D, CLK | 0 | 3124 | 11.5 |
| AR | D_setup_fall | SCD=0 SCE=0 | D, CLK | 288 | 4467 | 15.7 |
| AR | D_hold_rise | SCD=1 SCE=0 | D, CLK | 165 | 3385 | 11.1 |
| AR | D_hold_rise | SCD=0 SCE=0 | D, CLK | 0 | 2595 | 8.6 |
| AR | D_hold_fall | SCD=1 SCE=0 | D, CLK | 0 | 3243 | 10.0 |
| AR | D_hold_fall | SCD=0 SCE=0 | D, CLK | 168 | 4209 | 12.5 |
| AR | SCD_setup_rise | D=1 SCE=1 | SCD | 121 | 1941 | 6.8 |
| AR | SCD_setup_rise | D=0 SCE=1 | SCD | 44 | 1318 | 4.7 |
| AR | SCD_setup_fall | D=1 SCE=1 | SCD, CLK | 0 | 3083 | 11.2 |
| AR | SCD_setup_fall | D=0 SCE=1 | SCD, CLK | 304 | 4421 | 15.4 |
| AR | SCD_hold_rise | D=1 SCE=1 | SCD, CLK | 154 | 3274 | 10.7 |
| AR | SCD_hold_rise | D=0 SCE=1 | SCD, CLK | 0 | 2526 | 8.4 |
| AR | SCD_hold_fall | D=1 SCE=1 | SCD, CLK | 0 | 3230 | 10.0 |
| AR | SCD_hold_fall | D=0 SCE=1 | SCD, CLK | 168 | 4131 | 12.4 |
| AR | SCE_setup_rise | D=1 SCD=0 | D, CLK | 286 | 5560 | 23.7 |
| AR | SCE_setup_rise | D=0 SCD=1 | D | 294 | 4037 | 16.3 |
| AR | SCE_setup_fall | D=1 SCD=0 | SCD | 446 | 4874 | 19.6 |
| AR | SCE_setup_fall | D=0 SCD=1 | SCD, CLK | 226 | 5490 | 22.8 |
| AR | SCE_hold_rise | D=1 SCD=0 | D, CLK | 399 | 7660 | 27.3 |
| AR | SCE_hold_rise | D=0 SCD=1 | D, CLK | 151 | 7005 | 24.9 |
| AR | SCE_hold_fall | D=1 SCD=0 | SCD, CLK | 0 | 1342 | 5.2 |
| AR | SCE_hold_fall | D=0 SCD=1 | SCD, CLK | 72 | 1674 | 6.1 |

## Not done

Only setup and hold searches start from the DC point with a stored sequence. Recovery and removal already start from the operating point with the pin asserted. The delay plan still reads its state 2 ns after its last preparing edge. In one probe outside any run record, CLK to Q rising of sg13g2_sdfrbpq_1 with D high and SCD and SCE low, at the first slew and 1 fF, moved by 0.1 ps or less between D high from the DC point and D rising 2 ns or 6 ns before the clock, at both corners. No other delay arc was probed. A state in which two pins moved 2 ns before the tested edges, such as the data pin and the clock together, is no history, since each history pulses one pin. No table and side state meets its budget in every run, and the budget row of `signoff/pending` gives the figures.
