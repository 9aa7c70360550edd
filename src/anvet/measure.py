from dataclasses import dataclass, field
from pathlib import Path

from .arcs import flipflop_roles
from .kit import internal_nodes
from .search import Outcome
from .spice import Session, cell_deck, edge_alter

NS = 1e-9
SLEW_SHARE = 0.6
PREPARE_GAP = 1.0 * NS
PASS_PUSH_OUT = 1.10
DISTURB_SHARE = 0.10
REFERENCE_SEPARATION = 2.0 * NS
MAXIMUM_STEP = 50e-12
LEAST_WINDOW_SHARE = 0.25
PREPARED_LEAD = 0.2 * NS
WINDOW_MARGIN = 1.25

# a step decided at its deadline runs on for this many times the reference output's settling time
DECIDED_MARGIN_SHARE = 2.0
WINDOW_TRIES = 4


class MeasureError(Exception):
    pass


def full_ramp(slew):
    return slew / SLEW_SHARE


class Wave:
    def __init__(self, level):
        self.level = level
        self.points = [(0.0, level)]

    def move(self, start, level, ramp):
        if level == self.level:
            return False
        if start < self.points[-1][0]:
            raise MeasureError(f"edge at {start} s comes before the previous one")
        self.points.append((start, self.level))
        self.points.append((start + ramp, level))
        self.level = level
        return True

    def pwl(self, vdd, symbolic=None):
        parts = []
        for time, level in self.points:
            parts.append(f"{time:.6e} {level * vdd:.6g}")
        if symbolic:
            parts.extend(symbolic)
        return "pwl(" + " ".join(parts) + ")"


def edge_name(level):
    return "rise" if level == 1 else "fall"


@dataclass
class DelayEvent:
    """One measured edge and the preparing edges that lead the cell into its state."""
    pin: str
    level: int
    waves: dict
    prepared: float
    outputs: list
    side: dict = field(default_factory=dict)

    def lead(self):
        """How long every other input has been still when the state is read."""
        last = max(wave.points[-1][0] for wave in self.waves.values())
        return self.prepared - last


def flipflop_delay_events(structure, fast_slew, gap):
    roles = flipflop_roles(structure)
    fast = full_ramp(fast_slew)
    inactive_clock = 0 if roles.clock_edge == "rise" else 1
    active_clock = 1 - inactive_clock
    clock_type = "rising_edge" if roles.clock_edge == "rise" else "falling_edge"

    # every event starts in clear, or in preset where the cell has no clear
    start_pin, start_level, start_q = roles.clear, roles.clear_level, 0
    if start_pin is None:
        start_pin, start_level, start_q = roles.preset, roles.preset_level, 1
    if start_pin is None:
        raise MeasureError(f"{structure.name} has no clear or preset to start from a known state")

    def outputs_for(q_level, arc_type, related, inverted_type=None):
        found = []
        for output in roles.true_outputs:
            found.append((output, edge_name(q_level), (output, related, arc_type)))
        for output in roles.inverted_outputs:
            found.append((output, edge_name(1 - q_level), (output, related, inverted_type or arc_type)))
        return found

    events = []

    def add(moves, pin, level, outputs, side=None):
        waves = {p.name: Wave(0) for p in structure.inputs}
        for asynchronous, active in ((roles.clear, roles.clear_level), (roles.preset, roles.preset_level)):
            if asynchronous:
                waves[asynchronous] = Wave(1 - active)
        waves[roles.clock] = Wave(inactive_clock)
        waves[start_pin] = Wave(start_level)
        now = PREPARE_GAP
        for moved, moved_level in [(start_pin, 1 - start_level)] + moves:
            if waves[moved].move(now, moved_level, fast):
                now += fast + gap
        if waves[pin].level == level:
            raise MeasureError(f"{pin} already rests at {level} before its measured edge")

        # the state is read once every input has been still for the reference separation
        event = DelayEvent(pin, level, waves, now - gap + REFERENCE_SEPARATION, outputs, dict(side or {}))
        check_lead(event)
        events.append(event)

    # clock to output, both edges; a clock pulse first sets the output opposite to the captured value
    for captured in (1 - start_q, start_q):
        moves = [(roles.data, captured)]
        if captured == start_q:
            moves = [(roles.data, 1 - captured), (roles.clock, active_clock), (roles.clock, inactive_clock)] + moves
        add(moves, roles.clock, active_clock, outputs_for(captured, clock_type, roles.clock))

    # asynchronous pins under every side state
    for pin, level, arc_type, q_after, other in (
            (roles.clear, roles.clear_level, "clear", 0, "preset"),
            (roles.preset, roles.preset_level, "preset", 1, "clear")):
        if pin is None:
            continue
        for clock_level, data_level in ((active_clock, 1 - q_after), (active_clock, q_after),
                                        (inactive_clock, 1 - q_after), (inactive_clock, q_after)):
            moves = [(roles.data, 1 - q_after), (roles.clock, active_clock), (roles.clock, inactive_clock),
                     (roles.clock, clock_level), (roles.data, data_level)]
            add(moves, pin, level, outputs_for(q_after, arc_type, pin, other),
                {roles.clock: clock_level, roles.data: data_level})
    return events


