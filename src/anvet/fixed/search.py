import math
from collections import Counter
from contextlib import contextmanager
from dataclasses import dataclass, field

NS = 1e-9
PS = 1e-12
RESOLUTION = 0.25 * PS
SEED_WIDTH = 100 * PS
LEAST_WIDTH = 3 * PS
EXTRAPOLATION_LEAST_STEP = 2 * PS
FIRST_BRACKET = (-1.5 * NS, 2.0 * NS)
STEP_LIMIT = 16

# ITP settings of Oliveira and Takahashi: kappa1 as a share of the starting width, kappa2 and n0
TRUNCATION_SHARE = 0.05
TRUNCATION_POWER = 2.0
SLACK_STEPS = 1


# Bracket rules by name. The seed-width rule steps a narrow bracket that missed by the 100 ps seed
# width from its failing end and then doubles. The geometric rule doubles from the missed bracket's
# own width, so a near miss gives a narrow bracket. With known ends, a step that the same search
# already ran, such as the test's step at the centre plus or minus the bound or a failed proof
# step, replaces the end of the starting bracket that it lies inside or beyond. Known ends replayed
# cheapest on runs D and F by 1.7%, and seed-width stays in force until the samples are made again
# with it (method, section Replay).
BRACKET_RULES = {"seed-width": {"geometric": False, "known_ends": False},
                 "geometric": {"geometric": True, "known_ends": False},
                 "known-ends": {"geometric": False, "known_ends": True},
                 "geometric-known-ends": {"geometric": True, "known_ends": True}}
ADOPTED_BRACKET_RULE = "seed-width"


class SearchError(Exception):
    pass


@dataclass
class Outcome:
    passes: bool
    figure: float | None = None

    def usable_figure(self):
        # a figure whose sign disagrees with the pass rule cannot place a split point
        if self.figure is None or not math.isfinite(self.figure):
            return None
        if self.passes != (self.figure > 0):
            return None
        return self.figure


@dataclass
class Boundary:
    value: float
    steps: int
    bracket_steps: int
    fallback: bool
    history: list = field(default_factory=list)


def search_span():
    width = FIRST_BRACKET[1] - FIRST_BRACKET[0]
    return FIRST_BRACKET[0] - width, FIRST_BRACKET[1] + width


def itp_step_limit(width, resolution=RESOLUTION):
    return max(math.ceil(math.log2(width / resolution)), 0) + SLACK_STEPS


def itp_point(low, high, figure_low, figure_high, step, limit, first_width, resolution=RESOLUTION):
    middle = (low + high) / 2
    if figure_low is None or figure_high is None:
        return middle
    width = high - low
    radius = resolution / 2 * 2 ** (limit - step) - width / 2
    false_position = (high * figure_low - low * figure_high) / (figure_low - figure_high)
    direction = math.copysign(1.0, middle - false_position)
    truncation = TRUNCATION_SHARE * first_width * (width / first_width) ** TRUNCATION_POWER
    if truncation <= abs(middle - false_position):
        point = false_position + direction * truncation
    else:
        point = middle
    if abs(point - middle) > radius:
        point = middle - direction * radius
    return point


def extrapolated_step(low, high, low_outcome, high_outcome, step):
    """Shorten a widening step to reach just past where the two ends' figures extend to zero.

    Both ends lie on one side of the boundary. Where their figures rise toward it, the straight line
    through them crosses zero beyond the nearer end, and the new end goes twice that far out, which
    a figure that flattens away from the boundary only moves further.
    """
    figure_low, figure_high = low_outcome.usable_figure(), high_outcome.usable_figure()
    if figure_low is None or figure_high is None or figure_high == figure_low:
        return step
    crossing = low - figure_low * (high - low) / (figure_high - figure_low)
    reach = crossing - high if not high_outcome.passes else low - crossing
    if reach <= 0:
        return step
    return min(max(2 * reach, EXTRAPOLATION_LEAST_STEP), step)


