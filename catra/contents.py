import dataclasses
import re
import textwrap
from pathlib import Path

from . import constraints, widths
from .gate import constraint_key, width_key
from .kit import CORNERS

PS = 1e-12
README_START = "<!-- library contents: written by python -m catra library-report; do not edit -->"
README_END = "<!-- end of library contents -->"
LIBRARY = "library"                    # the scope of a row about the whole library
LISTED = "study:constraints:"          # the rows of constraint and pulse-width tables left out

ROW = re.compile(r"(?P<key>[^\s:#]+(?::[^\s:]+)+)\s+(?P<reason>\S.*)")


class ContentsError(ValueError):
    pass


# PENDING LIST

@dataclasses.dataclass(frozen=True)
class PendingRow:
    key: str                           # NAME:CHECK or NAME:CHECK:ITEM
    reason: str


@dataclasses.dataclass(frozen=True)
class PendingList:
    path: str
    rows: list[PendingRow]


def read_pending(path):
    """The rows of a pending list; a missing file, a line that is not KEY and reason, or a repeated key is an error."""
    path = Path(path)
    if not path.is_file():
        raise ContentsError(f"{path} does not exist; the library's contents are read from the pending list")
    rows, seen = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        found = ROW.fullmatch(line.rstrip())
        if not found:
            raise ContentsError(f"{path} line {number} is not a row of NAME:CHECK:ITEM and a reason: {text}")
        key = found["key"]
        if key in seen:
            raise ContentsError(f"{path} line {number} repeats the key {key} of line {seen[key]}")
        seen[key] = number
        rows.append(PendingRow(key, found["reason"]))
    return PendingList(str(path), rows)


def key_fields(key):
    return re.split(r"[:/]", key)


# CONTENTS

@dataclasses.dataclass(frozen=True)
class LeftOut:
    scope: str                         # a written cell, a cell or corner not written, or the library
    key: str                           # the pending row's key, or the table's name when no row lists it
    reason: str
    listed: bool                       # False for a measured table that no row lists


@dataclasses.dataclass(frozen=True)
class CellContents:
    cell: str
    arcs: dict[str, int]               # timing groups written, by timing_type
    constraints: list[str]             # such as "D setup_falling rise_constraint"
    widths: list[str]                  # such as "GATE min_pulse_width high"
    left_out: list[LeftOut]


@dataclasses.dataclass(frozen=True)
class Run:
    cell: str | None                   # None when every cell was read by this run
    commit: str
    date: str


@dataclasses.dataclass(frozen=True)
class LibraryContents:
    corner: str
    pending: str                       # the path of the pending list
    runs: list[Run]                    # one if every cell was read by the same run, else one a cell
    cells: list[CellContents]
    not_written: list[LeftOut]         # liberty rows of corners, cells not written and the library as a whole


def constraint_name(table):
    text = f"{table.pin} {table.timing_type} {table.pin_edge}_constraint"
    return text + (f" when {table.when}" if table.when else "")


def width_name(table):
    return f"{table.pin} min_pulse_width {table.level}"


def unlisted_tables(record, rows):
    """Measured tables of a written cell that the Liberty leaves out and that no row lists, with their reasons; a
    constraint or pulse-width table is listed by its study:constraints: row, as catra gate reads them."""
    keys = {row.key[len(LISTED):] for row in rows if row.key.startswith(LISTED)}
    found = []
    for arc in record.arcs:
        for table, report in arc.heldout.items():
            if table in arc.values and not report.ok:
                name = f"{arc.pin}->{arc.output} {arc.timing_type}{f' when {arc.when}' if arc.when else ''} {table}"
                found.append((name, f"held-out error {report.worst_error / PS:.2f} ps over its bound "
                                    f"{report.bound / PS:.2f} ps"))
    for table in record.constraints:
        reasons = constraints.table_misses(table)
        if reasons and constraint_key(table) not in keys:
            found.append((constraint_name(table), "; ".join(reasons)))
    for table in record.widths:
        reasons = widths.table_misses(table)
        if reasons and width_key(table) not in keys:
            found.append((width_name(table), "; ".join(reasons)))
    return [LeftOut(record.cell, name, f"measured and not written, and no row lists it: {reason}", False)
            for name, reason in found]


def cell_contents(record, rows):
    arcs = {}
    for arc in record.arcs:
        if arc.kept():
            arcs[arc.timing_type] = arcs.get(arc.timing_type, 0) + 1
    named = [LeftOut(record.cell, row.key, row.reason, True) for row in rows if record.cell in key_fields(row.key)]
    return CellContents(cell=record.cell, arcs=arcs,
                        constraints=[constraint_name(table) for table in record.constraints if constraints.kept(table)],
                        widths=[width_name(table) for table in record.widths if widths.kept(table)],
                        left_out=named + unlisted_tables(record, rows))


def scope(row):
    """The corner or cell that a liberty row names, or the library."""
    fields = row.key.split(":", 2)
    first = fields[2].split("/")[0] if len(fields) == 3 else ""
    if first in CORNERS:
        return f"{first} corner"
    return first if "__" in first else LIBRARY


