import shutil
import subprocess

import numpy as np
import pytest

import anvet.kit
from anvet.corner import parse_corner
from anvet.kit import kit_paths
from anvet.liberty import (
    CellModel,
    LibertyError,
    PinModel,
    Table,
    TimingModel,
    merge,
    read_library,
    write_cell_library,
    write_file,
)

TYPICAL = parse_corner("typ_1p20V_25C")
SLOW = parse_corner("slow_0p90V_m40C")
LIBRARY = "anvet_sg13g2_typ_1p20V_25C"


@pytest.fixture(scope="module")
def kit():
    return read_library(kit_paths().typical_liberty)


def template_index(kit, name, key):
    return [float(x) for x in kit.get_group("lu_table_template", name)[key][0].value.split(",")]


def made_up(rows, columns, start):
    return np.round(start + 0.0123 * np.arange(rows)[:, None] + 0.0317 * np.arange(columns)[None, :], 5)


def flip_flop(kit, name, grown_point=0.25):
    slews = template_index(kit, "TIMING_DELAY_7x7ds1", "index_1")
    loads = template_index(kit, "TIMING_DELAY_7x7ds1", "index_2")
    constraint_slews = template_index(kit, "CONSTRAINT_4x4", "index_1")
    grown_slews = sorted(slews + [grown_point])
    clock_to_q = TimingModel("CLK", "rising_edge", "non_unate", sdf_edges="start_edge", tables={
        "cell_rise": Table("delay", slews, loads, made_up(7, 7, 0.1)),
        "rise_transition": Table("delay", grown_slews, loads, made_up(8, 7, 0.02)),
        "cell_fall": Table("delay", slews, loads, made_up(7, 7, 0.11)),
        "fall_transition": Table("delay", slews, loads, made_up(7, 7, 0.03)),
    })
    setup = TimingModel("CLK", "setup_rising", sdf_edges="both_edges", tables={
        "rise_constraint": Table("constraint", constraint_slews, constraint_slews, made_up(4, 4, -0.05)),
    })
    return CellModel(name, 20.5632, "ff", ["IQ", "IQN"], [("clocked_on", "CLK"), ("next_state", "D")], [
        PinModel("Q", "output", function="IQ", max_capacitance=0.3, min_capacitance=0.001, timings=[clock_to_q]),
        PinModel("CLK", "input", clock=True, capacitance=0.00211, rise_capacitance=0.00213,
                 fall_capacitance=0.00209, max_transition=2.5074),
        PinModel("D", "input", nextstate_type="data", capacitance=0.00154, max_transition=2.5074, timings=[setup]),
    ])


def scan_flip_flop(kit, name):
    cell = flip_flop(kit, name)
    cell.state_attributes = [("clocked_on", "CLK"), ("next_state", "(SCE*SCD)+(!SCE*D)")]
    cell.pins += [PinModel("SCD", "input", capacitance=0.00152, max_transition=2.5074),
                  PinModel("SCE", "input", capacitance=0.00301, max_transition=2.5074)]
    clock_to_q = cell.pins[0].timings[0]
    clock_to_q.when = "SCE"
    clock_to_q.sdf_cond = "SCE == 1'b1"

    # pytest collects any class named Test* imported into a test module, so these stay behind anvet.kit
    cell.test_cell = anvet.kit.TestCell([
        anvet.kit.TestPin("Q", "output", "IQ", "test_scan_out"),
        anvet.kit.TestPin("CLK", "input"),
        anvet.kit.TestPin("D", "input"),
        anvet.kit.TestPin("SCD", "input", signal_type="test_scan_in"),
        anvet.kit.TestPin("SCE", "input", signal_type="test_scan_enable"),
    ], anvet.kit.StateGroup("ff", ["IQ", "IQN"], [("clocked_on", "CLK"), ("next_state", "D")]))
    return cell


