import math
from dataclasses import dataclass, field, replace
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from ..corner import extrapolated, temperature_warning
from . import sweep
from .one_edge import OneEdgeRuns

PS = 1e-12
GRID_STEP = 0.005
BISECTION_WIDTH = 0.005
SECOND_HALF_WIDTH = 0.020
WIDENINGS = 3
FINEST_STEP_MV = Decimal("0.1")
EDGES = ("rise", "fall")
FAILS = None


class InversionError(Exception):
    pass


def temperature_name(temp):
    return f"m{-temp:g}C" if temp < 0 else f"{temp:g}C"


def extrapolation_warnings(temps):
    return [temperature_warning(temp) for temp in temps if extrapolated(temp)]


def pairs_of(temps):
    """The coldest with the hottest, then each adjacent pair, as (cold, hot) without repeats."""
    ordered = sorted(set(temps))
    if len(ordered) < 2:
        raise InversionError("the inversion search needs at least two temperatures")
    found = [(ordered[0], ordered[-1])]
    for cold, hot in zip(ordered, ordered[1:]):
        if (cold, hot) not in found:
            found.append((cold, hot))
    return found


def slowest(delays):
    """The slowest temperatures at one supply: every failing one, or else the one with the largest delay."""
    if not delays:
        raise InversionError("no temperature to pick the slowest from")
    failing = sorted(temp for temp, delay in delays.items() if delay is FAILS)
    if failing:
        return failing
    largest = max(delays.values())
    return sorted(temp for temp, delay in delays.items() if delay == largest)


def grid_between(low, high, step=GRID_STEP):
    first, last = math.ceil(round(low / step, 9)), math.floor(round(high / step, 9))
    if last < first:
        raise InversionError(f"the curves share no supply between {low:.4f} V and {high:.4f} V")
    return [round(k * step, 6) for k in range(first, last + 1)]


def common_grid(scans, edge, step=GRID_STEP):
    """A supply grid on which every temperature's curve either holds a value or has stopped working."""
    starts, ends = {}, {}
    for temp, found in scans.items():
        series = found.series(edge)
        if len(series) < 2:
            raise InversionError(f"the {edge} curve at {temp:g} C has {len(series)} points, too few for a grid")
        starts[temp], ends[temp] = series[0].vdd, series[-1].vdd
    working_everywhere = [starts[t] for t, found in scans.items() if not found.failed_in_span]
    low = max(working_everywhere) if working_everywhere else min(starts.values())
    return grid_between(low, min(ends.values()), step)


def delay_at(found, edge, vdd):
    """A curve read at one supply, or FAILS below the edge's lowest point above every failure."""
    series = found.series(edge)
    if found.failed_in_span:
        if found.minimum_working_vdd is None:
            return FAILS
        working = [point for point in series if point.vdd >= found.minimum_working_vdd]
        if not working or vdd < working[0].vdd:
            return FAILS
        series = working
    return sweep.interpolate(series, vdd)


def crossings(grid, cold, hot):
    """Supplies where hot minus cold changes sign, found by linear interpolation between grid points.

    cold and hot hold a delay or FAILS at each grid supply. Returns the crossings as (supply, slope in
    s/V) and, where there is none, the side on which the hot curve is faster.
    """
    if not (len(grid) == len(cold) == len(hot)):
        raise InversionError("the grid and the two curves differ in length")
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise InversionError("the grid does not rise at every point")
    points = [(v, h - c) for v, c, h in zip(grid, cold, hot) if c is not FAILS and h is not FAILS]
    if len(points) < 2:
        raise InversionError("the two curves work together at fewer than two supplies")

    found = []
    last = None
    zeros = []
    for vdd, difference in points:
        if difference == 0:
            zeros.append((vdd, difference))
            continue
        if last is not None and (last[1] < 0) != (difference < 0):
            if zeros:
                at = (zeros[0][0] + zeros[-1][0]) / 2
            else:
                at = last[0] + (vdd - last[0]) * last[1] / (last[1] - difference)
            found.append((at, (difference - last[1]) / (vdd - last[0])))
        last, zeros = (vdd, difference), []

    side = None
    if not found:
        signs = {difference < 0 for _, difference in points if difference != 0}
        if signs == {True}:
            side = "hot faster over the whole common span"
        elif signs == {False}:
            side = "hot slower over the whole common span"
        else:
            side = "the curves are equal over the whole common span"
    return found, side


