import dataclasses
import math

import numpy as np

from . import arcs, constraints, ngspice, tables, waveform
from .constraints import CONFIRM, HELDOUT_BOUND, LIMIT, PUSHOUT, SETTLE, SPLIT_BOUND, TAIL
from .records import WidthHeldout, WidthPoint, WidthTable
from .stimulus import PlanError, Situation, Timeline, check_storage, code_salt, max_step, ramp, settled

CODE = ("widths.py", "constraints.py", "decks/constraint.sp")   # in the cache key of every pulse-width deck

# LIMITS
LEAST_SLEW, MOST_SLEW = constraints.LEAST_SLEW, constraints.MOST_SLEW
START_POINTS = 3             # on the slew axis before refinement
MAX_POINTS = arcs.MAX_POINTS # the one axis of a width table takes as many points as an axis of the delay tables
LEAST_WIDTH = 0.0            # a narrower pulse would not cross its threshold


# WHAT A TABLE MISSES

def table_misses(table: WidthTable, limit=HELDOUT_BOUND):
    """Why a pulse-width table cannot be written: void points, a held-out error above the bound, or a midpoint left
    at the point limit above it; empty when the table is kept."""
    reasons = list(table.void)
    if not reasons:
        reasons = [f"void point at {point.slew / 1e-12:.1f} ps from {point.case}: {point.void}"
                   for point in table.points if point.void]
    if table.values is None or table.heldout is None:
        if not reasons:
            raise ValueError(f"{table.cell} {table.name} has no values and gives no reason")
        return reasons
    worst = max(table.heldout, key=lambda point: point.error, default=None)
    if worst is None:
        raise ValueError(f"{table.cell} {table.name} has no held-out points")
    if worst.error > limit:
        reasons.append(f"held-out error {worst.error / 1e-12:.2f} ps over {limit / 1e-12:.1f} ps at "
                       f"{worst.slew / 1e-12:.1f} ps")
    for point in table.limited:
        if point.error > limit:
            reasons.append(f"midpoint error {point.error / 1e-12:.2f} ps over {limit / 1e-12:.1f} ps at "
                           f"{point.slew / 1e-12:.1f} ps, left at the point limit")
    if table.kit_error is not None and table.kit_error > constraints.KIT_BOUND:
        reasons.append(f"median error {table.kit_error:.1f}% against the kit's table, over "
                       f"{constraints.KIT_BOUND:.0f}%")
    return reasons


def kit_value(index, values, slew):
    """A kit table's value at one slew, linear between the two index entries around it; None outside its index."""
    if index is None:
        return values[0]
    axis = tables._axis(index, "the kit's index_1")
    tolerance = tables.EDGE_TOLERANCE * axis[-1]
    if slew < axis[0] - tolerance or slew > axis[-1] + tolerance:
        return None
    position, fraction = tables._bracket(axis, slew, "related_pin_transition")
    return float(values[position] + (values[position + 1] - values[position]) * fraction)


def kit_widths(table: WidthTable, kit_tables):
    """The kit's width at each of our slews, the greatest where the kit has more than one table of the pin and level;
    None at a slew outside every kit index, and an empty list when the kit has no such table."""
    found = kit_tables.get((table.pin, table.level), [])
    if not found:
        return []
    widths = []
    for slew in table.slews:
        theirs = [value for value in (kit_value(index, values, slew) for index, values in found) if value is not None]
        widths.append(max(theirs) if theirs else None)
    return widths


def kit_error(table: WidthTable, kit_tables):
    """The median error in percent of the table's values against the kit's at our slews; None without values or a
    kit table that covers one of our slews."""
    if table.values is None:
        return None
    errors = [abs(ours - theirs) / theirs * 100 for ours, theirs in zip(table.values, kit_widths(table, kit_tables))
              if theirs is not None]
    return float(np.median(errors)) if errors else None


def kept(table: WidthTable):
    return not table_misses(table)


def worst_heldout(table: WidthTable):
    """The held-out point of a finished table with the largest error."""
    if not table.heldout:
        raise ValueError(f"{table.cell} {table.name} has no held-out points")
    return max(table.heldout, key=lambda point: point.error)


# PULSES TO MEASURE

