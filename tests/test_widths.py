import dataclasses
import json
import math
import types

import numpy as np
import pytest

from catra import constraints, ngspice, records, stimulus, vericell, widths
from catra.records import WidthHeldout, WidthPoint, WidthTable
from catra.stimulus import PlanError

PS = 1e-12
LATCH = "sky130_fd_sc_hd__dlxtp_1"
LOW_LATCH = "sky130_fd_sc_hd__dlxtn_2"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_4"
SCAN_GATE = "sky130_fd_sc_hd__sdlclkp_2"


def planner(views, cell):
    return stimulus.Planner(vericell.load(views / f"{cell}.v"))


def predicted(pin, level):
    return types.SimpleNamespace(pin=pin, level=level)


# STORED CASES

@pytest.mark.parametrize("cell, pin, level, expected", [
    (LATCH, "GATE", "high", {("Q", "0", "first"), ("Q", "1", "first")}),
    (LOW_LATCH, "GATE_N", "low", {("Q", "0", "first"), ("Q", "1", "first")}),
    (CLOCK_GATE, "CLK", "low", {("GCLK", "0", "first"), ("GCLK", "1", "second")}),
    (SCAN_GATE, "CLK", "low", {("GCLK", "0", "first"), ("GCLK", "1", "second")})])
def test_each_stored_value_is_one_case(sample_views, cell, pin, level, expected):
    pulses = widths.plan_pulses(cell, planner(sample_views, cell), predicted(pin, level))
    assert {(pulse.output, pulse.rail, pulse.origin) for pulse in pulses} == expected
    assert all(pulse.kind == "switch" for pulse in pulses)


def test_a_clock_gate_stores_through_its_low_pulse_from_a_latched_state(sample_views):
    one, = [pulse for pulse in widths.plan_pulses(CLOCK_GATE, planner(sample_views, CLOCK_GATE),
                                                   predicted("CLK", "low")) if pulse.rail == "1"]
    assert "GATE=1 CLK=1" in one.side and one.before.value("GCLK") == "0"


def test_a_pulse_that_stores_nothing_cannot_be_planned(sample_views):
    with pytest.raises(PlanError, match="no defined state lets a low pulse on GATE change an output"):
        widths.plan_pulses(LATCH, planner(sample_views, LATCH), predicted("GATE", "low"))


# PULSE SHAPES

def frame(width_ramp=100 * PS, level="high", vdd=1.8):
    pulse = widths.Pulse("cell", "CLK", level, "Q", "1", "first", None, "")
    old = 0.0 if level == "high" else vdd
    return widths.PulseFrame(pulse, 0.6 * width_ramp, [], [0.0, old], 1e-9, width_ramp, width_ramp / 2,
                             width_ramp / 2, old, vdd - old, 1e-12)


def crossings(pairs, level):
    times, volts = pairs[0::2], pairs[1::2]
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


@pytest.mark.parametrize("level", ["high", "low"])
@pytest.mark.parametrize("width", [0.5 * PS, 40 * PS, 99.5 * PS, 100.5 * PS, 350 * PS])
def test_the_threshold_crossings_lie_the_width_apart(level, width):
    shape = frame(level=level)
    pairs = shape.pulse_pairs(width)
    assert pairs[0::2] == sorted(pairs[0::2]) and len(set(pairs[0::2])) == 4
    first, second = crossings(pairs, 0.9)
    assert first == pytest.approx(shape.first_time, abs=1e-18)
    assert second - first == pytest.approx(width, abs=1e-18)


def test_a_pulse_narrower_than_its_ramp_peaks_below_the_rail():
    shape = frame()
    assert max(shape.pulse_pairs(40 * PS)[1::2]) == pytest.approx(1.8 * 140 / 200)
    assert max(shape.pulse_pairs(0.0)[1::2]) == pytest.approx(0.9)
    assert max(shape.pulse_pairs(100 * PS)[1::2]) == pytest.approx(1.8)


