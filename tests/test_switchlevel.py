from pathlib import Path

import pytest

from catra.functions import initialise, initialising_sequence
from catra.kit import Kit
from catra.netlist import NetlistError, parse_subckt, read_subckt
from catra.switchlevel import (MOBILITY_RATIO, WIN_RATIO, OscillationError, SwitchError, SwitchModel, path_text,
                               races)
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
    # While both clock phases are high for one unit step, the opening master's input path (X12, X8, X25) fights its
    # still closed feedback (X23, X14) at a_940_413# within the win ratio, so the master is X for that step. The
    # slave is closed throughout, and Q and the slave's nets never leave their values.
    model = kit_switch(kit, "sdfxtp_4")
    values = settled(model, CLK="0", SCE="0", D="1")
    values, _ = walk(model, values, ("CLK", "1"), ("D", "0"))
    assert (values["SCE"], values["CLK"], values["Q"], values["D"]) == ("0", "1", "1", "0")
    values, steps = walk(model, values, ("CLK", "0"))
    assert values["Q"] == "1"
    assert all(step["Q"] == "1" for step in steps)
    assert ever_x(steps, ["a_1356_413#", "a_1527_315#"]) == []
    assert (values["a_940_413#"], values["a_1099_183#"]) == ("1", "0")

    overlap = [(index, fight) for index, step in enumerate(steps) for fight in model.fights(step)
               if fight.net == "a_940_413#"]
    assert len(overlap) == 1
    index, fight = overlap[0]
    assert (path_text(fight.high), path_text(fight.low)) == ("VPWR X12 X8 X25", "VGND X23 X14")
    assert 1 < fight.low.conductance / fight.high.conductance < WIN_RATIO
    assert steps[index + 1]["a_940_413#"] == "x"


def test_sdfxtp_4_falling_clock_is_a_ternary_race(kit):
    model = kit_switch(kit, "sdfxtp_4")
    values = settled(model, CLK="0", SCE="0", D="1")
    values, _ = walk(model, values, ("CLK", "1"), ("D", "0"))
    inputs = {pin: values[pin] for pin in model.inputs}
    assert model.ternary_settle(values, dict(inputs, CLK="0"))["Q"] == "x"
    vector = tuple(dict(inputs, CLK="0")[pin] for pin in model.inputs)
    found = races(model, [(values, vector, model.settle(values, dict(inputs, CLK="0")))])
    assert len(found) == 1 and found[0].change == "CLK=0" and "Q=1" in found[0].nets


def clock_overlap(model):
    """sdfxtp_4 loading 0 over 1: its state before the rising clock and the unit steps after it."""
    values = settled(model, CLK="0", SCE="0", D="1")
    values, _ = walk(model, values, ("CLK", "1"), ("CLK", "0"), ("D", "0"))
    return values, walk(model, values, ("CLK", "1"))


def test_loading_zero_over_one_on_the_rising_clock(kit):
    # The clock's two phases overlap for one unit step, so the slave feedback and the slave transmission gate both
    # conduct; the inverter X20 that drives a_1099_183# is strong enough against three p switches in series to win.
    model = kit_switch(kit, "sdfxtp_4")
    _, (values, steps) = clock_overlap(model)
    assert values["Q"] == "0"
    assert ever_x(steps, ["a_1099_183#", "a_940_413#"]) == []
    fights = [fight for step in steps for fight in model.fights(step) if fight.net == "a_1099_183#"]
    assert [(path_text(fight.high), path_text(fight.low), fight.value) for fight in fights] == [
        ("VPWR X28 X16 X9", "VGND X20", "0")]


@pytest.mark.parametrize("factor, oscillates", [(0.99, False), (1.01, True)])
def test_win_ratio_past_the_clock_overlap_oscillates(kit, factor, oscillates):
    # The overlap fight at a_1099_183# must go to X20: a win ratio just past its conductance ratio leaves the net at
    # X, the master reads the X through its feedback as it closes, and the settle does not end.
    fight = next(fight for step in clock_overlap(kit_switch(kit, "sdfxtp_4"))[1][1]
                 for fight in kit_switch(kit, "sdfxtp_4").fights(step))
    ratio = fight.low.conductance / fight.high.conductance
    assert ratio == pytest.approx(MOBILITY_RATIO * (0.64 / 0.15) / (0.42 / 0.15 / 3))
    model = SwitchModel(kit.subckt("sdfxtp_4"), kit_switch(kit, "sdfxtp_4").inputs, ["Q"], MOBILITY_RATIO,
                        ratio * factor)
    if oscillates:
        with pytest.raises(OscillationError, match="still changing: .*a_1099_183#"):
            clock_overlap(model)
    else:
        assert clock_overlap(model)[1][0]["Q"] == "0"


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

def test_fight_resolves_by_conductance():
    # Y: one p against one n of the same W/L, which the mobility ratio alone lets the n win. Z: the same p against
    # two n in series, within the win ratio. S sits below Z, where the paths part, and goes to 0.
    assert MOBILITY_RATIO >= WIN_RATIO > MOBILITY_RATIO / 2
    model = case_switch("switch_fight", ["A", "B", "C"], ["Y", "Z"])
    values = model.settle(model.initial(), {"A": "0", "B": "1", "C": "1"})
    assert (values["Y"], values["Z"], values["S"]) == ("0", "x", "0")
    assert [(fight.net, fight.value) for fight in model.fights(values)] == [("S", "0"), ("Y", "0"), ("Z", "x")]
    values = model.settle(values, {"A": "1", "B": "1", "C": "1"})
    assert (values["Y"], values["Z"]) == ("0", "0")
    assert model.fights(values) == []


