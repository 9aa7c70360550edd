import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import liberty, spice
from .fixed import grid
from .setting import setting_from_record

REQUIREMENTS = ("charlib==1.0.0", "pyspice==1.5")
DEFAULT_CORNER = "typ_1p20V_25C"
NOT_RUN_STATUS = 3
RUN_COMMAND = ("run", ".")

# CharLib prints one line of this form before each capacitance, stabilising or delay trial
TRIAL_LINE = re.compile(r"^Running ")
ANSI_CODE = re.compile(r"\x1b\[[0-9;]*m")
UNIT_TEXT = re.compile(r"^\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*$")
TIME_PREFIXES = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6, "s": 1e12}
CAPACITANCE_PREFIXES = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
TIME_VARIABLES = ("input_net_transition", "related_pin_transition", "constrained_pin_transition")
CAPACITANCE_VARIABLES = ("total_output_net_capacitance",)
SAME_INDEX = 1e-9


class PeerError(Exception):
    pass


@dataclass(frozen=True, order=True)
class PeerKey:
    pin: str
    related_pin: str
    timing_type: str
    when: str
    table: str

    def text(self):
        when = f" when {self.when}" if self.when else ""
        return f"{self.pin} {self.timing_type} from {self.related_pin}{when} {self.table}"


@dataclass
class PeerTable:
    variables: tuple
    indices: tuple
    values: np.ndarray

    def value_at(self, point):
        """The table's value at a point given by variable, None outside its index."""
        coordinates = [point[name] for name in self.variables]
        for index, coordinate in zip(self.indices, coordinates):
            span = max(abs(index[0]), abs(index[-1]), 1.0) * SAME_INDEX
            if coordinate < index[0] - span or coordinate > index[-1] + span:
                return None
        if len(self.indices) == 1:
            return float(np.interp(coordinates[0], self.indices[0], self.values))
        return grid.bilinear(self.indices[0], self.indices[1], self.values, *coordinates)

    def points(self):
        """Every grid point with its value, as a mapping from variable to index value."""
        for position in np.ndindex(self.values.shape):
            yield {name: self.indices[axis][k] for axis, (name, k) in enumerate(zip(self.variables, position))}, \
                float(self.values[position])


@dataclass
class Difference:
    key: PeerKey
    points: int
    compared: int
    median_pct: float | None = None
    worst_pct: float | None = None
    median_ps: float | None = None
    worst_ps: float | None = None
    note: str = ""


@dataclass
class Comparison:
    differences: list
    anvet_only: list
    charlib_only: list


@dataclass
class PeerRun:
    liberty: Path
    log: Path
    status: int
    trials: int
    cpu_seconds: float


def worst(values):
    """The value of largest magnitude, keeping its sign; the first of equal magnitudes."""
    best = None
    for value in values:
        if best is None or abs(value) > abs(best):
            best = value
    return best


def median_magnitude(values):
    return float(np.median(np.abs(np.asarray(values, dtype=float))))


def unit_scale(library, name, prefixes):
    """How many ps or pF one unit of the library's time_unit or capacitive_load_unit is."""
    attribute = library.get(name)
    if attribute is None:
        raise PeerError(f"the library states no {name}")

    # capacitive_load_unit is a complex attribute such as (1, pf), CharLib writes it as "1pF"
    if isinstance(attribute, (list, tuple)) and len(attribute) == 2:
        text = f"{attribute[0]}{str(attribute[1]).strip(chr(34))}"
    else:
        text = str(attribute).strip('"')
    match = UNIT_TEXT.match(text)
    if not match or match.group(2).lower() not in prefixes:
        raise PeerError(f"{name} {text!r} is not a unit that the comparison reads")
    try:
        count = float(match.group(1))
    except ValueError:
        raise PeerError(f"{name} {text!r} is not a unit that the comparison reads") from None
    return count * prefixes[match.group(2).lower()]


def _text(value):
    return None if value is None else str(value).strip().strip('"')


