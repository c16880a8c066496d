import copy

import pytest

from catra import gate

PS = 1e-12


def record(heldout_error=1 * PS, heldout_bound=2 * PS, change=0.1 * PS, limited=()):
    report = {"worst_error": heldout_error, "worst_point": [10e-12, 1e-15], "bound": heldout_bound,
              "ok": heldout_error <= heldout_bound, "points": []}
    arc = {"pin": "D", "output": "Q", "when": None, "slews": [1, 2], "loads": [1, 2],
           "values": {"cell_rise": [[0, 0], [0, 0]]}, "heldout": {"cell_rise": report},
           "convergence": {"rise delay at the fast corner": change}, "refinement": {"limited": list(limited)}}
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "arcs": [arc]}


def limited_cell(error, measured):
    return {"midpoint": [100e-12, 10e-15], "errors": {"cell_rise": error}, "measured": {"cell_rise": measured},
            "bounds": {"cell_rise": max(0.03 * measured, 1 * PS)}}


# HELD-OUT

def test_heldout_just_past_its_bound_is_a_miss():
    assert gate.misses([record(heldout_error=2.001 * PS)])
    assert not gate.misses([record(heldout_error=1.999 * PS)])


def test_missing_heldout_report_fails():
    broken = record()
    del broken["arcs"][0]["heldout"]["cell_rise"]
    with pytest.raises(ValueError, match="no held-out report"):
        gate.misses([broken])


# STEP CONVERGENCE

def test_convergence_just_past_the_limit_is_a_miss():
    assert gate.misses([record(change=0.2001 * PS)])
    assert not gate.misses([record(change=0.1999 * PS)])


def test_convergence_worst_found_in_either_order():
    for changes in ({"a": 0.05 * PS, "b": 0.25 * PS}, {"b": 0.25 * PS, "a": 0.05 * PS}):
        one = record()
        one["arcs"][0]["convergence"] = changes
        lines = gate.misses([one])
        assert len(lines) == 1 and " b:" in lines[0]


def test_no_convergence_comparison_fails():
    broken = record()
    broken["arcs"][0]["convergence"] = {}
    with pytest.raises(ValueError, match="no step-halving"):
        gate.misses([broken])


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
    with pytest.raises(KeyError):
        gate.misses([record(limited=[cell])])


def test_summary_names_when_groups():
    one = record()
    two = copy.deepcopy(one)
    two["arcs"][0]["when"] = "!GATE"
    assert "when !GATE" in gate.summary([two])[0]
    assert "when" not in gate.summary([one])[0]
