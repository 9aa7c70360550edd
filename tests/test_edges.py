import math

import pytest

from anvet.ramp.edges import ScanError, Vectors, crossings, scan
from anvet.ramp.sweep import read_vectors

NS = 1e-9
STEP = 0.1  # ns between samples
SLEW = 0.2  # ns for every synthetic edge, so both corners of a ramp fall on samples
PERIOD = 10 * NS
RISING_EDGE = {"rise": "rise", "fall": "rise"}
POSITIVE = {"rise": "rise", "fall": "fall"}
NEGATIVE = {"rise": "fall", "fall": "rise"}


def grid(end):
    """Sample times in seconds from 0 to end (ns), STEP apart."""
    return [k * STEP * NS for k in range(round(end / STEP) + 1)]


def pwl(time, corners):
    """A piecewise-linear waveform through corners (time in ns, value), held flat past either end."""
    corners = [(t * NS, v) for t, v in corners]
    values = []
    for t in time:
        if t <= corners[0][0]:
            values.append(corners[0][1])
        elif t >= corners[-1][0]:
            values.append(corners[-1][1])
        else:
            for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
                if t0 <= t <= t1:
                    values.append(v0 + (t - t0) / (t1 - t0) * (v1 - v0))
                    break
    return values


def levels(time, vdd, start, edges):
    """A node toggling between 0 and vdd at each edge (middle times in ns), starting at level start."""
    corners, level = [(0, start)], start
    for middle in edges:
        corners += [(middle - SLEW / 2, level), (middle + SLEW / 2, 1 - level)]
        level = 1 - level
    return [share * supply for share, supply in zip(pwl(time, corners), vdd)]


def clock(rises):
    """Edge times of a clock of period 10 ns rising at each given time (ns) and falling half a period later."""
    return [t for rise in rises for t in (rise, rise + 5)]


def vectors(end, reference, output, supply=1.2, reference_start=0, output_start=0):
    time = grid(end)
    vdd = pwl(time, supply) if isinstance(supply, list) else [supply] * len(time)
    return Vectors(time, vdd, levels(time, vdd, reference_start, reference),
                   levels(time, vdd, output_start, output))


def delays(result):
    return sorted((round(p.reference / NS, 6), p.edge, round(p.delay / NS, 6)) for p in result.points)


# crossings and the threshold


def test_crossing_between_samples_is_interpolated():
    time = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]
    node = [0.0, 0.1, 1.0, 1.2, 0.0]
    found = crossings(time, node, [1.2] * 5)
    # -0.5 V at 1 ns, +0.4 V at 2 ns: 5/9 of the way; +0.6 V at 3 ns, -0.6 V at 4 ns: half way
    assert [c.edge for c in found] == ["rise", "fall"]
    assert found[0].time == pytest.approx(1 * NS + 5 / 9 * NS, rel=1e-12, abs=1e-18)
    assert found[1].time == pytest.approx(3.5 * NS, rel=1e-12, abs=1e-18)


def test_threshold_is_half_the_supply_at_each_sample():
    # at 0.9 V the node crosses 0.45 V half way; a fixed 0.6 V would put it at the second sample
    found = crossings([0.0, 1 * NS], [0.3, 0.6], [0.9, 0.9])
    assert len(found) == 1 and found[0].time == pytest.approx(0.5 * NS, rel=1e-12)
    # a supply that moves between samples: -0.1 V then +0.1 V against its own half
    found = crossings([0.0, 1 * NS], [0.3, 0.6], [0.8, 1.0])
    assert len(found) == 1 and found[0].time == pytest.approx(0.5 * NS, rel=1e-12)


