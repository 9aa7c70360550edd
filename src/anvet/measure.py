from dataclasses import dataclass, field
from pathlib import Path

from .arcs import flipflop_roles
from .kit import internal_nodes
from .search import Outcome
from .spice import Session, cell_deck

NS = 1e-9
SLEW_SHARE = 0.6
PREPARE_GAP = 1.0 * NS
SETTLE_SHARE_OF_GAP = 6
PASS_PUSH_OUT = 1.10
DISTURB_SHARE = 0.10
REFERENCE_SEPARATION = 2.0 * NS
MAXIMUM_STEP = 50e-12
LEAST_WINDOW_SHARE = 0.25
PREPARED_LEAD = 0.2 * NS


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


@dataclass
class Event:
    pin: str
    edge: str
    start: float
    ramp: float
    end: float
    outputs: list = field(default_factory=list)
    side: dict = field(default_factory=dict)


def edge_name(level):
    return "rise" if level == 1 else "fall"


def flipflop_delay_plan(structure, slew, fast_slew, settle):
    roles = flipflop_roles(structure)
    ramp, fast = full_ramp(slew), full_ramp(fast_slew)
    gap = settle / SETTLE_SHARE_OF_GAP
    inactive_clock = 0 if roles.clock_edge == "rise" else 1
    waves = {pin.name: Wave(0) for pin in structure.inputs}
    for pin, level in ((roles.clear, roles.clear_level), (roles.preset, roles.preset_level)):
        if pin:
            waves[pin] = Wave(1 - level)
    waves[roles.clock] = Wave(inactive_clock)

    # the run starts in clear, or in preset where the cell has no clear
    start_pin, start_level, start_q = roles.clear, roles.clear_level, 0
    if start_pin is None:
        start_pin, start_level, start_q = roles.preset, roles.preset_level, 1
    if start_pin is None:
        raise MeasureError(f"{structure.name} has no clear or preset to start from a known state")
    waves[start_pin] = Wave(start_level)
    events = []
    now = PREPARE_GAP

    def move(pin, level, measured=False, outputs=(), side=None, wait=None):
        nonlocal now
        if measured:
            waves[pin].move(now, level, ramp)
            end = now + ramp + settle
            events.append(Event(pin, edge_name(level), now, ramp, end, list(outputs), dict(side or {})))
            now = end
        elif waves[pin].move(now, level, fast):
            now += fast + (wait or gap)

    def outputs_for(q_level, arc_type, related, inverted_type=None):
        found = []
        for output in roles.true_outputs:
            found.append((output, edge_name(q_level), (output, related, arc_type)))
        for output in roles.inverted_outputs:
            found.append((output, edge_name(1 - q_level), (output, related, inverted_type or arc_type)))
        return found

    # release the starting pin
    move(start_pin, 1 - start_level)
    clock_type = "rising_edge" if roles.clock_edge == "rise" else "falling_edge"

    # clock to output, both edges
    for captured in (1 - start_q, start_q):
        move(roles.data, captured)
        move(roles.clock, 1 - inactive_clock, True, outputs_for(captured, clock_type, roles.clock))
        move(roles.clock, inactive_clock)

    # asynchronous pins under every side state
    for pin, level, arc_type, q_after, other in (
            (roles.clear, roles.clear_level, "clear", 0, "preset"),
            (roles.preset, roles.preset_level, "preset", 1, "clear")):
        if pin is None:
            continue

        # side states in the order that needs the fewest preparing edges
        active = 1 - inactive_clock
        for clock_level, data_level in ((active, 1 - q_after), (active, q_after),
                                        (inactive_clock, 1 - q_after), (inactive_clock, q_after)):
            move(roles.data, 1 - q_after)
            move(roles.clock, inactive_clock)
            move(roles.clock, active, wait=settle)
            move(roles.clock, clock_level)
            move(roles.data, data_level)
            move(pin, level, True, outputs_for(q_after, arc_type, pin, other),
                 {roles.clock: clock_level, roles.data: data_level})
            move(pin, 1 - level)
    return waves, events, now


