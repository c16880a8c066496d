import itertools
import json
import os
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from .functions import minimal_sop
from .netlist import parse_subckt, subckt_blocks


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # section of the combined model library
    vdd: float
    temp: float
    liberty: str  # kit library name, also the file stem


CORNERS = {
    "tt": Corner(name="tt", section="tt", vdd=1.80, temp=25.0, liberty="sky130_fd_sc_hd__tt_025C_1v80"),
    "ss": Corner(name="ss", section="ss", vdd=1.60, temp=100.0, liberty="sky130_fd_sc_hd__ss_100C_1v60"),
    "ff": Corner(name="ff", section="ff", vdd=1.95, temp=-40.0, liberty="sky130_fd_sc_hd__ff_n40C_1v95"),
}

KITS = {
    "sky130hd": {
        "prefix": "sky130_fd_sc_hd__",
        "library": "sky130A/libs.ref/sky130_fd_sc_hd",
        "spice": "spice/sky130_fd_sc_hd.spice",
        "verilog": "verilog/sky130_fd_sc_hd.v",
        "primitives": "verilog/primitives.v",
        "lef": "lef/sky130_fd_sc_hd.lef",
        "liberty": "lib",
        "models": "sky130A/libs.tech/combined/sky130.lib.spice",
    },
}


def corner(name):
    """Return the Corner called name."""
    if isinstance(name, Corner):
        return name
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]


# VERILOG PREPROCESSOR

_DIRECTIVE = re.compile(r"//[^\n]*|/\*.*?\*/|`[A-Za-z_]\w*", re.DOTALL)
_NAME = re.compile(r"[ \t]*([A-Za-z_]\w*)")
_DROPPED = {"celldefine", "endcelldefine", "resetall", "nounconnected_drive"}


def preprocess(text, defines=()):
    """Return text with conditionals resolved, macros expanded and comments removed."""
    macros = {name: "" for name in defines}
    stack = []  # [active before the block, branch taken, this branch active]
    active = True
    out = []
    pos = 0

    def where(offset):
        return f"line {text.count(chr(10), 0, offset) + 1}"

    def name_at(offset, directive):
        match = _NAME.match(text, offset)
        if not match:
            raise KitError(f"`{directive} without a name at {where(offset)}")
        return match.group(1), match.end()

    def line_end(offset):
        end = text.find("\n", offset)
        return len(text) if end < 0 else end

    while True:
        match = _DIRECTIVE.search(text, pos)
        if not match:
            if active:
                out.append(text[pos:])
            break
        if active:
            out.append(text[pos:match.start()])
        token = match.group()
        pos = match.end()

        # comments
        if token.startswith("/"):
            if active and token.startswith("/*"):
                out.append("\n" * token.count("\n"))
            continue

        # conditionals
        directive = token[1:]
        if directive in ("ifdef", "ifndef"):
            name, pos = name_at(pos, directive)
            taken = (name in macros) == (directive == "ifdef")
            stack.append([active, taken, active and taken])
            active = active and taken
        elif directive == "elsif":
            name, pos = name_at(pos, directive)
            if not stack:
                raise KitError(f"`elsif without `ifdef at {where(pos)}")
            frame = stack[-1]
            branch = not frame[1] and name in macros
            frame[1] = frame[1] or branch
            active = frame[0] and branch
        elif directive == "else":
            if not stack:
                raise KitError(f"`else without `ifdef at {where(pos)}")
            frame = stack[-1]
            active = frame[0] and not frame[1]
            frame[1] = True
        elif directive == "endif":
            if not stack:
                raise KitError(f"`endif without `ifdef at {where(pos)}")
            active = stack.pop()[0]

        # definitions and dropped directives
        elif directive == "define":
            name, pos = name_at(pos, directive)
            end = line_end(pos)
            if active:
                macros[name] = re.sub(r"//.*", "", text[pos:end]).strip()
            pos = end
        elif directive == "undef":
            name, pos = name_at(pos, directive)
            if active:
                macros.pop(name, None)
        elif directive == "timescale":
            pos = line_end(pos)
        elif directive == "default_nettype":
            _, pos = name_at(pos, directive)
        elif directive in _DROPPED:
            pass
        elif directive == "include":
            if active:
                raise KitError(f"`include is not supported ({where(pos)})")
            pos = line_end(pos)
        elif active:
            # An undefined macro such as `UNIT_DELAY expands to nothing, as the kit's models intend.
            out.append(macros.get(directive, ""))

    if stack:
        raise KitError(f"{len(stack)} `ifdef block(s) left open at the end of the text")
    return "".join(out)


