import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from anvet import kit
from anvet.arcs import TableKey, search_variants
from anvet.benches import BenchError, bench_for
from anvet.benches.base import DISTURB_SHARE, PASS_PUSH_OUT, REFERENCE_SEPARATION, MeasureError, full_ramp, judged
from anvet.corner import parse_corner
from anvet.fixed import constraints
from anvet.fixed.constraints import NS, ConstraintSearch, Seeds, separation_times
from anvet.fixed.histories import HistoryError, pulsed
from anvet.fixed.search import BracketSearch
from anvet.setting import run_setting
from anvet.spice import cell_deck, parse_measures, run_batch

from test_constraint_refinement import side_sessions  # a fixture, used by its name

ROOT = Path(__file__).resolve().parents[1]
PLAIN = "sg13g2_dfrbp_2"
SCAN = "sg13g2_sdfrbpq_1"
TYPICAL = "typ_1p20V_25C"
RECOVERY = TableKey("recovery", "rise", "RESET_B")
REMOVAL = TableKey("removal", "rise", "RESET_B")
PS = 1e-12


@pytest.fixture(scope="module")
def typical():
    return run_setting(kit.kit_paths(), parse_corner(TYPICAL), PLAIN)


def release_plan(setting, table, side=(("D", 1),)):
    return bench_for(setting.structure).constraint_plan(table, "still", setting.fast_slew * NS,
                                                        setting.constraint_settle, side)


# the plans

def test_recovery_releases_before_the_clock_and_removal_after_it(typical):
    for table, sign in ((RECOVERY, -1), (REMOVAL, 1)):
        plan = release_plan(typical, table)
        ramp = full_ramp(0.1 * NS)
        clock_start, data_start, _ = separation_times(plan, 0.3 * NS, ramp, ramp)
        assert data_start - clock_start == pytest.approx(sign * 0.3 * NS)
        assert (plan.constrained, plan.old_level, plan.new_level) == ("RESET_B", 0, 1)
        assert plan.watch_both_edges


def test_recovery_watches_for_the_captured_value_and_removal_for_the_cleared_one(typical):
    recovery, removal = release_plan(typical, RECOVERY), release_plan(typical, REMOVAL)

    assert (recovery.rule, recovery.start_level, recovery.target_level) == ("capture", 0, 1)
    assert (removal.rule, removal.start_level, removal.target_level) == ("still", 0, 0)


def test_release_plan_refuses_what_the_cell_cannot_do(typical):
    bench = bench_for(typical.structure)
    with pytest.raises(BenchError, match="fall edge of RESET_B does not release it"):
        bench.constraint_plan(TableKey("recovery", "fall", "RESET_B"), "still", 1e-11, 1e-9, (("D", 1),))
    with pytest.raises(BenchError, match="D=0 is not a side state of RESET_B"):
        bench.constraint_plan(RECOVERY, "still", 1e-11, 1e-9, (("D", 0),))
    with pytest.raises(BenchError, match="removal has no 'capture' search"):
        bench.constraint_plan(REMOVAL, "capture", 1e-11, 1e-9, (("D", 1),))
    with pytest.raises(BenchError, match="D is not an asynchronous pin"):
        bench.constraint_plan(TableKey("recovery", "rise", "D"), "still", 1e-11, 1e-9, ())


def test_release_starts_from_the_operating_point_with_the_clear_held(typical):
    plan = release_plan(typical, RECOVERY)

    assert {pin: wave.points for pin, wave in plan.waves.items()} == {
        "CLK": [(0.0, 0)], "D": [(0.0, 1)], "RESET_B": [(0.0, 0)]}


@pytest.mark.parametrize(("table", "pins"), [(RECOVERY, ("D", "CLK", "RESET_B")),
                                             (TableKey("hold", "rise", "D"), ("D", "CLK"))])
def test_release_pulses_are_histories_of_release_tables_only(typical, table, pins):
    assert bench_for(typical.structure).history_pins(table) == pins


