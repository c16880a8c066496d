import types
from pathlib import Path

import pytest

from catra import flow

LATCH = "sky130_fd_sc_hd__dlxtp_1"
CI_LIST = Path(__file__).parent.parent / ".ci" / "constraint-tables"


def checks(*names):
    return [types.SimpleNamespace(name=name) for name in names]


def write(tmp_path, text):
    path = tmp_path / "tables"
    path.write_text(text)
    return path


def test_the_list_chooses_the_tables_it_names(tmp_path):
    listed = flow.read_table_list(write(tmp_path, f"# the CI tables\n{LATCH} D_fall_setup_falling  # one\n\n"))
    chosen = flow.chosen_checks(LATCH, checks("D_rise_setup_falling", "D_fall_setup_falling"), listed)
    assert [check.name for check in chosen] == ["D_fall_setup_falling"]
    assert flow.chosen_checks("sky130_fd_sc_hd__dlclkp_4", checks("GATE_rise_setup_rising"), listed) == []


def test_an_unknown_table_name_fails_in_one_line(tmp_path):
    listed = flow.read_table_list(write(tmp_path, f"{LATCH} D_fall_setup_rising\n"))
    with pytest.raises(ValueError) as caught:
        flow.chosen_checks(LATCH, checks("D_fall_setup_falling"), listed)
    assert "\n" not in str(caught.value)
    assert "names D_fall_setup_rising for sky130_fd_sc_hd__dlxtp_1, which has the tables D_fall_setup_falling" in (
        str(caught.value))


@pytest.mark.parametrize("text, words", [(f"{LATCH}\n", "line 1 is not a cell and a table name"),
                                         (f"{LATCH} a b\n", "line 1 is not a cell and a table name"),
                                         (f"{LATCH} a\n{LATCH} a\n", "line 2 names")])
def test_a_garbled_list_fails(tmp_path, text, words):
    with pytest.raises(ValueError, match=words):
        flow.read_table_list(write(tmp_path, text))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        flow.read_table_list(tmp_path / "absent")


def test_a_list_naming_a_cell_outside_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "corner_models", lambda corner, kit: None)
    with pytest.raises(ValueError, match="names sky130_fd_sc_hd__dlclkp_4, which this run does not characterise"):
        flow.characterise([LATCH], "tt", tmp_path, tmp_path, table_list=write(
            tmp_path, "sky130_fd_sc_hd__dlclkp_4 GATE_rise_setup_rising\n"))


def test_the_ci_list_names_the_sample_cells_only():
    listed = flow.read_table_list(CI_LIST)
    assert set(listed) == {LATCH, "sky130_fd_sc_hd__dlclkp_4"}
