import dataclasses
import time
from collections import Counter, deque
from concurrent.futures import as_completed
from pathlib import Path

from . import functions, playback, records, stepverilog, switchlevel, vericell
from .functions import MODEL_ERRORS, FunctionError
from .records import CellEquivalence, Decision, ModelSummary, Playback

MAXSTEPS = 20                # induction lengths tried by yosys sat before the proof counts as undecided


class EquivalenceError(ValueError):
    pass




def _key(values):
    return tuple(sorted(values.items()))


def _moves(path):
    return [f"{pin}={value}" for pin, value in path]


def _trace(parents, key):
    path = []
    while parents[key] is not None:
        key, move = parents[key]
        path.append(move)
    return path[::-1]


# PRODUCT EXPLORATION

def explore_product(left, right, limit=100000):
    """Decide whether two step machines give equal outputs after every sequence of single input changes.

    Both start from the all-x state and take the same initialising sequence, in the left machine's input order.
    Every reached pair of stable states is expanded by every single input change; an output that differs or is x in
    either machine is a counterexample, given as the input changes from the initialised pair."""
    started = time.monotonic()
    inputs = list(left.inputs)
    if sorted(inputs) != sorted(right.inputs):
        raise EquivalenceError(f"{left.name}: inputs {sorted(inputs)} and {sorted(right.inputs)} differ")
    if sorted(left.outputs) != sorted(right.outputs):
        raise EquivalenceError(f"{left.name}: outputs {sorted(left.outputs)} and {sorted(right.outputs)} differ")
    outputs = sorted(left.outputs)

    def decision(verdict, detail, counterexample=()):
        return Decision("exploration", verdict, detail, list(counterexample), time.monotonic() - started)

    # initialised pair
    pair = []
    for machine in (left, right):
        try:
            pair.append(functions.initialise(machine, inputs))
        except MODEL_ERRORS as error:
            return decision("error", f"the {type(machine).__name__} cannot be initialised: {error}")
    first = (_key(pair[0]), _key(pair[1]))
    if any(pair[0][net] != pair[1][net] for net in outputs):
        return decision("different", "the outputs differ after the initialising sequence")

    # breadth first over single input changes
    parents = {first: None}
    queue = deque([(first, pair[0], pair[1])])
    steps = 0
    while queue:
        key, one, other = queue.popleft()
        for pin in inputs:
            vector = {name: one[name] for name in inputs}
            vector[pin] = "1" if vector[pin] == "0" else "0"
            move = (pin, vector[pin])
            steps += 1
            try:
                after = (left.settle(one, vector), right.settle(other, vector))
            except MODEL_ERRORS as error:
                return decision("error", f"no stable state: {error}", _moves(_trace(parents, key) + [move]))
            differing = [net for net in outputs if after[0][net] != after[1][net] or after[0][net] not in "01"]
            if differing:
                found = ", ".join(f"{net} {after[0][net]} against {after[1][net]}" for net in differing)
                return decision("different", found, _moves(_trace(parents, key) + [move]))
            following = (_key(after[0]), _key(after[1]))
            if following not in parents:
                if len(parents) >= limit:
                    return decision("undecided", f"more than {limit} state pairs")
                parents[following] = (key, move)
                queue.append((following, after[0], after[1]))
    return decision("equivalent", f"{len(parents)} state pairs, {steps} input changes")


# YOSYS MITER

def yosys_decision(kit_model, kit_values, function, stored, inputs, outputs, folder, maxsteps):
    """Decide by `sat -tempinduct` on a miter of the kit module's step machine and a derived function's.

    kit_values are the kit model's nets after the initialising sequence; stored is the derived function's stored bit
    in the initialised state of the model it was derived from."""
    started = time.monotonic()
    cell = kit_model.name
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    last = {pin: kit_values[pin] for pin in inputs}
    try:
        kit_text = stepverilog.kit_step_verilog(kit_model, f"{cell}_kit")
        switch_text = stepverilog.function_step_verilog(f"{cell}_switch", inputs, outputs, function)
        miter_text = stepverilog.miter_verilog(f"{cell}_miter", inputs, outputs, f"{cell}_kit", f"{cell}_switch")
        init = stepverilog.miter_init(last, stepverilog.kit_init(kit_model, kit_values),
                                      stepverilog.function_init(function, stored, last))
    except stepverilog.StepVerilogError as error:
        return Decision("yosys sat", "error", str(error), [], time.monotonic() - started)
    files = []
    for name, text in ((f"{cell}.kit.v", kit_text), (f"{cell}.switch.v", switch_text), (f"{cell}.miter.v", miter_text)):
        (folder / name).write_text(text)
        files.append(folder / name)
    try:
        result = stepverilog.prove(files, f"{cell}_miter", init, maxsteps, folder / f"{cell}.sat")
    except stepverilog.StepVerilogError as error:
        return Decision("yosys sat", "error", str(error), [], time.monotonic() - started)
    verdicts = {"proved": "equivalent", "failed": "different", "undecided": "undecided"}
    details = {"proved": f"induction closed at length {result.steps}",
               "failed": f"trigger set at step {result.steps}",
               "undecided": f"induction did not close within {maxsteps} steps"}
    counterexample = []
    previous = dict(last)
    for vector in result.counterexample:
        counterexample += [f"{pin}={value}" for pin, value in vector.items() if previous.get(pin) != value]
        previous = dict(vector)
    return Decision("yosys sat", verdicts[result.status], details[result.status], counterexample, result.seconds)


