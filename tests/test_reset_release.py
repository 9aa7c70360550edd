import importlib.util
import json
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from anvet import cli, kit
from anvet.corner import parse_corner
from anvet.proof import reset_release
from anvet.proof.reset_release import RESET_CASE, SCAN_RESET_CASE, STA_LINES, PathError
from anvet.proof.timed_path import parse_sta

NS = 1e-9
TYPICAL = parse_corner("typ_1p20V_25C")
CASES = Path(__file__).parent / "cases" / "path"
TABLES = CASES / "reset_tables.lib"
RECOVERY_INDEX = ((0.0186, 0.10156, 0.26748, 0.51636, 2.5074), (0.0186, 0.06008, 0.14304, 0.51636, 1.263, 2.5074))
REMOVAL_INDEX = ((0.0186, 0.06008, 0.14304, 0.26748), (0.0186, 0.03, 0.06008, 0.14304))
SWAPPED = ("    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n    index_1 ( \\\n"
           "      \"0.0186, 0.10156,")


@pytest.fixture(scope="module")
def paths():
    return kit.kit_paths()


@pytest.fixture(scope="module")
def timed(paths, tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset")
    report = reset_release.run_release(paths, TYPICAL, TABLES, folder)
    return report, folder / "sta"


def edited_copy(source, folder, old, new, name=None):
    text = Path(source).read_text()
    assert text.count(old) == 1, f"{old!r} not once in {source}"
    copy = Path(folder) / (name or Path(source).name)
    copy.write_text(text.replace(old, new))
    return copy


def plane(x, y):
    return 0.12 + 0.31 * x - 0.07 * y + 0.05 * x * y


def test_generated_files_are_current():
    spec = importlib.util.spec_from_file_location("wire", CASES / "wire.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for name, design, load in (("reset_wire.spef", "reset_path", generator.RESET_LOAD),
                               ("scan_reset_wire.spef", "scan_reset_path", generator.SCAN_RESET_LOAD)):
        assert (CASES / name).read_text() == generator.spef_text(design, generator.NET, generator.DRIVER, load,
                                                                 generator.RESISTANCE, generator.CAPACITANCE,
                                                                 generator.SEGMENTS)


# Bilinear interpolation reproduces a function of the form a + b x + c y + d x y exactly, and such a
# table has a different value at every corner of every cell.
@pytest.mark.parametrize("x, y", [(0.3, 0.07), (2.2, 1.9), (0.1, 2.5074), (0.0186, 0.0186), (2.5074, 0.51636)],
                         ids=["inside", "last interval", "end of index_2", "first point", "last row"])
def test_hand_interpolation_on_a_bilinear_table(x, y):
    index_1, index_2 = (0.0186, 0.51636, 1.263, 2.5074), (0.0186, 0.06008, 0.51636, 2.5074)
    values = [[plane(row, column) for column in index_2] for row in index_1]
    corners = [value for row in values for value in row]
    assert len(set(corners)) == len(corners)
    assert reset_release.bilinear(index_1, index_2, values, x, y) == pytest.approx(plane(x, y), abs=1e-15)


def test_hand_interpolation_reads_rows_along_index_1():
    values = [[1.0, 2.0], [3.0, 5.0]]
    assert reset_release.bilinear((0.0, 1.0), (0.0, 1.0), values, 1.0, 0.0) == 3.0
    assert reset_release.bilinear((0.0, 1.0), (0.0, 1.0), values, 0.25, 0.5) == pytest.approx(2.125)


@pytest.mark.parametrize("index_1, x, message", [
    ((0.0186, 0.51636), 0.6, "outside index_1"),
    ((0.0186, 0.51636), 0.01, "outside index_1"),
    ((0.51636, 0.0186), 0.1, "does not rise strictly"),
])
def test_hand_interpolation_refuses_what_it_cannot_interpolate(index_1, x, message):
    with pytest.raises(PathError, match=message):
        reset_release.bilinear(index_1, (0.0, 1.0), [[1.0, 2.0], [3.0, 4.0]], x, 0.5)
    with pytest.raises(PathError, match="does not fit"):
        reset_release.bilinear((0.0, 1.0), (0.0, 1.0), [[1.0, 2.0]], 0.5, 0.5)


def test_tables_take_their_own_index_and_the_template_variables(paths):
    release = reset_release.release_of(paths, RESET_CASE)
    assert (release.capture_pin, release.clock_pin, release.table) == ("u2/RESET_B", "u2/CLK", "rise_constraint")
    unit, tables = reset_release.read_tables(TABLES, RESET_CASE.capture_cell, release)
    assert unit == NS
    assert (tables["recovery"].index_1, tables["recovery"].index_2) == RECOVERY_INDEX
    assert (tables["removal"].template, tables["removal"].index_1, tables["removal"].index_2) == (
        "CONSTRAINT_4x4", *REMOVAL_INDEX)
    for table in tables.values():
        assert table.variables == ("constrained_pin_transition", "related_pin_transition")
        corners = [value for row in table.values for value in row]
        assert len(set(corners)) == len(corners)


def test_requirements_agree_with_hand_values(timed):
    report, _ = timed
    assert report["passes"] is True
    for role, index in (("recovery", RECOVERY_INDEX), ("removal", REMOVAL_INDEX)):
        check = report["checks"][role]
        assert check["agrees"] is True
        assert abs(check["reported_ns"] - check["hand_ns"]) <= check["tolerance_ns"]
        for slew, points in ((check["constrained_slew_ns"], index[0]), (check["related_slew_ns"], index[1])):
            assert all(abs(slew - point) > 1e-3 for point in points)
            assert points[0] < slew < points[-1]

    # the recovery slews fall inside the grid and the removal slews in the last interval of both axes
    recovery, removal = report["checks"]["recovery"], report["checks"]["removal"]
    assert recovery["constrained_slew_ns"] < RECOVERY_INDEX[0][-2] and recovery["related_slew_ns"] < RECOVERY_INDEX[1][-2]
    assert removal["constrained_slew_ns"] > REMOVAL_INDEX[0][-2] and removal["related_slew_ns"] > REMOVAL_INDEX[1][-2]
    assert removal["path_type"] == "min" and recovery["path_type"] == "max"


def test_swapped_template_variables_are_followed(paths, timed, tmp_path):
    library = edited_copy(TABLES, tmp_path, SWAPPED, SWAPPED.replace("constrained_pin", "first").replace(
        "related_pin", "constrained_pin").replace("first", "related_pin"))
    report = reset_release.run_release(paths, TYPICAL, library, tmp_path / "run")
    check = report["checks"]["recovery"]
    assert check["variables"] == ["related_pin_transition", "constrained_pin_transition"]
    assert check["agrees"] is True
    assert abs(check["hand_ns"] - timed[0]["checks"]["recovery"]["hand_ns"]) > 1e-3


def without_removal(folder):
    # the removal group is the last group of the file
    text = TABLES.read_text()
    start = text.index("      timing () {\n        related_pin : \"CLK\";\n        timing_type : removal_rising;")
    library = Path(folder) / "reset_tables.lib"
    library.write_text(text[:start] + "    }\n  }\n}\n")
    assert "removal_rising" not in library.read_text()
    return library


def test_library_without_the_removal_group_fails_naming_it(paths, tmp_path):
    library = without_removal(tmp_path)
    with pytest.raises(PathError, match="0 removal_rising groups related to CLK"):
        reset_release.run_release(paths, TYPICAL, library, tmp_path / "run")


def test_sta_without_a_removal_check_fails(paths, monkeypatch, tmp_path):
    # the hand reads the case's tables while sta reads a copy without the removal group
    library = without_removal(tmp_path)
    reading = reset_release.read_tables
    monkeypatch.setattr(reset_release, "read_tables", lambda path, cell, release: reading(TABLES, cell, release))
    with pytest.raises(PathError, match="0 min paths in the asynchronous group"):
        reset_release.run_release(paths, TYPICAL, library, tmp_path / "run")


def test_requirement_that_differs_from_the_table_fails(monkeypatch, tmp_path, capsys):
    # sta reads the case's tables while the hand reads a copy in which two recovery values moved by 10 fs
    moved = edited_copy(TABLES, tmp_path, '"0.1426, 0.1339, 0.1184,', '"0.1426, 0.13391, 0.11841,')
    reading = reset_release.read_tables
    monkeypatch.setattr(reset_release, "read_tables", lambda path, cell, release: reading(moved, cell, release))
    status = reset_release.main(["--corner", "typ_1p20V_25C", "--liberty", str(TABLES), "--out", str(tmp_path)])
    assert status == 1
    assert "misses in recovery" in capsys.readouterr().out
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["passes"] is False
    assert report["checks"]["recovery"]["agrees"] is False
    assert report["checks"]["removal"]["agrees"] is True


def sta_output(timed):
    return (timed[1] / "release.log").read_text()


@pytest.mark.parametrize("old, new", [
    ("requirement recovery ", "requirement recovery 0.15 ns "),
    ("slack removal ", "slack removal\n"),
    ("slew recovery u2/CLK rise ", "slew recovery u2/CLK up "),
    ("check removal min", "check removal"),
    ("wire_capacitance q1 ", "Warning 1647: reset_wire.spef line 20, pin u2:X not found. "),
    ("arrival removal u1/Q ", "arrival removal u1/Q nan "),
])
def test_garbled_sta_line_fails(timed, old, new):
    output = sta_output(timed)
    assert output.count(old) == 1
    with pytest.raises(PathError):
        parse_sta(output.replace(old, new), STA_LINES)


@pytest.mark.parametrize("line, message", [
    ("check removal min", "no removal check on the min path"),
    ("check recovery max", "no recovery check on the max path"),
    ("requirement removal", "no requirement removal"),
    ("slack recovery", "no slack recovery"),
    ("slew removal u2/RESET_B", "no slew removal u2/RESET_B rise"),
    ("slew recovery u2/CLK", "no slew recovery u2/CLK rise"),
    ("arrival recovery u1/Q", "runs through u2/RESET_B"),
])
def test_missing_sta_line_fails(paths, timed, line, message):
    output = "".join(kept for kept in sta_output(timed).splitlines(keepends=True) if not kept.startswith(line))
    found = parse_sta(output, STA_LINES)
    reports = {role: reset_release.read_report(timed[1] / f"{role}.rpt", role, min_max)
               for role, min_max in reset_release.CHECKS.items()}
    release = reset_release.release_of(paths, RESET_CASE)
    with pytest.raises(PathError, match=message):
        for role in reset_release.CHECKS:
            reset_release.sta_check(found, reports, RESET_CASE, release, role)


@pytest.mark.parametrize("role, old, new, message", [
    ("recovery", "library recovery time", "", "no library time line"),
    ("removal", "library removal time", "library hold time", "library hold time"),
    ("removal", "slack (MET)", "slack", "no slack line"),
    ("recovery", "Path Group: asynchronous", "Path Group: clk", "path group clk"),
    ("removal", "Path Type: min", "Path Type: max", "path type max"),
    ("recovery", "(recovery check against", "(setup check against", "setup check"),
])
def test_garbled_or_missing_report_line_fails(timed, tmp_path, role, old, new, message):
    report = edited_copy(timed[1] / f"{role}.rpt", tmp_path, old, new)
    with pytest.raises(PathError, match=re.escape(message)):
        reset_release.read_report(report, role, reset_release.CHECKS[role])


def test_missing_report_fails(tmp_path):
    with pytest.raises(PathError, match="no removal report"):
        reset_release.read_report(tmp_path / "removal.rpt", "removal", "min")


def test_report_that_differs_from_sta_fails(paths, timed, tmp_path):
    found = parse_sta(sta_output(timed), STA_LINES)
    recovery = tmp_path / "recovery.rpt"
    recovery.write_text(re.sub(r"(\S+)(\s+\S+\s+library recovery time)",
                               lambda match: f"{float(match.group(1)) - 2e-6:.6f}{match.group(2)}",
                               (timed[1] / "recovery.rpt").read_text()))
    reports = {"recovery": reset_release.read_report(recovery, "recovery", "max")}
    release = reset_release.release_of(paths, RESET_CASE)
    with pytest.raises(PathError, match="the recovery report prints a requirement"):
        reset_release.sta_check(found, reports, RESET_CASE, release, "recovery")


def test_garbled_line_from_sta_fails(monkeypatch, tmp_path):
    script = tmp_path / "garbled.tcl"
    script.write_text('puts "requirement recovery 0.147 ns"\n')
    monkeypatch.setattr(reset_release, "STA_SCRIPT", script)
    with pytest.raises(PathError, match="does not parse"):
        reset_release.time_release(TABLES, reset_release.stimulus_for(TYPICAL), RESET_CASE, tmp_path / "sta")


def test_scan_case_releases_the_scan_flip_flop(paths):
    release = reset_release.release_of(paths, SCAN_RESET_CASE)
    reset_release.check_netlist(SCAN_RESET_CASE, release)
    assert (release.capture_pin, release.timing_types) == (
        "u2/RESET_B", {"recovery": "recovery_rising", "removal": "removal_rising"})


@pytest.mark.parametrize("old, new, message", [
    (".RESET_B(q1)", ".RESET_B(1'b1)", "connects u2/RESET_B to 1'b1"),
    ("sg13g2_dfrbp_2 u2", "sg13g2_sdfrbpq_1 u2", "not a sg13g2_dfrbp_2"),
    (".Q(q1)", ".Q()", "does not drive q1"),
])
def test_netlist_that_does_not_release_u2_fails(paths, tmp_path, old, new, message):
    case = replace(RESET_CASE, verilog=edited_copy(RESET_CASE.verilog, tmp_path, old, new))
    with pytest.raises(PathError, match=re.escape(message)):
        reset_release.check_netlist(case, reset_release.release_of(paths, case))


def test_missing_liberty_exits_1_without_a_report(tmp_path, capsys):
    status = reset_release.main(["--corner", "typ_1p20V_25C", "--liberty", str(tmp_path / "absent.lib"),
                                 "--out", str(tmp_path / "out")])
    assert status == 1
    assert "could not run" in capsys.readouterr().err
    assert not (tmp_path / "out" / "report.json").exists()


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(PathError, match="not found on PATH"):
        reset_release.time_release(TABLES, reset_release.stimulus_for(TYPICAL), RESET_CASE, tmp_path)


@pytest.mark.parametrize("argv", [
    ["reset"],
    ["reset", "--corner", "typ_1p20V_25C"],
    ["reset", "--corner", "typ_1p20V_25C", "--liberty", str(TABLES), "--case", "latch"],
])
def test_usage_errors_exit_2(argv, capsys):
    assert cli.main(argv) == 2
    assert "usage: anvet reset" in capsys.readouterr().err


def test_gate_passes_on_the_case_tables(tmp_path, capsys):
    status = cli.main(["reset", "--corner", "typ_1p20V_25C", "--liberty", str(TABLES), "--out", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 0, output.out + output.err
    assert [line.split(":")[0] for line in output.out.splitlines()[:2]] == ["recovery", "removal"]
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["passes"] is True
    assert (tmp_path / "sta" / "recovery.rpt").is_file() and (tmp_path / "sta" / "removal.rpt").is_file()
