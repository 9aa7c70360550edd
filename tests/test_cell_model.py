import numpy as np
import pytest

from anvet import kit, liberty
from anvet.arcs import TableKey
from anvet.benches import bench_for
from anvet.corner import parse_corner
from anvet.fixed.characterise import cell_model

CELL = "sg13g2_sdfrbpq_1"
GRID = [0.0186, 0.51636, 1.263, 2.5074]
LOADS = [0.001, 0.01, 0.1]


class Delays:
    """Stands in for a measured delay grid: every table of an arc holds its own constant."""

    def __init__(self, keys):
        self.index_1, self.index_2 = GRID, LOADS
        self.values = {key: 0.1 + 0.01 * number for number, key in enumerate(keys)}

    def tables(self):
        return {key: np.full((len(GRID), len(LOADS)), value) for key, value in self.values.items()}


class Constraint:
    def __init__(self, value):
        self.index_1 = self.index_2 = GRID
        self.value = value

    def values(self):
        return np.full((len(GRID), len(GRID)), self.value)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    paths = kit.kit_paths()
    structure = kit.read_cell(paths, CELL)
    derived = bench_for(structure).arcs()
    keys = []
    for arc in derived:
        if arc.timing_type in ("rising_edge", "clear"):
            for edge in ("rise", "fall"):
                if f"cell_{edge}" in arc.tables:
                    keys += [(((arc.pin, arc.related_pin, arc.timing_type, arc.when), edge), part)
                             for part in ("delay", "transition")]
    delays = Delays(keys)
    tables = {key: Constraint(0.001 * number) for number, key in enumerate(bench_for(structure).constraint_tables())}
    capacitances = {pin.name: {"capacitance": 0.003, "rise_capacitance": 0.003, "fall_capacitance": 0.003}
                    for pin in structure.inputs}
    path = tmp_path_factory.mktemp("model") / f"{CELL}.lib"
    model = cell_model(structure, derived, delays, tables, capacitances)
    liberty.write_file(path, kit.read_library(paths.typical_liberty), parse_corner("typ_1p20V_25C"), [model])
    return path, structure, delays, tables


def test_conditional_clock_arcs_are_written_back_as_the_kit_has_them(written):
    path, structure, _, _ = written

    found = kit.read_cell(kit.kit_paths(), CELL, liberty=path)

    def clock_arcs(arcs):
        return [(arc.when, arc.sdf_cond, arc.timing_sense, arc.tables) for arc in arcs
                if arc.pin == "Q" and arc.related_pin == "CLK"]
    assert clock_arcs(found.arcs) == clock_arcs(structure.arcs)


def test_each_conditional_arc_holds_its_own_table(written):
    path, _, delays, _ = written
    group = kit.find_cell_group(liberty.read_library(path), CELL)
    (q_pin,) = [pin for pin in group.get_groups("pin") if str(pin.args[0]) == "Q"]

    found = {}
    for timing in q_pin.get_groups("timing"):
        if str(timing.get("related_pin")).strip('"') == "CLK":
            when = timing.get("when")
            when = None if when is None else str(when).strip('"')
            found[when] = float(timing.get_groups("cell_rise")[0].get_array("values")[0][0])
    expected = {when: delays.values[((("Q", "CLK", "rising_edge", when), "rise"), "delay")]
                for when in ("SCE", "!SCE", None)}
    assert found == pytest.approx(expected)
    assert len(set(found.values())) == 3


def test_fourteen_constraint_tables_each_from_its_pin(written):
    path, _, _, tables = written
    group = kit.find_cell_group(liberty.read_library(path), CELL)

    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            timing_type = str(timing.get("timing_type"))
            if timing_type.startswith(("setup", "hold", "recovery", "removal")):
                for table in timing.groups:
                    key = TableKey(timing_type.split("_")[0], table.group_name.split("_")[0], str(pin.args[0]))
                    found[key] = float(table.get_array("values")[0][0])
    assert found == pytest.approx({key: table.value for key, table in tables.items()})
    assert len(found) == 14


def test_test_cell_and_supply_pins_are_written(written):
    path, _, _, _ = written

    found = kit.read_cell(kit.kit_paths(), CELL, liberty=path)
    group = kit.find_cell_group(liberty.read_library(path), CELL)

    assert {pin.name: pin.signal_type for pin in found.test_cell.pins if pin.signal_type} == {
        "Q": "test_scan_out", "SCD": "test_scan_in", "SCE": "test_scan_enable"}
    assert dict(found.test_cell.state.attributes)["next_state"] == "D"
    assert [str(pg.args[0]) for pg in group.get_groups("pg_pin")] == ["VDD", "VSS"]
