import re
import subprocess
from collections import deque
from dataclasses import replace
from pathlib import Path

import pytest

from catra import stepverilog, vericell
from catra.functions import ClockGateFunction, FlipFlopFunction, LatchFunction, derive
from catra.kit import Kit, write_views
from catra.stepverilog import (
    StepVerilogError,
    function_init,
    function_step_verilog,
    kit_init,
    kit_settled,
    kit_step_verilog,
    liberty_to_verilog,
    miter_init,
    miter_verilog,
    prove,
)

CASES = Path(__file__).parent / "cases"
PREFIX = "sky130_fd_sc_hd__"
CELLS = ["dlxtp_1", "dlxtn_2", "dlclkp_4", "sdlclkp_2", "sdfxtp_4", "sedfxtp_1"]
SCAN_FLOP = FlipFlopFunction(state="IQ", clocked_on="CLK", next_state="(D & !SCE) | (SCD & SCE)", outputs={"Q": "IQ"})


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    write_views(Kit(), CELLS, "tt", folder)
    return {cell: vericell.load(folder / f"{PREFIX}{cell}.v") for cell in CELLS}


def flip(value):
    return "1" if value == "0" else "0"


def initialised(model):
    """The first fully defined stable state reached from all inputs at 0 by single input changes."""
    start = model.settle(model.initial(), {name: "0" for name in model.inputs})
    seen = {tuple(sorted(start.items()))}
    queue = deque([start])
    while queue:
        values = queue.popleft()
        if "x" not in values.values():
            return values
        for name in model.inputs:
            after = model.settle(values, {name: flip(values[name])})
            key = tuple(sorted(after.items()))
            if key not in seen:
                seen.add(key)
                queue.append(after)
    raise AssertionError(f"{model.name} never reaches a defined state")


def self_miter(model, invert=None):
    texts = [kit_step_verilog(model, "kit"), miter_verilog("miter", model.inputs, model.outputs, "kit", "kit", invert)]
    values = initialised(model)
    registers = kit_init(model, values)
    return texts, miter_init({name: values[name] for name in model.inputs}, registers, registers)


def function_miter(model, function):
    texts = [
        kit_step_verilog(model, "kit"),
        function_step_verilog("model", model.inputs, model.outputs, function),
        miter_verilog("miter", model.inputs, model.outputs, "kit", "model"),
    ]
    values = initialised(model)
    inputs = {name: values[name] for name in model.inputs}
    (state,) = [primitive.outputs[0] for primitive in model.primitives
                if primitive.udp is not None and primitive.udp.sequential]
    return texts, miter_init(inputs, kit_init(model, values), function_init(function, values[state], inputs))


def replay(model, values, counterexample):
    """Outputs of the kit model after each step of a counterexample."""
    seen = []
    for vector in counterexample:
        values = model.settle(values, vector)
        seen.append({name: values[name] for name in model.outputs})
    return seen


# STEP MACHINES AGAINST VERICELL

def transitions(model, start):
    """Every single input change from each defined stable state reached from start, with its settle."""
    seen = {tuple(sorted(start.items()))}
    queue = deque([start])
    found = []
    while queue:
        values = queue.popleft()
        for name in model.inputs:
            after = model.settle(values, {name: flip(values[name])})
            found.append((values, {name: flip(values[name])}, after))
            key = tuple(sorted(after.items()))
            if "x" not in after.values() and key not in seen:
                seen.add(key)
                queue.append(after)
    return found


