import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

from anvet import kit
from anvet.arcs import TableKey
from anvet.benches import bench_for
from anvet.benches.base import PASS_PUSH_OUT
from anvet.corner import parse_corner
from anvet.fixed.constraints import ConstraintSearch
from anvet.fixed.histories import pulsed
from anvet.fixed.search import BracketSearch, Outcome
from anvet.proof.check import written_tables
from anvet.setting import run_setting

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from test_rested_inputs import CASES, CELL, captured, rested_step  # noqa: E402

NS = 1e-9
PS = 1e-12
SEED_WIDTH = 40 * PS

# the point of issue 42 at which each way of resting is compared
REST_CORNER = "slow_0p90V_m40C"
REST_TABLE = TableKey("setup", "fall", "D")
REST_SIDE = (("SCD", 0), ("SCE", 0))
REST_POINT = (2.4037, 0.0808)
REST_LENGTHS = (1e-3, 1e-2, 1e-1, 1.0)


def written_value(folder, corner, pin, slews):
    path = Path(folder) / corner / f"{CELL}.lib"
    for table in written_tables(path, CELL):
        if (table.pin, table.related_pin, table.timing_type, table.name, table.when) == (
                pin, "CLK", "setup_rising", "fall_constraint", None):
            return table.interpolate(*slews) * NS
    raise SystemExit(f"{path} has no fall_constraint of {pin} setup_rising")


def direct_boundary(corner, pin, held, slews, outputs, seed, folder):
    """The boundary of issue 42's deck, from the DC operating point and one clock pulse, to 0.25 ps."""
    values, vdd = rested_step(corner, pin, held, slews, 2 * NS, folder / "reference")
    stored, reference = captured(values, vdd, outputs)
    if not stored or reference is None:
        raise SystemExit(f"{pin} at {slews}: the reference run did not capture")
    count = [0]

    def outcome(separation):
        count[0] += 1
        found, _ = rested_step(corner, pin, held, slews, separation, folder / f"step_{count[0]}")
        stored, delay = captured(found, vdd, outputs)
        return Outcome(stored and delay is not None and delay <= PASS_PUSH_OUT * reference)

    return BracketSearch(outcome).find(seed, SEED_WIDTH).value, count[0] + 1


def run_points(out, run, written):
    rows = []
    for corner_name, pin, held, slews, outputs in CASES:
        values = {label: written_value(folder, corner_name, pin, slews) for label, folder in written}
        seed = max(values.values())
        folder = Path("build") / "rested" / corner_name / pin
        boundary, runs = direct_boundary(parse_corner(corner_name), pin, held, slews, outputs, seed, folder)
        rows.append({"corner": corner_name, "pin": pin, "held": held, "slews": list(slews), "direct_ns": boundary / NS,
                     "runs": runs, "written_ns": {label: value / NS for label, value in values.items()}})
    Path(out).write_text(json.dumps({"source": "written by reports/rested_inputs.py points", "run": run,
                                     "points": rows}, indent=1) + "\n")


def searched(setting, plan, folder, seed):
    search = ConstraintSearch(setting, plan, folder)
    try:
        search.use_point(REST_POINT[0] * NS, REST_POINT[1] * NS)
        return BracketSearch(search.outcome).find(seed, SEED_WIDTH).value, search.runs
    finally:
        search.close()


def run_rests(out, run, seed):
    """The setup of issue 42's first point after each way of resting the stored state, and after the
    histories that the study gives its side state."""
    setting = run_setting(kit.kit_paths(), parse_corner(REST_CORNER), CELL)
    plan = bench_for(setting.structure).constraint_plan(REST_TABLE, "still", setting.fast_slew * NS,
                                                        setting.constraint_settle, REST_SIDE)
    folder = Path("build") / "rested" / "rests"
    rows = []
    unrested = replace(plan, stored=None, waves=plan.stored, prepared=plan.stored_until - plan.gap)
    value, runs = searched(setting, unrested, folder / "unrested", seed * NS)
    rows.append({"preparation": "the stored state, not rested", "setup_ns": value / NS, "runs": runs})
    for label, rest, history in ([("operating point", None, None)]
                                 + [(f"transient of {length:g} s", length, None) for length in REST_LENGTHS]
                                 + [("operating point, then a D pulse", None, "D"),
                                    ("operating point, then the clock's setting moves", None, "CLK")]):
        found_plan = plan if history is None else pulsed(plan, history)
        value, runs = searched(replace(setting, rest=rest), found_plan, folder / f"case_{len(rows)}", seed * NS)
        rows.append({"preparation": label, "setup_ns": value / NS, "runs": runs})
    Path(out).write_text(json.dumps({"source": "written by reports/rested_inputs.py rests", "run": run,
                                     "table": REST_TABLE.name, "side": [list(pin) for pin in REST_SIDE],
                                     "point": list(REST_POINT), "rows": rows}, indent=1) + "\n")


# per-table budgets of the architecture's budget section, in core-minutes a table and side state
BUDGET = {"typ_1p20V_25C": 3.0, "slow_0p90V_m40C": 5.0}