# ONE CELL

def _derived(label, machine):
    """The model's summary, its derived function and stored-bit net, and its transitions from the initialised state."""
    try:
        transitions = functions.explore(machine)
    except MODEL_ERRORS as error:
        return ModelSummary(label, list(machine.state_nets), {}, str(error)), None, None, []
    try:
        function, stored = functions.derive_stored(machine, transitions)
    except FunctionError as error:
        return ModelSummary(label, list(machine.state_nets), {}, str(error)), None, None, transitions
    summary = ModelSummary(label, list(machine.state_nets), functions.function_fields(function), "")
    return summary, function, stored, transitions


def decide_cell(cell, views, models, origin, maxsteps=MAXSTEPS):
    """Both decisions, the races, fights, floating nets and derived functions of one cell, with no playback yet."""
    views, models = Path(views), Path(models)
    kit_model = vericell.load(records.stage_file(views / f"{cell}.v", "catra views"))
    switch = switchlevel.load(views, cell)
    inputs, outputs = list(kit_model.inputs), list(kit_model.outputs)

    # derived functions of both models
    vericell_summary, kit_function, _, _ = _derived("VeriCell", kit_model)
    switch_summary, switch_function, stored, switch_transitions = _derived("switch", switch)
    if kit_function is None or switch_function is None:
        missing = [summary.model for summary in (vericell_summary, switch_summary) if summary.error]
        equal, compared = False, f"no function derived from the {' and the '.join(missing)} model"
    else:
        equal, compared = functions.compare(kit_function, switch_function, inputs)

    # races, fights and floating nets of the switch model
    by_change = {}
    for before, vector, _ in switch_transitions:
        change = switchlevel.change_label(switch, before, vector)
        by_change[change] = by_change.get(change, 0) + 1
    found = switchlevel.races(switch, switch_transitions)
    fights, floating = switchlevel.stable_faults(switch, switch_transitions)

    # decisions
    exploration = explore_product(kit_model, switch)
    if switch_function is None:
        # Yosys proves the kit's Verilog equal to the derived function, so without one it decides nothing
        yosys = Decision("yosys sat", "undecided", f"no function derived from the switch model: {switch_summary.error}",
                         [], 0.0)
    else:
        try:
            kit_values = functions.initialise(kit_model, inputs)
            switch_values = functions.initialise(switch, inputs)
        except MODEL_ERRORS as error:
            yosys = Decision("yosys sat", "error", f"cannot be initialised: {error}", [], 0.0)
        else:
            yosys = yosys_decision(kit_model, kit_values, switch_function, switch_values[stored], inputs, outputs,
                                   models, maxsteps)

    return CellEquivalence(cell=cell, vericell=vericell_summary, switch=switch_summary,
                           functions_compared=compared, functions_equal=equal, races=found,
                           transitions=len(switch_transitions), transitions_by_change=by_change,
                           exploration=exploration, yosys=yosys, fights=fights, floating=floating, playback=None,
                           checked_by=origin)


def playback_record(result):
    """The Playback of a cell's record from a PlaybackResult."""
    mismatches = [f"segment {item.segment} step {item.step}: {item.net} expected {item.expected}, "
                  f"read {item.volts:.3f} V" for item in result.mismatches]
    differences = [f"segment {item.segment} step {item.step}: {item.net} read {item.volts:.3f} V, "
                   f"{item.halved:.3f} V at half the step" for item in result.differences]
    return Playback(segment=result.segment, segments=result.segments, changes=result.changes,
                    reachable=result.reachable, made=result.made, step=result.step, halved_step=result.halved_step,
                    sampled=list(result.nets), mismatches=mismatches, differences=differences,
                    core_seconds=result.core_seconds, simulated_by=result.origin, cached=result.cached)


def _saved(record, result, models):
    """The record with the playback of a PlaybackResult, when given, written to models/CELL.json."""
    if result is not None:
        record = dataclasses.replace(record, playback=playback_record(result))
    records.save(record, Path(models) / f"{record.cell}.json")
    return record


def check_cell(cell, views, models, setting, origin, root=Path("build"), maxsteps=MAXSTEPS, play=None):
    """decide_cell, and the playback by play(model, setting, origin, root) when given; writes models/CELL.json."""
    record = decide_cell(cell, views, models, origin, maxsteps)
    result = None if play is None else play(switchlevel.load(views, cell), setting, origin, root)
    return _saved(record, result, models)


