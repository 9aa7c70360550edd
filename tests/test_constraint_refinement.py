import math

import pytest

from anvet.arcs import TableKey
from anvet.fixed import constraints, refinement
from anvet.fixed.constraints import ConstraintError, ConstraintTable, PointResult, Seeds
from anvet.fixed.grid import TEST_SHARES, cell_test_point
from anvet.fixed.refinement import (CONSTRAINT_ROUNDS, CUT_SHARE, MOST_PARTS, REFINE_BOUND, Refinement, cut_values,
                                    edge_points, parts_for)
from anvet.benches.base import MeasureError
from anvet.fixed.search import Outcome

TABLE = TableKey("setup", "rise", "D")
SLEWS = [0.0186, 0.51636, 1.263, 2.5074]


class Stub:
    """Stands in for the searches: a value from a formula in one search of five transients, or three for a test."""

    def __init__(self, formula):
        self.formula = formula
        self.batches = []
        self.results = []

    def __call__(self, jobs, stage):
        results = [answer(self.formula(*point), seeds, decide) for _, point, seeds, decide in jobs]
        self.batches.append((stage, [point for _, point, _, _ in jobs]))
        self.results.extend(results)
        return results

    def points(self, stage_prefix):
        return [point for stage, points in self.batches if stage.startswith(stage_prefix) for point in points]


def answer(value, seeds, decide):
    # a tested point whose value lies within the bound of its seed stays unknown, as in the searches
    if decide is not None and abs(value - seeds.main[0]) <= decide:
        return PointResult(None, searches=0, transients=3, within=True)
    within = None if decide is None else False
    return PointResult(value, searches=1, transients=5, within=within)


def started(formula, index_1=SLEWS, index_2=SLEWS, table=TABLE):
    constraint = ConstraintTable(table, list(index_1), list(index_2))
    for x in index_1:
        for y in index_2:
            constraint.points[(x, y)] = PointResult(formula(x, y), searches=1, transients=5)
    return constraint


def refine(formula, **options):
    stub = Stub(formula)
    table = started(formula)
    worst = Refinement([table], stub, **options).run()
    return table, stub, worst


def test_test_point_lies_inside_its_cell_off_the_centre():
    cell = (0.5, 1.5, 2.0, 6.0)

    x, y = cell_test_point(cell)

    assert 0.5 < x < 1.5 and 2.0 < y < 6.0
    assert (x, y) != (1.0, 4.0)
    assert TEST_SHARES[0] != TEST_SHARES[1]


def test_edge_points_are_the_middles_of_the_four_edges():
    edges = edge_points((0.5, 1.5, 2.0, 6.0))

    assert edges == {"constrained": [(1.0, 2.0), (1.0, 6.0)], "related": [(0.5, 4.0), (1.5, 4.0)]}


def test_bilinear_surface_needs_no_refinement():
    table, stub, worst = refine(lambda x, y: 0.1 + 0.2 * x - 0.05 * y + 0.03 * x * y)

    assert worst is None
    assert table.index_1 == SLEWS and table.index_2 == SLEWS
    assert [stage for stage, _ in stub.batches] == ["test_1"]
    assert len(stub.points("test")) == 9
    assert table.rounds[1]["misses"] == 0


def test_curve_along_the_constrained_slew_gains_constrained_points_only():
    table, stub, worst = refine(lambda x, y: 0.1 + 0.08 * (x - 1.3) ** 2 - 0.02 * y)

    assert worst is None
    assert table.index_2 == SLEWS
    assert len(table.index_1) > len(SLEWS)
    assert all(point in table.points for point in table.grid_points())


def test_curve_along_the_related_slew_gains_related_points_only():
    table, stub, worst = refine(lambda x, y: 0.1 + 0.02 * x - 0.08 * (y - 1.3) ** 2)

    assert worst is None
    assert table.index_1 == SLEWS
    assert len(table.index_2) > len(SLEWS)


@pytest.mark.parametrize(("formula", "axis"), [
    pytest.param(lambda x, y: 0.1 + 0.010 * x * x + 0.006 * y * y, "constrained", id="constrained larger"),
    pytest.param(lambda x, y: 0.1 + 0.006 * x * x + 0.010 * y * y, "related", id="related larger"),
])
def test_axis_of_the_larger_edge_miss_gains_the_point_when_neither_edge_misses(formula, axis):
    # both edge misses stay under 1.5 ps in the first cell, where the test point misses by more
    table = started(formula, [0.0, 1.0], [0.0, 1.0])
    stub = Stub(formula)

    Refinement([table], stub, bound=0.0018, rounds=2).run()

    record = table.rounds[1]
    assert record["misses"] == 1
    inserted = record["inserted_constrained"] if axis == "constrained" else record["inserted_related"]
    other = record["inserted_related"] if axis == "constrained" else record["inserted_constrained"]
    assert inserted == [0.5] and other == []


