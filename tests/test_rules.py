import math
import os
from pathlib import Path

import pytest

from anvet.cli import CellListError, parser, read_cell_list
from anvet.corner import Corner, CornerError, parse_corner
from anvet.fixed.grid import GridError, allowed_error, bilinear, worst_miss
from anvet.jobs import SettingError, worker_count
from anvet.kit import KitError, kit_paths
from anvet.benches.base import MeasureError, hold_still_passes, setup_passes
from anvet.fixed.constraints import predicted_seed, snake_order
from anvet.fixed.delay import slowest
from anvet.spice import RunError, classify_step

CASES = Path(__file__).resolve().parent / "cases" / "rules"
PS = 1e-12

# A plane would hide a wrong cell choice, so every cell of this table is twisted.
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 6.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [6.0, 10.0, 17.0]]


# bilinear interpolation

def test_bilinear_first_interval():
    # u = 0.5 / 1 = 0.5, v = 0.5 / 2 = 0.25
    # 0.375 * 1 + 0.375 * 3 + 0.125 * 2 + 0.125 * 5 = 0.375 + 1.125 + 0.25 + 0.625
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.5, 0.5) == pytest.approx(2.375)


def test_bilinear_last_interval():
    # u = (2 - 1) / 2 = 0.5, v = (3 - 2) / 4 = 0.25
    # 0.375 * 5 + 0.375 * 10 + 0.125 * 9 + 0.125 * 17 = 1.875 + 3.75 + 1.125 + 2.125
    assert bilinear(INDEX_1, INDEX_2, VALUES, 2.0, 3.0) == pytest.approx(8.875)


@pytest.mark.parametrize(("x", "y", "expected"), [
    (1.0, 2.0, 5.0),
    (0.0, 0.0, 1.0),
    (3.0, 6.0, 17.0),
    (3.0, 0.0, 6.0),
])
def test_bilinear_on_grid_node(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)


def test_bilinear_extrapolates_from_end_interval():
    # u = (4 - 1) / 2 = 1.5, v = (8 - 2) / 4 = 1.5
    # 0.25 * 5 - 0.75 * 10 - 0.75 * 9 + 2.25 * 17 = 1.25 - 7.5 - 6.75 + 38.25
    assert bilinear(INDEX_1, INDEX_2, VALUES, 4.0, 8.0) == pytest.approx(25.25)


@pytest.mark.parametrize(("index_1", "index_2", "values"), [
    pytest.param(INDEX_1, INDEX_2, [row[:2] for row in VALUES], id="shape"),
    pytest.param(INDEX_1, INDEX_2, VALUES[:2], id="rows"),
    pytest.param([0.0, 1.0, 1.0], INDEX_2, VALUES, id="repeated index"),
    pytest.param(INDEX_1, [0.0, 6.0, 2.0], VALUES, id="falling index"),
    pytest.param(INDEX_1, INDEX_2, [[1.0, 2.0, 4.0], [3.0, math.nan, 9.0], [6.0, 10.0, 17.0]], id="nan"),
    pytest.param(INDEX_1, INDEX_2, [[1.0, 2.0, 4.0], [3.0, math.inf, 9.0], [6.0, 10.0, 17.0]], id="infinite"),
    pytest.param([1.0], INDEX_2, [VALUES[0]], id="one point"),
    pytest.param(INDEX_1, [2.0], [[2.0], [5.0], [10.0]], id="one point second axis"),
])
def test_bilinear_garbled_table(index_1, index_2, values):
    with pytest.raises(GridError):
        bilinear(index_1, index_2, values, 0.5, 0.5)


def test_bilinear_nan_in_index():
    with pytest.raises(GridError):
        bilinear([0.0, math.nan, 3.0], INDEX_2, VALUES, 0.5, 0.5)


# allowed error

@pytest.mark.parametrize(("reference", "share", "limit"), [
    pytest.param(0.1, 1.0, 0.005, id="five percent"),
    pytest.param(0.01, 1.0, 0.002, id="two picoseconds"),
    pytest.param(0.1, 0.5, 0.0025, id="half of five percent"),
    pytest.param(0.01, 0.5, 0.001, id="half of two picoseconds"),
    pytest.param(-0.1, 1.0, 0.005, id="negative reference"),
])
def test_allowed_error(reference, share, limit):
    assert allowed_error(reference, share) == pytest.approx(limit)


@pytest.mark.parametrize(("reference", "share", "inside", "past"), [
    (0.1, 1.0, 0.00499, 0.00501),
    (0.01, 1.0, 0.00199, 0.00201),
    (0.1, 0.5, 0.00249, 0.00251),
    (0.01, 0.5, 0.00099, 0.00101),
])
def test_allowed_error_edges(reference, share, inside, past):
    limit = allowed_error(reference, share)

    assert inside <= limit
    assert past > limit


