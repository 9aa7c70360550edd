from ..benches import bench_for
from ..benches.base import DISTURB_SHARE, MeasureError, full_ramp
from ..spice import Session, cell_deck
from .prepared import MAXIMUM_STEP, loads_for

NS = 1e-9
PF = 1e-12


def pin_capacitance(setting, pin, slew, folder, settle=1.0 * NS):
    paths, corner, structure = setting.paths, setting.corner, setting.structure
    waves, windows, stop = bench_for(structure).capacitance_plan(pin, slew, settle)
    sources = [f"v{name.lower()} {name.lower()} 0 {wave.pwl(corner.vdd)}" for name, wave in waves.items()]
    deck = cell_deck(paths, corner, structure.name, structure.ports, sources,
                     loads_for(structure), {"load": 1e-15},
                     f"{structure.name} capacitance of {pin}, {corner.name}")
    node = f"v{pin.lower()}"
    measures = []
    for edge, (begin, end) in windows.items():
        measures.append(f"meas tran charge_{edge} integ i({node}) from={begin:.6e} to={end:.6e}")
    for output in structure.outputs:
        measures.append(f"meas tran {output.name.lower()}_high max v({output.name.lower()}) from={windows['rise'][0]:.6e} to={stop:.6e}")
        measures.append(f"meas tran {output.name.lower()}_low min v({output.name.lower()}) from={windows['rise'][0]:.6e} to={stop:.6e}")
    step = min(full_ramp(slew) / 20, 5e-12)
    with Session(paths, folder, deck, name="capacitance") as session:
        values, _ = session.transient(step, stop, measures, temp=corner.temp, maximum_step=MAXIMUM_STEP)
        runs = session.runs
    for output in structure.outputs:
        swing = values[f"{output.name.lower()}_high"] - values[f"{output.name.lower()}_low"]
        if swing > DISTURB_SHARE * corner.vdd:
            raise MeasureError(f"{output.name} moved by {swing:.3f} V while {pin} was measured")
    rise = abs(values["charge_rise"]) / corner.vdd
    fall = abs(values["charge_fall"]) / corner.vdd
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}, runs


def describe_capacitance(job):
    return f"capacitance of {job[1]}", f"slew {job[2]:.6g} ns"


def capacitance_job(setting, pin, slew, folder):
    values, runs = pin_capacitance(setting, pin, slew * NS, folder)
    return pin, {name: value / PF for name, value in values.items()}, runs
