import pytest

from anvet import cli
from anvet.corner import Corner, CornerError, parse_corner

CELL = "sg13g2_dfrbp_1"
EARLIER_LIBERTY = "library (earlier) { }\n"
EARLIER_LOG = "earlier run\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells.txt").write_text(f"{CELL}\n")
    characterised = []

    def characterise(paths, corner, cell, out_folder, run_folder, log=print):
        characterised.append((corner, cell))
        for suffix in (".lib", ".json"):
            (out_folder / f"{cell}{suffix}").write_text("made up\n")
        return {"runs": {"delay": 1}, "core_seconds": 1.0, "wall_seconds": 1.0}

    monkeypatch.setattr(cli, "characterise_cell", characterise)
    return characterised


def earlier_result(corner_name):
    liberty = cli.BUILD / "cells" / corner_name / f"{CELL}.lib"
    liberty.parent.mkdir(parents=True)
    liberty.write_text(EARLIER_LIBERTY)
    log = cli.BUILD / "runs" / corner_name / CELL / "ngspice.log"
    log.parent.mkdir(parents=True)
    log.write_text(EARLIER_LOG)
    return liberty, log


def refused(capsys, project, earlier_corner, *words):
    liberty, log = earlier_result(earlier_corner)

    with pytest.raises(SystemExit) as stop:
        cli.main(["corner", *words, "--cells", "cells.txt"])

    assert stop.value.code == 2
    assert project == []
    assert liberty.read_text() == EARLIER_LIBERTY
    assert log.read_text() == EARLIER_LOG
    error = capsys.readouterr().err
    assert "anvet corner: error: argument " in error
    return error


def accepted(capsys, project, *words):
    status = cli.main(["corner", *words, "--cells", "cells.txt"])

    assert status == 0
    [(corner, cell)] = project
    assert cell == CELL
    assert parse_corner(corner.name) == corner
    return corner, capsys.readouterr().out


# refused supplies and temperatures

def test_supply_with_more_than_two_decimals(capsys, project):
    error = refused(capsys, project, "slow_1p23V_25C", "--vdd", "1.234", "--temp", "25")

    assert "argument --vdd: supply 1.234 V has more than two decimals" in error
    assert "The nearest that it can carry are 1.23 V and 1.24 V" in error


def test_temperature_that_is_not_a_whole_degree(capsys, project):
    error = refused(capsys, project, "slow_1p20V_25C", "--vdd", "1.2", "--temp", "25.5")

    assert "argument --temp: temperature 25.5 C is not a whole degree" in error
    assert "The nearest that it can carry are 25 C and 26 C" in error


@pytest.mark.parametrize("vdd", ["0", "-1.2"])
def test_supply_that_is_not_positive(capsys, project, vdd):
    error = refused(capsys, project, "slow_1p20V_25C", "--vdd", vdd, "--temp", "25")

    assert f"argument --vdd: supply {vdd} V is not positive" in error
    assert "The lowest supply that a corner name can carry is 0.01 V" in error


@pytest.mark.parametrize("vdd", ["nan", "inf"])
def test_supply_that_is_not_finite(capsys, project, vdd):
    error = refused(capsys, project, "slow_1p20V_25C", "--vdd", vdd, "--temp", "25")

    assert f"argument --vdd: supply {vdd} is not a finite number of volts" in error


def test_temperature_that_is_not_finite(capsys, project):
    error = refused(capsys, project, "slow_1p20V_25C", "--vdd", "1.2", "--temp", "nan")

    assert "argument --temp: temperature nan is not a finite number of degrees Celsius" in error


def test_temperature_below_absolute_zero(capsys, project):
    error = refused(capsys, project, "slow_1p20V_m273C", "--vdd", "1.2", "--temp", "-300")

    assert "argument --temp: temperature -300 C lies below absolute zero, -273.15 C" in error
    assert "The lowest temperature that a corner name can carry is -273 C" in error


# the limits themselves

def test_absolute_zero_is_refused_as_no_whole_degree(capsys, project):
    error = refused(capsys, project, "slow_1p20V_m273C", "--vdd", "1.2", "--temp", "-273.15")

    assert "argument --temp: temperature -273.15 C is not a whole degree" in error
    assert "The nearest that it can carry is -273 C, as -274 C lies below absolute zero" in error


def test_supply_below_the_lowest_hundredth(capsys, project):
    error = refused(capsys, project, "slow_0p01V_25C", "--vdd", "0.004", "--temp", "25")

    assert "The nearest that it can carry is 0.01 V, as 0.00 V is not positive" in error


@pytest.mark.parametrize(("vdd", "temp", "option", "text"), [
    ("1.2V", "25", "--vdd", "1.2V"), ("", "25", "--vdd", ""), ("1.2", "hot", "--temp", "hot"),
])
def test_garbled_number(capsys, project, vdd, temp, option, text):
    error = refused(capsys, project, "slow_1p20V_25C", "--vdd", vdd, "--temp", temp)

    assert f"argument {option}: " in error
    assert f"{text!r} is not a number" in error


def test_lowest_supply_is_accepted(capsys, project):
    corner, out = accepted(capsys, project, "--vdd", "0.01", "--temp", "25")

    assert corner == Corner("ss", 0.01, 25.0)
    assert corner.name == "slow_0p01V_25C"
    assert "warning" not in out


def test_top_of_the_model_range_is_accepted_without_warning(capsys, project):
    corner, out = accepted(capsys, project, "--vdd", "1.2", "--temp", "125")

    assert corner.name == "slow_1p20V_125C"
    assert "warning" not in out


def test_lowest_temperature_is_accepted_with_its_warning(capsys, project):
    corner, out = accepted(capsys, project, "--vdd", "1.2", "--temp", "-273")

    assert corner == Corner("ss", 1.2, -273.0)
    assert corner.name == "slow_1p20V_m273C"
    assert "warning: corner slow_1p20V_m273C lies outside -40 C to 125 C" in out


def test_supply_and_temperature_round_trip(capsys, project):
    corner, out = accepted(capsys, project, "--vdd", "1.2", "--temp", "-40", "--process", "tt")

    assert corner == Corner("tt", 1.2, -40.0)
    assert corner.name == "typ_1p20V_m40C"
    assert parse_corner("typ_1p20V_m40C") == corner
    assert "warning" not in out


# corner names

@pytest.mark.parametrize(("vdd", "temp"), [
    (1.234, 25.0), (1.2, 25.5), (0.0, 25.0), (-1.2, 25.0), (float("nan"), 25.0), (float("inf"), 25.0),
    (1.2, float("nan")), (1.2, -300.0), (1.2, -273.15),
])
def test_corner_name_refuses_what_it_cannot_carry(vdd, temp):
    with pytest.raises(CornerError):
        Corner("ss", vdd, temp).name


@pytest.mark.parametrize("name", ["slow_0p00V_25C", "slow_1p20V_m274C"])
def test_corner_name_outside_the_limits_is_refused(name):
    with pytest.raises(CornerError):
        parse_corner(name)
