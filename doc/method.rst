Method
======

ANVET measures every table of a cell at one fixed supply and temperature with ngspice, and writes a Liberty file from the results. This page describes the fixed-supply path as built for flip-flops with an asynchronous clear or preset. The ramp sweep, the inversion search, latches and the clock gate are not built yet and stand on ``signoff/pending``.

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

Runs
----

Each measurement is an ngspice session in its own folder under ``build/runs/<corner>/<cell>/``. The folder's ``.spiceinit`` loads the kit's four OSDI models and sets ``num_threads=1``, because ngspice otherwise starts a second thread. Python drives the session through ngspice's pipe mode. Each step sets its parameters with ``alterparam`` and ``reset``, runs one transient and reads its ``meas`` results.

The deck template is ``src/anvet/decks/cell.sp``. It loads ``mos_tt``, ``mos_ss`` or ``mos_ff`` from ``cornerMOSlv.lib`` and ``cornerMOShv.lib``, the typical resistor, capacitor and HBT sections, the diode section of the process, and the bond pad models, which is the set that ``signoff`` loads. Its numerical options are those of ``signoff``'s own decks (Gear integration, KLU, ``reltol=1e-3``), with the step limited to 50 ps.

Every deck holds the probe ``btemp tprobe 0 v=temper``. The mean of ``v(tprobe)`` over each transient must equal the requested temperature in Celsius within 0.01 C, or the step fails.

A step fails when ngspice prints an error, when the transient ends before its stop time, or when a measure that the result needs is missing. A constraint search names the one measure that may be missing, the output's crossing, which is absent when the data was not captured. That measure counts as a failing step only when the transient reached its stop time and printed no other error. No failed step is given a default value.

Arcs
----

The arc list is derived from the cell's ``ff`` group and compared with the kit's list. ``clocked_on`` gives the clock edge arcs to every output that the group drives. ``clear`` and ``preset`` give the asynchronous arcs, with ``positive_unate`` from an active-low clear to the true output and ``negative_unate`` to the inverted one. ``next_state`` gives setup and hold, and each asynchronous pin gives recovery, removal and a minimum pulse width. A kit arc that the group does not give stops the cell. An arc that the group gives and the kit lacks is reported.

Delay and transition
--------------------

Delay runs from the input's 50% crossing to the output's 50% crossing. Transition runs between the 20% and 80% crossings, the thresholds of the kit's header, with a slew derate of 1. The measured input is a straight ramp whose 20% to 80% time is the index slew, so the full ramp takes the slew divided by 0.6. Each output is loaded with a capacitor equal to the index load.

One transient at a slew and load measures every arc of a flip-flop. The clock rises twice, once capturing a 1 and once a 0. The clear pin then falls four times, once under each level of the clock and the data, each time with the output set to 1 by a clock edge before it. The slowest of the four is written, because a ``timing`` group without ``when`` must hold for every side state. The inputs that only prepare a state switch at the first index slew.

The grid starts as the kit's 7 by 7 index of the cell. For each table, the middle of every slew interval at every load, and the middle of every load interval at every slew, is simulated. Where bilinear interpolation of the table misses the simulation by more than 2.5% or 1 ps, whichever is larger, that slew or load is added to its axis and the new row or column is simulated. There are three rounds of refinement, and the grid is checked once more after the third. A table that still misses then stops the cell, naming its worst point.

Setup and hold
--------------

A constraint is the separation between the 50% crossings of the data pin and the clock, searched by bisection in one ngspice session per table point. The points of a table are taken in snake order, so that each has a neighbour already found. The starting bracket is 100 ps wide around a prediction, which is the straight line through the two results before it along its row or down its column, or the neighbour's result where only one is known. The first point starts from -1.5 ns to 2 ns. Both ends of the bracket are simulated first. A bracket that does not hold one failing and one passing end is widened at most four times. Each widening keeps the end already simulated and places a new end twice the last width beyond it. Bisection stops when the bracket is 0.25 ps wide, within 16 steps, and the passing end is written.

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

The written hold is the larger result of the two hold searches. The second search catches a master latch that the early data change has weakened, which shows only when the slave must flip.

The grid is the kit's 4 by 4 constraint index, with the data pin's slew on the first axis and the clock's on the second.

Pin capacitance
---------------

Each input pin is ramped from 0 to VDD and back at the first index slew while the cell holds a state in which no output moves. The charge delivered by the pin's source over each edge, divided by VDD, gives ``rise_capacitance`` and ``fall_capacitance``, and ``capacitance`` is their mean. A run in which any output moves by more than 10% of VDD fails.

Liberty
-------

The writer repeats the kit's header for units, thresholds, slew derate and the templates, and adds the corner's ``operating_conditions``, ``nom_voltage``, ``nom_temperature`` and ``voltage_map`` entries. The library is named ``anvet_sg13g2_<corner>``. A table whose grid gained points refers to a new template named for its kind and size. Each cell carries its ``ff`` group, its functions, ``pg_pin`` groups for VDD and VSS, and its timing groups with the kit's ``related_pin``, ``timing_type`` and ``timing_sense``. ``max_transition`` is the last slew of the grid and ``max_capacitance`` the last load, so no table is read beyond the points that were simulated.

``anvet corner`` writes one library file per cell under ``build/cells/<corner>/`` together with a run record that counts the runs by kind. A cell that fails writes no file, and the other cells are still written. ``anvet merge`` unites the files of one corner into ``build/lib/anvet_sg13g2_<corner>.lib``.
