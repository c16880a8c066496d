import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import statistics
from pathlib import Path

from . import arcs, flow, ngspice, rawfile
from .kit import Kit, corner as kit_corner
from .records import CellTables

CELL = "sky130_fd_sc_hd__dlxtp_1"
REPEATS = 7
RAIL_TOLERANCE = 1e-3        # volts within which a source level counts as a rail
LOAD_CONTROL = ".control\nop\nquit\n.endc\n.end\n"

# the decks of one round, in the order they run
RUNS = ("catra", "signoff", "catra_load", "signoff_load", "lib_load")
LOAD_OF = {"catra": "catra_load", "signoff": "signoff_load"}
RUN_NAMES = {"catra": "catra deck", "signoff": "signoff deck", "catra_load": "catra model load (section lines)",
             "signoff_load": "signoff model load (its own lines)", "lib_load": "model load by .lib"}


class CostError(ValueError):
    pass


# SPICE TEXT

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


def spice_number(text, where):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise CostError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def logical_lines(text):
    """(line number, line) with continuation lines joined to the line they continue."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def pwl_pairs(text, where):
    values = [spice_number(word, where) for word in text.split()]
    if not values or len(values) % 2:
        raise CostError(f"{where}: a PWL needs time and value pairs, not {len(values)} numbers")
    pairs = list(zip(values[0::2], values[1::2]))
    if any(later[0] <= earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise CostError(f"{where}: the PWL times do not increase")
    return pairs


def load_deck(text, where):
    """The deck's circuit with a control script that only solves the operating point, so the models load once."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise CostError(f"{where} has no .control line")
    return "\n".join(lines[:starts[0]]) + "\n" + LOAD_CONTROL


# SIGNOFF'S ARC DECK

@dataclasses.dataclass
class Transient:
    number: int
    line: int
    sources: dict                # PWL source name -> (time, volts) pairs in force for this transient
    capacitors: dict             # capacitor name -> farads in force for this transient
    tstep: float
    tstop: float
    tstart: float
    tmax: float
    data: str = None             # file the control script writes after it


@dataclasses.dataclass
class SignoffDeck:
    path: Path
    instance: list               # nodes of the cell's instance, in port order
    sources: dict                # PWL source name -> its node
    capacitors: dict             # capacitor name -> its node
    includes: list               # paths of every .include and .lib line before .control
    transients: list