def test_only_changed_cells_are_tested_again():
    # a bend in the first constrained interval only
    table, stub, worst = refine(lambda x, y: 0.1 + 0.05 * min(x, 0.3) * 10 - 0.02 * y)

    first_round = table.rounds[1]
    second_round = table.rounds[2]
    assert first_round["tests"] == 9
    assert first_round["inserted_constrained"] and not first_round["inserted_related"]

    # the new constrained values cut the three cells of their interval into that many parts more
    assert second_round["tests"] == 3 * (len(first_round["inserted_constrained"]) + 1)


def test_edge_points_become_grid_points_without_a_new_search():
    table, stub, worst = refine(lambda x, y: 0.1 + 0.08 * (x - 1.3) ** 2 - 0.02 * y)

    inserted_points = stub.points("insert")
    for point in stub.points("edge"):
        assert point not in inserted_points


def test_miss_just_past_the_bound_inserts_and_just_inside_does_not():
    # the test point of the only cell lies at shares 0.3 and 0.55; a bump there of a given size
    cell_point = cell_test_point((0.0, 1.0, 0.0, 1.0))

    def bump(size):
        return lambda x, y: 0.1 + (size if (x, y) == cell_point else 0.0)

    for size, misses in ((REFINE_BOUND * 1.01, 1), (REFINE_BOUND * 0.99, 0)):
        table = started(bump(size), [0.0, 1.0], [0.0, 1.0])
        Refinement([table], Stub(bump(size)), rounds=1).run()
        assert table.rounds[1]["misses"] == misses


def test_table_that_never_settles_returns_its_worst_point():
    def step(x, y):
        return 0.1 + (0.05 if x > 0.4 else 0.0) + (0.02 if y > 1.9 else 0.0)

    table, stub, worst = refine(step)

    assert worst is not None
    assert worst["table"] == "D_setup_rise"
    assert worst["error"] > REFINE_BOUND
    assert len(table.rounds) == 1 + CONSTRAINT_ROUNDS + 1


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_worst_of_several_tables_is_the_largest_miss(order):
    sizes = {"small": 0.004, "large": 0.009}
    tables = []
    for name, kind in zip(order, (TableKey("setup", "rise", "D"), TableKey("setup", "fall", "D"))):
        size = sizes[name]

        def formula(x, y, size=size):
            return 0.1 + (size if x > 0.4 else 0.0)

        tables.append((started(formula, table=kind), formula))

    def evaluate(jobs, stage):
        formulas = {table.table: formula for table, formula in tables}
        return [answer(formulas[key](*point), seeds, decide) for key, point, seeds, decide in jobs]

    worst = Refinement([table for table, _ in tables], evaluate, rounds=0).run()

    large = "D_setup_rise" if order[0] == "large" else "D_setup_fall"
    assert worst["table"] == large


def test_starting_grid_with_a_missing_point_fails():
    table = started(lambda x, y: 0.1)
    del table.points[(SLEWS[1], SLEWS[2])]

    with pytest.raises(ConstraintError, match="lacks 1 point"):
        Refinement([table], Stub(lambda x, y: 0.1))


def test_evaluation_that_loses_a_result_fails():
    table = started(lambda x, y: 0.1 + 0.3 * math.sqrt(x))

    def short(jobs, stage):
        return [PointResult(0.1, searches=1, transients=5) for _ in jobs[1:]]

    with pytest.raises(ConstraintError, match="gave"):
        Refinement([table], short).run()


def test_counts_add_up_by_round():
    table, stub, worst = refine(lambda x, y: 0.1 + 0.08 * (x - 1.3) ** 2 - 0.02 * y)

    searched = sum(result.searches for result in stub.results)
    tested_only = sum(1 for result in stub.results if result.within)
    assert searched + tested_only == sum(len(points) for _, points in stub.batches)
    assert sum(record["searches"] for record in table.rounds[1:]) == searched
    assert sum(record["transients"] for record in table.rounds) == 5 * (searched + 16) + 3 * tested_only


# one point, tested or searched

