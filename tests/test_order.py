import dataclasses
from pathlib import Path

import pytest
from conftest import edited_views

from catra import order
from catra.functions import FlipFlopFunction, LatchFunction, evaluate
from catra.kit import Kit
from catra.netlist import read_subckt
from catra.order import OrderError
from catra.records import DeclaredCheck, DeclaredPath, OrderExample, PredictedCheck, PredictedWidth, RunOrigin
from catra.switchlevel import SwitchModel
from catra.vericell import load, model_from_view

CASES = Path(__file__).parent / "cases"
CELLS = ("dlclkp_4", "dlxtp_1", "sdfxtp_4", "sedfxtp_1")


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def models(kit):
    """The VeriCell and switch models of the cells the tests name."""
    found = {}
    for cell in CELLS:
        verilog = model_from_view(kit.verilog(cell))
        found[cell] = {"VeriCell": verilog,
                       "switch": SwitchModel(kit.subckt(cell), verilog.inputs, verilog.outputs)}
    return found


@pytest.fixture(scope="module")
def analyses(models):
    return {cell: {label: order.analyse(model, label) for label, model in pair.items()}
            for cell, pair in models.items()}


def check_of(analysis, pin, pin_edge, reference, reference_edge):
    found = [check for check in analysis.checks
             if (check.pin, check.pin_edge, check.reference, check.reference_edge)
             == (pin, pin_edge, reference, reference_edge)]
    return found[0] if found else None


def path_of(analysis, source, target):
    found = [path for path in analysis.paths if (path.source, path.target) == (source, target)]
    return found[0] if found else None


# STAND-IN MACHINES

class Recorder:
    """Inputs A, B and R; the net LAST holds which of A and B changed last, and Y shows it while R is high.

    With show_always, Y is LAST whatever R is; with hide, Y is A AND B and LAST is never seen."""

    def __init__(self, name="recorder", show_always=False, hide=False, inputs=("A", "B", "R")):
        self.name = name
        self.inputs = list(inputs)
        self.outputs = ["Y"]
        self.state_nets = ["LAST"]
        self.show_always, self.hide = show_always, hide

    def initial(self):
        return dict.fromkeys(self.inputs + ["Y", "LAST"], "x")

    def settle(self, values, inputs):
        new = {**values, **inputs}
        for pin, last in (("A", "0"), ("B", "1")):
            if values[pin] != new[pin]:
                new["LAST"] = last
        if new["LAST"] == "x":
            new["LAST"] = "0"
        if self.hide:
            new["Y"] = "1" if new["A"] == new["B"] == "1" else "0"
        elif self.show_always or new["R"] == "1":
            new["Y"] = new["LAST"]
        else:
            new["Y"] = "0"
        return new


class Reversed:
    """A model with its inputs listed in the reverse order."""

    def __init__(self, model):
        self.model = model
        self.name = model.name
        self.inputs = list(reversed(model.inputs))
        self.outputs = list(model.outputs)
        self.state_nets = list(model.state_nets)

    def initial(self):
        return self.model.initial()

    def settle(self, values, inputs):
        return self.model.settle(values, inputs)


class Gates:
    """Y = !A and Z = A xor B, with no state."""
    name = "gates"
    inputs = ["A", "B"]
    outputs = ["Y", "Z"]
    state_nets = []

    def initial(self):
        return dict.fromkeys(self.inputs + self.outputs, "x")

    def settle(self, values, inputs):
        new = {**values, **inputs}
        new["Y"] = {"0": "1", "1": "0"}.get(new["A"], "x")
        new["Z"] = "x" if "x" in (new["A"], new["B"]) else str(int(new["A"] != new["B"]))
        return new


# THE KIT CELLS

