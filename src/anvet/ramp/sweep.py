from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..benches import BenchError, ramp_stimulus
from ..benches.shapes import Plan
from ..corner import PROCESS_PREFIX, extrapolated, temperature_warning
from ..spice import OPTIONS, model_lines, parse_measures, probe_check, render_deck, run_batch
from .edges import ScanError, Vectors, scan

NS = 1e-9
PS = 1e-12
PERIOD = 10 * NS
PERIODS = 200
VMIN = 0.7
VMAX = 1.5
PROCESS = "tt"
SLEW_SHARE = 0.6
STEP = 10 * PS
MAXIMUM_STEP = 1 * NS
CHECK_SHARES = (0.1, 0.5, 0.9)
BOUNDARY_OFFSET = 0.010
AGREEMENT_SHARE = 0.02
AGREEMENT_FLOOR = 2 * PS
FIXED_PERIODS = 3


class SweepError(Exception):
    pass


def find_arc(structure, start, end):
    delay_types = ("rising_edge", "falling_edge", "combinational", "clear", "preset")
    found = [a for a in structure.arcs if a.pin == end and a.related_pin == start and a.timing_type in delay_types]
    if not found:
        listed = sorted({f"{a.related_pin}:{a.pin}" for a in structure.arcs if a.timing_type in delay_types})
        raise SweepError(f"{structure.name} has no delay arc {start}:{end}; its delay arcs are {', '.join(listed)}")
    return found[0]


def plan_for(structure, arc, periods, period, ramp):
    if periods < FIXED_PERIODS:
        raise SweepError(f"a sweep needs at least {FIXED_PERIODS} clock periods, not {periods}")
    try:
        return ramp_stimulus(structure).ramp_plan(structure, arc, periods, period, ramp)
    except BenchError as error:
        raise SweepError(str(error)) from error


@dataclass(frozen=True)
class Setting:
    cell: str
    start: str
    end: str
    process: str = PROCESS
    temp: float = 25.0
    vmin: float = VMIN
    vmax: float = VMAX
    periods: int = PERIODS
    period: float = PERIOD
    load: float | None = None

    @property
    def corner_name(self):
        degrees = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{PROCESS_PREFIX[self.process]}_{degrees}C"

    @property
    def stem(self):
        return f"{self.cell}_{self.start}_{self.end}_{self.corner_name}"

    @property
    def extrapolated(self):
        return extrapolated(self.temp)


def kit_slew_and_load(paths, structure, arc):
    """The first index slew and first index load of the arc's kit table."""
    for table in ("cell_rise", "cell_fall"):
        try:
            slews, loads, _ = kit.kit_table(paths, "typ_1p20V_25C", structure.name, arc.pin, arc.related_pin,
                                            arc.timing_type, table)
            return slews[0] * NS, loads[0]
        except kit.KitError:
            continue
    raise SweepError(f"the kit has no delay table of {arc.related_pin}:{arc.pin} for {structure.name}")


def deck_text(paths, structure, plan, process, temp, load, supply, params="", measures="", control=""):
    ports = kit.subckt_ports(paths.netlist, structure.name)
    sources = []
    for pin, shape in sorted(plan.shapes.items()):
        sources.extend(shape.source(pin.lower()))
    loads = [f"c_{p.name.lower()} {p.name.lower()} 0 {load:.6g}p" for p in structure.outputs]
    return render_deck(
        "sweep.sp",
        title=f"sweep of {structure.name} {plan.reference} to {plan.output}",
        models=model_lines(paths, process),
        netlist=paths.netlist,
        params=params,
        temp=f"{temp:.6g}",
        instance=f"xdut {' '.join(p.lower() for p in ports)} {structure.name}",
        supply=supply,
        sources="\n".join(sources),
        loads="\n".join(loads),
        options=OPTIONS,
        step=f"{STEP:.6g}",
        stop=f"{plan.stop:.9g}",
        maximum_step=f"{MAXIMUM_STEP:.6g}",
        measures=measures,
        control=control,
    )


def ramp_control(temps, reference, output, names):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]

    # reset restores the deck's options, so each temperature is set after it
    for number, (temp, name) in enumerate(zip(temps, names)):
        lines += ["reset", f"option temp={temp:.6g}", "run",
                  f"meas tran anvet_temp_{number} avg v(tprobe)",
                  f"wrdata {name} v(vdd) v({reference.lower()}) v({output.lower()})"]
    lines.append(".endc")
    return "\n".join(lines)


