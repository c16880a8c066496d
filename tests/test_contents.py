import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import pytest

from catra import cli, comparison, contents, liberty, records
from catra.constraints import HELDOUT_BOUND
from catra.contents import ContentsError, LeftOut
from catra.kit import CORNERS, parse_liberty_header
from catra.records import (CellTables, MaxCapacitance, PinCapacitance, RunOrigin, RunShare, WidthHeldout, WidthTable)

from conftest import TEST_ORIGIN
from test_liberty import (CELL, FUNCTION, GATE_CELL, GATE_FUNCTION, GATE_VIEW, VIEW, arc, assert_opensta_and_yosys_read,
                          constraint, gate_constraints, kit_header, latch_constraints)

ROOT = Path(__file__).parent.parent
FIXTURES = Path(__file__).parent / "fixtures"
SCAN = "sky130_fd_sc_hd__sdfxtp_4"
OTHER = RunOrigin(commit="abc1234", date="2026-12-19 10:00:00 UTC", cpus="0-7", workers=8)
LONG = ("left out of the Liberty: held-out error 3.20 ps (bound 3 ps) at 1270.4 ps, 47.5 ps, and a midpoint 3.40 ps "
        "off at 983.4 ps, 66.2 ps with both axes at their 7 points")

# rows of the written cells, of the library and of other parts of the study
LATCH_ROWS = [f"study:constraints:{CELL}/D/setup_falling/rise_constraint   {LONG}",
              f"study:constraints:{CELL}/GATE/min_pulse_width/rise_constraint   left out of the Liberty: held-out "
              "error 3.50 ps (bound 3 ps)"]
GATE_ROWS = [f"study:equivalence:{GATE_CELL}   a row of another part that names a written cell"]
LIBERTY_ROWS = ["catra:liberty:ss/present   the ss corner is not characterised yet; only tt is built",
                "ci:liberty:ff/present   the ff corner is not characterised yet; only tt is built",
                f"catra:liberty:{SCAN}/tt/present   not characterised yet; it needs the ff and test_cell groups",
                "study:liberty:power   internal_power and leakage_power are not characterised yet; the library holds "
                "timing only"]
OTHER_ROWS = ["study:strengths:p-width-x16.00   the strength rule leaves this fight at X",
              f"study:constraints:{SCAN}/D/setup_rising/rise_constraint   a row of a cell not written",
              "study:skew:sweep   the ngspice skew sweep is not built yet"]


def pending_file(folder, rows):
    path = folder / "pending"
    path.write_text("# rows\n\n# CORNERS AND CELLS\n" + "\n".join(rows) + "\n")
    return path


def pending(folder, rows=LATCH_ROWS + GATE_ROWS + LIBERTY_ROWS + OTHER_ROWS):
    return contents.read_pending(pending_file(folder, rows))


def width(pin, level, error=1e-12, cell=CELL):
    slews = [20e-12, 300e-12, 1500e-12]
    return WidthTable(cell=cell, pin=pin, level=level, output="Q", cases=["D=1"], slews=slews,
                      values=[200e-12, 210e-12, 260e-12], scalar=False, points=[],
                      heldout=[WidthHeldout(slew=100e-12, table=205e-12, direct=205e-12 + error, error=error)],
                      limited=[], rounds=1, transients=40, void=[], kit_error=None)


def cell_tables(cell, inputs, output, arcs, constraints, widths, origin):
    caps = PinCapacitance(capacitance=1.33e-15, rise_capacitance=1.34e-15, fall_capacitance=1.32e-15, states=[])
    return CellTables(cell=cell, corner="tt", inputs=inputs, outputs=[output],
                      capacitance={pin: caps for pin in inputs},
                      max_capacitance={output: MaxCapacitance(max_capacitance=142e-15, slew=1.5e-9, loads=[],
                                                              slews=[])},
                      arcs=arcs, constraints=constraints, widths=widths, read_by=origin,
                      simulated_by=[RunShare(origin, 1)])


def converged(arc_tables):
    return dataclasses.replace(arc_tables, convergence={"cell_rise": 0.1e-12})


def latch(origin=TEST_ORIGIN, constraints=None, widths=None, failed=()):
    """dlxtp_1 with its setup of D rising over the bound, as the pending rows list it, and GATE high kept."""
    if constraints is None:
        constraints = latch_constraints()
        constraints[0] = constraint("D", "rise", "GATE", "setup_falling", 160e-12, error=HELDOUT_BOUND + 0.2e-12)
    return cell_tables(CELL, ["D", "GATE"], "Q",
                       [converged(arc("D", "Q", "combinational", "positive_unate", failed=failed)),
                        converged(arc("GATE", "Q", "rising_edge", "non_unate"))],
                       constraints, [width("GATE", "high")] if widths is None else widths, origin)