@pytest.mark.parametrize("label", ["VeriCell", "switch"])
def test_latch_closing_edge_predicts_setup_and_hold(analyses, label):
    analysis = analyses["dlxtp_1"][label]
    assert analysis.function == "latch"
    for edge in ("rise", "fall"):
        check = check_of(analysis, "D", edge, "GATE", "fall")
        assert check.timing_types == ["setup_falling", "hold_falling"]
        assert (check.check, check.when, check.exact) == ("setup and hold", None, True)
    assert len(analysis.checks) == 2 and not analysis.unclassified


@pytest.mark.parametrize("label", ["VeriCell", "switch"])
def test_latch_opening_edge_is_order_independent(models, label):
    graph = order.reachable(models["dlxtp_1"][label])
    opening = [state for state in range(len(graph.states)) if graph.states[state]["GATE"] == "0"]
    assert opening
    assert not any(order.outcome(graph, state, "D", "GATE").dependent for state in opening)
    assert all(order.outcome(graph, state, "D", "GATE").dependent
               for state in range(len(graph.states)) if state not in opening)


@pytest.mark.parametrize("label", ["VeriCell", "switch"])
def test_clock_gate_checks_and_paths(analyses, label):
    analysis = analyses["dlclkp_4"][label]
    assert analysis.function == "clock gate"
    for edge in ("rise", "fall"):
        check = check_of(analysis, "GATE", edge, "CLK", "rise")
        assert (check.check, check.timing_types) == ("clock-gating setup and hold", ["setup_rising", "hold_rising"])
    assert path_of(analysis, "GATE", "GCLK") is None
    clock = path_of(analysis, "CLK", "GCLK")
    assert (clock.kind, clock.sense) == ("combinational", "positive_unate")


@pytest.mark.parametrize("label", ["VeriCell", "switch"])
def test_scan_flip_flop_checks_and_clock_path(analyses, label):
    analysis = analyses["sdfxtp_4"][label]
    assert analysis.function == "flip-flop"
    whens = {"D": "!SCE", "SCD": "SCE", "SCE": "(D & !SCD) | (!D & SCD)"}
    for pin, when in whens.items():
        for edge in ("rise", "fall"):
            check = check_of(analysis, pin, edge, "CLK", "rise")
            assert (check.timing_types, check.when) == (["setup_rising", "hold_rising"], when)
    assert len(analysis.checks) == 6 and not analysis.unclassified
    clock = path_of(analysis, "CLK", "Q")
    assert (clock.kind, clock.sense, clock.data) == ("rising_edge", "non_unate", None)
    assert [path.source for path in analysis.paths] == ["CLK"]


@pytest.mark.parametrize("label", ["VeriCell", "switch"])
def test_data_enable_check_and_its_when(models, analyses, label):
    analysis = analyses["sedfxtp_1"][label]
    for edge in ("rise", "fall"):
        assert check_of(analysis, "DE", edge, "CLK", "rise").when == "(D & !SCE & !Q) | (!D & !SCE & Q)"
        data = check_of(analysis, "D", edge, "CLK", "rise")
        assert data.when == "DE & !SCE"
        assert all("DE=1" in vector for vector in data.dependent)
        assert any("DE=0" in vector for vector in data.independent)

    # with DE at 0 the order of D and the clock never matters
    graph = order.reachable(models["sedfxtp_1"][label])
    disabled = [state for state in range(len(graph.states))
                if graph.states[state]["DE"] == "0" and graph.states[state]["CLK"] == "0"]
    assert disabled
    assert not any(order.outcome(graph, state, "D", "CLK").dependent for state in disabled)


WIDTH_CELLS = {
    "dlxtp_1": ("GATE", "high", ["D=0 GATE=0 Q=1", "D=1 GATE=0 Q=0"]),
    "dlxtn_2": ("GATE_N", "low", ["D=0 GATE_N=1 Q=1", "D=1 GATE_N=1 Q=0"]),
    "dlclkp_4": ("CLK", "low", ["CLK=1 GATE=0 GCLK=1", "CLK=1 GATE=1 GCLK=0"]),
    "sdlclkp_2": ("CLK", "low", ["CLK=1 GATE=0 SCE=0 GCLK=1", "CLK=1 GATE=0 SCE=1 GCLK=0",
                                 "CLK=1 GATE=1 SCE=0 GCLK=0", "CLK=1 GATE=1 SCE=1 GCLK=0"]),
}


