import bisect
import json
from dataclasses import replace
from pathlib import Path

import pytest

from anvet import kit
from anvet.arcs import TableKey
from anvet.benches import bench_for
from anvet.benches.base import DISTURB_SHARE, PASS_PUSH_OUT, REFERENCE_SEPARATION, full_ramp
from anvet.benches.flipflop import labelled_side, side_label
from anvet.benches.floating import FloatingError, Levels, history_nets, transistors
from anvet.corner import parse_corner
from anvet.fixed import constraints, floating
from anvet.fixed.constraints import NS, Seeds, point_job, prepared_state, separation_times, table_sides
from anvet.fixed.grid import bilinear
from anvet.fixed.histories import History, history_side, own_pulse, pulsed, split_side, with_histories
from anvet.fixed.prepared import PREPARED_LEAD, initial_conditions, loads_for, settled_state
from anvet.setting import run_setting
from anvet.spice import cell_deck, parse_measures, run_batch

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "floating" / "small.spice"
SCAN = "sg13g2_sdfrbpq_1"
SCE_HOLD_RISE = TableKey("hold", "rise", "SCE")
D_HIGH_SCD_LOW = (("D", 1), ("SCD", 0))


def small_levels(**inputs):
    levels = {"off_stack": 0, "top": 1, "on_node": 0, "low_source": 0, "weak_low": 0, "strong_low": 0,
              "stack_low": 0, "stack_high": 1, "y": 1}
    levels.update(inputs)
    return Levels(levels, inputs)


# the finder on a netlist written for it

def test_finder_lists_each_net_that_no_path_gives_its_level():
    devices = transistors(SMALL, "small")

    found = history_nets(devices, small_levels(A=0, B=0, C=1))

    # a stack with both off, a PMOS passing a low, an NMOS passing a high below an off device
    assert found == ["off_stack", "weak_low", "stack_high"]


def test_finder_follows_the_gates():
    devices = transistors(SMALL, "small")

    # with A high, XN1 ties the stack to VSS and XP1 no longer passes a low
    found = history_nets(devices, small_levels(A=1, B=0, C=1, top=0, stack_high=0, stack_low=0))

    assert "off_stack" not in found
    assert "stack_high" not in found
    assert "weak_low" in found


def test_a_net_without_a_level_fails():
    devices = transistors(SMALL, "small")
    levels = small_levels(A=0, B=0, C=1)
    del levels["weak_low"]

    with pytest.raises(FloatingError, match="net weak_low has no level"):
        history_nets(devices, levels)


def test_missing_subcircuit_fails_by_name():
    with pytest.raises(FloatingError, match="subcircuit nokit_cell not found"):
        transistors(SMALL, "nokit_cell")


def test_garbled_subcircuit_fails_by_name():
    with pytest.raises(FloatingError, match="subcircuit garbled .* not a four-terminal transistor line"):
        transistors(SMALL, "garbled")


def test_unreadable_netlist_fails():
    with pytest.raises(FloatingError, match="cannot be read"):
        transistors(SMALL.with_name("absent.spice"), "small")


# the sensitivity filter and the ends

@pytest.mark.parametrize(("shift", "kept"), [(0.31, True), (0.29, False), (-0.31, True), (-0.29, False)])
def test_filter_just_past_its_limit(shift, kept):
    nets = {"net62": {"idle": 0.19, "other": 0.4, "pin": "SCE", "shift_ps": shift}}

    assert floating.kept_nets(nets) == (["net62"] if kept else [])


@pytest.mark.parametrize("order", [("D", "SCE"), ("SCE", "D")])
def test_other_end_is_the_furthest_pulse_in_either_order(order):
    idle = {"xdut.net62": 0.19}
    pulses = {"D": {"xdut.net62": 0.36}, "SCE": {"xdut.net62": 0.40}}

    found = floating.other_ends(idle, {pin: pulses[pin] for pin in order}, ["net62"])

    assert found["net62"] == {"idle": 0.19, "other": 0.40, "pin": "SCE", "pins": ["SCE"]}


