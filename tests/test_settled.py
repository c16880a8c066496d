import dataclasses
import re
import types

import numpy as np
import pytest

from catra import arcs, constraints, flow, ngspice, rawfile, stimulus, vericell
from catra.kit import Kit, write_views
from catra.stimulus import Planner, PlanError, SettleError, StorageMap

from conftest import TEST_ORIGIN

PS = 1e-12
FF = 1e-15
VDD = 1.8
LATCH = "sky130_fd_sc_hd__dlxtp_1"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
GATE_RISE = arcs.Arc(LATCH, "GATE", "Q", "rising_edge", "non_unate", {"rise": ["rise"], "fall": ["rise"]}, "D")
D_ARC = arcs.Arc(LATCH, "D", "Q", "combinational", "positive_unate", {"rise": ["rise"], "fall": ["fall"]})


def kit_setting(cell, views):
    model = vericell.load(views / f"{cell}.v")
    setting = flow.cell_setting(cell, "tt", views, flow.corner_models("tt", Kit()), model)
    return setting, Planner(model)


def flipped(volts):
    """The .nodeset volts of the other rail for every state net."""
    return [f"{VDD - float(value):.4g}" for value in volts]


@pytest.fixture(scope="module")
def flop_views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop_views")
    write_views(Kit(), [FLOP], "tt", folder)
    return folder


# STORED VALUES FROM THE SWITCH MODEL

@dataclasses.dataclass
class StandIn:
    """A switch model of a buffer from A to Y with state nets S and T; stored gives their settled values from A."""
    stored: dict
    output: dict = dataclasses.field(default_factory=lambda: {"0": "0", "1": "1"})
    inputs: tuple = ("A",)
    outputs: tuple = ("Y",)
    state_nets: tuple = ("S", "T")

    def initial(self):
        return dict.fromkeys(("A", "Y", "S", "T"), "x")

    def settle(self, values, inputs):
        level = inputs["A"]
        return {"A": level, "Y": self.output[level], "S": self.stored["S"][level], "T": self.stored["T"][level]}


def buffer_situation(rc_planner, level):
    return rc_planner.apply(rc_planner.start(), "A", level) if level == "1" else rc_planner.start()


def test_storage_of_each_state_in_the_order_of_the_state_nets(rc_planner, flow_setting):
    switch = StandIn({"S": {"0": "0", "1": "1"}, "T": {"0": "1", "1": "0"}})
    storage = StorageMap(rc_planner, switch)
    setting = dataclasses.replace(flow_setting("flow_rc", "flow_rc.spice"), storage=storage)
    assert setting.storage_nets == ["S", "T"]
    for level, volts in (("0", ["0", "1.8"]), ("1", ["1.8", "0"])):
        situation = buffer_situation(rc_planner, level)
        assert storage.values(situation) == {"S": level, "T": "1" if level == "0" else "0"}
        assert stimulus.settled(setting, situation) == {"nodeset": volts, "storage": storage.values(situation)}


def test_no_storage_map_gives_no_nodeset(rc_planner, flow_setting):
    assert stimulus.settled(flow_setting("flow_rc", "flow_rc.spice"), rc_planner.start()) == {"nodeset": [],
                                                                                               "storage": {}}


@pytest.mark.parametrize("net", ["S", "T"])
def test_state_net_the_switch_model_leaves_undefined(rc_planner, net):
    stored = {"S": {"0": "0", "1": "1"}, "T": {"0": "1", "1": "0"}}
    stored[net] = {"0": "0", "1": "x"}
    storage = StorageMap(rc_planner, StandIn(stored))
    assert storage.values(buffer_situation(rc_planner, "0"))[net] == "0"
    with pytest.raises(PlanError, match=f"leaves the state nets {net} undefined at A=1") as failure:
        storage.values(buffer_situation(rc_planner, "1"))
    assert "\n" not in str(failure.value)