@pytest.mark.parametrize("cell", list(WIDTH_CELLS))
@pytest.mark.parametrize("label", ["VeriCell", "switch"])
def test_latch_and_clock_gate_widths(kit, cell, label):
    verilog = model_from_view(kit.verilog(cell))
    model = verilog if label == "VeriCell" else SwitchModel(kit.subckt(cell), verilog.inputs, verilog.outputs)
    widths = order.predicted_widths(order.reachable(model))
    pin, level, dependent = WIDTH_CELLS[cell]
    assert [(width.pin, width.level, width.dependent) for width in widths] == [(pin, level, dependent)]

    # the least state stores the opposite of what the output shows, and the output shows it at once
    output = "Q" if pin.startswith("GATE") else "GCLK"
    assert widths[0].example.state.startswith(dependent[0] + " | ")
    assert widths[0].example.read_back == []
    shown = dependent[0].split()[-1]
    assert widths[0].example.outcome == f"{output}={1 - int(shown[-1])} after the pulse, {shown} without it"


@pytest.mark.parametrize("cell", ["sdfxtp_4", "sedfxtp_1"])
@pytest.mark.parametrize("label", ["VeriCell", "switch"])
def test_flip_flop_clock_pulses_of_both_levels_store(analyses, cell, label):
    widths = analyses[cell][label].widths
    assert [(width.pin, width.level) for width in widths] == [("CLK", "high"), ("CLK", "low")]
    assert all(vector.startswith("CLK=0 ") for vector in widths[0].dependent)
    assert all(vector.startswith("CLK=1 ") for vector in widths[1].dependent)


def test_both_models_predict_the_same(analyses):
    for cell, pair in analyses.items():
        vericell, switch = pair["VeriCell"], pair["switch"]
        strip = [dataclasses.replace(check, states=0, example=None) for check in vericell.checks]
        assert strip == [dataclasses.replace(check, states=0, example=None) for check in switch.checks], cell
        strip = [dataclasses.replace(width, states=0, example=None) for width in vericell.widths]
        assert strip == [dataclasses.replace(width, states=0, example=None) for width in switch.widths], cell
        assert vericell.paths == [dataclasses.replace(path, changes=vericell_path.changes)
                                  for path, vericell_path in zip(switch.paths, vericell.paths)], cell


# READ-BACK AND ORDER

def test_difference_in_an_internal_net_only_is_order_independent():
    graph = order.reachable(Recorder(hide=True))
    for state in range(len(graph.states)):
        result = order.outcome(graph, state, "A", "B")
        assert graph.states[result.ends[0]]["LAST"] != graph.states[result.ends[1]]["LAST"]
        assert not result.dependent
    assert len(set(graph.rounds[-1])) < len(graph.states)


def test_read_back_brings_a_hidden_difference_out():
    graph = order.reachable(Recorder())
    state = graph.find({"A": "0", "B": "0", "R": "0", "Y": "0", "LAST": "1"})
    result = order.outcome(graph, state, "A", "B")
    assert result.dependent
    shown = order.example(graph, result)
    assert shown.read_back == ["R rise"]
    assert shown.outcome == "Y=1 after A first, Y=0 after B first"


def test_difference_at_an_output_needs_no_read_back():
    graph = order.reachable(Recorder(show_always=True))
    result = order.outcome(graph, 0, "A", "B")
    assert result.dependent and order.example(graph, result).read_back == []


def test_read_back_is_the_least_pin_among_the_shortest():
    for inputs in (("A", "B", "R", "S"), ("S", "R", "B", "A")):
        machine = Recorder(inputs=inputs)
        graph = order.reachable(machine)
        state = graph.find({"A": "0", "B": "0", "R": "0", "S": "0", "Y": "0", "LAST": "1"})
        first, second = order.outcome(graph, state, "A", "B").ends
        assert order.read_back(graph, first, second)[0] == ["R rise"]


