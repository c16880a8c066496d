import dataclasses
import re
import types

import numpy as np
import pytest

from catra import constraints, flow, ngspice, rawfile, stimulus, tables, vericell, waveform
from catra.kit import Kit

from conftest import TEST_ORIGIN

PS = 1e-12
LATCH = "sky130_fd_sc_hd__dlxtp_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_4"
GATE_RISE = types.SimpleNamespace(pin="GATE", pin_edge="rise", reference="CLK", reference_edge="rise", when=None)
D_RISE = types.SimpleNamespace(pin="D", pin_edge="rise", reference="GATE", reference_edge="fall", when=None)
D_FALL = types.SimpleNamespace(pin="D", pin_edge="fall", reference="GATE", reference_edge="fall", when=None)
GATE_FALL = types.SimpleNamespace(pin="GATE", pin_edge="fall", reference="CLK", reference_edge="rise", when=None)
MIDDLE = float(tables.geometric_axis(constraints.LEAST_SLEW, constraints.MOST_SLEW, constraints.START_POINTS)[1])
SCAN_STEPS = range(-6, 7)    # in ps about the bisected value


# KIT CELLS AND THEIR DECKS

def kit_setting(cell, views):
    model = vericell.load(views / f"{cell}.v")
    setting = flow.cell_setting(cell, "tt", views, flow.corner_models("tt", Kit()), model)
    return setting, stimulus.Planner(model)


def vectors(setting):
    return [f"v({pin.lower()})" for pin in setting.inputs + setting.outputs]


def run_folder(root, deck):
    return root / "runs" / deck.cell / deck.corner / deck.job


def large_skew_delay(setting, frame, root):
    deck, measure, salt = constraints.delay_request(setting, f"{frame.check.name}-delay",
                                                    [constraints.delay_point(setting, frame)])
    (events,) = ngspice.run(deck, measure, root=root, salt=salt, origin=TEST_ORIGIN).points
    return events[0]["delay"]


def bisection(setting, frame, delay, root, keep_raw=False):
    """(deck, measure, result) of one point bisected in the constraint deck from its coarse scan."""
    check = frame.check
    point = constraints.deck_point(setting, frame, delay)
    deck, measure, salt = constraints.constraint_request(setting, check, f"{check.name}-bisect", [point])
    (result,) = ngspice.run(deck, measure, root=root, keep_raw=keep_raw, salt=salt, origin=TEST_ORIGIN).points
    assert not result["void"], f"{check.cell} {check.name}: {result['void']}"
    return deck, measure, result


@dataclasses.dataclass
class JudgedScan:
    """Python's pass test of each point of a transient deck, over the window of its own skew."""
    check: constraints.Check
    vdd: float
    windows: list

    def __call__(self, index, plots):
        (plot,) = plots
        start, end = self.windows[index]
        passed, extreme = constraints.judge(self.check, self.vdd, plot.time,
                                            plot[f"v({self.check.output.lower()})"], start, end)
        return {"passed": passed, "extreme": extreme}


def run_skews(setting, frame, skews, delay, job, root, keep_raw=False):
    """(deck, [{passed, extreme}]) of the ordinary transient deck with one point at each skew."""
    points = [constraints.transient_point(setting, frame, skew) for skew in skews]
    deck = stimulus.deck_for(setting, job, points, vectors(setting))
    measure = JudgedScan(frame.check, setting.vdd, [frame.window(skew, delay) for skew in skews])
    found = ngspice.run(deck, measure, root=root, keep_raw=keep_raw, salt=stimulus.code_salt(constraints.CODE),
                        origin=TEST_ORIGIN).points
    return deck, found


# A STAY CHECK JUDGED OVER ITS WINDOW, NOT AT A DEADLINE

@pytest.mark.ngspice
def test_clock_gate_hold_fails_a_late_false_edge_that_a_deadline_sample_passes(tmp_path, sample_views):
    setting, planner = kit_setting(CLOCK_GATE, sample_views)
    vdd = setting.vdd
    hold = constraints.plan_check(CLOCK_GATE, planner, GATE_RISE, "hold_rising")
    enabled = constraints.plan_check(CLOCK_GATE, planner, GATE_RISE, "setup_rising")
    assert (hold.kind, hold.output, hold.rail) == ("stay", "GCLK", "0")
    assert (enabled.kind, enabled.output, enabled.origin) == ("switch", "GCLK", "reference")
    hold_frame = constraints.frame(setting, planner, hold, 10 * PS, 10 * PS)
    enabled_frame = constraints.frame(setting, planner, enabled, 10 * PS, 10 * PS)

    delay = large_skew_delay(setting, enabled_frame, tmp_path)
    _, _, result = bisection(setting, hold_frame, None, tmp_path)
    value, failing = result["value"], result["failing"]
    assert -40 * PS < failing, result

    # FAILING AND PASSING RUNS
    skews = [-40 * PS, value + constraints.CONFIRM]
    deck, found = run_skews(setting, hold_frame, skews, None, "r3", tmp_path, keep_raw=True)
    folder = run_folder(tmp_path, deck)
    (late,), (held,) = rawfile.read(folder / "p0.raw"), rawfile.read(folder / "p1.raw")

    # GATE 40 ps before CLK lies under 2 ps past the bisected hold value. GCLK then rises about 210 ps after CLK, over
    # twice the 88 ps delay at a large skew, so it is still low when the deadline of the enabled case samples it.
    start, end = hold_frame.window(skews[0])
    time, gclk = late.time, late["v(gclk)"]
    passed, extreme = constraints.judge(hold, vdd, time, gclk, start, end)
    peak = constraints.window_extreme(time, gclk, start, end, "max")
    assert not passed and not found[0]["passed"], (extreme, found)
    assert peak > 0.9 * vdd, peak
    clock = waveform.crossing(time, late["v(clk)"], setting.thresholds.input["rise"] * vdd, "rise",
                              hold_frame.reference_start(skews[0]), hold_frame.reference_end(skews[0]))
    deadline = clock + constraints.PUSHOUT * delay
    at_deadline = float(np.interp(deadline, time, gclk))
    assert at_deadline < 0.5 * vdd, (deadline, at_deadline)
    false_edge = waveform.crossing(time, gclk, 0.5 * vdd, "rise", clock, end)
    assert false_edge > deadline, (clock, deadline, false_edge)

    start, end = hold_frame.window(skews[1])
    passed, extreme = constraints.judge(hold, vdd, held.time, held["v(gclk)"], start, end)
    peak = constraints.window_extreme(held.time, held["v(gclk)"], start, end, "max")
    assert passed and found[1]["passed"], (extreme, found)
    assert peak < constraints.GLITCH * vdd, peak


