Design review
=============

The first table holds the findings of the design review of the plan, made before any design work. The second holds a set of cases raised against the plan and the specification after the first slice, the third the findings DR-12 to DR-18, the fourth DR-19 to DR-24, the fifth DR-25 to DR-29, the sixth DR-30 and DR-34, the seventh DR-35 to DR-39, the eighth DR-40 to DR-44, the ninth DR-31 to DR-33, and the tenth DR-45 and DR-46. This page records each finding, what the project did about it, and the test, run or pending row that covers it. A finding whose part is not built yet stands on ``signoff/pending`` under the row named here, and its rule is written into that row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - high
     - A latch's setup measured against a 2 ns reference separation finds the latch already open, so the reference clock-to-output is negative and setup comes out near the reference itself. The clock gate's GATE hold fails at both bracket ends because GCLK rises by design.
     - Pass rules are split by cell kind (flip-flop, latch, clock gate). The flip-flop rule is built. The latch and clock-gate rules belong to cells not built yet.
     - ``tests/test_rules.py`` tests the flip-flop rules on synthetic values. ``tests/test_constraints.py`` compares one setup and one hold point, rise and fall, with the kit's typical table. The latch and clock-gate rules stand under ``anvet:unbuilt:cell/sg13g2_dlhrq_1``, ``anvet:unbuilt:cell/sg13g2_dllrq_1`` and ``anvet:unbuilt:cell/sg13g2_slgcp_1``.
   * - DR-2
     - high
     - ngspice starts two OpenMP threads by default, and ``OMP_NUM_THREADS=1`` does not stop it, so two workers on two cores run four threads.
     - Every run folder gets a ``.spiceinit`` with ``set num_threads=1``.
     - ``tests/test_probe.py::test_one_run_uses_one_core`` holds one run's CPU time to its wall time.
   * - DR-3
     - high
     - Plain bisection costs about 16 runs a constraint point, which puts one flip-flop at one corner near 38 core-minutes.
     - Run counts are recorded by kind for every characterisation. Brackets are centred on a straight-line prediction from the points already found in snake order, and a widening simulates only its new end. The step limit, the settling gaps and the preparing edges were cut after their effect on the results was measured.
     - ``reports/first-slice.md`` gives the counts, the core-minutes and the CI time on two cores. The cost above the budget stands under ``anvet:budget:cell-corner``.
   * - DR-4
     - high
     - The kit's 4 by 4 constraint grid misses the 3 ps bound between points by 2 to 10 times.
     - Constraint refinement at a 1.5 ps midpoint threshold is planned with the new-corner work.
     - ``anvet:unbuilt:method/constraint-refinement``.
   * - DR-5
     - high
     - A cell that misses after refinement stops make before the merge, and a cell that fails the unseen-point check still ships.
     - ``anvet corner`` writes no file for a failed cell and still writes the others. ``anvet merge --cells`` merges the cells that have a file and fails when a listed cell is left out without a ``signoff/pending`` row. The build never edits that list. The unseen-point check before the merge comes with the new-corner work.
     - ``tests/test_commands.py`` leaves a failing cell out, writes and merges the others, and fails the merge until the left-out cell has its pending row. CI runs ``make sample``, which calls ``anvet merge --cells``.
   * - DR-6
     - medium
     - The failing end of every setup search leaves Q still, so a measure on Q is missing. Treating that as a run error fails every point, and treating any missing measure as a failing step hides an aborted run.
     - A search names the measures that may be missing. A missing one counts as a failing step only when the run reached its stop time and printed no other error.
     - ``tests/test_rules.py`` runs the rule on a captured, an uncaptured and an aborted run.
   * - DR-7
     - medium
     - The quasi-static check points sit on the requested span, so a sweep whose arc stops working above the lowest check point fails exactly where the minimum working supply matters.
     - The three check points sit on the working span, from the minimum working VDD (or ``--vmin`` when no edge failed) to ``--vmax``. Two more fixed runs sit 10 mV above and below the minimum working VDD, and the upper one must work while the lower one fails.
     - ``tests/test_sweep.py`` tests the check supplies and the boundary rule. Run S2 of ``reports/sweep.md`` swept sg13g2_dfrbp_2 at ss and -40 C from 0.3 V, where the arc fails, and passed both boundary runs.
   * - DR-8
     - medium
     - Toggling GATE every cycle in a clock-gate sweep gives a GCLK pulse every second cycle, and GCLK falling paired with the last rising CLK edge reads 5 ns too long.
     - The stimulus and the active reference edges follow the arc's ``timing_type`` and ``timing_sense``. A clock-gate sweep holds the enable pin high and pairs both clock edges with the output edge of the same direction.
     - ``tests/test_edges.py`` pairs combinational positive-unate and negative-unate arcs. ``tests/test_sweep.py`` tests the clock-gate stimulus. Run S3 of ``reports/sweep.md`` swept sg13g2_slgcp_1 CLK to GCLK with every edge paired.
   * - DR-9
     - medium
     - The kit's sg13g2_dlhrq_1 has no arc for RESET_B released with GATE and D high, so copying the kit's arc list ships a library that cannot time that path.
     - Arcs are derived from the state group and compared with the kit's list. A kit arc that the state group does not give stops the cell. A derived arc that the kit lacks is reported and measured. Latch derivation comes with the latch cells.
     - ``anvet:unbuilt:cell/sg13g2_dlhrq_1``.
   * - DR-10
     - medium
     - ``anvet invert sg13g2_dllrq_1 --temps -40,25,125`` exits 2 under plain argparse.
     - Every command line is tested as the specification writes it. ``anvet`` joins ``--temps`` with the word after it before parsing, so a list that starts with a negative temperature is read as a value.
     - ``tests/test_rules.py::test_command_line_corner``, ``tests/test_invert.py::test_negative_first_temperature_as_a_separate_word`` and ``tests/test_sweep.py::test_command_line_as_written``.
   * - DR-11
     - medium
     - A kelvin fault caught only by a second characterisation inside CI either costs a second characterisation or crashes, and a crash is no catch.
     - The fault is a patch whose ``[[fault]]`` entry runs a short test through the deck writer and the temperature probe.
     - ``signoff/sample.toml`` fault ``temperature_in_kelvin`` with ``tests/test_probe.py``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - case
     - finding
     - outcome
     - covered by
   * - 1
     - The clock-gate hold rule asks for a complete GCLK pulse when GATE rises, so bisection writes the setup boundary as the hold time.
     - Holds by reading. The rule is split by direction. When enabling, GCLK must stay below 10% of VDD for the whole high phase. When disabling, the current pulse must be complete.
     - ``anvet:unbuilt:cell/sg13g2_slgcp_1``.
   * - 2
     - Flip-flop hold tested only with Q already at the old data cannot see a weakened master that must still flip the slave.
     - Holds, and is fixed. Each hold point is also searched with Q starting opposite to the old data, which must then be captured with clock-to-output at most 10% above its value at a 2 ns hold. The larger hold is written. The second search gave the larger hold at every point of the sample cell, as ``reports/first-slice.md`` shows.
     - ``tests/test_constraints.py``. The two hold tables of each search are kept in the run record ``build/cells/<corner>/<cell>.json``.
   * - 3
     - Refined constraint tables cannot be built within the CI limit.
     - Holds for the unrefined grid too. The measured cost of the cell is given in ``reports/first-slice.md``. Constraint refinement is not built yet.
     - ``anvet:budget:cell-corner``, ``anvet:unbuilt:method/constraint-refinement``.
   * - 4
     - The quasi-static check can pass while the reported inversion supply is tens of millivolts off.
     - Holds by reading. Each reported crossing must be confirmed by fixed-supply runs at both temperatures on either side of it.
     - ``anvet:unbuilt:command/invert``.
   * - 5
     - The sweep toggles a latch's data on the closing edge of its gate.
     - Holds by reading. For latch gate arcs D toggles a quarter period before the opening edge.
     - ``anvet:unbuilt:command/sweep``.

