import dataclasses
import math
import re

import numpy as np

from . import arcs, ngspice, rawfile, tables, waveform
from .records import ConstraintPoint, ConstraintTable, RefinementSummary
from .stimulus import (OPTIONS, QUIET_GAP, PlanError, SettleError, Situation, Timeline, check_storage, code_salt,
                       deck_for, max_step, ramp, settled, storage_vectors)

CODE = ("constraints.py", "decks/constraint.sp")   # in the cache key of every deck of this module

# LIMITS
LEAST_SLEW, MOST_SLEW = 10e-12, 1.5e-9
START_POINTS = 3             # on each axis before refinement
MAX_POINTS = 12              # on either axis
SPLIT_BOUND = 2e-12          # a midpoint further than this from the bilinear estimate splits its interval
PREDICTION_BOUND = 1e-12     # a grid-line midpoint is run where the second differences predict more error than this
HELDOUT_BOUND = 3e-12        # one figure over every setup, hold and clock-gating table
RESOLUTION = 0.4e-12         # halving stops at this bracket width
CONFIRM = 0.5e-12            # the confirmation runs lie this far inside and outside the passing end
PUSHOUT = 1.1                # the output switches by 1.1 times its delay at a large skew
GLITCH = 0.1                 # share of the supply within which an output that must stay keeps to its rail

# BISECTION
LIMIT = 1.5e-9               # skews are searched this far either side of the reference edge
COARSE = 100e-12             # step of the scan that starts the first point of a deck
NEIGHBOUR = 25.6e-12         # half-width of a bracket seeded by the previous point of the deck
ESTIMATE = 3.2e-12           # half-width of a bracket seeded by the table's own estimate
DOUBLINGS = 6                # widenings of a bracket that does not hold before its point is void
LOAD = arcs.LEAST_LOAD       # on every output, the least load of the delay tables
SETTLE = 1.5e-9              # after the later of the two edges, to the end of the judged window
MARGIN = 0.2e-9              # between the set-up moves and the earliest constrained edge
TAIL = 0.1e-9                # past the judged window to the end of the transient
KIT_BOUND = 25.0             # percent: the specification's bound on the median error against the kit


# WHAT A TABLE MISSES

def limited_misses(table: ConstraintTable, limit=HELDOUT_BOUND):
    """Midpoints left at the point limit whose error is above the held-out bound, each once though both axes were
    full."""
    found = {}
    for cell in table.refinement.limited:
        if max(cell.errors.values()) > limit:
            found.setdefault(tuple(cell.midpoint), cell)
    return list(found.values())


def table_misses(table: ConstraintTable, limit=HELDOUT_BOUND):
    """Why a table cannot be written: void points, a held-out error above the bound, or a midpoint left at the point
    limit above it; empty when the table is kept."""
    reasons = list(table.void)
    if not reasons:
        # a void point is never filled in, so a record that lists none while holding one cannot be written
        reasons = [f"void point at {point.related_slew / 1e-12:.1f} ps, {point.constrained_slew / 1e-12:.1f} ps: "
                   f"{point.void}" for point in table.points if point.void]
    if table.values is None or table.heldout is None:
        if not reasons:
            raise ValueError(f"{table.cell} {table.name} has no values and gives no reason")
        return reasons
    if table.heldout.worst_error > limit:
        slew, constrained = table.heldout.worst_point
        reasons.append(f"held-out error {table.heldout.worst_error / 1e-12:.2f} ps over {limit / 1e-12:.1f} ps at "
                       f"{slew / 1e-12:.1f} ps, {constrained / 1e-12:.1f} ps")
    for cell in limited_misses(table, limit):
        slew, constrained = cell.midpoint
        reasons.append(f"midpoint error {max(cell.errors.values()) / 1e-12:.2f} ps over {limit / 1e-12:.1f} ps at "
                       f"{slew / 1e-12:.1f} ps, {constrained / 1e-12:.1f} ps, left at the point limit")
    if table.kit_error is not None and table.kit_error > KIT_BOUND:
        reasons.append(f"median error {table.kit_error:.1f}% against the kit's table, over {KIT_BOUND:.0f}%")
    return reasons