# A BISECTED VALUE AGAINST A FIXED-STEP SCAN

@pytest.mark.ngspice
@pytest.mark.parametrize("cell, predicted, timing_type, related_slew, constrained_slew, kind", [
    (LATCH, D_RISE, "setup_falling", 10 * PS, 122 * PS, "switch"),
    # at the fastest edges the deadline falls between the samples of a steep output
    (LATCH, D_FALL, "setup_falling", 10 * PS, 10 * PS, "switch"),
    (CLOCK_GATE, GATE_RISE, "hold_rising", 10 * PS, 10 * PS, "stay"),
    # every other table of the CI sample at the middle point of its start grid
    (LATCH, D_RISE, "hold_falling", MIDDLE, MIDDLE, "stay"),
    (LATCH, D_FALL, "hold_falling", MIDDLE, MIDDLE, "stay"),
    (CLOCK_GATE, GATE_RISE, "setup_rising", MIDDLE, MIDDLE, "switch"),
    (CLOCK_GATE, GATE_FALL, "setup_rising", MIDDLE, MIDDLE, "stay"),
    (CLOCK_GATE, GATE_FALL, "hold_rising", MIDDLE, MIDDLE, "switch"),
], ids=["latch-setup-switch", "latch-fall-setup-switch", "clock-gate-hold-stay", "latch-rise-hold",
        "latch-fall-hold", "clock-gate-rise-setup", "clock-gate-fall-setup", "clock-gate-fall-hold"])
def test_bisected_value_agrees_with_a_one_picosecond_scan(tmp_path, sample_views, cell, predicted, timing_type,
                                                          related_slew, constrained_slew, kind):
    setting, planner = kit_setting(cell, sample_views)
    check = constraints.plan_check(cell, planner, predicted, timing_type)
    assert check.kind == kind
    frame = constraints.frame(setting, planner, check, related_slew, constrained_slew)
    delay = large_skew_delay(setting, frame, tmp_path) if kind == "switch" else None
    _, _, result = bisection(setting, frame, delay, tmp_path)
    value, failing = result["value"], result["failing"]

    skews = [value + step * PS for step in SCAN_STEPS]
    _, found = run_skews(setting, frame, skews, delay, f"{check.name}-scan", tmp_path)
    verdicts = [point["passed"] for point in found]
    passing = [step for step, passed in zip(SCAN_STEPS, verdicts) if passed]
    assert passing, verdicts
    assert abs(min(passing)) <= 1, (value, failing, verdicts)
    for skew, passed in zip(skews, verdicts):
        if skew < failing:
            assert not passed, (skew, value, failing, verdicts)
        if skew > value:
            assert passed, (skew, value, failing, verdicts)


# RESULTS OF A BISECTION DECK THAT CANNOT BE READ

@pytest.mark.ngspice
def test_bisection_results_missing_or_garbled_fail(tmp_path, sample_views):
    setting, planner = kit_setting(CLOCK_GATE, sample_views)
    hold = constraints.plan_check(CLOCK_GATE, planner, GATE_RISE, "hold_rising")
    frame = constraints.frame(setting, planner, hold, 10 * PS, 10 * PS)
    deck, measure, result = bisection(setting, frame, None, tmp_path, keep_raw=True)
    folder = run_folder(tmp_path, deck)
    log = (folder / "ngspice.log").read_text()
    assert measure.read_deck(folder, log) == [result]

    lines = constraints.RESULT.search(log)[0]
    garbled = re.sub(r"^hi = \S+$", "hi = 1.2.3e-11", lines, count=1, flags=re.M)
    assert garbled != lines
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        measure.read_deck(folder, log.replace(lines, garbled))
    with pytest.raises(ngspice.SimulationError, match="no result for point 0"):
        measure.read_deck(folder, log.replace(lines, ""))

    (folder / "p0_outside.raw").unlink()
    with pytest.raises(ngspice.SimulationError, match="wrote no p0_outside.raw"):
        measure.read_deck(folder, log)
