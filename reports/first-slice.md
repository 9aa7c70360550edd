# First slice: sg13g2_dfrbp_2 at typ_1p20V_25C

Every figure here comes from one of two runs of `.ci/run` on commit 6e3dcd1, each in a fresh clone with an empty HOME on this machine (8 cores). The first run had all 8 cores. The second ran under `taskset -c 0,1`. The characterisation figures are from the first run's record `build/cells/typ_1p20V_25C/sg13g2_dfrbp_2.json`, and the sign-off figures from its `build/signoff/sample/report.json` and `models/reference.typ_1p20V_25C.csv`.

## Runs and cost

| kind | transients |
|---|---|
| delay, on the final 7 by 10 grid | 49 |
| refinement, at interval midpoints | 144 |
| constraint step | 1360 |
| capacitance | 3 |

The cell took 24.6 core-minutes at this corner, against the 15 core-minutes budgeted. The delay and refinement transients cost about 3 s each because one transient holds 32 input edges. The constraint steps cost about 0.45 s each, at 14 steps a point on average over the 96 searched points (six searches on the 4 by 4 grid). The overrun stands on `signoff/pending` as `anvet:budget:cell-corner`.

Refinement added the loads 6.725 fF, 12.45 fF and 23.9 fF to the kit's seven, one in each round, all in the first load interval where the delay bends most. No slew was added.

## CI time

| cores | whole `.ci/run` |
|---|---|
| 8 | 6 min 22 s |
| 2 (`taskset -c 0,1`) | TWO_CORE_TIME |

The limit is 60 minutes on two cores.

## Sign-off

`signoff run signoff/sample.toml` ended with `SIGNOFF PASS`. All 31 items of its `arcs` check passed, including the between-point items. Its median error of delays and slews against the kit's typical tables is 3.42% over 840 entries, where the bound is 25%. The table furthest from the kit is the RESET_B to Q_N `rise_transition` (preset), with a median of 7.3% (computed from `models/reference.typ_1p20V_25C.csv` as the absolute difference over the kit's value). Constraints are not judged against the kit by `signoff`, and its median for them is 4.5%.

## Hold with the output switching

Each hold point was searched twice, once with Q already at the old data and once with Q opposite to it (the second review's case 2). The search with Q switching gave the larger hold at all 32 points. The largest gap is at the longest data slew and the shortest clock slew.

| D edge | Q still (ps) | Q switching (ps) |
|---|---|---|
| rise | -492.3 | -261.5 |
| fall | -585.2 | -328.7 |

The written hold is the larger of the two, so the first rule alone would have written a hold up to 257 ps too short.