def _templates(library):
    templates = {}
    for template in library.get_groups("lu_table_template"):
        variables = []
        for number in (1, 2, 3):
            variable = _text(template.get(f"variable_{number}"))
            if variable:
                variables.append(variable)
        indices = []
        for number in range(1, len(variables) + 1):
            try:
                indices.append([float(v) for v in template.get_array(f"index_{number}").flatten()])
            except (KeyError, TypeError, ValueError, AttributeError):
                indices.append(None)
        templates[_text(template.args[0])] = (tuple(variables), indices)
    return templates


def _cell_group(library, cell, where):
    # CharLib writes every cell name in capitals
    found = [group for group in library.get_groups("cell") if _text(group.args[0]).lower() == cell.lower()]
    if len(found) != 1:
        raise PeerError(f"{where} holds {len(found)} cells named {cell} where one was expected")
    return found[0]


def library_tables(library, cell, where):
    """Every timing table of one cell, its indices in ns and pF and its values in ps."""
    time_ps = unit_scale(library, "time_unit", TIME_PREFIXES)
    capacitance_pf = unit_scale(library, "capacitive_load_unit", CAPACITANCE_PREFIXES)
    templates = _templates(library)
    tables = {}
    for pin in _cell_group(library, cell, where).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                key = PeerKey(_text(pin.args[0]), _text(timing.get("related_pin")) or "",
                              _text(timing.get("timing_type")) or "combinational",
                              "".join((_text(timing.get("when")) or "").split()),
                              table.group_name)
                if key in tables:
                    raise PeerError(f"{where} holds {key.text()} twice")
                tables[key] = _peer_table(table, templates, key, where, time_ps, capacitance_pf)
    return tables


def _peer_table(table, templates, key, where, time_ps, capacitance_pf):
    template = _text(table.args[0]) if table.args else None
    if template not in templates:
        raise PeerError(f"{where}: {key.text()} names template {template}, which the library does not hold")
    variables, template_indices = templates[template]
    indices = []
    for number, (variable, template_index) in enumerate(zip(variables, template_indices), 1):
        try:
            index = [float(v) for v in table.get_array(f"index_{number}").flatten()]
        except (KeyError, TypeError, ValueError, AttributeError):
            index = template_index
        if not index:
            raise PeerError(f"{where}: {key.text()} has no index_{number}")
        if variable in TIME_VARIABLES:
            scale = time_ps / 1e3
        elif variable in CAPACITANCE_VARIABLES:
            scale = capacitance_pf
        else:
            raise PeerError(f"{where}: {key.text()} is indexed by {variable}, which the comparison does not read")
        indices.append([value * scale for value in index])
    try:
        values = np.asarray(table.get_array("values"), dtype=float) * time_ps
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise PeerError(f"{where}: the values of {key.text()} cannot be read: {error}") from error
    if len(indices) == 1:
        values = values.flatten()
    shape = tuple(len(index) for index in indices)
    if values.shape != shape or not np.all(np.isfinite(values)):
        raise PeerError(f"{where}: {key.text()} holds values of shape {values.shape} for an index of {shape}")
    return PeerTable(variables, tuple(indices), values)


def compare_tables(key, anvet, charlib):
    """The difference of CharLib's table from ANVET's at each of CharLib's points inside ANVET's grid."""
    size = int(charlib.values.size)
    if sorted(anvet.variables) != sorted(charlib.variables):
        return Difference(key, size, 0, note=f"axes differ: ANVET {', '.join(anvet.variables)}, "
                                             f"CharLib {', '.join(charlib.variables)}")
    in_ps, in_pct = [], []
    for point, value in charlib.points():
        reference = anvet.value_at(point)
        if reference is None:
            continue
        in_ps.append(value - reference)
        in_pct.append(math.copysign(math.inf, value - reference) if reference == 0 and value != reference
                      else 0.0 if reference == 0 else 100.0 * (value - reference) / abs(reference))
    notes = []
    if size > 1 and np.all(charlib.values == charlib.values.flat[0]):
        notes.append("not simulated: every CharLib value is equal")
    if len(in_ps) < size:
        notes.append(f"{size - len(in_ps)} CharLib points outside ANVET's grid")
    difference = Difference(key, size, len(in_ps), note="; ".join(notes))
    if in_ps:
        difference.median_pct, difference.worst_pct = median_magnitude(in_pct), worst(in_pct)
        difference.median_ps, difference.worst_ps = median_magnitude(in_ps), worst(in_ps)
    return difference


