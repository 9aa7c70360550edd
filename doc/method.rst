Method
======

ANVET measures every table of a cell at one fixed supply and temperature with ngspice, and writes a Liberty file from the results. This page describes the fixed-supply path as built for flip-flops with an asynchronous clear or preset, the checks that each library passes before it is merged, the ramp sweep, which screens an arc's delay against the supply and never feeds a table, and the temperature-inversion search built on it. The characterisation of latches and of the clock gate is not built yet and stands on ``signoff/pending``.

Layout
------

The package's folders follow the two measurement paths and the cell kinds. A module imports from its own layer and the layers below it, never from a layer above or beside it, and ``tests/test_layout.py`` holds that rule for every module. The latch and clock-gate modules hold their roles and ramp stimulus so far, and the fixed-supply path refuses their cells by name.

.. list-table::
   :header-rows: 1

   * - path under ``src/anvet``
     - layer
     - holds
   * - ``kit.py``, ``corner.py``, ``setting.py``
     - bottom
     - kit paths and cell structure, corner names, and the frozen run setting
   * - ``spice.py``, ``jobs.py``, ``decks/``
     - bottom
     - the one ngspice layer (pipe session, batch run, output checks, temperature probe), the worker pool and the corner lock, and the deck templates
   * - ``arcs.py``, ``liberty.py``
     - bottom
     - the timing-type table, and the Liberty reader, writer and merge
   * - ``benches/``
     - benches
     - the choice of bench, and one module for each cell kind (``flipflop.py``, ``latch.py``, ``clock_gate.py``) with its roles, plans, pass rules and ramp stimulus, beside the reading of state groups and their functions (``logic.py``) and the ramp shapes that the kinds share (``shapes.py``)
   * - ``fixed/``
     - measurement
     - the fixed-supply path: ``characterise.py``, ``delay.py``, ``constraints.py``, ``refinement.py``, ``search.py``, ``grid.py``, ``capacitance.py``, ``prepared.py``, the side-state predictions that the replay compares (``prediction.py``) and the refinement replay
   * - ``ramp/``
     - measurement
     - the ramp path: ``sweep.py``, ``edges.py``, ``invert.py``, ``one_edge.py`` and ``seed_deck.py``
   * - ``proof/``
     - proof
     - the project's own checks: ``check.py`` with its own stimulus in ``direct.py``, and ``timed_path.py``
   * - ``peer.py``
     - peer, at the level of proof
     - the CharLib comparison, which reads the setting, the Liberty reader and the interpolation of the layers below and none of the proof modules
   * - ``cli.py``
     - command
     - the ``anvet`` command and its argument checks

Every job of a cell at a corner receives one frozen run setting, built by ``setting.run_setting`` from the kit paths, the corner and the cell. It holds the cell's structure, the kit's slew thresholds, the kit's delay and constraint index grids, and the corner's settling time. The run record holds the setting's values, and ``anvet check`` builds the setting again from the record's cell and corner and stops where the record's values differ from the kit's.

Kit inputs
----------

.. list-table::
   :header-rows: 1

   * - input
     - file under ``$PDK_ROOT/ihp-sg13g2``
     - read for
   * - cell netlist
     - ``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``
     - every deck, and the port order of the instance
   * - device models
     - ``libs.tech/ngspice/models`` and the OSDI files in ``libs.tech/ngspice/osdi``
     - every deck
   * - cell area
     - ``libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef``
     - ``area``, the width times the height
   * - structure and header
     - ``libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib``
     - pins, functions, the ``ff`` group, the arc list, index grids, units and thresholds

A cell missing from the netlist, the LEF or the typical Liberty stops the run with an error that names the file. No value inside a shipped table, and no shipped capacitance, is read except for comparison in the tests.

Corners
-------

A corner is named as the kit names its libraries, for example ``slow_0p90V_m40C``: the process, the supply in volts with two decimals, and the temperature in whole degrees Celsius with ``m`` for minus. ``anvet corner`` accepts only a supply and temperature that its name carries exactly, so that the name read back gives the values simulated. A supply with more decimals, or a temperature that is not a whole degree, is refused with the nearest values that a name can carry. A supply that is not a finite positive number and a temperature that is not finite or lies below -273.15 C are refused too. Each refusal comes from the argument parser, exits 2 and happens before any file or run folder is touched. A temperature outside -40 C to 125 C is model extrapolation, and every command and the written library say so.

Runs
----

Each measurement is an ngspice session in its own folder under ``build/runs/<corner>/<cell>/``. The delay runs keep one session for each measured edge, and the setup and hold searches one for each search kind, in each worker process, in the folders ``delay/worker_<process>/`` and ``constraint/worker_<process>/`` of that worker. A session that a failed point leaves is closed and not used again. The folder's ``.spiceinit`` loads the kit's four OSDI models and sets ``num_threads=1``, because ngspice otherwise starts a second thread. Python drives the session through ngspice's pipe mode. Each transient moves its tested edges with ``alter`` on their PWL sources, and its load with ``alter`` on the load capacitors, runs and reads its ``meas`` results. ``alter`` needs no ``reset``, which costs about a third of a short constraint step, and gave the same crossings as ``alterparam`` with ``reset`` to the last printed digit in a comparison at slow_0p90V_m40C.

The deck template is ``src/anvet/decks/cell.sp``. It loads ``mos_tt``, ``mos_ss`` or ``mos_ff`` from ``cornerMOSlv.lib`` and ``cornerMOShv.lib``, the typical resistor, capacitor and HBT sections, the diode section of the process, and the bond pad models, which is the set that ``signoff`` loads. Its numerical options are those of ``signoff``'s own decks (Gear integration, KLU, ``reltol=1e-3``), with the step limited to 50 ps.

Every deck holds the probe ``btemp tprobe 0 v=temper``. The mean of ``v(tprobe)`` over each transient must equal the requested temperature in Celsius within 0.01 C, or the step fails.

A step fails when ngspice prints an error, when the transient ends before its stop time, or when a measure that the result needs is missing. A constraint search names the one measure that may be missing, the output's crossing, which is absent when the data was not captured. That measure counts as a failing step only when the transient reached its stop time and printed no other error. No failed step is given a default value.

Failures and interrupts
-----------------------

A failure ends the smallest thing that it spoils and loses nothing earlier. The worker processes are forked by ``anvet corner`` and ``anvet check`` and start with SIGINT and SIGTERM ignored, so that only the command receives them. Each ngspice process starts with both ignored and blocked, because ngspice installs a SIGINT handler of its own over an ignored one. The kernel kills each worker when the command's process dies, and each ngspice when the process that started it dies, so nothing of a run outlives a command killed with SIGKILL.

A session fails its step when its ngspice process exits, is killed, is stopped or closes its pipe. While it waits for an answer it looks at the process once a second. It kills a stopped process and one that has closed its pipe but still runs. A worker that dies fails the job that it held. Each failure is one line that names the cell, the table, the point and how the process ended, for example ``ngspice process 21216 exited with status 3``. The cell fails and the later cells of the list still run. No wall-clock limit is set, so an ngspice that runs without answering is left to CI's own time limit.

