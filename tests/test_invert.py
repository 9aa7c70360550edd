import math

import pytest

from anvet import cli, kit
from anvet.benches.shapes import LEAD
from anvet.ramp import invert, one_edge, sweep
from anvet.ramp.invert import FAILS
from anvet.spice import RunError, probe_check

PS = 1e-12
GRID = [0.9, 1.0, 1.1, 1.2, 1.3]


# command line

def test_command_line_as_written():
    arguments = cli.parser().parse_args(["invert", "sg13g2_dllrq_1", "--temps=-40,25,125"])
    assert arguments.temps == [-40, 25, 125]


def test_negative_first_temperature_as_a_separate_word(monkeypatch):
    seen = []
    monkeypatch.setattr(cli, "command_invert", lambda arguments: seen.append(arguments) or 0)

    assert cli.main("invert sg13g2_dllrq_1 --temps -40,25,125".split()) == 0

    assert seen[0].cell == "sg13g2_dllrq_1"
    assert seen[0].temps == [-40, 25, 125]
    assert seen[0].arc is None


@pytest.mark.parametrize("temps", ["25", "-40,-40", "-40,abc", "-40,25.5"])
def test_temperature_lists_refused(temps, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["invert", "sg13g2_dllrq_1", "--temps", temps])

    assert stop.value.code == 2
    assert "anvet invert: error:" in capsys.readouterr().err


def test_default_arc_of_the_latch_is_its_gate():
    assert cli.default_arc("sg13g2_dllrq_1") == ("GATE_N", "Q")
    assert cli.default_arc("sg13g2_dfrbp_2") == ("CLK", "Q")


# temperature pairs

def test_pairs_in_any_order():
    expected = [(-40, 125), (-40, 25), (25, 125)]

    assert invert.pairs_of([-40, 25, 125]) == expected
    assert invert.pairs_of([125, -40, 25]) == expected
    assert invert.pairs_of([25, 125, -40]) == expected
    assert invert.pairs_of([125, -40]) == [(-40, 125)]


def test_one_temperature_is_refused():
    with pytest.raises(invert.InversionError, match="two temperatures"):
        invert.pairs_of([25, 25])


# crossings

def test_one_crossing_interpolated():
    cold = [500, 400, 300, 250, 220]
    hot = [450, 380, 310, 270, 240]

    found, side = invert.crossings(GRID, cold, hot)

    # differences -50, -20, 10: the crossing lies two thirds of the way from 1.0 V to 1.1 V
    assert [round(v, 9) for v, _ in found] == [round(1.0 + 0.1 * 20 / 30, 9)]
    assert found[0][1] == pytest.approx(300)
    assert side is None


def test_curves_given_hot_first_cross_at_the_same_supply():
    cold = [500, 400, 300, 250, 220]
    hot = [450, 380, 310, 270, 240]

    forward, _ = invert.crossings(GRID, cold, hot)
    backward, _ = invert.crossings(GRID, hot, cold)

    assert backward[0][0] == pytest.approx(forward[0][0])
    assert backward[0][1] == pytest.approx(-forward[0][1])


def test_two_crossings_both_reported():
    cold = [500, 400, 300, 250, 220]
    hot = [450, 410, 290, 260, 210]

    found, side = invert.crossings(GRID, cold, hot)

    assert len(found) == 4
    assert [round(v, 6) for v, _ in found] == [0.983333, 1.05, 1.15, 1.25]
    assert side is None


@pytest.mark.parametrize("hot, side", [
    ([450, 380, 290, 240, 210], "hot faster over the whole common span"),
    ([550, 420, 310, 260, 230], "hot slower over the whole common span"),
])
def test_no_crossing_names_the_side(hot, side):
    found, named = invert.crossings(GRID, [500, 400, 300, 250, 220], hot)

    assert found == []
    assert named == side


