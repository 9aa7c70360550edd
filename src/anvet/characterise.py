import json
import os
import time
from collections import Counter
from pathlib import Path

import numpy as np

from . import arcs as arc_rules
from . import constraints, grid, kit, liberty, measure
from .jobs import JobPool, KeptSessions, at_point, run_jobs
from .spice import child_cpu_seconds

NS = 1e-9
PF = 1e-12
CLOCK_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# preparing edges of the delay plan are spaced by a share of the settling time
DELAY_GAP_SHARE = 6


class CharacterisationError(Exception):
    pass


def settle_time(corner):
    # slower corners need longer windows after each measured edge
    scale = (1.2 / corner.vdd) ** 3 * (1.5 if corner.process == "ss" else 1.0)
    return 3.0 * NS * scale


def thresholds(kit_library):
    low = float(kit_library["slew_lower_threshold_pct_rise"]) / 100
    high = float(kit_library["slew_upper_threshold_pct_rise"]) / 100
    return low, high


DELAY_SESSIONS = KeptSessions(8)


def edge_label(event):
    side = " ".join(f"{pin}={level}" for pin, level in sorted(event.side.items()))
    return (f"{event.pin} {measure.edge_name(event.level)} to {event.outputs[0][0]} {event.outputs[0][1]}" +
            (f" with {side}" if side else ""))


def describe_prepare(job):
    return f"delay of {edge_label(job[3])}", "its preparing run"


def describe_delay(job):
    slew, loads = job[6], job[7]
    return f"delay of {edge_label(job[4])}", f"slew {slew:.6g} ns, loads {loads[0]:.6g} to {loads[-1]:.6g} pF"


def describe_capacitance(job):
    return f"capacitance of {job[3]}", f"slew {job[4]:.6g} ns"


def describe_grid(job):
    return constraints.table_name(job[1]), "its starting grid"


def describe_point(job):
    return constraints.table_name(job[1]), f"constrained slew {job[2]:.6g} ns, related slew {job[3]:.6g} ns"


def delay_state_job(paths, corner, structure, event, folder):
    return measure.delay_event_state(paths, corner, structure, event, folder)


def delay_job(paths, corner, structure, number, event, state, slew, loads, folder, settle, levels):
    """Measure one edge of the delay plan at one slew and the given loads, in ns and pF."""
    key = (str(Path(folder).resolve()), corner, structure.name, number)
    session, _ = DELAY_SESSIONS.get(key, lambda: measure.DelaySession(
        paths, corner, structure, event, state, Path(folder) / f"worker_{os.getpid()}" / f"event_{number}", levels))
    started, cpu_started = session.runs, session.cpu_seconds
    try:
        first_window = measure.full_ramp(slew * NS) + settle * measure.LEAST_WINDOW_SHARE
        table = f"delay of {edge_label(event)}"
        found = measure.delay_windows(loads, first_window, lambda load, window: at_point(
            table, f"slew {slew:.6g} ns, load {load:.6g} pF", lambda: session.run(slew * NS, load * PF, window)))
    except Exception:
        DELAY_SESSIONS.drop(session)
        raise
    return found, session.runs - started, session.cpu_seconds - cpu_started


def capacitance_job(paths, corner, structure, pin, slew, folder):
    values, runs = measure.pin_capacitance(paths, corner, structure, pin, slew * NS, folder)
    return pin, {name: value / PF for name, value in values.items()}, runs


def group_by_slew(points):
    by_slew = {}
    for slew, load in sorted(points):
        by_slew.setdefault(slew, []).append(load)
    return by_slew