@dataclass
class InversionSupply:
    cold: float
    hot: float
    edge: str
    ramp: float | None
    bracket: tuple | None = None
    fixed: float | None = None
    side: str | None = None
    note: str = ""
    steps: int = 0
    second: float | None = None
    second_bracket: tuple | None = None
    second_steps: int = 0
    widenings: int = 0
    sensitivity: float | None = None
    second_sensitivity: float | None = None

    @property
    def confirmed(self):
        return self.ramp is None or (self.fixed is not None and self.second is not None)


def bracket_half_width(cold_delay, hot_delay, slope):
    """The quasi-static bound of both curves, as a supply distance on the difference's slope."""
    bound = sweep.agreement_bound(cold_delay) + sweep.agreement_bound(hot_delay)
    if slope == 0:
        return math.inf
    return bound / abs(slope)


def merged(brackets):
    """Brackets that overlap, merged, each with the ramp estimates inside it."""
    out = []
    for low, high, estimate in sorted(brackets):
        if out and low <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], high), out[-1][2] + [estimate])
        else:
            out.append((low, high, [estimate]))
    return out


def bisect(difference, low, high, width=BISECTION_WIDTH):
    """The supply where difference(v) changes sign between low and high, to within width.

    The bracket is halved until it is width wide at most, and the straight line through the
    differences at its two ends gives the supply, or its middle where an end failed at one temperature.
    """
    at_low, at_high = difference(low), difference(high)
    if at_low is None or at_high is None:
        raise InversionError(f"a fixed run failed at both temperatures at {low:.4f} V or {high:.4f} V")
    if at_low == 0:
        return low, 0
    if at_high == 0:
        return high, 0
    if (at_low > 0) == (at_high > 0):
        return None, 0
    # a bracket of a power of two widths must not take one more step for the rounding of its ends
    limit = max(0, math.ceil(math.log2((high - low) / width) - 1e-9))
    steps = 0
    while high - low > width * (1 + 1e-9) and steps < limit:
        middle = (low + high) / 2
        at_middle = difference(middle)
        steps += 1
        if at_middle is None:
            raise InversionError(f"a fixed run failed at both temperatures at {middle:.4f} V")
        if at_middle == 0:
            return middle, steps
        if (at_middle > 0) == (at_low > 0):
            low, at_low = middle, at_middle
        else:
            high, at_high = middle, at_middle
    if math.isinf(at_low) or math.isinf(at_high):
        return (low + high) / 2, steps
    return low + (high - low) * at_low / (at_low - at_high), steps


def second_bisection(difference, first, floor, ceiling, width=BISECTION_WIDTH):
    """The crossing of a second history, bisected from a bracket around the first history's supply.

    A bracket without a sign change is doubled about the first supply, at most WIDENINGS times, within
    floor and ceiling. Returns the supply or None, the bisection steps, the widenings and the last bracket.
    """
    half = SECOND_HALF_WIDTH
    for widening in range(WIDENINGS + 1):
        low, high = max(floor, first - half), min(ceiling, first + half)
        value, steps = bisect(difference, low, high, width)
        if value is not None:
            return value, steps, widening, (low, high)
        half *= 2
    return None, 0, WIDENINGS, (low, high)


def recorded(difference, samples):
    """difference, with each value it gives kept in samples by supply."""
    def at(vdd):
        samples[vdd] = difference(vdd)
        return samples[vdd]
    return at


def sensitivity(samples, at):
    """Millivolts of supply per picosecond of cold less hot delay, on the nearest samples either side of at.

    samples hold hot less cold delay by supply, as the bisection reads it.
    """
    finite = {vdd: value for vdd, value in samples.items() if value is not None and not math.isinf(value)}
    below = [vdd for vdd in finite if vdd < at]
    above = [vdd for vdd in finite if vdd > at]
    if not below or not above:
        return None
    low, high = max(below), min(above)
    change = finite[low] - finite[high]
    if change == 0:
        return None
    return (high - low) * 1e3 / (change / PS)


def rounding_step(difference):
    """The decimal place of a supply difference's leading digit in millivolts, never below 0.1 mV."""
    millivolts = Decimal(f"{abs(difference) * 1e3:.6f}")
    if millivolts == 0:
        return FINEST_STEP_MV
    return max(Decimal(1).scaleb(millivolts.adjusted()), FINEST_STEP_MV)


def reported_supply(first, second):
    """The mean of two histories' inversion supplies, rounded to the decimal place of their difference.

    Returns the reported supply, the difference and the step, all in volts. Either order of the two
    supplies gives the same three values.
    """
    if first is None or second is None:
        raise InversionError("an inversion supply is reported only with both histories")
    difference = abs(first - second)
    step = rounding_step(difference)
    mean = Decimal(f"{(first + second) / 2 * 1e3:.6f}")
    rounded = (mean / step).quantize(Decimal(1), ROUND_HALF_UP) * step
    return float(rounded) / 1e3, difference, float(step) / 1e3


