# Floating nodes and the preparing history

This report gives the history study of both flip-flops at both sample corners and of sg13g2_sdfrbpq_1 at slow_0p90V_125C, the searches of DR-40's points with the check's own states at both ends, and how far the written tables moved once the histories were searched as side states. The method is that of section Preparing histories of the method.

## Runs

| run | commit | what ran | workers |
|---|---|---|---|
| AD | a27e0a2 | `anvet corner` and `anvet check` of sg13g2_sdfrbpq_1 at typ_1p20V_25C | 3, and 1 for the check |
| AE | a27e0a2 | `anvet corner` and `anvet check` of sg13g2_sdfrbpq_1 at slow_0p90V_m40C | 4 |
| AF | a27e0a2 | `anvet corner` and `anvet check` of sg13g2_dfrbp_2 at typ_1p20V_25C | 1 |
| AG | a27e0a2 | `anvet corner` and `anvet check` of sg13g2_dfrbp_2 at slow_0p90V_m40C | 3 |
| AH | d0c4780 | `python reports/floating_nodes.py study slow_0p90V_125C sg13g2_sdfrbpq_1` | 1 |
| AI | a27e0a2 | `python reports/floating_nodes.py points` on the run record of run AD | 1 |
| AJ | a27e0a2 | `python reports/floating_nodes.py points` on the run record of run AE | 1 |

Runs AD to AG are those of the cost report. slow_0p90V_125C is a user corner that is not characterised, and run AH ran its study alone. The studies of runs AD to AG are in their run records under `floating`, and that of run AH is `reports/floating/study_sg13g2_sdfrbpq_1_slow_0p90V_125C.json`.

## Findings

The finder lists eight nets of sg13g2_sdfrbpq_1 in one side state or another, net3, net7, net9, net12 and net62 to net65, and four of sg13g2_dfrbp_2, net3, net7, net9 and net12. The filter keeps net7, net9 and net62 to net65 of the scan flip-flop, and net7 and net9 of sg13g2_dfrbp_2.

| cell | corner | run | side states with a kept net | kept shifts (ps) |
|---|---|---|---|---|
| sg13g2_sdfrbpq_1 | typ_1p20V_25C | AD | 20 of 24 | -4.53 to 5.00 |
| sg13g2_sdfrbpq_1 | slow_0p90V_m40C | AE | 24 of 24 | -20.10 to 19.30 |
| sg13g2_sdfrbpq_1 | slow_0p90V_125C | AH | 24 of 24 | -15.38 to 17.40 |
| sg13g2_dfrbp_2 | typ_1p20V_25C | AF | 2 of 4 | -5.09 to 6.25 |
| sg13g2_dfrbp_2 | slow_0p90V_m40C | AG | 4 of 4 | -17.64 to 21.05 |

The ends of net62 in the SCE rising tables with D high and SCD low, and its shift of the hold's switching boundary at the kit-comparison point, are these. A pulse on D and one on SCE leave it at the same other end within 5 mV at every corner.

| corner | run | idle end (V) | other end (V) | shift (ps) |
|---|---|---|---|---|
| typ_1p20V_25C | AD | 0.189 | 0.398 | 3.03 |
| slow_0p90V_m40C | AE | 0.175 | 0.488 | 10.82 |
| slow_0p90V_125C | AH | 0.172 | 0.350 | 6.02 |

At DR-40's points the written value lies within 3 ps of the largest state, the check's own state at the other ends included (runs AI and AJ). At (2.0926, 0.88968) ns the SCE rising hold is -279.42 ps at typ_1p20V_25C against -280.11 ps for the largest state, and -982.96 ps at slow_0p90V_m40C against -982.53 ps. The present preparation alone gives -285.25 ps and -1000.50 ps there, the values of DR-40. At (0.14304, 0.14304) ns the SCE rising setup is governed by the present preparation, and the other end lowers it by 6.71 ps at typ_1p20V_25C and 25.06 ps at slow_0p90V_m40C, so the table keeps the larger value.

Among the written tables, SCE hold rising moved most, by up to 5.50 ps at typ_1p20V_25C and 19.72 ps at slow_0p90V_m40C, where the D history governs. Every other table of sg13g2_sdfrbpq_1 moved by 1.35 ps or less, and those of sg13g2_dfrbp_2 by 0.24 ps or less. The tables below give each table's largest move with its point and governing state.

A plain batch deck that runs the governing history from time zero with no `.ic` puts the SCE rising hold at typ_1p20V_25C and (1.8852, 0.88968) ns, a grid point of run AD, within 0.5 ps of the written value. At (2.0926, 0.88968) ns, which run AD's grid does not hold, the deck's boundary is -280.52 ps and the written value, interpolated between 1.8852 ns and 2.5074 ns, lies 1.10 ps above it. That is within the refinement bound of 1.5 ps and the check bound, but not within the 0.5 ps that the test asks for, so `tests/test_floating.py` lists it as a miss.

## Tables

The rest of this report was written by `python reports/floating_nodes.py report`, with the run records of runs AD to AG, those of runs AA to AC as the earlier records, the study of run AH and the point searches of runs AI and AJ.

## sg13g2_sdfrbpq_1 at typ_1p20V_25C

Run AD. The study ran 2061 transients.

