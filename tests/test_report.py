import argparse
import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from catra import comparison, records
from catra.kit import KitError
from catra import report as reporting
from catra.records import (ArcTables, CellTables, ConstraintPoint, ConstraintTable, HeldoutReport, LimitedCell,
                           MaxCapacitance, PinCapacitance, RefinementSummary, RunOrigin, RunShare, ScanRecord, ScanRow,
                           WidthHeldout, WidthPoint, WidthTable)
from catra.report import ReportError, kit_section, kit_value, kit_widths, liberty_arcs, summary_lines, write_report

from conftest import CASES, TEST_ORIGIN

PS, FF = 1e-12, 1e-15
EARLIER = RunOrigin(commit="abc1234", date="2026-12-19 10:00:00 UTC", cpus="0-7", workers=8)
CORNERS = [(10e-12, 0.5e-15), (10e-12, 142e-15), (1.5e-9, 0.5e-15), (1.5e-9, 142e-15)]


def group(when, rows):
    report = HeldoutReport(worst_error=1.5 * PS, bound=2 * PS, worst_point=(23e-12, 3.3e-15), ok=True, points=[])
    return ArcTables(cell="cell_a", pin="CLK", output="GCLK", timing_type="combinational",
                     timing_sense="positive_unate", data=None, when=when, sides={"fall": rows[0].side},
                     scan=ScanRecord(corners=CORNERS, rows=rows), slews=[10e-12, 1.5e-9], loads=[0.5e-15, 142e-15],
                     values={"cell_fall": [[0, 0], [0, 0]]}, heldout={"cell_fall": report},
                     convergence={"a": 0.05 * PS, "b": 0.12 * PS},
                     refinement=RefinementSummary(rounds=1, fit_points=85, midpoints=36, limited=[]))


def constraint(error=1.5 * PS, pin_edge="rise", when=None, void=(), limited=()):
    """A GATE against CLK table of cell_a; void reasons leave it without values or held-out report."""
    slews = [10e-12, 200e-12, 1.5e-9]
    heldout = HeldoutReport(worst_error=error, worst_point=(100e-12, 600e-12), bound=3 * PS, ok=error <= 3 * PS,
                            points=[])
    points = [ConstraintPoint(related, constrained, 80e-12, 79.6e-12, 11, "") for related in slews
              for constrained in slews[:2]]
    if void:
        points[0] = ConstraintPoint(slews[0], slews[0], None, None, 14, void[0])
    return ConstraintTable(cell="cell_a", pin="GATE", pin_edge=pin_edge, reference="CLK", reference_edge="rise",
                           timing_type="setup_rising", when=when, kind="stay", side="CLK=0 GCLK=0", load=1e-15,
                           related_slews=slews, constrained_slews=slews[:2],
                           values=None if void else [[80e-12, 90e-12]] * 3, points=points,
                           heldout=None if void else heldout,
                           refinement=RefinementSummary(rounds=1, fit_points=6, midpoints=3, limited=list(limited)),
                           transients=120, start_error=9e-12, void=list(void), kit_error=None)


