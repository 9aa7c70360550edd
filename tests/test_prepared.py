import pytest

from anvet.arcs import TableKey
from anvet import kit
from anvet.benches.base import full_ramp
from anvet.benches.flipflop import FlipFlop
from anvet.fixed import constraints, prepared
from anvet.setting import run_setting
from anvet.corner import parse_corner
from anvet.spice import Session, cell_deck

CELL = "sg13g2_dfrbp_2"
NS = 1e-9


@pytest.fixture(scope="module")
def setting():
    return run_setting(kit.kit_paths(), parse_corner("typ_1p20V_25C"), CELL)


def step_with_preparing_edges(setting, plan, separation, slews, folder):
    """The same step as one deck that runs the preparing edges first, as the first slice did."""
    paths, corner, structure = setting.paths, setting.corner, setting.structure
    tails = {plan.clock: plan.clock_tail, plan.constrained: plan.data_tail}
    sources = [f"v{pin.lower()} {pin.lower()} 0 {wave.pwl(corner.vdd, tails.get(pin))}"
               for pin, wave in plan.waves.items()]
    ramps = [full_ramp(slew) for slew in slews]
    clock_start, data_start, stop = constraints.separation_times(plan, separation, *ramps)
    params = {"load": 1e-15, "tc": clock_start, "td": data_start, "rc": ramps[1], "rd": ramps[0]}
    deck = cell_deck(paths, corner, structure.name, structure.ports, sources, prepared.loads_for(structure),
                     params, "preparing edges in the same deck")
    vdd = corner.vdd
    measures = [f"meas tran clock_mid when v(clk)={vdd / 2:.6g} cross=1 td={clock_start:.6e}",
                f"meas tran output_mid when v(q)={vdd / 2:.6g} fall=1 td={clock_start:.6e}"]
    with Session(paths, folder, deck, name="whole") as session:
        values, _ = session.transient(5e-12, stop, measures, temp=corner.temp, maximum_step=prepared.MAXIMUM_STEP)
    return values["output_mid"] - values["clock_mid"]


def test_prepared_state_gives_the_step_of_the_whole_deck(setting, tmp_path):
    # hold with Q switching needs a clock pulse to prepare, the longest preparation of all
    plan = FlipFlop(setting.structure).constraint_plan(TableKey("hold", "rise", "D"), "capture", 0.0186 * NS,
                                                       setting.constraint_settle)
    slews = (0.51636 * NS, 1.263 * NS)
    separation = -0.1 * NS

    search = constraints.ConstraintSearch(setting, plan, tmp_path / "prepared")
    try:
        search.use_point(*slews)
        prepared = search.step(separation)["clock_to_output"]
        assert search.runs == 2
    finally:
        search.close()
    whole = step_with_preparing_edges(setting, plan, separation, slews, tmp_path / "whole")

    # near its hold the output switches late, so a lost or wrong state would move it by far more
    assert 0.3 * NS < whole < 0.7 * NS
    assert prepared == pytest.approx(whole, abs=0.5e-12)


def test_prepared_deck_holds_every_net_of_the_cell(setting, tmp_path):
    paths, corner = setting.paths, setting.corner
    plan = FlipFlop(setting.structure).constraint_plan(TableKey("setup", "fall", "D"), "still", 0.0186 * NS,
                                                       setting.constraint_settle)

    state, seconds = constraints.prepared_state(setting, plan, tmp_path)

    assert set(state) == {f"xdut.{node}" for node in kit.internal_nodes(paths.netlist, CELL)} | {"q", "q_n"}

    # setup of a falling D starts from Q at 1
    assert state["q"] == pytest.approx(corner.vdd, abs=0.01)
    assert state["q_n"] == pytest.approx(0.0, abs=0.01)
