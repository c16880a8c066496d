import itertools
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .functions import (ClockGateFunction, FlipFlopFunction, FunctionError, LatchFunction, expression_names,
                        parse_expression)
from .vericell import GATES, LEVELS, SHORTHAND_EDGES

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
MACHINE_PORTS = {"clk", "undef"}
MITER_NAMES = {"clk", "sel", "trigger", "left", "right", "left_undef", "right_undef"}
FUNCTION_WIRES = {"clocked", "first", "second"}
KIT_WIRE = re.compile(r"(r\d+_|u\d+_|prev_|step_\d+$)")
BITS = {"0": "1'b0", "1": "1'b1"}
PROVED = "Induction step proven: SUCCESS!"
FAILED = "SAT temporal induction proof finished - model found for base case: FAIL!"
UNDECIDED = "Reached maximum number of time steps -> proof failed."


class StepVerilogError(Exception):
    pass


@dataclass
class SatResult:
    status: str  # "proved", "failed" or "undecided"
    steps: int  # induction length when proved, counterexample length when failed, maxsteps when undecided
    seconds: float
    log: Path
    counterexample: list = field(default_factory=list)  # one {cell input: "0" or "1"} per step when failed


def _check_name(name, what):
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise StepVerilogError(f"{what} {name!r} is not a plain Verilog identifier")
    return name


def _bit(value, where):
    text = str(int(value)) if isinstance(value, bool) else str(value)
    if text not in BITS:
        raise StepVerilogError(f"{where} is {value!r}; a step machine holds only 0 or 1")
    return text


def _check_ports(inputs, outputs, where, reserved=MACHINE_PORTS):
    names = [_check_name(name, f"{where}: port") for name in list(inputs) + list(outputs)]
    if not inputs or not outputs:
        raise StepVerilogError(f"{where}: a step machine needs inputs and outputs")
    if len(set(names)) != len(names):
        raise StepVerilogError(f"{where}: a port name repeats in {names}")
    clashes = sorted(set(names) & reserved)
    if clashes:
        raise StepVerilogError(f"{where}: cell port {clashes[0]} clashes with a name of the step machine")


def _header(module_name, inputs, outputs):
    ports = ", ".join(["clk", *inputs, *outputs, "undef"])
    lines = [f"module {module_name} ({ports});", "    input clk;"]
    lines += [f"    input {name};" for name in inputs]
    lines += [f"    output {name};" for name in outputs]
    lines.append("    output undef;")
    return lines


def _footer(loads):
    lines = ["", "    always @(posedge clk) begin"]
    lines += [f"        {register} <= {value};" for register, value in loads]
    return lines + ["    end", "endmodule", ""]


# UDP STEP FUNCTIONS

def _levels(symbol):
    return set(LEVELS[symbol]) & {"0", "1"}


def _level_condition(symbols, names, state=None):
    """Verilog test that two-valued inputs (and the state) match level symbols; None when a symbol needs x."""
    terms = []
    for symbol, name in list(zip(symbols, names)) + ([(state, "state")] if state is not None else []):
        allowed = _levels(symbol)
        if not allowed:
            return None
        if allowed == {"1"}:
            terms.append(name)
        elif allowed == {"0"}:
            terms.append(f"!{name}")
    return " && ".join(terms) if terms else "1'b1"


def _row_value(output):
    return {"0": "2'b00", "1": "2'b01", "-": "{1'b0, state}", "x": "{1'b1, state}"}[output]


def _edges(symbol):
    if symbol in SHORTHAND_EDGES:
        pairs = SHORTHAND_EDGES[symbol]
    else:
        pairs = {(a, b) for a in LEVELS[symbol[1]] for b in LEVELS[symbol[2]]}
    return pairs & {("0", "1"), ("1", "0")}


def _edge_condition(udp, row, names):
    pairs = _edges(row.inputs[row.edge])
    levels = tuple("?" if index == row.edge else symbol for index, symbol in enumerate(row.inputs))
    condition = _level_condition(levels, names, row.state)
    if not pairs or condition is None:
        return None
    port = udp.inputs[row.edge]
    if pairs == {("0", "1")}:
        edge = f"!before_{port} && now_{port}"
    elif pairs == {("1", "0")}:
        edge = f"before_{port} && !now_{port}"
    else:
        edge = f"before_{port} != now_{port}"
    return edge if condition == "1'b1" else f"{edge} && {condition}"


