import bisect
import math
import os
import random
from collections import Counter
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..arcs import TableKey, raised_search, search_variants
from ..benches import bench_for
from ..benches.flipflop import side_label
from ..benches.base import (DISTURB_SHARE, PASS_PUSH_OUT, REFERENCE_SEPARATION, MeasureError, Wave, full_ramp,
                            judged)
from ..jobs import KeptSessions, at_point
from ..spice import Session, cell_deck, edge_alter
from . import grid
from .histories import history_named, own_pulse, pulsed, split_side, with_histories
from .prepared import MAXIMUM_STEP, PREPARED_LEAD, initial_conditions, loads_for, settled_state
from .search import RESOLUTION, BracketSearch, Outcome, SearchError, hold_value

NS = 1e-9
PS = 1e-3  # table values are in ns
CHECK_BOUND = 3.0 * PS
RESOLUTION_NS = RESOLUTION / NS

# a step decided at its deadline runs on for this many times the reference output's settling time
DECIDED_MARGIN_SHARE = 2.0

# the print step of a transient rest is its length over this count, and ngspice steps freely within it
REST_STEPS = 200


class ConstraintError(Exception):
    pass


def table_name(table):
    return TableKey(*table).name


def searched_corners(index_1, index_2, values, x, y):
    """The bilinear interpolation of the cell around a point, or None where a corner is NaN."""
    values = np.asarray(values, dtype=float)
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    corners = values[i:i + 2, j:j + 2]
    if np.any(np.isnan(corners)):
        return None
    return grid.bilinear(index_1[i:i + 2], index_2[j:j + 2], corners, x, y)


def side_folder(side):
    return "_".join(f"{pin}{level}" for pin, level in side)


@dataclass
class Seeds:
    """Seeds of a point's searches, with the seeds of each side state where they differ.

    With proof, a table of several side states searches first the state named first (or the first
    listed), and decides each other state by one proof step at the result. With full as well, a
    state that its proof step passed is searched in full too, and its value may not lie above its bound.
    """
    main: tuple = (None, None)
    still: tuple = (None, None)
    by_side: dict = field(default_factory=dict)
    first: tuple | None = None
    proof: bool = False
    full: bool = False

    def for_side(self, side):
        return self.by_side.get(side, self)

    def shifted(self, offset, width=None):
        """The seeds moved by offset, with the main bracket width replaced where one is given."""
        def moved(seeds):
            main = (None if seeds.main[0] is None else seeds.main[0] + offset,
                    seeds.main[1] if width is None else width)
            return Seeds(main, seeds.still)
        found = moved(self)
        found.by_side = {side: moved(seeds) for side, seeds in self.by_side.items()}
        found.first, found.proof, found.full = self.first, self.proof, self.full
        return found


@dataclass
class SideResult:
    """One side state at a point: its searched value, or where its proof step passed, only the bound
    below which its boundary lies. A bound is never a value."""
    value: float | None
    capture: float | None = None
    still: float | None = None
    transients: int = 0
    core_seconds: float = 0.0
    bound: float | None = None
    searches: int = 0
    proof_steps: int = 0
    failed_proof_steps: int = 0


@dataclass
class PointResult:
    """The written value of a point, the largest of its side states, and the governing side's parts."""
    value: float | None
    capture: float | None = None
    still: float | None = None
    searches: int = 0
    transients: int = 0
    fallbacks: int = 0
    within: bool | None = None
    core_seconds: float = 0.0
    sides: dict = field(default_factory=dict)
    governing: tuple | None = None
    proof_steps: int = 0
    failed_proof_steps: int = 0
    audits: int = 0


def separation_times(plan, separation, constrained_ramp, related_ramp):
    # data's midpoint sits `separation` before the clock's midpoint for setup and recovery, after it for
    # hold and removal
    offset = -separation if plan.leads else separation
    half_data, half_clock = constrained_ramp / 2, related_ramp / 2
    clock_mid = max(plan.prepared + plan.gap + half_clock,
                    plan.prepared + plan.gap + half_data - offset)
    data_start = clock_mid + offset - half_data
    clock_start = clock_mid - half_clock
    stop = max(clock_start + related_ramp, data_start + constrained_ramp) + plan.settle
    return clock_start, data_start, stop


