import itertools
import random
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest
from conftest import edit_devices

from catra.functions import (
    ClockGateFunction,
    FlipFlopFunction,
    FunctionError,
    LatchFunction,
    StepMachine,
    compare,
    explore,
    clock_gate_function,
    derive,
    derive_stored,
    latch_function,
    minimal_sop,
)
from catra.kit import Kit
from catra.netlist import parse_subckt, read_subckt
from catra.switchlevel import SwitchModel
from catra.vericell import OscillationError, load, model_from_view

CASES = Path(__file__).parent / "cases"
DEAD_SCAN_ENABLE = {"X16": {"gate": "VGND"}, "X21": {"gate": "VGND"}}  # sdlclkp_2 with SCE read by nothing


@pytest.fixture(scope="module")
def kit():
    return Kit()


def kit_model(kit, cell):
    return model_from_view(kit.verilog(cell))


def edited_switch(kit, cell, edits):
    """The switch model of an edited copy of a kit netlist, with the pins of the cell's VeriCell model."""
    verilog = kit_model(kit, cell)
    subckt = parse_subckt(edit_devices(kit.subckt(cell).text, edits))
    return SwitchModel(subckt, verilog.inputs, verilog.outputs)


def invert(value):
    return {"0": "1", "1": "0"}.get(value, "x")


# STAND-IN MACHINES

class DLatch:
    """A D latch open while G is high, with a true and an inverted output."""
    name = "standin_dlatch"
    inputs = ["D", "G"]
    outputs = ["Q", "QN"]
    state_nets = ["S"]

    def initial(self):
        return {"D": "x", "G": "x", "S": "x", "Q": "x", "QN": "x"}

    def settle(self, values, inputs):
        new = {**values, **inputs}
        if new["G"] == "1":
            new["S"] = new["D"]
        elif new["G"] == "x" and new["D"] != new["S"]:
            new["S"] = "x"
        new["Q"], new["QN"] = new["S"], invert(new["S"])
        return new


class RuleMachine:
    """One state bit S and one output Q; rule(before, after) gives S, and Q follows S unless the rule sets it."""

    def __init__(self, name, inputs, rule, output="Q"):
        self.name = name
        self.inputs = inputs
        self.outputs = [output]
        self.state_nets = ["S"]
        self.rule = rule

    def initial(self):
        return dict.fromkeys(self.inputs + self.outputs + ["S"], "x")

    def settle(self, values, inputs):
        new = {**values, **inputs}
        changes = self.rule(values, new)
        new["S"] = changes.get("S", new["S"])
        new[self.outputs[0]] = new["S"]
        new.update({net: value for net, value in changes.items() if net != "S"})
        return new


def latch_rule(before, after):
    return {"S": after["D"] if after["G"] == "1" else after["S"]}


def gate_rule(stores, passes="1"):
    """A clock gate whose latch, open while CLK is low, stores stores(values); GCLK is CLK AND the latch at passes."""
    def rule(before, after):
        state = after["S"]
        if after["CLK"] == "0":
            state = "1" if stores(after) else "0"
        clock_out = "1" if after["CLK"] == "1" and state == passes else "0"
        return {"S": state, "GCLK": clock_out}
    return rule


def toggle_rule(before, after):
    if after["R"] == "1":
        return {"S": "0"}
    return {"S": invert(after["S"]) if after["T"] == "1" else after["S"]}


class StateOrder:
    """A model with its state nets listed in the given order."""

    def __init__(self, model, state_nets):
        assert sorted(state_nets) == sorted(model.state_nets)
        self.model = model
        self.name = model.name
        self.inputs = list(model.inputs)
        self.outputs = list(model.outputs)
        self.state_nets = list(state_nets)

    def initial(self):
        return self.model.initial()

    def settle(self, values, inputs):
        return self.model.settle(values, inputs)


def both_orders(model):
    """The model with its state nets in their own order and reversed."""
    return [StateOrder(model, model.state_nets), StateOrder(model, list(reversed(model.state_nets)))]


class MachineFault(Exception):
    pass


