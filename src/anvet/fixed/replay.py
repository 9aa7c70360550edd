import argparse
import json
import math
import sys
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy.interpolate import RectBivariateSpline

from ..arcs import TableKey
from ..benches.flipflop import labelled_side, side_label
from . import constraints, floating, grid, refinement, search
from .histories import histories_of, history_side, with_histories
from .search import Outcome

NS = 1e-9
PS = 1e-12
FIGURE_SCALE = 12 * PS

# Runs A and B ran no output-still search, because the output-switching boundary gave the written
# hold at every point. The stand-in therefore puts the output-still boundary well below it.
STILL_BELOW = 50 * PS

COUNTS = ("searches", "transients")
ROUND_COUNTS = ("searches", "transients", "fallbacks", "proof_steps")
# the replay alone counts the steps that searches ran themselves
REPLAYED_COUNTS = (*ROUND_COUNTS, "search_transients")
NOT_MODELLED = ("The reference runs of the real sessions, one for each clock slew in each worker, are not modelled, "
                "and nor is the preparing run that opens a session, so the replayed transients leave both out.")
# the constraint tables of pin D of sg13g2_dfrbp_2, which the truths hold under the names of runs A and B
TABLES = tuple(TableKey(search, edge, "D") for search, edge in (("setup", "rise"), ("setup", "fall"),
                                                                 ("hold", "rise"), ("hold", "fall")))


def truth_name(key):
    """The name of a table in a truth file: search and edge for pin D, as runs A and B wrote them,
    and the table's own name for other pins."""
    if len(key) == 2 or TableKey(*key) in TABLES:
        return f"{key[0]}_{key[1]}"
    return TableKey(*key).name


TABLE_KEYS = {truth_name(key): key for key in TABLES}
SEARCHES = ("setup", "hold")
EDGES = ("rise", "fall")


def table_key(name):
    """The table of a truth name: the D tables of runs A and B by search and edge, others by pin too."""
    if name in TABLE_KEYS:
        return TABLE_KEYS[name]
    pin, search, edge = (name.rsplit("_", 2) + ["", ""])[:3]
    if not pin or search not in SEARCHES or edge not in EDGES:
        raise ReplayError(f"{name} is none of {', '.join(TABLE_KEYS)}, nor a pin's setup or hold table")
    return TableKey(search, edge, pin)


def side_state(label):
    try:
        return labelled_side(label)
    except ValueError:
        raise ReplayError(f"side state {label!r} is not pin=level pairs") from None


class ReplayError(Exception):
    pass


SHAPES = ("bilinear", "cubic")


@dataclass
class TruthTable:
    """A refined table taken as the truth, in ns, whose value anywhere is its bilinear interpolation,
    or with the cubic shape, the interpolating bicubic spline through its points.

    The bilinear truth has no bend inside a refined cell, so it shows less curvature than the cell
    had. The cubic truth bends inside each cell as its neighbours do.
    """

    table: tuple
    index_1: list
    index_2: list
    values: list
    shape: str = "bilinear"

    def __post_init__(self):
        try:
            self.values = np.asarray(self.values, dtype=float)
            grid.bilinear(self.index_1, self.index_2, self.values, self.index_1[0], self.index_2[0])
        except (grid.GridError, ValueError, TypeError, IndexError) as error:
            raise ReplayError(f"{truth_name(self.table)}: {error}") from error
        if self.shape not in SHAPES:
            raise ReplayError(f"{truth_name(self.table)}: the truth's shape {self.shape!r} is none of {', '.join(SHAPES)}")
        self.spline = None
        if self.shape == "cubic":
            if min(self.values.shape) < 4:
                raise ReplayError(f"{truth_name(self.table)}: a cubic truth needs four points on each axis, "
                                  f"and the table has {self.values.shape[0]} by {self.values.shape[1]}")
            self.spline = RectBivariateSpline(self.index_1, self.index_2, self.values, kx=3, ky=3, s=0)

    def value(self, x, y):
        if self.spline is not None:
            if not (self.index_1[0] <= x <= self.index_1[-1] and self.index_2[0] <= y <= self.index_2[-1]):
                raise ReplayError(f"{truth_name(self.table)}: the cubic truth is not extended past its grid "
                                  f"to {x:.6g} ns, {y:.6g} ns")
            return float(self.spline(x, y)[0][0])
        return grid.bilinear(self.index_1, self.index_2, self.values, x, y)


