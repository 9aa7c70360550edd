import hashlib
import json
import random
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import kit, liberty
from ..arcs import TABLE_PARTS, TIMING_TYPES, TableKey, built
from ..benches.flipflop import HISTORY, labelled_side, side_label
from ..benches.logic import Function
from ..benches import bench_for
from ..fixed import constraints, floating, grid
from ..fixed.histories import OWN
from ..fixed.characterise import describe_point
from ..fixed.search import SEED_WIDTH
from ..jobs import JobPool, run_jobs
from ..setting import SettingRecordError, setting_from_record
from . import direct

NS = 1e-9
GATE_SEED = 1
DELAY_POINTS = 8
CONSTRAINT_POINTS = 4
SHARE_RANGE = (0.15, 0.85)
SAME_POINT = 1e-9

# The check rests a stored state by a transient of this many seconds, where the characterisation takes
# the DC operating point. At slow_0p90V_m40C the setup of D falling with SCE and SCD low came within
# 0.01 ps of the DC point's after 0.1 s of rest, and lay 1.39 ps above it after 10 ms.
REST_SECONDS = 1.0


class CheckError(Exception):
    pass


@dataclass
class WrittenTable:
    pin: str
    related_pin: str
    timing_type: str
    name: str
    index_1: list
    index_2: list
    values: list
    when: str | None = None

    @property
    def label(self):
        condition = f" when {self.when}" if self.when else ""
        return f"{self.pin} {self.timing_type} from {self.related_pin}{condition} {self.name}"

    def interpolate(self, x, y):
        try:
            return grid.bilinear(self.index_1, self.index_2, self.values, x, y)
        except grid.GridError as error:
            raise CheckError(f"{self.label}: {error}") from error


def written_tables(path, cell):
    library = liberty.read_library(path)
    group = kit.find_cell_group(library, cell, path)
    tables = []
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            timing_type = str(timing.get("timing_type") or "combinational").strip('"')
            related = str(timing.get("related_pin")).strip('"')
            when = str(timing.get("when")).strip('"') if timing.get("when") is not None else None
            for table in timing.groups:
                try:
                    index_1 = [float(v) for v in table.get_array("index_1").flatten()]
                    index_2 = [float(v) for v in table.get_array("index_2").flatten()]
                    values = table.get_array("values").astype(float).tolist()
                except (KeyError, TypeError, ValueError, AttributeError) as error:
                    raise CheckError(f"{path}: {table.group_name} of {pin.args[0]} from {related} "
                                     f"cannot be read: {error}") from error
                tables.append(WrittenTable(str(pin.args[0]), related, timing_type, table.group_name,
                                           index_1, index_2, values, when))
    return tables


def expected_tables(structure):
    return {(arc.pin, arc.related_pin, arc.timing_type, arc.when, name) for arc in bench_for(structure).arcs()
            if built(arc, "delay") or built(arc, "constraint") for name in arc.tables}


def holds(when, levels):
    return when is None or Function(when).value(levels) == 1


def measured_as(table, measure):
    found = TIMING_TYPES.get(table.timing_type)
    return found is not None and found.built and found.measure == measure and table.name in found.tables


def near(point, others, index_1, index_2):
    span_1, span_2 = index_1[-1] - index_1[0], index_2[-1] - index_2[0]
    for other in others:
        if abs(point[0] - other[0]) <= SAME_POINT * span_1 and abs(point[1] - other[1]) <= SAME_POINT * span_2:
            return True
    return False


def check_points(index_1, index_2, count, seed, label, avoid=()):
    """Draw the fixed off-grid points of one table: one in the last interval of both axes, one in the
    last interval of each axis alone, and the rest in cells drawn at random."""
    draw = random.Random(f"{seed}:{label}")
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    if last_1 < 0 or last_2 < 0:
        raise CheckError(f"{label}: a table needs two points on each axis")
    cells = [(last_1, last_2)]
    if last_2 > 0:
        cells.append((last_1, draw.randrange(last_2)))
    if last_1 > 0:
        cells.append((draw.randrange(last_1), last_2))
    if last_1 > 0 and last_2 > 0:
        cells.append((draw.randrange(last_1), draw.randrange(last_2)))
    while len(cells) < count:
        cells.append((draw.randrange(last_1 + 1), draw.randrange(last_2 + 1)))

    points = []
    for i, j in cells[:count]:
        while True:
            u, v = draw.uniform(*SHARE_RANGE), draw.uniform(*SHARE_RANGE)
            point = (index_1[i] + u * (index_1[i + 1] - index_1[i]), index_2[j] + v * (index_2[j + 1] - index_2[j]))
            if not near(point, list(avoid) + points, index_1, index_2):
                break
        points.append(point)
    return points