def parse(text, tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(text)
    return read_library(path)


def test_round_trip(kit, tmp_path):
    cell = flip_flop(kit, "anvet_test_dff")
    library = parse(write_cell_library(kit, TYPICAL, [cell]), tmp_path)

    # header
    assert library.args == [LIBRARY]
    for name in ("delay_model", "capacitive_load_unit", "time_unit", "slew_derate_from_library",
                 "default_max_transition", "in_place_swap_mode"):
        assert str(library.get_attributes(name)) == str(kit.get_attributes(name))
    assert library["default_operating_conditions"] == "typ_1p20V_25C"
    assert library.get_group("operating_conditions")["voltage"] == 1.2
    assert not library.get_groups("wire_load") and not library.get_groups("power_lut_template")

    # templates
    names = [group.args[0] for group in library.get_groups("lu_table_template")]
    assert names == ["CONSTRAINT_4x4", "TIMING_DELAY_7x7ds1", "delay_template_8x7_1"]
    for name in ("CONSTRAINT_4x4", "TIMING_DELAY_7x7ds1"):
        assert str(library.get_group("lu_table_template", name)) == str(kit.get_group("lu_table_template", name))
    grown = library.get_group("lu_table_template", "delay_template_8x7_1")
    assert grown["variable_1"] == "input_net_transition"
    assert grown["variable_2"] == "total_output_net_capacitance"

    # tables
    written = library.get_group("cell", "anvet_test_dff")
    assert written.get_group("ff").args == ["IQ", "IQN"]
    assert [group.args[0] for group in written.get_groups("pg_pin")] == ["VDD", "VSS"]
    assert [group.args[0] for group in written.get_groups("pin")] == ["Q", "CLK", "D"]
    for pin in cell.pins:
        arcs = written.get_group("pin", pin.name).get_groups("timing")
        assert len(arcs) == len(pin.timings)
        for timing, arc in zip(pin.timings, arcs):
            assert arc["timing_type"] == timing.timing_type
            for name, table in timing.tables.items():
                group = arc.get_group(name)
                template = library.get_group("lu_table_template", group.args[0])
                for key in ("index_1", "index_2"):
                    assert group.get_array(key)[0].tolist() == getattr(table, key)
                    assert group.get_array(key).tolist() == template.get_array(key).tolist()
                np.testing.assert_allclose(group.get_array("values"), table.values, rtol=1e-6)
    assert written.get_group("pin", "Q").get_groups("timing")[0].get_group("rise_transition").args == [
        "delay_template_8x7_1"]


def test_scan_cell_survives_merge(kit, tmp_path):
    cell = scan_flip_flop(kit, "anvet_test_sdff")
    written = tmp_path / "written.lib"
    write_file(written, kit, TYPICAL, [cell])
    merge([written], tmp_path / "merged.lib")

    merged = read_library(tmp_path / "merged.lib").get_group("cell", "anvet_test_sdff")
    assert str(merged) == str(read_library(written).get_group("cell", "anvet_test_sdff"))
    arc = merged.get_group("pin", "Q").get_groups("timing")[0]
    assert (arc["when"].value, arc["sdf_cond"].value) == ("SCE", "SCE == 1'b1")

    # test cell
    test_cell = merged.get_group("test_cell")
    pins = test_cell.get_groups("pin")
    assert [(pin.args[0], pin["direction"], pin.get("signal_type")) for pin in pins] == [
        (pin.name, pin.direction, pin.signal_type) for pin in cell.test_cell.pins]
    assert pins[0]["function"].value == "IQ"
    assert test_cell.get_group("ff")["next_state"].value == "D"
    assert merged.get_group("ff")["next_state"].value == "(SCE*SCD)+(!SCE*D)"


def test_plain_cell_writes_no_test_cell(kit):
    text = write_cell_library(kit, TYPICAL, [flip_flop(kit, "anvet_test_dff")])
    assert "test_cell" not in text and "sdf_cond" not in text


def test_test_cell_pin_without_direction_fails(kit):
    cell = scan_flip_flop(kit, "anvet_test_sdff")
    cell.test_cell.pins[3].direction = None

    with pytest.raises(LibertyError, match="anvet_test_sdff: test_cell pin SCD"):
        write_cell_library(kit, TYPICAL, [cell])


@pytest.mark.parametrize("make_cell", [flip_flop, scan_flip_flop], ids=["plain", "scan"])
def test_opensta_reads_without_warnings(kit, tmp_path, make_cell):
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    library = tmp_path / "cell.lib"
    write_file(library, kit, TYPICAL, [make_cell(kit, "anvet_test_dff")])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nputs \"cells [llength [get_lib_cells {LIBRARY}/*]]\"\n")

    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "cells 1" in output, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output


