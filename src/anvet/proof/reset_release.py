import json
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from .. import kit, liberty
from ..benches.base import BenchError
from ..benches.flipflop import roles
from .timed_path import (CASE_FOLDER, CELL, FF, NS, NUMBER, ROOT, SCAN_CELL, Parser, PathError, check_liberty,
                         gate_command, read_spef_wire, run_sta, stimulus_for, verilog_instance)

STA_SCRIPT = ROOT / "sta" / "reset_release.tcl"
CHECKS = {"recovery": "max", "removal": "min"}

# the reports print six decimals of a nanosecond
DIGITS = 6
ROUNDING_NS = 0.5 * 10.0 ** -DIGITS

# OpenSTA holds table values, slews and its interpolation in single precision, so its requirement may stray
# from the double-precision hand value by a few units in a float's last place, well within a part in a million
# of the table values around the point.
SINGLE_PRECISION_SHARE = 2.0 ** -20
WIRE_TOLERANCE = 1e-4
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
SLEW_VARIABLES = ("constrained_pin_transition", "related_pin_transition")

STA_LINES = (
    (re.compile(r"^(check) (recovery|removal) (max|min) (\S+) ([A-Za-z_]\w*)$"), str),
    (re.compile(rf"^(requirement|slack) (recovery|removal) ({NUMBER})$"), float),
    (re.compile(rf"^(slew) (recovery|removal) (\S+) (rise|fall) ({NUMBER})$"), float),
    (re.compile(rf"^(arrival) (recovery|removal) (\S+) ({NUMBER})$"), float),
    (re.compile(rf"^(wire_capacitance) (\S+) ({NUMBER})$"), float),
)
REPORT_LINES = {
    "group": re.compile(r"^Path Group: (\S+)$"),
    "path type": re.compile(r"^Path Type: (\S+)$"),
    "endpoint": re.compile(r"^Endpoint: (\S+) \((\w+) check against (\w+)-edge clock (\S+)\)$"),
    "library time": re.compile(rf"^\s*({NUMBER})\s+{NUMBER}\s+library (\w+) time$"),
    "slack": re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)$"),
}


@dataclass(frozen=True)
class ResetCase:
    verilog: Path
    spef: Path
    design: str
    capture_cell: str = CELL
    net: str = "q1"
    launch: str = "u1"
    capture: str = "u2"

    @property
    def driver_pin(self):
        return f"{self.launch}/Q"


RESET_CASE = ResetCase(CASE_FOLDER / "reset_path.v", CASE_FOLDER / "reset_wire.spef", "reset_path")
SCAN_RESET_CASE = ResetCase(CASE_FOLDER / "scan_reset_path.v", CASE_FOLDER / "scan_reset_wire.spef",
                            "scan_reset_path", capture_cell=SCAN_CELL)
RESET_CASES = {"plain": RESET_CASE, "scan": SCAN_RESET_CASE}


@dataclass(frozen=True)
class Release:
    capture_pin: str
    clock_pin: str
    edge: str
    clock_edge: str
    table: str
    timing_types: dict


@dataclass(frozen=True)
class ConstraintTable:
    timing_type: str
    name: str
    template: str
    variables: tuple
    index_1: tuple
    index_2: tuple
    values: tuple

    def point(self, constrained, related):
        slews = {"constrained_pin_transition": constrained, "related_pin_transition": related}
        return slews[self.variables[0]], slews[self.variables[1]]

    def at(self, constrained, related):
        return bilinear(self.index_1, self.index_2, self.values, *self.point(constrained, related))

    def corners(self, constrained, related):
        x, y = self.point(constrained, related)
        row, _ = interval(self.index_1, x, "index_1")
        column, _ = interval(self.index_2, y, "index_2")
        return [self.values[row + i][column + j] for i in (0, 1) for j in (0, 1)]


