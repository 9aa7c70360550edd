from __future__ import annotations

import copy
import math
import re
from dataclasses import dataclass, field
from itertools import zip_longest
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np
from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .corner import MODEL_RANGE_C as CHARACTERISED_TEMPERATURES
from .corner import Corner
from .kit import StateGroup, TestCell

HEADER_ATTRIBUTES = (
    "delay_model",
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "voltage_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
    "in_place_swap_mode",
)

# kit template for each table kind and number of indices
KIT_TEMPLATES = {
    ("delay", 2): "TIMING_DELAY_7x7ds1",
    ("constraint", 2): "CONSTRAINT_4x4",
    ("constraint", 1): "mpw_CONSTRAINT_4x4",
}

GROWN_TEMPLATE_STEMS = {
    "TIMING_DELAY_7x7ds1": "delay_template",
    "CONSTRAINT_4x4": "constraint_template",
    "mpw_CONSTRAINT_4x4": "pulse_width_template",
}

TABLE_KINDS = {
    "cell_rise": "delay",
    "rise_transition": "delay",
    "cell_fall": "delay",
    "fall_transition": "delay",
    "rise_constraint": "constraint",
    "fall_constraint": "constraint",
}

STATE_KINDS = ("ff", "latch", "statetable")
PROCESSES = ("tt", "ss", "ff")
SIGNIFICANT_DIGITS = 6
LIBRARY_PREFIX = "anvet_sg13g2_"


class LibertyError(Exception):
    pass


@dataclass
class Table:
    kind: str
    index_1: list[float]
    index_2: list[float]
    values: np.ndarray | list


@dataclass
class TimingModel:
    related_pin: str
    timing_type: str
    timing_sense: str | None = None
    when: str | None = None
    sdf_edges: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)
    sdf_cond: str | None = None


@dataclass
class PinModel:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False
    nextstate_type: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    min_capacitance: float | None = None
    timings: list[TimingModel] = field(default_factory=list)


@dataclass
class CellModel:
    name: str
    area: float
    kind: str
    state_args: list[str]
    state_attributes: list[tuple[str, str]]
    pins: list[PinModel]
    test_cell: TestCell | None = None


def write_cell_library(kit_library: Group, corner: Corner, cells: Sequence[CellModel]) -> str:
    """Return the Liberty text of one library that holds the given cells at the given corner."""
    _check_corner(corner)
    templates = _TemplateSet(kit_library)

    seen = set()
    for cell in cells:
        if cell.name in seen:
            raise LibertyError(f"cell {cell.name} is given more than once")
        seen.add(cell.name)
    cell_groups = [_cell_group(cell, templates) for cell in cells]

    library = Group("library", [LIBRARY_PREFIX + corner.name])
    library.attributes.append(Attribute("comment", EscapedString(_comment(corner))))

    # kit header
    for name in HEADER_ATTRIBUTES:
        values = kit_library.get_attributes(name)
        if len(values) != 1:
            raise LibertyError(f"the kit library has {len(values)} {name} attributes, expected one")
        library.attributes.append(Attribute(name, copy.deepcopy(values[0])))

    # corner
    library.attributes += [
        Attribute("nom_process", "1"),
        Attribute("nom_voltage", _number(corner.vdd)),
        Attribute("nom_temperature", _number(corner.temp)),
        Attribute("default_operating_conditions", corner.name),
        Attribute("voltage_map", ["VDD", _number(corner.vdd)]),
        Attribute("voltage_map", ["VSS", "0"]),
    ]
    library.groups.append(Group("operating_conditions", [corner.name], attributes=[
        Attribute("process", "1"),
        Attribute("temperature", _number(corner.temp)),
        Attribute("voltage", _number(corner.vdd)),
    ]))
    library.groups += templates.groups()
    library.groups += cell_groups
    return str(library) + "\n"


def write_file(path: str | Path, kit_library: Group, corner: Corner, cells: Sequence[CellModel]) -> None:
    """Write the library of write_cell_library to a file."""
    Path(path).write_text(write_cell_library(kit_library, corner, cells))