def _tidy(text):
    lines = [line.rstrip() for line in text.strip("\n").splitlines()]
    tidy = []
    for line in lines:
        if line or (tidy and tidy[-1]):
            tidy.append(line)
    return "\n".join(tidy).strip("\n") + "\n"


def _blocks(text, keyword):
    blocks = {}
    pattern = re.compile(rf"\b{keyword}\s+([A-Za-z_][\w$]*)\b.*?\bend{keyword}\b", re.DOTALL)
    for match in pattern.finditer(text):
        blocks.setdefault(match.group(1), []).append(_tidy(match.group(0)))
    return blocks


def _single(blocks, name, what):
    if name not in blocks:
        raise KitError(f"{what} {name} is not in the kit Verilog")
    if len(blocks[name]) > 1:
        raise KitError(f"{what} {name} is defined {len(blocks[name])} times in the kit Verilog")
    return blocks[name][0]


# SPECIFY BLOCKS

_EDGE = r"(posedge|negedge)"
_ID = r"([A-Za-z_][\w$]*)"
_PATH_SIMPLE = re.compile(rf"\(\s*{_ID}\s*([+-]?)\s*([=*])>\s*{_ID}\s*\)\s*=\s*\(.*\)")
_PATH_EDGE = re.compile(
    rf"\(\s*(?:{_EDGE}\s+)?{_ID}\s*([=*])>\s*\(\s*{_ID}\s*([+-]?)\s*:\s*{_ID}\s*\)\s*\)\s*=\s*\(.*\)"
)
_EVENT = re.compile(rf"(?:{_EDGE}\s+)?{_ID}(?:\s*&&&\s*(.+))?")
_ID_ONLY = re.compile(r"[A-Za-z_][\w$]*")
_CHECKS = {"setuphold", "setup", "hold", "recrem", "recovery", "removal"}
_CONDITIONED_CHECKS = {"setuphold", "recrem"}  # timestamp and timecheck conditions follow the notifier
_SENSE = {"+": "positive", "-": "negative", "": None}


def _split_arguments(text):
    parts, depth, current = [], 0, []
    for char in text:
        if char == "," and depth == 0:
            parts.append("".join(current).strip())
            current = []
            continue
        depth += char in "([{"
        depth -= char in ")]}"
        current.append(char)
    parts.append("".join(current).strip())
    return parts


def _strip_parentheses(text):
    text = text.strip()
    while text.startswith("(") and text.endswith(")"):
        depth = 0
        for index, char in enumerate(text):
            depth += char == "("
            depth -= char == ")"
            if depth == 0 and index < len(text) - 1:
                return text
        text = text[1:-1].strip()
    return text


def _event(text, statement):
    match = _EVENT.fullmatch(text.strip())
    if not match:
        raise KitError(f"unparsed timing check event {text!r} in: {statement}")
    edge, pin, condition = match.groups()
    return edge, pin, (condition.strip() if condition else None)


