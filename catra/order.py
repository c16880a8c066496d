import itertools
import time
from dataclasses import dataclass
from pathlib import Path

from . import functions
from .functions import MODEL_ERRORS, ClockGateFunction, FlipFlopFunction, FunctionError, LatchFunction, minimal_sop
from .records import ModulePath, OrderAnalysis, OrderExample, PredictedCheck, PredictedWidth, UnclassifiedPair

STATE_LIMIT = 4096


class OrderError(ValueError):
    pass


def edge_of(level):
    """The edge an input at this level makes next."""
    return "rise" if level == "0" else "fall"


def liberty_edge(edge):
    return "rising" if edge == "rise" else "falling"


# REACHABLE STATES

@dataclass
class Graph:
    """The stable states of a step machine reached from its initialised state, and the single-input steps between
    them. Inputs are kept in name order, so no result depends on the order in which the model lists its ports."""
    name: str
    inputs: list
    outputs: list
    state_nets: list
    states: list                           # stable values of every net
    step: list                             # step[s][pin]: the state after pin changes in state s
    rounds: list                           # rounds[k][s]: class of s by outputs seen within k further changes
    transitions: list                      # (before, vector, after) of every step, for the derived function

    def find(self, values):
        """The index of a stable state given by its values."""
        key = tuple(sorted(values.items()))
        for index, state in enumerate(self.states):
            if tuple(sorted(state.items())) == key:
                return index
        shown = " ".join(f"{net}={values[net]}" for net in self.inputs + self.state_nets if net in values)
        raise OrderError(f"{self.name}: the state {shown} is not reached from the initialised state")

    def same(self, first, second):
        return self.rounds[-1][first] == self.rounds[-1][second]

    def pins(self, state):
        return {pin: self.states[state][pin] for pin in self.inputs + self.outputs}

    def label(self, state):
        values = self.states[state]
        pins = " ".join(f"{pin}={values[pin]}" for pin in self.inputs + self.outputs)
        nets = " ".join(f"{net}={values[net]}" for net in self.state_nets if net not in self.inputs + self.outputs)
        return f"{pins} | {nets}" if nets else pins


def _classes(signatures):
    numbers = {signature: number for number, signature in enumerate(sorted(set(signatures)))}
    return [numbers[signature] for signature in signatures]


def reachable(machine, limit=STATE_LIMIT):
    """The Graph of a step machine, from the state its initialising sequence leaves with the inputs in name order."""
    inputs = sorted(machine.inputs)
    try:
        start = functions.initialise(machine, inputs)
        transitions = functions.explore(machine, start, limit)
    except MODEL_ERRORS as error:
        raise OrderError(f"{machine.name}: its stable states cannot be listed: {error}") from error

    # states and steps
    index, states = {}, []
    for before, _, _ in transitions:
        key = tuple(sorted(before.items()))
        if key not in index:
            index[key] = len(states)
            states.append(before)
    step = [dict() for _ in states]
    for before, vector, after in transitions:
        changed = [pin for pin, value in zip(machine.inputs, vector) if before[pin] != value]
        step[index[tuple(sorted(before.items()))]][changed[0]] = index[tuple(sorted(after.items()))]
    outputs = list(machine.outputs)
    for values in states:
        undefined = [pin for pin in outputs if values[pin] not in "01"]
        if undefined:
            raise OrderError(f"{machine.name}: {', '.join(undefined)} at x in a reachable stable state")

    # classes by what the outputs show, refined until no further change tells two states apart
    rounds = [_classes([tuple(values[pin] for pin in inputs + outputs) for values in states])]
    while True:
        current = rounds[-1]
        refined = _classes([(current[state],) + tuple(current[step[state][pin]] for pin in inputs)
                            for state in range(len(states))])
        if len(set(refined)) == len(set(current)):
            break
        rounds.append(refined)
    return Graph(machine.name, inputs, outputs, list(machine.state_nets), states, step, rounds, transitions)