def test_read_back_of_equal_states_fails():
    graph = order.reachable(Recorder(hide=True))
    result = order.outcome(graph, 0, "A", "B")
    with pytest.raises(OrderError, match="no input sequence tells the two states apart"):
        order.read_back(graph, *result.ends)


@pytest.mark.parametrize("cell", ["dlclkp_4", "sedfxtp_1"])
@pytest.mark.parametrize("label", ["VeriCell", "switch"])
def test_reversed_input_order_gives_the_same_analysis(models, analyses, cell, label):
    forward = dataclasses.replace(analyses[cell][label], seconds=0.0)
    backward = dataclasses.replace(order.analyse(Reversed(models[cell][label]), label), seconds=0.0)
    assert backward == forward


def test_recorder_pairs_without_a_function_are_unclassified():
    analysis = order.analyse(Recorder(show_always=True), "stand-in")
    assert analysis.function.startswith("none derived")
    assert not analysis.checks
    assert {(pair.first, pair.second) for pair in analysis.unclassified} == {
        ("A fall", "B fall"), ("A fall", "B rise"), ("A rise", "B fall"), ("A rise", "B rise")}
    assert {pair.reason for pair in analysis.unclassified} == {"no function was derived"}


# PULSE WIDTHS

def _reversed_states(graph):
    """The same Graph with its states listed in the reverse order."""
    last = len(graph.states) - 1
    return dataclasses.replace(graph, states=graph.states[::-1],
                               step=[{pin: last - after for pin, after in steps.items()} for steps in graph.step[::-1]],
                               rounds=[classes[::-1] for classes in graph.rounds])


def test_pulse_that_changes_no_output_stores_nothing():
    assert order.predicted_widths(order.reachable(Gates())) == []
    # LAST changes under a pulse of A or B, and no output ever shows it
    assert order.predicted_widths(order.reachable(Recorder(hide=True))) == []


def test_recorder_pulses_store_and_are_read_back():
    widths = order.predicted_widths(order.reachable(Recorder()))
    assert [(width.pin, width.level, width.states) for width in widths] == [
        ("A", "high", 4), ("A", "low", 4), ("B", "high", 4), ("B", "low", 4)]
    assert widths[0].dependent == ["A=0 B=0 R=0 Y=0", "A=0 B=0 R=1 Y=1", "A=0 B=1 R=0 Y=0", "A=0 B=1 R=1 Y=1"]
    assert widths[0].example == OrderExample("A=0 B=0 R=0 Y=0 | LAST=1", ["R rise"],
                                             "Y=0 after the pulse, Y=1 without it")


def test_pulse_example_is_the_least_state_in_either_listing():
    graph = order.reachable(Recorder())
    backward = _reversed_states(graph)
    assert backward.states[0] == graph.states[-1]
    assert order.predicted_widths(backward) == order.predicted_widths(graph)


# CHECK TYPES

def test_storing_edges_of_each_class():
    assert order.storing_edges(FlipFlopFunction("IQ", "CLK", "D", {"Q": "IQ"}))[0] == {
        ("CLK", "rise"): "setup and hold"}
    assert order.storing_edges(FlipFlopFunction("IQ", "!CLK", "D", {"Q": "IQ"}))[0] == {
        ("CLK", "fall"): "setup and hold"}
    assert order.storing_edges(LatchFunction("IQ", "GATE", "D", {"Q": "IQ"}))[0] == {("GATE", "fall"): "setup and hold"}
    assert order.storing_edges(LatchFunction("IQ", "!GATE_N", "D", {"Q": "IQ"}))[0] == {
        ("GATE_N", "rise"): "setup and hold"}
    edges, reason = order.storing_edges(LatchFunction("IQ", "GATE & EN", "D", {"Q": "IQ"}))
    assert edges == {} and reason == "the enable GATE & EN is not one pin"
    assert order.storing_edges(None) == ({}, "no function was derived")


