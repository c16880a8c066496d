import itertools
import re
from collections import deque
from dataclasses import dataclass
from typing import Protocol, runtime_checkable

TEST_PIN_PREFIXES = ("SCE", "TE")


class FunctionError(ValueError):
    pass


# The errors of both models (VeriCellError, SwitchError) and of this module all derive from ValueError.
MODEL_ERRORS = (ValueError,)


@runtime_checkable
class StepMachine(Protocol):
    """A cell model that settles after each input change, with its nets valued "0", "1" or "x"."""

    @property
    def name(self) -> str: ...

    @property
    def inputs(self) -> list: ...

    @property
    def outputs(self) -> list: ...

    @property
    def state_nets(self) -> list: ...

    def initial(self) -> dict:
        """Every net's value before the first input is applied."""

    def settle(self, values: dict, inputs: dict) -> dict:
        """Every net's stable value after the inputs change from the stable values."""


@dataclass(frozen=True)
class LatchFunction:
    state: str
    enable: str  # Liberty expression
    data_in: str
    outputs: dict  # output pin -> function


@dataclass(frozen=True)
class FlipFlopFunction:
    state: str
    clocked_on: str  # Liberty expression of the clock, e.g. "CLK" or "!CLK"
    next_state: str  # Liberty expression over the other inputs and the state
    outputs: dict  # output pin -> function


@dataclass(frozen=True)
class ClockGateFunction:
    kind: str  # clock_gating_integrated_cell
    clock: str
    enable: str
    test: str | None  # None without a test pin
    output: str
    internal: str
    statetable_inputs: list  # clock first
    statetable: str
    state_function: str
    ignored: tuple = ()  # inputs that neither the latch nor the output reads


# BOOLEAN FUNCTIONS

def _combine(first, second):
    difference = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
    if len(difference) != 1 or "-" in (first[difference[0]], second[difference[0]]):
        return None
    index = difference[0]
    return first[:index] + "-" + first[index + 1:]


def _covers(implicant, minterm):
    return all(a == "-" or a == b for a, b in zip(implicant, minterm))


def minimal_sop(variables, ones, dont_cares=()):
    """Return a minimal sum of products in Liberty syntax for the minterms (strings of 0/1) in ones."""
    ones = {"".join(term) for term in ones}
    dont_cares = {"".join(term) for term in dont_cares} - ones
    if not ones:
        return "0"
    if len(ones | dont_cares) == 2 ** len(variables):
        return "1"

    # prime implicants
    current = ones | dont_cares
    primes = set()
    while current:
        combined, used = set(), set()
        for first, second in itertools.combinations(sorted(current), 2):
            merged = _combine(first, second)
            if merged:
                combined.add(merged)
                used.update((first, second))
        primes |= current - used
        current = combined

    # cover, smallest number of terms, then fewest literals
    primes = sorted(primes, key=lambda term: (term.count("-"), term), reverse=True)
    best = []

    def cost(terms):
        return (len(terms), sum(len(term) - term.count("-") for term in terms))

    def search(uncovered, chosen):
        if not uncovered:
            if not best or cost(chosen) < cost(best[0]):
                best[:] = [chosen]
            return
        if best and len(chosen) + 1 > len(best[0]):
            return
        hardest = min(sorted(uncovered), key=lambda one: len(covering[one]))
        for prime in covering[hardest]:
            search(uncovered - covered[prime], chosen + [prime])

    covered = {prime: frozenset(one for one in ones if _covers(prime, one)) for prime in primes}
    covering = {one: [prime for prime in primes if one in covered[prime]] for one in ones}

    search(ones, [])

    def literal(name, bit):
        return name if bit == "1" else f"!{name}"

    terms = []
    for term in sorted(best[0], key=lambda term: ["10-".index(bit) for bit in term]):
        literals = [literal(name, bit) for name, bit in zip(variables, term) if bit != "-"]
        terms.append(" & ".join(literals))
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({term})" if " & " in term else term for term in terms)


# INITIALISATION AND EXPLORATION

def initialising_sequence(inputs):
    """Input vectors that pulse every input with the others at 0, then at 1, starting from all inputs at 0."""
    current = {pin: "0" for pin in inputs}
    sequence = [dict(current)]
    for level in "01":
        for pin in inputs:
            if current[pin] != level:
                current[pin] = level
                sequence.append(dict(current))
        for pin in inputs:
            for value in ("1" if level == "0" else "0", level):
                current[pin] = value
                sequence.append(dict(current))
    return sequence


