from dataclasses import replace

import pytest

from anvet.arcs import TableKey
from anvet import kit
from anvet.benches import bench_for
from anvet.benches.base import MeasureError, full_ramp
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
    """The same step as one deck that runs the preparing edges first, as the first slice did, from the
    operating point that .nodeset draws toward the stored state."""
    paths, corner, structure = setting.paths, setting.corner, setting.structure
    tails = {plan.clock: plan.clock_tail, plan.constrained: plan.data_tail}
    sources = [f"v{pin.lower()} {pin.lower()} 0 {wave.pwl(corner.vdd, tails.get(pin))}"
               for pin, wave in plan.waves.items()]
    stored, _ = prepared.settled_state(setting, constraints.tested_sources(replace(plan, waves=plan.stored),
                                                                           corner.vdd),
                                       plan.stored_until, constraints.waiting(plan.stored_until), "stored",
                                       folder / "stored")
    sources.append(prepared.initial_conditions(stored, ".nodeset"))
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
        assert search.runs == 3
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

    state, seconds, runs = constraints.prepared_state(setting, plan, tmp_path)

    assert set(state) == {f"xdut.{node}" for node in kit.internal_nodes(paths.netlist, CELL)} | {"q", "q_n"}

    # setup of a falling D starts from Q at 1
    assert state["q"] == pytest.approx(corner.vdd, abs=0.01)
    assert state["q_n"] == pytest.approx(0.0, abs=0.01)

    # the stored sequence, then the rest with the preparing edges
    assert runs == 2


SCAN = "sg13g2_sdfrbpq_1"


@pytest.fixture(scope="module")
def slow_scan():
    return run_setting(kit.kit_paths(), parse_corner("slow_0p90V_m40C"), SCAN)


def scan_setup_fall(setting):
    return bench_for(setting.structure).constraint_plan(TableKey("setup", "fall", "D"), "still",
                                                       setting.fast_slew * NS, setting.constraint_settle,
                                                       (("SCD", 0), ("SCE", 0)))


def test_operating_point_is_where_a_long_rest_ends(slow_scan, tmp_path):
    plan = scan_setup_fall(slow_scan)

    rested, _, runs = constraints.prepared_state(slow_scan, plan, tmp_path / "operating_point")
    waited, _, waited_runs = constraints.prepared_state(replace(slow_scan, rest=1.0), plan, tmp_path / "transient")
    stored, _ = prepared.settled_state(slow_scan, constraints.tested_sources(replace(plan, waves=plan.stored), 0.9),
                                       plan.stored_until, constraints.waiting(plan.stored_until), "stored",
                                       tmp_path / "stored")

    # a second of rest by transient and the DC point by .nodeset give one state, and Q keeps its 1
    assert (runs, waited_runs) == (2, 3)
    assert rested["q"] == pytest.approx(0.9, abs=0.01)
    assert max(abs(rested[node] - waited[node]) for node in rested) < 2e-3

    # net7 keeps for long the low that the storing clock pulse left on it, and the DC point lifts it
    assert stored["xdut.net7"] < 0.8
    assert rested["xdut.net7"] == pytest.approx(0.871, abs=0.005)


@pytest.mark.parametrize("rest", [0.0, -1.0])
def test_rest_that_is_not_positive_is_refused(slow_scan, tmp_path, rest):
    with pytest.raises(MeasureError, match="rest"):
        constraints.prepared_state(replace(slow_scan, rest=rest), scan_setup_fall(slow_scan), tmp_path)