SOURCE = re.compile(r"(v\S*)\s+(\S+)\s+0\s+(.*)", re.IGNORECASE)
CAPACITOR = re.compile(r"(c\S*)\s+(\S+)\s+0\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)
ALTER_PWL = re.compile(r"alter\s+@(\S+)\[pwl\]\s*=\s*\[(.*)\]", re.IGNORECASE)
ALTER_VALUE = re.compile(r"alter\s+(\S+)\s*=\s*(\S+)", re.IGNORECASE)
TRAN = re.compile(r"tran\s+(.*)", re.IGNORECASE)
OUTPUT = re.compile(r"(?:wrdata|write)\s+(\S+).*", re.IGNORECASE)
IGNORED = re.compile(r"(set|setcs|unset|save|destroy|quit|exit|echo|option|options)\b.*", re.IGNORECASE)


def read_signoff_deck(path, cell):
    """The sources, loads and transients of one of signoff's arc decks; any control line not understood is an error."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} does not exist; run `signoff run signoff/ci.toml` first")
    lines = logical_lines(path.read_text(errors="replace"))
    marks = [index for index, (_, line) in enumerate(lines) if line.lower() in (".control", ".endc")]
    if len(marks) != 2 or lines[marks[0]][1].lower() != ".control":
        raise CostError(f"{path} has no single .control block")
    circuit, control = lines[1:marks[0]], lines[marks[0] + 1:marks[1]]

    # CIRCUIT
    instance, sources, capacitors, includes, pwl, values = None, {}, {}, [], {}, {}
    for number, line in circuit:
        where = f"{path} line {number}"
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == cell.lower():
            if instance is not None:
                raise CostError(f"{where}: a second instance of {cell}")
            instance = [word.lower() for word in words[1:-1]]
        elif found := INCLUDE.match(line):
            includes.append(Path(found[1].strip("\"'")))
        elif (found := SOURCE.fullmatch(line)) and found[3].lower().startswith("pwl"):
            shape = re.fullmatch(r"pwl\s*\((.*)\)", found[3], re.IGNORECASE)
            if not shape:
                raise CostError(f"{where}: PWL source not understood: {line}")
            name = found[1].lower()
            sources[name] = found[2].lower()
            pwl[name] = pwl_pairs(shape[1], where)
        elif found := CAPACITOR.fullmatch(line):
            name = found[1].lower()
            capacitors[name] = found[2].lower()
            values[name] = spice_number(found[3], where)
    if instance is None:
        raise CostError(f"{path} has no instance of {cell}")

    # CONTROL SCRIPT
    transients = []
    for number, line in control:
        where = f"{path} line {number}"
        if not line or line.startswith("*") or IGNORED.fullmatch(line):
            continue
        if found := ALTER_PWL.fullmatch(line):
            name = found[1].lower()
            if name not in pwl:
                raise CostError(f"{where}: alters {name}, which is no PWL source of the deck")
            pwl[name] = pwl_pairs(found[2], where)
        elif found := ALTER_VALUE.fullmatch(line):
            name = found[1].lower()
            if name not in values:
                raise CostError(f"{where}: alters {name}, which is no capacitor of the deck")
            values[name] = spice_number(found[2], where)
        elif found := TRAN.fullmatch(line):
            numbers = [spice_number(word, where) for word in found[1].split()]
            if not 2 <= len(numbers) <= 4:
                raise CostError(f"{where}: a tran line needs two to four numbers: {line}")
            tstep, tstop = numbers[:2]
            tstart = numbers[2] if len(numbers) > 2 else 0.0
            tmax = numbers[3] if len(numbers) > 3 else tstep
            transients.append(Transient(len(transients), number, dict(pwl), dict(values), tstep, tstop, tstart, tmax))
        elif found := OUTPUT.fullmatch(line):
            if not transients:
                raise CostError(f"{where}: writes {found[1]} before any transient")
            transients[-1].data = found[1]
        else:
            raise CostError(f"{where}: control line not understood: {line}")
    if not transients:
        raise CostError(f"{path} runs no transient")
    return SignoffDeck(path, instance, sources, capacitors, includes, transients)


# PAIRING

@dataclasses.dataclass
class Pairing:
    """One transient of signoff's deck, as an arc point of ours or with the reason it is left out."""
    number: int
    tstop: float
    tmax: float
    reason: str = None
    pin: str = None
    pin_edge: str = None
    output: str = None
    output_edge: str = None
    slew: float = None
    load: float = None
    side: object = None          # our SideState with the same inputs and stored bits before the edge

    def arc(self):
        return f"{self.pin} {self.pin_edge} -> {self.output} {self.output_edge}"


def level(volts, vdd, source, where):
    if abs(volts) <= RAIL_TOLERANCE:
        return "0"
    if abs(volts - vdd) <= RAIL_TOLERANCE:
        return "1"
    raise CostError(f"{where}: {source} goes to {volts:g} V, which is no rail of {vdd:g} V")


def input_edges(pairs, vdd, pin, source, where):
    """(start, end, new level) of every change of a rail-to-rail PWL; the level at time 0 comes first."""
    levels = [level(volts, vdd, source, where) for _, volts in pairs]
    if pairs[0][0] != 0.0:
        raise CostError(f"{where}: the PWL of {source} does not start at time 0")
    edges = [(pairs[index][0], pairs[index + 1][0], pin, levels[index + 1])
             for index in range(len(pairs) - 1) if levels[index] != levels[index + 1]]
    return levels[0], edges


def pair_transients(deck, work):
    """A Pairing for every transient of the deck: the cell's function, played through the deck's input edges, says
    which edge moves which output."""
    setting, planner = work.setting, work.planner
    if len(deck.instance) != len(setting.ports):
        raise CostError(f"{deck.path}: the instance has {len(deck.instance)} nodes, the cell "
                        f"{len(setting.ports)} ports")
    node = dict(zip(setting.ports, deck.instance))
    drivers, loads = {}, {}
    for pin in setting.inputs:
        found = [name for name, net in deck.sources.items() if net == node[pin]]
        if len(found) != 1:
            raise CostError(f"{deck.path}: input {pin} is driven by {len(found)} PWL sources, not one")
        drivers[pin] = found[0]
    for pin in setting.outputs:
        found = [name for name, net in deck.capacitors.items() if net == node[pin]]
        if len(found) != 1:
            raise CostError(f"{deck.path}: output {pin} has {len(found)} load capacitors, not one")
        loads[pin] = found[0]
    others = sorted(set(deck.sources) - set(drivers.values()))
    return [pair_one(transient, deck.path, work, drivers, loads, others) for transient in deck.transients]


def pair_one(transient, path, work, drivers, loads, others):
    setting, planner = work.setting, work.planner
    where = f"{path} line {transient.line}"
    pairing = Pairing(transient.number, transient.tstop, transient.tmax)
    for name in others:
        if any(abs(volts) > RAIL_TOLERANCE for _, volts in transient.sources[name]):
            pairing.reason = f"{name} is not held at 0 V"
            return pairing

    # INPUT EDGES IN TIME ORDER
    here, edges = planner.start(), []
    for pin in setting.inputs:
        first, found = input_edges(transient.sources[drivers[pin]], setting.vdd, pin, drivers[pin], where)
        if first == "1":
            here = planner.apply(here, pin, "1")
        edges += [edge for edge in found if edge[0] < transient.tstop]
    edges.sort()
    for earlier, later in zip(edges, edges[1:]):
        if later[0] < earlier[1]:
            pairing.reason = f"edges of {earlier[2]} and {later[2]} overlap"
            return pairing
    if edges and edges[-1][1] > transient.tstop:
        pairing.reason = f"the edge of {edges[-1][2]} ends after the transient"
        return pairing

    # THE EDGE THAT MOVES AN OUTPUT
    moves = []
    for index, (start, end, pin, new) in enumerate(edges):
        after = planner.apply(here, pin, new)
        moved = [output for output in setting.outputs if after.value(output) != here.value(output)]
        if moved and start >= transient.tstart:
            moves.append((index, here, after, moved))
        here = after
    if not moves:
        pairing.reason = "no output moves in the saved window"
        return pairing
    if len(moves) > 1 or len(moves[0][3]) > 1:
        pairing.reason = "more than one output edge in the saved window"
        return pairing
    index, before, after, (output,) = moves[0]
    start, end, pin, new = edges[index]
    if index + 1 < len(edges):
        pairing.reason = f"an edge of {edges[index + 1][2]} follows the output edge, as in a set-up or hold check"
        return pairing
    if not (planner.defined(before) and planner.defined(after)):
        pairing.reason = f"the function leaves a state or {output} undefined around the edge"
        return pairing
    pin_edge = "rise" if new == "1" else "fall"
    output_edge = "rise" if after.value(output) == "1" else "fall"
    if not any(arc.pin == pin and arc.output == output and pin_edge in arc.edges[output_edge] for arc in work.arcs):
        pairing.reason = f"{pin} {pin_edge} to {output} {output_edge} is no declared arc of {setting.cell}"
        return pairing
    candidates = planner.side_states(pin, pin_edge, output, output_edge)
    matching = [side for side in candidates if side.before == before]
    if len(matching) != 1:
        pairing.reason = f"the state before the edge is none of our side states of {pin} to {output}"
        return pairing

    low, high = setting.thresholds.slew[pin_edge]
    pairing.pin, pairing.pin_edge, pairing.output, pairing.output_edge = pin, pin_edge, output, output_edge
    pairing.slew = (end - start) * (high - low) / setting.thresholds.derate
    pairing.load = transient.capacitors[loads[output]]
    pairing.side = matching[0]
    return pairing


# FIGURES

def spread(values):
    """Median, least and greatest of one figure over the rounds."""
    if not values:
        raise CostError("no rounds to summarise")
    return {"median": statistics.median(values), "min": min(values), "max": max(values)}


def figures(timings, points, simulated):
    """The cost figures from the CPU seconds of every run in every round.

    timings maps each of RUNS to its CPU seconds by round; points and simulated give, for the catra and signoff decks,
    the transients they run and the nanoseconds those transients simulate. Per-point figures and ratios are taken
    within a round, so that a deck is always set against the run next to it."""
    missing = [name for name in RUNS if name not in timings]
    if missing:
        raise CostError(f"no timings of {', '.join(missing)}")
    counts = {len(timings[name]) for name in RUNS}
    if len(counts) != 1 or 0 in counts:
        raise CostError(f"the runs have unequal or no rounds: {sorted(counts)}")
    for name in RUNS:
        for round_number, seconds in enumerate(timings[name]):
            if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) \
                    or seconds <= 0:
                raise CostError(f"round {round_number}: {name} took {seconds!r} CPU seconds")
    for deck in LOAD_OF:
        if points.get(deck, 0) < 1 or not simulated.get(deck, 0) > 0:
            raise CostError(f"the {deck} deck needs at least one point and some simulated time")

    rounds = counts.pop()
    per_point, per_ns = {}, {}
    for deck, load in LOAD_OF.items():
        spent = []
        for round_number in range(rounds):
            whole, models = timings[deck][round_number], timings[load][round_number]
            if whole <= models:
                raise CostError(f"round {round_number}: the {deck} deck took {whole:.3f} CPU s, no more than its "
                                f"model load of {models:.3f} s")
            spent.append(whole - models)
        per_point[deck] = [seconds / points[deck] for seconds in spent]
        per_ns[deck] = [seconds / simulated[deck] for seconds in spent]

    def ratio(top, bottom):
        return [one / two for one, two in zip(top, bottom)]

    return {
        "model_load": {name: spread(timings[name]) for name in ("catra_load", "signoff_load", "lib_load")},
        "deck": {name: spread(timings[name]) for name in LOAD_OF},
        "per_point": {name: spread(values) for name, values in per_point.items()},
        "per_simulated_ns": {name: spread(values) for name, values in per_ns.items()},
        "ratio": {"per_point": spread(ratio(per_point["catra"], per_point["signoff"])),
                  "per_model_load": spread(ratio(timings["catra_load"], timings["signoff_load"])),
                  "lib_to_lines": spread(ratio(timings["lib_load"], timings["catra_load"]))}}