def clock_gate(origin=TEST_ORIGIN):
    arcs = [converged(dataclasses.replace(arc("CLK", "GCLK", "combinational", "positive_unate", when=when),
                                          cell=GATE_CELL)) for when in ("!GATE", "GATE")]
    return cell_tables(GATE_CELL, ["CLK", "GATE"], "GCLK", arcs, gate_constraints(), [], origin)


def library(cells, rows):
    views = {CELL: VIEW, GATE_CELL: GATE_VIEW}
    functions = {CELL: FUNCTION, GATE_CELL: GATE_FUNCTION}
    return liberty.library_text("catra_tt", CORNERS["tt"], kit_header(), cells,
                                {cell.cell: views[cell.cell] for cell in cells},
                                {cell.cell: functions[cell.cell] for cell in cells}, rows)


def comment(text):
    """The contents comment of a Liberty text, its lines without the ' * ' before each."""
    lines = text.splitlines()
    assert lines[1] == "/*", lines[:3]
    end = lines.index(" */")
    found = lines[2:end]
    assert all(line == " *" or line.startswith(" * ") for line in found), found
    return [line[3:] for line in found]


def run_line(lines):
    return next(index for index, line in enumerate(lines) if line.startswith("run"))


def flat(lines):
    return " ".join(" ".join(lines).split())


def key_and_reason(row):
    key, reason = row.split(None, 1)
    return key, reason


# THE LIBERTY HEADER

def test_header_lists_every_row_of_the_written_cells(tmp_path):
    text = library([latch(), clock_gate()], pending(tmp_path))
    found = comment(text)
    assert text.splitlines()[0].startswith("/* catra_tt: written by catra.liberty")
    assert text.splitlines()[len(found) + 3].startswith('library ("catra_tt")')
    for row in LATCH_ROWS + GATE_ROWS + LIBERTY_ROWS:
        key, reason = key_and_reason(row)
        assert any(line.strip() == key for line in found), key
        assert reason in flat(found), reason
    for row in OTHER_ROWS:
        assert key_and_reason(row)[0] not in text


def test_header_sections(tmp_path):
    found = comment(library([latch(), clock_gate()], pending(tmp_path)))
    assert flat(found[:run_line(found)]) == ("What this library holds and leaves out, from the measured records of its "
                                             f"cells and the rows of {tmp_path / 'pending'}.")
    start = run_line(found)
    assert found[start:start + 3] == ["run: commit test, 2026-12-20 00:00:00 UTC", "corner: tt",
                                      f"cells: {CELL}, {GATE_CELL}"]
    latch_part = found[found.index(CELL):found.index(GATE_CELL)]
    assert latch_part[1] == "  timing arcs: 2 (combinational 1, rising_edge 1)"
    assert latch_part[2:4] == ["  constraint tables: D setup_falling fall_constraint, D hold_falling rise_constraint, "
                               "D hold_falling", "      fall_constraint"]
    assert latch_part[4] == "  pulse widths: GATE min_pulse_width high"
    rest = found[found.index(GATE_CELL):]
    gate_part = rest[:rest.index("")]
    assert gate_part[1] == "  timing arcs: 2 (combinational 2)"
    assert "  pulse widths: none" in gate_part
    assert gate_part[-3:] == ["  left out:", f"    study:equivalence:{GATE_CELL}",
                              "        a row of another part that names a written cell"]


def test_a_removed_cell_leaves_the_header_and_the_readme(tmp_path):
    rows = pending(tmp_path)
    both = contents.describe([latch(), clock_gate()], "tt", rows)
    assert GATE_CELL in "\n".join(contents.markdown_lines(both))
    text = library([latch()], rows)
    one = contents.describe([latch()], "tt", rows)
    assert GATE_CELL not in text
    assert GATE_CELL not in "\n".join(contents.markdown_lines(one))
    assert [cell.cell for cell in one.cells] == [CELL]
    # the latch stays whole
    found = comment(text)
    assert found[run_line(found) + 2] == f"cells: {CELL}"
    assert all(key_and_reason(row)[0] in text for row in LATCH_ROWS)