def test_yosys_reads(kit, tmp_path):
    yosys = shutil.which("yosys")
    assert yosys is not None, "Yosys is not on PATH"
    library = tmp_path / "cell.lib"
    write_file(library, kit, TYPICAL, [flip_flop(kit, "anvet_test_dff")])

    result = subprocess.run([yosys, "-p", f"read_liberty -lib {library}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "ERROR" not in output, output


def test_merge_unites_cells(kit, tmp_path):
    first = tmp_path / "first.lib"
    second = tmp_path / "second.lib"
    write_file(first, kit, TYPICAL, [flip_flop(kit, "anvet_test_dff_2")])
    write_file(second, kit, TYPICAL, [flip_flop(kit, "anvet_test_dff_1")])
    merged_path = tmp_path / "merged.lib"

    merge([first, second], merged_path)

    merged = read_library(merged_path)
    assert merged.args == [LIBRARY]
    assert [group.args[0] for group in merged.get_groups("cell")] == ["anvet_test_dff_1", "anvet_test_dff_2"]
    assert len(merged.get_groups("operating_conditions")) == 1
    assert len(merged.get_groups("lu_table_template", "delay_template_8x7_1")) == 1


def test_merge_rejects_other_corner(kit, tmp_path):
    typical = tmp_path / "typical.lib"
    slow = tmp_path / "slow.lib"
    write_file(typical, kit, TYPICAL, [flip_flop(kit, "anvet_test_dff_1")])
    write_file(slow, kit, SLOW, [flip_flop(kit, "anvet_test_dff_2")])

    with pytest.raises(LibertyError) as caught:
        merge([typical, slow], tmp_path / "merged.lib")
    assert "typical.lib" in str(caught.value) and "slow.lib" in str(caught.value)


def test_merge_renames_other_grid_under_one_name(kit, tmp_path):
    first = tmp_path / "first.lib"
    second = tmp_path / "second.lib"
    write_file(first, kit, TYPICAL, [flip_flop(kit, "anvet_test_dff_1")])
    write_file(second, kit, TYPICAL, [flip_flop(kit, "anvet_test_dff_2", grown_point=0.5)])

    merge([first, second], tmp_path / "merged.lib")

    merged = read_library(tmp_path / "merged.lib")
    grids = {}
    for template in merged.get_groups("lu_table_template"):
        grids[str(template.args[0])] = [float(x) for x in template["index_1"][0].value.split(",")]
    assert 0.25 in grids["delay_template_8x7_1"] and 0.5 in grids["delay_template_8x7_2"]
    for cell, point in (("anvet_test_dff_1", 0.25), ("anvet_test_dff_2", 0.5)):
        table = merged.get_group("cell", cell).get_group("pin", "Q").get_groups("timing")[0] \
            .get_group("rise_transition")
        assert point in grids[str(table.args[0])]


def test_merge_rejects_other_grid_under_a_kit_name(kit, tmp_path):
    first = tmp_path / "first.lib"
    second = tmp_path / "second.lib"
    write_file(first, kit, TYPICAL, [flip_flop(kit, "anvet_test_dff_1")])
    write_file(second, kit, TYPICAL, [flip_flop(kit, "anvet_test_dff_2")])
    second.write_text(second.read_text().replace("0.0186, 0.51636, 1.263, 2.5074", "0.0186, 0.51636, 1.263, 2.6", 1))

    with pytest.raises(LibertyError, match="CONSTRAINT_4x4"):
        merge([first, second], tmp_path / "merged.lib")


def test_merge_rejects_missing_file(kit, tmp_path):
    present = tmp_path / "present.lib"
    write_file(present, kit, TYPICAL, [flip_flop(kit, "anvet_test_dff")])

    with pytest.raises(LibertyError, match="absent.lib"):
        merge([present, tmp_path / "absent.lib"], tmp_path / "merged.lib")


def test_merge_rejects_garbled_file(kit, tmp_path):
    present = tmp_path / "present.lib"
    write_file(present, kit, TYPICAL, [flip_flop(kit, "anvet_test_dff")])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(present.read_text()[:-200])

    with pytest.raises(LibertyError, match="garbled.lib"):
        merge([present, garbled], tmp_path / "merged.lib")


def test_writer_rejects_wrong_shape(kit):
    cell = flip_flop(kit, "anvet_test_dff")
    cell.pins[0].timings[0].tables["cell_rise"].values = made_up(7, 6, 0.1)

    with pytest.raises(LibertyError, match="anvet_test_dff pin Q"):
        write_cell_library(kit, TYPICAL, [cell])


@pytest.mark.parametrize("temperature, extrapolated", [(150, True), (25, False)])
def test_extrapolation_comment(kit, tmp_path, temperature, extrapolated):
    corner = parse_corner(f"typ_1p20V_{temperature}C")
    library = parse(write_cell_library(kit, corner, [flip_flop(kit, "anvet_test_dff")]), tmp_path)

    comment = library["comment"].value
    assert "ngspice" in comment and "ANVET" in comment
    assert ("outside -40 C to 125 C" in comment) == extrapolated
    assert ("model extrapolation" in comment) == extrapolated
