"""Direct ngspice runs of the kit's netlist against the written Liberty.

Each row of tests/cases/library_points.csv names a cell, an arc, a side state, a table and a point. The side state's
own transient runs at that point from its settled start, and its value must lie within the held-out bound (5% or
2 ps) of the table in the timing group whose `when` holds in that state, read bilinearly. The Liberty is the sample
tests/cases/library/tt/catra_tt.lib, written by `make library-sample` from the tables of the last `make library`."""
import csv
import math
from pathlib import Path

import pytest

from catra import arcs, flow, ngspice, tables
from catra.functions import evaluate
from catra.kit import TIME_UNITS, Kit, KitError, _liberty_numbers, liberty_timing_groups, parse_liberty_header

from conftest import TEST_ORIGIN

CASES = Path(__file__).parent / "cases"
SAMPLE = CASES / "library" / "tt" / "catra_tt.lib"
ROWS = CASES / "library_points.csv"
COLUMNS = ["cell", "pin", "output", "side_state", "table", "slew_ps", "load_ff"]
TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
          "rise_transition": ("rise", "transition"), "fall_transition": ("fall", "transition")}
LOAD_UNITS = {"pf": 1e-12, "ff": 1e-15}
PS, FF = 1e-12, 1e-15


def read_rows(path):
    """The rows of a points file; a missing file, other columns or a value that does not parse fails."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, not {COLUMNS}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path} holds no row")
    for number, row in enumerate(rows, start=2):
        if row["table"] not in TABLES:
            raise ValueError(f"{path} line {number}: no table {row['table']!r}")
        for name in ("slew_ps", "load_ff"):
            value = float(row[name])
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{path} line {number}: {name} {row[name]!r} is not a positive number")
    return rows


def units(text):
    """(time, capacitance) in seconds and farads per Liberty unit."""
    header = parse_liberty_header(text)
    scale, unit = header["capacitive_load_unit"]
    try:
        return TIME_UNITS[header["time_unit"]], scale * LOAD_UNITS[unit.lower()]
    except KeyError as missing:
        raise KitError(f"unknown Liberty unit {missing}") from None


def applying_group(groups, pin, output, table, inputs):
    """The entries of the one timing group of output with related_pin pin and a table of that name whose `when` holds
    under inputs; none or more than one is an error."""
    found = [entries for name, simple, entries in groups
             if name == output and simple.get("related_pin") == pin
             and any(entry[0] == "group" and entry[1] == table for entry in entries)
             and ("when" not in simple or evaluate(simple["when"], inputs))]
    if len(found) != 1:
        raise KitError(f"{len(found)} timing groups of {output} related to {pin} with a {table} hold under {inputs}")
    return found[0]


def table_value(entries, table, slew, load, time_unit, load_unit):
    """The table's value in seconds at (slew, load), bilinear between its grid points."""
    (group,) = [entry for entry in entries if entry[0] == "group" and entry[1] == table]
    parts = {item[1]: item[2] for item in group[3] if item[0] == "complex"}
    index_1 = _liberty_numbers(parts["index_1"][0], "index_1")
    index_2 = _liberty_numbers(parts["index_2"][0], "index_2")
    values = [_liberty_numbers(row, "values") for row in parts["values"]]
    return tables.bilinear(index_1, index_2, values, slew / time_unit, load / load_unit) * time_unit


# READING THE ROWS AND THE SAMPLE

def test_rows_of_the_points_file_read():
    assert read_rows(ROWS)


@pytest.mark.parametrize("text, message", [
    ("cell,pin,output\nx,y,z\n", "columns"),
    (",".join(COLUMNS) + "\n", "holds no row"),
    (",".join(COLUMNS) + "\nc,CLK,GCLK,S=0,fall_slew,1500,14.7\n", "no table"),
    (",".join(COLUMNS) + "\nc,CLK,GCLK,S=0,fall_transition,-1,14.7\n", "not a positive number"),
], ids=["columns", "empty", "table", "slew"])
def test_garbled_points_file_fails(tmp_path, text, message):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_rows(path)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_rows(tmp_path / "absent.csv")


