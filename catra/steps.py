import argparse
import dataclasses
from pathlib import Path

from . import arcs, flow, ngspice
from .kit import Kit, corner as kit_corner
from .records import CellTables
from .stimulus import ramp

CAPS = (10e-12, 15e-12, 20e-12, 30e-12)     # caps of the step rule studied, the rule's own first
REFERENCE_STEP = 0.25e-12
PS, FF = 1e-12, 1e-15


class StepStudyError(ValueError):
    pass


@dataclasses.dataclass
class CornerStudy:
    """One grid corner of one table: how far halving moved it, and how far it lies from a fine step, per cap."""
    cell: str
    table: str                   # pin, output and when of the timing group
    slew: float
    load: float
    steps: list                  # the rule's step at each cap
    halving: list                # largest change of a delay or transition when that step is halved, per cap
    reference: list              # largest difference from the run at REFERENCE_STEP, per cap


def group_name(group):
    return f"{group.pin} to {group.output}" + (f" when {group.when}" if group.when else "")


def corner_requests(work, record, caps=CAPS):
    """(request, cell, table, slew, load, steps) for every grid corner of every timing group of the record."""
    found = []
    for group in record.arcs:
        try:
            arc, pair = arcs.recorded_pair(work.planner, work.arcs, group)
        except ValueError as error:
            raise StepStudyError(str(error)) from None
        edges = [f"{edge}_transition" for edge in group.sides]
        for slew_index, load_index in ((0, 0), (0, -1), (-1, 0), (-1, -1)):
            slew, load = group.slews[slew_index], group.loads[load_index]
            transition = min(group.values[name][slew_index][load_index] for name in edges)
            for side in pair:
                (base,) = arcs.build_points(work.setting, work.planner, (side,), slew, load,
                                            flow.load_scale(work, arc.output))
                steps = [min(ramp(slew, work.setting.thresholds, side.pin_edge), transition, cap) for cap in caps]
                points = [arcs.at_step(base, step / divisor) for step in steps for divisor in (1, 2)]
                points.append(arcs.at_step(base, REFERENCE_STEP))
                job = (f"steps-{record.arcs.index(group)}-{group.pin}-{group.output}-{slew_index}{load_index}-"
                       f"{side.output_edge}")
                request = arcs.edge_request(work.setting, job, points)
                found.append((request, record.cell, f"{group_name(group)} {side.output_edge}", slew, load, steps))
    return found


def largest_change(one, two):
    return max(abs(first[quantity] - second[quantity]) for first, second in zip(one, two)
               for quantity in ("delay", "transition"))


def judge(points, count):
    """Halving and reference changes per cap from a corner's measured points: count pairs, then the reference."""
    if len(points) != 2 * count + 1:
        raise StepStudyError(f"a corner has {len(points)} measured points, not {2 * count + 1}")
    reference = points[-1]
    halving = [largest_change(points[2 * index], points[2 * index + 1]) for index in range(count)]
    distance = [largest_change(points[2 * index], reference) for index in range(count)]
    return halving, distance


def loosest(studies, caps=CAPS, limit=arcs.CONVERGENCE_LIMIT):
    """The largest cap at which halving moved nothing by the limit or more at any corner, and the worst per cap."""
    if not studies:
        raise StepStudyError("no corner was studied")
    worst = [max(study.halving[index] for study in studies) for index in range(len(caps))]
    passing = [cap for cap, change in zip(caps, worst) if change < limit]
    return (max(passing) if passing else None), worst


def study(cells, corner_name, views, tables, caps=CAPS, jobs=None, root=Path("build")):
    models = flow.corner_models(corner_name, Kit())
    requests, owners = [], []
    for cell in cells:
        record = CellTables.load(tables, corner_name, cell)
        work = flow.prepare(cell, corner_name, Path(views), models)
        work.max_capacitance = record.max_capacitance
        for request, *owner in corner_requests(work, record, caps):
            requests.append(request)
            owners.append(owner)
    results = ngspice.run_all(requests, jobs, root, origin=flow.current_origin(ngspice.pool_size(jobs)))
    studies = []
    for (cell, table, slew, load, steps), result in zip(owners, results):
        halving, reference = judge(result.points, len(caps))
        studies.append(CornerStudy(cell, table, slew, load, steps, halving, reference))
    return studies


