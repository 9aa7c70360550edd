import itertools
from dataclasses import dataclass, replace

from ..arcs import TIMING_TYPES, TableKey, constraint_tables
from ..kit import Arc
from .base import (PREPARE_GAP, REFERENCE_SEPARATION, Bench, BenchError, ConstraintPlan, DelayEvent, DirectEdge,
                   MeasureError, Wave, check_lead, edge_name, full_ramp)
from .logic import Function, asynchronous_pins, group_attributes, literal, selection, state_outputs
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
    next_state: Function

    @property
    def constrained(self):
        return tuple(pin for pin in (self.data, self.scan_data, self.scan_enable) if pin)

    def captured(self, levels):
        return self.next_state.value(levels)

    def sides(self, pin):
        """Every level of the other next_state pins under which the next state follows the pin."""
        others = [name for name in self.next_state.pins if name != pin]
        found = []
        for levels in itertools.product((1, 0), repeat=len(others)):
            side = dict(zip(others, levels))
            if self.captured({**side, pin: 0}) != self.captured({**side, pin: 1}):
                found.append(tuple(sorted(side.items())))
        if not found:
            raise BenchError(f"the next state never follows {pin}")
        return found

    def forced(self, pin):
        """The output value that an asynchronous pin forces, 0 for the clear and 1 for the preset."""
        if pin is not None and pin == self.clear:
            return 0
        if pin is not None and pin == self.preset:
            return 1
        raise BenchError(f"{pin} is neither the clear nor the preset of the ff group")

    def released_sides(self, pin):
        """Every level of the next_state pins under which the data pin is selected and the captured
        value is opposite to the one that pin forces, so that a capture after its release moves the
        output. A scan data pin that is not selected takes both levels."""
        forced = self.forced(pin)
        found = []
        for levels in self.assignments():
            flipped = {**levels, self.data: 1 - levels[self.data]}
            if self.captured(levels) != forced and self.captured(flipped) == forced:
                found.append(tuple(sorted(levels.items())))
        if not found:
            raise BenchError(f"no level of the next_state pins captures the value opposite to what {pin} forces")
        return found

    def assignments(self):
        """Every level of the next_state pins, the captured value first at one."""
        pins = self.next_state.pins
        return [dict(zip(pins, levels)) for levels in itertools.product((1, 0), repeat=len(pins))]

    def flipping(self, levels):
        """The first next_state pin whose move alone changes the captured value."""
        for pin in self.next_state.pins:
            if self.captured({**levels, pin: 1 - levels[pin]}) != self.captured(levels):
                return pin
        raise BenchError("no single pin changes the next state")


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
                         *asynchronous_pins(structure), *state_outputs(structure), Function(attributes["next_state"]))


def flipflop_arcs(structure, roles):
    edge = "rising" if roles.clock_edge == "rise" else "falling"
    arcs = []
    clock_tables = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for output in roles.true_outputs + roles.inverted_outputs:
        if roles.scan_enable is not None:
            for when, level in ((roles.scan_enable, 1), (f"!{roles.scan_enable}", 0)):
                arcs.append(Arc(output, roles.clock, f"{edge}_edge", "non_unate", when=when,
                                sdf_cond=f"{roles.scan_enable} == 1'b{level}", tables=clock_tables))
        arcs.append(Arc(output, roles.clock, f"{edge}_edge", "non_unate", tables=clock_tables))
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


def conditions(roles, related):
    """The when of each arc from a pin, None for the arc that holds in every state."""
    if related == roles.clock and roles.scan_enable is not None:
        return (roles.scan_enable, f"!{roles.scan_enable}", None)
    return (None,)


def holding(roles, related, levels):
    return tuple(when for when in conditions(roles, related) if when is None or Function(when).value(levels))


def outputs_for(structure, roles, q_level, arc_type, related, inverted_type=None, levels=None):
    """Each output with its edge and the arcs that its measurement counts for, one for each when
    that the input levels satisfy."""
    whens = holding(roles, related, levels or {})
    found = []
    for output in roles.true_outputs:
        found.append((output, edge_name(q_level), tuple((output, related, arc_type, when) for when in whens)))
    for output in roles.inverted_outputs:
        found.append((output, edge_name(1 - q_level),
                      tuple((output, related, inverted_type or arc_type, when) for when in whens)))
    return found


