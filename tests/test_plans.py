import pytest

from anvet import kit, setting
from anvet.benches import base
from anvet.benches.flipflop import FlipFlop
from anvet.fixed import delay
from anvet.corner import parse_corner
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
    events = FlipFlop(structure).delay_events(0.0186 * NS, 0.5 * NS)

    clock_events = [e for e in events if e.pin == "CLK"]
    clear_events = [e for e in events if e.pin == "RESET_B"]
    assert [e.outputs[0][1] for e in clock_events] == ["rise", "fall"]
    assert sorted((e.side["CLK"], e.side["D"]) for e in clear_events) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for event in clear_events:
        assert event.level == 0 and event.waves["RESET_B"].level == 1
        assert event.waves["CLK"].level == event.side["CLK"]
        assert event.waves["D"].level == event.side["D"]
        assert event.outputs == [("Q", "fall", (("Q", "RESET_B", "clear", None),)),
                                 ("Q_N", "rise", (("Q_N", "RESET_B", "preset", None),))]


def test_clock_events_start_with_the_output_opposite_to_the_captured_value():
    structure = kit.read_cell(kit.kit_paths(), "sg13g2_dfrbp_2")
    rise, fall = [e for e in FlipFlop(structure).delay_events(0.0186 * NS, 0.5 * NS) if e.pin == "CLK"]

    # the falling output needs a clock pulse that captures 1 first
    assert rise.waves["D"].level == 1 and len(rise.waves["CLK"].points) == 1
    assert fall.waves["D"].level == 0 and len(fall.waves["CLK"].points) == 5
    assert rise.level == fall.level == 1


def test_preset_only_flip_flop_starts_in_preset():
    structure = flip_flop([("preset", "!SET_B")])
    events = FlipFlop(structure).delay_events(0.0186 * NS, 0.5 * NS)

    for event in events:
        assert event.waves["SET_B"].points[0][1] == 0
    assert [e.outputs[0][1] for e in events if e.pin == "CLK"] == ["rise", "fall"]
    assert [e.outputs[0][1] for e in events if e.pin == "SET_B"] == ["rise"] * 4


def test_flip_flop_without_clear_or_preset_is_refused():
    with pytest.raises(base.MeasureError, match="known state"):
        FlipFlop(flip_flop([])).delay_events(0.0186 * NS, 0.5 * NS)


@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_0p90V_m40C"])
def test_every_measured_edge_follows_inputs_still_for_the_reference_separation(corner_name):
    structure = kit.read_cell(kit.kit_paths(), "sg13g2_dfrbp_2")
    settle = setting.settle_time(parse_corner(corner_name))
    events = FlipFlop(structure).delay_events(0.0186 * NS, settle / delay.DELAY_GAP_SHARE)

    assert len(events) == 6
    for event in events:
        base.check_lead(event)
        last = max(time for wave in event.waves.values() for time, _ in wave.points)
        assert event.prepared - last == pytest.approx(base.REFERENCE_SEPARATION)


def test_lead_just_short_of_the_reference_separation_fails():
    structure = kit.read_cell(kit.kit_paths(), "sg13g2_dfrbp_2")
    event = FlipFlop(structure).delay_events(0.0186 * NS, 0.5 * NS)[0]
    short = base.DelayEvent(event.pin, event.level, event.waves, event.prepared - 0.01 * NS, event.outputs)
    base.check_lead(event)

    with pytest.raises(base.MeasureError, match="reference separation"):
        base.check_lead(short)


class Recorded:
    """Stands in for an ngspice session and keeps the deck and every alter it is given."""

    def __init__(self, paths, folder, deck, name="deck"):
        self.deck, self.alters, self.runs = deck, [], 0

    def transient(self, step, stop, measures, may_fail=(), alters=(), **options):
        self.alters.extend(alters)
        return {}, list(may_fail)


@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_0p90V_m40C"])
def test_only_the_measured_edge_moves_at_the_first_and_last_load(monkeypatch, corner_name):
    paths = kit.kit_paths()
    corner = parse_corner(corner_name)
    structure = kit.read_cell(paths, "sg13g2_dfrbp_2")
    run = setting.run_setting(paths, corner, "sg13g2_dfrbp_2")
    slews, loads = run.delay_grid
    settle = run.settle
    monkeypatch.setattr(delay, "Session", Recorded)

    for event in FlipFlop(structure).delay_events(slews[0] * NS, settle / delay.DELAY_GAP_SHARE):
        session = delay.DelaySession(run, event, {"q": 0.0}, None)
        for load in (loads[0], loads[-1]):
            session.run(slews[0] * NS, load * 1e-12, settle)
        sources = [line for line in session.session.deck.splitlines() if line.startswith("v") and "tprobe" not in line]
        moving = [line.split()[0] for line in sources if "pwl" in line]
        assert moving == [f"v{event.pin.lower()}"]
        assert {alter.split("[")[0] for alter in session.session.alters if "[pwl]" in alter} == {f"alter @v{event.pin.lower()}"}
        base.check_lead(event)


# windows of the delay runs

class Output:
    """Stands in for one edge whose output finishes at a time that grows with the load."""

    def __init__(self, finish):
        self.finish = finish
        self.windows = []

    def __call__(self, load, window):
        self.windows.append((load, window))
        if self.finish(load) > window:
            return None
        return {"load": load}, self.finish(load)


def test_windows_follow_the_finishing_times_of_the_smaller_loads():
    output = Output(lambda load: 1.0 + 2.0 * load)

    found = delay.delay_windows([3.0, 1.0, 2.0, 4.0], 4.0, output)

    assert sorted(found) == [1.0, 2.0, 3.0, 4.0]
    assert [load for load, _ in output.windows] == [1.0, 2.0, 3.0, 4.0]

    # the second window scales the first finishing time with the load, the later ones follow a line
    assert output.windows[1][1] == pytest.approx(delay.WINDOW_MARGIN * 3.0 * 2)
    assert output.windows[2][1] == pytest.approx(delay.WINDOW_MARGIN * 7.0)
    assert output.windows[3][1] == pytest.approx(delay.WINDOW_MARGIN * 9.0)


def test_short_window_is_doubled_and_a_window_that_never_suffices_fails():
    output = Output(lambda load: 3.0)
    delay.delay_windows([1.0], 1.0, output)
    assert [window for _, window in output.windows] == [1.0, 2.0, 4.0]

    with pytest.raises(base.MeasureError, match="had not finished"):
        delay.delay_windows([1.0], 1.0, Output(lambda load: 100.0))
