from dataclasses import dataclass
from pathlib import Path

import networkx

from . import netlist
from .records import CellView, Race

SUPPLIES = {"VPWR": "1", "VPB": "1", "VGND": "0", "VNB": "0"}
VALUES = "01x"
DELAY_ASSUMPTION = (
    "Every channel-connected component takes one unit of delay: at each step it computes its nets from the gate "
    "values of the step before, starting at the old stable state, until no net changes."
)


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


@dataclass(frozen=True)
class Component:
    nets: tuple
    switches: tuple  # every switch with a channel end on one of the nets


def _switch_state(kind, gate):
    if gate == "x":
        return "x"
    return "on" if (gate == "1") == (kind == "n") else "off"


class SwitchModel:
    """A transistor netlist read as switches between drain and source, settled with unit delays."""

    def __init__(self, subckt, inputs, outputs):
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
        self.switches = [Switch(device.name, device.gate, device.kind, (device.drain, device.source))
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
        self.size = {net: 1 if net in gate_nets or net in self._outputs else 0 for net in self._nets}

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
        """The net values at every unit-delay step, from the inputs' change to the stable state."""
        trace = [self._start(values, inputs)]
        while True:
            following = self._step(trace[-1])
            if following == trace[-1]:
                return trace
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
                following = self._step(new)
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
        following = dict(values)
        for component in self.components:
            following.update(self._evaluate(component, values))
        return following

    def _evaluate(self, component, values):
        """The component's nets one unit delay after its gates took the given values."""
        members = set(component.nets)
        closed, unknown = [], []
        for switch in component.switches:
            state = _switch_state(switch.kind, self._level(values, switch.gate))
            if state == "on":
                closed.append(switch.ends)
            elif state == "x":
                unknown.append(switch.ends)
        definite = self._distances(members, closed, values)
        possible = self._distances(members, closed + unknown, values)

        result = {}
        for net in component.nets:
            if not possible[net]:
                continue
            reached = definite[net]
            if not reached:
                result[net] = "x"
                continue
            nearest = min(reached.values())
            winners = [level for level, distance in reached.items() if distance == nearest]
            rivals = [level for level, distance in possible[net].items() if level not in winners and distance <= nearest]
            result[net] = winners[0] if len(winners) == 1 and winners[0] != "x" and not rivals else "x"

        # floating nets share charge within the groups that closed switches join
        floating = [net for net in component.nets if net not in result]
        if floating:
            joined = self._groups(floating, closed)
            maybe = self._groups(floating, closed + unknown)
            for net in floating:
                others = [other for other in maybe[net] if other not in joined[net]]
                result[net] = self._shared(values, joined[net], others)
        return result

    def _distances(self, members, ends, values):
        """For each net, the fewest switches in series to a supply or input at each level, through the given ends."""
        neighbours = {net: [] for net in members}
        starts = {}
        for first, second in ends:
            for inside, outside in ((first, second), (second, first)):
                if inside not in members:
                    continue
                if outside in members:
                    neighbours[inside].append(outside)
                else:
                    level = self._level(values, outside)
                    starts.setdefault(level, set()).add(inside)
        distances = {net: {} for net in members}
        for level, first in starts.items():
            frontier, distance = sorted(first), 1
            for net in frontier:
                distances[net][level] = distance
            while frontier:
                distance += 1
                following = []
                for net in frontier:
                    for other in neighbours[net]:
                        if level not in distances[other]:
                            distances[other][level] = distance
                            following.append(other)
                frontier = following
        return distances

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
            state = " ".join(f"{net}={before[net]}" for net in list(model.inputs) + list(model.state_nets))
            found.append(Race(state, change_label(model, before, vector), " ".join(lost)))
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
