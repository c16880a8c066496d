import heapq
from dataclasses import dataclass
from pathlib import Path

import networkx

from . import netlist
from .records import CellView, FloatingNet, Race, StableFight

SUPPLIES = {"VPWR": "1", "VPB": "1", "VGND": "0", "VNB": "0"}
VALUES = "01x"
DELAY_ASSUMPTION = (
    "Every channel-connected component takes one unit of delay: at each step it computes its nets from the gate "
    "values of the step before, starting at the old stable state, until no net changes."
)

# Both ratios come from the calibration fights in ngspice (catra.fights, reports/strengths.md).
MOBILITY_RATIO = 5.66        # conductance of an n switch over a p switch of the same W/L
WIN_RATIO = 4.76             # how much stronger the winning level's best path must be


class SwitchError(ValueError):
    pass


class OscillationError(SwitchError):
    pass


@dataclass(frozen=True)
class Switch:
    name: str
    gate: str
    kind: str  # "n" closes on 1, "p" on 0
    ends: tuple  # drain and source
    model: str
    w: float  # um
    l: float  # um

    def conductance(self, mobility_ratio):
        """W/L, times the mobility ratio for an n switch."""
        return self.w / self.l * (mobility_ratio if self.kind == "n" else 1.0)


@dataclass(frozen=True)
class DrivePath:
    """The strongest path from a source at one level to a net: parallel groups of switches in series."""
    level: str
    source: str
    groups: tuple                # from the source to the net; each a tuple of the switches in parallel
    conductance: float


@dataclass(frozen=True)
class Fight:
    """A net with closed paths to both levels: its value in the state it was found in, and each level's best path."""
    net: str
    value: str
    high: DrivePath
    low: DrivePath


@dataclass(frozen=True)
class Component:
    nets: tuple
    switches: tuple  # every switch with a channel end on one of the nets


def resolve(definite, possible, win_ratio):
    """The level of a driven net from the conductance of its best path to each level ("0", "1", or "x" for an input
    at X), through closed switches (definite) and through closed or unknown ones (possible).

    A level wins where its best closed path is at least win_ratio times as strong as the best possible path to the
    other level or to an X; the net is X otherwise."""
    for level, rival in (("0", "1"), ("1", "0")):
        if level in definite:
            strongest = max(possible.get(rival, 0.0), possible.get("x", 0.0))
            if definite[level] >= win_ratio * strongest:
                return level
    return "x"


def series_conductance(groups, mobility_ratio):
    """Conductance of parallel groups of switches in series: conductances add in a group, resistances along."""
    return 1 / sum(1 / sum(switch.conductance(mobility_ratio) for switch in group) for group in groups)


def _switch_state(kind, gate):
    if gate == "x":
        return "x"
    return "on" if (gate == "1") == (kind == "n") else "off"


