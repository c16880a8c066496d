import dataclasses
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from catra import arcs, ngspice, stimulus, tables, waveform
from catra.arcs import Arc
from catra.records import DeclaredPath

from conftest import TEST_ORIGIN

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FF = 1e-15
VDD = 1.8
RESISTANCE = 10e3            # flow_rc, A to Y
LOAD = 100 * FF
TAU = RESISTANCE * LOAD
SETTLE_SCALE = 6 * RESISTANCE  # six time constants after each edge, so the output ends well inside 2% of its rail


# HAND CALCULATION

def ramp_response(elapsed):
    """RC output for a unit-slope input ramp that starts at elapsed = 0."""
    elapsed = np.maximum(elapsed, 0.0)
    return elapsed - TAU * -np.expm1(-elapsed / TAU)


def rc_output(time, start, ramp_time, edge):
    # a ramp is the difference of two unit ramps; a fall is the rise turned over, from the settled upper rail
    slope = VDD / ramp_time
    rise = slope * (ramp_response(time - start) - ramp_response(time - start - ramp_time))
    return rise if edge == "rise" else VDD - rise


def hand_edges(events, ramp_time, stops):
    """The closed-form delay and transition of each event, each from its own settled start."""
    found = {}
    for event, stop in zip(events, stops):
        edge, start = event["output_edge"], event["start"]

        def when(level):
            return brentq(lambda time: rc_output(time, start, ramp_time, edge) - level, start, stop, xtol=1e-18)
        low, high = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
        found[f"cell_{edge}"] = when(0.5 * VDD) - (start + ramp_time / 2)
        found[f"{edge}_transition"] = when(high * VDD) - when(low * VDD)
    return found


# DELAY AND SLEW OF AN RC AGAINST THE CLOSED FORM

@pytest.mark.ngspice
@pytest.mark.parametrize("slew", [10 * PS, 500 * PS])
def test_rc_delay_and_slew_match_hand_calculation(tmp_path, flow_setting, rc_planner, rc_sides, slew):
    setting = flow_setting("flow_rc", CASES / "flow_rc.spice")
    (rise,), (fall,) = rc_sides["rise"], rc_sides["fall"]
    points = arcs.build_points(setting, rc_planner, (rise, fall), slew, LOAD, SETTLE_SCALE)

    ramp_time = slew / (0.8 - 0.2)
    assert stimulus.ramp(slew, setting.thresholds, "rise") == pytest.approx(ramp_time, rel=1e-12, abs=0)
    for point in points:
        assert point["step"] == pytest.approx(min(ramp_time, stimulus.MAX_STEP), rel=1e-12, abs=0)
        assert float(point["tmax"]) == pytest.approx(point["step"], rel=1e-4, abs=0)

    deck, measure, salt = arcs.edge_request(setting, f"rc_{slew / PS:.0f}ps", points)
    found = [events[0] for events in ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points]
    measured = arcs.table_values(found)

    expected = hand_edges([point["events"][0] for point in points], ramp_time,
                          [float(point["tstop"]) for point in points])
    assert [event["output_edge"] for event in found] == ["rise", "fall"]
    for name, value in expected.items():
        assert abs(measured[name] - value) < 0.2 * PS, (
            f"{name} at {slew / PS:.0f} ps: measured {measured[name] / PS:.4f} ps, hand {value / PS:.4f} ps")


@pytest.mark.ngspice
def test_rc_hand_calculation_misses_at_a_cap_past_the_rule(tmp_path, flow_setting, rc_planner, rc_sides, monkeypatch):
    # The halving test at the four corners of the kit's tables allows a 20 ps cap, but this closed form does not: at
    # 15 ps the fall delay at a 10 ps slew lies more than 0.2 ps from it, which is why the rule stops at 10 ps.
    monkeypatch.setattr(stimulus, "MAX_STEP", 15 * PS)
    setting = flow_setting("flow_rc", CASES / "flow_rc.spice")
    (rise,), (fall,) = rc_sides["rise"], rc_sides["fall"]
    points = arcs.build_points(setting, rc_planner, (rise, fall), 10 * PS, LOAD, SETTLE_SCALE)
    assert [point["step"] for point in points] == [15 * PS, 15 * PS]
    deck, measure, salt = arcs.edge_request(setting, "rc_cap15", points)
    found = [events[0] for events in ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points]
    measured = arcs.table_values(found)
    expected = hand_edges([point["events"][0] for point in points], 10 * PS / 0.6,
                          [float(point["tstop"]) for point in points])
    assert max(abs(measured[name] - value) for name, value in expected.items()) > 0.2 * PS


