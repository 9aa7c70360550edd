import itertools
import os
from dataclasses import dataclass
from pathlib import Path

from .arcs import flipflop_roles
from .jobs import at_point
from .measure import REFERENCE_SEPARATION, full_ramp
from .spice import Session, cell_deck

NS = 1e-9
PF = 1e-12
MAXIMUM_STEP = 50e-12

# an output counts as settled before the measured edge within this share of the supply
SETTLED_SHARE = 0.02
SPACING_TRIES = 3


class DirectError(Exception):
    pass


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
    def label(self):
        text = f"{self.pin} {'rise' if self.level else 'fall'}"
        if self.side:
            text += " with " + " ".join(f"{pin}={level}" for pin, level in self.side)
        return text


def flipflop_edges(structure):
    """The measured edges of a flip-flop's delay tables, each written from the ff group alone.

    Every edge starts with the cell held in clear (or in preset where it has no clear), and each
    output is keyed by its own pin, the measured pin and its own edge.
    """
    roles = flipflop_roles(structure)
    active_clock = 1 if roles.clock_edge == "rise" else 0
    start = {pin.name: 0 for pin in structure.inputs}
    for pin, level in ((roles.clear, roles.clear_level), (roles.preset, roles.preset_level)):
        if pin is not None:
            start[pin] = 1 - level
    start[roles.clock] = 1 - active_clock
    if roles.clear is not None:
        held, held_level, state = roles.clear, roles.clear_level, 0
    elif roles.preset is not None:
        held, held_level, state = roles.preset, roles.preset_level, 1
    else:
        raise DirectError(f"{structure.name} has no clear or preset to start from a known state")
    start[held] = held_level
    release = [(held, 1 - held_level)]
    pulse = [(roles.clock, active_clock), (roles.clock, 1 - active_clock)]

    def outputs(state_after, related):
        edge = "rise" if state_after else "fall"
        opposite = "fall" if state_after else "rise"
        return tuple([(output, related, edge) for output in roles.true_outputs]
                     + [(output, related, opposite) for output in roles.inverted_outputs])

    edges = []

    # clock to output, each captured value
    for captured in (1 - state, state):
        moves = release + [(roles.data, captured)]
        if captured == state:
            moves = release + [(roles.data, 1 - captured)] + pulse + [(roles.data, captured)]
        edges.append(DirectEdge(roles.clock, active_clock, dict(start), tuple(moves), outputs(captured, roles.clock)))

    # asynchronous pins under every level of the other inputs
    # the clock moves first, so that a data move after it is never captured
    asynchronous = [(roles.clear, roles.clear_level, 0), (roles.preset, roles.preset_level, 1)]
    others = [roles.clock] + [pin.name for pin in structure.inputs
                              if pin.name not in (roles.clock, roles.clear, roles.preset)]
    for pin, level, state_after in asynchronous:
        if pin is None:
            continue
        opposite = release + [(roles.data, 1 - state_after)] + pulse
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            edges.append(DirectEdge(pin, level, dict(start), tuple(opposite + list(side)),
                                    outputs(state_after, pin), side))
    return edges


def waves(edge, vdd, slew, spacing, preparing_ramp):
    """The PWL points of every source and the start of the measured edge.

    Each preparing move that changes a level starts one spacing after the previous one, and the
    measured edge starts one spacing after the last, so every other input has been still that long.
    """
    if spacing < REFERENCE_SEPARATION * (1 - 1e-9):
        raise DirectError(f"{edge.label}: a spacing of {spacing * 1e9:.3f} ns is shorter than the reference "
                          f"separation of {REFERENCE_SEPARATION * 1e9:g} ns")
    levels = dict(edge.start)
    points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
    now = spacing
    for pin, level in edge.moves:
        if levels[pin] == level:
            continue
        points[pin] += [(now, levels[pin] * vdd), (now + preparing_ramp, level * vdd)]
        levels[pin] = level
        now += preparing_ramp + spacing
    if levels[edge.pin] == edge.level:
        raise DirectError(f"{edge.label}: {edge.pin} already rests at {edge.level} before its measured edge")
    ramp = full_ramp(slew)
    points[edge.pin] += [(now, levels[edge.pin] * vdd), (now + ramp, edge.level * vdd)]
    return points, now, ramp


def pwl_alter(pin, points):
    values = " ".join(f"{time:.12g} {level:.9g}" for time, level in points)
    return f"alter @v{pin.lower()}[pwl] = [ {values} ]"


