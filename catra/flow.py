import dataclasses
import datetime
import functools
import os
import subprocess
import time
from collections import Counter
from pathlib import Path

from . import arcs, capacitance, constraints, ngspice, records, switchlevel, tables, vericell, widths
from .kit import Kit, corner as kit_corner
from .records import CellPredictions, CellTables, CellView, KitHeader, RunOrigin, RunShare
from .stimulus import Planner, Setting, StorageMap

DECK_POINTS = 8              # points a deck, in plan order, whatever the worker count
PROGRESS_DECKS = 8           # least decks of a round that prints a line at each quarter, not at each deck
ROOT = Path(__file__).resolve().parent.parent


# RUN ORIGIN

def cpu_list(cpus):
    """The CPU numbers as taskset prints them, ranges joined by dashes."""
    cpus = sorted(cpus)
    spans, start = [], None
    for index, cpu in enumerate(cpus):
        if start is None:
            start = cpu
        if index + 1 == len(cpus) or cpus[index + 1] != cpu + 1:
            spans.append(str(start) if start == cpu else f"{start}-{cpu}")
            start = None
    return ",".join(spans)


def current_origin(workers, root=ROOT):
    """This run: the commit of the tree it runs from, marked dirty when tracked files differ from it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if commit != "unknown" and git("status", "--porcelain", "--untracked-files=no"):
        commit += "-dirty"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    return RunOrigin(commit=commit, date=date, cpus=cpu_list(os.sched_getaffinity(0)), workers=workers)


# CELL WORK

@dataclasses.dataclass
class CellWork:
    cell: str
    setting: Setting
    planner: Planner
    arcs: list
    max_slew: float
    checks: list
    pulses: list                 # the stored cases of each predicted pulse width
    capacitance: dict = None
    max_capacitance: dict = None
    scans: dict = None
    groups: list = None
    constraints: list = None
    widths: list = None


def corner_models(corner_name, kit: Kit):
    """The device models of the corner's section of the kit's model library, read once in a process."""
    return ngspice.model_section(kit.models, kit_corner(corner_name).section)


def cell_setting(cell, corner_name, views: Path, models: ngspice.ModelSection, model, planner=None):
    """What every deck of the cell shares, with the pins in the order of model; planner, the cell's own, plans the
    paths whose stored values the switch model gives."""
    corner = kit_corner(corner_name)
    view = CellView.load(views / f"{cell}.json")
    header = KitHeader.load(views / f"header.{corner_name}.json")
    netlist = records.stage_file(views / f"{cell}.spice", "catra views")
    storage = StorageMap(planner or Planner(model), switchlevel.load(views, cell))
    return Setting(cell=cell, corner=corner_name, vdd=corner.vdd, temp=corner.temp,
                   netlist=netlist, models=models, ports=view.ports, inputs=list(model.inputs),
                   outputs=list(model.outputs), thresholds=header.thresholds, storage=storage)


def predicted_checks(cell, predictions: Path):
    """The checks that the order analysis predicts on the cell's VeriCell model, which the switch model must share."""
    record = CellPredictions.load(predictions, cell)
    if record.vericell is None or record.switch is None:
        raise ValueError(f"{cell}: the order analysis of both models is needed for its checks: {record.errors}")

    def keys(analysis):
        return sorted((check.pin, check.pin_edge, check.reference, check.reference_edge, tuple(check.timing_types),
                       check.when) for check in analysis.checks)
    if keys(record.vericell) != keys(record.switch):
        raise ValueError(f"{cell}: the VeriCell and switch models predict different checks, so the checks to measure "
                         f"are not decided: {keys(record.vericell)} against {keys(record.switch)}")
    return list(record.vericell.checks)