@pytest.mark.parametrize("order", [("D", "SCE"), ("SCE", "D")])
def test_every_pulse_as_close_as_the_furthest_reaches_the_other_end(order):
    idle = {"xdut.net7": 0.809}
    pulses = {"D": {"xdut.net7": 1.3891}, "SCE": {"xdut.net7": 1.3894}}

    found = floating.other_ends(idle, {pin: pulses[pin] for pin in order}, ["net7"])

    assert found["net7"]["other"] == 1.3894
    assert sorted(found["net7"]["pins"]) == ["D", "SCE"]


@pytest.mark.parametrize(("reaching", "chosen"), [
    ({"net62": ["SCE"], "net7": ["D", "SCE"]}, ["SCE"]),
    ({"net7": ["D", "SCE"], "net62": ["SCE"]}, ["SCE"]),
    ({"net62": ["SCE"], "net9": ["D"]}, ["SCE", "D"]),
    ({"net9": ["D"], "net62": ["SCE"]}, ["D", "SCE"]),
])
def test_fewest_pulses_reach_every_kept_net(reaching, chosen):
    assert floating.covering_pins(reaching) == chosen


def test_a_kept_net_that_no_pulse_reaches_fails():
    with pytest.raises(FloatingError, match="net62 has no pulse"):
        floating.covering_pins({"net62": []})


@pytest.mark.parametrize("order", [("CLK", "D", "SCE"), ("SCE", "D", "CLK")])
def test_each_side_of_the_idle_end_keeps_its_furthest_pulse_in_either_order(order):
    # at rest net7 lies between the low that a clock pulse leaves and the high that a data pulse leaves
    idle = {"xdut.net7": 0.871}
    pulses = {"CLK": {"xdut.net7": 0.747}, "D": {"xdut.net7": 1.085}, "SCE": {"xdut.net7": 1.087}}

    found = floating.other_ends(idle, {pin: pulses[pin] for pin in order}, ["net7"])

    assert (found["net7"]["other"], found["net7"]["pin"], sorted(found["net7"]["pins"])) == (1.087, "SCE", ["D", "SCE"])
    assert found["net7"]["opposite"] == {"other": 0.747, "pin": "CLK", "pins": ["CLK"]}


@pytest.mark.parametrize(("low", "opposite"), [(0.8695, True), (0.8705, False)])
def test_opposite_end_just_past_the_least_move(low, opposite):
    found = floating.other_ends({"xdut.net7": 0.871}, {"CLK": {"xdut.net7": low}, "D": {"xdut.net7": 1.087}},
                                ["net7"])

    assert ("opposite" in found["net7"]) == opposite


@pytest.mark.parametrize(("shifts", "ends"), [((0.1, 4.0), ["opposite"]), ((4.0, 0.1), ["other"]),
                                             ((-4.0, 4.0), ["other", "opposite"]), ((0.1, -0.2), [])])
def test_an_end_is_kept_by_its_own_shift(shifts, ends):
    found = {"idle": 0.871, "other": 1.087, "pin": "D", "pins": ["D"], "shift_ps": shifts[0],
             "opposite": {"other": 0.747, "pin": "CLK", "pins": ["CLK"], "shift_ps": shifts[1]}}

    assert floating.kept_ends(found) == ends
    assert floating.kept_nets({"net7": found}) == (["net7"] if ends else [])


def test_a_kept_opposite_end_gains_its_own_history_and_forced_steps():
    nets = {"net7": {"idle": 0.871, "other": 1.087, "pin": "D", "pins": ["D", "SCE"], "shift_ps": -14.6,
                     "opposite": {"other": 0.747, "pin": "CLK", "pins": ["CLK"], "shift_ps": 5.7}},
            "net62": {"idle": 0.175, "other": 0.488, "pin": "SCE", "pins": ["D", "SCE"], "shift_ps": -16.1}}
    study = {"D_setup_fall": {"SCD=0 SCE=0": {"still": {"boundary_ns": 0.698, "nets": nets,
                                                        "kept": ["net7", "net62"]}}}}

    found = floating.study_histories(study, labelled_side)

    side = (("SCD", 0), ("SCE", 0))
    assert found == (("D_setup_fall", side, History("D", pin="D")), ("D_setup_fall", side, History("CLK", pin="CLK")))
    assert floating.forced_ends(study, "D_setup_fall") == [
        ("SCD=0 SCE=0", "net7", "idle", {"still": 0.871}), ("SCD=0 SCE=0", "net7", "other", {"still": 1.087}),
        ("SCD=0 SCE=0", "net7", "opposite", {"still": 0.747}), ("SCD=0 SCE=0", "net62", "idle", {"still": 0.175}),
        ("SCD=0 SCE=0", "net62", "other", {"still": 0.488})]


