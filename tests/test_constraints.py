import dataclasses
import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

from catra import constraints, flow, ngspice, rawfile, stimulus, tables, vericell, waveform
from catra.kit import Kit
from catra.records import (ConstraintPoint, ConstraintTable, HeldoutPoint, HeldoutReport, LimitedCell, RecordError,
                           RefinementSummary, from_json, to_json)

from conftest import TEST_ORIGIN

CASES = Path(__file__).parent / "cases"
PS = 1e-12
VDD = 1.8
PORTS = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
NO_MODELS = ngspice.ModelSection(library=Path("none"), section="none", lines=(), files=(), digest="none")
NO_STATE = stimulus.Situation((), ())
BASE = 2e-9

# The deck sees Q's kink only at its time steps, so its pass test is not exact. At the slews used here, brackets of
# 0.0001 ps placed from 0.05 ps below the hand edge up to it found the deck's edge up to 0.022 ps below the hand one.
SAMPLING = 0.05 * PS


# SYNTHETIC CELLS

@pytest.fixture
def synthetic(kit_thresholds):
    def make(cell):
        return stimulus.Setting(cell=cell, corner="tt", vdd=VDD, temp=25.0, netlist=CASES / f"{cell}.spice",
                                models=NO_MODELS, ports=list(PORTS), inputs=["D", "GATE"], outputs=["Q"],
                                thresholds=kit_thresholds)
    return make


def stay_check(cell, timing_type):
    # hold: D rises after GATE falls; setup: D falls before GATE rises
    pin_edge, reference_edge = ("rise", "fall") if timing_type.startswith("hold") else ("fall", "rise")
    return constraints.Check(cell, "D", pin_edge, "GATE", reference_edge, timing_type, None, "stay", "Q", "0", None,
                             NO_STATE, "")


def level(edge, after):
    return VDD if (edge == "rise") == after else 0.0


def hand_frame(check, thresholds, related_slew, constrained_slew):
    """A frame with both inputs ramping linearly through 50% of VDD, the earlier ramp starting at BASE."""
    related_ramp = stimulus.ramp(related_slew, thresholds, check.reference_edge)
    constrained_ramp = stimulus.ramp(constrained_slew, thresholds, check.pin_edge)
    old, new = level(check.pin_edge, False), level(check.pin_edge, True)
    reference_old, reference_new = level(check.reference_edge, False), level(check.reference_edge, True)
    return constraints.Frame(check, related_slew, constrained_slew, [], [0.0, old], [0.0, reference_old], BASE,
                             related_ramp / 2, related_ramp, constrained_ramp / 2, constrained_ramp / 2, old, new,
                             reference_old, reference_new, stimulus.max_step(min(related_ramp, constrained_ramp)))


def hand_edge(frame):
    # Q = min(D, GATE) peaks where the two ramps cross, at VDD * (1/2 - x / (related + constrained ramp)), so it
    # keeps below 10% of VDD exactly when x > 0.4 * (related + constrained ramp).
    related_ramp = frame.related_ramp
    constrained_ramp = frame.lead + frame.trail
    return 0.4 * (related_ramp + constrained_ramp)


def run_points(setting, check, job, points, root):
    deck, measure, salt = constraints.constraint_request(setting, check, job, points)
    return ngspice.run(deck, measure, root=root, salt=salt, origin=TEST_ORIGIN).points


def assert_found(point, edge):
    assert not point["void"], point["void"]
    assert point["value"] - point["failing"] <= constraints.RESOLUTION
    assert point["failing"] < edge + SAMPLING
    assert edge - SAMPLING < point["value"] <= edge + constraints.RESOLUTION + SAMPLING


def test_kit_thresholds_of_the_hand_frames(kit_thresholds):
    for edge in ("rise", "fall"):
        assert stimulus.ramp(12 * PS, kit_thresholds, edge) == pytest.approx(20 * PS, rel=1e-12, abs=0)
        assert kit_thresholds.input[edge] == 0.5


# PASS TESTS ON SYNTHETIC WAVEFORMS

DELAY = 100 * PS
SKEW = 50 * PS


def switch_check(rail, origin):
    return constraints.Check("synthetic", "D", "rise", "GATE", "rise", "setup_rising", None, "switch", "Q", rail,
                             origin, NO_STATE, "")


def plain_frame(check):
    # both ramps 20 ps long, crossing 10 ps in
    return constraints.Frame(check, 10 * PS, 10 * PS, [], [], [], BASE, 10 * PS, 20 * PS, 10 * PS, 10 * PS, 0.0, VDD,
                             VDD, 0.0, 1 * PS)


def switching(rail, crossing, stop):
    """An output ramping over 20 ps to rail, through 50% of VDD at crossing."""
    time = [0.0, crossing - 10 * PS, crossing + 10 * PS, stop]
    rising = [0.0, 0.0, VDD, VDD]
    return time, rising if rail == "1" else [VDD - value for value in rising]


@pytest.mark.parametrize("rail", ["1", "0"])
@pytest.mark.parametrize("origin", ["pin", "reference"])
@pytest.mark.parametrize("after, passes", [(109.9 * PS, True), (110.1 * PS, False)])
def test_switch_judged_from_its_deadline(rail, origin, after, passes):
    check = switch_check(rail, origin)
    frame = plain_frame(check)
    # a setup skew puts D first, so D starts at BASE and GATE crosses SKEW after D
    origin_time = BASE + 10 * PS if origin == "pin" else BASE + 10 * PS + SKEW
    start, end = frame.window(SKEW, DELAY)
    assert start == pytest.approx(origin_time + 110 * PS, abs=1e-18)
    assert end == pytest.approx(BASE + SKEW + 20 * PS + constraints.SETTLE, abs=1e-18)

    time, output = switching(rail, origin_time + after, end + 1e-9)
    passed, extreme = constraints.judge(check, VDD, time, output, start, end)
    assert passed is passes
    # at the deadline the ramp lies 0.1 ps, or 9 mV, from its 50% crossing
    past = 0.009 if passes else -0.009
    assert extreme == pytest.approx(0.9 + past if rail == "1" else 0.9 - past, abs=1e-9)


def test_switch_window_wants_a_delay():
    with pytest.raises(stimulus.PlanError, match="needs its delay"):
        plain_frame(switch_check("1", "pin")).window(SKEW)


def glitch(rail, peaks, times, stop):
    """An output on rail with a 2 ps triangle glitch of each height (share of VDD) centred at each time."""
    time, share = [0.0], [0.0]
    for peak, centre in zip(peaks, times):
        time += [centre - 1 * PS, centre, centre + 1 * PS]
        share += [0.0, peak, 0.0]
    time.append(stop)
    share.append(0.0)
    values = [VDD * value for value in share]
    return time, values if rail == "0" else [VDD - value for value in values]


@pytest.mark.parametrize("rail", ["0", "1"])
@pytest.mark.parametrize("peak, passes", [(0.099, True), (0.101, False)])
def test_stay_glitch_limit(rail, peak, passes):
    check = dataclasses.replace(stay_check("synthetic", "hold_falling"), rail=rail)
    frame = plain_frame(check)
    start, end = frame.window(SKEW)
    time, output = glitch(rail, [peak], [frame.reference_time(SKEW)], end + 1e-9)
    passed, extreme = constraints.judge(check, VDD, time, output, start, end)
    assert passed is passes
    assert extreme == pytest.approx(peak * VDD if rail == "0" else VDD - peak * VDD, abs=1e-12)