def read_library(path: str | Path) -> Group:
    """Parse one Liberty file and return its library group."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from error

    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyError(f"cannot parse {path} at line {error.line_num + 1}: {error.e!r}") from error
    except LibertyParserError as error:
        raise LibertyError(f"cannot parse {path}: {error}") from error

    if library.group_name != "library":
        raise LibertyError(f"{path} holds a {library.group_name} group where a library was expected")
    return library


def merge(paths: Iterable[str | Path], out_path: str | Path) -> None:
    """Merge per-cell library files of one corner into one library file."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise LibertyError("merge was given no library files")
    libraries = [(path, read_library(path)) for path in paths]

    first_path, first = libraries[0]
    first_corner = _corner_name(first, first_path)
    first_header = _header_text(first)
    templates: dict[str, tuple[Path, Group]] = {}
    cells: dict[str, tuple[Path, Group]] = {}
    for path, library in libraries:

        # same corner and header
        corner = _corner_name(library, path)
        if corner != first_corner:
            raise LibertyError(f"{path} is for corner {corner} but {first_path} is for corner {first_corner}")
        header = _header_text(library)
        if header != first_header:
            line = _first_difference(first_header, header)
            raise LibertyError(f"the header of {path} differs from the header of {first_path} at '{line}'")

        # templates, renaming a grown grid that another cell grew differently
        renamed = {}
        for template in library.get_groups("lu_table_template"):
            name = str(template.args[0])
            if name in templates and _grid_text(templates[name][1]) != _grid_text(template):
                if name in KIT_TEMPLATES.values():
                    raise LibertyError(f"kit template {name} has one grid in {templates[name][0]} and another in {path}")
                new_name = _free_template_name(name, template, templates)
                renamed[name] = new_name
                template = copy.deepcopy(template)
                template.args[0] = new_name
                name = new_name
            templates.setdefault(name, (path, template))
        if renamed:
            for cell in library.get_groups("cell"):
                _rename_tables(cell, renamed)

        # cells
        for cell in library.get_groups("cell"):
            name = str(cell.args[0])
            if name in cells:
                raise LibertyError(f"cell {name} is in both {cells[name][0]} and {path}")
            cells[name] = (path, cell)

    merged = Group("library", list(first.args), attributes=list(first.attributes))
    merged.groups += [group for group in first.groups if group.group_name not in ("cell", "lu_table_template")]
    merged.groups += [templates[name][1] for name in sorted(templates)]
    merged.groups += [cells[name][1] for name in sorted(cells)]
    note = f'/* Generated file, written by "anvet merge {first_corner}" from per-cell files of "anvet corner". */'
    Path(out_path).write_text(note + "\n" + str(merged) + "\n")


def _grid_text(template: Group) -> str:
    return str(Group("lu_table_template", ["grid"], attributes=list(template.attributes)))


def _free_template_name(name: str, template: Group, templates: dict) -> str:
    for other, (_, group) in templates.items():
        if _grid_text(group) == _grid_text(template):
            return other
    stem = re.sub(r"_\d+$", "", name)
    number = 1
    while f"{stem}_{number}" in templates:
        number += 1
    return f"{stem}_{number}"


def _rename_tables(group: Group, renamed: dict) -> None:
    for child in group.groups:
        if child.group_name in TABLE_KINDS and child.args and str(child.args[0]) in renamed:
            child.args[0] = renamed[str(child.args[0])]
        _rename_tables(child, renamed)


class _TemplateSet:

    def __init__(self, kit_library: Group):
        self.kit_library = kit_library
        self.used: dict[str, Group] = {}
        self.grown: dict[tuple, str] = {}
        self.counts: dict[str, int] = {}

    def name_for(self, table: Table, where: str) -> str:
        """Return the template for the table's grid, adding it to the library on first use."""
        dimensions = 2 if len(table.index_2) else 1
        kit_name = KIT_TEMPLATES.get((table.kind, dimensions))
        if kit_name is None:
            raise LibertyError(f"{where}: the kit has no template for a {table.kind} table with {dimensions} indices")
        kit_template = self._kit_template(kit_name)

        grid = (_number_list(table.index_1), _number_list(table.index_2))
        kit_grid = tuple(_number_list(_template_index(kit_template, key)) for key in ("index_1", "index_2"))
        if grid == kit_grid:
            self.used.setdefault(kit_name, copy.deepcopy(kit_template))
            return kit_name

        # grown grid
        key = (kit_name, grid)
        if key not in self.grown:
            size = f"{len(table.index_1)}x{max(len(table.index_2), 1)}"
            stem = f"{GROWN_TEMPLATE_STEMS[kit_name]}_{size}"
            self.counts[stem] = self.counts.get(stem, 0) + 1
            name = f"{stem}_{self.counts[stem]}"
            template = Group("lu_table_template", [name])
            for variable in ("variable_1", "variable_2"):
                if variable in kit_template:
                    template.attributes.append(Attribute(variable, kit_template[variable]))
            template.attributes += _index_attributes(grid)
            self.grown[key] = name
            self.used[name] = template
        return self.grown[key]

    def groups(self) -> list[Group]:
        return [self.used[name] for name in sorted(self.used)]

    def _kit_template(self, name: str) -> Group:
        found = self.kit_library.get_groups("lu_table_template", name)
        if len(found) != 1:
            raise LibertyError(f"the kit library has {len(found)} lu_table_template groups named {name}, expected one")
        return found[0]


