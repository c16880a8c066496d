import argparse
import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from catra import comparison, records
from catra.records import (ArcTables, CellTables, ConstraintPoint, ConstraintTable, HeldoutReport, LimitedCell,
                           MaxCapacitance, PinCapacitance, RefinementSummary, RunOrigin, RunShare, ScanRecord, ScanRow)
from catra.report import ReportError, kit_section, liberty_arcs, summary_lines, write_report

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
            constraint_figure=None):
    """The tables of cell_a and signoff's report of signoff/CONFIGURATION.toml, whose name field is name."""
    low = ScanRow("fall", "GATE=0 m0=1", "!GATE", [209e-12, 1260e-12, 241e-12, 1292e-12])
    high = ScanRow("fall", "GATE=1 m0=1", "GATE", [200e-12, 1250e-12, 230e-12, 1100e-12])
    caps = PinCapacitance(capacitance=1.33 * FF, rise_capacitance=1.34 * FF, fall_capacitance=1.32 * FF, states=[])
    record = CellTables(cell="cell_a", corner="tt", inputs=["CLK", "GATE"], outputs=["GCLK"], capacitance={"CLK": caps},
                        max_capacitance={"GCLK": MaxCapacitance(142e-15, 1.5e-9, [], [])},
                        arcs=[group("!GATE", [low]), group("GATE", [high])], constraints=list(constraints),
                        read_by=TEST_ORIGIN,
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
    assert "| fall | GATE=0 m0=1 | 209.0 | 1260.0 | 241.0 | 1292.0 |" in text[low:high]
    assert "GATE=1 m0=1" not in text[low:high]
    assert "| fall | GATE=1 m0=1 | 200.0 | 1250.0 | 230.0 | 1100.0 |" in text[high:]
    assert "GATE=0 m0=1" not in text[high:].split("| edge |")[1]
    assert "| edge | side state | 10.0 ps, 0.50 fF | 10.0 ps, 142.00 fF | 1500.0 ps, 0.50 fF | 1500.0 ps, 142.00 fF |" in text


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
    assert ("Constraint tables written to the Liberty: 1, worst held-out error 1.50 ps, within the bound of 3.0 ps, "
            "in cell_a GATE rise_constraint setup_rising related_pin CLK; 1 table left out.") in text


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
    assert (f"The worst held-out error over every setup, hold and clock-gating table is {error:.2f} ps, {verdict} the "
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
    assert "table is 2.00 ps" in text
    assert "2 of the 3 tables are void, with no held-out error, and not part of this figure." in text


def test_constraint_figure_of_void_tables_alone(tmp_path):
    text = section(write_report(project(tmp_path, constraints=[constraint(void=["a point"])])).read_text())
    assert ("None of the 1 setup, hold and clock-gating tables has a held-out error, so there is no worst held-out "
            "error to set against the bound of 3.0 ps.") in text


def test_constraints_without_tables(tmp_path):
    text = section(write_report(project(tmp_path)).read_text())
    assert ("These records hold no setup, hold or clock-gating table, so there is no worst held-out error to set "
            "against the bound of 3.0 ps.") in text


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
