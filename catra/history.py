import argparse
import dataclasses
from pathlib import Path

from . import arcs, constraints, flow, ngspice
from .kit import Kit, corner as kit_corner
from .records import CellTables
from .stimulus import check_storage, code_salt, deck_for

PS = 1e-12
FF = 1e-15


class HistoryError(ValueError):
    pass


@dataclasses.dataclass
class HistoryPoint:
    """One grid point of one table: the settled value the table holds and the value after the earlier set-up walk."""
    cell: str
    table: str
    quantity: str                # such as cell_rise, or the constraint's edge
    point: str                   # the grid point, as text
    settled: float
    walked: float


def middle(values):
    return values[len(values) // 2]


# DELAY TABLES

def delay_requests(work, record):
    """(request, owner) of one walked transient at the middle grid point of every timing group."""
    found = []
    for number, group in enumerate(record.arcs):
        try:
            arc, pair = arcs.recorded_pair(work.planner, work.arcs, group)
        except ValueError as error:
            raise HistoryError(str(error)) from None
        slew_index, load_index = len(group.slews) // 2, len(group.loads) // 2
        slew, load = group.slews[slew_index], group.loads[load_index]
        transition = min(group.values[f"{edge}_transition"][slew_index][load_index] for edge in group.sides)
        point = arcs.walked_point(work.setting, work.planner, pair, slew, load, flow.load_scale(work, arc.output),
                                  transition)
        request = arcs.edge_request(work.setting, f"history-{number}-{group.pin}-{group.output}", [point])
        found.append((request, (group, slew_index, load_index)))
    return found


def delay_points(record, group, slew_index, load_index, events):
    name = f"{group.pin} to {group.output}" + (f" when {group.when}" if group.when else "")
    where = f"{group.slews[slew_index] / PS:.1f} ps, {group.loads[load_index] / FF:.2f} fF"
    walked = arcs.table_values(events)
    return [HistoryPoint(record.cell, name, quantity, where, group.values[quantity][slew_index][load_index],
                         walked[quantity]) for quantity in group.values]


# CONSTRAINT TABLES

def middle_frame(work, table, walk):
    """(check, frame) of the table's middle grid point."""
    check = next((item for item in work.checks if item.name == table.name and item.when == table.when), None)
    if check is None:
        raise HistoryError(f"{table.cell} predicts no check {table.name}")
    related, constrained = middle(table.related_slews), middle(table.constrained_slews)
    return check, constraints.frame(work.setting, work.planner, check, related, constrained, walk=walk)


def deadline_delay(work, check, frame, job, root, origin):
    """The delay at a large skew that sets a switching check's deadline; None for a check whose output must stay."""
    if check.kind != "switch":
        return None
    deck, measure, salt = constraints.delay_request(work.setting, f"{job}-delay",
                                                    [constraints.delay_point(work.setting, frame)])
    (events,) = ngspice.run(deck, measure, root=root, salt=salt, origin=origin).points
    return events[0]["delay"]


def constraint_point(work, table, root, origin):
    """The table's middle grid point bisected after the earlier set-up walk."""
    check, frame = middle_frame(work, table, walk=True)
    related, constrained = frame.related_slew, frame.constrained_slew
    job = f"history-{table.name}" + (f"-when-{table.when}" if table.when else "")
    delay = deadline_delay(work, check, frame, job, root, origin)
    deck, measure, salt = constraints.constraint_request(work.setting, check, job,
                                                         [constraints.deck_point(work.setting, frame, delay)])
    (result,) = ngspice.run(deck, measure, root=root, salt=salt, origin=origin).points
    if result["void"]:
        raise HistoryError(f"{table.cell} {table.name}: the walked point is void: {result['void']}")
    settled = table.values[len(table.related_slews) // 2][len(table.constrained_slews) // 2]
    name = table.name + (f" when {table.when}" if table.when else "")
    return HistoryPoint(table.cell, name, f"{table.pin_edge}_constraint",
                        f"{related / PS:.1f} ps, {constrained / PS:.1f} ps", settled, result["value"])


# SECOND METHOD

SCAN = range(-6, 7)          # 1 ps steps about the table's value


@dataclasses.dataclass
class JudgedSkews:
    """Python's pass test of each point of a plain transient deck, over the window of its own skew."""
    check: object
    vdd: float
    windows: list
    storage: dict

    def __call__(self, index, plots):
        (plot,) = plots
        check_storage(plot, self.storage, self.vdd)
        start, end = self.windows[index]
        return constraints.judge(self.check, self.vdd, plot.time, plot[f"v({self.check.output.lower()})"],
                                 start, end)[0]


@dataclasses.dataclass
class ScanPoint:
    """A table's value at its middle grid point against the least passing skew of a 1 ps scan from the settled
    start, each skew a transient of its own judged in Python."""
    cell: str
    table: str
    point: str
    value: float
    scanned: float | None        # None when no skew of the scan passes, or the verdicts do not change once
    verdicts: list


def scan_point(work, table, root, origin):
    check, frame = middle_frame(work, table, walk=False)
    related, constrained = frame.related_slew, frame.constrained_slew
    value = table.values[len(table.related_slews) // 2][len(table.constrained_slews) // 2]
    job = f"scan-{table.name}" + (f"-when-{table.when}" if table.when else "")
    delay = deadline_delay(work, check, frame, job, root, origin)
    skews = [round(value / PS) * PS + step * PS for step in SCAN]
    points = [constraints.transient_point(work.setting, frame, skew) for skew in skews]
    vectors = [f"v({pin.lower()})" for pin in work.setting.inputs + work.setting.outputs]
    deck = deck_for(work.setting, job, points, vectors)
    measure = JudgedSkews(check, work.setting.vdd, [frame.window(skew, delay) for skew in skews],
                          frame.start.get("storage", {}))
    verdicts = ngspice.run(deck, measure, root=root, salt=code_salt(constraints.CODE), origin=origin).points
    scanned = None
    if True in verdicts and verdicts == sorted(verdicts):
        scanned = skews[verdicts.index(True)]
    name = table.name + (f" when {table.when}" if table.when else "")
    return ScanPoint(table.cell, name, f"{related / PS:.1f} ps, {constrained / PS:.1f} ps", value, scanned, verdicts)


# STUDY

def study(cells, corner_name, views, tables, predictions, jobs=None, root=Path("build")):
    models = flow.corner_models(corner_name, Kit())
    origin = flow.current_origin(ngspice.pool_size(jobs))
    requests, owners, found, records, scans = [], [], [], [], []
    for cell in cells:
        record = CellTables.load(tables, corner_name, cell)
        work = flow.prepare(cell, corner_name, Path(views), models, Path(predictions))
        work.max_capacitance = record.max_capacitance
        records.append(record)
        for request, owner in delay_requests(work, record):
            requests.append(request)
            owners.append((record, *owner))
        for table in record.constraints:
            if table.values is None:
                continue
            found.append(constraint_point(work, table, root, origin))
            scans.append(scan_point(work, table, root, origin))
    results = ngspice.run_all(requests, jobs, root, origin=origin)
    for (record, group, slew_index, load_index), result in zip(owners, results):
        found += delay_points(record, group, slew_index, load_index, result.points[0])
    return found, scans, records, origin


def scan_agrees(item, limit=1e-12):
    """The scan puts the least passing skew in (scanned - 1 ps, scanned], so a table value within 1 ps agrees."""
    return item.scanned is not None and abs(item.scanned - item.value) <= limit * (1 + 1e-9)


def markdown(points, scans, records, origin, command):
    if not points:
        raise HistoryError("no table was studied")
    settled_by = sorted({record.read_by.describe() for record in records})
    lines = ["# History of the start state", "",
             f"Written by `{command}`. Every measured edge of the tables starts from the operating point of its "
             "state, with the stored value picked by .nodeset. For the middle grid point of every delay and "
             "constraint table, the same edge is run again after the earlier rule's set-up walk (the moves from the "
             "all-x start, each side state in turn in one transient) and set beside the table's settled value.", "",
             f"Settled values from the tables written by {'; '.join(settled_by)}. Walked values run by "
             f"{origin.describe()}.", "",
             "| cell | table | quantity | point | settled (ps) | after the walk (ps) | walk minus settled (ps) |",
             "|---|---|---|---|---|---|---|"]
    for item in points:
        lines.append(f"| {item.cell} | {item.table} | {item.quantity} | {item.point} | {item.settled / PS:.2f} | "
                     f"{item.walked / PS:.2f} | {(item.walked - item.settled) / PS:+.2f} |")
    worst = max(points, key=lambda item: abs(item.walked - item.settled))
    lines += ["", f"The largest difference is {(worst.walked - worst.settled) / PS:+.2f} ps, in {worst.cell} "
              f"{worst.table} {worst.quantity}.", "", "## Second method", "",
              "At the same middle grid point of every constraint table, the skew is stepped by 1 ps over 6 ps either "
              "side of the table's value, each skew a plain transient from the settled start, judged in Python by the "
              "pass test of the bisection. The least passing skew must lie within 1 ps of the table.", "",
              "| cell | table | point | table (ps) | least passing skew of the scan (ps) | difference (ps) | agrees |",
              "|---|---|---|---|---|---|---|"]
    for item in scans:
        scanned = "none" if item.scanned is None else f"{item.scanned / PS:.1f}"
        difference = "" if item.scanned is None else f"{(item.scanned - item.value) / PS:+.2f}"
        lines.append(f"| {item.cell} | {item.table} | {item.point} | {item.value / PS:.2f} | {scanned} | "
                     f"{difference} | {'yes' if scan_agrees(item) else 'no'} |")
    return "\n".join(lines) + "\n"


# COMMAND

def history_command(arguments):
    kit_corner(arguments.corner)
    points, scans, records, origin = study(arguments.cells, arguments.corner, arguments.views, arguments.tables,
                                           arguments.predictions, arguments.jobs, Path(arguments.build))
    command = f"python -m catra history --corner {arguments.corner} {' '.join(arguments.cells)}"
    out = Path(arguments.out) / "history.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(markdown(points, scans, records, origin, command))
    print(out)
    print(f"history: the 1 ps scan agrees within 1 ps with {sum(scan_agrees(item) for item in scans)} of "
          f"{len(scans)} constraint tables")
    worst = max(points, key=lambda item: abs(item.walked - item.settled))
    print(f"history: {len(points)} table values, the walk moved them by up to {(worst.walked - worst.settled) / PS:+.2f} "
          f"ps ({worst.cell} {worst.table} {worst.quantity})")


def add_command(commands):
    text = "measure the middle grid point of every table again after the earlier set-up walk"
    command = commands.add_parser("history", help=text, description=text,
                                  formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    command.set_defaults(function=history_command)
    command.add_argument("cells", nargs="+", help="full cell names, such as sky130_fd_sc_hd__dlxtp_1")
    command.add_argument("--corner", default="tt", help="corner of the tables")
    command.add_argument("--views", default="build/views", help="folder of the extracted kit views")
    command.add_argument("--tables", default="build/tables", help="folder of the measured tables, by corner")
    command.add_argument("--predictions", default="build/predictions",
                         help="folder of the records of catra predictions, whose checks the tables measured")
    command.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers")
    command.add_argument("--build", default="build", help="folder of the run folders and the deck cache")
    command.add_argument("--out", default="reports", help="folder of history.md")