def _specify_statement(statement):
    text = " ".join(statement.split())
    condition = None
    if text.startswith("specparam "):
        return None
    if text.startswith("if"):
        match = re.match(r"if\s*\(", text)
        if not match:
            raise KitError(f"unparsed specify statement: {statement}")
        depth, index = 1, match.end()
        while depth and index < len(text):
            depth += text[index] == "("
            depth -= text[index] == ")"
            index += 1
        if depth:
            raise KitError(f"unbalanced condition in: {statement}")
        condition = _strip_parentheses(text[match.end() - 1:index])
        text = text[index:].strip()
    elif text.startswith("ifnone"):
        raise KitError(f"ifnone paths are not supported: {statement}")

    match = _PATH_SIMPLE.fullmatch(text)
    if match:
        source, sense, _, target = match.groups()
        entry = {"kind": "path", "from": source, "to": target, "edge": None, "sense": _SENSE[sense]}
        if condition:
            entry["condition"] = condition
        return entry
    match = _PATH_EDGE.fullmatch(text)
    if match:
        edge, source, _, target, sense, data = match.groups()
        entry = {"kind": "path", "from": source, "to": target, "edge": edge, "data": data, "sense": _SENSE[sense]}
        if condition:
            entry["condition"] = condition
        return entry
    if condition:
        raise KitError(f"unparsed conditional path: {statement}")

    match = re.fullmatch(r"\$(\w+)\s*\((.*)\)", text)
    if not match:
        raise KitError(f"unparsed specify statement: {statement}")
    task, arguments = match.group(1), _split_arguments(match.group(2))
    if task == "width":
        edge, pin, condition = _event(arguments[0], statement)
        if edge is None:
            raise KitError(f"$width without an edge: {statement}")
        entry = {"kind": "width", "pin": pin, "edge": edge}
        if condition:
            entry["condition"] = condition
        return entry
    if task in _CHECKS:
        if len(arguments) < 3:
            raise KitError(f"${task} with too few arguments: {statement}")
        first, second = _event(arguments[0], statement), _event(arguments[1], statement)
        # $setup names the data event first; every other check names the reference event first.
        reference, pin = (second, first) if task == "setup" else (first, second)
        entry = {"kind": task, "reference": reference[1], "reference_edge": reference[0],
                 "pin": pin[1], "pin_edge": pin[0]}
        conditions = [part[2] for part in (reference, pin) if part[2]]
        if task in _CONDITIONED_CHECKS:
            conditions += [argument for argument in arguments[5:7] if argument]
        conditions = list(dict.fromkeys(conditions))
        if len(conditions) > 1:
            conditions = [part if _ID_ONLY.fullmatch(part) or _strip_parentheses(part) != part else f"({part})"
                          for part in conditions]
        if conditions:
            entry["condition"] = " & ".join(conditions)
        return entry
    raise KitError(f"unsupported timing check ${task}: {statement}")


def parse_specify(text, resolver=None):
    """Return the paths and timing checks of the `specify` block in text.

    With a ConditionResolver, every entry with a condition also gets the Liberty "when" of that condition, or no
    "when" when the condition is always true.
    """
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    match = re.search(r"\bspecify\b(.*?)\bendspecify\b", text, re.DOTALL)
    if not match:
        raise KitError("no specify ... endspecify block in the text")
    entries = []
    statements = match.group(1).split(";")
    if statements[-1].strip():
        raise KitError(f"specify statement without a semicolon: {statements[-1].strip()}")
    for statement in statements[:-1]:
        if not statement.strip():
            continue
        entry = _specify_statement(statement.strip())
        if entry is None:
            continue
        if resolver is not None and "condition" in entry:
            try:
                when = resolver.when(entry["condition"])
            except KitError as error:
                raise KitError(f"{' '.join(statement.split())}: {error}") from None
            if when is not None:
                entry["when"] = when
        entries.append(entry)
    return entries


# SPECIFY CONDITIONS

SUPPLY_LEVELS = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
MAX_ASSIGN_DEPTH = 16
_CONDITION_TOKEN = re.compile(
    r"\s*(?:(?P<number>\d*\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+|\d+)"
    r"|(?P<name>[A-Za-z_][\w$]*)|(?P<operator>===|!==|==|!=|&&|\|\||[&|!~()]))"
)
_BINARY_LEVELS = [("||",), ("&&",), ("|",), ("&",), ("===", "!==", "==", "!=")]


def _tokens(text, statement):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = _CONDITION_TOKEN.match(text, position)
        if not match:
            raise KitError(f"unknown operator {text[position:].split()[0]!r} in: {statement}")
        kind = match.lastgroup
        tokens.append((kind, "".join(match.group(kind).split())))
        position = match.end()
    return tokens


def _constant(token, statement):
    # An unsized 0 or 1 is taken as a bit, since dlxbn_1 and dlxbn_2 compare VPWR with a plain 1.
    if token in ("0", "1"):
        return token == "1"
    match = re.fullmatch(r"(1?)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ?_]+)", token)
    digits = match.group(3).replace("_", "").lower() if match else ""
    if re.search(r"[xz?]", digits):
        raise KitError(f"x or z constant {token} in: {statement}")
    if not match or digits.lstrip("0") not in ("", "1"):
        raise KitError(f"constant {token} is not a single bit 0 or 1 in: {statement}")
    return digits.lstrip("0") == "1"


