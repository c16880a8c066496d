import argparse
import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from catra import liberty
from catra.cli import left_out_of
from catra.comparison import Entry, decide
from catra.contents import PendingList
from catra.constraints import HELDOUT_BOUND
from catra.functions import ClockGateFunction, LatchFunction, derive
from catra.kit import CORNERS, Kit, parse_liberty_header
from catra.records import (ArcTables, CellTables, CellView, ConstraintTable, HeldoutReport, KitHeader, MaxCapacitance,
                           PinCapacitance, RecordError, RefinementSummary, RunShare, ScanRecord, WidthHeldout,
                           WidthTable, save)
from catra.verilog import specify_block, timing_view
from catra.vericell import model_from_view

from conftest import TEST_ORIGIN

FIXTURES = Path(__file__).parent / "fixtures"
SLEWS = [10e-12, 100e-12, 1500e-12]
LOADS = [0.5e-15, 10e-15, 150e-15]
CELL = "sky130_fd_sc_hd__dlxtp_1"
GATE_CELL = "sky130_fd_sc_hd__dlclkp_4"


def table(offset):
    # every entry differs, so a transposed or shifted table shows
    return [[offset + 1e-12 * (100 * row + 7 * column + row * column) for column in range(3)] for row in range(3)]


def heldout(ok):
    return HeldoutReport(worst_error=0.0, worst_point=(SLEWS[0], LOADS[0]), bound=2e-12, ok=ok, points=[])


def arc(pin, output, timing_type, sense, when=None, failed=()):
    values = {"cell_rise": table(200e-12), "rise_transition": table(20e-12), "cell_fall": table(150e-12),
              "fall_transition": table(15e-12)}
    return ArcTables(cell=CELL, pin=pin, output=output, timing_type=timing_type, timing_sense=sense,
                     data="D" if timing_type == "rising_edge" else None, when=when, sides={},
                     scan=ScanRecord(corners=[], rows=[]), slews=SLEWS, loads=LOADS, values=values,
                     heldout={name: heldout(name not in failed) for name in values}, convergence={},
                     refinement=RefinementSummary(rounds=1, fit_points=9, midpoints=4, limited=[]))


def measured(failed=(), arcs=None, constraints=(), widths=()):
    caps = PinCapacitance(capacitance=1.33e-15, rise_capacitance=1.34e-15, fall_capacitance=1.32e-15, states=[])
    return CellTables(cell=CELL, corner="tt", inputs=["D", "GATE"], outputs=["Q"],
                      capacitance={"D": caps, "GATE": caps},
                      max_capacitance={"Q": MaxCapacitance(max_capacitance=142e-15, slew=1.5e-9, loads=[], slews=[])},
                      arcs=arcs or [arc("D", "Q", "combinational", "positive_unate", failed=failed),
                                    arc("GATE", "Q", "rising_edge", "non_unate")],
                      constraints=list(constraints), widths=list(widths), read_by=TEST_ORIGIN,
                      simulated_by=[RunShare(TEST_ORIGIN, 1)])


RELATED = [20e-12, 250e-12, 900e-12]                  # index_1
CONSTRAINED = [15e-12, 120e-12, 400e-12, 1100e-12]     # index_2


def constraint_values(offset, scale):
    # every entry differs and the grid is not square, so a transposed table shows
    return [[offset + scale * 1e-12 * (-40 * row + 9 * column + 5 * row * column + column * column)
             for column in range(len(CONSTRAINED))] for row in range(len(RELATED))]


def constraint(pin, pin_edge, reference, timing_type, offset, scale=1.0, when=None, error=1e-12, cell=CELL):
    return ConstraintTable(cell=cell, pin=pin, pin_edge=pin_edge, reference=reference,
                           reference_edge="rise" if timing_type.endswith("rising") else "fall",
                           timing_type=timing_type, when=when, kind="switch", side="", load=1e-15,
                           related_slews=list(RELATED), constrained_slews=list(CONSTRAINED),
                           values=constraint_values(offset, scale), points=[],
                           heldout=HeldoutReport(worst_error=error, worst_point=(RELATED[1], CONSTRAINED[1]),
                                                 bound=HELDOUT_BOUND, ok=error <= HELDOUT_BOUND, points=[]),
                           refinement=RefinementSummary(rounds=1, fit_points=12, midpoints=6, limited=[]),
                           transients=240, start_error=None, void=[], kit_error=None)


def latch_constraints():
    return [constraint("D", "rise", "GATE", "setup_falling", 160e-12, 1.0),
            constraint("D", "fall", "GATE", "setup_falling", 230e-12, 1.5),
            constraint("D", "rise", "GATE", "hold_falling", -70e-12, 0.5),
            constraint("D", "fall", "GATE", "hold_falling", -20e-12, 0.8)]


def gate_constraints():
    return [constraint("GATE", "rise", "CLK", "setup_rising", 120e-12, 1.2, cell=GATE_CELL),
            constraint("GATE", "fall", "CLK", "setup_rising", 190e-12, 0.7, cell=GATE_CELL),
            constraint("GATE", "rise", "CLK", "hold_rising", -40e-12, 0.6, cell=GATE_CELL),
            constraint("GATE", "fall", "CLK", "hold_rising", 30e-12, 0.9, cell=GATE_CELL)]


def gate_measured(constraints=(), widths=()):
    enabled = dataclasses.replace(arc("CLK", "GCLK", "combinational", "positive_unate", when="GATE"), cell=GATE_CELL)
    disabled = dataclasses.replace(arc("CLK", "GCLK", "combinational", "positive_unate", when="!GATE"), cell=GATE_CELL)
    disabled.values = {name: values for name, values in disabled.values.items() if "fall" in name}
    caps = measured().capacitance["D"]
    limit = MaxCapacitance(max_capacitance=500e-15, slew=1.5e-9, loads=[], slews=[])
    return CellTables(cell=GATE_CELL, corner="tt", inputs=["CLK", "GATE"], outputs=["GCLK"],
                      capacitance={"CLK": caps, "GATE": caps}, max_capacitance={"GCLK": limit},
                      arcs=[disabled, enabled], constraints=list(constraints), widths=list(widths),
                      read_by=TEST_ORIGIN, simulated_by=[])


