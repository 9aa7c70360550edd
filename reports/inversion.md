# Temperature inversion

This report gives the inversion supplies that `anvet invert` found on two histories, and the slowest temperature at three supplies. The method is described in the Method document, section Temperature inversion. I1 and I2 used the sweep's defaults of 0.7 V to 1.5 V at process tt. All runs used 200 clock periods of 10 ns, the kit's first slew of 0.0186 ns and first load of 0.001 pF, and each ran one ngspice process at a time.

## Runs

| run | command | commit | ramp session (CPU s) | fixed runs (CPU s) | one-edge deck (CPU s) | total CPU (s) | wall |
|---|---|---|---|---|---|---|---|
| I1 | `anvet invert sg13g2_dllrq_1 --temps -40,25,125` | dbfd3ea | 163.2 | 159.2 | 31.8 | 360.6 | 6 min 2 s |
| I2 | `anvet invert sg13g2_dfrbp_2 --arc CLK:Q --temps -40,25,125` | dbfd3ea | 253.2 | 256.6 | 64.4 | 581.9 | 9 min 47 s |
| I3 | `anvet invert sg13g2_dfrbp_2 --temps -40,125 --process ss --vmin 0.5 --vmax 1.3` | 1332415 | 71.3 | | | | 1 min 55 s |

Each ramp session is one ngspice process that runs the ramp at every temperature, and its temperature probe read each requested temperature back. Every sweep of I1 and I2 used all 200 clock edges and passed its quasi-static check. The fixed runs are those of the quasi-static checks and of the bisection on the sweep's deck, and the one-edge deck's runs are those of the second bisection. The total is the user and system time of the command with its ngspice processes. I1 and I2 ran at the same time, beside a run of `.ci/run` on two other cores. I3 was not run again, and its row keeps the ramp session and the total time recorded at commit 1332415.

At commit 1332415 the ramp sessions of I1 and I2 took 69.5 and 114.7 CPU seconds. Their deck is unchanged, and it gave the same slowest-temperature table below to the last printed digit, so CPU seconds of the two commits do not compare. The plots are `build/invert/sg13g2_dllrq_1_GATE_N_Q_typ.png` (I1) and `build/invert/sg13g2_dfrbp_2_CLK_Q_typ.png` (I2).

## Inversion supplies

Below each supply the hotter temperature gives the shorter delay. Each crossing was bisected to 5 mV twice with fixed-supply runs at both temperatures. The first history is the sweep's three-period deck, bisected from the ramp's bracket. The second is the one-edge deck from the cleared state, bisected from a bracket 20 mV either side of the first crossing. Each history's crossing lies where the straight line through the differences at its last bracket's ends crosses zero. The sensitivity is the change of supply per ps of the cold delay less the hot one, on the sweep's deck and then on the one-edge deck. The reported supply is the mean of the two crossings rounded to the decimal place of their difference's leading digit, never finer than 0.1 mV, and it is printed to that place.

