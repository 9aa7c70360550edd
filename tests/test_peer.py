import dataclasses
import json
import shutil
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from anvet import cli, kit, liberty, peer
from anvet.setting import setting_from_record

CASES = Path(__file__).parent / "cases" / "peer"
SAMPLES = Path(__file__).parent.parent / "samples"
CELL = "sg13g2_peer_case"
CORNER = "typ_1p20V_25C"

CHARLIB_LOG = """Searching for YAML files in .
Reading configuration found in "charlib.yml"
Running input_capacitance for pin D of cell SG13G2_DFRBP_2
\x1b[1;32m2026-12-21 08:22:08,455\x1b[0m - \x1b[1;34mPySpice.Spice.NgSpice.Shared.NgSpiceShared._send_char\x1b[0m - \
\x1b[1;31mERROR\x1b[0m - Note: Starting dynamic gmin stepping
Traceback (most recent call last):
  File "charlib/characterizer/TestManager.py", line 293, in _run_input_capacitance
    analysis = simulator.ac('dec', 100, f_start, f_stop)
PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed
"""


def tables(name, cell=CELL):
    return peer.library_tables(liberty.read_library(CASES / name), cell, name)


@pytest.fixture(scope="module")
def comparison():
    return peer.compare(tables("anvet.lib"), tables("charlib.lib"))


def row(comparison, pin, timing_type, table):
    found = [r for r in comparison.differences
             if (r.key.pin, r.key.timing_type, r.key.table) == (pin, timing_type, table)]
    assert len(found) == 1
    return found[0]


# matcher
def test_tables_held_by_one_library_are_listed(comparison):
    assert [key.text() for key in comparison.anvet_only] == [
        "Q rising_edge from CLK when SCE cell_rise", "Q clear from RESET_B cell_fall"]
    assert [key.text() for key in comparison.charlib_only] == [
        "Q rising_edge from CLK when !SCE cell_rise", "Q rising_edge from Q cell_rise"]
    assert len(comparison.differences) == 3


def test_cell_name_in_capitals_is_matched():
    assert tables("charlib.lib", "SG13G2_PEER_CASE").keys() == tables("charlib.lib").keys()


# hand calculation at (0.25 ns, 0.035 pF): u = 0.25 between 0.2 and 0.4 ns, v = 0.75 between 0.02 and
# 0.04 pF, so ANVET gives 0.1875 * 0.185 + 0.0625 * 0.300 + 0.5625 * 0.250 + 0.1875 * 0.380 = 0.2653125 ns,
# and CharLib's 0.29184375 ns is 26.53125 ps or 10 % above it
def test_difference_off_the_grid_in_the_last_interval_against_hand_calculation(comparison):
    rise = row(comparison, "Q", "rising_edge", "cell_rise")
    assert rise.worst_ps == pytest.approx(26.53125, abs=1e-9)
    assert rise.worst_pct == pytest.approx(10.0, abs=1e-9)

    # the other points: on the grid -5 ps, off in capacitance 0, off in slew +2 ps
    assert rise.median_ps == pytest.approx(3.5, abs=1e-9)
    assert rise.median_pct == pytest.approx((5.0 + 100 * 2 / 177.5) / 2, abs=1e-9)
    assert (rise.compared, rise.points, rise.note) == (4, 4, "")


def test_constraint_axes_are_matched_by_variable(comparison):
    # CharLib's template puts the related pin's transition first, ANVET's puts it second
    setup = row(comparison, "D", "setup_rising", "rise_constraint")
    assert setup.worst_ps == pytest.approx(-20.0, abs=1e-9)
    assert setup.worst_pct == pytest.approx(-40.0, abs=1e-9)
    assert setup.median_ps == pytest.approx(9.0, abs=1e-9)
    assert setup.median_pct == pytest.approx(10.0, abs=1e-9)


def test_equal_values_are_named_not_simulated_and_outside_points_counted(comparison):
    fall = row(comparison, "Q", "rising_edge", "cell_fall")
    assert "not simulated" in fall.note
    assert "2 CharLib points outside ANVET's grid" in fall.note
    assert (fall.compared, fall.points) == (2, 4)
    assert fall.worst_ps == pytest.approx(90.0, abs=1e-9)
    assert fall.median_ps == pytest.approx(75.0, abs=1e-9)