def event_measures(events, vdd, low_share, high_share):
    lines = []
    for k, event in enumerate(events):
        lines.append(f"meas tran e{k}_ref when v({event.pin.lower()})={vdd * 0.5:.6g} "
                     f"{event.edge}=1 td={event.start:.6e}")
        for output, edge, _ in event.outputs:
            node = output.lower()
            for suffix, share in (("mid", 0.5), ("low", low_share), ("high", high_share)):
                lines.append(f"meas tran e{k}_{node}_{suffix} when v({node})={vdd * share:.6g} "
                             f"{edge}=1 td={event.start:.6e}")
    return lines


def read_events(events, values):
    results = []
    for k, event in enumerate(events):
        reference = values[f"e{k}_ref"]
        for output, edge, arc in event.outputs:
            node = output.lower()
            times = {s: values[f"e{k}_{node}_{s}"] for s in ("mid", "low", "high")}
            if not all(event.start <= t <= event.end for t in times.values()):
                raise MeasureError(f"{output} {edge} after {event.pin} at {event.start:.3e} s "
                                   f"falls outside its window ending {event.end:.3e} s")
            results.append({"arc": arc, "edge": edge, "delay": times["mid"] - reference,
                            "transition": abs(times["high"] - times["low"]), "side": event.side})
    return results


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


def window_for(load, largest_load, settle):
    """The settling window after each measured edge, from a floor at no load to settle at the largest."""
    return settle * (LEAST_WINDOW_SHARE + (1 - LEAST_WINDOW_SHARE) * min(load / largest_load, 1.0))


def windowed_sources(structure, slew, fast_slew, settle, vdd):
    """PWL sources whose times follow the deck parameter w, the settling window.

    Every time in the plan is a sum of ramps and of shares of the window, so it is a straight line in
    the window, which two plans at different windows give.
    """
    first, _, _ = flipflop_delay_plan(structure, slew, fast_slew, settle)
    second, _, _ = flipflop_delay_plan(structure, slew, fast_slew, 2 * settle)
    sources = []
    for pin, wave in first.items():
        other = second[pin].points
        if len(other) != len(wave.points):
            raise MeasureError(f"the delay plan of {pin} changes shape with its window")
        parts = []
        for (time, level), (later, _) in zip(wave.points, other):
            per_window = (later - time) / settle
            parts.append(f"{{{time - per_window * settle:.12e}+{per_window:.12g}*w}} {level * vdd:.6g}")
        sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl(" + " ".join(parts) + ")")
    return sources


