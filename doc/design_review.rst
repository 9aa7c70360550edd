Design review
=============

The first table holds the findings of the design review of the plan, made before any design work. The second holds a later set of cases raised against the plan and the specification. This page records each finding, what the project did about it, and the test, run or pending row that covers it. A finding whose part is not built yet stands on ``signoff/pending`` under the row named here, and its rule is written into that row.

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
     - Not built yet.
     - ``anvet:unbuilt:check/quasi-static``.
   * - DR-8
     - medium
     - Toggling GATE every cycle in a clock-gate sweep gives a GCLK pulse every second cycle, and GCLK falling paired with the last rising CLK edge reads 5 ns too long.
     - Not built yet.
     - ``anvet:unbuilt:command/sweep``.
   * - DR-9
     - medium
     - The kit's sg13g2_dlhrq_1 has no arc for RESET_B released with GATE and D high, so copying the kit's arc list ships a library that cannot time that path.
     - Arcs are derived from the state group and compared with the kit's list. A kit arc that the state group does not give stops the cell. A derived arc that the kit lacks is reported and measured. Latch derivation comes with the latch cells.
     - ``anvet:unbuilt:cell/sg13g2_dlhrq_1``.
   * - DR-10
     - medium
     - ``anvet invert sg13g2_dllrq_1 --temps -40,25,125`` exits 2 under plain argparse.
     - The ``corner`` command line is tested as the specification writes it, with a negative temperature. ``invert`` is not built yet.
     - ``tests/test_rules.py::test_command_line_corner``. ``anvet:unbuilt:command/invert``.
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