def project(tmp_path, figure=16.4, times=True, reference=True, configuration="ci", name="ci", constraints=(),
            constraint_figure=None, widths=()):
    """The tables of cell_a and signoff's report of signoff/CONFIGURATION.toml, whose name field is name."""
    low = ScanRow("fall", "GATE=0 m0=1", "!GATE", [209e-12, 1260e-12, 241e-12, 1292e-12],
                  [20e-12, 1100e-12, 41e-12, 1150e-12])
    high = ScanRow("fall", "GATE=1 m0=1", "GATE", [200e-12, 1250e-12, 230e-12, 1100e-12],
                   [21e-12, 1101e-12, 52e-12, 1160e-12])
    caps = PinCapacitance(capacitance=1.33 * FF, rise_capacitance=1.34 * FF, fall_capacitance=1.32 * FF, states=[])
    record = CellTables(cell="cell_a", corner="tt", inputs=["CLK", "GATE"], outputs=["GCLK"], capacitance={"CLK": caps},
                        max_capacitance={"GCLK": MaxCapacitance(142e-15, 1.5e-9, [], [])},
                        arcs=[group("!GATE", [low]), group("GATE", [high])], constraints=list(constraints),
                        widths=list(widths), read_by=TEST_ORIGIN,
                        simulated_by=[RunShare(EARLIER, 300), RunShare(TEST_ORIGIN, 21)])
    records.save(record, tmp_path / "build" / "tables" / "tt" / "cell_a.json")

    signoff = tmp_path / "build" / "signoff" / configuration
    (signoff / "models").mkdir(parents=True)
    figures = {} if figure is None else {"kit_median_error_tt_plain_pct": figure}
    if constraint_figure is not None:
        figures["kit_median_error_tt_constraints_pct"] = constraint_figure
    checks = {"liberty": {"status": "open"}, "arcs": {"status": "pass"}}
    if reference:
        checks["reference"] = {"status": "pass", "items": [{"name": "tt/plain", "text": "16.4 % (at most 25)"}]}
    named = {} if name is None else {"name": name}
    (signoff / "report.json").write_text(json.dumps({**named, "figures": figures, "verdict": "OPEN",
                                                     "checks": checks}))
    (signoff / "models" / "reference.tt.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
        "cell_a,D-Q,combinational,cell_rise,0 0,90,100\n"
        "cell_a,D-Q,combinational,cell_rise,0 1,130,100\n"
        "cell_a,D-Q,combinational,cell_rise,1 0,100,100\n")
    entries = comparison.read_reference(signoff / "models" / "reference.tt.csv")
    decision = comparison.decide(entries, {("cell_a", "combinational")}, "tt", "reference.tt.csv")
    records.save(decision, tmp_path / "build" / "tables" / "tt" / "kit-types.json")
    time = tmp_path / "ci-time-2cores.json"
    time.write_text(json.dumps({"seconds": 600, "cores": 2, "cpus": "0,1", "status": 0, "commit": "abc1234",
                                "date": "2026-12-20"}))
    return argparse.Namespace(corner="tt", cells=["cell_a"], tables=str(tmp_path / "build" / "tables"),
                              signoff=str(signoff / "report.json"), times=[str(time)] if times else [],
                              out=str(tmp_path / "reports"), kit_types=None, plots=str(tmp_path / "build" / "plots"))


def test_report_figures(tmp_path):
    text = write_report(project(tmp_path)).read_text()
    assert "| cell_fall | 1.50 | 2.00 | 23.0, 3.30 |" in text
    assert "0.120 ps" in text
    assert "16.4%" in text
    # errors of 10, 30 and 0 percent have the median 10
    assert "| cell_a | combinational | cell_rise | 3 | 10.0 |" in text
    assert "| 0,1 | 2 | 10.0 | 0 | abc1234 | 2026-12-20 |" in text


def test_report_gives_each_arc_type_with_its_histogram_and_plot(tmp_path):
    text = write_report(project(tmp_path)).read_text()
    # errors of 10, 30 and 0 percent, all delays
    assert "| combinational | 3 | 1 | 10.0 | 10.0 |  |" in text
    assert "The gate left no cell out" in text
    assert "   10 to 15 %      1  " in text and "   30 to 35 %      1  " in text
    assert (tmp_path / "build" / "plots" / "kit-combinational.png").is_file()


def test_report_lists_a_cell_that_the_gate_left_out(tmp_path):
    arguments = project(tmp_path)
    path = tmp_path / "build" / "tables" / "tt" / "kit-types.json"
    decision = comparison.KitTypes.load(path)
    records.save(dataclasses.replace(decision, left_out={"cell_b": {"rising_edge": 31.25}}), path)
    text = write_report(arguments).read_text()
    assert "- cell_b: rising_edge 31.2%" in text


def test_report_needs_the_gate_record(tmp_path):
    arguments = project(tmp_path)
    (tmp_path / "build" / "tables" / "tt" / "kit-types.json").unlink()
    with pytest.raises(records.RecordError, match="run `catra gate` first"):
        write_report(arguments)


def test_each_group_lists_its_own_side_states(tmp_path):
    text = write_report(project(tmp_path)).read_text()
    low = text.index("### cell_a CLK->GCLK when !GATE")
    high = text.index("### cell_a CLK->GCLK when GATE")
    assert "| fall | GATE=0 m0=1 | delay | 209.0 | 1260.0 | 241.0 | 1292.0 |" in text[low:high]
    assert "| fall | GATE=0 m0=1 | transition | 20.0 | 1100.0 | 41.0 | 1150.0 |" in text[low:high]
    assert "GATE=1 m0=1" not in text[low:high]
    assert "| fall | GATE=1 m0=1 | delay | 200.0 | 1250.0 | 230.0 | 1100.0 |" in text[high:]
    assert "| fall | GATE=1 m0=1 | transition | 21.0 | 1101.0 | 52.0 | 1160.0 |" in text[high:]
    assert "GATE=0 m0=1" not in text[high:].split("| edge |")[1]
    assert ("| edge | side state | quantity | 10.0 ps, 0.50 fF | 10.0 ps, 142.00 fF | 1500.0 ps, 0.50 fF | "
            "1500.0 ps, 142.00 fF |") in text