def test_switch_model_that_disagrees_on_an_output(rc_planner):
    switch = StandIn({"S": {"0": "0", "1": "1"}, "T": {"0": "1", "1": "0"}}, output={"0": "0", "1": "0"})
    storage = StorageMap(rc_planner, switch)
    assert storage.values(buffer_situation(rc_planner, "0")) == {"S": "0", "T": "1"}
    with pytest.raises(PlanError, match="holds Y=0 where the VeriCell model holds 1, at A=1"):
        storage.values(buffer_situation(rc_planner, "1"))


# OPERATING POINT AGAINST THE STORED VALUE

def start_plot(volts):
    """The first sample of a transient with the state nets S and T at the given volts."""
    data = np.array([[0.0, *volts], [1e-9, *volts]])
    return rawfile.Plot("deck", "today", "Transient Analysis", "real", ["time", "v(xdut.s)", "v(xdut.t)"],
                        ["time", "voltage", "voltage"], data)


@pytest.mark.parametrize("level, volts", [("1", 0.901), ("0", 0.899)], ids=["high", "low"])
def test_storage_just_on_its_side_of_half_vdd(level, volts):
    stimulus.check_storage(start_plot([volts, volts]), {"S": level, "T": level}, VDD)


@pytest.mark.parametrize("level, volts", [("1", 0.899), ("0", 0.901)], ids=["high", "low"])
@pytest.mark.parametrize("net", ["S", "T"])
def test_storage_just_past_half_vdd(net, level, volts):
    held = "0.0" if level == "0" else "1.8"
    plot = start_plot([volts if net == "S" else float(held), volts if net == "T" else float(held)])
    with pytest.raises(SettleError, match=f"left {net} at {volts:.3f} V, on the other side of VDD/2") as failure:
        stimulus.check_storage(plot, {"S": level, "T": level}, VDD)
    assert "\n" not in str(failure.value)


def test_storage_of_a_net_the_raw_file_lacks():
    with pytest.raises(KeyError, match=r"no variable 'v\(xdut.u\)'") as failure:
        stimulus.check_storage(start_plot([0.0, 0.0]), {"U": "0"}, VDD)
    assert "\n" not in str(failure.value)


@pytest.mark.parametrize("level", ["x", "1.8"])
def test_storage_level_that_is_not_a_bit(level):
    # a level that is neither 0 nor 1 must not pass for a 0
    with pytest.raises(ValueError, match="S") as failure:
        stimulus.check_storage(start_plot([0.0, 0.0]), {"S": level}, VDD)
    assert "\n" not in str(failure.value)


@pytest.mark.ngspice
def test_delay_point_from_the_wrong_stored_value_is_void(tmp_path, sample_views):
    # GATE low holds the latch, so its operating point has two solutions and .nodeset picks the stored one
    setting, planner = kit_setting(LATCH, sample_views)
    (side,) = arcs.all_sides(planner, GATE_RISE)["rise"]
    assert side.label(planner.model) == "D=1 buf_Q=0"
    (point,) = arcs.build_points(setting, planner, (side,), 50 * PS, 2 * FF, arcs.SWEEP_SCALE)
    assert point["storage"] == {"a_560_47#": "0", "a_713_21#": "1"} and point["nodeset"] == ["0", "1.8"]

    deck, measure, salt = arcs.edge_request(setting, "settled", [point])
    ((event,),) = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points
    assert event["output_edge"] == "rise" and event["delay"] > 0

    wrong = dict(point, nodeset=flipped(point["nodeset"]))
    deck, measure, salt = arcs.edge_request(setting, "wrong", [wrong])
    message = r"left a_560_47# at 1\.\d{3} V, on the other side of VDD/2 from the stored 0"
    with pytest.raises(SettleError, match=message) as failure:
        ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN)
    assert "\n" not in str(failure.value)
    # the void deck leaves no cache entry beside the settled one
    assert len(list((tmp_path / "cache").glob("*.json"))) == 1


