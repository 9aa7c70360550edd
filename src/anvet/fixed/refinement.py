import math

import numpy as np

from . import grid, prediction
from .constraints import ConstraintError, drawn_points, planned, table_name

PS = 1e-3  # table values are in ns
REFINE_BOUND = 1.5 * PS
MOST_PARTS = 6
CUT_SHARE = 0.5

# rounds of insertion, each followed by a round of tests; a table that converges in fewer never
# reaches the later rounds (design review, DR-34)
CONSTRAINT_ROUNDS = 4

# Rules of refinement by name. Runs A and B of the new-corner report tested each edge middle against
# its straight line before searching it; the adopted rule searches it at once, with a bracket from the
# miss of its cell's test, since most edge middles miss; the knot rule was replayed and not adopted.
# The fold rule, which cuts an edge on which the governing side state changes as a kink and not as a
# parabola, was replayed and not adopted. The rules that seed new points from each side state's own
# prediction, or size their brackets from the test's miss, were replayed and not adopted: they cost
# more transients, or missed the refinement bound in SCE_setup_fall at slow_0p90V_m40C.
RULES = {"tested-middles": {}, "searched-middles": {"edge_search": True},
         "knots": {"edge_search": True, "knots": True},
         "folds": {"edge_search": True, "folds": True},
         "test-widths": {"edge_search": True, "widths": "test-miss"},
         "side-predictions": {"edge_search": True, "predictions": "sides"},
         "side-test-widths": {"edge_search": True, "predictions": "sides", "widths": "test-miss"}}
ADOPTED_RULE = "searched-middles"

# How a search at a new point is seeded. The grid's predictions interpolate the written table and
# bend a new line by the written misses at its middles; the side states' predictions interpolate
# each state's own values by monotone cubics and bend them by that state's own misses. A width
# from the test's miss spans a multiple of how far the interpolation missed at the tests of the
# missed cells that the point lies in or on a new line through.
PREDICTIONS = ("grid", "sides")
WIDTHS = ("least", "test-miss")


def edge_points(cell):
    x0, x1, y0, y1 = cell
    middle_x, middle_y = grid.rounded((x0 + x1) / 2), grid.rounded((y0 + y1) / 2)
    return {"constrained": [(middle_x, y0), (middle_x, y1)], "related": [(x0, middle_y), (x1, middle_y)]}


def two_piece(positions, values, place):
    """The ends and the knot of the least-squares continuous two-piece line with its knot at place."""
    positions, values = np.asarray(positions, dtype=float), np.asarray(values, dtype=float)
    basis = np.column_stack([np.ones_like(positions), positions, np.maximum(positions - place, 0.0)])
    coefficients, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    at = [positions[0], place, positions[-1]]
    return [(x, float(coefficients[0] + coefficients[1] * x + coefficients[2] * max(x - place, 0.0))) for x in at]


def edge_seeds(table, point, axis, cell_miss):
    """Seeds of an edge middle from the miss that its cell's test measured.

    Where the whole miss came from a bend along this edge's axis, the middle misses the straight
    line by the miss scaled from the test point's place to the middle, and where it came from the
    other axis, by nothing. The bracket spans both.
    """
    share = grid.TEST_SHARES[0] if axis == "constrained" else grid.TEST_SHARES[1]
    reach = cell_miss * 0.25 / (share * (1 - share))
    return table.seeds(*point).shifted(reach / 2, abs(reach))


def edge_error(table, cell, axis, point):
    """The miss of an edge middle against the straight line between its ends, or None where only tested."""
    x0, x1, y0, y1 = cell
    result = table.known(point)
    if result is None or result.value is None:
        return None
    if axis == "constrained":
        ends = [(x0, point[1]), (x1, point[1])]
    else:
        ends = [(point[0], y0), (point[0], y1)]
    line = (table.known(ends[0]).value + table.known(ends[1]).value) / 2
    return abs(result.value - line)


