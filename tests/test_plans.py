import pytest

from anvet import kit, measure
from anvet.kit import CellStructure, Pin, StateGroup

NS = 1e-9


def flip_flop(state):
    pins = [Pin("Q", "output", "IQ"), Pin("Q_N", "output", "IQN"), Pin("CLK", "input", clock=True),
            Pin("D", "input"), Pin("RESET_B", "input"), Pin("SET_B", "input")]
    attributes = [("clocked_on", "CLK"), ("next_state", "D")] + state
    return CellStructure("made_up_flip_flop", pins, StateGroup("ff", ["IQ", "IQN"], attributes))


def level_at(wave, time):
    level = wave.points[0][1]
    for start, value in wave.points:
        if start <= time:
            level = value
    return level


def test_clear_events_cover_every_side_state():
    structure = kit.read_cell(kit.kit_paths(), "sg13g2_dfrbp_2")
    waves, events, stop = measure.flipflop_delay_plan(structure, 0.1 * NS, 0.0186 * NS, 3 * NS)

    clock_events = [e for e in events if e.pin == "CLK"]
    clear_events = [e for e in events if e.pin == "RESET_B"]
    assert [e.outputs[0][1] for e in clock_events] == ["rise", "fall"]
    assert sorted((e.side["CLK"], e.side["D"]) for e in clear_events) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for event in clear_events:
        assert level_at(waves["CLK"], event.start) == event.side["CLK"]
        assert level_at(waves["D"], event.start) == event.side["D"]
        assert event.outputs == [("Q", "fall", ("Q", "RESET_B", "clear")),
                                 ("Q_N", "rise", ("Q_N", "RESET_B", "preset"))]
    assert stop >= events[-1].end


def test_preset_only_flip_flop_starts_in_preset():
    structure = flip_flop([("preset", "!SET_B")])
    waves, events, _ = measure.flipflop_delay_plan(structure, 0.1 * NS, 0.0186 * NS, 3 * NS)

    assert waves["SET_B"].points[0][1] == 0
    assert [e.outputs[0][1] for e in events if e.pin == "CLK"] == ["fall", "rise"]
    assert [e.outputs[0][1] for e in events if e.pin == "SET_B"] == ["rise"] * 4


def test_flip_flop_without_clear_or_preset_is_refused():
    with pytest.raises(measure.MeasureError, match="known state"):
        measure.flipflop_delay_plan(flip_flop([]), 0.1 * NS, 0.0186 * NS, 3 * NS)