@pytest.mark.parametrize("rail", ["0", "1"])
@pytest.mark.parametrize("peaks", [(0.05, 0.15), (0.15, 0.05)])
def test_stay_takes_the_larger_glitch_in_either_order(rail, peaks):
    check = dataclasses.replace(stay_check("synthetic", "hold_falling"), rail=rail)
    frame = plain_frame(check)
    start, end = frame.window(SKEW)
    reference = frame.reference_time(SKEW)
    time, output = glitch(rail, peaks, [reference, reference + 100 * PS], end + 1e-9)
    passed, extreme = constraints.judge(check, VDD, time, output, start, end)
    assert not passed
    assert extreme == pytest.approx(0.15 * VDD if rail == "0" else 0.85 * VDD, abs=1e-12)


@pytest.mark.parametrize("offset, passes", [(-0.1 * PS, True), (0.1 * PS, False)])
def test_stay_window_start(offset, passes):
    # Q drops from half VDD to 0 in 0.1 ps, ending 0.1 ps before the window or starting 0.1 ps into it
    check = stay_check("synthetic", "hold_falling")
    start, end = plain_frame(check).window(SKEW)
    drop = start + offset
    time = [0.0, drop - (0.1 * PS if offset < 0 else 0.0), drop + (0.0 if offset < 0 else 0.1 * PS), end + 1e-9]
    passed, _ = constraints.judge(check, VDD, time, [0.5 * VDD, 0.5 * VDD, 0.0, 0.0], start, end)
    assert passed is passes


@pytest.mark.parametrize("offset, passes", [(0.1 * PS, True), (-0.1 * PS, False)])
def test_stay_window_end(offset, passes):
    # Q rises from 0 to half VDD in 0.1 ps, starting 0.1 ps past the window or ending 0.1 ps before its end
    check = stay_check("synthetic", "hold_falling")
    start, end = plain_frame(check).window(SKEW)
    rise = end + offset
    time = [0.0, rise - (0.0 if offset > 0 else 0.1 * PS), rise + (0.1 * PS if offset > 0 else 0.0), end + 1e-9]
    passed, _ = constraints.judge(check, VDD, time, [0.0, 0.0, 0.5 * VDD, 0.5 * VDD], start, end)
    assert passed is passes


# from the earlier ramp's start at BASE to the later ramp's end, 50 ps on
@pytest.mark.parametrize("skew", [-30 * PS, 30 * PS], ids=["constrained edge first", "reference edge first"])
def test_stay_window_spans_both_edges(skew):
    window = plain_frame(stay_check("synthetic", "hold_falling")).window(skew)
    assert window == pytest.approx((BASE, BASE + 50 * PS + constraints.SETTLE), abs=1e-18)


# EDGE PLACEMENT

def uneven_frame(timing_type):
    # GATE ramps over 12 ps, crossing 5 ps in; D ramps over 30 ps, crossing 10 ps in
    check = stay_check("synthetic", timing_type)
    old, new = level(check.pin_edge, False), level(check.pin_edge, True)
    reference_old, reference_new = level(check.reference_edge, False), level(check.reference_edge, True)
    return constraints.Frame(check, 6 * PS, 18 * PS, [("SCE", "0 0 1 0")], [0.0, old], [0.0, reference_old],
                             BASE, 5 * PS, 12 * PS, 10 * PS, 20 * PS, old, new, reference_old, reference_new, 1 * PS)


# later: the ramp that starts after BASE, by gap; the two starts tie at a setup skew of -5 ps and a hold skew of 5 ps
@pytest.mark.parametrize("timing_type, skew, later, gap", [
    ("hold_falling", 5.1 * PS, "constrained", 0.1 * PS),
    ("hold_falling", 4.9 * PS, "reference", 0.1 * PS),
    ("hold_falling", 30 * PS, "constrained", 25 * PS),
    ("hold_falling", -30 * PS, "reference", 35 * PS),
    ("setup_rising", -5.1 * PS, "constrained", 0.1 * PS),
    ("setup_rising", -4.9 * PS, "reference", 0.1 * PS),
    ("setup_rising", -30 * PS, "constrained", 25 * PS),
    ("setup_rising", 30 * PS, "reference", 35 * PS),
])
def test_earlier_edge_starts_at_base(timing_type, skew, later, gap):
    frame = uneven_frame(timing_type)
    check = frame.check
    starts = {"reference": BASE, "constrained": BASE}
    starts[later] += gap
    reference = starts["reference"] + 5 * PS
    edge = starts["constrained"] + 10 * PS
    assert frame.reference_time(skew) == pytest.approx(reference, rel=0, abs=1e-18)
    assert frame.edge_time(skew) == pytest.approx(edge, rel=0, abs=1e-18)
    assert (reference - edge if check.setup else edge - reference) == pytest.approx(skew, rel=0, abs=1e-18)
    assert frame.reference_start(skew) == pytest.approx(starts["reference"], rel=0, abs=1e-18)
    assert frame.reference_end(skew) == pytest.approx(starts["reference"] + 12 * PS, rel=0, abs=1e-18)

    old, new = level(check.pin_edge, False), level(check.pin_edge, True)
    reference_old, reference_new = level(check.reference_edge, False), level(check.reference_edge, True)
    assert frame.pairs(skew) == pytest.approx(
        [0.0, old, starts["constrained"], old, starts["constrained"] + 30 * PS, new, 1.0, new], rel=0, abs=1e-18)
    assert frame.reference_pairs(skew) == pytest.approx(
        [0.0, reference_old, starts["reference"], reference_old, starts["reference"] + 12 * PS, reference_new, 1.0,
         reference_new], rel=0, abs=1e-18)
    end = max(starts["reference"] + 12 * PS, starts["constrained"] + 30 * PS) + constraints.SETTLE
    assert frame.window(skew) == pytest.approx((BASE, end), rel=0, abs=1e-18)


@pytest.mark.parametrize("origin, start", [("pin", BASE), ("reference", BASE + 35 * PS)])
def test_origin_start_follows_the_skew(origin, start):
    frame = dataclasses.replace(uneven_frame("setup_rising"), check=switch_check("1", origin))
    assert frame.origin_start(30 * PS) == pytest.approx(start, rel=0, abs=1e-18)


def test_transient_point_sources(kit_thresholds):
    setting = stimulus.Setting("synthetic", "tt", VDD, 25.0, CASES / "constraint_min.spice", NO_MODELS, PORTS,
                               ["GATE", "SCE", "D"], ["Q"], kit_thresholds)
    frame = uneven_frame("hold_falling")
    point = constraints.transient_point(setting, frame, 30 * PS)
    sources = dict(point["sources"])
    assert [pin for pin, _ in point["sources"]] == ["GATE", "SCE", "D"]
    assert [float(value) for value in sources["D"].split()] == pytest.approx(frame.pairs(30 * PS), rel=1e-12, abs=0)
    assert [float(value) for value in sources["GATE"].split()] == pytest.approx(frame.reference_pairs(30 * PS),
                                                                                 rel=1e-12, abs=0)
    assert sources["SCE"] == "0 0 1 0"
    assert float(point["tstop"]) == pytest.approx(BASE + 55 * PS + constraints.SETTLE + constraints.TAIL, rel=1e-12)