def tested_sources(plan, vdd):
    """A source for every input, the clock and the constrained pin ending in their tested edges."""
    parked = {plan.clock: plan.clock_tail, plan.constrained: plan.data_tail}
    return [f"v{pin.lower()} {pin.lower()} 0 {wave.pwl(vdd, parked.get(pin))}" for pin, wave in plan.waves.items()]


def waiting(until):
    """Parameters under which the tested edges wait past the end of a preparing run."""
    ramp = full_ramp(0.1 * NS)
    return {"load": 1e-15, "tc": 2 * until, "td": 2 * until, "rc": ramp, "rd": ramp}


def prepared_state(setting, plan, folder):
    """The state that a plan's preparing edges leave, with its core seconds and ngspice runs.

    A plan with a stored sequence runs it first. Its state then rests at the held levels, by the
    DC operating point that .nodeset draws toward it, or by a transient of setting.rest where that is
    given, and the preparing edges start from there.
    """
    vdd, folder = setting.corner.vdd, Path(folder)
    title = f"{setting.cell} prepared for {plan.kind} ({plan.variant}), {setting.corner.name}"
    sources = tested_sources(plan, vdd)
    seconds, runs = 0.0, 1
    if plan.stored is not None and setting.rest is not None and not setting.rest > 0:
        raise MeasureError(f"{plan.title}: a rest of {setting.rest:g} s cannot rest the stored state")
    if plan.stored is not None:
        stored, seconds = settled_state(setting, tested_sources(replace(plan, waves=plan.stored), vdd),
                                        plan.stored_until, waiting(plan.stored_until),
                                        f"{title}, storing its start value", folder / "stored")
        runs += 1
        if setting.rest is None:
            sources.append(initial_conditions(stored, ".nodeset"))
        else:
            held = replace(plan, waves={pin: Wave(wave.points[0][1]) for pin, wave in plan.waves.items()})
            rested, more = settled_state(setting, tested_sources(held, vdd) + [initial_conditions(stored)],
                                         setting.rest, waiting(setting.rest), f"{title}, resting",
                                         folder / "rested", step=setting.rest / REST_STEPS, maximum_step=None)
            sources.append(initial_conditions(rested))
            seconds += more
            runs += 1
    settled = plan.prepared + plan.gap
    state, more = settled_state(setting, sources, settled, waiting(settled), title, folder)
    return state, seconds + more, runs