def test_crossing_exactly_at_a_grid_point_is_reported_once():
    found, _ = invert.crossings(GRID, [500, 400, 300, 250, 220], [450, 380, 300, 260, 230])

    assert [v for v, _ in found] == [1.1]


def test_touching_without_changing_side_is_no_crossing():
    found, side = invert.crossings(GRID, [500, 400, 300, 250, 220], [450, 380, 300, 240, 210])

    assert found == []
    assert side == "hot faster over the whole common span"


def test_failed_points_are_left_out_of_the_difference():
    cold = [FAILS, 400, 300, 250, 220]
    hot = [100, 380, 310, 270, 240]

    found, _ = invert.crossings(GRID, cold, hot)

    assert [round(v, 6) for v, _ in found] == [1.066667]


@pytest.mark.parametrize("grid, cold, hot", [
    ([0.9, 1.0], [1, 2, 3], [1, 2, 3]),
    ([1.0, 0.9, 1.1], [1, 2, 3], [1, 2, 3]),
    ([0.9, 1.0, 1.1], [FAILS, FAILS, 3], [1, 2, 3]),
])
def test_garbled_curves_fail(grid, cold, hot):
    with pytest.raises(invert.InversionError):
        invert.crossings(grid, cold, hot)


# the slowest temperature

def test_slowest_in_both_orders():
    assert invert.slowest({-40: 300 * PS, 125: 280 * PS}) == [-40]
    assert invert.slowest({125: 280 * PS, -40: 300 * PS}) == [-40]
    assert invert.slowest({-40: 280 * PS, 125: 300 * PS}) == [125]
    assert invert.slowest({125: 300 * PS, 25: 290 * PS, -40: 280 * PS}) == [125]


def test_failed_temperature_is_the_slowest():
    assert invert.slowest({-40: FAILS, 25: 900 * PS, 125: 950 * PS}) == [-40]
    assert invert.slowest({125: FAILS, -40: FAILS, 25: 300 * PS}) == [-40, 125]


def test_equal_delays_name_both():
    assert invert.slowest({-40: 300 * PS, 125: 300 * PS}) == [-40, 125]


def test_slowest_of_nothing_fails():
    with pytest.raises(invert.InversionError):
        invert.slowest({})


# brackets and bisection

def test_overlapping_brackets_merge():
    merged = invert.merged([(1.0, 1.1, 1.05), (1.3, 1.4, 1.35), (1.08, 1.2, 1.14)])

    assert merged == [(1.0, 1.2, [1.05, 1.14]), (1.3, 1.4, [1.35])]


def test_bisection_to_five_millivolts():
    calls = []

    def difference(vdd):
        calls.append(vdd)
        return vdd - 1.1734

    value, steps = invert.bisect(difference, 1.05, 1.30)

    assert abs(value - 1.1734) <= invert.BISECTION_WIDTH / 2
    assert steps == math.ceil(math.log2(0.25 / invert.BISECTION_WIDTH))
    assert len(calls) == steps + 2


def test_bracket_without_a_sign_change_gives_no_supply():
    assert invert.bisect(lambda vdd: vdd - 2.0, 1.0, 1.3) == (None, 0)


def test_failed_run_at_both_temperatures_fails():
    with pytest.raises(invert.InversionError, match="failed at both"):
        invert.bisect(lambda vdd: None, 1.0, 1.3)


def test_bisection_reads_the_last_bracket_on_a_straight_line():
    value, _ = invert.bisect(lambda vdd: (vdd - 1.1734) * (1 + 4 * (vdd - 1.1734)), 1.05, 1.30)
    assert value == pytest.approx(1.1734, abs=1e-4)

    # an end that fails at one temperature has no straight line through it, so the last bracket,
    # 0.995 V to 1.0 V, gives its middle
    value, _ = invert.bisect(lambda vdd: -math.inf if vdd < 1.0 else 1e-12, 0.98, 1.3)
    assert value == pytest.approx(0.9975)