@pytest.mark.parametrize("start, end", [
    (-1e-15, 5e-9),
    (0.0, 5e-9 * (1 + 2e-12)),
    (2e-9, 2e-9),
], ids=["before the samples", "past the samples", "empty"])
def test_window_outside_the_samples(start, end):
    time, values = [0.0, 5e-9], [0.0, 0.0]
    with pytest.raises(waveform.CrossingError, match="not inside the transient"):
        constraints.window_extreme(time, values, start, end, "max")


def test_window_at_the_last_sample():
    assert constraints.window_extreme([0.0, 5e-9], [0.0, 1.0], 0.0, 5e-9, "max") == 1.0


def test_unknown_kind_of_check():
    check = dataclasses.replace(stay_check("synthetic", "hold_falling"), kind="glitch")
    with pytest.raises(ValueError, match="unknown kind"):
        constraints.judge(check, VDD, [0.0, 1e-9], [0.0, 0.0], 0.0, 1e-9)


# DECK POINTS

def test_deck_point_deadline_limit(kit_thresholds):
    setting = stimulus.Setting("synthetic", "tt", VDD, 25.0, CASES / "constraint_min.spice", NO_MODELS, PORTS,
                               ["D", "GATE"], ["Q"], kit_thresholds)
    frame = plain_frame(switch_check("1", "pin"))
    inside = constraints.SETTLE / constraints.PUSHOUT * (1 - 1e-9)
    assert float(constraints.deck_point(setting, frame, inside)["deadline_delay"]) < constraints.SETTLE
    with pytest.raises(stimulus.PlanError, match="lies past the judged window"):
        constraints.deck_point(setting, frame, constraints.SETTLE / constraints.PUSHOUT * (1 + 1e-9))
    for delay in (None, 0.0, -DELAY):
        with pytest.raises(stimulus.PlanError, match="needs a positive delay"):
            constraints.deck_point(setting, frame, delay)


# BISECTION IN NGSPICE

@pytest.mark.ngspice
@pytest.mark.parametrize("timing_type", ["hold_falling", "setup_rising"])
def test_seeded_brackets_find_the_edge(tmp_path, synthetic, kit_thresholds, timing_type):
    setting = synthetic("constraint_min")
    check = stay_check("constraint_min", timing_type)
    frame = hand_frame(check, kit_thresholds, 12 * PS, 12 * PS)
    edge = hand_edge(frame)
    assert edge == pytest.approx(16 * PS, rel=1e-12, abs=0)

    seeds = {
        # both ends fail, so one widening up to [edge - 6, edge + 2], then five halvings of 8 ps
        "below": ((edge - 10 * PS, edge - 6 * PS), 2 + 1 + 5 + 2),
        # both ends pass, so one widening down to [edge - 16, edge + 4], then six halvings of 20 ps
        "above": ((edge + 4 * PS, edge + 14 * PS), 2 + 1 + 6 + 2),
        # sorted to [edge - 2, edge + 2], then four halvings of 4 ps
        "reversed": ((edge + 2 * PS, edge - 2 * PS), 2 + 4 + 2),
    }
    points = [constraints.deck_point(setting, frame, None, seed, False, index)
              for index, (seed, _) in enumerate(seeds.values())]
    found = run_points(setting, check, f"seeds_{timing_type}", points, tmp_path)
    for name, point, (_, runs) in zip(seeds, found, seeds.values()):
        assert_found(point, edge)
        assert point["runs"] == runs, name


@pytest.mark.ngspice
def test_bracket_ends_recorded_in_full(tmp_path, synthetic, kit_thresholds):
    setting = synthetic("constraint_min")
    check = stay_check("constraint_min", "hold_falling")
    frame = hand_frame(check, kit_thresholds, 12 * PS, 12 * PS)
    edge = hand_edge(frame)

    # a bracket narrower than RESOLUTION that fails at its low end and passes at its high end is kept as it is
    low, high = edge - 0.2 * PS, edge + 0.1234567 * PS
    (point,) = run_points(setting, check, "full_ends", [constraints.deck_point(setting, frame, None, (low, high))],
                          tmp_path)
    assert point["runs"] == 2 + 2
    assert point["value"] == pytest.approx(high, rel=1e-10, abs=0)
    assert point["failing"] == pytest.approx(low, rel=1e-10, abs=0)


@pytest.mark.ngspice
def test_coarse_scan_then_neighbour_seed(tmp_path, synthetic, kit_thresholds):
    setting = synthetic("constraint_min")
    check = stay_check("constraint_min", "hold_falling")
    first = hand_frame(check, kit_thresholds, 12 * PS, 12 * PS)
    second = hand_frame(check, kit_thresholds, 30 * PS, 15 * PS)
    assert hand_edge(second) - hand_edge(first) == pytest.approx(14 * PS, rel=1e-9, abs=0)

    points = [constraints.deck_point(setting, first, index=0),
              constraints.deck_point(setting, second, neighbour=True, index=1)]
    scanned, seeded = run_points(setting, check, "coarse_neighbour", points, tmp_path)
    assert_found(scanned, hand_edge(first))
    assert_found(seeded, hand_edge(second))

    # 15 passing scan runs from 1500 ps down to 100 ps, a fail at 0, eight halvings of 100 ps, two confirmations
    assert scanned["runs"] == 15 + 1 + 8 + 2
    # both ends of a bracket of 2 x 25.6 ps around the first point's value, seven halvings, two confirmations
    assert seeded["runs"] == 2 + 7 + 2


@pytest.mark.ngspice
def test_neighbour_of_a_void_point_scans(tmp_path, synthetic, kit_thresholds):
    setting = synthetic("constraint_min")
    check = stay_check("constraint_min", "hold_falling")
    frame = hand_frame(check, kit_thresholds, 12 * PS, 12 * PS)

    # a 0.01 ps bracket at 1000 ps still passes at both ends after six doublings down, so that point is void
    points = [constraints.deck_point(setting, frame, None, (1000 * PS, 1000.01 * PS), False, 0),
              constraints.deck_point(setting, frame, neighbour=True, index=1)]
    void, scanned = run_points(setting, check, "neighbour_of_void", points, tmp_path)
    assert void["void"] == constraints.VOID_REASONS[3]
    assert void["value"] is None and void["failing"] is None
    assert void["runs"] == 2 + constraints.DOUBLINGS
    assert_found(scanned, hand_edge(frame))
    assert scanned["runs"] == 15 + 1 + 8 + 2