def compare(anvet_tables, charlib_tables):
    both = sorted(set(anvet_tables) & set(charlib_tables))
    return Comparison([compare_tables(key, anvet_tables[key], charlib_tables[key]) for key in both],
                      sorted(set(anvet_tables) - set(charlib_tables)),
                      sorted(set(charlib_tables) - set(anvet_tables)))


def _figure(value, digits):
    return "" if value is None else f"{value:+.{digits}f}"


def comparison_text(comparison):
    lines = ["| pin | related_pin | timing_type | when | table | points compared | median % | worst % | "
             "median ps | worst ps | note |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in comparison.differences:
        key = row.key
        median_pct = "" if row.median_pct is None else f"{row.median_pct:.1f}"
        median_ps = "" if row.median_ps is None else f"{row.median_ps:.1f}"
        lines.append(f"| {key.pin} | {key.related_pin} | {key.timing_type} | {key.when} | {key.table} | "
                     f"{row.compared} of {row.points} | {median_pct} | {_figure(row.worst_pct, 1)} | {median_ps} | "
                     f"{_figure(row.worst_ps, 1)} | {row.note} |")
    if not comparison.differences:
        lines.append("| no table is held by both libraries |||||||||||")
    for title, keys in (("Only in ANVET's library", comparison.anvet_only),
                        ("Only in CharLib's library", comparison.charlib_only)):
        lines += ["", f"{title}: {len(keys)} tables"]
        lines += [f"- {key.text()}" for key in keys]
    return "\n".join(lines)


def liberty_expression(text):
    """A Liberty function in CharLib's notation: & for AND, | for OR, ! for NOT, no spaces."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[()!*+^&|]|'|\S", text)
    out = []
    for token in tokens:
        if token == "'" or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|[()!*+^&|]", token):
            raise PeerError(f"function {text!r} holds {token!r}, which is not written for CharLib")

        # Liberty reads a space between two operands as AND
        if out and (out[-1] == ")" or out[-1][0].isalnum() or out[-1][0] == "_") \
                and (token in "(!" or token[0].isalnum() or token[0] == "_"):
            out.append("&")
        out.append({"*": "&", "+": "|"}.get(token, token))
    return "".join(out)


def _edge_pin(text, what, cell):
    """posedge or negedge and the pin, from a clocked_on, clear or preset expression."""
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", text or "")
    if not match:
        raise PeerError(f"{cell}: {what} {text!r} is not one pin, which CharLib needs")
    return f"{'negedge' if match.group(1) else 'posedge'} {match.group(2)}", match.group(2)


def model_entries(paths, process):
    entries = []
    for line in spice.model_lines(paths, process).splitlines():
        words = line.split()
        if words[0] == ".lib" and len(words) == 3:
            entries.append(f"{words[1]} {words[2]}")
        elif words[0] == ".include" and len(words) == 2:
            entries.append(words[1])
        else:
            raise PeerError(f"model line {line!r} has no form that CharLib reads")
    return entries


def charlib_config(setting):
    """CharLib's settings and cell, from the kit and the setting of ANVET's run."""
    structure, corner = setting.structure, setting.corner
    if structure.state is None or structure.state.kind != "ff":
        kind = f"a {structure.state.kind} group" if structure.state else "no state group"
        raise PeerError(f"CharLib characterises combinational cells and flip-flops only, and "
                        f"{structure.name} has {kind}")
    attributes = dict(structure.state.attributes)
    if len(structure.state.args) != 2 or not attributes.get("next_state"):
        raise PeerError(f"{structure.name}: its ff group names no two state variables and next_state")
    stored, inverted = structure.state.args
    next_state = liberty_expression(attributes["next_state"])
    wrapped = next_state if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", next_state) else f"({next_state})"

    clock, clock_pin = _edge_pin(attributes.get("clocked_on"), "clocked_on", structure.name)
    cell = {"netlist": str(setting.paths.netlist), "clock": clock, "flops": [stored, inverted]}
    side_pins = {clock_pin}
    for name, role in (("clear", "reset"), ("preset", "set")):
        if attributes.get(name):
            cell[role], pin = _edge_pin(attributes[name], name, structure.name)
            side_pins.add(pin)
    cell["inputs"] = [pin.name for pin in structure.inputs if pin.name not in side_pins]
    cell["outputs"] = [pin.name for pin in structure.outputs]

    # the output functions name the stored state, which CharLib does not read
    functions = []
    for pin in structure.outputs:
        function = liberty_expression(pin.function)
        if function == stored:
            functions.append(f"{pin.name}={wrapped}")
        elif function == inverted:
            functions.append(f"{pin.name}=!{wrapped}")
        else:
            raise PeerError(f"{structure.name}: function {pin.function!r} of {pin.name} is not {stored} or {inverted}")
    cell["functions"] = " ".join(functions)

    low, high = setting.thresholds
    settings = {
        "lib_name": f"charlib_{corner.name}",
        "results_dir": "results",
        "units": {"time": "ns", "voltage": "V", "capacitive_load": "pF"},
        "named_nodes": {"vdd": {"name": "VDD", "voltage": corner.vdd}, "vss": {"name": "VSS", "voltage": 0}},
        "logic_thresholds": {"low": low, "high": high, "high_to_low": 0.5, "low_to_high": 0.5},
        "temperature": corner.temp,
        "cell_defaults": {"models": model_entries(setting.paths, corner.process),
                          "slews": list(setting.delay_grid[0]), "loads": list(setting.delay_grid[1])},
    }
    return {"settings": settings, "cells": {structure.name: cell}}


def first_error(output):
    """The first error in a program's output: the exception of the first traceback, with the first
    line that PySpice logged as an error, or else the first error line, or else the last line."""
    lines = [ANSI_CODE.sub("", line).rstrip() for line in output.splitlines()]
    raised = None
    for k, line in enumerate(lines):
        if line.startswith("Traceback (most recent call last):"):
            raised = next((later.strip() for later in lines[k + 1:] if later.strip() and not later.startswith(" ")),
                          None)
            break
    logged = next((line.split(" - ERROR - ", 1)[1].strip() for line in lines if " - ERROR - " in line), None)
    if raised and logged:
        return f"{raised} (the first line logged as an error was {logged!r})"
    if raised or logged:
        return raised or logged
    marked = next((line.strip() for line in lines if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE)), None)
    if marked:
        return marked
    last = next((line.strip() for line in reversed(lines) if line.strip()), None)
    return last or "it printed nothing"


def _step(command, what):
    try:
        done = subprocess.run([str(word) for word in command], capture_output=True, text=True)
    except OSError as error:
        raise PeerError(f"{what} failed: {error}") from error
    if done.returncode != 0:
        raise PeerError(f"{what} failed: {first_error(done.stdout + done.stderr)}")


def _import_problem(interpreter):
    done = subprocess.run([str(interpreter), "-c", "import charlib.characterizer.run"], capture_output=True, text=True)
    return None if done.returncode == 0 else first_error(done.stdout + done.stderr)


def prepare_venv(folder, python=sys.executable):
    """CharLib's own virtual environment, made and filled where it lacks CharLib, and its charlib command."""
    folder = Path(folder)
    interpreter = folder / "bin" / "python"
    if not interpreter.exists():
        _step([python, "-m", "venv", folder], f"making {folder}")
    try:
        problem = _import_problem(interpreter)
    except OSError as error:
        raise PeerError(f"{interpreter} cannot run: {error}") from error
    if problem:
        _step([interpreter, "-m", "pip", "install", "--quiet", *REQUIREMENTS], f"installing {' and '.join(REQUIREMENTS)}")
        problem = _import_problem(interpreter)
        if problem:
            raise PeerError(f"importing CharLib failed: {problem}")
    return (folder / "bin" / "charlib").absolute()


def run_charlib(charlib, run_folder, config, paths):
    """One CharLib run in a fresh run folder, with no limit of its own: CharLib bounds its searches by count."""
    run_folder = Path(run_folder)
    shutil.rmtree(run_folder, ignore_errors=True)
    run_folder.mkdir(parents=True)

    # JSON is YAML, so CharLib reads it without a YAML writer here
    (run_folder / "charlib.yml").write_text(json.dumps(config, indent=1) + "\n")
    (run_folder / ".spiceinit").write_text(spice.spiceinit_text(paths))
    environment = dict(os.environ, MPLBACKEND="Agg", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    log = run_folder / "charlib.log"
    before = spice.child_cpu_seconds()
    try:
        with log.open("w") as stream:
            done = subprocess.run([str(charlib), *RUN_COMMAND], cwd=run_folder, stdout=stream,
                                  stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise PeerError(f"{charlib} cannot run: {error}") from error
    output = log.read_text(errors="replace")
    trials = sum(1 for line in output.splitlines() if TRIAL_LINE.match(line))
    return PeerRun(run_folder / "results" / f"{config['settings']['lib_name']}.lib", log, done.returncode, trials,
                   spice.child_cpu_seconds() - before)


def charlib_tables(run, cell):
    """The tables of CharLib's Liberty, or PeerError where it failed or wrote none that can be read."""
    output = run.log.read_text(errors="replace") if run.log.exists() else ""
    if run.status != 0:
        raise PeerError(first_error(output))
    if not run.liberty.exists():
        raise PeerError(f"it ended with status 0 and wrote no Liberty at {run.liberty}")
    try:
        library = liberty.read_library(run.liberty)
    except liberty.LibertyError as error:
        raise PeerError(f"its Liberty cannot be read: {error}") from error
    return library_tables(library, cell, run.liberty)


def anvet_library(build, samples, corner_name, cell):
    """ANVET's library of the cell and its run record: the built one, or else the committed one."""
    places = ((build / "cells" / corner_name / f"{cell}.lib", build / "cells" / corner_name / f"{cell}.json"),
              (samples / "cells" / corner_name / f"{cell}.lib", samples / "records" / corner_name / f"{cell}.json"))
    for library, record in places:
        if library.exists():
            if not record.exists():
                raise PeerError(f"{library} has no run record at {record}")
            return library, record
    raise FileNotFoundError(f"no library of {cell} at {corner_name} under {places[0][0].parent} "
                            f"or {places[1][0].parent}")


def command(paths, cell, corner_name, build=Path("build"), samples=Path("samples")):
    """Print the table-by-table difference, or the reason why CharLib did not run; return the exit status."""
    try:
        library_path, record_path = anvet_library(build, samples, corner_name, cell)
        record = json.loads(record_path.read_text())
        setting = setting_from_record(paths, record)
        anvet_tables = library_tables(liberty.read_library(library_path), cell, library_path)
    except (FileNotFoundError, PeerError, json.JSONDecodeError, liberty.LibertyError) as error:
        print(f"anvet peer: {error}", file=sys.stderr)
        return 1
    cost = record.get("core_seconds")
    cost_text = "its run record states no cost" if cost is None else f"{cost / 60:.1f} core-minutes in its run record"
    print(f"ANVET: {library_path}, {cost_text}")

    run = None
    try:
        config = charlib_config(setting)
        charlib = prepare_venv(build / "peer-venv")
        run = run_charlib(charlib, build / "peer" / corner_name / cell, config, paths)
        tables = charlib_tables(run, cell)
    except PeerError as error:
        print(f"CharLib did not run: {' '.join(str(error).split())}")
        if run is not None:
            lines = "line" if run.trials == 1 else "lines"
            print(f"CharLib printed {run.trials} trial {lines} and used {run.cpu_seconds:.1f} CPU seconds; "
                  f"its output is in {run.log}")
        return NOT_RUN_STATUS

    print(f"CharLib: {run.liberty}, {run.trials} trials, {run.cpu_seconds / 60:.1f} CPU minutes")
    print()
    print(comparison_text(compare(anvet_tables, tables)))
    return 0