def test_a_table_with_one_differing_value_is_simulated():
    values = np.array([[0.2, 0.2], [0.2, 0.2000001]])
    table = peer.PeerTable(("input_net_transition", "total_output_net_capacitance"), ([0.1, 0.2], [0.01, 0.02]), values)
    assert "not simulated" not in peer.compare_tables(None, table, table).note


@pytest.mark.parametrize("values, expected", [([2.0, -5.0], -5.0), ([-5.0, 2.0], -5.0),
                                              ([5.0, -2.0], 5.0), ([-2.0, 5.0], 5.0)])
def test_worst_keeps_the_largest_magnitude_in_either_order(values, expected):
    assert peer.worst(values) == expected


def test_worst_first_and_worst_last_in_one_comparison(comparison):
    # the constraint's worst is its first point, the delay's its last
    assert row(comparison, "D", "setup_rising", "rise_constraint").worst_ps < 0
    assert row(comparison, "Q", "rising_edge", "cell_rise").worst_ps > 0


def test_one_axis_table_interpolates_in_its_last_interval():
    table = peer.PeerTable(("input_net_transition",), ([0.1, 0.2, 0.4],), np.array([1.0, 2.0, 5.0]))
    assert table.value_at({"input_net_transition": 0.3}) == pytest.approx(3.5)
    assert table.value_at({"input_net_transition": 0.45}) is None


def test_axes_that_differ_are_not_compared():
    first = peer.PeerTable(("input_net_transition", "total_output_net_capacitance"),
                           ([0.1, 0.2], [0.01, 0.02]), np.ones((2, 2)))
    second = peer.PeerTable(("related_pin_transition", "constrained_pin_transition"),
                            ([0.1, 0.2], [0.1, 0.2]), np.ones((2, 2)))
    difference = peer.compare_tables(None, first, second)
    assert difference.compared == 0 and difference.worst_ps is None
    assert difference.note.startswith("axes differ")


def test_printed_comparison_lists_both_sides(comparison):
    text = peer.comparison_text(comparison)
    assert "| Q | CLK | rising_edge |  | cell_rise | 4 of 4 | 3.1 | +10.0 | 3.5 | +26.5 |  |" in text
    assert "Only in ANVET's library: 2 tables" in text
    assert "Only in CharLib's library: 2 tables" in text


# units
@pytest.mark.parametrize("text, expected", [('"1ns"', 1000.0), ('"1ps"', 1.0), ('"10ps"', 10.0)])
def test_time_units(text, expected):
    library = parse_liberty(f"library (unit_case) {{ time_unit : {text}; }}")
    assert peer.unit_scale(library, "time_unit", peer.TIME_PREFIXES) == expected


@pytest.mark.parametrize("text", ['"1furlong"', '"fast"', '"1.2.3ns"'])
def test_garbled_unit_fails(text):
    library = parse_liberty(f"library (unit_case) {{ time_unit : {text}; }}")
    with pytest.raises(peer.PeerError):
        peer.unit_scale(library, "time_unit", peer.TIME_PREFIXES)


def test_missing_unit_fails():
    with pytest.raises(peer.PeerError, match="no time_unit"):
        peer.unit_scale(parse_liberty("library (unit_case) { }"), "time_unit", peer.TIME_PREFIXES)


def test_table_with_a_missing_template_fails(tmp_path):
    text = (CASES / "charlib.lib").read_text().replace("lu_table_template (setup_template_2x2)",
                                                       "lu_table_template (other_template_2x2)")
    (tmp_path / "charlib.lib").write_text(text)
    with pytest.raises(peer.PeerError, match="setup_template_2x2"):
        peer.library_tables(liberty.read_library(tmp_path / "charlib.lib"), CELL, "charlib.lib")


def test_table_whose_values_miss_a_row_fails(tmp_path):
    text = (CASES / "charlib.lib").read_text().replace('"0.095, 0.175", \\\n            "0.1795, 0.29184375"',
                                                       '"0.095, 0.175"')
    (tmp_path / "charlib.lib").write_text(text)
    with pytest.raises(peer.PeerError, match="shape"):
        peer.library_tables(liberty.read_library(tmp_path / "charlib.lib"), CELL, "charlib.lib")