# RUNS

@dataclasses.dataclass
class Run:
    folder: Path                 # working folder; ngspice writes its data files here
    deck: Path                   # absolute path given to ngspice
    userinit: Path = None        # folder of signoff's start-up file; ours lies in the working folder
    outputs: list = dataclasses.field(default_factory=list)


def prepare_folder(folder, spiceinit):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if spiceinit is not None:
        (folder / ".spiceinit").write_text(spiceinit)


def simulate(run):
    """CPU seconds (user and system) of one ngspice run, after checking its exit code, its log and its outputs."""
    for name in run.outputs:
        (run.folder / name).unlink(missing_ok=True)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment["OMP_NUM_THREADS"] = "1"
    if run.userinit is not None:
        environment["SPICE_USERINIT_DIR"] = str(run.userinit)
    code, seconds = ngspice.simulate(run.folder, str(run.deck), environment)
    ngspice.check_log((run.folder / "ngspice.log").read_text(errors="replace"), code, str(run.deck))
    missing = [name for name in run.outputs if not (run.folder / name).is_file()]
    if missing:
        raise ngspice.SimulationError(f"{run.deck} wrote no {missing[0]} in {run.folder}")
    return seconds


def circuit_match(one, two):
    """identical, renamed (the same lines but for a one-to-one renaming of nets) or different; comments aside."""
    def lines(text):
        return [line.split() for _, line in logical_lines(text) if line and not line.startswith("*")]

    first, second = lines(one), lines(two)
    if len(first) != len(second):
        return "different"
    forward, backward = {}, {}
    for words, others in zip(first, second):
        if len(words) != len(others):
            return "different"
        for position, (word, other) in enumerate(zip(words, others)):
            if position == 0 or "=" in word or "=" in other:
                if word != other:
                    return "different"
            elif forward.setdefault(word, other) != other or backward.setdefault(other, word) != word:
                return "different"
    return "identical" if all(word == other for word, other in forward.items()) else "renamed"