def _sequential_branches(udp, names):
    changes = [f"(before_{port} ^ now_{port})" for port in udp.inputs]
    level_rows = [row for row in udp.rows if row.edge is None]
    branches = [(f"!({' | '.join(changes)})", "{1'b0, state}")]

    # Inputs that change in the same round are applied one at a time in vericell, so the result follows
    # the port order. Only a level row that ignores the stored value and gives 0 or 1 is free of that order.
    together = []
    for row in level_rows:
        condition = _level_condition(row.inputs, names)
        if condition is None or not _levels(row.state):
            continue
        free = _levels(row.state) == {"0", "1"} and row.output in "01"
        together.append((condition, _row_value(row.output) if free else "{1'b1, state}"))
    multiple = " | ".join(f"{a} & {b}" for a, b in itertools.combinations(changes, 2))
    if multiple:
        choice = "".join(f"({condition}) ? {value} : " for condition, value in together)
        branches.append((multiple, f"{choice}{{1'b1, state}}"))

    # one input changed, level rows before edge rows
    for row in level_rows:
        condition = _level_condition(row.inputs, names, row.state)
        if condition is not None:
            branches.append((condition, _row_value(row.output)))
    for row in udp.rows:
        if row.edge is not None:
            condition = _edge_condition(udp, row, names)
            if condition is not None:
                branches.append((condition, _row_value(row.output)))
    return branches


def _udp_function(udp, function_name):
    """A Verilog function giving {undef, value} for one evaluation of the UDP."""
    names = [f"now_{port}" for port in udp.inputs]
    lines = [f"    function [1:0] {function_name};  // {udp.name}"]
    if udp.sequential:
        lines.append(f"        input {', '.join(f'before_{port}' for port in udp.inputs)};")
    lines.append(f"        input {', '.join(names)};")
    if udp.sequential:
        lines.append("        input state;")
        branches = _sequential_branches(udp, names)
        fallback = "{1'b1, state}"
    else:
        branches = []
        for row in udp.rows:
            condition = _level_condition(row.inputs, names)
            if condition is not None:
                branches.append((condition, _row_value(row.output).replace("state", "1'b0")))
        fallback = "2'b10"
    lines.append("        begin")
    for position, (condition, value) in enumerate(branches):
        keyword = "if" if position == 0 else "else if"
        lines.append(f"            {keyword} ({condition}) {function_name} = {value};")
    lines.append(f"            {'else ' if branches else ''}{function_name} = {fallback};")
    return lines + ["        end", "    endfunction"]


# KIT MODULE

def _gate_expression(kind, operands):
    if kind in ("buf", "assign"):
        return operands[0]
    if kind == "not":
        return f"!{operands[0]}"
    operator = {"and": " & ", "nand": " & ", "or": " | ", "nor": " | ", "xor": " ^ ", "xnor": " ^ "}[kind]
    joined = operator.join(operands)
    return f"!({joined})" if kind in ("nand", "nor", "xnor") else f"({joined})"


def kit_rounds(model):
    """Unit-delay rounds that one step of the kit step machine unrolls."""
    return len(model.primitives) + 2


def _kit_layout(model):
    """Each driven net's primitive, and the nets whose previous stable value is a register."""
    where = f"kit module {model.name}"
    _check_ports(model.inputs, model.outputs, where)
    for net in model.nets:
        _check_name(net, f"{where}: net")
        if KIT_WIRE.match(net):
            raise StepVerilogError(f"{where}: net {net} clashes with the wire names of the step machine")
    driven = {}
    for primitive in model.primitives:
        if primitive.kind not in GATES and primitive.kind != "assign" and primitive.udp is None:
            raise StepVerilogError(f"{where}: no translation for {primitive.kind} {primitive.name}")
        if any(net is None for net in primitive.inputs):
            raise StepVerilogError(f"{where}: {primitive.kind} {primitive.name} has an empty input, which reads x")
        for net in primitive.outputs:
            driven[net] = primitive
    if not driven:
        raise StepVerilogError(f"{where}: no primitive to translate")

    # Yosys drops a register that no live round reads, and -set-init on it would then fail.
    rounds = kit_rounds(model)
    live = {(net, rounds) for net in model.outputs} | {(net, k) for net in driven for k in (rounds, rounds - 1)}
    pending = list(live)
    while pending:
        net, k = pending.pop()
        if k < 1 or net not in driven:
            continue
        primitive = driven[net]
        needed = [(source, k - 1) for source in primitive.inputs]
        if primitive.udp is not None and primitive.udp.sequential:
            needed += [(source, k - 2) for source in primitive.inputs] + [(primitive.outputs[0], k - 1)]
        for item in needed:
            if item not in live:
                live.add(item)
                pending.append(item)
    registers = []
    for net in model.nets:
        held = range(rounds + 1) if net not in driven else (0,)
        if (net, -1) in live or (net not in model.inputs and any((net, k) in live for k in held)):
            registers.append(net)
    return driven, registers