def delay_bound(measured):
    return grid.allowed_error(measured)


def constraint_bound(measured):
    return constraints.CHECK_BOUND


def judge(table, points, measured, bound, kind, before=None):
    rows = []
    for point, value in zip(points, measured):
        written = table.interpolate(*point)
        error = abs(written - value)
        limit = bound(value)
        row = {"point": list(point), "table_ns": written, "ngspice_ns": value, "error_ns": error,
               "bound_ns": limit, "passed": error <= limit}
        if before is not None:
            row["before_ns"] = before.interpolate(*point)
            row["error_before_ns"] = abs(row["before_ns"] - value)
        rows.append(row)
    worst = max(rows, key=lambda row: row["error_ns"] / row["bound_ns"])
    return {"table": table.label, "kind": kind, "grid": [len(table.index_1), len(table.index_2)],
            "points": rows, "worst": worst, "passed": all(row["passed"] for row in rows)}


def starting_table(table, start_grid):
    # the starting grid is part of the refined one, so its values stand in the written table
    def position(index, value):
        for k, point in enumerate(index):
            if abs(point - value) <= 1e-9 * max(1.0, abs(value)):
                return k
        raise CheckError(f"{table.label}: starting index value {value} is not in the written grid")

    rows = [position(table.index_1, x) for x in start_grid[0]]
    columns = [position(table.index_2, y) for y in start_grid[1]]
    values = [[table.values[i][j] for j in columns] for i in rows]
    return WrittenTable(table.pin, table.related_pin, table.timing_type, table.name,
                        list(start_grid[0]), list(start_grid[1]), values)


