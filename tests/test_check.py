import json
import shutil
from pathlib import Path

import pytest

from anvet import kit
from anvet.arcs import TABLE_PARTS
from anvet.benches import bench_for
from anvet.fixed.constraints import PointResult
from anvet.proof import check
from anvet.setting import run_setting
from anvet.corner import parse_corner

ROOT = Path(__file__).resolve().parents[1]
# the first slice's library, on the kit's 4 by 4 constraint grid, with recovery and removal of run AM
SAMPLE = ROOT / "tests" / "cases" / "check" / "sg13g2_dfrbp_2.lib"
CELL = "sg13g2_dfrbp_2"
CORNER = parse_corner("typ_1p20V_25C")
START = [0.0186, 0.51636, 1.263, 2.5074]
PS = 1e-3

# every corner of this table differs, so a wrong cell or a swapped axis shows
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 6.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [6.0, 10.0, 17.0]]


def table(index_1=INDEX_1, index_2=INDEX_2, values=VALUES, name="rise_constraint"):
    return check.WrittenTable("D", "CLK", "setup_rising", name, index_1, index_2, values)


@pytest.fixture
def cell_folder(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(SAMPLE, folder / f"{CELL}.lib")
    record = {"cell": CELL, "corner": CORNER.name, "constraint_tables": {name: {"start_grid": [START, START], "tested": [[0.1679, 0.2926]]}
                                    for name in ("D_setup_rise", "D_setup_fall", "D_hold_rise", "D_hold_fall",
                                                 "RESET_B_recovery_rise", "RESET_B_removal_rise")},
              "delay_tested": [[0.0420, 0.00414]], "floating": {}}
    (folder / f"{CELL}.json").write_text(json.dumps(record))
    return folder


class Direct:
    """Stands in for the direct runs: each answers the written table's value plus a chosen offset."""

    def __init__(self, library, offsets=None, drop=None, forced=None):
        self.tables = {(t.pin, t.related_pin, t.timing_type, t.name): t for t in check.written_tables(library, CELL)}
        self.offsets = offsets or {}
        self.drop = drop
        self.forced = forced or {}
        self.forced_jobs = []

    def value(self, key, x, y):
        written = self.tables[key].interpolate(x, y)
        offset = self.offsets.get(key, 0.0)
        return offset(written) if callable(offset) else written + offset

    def __call__(self, setting, run_folder, delay_points, jobs, forced_jobs=()):
        delays = {}
        for x, y in delay_points:
            measured = {}
            for (pin, related, timing_type, name), written in self.tables.items():
                edge, part = TABLE_PARTS[name]
                if part is None or (pin, related, timing_type) == self.drop:
                    continue
                pair = list(measured.get((pin, related, edge), (None, None)))
                pair[part] = self.value((pin, related, timing_type, name), x, y)
                measured[(pin, related, edge)] = tuple(pair)
            delays[(x, y)] = measured
        results = []
        for arguments in jobs:
            _, table, x, y, _, _ = arguments
            timing_type = f"{table.search}_rising"
            results.append(PointResult(self.value((table.pin, "CLK", timing_type, f"{table.edge}_constraint"), x, y),
                                       searches=1, transients=5))

        # a forced step passes unless its table names a boundary above the written value and the bound
        forced = []
        self.forced_jobs = list(forced_jobs)
        for _, table, x, y, written, _, ends in forced_jobs:
            above = self.forced.get(table.name, 0.0)
            rows = [{"side": label, "net": net, "end": end, "variant": variant, "volts": value,
                     "at_ns": written + 3 * PS, "passed": above <= 3 * PS}
                    for label, net, end, volts in ends for variant, value in volts.items()]
            forced.append((rows, len(rows)))

        # every direct edge answers every arc, so the slowest over them is the written value
        edges = bench_for(setting.structure).check_edges()
        return [delays] * len(edges), len(delay_points), results, forced


def run_check(monkeypatch, cell_folder, tmp_path, direct, seed=check.GATE_SEED):
    monkeypatch.setattr(check, "direct_runs", direct)
    return check.check_cell(kit.kit_paths(), CORNER, CELL, cell_folder, tmp_path / "runs", seed)


# the whole check on the committed sample

def test_tables_equal_to_their_runs_pass(monkeypatch, cell_folder, tmp_path):
    report = run_check(monkeypatch, cell_folder, tmp_path, Direct(cell_folder / f"{CELL}.lib"))

    assert report["passed"]
    assert {t["kind"] for t in report["tables"]} == {"delay", "transition", "setup", "hold", "recovery", "removal"}
    assert len(report["tables"]) == 12 + 6


DELAY_KEY = ("Q", "CLK", "rising_edge", "cell_rise")
SETUP_KEY = ("D", "CLK", "setup_rising", "rise_constraint")


@pytest.mark.parametrize(("key", "offset", "passed"), [
    pytest.param(DELAY_KEY, lambda written: written / 1.0501, False, id="delay just past 5%"),
    pytest.param(DELAY_KEY, lambda written: written / 1.0499, True, id="delay just inside 5%"),
    pytest.param(SETUP_KEY, 3.01 * PS, False, id="setup just past 3 ps"),
    pytest.param(SETUP_KEY, -2.99 * PS, True, id="setup just inside 3 ps"),
    pytest.param(("D", "CLK", "hold_rising", "fall_constraint"), -3.01 * PS, False, id="hold just past 3 ps"),
    pytest.param(("RESET_B", "CLK", "recovery_rising", "rise_constraint"), 3.01 * PS, False,
                 id="recovery just past 3 ps"),
    pytest.param(("RESET_B", "CLK", "removal_rising", "rise_constraint"), -3.01 * PS, False,
                 id="removal just past 3 ps"),
    pytest.param(("RESET_B", "CLK", "removal_rising", "rise_constraint"), 2.99 * PS, True,
                 id="removal just inside 3 ps"),
])
def test_bounds_of_the_check(monkeypatch, cell_folder, tmp_path, key, offset, passed):
    direct = Direct(cell_folder / f"{CELL}.lib", {key: offset})

    report = run_check(monkeypatch, cell_folder, tmp_path, direct)

    assert report["passed"] is passed
    missed = [t["table"] for t in report["tables"] if not t["passed"]]
    assert missed == ([] if passed else [f"{key[0]} {key[2]} from {key[1]} {key[3]}"])


def studied(cell_folder, table_name):
    """The run record with one kept net in one table, net5 at 0.1 V and 0.4 V."""
    path = cell_folder / f"{CELL}.json"
    record = json.loads(path.read_text())
    nets = {"net5": {"idle": 0.1, "other": 0.4, "pin": "D", "pins": ["D"], "shift_ps": 4.0}}
    record["floating"] = {table_name: {"": {"setup": {"boundary_ns": 0.1, "nets": nets, "kept": ["net5"]}}}}
    path.write_text(json.dumps(record))


@pytest.mark.parametrize(("above", "passed"), [(3.01 * PS, False), (2.99 * PS, True)])
def test_forced_step_just_past_the_bound(monkeypatch, cell_folder, tmp_path, above, passed):
    studied(cell_folder, "D_setup_rise")
    direct = Direct(cell_folder / f"{CELL}.lib", forced={"D_setup_rise": above})

    report = run_check(monkeypatch, cell_folder, tmp_path, direct)

    # four points, each with a step at both ends of the one kept net
    assert len(direct.forced_jobs) == 4
    assert report["passed"] is passed
    missed = [t["table"] for t in report["tables"] if not t["passed"]]
    assert missed == ([] if passed else ["D setup_rising from CLK rise_constraint"])
    rows = [row for t in report["tables"] for row in t["points"] if "forced_steps" in row]
    assert len(rows) == 4
    assert {(step["end"], step["volts"]) for step in rows[0]["forced_steps"]} == {("idle", 0.1), ("other", 0.4)}


def test_record_without_a_history_study_fails(monkeypatch, cell_folder, tmp_path):
    path = cell_folder / f"{CELL}.json"
    record = json.loads(path.read_text())
    del record["floating"]
    path.write_text(json.dumps(record))

    with pytest.raises(check.CheckError, match="no history study"):
        run_check(monkeypatch, cell_folder, tmp_path, Direct(cell_folder / f"{CELL}.lib"))


def test_garbled_history_study_fails(monkeypatch, cell_folder, tmp_path):
    studied(cell_folder, "D_setup_rise")
    path = cell_folder / f"{CELL}.json"
    record = json.loads(path.read_text())
    del record["floating"]["D_setup_rise"][""]["setup"]["nets"]["net5"]["other"]
    path.write_text(json.dumps(record))

    with pytest.raises(check.CheckError, match="history study cannot be read"):
        run_check(monkeypatch, cell_folder, tmp_path, Direct(cell_folder / f"{CELL}.lib"))


def test_transition_just_past_two_picoseconds(monkeypatch, cell_folder, tmp_path):
    # Q's rise transition at the first loads lies near 40 ps, where 2 ps is more than 5%
    key = ("Q", "CLK", "rising_edge", "rise_transition")
    report = run_check(monkeypatch, cell_folder, tmp_path,
                       Direct(cell_folder / f"{CELL}.lib", {key: -2.01 * PS}))

    missed = [t for t in report["tables"] if not t["passed"]]
    assert [t["table"] for t in missed] == ["Q rising_edge from CLK rise_transition"]
    assert any(row["bound_ns"] == pytest.approx(2 * PS) and not row["passed"] for row in missed[0]["points"])


def test_missing_table_fails(monkeypatch, cell_folder, tmp_path):
    path = cell_folder / f"{CELL}.lib"
    text = path.read_text()
    start = text.index("        fall_constraint (CONSTRAINT_4x4) {")
    end = text.index("        }\n", start) + len("        }\n")
    path.write_text(text[:start] + text[end:])

    with pytest.raises(check.CheckError, match="lacks 1 tables"):
        run_check(monkeypatch, cell_folder, tmp_path, Direct(SAMPLE))


def test_garbled_table_fails(monkeypatch, cell_folder, tmp_path):
    path = cell_folder / f"{CELL}.lib"
    text = path.read_text().replace('"0.116699, 0.0459961, 0.00595703, -0.0357747", \\\n', "", 1)
    assert text != SAMPLE.read_text()
    path.write_text(text)

    with pytest.raises(check.CheckError):
        run_check(monkeypatch, cell_folder, tmp_path, Direct(SAMPLE))


def test_missing_direct_run_fails(monkeypatch, cell_folder, tmp_path):
    direct = Direct(cell_folder / f"{CELL}.lib", drop=("Q_N", "RESET_B", "preset"))

    with pytest.raises(check.CheckError, match="did not measure"):
        run_check(monkeypatch, cell_folder, tmp_path, direct)


@pytest.mark.parametrize("missing", [f"{CELL}.lib", f"{CELL}.json"])
def test_missing_input_fails(monkeypatch, cell_folder, tmp_path, missing):
    (cell_folder / missing).unlink()

    with pytest.raises(check.CheckError, match="not found"):
        run_check(monkeypatch, cell_folder, tmp_path, Direct(SAMPLE))


def test_garbled_run_record_fails(monkeypatch, cell_folder, tmp_path):
    (cell_folder / f"{CELL}.json").write_text("{\"runs\": ")

    with pytest.raises(check.CheckError, match="not a run record"):
        run_check(monkeypatch, cell_folder, tmp_path, Direct(SAMPLE))


@pytest.mark.parametrize(("field", "value", "words"), [
    pytest.param("corner", "slow_0p90V_m40C", "run record of sg13g2_dfrbp_2 at slow_0p90V_m40C", id="other corner"),
    pytest.param("cell", "sg13g2_dfrbp_1", "run record of sg13g2_dfrbp_1 at typ_1p20V_25C", id="other cell"),
    pytest.param("setting", "settle", "written with other settle than the kit gives", id="other settling time"),
])
def test_record_of_another_run_fails(monkeypatch, cell_folder, tmp_path, field, value, words):
    path = cell_folder / f"{CELL}.json"
    if field == "setting":
        value = dict(run_setting(kit.kit_paths(), CORNER, CELL).record(), settle=1e-9)
    path.write_text(json.dumps(dict(json.loads(path.read_text()), **{field: value})))

    with pytest.raises(check.CheckError, match=words):
        run_check(monkeypatch, cell_folder, tmp_path, Direct(SAMPLE))


def test_other_seed_draws_other_points(monkeypatch, cell_folder, tmp_path):
    gate = run_check(monkeypatch, cell_folder, tmp_path, Direct(cell_folder / f"{CELL}.lib"))
    score = run_check(monkeypatch, cell_folder, tmp_path, Direct(cell_folder / f"{CELL}.lib"), seed=7)

    assert gate["tables"][0]["points"] != score["tables"][0]["points"]
    again = run_check(monkeypatch, cell_folder, tmp_path, Direct(cell_folder / f"{CELL}.lib"))
    assert again["tables"] == gate["tables"]


# point lists

def test_points_cover_the_last_intervals_and_an_inner_cell():
    points = check.check_points(INDEX_1, INDEX_2, 4, 1, "made-up")

    def cell(point):
        return (sum(point[0] > x for x in INDEX_1[1:-1]), sum(point[1] > y for y in INDEX_2[1:-1]))

    cells = [cell(point) for point in points]
    assert cells[0] == (1, 1)
    assert cells[1][0] == 1 and cells[1][1] == 0
    assert cells[2][0] == 0 and cells[2][1] == 1
    assert cells[3] == (0, 0)
    for x, y in points:
        assert x not in INDEX_1 and y not in INDEX_2


def test_points_avoid_the_refinement_tests():
    first = check.check_points(INDEX_1, INDEX_2, 4, 1, "made-up")

    moved = check.check_points(INDEX_1, INDEX_2, 4, 1, "made-up", avoid=[first[0]])

    assert moved[0] != first[0]
    assert first[0] not in moved


def test_points_of_a_table_with_one_interval_on_an_axis():
    points = check.check_points([0.0, 1.0], INDEX_2, 3, 1, "made-up")

    assert len(points) == 3
    assert all(0.0 < x < 1.0 for x, _ in points)


def test_points_of_a_garbled_grid_fail():
    with pytest.raises(check.CheckError):
        check.check_points([0.5], INDEX_2, 4, 1, "made-up")


# judging a table

def test_worst_point_either_order():
    written = table()
    small, large = (0.5, 0.5), (2.0, 3.0)

    for points in ([small, large], [large, small]):
        measured = [written.interpolate(*p) + (0.001 if p == small else 0.0025) for p in points]
        report = check.judge(written, points, measured, check.constraint_bound, "setup")
        assert report["worst"]["point"] == list(large)
        assert report["passed"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_a_kind_is_the_largest_share_of_its_bound(order):
    # 3 ps of a 60 ps bound is a smaller share than 2.5 ps of a 2 ps bound
    large = {"table": "cell_rise", "kind": "delay", "worst": {"error_ns": 0.003, "bound_ns": 0.060}}
    tight = {"table": "cell_fall", "kind": "delay", "worst": {"error_ns": 0.0025, "bound_ns": 0.002}}
    tables = [large, tight] if order == 0 else [tight, large]

    worst = check.worst_by_kind({"tables": tables})

    assert worst["delay"]["table"] == "cell_fall"


def test_larger_of_five_percent_and_two_picoseconds_either_order():
    written = table(values=[[0.03, 0.03, 0.03], [0.03, 0.03, 0.03], [0.10, 0.10, 0.10]], name="cell_rise")
    short, long = (0.5, 1.0), (2.9, 1.0)

    for points in ([short, long], [long, short]):
        values = [written.interpolate(*p) for p in points]
        report = check.judge(written, points, values, check.delay_bound, "delay")
        bounds = {tuple(row["point"]): row["bound_ns"] for row in report["points"]}
        assert bounds[short] == pytest.approx(2 * PS)
        assert bounds[long] == pytest.approx(0.05 * written.interpolate(*long))


def test_interpolation_off_the_grid_and_in_the_last_interval():
    # u = 0.5, v = 0.25 in the first cell: 0.375 * 1 + 0.375 * 3 + 0.125 * 2 + 0.125 * 5
    assert table().interpolate(0.5, 0.5) == pytest.approx(2.375)
    # u = 0.5, v = 0.25 in the last cell: 0.375 * 5 + 0.375 * 10 + 0.125 * 9 + 0.125 * 17
    assert table().interpolate(2.0, 3.0) == pytest.approx(8.875)


def test_starting_table_is_read_from_the_refined_one():
    refined = table()

    start = check.starting_table(refined, [[0.0, 3.0], [0.0, 6.0]])

    assert start.values == [[1.0, 4.0], [6.0, 17.0]]
    # u = 0.5, v = 0.5: (1 + 4 + 6 + 17) / 4
    assert start.interpolate(1.5, 3.0) == pytest.approx(7.0)


def test_starting_value_missing_from_the_refined_grid_fails():
    with pytest.raises(check.CheckError, match="not in the written grid"):
        check.starting_table(table(), [[0.0, 2.0], [0.0, 6.0]])


# verdicts read by merge

def write_report(folder, library, **changes):
    report = {"passed": True, "sha256": check.library_digest(library), "seed": check.GATE_SEED}
    report.update(changes)
    (folder / f"{CELL}.json").write_text(json.dumps(report))


@pytest.mark.parametrize(("changes", "passed", "reason"), [
    pytest.param({}, True, "passed", id="passed"),
    pytest.param({"passed": False}, False, "missed", id="missed"),
    pytest.param({"sha256": "0" * 64}, False, "another version", id="stale"),
    pytest.param({"seed": 7}, False, "score", id="score"),
])
def test_verdict(tmp_path, changes, passed, reason):
    library = tmp_path / f"{CELL}.lib"
    shutil.copy(SAMPLE, library)
    write_report(tmp_path, library, **changes)

    found, why = check.passed_check(tmp_path, CELL, library)

    assert found is passed
    assert reason in why


def test_verdict_of_an_unchecked_or_garbled_report(tmp_path):
    library = tmp_path / f"{CELL}.lib"
    shutil.copy(SAMPLE, library)
    assert check.passed_check(tmp_path, CELL, library) == (False, "not checked")

    (tmp_path / f"{CELL}.json").write_text("[1, 2")
    found, why = check.passed_check(tmp_path, CELL, library)
    assert not found and "cannot be read" in why


# side states of the run record

def test_side_state_label_read_back():
    assert check.side_key("D=1 SCD=0") == (("D", 1), ("SCD", 0))


def test_history_of_the_record_becomes_the_checks_own_sequence():
    assert check.side_key("D=1 SCD=0 history=SCE") == (("D", 1), ("SCD", 0), ("history", "own-SCE"))
    assert check.side_key("history=RESET_B") == (("history", "own-RESET_B"),)


@pytest.mark.parametrize("label", ["D=1 SCD", "D=high"])
def test_garbled_side_state_label_fails(label):
    with pytest.raises(check.CheckError, match="is not pin=level pairs"):
        check.side_key(label)


def test_check_seeds_each_side_state_from_its_own_values():
    written = table()
    found = {"grid": [INDEX_1, INDEX_2], "sides": {
        "D=1 SCD=0": {"values": [[value - 1.0 for value in row] for row in VALUES]},
        "D=0 SCD=1": {"values": VALUES}}}

    seeds = check.check_seeds(written, found, 2.0, 4.0)

    assert seeds.main[0] == pytest.approx(written.interpolate(2.0, 4.0))
    assert seeds.for_side((("D", 0), ("SCD", 1))).main[0] == pytest.approx(written.interpolate(2.0, 4.0))
    assert seeds.for_side((("D", 1), ("SCD", 0))).main[0] == pytest.approx(written.interpolate(2.0, 4.0) - 1.0)


def test_check_seeds_of_a_garbled_side_table_fail():
    found = {"grid": [INDEX_1, INDEX_2], "sides": {"D=1 SCD=0": {"values": [[1.0, 2.0]]}}}

    with pytest.raises(check.CheckError, match="side state D=1 SCD=0 cannot be read"):
        check.check_seeds(table(), found, 2.0, 4.0)