Later findings
--------------

These cases were found after the first slice landed, DR-12 and DR-13 by measurement and DR-14 to DR-18 by reading the plan against the requirements.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-12
     - high
     - On the kit's 4 by 4 grid, the typ_1p20V_25C sample's setup and hold miss direct runs inside grid cells by up to 12 ps and 14.5 ps, and setup is optimistic by up to 11 ps where the clock slew is above 0.5 ns.
     - Every setup and hold table is refined at every corner that the project writes, the shipped ones included, and ``anvet check`` compares each table with direct runs at fixed points inside cells and in the last intervals before the merge. A cell that misses is left out of the library.
     - ``make sample`` runs the check at both CI corners before the merge. ``reports/new-corner.md`` gives each table's worst check error before and after refinement. ``tests/test_check.py`` tests the bounds, the point lists and the verdicts.
   * - DR-13
     - high
     - The first slice's method cost 1534 transients and 50 core-minutes at slow_0p90V_m40C on unrefined tables, so refined tables at two CI corners do not fit two cores for 60 minutes.
     - Each search kind runs its preparing edges once and starts every step from their settled state through ``.ic``. Split points come from ITP on a figure, brackets start 3 ps wide around a prediction and widen from the figures of their ends, one reference run serves each clock slew, each worker keeps its ngspice sessions, and a refinement test only decides whether its point lies within 1.5 ps. The delay windows grow with the load.
     - ``tests/test_prepared.py`` compares a prepared step with the same step after its preparing edges. ``reports/new-corner.md`` gives the transients by kind, the searches by table and round, and the CI time on two cores.
   * - DR-14
     - high
     - Refining constraint tables by the delay rule, with the delay template's slews inserted first, needs about 176 searches a table and round.
     - One test point inside each cell, off its centre. Edge middles are searched only for a cell that misses, and the axis whose edge misses gains values. After an insertion only the parts of the cells that missed are tested. No value is inserted before a test asks for it.
     - ``tests/test_constraint_refinement.py``. The searches by table and round are in the run record and in ``reports/new-corner.md``.
   * - DR-15
     - high
     - Seeding the output-switching hold search from the output-still result, which differs by up to 257 ps, leaves a narrow bracket that never reaches the answer.
     - Each search takes its prediction only from its own table. A narrow bracket that misses widens from its ends' figures or by the 100 ps seed width, then doubles, up to a fixed span. One output-still step at the switching result decides whether the output-still search runs at all.
     - ``tests/test_search.py``, the fallback case and the one-step decision with the output-still result below, equal to and above the switching one.
   * - DR-16
     - medium
     - Illinois split points on a step-like pass rule take up to 23 steps from a 100 ps bracket, past the limit of 16.
     - ITP on a figure that exists on both sides of the boundary and carries the pass rule's sign, halving where the figure is missing or of the wrong sign, and a step limit from ITP's bound.
     - ``tests/test_search.py``, a figure that misleads the false position still ends within the bound. The transients per search are in ``reports/new-corner.md``.
   * - DR-17
     - high
     - The two-search hold rule applied to RESET_B removal can never capture the opposite value, so the cell would fail at every corner once removal is built.
     - The second search belongs to data-pin hold only. Removal keeps the single output-still rule.
     - ``tests/test_release.py`` holds that removal runs one search, and runs the switching search of hold on the removal of sg13g2_dfrbp_2 at typ_1p20V_25C, whose reference step does not capture. The removal tables of runs AK to AN are written from the one search.
   * - DR-18
     - medium
     - Confirming an inversion crossing by fixed runs 20 mV either side fails on crossings that exist, because the quasi-static bound lets the ramp's crossing sit up to about 80 mV off, and two crossings closer than 40 mV can never both be confirmed.
     - The ramp only screens. Each crossing is bracketed by fixed runs at both temperatures over the quasi-static bound of both curves, divided by the slope of their difference, and bisected to 5 mV. Overlapping brackets are merged. ``anvet invert`` reports the fixed-run supply beside the ramp's and exits 1 only when a bracket holds no sign change.
     - ``tests/test_invert.py`` tests the brackets and the bisection, and compares one reported supply with fixed runs 20 mV either side. ``reports/inversion.md`` gives the fixed-run and ramp supplies side by side.

