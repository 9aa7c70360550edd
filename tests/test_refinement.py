import math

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