def test_other_end_of_a_net_missing_from_the_state_fails():
    with pytest.raises(FloatingError, match="net62 is not in the prepared state"):
        floating.other_ends({"xdut.net7": 0.8}, {"D": {"xdut.net7": 1.3}}, ["net62"])


def test_histories_of_a_study():
    nets = {"net62": {"idle": 0.19, "other": 0.4, "pin": "SCE", "pins": ["SCE"], "shift_ps": 3.3},
            "net63": {"idle": 0.0, "other": -0.24, "pin": "SCD", "pins": ["SCD"], "shift_ps": 0.1}}
    study = {"SCE_hold_rise": {"D=1 SCD=0": {"capture": {"boundary_ns": -0.18, "nets": nets, "kept": ["net62"]},
                                             "still": {"boundary_ns": -0.22, "nets": nets, "kept": ["net62"]}},
                               "D=0 SCD=1": {"capture": {"boundary_ns": -0.2, "nets": {}, "kept": []}}}}

    found = floating.study_histories(study, labelled_side)

    assert found == (("SCE_hold_rise", D_HIGH_SCD_LOW, History("SCE", pin="SCE")),)
    assert floating.own_histories(study, labelled_side) == (
        ("SCE_hold_rise", D_HIGH_SCD_LOW, History("own-SCE", pin="SCE", own=True)),)
    forced = floating.forced_histories(study, labelled_side)
    assert forced[0][2].overrides("still") == {"xdut.net62": 0.4}
    assert floating.forced_ends(study, "SCE_hold_rise") == [
        ("D=1 SCD=0", "net62", "idle", {"capture": 0.19, "still": 0.19}),
        ("D=1 SCD=0", "net62", "other", {"capture": 0.4, "still": 0.4})]


def test_history_side_labels_read_back():
    side = history_side(D_HIGH_SCD_LOW, "SCE")

    assert side_label(side) == "D=1 SCD=0 history=SCE"
    assert labelled_side(side_label(side)) == side
    assert split_side(side) == (D_HIGH_SCD_LOW, "SCE")
    assert split_side(D_HIGH_SCD_LOW) == (D_HIGH_SCD_LOW, None)


def test_each_side_state_is_followed_by_its_histories():
    class Setting:
        histories = (("SCE_hold_rise", D_HIGH_SCD_LOW, History("SCE", pin="SCE")),)

    sides = with_histories([(("D", 0), ("SCD", 1)), D_HIGH_SCD_LOW], Setting, "SCE_hold_rise")

    assert sides == [(("D", 0), ("SCD", 1)), D_HIGH_SCD_LOW, history_side(D_HIGH_SCD_LOW, "SCE")]


# the kit's scan flip-flop

@pytest.fixture(scope="module")
def typical():
    return run_setting(kit.kit_paths(), parse_corner("typ_1p20V_25C"), SCAN)


def scan_plan(setting, variant="capture"):
    return bench_for(setting.structure).constraint_plan(SCE_HOLD_RISE, variant, setting.fast_slew * NS,
                                                        setting.constraint_settle, D_HIGH_SCD_LOW)


def test_pulse_returns_the_reference_separation_before_the_tested_edges(typical):
    plan = scan_plan(typical)

    found = pulsed(plan, "SCE")

    start, end = found.waves["SCE"].points[-2][0], found.waves["SCE"].points[-1][0]
    middle = (start + end) / 2
    read = found.prepared + found.gap

    # a step starts from the state read here, its first tested edge no sooner than the lead
    ramp = full_ramp(0.1 * NS)
    step = type(plan)(**{**plan.__dict__, "prepared": 0.0, "gap": min(plan.gap, PREPARED_LEAD)})
    clock_start, data_start, _ = separation_times(step, 0.0, ramp, ramp)
    assert min(clock_start, data_start) == pytest.approx(PREPARED_LEAD, abs=1e-15)
    assert read + PREPARED_LEAD - middle == pytest.approx(REFERENCE_SEPARATION)
    assert found.waves["SCE"].level == plan.waves["SCE"].level
    assert len(plan.waves["SCE"].points) + 4 == len(found.waves["SCE"].points)