def kit_error(table: ConstraintTable, kit_tables):
    """The median error in percent of the table's grid values against the kit's table of the same pin, related pin,
    timing type and edge, interpolated at our grid points; None when the kit has no such table."""
    if table.values is None:
        return None
    found = kit_tables.get((table.pin, table.reference, table.timing_type, table.pin_edge))
    if found is None:
        return None
    index_1, index_2, values = found
    errors = []
    for row, related in zip(table.values, table.related_slews):
        for own, constrained in zip(row, table.constrained_slews):
            kit = tables.bilinear(index_1, index_2, values, related, constrained)
            if kit == 0:
                raise ValueError(f"{table.cell} {table.name}: the kit's table is zero at {related:.3e} s, "
                                 f"{constrained:.3e} s, so no error in percent can be taken")
            errors.append(abs(own - kit) / abs(kit) * 100)
    return float(np.median(errors))


def kept(table: ConstraintTable):
    return not table_misses(table)


# CHECKS TO MEASURE

@dataclasses.dataclass(frozen=True)
class Check:
    """One constraint table to measure: a constrained edge against a reference edge, from a state before both."""
    cell: str
    pin: str
    pin_edge: str
    reference: str
    reference_edge: str
    timing_type: str
    when: str | None
    kind: str                    # switch or stay
    output: str
    rail: str                    # switch: the level the output must reach; stay: the level it must keep
    origin: str | None           # switch: the edge the deadline is timed from, pin or reference
    before: Situation
    side: str

    @property
    def setup(self):
        return self.timing_type.startswith("setup")

    @property
    def name(self):
        return f"{self.pin}_{self.pin_edge}_{self.timing_type}"


def _level(edge, after):
    return ("1" if edge == "rise" else "0") if after else ("0" if edge == "rise" else "1")


def _meets(inputs, names, when):
    """True when the input values satisfy a conjunction of pins and negated pins; None is always true."""
    if not when:
        return True
    values = dict(zip(names, inputs))
    for term in when.split("&"):
        term = term.strip()
        pin, level = (term[1:], "0") if term.startswith("!") else (term, "1")
        if pin not in values or not pin.replace("_", "").isalnum():
            raise PlanError(f"the condition {when!r} is not a conjunction of the cell's pins")
        if values[pin] != level:
            return False
    return True


def plan_check(cell, planner, predicted, timing_type):
    """The Check of one timing type of a predicted check, from the first defined state in which the order of the two
    edges decides an output."""
    model = planner.model
    pin, reference = predicted.pin, predicted.reference
    old_pin, new_pin = _level(predicted.pin_edge, False), _level(predicted.pin_edge, True)
    old_reference, new_reference = (_level(predicted.reference_edge, False),
                                    _level(predicted.reference_edge, True))
    setup = timing_type.startswith("setup")
    for before in sorted(planner.reachable(), key=lambda state: (state.inputs, state.nets)):
        values = dict(zip(planner.inputs, before.inputs))
        if values[pin] != old_pin or values[reference] != old_reference or not planner.defined(before):
            continue
        if not _meets(before.inputs, planner.inputs, predicted.when):
            continue
        pin_first = planner.apply(planner.apply(before, pin, new_pin), reference, new_reference)
        reference_first = planner.apply(planner.apply(before, reference, new_reference), pin, new_pin)
        differing = [out for out in planner.model.outputs if pin_first.value(out) != reference_first.value(out)]
        if not differing or not (planner.defined(pin_first) and planner.defined(reference_first)):
            continue
        output = differing[0]
        passing = pin_first if setup else reference_first
        first = (pin, new_pin) if setup else (reference, new_reference)
        if passing.value(output) == before.value(output):
            kind, origin = "stay", None
        else:
            kind = "switch"
            moved_first = planner.apply(before, *first).value(output) != before.value(output)
            origin = ("pin" if first[0] == pin else "reference") if moved_first else (
                "reference" if first[0] == pin else "pin")
        return Check(cell, pin, predicted.pin_edge, reference, predicted.reference_edge, timing_type,
                     predicted.when, kind, output, passing.value(output), origin, before, before_label(model, before))
    raise PlanError(f"{cell}: no defined state lets the order of {pin} {predicted.pin_edge} and {reference} "
                    f"{predicted.reference_edge} decide an output")