@pytest.mark.ngspice
def test_cell_that_never_passes(tmp_path, synthetic, kit_thresholds):
    setting = synthetic("constraint_high")
    check = stay_check("constraint_high", "hold_falling")
    frame = hand_frame(check, kit_thresholds, 12 * PS, 12 * PS)
    points = [constraints.deck_point(setting, frame, None, (0.0, 6.4 * PS), False, 0),
              constraints.deck_point(setting, frame, index=1)]
    seeded, scanned = run_points(setting, check, "never_passes", points, tmp_path)

    assert seeded["void"] == constraints.VOID_REASONS[4]
    assert seeded["value"] is None and seeded["failing"] is None
    # The control script refuses the widening after the last allowed one before running it, so a seeded point that
    # never passes takes its two bracket ends and exactly DOUBLINGS widenings.
    assert seeded["runs"] == 2 + constraints.DOUBLINGS
    assert scanned["void"] == constraints.VOID_REASONS[1]
    assert scanned["runs"] == 1


@pytest.mark.ngspice
@pytest.mark.parametrize("timing_type", ["hold_falling", "setup_rising"])
def test_glitch_while_only_the_reference_moves(tmp_path, synthetic, kit_thresholds, timing_type):
    # the judged window holds GATE's whole edge at every skew, so the glitch fails the check at the largest skew
    setting = synthetic("constraint_glitch")
    check = stay_check("constraint_glitch", timing_type)
    frame = hand_frame(check, kit_thresholds, 12 * PS, 12 * PS)
    (scanned,) = run_points(setting, check, f"glitch_{timing_type}", [constraints.deck_point(setting, frame)],
                            tmp_path)
    assert scanned["void"] == constraints.VOID_REASONS[1]
    assert scanned["runs"] == 1


@pytest.mark.ngspice
def test_failed_measure_voids_only_its_point(tmp_path, synthetic, kit_thresholds):
    setting = synthetic("constraint_min")
    check = stay_check("constraint_min", "hold_falling")
    frames = [hand_frame(check, kit_thresholds, 12 * PS, 12 * PS), hand_frame(check, kit_thresholds, 30 * PS, 15 * PS)]
    points = [constraints.deck_point(setting, frame, None, (hand_edge(frame) - 2 * PS, hand_edge(frame) + 2 * PS),
                                     False, index) for index, frame in enumerate(frames)]
    deck, measure, salt = constraints.constraint_request(setting, check, "failed_measure", points)

    # the second point's judge looks for both edges 1 ns late, GATE's fall first
    late = measure.points[1]
    measure.points[1] = dict(late, base=late["base"] + 1e-9)
    kept, void = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points
    assert_found(kept, hand_edge(frames[0]))
    assert void["void"].startswith("the inside confirmation could not be judged: no fall crossing")
    assert void["value"] is None and void["failing"] is None


# DECK LOGS

def result_lines(index, void=0, value=16.0156 * PS, failing=15.625 * PS, runs=8, inside=1, outside=0):
    """What the deck prints for one point; a number is written as print writes it, a text as it is."""
    values = {"voidcode": void, "hi": value, "lo": failing, "runs": runs, "insidepass": inside, "outsidepass": outside}
    return "\n".join([f"catra point {index}"] + [f"{name} = {value if isinstance(value, str) else f'{value:.15e}'}"
                                                  for name, value in values.items()])


@pytest.fixture
def log_measure(synthetic, kit_thresholds):
    check = stay_check("constraint_min", "hold_falling")
    frame = hand_frame(check, kit_thresholds, 12 * PS, 12 * PS)
    judge_part = constraints.deck_point(synthetic("constraint_min"), frame)["judge"]
    return constraints.ConstraintMeasure(VDD, kit_thresholds, check, [judge_part, dict(judge_part)])


def test_result_lines_as_the_deck_prints_them(tmp_path, log_measure):
    # printed by ngspice-45 for a constraint_min point, its void code set to 4 so that no raw file is read
    log = ("catra point 0\nvoidcode = 4.000000000000000e+00\nhi = 1.600000000000000e-11\nlo = 1.575000000000000e-11\n"
           "runs = 7.000000000000000e+00\ninsidepass = 1.000000000000000e+00\noutsidepass = 0.000000000000000e+00\n"
           + result_lines(1, void=4) + "\nngspice-45 done\n")
    first, second = log_measure.read_deck(tmp_path, log)
    assert first["runs"] == 7 and first["void"] == second["void"] == constraints.VOID_REASONS[4]


@pytest.mark.parametrize("second", [
    result_lines(1, value="1.6e-11x"),
    result_lines(1, failing="1.5e-11.0"),
    result_lines(1, void="four"),
    result_lines(1, runs="many"),
    result_lines(1, inside="yes"),
    result_lines(1, outside="-"),
], ids=["value", "failing", "void code", "runs", "inside", "outside"])
def test_garbled_result_lines(tmp_path, log_measure, second):
    log = "\n".join([result_lines(0, void=4), second]) + "\n"
    with pytest.raises(ngspice.SimulationError, match="result lines of point 1 are garbled"):
        log_measure.read_deck(tmp_path, log)


@pytest.mark.parametrize("second", ["", result_lines(2, void=4), result_lines(1, void=4).rsplit("\n", 1)[0],
                                    result_lines(1, void=4).replace("hi = ", "high = ")],
                         ids=["absent", "other index", "cut short", "misnamed"])
def test_missing_result_lines(tmp_path, log_measure, second):
    log = "\n".join([result_lines(0, void=4), second]) + "\n"
    with pytest.raises(ngspice.SimulationError, match="no result for point 1"):
        log_measure.read_deck(tmp_path, log)


def test_result_without_its_raw_files(tmp_path, log_measure):
    log = "\n".join([result_lines(0), result_lines(1, void=4)]) + "\n"
    with pytest.raises(ngspice.SimulationError, match="wrote no p0_inside.raw for point 0"):
        log_measure.read_deck(tmp_path, log)


def test_void_codes_of_a_log(tmp_path, log_measure):
    log = "\n".join([result_lines(0, void=4, runs=8), result_lines(1, void=7)]) + "\n"
    first, second = log_measure.read_deck(tmp_path, log)
    assert first["void"] == constraints.VOID_REASONS[4]
    assert first["runs"] == 8
    assert second["void"] == "the deck gave the unknown void code 7"


# CONFIRMATION SKEWS

def confirmation_plot(frame, skew, shift, peak):
    """A run at skew with D's ramp moved by shift, and Q rising to peak (share of VDD) at GATE's crossing."""
    # GATE starts at BASE at both skews, so D's ramp alone moves
    assert frame.reference_time(skew) == frame.reference_time(skew + shift) == BASE + frame.reference_lead
    d, gate = frame.pairs(skew + shift), frame.reference_pairs(skew)
    crossing = frame.reference_time(skew)
    q = [0.0, 0.0, crossing - 1 * PS, 0.0, crossing, peak * VDD, crossing + 1 * PS, 0.0, 1.0, 0.0]
    time = sorted({*d[0::2], *gate[0::2], *q[0::2]})
    columns = [time] + [np.interp(time, pairs[0::2], pairs[1::2]) for pairs in (d, gate, q)]
    return rawfile.Plot("", "", "Transient Analysis", "real", ["time", "v(d)", "v(gate)", "v(q)"],
                        ["time", "voltage", "voltage", "voltage"], np.column_stack(columns))


@pytest.mark.parametrize("run", ["inside", "outside"])
@pytest.mark.parametrize("shift, kept", [(0.009 * PS, True), (-0.009 * PS, True), (0.011 * PS, False),
                                         (-0.011 * PS, False)])