class ConditionResolver:
    """Liberty when expressions over the input pins of a timing module for the conditions of its specify block."""

    def __init__(self, module):
        module = re.sub(r"//[^\n]*|/\*.*?\*/", " ", module, flags=re.DOTALL)
        self.inputs = []
        for declaration in re.findall(r"\binput\b([^;]*);", module):
            for name in declaration.split(","):
                name = name.strip()
                if not _ID_ONLY.fullmatch(name):
                    raise KitError(f"unparsed input declaration: input{declaration};")
                self.inputs.append(name)
        self.assigns = {}
        for match in re.finditer(r"\bassign\b[^;]*;?", module):
            statement = " ".join(match.group().split())
            parts = re.fullmatch(r"assign\s+([A-Za-z_][\w$]*)\s*=\s*(.+?)\s*;", statement)
            if not parts:
                raise KitError(f"unparsed assign statement: {statement}")
            if parts.group(1) in self.assigns:
                raise KitError(f"{parts.group(1)} is assigned twice: {statement}")
            self.assigns[parts.group(1)] = (parts.group(2), statement)
        self._expanded = {}
        self._whens = {}

    def when(self, condition):
        """The Liberty when of condition, or None when it is always true."""
        if condition not in self._whens:
            self._whens[condition] = self._when(condition)
        return self._whens[condition]

    def _when(self, condition):
        statement = f"condition {condition}"
        tree = self._parse(condition, statement, ())
        if tree[0] == "supply":
            raise KitError(f"power pin {tree[1]} is not compared with 0 or 1 in: {statement}")
        pins = [pin for pin in self.inputs if pin in _pins(tree)]
        ones = []
        for bits in itertools.product("01", repeat=len(pins)):
            if _evaluate(tree, {pin: bit == "1" for pin, bit in zip(pins, bits)}):
                ones.append("".join(bits))
        expression = minimal_sop(pins, ones)
        if expression == "0":
            raise KitError(f"{statement} is never true")
        return None if expression == "1" else expression

    # names
    def _name(self, name, statement, chain):
        if name in self.assigns:
            if name in chain:
                loop = " -> ".join(chain[chain.index(name):] + (name,))
                raise KitError(f"assigns form a cycle {loop} in: {statement}")
            if len(chain) >= MAX_ASSIGN_DEPTH:
                raise KitError(f"assigns nest deeper than {MAX_ASSIGN_DEPTH} at {name} in: {statement}")
            if name not in self._expanded:
                expression, assign = self.assigns[name]
                self._expanded[name] = self._parse(expression, assign, chain + (name,))
            return self._expanded[name]
        if name in SUPPLY_LEVELS:
            return ("supply", name)
        if name in self.inputs:
            return ("pin", name)
        if name.endswith("_delayed") and name[:-len("_delayed")] in self.inputs:
            return ("pin", name[:-len("_delayed")])
        raise KitError(f"unknown name {name} in: {statement}")

    # expressions
    def _parse(self, text, statement, chain):
        tokens = _tokens(text, statement)
        if not tokens:
            raise KitError(f"empty expression in: {statement}")
        position = 0

        def peek():
            return tokens[position] if position < len(tokens) else (None, None)

        def operand(node):
            if node[0] == "supply":
                raise KitError(f"power pin {node[1]} is not compared with 0 or 1 in: {statement}")
            return node

        def binary(level):
            nonlocal position
            if level == len(_BINARY_LEVELS):
                return unary()
            left = binary(level + 1)
            while peek()[0] == "operator" and peek()[1] in _BINARY_LEVELS[level]:
                operator = peek()[1]
                position += 1
                right = binary(level + 1)
                if level == len(_BINARY_LEVELS) - 1:
                    left = compare(operator, left, right)
                else:
                    left = ("and" if operator in ("&&", "&") else "or", operand(left), operand(right))
            return left

        # Pins are read as two-state values, so case and logical equality agree.
        def compare(operator, left, right):
            equal = operator in ("===", "==")
            supplies = [node for node in (left, right) if node[0] == "supply"]
            if supplies:
                other = right if left[0] == "supply" else left
                if len(supplies) == 2 or other[0] != "constant":
                    raise KitError(f"power pin {supplies[0][1]} is not compared with 0 or 1 in: {statement}")
                return ("constant", (SUPPLY_LEVELS[supplies[0][1]] == other[1]) == equal)
            node = ("equal", left, right)
            return node if equal else ("not", node)

        def unary():
            nonlocal position
            kind, token = peek()
            if kind == "operator" and token in ("!", "~"):
                position += 1
                return ("not", operand(unary()))
            if kind == "operator" and token == "(":
                position += 1
                node = binary(0)
                if peek() != ("operator", ")"):
                    raise KitError(f"unbalanced parentheses in: {statement}")
                position += 1
                return node
            position += 1
            if kind == "number":
                return ("constant", _constant(token, statement))
            if kind == "name":
                return self._name(token, statement, chain)
            if token == ")":
                raise KitError(f"unbalanced parentheses in: {statement}")
            raise KitError(f"expected an operand at {token or 'the end'!r} in: {statement}")

        tree = binary(0)
        if position < len(tokens):
            if tokens[position] == ("operator", ")"):
                raise KitError(f"unbalanced parentheses in: {statement}")
            raise KitError(f"unknown operator {tokens[position][1]!r} in: {statement}")
        return tree