class DelayGrid:
    def __init__(self, context, index_1, index_2, pool=None, log=None):
        self.context = context
        self.log = log or (lambda line: None)
        self.index_1, self.index_2 = list(index_1), list(index_2)
        self.pool = pool
        self.points = {}
        self.tested = []
        self.counts = Counter()
        self.seconds_by_edge = Counter()
        self.states = None

    def edge_names(self):
        names = []
        for event in self.events():
            side = ", ".join(f"{pin} {level}" for pin, level in sorted(event.side.items()))
            names.append(f"{event.pin} {measure.edge_name(event.level)}" + (f" ({side})" if side else "") +
                         f", {event.outputs[0][0]} {event.outputs[0][1]}")
        return names

    def events(self):
        paths, corner, structure, folder, fast_slew, settle, levels = self.context
        return measure.flipflop_delay_events(structure, fast_slew * NS, settle / DELAY_GAP_SHARE)

    def prepare(self):
        # one preparing run for each measured edge, shared by every worker
        paths, corner, structure, folder, fast_slew, settle, levels = self.context
        jobs = [(paths, corner, structure, event, Path(folder) / f"delay_prepare_{number}")
                for number, event in enumerate(self.events())]
        found = run_jobs(delay_state_job, jobs, pool=self.pool, describe=describe_prepare)
        self.states = [state for state, _ in found]
        for name, (_, seconds) in zip(self.edge_names(), found):
            self.seconds_by_edge[name] += seconds
        self.counts["delay"] += len(jobs)

    def simulate(self, points, kind):
        missing = sorted(set(points) - set(self.points))
        if not missing:
            return
        if self.states is None:
            self.prepare()
        paths, corner, structure, folder, fast_slew, settle, levels = self.context
        jobs = []
        for number, (event, state) in enumerate(zip(self.events(), self.states)):
            for slew, loads in group_by_slew(missing).items():
                jobs.append((paths, corner, structure, number, event, state, slew, loads, Path(folder) / "delay",
                             settle, levels))
        by_point = {}
        found_by_job = run_jobs(delay_job, jobs, pool=self.pool, describe=describe_delay)
        for job, (found, runs, seconds) in zip(jobs, found_by_job):
            self.counts[kind] += runs
            self.seconds_by_edge[self.edge_names()[job[3]]] += seconds
            slew = job[6]
            for load, results in found.items():
                by_point.setdefault((slew, load), []).extend(results)

        # each table takes the slowest side state of its edge
        for point, results in by_point.items():
            self.points[point] = {key: (value["delay"] / NS, value["transition"] / NS)
                                  for key, value in measure.slowest(results).items()}

    def grid_points(self):
        return [(x, y) for x in self.index_1 for y in self.index_2]

    def tables(self):
        keys = sorted({key for values in self.points.values() for key in values})
        tables = {}
        for key in keys:
            for position, suffix in ((0, "delay"), (1, "transition")):
                table = np.empty((len(self.index_1), len(self.index_2)))
                for i, x in enumerate(self.index_1):
                    for j, y in enumerate(self.index_2):
                        table[i, j] = self.points[(x, y)][key][position]
                tables[(key, suffix)] = table
        return tables

    def cells(self):
        return [(x0, x1, y0, y1) for x0, x1 in zip(self.index_1, self.index_1[1:])
                for y0, y1 in zip(self.index_2, self.index_2[1:])]

    def excess(self, point, predicted):
        """The worst miss of any table at a point, as a share of half the arc bound, with its table."""
        worst = {"excess": 0.0}
        for key, (delay, transition) in self.points[point].items():
            for suffix, measured, value in (("delay", delay, predicted[key][0]),
                                            ("transition", transition, predicted[key][1])):
                share = abs(value - measured) / grid.allowed_error(measured, grid.REFINE_SHARE)
                if share > worst["excess"]:
                    worst = {"excess": share, "table": (key, suffix), "measured": measured, "predicted": value}
        return worst

    def interpolated(self, point):
        tables = self.tables()
        keys = {key for key, _ in tables}
        return {key: tuple(grid.bilinear(self.index_1, self.index_2, tables[(key, suffix)], *point)
                           for suffix in ("delay", "transition")) for key in keys}

    def misses(self, cells):
        """Test one point inside each cell, and return the cells whose test misses half the arc bound."""
        points = [constraints.cell_test_point(cell) for cell in cells]
        self.tested.extend(points)
        self.simulate(points, "refinement")
        found = []
        for cell, point in zip(cells, points):
            worst = self.excess(point, self.interpolated(point))
            if worst["excess"] > 1.0:
                found.append(dict(worst, cell=cell, point=point))
        return found

    def insert(self, found):
        """Search the edge middles of every cell that missed, and add the middle of each interval whose
        edge misses, or where neither does, of the axis whose edge misses more."""
        middles = {}
        for miss in found:
            x0, x1, y0, y1 = miss["cell"]
            middle_x, middle_y = constraints.rounded((x0 + x1) / 2), constraints.rounded((y0 + y1) / 2)
            middles[miss["cell"]] = {"slew": [((middle_x, y0), ((x0, y0), (x1, y0))), ((middle_x, y1), ((x0, y1), (x1, y1)))],
                                     "load": [((x0, middle_y), ((x0, y0), (x0, y1))), ((x1, middle_y), ((x1, y0), (x1, y1)))]}
        self.simulate([point for edges in middles.values() for points in edges.values() for point, _ in points],
                      "refinement")
        for cell, edges in middles.items():
            shares = {}
            for axis, points in edges.items():
                shares[axis] = max(self.excess(point, self.line(ends))["excess"] for point, ends in points)
            chosen = [axis for axis, share in shares.items() if share > 1.0] or [max(shares, key=shares.get)]
            middle_x, middle_y = edges["slew"][0][0][0], edges["load"][0][0][1]
            if "slew" in chosen and middle_x not in self.index_1:
                self.index_1 = sorted(self.index_1 + [middle_x])
            if "load" in chosen and middle_y not in self.index_2:
                self.index_2 = sorted(self.index_2 + [middle_y])

    def line(self, ends):
        first, second = (self.points[end] for end in ends)
        return {key: ((first[key][0] + second[key][0]) / 2, (first[key][1] + second[key][1]) / 2) for key in first}

    def progress(self, stage):
        done = sum(self.counts.values())
        self.log(f"delay tables, {stage}: grid {len(self.index_1)} by {len(self.index_2)}, {done} transients")

    def refine(self):
        """Grow the grid until one test point inside every cell agrees with interpolation, and return
        None, or the worst miss left after the last round."""
        self.simulate(self.grid_points(), "delay")
        self.progress("starting grid")
        pending = self.cells()
        for number in range(1, grid.REFINE_ROUNDS + 2):
            found = self.misses(pending)
            self.progress(f"round {number}, {len(found)} of {len(pending)} cells missed")
            if not found:
                return None
            if number > grid.REFINE_ROUNDS:
                return max(found, key=lambda miss: miss["excess"])
            old_cells = set(self.cells())
            self.insert(found)
            self.simulate(self.grid_points(), "delay")

            # only the parts of the cells that missed are tested again
            missed = [miss["cell"] for miss in found]
            pending = [cell for cell in self.cells()
                       if cell not in old_cells and any(constraints.inside(cell, parent) for parent in missed)]
        return None


