import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

KIT_NAME = "ihp-sg13g2"
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class KitPaths:
    root: Path

    @property
    def kit(self):
        return self.root / KIT_NAME

    @property
    def netlist(self):
        return self.kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    @property
    def lef(self):
        return self.kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

    @property
    def liberty_folder(self):
        return self.kit / "libs.ref/sg13g2_stdcell/lib"

    @property
    def typical_liberty(self):
        return self.liberty_folder / TYPICAL_LIBERTY

    @property
    def models(self):
        return self.kit / "libs.tech/ngspice/models"

    @property
    def osdi(self):
        return self.kit / "libs.tech/ngspice/osdi"

    def shipped_liberty(self, corner_name):
        return self.liberty_folder / f"sg13g2_stdcell_{corner_name}.lib"


def kit_paths(kit=KIT_NAME, pdk_root=None):
    if kit != KIT_NAME:
        raise KitError(f"unknown kit {kit!r}: ANVET characterises {KIT_NAME} only")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    paths = KitPaths(Path(root))
    for path in (paths.netlist, paths.lef, paths.typical_liberty, paths.models, paths.osdi):
        if not path.exists():
            raise KitError(f"kit file missing: {path}")
    return paths


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None = None
    when: str | None = None
    sdf_edges: str | None = None
    tables: tuple = ()
    sdf_cond: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False
    nextstate_type: str | None = None
    clock_gate_enable: bool = False


@dataclass
class StateGroup:
    kind: str
    args: list
    attributes: list


@dataclass
class TestPin:
    name: str
    direction: str
    function: str | None = None
    signal_type: str | None = None


@dataclass
class TestCell:
    pins: list
    state: StateGroup | None


@dataclass
class CellStructure:
    name: str
    pins: list
    state: StateGroup | None
    arcs: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    area: float = 0.0
    clock_gate: str | None = None
    test_cell: TestCell | None = None

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KitError(f"{self.name} has no pin {name}")

    @property
    def inputs(self):
        return [p for p in self.pins if p.direction == "input"]

    @property
    def outputs(self):
        return [p for p in self.pins if p.direction == "output"]


def _text(value):
    if value is None:
        return None
    return str(value).strip().strip('"')


@functools.lru_cache(maxsize=8)
def read_library(path):
    path = Path(path)
    if not path.exists():
        raise KitError(f"Liberty file missing: {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise KitError(f"cannot parse Liberty {path}: {error}") from error


def find_cell_group(library, cell, path="the Liberty file"):
    for group in library.get_groups("cell"):
        if _text(group.args[0]) == cell:
            return group
    raise KitError(f"cell {cell} not found in {path}")


def subckt_ports(netlist, cell):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    match = pattern.search(Path(netlist).read_text())
    if not match:
        raise KitError(f"cell {cell} not found in {netlist}")
    return match.group(1).split()


def internal_nodes(netlist, cell):
    """The nets inside a cell's subcircuit that are not its ports, in their order of first use."""
    lines = Path(netlist).read_text().splitlines()
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise KitError(f"cell {cell} not found in {netlist}")
    ports = {port.lower() for port in lines[start].split()[2:]}
    nodes = []
    for line in lines[start + 1:]:
        if re.match(r"^\.ends\b", line, re.IGNORECASE):
            return nodes
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise KitError(f"subcircuit {cell} in {netlist} continues a line, which is not read")

        # a device line lists its nets, then its model, then parameters with '='
        names = [field for field in fields[1:] if "=" not in field][:-1]
        for name in names:
            if name.lower() not in ports and name.lower() not in nodes:
                nodes.append(name.lower())
    raise KitError(f"subcircuit {cell} in {netlist} has no .ends")


def cell_area(lef, cell):
    text = Path(lef).read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"cell {cell} not found in {lef}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise KitError(f"cell {cell} has no SIZE in {lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def confirm_cell(paths, cell):
    ports = subckt_ports(paths.netlist, cell)
    area = cell_area(paths.lef, cell)
    find_cell_group(read_library(paths.typical_liberty), cell, paths.typical_liberty)
    return ports, area


def _state_group(group):
    state = None
    for kind in ("ff", "latch", "statetable"):
        found = group.get_groups(kind)
        if found:
            state_group = found[0]
            state = StateGroup(kind, [_text(a) for a in state_group.args],
                               [(a.name, _text(a.value)) for a in state_group.attributes])
    return state


def _test_cell(group):
    found = group.get_groups("test_cell")
    if not found:
        return None
    test_group = found[0]
    pins = [TestPin(name=_text(pin_group.args[0]),
                    direction=_text(pin_group.get("direction")),
                    function=_text(pin_group.get("function")),
                    signal_type=_text(pin_group.get("signal_type")))
            for pin_group in test_group.get_groups("pin")]
    return TestCell(pins=pins, state=_state_group(test_group))


def read_cell(paths, cell, liberty=None):
    ports, area = confirm_cell(paths, cell)
    liberty = liberty or paths.typical_liberty
    group = find_cell_group(read_library(liberty), cell, liberty)
    state = _state_group(group)

    pins, arcs = [], []
    for pin_group in group.get_groups("pin"):
        name = _text(pin_group.args[0])
        pins.append(Pin(name=name,
                        direction=_text(pin_group.get("direction")),
                        function=_text(pin_group.get("function")),
                        clock=_text(pin_group.get("clock")) == "true",
                        nextstate_type=_text(pin_group.get("nextstate_type")),
                        clock_gate_enable=_text(pin_group.get("clock_gate_enable_pin")) == "true"))
        for timing in pin_group.get_groups("timing"):
            tables = tuple(g.group_name for g in timing.groups)
            arcs.append(Arc(pin=name,
                            related_pin=_text(timing.get("related_pin")),
                            timing_type=_text(timing.get("timing_type")) or "combinational",
                            timing_sense=_text(timing.get("timing_sense")),
                            when=_text(timing.get("when")),
                            sdf_edges=_text(timing.get("sdf_edges")),
                            tables=tables,
                            sdf_cond=_text(timing.get("sdf_cond"))))

    return CellStructure(name=cell, pins=pins, state=state, arcs=arcs, ports=ports, area=area,
                         clock_gate=_text(group.get("clock_gating_integrated_cell")),
                         test_cell=_test_cell(group))


def kit_table(paths, corner_name, cell, pin, related_pin, timing_type, table):
    liberty = paths.shipped_liberty(corner_name)
    group = find_cell_group(read_library(liberty), cell, liberty)
    for pin_group in group.get_groups("pin"):
        if _text(pin_group.args[0]) != pin:
            continue
        for timing in pin_group.get_groups("timing"):
            if (_text(timing.get("related_pin")) == related_pin
                    and (_text(timing.get("timing_type")) or "combinational") == timing_type):
                for table_group in timing.get_groups(table):
                    index_1 = [float(v) for v in table_group.get_array("index_1").flatten()]
                    index_2 = [float(v) for v in table_group.get_array("index_2").flatten()]
                    return index_1, index_2, table_group.get_array("values")
    raise KitError(f"no {table} of {pin} from {related_pin} ({timing_type}) for {cell} in {liberty}")