SIGINT or SIGTERM ends the command. It kills its workers and every ngspice, starts no later cell, prints one line naming the cell and the tables that were running, and exits 130 or 143. A failure that arrives after the signal is not reported as a failed run.

When a cell starts, its earlier library and run record move to ``build/cells/<corner>/previous/``. The new pair is written under ``build/cells/<corner>/partial/`` and moved into place when it is complete, the record first. ``anvet check`` and ``anvet merge`` without a cell list read the ``*.lib`` files of ``build/cells/<corner>/`` alone, never those of its two subfolders. A failure line names the earlier library that was kept.

``anvet corner``, ``anvet check`` and ``anvet merge`` lock ``build/runs/<corner>/lock`` with ``flock``. The workers inherit the lock and each ngspice is handed it, so the lock is held until the last process of the run ends. A command refused by the lock exits 4 with one line naming the process that holds it.

``ANVET_JOBS`` and ``PDK_ROOT`` are read from the environment and checked before any folder is touched. A bad value exits 2 with one line.

Arcs
----

A cell's bench is chosen once from its state group. An ``ff`` group takes the flip-flop bench, a ``latch`` group the latch bench and a ``statetable`` group with ``clock_gating_integrated_cell`` the clock-gate bench. The latch and clock-gate benches are not built yet, so those cells are refused by name, as is a cell whose group fits no bench.

The bench reads each pin's role by evaluating the group's functions, never from the pin's name. Each function is parsed with Liberty's operators and precedence and evaluated over every level of its pins. ``clocked_on``, ``clear`` and ``preset`` must each depend on one pin, and the level at which the function is true gives the active level. ``next_state`` must equal one input, the data pin, or select between two. A function that selects passes one input while a third is low and the other while it is high, at every level of all three. The third pin is the scan enable, the pin passed while it is low is the data pin, and the other is the scan data pin. For ``(SCE*SCD)+(!SCE*D)`` of sg13g2_sdfrbpq_1 and sg13g2_sdfbbp_1 this gives SCE, D and SCD. A function that parses to neither, and one that does not parse, stops the cell with its text.

The arc list is derived from the roles and compared with the kit's list. ``clocked_on`` gives the clock edge arcs to every output that the group drives. A scan flip-flop has three of them to each output, one with ``when`` set to the scan enable and ``sdf_cond`` "SCE == 1'b1", one with its inverse and "SCE == 1'b0", and one without ``when``, as the kit writes them. ``clear`` and ``preset`` give the asynchronous arcs, with ``positive_unate`` from an active-low clear to the true output and ``negative_unate`` to the inverted one. Each pin of ``next_state`` gives setup and hold, and each asynchronous pin gives recovery, removal and a minimum pulse width, so sg13g2_sdfrbpq_1 has fourteen constraint tables against the six of sg13g2_dfrbp_2. Arcs are matched with the kit's by pin, related pin, timing type and ``when``. A kit arc that the group does not give, and a sense or ``sdf_cond`` that differs from the kit's, stop the cell. An arc that the group gives and the kit lacks is reported.

One table in ``arcs.py`` holds each timing type's measurement kind, its tables, its constraint search with the pass rule of each variant, and its ``sdf_edges``. The writer, the check and the plans read it. A timing type marked not built is left out of the written library, and its row stands on ``signoff/pending``.

Delay and transition
--------------------

Delay runs from the input's 50% crossing to the output's 50% crossing. Transition runs between the 20% and 80% crossings, the thresholds of the kit's header, with a slew derate of 1. The measured input is a straight ramp whose 20% to 80% time is the index slew, so the full ramp takes the slew divided by 0.6. Each output is loaded with a capacitor equal to the index load.

Each measured edge has its own transient, started from a prepared state. The clock rises once under each level of the ``next_state`` pins, each time with the output set opposite to the captured value before it. That is twice for sg13g2_dfrbp_2, capturing a 1 and a 0, and eight times for sg13g2_sdfrbpq_1. The clear pin falls once under each level of the clock and the ``next_state`` pins, each time with the output set to 1 by a clock edge before it, four times for sg13g2_dfrbp_2 and sixteen for sg13g2_sdfrbpq_1. A measured edge counts for every arc whose ``when`` its input levels satisfy, and each table takes the slowest of those edges. An arc without ``when`` must hold for every side state, so its tables are the slowest of all, and the run record names the side state that governed each grid point of each table.

The inputs that only prepare an edge switch at the first index slew, spaced by a sixth of the corner's settling time, in one run for each measured edge at the start of a characterisation. The voltage of every net of the cell is read 2 ns after the last of them, the reference separation of the setup rule, and every transient of that edge starts from this state through ``.ic`` with every other input at its level. A data edge closer to the clock than that would push clock-to-output out. At slow_0p90V_m40C the first slice's plan moved the data about 0.44 ns before the clock at the smallest loads, and its clock-to-output at the first grid point was 48 ps (7%) slow. ``tests/test_plans.py`` holds the lead of every measured edge at both sample corners against the reference separation, and holds that only the measured edge moves in its transients at the first and last load. ``tests/test_direct.py`` runs every measured edge of the plan at slow_0p90V_m40C at the first slew and load against the check's own stimulus, described under Checks before the merge. The planted fault ``short_data_lead`` reads the state an eighth of the preparing gap after the last preparing edge, so that the data leads the clock by about 0.42 ns, and that test fails on it with CLK to Q rising at 759.8 ps against 687.0 ps.

The measured edge starts 0.2 ns into its transient. A transient ends a window after the edge starts, and each window comes from the loads measured before it at the same slew. The first load takes the full ramp plus a quarter of the corner's settling time. The second takes 1.25 times the first one's finishing time, the time from the edge's start to the output's last threshold crossing, scaled up by the ratio of the loads, and later loads 1.25 times the finishing time on the straight line through the two loads before. Where an output has not finished, its run is repeated with the window doubled, up to four runs.

The grid starts as the kit's 7 by 7 index of the cell, and all delay and transition tables share it. Each grid cell is tested at one point inside it, at 0.3 of its slew interval and 0.55 of its load interval, where every measured edge is simulated. A cell misses where any table's bilinear interpolation misses the simulation by more than 2.5% or 1 ps, whichever is larger. The middles of the four edges of a cell that misses are simulated, and the axis whose edge middle misses the straight line along its edge gains the middle of that interval, or where neither misses, the axis with the larger miss. The new rows and columns are simulated in full, and only the parts of the cells that missed are tested again. There are three rounds of insertion and a last round of tests. A cell that still misses then stops the cell, naming its worst point. The tested points are kept in the run record, and the check never draws them.

The first slice simulated the middle of every interval at every grid line instead, which took 864 of the 1164 delay transients of a corner in run L of the cost report. The cell test reads one point a cell where that rule read about two. A bend along the slew axis is seen at the test point with 0.84 of its size at the middle, and one along the load axis with 0.99.

Setup and hold
--------------

A constraint is the separation between the 50% crossings of the data pin and the clock. It is found by a bracket search, one search for each table point.

