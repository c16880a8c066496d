import dataclasses
import inspect
import json
import re

import numpy as np
import pytest

from catra import flow, ngspice, playback, switchlevel
from catra.functions import initialising_sequence
from catra.kit import Kit, write_views
from catra.playback import (Difference, Mismatch, PlaybackError, Sampler, StateGraph, compare, covering_walk,
                            halving_differences, reading)
from catra.rawfile import Plot
from catra.records import RunOrigin, from_json, to_json
from catra.stimulus import QUICK_RAMP

from conftest import TEST_ORIGIN

VDD = 1.8
LATCH = "sky130_fd_sc_hd__dlxtp_1"
FLIP_FLOP = "sky130_fd_sc_hd__sdfxtp_4"
CELLS = {                    # reachable changes of each cell's switch model
    "sky130_fd_sc_hd__dlclkp_4": 12,
    "sky130_fd_sc_hd__sdlclkp_2": 36,
    LATCH: 12,
    "sky130_fd_sc_hd__dlxtn_2": 12,
    FLIP_FLOP: 128,
    "sky130_fd_sc_hd__sedfxtp_1": 320,
}
LATCH_SEGMENT = 10           # the latch's cover in two segments, so that a planted value can lie in the second
EARLIER = RunOrigin(commit="earlier", date="2026-12-19 00:00:00 UTC", cpus="0-1", workers=2)


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def views(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    write_views(kit, list(CELLS), "tt", folder)
    return folder


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """One cache for the module, so that a playback of the same deck is simulated once."""
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="module")
def plans(kit, views):
    """Each cell's plan at the playback's own segment length."""
    return {cell: playback.plan_cell(*cell_setup(kit, views, cell)) for cell in CELLS}


def cell_setup(kit, views, cell):
    model = switchlevel.load(views, cell)
    return model, flow.cell_setting(cell, "tt", views, flow.corner_models("tt", kit), model)


def invert(value):
    return {"0": "1", "1": "0"}[value]


def played_changes(model, plan):
    """(state class before, input that toggles) of every change of every segment, from the plan's expectations."""
    inputs, state_nets = list(model.inputs), list(model.state_nets)
    made = []
    for segment in plan.segments:
        vectors = segment.vectors[plan.initialising - 1:]
        for values, vector, following in zip(segment.expected, vectors, vectors[1:]):
            (pin,) = [pin for pin in inputs if vector[pin] != following[pin]]
            made.append((tuple(vector[name] for name in inputs) + tuple(values[net] for net in state_nets), pin))
    return made


# NEAREST CHANGE

def graph(following, inputs=("A", "B")):
    """A StateGraph of numbered states, each a class of its own."""
    count = 1 + max(state for state, _ in following)
    return StateGraph(list(inputs), [(f"s{state}",) for state in range(count)], dict(following))


# 0 -A-> 1 -A-> 3 and 0 -B-> 2 -B-> 4, where 3 and 4 keep their state
FORK = {(0, "A"): 1, (0, "B"): 2, (1, "A"): 3, (1, "B"): 0, (2, "A"): 0, (2, "B"): 4,
        (3, "A"): 3, (3, "B"): 3, (4, "A"): 4, (4, "B"): 4}


def all_but(fork, *left):
    return {(fork.classes[state], pin) for state, pin in fork.following} - set(left)


@pytest.mark.parametrize("left, path", [
    ([(("s2",), "B"), (("s3",), "A")], ["B", "B"]),
    ([(("s1",), "B"), (("s4",), "A")], ["A", "B"]),
], ids=["nearer by the later input", "nearer by the earlier input"])
def test_nearest_change_is_the_fewest_steps_away(left, path):
    fork = graph(FORK)
    assert fork.nearest(0, all_but(fork, *left)) == path


@pytest.mark.parametrize("inputs, path", [(("A", "B"), ["A", "B"]), (("B", "A"), ["B", "A"])])
def test_equally_near_changes_go_by_input_order(inputs, path):
    fork = graph(FORK, inputs)
    assert fork.nearest(0, all_but(fork, (("s1",), "B"), (("s2",), "A"))) == path
    assert fork.nearest(0, all_but(fork, (("s0",), "A"), (("s0",), "B"))) == path[:1]