def solver(log_path):
    found = re.findall(r"Using (.+?) as Direct Linear Solver", Path(log_path).read_text(errors="replace"))
    return sorted(set(found))[0] if len(set(found)) == 1 else "not stated once in the log"


def shown(path):
    """A path as the report gives it: relative to the working folder when it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(Path.cwd().resolve())) if path.is_relative_to(Path.cwd().resolve()) else str(path)


def section_files(lines):
    return sorted(str(Path(found[1].strip("\"'")).resolve()) for line in lines if (found := INCLUDE.match(line)))


# COMMAND

def measure_cost(cell, corner_name, views, tables, signoff, deck_name, build, repeats,
                 log=lambda text: print(text, flush=True)):
    """Times signoff's arc deck of a cell beside a catra deck of the same arc points, with the model loads of both."""
    if repeats < 1:
        raise CostError(f"--repeats must be at least 1, not {repeats}")
    corner = kit_corner(corner_name)
    signoff = Path(signoff).resolve()
    deck_path = signoff / "models" / cell / corner_name / deck_name
    userinit = signoff / "spice"
    if not (userinit / ".spiceinit").is_file():
        raise CostError(f"{userinit / '.spiceinit'} does not exist; run `signoff run signoff/ci.toml` first")
    signoff_deck = read_signoff_deck(deck_path, cell)
    ngspice.version()

    # PAIRED POINTS
    models = flow.corner_models(corner_name, Kit())
    work = flow.prepare(cell, corner_name, Path(views), models)
    work.max_capacitance = CellTables.load(tables, corner_name, cell).max_capacitance
    pairings = pair_transients(signoff_deck, work)
    paired = [pairing for pairing in pairings if pairing.reason is None]
    if not paired:
        raise CostError(f"no transient of {deck_path} is a delay point of {cell}")
    points = [point for pairing in paired
              for point in arcs.build_points(work.setting, work.planner, (pairing.side,), pairing.slew,
                                             pairing.load, flow.load_scale(work, pairing.output))]

    # DECKS
    root = Path(build).resolve() / "cost" / cell / corner_name
    catra_deck, measure, _ = arcs.edge_request(work.setting, "cost", points)
    lib_models = dataclasses.replace(models, lines=(f'.lib "{models.library}" {models.section}',))
    lib_deck, _, _ = arcs.edge_request(dataclasses.replace(work.setting, models=lib_models), "cost", points)
    spiceinit = "\n".join(ngspice.SPICEINIT) + "\n"
    texts = {"catra": catra_deck.text, "catra_load": load_deck(catra_deck.text, "the catra deck"),
             "signoff_load": load_deck(deck_path.read_text(errors="replace"), str(deck_path)),
             "lib_load": load_deck(lib_deck.text, "the .lib deck")}
    outputs = {"catra": catra_deck.raws,
               "signoff": [transient.data for transient in signoff_deck.transients if transient.data]}
    runs = {}
    for name in RUNS:
        folder = root / name
        theirs = name.startswith("signoff")
        prepare_folder(folder, None if theirs else spiceinit)
        deck = deck_path
        if name != "signoff":
            deck = folder / "deck.sp"
            deck.write_text(texts[name])
        runs[name] = Run(folder, deck, userinit if theirs else None, outputs.get(name, []))

    # CHECK ROUND, NOT COUNTED
    for name in RUNS:
        simulate(runs[name])
    solvers = {name: solver(runs[name].folder / "ngspice.log") for name in ("catra", "signoff")}
    for index, raw in enumerate(catra_deck.raws):
        measure(index, rawfile.read(runs["catra"].folder / raw))
    log(f"cost: {len(paired)} of {len(pairings)} transients of {deck_path.name} paired; every deck ran once and "
        f"the catra points measured")

    # TIMED ROUNDS
    timings = {name: [] for name in RUNS}
    for round_number in range(repeats):
        for name in RUNS:
            timings[name].append(simulate(runs[name]))
        log(f"round {round_number + 1} of {repeats}: " +
            ", ".join(f"{name} {timings[name][-1]:.2f} s" for name in RUNS))

    counts = {"catra": len(points), "signoff": len(signoff_deck.transients)}
    simulated = {"catra": sum(float(point["tstop"]) for point in points) / 1e-9,
                 "signoff": sum(transient.tstop for transient in signoff_deck.transients) / 1e-9}
    netlist_copies = [path for path in signoff_deck.includes if path.parent == deck_path.parent]
    model_includes = [f".include {path}" for path in signoff_deck.includes if path.parent != deck_path.parent]
    return {
        "cell": cell, "corner": corner.name, "repeats": repeats, "ngspice": ngspice.version().split(" :")[0],
        "decks": {name: shown(run.deck) for name, run in runs.items()},
        "signoff_startup": shown(userinit / ".spiceinit"),
        "same_model_files": section_files(models.lines) == section_files(model_includes),
        "netlist": circuit_match(netlist_copies[0].read_text(), work.setting.netlist.read_text())
        if len(netlist_copies) == 1 else f"{len(netlist_copies)} netlist copies beside the deck",
        "solvers": solvers,
        "points": counts, "simulated_ns": simulated, "timings": timings,
        "figures": figures(timings, counts, simulated),
        "transients": [transient_row(pairing, point) for pairing, point in
                       zip(pairings, point_rows(pairings, points))]}


