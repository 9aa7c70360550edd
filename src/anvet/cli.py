import argparse
import json
import os
import shutil
import sys
from pathlib import Path

from . import kit, liberty, peer, spice
from .arcs import ArcError
from .benches import BenchError
from .benches.base import MeasureError
from .corner import Corner, CornerError, check_supply, check_temperature, parse_corner, temperature_warning
from .jobs import (CornerLock, Interrupted, LockError, SettingError, StepError, command_text, stopping_on_signals,
                   worker_count)
from .fixed.characterise import CharacterisationError, characterise_cell
from .fixed.constraints import ConstraintError
from .fixed.floating import FloatingError
from .fixed.histories import HistoryError
from .fixed.grid import GridError
from .proof import check, reset_release, timed_path
from .ramp import invert, sweep
from .ramp.edges import ScanError
from .spice import RunError

BUILD = Path("build")
PENDING = Path("signoff/pending")


CELL_ERRORS = (CharacterisationError, ConstraintError, MeasureError, RunError, GridError, ArcError, BenchError, kit.KitError,
               liberty.LibertyError, check.CheckError, StepError, FloatingError, HistoryError)

# exit statuses other than 0 and 1
SETTING_STATUS = 2
LOCKED_STATUS = 4

KIT_COMMANDS = ("corner", "check", "path", "reset", "sweep", "invert", "peer")


class CellListError(Exception):
    pass


def read_cell_list(path):
    path = Path(path)
    if not path.exists():
        raise CellListError(f"cell list {path} not found")
    cells = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text.split()) != 1 or not text.replace("_", "").isalnum():
            raise CellListError(f"{path}:{number}: {line.strip()!r} is not one cell name")
        cells.append(text)
    if not cells:
        raise CellListError(f"cell list {path} names no cell")
    return cells


def pending_keys(path=PENDING):
    path = Path(path)
    if not path.exists():
        return []
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def checked_argument(check, text, what):
    try:
        return check(float(text))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{what[0]} {text!r} is not a number of {what[1]}") from None
    except CornerError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def supply_argument(text):
    return checked_argument(check_supply, text, ("supply", "volts"))


def temperature_argument(text):
    return checked_argument(check_temperature, text, ("temperature", "degrees Celsius"))


def arc_argument(text):
    parts = text.split(":")
    if len(parts) != 2 or not all(part and part.replace("_", "").isalnum() for part in parts):
        raise argparse.ArgumentTypeError(f"arc {text!r} is not of the form FROM:TO, such as CLK:Q")
    return tuple(parts)


