import dataclasses
import hashlib
from collections import deque
from pathlib import Path

import numpy as np

from . import ngspice
from .arcs import LEAST_LOAD
from .functions import explore, initialise, initialising_sequence
from .records import RunOrigin
from .stimulus import QUICK_RAMP, START, Timeline, code_salt, deck_for

SEGMENT = 80                 # changes a transient; the six cells then take eleven, the flip-flops two and five
GAP = 2e-9                   # from one input change to the next
STEP = 20e-12                # maximum time step, checked by a run of each cell's first segment at half of it
LOAD = LEAST_LOAD            # on every output, the smallest load of the delay grid
HIGH, LOW = 0.9, 0.1         # of VDD, for a sample to read 1 or 0
LEAD = QUICK_RAMP            # a sample's lead on the change that follows it


class PlaybackError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Mismatch:
    """A sampled net that does not read the switch model's value; an expected "x" is always a mismatch."""
    segment: int
    step: int                # 0 after the initialising sequence, k after the segment's k-th change
    net: str
    expected: str            # "0", "1" or "x"
    volts: float


@dataclasses.dataclass(frozen=True)
class Difference:
    """A sample that reads otherwise when the segment runs again at half the step."""
    segment: int
    step: int
    net: str
    volts: float             # at the playback step
    halved: float            # at half of it


@dataclasses.dataclass(frozen=True)
class PlaybackResult:
    cell: str
    corner: str
    segment: int             # most changes in one transient
    segments: int            # transients of the covering walk
    changes: int             # single-input changes after the initialising sequences, in all
    reachable: int           # (class of a reachable stable state, input that toggles) pairs
    made: int                # of those, the ones the segments make
    initialising: int        # vectors of the initialising sequence
    gap: float
    step: float              # maximum time step of every segment
    load: float              # on every output
    nets: list[str]          # sampled after the initialising sequence and after every change: outputs, then state nets
    mismatches: list[Mismatch]
    halved_step: float       # of the first segment's second run
    differences: list[Difference]
    core_seconds: float      # CPU time of the ngspice processes of every deck, the halved run included
    origin: RunOrigin        # the run that simulated the decks; this one when any deck was simulated afresh
    cached: bool             # every deck read from the cache

    @property
    def passed(self):
        return not self.mismatches and not self.differences and self.made == self.reachable


# COVERING WALK

def state_class(model, values):
    """The values of the inputs and then of the state nets; stack nodes are left out, because no sample reads them."""
    return tuple(values[net] for net in list(model.inputs) + list(model.state_nets))


@dataclasses.dataclass
class StateGraph:
    """The stable states reached from the initialised state, which is state 0, and the input changes between them."""
    inputs: list
    classes: list            # by state, its state_class
    following: dict          # (state, input) -> the state after that input toggles

    def reachable(self):
        """Every (class of a stable state, input that toggles) that the states offer."""
        return {(self.classes[state], pin) for state, pin in self.following}

    def nearest(self, here, made):
        """The inputs to toggle from here up to and including the nearest change not in made, or None if none is
        reached; of equally near changes, the first in input order, step by step."""
        paths = {here: []}
        queue = deque([here])
        while queue:
            state = queue.popleft()
            for pin in self.inputs:
                if (self.classes[state], pin) not in made:
                    return paths[state] + [pin]
            for pin in self.inputs:
                there = self.following[state, pin]
                if there not in paths:
                    paths[there] = paths[state] + [pin]
                    queue.append(there)
        return None


def state_graph(model):
    """The model's StateGraph; each input change of each reachable stable state is settled once."""
    inputs = list(model.inputs)
    classes, numbers = [], {}

    def number(values):
        key = tuple(sorted(values.items()))
        if key not in numbers:
            numbers[key] = len(classes)
            classes.append(state_class(model, values))
        return numbers[key]

    start = initialise(model)
    number(start)
    following = {}
    for before, vector, after in explore(model, start):
        (pin,) = [pin for pin, bit in zip(inputs, vector) if bit != before[pin]]
        following[number(before), pin] = number(after)
    return StateGraph(inputs, classes, following)


def covering_walk(graph, segment=SEGMENT):
    """The inputs toggled in each segment. Every segment starts at the initialised state and goes to the nearest
    change not yet made, again and again, until it holds segment changes or none is left within its reach."""
    if segment < 1:
        raise PlaybackError(f"a segment of {segment} changes makes no change")
    reachable = graph.reachable()
    made, segments = set(), []
    while len(made) < len(reachable):
        here, pins, earlier = 0, [], len(made)
        while len(pins) < segment:
            path = graph.nearest(here, made)
            if path is None:
                break
            for pin in path[:segment - len(pins)]:
                made.add((graph.classes[here], pin))
                here = graph.following[here, pin]
                pins.append(pin)
        if not pins:
            raise PlaybackError(f"{len(reachable) - len(made)} changes of the state graph are out of reach of the "
                                f"initialised state")
        if len(made) == earlier:
            raise PlaybackError(f"the nearest change not yet made is more than {segment} changes from the "
                                f"initialised state")
        segments.append(pins)
    return segments