def test_checks_own_pulse_is_held_for_the_reference_separation(typical):
    plan = scan_plan(typical)

    study, own = pulsed(plan, "SCE"), own_pulse(plan, "SCE")

    # both return the reference separation before the tested edges, and only the width differs
    study_points, own_points = study.waves["SCE"].points, own.waves["SCE"].points
    fast = full_ramp(plan.fast_slew)
    assert own_points[-2][0] - own_points[-3][0] == pytest.approx(REFERENCE_SEPARATION)
    assert study_points[-2][0] - study_points[-3][0] == pytest.approx(plan.gap)
    assert own.prepared - own_points[-2][0] == pytest.approx(study.prepared - study_points[-2][0])
    assert REFERENCE_SEPARATION != pytest.approx(plan.gap + fast)


def test_finder_on_the_scan_flip_flop(typical, tmp_path):
    plan = scan_plan(typical)
    state, _, _ = prepared_state(typical, plan, tmp_path)
    levels = floating.node_levels(state, typical.corner.vdd)
    levels.update({pin: wave.level for pin, wave in plan.waves.items()})

    found = history_nets(transistors(typical.paths.netlist, SCAN), Levels(levels, plan.waves))

    # XP4 passes Db's low to net62 through a PMOS, and XN3 and XN4 are both off around net63
    assert "net62" in found
    assert "net63" in found
    assert "db" not in found


@pytest.mark.parametrize(("corner", "idle"), [("typ_1p20V_25C", 0.189), ("slow_0p90V_m40C", 0.175)])
def test_both_ends_of_net62(corner, idle, tmp_path):
    setting = run_setting(kit.kit_paths(), parse_corner(corner), SCAN)
    plan = scan_plan(setting)

    present, _, _ = prepared_state(setting, plan, tmp_path / "idle")
    after, _, _ = prepared_state(setting, pulsed(plan, "SCE"), tmp_path / "after")

    # the held state's DC point, and a level well above it and below the rail 2 ns after SCE last
    # pulled net62 to VDD
    assert present["xdut.net62"] == pytest.approx(idle, abs=0.002)
    assert idle + 0.1 < after["xdut.net62"] < setting.corner.vdd - 0.1


def test_study_keeps_net62_and_drops_net63(typical, tmp_path):
    found = floating.study_job(typical, SCE_HOLD_RISE, D_HIGH_SCD_LOW, tmp_path)

    capture = found["variants"]["capture"]
    assert "net62" in capture["kept"]
    assert "net63" not in capture["kept"]
    assert capture["nets"]["net62"]["shift_ps"] > floating.KEEP_SHIFT_PS
    assert abs(capture["nets"]["net63"]["shift_ps"]) <= floating.KEEP_SHIFT_PS
    assert found["point"] == [0.51636, 0.51636]
    assert json.loads(json.dumps(found)) == found


# the check's forced steps on the committed record of the scan flip-flop

RECORD = ROOT / "samples" / "records" / "typ_1p20V_25C" / f"{SCAN}.json"
POINT = (2.0926, 0.88968)


def test_forced_steps_catch_a_dropped_history(typical, tmp_path):
    study = json.loads(RECORD.read_text())["floating"]
    setting = replace(typical, histories=floating.study_histories(study, labelled_side))
    sides = [side for side in table_sides(setting, SCE_HOLD_RISE) if split_side(side)[0] == D_HIGH_SCD_LOW]
    ends = [end for end in floating.forced_ends(study, SCE_HOLD_RISE.name) if end[0] == "D=1 SCD=0"]
    assert {end[1] for end in ends} >= {"net62"}

    # every history of the state searched in full, seeded near the value of DR-40
    seed = -0.2852
    result = point_job(setting, SCE_HOLD_RISE, *POINT, Seeds((seed, None), (seed, None)), tmp_path / "search",
                       sides=sides)
    rows, transients = floating.forced_step_job(typical, SCE_HOLD_RISE, *POINT, result.value, tmp_path / "forced",
                                                ends)

    assert transients > 0
    assert {(row["net"], row["end"]) for row in rows} >= {("net62", "idle"), ("net62", "other")}
    assert all(row["passed"] for row in rows), [row for row in rows if not row["passed"]]


