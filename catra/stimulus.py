import dataclasses
import hashlib
import math
from collections import deque
from pathlib import Path

from . import ngspice
from .records import Thresholds

START = 0.2e-9
QUICK_RAMP = 100e-12         # rail-to-rail ramp of the edges that only set the state
QUIET_GAP = 0.5e-9           # after a set-up edge that moves no output
MAX_STEP = 10e-12            # the loosest cap that both the halving test and the closed-form RC check allow
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"


class PlanError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Situation:
    """A settled cell: every net's value, with the inputs that hold it there."""
    inputs: tuple                # values in model.inputs order
    nets: tuple                  # sorted (net, value) pairs

    def value(self, net):
        return dict(self.nets)[net]


@dataclasses.dataclass(frozen=True)
class SideState:
    """Where an edge of `pin` moves `output` the wanted way: the other inputs and the state bits before the edge."""
    pin: str
    pin_edge: str                # rise or fall of the input
    output: str
    output_edge: str             # rise or fall of the output
    before: Situation

    def label(self, model):
        others = [f"{name}={value}" for name, value in zip(model.inputs, self.before.inputs) if name != self.pin]
        # the stored bits only; the previous values of edge-read nets are the inputs already listed
        stored = [f"{net}={self.before.value(net)}" for net in model.storage_nets]
        return " ".join(others + stored)

    def when(self, model):
        """Liberty condition on the other inputs."""
        terms = [name if value == "1" else f"!{name}" for name, value in zip(model.inputs, self.before.inputs)
                 if name != self.pin]
        return "&".join(terms)


class Planner:
    def __init__(self, model):
        self.model = model
        self.inputs = list(model.inputs)
        self._settled = {}

    def _freeze(self, inputs, values):
        return Situation(tuple(inputs), tuple(sorted(values.items())))

    def start(self):
        """The all-x cell with every input at 0, settled."""
        inputs = ("0",) * len(self.inputs)
        values = self.model.settle(self.model.initial(), dict(zip(self.inputs, inputs)))
        return self._freeze(inputs, values)

    def apply(self, situation, pin, value):
        """The situation after one input moves and the cell settles."""
        key = (situation, pin, value)
        if key not in self._settled:
            inputs = list(situation.inputs)
            inputs[self.inputs.index(pin)] = value
            values = self.model.settle(dict(situation.nets), dict(zip(self.inputs, inputs)))
            self._settled[key] = self._freeze(inputs, values)
        return self._settled[key]

    def neighbours(self, situation):
        for pin, old in zip(self.inputs, situation.inputs):
            new = "1" if old == "0" else "0"
            yield (pin, new), self.apply(situation, pin, new)

    def reachable(self):
        """Every situation reachable from the start by single input changes, with the path to it."""
        first = self.start()
        paths = {first: []}
        queue = deque([first])
        while queue:
            here = queue.popleft()
            for move, there in self.neighbours(here):
                if there not in paths:
                    paths[there] = paths[here] + [move]
                    queue.append(there)
        return paths

    def path(self, source, target):
        """The shortest list of single input changes from source to target."""
        paths = {source: []}
        queue = deque([source])
        while queue:
            here = queue.popleft()
            if here == target:
                return paths[here]
            for move, there in self.neighbours(here):
                if there not in paths:
                    paths[there] = paths[here] + [move]
                    queue.append(there)
        raise PlanError(f"no sequence of input changes leads to {target}")

    def defined(self, situation):
        return all(situation.value(net) in "01" for net in list(self.model.state_nets) + list(self.model.outputs))

    def side_states(self, pin, pin_edge, output, output_edge):
        """Every defined situation in which this edge of pin alone moves output from the old rail to the new one."""
        old, new = ("0", "1") if pin_edge == "rise" else ("1", "0")
        out_old, out_new = ("0", "1") if output_edge == "rise" else ("1", "0")
        found = []
        for situation in self.reachable():
            if not self.defined(situation) or situation.inputs[self.inputs.index(pin)] != old:
                continue
            if situation.value(output) != out_old:
                continue
            after = self.apply(situation, pin, new)
            if after.value(output) == out_new and self.defined(after):
                found.append(SideState(pin, pin_edge, output, output_edge, situation))
        return sorted(found, key=lambda side: (side.before.inputs, side.before.nets))