def test_nearest_change_none_when_all_are_made():
    fork = graph(FORK)
    assert fork.nearest(0, all_but(fork)) is None


# COVERING WALK

def test_walk_ends_a_segment_where_nothing_is_left_within_reach():
    # state 1 never leaves itself, so the B change of state 0 needs a second segment
    trap = graph({(0, "A"): 1, (0, "B"): 0, (1, "A"): 1, (1, "B"): 1})
    assert covering_walk(trap, 10) == [["A", "A", "B"], ["B"]]


@pytest.mark.parametrize("segment, walk", [(3, [["A", "A", "A"]]), (4, [["A", "A", "A"]]), (1, None), (2, None)])
def test_walk_cuts_segments_at_their_length(segment, walk):
    ring = graph({(0, "A"): 1, (1, "A"): 2, (2, "A"): 0}, inputs=("A",))
    if walk is None:
        with pytest.raises(PlaybackError, match=f"more than {segment} changes from the initialised state"):
            covering_walk(ring, segment)
    else:
        assert covering_walk(ring, segment) == walk


def test_walk_refuses_a_change_out_of_reach_of_the_initialised_state():
    apart = graph({(0, "A"): 0, (1, "A"): 1}, inputs=("A",))
    with pytest.raises(PlaybackError, match="1 changes of the state graph are out of reach"):
        covering_walk(apart, 10)


@pytest.mark.parametrize("segment", [0, -1])
def test_walk_needs_a_change_a_segment(segment):
    with pytest.raises(PlaybackError, match=f"a segment of {segment} changes"):
        covering_walk(graph(FORK), segment)


def test_walk_of_one_change_a_segment():
    assert covering_walk(graph({(0, "A"): 0}, inputs=("A",)), 1) == [["A"]]


@pytest.mark.parametrize("cell", list(CELLS))
def test_walk_makes_every_reachable_change(kit, views, plans, cell):
    plan = plans[cell]
    model, _ = cell_setup(kit, views, cell)
    made = set(played_changes(model, plan))
    assert plan.reachable == CELLS[cell]
    assert plan.made == len(made) == plan.reachable
    assert made == playback.state_graph(model).reachable()


def test_walk_makes_the_scan_enable_rise_over_a_stored_one(kit, views, plans):
    model, _ = cell_setup(kit, views, FLIP_FLOP)
    assert list(model.inputs) + list(model.state_nets) == ["CLK", "D", "SCD", "SCE", "a_1099_183#", "a_1356_413#",
                                                           "a_1527_315#", "a_940_413#"]
    assert (("0", "0", "0", "0", "0", "0", "1", "1"), "SCE") in played_changes(model, plans[FLIP_FLOP])


def test_segments_are_planned_alike_every_time(kit, views, plans):
    assert "jobs" not in inspect.signature(playback.plan_cell).parameters
    again = playback.plan_cell(*cell_setup(kit, views, FLIP_FLOP))
    first = plans[FLIP_FLOP]
    assert [segment.deck.text for segment in again.segments] == [segment.deck.text for segment in first.segments]
    assert again.halved.text == first.halved.text
    assert [request[0].job for request in first.requests()] == ["playback_0", "playback_1", "playback_0_halved"]


def test_segments_hold_at_most_the_segment_length(plans):
    lengths = {cell: [len(segment.pins) for segment in plan.segments] for cell, plan in plans.items()}
    assert max(max(found) for found in lengths.values()) == playback.SEGMENT
    assert lengths[FLIP_FLOP] == [80, 74]
    assert lengths["sky130_fd_sc_hd__sedfxtp_1"] == [80, 80, 80, 80, 58]
    assert sum(len(found) for found in lengths.values()) == 11


@pytest.mark.parametrize("cell, need", [(LATCH, 17), (FLIP_FLOP, 154)])
def test_segment_just_past_the_need_takes_one_segment_fewer(kit, views, cell, need):
    model, _ = cell_setup(kit, views, cell)
    states = playback.state_graph(model)
    assert [len(pins) for pins in covering_walk(states, need)] == [need]
    assert [len(pins) for pins in covering_walk(states, need + 1)] == [need]
    assert len(covering_walk(states, need - 1)) == 2


