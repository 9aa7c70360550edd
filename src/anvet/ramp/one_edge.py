import math
from pathlib import Path

from ..benches import BenchError, ramp_stimulus
from ..corner import Corner
from ..spice import Session, cell_deck
from .sweep import MAXIMUM_STEP, STEP, SweepError

MEASURE = "one_edge"


def plan_for(structure, arc, period, ramp):
    try:
        return ramp_stimulus(structure).one_edge_plan(structure, arc, period, ramp)
    except BenchError as error:
        raise SweepError(str(error)) from error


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
