import re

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


def test_windowed_sources_give_the_plan_of_each_window():
    structure = kit.read_cell(kit.kit_paths(), "sg13g2_dfrbp_2")
    sources = measure.windowed_sources(structure, 0.1 * NS, 0.0186 * NS, 3 * NS, 1.2)

    for window in (0.75 * NS, 3 * NS):
        waves, _, _ = measure.flipflop_delay_plan(structure, 0.1 * NS, 0.0186 * NS, window)
        for line in sources:
            pin = line.split()[0][1:].upper()
            times = []
            for start, per_window in re.findall(r"\{([-+0-9.e]+)\+([-+0-9.e]+)\*w\}", line):
                times.append(float(start) + float(per_window) * window)
            assert times == pytest.approx([time for time, _ in waves[pin].points], abs=1e-16)


@pytest.mark.parametrize(("load", "share"), [(0.0, 0.25), (0.3e-12, 0.625), (0.6e-12, 1.0), (1.2e-12, 1.0)])
def test_window_grows_with_the_load_up_to_the_settling_time(load, share):
    assert measure.window_for(load, 0.6e-12, 3 * NS) == pytest.approx(share * 3 * NS)
