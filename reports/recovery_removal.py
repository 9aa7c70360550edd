import argparse
import json
import sys
from pathlib import Path

from anvet import kit
from anvet.fixed.constraints import kit_point
from anvet.fixed.floating import end_of, kept_ends

CELLS = ("sg13g2_dfrbp_2", "sg13g2_sdfrbpq_1")
CORNERS = ("typ_1p20V_25C", "slow_0p90V_m40C")
TYPICAL = "typ_1p20V_25C"
TABLES = {"RESET_B_recovery_rise": ("recovery_rising", "RESET_B recovery_rising from CLK rise_constraint"),
          "RESET_B_removal_rise": ("removal_rising", "RESET_B removal_rising from CLK rise_constraint")}

# per-table budgets of the architecture's budget section, in core-minutes a table and side state
BUDGET = {"typ_1p20V_25C": 3.0, "slow_0p90V_m40C": 5.0}


class ReportError(Exception):
    pass


def release_table(record, name):
    try:
        return record["constraint_tables"][name]
    except KeyError:
        raise ReportError(f"the run record of {record.get('cell')} at {record.get('corner')} has no {name}") from None


def grid_value(table, values, x, y):
    index_1, index_2 = table["grid"]
    return values[index_1.index(x)][index_2.index(y)]


def kit_rows(cell, record, paths):
    """Each state's searched value and the written value at the kit-comparison point against the kit's
    typical table there."""
    rows = []
    for name, (timing_type, _) in TABLES.items():
        table = release_table(record, name)
        x, y = kit_point(*table["start_grid"])
        kit_1, kit_2, kit_values = kit.kit_table(paths, TYPICAL, cell, "RESET_B", "CLK", timing_type,
                                                 "rise_constraint")
        kit_value = float(kit_values[kit_1.index(x), kit_2.index(y)])
        states = table.get("sides") or {"": {"values": table["values"]}}
        for label, side in states.items():
            value = grid_value(table, side["values"], x, y)
            if value is None:
                raise ReportError(f"{cell} {name}: state {label or 'present'} holds no searched value at the "
                                  f"kit-comparison point")
            rows.append(row(cell, name, label or "present", f"{x:g}, {y:g}", ps(value), ps(kit_value),
                            ps(value - kit_value)))
        written = grid_value(table, table["values"], x, y)
        rows.append(row(cell, name, "written", f"{x:g}, {y:g}", ps(written), ps(kit_value), ps(written - kit_value)))
    return rows


def check_rows(cell, corner, report):
    rows = []
    for name, (_, label) in TABLES.items():
        found = [table for table in report["tables"] if table["table"] == label]
        if len(found) != 1:
            raise ReportError(f"the check report of {cell} at {corner} holds {len(found)} tables {label!r}")
        worst = found[0].get("worst")
        if worst is None:
            raise ReportError(f"the check report of {cell} at {corner} has no worst point of {label!r}")
        point = ", ".join(f"{value:.4g}" for value in worst["point"])
        rows.append(row(corner, cell, name, point, ps(worst["table_ns"]), ps(worst["ngspice_ns"]),
                        ps(worst["error_ns"]), ps(worst["bound_ns"]), "yes" if worst["passed"] else "no"))
    return rows


def state_rows(cell, corner, record):
    """Grid points governed, transients and core-minutes of each table and side state against the budget."""
    rows = []
    budget = BUDGET[corner]
    for name in TABLES:
        table = release_table(record, name)
        grid = f"{len(table['grid'][0])} by {len(table['grid'][1])}"
        rounds = table["rounds"]
        points = len(table["grid"][0]) * len(table["grid"][1])
        states = table.get("sides") or {"present": {
            "governs": points, "searches": sum(entry["searches"] for entry in rounds),
            "transients": sum(entry["transients"] for entry in rounds),
            "core_seconds": sum(entry["core_seconds"] for entry in rounds)}}
        for label, side in states.items():
            minutes = side["core_seconds"] / 60
            rows.append(row(corner, cell, name, grid, label or "present", side["governs"], side["searches"],
                            side["transients"], f"{minutes:.1f}", f"{budget:g}",
                            "yes" if minutes <= budget else "no"))
    return rows


def history_rows(cell, corner, record):
    rows = []
    study = record.get("floating")
    if study is None:
        raise ReportError(f"the run record of {cell} at {corner} has no history study")
    for name in TABLES:
        for label, variants in study.get(name, {}).items():
            for variant, found in variants.items():
                for net in found["kept"]:
                    ends = found["nets"][net]
                    for kept in kept_ends(ends):
                        end = end_of(ends, kept)
                        rows.append(row(corner, cell, name, label or "present", net, f"{ends['idle']:.3f}",
                                        f"{end['other']:.3f}", end["pin"], f"{end['shift_ps']:.2f}"))
    return rows


def sta_rows(corner, cell, report):
    rows = []
    for check in ("recovery", "removal"):
        found = report.get("checks", {}).get(check)
        if found is None:
            raise ReportError(f"the reset-release report of {cell} at {corner} has no {check} check")
        rows.append(row(corner, cell, check, ps(found["reported_ns"]), ps(found["hand_ns"]), ps(found["slack_ns"]),
                        "yes" if found["agrees"] else "no"))
    return rows


def ps(value):
    return f"{value * 1000:.2f}"


def row(*cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def table_text(header, rows):
    return "\n".join([row(*header), "|" + "---|" * len(header)] + rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python reports/recovery_removal.py")
    parser.add_argument("--samples", default="samples", help="folder with records/ and checks/ by corner")
    parser.add_argument("--paths", default="build/path", help="folder with reset/report.json by corner")
    arguments = parser.parse_args(argv)
    samples, paths = Path(arguments.samples), Path(arguments.paths)
    kit_paths = kit.kit_paths()

    checked, states, histories, compared, timed = [], [], [], [], []
    try:
        for corner in CORNERS:
            for cell in CELLS:
                record = json.loads((samples / "records" / corner / f"{cell}.json").read_text())
                report = json.loads((samples / "checks" / corner / f"{cell}.json").read_text())
                checked += check_rows(cell, corner, report)
                states += state_rows(cell, corner, record)
                histories += history_rows(cell, corner, record)
                if corner == TYPICAL:
                    compared += kit_rows(cell, record, kit_paths)
            for cell, folder in zip(CELLS, (paths / corner / "reset", paths / corner / "reset" / "scan")):
                timed += sta_rows(corner, cell, json.loads((folder / "report.json").read_text()))
    except (OSError, ValueError, KeyError, ReportError, kit.KitError) as error:
        print(f"recovery_removal: {error}", file=sys.stderr)
        return 1

    for header, rows in (
            (("corner", "cell", "table", "worst point (ns)", "table (ps)", "ngspice (ps)", "error (ps)", "bound (ps)",
              "within"), checked),
            (("cell", "table", "state", "point (ns)", "value (ps)", "kit typical (ps)", "difference (ps)"), compared),
            (("corner", "cell", "table", "grid", "side state", "grid points governed", "searches", "transients",
              "core-min", "budget", "within"), states),
            (("corner", "cell", "table", "side state", "kept net", "idle end (V)", "other end (V)", "pulsed pin",
              "shift (ps)"), histories),
            (("corner", "capture cell", "check", "OpenSTA (ps)", "table by hand (ps)", "slack (ps)", "agrees"),
             timed)):
        print(table_text(header, rows))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