class SwitchModel:
    """A transistor netlist read as switches between drain and source, settled with unit delays."""

    def __init__(self, subckt, inputs, outputs, mobility_ratio=MOBILITY_RATIO, win_ratio=WIN_RATIO):
        if mobility_ratio <= 0 or win_ratio < 1:
            raise SwitchError(f"a mobility ratio of {mobility_ratio} or a win ratio of {win_ratio} is out of range; "
                              f"the first must be positive and the second at least 1")
        self.mobility_ratio = mobility_ratio
        self.win_ratio = win_ratio
        self.subckt = subckt
        self._name = subckt.name
        self._inputs = list(inputs)
        self._outputs = list(outputs)
        for pin in self._inputs + self._outputs:
            if pin not in subckt.ports:
                raise SwitchError(f"{self._name}: pin {pin} is not a port of the subcircuit")
        for port in subckt.ports:
            if port not in self._inputs + self._outputs and port not in SUPPLIES:
                raise SwitchError(f"{self._name}: port {port} is neither a pin nor one of the supplies "
                                  f"{', '.join(SUPPLIES)}")
        sources = set(SUPPLIES) | set(self._inputs)

        # switches and nets
        self.switches = [Switch(device.name, device.gate, device.kind, (device.drain, device.source), device.model,
                                device.w, device.l)
                         for device in subckt.devices]
        channel_nets = {end for switch in self.switches for end in switch.ends if end not in sources}
        for switch in self.switches:
            if switch.gate not in sources and switch.gate not in channel_nets:
                raise SwitchError(f"{self._name}: gate net {switch.gate} of {switch.name} is driven by no channel "
                                  f"and is not an input")
        for output in self._outputs:
            if output not in channel_nets:
                raise SwitchError(f"{self._name}: output {output} is driven by no channel")
        self._nets = sorted(channel_nets)

        # channel-connected components
        graph = networkx.Graph()
        graph.add_nodes_from(channel_nets)
        for switch in self.switches:
            inside = [end for end in switch.ends if end not in sources]
            if len(inside) == 2:
                graph.add_edge(*inside)
        self.components = []
        self.component_of = {}
        for group in sorted(networkx.connected_components(graph), key=lambda group: sorted(group)):
            members = tuple(sorted(group))
            switches = tuple(switch for switch in self.switches if any(end in group for end in switch.ends))
            for net in members:
                self.component_of[net] = len(self.components)
            self.components.append(Component(members, switches))

        # sizes: a net that drives a transistor gate, or an output pin, outweighs a stack node
        gate_nets = {switch.gate for switch in self.switches}
        self._size = {net: 1 if net in gate_nets or net in self._outputs else 0 for net in self._nets}

        # state nets: nets that drive a gate inside their own strongly connected component
        flow = networkx.DiGraph()
        flow.add_nodes_from(range(len(self.components)))
        for index, component in enumerate(self.components):
            for switch in component.switches:
                if switch.gate in self.component_of:
                    flow.add_edge(self.component_of[switch.gate], index)
        scc_of = {}
        for number, members in enumerate(networkx.strongly_connected_components(flow)):
            for member in members:
                scc_of[member] = number
        state = set()
        for index, component in enumerate(self.components):
            for switch in component.switches:
                driver = self.component_of.get(switch.gate)
                if driver is not None and scc_of[driver] == scc_of[index]:
                    state.add(switch.gate)
        self._state_nets = sorted(state)
        self.step_limit = 4 * len(self.components)

        # what each component's evaluation reads: its gate nets, the input pins its channels reach, its own nets
        self._reads = []
        for component in self.components:
            gates = sorted({switch.gate for switch in component.switches if switch.gate not in SUPPLIES})
            pins = sorted({end for switch in component.switches for end in switch.ends if end in self._inputs})
            self._reads.append(gates + pins + list(component.nets))
        self._evaluated = {}

    @property
    def size(self):
        return self._size

    @size.setter
    def size(self, sizes):
        self._size = dict(sizes)
        self._evaluated = {}

    # STEP MACHINE INTERFACE

    @property
    def name(self):
        return self._name

    @property
    def inputs(self):
        return self._inputs

    @property
    def outputs(self):
        return self._outputs

    @property
    def state_nets(self):
        return self._state_nets

    @property
    def nets(self):
        """Every net the model values: the inputs and the nets inside the cell, without the supplies."""
        return self._inputs + self._nets

    def initial(self):
        return {net: "x" for net in self.nets}

    def settle(self, values, inputs):
        """Every net's stable value after the inputs change from the stable values, with unit component delays."""
        return self.steps(values, inputs)[-1]

    def steps(self, values, inputs):
        """The net values at every unit-delay step, from the inputs' change to the stable state.

        Charge holds during the settle. Once nothing changes, a net that drives a gate or an output pin and that no
        path drives is set to X, and the settle goes on from there."""
        trace = [self._start(values, inputs)]
        while True:
            following, undriven = self._step(trace[-1])
            if following == trace[-1]:
                loose = [net for net in undriven if following[net] != "x"]
                if not loose:
                    return trace
                following = dict(following, **dict.fromkeys(loose, "x"))
            if len(trace) > self.step_limit:
                break
            trace.append(following)
        changing = sorted(net for net in self._nets if following[net] != trace[-1][net])
        raise OscillationError(
            f"{self._name}: no stable state after {self.step_limit} unit-delay steps under "
            f"{dict(sorted(inputs.items()))}; still changing: {', '.join(changing)}"
        )

    def ternary_settle(self, values, inputs):
        """Two-phase ternary settle: the changing inputs at X first, then at their new values."""
        new = self._start(values, {})
        changed = {pin: "x" for pin, value in inputs.items() if values[pin] != value}
        for phase in (changed, inputs):
            for pin, value in phase.items():
                new[pin] = value
            for _ in range(self.step_limit):
                following, _ = self._step(new)
                if following == new:
                    break
                new = following
            else:
                return None
        return new

    def _start(self, values, inputs):
        missing = [net for net in self.nets if net not in values]
        if missing:
            raise SwitchError(f"{self._name}: values lack nets {missing}")
        new = {net: values[net] for net in self.nets}
        for pin, value in inputs.items():
            if pin not in self._inputs:
                raise SwitchError(f"{pin} is not an input of {self._name}")
            if value not in VALUES:
                raise SwitchError(f"value {value!r} of {pin} is not one of 0 1 x")
            new[pin] = value
        return new

    # COMPONENT EVALUATION

    def _level(self, values, net):
        return SUPPLIES[net] if net in SUPPLIES else values[net]

    def _step(self, values):
        """Every net one unit delay on, and the nets that drive a gate or an output pin and no path drives."""
        following = dict(values)
        undriven = []
        for index, component in enumerate(self.components):
            key = (index, self.mobility_ratio, self.win_ratio, tuple(values[net] for net in self._reads[index]))
            if key not in self._evaluated:
                self._evaluated[key] = self._evaluate(component, values)
            result, loose = self._evaluated[key]
            following.update(result)
            undriven += loose
        return following, undriven

    def _switches(self, component, values):
        """The component's closed switches and those whose gate is at X."""
        closed, unknown = [], []
        for switch in component.switches:
            state = _switch_state(switch.kind, self._level(values, switch.gate))
            if state == "on":
                closed.append(switch)
            elif state == "x":
                unknown.append(switch)
        return closed, unknown

    def _evaluate(self, component, values):
        """The component's nets one unit delay after its gates took the given values."""
        members = set(component.nets)
        closed, unknown = self._switches(component, values)
        definite = self._strengths(members, closed, values)
        possible = self._strengths(members, closed + unknown, values)

        result = {}
        for net in component.nets:
            if possible[net]:
                where = self._parting(definite, net)
                result[net] = resolve({level: 1 / best[0] for level, best in definite[where].items()},
                                      {level: 1 / best[0] for level, best in possible[where].items()}, self.win_ratio)
        loose = [net for net in component.nets if self.size[net] and net not in result]

        # floating nets share charge within the groups that closed switches join
        floating = [net for net in component.nets if net not in result]
        if floating:
            joined = self._groups(floating, [switch.ends for switch in closed])
            maybe = self._groups(floating, [switch.ends for switch in closed + unknown])
            for net in floating:
                others = [other for other in maybe[net] if other not in joined[net]]
                result[net] = self._shared(values, joined[net], others)
        return result, loose

    @staticmethod
    def _parting(best, net):
        """Where the best closed paths of both levels to a net part, walking back from the net.

        A net that both paths reach through the same last switches draws no current through them, so it sits at the
        level of the net where they part, and the fight is judged there: a latch node behind a transmission gate
        follows the net that the gate passes."""
        while "0" in best[net] and "1" in best[net]:
            _, high_previous, high_group = best[net]["1"]
            _, low_previous, low_group = best[net]["0"]
            if high_previous != low_previous or high_group != low_group or high_previous not in best:
                break
            net = high_previous
        return net

    def _strengths(self, members, switches, values):
        """For each net, its best path to a source at each level through the given switches, as
        {level: (resistance, previous net or source, parallel group)}.

        Switches between the same two nets act as one of their summed conductance, resistances add along a path,
        and the path of least resistance to each level is kept; ties go to the net and source first by name."""
        groups = {}
        for switch in switches:
            if switch.ends[0] != switch.ends[1]:
                groups.setdefault(tuple(sorted(switch.ends)), []).append(switch)
        neighbours = {net: [] for net in members}
        queue = []
        for (first, second), group in sorted(groups.items()):
            resistance = 1 / sum(switch.conductance(self.mobility_ratio) for switch in group)
            for inside, outside in ((first, second), (second, first)):
                if inside not in members:
                    continue
                if outside in members:
                    neighbours[inside].append((outside, resistance, tuple(group)))
                else:
                    queue.append((resistance, inside, self._level(values, outside), outside, len(queue), tuple(group)))
        heapq.heapify(queue)
        best = {net: {} for net in members}
        pushed = len(queue)
        while queue:
            resistance, net, level, previous, _, group = heapq.heappop(queue)
            if level in best[net]:
                continue
            best[net][level] = (resistance, previous, group)
            for other, step, through in neighbours[net]:
                if level not in best[other]:
                    heapq.heappush(queue, (resistance + step, other, level, net, pushed, through))
                    pushed += 1
        return best

    # STABLE STATES

    def undriven(self, values):
        """Nets that drive a gate or an output pin and that no closed or unknown switch joins to a source."""
        return sorted(self._step(values)[1])

    def _closed_strengths(self, component, values):
        closed, _ = self._switches(component, values)
        return self._strengths(set(component.nets), closed, values)

    def fights(self, values):
        """Every net with closed paths to both levels, the level it takes and the best path of each level."""
        found = []
        for component in self.components:
            definite = self._closed_strengths(component, values)
            for net in component.nets:
                if "0" in definite[net] and "1" in definite[net]:
                    high, low = (self._path(definite, net, level) for level in ("1", "0"))
                    found.append(Fight(net, values[net], high, low))
        return sorted(found, key=lambda fight: fight.net)

    def drive_paths(self, values, net):
        """The best closed path from each level ("0", "1" or "x") to a net, as {level: DrivePath}."""
        if net not in self.component_of:
            raise SwitchError(f"{self._name}: {net} is not a net inside the cell")
        definite = self._closed_strengths(self.components[self.component_of[net]], values)
        return {level: self._path(definite, net, level) for level in sorted(definite[net])}

    @staticmethod
    def _path(best, net, level):
        resistance, previous, group = best[net][level]
        groups = [group]
        while previous in best:
            _, previous, group = best[previous][level]
            groups.append(group)
        return DrivePath(level, previous, tuple(reversed(groups)), 1 / resistance)

    @staticmethod
    def _groups(nets, ends):
        group = {net: {net} for net in nets}
        for first, second in ends:
            if first in group and second in group and group[first] is not group[second]:
                merged = group[first] | group[second]
                for net in merged:
                    group[net] = merged
        return group

    def _shared(self, values, nets, maybe_joined):
        """Charge sharing of a floating group: its largest nets decide, and X where they disagree."""
        largest = max(self.size[net] for net in nets)
        levels = {values[net] for net in nets if self.size[net] == largest}
        levels |= {values[net] for net in maybe_joined if self.size[net] >= largest}
        return levels.pop() if len(levels) == 1 else "x"