def new_record(number):
    return {"round": number, "tests": 0, "misses": 0, "worst_test_error": None, "edge_points": 0,
            "inserted_constrained": [], "inserted_related": [], "grid_points": 0,
            "searches": 0, "transients": 0, "fallbacks": 0, "core_seconds": 0.0,
            "proof_steps": 0, "failed_proof_steps": 0, "audits": 0}


def grid_record(table):
    record = new_record(0)
    record["grid_points"] = len(table.points)
    for result in table.points.values():
        counted(record, result)
    return record


def counted(record, result):
    for name in ("searches", "transients", "fallbacks", "core_seconds", "proof_steps", "failed_proof_steps", "audits"):
        record[name] += getattr(result, name)


def parts_for(edge_miss, bound, fold=False):
    """Equal parts that an interval is cut into so that a parabola missing its middle by edge_miss
    would miss by no more than the bound, at least two and at most MOST_PARTS.

    A fold, where one side state takes over from another, is a kink: its miss falls with the
    length of the part that holds it, not with its square.
    """
    ratio = edge_miss / bound
    return min(max(math.ceil(ratio if fold else math.sqrt(ratio)), 2), MOST_PARTS)


def cut_values(start, end, parts):
    values = []
    for k in range(1, parts):
        # the middle is the edge point already searched, so it is taken exactly as tested
        value = (start + end) / 2 if 2 * k == parts else start + k * (end - start) / parts
        values.append(grid.rounded(value))
    return values


def line_bends(table, cuts):
    """For each new index value, how far the surface lies from the grid's straight line along the new
    line: the misses measured at the middle of its interval, interpolated along the line and scaled
    as a parabola to the new value's place in the interval."""
    bends = {}
    for (axis, start, end), values in cuts.items():
        middle = grid.rounded((start + end) / 2)
        found = []
        for point, result in list(table.points.items()) + list(table.extra.items()):
            on_line = point[0] == middle if axis == "constrained" else point[1] == middle
            along = point[1] if axis == "constrained" else point[0]
            index = table.index_2 if axis == "constrained" else table.index_1
            if on_line and result.value is not None and along in index:
                found.append((along, result.value - table.interpolate(*point)))
        if not found:
            continue
        found.sort()
        positions, misses = [at for at, _ in found], [miss for _, miss in found]
        for value in values:
            share = (value - start) / (end - start)
            scale = 4 * share * (1 - share)
            bends[(axis, value)] = lambda at, positions=positions, misses=misses, scale=scale: scale * float(
                np.interp(at, positions, misses))
    return bends


def edge_errors(table, cell):
    """The larger miss of the two edge middles of a cell along each axis, or None where neither is known."""
    errors = {}
    for axis, points in edge_points(cell).items():
        found = [edge_error(table, cell, axis, point) for point in points]
        known = [error for error in found if error is not None]
        errors[axis] = max(known) if known else None
    return errors


def folded(table, cell, axis):
    """Whether the governing side state changes along either edge of a cell that runs along axis,
    between its ends and its middle where that was searched."""
    x0, x1, y0, y1 = cell
    middle_x, middle_y = grid.rounded((x0 + x1) / 2), grid.rounded((y0 + y1) / 2)
    if axis == "constrained":
        edges = [[(x0, y), (middle_x, y), (x1, y)] for y in (y0, y1)]
    else:
        edges = [[(x, y0), (x, middle_y), (x, y1)] for x in (x0, x1)]
    for edge in edges:
        governing = {result.governing for result in map(table.known, edge)
                     if result is not None and result.value is not None and result.governing is not None}
        if len(governing) > 1:
            return True
    return False