class FakeSession:
    def __init__(self, boundary):
        self.boundary = boundary
        self.runs = 0
        self.cpu_seconds = 0.0

    def use_point(self, constrained_slew, related_slew):
        pass

    def outcome(self, separation):
        self.runs += 1
        self.cpu_seconds += 0.25
        passes = separation >= self.boundary * 1e-9
        return Outcome(passes, math.tanh((separation - self.boundary * 1e-9) / 12e-12))

    def close(self):
        pass


@pytest.fixture
def sessions(monkeypatch):
    made = {}

    def boundaries(values):
        def session(context, table, variant, folder, side=()):
            made[variant] = FakeSession(values[variant])
            return made[variant], True
        monkeypatch.setattr(constraints, "constraint_session", session)
        return made
    return boundaries


@pytest.mark.parametrize(("boundary", "within"), [
    pytest.param(0.1014, True, id="inside"),
    pytest.param(0.1016, False, id="just past above"),
    pytest.param(0.0984, False, id="just past below"),
])
def test_tested_setup_point_is_searched_only_when_it_misses(sessions, tmp_path, boundary, within):
    made = sessions({"still": boundary})

    result = constraints.point_job(None, TableKey("setup", "rise", "D"), 0.5, 0.5, Seeds((0.1, None)), tmp_path, decide=0.0015, sides=[()])

    assert result.within is within
    if within:
        assert result.value is None and made["still"].runs == 2
    else:
        assert result.value == pytest.approx(boundary, abs=0.00025)
        assert made["still"].runs > 2


@pytest.mark.parametrize(("still", "within", "value"), [
    pytest.param(0.0990, True, None, id="still below"),
    pytest.param(0.1020, False, 0.1020, id="still above the tested span"),
])
def test_tested_hold_point_needs_the_still_rule_at_the_upper_end(sessions, tmp_path, still, within, value):
    sessions({"capture": 0.1005, "still": still})

    result = constraints.point_job(None, TableKey("hold", "rise", "D"), 0.5, 0.5, Seeds((0.1, None), (None, None)), tmp_path,
                                   decide=0.0015, sides=[()])

    assert result.within is within
    if value is None:
        assert result.value is None
    else:
        assert result.value == pytest.approx(value, abs=0.00025)
        assert result.capture == pytest.approx(0.1005, abs=0.00025)


# cutting an interval that misses

# a fold's miss falls with the length of its part, a parabola's with its square
@pytest.mark.parametrize(("miss", "fold", "parts"), [
    pytest.param(4.0 * REFINE_BOUND, False, 2, id="a parabola halved reaches the bound"),
    pytest.param(4.01 * REFINE_BOUND, False, 3, id="just past needs thirds"),
    pytest.param(0.5 * REFINE_BOUND, False, 2, id="least"),
    pytest.param(1000 * REFINE_BOUND, False, MOST_PARTS, id="most"),
    pytest.param(2.0 * REFINE_BOUND, True, 2, id="a kink halved reaches the bound"),
    pytest.param(2.01 * REFINE_BOUND, True, 3, id="a kink just past needs thirds"),
    pytest.param(4.01 * REFINE_BOUND, True, 5, id="a kink where a parabola needs thirds"),
    pytest.param(1000 * REFINE_BOUND, True, MOST_PARTS, id="a kink at most"),
])
def test_parts_follow_the_edge_miss(miss, fold, parts):
    assert parts_for(miss, REFINE_BOUND, fold) == parts


def sided(first, second):
    """A point searched in two side states, the larger governing."""
    sides = {(("D", 1),): constraints.SideResult(first), (("D", 0),): constraints.SideResult(second)}
    governing = max(sides, key=lambda side: sides[side].value)
    return PointResult(max(first, second), sides=sides, governing=governing)


@pytest.mark.parametrize("order", ["first governs the start", "second governs the start"])
def test_fold_is_found_on_the_edges_where_the_governing_state_changes(order):
    # the states swap between x = 0 and x = 1 on both related slews, and not along the related axis
    table = ConstraintTable(TABLE, [0.0, 1.0], [0.0, 1.0], sides=[(("D", 1),), (("D", 0),)])
    for x in (0.0, 1.0):
        for y in (0.0, 1.0):
            lead = 0.01 * (1.0 - 2.0 * x)
            first, second = (0.2 + lead, 0.2) if order.startswith("first") else (0.2, 0.2 + lead)
            table.points[(x, y)] = sided(first + 0.001 * y, second + 0.001 * y)

    assert refinement.folded(table, (0.0, 1.0, 0.0, 1.0), "constrained")
    assert not refinement.folded(table, (0.0, 1.0, 0.0, 1.0), "related")