def _cell_group(cell: CellModel, templates: _TemplateSet) -> Group:
    group = Group("cell", [cell.name], attributes=[Attribute("area", _number(cell.area))])
    group.groups.append(_state_group(cell, StateGroup(cell.kind, cell.state_args, cell.state_attributes)))

    # supply pins
    group.groups.append(Group("pg_pin", ["VDD"], attributes=[
        Attribute("voltage_name", "VDD"),
        Attribute("pg_type", "primary_power"),
    ]))
    group.groups.append(Group("pg_pin", ["VSS"], attributes=[
        Attribute("voltage_name", "VSS"),
        Attribute("pg_type", "primary_ground"),
    ]))

    for pin in cell.pins:
        group.groups.append(_pin_group(cell, pin, templates))
    if cell.test_cell is not None:
        group.groups.append(_test_cell_group(cell))
    return group


def _state_group(cell: CellModel, state: StateGroup) -> Group:
    if state.kind not in STATE_KINDS:
        raise LibertyError(f"cell {cell.name}: state group kind {state.kind} is not one of {', '.join(STATE_KINDS)}")
    if state.kind == "statetable":
        args = [EscapedString(arg) for arg in state.args]
    else:
        args = list(state.args)
    return Group(state.kind, args, attributes=[
        Attribute(name, EscapedString(value)) for name, value in state.attributes
    ])


def _test_cell_group(cell: CellModel) -> Group:
    test_cell = cell.test_cell
    names = {pin.name for pin in cell.pins}
    group = Group("test_cell", [])
    for pin in test_cell.pins:
        if pin.name not in names:
            raise LibertyError(f"cell {cell.name}: test_cell pin {pin.name} is not a pin of the cell")
        if not pin.direction:
            raise LibertyError(f"cell {cell.name}: test_cell pin {pin.name} has no direction")
        pin_group = Group("pin", [pin.name], attributes=[Attribute("direction", pin.direction)])
        if pin.function is not None:
            pin_group.attributes.append(Attribute("function", EscapedString(pin.function)))
        if pin.signal_type is not None:
            pin_group.attributes.append(Attribute("signal_type", pin.signal_type))
        group.groups.append(pin_group)

    if test_cell.state is None:
        raise LibertyError(f"cell {cell.name}: test_cell has no state group")
    group.groups.append(_state_group(cell, test_cell.state))
    return group


def _pin_group(cell: CellModel, pin: PinModel, templates: _TemplateSet) -> Group:
    group = Group("pin", [pin.name], attributes=[Attribute("direction", pin.direction)])
    if pin.function is not None:
        group.attributes.append(Attribute("function", EscapedString(pin.function)))
    if pin.clock:
        group.attributes.append(Attribute("clock", "true"))
    if pin.nextstate_type is not None:
        group.attributes.append(Attribute("nextstate_type", pin.nextstate_type))
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
                 "max_capacitance", "min_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            group.attributes.append(Attribute(name, _number(value)))

    for timing in pin.timings:
        where = f"cell {cell.name} pin {pin.name} {timing.timing_type} arc from {timing.related_pin}"
        arc = Group("timing", [], attributes=[Attribute("related_pin", EscapedString(timing.related_pin))])
        if timing.timing_sense is not None:
            arc.attributes.append(Attribute("timing_sense", timing.timing_sense))
        arc.attributes.append(Attribute("timing_type", timing.timing_type))
        if timing.when is not None:
            arc.attributes.append(Attribute("when", EscapedString(timing.when)))
        if timing.sdf_cond is not None:
            arc.attributes.append(Attribute("sdf_cond", EscapedString(timing.sdf_cond)))
        if timing.sdf_edges is not None:
            arc.attributes.append(Attribute("sdf_edges", timing.sdf_edges))
        for name, table in timing.tables.items():
            arc.groups.append(_table_group(name, table, f"{where} table {name}", templates))
        group.groups.append(arc)
    return group