def before_label(model, before):
    inputs = [f"{name}={value}" for name, value in zip(model.inputs, before.inputs)]
    return " ".join(inputs + [f"{net}={before.value(net)}" for net in model.storage_nets])


def plan_checks(cell, planner, predicted_checks):
    return [plan_check(cell, planner, predicted, timing_type)
            for predicted in predicted_checks for timing_type in predicted.timing_types]


# POINT FRAMES

@dataclasses.dataclass
class Frame:
    """One point of a table: everything of its transients but the skew of the constrained edge.

    The earlier of the two edges starts at base at every skew, so that no transient is longer than its skew needs."""
    check: Check
    related_slew: float
    constrained_slew: float
    sources: list                # (pin, PWL pairs) of every input but the constrained and reference pins
    prefix: list                 # time and value pairs of the constrained pin before its edge, flattened
    reference_prefix: list       # the same of the reference pin
    base: float                  # where the earlier of the two edges starts
    reference_lead: float        # from the start of the reference ramp to its threshold crossing
    related_ramp: float
    lead: float                  # from the start of the constrained ramp to its threshold crossing
    trail: float                 # from that crossing to the end of the ramp
    old: float                   # volts of the constrained pin before and after its edge
    new: float
    reference_old: float
    reference_new: float
    step: float
    start: dict = dataclasses.field(default_factory=dict)   # .nodeset and stored levels of a settled start

    @property
    def sign(self):
        return -1 if self.check.setup else 1

    def reference_time(self, skew):
        """Threshold crossing of the reference edge at a skew; a positive skew is the safe side of the check."""
        return self.base + max(self.reference_lead, self.lead - self.sign * skew)

    def edge_time(self, skew):
        """Threshold crossing of the constrained edge at a skew."""
        return self.reference_time(skew) + self.sign * skew

    def reference_start(self, skew):
        return self.reference_time(skew) - self.reference_lead

    def reference_end(self, skew):
        return self.reference_start(skew) + self.related_ramp

    def window_end(self, skew):
        return max(self.edge_time(skew) + self.trail, self.reference_end(skew)) + SETTLE

    def window(self, skew, delay=None):
        """Start and end of the judged window at a skew; a switching output is judged from its deadline."""
        edge = self.edge_time(skew)
        end = self.window_end(skew)
        if self.check.kind == "stay":
            return min(edge - self.lead, self.reference_start(skew)), end
        if delay is None:
            raise PlanError(f"{self.check.cell} {self.check.name}: a switching output needs its delay at a large skew")
        origin = edge if self.check.origin == "pin" else self.reference_time(skew)
        return origin + PUSHOUT * delay, end

    def origin_start(self, skew):
        edge = self.edge_time(skew)
        return edge - self.lead if self.check.origin == "pin" else self.reference_start(skew)

    def pairs(self, skew):
        """The constrained pin's PWL at a skew, ending far past the transient like every other source."""
        edge = self.edge_time(skew)
        return self.prefix + [edge - self.lead, self.old, edge + self.trail, self.new, 1.0, self.new]

    def reference_pairs(self, skew):
        start = self.reference_start(skew)
        return self.reference_prefix + [start, self.reference_old, start + self.related_ramp, self.reference_new,
                                        1.0, self.reference_new]


def _pairs_text(values):
    return " ".join(f"{value:.12e}" for value in values)