class ConstraintSearch:
    """The steps of one search kind, started from the state that the preparing edges leave.

    The preparing edges run once, in their own run, and every step starts from their settled
    state through .ic, stored charge on floating nets included. A step then simulates only the
    tested edges, which makes it several times shorter.
    """

    def __init__(self, setting, plan, folder, overrides=None):
        paths, corner, structure = setting.paths, setting.corner, setting.structure
        self.corner = corner
        folder = Path(folder)
        state, self.prepare_seconds, self.prepare_runs = prepared_state(setting, plan, folder / "prepare")
        self.state = dict(state)

        # a net forced by .ic replaces what the preparing edges left on it
        for node, volts in (overrides or {}).items():
            if node not in state:
                raise MeasureError(f"{plan.title}: {node} is not a net of the prepared state")
            state[node] = volts

        # inputs held at their prepared levels, the tested edges from parameters after a short lead
        self.plan = replace(plan, prepared=0.0, gap=min(plan.gap, PREPARED_LEAD),
                            waves={pin: Wave(wave.level) for pin, wave in plan.waves.items()})
        sources = tested_sources(self.plan, corner.vdd) + [initial_conditions(state)]
        ramp = full_ramp(0.1 * NS)
        clock_start, data_start, _ = separation_times(self.plan, REFERENCE_SEPARATION, ramp, ramp)
        params = {"load": 1e-15, "tc": clock_start, "td": data_start, "rc": ramp, "rd": ramp}
        deck = cell_deck(paths, corner, structure.name, structure.ports, sources, loads_for(structure), params,
                         f"{plan.title}, {corner.name}")
        self.session = Session(paths, folder, deck, name="constraint")
        self.clock_levels = tuple(level * corner.vdd for level in plan.clock_levels)
        self.point = None
        self.reference_ramp = full_ramp(plan.fast_slew)
        self.references = {}
        self.margins = {}

    def use_point(self, constrained_slew, related_slew):
        """Set the slews of the point searched next."""
        self.point = (full_ramp(constrained_slew), full_ramp(related_slew))

    def reference(self):
        # The reference run takes the first kit slew on the data pin, so that all points of a clock slew
        # share it. Across the data slews of the kit grid it moved by 0.07 ps at most (typ_1p20V_25C).
        related_ramp = self.point[1]
        if related_ramp not in self.references:
            point, self.point = self.point, (self.reference_ramp, related_ramp)
            try:
                found = self.step(REFERENCE_SEPARATION)
            finally:
                self.point = point
            if not found["captured"] or found["clock_to_output"] is None or found["settling"] is None:
                raise MeasureError(f"the reference run at {REFERENCE_SEPARATION * 1e9:g} ns did not capture")
            self.references[related_ramp] = found["clock_to_output"]
            self.margins[related_ramp] = DECIDED_MARGIN_SHARE * found["settling"]
        return self.references[related_ramp]

    def decided_margin(self):
        """How long a step runs past its deadline, so that an output crossing half the supply there is
        seen to settle within a tenth of the rail."""
        self.reference()
        return self.margins[self.point[1]]

    def close(self):
        self.session.close()

    @property
    def runs(self):
        return self.session.runs + self.prepare_runs

    @property
    def cpu_seconds(self):
        return self.session.cpu_seconds() + self.prepare_seconds

    def step_measures(self, clock_start, stop, deadline, data_start=None):
        plan, vdd, node = self.plan, self.corner.vdd, self.plan.output.lower()
        watched = clock_start
        if plan.watch_both_edges:
            if data_start is None:
                raise MeasureError(f"{plan.title}: the output is watched from both edges, and no data edge is given")
            watched = min(clock_start, data_start)
        measures = [
            f"meas tran clock_mid when v({plan.clock.lower()})={vdd / 2:.6g} cross=1 td={clock_start:.6e}",
            f"meas tran output_max max v({node}) from={watched:.6e} to={stop:.6e}",
            f"meas tran output_min min v({node}) from={watched:.6e} to={stop:.6e}",
            f"meas tran output_end find v({node}) at={stop - 1e-12:.9e}",
        ]
        if deadline is not None:
            measures.append(f"meas tran output_at find v({node}) at={deadline:.9e}")
        may_fail = ()
        if plan.target_level != plan.start_level:
            direction = "rise" if plan.target_level == 1 else "fall"
            settled = (1 - DISTURB_SHARE) * vdd if plan.target_level == 1 else DISTURB_SHARE * vdd
            measures.append(f"meas tran output_mid when v({node})={vdd / 2:.6g} {direction}=1 td={clock_start:.6e}")
            measures.append(f"meas tran output_settled when v({node})={settled:.6g} {direction}=1 td={clock_start:.6e}")
            may_fail = ("output_mid", "output_settled")
        return measures, may_fail

    def step(self, separation, deadline_after_clock=None, decided_after=None):
        """One transient at a separation. With a deadline after the clock's 50% time the step measures the
        output there, and with decided_after as well it stops that long after the deadline."""
        plan, vdd = self.plan, self.corner.vdd
        if self.point is None:
            raise MeasureError("no point chosen before the step")
        constrained_ramp, related_ramp = self.point
        clock_start, data_start, stop = separation_times(plan, separation, constrained_ramp, related_ramp)
        clock_mid = clock_start + related_ramp / 2
        if deadline_after_clock is not None and decided_after is not None:
            stop = min(stop, clock_mid + deadline_after_clock + decided_after)
        deadline = None
        if deadline_after_clock is not None:
            deadline = clock_mid + deadline_after_clock
            if deadline >= stop - 1e-12:
                raise MeasureError(f"the deadline {deadline:.3e} s lies past the end of the run at {stop:.3e} s")
        measures, may_fail = self.step_measures(clock_start, stop, deadline, data_start)
        step = min(related_ramp, constrained_ramp) / 20
        step = min(max(step, 0.2e-12), 5e-12)
        alters = [edge_alter(f"v{plan.clock.lower()}", clock_start, related_ramp, *self.clock_levels),
                  edge_alter(f"v{plan.constrained.lower()}", data_start, constrained_ramp,
                             plan.old_level * vdd, plan.new_level * vdd)]
        values, missing = self.session.transient(step, stop, measures, may_fail=may_fail, alters=alters,
                                                 temp=self.corner.temp, maximum_step=MAXIMUM_STEP)
        end_level = values["output_end"] / vdd
        captured = (end_level > 1 - DISTURB_SHARE) if plan.target_level == 1 else (end_level < DISTURB_SHARE)
        clock_to_output = settling = None
        if plan.target_level != plan.start_level and "output_mid" not in missing:
            clock_to_output = values["output_mid"] - values["clock_mid"]
            if "output_settled" not in missing:
                settling = values["output_settled"] - values["output_mid"]
        excursion = values["output_max"] if plan.start_level == 0 else vdd - values["output_min"]
        return {"captured": captured, "clock_to_output": clock_to_output, "excursion": excursion,
                "settling": settling, "stop": stop,
                "level_at_deadline": values.get("output_at") if deadline is not None else None}

    def outcome(self, separation):
        if self.plan.rule == "still":
            return Outcome(*judged(self.plan, self.step(separation), None, self.corner.vdd))
        reference = self.reference()
        result = self.step(separation, PASS_PUSH_OUT * reference, self.decided_margin())
        return Outcome(*judged(self.plan, result, reference, self.corner.vdd))

    def passes(self, separation):
        return self.outcome(separation).passes