def _table_group(name: str, table: Table, where: str, templates: _TemplateSet) -> Group:
    kind = TABLE_KINDS.get(name)
    if kind is None:
        raise LibertyError(f"{where}: {name} is not a table this writer knows")
    if table.kind != kind:
        raise LibertyError(f"{where}: a {name} table must be of kind {kind}, not {table.kind}")
    for index_name in ("index_1", "index_2"):
        points = [float(text) for text in _number_list(getattr(table, index_name))]
        if any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise LibertyError(f"{where}: {index_name} does not rise strictly at {SIGNIFICANT_DIGITS} digits")
    if not table.index_1:
        raise LibertyError(f"{where}: index_1 is empty")

    # values
    values = np.asarray(table.values, dtype=float)
    if len(table.index_2):
        expected = (len(table.index_1), len(table.index_2))
        rows = values if values.shape == expected else None
    else:
        expected = (len(table.index_1),)
        rows = values.reshape(1, -1) if values.size == len(table.index_1) else None
    if rows is None:
        raise LibertyError(f"{where}: values have shape {values.shape}, expected {expected}")
    if not np.all(np.isfinite(rows)):
        raise LibertyError(f"{where}: values hold a number that is not finite")

    # Every table repeats its grid although its template always matches it, so a reader that ignores templates still finds the index.
    grid = (_number_list(table.index_1), _number_list(table.index_2))
    group = Group(name, [templates.name_for(table, where)], attributes=_index_attributes(grid))
    group.attributes.append(Attribute("values", [EscapedString(", ".join(_number_list(row))) for row in rows]))
    return group


def _index_attributes(grid: tuple[tuple[str, ...], tuple[str, ...]]) -> list[Attribute]:
    return [
        Attribute(name, [EscapedString(", ".join(points))])
        for name, points in zip(("index_1", "index_2"), grid)
        if points
    ]


def _template_index(template: Group, key: str) -> list[float]:
    if key not in template:
        return []
    return [float(text) for text in ",".join(part.value for part in template[key]).split(",")]


def _number(value: float) -> str:
    value = float(value)
    if value == 0:
        return "0"
    return f"{value:.{SIGNIFICANT_DIGITS}g}"


def _number_list(values: Iterable[float]) -> tuple[str, ...]:
    return tuple(_number(value) for value in values)


def _comment(corner: Corner) -> str:
    low, high = CHARACTERISED_TEMPERATURES
    text = (
        f"Every timing value and capacitance in this library was measured with ngspice by ANVET "
        f"at corner {corner.name}, using the {corner.process} models at {_number(corner.vdd)} V "
        f"and {_number(corner.temp)} C."
    )
    if corner.extrapolated:
        text += (
            f" This corner lies outside {_number(low)} C to {_number(high)} C, "
            f"so its values are model extrapolation."
        )
    return text


def _check_corner(corner: Corner) -> None:
    if not re.fullmatch(r"[A-Za-z0-9_]+", corner.name):
        raise LibertyError(f"corner name {corner.name!r} must hold only letters, digits and underscores")
    if corner.process not in PROCESSES:
        raise LibertyError(f"corner {corner.name}: process {corner.process} is not one of {', '.join(PROCESSES)}")
    if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
        raise LibertyError(f"corner {corner.name}: supply {corner.vdd} V or temperature {corner.temp} C is not usable")


def _corner_name(library: Group, path: Path) -> str:
    names = library.get_attributes("default_operating_conditions")
    if len(names) != 1:
        raise LibertyError(f"{path} names no single default_operating_conditions, so it was not written by ANVET")
    return str(names[0])


def _header_text(library: Group) -> str:
    header = Group(library.group_name, list(library.args), attributes=list(library.attributes))
    header.groups = [group for group in library.groups if group.group_name not in ("cell", "lu_table_template")]
    return str(header)


def _first_difference(first: str, second: str) -> str:
    for first_line, second_line in zip_longest(first.splitlines(), second.splitlines(), fillvalue=""):
        if first_line != second_line:
            return second_line.strip() or first_line.strip()
    return ""
