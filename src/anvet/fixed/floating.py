import math
from pathlib import Path

from ..arcs import TableKey, search_variants
from ..benches import bench_for
from ..benches.base import MeasureError
from ..benches.flipflop import labelled_side as labelled_side_of
from ..benches.flipflop import side_label
from ..benches.floating import FloatingError, Levels, history_nets, transistors
from ..jobs import run_jobs
from .constraints import (CHECK_BOUND, NS, ConstraintSearch, constraint_session, kit_point, prepared_state,
                          side_folder)
from .histories import FORCED, OWN, History, pulsed
from .search import BracketSearch, SearchError

PS = 1e-12

# a net is kept where its two ends move the boundary by more than a tenth of the check bound
KEEP_SHIFT_PS = CHECK_BOUND * 1e3 / 10

# ends closer than this in volts cannot move a step, and no forced search is run for them
SAME_END = 1e-3

# the forced search starts from a bracket this wide around the present boundary
FORCED_WIDTH = 10 * PS

# Both searches of the filter end this close to the boundary. At the 0.25 ps of the tables, the
# difference of two searches could stray by as much as the limit itself.
FILTER_RESOLUTION = 0.05 * PS

# a pulse leaves a net at its other end where it comes this close to the furthest pulse
SAME_OTHER_END = 5e-3

# a failed forced step of the check is searched from a bracket this wide above it
FAILED_WIDTH = 20 * PS


def node_levels(state, vdd):
    """The logic level of every net of a prepared state, named as in the subcircuit."""
    return {node.split(".")[-1]: int(volts > vdd / 2) for node, volts in state.items()}


def other_ends(idle, pulses, nets):
    """For each net, the pulse that leaves it furthest from its idle end, its voltage there and every pulse
    that comes as close, and under opposite the same on the other side of the idle end, where a pulse
    moves it there by SAME_END or more."""
    found = {}
    for net in nets:
        node = f"xdut.{net}"
        if node not in idle:
            raise FloatingError(f"net {net} is not in the prepared state")
        moved = {}
        for pin, state in pulses.items():
            if node not in state:
                raise FloatingError(f"net {net} is not in the state after the {pin} pulse")
            moved[pin] = state[node] - idle[node]

        def end(pins):
            pin = max(pins, key=lambda pin: abs(moved[pin]), default=None)
            if pin is None:
                return {"other": idle[node], "pin": None, "pins": []}
            volts = pulses[pin][node]
            return {"other": volts, "pin": pin,
                    "pins": [other for other in pulses if abs(pulses[other][node] - volts) <= SAME_OTHER_END]}

        furthest = end(moved)
        found[net] = {"idle": idle[node], **furthest}
        if furthest["pin"] is not None:
            sign = math.copysign(1.0, moved[furthest["pin"]])
            opposite = [pin for pin in moved if -sign * moved[pin] >= SAME_END]
            if opposite:
                found[net]["opposite"] = end(opposite)
    return found


def end_shifts(found):
    """The shift of each end of a net that the study searched: its other end and its opposite one."""
    shifts = {"other": found["shift_ps"]}
    if "opposite" in found:
        shifts["opposite"] = found["opposite"]["shift_ps"]
    return shifts


def kept_ends(found):
    return [end for end, shift in end_shifts(found).items() if abs(shift) > KEEP_SHIFT_PS]


def kept_nets(nets):
    return [net for net, found in nets.items() if kept_ends(found)]


def end_of(found, end):
    """The measured voltage, pulsed pin and reaching pins of one end of a net."""
    return found if end == "other" else found[end]


def end_volts(found, end):
    """The voltage of a net at one of its ends, idle, other or opposite, or None where it has no such end."""
    if end == "idle":
        return found["idle"]
    if end == "opposite" and end not in found:
        return None
    return end_of(found, end)["other"]


def outputs_unmoved(idle, state, structure, vdd, pin):
    for output in structure.outputs:
        node = output.name.lower()
        if (idle[node] > vdd / 2) != (state[node] > vdd / 2):
            raise FloatingError(f"a {pin} pulse before the tested edges moves {output.name}")