def predicted_seed(values, index_1, index_2, order, position):
    if position == 0:
        return None
    i, j = order[position]
    k, m = order[position - 1]
    nearest = values[k][m]
    if nearest is None:
        return None

    # extrapolate along the line through the two points before this one
    if k == i:
        n = 2 * m - j
        if 0 <= n < len(index_2) and values[i][n] is not None:
            slope = (nearest - values[i][n]) / (index_2[m] - index_2[n])
            return nearest + slope * (index_2[j] - index_2[m])
    elif k >= 1 and values[k - 1][m] is not None:
        slope = (nearest - values[k - 1][m]) / (index_1[k] - index_1[k - 1])
        return nearest + slope * (index_1[i] - index_1[k])
    return nearest


def snake_order(rows, columns):
    order = []
    for i in range(rows):
        cols = range(columns) if i % 2 == 0 else reversed(range(columns))
        order.extend((i, j) for j in cols)
    return order


# A session that is closed and opened again repeats its preparing run and its reference steps, so a
# worker keeps every session of a cell, about 22 MB each. sg13g2_sdfrbpq_1 needs 36 without
# histories, six setup tables of one variant and six hold tables of two, each in two side states,
# and the pool grows to what a cell's tables, variants, side states and histories need.
SESSIONS = KeptSessions(48)
NEEDED_SESSIONS = {}

# one proved point in this many of each table and round is searched in full as well (DR-38)
AUDIT_SHARE = 20


def close_sessions():
    SESSIONS.close()


def table_sides(setting, table):
    """The side states of a table, each followed by the preparing histories that its run gives it."""
    table = TableKey(*table)
    return with_histories(bench_for(setting.structure).constraint_sides(table), setting, table.name)


def needed_sessions(setting):
    """The sessions of every table, search variant, side state and history of a cell."""
    if setting.key not in NEEDED_SESSIONS:
        tables = bench_for(setting.structure).constraint_tables()
        NEEDED_SESSIONS[setting.key] = sum(len(table_sides(setting, table)) * len(search_variants(table.search))
                                           for table in tables)
    return NEEDED_SESSIONS[setting.key]


def constraint_session(setting, table, variant, folder, side=(), overrides=None):
    """The ngspice session of this process for one search kind, side state and history, kept from one
    point to the next, and whether this call opened it. Overrides, node to volts, force nets by .ic."""
    table = TableKey(*table)
    SESSIONS.kept = max(SESSIONS.kept, needed_sessions(setting))
    forced = tuple(sorted((overrides or {}).items()))
    key = (str(Path(folder).resolve()), setting.key, table, variant, side, forced)

    def open_session():
        levels, name = split_side(side)
        plan = bench_for(setting.structure).constraint_plan(table, variant, setting.fast_slew * NS,
                                                            setting.constraint_settle, levels)
        found = dict(overrides or {})
        if name is not None:
            history = history_named(setting, table.name, levels, name)
            if history.pin is not None:
                plan = (own_pulse if history.own else pulsed)(plan, history.pin)
            found = {**history.overrides(variant), **found}
        folder_name = f"{table.name}_{variant}" + (f"_{side_folder(side)}" if side else "")
        folder_name += "".join(f"_{node.split('.')[-1]}{volts:.4f}" for node, volts in forced)
        return ConstraintSearch(setting, plan, Path(folder) / f"worker_{os.getpid()}" / folder_name, found)
    return SESSIONS.get(key, open_session)


