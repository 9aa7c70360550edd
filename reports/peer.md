# Peer comparison with CharLib

This report gives what `anvet peer charlib` printed for the two flip-flops at both sample corners, the cost of each run against ANVET's, and what CharLib gets wrong for these cells. Each figure names the run that made it. The command itself is described in section Peer comparison of `doc/method.rst`.

## Runs

| run | commit | what ran |
|---|---|---|
| R | d2877f4 | `anvet peer charlib` for sg13g2_sdfrbpq_1 and sg13g2_dfrbp_2 at typ_1p20V_25C and slow_0p90V_m40C, in a clean clone with no built library, so that it read the committed samples. Its first command made `build/peer-venv` with charlib 1.0.0 and PySpice 1.5 from PyPI. |

The run records of the committed samples come from runs C, D and F of `reports/scan-flip-flop.md`.

## Outcome

CharLib wrote no Liberty for either cell at either corner, so no table was compared. At typ_1p20V_25C it stopped in its first simulation, the AC analysis for the input capacitance of D. At slow_0p90V_m40C it stopped in the same analysis for sg13g2_sdfrbpq_1, and in its first transient for sg13g2_dfrbp_2. Both faults lie in PySpice 1.5, through which CharLib drives ngspice, and are described under Faults seen in run R. CharLib's README asks for a modified PySpice that PyPI does not hold.

Run R printed this for `anvet peer charlib sg13g2_sdfrbpq_1`, which runs at typ_1p20V_25C, and exited 3.

    ANVET: samples/cells/typ_1p20V_25C/sg13g2_sdfrbpq_1.lib, 308.3 core-minutes in its run record
    CharLib did not run: PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed (the first line logged as an error was 'Note: Starting dynamic gmin stepping')
    CharLib printed 1 trial line and used 2.9 CPU seconds; its output is in build/peer/typ_1p20V_25C/sg13g2_sdfrbpq_1/charlib.log

Every command of run R exited 3.

| cell | corner | first error | CharLib's trials | CharLib's CPU seconds |
|---|---|---|---|---|
| sg13g2_sdfrbpq_1 | typ_1p20V_25C | `NgSpiceCommandError: Command 'run' failed`, after ngspice's note on gmin stepping | 1 | 2.9 |
| sg13g2_sdfrbpq_1 | slow_0p90V_m40C | the same | 1 | 3.7 |
| sg13g2_dfrbp_2 | typ_1p20V_25C | the same | 1 | 3.5 |
| sg13g2_dfrbp_2 | slow_0p90V_m40C | `IndexError: t_stabilizing` | 4 | 6.1 |

## Cost

A trial is one line that CharLib prints before a capacitance analysis or before the runs of one delay point. CharLib made no table, so its cost for the same cell and grid as ANVET's is not known. The table sets what it spent before it stopped (run R) beside the whole cost of ANVET's run for the cell.

| cell | corner | CharLib before it stopped (run R) | ANVET's transients | ANVET's core-minutes | ANVET's run |
|---|---|---|---|---|---|
| sg13g2_sdfrbpq_1 | typ_1p20V_25C | 1 trial, 2.9 CPU seconds | 38941 | 308.3 | D |
| sg13g2_sdfrbpq_1 | slow_0p90V_m40C | 1 trial, 3.7 CPU seconds | 66451 | 591.7 | F |
| sg13g2_dfrbp_2 | typ_1p20V_25C | 1 trial, 3.5 CPU seconds | 6711 | 36.9 | C |
| sg13g2_dfrbp_2 | slow_0p90V_m40C | 4 trials, 6.1 CPU seconds | 9988 | 60.3 | C |

The first command of run R took 58 seconds of wall time, most of it in making `build/peer-venv`, and the other three took 10 to 12 seconds each.

## Faults seen in run R

- PySpice 1.5 fails a command whenever ngspice writes a line to its error stream that does not begin with `Warning:`. ngspice 45 writes its notes on dynamic gmin stepping there. The operating point of CharLib's capacitance deck, in which every other pin floats on 1 pF and 10 GOhm, needed gmin stepping in three of the four runs. The same deck of sg13g2_dfrbp_2 at typ_1p20V_25C, run by ngspice 45 in batch mode with CharLib's AC analysis of 100 points a decade from 10 Hz to 10 GHz, printed the same note and completed.
- PySpice 1.5 looks for the result of a `.meas` line among the vectors of the analysis that it ran. The shared library of ngspice 45 prints the result but keeps no vector of it. At slow_0p90V_m40C sg13g2_dfrbp_2 passed the capacitance analyses of D, CLK and RESET_B, and its first transient, which CharLib runs to find a settling time, ended in `IndexError: t_stabilizing`. A probe in the same clone loaded that deck into PySpice's shared ngspice. ngspice printed `t_stabilizing = 3.782714e-10`, and the plot `tran1` held no vector of that name. ngspice 45 in batch mode measured the same 0.378 ns on the same deck.

## Faults read from CharLib's source

These were read from charlib 1.0.0 as installed (`characterizer/run.py`, `Characterizer.py`, `TestManager.py`, `Harness.py`, `functions/functions.py`, `liberty/cell.py` and `liberty/library.py`). None of them was reached in run R, so none is seen in a written table.

- A flip-flop's delay is measured from the data edge to the output edge, not from the clock, and is written on the output pin with `related_pin` naming the output itself. No clock-to-output table of CharLib can match one of ANVET's.
- The setup and hold searches call `_measure_c2q`, which reads a variable `t` that it never defines. The `NameError` is caught as a failing step, so each search returns the end of its configured range without a simulation. The written setup is the separation of the stimulus, 1.4 times the end of the setup range plus the clock slew, and the written hold is the end of the hold range plus the data slew.
- The constraint tables are indexed by the data slew and the output load, under a template that names the related and the constrained pin's transitions. `rise_constraint` and `fall_constraint` are named by the edge of the output, not of the constrained pin.
- The function of an output is evaluated with Python, where `!` becomes `not`, which binds looser than `&`. The kit's `(SCE*SCD)+(!SCE*D)`, written for CharLib as `(SCE&SCD)|(!SCE&D)`, is read as `(SCE&SCD)|!(SCE&D)`. The D arc of sg13g2_sdfrbpq_1 would then be measured with SCE high and SCD low, where D does not reach Q. With the function read correctly, D would move Q at both levels of SCD, and CharLib stops with a `LookupError` where one arc has two test vectors.
- Every input ramp runs from rail to rail in the index's slew, so its 20% to 80% time is 0.6 of the index value. The kit's index is the 20% to 80% time, with `slew_derate_from_library` 1.
- The `ff` group is not written, and the clear and preset pins get no timing group.
- Every cell name is written in capitals. The comparison therefore matches cell names without regard to case.

## Limits of the comparison

The comparison names a CharLib table as not simulated only where all its values are equal. CharLib's setup table would be caught, but its hold table, the end of the hold range plus the data slew, varies with the slew and would not be. The case stands in `tests/test_peer.py` as an expected failure.