def initialise(machine, order=None):
    """The stable values after the initialising sequence, from the all-x start; every state bit and output defined.

    The sequence pulses the inputs in the given order, the machine's own by default."""
    values = machine.initial()
    for vector in initialising_sequence(list(order or machine.inputs)):
        values = machine.settle(values, vector)
    undefined = [net for net in list(machine.state_nets) + list(machine.outputs) if values[net] not in "01"]
    if undefined:
        raise FunctionError(f"{machine.name}: the initialising sequence leaves {', '.join(undefined)} at x")
    return values


def explore(machine, start=None, limit=4096):
    """Every transition (before, vector, after) between stable states reached from start by single input changes.

    Inputs change one at a time: two inputs changing together race, and the outcome would follow the model's
    evaluation order rather than the cell. The start is the initialised state unless given."""
    inputs = list(machine.inputs)
    if start is None:
        start = initialise(machine)
    seen = {tuple(sorted(start.items()))}
    queue = deque([start])
    transitions = []
    while queue:
        values = queue.popleft()
        present = tuple(values[net] for net in inputs)
        for index, bit in enumerate(present):
            vector = present[:index] + ("1" if bit == "0" else "0",) + present[index + 1:]
            after = machine.settle(values, dict(zip(inputs, vector)))
            transitions.append((values, vector, after))
            key = tuple(sorted(after.items()))
            if key not in seen:
                if len(seen) >= limit:
                    raise FunctionError(f"{machine.name}: more than {limit} stable states")
                seen.add(key)
                queue.append(after)
    return transitions


def _one_state(machine, what):
    if len(machine.state_nets) != 1:
        raise FunctionError(f"{machine.name}: a {what} has one state bit, found {list(machine.state_nets)}")
    return machine.state_nets[0]


def _state_tables(machine, state, transitions):
    """Return the next-state table {(state, vector): next} and the stable outputs {(state, vector): outputs}."""
    name = machine.name
    inputs = list(machine.inputs)
    vectors = list(itertools.product("01", repeat=len(inputs)))
    next_state, stable = {}, {}
    for before, vector, after in transitions:
        key = (after[state], vector)
        if key[0] in "01":
            outputs = tuple(after[net] for net in machine.outputs)
            if "x" in outputs:
                raise FunctionError(f"{name}: output x in the stable state {key}")
            if stable.setdefault(key, outputs) != outputs:
                raise FunctionError(f"{name}: outputs are not a function of the inputs and {state}")
        if before[state] not in "01":
            continue
        following = after[state]
        if following not in "01":
            raise FunctionError(f"{name}: {state}={before[state]} goes to x under {dict(zip(inputs, vector))}")
        if next_state.setdefault((before[state], vector), following) != following:
            raise FunctionError(
                f"{name}: the next {state} depends on more than {state} and the inputs "
                f"(under {dict(zip(inputs, vector))}); the cell is not level-sensitive"
            )
    for value in "01":
        if not any(key[0] == value for key in next_state):
            raise FunctionError(f"{name}: {state} never settles at {value} from the initialised state")
    for value, vector in itertools.product("01", vectors):
        if (value, vector) not in next_state:
            raise FunctionError(f"{name}: no stable state with {state}={value} leads to {dict(zip(inputs, vector))}")
    return vectors, next_state, stable


def _classify(next_state, vector):
    low, high = next_state[("0", vector)], next_state[("1", vector)]
    if (low, high) == ("0", "1"):
        return "hold"
    if low == high:
        return low
    return None


def _output_functions(machine, stable, state_name):
    variables = list(machine.inputs) + [state_name]
    functions = {}
    for position, output in enumerate(machine.outputs):
        ones, known = set(), set()
        for (state, vector), outputs in stable.items():
            minterm = "".join(vector) + state
            known.add(minterm)
            if outputs[position] == "1":
                ones.add(minterm)
        everything = {"".join(bits) for bits in itertools.product("01", repeat=len(variables))}
        functions[output] = minimal_sop(variables, ones, everything - known)
    return functions


# LATCHES