def frame(setting, planner, check, related_slew, constrained_slew, walk=False):
    """The frame of a point: the cell settled in the check's state with its inputs held from time zero, then the two
    edges. walk, kept for the history report, puts the earlier rule's set-up moves from the all-x start before them."""
    if walk:
        here = planner.start()
        timeline = Timeline(setting, dict(zip(planner.inputs, here.inputs)))
        timeline.walk(planner, here, check.before, lambda moved: SETTLE if moved else QUIET_GAP)
        start = MARGIN
    else:
        timeline = Timeline(setting, dict(zip(planner.inputs, check.before.inputs)))
        start = 0.0
    thresholds = setting.thresholds
    related_ramp = ramp(related_slew, thresholds, check.reference_edge)
    constrained_ramp = ramp(constrained_slew, thresholds, check.pin_edge)

    def share(edge):
        fraction = thresholds.input[edge]
        return fraction if edge == "rise" else 1 - fraction

    def flattened(pin):
        return [float(value) for time, level in timeline.pairs[pin] for value in (time, setting.vdd * float(level))]

    lead = constrained_ramp * share(check.pin_edge)
    volts = lambda edge, after: setting.vdd * float(_level(edge, after))
    sources = [(pin, pairs) for pin, pairs in timeline.sources() if pin not in (check.pin, check.reference)]
    return Frame(check, related_slew, constrained_slew, sources, flattened(check.pin), flattened(check.reference),
                 timeline.time + start, related_ramp * share(check.reference_edge), related_ramp, lead,
                 constrained_ramp - lead, volts(check.pin_edge, False), volts(check.pin_edge, True),
                 volts(check.reference_edge, False), volts(check.reference_edge, True),
                 max_step(min(related_ramp, constrained_ramp)), {} if walk else settled(setting, check.before))


def transient_point(setting, frame_, skew, events=()):
    """The frame at one skew as a point of the transient deck."""
    sources = dict(frame_.sources)
    sources[frame_.check.pin] = _pairs_text(frame_.pairs(skew))
    sources[frame_.check.reference] = _pairs_text(frame_.reference_pairs(skew))
    end = frame_.window_end(skew)
    storage = frame_.start.get("storage", {})
    return {"sources": [(pin, sources[pin]) for pin in setting.inputs],
            "loads": [(out, f"{LOAD:.6e}") for out in setting.outputs], "tstop": f"{end + TAIL:.12e}",
            "tmax": f"{frame_.step:.4e}", "tstep": f"{frame_.step:.4e}",
            "events": [dict(event, storage=storage) for event in events], "step": frame_.step,
            "nodeset": frame_.start.get("nodeset", []), "storage": storage}


# DELAY AT A LARGE SKEW

def delay_point(setting, frame_):
    """The transient at the largest skew, whose output edge sets the deadline of a switching check."""
    check = frame_.check
    origin_pin, origin_edge = ((check.pin, check.pin_edge) if check.origin == "pin"
                               else (check.reference, check.reference_edge))
    end = frame_.window_end(LIMIT)
    event = {"pin": origin_pin, "pin_edge": origin_edge, "output": check.output,
             "output_edge": "rise" if check.rail == "1" else "fall", "start": frame_.origin_start(LIMIT), "end": end}
    return transient_point(setting, frame_, LIMIT, [event])


def delay_request(setting, job, points):
    vectors = [f"v({pin.lower()})" for pin in setting.inputs + setting.outputs]
    deck = deck_for(setting, job, points, vectors)
    measure = arcs.EdgeMeasure(setting.vdd, setting.thresholds, [point["events"] for point in points])
    return deck, measure, code_salt(CODE)


# PASS TESTS

def window_extreme(time, values, start, end, kind):
    """The least (min) or greatest (max) value over [start, end], the ends interpolated."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if not (time[0] <= start < end <= time[-1] * (1 + 1e-12)):
        raise waveform.CrossingError(f"the window {start:.4e} s to {end:.4e} s is not inside the transient, "
                                     f"{time[0]:.4e} s to {time[-1]:.4e} s")
    inside = values[(time > start) & (time < end)]
    ends = np.interp([start, min(end, time[-1])], time, values)
    found = np.concatenate((inside, ends))
    return float(found.min() if kind == "min" else found.max())


def judge(check, vdd, time, output, start, end):
    """(passed, extreme) of one transient: a switching output stays past 50% of VDD from its deadline to the end of
    the window, and an output that must stay keeps within GLITCH of its rail over the whole window."""
    rising = check.rail == "1"
    if check.kind == "switch":
        level = 0.5 * vdd
    elif check.kind == "stay":
        level = (1 - GLITCH) * vdd if rising else GLITCH * vdd
    else:
        raise ValueError(f"unknown kind of check {check.kind!r}")
    extreme = window_extreme(time, output, start, end, "min" if rising else "max")
    return (extreme > level if rising else extreme < level), extreme


def deck_terms(check, vdd):
    """The measure and comparison that the deck's control script uses for the same pass test as judge."""
    rising = check.rail == "1"
    if check.kind == "switch":
        level = 0.5 * vdd
    else:
        level = (1 - GLITCH) * vdd if rising else GLITCH * vdd
    return ("min", "gt", level) if rising else ("max", "lt", level)