VIEW = CellView(name=CELL, ports=["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"],
                directions={"D": "input", "GATE": "input", "Q": "output"}, power_pins=["VGND", "VNB", "VPB", "VPWR"],
                width=6.44, height=2.72, area=15.0144, paths=[], checks=[])
FUNCTION = LatchFunction(state="IQ", enable="GATE", data_in="D", outputs={"Q": "IQ"})


GATE_VIEW = dataclasses.replace(VIEW, name=GATE_CELL, ports=["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"],
                                directions={"CLK": "input", "GATE": "input", "GCLK": "output"})
GATE_FUNCTION = ClockGateFunction(kind="latch_posedge", clock="CLK", enable="GATE", test=None, output="GCLK",
                                  internal="M0", statetable_inputs=["CLK", "GATE"],
                                  statetable="L L : - : L, L H : - : H, H - : - : N", state_function="CLK & M0")


NO_ROWS = PendingList("signoff/pending", [])


def kit_header():
    return KitHeader.from_kit(parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text()))


def library(failed=(), cell=None):
    return liberty.library_text("catra_tt", CORNERS["tt"], kit_header(), [cell or measured(failed)], {CELL: VIEW},
                                {CELL: FUNCTION}, NO_ROWS)


def groups(text, kind):
    """Every `kind (...) { index_1 ... values ... }` table of a Liberty text as (index_1, index_2, values)."""
    found = []
    pattern = kind + r' \("[^"]+"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\( \\\s*(.*?)\);'
    for match in re.finditer(pattern, text, re.S):
        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', match.group(3))]
        found.append(([float(v) for v in match.group(1).split(",")], [float(v) for v in match.group(2).split(",")],
                      rows))
    return found


# UNITS AND VALUES

def test_tables_in_ns_and_pf_with_rows_by_slew():
    text = library()
    tables = groups(text, "cell_rise")
    assert len(tables) == 2
    index_1, index_2, values = tables[0]
    assert index_1 == pytest.approx([0.01, 0.1, 1.5])
    assert index_2 == pytest.approx([0.0005, 0.01, 0.15])
    assert np.array(values) == pytest.approx(np.array(table(200e-12)) / 1e-9, abs=1e-7)


def test_capacitance_in_pf():
    text = library()
    assert re.search(r'pin \("D"\) \{[^}]*capacitance : 0\.00133;', text)
    assert "max_capacitance : 0.142;" in text


def test_failed_table_left_out_and_others_kept():
    text = library(failed=("cell_fall",))
    assert len(groups(text, "cell_fall")) == 1
    assert len(groups(text, "cell_rise")) == 2


def test_latch_group_and_arc_strings():
    text = library()
    assert re.search(r'latch \("IQ", "IQ_N"\) \{\s*enable : "GATE";\s*data_in : "D";', text)
    assert 'function : "IQ";' in text
    assert re.search(r'related_pin : "GATE";\s*timing_sense : non_unate;\s*timing_type : rising_edge;', text)
    assert re.search(r'related_pin : "D";\s*timing_sense : positive_unate;\s*timing_type : combinational;', text)


def test_driver_waveform_is_the_linear_ramp():
    text = library()
    block = re.search(r'normalized_driver_waveform \("catra_driver_waveform"\) \{(.*?)\n    \}', text, re.S).group(1)
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', block.split("values")[1])]
    # 20 to 80 percent over slew means rail to rail over slew / 0.6
    assert rows[0] == pytest.approx([0, 0.01 / 0.6 / 2, 0.01 / 0.6], abs=1e-7)
    assert rows[-1] == pytest.approx([0, 1.5 / 0.6 / 2, 1.5 / 0.6], abs=1e-7)


def assert_opensta_and_yosys_read(folder, text):
    path = liberty.write(folder / "catra_tt.lib", text)
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"warning|error", result.stdout + result.stderr, re.I), result.stdout + result.stderr
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert result.returncode == 0 and "Warning" not in result.stdout + result.stderr, result.stdout + result.stderr


def test_opensta_and_yosys_read_it_without_warning(tmp_path):
    assert_opensta_and_yosys_read(tmp_path, library())


# ATTRIBUTES FROM THE DERIVED FUNCTIONS

@pytest.fixture(scope="module")
def kit():
    return Kit()


def derived(kit, cell):
    return derive(model_from_view(kit.verilog(cell)))


def test_pin_attributes_dlxtp_1(kit):
    assert liberty.pin_attributes(derived(kit, "dlxtp_1"), ["D", "GATE"]) == {
        "D": [("clock", "false")], "GATE": [("clock", "true")], "Q": [("function", '"IQ"')]}


def test_pin_attributes_dlclkp_4(kit):
    assert liberty.pin_attributes(derived(kit, "dlclkp_4"), ["CLK", "GATE"]) == {
        "CLK": [("clock_gate_clock_pin", "true"), ("clock", "true")],
        "GATE": [("clock_gate_enable_pin", "true"), ("clock", "false")],
        "GCLK": [("clock_gate_out_pin", "true"), ("state_function", '"CLK & M0"')]}


def test_pin_attributes_sdlclkp_2(kit):
    function = derived(kit, "sdlclkp_2")
    assert liberty.pin_attributes(function, ["CLK", "GATE", "SCE"]) == {
        "CLK": [("clock_gate_clock_pin", "true"), ("clock", "true")],
        "GATE": [("clock_gate_enable_pin", "true"), ("clock", "false")],
        "GCLK": [("clock_gate_out_pin", "true"), ("state_function", '"CLK & !M0"')],
        "SCE": [("clock_gate_test_pin", "true"), ("clock", "false")]}
    assert function.statetable_inputs == ["CLK", "SCE", "GATE"]
    assert function.statetable == "L L L : - : H, L L H : - : L, L H - : - : L, H - - : - : N"


def test_pin_attributes_of_an_unknown_function():
    with pytest.raises(liberty.LibertyError, match="no Liberty form"):
        liberty.pin_attributes(object(), ["D"])


# GARBLED INPUT

def test_no_cell_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.library_text("catra_tt", CORNERS["tt"], kit_header(), [], {}, {}, NO_ROWS)


def test_missing_threshold_fails():
    attributes = parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text())
    del attributes["slew_upper_threshold_pct_rise"]
    with pytest.raises(RecordError, match="lacks slew_upper_threshold_pct_rise"):
        KitHeader.from_kit(attributes)