# EDGE CHECKS ON SYNTHETIC WAVEFORMS

TIME = np.linspace(0.0, 10e-9, 2001)
EVENT_START, EVENT_END = 1e-9, 9e-9
OUTPUT_FROM, OUTPUT_TO = 2e-9, 4e-9


def synthetic(edge, away_before=0.0, short_after=0.0, source_moves=True):
    """(event, source, output): the output starts away_before off its old rail and ends short_after off the new."""
    source = np.interp(TIME, [0, EVENT_START, EVENT_START + 0.1e-9, 10e-9], [0, 0, VDD, VDD])
    if not source_moves:
        source = np.zeros_like(TIME)
    output = np.interp(TIME, [0, OUTPUT_FROM, OUTPUT_TO, 10e-9],
                       [away_before, away_before, VDD - short_after, VDD - short_after])
    if edge == "fall":
        source, output = VDD - source, VDD - output
    event = {"pin": "A", "pin_edge": edge, "output": "Y", "output_edge": edge, "start": EVENT_START, "end": EVENT_END}
    return event, source, output


def expected_edge(away_before, short_after):
    slope = (VDD - short_after - away_before) / (OUTPUT_TO - OUTPUT_FROM)
    arrival = OUTPUT_FROM + (0.5 * VDD - away_before) / slope
    return arrival - (EVENT_START + 0.05e-9), 0.6 * VDD / slope


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("away, short", [(0.0, 0.0), (0.0199, 0.0), (0.0, 0.0199)])
def test_measure_event_within_settle_limits(kit_thresholds, edge, away, short):
    event, source, output = synthetic(edge, away_before=away * VDD, short_after=short * VDD)
    found = arcs.measure_event(TIME, source, output, event, VDD, kit_thresholds)
    delay, transition = expected_edge(away * VDD, short * VDD)
    assert found["output_edge"] == edge
    assert found["delay"] == pytest.approx(delay, abs=1e-18)
    assert found["transition"] == pytest.approx(transition, abs=1e-18)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("away, short, message", [(0.0201, 0.0, "not on its"), (0.0, 0.0201, "not settled")])
def test_measure_event_past_settle_limits(kit_thresholds, edge, away, short, message):
    event, source, output = synthetic(edge, away_before=away * VDD, short_after=short * VDD)
    with pytest.raises(waveform.CrossingError, match=message):
        arcs.measure_event(TIME, source, output, event, VDD, kit_thresholds)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_measure_event_source_that_never_moves(kit_thresholds, edge):
    event, source, output = synthetic(edge, source_moves=False)
    with pytest.raises(waveform.CrossingError, match="no"):
        arcs.measure_event(TIME, source, output, event, VDD, kit_thresholds)


def test_measure_event_source_moving_the_other_way(kit_thresholds):
    event, _, output = synthetic("rise")
    _, falling_source, _ = synthetic("fall")
    with pytest.raises(waveform.CrossingError, match="rise crossing"):
        arcs.measure_event(TIME, falling_source, output, event, VDD, kit_thresholds)


def test_edge_measure_wants_one_plot(kit_thresholds):
    measure = arcs.EdgeMeasure(VDD, kit_thresholds, [[]])
    with pytest.raises(ngspice.SimulationError, match="0 plots"):
        measure(0, [])


# ARCS FROM SPECIFY PATHS

def test_arcs_from_declared():
    paths = [
        DeclaredPath("A", "X", sense="positive"),
        DeclaredPath("B", "X", sense="negative"),
        DeclaredPath("C", "X"),
        DeclaredPath("GATE", "Q", edge="posedge", sense="positive", data="D"),
        DeclaredPath("CLK_N", "Q", edge="negedge", data="D"),
    ]
    assert arcs.arcs_from_declared("cell", paths) == [
        Arc("cell", "A", "X", "combinational", "positive_unate", {"rise": ["rise"], "fall": ["fall"]}),
        Arc("cell", "B", "X", "combinational", "negative_unate", {"rise": ["fall"], "fall": ["rise"]}),
        Arc("cell", "C", "X", "combinational", "non_unate", {"rise": ["rise", "fall"], "fall": ["rise", "fall"]}),
        Arc("cell", "GATE", "Q", "rising_edge", "non_unate", {"rise": ["rise"], "fall": ["rise"]}, "D"),
        Arc("cell", "CLK_N", "Q", "falling_edge", "non_unate", {"rise": ["fall"], "fall": ["fall"]}, "D"),
    ]