# BISECTION DECKS

VOID_REASONS = {
    1: "it fails at the largest skew searched",
    2: "it passes at every skew of the scan, down to the least searched",
    3: "its bracket still passed at both ends after every widening allowed, or left the skews searched",
    4: "its bracket still failed at both ends after every widening allowed, or left the skews searched",
    5: "its seeded bracket passed at the low end and failed at the high end",
    6: "the operating point left a state net on the other side of VDD/2 from the stored value",
}
SKEW_TOLERANCE = 0.01e-12   # between the skew a confirmation should run at and the one read from its raw file
RESULTS = ("voidcode", "hi", "lo", "runs", "insidepass", "outsidepass")   # as the deck prints them
RESULT = re.compile(r"^catra point (\d+)\s*\n" + "".join(rf"{name} = (\S+)\s*\n" for name in RESULTS), re.MULTILINE)


def _number(value):
    return f"{value:.12e}"


def deck_point(setting, frame_, delay=None, seed=None, neighbour=False, index=0):
    """What the constraint deck needs of one point; seed is a (low, high) bracket of skews."""
    check = frame_.check
    extreme, compare, level = deck_terms(check, setting.vdd)
    deadline_delay = 0.0
    if check.kind == "switch":
        if delay is None or not delay > 0:
            raise PlanError(f"{check.cell} {check.name}: a switching check needs a positive delay, not {delay}")
        deadline_delay = PUSHOUT * delay
        if deadline_delay >= SETTLE:
            raise PlanError(f"{check.cell} {check.name}: the deadline {deadline_delay:.3e} s after the edge lies past "
                            f"the judged window of {SETTLE:.3e} s")
    if seed is not None:
        seed = tuple(sorted(float(value) for value in seed))
    return {"pulse": False, "sources": frame_.sources, "prefix": [_number(value) for value in frame_.prefix],
            "slot": len(frame_.prefix), "old": _number(frame_.old), "new": _number(frame_.new),
            "reference": check.reference, "reference_prefix": [_number(value) for value in frame_.reference_prefix],
            "reference_slot": len(frame_.reference_prefix), "reference_old": _number(frame_.reference_old),
            "reference_new": _number(frame_.reference_new), "base": _number(frame_.base),
            "reference_lead": _number(frame_.reference_lead), "related_ramp": _number(frame_.related_ramp),
            "lead": _number(frame_.lead), "trail": _number(frame_.trail), "sign": frame_.sign, "kind": check.kind,
            "origin": check.origin, "deadline_delay": _number(deadline_delay), "settle": _number(SETTLE),
            "tail": _number(TAIL), "step": f"{frame_.step:.4e}", "pin": check.pin, "output": check.output,
            "extreme": extreme, "compare": compare, "level": _number(level), "least": _number(-LIMIT),
            "seed": None if seed is None else [_number(value) for value in seed],
            "neighbour": _number(NEIGHBOUR) if neighbour else None,
            "inside": f"p{index}_inside.raw", "outside": f"p{index}_outside.raw",
            "nodeset": frame_.start.get("nodeset", []), "storage": sorted(frame_.start.get("storage", {}).items()),
            "judge": {"delay": delay, "base": frame_.base, "reference_lead": frame_.reference_lead,
                      "related_ramp": frame_.related_ramp, "lead": frame_.lead, "trail": frame_.trail,
                      "related_slew": frame_.related_slew, "constrained_slew": frame_.constrained_slew,
                      "storage": frame_.start.get("storage", {})}}


