from dataclasses import dataclass, field

NS = 1e-9
SLEW_SHARE = 0.6
PREPARE_GAP = 1.0 * NS
PASS_PUSH_OUT = 1.10
DISTURB_SHARE = 0.10
REFERENCE_SEPARATION = 2.0 * NS

# searches whose constrained edge comes the separation before the clock edge, the others after it
LEADING_SEARCHES = ("setup", "recovery")


class BenchError(Exception):
    pass


class MeasureError(Exception):
    pass


def full_ramp(slew):
    return slew / SLEW_SHARE


def edge_name(level):
    return "rise" if level == 1 else "fall"


class Wave:
    def __init__(self, level):
        self.level = level
        self.points = [(0.0, level)]

    def move(self, start, level, ramp):
        if level == self.level:
            return False
        if start < self.points[-1][0]:
            raise MeasureError(f"edge at {start} s comes before the previous one")
        self.points.append((start, self.level))
        self.points.append((start + ramp, level))
        self.level = level
        return True

    def pwl(self, vdd, symbolic=None):
        parts = []
        for time, level in self.points:
            parts.append(f"{time:.6e} {level * vdd:.6g}")
        if symbolic:
            parts.extend(symbolic)
        return "pwl(" + " ".join(parts) + ")"


@dataclass
class DelayEvent:
    """One measured edge and the preparing edges that lead the cell into its state."""
    pin: str
    level: int
    waves: dict
    prepared: float
    outputs: list
    side: dict = field(default_factory=dict)

    def lead(self):
        """How long every other input has been still when the state is read."""
        last = max(wave.points[-1][0] for wave in self.waves.values())
        return self.prepared - last


def check_lead(event):
    if event.lead() < REFERENCE_SEPARATION * (1 - 1e-9):
        raise MeasureError(f"the inputs are still for {event.lead() * 1e9:.3f} ns before {event.pin} is measured, "
                           f"less than the reference separation of {REFERENCE_SEPARATION * 1e9:g} ns")


@dataclass
class ConstraintPlan:
    """The preparing edges of one constraint search kind and the tested edges that follow them.

    The tested edges take their times and ramps from the deck parameters tc, td, rc and rd, so one
    deck serves every point. The output starts at start_level and is judged against target_level
    by the rule, "capture" or "still". With watch_both_edges the output is watched from the earlier
    of the two tested edges, not from the clock edge alone.

    Where stored is given, its edges store the output's start value in a run of their own, read at
    stored_until, and the held levels of waves then rest on that state before their own edges run.
    setting holds the moves, from the held levels, that store the output by a clock edge.
    """
    title: str
    kind: str
    variant: str
    rule: str
    clock: str
    clock_levels: tuple
    constrained: str
    old_level: int
    new_level: int
    output: str
    start_level: int
    target_level: int
    waves: dict
    prepared: float
    clock_tail: list
    data_tail: list
    settle: float
    gap: float
    fast_slew: float
    watch_both_edges: bool = False
    stored: dict | None = None
    stored_until: float = 0.0
    setting: tuple = ()

    @property
    def leads(self):
        return self.kind in LEADING_SEARCHES


@dataclass(frozen=True)
class DirectEdge:
    """One measured edge of the check, led by input moves spaced apart by a settling time."""
    pin: str
    level: int
    start: dict
    moves: tuple
    outputs: tuple
    side: tuple = ()

    @property
    def levels(self):
        """The level of every input when the measured edge starts."""
        levels = dict(self.start)
        levels.update(self.moves)
        return levels

    @property
    def label(self):
        text = f"{self.pin} {'rise' if self.level else 'fall'}"
        if self.side:
            text += " with " + " ".join(f"{pin}={level}" for pin, level in self.side)
        return text


def setup_passes(captured, clock_to_output, reference):
    return bool(captured) and clock_to_output is not None and clock_to_output <= PASS_PUSH_OUT * reference


def hold_still_passes(excursion, vdd):
    return excursion is not None and excursion <= DISTURB_SHARE * vdd


def capture_figure(level_at_deadline, target, vdd):
    # positive once the output has crossed half the supply toward its target by the deadline
    if level_at_deadline is None:
        return None
    return (level_at_deadline - vdd / 2) if target == 1 else (vdd / 2 - level_at_deadline)


def still_figure(excursion, vdd):
    if excursion is None:
        return None
    return DISTURB_SHARE * vdd - excursion


def judged(plan, result, reference, vdd):
    """Whether a step passes the plan's rule, and the signed figure that the search splits on."""
    if plan.rule == "still":
        return hold_still_passes(result["excursion"], vdd), still_figure(result["excursion"], vdd)
    if plan.rule == "capture":
        return (setup_passes(result["captured"], result["clock_to_output"], reference),
                capture_figure(result["level_at_deadline"], plan.target_level, vdd))
    raise BenchError(f"{plan.title}: no pass rule {plan.rule!r}")


class Bench:
    """The stimulus and pass rules of one cell kind, built once for a cell."""
    kind = None

    def __init__(self, structure):
        self.structure = structure

    def refused(self, what):
        return BenchError(f"{self.structure.name}: the {self.kind} bench has no {what} yet")

    def arcs(self):
        raise self.refused("arc list")

    def delay_events(self, fast_slew, gap):
        raise self.refused("delay plan")

    def constraint_tables(self):
        raise self.refused("constraint plan")

    def constraint_sides(self, table):
        raise self.refused("constraint plan")

    def constraint_plan(self, table, variant, fast_slew, settle, side=()):
        raise self.refused("constraint plan")

    def capacitance_plan(self, pin, slew, settle):
        raise self.refused("capacitance plan")

    def check_edges(self):
        raise self.refused("check stimulus")

    def history_pins(self, table):
        raise self.refused("preparing histories")