def test_allowed_error_changes_bound_at_forty_picoseconds():
    # 5% of 0.04 ns is exactly 2 ps
    assert allowed_error(0.039) == pytest.approx(0.002)
    assert allowed_error(0.041) == pytest.approx(0.00205)


# worst miss

def test_worst_miss_either_order():
    small = {"table": "cell_rise", "excess": 1.2}
    large = {"table": "rise_transition", "excess": 3.4}

    assert worst_miss([small, large]) is large
    assert worst_miss([large, small]) is large


def test_worst_miss_of_nothing():
    assert worst_miss([]) is None


# pass rules

@pytest.mark.parametrize(("captured", "clock_to_output", "passes"), [
    pytest.param(True, 109.9 * PS, True, id="inside"),
    pytest.param(True, 110.1 * PS, False, id="past"),
    pytest.param(True, 80.0 * PS, True, id="faster"),
    pytest.param(False, 100.0 * PS, False, id="not captured"),
    pytest.param(True, None, False, id="no clock to output"),
])
def test_setup_passes(captured, clock_to_output, passes):
    assert setup_passes(captured, clock_to_output, 100.0 * PS) is passes


@pytest.mark.parametrize(("excursion", "vdd", "passes"), [
    pytest.param(0.1199, 1.2, True, id="inside"),
    pytest.param(0.1201, 1.2, False, id="past"),
    pytest.param(0.0899, 0.9, True, id="inside low supply"),
    pytest.param(0.0901, 0.9, False, id="past low supply"),
    pytest.param(None, 1.2, False, id="no excursion"),
])
def test_hold_still_passes(excursion, vdd, passes):
    assert hold_still_passes(excursion, vdd) is passes


# neighbour seeding order

@pytest.mark.parametrize(("rows", "columns"), [(7, 7), (3, 4), (4, 3), (1, 5), (5, 1)])
def test_snake_order(rows, columns):
    order = snake_order(rows, columns)

    assert sorted(order) == [(i, j) for i in range(rows) for j in range(columns)]
    for (i, j), (k, m) in zip(order, order[1:]):
        assert abs(i - k) + abs(j - m) == 1


# slowest result per arc

ARC = ("Q", "CLK", "rising_edge", None)


def test_slowest_either_order():
    late = {"arcs": (ARC,), "edge": "rise", "delay": 0.21, "transition": 0.05, "side": {}}
    steep = {"arcs": (ARC,), "edge": "rise", "delay": 0.18, "transition": 0.07, "side": {}}

    for results in ([late, steep], [steep, late]):
        tables = slowest(results)
        assert list(tables) == [(ARC, "rise")]
        assert tables[(ARC, "rise")]["delay"] == 0.21
        assert tables[(ARC, "rise")]["transition"] == 0.07


def test_slowest_keeps_edges_apart():
    rise = {"arcs": (ARC,), "edge": "rise", "delay": 0.21, "transition": 0.05, "side": {}}
    fall = {"arcs": (ARC,), "edge": "fall", "delay": 0.18, "transition": 0.07, "side": {}}

    tables = slowest([rise, fall])

    assert tables[(ARC, "rise")]["delay"] == 0.21
    assert tables[(ARC, "fall")]["delay"] == 0.18


def test_slowest_leaves_inputs_alone():
    first = {"arcs": (ARC,), "edge": "rise", "delay": 0.18, "transition": 0.05, "side": {}}
    second = {"arcs": (ARC,), "edge": "rise", "delay": 0.21, "transition": 0.07, "side": {}}

    slowest([first, second])

    assert first["delay"] == 0.18
    assert first["transition"] == 0.05


# ngspice step classification

NEEDED = ["clock_mid", "output_max", "output_min", "output_end", "output_mid"]
MAY_FAIL = ("output_mid",)
STOP = 4e-9
TEMP = 25.0
CAPTURED = {"clock_mid": 3.05e-9, "output_max": 1.2, "output_min": 0.0,
            "output_end": 1.199, "output_mid": 3.2354e-9}
OUT_OF_INTERVAL = [
    "Error: measure  output_mid  when(WHEN) : out of interval\n",
    " meas tran output_mid when v(q)=0.6 rise=1 td=3e-09 failed!\n",
]


