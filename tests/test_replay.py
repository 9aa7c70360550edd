import importlib.util
import json
import math
from pathlib import Path

import pytest

from anvet.arcs import TableKey
from anvet.fixed import replay
from anvet.fixed.constraints import ConstraintTable, PointResult
from anvet.fixed.refinement import Refinement

START = [0.0186, 0.51636, 1.263, 2.5074]
TRUTH_INDEX = [0.0186, 0.3, 0.9, 1.6, 2.5074]
NO_COUNTS = {"grid": [4, 4], "start": {"searches": 0, "transients": 0},
             "refinement": {"searches": 0, "transients": 0}}


def bent(x, y):
    # Bilinear in every cell of TRUTH_INDEX, so the truth table holds this surface exactly. The
    # bends at 0.9 ns and 0.3 ns make the rule insert values on both axes over two rounds, and
    # no test or edge lies within 0.5 ps of a decision, well past the 0.25 ps search resolution.
    return 0.1 + 0.15 * x - 0.04 * y + 0.02 * x * y + 0.06 * max(0.9 - x, 0.0) + 0.016 * max(y - 0.3, 0.0)


def truth_entry(formula, index_1=TRUTH_INDEX, index_2=TRUTH_INDEX):
    return {"index_1": index_1, "index_2": index_2, "values": [[formula(x, y) for y in index_2] for x in index_1],
            "start_grid": [START, START], "measured": NO_COUNTS}


def write_truth(folder, tables):
    path = folder / "truth.json"
    path.write_text(json.dumps({"source": {"written_by": "tests/test_replay.py"}, "tables": tables}))
    return path


def direct_grid(table, formula):
    """The grid that Refinement gives when each point is answered from the formula itself."""
    hold = table[0] == "hold"

    def result(value, **counts):
        return PointResult(value, capture=value if hold else None, **counts)

    start = ConstraintTable(table, list(START), list(START))
    for x in START:
        for y in START:
            start.points[(x, y)] = result(formula(x, y), searches=1)

    def evaluate(requests, stage):
        answers = []
        for _, (x, y), seeds, decide in requests:
            value = formula(x, y)
            if decide is not None and seeds.main[0] - decide < value <= seeds.main[0] + decide:
                answers.append(PointResult(None, within=True))
            else:
                answers.append(result(value, searches=1, within=None if decide is None else False))
        return answers

    worst = Refinement([start], evaluate).run()
    return start.index_1, start.index_2, worst


@pytest.mark.parametrize("table", [TableKey("setup", "rise", "D"), TableKey("hold", "fall", "D")])
def test_replay_grows_the_grid_that_the_formula_grows(tmp_path, table):
    path = write_truth(tmp_path, {replay.truth_name(table): truth_entry(bent)})

    index_1, index_2, worst = direct_grid(table, bent)
    result = replay.replay(path)

    assert worst is None and result.worst is None
    assert len(index_1) > len(START) and len(index_2) > len(START)
    (replayed,) = result.tables
    assert (replayed.index_1, replayed.index_2) == (index_1, index_2)


def test_truth_value_off_the_grid_in_the_last_interval():
    truth = replay.TruthTable(TableKey("hold", "rise", "D"), [0.0, 1.0, 3.0], [0.0, 2.0, 6.0],
                              [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, 17.0]])

    # shares 0.75 of [1, 3] and 0.75 of [2, 6] between the corners 5, 9, 10 and 17
    expected = 0.25 * 0.25 * 5.0 + 0.25 * 0.75 * 9.0 + 0.75 * 0.25 * 10.0 + 0.75 * 0.75 * 17.0
    assert expected == pytest.approx(13.4375)
    assert truth.value(2.5, 5.0) == pytest.approx(expected)

    capture = replay.truth_opener({TableKey("hold", "rise", "D"): truth})(None, TableKey("hold", "rise", "D"), "capture", None)[0]
    still = replay.truth_opener({TableKey("hold", "rise", "D"): truth})(None, TableKey("hold", "rise", "D"), "still", None)[0]
    capture.use_point(2.5e-9, 5e-9)
    still.use_point(2.5e-9, 5e-9)
    assert capture.boundary == pytest.approx(expected * 1e-9)
    assert still.boundary == pytest.approx(expected * 1e-9 - 50e-12)
    assert capture.outcome(capture.boundary).passes and not capture.outcome(capture.boundary - 1e-13).passes
    assert capture.outcome(capture.boundary + 6e-12).figure == pytest.approx(math.tanh(0.5))
    assert capture.runs == 3