class FixedRuns:
    """Fixed-supply runs of the short deck, kept by temperature and supply."""

    def __init__(self, paths, bench, setting, folder):
        self.paths, self.bench, self.setting, self.folder = paths, bench, setting, Path(folder)
        self.runs = {}
        self.seconds = 0.0

    def delay(self, temp, vdd, edge):
        key = (temp, round(vdd, 6))
        if key not in self.runs:
            folder = self.folder / f"{temperature_name(temp)}_{vdd:.4f}V"
            run = sweep.fixed_run(self.paths, self.bench.structure, replace(self.setting, temp=temp),
                                  self.bench.short_plan, self.bench.load, vdd, folder)
            self.runs[key] = run
            self.seconds += run.seconds
        value = self.runs[key].delays.get(edge)
        if value is None or not 0 < value <= self.bench.short_plan.period:
            return math.inf
        return value

    def difference(self, cold, hot, edge):
        return difference_of(self.delay, cold, hot, edge)


def difference_of(delay, cold, hot, edge):
    """Hot less cold delay at a supply, infinite where one temperature fails and None where both do."""
    def at(vdd):
        cold_delay, hot_delay = delay(cold, vdd, edge), delay(hot, vdd, edge)
        if math.isinf(cold_delay) and math.isinf(hot_delay):
            return None
        if math.isinf(hot_delay):
            return math.inf
        if math.isinf(cold_delay):
            return -math.inf
        return hot_delay - cold_delay
    return at


@dataclass
class Inversion:
    setting: object
    temps: list
    results: dict
    grids: dict
    tables: dict
    supplies: list = field(default_factory=list)
    ramp_seconds: float = 0.0
    fixed_seconds: float = 0.0
    one_edge_seconds: float = 0.0
    one_edge_description: str = ""

    @property
    def quasi_static(self):
        return all(result.quasi_static for result in self.results.values())

    @property
    def confirmed(self):
        return all(supply.confirmed for supply in self.supplies)


def value_between(grid, values, vdd):
    for v0, v1, d0, d1 in zip(grid, grid[1:], values, values[1:]):
        if v0 <= vdd <= v1 and d0 is not FAILS and d1 is not FAILS:
            return d0 + (vdd - v0) / (v1 - v0) * (d1 - d0)
    raise InversionError(f"no working curve segment holds {vdd:.4f} V")


def search(grid, curves, cold, hot, edge):
    """The ramp's crossings of one pair and one edge, each with its bracket, or the side without one."""
    found, side = crossings(grid, curves[cold], curves[hot])
    if not found:
        return [InversionSupply(cold, hot, edge, None, side=side)], []
    brackets = []
    for estimate, slope in found:
        cold_delay = value_between(grid, curves[cold], estimate)
        hot_delay = value_between(grid, curves[hot], estimate)
        half = bracket_half_width(cold_delay, hot_delay, slope)
        working = [v for v, c, h in zip(grid, curves[cold], curves[hot]) if c is not FAILS and h is not FAILS]
        brackets.append((max(working[0], estimate - half), min(working[-1], estimate + half), estimate))
    return [], merged(brackets)


def confirm(fixed, one_edge, cold, hot, edge, brackets, span):
    supplies = []
    for low, high, estimates in brackets:
        supply = InversionSupply(cold, hot, edge, sum(estimates) / len(estimates), (low, high))
        supplies.append(supply)
        if len(estimates) > 1:
            supply.note = f"{len(estimates)} ramp crossings share this bracket"
        samples = {}
        supply.fixed, supply.steps = bisect(recorded(fixed.difference(cold, hot, edge), samples), low, high)
        if supply.fixed is None:
            supply.note = (supply.note + "; " if supply.note else "") + "no sign change inside the bracket"
            continue
        supply.sensitivity = sensitivity(samples, supply.fixed)

        # second history
        samples = {}
        found = second_bisection(recorded(difference_of(one_edge.delay, cold, hot, edge), samples), supply.fixed, *span)
        supply.second, supply.second_steps, supply.widenings, supply.second_bracket = found
        if supply.second is None:
            supply.note = (supply.note + "; " if supply.note else "") + (
                f"no sign change on the one-edge deck after {WIDENINGS} widenings")
            continue
        supply.second_sensitivity = sensitivity(samples, supply.second)
    return supplies