def kit_grid(paths, cell, structure):
    delay_arc = next(a for a in structure.arcs if a.timing_type in ("rising_edge", "falling_edge"))
    constraint_arc = next(a for a in structure.arcs if a.timing_type.startswith("setup"))
    table_name = "cell_rise" if "cell_rise" in delay_arc.tables else delay_arc.tables[0]
    delay_1, delay_2, _ = kit.kit_table(paths, "typ_1p20V_25C", cell, delay_arc.pin, delay_arc.related_pin,
                                        delay_arc.timing_type, table_name)
    constraint_1, constraint_2, _ = kit.kit_table(paths, "typ_1p20V_25C", cell, constraint_arc.pin,
                                                  constraint_arc.related_pin, constraint_arc.timing_type,
                                                  "rise_constraint")
    return (delay_1, delay_2), (constraint_1, constraint_2)


def characterise_cell(paths, corner, cell, out_folder, run_folder, log=print):
    started, cpu_started = time.time(), child_cpu_seconds()
    structure = kit.read_cell(paths, cell)
    derived = arc_rules.derive_arcs(structure)
    differences = arc_rules.compare_with_kit(derived, structure.arcs)
    for key in differences["only_derived"]:
        log(f"{cell}: arc {key} follows from the state group but the kit has none")
    for key in differences["only_kit"]:
        log(f"{cell}: the kit has arc {key} that the state group does not give")
    if differences["only_kit"] or differences["sense_differs"]:
        raise CharacterisationError(f"{cell}: arcs disagree with the kit: {differences}")

    kit_library = kit.read_library(paths.typical_liberty)
    levels = thresholds(kit_library)
    (delay_1, delay_2), (constraint_1, constraint_2) = kit_grid(paths, cell, structure)
    fast_slew = delay_1[0]
    settle = settle_time(corner)
    run_folder = Path(run_folder)
    counts = Counter()

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    record = {"cell": cell, "corner": corner.name, "runs": counts, "core_seconds_by_kind": {}}

    def phase(kind, since):
        record["core_seconds_by_kind"][kind] = round(child_cpu_seconds() - since, 1)
        return child_cpu_seconds()

    def write_record(**more):
        record.update(more, core_seconds=round(child_cpu_seconds() - cpu_started, 1),
                      wall_seconds=round(time.time() - started, 1))
        (out_folder / f"{cell}.json").write_text(json.dumps(record, indent=1))

    def stop_at(worst, first, second):
        message = (f"{cell}: {worst['table']} still misses after {grid.REFINE_ROUNDS} rounds at {first} "
                   f"{worst['point'][0]:.4g} ns, {second[0]} {worst['point'][1]:.4g} {second[1]}: table "
                   f"{worst['predicted']:.4f} ns, ngspice {worst['measured']:.4f} ns")
        write_record(error=message)
        raise CharacterisationError(message)

    # delay and transition tables
    since = child_cpu_seconds()
    with JobPool() as pool:
        delays = DelayGrid((paths, corner, structure, run_folder, fast_slew, settle, levels), delay_1, delay_2,
                           pool, lambda line: log(f"{cell}: {line}"))
        worst = delays.refine()
    DELAY_SESSIONS.close()
    counts.update(delays.counts)
    since = phase("delay", since)
    record["delay_grid"] = [delays.index_1, delays.index_2]
    record["delay_core_seconds_by_edge"] = {name: round(seconds, 1) for name, seconds in delays.seconds_by_edge.items()}
    record["delay_tested"] = [list(point) for point in delays.tested]
    if worst:
        stop_at(worst, "slew", ("load", "pF"))
    log(f"{cell}: delay grid {len(delays.index_1)} by {len(delays.index_2)}")

    # setup and hold, refined
    context = (paths, corner, structure, fast_slew, settle / 2, levels)
    tables, worst = refine_constraints(context, constraint_1, constraint_2, run_folder / "constraint",
                                       lambda line: log(f"{cell}: {line}"))
    since = phase("constraint", since)
    for table in tables.values():
        counts["constraint step"] += sum(round_record["transients"] for round_record in table.rounds)
        log(f"{cell}: {table.name} grid {len(table.index_1)} by {len(table.index_2)}, "
            f"{sum(round_record['searches'] for round_record in table.rounds)} searches")
    record["constraint_tables"] = {table.name: table_record(table, constraint_1, constraint_2)
                                   for table in tables.values()}
    if worst:
        stop_at(worst, "constrained slew", ("related slew", "ns"))

    # pin capacitance
    capacitance_jobs = [(paths, corner, structure, pin.name, fast_slew, run_folder / f"capacitance_{pin.name}")
                        for pin in structure.inputs]
    capacitances = {}
    for pin, values, runs in run_jobs(capacitance_job, capacitance_jobs, describe=describe_capacitance):
        capacitances[pin] = values
        counts["capacitance"] += runs
    phase("capacitance", since)

    model = cell_model(structure, derived, delays, tables, capacitances)
    liberty.write_file(out_folder / f"{cell}.lib", kit_library, corner, [model])
    write_record()
    return record