def point_job(setting, table, x, y, seeds, folder, decide=None, open_session=None, sides=None):
    """Search one point of a setup or hold table in every side state and return its result, the
    written value in ns being the largest.

    With decide, a bound in ns, the point is first only tested: where the written value lies
    within that bound of the main seed, no more is simulated and the value stays unknown.
    With seeds.proof, one state is searched and every other is decided by a proof step at its
    result. open_session and sides stand in for the ngspice sessions and the bench's side
    states, as the replay of a refinement rule needs.
    """
    open_session = open_session or constraint_session
    table = TableKey(*table)
    sides = sides or table_sides(setting, table)
    used, searches, started = {}, {}, {}
    counts = Counter()
    by_side = {side: Counter() for side in sides}

    def search(side, variant):
        if (side, variant) not in searches:
            run, opened = open_session(setting, table, variant, folder, side)

            # the preparing run of a session counts for the point that opened it
            run.use_point(x * NS, y * NS)
            used[(side, variant)] = run
            started[(side, variant)] = (0, 0.0) if opened else (run.runs, run.cpu_seconds)
            searches[(side, variant)] = BracketSearch(run.outcome)
        return searches[(side, variant)]

    def guarded(side, variant, action):
        try:
            return action(search(side, variant))
        except (SearchError, MeasureError) as error:
            where = f" with {side_label(side)}" if side else ""
            raise ConstraintError(f"{table.name} ({variant}){where} at constrained slew {x:.6g} ns, "
                                  f"related slew {y:.6g} ns: {error}") from error

    def boundary(side, variant, seed, width, least_width=None, failing=None):
        seed = None if seed is None else seed * NS
        width = None if width is None else width * NS
        options = {} if least_width is None else {"least_width": least_width * NS}
        if failing is not None:
            options["failing"] = failing * NS
        found = guarded(side, variant, lambda run: run.find(seed, width, **options))
        counts["searches"] += 1
        by_side[side]["searches"] += 1
        counts["fallbacks"] += int(found.fallback)
        return found.value / NS

    def passes(side, variant, at):
        return guarded(side, variant, lambda run: run.run(at * NS).passes)

    def proof_step(side, variant, at):
        passed = passes(side, variant, at)
        for where in (counts, by_side[side]):
            where["proof_steps"] += 1
            where["failed_proof_steps"] += int(not passed)
        return passed

    # a search with a second variant writes the later of the two boundaries, as hold does
    variants = search_variants(table.search)
    main_variant, raising_variant = variants[0], variants[1] if len(variants) > 1 else None
    proof = seeds.proof and len(sides) > 1
    lead = seeds.first if seeds.first in sides else sides[0]
    order = [lead] + [side for side in sides if side != lead]

    def decided(centre, bound):
        # one side fails below the bound, and every side passes above it
        if proof:
            likely = order
        else:
            likely = sorted(sides, key=lambda side: -(seeds.for_side(side).main[0] or float("-inf")))
        if not any(not passes(side, main_variant, centre - bound) for side in likely):
            return False
        if not all(passes(side, main_variant, centre + bound) for side in likely):
            return False
        return raising_variant is None or all(passes(side, raising_variant, centre + bound) for side in likely)

    def side_value(side, main, least_width):
        own = seeds.for_side(side)
        main = main or own.main
        if raising_variant is None:
            return SideResult(boundary(side, main_variant, *main, least_width))
        value, capture, still = hold_value(lambda: boundary(side, main_variant, *main, least_width),
                                           lambda at: passes(side, raising_variant, at),
                                           lambda: boundary(side, raising_variant, *own.still))
        return SideResult(value, capture, still)

    def above(side, variant, at):
        # the full search of a state whose proof step failed starts from that step as its failing end
        own = seeds.for_side(side)
        seed = own.main[0] if variant == main_variant else own.still[0]
        width = None if seed is None or seed <= at else 2 * (seed - at)
        return boundary(side, variant, None, width, failing=at)

    def proved(side, at):
        """Decide a state by a proof step at the written result so far: its bound where the step
        passes, its searched value where it fails."""
        if raising_variant is None:
            if proof_step(side, main_variant, at):
                return SideResult(None, bound=at)
            return SideResult(above(side, main_variant, at))

        # both hold rules are stepped, and the output-still rule keeps its own condition
        if proof_step(side, main_variant, at):
            if proof_step(side, raising_variant, at):
                return SideResult(None, bound=at)
            still = above(side, raising_variant, at)
            return SideResult(still, None, still)
        capture = above(side, main_variant, at)
        if passes(side, raising_variant, capture):
            return SideResult(capture, capture, None)
        still = boundary(side, raising_variant, *seeds.for_side(side).still)
        return SideResult(max(capture, still), capture, still)

    def audited(side, bound):
        """The full search of a state that its proof step passed, which may not lie above its bound."""
        found = side_value(side, None, None)
        counts["audits"] += 1
        if found.value > bound + RESOLUTION_NS * (1 + 1e-6):
            raise ConstraintError(f"{table.name} with {side_label(side)} at constrained slew {x:.6g} ns, "
                                  f"related slew {y:.6g} ns is not monotonic: its proof step passed at "
                                  f"{bound * 1e3:.2f} ps, and its full search found {found.value * 1e3:.2f} ps")
        return found

    main, least_width = None, None
    found = {}
    finished = False
    try:
        result = None
        if decide is not None:
            centre = seeds.main[0]
            if decided(centre, decide):
                result = PointResult(None, within=True)
            least_width = 2 * decide
            main = (centre, 2 * decide) if len(sides) == 1 else None
        if result is None:
            if proof:
                found[lead] = side_value(lead, main, least_width)
                for side in order[1:]:
                    written = max(part.value for part in found.values() if part.value is not None)
                    found[side] = proved(side, written)
                    if seeds.full and found[side].value is None:
                        found[side] = audited(side, found[side].bound)
            else:
                for side in sides:
                    found[side] = side_value(side, main, least_width)

            # list order breaks a tie between searched values
            searched = [side for side in sides if found[side].value is not None]
            governing = max(searched, key=lambda side: found[side].value)
            chosen = found[governing]

            # A governing state whose switching rule passed its proof step has no switching hold of its
            # own, and the written table's switching part, which only seeds later searches, takes the
            # largest that was searched.
            capture = chosen.capture
            if capture is None and raising_variant is not None:
                capture = max(found[side].capture for side in sides if found[side].capture is not None)
            result = PointResult(chosen.value, capture, chosen.still, governing=governing)

        # the test decides, since the passing end may lie up to the resolution past the true boundary
        if decide is not None and result.within is None:
            result.within = False
        finished = True
    finally:
        for (side, variant), run in used.items():
            transients = run.runs - started[(side, variant)][0]
            seconds = run.cpu_seconds - started[(side, variant)][1]
            counts["transients"] += transients
            counts["core_seconds"] += seconds
            part = found.setdefault(side, SideResult(None))
            part.transients += transients
            part.core_seconds += seconds

            # a session that a failed point leaves behind is not trusted with the next one
            if not finished:
                SESSIONS.drop(run)
    for side, part in found.items():
        part.searches += by_side[side]["searches"]
        part.proof_steps += by_side[side]["proof_steps"]
        part.failed_proof_steps += by_side[side]["failed_proof_steps"]
    for name in ("searches", "transients", "fallbacks", "core_seconds", "proof_steps", "failed_proof_steps",
                 "audits"):
        setattr(result, name, counts[name])
    result.sides = found
    return result