def test_confirmation_skew_tolerance(tmp_path, monkeypatch, kit_thresholds, log_measure, run, shift, kept):
    assert constraints.SKEW_TOLERANCE == 0.01 * PS
    check = stay_check("constraint_min", "hold_falling")
    frame = hand_frame(check, kit_thresholds, 12 * PS, 12 * PS)
    value = hand_edge(frame)
    plots = {"p0_inside.raw": confirmation_plot(frame, value + constraints.CONFIRM, shift if run == "inside" else 0.0,
                                                0.0),
             "p0_outside.raw": confirmation_plot(frame, value - constraints.CONFIRM,
                                                 shift if run == "outside" else 0.0, 0.5)}
    for name in plots:
        (tmp_path / name).write_bytes(b"")
    monkeypatch.setattr(rawfile, "read", lambda path: [plots[Path(path).name]])

    log = "\n".join([result_lines(0, value=value, failing=value - 0.25 * PS), result_lines(1, void=4)]) + "\n"
    point, _ = log_measure.read_deck(tmp_path, log)
    if kept:
        assert not point["void"], point["void"]
        assert point["value"] == value and point["failing"] == value - 0.25 * PS
    else:
        expected = value + (constraints.CONFIRM if run == "inside" else -constraints.CONFIRM)
        assert point["void"] == (f"the {run} confirmation ran at a skew of {(expected + shift) / PS:.3f} ps, not "
                                 f"{expected / PS:.3f} ps")
        assert point["value"] is None


# TABLE LOOKUP AND REFINEMENT

RELATED = [10 * PS, 100 * PS, 1000 * PS]        # index_1
CONSTRAINED = [10 * PS, 50 * PS, 400 * PS]      # index_2
VALUES = [[-30 * PS, -10 * PS, 5 * PS],
          [-20 * PS, 20 * PS, 40 * PS],
          [15 * PS, 60 * PS, 100 * PS]]


@pytest.mark.parametrize("related, constrained, expected", [
    # a quarter across the last interval of each axis: 0.5625 x 20 + 0.1875 x 40 + 0.1875 x 60 + 0.0625 x 100 ps
    (325 * PS, 137.5 * PS, 36.25 * PS),
    # the same slews swapped: 1/24 and 11/14 across, (69 x 20 + 253 x 40 + 3 x 60 + 11 x 100) / 336 ps
    (137.5 * PS, 325 * PS, 12780 / 336 * PS),
    # half across the first related and a tenth across the first constrained interval:
    # 0.45 x -30 + 0.05 x -10 + 0.45 x -20 + 0.05 x 20 ps
    (55 * PS, 14 * PS, -22 * PS),
    # on the last related value, three quarters across the last constrained interval: 0.25 x 60 + 0.75 x 100 ps
    (1000 * PS, 312.5 * PS, 90 * PS),
])
def test_constraint_table_lookup(related, constrained, expected):
    assert tables.bilinear(RELATED, CONSTRAINED, VALUES, related, constrained) == pytest.approx(expected, abs=1e-18)


def test_constraint_table_lookup_past_the_last_slew():
    with pytest.raises(ValueError, match="outside the table"):
        tables.bilinear(RELATED, CONSTRAINED, VALUES, 1000 * PS * (1 + 1e-6), 50 * PS)


def start_refinement():
    axis = tables.geometric_axis(constraints.LEAST_SLEW, constraints.MOST_SLEW, constraints.START_POINTS)
    refinement = constraints.table_refinement(axis, axis)
    refinement.add({point: {"constraint": 0.0} for point in refinement.grid_points()})
    return refinement


@pytest.mark.parametrize("sign", [1, -1])
def test_midpoint_exactly_at_the_split_bound_stays(sign):
    refinement = start_refinement()
    refinement.add({centre: {"constraint": sign * constraints.SPLIT_BOUND} for centre in refinement.midpoints()})
    assert not refinement.step()
    assert len(refinement.slews) == len(refinement.loads) == constraints.START_POINTS
    assert all(errors["constraint"] == constraints.SPLIT_BOUND for errors in refinement.checked.values())


@pytest.mark.parametrize("sign", [1, -1])
def test_midpoint_just_past_the_split_bound_splits(sign):
    refinement = start_refinement()
    centres = refinement.midpoints()
    split = centres[1]
    refinement.add({centre: {"constraint": sign * (2.001 * PS if centre == split else constraints.SPLIT_BOUND)}
                    for centre in centres})
    assert refinement.step()
    assert split[0] in refinement.slews and split[1] in refinement.loads
    assert len(refinement.slews) == len(refinement.loads) == constraints.START_POINTS + 1


BOWL_AXIS = [100 * PS, 200 * PS, 300 * PS]


def across(value):
    # half-intervals of BOWL_AXIS from its middle value
    return (value - 200 * PS) / (50 * PS)


def bowl(first, second):
    """Curved along the related slew alone; the midpoints of the first and the second interval of BOWL_AXIS lie first
    and second under the straight line, and the second derivative changes between them."""
    return lambda related, constrained: (first if related < 200 * PS else second) * across(related) ** 2


def saddle(related, constrained, bumps=None):
    """Curved along each axis: a midpoint of a grid line of BOWL_AXIS lies related above the straight line along the
    related slew and constrained above it along the constrained slew, and a cell centre their sum above its bilinear
    value. bumps adds to the direct result at single points."""
    bumps = bumps or {}
    return lambda x, y: -related * across(x) ** 2 - constrained * across(y) ** 2 + bumps.get((x, y), 0.0)


def bowl_centre(i, j):
    return (BOWL_AXIS[i] + BOWL_AXIS[i + 1]) / 2, (BOWL_AXIS[j] + BOWL_AXIS[j + 1]) / 2


def run_surface(refinement, surface):
    """Direct results of every pending point, grid points first, from a made-up surface."""
    refinement.add({point: {"constraint": surface(*point)} for point in refinement.grid_points()})
    refinement.add({point: {"constraint": surface(*point)} for point in refinement.midpoints()})
    refinement.add({point: {"constraint": surface(*point)} for point in refinement.line_midpoints()})


def centre_errors(refinement):
    return [refinement.checked[centre]["constraint"] for centre in (bowl_centre(i, j) for i in (0, 1) for j in (0, 1))]


# both related slew intervals fail, and each wants a point on the related slew axis alone
@pytest.mark.parametrize("misses", [(3 * PS, 3.5 * PS), (3.5 * PS, 3 * PS)])
def test_one_new_point_an_axis_a_step(misses):
    refinement = constraints.table_refinement(BOWL_AXIS, BOWL_AXIS)
    failing = [bowl_centre(0, 0), bowl_centre(1, 0)]
    worse, other = failing if misses[0] > misses[1] else failing[::-1]
    run_surface(refinement, bowl(*misses))

    assert refinement.step()
    assert refinement.slews.tolist() == sorted(BOWL_AXIS + [worse[0]])
    assert refinement.loads.tolist() == BOWL_AXIS
    assert worse in refinement.checked and other not in refinement.checked

    # the other interval keeps its ends and its midpoint results, so it fails again
    run_surface(refinement, bowl(*misses))
    assert refinement.step()
    assert refinement.slews.tolist() == sorted(BOWL_AXIS + [worse[0], other[0]])
    assert refinement.loads.tolist() == BOWL_AXIS
    assert refinement.checked[other]["constraint"] == pytest.approx(min(misses), rel=1e-9)

    run_surface(refinement, bowl(*misses))
    assert not refinement.step()