def check_lead(event):
    if event.lead() < REFERENCE_SEPARATION * (1 - 1e-9):
        raise MeasureError(f"the inputs are still for {event.lead() * 1e9:.3f} ns before {event.pin} is measured, "
                           f"less than the reference separation of {REFERENCE_SEPARATION * 1e9:g} ns")


def event_measures(event, vdd, low_share, high_share):
    lines = [f"meas tran ref when v({event.pin.lower()})={vdd * 0.5:.6g} {edge_name(event.level)}=1"]
    for output, edge, _ in event.outputs:
        node = output.lower()
        for suffix, share in (("mid", 0.5), ("low", low_share), ("high", high_share)):
            lines.append(f"meas tran {node}_{suffix} when v({node})={vdd * share:.6g} {edge}=1")
    return lines


def read_event(event, values, start):
    """The delay and transition of each output, and the time from the edge's start to the last crossing."""
    results, finish = [], 0.0
    for output, edge, arc in event.outputs:
        node = output.lower()
        times = {suffix: values[f"{node}_{suffix}"] for suffix in ("mid", "low", "high")}
        finish = max(finish, max(times.values()) - start)
        results.append({"arc": arc, "edge": edge, "delay": times["mid"] - values["ref"],
                        "transition": abs(times["high"] - times["low"]), "side": event.side})
    return results, finish


def slowest(results):
    tables = {}
    for result in results:
        key = (result["arc"], result["edge"])
        best = tables.get(key)
        if best is None:
            tables[key] = dict(result)
            continue
        best["delay"] = max(best["delay"], result["delay"])
        best["transition"] = max(best["transition"], result["transition"])
    return tables


def loads_for(structure, load):
    return [f"cload_{p.name.lower()} {p.name.lower()} 0 {{load}}" for p in structure.outputs]


def settled_state(paths, corner, structure, sources, settled, params, title, folder):
    """Run the preparing edges once and read every net of the cell when they have settled."""
    deck = cell_deck(paths, corner, structure.name, structure.ports, sources, loads_for(structure, None), params, title)
    nodes = [f"xdut.{node}" for node in internal_nodes(paths.netlist, structure.name)]
    nodes += [pin.name.lower() for pin in structure.outputs]
    measures = [f"meas tran state_{k} find v({node}) at={settled - 1e-12:.9e}" for k, node in enumerate(nodes)]
    with Session(paths, folder, deck, name="prepare") as session:
        values, _ = session.transient(5e-12, settled, measures, temp=corner.temp, maximum_step=MAXIMUM_STEP)
        seconds = session.cpu_seconds()
    return {node: values[f"state_{k}"] for k, node in enumerate(nodes)}, seconds


def initial_conditions(state):
    return ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in state.items())


def delay_event_state(paths, corner, structure, event, folder):
    sources = [f"v{pin.lower()} {pin.lower()} 0 {wave.pwl(corner.vdd)}" for pin, wave in event.waves.items()]
    return settled_state(paths, corner, structure, sources, event.prepared, {"load": 1e-15},
                         f"{structure.name} prepared for {event.pin} {edge_name(event.level)}, {corner.name}", folder)