| table | side state | variant | net | idle end (V) | other end (V) | pulsed pin | shift (ps) | |
|---|---|---|---|---|---|---|---|---|
| D_setup_rise | SCD=1 SCE=0 | still | net63 | 1.031 | 0.813 | SCE | -3.06 | kept |
| D_setup_rise | SCD=1 SCE=0 | still | net9 | 0.064 | -0.205 | D | -0.21 | dropped |
| D_setup_rise | SCD=1 SCE=0 | still | net62 | 1.200 | 1.423 | SCD | +0.02 | dropped |
| D_setup_rise | SCD=1 SCE=0 | still | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| D_setup_rise | SCD=0 SCE=0 | still | net63 | 0.049 | 0.384 | SCD | +0.00 | dropped |
| D_setup_rise | SCD=0 SCE=0 | still | net9 | 0.064 | -0.205 | D | -0.17 | dropped |
| D_setup_rise | SCD=0 SCE=0 | still | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| D_setup_fall | SCD=1 SCE=0 | still | net12 | 0.786 | 0.821 | D | +0.01 | dropped |
| D_setup_fall | SCD=1 SCE=0 | still | net62 | 1.200 | 0.815 | SCD | +0.00 | dropped |
| D_setup_fall | SCD=1 SCE=0 | still | net7 | 0.809 | 1.389 | D | -4.52 | kept |
| D_setup_fall | SCD=0 SCE=0 | still | net63 | 0.049 | -0.240 | SCD | +0.07 | dropped |
| D_setup_fall | SCD=0 SCE=0 | still | net12 | 0.786 | 0.821 | SCE | +0.01 | dropped |
| D_setup_fall | SCD=0 SCE=0 | still | net62 | 0.392 | 0.376 | SCD | +0.28 | dropped |
| D_setup_fall | SCD=0 SCE=0 | still | net7 | 0.809 | 1.389 | SCE | -4.53 | kept |
| D_hold_rise | SCD=1 SCE=0 | capture | net63 | 0.794 | 0.822 | SCD | -0.31 | kept |
| D_hold_rise | SCD=1 SCE=0 | capture | net12 | 0.801 | 0.826 | SCE | +0.00 | dropped |
| D_hold_rise | SCD=1 SCE=0 | capture | net9 | -0.211 | -0.198 | SCD | -0.15 | dropped |
| D_hold_rise | SCD=1 SCE=0 | capture | net62 | 1.200 | 1.423 | SCD | -0.06 | dropped |
| D_hold_rise | SCD=1 SCE=0 | still | net63 | 1.031 | 0.813 | SCE | +3.00 | kept |
| D_hold_rise | SCD=1 SCE=0 | still | net9 | 0.064 | -0.205 | D | +0.60 | kept |
| D_hold_rise | SCD=1 SCE=0 | still | net62 | 1.200 | 1.423 | SCD | -0.07 | dropped |
| D_hold_rise | SCD=1 SCE=0 | still | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | capture | net63 | 0.049 | 0.384 | SCD | +0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | capture | net12 | 0.801 | 0.826 | D | +0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | capture | net9 | -0.211 | -0.198 | SCD | -0.15 | dropped |
| D_hold_rise | SCD=0 SCE=0 | still | net63 | 0.049 | 0.384 | SCD | -0.03 | dropped |
| D_hold_rise | SCD=0 SCE=0 | still | net9 | 0.064 | -0.205 | D | +0.60 | kept |
| D_hold_rise | SCD=0 SCE=0 | still | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| D_hold_fall | SCD=1 SCE=0 | capture | net62 | 1.200 | 0.815 | SCD | +0.00 | dropped |
| D_hold_fall | SCD=1 SCE=0 | capture | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| D_hold_fall | SCD=1 SCE=0 | capture | net7 | 1.398 | 1.380 | SCD | -0.11 | dropped |
| D_hold_fall | SCD=1 SCE=0 | still | net12 | 0.786 | 0.821 | D | -0.04 | dropped |
| D_hold_fall | SCD=1 SCE=0 | still | net62 | 1.200 | 0.815 | SCD | -0.04 | dropped |
| D_hold_fall | SCD=1 SCE=0 | still | net7 | 0.809 | 1.389 | D | +4.95 | kept |
| D_hold_fall | SCD=0 SCE=0 | capture | net63 | 0.049 | -0.240 | SCD | -0.07 | dropped |
| D_hold_fall | SCD=0 SCE=0 | capture | net62 | 0.418 | 0.389 | SCD | -0.44 | kept |
| D_hold_fall | SCD=0 SCE=0 | capture | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| D_hold_fall | SCD=0 SCE=0 | capture | net7 | 1.398 | 1.380 | SCD | -0.14 | dropped |
| D_hold_fall | SCD=0 SCE=0 | still | net63 | 0.049 | -0.240 | SCD | -0.11 | dropped |
| D_hold_fall | SCD=0 SCE=0 | still | net12 | 0.786 | 0.821 | SCE | -0.04 | dropped |
| D_hold_fall | SCD=0 SCE=0 | still | net62 | 0.392 | 0.376 | SCD | -0.32 | kept |
| D_hold_fall | SCD=0 SCE=0 | still | net7 | 0.809 | 1.389 | SCE | +5.00 | kept |
| SCD_setup_rise | D=1 SCE=1 | still | net65 | 1.031 | 0.813 | SCE | -3.02 | kept |
| SCD_setup_rise | D=1 SCE=1 | still | net9 | 0.064 | -0.205 | SCE | -0.17 | dropped |
| SCD_setup_rise | D=1 SCE=1 | still | net64 | 1.200 | 1.424 | D | +0.06 | dropped |
| SCD_setup_rise | D=1 SCE=1 | still | net3 | 0.190 | 0.190 | SCD | +0.00 | dropped |
| SCD_setup_rise | D=0 SCE=1 | still | net65 | 0.049 | 0.384 | D | +0.00 | dropped |
| SCD_setup_rise | D=0 SCE=1 | still | net9 | 0.064 | -0.205 | SCD | -0.17 | dropped |
| SCD_setup_rise | D=0 SCE=1 | still | net3 | 0.190 | 0.190 | SCD | +0.00 | dropped |
| SCD_setup_fall | D=1 SCE=1 | still | net12 | 0.786 | 0.821 | SCD | +0.01 | dropped |
| SCD_setup_fall | D=1 SCE=1 | still | net64 | 1.200 | 0.814 | D | +0.00 | dropped |
| SCD_setup_fall | D=1 SCE=1 | still | net7 | 0.809 | 1.389 | SCD | -4.51 | kept |
| SCD_setup_fall | D=0 SCE=1 | still | net65 | 0.049 | -0.239 | D | +0.08 | dropped |
| SCD_setup_fall | D=0 SCE=1 | still | net12 | 0.786 | 0.821 | SCE | +0.01 | dropped |
| SCD_setup_fall | D=0 SCE=1 | still | net64 | 0.392 | 0.376 | D | +0.28 | dropped |
| SCD_setup_fall | D=0 SCE=1 | still | net7 | 0.809 | 1.389 | SCE | -4.52 | kept |
| SCD_hold_rise | D=1 SCE=1 | capture | net65 | 0.794 | 0.822 | D | -0.30 | kept |
| SCD_hold_rise | D=1 SCE=1 | capture | net12 | 0.801 | 0.826 | SCE | +0.00 | dropped |
| SCD_hold_rise | D=1 SCE=1 | capture | net9 | -0.211 | -0.198 | D | -0.15 | dropped |
| SCD_hold_rise | D=1 SCE=1 | capture | net64 | 1.200 | 1.424 | D | -0.06 | dropped |
| SCD_hold_rise | D=1 SCE=1 | still | net65 | 1.031 | 0.813 | SCE | +3.00 | kept |
| SCD_hold_rise | D=1 SCE=1 | still | net9 | 0.064 | -0.205 | SCE | +0.65 | kept |
| SCD_hold_rise | D=1 SCE=1 | still | net64 | 1.200 | 1.424 | D | -0.07 | dropped |
| SCD_hold_rise | D=1 SCE=1 | still | net3 | 0.190 | 0.190 | SCD | +0.00 | dropped |
| SCD_hold_rise | D=0 SCE=1 | capture | net65 | 0.049 | 0.384 | D | +0.00 | dropped |
| SCD_hold_rise | D=0 SCE=1 | capture | net12 | 0.801 | 0.826 | SCD | +0.00 | dropped |
| SCD_hold_rise | D=0 SCE=1 | capture | net9 | -0.211 | -0.198 | D | -0.15 | dropped |
| SCD_hold_rise | D=0 SCE=1 | still | net65 | 0.049 | 0.384 | D | -0.02 | dropped |
| SCD_hold_rise | D=0 SCE=1 | still | net9 | 0.064 | -0.205 | SCD | +0.65 | kept |
| SCD_hold_rise | D=0 SCE=1 | still | net3 | 0.190 | 0.190 | SCD | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | capture | net64 | 1.200 | 0.814 | D | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | capture | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | capture | net7 | 1.398 | 1.380 | D | -0.17 | dropped |
| SCD_hold_fall | D=1 SCE=1 | still | net12 | 0.786 | 0.821 | SCD | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | still | net64 | 1.200 | 0.814 | D | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | still | net7 | 0.809 | 1.389 | SCD | +5.00 | kept |
| SCD_hold_fall | D=0 SCE=1 | capture | net65 | 0.049 | -0.239 | D | -0.07 | dropped |
| SCD_hold_fall | D=0 SCE=1 | capture | net64 | 0.418 | 0.389 | D | -0.44 | kept |
| SCD_hold_fall | D=0 SCE=1 | capture | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| SCD_hold_fall | D=0 SCE=1 | capture | net7 | 1.398 | 1.380 | D | -0.15 | dropped |
| SCD_hold_fall | D=0 SCE=1 | still | net65 | 0.049 | -0.239 | D | -0.11 | dropped |
| SCD_hold_fall | D=0 SCE=1 | still | net12 | 0.786 | 0.821 | SCE | -0.04 | dropped |
| SCD_hold_fall | D=0 SCE=1 | still | net64 | 0.392 | 0.376 | D | -0.32 | kept |
| SCD_hold_fall | D=0 SCE=1 | still | net7 | 0.809 | 1.389 | SCE | +4.95 | kept |
| SCE_setup_rise | D=1 SCD=0 | still | net63 | 0.000 | -0.240 | SCD | -0.04 | dropped |
| SCE_setup_rise | D=1 SCD=0 | still | net12 | 0.786 | 0.821 | SCE | +0.01 | dropped |
| SCE_setup_rise | D=1 SCD=0 | still | net62 | 0.189 | 0.398 | SCE | -3.01 | kept |
| SCE_setup_rise | D=1 SCD=0 | still | net7 | 0.809 | 1.389 | SCE | -4.51 | kept |
| SCE_setup_rise | D=0 SCD=1 | still | net63 | 1.031 | 0.813 | SCE | -1.87 | kept |
| SCE_setup_rise | D=0 SCD=1 | still | net9 | 0.064 | -0.205 | D | -0.18 | dropped |
| SCE_setup_rise | D=0 SCD=1 | still | net62 | 1.200 | 1.423 | SCD | +0.00 | dropped |
| SCE_setup_rise | D=0 SCD=1 | still | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| SCE_setup_fall | D=1 SCD=0 | still | net65 | 0.792 | 0.821 | D | +0.28 | dropped |
| SCE_setup_fall | D=1 SCD=0 | still | net9 | -0.212 | -0.198 | D | +0.00 | dropped |
| SCE_setup_fall | D=1 SCD=0 | still | net64 | 1.427 | 1.400 | SCD | -0.01 | dropped |
| SCE_setup_fall | D=1 SCD=0 | still | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| SCE_setup_fall | D=0 SCD=1 | still | net65 | -0.226 | -0.211 | SCD | +0.00 | dropped |
| SCE_setup_fall | D=0 SCD=1 | still | net12 | 0.786 | 0.821 | SCE | +0.01 | dropped |
| SCE_setup_fall | D=0 SCD=1 | still | net64 | 0.392 | 0.376 | D | +0.17 | dropped |
| SCE_setup_fall | D=0 SCD=1 | still | net7 | 0.809 | 1.389 | SCD | -4.52 | kept |
| SCE_hold_rise | D=1 SCD=0 | capture | net63 | 0.000 | -0.240 | SCD | +0.03 | dropped |
| SCE_hold_rise | D=1 SCD=0 | capture | net62 | 0.189 | 0.398 | SCE | +3.03 | kept |
| SCE_hold_rise | D=1 SCD=0 | capture | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| SCE_hold_rise | D=1 SCD=0 | capture | net7 | 1.397 | 1.379 | SCD | -0.14 | dropped |
| SCE_hold_rise | D=1 SCD=0 | still | net63 | 0.000 | -0.240 | SCD | -0.02 | dropped |
| SCE_hold_rise | D=1 SCD=0 | still | net12 | 0.786 | 0.821 | SCE | -0.04 | dropped |
| SCE_hold_rise | D=1 SCD=0 | still | net62 | 0.189 | 0.398 | SCE | +3.00 | kept |
| SCE_hold_rise | D=1 SCD=0 | still | net7 | 0.809 | 1.389 | SCE | +4.95 | kept |
| SCE_hold_rise | D=0 SCD=1 | capture | net63 | 0.793 | 0.822 | SCD | -0.21 | dropped |
| SCE_hold_rise | D=0 SCD=1 | capture | net12 | 0.801 | 0.826 | SCE | +0.00 | dropped |
| SCE_hold_rise | D=0 SCD=1 | capture | net9 | -0.211 | -0.198 | SCD | -0.15 | dropped |
| SCE_hold_rise | D=0 SCD=1 | capture | net62 | 1.428 | 1.400 | D | +0.00 | dropped |
| SCE_hold_rise | D=0 SCD=1 | still | net63 | 1.031 | 0.813 | SCE | +1.85 | kept |
| SCE_hold_rise | D=0 SCD=1 | still | net9 | 0.064 | -0.205 | D | +0.65 | kept |
| SCE_hold_rise | D=0 SCD=1 | still | net62 | 1.200 | 1.423 | SCD | -0.02 | dropped |
| SCE_hold_rise | D=0 SCD=1 | still | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | capture | net65 | 0.792 | 0.821 | D | -0.27 | dropped |
| SCE_hold_fall | D=1 SCD=0 | capture | net12 | 0.801 | 0.826 | SCE | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | capture | net9 | -0.211 | -0.198 | D | -0.17 | dropped |
| SCE_hold_fall | D=1 SCD=0 | capture | net64 | 1.427 | 1.400 | SCD | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | still | net65 | 0.792 | 0.821 | D | -0.25 | dropped |
| SCE_hold_fall | D=1 SCD=0 | still | net9 | -0.212 | -0.198 | D | -0.03 | dropped |
| SCE_hold_fall | D=1 SCD=0 | still | net64 | 1.427 | 1.400 | SCD | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | still | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| SCE_hold_fall | D=0 SCD=1 | capture | net65 | -0.237 | -0.217 | SCD | +0.01 | dropped |
| SCE_hold_fall | D=0 SCD=1 | capture | net64 | 0.418 | 0.389 | D | -0.26 | dropped |
| SCE_hold_fall | D=0 SCD=1 | capture | net3 | 0.190 | 0.190 | SCD | +0.00 | dropped |
| SCE_hold_fall | D=0 SCD=1 | capture | net7 | 1.398 | 1.380 | D | -0.14 | dropped |
| SCE_hold_fall | D=0 SCD=1 | still | net65 | -0.226 | -0.211 | SCD | -0.02 | dropped |
| SCE_hold_fall | D=0 SCD=1 | still | net12 | 0.786 | 0.821 | SCE | -0.02 | dropped |
| SCE_hold_fall | D=0 SCD=1 | still | net64 | 0.392 | 0.376 | D | -0.17 | dropped |
| SCE_hold_fall | D=0 SCD=1 | still | net7 | 0.809 | 1.389 | SCD | +5.00 | kept |

