import dataclasses
import json
import os

import pytest

from catra import gate
from catra.cli import main
from catra.records import CellTables, RecordError, from_json, to_json

from conftest import TEST_ORIGIN

PS = 1e-12
CELL = "sky130_fd_sc_hd__dlxtp_1"


def record_data(heldout_error=1 * PS, heldout_bound=2 * PS, change=0.1 * PS, limited=(), constraints=(), widths=()):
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
            "max_capacitance": {}, "arcs": [arc], "constraints": list(constraints), "widths": list(widths),
            "read_by": origin,
            "simulated_by": [{"origin": origin, "points": 4}]}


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
    line, written, figure = gate.summary([record(heldout_error=1.25 * PS, change=0.125 * PS)])
    assert figure == ("constraint tables: 0 in these records (0 setup, hold or clock-gating tables and 0 pulse-width "
                      "tables), none with a held-out error, so no worst held-out error against the bound of 3.0 ps")
    assert written == ("constraint tables written to the Liberty: none, 0 tables left out (0 setup, hold or "
                       "clock-gating tables and 0 pulse-width tables)")
    assert line == (f"{CELL} D->Q 2x2, worst held-out error: cell_rise 1.25 ps (bound 2.00 ps); "
                    "step halving moved 0.125 ps at most")


# CONSTRAINT TABLES

def constraint_table(error=1 * PS, pin_edge="rise", timing_type="setup_falling", when=None, limited=(), void=(),
                     points=(), transients=40):
    """A D against GATE table of 3 by 3 points in its JSON form; void reasons leave it without values."""
    slews = [10e-12, 100e-12, 1500e-12]
    heldout = {"worst_error": error, "worst_point": [50e-12, 400e-12], "bound": 3 * PS, "ok": error <= 3 * PS,
               "points": []}
    return {"cell": CELL, "pin": "D", "pin_edge": pin_edge, "reference": "GATE", "reference_edge": "fall",
            "timing_type": timing_type, "when": when, "kind": "switch", "side": "GATE=1 Q=0", "load": 1e-15,
            "related_slews": slews, "constrained_slews": slews,
            "values": None if void else [[100e-12] * 3] * 3, "points": list(points),
            "heldout": None if void else heldout,
            "refinement": {"rounds": 1, "fit_points": 9, "midpoints": 4, "limited": list(limited)},
            "transients": transients, "start_error": 9 * PS, "void": list(void), "kit_error": None}


def limited_midpoint(error):
    return {"axis": "related", "midpoint": [400e-12, 50e-12], "slew_interval": [100e-12, 1500e-12],
            "load_interval": [10e-12, 100e-12], "errors": {"value": error}, "bounds": {"value": 3 * PS},
            "measured": {"value": 120e-12}}


def point(void=""):
    value, failing = (None, None) if void else (110e-12, 109.6e-12)
    return {"related_slew": 100e-12, "constrained_slew": 10e-12, "value": value, "failing": failing, "runs": 12,
            "void": void}


def constrained(*tables):
    return record(constraints=tables)


def test_constraint_heldout_just_past_its_bound_is_a_miss():
    (line,) = gate.misses([constrained(constraint_table(3.001 * PS))])
    assert line == (f"{CELL} D rise_constraint setup_falling related_pin GATE: held-out error 3.00 ps over 3.0 ps at "
                    "50.0 ps, 400.0 ps")
    assert not gate.misses([constrained(constraint_table(2.999 * PS))])


def test_constraint_miss_names_its_edge_timing_type_and_when():
    table = constraint_table(3.5 * PS, pin_edge="fall", timing_type="hold_rising", when="!SCE")
    (line,) = gate.misses([constrained(table)])
    assert line.startswith(f"{CELL} D fall_constraint hold_rising related_pin GATE when !SCE: held-out error 3.50 ps")


def test_constraint_miss_names_every_reason():
    table = constraint_table(3.5 * PS, limited=[limited_midpoint(4 * PS), limited_midpoint(1 * PS)])
    (line,) = gate.misses([constrained(table)])
    assert "held-out error 3.50 ps over 3.0 ps" in line
    assert "; midpoint error 4.00 ps over 3.0 ps at 400.0 ps, 50.0 ps, left at the point limit" in line
    assert "1.00 ps" not in line


def test_limited_midpoint_past_the_bound_is_a_miss():
    assert gate.misses([constrained(constraint_table(limited=[limited_midpoint(3.001 * PS)]))])
    assert not gate.misses([constrained(constraint_table(limited=[limited_midpoint(2.999 * PS)]))])


