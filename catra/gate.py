from . import constraints, widths
from .arcs import CONVERGENCE_LIMIT, HELDOUT_FLOOR, HELDOUT_PCT
from .records import WidthTable
from .tables import bound

PS = 1e-12
WIDTH_EDGES = {"high": "rise", "low": "fall"}    # OpenSTA reads a min_pulse_width rise_constraint as the high pulse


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


def width_edge(table):
    """rise for a high pulse and fall for a low one: the edge of the Liberty constraint that holds the table."""
    if table.level not in WIDTH_EDGES:
        raise ValueError(f"{table.cell} {table.name}: level {table.level!r} is neither high nor low")
    return WIDTH_EDGES[table.level]


def width_label(record, table):
    return (f"{record.cell} {table.pin} {width_edge(table)}_constraint min_pulse_width ({table.level} pulse) "
            f"related_output_pin {table.output}")


def width_key(table):
    """The item of a pulse-width table's row in the pending list, such as
    sky130_fd_sc_hd__dlxtp_1/GATE/min_pulse_width/rise_constraint."""
    return f"{table.cell}/{table.pin}/min_pulse_width/{width_edge(table)}_constraint"


# CONSTRAINT AND PULSE-WIDTH TABLES ALIKE

def checks(records):
    """(record, table) of every setup, hold, clock-gating and pulse-width table."""
    return [(record, table) for record in records for table in [*record.constraints, *record.widths]]


def heldout_error(table):
    """The worst held-out error of a constraint or pulse-width table, None when it has no held-out points."""
    if table.heldout is None:
        return None
    if isinstance(table, WidthTable):
        return widths.worst_heldout(table).error
    return table.heldout.worst_error


def heldout_place(table):
    """Where the worst held-out point of a finished table lies."""
    if isinstance(table, WidthTable):
        return f"related_pin_transition {widths.worst_heldout(table).slew / PS:.1f} ps"
    return transitions(table.heldout.worst_point)


def check_label(record, table):
    return width_label(record, table) if isinstance(table, WidthTable) else constraint_label(record, table)


def check_key(table):
    return width_key(table) if isinstance(table, WidthTable) else constraint_key(table)


def check_misses(table):
    return widths.table_misses(table) if isinstance(table, WidthTable) else constraints.table_misses(table)


def counted(tables):
    """How many of the tables are setup, hold and clock-gating tables and how many are pulse-width tables."""
    pulses = sum(isinstance(table, WidthTable) for table in tables)
    return (f"{plural(len(tables) - pulses, 'setup, hold or clock-gating table')} and "
            f"{plural(pulses, 'pulse-width table')}")


def worst_constraint(records):
    """(record, table) of the largest held-out error over every constraint and pulse-width table that has one, or
    None."""
    worst, largest = None, None
    for record, table in checks(records):
        error = heldout_error(table)
        if error is not None and (largest is None or error > largest):
            worst, largest = (record, table), error
    return worst


def listed_constraints(records, listed):
    """(missing, stale): lines for the listed constraint and pulse-width tables that miss, and the keys of listed
    tables that now pass."""
    missing, stale = [], []
    for _, table in checks(records):
        key = check_key(table)
        if key not in listed:
            continue
        reasons = check_misses(table)
        if reasons:
            missing.append(f"{key}: " + "; ".join(reasons))
        else:
            stale.append(key)
    return missing, stale


def misses(records, listed=frozenset()):
    """Lines for every miss of the records; a constraint or pulse-width table whose key is in listed is left to the
    pending list."""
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
        for _, table in checks([record]):
            reasons = [] if check_key(table) in listed else check_misses(table)
            if reasons:
                lines.append(f"{check_label(record, table)}: " + "; ".join(reasons))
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
        for table in record.widths:
            if table.heldout is None:
                error = f"no held-out error, {plural(len(table.void), 'void point')}"
            else:
                error = f"worst held-out error {heldout_error(table) / PS:.2f} ps at {heldout_place(table)}"
            lines.append(f"{width_label(record, table)} {plural(len(table.slews), 'slew')}, {error}; "
                         f"{plural(table.transients, 'transient')}")
    lines.append(library_figure(records))
    lines.append(constraint_figure(records))
    return lines


def library_figure(records, bound=constraints.HELDOUT_BOUND):
    """The one figure of the constraint and pulse-width tables that the Liberty holds: their worst held-out error,
    against the bound."""
    kept, left = [], []
    for record, table in checks(records):
        if check_misses(table):
            left.append(table)
        else:
            kept.append((record, table))
    left_text = f"{plural(len(left), 'table')} left out ({counted(left)})"
    if not kept:
        return f"constraint tables written to the Liberty: none, {left_text}"
    record, table = max(kept, key=lambda pair: heldout_error(pair[1]))
    error = heldout_error(table)
    return (f"constraint tables written to the Liberty: {len(kept)} ({counted([table for _, table in kept])}), "
            f"worst held-out error {error / PS:.2f} ps, {'within' if error <= bound else 'over'} the bound of "
            f"{bound / PS:.1f} ps, in {check_label(record, table)}; {left_text}")


def constraint_figure(records, bound=constraints.HELDOUT_BOUND):
    """The worst held-out error over every setup, hold, clock-gating and pulse-width table, against its one bound."""
    tables = [table for _, table in checks(records)]
    found = worst_constraint(records)
    if found is None:
        return (f"constraint tables: {len(tables)} in these records ({counted(tables)}), none with a held-out error, "
                f"so no worst held-out error against the bound of {bound / PS:.1f} ps")
    record, table = found
    error = heldout_error(table)
    finished = [table for table in tables if table.heldout is not None]
    text = (f"constraint tables: worst held-out error {error / PS:.2f} ps over {len(finished)} of {len(tables)} tables "
            f"({counted(finished)} with held-out points), {'within' if error <= bound else 'over'} the bound of "
            f"{bound / PS:.1f} ps, in {check_label(record, table)} at {heldout_place(table)}")
    if len(finished) < len(tables):
        text += f"; {plural(len(tables) - len(finished), 'table')} without held-out points"
    return text
