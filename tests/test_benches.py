import itertools
import json

import pytest

from anvet import kit
from anvet.arcs import TableKey
from anvet.benches import BenchError, bench_for, clock_gate, flipflop, kind_of, latch, ramp_stimulus
from anvet.benches.flipflop import FlipFlop, roles
from anvet.benches.logic import Function, literal, selection
from anvet.corner import parse_corner
from anvet.kit import CellStructure, Pin, StateGroup
from anvet.setting import SettingRecordError, run_setting, setting_from_record

SIX_CELLS = {"sg13g2_dfrbp_2": "flipflop", "sg13g2_sdfrbpq_1": "flipflop", "sg13g2_sdfbbp_1": "flipflop",
             "sg13g2_dlhrq_1": "latch", "sg13g2_dllrq_1": "latch", "sg13g2_slgcp_1": "clock_gate"}


@pytest.fixture(scope="module")
def paths():
    return kit.kit_paths()


def flip_flop(next_state, inputs=("CLK", "D", "RESET_B", "SCD", "SCE"), name="made_up_flip_flop"):
    pins = [Pin("Q", "output", "IQ")] + [Pin(pin, "input", clock=pin == "CLK") for pin in inputs]
    attributes = [("clear", "!RESET_B"), ("clocked_on", "CLK"), ("next_state", next_state)]
    return CellStructure(name, pins, StateGroup("ff", ["IQ", "IQN"], attributes))


# roles from the kit's functions

def test_roles_of_the_plain_flip_flop(paths):
    found = roles(kit.read_cell(paths, "sg13g2_dfrbp_2"))

    assert (found.clock, found.clock_edge, found.data) == ("CLK", "rise", "D")
    assert (found.scan_data, found.scan_enable) == (None, None)
    assert (found.clear, found.clear_level, found.preset) == ("RESET_B", 0, None)
    assert (found.true_outputs, found.inverted_outputs) == (("Q",), ("Q_N",))


@pytest.mark.parametrize("cell", ["sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1"])
def test_roles_of_the_kits_scan_functions(paths, cell):
    found = roles(kit.read_cell(paths, cell))

    assert (found.data, found.scan_data, found.scan_enable) == ("D", "SCD", "SCE")
    assert found.constrained == ("D", "SCD", "SCE")


def test_sdfbbp_has_clear_and_preset(paths):
    found = roles(kit.read_cell(paths, "sg13g2_sdfbbp_1"))

    assert (found.clear, found.clear_level, found.preset, found.preset_level) == ("RESET_B", 0, "SET_B", 0)


@pytest.mark.parametrize(("next_state", "data", "scan_data", "scan_enable"), [
    pytest.param("(SCE*SCD)+(!SCE*D)", "D", "SCD", "SCE", id="kit spelling"),
    pytest.param("(D&!SCE)|(SCD&SCE)", "D", "SCD", "SCE", id="other operators and order"),
    pytest.param("SCE SCD + SCE' D", "D", "SCD", "SCE", id="space and postfix not"),
    pytest.param("(!SCE*SCD)+(SCE*D)", "SCD", "D", "SCE", id="enable passing the other pin when high"),
])
def test_roles_follow_the_function_not_the_names(next_state, data, scan_data, scan_enable):
    found = roles(flip_flop(next_state))

    assert (found.data, found.scan_data, found.scan_enable) == (data, scan_data, scan_enable)


@pytest.mark.parametrize("next_state", [
    pytest.param("(SCE*SCD)+(!SCE*D", id="open parenthesis"),
    pytest.param("SCE**SCD", id="doubled operator"),
    pytest.param("", id="empty"),
    pytest.param("SCE SCD + #D", id="stray character"),
])
def test_garbled_function_is_refused_by_name(next_state):
    with pytest.raises(BenchError, match="made_up_flip_flop|function"):
        roles(flip_flop(next_state))


@pytest.mark.parametrize("next_state", [
    pytest.param("D*SCD", id="and of two pins"),
    pytest.param("!D", id="inverted data"),
    pytest.param("(SCE*SCD)+(SCE*D)", id="no pin passed while the enable is low"),
    pytest.param("D^SCD^SCE", id="parity"),
    pytest.param("1", id="constant"),
])
def test_unknown_function_is_refused_by_name(next_state):
    with pytest.raises(BenchError, match="made_up_flip_flop: next_state"):
        roles(flip_flop(next_state))


def test_function_pin_that_is_no_input_is_refused():
    with pytest.raises(BenchError, match="made_up_flip_flop: E of its ff group is not an input pin"):
        roles(flip_flop("E"))