def markdown(studies, caps, command, origin):
    cap, worst = loosest(studies, caps)
    lines = ["# Step study", "",
             f"Written by `{command}` (run {origin.commit}, {origin.date}). At each grid corner of every table, the "
             "step rule (the smaller of the input ramp and the output transition, at most the cap) is run at its "
             "step and at half of it, and once at a fixed step of "
             f"{REFERENCE_STEP / PS:g} ps. A cap passes when halving moves no delay or transition by "
             f"{arcs.CONVERGENCE_LIMIT / PS:g} ps or more at any corner.", "",
             "| cap (ps) | worst change under halving (ps) | worst distance from the fine step (ps) | verdict |",
             "|---|---|---|---|"]
    for index, value in enumerate(caps):
        distance = max(study.reference[index] for study in studies)
        verdict = "passes" if worst[index] < arcs.CONVERGENCE_LIMIT else "fails"
        lines.append(f"| {value / PS:g} | {worst[index] / PS:.3f} | {distance / PS:.3f} | {verdict} |")
    lines += ["", f"The loosest passing cap is {cap / PS:g} ps." if cap else "No cap passes.", "",
              "| cell | table | slew (ps) | load (fF) | " + " | ".join(f"halving at {value / PS:g} ps" for value in caps)
              + " |", "|---|---|---|---|" + "---|" * len(caps)]
    for item in studies:
        lines.append(f"| {item.cell} | {item.table} | {item.slew / PS:.1f} | {item.load / FF:.2f} | "
                     + " | ".join(f"{change / PS:.3f}" for change in item.halving) + " |")
    return "\n".join(lines) + "\n"


# COMMAND

def steps_command(arguments):
    kit_corner(arguments.corner)
    caps = [value * PS for value in arguments.caps]
    if not caps or any(value <= 0 for value in caps) or caps != sorted(set(caps)):
        raise StepStudyError(f"--caps must be positive and rising, not {arguments.caps}")
    studies = study(arguments.cells, arguments.corner, arguments.views, arguments.tables, caps, arguments.jobs,
                    Path(arguments.build))
    command = f"python -m catra steps --corner {arguments.corner} {' '.join(arguments.cells)}"
    out = Path(arguments.out) / "steps.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(markdown(studies, caps, command, flow.current_origin(ngspice.pool_size(arguments.jobs))))
    print(out)
    cap, worst = loosest(studies, caps)
    print(f"steps: halving moved at most {', '.join(f'{change / PS:.3f} ps' for change in worst)} at caps of "
          f"{', '.join(f'{value / PS:g} ps' for value in caps)}; the loosest passing cap is "
          + (f"{cap / PS:g} ps" if cap else "none"))


def add_command(commands):
    command = commands.add_parser(
        "steps", help="halve the step at the grid corners of every table under several caps of the step rule",
        description="halve the step at the grid corners of every table under several caps of the step rule",
        formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    command.set_defaults(function=steps_command)
    command.add_argument("cells", nargs="+", help="full cell names, such as sky130_fd_sc_hd__dlxtp_1")
    command.add_argument("--corner", default="tt", help="corner of the tables")
    command.add_argument("--views", default="build/views", help="folder of the extracted kit views")
    command.add_argument("--tables", default="build/tables", help="folder of the measured tables, by corner")
    command.add_argument("--caps", type=float, nargs="+", default=[value / PS for value in CAPS],
                         help="caps of the step rule to study, in ps, rising")
    command.add_argument("--build", default="build", help="folder of the run folders and the deck cache")
    command.add_argument("--out", default="reports", help="folder of steps.md")
    command.add_argument("-j", "--jobs", type=int, default=None,
                         help="ngspice workers; none given means one for each core this process may use")