def point_rows(pairings, points):
    """Our point beside each pairing, None where the transient is left out."""
    found = iter(points)
    return [None if pairing.reason else next(found) for pairing in pairings]


def transient_row(pairing, point):
    row = {"transient": pairing.number, "signoff_tstop": pairing.tstop, "signoff_tmax": pairing.tmax}
    if pairing.reason:
        return dict(row, left_out=pairing.reason)
    return dict(row, pin=pairing.pin, pin_edge=pairing.pin_edge, output=pairing.output,
                output_edge=pairing.output_edge, slew=pairing.slew, load=pairing.load,
                catra_tstop=float(point["tstop"]), catra_tmax=float(point["tmax"]))


# REPORT

def command_line(arguments):
    words = ["python -m catra cost", arguments.cell]
    for option, default in (("corner", "tt"), ("views", "build/views"), ("tables", "build/tables"),
                            ("signoff", "build/signoff/ci"), ("deck", "arcs1-0.sp"), ("build", "build"),
                            ("out", "reports"), ("repeats", REPEATS)):
        value = getattr(arguments, option)
        if value != default:
            words.append(f"--{option} {value}")
    return " ".join(words)


def seconds_row(label, values, scale=1.0, digits=3):
    return (f"| {label} | {values['median'] * scale:.{digits}f} | {values['min'] * scale:.{digits}f} | "
            f"{values['max'] * scale:.{digits}f} |")