The largest move of each written table from run AA, at the grid points that both runs hold, and the state that governs there now:

| table | common points | point (ns) | move (ps) | governing state |
|---|---|---|---|---|
| D_setup_rise | 121 | (0.0186, 0.0186) | +0.00 | SCD=0 SCE=0 |
| D_setup_fall | 182 | (0.0186, 0.0186) | +0.00 | SCD=1 SCE=0 |
| D_hold_rise | 120 | (0.0186, 0.0186) | +0.00 | SCD=1 SCE=0 |
| D_hold_fall | 144 | (0.0186, 0.0186) | +0.00 | SCD=0 SCE=0 |
| SCD_setup_rise | 121 | (0.0186, 0.0186) | +0.00 | D=0 SCE=1 |
| SCD_setup_fall | 195 | (0.0186, 0.0186) | +0.00 | D=1 SCE=1 |
| SCD_hold_rise | 110 | (0.0186, 0.0186) | +0.00 | D=1 SCE=1 |
| SCD_hold_fall | 144 | (0.0186, 0.0186) | +0.00 | D=0 SCE=1 |
| SCE_setup_rise | 180 | (0.0186, 0.0186) | +0.00 | D=1 SCD=0 |
| SCE_setup_fall | 144 | (0.0186, 0.0186) | +0.00 | D=1 SCD=0 |
| SCE_hold_rise | 121 | (2.5074, 0.88968) | +5.50 | D=1 SCD=0 history=D |
| SCE_hold_fall | 195 | (2.5074, 2.5074) | -0.12 | D=0 SCD=1 history=SCD |

The largest difference between a history and the present one, at the grid points where both were searched:

| table | history | points searched | point (ns) | difference (ps) |
|---|---|---|---|---|
| D_setup_rise | SCD=1 SCE=0 history=D | 9 | (2.5074, 1.8852) | -9.60 |
| D_setup_fall | SCD=1 SCE=0 history=D | 9 | (0.26748, 0.06008) | -4.70 |
| D_setup_fall | SCD=0 SCE=0 history=D | 9 | (0.26748, 0.06008) | -4.80 |
| D_hold_rise | SCD=1 SCE=0 history=D | 7 | (0.88968, 0.88968) | -0.41 |
| D_hold_rise | SCD=1 SCE=0 history=SCD | 7 | (1.5741, 0.073907) | -0.78 |
| D_hold_rise | SCD=0 SCE=0 history=D | 7 | (0.14304, 0.51636) | -0.25 |
| D_hold_fall | SCD=1 SCE=0 history=D | 9 | (0.08082, 0.0186) | -0.08 |
| D_hold_fall | SCD=0 SCE=0 history=SCD | 9 | (1.8852, 0.35044) | -1.12 |
| D_hold_fall | SCD=0 SCE=0 history=D | 9 | (1.8852, 0.35044) | -0.67 |
| SCD_setup_rise | D=1 SCE=1 history=SCD | 9 | (1.5741, 0.10156) | -6.86 |
| SCD_setup_fall | D=1 SCE=1 history=SCD | 14 | (0.14304, 0.10156) | -4.75 |
| SCD_setup_fall | D=0 SCE=1 history=SCD | 14 | (0.76524, 0.26748) | -4.76 |
| SCD_hold_rise | D=1 SCE=1 history=SCD | 8 | (1.8852, 0.88968) | -0.40 |
| SCD_hold_rise | D=1 SCE=1 history=D | 8 | (1.5741, 0.51636) | -0.81 |
| SCD_hold_rise | D=0 SCE=1 history=SCD | 8 | (0.51636, 0.51636) | -0.08 |
| SCD_hold_fall | D=1 SCE=1 history=SCD | 10 | (0.14304, 0.0186) | -0.17 |
| SCD_hold_fall | D=0 SCE=1 history=D | 10 | (2.5074, 0.70302) | -1.02 |
| SCD_hold_fall | D=0 SCE=1 history=SCD | 10 | (2.5074, 0.0186) | -0.51 |
| SCE_setup_rise | D=1 SCD=0 history=D | 12 | (2.5074, 0.18452) | -9.88 |
| SCE_setup_rise | D=0 SCD=1 history=D | 12 | (0.51636, 0.51636) | -2.03 |
| SCE_setup_fall | D=0 SCD=1 history=SCD | 11 | (1.8852, 0.084968) | -4.80 |
| SCE_hold_rise | D=1 SCD=0 history=D | 146 | (1.263, 0.073907) | +4.09 |
| SCE_hold_rise | D=0 SCD=1 history=D | 10 | (0.0186, 0.23983) | -0.38 |
| SCE_hold_fall | D=0 SCD=1 history=SCD | 21 | (0.51636, 0.51636) | -0.24 |

## sg13g2_sdfrbpq_1 at slow_0p90V_m40C

Run AE. The study ran 1865 transients.