def test_grid_on_five_millivolt_steps():
    assert invert.grid_between(0.7012, 0.7213) == [0.705, 0.71, 0.715, 0.72]


# temperature probe of the session

def test_probe_just_past_its_tolerance_fails():
    probe_check({"anvet_temp_1": 125.0099}, 125.0, "anvet_temp_1")

    with pytest.raises(RunError, match="temperature probe reads"):
        probe_check({"anvet_temp_1": 125.0101}, 125.0, "anvet_temp_1")
    with pytest.raises(RunError, match="temperature probe reads"):
        probe_check({"anvet_temp_1": -40.0101}, -40.0, "anvet_temp_1")
    with pytest.raises(RunError, match="probe missing"):
        probe_check({}, 125.0, "anvet_temp_1")


# an inversion supply against a second simulation

def test_inversion_supply_flips_the_order_of_fixed_runs(tmp_path):
    paths = kit.kit_paths()
    setting = sweep.Setting("sg13g2_dfrbp_2", "CLK", "Q", temp=-40, periods=40)

    found = invert.invert(paths, setting, [-40, 125], tmp_path / "invert")

    assert found.quasi_static
    supply = next(s for s in found.supplies if s.edge == "rise")
    assert supply.fixed is not None
    bench = sweep.bench_for(paths, setting)
    delays = {}
    for temp in (-40, 125):
        for offset in (-0.020, 0.020):
            run = sweep.fixed_run(paths, bench.structure, sweep.Setting("sg13g2_dfrbp_2", "CLK", "Q", temp=temp),
                                  bench.short_plan, bench.load, supply.fixed + offset,
                                  tmp_path / f"second_{temp}_{offset}")
            delays[temp, offset] = run.delays["rise"]

    # below the inversion supply the hot arc is faster, above it slower
    assert delays[125, -0.020] < delays[-40, -0.020]
    assert delays[125, 0.020] > delays[-40, 0.020]


# curves read on the grid

def scan_of(rise, fall, failures=()):
    from anvet.ramp.edges import Dropped, Point, Scan
    found = Scan(points=[Point("rise", v, d, 0, d) for v, d in rise] + [Point("fall", v, d, 0, d) for v, d in fall],
                 failures=[Dropped(0, "rise", v, "no output edge within one period") for v in failures])
    working = [p.vdd for p in found.points if not failures or p.vdd > max(failures)]
    found.failed_in_span, found.minimum_working_vdd = bool(failures), min(working) if working else None
    return found


def test_edge_below_its_own_lowest_working_point_fails():
    # the failure at 0.640 V puts the minimum working VDD at the rise point of 0.644 V; the first fall is at 0.648 V
    found = scan_of([(0.636, 9e-9), (0.644, 5e-9), (0.652, 4e-9)], [(0.648, 4.5e-9), (0.656, 3.5e-9)], [0.640])

    assert invert.delay_at(found, "rise", 0.645) == pytest.approx(5e-9 - 1e-9 * 1 / 8)
    assert invert.delay_at(found, "rise", 0.638) is FAILS
    assert invert.delay_at(found, "fall", 0.646) is FAILS
    assert invert.delay_at(found, "fall", 0.650) == pytest.approx(4.25e-9)


def test_working_curve_outside_its_points_fails():
    found = scan_of([(0.70, 1e-9), (0.80, 0.8e-9)], [(0.71, 0.9e-9), (0.81, 0.7e-9)])

    with pytest.raises(sweep.SweepError, match="outside the ramp curve"):
        invert.delay_at(found, "rise", 0.69)


def test_grid_reaches_down_into_a_failing_temperature():
    cold = scan_of([(0.636, 9e-9), (0.644, 5e-9), (0.652, 4e-9), (0.70, 2e-9)],
                   [(0.648, 4.5e-9), (0.656, 3.5e-9), (0.704, 1.8e-9)], [0.640])
    hot = scan_of([(0.600, 3e-9), (0.700, 1.5e-9)], [(0.604, 2.9e-9), (0.704, 1.4e-9)])

    grid = invert.common_grid({-40: cold, 125: hot}, "fall")

    assert grid[0] == 0.605 and grid[-1] == 0.7
    assert invert.delay_at(cold, "fall", grid[0]) is FAILS