@pytest.mark.parametrize(("content", "message"), [
    pytest.param(None, "no such truth file", id="missing"),
    pytest.param("{", "not JSON", id="not JSON"),
    pytest.param({"source": {}}, "holds no tables", id="no tables"),
    pytest.param({"tables": {}}, "holds no tables", id="empty tables"),
    pytest.param({"tables": {"setup_rise": dict(truth_entry(bent), values=[[0.1, 0.2], [0.3, 0.4]])}},
                 r"shape \(2, 2\) does not match its index \(5, 5\)", id="values off the grid"),
    pytest.param({"tables": {"setup_rise": {key: value for key, value in truth_entry(bent).items()
                                            if key != "values"}}}, "setup_rise lacks values", id="no values"),
    pytest.param({"tables": {"setup_up": truth_entry(bent)}}, "setup_up is none of", id="unknown table"),
])
def test_garbled_truth_file_fails_clearly(tmp_path, content, message):
    path = tmp_path / "truth.json"
    if content is not None:
        path.write_text(content if isinstance(content, str) else json.dumps(content))

    with pytest.raises(replay.ReplayError, match=message):
        replay.replay(path)


def test_counts_add_up(tmp_path, monkeypatch):
    path = write_truth(tmp_path, {"setup_fall": truth_entry(bent), "hold_rise": truth_entry(bent)})
    outcomes = []
    outcome = replay.TruthSession.outcome

    def counted(session, separation):
        outcomes.append(separation)
        return outcome(session, separation)

    monkeypatch.setattr(replay.TruthSession, "outcome", counted)
    options = []

    class Recorded(Refinement):
        def __init__(self, tables, evaluate, **given):
            options.append(given)
            super().__init__(tables, evaluate, **given)

    result = replay.replay(path, refinement=Recorded, rounds=2)

    assert options == [{"rounds": 2}]
    assert [table.name for table in result.tables] == ["setup_fall", "hold_rise"]
    for table in result.tables:
        for part in ("searches", "transients"):
            assert sum(entry[part] for entry in table.rounds) == table.total[part]
            assert table.start[part] + table.refinement[part] == table.total[part]
        assert table.start["searches"] == len(START) ** 2
    assert sum(table.total["transients"] for table in result.tables) == len(outcomes)


def cubic(x, y):
    return 0.2 + 0.15 * x - 0.05 * x ** 2 + 0.01 * x ** 3 + 0.03 * y + 0.02 * x * y - 0.004 * y ** 3


CUBIC_INDEX_1 = [0.0, 0.4, 1.1, 1.9, 2.5]
CUBIC_INDEX_2 = [0.0, 0.3, 0.8, 1.6, 2.0, 3.0]


