import pytest

from anvet import characterise, kit, measure
from anvet.corner import parse_corner

CELL = "sg13g2_dfrbp_2"
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def search(tmp_path_factory):
    paths = kit.kit_paths()
    corner = parse_corner("typ_1p20V_25C")
    structure = kit.read_cell(paths, CELL)
    levels = characterise.thresholds(kit.read_library(paths.typical_liberty))
    settle = characterise.settle_time(corner) / 2
    plan = measure.flipflop_constraint_plan(structure, "setup", "rise", "still", 0.0186 * NS, settle)
    found = measure.ConstraintSearch(paths, corner, structure, plan, tmp_path_factory.mktemp("decided"), levels)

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
        search.references[ramp] = (clock_to_output + shift) / measure.PASS_PUSH_OUT
        outcome = search.outcome(measure.REFERENCE_SEPARATION)
    finally:
        search.references[ramp] = clock_to_output

    assert outcome.passes is passes
    assert (outcome.figure > 0) is passes


def test_decided_step_stops_a_settling_margin_after_its_deadline(search):
    ramp = search.point[1]
    deadline = measure.PASS_PUSH_OUT * search.references[ramp]
    margin = search.decided_margin()
    clock_start, _, window_stop = measure.separation_times(search.plan, measure.REFERENCE_SEPARATION, ramp, ramp)

    decided = search.step(measure.REFERENCE_SEPARATION, deadline, margin)
    whole = search.step(measure.REFERENCE_SEPARATION, deadline)

    assert decided["stop"] == pytest.approx(clock_start + ramp / 2 + deadline + margin)
    assert decided["stop"] < window_stop == whole["stop"]
    assert 10 * PS < margin < 200 * PS
    assert decided["captured"] and whole["captured"]
    assert decided["clock_to_output"] == pytest.approx(whole["clock_to_output"], abs=0.01 * PS)