def evaluate_steps(model, steps, workdir):
    """Settled registers, outputs and undef of the kit step machine for each step, from yosys eval."""
    settled = kit_settled(model)
    shown = list(settled.values()) + list(model.outputs) + ["undef"]
    script = ["read_verilog machine.v", "hierarchy -check -top machine", "proc", "opt_clean"]
    for values, change, _ in steps:
        options = [f"-set {name} {value}" for name, value in kit_init(model, values).items()]
        options += [f"-set {name} {change.get(name, values[name])}" for name in model.inputs]
        script.append(" ".join(["eval", *options, *(f"-show {name}" for name in shown)]))
    (workdir / "machine.v").write_text(kit_step_verilog(model, "machine"))
    (workdir / "steps.ys").write_text("\n".join(script) + "\n")
    completed = subprocess.run(["yosys", "-q", "-l", "steps.log", "-s", "steps.ys"], cwd=workdir,
                               capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    results = re.findall(r"^Eval result: \\(\S+) = 1'([01x])\.$", (workdir / "steps.log").read_text(), re.M)
    assert len(results) == len(steps) * len(shown)
    machines = []
    for index in range(len(steps)):
        chunk = dict(results[index * len(shown):(index + 1) * len(shown)])
        nets = {net: chunk[name] for net, name in settled.items()}
        nets.update({name: chunk[name] for name in model.outputs})
        machines.append((nets, chunk["undef"]))
    return machines


def assert_steps_agree(model, steps, workdir):
    for (values, change, after), (nets, undef) in zip(steps, evaluate_steps(model, steps, workdir)):
        where = f"{model.name} from {values} under {change}"
        if "x" in after.values():
            assert undef == "1", where
        else:
            assert undef == "0", where
            assert nets == {net: after[net] for net in nets}, where


def test_udp_translation_agrees_with_settle(tmp_path):
    model = vericell.load(CASES / "stepverilog_edge_level.v")
    start = model.settle(model.initial(), {"D": "0", "C": "0", "R": "1"})
    steps = transitions(model, start)
    ends = [after["Q"] for _, _, after in steps]
    assert len(steps) == 30 and ends.count("x") == 4 and {"0", "1"} <= set(ends)
    assert_steps_agree(model, steps, tmp_path)


def test_udp_translation_flags_both_kinds_of_x(tmp_path):
    model = vericell.load(CASES / "stepverilog_edge_level.v")
    high = {"D": "0", "C": "1", "R": "0", "stored": "0", "Q": "0", "QN": "1"}
    steps = [(high, {"D": "1"}, None), ({**high, "R": "1"}, {"R": "0"}, None)]
    for (values, change, _), (_, undef) in zip(steps, evaluate_steps(model, steps, tmp_path)):
        assert model.settle(values, change)["Q"] == "x"
        assert undef == "1", change


def test_inputs_changing_in_one_round_need_an_order_free_level_row(tmp_path):
    model = vericell.load(CASES / "stepverilog_same_round.v")
    low = model.settle(model.settle(model.initial(), {"A": "1", "B": "1"}), {"B": "0"})
    high = model.settle(low, {"B": "1"})
    assert (low["Q"], high["Q"]) == ("0", "0")

    # B rising meets the reset level row, which ignores the order; B falling is decided by an edge row.
    steps = [(low, {"B": "1"}, high), (high, {"B": "0"}, None)]
    (rising, rising_undef), (_, falling_undef) = evaluate_steps(model, steps, tmp_path)
    assert (rising["Q"], rising_undef) == ("0", "0")
    assert model.settle(high, {"B": "0"})["Q"] == "0"
    assert falling_undef == "1"


@pytest.mark.parametrize("cell", CELLS)
def test_kit_translation_agrees_with_settle(models, cell, tmp_path):
    model = models[cell]
    steps = transitions(model, initialised(model))
    assert not any("x" in after.values() for _, _, after in steps)
    assert_steps_agree(model, steps, tmp_path)


def test_unsettled_loop_sets_undef(tmp_path):
    model = vericell.load(CASES / "vericell_ring.v")
    values = model.settle(model.initial(), {"EN": "0"})
    with pytest.raises(vericell.OscillationError):
        model.settle(values, {"EN": "1"})
    steps = [(values, {"EN": "1"}, {net: "x" for net in model.nets}), (values, {"EN": "0"}, values)]
    assert_steps_agree(model, steps, tmp_path)


def test_output_that_no_primitive_drives_keeps_its_register(tmp_path):
    """Guards the register rule of the kit step machine for a net that no primitive drives.

    Such a net keeps its previous stable value in every round, and an output of that kind is read in the last round
    alone, by its assign. Its register must be kept, or the output reads an undeclared prev_Z."""
    source = tmp_path / "stepverilog_undriven_output.v"
    source.write_text("module stepverilog_undriven_output (Y, Z, A);\n    output Y;\n    output Z;\n    input  A;\n\n"
                      "    buf buf0 (Y, A);\n\nendmodule\n")
    model = vericell.load(source)
    assert kit_settled(model) == {"Z": "prev_Z"}
    assert "    reg prev_Z;" in kit_step_verilog(model, "machine")
    for held in "01":
        start = {"A": "0", "Y": "0", "Z": held}
        steps = transitions(model, start)
        assert len(steps) == 2 and all(after["Z"] == held for _, _, after in steps)
        folder = tmp_path / held
        folder.mkdir()
        assert_steps_agree(model, steps, folder)


# SET-UP OF THE MITER

def test_self_miter_proves_dlxtp_1(models, tmp_path):
    texts, init = self_miter(models["dlxtp_1"])
    result = prove(texts, "miter", init, 8, tmp_path)
    assert (result.status, result.counterexample) == ("proved", [])
    assert result.log.is_file() and (tmp_path / "prove.ys").is_file()


def test_self_miter_with_q_inverted_fails_dlxtp_1(models, tmp_path):
    model = models["dlxtp_1"]
    texts, init = self_miter(model, invert="Q")
    result = prove(texts, "miter", init, 8, tmp_path)
    assert result.status == "failed"
    assert result.steps == len(result.counterexample) >= 1
    assert all(sorted(vector) == sorted(model.inputs) for vector in result.counterexample)
    start = initialised(model)
    changed = [sum(vector[name] != before[name] for name in model.inputs)
               for before, vector in zip([start] + result.counterexample, result.counterexample)]
    assert changed == [1] * len(changed)


@pytest.mark.parametrize("cell", ["sdfxtp_4", "sedfxtp_1"])
def test_self_miter_of_flip_flops(models, cell, tmp_path):
    texts, init = self_miter(models[cell])
    assert prove(texts, "miter", init, 8, tmp_path / "same").status == "proved"
    texts, init = self_miter(models[cell], invert="Q")
    assert prove(texts, "miter", init, 8, tmp_path / "inverted").status == "failed"


def test_miter_toggles_exactly_one_input(tmp_path):
    inputs = ["A", "B", "C"]
    changed = " + ".join(f"(prev_{name} != {name})" for name in inputs)
    watcher = "\n".join([
        "module watcher (clk, A, B, C, O, undef);",
        "    input clk, A, B, C;",
        "    output O, undef;",
        "    reg prev_A, prev_B, prev_C;",
        f"    assign O = ({changed}) == 2'd1;",
        "    assign undef = 1'b0;",
        "    always @(posedge clk) begin prev_A <= A; prev_B <= B; prev_C <= C; end",
        "endmodule",
        "module high (clk, A, B, C, O, undef);",
        "    input clk, A, B, C;",
        "    output O, undef;",
        "    assign O = 1'b1;",
        "    assign undef = 1'b0;",
        "endmodule",
    ])
    miter = miter_verilog("miter", inputs, ["O"], "watcher", "high")
    assert "sel >= 2'd2" in miter
    vector = {"A": "0", "B": "1", "C": "0"}
    registers = {f"prev_{name}": value for name, value in vector.items()}
    result = prove([watcher + "\n", miter], "miter", miter_init(vector, registers, {}), 4, tmp_path)
    assert result.status == "proved"


# KIT AGAINST DERIVED FUNCTIONS

@pytest.mark.parametrize("cell, kind", [("dlxtp_1", LatchFunction), ("dlxtn_2", LatchFunction),
                                        ("dlclkp_4", ClockGateFunction), ("sdlclkp_2", ClockGateFunction)])
def test_kit_matches_derived_function(models, cell, kind, tmp_path):
    function = derive(models[cell])
    assert isinstance(function, kind)
    texts, init = function_miter(models[cell], function)
    assert prove(texts, "miter", init, 8, tmp_path).status == "proved"


def test_kit_matches_scan_flip_flop(models, tmp_path):
    texts, init = function_miter(models["sdfxtp_4"], SCAN_FLOP)
    assert set(init) >= {"right.prev_IQ", "right.prev_CLK", "right.prev_SCE"}
    assert prove(texts, "miter", init, 8, tmp_path).status == "proved"


def test_swapped_scan_enable_fails_with_a_replayable_counterexample(models, tmp_path):
    model = models["sdfxtp_4"]
    wrong = replace(SCAN_FLOP, next_state="(D & SCE) | (SCD & !SCE)")
    texts, init = function_miter(model, wrong)
    result = prove(texts, "miter", init, 8, tmp_path)
    assert result.status == "failed"

    # The kit's output after the counterexample differs from the wrong function's.
    start = initialised(model)
    state = start["buf_Q"]
    previous = {name: start[name] for name in model.inputs}
    for vector in result.counterexample:
        if previous["CLK"] == "0" and vector["CLK"] == "1":
            state = "1" if (previous["D"] == "1" and previous["SCE"] == "1") or \
                (previous["SCD"] == "1" and previous["SCE"] == "0") else "0"
        previous = vector
    assert replay(model, start, result.counterexample)[-1]["Q"] != state


def test_wrong_clock_gate_polarity_fails(models, tmp_path):
    function = derive(models["dlclkp_4"])
    wrong = replace(function, state_function="CLK & !M0")
    texts, init = function_miter(models["dlclkp_4"], wrong)
    assert prove(texts, "miter", init, 8, tmp_path).status == "failed"


def test_statetable_without_a_matching_row_fails(models, tmp_path):
    function = derive(models["dlclkp_4"])
    assert function.statetable == "L L : - : L, L H : - : H, H - : - : N"
    gap = replace(function, statetable="L L : - : L, L H : - : H")
    texts, init = function_miter(models["dlclkp_4"], gap)
    assert "undef = first[1]" in texts[1]
    result = prove(texts, "miter", init, 8, tmp_path)
    assert result.status == "failed"
    assert result.counterexample[-1]["CLK"] == "1"


def test_disagreeing_statetable_rows_raise(models):
    function = replace(derive(models["dlclkp_4"]), statetable="L - : - : L, L H : - : H, H - : - : N")
    with pytest.raises(StepVerilogError, match="disagree at L H : L"):
        function_step_verilog("model", ["GATE", "CLK"], ["GCLK"], function)


def test_liberty_expressions():
    names = {name: name for name in ("A", "B", "C")}
    assert liberty_to_verilog("(D & !SCE) | (SCD & SCE)", {"D": "d", "SCE": "s", "SCD": "c"}) == \
        "((d & !s) | (c & s))"
    assert liberty_to_verilog("A B' + C", names) == "((A & !B) | C)"
    assert liberty_to_verilog("!(A ^ B) * 1", names) == "(!(A ^ B) & 1'b1)"
    for text, message in [("A & D", "unknown variable D"), ("(A | B", "unbalanced"), ("A |", "ends early"),
                          ("A ) B", "unexpected"), ("A % B", "unexpected .%."), (" ", "empty")]:
        with pytest.raises(StepVerilogError, match=message):
            liberty_to_verilog(text, names)


# LIMITS AND BROKEN INPUT

def test_induction_just_short_of_its_length_is_undecided(models, tmp_path):
    texts, init = self_miter(models["sdlclkp_2"])
    result = prove(texts, "miter", init, 4, tmp_path / "enough")
    assert (result.status, result.steps) == ("proved", 4)
    result = prove(texts, "miter", init, 3, tmp_path / "short")
    assert (result.status, result.steps, result.counterexample) == ("undecided", 3, [])


def test_broken_verilog_names_the_yosys_error(models, tmp_path):
    texts, init = self_miter(models["dlxtp_1"])
    texts[0] = texts[0].replace("endfunction", "endfunctio", 1)
    with pytest.raises(StepVerilogError, match=r"yosys\.log: .*source_0\.v:\d+: ERROR: syntax error"):
        prove(texts, "miter", init, 8, tmp_path)


def test_unknown_init_register_is_an_error(models, tmp_path):
    texts, init = self_miter(models["dlxtp_1"])
    with pytest.raises(StepVerilogError, match="left.prev_nothing"):
        prove(texts, "miter", {**init, "left.prev_nothing": "0"}, 8, tmp_path)


def test_undefined_initial_state_is_refused(models):
    model = models["sedfxtp_1"]
    values = model.settle(model.initial(), {name: "0" for name in model.inputs})
    with pytest.raises(StepVerilogError, match="net buf_Q is 'x'"):
        kit_init(model, values)


def test_names_that_clash_with_the_step_machine_raise(models):
    model = models["dlxtp_1"]
    with pytest.raises(StepVerilogError, match="QN is not an output"):
        miter_verilog("miter", model.inputs, model.outputs, "kit", "kit", invert="QN")
    with pytest.raises(StepVerilogError, match="port undef clashes"):
        function_step_verilog("model", ["D", "undef"], ["Q"], derive(model))
    with pytest.raises(StepVerilogError, match="port left_Q clashes"):
        miter_verilog("miter", ["D", "left_Q"], ["Q"], "kit", "kit")
    with pytest.raises(StepVerilogError, match="reads SCE, not among the inputs"):
        function_init(SCAN_FLOP, "0", {"CLK": "0", "D": "0", "SCD": "0"})


def test_missing_yosys_fails_clearly(models, tmp_path, monkeypatch):
    texts, init = self_miter(models["dlxtp_1"])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StepVerilogError, match="yosys is not on the PATH"):
        prove(texts, "miter", init, 8, tmp_path)