def _kit_value(model, driven, net, round_index):
    """Verilog name of a net's value after a round; round 0 is the new inputs on the previous state."""
    if net in model.inputs and round_index >= 0:
        return net
    if round_index <= 0 or net not in driven:
        return f"prev_{net}"
    return f"r{round_index}_{net}"


def kit_settled(model):
    """Verilog name of each registered net's settled value in the kit step machine."""
    driven, registers = _kit_layout(model)
    return {net: _kit_value(model, driven, net, kit_rounds(model)) for net in registers}


def kit_step_verilog(model, module_name):
    """Verilog of the kit module as a synchronous step machine: one tick of clk settles one input vector."""
    _check_name(module_name, "module name")
    driven, registers = _kit_layout(model)
    rounds = kit_rounds(model)

    def value(net, round_index):
        return _kit_value(model, driven, net, round_index)

    lines = _header(module_name, model.inputs, model.outputs)
    lines += ["", "    // PREVIOUS STABLE STATE"]
    lines += [f"    reg prev_{net};" for net in registers]

    # one function per UDP definition
    functions = {}
    for primitive in model.primitives:
        if primitive.udp is not None and primitive.udp.name not in functions:
            functions[primitive.udp.name] = f"step_{len(functions)}"
    for name, function_name in functions.items():
        lines.append("")
        lines += _udp_function(model.udps[name], function_name)

    # unit-delay rounds
    flags = []
    for round_index in range(1, rounds + 1):
        lines += ["", f"    // ROUND {round_index}"]
        for position, primitive in enumerate(model.primitives):
            now = [value(net, round_index - 1) for net in primitive.inputs]
            if primitive.udp is None:
                expression = _gate_expression(primitive.kind, now)
                lines += [f"    wire r{round_index}_{net} = {expression};" for net in primitive.outputs]
                continue
            arguments = now
            if primitive.udp.sequential:
                before = [value(net, round_index - 2) for net in primitive.inputs]
                arguments = before + now + [value(primitive.outputs[0], round_index - 1)]
            result = f"u{round_index}_{position}"
            lines.append(f"    wire [1:0] {result} = {functions[primitive.udp.name]}({', '.join(arguments)});")
            lines.append(f"    wire r{round_index}_{primitive.outputs[0]} = {result}[0];  // {primitive.name}")
            flags.append(f"{result}[1]")

    # outputs and undef
    last = ", ".join(value(net, rounds) for net in driven)
    before_last = ", ".join(value(net, rounds - 1) for net in driven)
    lines += ["", "    // OUTPUTS"]
    lines += [f"    assign {net} = {value(net, rounds)};" for net in model.outputs]
    lines.append(f"    assign undef = {' | '.join(flags + [f'({{{last}}} != {{{before_last}}})'])};")
    return "\n".join(lines + _footer([(f"prev_{net}", value(net, rounds)) for net in registers]))


def kit_init(model, values):
    """Register values of the kit step machine in the stable state given by vericell net values."""
    _, registers = _kit_layout(model)
    missing = [net for net in registers if net not in values]
    if missing:
        raise StepVerilogError(f"{model.name}: the initial state lacks nets {missing}")
    return {f"prev_{net}": _bit(values[net], f"{model.name} net {net}") for net in registers}


# LIBERTY EXPRESSIONS

def liberty_to_verilog(text, names):
    """Verilog of a Liberty expression, with each variable replaced by names[variable]."""
    def render(tree):
        kind, argument = tree
        if kind == "pin":
            if argument not in names:
                raise StepVerilogError(f"expression {text!r}: unknown variable {argument}")
            return names[argument]
        if kind == "constant":
            return BITS["1" if argument else "0"]
        if kind == "not":
            return f"!{render(argument)}"
        operator = {"and": "&", "or": "|", "xor": "^"}[kind]
        return "(" + f" {operator} ".join(render(part) for part in argument) + ")"

    try:
        return render(parse_expression(text))
    except FunctionError as error:
        raise StepVerilogError(f"expression {text!r}: {error}") from None


# FUNCTION MODULES

