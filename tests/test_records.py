import dataclasses
import json
from pathlib import Path

import pytest

from catra.kit import Kit, parse_liberty_header, write_views
from catra.records import (CellTables, CellView, DeclaredCheck, DeclaredPath, HeldoutPoint, KitHeader, RecordError,
                           RunOrigin, from_json, load, save, to_json)

from conftest import TEST_ORIGIN

FIXTURES = Path(__file__).parent / "fixtures"


# JSON CODEC

def test_round_trip_keeps_types(tmp_path):
    point = HeldoutPoint(point=(1e-11, 5e-16), table_value=1.0, measured=2.0, error=1.0, bound=2e-12, ok=True)
    path = save(point, tmp_path / "point.json")
    again = load(HeldoutPoint, path, "catra characterise")
    assert again == point and isinstance(again.point, tuple)


@pytest.mark.parametrize("change, message", [
    ({"ok": "yes"}, "expected bool"),
    ({"error": "1 ps"}, "expected a number"),
    ({"error": True}, "expected a number"),
    ({"point": [1e-11]}, "expected 2 values"),
    ({"margin": 1.0}, "unknown fields margin"),
])
def test_garbled_field_fails(change, message):
    data = {"point": [1e-11, 5e-16], "table_value": 1.0, "measured": 2.0, "error": 1.0, "bound": 2e-12, "ok": True}
    with pytest.raises(RecordError, match=message):
        from_json(HeldoutPoint, dict(data, **change))


def test_missing_field_fails():
    with pytest.raises(RecordError, match="missing field bound"):
        from_json(HeldoutPoint, {"point": [1e-11, 5e-16], "table_value": 1.0, "measured": 2.0, "error": 1.0,
                                 "ok": True})


def test_missing_file_names_the_stage(tmp_path):
    with pytest.raises(RecordError, match="run `catra characterise --corner tt nokit_cell` first"):
        CellTables.load(tmp_path, "tt", "nokit_cell")


def test_file_that_is_not_json_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "cell.json").write_text('{"cell": ')
    with pytest.raises(RecordError, match="is not JSON"):
        CellTables.load(tmp_path, "tt", "cell")


def test_origins_are_equal_by_value():
    assert from_json(RunOrigin, to_json(TEST_ORIGIN)) == TEST_ORIGIN
    assert len({TEST_ORIGIN, dataclasses.replace(TEST_ORIGIN)}) == 1


# KIT HEADER

def test_kit_header_thresholds_and_max_transition():
    header = KitHeader.from_kit(parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text()))
    thresholds = header.thresholds
    assert thresholds.input == {"rise": 0.5, "fall": 0.5} and thresholds.output == {"rise": 0.5, "fall": 0.5}
    assert thresholds.slew == {"rise": (0.2, 0.8), "fall": (0.2, 0.8)} and thresholds.derate == 1.0
    assert header.max_transition == pytest.approx(1.5e-9, rel=1e-12, abs=0)
    assert header.operating_conditions.voltage == 1.8


def test_kit_header_with_another_time_unit_fails():
    attributes = parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text())
    attributes["time_unit"] = "1us"
    with pytest.raises(RecordError, match="unsupported time_unit"):
        KitHeader.from_kit(attributes).max_transition


def test_kit_header_with_a_word_for_a_number_fails():
    attributes = parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text())
    attributes["default_max_transition"] = "long"
    with pytest.raises(RecordError, match="default_max_transition is not a number"):
        KitHeader.from_kit(attributes)


# CELL VIEWS

def test_cell_view_splits_paths_and_checks(tmp_path):
    write_views(Kit(), ["dlxtp_1"], "tt", tmp_path)
    view = CellView.load(tmp_path / "sky130_fd_sc_hd__dlxtp_1.json")
    assert view.paths == [DeclaredPath("D", "Q", sense="positive"),
                          DeclaredPath("GATE", "Q", edge="posedge", sense="positive", data="D")]
    assert {check.kind for check in view.checks} == {"setuphold", "width"}
    assert DeclaredCheck(kind="width", pin="GATE", pin_edge="posedge", condition="awake") in view.checks
    assert view.area == pytest.approx(view.width * view.height, rel=1e-6)


def test_cell_view_with_a_garbled_entry_fails(tmp_path):
    write_views(Kit(), ["dlxtp_1"], "tt", tmp_path)
    path = tmp_path / "sky130_fd_sc_hd__dlxtp_1.json"
    data = json.loads(path.read_text())
    del data["declared"][0]["from"]
    path.write_text(json.dumps(data))
    with pytest.raises(RecordError, match="source: expected str"):
        CellView.load(path)


def test_kit_header_without_operating_voltage_fails():
    attributes = parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text())
    del attributes["operating_conditions"]["voltage"]
    with pytest.raises(RecordError, match="operating_conditions lacks voltage"):
        KitHeader.from_kit(attributes)


@pytest.mark.parametrize("kind", [CellView, KitHeader])
def test_view_that_is_not_json_fails(tmp_path, kind):
    path = tmp_path / "view.json"
    path.write_text('{"name": ')
    with pytest.raises(RecordError, match="is not JSON"):
        kind.load(path)
