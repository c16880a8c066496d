from . import constraints
from .arcs import CONVERGENCE_LIMIT, HELDOUT_FLOOR, HELDOUT_PCT
from .tables import bound

PS = 1e-12


def label(record, arc):
    text = f"{record.cell} {arc.pin}->{arc.output}"
    return text + (f" when {arc.when}" if arc.when else "")


def constraint_label(record, table):
    text = (f"{record.cell} {table.pin} {table.pin_edge}_constraint {table.timing_type} "
            f"related_pin {table.reference}")
    return text + (f" when {table.when}" if table.when else "")


def transitions(point):
    related, constrained = point
    return f"related_pin_transition {related / PS:.1f} ps, constrained_pin_transition {constrained / PS:.1f} ps"


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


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


def constraint_key(table):
    """The item of a table's row in the pending list, such as
    sky130_fd_sc_hd__dlxtp_1/D/setup_falling/rise_constraint."""
    key = f"{table.cell}/{table.pin}/{table.timing_type}/{table.pin_edge}_constraint"
    return key + (f"/when_{table.when}" if table.when else "")


def constraint_misses(record, listed=frozenset()):
    """(table, reasons) for every constraint table that cannot be written and whose row is not in listed."""
    found = []
    for table in record.constraints:
        if constraint_key(table) in listed:
            continue
        reasons = constraints.table_misses(table)
        if reasons:
            found.append((table, reasons))
    return found


def worst_constraint(records):
    """(record, table) of the largest held-out error over every constraint table that has one, or None."""
    worst = None
    for record in records:
        for table in record.constraints:
            if table.heldout is None:
                continue
            if worst is None or table.heldout.worst_error > worst[1].heldout.worst_error:
                worst = (record, table)
    return worst


def listed_constraints(records, listed):
    """(missing, stale): lines for the listed tables that miss, and the keys of listed tables that now pass."""
    missing, stale = [], []
    for record in records:
        for table in record.constraints:
            key = constraint_key(table)
            if key not in listed:
                continue
            reasons = constraints.table_misses(table)
            if reasons:
                missing.append(f"{key}: " + "; ".join(reasons))
            else:
                stale.append(key)
    return missing, stale


def misses(records, listed=frozenset()):
    """Lines for every miss of the records; a constraint table whose key is in listed is left to the pending list."""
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
        for table, reasons in constraint_misses(record, listed):
            lines.append(f"{constraint_label(record, table)}: " + "; ".join(reasons))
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
        for table in record.constraints:
            size = f"{len(table.related_slews)}x{len(table.constrained_slews)}"
            if table.heldout is None:
                error = f"no held-out error, {plural(len(table.void), 'void point')}"
            else:
                error = (f"worst held-out error {table.heldout.worst_error / PS:.2f} ps at "
                         f"{transitions(table.heldout.worst_point)}")
            lines.append(f"{constraint_label(record, table)} {size}, {error}; {plural(table.transients, 'transient')}")
    lines.append(library_figure(records))
    lines.append(constraint_figure(records))
    return lines


def library_figure(records, bound=constraints.HELDOUT_BOUND):
    """The one figure of the tables that the Liberty holds: their worst held-out error, against the bound."""
    kept = [(record, table) for record in records for table in record.constraints if constraints.kept(table)]
    left = sum(len(record.constraints) for record in records) - len(kept)
    if not kept:
        return f"constraint tables written to the Liberty: none, {plural(left, 'table')} left out"
    record, table = max(kept, key=lambda pair: pair[1].heldout.worst_error)
    error = table.heldout.worst_error
    return (f"constraint tables written to the Liberty: {len(kept)}, worst held-out error {error / PS:.2f} ps, "
            f"{'within' if error <= bound else 'over'} the bound of {bound / PS:.1f} ps, in "
            f"{constraint_label(record, table)}; {plural(left, 'table')} left out")


def constraint_figure(records, bound=constraints.HELDOUT_BOUND):
    """The worst held-out error over every setup, hold and clock-gating table, against its one bound."""
    tables = [table for record in records for table in record.constraints]
    found = worst_constraint(records)
    if found is None:
        return (f"constraint tables: {len(tables)} in these records, none with a held-out error, so no worst "
                f"held-out error against the bound of {bound / PS:.1f} ps")
    record, table = found
    error = table.heldout.worst_error
    finished = sum(table.heldout is not None for table in tables)
    text = (f"constraint tables: worst held-out error {error / PS:.2f} ps over {finished} of {len(tables)} tables, "
            f"{'within' if error <= bound else 'over'} the bound of {bound / PS:.1f} ps, in "
            f"{constraint_label(record, table)} at {transitions(table.heldout.worst_point)}")
    if finished < len(tables):
        text += f"; {plural(len(tables) - finished, 'table')} without held-out points"
    return text