@dataclasses.dataclass
class ConstraintMeasure:
    """Reads the results that a constraint deck prints and judges its confirmation runs with Python's own code."""
    vdd: float
    thresholds: object
    check: Check
    points: list                 # the judge part of each deck point
    reasons = VOID_REASONS

    def frame_of(self, point):
        return Frame(self.check, point["related_slew"], point["constrained_slew"], [], [], [], point["base"],
                     point["reference_lead"], point["related_ramp"], point["lead"], point["trail"], 0.0, 0.0, 0.0,
                     0.0, 0.0, {"storage": point.get("storage", {})})

    def confirm(self, plots, frame_, expected, delay):
        """(passed, measured skew, extreme) of a confirmation run read from its raw file."""
        if len(plots) != 1:
            raise ngspice.SimulationError(f"a confirmation run wrote {len(plots)} plots, expected 1")
        plot = plots[0]
        check_storage(plot, frame_.start.get("storage", {}), self.vdd)
        time = plot.time
        check = self.check
        level = lambda edge: self.thresholds.input[edge] * self.vdd
        reference = waveform.crossing(time, plot[f"v({check.reference.lower()})"], level(check.reference_edge),
                                      check.reference_edge, frame_.reference_start(expected),
                                      frame_.reference_end(expected))
        edge = frame_.edge_time(expected)
        crossed = waveform.crossing(time, plot[f"v({check.pin.lower()})"], level(check.pin_edge), check.pin_edge,
                                    edge - frame_.lead, edge + frame_.trail)
        skew = reference - crossed if check.setup else crossed - reference
        start, end = frame_.window(skew, delay)
        passed, extreme = judge(check, self.vdd, time, plot[f"v({check.output.lower()})"], start, end)
        return passed, skew, extreme

    def read_deck(self, folder, log):
        found = {int(match[1]): match for match in RESULT.finditer(log)}
        results = []
        for index, point in enumerate(self.points):
            results.append(self.read_point(folder, index, point, found.get(index)))
        return results

    def read_point(self, folder, index, point, match):
        result = {"related_slew": point["related_slew"], "constrained_slew": point["constrained_slew"],
                  "value": None, "failing": None, "runs": 0, "void": ""}
        if match is None:
            raise ngspice.SimulationError(f"the deck printed no result for point {index}")
        try:
            code, value, failing, runs = int(float(match[2])), float(match[3]), float(match[4]), int(float(match[5]))
            inside, outside = float(match[6]), float(match[7])
        except ValueError:
            raise ngspice.SimulationError(f"the result lines of point {index} are garbled: {match[0]}") from None
        result["runs"] = runs
        if code:
            result["void"] = self.reasons.get(code, f"the deck gave the unknown void code {code}")
            return result

        # CONFIRMATION RUNS
        frame_ = self.frame_of(point)
        verdicts = {}
        for name, expected, script in (("inside", value + CONFIRM, inside), ("outside", value - CONFIRM, outside)):
            path = folder / f"p{index}_{name}.raw"
            if not path.exists():
                raise ngspice.SimulationError(f"{folder / 'deck.sp'} wrote no {path.name} for point {index}")
            try:
                passed, skew, extreme = self.confirm(rawfile.read(path), frame_, expected, point["delay"])
            except (waveform.CrossingError, SettleError) as error:
                result["void"] = f"the {name} confirmation could not be judged: {error}"
                return result
            if abs(skew - expected) > SKEW_TOLERANCE:
                result["void"] = (f"the {name} confirmation ran at a skew of {skew / 1e-12:.3f} ps, not "
                                  f"{expected / 1e-12:.3f} ps")
                return result
            verdicts[name] = passed
            if bool(script) != passed:
                result["void"] = (f"the deck judged the {name} confirmation {'passing' if script else 'failing'} "
                                  f"and Python {'passing' if passed else 'failing'} (extreme {extreme:.4f} V)")
                return result
        if not verdicts["inside"] or verdicts["outside"]:
            result["void"] = (f"the confirmation {CONFIRM / 1e-12:.1f} ps inside "
                              f"{'passed' if verdicts['inside'] else 'failed'} and the one outside "
                              f"{'passed' if verdicts['outside'] else 'failed'}")
            return result
        result["value"], result["failing"] = value, failing
        return result