def test_delay_uses_half_of_a_low_supply():
    time = grid(30)
    vdd = [0.9] * len(time)
    reference = levels(time, vdd, 0, [10, 15, 20, 25])
    # Q rises slowly, 0 V at 10 ns to 0.9 V at 14 ns: 0.45 V at 12 ns (0.6 V would be 12.667 ns)
    output = pwl(time, [(0, 0.0), (10, 0.0), (14, 0.9), (20, 0.9), (21, 0.0)])
    result = scan(Vectors(time, vdd, reference, output), RISING_EDGE, PERIOD)
    first = [p for p in result.points if p.edge == "rise"]
    assert len(first) == 1
    assert first[0].delay == pytest.approx(2 * NS, rel=1e-9)
    assert first[0].vdd == pytest.approx(0.9)


# pairing


@pytest.mark.parametrize("out_delays", [(1, 7, 2), (9, 0.5, 3)], ids=["short-long-short", "long-short-long"])
def test_each_output_edge_gets_its_own_reference_edge(out_delays):
    rises = [10, 20, 30]
    result = scan(vectors(45, clock(rises), [r + d for r, d in zip(rises, out_delays)]), RISING_EDGE, PERIOD)
    assert delays(result) == [(10, "rise", out_delays[0]), (20, "fall", out_delays[1]), (30, "rise", out_delays[2])]
    assert not result.unpaired and not result.dropped and not result.failures


def test_unequal_delays_on_a_combinational_arc_in_both_orders():
    # long rise then short fall, then short rise then long fall; each long output edge comes after the
    # next reference edge of the other direction, which must not claim it
    result = scan(vectors(45, [10, 15, 20, 25, 30, 35], [16, 16.5, 20.5, 31, 31.5, 36]), POSITIVE, PERIOD)
    assert delays(result) == [(10, "rise", 6), (15, "fall", 1.5), (20, "rise", 0.5), (25, "fall", 6),
                              (30, "rise", 1.5), (35, "fall", 1)]
    assert not result.unpaired and not result.failures and not result.dropped


def test_output_edge_without_reference_edge_within_a_period_is_unpaired():
    # Q rises at 45 ns, 15 ns after the last clock rise at 30 ns: more than a period, so not its output
    result = scan(vectors(50, clock([10, 20, 30]), [11, 21, 45]), RISING_EDGE, PERIOD)
    assert [round(c.time / NS, 6) for c in result.unpaired] == [45]
    assert [c.edge for c in result.unpaired] == ["rise"]
    assert delays(result) == [(10, "rise", 1), (20, "fall", 1)]
    assert all(p.output < 44 * NS for p in result.points)
    # the clock rise at 30 ns is then left without an output edge
    assert [round(f.reference / NS, 6) for f in result.failures] == [30]


# first and last reference edges


@pytest.mark.parametrize("case", ["output moving low", "output moving high", "too near the start"])
def test_unsettled_first_reference_edge_is_dropped(case):
    if case == "output moving low":
        # Q falls at 9 ns, inside the quarter period before the first clock rise at 10 ns
        data = vectors(40, clock([10, 20, 30]), [9, 13, 21, 31], output_start=1)
        first, later = 10, [(20, "fall", 1), (30, "rise", 1)]
    elif case == "output moving high":
        # Q rises at 9 ns, then falls 3 ns after the first clock rise
        data = vectors(40, clock([10, 20, 30]), [9, 13, 21, 31])
        first, later = 10, [(20, "rise", 1), (30, "fall", 1)]
    else:
        # the first clock rise at 2 ns lies within a quarter period of the start of the run
        data = vectors(35, clock([2, 12, 22]), [5, 13, 23])
        first, later = 2, [(12, "fall", 1), (22, "rise", 1)]
    result = scan(data, RISING_EDGE, PERIOD)
    assert len(result.dropped) == 1
    assert result.dropped[0].reason.startswith("first reference edge")
    assert result.dropped[0].reference == pytest.approx(first * NS, rel=1e-9)
    assert delays(result) == later
    assert all(p.delay != pytest.approx(3 * NS, rel=1e-6) for p in result.points)
    assert not result.failures


def test_settled_first_reference_edge_is_used():
    result = scan(vectors(40, clock([10, 20, 30]), [13, 21, 31]), RISING_EDGE, PERIOD)
    assert not result.dropped
    assert delays(result) == [(10, "rise", 3), (20, "fall", 1), (30, "rise", 1)]