@dataclasses.dataclass(frozen=True)
class Pulse:
    """One stored case of a pulse width: the pin's pulse from a state before it, judged on one output."""
    cell: str
    pin: str
    level: str                   # high or low during the pulse
    output: str
    rail: str                    # the level the output must reach by its deadline and keep to the end
    origin: str                  # first or second: the pulse edge the deadline is timed from
    before: Situation
    side: str
    kind: str = "switch"

    @property
    def name(self):
        return f"{self.pin}_{self.level}_min_pulse_width"

    @property
    def first_edge(self):
        return "rise" if self.level == "high" else "fall"

    @property
    def second_edge(self):
        return "fall" if self.level == "high" else "rise"


def plan_pulses(cell, planner, predicted):
    """A Pulse for each value that the predicted pulse stores on an output, from the first defined state in which the
    output after the pulse differs from the output before it."""
    pin, during_level = predicted.pin, "1" if predicted.level == "high" else "0"
    idle_level = "0" if during_level == "1" else "1"
    found = {}
    for before in sorted(planner.reachable(), key=lambda state: (state.inputs, state.nets)):
        if dict(zip(planner.inputs, before.inputs))[pin] != idle_level or not planner.defined(before):
            continue
        during = planner.apply(before, pin, during_level)
        after = planner.apply(during, pin, idle_level)
        if not (planner.defined(during) and planner.defined(after)):
            continue
        for output in planner.model.outputs:
            if after.value(output) != before.value(output) and (output, after.value(output)) not in found:
                origin = "first" if during.value(output) == after.value(output) else "second"
                found[(output, after.value(output))] = Pulse(
                    cell, pin, predicted.level, output, after.value(output), origin, before,
                    constraints.before_label(planner.model, before))
    if not found:
        raise PlanError(f"{cell}: no defined state lets a {predicted.level} pulse on {pin} change an output")
    outputs = sorted({output for output, _ in found})
    if len(outputs) > 1:
        raise PlanError(f"{cell}: a {predicted.level} pulse on {pin} stores on more than one output {outputs}")
    return [found[key] for key in sorted(found)]


# POINT FRAMES

@dataclasses.dataclass
class PulseFrame:
    """One slew of one stored case: everything of its transients but the width of the pulse.

    The width runs from the threshold crossing of the first edge to that of the second. A pulse narrower than its ramp
    never reaches the far rail: its two ramps meet below it, and the crossings still lie the width apart."""
    pulse: Pulse
    slew: float
    sources: list                # (pin, PWL text) of every other input
    prefix: list                 # time and value pairs of the pin before its pulse, flattened
    base: float                  # where the first edge starts
    ramp: float                  # rail to rail
    lead: float                  # from the start of the first edge to its crossing
    second_lead: float           # from the start of the second edge to its crossing
    old: float                   # volts of the pin outside and during the pulse
    new: float
    step: float
    start: dict = dataclasses.field(default_factory=dict)   # .nodeset and stored levels of a settled start

    @property
    def first_time(self):
        return self.base + self.lead

    @property
    def swing(self):
        """The least width whose pulse reaches the far rail: its second edge starts as the first one ends."""
        return self.ramp - self.lead + self.second_lead

    def second_start(self, width):
        return self.first_time + width - self.second_lead

    def second_time(self, width):
        return self.first_time + width

    def pulse_end(self, width):
        return self.second_start(width) + self.ramp

    def window_end(self, width):
        return self.pulse_end(width) + SETTLE

    def window(self, width, delay):
        """Start and end of the judged window at a width: from the deadline after the origin edge."""
        if delay is None or not delay > 0:
            raise PlanError(f"{self.pulse.cell} {self.pulse.name}: the pass test needs a positive delay, not {delay}")
        origin = self.first_time if self.pulse.origin == "first" else self.second_time(width)
        return origin + PUSHOUT * delay, self.window_end(width)

    def pulse_pairs(self, width):
        """The four corners of the pulse, time and volts in turn."""
        second = self.second_start(width)
        top = self.base + self.ramp
        if second >= top:
            return [self.base, self.old, top, self.new, second, self.new, second + self.ramp, self.old]
        # the ramps meet at a share of the swing below the far rail
        share = (second - self.base + self.ramp) / (2 * self.ramp)
        peak = self.old + share * (self.new - self.old)
        return [self.base, self.old, self.base + share * self.ramp, peak, second + self.ramp, self.old,
                second + 2 * self.ramp, self.old]

    def pairs(self, width):
        return self.prefix + self.pulse_pairs(width) + [1.0, self.old]