@pytest.mark.parametrize("body, message", [
    ("exit 0", "wrote no log"),
    ('echo "nothing to see" > "$2"', "sat started no induction"),
    ('echo "** Trying induction with length 1 **" > "$2"', "no sat result"),
    ('echo "done" > "$2"; exit 3', "exited with 3"),
])
def test_a_yosys_that_does_not_answer_is_an_error(models, tmp_path, body, message):
    texts, init = self_miter(models["dlxtp_1"])
    fake = tmp_path / "fake_yosys"
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    with pytest.raises(StepVerilogError, match=message):
        prove(texts, "miter", init, 8, tmp_path, yosys=str(fake))


def test_maxsteps_is_a_positive_count(models, tmp_path):
    texts, init = self_miter(models["dlxtp_1"])
    for maxsteps in (0, 2.5, True):
        with pytest.raises(StepVerilogError, match="maxsteps"):
            prove(texts, "miter", init, maxsteps, tmp_path)


def test_prove_in_a_relative_folder(tmp_path, monkeypatch):
    # yosys runs inside the folder, so a relative folder must not be read twice over
    text = stepverilog.miter_verilog("relative", ["A"], ["Y"], "same", "same")
    same = "module same (clk, A, Y, undef);\n    input clk, A;\n    output Y, undef;\n" \
           "    assign Y = A;\n    assign undef = 1'b0;\nendmodule\n"
    monkeypatch.chdir(tmp_path)
    result = stepverilog.prove([same, text], "relative", {"prev_A": "0"}, 4, Path("work") / "relative")
    assert result.status == "proved"
    assert (tmp_path / "work" / "relative" / "yosys.log").is_file()
