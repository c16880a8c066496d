from pathlib import Path

import pytest

from catra.functions import initialise, initialising_sequence
from catra.kit import Kit
from catra.netlist import NetlistError, read_subckt
from catra.switchlevel import OscillationError, SwitchError, SwitchModel, races
from catra.vericell import model_from_view

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def kit_switch(kit, short):
    verilog = model_from_view(kit.verilog(short))
    return SwitchModel(kit.subckt(short), verilog.inputs, verilog.outputs)


def case_switch(name, inputs, outputs):
    return SwitchModel(read_subckt(CASES / f"{name}.spice", name), inputs, outputs)


def walk(model, values, *changes):
    """Apply single input changes such as ("GATE", "0") in turn; every unit step of every settle is returned too."""
    steps = []
    for pin, value in changes:
        inputs = {name: values[name] for name in model.inputs}
        inputs[pin] = value
        trace = model.steps(values, inputs)
        steps += trace
        values = trace[-1]
    return values, steps


def settled(model, **inputs):
    """The initialised model, then the inputs applied one at a time in the order given."""
    values = initialise(model)
    values, _ = walk(model, values, *inputs.items())
    return values


def ever_x(steps, nets):
    return sorted({net for step in steps for net in nets if step[net] == "x"})


# STATE NETS

def test_dlxtp_1_state_nets_are_the_storage_loop(kit):
    model = kit_switch(kit, "dlxtp_1")
    assert model.state_nets == ["a_560_47#", "a_713_21#"]
    assert {"a_465_47#", "a_644_413#", "a_659_47#"} <= set(model.nets)
    assert all(model.size[net] == 0 for net in ("a_465_47#", "a_465_369#", "a_644_413#", "a_659_47#"))


def test_flip_flop_state_nets_are_master_and_slave(kit):
    assert kit_switch(kit, "sdfxtp_4").state_nets == ["a_1099_183#", "a_1356_413#", "a_1527_315#", "a_940_413#"]


def test_chain_has_no_state_nets():
    assert case_switch("switch_chain", ["A"], ["Y"]).state_nets == []


# HAND-WORKED SEQUENCES
# Internal nets below follow the netlists: in dlxtp_1, a_27_47# is GATE inverted, a_193_47# is GATE again, a_299_47#
# is D inverted, a_713_21# is the storage node inverted and Q is a_713_21# inverted.

def test_latch_sequence_read_from_the_netlist(kit):
    model = kit_switch(kit, "dlxtp_1")
    values = initialise(model)
    expected = [
        (("D", "1"), "0"),       # GATE is 1 at the end of initialisation, so the latch is open
        (("D", "0"), "0"),
        (("D", "1"), "1"),
        (("GATE", "0"), "1"),
        (("D", "0"), "1"),       # closed: Q holds
        (("GATE", "1"), "0"),    # open again: Q follows D
    ]
    values, _ = walk(model, values, ("GATE", "1"), ("D", "0"))
    for change, q in expected[1:]:
        values, _ = walk(model, values, change)
        assert values["Q"] == q, change
        assert values["a_27_47#"] != values["GATE"] and values["a_193_47#"] == values["GATE"]
        assert values["a_299_47#"] != values["D"]
        assert values["a_713_21#"] != values["a_560_47#"] and values["Q"] != values["a_713_21#"]


def test_clock_gate_sequence_read_from_the_netlist(kit):
    model = kit_switch(kit, "dlclkp_4")
    values, _ = walk(model, initialise(model), ("CLK", "0"), ("GATE", "1"))
    outputs = []
    for change in [("CLK", "1"), ("GATE", "0"), ("CLK", "0"), ("CLK", "1"), ("GATE", "1"), ("CLK", "0"), ("CLK", "1")]:
        values, _ = walk(model, values, change)
        outputs.append(values["GCLK"])
    # GATE falling while CLK is high is not seen until CLK has been low
    assert outputs == ["1", "1", "0", "0", "0", "0", "1"]