# VERILOG SPECIFY

def test_specify_delays_are_table_extremes_and_middle():
    block = specify_block(measured().arcs)
    rise = np.array(table(200e-12))
    fall = np.array(table(150e-12))
    expected = (f"(D +=> Q) = ({rise.min() / 1e-9:.4f}:{rise[1, 1] / 1e-9:.4f}:{rise.max() / 1e-9:.4f}, "
                f"{fall.min() / 1e-9:.4f}:{fall[1, 1] / 1e-9:.4f}:{fall.max() / 1e-9:.4f});")
    assert expected in block
    assert "(posedge GATE => (Q +: D)) = (" in block


def test_specify_leaves_out_an_arc_whose_delay_table_missed():
    records = measured(failed=("cell_rise",)).arcs
    assert "(D +=> Q)" not in specify_block(records)


def test_timing_view_compiles(tmp_path):
    functional = ("`timescale 1ns / 1ps\nmodule sky130_fd_sc_hd__dlxtp_1 (Q, D, GATE);\n    output Q;\n    input D;\n"
                  "    input GATE;\n    buf b (Q, D);\nendmodule\n")
    path = tmp_path / "cell.v"
    path.write_text(timing_view(functional, measured().arcs))
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "a.out"), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_timing_view_needs_one_module():
    with pytest.raises(ValueError):
        timing_view("module a; endmodule\nmodule b; endmodule\n", measured().arcs)


# CONDITIONAL ARCS IN SDF

@pytest.mark.parametrize("when, condition", [
    ("GATE", "GATE == 1'b1"),
    ("!GATE", "GATE == 1'b0"),
    ("!A&B", "A == 1'b0 && B == 1'b1"),
    ("SCE & !GATE_N", "SCE == 1'b1 && GATE_N == 1'b0"),
])
def test_sdf_condition(when, condition):
    assert liberty.sdf_condition(when) == condition


@pytest.mark.parametrize("when", ["", "A|B", "!", "A&&B", "(A)"])
def test_sdf_condition_of_a_garbled_when(when):
    with pytest.raises(liberty.LibertyError, match="SDF condition"):
        liberty.sdf_condition(when)


def clock_gate_library():
    return liberty.library_text("catra_tt", CORNERS["tt"], kit_header(), [gate_measured()], {GATE_CELL: GATE_VIEW},
                                {GATE_CELL: GATE_FUNCTION}, NO_ROWS)


def test_every_when_has_its_sdf_cond():
    text = clock_gate_library()
    assert re.findall(r'when : "([^"]+)";\s*sdf_cond : "([^"]+)";', text) == [
        ("!GATE", "GATE == 1'b0"), ("GATE", "GATE == 1'b1")]


def test_opensta_annotates_each_conditional_arc_from_sdf(tmp_path):
    library_path = liberty.write(tmp_path / "catra_tt.lib", clock_gate_library())
    (tmp_path / "top.v").write_text("module top (clk, en, gclk);\n  input clk, en;\n  output gclk;\n"
                                    "  sky130_fd_sc_hd__dlclkp_4 gate (.CLK(clk), .GATE(en), .GCLK(gclk));\n"
                                    "endmodule\n")
    design = f"read_liberty {library_path}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"

    def sta(name, commands):
        script = tmp_path / name
        script.write_text(design + commands + "exit\n")
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                text=True, cwd=tmp_path)
        assert result.returncode == 0, result.stdout + result.stderr
        return result.stdout + result.stderr

    sta("write.tcl", "write_sdf -no_timestamp written.sdf\n")
    written = (tmp_path / "written.sdf").read_text()
    assert re.search(r"\(COND GATE == 1'b0\s*\(IOPATH CLK GCLK \(\) \(", written), written
    assert re.search(r"\(COND GATE == 1'b1\s*\(IOPATH CLK GCLK \(\S+\) \(", written), written

    # each condition gets values of its own, so an arc annotated from the other condition shows
    edited = re.sub(r"\(COND GATE == 1'b1\s*\(IOPATH CLK GCLK \([^()\s]+\) \([^()\s]+\)\)",
                    "(COND GATE == 1'b1 (IOPATH CLK GCLK (0.111::0.111) (0.222::0.222))", written)
    edited = re.sub(r"\(COND GATE == 1'b0\s*\(IOPATH CLK GCLK \(\) \([^()\s]+\)\)",
                    "(COND GATE == 1'b0 (IOPATH CLK GCLK () (0.333::0.333))", edited)
    assert edited.count("0.111::0.111") == 1 and edited.count("0.333::0.333") == 1, edited
    (tmp_path / "edited.sdf").write_text(edited)
    report = sta("read.tcl", "read_sdf edited.sdf\nreport_dcalc -from gate/CLK -to gate/GCLK -digits 3\n")
    sets = [section for section in report.split("Library: catra_tt")[1:]]
    annotated = sorted(re.findall(r"Annotated value = (\S+)", section) for section in sets)
    assert annotated == [["0.111", "0.222"], ["0.333"]], report
    assert all(("CLK ^ -> GCLK ^" in section) == ("0.111" in section) for section in sets), report


# CONSTRAINT TABLES

def constrained_library(latch=None, gate=None):
    cells = [measured(constraints=latch_constraints() if latch is None else latch),
             gate_measured(gate_constraints() if gate is None else gate)]
    return liberty.library_text("catra_tt", CORNERS["tt"], kit_header(), cells, {CELL: VIEW, GATE_CELL: GATE_VIEW},
                                {CELL: FUNCTION, GATE_CELL: GATE_FUNCTION}, NO_ROWS)


def braced(text, start):
    """The text of the group whose head starts at start, up to its closing brace."""
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index + 1]
    raise AssertionError(f"unbalanced group at {text[start:start + 60]!r}")


def pin_group(text, cell, pin):
    cell_text = braced(text, text.index(f'cell ("{cell}")'))
    return braced(cell_text, cell_text.index(f'pin ("{pin}")'))