class FaultyLatch(DLatch):
    name = "standin_faulty"

    def settle(self, values, inputs):
        if inputs.get("D") == "1" and inputs.get("G") == "1":
            raise MachineFault("settle failed")
        return super().settle(values, inputs)


# INTERFACE

def test_models_offer_the_interface(kit):
    assert isinstance(kit_model(kit, "dlxtp_1"), StepMachine)
    assert isinstance(DLatch(), StepMachine)
    assert not isinstance(object(), StepMachine)


def test_functions_do_not_import_vericell():
    # a fresh interpreter, because other tests have imported vericell into this one
    script = "import sys, catra.functions; sys.exit('catra.vericell' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", script], cwd=Path(__file__).parent.parent,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr or "catra.functions imported catra.vericell"


def test_derive_on_stand_in_latch():
    assert derive(DLatch()) == LatchFunction(state="IQ", enable="G", data_in="D", outputs={"Q": "IQ", "QN": "!IQ"})


def test_derive_on_stand_in_clock_gates():
    plain = RuleMachine("standin_gate", ["CLK", "EN"], gate_rule(lambda values: values["EN"] == "1"), "GCLK")
    assert derive(plain) == ClockGateFunction(
        kind="latch_posedge", clock="CLK", enable="EN", test=None, output="GCLK", internal="S",
        statetable_inputs=["CLK", "EN"], statetable="L L : - : L, L H : - : H, H - : - : N",
        state_function="CLK & S")
    scan = RuleMachine("standin_scan_gate", ["TE", "CLK", "EN"], gate_rule(lambda values: "1" in (values["EN"], values["TE"])), "GCLK")
    result = derive(scan)
    assert (result.kind, result.enable, result.test, result.statetable_inputs) == (
        "latch_posedge_precontrol", "EN", "TE", ["CLK", "TE", "EN"])
    assert result.statetable == "L L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N"


def test_clock_gate_names_the_inputs_it_ignores():
    plain = RuleMachine("standin_unread_gate", ["CLK", "EN", "SPARE"],
                        gate_rule(lambda values: values["EN"] == "1"), "GCLK")
    result = derive(plain)
    assert (result.kind, result.enable, result.ignored, result.statetable_inputs) == (
        "latch_posedge", "EN", ("SPARE",), ["CLK", "EN"])
    assert result.statetable == "L L : - : L, L H : - : H, H - : - : N"
    assert compare(result, replace(result, ignored=()), plain.inputs) == (
        False, "the ignored inputs differ (['SPARE'] and [])")
    scan = RuleMachine("standin_unread_scan_gate", ["SPARE", "TE", "CLK", "EN"],
                       gate_rule(lambda values: "1" in (values["EN"], values["TE"])), "GCLK")
    result = derive(scan)
    assert (result.kind, result.enable, result.test, result.ignored, result.statetable_inputs) == (
        "latch_posedge_precontrol", "EN", "TE", ("SPARE",), ["CLK", "TE", "EN"])


# KIT CELLS

def test_derive_kit_latches(kit):
    assert derive(kit_model(kit, "dlxtp_1")) == LatchFunction(
        state="IQ", enable="GATE", data_in="D", outputs={"Q": "IQ"})
    assert derive(kit_model(kit, "dlxtn_2")) == LatchFunction(
        state="IQ", enable="!GATE_N", data_in="D", outputs={"Q": "IQ"})


def test_derive_kit_clock_gates(kit):
    assert derive(kit_model(kit, "dlclkp_4")) == ClockGateFunction(
        kind="latch_posedge", clock="CLK", enable="GATE", test=None, output="GCLK", internal="M0",
        statetable_inputs=["CLK", "GATE"], statetable="L L : - : L, L H : - : H, H - : - : N",
        state_function="CLK & M0")
    # this cell's latch holds the complement of GATE | SCE, and GCLK reads it inverted
    assert derive(kit_model(kit, "sdlclkp_2")) == ClockGateFunction(
        kind="latch_posedge_precontrol", clock="CLK", enable="GATE", test="SCE", output="GCLK", internal="M0",
        statetable_inputs=["CLK", "SCE", "GATE"],
        statetable="L L L : - : H, L L H : - : L, L H - : - : L, H - - : - : N",
        state_function="CLK & !M0")


