import dataclasses
import json
import re

import numpy as np
import pytest

from catra import flow, ngspice, playback, switchlevel
from catra.functions import initialising_sequence
from catra.kit import Kit, write_views
from catra.playback import Mismatch, PlaybackError, Sampler, changes, compare, reading
from catra.rawfile import Plot
from catra.records import from_json, to_json
from catra.stimulus import QUICK_RAMP

from conftest import TEST_ORIGIN

VDD = 1.8
LATCH = "sky130_fd_sc_hd__dlxtp_1"
FLIP_FLOP = "sky130_fd_sc_hd__sdfxtp_4"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def views(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    write_views(kit, [LATCH, FLIP_FLOP], "tt", folder)
    return folder


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """One cache for the module, so that a playback of the same deck is simulated once."""
    return tmp_path_factory.mktemp("build")


def cell_setup(kit, views, cell):
    return switchlevel.load(views, cell), flow.prepare(cell, "tt", views, kit).setting


def invert(value):
    return {"0": "1", "1": "0"}[value]


# SEQUENCE

def test_changes_repeat_with_the_seed():
    inputs = ["CLK", "D", "SCD", "SCE"]
    first = changes(inputs)
    assert len(first) == 200
    assert changes(inputs) == first
    assert changes(inputs, seed=playback.SEED + 1) != first


def test_every_change_moves_one_input():
    inputs = ["CLK", "D", "DE", "SCD", "SCE"]
    previous = initialising_sequence(inputs)[-1]
    moved = set()
    for vector in changes(inputs):
        different = [pin for pin in inputs if vector[pin] != previous[pin]]
        assert len(different) == 1, (previous, vector)
        assert set(vector) == set(inputs) and set(vector.values()) <= {"0", "1"}
        moved.update(different)
        previous = vector
    assert moved == set(inputs)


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


def test_compare_lists_each_mismatch_with_its_step():
    expected = [{"Q": "1", "S": "0"}, {"Q": "0", "S": "1"}, {"Q": "1", "S": "1"}]
    samples = {"Q": [1.79, 1.79, 1.79], "S": [0.01, 0.01, 0.9 * VDD - 1e-6]}
    assert compare(expected, samples, VDD) == [
        Mismatch(1, "Q", "0", 1.79),
        Mismatch(1, "S", "1", 0.01),
        Mismatch(2, "S", "1", 0.9 * VDD - 1e-6),
    ]


def test_compare_passes_samples_on_their_rails():
    expected = [{"Q": "1"}, {"Q": "0"}]
    assert compare(expected, {"Q": [0.9 * VDD + 1e-6, 0.1 * VDD - 1e-6]}, VDD) == []


@pytest.mark.parametrize("volts", [0.0, VDD / 2, VDD])
def test_compare_expected_x_is_a_mismatch(volts):
    assert compare([{"Q": "x"}], {"Q": [volts]}, VDD) == [Mismatch(0, "Q", "x", volts)]


def test_compare_needs_a_sample_for_every_step():
    with pytest.raises(PlaybackError, match="2 samples of Q for 3 steps"):
        compare([{"Q": "0"}] * 3, {"Q": [0.0, 0.0]}, VDD)


def test_compare_needs_samples_of_every_net():
    with pytest.raises(PlaybackError, match="no samples of S"):
        compare([{"Q": "0", "S": "1"}], {"Q": [0.0]}, VDD)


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


def test_samples_see_each_vector_steady(kit, views):
    model, setting = cell_setup(kit, views, FLIP_FLOP)
    start = initialising_sequence(model.inputs)
    vectors = start + changes(model.inputs, 40)
    deck, sampler = playback.transient(setting, vectors, len(start) - 1, playback.sampled_nets(model), playback.GAP)
    waves = source_waves(deck)
    assert sorted(waves) == sorted(pin.lower() for pin in model.inputs)
    assert len(sampler.times) == 41

    # from the end of the edge before a sample to the sample, every input holds that step's vector
    settle = playback.GAP - QUICK_RAMP - playback.LEAD
    for step, time in enumerate(sampler.times):
        vector = vectors[len(start) - 1 + step]
        for pin in model.inputs:
            times, volts = waves[pin.lower()]
            for moment in (time - settle + 1e-12, time, time + playback.LEAD - 1e-12):
                assert np.interp(moment, times, volts) == pytest.approx(VDD * float(vector[pin])), (step, pin)

    stop = float(re.search(r"^tran \S+ (\S+)", deck.text, re.M).group(1))
    assert stop == pytest.approx(sampler.times[-1] + playback.LEAD)


def test_play_refuses_another_cells_model(kit, views, build):
    model, _ = cell_setup(kit, views, LATCH)
    _, setting = cell_setup(kit, views, FLIP_FLOP)
    with pytest.raises(PlaybackError, match="cannot play back"):
        playback.play(model, setting, TEST_ORIGIN, root=build)


def test_play_refuses_a_gap_within_the_edges(kit, views, build):
    model, setting = cell_setup(kit, views, LATCH)
    with pytest.raises(PlaybackError, match="no time to settle"):
        playback.play(model, setting, TEST_ORIGIN, root=build, gap=2 * QUICK_RAMP)


def rail_samples(planned):
    return {net: [VDD if values[net] == "1" else 0.0 for values in planned.expected] for net in planned.nets}


def test_judge_a_run_of_made_up_samples(kit, views):
    model, setting = cell_setup(kit, views, LATCH)
    planned = playback.plan(model, setting)
    assert len(planned.expected) == 201
    samples = rail_samples(planned)
    result = playback.judge(planned, ngspice.DeckResult([samples], TEST_ORIGIN, True))
    assert result.passed and result.cached and result.origin == TEST_ORIGIN

    samples["a_713_21#"][5] = VDD / 2
    result = playback.judge(planned, ngspice.DeckResult([samples], TEST_ORIGIN, False))
    assert result.mismatches == [Mismatch(5, "a_713_21#", planned.expected[5]["a_713_21#"], VDD / 2)]


def test_judge_needs_one_point(kit, views):
    model, setting = cell_setup(kit, views, LATCH)
    planned = playback.plan(model, setting)
    samples = rail_samples(planned)
    with pytest.raises(PlaybackError, match="2 points"):
        playback.judge(planned, ngspice.DeckResult([samples, samples], TEST_ORIGIN, False))


def test_judge_needs_every_sample(kit, views):
    model, setting = cell_setup(kit, views, LATCH)
    planned = playback.plan(model, setting)
    samples = rail_samples(planned)
    samples["Q"].pop()
    with pytest.raises(PlaybackError, match="200 samples of Q for 201 steps"):
        playback.judge(planned, ngspice.DeckResult([samples], TEST_ORIGIN, False))


def test_changes_made_are_counted_once(kit, views):
    # D toggles five times with GATE high. The stack node a_659_47# keeps the charge of the initialising sequence
    # until D first falls, so the first state is never seen again, the fourth change repeats the second and the
    # fifth repeats the third.
    model, _ = cell_setup(kit, views, LATCH)
    start = initialising_sequence(model.inputs)
    last = dict(start[-1])
    assert last == {"D": "1", "GATE": "1"}
    toggles = [dict(last, D=value) for value in "01010"]
    expected, visited = playback.expectations(model, start + toggles, len(start) - 1, ["Q", "a_659_47#"])
    assert [values["Q"] for values in expected] == ["1", "0", "1", "0", "1", "0"]
    assert [values["a_659_47#"] for values in expected] == ["1", "0", "0", "0", "0", "0"]
    assert visited == 3
    assert playback.expectations(model, start + toggles[:3], len(start) - 1, ["Q"])[1] == 3
    assert playback.expectations(model, start + toggles[:2], len(start) - 1, ["Q"])[1] == 2


def test_result_reads_back_from_json():
    result = playback.PlaybackResult(
        cell=LATCH, corner="tt", seed=playback.SEED, steps=200, initialising=11, gap=2e-9, load=playback.LOAD,
        nets=["Q", "a_560_47#"], visited=20, mismatches=[Mismatch(3, "Q", "x", 0.9)], origin=TEST_ORIGIN,
        cached=False)
    assert from_json(playback.PlaybackResult, json.loads(json.dumps(to_json(result)))) == result


# PLAYBACK IN NGSPICE

@pytest.fixture(scope="module")
def played(kit, views, build):
    """The latch and the flip-flop played back in one pool of two workers; their decks fill the module's cache."""
    plans = {cell: playback.plan(*cell_setup(kit, views, cell)) for cell in (LATCH, FLIP_FLOP)}
    runs = ngspice.run_all([planned.request() for planned in plans.values()], jobs=2, root=build, origin=TEST_ORIGIN)
    return {cell: playback.judge(planned, run) for (cell, planned), run in zip(plans.items(), runs)}


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, nets", [
    (LATCH, ["Q", "a_560_47#", "a_713_21#"]),
    (FLIP_FLOP, ["Q", "a_1099_183#", "a_1356_413#", "a_1527_315#", "a_940_413#"]),
])
def test_playback_matches_the_switch_model(kit, views, build, played, cell, nets):
    model, _ = cell_setup(kit, views, cell)
    result = played[cell]
    assert result.mismatches == []
    assert result.passed
    assert (result.cell, result.steps, result.seed, result.nets) == (cell, 200, playback.SEED, nets)
    assert result.initialising == len(initialising_sequence(model.inputs))
    assert not list((build / "runs" / cell).rglob("*.raw"))