| table | side state | variant | net | idle end (V) | other end (V) | pulsed pin | shift (ps) | |
|---|---|---|---|---|---|---|---|---|
| D_setup_rise | SCD=1 SCE=0 | still | net63 | 0.737 | 0.428 | SCE | -9.84 | kept |
| D_setup_rise | SCD=1 SCE=0 | still | net9 | 0.175 | -0.198 | D | -0.49 | kept |
| D_setup_rise | SCD=1 SCE=0 | still | net62 | 0.900 | 1.163 | SCD | -0.04 | dropped |
| D_setup_rise | SCD=1 SCE=0 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| D_setup_rise | SCD=0 SCE=0 | still | net63 | 0.059 | -0.244 | SCE | +0.00 | dropped |
| D_setup_rise | SCD=0 SCE=0 | still | net9 | 0.175 | -0.198 | D | -0.46 | kept |
| D_setup_rise | SCD=0 SCE=0 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| D_setup_fall | SCD=1 SCE=0 | still | net12 | 0.435 | 0.446 | D | +0.01 | dropped |
| D_setup_fall | SCD=1 SCE=0 | still | net62 | 0.900 | 1.123 | SCE | +0.00 | dropped |
| D_setup_fall | SCD=1 SCE=0 | still | net7 | 0.747 | 1.087 | D | -20.02 | kept |
| D_setup_fall | SCD=0 SCE=0 | still | net63 | 0.059 | -0.263 | SCD | +0.00 | dropped |
| D_setup_fall | SCD=0 SCE=0 | still | net12 | 0.435 | 0.446 | SCE | +0.01 | dropped |
| D_setup_fall | SCD=0 SCE=0 | still | net62 | 0.450 | 0.488 | SCE | -1.87 | kept |
| D_setup_fall | SCD=0 SCE=0 | still | net7 | 0.747 | 1.087 | SCE | -20.03 | kept |
| D_hold_rise | SCD=1 SCE=0 | capture | net63 | 0.445 | 0.428 | SCE | +0.50 | kept |
| D_hold_rise | SCD=1 SCE=0 | capture | net12 | 0.446 | 0.453 | D | +0.00 | dropped |
| D_hold_rise | SCD=1 SCE=0 | capture | net9 | -0.198 | -0.198 | SCE | +0.00 | dropped |
| D_hold_rise | SCD=1 SCE=0 | capture | net62 | 0.900 | 1.163 | SCD | +0.00 | dropped |
| D_hold_rise | SCD=1 SCE=0 | still | net63 | 0.737 | 0.428 | SCE | +9.90 | kept |
| D_hold_rise | SCD=1 SCE=0 | still | net9 | 0.175 | -0.198 | D | +10.05 | kept |
| D_hold_rise | SCD=1 SCE=0 | still | net62 | 0.900 | 1.163 | SCD | +0.00 | dropped |
| D_hold_rise | SCD=1 SCE=0 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | capture | net63 | 0.059 | -0.244 | SCE | +0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | capture | net12 | 0.446 | 0.453 | D | +0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | capture | net9 | -0.198 | -0.198 | D | +0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | still | net63 | 0.059 | -0.244 | SCE | +0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | still | net9 | 0.175 | -0.198 | D | +10.00 | kept |
| D_hold_rise | SCD=0 SCE=0 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| D_hold_fall | SCD=1 SCE=0 | capture | net62 | 0.900 | 1.123 | SCE | +0.00 | dropped |
| D_hold_fall | SCD=1 SCE=0 | capture | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| D_hold_fall | SCD=1 SCE=0 | capture | net7 | 1.087 | 1.087 | D | +0.00 | dropped |
| D_hold_fall | SCD=1 SCE=0 | still | net12 | 0.435 | 0.446 | D | -0.03 | dropped |
| D_hold_fall | SCD=1 SCE=0 | still | net62 | 0.900 | 1.123 | SCE | -0.02 | dropped |
| D_hold_fall | SCD=1 SCE=0 | still | net7 | 0.747 | 1.087 | D | +19.25 | kept |
| D_hold_fall | SCD=0 SCE=0 | capture | net63 | 0.059 | -0.262 | SCD | +0.00 | dropped |
| D_hold_fall | SCD=0 SCE=0 | capture | net62 | 0.468 | 0.488 | SCE | +0.93 | kept |
| D_hold_fall | SCD=0 SCE=0 | capture | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| D_hold_fall | SCD=0 SCE=0 | capture | net7 | 1.087 | 1.087 | D | +0.00 | dropped |
| D_hold_fall | SCD=0 SCE=0 | still | net63 | 0.059 | -0.263 | SCD | +0.00 | dropped |
| D_hold_fall | SCD=0 SCE=0 | still | net12 | 0.435 | 0.446 | SCE | +0.00 | dropped |
| D_hold_fall | SCD=0 SCE=0 | still | net62 | 0.450 | 0.488 | SCE | +1.90 | kept |
| D_hold_fall | SCD=0 SCE=0 | still | net7 | 0.747 | 1.087 | SCE | +19.30 | kept |
| SCD_setup_rise | D=1 SCE=1 | still | net65 | 0.737 | 0.426 | SCE | -9.81 | kept |
| SCD_setup_rise | D=1 SCE=1 | still | net9 | 0.175 | -0.198 | SCD | -0.50 | kept |
| SCD_setup_rise | D=1 SCE=1 | still | net64 | 0.900 | 1.164 | D | +0.07 | dropped |
| SCD_setup_rise | D=1 SCE=1 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCD_setup_rise | D=0 SCE=1 | still | net65 | 0.059 | -0.220 | SCE | +0.00 | dropped |
| SCD_setup_rise | D=0 SCE=1 | still | net9 | 0.175 | -0.198 | SCD | -0.50 | kept |
| SCD_setup_rise | D=0 SCE=1 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCD_setup_fall | D=1 SCE=1 | still | net12 | 0.435 | 0.446 | SCD | +0.02 | dropped |
| SCD_setup_fall | D=1 SCE=1 | still | net64 | 0.900 | 1.148 | SCE | +0.00 | dropped |
| SCD_setup_fall | D=1 SCE=1 | still | net7 | 0.747 | 1.087 | SCD | -20.00 | kept |
| SCD_setup_fall | D=0 SCE=1 | still | net65 | 0.059 | -0.261 | D | +0.01 | dropped |
| SCD_setup_fall | D=0 SCE=1 | still | net12 | 0.435 | 0.446 | SCE | +0.02 | dropped |
| SCD_setup_fall | D=0 SCE=1 | still | net64 | 0.450 | 0.486 | SCE | -1.73 | kept |
| SCD_setup_fall | D=0 SCE=1 | still | net7 | 0.747 | 1.087 | SCD | -20.01 | kept |
| SCD_hold_rise | D=1 SCE=1 | capture | net65 | 0.445 | 0.426 | SCE | +0.52 | kept |
| SCD_hold_rise | D=1 SCE=1 | capture | net12 | 0.446 | 0.453 | SCE | +0.00 | dropped |
| SCD_hold_rise | D=1 SCE=1 | capture | net9 | -0.198 | -0.198 | SCD | +0.00 | dropped |
| SCD_hold_rise | D=1 SCE=1 | capture | net64 | 0.900 | 1.164 | D | +0.00 | dropped |
| SCD_hold_rise | D=1 SCE=1 | still | net65 | 0.737 | 0.426 | SCE | +9.90 | kept |
| SCD_hold_rise | D=1 SCE=1 | still | net9 | 0.175 | -0.198 | SCD | +10.05 | kept |
| SCD_hold_rise | D=1 SCE=1 | still | net64 | 0.900 | 1.164 | D | -0.03 | dropped |
| SCD_hold_rise | D=1 SCE=1 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCD_hold_rise | D=0 SCE=1 | capture | net65 | 0.059 | -0.220 | SCE | +0.00 | dropped |
| SCD_hold_rise | D=0 SCE=1 | capture | net12 | 0.446 | 0.453 | SCD | +0.00 | dropped |
| SCD_hold_rise | D=0 SCE=1 | capture | net9 | -0.198 | -0.198 | SCD | +0.00 | dropped |
| SCD_hold_rise | D=0 SCE=1 | still | net65 | 0.059 | -0.220 | SCE | -0.04 | dropped |
| SCD_hold_rise | D=0 SCE=1 | still | net9 | 0.175 | -0.198 | SCD | +10.00 | kept |
| SCD_hold_rise | D=0 SCE=1 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | capture | net64 | 0.900 | 1.148 | SCE | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | capture | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | capture | net7 | 1.087 | 1.087 | SCD | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | still | net12 | 0.435 | 0.446 | SCD | -0.02 | dropped |
| SCD_hold_fall | D=1 SCE=1 | still | net64 | 0.900 | 1.148 | SCE | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | still | net7 | 0.747 | 1.087 | SCD | +19.25 | kept |
| SCD_hold_fall | D=0 SCE=1 | capture | net65 | 0.059 | -0.261 | D | +0.00 | dropped |
| SCD_hold_fall | D=0 SCE=1 | capture | net64 | 0.468 | 0.486 | SCE | +0.87 | kept |
| SCD_hold_fall | D=0 SCE=1 | capture | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCD_hold_fall | D=0 SCE=1 | capture | net7 | 1.087 | 1.087 | SCE | +0.00 | dropped |
| SCD_hold_fall | D=0 SCE=1 | still | net65 | 0.059 | -0.261 | D | +0.00 | dropped |
| SCD_hold_fall | D=0 SCE=1 | still | net12 | 0.435 | 0.446 | SCE | -0.02 | dropped |
| SCD_hold_fall | D=0 SCE=1 | still | net64 | 0.450 | 0.486 | SCE | +1.80 | kept |
| SCD_hold_fall | D=0 SCE=1 | still | net7 | 0.747 | 1.087 | SCD | +19.20 | kept |
| SCE_setup_rise | D=1 SCD=0 | still | net63 | 0.000 | -0.262 | SCD | -0.12 | dropped |
| SCE_setup_rise | D=1 SCD=0 | still | net12 | 0.435 | 0.446 | SCE | +0.00 | dropped |
| SCE_setup_rise | D=1 SCD=0 | still | net62 | 0.175 | 0.488 | SCE | -10.84 | kept |
| SCE_setup_rise | D=1 SCD=0 | still | net7 | 0.747 | 1.087 | SCE | -20.10 | kept |
| SCE_setup_rise | D=0 SCD=1 | still | net63 | 0.737 | 0.428 | SCE | -7.87 | kept |
| SCE_setup_rise | D=0 SCD=1 | still | net9 | 0.175 | -0.198 | D | -0.49 | kept |
| SCE_setup_rise | D=0 SCD=1 | still | net62 | 0.900 | 1.163 | SCD | +0.03 | dropped |
| SCE_setup_rise | D=0 SCD=1 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCE_setup_fall | D=1 SCD=0 | still | net65 | 0.445 | 0.426 | SCE | -0.47 | kept |
| SCE_setup_fall | D=1 SCD=0 | still | net9 | -0.198 | -0.198 | SCD | +0.00 | dropped |
| SCE_setup_fall | D=1 SCD=0 | still | net64 | 1.148 | 1.164 | D | -0.05 | dropped |
| SCE_setup_fall | D=1 SCD=0 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCE_setup_fall | D=0 SCD=1 | still | net65 | -0.221 | -0.261 | D | +0.00 | dropped |
| SCE_setup_fall | D=0 SCD=1 | still | net12 | 0.435 | 0.446 | SCE | +0.00 | dropped |
| SCE_setup_fall | D=0 SCD=1 | still | net64 | 0.450 | 0.486 | SCE | -1.43 | kept |
| SCE_setup_fall | D=0 SCD=1 | still | net7 | 0.747 | 1.087 | SCD | -20.06 | kept |
| SCE_hold_rise | D=1 SCD=0 | capture | net63 | 0.000 | -0.262 | SCD | +0.11 | dropped |
| SCE_hold_rise | D=1 SCD=0 | capture | net62 | 0.175 | 0.488 | SCE | +10.82 | kept |
| SCE_hold_rise | D=1 SCD=0 | capture | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCE_hold_rise | D=1 SCD=0 | capture | net7 | 1.087 | 1.087 | D | +0.00 | dropped |
| SCE_hold_rise | D=1 SCD=0 | still | net63 | 0.000 | -0.262 | SCD | +0.10 | dropped |
| SCE_hold_rise | D=1 SCD=0 | still | net12 | 0.435 | 0.446 | SCE | -0.07 | dropped |
| SCE_hold_rise | D=1 SCD=0 | still | net62 | 0.175 | 0.488 | SCE | +10.85 | kept |
| SCE_hold_rise | D=1 SCD=0 | still | net7 | 0.747 | 1.087 | SCE | +19.25 | kept |
| SCE_hold_rise | D=0 SCD=1 | capture | net63 | 0.445 | 0.428 | SCE | +0.45 | kept |
| SCE_hold_rise | D=0 SCD=1 | capture | net12 | 0.446 | 0.453 | D | +0.00 | dropped |
| SCE_hold_rise | D=0 SCD=1 | capture | net9 | -0.198 | -0.198 | D | +0.00 | dropped |
| SCE_hold_rise | D=0 SCD=1 | capture | net62 | 1.124 | 1.163 | SCD | +0.00 | dropped |
| SCE_hold_rise | D=0 SCD=1 | still | net63 | 0.737 | 0.428 | SCE | +7.85 | kept |
| SCE_hold_rise | D=0 SCD=1 | still | net9 | 0.175 | -0.198 | D | +10.10 | kept |
| SCE_hold_rise | D=0 SCD=1 | still | net62 | 0.900 | 1.163 | SCD | -0.02 | dropped |
| SCE_hold_rise | D=0 SCD=1 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | capture | net65 | 0.445 | 0.426 | SCE | +0.46 | kept |
| SCE_hold_fall | D=1 SCD=0 | capture | net12 | 0.446 | 0.453 | SCE | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | capture | net9 | -0.198 | -0.198 | SCD | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | capture | net64 | 1.148 | 1.164 | D | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | still | net65 | 0.445 | 0.426 | SCE | +0.45 | kept |
| SCE_hold_fall | D=1 SCD=0 | still | net9 | -0.198 | -0.198 | SCD | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | still | net64 | 1.148 | 1.164 | D | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCE_hold_fall | D=0 SCD=1 | capture | net65 | -0.221 | -0.261 | D | +0.00 | dropped |
| SCE_hold_fall | D=0 SCD=1 | capture | net64 | 0.468 | 0.486 | SCE | +0.69 | kept |
| SCE_hold_fall | D=0 SCD=1 | capture | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| SCE_hold_fall | D=0 SCD=1 | capture | net7 | 1.087 | 1.087 | SCE | +0.00 | dropped |
| SCE_hold_fall | D=0 SCD=1 | still | net65 | -0.221 | -0.261 | D | -0.02 | dropped |
| SCE_hold_fall | D=0 SCD=1 | still | net12 | 0.435 | 0.446 | SCE | -0.03 | dropped |
| SCE_hold_fall | D=0 SCD=1 | still | net64 | 0.450 | 0.486 | SCE | +1.45 | kept |
| SCE_hold_fall | D=0 SCD=1 | still | net7 | 0.747 | 1.087 | SCD | +19.20 | kept |