def refine_constraints(context, index_1, index_2, folder, log=print):
    folder = Path(folder)
    with JobPool() as pool:
        jobs = [(context, table, index_1, index_2, folder) for table in constraints.TABLES]
        found = run_jobs(constraints.grid_job, jobs, pool=pool, describe=describe_grid)
        tables = {table.table: table for table in found}
        for table in tables.values():
            log(f"{table.name} starting grid: {sum(result.searches for result in table.points.values())} searches, "
                f"{sum(result.transients for result in table.points.values())} transients")

        def evaluate(requests, stage):
            point_jobs = [(context, table, x, y, seeds, folder, decide) for table, (x, y), seeds, decide in requests]
            return run_jobs(constraints.point_job, point_jobs, pool=pool, describe=describe_point)

        worst = constraints.Refinement(list(tables.values()), evaluate, log=log,
                                       **constraints.RULES[constraints.ADOPTED_RULE]).run()
    constraints.close_sessions()
    return tables, worst


def table_record(table, start_1, start_2):
    return {
        "grid": [table.index_1, table.index_2],
        "start_grid": [list(start_1), list(start_2)],
        "values": table.values().tolist(),
        "capture": table.values("capture").tolist() if table.table[0] == "hold" else None,
        "still": {f"{x:.6g},{y:.6g}": r.still for (x, y), r in table.points.items() if r.still is not None},
        "tested": [list(point) for point in table.extra],
        "rounds": table.rounds,
    }


