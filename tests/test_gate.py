import dataclasses

import pytest

from catra import gate
from catra.records import CellTables, RecordError, from_json, to_json

from conftest import TEST_ORIGIN

PS = 1e-12
CELL = "sky130_fd_sc_hd__dlxtp_1"


def record_data(heldout_error=1 * PS, heldout_bound=2 * PS, change=0.1 * PS, limited=()):
    """A characterised cell in its JSON form, as catra characterise writes it."""
    report = {"worst_error": heldout_error, "worst_point": [10e-12, 1e-15], "bound": heldout_bound,
              "ok": heldout_error <= heldout_bound, "points": []}
    arc = {"cell": CELL, "pin": "D", "output": "Q", "timing_type": "combinational", "timing_sense": "positive_unate",
           "data": None, "when": None, "sides": {}, "scan": {"corners": [], "rows": []}, "slews": [1, 2],
           "loads": [1, 2], "values": {"cell_rise": [[0, 0], [0, 0]]}, "heldout": {"cell_rise": report},
           "convergence": {"rise delay at the fast corner": change},
           "refinement": {"rounds": 1, "fit_points": 4, "midpoints": 1, "limited": list(limited)}}
    origin = to_json(TEST_ORIGIN)
    return {"cell": CELL, "corner": "tt", "inputs": ["D", "GATE"], "outputs": ["Q"], "capacitance": {},
            "max_capacitance": {}, "arcs": [arc], "read_by": origin, "simulated_by": [{"origin": origin, "points": 4}]}


def record(**settings):
    return from_json(CellTables, record_data(**settings))


def limited_cell(error, measured):
    return {"axis": "slew", "midpoint": [100e-12, 10e-15], "slew_interval": [50e-12, 150e-12],
            "load_interval": [5e-15, 15e-15], "errors": {"cell_rise": error}, "measured": {"cell_rise": measured},
            "bounds": {"cell_rise": max(0.03 * measured, 1 * PS)}}


# HELD-OUT

def test_heldout_just_past_its_bound_is_a_miss():
    assert gate.misses([record(heldout_error=2.001 * PS)])
    assert not gate.misses([record(heldout_error=1.999 * PS)])


def test_missing_heldout_report_fails():
    broken = record_data()
    del broken["arcs"][0]["heldout"]["cell_rise"]
    with pytest.raises(ValueError, match="no held-out report"):
        gate.misses([from_json(CellTables, broken)])


# STEP CONVERGENCE

def test_convergence_just_past_the_limit_is_a_miss():
    assert gate.misses([record(change=0.2001 * PS)])
    assert not gate.misses([record(change=0.1999 * PS)])


def test_convergence_worst_found_in_either_order():
    for changes in ({"a": 0.05 * PS, "b": 0.25 * PS}, {"b": 0.25 * PS, "a": 0.05 * PS}):
        one = record_data()
        one["arcs"][0]["convergence"] = changes
        lines = gate.misses([from_json(CellTables, one)])
        assert len(lines) == 1 and " b:" in lines[0]


def test_no_convergence_comparison_fails():
    broken = record_data()
    broken["arcs"][0]["convergence"] = {}
    with pytest.raises(ValueError, match="no step-halving"):
        gate.misses([from_json(CellTables, broken)])


# CELLS LEFT AT THE POINT LIMIT

def test_limited_cell_past_the_heldout_bound_is_a_miss():
    # 5% of 400 ps is 20 ps
    assert gate.misses([record(limited=[limited_cell(20.1 * PS, 400 * PS)])])
    assert not gate.misses([record(limited=[limited_cell(19.9 * PS, 400 * PS)])])


def test_limited_cell_uses_the_floor_on_small_values():
    assert gate.misses([record(limited=[limited_cell(2.01 * PS, 20 * PS)])])
    assert not gate.misses([record(limited=[limited_cell(1.99 * PS, 20 * PS)])])


def test_limited_cell_without_its_measured_value_fails():
    cell = limited_cell(1 * PS, 100 * PS)
    del cell["measured"]
    with pytest.raises(RecordError, match="missing field measured"):
        record(limited=[cell])


def test_summary_names_when_groups():
    one = record()
    two = dataclasses.replace(one, arcs=[dataclasses.replace(one.arcs[0], when="!GATE")])
    assert "when !GATE" in gate.summary([two])[0]
    assert "when" not in gate.summary([one])[0]


def test_summary_says_what_its_figures_are():
    (line,) = gate.summary([record(heldout_error=1.25 * PS, change=0.125 * PS)])
    assert line == (f"{CELL} D->Q 2x2, worst held-out error: cell_rise 1.25 ps (bound 2.00 ps); "
                    "step halving moved 0.125 ps at most")