def segment_vectors(inputs, pins):
    """The initialising sequence, then the input vector after each toggle of pins."""
    vectors = initialising_sequence(list(inputs))
    for pin in pins:
        vectors.append(dict(vectors[-1], **{pin: "1" if vectors[-1][pin] == "0" else "0"}))
    return vectors


def sampled_nets(model):
    return list(model.outputs) + [net for net in model.state_nets if net not in model.outputs]


def vector_name(net, setting):
    """The ngspice vector of a cell net: a port by its top-level node, an inner net inside the instance xdut."""
    if net in setting.ports:
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


def expectations(model, vectors, first, nets):
    """The switch model's values of nets after each vector from index first on, settled from the all-x start, and
    the changes (state_class before, input that toggles) that the vectors after first make."""
    values = model.initial()
    found, made = [], set()
    for index, vector in enumerate(vectors):
        if index > first:
            (pin,) = [pin for pin in vector if vector[pin] != vectors[index - 1][pin]]
            made.add((state_class(model, values), pin))
        values = model.settle(values, vector)
        if index >= first:
            found.append({net: values[net] for net in nets})
    return found, made


# COMPARISON

def reading(volts, vdd):
    """The value a sample reads: 1 above HIGH of vdd, 0 below LOW of vdd, None between."""
    if volts > HIGH * vdd:
        return "1"
    if volts < LOW * vdd:
        return "0"
    return None


def compare(expected, samples, vdd, segment=0):
    """Mismatches between expected values, one mapping per step, and samples, a list of volts per net."""
    mismatches = []
    for net, volts in samples.items():
        if len(volts) != len(expected):
            raise PlaybackError(f"{len(volts)} samples of {net} for {len(expected)} steps")
    for step, values in enumerate(expected):
        missing = [net for net in values if net not in samples]
        if missing:
            raise PlaybackError(f"no samples of {', '.join(missing)}")
        for net, value in values.items():
            volts = samples[net][step]
            if value not in ("0", "1") or reading(volts, vdd) != value:
                mismatches.append(Mismatch(segment, step, net, value, volts))
    return mismatches


def halving_differences(samples, halved, vdd, segment=0):
    """The samples of one segment whose reading changes when it runs again at half the step."""
    if sorted(samples) != sorted(halved):
        raise PlaybackError(f"the run at half the step sampled {', '.join(sorted(halved))}, the first run "
                            f"{', '.join(sorted(samples))}")
    for net, volts in samples.items():
        if len(halved[net]) != len(volts):
            raise PlaybackError(f"{len(halved[net])} samples of {net} at half the step for {len(volts)}")
    differences = [Difference(segment, step, net, volts, again)
                   for net in samples for step, (volts, again) in enumerate(zip(samples[net], halved[net]))
                   if reading(volts, vdd) != reading(again, vdd)]
    return sorted(differences, key=lambda difference: difference.step)


# TRANSIENTS

@dataclasses.dataclass
class Sampler:
    """Volts of each (net, vector) at the sample times; a class, so that worker processes can take it."""
    vectors: list
    times: list

    def __call__(self, index, plots):
        if len(plots) != 1:
            raise ngspice.SimulationError(f"point {index} wrote {len(plots)} plots, expected 1")
        plot = plots[0]
        missing = [vector for _, vector in self.vectors if vector not in plot]
        if missing:
            raise ngspice.SimulationError(f"point {index} has no vector {', '.join(missing)}; it holds "
                                          f"{', '.join(plot.variables)}")
        time = plot.time
        if time[-1] < self.times[-1] * (1 - 1e-9):
            raise ngspice.SimulationError(f"point {index} stops at {time[-1]:.4e} s, before the last sample at "
                                          f"{self.times[-1]:.4e} s")
        return {net: [float(volts) for volts in np.interp(self.times, time, plot[vector])]
                for net, vector in self.vectors}


def salt():
    """The measuring code and this module, so that a change to either is never answered from the cache."""
    return code_salt() + hashlib.sha256(Path(__file__).read_bytes()).hexdigest()[:16]


def transient(setting, vectors, first, nets, gap, step, job):
    """The deck and sampler of one transient through vectors, sampled after vector first and every one after it."""
    timeline = Timeline(setting, vectors[0])
    for previous, vector in zip(vectors, vectors[1:]):
        for pin in setting.inputs:
            if vector[pin] != previous[pin]:
                timeline.move(pin, vector[pin], QUICK_RAMP)
        timeline.time += gap

    # vector i holds from START + (i - 1) gap until the next change, at START + i gap
    times = [START + index * gap - LEAD for index in range(first, len(vectors))]
    point = timeline.point(LOAD, step, [])
    pairs = [(net, vector_name(net, setting)) for net in nets]
    deck = deck_for(setting, job, [point], [vector for _, vector in pairs])
    return deck, Sampler(pairs, times)


