import math

import pytest

from anvet.fixed.search import (
    ADOPTED_BRACKET_RULE,
    EXTRAPOLATION_LEAST_STEP,
    FIRST_BRACKET,
    LEAST_WIDTH,
    RESOLUTION,
    SEED_WIDTH,
    STEP_LIMIT,
    BRACKET_RULES,
    BracketSearch,
    extrapolated_step,
    Outcome,
    SearchError,
    bracket_rule,
    hold_value,
    itp_point,
    itp_step_limit,
    search_span,
)

PS = 1e-12
NS = 1e-9


class Boundary:
    """A pass rule with a smooth figure that saturates away from its boundary, as V(Q) does."""

    def __init__(self, boundary, scale=12 * PS, figure=True, everywhere=None):
        self.boundary = boundary
        self.scale = scale
        self.figure = figure
        self.everywhere = everywhere
        self.calls = []

    def __call__(self, separation):
        self.calls.append(separation)
        if self.everywhere is not None:
            return Outcome(self.everywhere, None)
        passes = separation >= self.boundary
        value = 0.6 * math.tanh((separation - self.boundary) / self.scale) if self.figure else None
        return Outcome(passes, value)


def found(rule, seed=None, width=None):
    return found_by(rule, None, seed, width)


def found_by(rule, name, seed=None, width=None):
    result = BracketSearch(rule, rule=name).find(seed, width)
    assert rule.boundary <= result.value <= rule.boundary + RESOLUTION * (1 + 1e-9)
    assert result.steps == len(rule.calls)
    return result


# finding the boundary

def test_without_seed_starts_from_the_first_bracket():
    rule = Boundary(137.3 * PS)

    result = found(rule)

    assert rule.calls[:2] == list(FIRST_BRACKET)
    assert result.steps <= 2 + STEP_LIMIT


def test_seeded_bracket_is_centred_on_the_seed():
    rule = Boundary(137.3 * PS)

    found(rule, 120 * PS, 100 * PS)

    assert rule.calls[:2] == pytest.approx([70 * PS, 170 * PS])


def test_seeded_bracket_is_the_least_width_by_default():
    rule = Boundary(137.3 * PS)

    found(rule, 137.0 * PS)

    assert rule.calls[:2] == pytest.approx([137.0 * PS - LEAST_WIDTH / 2, 137.0 * PS + LEAST_WIDTH / 2])


def test_written_value_is_the_passing_end():
    rule = Boundary(-42.0 * PS)

    result = found(rule, -40 * PS, 20 * PS)

    assert rule(result.value).passes
    assert result.value - rule.boundary <= RESOLUTION


def test_figure_saves_steps_against_halving():
    with_figure, halving = Boundary(31.7 * PS), Boundary(31.7 * PS, figure=False)

    fast = found(with_figure, 25 * PS, 20 * PS)
    slow = found(halving, 25 * PS, 20 * PS)

    # halving needs ceil(log2(20 / 0.25)) = 7 steps after the two ends
    assert slow.steps == 2 + 7
    assert fast.steps < slow.steps


def test_figure_of_the_wrong_sign_is_not_used():
    assert Outcome(True, -0.1).usable_figure() is None
    assert Outcome(False, 0.1).usable_figure() is None
    assert Outcome(True, math.nan).usable_figure() is None
    assert Outcome(True, 0.1).usable_figure() == 0.1
    assert Outcome(False, -0.1).usable_figure() == -0.1


def test_misleading_figure_still_ends_within_the_step_limit():
    # a figure of the right sign whose size points the wrong way defeats the false position,
    # and the projection onto the halving bound still ends the search in time
    class Misleading(Boundary):
        def __call__(self, separation):
            self.calls.append(separation)
            passes = separation >= self.boundary
            size = 1e-3 / (1 + abs(separation - self.boundary) / PS)
            return Outcome(passes, size if passes else -size * 1e3)

    rule = Misleading(12.34 * PS)

    result = found(rule, 0.0, SEED_WIDTH)

    assert result.steps - result.bracket_steps <= itp_step_limit(SEED_WIDTH)


# brackets