@dataclass
class ConstraintTable:
    table: tuple
    index_1: list
    index_2: list
    points: dict = field(default_factory=dict)
    extra: dict = field(default_factory=dict)
    rounds: list = field(default_factory=list)
    pending: list = field(default_factory=list)
    sides: list = field(default_factory=lambda: [()])
    start_grid: tuple | None = None

    def __post_init__(self):
        if self.start_grid is None:
            self.start_grid = (list(self.index_1), list(self.index_2))

    @property
    def name(self):
        return table_name(self.table)

    def grid_points(self):
        return [(x, y) for x in self.index_1 for y in self.index_2]

    def values(self, part="value", side=None):
        """The written table, or one side state's searched values with NaN where it holds only a bound."""
        table = np.empty((len(self.index_1), len(self.index_2)))
        for i, x in enumerate(self.index_1):
            for j, y in enumerate(self.index_2):
                result = self.points[(x, y)]
                value = self._part(result if side is None else result.sides[side], part)
                table[i, j] = np.nan if value is None else value
        return table

    def bounds(self, side):
        """One side state's proved bounds, with NaN where it was searched."""
        table = np.full((len(self.index_1), len(self.index_2)), np.nan)
        for i, x in enumerate(self.index_1):
            for j, y in enumerate(self.index_2):
                bound = self.points[(x, y)].sides[side].bound
                if bound is not None:
                    table[i, j] = bound
        return table

    @staticmethod
    def _part(result, part):
        return result.capture if part == "capture" else result.value

    def searched_interpolation(self, x, y, part, side):
        """A side state's own interpolation where the four corners of the cell around the point were
        searched in that state, and None where any holds only a bound."""
        return searched_corners(self.index_1, self.index_2, self.values(part, side), x, y)

    def governing_near(self, x, y, grid_points=None):
        """The state that governs at the grid point nearest to (x, y), list order breaking a tie
        between equally near points, or None before any point was searched."""
        grid_points = self.points if grid_points is None else grid_points
        span_1 = self.index_1[-1] - self.index_1[0]
        span_2 = self.index_2[-1] - self.index_2[0]
        found = []
        for (u, v), result in grid_points.items():
            if result.governing is None or result.governing not in self.sides:
                continue
            distance = ((u - x) / span_1) ** 2 + ((v - y) / span_2) ** 2
            found.append((round(distance, 12), self.sides.index(result.governing)))
        if not found:
            return None
        return self.sides[min(found)[1]]

    def interpolate(self, x, y, part="value", side=None):
        return grid.bilinear(self.index_1, self.index_2, self.values(part, side), x, y)

    def known(self, point):
        return self.points.get(point) or self.extra.get(point)

    def nearest_still(self, x, y, side=None):
        found = []
        for point, result in list(self.points.items()) + list(self.extra.items()):
            part = result if side is None else result.sides.get(side)
            if part is not None and part.still is not None:
                found.append((point, part.still))
        if not found:
            return None
        span_1 = self.index_1[-1] - self.index_1[0]
        span_2 = self.index_2[-1] - self.index_2[0]
        point, value = min(found, key=lambda item: ((item[0][0] - x) / span_1) ** 2 + ((item[0][1] - y) / span_2) ** 2)
        return value

    def seeds(self, x, y):
        part = "capture" if raised_search(self.table[0]) else "value"
        if len(self.sides) == 1:
            return Seeds((self.interpolate(x, y, part), None), (self.nearest_still(x, y), None))

        # Each side state is seeded from its own searched values, and a test decides against the
        # written table. A bound is never a seed, so a state that holds one at a corner of the cell
        # takes the written table's seed, which is the governing state's.
        written = self.interpolate(x, y, part)
        by_side = {}
        for side in self.sides:
            own = self.searched_interpolation(x, y, part, side)
            by_side[side] = Seeds((written if own is None else own, None), (self.nearest_still(x, y, side), None))
        return Seeds((self.interpolate(x, y), None), (None, None), by_side)

    def raised(self, cell):
        x0, x1, y0, y1 = cell
        corners = [self.points[(x, y)] for x in (x0, x1) for y in (y0, y1)]
        parts = [part for result in corners for part in (result.sides.values() if len(self.sides) > 1 else [result])]

        # a state whose switching hold holds only a bound was raised by its output-still search
        return any((part.capture is not None and part.value != part.capture)
                   or (part.capture is None and part.still is not None and part.value is not None)
                   for part in parts)

    def cells(self):
        return [(x0, x1, y0, y1) for x0, x1 in zip(self.index_1, self.index_1[1:])
                for y0, y1 in zip(self.index_2, self.index_2[1:])]