def test_a_row_of_a_cell_not_written_stands_as_not_written(tmp_path):
    described = contents.describe([latch(), clock_gate()], "tt", pending(tmp_path))
    key, reason = key_and_reason(LIBERTY_ROWS[2])
    assert LeftOut(SCAN, key, reason, True) in described.not_written
    assert [item.scope for item in described.not_written] == ["ss corner", "ff corner", SCAN, "library"]
    found = comment(library([latch(), clock_gate()], pending(tmp_path)))
    start = found.index("not written:")
    assert found[start + 1:] == [
        "  catra:liberty:ss/present", "      the ss corner is not characterised yet; only tt is built",
        "  ci:liberty:ff/present", "      the ff corner is not characterised yet; only tt is built",
        f"  {key}", f"      {reason}",
        "  study:liberty:power",
        "      internal_power and leakage_power are not characterised yet; the library holds timing only"]
    assert f"| {SCAN} | `{key}` | {reason} |" in contents.markdown_lines(described)


def test_a_liberty_row_of_a_written_cell_stands_under_that_cell(tmp_path):
    row = f"catra:liberty:{CELL}/tt/present   not characterised yet; its arcs and its D checks are not built"
    described = contents.describe([latch()], "tt", pending(tmp_path, [row] + LIBERTY_ROWS))
    assert LeftOut(CELL, *key_and_reason(row), True) in described.cells[0].left_out
    assert all(item.key != key_and_reason(row)[0] for item in described.not_written)


def test_nothing_left_out(tmp_path):
    text = library([clock_gate()], pending(tmp_path, OTHER_ROWS))
    found = comment(text)
    assert "  left out: nothing" in found
    assert found[-1] == f"not written: nothing that {tmp_path / 'pending'} lists under a liberty check"
    assert "| | none |" in "\n".join(contents.markdown_lines(contents.describe([clock_gate()], "tt",
                                                                             pending(tmp_path, OTHER_ROWS))))


# TABLES LEFT OUT WITH NO ROW

def test_tables_left_out_with_no_row_are_named(tmp_path):
    tables = latch_constraints()
    tables[0] = constraint("D", "rise", "GATE", "setup_falling", 160e-12, error=HELDOUT_BOUND + 0.2e-12)
    tables[3] = constraint("D", "fall", "GATE", "hold_falling", -20e-12, error=HELDOUT_BOUND + 0.1e-12)
    record = latch(constraints=tables, widths=[width("GATE", "high", error=HELDOUT_BOUND + 0.5e-12),
                                               width("D", "low", error=HELDOUT_BOUND + 0.5e-12)],
                   failed=("cell_fall",))
    left = contents.describe([record], "tt", pending(tmp_path)).cells[0].left_out
    listed = [item.key for item in left if item.listed]
    unlisted = [item.key for item in left if not item.listed]
    assert listed == [key_and_reason(row)[0] for row in LATCH_ROWS]
    # the GATE width and the setup of D rising have their rows; the rest have none
    assert unlisted == ["D->Q combinational cell_fall", "D hold_falling fall_constraint", "D min_pulse_width low"]
    reasons = {item.key: item.reason for item in left}
    assert reasons["D hold_falling fall_constraint"].startswith("measured and not written, and no row lists it: "
                                                               "held-out error 3.10 ps over 3.0 ps")
    assert reasons["D->Q combinational cell_fall"].endswith("held-out error 0.00 ps over its bound 2.00 ps")
    assert contents.describe([record], "tt", pending(tmp_path)).cells[0].widths == []
    lines = contents.markdown_lines(contents.describe([record], "tt", pending(tmp_path)))
    assert any(line.startswith(f"| {CELL} | none (D hold_falling fall_constraint) |") for line in lines)


def test_a_table_just_within_its_bound_is_written(tmp_path):
    tables = latch_constraints()
    tables[0] = constraint("D", "rise", "GATE", "setup_falling", 160e-12, error=HELDOUT_BOUND)
    record = latch(constraints=tables, widths=[width("GATE", "high", error=HELDOUT_BOUND)])
    described = contents.describe([record], "tt", pending(tmp_path, LIBERTY_ROWS)).cells[0]
    assert "D setup_falling rise_constraint" in described.constraints
    assert described.widths == ["GATE min_pulse_width high"]
    assert [item for item in described.left_out if not item.listed] == []


# RUNS

@pytest.mark.parametrize("first", [TEST_ORIGIN, OTHER])
def test_runs_one_line_when_all_agree_else_one_a_cell(tmp_path, first):
    second = OTHER if first is TEST_ORIGIN else TEST_ORIGIN
    rows = pending(tmp_path)
    found = comment(library([latch(first), clock_gate(first)], rows))
    assert found[run_line(found)] == f"run: commit {first.commit}, {first.date}"
    found = comment(library([latch(first), clock_gate(second)], rows))
    start = run_line(found)
    assert found[start:start + 3] == ["runs:", f"  {CELL}: commit {first.commit}, {first.date}",
                                      f"  {GATE_CELL}: commit {second.commit}, {second.date}"]
    lines = contents.markdown_lines(contents.describe([latch(first), clock_gate(second)], "tt", rows))
    assert (f"{CELL} by commit {first.commit} on {first.date}; {GATE_CELL} by commit {second.commit} on "
            f"{second.date}.") in lines[0]