def test_switch_at_x_gives_x_where_it_could_fight():
    model = case_switch("switch_fight", ["A", "B", "C"], ["Y", "Z"])
    values = model.settle(model.initial(), {"A": "1", "B": "x", "C": "1"})
    assert (values["Y"], values["Z"]) == ("x", "x")
    values = model.settle(model.initial(), {"A": "0", "B": "x", "C": "1"})
    assert (values["Y"], values["Z"]) == ("x", "x")


def pair(p_conductance, n_conductance):
    """One p switch (gate A) from VPWR and one n switch (gate B) from VGND on Y, sized for the conductances given
    (W/L, the n one with the mobility ratio); lengths stay at 0.15 um."""
    widths = (p_conductance * 0.15, n_conductance / MOBILITY_RATIO * 0.15)
    text = (".subckt pair A B Y VGND VNB VPB VPWR\n"
            f"XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={widths[0] * 1e6:.6f}u l=150000u\n"
            f"XN Y B VGND VNB sky130_fd_pr__nfet_01v8 w={widths[1] * 1e6:.6f}u l=150000u\n.ends\n")
    return SwitchModel(parse_subckt(text), ["A", "B"], ["Y"])


@pytest.mark.parametrize("winner, factor, expected", [
    ("p", 1.001, "1"), ("p", 0.999, "x"), ("n", 1.001, "0"), ("n", 0.999, "x")])
def test_win_ratio_just_inside_and_past(winner, factor, expected):
    weaker = 2.8
    stronger = weaker * WIN_RATIO * factor
    model = pair(stronger, weaker) if winner == "p" else pair(weaker, stronger)
    values = model.settle(model.initial(), {"A": "0", "B": "1"})
    assert values["Y"] == expected
    fight = model.fights(values)[0]
    assert (fight.high.conductance, fight.low.conductance) == pytest.approx(
        (stronger, weaker) if winner == "p" else (weaker, stronger), rel=1e-5)


@pytest.mark.parametrize("factor, expected", [(1.001, "1"), (0.999, "x")])
def test_win_ratio_against_a_switch_at_x(factor, expected):
    model = pair(2.8 * WIN_RATIO * factor, 2.8)
    assert model.settle(model.initial(), {"A": "0", "B": "x"})["Y"] == expected
    assert model.fights(model.settle(model.initial(), {"A": "0", "B": "x"})) == []


def test_parallel_switches_add_and_series_switches_divide(kit):
    # Q of sdfxtp_4 is driven by four p switches 1/0.15 in parallel, and a_560_369# through X12 and X8 in series.
    model = kit_switch(kit, "sdfxtp_4")
    values = settled(model, CLK="0", SCE="0", D="0")
    paths = model.drive_paths(values, "Q")
    assert list(paths) == ["1"] and path_text(paths["1"]) == "VPWR X0|X4|X6|X21"
    assert paths["1"].conductance == pytest.approx(4 / 0.15)
    paths = model.drive_paths(values, "a_560_369#")
    assert path_text(paths["1"]) == "VPWR X12 X8" and paths["1"].conductance == pytest.approx(0.64 / 0.15 / 2)


@pytest.mark.parametrize("mobility, win", [(0.0, WIN_RATIO), (-1.0, WIN_RATIO), (MOBILITY_RATIO, 0.999)])
def test_ratios_out_of_range(mobility, win):
    with pytest.raises(SwitchError, match="out of range"):
        SwitchModel(read_subckt(CASES / "switch_fight.spice", "switch_fight"), ["A", "B", "C"], ["Y", "Z"],
                    mobility, win)
    SwitchModel(read_subckt(CASES / "switch_fight.spice", "switch_fight"), ["A", "B", "C"], ["Y", "Z"],
                MOBILITY_RATIO, 1.0)


def test_drive_paths_of_a_net_outside_the_cell():
    model = case_switch("switch_fight", ["A", "B", "C"], ["Y", "Z"])
    with pytest.raises(SwitchError, match="A is not a net inside the cell"):
        model.drive_paths(model.initial(), "A")


# FLOATING NETS

def test_floating_gate_net_holds_during_the_settle_and_is_x_after():
    model = case_switch("switch_tristate", ["A", "B"], ["Y"])
    values = model.settle(model.initial(), {"A": "0", "B": "0"})
    assert (values["N"], values["Y"]) == ("1", "0") and model.undriven(values) == []
    trace = model.steps(values, {"A": "1", "B": "0"})
    assert (trace[0]["N"], trace[1]["N"]) == ("1", "x")
    assert (trace[-1]["N"], trace[-1]["Y"]) == ("x", "x")
    assert model.undriven(trace[-1]) == ["N"]
    values = model.settle(trace[-1], {"A": "1", "B": "1"})
    assert (values["N"], values["Y"]) == ("0", "1") and model.undriven(values) == []


def test_floating_stack_node_keeps_its_charge(kit):
    model = kit_switch(kit, "dlxtp_1")
    values = initialise(model)
    stack = ["a_465_47#", "a_465_369#", "a_644_413#", "a_659_47#"]
    assert model.undriven(values) == []
    floating = [net for net in stack if not model.drive_paths(values, net)]
    assert floating and all(values[net] in "01" for net in floating)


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
