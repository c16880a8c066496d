import subprocess
from pathlib import Path

import pytest
from conftest import TEST_ORIGIN, edited_views

from catra import equivalence, stepverilog
from catra.equivalence import EquivalenceError, check_cell, explore_product, verdict_line
from catra.functions import (
    ClockGateFunction,
    FlipFlopFunction,
    FunctionError,
    LatchFunction,
    compare,
    evaluate,
)
from catra.kit import Kit, write_views
from catra.records import CellEquivalence, RecordError
from catra.vericell import VeriCellError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELLS = ["dlclkp_4", "sdlclkp_2", "dlxtp_1", "dlxtn_2", "sdfxtp_4", "sedfxtp_1"]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def views(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("build") / "views"
    write_views(kit, CELLS, "tt", folder)
    return folder


def full(short):
    return f"sky130_fd_sc_hd__{short}"


def check(views, short, tmp_path):
    return check_cell(full(short), views, tmp_path / "models", None, TEST_ORIGIN)


def mutant_views(views, short, tmp_path, edit):
    """A copy of the cell's views whose Verilog view is changed by edit(text)."""
    folder = tmp_path / "mutant" / "views"
    folder.mkdir(parents=True)
    for suffix in (".spice", ".json"):
        (folder / f"{full(short)}{suffix}").write_text((views / f"{full(short)}{suffix}").read_text())
    (folder / f"{full(short)}.v").write_text(edit((views / f"{full(short)}.v").read_text()))
    return folder


# ALL SIX CELLS

@pytest.mark.parametrize("short", CELLS)
def test_both_decisions_say_equivalent(views, short, tmp_path):
    record = check(views, short, tmp_path)
    assert record.exploration.verdict == "equivalent", record.exploration
    assert record.yosys.verdict == "equivalent", record.yosys
    assert record.functions_equal, record.functions_compared
    assert record.fights == [] and record.floating == []
    assert record.playback is None and not record.passed
    assert CellEquivalence.load(tmp_path / "models", full(short)) == record
    assert (tmp_path / "models" / f"{full(short)}.switch.v").is_file()


def test_clock_gate_functions_differ_in_form_only(views, tmp_path):
    record = check(views, "dlclkp_4", tmp_path)
    assert record.vericell.function["GCLK state_function"] == "CLK & M0"
    assert record.switch.function["GCLK state_function"] == "CLK & !IQ"
    assert record.functions_compared == "equal by truth table, the stored bit is the complement in one of them"
    assert check(views, "sdlclkp_2", tmp_path).vericell.function["GCLK state_function"] == "CLK & !M0"


def test_flip_flop_races_on_the_clock(views, tmp_path):
    record = check(views, "sdfxtp_4", tmp_path)
    assert {race.change for race in record.races} == {"CLK=0", "CLK=1"}
    assert record.switch.state_nets == ["a_1099_183#", "a_1356_413#", "a_1527_315#", "a_940_413#"]
    assert record.vericell.state_nets == ["buf_Q", "mux_out", "CLK"]


# PLANTED FAULT AND MUTANT

def test_planted_edge_triggered_enable_latch_is_caught(views, tmp_path):
    copy = tmp_path / "copy"
    (copy / "build" / "views").mkdir(parents=True)
    for suffix in (".v", ".spice", ".json"):
        name = f"{full('dlclkp_4')}{suffix}"
        (copy / "build" / "views" / name).write_text((views / name).read_text())
    patch = ROOT / "tests" / "faults" / "dlclkp_enable_latch_edge.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    record = check(copy / "build" / "views", "dlclkp_4", tmp_path)
    assert record.exploration.verdict == "different"
    assert record.exploration.counterexample == ["CLK=0", "GATE=0", "CLK=1"]
    assert record.yosys.verdict == "different"
    assert record.yosys.counterexample == ["CLK=0", "GATE=0", "CLK=1"]
    assert "FAIL; exploration different" in verdict_line(record)


def test_swapped_scan_mux_select_is_caught(views, tmp_path):
    def swap(text):
        swapped = text.replace("(mux_out, D, SCD, SCE    )", "(mux_out, SCD, D, SCE    )")
        assert swapped != text
        return swapped

    record = check(mutant_views(views, "sdfxtp_4", tmp_path, swap), "sdfxtp_4", tmp_path)
    assert record.exploration.verdict == "different" and record.exploration.counterexample
    assert record.yosys.verdict == "different" and record.yosys.counterexample
    assert not record.functions_equal


# NETLIST COPIES WITH A FIGHT OR A FLOATING NET
# The NOR of GATE and SCE in sdlclkp_2 pulls a_27_47# up through X16 (gate SCE) and X22 (gate GATE) in series, and
# down through X19 (gate GATE) or X21 (gate SCE). Each copy changes it as the third review did.

COPIES = {
    "ratioed": {"X16": {"gate": "GATE"}, "X21": {"l": 4.0}},
    "matched": {"X16": {"gate": "GATE"}},
    "floating": {"X21": {"gate": "VGND"}},
}


def copy_record(kit, tmp_path, name):
    folder = edited_views(kit, tmp_path / name / "views", full("sdlclkp_2"), COPIES[name])
    return check_cell(full("sdlclkp_2"), folder, tmp_path / name / "models", None, TEST_ORIGIN)


def test_ratioed_fight_fails_both_decisions(kit, tmp_path):
    # a weak X21 against X16 and X22: ngspice reads 1.59 V, between the rails, and the rule gives X
    record = copy_record(kit, tmp_path, "ratioed")
    assert record.exploration.verdict == "different"
    assert record.exploration.counterexample == ["GATE=0", "CLK=0", "CLK=1"]
    assert record.yosys.verdict == "undecided" and "no function derived from the switch model" in record.yosys.detail
    fought = [fight for fight in record.fights if fight.net == "a_27_47#"]
    assert fought and all(fight.value == "x" and "GATE=0 SCE=1" in fight.state for fight in fought)
    assert (fought[0].high, fought[0].low) == ("VPWR X16 X22", "VGND X21")
    assert not record.passed and "FAIL; exploration different" in verdict_line(record)


def test_matched_fight_is_reported_with_its_state(kit, tmp_path):
    # X21 wins against X16 and X22, as in ngspice (0.097 V), so both decisions pass, but the DC path from VPWR to
    # VGND with GATE=0 and SCE=1 is a fight that no static cell has
    record = copy_record(kit, tmp_path, "matched")
    assert record.exploration.verdict == "equivalent" and record.yosys.verdict == "equivalent"
    fought = [fight for fight in record.fights if fight.net == "a_27_47#"]
    assert {fight.state.split(" a_")[0] for fight in fought} == {"CLK=0 GATE=0 SCE=1", "CLK=1 GATE=0 SCE=1"}
    assert all(fight.value == "0" and fight.low_conductance > fight.high_conductance for fight in fought)
    # the stack node between X16 and X22, and the latch node while the transmission gate from a_27_47# is open
    assert {fight.net for fight in record.fights} == {"a_27_47#", "a_109_369#", "a_287_413#"}
    assert all("GATE=0 SCE=1" in fight.state for fight in record.fights)
    assert {(fight.state.split()[0], fight.value) for fight in record.fights if fight.net == "a_287_413#"} == {
        ("CLK=0", "0")}
    assert not record.passed
    assert "stable fights, first" in verdict_line(record)


def test_floating_gate_net_fails_both_decisions(kit, tmp_path):
    # X21 never conducts, so with GATE=0 and SCE=1 nothing drives the NOR output, and the open latch node behind it
    # floats; ngspice read it drifting to 0.667 V
    record = copy_record(kit, tmp_path, "floating")
    assert record.exploration.verdict == "different"
    assert record.yosys.verdict == "undecided"
    assert [(net.state.split(" a_")[0], net.net) for net in record.floating] == [("CLK=0 GATE=0 SCE=1", "a_287_413#")]
    assert record.fights == []
    assert not record.passed and "1 floating net, first a_287_413#" in verdict_line(record)


# PRODUCT EXPLORATION ON STAND-IN MACHINES

class Latch:
    """A latch open while G is high; invert flips Q after a chosen input change sequence."""

    def __init__(self, name="standin_latch", wrong_after=None, inputs=("D", "G"), undefined=False):
        self.name = name
        self.inputs = list(inputs)
        self.outputs = ["Q"]
        self.state_nets = ["S"]
        self.wrong_after = wrong_after
        self.undefined = undefined

    def initial(self):
        return {"D": "x", "G": "x", "S": "x", "Q": "x"}

    def settle(self, values, inputs):
        new = {**values, **inputs}
        if new["G"] == "1" and not self.undefined:
            new["S"] = new["D"]
        new["Q"] = new["S"]
        if self.wrong_after and (values["D"], values["G"], new["D"], new["G"], new["S"]) == self.wrong_after:
            new["Q"] = {"0": "1", "1": "0"}.get(new["S"], "x")
        return new


class Ring(Latch):
    def settle(self, values, inputs):
        if inputs.get("D") == "0" and values["G"] == "0":
            raise equivalence.FunctionError("standin_ring: no stable state")
        return super().settle(values, inputs)


def test_equal_machines_are_equivalent():
    decision = explore_product(Latch(), Latch("other"))
    assert decision.verdict == "equivalent" and decision.detail == "6 state pairs, 12 input changes"


def test_difference_gives_the_input_sequence():
    # Q is wrong only when G falls with D at 0 and the latch holding 0
    decision = explore_product(Latch(), Latch("wrong", wrong_after=("0", "1", "0", "0", "0")))
    assert decision.verdict == "different"
    assert decision.detail == "Q 0 against 1"
    assert decision.counterexample == ["D=0", "G=0"]
    reverse = explore_product(Latch("wrong", wrong_after=("0", "1", "0", "0", "0")), Latch())
    assert reverse.detail == "Q 1 against 0" and reverse.counterexample == ["D=0", "G=0"]


def test_cell_that_cannot_be_initialised_fails():
    decision = explore_product(Latch(), Latch("never", undefined=True))
    assert decision.verdict == "error"
    assert decision.detail == "the Latch cannot be initialised: never: the initialising sequence leaves S, Q at x"


def test_model_without_stable_state_fails():
    decision = explore_product(Latch(), Ring("ring"))
    assert decision.verdict == "error" and "no stable state" in decision.detail


def test_pins_must_agree():
    with pytest.raises(EquivalenceError, match="inputs"):
        explore_product(Latch(), Latch("other", inputs=("D", "E")))


def test_state_pair_limit_is_undecided():
    assert explore_product(Latch(), Latch("other"), limit=6).verdict == "equivalent"
    decision = explore_product(Latch(), Latch("other"), limit=5)
    assert decision.verdict == "undecided" and decision.detail == "more than 5 state pairs"


# YOSYS ERRORS AND GARBLED VIEWS

def test_yosys_error_fails_the_cell(views, tmp_path, monkeypatch):
    def broken(*arguments, **keywords):
        raise stepverilog.StepVerilogError("yosys.log: ERROR: syntax error")

    monkeypatch.setattr(stepverilog, "prove", broken)
    record = check(views, "dlxtp_1", tmp_path)
    assert record.yosys.verdict == "error" and "syntax error" in record.yosys.detail
    assert record.exploration.verdict == "equivalent"
    assert "FAIL" in verdict_line(record)


def test_missing_udp_is_a_clear_error(views, tmp_path):
    def drop_udp(text):
        start = text.index("primitive")
        return text[:start] + text[text.index("endprimitive") + len("endprimitive"):]

    with pytest.raises(VeriCellError, match="UDP sky130_fd_sc_hd__udp_dlatch\\$P is not given|unknown instance type"):
        check(mutant_views(views, "dlxtp_1", tmp_path, drop_udp), "dlxtp_1", tmp_path)


def test_missing_view_stops_before_any_check(views, tmp_path):
    with pytest.raises(RecordError, match="nokit_cell.v does not exist; run `catra views` first"):
        equivalence.check_cells([full("dlxtp_1"), "nokit_cell"], views, tmp_path / "models", "tt")
    assert not (tmp_path / "models").exists()


# FUNCTION COMPARISON

def test_evaluate_precedence_and_errors():
    values = {"A": True, "B": False, "C": True}
    assert evaluate("A & B | C", values) is True
    assert evaluate("A & (B | !C)", values) is False
    assert evaluate("A ^ C", values) is False
    assert evaluate("A C B'", values) is True
    for garbled in ("A &", "(A | B", "A $ B", "A ) B", "D & A", " "):
        with pytest.raises(FunctionError):
            evaluate(garbled, values)


def test_compare_latches_by_truth_table():
    first = LatchFunction("IQ", "GATE", "D", {"Q": "IQ"})
    same = LatchFunction("IQ", "(GATE & D) | (GATE & !D)", "D", {"Q": "IQ"})
    assert compare(first, first, ["D", "GATE"]) == (True, "identical")
    assert compare(first, same, ["D", "GATE"]) == (True, "equal by truth table")
    assert compare(first, LatchFunction("IQ", "!GATE", "D", {"Q": "IQ"}), ["D", "GATE"]) == \
        (False, "enable differ by truth table")
    assert compare(LatchFunction("IQ", "!GATE", "D", {"Q": "IQ"}), first, ["D", "GATE"])[0] is False


def test_compare_flip_flops_by_truth_table():
    first = FlipFlopFunction("IQ", "CLK", "(D & !SCE) | (SCD & SCE)", {"Q": "IQ"})
    swapped = FlipFlopFunction("IQ", "CLK", "(D & SCE) | (SCD & !SCE)", {"Q": "IQ"})
    assert compare(first, swapped, ["CLK", "D", "SCD", "SCE"]) == (False, "next_state differ by truth table")
    assert compare(first, FlipFlopFunction("IQ", "!CLK", first.next_state, {"Q": "IQ"}), ["CLK", "D", "SCD", "SCE"]) \
        == (False, "clocked_on differ by truth table")
    assert compare(first, LatchFunction("IQ", "CLK", "D", {"Q": "IQ"}), ["CLK", "D"])[0] is False


def test_compare_clock_gates_with_the_complement_stored():
    positive = ClockGateFunction("latch_posedge", "CLK", "GATE", None, "GCLK", "M0", ["CLK", "GATE"],
                                 "L L : - : L, L H : - : H, H - : - : N", "CLK & M0")
    complement = ClockGateFunction("latch_posedge", "CLK", "GATE", None, "GCLK", "IQ", ["CLK", "GATE"],
                                   "L L : - : H, L H : - : L, H - : - : N", "CLK & !IQ")
    wrong = ClockGateFunction("latch_posedge", "CLK", "GATE", None, "GCLK", "IQ", ["CLK", "GATE"],
                              "L L : - : H, L H : - : L, H - : - : N", "CLK & IQ")
    inputs = ["CLK", "GATE"]
    assert compare(positive, complement, inputs) == \
        (True, "equal by truth table, the stored bit is the complement in one of them")
    assert compare(complement, positive, inputs)[0] is True
    assert compare(positive, wrong, inputs) == (False, "the statetables or state functions differ by truth table")
    assert compare(wrong, positive, inputs)[0] is False


# COMMAND AND REPORT

def record_of(cell, passed=True, races=(), cached=False):
    from catra.records import Decision, ModelSummary, Playback, Race

    verdict = "equivalent" if passed else "different"
    decision = Decision("exploration", verdict, "4 state pairs", [] if passed else ["CLK=1"], 0.01)
    summary = ModelSummary("VeriCell", ["IQ"], {"next_state": "(D & !SCE) | (SCD & SCE)"}, "")
    playback = Playback(80, 1, 19, 12, 12, 20e-12, 10e-12, ["Q"], [], [], 12.5, TEST_ORIGIN, cached)
    return CellEquivalence(cell, summary, summary, "identical", True, [Race(*race) for race in races], 20,
                           {"CLK=1": 10, "CLK=0": 10}, decision, Decision("yosys sat", "equivalent", "", [], 0.1),
                           [], [], playback, TEST_ORIGIN)


def run_command(monkeypatch, tmp_path, records, pending_rows):
    from catra import cli

    pending = tmp_path / "pending"
    pending.write_text("# rows\n" + "".join(f"{row}   reason\n" for row in pending_rows))
    monkeypatch.setattr(equivalence, "check_cells", lambda *arguments: records)
    monkeypatch.setattr(cli, "known_cells", lambda names, kit: list(names))     # a and b are no kit cells
    return cli.main(["equivalence", *[record.cell for record in records], "--pending", str(pending)])


def test_command_fails_on_an_unlisted_cell(monkeypatch, tmp_path, capsys):
    assert run_command(monkeypatch, tmp_path, [record_of("a"), record_of("b")], []) == 0
    assert "2 of 2 cells pass" in capsys.readouterr().out
    assert run_command(monkeypatch, tmp_path, [record_of("a"), record_of("b", passed=False)], []) == 1
    assert "1 of 2 cells fail: b" in capsys.readouterr().out
    assert run_command(monkeypatch, tmp_path, [record_of("b", passed=False), record_of("a")], []) == 1


def test_command_keeps_a_listed_miss_and_refuses_a_stale_row(monkeypatch, tmp_path, capsys):
    failing = [record_of("a"), record_of("b", passed=False)]
    assert run_command(monkeypatch, tmp_path, failing, ["study:equivalence:b"]) == 0
    out = capsys.readouterr().out
    assert "listed misses" in out and ": b" in out and "1 of 2 cells pass" in out
    assert run_command(monkeypatch, tmp_path, [record_of("a"), record_of("b")], ["study:equivalence:b"]) == 1
    assert "b now pass; remove their rows" in capsys.readouterr().out


def test_command_without_pending_list_stops(monkeypatch, tmp_path, capsys):
    from catra import cli

    monkeypatch.setattr(equivalence, "check_cells", lambda *arguments: pytest.fail("checked before the inputs"))
    assert cli.main(["equivalence", "sky130_fd_sc_hd__dlxtp_1", "--pending", str(tmp_path / "absent")]) == 2
    err = capsys.readouterr().err
    assert "catra equivalence:" in err and "absent" in err


def test_race_groups_count_each_change():
    from catra.records import Race
    from catra.report import race_groups

    races = [Race("CLK=0 IQ=1", "CLK=1", "Q=1 a=0"), Race("CLK=0 IQ=0", "CLK=1", "b=1"), Race("CLK=1", "CLK=0", "Q=1")]
    assert race_groups(races) == [("CLK=0", 1, ["Q"]), ("CLK=1", 2, ["Q", "a", "b"])]
    assert race_groups(races[::-1]) == race_groups(races)


def test_report_escapes_table_bars_and_names_the_cache():
    from catra.report import equivalence_lines

    lines = equivalence_lines([record_of("a", cached=True), record_of("b")], "python -m catra equivalence-report a b")
    text = "\n".join(lines)
    assert "`(D & !SCE) \\| (SCD & SCE)`" in text
    assert "0 mismatches in 19 changes, 12 of 12 reachable changes made, 12 core-seconds, read from the cache" in text
    assert "0 mismatches in 19 changes, 12 of 12 reachable changes made, 12 core-seconds |" in text
    assert text.index("## a") < text.index("## b")


def test_check_cell_records_the_playback(views, tmp_path):
    from catra.playback import Difference, Mismatch, PlaybackResult

    def play(model, setting, origin, root):
        return PlaybackResult(cell=model.name, corner="tt", segment=80, segments=2, changes=90, reachable=12, made=12,
                              initialising=11, gap=2e-9, step=20e-12, load=5e-16, nets=["Q", "a_560_47#"],
                              mismatches=[Mismatch(1, 2, "a_560_47#", "1", 0.912)], halved_step=10e-12,
                              differences=[Difference(0, 4, "Q", 1.7, 1.5)], core_seconds=30.0, origin=origin,
                              cached=False)

    record = check_cell(full("dlxtp_1"), views, tmp_path / "models", None, TEST_ORIGIN, play=play)
    assert record.playback.mismatches == ["segment 1 step 2: a_560_47# expected 1, read 0.912 V"]
    assert record.playback.differences == ["segment 0 step 4: Q read 1.700 V, 1.500 V at half the step"]
    assert (record.playback.changes, record.playback.segments, record.playback.made) == (90, 2, 12)
    assert record.playback.simulated_by == TEST_ORIGIN and record.playback.core_seconds == 30.0
    assert not record.passed
    assert ("playback 90 changes in 2 segments, 12 of 12 reachable changes made, 1 mismatch, 1 readings that "
            "differ at half the step;") in verdict_line(record)
    assert CellEquivalence.load(tmp_path / "models", full("dlxtp_1")) == record


def test_playback_decks_do_not_depend_on_the_worker_count(views, tmp_path, monkeypatch):
    from catra import ngspice

    class Stop(Exception):
        pass

    asked = {}

    def capture(requests, jobs, root, origin=None, progress=None):
        asked[jobs] = [(deck.job, deck.text) for deck, _, _ in requests]
        raise Stop

    monkeypatch.setattr(ngspice, "run_all", capture)
    cells = [full("dlxtp_1"), full("sdfxtp_4")]
    for jobs in (1, 3):
        with pytest.raises(Stop):
            equivalence.check_cells(cells, views, tmp_path / f"models{jobs}", "tt", jobs)
    assert asked[1] == asked[3]
    assert [job for job, _ in asked[1]] == ["playback_0", "playback_0_halved", "playback_0", "playback_1",
                                            "playback_0_halved"]


def test_playback_that_misses_a_reachable_change_fails():
    from catra.records import Playback

    def played(made):
        return Playback(80, 1, 19, 12, made, 20e-12, 10e-12, ["Q"], [], [], 1.0, TEST_ORIGIN, False)

    assert played(12).passed and not played(11).passed


def test_oscillating_vericell_model_is_reported_not_raised():
    from catra.vericell import load
    ring = load(CASES / "vericell_ring.v")
    summary, function, _, transitions = equivalence._derived("VeriCell", ring)
    assert function is None and transitions == []
    assert "no stable state after" in summary.error
    decision = explore_product(ring, ring)
    assert decision.verdict == "error" and "cannot be initialised" in decision.detail


def test_check_cells_tells_each_decision_and_each_playback_as_it_is_judged(views, tmp_path, monkeypatch):
    import types

    from catra import ngspice, playback

    events = []

    def last_cell_first(requests, jobs, root, origin=None, progress=None):
        results = [ngspice.DeckResult([None], origin, False, 1.0) for _ in requests]
        for index in reversed(range(len(requests))):
            events.append(f"deck {index}")
            progress(index, results[index])
        return results

    monkeypatch.setattr(ngspice, "run_all", last_cell_first)
    monkeypatch.setattr(playback, "judge_cell",
                        lambda plan, runs: types.SimpleNamespace(cell=plan.cell, mismatches=[], changes=len(runs)))
    monkeypatch.setattr(equivalence, "_saved", lambda record, result, models: record)
    cells = [full("dlxtp_1"), full("dlclkp_4")]
    checked = equivalence.check_cells(cells, views, tmp_path / "models", "tt", 1, tmp_path, events.append)
    assert [record.cell for record in checked] == cells

    decided = [event for event in events if ": decided" in event]
    assert decided == [f"{cells[0]}: decided (1 of 2), exploration equivalent, yosys sat equivalent",
                       f"{cells[1]}: decided (2 of 2), exploration equivalent, yosys sat equivalent"]
    assert events.index(decided[-1]) < events.index(next(event for event in events if event.startswith("deck")))

    # each cell's line follows its own last deck and comes before any deck of the other cell
    judged = [event for event in events if "playback judged" in event]
    assert [event.split(":")[0] for event in judged] == cells[::-1]
    first, second = events.index(judged[0]), events.index(judged[1])
    assert events[first - 1].startswith("deck") and events[second - 1] == "deck 0"
    assert any(event.startswith("deck") for event in events[first:second])
    decks = len([event for event in events[:first] if event.startswith("deck")])
    assert judged[0] == f"{cells[1]}: playback judged (1 of 2), 0 mismatches in {decks} changes"