def test_latch_with_the_wrong_enable_sense_predicts_no_check(models):
    graph = order.reachable(models["dlxtp_1"]["switch"])
    checks, unclassified = order.predicted_checks(graph, LatchFunction("IQ", "!GATE", "D", {"Q": "IQ"}))
    assert checks == []
    assert {pair.reason for pair in unclassified} == {
        "GATE fall is not the edge on which the derived latch stores"}


def test_data_named_as_the_clock_fails_the_reference_test(models):
    graph = order.reachable(models["dlxtp_1"]["VeriCell"])
    checks, unclassified = order.predicted_checks(graph, FlipFlopFunction("IQ", "D", "GATE", {"Q": "IQ"}))
    assert checks == []
    assert all(pair.reason.startswith("D's edge does not decide what is stored in") for pair in unclassified)


def test_flip_flop_data_passes_the_reference_test_in_some_states(models):
    # the reason the test alone cannot pick the reference: D decides where the clock pulse stores what Q holds
    graph = order.reachable(models["sdfxtp_4"]["VeriCell"])
    states = [state for state in range(len(graph.states)) if order.outcome(graph, state, "CLK", "D").dependent]
    by_d = [order.decides(graph, state, "D", "CLK") for state in states]
    assert any(by_d) and not all(by_d)
    assert all(order.decides(graph, state, "CLK", "D") for state in states)


# CONDITIONS

def test_condition_uses_the_first_names_that_separate():
    ones = [{"A": "1", "B": "0", "Y": "1"}, {"A": "1", "B": "1", "Y": "0"}]
    zeros = [{"A": "0", "B": "0", "Y": "1"}]
    assert order.condition(ones, zeros, [["A", "B"], ["A", "B", "Y"]]) == ("A", True)
    assert order.condition(zeros, ones, [["A", "B"], ["A", "B", "Y"]]) == ("!A", True)


def test_condition_falls_back_to_the_outputs():
    ones = [{"A": "1", "Y": "1"}]
    zeros = [{"A": "1", "Y": "0"}, {"A": "0", "Y": "0"}]
    assert order.condition(ones, zeros, [["A"], ["A", "Y"]]) == ("Y", True)


def test_condition_that_no_names_decide_is_not_exact():
    ones = [{"A": "1", "Y": "1"}]
    zeros = [{"A": "1", "Y": "1"}, {"A": "0", "Y": "0"}]
    when, exact = order.condition(ones, zeros, [["A"], ["A", "Y"]])
    assert not exact
    assert evaluate(when, {"A": True, "Y": True}) and not evaluate(when, {"A": False, "Y": False})


def test_condition_that_always_holds_is_none():
    assert order.condition([{"A": "1"}, {"A": "0"}], [], [["A"]]) == (None, True)
    with pytest.raises(OrderError, match="no names"):
        order.condition([{"A": "1"}], [], [])


# MODULE PATHS

def test_path_senses_and_kinds():
    paths = {(path.source, path.target): path for path in order.module_paths(order.reachable(Gates()))}
    assert (paths["A", "Y"].kind, paths["A", "Y"].sense, paths["A", "Y"].when) == ("combinational", "negative_unate",
                                                                                   None)
    assert paths["A", "Z"].sense == paths["B", "Z"].sense == "non_unate"
    assert ("B", "Y") not in paths
    assert paths["A", "Y"].changes == {"fall to rise": 2, "rise to fall": 2}


@pytest.mark.parametrize("label", ["VeriCell", "switch"])
def test_latch_paths(analyses, label):
    analysis = analyses["dlxtp_1"][label]
    data, gate = path_of(analysis, "D", "Q"), path_of(analysis, "GATE", "Q")
    assert (data.kind, data.sense, data.when) == ("combinational", "positive_unate", "GATE")
    assert (gate.kind, gate.sense, gate.data) == ("rising_edge", "non_unate", "D")
    assert set(gate.changes) == {"rise to rise", "rise to fall"}


# GARBLED INPUT