Third round
-----------

These cases were found at the review of the slow_0p90V_m40C corner, the sweep and the inversion, DR-19 by direct runs and DR-20 to DR-24 by reading the plan and its changes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-19
     - high
     - The delay plan moved the data a sixth of the load's window before the measured clock edge, about 0.44 ns at the smallest loads of slow_0p90V_m40C, close to the setup time there, so CLK to Q at the first grid point was written 48 ps (7%) slow. ``anvet check`` ran the same plan and could not see it.
     - Each measured edge has its own transient from a prepared state, read 2 ns after the last preparing edge, the setup rule's reference separation, so every other input has been still at least that long. The clear edges under each side state follow the same rule. The check's delay runs have a stimulus of their own, one measured edge from time zero in each transient after moves spaced by at least 2 ns, and share nothing with the prepared states.
     - ``tests/test_plans.py`` holds every edge's lead at both sample corners against 2 ns, with a lead just short of it refused. ``tests/test_clock_to_output.py`` compares the first CLK to Q point of each committed sample with a plain deck that the test writes outside the delay plan. ``reports/cost.md`` gives the first row of each clock-to-output table before and after. ``tests/test_direct.py`` runs the plan against the check's own stimulus at slow_0p90V_m40C at the first slew and load, and the fault ``short_data_lead`` of ``signoff/sample.toml`` makes it fail.
   * - DR-20
     - high
     - A knot placed from an edge's ends and middle is not fixed, since three points fit a two-piece line at any knot, and the hold with D rising at slow_0p90V_m40C bends along a diagonal, so its tensor grid needs every row's values whatever the rule. That table alone cost 4650 transients.
     - ``grid.knot`` fits a knot only to an edge with at least two interior points besides its ends. Every change of the refinement rule is replayed on the refined tables of runs A and B, used as the truth, before it is adopted. The replay kept the rule that searches edge middles at once, and turned down the knot rule, which saved no transients. New grid points are short searches, predicted from the measured bend, with steps that stop once decided.
     - ``tests/test_refinement.py`` places the knot within a tenth of its interval of a known kink, in an inner and in the last interval, and refuses an edge with one interior point. ``tests/test_replay.py`` holds the replay to the grid that the rule gives from the same formula. ``reports/cost.md`` gives the replayed grids and searches beside the measured ones. The hold with D rising at slow_0p90V_m40C took 4315 transients in run S, and its cost stands under ``anvet:budget:cell-corner``.
   * - DR-21
     - high
     - The worse side state of an unconditional scan constraint changes inside one table, so refining only the state that governed on the starting grid leaves new points low where the other governs.
     - Every allowed side state is searched at every grid point, each from its own predictions, and the larger written. The saving that leaves a state out of a grid cell where it trails by more than 3 ps at all four corners and the test point is not built, so every state is always searched.
     - Built for sg13g2_sdfrbpq_1. In run D of ``reports/scan-flip-flop.md`` every SCE table changed its governing state inside the table at typ_1p20V_25C, by -120.3 ps to 52.9 ps between the states for SCE setup rising, and the check searched every state at every check point and passed. At slow_0p90V_m40C the refinement of six tables still missed after three rounds, the worst in a cell of SCE setup falling whose corners two states govern (DR-34). With a fourth round, run F met the bound there and its check passed. ``tests/test_constraint_refinement.py`` holds the larger state in either order, and the planted fault ``first_side_state_only`` makes it fail. sg13g2_sdfbbp_1 stands under ``anvet:unbuilt:cell/sg13g2_sdfbbp_1``.
   * - DR-22
     - high
     - A final-state rule for SET_B against RESET_B passes on both sides of the band in which Q pulses, so it meets two passing ends and writes a hold 30 ps off.
     - A fixed expected state for each search, clear for setup and preset for hold, with the flip-flop's output rules.
     - sg13g2_sdfbbp_1 is not built yet. The rule stands under ``anvet:unbuilt:cell/sg13g2_sdfbbp_1``.
   * - DR-23
     - medium
     - One budget a cell-corner cannot be checked against cells with six to eighteen constraint tables.
     - Budgets are counted per table and side state: 4 core-minutes a delay grid, 3 a refined constraint table at typ_1p20V_25C and 5 at slow_0p90V_m40C. Every run record keeps the transients and the CPU time of each table and round, and of each measured delay edge, read from the ngspice process.
     - ``tests/test_constraint_refinement.py`` and ``tests/test_probe.py`` test the accounting. ``reports/cost.md`` gives each table against its budget. Every table of run S misses it, by up to three times, and the figures stand under ``anvet:budget:cell-corner``.
   * - DR-24
     - medium
     - An inversion supply printed to 0.1 mV moves by about 10 mV with 1 ps of delay that the two temperatures do not share, and a second history put dllrq_1's crossings 12.4 mV and 4.8 mV lower.
     - A second bisection on the one-edge deck from the cleared state, both supplies and the sensitivity printed, and the supply rounded to their difference.
     - ``anvet invert`` bisects each crossing again on a one-edge deck from the cleared state, prints both crossings, their difference and each history's sensitivity, and reports their mean rounded to the decimal place of the difference's leading digit. ``tests/test_invert.py`` tests the rounding with the two supplies in either order, with differences on either side of a change of step, below 0.1 mV and with a history missing, and runs the one-edge deck of sg13g2_dllrq_1 either side of its crossing. Runs I1 and I2 of the report Temperature inversion, section Inversion supplies, put every one-edge crossing 0.1 mV to 1.9 mV below the sweep's deck, and dllrq_1's crossings of -40 C and 125 C 0.5 mV and 1.6 mV lower. They do not reproduce the 12.4 mV and 4.8 mV of this finding.