# STABLE STATE FAULTS

def state_label(model, values):
    return " ".join(f"{net}={values[net]}" for net in list(model.inputs) + list(model.state_nets))


def path_text(path):
    """A DrivePath as its source and switches, such as "VPWR X28 X16 X9", with parallel switches joined by |."""
    return " ".join([path.source] + ["|".join(switch.name for switch in group) for group in path.groups])


def stable_faults(model, transitions):
    """The fights and floating nets of every stable state among (before, vector, after) transitions, each once by
    state label and net."""
    states = {}
    for before, _, after in transitions:
        for values in (before, after):
            states.setdefault(tuple(sorted(values.items())), values)
    fights, floating = {}, {}
    for values in states.values():
        label = state_label(model, values)
        for fight in model.fights(values):
            fights.setdefault((label, fight.net), StableFight(
                label, fight.net, fight.value, path_text(fight.high), path_text(fight.low), fight.high.conductance,
                fight.low.conductance))
        for net in model.undriven(values):
            floating.setdefault((label, net), FloatingNet(label, net))
    return list(fights.values()), list(floating.values())


# RACES

def change_label(model, before, vector):
    """The input change from a stable state to an input vector (in the model's input order), such as "CLK=0"."""
    return " ".join(f"{pin}={value}" for pin, value in zip(model.inputs, vector) if before[pin] != value) or "none"


def races(model, transitions):
    """The Races among (before, vector, after) transitions, after being the unit-delay result of the change."""
    found = []
    watched = list(model.state_nets) + list(model.outputs)
    for before, vector, after in transitions:
        ternary = model.ternary_settle(before, dict(zip(model.inputs, vector)))
        lost = [f"{net}={after[net]}" for net in watched
                if after[net] != "x" and (ternary is None or ternary[net] == "x")]
        if lost:
            found.append(Race(state_label(model, before), change_label(model, before, vector), " ".join(lost)))
    return found


# LOADING

def from_view(subckt, view):
    inputs = [pin for pin in view.ports if view.directions.get(pin) == "input"]
    outputs = [pin for pin in view.ports if view.directions.get(pin) == "output"]
    return SwitchModel(subckt, inputs, outputs)


def load(folder, cell):
    """The SwitchModel of a cell from its views (CELL.spice and CELL.json) in folder."""
    folder = Path(folder)
    view = CellView.load(folder / f"{cell}.json")
    return from_view(netlist.read_subckt(folder / f"{cell}.spice", cell), view)
