import os
from collections import Counter
from pathlib import Path

import numpy as np

from ..benches import bench_for
from ..benches.base import MeasureError, edge_name, full_ramp
from ..jobs import KeptSessions, at_point, run_jobs
from ..spice import Session, cell_deck, edge_alter
from . import grid
from .prepared import MAXIMUM_STEP, PREPARED_LEAD, initial_conditions, loads_for, settled_state

NS = 1e-9
PF = 1e-12
LEAST_WINDOW_SHARE = 0.25
WINDOW_MARGIN = 1.25
WINDOW_TRIES = 4

# preparing edges of the delay plan are spaced by a share of the settling time
DELAY_GAP_SHARE = 6


def event_measures(event, vdd, low_share, high_share):
    lines = [f"meas tran ref when v({event.pin.lower()})={vdd * 0.5:.6g} {edge_name(event.level)}=1"]
    for output, edge, _ in event.outputs:
        node = output.lower()
        for suffix, share in (("mid", 0.5), ("low", low_share), ("high", high_share)):
            lines.append(f"meas tran {node}_{suffix} when v({node})={vdd * share:.6g} {edge}=1")
    return lines


def read_event(event, values, start):
    """The delay and transition of each output, and the time from the edge's start to the last crossing."""
    results, finish = [], 0.0
    for output, edge, arcs in event.outputs:
        node = output.lower()
        times = {suffix: values[f"{node}_{suffix}"] for suffix in ("mid", "low", "high")}
        finish = max(finish, max(times.values()) - start)
        results.append({"arcs": arcs, "edge": edge, "delay": times["mid"] - values["ref"],
                        "transition": abs(times["high"] - times["low"]), "side": event.side})
    return results, finish


def slowest(results):
    """The largest delay and transition of each arc and edge, over every side state that the arc's
    when allows, with the side state that gave each."""
    tables = {}
    for result in results:
        for arc in result["arcs"]:
            key = (arc, result["edge"])
            best = tables.get(key)
            if best is None:
                tables[key] = {"delay": result["delay"], "transition": result["transition"],
                               "delay_side": result["side"], "transition_side": result["side"]}
                continue
            for part in ("delay", "transition"):
                if result[part] > best[part]:
                    best[part], best[f"{part}_side"] = result[part], result["side"]
    return tables


def delay_event_state(setting, event, folder):
    corner = setting.corner
    sources = [f"v{pin.lower()} {pin.lower()} 0 {wave.pwl(corner.vdd)}" for pin, wave in event.waves.items()]
    return settled_state(setting, sources, event.prepared, {"load": 1e-15},
                         f"{setting.cell} prepared for {event.pin} {edge_name(event.level)}, {corner.name}", folder)


class DelaySession:
    """Transients of one measured edge, each started from the state that its preparing edges leave.

    Every other input rests at its prepared level from the start, so the measured edge follows a
    settled cell whatever its slew and load, and a transient holds only that edge and its window.
    """

    def __init__(self, setting, event, state, folder):
        paths, corner, structure = setting.paths, setting.corner, setting.structure
        self.corner, self.event, self.thresholds = corner, event, setting.thresholds
        sources = []
        for pin, wave in event.waves.items():
            level = wave.level * corner.vdd
            if pin == event.pin:
                final = event.level * corner.vdd
                sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {level:.6g} {{t0}} {level:.6g} "
                               f"{{t0+ramp}} {final:.6g})")
            else:
                sources.append(f"v{pin.lower()} {pin.lower()} 0 {level:.6g}")
        sources.append(initial_conditions(state))
        params = {"load": 1e-15, "t0": PREPARED_LEAD, "ramp": full_ramp(0.1 * NS)}
        deck = cell_deck(paths, corner, structure.name, structure.ports, sources, loads_for(structure), params,
                         f"{structure.name} delay from {event.pin} {edge_name(event.level)}, {corner.name}")
        self.session = Session(paths, folder, deck, name="delay")
        self.loads = [line.split()[0] for line in loads_for(structure)]
        self.levels = (event.waves[event.pin].level * corner.vdd, event.level * corner.vdd)
        self.measures = event_measures(event, corner.vdd, *setting.thresholds)
        self.outputs = tuple(line.split()[2] for line in self.measures[1:])

    @property
    def runs(self):
        return self.session.runs

    @property
    def cpu_seconds(self):
        return self.session.cpu_seconds()

    def close(self):
        self.session.close()

    def run(self, slew, load, window):
        """The results of one transient, or None where an output had not finished inside the window,
        which starts with the edge."""
        ramp = full_ramp(slew)
        stop = PREPARED_LEAD + max(window, ramp)
        step = min(ramp / 20, 5e-12)
        alters = [f"alter {load_name} {load:.9g}" for load_name in self.loads]
        alters.append(edge_alter(f"v{self.event.pin.lower()}", PREPARED_LEAD, ramp, *self.levels))
        values, missing = self.session.transient(step, stop, self.measures, may_fail=self.outputs, alters=alters,
                                                 temp=self.corner.temp, maximum_step=MAXIMUM_STEP)
        if missing:
            return None
        return read_event(self.event, values, PREPARED_LEAD)