Failure handling
----------------

These cases were found when a new user's session on an earlier main killed an ngspice process, interrupted a run and set bad values of ``ANVET_JOBS``, and by reading the failure rules of the plan with the code that they change. DR-25 to DR-28 were taken as written. DR-29 was taken in part, because the plan sets no wall-clock limit. The report Failures gives each case before and after the change.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-25
     - high
     - Ctrl-C sends SIGINT to the whole process group. ngspice cuts its transient short and answers, so the cell was reported as an ordinary failed run, the earlier library was already deleted, and the next cell of the list started.
     - Workers start with SIGINT and SIGTERM ignored. Each ngspice starts with both ignored and blocked, because ngspice installs its own SIGINT handler over an ignored one. The command turns the first signal into an interrupt that ends its workers and every ngspice, starts no later cell, prints one line naming the cell and the tables that were running, and exits 130 or 143. A failure that arrives afterwards is never reported as a failed run.
     - ``tests/test_failures.py`` interrupts a real run of sg13g2_dfrbp_2 after its first transient, with SIGINT and two workers and with SIGTERM and one, and finds the exit status, no process of its group left and the earlier file in ``previous/``.
   * - DR-26
     - high
     - ``make lib`` could start on a corner that ``make sample`` was working on. A refusal with exit 1 would be taken by the Makefile like a cell failure, merge took no lock, and make would succeed with nothing rebuilt.
     - ``corner``, ``check`` and ``merge`` take a lock on ``build/runs/<corner>/``. A refused command exits 4 with one line naming the process that holds the lock. The Makefile goes on after status 0 or 1 only.
     - ``tests/test_failures.py`` holds the lock and finds exit 4 from ``corner``, ``check`` and ``merge``, and ``make sample-corner`` stopping before the check.
   * - DR-27
     - high
     - A failed cell left its earlier library beside the others, and a crash could leave a temporary ``.lib``. ``anvet check`` and ``anvet merge`` without a cell list read every ``*.lib`` of the folder, so they would report a cell that did not run.
     - The earlier pair lives in ``previous/`` and the new pair in ``partial/`` until it is complete, and no listing reads either folder.
     - ``tests/test_failures.py`` runs ``check`` and ``merge`` without a cell list after a failed cell, with files in both folders, and finds only the cell that was written.
   * - DR-28
     - high
     - When ``anvet corner`` was killed with SIGKILL, as the OOM killer does, its workers and their ngspice sessions lived on, and a re-run could work in the same folders.
     - The kernel kills each worker when the command's process dies, and each ngspice when its worker dies (``PR_SET_PDEATHSIG``). Every process of the run holds the lock, the workers by inheriting it and each ngspice by being handed it. The earlier pair moves to ``previous/`` when the cell starts.
     - ``tests/test_failures.py`` kills the command with SIGKILL after its first transient, finds no process of its group left after at most 50 polls, and then takes the lock.
   * - DR-29
     - medium
     - An ngspice process that is stopped (SIGSTOP) prints nothing, so the session blocked in its read and the command hung with no line naming the point. The reviewer proposed a wall-clock guard on each exchange.
     - Taken in part. While it waits for an answer, a session looks at its ngspice process once a second and fails the step by name when the process has ended or stopped. No wall-clock limit is set, so an ngspice that runs without answering is left to CI's own time limit.
     - ``tests/test_failures.py`` runs a stand-in ngspice that stops itself, one that exits, one that kills itself and one that closes its pipe, each in a session alone and in a cell list of two cells, and finds the one-line error, exit 1 and the second cell written.

