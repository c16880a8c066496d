import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path


class VeriCellError(ValueError):
    pass


class OscillationError(VeriCellError):
    pass


VALUES = "01x"
LEVELS = {"0": "0", "1": "1", "x": "x", "?": "01x", "b": "01"}
SHORTHAND_EDGES = {
    "r": {("0", "1")},
    "f": {("1", "0")},
    "p": {("0", "1"), ("0", "x"), ("x", "1")},
    "n": {("1", "0"), ("1", "x"), ("x", "0")},
    "*": {(a, b) for a in VALUES for b in VALUES if a != b},
}
GATES = {"buf", "not", "and", "or", "nand", "nor", "xor", "xnor"}
UNSUPPORTED = {"always", "initial", "reg", "specify", "supply0", "supply1", "inout", "parameter", "function", "task"}


def _strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)


# UDP TABLES

def _edge_pairs(symbol):
    if symbol in SHORTHAND_EDGES:
        return SHORTHAND_EDGES[symbol]
    before, after = LEVELS[symbol[1]], LEVELS[symbol[2]]
    return {(a, b) for a in before for b in after if a != b}


@dataclass
class Row:
    inputs: tuple  # level symbols, or one edge such as "(01)" or "r"
    state: str  # None for a combinational UDP
    output: str
    edge: int  # index of the edge input, None for a level row

    def matches(self, values, state, changed=None, before=None):
        """Return True when the row applies to the input values and state."""
        if self.state is not None and state not in LEVELS[self.state]:
            return False
        for index, (symbol, value) in enumerate(zip(self.inputs, values)):
            if index == self.edge:
                if index != changed or (before, value) not in _edge_pairs(symbol):
                    return False
            elif value not in LEVELS[symbol]:
                return False
        return True


@dataclass
class Udp:
    name: str
    output: str
    inputs: list
    sequential: bool
    initial: str
    rows: list

    def evaluate(self, previous, current, state="x"):
        """Return the output after the inputs moved from previous to current."""
        current = tuple(current)
        if not self.sequential:
            for row in self.rows:
                if row.matches(current, None):
                    return row.output
            return "x"
        previous = tuple(previous)
        # Inputs that changed together are applied one at a time in port order.
        step = list(previous)
        for index, value in enumerate(current):
            if step[index] != value:
                before = step[index]
                step[index] = value
                state = self._transition(tuple(step), state, index, before)
        return state

    def _transition(self, values, state, changed, before):
        # Level rows take precedence over edge rows, whatever their order in the table.
        for row in self.rows:
            if row.edge is None and row.matches(values, state):
                return state if row.output == "-" else row.output
        for row in self.rows:
            if row.edge is not None and row.matches(values, state, changed, before):
                return state if row.output == "-" else row.output
        return "x"


def _row_symbols(text, where):
    symbols = []
    index = 0
    text = text.lower()
    while index < len(text):
        char = text[index]
        if char.isspace():
            index += 1
        elif char == "(":
            close = text.find(")", index)
            if close < 0:
                raise VeriCellError(f"{where}: unclosed edge")
            inner = "".join(text[index + 1:close].split())
            if len(inner) != 2 or any(part not in LEVELS for part in inner):
                raise VeriCellError(f"{where}: bad edge ({inner})")
            symbols.append(f"({inner})")
            index = close + 1
        elif char in LEVELS or char in SHORTHAND_EDGES:
            symbols.append(char)
            index += 1
        else:
            raise VeriCellError(f"{where}: unknown symbol {char!r}")
    return symbols