def read_back(graph, first, second):
    """The shortest input changes after which an output differs between two states, least by pin name among the
    shortest, and the two states reached. Empty when an output differs already."""
    if graph.same(first, second):
        raise OrderError(f"{graph.name}: no input sequence tells the two states apart")
    depth = next(k for k, classes in enumerate(graph.rounds) if classes[first] != classes[second])
    changes = []
    while depth:
        for pin in graph.inputs:
            following = graph.step[first][pin], graph.step[second][pin]
            if graph.rounds[depth - 1][following[0]] != graph.rounds[depth - 1][following[1]]:
                changes.append(f"{pin} {edge_of(graph.states[first][pin])}")
                first, second = following
                break
        depth -= 1
    return changes, first, second


# ORDER OF TWO CHANGES

@dataclass(frozen=True)
class Outcome:
    state: int
    first: str
    second: str
    dependent: bool
    ends: tuple                            # the states after "first then second" and "second then first"


def _then(graph, state, *pins):
    for pin in pins:
        state = graph.step[state][pin]
    return state


def outcome(graph, state, first, second):
    """The Outcome of changing two inputs from a stable state, in both orders."""
    for pin in (first, second):
        if pin not in graph.inputs:
            raise OrderError(f"{graph.name}: {pin} is not an input")
    if first == second:
        raise OrderError(f"{graph.name}: an input is not paired with itself")
    ends = _then(graph, state, first, second), _then(graph, state, second, first)
    return Outcome(state, first, second, not graph.same(*ends), ends)


def outcome_at(graph, values, first, second):
    """The Outcome in a state given by its values, which must be reached from the initialised state."""
    return outcome(graph, graph.find(values), first, second)


def decides(graph, state, reference, other):
    """Whether the reference's edge decides what is stored in this state: after it, a change of the other input
    and back leaves no trace, and before it the same change does."""
    closed = _then(graph, state, reference)
    if not graph.same(_then(graph, closed, other, other), closed):
        return False
    return not graph.same(_then(graph, state, other, reference, other), closed)


def reference_of(graph, states, pair, storing):
    """(reference, reason): the input of the pair that stores in the derived function (storing holds at most one
    pin), when its edge decides what is stored in every given state; otherwise None and why.

    The test alone cannot find the reference. A flip-flop's data edge passes it in a state where the clock pulse
    after it stores what the output already holds, and so does a falling data enable that selects the output."""
    candidates = [pin for pin in pair if pin in storing]
    if not candidates:
        return None, "neither input stores a value in the derived function"
    reference = candidates[0]
    other = pair[1] if pair[0] == reference else pair[0]
    failing = [state for state in states if not decides(graph, state, reference, other)]
    if failing:
        return None, (f"{reference}'s edge does not decide what is stored in "
                      f"{graph.label(min(failing, key=graph.label))}")
    return reference, ""


def example(graph, found):
    changes, left, right = read_back(graph, *found.ends)
    shown = [" ".join(f"{pin}={graph.states[state][pin]}" for pin in graph.outputs) for state in (left, right)]
    return OrderExample(graph.label(found.state), changes,
                        f"{shown[0]} after {found.first} first, {shown[1]} after {found.second} first")


# CHECK TYPES

def _one_pin(expression):
    """(pin, True) for an expression that is one pin, (pin, False) for its complement, else (None, None)."""
    tree = functions.parse_expression(expression)
    if tree[0] == "pin":
        return tree[1], True
    if tree[0] == "not" and tree[1][0] == "pin":
        return tree[1][1], False
    return None, None


def storing_edges(function):
    """{(pin, edge): check} for the edges that store a value in a derived function, and a reason when none."""
    if isinstance(function, ClockGateFunction):
        return {(function.clock, "rise"): "clock-gating setup and hold"}, ""
    if isinstance(function, FlipFlopFunction):
        pin, high = _one_pin(function.clocked_on)
        if pin is None:
            return {}, f"the clock {function.clocked_on} is not one pin"
        return {(pin, "rise" if high else "fall"): "setup and hold"}, ""
    if isinstance(function, LatchFunction):
        # a latch stores on the edge that ends its enable
        pin, high = _one_pin(function.enable)
        if pin is None:
            return {}, f"the enable {function.enable} is not one pin"
        return {(pin, "fall" if high else "rise"): "setup and hold"}, ""
    return {}, "no function was derived"


def function_class(function):
    return {FlipFlopFunction: "flip-flop", LatchFunction: "latch", ClockGateFunction: "clock gate"}[type(function)]