def test_a_low_pulse_dips_below_its_rail():
    assert min(frame(level="low").pulse_pairs(40 * PS)[1::2]) == pytest.approx(1.8 * 60 / 200)


def test_the_window_starts_at_the_deadline_after_its_origin_edge():
    shape = frame()
    assert shape.window(200 * PS, 50 * PS)[0] == pytest.approx(shape.first_time + 55 * PS)
    second = dataclass_replace(shape, origin="second")
    assert second.window(200 * PS, 50 * PS)[0] == pytest.approx(shape.first_time + 255 * PS)
    assert second.window(200 * PS, 50 * PS)[1] == pytest.approx(shape.pulse_end(200 * PS) + constraints.SETTLE)
    with pytest.raises(PlanError, match="positive delay"):
        shape.window(200 * PS, None)


def dataclass_replace(shape, **changes):
    import dataclasses
    return dataclasses.replace(shape, pulse=dataclasses.replace(shape.pulse, **changes))


# GREATEST OVER THE CASES

def point(slew, case, value, void="", swing=0.0):
    return WidthPoint(slew, case, value, None if value is None else value - 0.4 * PS, 10, void, swing)


@pytest.mark.parametrize("first, second", [(120 * PS, 50 * PS), (50 * PS, 120 * PS)])
def test_the_table_takes_the_greatest_case_in_either_order(first, second):
    found = [point(10 * PS, "a", first), point(10 * PS, "b", second), point(20 * PS, "a", 7 * PS),
             point(20 * PS, "b", 9 * PS)]
    assert widths.greatest(found, [10 * PS, 20 * PS]) == [120 * PS, 9 * PS]


def test_a_void_case_leaves_no_value():
    found = [point(10 * PS, "a", 120 * PS), point(10 * PS, "b", None, "it fails at the widest pulse searched")]
    assert widths.greatest(found, [10 * PS]) is None
    assert widths.greatest([point(10 * PS, "a", 1 * PS)], [20 * PS]) is None


# INTERPOLATION

SLEWS = [10 * PS, 200 * PS, 700 * PS, 1500 * PS]
VALUES = [120 * PS, 150 * PS, 310 * PS, 640 * PS]


@pytest.mark.parametrize("slew, expected", [
    (100 * PS, 120 * PS + 90 / 190 * 30 * PS),          # first interval, off the grid
    (450 * PS, 150 * PS + 0.5 * 160 * PS),              # a middle interval
    (1400 * PS, 310 * PS + 700 / 800 * 330 * PS),       # the last interval
    (700 * PS, 310 * PS), (1500 * PS, 640 * PS)])
def test_interpolation_is_linear_between_neighbours(slew, expected):
    assert widths.interpolate(SLEWS, VALUES, slew) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew", [5 * PS, 1600 * PS])
def test_a_slew_outside_the_table_is_an_error(slew):
    with pytest.raises(ValueError, match="outside the table"):
        widths.interpolate(SLEWS, VALUES, slew)


# WHAT A TABLE MISSES

def table(heldout_error=1 * PS, limited_error=None, void=(), values=VALUES, kit_error=None):
    heldout = [WidthHeldout(50 * PS, 130 * PS, 130 * PS + heldout_error, heldout_error),
               WidthHeldout(400 * PS, 200 * PS, 200 * PS, 0.0)]
    limited = [] if limited_error is None else [WidthHeldout(1100 * PS, 475 * PS, 475 * PS + limited_error,
                                                             limited_error)]
    return WidthTable(cell=LATCH, pin="GATE", level="high", output="Q", cases=["a", "b"], slews=SLEWS,
                      values=None if void else list(values), scalar=False, points=[],
                      heldout=None if void else heldout, limited=limited, rounds=3, transients=100,
                      void=list(void), kit_error=kit_error)