def _pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] in ("constant", "supply"):
        return set()
    return set().union(*(_pins(node) for node in tree[1:]))


def _evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return not _evaluate(tree[1], values)
    if kind == "and":
        return _evaluate(tree[1], values) and _evaluate(tree[2], values)
    if kind == "or":
        return _evaluate(tree[1], values) or _evaluate(tree[2], values)
    return _evaluate(tree[1], values) == _evaluate(tree[2], values)


@dataclass
class VerilogView:
    module: str
    udps: dict
    timing_module: str
    declared: list


# LIBERTY HEADER

TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "1us": 1e-6}
_LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')
THRESHOLDS = [
    f"{kind}_pct_{edge}"
    for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold")
    for edge in ("rise", "fall")
]


def _liberty_value(token):
    if token.startswith('"'):
        return token[1:-1]
    try:
        return float(token)
    except ValueError:
        return token


def _liberty_numbers(text, what):
    try:
        return [float(part) for part in text.split(",") if part.strip()]
    except ValueError:
        raise KitError(f"{what}: not a list of numbers: {text!r}") from None


def _liberty_group(tokens, index, depth):
    """Parse statements from tokens[index]; return (statements, next index)."""
    statements = []
    while index < len(tokens):
        token = tokens[index]
        if token == "}":
            if depth == 0:
                raise KitError("unbalanced } in the Liberty header")
            return statements, index + 1
        if index + 1 >= len(tokens):
            raise KitError(f"Liberty statement {token!r} ends early")
        following = tokens[index + 1]
        if following == ":":
            try:
                end = tokens.index(";", index)
            except ValueError:
                raise KitError(f"Liberty attribute {token} has no ;") from None
            values = tokens[index + 2:end]
            if len(values) != 1:
                raise KitError(f"Liberty attribute {token} has {len(values)} values")
            statements.append(("simple", token, _liberty_value(values[0])))
            index = end + 1
        elif following == "(":
            close = index + 2
            while close < len(tokens) and tokens[close] != ")":
                close += 1
            if close >= len(tokens):
                raise KitError(f"Liberty statement {token} has no )")
            arguments = [_liberty_value(part) for part in tokens[index + 2:close] if part != ","]
            after = tokens[close + 1] if close + 1 < len(tokens) else ";"
            if after == "{":
                body, index = _liberty_group(tokens, close + 2, depth + 1)
                statements.append(("group", token, arguments, body))
            elif after == ";":
                statements.append(("complex", token, arguments))
                index = close + 2
            else:
                statements.append(("complex", token, arguments))
                index = close + 1
        else:
            raise KitError(f"unparsed Liberty statement at {token!r} {following!r}")
    return statements, index


