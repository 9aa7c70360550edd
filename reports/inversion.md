# Temperature inversion

This report gives the inversion supplies that `anvet invert` found, and the slowest temperature at three supplies. The method is described in `doc/method.rst`, section Temperature inversion. All runs ran at commit 1332415 on one core each, with the sweep's defaults of 0.7 V to 1.5 V over 200 clock periods of 10 ns at process tt, the kit's first slew of 0.0186 ns and first load of 0.001 pF.

## Runs

| run | command | ramp session | total |
|---|---|---|---|
| I1 | `anvet invert sg13g2_dllrq_1 --temps -40,25,125` | 69.5 CPU seconds | 2 min 23 s |
| I2 | `anvet invert sg13g2_dfrbp_2 --arc CLK:Q --temps -40,25,125` | 114.7 CPU seconds | 3 min 43 s |
| I3 | `anvet invert sg13g2_dfrbp_2 --temps -40,125 --process ss --vmin 0.5 --vmax 1.3` | 71.3 CPU seconds | 1 min 55 s |

Each ramp session is one ngspice process that runs the ramp at every temperature, and its temperature probe read each requested temperature back. Every sweep of I1 and I2 used all 200 clock edges and passed its quasi-static check. The rest of each run's time is the fixed-supply runs of the quasi-static checks and of the bisections. The plots are `build/invert/sg13g2_dllrq_1_GATE_N_Q_typ.png` (I1) and `build/invert/sg13g2_dfrbp_2_CLK_Q_typ.png` (I2).

## Inversion supplies

Below each supply the hotter temperature gives the shorter delay. The fixed-run value is the middle of a bracket bisected to 5 mV with fixed-supply runs at both temperatures. The ramp value is the crossing of the two ramp curves that the bracket was centred on.

| cell and arc | temperatures | edge | fixed runs (V) | ramp (V) | bracket (V) |
|---|---|---|---|---|---|
| sg13g2_dllrq_1 GATE_N to Q (I1) | -40 C and 125 C | rise | 1.1489 | 1.1477 | 1.0647 to 1.2306 |
| | -40 C and 125 C | fall | 1.1435 | 1.1421 | 1.0559 to 1.2284 |
| | -40 C and 25 C | rise | 1.1361 | 1.1345 | 0.9321 to 1.3369 |
| | -40 C and 25 C | fall | 1.1483 | 1.1467 | 0.9404 to 1.3529 |
| | 25 C and 125 C | rise | 1.1589 | 1.1566 | 1.0110 to 1.3023 |
| | 25 C and 125 C | fall | 1.1413 | 1.1391 | 0.9990 to 1.2793 |
| sg13g2_dfrbp_2 CLK to Q (I2) | -40 C and 125 C | rise | 1.2151 | 1.2136 | 1.1160 to 1.3112 |
| | -40 C and 125 C | fall | 1.1402 | 1.1378 | 1.0606 to 1.2150 |
| | -40 C and 25 C | rise | 1.1970 | 1.1948 | 0.9150 to 1.4746 |
| | -40 C and 25 C | fall | 1.1783 | 1.1767 | 0.9766 to 1.3769 |
| | 25 C and 125 C | rise | 1.2271 | 1.2258 | 1.0562 to 1.3953 |
| | 25 C and 125 C | fall | 1.1132 | 1.1112 | 0.9866 to 1.2359 |

Every bracket held one sign change, so no crossing was left unconfirmed. The ramp's crossings lie 1.2 mV to 2.4 mV below the fixed-run values. The brackets span 154 mV to 560 mV because each curve's quasi-static bound of 2% or 2 ps is divided by the small slope of the difference near the crossing.

`tests/test_invert.py` runs `anvet invert` on sg13g2_dfrbp_2 CLK to Q at -40 C and 125 C over 40 clock periods and then runs the fixed-supply deck at both temperatures 20 mV either side of the rising edge's inversion supply. Below it the 125 C delay is shorter than the -40 C one, and above it longer.

## Slowest temperature

The slowest temperature at each supply is read from `build/invert/<cell>_<from>_<to>_typ_worst.csv`. Delays are in ps.

| cell and arc | VDD (V) | edge | -40 C | 25 C | 125 C | slowest |
|---|---|---|---|---|---|---|
| sg13g2_dllrq_1 GATE_N to Q (I1) | 0.90 | rise | 434.64 | 405.41 | 363.37 | -40 C |
| | 0.90 | fall | 334.84 | 312.04 | 281.70 | -40 C |
| | 1.08 | rise | 252.01 | 249.13 | 243.26 | -40 C |
| | 1.08 | fall | 194.14 | 191.49 | 188.01 | -40 C |
| | 1.20 | rise | 195.24 | 197.49 | 199.72 | 125 C |
| | 1.20 | fall | 150.21 | 151.59 | 154.01 | 125 C |
| sg13g2_dfrbp_2 CLK to Q (I2) | 0.90 | rise | 493.29 | 456.49 | 401.82 | -40 C |
| | 0.90 | fall | 433.76 | 396.68 | 358.64 | -40 C |
| | 1.08 | rise | 285.15 | 279.16 | 267.70 | -40 C |
| | 1.08 | fall | 243.39 | 237.98 | 235.45 | -40 C |
| | 1.20 | rise | 220.07 | 220.24 | 218.85 | 25 C |
| | 1.20 | fall | 186.05 | 186.89 | 191.64 | 125 C |

At 1.08 V, the supply of the shipped slow corner, both arcs are slowest at -40 C. At 1.2 V the rising CLK to Q of sg13g2_dfrbp_2 lies between its -40 C and 25 C crossing at 1.1970 V and its 25 C and 125 C crossing at 1.2271 V, so 25 C is the slowest there, by 0.17 ps over -40 C.

## A temperature that stops working

Run I3 swept sg13g2_dfrbp_2 at ss from 0.5 V. Its minimum working VDD was 0.6473 V at -40 C and 0.5358 V at 125 C. Between them the worst-temperature file names -40 C as the slowest at every grid supply, where its delay is written as `fails`. Its inversion supplies were 1.1834 V for rise and 1.1210 V for fall.
