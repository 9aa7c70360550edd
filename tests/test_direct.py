import pytest

from types import SimpleNamespace

from anvet import kit
from anvet.arcs import TABLE_PARTS
from anvet.benches.base import REFERENCE_SEPARATION, DirectEdge, MeasureError
from anvet.benches.flipflop import FlipFlop
from anvet.fixed import delay
from anvet.proof import check, direct
from anvet.setting import run_setting, settle_time
from anvet.corner import parse_corner
from anvet.kit import CellStructure, Pin, StateGroup

NS = 1e-9
CELL = "sg13g2_dfrbp_2"
VDD = 1.2


def sample_edges():
    return FlipFlop(kit.read_cell(kit.kit_paths(), CELL)).check_edges()


def level_after(edge, pin):
    level = edge.start[pin]
    for moved, moved_level in edge.moves:
        if moved == pin:
            level = moved_level
    return level


# edges of the check's own stimulus

def test_edges_cover_both_clock_edges_and_every_side_state_of_the_clear():
    edges = sample_edges()
    clock = [edge for edge in edges if edge.pin == "CLK"]
    clear = [edge for edge in edges if edge.pin == "RESET_B"]

    assert [edge.outputs[0] for edge in clock] == [("Q", "CLK", "rise"), ("Q", "CLK", "fall")]
    assert sorted(edge.side for edge in clear) == [(("CLK", c), ("D", d)) for c in (0, 1) for d in (0, 1)]
    for edge in clear:
        assert edge.outputs == (("Q", "RESET_B", "fall"), ("Q_N", "RESET_B", "rise"))
        assert all(level_after(edge, pin) == level for pin, level in edge.side)


def test_side_state_moves_the_clock_before_the_data():
    for edge in sample_edges():
        if edge.side:
            moved = [pin for pin, _ in edge.moves[-2:]]
            assert moved == ["CLK", "D"]


def test_flip_flop_without_clear_or_preset_is_refused():
    pins = [Pin("Q", "output", "IQ"), Pin("CLK", "input", clock=True), Pin("D", "input")]
    structure = CellStructure("made_up_flip_flop", pins,
                              StateGroup("ff", ["IQ", "IQN"], [("clocked_on", "CLK"), ("next_state", "D")]))

    with pytest.raises(MeasureError, match="known state"):
        FlipFlop(structure).check_edges()


# timing of the preparing moves

@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_0p90V_m40C"])
def test_every_other_input_is_still_for_the_spacing_before_the_measured_edge(corner_name):
    spacing = direct.first_spacing(settle_time(parse_corner(corner_name)))
    assert spacing >= REFERENCE_SEPARATION

    for edge in sample_edges():
        points, start, ramp = direct.waves(edge, VDD, 0.0186 * NS, spacing, 0.031 * NS)
        last = max(time for pin, wave in points.items() if pin != edge.pin for time, _ in wave)
        assert start - last == pytest.approx(spacing)
        assert points[edge.pin][-1] == (pytest.approx(start + ramp), edge.level * VDD)


def test_spacing_just_short_of_the_reference_separation_fails():
    edge = sample_edges()[0]
    direct.waves(edge, VDD, 0.0186 * NS, REFERENCE_SEPARATION, 0.031 * NS)

    with pytest.raises(direct.DirectError, match="reference separation"):
        direct.waves(edge, VDD, 0.0186 * NS, REFERENCE_SEPARATION - 0.01 * NS, 0.031 * NS)


def test_measured_pin_already_at_its_level_is_refused():
    edge = sample_edges()[0]
    resting = DirectEdge(edge.pin, edge.level, dict(edge.start, CLK=1), (), edge.outputs)

    with pytest.raises(direct.DirectError, match="already rests"):
        direct.waves(resting, VDD, 0.0186 * NS, 2 * NS, 0.031 * NS)


# reading one run

def values(before_q=0.0, before_q_n=VDD):
    return {"before_0": before_q, "mid_0": 5.3e-9, "low_0": 5.25e-9, "high_0": 5.4e-9,
            "before_1": before_q_n, "mid_1": 5.2e-9, "low_1": 5.15e-9, "high_1": 5.3e-9}


def test_read_edge_gives_delay_from_the_edge_middle_and_transition_between_thresholds():
    edge = sample_edges()[0]
    found = direct.read_edge(edge, values(), VDD, 5.0e-9)

    assert found[("Q", "CLK", "rise")] == (pytest.approx(0.3e-9), pytest.approx(0.15e-9))
    assert found[("Q_N", "CLK", "fall")] == (pytest.approx(0.2e-9), pytest.approx(0.15e-9))