def ratio_row(label, values):
    return f"| {label} | {values['median']:.2f} | {values['min']:.2f} | {values['max']:.2f} |"


def markdown(result):
    found, origin = result["figures"], result["origin"]
    lines = [f"# Cost per point beside signoff's transient", "",
             f"Written by `{result['command']}` in the run of commit {origin['commit']} on CPUs {origin['cpus']}, "
             f"{origin['date']}, with {result['ngspice']}. Every deck ran once to be checked, then "
             f"{result['repeats']} timed {'round' if result['repeats'] == 1 else 'rounds'} ran the decks one after "
             "another in the order of the tables below, "
             "one ngspice process at a time. Figures are CPU seconds (user and system) of the ngspice process, "
             "with the median, least and greatest over the rounds. Per-point figures and ratios are taken within "
             "a round.", "",
             "## Model load", "",
             "A load deck holds a deck's circuit with a control script that only solves the operating point.", "",
             "| model load | median (s) | min (s) | max (s) |", "|---|---|---|---|",
             seconds_row("section lines, catra deck", found["model_load"]["catra_load"]),
             seconds_row("own lines, signoff deck", found["model_load"]["signoff_load"]),
             seconds_row(f"`.lib sky130.lib.spice {result['corner']}`, catra deck", found["model_load"]["lib_load"]),
             "",
             "## Per point", "",
             "A point costs the deck less its model load, divided by the deck's transients.", "",
             "| deck | transients | simulated (ns) | whole deck (s) | per point (s) | per simulated ns (s) |",
             "|---|---|---|---|---|---|"]
    for deck in ("catra", "signoff"):
        lines.append(f"| {deck} | {result['points'][deck]} | {result['simulated_ns'][deck]:.1f} | "
                     f"{found['deck'][deck]['median']:.3f} | {found['per_point'][deck]['median']:.4f} | "
                     f"{found['per_simulated_ns'][deck]['median']:.4f} |")
    lines += ["", "| per point | median (s) | min (s) | max (s) |", "|---|---|---|---|"]
    lines += [seconds_row(deck, found["per_point"][deck], digits=4) for deck in ("catra", "signoff")]
    lines += ["", "## Ratios", "",
              "| ratio | median | min | max |", "|---|---|---|---|",
              ratio_row("catra over signoff, per point", found["ratio"]["per_point"]),
              ratio_row("catra over signoff, per model load", found["ratio"]["per_model_load"]),
              ratio_row("`.lib` over the section lines", found["ratio"]["lib_to_lines"]), "",
              "## Points", "",
              "Each transient of signoff's deck is played through the cell's function. A transient is paired when "
              "exactly one input edge in its saved window moves exactly one output, no input edge follows it, and "
              "the state before the edge is one of our side states of that arc. Our point has the same arc, side "
              "state, input slew and load, with our own stimulus and step rule. Signoff's deck runs all its "
              "transients, so its per-point figure counts the ones left out too.", "",
              "| transient | arc | slew (ps) | load (fF) | signoff stop (ns) | catra stop (ns) | "
              "signoff max step (ps) | catra max step (ps) |",
              "|---|---|---|---|---|---|---|---|"]
    for row in result["transients"]:
        if "left_out" in row:
            continue
        lines.append(f"| {row['transient']} | {row['pin']} {row['pin_edge']} to {row['output']} {row['output_edge']} | "
                     f"{row['slew'] / 1e-12:.2f} | {row['load'] / 1e-15:.3f} | {row['signoff_tstop'] / 1e-9:.2f} | "
                     f"{row['catra_tstop'] / 1e-9:.2f} | {row['signoff_tmax'] / 1e-12:.1f} | "
                     f"{row['catra_tmax'] / 1e-12:.2f} |")
    left = [row for row in result["transients"] if "left_out" in row]
    if left:
        lines += ["", "Left out of the pairing:", "", "| transient | reason |", "|---|---|"]
        lines += [f"| {row['transient']} | {row['left_out']} |" for row in left]
    netlist = {"identical": "has the text of our netlist view",
               "renamed": "has the lines of our netlist view with its nets renamed one to one"}
    lines += ["", "## Decks", "",
              f"The model files of signoff's deck {'are' if result['same_model_files'] else 'are not'} those that "
              f"the section lines of our deck reach. Its netlist copy "
              f"{netlist.get(result['netlist'], 'differs from our netlist view (' + result['netlist'] + ')')}. "
              f"Signoff's decks ran with its own start-up file (`{result['signoff_startup']}`), ours with catra's. "
              f"By the logs, our deck solves with {result['solvers']['catra']} and signoff's with "
              f"{result['solvers']['signoff']}.", "",
              "| run | deck |", "|---|---|"]
    lines += [f"| {RUN_NAMES[name]} | `{path}` |" for name, path in result["decks"].items()]
    return "\n".join(lines) + "\n"