# CELL PLAN

@dataclasses.dataclass
class Segment:
    """One transient of the covering walk and the switch model's value of every sampled net at each of its steps."""
    pins: list               # toggled one after another from the initialised state
    vectors: list            # the initialising sequence, then one vector a change
    deck: ngspice.Deck
    sampler: Sampler
    expected: list


@dataclasses.dataclass
class CellPlan:
    """A cell's playback before its runs: one deck a segment and the first segment again at half the step."""
    cell: str
    corner: str
    vdd: float
    segment: int
    initialising: int
    gap: float
    step: float
    nets: list
    segments: list           # of Segment
    halved: ngspice.Deck     # the first segment at half the step
    reachable: int
    made: int
    salt: str

    def requests(self):
        """The (deck, measure, salt) list that ngspice.run_all takes: every segment, then the halved run."""
        return ([(segment.deck, segment.sampler, self.salt) for segment in self.segments]
                + [(self.halved, self.segments[0].sampler, self.salt)])


def plan_cell(model, setting, segment=SEGMENT, gap=GAP):
    """The decks and expectations of a cell's covering walk; nothing is simulated."""
    if model.name != setting.cell:
        raise PlaybackError(f"the model of {model.name} cannot play back {setting.cell}")
    if sorted(model.inputs) != sorted(setting.inputs) or sorted(model.outputs) != sorted(setting.outputs):
        raise PlaybackError(f"{setting.cell}: the model's pins {model.inputs} -> {model.outputs} differ from the "
                            f"setting's {setting.inputs} -> {setting.outputs}")
    if gap <= 2 * QUICK_RAMP:
        raise PlaybackError(f"a gap of {gap:.3e} s leaves no time to settle after a {QUICK_RAMP:.3e} s edge")

    graph = state_graph(model)
    reachable = graph.reachable()
    inputs = list(model.inputs)
    nets = sampled_nets(model)
    first = len(initialising_sequence(inputs)) - 1
    segments, made = [], set()
    for index, pins in enumerate(covering_walk(graph, segment)):
        vectors = segment_vectors(inputs, pins)
        expected, making = expectations(model, vectors, first, nets)
        made |= making
        deck, sampler = transient(setting, vectors, first, nets, gap, STEP, f"playback_{index}")
        segments.append(Segment(pins, vectors, deck, sampler, expected))
    halved, _ = transient(setting, segments[0].vectors, first, nets, gap, STEP / 2, "playback_0_halved")
    return CellPlan(setting.cell, setting.corner, setting.vdd, segment, first + 1, gap, STEP, nets, segments,
                    halved, len(reachable), len(made & reachable), salt())


def judge_cell(plan, runs):
    """The PlaybackResult of a plan from the DeckResults of its requests, in their order."""
    if len(runs) != len(plan.segments) + 1:
        raise PlaybackError(f"{plan.cell}: {len(runs)} runs for {len(plan.segments)} segments and the halved run")
    jobs = [segment.deck.job for segment in plan.segments] + [plan.halved.job]
    for job, run in zip(jobs, runs):
        if len(run.points) != 1:
            raise PlaybackError(f"{plan.cell}: the deck {job} gave {len(run.points)} points, expected 1")

    mismatches = []
    for index, (segment, run) in enumerate(zip(plan.segments, runs)):
        mismatches += compare(segment.expected, run.points[0], plan.vdd, index)
    differences = halving_differences(runs[0].points[0], runs[-1].points[0], plan.vdd)

    fresh = [run.origin for run in runs if not run.cached]
    return PlaybackResult(
        cell=plan.cell, corner=plan.corner, segment=plan.segment, segments=len(plan.segments),
        changes=sum(len(segment.pins) for segment in plan.segments), reachable=plan.reachable, made=plan.made,
        initialising=plan.initialising, gap=plan.gap, step=plan.step, load=LOAD, nets=list(plan.nets),
        mismatches=mismatches, halved_step=plan.step / 2, differences=differences,
        core_seconds=sum(run.cpu_seconds for run in runs), origin=(fresh or [runs[0].origin])[0],
        cached=not fresh)


def play(model, setting, origin, root=Path("build"), jobs=None, segment=SEGMENT, gap=GAP):
    """The switch model against the cell's netlist, its segments run by ngspice.run_all in jobs workers; a failed
    run raises SimulationError."""
    planned = plan_cell(model, setting, segment, gap)
    return judge_cell(planned, ngspice.run_all(planned.requests(), jobs, root, origin=origin))