def invert(paths, setting, temps, run_folder):
    run_folder = Path(run_folder)
    bench = sweep.bench_for(paths, setting)
    scans, seconds = sweep.ramp_session(paths, bench, setting, temps, run_folder / "ramp")
    results = {}
    for temp, found in zip(temps, scans):
        results[temp] = sweep.checked(paths, bench, replace(setting, temp=temp), found, seconds / len(temps),
                                      run_folder / f"check_{temperature_name(temp)}")
    inversion = Inversion(setting, list(temps), results, {}, {}, ramp_seconds=seconds)
    inversion.fixed_seconds = sum(sum(r.fixed_seconds) for r in results.values())
    if not inversion.quasi_static:
        return inversion

    fixed = FixedRuns(paths, bench, setting, run_folder / "inversion")
    one_edge = OneEdgeRuns(paths, bench, setting, run_folder / "one_edge")
    inversion.one_edge_description = one_edge.plan.description
    by_temp = {temp: result.scan for temp, result in results.items()}
    try:
        for edge in EDGES:
            grid = common_grid(by_temp, edge)
            curves = {temp: [delay_at(found, edge, v) for v in grid] for temp, found in by_temp.items()}
            inversion.grids[edge], inversion.tables[edge] = grid, curves
            for cold, hot in pairs_of(temps):
                unbracketed, brackets = search(grid, curves, cold, hot, edge)
                inversion.supplies += unbracketed + confirm(fixed, one_edge, cold, hot, edge, brackets,
                                                            (setting.vmin, setting.vmax))
    finally:
        one_edge.close()
    inversion.fixed_seconds += fixed.seconds
    inversion.one_edge_seconds = one_edge.seconds
    return inversion


def worst_rows(inversion):
    rows = []
    for edge in EDGES:
        grid, curves = inversion.grids.get(edge, []), inversion.tables.get(edge, {})
        for number, vdd in enumerate(grid):
            delays = {temp: curves[temp][number] for temp in inversion.temps}
            rows.append((vdd, edge, slowest(delays), delays))
    return rows


def millivolts_per_picosecond(value):
    return "unknown" if value is None else f"{value:.1f}"


def supply_text(supply):
    pair = f"{supply.cold:g} C and {supply.hot:g} C, {supply.edge}"
    if supply.ramp is None:
        return f"{pair}: no crossing, {supply.side}"
    bracket = f"bracket {supply.bracket[0]:.4f} V to {supply.bracket[1]:.4f} V"
    if supply.fixed is None:
        return f"{pair}: ramp {supply.ramp:.4f} V, NOT CONFIRMED, {supply.note} ({bracket})"
    first = (f"sweep's deck {supply.fixed:.4f} V ({bracket}, {supply.steps} bisection steps, sensitivity "
             f"{millivolts_per_picosecond(supply.sensitivity)} mV/ps)")
    second_bracket = f"{supply.second_bracket[0]:.4f} V to {supply.second_bracket[1]:.4f} V"
    if supply.second is None:
        return (f"{pair}: NOT CONFIRMED, {supply.note}; {first}, one-edge deck without a crossing from "
                f"{second_bracket}, ramp {supply.ramp:.4f} V")
    reported, difference, step = reported_supply(supply.fixed, supply.second)
    places = max(0, -Decimal(f"{step:.6g}").as_tuple().exponent)
    note = f", {supply.note}" if supply.note else ""
    return (f"{pair}: {reported:.{places}f} V to {step * 1e3:g} mV, the histories {difference * 1e3:.1f} mV apart; "
            f"{first}, one-edge deck {supply.second:.4f} V (bracket {second_bracket} after {supply.widenings} "
            f"widenings, {supply.second_steps} bisection steps, sensitivity "
            f"{millivolts_per_picosecond(supply.second_sensitivity)} mV/ps), ramp {supply.ramp:.4f} V{note}")