def test_a_cell_measured_twice_fails(tmp_path):
    with pytest.raises(ContentsError, match="measured twice"):
        contents.describe([latch(), latch()], "tt", pending(tmp_path))


# LINE LENGTH AND COMMENT END

def test_every_line_of_the_header_fits(tmp_path):
    rows = contents.read_pending(ROOT / "signoff" / "pending")
    text = library([latch(), clock_gate()], rows)
    found = comment(text)
    assert max(len(line) for line in text.splitlines()[:len(found) + 3]) <= 118
    assert LONG.split(":")[0] in flat(found)


def test_a_reason_that_would_end_the_comment_fails(tmp_path):
    rows = pending(tmp_path, [f"study:constraints:{CELL}/D/x   left out */ of the Liberty"])
    with pytest.raises(liberty.LibertyError, match="Liberty comment"):
        library([latch()], rows)


def test_opensta_and_yosys_read_the_header(tmp_path):
    text = library([latch(), clock_gate()], contents.read_pending(ROOT / "signoff" / "pending"))
    assert "study:liberty:power" in text
    assert_opensta_and_yosys_read(tmp_path, text)


# THE PENDING LIST

def test_the_project_pending_list_reads_and_holds_the_power_row():
    rows = contents.read_pending(ROOT / "signoff" / "pending").rows
    assert ("study:liberty:power", "internal_power and leakage_power are not characterised yet; the library holds "
            "timing only") in [(row.key, row.reason) for row in rows]


@pytest.mark.parametrize("line, problem", [
    ("study:skew:sweep", "is not a row"),
    ("study:skew:sweep   ", "is not a row"),
    ("studyskew   the skew sweep", "is not a row"),
    ("study::sweep   the skew sweep", "is not a row"),
    ("   study:skew:sweep   indented", "is not a row"),
    ("catra:liberty:ss/present   again", "repeats the key catra:liberty:ss/present of line 4")])
def test_a_garbled_row_fails_with_one_line(tmp_path, line, problem):
    path = pending_file(tmp_path, LIBERTY_ROWS + [line])
    with pytest.raises(ContentsError) as raised:
        contents.read_pending(path)
    message = str(raised.value)
    assert "\n" not in message
    assert f"{path} line 8" in message and problem in message


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(ContentsError, match="absent does not exist"):
        contents.read_pending(tmp_path / "absent")


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def catra(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "catra", *arguments], cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("garbled", [True, False])
def test_liberty_command_with_a_garbled_or_missing_list_stops_in_one_line(tmp_path, garbled):
    # the list is read once the header and the tables are
    header = parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text())
    (tmp_path / "build" / "views").mkdir(parents=True)
    (tmp_path / "build" / "views" / "header.tt.json").write_text(json.dumps(header))
    records.save(latch(), tmp_path / "build" / "tables" / "tt" / f"{CELL}.json")
    before = files(tmp_path)
    arguments = ["liberty", CELL]
    if garbled:
        arguments += ["--pending", str(pending_file(tmp_path, ["study:skew:sweep"]))]
    result = catra(tmp_path, *arguments)
    assert result.returncode == 2 and "Traceback" not in result.stderr, result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    expected = f"{tmp_path / 'pending'} line 4" if garbled else "signoff/pending does not exist"
    assert expected in result.stderr
    assert [name for name in files(tmp_path) if name != "pending"] == before


# THE README BLOCK

README = ("# Project\n\nThis release measures two cells.\n\n" + contents.README_START + "\nold table\n\nold text\n"
          + contents.README_END + "\n\n## Commands\n\ntext after\n")


def test_readme_rewrite_keeps_everything_outside_the_markers(tmp_path):
    described = contents.describe([latch(), clock_gate()], "tt", pending(tmp_path))
    lines = contents.markdown_lines(described)
    text = contents.readme_with(README, lines)
    before, after = README.split(contents.README_START)[0], README.split(contents.README_END)[1]
    assert text == before + contents.README_START + "\n" + "\n".join(lines) + "\n" + contents.README_END + after
    assert contents.readme_with(text, lines) == text
    assert "old table" not in text


