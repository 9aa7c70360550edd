import argparse
import json
import sys
import time
from pathlib import Path

from anvet import kit
from anvet.corner import parse_corner
from anvet.fixed.floating import KEEP_SHIFT_PS, study_cell
from anvet.jobs import JobPool
from anvet.setting import run_setting
from anvet.spice import child_cpu_seconds


def run_study(corner_name, cell, out, run):
    """The history study of one cell at one corner, without characterising it."""
    setting = run_setting(kit.kit_paths(), parse_corner(corner_name), cell)
    started, cpu = time.time(), child_cpu_seconds()
    folder = Path("build") / "histories" / corner_name / cell
    with JobPool() as pool:
        study, transients = study_cell(setting, folder, pool)
    found = {"cell": cell, "corner": corner_name, "run": run, "floating": study, "transients": transients,
             "core_seconds": round(child_cpu_seconds() - cpu, 1), "wall_seconds": round(time.time() - started, 1)}
    Path(out).write_text(json.dumps(found, indent=1) + "\n")


def volts(value):
    return f"{value:.3f}"


def net_rows(study):
    """One row for each table, side state, search variant and history-dependent net."""
    rows = []
    for table, sides in study.items():
        for label, variants in sides.items():
            for variant, found in variants.items():
                for net, end in found["nets"].items():
                    kept = "kept" if net in found["kept"] else "dropped"
                    rows.append(f"| {table} | {label or 'one state'} | {variant} | {net} | {volts(end['idle'])} | "
                                f"{volts(end['other'])} | {end['pin'] or ''} | {end['shift_ps']:+.2f} | {kept} |")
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


def report(records, studies):
    lines = ["# Floating nodes and the preparing history", "",
             "The tables below come from the history study that `anvet corner` runs before the constraint "
             "tables, and from `reports/floating_nodes.py study` at a user corner that is not characterised. "
             "The idle end of a net is its voltage in the present preparation, and the other end its voltage "
             "when a pulse on the named pin returns 2 ns before the tested edges. The shift is the move of the "
             "boundary at the table's kit-comparison point with the net forced by `.ic` to its other end, "
             f"found by a search to 0.25 ps. A net is kept where the shift exceeds {KEEP_SHIFT_PS:.1f} ps.", ""]
    for path in records + studies:
        found = json.loads(Path(path).read_text())
        run = found.get("run") or path
        lines += [f"## {found['cell']} at {found['corner']}", "",
                  f"Run {run}. The study ran {found.get('transients', found.get('runs', {}).get('history study'))} "
                  "transients.", "",
                  "| table | side state | variant | net | idle end (V) | other end (V) | pulsed pin | shift (ps) | |",
                  "|---|---|---|---|---|---|---|---|---|"]
        lines += net_rows(found["floating"])
        if "constraint_tables" in found:
            rows = spreads(found)
            if rows:
                lines += ["", "The largest difference between a history and the present one, at the grid points "
                          "where both were searched:", "",
                          "| table | history | points searched | point (ns) | difference (ps) |",
                          "|---|---|---|---|---|"] + rows
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="floating_nodes")
    commands = parser.add_subparsers(dest="command", required=True)
    study = commands.add_parser("study")
    study.add_argument("corner")
    study.add_argument("cell")
    study.add_argument("out")
    study.add_argument("--run", required=True)
    written = commands.add_parser("report")
    written.add_argument("--records", nargs="*", default=[])
    written.add_argument("--studies", nargs="*", default=[])
    arguments = parser.parse_args(argv)
    if arguments.command == "study":
        run_study(arguments.corner, arguments.cell, arguments.out, arguments.run)
    else:
        sys.stdout.write(report(arguments.records, arguments.studies))


if __name__ == "__main__":
    main()