def cell_model(structure, derived, delays, tables, capacitances):
    delay_tables = delays.tables()
    timings = {}
    for arc in derived:
        arc_key = (arc.pin, arc.related_pin, arc.timing_type)
        if arc.timing_type in ("rising_edge", "falling_edge", "clear", "preset"):
            model_tables = {}
            for edge in ("rise", "fall"):
                key = (arc_key, edge)
                if (key, "delay") not in delay_tables:
                    continue
                delay_name, transition_name = CLOCK_TABLES[edge]
                model_tables[delay_name] = liberty.Table("delay", delays.index_1, delays.index_2,
                                                         delay_tables[(key, "delay")])
                model_tables[transition_name] = liberty.Table("delay", delays.index_1, delays.index_2,
                                                              delay_tables[(key, "transition")])
            if model_tables:
                timings.setdefault(arc.pin, []).append(liberty.TimingModel(
                    arc.related_pin, arc.timing_type, arc.timing_sense, sdf_edges="start_edge", tables=model_tables))
        elif arc.timing_type.startswith("setup") or arc.timing_type.startswith("hold"):
            kind = "setup" if arc.timing_type.startswith("setup") else "hold"
            model_tables = {}
            for edge in ("rise", "fall"):
                table = tables[(kind, edge)]
                model_tables[f"{edge}_constraint"] = liberty.Table("constraint", table.index_1, table.index_2,
                                                                   table.values())
            timings.setdefault(arc.pin, []).append(liberty.TimingModel(
                arc.related_pin, arc.timing_type, sdf_edges="both_edges", tables=model_tables))

    last_slew, last_load, first_load = delays.index_1[-1], delays.index_2[-1], delays.index_2[0]
    pins = []
    for pin in structure.pins:
        model = liberty.PinModel(pin.name, pin.direction, function=pin.function, clock=pin.clock,
                                 nextstate_type=pin.nextstate_type, timings=timings.get(pin.name, []))
        if pin.direction == "input":
            values = capacitances[pin.name]
            model.capacitance = values["capacitance"]
            model.rise_capacitance = values["rise_capacitance"]
            model.fall_capacitance = values["fall_capacitance"]
            model.max_transition = last_slew
        else:
            model.max_capacitance = last_load
            model.min_capacitance = first_load
        pins.append(model)
    state = structure.state
    return liberty.CellModel(structure.name, structure.area, state.kind, state.args, state.attributes, pins)