def test_a_held_out_error_just_inside_the_bound_is_kept():
    assert widths.kept(table(heldout_error=2.99 * PS))


def test_a_held_out_error_just_past_the_bound_is_a_miss():
    (reason,) = widths.table_misses(table(heldout_error=3.01 * PS))
    assert reason.startswith("held-out error 3.01 ps over 3.0 ps at 50.0 ps")


def test_a_limited_midpoint_past_the_bound_is_a_miss():
    assert widths.kept(table(limited_error=2.9 * PS))
    (reason,) = widths.table_misses(table(limited_error=3.2 * PS))
    assert "left at the point limit" in reason


def test_a_void_table_gives_its_void_lines():
    assert widths.table_misses(table(void=["void at 10.0 ps from a: it fails"])) == ["void at 10.0 ps from a: it fails"]


def test_a_table_without_values_or_reason_is_an_error():
    broken = table(void=["x"])
    broken.void = []
    with pytest.raises(ValueError, match="no values and gives no reason"):
        widths.table_misses(broken)


@pytest.mark.parametrize("order", [(1 * PS, 2.5 * PS), (2.5 * PS, 1 * PS)])
def test_the_worst_held_out_point_is_the_largest_in_either_order(order):
    found = table()
    found.heldout = [WidthHeldout(50 * PS, 0.0, order[0], order[0]), WidthHeldout(400 * PS, 0.0, order[1], order[1])]
    assert widths.worst_heldout(found).error == 2.5 * PS


# REFINEMENT

seeds = []                   # (job, slew, seed bracket) of every bisected point of the last drive


def drive(flow, width_of):
    """Answers every request of a width flow from width_of(slew, rail); returns the table and the requests."""
    asked = []
    seeds.clear()
    answer = None
    while True:
        try:
            job, points, maker = flow.send(answer)
        except StopIteration as stop:
            return stop.value, asked
        asked.append((job, len(points)))
        seeds.extend((job, item["judge"]["slew"], item["seed"]) for item in points if "seed" in item)
        if job.endswith("-delay"):
            answer = [[{"output_edge": "rise", "delay": 100 * PS, "transition": 50 * PS}] for _ in points]
        else:
            rail = maker.pulse.rail
            answer = [{"related_slew": item["judge"]["slew"], "constrained_slew": item["judge"]["slew"],
                       "value": width_of(item["judge"]["slew"], rail), "failing": None, "runs": 20, "void": ""}
                      for item in points]


@pytest.fixture
def refinement(monkeypatch, sample_views):
    from catra import flow
    from catra.kit import Kit
    model = vericell.load(sample_views / f"{LATCH}.v")
    setting = flow.cell_setting(LATCH, "tt", sample_views, flow.corner_models("tt", Kit()), model)
    pulses = widths.plan_pulses(LATCH, stimulus.Planner(model), predicted("GATE", "high"))
    return lambda width_of: drive(widths.width_flow(setting, stimulus.Planner(model), pulses), width_of)


# the kit's slew runs from 20 to 80% of the swing, so a pulse reaches the far rail from a width of slew / 0.6, and
# widths above 2 slew stand clear of that

def test_a_straight_table_stops_at_its_start_grid(refinement):
    found, asked = refinement(lambda slew, rail: 100 * PS + 2 * slew + (5 * PS if rail == "1" else 0.0))
    assert len(found.slews) == 3 and found.values[0] == pytest.approx(105 * PS + 20 * PS)
    assert not found.limited and widths.kept(found) and not found.scalar
    assert [job for job, _ in asked if not job.endswith("delay")] == ["grid0-Q0", "grid0-Q1", "grid1-Q0", "grid1-Q1",
                                                                       "heldout-Q0", "heldout-Q1"]