# CONDITIONS

def vector_label(values, names):
    return " ".join(f"{name}={values[name]}" for name in names)


def condition(dependent, independent, tried):
    """(when, exact) over the first names in tried that separate the dependent pin vectors from the independent
    ones. when is None where it always holds; exact is False when no names separate them, and then when holds
    wherever the order decided in some state."""
    for names in tried:
        ones = {tuple(vector[name] for name in names) for vector in dependent}
        zeros = {tuple(vector[name] for name in names) for vector in independent}
        if not ones & zeros or names is tried[-1]:
            text = _separating(names, ones, zeros)
            return (None if text == "1" else text), not ones & zeros
    raise OrderError("no names to state a condition over")


def _separating(names, ones, zeros):
    """A minimal sum of products over names, true on ones, false on the zeros not among them, free elsewhere."""
    return minimal_sop(names, ones, set(itertools.product("01", repeat=len(names))) - ones - zeros)


def _split(graph, dependent, independent, fixed):
    """The pin vectors of the dependent and independent states, and the names to try for a condition."""
    side = [pin for pin in graph.inputs if pin not in fixed]
    return ([graph.pins(state) for state in dependent], [graph.pins(state) for state in independent],
            [side, side + graph.outputs])


def _labels(vectors, names):
    return sorted({vector_label(vector, names) for vector in vectors})


# ANALYSIS

def predicted_checks(graph, function):
    """The PredictedChecks and UnclassifiedPairs of a Graph, with the cell's derived function for the check type."""
    edges, missing = storing_edges(function)
    found, dependent = {}, set()
    for state in range(len(graph.states)):
        for first, second in itertools.combinations(graph.inputs, 2):
            result = outcome(graph, state, first, second)
            if result.dependent:
                dependent.add((state, first, second))
                values = graph.states[state]
                key = tuple(sorted((pin, edge_of(values[pin])) for pin in (first, second)))
                found.setdefault(key, []).append(result)

    checks, unclassified = [], []
    names = graph.inputs + graph.outputs
    for key, results in sorted(found.items()):
        (first, first_edge), (second, second_edge) = key
        edge = dict(key)
        states = [result.state for result in results]
        shown = example(graph, min(results, key=lambda result: graph.label(result.state)))
        reference, reason = reference_of(graph, states, (first, second), {pin for pin, _ in edges})
        if missing:
            reason = missing
        elif reference is not None and (reference, edge[reference]) not in edges:
            reason = (f"{reference} {edge[reference]} is not the edge on which the derived "
                      f"{function_class(function)} stores")
        if reason:
            unclassified.append(UnclassifiedPair(f"{first} {first_edge}", f"{second} {second_edge}", reason,
                                                 len(results), shown))
            continue

        pin = second if first == reference else first
        levels = {name: graph.states[states[0]][name] for name in (pin, reference)}
        independent = [state for state in range(len(graph.states))
                       if all(graph.states[state][name] == level for name, level in levels.items())
                       and (state, first, second) not in dependent]
        ones, zeros, tried = _split(graph, states, independent, (pin, reference))
        when, exact = condition(ones, zeros, tried)
        kind = liberty_edge(edge[reference])
        checks.append(PredictedCheck(pin, edge[pin], reference, edge[reference], edges[(reference, edge[reference])],
                                     [f"setup_{kind}", f"hold_{kind}"], when, exact, _labels(ones, names),
                                     _labels(zeros, names), len(results), shown))
    checks.sort(key=lambda check: (check.pin, check.pin_edge, check.reference, check.reference_edge))
    return checks, unclassified


def level_of(value):
    """The level of a pulse on an input that is at this value before it."""
    return "high" if value == "0" else "low"


def pulse_example(graph, state, pin):
    after = _then(graph, state, pin, pin)
    changes, left, right = read_back(graph, state, after)
    shown = {end: " ".join(f"{name}={graph.states[end][name]}" for name in graph.outputs) for end in (left, right)}
    return OrderExample(graph.label(state), changes, f"{shown[right]} after the pulse, {shown[left]} without it")


