import math

import pytest

from anvet import kit
from anvet.fixed.capacitance import pin_capacitance
from anvet.setting import run_setting
from anvet.corner import parse_corner
from anvet.spice import Session, cell_deck

CELL = "sg13g2_dfrbp_2"
SERIES_OHMS = 100e3
STEP_AT = 2e-9


@pytest.fixture(scope="module")
def paths():
    return kit.kit_paths()


def time_constant_capacitance(paths, corner, folder):
    ports = kit.subckt_ports(paths.netlist, CELL)
    sources = [
        "vclk clk 0 0",
        "vreset_b reset_b 0 pwl(0 0 0.5n 0 0.55n {vdd})",
        f"vstep step 0 pwl(0 0 {STEP_AT:.6e} 0 {STEP_AT + 1e-12:.6e} {{vdd}})",
        f"rseries step d {SERIES_OHMS:.6g}",
    ]
    loads = ["cload_q q 0 1f", "cload_q_n q_n 0 1f"]
    deck = cell_deck(paths, corner, CELL, ports, sources, loads, {}, f"{CELL} time constant at D")
    level = (1 - math.exp(-1)) * corner.vdd
    measure_line = f"meas tran charged when v(d)={level:.6g} rise=1 td={STEP_AT:.6e}"
    with Session(paths, folder, deck, name="time_constant") as session:
        values, _ = session.transient(1e-12, STEP_AT + 2e-9, [measure_line], temp=corner.temp,
                                      maximum_step=2e-12)
    return (values["charged"] - STEP_AT) / SERIES_OHMS


def test_charge_method_agrees_with_time_constant(paths, tmp_path):
    corner = parse_corner("typ_1p20V_25C")
    charge, _ = pin_capacitance(run_setting(paths, corner, CELL), "D", 18.6e-12, tmp_path / "charge")
    second = time_constant_capacitance(paths, corner, tmp_path / "time_constant")
    assert 0.5e-15 < second < 10e-15
    assert abs(charge["rise_capacitance"] - second) <= 0.30 * second