@pytest.mark.parametrize("label", ["switch", "VeriCell"])
def test_oscillating_model_fails(label):
    if label == "switch":
        model = SwitchModel(read_subckt(CASES / "switch_ring.spice", "switch_ring"), ["EN"], ["Y"])
        expected = "switch_ring: its stable states cannot be listed: .*no stable state after 12 unit-delay steps"
    else:
        model = load(CASES / "vericell_ring.v")
        expected = "its stable states cannot be listed: .*no stable state after"
    with pytest.raises(OrderError, match=expected):
        order.reachable(model)


def test_unreachable_state_fails(models):
    graph = order.reachable(models["dlxtp_1"]["switch"])
    values = dict(graph.states[0])
    values.update({"GATE": "0", "a_560_47#": "1", "a_713_21#": "1"})
    with pytest.raises(OrderError, match=r"the state D=\S GATE=0 a_560_47#=1 a_713_21#=1 is not reached"):
        order.outcome_at(graph, values, "D", "GATE")


def test_pair_of_unknown_or_equal_inputs_fails(models):
    graph = order.reachable(models["dlxtp_1"]["VeriCell"])
    with pytest.raises(OrderError, match="nokit is not an input"):
        order.outcome(graph, 0, "D", "nokit")
    with pytest.raises(OrderError, match="not paired with itself"):
        order.outcome(graph, 0, "D", "D")


def test_model_that_cannot_be_initialised_fails():
    class Stuck(Gates):
        name = "stuck"

        def settle(self, values, inputs):
            return dict(super().settle(values, inputs), Y="x")

    with pytest.raises(OrderError, match="stuck: its stable states cannot be listed: .*Y at x"):
        order.reachable(Stuck())


@pytest.mark.parametrize("label", ["", "A=2", "A=1 =0", "A"])
def test_garbled_pin_vector_fails(label):
    with pytest.raises(OrderError, match="unreadable pin vector"):
        order.parse_vector(label)


# AGAINST THE KIT

def _check(pin, when, dependent, independent, edge="rise"):
    example = OrderExample("state", [], "outcome")
    return PredictedCheck(pin, edge, "CLK", "rise", "setup and hold", ["setup_rising", "hold_rising"], when, True,
                          dependent, independent, len(dependent), example)


def _analysis(label, checks=(), paths=(), widths=()):
    return order.OrderAnalysis(label, "flip-flop", 1, 1, 1, 1, list(checks), list(widths), [], list(paths), 0.0)


def _width(level, dependent):
    return PredictedWidth("CLK", level, dependent, len(dependent), OrderExample("state", [], "outcome"))


def test_kit_condition_wider_and_narrower_than_the_models():
    dependent = ["CLK=0 D=0 SCE=0 Q=0", "CLK=0 D=0 SCE=0 Q=1"]
    independent = ["CLK=0 D=0 SCE=1 Q=0", "CLK=0 D=0 SCE=1 Q=1"]
    analyses = [_analysis(label, [_check("D", "!SCE", dependent, independent)]) for label in ("VeriCell", "switch")]

    wider = order.compare_checks(analyses, [DeclaredCheck("setuphold", "D", "posedge", "CLK", "posedge")])
    assert wider == ["D rise against CLK rise: by the VeriCell and switch models, the kit's condition holds where "
                     "the order does not decide (SCE)"]
    crossed = order.compare_checks(analyses, [DeclaredCheck("setuphold", "D", "posedge", "CLK", "posedge",
                                                            when="!Q")])
    assert crossed == ["D rise against CLK rise: by the VeriCell and switch models, the kit's condition holds "
                       "where the order does not decide (SCE & !Q); the order decides where the kit's condition "
                       "does not hold (!SCE & Q)"]
    assert order.compare_checks(analyses, [DeclaredCheck("setuphold", "D", "posedge", "CLK", "posedge",
                                                         when="!SCE")]) == []