def timing_groups(text):
    """The timing groups of a pin's text as (related_pin, timing_type, when, tables), where tables maps
    rise_constraint and fall_constraint to (index_1, index_2, values)."""
    found, start = [], 0
    while (start := text.find("timing ()", start)) >= 0:
        group = braced(text, start)
        start += len(group)
        when = re.search(r'when : "([^"]+)";', group)
        tables = {}
        for kind in ("rise_constraint", "fall_constraint"):
            tables.update({kind: table for table in groups(group, kind)})
        found.append((re.search(r'related_pin : "([^"]+)";', group).group(1),
                      re.search(r"timing_type : (\w+);", group).group(1), when and when.group(1), tables))
    return found


def in_ns(table):
    return [[value / 1e-9 for value in row] for row in table.values]


def test_constraint_tables_land_on_the_constrained_pin_by_related_and_constrained_slew():
    text = constrained_library()
    latch = {(table.timing_type, table.pin_edge): table for table in latch_constraints()}
    found = timing_groups(pin_group(text, CELL, "D"))
    assert [(related, timing_type, when, sorted(tables)) for related, timing_type, when, tables in found] == [
        ("GATE", "setup_falling", None, ["fall_constraint", "rise_constraint"]),
        ("GATE", "hold_falling", None, ["fall_constraint", "rise_constraint"])]
    for _, timing_type, _, tables in found:
        for edge in ("rise", "fall"):
            index_1, index_2, values = tables[f"{edge}_constraint"]
            assert index_1 == pytest.approx([slew / 1e-9 for slew in RELATED], abs=1e-7)
            assert index_2 == pytest.approx([slew / 1e-9 for slew in CONSTRAINED], abs=1e-7)
            assert np.array(values) == pytest.approx(np.array(in_ns(latch[timing_type, edge])), abs=1e-7)
    assert timing_groups(pin_group(text, CELL, "GATE")) == []

    gate = pin_group(text, GATE_CELL, "GATE")
    assert "clock_gate_enable_pin : true;" in gate
    gate_tables = {(table.timing_type, table.pin_edge): table for table in gate_constraints()}
    found = timing_groups(gate)
    assert [(related, timing_type) for related, timing_type, _, _ in found] == [
        ("CLK", "setup_rising"), ("CLK", "hold_rising")]
    for _, timing_type, _, tables in found:
        for edge in ("rise", "fall"):
            assert np.array(tables[f"{edge}_constraint"][2]) == pytest.approx(
                np.array(in_ns(gate_tables[timing_type, edge])), abs=1e-7)


def test_constraint_template_names_its_variables():
    text = constrained_library()
    template = braced(text, text.index('lu_table_template ("catra_dlxtp_1_D_GATE_hold_falling_fall")'))
    assert "variable_1 : related_pin_transition;" in template
    assert "variable_2 : constrained_pin_transition;" in template
    assert re.search(r'fall_constraint \("catra_dlxtp_1_D_GATE_hold_falling_fall"\)', text)


def test_heldout_error_just_past_the_bound_leaves_its_table_out():
    tables = latch_constraints()
    tables[0] = constraint("D", "rise", "GATE", "setup_falling", 160e-12, error=HELDOUT_BOUND + 0.01e-12)
    tables[3] = constraint("D", "fall", "GATE", "hold_falling", -20e-12, 0.8, error=HELDOUT_BOUND)
    text = constrained_library(latch=tables)
    found = {(timing_type, kind) for _, timing_type, _, written in timing_groups(pin_group(text, CELL, "D"))
             for kind in written}
    assert found == {("setup_falling", "fall_constraint"), ("hold_falling", "rise_constraint"),
                     ("hold_falling", "fall_constraint")}
    assert "catra_dlxtp_1_D_GATE_setup_falling_rise" not in text


def test_void_table_and_a_group_with_no_kept_table_are_left_out():
    tables = latch_constraints()
    for index in (2, 3):
        tables[index] = dataclasses.replace(tables[index], values=None, heldout=None,
                                            void=["no bracket at 20.0 ps, 15.0 ps"])
    text = constrained_library(latch=tables)
    assert [timing_type for _, timing_type, _, _ in timing_groups(pin_group(text, CELL, "D"))] == [
        "setup_falling"]
    # the contents comment names the tables left out, the library after it does not
    assert "D hold_falling rise_constraint" in text.split("library (")[0]
    assert "hold_falling" not in text.split("library (")[1]


def test_constraint_with_a_when_has_its_sdf_cond(kit, tmp_path):
    cell = "sky130_fd_sc_hd__sdlclkp_2"
    tables = [constraint("GATE", edge, "CLK", timing_type, offset, when="!SCE", cell=cell)
              for edge, timing_type, offset in (("rise", "setup_rising", 100e-12), ("rise", "hold_rising", -30e-12))]
    record = dataclasses.replace(gate_measured(tables), cell=cell, inputs=["CLK", "GATE", "SCE"],
                                 capacitance={pin: measured().capacitance["D"] for pin in ("CLK", "GATE", "SCE")})
    for arc_tables in record.arcs:
        arc_tables.cell = cell
    view = dataclasses.replace(GATE_VIEW, name=cell, ports=["CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"],
                               directions={"CLK": "input", "GATE": "input", "SCE": "input", "GCLK": "output"})
    text = liberty.library_text("catra_tt", CORNERS["tt"], kit_header(), [record], {cell: view},
                                {cell: derived(kit, "sdlclkp_2")}, NO_ROWS)
    found = timing_groups(pin_group(text, cell, "GATE"))
    assert [(timing_type, when) for _, timing_type, when, _ in found] == [
        ("setup_rising", "!SCE"), ("hold_rising", "!SCE")]
    assert len(re.findall(r'when : "!SCE";\s*sdf_cond : "SCE == 1\'b0";', pin_group(text, cell, "GATE"))) == 2
    assert "catra_sdlclkp_2_GATE_CLK_setup_rising_rise_when_not_SCE" in text
    assert_opensta_and_yosys_read(tmp_path, text)


def test_opensta_and_yosys_read_the_constraint_tables_without_warning(tmp_path):
    assert_opensta_and_yosys_read(tmp_path, constrained_library())