def test_cubic_truth_is_exact_on_a_cubic_surface_off_the_grid():
    values = [[cubic(x, y) for y in CUBIC_INDEX_2] for x in CUBIC_INDEX_1]
    truth = replay.TruthTable(TableKey("setup", "rise", "D"), CUBIC_INDEX_1, CUBIC_INDEX_2, values, "cubic")
    flat = replay.TruthTable(TableKey("setup", "rise", "D"), CUBIC_INDEX_1, CUBIC_INDEX_2, values)

    # the corners all differ, and the last point lies in the last interval of both axes
    corners = [values[i][j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4
    for x, y in [(0.7, 0.5), (2.2, 2.6), (0.1, 2.9)]:
        assert truth.value(x, y) == pytest.approx(cubic(x, y), abs=1e-12)
    assert abs(flat.value(2.2, 2.6) - cubic(2.2, 2.6)) > 1e-3
    assert truth.value(1.1, 0.8) == pytest.approx(values[2][2], abs=1e-12)


@pytest.mark.parametrize(("index_1", "shape", "point", "message"), [
    pytest.param([0.0, 1.1, 2.5], "cubic", (1.0, 1.0), "four points on each axis", id="three points"),
    pytest.param(CUBIC_INDEX_1, "cubic", (2.6, 1.0), "not extended past its grid", id="past the grid"),
    pytest.param(CUBIC_INDEX_1, "spline", (1.0, 1.0), "none of bilinear, cubic", id="unknown shape"),
])
def test_cubic_truth_refuses_what_it_cannot_interpolate(index_1, shape, point, message):
    values = [[cubic(x, y) for y in CUBIC_INDEX_2] for x in index_1]
    with pytest.raises(replay.ReplayError, match=message):
        replay.TruthTable(TableKey("setup", "rise", "D"), index_1, CUBIC_INDEX_2, values, shape).value(*point)


def high_first(x, y):
    return bent(x, y) + 0.02 * (1.2 - x)


def low_first(x, y):
    return bent(x, y) - 0.02 * (1.2 - x)


def side_entry(first, second):
    entry = truth_entry(first)
    del entry["values"]
    entry["sides"] = {label: [[formula(x, y) for y in TRUTH_INDEX] for x in TRUTH_INDEX]
                      for label, formula in (("D=1 SCD=0", first), ("D=0 SCD=1", second))}
    return entry


@pytest.mark.parametrize("order", [(high_first, low_first), (low_first, high_first)])
def test_side_truths_write_the_larger_state(tmp_path, order):
    path = write_truth(tmp_path, {"SCE_setup_fall": side_entry(*order)})
    tables = []

    class Kept(Refinement):
        def __init__(self, started, evaluate, **given):
            tables.extend(started)
            super().__init__(started, evaluate, **given)

    result = replay.replay(path, refinement=Kept)

    assert [table.name for table in result.tables] == ["SCE_setup_fall"]
    (table,) = tables
    assert table.sides == [(("D", 1), ("SCD", 0)), (("D", 0), ("SCD", 1))]
    for (x, y), point in table.points.items():
        # each state's value lies within the 0.25 ps resolution above its own truth
        larger = max(high_first(x, y), low_first(x, y))
        assert larger <= point.value <= larger + 0.25e-3
        assert point.governing == table.sides[0 if (order[0](x, y) > order[1](x, y)) else 1]


@pytest.mark.parametrize(("tables", "message"), [
    pytest.param({"SCE_setup_up": truth_entry(bent)}, "SCE_setup_up is none of", id="unknown edge"),
    pytest.param({"SCE_lag_fall": truth_entry(bent)}, "SCE_lag_fall is none of", id="unknown search"),
    pytest.param({"SCE_setup_fall": dict(side_entry(bent, bent), sides={"D=1": [[0.1]]})},
                 "not two or more tables", id="one side state"),
    pytest.param({"SCE_setup_fall": dict(side_entry(bent, bent), sides={"D1": [[0.1]], "D=0": [[0.1]]})},
                 "'D1' is not pin=level pairs", id="garbled side state"),
    pytest.param({"SCE_setup_fall": {key: value for key, value in side_entry(bent, bent).items()
                                     if key != "sides"}}, "SCE_setup_fall lacks values", id="no sides"),
    pytest.param({"SCE_setup_fall": dict(side_entry(bent, bent), sides={
        "D=1 SCD=0": [[None if (x, y) == (0.3, 0.9) else bent(x, y) for y in TRUTH_INDEX] for x in TRUTH_INDEX],
        "D=0 SCD=1": [[bent(x, y) for y in TRUTH_INDEX] for x in TRUTH_INDEX]})},
                 "SCE_setup_fall: table holds a value that is not a number", id="null side value"),
])
def test_garbled_side_truth_fails_clearly(tmp_path, tables, message):
    with pytest.raises(replay.ReplayError, match=message):
        replay.replay(write_truth(tmp_path, tables))


def test_replay_command_names_its_rule_truth_and_rounds(tmp_path, capsys):
    path = write_truth(tmp_path, {"setup_rise": truth_entry(bent)})

    assert replay.main([str(path), "--truth", "cubic", "--rounds", "2"]) == 0
    printed = capsys.readouterr().out
    assert "rule searched-middles, bracket seed-width, cubic truth, 2 rounds" in printed
    assert "| replayed: missed tests by round |" in printed


# preparing histories

def net(shift, pins=("SCE",)):
    return {"idle": 1.2, "other": 0.8, "pin": pins[0] if pins else None, "pins": list(pins), "shift_ps": shift}


def variant(**shifts):
    """One search variant of a side state's study, a net kept where its shift exceeds 0.3 ps."""
    return {"boundary_ns": 0.25, "nets": {name: net(shift) for name, shift in shifts.items()},
            "kept": [name for name, shift in shifts.items() if abs(shift) > 0.3]}


def write_study(folder, study, **more):
    path = folder / "study.json"
    path.write_text(json.dumps({"source": "tests/test_replay.py", "floating": study, **more}))
    return path


SCE_FALL = TableKey("setup", "fall", "SCE")
HIGH, LOW = (("D", 1), ("SCD", 0)), (("D", 0), ("SCD", 1))
HIGH_AFTER_SCE = HIGH + (("history", "SCE"),)
RAISED = {"SCE_setup_fall": {"D=1 SCD=0": {"still": variant(net7=2.0, net9=0.1)},
                             "D=0 SCD=1": {"still": variant(net9=0.2)}}}


def test_history_follows_its_state_with_its_truth_moved_by_the_shift(tmp_path):
    truth = replay.read_truth(write_truth(tmp_path, {"SCE_setup_fall": side_entry(high_first, low_first)}))

    moved = replay.with_study(truth, replay.read_study(write_study(tmp_path, RAISED), truth))

    assert moved.sides[SCE_FALL] == [HIGH, HIGH_AFTER_SCE, LOW]
    # 0.7 ns and 1.2 ns lie inside the truth's intervals on both axes
    assert moved.truths[(SCE_FALL, HIGH_AFTER_SCE)].value(0.7, 1.2) == pytest.approx(high_first(0.7, 1.2) + 2e-3)
    assert moved.truths[(SCE_FALL, HIGH)].value(0.7, 1.2) == pytest.approx(high_first(0.7, 1.2))


def test_history_is_decided_as_a_side_state_and_counted(tmp_path):
    truth_path = write_truth(tmp_path, {"SCE_setup_fall": side_entry(high_first, low_first)})
    tables = []

    class Kept(Refinement):
        def __init__(self, started, evaluate, **given):
            tables.extend(started)
            super().__init__(started, evaluate, **given)

    without = replay.replay(truth_path, rounds=1)
    result = replay.replay(truth_path, refinement=Kept, rounds=1, histories=write_study(tmp_path, RAISED))

    (table,) = tables
    assert table.sides == [HIGH, HIGH_AFTER_SCE, LOW]
    for (x, y), point in table.points.items():
        larger = max(high_first(x, y) + 2e-3, low_first(x, y))
        assert larger <= point.value <= larger + 0.25e-3
    assert result.rounds[0]["proof_steps"] > without.rounds[0]["proof_steps"]
    assert "moved by the study's shift at the kit-comparison point" in replay.markdown(result)


@pytest.mark.parametrize("shifts", [(-4.0, 3.0), (3.0, -4.0)])
def test_largest_shift_is_the_largest_magnitude_in_either_order(shifts):
    variants = {"capture": variant(net62=shifts[0], net9=0.1), "still": variant(net7=shifts[1])}

    assert replay.largest_shift(variants) == -4.0
    assert replay.largest_shift({"still": variant(net9=0.2)}) is None


@pytest.mark.parametrize(("content", "message"), [
    pytest.param(None, "no such history study", id="missing"),
    pytest.param("{", "not JSON", id="not JSON"),
    pytest.param({"source": "tests"}, "holds no history study under floating", id="no study"),
    pytest.param({"floating": {"SCE_setup_fall": {"D=1 SCD=0": {"still": {"kept": ["net7"]}}}}},
                 "not a history study", id="no nets"),
    pytest.param({"floating": {"SCE_setup_fall": {"D=1 SCD=0": {"still": dict(variant(net7=2.0), nets={
        "net7": {"pins": ["SCE"]}})}}}}, "not a history study", id="no shift"),
    pytest.param({"floating": {"SCE_setup_fall": {"D=1 SCD=0": {"still": dict(variant(net7=2.0), nets={
        "net7": net(2.0, pins=())})}}}}, "net7 .still. has no pulse", id="no pulse"),
    pytest.param({"floating": {"SCE_setup_fall": {"D1 SCD=0": {"still": variant(net7=2.0)}}}},
                 "'D1 SCD=0' is not pin=level pairs", id="garbled side state"),
    pytest.param({"floating": {"SCE_hold_fall": {"D=1 SCD=0": {"still": variant(net7=2.0)}}}},
                 "SCE_hold_fall is not a table of the truth", id="table not in the truth"),
    pytest.param({"floating": {"SCE_setup_fall": {"D=1 SCD=1": {"still": variant(net7=2.0)}}}},
                 "has no side state 'D=1 SCD=1'", id="state not in the truth"),
    pytest.param({"corner": "typ_1p20V_25C", "floating": RAISED},
                 "the study is of typ_1p20V_25C, and the truth truth.json of slow_0p90V_m40C", id="other corner"),
])
def test_garbled_or_missing_study_fails_clearly(tmp_path, content, message):
    truth_path = tmp_path / "truth.json"
    truth_path.write_text(json.dumps({"source": {"corner": "slow_0p90V_m40C"},
                                      "tables": {"SCE_setup_fall": side_entry(high_first, low_first)}}))
    study = tmp_path / "study.json"
    if content is not None:
        study.write_text(content if isinstance(content, str) else json.dumps(content))

    with pytest.raises(replay.ReplayError, match=message):
        replay.replay(truth_path, histories=study)


# counts by round

def test_counts_by_round_add_up_over_tables_and_rounds(tmp_path):
    path = write_truth(tmp_path, {"SCE_setup_fall": side_entry(high_first, low_first), "setup_rise": truth_entry(bent)})
    found = {}

    class Counted(Refinement):
        def run_batch(self, requests, stage, round_number):
            results = super().run_batch(requests, stage, round_number)
            for result in results:
                counts = found.setdefault(round_number, dict.fromkeys(("searches", "transients", "fallbacks"), 0))
                for part in counts:
                    counts[part] += getattr(result, part)
            return results

    result = replay.replay(path, refinement=Counted, rounds=2)

    # the starting grid is searched outside the refinement's batches
    found[0] = {part: sum(table.rounds[0][part] for table in result.tables)
                for part in ("searches", "transients", "fallbacks")}
    assert sorted(result.rounds) == sorted(found) == [0, 1, 2, 3]
    for number, counts in result.rounds.items():
        assert {part: counts[part] for part in found[number]} == found[number]
        assert 0 < counts["search_transients"] <= counts["transients"] or counts["searches"] == 0
    assert result.rounds[0]["fallbacks"] > 0
    assert result.later == {part: sum(result.rounds[number][part] for number in (1, 2, 3))
                            for part in replay.REPLAYED_COUNTS}


def test_round_table_gives_transients_a_search_and_the_share_that_fell_back(tmp_path):
    path = write_truth(tmp_path, {"setup_rise": truth_entry(bent)})
    result = replay.replay(path, rounds=2)

    printed = replay.markdown(result, "searched-middles")
    later = result.later
    row = next(line for line in printed.splitlines() if line.startswith("| after the first |"))

    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:4] == [str(later["searches"]), str(later["transients"]), str(later["fallbacks"])]
    assert cells[4] == f"{later['transients'] / later['searches']:.2f}"
    assert cells[5] == f"{100 * later['fallbacks'] / later['searches']:.0f}%"
    assert "Every table met the refinement bound." in printed


# truths from run records

def extractor():
    spec = importlib.util.spec_from_file_location(
        "extract", Path(__file__).parent / "cases" / "replay" / "extract.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def scan_record(extract, hole=None):
    """A run record of the scan flip-flop's twelve tables on a 2 by 2 grid, with one side state's value
    left out where hole names a table, state and point."""
    index = [0.0186, 2.5074]
    tables = {}
    for name in extract.SCAN_TABLES:
        sides = {label: {"values": [[0.1, 0.2], [0.3, 0.4]]} for label in ("D=1 SCD=0", "D=0 SCD=1")}
        if hole and hole[0] == name:
            sides[hole[1]]["values"][hole[2][0]][hole[2][1]] = None
        tables[name] = {"grid": [index, index], "start_grid": [index, index], "sides": sides,
                        "rounds": [{"round": 0, "tests": 0, "grid_points": 4, "searches": 8, "transients": 70,
                                    "fallbacks": 6}]}
    return {"cell": "sg13g2_sdfrbpq_1", "corner": "typ_1p20V_25C", "constraint_tables": tables}


def test_extractor_writes_every_side_state_of_a_record():
    extract = extractor()
    run = extract.COMMITTED_RUNS["run_D_typ_1p20V_25C"]

    truth = extract.side_truth(scan_record(extract), run, "record", {})

    assert list(truth["tables"]) == list(extract.SCAN_TABLES)
    assert truth["tables"]["SCE_setup_fall"]["sides"]["D=0 SCD=1"] == [[0.1, 0.2], [0.3, 0.4]]
    assert truth["tables"]["D_hold_rise"]["measured"]["rounds"][0]["fallbacks"] == 6
    assert truth["source"]["file_commit"] == run["file_commit"]


def test_extractor_refuses_a_side_state_without_a_searched_value():
    extract = extractor()
    record = scan_record(extract, ("SCD_hold_fall", "D=0 SCD=1", (1, 0)))

    # a proved state holds a bound beside its values, and no value
    record["constraint_tables"]["SCD_hold_fall"]["sides"]["D=0 SCD=1"]["bounds"] = [[None, None], [0.3, None]]
    with pytest.raises(extract.ExtractError, match=r"SCD_hold_fall: D=0 SCD=1 has no searched value at "
                                                   r"constrained slew 2.5074 ns, related slew 0.0186 ns"):
        extract.side_truth(record, extract.COMMITTED_RUNS["run_D_typ_1p20V_25C"], "record", {})