def ngspice_lines(measures, end=STOP, temp=TEMP, extra=()):
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n",
             "No. of Data Rows : 1287\n"]
    lines += [f"{name:<20}=  {value:.6e}\n" for name, value in measures.items()]
    lines += list(extra)
    if temp is not None:
        lines.append(f"anvet_temp          =  {temp:.6e} from=  0.000000e+00 to=  {end:.6e}\n")
    lines.append(f"anvet_end = {end:.6e}\n")
    return lines


def without(name):
    return {key: value for key, value in CAPTURED.items() if key != name}


def test_classify_captured():
    values, missing = classify_step(ngspice_lines(CAPTURED), NEEDED, MAY_FAIL, STOP, TEMP)

    assert missing == []
    assert values["output_mid"] == pytest.approx(3.2354e-9)
    assert values["anvet_end"] == pytest.approx(STOP)


def test_classify_not_captured():
    lines = ngspice_lines(without("output_mid"), extra=OUT_OF_INTERVAL)

    values, missing = classify_step(lines, NEEDED, MAY_FAIL, STOP, TEMP)

    assert missing == ["output_mid"]
    assert "output_mid" not in values


def test_classify_aborted():
    lines = ngspice_lines(without("output_mid"), end=2.1e-9,
                          extra=["doAnalyses: TRAN:  Timestep too small; time = 2.1e-09\n"] + OUT_OF_INTERVAL)

    with pytest.raises(RunError):
        classify_step(lines, NEEDED, MAY_FAIL, STOP, TEMP)


def test_classify_stopped_short():
    lines = ngspice_lines(without("output_mid"), end=2.1e-9, extra=OUT_OF_INTERVAL)

    with pytest.raises(RunError):
        classify_step(lines, NEEDED, MAY_FAIL, STOP, TEMP)


def test_classify_missing_required_measure():
    lines = ngspice_lines(without("output_end"))

    with pytest.raises(RunError, match="output_end"):
        classify_step(lines, NEEDED, MAY_FAIL, STOP, TEMP)


@pytest.mark.parametrize(("probe", "accepted"), [
    (TEMP + 0.009, True),
    (TEMP - 0.009, True),
    (TEMP + 0.011, False),
    (TEMP - 0.011, False),
])
def test_classify_temperature_probe(probe, accepted):
    lines = ngspice_lines(CAPTURED, temp=probe)

    if accepted:
        classify_step(lines, NEEDED, MAY_FAIL, STOP, TEMP)
    else:
        with pytest.raises(RunError, match="temperature"):
            classify_step(lines, NEEDED, MAY_FAIL, STOP, TEMP)


def test_classify_missing_probe():
    with pytest.raises(RunError, match="temperature"):
        classify_step(ngspice_lines(CAPTURED, temp=None), NEEDED, MAY_FAIL, STOP, TEMP)


@pytest.mark.parametrize("garbled", ["nan", "e-09", "3.2.354e-09", "-"])
def test_classify_garbled_value_is_not_present(garbled):
    lines = ngspice_lines(without("output_mid"), extra=[f"output_mid          =  {garbled}\n"])

    values, missing = classify_step(lines, NEEDED, MAY_FAIL, STOP, TEMP)

    assert missing == ["output_mid"]
    assert "output_mid" not in values


def test_classify_value_with_trailing_garbage_is_not_present():
    lines = ngspice_lines(without("clock_mid"), extra=["clock_mid           =  3.05x-09\n"])

    with pytest.raises(RunError, match="clock_mid"):
        classify_step(lines, NEEDED, MAY_FAIL, STOP, TEMP)


# cell list

def test_cell_list_skips_comments_and_blank_lines():
    assert read_cell_list(CASES / "commented.txt") == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1"]


@pytest.mark.parametrize("name", ["absent.txt", "two_names.txt", "no_cells.txt"])
def test_cell_list_refused(name):
    with pytest.raises(CellListError):
        read_cell_list(CASES / name)


# corner names

def test_corner_round_trip():
    corner = parse_corner("slow_0p90V_m40C")

    assert (corner.process, corner.vdd, corner.temp) == ("ss", 0.9, -40.0)
    assert corner.name == "slow_0p90V_m40C"
    assert Corner("ss", 0.9, -40.0).name == "slow_0p90V_m40C"


@pytest.mark.parametrize(("name", "extrapolated"), [
    ("typ_1p20V_150C", True),
    ("typ_1p20V_25C", False),
    ("fast_1p32V_m40C", False),
    ("fast_1p32V_m41C", True),
    ("slow_1p08V_125C", False),
    ("slow_1p08V_126C", True),
])
def test_corner_extrapolated(name, extrapolated):
    assert parse_corner(name).extrapolated is extrapolated


