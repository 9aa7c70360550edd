import math
from dataclasses import dataclass
from pathlib import Path

from ..benches.flipflop import roles as flipflop_roles
from ..benches.latch import roles as latch_roles
from ..corner import Corner
from ..spice import Session, cell_deck
from .sweep import MAXIMUM_STEP, STEP, Shape, SweepError, edge_name, enabling_levels, opposite, started_in_clear

# the setup rule's reference separation
LEAD = 2e-9
MEASURE = "one_edge"


@dataclass(frozen=True)
class MeasuredEdge:
    instant: float
    reference_edge: str
    stop: float


@dataclass
class OneEdgePlan:
    reference: str
    output: str
    shapes: dict
    edges: dict
    window: float
    description: str


def clocked_plan(structure, arc, roles, clock, active_level, period, ramp):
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


def follower_plan(structure, arc, period, ramp):
    """The related pin's rise with the arc let through, from the cleared state where the cell has one,
    then its fall."""
    levels, _ = enabling_levels(structure, arc)
    shapes = {pin.name: Shape(levels.get(pin.name, 0)) for pin in structure.inputs}
    if structure.state is not None and structure.state.kind == "latch":
        roles = latch_roles(structure)
        cleared, _ = started_in_clear(structure, roles, period, ramp)
        for pin in (roles.clear, roles.preset):
            if pin:
                shapes[pin] = cleared[pin]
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


def plan_for(structure, arc, period, ramp):
    state = structure.state.kind if structure.state else None
    if arc.timing_type in ("rising_edge", "falling_edge") and state == "ff":
        roles = flipflop_roles(structure)
        active_level = 1 if roles.clock_edge == "rise" else 0
        shapes, edges = clocked_plan(structure, arc, roles, roles.clock, active_level, period, ramp)
        description = "one clock edge from the cleared state, the data set 2 ns before it"
    elif arc.timing_type in ("rising_edge", "falling_edge") and state == "latch":
        roles = latch_roles(structure)
        shapes, edges = clocked_plan(structure, arc, roles, roles.enable, roles.enable_level, period, ramp)
        description = "the latch opened once from the cleared state, the data set 2 ns before it"
    elif arc.timing_type == "combinational" and (structure.clock_gate or state == "latch"):
        shapes, edges = follower_plan(structure, arc, period, ramp)
        start = "the cleared state" if state == "latch" else "rest"
        description = f"one edge of {arc.related_pin} from {start} with the arc let through"
    else:
        raise SweepError(f"the one-edge deck of a {arc.timing_type} arc of a {state or 'combinational'} cell "
                         "is not built")
    return OneEdgePlan(arc.related_pin, arc.pin, shapes, edges, period / 2, description)


def deck_text(paths, structure, plan, process, temp, load, vdd):
    sources = []
    for pin, shape in sorted(plan.shapes.items()):
        sources.extend(shape.source(pin.lower()))
    loads = [f"c_{p.name.lower()} {p.name.lower()} 0 {load:.6g}p" for p in structure.outputs]
    return cell_deck(paths, Corner(process, vdd, temp), structure.name, structure.ports, sources, loads, {},
                     f"one-edge deck of {structure.name} {plan.reference} to {plan.output}")


def delay_measure(plan, edge, vdd, ramp):
    measured = plan.edges[edge]
    start = measured.instant - ramp
    return (f"meas tran {MEASURE} trig v({plan.reference.lower()}) val={vdd / 2:.9g} td={start:.9e} "
            f"{measured.reference_edge}=1 targ v({plan.output.lower()}) val={vdd / 2:.9g} td={start:.9e} {edge}=1")


class OneEdgeRuns:
    """Transients of the one-edge deck in one ngspice session a temperature, kept by supply and edge."""

    def __init__(self, paths, bench, setting, folder):
        self.paths, self.bench, self.setting, self.folder = paths, bench, setting, Path(folder)
        self.ramp = bench.short_plan.ramp
        self.plan = plan_for(bench.structure, bench.arc, setting.period, self.ramp)
        self.sessions = {}
        self.delays = {}
        self.seconds = 0.0

    def session(self, temp, vdd):
        if temp not in self.sessions:
            name = f"m{-temp:g}C" if temp < 0 else f"{temp:g}C"
            deck = deck_text(self.paths, self.bench.structure, self.plan, self.setting.process, temp,
                             self.bench.load, vdd)
            self.sessions[temp] = Session(self.paths, self.folder / name, deck, name="one_edge")
        return self.sessions[temp]

    def delay(self, temp, vdd, edge):
        # no operating point, as in the sweep: that of sg13g2_dfrbp_2 at 125 C and 1.2041 V met a singular
        # matrix before gmin stepping found it, so each transient starts from zero and the clear settles the cell
        key = (temp, round(vdd, 6), edge)
        if key not in self.delays:
            session = self.session(temp, vdd)
            values, _ = session.transient(STEP, self.plan.edges[edge].stop,
                                          [delay_measure(self.plan, edge, vdd, self.ramp)], may_fail=(MEASURE,),
                                          params={"vdd": vdd}, temp=temp, maximum_step=MAXIMUM_STEP, uic=True)
            self.delays[key] = values.get(MEASURE)
        value = self.delays[key]
        if value is None or not 0 < value <= self.plan.window:
            return math.inf
        return value

    def close(self):
        for session in self.sessions.values():
            self.seconds += session.cpu_seconds()
            session.close()
        self.sessions = {}