def csv_text(inversion):
    setting = inversion.setting
    temps = ",".join(f"{t:g}" for t in inversion.temps)
    first = inversion.results[inversion.temps[0]]
    lines = [f"# anvet invert {setting.cell} --arc {setting.start}:{setting.end} --temps {temps} "
             f"--process {setting.process} --vmin {setting.vmin:g} --vmax {setting.vmax:g} --periods {setting.periods}",
             f"# arc: {first.plan.description}",
             f"# one ngspice session ran the ramp at each temperature in {inversion.ramp_seconds:.1f} CPU seconds; "
             f"fixed runs took {inversion.fixed_seconds:.1f} CPU seconds",
             f"# one-edge deck: {inversion.one_edge_description or 'not run'}; its runs took "
             f"{inversion.one_edge_seconds:.1f} CPU seconds",
             "# sensitivity: mV of supply per ps of cold less hot delay, from the two runs nearest the crossing"]
    lines += [f"# {warning}" for warning in extrapolation_warnings(inversion.temps)]
    for temp in inversion.temps:
        result = inversion.results[temp]
        found = result.scan
        least = "below the span" if not found.failed_in_span else (
            "none" if found.minimum_working_vdd is None else f"{found.minimum_working_vdd:.4f} V")
        lines.append(f"# {temp:g} C: {len(found.points)} points, {len(found.dropped)} dropped, "
                     f"{len(found.failures)} failed, minimum working VDD {least}, quasi-static check "
                     f"{'passed' if result.quasi_static else 'MISSED'}")
        for row in result.comparisons:
            if not row.passed:
                lines.append(f"# {temp:g} C quasi-static miss: {row.edge} at {row.vdd:.4f} V ramp "
                             f"{sweep.picoseconds(row.ramp)} ps fixed {sweep.picoseconds(row.fixed)} ps {row.note}".rstrip())
        for problem in result.problems:
            lines.append(f"# {temp:g} C quasi-static check could not be judged: {problem}")
    if not inversion.quasi_static:
        lines.append("# inversion search not run, since a sweep is not quasi-static")
    for supply in inversion.supplies:
        lines.append(f"# inversion supply: {supply_text(supply)}")
    lines.append("temp_c,edge,vdd_v,delay_ps,reference_ns,output_ns")
    for temp in inversion.temps:
        for point in sorted(inversion.results[temp].scan.points, key=lambda p: p.reference):
            lines.append(f"{temp:g},{point.edge},{point.vdd:.6f},{point.delay / PS:.3f},"
                         f"{point.reference / sweep.NS:.6f},{point.output / sweep.NS:.6f}")
    return "\n".join(lines) + "\n"


def worst_text(inversion):
    names = [temperature_name(t) for t in inversion.temps]
    lines = [f"# {warning}" for warning in extrapolation_warnings(inversion.temps)]
    lines.append("vdd_v,edge,slowest_c," + ",".join(f"delay_{name}_ps" for name in names))
    for vdd, edge, worst, delays in worst_rows(inversion):
        values = ["fails" if delays[t] is FAILS else f"{delays[t] / PS:.3f}" for t in inversion.temps]
        lines.append(f"{vdd:.3f},{edge},{' '.join(f'{t:g}' for t in worst)}," + ",".join(values))
    return "\n".join(lines) + "\n"


def plot(inversion, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    setting = inversion.setting
    figure, panels = pyplot.subplots(1, 2, figsize=(11, 4.5), sharey=True)
    for axes, edge in zip(panels, EDGES):
        for temp in inversion.temps:
            series = inversion.results[temp].scan.series(edge)
            label = f"{temp:g} C" + (" (extrapolated)" if extrapolated(temp) else "")
            axes.plot([p.vdd for p in series], [p.delay / PS for p in series], label=label)
        for supply in inversion.supplies:
            if supply.edge == edge and supply.fixed is not None:
                axes.axvline(supply.fixed, color="grey", linestyle=":")
            if supply.edge == edge and supply.second is not None:
                axes.axvline(supply.second, color="grey", linestyle="--")
        pairs = [f"{s.cold:g} C and {s.hot:g} C: {s.fixed:.4f} V and {s.second:.4f} V" for s in inversion.supplies
                 if s.edge == edge and s.fixed is not None and s.second is not None]
        if pairs:
            lines = ["crossings on the sweep's deck and the one-edge deck"] + pairs
            axes.text(0.2, 0.97, "\n".join(lines), transform=axes.transAxes, fontsize=8, verticalalignment="top",
                      bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85})
        axes.set_title(f"output {edge}")
        axes.set_xlabel("VDD (V)")
        axes.grid(True, alpha=0.3)
        axes.legend()
    panels[0].set_ylabel("delay (ps)")
    title = (f"{setting.cell} {setting.start} to {setting.end}, {setting.process}, inversion supplies "
             "on the sweep's deck dotted, on the one-edge deck dashed")
    if not inversion.quasi_static:
        title += ", quasi-static check MISSED"
    if not inversion.confirmed:
        title += ", a crossing NOT CONFIRMED"
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def stem(setting):
    return f"{setting.cell}_{setting.start}_{setting.end}_{setting.corner_name.split('_')[0]}"


def write_outputs(inversion, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = stem(inversion.setting)
    paths = (folder / f"{name}.csv", folder / f"{name}_worst.csv", folder / f"{name}.png")
    paths[0].write_text(csv_text(inversion))
    paths[1].write_text(worst_text(inversion))
    plot(inversion, paths[2])
    return paths
