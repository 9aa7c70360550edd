import copy
from dataclasses import dataclass, replace

from ..benches.base import REFERENCE_SEPARATION, full_ramp
from ..benches.flipflop import HISTORY, RELEASE_SEARCHES
from .prepared import PREPARED_LEAD

# the check's own history of a pulsed pin is named by this prefix and the pin
OWN = "own-"

# the present preparation with every kept net set by .ic to its other end
FORCED = "forced"


class HistoryError(Exception):
    pass


@dataclass(frozen=True)
class History:
    """One preparing history of a side state: a pulse on an input pin whose return edge comes the
    reference separation before the tested edges, the check's own longer pulse where own is set, or the
    present preparation with nets set by .ic, each as (variant, node, volts)."""
    name: str
    pin: str | None = None
    forced: tuple = ()
    own: bool = False

    def overrides(self, variant):
        return {node: volts for found, node, volts in self.forced if found == variant}


def history_side(side, name):
    return tuple(side) + ((HISTORY, name),)


def split_side(side):
    """A side state's pin levels and the name of its history, None for the present one."""
    side = tuple(side)
    if side and side[-1][0] == HISTORY:
        return side[:-1], side[-1][1]
    return side, None


def histories_of(setting, table_name, side):
    return [history for name, found, history in setting.histories if name == table_name and found == tuple(side)]


def history_named(setting, table_name, side, name):
    for history in histories_of(setting, table_name, side):
        if history.name == name:
            return history
    raise HistoryError(f"{table_name}: no history {name!r} for side state {side!r}")


def with_histories(sides, setting, table_name):
    """The side states of a table, each followed by its own histories."""
    found = []
    for side in sides:
        found.append(tuple(side))
        found.extend(history_side(side, history.name) for history in histories_of(setting, table_name, side))
    return found


def pulsed(plan, pin, width=None):
    """The plan with one more pulse on pin at the end of its preparing edges, each level held for width
    after its edge's ramp, or for the plan's gap. The state is read so that the last edge's midpoint lies
    the reference separation before the first tested edge of a step.

    On a setup or hold plan, the clock's pulse is the plan's own setting moves, which store the start
    value again, since a bare clock pulse would capture the old value where the output starts at the new.
    """
    if pin not in plan.waves:
        raise HistoryError(f"{plan.title}: {pin} is not an input")
    level = plan.waves[pin].level
    moves = ((pin, 1 - level), (pin, level))
    if pin == plan.clock and plan.kind not in RELEASE_SEARCHES:
        if not plan.setting:
            raise HistoryError(f"{plan.title}: no clock pulse stores its start value")
        moves = plan.setting
    waves = copy.deepcopy(plan.waves)
    fast = full_ramp(plan.fast_slew)
    now = last = plan.prepared
    for moved, moved_level in moves:
        if not waves[moved].move(now, moved_level, fast):
            raise HistoryError(f"{plan.title}: {moved} already rests at {moved_level}")
        last = now
        now += fast + (plan.gap if width is None else width)
    read = last + fast / 2 + REFERENCE_SEPARATION - min(plan.gap, PREPARED_LEAD)
    return replace(plan, waves=waves, prepared=read - plan.gap, title=f"{plan.title}, after a {pin} pulse")


def own_pulse(plan, pin):
    """The check's own sequence to a history's ends: the pin held at its other level for the reference
    separation, where the characterisation's pulse holds it for the plan's gap."""
    found = pulsed(plan, pin, REFERENCE_SEPARATION)
    return replace(found, title=f"{plan.title}, after the check's {pin} pulse")