def test_fold_rule_cuts_a_folded_edge_as_a_kink():
    # the larger of two planes that cross at x = 0.5 misses the edge middle by 10 ps, which the
    # parabola's rule cuts in three and the kink's in as many parts as the rule allows
    def first(x, y):
        return 0.2 + 0.04 * x

    def second(x, y):
        return 0.22

    table = ConstraintTable(TABLE, [0.0, 1.0], [0.0, 1.0], sides=[(("D", 1),), (("D", 0),)])
    for x in (0.0, 1.0):
        for y in (0.0, 1.0):
            table.points[(x, y)] = sided(first(x, y), second(x, y))

    def evaluate(jobs, stage):
        found = []
        for _, point, seeds, decide in jobs:
            result = sided(first(*point), second(*point))
            if decide is not None:
                result.within = abs(result.value - seeds.main[0]) <= decide or None
                if result.within:
                    result = PointResult(None, within=True)
                else:
                    result.within = False
            found.append(result)
        return found

    Refinement([table], evaluate, rounds=1, **refinement.RULES["folds"]).run()

    assert len(table.rounds[1]["inserted_constrained"]) == MOST_PARTS - 1
    assert table.rounds[1]["inserted_related"] == []


def test_cut_values_keep_the_tested_middle():
    assert cut_values(0.0186, 0.51636, 2) == [0.26748]
    assert cut_values(0.0186, 0.51636, 4) == pytest.approx([0.14304, 0.26748, 0.39192])
    assert 0.26748 in cut_values(0.0186, 0.51636, 4)
    assert cut_values(0.0, 3.0, 3) == [1.0, 2.0]


def test_new_line_is_seeded_from_the_measured_bend():
    # a parabola along the constrained slew bends 50 ps at the middle, which asks for sixths, and each
    # new line is seeded with the share 4t(1 - t) of that bend, so each seed lands on its value
    def formula(x, y):
        return 0.1 + 0.05 * (x - 0.0) * (1.0 - x) * 4 + 0.01 * y

    table = started(formula, [0.0, 1.0], [0.0, 1.0])
    seen = []

    def evaluate(jobs, stage):
        for _, point, seeds, decide in jobs:
            if stage.startswith("insert"):
                seen.append((point, seeds.main[0]))
        return [answer(formula(*point), seeds, decide) for _, point, seeds, decide in jobs]

    Refinement([table], evaluate, rounds=1).run()

    assert table.rounds[1]["inserted_constrained"] == pytest.approx([k / 6 for k in range(1, 6)], abs=1e-6)
    assert len(seen) == 4 * 2
    for point, seed in seen:
        assert seed == pytest.approx(formula(*point), abs=1e-6)


def test_each_round_cuts_for_half_the_miss_of_the_round_before(monkeypatch):
    # a square root bends more near zero than a parabola, so misses outlive the first round
    def formula(x, y):
        return 0.1 + 0.05 * math.sqrt(x) + 0.01 * y

    table = started(formula)
    targets = []
    cut = refinement.parts_for

    def recorded(edge_miss, target, fold=False):
        targets.append((len(table.rounds) - 1, target))
        return cut(edge_miss, target, fold)

    monkeypatch.setattr(refinement, "parts_for", recorded)
    Refinement([table], Stub(formula)).run()

    rounds = sorted({number for number, _ in targets})
    assert rounds[:2] == [1, 2]
    for number, target in targets:
        assert target == pytest.approx(REFINE_BOUND * CUT_SHARE ** (number - 1))


def test_preparing_run_counts_for_the_point_that_opens_the_session(monkeypatch, tmp_path):
    session = FakeSession(0.1005)
    session.runs = 1
    opened = [True, False]

    def kept(context, table, variant, folder, side=()):
        return session, opened.pop(0)

    monkeypatch.setattr(constraints, "constraint_session", kept)
    first = constraints.point_job(None, TableKey("setup", "rise", "D"), 0.5, 0.5, Seeds((0.1, None)), tmp_path, sides=[()])
    before = session.runs
    second = constraints.point_job(None, TableKey("setup", "rise", "D"), 0.6, 0.5, Seeds((0.1, None)), tmp_path, sides=[()])

    assert first.transients == before
    assert second.transients == session.runs - before


# middles searched at once, and the knot rule