def study_job(setting, table, side, folder):
    """The history-dependent nets of one side state of a table, their two ends and how far each moves
    the boundary of each search variant at the table's kit-comparison point, each found by a search
    with the net forced by .ic to its other end."""
    table = TableKey(*table)
    structure, corner = setting.structure, setting.corner
    bench = bench_for(structure)
    devices = transistors(setting.paths.netlist, structure.name)
    x, y = kit_point(*setting.constraint_grid)
    folder = Path(folder) / f"{table.name}" / (side_folder(side) or "alone")
    found = {}
    transients = 0
    for variant in search_variants(table.search):
        where = f"{table.name} ({variant})" + (f" with {side_label(side)}" if side else "")
        try:
            plan = bench.constraint_plan(table, variant, setting.fast_slew * NS, setting.constraint_settle, side)
            idle, _, runs = prepared_state(setting, plan, folder / variant / "idle")
            transients += runs
            levels = node_levels(idle, corner.vdd)
            levels.update({pin: wave.level for pin, wave in plan.waves.items()})
            nets = history_nets(devices, Levels(levels, plan.waves))
            pulses = {}
            for pin in bench.history_pins(table):
                pulses[pin], _, runs = prepared_state(setting, pulsed(plan, pin), folder / variant / f"after_{pin}")
                transients += runs
                outputs_unmoved(idle, pulses[pin], structure, corner.vdd, pin)
            ends = other_ends(idle, pulses, nets)

            # the boundary of the present history at the kit point
            present = ConstraintSearch(setting, plan, folder / variant / "present")
            try:
                present.use_point(x * NS, y * NS)
                # the first bracket is too wide for the finer resolution, so it is searched at the tables' first
                search = BracketSearch(present.outcome)
                coarse = search.find().value
                search.resolution = FILTER_RESOLUTION
                boundary = search.find(coarse, FORCED_WIDTH).value
            finally:
                transients += present.runs
                present.close()

            # each net forced to each end in a session of its own
            for net, found_net in ends.items():
                for name, end in (("other", found_net), ("opposite", found_net.get("opposite"))):
                    if end is None:
                        continue
                    end["shift_ps"] = 0.0
                    if abs(end["other"] - found_net["idle"]) < SAME_END:
                        continue
                    forced = ConstraintSearch(setting, plan, folder / variant / f"forced_{net}_{name}",
                                              {f"xdut.{net}": end["other"]})
                    try:
                        forced.use_point(x * NS, y * NS)
                        moved = BracketSearch(forced.outcome, FILTER_RESOLUTION).find(boundary - FORCED_WIDTH / 2,
                                                                                      FORCED_WIDTH).value
                        end["shift_ps"] = (moved - boundary) / PS
                    finally:
                        transients += forced.runs
                        forced.close()
        except (FloatingError, MeasureError, SearchError) as error:
            raise FloatingError(f"{where}: {error}") from error
        found[variant] = {"boundary_ns": boundary / NS, "nets": ends, "kept": kept_nets(ends)}
    return {"table": table.name, "side": side_label(side), "point": [x, y], "variants": found,
            "transients": transients}


def describe_study(job):
    return TableKey(*job[1]).name, f"the history study of {side_label(job[2]) or 'its one state'}"


def study_cell(setting, folder, pool=None):
    """The history study of every constraint table and side state of a cell at its corner, and its
    transient count."""
    bench = bench_for(setting.structure)
    jobs = [(setting, table, side, folder) for table in bench.constraint_tables()
            for side in bench.constraint_sides(table)]
    found = run_jobs(study_job, jobs, pool=pool, describe=describe_study)
    record = {}
    for (_, table, side, _), study in zip(jobs, found):
        record.setdefault(TableKey(*table).name, {})[side_label(side)] = study["variants"]
    return record, sum(study["transients"] for study in found)


