# First slice: sg13g2_dfrbp_2 at typ_1p20V_25C

Every figure here comes from two runs of `.ci/run` on commit 725382f, each in a fresh clone with an empty HOME on this machine, which has 8 cores. The first run had all 8 cores, and the second ran under `taskset -c 0,1`. The characterisation and sign-off figures are from the first run, read from `build/cells/typ_1p20V_25C/sg13g2_dfrbp_2.json`, `build/signoff/sample/report.json` and `build/signoff/sample/models/reference.typ_1p20V_25C.csv`. The library that this run built is identical, byte for byte, to the committed sample `samples/anvet_sg13g2_typ_1p20V_25C.lib`.

## Runs and cost

| kind | transients |
|---|---|
| delay, on the final 7 by 10 grid | 49 |
| refinement, at interval midpoints | 144 |
| constraint step | 1260 |
| capacitance | 3 |

| run | core-minutes for the cell | wall minutes for the cell |
|---|---|---|
| 8 cores | 20.5 | 4.1 |
| 2 cores | 18.3 | 10.2 |

The budget for one cell at one corner is 15 core-minutes, so the cell is over it in both runs. The overrun stands on `signoff/pending` as `anvet:budget:cell-corner`. The constraint steps come from six searches of 16 points each, 13 steps a point on average.

Refinement added the loads 6.725 fF, 12.45 fF and 23.9 fF to the kit's seven, one in each round, all in the first load interval, where the delay bends most. No slew was added.

## CI time

| cores | whole `.ci/run` |
|---|---|
| 8 | 5 min 53 s |
| 2 (`taskset -c 0,1`) | 12 min 7 s |

The limit is 60 minutes on two cores.

## Sign-off

`signoff run signoff/sample.toml` ended with `SIGNOFF PASS` in both runs. All 31 items of its `arcs` check passed, the between-point items among them. Its median error of delays and slews against the kit's typical tables is 3.43% over 840 entries, where the bound is 25%. The delay or slew table furthest from the kit is the RESET_B to Q_N `rise_transition` (preset), with a median of 7.3%, computed from the reference file as the absolute difference over the kit's value. `signoff` does not judge constraints against the kit, and its median for them is 4.4%.

## Hold with the output switching

Each hold point was searched twice, once with Q already at the old data and once with Q opposite to it (case 2 of the second review). The search with Q switching gave the larger hold at all 32 points. The largest gap lies at the longest data slew and the shortest clock slew.

| D edge | Q still (ps) | Q switching (ps) |
|---|---|---|
| rise | -489.7 | -261.6 |
| fall | -585.3 | -328.6 |

The written hold is the larger of the two, so the first search alone would have written a hold up to 257 ps too short.