def describe(measured, corner, pending: PendingList):
    """What the library of the measured records (CellTables) at a corner holds, and what it leaves out by the rows of
    the pending list: every row that names a written cell, and every other row of a liberty check."""
    if not measured:
        raise ContentsError("no measured cell to describe")
    written = [record.cell for record in measured]
    if len(set(written)) != len(written):
        raise ContentsError(f"a cell is measured twice among {', '.join(written)}")
    runs = [Run(record.cell, record.read_by.commit, record.read_by.date) for record in measured]
    if len({(run.commit, run.date) for run in runs}) == 1:
        runs = [dataclasses.replace(runs[0], cell=None)]
    others = [row for row in pending.rows if not set(written) & set(key_fields(row.key))]
    not_written = [LeftOut(scope(row), row.key, row.reason, True) for row in others
                   if row.key.split(":")[1] == "liberty"]
    return LibraryContents(corner=corner, pending=pending.path, runs=runs,
                           cells=[cell_contents(record, pending.rows) for record in measured], not_written=not_written)


# TEXT

def listing(items):
    return ", ".join(items) if items else "none"


def arc_text(counts):
    if not counts:
        return "none"
    total = sum(counts.values())
    return f"{total} ({', '.join(f'{kind} {count}' for kind, count in counts.items())})"


def wrapped(text, indent, width, hanging=""):
    return textwrap.wrap(text, width=width, initial_indent=indent, subsequent_indent=indent + hanging,
                         break_long_words=False, break_on_hyphens=False)


def left_out_lines(items, indent, width):
    lines = []
    for item in items:
        lines += wrapped(item.key, indent, width) + wrapped(item.reason, indent + "    ", width)
    return lines


def text_lines(contents: LibraryContents, width=112):
    """The contents as plain lines of at most width characters, for a comment; a key longer than that stays whole."""
    lines = wrapped(f"What this library holds and leaves out, from the measured records of its cells and the rows "
                    f"of {contents.pending}.", "", width)
    if len(contents.runs) == 1:
        lines += [f"run: commit {contents.runs[0].commit}, {contents.runs[0].date}"]
    else:
        lines += ["runs:"] + [f"  {run.cell}: commit {run.commit}, {run.date}" for run in contents.runs]
    lines += [f"corner: {contents.corner}"]
    lines += wrapped(f"cells: {listing([cell.cell for cell in contents.cells])}", "", width, "    ")
    for cell in contents.cells:
        lines += ["", cell.cell, f"  timing arcs: {arc_text(cell.arcs)}"]
        lines += wrapped(f"constraint tables: {listing(cell.constraints)}", "  ", width, "    ")
        lines += wrapped(f"pulse widths: {listing(cell.widths)}", "  ", width, "    ")
        lines += ["  left out:" if cell.left_out else "  left out: nothing"]
        lines += left_out_lines(cell.left_out, "    ", width)
    lines += ["", "not written:" if contents.not_written else
              f"not written: nothing that {contents.pending} lists under a liberty check"]
    lines += left_out_lines(contents.not_written, "  ", width)
    return lines


def escaped(text):
    return text.replace("|", "\\|")


def markdown_lines(contents: LibraryContents):
    """The contents as a short paragraph and two tables, for the README."""
    names = [cell.cell for cell in contents.cells]
    if len(contents.runs) == 1:
        run = f"Its tables were written by commit {contents.runs[0].commit} on {contents.runs[0].date}."
    else:
        run = ("Its cells' tables were written by different runs, "
               + "; ".join(f"{run.cell} by commit {run.commit} on {run.date}" for run in contents.runs) + ".")
    lines = [f"The Liberty `catra_{contents.corner}` of the last `make library` holds "
             f"{len(names)} {'cell' if len(names) == 1 else 'cells'} at the {contents.corner} corner. {run}", "",
             "| cell | timing arcs | constraint tables | pulse widths |", "|---|---|---|---|"]
    for cell in contents.cells:
        lines.append(f"| {cell.cell} | {escaped(arc_text(cell.arcs))} | {escaped(listing(cell.constraints))} | "
                     f"{escaped(listing(cell.widths))} |")
    left = [item for cell in contents.cells for item in cell.left_out] + contents.not_written
    lines += ["", f"It leaves out the following, each with its row of `{contents.pending}` where one lists it.", "",
              "| cell, corner or library | row | reason |", "|---|---|---|"]
    for item in left:
        key = f"`{item.key}`" if item.listed else f"none ({escaped(item.key)})"
        lines.append(f"| {item.scope} | {key} | {escaped(item.reason)} |")
    if not left:
        lines.append(f"| | none | `{contents.pending}` lists nothing of the library |")
    return lines


# README

def readme_with(text, lines, path="README.md"):
    """text with the lines between the two marker lines of the library contents, everything else kept."""
    found = text.split("\n")
    starts = [index for index, line in enumerate(found) if line.strip() == README_START]
    ends = [index for index, line in enumerate(found) if line.strip() == README_END]
    if len(starts) != 1 or len(ends) != 1:
        raise ContentsError(f"{path} must hold each marker line of the library contents once, and holds "
                            f"{README_START} {len(starts)} times and {README_END} {len(ends)} times")
    if ends[0] < starts[0]:
        raise ContentsError(f"{path} holds the end marker {README_END} before the start marker {README_START}")
    return "\n".join(found[:starts[0] + 1] + list(lines) + found[ends[0]:])