Scan flip-flop
--------------

DR-30 came from direct runs on the kit's own tables before the project had the scan flip-flop, and DR-34 from its refinement at slow_0p90V_m40C in run D of the scan flip-flop report.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-30
     - high
     - The kit's SCE setup of sg13g2_sdfrbpq_1 with SCE falling, 216.5 ps at typ_1p20V_25C and 0.51636 ns on both axes, follows one side state. With D high and SCD low the cell still captures SCD's 0 at that separation instead of D's 1.
     - DR-21's rule. No value of the kit's tables is used as a seed or a bound.
     - Run D of ``reports/scan-flip-flop.md`` wrote 268.8 ps there, from D high and SCD low, where D low and SCD high gave 222.1 ps. ``tests/test_constraints.py`` searches that point and holds the state that the kit follows within 5% of the kit and the written value more than 40 ps above it.
   * - DR-34
     - high
     - After three rounds of insertion, six constraint tables of sg13g2_sdfrbpq_1 at slow_0p90V_m40C still missed the 1.5 ps bound, by up to 2.69 ps in SCE setup falling. In the SCE tables the governing side state changes along a line that runs across both axes, and the written table, the larger of two surfaces, folds there. In D setup falling, SCD setup falling and SCD hold falling one state governs throughout, and cells made by the third insertion missed by 1.50 to 1.71 ps.
     - A fourth round of insertion. It runs only for a table that still misses after the third, so every table that met the bound within three rounds, sg13g2_dfrbp_2 at both corners among them, is refined as before. A rule that cuts a folded edge as a kink needs, ``folds``, was replayed and not adopted. On run D's truth with the cubic shape it met the bound in three rounds with 64442 transients, where the adopted rule met it in four with 49414 (run J of the scan flip-flop report). It leaves the tables without a fold as they were, and those missed in run D.
     - Run F of ``reports/scan-flip-flop.md``. ``tests/test_constraint_refinement.py`` holds a table that never settles to the four rounds and a last round of tests, and tests the fold rule's parts.