def test_check_in_one_model_only_and_kit_only_check():
    vericell = _analysis("VeriCell", [_check("D", None, ["CLK=0 D=0 Q=0"], [])])
    switch = _analysis("switch")
    declared = [DeclaredCheck("setuphold", "SCD", "negedge", "CLK", "posedge")]
    messages = order.compare_checks([vericell, switch], declared)
    assert messages == [
        "D rise against CLK rise: the VeriCell model predicts setup and hold (setup_rising, hold_rising, the order "
        "decides in state), the switch model no check",
        "D rise against CLK rise: the VeriCell model predicts setup_rising, hold_rising, and the kit declares no check",
        "SCD fall against CLK rise: the kit declares setuphold, and no model finds the order to decide"]


def test_models_that_disagree_on_states():
    vericell = _analysis("VeriCell", [_check("D", None, ["CLK=0 D=0 Q=0", "CLK=0 D=0 Q=1"], [])])
    switch = _analysis("switch", [_check("D", "!Q", ["CLK=0 D=0 Q=0"], ["CLK=0 D=0 Q=1"])])
    messages = order.compare_checks([vericell, switch], [DeclaredCheck("setuphold", "D", "posedge", "CLK", "posedge")])
    assert "D rise against CLK rise: the order decides in the VeriCell model only at Q" in messages


def test_width_in_the_models_only_and_in_the_kit_only():
    analyses = [_analysis(label, widths=[_width("high", ["CLK=0 D=0 Q=1"])]) for label in ("VeriCell", "switch")]
    assert order.compare_widths(analyses, [DeclaredCheck("width", "CLK", "negedge")]) == [
        "CLK high pulse: the VeriCell and switch models predict a width check, and the kit declares none",
        "CLK low pulse: the kit declares a width check, and no model finds the pulse to store"]
    assert order.compare_widths(analyses, [DeclaredCheck("width", "CLK", "posedge"),
                                           DeclaredCheck("setuphold", "D", "posedge", "CLK", "posedge")]) == []


def test_width_in_one_model_only():
    vericell = _analysis("VeriCell")
    switch = _analysis("switch", widths=[_width("low", ["CLK=1 D=0 Q=1"])])
    assert order.compare_widths([vericell, switch], [DeclaredCheck("width", "CLK", "negedge")]) == [
        "CLK low pulse: the switch model predicts a width check (the pulse stores from state), the VeriCell model "
        "none"]


def test_models_that_disagree_on_where_a_pulse_stores():
    wide, narrow = ["CLK=0 D=0 Q=0", "CLK=0 D=0 Q=1"], ["CLK=0 D=0 Q=1"]
    declared = [DeclaredCheck("width", "CLK", "posedge")]
    for first, second, name in ((wide, narrow, "VeriCell"), (narrow, wide, "switch")):
        analyses = [_analysis("VeriCell", widths=[_width("high", first)]),
                    _analysis("switch", widths=[_width("high", second)])]
        assert order.compare_widths(analyses, declared) == [
            f"CLK high pulse: the pulse stores in the {name} model only at !Q"]

    # each model stores from a state the other does not
    analyses = [_analysis("VeriCell", widths=[_width("high", ["CLK=0 D=0 Q=0"])]),
                _analysis("switch", widths=[_width("high", ["CLK=0 D=1 Q=0"])])]
    assert order.compare_widths(analyses, declared) == [
        "CLK high pulse: the pulse stores in the VeriCell model only at !D",
        "CLK high pulse: the pulse stores in the switch model only at D"]


def test_declared_width_without_an_edge_fails():
    with pytest.raises(OrderError, match="the kit's width check on CLK has the edge None, not posedge or negedge"):
        order.compare_widths([_analysis("switch")], [DeclaredCheck("width", "CLK")])