def test_report_names_the_runs_that_simulated_the_tables(tmp_path):
    text = write_report(project(tmp_path)).read_text()
    assert (f"| cell_a | {TEST_ORIGIN.describe()} | {EARLIER.describe()}: 300 points; "
            f"{TEST_ORIGIN.describe()}: 21 points |") in text


def test_each_check_has_its_own_status(tmp_path):
    text = write_report(project(tmp_path)).read_text()
    assert "| reference | pass |" in text and "| liberty | open |" in text
    assert "signoff's `reference` check, status pass, gives a median error of 16.4%" in text


def test_report_without_time_records_says_so(tmp_path):
    text = write_report(project(tmp_path, times=False)).read_text()
    assert "No wall-time record of `.ci/run` was given, so this report has no run-time table." in text
    assert "wall time of .ci/run" not in text


# GARBLED INPUT

def test_report_needs_the_kit_median(tmp_path):
    with pytest.raises(ReportError, match="kit_median_error_tt_plain_pct"):
        write_report(project(tmp_path, figure=None))


def test_report_needs_the_reference_check(tmp_path):
    with pytest.raises(ReportError, match="no reference check"):
        write_report(project(tmp_path, reference=False))


def test_missing_time_record_fails_and_writes_nothing(tmp_path):
    arguments = project(tmp_path)
    arguments.times = [str(tmp_path / "ci-time-absent.json")]
    with pytest.raises(records.RecordError, match="does not exist; run `.ci/run` first"):
        write_report(arguments)
    assert not (tmp_path / "reports").exists()


def test_cell_never_characterised_fails_and_writes_nothing(tmp_path):
    arguments = project(tmp_path)
    arguments.cells = ["cell_a", "nokit_cell"]
    with pytest.raises(records.RecordError, match="nokit_cell.json does not exist"):
        write_report(arguments)
    assert not (tmp_path / "reports").exists()


def test_empty_reference_fails(tmp_path):
    csv = tmp_path / "reference.csv"
    csv.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n")
    with pytest.raises(comparison.ComparisonError, match="no entries"):
        kit_section({"figures": {"kit_median_error_tt_plain_pct": 10.0}, "checks": {"reference": {"status": "pass"}}},
                    csv)


# CONSTRAINTS

def section(text, heading="## Constraints"):
    start = text.index(heading)
    return text[start:text.index("\n## ", start + 1)]


def test_constraint_rows(tmp_path):
    void = constraint(pin_edge="fall", when="!SCE", void=["10.0 ps, 10.0 ps: no passing skew"])
    tables = [constraint(1.5 * PS), void]
    text = section(write_report(project(tmp_path, constraints=tables)).read_text())
    assert ("| cell_a | GATE rise | setup_rising | CLK rise | stay | 3x2 | 6 | 120 | 9.0 | 1.50 | 100.0, 600.0 | "
            "none | yes |") in text
    assert ("| cell_a | GATE fall | setup_rising when `!SCE` | CLK rise | stay | 3x2 | 6 | 120 | 9.0 | none |  | none | "
            "no: 10.0 ps, 10.0 ps: no passing skew |") in text
    assert ("Constraint tables written to the Liberty: 1 (1 setup, hold or clock-gating table and 0 pulse-width "
            "tables), worst held-out error 1.50 ps, within the bound of 3.0 ps, in cell_a GATE rise_constraint "
            "setup_rising related_pin CLK; 1 table left out (1 setup, hold or clock-gating table and 0 pulse-width "
            "tables).") in text


def test_constraints_follow_the_arcs(tmp_path):
    text = write_report(project(tmp_path, constraints=[constraint()])).read_text()
    assert text.index("## Arcs") < text.index("## Constraints") < text.index("## Pins")


def test_constraint_row_names_every_reason(tmp_path):
    limited = LimitedCell(axis="related", midpoint=(400e-12, 50e-12), slew_interval=(200e-12, 1.5e-9),
                          load_interval=(10e-12, 200e-12), errors={"value": 3.5 * PS}, bounds={"value": 3 * PS},
                          measured={"value": 90e-12})
    text = section(write_report(project(tmp_path, constraints=[constraint(3.25 * PS, limited=[limited])])).read_text())
    assert ("| 3.25 | 100.0, 600.0 | none | no: held-out error 3.25 ps over 3.0 ps at 100.0 ps, 600.0 ps; midpoint error "
            "3.50 ps over 3.0 ps at 400.0 ps, 50.0 ps, left at the point limit |") in text


def test_constraint_row_gives_the_kit_median_and_its_miss(tmp_path):
    text = section(write_report(project(tmp_path, constraints=[
        dataclasses.replace(constraint(1.5 * PS), kit_error=30.25)])).read_text())
    assert "| 30.2 | no: median error 30.2% against the kit's table, over 25% |" in text


