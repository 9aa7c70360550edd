import math

import pytest

from anvet import grid

from anvet.characterise import DelayGrid

KEY = (("Q", "CLK", "rising_edge"), "rise")
SLEWS = [0.02, 0.1, 0.5, 2.5]
LOADS = [0.001, 0.05, 0.3]


class StubGrid(DelayGrid):
    def __init__(self, delay):
        super().__init__(None, SLEWS, LOADS)
        self.delay = delay

    def simulate(self, points, kind):
        for point in set(points) - set(self.points):
            self.points[point] = {KEY: (self.delay(*point), 0.01 + 2 * point[1])}
            self.counts[kind] += 1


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
    assert worst["axis"] == "slew"
    assert 0.1 < worst["point"][0] < 0.5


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
