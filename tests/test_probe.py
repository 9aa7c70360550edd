import resource
import time

import pytest

from anvet import kit
from anvet.corner import parse_corner
from anvet.spice import (RunError, Session, cell_deck, classify_step, output_errors, parse_measures, probe_check,
                         run_batch)

CELL = "sg13g2_dfrbp_2"


@pytest.fixture(scope="module")
def paths():
    return kit.kit_paths()


# a resistor and capacitor at 125 C whose second measure never finds its crossing
BATCH_DECK = """* batch run check
v1 a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
r1 a b 1k
c1 b 0 1p
btemp tprobe 0 v=temper
.temp 125
.tran 10p 5n
.meas tran anvet_temp avg v(tprobe)
.meas tran late when v(b)=0.5 rise=3
{control}
.end
"""


def hot_deck(paths, corner):
    ports = kit.subckt_ports(paths.netlist, CELL)
    sources = ["vclk clk 0 0", "vd d 0 0", "vreset_b reset_b 0 {vdd}"]
    loads = ["cload_q q 0 1f", "cload_q_n q_n 0 1f"]
    return cell_deck(paths, corner, CELL, ports, sources, loads, {}, f"{CELL} probe at {corner.name}")


def test_probe_reads_requested_celsius(paths, tmp_path):
    corner = parse_corner("slow_1p08V_125C")
    with Session(paths, tmp_path, hot_deck(paths, corner)) as session:
        values, missing = session.transient(10e-12, 0.2e-9, [], temp=corner.temp)
    assert abs(values["anvet_temp"] - 125.0) <= 0.01
    assert missing == []


def test_probe_rejects_a_temperature_just_past_its_tolerance(paths, tmp_path):
    corner = parse_corner("slow_1p08V_125C")
    with Session(paths, tmp_path, hot_deck(paths, corner)) as session:
        with pytest.raises(RunError, match="temperature probe reads"):
            session.transient(10e-12, 0.2e-9, [], temp=125.0 + 0.011)


def test_one_run_uses_one_core(paths, tmp_path):
    corner = parse_corner("typ_1p20V_25C")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    with Session(paths, tmp_path, hot_deck(paths, corner)) as session:
        session.transient(1e-12, 20e-9, [], temp=corner.temp, maximum_step=1e-12)
    wall = time.time() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert wall > 0.5
    assert cpu <= 1.15 * wall


def test_session_cpu_time_matches_the_process_and_stays_after_close(paths, tmp_path):
    corner = parse_corner("typ_1p20V_25C")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = Session(paths, tmp_path, hot_deck(paths, corner))
    started = session.cpu_seconds()
    session.transient(1e-12, 20e-9, [], temp=corner.temp, maximum_step=1e-12)
    during = session.cpu_seconds()
    session.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    whole = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # the run dominates the process, so its share read from /proc is most of what the process took
    assert 0.0 <= started < during == session.cpu_seconds()
    assert during == pytest.approx(whole, rel=0.15)


# temperature probe tolerance

@pytest.mark.parametrize(("probe", "accepted"), [
    (125.0099, True),
    (124.9901, True),
    (125.0101, False),
    (124.9899, False),
])
def test_probe_check_just_past_its_tolerance_either_side(probe, accepted):
    lines = [f"anvet_temp          =  {probe:.6e}\n", "anvet_end           =  1.000000e-09\n"]

    if accepted:
        probe_check({"anvet_temp": probe}, 125.0)
        classify_step(lines, [], (), 1e-9, 125.0)
    else:
        with pytest.raises(RunError, match="temperature probe reads"):
            probe_check({"anvet_temp": probe}, 125.0)
        with pytest.raises(RunError, match="temperature probe reads"):
            classify_step(lines, [], (), 1e-9, 125.0)


# output check

def test_output_check_finds_error_words_and_passes_measures_without_a_value():
    lines = [
        "Error: measure  late  when(WHEN) : out of interval\n",
        " .meas tran late when v(b)=0.5 rise=3 failed!\n",
        "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09\n",
        "Error: RHS \"nowhere + 1\" invalid\n",
        "anvet_temp          =  1.250000e+02\n",
    ]

    assert output_errors(lines) == ["doAnalyses: TRAN:  Timestep too small; time = 2.1e-09",
                                    "Error: RHS \"nowhere + 1\" invalid"]
    assert output_errors(lines[:2] + lines[4:]) == []


# batch run

def test_batch_run_passes_a_measure_without_a_value(paths, tmp_path):
    lines, seconds = run_batch(paths, tmp_path, "clean", BATCH_DECK.format(control=""))

    probe_check(parse_measures(lines), 125.0)
    assert seconds >= 0.0


def test_batch_run_fails_on_an_error_line_although_ngspice_exits_with_status_zero(paths, tmp_path):
    control = ".control\nrun\nlet late = nowhere + 1\n.endc"

    with pytest.raises(RunError, match="exited with status 0: Error: RHS"):
        run_batch(paths, tmp_path, "error_line", BATCH_DECK.format(control=control))


def test_batch_run_fails_on_a_garbled_deck(paths, tmp_path):
    garbled = BATCH_DECK.format(control="").replace("r1 a b 1k", "r1 a b\nq7 b c")

    with pytest.raises(RunError, match="ngspice failed in .*garbled.sp"):
        run_batch(paths, tmp_path, "garbled", garbled)


def test_batch_log_without_its_probe_fails(paths, tmp_path):
    deck = BATCH_DECK.format(control="").replace(".meas tran anvet_temp avg v(tprobe)\n", "")
    lines, _ = run_batch(paths, tmp_path, "no_probe", deck)

    with pytest.raises(RunError, match="probe missing"):
        probe_check(parse_measures(lines), 125.0)
