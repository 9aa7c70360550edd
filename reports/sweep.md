# Ramp sweep

This report gives the figures of `anvet sweep` and of the seed deck regression. Each run below is named by a letter, and the commit it ran at is given with it. The method is described in `doc/method.rst`, section Ramp sweep. Every figure comes from a run on one core, and CPU seconds are those of the ngspice processes.

## Runs

| run | commit | command |
|---|---|---|
| S1 | 1332415 | `anvet sweep sg13g2_dfrbp_2 --arc CLK:Q --temp 125` |
| S2 | 1332415 | `anvet sweep sg13g2_dfrbp_2 --arc CLK:Q --temp -40 --process ss --vmin 0.3 --vmax 1.1` |
| S3 | 1332415 | `anvet sweep sg13g2_slgcp_1 --arc CLK:GCLK --temp 125` |
| S4 | 1332415 | `make seed-deck` |
| S5 | 1332415 | S1 with `--periods 40`, `--periods 20` and `--periods 10` |
| F1 to F3 | 1332415 | S1 in a copy of the project with one fault patch of `tests/faults/` applied |

## sg13g2_dfrbp_2 CLK to Q at 125 C

Run S1 ramped VDD from 0.7 V to 1.5 V over 200 clock periods of 10 ns, which is 3.98 mV a period, at process tt with the kit's first slew of 0.0186 ns and first load of 0.001 pF. Every one of the 200 clock edges produced its output edge, so the arc works over the whole span and the minimum working VDD lies below 0.7 V. The curve is `build/sweep/sg13g2_dfrbp_2_CLK_Q_typ_125C.csv`, and its plot is `build/sweep/sg13g2_dfrbp_2_CLK_Q_typ_125C.png`. These rows are taken from it.

| edge | vdd_v | delay_ps |
|---|---|---|
| rise | 0.703980 | 799.885 |
| fall | 0.707960 | 731.526 |
| rise | 1.197513 | 219.663 |
| fall | 1.201493 | 191.199 |
| rise | 1.492040 | 153.680 |
| fall | 1.496020 | 134.620 |

### Quasi-static check

The fixed-supply runs of S1 measured each edge with `.meas` at the deck's own `vdd/2`.

| VDD (V) | edge | ramp (ps) | fixed (ps) | error (ps) | bound (ps) |
|---|---|---|---|---|---|
| 0.78 | rise | 586.95 | 587.12 | -0.17 | 11.74 |
| 0.78 | fall | 535.33 | 535.51 | -0.18 | 10.71 |
| 1.10 | rise | 257.87 | 258.07 | -0.20 | 5.16 |
| 1.10 | fall | 226.62 | 226.79 | -0.17 | 4.54 |
| 1.42 | rise | 165.33 | 165.54 | -0.21 | 3.31 |
| 1.42 | fall | 145.24 | 145.34 | -0.10 | 2.91 |

No edge failed in S1, so the two boundary runs were not made. Run S2 covers them.

### Time

The ramp run of S1 took 36.3 CPU seconds for 100 rise and 100 fall points. Its three fixed-supply runs took 2.6 CPU seconds together, about 0.87 s each, and each gives one rise and one fall at one supply. Fixed runs would therefore need about 87 CPU seconds for the same 100 supplies of each edge, 2.4 times the ramp. A transient with a ramping supply costs more a clock period than one at a fixed supply, so the ramp saves less than its single run suggests.

## Minimum working VDD

Run S2 swept the same arc at ss and -40 C from 0.3 V to 1.1 V. The scanner dropped the first clock edge, at 0.3040 V, because the output had not settled under the clear at that supply. Of the next 85 edges up to 0.6423 V, 84 produced no output edge within a period. The one that did, at 0.5627 V, gave a rise after 1480 ps, and one falling output edge at 661.9 ns found no clock edge within a period and was counted as unpaired. The minimum working VDD is 0.6463 V, the lowest point above the last failure, where the output rose 5212 ps after the clock edge. The fixed run 10 mV above it, at 0.6563 V, produced both edges, and the fixed run 10 mV below, at 0.6363 V, did not. The three check points lie on the working span from 0.6463 V to 1.1 V.