@pytest.mark.parametrize(("share", "settled"), [(0.0199, True), (0.0201, False)])
def test_output_not_settled_before_the_edge_is_no_result(share, settled):
    edge = sample_edges()[0]
    found = direct.read_edge(edge, values(before_q=share * VDD), VDD, 5.0e-9)

    assert (found is not None) == settled


def test_missing_measure_fails():
    edge = sample_edges()[0]
    garbled = values()
    del garbled["high_1"]

    with pytest.raises(direct.DirectError, match="high_1"):
        direct.read_edge(edge, garbled, VDD, 5.0e-9)


# the slowest side

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_the_larger_delay_and_the_larger_transition_in_either_order(order):
    key = ("Q", "RESET_B", "fall")
    found = [{(0.1, 0.01): {key: (0.9, 0.05)}}, {(0.1, 0.01): {key: (0.8, 0.07)}}][::order]

    assert direct.slowest(found)[(0.1, 0.01)][key] == (0.9, 0.07)


# spacing by count

class Runs:
    """Stands in for a direct session whose outputs settle once the spacing reaches a given length."""

    def __init__(self, needed):
        self.needed = needed
        self.spacings = []
        self.session = self

    def __call__(self, *arguments):
        return self

    def run(self, slew, load, spacing, preparing_ramp):
        self.spacings.append(spacing)
        return {("Q", "CLK", "rise"): (0.3e-9, 0.1e-9)} if spacing >= self.needed else None

    def cpu_seconds(self):
        return 0.0

    def close(self):
        pass


def test_short_spacing_is_doubled_and_a_spacing_that_never_suffices_fails(monkeypatch, tmp_path):
    edge = sample_edges()[0]
    runs = Runs(7 * NS)
    monkeypatch.setattr(direct, "DirectSession", runs)
    found, transients, _ = direct.edge_job(SimpleNamespace(fast_slew=0.0186), edge, [(0.0186, 0.001)], 2 * NS, tmp_path)

    assert runs.spacings == pytest.approx([2 * NS, 4 * NS, 8 * NS])
    assert transients == 3
    assert found[(0.0186, 0.001)][("Q", "CLK", "rise")] == pytest.approx((0.3, 0.1))

    monkeypatch.setattr(direct, "DirectSession", Runs(9 * NS))
    with pytest.raises(direct.DirectError, match="after 3 runs"):
        direct.edge_job(SimpleNamespace(fast_slew=0.0186), edge, [(0.0186, 0.001)], 2 * NS, tmp_path)


# the delay plan against the check's own stimulus

def constant_tables(points, slew, load):
    """One written table for each delay and transition of the plan, holding its value at one point."""
    tables = []
    for ((pin, related, timing_type, when), edge), (delay, transition) in points[(slew, load)].items():
        for name, value in ((f"cell_{edge}", delay), (f"{edge}_transition", transition)):
            values = [[value, value], [value, value]]
            tables.append(check.WrittenTable(pin, related, timing_type, name, [slew, 2 * slew], [load, 2 * load],
                                             values, when))
    return tables


def test_delay_plan_agrees_with_the_checks_own_stimulus(tmp_path):
    paths = kit.kit_paths()
    corner = parse_corner("slow_0p90V_m40C")
    setting = run_setting(paths, corner, CELL)
    (slew, *_), (load, *_) = setting.delay_grid

    plan = delay.DelayGrid(*setting.delay_grid, delay.DelayRuns(setting, tmp_path / "plan"))
    plan.simulate([(slew, load)], "test")
    delay.DELAY_SESSIONS.close()
    by_edge, _, _, _ = check.direct_runs(setting, tmp_path / "check", [(slew, load)], [])
    edges = FlipFlop(setting.structure).check_edges()

    misses = []
    for table in constant_tables(plan.points, slew, load):
        edge, part = TABLE_PARTS[table.name]
        measured = direct.slowest([found for direct_edge, found in zip(edges, by_edge)
                                   if check.holds(table.when, direct_edge.levels)])
        value = measured[(slew, load)][(table.pin, table.related_pin, edge)][part]
        report = check.judge(table, [(slew, load)], [value], check.delay_bound, "delay")
        if not report["passed"]:
            misses.append(f"{table.label} {table.values[0][0] * 1e3:.1f} ps against {value * 1e3:.1f} ps")
    assert len(constant_tables(plan.points, slew, load)) == 12
    assert not misses, "the delay plan misses the check's own stimulus: " + "; ".join(misses)