@pytest.mark.parametrize("error, verdict", [(3.001, "over"), (2.999, "within")])
def test_constraint_figure_against_its_bound(tmp_path, error, verdict):
    text = section(write_report(project(tmp_path, constraints=[constraint(error * PS)])).read_text())
    assert ("The worst held-out error over the 1 setup, hold or clock-gating table and 0 pulse-width tables with "
            f"held-out points is {error:.2f} ps, {verdict} the "
            "bound of 3.0 ps, in cell_a GATE rise_constraint setup_rising related_pin CLK at related_pin_transition "
            "100.0 ps, constrained_pin_transition 600.0 ps. The tables of cell_a were written by "
            f"{TEST_ORIGIN.describe()}.") in text


@pytest.mark.parametrize("errors", [(1.25, 2.5), (2.5, 1.25)])
def test_constraint_figure_finds_the_worst_in_either_order(tmp_path, errors):
    tables = [constraint(error * PS, pin_edge=edge) for error, edge in zip(errors, ("rise", "fall"))]
    worst = "rise" if errors[0] > errors[1] else "fall"
    text = section(write_report(project(tmp_path, constraints=tables)).read_text())
    assert f"is 2.50 ps, within the bound of 3.0 ps, in cell_a GATE {worst}_constraint setup_rising" in text


def test_constraint_figure_leaves_void_tables_out_and_says_so(tmp_path):
    tables = [constraint(2 * PS), constraint(void=["a point"]), constraint(void=["another"])]
    text = section(write_report(project(tmp_path, constraints=tables)).read_text())
    assert "with held-out points is 2.00 ps" in text
    assert "2 of the 3 tables are void, with no held-out error, and not part of this figure." in text


def test_constraint_figure_of_void_tables_alone(tmp_path):
    text = section(write_report(project(tmp_path, constraints=[constraint(void=["a point"])])).read_text())
    assert ("None of the 1 setup, hold or clock-gating table and 0 pulse-width tables has a held-out error, so there "
            "is no worst held-out error to set against the bound of 3.0 ps.") in text


def test_constraints_without_tables(tmp_path):
    text = section(write_report(project(tmp_path)).read_text())
    assert ("These records hold no setup, hold, clock-gating or pulse-width table, so there is no worst held-out "
            "error to set against the bound of 3.0 ps.") in text
    assert "These records hold no pulse-width table." in text


@pytest.mark.parametrize("median, verdict", [(25.1, "over"), (24.9, "within")])
def test_kit_constraint_median(tmp_path, median, verdict):
    arguments = project(tmp_path, constraints=[constraint()], constraint_figure=median)
    text = section(write_report(arguments).read_text())
    assert (f"signoff's report `{arguments.signoff}` of `make test` gives a median error of {median:.1f}% against the "
            f"kit's tt constraint tables (kit_median_error_tt_constraints_pct), {verdict} the goal of at most "
            "25%.") in text


def test_missing_kit_constraint_median_is_written_as_missing(tmp_path):
    arguments = project(tmp_path, constraints=[constraint()])
    text = section(write_report(arguments).read_text())
    assert (f"signoff's report `{arguments.signoff}` of `make test` gives no kit_median_error_tt_constraints_pct "
            "figure, so the median error against the kit's tt constraint tables is missing from this report.") in text
    assert "0.0%" not in text


@pytest.mark.parametrize("median", ["18 %", True])
def test_garbled_kit_constraint_median_fails_and_writes_nothing(tmp_path, median):
    with pytest.raises(ReportError, match="kit_median_error_tt_constraints_pct is not a number"):
        write_report(project(tmp_path, constraint_figure=median))
    assert not (tmp_path / "reports").exists()


def test_unfinished_constraint_table_without_a_reason_fails_and_writes_nothing(tmp_path):
    table = constraint()
    table.heldout = None
    with pytest.raises(ValueError, match="has no values and gives no reason"):
        write_report(project(tmp_path, constraints=[table]))
    assert not (tmp_path / "reports").exists()


def test_garbled_constraint_record_fails(tmp_path):
    arguments = project(tmp_path, constraints=[constraint()])
    path = tmp_path / "build" / "tables" / "tt" / "cell_a.json"
    data = json.loads(path.read_text())
    del data["constraints"][0]["kind"]
    path.write_text(json.dumps(data))
    with pytest.raises(records.RecordError, match=r"constraints\[0\]: missing field kind"):
        write_report(arguments)
    assert not (tmp_path / "reports").exists()


# PULSE WIDTHS