# SLOWEST SIDE STATE AND TIMING GROUPS

@dataclasses.dataclass(frozen=True)
class FakeSide:
    name: str
    condition: str

    def when(self, model):
        return self.condition


FIRST, SECOND = FakeSide("first", "GATE"), FakeSide("second", "!GATE")


@pytest.mark.parametrize("delays, slowest", [
    ({FIRST: [100 * PS, 200 * PS, 300 * PS, 400 * PS], SECOND: [101 * PS, 199 * PS, 301 * PS, 401 * PS]}, SECOND),
    ({FIRST: [101 * PS, 201 * PS, 301 * PS, 400 * PS], SECOND: [100 * PS, 200 * PS, 300 * PS, 500 * PS]}, FIRST),
    ({FIRST: [10 * PS, 10 * PS, 30 * PS, 30 * PS], SECOND: [20 * PS, 20 * PS, 5 * PS, 5 * PS]}, FIRST),
], ids=["most corners", "corners before sum", "sum breaks a tie in corners"])
def test_slowest_in_both_orders(delays, slowest):
    assert arcs.slowest([FIRST, SECOND], delays) == slowest
    assert arcs.slowest([SECOND, FIRST], delays) == slowest


@pytest.mark.parametrize("base, gap, exceeds", [
    (100 * PS, 5.01 * PS, True),
    (100 * PS, 4.99 * PS, False),
    (10 * PS, 2.01 * PS, True),
    (10 * PS, 1.99 * PS, False),
], ids=["5% past", "5% inside", "floor past", "floor inside"])
def test_spread_exceeds(base, gap, exceeds):
    slow = [base] * 4
    fast = [base] * 3 + [base - gap]
    assert arcs.spread_exceeds([slow, fast], 5.0, 2 * PS) is exceeds
    assert arcs.spread_exceeds([fast, slow], 5.0, 2 * PS) is exceeds


@pytest.mark.parametrize("slow, fast", [(100.0, 95.0), (10.0, 8.0), (200.0, 190.0)],
                         ids=["5% exactly", "floor exactly", "5% exactly, larger"])
def test_spread_equal_to_the_bound_does_not_split(slow, fast):
    # unit-free values whose spread equals the bound exactly in floating point
    assert slow - fast == tables.bound(slow, 5.0, 2.0)
    assert arcs.spread_exceeds([[slow] * 4, [slow] * 3 + [fast]], 5.0, 2.0) is False
    assert arcs.spread_exceeds([[slow] * 3 + [fast], [slow] * 4], 5.0, 2.0) is False


def group_case(gap, transition_gap=0.0):
    """Two side states an edge, GATE and !GATE; the rise delays and the fall transitions are gap and transition_gap
    apart, and every other pair agrees."""
    rise_first, rise_second = FakeSide("rise first", "GATE"), FakeSide("rise second", "!GATE")
    fall_first, fall_second = FakeSide("fall first", "GATE"), FakeSide("fall second", "!GATE")
    delays = {rise_first: [100 * PS] * 4, rise_second: [100 * PS - gap] * 4,
              fall_first: [80 * PS] * 4, fall_second: [81 * PS] * 4}
    transitions = {rise_first: [60 * PS] * 4, rise_second: [60 * PS] * 4,
                   fall_first: [50 * PS] * 4, fall_second: [50 * PS] * 3 + [50 * PS + transition_gap]}
    sides = {"rise": [rise_first, rise_second], "fall": [fall_first, fall_second]}
    return sides, delays, transitions, (rise_first, rise_second, fall_first, fall_second)


def test_group_sides_within_bound():
    sides, delays, transitions, (rise_first, _, _, fall_second) = group_case(4.9 * PS, 2.6 * PS)
    assert arcs.group_sides(None, sides, delays, transitions) == [(None, {"rise": rise_first, "fall": fall_second})]