def delay_windows(loads, first_window, measure_load, tries=WINDOW_TRIES):
    """Measure each load in rising order, each window sized from the finishing times of the loads before it.

    measure_load(load, window) returns the results and the finishing time after the edge starts, or
    None where the output had not finished. A window that proves short is doubled, up to tries runs.
    Loads are in any unit, and the finishing times in seconds.
    """
    out, finished = {}, []
    for load in sorted(loads):
        if len(finished) >= 2:
            (load_1, time_1), (load_2, time_2) = finished[-2:]
            predicted = time_2 + (time_2 - time_1) * (load - load_2) / (load_2 - load_1)
            window = WINDOW_MARGIN * max(predicted, time_2)
        elif finished:
            last_load, last_time = finished[-1]
            window = WINDOW_MARGIN * last_time * (max(load / last_load, 1.0) if last_load > 0 else 1.0)
        else:
            window = first_window
        for _ in range(tries):
            found = measure_load(load, window)
            if found is not None:
                break
            window *= 2
        else:
            raise MeasureError(f"the output had not finished {window / 2 * 1e9:.3g} ns after the edge at load "
                               f"{load:.6g}, after {tries} runs")
        results, finish = found
        out[load] = results
        finished.append((load, finish))
    return out


DELAY_SESSIONS = KeptSessions(8)


def edge_label(event):
    side = " ".join(f"{pin}={level}" for pin, level in sorted(event.side.items()))
    return (f"{event.pin} {edge_name(event.level)} to {event.outputs[0][0]} {event.outputs[0][1]}" +
            (f" with {side}" if side else ""))


def describe_prepare(job):
    return f"delay of {edge_label(job[1])}", "its preparing run"


def describe_delay(job):
    slew, loads = job[4], job[5]
    return f"delay of {edge_label(job[2])}", f"slew {slew:.6g} ns, loads {loads[0]:.6g} to {loads[-1]:.6g} pF"


def delay_state_job(setting, event, folder):
    return delay_event_state(setting, event, folder)


def delay_job(setting, number, event, state, slew, loads, folder):
    """Measure one edge of the delay plan at one slew and the given loads, in ns and pF."""
    key = (str(Path(folder).resolve()), setting.corner, setting.cell, number)
    session, _ = DELAY_SESSIONS.get(key, lambda: DelaySession(
        setting, event, state, Path(folder) / f"worker_{os.getpid()}" / f"event_{number}"))
    started, cpu_started = session.runs, session.cpu_seconds
    try:
        first_window = full_ramp(slew * NS) + setting.settle * LEAST_WINDOW_SHARE
        table = f"delay of {edge_label(event)}"
        found = delay_windows(loads, first_window, lambda load, window: at_point(
            table, f"slew {slew:.6g} ns, load {load:.6g} pF", lambda: session.run(slew * NS, load * PF, window)))
    except Exception:
        DELAY_SESSIONS.drop(session)
        raise
    return found, session.runs - started, session.cpu_seconds - cpu_started


def group_by_slew(points):
    by_slew = {}
    for slew, load in sorted(points):
        by_slew.setdefault(slew, []).append(load)
    return by_slew