def test_void_table_is_a_miss_with_every_reason():
    reasons = ["100.0 ps, 10.0 ps: the output never switched", "1500.0 ps, 10.0 ps: no passing skew"]
    (line,) = gate.misses([constrained(constraint_table(void=reasons, points=[point("never switched")]))])
    assert line == f"{CELL} D rise_constraint setup_falling related_pin GATE: " + "; ".join(reasons)


def test_void_point_missing_from_the_void_list_is_a_miss():
    (line,) = gate.misses([constrained(constraint_table(points=[point(), point("no passing skew")]))])
    assert line.endswith(": void point at 100.0 ps, 10.0 ps: no passing skew")
    assert not gate.misses([constrained(constraint_table(points=[point()]))])


def test_unfinished_table_without_a_reason_fails():
    table = constraint_table()
    table["heldout"] = None
    with pytest.raises(ValueError, match="no values and gives no reason"):
        gate.misses([constrained(table)])


@pytest.mark.parametrize("errors", [(1.25, 2.75), (2.75, 1.25)])
def test_worst_constraint_found_in_either_order(errors):
    first, second = (constraint_table(error * PS, pin_edge=edge) for error, edge in zip(errors, ("rise", "fall")))
    worst_edge = "rise" if errors[0] > errors[1] else "fall"
    figure = gate.summary([constrained(first, second)])[-1]
    assert figure == ("constraint tables: worst held-out error 2.75 ps over 2 of 2 tables (2 setup, hold or "
                      "clock-gating tables and 0 pulse-width tables with held-out points), within the bound of "
                      f"3.0 ps, in {CELL} D {worst_edge}_constraint setup_falling related_pin GATE at "
                      "related_pin_transition 50.0 ps, constrained_pin_transition 400.0 ps")


@pytest.mark.parametrize("errors", [(1.25, 3.25), (3.25, 1.25)])
def test_worst_constraint_found_across_records_in_either_order(errors):
    cells = [constrained(constraint_table(error * PS)) for error in errors]
    cells[1].cell = "sky130_fd_sc_hd__dlclkp_4"
    worst = cells[0].cell if errors[0] > errors[1] else cells[1].cell
    figure = gate.summary(cells)[-1]
    assert "worst held-out error 3.25 ps over 2 of 2 tables (2 setup, hold or clock-gating" in figure
    assert "with held-out points), over the bound of 3.0 ps" in figure
    assert f"in {worst} D rise_constraint" in figure


def test_figure_leaves_out_void_tables_and_says_so():
    tables = [constraint_table(2 * PS), constraint_table(void=["10.0 ps, 10.0 ps: no passing skew"])]
    figure = gate.summary([constrained(*tables)])[-1]
    assert "worst held-out error 2.00 ps over 1 of 2 tables" in figure
    assert figure.endswith("; 1 table without held-out points")


def test_figure_of_void_tables_alone_is_missing():
    figure = gate.summary([constrained(constraint_table(void=["10.0 ps, 10.0 ps: no passing skew"]))])[-1]
    assert figure == ("constraint tables: 1 in these records (1 setup, hold or clock-gating table and 0 pulse-width "
                      "tables), none with a held-out error, so no worst held-out error against the bound of 3.0 ps")


def test_summary_line_of_each_constraint_table():
    tables = [constraint_table(1.5 * PS, when="!SCE", transients=1), constraint_table(void=["a", "b"])]
    lines = gate.summary([constrained(*tables)])
    assert lines[1:3] == [
        f"{CELL} D rise_constraint setup_falling related_pin GATE when !SCE 3x3, worst held-out error 1.50 ps at "
        "related_pin_transition 50.0 ps, constrained_pin_transition 400.0 ps; 1 transient",
        f"{CELL} D rise_constraint setup_falling related_pin GATE 3x3, no held-out error, 2 void points; 40 transients"]


@pytest.mark.parametrize("field, value, found", [
    ("heldout", "3 ps", "expected a mapping"), ("values", [[1e-10, "x"]], "expected a number"),
    ("void", "none", "expected a list")])
def test_garbled_constraint_table_fails(field, value, found):
    table = constraint_table()
    table[field] = value
    with pytest.raises(RecordError, match=found):
        constrained(table)


def test_constraint_table_without_a_field_fails():
    table = constraint_table()
    del table["transients"]
    with pytest.raises(RecordError, match="missing field transients"):
        constrained(table)


def test_record_without_its_constraints_fails():
    broken = record_data()
    del broken["constraints"]
    with pytest.raises(RecordError, match="missing field constraints"):
        from_json(CellTables, broken)


# THE COMMAND