def _parse_row(entry, inputs, sequential, where):
    fields = entry.split(":")
    if len(fields) != (3 if sequential else 2):
        raise VeriCellError(f"{where}: {len(fields)} fields, expected {3 if sequential else 2}")
    symbols = _row_symbols(fields[0], where)
    if len(symbols) != len(inputs):
        raise VeriCellError(f"{where}: {len(symbols)} input symbols for {len(inputs)} inputs")
    edges = [index for index, symbol in enumerate(symbols) if symbol not in LEVELS]
    if len(edges) > 1:
        raise VeriCellError(f"{where}: two edges in one row")
    if edges and not sequential:
        raise VeriCellError(f"{where}: edge in a combinational UDP")
    state = None
    if sequential:
        state = "".join(fields[1].split()).lower()
        if state not in LEVELS:
            raise VeriCellError(f"{where}: bad state symbol {state!r}")
    output = "".join(fields[-1].split()).lower()
    if output not in (VALUES + "-" if sequential else VALUES):
        raise VeriCellError(f"{where}: bad output symbol {output!r}")
    return Row(tuple(symbols), state, output, edges[0] if edges else None)


def _initial_value(text, where):
    value = text.strip().lower()
    match = re.fullmatch(r"(?:\d*'b)?([01x])", value)
    if not match:
        raise VeriCellError(f"{where}: bad initial value {text!r}")
    return match.group(1)


def parse_udp(text):
    """Return the Udp defined by a `primitive ... endprimitive` text."""
    text = _strip_comments(text)
    match = re.fullmatch(r"\s*primitive\s+([A-Za-z_][\w$]*)\s*\((.*?)\)\s*;(.*)\bendprimitive\s*", text, re.DOTALL)
    if not match:
        raise VeriCellError("text is not one primitive ... endprimitive")
    name, header, body = match.groups()
    table = re.search(r"\btable\b(.*?)\bendtable\b", body, re.DOTALL)
    if not table:
        raise VeriCellError(f"{name}: no table ... endtable")
    declarations = body[:table.start()] + body[table.end():]

    # ports and declarations
    ports, outputs, inputs, registers, initial = [], [], [], [], None
    for item in header.split(","):
        words = item.replace("=", " = ").split()
        if not words:
            raise VeriCellError(f"{name}: empty port")
        port = words[words.index("=") - 1] if "=" in words else words[-1]
        ports.append(port)
        if words[0] == "output":
            outputs.append(port)
            if "reg" in words:
                registers.append(port)
            if "=" in words:
                initial = _initial_value(" ".join(words[words.index("=") + 1:]), name)
        elif words[0] == "input":
            inputs.append(port)
    for statement in declarations.split(";"):
        words = statement.replace(",", " ").split()
        if not words:
            continue
        if words[0] == "output":
            if "reg" in words[1:]:
                registers += [word for word in words[1:] if word != "reg"]
            outputs += [word for word in words[1:] if word != "reg"]
        elif words[0] == "input":
            inputs += words[1:]
        elif words[0] == "reg":
            registers += words[1:]
        elif words[0] == "initial":
            assignment = re.fullmatch(r"\s*initial\s+([A-Za-z_][\w$]*)\s*=\s*(\S+)\s*", statement)
            if not assignment:
                raise VeriCellError(f"{name}: bad initial statement {statement.strip()!r}")
            initial = _initial_value(assignment.group(2), name)
        else:
            raise VeriCellError(f"{name}: unsupported statement {statement.strip()!r}")
    if len(outputs) != 1 or outputs[0] != ports[0]:
        raise VeriCellError(f"{name}: a UDP has one output, its first port")
    if sorted(inputs) != sorted(ports[1:]):
        raise VeriCellError(f"{name}: inputs {inputs} do not match ports {ports[1:]}")
    if any(register != outputs[0] for register in registers):
        raise VeriCellError(f"{name}: only the output can be a reg")
    sequential = bool(registers)
    if initial is not None and not sequential:
        raise VeriCellError(f"{name}: initial value in a combinational UDP")

    # table
    entries = table.group(1).split(";")
    if entries[-1].strip():
        raise VeriCellError(f"{name}: table line without ';': {entries[-1].strip()!r}")
    rows = [
        _parse_row(entry, ports[1:], sequential, f"{name} table line {' '.join(entry.split())!r}")
        for entry in entries[:-1]
        if entry.strip()
    ]
    if not rows:
        raise VeriCellError(f"{name}: empty table")
    return Udp(name, outputs[0], ports[1:], sequential, initial, rows)


# MODULES

@dataclass
class Instance:
    kind: str  # a gate, a UDP name, or "assign"
    name: str
    terminals: list  # output first; None for an empty connection