def latch_function(machine, state=None, transitions=None):
    """Return the LatchFunction (enable, data_in, output functions of IQ) of a latch stored on the net state."""
    name = machine.name
    inputs = list(machine.inputs)
    state = state or _one_state(machine, "latch")
    transitions = transitions or explore(machine)
    vectors, next_state, stable = _state_tables(machine, state, transitions)
    kinds = {vector: _classify(next_state, vector) for vector in vectors}
    for vector, kind in kinds.items():
        if kind is None:
            raise FunctionError(f"{name}: the next state under {dict(zip(inputs, vector))} is not a constant or a hold")

    # data input
    candidates = [
        index
        for index in range(len(inputs))
        if all(kind == "hold" or kind == vector[index] for vector, kind in kinds.items())
    ]
    if not any(kind != "hold" for kind in kinds.values()):
        raise FunctionError(f"{name}: the state never follows an input")
    if len(candidates) != 1:
        raise FunctionError(f"{name}: the next state is neither a hold nor a copy of one input")
    data = candidates[0]

    # enable
    others = [index for index in range(len(inputs)) if index != data]
    ones = set()
    for bits in itertools.product("01", repeat=len(others)):
        loads = []
        for value in "01":
            vector = [None] * len(inputs)
            vector[data] = value
            for index, bit in zip(others, bits):
                vector[index] = bit
            loads.append(kinds[tuple(vector)] != "hold")
        if loads[0] != loads[1]:
            raise FunctionError(f"{name}: whether the state loads depends on the data value")
        if loads[0]:
            ones.add("".join(bits))
    if len(ones) == 2 ** len(others):
        raise FunctionError(f"{name}: the state never holds")
    enable = minimal_sop([inputs[index] for index in others], ones)
    return LatchFunction(state="IQ", enable=enable, data_in=inputs[data],
                         outputs=_output_functions(machine, stable, "IQ"))


# CLOCK GATES

def _statetable_rows(count, symbol_of, prefix=()):
    if len(prefix) == count:
        return [((), symbol_of(prefix))]
    low = _statetable_rows(count, symbol_of, prefix + ("0",))
    high = _statetable_rows(count, symbol_of, prefix + ("1",))
    if low == high:
        return [(("-",) + columns, symbol) for columns, symbol in low]
    return [(("L",) + columns, symbol) for columns, symbol in low] + [(("H",) + columns, symbol) for columns, symbol in high]


@dataclass(frozen=True)
class GatedClock:
    """A latch, open while the clock is low, whose stored bit ANDed with the clock is the one output."""
    state: str
    clock: int  # index among the inputs
    polarity: str  # the state value that lets the clock through
    kinds: dict  # input vector -> "hold", "0" or "1"


def gated_clock(machine, state, transitions):
    """The GatedClock of a cell whose output is the clock AND the latch on the net state, or AND its complement."""
    name = machine.name
    inputs = list(machine.inputs)
    if len(machine.outputs) != 1:
        raise FunctionError(f"{name}: a clock gate has one output, found {list(machine.outputs)}")
    output = machine.outputs[0]
    vectors, next_state, stable = _state_tables(machine, state, transitions)
    kinds = {vector: _classify(next_state, vector) for vector in vectors}
    if any(kind is None for kind in kinds.values()):
        raise FunctionError(f"{name}: the latch neither holds nor loads a value under some input")

    # clock: the latch is transparent exactly while it is low
    clocks = [
        index
        for index in range(len(inputs))
        if all((kind != "hold") == (vector[index] == "0") for vector, kind in kinds.items())
    ]
    if len(clocks) != 1:
        raise FunctionError(f"{name}: no input opens the latch exactly while it is low")
    clock = clocks[0]

    # output: the clock AND the state, or AND its complement
    polarity = None
    for candidate in ("1", "0"):
        if all(
            outputs[0] == ("1" if vector[clock] == "1" and (state_value == candidate) else "0")
            for (state_value, vector), outputs in stable.items()
        ):
            polarity = candidate
    if polarity is None:
        raise FunctionError(f"{name}: {output} is not the AND of the clock and the latch state")
    return GatedClock(state, clock, polarity, kinds)


def clock_gate_function(machine, state=None, transitions=None):
    """Return the ClockGateFunction of a latch-based clock gate whose latch is stored on the net state."""
    state = state or _one_state(machine, "clock gate")
    transitions = transitions or explore(machine)
    return _gate_function(machine, gated_clock(machine, state, transitions))


