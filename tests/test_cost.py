from pathlib import Path

import pytest

from catra import cli, cost, flow
from catra.kit import Kit, write_views
from catra.ngspice import model_section

FIXTURES = Path(__file__).parent / "fixtures"
DECK = FIXTURES / "signoff_dlxtp_1_arcs1-0.sp"
CELL = "sky130_fd_sc_hd__dlxtp_1"


@pytest.fixture(scope="module")
def latch_work(tmp_path_factory):
    kit = Kit()
    folder = tmp_path_factory.mktemp("views")
    write_views(kit, ["dlxtp_1"], "tt", folder)
    return flow.prepare(CELL, "tt", folder, model_section(kit.models, "tt"))


def one_line_error(call):
    with pytest.raises(cost.CostError) as raised:
        call()
    message = str(raised.value)
    assert message and "\n" not in message
    return message


# SIGNOFF'S DECK

def test_signoff_deck_gives_its_arc_points(latch_work):
    pairings = cost.pair_transients(cost.read_signoff_deck(DECK, CELL), latch_work)

    found = [(pairing.number, pairing.pin, pairing.pin_edge, pairing.output_edge, round(pairing.slew / 1e-12, 2),
              round(pairing.load / 1e-15, 3)) for pairing in pairings if pairing.reason is None]
    assert found == [
        (0, "D", "fall", "fall", 50.0, 0.5), (1, "D", "rise", "rise", 50.0, 0.5),
        (6, "GATE", "rise", "rise", 50.0, 0.5),
        (7, "D", "fall", "fall", 10.0, 55.511), (8, "D", "fall", "fall", 466.53, 0.891),
        (9, "D", "rise", "rise", 23.05, 3.289), (10, "D", "rise", "rise", 16.53, 38.577),
        (11, "GATE", "rise", "fall", 53.13, 8.438), (12, "GATE", "rise", "fall", 16.53, 98.948),
        (13, "GATE", "rise", "rise", 650.74, 0.5), (14, "GATE", "rise", "rise", 202.39, 5.863)]
    left = {pairing.number: pairing.reason for pairing in pairings if pairing.reason}
    assert left == {number: "no output moves in the saved window" for number in (2, 3, 4, 5)}
    assert pairings[11].side.label(latch_work.planner.model) == "D=0 buf_Q=1"


def test_set_up_and_overlapping_edges_are_left_out(latch_work, tmp_path):
    circuit = DECK.read_text().split(".control")[0]
    control = [".control",
               # D moves Q, then GATE closes inside the window
               "alter @vd[pwl] = [ 0 0 1e-9 0 1.05e-9 1.8 1000 1.8 ]",
               "alter @vgate[pwl] = [ 0 1.8 1.3e-9 1.8 1.35e-9 0 1000 0 ]",
               "tran 1e-11 3e-9 0 1e-10",
               # D and GATE change together
               "alter @vd[pwl] = [ 0 1.8 1e-9 1.8 1.05e-9 0 1000 0 ]",
               "alter @vgate[pwl] = [ 0 1.8 1.02e-9 1.8 1.07e-9 0 1000 0 ]",
               "tran 1e-11 3e-9 0 1e-10", "quit", ".endc", ".end"]
    path = tmp_path / "deck.sp"
    path.write_text(circuit + "\n".join(control) + "\n")

    first, second = cost.pair_transients(cost.read_signoff_deck(path, CELL), latch_work)
    assert first.reason == "an edge of GATE follows the output edge, as in a set-up or hold check"
    assert second.reason == "edges of D and GATE overlap"


def test_missing_deck_fails_with_one_line(tmp_path):
    message = one_line_error(lambda: cost.read_signoff_deck(tmp_path / "arcs1-0.sp", CELL))
    assert "arcs1-0.sp does not exist" in message


@pytest.mark.parametrize("old, new, expected", [
    ("tran 1.08333e-11 2.20666666667e-09 0 1.08333e-10", "tran 1.08333e-11 2.2x-09", "is not a number"),
    ("destroy all", "plot v(q)", "control line not understood"),
    ("alter cload_q = 5e-16", "alter cload_x = 5e-16", "no capacitor of the deck"),
    ("alter @vd[pwl] = [ 0 0 8.16667e-11 0", "alter @vd[pwl] = [ 0 0 8.16667e-11", "time and value pairs"),
    (".endc", "", "no single .control block"),
])
def test_garbled_deck_fails_with_one_line(tmp_path, old, new, expected):
    text = DECK.read_text()
    assert old in text
    path = tmp_path / "arcs1-0.sp"
    path.write_text(text.replace(old, new, 1))
    assert expected in one_line_error(lambda: cost.read_signoff_deck(path, CELL))


