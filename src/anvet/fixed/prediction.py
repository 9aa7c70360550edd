import numpy as np
from scipy.interpolate import PchipInterpolator

from ..arcs import raised_search
from . import grid
from .constraints import Seeds
from .search import LEAST_WIDTH, SEED_WIDTH

NS = 1e-9

# A bracket sized from a test's miss spans this many times the miss, centred on the prediction.
MISS_WIDTHS = 2.0


def side_part(table, result, side, bounded=False):
    """One side state's searched value at a point, or None where it was not searched there.

    With bounded, a state that was proved there takes the written value, which its bound equals and
    its own value lies below. A hold's main search finds the output-switching boundary, which the
    output-still search may raise, so a hold is predicted from its switching values, as its seeds are.
    """
    if result is None or result.value is None:
        return None
    found = result.sides.get(side) if result.sides else result
    if found is None or found.value is None:
        if not bounded:
            return None
        found = result
    return found.capture if raised_search(table.table[0]) and found.capture is not None else found.value


def filled(index_1, index_2, values, bounds):
    """A side state's values on a grid with each point that it holds only a bound at filled in from
    its own searched values along both axes, straight lines through the nearest two on each side
    or beyond the last two, and never above the bound.

    The fill keeps a state's own surface across a fold, where the other state governs and the
    written value lies above it.
    """
    values = np.array(values, dtype=float)
    guesses = [np.full(values.shape, np.nan) for _ in range(2)]
    for axis, index in ((0, index_1), (1, index_2)):
        lines = values if axis == 0 else values.T
        found = guesses[axis] if axis == 0 else guesses[axis].T
        for line, guess in zip(lines.T, found.T):
            known = ~np.isnan(line)
            if known.sum() < 2:
                continue
            at, known_values = np.asarray(index)[known], line[known]
            for place in np.flatnonzero(~known):
                below = np.flatnonzero(at < index[place])[-2:]
                above = np.flatnonzero(at > index[place])[:2]
                pair = [below[-1], above[0]] if len(below) and len(above) else (below if len(below) == 2 else above)
                if len(pair) < 2:
                    continue
                (a, b), (u, v) = at[list(pair)], known_values[list(pair)]
                guess[place] = u + (v - u) * (index[place] - a) / (b - a)
    stacked = np.stack(guesses)
    counts = np.sum(~np.isnan(stacked), axis=0)
    guess = np.where(counts > 0, np.nansum(stacked, axis=0) / np.maximum(counts, 1), np.nan)
    holes = np.isnan(values)
    values[holes] = np.where(np.isnan(guess[holes]), bounds[holes], np.minimum(guess[holes], bounds[holes]))
    return values


class Surface:
    """A side state's values on a grid, interpolated by monotone cubics along each axis in turn, with
    the two orders averaged so that neither axis comes first.

    A monotone cubic does not overshoot at a bend, where a cubic spline through the four points of a
    starting grid swings between them.
    """

    def __init__(self, index_1, index_2, values):
        self.index_1 = np.asarray(index_1, dtype=float)
        self.index_2 = np.asarray(index_2, dtype=float)
        values = np.asarray(values, dtype=float)
        self.along_1 = PchipInterpolator(self.index_1, values, axis=0)
        self.along_2 = PchipInterpolator(self.index_2, values, axis=1)

    def __call__(self, x, y):
        first = PchipInterpolator(self.index_2, self.along_1(x))(y)
        second = PchipInterpolator(self.index_1, self.along_2(y))(x)
        return float(first + second) / 2