def _gate_function(machine, gate):
    """The ClockGateFunction of a recognised gated clock; a FunctionError when the latch stores no enable form."""
    name = machine.name
    inputs = list(machine.inputs)
    output = machine.outputs[0]
    clock, kinds = gate.clock, gate.kinds

    # enable: what the latch stores, read through the output's polarity
    others = [index for index in range(len(inputs)) if index != clock]
    stored = {}
    for vector, kind in kinds.items():
        if vector[clock] == "0":
            stored[tuple(vector[index] for index in others)] = (kind == gate.polarity)
    single = [position for position in range(len(others)) if all(stored[bits] == (bits[position] == "1") for bits in stored)]
    either = [
        pair
        for pair in itertools.combinations(range(len(others)), 2)
        if all(stored[bits] == ("1" in (bits[pair[0]], bits[pair[1]])) for bits in stored)
    ]
    test = None
    if single:
        gating = "latch_posedge"
        read = [others[single[0]]]
        enable = inputs[read[0]]
    elif either:
        # The function cannot tell the test pin from the enable; sky130 names its test pin SCE.
        read = [others[position] for position in either[0]]
        pins = [inputs[index] for index in read]
        tests = [pin for pin in pins if pin.startswith(TEST_PIN_PREFIXES)]
        if len(tests) != 1:
            raise FunctionError(f"{name}: cannot tell the test pin from the enable among {pins}")
        gating = "latch_posedge_precontrol"
        enable = next(pin for pin in pins if pin not in tests)
        test = tests[0]
    else:
        ones = {"".join(bits) for bits, value in stored.items() if value}
        held = minimal_sop([inputs[index] for index in others], ones)
        raise FunctionError(
            f"{name}: {output} is a gated clock, {inputs[clock]} AND a latch open while {inputs[clock]} is low, "
            f"and the latch stores {held}, which is neither one enable input nor an enable OR a test pin"
        )

    # statetable, clock first and then the inputs the latch reads in port order
    order = [clock] + sorted(read)
    internal = gate.state.upper() if re.fullmatch(r"[A-Za-z_]\w*", gate.state) else "IQ"

    def symbol_of(bits):
        vector = ["0"] * len(inputs)  # the ignored inputs change nothing
        for index, bit in zip(order, bits):
            vector[index] = bit
        kind = kinds[tuple(vector)]
        return "N" if kind == "hold" else ("H" if kind == "1" else "L")

    rows = _statetable_rows(len(order), symbol_of)
    return ClockGateFunction(
        kind=gating,
        clock=inputs[clock],
        enable=enable,
        test=test,
        output=output,
        internal=internal,
        statetable_inputs=[inputs[index] for index in order],
        statetable=", ".join(f"{' '.join(columns)} : - : {symbol}" for columns, symbol in rows),
        state_function=f"{inputs[clock]} & {internal if gate.polarity == '1' else '!' + internal}",
        ignored=tuple(inputs[index] for index in others if index not in read),
    )


# FLIP-FLOPS

def flip_flop_function(machine, transitions=None):
    """Return the FlipFlopFunction of an edge-triggered cell with one output, read through the output.

    The output is taken as the stored bit IQ: it may change only on one edge of one input, and its new value must be
    a function of the other inputs and IQ before the edge."""
    name = machine.name
    inputs = list(machine.inputs)
    if len(machine.outputs) != 1:
        raise FunctionError(f"{name}: a flip-flop is read through one output, found {list(machine.outputs)}")
    output = machine.outputs[0]
    transitions = transitions or explore(machine)

    # the one input edge on which the output changes
    edges = set()
    for before, vector, after in transitions:
        if after[output] not in "01" or before[output] not in "01":
            raise FunctionError(f"{name}: {output} is x after {dict(zip(inputs, vector))}")
        if after[output] != before[output]:
            changed = [pin for pin, value in zip(inputs, vector) if before[pin] != value]
            edges.add((changed[0], vector[inputs.index(changed[0])]))
    if len(edges) != 1:
        found = ", ".join(f"{pin} to {value}" for pin, value in sorted(edges)) or "no input"
        raise FunctionError(f"{name}: {output} changes on {found}, not on one edge of one input")
    clock, level = next(iter(edges))
    clock_index = inputs.index(clock)

    # next state over the other inputs and IQ before the edge
    others = [pin for pin in inputs if pin != clock]
    table = {}
    for before, vector, after in transitions:
        if before[clock] == level or vector[clock_index] != level:
            continue
        minterm = "".join(before[pin] for pin in others) + before[output]
        if table.setdefault(minterm, after[output]) != after[output]:
            raise FunctionError(f"{name}: the value stored on {clock} depends on more than the inputs and {output}")
    ones = {minterm for minterm, value in table.items() if value == "1"}
    everything = {"".join(bits) for bits in itertools.product("01", repeat=len(others) + 1)}
    next_state = minimal_sop(others + ["IQ"], ones, everything - set(table))
    return FlipFlopFunction(state="IQ", clocked_on=clock if level == "1" else f"!{clock}", next_state=next_state,
                            outputs={output: "IQ"})