def test_edge_middle_bracket_spans_a_bend_along_either_axis():
    cell = (0.0, 1.0, 0.0, 1.0)
    for bend_along in ("constrained", "related"):
        def formula(x, y, bend_along=bend_along):
            along = x if bend_along == "constrained" else y
            return 0.1 + 0.01 * x + 0.02 * y + 0.004 * x * y + 0.04 * along * (1 - along)

        table = started(formula, [0.0, 1.0], [0.0, 1.0])
        point = cell_test_point(cell)
        miss = formula(*point) - table.interpolate(*point)
        for axis, points in edge_points(cell).items():
            for middle in points:
                seed, width = refinement.edge_seeds(table, middle, axis, miss).main
                assert seed - width / 2 - 1e-12 <= formula(*middle) <= seed + width / 2 + 1e-12


def test_searched_middles_are_never_only_tested():
    table, stub, worst = refine(lambda x, y: 0.1 + 0.08 * (x - 1.3) ** 2 - 0.02 * y,
                                **refinement.RULES["searched-middles"])

    assert worst is None
    assert stub.points("edge") and not stub.points("edge_full")
    assert all(result.within is None for stage, result in zip(
        [stage for stage, points in stub.batches for _ in points], stub.results) if stage.startswith("edge"))


def test_knot_rule_puts_one_value_at_a_sharp_kink():
    # a kink at 1.0 along the constrained slew, deep enough that the parts rule would cut in thirds or more
    def formula(x, y):
        return 0.1 + 0.01 * x + 0.013 * y + 0.002 * x * y + 0.03 * max(x - 1.0, 0.0)

    table = started(formula, [0.0186, 2.5074], [0.0186, 2.5074])
    stub = Stub(formula)
    Refinement([table], stub, rounds=1, **refinement.RULES["knots"]).run()

    inserted = table.rounds[1]["inserted_constrained"]
    assert len(inserted) == 1
    assert abs(inserted[0] - 1.0) <= 0.1 * (2.5074 - 0.0186)
    assert stub.points("knot")


def test_cell_whose_hold_the_still_rule_raised_is_searched_in_full():
    def formula(x, y):
        return 0.1 + 0.01 * x + 0.02 * y + 0.003 * x * y

    table = started(formula, [0.0, 1.0], [0.0, 1.0], TableKey("hold", "rise", "D"))
    for point, result in table.points.items():
        result.capture = result.value
    # the written hold is raised at one corner only, so the written table misses the test point by
    # 3.3 ps while the switching hold lies on its own interpolation there
    raised = table.points[(1.0, 1.0)]
    raised.value = raised.capture + 0.010
    stub = Stub(formula)

    Refinement([table], stub, rounds=0).run()

    assert [result.within for result in stub.results] == [None]
    assert table.rounds[1]["misses"] == 1


def test_core_seconds_of_a_point_are_those_its_steps_took(monkeypatch, tmp_path):
    session = FakeSession(0.1005)
    session.runs, session.cpu_seconds = 7, 3.0

    monkeypatch.setattr(constraints, "constraint_session", lambda *arguments: (session, False))
    result = constraints.point_job(None, TableKey("setup", "rise", "D"), 0.5, 0.5, Seeds((0.1, None)), tmp_path, sides=[()])

    assert result.transients == session.runs - 7
    assert result.core_seconds == pytest.approx(0.25 * result.transients)


# side states

LOW, HIGH = (("D", 1), ("SCD", 0)), (("D", 0), ("SCD", 1))
SCE_SETUP = TableKey("setup", "fall", "SCE")
SCE_HOLD = TableKey("hold", "fall", "SCE")


@pytest.fixture
def side_sessions(monkeypatch):
    made = {}

    def boundaries(values):
        def session(context, table, variant, folder, side=()):
            made[(side, variant)] = FakeSession(values[(side, variant)])
            return made[(side, variant)], True
        monkeypatch.setattr(constraints, "constraint_session", session)
        return made
    return boundaries


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_point_writes_the_larger_side_state_in_either_order(side_sessions, tmp_path, order):
    made = side_sessions({(LOW, "still"): 0.2220, (HIGH, "still"): 0.2688})

    result = constraints.point_job(None, SCE_SETUP, 0.5, 0.5, Seeds(), tmp_path, sides=list(order))

    assert result.value == pytest.approx(0.2688, abs=0.00025)
    assert result.governing == HIGH
    assert result.sides[LOW].value == pytest.approx(0.2220, abs=0.00025)
    assert result.transients == sum(session.runs for session in made.values())
    assert result.sides[LOW].transients + result.sides[HIGH].transients == result.transients