def predicted_widths(graph):
    """The PredictedWidths of a Graph: every input pulse, a change and the change back, that leaves a state the
    outputs tell apart from the one before it."""
    found = {}
    for state in range(len(graph.states)):
        for pin in graph.inputs:
            if not graph.same(_then(graph, state, pin, pin), state):
                found.setdefault((pin, level_of(graph.states[state][pin])), []).append(state)

    widths = []
    names = graph.inputs + graph.outputs
    for (pin, level), states in sorted(found.items()):
        shown = pulse_example(graph, min(states, key=graph.label), pin)
        widths.append(PredictedWidth(pin, level, _labels([graph.pins(state) for state in states], names),
                                     len(states), shown))
    return widths


def module_paths(graph):
    """The ModulePaths of a Graph: every input whose change alone moves an output in some reachable state."""
    paths = []
    names = graph.inputs + graph.outputs
    for source, target in itertools.product(graph.inputs, graph.outputs):
        moved, still, changes = [], [], {}
        after_values = {"rise": set(), "fall": set()}
        for state in range(len(graph.states)):
            values = graph.states[state]
            following = graph.states[graph.step[state][source]]
            edge = edge_of(values[source])
            after_values[edge].add(following[target])
            if following[target] == values[target]:
                still.append(state)
                continue
            moved.append(state)
            move = f"{edge} to {edge_of(values[target])}"
            changes[move] = changes.get(move, 0) + 1
        if not moved:
            continue

        # edge-sensitive or combinational, and the sense
        edges = sorted({move.split()[0] for move in changes})
        if len(edges) == 1 and len(after_values[edges[0]]) == 2:
            kind = f"{liberty_edge(edges[0])}_edge"
            data = _copied(graph, source, edges[0], target)
        else:
            kind, data = "combinational", None
        directions = {move.split()[0] == move.split()[2] for move in changes}
        sense = {frozenset([True]): "positive_unate", frozenset([False]): "negative_unate"}.get(
            frozenset(directions), "non_unate")

        if kind == "combinational":
            tried = [graph.inputs, names]
        else:
            # an edge path's source level before the change is fixed by its edge
            still = [state for state in still if edge_of(graph.states[state][source]) == edges[0]]
            side = [pin for pin in graph.inputs if pin != source]
            tried = [side, side + graph.outputs]
        ones, zeros = [graph.pins(state) for state in moved], [graph.pins(state) for state in still]
        when, exact = condition(ones, zeros, tried)
        paths.append(ModulePath(source, target, kind, sense, data, when, exact, _labels(ones, names),
                                _labels(zeros, names), dict(sorted(changes.items()))))
    return paths


def _copied(graph, source, edge, target):
    """The input whose value, or its complement, the target takes on every edge of the source; None without one."""
    states = [state for state in range(len(graph.states)) if edge_of(graph.states[state][source]) == edge]
    for pin in graph.inputs:
        if pin == source:
            continue
        relations = {graph.states[graph.step[state][source]][target] == graph.states[state][pin] for state in states}
        if relations == {True}:
            return pin
        if relations == {False}:
            return f"!{pin}"
    return None


def analyse(machine, label, limit=STATE_LIMIT):
    """The OrderAnalysis of one model of a cell."""
    begun = time.monotonic()
    graph = reachable(machine, limit)
    try:
        function, _ = functions.derive_stored(machine, graph.transitions)
        kind = function_class(function)
    except FunctionError as error:
        function, kind = None, f"none derived: {error}"
    checks, unclassified = predicted_checks(graph, function)
    pairs = len(graph.states) * len(graph.inputs) * (len(graph.inputs) - 1) // 2
    dependent = sum(check.states for check in checks) + sum(pair.states for pair in unclassified)
    return OrderAnalysis(model=label, function=kind, states=len(graph.states), classes=len(set(graph.rounds[-1])),
                         pairs=pairs, dependent=dependent, checks=checks, widths=predicted_widths(graph),
                         unclassified=unclassified, paths=module_paths(graph), seconds=time.monotonic() - begun)


# CELLS

DECLARED_EDGES = {"posedge": "rise", "negedge": "fall", None: None}
CHECK_KINDS = ("setuphold", "setup", "hold", "recrem", "recovery", "removal")
WIDTH_LEVELS = {"posedge": "high", "negedge": "low"}