def test_flip_flop_sequence_read_from_the_netlist(kit):
    model = kit_switch(kit, "sdfxtp_4")
    values, _ = walk(model, initialise(model), ("CLK", "0"), ("SCE", "0"), ("SCD", "0"), ("D", "1"))
    outputs = []
    for change in [("CLK", "1"), ("D", "0"), ("CLK", "0"), ("SCE", "1"), ("SCD", "1"), ("CLK", "1"), ("SCD", "0"),
                   ("CLK", "0"), ("CLK", "1")]:
        values, _ = walk(model, values, change)
        outputs.append(values["Q"])
    assert outputs == ["1", "1", "1", "1", "1", "1", "1", "1", "0"]


# UNIT-DELAY SETTLE ON CLOCK EDGES

def test_sdfxtp_4_falling_clock_keeps_q(kit):
    model = kit_switch(kit, "sdfxtp_4")
    values = settled(model, CLK="0", SCE="0", D="1")
    values, _ = walk(model, values, ("CLK", "1"), ("D", "0"))
    assert (values["SCE"], values["CLK"], values["Q"], values["D"]) == ("0", "1", "1", "0")
    values, steps = walk(model, values, ("CLK", "0"))
    assert values["Q"] == "1"
    assert all(step["Q"] == "1" for step in steps)
    assert ever_x(steps[1:], model.state_nets) == []


def test_sdfxtp_4_falling_clock_is_a_ternary_race(kit):
    model = kit_switch(kit, "sdfxtp_4")
    values = settled(model, CLK="0", SCE="0", D="1")
    values, _ = walk(model, values, ("CLK", "1"), ("D", "0"))
    inputs = {pin: values[pin] for pin in model.inputs}
    assert model.ternary_settle(values, dict(inputs, CLK="0"))["Q"] == "x"
    vector = tuple(dict(inputs, CLK="0")[pin] for pin in model.inputs)
    found = races(model, [(values, vector, model.settle(values, dict(inputs, CLK="0")))])
    assert len(found) == 1 and found[0].change == "CLK=0" and "Q=1" in found[0].nets


def test_loading_zero_over_one_on_the_rising_clock(kit):
    # The clock's two phases overlap for one unit step, so the slave feedback and the slave transmission gate both
    # conduct; the inverter that drives a_1099_183# is one switch from its rail and wins.
    model = kit_switch(kit, "sdfxtp_4")
    values = settled(model, CLK="0", SCE="0", D="1")
    values, _ = walk(model, values, ("CLK", "1"), ("CLK", "0"), ("D", "0"))
    values, steps = walk(model, values, ("CLK", "1"))
    assert values["Q"] == "0"
    assert ever_x(steps, ["a_1099_183#", "a_940_413#"]) == []


def test_equal_path_strengths_lose_the_master(kit):
    # With every closed path as strong as any other, the same edge fights at a_1099_183# and oscillates.
    model = kit_switch(kit, "sdfxtp_4")
    values = settled(model, CLK="0", SCE="0", D="1")
    values, _ = walk(model, values, ("CLK", "1"), ("CLK", "0"), ("D", "0"))
    measured = model._distances
    model._distances = lambda *arguments: {net: dict.fromkeys(levels, 1)
                                           for net, levels in measured(*arguments).items()}
    with pytest.raises(OscillationError, match="still changing: .*a_1099_183#"):
        walk(model, values, ("CLK", "1"))


# CHARGE SHARING BY SIZE

# the cell, its changes and the value its last closing edge stores
CLOSING_EDGES = {
    "dlxtp_1": ([("GATE", "1"), ("D", "0"), ("GATE", "0"), ("D", "1"), ("GATE", "1"), ("GATE", "0")], "1"),
    "dlxtn_2": ([("GATE_N", "0"), ("D", "1"), ("GATE_N", "1"), ("D", "0"), ("GATE_N", "0"), ("GATE_N", "1")], "0"),
    "sedfxtp_1": ([("SCE", "0"), ("DE", "1"), ("CLK", "0"), ("D", "0"), ("CLK", "1"), ("CLK", "0"), ("D", "1"),
                   ("CLK", "1"), ("CLK", "0")], "1"),
}


@pytest.mark.parametrize("short", sorted(CLOSING_EDGES))
def test_closing_edges_keep_the_stored_value(kit, short):
    model = kit_switch(kit, short)
    changes, stored = CLOSING_EDGES[short]
    values, steps = walk(model, initialise(model), *changes)
    assert values["Q"] == stored
    assert ever_x(steps[-3:], model.state_nets) == []
    assert ever_x([values], model.state_nets + model.outputs) == []