def pulse_frame(setting, planner, pulse, slew):
    """The frame of one slew: the cell settled in the case's state with its inputs held from time zero, then the
    pulse."""
    thresholds = setting.thresholds
    if not math.isclose(thresholds.input["rise"], thresholds.input["fall"]):
        raise PlanError(f"{pulse.cell}: a pulse width needs one input threshold for both edges, not "
                        f"{thresholds.input['rise']} and {thresholds.input['fall']}")
    timeline = Timeline(setting, dict(zip(planner.inputs, pulse.before.inputs)))
    full = ramp(slew, thresholds, pulse.first_edge)
    rising_share = thresholds.input["rise"]
    lead = full * (rising_share if pulse.first_edge == "rise" else 1 - rising_share)
    second_lead = full * (rising_share if pulse.second_edge == "rise" else 1 - rising_share)
    old = setting.vdd * (0.0 if pulse.level == "high" else 1.0)
    prefix = [float(value) for time, level in timeline.pairs[pulse.pin]
              for value in (time, setting.vdd * float(level))]
    sources = [(pin, pairs) for pin, pairs in timeline.sources() if pin != pulse.pin]
    return PulseFrame(pulse, slew, sources, prefix, timeline.time, full, lead, second_lead, old, setting.vdd - old,
                      max_step(full), settled(setting, pulse.before))


def transient_point(setting, frame_, width, events=()):
    """The frame at one width as a point of the transient deck."""
    sources = dict(frame_.sources)
    sources[frame_.pulse.pin] = constraints._pairs_text(frame_.pairs(width))
    end = frame_.window_end(width)
    storage = frame_.start.get("storage", {})
    return {"sources": [(pin, sources[pin]) for pin in setting.inputs],
            "loads": [(out, f"{constraints.LOAD:.6e}") for out in setting.outputs], "tstop": f"{end + TAIL:.12e}",
            "tmax": f"{frame_.step:.4e}", "tstep": f"{frame_.step:.4e}",
            "events": [dict(event, storage=storage) for event in events], "step": frame_.step,
            "nodeset": frame_.start.get("nodeset", []), "storage": storage}


# DELAY OF A WIDE PULSE

def wide(frame_):
    """A width at which the output settles before the second edge starts."""
    return frame_.ramp + SETTLE


def delay_point(setting, frame_):
    """The transient of a wide pulse, whose output edge sets the deadline."""
    pulse = frame_.pulse
    width = wide(frame_)
    if pulse.origin == "first":
        edge, start, end = pulse.first_edge, frame_.base, frame_.second_start(width)
    else:
        edge, start, end = pulse.second_edge, frame_.second_start(width), frame_.window_end(width)
    event = {"pin": pulse.pin, "pin_edge": edge, "output": pulse.output,
             "output_edge": "rise" if pulse.rail == "1" else "fall", "start": start, "end": end}
    return transient_point(setting, frame_, width, [event])


# BISECTION DECKS

def deck_point(setting, frame_, delay, seed=None, neighbour=False, index=0):
    """What the constraint deck needs of one pulse; seed is a (low, high) bracket of widths."""
    pulse = frame_.pulse
    extreme, compare, level = constraints.deck_terms(pulse, setting.vdd)
    if delay is None or not delay > 0:
        raise PlanError(f"{pulse.cell} {pulse.name}: a pulse needs a positive delay, not {delay}")
    if PUSHOUT * delay >= SETTLE:
        raise PlanError(f"{pulse.cell} {pulse.name}: the deadline {PUSHOUT * delay:.3e} s after the edge lies past "
                        f"the judged window of {SETTLE:.3e} s")
    number = constraints._number
    if seed is not None:
        seed = [number(value) for value in sorted(float(value) for value in seed)]
    return {"pulse": True, "sources": frame_.sources, "prefix": [number(value) for value in frame_.prefix],
            "slot": len(frame_.prefix), "old": number(frame_.old), "new": number(frame_.new),
            "base": number(frame_.base), "ramp": number(frame_.ramp), "lead": number(frame_.lead),
            "second_lead": number(frame_.second_lead), "origin": pulse.origin,
            "deadline_delay": number(PUSHOUT * delay), "settle": number(SETTLE), "tail": number(TAIL),
            "step": f"{frame_.step:.4e}", "pin": pulse.pin, "output": pulse.output, "extreme": extreme,
            "compare": compare, "level": number(level), "least": number(LEAST_WIDTH), "seed": seed,
            "neighbour": number(constraints.NEIGHBOUR) if neighbour else None,
            "inside": f"p{index}_inside.raw", "outside": f"p{index}_outside.raw",
            "nodeset": frame_.start.get("nodeset", []), "storage": sorted(frame_.start.get("storage", {}).items()),
            "judge": {"delay": delay, "slew": frame_.slew, "related_slew": frame_.slew,
                      "constrained_slew": frame_.slew, "base": frame_.base, "ramp": frame_.ramp,
                      "lead": frame_.lead, "second_lead": frame_.second_lead,
                      "storage": frame_.start.get("storage", {})}}