# DERIVATION

def derive(machine):
    """Return the ClockGateFunction, LatchFunction or FlipFlopFunction of a cell model."""
    return derive_stored(machine)[0]


def derive_stored(machine, transitions=None):
    """The derived function of a cell model and the net that holds its stored bit.

    A cell whose output is a gated clock on some state net is a clock gate, and its latch must store an enable form;
    it is never taken for a latch. Otherwise each state net is tried in turn as the stored bit of a latch, and a
    flip-flop is read through its output, which is then the net returned."""
    transitions = transitions or explore(machine)
    reasons, gates = [], []
    for state in machine.state_nets:
        try:
            gates.append(gated_clock(machine, state, transitions))
        except FunctionError as error:
            reasons.append(f"clock gate on {state}: {error}")

    # the first state net whose latch stores an enable form, else the first net's reason
    failures = []
    for gate in gates:
        try:
            return _gate_function(machine, gate), gate.state
        except FunctionError as error:
            failures.append(error)
    if failures:
        raise failures[0]

    for state in machine.state_nets:
        try:
            return latch_function(machine, state, transitions), state
        except FunctionError as error:
            reasons.append(f"latch on {state}: {error}")
    try:
        return flip_flop_function(machine, transitions), machine.outputs[0]
    except FunctionError as error:
        reasons.append(f"flip-flop: {error}")
    raise FunctionError(f"{machine.name}: no derived function fits ({'; '.join(reasons)})")


# COMPARISON BY TRUTH TABLE

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w$]*)|([01])|([!&|^*+()'])|(\S))")


def parse_expression(text):
    """The tree of a Liberty expression: ("pin", name), ("constant", bool), ("not", tree), or ("and" | "or" |
    "xor", [trees]). It reads ! and a trailing ', & and * and two adjacent operands as AND, | and +, and ^."""
    tokens = []
    for match in _TOKEN.finditer(text):
        if match.group(4):
            raise FunctionError(f"unexpected {match.group(4)!r} in the expression {text!r}")
        token = match.group(1) or match.group(2) or match.group(3)
        if token:
            tokens.append(token)
    if not tokens:
        raise FunctionError("empty expression")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def joined(kind, parts):
        return parts[0] if len(parts) == 1 else (kind, parts)

    def either():
        parts = [exclusive()]
        while peek() in ("|", "+"):
            take()
            parts.append(exclusive())
        return joined("or", parts)

    def exclusive():
        parts = [both()]
        while peek() == "^":
            take()
            parts.append(both())
        return joined("xor", parts)

    def both():
        parts = [factor()]
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            parts.append(factor())
        return joined("and", parts)

    def factor():
        if peek() is None:
            raise FunctionError(f"the expression {text!r} ends early")
        token = take()
        if token == "!":
            tree = ("not", factor())
        elif token == "(":
            tree = either()
            if peek() != ")":
                raise FunctionError(f"unbalanced parentheses in {text!r}")
            take()
        elif token in ("0", "1"):
            tree = ("constant", token == "1")
        elif re.fullmatch(r"[A-Za-z_][\w$]*", token):
            tree = ("pin", token)
        else:
            raise FunctionError(f"unexpected {token!r} in the expression {text!r}")
        while peek() == "'":
            take()
            tree = ("not", tree)
        return tree

    tree = either()
    if position != len(tokens):
        raise FunctionError(f"unexpected {tokens[position]!r} in the expression {text!r}")
    return tree


def expression_names(text):
    """The pin and state names an expression reads."""
    def walk(tree):
        kind, argument = tree
        if kind == "pin":
            return {argument}
        if kind == "constant":
            return set()
        if kind == "not":
            return walk(argument)
        return set().union(*(walk(part) for part in argument))
    return walk(parse_expression(text))


def evaluate(expression, values):
    """The value (True or False) of a Liberty expression under values by name."""
    def walk(tree):
        kind, argument = tree
        if kind == "pin":
            if argument not in values:
                raise FunctionError(f"{argument} in {expression!r} is not a known pin or state")
            return values[argument]
        if kind == "constant":
            return argument
        if kind == "not":
            return not walk(argument)
        results = [walk(part) for part in argument]
        if kind == "and":
            return all(results)
        if kind == "or":
            return any(results)
        return sum(results) % 2 == 1
    return walk(parse_expression(expression))


def function_fields(function):
    """The Liberty attributes of a derived function, by name."""
    if isinstance(function, LatchFunction):
        fields = {"enable": function.enable, "data_in": function.data_in}
    elif isinstance(function, FlipFlopFunction):
        fields = {"clocked_on": function.clocked_on, "next_state": function.next_state}
    elif isinstance(function, ClockGateFunction):
        fields = {"clock_gating_integrated_cell": function.kind,
                  "statetable": f"({' '.join(function.statetable_inputs)}) ({function.internal}) {function.statetable}",
                  f"{function.output} state_function": function.state_function}
        return fields
    else:
        raise FunctionError(f"no Liberty form for {type(function).__name__}")
    fields.update({f"{pin} function": text for pin, text in function.outputs.items()})
    return fields


def _vectors(names):
    for bits in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, bits))