# POINT TIMELINES

@dataclasses.dataclass
class Setting:
    """What a cell's points share: its netlist, pins, corner and the Liberty thresholds."""
    cell: str
    corner: str
    vdd: float
    temp: float
    netlist: Path
    models: ngspice.ModelSection
    ports: list
    inputs: list
    outputs: list
    thresholds: Thresholds

    def supplies(self):
        levels = {"VPWR": self.vdd, "VPB": self.vdd, "VGND": 0.0, "VNB": 0.0}
        return [(port, levels[port]) for port in self.ports if port in levels]


def ramp(slew, thresholds, edge):
    """Rail-to-rail time of a linear input ramp whose lower-to-upper threshold time is slew."""
    low, high = thresholds.slew[edge]
    return slew * thresholds.derate / (high - low)


def max_step(ramp_time, transition=math.inf):
    """The smaller of the input ramp and the output transition, never above MAX_STEP."""
    if not (ramp_time > 0 and transition > 0):
        raise PlanError(f"a step needs a positive ramp and transition, not {ramp_time:g} s and {transition:g} s")
    return min(ramp_time, transition, MAX_STEP)


class Timeline:
    def __init__(self, setting, start_inputs):
        self.setting = setting
        self.pairs = {pin: [(0.0, start_inputs[pin])] for pin in setting.inputs}
        self.time = START

    def move(self, pin, value, ramp_time):
        old = self.pairs[pin][-1][1]
        self.pairs[pin] += [(self.time, old), (self.time + ramp_time, value)]

    def walk(self, planner, here, target, gap):
        """Set-up edges from here to target; gap(moved) is the wait after each, by whether an output moved."""
        for pin, value in planner.path(here, target):
            after = planner.apply(here, pin, value)
            moved = any(after.value(out) != here.value(out) for out in self.setting.outputs)
            self.move(pin, value, QUICK_RAMP)
            self.time += QUICK_RAMP + gap(moved)
            here = after
        return here

    def point(self, load, step, events):
        """The deck's description of this transient, with its output load and maximum step."""
        return {"sources": self.sources(), "loads": [(out, f"{load:.6e}") for out in self.setting.outputs],
                "tstop": f"{self.time:.12e}", "tmax": f"{step:.4e}", "tstep": f"{step:.4e}", "events": events,
                "step": step}

    def sources(self):
        # every source ends on a point far past the transient, so that no PWL is a single pair
        vdd = self.setting.vdd
        return [(pin, " ".join(f"{time:.9e} {vdd * float(value):.4g}" for time, value in pairs + [(1.0, pairs[-1][1])]))
                for pin, pairs in self.pairs.items()]


# DECKS

def code_salt(extra=()):
    """Part of every cache key: the measuring code, so that a change to it is never answered from the cache."""
    digest = hashlib.sha256()
    for module in extra:
        digest.update((Path(__file__).parent / module).read_bytes())
    for module in ("arcs.py", "capacitance.py", "waveform.py", "rawfile.py", "stimulus.py", "vericell.py",
                   "records.py", "decks/transient.sp"):
        digest.update((Path(__file__).parent / module).read_bytes())
    return digest.hexdigest()[:16]


def deck_for(setting, job, points, vectors):
    raws = [f"p{index}.raw" for index in range(len(points))]
    text = ngspice.render(
        "transient.sp", title=f"{setting.cell} {setting.corner} {job}", models=setting.models,
        netlist=setting.netlist.resolve(), temp=setting.temp, options=OPTIONS,
        supplies=setting.supplies(), inputs=setting.inputs, outputs=setting.outputs, ports=setting.ports,
        cell=setting.cell, vectors=vectors,
        points=[dict(point, raw=raw) for point, raw in zip(points, raws)])
    return ngspice.Deck(setting.cell, setting.corner, job, text, raws, setting.netlist, setting.models)