def test_hold_of_each_side_state_takes_its_own_still_search(side_sessions, tmp_path):
    side_sessions({(LOW, "capture"): -0.2068, (LOW, "still"): -0.1900,
                   (HIGH, "capture"): -0.2202, (HIGH, "still"): -0.2500})

    result = constraints.point_job(None, SCE_HOLD, 0.5, 0.5, Seeds(), tmp_path, sides=[LOW, HIGH])

    assert result.value == pytest.approx(-0.1900, abs=0.00025)
    assert (result.governing, result.capture) == (LOW, pytest.approx(-0.2068, abs=0.00025))
    assert result.sides[HIGH].value == pytest.approx(-0.2202, abs=0.00025)


@pytest.mark.parametrize(("low", "high", "within"), [
    pytest.param(0.1005, 0.0900, True, id="one side inside, the other far below"),
    pytest.param(0.0900, 0.1005, True, id="the same, sides swapped"),
    pytest.param(0.1005, 0.1016, False, id="one side just past above"),
    pytest.param(0.0984, 0.0900, False, id="both sides just past below"),
])
def test_tested_point_is_within_only_where_the_larger_side_state_is(side_sessions, tmp_path, low, high, within):
    side_sessions({(LOW, "still"): low, (HIGH, "still"): high})

    result = constraints.point_job(None, SCE_SETUP, 0.5, 0.5, Seeds((0.1, None)), tmp_path, decide=0.0015,
                                   sides=[LOW, HIGH])

    assert result.within is within
    if not within:
        assert result.value == pytest.approx(max(low, high), abs=0.00025)


def test_failing_side_state_is_named(side_sessions, tmp_path):
    # a boundary below the whole search span leaves no failing end
    side_sessions({(LOW, "still"): 0.2220, (HIGH, "still"): -50.0})

    with pytest.raises(ConstraintError, match=r"SCE_setup_fall \(still\) with D=0 SCD=1 at constrained slew 0.5 ns"):
        constraints.point_job(None, SCE_SETUP, 0.5, 0.5, Seeds(), tmp_path, sides=[LOW, HIGH])


def test_each_side_state_is_seeded_from_its_own_table():
    table = ConstraintTable(SCE_SETUP, [0.0, 1.0], [0.0, 2.0], sides=[LOW, HIGH])
    for x in (0.0, 1.0):
        for y in (0.0, 2.0):
            low, high = 0.10 + 0.01 * x + 0.002 * y, 0.12 - 0.03 * x + 0.001 * y * x
            governing = LOW if low > high else HIGH
            table.points[(x, y)] = PointResult(max(low, high), governing=governing, sides={
                LOW: constraints.SideResult(low), HIGH: constraints.SideResult(high)})

    seeds = table.seeds(0.7, 0.5)

    assert seeds.for_side(LOW).main[0] == pytest.approx(0.10 + 0.007 + 0.001)
    assert seeds.for_side(HIGH).main[0] == pytest.approx(0.12 - 0.021 + 0.001 * 0.7 * 0.5)
    assert seeds.main[0] == pytest.approx(table.interpolate(0.7, 0.5))
    assert seeds.main[0] > max(seeds.for_side(side).main[0] for side in (LOW, HIGH))
    shifted = seeds.shifted(0.002, 0.004)
    assert shifted.for_side(LOW).main == (pytest.approx(seeds.for_side(LOW).main[0] + 0.002), 0.004)


# side states by proof step

def proved_point(table, sides, seeds=None, decide=None, tmp_path="."):
    return constraints.point_job(None, table, 0.5, 0.5, seeds or Seeds(proof=True), tmp_path, decide=decide,
                                 sides=list(sides))


def lone_result(side_sessions, table, boundaries, side, tmp_path):
    """The passing end that one state's search alone finds, which a proof step of another state meets."""
    side_sessions(boundaries)
    return proved_point(table, [side], tmp_path=tmp_path).value


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
@pytest.mark.parametrize(("offset", "searched"), [
    pytest.param(0.001, True, id="other state 1 ps above: its step fails and it is searched"),
    pytest.param(-0.001, False, id="other state 1 ps below: its step passes and nothing more runs"),
])
def test_proof_step_decides_the_other_state(side_sessions, tmp_path, order, offset, searched):
    lead, other = order
    made = side_sessions({(lead, "still"): 0.2000, (other, "still"): 0.2000 + offset})

    result = proved_point(SCE_SETUP, [LOW, HIGH], Seeds(first=lead, proof=True), tmp_path=tmp_path)

    assert result.proof_steps == 1 and result.failed_proof_steps == int(searched)
    assert result.searches == 1 + int(searched)
    if searched:
        assert result.governing == other and result.value == pytest.approx(0.2010, abs=0.00025)
        assert result.sides[lead].value == pytest.approx(0.2000, abs=0.00025)
    else:
        assert made[(other, "still")].runs == 1
        assert result.governing == lead and result.value == pytest.approx(0.2000, abs=0.00025)
        assert result.sides[other].value is None
        assert result.sides[other].bound == result.value