def parse_vector(label):
    """{pin: "0" or "1"} from a pin vector such as "CLK=0 D=1 Q=0"."""
    values = {}
    for item in label.split():
        name, _, value = item.partition("=")
        if not name or value not in ("0", "1"):
            raise OrderError(f"unreadable pin vector {label!r}")
        values[name] = value
    if not values:
        raise OrderError(f"unreadable pin vector {label!r}")
    return values


def _sop(chosen, visited, fixed):
    """A sum of products over the pins that are not fixed, true on the chosen vectors, false on the other visited
    ones and free elsewhere."""
    vectors = [parse_vector(label) for label in visited]
    names = [name for name in vectors[0] if name not in fixed]
    ones = {tuple(parse_vector(label)[name] for name in names) for label in chosen}
    zeros = {tuple(vector[name] for name in names) for vector in vectors}
    return _separating(names, ones, zeros)


def _holds(when, label):
    if when is None:
        return True
    return functions.evaluate(when, {name: value == "1" for name, value in parse_vector(label).items()})


def _joined(names):
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def _against_declared(label, declared_when, found, fixed):
    """Disagreements between a declared condition and the pin vectors where each model finds the item."""
    texts = {}
    for model, item in found.items():
        visited = item.dependent + item.independent
        extra = [vector for vector in item.independent
                 if vector not in item.dependent and _holds(declared_when, vector)]
        lacking = [vector for vector in item.dependent if not _holds(declared_when, vector)]
        parts = []
        if extra:
            parts.append(f"the kit's condition holds where the order does not decide ({_sop(extra, visited, fixed)})")
        if lacking:
            parts.append(f"the order decides where the kit's condition does not hold ({_sop(lacking, visited, fixed)})")
        if parts:
            texts.setdefault("; ".join(parts), []).append(model)
    return [f"{label}: by the {_joined(models)} {'models' if len(models) > 1 else 'model'}, {text}"
            for text, models in sorted(texts.items())]


def check_columns(analyses, declared):
    """({model: {key: PredictedCheck}}, {key: [DeclaredCheck]}, keys) by (pin, pin edge, reference, reference
    edge), the keys sorted."""
    found = {analysis.model: {(check.pin, check.pin_edge, check.reference, check.reference_edge): check
                              for check in analysis.checks} for analysis in analyses}
    kit = {}
    for check in declared:
        if check.kind in CHECK_KINDS:
            key = (check.pin, DECLARED_EDGES[check.pin_edge], check.reference, DECLARED_EDGES[check.reference_edge])
            kit.setdefault(key, []).append(check)
    keys = sorted(set(kit).union(*found.values()), key=lambda key: tuple(part or "" for part in key))
    return found, kit, keys


def width_columns(analyses, declared):
    """({model: {key: PredictedWidth}}, {key: [DeclaredCheck]}, keys) by (pin, level), the keys sorted."""
    found = {analysis.model: {(width.pin, width.level): width for width in analysis.widths} for analysis in analyses}
    kit = {}
    for check in declared:
        if check.kind != "width":
            continue
        if check.pin_edge not in WIDTH_LEVELS:
            raise OrderError(f"the kit's width check on {check.pin} has the edge {check.pin_edge}, not posedge or "
                             f"negedge")
        kit.setdefault((check.pin, WIDTH_LEVELS[check.pin_edge]), []).append(check)
    return found, kit, sorted(set(kit).union(*found.values()))


def path_columns(analyses, declared):
    """({model: {key: ModulePath}}, {key: [DeclaredPath]}, keys) by (source, target), the keys sorted."""
    found = {analysis.model: {(path.source, path.target): path for path in analysis.paths} for analysis in analyses}
    kit = {}
    for path in declared:
        kit.setdefault((path.source, path.target), []).append(path)
    return found, kit, sorted(set(kit).union(*found.values()))


def _having(found, key):
    having = {model: items[key] for model, items in found.items() if key in items}
    return having, [model for model in found if model not in having]