class DelaySession:
    """Transients of one measured edge, each started from the state that its preparing edges leave.

    Every other input rests at its prepared level from the start, so the measured edge follows a
    settled cell whatever its slew and load, and a transient holds only that edge and its window.
    """

    def __init__(self, paths, corner, structure, event, state, folder, thresholds):
        self.corner, self.event, self.thresholds = corner, event, thresholds
        sources = []
        for pin, wave in event.waves.items():
            level = wave.level * corner.vdd
            if pin == event.pin:
                final = event.level * corner.vdd
                sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {level:.6g} {{t0}} {level:.6g} "
                               f"{{t0+ramp}} {final:.6g})")
            else:
                sources.append(f"v{pin.lower()} {pin.lower()} 0 {level:.6g}")
        sources.append(initial_conditions(state))
        params = {"load": 1e-15, "t0": PREPARED_LEAD, "ramp": full_ramp(0.1 * NS)}
        deck = cell_deck(paths, corner, structure.name, structure.ports, sources, loads_for(structure, None), params,
                         f"{structure.name} delay from {event.pin} {edge_name(event.level)}, {corner.name}")
        self.session = Session(paths, folder, deck, name="delay")
        self.loads = [line.split()[0] for line in loads_for(structure, None)]
        self.levels = (event.waves[event.pin].level * corner.vdd, event.level * corner.vdd)
        self.measures = event_measures(event, corner.vdd, *thresholds)
        self.outputs = tuple(line.split()[2] for line in self.measures[1:])

    @property
    def runs(self):
        return self.session.runs

    @property
    def cpu_seconds(self):
        return self.session.cpu_seconds()

    def close(self):
        self.session.close()

    def run(self, slew, load, window):
        """The results of one transient, or None where an output had not finished inside the window,
        which starts with the edge."""
        ramp = full_ramp(slew)
        stop = PREPARED_LEAD + max(window, ramp)
        step = min(ramp / 20, 5e-12)
        alters = [f"alter {load_name} {load:.9g}" for load_name in self.loads]
        alters.append(edge_alter(f"v{self.event.pin.lower()}", PREPARED_LEAD, ramp, *self.levels))
        values, missing = self.session.transient(step, stop, self.measures, may_fail=self.outputs, alters=alters,
                                                 temp=self.corner.temp, maximum_step=MAXIMUM_STEP)
        if missing:
            return None
        return read_event(self.event, values, PREPARED_LEAD)


def delay_windows(loads, first_window, measure_load, tries=WINDOW_TRIES):
    """Measure each load in rising order, each window sized from the finishing times of the loads before it.

    measure_load(load, window) returns the results and the finishing time after the edge starts, or
    None where the output had not finished. A window that proves short is doubled, up to tries runs.
    Loads are in any unit, and the finishing times in seconds.
    """
    out, finished = {}, []
    for load in sorted(loads):
        if len(finished) >= 2:
            (load_1, time_1), (load_2, time_2) = finished[-2:]
            predicted = time_2 + (time_2 - time_1) * (load - load_2) / (load_2 - load_1)
            window = WINDOW_MARGIN * max(predicted, time_2)
        elif finished:
            last_load, last_time = finished[-1]
            window = WINDOW_MARGIN * last_time * (max(load / last_load, 1.0) if last_load > 0 else 1.0)
        else:
            window = first_window
        for _ in range(tries):
            found = measure_load(load, window)
            if found is not None:
                break
            window *= 2
        else:
            raise MeasureError(f"the output had not finished {window / 2 * 1e9:.3g} ns after the edge at load "
                               f"{load:.6g}, after {tries} runs")
        results, finish = found
        out[load] = results
        finished.append((load, finish))
    return out


