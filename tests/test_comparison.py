import argparse
import os
import time

import pytest

from catra import comparison, records
from catra.cli import left_out_of
from catra.comparison import ComparisonError, Entry, KitTypes, decide, read_reference, type_figures
from catra.records import RecordError

LATCH = "sky130_fd_sc_hd__dlxtp_1"
GATE = "sky130_fd_sc_hd__dlclkp_4"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"


def entry(cell, error, timing_type="rising_edge", table="cell_rise", kit=100.0, index="0 0"):
    return Entry(cell, "GATE-Q", timing_type, table, index, kit * (1 + error / 100), kit)


def write(path, lines):
    path.write_text("\n".join([HEADER] + lines) + "\n")
    return path


def rows(entries):
    return [f"{e.cell},{e.arc},{e.timing_type},{e.table},{e.index},{e.own!r},{e.kit!r}" for e in entries]


# MEDIAN BY ARC TYPE

def test_median_of_five_entries_by_hand(tmp_path):
    # errors 4, 10, 20, 30 and 50 percent; the median is the third, 20%
    path = write(tmp_path / "reference.tt.csv", [
        f"{LATCH},GATE-Q,rising_edge,cell_rise,0 0,104,100",
        f"{LATCH},GATE-Q,rising_edge,cell_fall,0 1,45,50",
        f"{LATCH},GATE-Q,rising_edge,rise_transition,1 0,240,200",
        f"{LATCH},GATE-Q,rising_edge,fall_transition,1 1,70,100",
        f"{LATCH},GATE-Q,rising_edge,cell_rise,2 2,60,40",
    ])
    figure = type_figures(read_reference(path))["rising_edge"]
    assert figure.entries == 5
    assert figure.median == pytest.approx(20.0)
    # delays alone 4, 10 and 50 percent; slews alone 20 and 30 percent
    assert figure.delays == pytest.approx(10.0)
    assert figure.slews == pytest.approx(25.0)
    assert figure.cells == {LATCH: pytest.approx(20.0)}


def test_constraint_type_has_no_delay_or_slew_median():
    figure = type_figures([entry(LATCH, 10, "setup_falling", "rise_constraint")])["setup_falling"]
    assert figure.delays is None and figure.slews is None
    assert "alone" not in comparison.type_line(figure)


def test_type_at_the_bound_passes():
    decision = decide([entry(LATCH, 25.0)], {(LATCH, "rising_edge")}, "tt", "reference")
    assert decision.every["rising_edge"].median == pytest.approx(25.0)
    assert decision.left_out == {} and decision.misses == []


def test_type_just_past_the_bound_leaves_its_cell_out():
    entries = [entry(LATCH, 25.1), entry(GATE, 10, "combinational")]
    decision = decide(entries, {(LATCH, "rising_edge"), (GATE, "combinational")}, "tt", "reference")
    assert decision.left_out == {LATCH: {"rising_edge": pytest.approx(25.1)}}
    assert "rising_edge" not in decision.kept and decision.misses == []
    assert "over 25%" in comparison.type_line(decision.every["rising_edge"])


@pytest.mark.parametrize("worse_first", [True, False])
def test_the_worse_of_two_cells_is_left_out_in_either_order(worse_first):
    worse = [entry(LATCH, 40, index=f"{n} 0") for n in range(3)]
    better = [entry(GATE, 10, index=f"{n} 0") for n in range(2)]
    entries = worse + better if worse_first else better + worse
    expected = {(LATCH, "rising_edge"), (GATE, "rising_edge")}
    decision = decide(entries, expected, "tt", "reference")
    assert decision.every["rising_edge"].median == pytest.approx(40.0)
    assert set(decision.left_out) == {LATCH}
    assert decision.kept["rising_edge"].median == pytest.approx(10.0)
    assert decision.misses == []