Side states by proof step
-------------------------

DR-35 to DR-39 are the sixth round of the shared design review, raised against the proof step and the predictions for new points before either was built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-35
     - high
     - A state decided by a proof step keeps only a bound. At the point of DR-30 the state that the kit follows would hold a bound, so the kit test would read a bound or nothing, the replay would take the bound as that state's truth, and the check would centre its bracket on it.
     - Every state is searched in full at each table's kit-comparison point, the second starting index value on both axes. The run record keeps bounds apart from searched values. Predictions, the replay's truths and the report's differences between states read searched values only, and the check takes a bound as the passing end of a 100 ps bracket, never as a centre.
     - ``tests/test_proof_step.py`` reads the kit test's point from the record of run AA, made with proof steps, seeds a check search from a record that holds bounds, and refuses a record with neither. It also searches a proved state of SCE setup falling in run AB's record in full, 1321.0 ps against its bound of 1322.7 ps at 1.22152 ns and 0.118152 ns. ``tests/test_replay.py`` holds the extractor's refusal of a truth with a missing side value.
   * - DR-36
     - medium
     - A bound equals the result it was proved at, so every proved point ties, and list order would name the first listed state as governing although it trails.
     - The governing state is the one whose searched value was written. A bound never governs. List order breaks a tie only between searched values and between equally near points.
     - ``tests/test_proof_step.py`` rebuilds a table whose second listed state governs everywhere, in both list orders, with one search a point after the first and the searched state named in the record. ``tests/test_constraint_refinement.py`` holds the nearest-point rule and both ties in both orders.
   * - DR-37
     - high
     - With four transients a search and one a step, the grids of run F would still cost about 176 core-minutes against 120 for twelve tables of two states.
     - Figures are counted by table and side state, with searches, proof steps and failed proof steps. The budget row stays with its measured figures.
     - Runs AA and AB of ``reports/cost.md``, by table and side state with searches, proof steps and failed proof steps: 26390 constraint transients at typ_1p20V_25C and 43630 at slow_0p90V_m40C, against targets of 19000 and 34000. The budget row of ``signoff/pending`` gives them.
   * - DR-38
     - medium
     - A proof step has no bracket, so a rule that passes at the result and fails above it would write the result with no error.
     - One point in twenty of each table's batch in every round, at least one, drawn with a fixed seed, is searched in full as well. A value more than 0.25 ps above its bound fails the table as not monotonic, naming the state and point.
     - ``tests/test_constraint_refinement.py`` holds a stand-in rule that passes at the result and fails above it, passed by the proof step alone and caught by the full search.
   * - DR-39
     - low
     - A pulse-width state decided by a proof step has no first bracket, whose passing end the plan defines as the reference run.
     - A proved pulse-width state keeps its own reference run at each slew.
     - Open until the pulse-width tables are built, under ``anvet:unbuilt:arc/min_pulse_width``.

Floating nodes
--------------