def test_changes_made_are_counted_by_class(kit, views):
    # D toggles five times with GATE high. The stack node a_659_47# keeps the charge of the initialising sequence
    # until D first falls, which a count by class ignores, so the third change repeats the first.
    model, _ = cell_setup(kit, views, LATCH)
    start = initialising_sequence(model.inputs)
    last = dict(start[-1])
    assert last == {"D": "1", "GATE": "1"}
    toggles = [dict(last, D=value) for value in "01010"]
    expected, made = playback.expectations(model, start + toggles, len(start) - 1, ["Q", "a_659_47#"])
    assert [values["Q"] for values in expected] == ["1", "0", "1", "0", "1", "0"]
    assert [values["a_659_47#"] for values in expected] == ["1", "0", "0", "0", "0", "0"]
    assert made == {(("1", "1", "1", "0"), "D"), (("0", "1", "0", "1"), "D")}
    assert len(playback.expectations(model, start + toggles[:1], len(start) - 1, ["Q"])[1]) == 1


def test_segment_vectors_move_one_input_a_change():
    vectors = playback.segment_vectors(["CLK", "D"], ["D", "CLK", "D"])
    start = initialising_sequence(["CLK", "D"])
    assert vectors[:len(start)] == start
    assert vectors[len(start) - 1:] == [{"CLK": "1", "D": "1"}, {"CLK": "1", "D": "0"}, {"CLK": "0", "D": "0"},
                                        {"CLK": "0", "D": "1"}]


# COMPARISON

@pytest.mark.parametrize("volts, value", [
    (0.9 * VDD + 1e-6, "1"),
    (0.9 * VDD - 1e-6, None),
    (0.1 * VDD - 1e-6, "0"),
    (0.1 * VDD + 1e-6, None),
    (VDD, "1"),
    (0.0, "0"),
])
def test_reading_thresholds(volts, value):
    assert reading(volts, VDD) == value


def test_compare_lists_each_mismatch_with_its_segment_and_step():
    expected = [{"Q": "1", "S": "0"}, {"Q": "0", "S": "1"}, {"Q": "1", "S": "1"}]
    samples = {"Q": [1.79, 1.79, 1.79], "S": [0.01, 0.01, 0.9 * VDD - 1e-6]}
    assert compare(expected, samples, VDD, 3) == [
        Mismatch(3, 1, "Q", "0", 1.79),
        Mismatch(3, 1, "S", "1", 0.01),
        Mismatch(3, 2, "S", "1", 0.9 * VDD - 1e-6),
    ]


def test_compare_passes_samples_on_their_rails():
    expected = [{"Q": "1"}, {"Q": "0"}]
    assert compare(expected, {"Q": [0.9 * VDD + 1e-6, 0.1 * VDD - 1e-6]}, VDD) == []


@pytest.mark.parametrize("volts", [0.0, VDD / 2, VDD])
def test_compare_expected_x_is_a_mismatch(volts):
    assert compare([{"Q": "x"}], {"Q": [volts]}, VDD) == [Mismatch(0, 0, "Q", "x", volts)]


def test_compare_needs_a_sample_for_every_step():
    with pytest.raises(PlaybackError, match="2 samples of Q for 3 steps"):
        compare([{"Q": "0"}] * 3, {"Q": [0.0, 0.0]}, VDD)


def test_compare_needs_samples_of_every_net():
    with pytest.raises(PlaybackError, match="no samples of S"):
        compare([{"Q": "0", "S": "1"}], {"Q": [0.0]}, VDD)


# HALVING

def test_halving_with_the_same_readings_passes():
    samples = {"Q": [1.79, 0.01, VDD / 2], "S": [0.0, VDD, 0.3]}
    halved = {"Q": [1.63, 0.17, 1.0], "S": [0.1, 1.75, 1.5]}
    assert halving_differences(samples, halved, VDD) == []


