import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from catra import liberty
from catra.functions import ClockGateFunction, LatchFunction, derive
from catra.kit import CORNERS, Kit, parse_liberty_header
from catra.records import (ArcTables, CellTables, CellView, HeldoutReport, KitHeader, MaxCapacitance, PinCapacitance,
                           RecordError, RefinementSummary, RunShare, ScanRecord)
from catra.verilog import specify_block, timing_view
from catra.vericell import model_from_view

from conftest import TEST_ORIGIN

FIXTURES = Path(__file__).parent / "fixtures"
SLEWS = [10e-12, 100e-12, 1500e-12]
LOADS = [0.5e-15, 10e-15, 150e-15]
CELL = "sky130_fd_sc_hd__dlxtp_1"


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


def measured(failed=(), arcs=None):
    caps = PinCapacitance(capacitance=1.33e-15, rise_capacitance=1.34e-15, fall_capacitance=1.32e-15, states=[])
    return CellTables(cell=CELL, corner="tt", inputs=["D", "GATE"], outputs=["Q"],
                      capacitance={"D": caps, "GATE": caps},
                      max_capacitance={"Q": MaxCapacitance(max_capacitance=142e-15, slew=1.5e-9, loads=[], slews=[])},
                      arcs=arcs or [arc("D", "Q", "combinational", "positive_unate", failed=failed),
                                    arc("GATE", "Q", "rising_edge", "non_unate")],
                      read_by=TEST_ORIGIN, simulated_by=[RunShare(TEST_ORIGIN, 1)])


VIEW = CellView(name=CELL, ports=["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"],
                directions={"D": "input", "GATE": "input", "Q": "output"}, power_pins=["VGND", "VNB", "VPB", "VPWR"],
                width=6.44, height=2.72, area=15.0144, paths=[], checks=[])
FUNCTION = LatchFunction(state="IQ", enable="GATE", data_in="D", outputs={"Q": "IQ"})


def kit_header():
    return KitHeader.from_kit(parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text()))


def library(failed=(), cell=None):
    return liberty.library_text("catra_tt", CORNERS["tt"], kit_header(), [cell or measured(failed)], {CELL: VIEW},
                                {CELL: FUNCTION})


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


def test_opensta_and_yosys_read_it_without_warning(tmp_path):
    path = liberty.write(tmp_path / "catra_tt.lib", library())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"warning|error", result.stdout + result.stderr, re.I), result.stdout + result.stderr
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert result.returncode == 0 and "Warning" not in result.stdout + result.stderr, result.stdout + result.stderr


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
        liberty.library_text("catra_tt", CORNERS["tt"], kit_header(), [], {}, {})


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
    gate_cell = "sky130_fd_sc_hd__dlclkp_4"
    enabled = dataclasses.replace(arc("CLK", "GCLK", "combinational", "positive_unate", when="GATE"), cell=gate_cell)
    disabled = dataclasses.replace(arc("CLK", "GCLK", "combinational", "positive_unate", when="!GATE"), cell=gate_cell)
    disabled.values = {name: values for name, values in disabled.values.items() if "fall" in name}
    caps = measured().capacitance["D"]
    cell = CellTables(cell=gate_cell, corner="tt", inputs=["CLK", "GATE"], outputs=["GCLK"],
                      capacitance={"CLK": caps, "GATE": caps},
                      max_capacitance={"GCLK": MaxCapacitance(max_capacitance=500e-15, slew=1.5e-9, loads=[], slews=[])},
                      arcs=[disabled, enabled], read_by=TEST_ORIGIN, simulated_by=[])
    view = dataclasses.replace(VIEW, name=gate_cell, ports=["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"],
                               directions={"CLK": "input", "GATE": "input", "GCLK": "output"})
    function = ClockGateFunction(kind="latch_posedge", clock="CLK", enable="GATE", test=None, output="GCLK",
                                 internal="M0", statetable_inputs=["CLK", "GATE"],
                                 statetable="L L : - : L, L H : - : H, H - : - : N", state_function="CLK & M0")
    return liberty.library_text("catra_tt", CORNERS["tt"], kit_header(), [cell], {gate_cell: view},
                                {gate_cell: function})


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