def test_no_limit_of_points_an_axis_a_step():
    refinement = constraints.table_refinement(BOWL_AXIS, BOWL_AXIS, per_round=None)
    failing = [bowl_centre(0, 0), bowl_centre(1, 0)]
    run_surface(refinement, bowl(3 * PS, 3.5 * PS))
    assert refinement.step()
    assert refinement.slews.tolist() == sorted(BOWL_AXIS + [centre[0] for centre in failing])
    assert refinement.loads.tolist() == BOWL_AXIS


# SADDLES AND GRID-LINE MIDPOINTS

@pytest.mark.parametrize("related, constrained", [(3 * PS, -3 * PS), (-3 * PS, 3 * PS)])
def test_saddle_with_no_centre_error_splits(related, constrained):
    refinement = constraints.table_refinement(BOWL_AXIS, BOWL_AXIS)
    run_surface(refinement, saddle(related, constrained))

    # the second differences predict 3 ps on both axes, which the grid-line midpoints measure
    assert refinement.predicted("constraint", "slew", 0, 0) == pytest.approx(3 * PS, rel=1e-9)
    assert refinement.predicted("constraint", "load", 1, 2) == pytest.approx(3 * PS, rel=1e-9)
    assert refinement.step()
    assert centre_errors(refinement) == pytest.approx([0.0] * 4, abs=1e-18)
    assert refinement.checked[(150 * PS, 300 * PS)]["constraint"] == pytest.approx(3 * PS, rel=1e-9)
    assert refinement.checked[(300 * PS, 150 * PS)]["constraint"] == pytest.approx(3 * PS, rel=1e-9)
    assert refinement.slews.tolist() == sorted(BOWL_AXIS + [150 * PS])
    assert refinement.loads.tolist() == sorted(BOWL_AXIS + [150 * PS])


def test_saddle_seen_at_cell_centres_alone_stays():
    centres_alone = tables.Refinement(BOWL_AXIS, BOWL_AXIS, ["constraint"], max_points=constraints.MAX_POINTS,
                                      pct=0.0, floor=constraints.SPLIT_BOUND, per_round=1, line_pct=None)
    run_surface(centres_alone, saddle(3 * PS, -3 * PS))
    assert centres_alone.line_midpoints() == []
    assert not centres_alone.step()


@pytest.mark.parametrize("swap", [False, True])
def test_saddle_splits_the_axis_its_curvature_names(swap):
    misses = (-1.5 * PS, 3 * PS) if swap else (3 * PS, -1.5 * PS)
    refinement = constraints.table_refinement(BOWL_AXIS, BOWL_AXIS)
    run_surface(refinement, saddle(*misses))
    assert refinement.step()

    # the centres miss by 1.5 ps, inside the split bound; the grid-line midpoints of both axes were run
    assert centre_errors(refinement) == pytest.approx([1.5 * PS] * 4, rel=1e-9)
    assert refinement.checked[(150 * PS, 100 * PS)]["constraint"] == pytest.approx(abs(misses[0]), rel=1e-9)
    assert refinement.checked[(100 * PS, 150 * PS)]["constraint"] == pytest.approx(abs(misses[1]), rel=1e-9)
    split, kept = (refinement.loads, refinement.slews) if swap else (refinement.slews, refinement.loads)
    assert split.tolist() == sorted(BOWL_AXIS + [150 * PS])
    assert kept.tolist() == BOWL_AXIS


@pytest.mark.parametrize("miss, runs", [(1.001 * PS, True), (0.999 * PS, False)])
def test_grid_line_midpoints_run_past_the_prediction_bound(miss, runs):
    refinement = constraints.table_refinement(BOWL_AXIS, BOWL_AXIS)
    surface = saddle(miss, 0.0)
    refinement.add({point: {"constraint": surface(*point)} for point in refinement.grid_points()})
    assert refinement.predicted("constraint", "slew", 1, 0) == pytest.approx(miss, rel=1e-9)
    assert refinement.predicted("constraint", "load", 0, 0) == 0.0
    lines = [(slew, load) for slew in (150 * PS, 250 * PS) for load in BOWL_AXIS]
    assert sorted(refinement.line_midpoints()) == (lines if runs else [])


@pytest.mark.parametrize("swap", [False, True])
def test_worse_of_a_centre_and_a_grid_line_midpoint_splits_first(swap):
    # a 1.5 ps bowl has its grid-line midpoints run and passes; one line midpoint and one centre miss more
    line, centre = (150 * PS, 100 * PS), bowl_centre(1, 0)
    line_miss, centre_miss = (1.5 * PS, 2 * PS) if swap else (2 * PS, 1.5 * PS)
    refinement = constraints.table_refinement(BOWL_AXIS, BOWL_AXIS)
    run_surface(refinement, saddle(1.5 * PS, 0.0, {line: line_miss, centre: centre_miss}))
    assert refinement.step()
    winner, loser = (centre, line) if swap else (line, centre)
    assert refinement.checked[winner]["constraint"] == pytest.approx(3.5 * PS, rel=1e-9)
    assert refinement.slews.tolist() == sorted(BOWL_AXIS + [winner[0]])
    assert refinement.loads.tolist() == BOWL_AXIS

    # the loser is checked again once the winner's split is run, and then claims its own point
    assert loser not in refinement.checked
    run_surface(refinement, saddle(1.5 * PS, 0.0, {line: line_miss, centre: centre_miss}))
    assert refinement.step()
    assert refinement.checked[loser]["constraint"] == pytest.approx(3 * PS, rel=1e-9)
    assert refinement.slews.tolist() == sorted(BOWL_AXIS + [line[0], centre[0]])


def test_grid_line_midpoint_left_at_the_point_limit():
    full = tables.Refinement(BOWL_AXIS, BOWL_AXIS, ["constraint"], max_points=3, pct=0.0,
                             floor=constraints.SPLIT_BOUND, per_round=1, line_pct=0.0,
                             line_floor=constraints.PREDICTION_BOUND)
    run_surface(full, saddle(3.5 * PS, -3.2 * PS))
    assert not full.step()
    cells = {cell.midpoint: cell for cell in full.limited}
    assert len(cells) == len(full.limited) == 12
    along = cells[(150 * PS, 100 * PS)]
    assert along.axis == "slew" and along.slew_interval == (100 * PS, 200 * PS)
    assert along.load_interval == (100 * PS, 100 * PS)
    assert along.errors["constraint"] == pytest.approx(3.5 * PS, rel=1e-9)
    across_load = cells[(300 * PS, 250 * PS)]
    assert across_load.axis == "load" and across_load.slew_interval == (300 * PS, 300 * PS)
    assert across_load.load_interval == (200 * PS, 300 * PS)

    record = table(refinement=RefinementSummary(rounds=1, fit_points=len(full.fit_points),
                                                midpoints=len(full.checked), limited=full.limited))
    reasons = constraints.table_misses(record)
    assert len(reasons) == 12
    assert "midpoint error 3.50 ps over 3.0 ps at 150.0 ps, 100.0 ps, left at the point limit" in reasons
    assert "midpoint error 3.20 ps over 3.0 ps at 300.0 ps, 250.0 ps, left at the point limit" in reasons