LIBERTY = """library (catra_tt) {
  cell ("%s") {
    pin ("Q") {
      timing () {
        related_pin : "D";
        timing_type : combinational;
      }
    }
  }
}
""" % CELL


def kit_files(tmp_path, own=(104, 110, 130)):
    """The Liberty written of every cell and signoff's reference table of it, the kit's values all 100 ps."""
    lib = tmp_path / "lib" / "tt" / "catra_tt.lib"
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(LIBERTY)
    reference = tmp_path / "reference.tt.csv"
    reference.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n" + "".join(
        f"{CELL},D-Q,combinational,cell_rise,0 {n},{value},100\n" for n, value in enumerate(own)))
    return ["--lib", str(tmp_path / "lib"), "--reference", str(reference), "--kit-types",
            str(tmp_path / "kit-types.json")]


def run_gate(tmp_path, capsys, *tables, rows=(), own=(104, 110, 130), listed="", widths=()):
    path = tmp_path / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record_data(constraints=tables, widths=widths)))
    pending = tmp_path / "pending"
    pending.write_text("# rows\n" + "".join(f"study:constraints:{row}   left out\n" for row in rows) + listed)
    status = main(["gate", "--tables", str(tmp_path), "--pending", str(pending)] + kit_files(tmp_path, own) + [CELL])
    return status, capsys.readouterr()


def test_gate_command_fails_on_a_constraint_miss(tmp_path, capsys):
    status, output = run_gate(tmp_path, capsys, constraint_table(3.001 * PS))
    assert status == 1
    assert f"MISS {CELL} D rise_constraint setup_falling related_pin GATE: held-out error 3.00 ps" in output.out
    status, output = run_gate(tmp_path, capsys, constraint_table(2.999 * PS))
    assert status == 0
    assert output.out.splitlines()[-1] == ("accuracy gate: every table of 1 cell that the Liberty holds is within its "
                                           "bound, setup, hold, clock-gating and pulse-width tables included; "
                                           "every arc type's median against the kit is within 25%")


def test_listed_constraint_miss_is_left_out_and_a_passing_row_is_stale(tmp_path, capsys):
    key = f"{CELL}/D/setup_falling/rise_constraint"
    status, output = run_gate(tmp_path, capsys, constraint_table(3.001 * PS), rows=[key])
    assert status == 0 and "MISS" not in output.out
    assert f"left out of the Liberty, listed in {tmp_path / 'pending'}: {key}: held-out error 3.00 ps" in output.out
    assert output.out.splitlines()[-1].endswith("; 1 constraint table left out and listed; every arc type's median "
                                                "against the kit is within 25%")

    status, output = run_gate(tmp_path, capsys, constraint_table(2.999 * PS), rows=[key])
    assert status == 1
    assert f"MISS {key} now passes; remove its row from {tmp_path / 'pending'}" in output.out

    # a row of another edge leaves this table's miss unlisted
    status, output = run_gate(tmp_path, capsys, constraint_table(3.001 * PS),
                              rows=[f"{CELL}/D/setup_falling/fall_constraint"])
    assert status == 1 and f"MISS {CELL} D rise_constraint setup_falling" in output.out


def test_gate_command_on_an_unfinished_table_without_a_reason(tmp_path, capsys):
    table = constraint_table()
    table["values"] = None
    status, output = run_gate(tmp_path, capsys, table)
    assert status == 2 and "MISS" not in output.out
    assert output.err.splitlines() == [f"catra gate: {CELL} D_rise_setup_falling has no values and gives no reason"]


def test_gate_command_on_a_garbled_record(tmp_path, capsys):
    path = tmp_path / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record_data())[:-40])
    assert main(["gate", "--tables", str(tmp_path)] + kit_files(tmp_path) + [CELL]) == 2
    assert "is not JSON" in capsys.readouterr().err


# KIT MEDIANS BY ARC TYPE

def test_gate_prints_each_arc_type_and_passes_at_the_bound(tmp_path, capsys):
    # errors of 4, 25 and 30 percent
    status, output = run_gate(tmp_path, capsys, own=(104, 125, 130))
    assert status == 0
    assert ("kit median by arc type, every cell: combinational: median 25.0% over 3 entries of 1 cell (delays alone "
            "25.0%, not gated), within 25%") in output.out
    assert json.loads((tmp_path / "kit-types.json").read_text())["left_out"] == {}