def test_group_sides_split_by_when():
    sides, delays, transitions, (rise_first, rise_second, fall_first, fall_second) = group_case(5.1 * PS)
    assert arcs.group_sides(None, sides, delays, transitions) == [
        ("!GATE", {"rise": rise_second, "fall": fall_second}), ("GATE", {"rise": rise_first, "fall": fall_first})]


@pytest.mark.parametrize("gap", [2.8 * PS, -2.8 * PS], ids=["second slower", "first slower"])
def test_group_sides_split_by_transitions_alone(gap):
    # the delays agree; the fall transitions at one corner are 2.8 ps apart, past 5% of 52.8 ps (2.64 ps), in either
    # order of the two states
    sides, delays, transitions, (rise_first, rise_second, fall_first, fall_second) = group_case(0.0)
    fall_slow, fall_fast = (fall_second, fall_first) if gap > 0 else (fall_first, fall_second)
    transitions[fall_slow] = [50 * PS] * 3 + [52.8 * PS]
    transitions[fall_fast] = [50 * PS] * 4
    assert arcs.group_sides(None, sides, delays, transitions) == [
        ("!GATE", {"rise": rise_second, "fall": fall_second}), ("GATE", {"rise": rise_first, "fall": fall_first})]


def test_group_sides_transitions_just_inside_the_bound_share_a_group():
    # 2.6 ps apart at 52.6 ps: inside 5% of it (2.63 ps)
    sides, delays, transitions, (rise_first, _, _, fall_second) = group_case(0.0, 2.6 * PS)
    (group,) = arcs.group_sides(None, sides, delays, transitions)
    assert group[0] is None


# SIDE-STATE SCAN

def scan_with_recorded_points(monkeypatch, flow_setting, rc_planner):
    """Drive scan_flow on the flow_rc buffer with a stand-in point builder; each delay encodes its slew and load."""
    requested = []

    def recording_points(setting, planner, sides, slew, load, scale, transition=np.inf):
        requested.append((slew, load))
        return [{"step": 1e-12, "slew": slew, "load": load, "sides": (side,)} for side in sides]
    monkeypatch.setattr(arcs, "build_points", recording_points)

    def code(slew, load):
        return slew + 1e3 * load

    setting = flow_setting("flow_rc", CASES / "flow_rc.spice")
    arc = Arc("flow_rc", "A", "Y", "combinational", "positive_unate", {"rise": ["rise"], "fall": ["fall"]})
    flow = arcs.scan_flow(setting, rc_planner, arc, 100 * FF, SETTLE_SCALE, 1.5e-9)
    job, points = next(flow)
    found = [[{"output_edge": side.output_edge, "delay": code(point["slew"], point["load"]), "transition": 10 * PS}
              for side in point["sides"]] for point in points]
    with pytest.raises(StopIteration) as stop:
        flow.send(found)
    return stop.value.value, requested, code


def test_scan_runs_each_of_the_four_grid_corners(monkeypatch, flow_setting, rc_planner):
    scan, requested, code = scan_with_recorded_points(monkeypatch, flow_setting, rc_planner)
    corners = [(10 * PS, 0.5 * FF), (10 * PS, 100 * FF), (1.5e-9, 0.5 * FF), (1.5e-9, 100 * FF)]
    assert np.array(scan.corners) == pytest.approx(np.array(corners), rel=1e-12, abs=0)
    assert len(set(requested)) == 4 and set(requested) == set(scan.corners)
    for row in scan.rows:
        assert row.delays == pytest.approx([code(*corner) for corner in corners], rel=1e-12, abs=0)


def test_scan_keeps_the_transition_of_each_side_at_each_corner(monkeypatch, flow_setting, rc_planner):
    scan, requested, _ = scan_with_recorded_points(monkeypatch, flow_setting, rc_planner)
    # one settled transient for each side at each corner: the buffer's rise and fall at four corners
    assert len(requested) == 2 * 4 and all(requested.count(corner) == 2 for corner in scan.corners)
    assert all(values == [10 * PS] * 4 for values in scan.transitions.values())


