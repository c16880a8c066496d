import pytest

from catra import vericell
from catra.kit import Kit, write_views
from catra.stimulus import Planner, PlanError, Situation


@pytest.fixture(scope="module")
def planners(tmp_path_factory):
    kit = Kit()
    folder = tmp_path_factory.mktemp("views")
    write_views(kit, ["dlxtp_1", "dlclkp_4"], "tt", folder)
    return {cell: Planner(vericell.load(folder / f"{kit.cell_name(cell)}.v")) for cell in ("dlxtp_1", "dlclkp_4")}


def described(planner, sides):
    """(other inputs, stored state, outputs) before the edge, one triple for each side state."""
    model = planner.model
    found = []
    for side in sides:
        others = {name: value for name, value in zip(model.inputs, side.before.inputs) if name != side.pin}
        stored = {net: side.before.value(net) for net in model.state_nets}
        outputs = {net: side.before.value(net) for net in model.outputs}
        found.append((others, stored, outputs))
    return found


# SIDE STATES OF THE KIT LATCHES

def test_dlxtp_1_d_rise(planners):
    planner = planners["dlxtp_1"]
    sides = planner.side_states("D", "rise", "Q", "rise")
    assert described(planner, sides) == [({"GATE": "1"}, {"buf_Q": "0"}, {"Q": "0"})]
    assert [side.when(planner.model) for side in sides] == ["GATE"]


def test_dlxtp_1_gate_rise_to_q_rise(planners):
    planner = planners["dlxtp_1"]
    sides = planner.side_states("GATE", "rise", "Q", "rise")
    assert described(planner, sides) == [({"D": "1"}, {"buf_Q": "0"}, {"Q": "0"})]
    assert [side.when(planner.model) for side in sides] == ["D"]


def test_dlclkp_4_clk_fall(planners):
    planner = planners["dlclkp_4"]
    sides = planner.side_states("CLK", "fall", "GCLK", "fall")
    assert described(planner, sides) == [({"GATE": "0"}, {"m0": "1"}, {"GCLK": "1"}),
                                         ({"GATE": "1"}, {"m0": "1"}, {"GCLK": "1"})]
    assert [side.when(planner.model) for side in sides] == ["!GATE", "GATE"]


def test_dlclkp_4_clk_rise(planners):
    planner = planners["dlclkp_4"]
    sides = planner.side_states("CLK", "rise", "GCLK", "rise")
    assert described(planner, sides) == [({"GATE": "1"}, {"m0": "1"}, {"GCLK": "0"})]


def test_no_side_state_for_a_sense_the_cell_lacks(planners):
    assert planners["dlxtp_1"].side_states("D", "rise", "Q", "fall") == []
    assert planners["dlclkp_4"].side_states("CLK", "rise", "GCLK", "fall") == []


# PATHS TO THE SIDE STATES

@pytest.mark.parametrize("cell, edge", [
    ("dlxtp_1", ("D", "rise", "Q", "rise")),
    ("dlxtp_1", ("GATE", "rise", "Q", "rise")),
    ("dlxtp_1", ("GATE", "rise", "Q", "fall")),
    ("dlclkp_4", ("CLK", "fall", "GCLK", "fall")),
    ("dlclkp_4", ("CLK", "rise", "GCLK", "rise")),
])
def test_path_reaches_the_side_state(planners, cell, edge):
    planner = planners[cell]
    pin, pin_edge, output, output_edge = edge
    sides = planner.side_states(*edge)
    assert sides
    for side in sides:
        here = planner.start()
        for moved, value in planner.path(here, side.before):
            here = planner.apply(here, moved, value)
        assert here == side.before

        after = planner.apply(here, pin, "1" if pin_edge == "rise" else "0")
        assert after.value(output) == ("1" if output_edge == "rise" else "0")


def test_path_to_an_unreachable_situation(planners):
    planner = planners["dlxtp_1"]
    transparent_but_stale = Situation(("1", "1"), (("D", "1"), ("GATE", "1"), ("Q", "0"), ("buf_Q", "0")))
    with pytest.raises(PlanError, match="no sequence of input changes"):
        planner.path(planner.start(), transparent_but_stale)

    transparent = Situation(("1", "1"), (("D", "1"), ("GATE", "1"), ("Q", "1"), ("buf_Q", "1")))
    here = planner.start()
    for moved, value in planner.path(here, transparent):
        here = planner.apply(here, moved, value)
    assert here == transparent


def test_flip_flop_side_state_names_only_the_stored_bit(tmp_path):
    kit = Kit()
    write_views(kit, ["sdfxtp_4"], "tt", tmp_path)
    planner = Planner(vericell.load(tmp_path / f"{kit.cell_name('sdfxtp_4')}.v"))
    sides = planner.side_states("CLK", "rise", "Q", "rise")
    assert sides
    assert {side.label(planner.model).split()[-1].split("=")[0] for side in sides} == {"buf_Q"}
    assert all("CLK=" not in side.label(planner.model) for side in sides)