def test_narrow_bracket_that_misses_falls_back_and_finds_the_boundary():
    rule = Boundary(80.0 * PS)

    result = found(rule, 20 * PS, 20 * PS)

    # both ends of 10 to 30 ps fail, so the next end lies the seed width beyond the upper one
    assert rule.calls[:3] == pytest.approx([10 * PS, 30 * PS, 130 * PS])
    assert result.fallback


@pytest.mark.parametrize(("seed", "boundary", "ends"), [
    pytest.param(0.0, 137.3 * PS, [250.0 * PS], id="above"),
    pytest.param(0.0, 1000.0 * PS, [250.0 * PS, 650.0 * PS, 1450.0 * PS], id="far above"),
    pytest.param(800.0 * PS, 137.3 * PS, [550.0 * PS, 150.0 * PS, -650.0 * PS], id="below"),
])
def test_seed_width_bracket_doubles_until_it_holds_the_boundary(seed, boundary, ends):
    rule = Boundary(boundary, figure=False)

    found(rule, seed, SEED_WIDTH)

    # each widening runs one new end, twice the last width beyond the old end
    assert rule.calls[2:2 + len(ends)] == pytest.approx(ends)


def test_boundary_just_inside_the_span_is_found():
    low, high = search_span()
    rule = Boundary(high - 1 * PS)

    found(rule, 0.0)


def test_boundary_just_past_the_span_fails():
    low, high = search_span()
    rule = Boundary(high + 1 * PS)

    with pytest.raises(SearchError, match="no bracket"):
        BracketSearch(rule).find(0.0)
    assert max(rule.calls) == pytest.approx(high)


def test_span_is_the_first_bracket_plus_its_width_on_either_side():
    assert search_span() == pytest.approx((-5.0 * NS, 5.5 * NS))


def test_rule_that_passes_low_and_fails_high_is_refused():
    def rule(separation):
        return Outcome(separation < 0, None)

    with pytest.raises(SearchError, match="not monotonic"):
        BracketSearch(rule).find(0.0)


@pytest.mark.parametrize("everywhere", [True, False])
@pytest.mark.parametrize("seed", [None, 120.0 * PS])
def test_rule_without_a_boundary_fails(everywhere, seed):
    with pytest.raises(SearchError):
        BracketSearch(Boundary(0.0, everywhere=everywhere)).find(seed)


def test_garbled_step_result_fails():
    with pytest.raises(SearchError, match="not an outcome"):
        BracketSearch(lambda separation: True).find(0.0)


# geometric widening from the failing end

@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("widenings", [1, 2, 3, 4])
def test_geometric_rule_widens_from_the_failing_end_by_twice_the_last_width(direction, widenings):
    # Without a figure, each step is twice the last bracket's width: 6, 12, 24 and 48 ps from the
    # 3 ps starting bracket. The boundary lies 0.1 ps past the end that the widening before the last
    # one reached, so the last widening is the first to hold it.
    near_end = direction * LEAST_WIDTH / 2
    reached = [near_end + direction * LEAST_WIDTH * 2 * (2 ** count - 1) for count in range(widenings + 1)]
    rule = Boundary(reached[-2] + direction * 0.1 * PS, figure=False)

    result = found_by(rule, "geometric", 0.0)

    assert rule.calls[2:2 + widenings] == pytest.approx(reached[1:])
    assert result.fallback


@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
def test_seed_width_rule_steps_the_seed_width_at_once(direction):
    rule = Boundary(direction * 6.1 * PS, figure=False)

    found_by(rule, "seed-width", 0.0)

    assert rule.calls[2] == pytest.approx(direction * (LEAST_WIDTH / 2 + SEED_WIDTH))


def test_known_failing_step_above_the_seed_bracket_becomes_its_low_end():
    rule = Boundary(40.0 * PS)
    search = BracketSearch(rule, rule="known-ends")
    search.run(30 * PS)

    result = search.find(0.0)

    # the bracket reaches up from the known failing step, so the seed bracket is never simulated
    assert rule.calls[1] == pytest.approx(30 * PS + LEAST_WIDTH)
    assert rule.boundary <= result.value <= rule.boundary + RESOLUTION * (1 + 1e-9)


def test_known_steps_that_pass_below_a_failing_one_are_refused():
    search = BracketSearch(lambda at: Outcome(at < 0, None), rule="known-ends")
    search.run(-5 * PS)
    search.run(5 * PS)

    with pytest.raises(SearchError, match="not monotonic"):
        search.find(0.0)