def flipflop_constraint_plan(structure, kind, data_edge, variant, fast_slew, settle):
    roles = flipflop_roles(structure)
    inactive_clock = 0 if roles.clock_edge == "rise" else 1
    new_level = 1 if data_edge == "rise" else 0
    old_level = 1 - new_level
    fast = full_ramp(fast_slew)
    gap = settle / 3

    # the capture variant of hold starts the output at the new level, so that the clock
    # edge must flip it back to the old data while the data is already moving
    start_q = old_level if variant == "still" else new_level
    waves = {pin.name: Wave(0) for pin in structure.inputs}
    waves[roles.clock] = Wave(inactive_clock)
    if roles.clear:
        waves[roles.clear] = Wave(roles.clear_level)
    if roles.preset:
        waves[roles.preset] = Wave(1 - roles.preset_level)
    now = gap
    if roles.clear:
        waves[roles.clear].move(now, 1 - roles.clear_level, fast)
        now += fast + gap
    # a clock pulse sets the output unless the clear already left it at its start level
    pulse = [(roles.data, start_q), (roles.clock, 1 - inactive_clock), (roles.clock, inactive_clock)]
    if roles.clear and start_q == 0:
        pulse = []
    for pin, level in pulse + [(roles.data, old_level)]:
        if waves[pin].move(now, level, fast):
            now += fast + gap
    prepared = now

    # the tested edges take their times and ramps from parameters, so one deck serves every point
    vdd_symbol = "{vdd}"
    clock_levels = (inactive_clock, 1 - inactive_clock)
    clock_tail = [f"{{tc}} {vdd_symbol if clock_levels[0] else 0}",
                  f"{{tc+rc}} {vdd_symbol if clock_levels[1] else 0}"]
    data_tail = [f"{{td}} {vdd_symbol if old_level else 0}",
                 f"{{td+rd}} {vdd_symbol if new_level else 0}"]
    return {
        "roles": roles, "waves": waves, "prepared": prepared, "clock_tail": clock_tail,
        "data_tail": data_tail, "kind": kind, "variant": variant, "new_level": new_level,
        "old_level": old_level, "settle": settle, "gap": gap, "fast_slew": fast_slew,
    }


def separation_times(plan, separation, constrained_ramp, related_ramp):
    # data's midpoint sits `separation` before the clock's midpoint for setup, after it for hold
    offset = -separation if plan["kind"] == "setup" else separation
    half_data, half_clock = constrained_ramp / 2, related_ramp / 2
    clock_mid = max(plan["prepared"] + plan["gap"] + half_clock,
                    plan["prepared"] + plan["gap"] + half_data - offset)
    data_start = clock_mid + offset - half_data
    clock_start = clock_mid - half_clock
    stop = max(clock_start + related_ramp, data_start + constrained_ramp) + plan["settle"]
    return clock_start, data_start, stop


def setup_passes(captured, clock_to_output, reference):
    return bool(captured) and clock_to_output is not None and clock_to_output <= PASS_PUSH_OUT * reference


def hold_still_passes(excursion, vdd):
    return excursion is not None and excursion <= DISTURB_SHARE * vdd


def capture_figure(level_at_deadline, target, vdd):
    # positive once the output has crossed half the supply toward its target by the deadline
    if level_at_deadline is None:
        return None
    return (level_at_deadline - vdd / 2) if target == 1 else (vdd / 2 - level_at_deadline)


def still_figure(excursion, vdd):
    if excursion is None:
        return None
    return DISTURB_SHARE * vdd - excursion


def prepared_state(paths, corner, structure, plan, folder):
    roles = plan["roles"]
    parked = {roles.clock: plan["clock_tail"], roles.data: plan["data_tail"]}
    sources = [f"v{pin.lower()} {pin.lower()} 0 {wave.pwl(corner.vdd, parked.get(pin))}"
               for pin, wave in plan["waves"].items()]
    settled = plan["prepared"] + plan["gap"]
    ramp = full_ramp(0.1 * NS)

    # the tested edges wait past the end of this run
    params = {"load": 1e-15, "tc": 2 * settled, "td": 2 * settled, "rc": ramp, "rd": ramp}
    return settled_state(paths, corner, structure, sources, settled, params,
                         f"{structure.name} prepared for {plan['kind']} ({plan['variant']}), {corner.name}", folder)


