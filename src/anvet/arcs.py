from dataclasses import dataclass
from typing import NamedTuple


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class TimingType:
    """How one Liberty timing type is measured, written and judged.

    measure is "delay" or "constraint", or "pulse" for minimum pulse width. A constraint search runs
    one variant a start state of the output, each with its pass rule, and the first variant gives
    the written value unless a later one raises it.
    """
    measure: str
    tables: tuple
    search: str | None = None
    variants: tuple = ()
    sdf_edges: str | None = None
    built: bool = True


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
SETUP_VARIANTS = (("still", "capture"),)
HOLD_VARIANTS = (("capture", "capture"), ("still", "still"))

# removal keeps one output-still search, since the output cannot start opposite to the forced value
RECOVERY_VARIANTS = (("still", "capture"),)
REMOVAL_VARIANTS = (("still", "still"),)

TIMING_TYPES = {
    "rising_edge": TimingType("delay", DELAY_TABLES, sdf_edges="start_edge"),
    "falling_edge": TimingType("delay", DELAY_TABLES, sdf_edges="start_edge"),
    "clear": TimingType("delay", DELAY_TABLES, sdf_edges="start_edge"),
    "preset": TimingType("delay", DELAY_TABLES, sdf_edges="start_edge"),
    "setup_rising": TimingType("constraint", CONSTRAINT_TABLES, "setup", SETUP_VARIANTS, "both_edges"),
    "setup_falling": TimingType("constraint", CONSTRAINT_TABLES, "setup", SETUP_VARIANTS, "both_edges"),
    "hold_rising": TimingType("constraint", CONSTRAINT_TABLES, "hold", HOLD_VARIANTS, "both_edges"),
    "hold_falling": TimingType("constraint", CONSTRAINT_TABLES, "hold", HOLD_VARIANTS, "both_edges"),
    "recovery_rising": TimingType("constraint", CONSTRAINT_TABLES, "recovery", RECOVERY_VARIANTS, "both_edges"),
    "recovery_falling": TimingType("constraint", CONSTRAINT_TABLES, "recovery", RECOVERY_VARIANTS, "both_edges"),
    "removal_rising": TimingType("constraint", CONSTRAINT_TABLES, "removal", REMOVAL_VARIANTS, "both_edges"),
    "removal_falling": TimingType("constraint", CONSTRAINT_TABLES, "removal", REMOVAL_VARIANTS, "both_edges"),
    "min_pulse_width": TimingType("pulse", CONSTRAINT_TABLES, built=False),
    "combinational": TimingType("delay", DELAY_TABLES, built=False),
}

# the edge of each table and the part of a delay measurement that it holds
TABLE_PARTS = {"cell_rise": ("rise", 0), "rise_transition": ("rise", 1), "cell_fall": ("fall", 0),
               "fall_transition": ("fall", 1), "rise_constraint": ("rise", None), "fall_constraint": ("fall", None)}


class TableKey(NamedTuple):
    """One searched constraint table: the constrained pin, the search and the constrained pin's edge."""
    search: str
    edge: str
    pin: str

    @property
    def name(self):
        return f"{self.pin}_{self.search}_{self.edge}"


def timing_type(name):
    try:
        return TIMING_TYPES[name]
    except KeyError:
        raise ArcError(f"timing type {name!r} is not in the table of timing types") from None


def built(arc, measure):
    """Whether the fixed-supply path measures and writes this arc as the given kind."""
    found = TIMING_TYPES.get(arc.timing_type)
    return found is not None and found.built and found.measure == measure


def constraint_tables(arcs):
    """The searched constraint tables of an arc list in the order of the arcs."""
    tables = []
    for arc in arcs:
        if built(arc, "constraint"):
            search = TIMING_TYPES[arc.timing_type].search
            tables += [TableKey(search, TABLE_PARTS[name][0], arc.pin) for name in arc.tables]
    if len(set(tables)) != len(tables):
        raise ArcError("two arcs give the same constraint table")
    return tables


def constraint_key(arc, table_name):
    return TableKey(TIMING_TYPES[arc.timing_type].search, TABLE_PARTS[table_name][0], arc.pin)


def search_variants(search):
    """The variants of a constraint search in the order that they run."""
    for found in TIMING_TYPES.values():
        if found.search == search and found.built:
            return tuple(name for name, _ in found.variants)
    raise ArcError(f"no built timing type runs a {search!r} search")


def raised_search(search):
    """Whether a later variant of the search may raise the value of its first."""
    return len(search_variants(search)) > 1


def arc_key(arc):
    return arc.pin, arc.related_pin, arc.timing_type, arc.when


def compare_with_kit(derived, kit_arcs):
    derived_keys = {arc_key(a): a for a in derived}
    kit_keys = {arc_key(a): a for a in kit_arcs}
    only_derived = sorted(set(derived_keys) - set(kit_keys), key=str)
    only_kit = sorted(set(kit_keys) - set(derived_keys), key=str)
    shared = set(derived_keys) & set(kit_keys)
    sense_differs = sorted((key for key in shared if derived_keys[key].timing_sense != kit_keys[key].timing_sense),
                           key=str)
    condition_differs = sorted((key for key in shared if derived_keys[key].sdf_cond != kit_keys[key].sdf_cond),
                               key=str)
    return {"only_derived": only_derived, "only_kit": only_kit, "sense_differs": sense_differs,
            "condition_differs": condition_differs}
