import csv
import dataclasses
import math
import statistics
from pathlib import Path

from . import records
from .records import RecordError

BOUND = 25.0                            # percent, each arc type's median against the kit on plain netlists
COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
         "rise_constraint": "constraint", "fall_constraint": "constraint"}
BINS = [0, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50]   # lower edges in percent; the last bin is open above


class ComparisonError(RecordError):
    pass


# REFERENCE TABLE

@dataclasses.dataclass(frozen=True)
class Entry:
    """One table entry of ours beside the kit's table at the same grid point, as signoff's reference check wrote it."""
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own: float                          # ps
    kit: float                          # ps

    @property
    def kind(self):
        return KINDS[self.table]

    @property
    def error(self):
        return abs(self.own - self.kit) / abs(self.kit) * 100


def read_reference(path, stage="signoff run --only reference"):
    """Every entry of signoff's models/reference.CORNER.csv; a missing file, a line that does not parse or an empty
    table is a one-line error."""
    path = records.stage_file(path, stage)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        found = ",".join(rows[0]) if rows else "nothing"
        raise ComparisonError(f"{path} does not start with the columns {','.join(COLUMNS)} (found {found})")
    entries = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS) or not all(row):
            raise ComparisonError(f"line {number} of {path} is not {len(COLUMNS)} filled fields: {','.join(row)}")
        cell, arc, timing_type, table, index, own, kit = row
        if table not in KINDS:
            raise ComparisonError(f"line {number} of {path} names the table {table!r}, which is none of "
                                  f"{', '.join(KINDS)}")
        try:
            own, kit = float(own), float(kit)
        except ValueError:
            raise ComparisonError(f"line {number} of {path} has a value that is not a number: {','.join(row)}") from None
        if not (math.isfinite(own) and math.isfinite(kit)):
            raise ComparisonError(f"line {number} of {path} has a value that is not finite: {','.join(row)}")
        if kit == 0:
            raise ComparisonError(f"line {number} of {path}: the kit's value is 0 ps, so no error in percent can be "
                                  "taken")
        entries.append(Entry(cell, arc, timing_type, table, index, own, kit))
    if not entries:
        raise ComparisonError(f"{path} holds no entries")
    return entries


# MEDIANS BY ARC TYPE

def median(entries, kind=None):
    errors = [entry.error for entry in entries if kind is None or entry.kind == kind]
    return statistics.median(errors) if errors else None


@dataclasses.dataclass(frozen=True)
class TypeFigure:
    """The median error of one timing_type over a set of cells, with its delays and slews alone beside it."""
    timing_type: str
    entries: int
    median: float                       # percent, gated
    delays: float | None                # percent, not gated
    slews: float | None                 # percent, not gated
    cells: dict[str, float]             # each cell's own median of this type


def type_figures(entries):
    """{timing_type: TypeFigure} over the entries."""
    grouped = {}
    for entry in entries:
        grouped.setdefault(entry.timing_type, []).append(entry)
    figures = {}
    for timing_type, members in sorted(grouped.items()):
        by_cell = {}
        for entry in members:
            by_cell.setdefault(entry.cell, []).append(entry)
        figures[timing_type] = TypeFigure(timing_type, len(members), median(members), median(members, "delay"),
                                          median(members, "slew"),
                                          {cell: median(found) for cell, found in sorted(by_cell.items())})
    return figures


@dataclasses.dataclass(frozen=True)
class KitTypes:
    """The gate on each arc type's median against the kit, and the cells that it leaves out of the Liberty whole."""
    corner: str
    bound: float
    reference: str                      # the reference table that was read
    every: dict[str, TypeFigure]        # over every cell of the Liberty that was compared
    left_out: dict[str, dict[str, float]]   # cell: {missed timing_type: the cell's own median}
    kept: dict[str, TypeFigure]         # taken again over the cells that stay

    @property
    def misses(self):
        return [figure for figure in self.kept.values() if not figure.median <= self.bound]

    @classmethod
    def load(cls, path):
        return records.load(cls, path, "catra gate")


def expected_types(arcs):
    """{(cell, timing_type)} of the timing groups that report.liberty_arcs read from a written Liberty."""
    return {(cell, text.split()[1]) for cell, found in arcs.items() for text in found}