def kit_point(index_1, index_2):
    """The starting grid point at which the kit test compares every side state with the kit's
    typical table, the second value of each axis."""
    return index_1[1], index_2[1]


def drawn_points(points, label):
    """One point in twenty of a table's batch, at least one, drawn with a seed fixed by the label."""
    points = sorted(points)
    if not points:
        return set()
    return set(random.Random(label).sample(points, math.ceil(len(points) / AUDIT_SHARE)))


def planned(table, point, seeds, first, drawn):
    """The seeds of a point of a table of several side states, with its proof step planned."""
    if len(table.sides) < 2:
        return seeds
    full = point in drawn or point == kit_point(*table.start_grid)
    return replace(seeds, first=first, proof=True, full=full)


def grid_job(setting, table, index_1, index_2, folder, open_session=None, sides=None):
    """Search every point of the starting grid in snake order, each side state seeded from its own
    points before it, and the state that governed at the nearest point searched first."""
    table = TableKey(*table)
    sides = sides or table_sides(setting, table)
    main = {side: [[None] * len(index_2) for _ in index_1] for side in sides}
    written = [[None] * len(index_2) for _ in index_1]
    constraint = ConstraintTable(table, list(index_1), list(index_2), sides=list(sides))
    order = snake_order(len(index_1), len(index_2))
    part = "capture" if raised_search(table.search) else "value"
    drawn = drawn_points(constraint.grid_points(), f"{table.name}:0")
    for position, (i, j) in enumerate(order):
        x, y = index_1[i], index_2[j]
        fallback = predicted_seed(written, index_1, index_2, order, position)
        by_side = {}
        for side in sides:
            own = predicted_seed(main[side], index_1, index_2, order, position)
            by_side[side] = Seeds((fallback if own is None else own, None),
                                  (constraint.nearest_still(x, y, None if len(sides) == 1 else side), None))
        seeds = by_side[sides[0]] if len(sides) == 1 else Seeds(by_side=by_side)
        seeds = planned(constraint, (x, y), seeds, constraint.governing_near(x, y), drawn)
        result = at_point(table.name, f"constrained slew {x:.6g} ns, related slew {y:.6g} ns",
                          lambda: point_job(setting, table, x, y, seeds, folder, open_session=open_session,
                                            sides=sides))
        for side in sides:
            found = result if len(sides) == 1 else result.sides[side]
            main[side][i][j] = ConstraintTable._part(found, part)
        written[i][j] = ConstraintTable._part(result, part)
        constraint.points[(x, y)] = result
    return constraint