def test_dead_scan_enable_copy_is_a_clock_gate(kit):
    model = edited_switch(kit, "sdlclkp_2", DEAD_SCAN_ENABLE)
    assert model.state_nets == ["a_287_413#", "a_465_315#"]
    assert latch_function(model, "a_465_315#") == LatchFunction(state="IQ", enable="!CLK", data_in="GATE",
                                                                outputs={"GCLK": "CLK & IQ"})
    kit_function = derive(kit_model(kit, "sdlclkp_2"))
    found = {}
    for ordered in both_orders(model):
        function, stored = derive_stored(ordered)
        assert stored == ordered.state_nets[0]
        assert isinstance(function, ClockGateFunction)
        assert (function.kind, function.clock, function.enable, function.test, function.ignored) == (
            "latch_posedge", "CLK", "GATE", None, ("SCE",))
        assert function.statetable_inputs == ["CLK", "GATE"]
        assert compare(function, kit_function, model.inputs) == (False, "the clock, enable, test pin or kind differ")
        found[stored] = function
    assert found["a_287_413#"].state_function == "CLK & !IQ"
    assert found["a_465_315#"].state_function == "CLK & IQ"
    assert compare(found["a_287_413#"], found["a_465_315#"], model.inputs) == (
        True, "equal by truth table, the stored bit is the complement in one of them")


def test_kit_sdlclkp_2_switch_model_in_both_state_orders(kit):
    verilog = kit_model(kit, "sdlclkp_2")
    model = SwitchModel(kit.subckt("sdlclkp_2"), verilog.inputs, verilog.outputs)
    for ordered in both_orders(model):
        function = derive(ordered)
        assert (function.kind, function.enable, function.test, function.ignored) == (
            "latch_posedge_precontrol", "GATE", "SCE", ())
        assert compare(function, derive(verilog), model.inputs)[0] is True


def test_clock_gate_storing_an_and_fails_plainly():
    model = SwitchModel(read_subckt(CASES / "functions_and_gate.spice", "functions_and_gate"),
                        ["CLK", "GATE", "SCE"], ["GCLK"])
    assert model.state_nets == ["M", "M_N"]
    for ordered in both_orders(model):
        with pytest.raises(FunctionError) as error:
            derive_stored(ordered)
        assert str(error.value) == (
            "functions_and_gate: GCLK is a gated clock, CLK AND a latch open while CLK is low, and the latch "
            "stores GATE & SCE, which is neither one enable input nor an enable OR a test pin")


def test_latch_function_open_low_case():
    assert latch_function(load(CASES / "vericell_latch_open_low.v")).enable == "!GATE_N"


def test_latch_function_of_clock_gate(kit):
    # a clock gate is also a latch, which is why derive tries the clock gate first
    assert latch_function(kit_model(kit, "dlclkp_4")) == LatchFunction(
        state="IQ", enable="!CLK", data_in="GATE", outputs={"GCLK": "CLK & IQ"})


# DERIVE ERRORS

def test_derive_rejects_logic(kit):
    name = kit.cell_name("nand2_1")
    with pytest.raises(FunctionError) as error:
        derive(kit_model(kit, "nand2_1"))
    assert str(error.value) == (f"{name}: no derived function fits (flip-flop: {name}: Y changes on A to 0, A to 1, "
                                f"B to 0, B to 1, not on one edge of one input)")


def test_derive_flip_flops(kit):
    assert derive(kit_model(kit, "sdfxtp_4")) == FlipFlopFunction(
        state="IQ", clocked_on="CLK", next_state="(D & !SCE) | (SCD & SCE)", outputs={"Q": "IQ"})
    assert derive(kit_model(kit, "sedfxtp_1")).next_state == "(D & DE & !SCE) | (!DE & !SCE & IQ) | (SCD & SCE)"


def test_derive_rejects_toggle():
    machine = RuleMachine("standin_toggle", ["R", "T"], toggle_rule)
    with pytest.raises(FunctionError, match=r"neither holds nor loads.*is not a constant or a hold"):
        derive(machine)