def test_state_that_governs_at_the_neighbour_but_not_here_is_searched_first(side_sessions, tmp_path):
    side_sessions({(LOW, "still"): 0.2100, (HIGH, "still"): 0.2000})

    result = proved_point(SCE_SETUP, [LOW, HIGH], Seeds(first=HIGH, proof=True), tmp_path=tmp_path)

    assert result.governing == LOW and result.value == pytest.approx(0.2100, abs=0.00025)
    assert result.sides[HIGH].value == pytest.approx(0.2000, abs=0.00025)
    assert (result.proof_steps, result.failed_proof_steps, result.searches) == (1, 1, 2)


@pytest.mark.parametrize(("past", "searched"), [
    pytest.param(0.00001, True, id="0.01 ps past the result"),
    pytest.param(-0.00001, False, id="0.01 ps short of the result"),
])
def test_boundary_within_the_resolution_of_the_result(side_sessions, tmp_path, past, searched):
    result_alone = lone_result(side_sessions, SCE_SETUP, {(LOW, "still"): 0.2000}, LOW, tmp_path)
    side_sessions({(LOW, "still"): 0.2000, (HIGH, "still"): result_alone + past})

    result = proved_point(SCE_SETUP, [LOW, HIGH], Seeds(first=LOW, proof=True), tmp_path=tmp_path)

    assert result.failed_proof_steps == int(searched)
    assert result.value >= result_alone + past - 1e-12
    assert result.value == pytest.approx(result_alone + max(past, 0.0), abs=0.00025)


def test_hold_where_only_the_other_states_output_still_rule_fails(side_sessions, tmp_path):
    made = side_sessions({(LOW, "capture"): -0.2000, (LOW, "still"): -0.2500,
                          (HIGH, "capture"): -0.2100, (HIGH, "still"): -0.1900})

    result = proved_point(SCE_HOLD, [LOW, HIGH], Seeds(first=LOW, proof=True), tmp_path=tmp_path)

    # the switching rule of the other state passes at the result and keeps only a bound
    assert result.governing == HIGH and result.value == pytest.approx(-0.1900, abs=0.00025)
    assert result.sides[HIGH].capture is None and result.sides[HIGH].still == result.value
    assert made[(HIGH, "capture")].runs == 1
    assert (result.proof_steps, result.failed_proof_steps) == (2, 1)

    # the written switching part seeds later searches from the state that searched it
    assert result.capture == result.sides[LOW].capture
    table = ConstraintTable(SCE_HOLD, [0.0, 1.0], [0.0, 1.0], sides=[LOW, HIGH])
    for x in (0.0, 1.0):
        for y in (0.0, 1.0):
            table.points[(x, y)] = result
    assert table.seeds(0.4, 0.6).main[0] == pytest.approx(result.value)
    assert table.seeds(0.4, 0.6).for_side(LOW).main[0] == pytest.approx(result.capture)


def test_hold_with_both_rules_of_the_other_state_passing_costs_one_search_and_three_steps(side_sessions, tmp_path):
    made = side_sessions({(LOW, "capture"): -0.2000, (LOW, "still"): -0.2500,
                          (HIGH, "capture"): -0.2100, (HIGH, "still"): -0.2600})

    result = proved_point(SCE_HOLD, [LOW, HIGH], Seeds(first=LOW, proof=True), tmp_path=tmp_path)

    assert result.governing == LOW and result.sides[HIGH].bound == result.value
    assert result.searches == 1 and result.proof_steps == 2
    assert made[(LOW, "still")].runs == 1
    assert made[(HIGH, "capture")].runs == made[(HIGH, "still")].runs == 1


class BrokenSession(FakeSession):
    def outcome(self, separation):
        self.runs += 1
        raise MeasureError("ngspice printed an error line")


def test_proof_step_that_fails_for_another_reason_fails_the_point(monkeypatch, tmp_path):
    def session(context, table, variant, folder, side=()):
        return (BrokenSession(0.2) if side == HIGH else FakeSession(0.2)), True
    monkeypatch.setattr(constraints, "constraint_session", session)

    with pytest.raises(ConstraintError, match=r"SCE_setup_fall \(still\) with D=0 SCD=1 at constrained slew "
                                              r"0.5 ns, related slew 0.5 ns: ngspice printed an error line"):
        proved_point(SCE_SETUP, [LOW, HIGH], Seeds(first=LOW, proof=True), tmp_path=tmp_path)