def bisection_deck(setting, name, job, points):
    """The bisection deck of points that share one settled start; name is the table's, for the errors."""
    vectors = [f"v({pin.lower()})" for pin in setting.inputs + setting.outputs] + storage_vectors(setting)
    for point in points:
        for net, level in point["storage"]:
            if level not in ("0", "1"):
                raise PlanError(f"{setting.cell} {name}: the stored level of {net} is {level!r}, not 0 or 1")
    starts = {tuple(point["nodeset"]) for point in points}
    if len(starts) > 1:
        raise PlanError(f"{setting.cell} {name}: the points of one bisection deck start from {len(starts)} states, "
                        "and its .nodeset holds one")
    text = ngspice.render(
        "constraint.sp", title=f"{setting.cell} {setting.corner} {job}", models=setting.models,
        netlist=setting.netlist.resolve(), temp=setting.temp, options=OPTIONS, supplies=setting.supplies(),
        inputs=setting.inputs, outputs=setting.outputs, ports=setting.ports, cell=setting.cell, vectors=vectors,
        load=f"{LOAD:.6e}", limit=_number(LIMIT), coarse=_number(COARSE), doublings=DOUBLINGS,
        confirm=_number(CONFIRM), resolution=_number(RESOLUTION), points=points,
        nodeset=list(zip(setting.storage_nets, points[0]["nodeset"])), half=_number(setting.vdd / 2))
    raws = [name for point in points for name in (point["inside"], point["outside"])]
    return ngspice.Deck(setting.cell, setting.corner, job, text, raws, setting.netlist, setting.models)


def constraint_request(setting, check, job, points):
    """(deck, measure, salt) of one table's points, all in one deck so that each seeds the next."""
    deck = bisection_deck(setting, check.name, job, points)
    measure = ConstraintMeasure(setting.vdd, setting.thresholds, check, [point["judge"] for point in points])
    return deck, measure, code_salt(CODE)


@dataclasses.dataclass
class TableDeck:
    """The maker of a table's bisection deck; the Driver keeps every point of its request in one deck."""
    setting: object
    check: Check
    deck_points = None

    def __call__(self, job, points):
        return constraint_request(self.setting, self.check, job, points)


# TABLE FLOW

def snake(points):
    """The points by related slew, the constrained slew going up and down in turn, so that each follows a near one."""
    rows = sorted({related for related, _ in points})
    ordered = []
    for number, related in enumerate(rows):
        row = sorted(constrained for other, constrained in points if other == related)
        ordered += [(related, constrained) for constrained in (row if number % 2 == 0 else row[::-1])]
    return ordered


def bisect(setting, planner, check, points, estimate, job):
    """A generator of (job, points, maker) requests that bisects points in one deck; returns ConstraintPoints.

    estimate(related, constrained), when given, seeds each bracket; otherwise the first point starts from a coarse
    scan and every later one from the previous point's result."""
    frames = [frame(setting, planner, check, related, constrained) for related, constrained in points]
    delays = [None] * len(frames)
    if check.kind == "switch":
        found = yield f"{job}-delay", [delay_point(setting, frame_) for frame_ in frames], DelayDeck(setting)
        delays = [events[0]["delay"] for events in found]
    deck_points = []
    for index, (frame_, delay) in enumerate(zip(frames, delays)):
        seed = None
        if estimate is not None:
            centre = estimate(frame_.related_slew, frame_.constrained_slew)
            seed = (centre - ESTIMATE, centre + ESTIMATE)
        deck_points.append(deck_point(setting, frame_, delay, seed, estimate is None and index > 0, index))
    found = yield job, deck_points, TableDeck(setting, check)
    return [ConstraintPoint(related_slew=float(result["related_slew"]),
                            constrained_slew=float(result["constrained_slew"]), value=result["value"],
                            failing=result["failing"], runs=int(result["runs"]) + (check.kind == "switch"),
                            void=result["void"]) for result in found]