The largest move of each written table from run AB, at the grid points that both runs hold, and the state that governs there now:

| table | common points | point (ns) | move (ps) | governing state |
|---|---|---|---|---|
| D_setup_rise | 165 | (0.0186, 0.0186) | +0.00 | SCD=1 SCE=0 |
| D_setup_fall | 304 | (0.0186, 0.0186) | +0.00 | SCD=1 SCE=0 |
| D_hold_rise | 180 | (2.5074, 0.88968) | +1.04 | SCD=1 SCE=0 history=D |
| D_hold_fall | 144 | (2.5074, 2.5074) | +1.32 | SCD=0 SCE=0 history=D |
| SCD_setup_rise | 165 | (0.0186, 0.0186) | +0.00 | D=1 SCE=1 |
| SCD_setup_fall | 320 | (0.0186, 0.0186) | +0.00 | D=1 SCE=1 |
| SCD_hold_rise | 154 | (2.5074, 1.8852) | +1.00 | D=1 SCE=1 history=SCD |
| SCD_hold_fall | 144 | (2.5074, 2.5074) | +1.29 | D=0 SCE=1 history=SCD |
| SCE_setup_rise | 630 | (0.0186, 0.0186) | +0.00 | D=1 SCD=0 |
| SCE_setup_fall | 870 | (0.0186, 0.0186) | +0.00 | D=1 SCD=0 |
| SCE_hold_rise | 368 | (2.5074, 0.0186) | +19.72 | D=1 SCD=0 history=D |
| SCE_hold_fall | 72 | (2.5074, 1.0141) | +1.35 | D=0 SCD=1 history=SCD |

The largest difference between a history and the present one, at the grid points where both were searched:

| table | history | points searched | point (ns) | difference (ps) |
|---|---|---|---|---|
| D_setup_rise | SCD=1 SCE=0 history=D | 11 | (2.5074, 0.2177) | -25.68 |
| D_setup_rise | SCD=0 SCE=0 history=D | 11 | (1.263, 0.0186) | -1.42 |
| D_setup_fall | SCD=1 SCE=0 history=D | 23 | (0.76524, 0.70302) | -20.48 |
| D_setup_fall | SCD=0 SCE=0 history=D | 23 | (2.5074, 0.76524) | -22.97 |
| D_hold_rise | SCD=1 SCE=0 history=D | 180 | (2.0926, 1.0763) | +0.95 |
| D_hold_rise | SCD=0 SCE=0 history=D | 14 | (0.26748, 1.8852) | -0.27 |
| D_hold_fall | SCD=1 SCE=0 history=D | 13 | (0.06008, 0.51636) | -0.11 |
| D_hold_fall | SCD=0 SCE=0 history=D | 168 | (2.0926, 0.39192) | +1.16 |
| SCD_setup_rise | D=1 SCE=1 history=SCD | 11 | (2.0926, 0.88968) | -22.18 |
| SCD_setup_rise | D=0 SCE=1 history=SCD | 11 | (1.263, 0.11815) | -1.45 |
| SCD_setup_fall | D=1 SCE=1 history=SCD | 22 | (1.0141, 0.76524) | -20.59 |
| SCD_setup_fall | D=0 SCE=1 history=SCD | 22 | (2.5074, 0.60969) | -23.01 |
| SCD_hold_rise | D=1 SCE=1 history=SCD | 154 | (1.6778, 1.263) | +0.87 |
| SCD_hold_rise | D=0 SCE=1 history=SCD | 13 | (2.0926, 2.1963) | -0.20 |
| SCD_hold_fall | D=1 SCE=1 history=SCD | 11 | (0.51636, 0.51636) | +0.20 |
| SCD_hold_fall | D=0 SCE=1 history=SCD | 144 | (2.5074, 2.0926) | +1.25 |
| SCE_setup_rise | D=1 SCD=0 history=D | 35 | (2.5074, 0.81502) | -40.04 |
| SCE_setup_rise | D=0 SCD=1 history=D | 35 | (2.5074, 0.26748) | -16.85 |
| SCE_setup_fall | D=1 SCD=0 history=SCD | 47 | (1.3667, 0.36703) | -0.70 |
| SCE_setup_fall | D=0 SCD=1 history=SCD | 47 | (2.1963, 0.48318) | -22.33 |
| SCE_hold_rise | D=1 SCD=0 history=D | 420 | (2.5074, 0.6408) | +19.75 |
| SCE_hold_rise | D=0 SCD=1 history=D | 187 | (2.5074, 0.6408) | +1.02 |
| SCE_hold_fall | D=1 SCD=0 history=SCD | 7 | (0.0186, 0.0186) | +0.49 |
| SCE_hold_fall | D=0 SCD=1 history=SCD | 72 | (2.0926, 1.263) | +0.92 |

## sg13g2_dfrbp_2 at typ_1p20V_25C

Run AF. The study ran 243 transients.

| table | side state | variant | net | idle end (V) | other end (V) | pulsed pin | shift (ps) | |
|---|---|---|---|---|---|---|---|---|
| D_setup_rise | one state | still | net9 | 0.064 | -0.204 | D | -0.20 | dropped |
| D_setup_rise | one state | still | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| D_setup_fall | one state | still | net12 | 0.786 | 0.821 | D | +0.00 | dropped |
| D_setup_fall | one state | still | net7 | 0.819 | 1.388 | D | -5.09 | kept |
| D_hold_rise | one state | capture | net12 | 0.801 | 0.826 | D | +0.00 | dropped |
| D_hold_rise | one state | capture | net9 | -0.210 | -0.204 | D | -0.15 | dropped |
| D_hold_rise | one state | still | net9 | 0.064 | -0.204 | D | +0.25 | dropped |
| D_hold_rise | one state | still | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| D_hold_fall | one state | capture | net3 | 0.190 | 0.190 | D | +0.00 | dropped |
| D_hold_fall | one state | capture | net7 | 1.397 | 1.388 | D | -0.17 | dropped |
| D_hold_fall | one state | still | net12 | 0.786 | 0.821 | D | -0.03 | dropped |
| D_hold_fall | one state | still | net7 | 0.819 | 1.388 | D | +6.25 | kept |

The largest move of each written table from run AC, at the grid points that both runs hold, and the state that governs there now:

| table | common points | point (ns) | move (ps) | governing state |
|---|---|---|---|---|
| D_setup_rise | 121 | (0.0186, 0.0186) | +0.00 | the one state |
| D_setup_fall | 132 | (0.0186, 0.0186) | +0.00 | the one state |
| D_hold_rise | 196 | (0.0186, 0.0186) | +0.00 | the one state |
| D_hold_fall | 120 | (0.76524, 1.8852) | +0.14 | history=D |

The largest difference between a history and the present one, at the grid points where both were searched:

| table | history | points searched | point (ns) | difference (ps) |
|---|---|---|---|---|
| D_setup_fall | history=D | 9 | (2.5074, 0.88968) | -7.53 |
| D_hold_fall | history=D | 9 | (1.263, 0.0186) | -0.29 |

## sg13g2_dfrbp_2 at slow_0p90V_m40C

Run AG. The study ran 211 transients.

| table | side state | variant | net | idle end (V) | other end (V) | pulsed pin | shift (ps) | |
|---|---|---|---|---|---|---|---|---|
| D_setup_rise | one state | still | net9 | 0.175 | -0.198 | D | -0.34 | kept |
| D_setup_rise | one state | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| D_setup_fall | one state | still | net12 | 0.435 | 0.446 | D | +0.00 | dropped |
| D_setup_fall | one state | still | net7 | 0.751 | 1.087 | D | -17.64 | kept |
| D_hold_rise | one state | capture | net12 | 0.446 | 0.453 | D | +0.00 | dropped |
| D_hold_rise | one state | capture | net9 | -0.198 | -0.198 | D | +0.00 | dropped |
| D_hold_rise | one state | still | net9 | 0.175 | -0.198 | D | +10.05 | kept |
| D_hold_rise | one state | still | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| D_hold_fall | one state | capture | net3 | 0.174 | 0.174 | D | +0.00 | dropped |
| D_hold_fall | one state | capture | net7 | 1.087 | 1.087 | D | +0.00 | dropped |
| D_hold_fall | one state | still | net12 | 0.435 | 0.446 | D | -0.04 | dropped |
| D_hold_fall | one state | still | net7 | 0.751 | 1.087 | D | +21.05 | kept |

The largest move of each written table from run AC, at the grid points that both runs hold, and the state that governs there now:

| table | common points | point (ns) | move (ps) | governing state |
|---|---|---|---|---|
| D_setup_rise | 153 | (0.0186, 0.0186) | +0.00 | the one state |
| D_setup_fall | 150 | (0.0186, 0.0186) | +0.00 | the one state |
| D_hold_rise | 432 | (0.39192, 1.0141) | -0.24 | the one state |
| D_hold_fall | 225 | (0.0186, 0.0186) | +0.00 | the one state |

The largest difference between a history and the present one, at the grid points where both were searched:

| table | history | points searched | point (ns) | difference (ps) |
|---|---|---|---|---|
| D_setup_rise | history=D | 13 | (1.263, 0.0186) | -1.09 |
| D_setup_fall | history=D | 10 | (1.263, 0.70302) | -19.53 |
| D_hold_rise | history=D | 33 | (1.7296, 0.9519) | -0.37 |
| D_hold_fall | history=D | 13 | (2.5074, 0.12921) | -0.33 |

## sg13g2_sdfrbpq_1 at slow_0p90V_125C

Run AH. The study ran 2074 transients.