def read_table_list(path: Path):
    """{cell: [table names]} of a list of constraint tables, one "CELL NAME" a line, # starting a comment."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"the list of constraint tables {path} does not exist")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ValueError(f"{path} line {number} is not a cell and a table name: {line.strip()}")
        cell, name = fields
        if name in found.get(cell, []):
            raise ValueError(f"{path} line {number} names {cell} {name} a second time")
        found.setdefault(cell, []).append(name)
    return found


def chosen_checks(cell, checks, listed):
    """The checks whose tables the list names for the cell; a name that is no predicted table is an error."""
    names = listed.get(cell, [])
    known = {check.name: check for check in checks}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError(f"the list of constraint tables names {', '.join(unknown)} for {cell}, which has the tables "
                         f"{', '.join(sorted(known)) or 'none'}")
    return [check for check in checks if check.name in names]


def predicted_widths(cell, predictions: Path):
    """The pulse widths that the order analysis predicts on the cell's VeriCell model, which the switch model must
    share."""
    record = CellPredictions.load(predictions, cell)
    if record.vericell is None or record.switch is None:
        raise ValueError(f"{cell}: the order analysis of both models is needed for its pulse widths: {record.errors}")

    def keys(analysis):
        return sorted((width.pin, width.level) for width in analysis.widths)
    if keys(record.vericell) != keys(record.switch):
        raise ValueError(f"{cell}: the VeriCell and switch models predict different pulse widths, so the widths to "
                         f"measure are not decided: {keys(record.vericell)} against {keys(record.switch)}")
    return list(record.vericell.widths)


def prepare(cell, corner_name, views: Path, models: ngspice.ModelSection, predictions: Path = None, listed=None):
    """A cell's work from its views and, when predictions names a folder, its predicted checks, all of them or those
    that listed ({cell: [table names]}) names; every input is read here, before any deck runs."""
    view = CellView.load(views / f"{cell}.json")
    model = vericell.load(views / f"{cell}.v")
    planner = Planner(model)
    setting = cell_setting(cell, corner_name, views, models, model, planner)
    header = KitHeader.load(views / f"header.{corner_name}.json")
    declared = arcs.arcs_from_declared(cell, view.paths)
    if not declared:
        raise ValueError(f"{cell} declares no delay path in its specify block")
    checks, pulses = [], []
    if predictions is not None:
        checks = constraints.plan_checks(cell, planner, predicted_checks(cell, predictions))
        pulses = [widths.plan_pulses(cell, planner, width) for width in predicted_widths(cell, predictions)]
    if listed is not None:
        checks = chosen_checks(cell, checks, listed)
    return CellWork(cell, setting, planner, declared, header.max_transition, checks, pulses)


# STAGES

def asking(flow, maker):
    """The requests of a measurement flow, each with the maker that turns it into a deck."""
    found = None
    while True:
        try:
            job, points = flow.send(found)
        except StopIteration as stop:
            return stop.value
        found = yield job, points, maker


def parallel(flows):
    """Named flows side by side: each round asks {name: (job, points, maker)}; returns {name: result}."""
    results = {}
    active = dict(flows)
    found = {}
    while active:
        asks = {}
        for name, flow in list(active.items()):
            try:
                asks[name] = flow.send(found.get(name))
            except StopIteration as stop:
                results[name] = stop.value
                del active[name]
        if asks:
            found = yield asks
    return {name: results[name] for name in flows}


def load_scale(work, output):
    """Settle time per farad of load on an output, from its drive at max_capacitance."""
    return 4 * work.max_slew / work.max_capacitance[output].max_capacitance


def pin_stage(work):
    edges = functools.partial(arcs.edge_request, work.setting)
    charges = functools.partial(capacitance.charge_request, work.setting)
    middle_slew = tables.geometric_axis(arcs.LEAST_SLEW, work.max_slew, arcs.SLEW_POINTS)[arcs.SLEW_POINTS // 2]
    flows = {"capacitance": asking(capacitance.capacitance_flow(work.setting, work.planner, middle_slew,
                                                                arcs.LEAST_LOAD), charges)}
    for output in work.setting.outputs:
        owned = [arc for arc in work.arcs if arc.output == output]
        flows[f"maxcap_{output}"] = asking(arcs.max_capacitance_flow(work.setting, work.planner, owned, work.max_slew,
                                                                     work.max_slew), edges)
    found = yield from parallel(flows)
    work.capacitance = found["capacitance"]
    work.max_capacitance = {output: found[f"maxcap_{output}"] for output in work.setting.outputs}


def scan_stage(work):
    edges = functools.partial(arcs.edge_request, work.setting)
    flows = {arc.name: asking(arcs.scan_flow(work.setting, work.planner, arc,
                                             work.max_capacitance[arc.output].max_capacitance,
                                             load_scale(work, arc.output), work.max_slew), edges)
             for arc in work.arcs}
    work.scans = yield from parallel(flows)


def table_stage(work):
    edges = functools.partial(arcs.edge_request, work.setting)
    flows = {}
    for arc in work.arcs:
        scan = work.scans[arc.name]
        for number, (when, chosen) in enumerate(scan.groups):
            flows[f"{arc.name}.{number}"] = asking(arcs.table_flow(work.setting, work.planner, scan, when, chosen,
                                                                   load_scale(work, arc.output)), edges)
    # constraint flows name a maker with each request, one for their delay decks and one for their bisection decks
    for check in work.checks:
        flows[f"constraint.{check.name}"] = constraints.constraint_flow(work.setting, work.planner, check)
    for pulses in work.pulses:
        flows[f"width.{pulses[0].name}"] = widths.width_flow(work.setting, work.planner, pulses)
    found = yield from parallel(flows)
    work.groups = [result for name, result in found.items() if not name.startswith(("constraint.", "width."))]
    work.constraints = [result for name, result in found.items() if name.startswith("constraint.")]
    work.widths = [result for name, result in found.items() if name.startswith("width.")]


STAGES = (pin_stage, scan_stage, table_stage)


def cell_flow(work, log=None):
    for stage in STAGES:
        if log:
            log(f"{work.cell}: {stage.__name__.replace('_', ' ')}")
        yield from stage(work)


# ROUNDS

def split(points, size=DECK_POINTS):
    """Decks of size points in plan order, or one deck of every point when size is None."""
    if size is None:
        return [points]
    return [points[start:start + size] for start in range(0, len(points), size)]


class Driver:
    """Runs every cell's flow in rounds over one pool of ngspice workers."""

    def __init__(self, jobs, root: Path, keep_raw=False, origin=None, log=lambda text: print(text, flush=True),
                 runner=None):
        # only ngspice.run_all reports its decks as they finish; another runner answers a round at once
        self.runner = runner or functools.partial(ngspice.run_all, progress=self.deck_finished)
        self.workers = ngspice.pool_size(jobs)
        self.root = root
        self.keep_raw = keep_raw
        self.origin = origin or current_origin(self.workers)
        self.log = log

        # the round being run
        self.round_number = 0
        self.decks = 0
        self.names = []
        self.finished = 0
        self.started = 0.0

    def deck_finished(self, index, result):
        """A progress line as each deck of a round of fewer than PROGRESS_DECKS decks finishes, else each time another
        quarter of the round is done."""
        self.finished += 1
        elapsed = time.monotonic() - self.started
        if self.decks < PROGRESS_DECKS:
            self.log(f"round {self.round_number}: {self.finished} of {self.decks} decks done ({self.names[index]}), "
                     f"{elapsed:.1f} s")
            return
        quarters = self.finished * 4 // self.decks, (self.finished - 1) * 4 // self.decks
        if self.finished < self.decks and quarters[0] > quarters[1]:
            self.log(f"round {self.round_number}: {self.finished} of {self.decks} decks done, {elapsed:.1f} s")

    def run(self, flows):
        """flows: {cell: flow}; returns {cell: Counter of points by the run that simulated them}."""
        active = dict(flows)
        sent = {cell: None for cell in flows}
        shares = {cell: Counter() for cell in flows}
        cached_points = Counter()
        round_number = 0
        while active:
            asks = {}
            for cell, flow in list(active.items()):
                try:
                    asks[cell] = flow.send(sent[cell])
                except StopIteration:
                    del active[cell]
                    points = sum(shares[cell].values())
                    rounds = f"{round_number} {'round' if round_number == 1 else 'rounds'}"
                    self.log(f"{cell}: flow finished after {rounds}, {points} points "
                             f"({points - cached_points[cell]} simulated, {cached_points[cell]} from the cache)")
            if not asks:
                continue

            # the same points make the same decks for any worker count, so a run with another -j reads the cache
            total = sum(len(points) for named in asks.values() for _, points, _ in named.values())
            requests, owners, self.names = [], [], []
            for cell, named in asks.items():
                for name, (job, points, maker) in named.items():
                    for number, chunk in enumerate(split(points, getattr(maker, "deck_points", DECK_POINTS))):
                        self.names.append(f"{name}-{job}-{number}")
                        requests.append(maker(self.names[-1], chunk))
                        owners.append((cell, name))
            started = time.monotonic()
            self.round_number, self.decks, self.finished, self.started = round_number, len(requests), 0, started
            results = self.runner(requests, self.workers, self.root, self.keep_raw, self.origin)
            cached = sum(len(result.points) for result in results if result.cached)
            self.log(f"round {round_number}: {len(requests)} decks, {total} points ({total - cached} simulated, "
                     f"{cached} from the cache), {time.monotonic() - started:.1f} s")

            sent = {cell: {name: [] for name in named} for cell, named in asks.items()}
            for (cell, name), result in zip(owners, results):
                sent[cell][name] += result.points
                shares[cell][result.origin] += len(result.points)
                if result.cached:
                    cached_points[cell] += len(result.points)
            round_number += 1
        return shares