class DelayRuns:
    """The delay jobs of one cell: one preparing run an edge, then the measured edges at any points."""

    def __init__(self, setting, folder, pool=None):
        self.setting, self.folder, self.pool = setting, Path(folder), pool
        self.bench = bench_for(setting.structure)
        self.seconds_by_edge = Counter()
        self.states = None

    def edge_names(self):
        names = []
        for event in self.events():
            side = ", ".join(f"{pin} {level}" for pin, level in sorted(event.side.items()))
            names.append(f"{event.pin} {edge_name(event.level)}" + (f" ({side})" if side else "") +
                         f", {event.outputs[0][0]} {event.outputs[0][1]}")
        return names

    def events(self):
        return self.bench.delay_events(self.setting.fast_slew * NS, self.setting.settle / DELAY_GAP_SHARE)

    def prepare(self):
        """Run the preparing edges, shared by every worker, and return their transient count."""
        jobs = [(self.setting, event, self.folder / f"delay_prepare_{number}")
                for number, event in enumerate(self.events())]
        found = run_jobs(delay_state_job, jobs, pool=self.pool, describe=describe_prepare)
        self.states = [state for state, _ in found]
        for name, (_, seconds) in zip(self.edge_names(), found):
            self.seconds_by_edge[name] += seconds
        return len(jobs)

    def measure(self, points):
        """The slowest delay and transition in ns of each output edge at each point, and the transients
        that the measured edges took."""
        jobs = []
        for number, (event, state) in enumerate(zip(self.events(), self.states)):
            for slew, loads in group_by_slew(points).items():
                jobs.append((self.setting, number, event, state, slew, loads, self.folder / "delay"))
        by_point, transients = {}, 0
        found_by_job = run_jobs(delay_job, jobs, pool=self.pool, describe=describe_delay)
        for job, (found, runs, seconds) in zip(jobs, found_by_job):
            transients += runs
            self.seconds_by_edge[self.edge_names()[job[1]]] += seconds
            slew = job[4]
            for load, results in found.items():
                by_point.setdefault((slew, load), []).extend(results)

        # each table takes the slowest side state that its when allows
        measured, governing = {}, {}
        for point, results in by_point.items():
            tables = slowest(results)
            measured[point] = {key: (value["delay"] / NS, value["transition"] / NS) for key, value in tables.items()}
            governing[point] = {key: (value["delay_side"], value["transition_side"]) for key, value in tables.items()}
        return measured, transients, governing


def table_order(key):
    # an arc without when sorts before its conditional arcs
    (pin, related, timing_type, when), edge = key
    return pin, related, timing_type, when or "", edge


