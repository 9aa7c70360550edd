from . import clock_gate, flipflop, latch
from .base import Bench, BenchError
from .flipflop import FlipFlop

# kinds whose bench is not built yet, named as the refusal names them
UNBUILT = {"latch": "latch", "clock_gate": "clock gate"}


def kind_of(structure):
    """The cell kind that its state group and clock_gating_integrated_cell give."""
    state = structure.state.kind if structure.state else None
    if state == "ff":
        return "flipflop"
    if state == "latch":
        return "latch"
    if state == "statetable" and structure.clock_gate:
        return "clock_gate"
    group = f"a {state} group" if state else "no state group"
    raise BenchError(f"{structure.name} has {group}"
                     f"{' without clock_gating_integrated_cell' if state == 'statetable' else ''}, "
                     "which fits no bench")


def ramp_stimulus(structure):
    """The module of the cell's kind whose ramp_plan and one_edge_plan drive the ramp path, which is
    built for every kind."""
    return {"flipflop": flipflop, "latch": latch, "clock_gate": clock_gate}[kind_of(structure)]


def bench_for(structure):
    kind = kind_of(structure)
    if kind in UNBUILT:
        raise BenchError(f"{structure.name} is a {UNBUILT[kind]} cell, and the {UNBUILT[kind]} bench is not built yet")
    return FlipFlop(structure)


__all__ = ["Bench", "BenchError", "FlipFlop", "bench_for", "kind_of", "ramp_stimulus"]