def interval_parts(table, found, bound, target, folds=False):
    """How many parts each interval of the missed cells is cut into: the axes whose edge misses the
    bound, or where neither does, the axis whose edge misses more.

    A miss that outlives a round shows that the parabola understated its interval's bend, so each
    round cuts for a target of half the miss of the round before. With folds, an edge on which
    the governing side state changes is cut as a kink.
    """
    parts = {}
    for miss in found:
        x0, x1, y0, y1 = miss["cell"]
        errors = {axis: error or 0.0 for axis, error in edge_errors(table, miss["cell"]).items()}
        chosen = [axis for axis, error in errors.items() if error > bound]
        for axis in chosen or [max(errors, key=errors.get)]:
            interval = (axis, x0, x1) if axis == "constrained" else (axis, y0, y1)
            fold = folds and folded(table, miss["cell"], axis)
            parts[interval] = max(parts.get(interval, 2), parts_for(errors[axis], target, fold))
    return parts


def knot_cuts(table, found, parts, bound, run_batch):
    """A single index value at the knot of an interval that the parts rule would cut three ways or more,
    where the worse edge, searched at its quarters as well, lies on a two-piece line within a third
    of the bound."""
    edges = {}
    for miss in found:
        x0, x1, y0, y1 = miss["cell"]
        for axis, points in edge_points(miss["cell"]).items():
            interval = (axis, x0, x1) if axis == "constrained" else (axis, y0, y1)
            if parts.get(interval, 0) < 3:
                continue
            errors = [edge_error(table, miss["cell"], axis, point) or 0.0 for point in points]
            worse = points[errors.index(max(errors))]
            if max(errors) > edges.get(interval, (None, -1.0))[1]:
                edges[interval] = (worse, max(errors))

    # quarters of each worse edge
    def along(interval, middle, share):
        axis, start, end = interval
        value = grid.rounded(start + share * (end - start))
        return (value, middle[1]) if axis == "constrained" else (middle[0], value)

    requests = []
    for interval, (middle, _) in edges.items():
        for share in (0.25, 0.75):
            point = along(interval, middle, share)
            if not table.known(point):
                requests.append((table, point, table.seeds(*point), "extra", None))
    run_batch(requests)

    cuts = {}
    for interval, (middle, _) in edges.items():
        axis, start, end = interval
        points = [along(interval, middle, share) for share in (0.0, 0.25, 0.5, 0.75, 1.0)]
        positions = [point[0] if axis == "constrained" else point[1] for point in points]
        values = [table.known(point).value for point in points]
        if any(value is None for value in values):
            continue
        place = grid.knot(positions, values)
        line = np.interp(positions, *zip(*sorted(two_piece(positions, values, place))))
        if np.max(np.abs(line - values)) <= bound / 3:
            cuts[interval] = [grid.rounded(place)]
    return cuts


def grown(table, found, cuts, record, seeded=None):
    """Insert the cut values into a table's index and return the requests of its new grid points.

    seeded, where given, is called with a new point and the seeds of the grid bent by the written
    misses, and returns the seeds that the point's search takes.
    """
    old_cells = set(table.cells())
    added = {"constrained": set(), "related": set()}
    for (axis, _, _), values in cuts.items():
        added[axis] |= set(values)
    record["inserted_constrained"] = sorted(added["constrained"])
    record["inserted_related"] = sorted(added["related"])

    # seeds come from the grid before the insertion, bent by the misses measured in the middles
    requests = []
    bends = line_bends(table, cuts)
    index_1 = sorted(set(table.index_1) | added["constrained"])
    index_2 = sorted(set(table.index_2) | added["related"])
    for point in [(x, y) for x in index_1 for y in index_2]:
        if point in table.points:
            continue
        tested = table.extra.pop(point, None)
        if tested is not None and tested.value is not None:
            table.points[point] = tested
            continue
        bend = bends.get(("constrained", point[0]), lambda at: 0.0)(point[1]) + \
            bends.get(("related", point[1]), lambda at: 0.0)(point[0])
        seeds = table.seeds(*point).shifted(bend)
        requests.append((table, point, seeds if seeded is None else seeded(point, seeds), "points", None))
        record["grid_points"] += 1
    table.index_1, table.index_2 = index_1, index_2

    # the halves of a cell whose test passed are not tested again
    missed = [miss["cell"] for miss in found]
    table.pending = [cell for cell in table.cells()
                     if cell not in old_cells and any(grid.inside(cell, parent) for parent in missed)]
    return requests