TWO_GROUPS = """library (t) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  cell (c) {
    pin (Y) {
      timing () {
        related_pin : "A";
        when : "B";
        fall_transition ("t") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.02");
          values ("0.010, 0.020", "0.030, 0.050");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        fall_transition ("t") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.02");
          values ("0.011, 0.021", "0.031, 0.051");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("level, value", [(True, 0.0275), (False, 0.0285)])
def test_group_of_the_state_is_read_off_the_grid(level, value):
    groups = liberty_timing_groups("two groups", TWO_GROUPS, "c")
    entries = applying_group(groups, "A", "Y", "fall_transition", {"B": level})
    # the middle of both axes: the mean of the four corners, which all differ
    found = table_value(entries, "fall_transition", 0.755e-9, 10.25 * FF, *units(TWO_GROUPS))
    assert found == pytest.approx(value * 1e-9, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('when : "!B";', 'when : "B";'), "2 timing groups"),
    (lambda text: text.replace('related_pin : "A";', 'related_pin : "C";'), "0 timing groups"),
], ids=["two hold", "none holds"])
def test_state_needs_exactly_one_group(change, message):
    groups = liberty_timing_groups("changed", change(TWO_GROUPS), "c")
    with pytest.raises(KitError, match=message):
        applying_group(groups, "A", "Y", "fall_transition", {"B": True})


@pytest.mark.parametrize("old, new", [('time_unit : "1ns";', 'time_unit : "1fs";'),
                                      ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);")],
                         ids=["time", "load"])
def test_unknown_unit_fails(old, new):
    with pytest.raises(KitError, match="unknown Liberty unit"):
        units(TWO_GROUPS.replace(old, new))


# THE ROWS

def row_id(row):
    return f"{row['cell'].split('__')[-1]} {row['pin']}->{row['output']} {row['table']} {row['side_state']} " \
           f"{row['slew_ps']} ps {row['load_ff']} fF"


POINT_ROWS = read_rows(ROWS)


@pytest.mark.ngspice
@pytest.mark.parametrize("row", POINT_ROWS, ids=[row_id(row) for row in POINT_ROWS])
def test_direct_run_within_the_held_out_bound_of_the_written_group(tmp_path, sample_views, row):
    text = SAMPLE.read_text()
    time_unit, load_unit = units(text)
    work = flow.prepare(row["cell"], "tt", sample_views, flow.corner_models("tt", Kit()))
    arc = next(item for item in work.arcs if (item.pin, item.output) == (row["pin"], row["output"]))
    edge, quantity = TABLES[row["table"]]
    sides = [side for side in arcs.all_sides(work.planner, arc)[edge]
             if side.label(work.planner.model) == row["side_state"]]
    assert len(sides) == 1, f"{row['side_state']} is not one side state of {arc.name} {edge}"
    side = sides[0]
    inputs = dict(zip(work.planner.inputs, (value == "1" for value in side.before.inputs)))
    entries = applying_group(liberty_timing_groups(SAMPLE, text, row["cell"]), row["pin"], row["output"],
                             row["table"], inputs)

    slew, load = float(row["slew_ps"]) * PS, float(row["load_ff"]) * FF
    written = table_value(entries, row["table"], slew, load, time_unit, load_unit)
    points = arcs.build_points(work.setting, work.planner, (side,), slew, load, arcs.SWEEP_SCALE)
    deck, measure, salt = arcs.edge_request(work.setting, "direct", points)
    ((event,),) = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points
    assert event["output_edge"] == edge
    direct = event[quantity]
    ok, error, limit = tables.error_within(written, direct, arcs.HELDOUT_PCT, arcs.HELDOUT_FLOOR)
    assert ok, (f"{row['table']} written {written / PS:.1f} ps, direct {direct / PS:.1f} ps: error {error / PS:.2f} ps "
                f"past the bound of {limit / PS:.2f} ps")