@pytest.mark.parametrize("volts, again", [
    (0.9 * VDD + 1e-6, 0.9 * VDD - 1e-6),
    (0.9 * VDD - 1e-6, 0.9 * VDD + 1e-6),
    (0.1 * VDD - 1e-6, 0.1 * VDD + 1e-6),
    (0.1 * VDD + 1e-6, 0.1 * VDD - 1e-6),
])
def test_halving_lists_a_sample_across_a_threshold_in_one_run(volts, again):
    samples = {"Q": [0.0, volts, VDD], "S": [VDD, volts, 0.0]}
    halved = {"Q": [0.0, again, VDD], "S": [VDD, volts, 0.0]}
    assert halving_differences(samples, halved, VDD) == [Difference(0, 1, "Q", volts, again)]


def test_halving_lists_differences_by_step():
    samples = {"Q": [0.0, 0.0], "S": [0.0, 0.0]}
    halved = {"Q": [0.0, VDD], "S": [VDD, 0.0]}
    assert halving_differences(samples, halved, VDD, 2) == [Difference(2, 0, "S", 0.0, VDD),
                                                             Difference(2, 1, "Q", 0.0, VDD)]


@pytest.mark.parametrize("halved, message", [
    ({"Q": [0.0], "S": [0.0, 0.0]}, "1 samples of Q at half the step for 2"),
    ({"Q": [0.0, 0.0, 0.0], "S": [0.0, 0.0]}, "3 samples of Q at half the step for 2"),
    ({"Q": [0.0, 0.0]}, "sampled Q, the first run Q, S"),
    ({"Q": [0.0, 0.0], "S": [0.0, 0.0], "T": [0.0, 0.0]}, "sampled Q, S, T, the first run Q, S"),
])
def test_halving_with_other_counts_is_an_error(halved, message):
    with pytest.raises(PlaybackError, match=re.escape(message)):
        halving_differences({"Q": [0.0, 0.0], "S": [0.0, 0.0]}, halved, VDD)


# SAMPLING

def plot(variables, rows):
    kinds = ["time"] + ["voltage"] * (len(variables) - 1)
    return Plot("test", "", "Transient Analysis", "real", variables, kinds, np.array(rows, dtype=float))


def test_sampler_reads_each_vector_at_the_sample_times():
    sampler = Sampler([("Q", "v(q)"), ("a_560_47#", "v(xdut.a_560_47#)")], [1e-9, 3e-9])
    found = sampler(0, [plot(["time", "v(q)", "v(xdut.a_560_47#)"],
                             [[0.0, 0.0, 1.8], [2e-9, 1.8, 0.0], [4e-9, 1.8, 0.0]])])
    assert found == {"Q": [0.9, 1.8], "a_560_47#": [0.9, 0.0]}


def test_sampler_missing_vector_is_an_error():
    sampler = Sampler([("Q", "v(q)"), ("a_560_47#", "v(xdut.a_560_47#)")], [1e-9])
    with pytest.raises(ngspice.SimulationError, match=re.escape("no vector v(xdut.a_560_47#)")):
        sampler(0, [plot(["time", "v(q)"], [[0.0, 0.0], [2e-9, 1.8]])])


def test_sampler_short_transient_is_an_error():
    sampler = Sampler([("Q", "v(q)")], [1e-9, 3e-9])
    with pytest.raises(ngspice.SimulationError, match="before the last sample"):
        sampler(0, [plot(["time", "v(q)"], [[0.0, 0.0], [2.9e-9, 1.8]])])


# the end check allows a part in 1e9 short of the last sample
@pytest.mark.parametrize("end", [3e-9, 3e-9 * (1 - 1e-9)])
def test_sampler_reads_a_transient_that_ends_at_the_last_sample(end):
    sampler = Sampler([("Q", "v(q)")], [1e-9, 3e-9])
    found = sampler(0, [plot(["time", "v(q)"], [[0.0, 0.0], [2e-9, 1.8], [end, 0.6]])])
    assert found == {"Q": [0.9, 0.6]}


def test_sampler_refuses_an_end_just_past_the_rounding_allowance():
    sampler = Sampler([("Q", "v(q)")], [1e-9, 3e-9])
    with pytest.raises(ngspice.SimulationError, match="before the last sample"):
        sampler(0, [plot(["time", "v(q)"], [[0.0, 0.0], [2e-9, 1.8], [3e-9 * (1 - 2e-9), 0.6]])])