def test_command_reports_a_missing_deck_in_one_line(tmp_path, capsys):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    assert cli.main(["cost", "--signoff", str(tmp_path), "--build", str(tmp_path / "build"), "--out", str(tmp_path)]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and "does not exist" in lines[0]


def test_repeats_below_one_are_refused(tmp_path):
    assert "at least 1" in one_line_error(lambda: cost.measure_cost(CELL, "tt", tmp_path, tmp_path, tmp_path,
                                                                    "arcs1-0.sp", tmp_path, 0))


# FIGURES

def timings(catra, signoff):
    """Three rounds: the two decks as given, loads of 0.5 s and 0.4 s, .lib at 6 s."""
    return {"catra": catra, "signoff": signoff, "catra_load": [0.5] * 3, "signoff_load": [0.4] * 3,
            "lib_load": [6.0] * 3}


def test_medians_and_spreads_of_made_up_timings():
    points, simulated = {"catra": 10, "signoff": 5}, {"catra": 20.0, "signoff": 10.0}
    rising = cost.figures(timings([2.5, 4.5, 3.5], [0.9, 1.4, 2.4]), points, simulated)
    falling = cost.figures(timings([4.5, 3.5, 2.5], [2.4, 1.4, 0.9]), points, simulated)

    for found in (rising, falling):
        assert found["per_point"]["catra"] == pytest.approx({"median": 0.3, "min": 0.2, "max": 0.4})
        assert found["per_point"]["signoff"] == pytest.approx({"median": 0.2, "min": 0.1, "max": 0.4})
        assert found["per_simulated_ns"]["catra"] == pytest.approx({"median": 0.15, "min": 0.1, "max": 0.2})
        assert found["model_load"]["lib_load"]["median"] == 6.0
        assert found["ratio"]["lib_to_lines"]["median"] == pytest.approx(12.0)
        assert found["ratio"]["per_model_load"]["median"] == pytest.approx(1.25)

    # per round: 0.2/0.1, 0.4/0.2, 0.3/0.4 rising; 0.4/0.4, 0.3/0.2, 0.2/0.1 falling
    assert rising["ratio"]["per_point"] == pytest.approx({"median": 2.0, "min": 0.75, "max": 2.0})
    assert falling["ratio"]["per_point"] == pytest.approx({"median": 1.5, "min": 1.0, "max": 2.0})


def test_ratio_in_both_orders():
    points, simulated = {"catra": 1, "signoff": 1}, {"catra": 1.0, "signoff": 1.0}
    slower = cost.figures(timings([1.5] * 3, [0.6] * 3), points, simulated)
    faster = cost.figures(timings([0.7] * 3, [1.4] * 3), points, simulated)
    assert slower["ratio"]["per_point"]["median"] == pytest.approx(5.0)
    assert faster["ratio"]["per_point"]["median"] == pytest.approx(0.2)


def test_a_deck_no_slower_than_its_model_load_fails():
    points, simulated = {"catra": 1, "signoff": 1}, {"catra": 1.0, "signoff": 1.0}
    cost.figures(timings([0.5 + 1e-9] * 3, [1.0] * 3), points, simulated)
    assert "no more than its model load" in one_line_error(
        lambda: cost.figures(timings([0.5, 0.6, 0.6], [1.0] * 3), points, simulated))


@pytest.mark.parametrize("change, expected", [
    (lambda found: found.pop("lib_load"), "no timings of lib_load"),
    (lambda found: found["signoff"].pop(), "unequal or no rounds"),
    (lambda found: found["catra"].__setitem__(1, "1.2"), "took '1.2' CPU seconds"),
    (lambda found: found["catra"].__setitem__(1, float("nan")), "took nan CPU seconds"),
])
def test_garbled_timings_fail_with_one_line(change, expected):
    found = timings([1.0] * 3, [1.0] * 3)
    change(found)
    message = one_line_error(lambda: cost.figures(found, {"catra": 1, "signoff": 1}, {"catra": 1.0, "signoff": 1.0}))
    assert expected in message


# DECK TEXT

def test_load_deck_keeps_the_circuit_and_only_solves_the_operating_point():
    text = cost.load_deck(DECK.read_text(), "deck")
    assert text.endswith(".control\nop\nquit\n.endc\n.end\n") and "tran" not in text and ".temp 25" in text
    assert "no .control line" in one_line_error(lambda: cost.load_deck("* title\n.end\n", "deck"))


def test_netlists_compare_up_to_a_renaming_of_nets():
    ours = ".subckt cell A Y\nX0 Y A n#1 VNB nfet w=1u l=1u\nX1 n#1 A VGND VNB nfet w=1u l=1u\n.ends\n"
    assert cost.circuit_match(ours, ours) == "identical"
    assert cost.circuit_match(ours.replace("n#1", "n_h1"), ours) == "renamed"
    assert cost.circuit_match(ours.replace("w=1u l=1u\n.ends", "w=2u l=1u\n.ends"), ours) == "different"
    assert cost.circuit_match(ours.replace("n#1 VNB", "VGND VNB"), ours) == "different"