def test_dlclkp_4_second_initialising_pulse(kit):
    model = kit_switch(kit, "dlclkp_4")
    values, defined = model.initial(), False
    for vector in initialising_sequence(model.inputs):
        trace = model.steps(values, vector)
        if defined:
            assert ever_x(trace, model.state_nets) == [], vector
        values = trace[-1]
        defined = defined or all(values[net] in "01" for net in model.state_nets)
    assert defined


def test_without_sizes_a_stack_node_spoils_the_stored_value(kit):
    model = kit_switch(kit, "dlxtp_1")
    changes, _ = CLOSING_EDGES["dlxtp_1"]
    values, _ = walk(model, initialise(model), *changes[:-1])
    model.size = dict.fromkeys(model.size, 1)
    with pytest.raises(OscillationError):
        walk(model, values, changes[-1])


# LIMITS

def test_fight_of_equal_paths_gives_x():
    model = case_switch("switch_fight", ["A", "B", "C"], ["Y", "Z"])
    values = model.settle(model.initial(), {"A": "0", "B": "1", "C": "1"})
    assert values["Y"] == "x"
    assert (values["Z"], values["S"]) == ("1", "0")
    values = model.settle(values, {"A": "1", "B": "1", "C": "1"})
    assert (values["Y"], values["Z"]) == ("0", "0")


def test_switch_at_x_gives_x_where_it_could_fight():
    model = case_switch("switch_fight", ["A", "B", "C"], ["Y", "Z"])
    values = model.settle(model.initial(), {"A": "1", "B": "x", "C": "1"})
    assert (values["Y"], values["Z"]) == ("x", "x")
    values = model.settle(model.initial(), {"A": "0", "B": "x", "C": "1"})
    assert (values["Y"], values["Z"]) == ("x", "1")


def test_settle_one_step_over_its_bound_is_an_oscillation():
    model = case_switch("switch_chain", ["A"], ["Y"])
    values = model.settle(model.initial(), {"A": "0"})
    changing = len(model.steps(values, {"A": "1"})) - 1
    assert changing == 4
    model.step_limit = changing
    assert model.settle(values, {"A": "1"})["Y"] == "1"
    model.step_limit = changing - 1
    with pytest.raises(OscillationError, match="no stable state after 3 unit-delay steps"):
        model.settle(values, {"A": "1"})


def test_ring_oscillates():
    model = case_switch("switch_ring", ["EN"], ["Y"])
    values = model.settle(model.initial(), {"EN": "0"})
    assert values["Y"] == "1"
    with pytest.raises(OscillationError, match="no stable state after 12 unit-delay steps under {'EN': '1'}; still changing"):
        model.settle(values, {"EN": "1"})


# GARBLED INPUT

def test_unknown_transistor_model():
    with pytest.raises(NetlistError, match="unknown transistor model 'sky130_fd_pr__res_generic_nd'"):
        case_switch("switch_unknown_model", ["A"], ["Y"])


def test_dangling_gate_net():
    with pytest.raises(SwitchError, match="gate net G of XP0 is driven by no channel and is not an input"):
        case_switch("switch_dangling_gate", ["A"], ["Y"])


def test_pins_must_be_ports():
    with pytest.raises(SwitchError, match="pin B is not a port"):
        case_switch("switch_chain", ["A", "B"], ["Y"])
    with pytest.raises(SwitchError, match="port A is neither a pin nor one of the supplies VPWR, VPB, VGND, VNB"):
        case_switch("switch_chain", [], ["Y"])


def test_settle_rejects_bad_inputs():
    model = case_switch("switch_chain", ["A"], ["Y"])
    with pytest.raises(SwitchError, match="N0 is not an input"):
        model.settle(model.initial(), {"N0": "1"})
    with pytest.raises(SwitchError, match="not one of 0 1 x"):
        model.settle(model.initial(), {"A": "z"})
    with pytest.raises(SwitchError, match="values lack nets"):
        model.settle({"A": "0"}, {"A": "1"})