@dataclasses.dataclass
class WidthMeasure(constraints.ConstraintMeasure):
    """Reads a pulse-width deck's results and judges its confirmation runs with Python's own code."""
    reasons = {
        1: "it fails at the widest pulse searched",
        2: "it passes at every width of the scan, down to the least searched",
        3: "its bracket still passed at both ends after every widening allowed, or left the widths searched",
        4: "its bracket still failed at both ends after every widening allowed, or left the widths searched",
        5: "its seeded bracket passed at the low end and failed at the high end",
        6: constraints.VOID_REASONS[6],
    }

    def frame_of(self, point):
        return PulseFrame(self.check, point["slew"], [], [], point["base"], point["ramp"], point["lead"],
                          point["second_lead"], 0.0, 0.0, 0.0, {"storage": point.get("storage", {})})

    def confirm(self, plots, frame_, expected, delay):
        """(passed, measured width, extreme) of a confirmation run read from its raw file."""
        if len(plots) != 1:
            raise ngspice.SimulationError(f"a confirmation run wrote {len(plots)} plots, expected 1")
        plot = plots[0]
        check_storage(plot, frame_.start.get("storage", {}), self.vdd)
        time = plot.time
        pulse = self.check
        source = plot[f"v({pulse.pin.lower()})"]
        level = self.thresholds.input["rise"] * self.vdd
        first = waveform.crossing(time, source, level, pulse.first_edge, frame_.base, frame_.base + frame_.ramp)
        second = waveform.crossing(time, source, level, pulse.second_edge, first, frame_.pulse_end(expected))
        width = second - first
        start, end = frame_.window(width, delay)
        passed, extreme = constraints.judge(pulse, self.vdd, time, plot[f"v({pulse.output.lower()})"], start, end)
        return passed, width, extreme


def width_request(setting, pulse, job, points):
    """(deck, measure, salt) of one case's points, all in one deck so that each seeds the next."""
    deck = constraints.bisection_deck(setting, pulse.name, job, points)
    measure = WidthMeasure(setting.vdd, setting.thresholds, pulse, [point["judge"] for point in points])
    return deck, measure, code_salt(CODE)


@dataclasses.dataclass
class WidthDeck:
    """The maker of one case's bisection deck; the Driver keeps every point of its request in one deck."""
    setting: object
    pulse: Pulse
    deck_points = None

    def __call__(self, job, points):
        return width_request(self.setting, self.pulse, job, points)


def bisect(setting, planner, pulse, slews, estimate, job):
    """A generator of (job, points, maker) requests that bisects one case at several slews in one deck; returns
    WidthPoints. estimate(slew), the case's own width so far, when given, seeds each bracket; otherwise the first slew
    starts from a coarse scan and every later one from the previous slew's result."""
    frames = [pulse_frame(setting, planner, pulse, slew) for slew in slews]
    found = yield f"{job}-delay", [delay_point(setting, frame_) for frame_ in frames], constraints.DelayDeck(setting)
    delays = [events[0]["delay"] for events in found]
    points = []
    for index, (frame_, delay) in enumerate(zip(frames, delays)):
        seed = None
        if estimate is not None:
            centre = estimate(frame_.slew)
            seed = (centre - constraints.ESTIMATE, centre + constraints.ESTIMATE)
        points.append(deck_point(setting, frame_, delay, seed, estimate is None and index > 0, index))
    found = yield job, points, WidthDeck(setting, pulse)
    return [WidthPoint(slew=float(result["related_slew"]), case=pulse.side, value=result["value"],
                       failing=result["failing"], runs=int(result["runs"]) + 1, void=result["void"],
                       swing=frame_.swing)
            for result, frame_ in zip(found, frames)]


# TABLE FLOW

def interpolate(slews, values, slew):
    """The table's value at a slew, linear between its neighbours; a slew outside the table is an error."""
    slews = np.asarray(slews, float)
    if not slews[0] <= slew <= slews[-1]:
        raise ValueError(f"the slew {slew:.4e} s lies outside the table, {slews[0]:.4e} s to {slews[-1]:.4e} s")
    return float(np.interp(slew, slews, np.asarray(values, float)))