def interval(index, value, name):
    if len(index) < 2 or any(upper <= lower for lower, upper in zip(index, index[1:])):
        raise PathError(f"{name} ({', '.join(f'{point:g}' for point in index)}) does not rise strictly")
    if not index[0] <= value <= index[-1]:
        raise PathError(f"{value:.6g} lies outside {name}, which runs from {index[0]:g} to {index[-1]:g}")
    lower = min(bisect_right(index, value) - 1, len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def bilinear(index_1, index_2, values, x, y):
    """The table's bilinear interpolation at x on index_1 and y on index_2, one row of values for each index_1."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise PathError(f"a table of {len(values)} rows does not fit index_1 of {len(index_1)} "
                        f"and index_2 of {len(index_2)} values")
    row, s = interval(index_1, x, "index_1")
    column, t = interval(index_2, y, "index_2")
    return ((1 - s) * (1 - t) * values[row][column] + (1 - s) * t * values[row][column + 1]
            + s * (1 - t) * values[row + 1][column] + s * t * values[row + 1][column + 1])


def text(value):
    return None if value is None else str(value).strip().strip('"')


def release_of(paths, case):
    try:
        found = roles(kit.read_cell(paths, case.capture_cell))
    except (kit.KitError, BenchError) as error:
        raise PathError(str(error)) from error
    if found.clear is None:
        raise PathError(f"{case.capture_cell} has no clear pin to release")
    edge = "rise" if found.clear_level == 0 else "fall"
    clocked = "rising" if found.clock_edge == "rise" else "falling"
    return Release(capture_pin=f"{case.capture}/{found.clear}", clock_pin=f"{case.capture}/{found.clock}",
                   edge=edge, clock_edge=found.clock_edge, table=f"{edge}_constraint",
                   timing_types={role: f"{role}_{clocked}" for role in CHECKS})


def check_netlist(case, release):
    cell, connections = verilog_instance(case.verilog, case.capture)
    if cell != case.capture_cell:
        raise PathError(f"{case.verilog} makes {case.capture} a {cell}, not a {case.capture_cell}")
    pin = release.capture_pin.split("/")[1]
    if connections.get(pin) != case.net:
        raise PathError(f"{case.verilog} connects {release.capture_pin} to {connections.get(pin) or 'nothing'}, "
                        f"not to the wire {case.net}")
    cell, connections = verilog_instance(case.verilog, case.launch)
    if cell != CELL or connections.get("Q") != case.net:
        raise PathError(f"{case.verilog} does not drive {case.net} from Q of a {CELL} {case.launch}")


def time_unit(library, path):
    unit = text(library.get("time_unit"))
    if unit not in TIME_UNITS:
        raise PathError(f"{path} has time_unit {unit}, which the gate does not read")
    return TIME_UNITS[unit]


def index_values(group, name):
    if group.get(name) is None:
        return None
    return tuple(float(value) for value in group.get_array(name).flatten())


def read_table(library, path, cell, release, role):
    pin_name, clock = release.capture_pin.split("/")[1], release.clock_pin.split("/")[1]
    timing_type = release.timing_types[role]
    try:
        group = kit.find_cell_group(library, cell, path)
    except kit.KitError as error:
        raise PathError(str(error)) from error
    pins = [pin for pin in group.get_groups("pin") if text(pin.args[0]) == pin_name]
    timings = [timing for pin in pins for timing in pin.get_groups("timing")
               if text(timing.get("timing_type")) == timing_type and text(timing.get("related_pin")) == clock]
    if len(timings) != 1:
        raise PathError(f"{path}: {cell} pin {pin_name} has {len(timings)} {timing_type} groups related to "
                        f"{clock} where one was expected")
    tables = [table for table in timings[0].groups if table.group_name == release.table]
    if len(tables) != 1:
        raise PathError(f"{path}: the {timing_type} group of {cell} pin {pin_name} has {len(tables)} "
                        f"{release.table} tables where one was expected")
    table = tables[0]
    template_name = text(table.args[0]) if table.args else None
    templates = [template for template in library.get_groups("lu_table_template")
                 if text(template.args[0]) == template_name]
    if len(templates) != 1:
        raise PathError(f"{path}: the {timing_type} {release.table} of {cell} refers to template {template_name}, "
                        f"which the library defines {len(templates)} times")
    template = templates[0]
    variables = (text(template.get("variable_1")), text(template.get("variable_2")))
    if set(variables) != set(SLEW_VARIABLES):
        raise PathError(f"{path}: template {template_name} has the variables {', '.join(map(str, variables))}, "
                        f"not the constrained and related pin transitions")

    # a table's own index replaces its template's
    try:
        index_1 = index_values(table, "index_1") or index_values(template, "index_1")
        index_2 = index_values(table, "index_2") or index_values(template, "index_2")
        values = tuple(tuple(float(value) for value in row) for row in table.get_array("values"))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise PathError(f"{path}: the {timing_type} {release.table} of {cell} cannot be read: {error}") from error
    if index_1 is None or index_2 is None:
        raise PathError(f"{path}: the {timing_type} {release.table} of {cell} and its template have no index")
    return ConstraintTable(timing_type, release.table, template_name, variables, index_1, index_2, values)


def read_tables(path, cell, release):
    path = Path(path)
    try:
        library = liberty.read_library(path)
    except liberty.LibertyError as error:
        raise PathError(str(error)) from error
    unit = time_unit(library, path)
    return unit, {role: read_table(library, path, cell, release, role) for role in CHECKS}


def read_report(path, role, min_max):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"sta wrote no {role} report to {path}")
    found = {}
    for line in path.read_text().splitlines():
        for name, pattern in REPORT_LINES.items():
            match = pattern.match(line)
            if match:
                if name in found:
                    raise PathError(f"{path} holds more than one {name} line")
                found[name] = match.groups()
    missing = [name for name in REPORT_LINES if name not in found]
    if missing:
        raise PathError(f"{path} holds no {' and no '.join(missing)} line, so sta reported no {role} check")
    if found["group"] != ("asynchronous",) or found["path type"] != (min_max,):
        raise PathError(f"{path} reports path group {found['group'][0]} and path type {found['path type'][0]}, "
                        f"not asynchronous and {min_max}")
    if found["endpoint"][1] != role or found["library time"][1] != role:
        raise PathError(f"{path} reports a {found['endpoint'][1]} check and a library {found['library time'][1]} "
                        f"time where a {role} check was expected")

    # the recovery time is subtracted from the capturing clock edge, so its printed delay is the table value negated
    printed = float(found["library time"][0])
    return {"requirement": (-printed if min_max == "max" else printed) * NS, "slack": float(found["slack"][0]) * NS}


def within(first, second, scale=0.0):
    return abs(first - second) / NS <= ROUNDING_NS + SINGLE_PRECISION_SHARE * abs(scale) / NS


def sta_check(found, reports, case, release, role):
    min_max = CHECKS[role]
    checks = sorted(key[1:] for key in found if key[0] == "check")
    expected = (role, min_max, release.capture_pin)
    if expected not in checks:
        raise PathError(f"sta printed no {role} check on the {min_max} path at {release.capture_pin}, only "
                        f"{'; '.join(' '.join(check) for check in checks) or 'none'}")
    if found[("check", *expected)] != case.capture_cell:
        raise PathError(f"sta checked the {role} in {found[('check', *expected)]}, not in {case.capture_cell}")

    keys = {"requirement": ("requirement", role), "slack": ("slack", role),
            "constrained": ("slew", role, release.capture_pin, release.edge),
            "related": ("slew", role, release.clock_pin, release.clock_edge)}
    missing = [" ".join(key) for key in keys.values() if key not in found]
    if missing:
        raise PathError(f"sta printed no {', '.join(missing)}")
    through = sorted(key[2] for key in found if key[:2] == ("arrival", role))
    if through != sorted((case.driver_pin, release.capture_pin)):
        raise PathError(f"the {role} path that sta timed runs through {', '.join(through) or 'nothing'}")
    slews = [key for key in found if key[:2] == ("slew", role)]
    if len(slews) != 2:
        raise PathError(f"sta printed the {role} slews of {', '.join(' '.join(key[2:]) for key in slews)}")

    result = {name: found[key] for name, key in keys.items()}
    report = reports[role]
    for name in ("requirement", "slack"):
        if not within(report[name], result[name], result[name]):
            raise PathError(f"the {role} report prints a {name} of {report[name] / NS:.6f} ns where sta gives "
                            f"{result[name] / NS:.9f} ns")
    result["reported"] = report["requirement"]
    return result


def judge(role, table, unit, check):
    constrained, related = check["constrained"] / unit, check["related"] / unit
    hand = table.at(constrained, related) * unit
    scale = max(abs(value) for value in table.corners(constrained, related)) * unit
    tolerance = ROUNDING_NS * NS + SINGLE_PRECISION_SHARE * scale
    difference = check["reported"] - hand
    return {
        "path_type": CHECKS[role],
        "timing_type": table.timing_type,
        "table": table.name,
        "template": table.template,
        "variables": list(table.variables),
        "constrained_slew_ns": check["constrained"] / NS,
        "related_slew_ns": check["related"] / NS,
        "reported_ns": check["reported"] / NS,
        "hand_ns": hand / NS,
        "difference_ns": difference / NS,
        "tolerance_ns": tolerance / NS,
        "slack_ns": check["slack"] / NS,
        "agrees": abs(difference) <= tolerance,
    }


def check_wire_capacitance(found, net, wire):
    key = ("wire_capacitance", net)
    if key not in found:
        raise PathError(f"sta printed no wire capacitance for {net}")
    if abs(found[key] - wire["capacitance"]) > WIRE_TOLERANCE * wire["capacitance"]:
        raise PathError(f"sta read {found[key] / FF:.6g} fF of wire on {net} where the SPEF gives "
                        f"{wire['capacitance'] / FF:.6g} fF")


def time_release(liberty_path, stimulus, case, folder):
    folder = Path(folder)
    reports = {role: folder / f"{role}.rpt" for role in CHECKS}
    for report in reports.values():
        report.unlink(missing_ok=True)
    values = {
        "liberty_file": Path(liberty_path).resolve(), "verilog_file": Path(case.verilog).resolve(),
        "design": case.design, "spef_file": Path(case.spef).resolve(), "wire_net": case.net,
        "period": stimulus.period / NS, "clock_slew": stimulus.clock_slew / NS, "data_slew": stimulus.data_slew / NS,
        "digits": DIGITS, "recovery_report": reports["recovery"].resolve(),
        "removal_report": reports["removal"].resolve(),
    }
    found = run_sta(values, folder, "release", script=STA_SCRIPT, lines=STA_LINES)
    return found, {role: read_report(reports[role], role, min_max) for role, min_max in CHECKS.items()}


def run_release(paths, corner, liberty_path, folder, case=RESET_CASE):
    folder = Path(folder)
    check_liberty(liberty_path, corner, case)
    release = release_of(paths, case)
    check_netlist(case, release)
    unit, tables = read_tables(liberty_path, case.capture_cell, release)
    wire = read_spef_wire(case.spef, case.net)
    stimulus = stimulus_for(corner)
    found, reports = time_release(liberty_path, stimulus, case, folder / "sta")
    check_wire_capacitance(found, case.net, wire)
    checks = {role: judge(role, tables[role], unit, sta_check(found, reports, case, release, role))
              for role in CHECKS}
    return {
        "corner": corner.name,
        "liberty": str(liberty_path),
        "capture_cell": case.capture_cell,
        "capture_pin": release.capture_pin,
        "clock_pin": release.clock_pin,
        "stimulus": {"period_ns": stimulus.period / NS, "clock_slew_ns": stimulus.clock_slew / NS},
        "wire": {"resistance_ohm": wire["resistance"], "capacitance_ff": wire["capacitance"] / FF},
        "report_digits": DIGITS,
        "checks": checks,
        "passes": all(check["agrees"] for check in checks.values()),
    }


def parser():
    command = Parser(prog="anvet reset", allow_abbrev=False,
                     description="time the release of a flip-flop's clear from a register through an RC wire with "
                                 "OpenSTA and compare its recovery and removal requirements with the written tables")
    command.add_argument("--corner", required=True, help="corner name, for example slow_0p90V_m40C")
    command.add_argument("--liberty", required=True, help="the library written for that corner")
    command.add_argument("--case", choices=RESET_CASES, default="plain",
                         help="plain releases sg13g2_dfrbp_2, scan releases sg13g2_sdfrbpq_1 (default plain)")
    command.add_argument("--out", help="folder for the run and report.json "
                                       "(default build/path/CORNER/reset, and build/path/CORNER/reset/scan for the "
                                       "scan case)")
    return command


def main(argv=None):
    found = gate_command(parser(), argv, "reset")
    if found is None:
        return 2
    arguments, corner, out = found
    case = RESET_CASES[arguments.case]
    report_path = out / "report.json"
    try:
        report = run_release(kit.kit_paths(), corner, Path(arguments.liberty), out, case=case)
    except (PathError, kit.KitError) as error:
        print(f"anvet reset: the gate could not run at {corner.name}: {error}", file=sys.stderr)
        return 1

    for role, check in report["checks"].items():
        print(f"{role}: sta {check['reported_ns']:.6f} ns, by hand {check['hand_ns']:.7f} ns at "
              f"{report['capture_pin']} {check['constrained_slew_ns']:.6f} ns and {report['clock_pin']} "
              f"{check['related_slew_ns']:.6f} ns, slack {check['slack_ns']:.6f} ns")
    out.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report, indent=1) + "\n")
    missed = [role for role, check in report["checks"].items() if not check["agrees"]]
    verdict = "agrees with" if not missed else f"misses in {' and '.join(missed)} against"
    print(f"reset release into {case.capture_cell} at {corner.name} {verdict} the written tables, "
          f"report in {report_path}")
    return 0 if report["passes"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
