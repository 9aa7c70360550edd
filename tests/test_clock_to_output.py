from pathlib import Path

import pytest

from anvet import kit
from anvet.benches.flipflop import FlipFlop
from anvet.proof import check, direct
from anvet.setting import run_setting
from anvet.corner import parse_corner
from anvet.spice import Session, cell_deck

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_dfrbp_2"
NS = 1e-9


def plain_clock_to_output(paths, corner, slew, load, folder):
    """CLK to Q rising in one plain transient written outside the delay plan: reset released, D raised 6.5 ns
    before the clock edge."""
    vdd = corner.vdd
    ramp = slew / 0.6
    clock_start = 10 * NS
    sources = [f"vreset_b reset_b 0 pwl(0 0 1n 0 {1 * NS + ramp:.6e} {vdd})",
               f"vd d 0 pwl(0 0 {clock_start - 6.5 * NS:.6e} 0 {clock_start - 6.5 * NS + ramp:.6e} {vdd})",
               f"vclk clk 0 pwl(0 0 {clock_start:.6e} 0 {clock_start + ramp:.6e} {vdd})"]
    loads = [f"cload_q q 0 {load:.6e}", f"cload_q_n q_n 0 {load:.6e}"]
    deck = cell_deck(paths, corner, CELL, kit.subckt_ports(paths.netlist, CELL), sources, loads, {},
                     f"{CELL} clock to output outside the delay plan, {corner.name}")
    measures = [f"meas tran clock when v(clk)={vdd / 2:.6g} rise=1 td={clock_start:.6e}",
                f"meas tran output when v(q)={vdd / 2:.6g} rise=1 td={clock_start:.6e}"]
    with Session(paths, folder, deck, name="hand") as session:
        values, _ = session.transient(1e-12, clock_start + 5 * NS, measures, temp=corner.temp, maximum_step=50e-12)
    return values["output"] - values["clock"]


@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_0p90V_m40C"])
def test_first_clock_to_output_point_matches_a_plain_deck(tmp_path, corner_name):
    paths = kit.kit_paths()
    corner = parse_corner(corner_name)
    table = next(t for t in check.written_tables(ROOT / "samples" / f"anvet_sg13g2_{corner_name}.lib", CELL)
                 if (t.pin, t.timing_type, t.name) == ("Q", "rising_edge", "cell_rise"))
    slew, load = table.index_1[0], table.index_2[0]

    direct = plain_clock_to_output(paths, corner, slew * NS, load * 1e-12, tmp_path)

    # the first slice's data lead of about 0.44 ns made this point 48 ps slow at slow_0p90V_m40C
    assert table.values[0][0] * NS == pytest.approx(direct, abs=1e-12)


def test_checks_own_stimulus_matches_a_plain_deck(tmp_path):
    paths = kit.kit_paths()
    corner = parse_corner("slow_0p90V_m40C")
    structure = kit.read_cell(paths, CELL)
    setting = run_setting(paths, corner, CELL)
    (slew, *_), (load, *_) = setting.delay_grid
    edge = FlipFlop(structure).check_edges()[0]
    spacing = direct.first_spacing(setting.settle)

    found, _, _ = direct.edge_job(setting, edge, [(slew, load)], spacing, tmp_path / "direct")
    plain = plain_clock_to_output(paths, corner, slew * NS, load * 1e-12, tmp_path / "plain")

    assert edge.outputs[0] == ("Q", "CLK", "rise")
    assert found[(slew, load)][("Q", "CLK", "rise")][0] * NS == pytest.approx(plain, abs=1e-12)


SCAN = "sg13g2_sdfrbpq_1"


def plain_scan_clock_to_output(paths, corner, slew, load, enable, other, folder):
    """CLK to Q rising of the scan flip-flop in one plain transient: reset released, SCE held at enable,
    the selected data pin raised 6.5 ns before the clock edge and the other data pin held at other."""
    vdd = corner.vdd
    ramp = slew / 0.6
    clock_start = 10 * NS
    selected, unselected = ("scd", "d") if enable else ("d", "scd")
    sources = [f"vreset_b reset_b 0 pwl(0 0 1n 0 {1 * NS + ramp:.6e} {vdd})",
               f"vsce sce 0 {enable * vdd:.6g}",
               f"v{unselected} {unselected} 0 {other * vdd:.6g}",
               f"v{selected} {selected} 0 pwl(0 0 {clock_start - 6.5 * NS:.6e} 0 "
               f"{clock_start - 6.5 * NS + ramp:.6e} {vdd})",
               f"vclk clk 0 pwl(0 0 {clock_start:.6e} 0 {clock_start + ramp:.6e} {vdd})"]
    deck = cell_deck(paths, corner, SCAN, kit.subckt_ports(paths.netlist, SCAN), sources,
                     [f"cload_q q 0 {load:.6e}"], {}, f"{SCAN} clock to output outside the delay plan, {corner.name}")
    measures = [f"meas tran clock when v(clk)={vdd / 2:.6g} rise=1 td={clock_start:.6e}",
                f"meas tran output when v(q)={vdd / 2:.6g} rise=1 td={clock_start:.6e}"]
    with Session(paths, folder, deck, name="hand") as session:
        values, _ = session.transient(1e-12, clock_start + 5 * NS, measures, temp=corner.temp, maximum_step=50e-12)
    return values["output"] - values["clock"]


def test_conditional_clock_to_output_matches_a_plain_deck_with_its_when_held(tmp_path):
    paths = kit.kit_paths()
    corner = parse_corner("typ_1p20V_25C")
    tables = {t.when: t for t in check.written_tables(ROOT / "samples" / f"anvet_sg13g2_{corner.name}.lib", SCAN)
              if (t.pin, t.related_pin, t.timing_type, t.name) == ("Q", "CLK", "rising_edge", "cell_rise")}
    slew, load = tables["SCE"].index_1[0], tables["SCE"].index_2[0]

    # each when holds for both levels of the data pin that it does not select, and the slower is written
    held = {when: max(plain_scan_clock_to_output(paths, corner, slew * NS, load * 1e-12, enable, other,
                                                 tmp_path / f"{enable}_{other}") for other in (0, 1))
            for when, enable in (("SCE", 1), ("!SCE", 0))}

    # The two conditions give the same clock-to-output within 0.01 ps once the data pins have settled,
    # so no value can show a swapped when. The writer's test compares each when with the kit's instead.
    for when in ("SCE", "!SCE"):
        assert tables[when].values[0][0] * NS == pytest.approx(held[when], abs=1e-12)
    assert tables[None].values[0][0] * NS == pytest.approx(max(held.values()), abs=1e-12)
