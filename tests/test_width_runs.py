import dataclasses
import math
import types

import pytest

from catra import constraints, ngspice, stimulus, widths

from conftest import TEST_ORIGIN
from test_constraint_runs import kit_setting, vectors

PS = 1e-12
LATCH = "sky130_fd_sc_hd__dlxtp_1"
SLEW = 10 * PS


@dataclasses.dataclass
class JudgedWidths:
    """Python's pass test of each point of a transient deck, over the window of its own width."""
    pulse: widths.Pulse
    vdd: float
    windows: list

    def __call__(self, index, plots):
        (plot,) = plots
        start, end = self.windows[index]
        passed, _ = constraints.judge(self.pulse, self.vdd, plot.time, plot[f"v({self.pulse.output.lower()})"],
                                      start, end)
        return passed


def run_widths(setting, frame, chosen, delay, job, root):
    """Python's verdict at each width, from the ordinary transient deck with the pulse built by PulseFrame."""
    points = [widths.transient_point(setting, frame, width) for width in chosen]
    deck = stimulus.deck_for(setting, job, points, vectors(setting))
    measure = JudgedWidths(frame.pulse, setting.vdd, [frame.window(width, delay) for width in chosen])
    return ngspice.run(deck, measure, root=root, salt=stimulus.code_salt(widths.CODE), origin=TEST_ORIGIN).points


@pytest.fixture(scope="module")
def bisected(sample_views, tmp_path_factory):
    """dlxtp_1's GATE high pulse storing 1 at a 10 ps slew, bisected in the deck."""
    root = tmp_path_factory.mktemp("width_runs")
    setting, planner = kit_setting(LATCH, sample_views)
    (pulse,) = [pulse for pulse in widths.plan_pulses(LATCH, planner, types.SimpleNamespace(pin="GATE", level="high"))
                if pulse.rail == "1"]
    frame = widths.pulse_frame(setting, planner, pulse, SLEW)
    deck, measure, salt = constraints.delay_request(setting, "delay", [widths.delay_point(setting, frame)])
    (events,) = ngspice.run(deck, measure, root=root, salt=salt, origin=TEST_ORIGIN).points
    delay = events[0]["delay"]
    deck, measure, salt = widths.width_request(setting, pulse, "bisect", [widths.deck_point(setting, frame, delay)])
    (result,) = ngspice.run(deck, measure, root=root, salt=salt, origin=TEST_ORIGIN).points
    assert not result["void"], result["void"]
    return setting, frame, delay, result, root


def test_a_pulse_just_inside_its_width_passes_and_one_just_past_fails(bisected):
    setting, frame, delay, result, root = bisected
    inside, past = run_widths(setting, frame, [result["value"] + constraints.CONFIRM,
                                               result["value"] - constraints.CONFIRM], delay, "confirm", root)
    assert inside and not past


def test_the_bisected_width_agrees_with_a_scan_at_1_ps(bisected):
    setting, frame, delay, result, root = bisected
    start = math.floor(result["value"] / PS) - 5
    chosen = [(start + step) * PS for step in range(11)]
    verdicts = run_widths(setting, frame, chosen, delay, "scan", root)
    assert verdicts == sorted(verdicts), f"the pass test is not monotone over {chosen}: {verdicts}"
    first = chosen[verdicts.index(True)]
    # the scan puts the least passing width in (first - 1 ps, first], the bisection in (failing, value]
    assert first - 1 * PS < result["value"] and result["failing"] < first, (first, result)


def test_the_pulse_starts_from_the_settled_state(bisected):
    setting, frame, delay, result, root = bisected
    assert frame.start["nodeset"] and set(frame.start["storage"]) == set(setting.storage_nets)
    assert frame.base == stimulus.START and frame.prefix == [0.0, 0.0]
    deck, _, _ = widths.width_request(setting, frame.pulse, "look", [widths.deck_point(setting, frame, delay)])
    for net, volts in zip(setting.storage_nets, frame.start["nodeset"]):
        assert f".nodeset v(xdut.{net.lower()})={volts}" in deck.text


def test_width_point_from_the_wrong_stored_value_is_void(bisected):
    # before a high pulse GATE is low and the latch holds, so the other rail is an operating point too
    setting, frame, delay, result, root = bisected
    flipped = [f"{setting.vdd - float(volts):.4g}" for volts in frame.start["nodeset"]]
    wrong = dataclasses.replace(frame, start=dict(frame.start, nodeset=flipped))
    deck, measure, salt = widths.width_request(setting, frame.pulse, "wrong-start",
                                               [widths.deck_point(setting, wrong, delay)])
    (found,) = ngspice.run(deck, measure, root=root, salt=salt, origin=TEST_ORIGIN).points
    assert found["void"] == constraints.VOID_REASONS[6] and found["value"] is None, found


def test_width_deck_holds_one_start(bisected):
    setting, frame, delay, result, root = bisected
    other = dataclasses.replace(frame, start=dict(frame.start, nodeset=[f"{setting.vdd - float(volts):.4g}"
                                                                        for volts in frame.start["nodeset"]]))
    for frames in ((frame, other), (other, frame)):
        points = [widths.deck_point(setting, one, delay, index=index) for index, one in enumerate(frames)]
        with pytest.raises(stimulus.PlanError, match="start from 2 states, and its .nodeset holds one"):
            widths.width_request(setting, frame.pulse, "two-starts", points)
