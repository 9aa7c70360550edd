from .base import BenchError
from .shapes import OneEdgePlan, follower_one_edge, follower_plan, not_swept


def enabling_levels(structure):
    """The clock gate's enable held high, so that every clock edge reaches the gated clock, and a
    description of it."""
    enables = [p.name for p in structure.inputs if p.clock_gate_enable]
    if len(enables) != 1:
        raise BenchError(f"{structure.name} has {len(enables)} clock_gate_enable_pin inputs, not one")
    return {enables[0]: 1}, f"{enables[0]} held high"


def ramp_plan(structure, arc, periods, period, ramp):
    """The ramp stimulus of a combinational arc of the clock gate, both edges of its related pin active."""
    if arc.timing_type != "combinational":
        raise not_swept(structure, arc, "sweep")
    levels, held = enabling_levels(structure)
    return follower_plan(structure, arc, levels, held, periods, period, ramp)


def one_edge_plan(structure, arc, period, ramp):
    """One edge of the related pin from rest for each output edge of a combinational arc."""
    if arc.timing_type != "combinational":
        raise not_swept(structure, arc, "one-edge deck")
    levels, _ = enabling_levels(structure)
    shapes, edges = follower_one_edge(structure, arc, levels, period, ramp)
    return OneEdgePlan(arc.related_pin, arc.pin, shapes, edges, period / 2,
                       f"one edge of {arc.related_pin} from rest with the arc let through")