WIDTH_SLEWS = [10e-12, 450e-12, 1100e-12, 1600e-12]   # 450 and 1100 ps lie off the kit's grid, 1600 ps past its end
KIT_INDEX = [10e-12, 200e-12, 700e-12, 1500e-12]       # the rise_constraint of cell_a GATE in cases/kit_widths.lib
KIT_VALUES = [150e-12, 260e-12, 480e-12, 900e-12]


def width(error=1 * PS, level="high", values=(181e-12, 330e-12, 700e-12, 950e-12), scalar=False, void=()):
    """A GATE pulse-width table of cell_a; void reasons leave it without values or held-out points."""
    heldout = [WidthHeldout(slew=95e-12, table=200e-12, direct=200e-12 + error, error=error)]
    points = [WidthPoint(slew, "CLK=0 GCLK=0", value, value - 0.4e-12, 9, "", 0.0)
              for slew, value in zip(WIDTH_SLEWS, values)]
    return WidthTable(cell="cell_a", pin="GATE", level=level, output="GCLK", cases=["CLK=0 GCLK=0", "CLK=1 GCLK=0"],
                      slews=list(WIDTH_SLEWS), values=None if void else list(values), scalar=scalar, points=points,
                      heldout=None if void else heldout, limited=[], rounds=1, transients=60, void=list(void),
                      kit_error=None)


@pytest.fixture
def kit_widths_case(monkeypatch):
    monkeypatch.setattr(reporting, "kit_liberty", lambda corner: CASES / "kit_widths.lib")


def test_kit_value_is_linear_between_its_neighbours():
    # off the grid in an inner interval and in the last one
    assert kit_value(KIT_INDEX, KIT_VALUES, 450e-12) == pytest.approx(370e-12, abs=1e-18)
    assert kit_value(KIT_INDEX, KIT_VALUES, 1100e-12) == pytest.approx(690e-12, abs=1e-18)
    assert kit_value(KIT_INDEX, KIT_VALUES, 10e-12) == pytest.approx(150e-12, abs=1e-18)
    assert kit_value(KIT_INDEX, KIT_VALUES, 1500e-12) == pytest.approx(900e-12, abs=1e-18)


@pytest.mark.parametrize("slew", [9.9e-12, 1501e-12])
def test_kit_value_just_outside_the_index_is_none(slew):
    assert kit_value(KIT_INDEX, KIT_VALUES, slew) is None


def test_kit_scalar_holds_at_every_slew():
    assert kit_value(None, [400e-12], 1e-9) == 400e-12


def test_kit_widths_read_rise_as_high_and_fall_as_low():
    found = kit_widths(CASES / "kit_widths.lib", ["cell_a", "cell_b", "nokit_cell"])
    assert sorted(found) == [("cell_a", "GATE", "high"), ("cell_b", "GATE", "low")]
    ((index, values),) = found["cell_a", "GATE", "high"]
    assert index == pytest.approx(KIT_INDEX, abs=1e-18) and values == pytest.approx(KIT_VALUES, abs=1e-18)
    assert found["cell_b", "GATE", "low"] == [(None, [pytest.approx(400e-12, abs=1e-18)])]


def test_kit_widths_of_the_kits_own_tt_liberty():
    from catra.kit import Kit
    found = kit_widths(Kit().liberty_file("tt"), ["sky130_fd_sc_hd__dlxtp_1"])
    ((index, values),) = found["sky130_fd_sc_hd__dlxtp_1", "GATE", "high"]
    assert sorted(found) == [("sky130_fd_sc_hd__dlxtp_1", "GATE", "high")]
    assert index == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9], abs=1e-18)
    assert values == pytest.approx([0.1774742e-9, 0.8333333e-9, 2.5e-9], abs=1e-18)