def positive_argument(what, unit):
    def convert(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{what} {text!r} is not a number of {unit}") from None
        if not (0 < value < float("inf")):
            raise argparse.ArgumentTypeError(f"{what} {text!r} is not a positive number of {unit}")
        return value
    return convert


def periods_argument(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"period count {text!r} is not a whole number") from None
    if value < sweep.FIXED_PERIODS:
        raise argparse.ArgumentTypeError(f"a sweep needs at least {sweep.FIXED_PERIODS} clock periods, not {value}")
    return value


def command_sweep(arguments):
    start, end = arguments.arc
    setting = sweep.Setting(arguments.cell, start, end, arguments.process, arguments.temp, arguments.vmin,
                            arguments.vmax, arguments.periods, load=arguments.load)
    if setting.extrapolated:
        print(temperature_warning(setting.temp))
    paths = kit.kit_paths()
    run_folder = BUILD / "runs" / "sweep" / setting.stem
    shutil.rmtree(run_folder, ignore_errors=True)
    out_folder = BUILD / "sweep"
    for suffix in (".csv", ".png"):
        (out_folder / f"{setting.stem}{suffix}").unlink(missing_ok=True)
    try:
        result = sweep.sweep(paths, setting, run_folder)
    except (sweep.SweepError, ScanError, RunError, ArcError) as error:
        print(f"anvet sweep: {error}", file=sys.stderr)
        return 1
    csv_path, png_path = sweep.write_outputs(result, out_folder)
    found = result.scan
    print(f"wrote {csv_path} and {png_path}: {len(found.series('rise'))} rise and {len(found.series('fall'))} "
          f"fall points, ramp run {result.ramp_seconds:.1f} CPU seconds")
    for dropped in found.dropped:
        print(f"dropped the {dropped.edge} reference edge at {dropped.vdd:.4f} V: {dropped.reason}")
    if found.failed_in_span and found.minimum_working_vdd is None:
        print(f"no reference edge produced its output, {len(found.failures)} failed")
    elif found.failed_in_span:
        print(f"minimum working VDD {found.minimum_working_vdd:.4f} V, {len(found.failures)} reference edges failed")
    else:
        print(f"every reference edge from {setting.vmin:g} V produced its output")
    if result.quasi_static:
        print("quasi-static check passed")
        return 0
    print("the ramp is not quasi-static: " + "; ".join(
        [f"{row.edge} at {row.vdd:.4f} V ramp {sweep.picoseconds(row.ramp)} ps fixed {sweep.picoseconds(row.fixed)} ps"
         for row in result.comparisons if not row.passed]
        + [f"fixed run at {supply:.4f} V {'works' if works else 'fails'}"
           for supply, works, passed in result.boundary if not passed]
        + result.problems))
    return 1


def temperatures_argument(text):
    temps = [temperature_argument(part) for part in text.split(",")]
    if len(temps) < 2:
        raise argparse.ArgumentTypeError(f"temperatures {text!r} name fewer than two, such as -40,25,125")
    if len(set(temps)) != len(temps):
        raise argparse.ArgumentTypeError(f"temperatures {text!r} name one twice")
    return temps


def default_arc(cell):
    """The first clock or gate arc of the cell to its true output, in the kit's order."""
    structure = kit.read_cell(kit.kit_paths(), cell)
    arcs = [a for a in structure.arcs if a.timing_type in ("rising_edge", "falling_edge")]
    if not arcs:
        raise sweep.SweepError(f"{cell} has no rising_edge or falling_edge arc to choose; give --arc")
    first = [a for a in arcs if structure.state and structure.pin(a.pin).function == structure.state.args[0]]
    arc = (first or arcs)[0]
    return arc.related_pin, arc.pin


def command_invert(arguments):
    for warning in invert.extrapolation_warnings(arguments.temps):
        print(warning)
    try:
        start, end = arguments.arc or default_arc(arguments.cell)
    except sweep.SweepError as error:
        print(f"anvet invert: {error}", file=sys.stderr)
        return 1
    setting = sweep.Setting(arguments.cell, start, end, arguments.process, arguments.temps[0], arguments.vmin,
                            arguments.vmax, arguments.periods, load=arguments.load)
    paths = kit.kit_paths()
    name = invert.stem(setting)
    run_folder = BUILD / "runs" / "invert" / name
    shutil.rmtree(run_folder, ignore_errors=True)
    out_folder = BUILD / "invert"
    for suffix in (".csv", "_worst.csv", ".png"):
        (out_folder / f"{name}{suffix}").unlink(missing_ok=True)
    try:
        inversion = invert.invert(paths, setting, arguments.temps, run_folder)
    except (invert.InversionError, sweep.SweepError, ScanError, RunError, ArcError) as error:
        print(f"anvet invert: {error}", file=sys.stderr)
        return 1
    written = invert.write_outputs(inversion, out_folder)
    print("wrote " + ", ".join(str(path) for path in written))
    print(f"{start} to {end} of {arguments.cell}, one ngspice session for {len(arguments.temps)} temperatures, "
          f"{inversion.ramp_seconds:.1f} CPU seconds")
    status = 0
    for temp, result in inversion.results.items():
        if not result.quasi_static:
            print(f"the ramp at {temp:g} C is not quasi-static, so no inversion supply is reported")
            status = 1
    for supply in inversion.supplies:
        print(f"inversion supply of {invert.supply_text(supply)}")
        if not supply.confirmed:
            status = 1
    return status


def set_aside(out_folder, cell):
    """Move the cell's earlier library and run record to previous/, and name the earlier library kept."""
    previous = out_folder / "previous"
    earlier = [out_folder / f"{cell}{suffix}" for suffix in (".lib", ".json")]
    if any(path.exists() for path in earlier):
        previous.mkdir(parents=True, exist_ok=True)
        for path in earlier:
            (previous / path.name).unlink(missing_ok=True)
            if path.exists():
                os.replace(path, previous / path.name)
    kept = previous / f"{cell}.lib"
    return f"the earlier library is kept as {kept}" if kept.exists() else "there is no earlier library"


def put_in_place(partial, out_folder, cell):
    # the record goes first, since only a listed .lib makes a cell
    for suffix in (".json", ".lib"):
        os.replace(partial / f"{cell}{suffix}", out_folder / f"{cell}{suffix}")


def command_corner(arguments):
    corner = Corner(arguments.process, arguments.vdd, arguments.temp)
    if corner.warning():
        print(corner.warning())
    cells = read_cell_list(arguments.cells)
    paths = kit.kit_paths()
    out_folder = BUILD / "cells" / corner.name
    partial = out_folder / "partial"
    failed = []
    with CornerLock(BUILD / "runs" / corner.name, command_text()):
        for cell in cells:
            kept = set_aside(out_folder, cell)
            partial.mkdir(parents=True, exist_ok=True)
            for suffix in (".lib", ".json"):
                (partial / f"{cell}{suffix}").unlink(missing_ok=True)
            run_folder = BUILD / "runs" / corner.name / cell
            shutil.rmtree(run_folder, ignore_errors=True)
            try:
                record = characterise_cell(paths, corner, cell, partial, run_folder)
                put_in_place(partial, out_folder, cell)
            except CELL_ERRORS as error:
                print(f"{cell} at {corner.name} failed{failure_text(error)}; {kept}")
                failed.append(cell)
                continue
            except Interrupted as stop:
                stop.during, stop.kept = f"{cell} at {corner.name}", kept
                raise
            runs = ", ".join(f"{kind} {count}" for kind, count in sorted(record["runs"].items()))
            print(f"{cell} at {corner.name}: runs {runs}; {record['core_seconds'] / 60:.1f} core-minutes, "
                  f"{record['wall_seconds'] / 60:.1f} minutes")
    return 1 if failed else 0


def one_line(error):
    return " ".join(str(error).split())


def failure_text(error):
    return f" in {one_line(error)}" if isinstance(error, StepError) else f": {one_line(error)}"


def command_check(arguments):
    corner = parse_corner(arguments.corner)
    if corner.warning():
        print(corner.warning())
    with CornerLock(BUILD / "runs" / corner.name, command_text()):
        return check_corner(arguments, corner)


def check_corner(arguments, corner):
    cell_folder = BUILD / "cells" / corner.name
    cells = list(arguments.cell) + (read_cell_list(arguments.cells) if arguments.cells else [])
    cells = cells or sorted(path.stem for path in cell_folder.glob("*.lib"))
    if not cells:
        print(f"no per-cell Liberty file under {cell_folder}")
        return 1
    gate = arguments.seed is None
    seed = check.GATE_SEED if gate else arguments.seed
    out_folder = BUILD / "check" / corner.name
    if not gate:
        out_folder = out_folder / f"seed_{seed}"
    out_folder.mkdir(parents=True, exist_ok=True)
    return check_cells(kit.kit_paths(), corner, cells, cell_folder, out_folder, gate, seed)


def check_cells(paths, corner, cells, cell_folder, out_folder, gate, seed):
    status = 0
    for cell in cells:
        (out_folder / f"{cell}.json").unlink(missing_ok=True)
        run_folder = BUILD / "runs" / corner.name / cell / ("check" if gate else f"check_seed_{seed}")
        shutil.rmtree(run_folder, ignore_errors=True)
        try:
            report = check.check_cell(paths, corner, cell, cell_folder, run_folder, seed)
        except CELL_ERRORS as error:
            print(f"{cell} at {corner.name}: check did not run: {one_line(error)}")
            status = 1
            continue
        except Interrupted as stop:
            stop.during = f"the check of {cell} at {corner.name}"
            raise
        (out_folder / f"{cell}.json").write_text(json.dumps(report, indent=1))
        for kind, row in sorted(check.worst_by_kind(report).items()):
            print(f"{cell} at {corner.name}: {kind} worst {row['error_ns'] * 1e3:.2f} ps against its bound of "
                  f"{row['bound_ns'] * 1e3:.2f} ps in {row['table']}")
        verdict = "passed" if report["passed"] else "missed"
        print(f"{cell} at {corner.name}: {verdict} the check of seed {seed}")
        if gate and not report["passed"]:
            status = 1
    return status


def command_merge(arguments):
    corner = parse_corner(arguments.corner)
    if corner.warning():
        print(corner.warning())
    with CornerLock(BUILD / "runs" / corner.name, command_text()):
        return merge_cells(arguments, corner)


def merge_cells(arguments, corner):
    folder = BUILD / "cells" / corner.name
    check_folder = BUILD / "check" / corner.name
    wanted = read_cell_list(arguments.cells) if arguments.cells else None
    files = sorted(folder.glob("*.lib"))
    if wanted is not None:
        files = [f for f in files if f.stem in wanted]

    # only cells that passed the check on this very file are merged
    merged, reasons = [], {}
    for path in files:
        passed, reason = check.passed_check(check_folder, path.stem, path)
        if passed:
            merged.append(path)
        else:
            reasons[path.stem] = reason
    if not merged:
        print(f"no per-cell Liberty file under {folder} passed anvet check")
        for cell, reason in sorted(reasons.items()):
            print(f"{cell}: {reason}")
        return 1
    out = BUILD / "lib" / f"{corner.library_name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    liberty.merge(merged, out)
    print(f"wrote {out} with {len(merged)} cells")

    status = 0
    keys = pending_keys()
    names = {path.stem for path in merged}
    for cell in sorted(set(wanted or []) | set(reasons)):
        if cell in names:
            continue
        listed = [k for k in keys if k.endswith(f":liberty:{cell}/{corner.name}/present")]
        reason = reasons.get(cell, "no per-cell file")
        print(f"{cell} left out of {out} ({reason})" + ("" if listed else " with no signoff/pending row"))
        if not listed:
            status = 1
    return status


def command_peer(arguments):
    corner = parse_corner(arguments.corner)
    if corner.warning():
        print(corner.warning())
    return peer.command(kit.kit_paths(), arguments.cell, corner.name)


def ramp_options(command):
    command.add_argument("--process", choices=("tt", "ss", "ff"), default=sweep.PROCESS)
    command.add_argument("--vmin", type=positive_argument("supply", "volts"), default=sweep.VMIN)
    command.add_argument("--vmax", type=positive_argument("supply", "volts"), default=sweep.VMAX)
    command.add_argument("--periods", type=periods_argument, default=sweep.PERIODS)
    command.add_argument("--load", type=positive_argument("load", "picofarads"),
                         help="load on every output in pF (default: the kit table's first load)")


def parser():
    top = argparse.ArgumentParser(prog="anvet", allow_abbrev=False)
    commands = top.add_subparsers(dest="command", required=True)

    corner = commands.add_parser("corner", allow_abbrev=False,
                                 help="characterise cells at one supply, temperature and process")

    # both are checked while parsing, so a refused value removes no earlier result
    corner.add_argument("--vdd", type=supply_argument, required=True)
    corner.add_argument("--temp", type=temperature_argument, required=True)
    corner.add_argument("--process", choices=("tt", "ss", "ff"), default="ss")
    corner.add_argument("--cells", required=True)
    corner.set_defaults(handler=command_corner)

    check_command = commands.add_parser("check", allow_abbrev=False,
                                        help="compare per-cell tables with direct runs at off-grid points")
    check_command.add_argument("corner")
    check_command.add_argument("cell", nargs="*")
    check_command.add_argument("--cells", help="a cell list, read as corner reads it")
    check_command.add_argument("--seed", type=int, help="draw another list of points, as a score and not the gate")
    check_command.set_defaults(handler=command_check)

    # listed for the help only, since main hands the whole command line to the timed-path gates
    commands.add_parser("path", add_help=False,
                        help="time two flip-flops joined by an RC wire with OpenSTA and with ngspice")
    commands.add_parser("reset", add_help=False,
                        help="time a reset release through an RC wire with OpenSTA against the written recovery "
                             "and removal tables")

    sweep_command = commands.add_parser("sweep", allow_abbrev=False,
                                        help="delay against VDD from one transient with a slow supply ramp")
    sweep_command.add_argument("cell")
    sweep_command.add_argument("--arc", type=arc_argument, required=True, help="FROM:TO, such as CLK:Q")
    sweep_command.add_argument("--temp", type=temperature_argument, required=True)
    ramp_options(sweep_command)
    sweep_command.set_defaults(handler=command_sweep, subparser=sweep_command)

    invert_command = commands.add_parser("invert", allow_abbrev=False,
                                         help="the supply below which an arc gets faster as it gets hotter")
    invert_command.add_argument("cell")
    invert_command.add_argument("--arc", type=arc_argument, help="FROM:TO (default: the cell's clock or gate arc)")
    invert_command.add_argument("--temps", type=temperatures_argument, required=True, help="such as -40,25,125")
    ramp_options(invert_command)
    invert_command.set_defaults(handler=command_invert, subparser=invert_command)

    merge = commands.add_parser("merge", allow_abbrev=False, help="merge per-cell files into one library")
    merge.add_argument("corner")
    merge.add_argument("--cells")
    merge.set_defaults(handler=command_merge)

    peer_command = commands.add_parser("peer", allow_abbrev=False,
                                       help="run CharLib on the same cell and corner and compare its tables")
    peer_command.add_argument("peer", choices=("charlib",))
    peer_command.add_argument("cell")
    peer_command.add_argument("--corner", default=peer.DEFAULT_CORNER)
    peer_command.set_defaults(handler=command_peer)
    return top


def setting_error(command):
    """The first bad setting that the command would read from the environment, or None."""
    try:
        worker_count()
        if command in KIT_COMMANDS:
            kit.kit_paths()
    except (SettingError, kit.KitError) as error:
        return str(error)
    return None


def stopped_line(command, stop):
    line = f"anvet {command}: stopped by {stop.name}"
    if stop.during:
        line += f" during {stop.during}"
    if stop.tables:
        line += " in " + ", ".join(stop.tables)
    elif stop.during:
        line += " between tables"
    return line + (f"; {stop.kept}" if stop.kept else "")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    command = argv[0] if argv else None
    with stopping_on_signals():
        try:
            if command not in ("-h", "--help", None):
                problem = setting_error(command)
                if problem:
                    print(f"anvet {command}: {problem}", file=sys.stderr)
                    return SETTING_STATUS
            return dispatch(argv)
        except Interrupted as stop:
            spice.end_sessions()
            print(stopped_line(command, stop), file=sys.stderr)
            return stop.status
        except LockError as error:
            print(f"anvet {command}: {error}", file=sys.stderr)
            return LOCKED_STATUS


def dispatch(argv):
    if argv[:1] == ["path"]:
        return timed_path.main(argv[1:])
    if argv[:1] == ["reset"]:
        return reset_release.main(argv[1:])

    # argparse reads a value that starts with a minus sign as an option, so --temps -40,25,125 is joined
    argv = [f"{word}={argv[k + 1]}" if word == "--temps" and k + 1 < len(argv) else word
            for k, word in enumerate(argv) if k == 0 or argv[k - 1] != "--temps"]
    arguments = parser().parse_args(argv)
    if arguments.command in ("sweep", "invert") and not arguments.vmin < arguments.vmax:
        arguments.subparser.error(f"--vmin {arguments.vmin:g} must lie below --vmax {arguments.vmax:g}")
    try:
        return arguments.handler(arguments)
    except (CellListError, CornerError, kit.KitError, liberty.LibertyError) as error:
        print(f"anvet: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