def _statetable_rows(function):
    """A clock gate's statetable as (input symbols, state symbol, next symbol) rows."""
    rows = []
    for entry in function.statetable.split(","):
        fields = [part.split() for part in entry.split(":")]
        if len(fields) != 3 or len(fields[1]) != 1 or len(fields[2]) != 1:
            raise StepVerilogError(f"statetable row {entry.strip()!r} is not 'inputs : state : next'")
        symbols, (state,), (following,) = fields
        if len(symbols) != len(function.statetable_inputs):
            raise StepVerilogError(f"statetable row {entry.strip()!r} has {len(symbols)} inputs for "
                                   f"{len(function.statetable_inputs)} statetable inputs")
        if any(symbol not in ("L", "H", "-") for symbol in symbols + [state]) or following not in ("L", "H", "N", "X"):
            raise StepVerilogError(f"statetable row {entry.strip()!r} has a symbol other than L H - and N X")
        rows.append((symbols, state, following))

    # Overlapping rows must agree, or the table is not a function.
    for bits in itertools.product("LH", repeat=len(function.statetable_inputs) + 1):
        found = {following for symbols, state, following in rows
                 if all(symbol in ("-", bit) for symbol, bit in zip(symbols + [state], bits))}
        if len(found) > 1:
            raise StepVerilogError(f"statetable rows disagree at {' '.join(bits[:-1])} : {bits[-1]}")
    return rows


def _statetable_wire(rows, inputs, state, result):
    choice = ""
    for symbols, current, following in rows:
        terms = [net if symbol == "H" else f"!{net}" for symbol, net in zip(symbols, inputs) if symbol != "-"]
        if current != "-":
            terms.append(state if current == "H" else f"!{state}")
        condition = " && ".join(terms) if terms else "1'b1"
        value = {"L": "2'b00", "H": "2'b01", "N": f"{{1'b0, {state}}}", "X": f"{{1'b1, {state}}}"}[following]
        choice += f"({condition}) ? {value} : "
    return f"    wire [1:0] {result} = {choice}{{1'b1, {state}}};"


def function_registers(function, inputs):
    """Names, without prev_, of the registers of a function step machine: the state first."""
    if isinstance(function, ClockGateFunction):
        return [function.internal]
    if isinstance(function, LatchFunction):
        return [function.state]
    if isinstance(function, FlipFlopFunction):
        try:
            read = (expression_names(function.clocked_on) | expression_names(function.next_state)) - {function.state}
        except FunctionError as error:
            raise StepVerilogError(f"flip-flop function: {error}") from None
        missing = sorted(read - set(inputs))
        if missing:
            raise StepVerilogError(f"the flip-flop reads {', '.join(missing)}, not among the inputs {list(inputs)}")
        return [function.state] + [name for name in inputs if name in read]
    raise StepVerilogError(f"no step machine for a function of type {type(function).__name__}")


def _output_lines(function, outputs, names, where):
    if sorted(function.outputs) != sorted(outputs):
        raise StepVerilogError(f"{where}: function outputs {sorted(function.outputs)} are not {sorted(outputs)}")
    return [f"    assign {name} = {liberty_to_verilog(function.outputs[name], names)};" for name in outputs]


def function_step_verilog(module_name, inputs, outputs, function):
    """Verilog of a derived cell function as a step machine with the ports of kit_step_verilog."""
    _check_name(module_name, "module name")
    where = f"function of {module_name}"
    registers = function_registers(function, inputs)
    state = _check_name(registers[0], f"{where}: state")
    reserved = MACHINE_PORTS | FUNCTION_WIRES | {state} | {f"prev_{name}" for name in registers}
    _check_ports(inputs, outputs, where, reserved)
    present = {name: name for name in inputs}
    lines = _header(module_name, inputs, outputs) + [""]
    lines += [f"    reg prev_{name};" for name in registers]
    lines.append("")

    if isinstance(function, ClockGateFunction):
        if list(outputs) != [function.output]:
            raise StepVerilogError(f"{where}: outputs {list(outputs)} are not the clock gate output {function.output}")
        unknown = [name for name in function.statetable_inputs if name not in inputs]
        if unknown:
            raise StepVerilogError(f"{where}: statetable inputs {unknown} are not cell inputs")
        rows = _statetable_rows(function)

        # A second pass of the table from its own result shows whether the state has settled.
        lines.append("    // STATETABLE")
        lines.append(_statetable_wire(rows, function.statetable_inputs, f"prev_{state}", "first"))
        lines.append(_statetable_wire(rows, function.statetable_inputs, "first[0]", "second"))
        lines.append(f"    wire {state} = first[0];")
        function_text = liberty_to_verilog(function.state_function, {**present, state: state})
        lines.append(f"    assign {function.output} = {function_text};")
        lines.append("    assign undef = first[1] | second[1] | (first[0] != second[0]);")
    elif isinstance(function, LatchFunction):
        enable = liberty_to_verilog(function.enable, present)
        data = liberty_to_verilog(function.data_in, present)
        lines.append(f"    wire {state} = {enable} ? {data} : prev_{state};")
        lines += _output_lines(function, outputs, {**present, state: state}, where)
        lines.append("    assign undef = 1'b0;")
    else:
        before = {name: f"prev_{name}" for name in registers}
        clocked_before = liberty_to_verilog(function.clocked_on, before)
        clocked_now = liberty_to_verilog(function.clocked_on, present)
        following = liberty_to_verilog(function.next_state, before)
        lines.append(f"    wire clocked = !{clocked_before} && {clocked_now};")
        lines.append(f"    wire {state} = clocked ? {following} : prev_{state};")
        lines += _output_lines(function, outputs, {**present, state: state}, where)
        lines.append("    assign undef = 1'b0;")
    return "\n".join(lines + _footer([(f"prev_{name}", name) for name in registers]))