def test_grid_line_midpoint_not_wanted_is_refused():
    refinement = constraints.table_refinement(BOWL_AXIS, BOWL_AXIS)
    surface = saddle(3 * PS, 0.0)
    refinement.add({point: {"constraint": surface(*point)} for point in refinement.grid_points()})
    with pytest.raises(ValueError, match="neither a grid point, a cell centre nor a wanted grid-line midpoint"):
        refinement.add({(100 * PS, 150 * PS): {"constraint": 0.0}})
    with pytest.raises(ValueError, match="unknown axis 'related'"):
        refinement.predicted("constraint", "related", 0, 0)


# A TABLE'S FLOW WITH MADE-UP BISECTIONS

@pytest.fixture(scope="module")
def latch_setup(sample_views):
    """Setting, planner and the D rise setup_falling check of the kit's dlxtp_1, a check whose output switches."""
    cell = "sky130_fd_sc_hd__dlxtp_1"
    model = vericell.load(sample_views / f"{cell}.v")
    setting = flow.cell_setting(cell, "tt", sample_views, flow.corner_models("tt", Kit()), model)
    planner = stimulus.Planner(model)
    predicted = types.SimpleNamespace(pin="D", pin_edge="rise", reference="GATE", reference_edge="fall", when=None,
                                      timing_types=["setup_falling"])
    (check,) = constraints.plan_checks(cell, planner, [predicted])
    assert check.kind == "switch"
    return setting, planner, check


def drive(setup, surface):
    """(table, fit points, held-out points) of constraint_flow answered by hand: every delay at a large skew is
    100 ps, and every bisected point passes at the surface's value."""
    generator = constraints.constraint_flow(*setup)
    fit, heldout = [], []
    found = None
    try:
        while True:
            job, points, maker = generator.send(found)
            if job.endswith("-delay"):
                found = [[{"delay": 1e-10, "output_edge": "rise", "transition": 5e-11}] for _ in points]
                continue
            slews = [(point["judge"]["related_slew"], point["judge"]["constrained_slew"]) for point in points]
            (heldout if job == "heldout" else fit).extend(slews)
            found = [{"related_slew": related, "constrained_slew": constrained, "value": surface(related, constrained),
                      "failing": surface(related, constrained) - constraints.RESOLUTION, "runs": 8, "void": ""}
                     for related, constrained in slews]
    except StopIteration as stop:
        return stop.value, fit, heldout


def bend(amplitude):
    # curved along the related slew alone, most at its fast end
    return lambda related, constrained: amplitude * math.log(1 + related / (20 * PS))


def test_table_that_fits_in_twelve_points_is_kept(latch_setup):
    record, fit, heldout = drive(latch_setup, bend(60 * PS))
    assert len(record.related_slews) == constraints.MAX_POINTS
    assert len(record.constrained_slews) == constraints.START_POINTS
    assert record.refinement.limited == []
    assert constraints.table_misses(record) == []


def test_table_that_needs_a_thirteenth_point_is_a_miss(latch_setup):
    record, fit, heldout = drive(latch_setup, bend(100 * PS))
    assert len(record.related_slews) == constraints.MAX_POINTS
    reasons = constraints.table_misses(record)
    assert reasons
    assert all(reason.startswith("midpoint error 3.12 ps over 3.0 ps at 94.4 ps, ") for reason in reasons)
    assert "midpoint error 3.12 ps over 3.0 ps at 94.4 ps, 10.0 ps, left at the point limit" in reasons
    assert not constraints.kept(record)


def test_saddle_table_splits_and_holds_out_points_on_grid_lines(latch_setup):
    # the sdfxtp_4 D setup rise curvatures of finding X3, +0.199 and -0.210 per ns
    record, fit, heldout = drive(latch_setup, lambda x, y: 0.0995e9 * x * x - 0.105e9 * y * y)
    assert len(record.related_slews) > constraints.START_POINTS
    assert len(record.constrained_slews) > constraints.START_POINTS
    assert constraints.kept(record)

    # a third of the held-out points lie one third across cells, the rest on grid lines of either axis
    on_lines = [(x, y) for x, y in heldout if x in record.related_slews or y in record.constrained_slews]
    assert len(heldout) == 27 and len(on_lines) == 18
    assert {row.point for row in record.heldout.points} == set(heldout)
    assert not set(heldout) & set(fit)
    constraints.refuse_fit_points(heldout, fit)
    assert len(set(fit)) == len(fit) == record.refinement.fit_points


# HELD-OUT POINTS AND KEPT TABLES

def test_heldout_points_are_not_fit_points():
    refinement = start_refinement()
    centres = refinement.midpoints()
    refinement.add({centre: {"constraint": 0.0} for centre in centres})
    heldout = tables.heldout_points(refinement.slews, refinement.loads, lines=True)
    constraints.refuse_fit_points(heldout, refinement.fit_points)

    for fit in (refinement.fit_points[0], refinement.fit_points[-1], centres[2]):
        with pytest.raises(ValueError, match="was run during refinement"):
            constraints.refuse_fit_points(heldout + [fit], refinement.fit_points)


def test_heldout_point_near_a_fit_point():
    fit = (100 * PS, 50 * PS)
    with pytest.raises(ValueError, match="was run during refinement"):
        constraints.refuse_fit_points([(fit[0] * (1 + 0.5e-9), fit[1])], [fit])
    constraints.refuse_fit_points([(fit[0] * (1 + 2e-9), fit[1])], [fit])


def table(**changes):
    values = [[10 * PS, 20 * PS], [30 * PS, 40 * PS]]
    heldout = HeldoutReport(worst_error=1 * PS, worst_point=(40 * PS, 40 * PS), bound=constraints.HELDOUT_BOUND,
                            ok=True, points=[HeldoutPoint((40 * PS, 40 * PS), 20 * PS, 21 * PS, 1 * PS,
                                                          constraints.HELDOUT_BOUND, True)])
    record = ConstraintTable(
        cell="constraint_min", pin="D", pin_edge="rise", reference="GATE", reference_edge="fall",
        timing_type="hold_falling", when=None, kind="stay", side="", load=constraints.LOAD,
        related_slews=[10 * PS, 100 * PS], constrained_slews=[10 * PS, 100 * PS], values=values,
        points=[ConstraintPoint(10 * PS, 10 * PS, 10 * PS, 9.8 * PS, 11, "")], heldout=heldout,
        refinement=RefinementSummary(rounds=1, fit_points=5, midpoints=1, limited=[]), transients=55, start_error=None,
        void=[], kit_error=None)
    return dataclasses.replace(record, **changes)


def limited(error):
    return LimitedCell(axis="slew", midpoint=(55 * PS, 55 * PS), slew_interval=(10 * PS, 100 * PS),
                       load_interval=(10 * PS, 100 * PS), errors={"constraint": error},
                       bounds={"constraint": constraints.SPLIT_BOUND}, measured={"constraint": 30 * PS})