.. list-table::
   :header-rows: 1

   * - search
     - output before the clock edge
     - a step passes when
   * - setup
     - the old data
     - the new data is captured and clock-to-output is at most 10% above its value at a 2 ns setup
   * - hold, output still
     - the old data
     - the output never moves by more than 10% of VDD after the clock edge
   * - hold, output switching
     - opposite to the old data
     - the old data is captured and clock-to-output is at most 10% above its value at a 2 ns hold

The written hold is the larger result of the two hold searches. The switching search runs at every point. One step of the output-still rule at its result decides the other search. When that step passes, the output-still boundary lies at or below the switching one and its search does not run. When it fails, the output-still search runs in full and its result is written. The second search catches a master latch that the early data change has weakened, which shows only when the slave must flip.

Steps
~~~~~

Each search kind prepares its state once, in runs of its own. The stored sequence starts in clear, releases it and gives the clock pulse that stores the output's start value, with the constrained pin moved to the new level and back around the pulse where the start value is the new one. The voltage of every net of the cell is read when it has settled. A second run holds every input at its level before the tested edges from time zero. Its operating point, which ``.nodeset`` draws toward the stored state so that both latches keep their values, is the held state's DC point, the state that the cell reaches once every input has rested for as long as its leakage needs. A recovery or removal search has no stored sequence, since the asserted pin fixes the output and the operating point of its run is that DC point already. Every step then starts from the state that this run leaves through ``.ic``, so a step simulates only the two tested edges, 0.2 ns after its start. The state includes the charge stored on floating nets of the cell, so a step reproduces the same step run after its preparing edges. ``tests/test_prepared.py`` compares the two. Each worker keeps one ngspice session for each search kind and moves the tested edges with ``alter`` from one step to the next.

Until issue 42 each step started from the state that its preparing edges left a few nanoseconds after the last of them, the constrained pin among them (DR-45). Nets that only leakage settles keep such a state for milliseconds at -40 C. In sg13g2_sdfrbpq_1 at slow_0p90V_m40C with D high and SCD and SCE low, net62 leaks toward the low of Db through XP4, and net7 recovers from the low that the storing clock pulse leaves on it. The samples of runs AK and AL lay up to 18.7 ps below the setup of a deck that rests every input from the DC point, and run AS gives the setup of D falling at the issue's first point after rests of 1 ms to 1 s by transient, which reach the DC point's value after 0.1 s (``reports/rested-inputs.md``). ``tests/test_prepared.py`` holds the DC point against a rest of 1 s by transient on every net within 2 mV.

The setup and switching-hold rules compare clock-to-output with its value at a 2 ns separation, the reference. A session runs the reference step once for each clock slew, with the data pin at the first kit slew, and every point of that clock slew uses it. In a run at typ_1p20V_25C of the reference steps of setup with D rising and of hold with D falling, at the clock slews 0.0186 ns and 0.51636 ns and six data slews from 0.0186 ns to 2.5074 ns, the reference moved with the data slew by 0.07 ps at most, which moves a boundary by less than the 0.25 ps resolution. Every step also gives a figure that is positive where the step passes and negative where it fails.

.. list-table::
   :header-rows: 1

   * - search
     - figure
   * - setup, hold with the output switching
     - V(Q) at the clock's 50% time plus 1.1 times the reference clock-to-output, less VDD/2, signed toward the captured value
   * - hold with the output still
     - 10% of VDD less the largest excursion of the output

A setup or switching-hold step is decided at its deadline, the clock's 50% time plus 1.1 times the reference clock-to-output. It stops twice the reference output's settling time after the deadline, the time that the output took there from half the supply to within 10% of its new rail, so that an output crossing half the supply at the deadline is seen to settle. Until then a step ran for half the corner's settling time after its last edge. In a search at slow_0p90V_m40C the boundary of setup with D rising and of hold with D falling came out the same to the last digit with both stops. An output-still step runs to the end of its window, since a late excursion fails it. ``tests/test_decided.py`` holds a step whose output crosses 1 ps after its deadline, which fails, and one 1 ps before, which passes.

Brackets
~~~~~~~~

A search that has a prediction starts from a bracket 3 ps wide around it, or for an edge middle from one that spans its prediction (see below), 3 ps wide at least. Both ends are simulated first. A step that the search already ran at the same separation, such as a test's step at an end of a 3 ps bracket, is not run again, and a search that follows a failed proof step starts from that step as its failing end. Where the two ends lie on one side of the boundary, the next end is placed twice as far as the straight line through the two ends' figures reaches zero, at least 2 ps and at most the usual widening step. The usual step is 100 ps after a narrow bracket and then twice the last width. Each widening keeps the end already simulated. A search with no prediction starts from -1.5 ns to 2 ns. No widening passes -5.0 ns or 5.5 ns, the first bracket plus its width on either side. A search that still holds no failing and passing end there fails.

Inside the bracket the split points are chosen by ITP (interpolate, truncate, project), with a truncation of 0.05 times the first width times the square of the width's share of it, and one step of slack. A step whose figure is missing, or whose sign disagrees with its pass rule, leaves the false position out, and the next split is the middle. The search ends when the bracket is 0.25 ps wide and writes the passing end. The resolution stays 0.25 ps. From a 3 ps bracket that holds the boundary, ITP's second step leaves the bracket 0.11 to 0.17 ps wide on the figure of these rules (five probe searches in the cost report), so a coarser resolution would save no step in most searches and would only move the written values. ITP's bound on the steps, the halvings of the first width plus one, must not exceed 16, and a search that reaches it fails.

Predictions come only from the same table. On the starting grid the points are taken in snake order, and the prediction is the straight line through the two results before a point along its row or down its column. In refinement the prediction is the table's bilinear interpolation. An edge middle is predicted from the miss that its cell's test measured. Where the whole miss came from a bend along the edge's axis, the middle misses the straight line by that miss scaled as a parabola from the test point's place to the middle, and where it came from the other axis, by nothing, so the bracket spans both and is centred between them. A new index value is predicted with the bend that the edge middles of its interval measured. The output-still search of a hold takes the nearest output-still result of its own table.

Side states
~~~~~~~~~~~

A side state holds every other pin of ``next_state`` at a level under which the captured value follows the constrained pin. D of sg13g2_sdfrbpq_1 is searched with SCE low and SCD at either level, SCD with SCE high and D at either level, and SCE with D and SCD at opposite levels. For SCE the old value is the one selected before its edge and the new value the one selected after it. The setup of SCE rising therefore passes when SCD's value is captured, and its hold when D's value is kept, under both hold rules. sg13g2_dfrbp_2 has one side state, with no other pin.

The kit's constraint tables have no ``when``, so each holds for every side state, and the larger result is written. The state that governs can change inside one table, as DR-21 of the design review records. Each state has its own ngspice session and its own predictions.