# CharLib's input
@pytest.mark.parametrize("text, expected", [("(SCE*SCD)+(!SCE*D)", "(SCE&SCD)|(!SCE&D)"), ("A B", "A&B"),
                                            ("!A (B+C)", "!A&(B|C)"), ("IQ", "IQ")])
def test_liberty_expression(text, expected):
    assert peer.liberty_expression(text) == expected


@pytest.mark.parametrize("text", ["A'", "A % B"])
def test_liberty_expression_refuses_what_charlib_cannot_read(text):
    with pytest.raises(peer.PeerError):
        peer.liberty_expression(text)


def committed_setting(cell, corner=CORNER):
    record = json.loads((SAMPLES / "records" / corner / f"{cell}.json").read_text())
    return setting_from_record(kit.kit_paths(), record)


def test_config_of_the_scan_flip_flop():
    setting = committed_setting("sg13g2_sdfrbpq_1")
    config = peer.charlib_config(setting)
    cell = config["cells"]["sg13g2_sdfrbpq_1"]
    assert cell["clock"] == "posedge CLK" and cell["reset"] == "negedge RESET_B" and "set" not in cell
    assert cell["inputs"] == ["D", "SCD", "SCE"] and cell["outputs"] == ["Q"]
    assert cell["functions"] == "Q=((SCE&SCD)|(!SCE&D))"
    defaults = config["settings"]["cell_defaults"]
    assert defaults["slews"] == list(setting.delay_grid[0]) and defaults["loads"] == list(setting.delay_grid[1])
    assert defaults["models"][0].endswith("cornerMOSlv.lib mos_tt") and len(defaults["models"]) == 7
    assert config["settings"]["named_nodes"]["vdd"]["voltage"] == 1.2
    assert config["settings"]["temperature"] == 25.0


def test_config_of_the_flip_flop_with_an_inverted_output_at_the_slow_corner():
    config = peer.charlib_config(committed_setting("sg13g2_dfrbp_2", "slow_0p90V_m40C"))
    assert config["cells"]["sg13g2_dfrbp_2"]["functions"] == "Q=D Q_N=!D"
    assert config["settings"]["cell_defaults"]["models"][0].endswith("cornerMOSlv.lib mos_ss")
    assert config["settings"]["temperature"] == -40.0


def test_config_of_a_latch_is_refused():
    setting = committed_setting("sg13g2_dfrbp_2")
    latch = dataclasses.replace(setting.structure, state=kit.StateGroup("latch", ["IQ", "IQN"], []))
    with pytest.raises(peer.PeerError, match="latch"):
        peer.charlib_config(dataclasses.replace(setting, structure=latch))


def test_config_of_an_ff_group_without_two_state_variables_is_refused():
    setting = committed_setting("sg13g2_dfrbp_2")
    state = dataclasses.replace(setting.structure.state, args=["IQ"])
    garbled = dataclasses.replace(setting.structure, state=state)
    with pytest.raises(peer.PeerError, match="two state variables"):
        peer.charlib_config(dataclasses.replace(setting, structure=garbled))


# CharLib's output
def test_first_error_of_a_charlib_run():
    assert peer.first_error(CHARLIB_LOG) == ("PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed "
                                             "(the first line logged as an error was "
                                             "'Note: Starting dynamic gmin stepping')")


@pytest.mark.parametrize("output, expected", [
    ("Collecting charlib\nERROR: No matching distribution found for charlib==1.0.0\n",
     "ERROR: No matching distribution found for charlib==1.0.0"),
    ("Traceback (most recent call last):\n  File \"x\", line 1\nModuleNotFoundError: No module named 'PySpice'\n",
     "ModuleNotFoundError: No module named 'PySpice'"),
    ("first\nlast\n\n", "last"),
    ("", "it printed nothing"),
])
def test_first_error_of_other_output(output, expected):
    assert peer.first_error(output) == expected


