import os
from pathlib import Path

from ..benches.base import REFERENCE_SEPARATION, full_ramp
from ..jobs import at_point
from ..spice import Session, cell_deck

NS = 1e-9
PF = 1e-12
MAXIMUM_STEP = 50e-12

# an output counts as settled before the measured edge within this share of the supply
SETTLED_SHARE = 0.02
SPACING_TRIES = 3


class DirectError(Exception):
    pass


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

    def __init__(self, setting, edge, folder):
        paths, corner, structure = setting.paths, setting.corner, setting.structure
        self.corner, self.edge, self.thresholds = corner, edge, setting.thresholds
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


def edge_job(setting, edge, points, spacing, folder):
    """One direct edge at every point, in ns and pF. A spacing that proves short is doubled, up to
    SPACING_TRIES runs of a point."""
    folder = Path(folder) / f"worker_{os.getpid()}"
    session = DirectSession(setting, edge, folder)
    found, transients = {}, 0
    try:
        for slew, load in points:
            tried = spacing
            for _ in range(SPACING_TRIES):
                transients += 1
                result = at_point(edge.label, f"slew {slew:.6g} ns, load {load:.6g} pF",
                                  lambda: session.run(slew * NS, load * PF, tried, full_ramp(setting.fast_slew * NS)))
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