def test_a_type_that_missed_passes_over_the_cells_that_stay():
    # a pooled median never exceeds the greatest median of its cells, so with the cells over the bound out the
    # type itself passes; a miss that stays comes from another type (the next test)
    entries = ([entry(LATCH, error, index=f"{n} 0") for n, error in enumerate([0, 0, 25, 26, 26])]
               + [entry(GATE, error, index=f"{n} 1") for n, error in enumerate([26, 26, 26, 0])])
    decision = decide(entries, {(LATCH, "rising_edge"), (GATE, "rising_edge")}, "tt", "reference")
    assert decision.every["rising_edge"].median == pytest.approx(26.0)
    assert decision.left_out == {GATE: {"rising_edge": pytest.approx(26.0)}}
    assert decision.kept["rising_edge"].median == pytest.approx(25.0)
    assert decision.misses == []


def test_leaving_a_cell_out_takes_every_type_again():
    # the latch's good combinational entries leave with it, and the clock gate's type then misses
    entries = ([entry(LATCH, 40)] + [entry(LATCH, 0, "combinational", index=f"{n} 0") for n in range(3)]
               + [entry(GATE, 30, "combinational", index=f"{n} 1") for n in range(2)])
    expected = {(LATCH, "rising_edge"), (LATCH, "combinational"), (GATE, "combinational")}
    decision = decide(entries, expected, "tt", "reference")
    assert decision.every["combinational"].median == pytest.approx(0.0)
    assert set(decision.left_out) == {LATCH}
    assert [figure.timing_type for figure in decision.misses] == ["combinational"]


def test_an_arc_type_with_no_entries_fails():
    with pytest.raises(ComparisonError, match="holds no entries of setup_falling for sky130_fd_sc_hd__dlxtp_1"):
        decide([entry(LATCH, 10)], {(LATCH, "rising_edge"), (LATCH, "setup_falling")}, "tt", "reference")


def test_entries_of_a_type_the_liberty_lacks_fail():
    with pytest.raises(ComparisonError, match="which the Liberty does not hold"):
        decide([entry(LATCH, 10), entry(GATE, 10)], {(LATCH, "rising_edge")}, "tt", "reference")


# THE REFERENCE TABLE

@pytest.mark.parametrize("lines, message", [
    ([], "holds no entries"),
    ([f"{LATCH},GATE-Q,rising_edge,cell_rise,0 0,104"], "line 2 .* is not 7 filled fields"),
    ([f"{LATCH},GATE-Q,rising_edge,cell_rise,0 0,,100"], "line 2 .* is not 7 filled fields"),
    ([f"{LATCH},GATE-Q,rising_edge,cell_rise,0 0,fast,100"], "line 2 .* not a number"),
    ([f"{LATCH},GATE-Q,rising_edge,cell_rise,0 0,nan,100"], "line 2 .* not finite"),
    ([f"{LATCH},GATE-Q,rising_edge,power,0 0,104,100"], "line 2 .* names the table 'power'"),
    ([f"{LATCH},GATE-Q,rising_edge,cell_rise,0 0,104,100", f"{LATCH},GATE-Q,rising_edge,cell_rise,0 1,3,0"],
     "line 3 .* the kit's value is 0 ps"),
])
def test_garbled_reference_fails_with_one_line(tmp_path, lines, message):
    path = write(tmp_path / "reference.tt.csv", lines)
    with pytest.raises(ComparisonError, match=message) as caught:
        read_reference(path)
    assert "\n" not in str(caught.value)