def _statetable_next(function, values, state):
    for row in function.statetable.split(","):
        columns, _, symbol = (part.strip() for part in row.split(":"))
        if all(column == "-" or values[name] == (column == "H")
               for name, column in zip(function.statetable_inputs, columns.split())):
            return state if symbol == "N" else symbol == "H"
    raise FunctionError(f"no statetable row matches {values}")


def compare(first, second, inputs):
    """(equal, note) for two derived functions of one cell, compared by truth table over the inputs and the state.

    A clock gate's stored bit may be the complement in one of them; the two are still equal when the complemented
    state gives the same next state and output everywhere."""
    if type(first) is not type(second):
        return False, f"a {type(first).__name__} against a {type(second).__name__}"
    if isinstance(first, ClockGateFunction):
        pins = (first.kind, first.clock, first.enable, first.test)
        if pins != (second.kind, second.clock, second.enable, second.test):
            return False, "the clock, enable, test pin or kind differ"
        if tuple(first.ignored) != tuple(second.ignored):
            return False, f"the ignored inputs differ ({list(first.ignored)} and {list(second.ignored)})"
    if function_fields(first) == function_fields(second):
        return True, "identical"
    inputs = list(inputs)
    if isinstance(first, ClockGateFunction):
        for complement in (False, True):
            if all(
                _statetable_next(first, values, state) == (_statetable_next(second, values, state != complement)
                                                             != complement)
                and evaluate(first.state_function, {**values, first.internal: state})
                == evaluate(second.state_function, {**values, second.internal: state != complement})
                for values in _vectors(inputs) for state in (False, True)
            ):
                note = "the stored bit is the complement in one of them" if complement else "the same stored bit"
                return True, f"equal by truth table, {note}"
        return False, "the statetables or state functions differ by truth table"
    variables = inputs + [first.state]
    pairs = [("enable", "enable"), ("data_in", "data_in")] if isinstance(first, LatchFunction) else \
        [("clocked_on", "clocked_on"), ("next_state", "next_state")]
    differing = [name for name, _ in pairs
                 if any(evaluate(getattr(first, name), values) != evaluate(getattr(second, name), values)
                        for values in _vectors(variables))]
    if sorted(first.outputs) != sorted(second.outputs):
        differing.append("outputs")
    else:
        differing += [f"{pin} function" for pin in first.outputs
                      if any(evaluate(first.outputs[pin], values) != evaluate(second.outputs[pin], values)
                             for values in _vectors(variables))]
    if differing:
        return False, f"{', '.join(differing)} differ by truth table"
    return True, "equal by truth table"