def test_literal_levels():
    assert literal("cell", "clear", "!RESET_B") == ("RESET_B", 0)
    assert literal("cell", "clear", "RESET_B'") == ("RESET_B", 0)
    assert literal("cell", "clocked_on", "CLK") == ("CLK", 1)
    with pytest.raises(BenchError, match="cell: clear 'A\\*B' is not a single pin"):
        literal("cell", "clear", "A*B")
    with pytest.raises(BenchError, match="does not depend"):
        literal("cell", "clear", "A*!A")


def test_function_precedence():
    # AND binds tighter than OR, and NOT tighter than AND
    function = Function("!A*B+C")
    table = function.table()

    assert function.pins == ("A", "B", "C")
    assert table[(0, 1, 0)] == 1 and table[(1, 1, 0)] == 0 and table[(1, 0, 1)] == 1
    assert selection("cell", "D") == ("D", None, None)


# the bench of each kind

@pytest.mark.parametrize(("cell", "kind"), list(SIX_CELLS.items()))
def test_kind_of_each_cell_from_its_state_group(paths, cell, kind):
    assert kind_of(kit.read_cell(paths, cell)) == kind


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1"])
def test_flip_flops_get_the_flip_flop_bench(paths, cell):
    assert isinstance(bench_for(kit.read_cell(paths, cell)), FlipFlop)


@pytest.mark.parametrize(("cell", "words"), [
    ("sg13g2_dlhrq_1", "sg13g2_dlhrq_1 is a latch cell, and the latch bench is not built yet"),
    ("sg13g2_dllrq_1", "sg13g2_dllrq_1 is a latch cell, and the latch bench is not built yet"),
    ("sg13g2_slgcp_1", "sg13g2_slgcp_1 is a clock gate cell, and the clock gate bench is not built yet"),
])
def test_kinds_not_built_are_refused_by_name(paths, cell, words):
    with pytest.raises(BenchError, match=words):
        bench_for(kit.read_cell(paths, cell))


@pytest.mark.parametrize(("cell", "kind"), list(SIX_CELLS.items()))
def test_ramp_stimulus_of_every_kind(paths, cell, kind):
    # the ramp path is built for every kind, so no cell of the six is refused there
    modules = {"flipflop": flipflop, "latch": latch, "clock_gate": clock_gate}

    assert ramp_stimulus(kit.read_cell(paths, cell)) is modules[kind]


def test_cell_that_fits_no_bench_is_refused_by_name():
    statetable = CellStructure("made_up_statetable", [Pin("Q", "output", "IQ")],
                               StateGroup("statetable", ["A B", "IQ"], [("table", "L L : - : L")]))
    combinational = CellStructure("made_up_and", [Pin("X", "output", "A*B")], None)

    with pytest.raises(BenchError, match="made_up_statetable has a statetable group without "
                                         "clock_gating_integrated_cell, which fits no bench"):
        bench_for(statetable)
    with pytest.raises(BenchError, match="made_up_and has no state group, which fits no bench"):
        bench_for(combinational)
    with pytest.raises(BenchError, match="made_up_and has no state group, which fits no bench"):
        ramp_stimulus(combinational)


# the scan flip-flop

SCAN = "sg13g2_sdfrbpq_1"


def test_scan_arcs_carry_when_and_sdf_cond_as_the_kit_has_them(paths):
    structure = kit.read_cell(paths, SCAN)
    derived = bench_for(structure).arcs()

    clock_arcs = [(arc.when, arc.sdf_cond) for arc in derived if arc.related_pin == "CLK" and arc.pin == "Q"]
    kit_arcs = [(arc.when, arc.sdf_cond) for arc in structure.arcs if arc.related_pin == "CLK" and arc.pin == "Q"]
    assert clock_arcs == kit_arcs == [("SCE", "SCE == 1'b1"), ("!SCE", "SCE == 1'b0"), (None, None)]


def test_scan_constraint_tables_are_fourteen(paths):
    bench = bench_for(kit.read_cell(paths, SCAN))

    tables = bench.constraint_tables()
    assert len(tables) == 14
    assert {table.pin for table in tables if table.search in ("setup", "hold")} == {"D", "SCD", "SCE"}
    assert [table for table in tables if table.pin == "RESET_B"] == [
        TableKey("recovery", "rise", "RESET_B"), TableKey("removal", "rise", "RESET_B")]


