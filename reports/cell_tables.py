import argparse
import json
from pathlib import Path

from anvet.proof.check import worst_by_kind

# per-table budgets of the architecture's budget section, in core-minutes
DELAY_BUDGET = 4.0
CONSTRAINT_BUDGET = {"typ_1p20V_25C": 3.0, "slow_0p90V_m40C": 5.0}


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def constraint_rows(record, corner):
    budget = CONSTRAINT_BUDGET.get(corner)
    rows = []
    for name, table in record["constraint_tables"].items():
        grid = f"{len(table['grid'][0])} by {len(table['grid'][1])}"
        rounds = table["rounds"]
        transients = sum(entry["transients"] for entry in rounds)
        seconds = sum(entry["core_seconds"] for entry in rounds)
        searches = sum(entry["searches"] for entry in rounds)
        sides = table.get("sides") or {"no side state": {"transients": transients, "core_seconds": seconds,
                                                         "governs": len(table["grid"][0]) * len(table["grid"][1]),
                                                         "searches": searches}}
        for label, side in sides.items():
            over = "" if budget is None or side["core_seconds"] / 60 <= budget else " (over)"
            steps = f"{side.get('proof_steps', 0)} | {side.get('failed_proof_steps', 0)}"
            rows.append(f"| {corner} | {name} | {grid} | {label} | {side['governs']} | {searched_points(side)} | "
                        f"{side.get('searches', '')} | {steps} | {side['transients']} | "
                        f"{minutes(side['core_seconds'])}{over} |")
    return rows


def searched_points(side):
    """Grid points at which a side state was searched, the others holding a proved bound."""
    values = side.get("values")
    if values is None:
        return ""
    return sum(1 for row in values for value in row if value is not None)


def round_rows(record, corner):
    rows = []
    for name, table in record["constraint_tables"].items():
        for entry in table["rounds"]:
            searches, transients, fallbacks = entry["searches"], entry["transients"], entry["fallbacks"]
            per_search = f"{transients / searches:.1f}" if searches else ""
            share = f"{100 * fallbacks / searches:.0f}%" if searches else ""
            rows.append(f"| {corner} | {name} | {entry['round']} | {searches} | {transients} | {per_search} | "
                        f"{fallbacks} ({share}) | {entry.get('proof_steps', 0)} | "
                        f"{entry.get('failed_proof_steps', 0)} | {entry.get('audits', 0)} |")
    return rows


def governing_rows(record, corner):
    rows = []
    for name, table in record["constraint_tables"].items():
        if table.get("sides"):
            counts = ", ".join(f"{label} {side['governs']}" for label, side in table["sides"].items())
            rows.append(f"| {corner} | {name} | {counts} |")
    for name, counts in record.get("delay_governing", {}).items():
        if " when " not in name and list(counts) != ["no side"]:
            text = ", ".join(f"{label} {count}" for label, count in sorted(counts.items(), key=lambda item: -item[1]))
            rows.append(f"| {corner} | {name} | {text} |")
    return rows


def check_rows(report, corner):
    rows = []
    for kind, row in sorted(worst_by_kind(report).items()):
        point = ", ".join(f"{value:.4g}" for value in row["point"])
        rows.append(f"| {corner} | {kind} | {row['table']} | {point} | {row['error_ns'] * 1000:.2f} | "
                    f"{row['bound_ns'] * 1000:.2f} | {'yes' if row['passed'] else 'no'} |")
    return rows


def main():
    parser = argparse.ArgumentParser(prog="python reports/cell_tables.py")
    parser.add_argument("cell")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args()
    build = Path(arguments.build)

    cost, governing, checked, totals, by_round = [], [], [], [], []
    for corner in arguments.corners:
        record = json.loads((build / "cells" / corner / f"{arguments.cell}.json").read_text())
        report = json.loads((build / "check" / corner / f"{arguments.cell}.json").read_text())
        cost += constraint_rows(record, corner)
        by_round += round_rows(record, corner)
        governing += governing_rows(record, corner)
        checked += check_rows(report, corner)
        kinds = record["core_seconds_by_kind"]
        runs = record["runs"]
        totals.append(f"| {corner} | {runs.get('delay', 0) + runs.get('refinement', 0)} | {minutes(kinds['delay'])} | "
                      f"{runs.get('constraint step', 0)} | {minutes(kinds['constraint'])} | "
                      f"{minutes(record['core_seconds'])} | {record['wall_seconds'] / 60:.1f} | "
                      f"{report['transients']['delay']} | {report['transients']['constraint']} | "
                      f"{runs.get('history study', 0)} | {minutes(kinds.get('history study', 0))} | "
                      f"{report['transients'].get('forced', 0)} |")

    for header, rows in (
            (["corner", "delay transients", "delay core-min", "constraint transients", "constraint core-min",
              "total core-min", "wall min", "check delay transients", "check constraint transients",
              "history study transients", "history study core-min", "check forced-step transients"], totals),
            (["corner", "table", "grid", "side state", "grid points governed", "grid points searched", "searches",
              "proof steps", "failed proof steps", "transients", "core-min"], cost),
            (["corner", "table", "round", "searches", "transients", "transients a search", "fallbacks",
              "proof steps", "failed proof steps", "full searches of drawn points"], by_round),
            (["corner", "table", "grid points governed by each side state"], governing),
            (["corner", "class", "worst table", "point", "error (ps)", "bound (ps)", "within"], checked)):
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        print("\n".join(rows))
        print()


if __name__ == "__main__":
    main()