def test_last_reference_edge_cut_off_is_dropped_not_failed():
    # the run ends at 31 ns; Q would follow the clock rise at 30 ns at 32 ns
    result = scan(vectors(31, clock([10, 20, 30]), [11, 21]), RISING_EDGE, PERIOD)
    assert len(result.dropped) == 1
    assert result.dropped[0].reason.startswith("last reference edge")
    assert result.dropped[0].reference == pytest.approx(30 * NS, rel=1e-9)
    assert not result.failures and not result.failed_in_span
    assert delays(result) == [(10, "rise", 1), (20, "fall", 1)]
    assert result.minimum_working_vdd == pytest.approx(1.2)


# failures and the minimum working supply


def flop_outputs(rises, failing, delay=1):
    """Q toggles 'delay' ns after every clock rise except the failing ones."""
    return [r + delay for r in rises if r not in failing]


def supply_at(low, high, end, t):
    return low + (high - low) * t / end


@pytest.mark.parametrize("low, high, failing, least_at", [
    (0.8, 1.3, [20, 40], 50),  # rising supply: the last failure is the highest, the first point above it the least
    (1.3, 0.8, [50, 70], 40),  # falling supply: the first failure is the highest, the last point above it the least
], ids=["rising-supply", "falling-supply"])
def test_middle_failure_and_minimum_working_vdd(low, high, failing, least_at):
    end, rises = 90, [10, 20, 30, 40, 50, 60, 70, 80]
    data = vectors(end, clock(rises), flop_outputs(rises, failing), supply=[(0, low), (end, high)])
    result = scan(data, RISING_EDGE, PERIOD)
    assert [round(f.reference / NS, 6) for f in result.failures] == failing
    for f, t in zip(result.failures, failing):
        assert f.vdd == pytest.approx(supply_at(low, high, end, t), rel=1e-6)
    assert sorted(round(p.reference / NS, 6) for p in result.points) == [r for r in rises if r not in failing]
    for p in result.points:
        # the supply at the reference crossing, not at the output crossing
        assert p.vdd == pytest.approx(supply_at(low, high, end, p.reference / NS), rel=1e-6)
        assert p.vdd != pytest.approx(supply_at(low, high, end, p.output / NS), rel=1e-6)
    assert result.failed_in_span
    assert result.minimum_working_vdd == pytest.approx(supply_at(low, high, end, least_at), rel=1e-6)
    assert not result.dropped and not result.unpaired


def test_no_failure_gives_the_lowest_point():
    end, rises = 50, [10, 20, 30, 40]
    data = vectors(end, clock(rises), flop_outputs(rises, []), supply=[(0, 1.3), (end, 0.8)])
    result = scan(data, RISING_EDGE, PERIOD)
    assert not result.failed_in_span
    assert result.minimum_working_vdd == pytest.approx(supply_at(1.3, 0.8, end, 40), rel=1e-6)


def test_every_edge_failing_is_still_a_failure_in_span():
    # Q never moves: every clock rise is a failure, and no supply works
    result = scan(vectors(50, clock([10, 20, 30]), []), RISING_EDGE, PERIOD)
    assert len(result.failures) == 3 and not result.points
    assert result.minimum_working_vdd is None
    assert result.failed_in_span


# arc kinds


def test_positive_unate_arc_pairs_both_edges():
    result = scan(vectors(40, [10, 15, 20, 25], [11, 17, 21.5, 25.5]), POSITIVE, PERIOD)
    assert delays(result) == [(10, "rise", 1), (15, "fall", 2), (20, "rise", 1.5), (25, "fall", 0.5)]


def test_negative_unate_arc_pairs_both_edges():
    result = scan(vectors(40, [10, 15, 20, 25], [11, 17, 21.5, 25.5], output_start=1), NEGATIVE, PERIOD)
    assert delays(result) == [(10, "fall", 1), (15, "rise", 2), (20, "fall", 1.5), (25, "rise", 0.5)]