def test_sampler_needs_one_plot():
    sampler = Sampler([("Q", "v(q)")], [1e-9])
    single = plot(["time", "v(q)"], [[0.0, 0.0], [2e-9, 1.8]])
    with pytest.raises(ngspice.SimulationError, match="wrote 2 plots"):
        sampler(0, [single, single])


# TRANSIENT

def test_vector_names(kit, views):
    model, setting = cell_setup(kit, views, LATCH)
    nets = playback.sampled_nets(model)
    assert nets == ["Q", "a_560_47#", "a_713_21#"]
    assert [playback.vector_name(net, setting) for net in nets] == ["v(q)", "v(xdut.a_560_47#)",
                                                                     "v(xdut.a_713_21#)"]


def source_waves(deck):
    """Each input's PWL from the deck's alter lines, as (times, volts)."""
    waves = {}
    for pin, pairs in re.findall(r"alter @v(\w+)\[pwl\] = \[ ([^\]]*) \]", deck.text):
        numbers = [float(number) for number in pairs.split()]
        waves[pin] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return waves


def tran(deck):
    """The tran line's step, stop time and maximum step."""
    found = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck.text, re.M)
    return tuple(float(number) for number in found.groups())


def test_samples_see_each_vector_steady(kit, views, plans):
    model, _ = cell_setup(kit, views, FLIP_FLOP)
    plan = plans[FLIP_FLOP]
    segment = plan.segments[0]
    first = plan.initialising - 1
    waves = source_waves(segment.deck)
    assert sorted(waves) == sorted(pin.lower() for pin in model.inputs)
    assert len(segment.sampler.times) == len(segment.expected) == 81

    # from the end of the edge before a sample to the sample, every input holds that step's vector
    settle = playback.GAP - QUICK_RAMP - playback.LEAD
    for step, time in enumerate(segment.sampler.times):
        vector = segment.vectors[first + step]
        for pin in model.inputs:
            times, volts = waves[pin.lower()]
            for moment in (time - settle + 1e-12, time, time + playback.LEAD - 1e-12):
                assert np.interp(moment, times, volts) == pytest.approx(VDD * float(vector[pin])), (step, pin)

    assert tran(segment.deck) == pytest.approx((20e-12, segment.sampler.times[-1] + playback.LEAD, 20e-12))
    assert tran(plan.halved) == pytest.approx((10e-12, segment.sampler.times[-1] + playback.LEAD, 10e-12))
    assert re.findall(r"^alter .*$", plan.halved.text, re.M) == re.findall(r"^alter .*$", segment.deck.text, re.M)


def test_play_refuses_another_cells_model(kit, views, build):
    model, _ = cell_setup(kit, views, LATCH)
    _, setting = cell_setup(kit, views, FLIP_FLOP)
    with pytest.raises(PlaybackError, match="cannot play back"):
        playback.play(model, setting, TEST_ORIGIN, root=build, jobs=1)


@pytest.mark.parametrize("field", ["inputs", "outputs"])
def test_plan_refuses_pins_that_differ(kit, views, field):
    model, setting = cell_setup(kit, views, LATCH)
    setting = dataclasses.replace(setting, **{field: getattr(setting, field) + ["Q_N"]})
    with pytest.raises(PlaybackError, match="differ from the setting's"):
        playback.plan_cell(model, setting)


def test_play_refuses_a_gap_within_the_edges(kit, views, build):
    model, setting = cell_setup(kit, views, LATCH)
    with pytest.raises(PlaybackError, match="no time to settle"):
        playback.play(model, setting, TEST_ORIGIN, root=build, jobs=1, gap=2 * QUICK_RAMP)
    assert playback.plan_cell(model, setting, gap=2.01 * QUICK_RAMP).gap == 2.01 * QUICK_RAMP


# JUDGEMENT

@pytest.fixture(scope="module")
def latch_plan(kit, views):
    return playback.plan_cell(*cell_setup(kit, views, LATCH), segment=LATCH_SEGMENT)


def rail_samples(segment):
    return {net: [VDD if values[net] == "1" else 0.0 for values in segment.expected] for net in segment.expected[0]}