class ConstraintSearch:
    """The steps of one search kind, started from the state that the preparing edges leave.

    The preparing edges run once, in their own run, and every step starts from their settled
    state through .ic, stored charge on floating nets included. A step then simulates only the
    tested edges, which makes it several times shorter.
    """

    def __init__(self, paths, corner, structure, plan, folder, thresholds):
        self.corner, self.structure = corner, structure
        roles = plan["roles"]
        self.output = (roles.true_outputs or roles.inverted_outputs)[0]
        self.output_inverted = not roles.true_outputs
        folder = Path(folder)
        state, self.prepare_seconds = prepared_state(paths, corner, structure, plan, folder / "prepare")
        self.prepare_runs = 1

        # inputs held at their prepared levels, the tested edges from parameters after a short lead
        self.plan = dict(plan, prepared=0.0, gap=min(plan["gap"], PREPARED_LEAD),
                         waves={pin: Wave(wave.level) for pin, wave in plan["waves"].items()})
        sources = []
        for pin, wave in self.plan["waves"].items():
            tail = None
            if pin == roles.clock:
                tail = plan["clock_tail"]
            elif pin == roles.data:
                tail = plan["data_tail"]
            sources.append(f"v{pin.lower()} {pin.lower()} 0 {wave.pwl(corner.vdd, tail)}")
        sources.append(initial_conditions(state))
        ramp = full_ramp(0.1 * NS)
        clock_start, data_start, _ = separation_times(self.plan, REFERENCE_SEPARATION, ramp, ramp)
        params = {"load": 1e-15, "tc": clock_start, "td": data_start, "rc": ramp, "rd": ramp}
        deck = cell_deck(paths, corner, structure.name, structure.ports, sources, loads_for(structure, None), params,
                         f"{structure.name} {plan['kind']} of {roles.data} {edge_name(plan['new_level'])}, {corner.name}")
        self.session = Session(paths, folder, deck, name="constraint")
        inactive_clock = 0 if roles.clock_edge == "rise" else 1
        self.clock_levels = (inactive_clock * corner.vdd, (1 - inactive_clock) * corner.vdd)
        self.point = None
        self.reference_ramp = full_ramp(plan["fast_slew"])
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

    def levels(self):
        plan = self.plan
        target = plan["new_level"] if plan["kind"] == "setup" else plan["old_level"]
        start = plan["new_level"] if plan["variant"] == "capture" else plan["old_level"]
        if self.output_inverted:
            target, start = 1 - target, 1 - start
        return target, start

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
        node = self.output.lower()
        target, start = self.levels()
        measures = [
            f"meas tran clock_mid when v({plan['roles'].clock.lower()})={vdd / 2:.6g} cross=1 td={clock_start:.6e}",
            f"meas tran output_max max v({node}) from={clock_start:.6e} to={stop:.6e}",
            f"meas tran output_min min v({node}) from={clock_start:.6e} to={stop:.6e}",
            f"meas tran output_end find v({node}) at={stop - 1e-12:.9e}",
        ]
        deadline = None
        if deadline_after_clock is not None:
            deadline = clock_mid + deadline_after_clock
            if deadline >= stop - 1e-12:
                raise MeasureError(f"the deadline {deadline:.3e} s lies past the end of the run at {stop:.3e} s")
            measures.append(f"meas tran output_at find v({node}) at={deadline:.9e}")
        may_fail = ()
        if target != start:
            direction = "rise" if target == 1 else "fall"
            settled = (1 - DISTURB_SHARE) * vdd if target == 1 else DISTURB_SHARE * vdd
            measures.append(f"meas tran output_mid when v({node})={vdd / 2:.6g} {direction}=1 td={clock_start:.6e}")
            measures.append(f"meas tran output_settled when v({node})={settled:.6g} {direction}=1 td={clock_start:.6e}")
            may_fail = ("output_mid", "output_settled")
        step = min(related_ramp, constrained_ramp) / 20
        step = min(max(step, 0.2e-12), 5e-12)
        clock, data = plan["roles"].clock, plan["roles"].data
        alters = [edge_alter(f"v{clock.lower()}", clock_start, related_ramp, *self.clock_levels),
                  edge_alter(f"v{data.lower()}", data_start, constrained_ramp,
                             plan["old_level"] * vdd, plan["new_level"] * vdd)]
        values, missing = self.session.transient(step, stop, measures, may_fail=may_fail, alters=alters,
                                                 temp=self.corner.temp, maximum_step=MAXIMUM_STEP)
        end_level = values["output_end"] / vdd
        captured = (end_level > 1 - DISTURB_SHARE) if target == 1 else (end_level < DISTURB_SHARE)
        clock_to_output = settling = None
        if target != start and "output_mid" not in missing:
            clock_to_output = values["output_mid"] - values["clock_mid"]
            if "output_settled" not in missing:
                settling = values["output_settled"] - values["output_mid"]
        excursion = values["output_max"] if start == 0 else vdd - values["output_min"]
        return {"captured": captured, "clock_to_output": clock_to_output, "excursion": excursion,
                "settling": settling, "stop": stop,
                "level_at_deadline": values.get("output_at") if deadline is not None else None}

    def needs_reference(self):
        return self.plan["kind"] == "setup" or self.plan["variant"] == "capture"

    def outcome(self, separation):
        vdd = self.corner.vdd
        if not self.needs_reference():
            result = self.step(separation)
            return Outcome(hold_still_passes(result["excursion"], vdd), still_figure(result["excursion"], vdd))
        reference = self.reference()
        result = self.step(separation, PASS_PUSH_OUT * reference, self.decided_margin())
        target, _ = self.levels()
        return Outcome(setup_passes(result["captured"], result["clock_to_output"], reference),
                       capture_figure(result["level_at_deadline"], target, vdd))

    def passes(self, separation):
        return self.outcome(separation).passes