def write_reports(result, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "cost.json").write_text(json.dumps(result, indent=2) + "\n")
    (out / "cost.md").write_text(markdown(result))
    return [out / "cost.md", out / "cost.json"]


def cost_command(arguments):
    result = measure_cost(arguments.cell, arguments.corner, arguments.views, arguments.tables, arguments.signoff,
                          arguments.deck, arguments.build, arguments.repeats)
    origin = flow.current_origin(1)
    result = {"command": command_line(arguments),
              "origin": {"commit": origin.commit, "date": origin.date, "cpus": origin.cpus}, **result}
    for path in write_reports(result, arguments.out):
        print(path)
    found = result["figures"]
    print(f"cost: model load {found['model_load']['catra_load']['median']:.2f} s by the section's lines, "
          f"{found['model_load']['lib_load']['median']:.2f} s by .lib; per point catra "
          f"{found['per_point']['catra']['median']:.3f} s, signoff {found['per_point']['signoff']['median']:.3f} s, "
          f"ratio {found['ratio']['per_point']['median']:.2f}")
    return 0


def add_command(commands):
    help_text = "time a catra deck beside signoff's arc deck of the same points, with the model loads of both"
    command = commands.add_parser("cost", help=help_text, description=help_text,
                                  formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    command.set_defaults(function=cost_command)
    command.add_argument("cell", nargs="?", default=CELL, help="full cell name")
    command.add_argument("--corner", default="tt", help="corner of signoff's deck and of our models")
    command.add_argument("--views", default="build/views", help="folder of the extracted kit views")
    command.add_argument("--tables", default="build/tables", help="folder of the measured tables, by corner")
    command.add_argument("--signoff", default="build/signoff/ci", help="signoff's output folder, only read")
    command.add_argument("--deck", default="arcs1-0.sp", help="signoff's arc deck in models/CELL/CORNER")
    command.add_argument("--build", default="build", help="folder under which the decks run, in cost/CELL/CORNER")
    command.add_argument("--out", default="reports", help="folder of cost.md and cost.json")
    command.add_argument("--repeats", type=int, default=REPEATS, help="timed rounds of every deck")
    return command