def test_derive_passes_model_errors_on():
    with pytest.raises(MachineFault):
        derive(FaultyLatch())
    with pytest.raises(OscillationError, match="functions_latch_ring: no stable state"):
        derive(load(CASES / "functions_latch_ring.v"))


# STATE TABLE ERRORS

def test_explore_state_limit():
    machine = DLatch()
    transitions = explore(machine)
    states = {tuple(sorted(values.items())) for _, _, values in transitions}
    explore(machine, limit=len(states))
    with pytest.raises(FunctionError, match=f"more than {len(states) - 1} stable states"):
        explore(machine, limit=len(states) - 1)


def test_output_x_in_stable_state():
    def rule(before, after):
        state = latch_rule(before, after)["S"]
        return {"S": state, "Q": "x" if (after["D"], after["G"]) == ("1", "0") else state}

    with pytest.raises(FunctionError, match="output x in the stable state"):
        latch_function(RuleMachine("standin_x_output", ["D", "G"], rule))


def test_output_depends_on_history():
    def rule(before, after):
        state = latch_rule(before, after)["S"]
        return {"S": state, "Q": state if before["G"] == "1" else "0"}

    with pytest.raises(FunctionError, match="outputs are not a function of the inputs and S"):
        latch_function(RuleMachine("standin_history", ["D", "G"], rule))


def test_state_goes_to_x():
    def rule(before, after):
        return {"S": "x" if (after["D"], after["G"]) == ("1", "0") else latch_rule(before, after)["S"]}

    with pytest.raises(FunctionError, match=r"S=1 goes to x under \{'D': '1', 'G': '0'\}"):
        latch_function(RuleMachine("standin_to_x", ["D", "G"], rule))


def test_state_never_settles_at_one():
    def rule(before, after):
        return {"S": "0" if after["A"] == "1" else after["S"]}

    with pytest.raises(FunctionError, match="S never settles at 1 from the initialised state"):
        latch_function(RuleMachine("standin_reset_only", ["A", "B"], rule))


def test_state_and_vector_unreached():
    def rule(before, after):
        return {"S": after["A"]}

    with pytest.raises(FunctionError, match=r"no stable state with S=0 leads to \{'A': '0'\}"):
        latch_function(RuleMachine("standin_follower", ["A"], rule))


def test_kit_flip_flop_is_not_level_sensitive(kit):
    with pytest.raises(FunctionError, match="not level-sensitive"):
        latch_function(kit_model(kit, "sdfxtp_4"), "buf_Q")


# LATCH ERRORS

def test_latch_rejects_logic(kit):
    with pytest.raises(FunctionError, match="one state bit"):
        latch_function(kit_model(kit, "nand2_1"))


def test_latch_rejects_toggle():
    with pytest.raises(FunctionError, match=r"next state under \{'R': '0', 'T': '1'\} is not a constant or a hold"):
        latch_function(RuleMachine("standin_toggle", ["R", "T"], toggle_rule))


def test_latch_rejects_power_up_sample():
    # The first all-0 vector fixes S at 0 for good, and exploration starts only after initialisation.
    def rule(before, after):
        return {"S": after["A"] if after["S"] == "x" else after["S"]}

    with pytest.raises(FunctionError, match="S never settles at 1 from the initialised state"):
        latch_function(RuleMachine("standin_sample", ["A", "B"], rule))


def test_latch_rejects_two_data_inputs(kit):
    with pytest.raises(FunctionError, match="neither a hold nor a copy of one input"):
        latch_function(kit_model(kit, "sdlclkp_2"))


def test_latch_rejects_load_that_depends_on_data():
    def rule(before, after):
        if after["G"] == "1" and after["D"] == "1":
            return {"S": "1"}
        if after["G"] == "1" and after["A"] == "1":
            return {"S": "0"}
        return {}

    with pytest.raises(FunctionError, match="whether the state loads depends on the data value"):
        latch_function(RuleMachine("standin_set_reset", ["D", "G", "A"], rule))