@pytest.mark.ngspice
@pytest.mark.parametrize("order", ["rfr", "frf"])
def test_one_deck_moves_the_stored_value_between_points(tmp_path, sample_views, order):
    # GATE rise from Q=0 and from Q=1 held with GATE low: the reset before each change of .nodeset must reach the
    # operating point, or the storage check of the next point fails
    setting, planner = kit_setting(LATCH, sample_views)
    sides = arcs.all_sides(planner, GATE_RISE)
    (rise,) = arcs.build_points(setting, planner, sides["rise"], 50 * PS, 2 * FF, arcs.SWEEP_SCALE)
    (fall,) = arcs.build_points(setting, planner, sides["fall"], 50 * PS, 2 * FF, arcs.SWEEP_SCALE)
    assert rise["nodeset"] == flipped(fall["nodeset"])
    points = [rise if letter == "r" else fall for letter in order]
    assert stimulus.nodeset_resets(points) == [False, True, True]

    deck, measure, salt = arcs.edge_request(setting, f"moves-{order}", points)
    found = [events for events in ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points]
    assert [event["output_edge"] for (event,) in found] == ["rise" if letter == "r" else "fall" for letter in order]
    assert found[0][0]["delay"] == pytest.approx(found[2][0]["delay"], rel=0, abs=0.01 * PS), found


@pytest.mark.ngspice
def test_constraint_point_from_the_wrong_stored_value_is_void(tmp_path, flop_views):
    # the checks of the kit latches start with the latch open, where the operating point is unique and a wrong
    # .nodeset is let go; the flop's hold starts with the clock low and the slave latch holding Q
    setting, planner = kit_setting(FLOP, flop_views)
    predicted = types.SimpleNamespace(pin="D", pin_edge="rise", reference="CLK", reference_edge="rise", when=None)
    check = constraints.plan_check(FLOP, planner, predicted, "hold_rising")
    assert check.kind == "stay" and check.before.value("Q") == "0"
    frame = constraints.frame(setting, planner, check, 10 * PS, 10 * PS)
    assert frame.start["nodeset"] and set(frame.start["storage"]) == set(setting.storage_nets)

    results = {}
    wrong = dict(frame.start, nodeset=flipped(frame.start["nodeset"]))
    for name, start in (("settled", frame.start), ("wrong", wrong)):
        point = constraints.deck_point(setting, dataclasses.replace(frame, start=start))
        assert point["nodeset"] == start["nodeset"] and dict(point["storage"]) == frame.start["storage"]
        deck, measure, salt = constraints.constraint_request(setting, check, f"hold-{name}", [point])
        (results[name],) = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points
    assert not results["settled"]["void"] and results["settled"]["value"] is not None, results
    assert results["wrong"]["void"] == constraints.VOID_REASONS[6], results
    assert results["wrong"]["value"] is None and results["wrong"]["runs"] == 1, results


# TRANSIENT DECK

def test_constraint_deck_holds_one_start(sample_views):
    setting, planner = kit_setting(LATCH, sample_views)
    predicted = types.SimpleNamespace(pin="D", pin_edge="rise", reference="GATE", reference_edge="fall", when=None)
    check = constraints.plan_check(LATCH, planner, predicted, "setup_falling")
    frame = constraints.frame(setting, planner, check, 10 * PS, 10 * PS)
    other = dataclasses.replace(frame, start=dict(frame.start, nodeset=flipped(frame.start["nodeset"])))
    for frames in ((frame, other), (other, frame)):
        points = [constraints.deck_point(setting, one, 100 * PS, index=index) for index, one in enumerate(frames)]
        with pytest.raises(PlanError, match="start from 2 states, and its .nodeset holds one"):
            constraints.constraint_request(setting, check, "two-starts", points)