def compare_checks(analyses, declared):
    """Disagreements among the models' predicted checks and the declared ones."""
    found, kit, keys = check_columns(analyses, declared)
    messages = []
    for key in keys:
        pin, pin_edge, reference, reference_edge = key
        label = f"{pin} {pin_edge or 'either edge'} against {reference} {reference_edge or 'either edge'}"
        having, lacking = _having(found, key)

        # the two models
        if having and lacking:
            shown = next(iter(having.values()))
            messages.append(f"{label}: the {_joined(list(having))} model predicts {shown.check} "
                            f"({', '.join(shown.timing_types)}, the order decides in {shown.example.state}), "
                            f"the {_joined(lacking)} model no check")
        elif len(having) > 1:
            first, *others = having.values()
            for other in others:
                if (other.check, other.timing_types) != (first.check, first.timing_types):
                    messages.append(f"{label}: the models predict {first.check} and {other.check}")
                for model, check, rival in ((first, first, other), (other, other, first)):
                    only = sorted(set(check.dependent) - set(rival.dependent))
                    if only:
                        name = next(name for name, item in having.items() if item is check)
                        messages.append(f"{label}: the order decides in the {name} model only at "
                                        f"{_sop(only, check.dependent + check.independent, (pin, reference))}")

        # the kit
        if key in kit and not having:
            messages.append(f"{label}: the kit declares {', '.join(entry.kind for entry in kit[key])}, and no "
                            f"model finds the order to decide")
        elif having and key not in kit:
            shown = next(iter(having.values()))
            condition_text = f" when {shown.when}" if shown.when else ""
            subject = "models predict" if len(having) > 1 else "model predicts"
            messages.append(f"{label}: the {_joined(list(having))} {subject} {', '.join(shown.timing_types)}"
                            f"{condition_text}, and the kit declares no check")
        elif having:
            conditions = sorted({entry.when for entry in kit[key]}, key=lambda text: text or "")
            if len(conditions) > 1:
                messages.append(f"{label}: the kit declares it under different conditions {conditions}")
            messages += _against_declared(label, conditions[0], having, (pin, reference))
    return messages


def compare_widths(analyses, declared):
    """Disagreements among the models' predicted pulse widths and the declared ones.

    The conditions of declared widths are not compared, because a PredictedWidth keeps only the states from which
    the pulse stores and not those from which it does not."""
    found, kit, keys = width_columns(analyses, declared)
    messages = []
    for key in keys:
        pin, level = key
        label = f"{pin} {level} pulse"
        having, lacking = _having(found, key)

        # the two models
        if having and lacking:
            shown = next(iter(having.values()))
            messages.append(f"{label}: the {_joined(list(having))} model predicts a width check (the pulse stores "
                            f"from {shown.example.state}), the {_joined(lacking)} model none")
        elif len(having) > 1:
            first, *others = having.values()
            for other in others:
                visited = first.dependent + other.dependent
                for width, rival in ((first, other), (other, first)):
                    only = sorted(set(width.dependent) - set(rival.dependent))
                    if only:
                        name = next(name for name, item in having.items() if item is width)
                        messages.append(f"{label}: the pulse stores in the {name} model only at "
                                        f"{_sop(only, visited, (pin,))}")

        # the kit
        if key in kit and not having:
            messages.append(f"{label}: the kit declares a width check, and no model finds the pulse to store")
        elif having and key not in kit:
            subject = "models predict" if len(having) > 1 else "model predicts"
            messages.append(f"{label}: the {_joined(list(having))} {subject} a width check, and the kit declares "
                            f"none")
    return messages


def _declared_path(path):
    """(kind, sense, data) of a declared path, in the terms of a ModulePath."""
    if path.edge is None:
        sense = {"positive": "positive_unate", "negative": "negative_unate", None: "non_unate"}[path.sense]
        return "combinational", sense, None
    kind = {"posedge": "rising_edge", "negedge": "falling_edge"}[path.edge]
    data = path.data if path.sense != "negative" else f"!{path.data}"
    return kind, None, data