def delay_events(structure, roles, fast_slew, gap):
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

    # clock to output at every level of the next_state pins; a clock pulse first sets the
    # output opposite to the captured value
    for levels in roles.assignments():
        captured = roles.captured(levels)
        moves = list(levels.items())
        if captured == start_q:
            flip = roles.flipping(levels)
            moves = [(pin, level) for pin, level in levels.items() if pin != flip] + [
                (flip, 1 - levels[flip]), (roles.clock, active_clock), (roles.clock, inactive_clock),
                (flip, levels[flip])]
        add(moves, roles.clock, active_clock,
            outputs_for(structure, roles, captured, clock_type, roles.clock, levels=levels),
            levels if len(levels) > 1 else None)

    # asynchronous pins under every level of the clock and the next_state pins, after a clock
    # pulse has set the output opposite to the forced value
    for pin, level, arc_type, q_after, other in (
            (roles.clear, roles.clear_level, "clear", 0, "preset"),
            (roles.preset, roles.preset_level, "preset", 1, "clear")):
        if pin is None:
            continue
        opposite = next(levels for levels in roles.assignments() if roles.captured(levels) != q_after)
        for clock_level in (active_clock, inactive_clock):
            for levels in roles.assignments():
                moves = list(opposite.items()) + [(roles.clock, active_clock), (roles.clock, inactive_clock),
                                                  (roles.clock, clock_level)] + list(levels.items())
                add(moves, pin, level, outputs_for(structure, roles, q_after, arc_type, pin, other),
                    {roles.clock: clock_level, **levels})
    return events


def searched_tables(structure, roles):
    return constraint_tables(flipflop_arcs(structure, roles))


# a side state's preparing history, where it is not the present one, follows its pin levels
HISTORY = "history"

# searches on the release of an asynchronous pin
RELEASE_SEARCHES = ("recovery", "removal")


def side_label(side):
    return " ".join(f"{pin}={level}" for pin, level in side)


def labelled_side(label):
    """The side state of a label that side_label wrote, its history last where it has one; a ValueError
    where it is not pin=level pairs."""
    return tuple((pin, level if pin == HISTORY else int(level))
                 for pin, level in (part.split("=") for part in label.split()))


def tested_plan(structure, roles, search, pin, levels, values, waves, prepared, timing, side, title,
                watch_both_edges=False):
    """A search's plan from its preparing edges, with the tested edges of the clock and the constrained pin
    and the output's start and target values, given for a true output."""
    kind, variant, rule = search
    old_level, new_level = levels
    start, target = values
    settle, gap, fast_slew = timing
    inactive_clock = 0 if roles.clock_edge == "rise" else 1

    # the tested edges take their times and ramps from parameters, so one deck serves every point
    vdd_symbol = "{vdd}"
    clock_levels = (inactive_clock, 1 - inactive_clock)
    clock_tail = [f"{{tc}} {vdd_symbol if clock_levels[0] else 0}",
                  f"{{tc+rc}} {vdd_symbol if clock_levels[1] else 0}"]
    data_tail = [f"{{td}} {vdd_symbol if old_level else 0}",
                 f"{{td+rd}} {vdd_symbol if new_level else 0}"]

    output = (roles.true_outputs or roles.inverted_outputs)[0]
    if not roles.true_outputs:
        target, start = 1 - target, 1 - start
    return ConstraintPlan(
        title=title + (f" with {side_label(side)}" if side else ""),
        kind=kind, variant=variant, rule=rule, clock=roles.clock, clock_levels=clock_levels,
        constrained=pin, old_level=old_level, new_level=new_level, output=output,
        start_level=start, target_level=target, waves=waves, prepared=prepared, clock_tail=clock_tail,
        data_tail=data_tail, settle=settle, gap=gap, fast_slew=fast_slew, watch_both_edges=watch_both_edges)


def constraint_plan(structure, roles, table, variant, fast_slew, settle, side=()):
    """The preparing and tested edges of one search of one side state.

    The side state holds every other next_state pin at a level under which the captured value
    follows the constrained pin, so that the old value is kept on one side of the boundary and the
    new one captured on the other. The stored sequence leaves the output at its start value, and the
    present history is that state rested at the held levels, the held state's DC point.
    """
    kind, data_edge, pin = table
    edge = "rising" if roles.clock_edge == "rise" else "falling"
    rules = dict(TIMING_TYPES[f"{kind}_{edge}"].variants)
    if variant not in rules:
        raise BenchError(f"{structure.name}: {kind} has no {variant!r} search")
    if pin not in roles.constrained:
        raise BenchError(f"{structure.name}: {pin} is not a constrained pin of its ff group")
    if tuple(side) not in roles.sides(pin):
        raise BenchError(f"{structure.name}: {side_label(side) or 'no side state'} is not a side state of {pin}")
    held = dict(side)
    inactive_clock = 0 if roles.clock_edge == "rise" else 1
    new_level = 1 if data_edge == "rise" else 0
    old_level = 1 - new_level
    old_value, new_value = roles.captured({**held, pin: old_level}), roles.captured({**held, pin: new_level})
    fast = full_ramp(fast_slew)
    gap = settle / 3

    # the capture variant of hold starts the output at the new value, so that the clock
    # edge must flip it back to the old one while the constrained pin is already moving
    start_q = old_value if variant == "still" else new_value
    setting_level = old_level if roles.captured({**held, pin: old_level}) == start_q else new_level

    # every input rests at its level before the tested edges
    waves = {name.name: Wave(held.get(name.name, 0)) for name in structure.inputs}
    waves[pin] = Wave(old_level)
    waves[roles.clock] = Wave(inactive_clock)
    for other, level in ((roles.clear, roles.clear_level), (roles.preset, roles.preset_level)):
        if other is not None:
            waves[other] = Wave(1 - level)

    # a clock pulse stores the start value, with the constrained pin moved around it where it must be
    setting = [(pin, setting_level), (roles.clock, 1 - inactive_clock), (roles.clock, inactive_clock),
               (pin, old_level)]
    if setting_level == old_level:
        setting = setting[1:3]

    # the stored sequence starts in clear, where the cell has one, so that its state is known
    stored = {name: Wave(wave.level) for name, wave in waves.items()}
    now = gap
    if roles.clear:
        stored[roles.clear] = Wave(roles.clear_level)
        stored[roles.clear].move(now, 1 - roles.clear_level, fast)
        now += fast + gap
    for moved, level in setting:
        stored[moved].move(now, level, fast)
        now += fast + gap

    # the output is watched for the captured value in setup, the kept value in hold
    target = new_value if kind == "setup" else old_value
    start = new_value if variant == "capture" else old_value
    plan = tested_plan(structure, roles, (kind, variant, rules[variant]), pin, (old_level, new_level),
                       (start, target), waves, gap, (settle, gap, fast_slew), side,
                       f"{structure.name} {kind} of {pin} {edge_name(new_level)}")
    return replace(plan, stored=stored, stored_until=now + gap, setting=tuple(setting))


