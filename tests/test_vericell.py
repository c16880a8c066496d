import random
import re
import subprocess
from pathlib import Path

import pytest

from catra.kit import Kit
from catra.vericell import (
    Model,
    OscillationError,
    VeriCellError,
    model_from_view,
    parse_module,
    parse_source,
    parse_udp,
)

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
LATCH = "sky130_fd_sc_hd__udp_dlatch$P"
LATCH_PP = "sky130_fd_sc_hd__udp_dlatch$P_pp$PG$N"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def kit_udps(kit):
    udps = {}
    for cell in ("dlxtp_1", "sdfxtp_4"):
        udps.update(kit.verilog(cell).udps)
    udps[LATCH_PP] = kit.udp(LATCH_PP)
    return {name: parse_udp(text) for name, text in udps.items()}


def fixture_udps():
    text = (FIXTURES / "kit_primitives_dlatch.v").read_text()
    return {match.group(1): match.group(0)
            for match in re.finditer(r"primitive (\S+) \(.*?endprimitive", text, re.DOTALL)}


def case_model(name):
    udps, modules = parse_source((CASES / name).read_text())
    (module,) = modules.values()
    return Model(module, udps)


def step(model, values, **inputs):
    return model.settle(values, inputs)


# UDP PARSING

def test_parse_kit_latch(kit_udps):
    udp = kit_udps[LATCH]
    assert (udp.name, udp.output, udp.inputs, udp.sequential, udp.initial) == (LATCH, "Q", ["D", "GATE"], True, None)
    assert len(udp.rows) == 5
    assert (udp.rows[0].inputs, udp.rows[0].state, udp.rows[0].output) == (("?", "0"), "?", "-")
    assert all(row.edge is None for row in udp.rows)


def test_parse_kit_latch_with_power_pins(kit_udps):
    udp = kit_udps[LATCH_PP]
    assert udp.inputs == ["D", "GATE", "NOTIFIER", "VPWR", "VGND"]
    # the three rows inside // comments in the kit are not rows
    assert len(udp.rows) == 16
    assert (udp.rows[0].inputs, udp.rows[0].edge, udp.rows[0].output) == (("*", "0", "?", "1", "0"), 0, "-")
    assert (udp.rows[1].inputs[1], udp.rows[1].edge) == ("(?0)", 1)
    assert udp.rows[-1].inputs == ("1", "1", "?", "1", "(?0)")


def test_fixture_matches_kit(kit_udps):
    for name, text in fixture_udps().items():
        assert parse_udp(text) == kit_udps[name]


def test_parse_combinational(kit_udps):
    mux = kit_udps["sky130_fd_sc_hd__udp_mux_2to1"]
    assert not mux.sequential and mux.inputs == ["A0", "A1", "S"]
    assert mux.evaluate(None, ("0", "1", "0")) == "0"
    assert mux.evaluate(None, ("0", "1", "1")) == "1"
    assert mux.evaluate(None, ("1", "1", "x")) == "1"
    assert mux.evaluate(None, ("0", "1", "x")) == "x"


GARBLED = [
    ("0   1   :  ?  :  0    ;", "0   1   :  ?  0    ;", "fields"),
    ("0   1   :  ?  :  0    ;", "0   1  1 :  ?  :  0    ;", "input symbols"),
    ("0   1   :  ?  :  0    ;", "0   q   :  ?  :  0    ;", "unknown symbol"),
    ("0   1   :  ?  :  0    ;", "(01) (01) :  ?  :  0    ;", "two edges"),
    ("0   1   :  ?  :  0    ;", "0   1   :  ?  :  y    ;", "output symbol"),
    ("0   1   :  ?  :  0    ;", "0   1   :  -  :  0    ;", "state symbol"),
    ("1   x   :  1  :  1    ; // reduce pessimism\n    endtable", "1   x   :  1  :  1\n    endtable", "without ';'"),
    ("0   1   :  ?  :  0    ;", "0   1   :  ?  :  0    ;  (0y) 1 : ? : 0 ;", "bad edge"),
]


@pytest.mark.parametrize("old, new, message", GARBLED)
def test_garbled_table_raises(old, new, message):
    text = fixture_udps()[LATCH]
    assert old in text
    with pytest.raises(VeriCellError, match=message):
        parse_udp(text.replace(old, new, 1))


