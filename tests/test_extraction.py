import re
from types import SimpleNamespace

import pytest

from catra import cli, extraction, switchlevel
from catra.extraction import ExtractionError, Netlist, Row
from catra.comparison import ComparisonError
from catra.records import RecordError

from conftest import CASES, FIXTURES, TEST_ORIGIN

PS = 1e-12
CELL = "sky130_fd_sc_hd__dlxtp_1"
EXTRACTED = FIXTURES / "extraction_dlxtp_1.spice"
REFERENCE = CASES / "extraction_reference.csv"


def edited(tmp_path, text):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    return extraction.read_netlist(path, CELL)


def plain(sample_views):
    return extraction.read_netlist(sample_views / f"{CELL}.spice", CELL)


def state_nets(sample_views):
    return switchlevel.load(sample_views, CELL).state_nets


# EXTRACTED NETLIST

def test_a_missing_extracted_netlist_fails_in_one_line(tmp_path, capsys):
    assert cli.main(["extraction", "--extracted", str(tmp_path), CELL]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert f"{tmp_path / CELL}.spice does not exist; run `signoff extract signoff/ci.toml {CELL}` first" in error


def test_the_extracted_case_agrees_with_the_plain_view(sample_views):
    extracted = extraction.read_netlist(EXTRACTED, CELL)
    extraction.check_ports(plain(sample_views), extracted, ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"])
    names = extraction.state_names(CELL, state_nets(sample_views), plain(sample_views), extracted)
    assert names == {"a_560_47#": "a_560_47", "a_713_21#": "a_713_21"}


def test_a_port_order_mismatch_fails(tmp_path, sample_views):
    text = EXTRACTED.read_text().replace(f".subckt {CELL} D GATE ", f".subckt {CELL} GATE D ")
    with pytest.raises(ExtractionError, match="has the ports GATE D VGND VNB VPB VPWR Q, where the cell's view has "
                                              "D GATE VGND"):
        extraction.check_ports(plain(sample_views), edited(tmp_path, text), plain(sample_views).ports)


def test_a_state_net_missing_from_the_extracted_netlist_fails(tmp_path, sample_views):
    text = re.sub(r"\ba_713_21\b", "a_713_99", EXTRACTED.read_text())
    with pytest.raises(ExtractionError, match="the state net a_713_21# is not in .*so no .nodeset could pick"):
        extraction.state_names(CELL, state_nets(sample_views), plain(sample_views), edited(tmp_path, text))


def test_a_state_net_on_other_devices_fails(tmp_path, sample_views):
    # X7 is the inverter whose gate is the latch node a_560_47
    text = EXTRACTED.read_text().replace("X7 VGND a_560_47 a_713_21", "X7 VGND a_27_47 a_713_21")
    with pytest.raises(ExtractionError, match="a_560_47# meets 2 gates and 4 channel ends in .* but a_560_47 meets 1 "
                                              "and 4"):
        extraction.state_names(CELL, state_nets(sample_views), plain(sample_views), edited(tmp_path, text))


def test_an_unknown_element_fails(tmp_path):
    with pytest.raises(ExtractionError, match="unsupported element L1"):
        edited(tmp_path, EXTRACTED.read_text().replace("Cw0 D VGND", "L1 D VGND"))


def test_a_flattened_instance_net_is_found_by_its_underscore_name():
    extracted = Netlist(EXTRACTED, [], {"x1_n": 1, "a_5_7": 1}, {})
    assert extraction.extracted_name("x1/n", extracted) == "x1_n"
    assert extraction.extracted_name("a_5_7#", extracted) == "a_5_7"
    assert extraction.extracted_name("x2/n", extracted) is None


def test_the_renamed_storage_gives_the_extracted_names():
    storage = SimpleNamespace(nets=["a#", "b#"], values=lambda situation: {"a#": "1", "b#": "0"})
    renamed = extraction.RenamedStorage(storage, {"a#": "a", "b#": "b"})
    assert renamed.nets == ["a", "b"]
    assert renamed.values(None) == {"a": "1", "b": "0"}


# KIT VALUES

def group(cell_rise=100.0):
    values = {"cell_rise": cell_rise, "cell_fall": 80.0, "rise_transition": 20.0, "fall_transition": 10.0}
    return SimpleNamespace(cell="cell_a", pin="GATE", output="Q", when=None,
                           values={name: [[value * PS]] for name, value in values.items()})


def test_the_kit_values_are_read_at_our_grid_point():
    found = extraction.kit_values(REFERENCE, group(), [(0, 0)])
    assert found[("cell_fall", 0, 0)] == pytest.approx(120.5 * PS)
    assert len(found) == 4


# own_ps 100 agrees with a table value within 5e-6 of it plus 1e-4 ps, 0.0006 ps here
@pytest.mark.parametrize("table, agrees", [(100.00055, True), (100.00065, False), (99.99945, True),
                                           (99.99935, False)])
def test_own_ps_must_be_our_table_value(table, agrees):
    if agrees:
        extraction.kit_values(REFERENCE, group(table), [(0, 0)])
    else:
        with pytest.raises(ExtractionError, match="gives own_ps 100.0 for GATE-Q cell_rise at 0 0.*not made from "
                                                  "these tables"):
            extraction.kit_values(REFERENCE, group(table), [(0, 0)])


def test_a_garbled_kit_value_fails(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text(REFERENCE.read_text().replace(",0 0,80,120.5", ",0 0,80,1x0"))
    with pytest.raises(ComparisonError, match="line 3 .* has a value that is not a number"):
        extraction.kit_values(path, group(), [(0, 0)])


def test_a_missing_column_fails(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text(REFERENCE.read_text().replace("kit_ps", "kit"))
    with pytest.raises(ComparisonError, match="does not start with the columns"):
        extraction.kit_values(path, group(), [(0, 0)])


def test_a_repeated_kit_row_fails(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text(REFERENCE.read_text() + "cell_a,GATE-Q,rising_edge,cell_rise,0 0,100,151\n")
    with pytest.raises(ExtractionError, match="gives GATE-Q cell_rise at 0 0 a second time"):
        extraction.kit_values(path, group(), [(0, 0)])


def test_a_missing_kit_row_fails():
    with pytest.raises(ExtractionError, match="has no row of cell_a GATE-Q for cell_rise 1 1, cell_fall 1 1"):
        extraction.kit_values(REFERENCE, group(), [(0, 0), (1, 1)])


def test_a_missing_reference_table_fails(tmp_path):
    with pytest.raises(RecordError, match="does not exist; run `signoff run signoff/ci.toml` first"):
        extraction.kit_values(tmp_path / "reference.tt.csv", group(), [(0, 0)])


# REPORT

class Record:
    read_by = TEST_ORIGIN


def text(rows):
    return extraction.markdown(rows, CELL, "GATE-Q", {"a#": "a"}, Record(), [TEST_ORIGIN.describe()],
                               "build/extracted/x.spice", "reference.tt.csv", "python -m catra extraction")


def test_the_percentage_by_hand():
    # (247 - 200) / 200 = 23.5%
    row = Row("10.0 ps, 0.50 fF", "cell_fall", 200 * PS, 200 * PS, 247 * PS, 240 * PS)
    assert "| 10.0 ps, 0.50 fF | cell_fall | 200.00 | 247.00 | 240.00 | +23.5 |" in text([row])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_and_greatest_change_in_either_order(order):
    rows = [Row("point A", "cell_rise", 100.2 * PS, 100 * PS, 110 * PS, 120 * PS),
            Row("point B", "cell_fall", 100 * PS, 100 * PS, 130 * PS, 125 * PS)]
    found = text([rows[index] for index in order])
    assert "lies between +10.0% (cell_rise at point A) and +30.0% (cell_fall at point B)" in found
    assert "differs from the stored table by at most 0.200 ps (cell_rise at point A)" in found
    # plain errors 20/120 and 25/125, extracted 10/120 and 5/125, so medians of 18.3% and 6.2%
    assert "median error against the kit is 18.3% on the plain netlist and 6.2% on the extracted one" in found


def test_nothing_measured_is_an_error():
    with pytest.raises(ExtractionError, match="no grid point was measured"):
        text([])
