from dataclasses import dataclass

from .kit import Arc


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class FlipFlopRoles:
    clock: str
    clock_edge: str
    data: str
    clear: str | None
    clear_level: int | None
    preset: str | None
    preset_level: int | None
    true_outputs: tuple
    inverted_outputs: tuple


def literal(expression):
    text = expression.replace(" ", "")
    if text.startswith("!"):
        name, level = text[1:], 0
    elif text.endswith("'"):
        name, level = text[:-1], 0
    else:
        name, level = text, 1
    if not name.replace("_", "").isalnum():
        raise ArcError(f"expression {expression!r} is not a single pin")
    return name, level


def asynchronous_pins_and_outputs(structure):
    """Clear and preset with their active levels, then the outputs of the state and of its inverse."""
    state = structure.state
    attributes = dict(state.attributes)
    clear, clear_level = literal(attributes["clear"]) if "clear" in attributes else (None, None)
    preset, preset_level = literal(attributes["preset"]) if "preset" in attributes else (None, None)
    true_name, inverted_name = state.args[0], state.args[1] if len(state.args) > 1 else None
    true_outputs = tuple(p.name for p in structure.outputs if p.function == true_name)
    inverted_outputs = tuple(p.name for p in structure.outputs if inverted_name and p.function == inverted_name)
    if not true_outputs and not inverted_outputs:
        raise ArcError(f"{structure.name} has no output driven by its {state.kind} group")
    return clear, clear_level, preset, preset_level, true_outputs, inverted_outputs


def flipflop_roles(structure):
    state = structure.state
    if state is None or state.kind != "ff":
        raise ArcError(f"{structure.name} has no ff group")
    attributes = dict(state.attributes)
    clock, clock_level = literal(attributes["clocked_on"])
    data, _ = literal(attributes["next_state"])
    return FlipFlopRoles(clock, "rise" if clock_level else "fall", data, *asynchronous_pins_and_outputs(structure))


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


def latch_roles(structure):
    state = structure.state
    if state is None or state.kind != "latch":
        raise ArcError(f"{structure.name} has no latch group")
    attributes = dict(state.attributes)
    enable, enable_level = literal(attributes["enable"])
    data, _ = literal(attributes["data_in"])
    return LatchRoles(enable, enable_level, data, *asynchronous_pins_and_outputs(structure))


def flipflop_arcs(structure):
    roles = flipflop_roles(structure)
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
            arcs.append(Arc(output, pin, other_type, opposite if true_type == "clear" else same, tables=other_tables))
        arcs.append(Arc(pin, roles.clock, f"recovery_{edge}", tables=("rise_constraint",) if level == 0 else ("fall_constraint",)))
        arcs.append(Arc(pin, roles.clock, f"removal_{edge}", tables=("rise_constraint",) if level == 0 else ("fall_constraint",)))
        arcs.append(Arc(pin, pin, "min_pulse_width", tables=("fall_constraint",) if level == 0 else ("rise_constraint",)))
    arcs.append(Arc(roles.data, roles.clock, f"setup_{edge}", tables=("rise_constraint", "fall_constraint")))
    arcs.append(Arc(roles.data, roles.clock, f"hold_{edge}", tables=("rise_constraint", "fall_constraint")))
    arcs.append(Arc(roles.clock, roles.clock, "min_pulse_width", tables=("rise_constraint", "fall_constraint")))
    return arcs


def derive_arcs(structure):
    if structure.state is not None and structure.state.kind == "ff":
        return flipflop_arcs(structure)
    raise ArcError(f"{structure.name}: arcs of a {structure.state.kind if structure.state else 'combinational'} "
                   "cell are not derived yet")


def compare_with_kit(derived, kit_arcs):
    derived_keys = {(a.pin, a.related_pin, a.timing_type): a for a in derived}
    kit_keys = {(a.pin, a.related_pin, a.timing_type): a for a in kit_arcs}
    only_derived = sorted(set(derived_keys) - set(kit_keys))
    only_kit = sorted(set(kit_keys) - set(derived_keys))
    sense_differs = sorted(key for key in set(derived_keys) & set(kit_keys)
                           if derived_keys[key].timing_sense != kit_keys[key].timing_sense)
    return {"only_derived": only_derived, "only_kit": only_kit, "sense_differs": sense_differs}