@pytest.mark.parametrize(("temp", "extrapolated"), [
    (-40.1, True), (-40.0, False), (125.0, False), (125.1, True),
])
def test_corner_extrapolated_temperature_edges(temp, extrapolated):
    assert Corner("tt", 1.2, temp).extrapolated is extrapolated


@pytest.mark.parametrize("name", [
    "", "typ", "slow_0p9V_m40C", "slow_0p90V_-40C", "slow_0p90_m40C", "medium_1p20V_25C",
    "typ_1p20V_025C", "Typ_1p20V_25C", "typ_1p20V_25C.lib", "typ_1.20V_25C",
])
def test_corner_garbled_name(name):
    with pytest.raises(CornerError):
        parse_corner(name)


# kit location

def test_kit_unknown():
    with pytest.raises(KitError):
        kit_paths(kit="nokit")


def test_kit_root_absent():
    with pytest.raises(KitError):
        kit_paths(pdk_root="/nonexistent")


# command line

def test_command_line_corner():
    arguments = parser().parse_args(["corner", "--vdd", "0.90", "--temp", "-40", "--process", "ss",
                                     "--cells", "cells/sign_off.txt"])

    assert arguments.command == "corner"
    assert arguments.vdd == 0.9
    assert arguments.temp == -40.0
    assert arguments.process == "ss"
    assert arguments.cells == "cells/sign_off.txt"


def test_command_line_process_defaults_to_slow():
    arguments = parser().parse_args(["corner", "--vdd", "1.08", "--temp", "125", "--cells", "cells/sign_off.txt"])

    assert arguments.process == "ss"
    assert arguments.temp == 125.0


def test_workers_follow_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.delenv("ANVET_JOBS", raising=False)
    assert worker_count() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("ANVET_JOBS", "3")
    assert worker_count() == 3
    for garbled in ("0", "two", "-1"):
        monkeypatch.setenv("ANVET_JOBS", garbled)
        with pytest.raises(SettingError):
            worker_count()


# seed prediction along the snake

def test_seed_extrapolates_along_the_row():
    index_1, index_2 = [0.0, 1.0], [0.0, 1.0, 3.0]
    values = [[0.10, 0.16, None], [None, None, None]]
    order = snake_order(2, 3)

    # through (0, 0.10) and (1, 0.16) to 3: 0.16 + 0.06 * 2
    assert predicted_seed(values, index_1, index_2, order, 2) == pytest.approx(0.28)


def test_seed_extrapolates_down_the_column():
    index_1, index_2 = [0.0, 0.5, 2.0], [0.0, 1.0]
    values = [[0.10, 0.20], [0.30, 0.25], [None, None]]
    order = snake_order(3, 2)
    position = order.index((2, 0))

    # through (0, 0.10) and (0.5, 0.30) at 2.0: 0.30 + 0.4 * 1.5
    assert predicted_seed(values, index_1, index_2, order, position) == pytest.approx(0.90)


def test_seed_falls_back_to_the_neighbour():
    order = snake_order(2, 2)
    values = [[0.10, 0.12], [None, None]]

    assert predicted_seed(values, [0.0, 1.0], [0.0, 1.0], order, 0) is None
    assert predicted_seed(values, [0.0, 1.0], [0.0, 1.0], order, 1) == pytest.approx(0.10)
    assert predicted_seed(values, [0.0, 1.0], [0.0, 1.0], order, 2) == pytest.approx(0.12)


SCE_ARC = ("Q", "CLK", "rising_edge", "SCE")


def test_slowest_side_state_is_named_in_either_order():
    low = {"arcs": (SCE_ARC, ARC), "edge": "rise", "delay": 0.2100, "transition": 0.050, "side": {"D": 0}}
    high = {"arcs": (SCE_ARC, ARC), "edge": "rise", "delay": 0.2102, "transition": 0.049, "side": {"D": 1}}

    for results in ([low, high], [high, low]):
        tables = slowest(results)
        found = tables[(SCE_ARC, "rise")]
        assert (found["delay"], found["delay_side"]) == (0.2102, {"D": 1})
        assert (found["transition"], found["transition_side"]) == (0.050, {"D": 0})
        assert tables[(ARC, "rise")] == found


def test_measurement_counts_only_for_the_arcs_it_names():
    enabled = {"arcs": (SCE_ARC, ARC), "edge": "rise", "delay": 0.30, "transition": 0.05, "side": {"SCE": 1}}
    disabled = {"arcs": (ARC,), "edge": "rise", "delay": 0.40, "transition": 0.05, "side": {"SCE": 0}}

    tables = slowest([enabled, disabled])

    assert tables[(SCE_ARC, "rise")]["delay"] == 0.30
    assert tables[(ARC, "rise")]["delay"] == 0.40