def test_clock_history_of_a_release_is_a_bare_pulse_and_of_data_the_setting_moves(typical):
    bench = bench_for(typical.structure)
    release = pulsed(release_plan(typical, RECOVERY), "CLK")
    assert [level for _, level in release.waves["CLK"].points] == [0, 0, 1, 1, 0]
    assert release.waves["D"].points == [(0.0, 1)]

    # the capture search of hold starts Q at 1 with D at 0, so its clock history stores the 1 again
    hold = bench.constraint_plan(TableKey("hold", "rise", "D"), "capture", typical.fast_slew * NS,
                                 typical.constraint_settle)
    found = pulsed(hold, "CLK")
    assert [level for _, level in found.waves["CLK"].points] == [0, 0, 1, 1, 0]
    assert [level for _, level in found.waves["D"].points] == [0, 0, 1, 1, 0]
    assert found.waves["D"].points[2][0] < found.waves["CLK"].points[1][0]
    assert found.waves["CLK"].points[-1][0] < found.waves["D"].points[-2][0]


def test_clock_history_needs_setting_moves(typical):
    hold = bench_for(typical.structure).constraint_plan(TableKey("hold", "rise", "D"), "still",
                                                       typical.fast_slew * NS, typical.constraint_settle)
    with pytest.raises(HistoryError, match="no clock pulse stores its start value"):
        pulsed(replace(hold, setting=()), "CLK")


# pass rules just past each limit

@pytest.mark.parametrize(("share", "passes"), [(1.099, True), (1.101, False)])
def test_recovery_passes_up_to_a_tenth_of_push_out(typical, share, passes):
    plan = release_plan(typical, RECOVERY)
    result = {"captured": True, "clock_to_output": share * 100 * PS, "excursion": 1.2, "level_at_deadline": 1.2}

    assert judged(plan, result, 100 * PS, 1.2)[0] is passes


@pytest.mark.parametrize(("vdd", "share", "passes"), [(1.2, 0.099, True), (1.2, 0.101, False),
                                                       (0.9, 0.099, True), (0.9, 0.101, False)])
def test_removal_passes_while_the_output_moves_less_than_a_tenth_of_the_supply(typical, vdd, share, passes):
    plan = release_plan(typical, REMOVAL)
    result = {"captured": False, "clock_to_output": None, "excursion": share * vdd, "level_at_deadline": None}

    assert judged(plan, result, None, vdd)[0] is passes


@pytest.mark.parametrize(("table", "result"), [
    pytest.param(RECOVERY, {"captured": True, "clock_to_output": None, "excursion": 1.2, "level_at_deadline": None},
                 id="recovery without output edge"),
    pytest.param(RECOVERY, {"captured": True, "clock_to_output": math.nan, "excursion": 1.2,
                            "level_at_deadline": math.nan}, id="recovery garbled"),
    pytest.param(REMOVAL, {"captured": False, "clock_to_output": None, "excursion": None, "level_at_deadline": None},
                 id="removal without excursion"),
    pytest.param(REMOVAL, {"captured": False, "clock_to_output": None, "excursion": math.nan,
                           "level_at_deadline": None}, id="removal garbled"),
])
def test_missing_or_garbled_measure_fails(typical, table, result):
    assert judged(release_plan(typical, table), result, 100 * PS, 1.2)[0] is False


# side states and searches

SCD_HIGH, SCD_LOW = (("D", 1), ("SCD", 1), ("SCE", 0)), (("D", 1), ("SCD", 0), ("SCE", 0))


@pytest.mark.parametrize("order", [(SCD_HIGH, SCD_LOW), (SCD_LOW, SCD_HIGH)])
@pytest.mark.parametrize("table", [RECOVERY, REMOVAL])
def test_larger_release_side_state_is_written_in_either_order(side_sessions, tmp_path, order, table):
    side_sessions({(SCD_HIGH, "still"): 0.1962, (SCD_LOW, "still"): 0.2010})

    result = constraints.point_job(None, table, 0.5, 0.5, Seeds(), tmp_path, sides=list(order))

    assert result.value == pytest.approx(0.2010, abs=0.00025)
    assert result.governing == SCD_LOW
    assert result.sides[SCD_HIGH].value == pytest.approx(0.1962, abs=0.00025)


# DR-17

def test_removal_is_one_output_still_search(side_sessions, tmp_path):
    made = side_sessions({((("D", 1),), "still"): -0.1818})

    result = constraints.point_job(None, REMOVAL, 0.5, 0.5, Seeds(), tmp_path, sides=[(("D", 1),)])

    assert search_variants("removal") == ("still",)
    assert list(made) == [((("D", 1),), "still")]
    assert result.searches == 1
    assert result.value == pytest.approx(-0.1818, abs=0.00025)


