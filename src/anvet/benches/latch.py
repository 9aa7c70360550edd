from dataclasses import dataclass

from .base import BenchError
from .flipflop import asynchronous_pins, state_outputs
from .logic import literal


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
    state = structure.state
    if state is None or state.kind != "latch":
        raise BenchError(f"{structure.name} has no latch group")
    attributes = dict(state.attributes)
    for name in ("enable", "data_in"):
        if name not in attributes:
            raise BenchError(f"{structure.name}: its latch group has no {name}")
    enable, enable_level = literal(structure.name, "enable", attributes["enable"])
    data, data_level = literal(structure.name, "data_in", attributes["data_in"])
    if data_level != 1:
        raise BenchError(f"{structure.name}: data_in {attributes['data_in']!r} inverts its pin")
    return LatchRoles(enable, enable_level, data, *asynchronous_pins(structure), *state_outputs(structure))