| VDD (V) | edge | ramp (ps) | fixed (ps) | error (ps) | bound (ps) |
|---|---|---|---|---|---|
| 0.6916 | rise | 2879.03 | 2892.91 | -13.88 | 57.86 |
| 0.6916 | fall | 2688.88 | 2702.16 | -13.28 | 54.04 |
| 0.8731 | rise | 780.61 | 781.33 | -0.72 | 15.63 |
| 0.8731 | fall | 677.77 | 678.63 | -0.86 | 13.57 |
| 1.0546 | rise | 388.14 | 388.29 | -0.14 | 7.77 |
| 1.0546 | fall | 325.39 | 325.74 | -0.34 | 6.51 |

The ramp run of S2 took 27.2 CPU seconds.

## Clock gate

Run S3 swept sg13g2_slgcp_1 CLK to GCLK at 125 C with GATE held high and SCE low. Both edges of the clock were paired with the GCLK edge of the same direction, and all 400 were used. Near 1.2 V GCLK rose 74.06 ps after CLK, at 1.1975 V, and fell 60.39 ps after it, at 1.1995 V. The quasi-static check passed at all six points, with a worst error of -0.23 ps against a bound of 2 ps. The ramp run took 16.0 CPU seconds.

## A faster ramp

Run S5 repeated S1 with fewer clock periods over the same span.

| periods | mV a period | worst error against its bound | check |
|---|---|---|---|
| 200 | 3.98 | -0.21 ps of 3.31 ps, from S1 | passed |
| 40 | 19.5 | 1.27 ps of 11.74 ps | passed |
| 20 | 38.1 | 7.34 ps of 11.74 ps | passed |
| 10 | 72.7 | the falling series does not reach 0.78 V and the rising one does not reach 1.42 V | missed |

The fault `fast_ramp` sets the default to 10 periods, the first count in this series at which the check misses.

## Faults

Each fault was applied to a copy of the project and the command of S1 run in it.

| run | fault | outcome of S1 |
|---|---|---|
| F1 | `previous_reference_edge` | all 200 clock edges unpaired or failed, no point, check missed, exit 1 |
| F2 | `fixed_threshold` | check missed at 0.78 V rise (601.43 ps against 587.12 ps) and fall (505.05 ps against 535.51 ps) and at 1.42 V fall (149.41 ps against 145.34 ps), exit 1 |
| F3 | `fast_ramp` | check missed as at 10 periods above, exit 1 |

In `signoff/sample.toml` the two scanner faults are caught by `tests/test_edges.py`, and `fast_ramp` by `tests/test_sweep.py::test_default_sweep_is_quasi_static`, which runs the command of S1.

## Seed deck

Run S4 ran the six-stage inverter chain of the reference document "PropDelay_vs_VCC" with its own level-8 models, its control section replaced by the sweep engine's. The scanner dropped the first reference edge, at 3.0001 V, because the chain starts from zero voltages and had no settled quarter period before it. Its output would have read 344.9 ps. The other 24 edges, 12 rise and 12 fall from 3.08 V to 4.92 V, were all paired. The ngspice run took 0.4 CPU seconds.

| annotated in the document, for information | nearest point of S4 |
|---|---|
| 1200 ps at 3 V | 1247.8 ps (fall) at 3.0802 V |
| 700 ps at 5 V | 810.0 ps (rise) at 4.9201 V |

The curve is `build/sweep/seed_deck.csv`. Its falling edges are slower than its rising ones by about 50 ps at the top of the ramp (857.8 ps at 4.84 V against 810.0 ps at 4.92 V), which the document's annotation does not separate.