class TruthSession:
    """Stands in for an ngspice session: a step passes at or above the truth's boundary at the chosen point."""

    def __init__(self, truth, below=0.0, scale=FIGURE_SCALE):
        self.truth = truth
        self.below = below
        self.scale = scale
        self.boundary = None
        self.runs = 0
        self.cpu_seconds = 0.0

    def use_point(self, constrained_slew_s, related_slew_s):
        self.boundary = self.truth.value(constrained_slew_s / NS, related_slew_s / NS) * NS - self.below

    def outcome(self, separation_s):
        if self.boundary is None:
            raise ReplayError("no point chosen before the step")
        self.runs += 1
        return Outcome(separation_s >= self.boundary, math.tanh((separation_s - self.boundary) / self.scale))

    def close(self):
        pass


def truth_opener(truths, scale=FIGURE_SCALE):
    """An opener for point_job that gives each point fresh stand-in sessions, so no preparing run is counted."""

    def open_session(context, table, variant, folder, side=()):
        below = STILL_BELOW if table[0] == "hold" and variant == "still" else 0.0
        return TruthSession(truths[(table, side)] if side else truths[table], below, scale), True

    return open_session


@dataclass
class TruthFile:
    path: Path
    source: dict
    truths: dict
    start_grids: dict
    measured: dict
    sides: dict


def starting_grid(path, name, start_grid):
    try:
        start_1, start_2 = ([float(value) for value in axis] for axis in start_grid)
        grid.bilinear(start_1, start_2, np.zeros((len(start_1), len(start_2))), start_1[0], start_2[0])
    except (grid.GridError, ValueError, TypeError, IndexError) as error:
        raise ReplayError(f"{path}: the starting grid of {name} is not two increasing index lists: {error}") from error
    return start_1, start_2


def measured_figures(path, name, measured):
    try:
        grid_size = [int(size) for size in measured["grid"]]
        figures = {stage: {part: int(measured[stage][part]) for part in COUNTS} for stage in ("start", "refinement")}
    except (KeyError, TypeError, ValueError) as error:
        raise ReplayError(f"{path}: the measured figures of {name} need a grid size and the searches and "
                          f"transients of the starting grid and of refinement ({error!r})") from error
    if len(grid_size) != 2:
        raise ReplayError(f"{path}: the measured grid of {name} is not two sizes")
    return dict(measured, grid=grid_size, **figures)


def read_json(path, kind, key, holds):
    """The path, the content of a JSON file and the mapping under key, or a ReplayError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise ReplayError(f"{path}: no such {kind}")
    try:
        content = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReplayError(f"{path}: not JSON: {error}") from error
    found = content.get(key) if isinstance(content, dict) else None
    if not found or not isinstance(found, dict):
        raise ReplayError(f"{path}: the file holds no {holds}")
    return path, content, found


def read_truth(path, shape="bilinear"):
    path, content, tables = read_json(path, "truth file", "tables", "tables")

    truths, start_grids, measured, sides = {}, {}, {}, {}
    for name, entry in tables.items():
        try:
            key = table_key(name)
        except ReplayError as error:
            raise ReplayError(f"{path}: {error}") from error
        if not isinstance(entry, dict):
            raise ReplayError(f"{path}: {name} is not a table")

        # a table of side states holds each state's values, and the truth of each is its own table
        values = "sides" if "sides" in entry else "values"
        missing = [part for part in ("index_1", "index_2", values, "start_grid", "measured") if part not in entry]
        if missing:
            raise ReplayError(f"{path}: {name} lacks {', '.join(missing)}")
        try:
            if values == "values":
                truths[key] = TruthTable(key, entry["index_1"], entry["index_2"], entry["values"], shape)
                sides[key] = [()]
            else:
                if not isinstance(entry["sides"], dict) or len(entry["sides"]) < 2:
                    raise ReplayError(f"{name}: the side states are not two or more tables")
                sides[key] = [side_state(label) for label in entry["sides"]]
                for side, table in zip(sides[key], entry["sides"].values()):
                    truths[(key, side)] = TruthTable(key, entry["index_1"], entry["index_2"], table, shape)
        except ReplayError as error:
            raise ReplayError(f"{path}: {error}") from error
        start_grids[key] = starting_grid(path, name, entry["start_grid"])
        measured[key] = measured_figures(path, name, entry["measured"])

    # the order of characterisation for the tables of runs A and B, the file's order for the others
    order = [key for key in TABLES if key in sides] + [key for key in sides if key not in TABLES]
    return TruthFile(path, content.get("source", {}), truths, {key: start_grids[key] for key in order},
                     {key: measured[key] for key in order}, {key: sides[key] for key in order})


@dataclass
class HistoryStudy:
    """The preparing histories that a history study gives, each with the shift in ps that moves its
    state's truth into its own."""
    path: Path
    source: str
    histories: tuple
    shifts: dict

    @property
    def note(self):
        tables = len({table for table, _, _ in self.histories})
        return (f"The history study {self.path.name} ({self.source}) gives {len(self.histories)} preparing "
                f"histories in {tables} tables. A history's truth is its state's truth moved by the study's "
                f"shift at the kit-comparison point, the kept shift of largest magnitude over the state's search "
                f"variants. That truth is a stand-in, since the study measured the shift at that point alone.")