class BracketSearch:
    """Finds the least passing separation of a pass rule that fails below its boundary and passes above.

    rule names one of BRACKET_RULES. Without one, the search takes the rule in force, which is the
    adopted one unless a replay chose another with bracket_rule.
    """

    rule = ADOPTED_BRACKET_RULE

    # the steps that searches run themselves, counted only where a replay asks for them
    tally = None

    def __init__(self, evaluate, resolution=RESOLUTION, rule=None):
        self.evaluate = evaluate
        self.resolution = resolution
        self.history = []
        self.outcomes = {}
        rule = rule or self.rule
        if rule not in BRACKET_RULES:
            raise SearchError(f"no bracket rule {rule!r}, only {', '.join(BRACKET_RULES)}")
        self.settings = BRACKET_RULES[rule]

    def run(self, at):
        # a separation already simulated in this search is not simulated again
        if at in self.outcomes:
            return self.outcomes[at]
        outcome = self.evaluate(at)
        if not isinstance(outcome, Outcome):
            raise SearchError(f"the step at {at / PS:.2f} ps returned {outcome!r}, not an outcome")
        self.history.append((at, outcome.passes, outcome.figure))
        self.outcomes[at] = outcome
        return outcome

    def known_ends(self, low, high):
        """The starting bracket moved onto the steps already run: the highest failing step and the lowest
        passing one, where they lie inside it or within the resolution of its ends, and the whole
        bracket shifted where one lies beyond it.

        A test's step at the centre less the bound and a seed bracket's low end are computed apart and
        may differ by a rounding error, which would otherwise run the same step twice or leave a
        bracket of no width.
        """
        failing = [at for at, outcome in self.outcomes.items() if not outcome.passes]
        passing = [at for at, outcome in self.outcomes.items() if outcome.passes]
        highest_failing = max(failing, default=None)
        lowest_passing = min(passing, default=None)
        if None not in (highest_failing, lowest_passing) and highest_failing >= lowest_passing:
            raise SearchError(f"the step passes at {lowest_passing / PS:.1f} ps and fails at "
                              f"{highest_failing / PS:.1f} ps, so the pass rule is not monotonic there")
        width, near = high - low, self.resolution
        if highest_failing is not None and highest_failing >= high - near:
            return highest_failing, highest_failing + width
        if lowest_passing is not None and lowest_passing <= low + near:
            return lowest_passing - width, lowest_passing
        if highest_failing is not None and highest_failing >= low - near:
            low = highest_failing
        if lowest_passing is not None and lowest_passing <= high + near:
            high = lowest_passing
        return low, high

    def bracket(self, seed, width, least_width=LEAST_WIDTH, failing=None):
        span_low, span_high = search_span()
        if failing is not None:
            # a separation known to fail is the low end, and the bracket reaches up from it
            width = min(max(width or least_width, least_width), SEED_WIDTH)
            low, high = failing, failing + width
            fallback = width < SEED_WIDTH
        elif seed is None:
            low, high = FIRST_BRACKET
            fallback = False
        else:
            width = min(max(width or least_width, least_width), SEED_WIDTH)
            low, high = seed - width / 2, seed + width / 2
            fallback = width < SEED_WIDTH
        if seed is not None or failing is not None:
            low, high = self.known_ends(low, high) if self.settings["known_ends"] else (low, high)
        low_outcome, high_outcome = self.run(low), self.run(high)
        fell_back = False

        while low_outcome.passes or not high_outcome.passes:
            if low_outcome.passes and not high_outcome.passes:
                raise SearchError(f"the step passes at {low / PS:.1f} ps and fails at {high / PS:.1f} ps, "
                                  "so the pass rule is not monotonic there")

            # a narrow bracket that misses falls back to the seed width, or to twice its own, then doubles
            step = max(2 * (high - low), least_width)
            if fallback:
                fallback, fell_back = False, True
                if not self.settings["geometric"]:
                    step = SEED_WIDTH
            step = extrapolated_step(low, high, low_outcome, high_outcome, step)
            if low_outcome.passes:
                if low <= span_low:
                    break
                low, high, high_outcome = max(low - step, span_low), low, low_outcome
                low_outcome = self.run(low)
            else:
                if high >= span_high:
                    break
                low, high, low_outcome = high, min(high + step, span_high), high_outcome
                high_outcome = self.run(high)

        if low_outcome.passes or not high_outcome.passes:
            raise SearchError(f"no bracket with a failing and a passing end inside {span_low / PS:.0f} ps to "
                              f"{span_high / PS:.0f} ps (last {low / PS:.1f} ps to {high / PS:.1f} ps)")
        return low, high, low_outcome, high_outcome, fell_back

    def find(self, seed=None, width=None, least_width=LEAST_WIDTH, failing=None):
        before = len(self.history)
        low, high, low_outcome, high_outcome, fell_back = self.bracket(seed, width, least_width, failing)
        bracket_steps = len(self.history)
        first_width = high - low
        limit = itp_step_limit(first_width, self.resolution)
        if limit > STEP_LIMIT:
            raise SearchError(f"a {first_width / PS:.1f} ps bracket needs up to {limit} steps, "
                              f"more than the limit of {STEP_LIMIT}")
        figure_low, figure_high = low_outcome.usable_figure(), high_outcome.usable_figure()
        step = 0

        # the last halving may leave the width a rounding error above the resolution
        while high - low > self.resolution * (1 + 1e-9):
            if step >= limit:
                raise SearchError(f"bracket still {(high - low) / PS:.3f} ps wide after {limit} steps")
            at = itp_point(low, high, figure_low, figure_high, step, limit, first_width, self.resolution)
            outcome = self.run(at)
            if outcome.passes:
                high, figure_high = at, outcome.usable_figure()
            else:
                low, figure_low = at, outcome.usable_figure()
            step += 1
        if BracketSearch.tally is not None:
            BracketSearch.tally["searches"] += 1
            BracketSearch.tally["transients"] += len(self.history) - before
        return Boundary(high, len(self.history), bracket_steps, fell_back, list(self.history))


def hold_value(capture_boundary, still_step, still_boundary):
    """Return the written hold with the switching and output-still results, None where a search did not run.

    The output-still boundary can lie above the switching one only where one still step at the
    switching result fails, because both rules pass for every separation above their boundary.
    """
    capture = capture_boundary()
    if still_step(capture):
        return capture, capture, None
    still = still_boundary()
    return max(capture, still), capture, still


@contextmanager
def bracket_rule(name):
    """Run every search started inside the block by the bracket rule name, as a replay compares them."""
    if name not in BRACKET_RULES:
        raise SearchError(f"no bracket rule {name!r}, only {', '.join(BRACKET_RULES)}")
    kept, BracketSearch.rule = BracketSearch.rule, name
    try:
        yield
    finally:
        BracketSearch.rule = kept


@contextmanager
def search_steps():
    """Count the searches inside the block and the steps that they ran themselves, leaving out the
    steps of tests and proof steps that a search takes up as ends of its bracket."""
    kept, BracketSearch.tally = BracketSearch.tally, Counter()
    try:
        yield BracketSearch.tally
    finally:
        BracketSearch.tally = kept