def greatest(found, slews):
    """At each slew, the greatest width over the cases, and never less than the pulse that reaches the far rail;
    None where any case is void."""
    values = []
    for slew in slews:
        here = [point for point in found if math.isclose(point.slew, slew, rel_tol=1e-9)]
        if not here or any(point.value is None for point in here):
            return None
        values.append(max(max(point.value, point.swing) for point in here))
    return values


def heldout_slews(slews):
    """One third along the first, a middle and the last interval, as the constraint tables take them."""
    return tables._third_points(np.asarray(slews, float))


def width_flow(setting, planner, pulses):
    """A generator of requests that refines one pulse-width table over its cases, then bisects its held-out slews;
    returns a WidthTable."""
    first = pulses[0]
    grid = {}                    # slew to the greatest width over the cases
    midpoints = {}               # interval (low, high) to the greatest width at its centre
    measured, void, limited = [], [], []
    rounds = 0

    def measure(slews, job, seeded=True):
        found = []
        for pulse in pulses:
            guess = case_estimate(pulse) if seeded else None
            found += yield from bisect(setting, planner, pulse, slews, guess, f"{job}-{pulse.output}{pulse.rail}")
        return found

    def case_estimate(pulse):
        # each case is seeded from its own widths, because the table holds only the greatest case
        known = sorted((point.slew, point.value) for point in measured if point.case == pulse.side)
        return lambda slew: interpolate([slew for slew, _ in known], [value for _, value in known], slew)

    # START GRID
    wanted = [float(slew) for slew in tables.geometric_axis(LEAST_SLEW, MOST_SLEW, START_POINTS)]
    found = yield from measure(wanted, "grid0", seeded=False)
    measured += found
    rounds += 1
    void = [point for point in found if point.void]
    if not void:
        grid.update(zip(wanted, greatest(found, wanted)))

    # MIDPOINT REFINEMENT
    # an interval whose centre misses the straight line by more than the split bound is split there, the worst first
    while not void:
        slews = sorted(grid)
        intervals = [interval for interval in zip(slews, slews[1:]) if interval not in midpoints]
        if intervals:
            centres = [(low + high) / 2 for low, high in intervals]
            found = yield from measure(centres, f"grid{rounds}")
            measured += found
            rounds += 1
            void = [point for point in found if point.void]
            if void:
                break
            midpoints.update(zip(intervals, greatest(found, centres)))
        errors = {interval: abs(midpoints[interval] - (grid[interval[0]] + grid[interval[1]]) / 2)
                  for interval in zip(slews, slews[1:])}
        over = sorted((interval for interval, error in errors.items() if error > SPLIT_BOUND),
                      key=lambda interval: -errors[interval])
        room = MAX_POINTS - len(grid)
        if not over or not room:
            limited = [WidthHeldout((low + high) / 2, (grid[low] + grid[high]) / 2, midpoints[(low, high)],
                                    errors[(low, high)]) for low, high in over]
            break
        for low, high in over[:room]:
            grid[(low + high) / 2] = midpoints.pop((low, high))

    # HELD-OUT SLEWS
    slews = sorted(grid)
    values, heldout = None, None
    if not void:
        values = [grid[slew] for slew in slews]
        targets = heldout_slews(slews)
        run = slews + [(low + high) / 2 for low, high in midpoints]
        for slew in targets:
            if any(math.isclose(slew, other, rel_tol=1e-9) for other in run):
                raise ValueError(f"the held-out slew {slew:.4e} s was run during refinement")
        found = yield from measure(targets, "heldout")
        measured += found
        void = [point for point in found if point.void]
        if not void:
            heldout = []
            for slew, direct in zip(targets, greatest(found, targets)):
                table = interpolate(slews, values, slew)
                heldout.append(WidthHeldout(slew, table, direct, abs(table - direct)))
    scalar = values is not None and max(values) - min(values) <= HELDOUT_BOUND
    return WidthTable(
        cell=first.cell, pin=first.pin, level=first.level, output=first.output,
        cases=[pulse.side for pulse in pulses], slews=slews, values=values, scalar=scalar, points=measured,
        heldout=heldout, limited=limited, rounds=rounds, transients=sum(point.runs for point in measured),
        void=[f"void at {point.slew / 1e-12:.1f} ps from {point.case}: {point.void}" for point in void],
        kit_error=None)