def largest_shift(variants):
    """The kept shift of largest magnitude over the search variants of one side state, in ps, the first
    of equal magnitudes, or None where no net is kept."""
    shifts = [float(floating.end_shifts(study["nets"][net])[end]) for study in variants.values()
              for net in study["kept"] for end in floating.kept_ends(study["nets"][net])]
    return max(shifts, key=abs) if shifts else None


def read_study(path, truth):
    """The histories of a history study, checked against the tables and side states of a truth."""
    path, content, record = read_json(path, "history study", "floating", "history study under floating")

    # a study of another cell or corner than the truth's
    for part in ("cell", "corner"):
        if content.get(part) and truth.source.get(part) and content[part] != truth.source[part]:
            raise ReplayError(f"{path}: the study is of {content[part]}, and the truth {truth.path.name} "
                              f"of {truth.source[part]}")

    try:
        histories = floating.study_histories(record, side_state)
        shifts = {(table_name, side_state(label)): largest_shift(variants)
                  for table_name, sides in record.items() for label, variants in sides.items()}
        keys = [table_key(table_name) for table_name, _, _ in histories]
    except (ReplayError, floating.FloatingError) as error:
        raise ReplayError(f"{path}: {error}") from error
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReplayError(f"{path}: not a history study of tables, side states and search variants "
                          f"with kept nets and their pins and shifts ({error!r})") from error

    for key, (table_name, side, _) in zip(keys, histories):
        if key not in truth.sides:
            raise ReplayError(f"{path}: {table_name} is not a table of the truth {truth.path.name}")
        if side not in truth.sides[key]:
            raise ReplayError(f"{path}: {table_name} of the truth {truth.path.name} has no side state "
                              f"{side_label(side)!r}")
    return HistoryStudy(path, content.get("source", "no source named"), histories, shifts)


def with_study(truth, study):
    """The truth with each history of the study as one more side state after its own, whose truth is
    its state's truth moved by the state's largest shift."""
    # the histories as a run's setting holds them
    setting = SimpleNamespace(histories=study.histories)
    truths, sides = dict(truth.truths), {}
    for key, found in truth.sides.items():
        table_name = TableKey(*key).name
        sides[key] = with_histories(found, setting, table_name)
        for side in found:
            present = truth.truths[(key, side)] if side else truth.truths[key]
            for history in histories_of(setting, table_name, side):
                moved = present.values + study.shifts[(table_name, side)] * PS / NS
                truths[(key, history_side(side, history.name))] = TruthTable(
                    key, present.index_1, present.index_2, moved, present.shape)
    return replace(truth, truths=truths, sides=sides)


@dataclass
class TableReplay:
    name: str
    index_1: list
    index_2: list
    rounds: list
    measured: dict

    @property
    def grid(self):
        return len(self.index_1), len(self.index_2)

    @property
    def start(self):
        return {part: self.rounds[0][part] for part in COUNTS}

    @property
    def refinement(self):
        return {part: sum(entry[part] for entry in self.rounds[1:]) for part in COUNTS}

    @property
    def misses(self):
        return [entry["misses"] for entry in self.rounds[1:]]

    @property
    def total(self):
        return {part: sum(entry[part] for entry in self.rounds) for part in COUNTS}


def by_round(rounds_of_tables):
    """The counts of each round number, added over the tables that reached it."""
    found = {}
    for rounds in rounds_of_tables:
        for entry in rounds:
            counts = found.setdefault(entry["round"], dict.fromkeys(REPLAYED_COUNTS, 0))
            for part in REPLAYED_COUNTS:
                counts[part] += entry.get(part, 0)
    return dict(sorted(found.items()))


