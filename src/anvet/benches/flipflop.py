import itertools
from dataclasses import dataclass

from ..arcs import TIMING_TYPES, constraint_tables
from ..kit import Arc
from .base import (PREPARE_GAP, REFERENCE_SEPARATION, Bench, BenchError, ConstraintPlan, DelayEvent, DirectEdge,
                   MeasureError, Wave, check_lead, edge_name, full_ramp)
from .logic import asynchronous_pins, group_attributes, literal, selection, state_outputs
from .shapes import CLOCK_ARCS, OneEdgePlan, Plan, Shape, clocked_one_edge, not_swept, started_in_clear


@dataclass(frozen=True)
class FlipFlopRoles:
    clock: str
    clock_edge: str
    data: str
    scan_data: str | None
    scan_enable: str | None
    clear: str | None
    clear_level: int | None
    preset: str | None
    preset_level: int | None
    true_outputs: tuple
    inverted_outputs: tuple

    @property
    def constrained(self):
        return tuple(pin for pin in (self.data, self.scan_data, self.scan_enable) if pin)


def roles(structure):
    """The roles of a flip-flop's pins, read from its ff group by evaluating each function."""
    attributes = group_attributes(structure, "ff", ("clocked_on", "next_state"))
    clock, clock_level = literal(structure.name, "clocked_on", attributes["clocked_on"])
    data, scan_data, scan_enable = selection(structure.name, attributes["next_state"])
    inputs = {pin.name for pin in structure.inputs}
    for pin in (clock, data, scan_data, scan_enable):
        if pin is not None and pin not in inputs:
            raise BenchError(f"{structure.name}: {pin} of its ff group is not an input pin")
    return FlipFlopRoles(clock, "rise" if clock_level else "fall", data, scan_data, scan_enable,
                         *asynchronous_pins(structure), *state_outputs(structure))


def refused(structure, what):
    return BenchError(f"{structure.name}: the flip-flop bench has no {what} yet")


def flipflop_arcs(structure, roles):
    edge = "rising" if roles.clock_edge == "rise" else "falling"
    arcs = []
    for output in roles.true_outputs + roles.inverted_outputs:
        arcs.append(Arc(output, roles.clock, f"{edge}_edge", "non_unate",
                        tables=("cell_rise", "rise_transition", "cell_fall", "fall_transition")))
    for pin, level, true_type in ((roles.clear, roles.clear_level, "clear"),
                                  (roles.preset, roles.preset_level, "preset")):
        if pin is None:
            continue
        other_type = "preset" if true_type == "clear" else "clear"

        # an active-low asynchronous pin drives its output in the same direction as itself
        same = "positive_unate" if level == 0 else "negative_unate"
        opposite = "negative_unate" if level == 0 else "positive_unate"
        true_tables = ("cell_fall", "fall_transition") if true_type == "clear" else ("cell_rise", "rise_transition")
        other_tables = ("cell_rise", "rise_transition") if true_type == "clear" else ("cell_fall", "fall_transition")
        for output in roles.true_outputs:
            arcs.append(Arc(output, pin, true_type, same if true_type == "clear" else opposite, tables=true_tables))
        for output in roles.inverted_outputs:
            arcs.append(Arc(output, pin, other_type, opposite if true_type == "clear" else same,
                            tables=other_tables))
        released = ("rise_constraint",) if level == 0 else ("fall_constraint",)
        arcs.append(Arc(pin, roles.clock, f"recovery_{edge}", tables=released))
        arcs.append(Arc(pin, roles.clock, f"removal_{edge}", tables=released))
        arcs.append(Arc(pin, pin, "min_pulse_width", tables=("fall_constraint",) if level == 0 else ("rise_constraint",)))
    for pin in roles.constrained:
        arcs.append(Arc(pin, roles.clock, f"setup_{edge}", tables=("rise_constraint", "fall_constraint")))
        arcs.append(Arc(pin, roles.clock, f"hold_{edge}", tables=("rise_constraint", "fall_constraint")))
    arcs.append(Arc(roles.clock, roles.clock, "min_pulse_width", tables=("rise_constraint", "fall_constraint")))
    return arcs


def starting_state(structure, roles):
    """The asynchronous pin that every plan starts in, its active level and the state it leaves."""
    if roles.clear is not None:
        return roles.clear, roles.clear_level, 0
    if roles.preset is not None:
        return roles.preset, roles.preset_level, 1
    raise MeasureError(f"{structure.name} has no clear or preset to start from a known state")