# model extrapolation

def test_extrapolated_temperatures_are_named_in_every_output(tmp_path):
    assert invert.extrapolation_warnings([-40, 25, 125]) == []
    warnings = invert.extrapolation_warnings([-41, 25, 126])
    assert len(warnings) == 2 and "-41 C" in warnings[0] and "126 C" in warnings[1]

    setting = sweep.Setting("sg13g2_dfrbp_2", "CLK", "Q", temp=-40)
    found = invert.Inversion(setting, [-40, 150], {}, {"rise": [1.0]}, {"rise": {-40: [3e-10], 150: [2e-10]}})

    text = invert.worst_text(found)

    assert "warning: 150 C lies outside -40 C to 125 C" in text
    assert "1.000,rise,-40,300.000,200.000" in text


def test_value_between_grid_points_and_in_the_last_interval():
    grid, values = [0.9, 1.0, 1.1], [500e-12, 300e-12, 260e-12]

    assert invert.value_between(grid, values, 0.95) == pytest.approx(400e-12)
    assert invert.value_between(grid, values, 1.08) == pytest.approx(268e-12)
    with pytest.raises(invert.InversionError):
        invert.value_between(grid, [FAILS, 300e-12, 260e-12], 0.95)
    with pytest.raises(invert.InversionError):
        invert.value_between(grid, values, 1.11)


# the second history

def test_second_bracket_widens_by_count():
    calls = []

    def difference(vdd):
        calls.append(vdd)
        return vdd - 1.2213

    value, steps, widenings, bracket = invert.second_bisection(difference, 1.1500, 0.7, 1.5)

    # 20 mV either side holds no sign change, nor does 40 mV, 80 mV does
    assert widenings == 2
    assert bracket == pytest.approx((1.07, 1.23))
    assert value == pytest.approx(1.2213)
    assert steps == math.ceil(math.log2(0.16 / invert.BISECTION_WIDTH))


def test_second_bracket_without_a_sign_change_after_the_widenings():
    value, steps, widenings, bracket = invert.second_bisection(lambda vdd: vdd - 1.40, 1.15, 0.7, 1.5)

    assert value is None and steps == 0
    assert widenings == invert.WIDENINGS
    assert bracket == pytest.approx((0.99, 1.31))


def test_second_bracket_stays_inside_the_span():
    _, _, _, bracket = invert.second_bisection(lambda vdd: vdd - 1.49, 1.49, 0.7, 1.5)

    assert bracket == pytest.approx((1.47, 1.5))


def test_sensitivity_from_the_runs_either_side():
    # hot less cold rises 0.1 ps a millivolt, so cold less hot falls by as much
    samples = {v: (v - 1.1400) * 1e-10 for v in (1.05, 1.13, 1.1375, 1.1425, 1.20)}

    assert invert.sensitivity(samples, 1.1400) == pytest.approx(-10.0)
    assert invert.sensitivity({1.13: -1e-12, 1.15: math.inf}, 1.14) is None
    assert invert.sensitivity({1.13: -1e-12}, 1.14) is None


@pytest.mark.parametrize("first, second", [(1.1489, 1.1365), (1.1365, 1.1489)])
def test_reported_supply_in_both_orders(first, second):
    supply, difference, step = invert.reported_supply(first, second)

    # the histories lie 12.4 mV apart, so the mean of 1.1427 V is given to 10 mV
    assert difference == pytest.approx(0.0124)
    assert step == pytest.approx(0.010)
    assert supply == pytest.approx(1.14)
    assert invert.reported_supply(second, first) == (supply, difference, step)


