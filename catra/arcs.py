import dataclasses
import math

import numpy as np

from . import ngspice, tables, waveform
from .records import ArcTables, MaxCapacitance, RefinementSummary, ScanRecord, ScanRow
from .stimulus import QUIET_GAP, Timeline, check_storage, code_salt, deck_for, max_step, ramp, settled_edge

SLEW_POINTS = 7
LOAD_POINTS = 7
LEAST_SLEW = 10e-12
LEAST_LOAD = 0.5e-15
MAX_POINTS = 12
REFINE_PCT, REFINE_FLOOR = 3.0, 1e-12
HELDOUT_PCT, HELDOUT_FLOOR = 5.0, 2e-12
CONVERGENCE_LIMIT = 0.2e-12
SETTLED = 0.02               # share of the supply within which an output counts as settled on its rail


# ARC LIST

@dataclasses.dataclass
class Arc:
    cell: str
    pin: str
    output: str
    timing_type: str
    timing_sense: str
    edges: dict                  # output edge -> list of input edges that can cause it
    data: str = None             # the input whose value an edge-sensitive path passes on

    @property
    def name(self):
        return f"{self.pin}_{self.output}"


def arcs_from_declared(cell, paths):
    """The delay arcs of a cell from the kit's specify paths."""
    found = []
    for path in paths:
        if path.edge:
            timing_type = {"posedge": "rising_edge", "negedge": "falling_edge"}[path.edge]
            pin_edge = "rise" if path.edge == "posedge" else "fall"
            found.append(Arc(cell, path.source, path.target, timing_type, "non_unate",
                             {"rise": [pin_edge], "fall": [pin_edge]}, path.data))
        elif path.sense == "positive":
            found.append(Arc(cell, path.source, path.target, "combinational", "positive_unate",
                             {"rise": ["rise"], "fall": ["fall"]}))
        elif path.sense == "negative":
            found.append(Arc(cell, path.source, path.target, "combinational", "negative_unate",
                             {"rise": ["fall"], "fall": ["rise"]}))
        else:
            found.append(Arc(cell, path.source, path.target, "combinational", "non_unate",
                             {"rise": ["rise", "fall"], "fall": ["rise", "fall"]}))
    return found


def settle_time(load, scale):
    """Time an output needs to reach its rail after its input edge ends."""
    return 0.5e-9 + scale * load


def build_points(setting, planner, sides, slew, load, scale, transition=math.inf):
    """One transient for each side state: the cell settled in the side's state with its inputs held from time zero,
    then the measured edge; the maximum step from the input ramp and the least output transition expected."""
    points = []
    for side in sides:
        edge_ramp = ramp(slew, setting.thresholds, side.pin_edge)
        points.append(settled_edge(setting, side.before, side.pin, "1" if side.pin_edge == "rise" else "0", edge_ramp,
                                   settle_time(load, scale), load, max_step(edge_ramp, transition),
                                   {"pin_edge": side.pin_edge, "output": side.output,
                                    "output_edge": side.output_edge}))
    return points


def walked_point(setting, planner, sides, slew, load, scale, transition=math.inf):
    """The transient of the earlier rule, kept for the history report: the set-up moves from the all-x start and the
    measured edge of each side state in turn, in one transient."""
    here = planner.start()
    timeline = Timeline(setting, dict(zip(planner.inputs, here.inputs)))
    events = []
    for side in sides:
        here = timeline.walk(planner, here, side.before,
                             lambda moved: settle_time(load, scale) if moved else QUIET_GAP)
        edge_ramp = ramp(slew, setting.thresholds, side.pin_edge)
        new = "1" if side.pin_edge == "rise" else "0"
        timeline.move(side.pin, new, edge_ramp)
        end = timeline.time + edge_ramp + settle_time(load, scale)
        events.append({"pin": side.pin, "pin_edge": side.pin_edge, "output": side.output,
                       "output_edge": side.output_edge, "start": timeline.time, "end": end, "storage": {}})
        timeline.time = end
        here = planner.apply(here, side.pin, new)
    shortest = min(ramp(slew, setting.thresholds, side.pin_edge) for side in sides)
    return timeline.point(load, max_step(shortest, transition), events)