class Prediction:
    """A side state's predicted value anywhere in a table: its surface on the grid as it stood, bent
    along every interval whose middle was searched by the misses measured there.

    A miss is interpolated along the middle's line and scaled as a parabola to the place inside the
    interval, as the interval's edge would bend. A new grid point takes the bends of the new index
    values that it lies on, and a test point those of both intervals around it.
    """

    def __init__(self, table, side, index_1, index_2):
        self.table = table
        self.side = side
        self.index = (list(index_1), list(index_2))
        points = [[table.points.get((x, y)) for y in index_2] for x in index_1]
        values = [[side_part(table, point, side) for point in row] for row in points]
        bounds = [[side_part(table, point, side, bounded=True) for point in row] for row in points]
        self.surface = None
        if all(bound is not None for row in bounds for bound in row):
            values = np.array([[np.nan if value is None else value for value in row] for row in values])
            self.surface = Surface(index_1, index_2, filled(index_1, index_2, values, np.array(bounds, dtype=float)))
        self.bends = {}

    def bend(self, axis, start, end):
        """The misses against the surface measured on the middle line of an interval, as positions along
        the line and misses, or None where none was measured."""
        key = (axis, start, end)
        if key not in self.bends:
            middle = grid.rounded((start + end) / 2)
            other = self.index[1 - axis]
            found = []
            for point, result in list(self.table.points.items()) + list(self.table.extra.items()):
                value = side_part(self.table, result, self.side)
                if point[axis] == middle and point[1 - axis] in other and value is not None:
                    found.append((point[1 - axis], value - self.surface(*point)))
            self.bends[key] = sorted(found) or None
        return self.bends[key]

    def __call__(self, x, y):
        """The predicted value in ns, or None where a grid point holds no written value."""
        if self.surface is None:
            return None
        value = self.surface(x, y)
        point = (x, y)
        for axis in (0, 1):
            index = self.index[axis]
            at = point[axis]
            if at <= index[0] or at >= index[-1] or at in index:
                continue
            place = int(np.searchsorted(index, at))
            start, end = index[place - 1], index[place]
            found = self.bend(axis, start, end)
            if found:
                share = (at - start) / (end - start)
                positions, misses = zip(*found)
                value += 4 * share * (1 - share) * float(np.interp(point[1 - axis], positions, misses))
        return value


def predictions(table):
    """The prediction of every side state of a table on its grid as it stands."""
    return {side: Prediction(table, side, table.index_1, table.index_2) for side in table.sides}


def test_misses(table, found):
    """How far each side state's interpolation missed at the test of each missed cell, in ns. A state
    that the test proved and did not search is measured by the written value, which bounds it."""
    misses = {}
    for side in table.sides:
        values = [[side_part(table, table.points.get((x, y)), side, bounded=True) for y in table.index_2]
                  for x in table.index_1]
        if any(part is None for row in values for part in row):
            continue
        for miss in found:
            value = side_part(table, table.known(miss["point"]), side, bounded=True)
            if value is not None:
                line = grid.bilinear(table.index_1, table.index_2, values, *miss["point"])
                misses.setdefault(miss["cell"], {})[side] = abs(value - line)
    return misses


def holds(cell, point):
    return grid.inside((point[0], point[0], point[1], point[1]), cell)


def crosses(cell, point):
    """Whether a cell holds the point or spans it on either axis, as for a point of a new line through it."""
    x, y = point
    return holds(cell, point) or cell[0] < x < cell[1] or cell[2] < y < cell[3]


def miss_width(point, side, misses):
    """A bracket width from the largest miss of the tests whose cells the point lies in or on a line
    through, or None, the least width, where it lies on no such line.

    A new line's bend is measured only at the middles of the missed cells that it crosses, and is
    carried along the line from there, so a point far along it is as uncertain as the point inside.
    """
    found = [by_side[side] for cell, by_side in misses.items() if side in by_side and crosses(cell, point)]
    if not found:
        return None
    return min(max(MISS_WIDTHS * max(found), LEAST_WIDTH / NS), SEED_WIDTH / NS)


def widened(table, point, seeds, misses):
    """The seeds with each side state's main bracket sized from the misses of the tests around the point."""
    if len(table.sides) == 1:
        return Seeds((seeds.main[0], miss_width(point, table.sides[0], misses)), seeds.still, seeds.by_side)
    for side in table.sides:
        own = seeds.for_side(side)
        seeds.by_side[side] = Seeds((own.main[0], miss_width(point, side, misses)), own.still)
    return seeds


def predicted_seeds(table, point, predicted, test=False):
    """The seeds of a point, each side state's main search from its own prediction.

    A test keeps the table's interpolation as the centre that it decides against, and with a single
    side state its search runs from there, so only the order of several states' steps and their
    searches move.
    """
    seeds = table.seeds(*point)
    for side, prediction in predicted.items():
        guess = prediction(*point)
        own = seeds.for_side(side)
        if guess is None or (test and len(table.sides) == 1):
            continue
        moved = Seeds((guess, None), own.still)
        if len(table.sides) == 1:
            moved.by_side = seeds.by_side
            return moved
        seeds.by_side[side] = moved
    return seeds