class Planted:
    """The switch model, with one net's value at one playback step replaced in what it returns."""

    def __init__(self, model, step, net, value):
        self.model = model
        self.net = net
        self.value = value
        self.call = len(initialising_sequence(model.inputs)) - 1 + step
        self.calls = 0
        self.truth = None

    def __getattr__(self, name):
        return getattr(self.model, name)

    def initial(self):
        self.calls = 0
        return self.model.initial()

    def settle(self, values, inputs):
        if self.truth is not None:
            values, self.truth = self.truth, None
        new = self.model.settle(values, inputs)
        if self.calls == self.call:
            self.truth = new
            new = dict(new, **{self.net: self.value(new[self.net])})
        self.calls += 1
        return new


@pytest.mark.ngspice
@pytest.mark.parametrize("step, net, value", [
    (37, "a_560_47#", invert),
    (0, "a_713_21#", invert),
    (200, "Q", invert),
    (120, "Q", lambda value: "x"),
])
def test_planted_disagreement_is_found_at_its_step(kit, views, build, step, net, value):
    model, setting = cell_setup(kit, views, LATCH)
    planted = Planted(model, step, net, value)
    true, _ = playback.expectations(model, initialising_sequence(model.inputs) + changes(model.inputs),
                                    len(initialising_sequence(model.inputs)) - 1, [net])
    result = playback.play(planted, setting, TEST_ORIGIN, root=build)
    assert [(found.step, found.net, found.expected) for found in result.mismatches] == [
        (step, net, value(true[step][net]))]
    assert reading(result.mismatches[0].volts, VDD) == true[step][net]
    assert not result.passed


@pytest.mark.ngspice
def test_failed_run_is_an_error(kit, views, tmp_path):
    model, setting = cell_setup(kit, views, LATCH)
    garbled = tmp_path / f"{LATCH}.spice"
    garbled.write_text(setting.netlist.read_text().replace("sky130_fd_pr__nfet_01v8 ", "nokit_nfet_01v8 "))
    setting = dataclasses.replace(setting, netlist=garbled)
    with pytest.raises(ngspice.SimulationError):
        playback.play(model, setting, TEST_ORIGIN, root=tmp_path / "build")
    assert not (tmp_path / "build" / "cache").exists() or not list((tmp_path / "build" / "cache").iterdir())