@pytest.mark.parametrize(("cell", "sides"), [
    ("sg13g2_dfrbp_2", [(("D", 1),)]),
    # the scan data pin that is not selected takes both levels
    (SCAN, [(("D", 1), ("SCD", 1), ("SCE", 0)), (("D", 1), ("SCD", 0), ("SCE", 0))]),
])
def test_release_side_states_select_the_data_pin_against_the_cleared_value(paths, cell, sides):
    bench = bench_for(kit.read_cell(paths, cell))

    for search in ("recovery", "removal"):
        assert bench.constraint_sides(TableKey(search, "rise", "RESET_B")) == sides


@pytest.mark.parametrize(("pin", "sides"), [
    ("D", [(("SCD", 1), ("SCE", 0)), (("SCD", 0), ("SCE", 0))]),
    ("SCD", [(("D", 1), ("SCE", 1)), (("D", 0), ("SCE", 1))]),
    ("SCE", [(("D", 1), ("SCD", 0)), (("D", 0), ("SCD", 1))]),
])
def test_side_states_are_those_under_which_the_next_state_follows_the_pin(paths, pin, sides):
    bench = bench_for(kit.read_cell(paths, SCAN))

    assert bench.constraint_sides(TableKey("setup", "rise", pin)) == sides


def test_plain_flip_flop_has_one_empty_side_state(paths):
    bench = bench_for(kit.read_cell(paths, "sg13g2_dfrbp_2"))

    assert bench.constraint_sides(TableKey("hold", "fall", "D")) == [()]


@pytest.mark.parametrize(("side", "kind", "variant", "start", "target"), [
    # SCE rising moves the selection from D to SCD
    ((("D", 1), ("SCD", 0)), "setup", "still", 1, 0),
    ((("D", 0), ("SCD", 1)), "setup", "still", 0, 1),
    ((("D", 1), ("SCD", 0)), "hold", "still", 1, 1),
    ((("D", 1), ("SCD", 0)), "hold", "capture", 0, 1),
])
def test_scan_enable_plan_watches_the_selected_value(paths, side, kind, variant, start, target):
    bench = bench_for(kit.read_cell(paths, SCAN))

    plan = bench.constraint_plan(TableKey(kind, "rise", "SCE"), variant, 18.6e-12, 1e-9, side)

    assert (plan.constrained, plan.old_level, plan.new_level) == ("SCE", 0, 1)
    assert (plan.start_level, plan.target_level) == (start, target)
    assert plan.waves["D"].level == dict(side)["D"] and plan.waves["SCD"].level == dict(side)["SCD"]
    assert plan.waves["SCE"].level == 0


def test_scan_plan_sets_the_start_value_through_the_selected_pin(paths):
    bench = bench_for(kit.read_cell(paths, SCAN))

    # SCD rising with SCE high captures 1, so the hold's capture search starts Q at 1 by a pulse with SCD high
    plan = bench.constraint_plan(TableKey("hold", "rise", "SCD"), "capture", 18.6e-12, 1e-9, (("D", 0), ("SCE", 1)))

    assert plan.start_level == 1 and plan.target_level == 0
    assert plan.setting == (("SCD", 1), ("CLK", 1), ("CLK", 0), ("SCD", 0))
    assert [level for _, level in plan.stored["SCD"].points] == [0, 0, 1, 1, 0]
    assert [level for _, level in plan.stored["CLK"].points] == [0, 0, 1, 1, 0]
    assert [level for _, level in plan.stored["RESET_B"].points] == [0, 0, 1]
    assert plan.stored["SCE"].points == [(0.0, 1)] and plan.stored["D"].points == [(0.0, 0)]


@pytest.mark.parametrize(("table", "variant", "setting"), [
    # the old value stored by a clock pulse alone, and the new one with D moved around it
    (TableKey("setup", "fall", "D"), "still", (("CLK", 1), ("CLK", 0))),
    (TableKey("hold", "rise", "D"), "still", (("CLK", 1), ("CLK", 0))),
    (TableKey("hold", "rise", "D"), "capture", (("D", 1), ("CLK", 1), ("CLK", 0), ("D", 0))),
    (TableKey("hold", "fall", "D"), "capture", (("D", 0), ("CLK", 1), ("CLK", 0), ("D", 1))),
])
def test_every_input_rests_at_its_level_before_the_tested_edges(paths, table, variant, setting):
    bench = bench_for(kit.read_cell(paths, "sg13g2_dfrbp_2"))

    plan = bench.constraint_plan(table, variant, 18.6e-12, 1e-9)

    # the present history is the stored state at rest, so no input moves before the tested edges
    old = 1 if table.edge == "fall" else 0
    assert {pin: wave.points for pin, wave in plan.waves.items()} == {
        "CLK": [(0.0, 0)], "D": [(0.0, old)], "RESET_B": [(0.0, 1)]}
    assert plan.setting == setting
    assert {pin: wave.level for pin, wave in plan.stored.items()} == {"CLK": 0, "D": old, "RESET_B": 1}
    last = max(time for wave in plan.stored.values() for time, _ in wave.points)
    assert plan.stored_until - last == pytest.approx(2 * plan.gap)


