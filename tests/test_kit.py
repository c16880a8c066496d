import json
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from catra.kit import (
    CORNERS,
    MAX_ASSIGN_DEPTH,
    ConditionResolver,
    Kit,
    KitError,
    _strip_parentheses,
    parse_liberty_header,
    parse_specify,
    preprocess,
    write_views,
)
from catra.netlist import NetlistError, read_subckt
from catra.records import CellView, DeclaredCheck

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(scope="module")
def kit():
    return Kit()


# KIT AND CORNERS

def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_absent_pdk_root_raises(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        Kit(pdk_root=tmp_path / "absent")


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_missing_kit_file_is_named(tmp_path):
    (tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice").mkdir(parents=True)
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd\.spice"):
        Kit(pdk_root=tmp_path)


def test_corners():
    assert CORNERS["tt"].vdd == 1.80 and CORNERS["tt"].temp == 25.0
    assert CORNERS["ss"].liberty == "sky130_fd_sc_hd__ss_100C_1v60"
    assert CORNERS["ff"].temp == -40.0 and CORNERS["ff"].section == "ff"
    with pytest.raises(Exception):
        CORNERS["tt"].vdd = 1.9


def test_unknown_corner_raises(kit):
    with pytest.raises(KitError, match="unknown corner"):
        kit.liberty_header("sf")


def test_cell_names(kit):
    assert kit.cell_name("dlxtp_1") == "sky130_fd_sc_hd__dlxtp_1"
    assert kit.cell_name("sky130_fd_sc_hd__dlxtp_1") == "sky130_fd_sc_hd__dlxtp_1"
    assert kit.models.name == "sky130.lib.spice" and kit.models.is_file()


# NETLISTS

def test_subckt_text_is_exact(kit):
    subckt = kit.subckt("dlxtp_1")
    assert subckt.text.startswith(".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q\n")
    assert subckt.text.endswith(".ends")
    assert subckt.text in kit.spice.read_text()


def test_unknown_cell_raises(kit):
    with pytest.raises(KitError, match="dlxtp_9"):
        kit.subckt("dlxtp_9")
    with pytest.raises(KitError, match="dlxtp_9"):
        kit.verilog("dlxtp_9")
    with pytest.raises(KitError, match="dlxtp_9"):
        kit.lef_size("dlxtp_9")


def test_check_cells_takes_full_and_short_names(kit):
    kit.check_cells(["sky130_fd_sc_hd__dlxtp_1", "dlclkp_4", "conb_1"])
    kit.check_cells([])


def test_check_cells_names_the_unknown_cell_and_the_file(kit):
    with pytest.raises(KitError) as failure:
        kit.check_cells(["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__nokit_1"])
    assert str(failure.value) == (f"unknown cell sky130_fd_sc_hd__nokit_1: no such subcircuit in {kit.spice}, the "
                                  f"SPICE file of kit sky130hd")


@pytest.mark.parametrize("cells", [["sky130_fd_sc_hd__nokit_1", "dlxtp_1", "nokit_2", "sky130_fd_sc_hd__nokit_1"],
                                   ["nokit_2", "dlxtp_1", "sky130_fd_sc_hd__nokit_1"]], ids=["given order", "reversed"])
def test_check_cells_names_every_unknown_cell_once(kit, cells):
    with pytest.raises(KitError) as failure:
        kit.check_cells(cells)
    unknown = [name for name in dict.fromkeys(cells) if name != "dlxtp_1"]
    assert str(failure.value).startswith(f"unknown cells {', '.join(unknown)}: no such subcircuit in {kit.spice}")
    assert "\n" not in str(failure.value)


def test_check_cells_of_a_kit_without_its_spice(tmp_path, kit):
    # a kit whose SPICE file is gone after the Kit was made fails on the read, never as a pass
    root = tmp_path / "pdk"
    for path in (kit.spice, kit.verilog_file, kit.primitives, kit.lef, kit.models):
        (root / kit.relative(path)).parent.mkdir(parents=True, exist_ok=True)
        (root / kit.relative(path)).write_text("")
    (root / kit.relative(kit.liberty_dir)).mkdir(parents=True)
    copy = Kit(pdk_root=root)
    copy.spice.unlink()
    with pytest.raises(OSError):
        copy.check_cells(["dlxtp_1"])
    copy.spice.write_text("* no subcircuits\n")
    with pytest.raises(KitError, match="unknown cell dlxtp_1"):
        copy.check_cells(["dlxtp_1"])


def test_kit_subckt_is_the_parsed_block(kit):
    assert kit.subckt("dlxtp_1") == read_subckt(kit.spice, "sky130_fd_sc_hd__dlxtp_1")
    with pytest.raises(NetlistError, match="unknown transistor model"):
        kit.subckt("conb_1")


def test_lef_size(kit):
    assert kit.lef_size("dlxtp_1") == (5.52, 2.72)
    assert kit.lef_size("dlclkp_4") == (7.82, 2.72)


# VERILOG

def test_preprocessor_branches():
    text = (
        "`ifdef A a1 `elsif B b1 `else c1 `endif\n"
        "`ifndef A na `endif\n"
        "`define W wide // comment\n"
        "`W `UNIT_DELAY end\n"
        "`undef W\n`ifdef W w_still `else w_gone `endif\n"
        "`ifdef A `ifdef B ab `else a_not_b `endif `endif\n"
    )
    assert preprocess(text).split() == ["c1", "na", "wide", "end", "w_gone"]
    assert preprocess(text, ["B"]).split() == ["b1", "na", "wide", "end", "w_gone"]
    assert preprocess(text, ["A"]).split() == ["a1", "wide", "end", "w_gone", "a_not_b"]
    assert preprocess(text, ["A", "B"]).split() == ["a1", "wide", "end", "w_gone", "ab"]


def test_preprocessor_drops_directives_and_comments():
    text = "`timescale 1ns / 1ps\n`default_nettype none\n`celldefine\nkeep /* `ifdef X */ // `endif\n`endcelldefine\n"
    assert preprocess(text).split() == ["keep"]


def test_preprocessor_unbalanced_raises():
    with pytest.raises(KitError, match="left open"):
        preprocess("`ifdef A a")
    with pytest.raises(KitError, match="without"):
        preprocess("a `endif")
    with pytest.raises(KitError, match="without"):
        preprocess("`else a")


def test_verilog_view_dlxtp_1(kit):
    view = kit.verilog("dlxtp_1")
    assert view.module.startswith("module sky130_fd_sc_hd__dlxtp_1 (")
    assert "VPWR" not in view.module and "specify" not in view.module
    assert "sky130_fd_sc_hd__udp_dlatch$P dlatch0" in view.module
    assert list(view.udps) == ["sky130_fd_sc_hd__udp_dlatch$P"]
    assert view.udps["sky130_fd_sc_hd__udp_dlatch$P"].startswith("primitive sky130_fd_sc_hd__udp_dlatch$P (")
    assert "specify" in view.timing_module and "supply1 VPWR" in view.timing_module


def test_verilog_view_sedfxtp_1_udps(kit):
    view = kit.verilog("sedfxtp_1")
    assert list(view.udps) == ["sky130_fd_sc_hd__udp_mux_2to1", "sky130_fd_sc_hd__udp_dff$P"]
    assert "`" not in view.module


def test_verilog_preprocessing_time():
    started = time.monotonic()
    Kit().verilog("dlxtp_1")
    assert time.monotonic() - started < 5.0


# SPECIFY

def test_specify_dlxtp_1(kit):
    assert kit.verilog("dlxtp_1").declared == [
        {"kind": "path", "from": "D", "to": "Q", "edge": None, "sense": "positive"},
        {"kind": "path", "from": "GATE", "to": "Q", "edge": "posedge", "data": "D", "sense": "positive"},
        {"kind": "width", "pin": "GATE", "edge": "posedge", "condition": "awake"},
        {"kind": "setuphold", "reference": "GATE", "reference_edge": "negedge", "pin": "D", "pin_edge": "posedge",
         "condition": "awake"},
        {"kind": "setuphold", "reference": "GATE", "reference_edge": "negedge", "pin": "D", "pin_edge": "negedge",
         "condition": "awake"},
    ]


def test_specify_dlclkp_4(kit):
    declared = kit.verilog("dlclkp_4").declared
    paths = [entry for entry in declared if entry["kind"] == "path"]
    assert paths == [{"kind": "path", "from": "CLK", "to": "GCLK", "edge": None, "sense": "positive"}]
    assert [entry["pin_edge"] for entry in declared if entry["kind"] == "setuphold"] == ["posedge", "negedge"]
    assert all(entry["reference"] == "CLK" for entry in declared if entry["kind"] == "setuphold")
    assert [(entry["pin"], entry["edge"]) for entry in declared if entry["kind"] == "width"] == [("CLK", "negedge")]
    assert len(declared) == 4


def test_specify_senses_and_conditions():
    declared = parse_specify(
        "specify\n"
        "(A -=> Y) = (0:0:0,0:0:0);\n"
        "(B => Y) = (0:0:0,0:0:0);\n"
        "if ((A1&!A2)) (B1 +=> X) = (0:0:0,0:0:0);\n"
        "( posedge CLK => ( Q : CLK ) ) = ( 0:0:0 , 0:0:0 ) ;\n"
        "( negedge GATE_N => ( Q -: D ) ) = ( 0:0:0 ) ;\n"
        "$recrem ( posedge RESET_B , posedge CLK , 0:0:0 , 0:0:0 , notifier , awake , awake , R , C ) ;\n"
        "specparam PATHPULSE = \"0\";\n"
        "endspecify\n"
    )
    assert declared[0]["sense"] == "negative" and declared[1]["sense"] is None
    assert declared[2] == {"kind": "path", "from": "B1", "to": "X", "edge": None, "sense": "positive",
                           "condition": "A1&!A2"}
    assert (declared[3]["edge"], declared[3]["data"], declared[3]["sense"]) == ("posedge", "CLK", None)
    assert (declared[4]["edge"], declared[4]["sense"]) == ("negedge", "negative")
    assert declared[5] == {"kind": "recrem", "reference": "RESET_B", "reference_edge": "posedge",
                           "pin": "CLK", "pin_edge": "posedge", "condition": "awake"}
    assert len(declared) == 6


def test_setup_and_hold_argument_order():
    setup, hold = parse_specify(
        "specify $setup(posedge D, posedge CLK, 1); $hold(posedge CLK, negedge D, 1); endspecify"
    )
    assert (setup["reference"], setup["pin"], setup["pin_edge"]) == ("CLK", "D", "posedge")
    assert (hold["reference"], hold["pin"], hold["pin_edge"]) == ("CLK", "D", "negedge")


@pytest.mark.parametrize(
    "text, stripped",
    [
        ("((A) & (B))", "(A) & (B)"),
        ("(A) & (B)", "(A) & (B)"),
        ("((A))", "A"),
        (" ( (A) ) ", "A"),
        ("(A & (B))", "A & (B)"),
        ("(A) & B", "(A) & B"),
        ("A & (B)", "A & (B)"),
        ("A", "A"),
    ],
)
def test_strip_parentheses(text, stripped):
    assert _strip_parentheses(text) == stripped


def test_specify_condition_with_nested_parentheses():
    declared = parse_specify(
        "specify\n"
        "if ((A) & (B)) (C +=> Y) = (0:0:0,0:0:0);\n"
        "if (((A) & (B))) (D +=> Y) = (0:0:0,0:0:0);\n"
        "if ((!A)|(B&C)) (E -=> Y) = (0:0:0,0:0:0);\n"
        "endspecify\n"
    )
    assert [entry["condition"] for entry in declared] == ["(A) & (B)", "(A) & (B)", "(!A)|(B&C)"]
    assert [entry["from"] for entry in declared] == ["C", "D", "E"]


@pytest.mark.parametrize(
    "text",
    [
        "specify ( D +=> ) = (0:0:0); endspecify",
        "specify $nochange(posedge CLK, D, 0, 0); endspecify",
        "specify (D +=> Q) = (0:0:0) endspecify",
        "( D +=> Q ) = ( 0:0:0 );",
        "specify $width(GATE, 1, 0, notifier); endspecify",
    ],
)
def test_garbled_specify_raises(text):
    with pytest.raises(KitError):
        parse_specify(text)


def test_every_kit_specify_block_parses(kit):
    kinds, failed = {}, {}
    for cell in kit.cells():
        try:
            declared = kit.verilog(cell).declared
        except KitError as error:
            failed[cell] = str(error)
            continue
        for entry in declared:
            kinds[entry["kind"]] = kinds.get(entry["kind"], 0) + 1
    assert set(kinds) == {"path", "setuphold", "recrem", "width"}
    assert kinds["setuphold"] > 100 and kinds["recrem"] > 10

    # dfrbp_1 and dfrbp_2 declare the wire awake but never assign it
    assert sorted(failed) == ["sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__dfrbp_2"]
    for cell, message in failed.items():
        assert message.startswith(f"{cell}: $recrem ( posedge RESET_B , posedge CLK ,")
        assert message.endswith("unknown name awake in: condition awake")


# SPECIFY CONDITIONS

def _setuphold_whens(kit, cell):
    return [(entry["pin"], entry["pin_edge"], entry.get("when"))
            for entry in kit.verilog(cell).declared if entry["kind"] == "setuphold"]


def test_setuphold_whens_of_sedfxtp_1(kit):
    scan_enable = "(D & DE & !SCD) | (!D & DE & SCD)"
    assert _setuphold_whens(kit, "sedfxtp_1") == [
        ("DE", "posedge", None), ("DE", "negedge", None),
        ("D", "posedge", "DE & !SCE"), ("D", "negedge", "DE & !SCE"),
        ("SCD", "posedge", "SCE"), ("SCD", "negedge", "SCE"),
        ("SCE", "posedge", scan_enable), ("SCE", "negedge", scan_enable),
    ]


def test_setuphold_whens_of_sdfxtp_4(kit):
    scan_enable = "(D & !SCD) | (!D & SCD)"
    assert _setuphold_whens(kit, "sdfxtp_4") == [
        ("D", "posedge", "!SCE"), ("D", "negedge", "!SCE"),
        ("SCD", "posedge", "SCE"), ("SCD", "negedge", "SCE"),
        ("SCE", "posedge", scan_enable), ("SCE", "negedge", scan_enable),
    ]


def test_setuphold_whens_of_sdlclkp_2(kit):
    assert _setuphold_whens(kit, "sdlclkp_2") == [
        ("SCE", "posedge", "!GATE"), ("SCE", "negedge", "!GATE"),
        ("GATE", "posedge", "!SCE"), ("GATE", "negedge", "!SCE"),
    ]


@pytest.mark.parametrize("cell", ["dlclkp_4", "dlxtp_1", "dlxtn_2"])
def test_awake_conditions_give_no_when(kit, cell):
    declared = kit.verilog(cell).declared
    conditioned = [entry for entry in declared if entry["kind"] != "path"]
    assert conditioned and all(entry["condition"] == "awake" for entry in conditioned)
    assert not any("when" in entry for entry in declared)


def test_cell_view_reads_the_when(kit, tmp_path):
    write_views(kit, ["sdfxtp_4"], "tt", tmp_path)
    view = CellView.load(tmp_path / "sky130_fd_sc_hd__sdfxtp_4.json")
    assert DeclaredCheck(kind="setuphold", pin="D", pin_edge="posedge", reference="CLK", reference_edge="posedge",
                         condition="cond1", when="!SCE") in view.checks
    widths = [check for check in view.checks if check.kind == "width"]
    assert len(widths) == 2 and all(check.when is None for check in widths)


SYNTHETIC = """
module synthetic (Y, A, B, C);
    output Y;
    input  A;
    input  B, C;
    supply1 VPWR;
    supply0 VGND;
{assigns}
endmodule
"""


def _resolver(*assigns):
    return ConditionResolver(SYNTHETIC.format(assigns="\n".join(f"    assign {line};" for line in assigns)))


@pytest.mark.parametrize(
    "condition, when",
    [
        ("A_delayed === 1'b1", "A"),
        ("A == 1'b1", "A"),
        ("A === 1'b0", "!A"),
        ("A == 1'b0", "!A"),
        ("A !== B_delayed", "(A & !B) | (!A & B)"),
        ("A != B", "(A & !B) | (!A & B)"),
        ("A === B", "(A & B) | (!A & !B)"),
        ("A && B", "A & B"),
        ("A & !B", "A & !B"),
        ("A || B", "A | B"),
        ("A | ~B", "A | !B"),
        ("!(A & B)", "!A | !B"),
        ("~C", "!C"),
        ("A | B & C", "A | (B & C)"),
        ("A || B && C", "A | (B & C)"),
        ("!A === 1'b0", "A"),
        ("( VPWR === 1'b1 ) && A", "A"),
        ("( VPWR == 1 ) && A", "A"),
        ("( VPB === 1'b1 ) & A", "A"),
        ("( VGND === 1'b0 ) & A", "A"),
        ("( VNB == 1'b0 ) && A", "A"),
        ("( VPWR === 1'b0 ) || A", "A"),
        ("( VGND === 1'b1 ) || A", "A"),
        ("( VPB !== 1'b1 ) || A", "A"),
        ("( VNB != 1'b0 ) || A", "A"),
        ("A | !A", None),
        ("VGND === 1'b0", None),
    ],
)
def test_condition_operators(condition, when):
    assert _resolver().when(condition) == when


def test_assigns_resolve_recursively():
    resolver = _resolver("awake = ( VPWR === 1'b1 )", "enable = ( awake && ( B_delayed === 1'b0 ) )",
                         "both = ( enable & C )")
    assert resolver.when("awake") is None
    assert resolver.when("enable") == "!B"
    assert resolver.when("both") == "!B & C"


@pytest.mark.parametrize(
    "assigns, condition, message",
    [
        (["first = ( second & A )", "second = ( first | B )"], "first", r"cycle first -> second -> first"),
        (["first = first"], "first", r"cycle first -> first in: assign first = first;"),
        (["awake = ( VPWR === 1'b1 )"], "awake & ready", "unknown name ready in: condition awake & ready"),
        (["enable = ( D_delayed === 1'b1 )"], "enable", r"unknown name D_delayed in: assign enable = .*;"),
        ([], "A === 1'bx", "x or z constant 1'bx"),
        ([], "A === 1'bz", "x or z constant 1'bz"),
        ([], "A === 2'b01", "not a single bit"),
        ([], "A === 2", "not a single bit"),
        ([], "( A & B", "unbalanced parentheses"),
        ([], "A & B )", "unbalanced parentheses"),
        ([], "A ^ B", r"unknown operator '\^"),
        ([], "A < B", "unknown operator '<"),
        ([], "A ~& B", "unknown operator '~'"),
        ([], "A & & B", "expected an operand at '&'"),
        ([], "A &", "expected an operand at 'the end'"),
        ([], "VPWR && A", "power pin VPWR is not compared"),
        ([], "VPWR", "power pin VPWR is not compared"),
        ([], "VGND === A", "power pin VGND is not compared"),
        ([], "A & !A", "never true"),
        (["{X, Y} = A", "other = B"], "other", r"unparsed assign statement: assign \{X, Y\} = A;"),
        (["garbled = ( A & "], "garbled", "expected an operand at 'the end' in: assign garbled"),
        (["twice = A", "twice = B"], "twice", "twice is assigned twice"),
    ],
)
def test_bad_condition_raises(assigns, condition, message):
    with pytest.raises(KitError, match=message):
        _resolver(*assigns).when(condition)


def _chain(depth):
    return [f"level{index} = level{index + 1}" for index in range(depth - 1)] + [f"level{depth - 1} = ( A & B )"]


def test_assign_depth_bound():
    assert _resolver(*_chain(MAX_ASSIGN_DEPTH)).when("level0") == "A & B"
    with pytest.raises(KitError, match=f"deeper than {MAX_ASSIGN_DEPTH} at level{MAX_ASSIGN_DEPTH}"):
        _resolver(*_chain(MAX_ASSIGN_DEPTH + 1)).when("level0")


@pytest.mark.parametrize(
    "stamp, check, condition, when",
    [
        ("first", "first", "first", "A"),
        ("first", "second", "first & second", "A & !B"),
        ("second", "first", "second & first", "A & !B"),
        ("", "", None, None),
        ("", "second", "second", "!B"),
    ],
)
def test_setuphold_conditions_are_joined(stamp, check, condition, when):
    text = SYNTHETIC.format(assigns=(
        "    assign first = ( A_delayed === 1'b1 );\n"
        "    assign second = ( B_delayed === 1'b0 );\n"
        "specify\n"
        f"$setuphold ( posedge C , posedge A , 0:0:0 , 0:0:0 , notifier , {stamp} , {check} , C_delayed , A_delayed ) ;\n"
        f"$recrem ( posedge B , posedge C , 0:0:0 , 0:0:0 , notifier , {stamp} , {check} , B_delayed , C_delayed ) ;\n"
        "endspecify"
    ))
    for entry in parse_specify(text, ConditionResolver(text)):
        assert entry.get("condition") == condition
        assert entry.get("when") == when


def test_event_and_check_conditions_are_joined():
    text = SYNTHETIC.format(assigns=(
        "    assign first = ( A_delayed === 1'b1 );\n"
        "    assign second = ( B_delayed === 1'b0 );\n"
        "specify\n"
        "$setuphold ( posedge C &&& first , posedge A , 0:0:0 , 0:0:0 , notifier , second , second ) ;\n"
        "$setuphold ( posedge C &&& (A | B) , posedge A , 0:0:0 , 0:0:0 , notifier , first , first ) ;\n"
        "$width ( negedge C &&& second , 1.0:1.0:1.0 , 0 , notifier ) ;\n"
        "if (A & !B) ( C => Y ) = ( 0:0:0 ) ;\n"
        "endspecify"
    ))
    declared = parse_specify(text, ConditionResolver(text))
    assert [(entry.get("condition"), entry.get("when")) for entry in declared] == [
        ("first & second", "A & !B"),
        ("(A | B) & first", "A"),
        ("second", "!B"),
        ("A & !B", "A & !B"),
    ]


def test_unresolved_condition_names_the_statement():
    text = SYNTHETIC.format(assigns=(
        "    assign first = ( ghost_delayed === 1'b1 );\n"
        "specify\n"
        "$setuphold ( posedge C , posedge A , 0:0:0 , 0:0:0 , notifier , first , first , C_delayed , A_delayed ) ;\n"
        "endspecify"
    ))
    assert parse_specify(text)[0]["condition"] == "first"
    with pytest.raises(KitError) as raised:
        parse_specify(text, ConditionResolver(text))
    assert str(raised.value) == (
        "$setuphold ( posedge C , posedge A , 0:0:0 , 0:0:0 , notifier , first , first , C_delayed , A_delayed ): "
        "unknown name ghost_delayed in: assign first = ( ghost_delayed === 1'b1 );"
    )


# LIBERTY HEADER

def test_tt_header(kit):
    header = kit.liberty_header("tt")
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50.0
        assert header[f"output_threshold_pct_{edge}"] == 50.0
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header["default_max_transition"] == 1.5
    assert header["slew_derate_from_library"] == 1.0
    assert header["time_unit"] == "1ns" and header["delay_model"] == "table_lookup"
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert header["operating_conditions"] == {"name": "tt_025C_1v80", "voltage": 1.8, "process": 1.0,
                                              "temperature": 25.0, "tree_type": "balanced_tree"}
    assert ["VPWR", 1.8] in header["voltage_map"] and ["VGND", 0.0] in header["voltage_map"]
    waveform = header["normalized_driver_waveform"]
    assert waveform["driver_waveform_name"] == "ramp"
    assert len(waveform["index_1"]) == 8 and waveform["index_2"] == [0.0, 0.5, 1.0]
    assert len(waveform["values"]) == 8 and waveform["values"][-1] == [0.0, 1.25, 2.5]


def test_ss_header_differs_from_tt(kit):
    slow, typical = kit.liberty_header("ss"), kit.liberty_header("tt")
    assert (slow["nom_voltage"], typical["nom_voltage"]) == (1.6, 1.8)
    assert (slow["nom_temperature"], typical["nom_temperature"]) == (100.0, 25.0)


def test_header_fixture_matches_kit(kit):
    assert parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text()) == kit.liberty_header("tt")


def test_single_argument_technology_and_features(kit):
    header = kit.liberty_header("tt")
    assert header["technology"] == "cmos"
    assert header["library_features"] == "report_delay_calculation"


def _case_header(technology, features):
    text = (CASES / "kit_multi_argument_header.lib").read_text()
    for name, values in (("technology", technology), ("library_features", features)):
        arguments = ", ".join(f'"{value}"' for value in values)
        text, count = re.subn(rf"^(\s*{name}) \(.*\);$", rf"\1 ({arguments});", text, flags=re.MULTILINE)
        assert count == 1, name
    return parse_liberty_header(text)


@pytest.mark.parametrize(
    "technology, features",
    [
        (["cmos", "other"], ["report_delay_calculation", "report_power_calculation"]),
        (["other", "cmos"], ["report_power_calculation", "report_delay_calculation"]),
    ],
)
def test_multi_argument_technology_and_features(technology, features):
    header = _case_header(technology, features)
    assert header["library"] == "case_multi_argument"
    assert header["technology"] == technology
    assert header["library_features"] == features
    assert header["capacitive_load_unit"] == [1.0, "pf"]


def test_multi_argument_case_as_written():
    header = parse_liberty_header((CASES / "kit_multi_argument_header.lib").read_text())
    assert header["technology"] == ["cmos", "other"]
    assert header["library_features"] == ["report_delay_calculation", "report_power_calculation"]


@pytest.mark.parametrize("technology, features", [("cmos", "report_power_calculation"), ("other", "no_features")])
def test_single_argument_forms_of_the_case(technology, features):
    header = _case_header([technology], [features])
    assert header["technology"] == technology
    assert header["library_features"] == features


def test_missing_threshold_raises():
    text = (FIXTURES / "kit_tt_header.lib").read_text()
    lines = [line for line in text.splitlines() if "slew_upper_threshold_pct_rise" not in line]
    with pytest.raises(KitError, match="slew_upper_threshold_pct_rise"):
        parse_liberty_header("\n".join(lines))


def test_garbled_header_raises():
    text = (FIXTURES / "kit_tt_header.lib").read_text()
    with pytest.raises(KitError):
        parse_liberty_header(text.replace('time_unit : "1ns";', 'time_unit : "1ns" "2ns";'))
    with pytest.raises(KitError):
        parse_liberty_header(text.replace('library ("sky130_fd_sc_hd__tt_025C_1v80") {', "library {"))


# VIEWS

def test_write_views(kit, tmp_path):
    written = write_views(kit, ["dlxtp_1", "dlclkp_4"], "tt", tmp_path / "views")
    names = sorted(path.name for path in written)
    assert names == sorted(
        [f"sky130_fd_sc_hd__{cell}.{suffix}" for cell in ("dlxtp_1", "dlclkp_4") for suffix in ("spice", "v", "json")]
        + ["header.tt.json"]
    )

    for path in written:
        if path.suffix == ".v":
            result = subprocess.run(["iverilog", "-o", "/dev/null", str(path)], capture_output=True, text=True)
            assert result.returncode == 0, result.stderr

    spice = (tmp_path / "views/sky130_fd_sc_hd__dlxtp_1.spice").read_text().splitlines()
    assert spice[0] == ("* sky130_fd_sc_hd__dlxtp_1 from sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, "
                        "written by catra.kit")
    assert spice[1].startswith(".subckt sky130_fd_sc_hd__dlxtp_1 ")

    view = (tmp_path / "views/sky130_fd_sc_hd__dlclkp_4.v").read_text()
    assert view.startswith("`timescale 1ns / 1ps")
    assert view.index("primitive sky130_fd_sc_hd__udp_dlatch$P") < view.index("module sky130_fd_sc_hd__dlclkp_4")

    description = json.loads((tmp_path / "views/sky130_fd_sc_hd__dlxtp_1.json").read_text())
    assert description["ports"] == ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert description["directions"] == {"Q": "output", "D": "input", "GATE": "input"}
    assert description["power_pins"] == ["VGND", "VNB", "VPB", "VPWR"]
    assert (description["width"], description["height"]) == (5.52, 2.72)
    assert description["area"] == pytest.approx(15.0144)
    assert len(description["declared"]) == 5 and len(description["devices"]) == 18
    assert description["devices"][0]["w"] == pytest.approx(0.42)

    header = json.loads((tmp_path / "views/header.tt.json").read_text())
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"


def _snapshot(folder):
    return {path.name: (path.read_bytes(), path.stat().st_mtime_ns) for path in folder.iterdir()}


@pytest.mark.parametrize(
    "cells, error, message",
    [
        (["dlxtp_1", "nokit_1"], KitError, "sky130_fd_sc_hd__nokit_1"),
        (["nokit_1", "dlxtp_1"], KitError, "sky130_fd_sc_hd__nokit_1"),
        (["dlxtp_1", "conb_1"], NetlistError, "unknown transistor model"),
    ],
)
def test_write_views_with_a_bad_cell_writes_nothing(kit, tmp_path, cells, error, message):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(error, match=message):
        write_views(kit, cells, "tt", empty)
    assert list(empty.iterdir()) == []

    absent = tmp_path / "absent"
    with pytest.raises(error, match=message):
        write_views(kit, cells, "tt", absent)
    assert not absent.exists()


def test_write_views_with_a_bad_cell_leaves_existing_views(kit, tmp_path):
    folder = tmp_path / "views"
    for path in write_views(kit, ["dlxtp_1", "dlclkp_4"], "tt", folder):
        path.write_text(f"earlier {path.name}\n")
        os.utime(path, ns=(1_000_000_000, 1_000_000_000))
    before = _snapshot(folder)
    assert len(before) == 7

    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1"):
        write_views(kit, ["dlxtp_1", "nokit_1"], "tt", folder)
    assert _snapshot(folder) == before


def test_write_views_unknown_corner_writes_nothing(kit, tmp_path):
    with pytest.raises(KitError, match="unknown corner 'nokit'"):
        write_views(kit, ["dlxtp_1"], "nokit", tmp_path / "absent")
    assert not (tmp_path / "absent").exists()

    folder = tmp_path / "views"
    folder.mkdir()
    with pytest.raises(KitError, match="unknown corner 'nokit'"):
        write_views(kit, ["dlxtp_1"], "nokit", folder)
    assert list(folder.iterdir()) == []
