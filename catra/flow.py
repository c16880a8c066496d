import dataclasses
import json
import math
import time
from pathlib import Path

from . import arcs, capacitance, ngspice, tables, vericell
from .kit import CORNERS, Kit
from .stimulus import Planner

SMALLEST_DECK = 6            # points; fewer share a model load badly


def thresholds_from(header):
    fraction = lambda key: float(header[key]) / 100
    return {"input": {"rise": fraction("input_threshold_pct_rise"), "fall": fraction("input_threshold_pct_fall")},
            "output": {"rise": fraction("output_threshold_pct_rise"), "fall": fraction("output_threshold_pct_fall")},
            "slew": {"rise": (fraction("slew_lower_threshold_pct_rise"), fraction("slew_upper_threshold_pct_rise")),
                     "fall": (fraction("slew_lower_threshold_pct_fall"), fraction("slew_upper_threshold_pct_fall"))},
            "derate": float(header["slew_derate_from_library"])}


@dataclasses.dataclass
class CellWork:
    cell: str
    view: dict
    setting: arcs.Setting
    planner: Planner
    arcs: list
    max_capacitance: dict = dataclasses.field(default_factory=dict)
    capacitance: dict = None
    results: list = dataclasses.field(default_factory=list)


def prepare(cell, corner_name, views: Path, kit: Kit):
    corner = CORNERS[corner_name]
    view = json.loads((views / f"{cell}.json").read_text())
    header = json.loads((views / f"header.{corner_name}.json").read_text())
    model = vericell.load(views / f"{cell}.v")
    setting = arcs.Setting(cell=cell, corner=corner_name, section=corner.section, vdd=corner.vdd, temp=corner.temp,
                           netlist=views / f"{cell}.spice", models=kit.models, ports=view["ports"],
                           inputs=list(model.inputs), outputs=list(model.outputs), thresholds=thresholds_from(header))
    declared = arcs.arcs_from_declared(cell, view["declared"])
    if not declared:
        raise ValueError(f"{cell} declares no delay path in its specify block")
    return CellWork(cell, view, setting, Planner(model), declared), header


def split(points, pieces):
    size = math.ceil(len(points) / pieces)
    return [points[start:start + size] for start in range(0, len(points), size)]


class Driver:
    """Runs flows (generators of (job, points) requests) in rounds over one pool of ngspice workers."""

    def __init__(self, jobs, root: Path, keep_raw=False, log=lambda text: print(text, flush=True)):
        self.workers = ngspice.pool_size(jobs)
        self.root = root
        self.keep_raw = keep_raw
        self.log = log

    def run(self, flows):
        """flows: {name: (generator, request maker, on_done)}; on_done may return new flows."""
        active = dict(flows)
        sent = {name: None for name in flows}
        round_number = 0
        while active:
            asks = {}
            finished = []
            for name, (generator, _, _) in list(active.items()):
                try:
                    asks[name] = generator.send(sent[name])
                except StopIteration as stop:
                    finished.append((name, stop.value))
            for name, value in finished:
                done = active.pop(name)[2]
                sent.pop(name)
                for new_name, new_flow in (done(value) or {}).items():
                    active[new_name] = new_flow
                    sent[new_name] = None
                    try:
                        asks[new_name] = new_flow[0].send(None)
                    except StopIteration as stop:
                        raise ValueError(f"flow {new_name} asked for nothing") from stop
            if not asks:
                continue

            # one deck for each flow, split further while workers would stand idle
            total = sum(len(points) for _, points in asks.values())
            requests, owners = [], []
            for name, (job, points) in asks.items():
                pieces = max(1, min(round(self.workers * len(points) / total), len(points) // SMALLEST_DECK))
                for number, chunk in enumerate(split(points, pieces)):
                    maker = active[name][1]
                    requests.append(maker(f"{name.split(':')[-1]}-{job}-{number}", chunk))
                    owners.append(name)
            started = time.monotonic()
            results = ngspice.run_all(requests, self.workers, self.root, self.keep_raw)
            self.log(f"round {round_number}: {len(requests)} decks, {total} points, {time.monotonic() - started:.1f} s")
            gathered = {name: [] for name in asks}
            for name, result in zip(owners, results):
                gathered[name] += result
            for name in asks:
                sent[name] = gathered[name]
            round_number += 1


def characterise(cells, corner_name, views: Path, out: Path, jobs=None, root=Path("build"), keep_raw=False,
                 log=lambda text: print(text, flush=True)):
    kit = Kit()
    works, header = {}, None
    for cell in cells:
        works[cell], header = prepare(cell, corner_name, views, kit)
    max_slew = float(header["default_max_transition"]) * 1e-9
    flows = {}

    for cell, work in works.items():
        setting, planner = work.setting, work.planner
        maker = lambda job, points, setting=setting: arcs.edge_request(setting, job, points)
        charge_maker = lambda job, points, setting=setting: capacitance.charge_request(setting, job, points)
        cap_slew = tables.geometric_axis(arcs.LEAST_SLEW, max_slew, arcs.SLEW_POINTS)[arcs.SLEW_POINTS // 2]

        def cap_done(value, work=work):
            work.capacitance = value
        flows[f"{cell}:capacitance"] = (capacitance.capacitance_flow(setting, planner, cap_slew, arcs.LEAST_LOAD),
                                        charge_maker, cap_done)

        for output in setting.outputs:
            owned = [arc for arc in work.arcs if arc.output == output]

            def maxcap_done(value, work=work, owned=owned, maker=maker, output=output):
                work.max_capacitance[output] = value
                scale = 4 * max_slew / value["max_capacitance"]
                started = {}
                for arc in owned:
                    def scan_done(scan, work=work, maker=maker, scale=scale):
                        groups = {}
                        for number, (when, chosen) in enumerate(scan.groups):
                            flow = arcs.table_flow(work.setting, work.planner, scan, when, chosen, scale)
                            groups[f"{work.cell}:{scan.arc.name}.{number}"] = (flow, maker, work.results.append)
                        return groups
                    flow = arcs.scan_flow(work.setting, work.planner, arc, value["max_capacitance"], scale, max_slew)
                    started[f"{work.cell}:{arc.name}"] = (flow, maker, scan_done)
                return started
            flows[f"{cell}:maxcap_{output}"] = (
                arcs.max_capacitance_flow(setting, planner, owned, max_slew, max_slew), maker, maxcap_done)

    Driver(jobs, root, keep_raw, log).run(flows)

    written = []
    for cell, work in works.items():
        order = {arc.name: index for index, arc in enumerate(work.arcs)}
        record = {
            "cell": cell, "corner": corner_name, "inputs": work.setting.inputs, "outputs": work.setting.outputs,
            "capacitance": work.capacitance, "max_capacitance": work.max_capacitance,
            "arcs": [arc_record(cell, result) for result in
                     sorted(work.results, key=lambda r: (order[r.arc.name], r.when or ""))],
        }
        path = out / corner_name / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1, default=float) + "\n")
        written.append(path)
    return written


def arc_record(cell, result):
    arc, scan = result.arc, result.scan
    return {"cell": cell, "pin": arc.pin, "output": arc.output, "timing_type": arc.timing_type,
            "timing_sense": arc.timing_sense, "data": arc.data, "when": result.when, "sides": result.sides,
            "scan": {"slews": scan.slews, "loads": scan.loads, "delays": scan.delays},
            "slews": result.slews, "loads": result.loads, "values": result.values, "heldout": result.heldout,
            "convergence": scan.convergence, "refinement": result.refinement}
