import argparse
import shutil
import sys
from pathlib import Path

from . import kit, liberty
from .arcs import ArcError
from .characterise import CharacterisationError, characterise_cell
from .corner import Corner, CornerError, parse_corner
from .grid import GridError
from .measure import MeasureError
from .spice import RunError

BUILD = Path("build")
PENDING = Path("signoff/pending")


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


def command_corner(arguments):
    corner = Corner(arguments.process, arguments.vdd, arguments.temp)
    if corner.warning():
        print(corner.warning())
    cells = read_cell_list(arguments.cells)
    paths = kit.kit_paths()
    out_folder = BUILD / "cells" / corner.name
    failed = []
    for cell in cells:
        (out_folder / f"{cell}.lib").unlink(missing_ok=True)
        run_folder = BUILD / "runs" / corner.name / cell
        shutil.rmtree(run_folder, ignore_errors=True)
        try:
            record = characterise_cell(paths, corner, cell, out_folder, run_folder)
        except (CharacterisationError, MeasureError, RunError, GridError, ArcError, kit.KitError,
                liberty.LibertyError) as error:
            print(f"{cell} at {corner.name} failed: {error}")
            failed.append(cell)
            continue
        runs = ", ".join(f"{kind} {count}" for kind, count in sorted(record["runs"].items()))
        print(f"{cell} at {corner.name}: runs {runs}; {record['core_seconds'] / 60:.1f} core-minutes, "
              f"{record['wall_seconds'] / 60:.1f} minutes")
    return 1 if failed else 0


def command_merge(arguments):
    corner = parse_corner(arguments.corner)
    if corner.warning():
        print(corner.warning())
    folder = BUILD / "cells" / corner.name
    wanted = read_cell_list(arguments.cells) if arguments.cells else None
    files = sorted(folder.glob("*.lib"))
    if wanted is not None:
        files = [f for f in files if f.stem in wanted]
    if not files:
        print(f"no per-cell Liberty file under {folder}")
        return 1
    out = BUILD / "lib" / f"{corner.library_name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    liberty.merge(files, out)
    print(f"wrote {out} with {len(files)} cells")
    status = 0
    if wanted is not None:
        keys = pending_keys()
        for cell in wanted:
            if cell in {f.stem for f in files}:
                continue
            listed = [k for k in keys if k.endswith(f":liberty:{cell}/{corner.name}/present")]
            print(f"{cell} left out of {out}" + ("" if listed else " with no signoff/pending row"))
            if not listed:
                status = 1
    return status


def parser():
    top = argparse.ArgumentParser(prog="anvet", allow_abbrev=False)
    commands = top.add_subparsers(dest="command", required=True)

    corner = commands.add_parser("corner", allow_abbrev=False,
                                 help="characterise cells at one supply, temperature and process")
    corner.add_argument("--vdd", type=float, required=True)
    corner.add_argument("--temp", type=float, required=True)
    corner.add_argument("--process", choices=("tt", "ss", "ff"), default="ss")
    corner.add_argument("--cells", required=True)
    corner.set_defaults(handler=command_corner)

    merge = commands.add_parser("merge", allow_abbrev=False, help="merge per-cell files into one library")
    merge.add_argument("corner")
    merge.add_argument("--cells")
    merge.set_defaults(handler=command_merge)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (CellListError, CornerError, kit.KitError, liberty.LibertyError) as error:
        print(f"anvet: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
