import json
import math
import time
from collections import Counter
from dataclasses import replace
from pathlib import Path

from .. import arcs as arc_rules
from .. import kit, liberty
from ..arcs import raised_search
from ..benches import bench_for
from ..benches.flipflop import labelled_side, side_label
from ..jobs import JobPool, run_jobs
from ..setting import run_setting
from ..spice import child_cpu_seconds
from . import constraints, floating, grid
from .capacitance import capacitance_job, describe_capacitance
from .delay import DELAY_SESSIONS, DelayGrid, DelayRuns
from .refinement import ADOPTED_RULE, CONSTRAINT_ROUNDS, RULES, Refinement

CLOCK_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class CharacterisationError(Exception):
    pass


def describe_grid(job):
    return constraints.table_name(job[1]), "its starting grid"


def describe_point(job):
    return constraints.table_name(job[1]), f"constrained slew {job[2]:.6g} ns, related slew {job[3]:.6g} ns"


def characterise_cell(paths, corner, cell, out_folder, run_folder, log=print):
    started, cpu_started = time.time(), child_cpu_seconds()
    setting = run_setting(paths, corner, cell)
    structure = setting.structure
    derived = bench_for(structure).arcs()
    differences = arc_rules.compare_with_kit(derived, structure.arcs)
    for key in differences["only_derived"]:
        log(f"{cell}: arc {key} follows from the state group but the kit has none")
    for key in differences["only_kit"]:
        log(f"{cell}: the kit has arc {key} that the state group does not give")
    if differences["only_kit"] or differences["sense_differs"] or differences["condition_differs"]:
        raise CharacterisationError(f"{cell}: arcs disagree with the kit: {differences}")

    kit_library = kit.read_library(paths.typical_liberty)
    run_folder = Path(run_folder)
    counts = Counter()

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    record = {"cell": cell, "corner": corner.name, "setting": setting.record(), "runs": counts,
              "core_seconds_by_kind": {}}

    def phase(kind, since):
        record["core_seconds_by_kind"][kind] = round(child_cpu_seconds() - since, 1)
        return child_cpu_seconds()

    def write_record(**more):
        record.update(more, core_seconds=round(child_cpu_seconds() - cpu_started, 1),
                      wall_seconds=round(time.time() - started, 1))
        (out_folder / f"{cell}.json").write_text(json.dumps(record, indent=1))

    def stop_at(worst, rounds, first, second):
        message = (f"{cell}: {worst['table']} still misses after {rounds} rounds at {first} "
                   f"{worst['point'][0]:.4g} ns, {second[0]} {worst['point'][1]:.4g} {second[1]}: table "
                   f"{worst['predicted']:.4f} ns, ngspice {worst['measured']:.4f} ns")
        write_record(error=message)
        raise CharacterisationError(message)

    # delay and transition tables
    since = child_cpu_seconds()
    with JobPool() as pool:
        delay_runs = DelayRuns(setting, run_folder, pool)
        delays = DelayGrid(*setting.delay_grid, delay_runs, lambda line: log(f"{cell}: {line}"))
        worst = delays.refine()
    DELAY_SESSIONS.close()
    counts.update(delays.counts)
    since = phase("delay", since)
    record["delay_grid"] = [delays.index_1, delays.index_2]
    record["delay_core_seconds_by_edge"] = {name: round(seconds, 1) for name, seconds in delay_runs.seconds_by_edge.items()}
    record["delay_tested"] = [list(point) for point in delays.tested]
    record["delay_governing"] = {delay_label(*key): counts for key, counts in delays.governing_sides().items()}
    if worst:
        stop_at(worst, grid.REFINE_ROUNDS, "slew", ("load", "pF"))
    log(f"{cell}: delay grid {len(delays.index_1)} by {len(delays.index_2)}")

    # preparing histories of each constraint table's side states
    with JobPool() as pool:
        study, study_transients = floating.study_cell(setting, run_folder / "histories", pool)
    setting = replace(setting, histories=floating.study_histories(study, labelled_side))
    counts["history study"] += study_transients
    record["floating"] = study
    since = phase("history study", since)
    for table_name, sides in study.items():
        for label, variants in sides.items():
            kept = sorted({net for found in variants.values() for net in found["kept"]})
            if kept:
                log(f"{cell}: {table_name} with {label or 'its one state'} keeps {', '.join(kept)}")

    # setup and hold, refined
    tables, worst = refine_constraints(setting, run_folder / "constraint", lambda line: log(f"{cell}: {line}"))
    since = phase("constraint", since)
    for table in tables.values():
        counts["constraint step"] += sum(round_record["transients"] for round_record in table.rounds)
        log(f"{cell}: {table.name} grid {len(table.index_1)} by {len(table.index_2)}, "
            f"{sum(round_record['searches'] for round_record in table.rounds)} searches")
    record["constraint_tables"] = {table.name: table_record(table, *setting.constraint_grid)
                                   for table in tables.values()}
    if worst:
        stop_at(worst, CONSTRAINT_ROUNDS, "constrained slew", ("related slew", "ns"))

    # pin capacitance
    capacitance_jobs = [(setting, pin.name, setting.fast_slew, run_folder / f"capacitance_{pin.name}")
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


def delay_label(arc, edge, part):
    pin, related, timing_type, when = arc
    return f"{pin} {timing_type} from {related}" + (f" when {when}" if when else "") + f" {edge} {part}"


def refine_constraints(setting, folder, log=print):
    folder = Path(folder)
    index_1, index_2 = setting.constraint_grid
    with JobPool() as pool:
        jobs = [(setting, table, index_1, index_2, folder) for table in bench_for(setting.structure).constraint_tables()]
        found = run_jobs(constraints.grid_job, jobs, pool=pool, describe=describe_grid)
        tables = {table.table: table for table in found}
        for table in tables.values():
            log(f"{table.name} starting grid: {sum(result.searches for result in table.points.values())} searches, "
                f"{sum(result.transients for result in table.points.values())} transients")

        def evaluate(requests, stage):
            point_jobs = [(setting, table, x, y, seeds, folder, decide) for table, (x, y), seeds, decide in requests]
            return run_jobs(constraints.point_job, point_jobs, pool=pool, describe=describe_point)

        worst = Refinement(list(tables.values()), evaluate, log=log, **RULES[ADOPTED_RULE]).run()
    constraints.close_sessions()
    return tables, worst


def table_record(table, start_1, start_2):
    found = {
        "grid": [table.index_1, table.index_2],
        "start_grid": [list(start_1), list(start_2)],
        "values": table.values().tolist(),
        "capture": table.values("capture").tolist() if raised_search(table.table[0]) else None,
        "still": {f"{x:.6g},{y:.6g}": r.still for (x, y), r in table.points.items() if r.still is not None},
        "tested": [list(point) for point in table.extra],
        "rounds": table.rounds,
    }
    if len(table.sides) > 1:
        found["sides"] = {side_label(side): side_record(table, side) for side in table.sides}
    return found


def side_record(table, side):
    """One side state's searched values and proved bounds, each null where the other stands, the
    grid points that it governs, and its share of the cost."""
    results = list(table.points.values()) + list(table.extra.values())
    parts = [result.sides[side] for result in results if side in result.sides]
    return {
        "values": nulled(table.values(side=side)),
        "bounds": nulled(table.bounds(side)),
        "governs": sum(1 for result in table.points.values() if result.governing == side),
        "searches": sum(part.searches for part in parts),
        "proof_steps": sum(part.proof_steps for part in parts),
        "failed_proof_steps": sum(part.failed_proof_steps for part in parts),
        "transients": sum(part.transients for part in parts),
        "core_seconds": round(sum(part.core_seconds for part in parts), 1),
    }


def nulled(values):
    return [[None if math.isnan(value) else value for value in row] for row in values.tolist()]


def cell_model(structure, derived, delays, tables, capacitances):
    delay_tables = delays.tables()
    timings = {}
    for arc in derived:
        sdf_edges = arc_rules.TIMING_TYPES[arc.timing_type].sdf_edges if arc.timing_type in arc_rules.TIMING_TYPES else None
        if arc_rules.built(arc, "delay"):
            model_tables = {}
            for edge in ("rise", "fall"):
                key = (arc_rules.arc_key(arc), edge)
                if (key, "delay") not in delay_tables:
                    continue
                delay_name, transition_name = CLOCK_TABLES[edge]
                model_tables[delay_name] = liberty.Table("delay", delays.index_1, delays.index_2,
                                                         delay_tables[(key, "delay")])
                model_tables[transition_name] = liberty.Table("delay", delays.index_1, delays.index_2,
                                                              delay_tables[(key, "transition")])
            if model_tables:
                timings.setdefault(arc.pin, []).append(liberty.TimingModel(
                    arc.related_pin, arc.timing_type, arc.timing_sense, when=arc.when, sdf_edges=sdf_edges,
                    tables=model_tables, sdf_cond=arc.sdf_cond))
        elif arc_rules.built(arc, "constraint"):
            model_tables = {}
            for name in arc.tables:
                table = tables[arc_rules.constraint_key(arc, name)]
                model_tables[name] = liberty.Table("constraint", table.index_1, table.index_2, table.values())
            timings.setdefault(arc.pin, []).append(liberty.TimingModel(
                arc.related_pin, arc.timing_type, sdf_edges=sdf_edges, tables=model_tables))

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
    return liberty.CellModel(structure.name, structure.area, state.kind, state.args, state.attributes, pins,
                             test_cell=structure.test_cell)
