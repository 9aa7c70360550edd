import argparse
import json
import sys
import time
from dataclasses import replace
from pathlib import Path

from anvet import kit
from anvet.arcs import TableKey
from anvet.benches.flipflop import labelled_side, side_label
from anvet.corner import parse_corner
from anvet.fixed import constraints
from anvet.fixed.floating import KEEP_SHIFT_PS, end_of, forced_histories, kept_ends, study_cell
from anvet.fixed.grid import bilinear
from anvet.jobs import JobPool, run_jobs
from anvet.setting import run_setting, setting_from_record
from anvet.spice import child_cpu_seconds


def run_study(corner_name, cell, out, run):
    """The history study of one cell at one corner, without characterising it."""
    setting = run_setting(kit.kit_paths(), parse_corner(corner_name), cell)
    started, cpu = time.time(), child_cpu_seconds()
    folder = Path("build") / "histories" / corner_name / cell
    with JobPool() as pool:
        study, transients = study_cell(setting, folder, pool)
    found = {"source": f"written by reports/floating_nodes.py study {corner_name} {cell}", "cell": cell,
             "corner": corner_name, "run": run, "floating": study, "transients": transients,
             "core_seconds": round(child_cpu_seconds() - cpu, 1), "wall_seconds": round(time.time() - started, 1)}
    Path(out).write_text(json.dumps(found, indent=1) + "\n")


# the points of DR-40 in the design review, in ns
ISSUE_POINTS = {"SCE_hold_rise": (2.0926, 0.88968), "SCE_setup_rise": (0.14304, 0.14304)}


def point_job_of(setting, table, x, y, folder):
    return constraints.point_job(setting, table, x, y, constraints.Seeds(), folder)


def run_points(record_path, out, run):
    """Every side state of the SCE rising tables, with a state at the other ends forced by .ic, which was
    the check's own state when runs AI and AJ were made, searched in full at the points of DR-40, beside
    the written value there."""
    record = json.loads(Path(record_path).read_text())
    setting = setting_from_record(kit.kit_paths(), record)
    setting = replace(setting, histories=forced_histories(record["floating"], labelled_side))
    jobs, written = [], []
    for name, (x, y) in ISSUE_POINTS.items():
        table = record["constraint_tables"][name]
        pin, search, edge = name.split("_")
        key = TableKey(search, edge, pin)
        jobs.append((setting, key, x, y, Path("build") / "histories" / "points" / record["corner"]))
        written.append(bilinear(table["grid"][0], table["grid"][1], table["values"], x, y))
    found = run_jobs(point_job_of, jobs)
    rows = []
    for (_, key, x, y, _), value, result in zip(jobs, written, found):
        rows.append({"table": key.name, "point": [x, y], "written_ns": value, "governing": side_label(result.governing),
                     "states_ns": {side_label(side): part.value for side, part in result.sides.items()},
                     "transients": result.transients})
    Path(out).write_text(json.dumps({"source": f"written by reports/floating_nodes.py points from {record_path}",
                                     "cell": record["cell"], "corner": record["corner"], "run": run,
                                     "points": rows}, indent=1) + "\n")


def point_rows(found):
    rows = []
    for row in found["points"]:
        worst = max(row["states_ns"].values())
        states = ", ".join(f"{label} {value * 1e3:.2f}" for label, value in row["states_ns"].items())
        rows.append(f"| {row['table']} | ({row['point'][0]:.5g}, {row['point'][1]:.5g}) | "
                    f"{row['written_ns'] * 1e3:.2f} | {worst * 1e3:.2f} | {(row['written_ns'] - worst) * 1e3:+.2f} | "
                    f"{states} |")
    return rows


def volts(value):
    return f"{value:.3f}"


def net_rows(study):
    """One row for each table, side state, search variant and history-dependent net."""
    rows = []
    for table, sides in study.items():
        for label, variants in sides.items():
            for variant, found in variants.items():
                for net, found_net in found["nets"].items():
                    for name in ("other", "opposite"):
                        if name == "opposite" and name not in found_net:
                            continue
                        end = end_of(found_net, name)
                        kept = "kept" if name in kept_ends(found_net) else "dropped"
                        rows.append(f"| {table} | {label or 'one state'} | {variant} | {net} | "
                                    f"{volts(found_net['idle'])} | {volts(end['other'])} | {end['pin'] or ''} | "
                                    f"{end['shift_ps']:+.2f} | {kept} |")
    return rows


def spreads(record):
    """The spread between the present history and the others of each side state at every grid point
    where all of them were searched, the worst point of each table and state."""
    rows = []
    for name, table in record["constraint_tables"].items():
        sides = table.get("sides") or {}
        index_1, index_2 = table["grid"]
        for label, side in sides.items():
            if "history=" not in label:
                continue
            present = sides[label.rsplit(" ", 1)[0] if " " in label else ""]
            worst = None
            for i, x in enumerate(index_1):
                for j, y in enumerate(index_2):
                    mine, base = side["values"][i][j], present["values"][i][j]
                    if mine is None or base is None:
                        continue
                    if worst is None or abs(mine - base) > abs(worst[2]):
                        worst = (x, y, mine - base)
            searched = sum(1 for row in side["values"] for value in row if value is not None)
            if worst is None:
                rows.append(f"| {name} | {label} | {searched} | none searched in both | |")
            else:
                rows.append(f"| {name} | {label} | {searched} | ({worst[0]:.5g}, {worst[1]:.5g}) | "
                            f"{worst[2] * 1e3:+.2f} |")
    return rows