def test_a_library_with_a_cell_left_out_whole_reads_without_warning(tmp_path):
    # the gate on the kit medians by arc type leaves the latch out; the clock gate's groups stand alone
    entries = [Entry(CELL, "GATE-Q", "rising_edge", "cell_rise", "0 0", 130.0, 100.0),
               Entry(GATE_CELL, "CLK-GCLK", "combinational", "cell_rise", "0 0", 110.0, 100.0)]
    decision = decide(entries, {(CELL, "rising_edge"), (GATE_CELL, "combinational")}, "tt", "reference")
    path = save(decision, tmp_path / "kit-types.json")
    cells = left_out_of(argparse.Namespace(cells=[CELL, GATE_CELL], corner="tt", leave_out=str(path)))
    assert cells == [GATE_CELL]
    text = liberty.library_text("catra_tt", CORNERS["tt"], kit_header(), [gate_measured(gate_constraints())],
                                {GATE_CELL: GATE_VIEW}, {GATE_CELL: GATE_FUNCTION}, NO_ROWS)
    assert f'cell ("{CELL}")' not in text and f'cell ("{GATE_CELL}")' in text
    assert_opensta_and_yosys_read(tmp_path, text)


def test_header_states_no_default_figure_that_is_not_measured():
    # a default_cell_leakage_power of 0 would tell a power tool that every cell leaks nothing
    defaults = re.findall(r"^\s*(default_\w+) :", library(), re.M)
    assert defaults == ["default_max_transition", "default_operating_conditions"]


# GARBLED CONSTRAINT TABLES

def garbled(**changes):
    return dataclasses.replace(latch_constraints()[0], **changes)


@pytest.mark.parametrize("table, message", [
    (garbled(timing_type="setup"), "no constraint of timing_type"),
    (garbled(reference_edge="rise"), "does not suit setup_falling"),
    (garbled(pin_edge="high"), "neither rise nor fall"),
    (garbled(values=constraint_values(0.0, 1.0)[:2]), "do not fit 3 related by 4 constrained"),
    (garbled(values=[row[:3] for row in constraint_values(0.0, 1.0)]), "do not fit 3 related by 4 constrained"),
    (garbled(values=[[None] + row[1:] for row in constraint_values(0.0, 1.0)]), "a value missing"),
    (garbled(related_slews=[RELATED[1], RELATED[0], RELATED[2]]), "related slews"),
    (garbled(constrained_slews=[0.0] + CONSTRAINED[1:]), "constrained slews"),
    (garbled(pin="Q"), "is not a check between inputs"),
    (garbled(reference="CLK"), "is not a check between inputs"),
    (garbled(when="D|GATE"), "SDF condition"),
])
def test_garbled_kept_constraint_fails(table, message):
    with pytest.raises(liberty.LibertyError, match=message):
        constrained_library(latch=[table])


def test_second_kept_table_of_one_check_fails():
    tables = latch_constraints()
    with pytest.raises(liberty.LibertyError, match="second kept table"):
        constrained_library(latch=tables + [tables[1]])


def test_table_without_values_or_reason_fails():
    with pytest.raises(ValueError, match="gives no reason"):
        constrained_library(latch=[garbled(values=None, heldout=None)])


# CONSTRAINTS IN THE VERILOG VIEW

def limits_text(table):
    values = np.array(table.values) / 1e-9
    return f"{values.min():.4f}:{values[1, 2]:.4f}:{values.max():.4f}"


def test_setuphold_values_are_table_extremes_and_middle():
    setup_rise, setup_fall, hold_rise, hold_fall = latch_constraints()
    block = specify_block(measured().arcs, latch_constraints())
    assert (f"$setuphold(negedge GATE, posedge D, {limits_text(setup_rise)}, {limits_text(hold_rise)});"
            in block), block
    assert (f"$setuphold(negedge GATE, negedge D, {limits_text(setup_fall)}, {limits_text(hold_fall)});"
            in block), block
    assert limits_text(setup_rise) == "0.0800:0.1520:0.1960"
    assert limits_text(hold_rise) == "-0.1100:-0.0740:-0.0520"


@pytest.mark.parametrize("scale", [1.0, -1.0])
def test_limits_take_least_and_greatest_in_either_order(scale):
    table = constraint("D", "rise", "GATE", "setup_falling", 100e-12, scale)
    values = np.array(table.values)
    assert np.unravel_index(values.argmin(), values.shape) != np.unravel_index(values.argmax(), values.shape)
    block = specify_block([], [table, constraint("D", "rise", "GATE", "hold_falling", 10e-12)])
    least, middle, greatest = values.min() / 1e-9, values[1, 2] / 1e-9, values.max() / 1e-9
    assert f"$setuphold(negedge GATE, posedge D, {least:.4f}:{middle:.4f}:{greatest:.4f}, " in block, block


def test_lone_setup_and_hold_keep_their_argument_order_and_no_negative_limit():
    setup_rise, _, _, hold_fall = latch_constraints()
    unkept_hold = dataclasses.replace(latch_constraints()[2], heldout=dataclasses.replace(
        latch_constraints()[2].heldout, worst_error=HELDOUT_BOUND + 0.01e-12))
    unkept_setup = dataclasses.replace(latch_constraints()[1], heldout=dataclasses.replace(
        latch_constraints()[1].heldout, worst_error=HELDOUT_BOUND + 0.01e-12))
    block = specify_block([], [setup_rise, unkept_hold, unkept_setup, hold_fall])
    assert "$setuphold" not in block
    assert f"$setup(posedge D, negedge GATE, {limits_text(setup_rise)});" in block, block

    # hold_fall runs from -84 ps to 8.8 ps with -26.4 ps in the middle
    assert "$hold(negedge GATE, negedge D, 0.0000:0.0000:0.0088);" in block, block


def test_timing_check_with_a_when_carries_the_sdf_condition():
    tables = [constraint("GATE", "rise", "CLK", timing_type, offset, when="!SCE", cell="sky130_fd_sc_hd__sdlclkp_2")
              for timing_type, offset in (("setup_rising", 100e-12), ("hold_rising", 30e-12))]
    block = specify_block([], tables)
    assert re.search(r"\$setuphold\(posedge CLK &&& \(SCE == 1'b0\), posedge GATE &&& \(SCE == 1'b0\), \S+, \S+\);",
                     block), block