@dataclasses.dataclass
class DelayDeck:
    setting: object

    def __call__(self, job, points):
        return delay_request(self.setting, job, points)


def table_refinement(related_slews, constrained_slews, per_round=1):
    """The refinement of one constraint table, which runs grid-line midpoints as well as cell centres.

    Constraint surfaces curve in opposite directions along their two axes, so the errors of the two axes cancel at a
    cell's centre and only the grid-line midpoints show them."""
    return tables.Refinement(related_slews, constrained_slews, ["constraint"], max_points=MAX_POINTS, pct=0.0,
                             floor=SPLIT_BOUND, per_round=per_round, line_pct=0.0, line_floor=PREDICTION_BOUND)


def constraint_flow(setting, planner, check):
    """A generator of (job, points, maker) requests that refines one constraint table, then bisects its held-out
    points directly; returns a ConstraintTable."""
    axis = tables.geometric_axis(LEAST_SLEW, MOST_SLEW, START_POINTS)
    # one new point an axis a round, to the worst miss, so that the point limit goes where the table bends most
    refinement = table_refinement(axis, axis)
    measured, void = [], []
    rounds = 0
    start_error = None

    def estimate_of(grid_slews, grid_constrained, values):
        return lambda related, constrained: tables.bilinear(grid_slews, grid_constrained, values, related, constrained)

    # GRID AND MIDPOINT REFINEMENT
    # every round after the first seeds its brackets from the table as the previous round left it
    estimate = None
    while True:
        wanted = snake(refinement.pending())
        found = yield from bisect(setting, planner, check, wanted, estimate, f"grid{rounds}")
        measured += found
        void = [point for point in found if point.void]
        rounds += 1
        if void:
            break
        refinement.add({(point.related_slew, point.constrained_slew): {"constraint": point.value} for point in found})
        estimate = estimate_of(refinement.slews.copy(), refinement.loads.copy(), refinement.values("constraint"))
        if rounds == 1:
            start_error = max(abs(estimate(point.related_slew, point.constrained_slew) - point.value)
                              for point in found)
        if not refinement.step():
            break

    # HELD-OUT POINTS
    values, heldout = None, None
    if not void:
        values = refinement.values("constraint")
        points = tables.heldout_points(refinement.slews, refinement.loads, lines=True)
        refuse_fit_points(points, refinement.fit_points)
        found = yield from bisect(setting, planner, check, snake(points),
                                  estimate_of(refinement.slews, refinement.loads, values), "heldout")
        measured += found
        void = [point for point in found if point.void]
        if not void:
            direct = {(point.related_slew, point.constrained_slew): {"constraint": point.value} for point in found}
            heldout = tables.heldout_report(refinement.slews, refinement.loads, {"constraint": values}, direct,
                                            pct=0.0, floor=HELDOUT_BOUND, lines=True)["constraint"]
    return ConstraintTable(
        cell=check.cell, pin=check.pin, pin_edge=check.pin_edge, reference=check.reference,
        reference_edge=check.reference_edge, timing_type=check.timing_type, when=check.when, kind=check.kind,
        side=check.side, load=LOAD, related_slews=[float(value) for value in refinement.slews],
        constrained_slews=[float(value) for value in refinement.loads],
        values=None if values is None else values.tolist(), points=measured, heldout=heldout,
        refinement=RefinementSummary(rounds=rounds, fit_points=len(refinement.fit_points),
                                     midpoints=len(refinement.checked), limited=list(refinement.limited)),
        transients=sum(point.runs for point in measured), start_error=start_error, kit_error=None,
        void=[f"void at {point.related_slew / 1e-12:.1f} ps, {point.constrained_slew / 1e-12:.1f} ps: {point.void}"
              for point in void])


def refuse_fit_points(heldout, fit_points):
    """A held-out point must be one that refinement never ran."""
    for point in heldout:
        for fit in fit_points:
            if all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(point, fit)):
                raise ValueError(f"the held-out point {point} was run during refinement")
