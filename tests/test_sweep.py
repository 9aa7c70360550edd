import csv

import pytest

from anvet import cli, kit
from anvet.benches.shapes import Plan
from anvet.ramp import sweep
from anvet.ramp.edges import Dropped, Point, Scan

NS = 1e-9
PS = 1e-12
CELL = "sg13g2_dfrbp_2"


@pytest.fixture(scope="module")
def paths():
    return kit.kit_paths()


def scan_with(rise, fall=()):
    return Scan(points=[Point("rise", v, d, 0.0, d) for v, d in rise] +
                [Point("fall", v, d, 0.0, d) for v, d in fall])


# command line

def test_command_line_as_written():
    arguments = cli.parser().parse_args("sweep sg13g2_dfrbp_2 --arc CLK:Q --temp 125".split())

    assert arguments.cell == CELL
    assert arguments.arc == ("CLK", "Q")
    assert arguments.temp == 125
    assert (arguments.process, arguments.vmin, arguments.vmax, arguments.periods) == ("tt", 0.7, 1.5, 200)


@pytest.mark.parametrize("words", [
    "--arc CLK --temp 125",
    "--arc CLK:Q:Q_N --temp 125",
    "--arc CLK:Q --temp 125 --vmin 0",
    "--arc CLK:Q --temp 125 --vmin 1.5 --vmax 0.7",
    "--arc CLK:Q --temp 125 --vmin 0.9 --vmax 0.9",
    "--arc CLK:Q --temp 125 --periods 2",
    "--arc CLK:Q --temp 125 --load -1",
])
def test_command_line_refused(words, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["sweep", CELL, *words.split()])

    assert stop.value.code == 2
    assert "anvet sweep: error:" in capsys.readouterr().err


# stimulus

def test_flipflop_data_toggles_half_a_cycle_before_each_clock_edge(paths):
    structure = kit.read_cell(paths, CELL)
    arc = sweep.find_arc(structure, "CLK", "Q")

    plan = sweep.plan_for(structure, arc, 4, 10 * NS, 30 * PS)

    clock_rises = [t + 15 * PS for (t, old), (_, new) in zip(plan.shapes["CLK"].points[1::2],
                                                              plan.shapes["CLK"].points[2::2]) if new > old]
    data_moves = [t + 15 * PS for t, _ in plan.shapes["D"].points[1::2]]
    assert clock_rises == pytest.approx([10 * NS, 20 * NS, 30 * NS, 40 * NS])
    assert data_moves == pytest.approx([5 * NS, 15 * NS, 25 * NS, 35 * NS])
    assert [e[1:] for e in plan.events] == [("rise", "rise"), ("rise", "fall"), ("rise", "rise"), ("rise", "fall")]
    assert plan.active == {"rise": "rise", "fall": "rise"}


def test_inverted_output_events_are_opposite(paths):
    structure = kit.read_cell(paths, CELL)

    plan = sweep.plan_for(structure, sweep.find_arc(structure, "CLK", "Q_N"), 3, 10 * NS, 30 * PS)

    assert [e[2] for e in plan.events] == ["fall", "rise", "fall"]


def test_clock_gate_holds_its_enable_and_pairs_both_edges(paths):
    structure = kit.read_cell(paths, "sg13g2_slgcp_1")

    plan = sweep.plan_for(structure, sweep.find_arc(structure, "CLK", "GCLK"), 3, 10 * NS, 30 * PS)

    assert plan.shapes["GATE"].points == [(0.0, 1.0)]
    assert plan.shapes["SCE"].points == [(0.0, 0.0)]
    assert plan.active == {"rise": "rise", "fall": "fall"}
    assert [e[1:] for e in plan.events[:2]] == [("rise", "rise"), ("fall", "fall")]


def test_unknown_arc_is_refused(paths):
    structure = kit.read_cell(paths, CELL)

    with pytest.raises(sweep.SweepError, match="has no delay arc D:Q"):
        sweep.find_arc(structure, "D", "Q")


def test_clear_arc_is_not_swept(paths):
    structure = kit.read_cell(paths, CELL)

    with pytest.raises(sweep.SweepError, match="clear arc"):
        sweep.plan_for(structure, sweep.find_arc(structure, "RESET_B", "Q"), 3, 10 * NS, 30 * PS)


def test_fixed_run_measures_with_the_decks_own_threshold(paths):
    structure = kit.read_cell(paths, CELL)
    plan = sweep.plan_for(structure, sweep.find_arc(structure, "CLK", "Q"), 3, 10 * NS, 30 * PS)

    edges, text = sweep.fixed_measures(plan)

    assert edges == ["fall", "rise"]
    assert "delay_fall trig v(clk) val='vdd/2' td=1.750000e-08 rise=1 targ v(q) val='vdd/2' td=1.750000e-08 fall=1" in text
    assert "delay_rise trig v(clk) val='vdd/2' td=2.750000e-08 rise=1" in text


# ramp curve read at a supply

def test_interpolation_off_the_points_and_in_the_last_interval():
    series = scan_with([(0.8, 500 * PS), (1.0, 300 * PS), (1.2, 260 * PS)]).series("rise")

    assert sweep.interpolate(series, 0.85) == pytest.approx(450 * PS)
    assert sweep.interpolate(series, 1.15) == pytest.approx(270 * PS)
    assert sweep.interpolate(series, 1.2) == pytest.approx(260 * PS)