def base_state(label):
    """The side state that a history belongs to, whose budget line counts it."""
    return label.split("history=")[0].strip()


def cost(records):
    """Each run's counts, and the core-minutes of each table and side state with its histories against
    the architecture's per-table budget."""
    lines = ["| run | cell | corner | constraint transients | history study transients | core-min | wall min | "
             "delay core-min | states within budget |", "|---|---|---|---|---|---|---|---|---|"]
    states = ["| run | table | side state | histories | grid points governed | transients | core-min |",
              "|---|---|---|---|---|---|---|"]
    for run, path in records:
        record = json.loads(Path(path).read_text())
        budget = BUDGET[record["corner"]]
        lines_of_run, within = [], 0
        for name, table in record["constraint_tables"].items():
            sides = table.get("sides") or {"": {"governs": len(table["grid"][0]) * len(table["grid"][1]),
                                                "transients": sum(entry["transients"] for entry in table["rounds"]),
                                                "core_seconds": sum(entry["core_seconds"]
                                                                    for entry in table["rounds"])}}
            grouped = {}
            for label, side in sides.items():
                found = grouped.setdefault(base_state(label), {"histories": [], "governs": 0, "transients": 0,
                                                               "core_seconds": 0.0})
                if label != base_state(label):
                    found["histories"].append(label.split("history=")[1])
                for part in ("governs", "transients", "core_seconds"):
                    found[part] += side[part]
            for label, found in grouped.items():
                minutes = found["core_seconds"] / 60
                within += minutes <= budget
                lines_of_run.append(f"| {run} | {name} | {label or 'one state'} | "
                                    f"{', '.join(found['histories']) or 'none'} | {found['governs']} | "
                                    f"{found['transients']} | {minutes:.1f} |")
        states += lines_of_run
        kinds = record["core_seconds_by_kind"]
        lines.append(f"| {run} | {record['cell']} | {record['corner']} | {record['runs']['constraint step']} | "
                     f"{record['runs']['history study']} | {record['core_seconds'] / 60:.1f} | "
                     f"{record['wall_seconds'] / 60:.1f} | {kinds['delay'] / 60:.1f} | "
                     f"{within} of {len(lines_of_run)} |")
    return "\n".join(lines + [""] + states) + "\n"


def ps(value_ns):
    return f"{value_ns * 1e3:.1f}"


def report(points_path, rests_path):
    points, rests = json.loads(Path(points_path).read_text()), json.loads(Path(rests_path).read_text())
    labels = list(points["points"][0]["written_ns"])
    lines = [f"Run {points['run']}:", "",
             "| corner | table | side state | slews (ns) | direct (ps) | "
             + " | ".join(f"{label} (ps) | error (ps)" for label in labels) + " |",
             "|---|---|---|---|---|" + "---|---|" * len(labels)]
    for row in points["points"]:
        held = " ".join(f"{pin}={level}" for pin, level in row["held"].items())
        cells = [row["corner"], f"{row['pin']} setup_rising fall_constraint", held,
                 ", ".join(f"{slew:g}" for slew in row["slews"]), ps(row["direct_ns"])]
        for label in labels:
            written = row["written_ns"][label]
            cells += [ps(written), f"{(written - row['direct_ns']) * 1e3:+.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"Run {rests['run']}, {rests['table']} with "
              + " ".join(f"{pin}={level}" for pin, level in rests["side"])
              + f" at ({rests['point'][0]:g}, {rests['point'][1]:g}) ns:", "",
              "| preparation | setup (ps) | transients |", "|---|---|---|"]
    lines += [f"| {row['preparation']} | {ps(row['setup_ns'])} | {row['runs']} |" for row in rests["rows"]]
    return "\n".join(lines) + "\n"


def named(text):
    label, separator, path = text.partition("=")
    if not separator or not label or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not LABEL=PATH")
    return label, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python reports/rested_inputs.py")
    commands = parser.add_subparsers(dest="command", required=True)
    points = commands.add_parser("points")
    points.add_argument("out")
    points.add_argument("--run", required=True)
    points.add_argument("--written", nargs="+", type=named, required=True,
                        help="LABEL=FOLDER of per-cell libraries by corner")
    rests = commands.add_parser("rests")
    rests.add_argument("out")
    rests.add_argument("--run", required=True)
    rests.add_argument("--seed", type=float, default=1.81, help="the first bracket's centre in ns")
    counted = commands.add_parser("cost")
    counted.add_argument("records", nargs="+", type=named, help="RUN=PATH of run records")
    written = commands.add_parser("report")
    written.add_argument("points")
    written.add_argument("rests")
    arguments = parser.parse_args(argv)
    if arguments.command == "points":
        run_points(arguments.out, arguments.run, arguments.written)
    elif arguments.command == "rests":
        run_rests(arguments.out, arguments.run, arguments.seed)
    elif arguments.command == "cost":
        sys.stdout.write(cost(arguments.records))
    else:
        sys.stdout.write(report(arguments.points, arguments.rests))


if __name__ == "__main__":
    main()