DR-40 came from direct runs of the committed samples of sg13g2_sdfrbpq_1 with a deck written apart from the project's, and from the project's own search with one node of its prepared state overridden. DR-41 to DR-44 are the seventh round of the shared design review, raised against the plan's section on floating nodes and the preparing history before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-40
     - high
     - The SCE rising tables of sg13g2_sdfrbpq_1 with D high and SCD low followed the charge that the preparing edges left on the scan mux node net62, 0.189 V at typ_1p20V_25C and 0.175 V at slow_0p90V_m40C. Over 0 V to VDD that charge moves the SCE rising hold by 10.4 ps at typ_1p20V_25C and 28.3 ps at slow_0p90V_m40C, and the check shared the preparation.
     - History-dependent nets are found from the netlist, each side state with kept nets gains the preparing histories that leave them at their other ends, each history is decided as a side state and the largest result is written, and the check forces the kept nets to both ends (method, section Preparing histories).
     - ``reports/floating-nodes.md`` gives the study of runs AD to AH. At DR-40's points the written SCE rising hold and setup lie within 0.69 ps of the largest state at both sample corners, the check's own state at the other ends included (runs AI and AJ). The checks of runs AD to AG passed.
   * - DR-41
     - high
     - A rule of cut channel paths misses net62, which XP4 joins to Db through a PMOS, lists net63 and net7, and misses net3 and net12.
     - A net is history-dependent where no conducting path gives it a full level, NMOS to a low and PMOS to a high, with every input at its level before the tested edges. It is kept where forcing it to its other end moves the boundary at the kit-comparison point by more than 0.3 ps, searched to 0.05 ps.
     - ``tests/test_floating.py`` runs the finder on a netlist written for it and on the kit's cell, where it lists net62 and net63 with D high and SCD low, and the study of SCE hold rising at typ_1p20V_25C keeps net62 and drops net63. The filter is tested 0.01 ps past its limit on both sides and in both signs. ``reports/floating-nodes.md`` lists every net with its measured shift.
   * - DR-42
     - high
     - The preparation leaves net62 at the held state's DC point, and a fixed set of histories with no age could write anything across the span.
     - The idle end is the present preparation's voltage, the held state's DC point since DR-45. The other end is the voltage furthest from it over one more pulse on each data pin, whose return edge's 50% point lies 2 ns before the first tested edge, with an end on each side of the idle one since DR-46. Both are found at every corner that is built.
     - ``tests/test_floating.py`` reads both ends of net62 back at both sample corners.  The study gives both ends of every kept net at both sample corners (runs AD to AG) and at slow_0p90V_125C (run AH), where net62 ends at 0.172 V and 0.350 V.
   * - DR-43
     - high
     - The check searched the histories that it checked, and a 10%-of-VDD guard lets a net 0.12 V outside the histories move the hold by 3 ps.
     - The check prepares each history of the run record with a sequence of its own, the same pin held for the 2 ns reference separation, and searches it at every check point with the other states. At each check point it also steps once with each kept net forced alone to each end at the written value plus the 3 ps bound. A failing step is a check miss of the table, searched and reported with its error. A first version searched one state with every kept net forced by ``.ic``, which mixed the ends of different pulses and missed the removal of sg13g2_dfrbp_2 in run AM by 3.13 ps (method, section Preparing histories).
     - The planted fault ``history_dropped`` drops the histories from the side states. ``tests/test_floating.py`` searches SCE hold rising at typ_1p20V_25C and (2.0926, 0.88968) ns with the histories of the committed record and steps the check's forced states at the result, which fails under the fault, and holds the check's own pulse against the characterisation's. ``tests/test_check.py`` holds a forced step 0.01 ps past the bound on either side, the mapping of a record's history to the check's own, and a record with no history study or a garbled one. The checks of runs AK to AN ran the own sequences and the forced steps.
   * - DR-44
     - medium
     - Two to sixteen histories a side state would grow the cost and overfill a pool of eight sessions.
     - Histories count inside their side state's budget line. A side state gets the fewest pulses that leave every kept net of every variant at its other end. The kept-session pool grows to the sessions of every table, variant, side state and history of the cell, and preparing runs and the study's transients are counted.
     - Runs AD to AG of ``reports/cost.md``, with the history study's transients, against runs AA to AC, and the replay of runs D and F with and without histories. The budget rows of ``signoff/pending`` give the figures with histories.

Recovery, removal and pulse width
---------------------------------

