import json
import math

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