def function_init(function, state_value, input_values):
    """Register values of a function step machine: its state, and the inputs a flip-flop remembers."""
    registers = function_registers(function, list(input_values))
    init = {f"prev_{registers[0]}": _bit(state_value, f"state {registers[0]}")}
    for name in registers[1:]:
        init[f"prev_{name}"] = _bit(input_values[name], f"input {name}")
    return init


# MITER

def miter_verilog(top, inputs, outputs, left, right, invert=None):
    """A miter of two step machines on one input vector, of which sel toggles exactly one input per tick."""
    for name in (top, left, right):
        _check_name(name, "module name")
    internal = {f"prev_{name}" for name in inputs}
    internal |= {f"{side}_{name}" for side in ("left", "right") for name in outputs}
    _check_ports(inputs, outputs, f"miter {top}", MITER_NAMES | internal)
    if invert is not None and invert not in outputs:
        raise StepVerilogError(f"miter {top}: {invert} is not an output")
    width = max(1, (len(inputs) - 1).bit_length())
    lines = [f"module {top} (clk, sel, trigger);", "    input clk;", f"    input [{width - 1}:0] sel;",
             "    output trigger;", ""]

    # A selector past the last input toggles the last one, so that no step leaves the inputs alone.
    lines.append("    // LAST INPUT VECTOR, AND THIS STEP'S")
    lines += [f"    reg prev_{name};" for name in inputs]
    for index, name in enumerate(inputs):
        chosen = f"sel == {width}'d{index}" if index < len(inputs) - 1 else f"sel >= {width}'d{index}"
        lines.append(f"    wire {name} = prev_{name} ^ ({chosen});")

    lines += ["", "    // BOTH SIDES"]
    for side, module in (("left", left), ("right", right)):
        lines += [f"    wire {side}_{name};" for name in outputs + ["undef"]]
        connections = [".clk(clk)"] + [f".{name}({name})" for name in inputs]
        connections += [f".{name}({side}_{name})" for name in outputs + ["undef"]]
        lines.append(f"    {module} {side} ({', '.join(connections)});")
    differences = [f"(left_{name} != {'!' if name == invert else ''}right_{name})" for name in outputs]
    lines.append(f"    assign trigger = {' | '.join(differences + ['left_undef', 'right_undef'])};")
    return "\n".join(lines + _footer([(f"prev_{name}", name) for name in inputs]))


def miter_init(input_values, left, right):
    """Init for prove: the miter's last input vector, and each side's registers under its instance name."""
    init = {f"prev_{name}": _bit(value, f"input {name}") for name, value in input_values.items()}
    for side, registers in (("left", left), ("right", right)):
        init.update({f"{side}.{name}": value for name, value in registers.items()})
    return init


# PROOF