def test_gate_leaves_a_cell_out_whole_and_needs_its_pending_row(tmp_path, capsys):
    status, output = run_gate(tmp_path, capsys, own=(104, 125.1, 130))
    assert status == 1
    assert f"left out of the Liberty whole, its own median over 25%: {CELL} (combinational 25.1%)" in output.out
    assert f"MISS {CELL} is left out of the Liberty, and {tmp_path / 'pending'} has no row ci:liberty:{CELL}/tt/present" \
        in output.out
    assert json.loads((tmp_path / "kit-types.json").read_text())["left_out"] == {CELL: {"combinational": pytest.approx(25.1)}}

    row = f"ci:liberty:{CELL}/tt/present   left out whole: median of combinational 25.1% against the kit, over 25%\n"
    status, output = run_gate(tmp_path, capsys, own=(104, 125.1, 130), listed=row)
    assert status == 0 and "MISS" not in output.out
    assert output.out.splitlines()[-1].endswith("; 1 cell left out whole and listed")


def test_gate_fails_on_a_reference_older_than_the_liberty(tmp_path, capsys):
    arguments = kit_files(tmp_path)
    lib = tmp_path / "lib" / "tt" / "catra_tt.lib"
    os.utime(tmp_path / "reference.tt.csv", (lib.stat().st_mtime - 10,) * 2)
    path = tmp_path / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record_data()))
    assert main(["gate", "--tables", str(tmp_path)] + arguments + [CELL]) == 2
    assert "is older than" in capsys.readouterr().err


def test_gate_fails_on_a_liberty_of_other_cells(tmp_path, capsys):
    arguments = kit_files(tmp_path)
    path = tmp_path / "tt" / "sky130_fd_sc_hd__dlclkp_4.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(dict(record_data(), cell="sky130_fd_sc_hd__dlclkp_4")))
    assert main(["gate", "--tables", str(tmp_path)] + arguments + ["sky130_fd_sc_hd__dlclkp_4"]) == 2
    assert "not the cells gated" in capsys.readouterr().err


# PULSE-WIDTH TABLES

def width_table(error=1 * PS, level="high", void=(), limited=(), heldout=None, transients=30):
    """A GATE pulse-width table of three slews in its JSON form; void reasons leave it without values."""
    if heldout is None:
        heldout = [{"slew": 90e-12, "table": 190e-12, "direct": 190e-12 + error, "error": error}]
    return {"cell": CELL, "pin": "GATE", "level": level, "output": "Q", "cases": ["D=0 Q=0"],
            "slews": [10e-12, 300e-12, 1500e-12], "values": None if void else [180e-12, 230e-12, 410e-12],
            "scalar": False, "points": [], "heldout": None if void else heldout, "limited": list(limited),
            "rounds": 1, "transients": transients, "void": list(void), "kit_error": None}


def pulsed(*tables, constraints=()):
    return record(constraints=constraints, widths=tables)


def test_width_heldout_just_past_its_bound_is_a_miss():
    (line,) = gate.misses([pulsed(width_table(3.001 * PS))])
    assert line == (f"{CELL} GATE rise_constraint min_pulse_width (high pulse) related_output_pin Q: held-out error "
                    "3.00 ps over 3.0 ps at 90.0 ps")
    assert not gate.misses([pulsed(width_table(2.999 * PS))])


def test_low_pulse_miss_names_the_fall_constraint():
    (line,) = gate.misses([pulsed(width_table(3.5 * PS, level="low"))])
    assert line.startswith(f"{CELL} GATE fall_constraint min_pulse_width (low pulse) related_output_pin Q: ")


def test_void_width_table_is_a_miss_with_every_reason():
    reasons = ["10.0 ps from D=0 Q=0: the output never switched", "1500.0 ps from D=0 Q=0: no passing width"]
    (line,) = gate.misses([pulsed(width_table(void=reasons))])
    assert line.endswith(": " + "; ".join(reasons))


def test_width_of_a_garbled_level_fails():
    with pytest.raises(ValueError, match="level 'middle' is neither high nor low"):
        gate.misses([pulsed(width_table(3.5 * PS, level="middle"))])


def test_width_keys():
    high, low = (from_json(CellTables, record_data(widths=[width_table(level=level)])).widths[0]
                 for level in ("high", "low"))
    assert gate.width_key(high) == f"{CELL}/GATE/min_pulse_width/rise_constraint"
    assert gate.width_key(low) == f"{CELL}/GATE/min_pulse_width/fall_constraint"