@pytest.fixture(scope="module")
def d_points(sample_views):
    """Settled points of the latch's D rise (state nets at 0 and 1.8 V) and D fall (1.8 and 0 V), and the setting."""
    setting, planner = kit_setting(LATCH, sample_views)
    sides = arcs.all_sides(planner, D_ARC)
    (rise,) = arcs.build_points(setting, planner, sides["rise"], 20 * PS, 2 * FF, arcs.SWEEP_SCALE)
    (fall,) = arcs.build_points(setting, planner, sides["fall"], 20 * PS, 2 * FF, arcs.SWEEP_SCALE)
    assert rise["nodeset"] == ["0", "1.8"] and fall["nodeset"] == ["1.8", "0"]
    return setting, rise, fall


def control_blocks(text):
    """{point number: its lines of the .control section}."""
    parts = re.split(r"^\* point (\d+)$", text.split(".control", 1)[1], flags=re.M)
    return {int(number): block for number, block in zip(parts[1::2], parts[2::2])}


@pytest.mark.parametrize("order, resets", [("rrffr", [False, False, True, False, True]),
                                           ("rffrr", [False, True, False, True, False]),
                                           ("ffrrf", [False, False, True, False, True])])
def test_transient_deck_resets_only_where_the_nodeset_changes(d_points, order, resets):
    setting, rise, fall = d_points
    points = [rise if letter == "r" else fall for letter in order]
    assert stimulus.nodeset_resets(points) == resets
    assert stimulus.nodeset_resets(points[::-1]) == [False] + resets[:0:-1]

    text = stimulus.deck_for(setting, "resets", points, ["v(q)"]).text
    first = points[0]["nodeset"]
    assert re.findall(r"^\.param ns(\d)=(\S+)$", text, flags=re.M) == [("0", first[0]), ("1", first[1])]
    assert re.findall(r"^\.nodeset v\(xdut\.(\S+)\)=\{ns(\d)\}$", text, flags=re.M) == [("a_560_47#", "0"),
                                                                                       ("a_713_21#", "1")]
    blocks = control_blocks(text)
    assert sorted(blocks) == list(range(len(points)))
    for number, reset in enumerate(resets):
        block = blocks[number]
        assert (re.search(r"^reset$", block, flags=re.M) is not None) == reset, (number, block)
        altered = re.findall(r"^alterparam ns(\d)=(\S+)$", block, flags=re.M)
        assert altered == ([("0", points[number]["nodeset"][0]), ("1", points[number]["nodeset"][1])] if reset
                           else [])
    assert text.count("save v(q) v(xdut.a_560_47#) v(xdut.a_713_21#)") == 1 + sum(resets)


def test_transient_deck_of_one_start_has_no_reset(d_points):
    setting, rise, _ = d_points
    assert stimulus.nodeset_resets([rise, rise, rise]) == [False, False, False]
    assert "reset" not in stimulus.deck_for(setting, "one", [rise] * 3, ["v(q)"]).text.split(".control", 1)[1]


@pytest.mark.parametrize("count", [0, 1, 3])
def test_transient_point_with_the_wrong_count_of_nodeset_values(d_points, count):
    setting, rise, _ = d_points
    point = dict(rise, nodeset=["0"] * count)
    with pytest.raises(PlanError, match=f"a point gives {count} .nodeset values for the 2 state nets") as failure:
        stimulus.deck_for(setting, "count", [rise, point], ["v(q)"])
    assert "\n" not in str(failure.value)


def test_bisection_deck_refuses_a_stored_level_that_is_not_a_bit(sample_views):
    setting, planner = kit_setting(LATCH, sample_views)
    predicted = types.SimpleNamespace(pin="D", pin_edge="rise", reference="GATE", reference_edge="fall", when=None)
    check = constraints.plan_check(LATCH, planner, predicted, "setup_falling")
    frame = constraints.frame(setting, planner, check, 10 * PS, 10 * PS)
    net = setting.storage_nets[0]
    garbled = dataclasses.replace(frame, start=dict(frame.start, storage=dict(frame.start["storage"], **{net: "x"})))
    with pytest.raises(PlanError, match=f"the stored level of {re.escape(net)} is 'x', not 0 or 1"):
        constraints.bisection_deck(setting, check.name, "garbled", [constraints.deck_point(setting, garbled, 100 * PS)])
