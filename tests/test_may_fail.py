import pytest

from anvet.arcs import TableKey
from anvet import kit
from anvet.benches.flipflop import FlipFlop
from anvet.fixed import constraints
from anvet.setting import run_setting
from anvet.corner import parse_corner
from anvet.spice import RunError

CELL = "sg13g2_dfrbp_2"


@pytest.fixture
def search(tmp_path):
    paths = kit.kit_paths()
    corner = parse_corner("typ_1p20V_25C")
    setting = run_setting(paths, corner, CELL)
    plan = FlipFlop(setting.structure).constraint_plan(TableKey("setup", "rise", "D"), "still", 0.0186e-9, setting.constraint_settle)
    run = constraints.ConstraintSearch(setting, plan, tmp_path)
    run.use_point(0.0186e-9, 0.0186e-9)
    yield run
    run.close()


def test_captured_run_measures_clock_to_output(search):
    result = search.step(2e-9)
    assert result["captured"]
    assert 0.1e-9 < result["clock_to_output"] < 0.5e-9


def test_uncaptured_run_is_a_failing_step(search):
    result = search.step(-1e-9)
    assert not result["captured"]
    assert result["clock_to_output"] is None
    assert not search.passes(-1e-9)


def test_aborted_run_is_an_error(search):
    # a breakpoint halts the transient early, as an aborted run does
    search.session._exchange(["stop when time > 2n"])
    may_fail = "meas tran output_mid when v(q)=0.6 rise=1 td=1n"
    with pytest.raises(RunError, match="before its stop time"):
        search.session.transient(1e-12, 6e-9, [may_fail], may_fail=("output_mid",), temp=25.0)

