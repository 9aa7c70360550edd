import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

from anvet.fixed.replay import TABLES, truth_name
from anvet.proof import check

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[2]
CELL = "sg13g2_dfrbp_2"
REPORT = "reports/new-corner.md"
REPORT_REVISION = "868afa3"

RUN_A = {"run": "A", "command": "make lib CORNER=slow_0p90V_m40C", "run_commit": "cd6e971",
         "corner": "slow_0p90V_m40C", "file": "samples/records/slow_0p90V_m40C/sg13g2_dfrbp_2.json",
         "file_commit": "8e3588c", "out": "run_A_slow_0p90V_m40C.json"}

# Run B ran make sample at 8e3588c, and the Liberty it wrote was committed in d780cb2. At 8e3588c
# the file still holds the unrefined 4 by 4 tables of an earlier sample.
RUN_B = {"run": "B", "command": "make sample", "run_commit": "8e3588c",
         "corner": "typ_1p20V_25C", "file": "samples/anvet_sg13g2_typ_1p20V_25C.lib",
         "file_commit": "d780cb2", "out": "run_B_typ_1p20V_25C.json"}

# Run D stopped in refinement at slow_0p90V_m40C, so its record stayed in the partial folder. It was
# never committed and was later deleted. Its truth keeps each side state's table of all twelve tables.
RUN_D = {"run": "D", "command": "anvet corner --vdd 0.9 --temp -40 --process ss", "run_commit": "2165146",
         "corner": "slow_0p90V_m40C", "cell": "sg13g2_sdfrbpq_1",
         "file": "build/cells/slow_0p90V_m40C/partial/sg13g2_sdfrbpq_1.json", "file_commit": None,
         "out": "run_D_slow_0p90V_m40C.json", "report": "reports/scan-flip-flop.md"}
SCAN_TABLES = ("D_setup_rise", "D_setup_fall", "D_hold_rise", "D_hold_fall", "SCD_setup_rise", "SCD_setup_fall",
                "SCD_hold_rise", "SCD_hold_fall", "SCE_setup_rise", "SCE_setup_fall", "SCE_hold_rise", "SCE_hold_fall")

# Runs D and F of the scan flip-flop report, read from the commits that added their run records, where
# every side state was searched at every point.
COMMITTED_RUNS = {
    "run_D_typ_1p20V_25C": {"run": "D", "command": "anvet corner --vdd 1.2 --temp 25 --process tt",
                            "run_commit": "2165146", "corner": "typ_1p20V_25C", "cell": "sg13g2_sdfrbpq_1",
                            "file": "samples/records/typ_1p20V_25C/sg13g2_sdfrbpq_1.json", "file_commit": "d40a9b5",
                            "out": "run_D_typ_1p20V_25C.json", "report": "reports/scan-flip-flop.md"},
    "run_F_slow_0p90V_m40C": {"run": "F", "command": "anvet corner --vdd 0.9 --temp -40 --process ss",
                              "run_commit": "226d1ee", "corner": "slow_0p90V_m40C", "cell": "sg13g2_sdfrbpq_1",
                              "file": "samples/records/slow_0p90V_m40C/sg13g2_sdfrbpq_1.json",
                              "file_commit": "df16068", "out": "run_F_slow_0p90V_m40C.json",
                              "report": "reports/scan-flip-flop.md"},
}

# the kit's CONSTRAINT_4x4 index of sg13g2_dfrbp_2, on both axes
KIT_GRID = [0.0186, 0.51636, 1.263, 2.5074]

LIBERTY_TABLES = {("setup_rising", "rise_constraint"): ("setup", "rise"),
                  ("setup_rising", "fall_constraint"): ("setup", "fall"),
                  ("hold_rising", "rise_constraint"): ("hold", "rise"),
                  ("hold_rising", "fall_constraint"): ("hold", "fall")}
REPORT_TABLES = {"setup, D rising": ("setup", "rise"), "setup, D falling": ("setup", "fall"),
                 "hold, D rising": ("hold", "rise"), "hold, D falling": ("hold", "fall")}


class ExtractError(Exception):
    pass


