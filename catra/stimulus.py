import dataclasses
from collections import deque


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
        stored = [f"{net}={self.before.value(net)}" for net in model.state_nets]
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