def test_latch_rejects_transparent_buffer():
    def rule(before, after):
        return {"S": after["D"]}

    with pytest.raises(FunctionError, match="the state never holds"):
        latch_function(RuleMachine("standin_buffer", ["D", "G"], rule))


# CLOCK GATE ERRORS

def test_clock_gate_rejects_two_outputs():
    with pytest.raises(FunctionError, match=r"a clock gate has one output, found \['Q', 'QN'\]"):
        clock_gate_function(DLatch())


def test_clock_gate_rejects_toggle():
    with pytest.raises(FunctionError, match="the latch neither holds nor loads a value under some input"):
        clock_gate_function(RuleMachine("standin_toggle", ["R", "T"], toggle_rule))


def test_clock_gate_rejects_kit_latches(kit):
    with pytest.raises(FunctionError, match="no input opens the latch"):
        clock_gate_function(kit_model(kit, "dlxtp_1"))
    with pytest.raises(FunctionError, match="not the AND"):
        clock_gate_function(kit_model(kit, "dlxtn_2"))


@pytest.mark.parametrize("first, second", [("GATE", "EN"), ("SCE", "TE")])
def test_clock_gate_cannot_tell_test_pin(first, second):
    machine = RuleMachine("standin_two_enables", ["CLK", first, second],
                          gate_rule(lambda values: "1" in (values[first], values[second])), "GCLK")
    with pytest.raises(FunctionError, match=rf"cannot tell the test pin from the enable among \['{first}', '{second}'\]"):
        clock_gate_function(machine)


def test_clock_gate_rejects_and_of_enables():
    machine = RuleMachine("standin_and_gate", ["CLK", "GATE", "SCE"],
                          gate_rule(lambda values: values["GATE"] == values["SCE"] == "1"), "GCLK")
    with pytest.raises(FunctionError, match="GCLK is a gated clock, CLK AND a latch open while CLK is low, and the "
                                            r"latch stores GATE & SCE, which is neither one enable input"):
        clock_gate_function(machine)


def test_gated_clock_is_never_taken_for_a_latch():
    # GCLK passes the clock while the latch holds 0, an active-low enable that no clock gate form takes
    machine = RuleMachine("standin_low_enable", ["CLK", "GATE"], gate_rule(lambda values: values["GATE"] == "1", "0"),
                          "GCLK")
    assert latch_function(machine) == LatchFunction(state="IQ", enable="!CLK", data_in="GATE",
                                                    outputs={"GCLK": "CLK & !IQ"})
    with pytest.raises(FunctionError) as error:
        derive(machine)
    assert str(error.value) == ("standin_low_enable: GCLK is a gated clock, CLK AND a latch open while CLK is low, "
                                "and the latch stores !GATE, which is neither one enable input nor an enable OR a "
                                "test pin")


# BOOLEAN FUNCTIONS

def test_minimal_sop():
    assert minimal_sop(["A", "B"], ["11"]) == "A & B"
    assert minimal_sop(["A", "B"], ["01", "10"]) == "(A & !B) | (!A & B)"
    assert minimal_sop(["A", "B"], ["10", "11", "01"]) == "A | B"
    assert minimal_sop(["A", "B"], ["10"], ["11"]) == "A"
    assert minimal_sop(["A", "B"], []) == "0"
    assert minimal_sop(["A", "B"], ["00", "01"], ["10", "11"]) == "1"
    assert minimal_sop(["A", "B", "C"], ["110", "111", "011"]) == "(A & B) | (B & C)"


def test_minimal_sop_six_variables():
    variables = ["A", "B", "C", "D", "E", "F"]
    generator = random.Random(5)
    for _ in range(20):
        minterms = ["".join(bits) for bits in itertools.product("01", repeat=6)]
        ones = {term for term in minterms if generator.random() < 0.4}
        cares = {term for term in minterms if generator.random() < 0.8} | ones
        expression = minimal_sop(variables, ones, set(minterms) - cares)
        python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
        for term in cares:
            value = eval(python, {}, {name: bit == "1" for name, bit in zip(variables, term)})
            assert value == (term in ones), (expression, term)