DR-31 to DR-33 are the fifth round of the shared design review, raised against the plan's sections on recovery, removal and minimum pulse width before any of them was built. Recovery and removal of both flip-flops were built first, and none of the three findings concerns them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-31
     - high
     - In sg13g2_dlhrq_1 at typ_1p20V_25C, first slews, D high and Q cleared, RESET_B released 2 ns before GATE falls raises Q about 1.9 ns before the gate's edge, because the reset acts on the output gate while the latch is open. A recovery rule that compares clock-to-output finds no output edge after the gate edge, and both latches would fail at every corner. Against the opening edge, removal never passes.
     - Recovery and removal are searched against the edge that the timing type names, the closing edge for a latch. A latch's recovery passes on the stored value and the release-to-output delay, and its removal on the stored forced value with a still output after the close.
     - The latches are not built yet. The rule stands in their rows ``anvet:unbuilt:cell/sg13g2_dlhrq_1`` and ``anvet:unbuilt:cell/sg13g2_dllrq_1``, and one latch recovery point is to be compared with the kit's typical table at typ_1p20V_25C when they are built.
   * - DR-32
     - high
     - In sg13g2_dfrbp_2 at slow_0p90V_m40C with a CLK slew of 2.5074 ns, a full edge lasts 4.18 ns, so a 2 ns reference pulse peaks at 0.665 V and captures nothing, and the pulse-width search stops at the last slew.
     - The reference pulse reaches the rail and holds it for 2 ns, a 50% width of the slew divided by 0.6 plus 2 ns, and is the passing end of the first bracket.
     - Pulse widths are not built yet. The rule stands in the row ``anvet:unbuilt:arc/min_pulse_width``, and a pulse-width search at slow_0p90V_m40C at the last slew is to cover it.
   * - DR-33
     - medium
     - The budget counted six tables for sg13g2_dfrbp_2, where with pulse widths it has nine, and sg13g2_sdfbbp_1 has eighteen constraint and four pulse-width tables. At the per-table rates the CI sample would need about 120 core-minutes against its 60.
     - Pulse-width tables get a budget line of their own by side state, each cell's tables are counted from the kit, and the CI sample is sized from the counted tables of what it rebuilds.
     - Pulse widths are not built yet, and the row ``anvet:unbuilt:arc/min_pulse_width`` carries the rule. ``reports/recovery-removal.md`` counts the recovery and removal tables by side state in runs AK to AN.

Rested inputs
-------------

DR-45 and DR-46 came from direct runs at the committed samples of sg13g2_sdfrbpq_1, with a deck that rests every input from the DC point, and from the project's own search with the stored state rested in several ways (issue 42).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-45
     - high
     - The setup tables of sg13g2_sdfrbpq_1 at slow_0p90V_m40C with D, SCD or SCE falling lay 8 to 19 ps below the setup of a cell whose inputs had rested at their levels from the DC point before one clock pulse stored the old value, and at typ_1p20V_25C the SCE table 6.8 ps below it. Each search started from the state that its preparing edges left a few nanoseconds after the constrained pin last moved, so DR-42's idle end was not the DC point that the plan names, and at -40 C net62 and net7 settle only after milliseconds.
     - Every setup and hold search starts from the held state's DC point, which ``.nodeset`` draws toward the state that a stored sequence leaves, so that both latches keep their values. The clock is a history pin of every setup and hold table, and its pulse replays the plan's own setting moves. The check rests each stored state by a transient of 1 s instead of taking the DC point.
     - ``tests/test_rested_inputs.py`` runs the issue's four points from the DC point with a deck written apart from the bench and holds each written setup within 3 ps of it, and the samples of runs AK and AL failed it. ``tests/test_prepared.py`` holds the DC point against a rest of 1 s by transient on every net within 2 mV, and the planted fault ``stored_state_not_rested`` fails it. ``reports/rested-inputs.md`` gives the issue's points for both sets of samples and the rests of run AS.
   * - DR-46
     - high
     - With D high and SCD and SCE low at slow_0p90V_m40C, net7 of sg13g2_sdfrbpq_1 rests at 0.871 V between the 0.745 V that the storing clock pulse leaves and the 1.087 V that a D or SCE pulse leaves. The study recorded only the furthest end, which lowers setup of D falling by 14.6 ps at the kit-comparison point, and never searched the clock's end, which raises it by 5.6 ps. net9 of sg13g2_dfrbp_2 lies between the ends of a clock pulse and a release pulse alike in the removal tables of run AM (method, section Preparing histories).
     - Each net keeps the furthest end on each side of its idle end. Each end is searched and kept on its own shift, each kept end gains a history that reaches it, and the check forces each kept net to each end.
     - ``tests/test_floating.py`` holds both sides in either order of the pulses, an opposite end 0.5 mV either side of the least move and each end kept on its own shift, and the planted fault ``opposite_end_dropped`` fails it. The studies of the runs in ``reports/rested-inputs.md`` list the opposite ends that they kept.