def test_scan_axes_start_at_the_stated_least_slew_and_load(monkeypatch, flow_setting, rc_planner):
    scan, _, _ = scan_with_recorded_points(monkeypatch, flow_setting, rc_planner)
    assert len(scan.slews) == 7 and len(scan.loads) == 7
    assert scan.slews[0] == pytest.approx(10 * PS, rel=1e-12, abs=0) and scan.slews[-1] == 1.5e-9
    assert scan.loads[0] == pytest.approx(0.5 * FF, rel=1e-12, abs=0) and scan.loads[-1] == 100 * FF
    assert np.diff(np.log(scan.loads)) == pytest.approx(np.full(6, np.log(200) / 6), rel=1e-9)


# MAXIMUM CAPACITANCE SEARCH

def test_next_load_exact_on_a_line():
    loads = [20 * FF, 60 * FF, 180 * FF]
    slews = [30 * PS + 5e3 * load for load in loads]
    target = 30 * PS + 5e3 * 100 * FF
    assert arcs.next_load(loads, slews, target) == pytest.approx(100 * FF, rel=1e-12, abs=0)


@pytest.mark.parametrize("target, load", [
    (100 * PS, 6 * FF),    # above the range: the line through the two largest loads
    (5 * PS, 0.5 * FF),    # below the range: the line through the two smallest
    (30 * PS, 2.5 * FF),   # inside: the line through the bracketing pair
])
def test_next_load_picks_the_nearest_pair(target, load):
    loads, slews = [4 * FF, 1 * FF, 2 * FF], [60 * PS, 10 * PS, 20 * PS]
    assert arcs.next_load(loads, slews, target) == pytest.approx(load, rel=1e-12, abs=0)


@pytest.mark.parametrize("slews", [[10 * PS, 10 * PS, 20 * PS], [10 * PS, 30 * PS, 20 * PS]])
def test_next_load_slews_that_do_not_grow(slews):
    with pytest.raises(ValueError, match="does not grow"):
        arcs.next_load([1 * FF, 2 * FF, 4 * FF], slews, 15 * PS)


@pytest.mark.parametrize("loads, slews", [([1 * FF], [10 * PS]), ([], [])])
def test_next_load_needs_two_loads(loads, slews):
    with pytest.raises(ValueError, match="two loads"):
        arcs.next_load(loads, slews, 15 * PS)


def cubic_slew(load):
    return 0.1e-9 + 1.5e-9 * (load / (400 * FF)) ** 3


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_max_capacitance_converges_on_its_last_round(monkeypatch, flow_setting, rc_planner, slow):
    def stand_in(setting, planner, sides, slew, load, scale, transition=np.inf):
        return [{"load": load, "sides": (side,)} for side in sides]
    monkeypatch.setattr(arcs, "build_points", stand_in)

    # the other edge is faster, so the search follows the slower one
    def events(point):
        side = point["sides"][0]
        scale = 1.0 if side.output_edge == slow else 0.8
        return [{"output_edge": side.output_edge, "transition": scale * cubic_slew(point["load"])}]

    setting = flow_setting("flow_rc", CASES / "flow_rc.spice")
    arc = Arc("flow_rc", "A", "Y", "combinational", "positive_unate", {"rise": ["rise"], "fall": ["fall"]})
    search = arcs.max_capacitance_flow(setting, rc_planner, [arc], 1.5e-9, 1.5e-9)
    jobs = []
    job, points = next(search)
    with pytest.raises(StopIteration) as stop:
        while True:
            jobs.append(job)
            job, points = search.send([events(point) for point in points])
    found = stop.value.value

    # secant rounds 1 to 5 stop 47.7, 18.5, 6.0, 1.9 and 0.57% short of 1.5 ns, and round 6 lies within 0.2%
    assert jobs == [f"maxcap{number}" for number in range(7)]
    assert found.max_capacitance == pytest.approx(390.7 * FF, rel=0, abs=0.05 * FF)
    assert found.slew == cubic_slew(found.max_capacitance)
    assert abs(found.slew / 1.5e-9 - 1) <= arcs.MAX_CAP_TOLERANCE
    assert found.loads[:len(arcs.FIRST_LOADS)] == list(arcs.FIRST_LOADS) and len(found.loads) == 10


# STEP-HALVING CONVERGENCE

def test_convergence_just_under_limit():
    ok, worst, change = arcs.convergence_ok({"rise delay": 0.05 * PS, "fall delay": 0.199 * PS})
    assert ok and worst == "fall delay" and change == 0.199 * PS