def parse_liberty_header(text):
    """Return the library-level attributes of a Liberty header (the text before the first cell)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).replace("\\\n", " ")
    tokens = _LIBERTY_TOKEN.findall(text)
    if len(tokens) < 5 or tokens[0] != "library" or tokens[1] != "(" or tokens[3] != ")" or tokens[4] != "{":
        raise KitError("the Liberty text does not start with library (NAME) {")
    statements, _ = _liberty_group(tokens, 5, 1)
    header = {"library": _liberty_value(tokens[2])}
    voltage_map = []
    conditions = {}
    for statement in statements:
        kind, name = statement[0], statement[1]
        if kind == "simple":
            header[name] = statement[2]
        elif kind == "complex" and name == "capacitive_load_unit":
            header[name] = [float(statement[2][0]), str(statement[2][1])]
        elif kind == "complex" and name == "voltage_map":
            voltage_map.append([str(statement[2][0]), float(statement[2][1])])
        elif kind == "complex" and name in ("technology", "library_features"):
            header[name] = statement[2][0] if len(statement[2]) == 1 else statement[2]
        elif kind == "group" and name == "operating_conditions":
            group = {"name": statement[2][0]}
            group.update({entry[1]: entry[2] for entry in statement[3] if entry[0] == "simple"})
            conditions[group["name"]] = group
        elif kind == "group" and name == "normalized_driver_waveform":
            group = {"template": statement[2][0] if statement[2] else None}
            for entry in statement[3]:
                if entry[0] == "simple":
                    group[entry[1]] = entry[2]
                elif entry[1] in ("index_1", "index_2"):
                    group[entry[1]] = _liberty_numbers(entry[2][0], entry[1])
                elif entry[1] == "values":
                    group["values"] = [_liberty_numbers(row, "values") for row in entry[2]]
            header[name] = group
    if voltage_map:
        header["voltage_map"] = voltage_map
    if conditions:
        default = header.get("default_operating_conditions")
        if default not in conditions:
            raise KitError(f"default_operating_conditions {default!r} has no operating_conditions group")
        header["operating_conditions"] = conditions[default]
    missing = [name for name in THRESHOLDS if name not in header]
    if missing:
        raise KitError(f"Liberty header of {header['library']} lacks {', '.join(missing)}")
    return header


# KIT

# KIT LIBERTY TIMING GROUPS

def liberty_timing_groups(path, text, cell):
    """[(pin, simple attributes, entries)] of every timing group of a cell in the text of a Liberty file."""
    found = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not found:
        raise KitError(f"cell {cell} is not in {path}")
    body = re.sub(r"/\*.*?\*/", " ", text[found.end():], flags=re.DOTALL).replace("\\\n", " ")
    try:
        statements, _ = _liberty_group(_LIBERTY_TOKEN.findall(body), 0, 1)
    except KitError as error:
        raise KitError(f"{path}, cell {cell}: {error}") from None
    groups = []
    for pin in statements:
        if pin[0] != "group" or pin[1] != "pin":
            continue
        for timing in pin[3]:
            if timing[0] == "group" and timing[1] == "timing":
                simple = {entry[1]: entry[2] for entry in timing[3] if entry[0] == "simple"}
                groups.append((str(pin[2][0]), simple, timing[3]))
    return groups


def width_tables_of(where, groups, scale):
    """{(pin, level): [(index_1 or None, values)]} of the min_pulse_width tables among timing groups, in seconds; a
    rise_constraint is the high pulse, as OpenSTA reads it, and a scalar has no index_1."""
    found = {}
    for pin, simple, entries in groups:
        if simple.get("timing_type") != "min_pulse_width":
            continue
        for entry in entries:
            if entry[0] != "group" or entry[1] not in ("rise_constraint", "fall_constraint"):
                continue
            what = f"{where} pin {pin} min_pulse_width {entry[1]}"
            parts = {item[1]: item[2] for item in entry[3] if item[0] == "complex"}
            if len(parts.get("values", [])) != 1:
                raise KitError(f"{what} has no single row of values")
            values = [value * scale for value in _liberty_numbers(parts["values"][0], what)]
            index = None
            if "index_1" in parts:
                index = [value * scale for value in _liberty_numbers(parts["index_1"][0], what)]
                if len(index) != len(values):
                    raise KitError(f"{what} has {len(values)} values for {len(index)} slews")
            elif len(values) != 1:
                raise KitError(f"{what} has {len(values)} values and no index_1")
            found.setdefault((pin, "high" if entry[1] == "rise_constraint" else "low"), []).append((index, values))
    return found


class Kit:
    def __init__(self, name="sky130hd", pdk_root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KITS)}")
        if pdk_root is None:
            if "PDK_ROOT" not in os.environ:
                raise KitError("PDK_ROOT is not set and no pdk_root was given")
            pdk_root = os.environ["PDK_ROOT"]
        self.name = name
        self.pdk_root = Path(pdk_root)
        if not self.pdk_root.is_dir():
            raise KitError(f"PDK root {self.pdk_root} does not exist")
        layout = KITS[name]
        self.prefix = layout["prefix"]
        self.library = self.pdk_root / layout["library"]
        self.spice = self.library / layout["spice"]
        self.verilog_file = self.library / layout["verilog"]
        self.primitives = self.library / layout["primitives"]
        self.lef = self.library / layout["lef"]
        self.liberty_dir = self.library / layout["liberty"]
        self.models = self.pdk_root / layout["models"]
        for path in (self.spice, self.verilog_file, self.primitives, self.lef, self.models):
            if not path.is_file():
                raise KitError(f"kit {name}: missing file {path}")
        if not self.liberty_dir.is_dir():
            raise KitError(f"kit {name}: missing folder {self.liberty_dir}")
        self._cache = {}

    def cell_name(self, short):
        """Return the full cell name for a short or full name."""
        return short if "__" in short else self.prefix + short

    def relative(self, path):
        """Return path relative to the PDK root, as a string."""
        return str(Path(path).relative_to(self.pdk_root))

    def _cached(self, key, build):
        if key not in self._cache:
            self._cache[key] = build()
        return self._cache[key]

    # netlists
    def subckt(self, cell):
        """Return the kit's Subckt for cell."""
        cell = self.cell_name(cell)
        blocks = self._cached("spice", lambda: subckt_blocks(self.spice.read_text()))
        if cell not in blocks:
            raise KitError(f"cell {cell} is not in {self.spice}")
        return parse_subckt(blocks[cell])

    def check_cells(self, cells):
        """Raise a KitError naming every cell, short or full name, that the kit SPICE holds no subcircuit of."""
        blocks = self._cached("spice", lambda: subckt_blocks(self.spice.read_text()))
        unknown = [name for name in dict.fromkeys(cells) if self.cell_name(name) not in blocks]
        if unknown:
            noun = "cell" if len(unknown) == 1 else "cells"
            raise KitError(f"unknown {noun} {', '.join(unknown)}: no such subcircuit in {self.spice}, the SPICE file "
                           f"of kit {self.name}")

    # Verilog
    def _verilog_blocks(self):
        text = self.verilog_file.read_text()
        return {
            "functional": _blocks(preprocess(text, ["FUNCTIONAL"]), "module"),
            "timing": _blocks(preprocess(text), "module"),
            "udps": _blocks(preprocess(self.primitives.read_text()), "primitive"),
        }

    def cells(self):
        """Return the names of the cells in the kit Verilog, sorted."""
        return sorted(self._cached("verilog", self._verilog_blocks)["functional"])

    def udp(self, name):
        """Return the text of the kit UDP called name."""
        return _single(self._cached("verilog", self._verilog_blocks)["udps"], name, "primitive")

    def verilog(self, cell):
        """Return the VerilogView of cell: functional module, its UDPs, timing module and declared arcs."""
        cell = self.cell_name(cell)
        blocks = self._cached("verilog", self._verilog_blocks)
        module = _single(blocks["functional"], cell, "module")
        timing = _single(blocks["timing"], cell, "module")
        used = []
        for name in blocks["udps"]:
            found = re.search(rf"(?<![\w$]){re.escape(name)}(?![\w$])", module)
            if found:
                used.append((found.start(), name))
        udps = {name: _single(blocks["udps"], name, "primitive") for _, name in sorted(used)}
        declared = []
        if re.search(r"\bspecify\b", timing):
            try:
                declared = parse_specify(timing, ConditionResolver(timing))
            except KitError as error:
                raise KitError(f"{cell}: {error}") from None
        return VerilogView(module, udps, timing, declared)

    # Liberty and LEF
    def liberty_file(self, corner_name):
        """Return the path of the kit Liberty for a corner."""
        path = self.liberty_dir / f"{corner(corner_name).liberty}.lib"
        if not path.is_file():
            raise KitError(f"kit {self.name}: missing Liberty file {path}")
        return path

    def liberty_header(self, corner_name):
        """Return the parsed header of the kit Liberty for a corner."""
        path = self.liberty_file(corner_name)
        lines = []
        with path.open() as handle:
            for line in handle:
                if re.match(r"\s*cell\s*\(", line):
                    break
                lines.append(line)
            else:
                raise KitError(f"{path} has no cell group")
        return parse_liberty_header("".join(lines))

    def _timing_groups(self, cell, corner_name):
        """(path, scale, [(pin, simple attributes, entries)]) of every timing group of the cell in the kit Liberty of
        the corner; scale turns its times into seconds."""
        path = self.liberty_file(corner_name)
        text = self._cached(f"liberty {corner_name}", path.read_text)
        unit = self.liberty_header(corner_name).get("time_unit")
        scale = TIME_UNITS.get(unit)
        if scale is None:
            raise KitError(f"{path}: time_unit {unit!r} is not one of {', '.join(TIME_UNITS)}")
        return path, scale, liberty_timing_groups(path, text, self.cell_name(cell))

    def constraint_tables(self, cell, corner_name):
        """{(pin, related_pin, timing_type, edge): (index_1, index_2, values)} of the cell's setup, hold and other
        two-axis constraint tables in the kit Liberty of the corner, in seconds; edge is rise or fall."""
        path, scale, groups = self._timing_groups(cell, corner_name)
        tables = {}
        for pin, simple, entries in groups:
            for entry in entries:
                if entry[0] != "group" or entry[1] not in ("rise_constraint", "fall_constraint"):
                    continue
                parts = {item[1]: item[2] for item in entry[3] if item[0] == "complex"}
                if "index_2" not in parts:
                    continue
                what = f"{path}, {self.cell_name(cell)} {pin} {simple.get('timing_type')} {entry[1]}"
                index_1 = [value * scale for value in _liberty_numbers(parts["index_1"][0], what)]
                index_2 = [value * scale for value in _liberty_numbers(parts["index_2"][0], what)]
                values = [[value * scale for value in _liberty_numbers(row, what)] for row in parts["values"]]
                tables[(pin, simple.get("related_pin"), simple.get("timing_type"), entry[1].split("_")[0])] = (
                    index_1, index_2, values)
        return tables

    def width_tables(self, cell, corner_name):
        """{(pin, level): [(index_1 or None, values)]} of the cell's min_pulse_width tables in the kit Liberty of the
        corner, in seconds."""
        path, scale, groups = self._timing_groups(cell, corner_name)
        return width_tables_of(f"{path}, {self.cell_name(cell)}", groups, scale)

    def lef_size(self, cell):
        """Return (width, height) in um from the cell's LEF MACRO."""
        cell = self.cell_name(cell)
        text = self._cached("lef", self.lef.read_text)
        macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
        if not macro:
            raise KitError(f"cell {cell} is not in {self.lef}")
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
        if not size:
            raise KitError(f"MACRO {cell} in {self.lef} has no SIZE")
        return float(size.group(1)), float(size.group(2))