def delay_point_session(paths, corner, structure, slew, loads, folder, fast_slew, settle, thresholds, largest_load):
    sources = windowed_sources(structure, slew, fast_slew, settle, corner.vdd)
    deck = cell_deck(paths, corner, structure.name, structure.ports, sources,
                     loads_for(structure, loads[0]), {"load": loads[0], "w": settle},
                     f"{structure.name} delay and transition at slew {slew * 1e12:.1f} ps, {corner.name}")
    step = min(full_ramp(slew) / 20, 5e-12)
    out = {}
    with Session(paths, folder, deck, name="delay") as session:
        for load in loads:
            window = window_for(load, largest_load, settle)
            _, events, stop = flipflop_delay_plan(structure, slew, fast_slew, window)
            measures = event_measures(events, corner.vdd, thresholds[0], thresholds[1])
            values, _ = session.transient(step, stop, measures, params={"load": load, "w": window},
                                          temp=corner.temp, maximum_step=MAXIMUM_STEP)
            out[load] = slowest(read_events(events, values))
        runs = session.runs
    return out, runs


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
    """Run the preparing edges once and read every net of the cell when they have settled."""
    roles = plan["roles"]
    parked = {roles.clock: plan["clock_tail"], roles.data: plan["data_tail"]}
    sources = [f"v{pin.lower()} {pin.lower()} 0 {wave.pwl(corner.vdd, parked.get(pin))}"
               for pin, wave in plan["waves"].items()]
    settled = plan["prepared"] + plan["gap"]
    ramp = full_ramp(0.1 * NS)

    # the tested edges wait past the end of this run
    params = {"load": 1e-15, "tc": 2 * settled, "td": 2 * settled, "rc": ramp, "rd": ramp}
    deck = cell_deck(paths, corner, structure.name, structure.ports, sources, loads_for(structure, None), params,
                     f"{structure.name} prepared for {plan['kind']} ({plan['variant']}), {corner.name}")
    nodes = [f"xdut.{node}" for node in internal_nodes(paths.netlist, structure.name)]
    nodes += [pin.name.lower() for pin in structure.outputs]
    measures = [f"meas tran state_{k} find v({node}) at={settled - 1e-12:.9e}" for k, node in enumerate(nodes)]
    with Session(paths, folder, deck, name="prepare") as session:
        values, _ = session.transient(5e-12, settled, measures, temp=corner.temp, maximum_step=MAXIMUM_STEP)
    return {node: values[f"state_{k}"] for k, node in enumerate(nodes)}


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
        state = prepared_state(paths, corner, structure, plan, folder / "prepare")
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
        sources.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in state.items()))
        ramp = full_ramp(0.1 * NS)
        clock_start, data_start, _ = separation_times(self.plan, REFERENCE_SEPARATION, ramp, ramp)
        params = {"load": 1e-15, "tc": clock_start, "td": data_start, "rc": ramp, "rd": ramp}
        deck = cell_deck(paths, corner, structure.name, structure.ports, sources, loads_for(structure, None), params,
                         f"{structure.name} {plan['kind']} of {roles.data} {edge_name(plan['new_level'])}, {corner.name}")
        self.session = Session(paths, folder, deck, name="constraint")
        self.point = None
        self.reference_ramp = full_ramp(plan["fast_slew"])
        self.references = {}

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
            if not found["captured"] or found["clock_to_output"] is None:
                raise MeasureError(f"the reference run at {REFERENCE_SEPARATION * 1e9:g} ns did not capture")
            self.references[related_ramp] = found["clock_to_output"]
        return self.references[related_ramp]

    def close(self):
        self.session.close()

    @property
    def runs(self):
        return self.session.runs + self.prepare_runs

    def levels(self):
        plan = self.plan
        target = plan["new_level"] if plan["kind"] == "setup" else plan["old_level"]
        start = plan["new_level"] if plan["variant"] == "capture" else plan["old_level"]
        if self.output_inverted:
            target, start = 1 - target, 1 - start
        return target, start

    def step(self, separation, deadline_after_clock=None):
        plan, vdd = self.plan, self.corner.vdd
        if self.point is None:
            raise MeasureError("no point chosen before the step")
        constrained_ramp, related_ramp = self.point
        clock_start, data_start, stop = separation_times(plan, separation, constrained_ramp, related_ramp)
        clock_mid = clock_start + related_ramp / 2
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
            measures.append(f"meas tran output_mid when v({node})={vdd / 2:.6g} {direction}=1 td={clock_start:.6e}")
            may_fail = ("output_mid",)
        step = min(related_ramp, constrained_ramp) / 20
        step = min(max(step, 0.2e-12), 5e-12)
        params = {"tc": clock_start, "td": data_start, "rc": related_ramp, "rd": constrained_ramp}
        values, missing = self.session.transient(step, stop, measures, may_fail=may_fail, params=params,
                                                 temp=self.corner.temp, maximum_step=MAXIMUM_STEP)
        end_level = values["output_end"] / vdd
        captured = (end_level > 1 - DISTURB_SHARE) if target == 1 else (end_level < DISTURB_SHARE)
        clock_to_output = None
        if target != start and "output_mid" not in missing:
            clock_to_output = values["output_mid"] - values["clock_mid"]
        excursion = values["output_max"] if start == 0 else vdd - values["output_min"]
        return {"captured": captured, "clock_to_output": clock_to_output, "excursion": excursion,
                "level_at_deadline": values.get("output_at") if deadline is not None else None}

    def needs_reference(self):
        return self.plan["kind"] == "setup" or self.plan["variant"] == "capture"

    def outcome(self, separation):
        vdd = self.corner.vdd
        if not self.needs_reference():
            result = self.step(separation)
            return Outcome(hold_still_passes(result["excursion"], vdd), still_figure(result["excursion"], vdd))
        reference = self.reference()
        result = self.step(separation, PASS_PUSH_OUT * reference)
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
