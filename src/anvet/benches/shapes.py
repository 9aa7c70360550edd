from dataclasses import dataclass

from .base import REFERENCE_SEPARATION, BenchError, edge_name

CLOCK_ARCS = ("rising_edge", "falling_edge")

# the setup rule's reference separation, by which every one-edge deck leads its measured edge
LEAD = REFERENCE_SEPARATION


def not_swept(structure, arc, what):
    return BenchError(f"the {what} of a {arc.timing_type} arc of {structure.name} is not built; it drives clock "
                      "arcs of flip-flops and latches and the combinational arcs of latches and clock gates")


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


class Shape:
    """A 0 to 1 input shape whose transitions are centred on their nominal instants."""

    def __init__(self, level):
        self.level = level
        self.points = [(0.0, float(level))]

    def move(self, instant, level, ramp):
        if level == self.level:
            return
        if instant - ramp / 2 <= self.points[-1][0]:
            raise BenchError(f"transition at {instant:.6g} s overlaps the one before it")
        self.points.append((instant - ramp / 2, float(self.level)))
        self.points.append((instant + ramp / 2, float(level)))
        self.level = level

    def source(self, node):
        if len(self.points) == 1:
            return [f"b{node} {node} 0 v=v(vdd)*{self.points[0][1]:g}"]
        pairs = [f"{t:.6e} {v:g}" for t, v in self.points]
        lines = [f"vshape_{node} shape_{node} 0 pwl("]
        lines += ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
        lines.append("+ )")
        lines.append(f"b{node} {node} 0 v=v(vdd)*v(shape_{node})")
        return lines


@dataclass
class Plan:
    """The ramp stimulus of one arc and the reference edges that it pairs with output edges."""
    reference: str
    output: str
    active: dict
    shapes: dict
    events: list
    period: float
    ramp: float
    stop: float
    description: str


@dataclass(frozen=True)
class MeasuredEdge:
    instant: float
    reference_edge: str
    stop: float


@dataclass
class OneEdgePlan:
    """The one-edge stimulus of one arc, with the instant and stop time of each output edge."""
    reference: str
    output: str
    shapes: dict
    edges: dict
    window: float
    description: str


def started_in_clear(structure, roles, period, ramp):
    """Input shapes that hold clear, or preset where the cell has no clear, for a quarter period."""
    shapes = {pin.name: Shape(0) for pin in structure.inputs}
    for pin, level in ((roles.clear, roles.clear_level), (roles.preset, roles.preset_level)):
        if pin:
            shapes[pin] = Shape(1 - level)
    start_pin, start_level, state = roles.clear, roles.clear_level, 0
    if start_pin is None:
        start_pin, start_level, state = roles.preset, roles.preset_level, 1
    if start_pin is None:
        raise BenchError(f"{structure.name} has no clear or preset to start from a known state")
    shapes[start_pin] = Shape(start_level)
    shapes[start_pin].move(period / 4, 1 - start_level, ramp)
    return shapes, state


def clocked_one_edge(structure, arc, roles, clock, active_level, period, ramp):
    """The cleared cell captures the other value at the clock's first active edge, 2 ns after the clear
    was released and the data set, and the transient of that output edge stops before the clock returns.
    The opposite output edge needs that value first, so its transient goes on: the clock returns, the data
    takes the cleared value 2 ns later, and the clock's second active edge 2 ns after that is measured.
    """
    shapes, state = started_in_clear(structure, roles, period, ramp)
    release = period / 4
    data, reference = Shape(state), Shape(1 - active_level)
    shapes[roles.data], shapes[clock] = data, reference
    true_output = arc.pin in roles.true_outputs

    # first capture
    data.move(release, 1 - state, ramp)
    first = release + LEAD + ramp
    reference.move(first, active_level, ramp)

    # second capture
    back = first + period / 2
    reference.move(back, 1 - active_level, ramp)
    data.move(back + LEAD + ramp, state, ramp)
    second = back + 2 * (LEAD + ramp)
    reference.move(second, active_level, ramp)

    active = edge_name(active_level)
    first_edge = edge_name(1 - state if true_output else state)
    edges = {first_edge: MeasuredEdge(first, active, back - ramp),
             opposite(first_edge): MeasuredEdge(second, active, second + period / 2)}
    return shapes, edges


def follower_plan(structure, arc, levels, held, periods, period, ramp):
    """Both edges of the related pin each period, with the side inputs at the levels that let them through."""
    if arc.timing_sense not in ("positive_unate", "negative_unate"):
        raise BenchError(f"{structure.name} {arc.related_pin}:{arc.pin} is {arc.timing_sense}, not unate")
    if arc.related_pin in levels:
        raise BenchError(f"{arc.related_pin} of {structure.name} is held to let the arc through")

    # side inputs held enabling, so that every edge of the related pin reaches the output
    shapes = {pin.name: Shape(levels.get(pin.name, 0)) for pin in structure.inputs}
    related = Shape(0)
    shapes[arc.related_pin] = related
    same = arc.timing_sense == "positive_unate"
    events = []
    for k in range(1, periods + 1):
        related.move(k * period, 1, ramp)
        related.move(k * period + period / 2, 0, ramp)
        events.append((k * period, "rise", "rise" if same else "fall"))
        events.append((k * period + period / 2, "fall", "fall" if same else "rise"))
    active = {"rise": "rise", "fall": "fall"} if same else {"rise": "fall", "fall": "rise"}
    return Plan(arc.related_pin, arc.pin, active, shapes, events, period, ramp, (periods + 1) * period,
                f"combinational arc, {held}, both edges of {arc.related_pin} active")


def follower_one_edge(structure, arc, levels, period, ramp, cleared=None):
    """The related pin's rise with the arc let through, then its fall; cleared gives the shapes of the
    clear and preset pins where the cell starts from its cleared state."""
    shapes = {pin.name: Shape(levels.get(pin.name, 0)) for pin in structure.inputs}
    shapes.update(cleared or {})
    release = period / 4
    related = Shape(0)
    shapes[arc.related_pin] = related
    first = release + LEAD + ramp
    second = first + period / 2
    related.move(first, 1, ramp)
    related.move(second, 0, ramp)
    same = arc.timing_sense == "positive_unate"
    edges = {"rise" if same else "fall": MeasuredEdge(first, "rise", second - ramp),
             "fall" if same else "rise": MeasuredEdge(second, "fall", second + period / 2)}
    return shapes, edges