@pytest.mark.parametrize("old, new, message", [
    ('values("0.1500000000, 0.2600000000, 0.4800000000, 0.9000000000")',
     'values("0.1500000000, 0.2600000000, 0.4800000000")', "has 3 values for 4 slews"),
    ('values("0.4000000000")', 'values("0.4000000000, 0.5")', "has 2 values and no index_1"),
    ('values("0.1500000000, 0.2600000000', 'values("0.1500000000, 0.26x', "not a list of numbers"),
    ('time_unit : "1ns";', 'time_unit : "1us";', "no time_unit of 1ns or 1ps"),
])
def test_garbled_kit_width_table_fails(tmp_path, old, new, message):
    text = (CASES / "kit_widths.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises((ReportError, KitError), match=message):
        kit_widths(path, ["cell_a", "cell_b"])


def test_kit_liberty_cut_short_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text((CASES / "kit_widths.lib").read_text()[:-200])
    with pytest.raises(KitError, match="ends early"):
        kit_widths(path, ["cell_b"])


def test_width_rows_beside_the_kit(tmp_path, kit_widths_case):
    flat = width(level="low", values=(301e-12, 302.5e-12, 303e-12, 300.8e-12), scalar=True)
    text = section(write_report(project(tmp_path, widths=[width(), flat])).read_text())
    assert "pin and level in its `kit_widths.lib`, interpolated linearly in related_pin_transition" in text
    assert ("| cell_a | GATE | high | CLK=0 GCLK=0; CLK=1 GCLK=0 | 4 | 60 | 1.00 | 95.0 | none | yes | "
            "10.0: 181.0 / 150.0; 450.0: 330.0 / 370.0; 1100.0: 700.0 / 690.0; 1600.0: 950.0 / outside |") in text
    assert ("| cell_a | GATE | low | CLK=0 GCLK=0; CLK=1 GCLK=0 | 4 | 60 | 1.00 | 95.0 | none | "
            "yes, as a scalar of 303.0 ps | 10.0: 301.0 / none; 450.0: 302.5 / none; 1100.0: 303.0 / none; "
            "1600.0: 300.8 / none |") in text


def test_width_row_of_a_table_left_out(tmp_path, kit_widths_case):
    tables = [width(3.25 * PS), width(level="low", void=["10.0 ps from CLK=0 GCLK=0: no passing width"])]
    text = section(write_report(project(tmp_path, widths=tables)).read_text())
    assert "| 3.25 | 95.0 | none | no: held-out error 3.25 ps over 3.0 ps at 95.0 ps | 10.0: 181.0 / 150.0;" in text
    assert ("| none |  | none | no: 10.0 ps from CLK=0 GCLK=0: no passing width | none while a point is void |") in text
    assert ("Constraint tables written to the Liberty: none, 2 tables left out (0 setup, hold or clock-gating tables "
            "and 2 pulse-width tables).") in text
    assert "1 of the 2 tables is void, with no held-out error, and not part of this figure." in text


@pytest.mark.parametrize("errors", [(1.25, 2.5), (2.5, 1.25)])
def test_constraint_figure_finds_the_worst_across_a_constraint_and_a_width_table(tmp_path, kit_widths_case, errors):
    constraint_error, width_error = errors
    arguments = project(tmp_path, constraints=[constraint(constraint_error * PS)], widths=[width(width_error * PS)])
    text = section(write_report(arguments).read_text())
    worst = ("GATE rise_constraint setup_rising related_pin CLK at related_pin_transition 100.0 ps"
             if constraint_error > width_error else
             "GATE rise_constraint min_pulse_width (high pulse) related_output_pin GCLK at related_pin_transition "
             "95.0 ps")
    assert ("The worst held-out error over the 1 setup, hold or clock-gating table and 1 pulse-width table with "
            f"held-out points is 2.50 ps, within the bound of 3.0 ps, in cell_a {worst}") in text


def test_report_with_widths_needs_the_kit_liberty(tmp_path, monkeypatch):
    monkeypatch.setattr(reporting, "kit_liberty", lambda corner: tmp_path / "nokit.lib")
    with pytest.raises(ReportError, match="nokit.lib does not exist"):
        write_report(project(tmp_path, widths=[width()]))
    assert not (tmp_path / "reports").exists()


def test_kit_medians_hold_width_entries_by_their_own_timing_type(tmp_path):
    arguments = project(tmp_path, widths=[width()])
    csv = tmp_path / "build" / "signoff" / "ci" / "models" / "reference.tt.csv"
    csv.write_text(csv.read_text() + "cell_a,GATE-GATE,min_pulse_width,rise_constraint,0,190,200\n"
                   "cell_a,GATE-GATE,min_pulse_width,rise_constraint,1,240,200\n"
                   "cell_a,GATE-CLK,setup_rising,rise_constraint,0 0,90,100\n")
    lines = kit_section(json.loads((tmp_path / "build" / "signoff" / "ci" / "report.json").read_text()), csv)
    # errors of 5 and 20 percent have the median 12.5
    assert "| cell_a | min_pulse_width | rise_constraint | 2 | 12.5 |" in lines
    assert "| cell_a | setup_rising | rise_constraint | 1 | 10.0 |" in lines


# THE RUN OF MAKE LIBRARY

def catra(folder, *arguments):
    # cell_a is no kit cell, so the command is run with the kit's cell check left out
    script = ("import sys, catra.cli as cli; cli.known_cells = lambda names, kit: list(names); "
              "sys.exit(cli.main(sys.argv[1:]))")
    return subprocess.run([sys.executable, "-c", script, *arguments], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(Path(__file__).resolve().parent.parent)})