def test_each_case_is_seeded_from_its_own_widths(refinement):
    found, _ = refinement(lambda slew, rail: 100 * PS + 2 * slew if rail == "1" else 20 * PS)
    later = [(job, slew, seed) for job, slew, seed in seeds if seed is not None]
    assert later and {job.split("-")[0] for job, _, _ in later} == {"grid1", "heldout"}
    for job, slew, seed in later:
        low, high = (float(value) for value in seed)
        expected = 20 * PS if job.endswith("Q0") else 100 * PS + 2 * slew
        assert low < expected < high and high - low == pytest.approx(2 * constraints.ESTIMATE)


def test_a_bent_table_is_split_up_to_the_point_limit(refinement):
    found, _ = refinement(lambda slew, rail: 100 * PS + 2e-4 * math.sqrt(slew))
    assert len(found.slews) == widths.MAX_POINTS
    assert found.slews == sorted(found.slews)
    assert all(item.error > constraints.SPLIT_BOUND for item in found.limited)


def test_a_flat_table_is_scalar(refinement):
    found, _ = refinement(lambda slew, rail: 2600 * PS + (1 * PS if slew > 1e-9 else 0.0))
    assert found.scalar
    found, _ = refinement(lambda slew, rail: 2600 * PS + (3.5 * PS if slew > 1e-9 else 0.0))
    assert not found.scalar


def test_the_table_is_never_narrower_than_the_pulse_that_reaches_the_rail(refinement):
    # the bisected widths stay at 150 ps, and from a slew of 90 ps the full-swing pulse is wider
    found, _ = refinement(lambda slew, rail: 150 * PS)
    assert found.values[0] == pytest.approx(150 * PS)
    assert found.values[-1] == pytest.approx(1500 * PS / 0.6)
    assert all(value == pytest.approx(max(150 * PS, slew / 0.6)) for slew, value in zip(found.slews, found.values))
    assert all(point.value == pytest.approx(150 * PS) for point in found.points)


@pytest.mark.parametrize("first, second", [(120 * PS, 50 * PS), (50 * PS, 120 * PS)])
def test_the_swing_stands_in_where_it_is_the_greater_in_either_order(first, second):
    found = [point(10 * PS, "a", 40 * PS, swing=first), point(10 * PS, "b", 45 * PS, swing=second)]
    assert widths.greatest(found, [10 * PS]) == [120 * PS]


def test_the_swing_of_a_frame_by_hand():
    # a 100 ps ramp crossing its threshold halfway on both edges reaches the rail from a width of 100 ps
    assert frame().swing == pytest.approx(100 * PS)
    skewed = dataclasses.replace(frame(), lead=30 * PS, second_lead=70 * PS)
    assert skewed.swing == pytest.approx(140 * PS)
    assert max(skewed.pulse_pairs(skewed.swing)[1::2]) == pytest.approx(1.8)


def test_the_held_out_slews_are_none_of_the_run_ones(refinement):
    found, _ = refinement(lambda slew, rail: 100 * PS + 2e-4 * math.sqrt(slew))
    run = {point.slew for point in found.points[:-2 * len(found.heldout)]}
    assert not run & {item.slew for item in found.heldout}
    assert all(item.error == abs(item.table - item.direct) for item in found.heldout)


# RECORDS

def test_a_garbled_width_record_fails_in_one_line(tmp_path):
    good = records.to_json(table())
    for broken, words in (({key: value for key, value in good.items() if key != "slews"}, "slews"),
                          (dict(good, level=3), "level"), (dict(good, heldout="none"), "heldout")):
        path = tmp_path / "width.json"
        path.write_text(json.dumps(broken))
        with pytest.raises(records.RecordError) as caught:
            records.load(WidthTable, path, "catra characterise")
        assert "\n" not in str(caught.value) and words in str(caught.value)


def test_a_missing_width_record_names_its_stage(tmp_path):
    with pytest.raises(records.RecordError, match="run `catra characterise` first"):
        records.load(WidthTable, tmp_path / "absent.json", "catra characterise")


# DECK RESULTS