def side_major(positions, sides, make):
    """Points for every side at every position, side by side, so that a deck holds long runs of one start state;
    and a function that turns their results back into one list of events for each position."""
    points = [point for side in sides for position in positions for point in make(side, position)]

    def regroup(found):
        return [[found[number * len(positions) + index][0] for number in range(len(sides))]
                for index in range(len(positions))]
    return points, regroup


def at_step(point, step):
    """The same transient at another maximum step."""
    return dict(point, tmax=f"{step:.4e}", tstep=f"{step:.4e}", step=step)


def halved(point):
    return at_step(point, point["step"] / 2)


# MEASUREMENT

@dataclasses.dataclass
class EdgeMeasure:
    """Delay and transition of every measured edge of a point; a class, so that worker processes can take it."""
    vdd: float
    thresholds: dict
    events: list                 # per point, the list of its events

    def __call__(self, index, plots):
        if len(plots) != 1:
            raise ngspice.SimulationError(f"point {index} wrote {len(plots)} plots, expected 1")
        plot = plots[0]
        time = plot.time
        found = []
        for event in self.events[index]:
            check_storage(plot, event.get("storage", {}), self.vdd)
            found.append(measure_event(time, plot[f"v({event['pin'].lower()})"], plot[f"v({event['output'].lower()})"],
                                       event, self.vdd, self.thresholds))
        return found


def measure_event(time, source, output, event, vdd, thresholds):
    """Delay and output transition of one measured edge, after checking the output starts and ends on its rails."""
    start, end = event["start"], event["end"]
    out_edge, pin_edge = event["output_edge"], event["pin_edge"]
    old, new = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
    if end > time[-1] * (1 + 1e-9):
        raise waveform.CrossingError(f"the transient stops at {time[-1]:.4e} s, before the window of "
                                     f"{event['pin']} {pin_edge} ends at {end:.4e} s")
    before = float(np.interp(start, time, output))
    after = float(np.interp(end, time, output))
    if abs(before - old) > SETTLED * vdd:
        raise waveform.CrossingError(f"{event['output']} is at {before:.3f} V, not on its {old:.2f} V rail, "
                                     f"when {event['pin']} starts to {pin_edge} at {start:.4e} s")
    if abs(after - new) > SETTLED * vdd:
        raise waveform.CrossingError(f"{event['output']} is at {after:.3f} V, not settled on its {new:.2f} V rail, "
                                     f"at {end:.4e} s after {event['pin']} {pin_edge}")
    reference = waveform.crossing(time, source, thresholds.input[pin_edge] * vdd, pin_edge, after=start, before=end)
    arrival = waveform.crossing(time, output, thresholds.output[out_edge] * vdd, out_edge, after=start, before=end)
    low, high = thresholds.slew[out_edge]
    slew = waveform.transition(time, output, low * vdd, high * vdd, out_edge, after=start, before=end)
    return {"output_edge": out_edge, "delay": arrival - reference, "transition": slew / thresholds.derate}


def edge_request(setting, job, points):
    vectors = [f"v({pin.lower()})" for pin in setting.inputs + setting.outputs]
    deck = deck_for(setting, job, points, vectors)
    measure = EdgeMeasure(setting.vdd, setting.thresholds, [point["events"] for point in points])
    return deck, measure, code_salt()


def table_values(found):
    """The four table entries of one point from its measured events."""
    values = {}
    for event in found:
        edge = event["output_edge"]
        values[f"cell_{edge}"] = event["delay"]
        values[f"{edge}_transition"] = event["transition"]
    return values


# CHARACTERISATION OF ONE ARC