def test_rule_in_force_is_chosen_by_name_and_restored():
    with bracket_rule("geometric"):
        assert BracketSearch(Boundary(0.0)).settings == BRACKET_RULES["geometric"]
    assert BracketSearch.rule == ADOPTED_BRACKET_RULE
    with pytest.raises(SearchError, match="no bracket rule 'halving'"):
        BracketSearch(Boundary(0.0), rule="halving")


# widening from the figures of two ends on one side

def test_failing_ends_whose_figures_rise_step_twice_their_reach():
    # the line through (0, -0.4) and (10, -0.3) reaches zero at 40 ps, 30 ps past the upper end
    step = extrapolated_step(0.0, 10 * PS, Outcome(False, -0.4), Outcome(False, -0.3), 100 * PS)

    assert step == pytest.approx(60 * PS)


def test_passing_ends_whose_figures_fall_step_twice_their_reach():
    # the line through (0, 0.3) and (10, 0.4) reaches zero at -30 ps, 30 ps below the lower end
    step = extrapolated_step(0.0, 10 * PS, Outcome(True, 0.3), Outcome(True, 0.4), 100 * PS)

    assert step == pytest.approx(60 * PS)


@pytest.mark.parametrize(("low", "high"), [
    pytest.param(Outcome(False, -0.3), Outcome(False, -0.3), id="flat"),
    pytest.param(Outcome(False, -0.3), Outcome(False, -0.4), id="falling away"),
    pytest.param(Outcome(False, None), Outcome(False, -0.3), id="missing figure"),
])
def test_ends_that_point_nowhere_keep_the_step(low, high):
    assert extrapolated_step(0.0, 10 * PS, low, high, 100 * PS) == 100 * PS


def test_extrapolated_step_is_held_between_its_least_and_the_step():
    near = extrapolated_step(0.0, 10 * PS, Outcome(False, -100.0), Outcome(False, -0.001), 100 * PS)
    far = extrapolated_step(0.0, 10 * PS, Outcome(False, -0.31), Outcome(False, -0.3), 100 * PS)

    assert near == EXTRAPOLATION_LEAST_STEP
    assert far == 100 * PS


# ITP split points

def test_step_limit_of_a_seed_width_bracket():
    # ceil(log2(100 / 0.25)) = 9 halvings, plus one slack step
    assert itp_step_limit(SEED_WIDTH) == 10


def test_first_bracket_fits_the_step_limit():
    assert itp_step_limit(FIRST_BRACKET[1] - FIRST_BRACKET[0]) <= STEP_LIMIT


def test_split_point_without_figures_is_the_middle():
    assert itp_point(0.0, 100 * PS, None, 0.3, 0, 10, 100 * PS) == pytest.approx(50 * PS)
    assert itp_point(0.0, 100 * PS, -0.3, None, 0, 10, 100 * PS) == pytest.approx(50 * PS)


def test_split_point_follows_the_false_position():
    # the straight line through (0, -0.1) and (100, 0.3) crosses zero at 25 ps; the truncation
    # 0.05 * 100 ps moves it 5 ps toward the middle
    point = itp_point(0.0, 100 * PS, -0.1, 0.3, 0, 10, 100 * PS)

    assert point == pytest.approx(30 * PS)


def test_split_point_stays_within_the_halving_bound():
    # on the last allowed step the radius is zero, so the split point is the middle
    point = itp_point(0.0, 0.5 * PS, -0.001, 1.0, 1, 1, 100 * PS)

    assert point == pytest.approx(0.25 * PS)


# hold from two searches

@pytest.mark.parametrize(("still", "written", "searched"), [
    pytest.param(-20.0, -12.5, False, id="still below switching"),
    pytest.param(-12.5, -12.5, False, id="still equal to switching"),
    pytest.param(-3.0, -3.0, True, id="still above switching"),
])
def test_one_still_step_decides_the_second_search(still, written, searched):
    capture = -12.5
    searches = []

    def still_boundary():
        searches.append("still")
        return still

    value, found_capture, found_still = hold_value(lambda: capture, lambda at: at >= still, still_boundary)

    assert value == written
    assert found_capture == capture
    assert (found_still is not None) is searched
    assert searches == (["still"] if searched else [])