def test_rising_edge_arc_skips_the_falling_reference_edge():
    # Q rises at 16 ns, 1 ns after the clock fall at 15 ns but caused by the rise at 10 ns
    result = scan(vectors(35, [10, 15, 20, 25], [16, 21]), RISING_EDGE, PERIOD)
    assert delays(result) == [(10, "rise", 6), (20, "fall", 1)]
    assert all(p.reference != pytest.approx(15 * NS, rel=1e-6) for p in result.points)
    assert not result.unpaired and not result.failures and not result.dropped


# garbled inputs


GOOD = dict(time=[0.0, 1 * NS, 2 * NS], vdd=[1.2] * 3, reference=[0.0, 1.2, 1.2], output=[0.0, 0.0, 1.2])


@pytest.mark.parametrize("change", [
    {"output": [0.0, 0.0]},
    {"reference": [0.0, math.nan, 1.2]},
    {"time": [0.0, math.inf, 2 * NS]},
    {"time": [0.0, 1 * NS, 1 * NS]},
    {"time": [0.0, 2 * NS, 1 * NS]},
    {"vdd": [1.2, 0.0, 1.2]},
    {"vdd": [1.2, 1.2, -1.2]},
    {"time": [0.0], "vdd": [1.2], "reference": [0.0], "output": [0.0]},
    {"time": [], "vdd": [], "reference": [], "output": []},
], ids=["unequal-length", "nan", "inf", "time-repeats", "time-goes-back", "zero-supply", "negative-supply",
        "one-sample", "no-sample"])
def test_garbled_vectors_are_refused(change):
    with pytest.raises(ScanError):
        Vectors(**{**GOOD, **change})


@pytest.mark.parametrize("active, period", [({}, PERIOD), (None, PERIOD), (RISING_EDGE, 0.0), (RISING_EDGE, -PERIOD),
                                            (RISING_EDGE, math.nan)],
                         ids=["empty-active", "no-active", "zero-period", "negative-period", "nan-period"])
def test_bad_scan_arguments_are_refused(active, period):
    with pytest.raises(ScanError):
        scan(Vectors(**GOOD), active, period)


HEADER = "time v(vdd) v(clk) v(q)\n"
ROWS = "0 1.2 0 0\n1e-09 1.2 1.2 0\n2e-09 1.2 1.2 1.2\n"


def test_read_vectors_reads_a_good_file(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text(HEADER + ROWS)
    data = read_vectors(path, "CLK", "Q")
    assert data.time == pytest.approx(GOOD["time"]) and data.output == pytest.approx(GOOD["output"])


@pytest.mark.parametrize("text", [None, "", "time v(vdd) v(d) v(q)\n" + ROWS, HEADER + "0 1.2 abc 0\n"],
                         ids=["missing", "empty", "wrong-header", "not-numbers"])
def test_read_vectors_refuses_a_bad_file(tmp_path, text):
    path = tmp_path / "vectors.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ScanError):
        read_vectors(path, "CLK", "Q")


def test_second_output_edge_of_one_reference_edge_is_unpaired():
    # Q glitches up and down after the clock rise at 10 ns
    result = scan(vectors(30, clock([10, 20]), [11, 12, 21]), RISING_EDGE, PERIOD)
    assert delays(result) == [(10, "rise", 1), (20, "rise", 1)]
    assert [(round(c.time / NS, 6), c.edge) for c in result.unpaired] == [(12, "fall")]


def test_edge_near_the_end_before_a_paired_edge_is_a_failure():
    # the clock rise at 30 ns lies within a period of the end, but the rise at 33 ns after it still switched Q
    reference = [10, 15, 20, 25, 30, 31.5, 33, 34]
    result = scan(vectors(36, reference, [11, 21, 33.8]), RISING_EDGE, PERIOD)
    assert [round(f.reference / NS, 6) for f in result.failures] == [30]
    assert not result.dropped
    assert delays(result) == [(10, "rise", 1), (20, "fall", 1), (33, "rise", 0.8)]