@dataclasses.dataclass
class Scan:
    """The side states of an arc measured at the grid's corners, and how the timing groups split them."""
    arc: Arc
    slews: list
    loads: list
    corners: list                # (slew, load) of each delay in a row
    rows: list                   # a ScanRow for every side state
    groups: list                 # (when or None, {output edge: chosen SideState})
    transitions: dict            # SideState -> its output transition at each corner

    def transition(self, pair, slew, load):
        """The least output transition of the pair's edges at (slew, load), bilinear between the grid corners."""
        (slow, fast), (light, heavy) = (self.slews[0], self.slews[-1]), (self.loads[0], self.loads[-1])
        across = min(max((slew - slow) / (fast - slow), 0.0), 1.0)
        up = min(max((load - light) / (heavy - light), 0.0), 1.0)
        weights = [(1 - across) * (1 - up), (1 - across) * up, across * (1 - up), across * up]
        return min(sum(weight * value for weight, value in zip(weights, self.transitions[side])) for side in pair)

    def record(self, when):
        """The scan as the timing group of when reports it: its own side states only."""
        rows = [row for row in self.rows if when is None or row.when == when]
        return ScanRecord([tuple(corner) for corner in self.corners], rows)


def grid_corners(slews, loads):
    """The four corners of a grid, in the order fastest slew first and least load first."""
    return [(float(slew), float(load)) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


def all_sides(planner, arc):
    sides = {edge: [side for pin_edge in arc.edges[edge]
                    for side in planner.side_states(arc.pin, pin_edge, arc.output, edge)] for edge in ("rise", "fall")}
    for edge, found in sides.items():
        if not found:
            raise ValueError(f"{arc.cell} {arc.name}: no side state lets {arc.pin} move {arc.output} to {edge}")
    return sides


def recorded_pair(planner, declared, group):
    """(arc, side states) of a measured timing group, found again by its pin, output and side-state labels; a group
    that no declared arc or side state matches is an error."""
    arc = next((item for item in declared if (item.pin, item.output) == (group.pin, group.output)), None)
    if arc is None:
        raise ValueError(f"{group.cell} has no declared arc {group.pin} to {group.output}")
    sides = all_sides(planner, arc)
    labels = {edge: {side.label(planner.model): side for side in found} for edge, found in sides.items()}
    try:
        return arc, tuple(labels[edge][label] for edge, label in group.sides.items())
    except KeyError as missing:
        raise ValueError(f"{group.cell} {group.pin} to {group.output}: no side state {missing}") from None


def slowest(candidates, delays):
    """The side state whose delay is the largest at most corners, then the largest in sum."""
    def rank(side):
        values = delays[side]
        wins = sum(value >= max(delays[other][corner] for other in candidates)
                   for corner, value in enumerate(values))
        return wins, sum(values)
    return max(candidates, key=rank)


def spread_exceeds(values_by_side, pct, floor):
    """True where, at some corner, the side states' values differ by more than the bound of the greatest."""
    columns = zip(*values_by_side)
    return any(max(column) - min(column) > tables.bound(max(column), pct, floor) for column in columns)


def group_sides(model, sides, delays, transitions, pct=HELDOUT_PCT, floor=HELDOUT_FLOOR):
    """(when, {edge: side}) groups: one when the side states' delays and their output transitions both agree within
    the bound at every corner, else one per when condition."""
    split = any(spread_exceeds([measured[side] for side in found], pct, floor)
                for measured in (delays, transitions) for found in sides.values())
    if not split:
        return [(None, {edge: slowest(found, delays) for edge, found in sides.items()})]
    conditions = sorted({side.when(model) for found in sides.values() for side in found})
    groups = []
    for when in conditions:
        chosen = {}
        for edge, found in sides.items():
            matching = [side for side in found if side.when(model) == when]
            if matching:
                chosen[edge] = slowest(matching, delays)
        groups.append((when, chosen))
    return groups


def scan_flow(setting, planner, arc, max_capacitance, scale, max_slew):
    """A generator of (job, points) requests that measures every side state at the grid's corners; returns a Scan."""
    sides = all_sides(planner, arc)
    slews = tables.geometric_axis(LEAST_SLEW, max_slew, SLEW_POINTS)
    loads = tables.geometric_axis(LEAST_LOAD, max_capacitance, LOAD_POINTS)
    corners = grid_corners(slews, loads)
    every = sides["rise"] + sides["fall"]

    # SIDE STATES AT THE CORNERS
    # no output transition is known yet, so the step follows the input ramp alone
    points, regroup = side_major(corners, every, lambda side, corner: build_points(setting, planner, (side,),
                                                                                   *corner, scale))
    found = yield "scan", points
    measured = regroup(found)

    delays, transitions = {}, {}
    for number, side in enumerate(every):
        events = [measured[index][number] for index in range(len(corners))]
        delays[side] = [event["delay"] for event in events]
        transitions[side] = [event["transition"] for event in events]
    model = planner.model
    rows = [ScanRow(edge, side.label(model), side.when(model), delays[side], transitions[side])
            for edge, found in sides.items() for side in found]

    groups = group_sides(model, sides, delays, transitions)
    return Scan(arc, [float(slew) for slew in slews], [float(load) for load in loads], corners, rows, groups,
                transitions)


def step_changes(pair, corners, normal, halved, model):
    """How far halving the maximum step moved each delay and transition, by corner and side state."""
    changes = {}
    for (slew, load), events, halves in zip(corners, normal, halved):
        for side, one, two in zip(pair, events, halves):
            for quantity in ("delay", "transition"):
                where = f"{slew / 1e-12:.1f} ps, {load / 1e-15:.2f} fF, {side.label(model)}"
                changes[f"{one['output_edge']} {quantity} at {where}"] = abs(one[quantity] - two[quantity])
    return changes


def table_flow(setting, planner, scan, when, chosen, scale):
    """A generator of (job, points) requests that refines and checks one timing group's tables; returns ArcTables."""
    order = [edge for edge in ("rise", "fall") if edge in chosen]
    names = [name for edge in order for name in (f"cell_{edge}", f"{edge}_transition")]
    pair = tuple(chosen[edge] for edge in order)
    refinement = tables.Refinement(scan.slews, scan.loads, names, max_points=MAX_POINTS, pct=REFINE_PCT,
                                   floor=REFINE_FLOOR)

    def points_at(positions, change=lambda point: point):
        """Points of every side of the pair at every (slew, load), and the function that regroups their events."""
        return side_major(positions, pair, lambda side, position: [
            change(point) for point in build_points(setting, planner, (side,), *position, scale,
                                                    scan.transition(pair, *position))])

    # GRID AND MIDPOINT REFINEMENT, WITH THE STEP HALVED AT THE FOUR GRID CORNERS
    corners = grid_corners(scan.slews, scan.loads)
    rounds = 0
    while True:
        wanted = refinement.pending()
        points, regroup = points_at(wanted)
        count = len(points)
        if rounds == 0:
            extra, regroup_halved = points_at(corners, halved)
            points += extra
        found = yield f"grid{rounds}", points
        measured = dict(zip(wanted, regroup(found[:count])))
        if rounds == 0:
            convergence = step_changes(pair, corners, [measured[corner] for corner in corners],
                                       regroup_halved(found[count:]), planner.model)
        refinement.add({point: table_values(events) for point, events in measured.items()})
        rounds += 1
        if not refinement.step():
            break

    # HELD-OUT POINTS
    heldout = tables.heldout_points(refinement.slews, refinement.loads)
    points, regroup = points_at(heldout)
    found = yield "heldout", points
    direct = {point: table_values(events) for point, events in zip(heldout, regroup(found))}
    grids = {name: refinement.values(name) for name in names}
    report = tables.heldout_report(refinement.slews, refinement.loads, grids, direct, pct=HELDOUT_PCT,
                                   floor=HELDOUT_FLOOR)
    arc = scan.arc
    return ArcTables(
        cell=arc.cell, pin=arc.pin, output=arc.output, timing_type=arc.timing_type, timing_sense=arc.timing_sense,
        data=arc.data, when=when, sides={edge: side.label(planner.model) for edge, side in chosen.items()},
        scan=scan.record(when), slews=[float(x) for x in refinement.slews], loads=[float(x) for x in refinement.loads],
        values={name: grids[name].tolist() for name in names}, heldout=report, convergence=convergence,
        refinement=RefinementSummary(rounds=rounds, fit_points=len(refinement.fit_points),
                                     midpoints=len(refinement.checked), limited=list(refinement.limited)))


def convergence_ok(convergence, limit=CONVERGENCE_LIMIT):
    """(ok, worst key, worst change) over the step-halving comparisons."""
    if not convergence:
        raise ValueError("no step-halving comparison was made")
    worst = max(convergence, key=convergence.get)
    return convergence[worst] < limit, worst, convergence[worst]


# MAXIMUM CAPACITANCE

FIRST_LOADS = (20e-15, 60e-15, 180e-15, 540e-15)
SWEEP_SCALE = 25e-9 / 1e-12  # settle time per farad before the drive of the output is known
MAX_CAP_ROUNDS = 6
MAX_CAP_TOLERANCE = 0.002


def next_load(loads, slews, target):
    """The load at which the output slew reaches target, by a line through the measurements either side of it."""
    order = np.argsort(loads)
    loads, slews = np.asarray(loads, float)[order], np.asarray(slews, float)[order]
    if not np.all(np.diff(slews) > 0):
        raise ValueError(f"output slew does not grow with load: {slews.tolist()} at {loads.tolist()}")
    if loads.size < 2:
        raise ValueError("a line through the slews needs two loads")
    above = np.flatnonzero(slews >= target)
    if not above.size:
        low = loads.size - 2
    else:
        low = max(above[0] - 1, 0)
    high = low + 1
    slope = (slews[high] - slews[low]) / (loads[high] - loads[low])
    return float(loads[low] + (target - slews[low]) / slope)


def max_capacitance_flow(setting, planner, arcs, max_slew, max_transition):
    """A generator of (job, points) requests; returns the load at which the slowest output edge reaches max_transition."""
    every = []
    for arc in arcs:
        sides = all_sides(planner, arc)
        every += [side for side in sides["rise"] + sides["fall"] if side not in every]

    def largest_slew(found):
        return max(event["transition"] for events in found for event in events)

    loads, slews = [], []
    points = [point for load in FIRST_LOADS
              for point in build_points(setting, planner, every, max_slew, load, SWEEP_SCALE)]
    found = yield "maxcap0", points
    for number, load in enumerate(FIRST_LOADS):
        loads.append(load)
        slews.append(largest_slew(found[number * len(every):(number + 1) * len(every)]))

    for round_number in range(1, MAX_CAP_ROUNDS + 1):
        load = next_load(loads, slews, max_transition)
        if load <= 0:
            raise ValueError(f"no positive load reaches {max_transition:.3e} s: slews {slews} at {loads}")
        found = yield f"maxcap{round_number}", build_points(setting, planner, every, max_slew, load, SWEEP_SCALE)
        loads.append(load)
        slews.append(largest_slew(found))
        if abs(slews[-1] / max_transition - 1) <= MAX_CAP_TOLERANCE:
            return MaxCapacitance(max_capacitance=load, slew=slews[-1], loads=loads, slews=slews)
    raise ValueError(f"max_capacitance did not converge in {MAX_CAP_ROUNDS} rounds: slews {slews} at loads {loads}")