# VIEWS

def write_views(kit, cells, corner_name, out_dir):
    """Write the SPICE, Verilog and JSON views of cells and the corner's Liberty header; return the paths."""
    from catra.vericell import parse_module, parse_udp

    # read and check every input
    out_dir = Path(out_dir)
    header = kit.liberty_header(corner_name)
    texts = []
    for short in cells:
        cell = kit.cell_name(short)
        subckt = kit.subckt(cell)
        view = kit.verilog(cell)
        module = parse_module(view.module, {name: parse_udp(text) for name, text in view.udps.items()})
        width, height = kit.lef_size(cell)

        # pins
        missing = [port for port in module.ports if port not in subckt.ports]
        if missing:
            raise KitError(f"{cell}: Verilog ports {missing} are not in the SPICE subcircuit")
        directions = {port: ("output" if port in module.outputs else "input") for port in module.ports}
        power = [port for port in subckt.ports if port not in module.ports]

        # view texts
        description = {
            "name": cell,
            "ports": subckt.ports,
            "directions": directions,
            "power_pins": power,
            "width": width,
            "height": height,
            "area": round(width * height, 6),
            "declared": view.declared,
            "devices": [asdict(device) for device in subckt.devices],
        }
        spice = f"* {cell} from {kit.relative(kit.spice)}, written by catra.kit\n{subckt.text}\n"
        verilog = "`timescale 1ns / 1ps\n\n" + "\n".join(list(view.udps.values()) + [view.module])
        texts += [
            (out_dir / f"{cell}.spice", spice),
            (out_dir / f"{cell}.v", verilog),
            (out_dir / f"{cell}.json", json.dumps(description, indent=1) + "\n"),
        ]
    texts.append((out_dir / f"header.{corner(corner_name).name}.json", json.dumps(header, indent=1) + "\n"))

    # write
    out_dir.mkdir(parents=True, exist_ok=True)
    for path, text in texts:
        path.write_text(text)
    return [path for path, _ in texts]