def recorded_sides(name, entry):
    """Each side state's searched values and proved bounds of a table in a run record, as arrays with
    NaN where the other stands. A point with neither, or with both, is refused by name."""
    sides = entry.get("sides")
    if sides is None:
        return {}
    try:
        index_1, index_2 = ([float(value) for value in axis] for axis in entry["grid"])
    except (KeyError, TypeError, ValueError) as error:
        raise ConstraintError(f"{name}: the run record's grid cannot be read: {error!r}") from None
    if not isinstance(sides, dict):
        raise ConstraintError(f"{name}: the run record's side states are not a table of states")
    shape = (len(index_1), len(index_2))

    def array(label, side, part):
        rows = side.get(part)
        if rows is None and part == "bounds":
            return np.full(shape, np.nan)
        try:
            found = np.array([[np.nan if value is None else float(value) for value in row] for row in rows])
        except (TypeError, ValueError) as error:
            raise ConstraintError(f"{name}: the {part} of side state {label} cannot be read: {error}") from None
        if found.shape != shape:
            raise ConstraintError(f"{name}: the {part} of side state {label} cannot be read: they are "
                                  f"{found.shape[0]} by {found.shape[1] if found.ndim > 1 else 0}, not {shape[0]} "
                                  f"by {shape[1]}")
        return found

    found = {}
    for label, side in sides.items():
        if not isinstance(side, dict) or "values" not in side:
            raise ConstraintError(f"{name}: side state {label} has no values")
        values, bounds = array(label, side, "values"), array(label, side, "bounds")
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2):
                known = (not np.isnan(values[i, j]), not np.isnan(bounds[i, j]))
                if known != (True, False) and known != (False, True):
                    which = "neither a searched value nor a bound" if not any(known) else "both a value and a bound"
                    raise ConstraintError(f"{name}: side state {label} has {which} at constrained slew "
                                          f"{x:.6g} ns, related slew {y:.6g} ns")
        found[label] = (values, bounds)
    return found