def added(counts):
    counts = list(counts)
    return {part: sum(entry[part] for entry in counts) for part in REPLAYED_COUNTS}


@dataclass
class Replay:
    path: Path
    source: dict
    tables: list
    worst: dict | None
    study: HistoryStudy | None = None

    @property
    def note(self):
        return NOT_MODELLED if self.study is None else f"{NOT_MODELLED} {self.study.note}"

    @property
    def rounds(self):
        return by_round(table.rounds for table in self.tables)

    @property
    def measured_rounds(self):
        """The measured counts by round, where the truth gives each round's fallbacks, or None."""
        rounds = [table.measured.get("rounds") for table in self.tables]
        if not all(rounds) or any("fallbacks" not in entry for found in rounds for entry in found):
            return None
        return by_round(rounds)

    @property
    def later(self):
        """The counts of the rounds after the starting grid, added."""
        return added(counts for number, counts in self.rounds.items() if number > 0)

    @property
    def missed(self):
        """The tables whose last round of tests still missed the refinement bound."""
        return [table.name for table in self.tables if table.rounds[-1]["misses"]]


def replay(path, refinement=refinement.Refinement, scale=FIGURE_SCALE, shape="bilinear", bracket=None,
           histories=None, **options):
    """Replay the starting grid and the refinement rounds of every table of one truth file.

    refinement is the rule replayed, called as refinement.Refinement is, with options passed to it,
    and bracket names the bracket rule of every search, the adopted one by default. histories names
    a history study whose histories join the side states of their tables.
    """
    truth = read_truth(path, shape)
    study = None if histories is None else read_study(histories, truth)
    if study is not None:
        truth = with_study(truth, study)
    with search.bracket_rule(bracket or search.ADOPTED_BRACKET_RULE):
        return replace(replayed(truth, refinement, scale, options), study=study)


def replayed(truth, refinement, scale, options):
    open_session = truth_opener(truth.truths, scale)
    own_steps = Counter()

    def steps_of(key, number, job):
        # the steps that the searches of one job ran themselves, by table and round
        before = steps["transients"]
        result = job()
        own_steps[(TableKey(*key), number)] += steps["transients"] - before
        return result

    with search.search_steps() as steps:
        # starting grid in snake order
        started = [steps_of(key, 0, lambda key=key: constraints.grid_job(
            None, key, *truth.start_grids[key], None, open_session=open_session, sides=truth.sides[key]))
            for key in truth.sides]

        def evaluate(requests, stage):
            number = int(stage.rsplit("_", 1)[1])
            return [steps_of(key, number, lambda key=key, x=x, y=y, seeds=seeds, decide=decide: constraints.point_job(
                None, key, x, y, seeds, None, decide, open_session=open_session, sides=truth.sides[TableKey(*key)]))
                for key, (x, y), seeds, decide in requests]

        worst = refinement(started, evaluate, **options).run()

    tables = []
    for table in started:
        rounds = [{part: entry.get(part, 0) for part in ("round", "tests", "misses", "grid_points", *ROUND_COUNTS)}
                  for entry in table.rounds]
        for entry in rounds:
            entry["search_transients"] = own_steps[(TableKey(*table.table), entry["round"])]
        tables.append(TableReplay(truth_name(table.table), list(table.index_1), list(table.index_2), rounds,
                                  truth.measured[table.table]))
    return Replay(truth.path, truth.source, tables, worst)


def pair(counts):
    return f"{counts['searches']}, {counts['transients']}"


def round_cells(counts):
    """Searches, transients, fallbacks, transients a search, the share that fell back, the steps that the
    searches ran themselves a search, and the proof steps, as table cells."""
    searches = counts["searches"]
    if not searches:
        return f"0 | {counts['transients']} | 0 | | | | {counts['proof_steps']}"
    return (f"{searches} | {counts['transients']} | {counts['fallbacks']} | {counts['transients'] / searches:.2f} "
            f"| {100 * counts['fallbacks'] / searches:.0f}% | {counts['search_transients'] / searches:.2f} "
            f"| {counts['proof_steps']}")