def test_convergence_just_over_limit():
    ok, worst, change = arcs.convergence_ok({"rise delay": 0.05 * PS, "fall delay": 0.201 * PS})
    assert not ok and worst == "fall delay" and change == 0.201 * PS


def test_convergence_worst_in_both_orders():
    first = {"a": 0.3 * PS, "b": 0.1 * PS}
    second = {"b": 0.1 * PS, "a": 0.3 * PS}
    assert arcs.convergence_ok(first) == arcs.convergence_ok(second) == (False, "a", 0.3 * PS)


def test_convergence_needs_a_comparison():
    with pytest.raises(ValueError, match="no step-halving"):
        arcs.convergence_ok({})


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_measure_event_transient_cut_short(kit_thresholds, edge):
    event, source, output = synthetic(edge)
    cut = TIME <= EVENT_END - 0.5e-9
    with pytest.raises(waveform.CrossingError, match="transient stops"):
        arcs.measure_event(TIME[cut], source[cut], output[cut], event, VDD, kit_thresholds)


# STEP RULE

@pytest.mark.parametrize("ramp_time, transition, step", [
    (6 * PS, 9 * PS, 6 * PS), (9 * PS, 6 * PS, 6 * PS),
    (2.5e-9, 8 * PS, 8 * PS), (8 * PS, 2.5e-9, 8 * PS), (16.7 * PS, 40 * PS, stimulus.MAX_STEP),
    (2.5e-9, 605 * PS, stimulus.MAX_STEP), (stimulus.MAX_STEP * 1.001, np.inf, stimulus.MAX_STEP),
    (stimulus.MAX_STEP * 0.999, np.inf, stimulus.MAX_STEP * 0.999)])
def test_step_is_the_least_of_ramp_transition_and_cap(ramp_time, transition, step):
    assert stimulus.max_step(ramp_time, transition) == pytest.approx(step, rel=1e-12, abs=0)


@pytest.mark.parametrize("ramp_time, transition", [(0.0, 10 * PS), (10 * PS, 0.0), (-1 * PS, np.inf)])
def test_step_needs_a_positive_ramp_and_transition(ramp_time, transition):
    with pytest.raises(stimulus.PlanError, match="positive"):
        stimulus.max_step(ramp_time, transition)


def corner_scan(transitions):
    """A Scan of the flow_rc buffer over 10 ps to 1.5 ns and 0.5 to 100 fF with the given corner transitions."""
    return arcs.Scan(arc=None, slews=[10 * PS, 100 * PS, 1.5e-9], loads=[0.5 * FF, 10 * FF, 100 * FF],
                     corners=arcs.grid_corners([10 * PS, 1.5e-9], [0.5 * FF, 100 * FF]), rows=[], groups=[],
                     transitions=transitions)


def test_transition_estimate_is_bilinear_between_corners():
    # corners in grid_corners order: (fast, light), (fast, heavy), (slow, light), (slow, heavy), all different
    scan = corner_scan({"rise": [10 * PS, 600 * PS, 40 * PS, 700 * PS]})
    assert scan.transition(["rise"], 10 * PS, 0.5 * FF) == pytest.approx(10 * PS, rel=1e-12)
    assert scan.transition(["rise"], 1.5e-9, 100 * FF) == pytest.approx(700 * PS, rel=1e-12)
    # off the grid in both axes, and in the last interval of each
    slew, load = 10 * PS + 0.25 * (1.49e-9), 0.5 * FF + 0.75 * 99.5 * FF
    hand = 0.75 * 0.25 * 10 + 0.75 * 0.75 * 600 + 0.25 * 0.25 * 40 + 0.25 * 0.75 * 700
    assert scan.transition(["rise"], slew, load) == pytest.approx(hand * PS, rel=1e-9)
    assert scan.transition(["rise"], 1.4e-9, 90 * FF) < 700 * PS


def test_transition_estimate_takes_the_least_edge_in_both_orders():
    transitions = {"rise": [10 * PS, 600 * PS, 40 * PS, 700 * PS], "fall": [12 * PS, 500 * PS, 30 * PS, 650 * PS]}
    scan = corner_scan(transitions)
    assert scan.transition(["rise", "fall"], 1.5e-9, 100 * FF) == pytest.approx(650 * PS, rel=1e-12)
    assert scan.transition(["fall", "rise"], 10 * PS, 0.5 * FF) == pytest.approx(10 * PS, rel=1e-12)