def specrules(path):
    """The $specrule cells Yosys makes of a view, as dictionaries of their parameters and connections."""
    result = subprocess.run(["yosys", "-p", f"read_verilog -specify {path}; dump t:$specrule"], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    # Yosys warns of every real-valued delay and limit it stores as a string
    warnings = [line for line in (result.stdout + result.stderr).splitlines() if "Warning:" in line
                and "Replacing floating point parameter" not in line]
    assert not warnings, "\n".join(warnings)
    cells = []
    for body in re.findall(r"cell \$specrule \S+\n(.*?)\n\s*end\n", result.stdout, re.S):
        fields = dict(re.findall(r'(?:parameter(?: real| signed)?|connect) \\(\w+) "?([^"\n]*)"?', body))
        cells.append(fields)
    return cells


def test_yosys_and_icarus_read_the_timing_checks_of_a_view(tmp_path):
    functional = ("`timescale 1ns / 1ps\nmodule sky130_fd_sc_hd__dlclkp_4 (GCLK, GATE, CLK);\n    output GCLK;\n"
                  "    input GATE;\n    input CLK;\n    and a (GCLK, GATE, CLK);\nendmodule\n")
    setup_rise, setup_fall, hold_rise, hold_fall = gate_constraints()
    unkept = dataclasses.replace(hold_fall, heldout=dataclasses.replace(hold_fall.heldout, worst_error=4e-12))
    path = tmp_path / "sky130_fd_sc_hd__dlclkp_4.v"
    path.write_text(timing_view(functional, gate_measured().arcs, [setup_rise, setup_fall, hold_rise, unkept]))

    rules = sorted(specrules(path), key=lambda rule: rule["TYPE"])
    assert [(rule["TYPE"], rule["SRC"], rule["SRC_POL"], rule["DST"], rule["DST_POL"]) for rule in rules] == [
        ("$setup", "\\GATE", "1'0", "\\CLK", "1'1"), ("$setuphold", "\\CLK", "1'1", "\\GATE", "1'1")]
    setup, setuphold = rules
    expected = {"T_LIMIT": setup_rise, "T_LIMIT2": hold_rise}
    for name, table in expected.items():
        values = np.array(table.values) / 1e-9
        assert [float(setuphold[f"{name}_{end}"]) for end in ("MIN", "TYP", "MAX")] == pytest.approx(
            [values.min(), values[1, 2], values.max()], abs=1e-4)
    values = np.array(setup_fall.values) / 1e-9
    assert [float(setup[f"T_LIMIT_{end}"]) for end in ("MIN", "TYP", "MAX")] == pytest.approx(
        [values.min(), values[1, 2], values.max()], abs=1e-4)

    assert setup["SRC_EN"] == setup["DST_EN"] == setuphold["SRC_EN"] == setuphold["DST_EN"] == "1'1"
    assert_slang_and_icarus_read(path, tmp_path)


def assert_slang_and_icarus_read(path, folder):
    result = subprocess.run(["yosys", "-p", f"read_slang {path}"], capture_output=True, text=True)
    assert result.returncode == 0 and "0 errors, 0 warnings" in result.stdout, result.stdout + result.stderr
    result = subprocess.run(["iverilog", "-o", str(folder / "a.out"), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_yosys_and_icarus_read_a_conditional_timing_check(tmp_path):
    functional = ("`timescale 1ns / 1ps\nmodule sky130_fd_sc_hd__sdlclkp_2 (GCLK, SCE, GATE, CLK);\n    output GCLK;\n"
                  "    input SCE;\n    input GATE;\n    input CLK;\n    and a (GCLK, GATE, CLK, SCE);\nendmodule\n")
    tables = [constraint("GATE", "fall", "CLK", timing_type, offset, when="!SCE", cell="sky130_fd_sc_hd__sdlclkp_2")
              for timing_type, offset in (("setup_rising", 100e-12), ("hold_rising", 30e-12))]
    path = tmp_path / "sky130_fd_sc_hd__sdlclkp_2.v"
    path.write_text(timing_view(functional, [], tables))
    (rule,) = specrules(path)
    assert (rule["TYPE"], rule["SRC"], rule["SRC_POL"], rule["DST"], rule["DST_POL"]) == (
        "$setuphold", "\\CLK", "1'1", "\\GATE", "1'0")
    assert rule["SRC_EN"].startswith("$eq$") and rule["DST_EN"].startswith("$eq$"), rule
    assert_slang_and_icarus_read(path, tmp_path)


# OPENSTA CHECKS FROM THE TABLES

CASES = Path(__file__).parent / "cases"
PORT_SLEWS = {"clk": {"rise": 0.18, "fall": 0.6}, "d": {"rise": 0.07, "fall": 0.3},   # ns, off both grids
              "en": {"rise": 0.55, "fall": 0.2}}


def bilinear(table, related, constrained):
    """A table's value at one related and one constrained slew (s), interpolated between its four neighbours."""
    def interval(axis, slew):
        index = int(np.clip(np.searchsorted(axis, slew) - 1, 0, len(axis) - 2))
        return index, (slew - axis[index]) / (axis[index + 1] - axis[index])

    row, across = interval(table.related_slews, related)
    column, down = interval(table.constrained_slews, constrained)
    values = np.array(table.values)[row:row + 2, column:column + 2]
    near = values[0, 0] + (values[0, 1] - values[0, 0]) * down
    far = values[1, 0] + (values[1, 1] - values[1, 0]) * down
    return near + (far - near) * across


def test_bilinear_lookup_hits_corners_and_midpoints():
    table = latch_constraints()[0]
    values = np.array(table.values)
    assert bilinear(table, RELATED[2], CONSTRAINED[1]) == pytest.approx(values[2, 1], abs=1e-18)
    assert bilinear(table, RELATED[1], CONSTRAINED[3]) == pytest.approx(values[1, 3], abs=1e-18)
    middle = bilinear(table, (RELATED[0] + RELATED[1]) / 2, (CONSTRAINED[2] + CONSTRAINED[3]) / 2)
    assert middle == pytest.approx(values[0:2, 2:4].mean(), abs=1e-18)


def kit_cell_library(kit, cell, path):
    """A Liberty file of the kit's tt header and one of its cells.

    OpenSTA maps a cell to the last library read with a cell of its name, so the whole kit library would put the kit's
    tables under our dlxtp_1 and dlclkp_4."""
    text = kit.liberty_file("tt").read_text()
    start = re.search(rf'^\s*cell\s*\(\s*"{cell}"\s*\)', text, re.M)
    assert start, f"{cell} is not in the kit's tt Liberty"
    header = text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]
    path.write_text(header + braced(text, start.start()) + "\n}\n")
    return path


def test_opensta_checks_come_from_the_constraint_tables(kit, tmp_path):
    catra = liberty.write(tmp_path / "catra_tt.lib", constrained_library())
    register = kit_cell_library(kit, "sky130_fd_sc_hd__dfxtp_1", tmp_path / "register.lib")
    settings = [f"set catra_library {catra}", f"set register_library {register}",
                f"set design {CASES / 'sta_constraints.v'}"]
    settings += [f"set {port}_{edge} {slew}" for port, slews in PORT_SLEWS.items() for edge, slew in slews.items()]
    script = tmp_path / "checks.tcl"
    script.write_text("\n".join(settings) + f"\nsource {CASES / 'sta_constraints.tcl'}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    reports = dict(re.findall(r"^CHECK (\S+ \w+ \w+)\n(.*?)(?=^CHECK |\Z)", output, re.M | re.S))
    assert len(reports) == 8, output

    tables = {(table.cell, table.timing_type, table.pin_edge): table
              for table in latch_constraints() + gate_constraints()}
    marks = {"rise": "^", "fall": "v"}
    checks = [("latch/D", CELL, "d", "falling", "positive level-sensitive latch"),
              ("gate/GATE", GATE_CELL, "en", "rising", "rising clock gating-check end-point")]
    for pin, cell, port, reference, endpoint in checks:
        for edge in ("rise", "fall"):
            for delay, check in (("max", "setup"), ("min", "hold")):
                report = reports[f"{pin} {edge} {delay}"]
                assert f"Endpoint: {pin.split('/')[0]} ({endpoint} clocked by clk)" in report, report
                assert re.search(rf"{re.escape(marks[edge])} {pin} ", report), report
                table = tables[cell, f"{check}_{reference}", edge]
                expected = bilinear(table, PORT_SLEWS["clk"][table.reference_edge] * 1e-9,
                                    PORT_SLEWS[port][edge] * 1e-9)

                # a latch's setup time shows as a reduction of its time borrow, a path's as a reduction of the
                # required time, and a hold time as an addition to it
                borrow = re.search(r"^library setup time\s+(-?\d+\.\d+)$", report, re.M)
                step = re.search(rf"^\s+(-?\d+\.\d+)\s+-?\d+\.\d+\s+library {check} time$", report, re.M)
                printed = borrow if check == "setup" and pin == "latch/D" else step
                assert printed, report
                value = float(printed.group(1)) * (-1 if check == "setup" else 1)
                assert value == pytest.approx(expected / 1e-9, abs=1.1e-5), f"{pin} {edge} {check}\n{report}"


# PULSE WIDTHS

WIDTH_SLEWS = [10e-12, 180e-12, 700e-12, 1500e-12]
HIGH = [181e-12, 205e-12, 290e-12, 470e-12]             # every value differs, so a shifted table shows
LOW = [150e-12, 172e-12, 236e-12, 390e-12]
FLAT = [301e-12, 302.5e-12, 303e-12, 300.8e-12]         # within the held-out bound of its greatest, 303 ps


def pulse(level, values, pin="GATE", output="Q", scalar=False, error=1e-12, cell=CELL):
    heldout = [WidthHeldout(slew=95e-12, table=values[0], direct=values[0] + error, error=error)]
    return WidthTable(cell=cell, pin=pin, level=level, output=output, cases=["D=0 Q=0"], slews=list(WIDTH_SLEWS),
                      values=list(values), scalar=scalar, points=[], heldout=heldout, limited=[], rounds=1,
                      transients=60, void=[], kit_error=None)


def latch_pulses():
    return [pulse("high", HIGH), pulse("low", LOW)]


def pulse_library(pulses, constraints=()):
    return liberty.library_text("catra_tt", CORNERS["tt"], kit_header(),
                                [measured(constraints=constraints, widths=pulses)], {CELL: VIEW}, {CELL: FUNCTION},
                                NO_ROWS)


def pulse_groups(text):
    """The min_pulse_width groups of a pin's text as (related_pin, related_output_pin, {constraint: group text})."""
    found, start = [], 0
    while (start := text.find("timing ()", start)) >= 0:
        group = braced(text, start)
        start += len(group)
        if "timing_type : min_pulse_width;" not in group:
            continue
        tables = {kind: braced(group, group.index(kind)) for kind in ("rise_constraint", "fall_constraint")
                  if kind in group}
        found.append((re.search(r'related_pin : "([^"]+)";', group).group(1),
                      re.search(r'related_output_pin : "([^"]+)";', group).group(1), tables))
    return found


def one_row(text, name):
    return [float(value) for value in re.search(rf'{name}\("([^"]+)"\)', re.sub(r"\s*\\\s*", "", text)).group(1)
            .split(",")]


def test_width_tables_land_on_their_pin_high_as_rise_and_low_as_fall():
    left_out = pulse("high", [100e-12] * 4, pin="D", error=HELDOUT_BOUND + 0.01e-12)
    text = pulse_library(latch_pulses() + [left_out])
    ((related, output, tables),) = pulse_groups(pin_group(text, CELL, "GATE"))
    assert (related, output, sorted(tables)) == ("GATE", "Q", ["fall_constraint", "rise_constraint"])
    for kind, level, values in (("rise_constraint", "high", HIGH), ("fall_constraint", "low", LOW)):
        table = tables[kind]
        assert table.startswith(f'{kind} ("catra_dlxtp_1_GATE_{level}_min_pulse_width")')
        assert one_row(table, "index_1") == pytest.approx([slew / 1e-9 for slew in WIDTH_SLEWS], abs=1e-7)
        assert one_row(table, "values") == pytest.approx([value / 1e-9 for value in values], abs=1e-7)
        template = braced(text, text.index(f'lu_table_template ("catra_dlxtp_1_GATE_{level}_min_pulse_width")'))
        assert "variable_1 : related_pin_transition;" in template
        assert "variable_2" not in template and "index_2" not in template
        assert one_row(template, "index_1") == pytest.approx([slew / 1e-9 for slew in WIDTH_SLEWS], abs=1e-7)

    # the D table misses its held-out bound, so neither it nor its template is written
    assert pulse_groups(pin_group(text, CELL, "D")) == []
    assert "D_high_min_pulse_width" not in text


def test_scalar_width_is_its_greatest_value_with_no_template():
    text = pulse_library([pulse("high", HIGH), pulse("low", FLAT, scalar=True)])
    ((_, _, tables),) = pulse_groups(pin_group(text, CELL, "GATE"))
    assert tables["fall_constraint"].startswith('fall_constraint ("scalar")')
    assert "index_1" not in tables["fall_constraint"]
    assert one_row(tables["fall_constraint"], "values") == pytest.approx([0.303], abs=1e-7)
    assert "catra_dlxtp_1_GATE_low_min_pulse_width" not in text
    assert "catra_dlxtp_1_GATE_high_min_pulse_width" in text


def test_width_heldout_just_past_the_bound_leaves_its_table_out():
    text = pulse_library([pulse("high", HIGH, error=HELDOUT_BOUND + 0.01e-12), pulse("low", LOW, error=HELDOUT_BOUND)])
    ((_, _, tables),) = pulse_groups(pin_group(text, CELL, "GATE"))
    assert sorted(tables) == ["fall_constraint"]


def test_a_pin_without_a_kept_width_has_no_width_group():
    void = dataclasses.replace(pulse("high", HIGH), values=None, heldout=None, void=["no bracket at 10.0 ps"])
    text = pulse_library([void])
    assert pulse_groups(pin_group(text, CELL, "GATE")) == []
    assert "min_pulse_width" not in text[text.index('library ("catra_tt")'):]


@pytest.mark.parametrize("spread, kept", [(HELDOUT_BOUND, True), (HELDOUT_BOUND + 0.01e-12, False)])
def test_scalar_spread_just_past_the_bound_fails(spread, kept):
    table = pulse("low", [300e-12, 300e-12 + spread, 301e-12, 300.5e-12], scalar=True)
    if kept:
        assert "scalar" in pulse_library([table])
    else:
        with pytest.raises(liberty.LibertyError, match="a scalar whose values spread 3.01 ps"):
            pulse_library([table])


@pytest.mark.parametrize("table, message", [
    (pulse("middle", HIGH), "neither high nor low"),
    (dataclasses.replace(pulse("high", HIGH), slews=WIDTH_SLEWS[::-1]), "not positive and increasing"),
    (dataclasses.replace(pulse("high", HIGH), slews=[0.0] + WIDTH_SLEWS[1:]), "not positive and increasing"),
    (pulse("high", HIGH[:3]), "3 values do not fit 4 slews"),
    (pulse("high", HIGH, pin="Q"), "is not one on an input"),
    (pulse("high", HIGH, output="D"), "is not one on an input"),
])
def test_garbled_kept_width_fails(table, message):
    with pytest.raises(ValueError, match=message):
        pulse_library([table])


def test_second_kept_table_of_one_pulse_fails():
    with pytest.raises(liberty.LibertyError, match="a second kept table of the same pulse"):
        pulse_library([pulse("high", HIGH), pulse("high", LOW)])


def test_opensta_and_yosys_read_the_width_tables_without_warning(tmp_path):
    assert_opensta_and_yosys_read(tmp_path, pulse_library([pulse("high", HIGH), pulse("low", FLAT, scalar=True)]))


def test_opensta_checks_a_high_pulse_by_rise_constraint_and_a_low_one_by_fall_constraint(tmp_path):
    # OpenSTA 3.1.0 takes no min_pulse_width group of a cell that has no setup or hold group, with the kit's Liberty as
    # with ours, so the latch keeps its setup and hold tables here
    pulses = [pulse("high", HIGH), pulse("low", FLAT, scalar=True)]
    catra = liberty.write(tmp_path / "catra_tt.lib", pulse_library(pulses, latch_constraints()))
    slew = 0.3                                          # ns, in the inner interval from 180 to 700 ps
    script = tmp_path / "widths.tcl"
    script.write_text(f"set catra_library {catra}\nset design {CASES / 'sta_widths.v'}\nset clk_slew {slew}\n"
                      f"source {CASES / 'sta_widths.tcl'}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    required = dict(re.findall(r"^latch/GATE \((high|low)\)\s+(-?\d+\.\d+)\s", output, re.M))
    assert sorted(required) == ["high", "low"], output
    assert float(required["high"]) == pytest.approx(np.interp(slew * 1e-9, WIDTH_SLEWS, HIGH) / 1e-9, abs=2e-6)
    assert float(required["low"]) == pytest.approx(0.303, abs=2e-6)


def test_width_checks_are_table_extremes_and_middle_slew():
    block = specify_block([], [], [pulse("high", HIGH), pulse("low", LOW)])
    assert "        $width(posedge GATE, 0.1810:0.2900:0.4700);" in block, block
    assert "        $width(negedge GATE, 0.1500:0.2360:0.3900);" in block, block


@pytest.mark.parametrize("values", [[290e-12, 181e-12, 470e-12, 205e-12], [205e-12, 470e-12, 181e-12, 290e-12]])
def test_width_limits_take_least_and_greatest_in_either_order(values):
    block = specify_block([], [], [pulse("high", values)])
    assert f"$width(posedge GATE, 0.1810:{values[2] / 1e-9:.4f}:0.4700);" in block, block


def test_scalar_width_check_is_the_one_value_the_liberty_holds():
    block = specify_block([], [], [pulse("low", FLAT, scalar=True)])
    assert "$width(negedge GATE, 0.3030:0.3030:0.3030);" in block, block


def test_left_out_width_has_no_check():
    block = specify_block([], [], [pulse("high", HIGH, error=HELDOUT_BOUND + 0.01e-12), pulse("low", LOW)])
    assert "posedge GATE" not in block and "$width(negedge GATE, " in block, block


def test_slang_and_icarus_read_the_width_checks_of_a_view(tmp_path):
    functional = ("`timescale 1ns / 1ps\nmodule sky130_fd_sc_hd__dlxtp_1 (Q, D, GATE);\n    output Q;\n    input D;\n"
                  "    input GATE;\n    buf b (Q, D);\nendmodule\n")
    path = tmp_path / "sky130_fd_sc_hd__dlxtp_1.v"
    path.write_text(timing_view(functional, measured().arcs, latch_constraints(),
                                [pulse("high", HIGH), pulse("low", FLAT, scalar=True)]))
    assert path.read_text().count("$width(") == 2
    assert_slang_and_icarus_read(path, tmp_path)