def test_reference_with_other_columns_fails(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text("cell,arc,timing_type,table,index,kit_ps,own_ps\n")
    with pytest.raises(ComparisonError, match="does not start with the columns"):
        read_reference(path)


def test_empty_reference_file_fails(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text("")
    with pytest.raises(ComparisonError, match="found nothing"):
        read_reference(path)


def test_missing_reference_names_the_run_that_writes_it(tmp_path):
    with pytest.raises(RecordError, match="run `signoff run signoff/ci.toml --only reference` first"):
        read_reference(tmp_path / "reference.tt.csv", "signoff run signoff/ci.toml --only reference")


# HISTOGRAMS

def test_histogram_bins_take_their_lower_edge():
    entries = [entry(LATCH, error) for error in (0, 4.9, 5.0, 24.99, 25.0, 49.9, 50.0, 300)]
    counts = comparison.histogram(entries)
    assert counts[0] == 2 and counts[1] == 1 and counts[4] == 1 and counts[5] == 1
    assert counts[9] == 1 and counts[10] == 2 and sum(counts) == len(entries)


def test_histogram_text_and_plots(tmp_path):
    entries = [entry(LATCH, 3), entry(LATCH, 12), entry(LATCH, 12.5, "setup_falling", "rise_constraint")]
    text = "\n".join(comparison.histogram_lines(entries))
    assert "rising_edge, 2 entries:" in text and "setup_falling, 1 entries:" in text
    assert "  10 to 15 %      1  " in text
    paths = comparison.plot(entries, tmp_path / "plots")
    assert [path.name for path in paths] == ["kit-rising_edge.png", "kit-setup_falling.png"]
    assert all(path.read_bytes().startswith(b"\x89PNG") for path in paths)


# THE PENDING LIST AND THE LIBERTY

def decision_leaving_out(cell, corner="tt"):
    return decide([entry(cell, 30.04), entry(GATE if cell == LATCH else LATCH, 5, "combinational")],
                  {(cell, "rising_edge"), (GATE if cell == LATCH else LATCH, "combinational")}, corner, "reference")


def test_pending_row_must_give_the_left_out_cell_and_its_median(tmp_path):
    decision = decision_leaving_out(LATCH)
    pending = tmp_path / "pending"
    pending.write_text("# rows\n")
    assert comparison.unlisted(decision, "ci", pending) == [
        f"{LATCH} is left out of the Liberty, and {pending} has no row ci:liberty:{LATCH}/tt/present"]
    pending.write_text(f"ci:liberty:{LATCH}/tt/present   left out whole: its median of rising_edge 31.0% is over 25%\n")
    assert "does not give its measured median, 'rising_edge 30.0%'" in comparison.unlisted(decision, "ci", pending)[0]
    pending.write_text(f"ci:liberty:{LATCH}/tt/present   left out whole: its median of rising_edge 30.0% is over 25%\n")
    assert comparison.unlisted(decision, "ci", pending) == []
    # another configuration's row does not stand for this one's
    assert comparison.unlisted(decision, "catra", pending)


def arguments(tmp_path, decision, cells=(LATCH, GATE), corner="tt"):
    path = records.save(decision, tmp_path / "kit-types.json")
    return argparse.Namespace(cells=list(cells), corner=corner, leave_out=str(path))


def test_liberty_leaves_out_the_cells_of_the_gate_record(tmp_path, capsys):
    assert left_out_of(arguments(tmp_path, decision_leaving_out(LATCH))) == [GATE]
    assert f"{LATCH} is left out of the Liberty whole" in capsys.readouterr().out
    assert left_out_of(arguments(tmp_path, decision_leaving_out(GATE))) == [LATCH]


def test_gate_record_round_trips(tmp_path):
    decision = decision_leaving_out(LATCH)
    assert KitTypes.load(records.save(decision, tmp_path / "kit-types.json")) == decision


@pytest.mark.parametrize("cells, corner, message", [
    ((GATE,), "tt", "leaves out sky130_fd_sc_hd__dlxtp_1, which is not among the cells given"),
    ((LATCH,), "tt", "leaves out every cell"),
    ((LATCH, GATE), "ss", "record of tt, not of ss"),
])
def test_gate_record_that_does_not_fit_fails(tmp_path, cells, corner, message):
    with pytest.raises(ComparisonError, match=message):
        left_out_of(arguments(tmp_path, decision_leaving_out(LATCH), cells, corner))


def test_garbled_gate_record_fails(tmp_path):
    path = tmp_path / "kit-types.json"
    path.write_text('{"corner": "tt"}')
    with pytest.raises(RecordError, match="missing field"):
        left_out_of(argparse.Namespace(cells=[LATCH], corner="tt", leave_out=str(path)))


def test_no_gate_record_writes_every_cell():
    assert left_out_of(argparse.Namespace(cells=[LATCH, GATE], corner="tt", leave_out=None)) == [LATCH, GATE]