def test_transition_estimate_holds_the_edge_value_past_the_grid():
    scan = corner_scan({"rise": [10 * PS, 600 * PS, 40 * PS, 700 * PS]})
    assert scan.transition(["rise"], 1 * PS, 0.1 * FF) == pytest.approx(10 * PS, rel=1e-12)


def table_flow_changes(monkeypatch, flow_setting, rc_planner, halved_delay):
    """Drive table_flow on the flow_rc buffer with made-up bilinear results; the halved run at the slow, heavy
    corner reads its delay moved by halved_delay. Returns the flow's ArcTables and the first round's points."""
    def stand_in(setting, planner, sides, slew, load, scale, transition=np.inf):
        return [{"step": 1 * PS, "tmax": "1e-12", "tstep": "1e-12", "slew": slew, "load": load, "sides": (side,)}
                for side in sides]
    monkeypatch.setattr(arcs, "build_points", stand_in)

    setting = flow_setting("flow_rc", CASES / "flow_rc.spice")
    arc = Arc("flow_rc", "A", "Y", "combinational", "positive_unate", {"rise": ["rise"], "fall": ["fall"]})
    (rise,), (fall,) = [rc_planner.side_states("A", edge, "Y", edge) for edge in ("rise", "fall")]
    scan = corner_scan({rise: [10 * PS, 600 * PS, 40 * PS, 700 * PS], fall: [10 * PS, 600 * PS, 40 * PS, 700 * PS]})
    scan = dataclasses.replace(scan, arc=arc, slews=[10 * PS, 1.5e-9], loads=[0.5 * FF, 100 * FF])

    def events(point):
        delay = 50 * PS + 0.1 * point["slew"] + 2e3 * point["load"]
        if point["step"] == 0.5 * PS and point["slew"] == 1.5e-9 and point["load"] == 100 * FF:
            delay += halved_delay
        return [{"output_edge": side.output_edge, "delay": delay, "transition": 20 * PS} for side in point["sides"]]

    flow = arcs.table_flow(setting, rc_planner, scan, None, {"rise": rise, "fall": fall}, SETTLE_SCALE)
    job, points = next(flow)
    first = points
    try:
        while True:
            job, points = flow.send([events(point) for point in points])
    except StopIteration as stop:
        return stop.value, first


def test_table_flow_halves_the_step_at_all_four_corners(monkeypatch, flow_setting, rc_planner):
    tables, first = table_flow_changes(monkeypatch, flow_setting, rc_planner, 0.0)
    halves = [(point["slew"], point["load"], point["sides"][0].output_edge) for point in first
              if point["step"] == 0.5 * PS]
    # a settled transient of its own for the rise and for the fall at each corner
    assert sorted(halves) == sorted((slew, load, edge) for slew in (10 * PS, 1.5e-9) for load in (0.5 * FF, 100 * FF)
                                    for edge in ("rise", "fall"))
    assert len(tables.convergence) == 4 * 2 * 2
    assert arcs.convergence_ok(tables.convergence)[0]


@pytest.mark.parametrize("moved, ok", [(0.199 * PS, True), (0.201 * PS, False)])
def test_table_flow_step_change_at_the_limit(monkeypatch, flow_setting, rc_planner, moved, ok):
    tables, _ = table_flow_changes(monkeypatch, flow_setting, rc_planner, moved)
    passed, worst, change = arcs.convergence_ok(tables.convergence)
    assert passed == ok and change == pytest.approx(moved, rel=1e-6)
    assert worst.startswith("rise delay at 1500.0 ps, 100.00 fF") or worst.startswith("fall delay at 1500.0 ps, 100.00 fF")


# WHERE THE TABLES AND SIGNOFF PART

SETTINGS = {"ours": stimulus.OPTIONS, "tight": "method=gear reltol=1e-5 chgtol=1e-18 trtol=0.15",
            "trapezoidal": "method=trap"}


def run_at(setting, point, job, options, step, root):
    """The measured events of one point at other simulator options and another maximum step."""
    deck, measure, salt = arcs.edge_request(setting, job, [arcs.at_step(point, step)])
    deck = dataclasses.replace(deck, text=deck.text.replace(f".options {stimulus.OPTIONS}", f".options {options}"))
    assert f".options {options}" in deck.text
    (found,) = ngspice.run(deck, measure, root=root, salt=salt, origin=TEST_ORIGIN).points
    return found