def test_report_after_make_library_alone_names_make_test(tmp_path):
    project(tmp_path, configuration="catra", name="catra")
    result = catra(tmp_path, "report", "--corner", "tt", "cell_a")
    assert result.returncode == 2 and "Traceback" not in result.stderr
    assert result.stderr.splitlines() == ["catra report: build/signoff/ci/report.json does not exist; run `make test` "
                                          "first"]
    assert not (tmp_path / "reports").exists()


def test_library_report_after_make_test_alone_names_make_library(tmp_path):
    project(tmp_path)
    result = catra(tmp_path, "library-report", "--corner", "tt", "cell_a")
    assert result.stderr.splitlines() == ["catra library-report: build/signoff/catra/report.json does not exist; run "
                                          "`make library` first"]


def test_library_report(tmp_path):
    arguments = project(tmp_path, configuration="catra", name="catra")
    del arguments.times
    out = write_report(arguments, "library")
    assert out == tmp_path / "reports" / "library-tt.md"
    lines = out.read_text().splitlines()
    assert lines[0] == "# CATRA library at tt, from make library"
    assert lines[2].startswith("Written by `python -m catra library-report --corner tt cell_a` after `make library`, "
                               "from the tables that its `catra characterise` wrote and signoff's report "
                               f"`{arguments.signoff}` of its `signoff run signoff/catra.toml`.")
    assert arguments.signoff.endswith("build/signoff/catra/report.json")
    assert "| cell_a | combinational | cell_rise | 3 | 10.0 |" in lines
    assert "## Run time" not in lines and not (tmp_path / "reports" / "tt.md").exists()


def test_library_report_names_its_own_run_for_the_kit_constraint_median(tmp_path):
    arguments = project(tmp_path, configuration="catra", name="catra", constraints=[constraint()],
                        constraint_figure=19.0)
    text = section(write_report(arguments, "library").read_text())
    assert f"signoff's report `{arguments.signoff}` of `make library` gives a median error of 19.0%" in text
    assert "| cell_a | GATE rise | setup_rising | CLK rise |" in text


@pytest.mark.parametrize("configuration, name, run, named", [("ci", "ci", "library", "signoff/ci.toml"),
                                                              ("catra", "catra", "test", "signoff/catra.toml"),
                                                              ("ci", None, "test", "no configuration")])
def test_report_of_another_run_fails(tmp_path, configuration, name, run, named):
    arguments = project(tmp_path, configuration=configuration, name=name)
    with pytest.raises(ReportError, match=f"is signoff's report of {named}, not of"):
        write_report(arguments, run)
    assert not (tmp_path / "reports").exists()


# LIBRARY SUMMARY

def library(tmp_path, text, views=("cell_a", "cell_b")):
    """A build/lib folder with the Liberty text at tt and a Verilog view of each cell in views."""
    lib = tmp_path / "lib"
    (lib / "tt").mkdir(parents=True)
    (lib / "tt" / "catra_tt.lib").write_text(text)
    (lib / "verilog").mkdir()
    for cell in views:
        (lib / "verilog" / f"{cell}.v").write_text(f"module {cell} (); endmodule\n")
    return lib


def test_liberty_arcs_counts_every_timing_group():
    assert liberty_arcs(CASES / "summary_library.lib") == {
        "cell_a": ["CLK->GCLK combinational when GATE", "CLK->GCLK combinational when !GATE"],
        "cell_b": ["GATE->Q rising_edge"]}


def test_summary_lines(tmp_path):
    lib = library(tmp_path, (CASES / "summary_library.lib").read_text())
    lines = summary_lines(lib, "tt", ["cell_b", "cell_a"])
    assert lines[0] == (f"Liberty {lib / 'tt' / 'catra_tt.lib'}: 2 cells, 3 timing arcs, with a Verilog view of each "
                        f"cell in {lib / 'verilog'}")
    assert lines[1:3] == ["  cell_b: 1 arc, GATE->Q rising_edge",
                          "  cell_a: 2 arcs, CLK->GCLK combinational when GATE; CLK->GCLK combinational when !GATE"]
    assert "SIGNOFF OPEN means that every check that failed stands in signoff/pending" in lines[3]


CONSTRAINT_PIN = """        pin ("D") {
            direction : input;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("catra_b_D_GATE_setup_falling_rise") {
                    values("0.1");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                when : "!SCE";
            }
        }
        pin ("Q") {"""