def decide(entries, expected, corner, reference, bound=BOUND):
    """The gate's decision. Every (cell, timing_type) of the Liberty must have entries, and the reference must hold
    no other cell or type. Where a type's median exceeds the bound, each cell whose own median of that type exceeds
    it is left out whole, and every type is taken again over the cells that stay."""
    found = {(entry.cell, entry.timing_type) for entry in entries}
    lacking = sorted(expected - found)
    if lacking:
        raise ComparisonError(f"{reference} holds no entries of " + ", ".join(f"{timing_type} for {cell}"
                                                                             for cell, timing_type in lacking)
                              + "; a type that was not compared cannot be judged")
    extra = sorted(found - expected)
    if extra:
        raise ComparisonError(f"{reference} holds entries of " + ", ".join(f"{timing_type} for {cell}"
                                                                          for cell, timing_type in extra)
                              + ", which the Liberty does not hold; it is not the reference of this Liberty")
    every = type_figures(entries)
    left_out = {}
    for figure in every.values():
        if figure.median <= bound:
            continue
        for cell, cell_median in figure.cells.items():
            if cell_median > bound:
                left_out.setdefault(cell, {})[figure.timing_type] = cell_median
    kept = type_figures([entry for entry in entries if entry.cell not in left_out])
    return KitTypes(corner, bound, str(reference), every, dict(sorted(left_out.items())), kept)


def pending_reasons(path, prefix):
    """{item: reason} of the pending list's rows whose key starts with prefix."""
    reasons = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split(None, 1)
        if fields and not line.startswith("#") and fields[0].startswith(prefix):
            reasons[fields[0][len(prefix):]] = fields[1].strip() if len(fields) > 1 else ""
    return reasons


def pending_key(configuration, cell, corner):
    return f"{configuration}:liberty:{cell}/{corner}/present"


def unlisted(decision, configuration, pending):
    """Lines for each left-out cell whose pending row is missing or does not give its median of each missed type."""
    reasons = pending_reasons(pending, f"{configuration}:liberty:")
    lines = []
    for cell, missed in decision.left_out.items():
        key = pending_key(configuration, cell, decision.corner)
        reason = reasons.get(f"{cell}/{decision.corner}/present")
        if reason is None:
            lines.append(f"{cell} is left out of the Liberty, and {pending} has no row {key}")
            continue
        for timing_type, cell_median in missed.items():
            if f"{timing_type} {cell_median:.1f}%" not in reason:
                lines.append(f"{key} in {pending} does not give its measured median, "
                             f"'{timing_type} {cell_median:.1f}%'")
    return lines


def type_line(figure, bound=BOUND):
    alone = [f"{name} alone {value:.1f}%" for name, value in (("delays", figure.delays), ("slews", figure.slews))
             if value is not None]
    beside = f" ({', '.join(alone)}, not gated)" if alone else ""
    cells = len(figure.cells)
    verdict = "within" if figure.median <= bound else "over"
    return (f"{figure.timing_type}: median {figure.median:.1f}% over {figure.entries} entries of {cells} "
            f"{'cell' if cells == 1 else 'cells'}{beside}, {verdict} {bound:g}%")


# HISTOGRAMS

def histogram(entries):
    """Counts of the errors in each bin of BINS."""
    counts = [0] * len(BINS)
    for entry in entries:
        counts[max(index for index, low in enumerate(BINS) if entry.error >= low)] += 1
    return counts


def bin_label(index):
    if index + 1 < len(BINS):
        return f"{BINS[index]} to {BINS[index + 1]}"
    return f"{BINS[index]} and over"


def histogram_lines(entries, width=40):
    """A text histogram of each timing_type's errors, one table row per bin."""
    grouped = {}
    for entry in entries:
        grouped.setdefault(entry.timing_type, []).append(entry)
    lines = []
    for timing_type, members in sorted(grouped.items()):
        counts = histogram(members)
        scale = width / max(counts)
        lines += [f"{timing_type}, {len(members)} entries:", "", "```"]
        for index, count in enumerate(counts):
            lines.append(f"{bin_label(index):>12} %  {count:5d}  {'#' * round(count * scale)}")
        lines += ["```", ""]
    return lines


def plot(entries, folder, bound=BOUND):
    """A PNG of each timing_type's histogram under folder; returns the paths."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    grouped = {}
    for entry in entries:
        grouped.setdefault(entry.timing_type, []).append(entry)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for timing_type, members in sorted(grouped.items()):
        figure, axes = pyplot.subplots(figsize=(6, 3.5))
        top = max(BINS[-1] + 5, max(entry.error for entry in members))
        axes.hist([entry.error for entry in members], bins=BINS + [top], edgecolor="black")
        axes.axvline(bound, color="red", linestyle="--", label=f"bound {bound:g}%")
        axes.axvline(median(members), color="black", label=f"median {median(members):.1f}%")
        axes.set_xlabel("error against the kit (%)")
        axes.set_ylabel("entries")
        axes.set_title(f"{timing_type}, {len(members)} entries")
        axes.legend()
        figure.tight_layout()
        path = folder / f"kit-{timing_type}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        paths.append(path)
    return paths
