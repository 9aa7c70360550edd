import pytest

from anvet import arcs, kit
from anvet.benches import BenchError, bench_for
from anvet.kit import Arc, CellStructure, KitError, Pin, StateGroup

CELL = "sg13g2_dfrbp_2"


@pytest.fixture(scope="module")
def paths():
    return kit.kit_paths()


def test_cell_found_in_every_kit_file(paths):
    ports, area = kit.confirm_cell(paths, CELL)
    assert ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert area == pytest.approx(54.432)


def test_missing_cell_names_the_file(paths):
    with pytest.raises(KitError, match="sg13g2_stdcell.spice"):
        kit.confirm_cell(paths, "sg13g2_nosuchcell_1")


def test_cell_missing_from_lef_names_the_file(paths, tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO other_cell\n  SIZE 1.0 BY 2.0 ;\nEND other_cell\n")
    with pytest.raises(KitError, match="cells.lef"):
        kit.cell_area(lef, CELL)


def test_scan_flip_flop_from_the_kit(paths):
    structure = kit.read_cell(paths, "sg13g2_sdfrbpq_1")

    clock_to_q = [(arc.when, arc.sdf_cond) for arc in structure.arcs
                  if (arc.pin, arc.related_pin, arc.timing_type) == ("Q", "CLK", "rising_edge")]
    assert clock_to_q == [("SCE", "SCE == 1'b1"), ("!SCE", "SCE == 1'b0"), (None, None)]

    # test cell
    signal_types = {pin.name: pin.signal_type for pin in structure.test_cell.pins if pin.signal_type}
    assert signal_types == {"Q": "test_scan_out", "SCD": "test_scan_in", "SCE": "test_scan_enable"}
    assert [pin.name for pin in structure.test_cell.pins] == ["Q", "CLK", "D", "RESET_B", "SCD", "SCE"]
    assert ("next_state", "D") in structure.test_cell.state.attributes
    assert ("next_state", "(SCE*SCD)+(!SCE*D)") in structure.state.attributes


def test_plain_flip_flop_has_no_test_cell(paths):
    structure = kit.read_cell(paths, CELL)
    assert structure.test_cell is None
    assert all(arc.sdf_cond is None for arc in structure.arcs)


def derived_arcs(structure):
    return bench_for(structure).arcs()


@pytest.mark.parametrize("cell", [CELL, "sg13g2_sdfrbpq_1"])
def test_derived_arcs_match_the_kit(paths, cell):
    structure = kit.read_cell(paths, cell)
    difference = arcs.compare_with_kit(derived_arcs(structure), structure.arcs)
    assert difference == {"only_derived": [], "only_kit": [], "sense_differs": [], "condition_differs": []}


def test_sdf_cond_that_differs_from_the_kit_is_reported(paths):
    structure = kit.read_cell(paths, "sg13g2_sdfrbpq_1")
    derived = derived_arcs(structure)
    derived[0].sdf_cond = "SCE == 1'b0"

    difference = arcs.compare_with_kit(derived, structure.arcs)

    assert difference["condition_differs"] == [("Q", "CLK", "rising_edge", "SCE")]


def preset_flip_flop():
    pins = [Pin("Q", "output", "IQ"), Pin("Q_N", "output", "IQN"), Pin("CLK", "input", clock=True),
            Pin("D", "input"), Pin("SET_B", "input")]
    state = StateGroup("ff", ["IQ", "IQN"], [("clocked_on", "CLK"), ("next_state", "D"), ("preset", "!SET_B")])
    return CellStructure("made_up_dfsbp", pins, state)


def test_preset_senses():
    derived = {(a.pin, a.related_pin, a.timing_type): a for a in derived_arcs(preset_flip_flop())}
    assert derived[("Q", "SET_B", "preset")].timing_sense == "negative_unate"
    assert derived[("Q", "SET_B", "preset")].tables == ("cell_rise", "rise_transition")
    assert derived[("Q_N", "SET_B", "clear")].timing_sense == "positive_unate"
    assert derived[("Q_N", "SET_B", "clear")].tables == ("cell_fall", "fall_transition")


def test_kit_arc_missing_from_the_state_group_is_reported():
    structure = preset_flip_flop()
    extra = Arc("Q", "D", "combinational", "positive_unate")
    difference = arcs.compare_with_kit(derived_arcs(structure), [extra])
    assert ("Q", "D", "combinational", None) in difference["only_kit"]
    assert ("Q", "CLK", "rising_edge", None) in difference["only_derived"]


def test_latch_is_refused_until_built():
    structure = CellStructure("made_up_latch", [Pin("Q", "output", "IQ")],
                              StateGroup("latch", ["IQ", "IQN"], [("enable", "GATE"), ("data_in", "D")]))
    with pytest.raises(BenchError, match="made_up_latch is a latch cell"):
        derived_arcs(structure)


# nets inside a cell

def test_internal_nodes_of_the_flip_flop(paths):
    nodes = kit.internal_nodes(paths.netlist, CELL)

    # the slave latch, its feedback and the master's data net, none of them a port
    assert {"net5", "net2", "db"} <= set(nodes)
    assert not {"q", "q_n", "clk", "d", "reset_b", "vdd", "vss"} & set(nodes)
    assert len(nodes) == len(set(nodes)) == 15


@pytest.mark.parametrize(("text", "message"), [
    pytest.param(".subckt made_up A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\n", "no .ends", id="no end"),
    pytest.param(".subckt made_up A Y VDD VSS\nXN0 Y A\n+ VSS VSS sg13_lv_nmos w=1u\n.ends\n", "continues",
                 id="continued line"),
    pytest.param(".subckt other A Y VDD VSS\n.ends\n", "not found", id="other cell"),
])
def test_internal_nodes_of_a_garbled_netlist_fail(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)

    with pytest.raises(KitError, match=message):
        kit.internal_nodes(netlist, "made_up")