def test_declared_paths_against_the_models():
    def path(kind, sense, data):
        return order.ModulePath("CLK", "Q", kind, sense, data, None, True, ["CLK=0 Q=0"], [], {"rise to rise": 1})
    models = [_analysis(label, paths=[path("rising_edge", "non_unate", None)]) for label in ("VeriCell", "switch")]
    assert order.compare_paths(models, [DeclaredPath("CLK", "Q", "posedge", None, "CLK")]) == [
        "CLK to Q: the kit names CLK as the data of the edge path, and in the VeriCell and switch models Q copies no "
        "one input"]
    assert order.compare_paths(models, [DeclaredPath("CLK", "Q", None, "positive")]) == [
        "CLK to Q: the kit declares a combinational path, and the VeriCell and switch models find rising_edge"]
    assert order.compare_paths(models, [DeclaredPath("D", "Q", None, "positive")]) == [
        "CLK to Q: a rising_edge non_unate path in the models, and the kit declares none",
        "D to Q: the kit declares a path, and no model finds D alone moving Q"]
    combinational = [_analysis("switch", paths=[path("combinational", "positive_unate", None)])]
    assert order.compare_paths(combinational, [DeclaredPath("CLK", "Q", None, "negative")]) == [
        "CLK to Q: the kit declares negative_unate, and the switch model finds positive_unate"]


def test_predict_cell_on_extracted_views(tmp_path, kit):
    from catra.kit import write_views
    cell = "sky130_fd_sc_hd__dlxtp_1"
    write_views(kit, [cell], "tt", tmp_path)
    origin = RunOrigin("abc1234", "2026-12-20 00:00:00 UTC", "0", 1)
    record = order.predict_cell(cell, tmp_path, origin)
    assert record.errors == [] and record.disagreements == []
    assert [check.pin for check in record.vericell.checks] == ["D", "D"]
    assert len(record.declared_checks) == 3
    assert [(width.pin, width.level) for width in record.switch.widths] == [("GATE", "high")]
    line = order.summary_line(record)
    assert line.endswith("2 checks, 1 widths, 0 unclassified, 2 paths; declared 2 checks, 1 widths, 2 paths; "
                         "0 disagreements")


def test_dead_scan_enable_copy_predicts_clock_gating_on_gate_only(tmp_path, kit):
    cell = "sky130_fd_sc_hd__sdlclkp_2"
    edited_views(kit, tmp_path, cell, {"X16": {"gate": "VGND"}, "X21": {"gate": "VGND"}})
    record = order.predict_cell(cell, tmp_path, RunOrigin("abc1234", "2026-12-20 00:00:00 UTC", "0", 1))
    assert record.errors == []
    assert (record.vericell.function, record.switch.function) == ("clock gate", "clock gate")
    assert {(check.pin, check.check) for check in record.switch.checks} == {("GATE", "clock-gating setup and hold")}
    assert {(check.pin, check.check) for check in record.vericell.checks} == {
        ("GATE", "clock-gating setup and hold"), ("SCE", "clock-gating setup and hold")}
    assert not record.switch.unclassified

    # SCE's clock-gating checks are the VeriCell model's alone, and the models agree on GATE's check type
    for edge in ("fall", "rise"):
        shown = check_of(record.vericell, "SCE", edge, "CLK", "rise").example.state
        assert (f"SCE {edge} against CLK rise: the VeriCell model predicts clock-gating setup and hold "
                f"(setup_rising, hold_rising, the order decides in {shown}), the switch model no check"
                ) in record.disagreements
        assert f"GATE {edge} against CLK rise: the order decides in the switch model only at SCE" in \
            record.disagreements
    assert not [message for message in record.disagreements if ": the models predict " in message]


def test_predict_cell_without_views_fails(tmp_path):
    with pytest.raises(Exception, match="run `catra views` first"):
        order.predict_cell("sky130_fd_sc_hd__dlxtp_1", tmp_path, RunOrigin("abc1234", "now", "0", 1))


def test_state_limit_just_past_the_count():
    count = len(order.reachable(Recorder()).states)
    assert len(order.reachable(Recorder(), limit=count).states) == count
    with pytest.raises(OrderError, match=f"more than {count - 1} stable states"):
        order.reachable(Recorder(), limit=count - 1)