def prove(files_or_texts, top, init, maxsteps, workdir, yosys="yosys"):
    """Prove by temporal induction from init that trigger of the miter top stays 0.

    files_or_texts holds Paths of Verilog files and str Verilog texts. init maps register names as yosys
    sees them after flatten (prev_D, left.prev_buf_Q) to 0 or 1; the top's prev_NAME entries name the cell
    inputs whose values make the counterexample.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    _check_name(top, "top module")
    if isinstance(maxsteps, bool) or not isinstance(maxsteps, int) or maxsteps < 1:
        raise StepVerilogError(f"maxsteps must be a positive count, got {maxsteps!r}")

    # sources
    sources = []
    for index, item in enumerate(files_or_texts):
        if isinstance(item, Path):
            if not item.is_file():
                raise StepVerilogError(f"Verilog file {item} does not exist")
            sources.append(item.resolve())
        elif isinstance(item, str):
            path = workdir / f"source_{index}.v"
            path.write_text(item)
            sources.append(path.resolve())
        else:
            raise StepVerilogError(f"{item!r} is neither a Path nor a Verilog text")
    if not sources:
        raise StepVerilogError("no Verilog to prove")

    # script
    settings = []
    for name, value in init.items():
        if not re.fullmatch(r"[A-Za-z_][\w$]*(\.[A-Za-z_][\w$]*)*", name):
            raise StepVerilogError(f"init signal {name!r} is not a register name")
        settings.append(f"-set-init {name} {_bit(value, f'init {name}')}")
    shown = [name[len("prev_"):] for name in init if "." not in name and name.startswith("prev_")]
    sat = ["sat -tempinduct -prove trigger 0", *settings, *(f"-show {name}" for name in shown),
           "-show trigger", f"-maxsteps {maxsteps}"]
    script = [f"read_verilog {path}" for path in sources]
    script += [f"hierarchy -check -top {top}", "proc", "flatten", "opt_clean", " ".join(sat)]
    script_path = workdir / "prove.ys"
    script_path.write_text("\n".join(script) + "\n")
    log_path = workdir / "yosys.log"
    log_path.unlink(missing_ok=True)

    # run
    program = shutil.which(yosys)
    if program is None:
        raise StepVerilogError(f"{yosys} is not on the PATH; the proof of {top} cannot run")
    start = time.monotonic()
    try:
        completed = subprocess.run([program, "-l", str(log_path), "-s", str(script_path)],
                                   cwd=workdir, capture_output=True, text=True)
    except OSError as error:
        raise StepVerilogError(f"{program} could not start: {error}") from None
    seconds = time.monotonic() - start
    if not log_path.is_file():
        raise StepVerilogError(f"{script_path}: {program} wrote no log {log_path}")
    log = log_path.read_text()
    errors = [line.strip() for line in (log + "\n" + completed.stderr).splitlines() if "ERROR:" in line]
    if errors:
        raise StepVerilogError(f"{log_path}: {errors[0]}")
    if completed.returncode != 0:
        last = (completed.stderr.strip() or log.strip() or "no output").splitlines()[-1]
        raise StepVerilogError(f"{log_path}: {program} exited with {completed.returncode}: {last}")
    return _result(log, log_path, shown, seconds, maxsteps)


def _result(log, log_path, shown, seconds, maxsteps):
    lengths = [int(length) for length in re.findall(r"^\*\* Trying induction with length (\d+) \*\*$", log, re.M)]
    lines = set(line.strip() for line in log.splitlines())
    if not lengths:
        raise StepVerilogError(f"{log_path}: sat started no induction")
    if PROVED in lines:
        return SatResult("proved", lengths[-1], seconds, log_path)
    if FAILED in lines:
        counterexample = _counterexample(log, log_path, shown)
        return SatResult("failed", len(counterexample), seconds, log_path, counterexample)
    if UNDECIDED in lines:
        return SatResult("undecided", maxsteps, seconds, log_path)
    raise StepVerilogError(f"{log_path}: no sat result line")


def _counterexample(log, log_path, shown):
    if "Time Signal Name" not in log:
        raise StepVerilogError(f"{log_path}: failed proof without a model table")
    table = log[log.rfind("Time Signal Name"):]
    values = {}
    for step, name, bits in re.findall(r"^\s*(\d+)\s+\\(\S+)\s+\S+\s+\S+\s+([01x]+)\s*$", table, re.M):
        if name in shown:
            values.setdefault(int(step), {})[name] = bits
    steps = sorted(values)
    if not shown or not steps or steps != list(range(1, len(steps) + 1)):
        raise StepVerilogError(f"{log_path}: no counterexample of the inputs {shown} in the model table")
    for step in steps:
        if sorted(values[step]) != sorted(shown) or any(bit not in BITS for bit in values[step].values()):
            raise StepVerilogError(f"{log_path}: counterexample step {step} lacks a defined value of an input")
    return [{name: values[step][name] for name in shown} for step in steps]