@pytest.mark.parametrize("readme, problem", [
    ("# Project\n\nno markers\n", "0 times and"),
    (README.replace(contents.README_END, ""), f"{contents.README_END} 0 times"),
    (README.replace(contents.README_START, ""), f"{contents.README_START} 0 times"),
    (README + contents.README_START + "\n", f"{contents.README_START} 2 times"),
    (README.replace(contents.README_START, "@").replace(contents.README_END, contents.README_START)
     .replace("@", contents.README_END), "before the start marker")])
def test_readme_rewrite_fails_without_its_markers(readme, problem):
    with pytest.raises(ContentsError) as raised:
        contents.readme_with(readme, ["| table |"], "README.md")
    assert problem in str(raised.value) and "\n" not in str(raised.value)


def test_the_project_readme_holds_the_markers_once():
    text = (ROOT / "README.md").read_text()
    assert contents.readme_with(text, ["x"]).count("\nx\n") == 1


def test_readme_table_of_the_written_library(tmp_path):
    lines = contents.markdown_lines(contents.describe([latch(), clock_gate()], "tt", pending(tmp_path)))
    assert lines[0] == ("The Liberty `catra_tt` of the last `make library` holds 2 cells at the tt corner. Its tables "
                        "were written by commit test on 2026-12-20 00:00:00 UTC.")
    assert (f"| {CELL} | 2 (combinational 1, rising_edge 1) | D setup_falling fall_constraint, D hold_falling "
            "rise_constraint, D hold_falling fall_constraint | GATE min_pulse_width high |") in lines
    assert f"| {CELL} | `{key_and_reason(LATCH_ROWS[0])[0]}` | {LONG} |" in lines
    assert "| library | `study:liberty:power` | internal_power and leakage_power are not characterised yet; the " \
           "library holds timing only |" in lines
    assert not any("study:strengths" in line or "study:skew" in line for line in lines)


# THE LIBRARY-REPORT COMMAND

def report_project(folder, readme=README):
    """Tables, Liberty, signoff report, pending list and README of one make library run of both cells."""
    cells = [latch(), clock_gate()]
    for record in cells:
        records.save(record, folder / "build" / "tables" / "tt" / f"{record.cell}.json")
    rows = pending(folder)
    liberty.write(folder / "build" / "lib" / "tt" / "catra_tt.lib", library(cells, rows))
    signoff = folder / "build" / "signoff" / "catra"
    (signoff / "models").mkdir(parents=True)
    (signoff / "report.json").write_text(json.dumps({
        "name": "catra", "figures": {"kit_median_error_tt_plain_pct": 16.4}, "verdict": "OPEN",
        "checks": {"reference": {"status": "pass", "items": []}, "liberty": {"status": "open"}}}))
    (signoff / "models" / "reference.tt.csv").write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                                                         f"{CELL},D-Q,combinational,cell_rise,0 0,90,100\n")
    entries = comparison.read_reference(signoff / "models" / "reference.tt.csv")
    records.save(comparison.decide(entries, {(CELL, "combinational")}, "tt", "reference.tt.csv"),
                 folder / "build" / "tables" / "tt" / "kit-types.json")
    (folder / "README.md").write_text(readme)
    return ["library-report", "--corner", "tt", "--tables", str(folder / "build" / "tables"),
            "--signoff", str(signoff / "report.json"), "--out", str(folder / "reports"),
            "--lib", str(folder / "build" / "lib"), "--pending", str(folder / "pending"),
            "--readme", str(folder / "README.md"), "--plots", str(folder / "build" / "plots"), CELL, GATE_CELL]


def test_library_report_rewrites_the_readme_block(tmp_path, capsys):
    arguments = report_project(tmp_path)
    assert cli.main(arguments) == 0, capsys.readouterr().err
    text = (tmp_path / "README.md").read_text()
    lines = contents.markdown_lines(contents.describe([latch(), clock_gate()], "tt", pending(tmp_path)))
    assert text == contents.readme_with(README, lines)
    assert (tmp_path / "reports" / "library-tt.md").is_file()


def test_library_report_without_markers_writes_nothing(tmp_path, capsys):
    arguments = report_project(tmp_path, readme="# Project\n\nno markers\n")
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "must hold each marker line" in error[0]
    assert (tmp_path / "README.md").read_text() == "# Project\n\nno markers\n"
    assert not (tmp_path / "reports").exists()


def test_library_report_of_cells_the_liberty_does_not_hold(tmp_path, capsys):
    arguments = report_project(tmp_path)
    assert cli.main(arguments[:-1]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and f"holds {GATE_CELL}, {CELL}, not the cells named, {CELL};" in error[0]
    assert (tmp_path / "README.md").read_text() == README
