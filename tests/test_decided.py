import pytest

from anvet.arcs import TableKey
from anvet import kit
from anvet.benches import base
from anvet.benches.flipflop import FlipFlop
from anvet.fixed import constraints
from anvet.setting import run_setting
from anvet.corner import parse_corner

CELL = "sg13g2_dfrbp_2"
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def search(tmp_path_factory):
    paths = kit.kit_paths()
    corner = parse_corner("typ_1p20V_25C")
    setting = run_setting(paths, corner, CELL)
    plan = FlipFlop(setting.structure).constraint_plan(TableKey("setup", "rise", "D"), "still", 0.0186 * NS,
                                                       setting.constraint_settle)
    found = constraints.ConstraintSearch(setting, plan, tmp_path_factory.mktemp("decided"))

    # the step at the reference separation and slews is the reference run itself
    found.use_point(0.0186 * NS, 0.0186 * NS)
    found.reference()
    yield found
    found.close()


@pytest.mark.parametrize(("shift", "passes"), [(-1 * PS, False), (1 * PS, True)])
def test_setup_step_crossing_either_side_of_its_deadline(search, shift, passes):
    ramp = search.point[1]
    clock_to_output = search.references[ramp]
    margin = search.decided_margin()
    try:
        # a deadline 1 ps before or after the measured crossing
        search.references[ramp] = (clock_to_output + shift) / base.PASS_PUSH_OUT
        outcome = search.outcome(base.REFERENCE_SEPARATION)
    finally:
        search.references[ramp] = clock_to_output

    assert outcome.passes is passes
    assert (outcome.figure > 0) is passes


def test_decided_step_stops_a_settling_margin_after_its_deadline(search):
    ramp = search.point[1]
    deadline = base.PASS_PUSH_OUT * search.references[ramp]
    margin = search.decided_margin()
    clock_start, _, window_stop = constraints.separation_times(search.plan, base.REFERENCE_SEPARATION, ramp, ramp)

    decided = search.step(base.REFERENCE_SEPARATION, deadline, margin)
    whole = search.step(base.REFERENCE_SEPARATION, deadline)

    assert decided["stop"] == pytest.approx(clock_start + ramp / 2 + deadline + margin)
    assert decided["stop"] < window_stop == whole["stop"]
    assert 10 * PS < margin < 200 * PS
    assert decided["captured"] and whole["captured"]
    assert decided["clock_to_output"] == pytest.approx(whole["clock_to_output"], abs=0.01 * PS)