def measure():
    pulse = widths.Pulse(LATCH, "GATE", "high", "Q", "1", "first", None, "")
    return widths.WidthMeasure(1.8, None, pulse, [{"slew": 10 * PS, "related_slew": 10 * PS,
                                                    "constrained_slew": 10 * PS, "delay": 100 * PS, "base": 1e-9,
                                                    "ramp": 16 * PS, "lead": 8 * PS, "second_lead": 8 * PS}])


def test_a_deck_that_printed_no_result_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="printed no result for point 0"):
        measure().read_deck(tmp_path, "catra point 1\n")


def test_garbled_result_lines_fail(tmp_path):
    log = "catra point 0\n" + "".join(f"{name} = nan-ish\n" for name in constraints.RESULTS)
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        measure().read_deck(tmp_path, log)


def test_a_void_code_reads_as_a_width_reason(tmp_path):
    log = "catra point 0\nvoidcode = 1\nhi = 0\nlo = 0\nruns = 15\ninsidepass = 0\noutsidepass = 0\n"
    (result,) = measure().read_deck(tmp_path, log)
    assert result["void"] == "it fails at the widest pulse searched" and result["value"] is None


def test_missing_confirmation_raws_fail(tmp_path):
    log = "catra point 0\nvoidcode = 0\nhi = 1e-10\nlo = 9e-11\nruns = 15\ninsidepass = 1\noutsidepass = 0\n"
    with pytest.raises(ngspice.SimulationError, match="wrote no p0_inside.raw"):
        measure().read_deck(tmp_path, log)


# AGAINST THE KIT

def test_kit_error_is_the_median_at_our_slews_by_hand():
    # the kit's line runs 100 ps at 10 ps to 300 ps at 1010 ps, so at our slews it reads 100, 110 and 300 ps
    ours = table(values=[110 * PS, 99 * PS, 240 * PS])
    ours = dataclasses.replace(ours, slews=[10 * PS, 60 * PS, 1010 * PS])
    kit = {("GATE", "high"): [([10 * PS, 1010 * PS], [100 * PS, 300 * PS])]}
    assert widths.kit_widths(ours, kit) == pytest.approx([100 * PS, 110 * PS, 300 * PS])
    # errors 10, 10 and 20 percent
    assert widths.kit_error(ours, kit) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [0, 1])
def test_kit_width_takes_the_greater_of_two_kit_tables_in_either_order(order):
    ours = dataclasses.replace(table(values=[100 * PS, 100 * PS, 100 * PS]), slews=[10 * PS, 500 * PS, 1000 * PS])
    found = [([10 * PS, 1000 * PS], [80 * PS, 80 * PS]), (None, [90 * PS])]
    kit = {("GATE", "high"): found if order == 0 else found[::-1]}
    assert widths.kit_widths(ours, kit) == pytest.approx([90 * PS] * 3)


def test_kit_width_outside_the_kit_index_is_not_compared():
    ours = dataclasses.replace(table(values=[100 * PS, 100 * PS, 100 * PS]), slews=[5 * PS, 500 * PS, 2000 * PS])
    kit = {("GATE", "high"): [([10 * PS, 1500 * PS], [50 * PS, 200 * PS])]}
    assert widths.kit_widths(ours, kit)[0] is None and widths.kit_widths(ours, kit)[2] is None
    assert widths.kit_error(ours, kit) == pytest.approx(abs(100 - (50 + 150 * 490 / 1490)) / (50 + 150 * 490 / 1490) * 100)


def test_no_kit_table_gives_no_kit_error():
    assert widths.kit_error(table(), {("GATE", "low"): [(None, [1e-10])]}) is None


def test_kit_error_just_past_the_bound_leaves_the_table_out():
    assert widths.kept(table(kit_error=25.0))
    assert widths.table_misses(table(kit_error=25.1)) == ["median error 25.1% against the kit's table, over 25%"]