| table | side state | variant | net | idle end (V) | other end (V) | pulsed pin | shift (ps) | |
|---|---|---|---|---|---|---|---|---|
| D_setup_rise | SCD=1 SCE=0 | still | net63 | 0.754 | 0.552 | SCE | -5.28 | kept |
| D_setup_rise | SCD=1 SCE=0 | still | net9 | 0.065 | -0.158 | SCE | -0.40 | kept |
| D_setup_rise | SCD=1 SCE=0 | still | net62 | 0.900 | 1.086 | SCD | +0.23 | dropped |
| D_setup_rise | SCD=1 SCE=0 | still | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| D_setup_rise | SCD=0 SCE=0 | still | net63 | 0.048 | 0.288 | SCD | +0.00 | dropped |
| D_setup_rise | SCD=0 SCE=0 | still | net9 | 0.065 | -0.158 | D | -0.43 | kept |
| D_setup_rise | SCD=0 SCE=0 | still | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| D_setup_fall | SCD=1 SCE=0 | still | net12 | 0.569 | 0.585 | D | +0.00 | dropped |
| D_setup_fall | SCD=1 SCE=0 | still | net62 | 0.899 | 0.599 | SCD | +0.00 | dropped |
| D_setup_fall | SCD=1 SCE=0 | still | net7 | 0.600 | 1.043 | D | -15.32 | kept |
| D_setup_fall | SCD=0 SCE=0 | still | net63 | 0.048 | -0.203 | SCD | +0.18 | dropped |
| D_setup_fall | SCD=0 SCE=0 | still | net12 | 0.569 | 0.585 | SCE | +0.00 | dropped |
| D_setup_fall | SCD=0 SCE=0 | still | net62 | 0.291 | 0.350 | SCE | -2.03 | kept |
| D_setup_fall | SCD=0 SCE=0 | still | net7 | 0.600 | 1.043 | SCE | -15.38 | kept |
| D_hold_rise | SCD=1 SCE=0 | capture | net63 | 0.579 | 0.552 | SCE | +0.67 | kept |
| D_hold_rise | SCD=1 SCE=0 | capture | net12 | 0.584 | 0.595 | D | +0.00 | dropped |
| D_hold_rise | SCD=1 SCE=0 | capture | net9 | -0.150 | -0.158 | SCE | +0.62 | kept |
| D_hold_rise | SCD=1 SCE=0 | capture | net62 | 0.899 | 1.086 | SCD | -0.19 | dropped |
| D_hold_rise | SCD=1 SCE=0 | still | net63 | 0.754 | 0.552 | SCE | +5.30 | kept |
| D_hold_rise | SCD=1 SCE=0 | still | net9 | 0.065 | -0.158 | SCE | +4.25 | kept |
| D_hold_rise | SCD=1 SCE=0 | still | net62 | 0.900 | 1.086 | SCD | -0.25 | dropped |
| D_hold_rise | SCD=1 SCE=0 | still | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | capture | net63 | 0.048 | 0.288 | SCD | -0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | capture | net12 | 0.584 | 0.595 | D | -0.00 | dropped |
| D_hold_rise | SCD=0 SCE=0 | capture | net9 | -0.150 | -0.158 | D | +0.60 | kept |
| D_hold_rise | SCD=0 SCE=0 | still | net63 | 0.048 | 0.288 | SCD | -0.03 | dropped |
| D_hold_rise | SCD=0 SCE=0 | still | net9 | 0.065 | -0.158 | D | +4.25 | kept |
| D_hold_rise | SCD=0 SCE=0 | still | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| D_hold_fall | SCD=1 SCE=0 | capture | net62 | 0.900 | 0.599 | SCD | +0.00 | dropped |
| D_hold_fall | SCD=1 SCE=0 | capture | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| D_hold_fall | SCD=1 SCE=0 | capture | net7 | 1.032 | 1.043 | D | +0.34 | kept |
| D_hold_fall | SCD=1 SCE=0 | still | net12 | 0.569 | 0.585 | D | -0.04 | dropped |
| D_hold_fall | SCD=1 SCE=0 | still | net62 | 0.899 | 0.599 | SCD | -0.04 | dropped |
| D_hold_fall | SCD=1 SCE=0 | still | net7 | 0.600 | 1.043 | D | +17.35 | kept |
| D_hold_fall | SCD=0 SCE=0 | capture | net63 | 0.048 | -0.203 | SCD | -0.22 | dropped |
| D_hold_fall | SCD=0 SCE=0 | capture | net62 | 0.319 | 0.350 | SCE | +1.07 | kept |
| D_hold_fall | SCD=0 SCE=0 | capture | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| D_hold_fall | SCD=0 SCE=0 | capture | net7 | 1.032 | 1.043 | SCE | +0.36 | kept |
| D_hold_fall | SCD=0 SCE=0 | still | net63 | 0.048 | -0.203 | SCD | -0.22 | dropped |
| D_hold_fall | SCD=0 SCE=0 | still | net12 | 0.569 | 0.585 | SCE | -0.02 | dropped |
| D_hold_fall | SCD=0 SCE=0 | still | net62 | 0.291 | 0.350 | SCE | +2.05 | kept |
| D_hold_fall | SCD=0 SCE=0 | still | net7 | 0.600 | 1.043 | SCE | +17.40 | kept |
| SCD_setup_rise | D=1 SCE=1 | still | net65 | 0.754 | 0.551 | SCE | -5.32 | kept |
| SCD_setup_rise | D=1 SCE=1 | still | net9 | 0.065 | -0.159 | SCE | -0.42 | kept |
| SCD_setup_rise | D=1 SCE=1 | still | net64 | 0.900 | 1.086 | D | +0.23 | dropped |
| SCD_setup_rise | D=1 SCE=1 | still | net3 | 0.173 | 0.173 | SCE | +0.00 | dropped |
| SCD_setup_rise | D=0 SCE=1 | still | net65 | 0.048 | 0.288 | D | +0.00 | dropped |
| SCD_setup_rise | D=0 SCE=1 | still | net9 | 0.065 | -0.158 | SCD | -0.45 | kept |
| SCD_setup_rise | D=0 SCE=1 | still | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| SCD_setup_fall | D=1 SCE=1 | still | net12 | 0.569 | 0.585 | SCD | +0.01 | dropped |
| SCD_setup_fall | D=1 SCE=1 | still | net64 | 0.899 | 0.599 | D | +0.01 | dropped |
| SCD_setup_fall | D=1 SCE=1 | still | net7 | 0.600 | 1.043 | SCD | -15.31 | kept |
| SCD_setup_fall | D=0 SCE=1 | still | net65 | 0.048 | -0.203 | D | +0.21 | dropped |
| SCD_setup_fall | D=0 SCE=1 | still | net12 | 0.569 | 0.585 | SCE | +0.00 | dropped |
| SCD_setup_fall | D=0 SCE=1 | still | net64 | 0.291 | 0.348 | SCE | -1.98 | kept |
| SCD_setup_fall | D=0 SCE=1 | still | net7 | 0.600 | 1.043 | SCE | -15.37 | kept |
| SCD_hold_rise | D=1 SCE=1 | capture | net65 | 0.579 | 0.551 | SCE | +0.71 | kept |
| SCD_hold_rise | D=1 SCE=1 | capture | net12 | 0.584 | 0.595 | SCD | +0.00 | dropped |
| SCD_hold_rise | D=1 SCE=1 | capture | net9 | -0.150 | -0.159 | SCE | +0.65 | kept |
| SCD_hold_rise | D=1 SCE=1 | capture | net64 | 0.899 | 1.086 | D | -0.19 | dropped |
| SCD_hold_rise | D=1 SCE=1 | still | net65 | 0.754 | 0.551 | SCE | +5.30 | kept |
| SCD_hold_rise | D=1 SCE=1 | still | net9 | 0.065 | -0.159 | SCE | +4.20 | kept |
| SCD_hold_rise | D=1 SCE=1 | still | net64 | 0.900 | 1.086 | D | -0.22 | dropped |
| SCD_hold_rise | D=1 SCE=1 | still | net3 | 0.173 | 0.173 | SCE | +0.00 | dropped |
| SCD_hold_rise | D=0 SCE=1 | capture | net65 | 0.048 | 0.288 | D | +0.00 | dropped |
| SCD_hold_rise | D=0 SCE=1 | capture | net12 | 0.584 | 0.595 | SCD | +0.00 | dropped |
| SCD_hold_rise | D=0 SCE=1 | capture | net9 | -0.150 | -0.158 | SCD | +0.59 | kept |
| SCD_hold_rise | D=0 SCE=1 | still | net65 | 0.048 | 0.288 | D | -0.03 | dropped |
| SCD_hold_rise | D=0 SCE=1 | still | net9 | 0.065 | -0.158 | SCD | +4.20 | kept |
| SCD_hold_rise | D=0 SCE=1 | still | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | capture | net64 | 0.900 | 0.599 | D | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | capture | net3 | 0.173 | 0.173 | SCD | +0.00 | dropped |
| SCD_hold_fall | D=1 SCE=1 | capture | net7 | 1.032 | 1.043 | SCD | +0.33 | kept |
| SCD_hold_fall | D=1 SCE=1 | still | net12 | 0.569 | 0.585 | SCD | -0.04 | dropped |
| SCD_hold_fall | D=1 SCE=1 | still | net64 | 0.899 | 0.599 | D | -0.04 | dropped |
| SCD_hold_fall | D=1 SCE=1 | still | net7 | 0.600 | 1.043 | SCD | +17.30 | kept |
| SCD_hold_fall | D=0 SCE=1 | capture | net65 | 0.048 | -0.203 | D | -0.22 | dropped |
| SCD_hold_fall | D=0 SCE=1 | capture | net64 | 0.319 | 0.348 | SCE | +1.00 | kept |
| SCD_hold_fall | D=0 SCE=1 | capture | net3 | 0.173 | 0.173 | SCD | +0.00 | dropped |
| SCD_hold_fall | D=0 SCE=1 | capture | net7 | 1.032 | 1.043 | SCD | +0.34 | kept |
| SCD_hold_fall | D=0 SCE=1 | still | net65 | 0.048 | -0.203 | D | -0.22 | dropped |
| SCD_hold_fall | D=0 SCE=1 | still | net12 | 0.569 | 0.585 | SCE | +0.00 | dropped |
| SCD_hold_fall | D=0 SCE=1 | still | net64 | 0.291 | 0.348 | SCE | +2.05 | kept |
| SCD_hold_fall | D=0 SCE=1 | still | net7 | 0.600 | 1.043 | SCE | +17.40 | kept |
| SCE_setup_rise | D=1 SCD=0 | still | net63 | 0.000 | -0.203 | SCD | -0.13 | dropped |
| SCE_setup_rise | D=1 SCD=0 | still | net12 | 0.569 | 0.585 | SCE | +0.00 | dropped |
| SCE_setup_rise | D=1 SCD=0 | still | net62 | 0.172 | 0.350 | SCE | -6.05 | kept |
| SCE_setup_rise | D=1 SCD=0 | still | net7 | 0.600 | 1.043 | SCE | -15.31 | kept |
| SCE_setup_rise | D=0 SCD=1 | still | net63 | 0.754 | 0.552 | SCE | -4.81 | kept |
| SCE_setup_rise | D=0 SCD=1 | still | net9 | 0.065 | -0.158 | SCE | -0.47 | kept |
| SCE_setup_rise | D=0 SCD=1 | still | net62 | 0.900 | 1.086 | SCD | +0.13 | dropped |
| SCE_setup_rise | D=0 SCD=1 | still | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| SCE_setup_fall | D=1 SCD=0 | still | net65 | 0.579 | 0.551 | SCE | -0.70 | kept |
| SCE_setup_fall | D=1 SCD=0 | still | net9 | -0.151 | -0.159 | SCE | -0.04 | dropped |
| SCE_setup_fall | D=1 SCD=0 | still | net64 | 1.060 | 1.086 | D | +0.00 | dropped |
| SCE_setup_fall | D=1 SCD=0 | still | net3 | 0.173 | 0.173 | SCD | +0.00 | dropped |
| SCE_setup_fall | D=0 SCD=1 | still | net65 | -0.155 | -0.203 | D | +0.12 | dropped |
| SCE_setup_fall | D=0 SCD=1 | still | net12 | 0.569 | 0.585 | SCE | +0.00 | dropped |
| SCE_setup_fall | D=0 SCD=1 | still | net64 | 0.291 | 0.348 | SCE | -2.07 | kept |
| SCE_setup_fall | D=0 SCD=1 | still | net7 | 0.600 | 1.043 | SCE | -15.28 | kept |
| SCE_hold_rise | D=1 SCD=0 | capture | net63 | 0.000 | -0.203 | SCD | +0.06 | dropped |
| SCE_hold_rise | D=1 SCD=0 | capture | net62 | 0.172 | 0.350 | SCE | +6.02 | kept |
| SCE_hold_rise | D=1 SCD=0 | capture | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| SCE_hold_rise | D=1 SCD=0 | capture | net7 | 1.031 | 1.043 | SCE | +0.39 | kept |
| SCE_hold_rise | D=1 SCD=0 | still | net63 | 0.000 | -0.203 | SCD | +0.10 | dropped |
| SCE_hold_rise | D=1 SCD=0 | still | net12 | 0.569 | 0.585 | SCE | -0.03 | dropped |
| SCE_hold_rise | D=1 SCD=0 | still | net62 | 0.172 | 0.350 | SCE | +6.05 | kept |
| SCE_hold_rise | D=1 SCD=0 | still | net7 | 0.600 | 1.043 | SCE | +17.35 | kept |
| SCE_hold_rise | D=0 SCD=1 | capture | net63 | 0.579 | 0.552 | SCE | +0.70 | kept |
| SCE_hold_rise | D=0 SCD=1 | capture | net12 | 0.584 | 0.595 | D | +0.00 | dropped |
| SCE_hold_rise | D=0 SCD=1 | capture | net9 | -0.150 | -0.158 | SCE | +0.61 | kept |
| SCE_hold_rise | D=0 SCD=1 | capture | net62 | 1.052 | 1.086 | SCD | +0.01 | dropped |
| SCE_hold_rise | D=0 SCD=1 | still | net63 | 0.754 | 0.552 | SCE | +4.75 | kept |
| SCE_hold_rise | D=0 SCD=1 | still | net9 | 0.065 | -0.158 | SCE | +4.20 | kept |
| SCE_hold_rise | D=0 SCD=1 | still | net62 | 0.900 | 1.086 | SCD | -0.11 | dropped |
| SCE_hold_rise | D=0 SCD=1 | still | net3 | 0.173 | 0.173 | D | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | capture | net65 | 0.579 | 0.551 | SCE | +0.66 | kept |
| SCE_hold_fall | D=1 SCD=0 | capture | net12 | 0.584 | 0.595 | SCD | +0.00 | dropped |
| SCE_hold_fall | D=1 SCD=0 | capture | net9 | -0.151 | -0.159 | SCE | +0.51 | kept |
| SCE_hold_fall | D=1 SCD=0 | capture | net64 | 1.060 | 1.086 | D | -0.05 | dropped |
| SCE_hold_fall | D=1 SCD=0 | still | net65 | 0.579 | 0.551 | SCE | +0.75 | kept |
| SCE_hold_fall | D=1 SCD=0 | still | net9 | -0.151 | -0.159 | SCE | +0.10 | dropped |
| SCE_hold_fall | D=1 SCD=0 | still | net64 | 1.060 | 1.086 | D | -0.02 | dropped |
| SCE_hold_fall | D=1 SCD=0 | still | net3 | 0.173 | 0.173 | SCD | +0.00 | dropped |
| SCE_hold_fall | D=0 SCD=1 | capture | net65 | -0.168 | -0.203 | D | -0.02 | dropped |
| SCE_hold_fall | D=0 SCD=1 | capture | net64 | 0.319 | 0.348 | SCE | +1.09 | kept |
| SCE_hold_fall | D=0 SCD=1 | capture | net3 | 0.173 | 0.173 | SCD | +0.00 | dropped |
| SCE_hold_fall | D=0 SCD=1 | capture | net7 | 1.032 | 1.043 | SCE | +0.34 | kept |
| SCE_hold_fall | D=0 SCD=1 | still | net65 | -0.155 | -0.203 | D | -0.07 | dropped |
| SCE_hold_fall | D=0 SCD=1 | still | net12 | 0.569 | 0.585 | SCE | -0.05 | dropped |
| SCE_hold_fall | D=0 SCD=1 | still | net64 | 0.291 | 0.348 | SCE | +2.10 | kept |
| SCE_hold_fall | D=0 SCD=1 | still | net7 | 0.600 | 1.043 | SCE | +17.30 | kept |