def test_venv_that_cannot_be_made_fails(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(peer.PeerError, match="making"):
        peer.prepare_venv(tmp_path / "file" / "peer-venv")


def fake_run(monkeypatch, tmp_path, liberty_path, status=0, log_text=""):
    log = tmp_path / "charlib.log"
    log.write_text(log_text)
    monkeypatch.setattr(peer, "prepare_venv", lambda folder: tmp_path / "charlib")
    monkeypatch.setattr(peer, "run_charlib", lambda *arguments: peer.PeerRun(liberty_path, log, status, 1, 2.5))


def peer_command(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    shutil.copytree(SAMPLES, tmp_path / "samples")
    status = cli.main(["peer", "charlib", "sg13g2_dfrbp_2"])
    return status, capsys.readouterr().out


def test_garbled_charlib_output_gives_exit_3(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, CASES / "garbled.lib")
    status, out = peer_command(monkeypatch, tmp_path, capsys)
    assert status == peer.NOT_RUN_STATUS
    assert "CharLib did not run: its Liberty cannot be read" in out
    assert "| pin |" not in out


def test_missing_charlib_output_gives_exit_3(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, tmp_path / "results" / "charlib_typ_1p20V_25C.lib")
    status, out = peer_command(monkeypatch, tmp_path, capsys)
    assert status == peer.NOT_RUN_STATUS
    assert "CharLib did not run: it ended with status 0 and wrote no Liberty" in out
    assert "| pin |" not in out


def test_failed_charlib_run_gives_exit_3_with_its_first_error(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, tmp_path / "missing.lib", status=1, log_text=CHARLIB_LOG)
    status, out = peer_command(monkeypatch, tmp_path, capsys)
    assert status == peer.NOT_RUN_STATUS
    assert "CharLib did not run: PySpice.Spice.NgSpice.Shared.NgSpiceCommandError" in out
    assert "1 trial line and used 2.5 CPU seconds" in out


def test_charlib_library_without_the_cell_gives_exit_3(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, CASES / "charlib.lib")
    status, out = peer_command(monkeypatch, tmp_path, capsys)
    assert status == peer.NOT_RUN_STATUS
    assert "CharLib did not run:" in out and "0 cells named sg13g2_dfrbp_2" in out


def test_missing_anvet_library_is_a_usage_error(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["peer", "charlib", "sg13g2_dfrbp_2"]) == 1
    assert "no library of sg13g2_dfrbp_2" in capsys.readouterr().err


def test_only_charlib_is_a_peer(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        cli.main(["peer", "nopeer", "sg13g2_dfrbp_2"])
    assert stop.value.code == 2


def test_point_just_past_the_grid_end_is_outside():
    table = peer.PeerTable(("input_net_transition",), ([0.1, 0.2, 0.4],), np.array([1.0, 2.0, 5.0]))
    span = peer.SAME_INDEX
    assert table.value_at({"input_net_transition": 0.4 + 0.5 * span}) == pytest.approx(5.0)
    assert table.value_at({"input_net_transition": 0.4 + 2 * span}) is None
    assert table.value_at({"input_net_transition": 0.1 - 2 * span}) is None


@pytest.mark.xfail(strict=True, reason="listed miss in the peer report: a table of the configured hold plus the "
                                       "data slew came from no search but is not all equal")
def test_hold_table_of_the_range_end_plus_the_slew_is_named_not_simulated():
    anvet = peer.PeerTable(("constrained_pin_transition", "related_pin_transition"),
                           ([0.1, 0.4], [0.1, 0.4]), np.array([[0.02, 0.03], [0.05, 0.06]]))
    charlib = peer.PeerTable(("related_pin_transition", "constrained_pin_transition"),
                             ([0.1, 0.4], [0.1, 0.4]), np.array([[1.1, 1.1], [1.4, 1.4]]) * 1e3)
    assert "not simulated" in peer.compare_tables(None, anvet, charlib).note


def test_spaces_in_a_when_do_not_part_two_tables(tmp_path):
    text = (CASES / "charlib.lib").read_text().replace('when : "!SCE";', 'when : "! SCE";')
    (tmp_path / "charlib.lib").write_text(text)
    keys = peer.library_tables(liberty.read_library(tmp_path / "charlib.lib"), CELL, "charlib.lib")
    assert {key.when for key in keys} == {"", "!SCE"}