def made_up_runs(plan, cached=True, origin=EARLIER):
    samples = [rail_samples(segment) for segment in plan.segments] + [rail_samples(plan.segments[0])]
    return [ngspice.DeckResult([points], origin, cached, 1.5 + index) for index, points in enumerate(samples)]


def test_judge_a_run_of_made_up_samples(latch_plan):
    assert [len(segment.pins) for segment in latch_plan.segments] == [10, 9]
    result = playback.judge_cell(latch_plan, made_up_runs(latch_plan))
    assert result.passed and result.cached and result.origin == EARLIER
    assert (result.segment, result.segments, result.changes, result.reachable, result.made) == (10, 2, 19, 12, 12)
    assert (result.step, result.halved_step, result.initialising) == (20e-12, 10e-12, 11)
    assert result.core_seconds == 1.5 + 2.5 + 3.5

    runs = made_up_runs(latch_plan)
    runs[1].points[0]["a_713_21#"][5] = VDD / 2
    result = playback.judge_cell(latch_plan, runs)
    assert result.mismatches == [Mismatch(1, 5, "a_713_21#", latch_plan.segments[1].expected[5]["a_713_21#"],
                                          VDD / 2)]
    assert result.differences == [] and not result.passed


def test_judge_cached_only_when_every_deck_is(latch_plan):
    runs = made_up_runs(latch_plan)
    runs[1] = dataclasses.replace(runs[1], origin=TEST_ORIGIN, cached=False)
    result = playback.judge_cell(latch_plan, runs)
    assert not result.cached and result.origin == TEST_ORIGIN


def test_judge_lists_a_halving_difference(latch_plan):
    runs = made_up_runs(latch_plan)
    runs[-1].points[0]["Q"][3] = VDD / 2
    result = playback.judge_cell(latch_plan, runs)
    volts = runs[0].points[0]["Q"][3]
    assert result.differences == [Difference(0, 3, "Q", volts, VDD / 2)]
    assert result.mismatches == [] and not result.passed


@pytest.mark.parametrize("count", [2, 4])
def test_judge_needs_a_run_for_every_deck(latch_plan, count):
    runs = made_up_runs(latch_plan)
    runs = (runs + runs)[:count]
    with pytest.raises(PlaybackError, match=f"{count} runs for 2 segments and the halved run"):
        playback.judge_cell(latch_plan, runs)


@pytest.mark.parametrize("points", [0, 2])
def test_judge_needs_one_point(latch_plan, points):
    runs = made_up_runs(latch_plan)
    runs[1] = dataclasses.replace(runs[1], points=runs[1].points * points)
    with pytest.raises(PlaybackError, match=f"playback_1 gave {points} points"):
        playback.judge_cell(latch_plan, runs)


def test_judge_needs_every_sample(latch_plan):
    runs = made_up_runs(latch_plan)
    runs[1].points[0]["Q"].pop()
    with pytest.raises(PlaybackError, match="9 samples of Q for 10 steps"):
        playback.judge_cell(latch_plan, runs)


def test_result_reads_back_from_json():
    result = playback.PlaybackResult(
        cell=LATCH, corner="tt", segment=80, segments=1, changes=17, reachable=12, made=12, initialising=11,
        gap=2e-9, step=20e-12, load=playback.LOAD, nets=["Q", "a_560_47#"],
        mismatches=[Mismatch(0, 3, "Q", "x", 0.9)], halved_step=10e-12,
        differences=[Difference(0, 4, "a_560_47#", 1.7, 0.9)], core_seconds=17.25, origin=TEST_ORIGIN, cached=False)
    assert from_json(playback.PlaybackResult, json.loads(json.dumps(to_json(result)))) == result


# PLAYBACK IN NGSPICE

@pytest.fixture(scope="module")
def played(kit, views, build, latch_plan, plans):
    """The latch's whole cover and the flip-flop's first segment, each with its halved run, in one pool of two
    workers; their decks fill the module's cache."""
    flip_flop = plans[FLIP_FLOP].requests()
    requests = latch_plan.requests() + [flip_flop[0], flip_flop[-1]]
    runs = ngspice.run_all(requests, jobs=2, root=build, origin=TEST_ORIGIN)
    return {LATCH: runs[:-2], FLIP_FLOP: runs[-2:]}


