import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from catra import liberty
from catra.kit import parse_liberty_header
from catra.verilog import specify_block, timing_view

FIXTURES = Path(__file__).parent / "fixtures"
SLEWS = [10e-12, 100e-12, 1500e-12]
LOADS = [0.5e-15, 10e-15, 150e-15]


def table(offset):
    # every entry differs, so a transposed or shifted table shows
    return [[offset + 1e-12 * (100 * row + 7 * column + row * column) for column in range(3)] for row in range(3)]


def arc(pin, output, timing_type, sense, when=None, failed=()):
    values = {"cell_rise": table(200e-12), "rise_transition": table(20e-12), "cell_fall": table(150e-12),
              "fall_transition": table(15e-12)}
    heldout = {name: {"ok": name not in failed, "worst_error": 0.0, "bound": 2e-12} for name in values}
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "pin": pin, "output": output, "timing_type": timing_type,
            "timing_sense": sense, "data": "D" if timing_type == "rising_edge" else None, "when": when,
            "slews": SLEWS, "loads": LOADS, "values": values, "heldout": heldout}


def measured(failed=()):
    caps = {"capacitance": 1.33e-15, "rise_capacitance": 1.34e-15, "fall_capacitance": 1.32e-15}
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "inputs": ["D", "GATE"], "outputs": ["Q"],
            "capacitance": {"D": caps, "GATE": caps}, "max_capacitance": {"Q": {"max_capacitance": 142e-15}},
            "arcs": [arc("D", "Q", "combinational", "positive_unate", failed=failed),
                     arc("GATE", "Q", "rising_edge", "non_unate")]}


VIEW = {"area": 15.0144, "ports": ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]}
FUNCTIONS = {"latch": {"state": "IQ", "enable": "GATE", "data_in": "D"},
             "pin_attributes": {"GATE": [("clock", "true")], "D": [("clock", "false")], "Q": [("function", '"IQ"')]}}


def library(failed=()):
    header = parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text())
    return liberty.library_text("catra_tt", {"name": "tt", "vdd": 1.8}, header, [measured(failed)],
                                {"sky130_fd_sc_hd__dlxtp_1": VIEW}, {"sky130_fd_sc_hd__dlxtp_1": FUNCTIONS})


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


# GARBLED INPUT

def test_missing_stage_output_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        liberty.load_json(tmp_path / "sky130_fd_sc_hd__dlxtp_1.json")


def test_no_cell_fails():
    header = parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text())
    with pytest.raises(liberty.LibertyError):
        liberty.library_text("catra_tt", {"name": "tt", "vdd": 1.8}, header, [], {}, {})


def test_missing_threshold_fails():
    header = parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text())
    del header["slew_upper_threshold_pct_rise"]
    with pytest.raises(KeyError):
        liberty.library_text("catra_tt", {"name": "tt", "vdd": 1.8}, header, [measured()],
                             {"sky130_fd_sc_hd__dlxtp_1": VIEW}, {"sky130_fd_sc_hd__dlxtp_1": FUNCTIONS})


# VERILOG SPECIFY

def test_specify_delays_are_table_extremes_and_middle():
    block = specify_block(measured()["arcs"])
    rise = np.array(table(200e-12))
    fall = np.array(table(150e-12))
    expected = (f"(D +=> Q) = ({rise.min() / 1e-9:.4f}:{rise[1, 1] / 1e-9:.4f}:{rise.max() / 1e-9:.4f}, "
                f"{fall.min() / 1e-9:.4f}:{fall[1, 1] / 1e-9:.4f}:{fall.max() / 1e-9:.4f});")
    assert expected in block
    assert "(posedge GATE => (Q +: D)) = (" in block


def test_specify_leaves_out_an_arc_whose_delay_table_missed():
    records = measured(failed=("cell_rise",))["arcs"]
    assert "(D +=> Q)" not in specify_block(records)


def test_timing_view_compiles(tmp_path):
    functional = ("`timescale 1ns / 1ps\nmodule sky130_fd_sc_hd__dlxtp_1 (Q, D, GATE);\n    output Q;\n    input D;\n"
                  "    input GATE;\n    buf b (Q, D);\nendmodule\n")
    path = tmp_path / "cell.v"
    path.write_text(timing_view(functional, measured()["arcs"]))
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "a.out"), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_timing_view_needs_one_module():
    with pytest.raises(ValueError):
        timing_view("module a; endmodule\nmodule b; endmodule\n", measured()["arcs"])
