from pathlib import Path

import pytest

from anvet import kit
from anvet.benches.base import DISTURB_SHARE, PASS_PUSH_OUT, full_ramp
from anvet.corner import parse_corner
from anvet.proof.check import written_tables
from anvet.spice import cell_deck, parse_measures, run_batch

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_sdfrbpq_1"
NS = 1e-9
PS = 1e-12
BOUND = 3 * PS

# the clock pulse that stores the old value, and how long every edge waits for the one before
FIRST_SLEW = 0.0186 * NS
PULSE_HIGH = 5 * NS
WAIT = 5 * NS

# Issue 42: setup with the pin falling, after every input has rested at its level from the DC operating
# point and one clock pulse has stored the old value. Each row gives the held pins, the constrained and
# clock slews in ns, and Q before and after the tested edges. The samples of runs AK and AL missed the
# first three by 13.4 to 18.7 ps and the typical one by 6.8 ps.
CASES = [
    ("slow_0p90V_m40C", "D", {"SCE": 0, "SCD": 0}, (2.4037, 0.0808), (1, 0)),
    ("slow_0p90V_m40C", "SCD", {"SCE": 1, "D": 0}, (2.4037, 0.0808), (1, 0)),
    ("slow_0p90V_m40C", "SCE", {"D": 1, "SCD": 0}, (2.4556, 2.30), (0, 1)),
    ("typ_1p20V_25C", "SCE", {"D": 1, "SCD": 0}, (2.1963, 2.1963), (0, 1)),
]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9e} {volts:.6g}" for time, volts in points) + ")"


def rested_step(corner, pin, held, slews, separation, folder):
    """One batch run from the DC operating point: a clock pulse, then the pin falling the separation
    before the clock rises. Returns whether Q reached its new value and its clock-to-output."""
    paths = kit.kit_paths()
    structure = kit.read_cell(paths, CELL)
    vdd = corner.vdd
    fast = full_ramp(FIRST_SLEW)
    data_ramp, clock_ramp = (full_ramp(slew * NS) for slew in slews)

    # the clock pulse, then both tested edges no sooner than a wait after its fall
    fall = WAIT + fast + PULSE_HIGH
    earliest = fall + fast + WAIT
    data_mid = max(earliest + data_ramp / 2, earliest + clock_ramp / 2 - separation)
    data_start, clock_start = data_mid - data_ramp / 2, data_mid + separation - clock_ramp / 2
    stop = max(data_start + data_ramp, clock_start + clock_ramp) + 2 * WAIT

    sources = [f"v{name.lower()} {name.lower()} 0 {level * vdd:.6g}" for name, level in {"RESET_B": 1, **held}.items()]
    sources.append(f"v{pin.lower()} {pin.lower()} 0 " + pwl([(0, vdd), (data_start, vdd), (data_start + data_ramp, 0)]))
    clock = [(0, 0), (WAIT, 0), (WAIT + fast, vdd), (fall, vdd), (fall + fast, 0), (clock_start, 0),
             (clock_start + clock_ramp, vdd)]
    sources.append("vclk clk 0 " + pwl(clock))
    loads = [f"cload_{output.name.lower()} {output.name.lower()} 0 1e-15" for output in structure.outputs]
    deck = cell_deck(paths, corner, CELL, structure.ports, sources, loads, {}, f"{CELL} setup of {pin} after rest")

    lines = [f".tran 5e-12 {stop:.9e} 0 50e-12",
             f".meas tran clock_mid when v(clk)={vdd / 2:.6g} rise=1 td={clock_start:.9e}",
             f".meas tran output_mid when v(q)={vdd / 2:.6g} cross=1 td={clock_start:.9e}",
             f".meas tran output_end find v(q) at={stop - 1e-12:.9e}",
             f".meas tran output_before find v(q) at={min(data_start, clock_start):.9e}"]
    head, tail = deck.rsplit(".end", 1)
    output, _ = run_batch(paths, folder, "rested", head + "\n".join(lines) + "\n.end" + tail)
    return parse_measures(output), vdd


def captured(values, vdd, outputs):
    """Whether Q held its old value before the tested edges and holds the new one at the end, and its
    clock-to-output, None where it never crossed half the supply."""
    start, new = outputs
    if abs(values["output_before"] - start * vdd) > DISTURB_SHARE * vdd:
        raise AssertionError(f"the clock pulse left Q at {values['output_before']:.3f} V")
    delay = values["output_mid"] - values["clock_mid"] if "output_mid" in values else None
    return abs(values["output_end"] - new * vdd) < DISTURB_SHARE * vdd, delay


def written(corner_name, pin, slews):
    path = ROOT / "samples" / "cells" / corner_name / f"{CELL}.lib"
    found = [table for table in written_tables(path, CELL)
             if (table.pin, table.related_pin, table.timing_type, table.name, table.when)
             == (pin, "CLK", "setup_rising", "fall_constraint", None)]
    assert len(found) == 1
    return found[0].interpolate(*slews) * NS


@pytest.mark.parametrize(("corner_name", "pin", "held", "slews", "outputs"), CASES,
                         ids=[f"{case[0]}-{case[1]}" for case in CASES])
def test_setup_holds_after_the_inputs_have_rested(tmp_path, corner_name, pin, held, slews, outputs):
    corner = parse_corner(corner_name)
    values, vdd = rested_step(corner, pin, held, slews, 2 * NS, tmp_path / "reference")
    stored, reference = captured(values, vdd, outputs)
    assert stored and reference is not None

    # the written setup may lie no more than the bound below the rested cell's boundary
    at = written(corner_name, pin, slews) + BOUND
    values, _ = rested_step(corner, pin, held, slews, at, tmp_path / "above")
    stored, delay = captured(values, vdd, outputs)
    assert stored and delay is not None and delay <= PASS_PUSH_OUT * reference, (
        f"{pin} setup at {at / PS:.1f} ps: clock-to-output {delay} s against {PASS_PUSH_OUT:g} times {reference} s")