@pytest.mark.parametrize("errors", [(1.25, 2.75), (2.75, 1.25)])
def test_worst_found_across_a_constraint_and_a_width_table_in_either_order(errors):
    constraint_error, width_error = errors
    cell = pulsed(width_table(width_error * PS), constraints=[constraint_table(constraint_error * PS)])
    written, figure = gate.summary([cell])[-2:]
    where = ("D rise_constraint setup_falling related_pin GATE at related_pin_transition 50.0 ps, "
             "constrained_pin_transition 400.0 ps" if constraint_error > width_error else
             "GATE rise_constraint min_pulse_width (high pulse) related_output_pin Q at related_pin_transition 90.0 ps")
    assert figure == ("constraint tables: worst held-out error 2.75 ps over 2 of 2 tables (1 setup, hold or "
                      "clock-gating table and 1 pulse-width table with held-out points), within the bound of 3.0 ps, "
                      f"in {CELL} {where}")
    assert written == ("constraint tables written to the Liberty: 2 (1 setup, hold or clock-gating table and 1 "
                       f"pulse-width table), worst held-out error 2.75 ps, within the bound of 3.0 ps, in {CELL} "
                       f"{where.split(' at ')[0]}; 0 tables left out (0 setup, hold or clock-gating tables and 0 "
                       "pulse-width tables)")


@pytest.mark.parametrize("errors", [(0.5, 3.25), (3.25, 0.5)])
def test_worst_heldout_slew_of_a_width_table_in_either_order(errors):
    points = [{"slew": slew, "table": 200e-12, "direct": 200e-12 + error * PS, "error": error * PS}
              for slew, error in zip((90e-12, 700e-12), errors)]
    figure = gate.summary([pulsed(width_table(heldout=points))])[-1]
    slew = 90.0 if errors[0] > errors[1] else 700.0
    assert "worst held-out error 3.25 ps over 1 of 1 tables" in figure
    assert figure.endswith(f"related_output_pin Q at related_pin_transition {slew:.1f} ps")


def test_left_out_width_table_is_counted_apart():
    cell = pulsed(width_table(3.5 * PS), width_table(1 * PS, level="low"),
                  constraints=[constraint_table(2 * PS)])
    written = gate.summary([cell])[-2]
    assert written.startswith("constraint tables written to the Liberty: 2 (1 setup, hold or clock-gating table and "
                              "1 pulse-width table), worst held-out error 2.00 ps")
    assert written.endswith("; 1 table left out (0 setup, hold or clock-gating tables and 1 pulse-width table)")


def test_summary_line_of_each_width_table():
    lines = gate.summary([pulsed(width_table(1.5 * PS, transients=1), width_table(level="low", void=["a", "b"]))])
    assert lines[1:3] == [
        f"{CELL} GATE rise_constraint min_pulse_width (high pulse) related_output_pin Q 3 slews, worst held-out error "
        "1.50 ps at related_pin_transition 90.0 ps; 1 transient",
        f"{CELL} GATE fall_constraint min_pulse_width (low pulse) related_output_pin Q 3 slews, no held-out error, "
        "2 void points; 30 transients"]


def test_finished_width_table_without_heldout_points_fails():
    with pytest.raises(ValueError, match="has no held-out points"):
        gate.misses([pulsed(width_table(heldout=[]))])


def test_gate_command_on_width_tables(tmp_path, capsys):
    key = f"{CELL}/GATE/min_pulse_width/rise_constraint"
    status, output = run_gate(tmp_path, capsys, widths=[width_table(3.001 * PS)])
    assert status == 1
    assert f"MISS {CELL} GATE rise_constraint min_pulse_width (high pulse) related_output_pin Q: held-out" in output.out

    # a listed miss passes and is left out
    status, output = run_gate(tmp_path, capsys, widths=[width_table(3.001 * PS)], rows=[key])
    assert status == 0 and "MISS" not in output.out
    assert f"left out of the Liberty, listed in {tmp_path / 'pending'}: {key}: held-out error 3.00 ps" in output.out
    assert "; 1 constraint table left out and listed;" in output.out.splitlines()[-1]

    # a listed table that now passes is a stale row
    status, output = run_gate(tmp_path, capsys, widths=[width_table(2.999 * PS)], rows=[key])
    assert status == 1
    assert f"MISS {key} now passes; remove its row from {tmp_path / 'pending'}" in output.out

    # the row of the low pulse does not list the high one
    status, output = run_gate(tmp_path, capsys, widths=[width_table(3.001 * PS)],
                              rows=[f"{CELL}/GATE/min_pulse_width/fall_constraint"])
    assert status == 1 and f"MISS {CELL} GATE rise_constraint min_pulse_width" in output.out


def test_record_without_its_widths_fails():
    broken = record_data()
    del broken["widths"]
    with pytest.raises(RecordError, match="missing field widths"):
        from_json(CellTables, broken)