def edge_measures(edge, vdd, start, thresholds):
    """Measures of each output after the measured edge's start, and of its level at that start."""
    low, high = thresholds
    lines = []
    for number, (output, _, output_edge) in enumerate(edge.outputs):
        node = output.lower()
        lines.append(f"meas tran before_{number} find v({node}) at={start:.12g}")
        for suffix, share in (("mid", 0.5), ("low", low), ("high", high)):
            lines.append(f"meas tran {suffix}_{number} when v({node})={vdd * share:.6g} {output_edge}=1 td={start:.12g}")
    return lines


class DirectSession:
    """Transients of one direct edge, each written out in full from time zero."""

    def __init__(self, paths, corner, structure, edge, folder, thresholds):
        self.corner, self.edge, self.thresholds = corner, edge, thresholds
        vdd = corner.vdd
        sources = [f"v{pin.lower()} {pin.lower()} 0 pwl(0 {level * vdd:.6g} 1 {level * vdd:.6g})"
                   for pin, level in edge.start.items()]
        self.loads = [f"cload_{pin.name.lower()}" for pin in structure.outputs]
        loads = [f"{name} {name[len('cload_'):]} 0 1e-15" for name in self.loads]
        deck = cell_deck(paths, corner, structure.name, structure.ports, sources, loads, {},
                         f"{structure.name} direct {edge.label}, {corner.name}")
        self.session = Session(paths, folder, deck, name="direct")

    def close(self):
        self.session.close()

    def run(self, slew, load, spacing, preparing_ramp):
        """Delay and transition of each output in seconds, or None where the spacing proved short."""
        vdd = self.corner.vdd
        points, start, ramp = waves(self.edge, vdd, slew, spacing, preparing_ramp)
        alters = [pwl_alter(pin, wave) for pin, wave in points.items()]
        alters += [f"alter {name} {load:.9g}" for name in self.loads]
        measures = edge_measures(self.edge, vdd, start, self.thresholds)
        crossings = [line.split()[2] for line in measures if not line.split()[2].startswith("before")]
        values, missing = self.session.transient(min(ramp / 20, 5e-12), start + ramp + spacing, measures,
                                                 may_fail=crossings, alters=alters, temp=self.corner.temp,
                                                 maximum_step=MAXIMUM_STEP)
        if missing:
            return None
        return read_edge(self.edge, values, vdd, start + ramp / 2)


def read_edge(edge, values, vdd, reference):
    """Delay and transition of each output in seconds, or None where an output had not settled before
    the measured edge."""
    results = {}
    for number, (output, related, output_edge) in enumerate(edge.outputs):
        resting = 0.0 if output_edge == "rise" else vdd
        try:
            before, middle = values[f"before_{number}"], values[f"mid_{number}"]
            low, high = values[f"low_{number}"], values[f"high_{number}"]
        except KeyError as error:
            raise DirectError(f"{edge.label}: the run did not measure {error.args[0]}") from error
        if abs(before - resting) > SETTLED_SHARE * vdd:
            return None
        results[(output, related, output_edge)] = (middle - reference, abs(high - low))
    return results


def edge_job(paths, corner, structure, edge, points, fast_slew, spacing, folder, thresholds):
    """One direct edge at every point, in ns and pF. A spacing that proves short is doubled, up to
    SPACING_TRIES runs of a point."""
    folder = Path(folder) / f"worker_{os.getpid()}"
    session = DirectSession(paths, corner, structure, edge, folder, thresholds)
    found, transients = {}, 0
    try:
        for slew, load in points:
            tried = spacing
            for _ in range(SPACING_TRIES):
                transients += 1
                result = at_point(edge.label, f"slew {slew:.6g} ns, load {load:.6g} pF",
                                  lambda: session.run(slew * NS, load * PF, tried, full_ramp(fast_slew * NS)))
                if result is not None:
                    break
                tried *= 2
            else:
                raise DirectError(f"{edge.label} at slew {slew:.6g} ns, load {load:.6g} pF: the outputs had not "
                                  f"settled and finished within a spacing of {tried / 2 * 1e9:.3g} ns, "
                                  f"after {SPACING_TRIES} runs")
            found[(slew, load)] = {key: (delay / NS, transition / NS) for key, (delay, transition) in result.items()}
        cpu = session.session.cpu_seconds()
    finally:
        session.close()
    return found, transients, cpu


def slowest(found_by_edge):
    """The largest delay and the largest transition of each output edge at each point, over every edge
    that moves it."""
    slowest_found = {}
    for found in found_by_edge:
        for point, results in found.items():
            at = slowest_found.setdefault(point, {})
            for key, (delay, transition) in results.items():
                if key in at:
                    delay, transition = max(delay, at[key][0]), max(transition, at[key][1])
                at[key] = (delay, transition)
    return slowest_found


def first_spacing(settle):
    return max(REFERENCE_SEPARATION, settle / 2)