class FalsePassSession(FakeSession):
    """Passes at its boundary and above, and at the one separation given as well (DR-38)."""

    def __init__(self, boundary, false_pass):
        super().__init__(boundary)
        self.false_pass = false_pass

    def outcome(self, separation):
        found = super().outcome(separation)
        if abs(separation - self.false_pass * 1e-9) < 1e-18:
            return Outcome(True, None)
        return found


@pytest.mark.parametrize("full", [False, True])
def test_rule_passing_at_the_result_and_failing_above_is_caught_only_by_a_full_search(monkeypatch, tmp_path, full):
    result_alone = None

    def session(context, table, variant, folder, side=()):
        if side == HIGH:
            return FalsePassSession(0.2100, result_alone), True
        return FakeSession(0.2000), True

    monkeypatch.setattr(constraints, "constraint_session", lambda *a, **k: (FakeSession(0.2000), True))
    result_alone = proved_point(SCE_SETUP, [LOW], tmp_path=tmp_path).value
    monkeypatch.setattr(constraints, "constraint_session", session)

    seeds = Seeds(first=LOW, proof=True, full=full)
    if not full:
        result = proved_point(SCE_SETUP, [LOW, HIGH], seeds, tmp_path=tmp_path)
        assert result.value == result_alone and result.sides[HIGH].bound == result_alone
    else:
        with pytest.raises(ConstraintError, match="D=0 SCD=1 at constrained slew 0.5 ns.*is not monotonic"):
            proved_point(SCE_SETUP, [LOW, HIGH], seeds, tmp_path=tmp_path)


def test_full_point_searches_every_state_and_keeps_no_bound(side_sessions, tmp_path):
    side_sessions({(LOW, "still"): 0.2000, (HIGH, "still"): 0.1900})

    result = proved_point(SCE_SETUP, [LOW, HIGH], Seeds(first=LOW, proof=True, full=True), tmp_path=tmp_path)

    assert result.sides[HIGH].value == pytest.approx(0.1900, abs=0.00025) and result.sides[HIGH].bound is None
    assert (result.audits, result.searches) == (1, 2)


def governed(first_value, second_value, x, y):
    sides = {LOW: constraints.SideResult(first_value), HIGH: constraints.SideResult(second_value)}
    return PointResult(max(first_value, second_value), sides=sides,
                       governing=LOW if first_value >= second_value else HIGH)


@pytest.mark.parametrize("listed", [(LOW, HIGH), (HIGH, LOW)])
def test_governing_state_of_the_nearest_point_with_list_order_breaking_a_tie(listed):
    table = ConstraintTable(SCE_SETUP, [0.0, 1.0], [0.0, 1.0], sides=list(listed))
    table.points[(0.0, 0.0)] = governed(0.2, 0.1, 0.0, 0.0)
    table.points[(1.0, 1.0)] = governed(0.1, 0.2, 1.0, 1.0)

    assert table.governing_near(0.2, 0.1) == LOW
    assert table.governing_near(0.9, 0.8) == HIGH

    # the centre is equally near both, so the first listed state is searched first
    assert table.governing_near(0.5, 0.5) == listed[0]


def test_bound_never_governs_and_tie_of_searched_values_goes_to_the_first_listed(side_sessions, tmp_path):
    side_sessions({(LOW, "still"): 0.2000, (HIGH, "still"): 0.2000})

    for listed in ([LOW, HIGH], [HIGH, LOW]):
        proved = proved_point(SCE_SETUP, listed, Seeds(first=HIGH, proof=True), tmp_path=tmp_path)
        searched = proved_point(SCE_SETUP, listed, Seeds(), tmp_path=tmp_path)

        assert proved.governing == HIGH and proved.sides[LOW].bound == proved.value
        assert searched.sides[LOW].value == searched.sides[HIGH].value
        assert searched.governing == listed[0]


def test_one_point_in_twenty_is_drawn_in_every_batch():
    points = [(x / 10, y / 10) for x in range(7) for y in range(6)]

    drawn = constraints.drawn_points(points, "SCE_setup_fall:test_1")

    assert len(drawn) == 3 and drawn <= set(points)
    assert drawn == constraints.drawn_points(list(reversed(points)), "SCE_setup_fall:test_1")
    assert len(constraints.drawn_points(points[:20], "x")) == 1
    assert len(constraints.drawn_points(points[:21], "x")) == 2
    assert len(constraints.drawn_points(points[:1], "x")) == 1
    assert constraints.drawn_points([], "x") == set()