@pytest.mark.ngspice
def test_latch_playback_matches_the_switch_model(build, latch_plan, played):
    result = playback.judge_cell(latch_plan, played[LATCH])
    assert result.mismatches == [] and result.differences == []
    assert result.passed and not result.cached and result.origin == TEST_ORIGIN
    assert (result.segments, result.changes, result.made, result.reachable) == (2, 19, 12, 12)
    assert result.nets == ["Q", "a_560_47#", "a_713_21#"]
    assert result.core_seconds == pytest.approx(sum(run.cpu_seconds for run in played[LATCH]))
    assert all(run.cpu_seconds > 0 for run in played[LATCH])
    assert not list((build / "runs" / LATCH).rglob("*.raw"))


@pytest.mark.ngspice
def test_flip_flop_segment_matches_the_switch_model(plans, played):
    segment, halved = played[FLIP_FLOP]
    expected = plans[FLIP_FLOP].segments[0].expected
    assert sorted(segment.points[0]) == ["Q", "a_1099_183#", "a_1356_413#", "a_1527_315#", "a_940_413#"]
    assert compare(expected, segment.points[0], VDD) == []
    assert halving_differences(segment.points[0], halved.points[0], VDD) == []


class Planted:
    """The switch model, with one net's value replaced after one sequence of input vectors from the all-x start.

    Only an unbroken chain of settles from initial() follows the sequence, and the settle after the planted one
    starts from the true values."""

    def __init__(self, model, vectors, net, value):
        self.model = model
        self.vectors = vectors
        self.net = net
        self.value = value
        self.history = None
        self.last = None
        self.truth = None

    def __getattr__(self, name):
        return getattr(self.model, name)

    def initial(self):
        self.history, self.truth = [], None
        self.last = self.model.initial()
        return self.last

    def settle(self, values, inputs):
        chained = self.history is not None and values == self.last
        if chained and self.truth is not None:
            values = self.truth
        new = self.model.settle(values, inputs)
        self.history = self.history + [dict(inputs)] if chained else None
        self.truth = None
        if self.history == self.vectors:
            self.truth, new = new, dict(new, **{self.net: self.value(new[self.net])})
        self.last = new
        return new


@pytest.mark.ngspice
@pytest.mark.parametrize("segment, step, net, value", [
    (0, 5, "a_560_47#", invert),
    (1, 2, "a_713_21#", invert),
    (1, 9, "Q", invert),
    (0, 7, "Q", lambda value: "x"),
])
def test_planted_disagreement_is_found_at_its_segment_and_step(kit, views, build, latch_plan, played, segment, step,
                                                               net, value):
    model, setting = cell_setup(kit, views, LATCH)
    vectors = latch_plan.segments[segment].vectors[:latch_plan.initialising + step]
    true = latch_plan.segments[segment].expected[step][net]
    planted = playback.plan_cell(Planted(model, vectors, net, value), setting, segment=LATCH_SEGMENT)
    assert [found.deck.text for found in planted.segments] == [found.deck.text for found in latch_plan.segments]

    result = playback.play(Planted(model, vectors, net, value), setting, TEST_ORIGIN, root=build, jobs=2,
                           segment=LATCH_SEGMENT)
    assert [(found.segment, found.step, found.net, found.expected) for found in result.mismatches] == [
        (segment, step, net, value(true))]
    assert reading(result.mismatches[0].volts, VDD) == true
    assert result.cached and not result.passed


@pytest.mark.ngspice
def test_failed_run_is_an_error(kit, views, tmp_path):
    model, setting = cell_setup(kit, views, LATCH)
    garbled = tmp_path / f"{LATCH}.spice"
    garbled.write_text(setting.netlist.read_text().replace("sky130_fd_pr__nfet_01v8 ", "nokit_nfet_01v8 "))
    setting = dataclasses.replace(setting, netlist=garbled)
    with pytest.raises(ngspice.SimulationError):
        playback.play(model, setting, TEST_ORIGIN, root=tmp_path / "build", jobs=1)
    assert not (tmp_path / "build" / "cache").exists() or not list((tmp_path / "build" / "cache").iterdir())