def test_hold_capture_rule_applied_to_removal_finds_no_passing_end(typical, tmp_path):
    # the output starts at the captured value and must return to the cleared one, as data-pin hold asks
    still = release_plan(typical, REMOVAL)
    plan = replace(still, variant="capture", rule="capture", start_level=1, target_level=0)
    search = ConstraintSearch(typical, plan, tmp_path)
    try:
        search.use_point(0.51636 * NS, 0.51636 * NS)
        with pytest.raises(MeasureError, match="did not capture"):
            BracketSearch(search.outcome).find()
        assert search.runs == 2
    finally:
        search.close()


# a second simulation in a deck built by hand

def written_value(table_name, point):
    record = json.loads((ROOT / "samples" / "records" / TYPICAL / f"{PLAIN}.json").read_text())
    table = record["constraint_tables"][table_name]
    index_1, index_2 = table["grid"]
    return table["values"][index_1.index(point[0])][index_2.index(point[1])]


def hand_deck_run(setting, release, slews, folder):
    """The clear held from power-up with D high, released `release` seconds before the clock's midpoint,
    with no preparing edges. Returns clock to output, or None without a rising Q, and Q's largest
    excursion from the earlier edge on."""
    vdd = setting.corner.vdd
    reset_ramp, clock_ramp = (full_ramp(slew) for slew in slews)
    clock_mid = 6 * NS
    reset_mid = clock_mid - release
    stop = clock_mid + max(reset_ramp, clock_ramp) + 3 * NS
    watched = min(clock_mid - clock_ramp / 2, reset_mid - reset_ramp / 2)
    sources = [
        f"vreset_b reset_b 0 pwl(0 0 {reset_mid - reset_ramp / 2:.12g} 0 {reset_mid + reset_ramp / 2:.12g} {vdd})",
        f"vclk clk 0 pwl(0 0 {clock_mid - clock_ramp / 2:.12g} 0 {clock_mid + clock_ramp / 2:.12g} {vdd})",
        f"vd d 0 {vdd}",
    ]
    loads = ["cload_q q 0 1e-15", "cload_q_n q_n 0 1e-15"]
    deck = cell_deck(setting.paths, setting.corner, PLAIN, setting.structure.ports, sources, loads, {},
                     "reset release by hand")
    lines = [f".tran 1e-12 {stop:.9e}",
             f".meas tran q_mid when v(q)={vdd / 2} rise=1 td={clock_mid - clock_ramp / 2:.9e}",
             f".meas tran q_max max v(q) from={watched:.9e} to={stop:.9e}"]
    head, tail = deck.rsplit(".end", 1)
    output, _ = run_batch(setting.paths, folder, "hand", head + "\n".join(lines) + "\n.end" + tail)
    values = parse_measures(output)
    if "q_max" not in values:
        raise AssertionError(f"the hand deck in {folder} printed no q_max")
    return (values["q_mid"] - clock_mid if "q_mid" in values else None), values["q_max"]


# the kit comparison point, the second slew of each axis
POINT = (0.51636, 0.51636)


def test_written_recovery_and_removal_agree_with_a_deck_built_by_hand(typical, tmp_path):
    vdd = typical.corner.vdd
    slews = (POINT[0] * NS, POINT[1] * NS)
    recovery, removal = written_value(RECOVERY.name, POINT) * NS, written_value(REMOVAL.name, POINT) * NS

    # recovery at its written value and 30% short of it
    reference, _ = hand_deck_run(typical, REFERENCE_SEPARATION, (typical.fast_slew * NS, slews[1]),
                                 tmp_path / "reference")
    at, _ = hand_deck_run(typical, recovery, slews, tmp_path / "recovery")
    short, _ = hand_deck_run(typical, recovery - 0.3 * abs(recovery), slews, tmp_path / "recovery_short")
    assert reference is not None and at is not None
    assert at <= PASS_PUSH_OUT * reference
    assert short is None or short > PASS_PUSH_OUT * reference

    # removal is released after the clock by its written value, before it where that is negative
    _, kept = hand_deck_run(typical, -removal, slews, tmp_path / "removal")
    _, moved = hand_deck_run(typical, -(removal - 0.3 * abs(removal)), slews, tmp_path / "removal_short")
    assert kept <= DISTURB_SHARE * vdd
    assert moved > DISTURB_SHARE * vdd