def read_vectors(path, reference, output, supply="vdd"):
    path = Path(path)
    if not path.exists():
        raise ScanError(f"vector file {path} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise ScanError(f"vector file {path} is empty")
    names = lines[0].split()
    wanted = ["time", f"v({supply.lower()})", f"v({reference.lower()})", f"v({output.lower()})"]
    if [n.lower() for n in names] != wanted:
        raise ScanError(f"vector file {path} holds {names}, not {wanted}")
    try:
        table = np.array([[float(v) for v in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ScanError(f"vector file {path} holds a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[1] != 4:
        raise ScanError(f"vector file {path} does not hold four columns on every line")
    return Vectors(*(table[:, k].tolist() for k in range(4)))


def ramp_session(paths, bench, setting, temps, folder):
    """One ngspice process that runs the ramp at each temperature in turn; returns a scan a temperature."""
    names = [f"vectors_{number}.txt" for number in range(len(temps))]
    plan = bench.plan
    control = ramp_control(temps, plan.reference, plan.output, names)
    supply = f"pwl(0 {setting.vmin:.6g} {plan.stop:.9g} {setting.vmax:.6g})"
    deck = deck_text(paths, bench.structure, plan, setting.process, temps[0], bench.load, supply, control=control)
    lines, seconds = run_batch(paths, folder, "ramp", deck)
    values = parse_measures(lines)
    scans = []
    for number, temp in enumerate(temps):
        probe_check(values, temp, f"anvet_temp_{number}")
        vectors = read_vectors(Path(folder) / names[number], plan.reference, plan.output)
        scans.append(scan(vectors, plan.active, plan.period))
    return scans, seconds


def fixed_measures(plan):
    """The last event of each output direction, skipping the first, as .meas lines with the deck's threshold."""
    chosen = {}
    for instant, reference_edge, output_edge in plan.events[1:]:
        chosen[output_edge] = (instant, reference_edge)
    lines = []
    for output_edge, (instant, reference_edge) in sorted(chosen.items()):
        start = instant - plan.period / 4
        lines.append(f".meas tran delay_{output_edge} trig v({plan.reference.lower()}) val='vdd/2' "
                     f"td={start:.6e} {reference_edge}=1 targ v({plan.output.lower()}) val='vdd/2' "
                     f"td={start:.6e} {output_edge}=1")
    lines.append(".meas tran anvet_temp avg v(tprobe)")
    return sorted(chosen), "\n".join(lines)


@dataclass
class FixedRun:
    vdd: float
    delays: dict
    seconds: float

    def works(self, period):
        return all(value is not None and 0 < value <= period for value in self.delays.values())


def fixed_run(paths, structure, setting, short_plan, load, vdd, folder):
    edges, measures = fixed_measures(short_plan)
    deck = deck_text(paths, structure, short_plan, setting.process, setting.temp, load, "{vdd}",
                     params=f".param vdd={vdd:.6g}", measures=measures)
    lines, seconds = run_batch(paths, folder, "fixed", deck)
    values = parse_measures(lines)
    probe_check(values, setting.temp)
    return FixedRun(vdd, {edge: values.get(f"delay_{edge}") for edge in edges}, seconds)


def interpolate(series, supply):
    """The ramp curve, a list of points sorted by supply, read linearly at one supply."""
    if len(series) < 2:
        raise SweepError(f"the ramp curve has {len(series)} points, too few to read at {supply:.4f} V")
    if not series[0].vdd <= supply <= series[-1].vdd:
        raise SweepError(f"{supply:.4f} V lies outside the ramp curve's {series[0].vdd:.4f} V to "
                         f"{series[-1].vdd:.4f} V")
    for low, high in zip(series, series[1:]):
        if low.vdd <= supply <= high.vdd:
            if high.vdd == low.vdd:
                raise SweepError(f"two ramp points share the supply {low.vdd:.4f} V")
            share = (supply - low.vdd) / (high.vdd - low.vdd)
            return low.delay + share * (high.delay - low.delay)
    raise SweepError(f"the ramp curve is not sorted by supply near {supply:.4f} V")


def agreement_bound(fixed):
    return max(AGREEMENT_SHARE * abs(fixed), AGREEMENT_FLOOR)


@dataclass
class Comparison:
    vdd: float
    edge: str
    ramp: float | None
    fixed: float | None
    passed: bool
    note: str = ""

    @property
    def error(self):
        return None if self.ramp is None or self.fixed is None else self.ramp - self.fixed


def compare(scan_result, run, period):
    rows = []
    for edge in sorted(run.delays):
        fixed = run.delays[edge]
        try:
            ramp = interpolate(scan_result.series(edge), run.vdd)
        except SweepError as error:
            rows.append(Comparison(run.vdd, edge, None, fixed, False, str(error)))
            continue
        if fixed is None or not 0 < fixed <= period:
            rows.append(Comparison(run.vdd, edge, ramp, fixed, False, "the fixed run has no output edge"))
            continue
        passed = abs(ramp - fixed) <= agreement_bound(fixed)
        rows.append(Comparison(run.vdd, edge, ramp, fixed, passed))
    return rows


def check_supplies(scan_result, setting):
    low = scan_result.minimum_working_vdd if scan_result.failed_in_span else setting.vmin
    if low is None:
        raise SweepError("the arc worked at no reference edge of the ramp")
    return [low + share * (setting.vmax - low) for share in CHECK_SHARES]


@dataclass
class Result:
    setting: Setting
    plan: Plan
    load: float
    slew: float
    scan: object
    ramp_seconds: float
    comparisons: list = field(default_factory=list)
    boundary: list = field(default_factory=list)
    fixed_seconds: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def quasi_static(self):
        return (not self.problems and all(row.passed for row in self.comparisons)
                and all(ok for _, _, ok in self.boundary))


def quasi_static_check(paths, structure, setting, scan_result, short_plan, load, folder, result):
    folder = Path(folder)
    for number, supply in enumerate(check_supplies(scan_result, setting)):
        run = fixed_run(paths, structure, setting, short_plan, load, supply, folder / f"check_{number}")
        result.fixed_seconds.append(run.seconds)
        result.comparisons.extend(compare(scan_result, run, short_plan.period))

    # the ramp reaches the minimum working supply with the largest lag
    if scan_result.failed_in_span:
        least = scan_result.minimum_working_vdd
        for name, supply, must_work in (("above", least + BOUNDARY_OFFSET, True),
                                        ("below", least - BOUNDARY_OFFSET, False)):
            run = fixed_run(paths, structure, setting, short_plan, load, supply, folder / f"boundary_{name}")
            result.fixed_seconds.append(run.seconds)
            result.boundary.append((supply, run.works(short_plan.period), run.works(short_plan.period) == must_work))


@dataclass
class Bench:
    structure: object
    arc: object
    slew: float
    load: float
    plan: Plan
    short_plan: Plan


def bench_for(paths, setting):
    structure = kit.read_cell(paths, setting.cell)
    arc = find_arc(structure, setting.start, setting.end)
    slew, first_load = kit_slew_and_load(paths, structure, arc)
    load = setting.load if setting.load is not None else first_load
    ramp = slew / SLEW_SHARE
    plan = plan_for(structure, arc, setting.periods, setting.period, ramp)
    short_plan = plan_for(structure, arc, FIXED_PERIODS, setting.period, ramp)
    return Bench(structure, arc, slew, load, plan, short_plan)


def checked(paths, bench, setting, scan_result, seconds, folder):
    result = Result(setting, bench.plan, bench.load, bench.slew, scan_result, seconds)
    try:
        quasi_static_check(paths, bench.structure, setting, scan_result, bench.short_plan, bench.load, folder, result)
    except SweepError as error:
        result.problems.append(str(error))
    return result


def sweep(paths, setting, run_folder):
    bench = bench_for(paths, setting)
    scans, seconds = ramp_session(paths, bench, setting, [setting.temp], Path(run_folder) / "ramp")
    return checked(paths, bench, setting, scans[0], seconds, run_folder)


def picoseconds(value):
    return "none" if value is None else f"{value / PS:.2f}"


def edge_lines(found):
    """Comment lines for the dropped, failed and unpaired edges of a scan."""
    lines = []
    for dropped in found.dropped:
        lines.append(f"# dropped: {dropped.edge} reference edge at {dropped.reference / NS:.4f} ns, "
                     f"{dropped.vdd:.4f} V: {dropped.reason}")
    for failure in found.failures:
        lines.append(f"# failed: {failure.edge} reference edge at {failure.reference / NS:.4f} ns, "
                     f"{failure.vdd:.4f} V: {failure.reason}")
    for output in found.unpaired:
        lines.append(f"# unpaired: {output.edge} output edge at {output.time / NS:.4f} ns")
    return lines


def point_rows(found):
    lines = ["edge,vdd_v,delay_ps,reference_ns,output_ns"]
    for point in sorted(found.points, key=lambda p: p.reference):
        lines.append(f"{point.edge},{point.vdd:.6f},{point.delay / PS:.3f},{point.reference / NS:.6f},"
                     f"{point.output / NS:.6f}")
    return lines


def csv_text(result):
    setting, plan, found = result.setting, result.plan, result.scan
    rate = (setting.vmax - setting.vmin) / plan.stop
    lines = [
        f"# anvet sweep {setting.cell} --arc {setting.start}:{setting.end} --temp {setting.temp:g} "
        f"--process {setting.process} --vmin {setting.vmin:g} --vmax {setting.vmax:g} --periods {setting.periods}",
        f"# arc: {plan.description}",
        f"# ramp: VDD from {setting.vmin:g} V to {setting.vmax:g} V over {plan.stop / NS:g} ns, "
        f"{rate * NS * 1e3:.4f} mV/ns, {rate * plan.period * 1e3:.3f} mV a clock period",
        f"# clock: {setting.periods} periods of {plan.period / NS:g} ns; input 20-80% slew {result.slew / NS:g} ns; "
        f"load {result.load:g} pF on every output",
        f"# transient: step {STEP / PS:g} ps, largest step {MAXIMUM_STEP / NS:g} ns; ramp run "
        f"{result.ramp_seconds:.1f} CPU seconds",
    ]
    if setting.extrapolated:
        lines.append(f"# {temperature_warning(setting.temp)}")
    lines += edge_lines(found)
    if found.failed_in_span and found.minimum_working_vdd is None:
        lines.append("# minimum working VDD: none, no reference edge produced its output")
    elif found.failed_in_span:
        lines.append(f"# minimum working VDD: {found.minimum_working_vdd:.4f} V")
    else:
        lines.append(f"# minimum working VDD: below the span, every reference edge from {setting.vmin:g} V "
                     "produced its output")
    for row in result.comparisons:
        verdict = "agrees" if row.passed else "MISSES"
        bound = picoseconds(agreement_bound(row.fixed)) if row.fixed else "none"
        note = f" ({row.note})" if row.note else ""
        lines.append(f"# quasi-static: {row.edge} at {row.vdd:.4f} V: ramp {picoseconds(row.ramp)} ps, fixed "
                     f"{picoseconds(row.fixed)} ps, error {picoseconds(row.error)} ps, bound {bound} ps, {verdict}{note}")
    for supply, works, passed in result.boundary:
        lines.append(f"# boundary: fixed run at {supply:.4f} V {'works' if works else 'fails'}, "
                     f"{'as expected' if passed else 'MISSES'}")
    if not found.failed_in_span:
        lines.append("# boundary: not run, since no reference edge failed inside the span")
    for problem in result.problems:
        lines.append(f"# quasi-static check could not be judged: {problem}")
    lines.append(f"# quasi-static check: {'passed' if result.quasi_static else 'MISSED, the ramp is not quasi-static'}"
                 f"; fixed runs {sum(result.fixed_seconds):.1f} CPU seconds")
    lines += point_rows(found)
    return "\n".join(lines) + "\n"


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    setting = result.setting
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for edge, colour in (("rise", "tab:red"), ("fall", "tab:blue")):
        series = result.scan.series(edge)
        axes.plot([p.vdd for p in series], [p.delay / PS for p in series], color=colour, label=f"ramp, output {edge}")
        checks = [row for row in result.comparisons if row.edge == edge and row.fixed]
        axes.plot([row.vdd for row in checks], [row.fixed / PS for row in checks], "o", color=colour,
                  markerfacecolor="none", label=f"fixed supply, output {edge}")
    if result.scan.minimum_working_vdd is not None and result.scan.failed_in_span:
        axes.axvline(result.scan.minimum_working_vdd, color="grey", linestyle=":", label="minimum working VDD")
    title = f"{setting.cell} {setting.start} to {setting.end}, {setting.process}, {setting.temp:g} C"
    if not result.quasi_static:
        title += "\nquasi-static check MISSED"
    if setting.extrapolated:
        title += "\nmodel extrapolation"
    axes.set_title(title)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("delay (ps)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def write_outputs(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    csv_path = folder / f"{result.setting.stem}.csv"
    csv_path.write_text(csv_text(result))
    png_path = folder / f"{result.setting.stem}.png"
    plot(result, png_path)
    return csv_path, png_path