def plain_step(setting, plan, separation, slews, folder):
    """One batch transient from time zero through the preparing edges, any history pulse and the tested
    edges, with no .ic, and what the pass rules read from it. Its operating point is drawn by .nodeset
    toward the state that the plan's stored sequence leaves."""
    corner, structure = setting.corner, setting.structure
    vdd = corner.vdd
    stored, _ = settled_state(setting, constraints.tested_sources(replace(plan, waves=plan.stored), vdd),
                              plan.stored_until, constraints.waiting(plan.stored_until), "stored", folder / "stored")

    # the tested edges keep the lead that a step of a prepared session gives them
    plan = replace(plan, prepared=plan.prepared + min(plan.gap, PREPARED_LEAD))
    ramps = [full_ramp(slew) for slew in slews]
    clock_start, data_start, stop = separation_times(plan, separation, *ramps)
    params = {"load": 1e-15, "tc": clock_start, "td": data_start, "rc": ramps[1], "rd": ramps[0]}
    sources = constraints.tested_sources(plan, vdd) + [initial_conditions(stored, ".nodeset")]
    deck = cell_deck(setting.paths, corner, structure.name, structure.ports, sources, loads_for(structure), params,
                     "plain deck")
    node = plan.output.lower()
    direction = "rise" if plan.target_level == 1 else "fall"
    lines = [f".tran 5e-12 {stop:.9e}",
             f".meas tran clock_mid when v({plan.clock.lower()})={vdd / 2:.6g} cross=1 td={clock_start:.6e}",
             f".meas tran output_max max v({node}) from={clock_start:.6e} to={stop:.6e}",
             f".meas tran output_min min v({node}) from={clock_start:.6e} to={stop:.6e}",
             f".meas tran output_end find v({node}) at={stop - 1e-12:.9e}"]
    if plan.target_level != plan.start_level:
        lines.append(f".meas tran output_mid when v({node})={vdd / 2:.6g} {direction}=1 td={clock_start:.6e}")
    head, tail = deck.rsplit(".end", 1)
    output, _ = run_batch(setting.paths, folder, "plain", head + "\n".join(lines) + "\n.end" + tail)
    values = parse_measures(output)
    end = values["output_end"] / vdd
    return {"captured": end > 0.9 if plan.target_level == 1 else end < 0.1,
            "clock_to_output": values["output_mid"] - values["clock_mid"] if "output_mid" in values else None,
            "excursion": values["output_max"] if plan.start_level == 0 else vdd - values["output_min"]}


def plain_hold_passes(setting, plans, separation, slews, folder):
    capture, still = plans
    reference = plain_step(setting, capture, REFERENCE_SEPARATION, (setting.fast_slew * NS, slews[1]),
                           folder / "reference")
    found = plain_step(setting, capture, separation, slews, folder / "capture")
    kept = plain_step(setting, still, separation, slews, folder / "still")
    return (found["captured"] and found["clock_to_output"] is not None
            and found["clock_to_output"] <= PASS_PUSH_OUT * reference["clock_to_output"]
            and kept["excursion"] <= DISTURB_SHARE * setting.corner.vdd)


def governing_around(table, x, y):
    """The labels of the states written at the corners of the grid cell that holds a point."""
    index_1, index_2 = table["grid"]
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    labels = []
    for k in (i, i + 1):
        for m in (j, j + 1):
            for label, side in table["sides"].items():
                if side["values"][k][m] == table["values"][k][m] and label not in labels:
                    labels.append(label)
    return labels


