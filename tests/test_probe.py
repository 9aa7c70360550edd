import resource
import time

import pytest

from anvet import kit
from anvet.corner import parse_corner
from anvet.spice import RunError, Session, cell_deck

CELL = "sg13g2_dfrbp_2"


@pytest.fixture(scope="module")
def paths():
    return kit.kit_paths()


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