@pytest.mark.parametrize("supply", [0.79, 1.21])
def test_interpolation_outside_the_curve_fails(supply):
    series = scan_with([(0.8, 500 * PS), (1.0, 300 * PS), (1.2, 260 * PS)]).series("rise")

    with pytest.raises(sweep.SweepError, match="outside the ramp curve"):
        sweep.interpolate(series, supply)


def test_interpolation_of_a_single_point_fails():
    with pytest.raises(sweep.SweepError, match="too few"):
        sweep.interpolate(scan_with([(0.8, 500 * PS)]).series("rise"), 0.8)


# agreement of ramp and fixed runs

def agreement(ramp, fixed):
    run = sweep.FixedRun(1.0, {"rise": fixed}, 1.0)
    return sweep.compare(scan_with([(0.9, ramp), (1.1, ramp)]), run, 10 * NS)[0]


def test_two_percent_bound_either_side():
    fixed = 400 * PS

    assert agreement(fixed * 1.0199, fixed).passed
    assert not agreement(fixed * 1.0201, fixed).passed
    assert agreement(fixed * 0.9801, fixed).passed
    assert not agreement(fixed * 0.9799, fixed).passed


def test_two_picosecond_bound_either_side():
    fixed = 50 * PS

    assert agreement(fixed + 1.99 * PS, fixed).passed
    assert not agreement(fixed + 2.01 * PS, fixed).passed
    assert agreement(fixed - 1.99 * PS, fixed).passed
    assert not agreement(fixed - 2.01 * PS, fixed).passed


@pytest.mark.parametrize("fixed", [None, -5 * PS, 10.5 * NS])
def test_fixed_run_without_an_output_edge_misses(fixed):
    assert not agreement(300 * PS, fixed).passed


def test_check_supplies_on_the_working_span():
    setting = sweep.Setting(CELL, "CLK", "Q", vmin=0.5, vmax=1.5)
    found = scan_with([(0.7, 1 * NS), (1.4, 100 * PS)])

    assert sweep.check_supplies(found, setting) == pytest.approx([0.6, 1.0, 1.4])

    found.minimum_working_vdd, found.failed_in_span = 0.7, True
    assert sweep.check_supplies(found, setting) == pytest.approx([0.78, 1.1, 1.42])


def test_boundary_run_works_only_with_every_edge_inside_a_period():
    assert sweep.FixedRun(0.7, {"rise": 2 * NS, "fall": 3 * NS}, 1.0).works(10 * NS)
    assert not sweep.FixedRun(0.7, {"rise": 2 * NS, "fall": None}, 1.0).works(10 * NS)
    assert not sweep.FixedRun(0.7, {"rise": 10.01 * NS, "fall": 3 * NS}, 1.0).works(10 * NS)


# a short sweep of the real cell

def test_short_sweep_supply_column_by_hand(paths, tmp_path):
    setting = sweep.Setting(CELL, "CLK", "Q", temp=125, periods=20)

    result = sweep.sweep(paths, setting, tmp_path / "runs")
    csv_path, png_path = sweep.write_outputs(result, tmp_path / "out")

    rows = list(csv.DictReader(line for line in csv_path.read_text().splitlines() if not line.startswith("#")))
    assert len(rows) == 20 and png_path.stat().st_size > 0
    row = rows[6]
    reference = float(row["reference_ns"]) * NS
    stop = (20 + 1) * 10 * NS
    assert float(row["vdd_v"]) == pytest.approx(0.7 + 0.8 * reference / stop, abs=2e-6)
    assert float(row["delay_ps"]) == pytest.approx((float(row["output_ns"]) - float(row["reference_ns"])) * 1e3,
                                                   abs=2e-3)
    assert reference == pytest.approx(70 * NS, abs=1 * PS)
    assert result.quasi_static


def test_default_sweep_is_quasi_static(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)

    status = cli.main("sweep sg13g2_dfrbp_2 --arc CLK:Q --temp 125".split())

    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "quasi-static check passed" in out
    assert (tmp_path / "build/sweep/sg13g2_dfrbp_2_CLK_Q_typ_125C.png").exists()


def test_sweep_in_which_every_edge_failed_is_written_and_misses(tmp_path):
    setting = sweep.Setting(CELL, "CLK", "Q", temp=125, periods=3)
    plan = Plan("CLK", "Q", {"rise": "rise", "fall": "rise"}, {}, [], 10 * NS, 31 * PS, 40 * NS, "test")
    found = Scan(failures=[Dropped(10 * NS, "rise", 0.7, "no output edge within one period")],
                 failed_in_span=True)
    result = sweep.Result(setting, plan, 0.001, 18.6 * PS, found, 1.0)
    with pytest.raises(sweep.SweepError, match="no reference edge"):
        sweep.check_supplies(found, setting)
    result.problems.append("the arc worked at no reference edge of the ramp")

    csv_path, png_path = sweep.write_outputs(result, tmp_path)

    text = csv_path.read_text()
    assert "# minimum working VDD: none" in text
    assert "MISSED" in text and not result.quasi_static