def git_show(repository, revision, path):
    result = subprocess.run(["git", "-C", str(repository), "show", f"{revision}:{path}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ExtractError(f"git show {revision}:{path} failed: {result.stderr.strip()}")
    return result.stdout


def pair(text):
    searches, transients = (int(word) for word in text.split(","))
    return {"searches": searches, "transients": transients}


def report_rows(repository, revision):
    """The rows of the report's table of setup and hold before and after refinement, by corner and table."""
    lines = git_show(repository, revision, REPORT).splitlines()
    start = lines.index("## Setup and hold before and after refinement")
    rows = {}
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 7 or cells[1] not in REPORT_TABLES:
            continue
        first, second = (int(word) for word in cells[2].split(" by "))
        rows[(cells[0], REPORT_TABLES[cells[1]])] = {"grid": [first, second], "start": pair(cells[3]),
                                                     "refinement": pair(cells[4])}
    if not rows:
        raise ExtractError(f"{REPORT} at {revision} has no rows of setup and hold before and after refinement")
    return rows


def source(run, report_revision, measured_from):
    return {"written_by": "tests/cases/replay/extract.py", "run": run["run"], "command": run["command"],
            "run_commit": run["run_commit"], "corner": run["corner"], "cell": CELL, "file": run["file"],
            "file_commit": run["file_commit"], "measured_from": measured_from,
            "report": REPORT, "report_commit": report_revision}


def measured_rounds(found):
    # records before the scan flip-flop counted no fallbacks
    parts = ("round", "tests", "grid_points", "searches", "transients", "fallbacks")
    rounds = [{part: entry[part] for part in parts if part in entry} for entry in found["rounds"]]
    return {"grid": [len(found["grid"][0]), len(found["grid"][1])],
            "start": {part: rounds[0][part] for part in ("searches", "transients")},
            "refinement": {part: sum(entry[part] for entry in rounds[1:]) for part in ("searches", "transients")},
            "rounds": rounds}


def searched_values(name, found, label, side):
    """A side state's values, refused where a point holds no searched value, as where only a bound is known."""
    index_1, index_2 = found["grid"]
    values = side["values"]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ExtractError(f"{name}: the values of {label} do not match its {len(index_1)} by {len(index_2)} grid")
    for x, row in zip(index_1, values):
        for y, value in zip(index_2, row):
            if value is None:
                raise ExtractError(f"{name}: {label} has no searched value at constrained slew {x:.6g} ns, "
                                   f"related slew {y:.6g} ns")

    # a femtosecond is far below the 0.25 ps resolution of the searches
    return [[round(value, 6) for value in row] for row in values]


def side_truth(record, run, origin, made):
    """The truth of every side state of the scan flip-flop's twelve tables from one run record."""
    if record.get("cell") != run["cell"] or record.get("corner") != run["corner"]:
        raise ExtractError(f"{origin} is the record of {record.get('cell')} at {record.get('corner')}, "
                           f"not of {run['cell']} at {run['corner']}")
    tables = {}
    for name in SCAN_TABLES:
        found = record["constraint_tables"][name]
        sides = {label: searched_values(name, found, label, side) for label, side in found["sides"].items()}
        tables[name] = {"index_1": found["grid"][0], "index_2": found["grid"][1], "sides": sides,
                        "start_grid": found["start_grid"], "measured": measured_rounds(found)}
    source = {"written_by": "tests/cases/replay/extract.py", "run": run["run"], "command": run["command"],
              "run_commit": run["run_commit"], "corner": run["corner"], "cell": run["cell"], "file": run["file"],
              "file_commit": run["file_commit"] or "not committed", "measured_from": "the rounds of the run record",
              "report": run["report"], **made}
    return {"source": source, "tables": tables}


def run_d_truth(path, run=RUN_D):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no run record of run {run['run']}")
    return side_truth(json.loads(path.read_text()), run, path, {})


def committed_truth(repository, name):
    run = COMMITTED_RUNS[name]
    record = json.loads(git_show(repository, run["file_commit"], run["file"]))
    made = {"generated": f"written by python tests/cases/replay/extract.py --committed-run {name} from the file "
                         f"at file_commit, and written again rather than edited"}
    return side_truth(record, run, f"{run['file']} at {run['file_commit']}", made)


def run_a_truth(repository, run, report_revision):
    record = json.loads(git_show(repository, run["file_commit"], run["file"]))
    reported = report_rows(repository, report_revision)
    tables = {}
    for key in TABLES:
        name = truth_name(key)
        found = record["constraint_tables"][name]
        measured = measured_rounds(found)

        # run record checked against the report
        row = reported.get((run["corner"], key[:2]))
        if row is None:
            raise ExtractError(f"{REPORT} at {report_revision} has no row for {name} at {run['corner']}")
        if row != {part: measured[part] for part in ("grid", "start", "refinement")}:
            raise ExtractError(f"{name}: the run record gives {measured}, {REPORT} gives {row}")
        tables[name] = {"index_1": found["grid"][0], "index_2": found["grid"][1], "values": found["values"],
                        "start_grid": found["start_grid"], "measured": measured}
    return {"source": source(run, report_revision, "the rounds of the run record"), "tables": tables}


def run_b_truth(repository, run, report_revision):
    reported = report_rows(repository, report_revision)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{CELL}.lib"
        path.write_text(git_show(repository, run["file_commit"], run["file"]))
        written = check.written_tables(path, CELL)
    tables = {}
    for table in written:
        key = LIBERTY_TABLES.get((table.timing_type, table.name))
        if table.pin != "D" or table.related_pin != "CLK" or key is None:
            continue
        name = truth_name(key)
        measured = reported.get((run["corner"], key))
        if measured is None:
            raise ExtractError(f"{REPORT} at {report_revision} has no row for {name} at {run['corner']}")

        # a grid other than the reported one means the file is not the one that the run wrote
        grid = [len(table.index_1), len(table.index_2)]
        if grid != measured["grid"]:
            raise ExtractError(f"{run['file']} at {run['file_commit']} holds a {grid[0]} by {grid[1]} {name} grid, "
                               f"but run {run['run']} wrote {measured['grid'][0]} by {measured['grid'][1]}")
        tables[name] = {"index_1": table.index_1, "index_2": table.index_2, "values": table.values,
                        "start_grid": [KIT_GRID, KIT_GRID], "measured": measured}
    missing = [truth_name(key) for key in TABLES if truth_name(key) not in tables]
    if missing:
        raise ExtractError(f"{run['file']} at {run['file_commit']} lacks {', '.join(missing)} of pin D")
    ordered = {truth_name(key): tables[truth_name(key)] for key in TABLES}
    measured_from = f"the table of setup and hold before and after refinement in {REPORT}"
    return {"source": source(run, report_revision, measured_from), "tables": ordered}


def parser():
    command = argparse.ArgumentParser(description="Write the truth files of the refinement replay from the run "
                                                  "records and Liberty files of named runs.")
    command.add_argument("--repository", default=str(REPOSITORY))
    command.add_argument("--record-commit", default=RUN_A["file_commit"], help="commit holding run A's run record")
    command.add_argument("--liberty-commit", default=RUN_B["file_commit"], help="commit holding run B's Liberty")
    command.add_argument("--report-commit", default=REPORT_REVISION, help=f"commit holding {REPORT}")
    command.add_argument("--run-d-record", metavar="FILE",
                         help=f"run D's record, read from {RUN_D['file']} where the run left it; "
                              f"only {RUN_D['out']} is written")
    command.add_argument("--committed-run", action="append", choices=sorted(COMMITTED_RUNS), metavar="NAME",
                         help=f"write the truth NAME.json from a committed run record, one of "
                              f"{', '.join(sorted(COMMITTED_RUNS))}; may be given more than once")
    command.add_argument("--out", default=str(HERE))
    return command


def main(argv=None):
    arguments = parser().parse_args(argv)
    runs = ((dict(RUN_A, file_commit=arguments.record_commit), run_a_truth),
            (dict(RUN_B, file_commit=arguments.liberty_commit), run_b_truth))
    try:
        # run D's side-state tables are written on one line, which keeps the file a third the size
        if arguments.run_d_record:
            truths = [(RUN_D["out"], run_d_truth(arguments.run_d_record), None)]
        elif arguments.committed_run:
            truths = [(COMMITTED_RUNS[name]["out"], committed_truth(arguments.repository, name), None)
                      for name in arguments.committed_run]
        else:
            truths = [(run["out"], extract(arguments.repository, run, arguments.report_commit), 1)
                      for run, extract in runs]
    except (ExtractError, check.CheckError, KeyError, ValueError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1

    # nothing is written unless every run was read
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, truth, indent in truths:
        (out / name).write_text(json.dumps(truth, indent=indent) + "\n")
        print(f"wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
