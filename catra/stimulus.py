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


class SettleError(ValueError):
    """An operating point that does not hold the state a point was planned from."""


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
    storage: "StorageMap" = None       # the switch model's stored values behind each state, for .nodeset

    @property
    def storage_nets(self):
        return [] if self.storage is None else self.storage.nets

    def supplies(self):
        levels = {"VPWR": self.vdd, "VPB": self.vdd, "VGND": 0.0, "VNB": 0.0}
        return [(port, levels[port]) for port in self.ports if port in levels]


class StorageMap:
    """The values of the switch model's state nets behind each state of the VeriCell planner. A measured edge starts
    from the operating point with its inputs held, and .nodeset on these nets picks the stored value."""

    def __init__(self, planner, switch_model):
        self.planner = planner
        self.switch = Planner(switch_model)
        self.nets = list(switch_model.state_nets)
        self._found = {}

    def values(self, situation):
        """{net: level} of the state nets, from the VeriCell planner's path to situation played on the switch model."""
        if situation not in self._found:
            here = self.switch.start()
            for pin, value in self.planner.path(self.planner.start(), situation):
                here = self.switch.apply(here, pin, value)
            label = " ".join(f"{pin}={value}" for pin, value in zip(self.planner.inputs, situation.inputs))
            for output in self.planner.model.outputs:
                if here.value(output) != situation.value(output):
                    raise PlanError(f"{self.planner.model.name}: the switch model holds {output}={here.value(output)} "
                                    f"where the VeriCell model holds {situation.value(output)}, at {label}")
            missing = [net for net in self.nets if here.value(net) not in ("0", "1")]
            if missing:
                raise PlanError(f"{self.planner.model.name}: the switch model leaves the state nets "
                                f"{', '.join(missing)} undefined at {label}, so no .nodeset picks the stored value")
            self._found[situation] = {net: here.value(net) for net in self.nets}
        return self._found[situation]


def settled(setting, situation):
    """The part of a point that starts it from situation: the .nodeset volts of the state nets, in the order of
    setting.storage_nets, and their levels, which the operating point must keep."""
    if setting.storage is None:
        return {"nodeset": [], "storage": {}}
    levels = setting.storage.values(situation)
    return {"nodeset": [f"{setting.vdd * float(levels[net]):.4g}" for net in setting.storage_nets],
            "storage": levels}


def settled_edge(setting, situation, pin, value, edge_ramp, settle, load, step, event):
    """One transient from the settled situation: pin moves to value over edge_ramp, and the window of the measured
    edge ends settle after the ramp; event holds the edge's own keys, to which its pin, window and storage are added."""
    timeline = Timeline(setting, dict(zip(setting.inputs, situation.inputs)))
    timeline.move(pin, value, edge_ramp)
    start = timeline.time
    timeline.time = start + edge_ramp + settle
    event = dict(event, pin=pin, start=start, end=timeline.time, storage=settled(setting, situation)["storage"])
    return timeline.point(load, step, [event], situation)


def storage_vectors(setting):
    return [f"v(xdut.{net.lower()})" for net in setting.storage_nets]


def check_storage(plot, storage, vdd):
    """The operating point at the start of a transient must hold each state net on its level's side of VDD/2."""
    for net, level in storage.items():
        if level not in ("0", "1"):
            raise SettleError(f"the stored level of {net} is {level!r}, not 0 or 1")
        volts = float(plot[f"v(xdut.{net.lower()})"][0])
        if (volts > vdd / 2) != (level == "1"):
            raise SettleError(f"the operating point left {net} at {volts:.3f} V, on the other side of VDD/2 from "
                              f"the stored {level}")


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

    def point(self, load, step, events, start=None):
        """The deck's description of this transient, with its output load and maximum step; start, the settled
        situation it begins from, gives its .nodeset."""
        point = {"sources": self.sources(), "loads": [(out, f"{load:.6e}") for out in self.setting.outputs],
                 "tstop": f"{self.time:.12e}", "tmax": f"{step:.4e}", "tstep": f"{step:.4e}", "events": events,
                 "step": step, "nodeset": [], "storage": {}}
        if start is not None:
            point.update(settled(self.setting, start))
        return point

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


def nodeset_resets(points):
    """For each point, whether its .nodeset differs from the one before it in the deck, which costs a reset."""
    return [index > 0 and point.get("nodeset", []) != points[index - 1].get("nodeset", [])
            for index, point in enumerate(points)]


def deck_for(setting, job, points, vectors):
    raws = [f"p{index}.raw" for index in range(len(points))]
    # a deck starts every point from a settled state or none, as playback and the history report start theirs
    settled_start = any(point.get("nodeset") for point in points)
    for point in points:
        given = len(point.get("nodeset", []))
        if settled_start and given != len(setting.storage_nets):
            raise PlanError(f"{setting.cell}: a point gives {given} .nodeset values for the "
                            f"{len(setting.storage_nets)} state nets")
    text = ngspice.render(
        "transient.sp", title=f"{setting.cell} {setting.corner} {job}", models=setting.models,
        netlist=setting.netlist.resolve(), temp=setting.temp, options=OPTIONS,
        supplies=setting.supplies(), inputs=setting.inputs, outputs=setting.outputs, ports=setting.ports,
        cell=setting.cell, vectors=vectors + (storage_vectors(setting) if settled_start else []),
        storage_nets=setting.storage_nets if settled_start else [],
        points=[dict(point, raw=raw, reset=reset) for point, raw, reset in zip(points, raws, nodeset_resets(points))])
    return ngspice.Deck(setting.cell, setting.corner, job, text, raws, setting.netlist, setting.models)
