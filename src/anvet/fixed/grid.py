import bisect

import numpy as np

DELAY_BOUND_PCT = 5.0
DELAY_BOUND_PS = 2.0
REFINE_SHARE = 0.5
REFINE_ROUNDS = 3

# test point of a grid cell, as shares of its two intervals; off the centre so that
# equal and opposite curvatures along the two axes do not hide each other
TEST_SHARES = (0.3, 0.55)


class GridError(Exception):
    pass


def bilinear(index_1, index_2, values, x, y):
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise GridError(f"table shape {values.shape} does not match its index ({len(index_1)}, {len(index_2)})")
    if len(index_1) < 2 or len(index_2) < 2:
        raise GridError("a table needs two points on each axis")
    if not (np.all(np.isfinite(index_1)) and np.all(np.isfinite(index_2))):
        raise GridError("table index holds a value that is not a number")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise GridError("table index is not strictly increasing")
    if np.any(~np.isfinite(values)):
        raise GridError("table holds a value that is not a number")

    # outside the grid Liberty readers extrapolate from the end interval
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def allowed_error(reference, share=1.0, bound_pct=DELAY_BOUND_PCT, bound_ps=DELAY_BOUND_PS):
    return share * max(abs(reference) * bound_pct / 100.0, bound_ps * 1e-3)


def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index[:-1], index[1:])]


def worst_miss(misses):
    if not misses:
        return None
    return max(misses, key=lambda miss: miss["excess"])



KNOT_STEPS = 200


def knot(positions, values, steps=KNOT_STEPS):
    """The knot of the continuous two-piece line that fits an edge's points best, or None where the edge
    holds fewer than two interior points besides its ends, since three points fit a two-piece line at
    any knot. The knot is sought on a grid of steps between the first and last interior points."""
    positions, values = np.asarray(positions, dtype=float), np.asarray(values, dtype=float)
    if positions.shape != values.shape:
        raise GridError("an edge needs one value for each position")
    order = np.argsort(positions)
    positions, values = positions[order], values[order]
    if not (np.all(np.isfinite(positions)) and np.all(np.isfinite(values))):
        raise GridError("an edge holds a value that is not a number")
    if np.any(np.diff(positions) <= 0):
        raise GridError("an edge holds the same position twice")
    if len(positions) < 4:
        return None

    # a hinge at each candidate, fitted by least squares
    best = None
    for candidate in np.linspace(positions[1], positions[-2], steps + 1):
        basis = np.column_stack([np.ones_like(positions), positions, np.maximum(positions - candidate, 0.0)])
        coefficients, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
        residual = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(candidate))
    return best[1]


def rounded(value):
    # index values are written with six significant digits, so they are simulated at that value
    return float(f"{value:.6g}")


def cell_test_point(cell):
    x0, x1, y0, y1 = cell
    return x0 + TEST_SHARES[0] * (x1 - x0), y0 + TEST_SHARES[1] * (y1 - y0)


def inside(cell, parent):
    return parent[0] <= cell[0] and cell[1] <= parent[1] and parent[2] <= cell[2] and cell[3] <= parent[3]