def test_combinational_table_rejects_edges_and_dash(kit):
    text = kit.verilog("sdfxtp_4").udps["sky130_fd_sc_hd__udp_mux_2to1"]
    with pytest.raises(VeriCellError, match="edge in a combinational"):
        parse_udp(text.replace("0   0   ?  :  0", "0   0   r  :  0"))
    with pytest.raises(VeriCellError, match="output symbol"):
        parse_udp(text.replace("0   0   ?  :  0", "0   0   ?  :  -"))


# UDP EVALUATION

def test_edge_entry_matches_only_its_edge(kit_udps):
    udp = kit_udps[LATCH_PP]

    def vector(d, gate):
        return (d, gate, "x", "1", "0")

    # GATE rising loads D; GATE falling holds, so a swapped edge would give the other value
    assert udp.evaluate(vector("0", "0"), vector("0", "1"), "1") == "0"
    assert udp.evaluate(vector("0", "1"), vector("0", "0"), "1") == "1"
    assert udp.evaluate(vector("1", "0"), vector("1", "1"), "0") == "1"
    assert udp.evaluate(vector("1", "1"), vector("1", "0"), "0") == "0"


def test_edge_without_row_gives_x(kit_udps):
    udp = kit_udps[LATCH_PP]
    assert udp.evaluate(("0", "0", "x", "1", "0"), ("0", "x", "x", "1", "0"), "0") == "0"
    assert udp.evaluate(("0", "0", "x", "1", "0"), ("0", "x", "x", "1", "0"), "1") == "x"


def test_star_row_and_no_change(kit_udps):
    latch = kit_udps[LATCH_PP]
    assert latch.evaluate(("0", "0", "x", "1", "0"), ("1", "0", "x", "1", "0"), "0") == "0"
    assert latch.evaluate(("1", "0", "x", "1", "0"), ("0", "0", "x", "1", "0"), "1") == "1"
    flop = kit_udps["sky130_fd_sc_hd__udp_dff$P"]
    assert flop.evaluate(("1", "0"), ("1", "1"), "0") == "1"
    assert flop.evaluate(("1", "1"), ("1", "0"), "0") == "0"
    assert flop.evaluate(("1", "x"), ("1", "x"), "0") == "0"


def test_level_rows_take_precedence():
    udps, _ = parse_source((CASES / "vericell_precedence.v").read_text())
    for name in ("vericell_level_first", "vericell_edge_first"):
        assert udps[name].evaluate(("0", "0"), ("0", "1"), "0") == "1"
    assert udps["vericell_edge_only"].evaluate(("0", "0"), ("0", "1"), "1") == "0"


def test_simultaneous_changes_follow_port_order(kit_udps):
    udp = kit_udps[LATCH]
    # D moves first while GATE is still high, then GATE closes on the new D
    assert udp.evaluate(("0", "1"), ("1", "0"), "0") == "1"
    assert udp.evaluate(("1", "1"), ("0", "0"), "1") == "0"


# MODULES

def test_parse_module(kit, kit_udps):
    module = parse_module(kit.verilog("dlclkp_4").module, kit_udps)
    assert Model(module, kit_udps).name == module.name == kit.cell_name("dlclkp_4")
    assert module.ports == ["GCLK", "GATE", "CLK"]
    assert (module.inputs, module.outputs, module.wires) == (["GATE", "CLK"], ["GCLK"], ["m0", "clkn"])
    assert [(instance.kind, instance.terminals) for instance in module.instances] == [
        ("not", ["clkn", "CLK"]), (LATCH, ["m0", "GATE", "clkn"]), ("and", ["GCLK", "m0", "CLK"])]


def test_unknown_primitive_raises():
    with pytest.raises(VeriCellError, match="unknown instance type 'bufif1'"):
        parse_source((CASES / "vericell_unknown_gate.v").read_text())
    with pytest.raises(VeriCellError, match="vericell_udp_absent"):
        parse_source((CASES / "vericell_missing_udp.v").read_text())


def test_unsupported_statements_raise():
    text = (CASES / "vericell_chain.v").read_text()
    with pytest.raises(VeriCellError):
        parse_source(text.replace("buf b1 (n2, n1);", "always @(n1) n2 = n1;"))
    with pytest.raises(VeriCellError, match="not declared"):
        parse_source(text.replace("buf b1 (n2, n1);", "buf b1 (n2, n9);"))
    with pytest.raises(VeriCellError, match="two drivers"):
        parse_source(text.replace("buf b1 (n2, n1);", "buf b1 (n1, A);"))
    assert parse_source(text.replace("buf b1 (n2, n1);", "assign n2 = n1;"))[1]["vericell_chain"]