def predicted_seed(values, index_1, index_2, order, position):
    if position == 0:
        return None
    i, j = order[position]
    k, m = order[position - 1]
    nearest = values[k][m]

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


def capacitance_plan(structure, pin, slew, settle):
    roles = flipflop_roles(structure)
    ramp = full_ramp(slew)
    inactive_clock = 0 if roles.clock_edge == "rise" else 1
    levels = {p.name: 0 for p in structure.inputs}
    levels[roles.clock] = inactive_clock
    if roles.clear:
        levels[roles.clear] = 1 - roles.clear_level
    if roles.preset:
        levels[roles.preset] = 1 - roles.preset_level
    waves = {name: Wave(level) for name, level in levels.items()}
    if roles.clear:
        waves[roles.clear] = Wave(roles.clear_level)
        waves[roles.clear].move(PREPARE_GAP / 2, 1 - roles.clear_level, ramp)

    # data held at the stored value keeps the outputs still while any pin moves
    start = PREPARE_GAP * 2
    if pin == roles.clear or pin == roles.preset:
        waves[pin] = Wave(0)
        if pin == roles.clear:
            waves[pin].move(PREPARE_GAP / 2, 1, ramp)
            waves[pin].move(start, 0, ramp)
            first, second = "fall", "rise"
            waves[pin].move(start + ramp + settle, 1, ramp)
        else:
            first, second = "rise", "fall"
            waves[pin].move(start, 1, ramp)
            waves[pin].move(start + ramp + settle, 0, ramp)
    else:
        first, second = "rise", "fall"
        waves[pin].move(start, 1, ramp)
        waves[pin].move(start + ramp + settle, 0, ramp)
    windows = {first: (start, start + ramp + settle), second: (start + ramp + settle, start + 2 * (ramp + settle))}
    return waves, windows, start + 2 * (ramp + settle)


def pin_capacitance(paths, corner, structure, pin, slew, folder, settle=1.0 * NS):
    waves, windows, stop = capacitance_plan(structure, pin, slew, settle)
    sources = [f"v{name.lower()} {name.lower()} 0 {wave.pwl(corner.vdd)}" for name, wave in waves.items()]
    deck = cell_deck(paths, corner, structure.name, structure.ports, sources,
                     loads_for(structure, None), {"load": 1e-15},
                     f"{structure.name} capacitance of {pin}, {corner.name}")
    node = f"v{pin.lower()}"
    measures = []
    for edge, (begin, end) in windows.items():
        measures.append(f"meas tran charge_{edge} integ i({node}) from={begin:.6e} to={end:.6e}")
    for output in structure.outputs:
        measures.append(f"meas tran {output.name.lower()}_high max v({output.name.lower()}) from={windows['rise'][0]:.6e} to={stop:.6e}")
        measures.append(f"meas tran {output.name.lower()}_low min v({output.name.lower()}) from={windows['rise'][0]:.6e} to={stop:.6e}")
    step = min(full_ramp(slew) / 20, 5e-12)
    with Session(paths, folder, deck, name="capacitance") as session:
        values, _ = session.transient(step, stop, measures, temp=corner.temp, maximum_step=MAXIMUM_STEP)
        runs = session.runs
    for output in structure.outputs:
        swing = values[f"{output.name.lower()}_high"] - values[f"{output.name.lower()}_low"]
        if swing > DISTURB_SHARE * corner.vdd:
            raise MeasureError(f"{output.name} moved by {swing:.3f} V while {pin} was measured")
    rise = abs(values["charge_rise"]) / corner.vdd
    fall = abs(values["charge_fall"]) / corner.vdd
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}, runs