def check_seeds(table, found, x, y):
    """Seeds of a check search from the written table, and for each side state from its own values in
    the run record, which only shortens the searches.

    A state that holds a bound at a corner of the point's cell is seeded with a bracket whose
    passing end is the interpolated bound, never centred on it.
    """
    predicted = table.interpolate(x, y)
    seeds = constraints.Seeds((predicted, None), (predicted, None))
    try:
        recorded = constraints.recorded_sides(table.label, found)
        for label, (values, bounds) in recorded.items():
            own = constraints.searched_corners(*found["grid"], values, x, y)
            if own is not None:
                seeds.by_side[side_key(label)] = constraints.Seeds((own, None), (own, None))
                continue
            passing = grid.bilinear(*found["grid"], np.where(np.isnan(values), bounds, values), x, y)
            width = SEED_WIDTH / NS
            seeds.by_side[side_key(label)] = constraints.Seeds((passing - width / 2, width), (passing, None))
    except constraints.ConstraintError as error:
        raise CheckError(f"the run record of {error}") from error
    except (grid.GridError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{table.label}: the run record's side states cannot be read: {error}") from error
    return seeds


def side_key(label):
    """The check's side state for a side state of the run record. A history of the record stands for the
    check's own sequence on the same pin."""
    try:
        side = labelled_side(label)
    except ValueError:
        raise CheckError(f"side state {label!r} of the run record is not pin=level pairs") from None
    if side and side[-1][0] == HISTORY:
        side = side[:-1] + ((HISTORY, OWN + side[-1][1]),)
    return side


def library_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def describe_edge(job):
    return job[1].label, "its points"


def describe_forced(job):
    return constraints.table_name(job[1]), (f"forced steps at constrained slew {job[2]:.6g} ns, related slew "
                                            f"{job[3]:.6g} ns")


def direct_runs(setting, run_folder, delay_points, constraint_jobs, forced_jobs=()):
    """The delay and transition of each output edge at each point for each direct edge, their
    transient count, and the constraint searches.

    The delays come from the check's own stimulus, one measured edge from time zero in each
    transient, and not from the characterisation's prepared states, so that a fault of that plan shows.
    """
    spacing = direct.first_spacing(setting.settle)
    edge_jobs = [(setting, edge, delay_points, spacing, Path(run_folder) / "direct" / f"edge_{number}")
                 for number, edge in enumerate(bench_for(setting.structure).check_edges())]
    with JobPool() as pool:
        found = run_jobs(direct.edge_job, edge_jobs, pool=pool, describe=describe_edge)
        constraint_results = run_jobs(constraints.point_job, constraint_jobs, pool=pool,
                                      describe=describe_point)
        forced = run_jobs(floating.forced_step_job, list(forced_jobs), pool=pool, describe=describe_forced)
    constraints.close_sessions()
    return [values for values, _, _ in found], sum(count for _, count, _ in found), constraint_results, forced


def check_cell(paths, corner, cell, cell_folder, run_folder, seed=GATE_SEED, log=print):
    library_path = Path(cell_folder) / f"{cell}.lib"
    record_path = Path(cell_folder) / f"{cell}.json"
    for path in (library_path, record_path):
        if not path.exists():
            raise CheckError(f"{path} not found")
    try:
        record = json.loads(record_path.read_text())
        refinement = record["constraint_tables"]
        delay_tested = [tuple(point) for point in record["delay_tested"]]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{record_path} is not a run record of anvet corner: {error}") from error
    if record.get("cell") != cell or record.get("corner") != corner.name:
        raise CheckError(f"{record_path} is the run record of {record.get('cell')} at {record.get('corner')}, "
                         f"not of {cell} at {corner.name}")
    try:
        setting = setting_from_record(paths, record)
    except SettingRecordError as error:
        raise CheckError(f"{record_path}: {error}") from error

    structure = setting.structure
    tables = written_tables(library_path, cell)
    found = {(t.pin, t.related_pin, t.timing_type, t.when, t.name): t for t in tables}
    missing = sorted(expected_tables(structure) - set(found), key=str)
    if missing:
        first = " ".join(part for part in missing[0] if part is not None)
        raise CheckError(f"{library_path} lacks {len(missing)} tables, first {first}")
    unknown = [t.label for t in tables if not measured_as(t, "delay") and not measured_as(t, "constraint")]
    if unknown:
        raise CheckError(f"{library_path}: no check measures {unknown[0]}")

    for name, found_table in refinement.items():
        try:
            constraints.recorded_sides(name, found_table)
        except constraints.ConstraintError as error:
            raise CheckError(f"{record_path}: {error}") from error

    # the check's own sequence for each history, and each kept net's ends for the forced steps
    study = record.get("floating")
    if not isinstance(study, dict):
        raise CheckError(f"{record_path} has no history study of its constraint tables")
    try:
        setting = replace(setting, histories=floating.own_histories(study, labelled_side), rest=REST_SECONDS)
        ends = {name: floating.forced_ends(study, name) for name in refinement}
    except (KeyError, TypeError, ValueError, AttributeError, floating.FloatingError) as error:
        raise CheckError(f"{record_path}: the history study cannot be read: {error!r}") from error

    run_folder = Path(run_folder)

    # delay points, one grid for all delay tables
    delay_tables = [t for t in tables if measured_as(t, "delay")]
    grids = {(tuple(t.index_1), tuple(t.index_2)) for t in delay_tables}
    if len(grids) != 1:
        raise CheckError(f"{library_path}: delay tables use {len(grids)} grids where one was written")
    index_1, index_2 = map(list, grids.pop())
    delay_points = check_points(index_1, index_2, DELAY_POINTS, seed, f"{cell}:delay", delay_tested)

    # constraint points, a list for each table
    constraint_tables, constraint_points, jobs, forced_jobs = [], [], [], []
    for table in tables:
        if not measured_as(table, "constraint"):
            continue
        key = TableKey(TIMING_TYPES[table.timing_type].search, TABLE_PARTS[table.name][0], table.pin)
        name = key.name
        if name not in refinement:
            raise CheckError(f"{record_path} has no refinement record of {name}")
        avoid = [tuple(point) for point in refinement[name]["tested"]]
        points = check_points(table.index_1, table.index_2, CONSTRAINT_POINTS, seed, f"{cell}:{name}", avoid)
        constraint_tables.append((table, key, points))
        for n, (x, y) in enumerate(points):
            jobs.append((setting, key, x, y, check_seeds(table, refinement[name], x, y), run_folder / "constraint"))
            constraint_points.append((table, (x, y)))
            if ends[name]:
                forced_jobs.append((setting, key, x, y, table.interpolate(x, y), run_folder / "forced", ends[name]))

    by_edge, delay_transients, constraint_results, forced = direct_runs(setting, run_folder, delay_points, jobs,
                                                                        forced_jobs)
    forced_by_point = {(job[1], job[2], job[3]): rows for job, (rows, _) in zip(forced_jobs, forced)}
    edges = bench_for(structure).check_edges()

    # delay and transition against their tables, each the slowest of the edges that its when allows
    reports = []
    for table in delay_tables:
        edge, part = TABLE_PARTS[table.name]
        arc = (table.pin, table.related_pin, edge)
        allowed = [found for direct_edge, found in zip(edges, by_edge) if holds(table.when, direct_edge.levels)]
        delay_values = direct.slowest(allowed)
        measured = []
        for x, y in delay_points:
            values = delay_values.get((x, y), {})
            if arc not in values:
                raise CheckError(f"the direct run at slew {x:.6g} ns, load {y:.6g} pF did not measure {table.label}")
            measured.append(values[arc][part])
        reports.append(judge(table, delay_points, measured, delay_bound,
                             "delay" if table.name.startswith("cell") else "transition"))

    # setup and hold against their tables, before and after refinement
    by_table = {}
    for (table, point), result in zip(constraint_points, constraint_results):
        by_table.setdefault(id(table), []).append(result)
    for table, key, points in constraint_tables:
        before = starting_table(table, refinement[key.name]["start_grid"])
        results = by_table[id(table)]
        report = judge(table, points, [result.value for result in results], constraint_bound, key.search, before)

        # every side state was searched at the point, and the largest is judged
        for row, result in zip(report["points"], results):
            if len(result.sides) > 1:
                row["sides_ns"] = {side_label(side): part.value for side, part in result.sides.items()}
                row["governing"] = side_label(result.governing)

        # a kept net forced to either end may not move the boundary past the written value and the bound
        for row, (x, y) in zip(report["points"], points):
            steps = forced_by_point.get((key, x, y))
            if steps is not None:
                row["forced_steps"] = steps
                row["passed"] = row["passed"] and all(step["passed"] for step in steps)
        report["passed"] = all(row["passed"] for row in report["points"])
        reports.append(report)

    transients = {"delay": delay_transients,
                  "constraint": sum(result.transients for result in constraint_results),
                  "forced": sum(count for _, count in forced)}
    return {"cell": cell, "corner": corner.name, "seed": seed, "library": str(library_path),
            "sha256": library_digest(library_path), "transients": transients, "tables": reports,
            "passed": all(report["passed"] for report in reports)}


def worst_by_kind(report):
    """The point of each arc class whose error takes the largest share of its bound."""
    worst = {}
    for table in report["tables"]:
        row = table["worst"]
        found = worst.get(table["kind"])
        if found is None or row["error_ns"] / row["bound_ns"] > found["error_ns"] / found["bound_ns"]:
            worst[table["kind"]] = dict(row, table=table["table"])
    return worst


def passed_check(check_folder, cell, library_path):
    """Whether the gate list passed on exactly this per-cell file, and why not."""
    path = Path(check_folder) / f"{cell}.json"
    if not path.exists():
        return False, "not checked"
    try:
        report = json.loads(path.read_text())
        passed, digest, seed = report["passed"], report["sha256"], report["seed"]
    except (json.JSONDecodeError, KeyError, TypeError):
        return False, f"{path} cannot be read"
    if seed != GATE_SEED:
        return False, f"{path} holds a score of seed {seed}, not the gate"
    if digest != library_digest(library_path):
        return False, "checked on another version of its file"
    if not passed:
        return False, "missed anvet check"
    return True, "passed anvet check"