def release_plan(structure, roles, table, variant, fast_slew, settle, side=()):
    """The preparing and tested edges of one recovery or removal search of an asynchronous pin.

    The cell is cleared (or preset) from power-up with no preparing edge, so that the present history
    is the operating point, and the side state holds the data pin at the value opposite to the forced
    one. Nets that the forced state leaves floating take other levels after a clock pulse or a release
    pulse, which the history study gives as preparing histories.
    """
    kind, release_edge, pin = table
    edge = "rising" if roles.clock_edge == "rise" else "falling"
    rules = dict(TIMING_TYPES[f"{kind}_{edge}"].variants)
    if variant not in rules:
        raise BenchError(f"{structure.name}: {kind} has no {variant!r} search")
    if pin not in (roles.clear, roles.preset):
        raise BenchError(f"{structure.name}: {pin} is not an asynchronous pin of its ff group")
    active = roles.clear_level if pin == roles.clear else roles.preset_level
    if edge_name(1 - active) != release_edge:
        raise BenchError(f"{structure.name}: the {release_edge} edge of {pin} does not release it")
    if tuple(side) not in roles.released_sides(pin):
        raise BenchError(f"{structure.name}: {side_label(side) or 'no side state'} is not a side state of {pin}")
    held = dict(side)
    forced = roles.forced(pin)
    inactive_clock = 0 if roles.clock_edge == "rise" else 1
    gap = settle / 3

    # forced at power-up, with the other asynchronous pin released
    waves = {name.name: Wave(held.get(name.name, 0)) for name in structure.inputs}
    waves[roles.clock] = Wave(inactive_clock)
    for other, level in ((roles.clear, roles.clear_level), (roles.preset, roles.preset_level)):
        if other is not None:
            waves[other] = Wave(active if other == pin else 1 - level)

    # recovery watches for the captured value, removal for the forced one kept
    target = 1 - forced if kind == "recovery" else forced
    return tested_plan(structure, roles, (kind, variant, rules[variant]), pin, (active, 1 - active),
                       (forced, target), waves, gap, (settle, gap, fast_slew), side,
                       f"{structure.name} {kind} of {pin} {release_edge}", watch_both_edges=True)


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

    # clock to output at every level of the next_state pins
    for levels in roles.assignments():
        captured = roles.captured(levels)
        moves = release + list(levels.items())
        if captured == state:
            flip = roles.flipping(levels)
            moves = release + [(pin, level) for pin, level in levels.items() if pin != flip] + [
                (flip, 1 - levels[flip])] + pulse + [(flip, levels[flip])]
        side = tuple(levels.items()) if len(levels) > 1 else ()
        edges.append(DirectEdge(roles.clock, active_clock, dict(start), tuple(moves),
                                outputs(captured, roles.clock), side))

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

    def constraint_sides(self, table):
        if table.search in RELEASE_SEARCHES:
            return self.roles.released_sides(table.pin)
        return self.roles.sides(table.pin)

    def constraint_plan(self, table, variant, fast_slew, settle, side=()):
        if TableKey(*table).search in RELEASE_SEARCHES:
            return release_plan(self.structure, self.roles, table, variant, fast_slew, settle, side)
        return constraint_plan(self.structure, self.roles, table, variant, fast_slew, settle, side)

    def capacitance_plan(self, pin, slew, settle):
        return capacitance_plan(self.structure, self.roles, pin, slew, settle)

    def check_edges(self):
        return check_edges(self.structure, self.roles)

    def history_pins(self, table):
        # while an asynchronous pin is held, neither a clock pulse nor its own release pulse captures
        if TableKey(*table).search in RELEASE_SEARCHES:
            return self.roles.constrained + (self.roles.clock, table.pin)

        # the clock's history stores the start value again by the plan's own clock pulse
        return self.roles.constrained + (self.roles.clock,)