def characterise(cells, corner_name, views: Path, out: Path, jobs=None, root=Path("build"), keep_raw=False,
                 log=lambda text: print(text, flush=True), predictions: Path = None, table_list: Path = None):
    """Tables of every cell, with the constraint tables of its predicted checks when predictions names the folder of
    catra predictions."""
    models = corner_models(corner_name, Kit())
    listed = None
    if table_list is not None:
        listed = read_table_list(table_list)
        strangers = sorted(set(listed) - set(cells))
        if strangers:
            raise ValueError(f"the list of constraint tables {table_list} names {', '.join(strangers)}, which this run "
                             f"does not characterise")
    works = [prepare(cell, corner_name, views, models, predictions, listed) for cell in cells]
    driver = Driver(jobs, root, keep_raw, log=log)
    log(f"characterise: {len(works)} {'cell' if len(works) == 1 else 'cells'} at {corner_name} in rounds of decks of "
        f"{DECK_POINTS} points, {driver.workers} at once, cache {Path(root) / 'cache'}")
    shares = driver.run({work.cell: cell_flow(work, log) for work in works})

    # MEDIAN AGAINST THE KIT
    # a table whose median misses the specification's bound is a miss like one that misses its held-out bound
    kit = Kit()
    for work in works:
        if work.constraints:
            found = kit.constraint_tables(work.cell, corner_name)
            for table in work.constraints:
                table.kit_error = constraints.kit_error(table, found)
        if work.widths:
            found = kit.width_tables(work.cell, corner_name)
            for table in work.widths:
                table.kit_error = widths.kit_error(table, found)

    written = []
    for work in works:
        record = CellTables(
            cell=work.cell, corner=corner_name, inputs=work.setting.inputs, outputs=work.setting.outputs,
            capacitance=work.capacitance, max_capacitance=work.max_capacitance, arcs=work.groups,
            constraints=work.constraints, widths=work.widths, read_by=driver.origin,
            simulated_by=[RunShare(origin, count) for origin, count in shares[work.cell].most_common()])
        written.append(records.save(record, out / corner_name / f"{work.cell}.json"))
    return written
