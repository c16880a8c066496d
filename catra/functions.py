import itertools
from collections import deque
from dataclasses import dataclass
from typing import Protocol, runtime_checkable

TEST_PIN_PREFIXES = ("SCE", "TE")


class FunctionError(ValueError):
    pass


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


# STATE TABLES

def _explore(machine, limit=4096):
    """Return every transition (before, vector, after) between stable states reachable from initial()."""
    inputs = list(machine.inputs)
    vectors = list(itertools.product("01", repeat=len(inputs)))
    start = machine.initial()
    seen = {tuple(sorted(start.items()))}
    queue = deque([start])
    transitions = []
    while queue:
        values = queue.popleft()
        present = tuple(values[net] for net in inputs)
        # Past the all-x start, inputs change one at a time: two inputs changing together race in a
        # zero-delay model, and the outcome would follow the evaluation order rather than the cell.
        if "x" in present:
            following = vectors
        else:
            following = [present[:index] + ("1" if bit == "0" else "0",) + present[index + 1:]
                         for index, bit in enumerate(present)]
        for vector in following:
            after = machine.settle(values, dict(zip(inputs, vector)))
            transitions.append((values, vector, after))
            key = tuple(sorted(after.items()))
            if key not in seen:
                if len(seen) >= limit:
                    raise FunctionError(f"{machine.name}: more than {limit} stable states")
                seen.add(key)
                queue.append(after)
    return vectors, transitions


def _one_state(machine, what):
    if len(machine.state_nets) != 1:
        raise FunctionError(f"{machine.name}: a {what} has one state bit, found {list(machine.state_nets)}")
    return machine.state_nets[0]


def _state_tables(machine, state):
    """Return the next-state table {(state, vector): next} and the stable outputs {(state, vector): outputs}."""
    name = machine.name
    inputs = list(machine.inputs)
    vectors, transitions = _explore(machine)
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
            raise FunctionError(f"{name}: {state} never settles at {value} from the all-x start")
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

def latch_function(machine):
    """Return the LatchFunction (enable, data_in, output functions of IQ) of a one-bit latch."""
    name = machine.name
    inputs = list(machine.inputs)
    state = _one_state(machine, "latch")
    vectors, next_state, stable = _state_tables(machine, state)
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


def clock_gate_function(machine):
    """Return the ClockGateFunction of a latch-based clock gate."""
    name = machine.name
    inputs = list(machine.inputs)
    state = _one_state(machine, "clock gate")
    if len(machine.outputs) != 1:
        raise FunctionError(f"{name}: a clock gate has one output, found {list(machine.outputs)}")
    output = machine.outputs[0]
    vectors, next_state, stable = _state_tables(machine, state)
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

    # enable: what the latch stores, read through the output's polarity
    others = [index for index in range(len(inputs)) if index != clock]
    stored = {}
    for vector, kind in kinds.items():
        if vector[clock] == "0":
            stored[tuple(vector[index] for index in others)] = (kind == polarity)
    single = [position for position in range(len(others)) if all(stored[bits] == (bits[position] == "1") for bits in stored)]
    either = [
        pair
        for pair in itertools.combinations(range(len(others)), 2)
        if all(stored[bits] == ("1" in (bits[pair[0]], bits[pair[1]])) for bits in stored)
    ]
    test = None
    if single and len(others) == 1:
        gating = "latch_posedge"
        enable = inputs[others[single[0]]]
    elif either and len(others) == 2:
        # The function cannot tell the test pin from the enable; sky130 names its test pin SCE.
        pins = [inputs[others[position]] for position in either[0]]
        tests = [pin for pin in pins if pin.startswith(TEST_PIN_PREFIXES)]
        if len(tests) != 1:
            raise FunctionError(f"{name}: cannot tell the test pin from the enable among {pins}")
        gating = "latch_posedge_precontrol"
        enable = next(pin for pin in pins if pin not in tests)
        test = tests[0]
    else:
        raise FunctionError(f"{name}: the latch stores neither one enable input nor an enable OR a test pin")

    # statetable, clock first and then the other inputs in port order
    order = [clock] + others
    internal = state.upper()

    def symbol_of(bits):
        vector = [None] * len(inputs)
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
        state_function=f"{inputs[clock]} & {internal if polarity == '1' else '!' + internal}",
    )


def derive(machine):
    """Return the ClockGateFunction or, failing that, the LatchFunction of a cell model."""
    try:
        return clock_gate_function(machine)
    except FunctionError as not_gate:
        try:
            return latch_function(machine)
        except FunctionError as not_latch:
            raise FunctionError(f"{machine.name}: neither a clock gate ({not_gate}) nor a latch ({not_latch})")