## Points of DR-40, sg13g2_sdfrbpq_1 at typ_1p20V_25C

Run AI. Every side state is searched in full with no proof step, each with the check's own state at the other ends of its kept nets, forced by `.ic`. Values are in ps.

| table | point (ns) | written | largest state | written less largest | every state |
|---|---|---|---|---|---|
| SCE_hold_rise | (2.0926, 0.88968) | -279.42 | -280.11 | +0.70 | D=1 SCD=0 -285.25, D=1 SCD=0 history=forced -280.11, D=0 SCD=1 -362.91, D=0 SCD=1 history=forced -362.91 |
| SCE_setup_rise | (0.14304, 0.14304) | 247.53 | 247.38 | +0.15 | D=1 SCD=0 247.38, D=1 SCD=0 history=forced 240.67, D=0 SCD=1 208.91, D=0 SCD=1 history=forced 207.43 |

## Points of DR-40, sg13g2_sdfrbpq_1 at slow_0p90V_m40C

Run AJ. Every side state is searched in full with no proof step, each with the check's own state at the other ends of its kept nets, forced by `.ic`. Values are in ps.

| table | point (ns) | written | largest state | written less largest | every state |
|---|---|---|---|---|---|
| SCE_hold_rise | (2.0926, 0.88968) | -982.96 | -982.53 | -0.43 | D=1 SCD=0 -1000.50, D=1 SCD=0 history=forced -982.53, D=0 SCD=1 -1138.56, D=0 SCD=1 history=forced -1137.77 |
| SCE_setup_rise | (0.14304, 0.14304) | 852.99 | 852.90 | +0.08 | D=1 SCD=0 852.90, D=1 SCD=0 history=forced 827.84, D=0 SCD=1 706.58, D=0 SCD=1 history=forced 698.45 |