def test_table_with_small_errors_is_kept():
    assert constraints.table_misses(table()) == []
    assert constraints.kept(table())


@pytest.mark.parametrize("worst, kept", [(2.999 * PS, True), (3.001 * PS, False)])
def test_heldout_error_limit(worst, kept):
    record = table()
    record.heldout = dataclasses.replace(record.heldout, worst_error=worst)
    assert constraints.kept(record) is kept
    if not kept:
        assert constraints.table_misses(record) == ["held-out error 3.00 ps over 3.0 ps at 40.0 ps, 40.0 ps"]


@pytest.mark.parametrize("errors, misses", [
    ((2.999 * PS,), 0),
    ((3.001 * PS,), 1),
    ((2.5 * PS, 3.001 * PS), 1),
    ((3.001 * PS, 2.5 * PS), 1),
])
def test_limited_midpoint_error_limit(errors, misses):
    record = table(refinement=RefinementSummary(rounds=4, fit_points=20, midpoints=9,
                                                limited=[limited(error) for error in errors]))
    reasons = constraints.table_misses(record)
    assert len(reasons) == misses
    assert all("3.00 ps over 3.0 ps at 55.0 ps, 55.0 ps, left at the point limit" in reason for reason in reasons)


def test_midpoint_left_on_both_axes_is_one_reason():
    both = [limited(3.5 * PS), dataclasses.replace(limited(3.5 * PS), axis="load")]
    other = dataclasses.replace(limited(3.2 * PS), midpoint=(77 * PS, 55 * PS))
    record = table(refinement=RefinementSummary(rounds=4, fit_points=20, midpoints=9, limited=both + [other]))
    assert constraints.table_misses(record) == [
        "midpoint error 3.50 ps over 3.0 ps at 55.0 ps, 55.0 ps, left at the point limit",
        "midpoint error 3.20 ps over 3.0 ps at 77.0 ps, 55.0 ps, left at the point limit"]


def test_void_point_missing_from_the_void_list_keeps_the_table_out():
    record = table(points=[ConstraintPoint(10 * PS, 10 * PS, 10 * PS, 9.8 * PS, 11, ""),
                           ConstraintPoint(100 * PS, 10 * PS, None, None, 9, "no passing skew")])
    assert constraints.table_misses(record) == ["void point at 100.0 ps, 10.0 ps: no passing skew"]
    assert not constraints.kept(record)


def test_void_table_gives_its_reasons():
    reasons = ["void at 10.0 ps, 10.0 ps: " + constraints.VOID_REASONS[1]]
    record = table(values=None, heldout=None, void=reasons)
    assert constraints.table_misses(record) == reasons
    assert not constraints.kept(record)


@pytest.mark.parametrize("changes", [{"values": None}, {"heldout": None}])
def test_table_without_values_and_reasons(changes):
    with pytest.raises(ValueError, match="has no values and gives no reason"):
        constraints.table_misses(table(**changes))


def test_constraint_table_json_round_trip():
    record = table()
    assert from_json(ConstraintTable, json.loads(json.dumps(to_json(record)))) == record


@pytest.mark.parametrize("field, value, message", [
    ("values", [[1e-11, "fast"], [3e-11, 4e-11]], "expected a number"),
    ("related_slews", 1e-11, "expected a list"),
    ("heldout", {"worst_error": 1e-12}, "missing field"),
    ("points", [{"related_slew": 1e-11}], "missing field"),
    ("when", 3, "expected str"),
])
def test_garbled_constraint_table_json(field, value, message):
    data = to_json(table())
    data[field] = value
    with pytest.raises(RecordError, match=message):
        from_json(ConstraintTable, data)


@pytest.mark.parametrize("field", ["timing_type", "values", "heldout", "void"])
def test_constraint_table_json_missing_field(field):
    data = to_json(table())
    del data[field]
    with pytest.raises(RecordError, match=f"missing field {field}"):
        from_json(ConstraintTable, data)


# MEDIAN AGAINST THE KIT

KIT_TABLE = ([10 * PS, 100 * PS], [10 * PS, 100 * PS], [[8 * PS, 16 * PS], [24 * PS, 32 * PS]])


def kit_tables(values=KIT_TABLE):
    return {("D", "GATE", "hold_falling", "rise"): values}


def test_the_kit_median_is_taken_at_our_grid_points():
    # errors 25%, 25%, 25% and 25%: 10 against 8, 20 against 16, 30 against 24, 40 against 32
    assert constraints.kit_error(table(), kit_tables()) == pytest.approx(25.0)


def test_the_kit_table_is_interpolated_off_its_grid_in_both_axes_and_in_the_last_interval():
    # the kit's table on a wider grid whose corners all differ, read at our 10 and 100 ps
    kit = ([0.0, 50 * PS, 200 * PS], [0.0, 50 * PS, 200 * PS],
           [[0.0, 10 * PS, 40 * PS], [20 * PS, 30 * PS, 60 * PS], [80 * PS, 90 * PS, 120 * PS]])
    # at (10, 10): 4 + 2 = 6 ps; (10, 100): 4 + 20 = 24 ps; (100, 10): 40 + 2 = 42 ps; (100, 100): 40 + 20 = 60 ps
    errors = sorted(abs(own - kit_value) / kit_value * 100 for own, kit_value in
                    ((10 * PS, 6 * PS), (20 * PS, 24 * PS), (30 * PS, 42 * PS), (40 * PS, 60 * PS)))
    assert constraints.kit_error(table(), kit_tables(kit)) == pytest.approx((errors[1] + errors[2]) / 2)


@pytest.mark.parametrize("error, missed", [(24.9, False), (25.1, True)])
def test_a_kit_median_just_past_the_bound_is_a_miss(error, missed):
    reasons = constraints.table_misses(table(kit_error=error))
    assert bool(reasons) == missed
    if missed:
        assert reasons == ["median error 25.1% against the kit's table, over 25%"]


def test_a_table_the_kit_lacks_has_no_kit_median():
    assert constraints.kit_error(table(), {}) is None
    assert constraints.kit_error(table(values=None), kit_tables()) is None


def test_a_zero_in_the_kit_table_cannot_give_a_percentage():
    with pytest.raises(ValueError, match="the kit's table is zero"):
        constraints.kit_error(table(), kit_tables(([10 * PS, 100 * PS], [10 * PS, 100 * PS],
                                                   [[0.0, 16 * PS], [24 * PS, 32 * PS]])))


def test_the_kit_constraint_tables_come_from_its_liberty():
    from catra.kit import Kit, KitError
    found = Kit().constraint_tables("sky130_fd_sc_hd__dlxtp_1", "tt")
    assert set(found) == {("D", "GATE", timing_type, edge) for timing_type in ("setup_falling", "hold_falling")
                          for edge in ("rise", "fall")}
    index_1, index_2, values = found[("D", "GATE", "setup_falling", "rise")]
    assert index_1 == pytest.approx([10 * PS, 500 * PS, 1500 * PS]) and index_2 == index_1
    assert values[0][0] == pytest.approx(194.8711 * PS)
    with pytest.raises(KitError, match="is not in"):
        Kit().constraint_tables("sky130_fd_sc_hd__nokit_1", "tt")
