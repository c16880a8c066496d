from .arcs import CONVERGENCE_LIMIT, HELDOUT_FLOOR, HELDOUT_PCT
from .tables import bound

PS = 1e-12


def label(record, arc):
    text = f"{record.cell} {arc.pin}->{arc.output}"
    return text + (f" when {arc.when}" if arc.when else "")


def table_misses(record):
    """(arc, table, report) for every table whose worst held-out point lies outside its bound."""
    found = []
    for arc in record.arcs:
        for table in arc.values:
            report = arc.heldout.get(table)
            if report is None:
                raise ValueError(f"{label(record, arc)} has no held-out report for {table}")
            if not report.ok:
                found.append((arc, table, report))
    return found


def convergence_misses(record, limit=CONVERGENCE_LIMIT):
    found = []
    for arc in record.arcs:
        if not arc.convergence:
            raise ValueError(f"{label(record, arc)} has no step-halving comparison")
        for key, change in arc.convergence.items():
            if not change < limit:
                found.append((arc, key, change))
    return found


def limited_misses(record, pct=HELDOUT_PCT, floor=HELDOUT_FLOOR):
    """Cells that refinement could not split at its point limit and whose midpoint misses the held-out bound.

    The held-out points sample only three intervals of each axis, so such a cell could otherwise ship unseen."""
    found = []
    for arc in record.arcs:
        for cell in arc.refinement.limited:
            for table, error in cell.errors.items():
                limit = bound(cell.measured[table], pct, floor)
                if error > limit:
                    found.append((arc, table, cell, error, limit))
    return found


def misses(records):
    lines = []
    for record in records:
        for arc, table, report in table_misses(record):
            slew, load = report.worst_point
            lines.append(f"{label(record, arc)} {table}: held-out error "
                         f"{report.worst_error / PS:.2f} ps over its bound {report.bound / PS:.2f} ps "
                         f"at {slew / PS:.1f} ps, {load * 1e15:.2f} fF")
        for arc, table, cell, error, limit in limited_misses(record):
            slew, load = cell.midpoint
            lines.append(f"{label(record, arc)} {table}: midpoint error {error / PS:.2f} ps "
                         f"over {limit / PS:.2f} ps at {slew / PS:.1f} ps, {load * 1e15:.2f} fF, left at the point limit")
        for arc, key, change in convergence_misses(record):
            lines.append(f"{label(record, arc)} {key}: halving the step moved it "
                         f"{change / PS:.3f} ps, not under {CONVERGENCE_LIMIT / PS:.1f} ps")
    return lines


def summary(records):
    lines = []
    for record in records:
        for arc in record.arcs:
            worst = max(arc.convergence.values())
            parts = [f"{table} {arc.heldout[table].worst_error / PS:.2f} ps (bound {arc.heldout[table].bound / PS:.2f} ps)"
                     for table in arc.values]
            lines.append(f"{label(record, arc)} {len(arc.slews)}x{len(arc.loads)}, worst held-out error: "
                         + ", ".join(parts) + f"; step halving moved {worst / PS:.3f} ps at most")
    return lines