def covering_pins(reaching):
    """The fewest pins, taken greedily, of which one reaches each net, where reaching gives for each
    kept net the pins whose pulse leaves it at its other end. Ties go to the pin named first."""
    left = {net: pins for net, pins in reaching.items()}
    for net, pins in left.items():
        if not pins:
            raise FloatingError(f"kept net {net} has no pulse that leaves it at its other end")
    order = []
    for pins in left.values():
        order.extend(pin for pin in pins if pin not in order)
    chosen = []
    while left:
        pin = max(order, key=lambda pin: (sum(pin in pins for pins in left.values()), -order.index(pin)))
        chosen.append(pin)
        left = {net: pins for net, pins in left.items() if pin not in pins}
    return chosen


def study_histories(record, labelled_side):
    """The preparing histories that a study gives: for each side state with kept nets, the fewest
    pulses that leave each of them at its other end, one history each."""
    found = []
    for table_name, sides in record.items():
        for label, variants in sides.items():
            reaching = {f"{net}{'' if end == 'other' else ' ' + end} ({variant})":
                        end_of(study["nets"][net], end)["pins"]
                        for variant, study in variants.items() for net in study["kept"]
                        for end in kept_ends(study["nets"][net])}
            try:
                pins = covering_pins(reaching)
            except FloatingError as error:
                raise FloatingError(f"{table_name} with {label or 'its one state'}: {error}") from None
            found.extend((table_name, labelled_side(label), History(pin, pin=pin)) for pin in pins)
    return tuple(found)


def own_histories(record, labelled_side):
    """The check's own history for each history of a study, the same pin pulsed by the check's own
    sequence."""
    return tuple((table_name, side, History(OWN + history.pin, pin=history.pin, own=True))
                 for table_name, side, history in study_histories(record, labelled_side))


def forced_histories(record, labelled_side):
    """For each side state with kept nets, the present preparation with every kept net set by .ic to its
    other end, the state that the points of DR-40 were searched in."""
    found = []
    for table_name, sides in record.items():
        for label, variants in sides.items():
            forced = tuple((variant, f"xdut.{net}", study["nets"][net]["other"])
                           for variant, study in variants.items() for net in study["kept"])
            if forced:
                found.append((table_name, labelled_side(label), History(FORCED, forced=forced)))
    return tuple(found)


def forced_ends(record, table_name):
    """Each kept net of a table's side states with each of its measured ends, for the check's steps:
    (side label, net, end name, {variant: volts})."""
    found = []
    for label, variants in record.get(table_name, {}).items():
        nets = []
        for study in variants.values():
            nets.extend(net for net in study["kept"] if net not in nets)
        for net in nets:
            for end in ("idle", "other", "opposite"):
                volts = {variant: end_volts(study["nets"][net], end) for variant, study in variants.items()
                         if net in study["nets"]}
                volts = {variant: value for variant, value in volts.items() if value is not None}
                if volts:
                    found.append((label, net, end, volts))
    return found


def forced_step_job(setting, table, x, y, written, folder, ends):
    """The check's steps at one point: one step at the written value plus the check bound for each kept
    net at each measured end, and for a step that fails, the boundary searched in that state. Returns
    the rows and the transient count."""
    table = TableKey(*table)
    at = written + CHECK_BOUND
    rows, transients = [], 0
    for label, net, end, volts in ends:
        side = labelled_side_of(label)
        for variant, value in volts.items():
            run, _ = constraint_session(setting, table, variant, folder, side, {f"xdut.{net}": value})
            before = run.runs
            try:
                run.use_point(x * NS, y * NS)
                passed = run.passes(at * NS)
                row = {"side": label, "net": net, "end": end, "variant": variant, "volts": value, "at_ns": at,
                       "passed": passed}
                if not passed:
                    found = BracketSearch(run.outcome).find(None, FAILED_WIDTH, failing=at * NS).value / NS
                    row.update(ngspice_ns=found, error_ns=found - written)
            except (MeasureError, SearchError) as error:
                raise FloatingError(f"{table.name} ({variant}) with {label or 'its one state'}, {net} at its "
                                    f"{end} end, at constrained slew {x:.6g} ns, related slew {y:.6g} ns: "
                                    f"{error}") from error
            finally:
                transients += run.runs - before
            rows.append(row)
    return rows, transients