class DelayGrid:
    """Grows the delay grid until one test point inside every grid cell agrees with interpolation."""

    def __init__(self, index_1, index_2, runs=None, log=None):
        self.runs = runs
        self.log = log or (lambda line: None)
        self.index_1, self.index_2 = list(index_1), list(index_2)
        self.points = {}
        self.governing = {}
        self.tested = []
        self.counts = Counter()

    def simulate(self, points, kind):
        missing = sorted(set(points) - set(self.points))
        if not missing:
            return
        if self.runs.states is None:
            self.counts["delay"] += self.runs.prepare()
        measured, transients, governing = self.runs.measure(missing)
        self.counts[kind] += transients
        self.points.update(measured)
        self.governing.update(governing)

    def governing_sides(self):
        """For each table, how many grid points each side state governs."""
        found = {}
        for point in self.grid_points():
            for (arc, edge), sides in self.governing[point].items():
                for part, side in zip(("delay", "transition"), sides):
                    label = " ".join(f"{pin}={level}" for pin, level in sorted(side.items())) or "no side"
                    counts = found.setdefault((arc, edge, part), Counter())
                    counts[label] += 1
        return {key: dict(counts) for key, counts in found.items()}

    def grid_points(self):
        return [(x, y) for x in self.index_1 for y in self.index_2]

    def tables(self):
        keys = sorted({key for values in self.points.values() for key in values}, key=table_order)
        tables = {}
        for key in keys:
            for position, suffix in ((0, "delay"), (1, "transition")):
                table = np.empty((len(self.index_1), len(self.index_2)))
                for i, x in enumerate(self.index_1):
                    for j, y in enumerate(self.index_2):
                        table[i, j] = self.points[(x, y)][key][position]
                tables[(key, suffix)] = table
        return tables

    def cells(self):
        return [(x0, x1, y0, y1) for x0, x1 in zip(self.index_1, self.index_1[1:])
                for y0, y1 in zip(self.index_2, self.index_2[1:])]

    def excess(self, point, predicted):
        """The worst miss of any table at a point, as a share of half the arc bound, with its table."""
        worst = {"excess": 0.0}
        for key, (delay, transition) in self.points[point].items():
            for suffix, measured, value in (("delay", delay, predicted[key][0]),
                                            ("transition", transition, predicted[key][1])):
                share = abs(value - measured) / grid.allowed_error(measured, grid.REFINE_SHARE)
                if share > worst["excess"]:
                    worst = {"excess": share, "table": (key, suffix), "measured": measured, "predicted": value}
        return worst

    def interpolated(self, point):
        tables = self.tables()
        keys = {key for key, _ in tables}
        return {key: tuple(grid.bilinear(self.index_1, self.index_2, tables[(key, suffix)], *point)
                           for suffix in ("delay", "transition")) for key in keys}

    def misses(self, cells):
        """Test one point inside each cell, and return the cells whose test misses half the arc bound."""
        points = [grid.cell_test_point(cell) for cell in cells]
        self.tested.extend(points)
        self.simulate(points, "refinement")
        found = []
        for cell, point in zip(cells, points):
            worst = self.excess(point, self.interpolated(point))
            if worst["excess"] > 1.0:
                found.append(dict(worst, cell=cell, point=point))
        return found

    def insert(self, found):
        """Search the edge middles of every cell that missed, and add the middle of each interval whose
        edge misses, or where neither does, of the axis whose edge misses more."""
        middles = {}
        for miss in found:
            x0, x1, y0, y1 = miss["cell"]
            middle_x, middle_y = grid.rounded((x0 + x1) / 2), grid.rounded((y0 + y1) / 2)
            middles[miss["cell"]] = {"slew": [((middle_x, y0), ((x0, y0), (x1, y0))), ((middle_x, y1), ((x0, y1), (x1, y1)))],
                                     "load": [((x0, middle_y), ((x0, y0), (x0, y1))), ((x1, middle_y), ((x1, y0), (x1, y1)))]}
        self.simulate([point for edges in middles.values() for points in edges.values() for point, _ in points],
                      "refinement")
        for cell, edges in middles.items():
            shares = {}
            for axis, points in edges.items():
                shares[axis] = max(self.excess(point, self.line(ends))["excess"] for point, ends in points)
            chosen = [axis for axis, share in shares.items() if share > 1.0] or [max(shares, key=shares.get)]
            middle_x, middle_y = edges["slew"][0][0][0], edges["load"][0][0][1]
            if "slew" in chosen and middle_x not in self.index_1:
                self.index_1 = sorted(self.index_1 + [middle_x])
            if "load" in chosen and middle_y not in self.index_2:
                self.index_2 = sorted(self.index_2 + [middle_y])

    def line(self, ends):
        first, second = (self.points[end] for end in ends)
        return {key: ((first[key][0] + second[key][0]) / 2, (first[key][1] + second[key][1]) / 2) for key in first}

    def progress(self, stage):
        done = sum(self.counts.values())
        self.log(f"delay tables, {stage}: grid {len(self.index_1)} by {len(self.index_2)}, {done} transients")

    def refine(self):
        """Grow the grid until one test point inside every cell agrees with interpolation, and return
        None, or the worst miss left after the last round."""
        self.simulate(self.grid_points(), "delay")
        self.progress("starting grid")
        pending = self.cells()
        for number in range(1, grid.REFINE_ROUNDS + 2):
            found = self.misses(pending)
            self.progress(f"round {number}, {len(found)} of {len(pending)} cells missed")
            if not found:
                return None
            if number > grid.REFINE_ROUNDS:
                return max(found, key=lambda miss: miss["excess"])
            old_cells = set(self.cells())
            self.insert(found)
            self.simulate(self.grid_points(), "delay")

            # only the parts of the cells that missed are tested again
            missed = [miss["cell"] for miss in found]
            pending = [cell for cell in self.cells()
                       if cell not in old_cells and any(grid.inside(cell, parent) for parent in missed)]
        return None