def governing_at(table, i, j):
    """The label of the side state whose searched value was written at a grid point."""
    written = table["values"][i][j]
    for label, side in (table.get("sides") or {}).items():
        if side["values"][i][j] == written:
            return label or "the one state"
    return "the one state"


def moves(before, after):
    """The largest move of each written table between two records at their common grid points, with the
    state that governs there after the move."""
    rows = []
    for name, table in after["constraint_tables"].items():
        old = before["constraint_tables"][name]
        index_1, index_2 = table["grid"]
        worst, common = None, 0
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2):
                if x not in old["grid"][0] or y not in old["grid"][1]:
                    continue
                common += 1
                was = old["values"][old["grid"][0].index(x)][old["grid"][1].index(y)]
                move = table["values"][i][j] - was
                if worst is None or abs(move) > abs(worst[2]):
                    worst = (x, y, move, governing_at(table, i, j))
        if worst is not None:
            rows.append(f"| {name} | {common} | ({worst[0]:.5g}, {worst[1]:.5g}) | {worst[2] * 1e3:+.2f} | "
                        f"{worst[3]} |")
    return rows


def report(records, studies, befores=(), points=()):
    lines = ["# Floating nodes and the preparing history", "",
             "The tables below come from the history study that `anvet corner` runs before the constraint "
             "tables, and from `reports/floating_nodes.py study` at a user corner that is not characterised. "
             "The idle end of a net is its voltage in the present preparation, and the other end its voltage "
             "when a pulse on the named pin returns 2 ns before the tested edges. The shift is the move of the "
             "boundary at the table's kit-comparison point with the net forced by `.ic` to its other end, "
             f"found by searches to 0.05 ps. A setup search has one variant, named `still` for the output that starts at the old value, and a hold search has `capture` and `still`. A net is kept where the shift exceeds {KEEP_SHIFT_PS:.1f} ps.", ""]
    for run, path in records + studies:
        found = json.loads(Path(path).read_text())
        lines += [f"## {found['cell']} at {found['corner']}", "",
                  f"Run {run}. The study ran {found.get('transients', found.get('runs', {}).get('history study'))} "
                  "transients.", "",
                  "| table | side state | variant | net | idle end (V) | other end (V) | pulsed pin | shift (ps) | |",
                  "|---|---|---|---|---|---|---|---|---|"]
        lines += net_rows(found["floating"])
        if "constraint_tables" in found:
            for before_run, before_path in befores:
                before = json.loads(Path(before_path).read_text())
                if (before["cell"], before["corner"]) != (found["cell"], found["corner"]):
                    continue
                lines += ["", f"The largest move of each written table from run {before_run}, at the "
                          "grid points that both runs hold, and the state that governs there now:", "",
                          "| table | common points | point (ns) | move (ps) | governing state |",
                          "|---|---|---|---|---|"] + moves(before, found)
            rows = spreads(found)
            if rows:
                lines += ["", "The largest difference between a history and the present one, at the grid points "
                          "where both were searched:", "",
                          "| table | history | points searched | point (ns) | difference (ps) |",
                          "|---|---|---|---|---|"] + rows
        lines.append("")
    for run, path in points:
        found = json.loads(Path(path).read_text())
        lines += [f"## Points of DR-40, {found['cell']} at {found['corner']}", "",
                  f"Run {run}. Every side state is searched in full with no proof step, each with the check's own "
                  "state at the other ends of its kept nets, forced by `.ic`. Values are in ps.", "",
                  "| table | point (ns) | written | largest state | written less largest | every state |",
                  "|---|---|---|---|---|---|"] + point_rows(found) + [""]
    return "\n".join(lines)


def named_path(text):
    run, separator, path = text.partition("=")
    if not separator or not run or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not RUN=PATH")
    return run, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="floating_nodes")
    commands = parser.add_subparsers(dest="command", required=True)
    study = commands.add_parser("study")
    study.add_argument("corner")
    study.add_argument("cell")
    study.add_argument("out")
    study.add_argument("--run", required=True)
    points = commands.add_parser("points")
    points.add_argument("record")
    points.add_argument("out")
    points.add_argument("--run", required=True)
    written = commands.add_parser("report")
    written.add_argument("--records", nargs="*", type=named_path, default=[], help="RUN=PATH of run records")
    written.add_argument("--studies", nargs="*", type=named_path, default=[], help="RUN=PATH of studies alone")
    written.add_argument("--before", nargs="*", type=named_path, default=[],
                         help="RUN=PATH of earlier run records of the same cells and corners")
    written.add_argument("--points", nargs="*", type=named_path, default=[], help="RUN=PATH of point searches")
    arguments = parser.parse_args(argv)
    if arguments.command == "study":
        run_study(arguments.corner, arguments.cell, arguments.out, arguments.run)
    elif arguments.command == "points":
        run_points(arguments.record, arguments.out, arguments.run)
    else:
        sys.stdout.write(report(arguments.records, arguments.studies, arguments.before, arguments.points))


if __name__ == "__main__":
    main()