def kit_work(cell, views):
    from catra import flow
    from catra.kit import Kit

    return flow.prepare(cell, "tt", views, flow.corner_models("tt", Kit()))


@pytest.mark.ngspice
def test_rule_at_the_fastest_clock_edge_is_within_the_limit_of_a_tight_run(tmp_path, sample_views):
    # dlclkp_4 CLK to GCLK at 10 ps and 0.5 fF: the rule's step there is the 10 ps cap. The trapezoidal run with
    # ngspice's own tolerances shows the error of about 1 ps that a loose integration leaves at this edge.
    work = kit_work("sky130_fd_sc_hd__dlclkp_4", sample_views)
    sides = arcs.all_sides(work.planner, work.arcs[0])
    points = arcs.build_points(work.setting, work.planner, (sides["rise"][0], sides["fall"][0]), 10 * PS, 0.5 * FF,
                               arcs.SWEEP_SCALE)
    assert [point["step"] for point in points] == [stimulus.MAX_STEP] * 2
    found = {settings: [event for number, point in enumerate(points)
                        for event in run_at(work.setting, point, f"{settings}-{number}", SETTINGS[settings],
                                            point["step"] if settings != "tight" else 0.1 * PS, tmp_path)]
             for settings in SETTINGS}
    assert [event["output_edge"] for event in found["ours"]] == ["rise", "fall"]
    for quantity in ("delay", "transition"):
        ours = [abs(one[quantity] - two[quantity]) for one, two in zip(found["ours"], found["tight"])]
        assert max(ours) < arcs.CONVERGENCE_LIMIT, (quantity, found)
    loose = [abs(one["delay"] - two["delay"]) for one, two in zip(found["trapezoidal"], found["tight"])]
    assert max(loose) > 0.8 * PS, found


@pytest.mark.ngspice
def test_set_up_walk_and_not_the_settings_moves_the_latch_d_rise(tmp_path, sample_views):
    # signoff's run of D to Q rise of dlxtp_1 at 23 ps and 3.3 fF starts from the operating point with GATE high,
    # and read 1.8 ps slower than our table of the earlier rule. The edge after that rule's set-up walk and the edge
    # the tables now hold, from the settled start, each at our settings and at tight ones, show that the walk moves
    # the value and the settings do not.
    work = kit_work("sky130_fd_sc_hd__dlxtp_1", sample_views)
    planner, setting = work.planner, work.setting
    arc = next(item for item in work.arcs if item.pin == "D")
    side = next(item for item in arcs.all_sides(planner, arc)["rise"] if item.label(planner.model) == "GATE=1 buf_Q=0")
    slew, load = 23.05 * PS, 3.289 * FF

    # the walk starts from the all-x state and so has no .nodeset to give
    walked = arcs.walked_point(setting, planner, (side,), slew, load, arcs.SWEEP_SCALE)
    walk_setting = dataclasses.replace(setting, storage=None)
    (settled,) = arcs.build_points(setting, planner, (side,), slew, load, arcs.SWEEP_SCALE)
    assert settled["events"][0]["storage"] == settled["storage"] and settled["storage"]
    assert settled["step"] == walked["step"]
    assert (settled["events"][0]["end"] - settled["events"][0]["start"]
            == pytest.approx(walked["events"][0]["end"] - walked["events"][0]["start"], rel=1e-12, abs=0))
    assert settled["events"][0]["start"] < walked["events"][0]["start"]

    delays = {}
    for name, point, used in (("walked", walked, walk_setting), ("settled", settled, setting)):
        for settings, step in (("ours", point["step"]), ("tight", 0.1 * PS)):
            found = run_at(used, point, f"{name}-{settings}", SETTINGS[settings], step, tmp_path)
            delays[name, settings] = found[0]["delay"]

    assert abs(delays["walked", "ours"] - delays["walked", "tight"]) < 0.1 * PS, delays
    assert abs(delays["settled", "ours"] - delays["settled", "tight"]) < 0.1 * PS, delays
    assert 1.5 * PS < delays["settled", "tight"] - delays["walked", "tight"] < 2.1 * PS, delays