| cell and arc | temperatures | edge | sweep's deck (V) | one-edge deck (V) | difference (mV) | sensitivity (mV/ps) | reported (V) | ramp (V) | ramp bracket (V) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dllrq_1 GATE_N to Q (I1) | -40 C and 125 C | rise | 1.1480 | 1.1475 | 0.5 | -10.0, -9.7 | 1.1478 | 1.1477 | 1.0647 to 1.2306 |
| | -40 C and 125 C | fall | 1.1426 | 1.1411 | 1.6 | -12.5, -12.5 | 1.142 | 1.1421 | 1.0559 to 1.2284 |
| | -40 C and 25 C | rise | 1.1345 | 1.1344 | 0.1 | -25.6, -22.5 | 1.1345 | 1.1345 | 0.9321 to 1.3369 |
| | -40 C and 25 C | fall | 1.1470 | 1.1454 | 1.6 | -35.9, -32.8 | 1.146 | 1.1467 | 0.9404 to 1.3529 |
| | 25 C and 125 C | rise | 1.1571 | 1.1564 | 0.7 | -16.6, -16.7 | 1.1568 | 1.1566 | 1.0110 to 1.3023 |
| | 25 C and 125 C | fall | 1.1396 | 1.1383 | 1.3 | -21.6, -20.6 | 1.139 | 1.1391 | 0.9990 to 1.2793 |
| sg13g2_dfrbp_2 CLK to Q (I2) | -40 C and 125 C | rise | 1.2141 | 1.2129 | 1.2 | -11.8, -12.3 | 1.213 | 1.2136 | 1.1160 to 1.3112 |
| | -40 C and 125 C | fall | 1.1382 | 1.1369 | 1.3 | -9.1, -8.9 | 1.138 | 1.1378 | 1.0606 to 1.2150 |
| | -40 C and 25 C | rise | 1.1952 | 1.1933 | 1.9 | -28.2, -28.2 | 1.194 | 1.1948 | 0.9150 to 1.4746 |
| | -40 C and 25 C | fall | 1.1770 | 1.1759 | 1.1 | -28.3, -23.9 | 1.176 | 1.1767 | 0.9766 to 1.3769 |
| | 25 C and 125 C | rise | 1.2259 | 1.2250 | 0.9 | -21.5, -20.0 | 1.2255 | 1.2258 | 1.0562 to 1.3953 |
| | 25 C and 125 C | fall | 1.1117 | 1.1104 | 1.3 | -13.8, -14.2 | 1.111 | 1.1112 | 0.9866 to 1.2359 |

Every bracket of both histories held one sign change, no one-edge bracket needed a widening, and no crossing was left unconfirmed. The one-edge deck puts every crossing 0.1 mV to 1.9 mV below the sweep's deck. For sg13g2_dllrq_1 between -40 C and 125 C that is 0.5 mV for rise and 1.6 mV for fall, not the 12.4 mV and 4.8 mV of the one-edge deck in design review finding DR-24, which these runs do not reproduce.

The sensitivity lies between -8.9 and -12.5 mV per ps between -40 C and 125 C, and between -13.8 and -35.9 mV per ps between adjacent temperatures, whose delays differ less. The two histories give it within 5 mV per ps of each other.

The ramp's crossings lie up to 0.5 mV below those on the sweep's deck. Up to commit 1332415 a crossing was the middle of the last bracket. The ramp's estimate sits at the middle of its bracket and therefore at an end of every later bracket of the bisection, so that middle lay half a last bracket, 1.2 mV to 2.4 mV, above the ramp's estimate, and I1 gave 1.1489 V and 1.1435 V for rise and fall between -40 C and 125 C. The ramp brackets span 154 mV to 560 mV because each curve's quasi-static bound of 2% or 2 ps is divided by the small slope of the difference near the crossing.

`tests/test_invert.py` runs `anvet invert` on sg13g2_dfrbp_2 CLK to Q at -40 C and 125 C over 40 clock periods and then runs the fixed-supply deck at both temperatures 20 mV either side of the rising edge's crossing on the sweep's deck. Below it the 125 C delay is shorter than the -40 C one, and above it longer. It bisects the one-edge deck of sg13g2_dllrq_1 GATE_N to Q alone, from the rising crossing of I1 on the sweep's deck, and runs it 10 mV either side of the crossing it finds, with the same result. Its tests of the reported supply give both supplies in either order, differences of 9.9 mV and 10.1 mV on either side of a change of place, a difference below 0.1 mV, and a missing history, which fails.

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

At 1.08 V, the supply of the shipped slow corner, both arcs are slowest at -40 C. At 1.2 V the rising CLK to Q of sg13g2_dfrbp_2 lies between its -40 C and 25 C crossing and its 25 C and 125 C crossing, so 25 C is the slowest there, by 0.17 ps over -40 C.

## A temperature that stops working

Run I3 swept sg13g2_dfrbp_2 at ss from 0.5 V. Its minimum working VDD was 0.6473 V at -40 C and 0.5358 V at 125 C. Between them the worst-temperature file names -40 C as the slowest at every grid supply, where its delay is written as `fails`. Its inversion supplies were 1.1834 V for rise and 1.1210 V for fall, each the middle of the last bracket on the sweep's deck, without a second history.