A table of several side states is decided point by point with a proof step. Every pass rule passes at every separation above its boundary, so one step of a state at another state's result decides whether that state can be larger. At each grid point, test point and edge middle, the state that governed at the nearest grid point is searched first. On the starting grid that is the nearest point already searched, and in refinement the nearest point of the grid as the round began. The governing state is the one whose searched value was written. A bound never governs, and the order of the cell's side-state list breaks a tie between searched values and between equally near points, so a rebuild makes the same choices whatever the order in which the workers finish (DR-36). Every other state is then stepped once at the result. A pass proves that its boundary lies at or below the result, and it is not searched. A fail starts its full search from that step as the failing end of the bracket, and the larger result is written. For a hold, the switching rule of the other state is stepped first and then its output-still rule. A state whose switching step fails is searched, and its output-still rule follows its own condition at that result. A point of a hold table therefore costs one search and up to three steps where the first state governs. A step that fails for any reason other than the pass rule fails the point by name.

Every state is searched in full at the kit-comparison point of each table, the second index value on both axes of the starting grid (0.51636 ns on both axes of the kit's 4 by 4 template), so that the comparison with the kit's typical table reads searched values of every state (DR-35). In every table, round and stage of refinement, one point in twenty of the batch, at least one, is drawn with a seed fixed by the table's name, the stage and the round, and searched in full as well. At such a point a state that its proof step passed is also searched from its own predictions, and a result more than the 0.25 ps resolution above its bound fails the table as not monotonic, naming the state and the point (DR-38). These searches count in the table's cost.

A refinement test decides whether the larger result lies within 1.5 ps of the written table's interpolation. It holds when one side state fails 1.5 ps below it and every side state passes 1.5 ps above it, the state that governed nearest stepped first. The run record keeps, for each state at each grid point, its searched value or the bound that its proof step gave, each null where the other stands, and its searches, proof steps, failed proof steps, transients and core seconds. A bound is never read as a value. A state's prediction comes from its own searched values only, and where a corner of the point's cell holds a bound, from the written table, which is the governing state's. ``anvet check`` refuses a record in which a grid point of a state holds neither a value nor a bound, or both, with one line naming the table, the state and the point, before any run. The planted fault ``first_side_state_only`` searches only the first side state of a point, and ``proof_step_without_simulation`` takes every proof step as a pass without simulating it. ``tests/test_constraint_refinement.py`` fails on both.

Preparing histories
~~~~~~~~~~~~~~~~~~~

Every step starts from the state that its preparing edges leave, and a net that no conducting path holds at a full level keeps the charge that those edges left on it. ``benches.floating.history_nets`` lists such nets for a side state from the kit's subcircuit. Every input is at its level before the tested edges and every other net at the logic level of the prepared state, read against half the supply. A low net is full where a chain of conducting NMOS transistors joins it to VSS or to an input at 0, and a high net where a chain of conducting PMOS transistors joins it to VDD or to an input at 1. Every other net is history-dependent. In sg13g2_sdfrbpq_1 with D high and SCD low, net62 is one, since XP4 passes the low of Db to it through a PMOS (DR-41).

Each listed net has its ends found by simulation at the corner that is built (DR-42). The idle end is its voltage in the present preparation, the held state's DC point. For the other ends, the preparation is run once more for each data pin of the ``ff`` group (D, SCD and SCE) and for the clock, and for a recovery or removal table for the released pin as well, with one more pulse on that pin, whose last edge's 50% point lies 2 ns, the reference separation, before the first tested edge of a step. On a setup or hold table the clock's pulse is the plan's own setting moves, the clock pulse that stores the start value with the constrained pin moved around it where it must be, since a bare clock pulse would capture the old value where the output starts at the new one. The other end is the voltage furthest from the idle end over these pulses. Where a pulse leaves the net 1 mV or more on the other side of the idle end, the furthest voltage on that side is its opposite end (DR-46). A pulse that moves an output fails the study.

A net is kept where either end moves the boundary at the table's kit-comparison point by more than 0.3 ps, a tenth of the check bound. The boundary is searched in the present preparation, and again with the net forced by ``.ic`` to each end, all to 0.05 ps, since at the tables' 0.25 ps the difference of two searches could stray by as much as the limit. An end that lies within 1 mV of the idle one is not searched and counts as no shift. The run record keeps, under ``floating``, every listed net of every table, side state and search variant with its ends, the pulsed pin of each, the other pins whose pulse leaves it within 5 mV of the same end, each end's shift and whether the net was kept.

A side state with kept nets gains one preparing history for each pulse of the fewest pulses that leave the net at each kept end of every variant, an end being kept where its own shift exceeds 0.3 ps, chosen greedily, a tie going to the pin that the record lists first. A history is a side state of its own, labelled with its pulsed pin, such as ``D=1 SCD=0 history=SCE``, with its own session, predictions and proof steps. It is decided as any side state is, and the largest result is written, so the record's ``governs`` count names the history that governs. A table of sg13g2_dfrbp_2 whose one state has a kept net thus has two states, the present one, labelled with an empty label, and its history.

The check does not reuse the pulses (DR-43). It prepares each history of the run record with a sequence of its own, the same pin held at its other level for the 2 ns reference separation, where the characterisation's pulse holds it for a sixth of the corner's settling time. The last edge comes 2 ns before the first tested edge in both. Such a state is labelled like ``D=1 SCD=0 history=own-SCE`` and is searched at every check point with the other states. The check also rests each stored state by a transient of 1 s at the held levels, where the characterisation takes the DC point. At each check point, each kept net is also forced alone to each of its measured ends, idle, other and opposite, and one step of each search variant runs at the written value plus the 3 ps check bound. A step that fails is a miss of the table, and its boundary is searched from a 20 ps bracket above the step and reported with its error. A step at the written value itself would fail wherever the interpolation lies a fraction of a picosecond below the boundary, which the check bound allows.

A first version searched one state of its own for each side state, the present preparation with every kept net set by ``.ic`` to its recorded other end. In run AM it missed the removal of sg13g2_dfrbp_2 at typ_1p20V_25C by 3.13 ps at (0.6523, 0.08045) ns, where the release pulse governs the table. The recorded other end of net9 is the 0.384 V that a clock pulse leaves, while the release pulse leaves net9 at -0.251 V, on the other side of its idle 0.064 V. With net9 and net10 forced together, the boundary there lay 2.55 ps below the one after a release pulse, in the probes of ``reports/recovery-removal.md``. A state that mixes the ends of two pulses is not a history of the cell, so the check now follows each pulse with a sequence of its own.

Recovery and removal
~~~~~~~~~~~~~~~~~~~~

Recovery and removal of an asynchronous pin are constraints on the separation between the 50% crossings of its release edge and of the active clock edge. They are found by the same bracket search, steps, side states, histories and refinement as setup and hold. Recovery releases the pin the separation before the clock edge and removal the separation after it, so a negative removal is a release before the clock that the cell still ignores. The kit writes RESET_B of both flip-flops with ``recovery_rising`` and ``removal_rising`` to CLK, each holding a ``rise_constraint`` for the release edge on the setup template, and the written tables follow it.

Each step starts from the operating point with the pin asserted, the clock inactive and the data pin at the value opposite to the one that the pin forces, so that a capture after the release moves the output. The output is watched from the earlier of the two tested edges, since a release before the clock could move it before the clock edge.

.. list-table::
   :header-rows: 1

   * - search
     - output before the tested edges
     - a step passes when
   * - recovery
     - the forced value
     - the data is captured and clock-to-output is at most 10% above its value at a 2 ns recovery
   * - removal
     - the forced value
     - no output moves by more than 10% of VDD

Removal is one search. The output cannot start opposite to the forced value while the pin holds it, so the switching search of hold, applied to removal, has a reference step that never captures and no passing end (DR-17). ``tests/test_release.py`` runs that search on sg13g2_dfrbp_2 and expects the reference to fail.

A side state holds every pin of ``next_state`` at a level under which the data pin is selected and carries the value opposite to the forced one. sg13g2_dfrbp_2 has one, D high. sg13g2_sdfrbpq_1 holds D high and SCE low, and SCD takes both levels, so each of its tables has two. The states in which SCE selects SCD are not searched.

The asserted pin leaves nets of both latches floating, and their charge depends on what the cell did before the pin was asserted. A first version prepared each search by releasing the pin, clocking the opposite value in and asserting the pin again. Its recovery of sg13g2_dfrbp_2 at typ_1p20V_25C, 0.51636 ns on both axes, came out 1.84 ps below that of a deck written by hand from power-up (the probes of ``reports/recovery-removal.md``), and net10 was 0.787 V after that preparation against 1.030 V at the operating point. The present preparation is therefore the operating point, and the history study pulses the clock and the released pin on these tables as well as the data pins, since neither pulse captures while the pin is held. The report gives the nets that the study kept and the histories that they added.

Refinement
~~~~~~~~~~

The starting grid is the kit's 4 by 4 constraint index, with the constrained pin's slew on the first axis and the clock's on the second. Each table (setup and hold of each constrained pin with the pin rising and falling, and recovery and removal of each asynchronous pin) grows its own grid.

Each grid cell is tested at one point inside it, at 0.3 of its constrained interval and 0.55 of its related one. A test only decides whether the written value at that point lies within 1.5 ps of the interpolated one. It takes the reference step and the two ends of a 3 ps bracket, and for a hold one output-still step at the upper end. A cell whose test misses has the middles of its four edges searched, and each is compared with the straight line along its edge. An axis whose edge middle misses by more than 1.5 ps gains index values in that interval, and where neither does, the axis with the larger miss gains them. The interval is cut into equal parts, as many as a parabola with that middle miss needs to miss by 1.5 ps or less, at least two and at most six. A miss that outlives a round shows that the parabola understated the bend of its interval, so each round cuts for half the target of the round before, from 1.5 ps in the first to an eighth of it in the fourth. Every new grid point is searched in full.

A hold test decides against the switching result. Where the output-still rule raised the written hold at a corner of a cell, that cell's test point is searched in full and compared with the written table instead.

After an insertion, only the parts of the cells that missed are tested in the next round. The parts of a cell whose test passed are not tested again. There are four rounds of insertion and a last round of tests. A table whose tests all pass ends there, so a table that meets the bound within three rounds is refined as it was with three. A table that still misses after the fourth stops the cell, naming its worst point. The architecture sets three rounds. The fourth was added when sg13g2_sdfrbpq_1 still missed after three at slow_0p90V_m40C (DR-34 of the design review).

Runs A and B of the new-corner report first tested each edge middle against its straight line with a 3 ps bracket, and searched it only where that test missed. Most edge middles missed, so the test's two steps went before a search that fell back from the same 3 ps bracket. The rule adopted, ``searched-middles`` in ``refinement.RULES``, searches them at once. A rule is replayed before it is adopted (see Replay).

Replay
~~~~~~

``python -m anvet.fixed.replay [--rule NAME] [--bracket NAME] FILE ...`` replays a refinement rule on refined tables taken as the truth, and prints the grid sizes, searches and transients that it would need beside those measured. ``tests/cases/replay/`` holds the truth of runs A and B of the new-corner report, written by ``extract.py`` from the run record of run A and the Liberty file of run B through ``git show``. A replayed point's boundary is the bilinear interpolation of the refined table, and a replayed step passes at or above it with the figure ``tanh`` of the separation from it over 12 ps. The replay runs the real starting-grid searches, refinement and bracket searches on that stand-in. It leaves out the reference runs and the preparing runs, and its truth has no bend inside a refined cell, so it needs less than a real run and serves to compare rules rather than to predict their cost. ``grid.knot`` fits a continuous two-piece line to an edge with at least two interior points besides its ends, and the rule ``knots`` places a single index value at that knot where an interval would otherwise be cut three ways or more. It was replayed and not adopted, because it saved no transients on either truth. The cost report gives the figures.

A truth table may hold the values of each side state instead of one table. The replay then searches every state at every point against its own truth and writes the larger, as the characterisation does. ``extract.py --run-d-record FILE`` wrote such a truth of all twelve tables of sg13g2_sdfrbpq_1 at slow_0p90V_m40C from the run record that run D of the scan flip-flop report left in its partial folder. That record was never committed and is no longer kept, so the truth file is the only copy of its tables, rounded to 1 fs. Tables of pin D keep the names of runs A and B, and the others are named by pin, such as ``SCE_setup_fall``. With ``--truth cubic`` a replayed boundary is the interpolating bicubic spline through the truth's points instead of its bilinear interpolation. That truth bends inside each refined cell as its neighbours do, so it comes closer to a real run's curvature. ``--rounds N`` sets the rounds of insertion, four by default. The rule ``folds`` cuts an interval whose edge holds a fold, where the governing side state changes, into as many parts as a kink needs, since a kink's miss falls with the length of its part and a parabola's with its square. It was replayed and not adopted (DR-34).

``--histories STUDY.json`` adds each preparing history of a history study as one more side state after its own, whose truth is its state's truth moved by the state's kept shift of largest magnitude at the kit-comparison point, a stand-in, since no history was searched at any other point. The cost report gives the replay of runs D and F with the studies of both sample corners.

``extract.py --committed-run NAME`` writes a side-state truth from the committed run record of run D at typ_1p20V_25C or of run F at slow_0p90V_m40C of the scan flip-flop report, read through ``git show`` at the commit that added it. The file's source names the record, its commit and the command that wrote it, and the file is written again rather than edited. A truth takes searched values only, so the extractor refuses a table in which a side state holds no searched value at a point, naming the table, the state and the point. ``--bracket NAME`` sets the bracket rule of every search, one of ``search.BRACKET_RULES``. Beside the grids, the replay prints by round the searches, the transients, the fallbacks, the transients a search, the share of searches that fell back from their first bracket, the steps that the searches ran themselves a search, and the proof steps. A round's transients include its tests and proof steps, and a search's own steps leave out a test's or proof step's step that it took up as an end of its bracket.

Prediction and bracket rules were replayed on both truths of the scan flip-flop with both shapes, the proof step included. The cheapest rule that met the refinement bound in every table of all four replays was the bracket rule ``known-ends``. A search takes a step that it already ran at the point, such as the test's step 1.5 ps below or above the interpolation or a failed proof step, as an end of its first bracket where the step lies inside that bracket or within the 0.25 ps resolution of one of its ends, and starts the bracket from that step where it lies beyond. A bracket that misses still widens by the 100 ps seed width. Over the four replays it needed 107740 transients against 109567 for ``seed-width``, fewer in each. After the starting grid it made 2207 and 2343 searches on run D's truth (bilinear and cubic) and 3989 and 4510 on run F's, with 41%, 43%, 24% and 23% of the searches falling back, and 8.21, 8.20, 7.18 and 7.18 transients a search, of which the searches' own steps were 4.59, 4.63, 4.37 and 4.36. ``known-ends`` is not adopted yet. The characterisation runs of the proof step, runs AA, AB and AC of the cost report, were made with ``seed-width`` before the replay ended, and a saving of 1.7% did not justify making them again within the same change, so ``seed-width`` stays the rule in force and the samples are those of its runs. Geometric widening, predictions from each side state's own values and brackets sized from the test's miss were replayed and not adopted. Each state's own predictions with brackets sized from the test's miss brought the fallbacks to 6% to 10% at a higher count of transients, and every rule that seeds each state from its own values missed the bound in an SCE setup table on run F's truth. The replay leaves out the reference runs and the preparing runs. The cost report gives the figures by round and rule.

The run record ``build/cells/<corner>/<cell>.json`` keeps, for each table and round, the tests, the misses and the worst test error, the edge points, the new index values and grid points, the searches, transients and fallbacks, the proof steps and failed proof steps, and the full searches of drawn points.

Pin capacitance
---------------

Each input pin is ramped from 0 to VDD and back at the first index slew while the cell holds a state in which no output moves. The charge delivered by the pin's source over each edge, divided by VDD, gives ``rise_capacitance`` and ``fall_capacitance``, and ``capacitance`` is their mean. A run in which any output moves by more than 10% of VDD fails.

Liberty
-------

The writer repeats the kit's header for units, thresholds, slew derate and the templates, and adds the corner's ``operating_conditions``, ``nom_voltage``, ``nom_temperature`` and ``voltage_map`` entries. The library is named ``anvet_sg13g2_<corner>``. A table whose grid gained points refers to a new template named for its kind and size. Each cell carries its ``ff`` group, its functions, ``pg_pin`` groups for VDD and VSS, and its timing groups with the kit's ``related_pin``, ``timing_type``, ``timing_sense``, ``when`` and ``sdf_cond``. A scan flip-flop also carries the kit's ``test_cell`` group, with the ``signal_type`` of its pins and its own ``ff`` group. ``max_transition`` is the last slew of the grid and ``max_capacitance`` the last load, so no table is read beyond the points that were simulated.

``anvet corner`` writes one library file per cell under ``build/cells/<corner>/`` together with a run record that counts the runs by kind. A cell that fails writes no file, and the other cells are still written. ``anvet merge`` unites the files of one corner into ``build/lib/anvet_sg13g2_<corner>.lib``.

Checks before the merge
-----------------------

``anvet check CORNER`` compares every table of each per-cell file with direct runs at fixed points off its grid. Each table's list holds one point in the last interval of both axes, one in the last interval of each axis alone, and the rest in cells drawn at random, at shares of their intervals between 0.15 and 0.85. The lists come from a fixed seed and never hold a point that refinement tested. The delay and transition tables of a cell share one list of eight points, and each constraint table has its own list of four.

.. list-table::
   :header-rows: 1

   * - tables
     - direct run
     - bound on the worst error
   * - delay and transition
     - one transient from time zero for each measured edge at the point's slew and load, with a stimulus of the check's own
     - 5% of the direct value or 2 ps, whichever is larger
   * - setup, hold, recovery and removal
     - a full search at the point, seeded from the table
     - 3 ps, the specification's bound for setup and hold, applied to recovery and removal too

The delay runs share nothing with the characterisation's delay plan, neither its prepared states nor its windows, so that a fault of that plan shows in the check. Each run starts with the cell held in clear, releases it, and moves the other inputs one at a time to the measured edge's state. Each move, and the measured edge after the last one, starts one spacing after the previous move. The spacing is half the corner's settling time and never less than the setup rule's reference separation of 2 ns, so it is 2 ns at typ_1p20V_25C and 5.33 ns at slow_0p90V_m40C. The clock is measured under every level of the ``next_state`` pins, and the clear under every level of the clock and every other input, the clock moving first. Each table takes the slowest of the edges that its ``when`` allows. For a constraint table, every side state is searched in full at each point with no proof step, and the larger is judged. Each state is seeded from its own searched values in the run record. Where a corner of the point's cell holds only a bound for that state, its first bracket is 100 ps wide and ends at the interpolated bound, which is taken as a known passing end and never as a centre. The report gives each side state's result and the one that governs. Each history of a side state is also searched after the check's own sequence on its pin, and the forced steps of its kept nets run at each point (section Preparing histories). Where an output of the measured edge is more than 2% of the supply away from its rail when the edge starts, or has not finished within one spacing after it, the run is made again with the spacing doubled, up to three runs, and then the check fails.

The table's value at a point is its bilinear interpolation, and a point outside the grid would be extrapolated from the end interval. For a constraint table the report also gives the error of the kit's 4 by 4 grid, read from the refined table, as the error before refinement. A missing or garbled table, a missing run record or a direct run that measures nothing fails the check. ``--seed N`` draws other lists and writes their report under ``build/check/<corner>/seed_N/`` as a score. It leaves the verdicts alone and exits 0 when it ran.

The verdict of each cell, with the SHA-256 of the file it judged, is written to ``build/check/<corner>/<cell>.json``. ``anvet merge`` merges only the cells whose verdict passed on that very file, so a cell written again after its check is left out until it is checked again. A left-out cell needs its row ``NAME:liberty:CELL/CORNER/present`` in ``signoff/pending``, or the merge fails.

Mapping
-------

``make map`` synthesises ``synth/reset_register.v`` with Yosys 0.69+post (git sha1 v0.69) and maps its flip-flops onto the written library with ``dfflibmap``. The four registers, which have an asynchronous clear, map onto sg13g2_dfrbp_2, and sg13g2_sdfrbpq_1 stays unused, also in a design whose registers take their data through a multiplexer. ``dfflibmap`` skips the scan cell because its ``next_state``, ``(SCE*SCD)+(!SCE*D)``, is not one pin and does not hold ``IQ``, and it reports the skip only among its debug messages, without a warning. With the scan cell alone in the library, the register cannot be legalised and the mapping fails. ``make map`` therefore requires the scan cell in the library at each corner and fails on any instance of it.

Timed path
----------

``anvet path --corner CORNER --liberty FILE`` times two sg13g2_dfrbp_2 in series, u1's Q driving u2's D through an RC wire of 2 kOhm and 60 fF in four pi segments. ``tests/cases/path/wire.py`` writes the wire once as a SPEF and as SPICE elements. OpenSTA (``sta/path.tcl``) reads the library, the netlist ``tests/cases/path/path.v`` and the SPEF, and reports the arrival at u2/D for the rising and falling data edge. It writes the path's SDF with ``write_sdf``, and a second OpenSTA run reads the SDF back and must give the same arrivals. ngspice simulates the same netlist with the kit's cells. The clock and data slews are 0.1 ns at typ_1p20V_25C and scale with the corner's settling time.

``--case scan`` times the same path into sg13g2_sdfrbpq_1 (``tests/cases/path/scan_path.v``), entered at D with SCE and SCD tied low, so that the path is the one that ``when`` "!SCE" selects. The gate refuses a netlist or deck that enters the scan cell elsewhere or leaves SCE untied, and OpenSTA must name the scan cell as the capturing cell. ``make path`` runs the scan case at each corner.

The arrival is taken from the clock's 50% crossing at u1/CLK to the 50% crossing at u2/D. Each edge passes when OpenSTA and ngspice agree within 10% of the ngspice path delay. Any warning or error line from OpenSTA, or a line that the gate does not parse, fails the gate.

Reset release
-------------

``anvet reset --corner CORNER --liberty FILE`` times the release of a clear. A register u1, sg13g2_dfrbp_2 with its own clear tied inactive, drives RESET_B of u2 through the timed path's RC wire (``tests/cases/path/reset_path.v`` and ``reset_wire.spef``), and both are clocked by clk. OpenSTA (``sta/reset_release.tcl``) reports the recovery check of the path's latest arrival and the removal check of its earliest in the ``asynchronous`` path group, with the slews at u2/RESET_B and u2/CLK that it used. The gate reads the written ``recovery_rising`` and ``removal_rising`` tables of u2's cell, interpolates each by hand at those slews with the variables of its template, and compares the requirement that OpenSTA reports. OpenSTA prints the recovery time negated, since it is subtracted from the clock edge, and the removal time as it stands.

A check passes when the two agree within half a unit of the sixth printed decimal of a nanosecond plus a part in 2\ :sup:`20` of the table values around the point, since OpenSTA interpolates in single precision. A missing check, a missing table, a line that the gate does not parse and a warning from OpenSTA fail the gate. ``--case scan`` releases sg13g2_sdfrbpq_1 with SCE and SCD tied low (``scan_reset_path.v``), and ``make path`` runs both cases at each corner. No ngspice run is made, since the tables themselves are checked by ``anvet check``.

Peer comparison
---------------

``anvet peer charlib CELL`` compares the cell's ANVET library with one that CharLib 1.0.0 writes for the same cell and corner. The ANVET library is the built per-cell file where there is one, and otherwise the committed sample. Its run record gives the setting, which is built again from the kit as ``anvet check`` builds it. CharLib's configuration takes the kit netlist, the model sections of the corner's process, the supply, the temperature, the kit's slew thresholds, and the delay grid of the setting as its slews and loads. The cell's clock, clear and preset pins come from the ``ff`` group, and each output's function is the group's ``next_state`` or its inverse, written with CharLib's operators. The configuration is JSON, which CharLib's YAML reader accepts. CharLib runs once in ``build/peer/<corner>/<cell>/`` with a ``.spiceinit`` that loads the kit's OSDI models and sets one thread. It runs serially, and the command sets no limit of its own on the run, since every search in CharLib ends after a fixed count of steps.

Tables are matched by pin, ``related_pin``, ``timing_type``, ``when`` and table name. Each library's units and template variables are read, so that indices are compared in ns and pF and values in ps whatever the order of the axes. The difference is taken at each of CharLib's index points that lies inside ANVET's grid, where ANVET's table is interpolated bilinearly, as a timing tool reads it. A point outside ANVET's grid is not compared and is counted in the row's note. The percentage is the difference over ANVET's value. Each row gives the median of the magnitudes and the difference of largest magnitude with its sign, in percent and in ps. A CharLib table whose values are all equal is named as not simulated. A failed install, import or run of CharLib, a run that wrote no Liberty, and a Liberty that cannot be read or lacks the cell all end the command with ``CharLib did not run:`` and the first error that it saw, before any difference is printed.

Ramp sweep
----------

``anvet sweep CELL --arc FROM:TO --temp T`` runs one transient in which VDD rises on a straight PWL ramp from ``--vmin`` to ``--vmax`` while a steady clock of 10 ns exercises the arc. The defaults are 0.7 V, 1.5 V, 200 clock periods and process ``tt``. Every input is a behavioural source ``v(vdd)`` times a 0 to 1 shape, so that its swing follows the supply, and each shape's 20% to 80% time is the first slew of the arc's kit table. Each output carries the first load of that table unless ``--load`` gives another in pF. The deck template is ``src/anvet/decks/sweep.sp`` with the model set and options of the fixed-supply decks, a 10 ps step and a largest step of 1 ns. The transient starts from zero node voltages (``uic``) without an operating point, because ngspice could not find the operating point of sg13g2_dfrbp_2 at 25 C and 1.2256 V, where its transient op ended in a timestep too small. Every stimulus holds the cell in a known state for at least a quarter period before its first reference edge.

.. list-table::
   :header-rows: 1

   * - arc
     - stimulus
     - active reference edges
   * - flip-flop ``rising_edge`` or ``falling_edge``
     - clear (or preset) held for a quarter period, then the data toggles half a cycle before each active clock edge
     - the active clock edge, for both output edges
   * - latch ``rising_edge`` or ``falling_edge``
     - clear (or preset) held for a quarter period with the latch closed, then the data toggles a quarter period before each opening edge, in the middle of the closed phase
     - the opening edge of the enable, for both output edges
   * - latch or clock gate, combinational
     - the latch held open, or the clock gate's ``clock_gate_enable_pin`` held high, with clear and preset inactive and every other input low
     - both edges of the related pin, each paired with the output edge that the timing sense gives

The data of a latch does not toggle half a cycle before the opening edge, because that instant is the closing edge, where capture is a race. Other arcs, such as clear and preset, are refused with a message.

The ngspice control section runs ``reset``, ``option temp=T`` and ``run`` in that order, because ``reset`` restores the deck's options. It reads back the temperature probe and writes time, VDD, the reference pin and the output pin with ``wrdata``. The scanner ``src/anvet/ramp/edges.py`` then works on the stored vectors by these rules.

#. The threshold at each sample is half of V(vdd) at that sample, and a crossing's time is interpolated linearly between the two samples around the sign change of ``v(node) - v(vdd)/2``.
#. Each output edge is paired with the latest active reference edge of its matching direction. An output edge with no such edge within one clock period, or whose reference edge is already paired, is counted as unpaired.
#. The supply of a point is V(vdd) interpolated at the reference crossing.
#. The first reference edge is used only if the output held its previous level within 10% of VDD for a quarter period before it. A reference edge without an output edge after the last paired one is dropped when its period runs past the end of the run. Dropped edges are listed with their reason.
#. Any other reference edge without an output edge within one period is a failure at its supply. The minimum working VDD is the lowest supply of a point above the highest failure.

The CSV ``build/sweep/<cell>_<from>_<to>_<typ|slow|fast>_<temperature>C.csv`` has the columns ``edge``, ``vdd_v``, ``delay_ps``, ``reference_ns`` and ``output_ns``, with the command, ramp, clock, dropped, failed and unpaired edges and the check's rows as ``#`` lines above them. The PNG of the same name plots both series against VDD with the fixed-supply points. ``build/runs/sweep/<stem>/`` keeps the decks, logs and vectors.

Quasi-static check
~~~~~~~~~~~~~~~~~~

Every sweep is followed by fixed-supply runs of the same deck with a DC supply and three clock periods. Each measures the last rise and the last fall of the output with ngspice ``.meas`` at ``vdd/2`` from the deck's own parameter, so the scanner plays no part in them. They sit at 10%, 50% and 90% of the working span, which runs from the minimum working VDD, or from ``--vmin`` when no edge failed, to ``--vmax``. The ramp curve, read linearly between its points at the same supply, must agree with each fixed run within 2% of the fixed delay or 2 ps, whichever is larger, for rise and fall separately.

When an edge failed inside the span, two more fixed runs sit 10 mV above and below the minimum working VDD. The upper one must produce every measured edge within one period and the lower one must not. When no edge failed, these two runs are not made and the CSV says so.

A check supply outside the ramp curve, a fixed run without an output edge at a check supply, or a missed bound marks the sweep as not quasi-static in the CSV, in the PNG's title and with exit status 1.

Seed deck
~~~~~~~~~

``make seed-deck`` runs the six-stage inverter chain of the reference document "PropDelay_vs_VCC" (section Full_Netlist_For_Copy_Paste) from its copy in ``tests/fixtures``. Its circuit, ``.tran`` and level-8 models are used as they are, and only its control section is replaced by the sweep engine's ``wrdata``. The period comes from the deck's VCLK pulse. The scanner reads VIN against VR7 with the same rules, and ``build/sweep/seed_deck.csv`` lists the curve beside the document's annotated delays for information. The document's own Transfer_Arrays section copies its neighbour's value into the first point, which here is dropped by the first-point rule instead.

Temperature inversion
---------------------

``anvet invert CELL --temps -40,25,125`` sweeps one arc at each temperature inside one ngspice process. The default arc is the cell's first ``rising_edge`` or ``falling_edge`` arc to its true output, GATE_N to Q for sg13g2_dllrq_1, and ``--arc`` chooses another. The other options are those of the sweep. The control section runs ``reset``, ``option temp=T`` and ``run`` for each temperature in turn, and each run's mean of ``v(tprobe)`` must equal its temperature within 0.01 C. Each sweep then passes its own quasi-static check at its temperature.

The curves of each edge are read on a common grid of 5 mV. At each supply a temperature either has a delay, read linearly between its points, or has stopped working, because the supply lies below its minimum working VDD. The slowest temperature at a supply is every temperature that has stopped working, or else the one with the largest delay. ``build/invert/<cell>_<from>_<to>_<typ|slow|fast>_worst.csv`` lists it for every grid supply and edge.

For the coldest and hottest temperature and for each adjacent pair, the difference of the hot curve less the cold one is scanned on the grid where both work. Each sign change is a crossing, found by linear interpolation, and a difference that is zero at a grid point and changes sign across it gives a crossing at that point. Below a crossing that rises through zero the hot curve is faster. A pair without a crossing is reported with the side on which the hot curve is faster.

The ramp only screens for crossings, because the quasi-static check allows each curve 2% or 2 ps. Each crossing is bracketed by that bound of both curves divided by the slope of their difference, within the supplies where both work, and overlapping brackets are merged. Fixed-supply runs of the three-period deck at both temperatures then measure the difference at the bracket's ends, and bisection narrows a bracket with a sign change to 5 mV. The straight line through the differences at the last bracket's two ends gives the crossing, so that it is read finer than the bracket, or the bracket's middle gives it where one temperature failed at an end. A bracket without a sign change is reported as not confirmed.

Near a crossing the difference of the two delays changes by about 0.1 ps per mV, so 1 ps of delay that the two temperatures do not share moves the crossing by about 10 mV. The three-period deck carries the history of the clock periods before its measured edge. Each crossing is therefore bisected again on a second history, the one-edge deck, which starts from the cleared state and makes one measured edge at the sweep's slew and load.

.. list-table::
   :header-rows: 1

   * - arc
     - first output edge
     - opposite output edge
   * - flip-flop or latch ``rising_edge`` or ``falling_edge``
     - clear (or preset) held for a quarter period, then released with the data set to the other value, and the clock, or the latch's enable, makes its active edge 2 ns after them
     - the clock returns half a period after the first edge, the data takes the cleared value 2 ns later, and the clock's second active edge 2 ns after that is measured
   * - latch or clock gate, combinational
     - the arc let through as in the sweep for a quarter period, with the clear of a latch active and then released, and the related pin rises 2 ns later
     - the related pin falls half a period after its rise

The transient of the first output edge stops before the clock or the related pin returns, so it holds one edge of the reference pin. The 2 ns is the reference separation of the setup rule. Each temperature has one ngspice session, which changes the supply with ``alterparam``. As in the sweep, each transient starts from zero node voltages (``uic``), and the quarter period with the clear active settles the cell. With an operating point, the one-edge deck of sg13g2_dfrbp_2 at 125 C and 1.2041 V met a singular matrix, which fails a run, before gmin stepping found one. The step and the largest step are those of the sweep. The delay runs from the reference pin's 50% crossing to the output's, and a missing output edge, or a delay longer than half a period, counts as a failure at that temperature.

The second bisection starts from a bracket 20 mV either side of the first history's crossing and narrows it to the same 5 mV. A bracket without a sign change is doubled about that crossing, at most three times, to 160 mV either side, within ``--vmin`` and ``--vmax``. A bracket that still holds no sign change leaves the crossing not confirmed. ``anvet invert`` exits 1 when a crossing is not confirmed on either deck, when a run fails or when a sweep is not quasi-static, and otherwise 0.

The sensitivity of each history is the change of supply per ps of the cold delay less the hot one, read on the two runs of its bisection nearest its crossing. The inversion supply reported is the mean of the two histories' crossings, rounded to the decimal place of their difference's leading digit, so to 1 mV where they lie 1.6 mV apart, and never finer than 0.1 mV. The mean depends on neither history alone and comes out the same whichever is given first.

.. list-table::
   :header-rows: 1

   * - output
     - content
   * - ``build/invert/<cell>_<from>_<to>_<typ|slow|fast>.csv``
     - every temperature's points with the column ``temp_c`` in front of the sweep's columns, and as ``#`` lines each temperature's checks and each crossing with its reported supply and step, both histories' crossings with their brackets and bisection steps, their difference and each history's sensitivity
   * - ``build/invert/<cell>_<from>_<to>_<typ|slow|fast>.png``
     - rise and fall side by side, with the crossings of the three-period deck dotted and those of the one-edge deck dashed, and both crossings of each pair listed in each panel
   * - ``build/runs/invert/<cell>_<from>_<to>_<typ|slow|fast>/``
     - the decks, logs and vectors of the ramp, the checks and both bisections

A temperature outside -40 C to 125 C is model extrapolation, and every output says so.