def compare_paths(analyses, declared):
    """Disagreements among the models' module paths and the declared ones."""
    found, kit, keys = path_columns(analyses, declared)
    messages = []
    for key in keys:
        source, target = key
        label = f"{source} to {target}"
        having, lacking = _having(found, key)

        # the two models
        if having and lacking:
            shown = next(iter(having.values()))
            messages.append(f"{label}: a {shown.kind} path in the {_joined(list(having))} model, none in the "
                            f"{_joined(lacking)} model")
        elif len(having) > 1:
            first, *others = having.values()
            for other in others:
                for field in ("kind", "sense", "data"):
                    if getattr(first, field) != getattr(other, field):
                        messages.append(f"{label}: the models differ in {field} ({getattr(first, field)} and "
                                        f"{getattr(other, field)})")
                if set(first.dependent) != set(other.dependent):
                    messages.append(f"{label}: the models move {target} in different states")

        # the kit
        if key in kit and not having:
            messages.append(f"{label}: the kit declares a path, and no model finds {source} alone moving {target}")
            continue
        if not having:
            continue
        if key not in kit:
            shown = next(iter(having.values()))
            messages.append(f"{label}: a {shown.kind} {shown.sense} path in the models, and the kit declares none")
            continue
        for entry in kit[key]:
            kind, sense, data = _declared_path(entry)
            texts = {}
            for model, path in having.items():
                if kind != path.kind:
                    text = f"the kit declares a {kind} path, and the {{models}} {{find}} {path.kind}"
                elif kind == "combinational" and sense != path.sense:
                    text = f"the kit declares {sense}, and the {{models}} {{find}} {path.sense}"
                elif kind != "combinational" and data != path.data:
                    taken = f"{target} takes {path.data}" if path.data else f"{target} copies no one input"
                    text = f"the kit names {data} as the data of the edge path, and in the {{models}} {taken}"
                else:
                    continue
                texts.setdefault(text, []).append(model)
            for text, models in texts.items():
                plural = len(models) > 1
                messages.append(f"{label}: " + text.format(models=f"{_joined(models)} model{'s' if plural else ''}",
                                                           find="find" if plural else "finds"))
            if entry.when is not None:
                fixed = (source,) if having[next(iter(having))].kind != "combinational" else ()
                messages += _against_declared(label, entry.when, having, fixed)
    return _unique(messages)


def _unique(messages):
    seen = []
    for message in messages:
        if message not in seen:
            seen.append(message)
    return seen


def predict_cell(cell, views, origin):
    """The CellPredictions of a cell from its extracted views: both models analysed and set against the kit."""
    from . import switchlevel, vericell
    from .records import CellPredictions, CellView, stage_file

    view = CellView.load(stage_file(Path(views) / f"{cell}.json", "catra views"))
    analyses, errors = [], []
    for label, build in (("VeriCell", lambda: vericell.load(stage_file(Path(views) / f"{cell}.v", "catra views"))),
                         ("switch", lambda: switchlevel.load(views, cell))):
        try:
            analyses.append(analyse(build(), label))
        except MODEL_ERRORS as error:
            errors.append(f"{label} model: {error}")
    by_model = {analysis.model: analysis for analysis in analyses}
    disagreements = (compare_checks(analyses, view.checks) + compare_widths(analyses, view.checks)
                     + compare_paths(analyses, view.paths))
    return CellPredictions(cell=cell, vericell=by_model.get("VeriCell"), switch=by_model.get("switch"),
                           errors=errors, declared_checks=list(view.checks), declared_paths=list(view.paths),
                           disagreements=disagreements, analysed_by=origin)


def summary_line(record):
    """One line for a cell: what each model predicts, what the kit declares, and the disagreements."""
    parts = []
    for analysis in (record.vericell, record.switch):
        if analysis is not None:
            parts.append(f"{analysis.model} {analysis.dependent} of {analysis.pairs} pairs order-dependent, "
                         f"{len(analysis.checks)} checks, {len(analysis.widths)} widths, "
                         f"{len(analysis.unclassified)} unclassified, "
                         f"{len(analysis.paths)} paths")
    declared = [check for check in record.declared_checks if check.kind in CHECK_KINDS]
    widths = [check for check in record.declared_checks if check.kind == "width"]
    parts.append(f"declared {len(declared)} checks, {len(widths)} widths, {len(record.declared_paths)} paths")
    parts.append(f"{len(record.disagreements)} disagreements")
    parts += record.errors
    return f"{record.cell}: {'; '.join(parts)}"