@pytest.mark.parametrize("first, second, step, supply", [
    (1.1523, 1.1424, 0.001, 1.147),
    (1.1524, 1.1423, 0.010, 1.15),
    (1.1423, 1.1524, 0.010, 1.15),
])
def test_difference_just_past_a_rounding_step(first, second, step, supply):
    # both means lie at 1.14735 V; 9.9 mV rounds to a step of 1 mV, 10.1 mV to one of 10 mV
    found, _, found_step = invert.reported_supply(first, second)

    assert found_step == pytest.approx(step)
    assert found == pytest.approx(supply)


def test_difference_below_the_finest_step():
    supply, difference, step = invert.reported_supply(1.14512, 1.14508)

    assert difference == pytest.approx(0.00004)
    assert step == pytest.approx(0.0001)
    assert supply == pytest.approx(1.1451)
    assert invert.reported_supply(1.1451, 1.1451) == (pytest.approx(1.1451), 0.0, pytest.approx(0.0001))


@pytest.mark.parametrize("first, second", [(None, 1.1365), (1.1489, None), (None, None)])
def test_missing_history_fails(first, second):
    with pytest.raises(invert.InversionError, match="both histories"):
        invert.reported_supply(first, second)


def test_crossing_without_its_second_history_is_not_confirmed():
    supply = invert.InversionSupply(-40, 125, "rise", 1.1477, (1.0647, 1.2306), fixed=1.1489,
                                    second_bracket=(0.9889, 1.3089), widenings=invert.WIDENINGS,
                                    note="no sign change on the one-edge deck after 3 widenings")

    assert not supply.confirmed
    assert "NOT CONFIRMED" in invert.supply_text(supply)


@pytest.mark.parametrize("cell, arc", [("sg13g2_dllrq_1", ("GATE_N", "Q")), ("sg13g2_dfrbp_2", ("CLK", "Q"))])
def test_one_edge_deck_settles_every_other_input_before_its_edge(cell, arc):
    paths = kit.kit_paths()
    bench = sweep.bench_for(paths, sweep.Setting(cell, *arc))
    plan = one_edge.plan_for(bench.structure, bench.arc, sweep.PERIOD, bench.short_plan.ramp)
    ramp = bench.short_plan.ramp

    for measured in plan.edges.values():
        start = measured.instant - ramp / 2
        for pin, shape in plan.shapes.items():
            moves = [t for t, _ in shape.points[1:] if t < start]
            if pin != plan.reference:
                assert not moves or max(moves) <= start - LEAD

    # the first edge from the cleared state is the reference's first transition, and the data moves once before it
    first = min(plan.edges.values(), key=lambda measured: measured.instant)
    assert plan.shapes[plan.reference].points[1][0] == pytest.approx(first.instant - ramp / 2)
    data = next(pin for pin in plan.shapes if pin not in (plan.reference, "RESET_B"))
    assert len([t for t, _ in plan.shapes[data].points[1:] if t < first.instant]) == 2


def test_one_edge_deck_flips_the_order_at_its_inversion_supply(tmp_path):
    paths = kit.kit_paths()
    setting = sweep.Setting("sg13g2_dllrq_1", "GATE_N", "Q", periods=40)
    runs = one_edge.OneEdgeRuns(paths, sweep.bench_for(paths, setting), setting, tmp_path / "second")

    # the second bisection alone, from the rising crossing of run I1 on the sweep's deck
    try:
        crossing, _, _, _ = invert.second_bisection(invert.difference_of(runs.delay, -40, 125, "rise"), 1.1480,
                                                    setting.vmin, setting.vmax)
        assert crossing is not None
        below = {temp: runs.delay(temp, crossing - 0.010, "rise") for temp in (-40, 125)}
        above = {temp: runs.delay(temp, crossing + 0.010, "rise") for temp in (-40, 125)}
    finally:
        runs.close()

    # below the one-edge deck's inversion supply the hot arc is faster, above it slower
    assert below[125] < below[-40]
    assert above[125] > above[-40]