@dataclass
class Module:
    name: str
    ports: list
    inputs: list
    outputs: list
    wires: list
    instances: list

    @property
    def nets(self):
        return self.ports + [wire for wire in self.wires if wire not in self.ports]


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w$]*)|(\d+'[bB][01xXzZ]+|\d+)|([();,=#.\[\]:])|(\S))")


def _tokens(text):
    tokens = []
    for match in _TOKEN.finditer(text):
        if match.group(4):
            raise VeriCellError(f"unsupported character {match.group(4)!r} in the module")
        token = match.group(1) or match.group(2) or match.group(3)
        if token:
            tokens.append(token)
    return tokens


def _split_statements(tokens):
    statements, current = [], []
    for token in tokens:
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current:
        statements.append(current)
    return statements


def _names(tokens, where):
    names = [token for token in tokens if token != ","]
    if not names or any(not re.fullmatch(r"[A-Za-z_][\w$]*", name) for name in names):
        raise VeriCellError(f"{where}: expected a list of names, got {' '.join(tokens)!r}")
    return names


def _instance(tokens, udps, where):
    kind = tokens[0]
    if kind not in GATES and kind not in udps:
        raise VeriCellError(f"{where}: unknown instance type {kind!r}")
    index = 1
    if index < len(tokens) and tokens[index] == "#":
        index += 1
        if index < len(tokens) and tokens[index] == "(":
            index = tokens.index(")", index) + 1
        else:
            index += 1
    name = ""
    if index < len(tokens) and tokens[index] != "(":
        name = tokens[index]
        index += 1
    if index >= len(tokens) or tokens[index] != "(" or tokens[-1] != ")":
        raise VeriCellError(f"{where}: expected ( connections ) in {' '.join(tokens)!r}")
    terminals, current = [], []
    for token in tokens[index + 1:-1] + [","]:
        if token == ",":
            if len(current) > 1:
                raise VeriCellError(f"{where}: unsupported connection {' '.join(current)!r}")
            terminals.append(current[0] if current else None)
            current = []
        elif token in "().[]:=#":
            raise VeriCellError(f"{where}: unsupported connection syntax {token!r}")
        else:
            current.append(token)
    if kind in udps:
        if len(terminals) != len(udps[kind].inputs) + 1:
            raise VeriCellError(f"{where}: {kind} takes {len(udps[kind].inputs) + 1} terminals, got {len(terminals)}")
    elif len(terminals) < 2:
        raise VeriCellError(f"{where}: {kind} needs an output and an input")
    outputs = terminals[:-1] if kind in ("buf", "not") else terminals[:1]
    if any(terminal is None for terminal in outputs):
        raise VeriCellError(f"{where}: {kind} {name} has an empty output connection")
    return Instance(kind, name, terminals)


def parse_module(text, udps):
    """Return the Module of a Verilog module text made of gate primitives, UDP instances and assigns."""
    statements = _split_statements(_tokens(_strip_comments(text)))
    if not statements or statements[0][:1] != ["module"] or len(statements[0]) < 2:
        raise VeriCellError("text does not start with module NAME")
    header = statements[0]
    name = header[1]
    if statements[-1] != ["endmodule"]:
        raise VeriCellError(f"{name}: no endmodule at the end")
    where = f"module {name}"

    # header
    ports, inputs, outputs, wires = [], [], [], []
    if len(header) > 2:
        if header[2] != "(" or header[-1] != ")":
            raise VeriCellError(f"{where}: bad port list")
        direction = None
        for group in " ".join(header[3:-1]).split(","):
            words = group.split()
            if words and words[0] in ("input", "output"):
                direction = words[0]
                words = [word for word in words[1:] if word != "wire"]
            elif words and words[0] == "inout":
                raise VeriCellError(f"{where}: inout ports are not supported")
            if len(words) != 1:
                raise VeriCellError(f"{where}: bad port {group.strip()!r}")
            ports.append(words[0])
            if direction == "input":
                inputs.append(words[0])
            elif direction == "output":
                outputs.append(words[0])

    # body
    instances = []
    for statement in statements[1:-1]:
        keyword = statement[0]
        if keyword in ("input", "output"):
            names = _names([token for token in statement[1:] if token != "wire"], where)
            (inputs if keyword == "input" else outputs).extend(names)
        elif keyword == "wire":
            wires.extend(_names(statement[1:], where))
        elif keyword == "assign":
            if len(statement) != 4 or statement[2] != "=" or not re.fullmatch(r"[A-Za-z_][\w$]*", statement[3]):
                raise VeriCellError(f"{where}: only assign NET = NET is supported: {' '.join(statement)!r}")
            instances.append(Instance("assign", f"assign_{statement[1]}", [statement[1], statement[3]]))
        elif keyword in GATES or keyword in udps:
            instances.append(_instance(statement, udps, where))
        elif keyword not in UNSUPPORTED and "(" in statement[1:3]:
            raise VeriCellError(f"{where}: unknown instance type {keyword!r}")
        else:
            raise VeriCellError(f"{where}: unsupported statement {' '.join(statement)!r}")

    # checks
    for port in ports:
        if (port in inputs) == (port in outputs):
            raise VeriCellError(f"{where}: port {port} needs exactly one direction")
    for net in inputs + outputs:
        if net not in ports:
            raise VeriCellError(f"{where}: {net} is declared but not a port")
    declared = set(ports) | set(wires)
    drivers = {}
    for instance in instances:
        driven = instance.terminals[:-1] if instance.kind in ("buf", "not") else instance.terminals[:1]
        for net in instance.terminals:
            if net is not None and net not in declared:
                raise VeriCellError(f"{where}: net {net} of {instance.kind} {instance.name} is not declared")
        for net in driven:
            if net in inputs:
                raise VeriCellError(f"{where}: input {net} is driven by {instance.kind} {instance.name}")
            if net in drivers:
                raise VeriCellError(f"{where}: net {net} has two drivers, {drivers[net]} and {instance.name}")
            drivers[net] = instance.name
    return Module(name, ports, inputs, outputs, wires, instances)


# MODELS

def _gate(kind, values):
    if kind in ("buf", "not", "assign"):
        value = values[0]
        if kind == "not" and value != "x":
            return "1" if value == "0" else "0"
        return value
    if kind in ("and", "nand"):
        result = "0" if "0" in values else ("x" if "x" in values else "1")
    elif kind in ("or", "nor"):
        result = "1" if "1" in values else ("x" if "x" in values else "0")
    else:
        result = "x" if "x" in values else str(values.count("1") % 2)
    if kind in ("nand", "nor", "xnor") and result != "x":
        result = "1" if result == "0" else "0"
    return result


@dataclass
class Primitive:
    kind: str
    name: str
    outputs: list
    inputs: list  # None for an empty connection, which reads x
    udp: Udp = None

    def read(self, values):
        return tuple("x" if net is None else values[net] for net in self.inputs)

    def evaluate(self, previous, current, state):
        if self.udp is not None:
            return self.udp.evaluate(previous, current, state)
        return _gate(self.kind, current)


class Model:
    def __init__(self, module, udps):
        self.module = module
        self.udps = udps
        self.inputs = list(module.inputs)
        self.outputs = list(module.outputs)
        self.nets = module.nets
        self.primitives = []
        for instance in module.instances:
            if instance.kind in GATES or instance.kind == "assign":
                split = len(instance.terminals) - 1 if instance.kind in ("buf", "not", "assign") else 1
                self.primitives.append(
                    Primitive(instance.kind, instance.name, instance.terminals[:split], instance.terminals[split:])
                )
            elif instance.kind in udps:
                udp = udps[instance.kind]
                self.primitives.append(
                    Primitive(instance.kind, instance.name, instance.terminals[:1], instance.terminals[1:], udp)
                )
            else:
                raise VeriCellError(f"module {module.name}: UDP {instance.kind} is not given")
        self.readers = {net: [] for net in self.nets}
        for index, primitive in enumerate(self.primitives):
            for net in primitive.inputs:
                if net is not None and index not in self.readers[net]:
                    self.readers[net].append(index)
        # The previous value of every net that an edge entry reads is state too: an edge is seen against it.
        self.storage_nets = [p.outputs[0] for p in self.primitives if p.udp is not None and p.udp.sequential]
        self.edge_nets = []
        for primitive in self.primitives:
            if primitive.udp is None or not primitive.udp.sequential:
                continue
            columns = {row.edge for row in primitive.udp.rows if row.edge is not None}
            for column in sorted(columns):
                net = primitive.inputs[column]
                if net is not None and net not in self.edge_nets:
                    self.edge_nets.append(net)
        self.state_nets = self.storage_nets + [net for net in self.edge_nets if net not in self.storage_nets]
        self.evaluation_limit = (len(self.primitives) + 1) ** 2

    @property
    def name(self):
        return self.module.name

    def initial(self):
        """Return the starting values: every net x, except sequential UDP outputs with an initial value."""
        values = {net: "x" for net in self.nets}
        for primitive in self.primitives:
            if primitive.udp is not None and primitive.udp.initial is not None:
                values[primitive.outputs[0]] = primitive.udp.initial
        return values

    def settle(self, values, inputs):
        """Return the net values after applying inputs to the stable values, evaluated event by event."""
        missing = [net for net in self.nets if net not in values]
        if missing:
            raise VeriCellError(f"values lack nets {missing}")
        new = dict(values)
        queue, queued = deque(), set()

        def schedule(net):
            for index in self.readers[net]:
                if index not in queued:
                    queued.add(index)
                    queue.append(index)

        for name, value in inputs.items():
            if name not in self.inputs:
                raise VeriCellError(f"{name} is not an input of {self.name}")
            if value not in VALUES:
                raise VeriCellError(f"value {value!r} of {name} is not one of 0 1 x")
            if new[name] != value:
                new[name] = value
                schedule(name)

        # A primitive's last-seen inputs start from the previous stable state, so edges span the whole step.
        seen = {}
        evaluations = 0
        while queue:
            index = queue.popleft()
            queued.discard(index)
            evaluations += 1
            if evaluations > self.evaluation_limit:
                active = sorted({self.primitives[i].name for i in queue} | {self.primitives[index].name})
                raise OscillationError(
                    f"{self.name}: no stable state after {self.evaluation_limit} evaluations; "
                    f"still active: {', '.join(active)}"
                )
            primitive = self.primitives[index]
            previous = seen[index] if index in seen else primitive.read(values)
            current = primitive.read(new)
            seen[index] = current
            output = primitive.evaluate(previous, current, new[primitive.outputs[0]])
            for net in primitive.outputs:
                if new[net] != output:
                    new[net] = output
                    schedule(net)
        return new


def parse_source(text):
    """Return ({name: Udp}, {name: Module}) for the primitives and modules in a Verilog text."""
    text = _strip_comments(text)
    udps = {}
    for match in re.finditer(r"\bprimitive\s+([A-Za-z_][\w$]*).*?\bendprimitive\b", text, re.DOTALL):
        if match.group(1) in udps:
            raise VeriCellError(f"primitive {match.group(1)} is defined twice")
        udps[match.group(1)] = parse_udp(match.group(0))
    modules = {}
    for match in re.finditer(r"\bmodule\s+([A-Za-z_][\w$]*).*?\bendmodule\b", text, re.DOTALL):
        if match.group(1) in modules:
            raise VeriCellError(f"module {match.group(1)} is defined twice")
        modules[match.group(1)] = parse_module(match.group(0), udps)
    return udps, modules


def model_from_view(view):
    """Return the Model of a kit VerilogView (its functional module and UDP texts)."""
    udps = {name: parse_udp(text) for name, text in view.udps.items()}
    return Model(parse_module(view.module, udps), udps)


def load(path):
    """The Model of the one module in an extracted Verilog view file."""
    udps, modules = parse_source(Path(path).read_text())
    if len(modules) != 1:
        raise VeriCellError(f"{path} holds {len(modules)} modules, expected one")
    return Model(next(iter(modules.values())), udps)