# CELLS

def _decide_one(cell, views, models, corner_name, devices, origin):
    """A cell's decisions and the plan of its playback; devices is the corner's ModelSection."""
    from .flow import cell_setting

    switch = switchlevel.load(views, cell)
    setting = cell_setting(cell, corner_name, Path(views), devices, switch)
    return decide_cell(cell, views, models, origin), playback.plan_cell(switch, setting)


def _decided_line(record, count, total):
    return (f"{record.cell}: decided ({count} of {total}), exploration {record.exploration.verdict}, "
            f"yosys sat {record.yosys.verdict}")


def _judged_line(result, count, total):
    found = len(result.mismatches)
    return (f"{result.cell}: playback judged ({count} of {total}), {found} "
            f"{'mismatch' if found == 1 else 'mismatches'} in {result.changes} changes")


def check_cells(cells, views, models, corner_name, jobs=None, root=Path("build"), log=None):
    """The CellEquivalence of every cell: the decisions one cell a worker, then every playback segment of every cell
    in one pool of ngspice runs. log(text), when given, takes a line as each cell's decisions finish and as its
    playback is judged."""
    from .flow import corner_models, current_origin
    from .kit import Kit
    from .ngspice import pool_size, run_all, worker_pool

    views = Path(views)
    for cell in cells:
        for suffix in (".v", ".spice", ".json"):
            records.stage_file(views / f"{cell}{suffix}", "catra views")
    workers = pool_size(jobs)
    origin = current_origin(workers)
    devices = corner_models(corner_name, Kit())

    say = log or (lambda text: None)
    counted = f"{len(cells)} {'cell' if len(cells) == 1 else 'cells'}"

    # decisions
    say(f"equivalence: deciding {counted}, {min(workers, len(cells))} at once")
    arguments = [(cell, views, models, corner_name, devices, origin) for cell in cells]
    decided = [None] * len(cells)
    if min(workers, len(cells)) == 1:
        for index, cell_arguments in enumerate(arguments):
            decided[index] = _decide_one(*cell_arguments)
            say(_decided_line(decided[index][0], index + 1, len(cells)))
    else:
        with worker_pool(min(workers, len(cells))) as pool:
            futures = {pool.submit(_decide_one, *cell_arguments): index
                       for index, cell_arguments in enumerate(arguments)}
            for count, future in enumerate(as_completed(futures), 1):
                decided[futures[future]] = future.result()
                say(_decided_line(decided[futures[future]][0], count, len(cells)))

    # playback, each cell judged once its last deck is in
    requests, owners = [], []
    for index, (_, plan) in enumerate(decided):
        requests += plan.requests()
        owners += [index] * len(plan.requests())
    say(f"equivalence: playback of {counted} in {len(requests)} ngspice decks, {min(workers, len(requests))} at once, "
        f"cache {Path(root) / 'cache'}")
    runs = [None] * len(requests)
    waiting = Counter(owners)
    judged = {}

    def finished(index, result):
        runs[index] = result
        owner = owners[index]
        waiting[owner] -= 1
        if waiting[owner] == 0:
            plan = decided[owner][1]
            judged[owner] = playback.judge_cell(plan, [runs[number] for number in range(len(requests))
                                                       if owners[number] == owner])
            say(_judged_line(judged[owner], len(judged), len(cells)))

    run_all(requests, workers, root, origin=origin, progress=finished)
    return [_saved(record, judged[index], models) for index, (record, _) in enumerate(decided)]


def verdict_line(record):
    """One line for a cell: passed, or each part that failed."""
    parts = [record.exploration.describe(), record.yosys.describe()]
    if record.playback is None:
        parts.append("no playback")
    else:
        played = record.playback
        count = len(played.mismatches)
        text = (f"playback {played.changes} changes in {played.segments} "
                f"{'segment' if played.segments == 1 else 'segments'}, {played.made} of "
                f"{played.reachable} reachable changes made, {count} {'mismatch' if count == 1 else 'mismatches'}")
        if played.differences:
            text += f", {len(played.differences)} readings that differ at half the step"
        parts.append(text)
    parts.append(f"functions {record.functions_compared}")
    if record.fights:
        parts.append(f"{len(record.fights)} stable {'fight' if len(record.fights) == 1 else 'fights'}, first "
                     f"{record.fights[0].net} in {record.fights[0].state}")
    if record.floating:
        parts.append(f"{len(record.floating)} floating {'net' if len(record.floating) == 1 else 'nets'}, first "
                     f"{record.floating[0].net} in {record.floating[0].state}")
    parts.append(f"{len(record.races)} races in {record.transitions} changes")
    return f"{record.cell}: {'pass' if record.passed else 'FAIL'}; {'; '.join(parts)}"