def test_empty_connection_reads_x(kit_udps):
    udps = {LATCH_PP: kit_udps[LATCH_PP]}
    module = parse_module((CASES / "vericell_latch_pp.v").read_text(), udps)
    assert module.instances[0].terminals == ["state", "D", "GATE", None, "VPWR", "VGND"]
    model = Model(module, udps)
    values = step(model, model.initial(), VPWR="1", VGND="0", D="1", GATE="1")
    assert values["Q"] == "1"
    values = step(model, values, GATE="0")
    values = step(model, values, D="0")
    assert values["Q"] == "1"
    values = step(model, values, GATE="1")
    assert values["Q"] == "0"


# SETTLING

def test_ring_oscillates():
    model = case_model("vericell_ring.v")
    values = step(model, model.initial(), EN="0")
    assert (values["a"], values["d"], values["Y"]) == ("0", "1", "1")
    with pytest.raises(OscillationError, match="no stable state"):
        step(model, values, EN="1")


def test_evaluation_limit_boundary():
    model = case_model("vericell_chain.v")
    assert model.evaluation_limit == 16
    model.evaluation_limit = 3
    assert step(model, model.initial(), A="1")["Y"] == "0"
    model.evaluation_limit = 2
    with pytest.raises(OscillationError):
        step(model, model.initial(), A="1")


def test_settle_rejects_bad_inputs():
    model = case_model("vericell_chain.v")
    with pytest.raises(VeriCellError, match="not an input"):
        step(model, model.initial(), n1="1")
    with pytest.raises(VeriCellError, match="not one of"):
        step(model, model.initial(), A="z")


def test_flip_flop_edges_across_steps(kit):
    model = model_from_view(kit.verilog("sdfxtp_4"))
    assert model.state_nets == ["buf_Q", "mux_out", "CLK"]
    assert model.storage_nets == ["buf_Q"] and model.edge_nets == ["mux_out", "CLK"]
    values = step(model, model.initial(), CLK="0", D="1", SCD="0", SCE="0")
    assert values["Q"] == "x"
    values = step(model, values, CLK="1")
    assert values["Q"] == "1"
    values = step(model, values, D="0")
    assert values["Q"] == "1"
    values = step(model, values, CLK="0")
    assert values["Q"] == "1"
    values = step(model, values, CLK="1")
    assert values["Q"] == "0"


def _iverilog_trace(kit, cell, tmp_path, steps=60, seed=11):
    view = kit.verilog(cell)
    model = model_from_view(view)
    source = tmp_path / f"{cell}.v"
    source.write_text("`timescale 1ns / 1ps\n" + "\n".join(list(view.udps.values()) + [view.module]))

    generator = random.Random(seed)
    changes = [(name, "0") for name in model.inputs]
    values = {name: "0" for name in model.inputs}
    for _ in range(steps):
        name = generator.choice(model.inputs)
        values[name] = "1" if values[name] == "0" else "0"
        changes.append((name, values[name]))

    module_name = kit.cell_name(cell)
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    lines += [f"  reg {name};" for name in model.inputs] + [f"  wire {name};" for name in model.outputs]
    connections = ", ".join(f".{port}({port})" for port in model.module.ports)
    lines += [f"  {module_name} dut ({connections});", "  initial begin"]
    for name, value in changes:
        display = ", ".join(model.outputs)
        lines += [f"    #1 {name} = 1'b{value};", f'    #1 $display("%b", {{{display}}});']
    lines += ["  end", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(source), str(bench)], check=True, capture_output=True)
    printed = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout.split()

    state = model.initial()
    expected = []
    for name, value in changes:
        state = model.settle(state, {name: value})
        expected.append("".join(state[output] for output in model.outputs))
    return printed, expected


@pytest.mark.parametrize("cell", ["dlxtp_1", "dlclkp_4", "sdlclkp_2", "sdfxtp_4", "sedfxtp_1"])
def test_model_agrees_with_iverilog(kit, cell, tmp_path):
    printed, expected = _iverilog_trace(kit, cell, tmp_path)
    assert len(printed) == len(expected) > 60
    assert printed == expected