def test_summary_lists_constraint_groups_apart_from_arcs(tmp_path):
    text = (CASES / "summary_library.lib").read_text()
    lib = library(tmp_path, text.replace('        pin ("Q") {', CONSTRAINT_PIN, 1))
    lines = summary_lines(lib, "tt", ["cell_b", "cell_a"])
    assert lines[0].startswith(f"Liberty {lib / 'tt' / 'catra_tt.lib'}: 2 cells, 3 timing arcs, 2 constraint groups, "
                               "with a Verilog view")
    assert lines[1:5] == ["  cell_b: 1 arc, GATE->Q rising_edge",
                          "  cell_b: 2 constraint groups, GATE->D setup_falling; GATE->D hold_falling when !SCE",
                          "  cell_a: 2 arcs, CLK->GCLK combinational when GATE; CLK->GCLK combinational when !GATE",
                          "  cell_a: 0 constraint groups"]


@pytest.mark.parametrize("cells, views, found", [
    (["cell_a"], ("cell_a", "cell_b"), "catra_tt.lib also holds cell_b"),
    (["cell_a", "cell_b", "cell_c"], ("cell_a", "cell_b", "cell_c"), "catra_tt.lib lacks cell_c"),
    (["cell_a", "cell_b"], ("cell_a",), "verilog has no Verilog view of cell_b"),
    (["cell_a", "cell_b"], ("cell_a", "cell_b", "cell_c"), "verilog also holds a Verilog view of cell_c")])
def test_summary_needs_the_same_cells_everywhere(tmp_path, cells, views, found):
    lib = library(tmp_path, (CASES / "summary_library.lib").read_text(), views)
    with pytest.raises(ReportError, match=found):
        summary_lines(lib, "tt", cells)


@pytest.mark.parametrize("text, found", [
    ((CASES / "summary_cut_short.lib").read_text(), "ends inside its timing group; the file is cut short"),
    ((CASES / "summary_library.lib").read_text() + "}\n", "closes a group that was never opened"),
    ("library (\"catra_tt\") {\n}\n", "holds no cell group"),
    ((CASES / "summary_library.lib").read_text().replace('related_pin : "GATE";', ""), "has no related_pin"),
    ((CASES / "summary_library.lib").read_text().replace('cell ("cell_b") {', "cell_b {"), "opens a group")])
def test_summary_of_a_garbled_library(tmp_path, text, found):
    lib = library(tmp_path, text)
    with pytest.raises(ReportError, match=found):
        summary_lines(lib, "tt", ["cell_a", "cell_b"])


def test_summary_without_a_library(tmp_path):
    with pytest.raises(records.RecordError, match="does not exist; run `catra liberty` first"):
        summary_lines(tmp_path / "lib", "tt", ["cell_a"])


def test_make_library_ends_with_the_summary_after_signoff():
    # a make that runs these tests would make this one a sub-make, which prints the folders it enters
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-n", "library"], cwd=CASES.parent.parent, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if "signoff run" in line or "catra summary" in line]
    assert "signoff/catra.toml" in lines[-2] and " -m catra summary --corner tt --leave-out build/tables/tt/kit-types.json sky130_fd_sc_hd__" in lines[-1]
    assert result.stdout.splitlines()[-1] == lines[-1]


# PREDICTIONS

def _predictions(switch_states):
    from catra.records import CellPredictions, DeclaredCheck, OrderAnalysis, OrderExample, PredictedWidth

    def analysis(model, states):
        width = PredictedWidth("CLK", "high", ["CLK=0 D=0 Q=1"], states,
                               OrderExample("CLK=0 D=0 Q=1 | IQ=1", ["D rise"], "Q=0 after the pulse, Q=1 without it"))
        return OrderAnalysis(model, "flip-flop", 4, 4, 4, 0, [], [width], [], [], 0.0)
    return CellPredictions("cell_a", analysis("VeriCell", 1), analysis("switch", switch_states), [],
                           [DeclaredCheck("width", "CLK", "negedge", when="!SCE")], [],
                           ["CLK high pulse: ...", "CLK low pulse: ..."], TEST_ORIGIN)


def test_prediction_report_lists_pulse_widths():
    from catra.report import prediction_lines
    lines = prediction_lines([_predictions(5)], "catra predictions-report cell_a")
    assert "| cell | function | reachable states | order-dependent pairs | checks | widths | module paths " \
           "| disagreements |" in lines
    assert "| cell_a | flip-flop / flip-flop | 4 / 4 | 0 of 4 / 0 of 4 | 0 / 0 / 0 | 1 / 1 / 1 | 0 / 0 / 0 | 2 |" in lines
    table = lines.index("| pin | level | VeriCell | switch | declared |")
    assert lines[table + 2:table + 4] == ["| CLK | high | stores (1 state) | stores (5 states) | none |",
                                          "| CLK | low | none | none | width when `!SCE` |"]
    assert "- CLK high: from `CLK=0 D=0 Q=1 \\| IQ=1`, read back by D rise, Q=0 after the pulse, Q=1 without it." \
        in lines
    assert not [line for line in lines if "not an order dependence" in line]