def test_side_state_the_function_does_not_allow_is_refused(paths):
    bench = bench_for(kit.read_cell(paths, SCAN))

    with pytest.raises(BenchError, match="D=1 SCD=1 is not a side state of SCE"):
        bench.constraint_plan(TableKey("setup", "rise", "SCE"), "still", 18.6e-12, 1e-9, (("D", 1), ("SCD", 1)))


def test_scan_clock_events_count_for_the_arcs_whose_when_holds(paths):
    bench = bench_for(kit.read_cell(paths, SCAN))

    events = [event for event in bench.delay_events(18.6e-12, 0.5e-9) if event.pin == "CLK"]
    assert len(events) == 8
    for event in events:
        levels = {pin: wave.level for pin, wave in event.waves.items()}
        (_, edge, arcs), = event.outputs
        whens = [arc[3] for arc in arcs]
        assert whens == (["SCE", None] if levels["SCE"] else ["!SCE", None])
        captured = levels["SCD"] if levels["SCE"] else levels["D"]
        assert edge == ("rise" if captured else "fall")
        assert event.side == {pin: levels[pin] for pin in ("D", "SCD", "SCE")}


def test_scan_check_edges_cover_every_level_of_the_next_state_pins(paths):
    bench = bench_for(kit.read_cell(paths, SCAN))

    clock_edges = [edge for edge in bench.check_edges() if edge.pin == "CLK"]
    assert sorted(tuple(edge.levels[pin] for pin in ("D", "SCD", "SCE")) for edge in clock_edges) == sorted(
        itertools.product((0, 1), repeat=3))
    for edge in clock_edges:
        captured = edge.levels["SCD"] if edge.levels["SCE"] else edge.levels["D"]
        assert edge.outputs == (("Q", "CLK", "rise" if captured else "fall"),)


def test_constraint_tables_of_the_plain_flip_flop(paths):
    bench = bench_for(kit.read_cell(paths, "sg13g2_dfrbp_2"))

    assert bench.constraint_tables() == [TableKey("recovery", "rise", "RESET_B"), TableKey("removal", "rise", "RESET_B"),
                                         TableKey("setup", "rise", "D"), TableKey("setup", "fall", "D"),
                                         TableKey("hold", "rise", "D"), TableKey("hold", "fall", "D")]


# the run setting

@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_0p90V_m40C"])
def test_setting_rebuilt_from_its_run_record(paths, corner_name):
    setting = run_setting(paths, parse_corner(corner_name), "sg13g2_dfrbp_2")
    record = json.loads(json.dumps({"cell": "sg13g2_dfrbp_2", "corner": corner_name, "setting": setting.record()}))

    assert setting_from_record(paths, record) == setting


def test_setting_of_a_record_without_its_setting(paths):
    # the committed records of run S were written before the setting was recorded
    setting = run_setting(paths, parse_corner("slow_0p90V_m40C"), "sg13g2_dfrbp_2")

    assert setting_from_record(paths, {"cell": "sg13g2_dfrbp_2", "corner": "slow_0p90V_m40C"}) == setting


@pytest.mark.parametrize(("field", "value"), [
    ("settle", 1e-9),
    ("thresholds", [0.3, 0.7]),
    ("delay_grid", [[0.0186], [0.001]]),
])
def test_record_written_with_another_setting_is_refused(paths, field, value):
    setting = run_setting(paths, parse_corner("typ_1p20V_25C"), "sg13g2_dfrbp_2")
    record = {"cell": "sg13g2_dfrbp_2", "corner": "typ_1p20V_25C", "setting": dict(setting.record(), **{field: value})}

    with pytest.raises(SettingRecordError, match=f"other {field}"):
        setting_from_record(paths, record)


@pytest.mark.parametrize("record", [
    pytest.param({"corner": "typ_1p20V_25C"}, id="no cell"),
    pytest.param({"cell": "sg13g2_dfrbp_2", "corner": "warm"}, id="garbled corner"),
    pytest.param([1, 2], id="not a record"),
])
def test_garbled_record_is_refused(paths, record):
    with pytest.raises(SettingRecordError, match="names no cell and corner"):
        setting_from_record(paths, record)
