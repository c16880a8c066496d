from pathlib import Path

import pytest

from catra import arcs, capacitance, ngspice, stimulus, vericell
from catra.stimulus import Planner

from conftest import TEST_ORIGIN

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FF = 1e-15


@pytest.fixture(scope="module")
def cap_planner():
    return Planner(vericell.load(CASES / "flow_cap.v"))


# A KNOWN CAPACITOR AGAINST THE CHARGE MEASUREMENT

@pytest.mark.ngspice
@pytest.mark.parametrize("cell, farads", [("flow_cap", 5 * FF), ("flow_cap10", 10 * FF)])
def test_known_capacitor(tmp_path, flow_setting, cap_planner, cell, farads):
    setting = flow_setting(cell, CASES / "flow_cap.spice")
    points = capacitance.pin_points(setting, cap_planner, "A", 100 * PS, 1 * FF)
    # one settled transient for each edge: the rise from A low, the fall from A high
    assert [[event["pin_edge"] for event in point["events"]] for point in points] == [["rise"], ["fall"]]
    assert [point["sources"][0][1].split()[1] for point in points] == ["0", "1.8"]

    deck, measure, salt = capacitance.charge_request(setting, "capacitance", points)
    found = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points
    edges = [event for events in found for event in events]
    rise = [event["capacitance"] for event in edges if event["pin_edge"] == "rise"]
    fall = [event["capacitance"] for event in edges if event["pin_edge"] == "fall"]
    summary = capacitance.summarise(rise, fall, edges)

    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert getattr(summary, name) == pytest.approx(farads, rel=0.01, abs=0), f"{cell} {name}: {getattr(summary, name) / FF:.4f} fF"


@pytest.mark.ngspice
def test_capacitance_flow_gathers_the_pin(tmp_path, flow_setting, cap_planner):
    setting = flow_setting("flow_cap10", CASES / "flow_cap.spice")
    flow = capacitance.capacitance_flow(setting, cap_planner, 100 * PS, 1 * FF)
    job, points = next(flow)
    deck, measure, salt = capacitance.charge_request(setting, job, points)
    found = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points
    with pytest.raises(StopIteration) as stop:
        flow.send(found)
    result = stop.value.value
    assert list(result) == ["A"]
    assert result["A"].rise_capacitance == pytest.approx(10 * FF, rel=0.01, abs=0)
    assert result["A"].fall_capacitance == pytest.approx(10 * FF, rel=0.01, abs=0)


@pytest.mark.parametrize("module", ["capacitance.py", "arcs.py"])
def test_cache_salt_covers_the_charge_measure(monkeypatch, module):
    before = stimulus.code_salt()
    read_bytes = Path.read_bytes

    def edited(path):
        return read_bytes(path) + (b"\n" if path.name == module else b"")
    monkeypatch.setattr(Path, "read_bytes", edited)
    assert stimulus.code_salt() != before


# SUMMARY OVER SIDE STATES

def test_summarise_largest_in_both_orders():
    rise, fall = [4 * FF, 6 * FF], [7 * FF, 3 * FF]
    for order in (1, -1):
        summary = capacitance.summarise(rise[::order], fall[::order], [])
        assert summary.rise_capacitance == 6 * FF
        assert summary.fall_capacitance == 7 * FF
        assert summary.capacitance == pytest.approx(6.5 * FF, rel=1e-12, abs=0)


@pytest.mark.parametrize("rise, fall", [([5 * FF], [-1 * FF]), ([-5 * FF], [5 * FF]), ([0.0], [5 * FF]),
                                        ([float("nan")], [5 * FF])])
def test_summarise_bad_charge(rise, fall):
    with pytest.raises(ValueError, match="positive and finite"):
        capacitance.summarise(rise, fall, [])


@pytest.mark.parametrize("rise, fall", [([], [5 * FF]), ([5 * FF], []), ([], [])])
def test_summarise_empty(rise, fall):
    with pytest.raises(ValueError, match="at least one"):
        capacitance.summarise(rise, fall, [])