def outputs_for(structure, roles, q_level, arc_type, related, inverted_type=None):
    found = []
    for output in roles.true_outputs:
        found.append((output, edge_name(q_level), (output, related, arc_type)))
    for output in roles.inverted_outputs:
        found.append((output, edge_name(1 - q_level), (output, related, inverted_type or arc_type)))
    return found


def delay_events(structure, roles, fast_slew, gap):
    if roles.scan_enable is not None:
        raise refused(structure, "delay plan for a scan function")
    fast = full_ramp(fast_slew)
    inactive_clock = 0 if roles.clock_edge == "rise" else 1
    active_clock = 1 - inactive_clock
    clock_type = "rising_edge" if roles.clock_edge == "rise" else "falling_edge"

    # every event starts in clear, or in preset where the cell has no clear
    start_pin, start_level, start_q = starting_state(structure, roles)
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
        add(moves, roles.clock, active_clock, outputs_for(structure, roles, captured, clock_type, roles.clock))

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
            add(moves, pin, level, outputs_for(structure, roles, q_after, arc_type, pin, other),
                {roles.clock: clock_level, roles.data: data_level})
    return events


def searched_tables(structure, roles):
    if roles.scan_enable is not None:
        raise refused(structure, "constraint plan for a scan function")
    return constraint_tables(flipflop_arcs(structure, roles))


def constraint_plan(structure, roles, table, variant, fast_slew, settle):
    kind, data_edge = table
    if roles.scan_enable is not None:
        raise refused(structure, "constraint plan for a scan function")
    edge = "rising" if roles.clock_edge == "rise" else "falling"
    rules = dict(TIMING_TYPES[f"{kind}_{edge}"].variants)
    if variant not in rules:
        raise BenchError(f"{structure.name}: {kind} has no {variant!r} search")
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

    # the tested edges take their times and ramps from parameters, so one deck serves every point
    vdd_symbol = "{vdd}"
    clock_levels = (inactive_clock, 1 - inactive_clock)
    clock_tail = [f"{{tc}} {vdd_symbol if clock_levels[0] else 0}",
                  f"{{tc+rc}} {vdd_symbol if clock_levels[1] else 0}"]
    data_tail = [f"{{td}} {vdd_symbol if old_level else 0}",
                 f"{{td+rd}} {vdd_symbol if new_level else 0}"]

    # the output is watched for the captured value in setup, the kept value in hold
    target = new_level if kind == "setup" else old_level
    start = new_level if variant == "capture" else old_level
    output = (roles.true_outputs or roles.inverted_outputs)[0]
    if not roles.true_outputs:
        target, start = 1 - target, 1 - start
    return ConstraintPlan(
        title=f"{structure.name} {kind} of {roles.data} {edge_name(new_level)}",
        kind=kind, variant=variant, rule=rules[variant], clock=roles.clock, clock_levels=clock_levels,
        constrained=roles.data, old_level=old_level, new_level=new_level, output=output,
        start_level=start, target_level=target, waves=waves, prepared=now, clock_tail=clock_tail,
        data_tail=data_tail, settle=settle, gap=gap, fast_slew=fast_slew)


def resting_levels(structure, roles):
    """Every input at rest: the clock inactive, clear and preset released, the rest low."""
    levels = {p.name: 0 for p in structure.inputs}
    levels[roles.clock] = 0 if roles.clock_edge == "rise" else 1
    if roles.clear:
        levels[roles.clear] = 1 - roles.clear_level
    if roles.preset:
        levels[roles.preset] = 1 - roles.preset_level
    return levels


def capacitance_plan(structure, roles, pin, slew, settle):
    ramp = full_ramp(slew)
    waves = {name: Wave(level) for name, level in resting_levels(structure, roles).items()}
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
    windows = {first: (start, start + ramp + settle),
               second: (start + ramp + settle, start + 2 * (ramp + settle))}
    return waves, windows, start + 2 * (ramp + settle)