def round_table(result):
    measured = result.measured_rounds
    header = ("| round | searches | transients | fallbacks | transients a search | fell back "
              "| own steps a search | proof steps |")
    rule = "|---|---|---|---|---|---|---|---|"
    if measured:
        header += " measured: searches, transients, fallbacks |"
        rule += "---|"
    rows = [(str(number), counts, (measured or {}).get(number)) for number, counts in result.rounds.items()]
    rows.append(("after the first", result.later,
                 measured and added(counts for number, counts in measured.items() if number > 0)))
    lines = [header, rule]
    for name, counts, measured_counts in rows:
        line = f"| {name} | {round_cells(counts)} |"
        if measured:
            line += (f" {measured_counts['searches']}, {measured_counts['transients']}, "
                     f"{measured_counts['fallbacks']} |" if measured_counts else " |")
        lines.append(line)
    return lines


def described_source(source):
    if not source:
        return "The file names no source."
    return (f"Truth from run {source.get('run')} ({source.get('command')} at {source.get('run_commit')}), read from "
            f"{source.get('file')} at {source.get('file_commit')} by {source.get('written_by')}. The measured counts "
            f"are from {source.get('measured_from')}.")


def markdown(result, rule=None, shape="bilinear", rounds=None, bracket=None):
    title = result.path.name if rule is None else f"{result.path.name}, rule {rule}"
    title += "" if bracket is None else f", bracket {bracket}"
    title += f", {shape} truth" + ("" if rounds is None else f", {rounds} rounds")
    title += "" if result.study is None else f", histories of {result.study.path.name}"
    lines = [f"### {title}", "", described_source(result.source), "",
             "| table | measured grid | replayed grid | measured: starting grid | measured: refinement "
             "| replayed: starting grid | replayed: refinement | replayed: missed tests by round |",
             "|---|---|---|---|---|---|---|---|"]
    for table in result.tables:
        measured = table.measured
        lines.append(f"| {table.name} | {measured['grid'][0]} by {measured['grid'][1]} "
                     f"| {table.grid[0]} by {table.grid[1]} "
                     f"| {pair(measured['start'])} | {pair(measured['refinement'])} "
                     f"| {pair(table.start)} | {pair(table.refinement)} | {', '.join(map(str, table.misses))} |")
    lines += ["", f"Counts are given as searches, transients. {result.note}"]
    if result.worst:
        worst = result.worst
        lines.append(f"The replayed rule still missed after its last round in {', '.join(result.missed)}, worst "
                     f"{worst['table']} by {worst['error'] * 1e3:.2f} ps at constrained slew "
                     f"{worst['point'][0]:.4g} ns, related slew {worst['point'][1]:.4g} ns.")
    else:
        lines.append("Every table met the refinement bound.")
    lines += ["", "By round, added over the tables. Round 0 is the starting grid, and a round's transients include "
              "its tests and proof steps. A search fell back where its first bracket held no boundary. Its own steps "
              "leave out the steps of a test or proof step that it took up as an end of its bracket.", "",
              *round_table(result)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    command = argparse.ArgumentParser(prog="python -m anvet.fixed.replay",
                                      description="Replay setup and hold refinement on refined truth tables.")
    command.add_argument("files", nargs="+", metavar="FILE")
    command.add_argument("--rule", choices=sorted(refinement.RULES), default=refinement.ADOPTED_RULE,
                         help=f"the refinement rule replayed (default: {refinement.ADOPTED_RULE}, the adopted one)")
    command.add_argument("--bracket", choices=sorted(search.BRACKET_RULES), default=search.ADOPTED_BRACKET_RULE,
                         help=f"how a search sets and widens its first bracket "
                              f"(default: {search.ADOPTED_BRACKET_RULE}, the adopted one)")
    command.add_argument("--truth", choices=SHAPES, default="bilinear",
                         help="how the truth is interpolated between its points (default: bilinear)")
    command.add_argument("--rounds", type=int, choices=range(0, 10), default=refinement.CONSTRAINT_ROUNDS,
                         metavar="N", help=f"rounds of insertion (default: {refinement.CONSTRAINT_ROUNDS}, the method's)")
    command.add_argument("--histories", metavar="STUDY.json",
                         help="a history study, under the key floating, whose preparing histories join the side "
                              "states, each truth its state's moved by the state's largest kept shift")
    arguments = command.parse_args(argv)
    texts = []
    for path in arguments.files:
        try:
            found = replay(path, shape=arguments.truth, rounds=arguments.rounds, bracket=arguments.bracket,
                           histories=arguments.histories, **refinement.RULES[arguments.rule])
            texts.append(markdown(found, arguments.rule, arguments.truth, arguments.rounds, arguments.bracket))
        except (ReplayError, constraints.ConstraintError, search.SearchError) as error:
            print(f"replay: {error}", file=sys.stderr)
            return 1
    print("\n".join(texts), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