class Refinement:
    """Grows constraint grids until one test point inside every grid cell agrees with interpolation.

    Each round tests only the cells that the last insertion changed. A cell that misses is tested at
    the middle of its four edges, and the axis whose edge misses gains that middle as an index value.
    """

    def __init__(self, tables, evaluate, bound=REFINE_BOUND, rounds=CONSTRAINT_ROUNDS, edge_search=False,
                 knots=False, folds=False, predictions="grid", widths="least", log=None):
        self.tables = {t.table: t for t in tables}
        self.log = log or (lambda line: None)
        self.evaluate = evaluate
        self.bound = bound
        self.rounds = rounds
        self.edge_search = edge_search
        self.knots = knots
        self.folds = folds
        if predictions not in PREDICTIONS or widths not in WIDTHS:
            raise ConstraintError(f"predictions {predictions!r} or widths {widths!r} is none of "
                                  f"{', '.join(PREDICTIONS)} and {', '.join(WIDTHS)}")
        self.predictions = predictions
        self.widths = widths
        self.round_points = {}
        for table in self.tables.values():
            missing = [point for point in table.grid_points() if point not in table.points]
            if missing:
                raise ConstraintError(f"{table.name}: the starting grid lacks {len(missing)} points")
            if not table.rounds:
                table.rounds.append(grid_record(table))
            table.pending = table.cells()

    def run_batch(self, requests, stage, round_number):
        # each request is (table, point, seeds, where the result is kept, decision bound or None)
        drawn = {}
        for table, point, _, _, _ in requests:
            drawn.setdefault(table.table, []).append(point)
        drawn = {key: drawn_points(points, f"{table_name(key)}:{stage}_{round_number}") for key, points in drawn.items()}

        # the state searched first is the one that governed nearest as the round began
        jobs = []
        for table, point, seeds, _, decide in requests:
            first = table.governing_near(*point, self.round_points.get(table.table))
            jobs.append((table.table, point, planned(table, point, seeds, first, drawn[table.table]), decide))
        results = self.evaluate(jobs, f"{stage}_{round_number}") if jobs else []
        if len(results) != len(jobs):
            raise ConstraintError(f"{stage} round {round_number}: {len(jobs)} searches gave {len(results)} results")
        for (table, point, _, where, _), result in zip(requests, results):
            getattr(table, where)[point] = result
            counted(table.rounds[round_number], result)
        return results

    def test(self, round_number):
        requests = []
        self.round_points = {key: dict(table.points) for key, table in self.tables.items()}
        for table in self.tables.values():
            table.rounds.append(new_record(round_number))
            for cell in table.pending:
                point = grid.cell_test_point(cell)

                # a test decides against the switching hold, so a cell whose written hold the output-still
                # rule raised at a corner is searched in full and judged on the written values
                decide = None if table.raised(cell) else self.bound
                requests.append((table, point, self.test_seeds(table, point), "extra", decide))
        results = self.run_batch(requests, "test", round_number)

        misses = {}
        for (table, point, _, _, _), result in zip(requests, results):
            cell = next(c for c in table.pending if grid.cell_test_point(c) == point)
            record = table.rounds[round_number]
            record["tests"] += 1
            if result.within:
                continue
            predicted = table.interpolate(*point)
            error = abs(result.value - predicted)
            record["worst_test_error"] = max(error, record["worst_test_error"] or 0.0)
            if result.within is False or error > self.bound:
                record["misses"] += 1
                misses.setdefault(table.table, []).append({"cell": cell, "point": point, "measured": result.value,
                                                           "predicted": predicted, "error": error})
        return misses

    def test_seeds(self, table, point):
        if self.predictions == "grid":
            return table.seeds(*point)
        return prediction.predicted_seeds(table, point, self.predicted(table), test=True)

    def predicted(self, table):
        return prediction.predictions(table) if self.predictions == "sides" else {}

    def seeds_of(self, table, point, predicted, misses, present):
        """Seeds of an edge middle or a new grid point: the present ones, or each side state's own
        prediction, with brackets of the least width or sized from the misses of the tests around it."""
        seeds = present() if self.predictions == "grid" else prediction.predicted_seeds(table, point, predicted)
        return seeds if self.widths == "least" else prediction.widened(table, point, seeds, misses)

    def insert(self, misses, round_number):
        # edge middles, first only tested against the straight line along their edge
        requests = []
        tested = {}
        for key, found in misses.items():
            table = self.tables[key]
            predicted = self.predicted(table)
            tested[key] = prediction.test_misses(table, found) if self.widths == "test-miss" else {}
            for miss in found:
                for axis, points in edge_points(miss["cell"]).items():
                    for point in points:
                        queued = any(r[0] is table and r[1] == point for r in requests)
                        if not table.known(point) and not queued:
                            if self.edge_search:
                                cell_miss = miss["measured"] - miss["predicted"]
                                seeds = self.seeds_of(table, point, predicted, tested[key], lambda: edge_seeds(
                                    table, point, axis, cell_miss))
                                requests.append((table, point, seeds, "extra", None))
                            else:
                                requests.append((table, point, table.seeds(*point), "extra", self.bound))
                            table.rounds[round_number]["edge_points"] += 1
        self.run_batch(requests, "edge", round_number)

        # where no edge misses, the larger edge error chooses, so those edges are searched in full
        requests = []
        for key, found in misses.items():
            table = self.tables[key]
            for miss in found:
                errors = edge_errors(table, miss["cell"])
                if any(error is not None and error > self.bound for error in errors.values()):
                    continue
                for points in edge_points(miss["cell"]).values():
                    for point in points:
                        queued = any(r[0] is table and r[1] == point for r in requests)
                        if table.known(point).value is None and not queued:
                            requests.append((table, point, table.seeds(*point), "extra", None))
        self.run_batch(requests, "edge_full", round_number)

        requests = []
        for key, found in misses.items():
            table = self.tables[key]
            parts = interval_parts(table, found, self.bound, self.bound * CUT_SHARE ** (round_number - 1), self.folds)
            cuts = {interval: cut_values(interval[1], interval[2], count) for interval, count in parts.items()}
            if self.knots:
                cuts.update(knot_cuts(table, found, parts, self.bound,
                                      lambda batch: self.run_batch(batch, "knot", round_number)))
            predicted = self.predicted(table)
            requests += grown(table, found, cuts, table.rounds[round_number],
                              lambda point, seeds: self.seeds_of(table, point, predicted, tested[key], lambda: seeds))
        self.run_batch(requests, "insert", round_number)

    def run(self):
        """Refine until no test misses, and return None, or the worst miss left after the last round."""
        for round_number in range(1, self.rounds + 2):
            misses = self.test(round_number)
            for table in self.tables.values():
                if table.table not in misses:
                    table.pending = []
            if not misses or round_number > self.rounds:
                self.progress(round_number)
            if not misses:
                return None
            if round_number > self.rounds:
                key, worst = max(((k, m) for k, found in misses.items() for m in found), key=lambda item: item[1]["error"])
                return {"table": table_name(key), **worst}
            self.insert(misses, round_number)
            self.progress(round_number)
        return None

    def progress(self, round_number):
        for table in self.tables.values():
            record = table.rounds[round_number]
            done = sum(entry["transients"] for entry in table.rounds)
            self.log(f"{table.name} round {round_number}: {record['misses']} of {record['tests']} cells missed, "
                     f"grid {len(table.index_1)} by {len(table.index_2)}, {record['searches']} searches and "
                     f"{record['transients']} transients in the round, {done} transients in all")
