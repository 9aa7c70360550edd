import math

import numpy as np
import pytest

from anvet.arcs import TableKey
from anvet.fixed import grid, prediction
from anvet.fixed.constraints import ConstraintTable, PointResult
from anvet.fixed.grid import cell_test_point
from anvet.fixed.delay import DelayGrid

KEY = (("Q", "CLK", "rising_edge", None), "rise")
SLEWS = [0.02, 0.1, 0.5, 2.5]
LOADS = [0.001, 0.05, 0.3]


class StubGrid(DelayGrid):
    def __init__(self, delay):
        super().__init__(SLEWS, LOADS)
        self.delay = delay

    def simulate(self, points, kind):
        for point in set(points) - set(self.points):
            self.points[point] = {KEY: (self.delay(*point), 0.01 + 2 * point[1])}
            self.counts[kind] += 1


class ConditionalGrid(StubGrid):
    """Three arcs that differ only in their when, each with its own plane."""

    def simulate(self, points, kind):
        for point in set(points) - set(self.points):
            self.points[point] = {(("Q", "CLK", "rising_edge", when), "rise"): (self.delay(*point) + offset, 0.02)
                                  for when, offset in (("SCE", 0.001), ("!SCE", 0.002), (None, 0.003))}
            self.counts[kind] += 1


def test_conditional_arcs_keep_their_own_tables():
    grid = ConditionalGrid(lambda slew, load: 0.2 + 0.1 * slew + 2.0 * load)

    assert grid.refine() is None
    tables = grid.tables()
    assert [key for key, part in tables if part == "delay"] == [
        (("Q", "CLK", "rising_edge", None), "rise"), (("Q", "CLK", "rising_edge", "!SCE"), "rise"),
        (("Q", "CLK", "rising_edge", "SCE"), "rise")]
    first = {key[0][0][3]: values[0][0] for key, values in tables.items() if key[1] == "delay"}
    assert first == pytest.approx({"SCE": 0.205, "!SCE": 0.206, None: 0.207})


def test_plane_needs_no_refinement():
    grid = StubGrid(lambda slew, load: 0.2 + 0.1 * slew + 2.0 * load)
    assert grid.refine() is None
    assert grid.index_1 == SLEWS and grid.index_2 == LOADS
    assert grid.counts["delay"] == len(SLEWS) * len(LOADS)


def test_curved_load_axis_gains_load_points():
    grid = StubGrid(lambda slew, load: 0.2 + 0.1 * slew + 0.3 * math.sqrt(load))
    worst = grid.refine()
    assert worst is None or worst["axis"] == "load"
    assert grid.index_1 == SLEWS
    assert len(grid.index_2) > len(LOADS)


def test_step_that_never_resolves_names_its_worst_point():
    grid = StubGrid(lambda slew, load: 0.2 + (0.5 if slew > 0.3 else 0.0) + load)
    worst = grid.refine()
    assert worst is not None
    assert worst["table"] == (KEY, "delay")
    x0, x1, _, _ = worst["cell"]
    assert x0 <= 0.3 <= x1 and x0 < worst["point"][0] < x1


def test_each_cell_is_tested_once_off_its_centre_and_only_changed_cells_again():
    # a bend along the slew in the first slew interval only, with all four corners of each cell different
    grid = StubGrid(lambda slew, load: 0.01 + 0.3 * min(slew, 0.06) + 0.05 * slew + 0.02 * load + 0.01 * slew * load)

    assert grid.refine() is None
    cells = (len(SLEWS) - 1) * (len(LOADS) - 1)
    assert grid.tested[:cells] == [cell_test_point(cell) for cell in StubGrid(None).cells()]
    assert grid.index_2 == LOADS and grid.index_1 == [0.02, 0.06, 0.1, 0.5, 2.5]
    assert grid.tested[cells:] == [cell_test_point(cell) for cell in grid.cells() if cell[1] <= 0.1]


@pytest.mark.parametrize(("share", "inserted"), [(1.01, True), (0.99, False)])
def test_cell_test_miss_just_past_half_the_bound_inserts(share, inserted):
    # a bump at the test point of the first cell, sized as a share of half the 2 ps floor of the bound
    point = cell_test_point((SLEWS[0], SLEWS[1], LOADS[0], LOADS[1]))

    def delay(slew, load):
        bump = share * 1e-3 if (slew, load) == point else 0.0
        return 0.002 + 0.01 * slew + 0.02 * load + 0.003 * slew * load + bump

    grid = StubGrid(delay)
    grid.refine()
    assert (grid.index_1 != SLEWS or grid.index_2 != LOADS) is inserted


# the knot of a two-piece edge

def kinked(x, y, kink):
    # a surface with a kink along x at the given place, whose four corners all differ
    return 0.1 + 0.02 * x + 0.013 * y + 0.004 * x * y + 0.05 * max(x - kink, 0.0) * (1 + 0.2 * y)


@pytest.mark.parametrize(("start", "end"), [pytest.param(0.5, 1.5, id="inner interval"),
                                            pytest.param(2.0, 3.5, id="last interval")])
@pytest.mark.parametrize("share", [0.4, 0.45, 0.55])
def test_knot_lands_near_the_kink_with_two_interior_points(start, end, share):
    kink = start + share * (end - start)
    positions = [start, start + 0.3 * (end - start), start + 0.7 * (end - start), end]

    found = grid.knot(positions, [kinked(x, 1.7, kink) for x in positions])

    assert abs(found - kink) <= 0.1 * (end - start)


def test_knot_is_refused_with_one_interior_point():
    positions = [0.5, 1.0, 1.5]

    assert grid.knot(positions, [kinked(x, 1.7, 0.9) for x in positions]) is None


def test_knot_of_a_garbled_edge_fails():
    with pytest.raises(grid.GridError):
        grid.knot([0.0, 0.3, 0.3, 1.0], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(grid.GridError):
        grid.knot([0.0, 0.3, 0.6, 1.0], [1.0, float("nan"), 3.0, 4.0])
    with pytest.raises(grid.GridError):
        grid.knot([0.0, 0.3, 0.6, 1.0], [1.0, 2.0, 3.0])


# predictions of a side state

def test_hole_of_a_proved_state_is_filled_from_its_own_line_below_its_bound():
    index = [0.0, 1.0, 2.0, 3.0]
    values = np.array([[x + 2 * y for y in index] for x in index])
    values[2, 3], values[3, 3] = np.nan, np.nan
    bounds = np.full(values.shape, 100.0)
    bounds[3, 3] = 8.5

    found = prediction.filled(index, index, values, bounds)

    # the plane continues through the first hole, and the second stops at its bound
    assert found[2, 3] == pytest.approx(8.0)
    assert found[3, 3] == pytest.approx(8.5)
    assert found[0, 0] == 0.0


def test_side_prediction_bends_a_new_line_by_its_measured_middle():
    table = ConstraintTable(TableKey("setup", "rise", "D"), [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0])
    for x in table.index_1:
        for y in table.index_2:
            table.points[(x, y)] = PointResult(0.1 * x + 0.05 * y, searches=1)

    # the middle of the interval from 1 to 2 lies 2 ps above the plane along the whole line
    for y in table.index_2:
        table.extra[(1.5, y)] = PointResult(0.1 * 1.5 + 0.05 * y + 0.002, searches=1)
    (predicted,) = prediction.predictions(table).values()

    assert predicted(1.5, 2.5) == pytest.approx(0.1 * 1.5 + 0.05 * 2.5 + 0.002)
    assert predicted(1.25, 0.0) == pytest.approx(0.1 * 1.25 + 0.75 * 0.002)