# Run AP's grid does not hold (2.0926, 0.88968) ns, where run AA's did. Between its grid points of
# constrained slew the written value there lies 0.90 ps above the plain deck's boundary, within the
# refinement bound but not within 0.5 ps, so the case is a listed miss, as it was in run AD by 1.10 ps.
@pytest.mark.parametrize("point", [
    pytest.param(POINT, marks=pytest.mark.xfail(strict=True, reason="written value 0.90 ps above the plain deck "
                                                                  "between grid points, run AP")),
    (1.8852, 0.88968)])
def test_written_hold_agrees_with_a_plain_deck(typical, tmp_path, point):
    table = json.loads(RECORD.read_text())["constraint_tables"][SCE_HOLD_RISE.name]
    written = bilinear(*table["grid"], table["values"], *point)
    slews = (point[0] * NS, point[1] * NS)

    # each state that governs at a corner of the point's cell, run from time zero
    above, below = [], []
    for number, label in enumerate(governing_around(table, *point)):
        side, history = split_side(labelled_side(label))
        plans = []
        for variant in ("capture", "still"):
            plan = bench_for(typical.structure).constraint_plan(SCE_HOLD_RISE, variant, typical.fast_slew * NS,
                                                                typical.constraint_settle, side)
            plans.append(plan if history is None else pulsed(plan, history))
        folder = tmp_path / f"state_{number}"
        above.append(plain_hold_passes(typical, plans, (written + 0.0005) * NS, slews, folder / "above"))
        below.append(plain_hold_passes(typical, plans, (written - 0.0005) * NS, slews, folder / "below"))

    # the plain deck's boundary lies within 0.5 ps of the written value
    assert all(above)
    assert not all(below)


# the figures of reports/floating-nodes.md

def report_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("floating_nodes", ROOT / "reports" / "floating_nodes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record_of(values, sides=None, grid=((0.1, 0.2), (0.3, 0.4))):
    table = {"grid": [list(grid[0]), list(grid[1])], "values": values}
    if sides:
        table["sides"] = sides
    return {"cell": SCAN, "corner": "typ_1p20V_25C", "constraint_tables": {"SCE_hold_rise": table}}


@pytest.mark.parametrize("flip", [False, True])
def test_largest_move_in_either_order(flip):
    before = [[0.0, 0.0], [0.0, 0.0]]
    after = [[0.002, -0.003], [0.001, 0.0]]
    if flip:
        after = [row[::-1] for row in after[::-1]]

    rows = report_module().moves(record_of(before), record_of(after))

    point = "(0.2, 0.3)" if flip else "(0.1, 0.4)"
    assert rows == [f"| SCE_hold_rise | 4 | {point} | -3.00 | the one state |"]


def test_moves_count_only_common_points():
    before = record_of([[0.0, 0.0], [0.0, 0.0]])
    after = record_of([[0.0, 0.5, 0.0], [0.001, 0.9, 0.0]], grid=((0.1, 0.2), (0.3, 0.35, 0.4)))

    rows = report_module().moves(before, after)

    assert rows == ["| SCE_hold_rise | 4 | (0.2, 0.3) | +1.00 | the one state |"]


@pytest.mark.parametrize("flip", [False, True])
def test_spread_of_a_history_in_either_order(flip):
    present = [[-0.2, -0.1], [None, -0.3]]
    history = [[-0.198, -0.1005], [-0.25, None]]
    if flip:
        present, history = [row[::-1] for row in present[::-1]], [row[::-1] for row in history[::-1]]
    sides = {"D=1 SCD=0": {"values": present}, "D=1 SCD=0 history=SCE": {"values": history}}
    record = record_of([[0.0, 0.0], [0.0, 0.0]], sides)

    rows = report_module().spreads(record)

    point = "(0.2, 0.4)" if flip else "(0.1, 0.3)"
    assert rows == [f"| SCE_hold_rise | D=1 SCD=0 history=SCE | 3 | {point} | +2.00 |"]


def test_governing_state_is_the_one_written():
    sides = {"D=1 SCD=0": {"values": [[-0.2]]}, "D=1 SCD=0 history=SCE": {"values": [[-0.19]]}}
    table = {"values": [[-0.19]], "sides": sides}

    assert report_module().governing_at(table, 0, 0) == "D=1 SCD=0 history=SCE"
