from dataclasses import dataclass

from .base import BenchError, edge_name
from .logic import asynchronous_pins, group_attributes, literal, state_outputs
from .shapes import (CLOCK_ARCS, OneEdgePlan, Plan, Shape, clocked_one_edge, follower_one_edge, follower_plan, not_swept,
                     started_in_clear)


@dataclass(frozen=True)
class LatchRoles:
    enable: str
    enable_level: int
    data: str
    clear: str | None
    clear_level: int | None
    preset: str | None
    preset_level: int | None
    true_outputs: tuple
    inverted_outputs: tuple


def roles(structure):
    """The roles of a latch's pins, read from its latch group by evaluating each function."""
    attributes = group_attributes(structure, "latch", ("enable", "data_in"))
    enable, enable_level = literal(structure.name, "enable", attributes["enable"])
    data, data_level = literal(structure.name, "data_in", attributes["data_in"])
    if data_level != 1:
        raise BenchError(f"{structure.name}: data_in {attributes['data_in']!r} inverts its pin")
    return LatchRoles(enable, enable_level, data, *asynchronous_pins(structure), *state_outputs(structure))


def enabling_levels(structure):
    """The levels that hold the latch open with clear and preset released, and a description of them."""
    pins = roles(structure)
    levels = {pins.enable: pins.enable_level}
    for pin, level in ((pins.clear, pins.clear_level), (pins.preset, pins.preset_level)):
        if pin:
            levels[pin] = 1 - level
    return levels, f"the latch held open by {pins.enable} at {pins.enable_level}"


def gate_ramp_plan(structure, arc, periods, period, ramp):
    """The ramp stimulus of an arc from the opening edge of the gate, from the cleared state."""
    pins = roles(structure)
    if arc.related_pin != pins.enable:
        raise BenchError(f"{arc.related_pin} is not the enable of {structure.name}")
    if arc.pin not in pins.true_outputs + pins.inverted_outputs:
        raise BenchError(f"{arc.pin} is not driven by the latch group of {structure.name}")
    opening = edge_name(pins.enable_level)
    if arc.timing_type != f"{'rising' if opening == 'rise' else 'falling'}_edge":
        raise BenchError(f"{structure.name} opens on the {opening} of {pins.enable}, not on its {arc.timing_type}")

    # start closed
    shapes, state = started_in_clear(structure, pins, period, ramp)

    # half a cycle before the opening edge is the closing edge, where capture is a race, so the data
    # toggles a quarter period before it, in the middle of the closed phase
    enable, data = Shape(1 - pins.enable_level), Shape(state)
    shapes[pins.enable], shapes[pins.data] = enable, data
    events = []
    for k in range(1, periods + 1):
        state = 1 - state
        data.move(k * period - period / 4, state, ramp)
        enable.move(k * period, pins.enable_level, ramp)
        enable.move(k * period + period / 2, 1 - pins.enable_level, ramp)
        level = state if arc.pin in pins.true_outputs else 1 - state
        events.append((k * period, opening, edge_name(level)))
    active = {"rise": opening, "fall": opening}
    return Plan(arc.related_pin, arc.pin, active, shapes, events, period, ramp, (periods + 1) * period,
                f"{arc.timing_type} arc, data toggled a quarter period before each opening edge")


def follower_ramp_plan(structure, arc, periods, period, ramp):
    """The ramp stimulus of a data arc through the open latch."""
    levels, held = enabling_levels(structure)
    return follower_plan(structure, arc, levels, held, periods, period, ramp)


def gate_one_edge_plan(structure, arc, period, ramp):
    """The latch opened once from the cleared state for each output edge of a gate arc."""
    pins = roles(structure)
    shapes, edges = clocked_one_edge(structure, arc, pins, pins.enable, pins.enable_level, period, ramp)
    return OneEdgePlan(arc.related_pin, arc.pin, shapes, edges, period / 2,
                       "the latch opened once from the cleared state, the data set 2 ns before it")


def follower_one_edge_plan(structure, arc, period, ramp):
    """One edge of the data pin through the open latch for each output edge, from the cleared state."""
    pins = roles(structure)
    levels, _ = enabling_levels(structure)
    started, _ = started_in_clear(structure, pins, period, ramp)
    cleared = {pin: started[pin] for pin in (pins.clear, pins.preset) if pin}
    shapes, edges = follower_one_edge(structure, arc, levels, period, ramp, cleared)
    return OneEdgePlan(arc.related_pin, arc.pin, shapes, edges, period / 2,
                       f"one edge of {arc.related_pin} from the cleared state with the arc let through")


def ramp_plan(structure, arc, periods, period, ramp):
    if arc.timing_type in CLOCK_ARCS:
        return gate_ramp_plan(structure, arc, periods, period, ramp)
    if arc.timing_type == "combinational":
        return follower_ramp_plan(structure, arc, periods, period, ramp)
    raise not_swept(structure, arc, "sweep")


def one_edge_plan(structure, arc, period, ramp):
    if arc.timing_type in CLOCK_ARCS:
        return gate_one_edge_plan(structure, arc, period, ramp)
    if arc.timing_type == "combinational":
        return follower_one_edge_plan(structure, arc, period, ramp)
    raise not_swept(structure, arc, "one-edge deck")