def check_edges(structure, roles):
    """The measured edges of the delay tables as the check drives them, each written from the ff
    group alone.

    Every edge starts with the cell held in clear (or in preset where it has no clear), and each
    output is keyed by its own pin, the measured pin and its own edge.
    """
    if roles.scan_enable is not None:
        raise refused(structure, "check stimulus for a scan function")
    active_clock = 1 if roles.clock_edge == "rise" else 0
    start = {pin.name: 0 for pin in structure.inputs}
    for pin, level in ((roles.clear, roles.clear_level), (roles.preset, roles.preset_level)):
        if pin is not None:
            start[pin] = 1 - level
    start[roles.clock] = 1 - active_clock
    held, held_level, state = starting_state(structure, roles)
    start[held] = held_level
    release = [(held, 1 - held_level)]
    pulse = [(roles.clock, active_clock), (roles.clock, 1 - active_clock)]

    def outputs(state_after, related):
        edge = "rise" if state_after else "fall"
        opposite = "fall" if state_after else "rise"
        return tuple([(output, related, edge) for output in roles.true_outputs]
                     + [(output, related, opposite) for output in roles.inverted_outputs])

    edges = []

    # clock to output, each captured value
    for captured in (1 - state, state):
        moves = release + [(roles.data, captured)]
        if captured == state:
            moves = release + [(roles.data, 1 - captured)] + pulse + [(roles.data, captured)]
        edges.append(DirectEdge(roles.clock, active_clock, dict(start), tuple(moves),
                                outputs(captured, roles.clock)))

    # asynchronous pins under every level of the other inputs
    # the clock moves first, so that a data move after it is never captured
    asynchronous = [(roles.clear, roles.clear_level, 0), (roles.preset, roles.preset_level, 1)]
    others = [roles.clock] + [pin.name for pin in structure.inputs
                              if pin.name not in (roles.clock, roles.clear, roles.preset)]
    for pin, level, state_after in asynchronous:
        if pin is None:
            continue
        opposite = release + [(roles.data, 1 - state_after)] + pulse
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            edges.append(DirectEdge(pin, level, dict(start), tuple(opposite + list(side)),
                                    outputs(state_after, pin), side))
    return edges


def ramp_plan(structure, arc, periods, period, ramp):
    """The ramp stimulus of a clock arc, from the cleared state."""
    if arc.timing_type not in CLOCK_ARCS:
        raise not_swept(structure, arc, "sweep")
    pins = roles(structure)
    if arc.related_pin != pins.clock:
        raise BenchError(f"{arc.related_pin} is not the clock of {structure.name}")
    if arc.pin not in pins.true_outputs + pins.inverted_outputs:
        raise BenchError(f"{arc.pin} is not driven by the ff group of {structure.name}")
    active_level = 1 if pins.clock_edge == "rise" else 0
    shapes, state = started_in_clear(structure, pins, period, ramp)

    # data toggles half a cycle before each active clock edge
    clock, data = Shape(1 - active_level), Shape(state)
    shapes[pins.clock], shapes[pins.data] = clock, data
    events = []
    for k in range(1, periods + 1):
        state = 1 - state
        data.move(k * period - period / 2, state, ramp)
        clock.move(k * period, active_level, ramp)
        clock.move(k * period + period / 2, 1 - active_level, ramp)
        level = state if arc.pin in pins.true_outputs else 1 - state
        events.append((k * period, pins.clock_edge, edge_name(level)))
    active = {"rise": pins.clock_edge, "fall": pins.clock_edge}
    return Plan(arc.related_pin, arc.pin, active, shapes, events, period, ramp, (periods + 1) * period,
                f"{arc.timing_type} arc, data toggled half a cycle before each active clock edge")


def one_edge_plan(structure, arc, period, ramp):
    """One clock edge from the cleared state for each output edge of a clock arc."""
    if arc.timing_type not in CLOCK_ARCS:
        raise not_swept(structure, arc, "one-edge deck")
    pins = roles(structure)
    active_level = 1 if pins.clock_edge == "rise" else 0
    shapes, edges = clocked_one_edge(structure, arc, pins, pins.clock, active_level, period, ramp)
    return OneEdgePlan(arc.related_pin, arc.pin, shapes, edges, period / 2,
                       "one clock edge from the cleared state, the data set 2 ns before it")


class FlipFlop(Bench):
    kind = "flip-flop"

    def __init__(self, structure):
        super().__init__(structure)
        self.roles = roles(structure)

    def arcs(self):
        return flipflop_arcs(self.structure, self.roles)

    def delay_events(self, fast_slew, gap):
        return delay_events(self.structure, self.roles, fast_slew, gap)

    def constraint_tables(self):
        return searched_tables(self.structure, self.roles)

    def constraint_plan(self, table, variant, fast_slew, settle):
        return constraint_plan(self.structure, self.roles, table, variant, fast_slew, settle)

    def capacitance_plan(self, pin, slew, settle):
        return capacitance_plan(self.structure, self.roles, pin, slew, settle)

    def check_edges(self):
        return check_edges(self.structure, self.roles)
