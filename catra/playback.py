import dataclasses
import hashlib
import random
from pathlib import Path

import numpy as np

from . import ngspice
from .arcs import LEAST_LOAD
from .functions import initialising_sequence
from .records import RunOrigin
from .stimulus import QUICK_RAMP, START, Timeline, code_salt, deck_for, max_step

SEED = 20260108              # of the change sequence
CHANGES = 200
GAP = 2e-9                   # from one input change to the next
LOAD = LEAST_LOAD            # on every output, the smallest load of the delay grid
HIGH, LOW = 0.9, 0.1         # of VDD, for a sample to read 1 or 0
LEAD = QUICK_RAMP            # a sample's lead on the change that follows it


class PlaybackError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Mismatch:
    """A sampled net that does not read the switch model's value; an expected "x" is always a mismatch."""
    step: int                # 0 after the initialising sequence, k after the k-th change
    net: str
    expected: str            # "0", "1" or "x"
    volts: float


@dataclasses.dataclass(frozen=True)
class PlaybackResult:
    cell: str
    corner: str
    seed: int
    steps: int               # single-input changes after the initialising sequence
    initialising: int        # vectors of the initialising sequence
    gap: float
    load: float              # on every output
    nets: list[str]          # sampled before every change and at the end: outputs, then state nets
    visited: int             # distinct input changes from reachable states that the changes make
    mismatches: list[Mismatch]
    origin: RunOrigin        # the run that simulated the transient
    cached: bool

    @property
    def passed(self):
        return not self.mismatches


# SEQUENCE

def changes(inputs, count=CHANGES, seed=SEED):
    """Input vectors after each of count single-input changes, from the last initialising vector on."""
    inputs = list(inputs)
    draw = random.Random(seed)
    current = dict(initialising_sequence(inputs)[-1])
    sequence = []
    for _ in range(count):
        pin = draw.choice(inputs)
        current[pin] = "1" if current[pin] == "0" else "0"
        sequence.append(dict(current))
    return sequence


def sampled_nets(model):
    return list(model.outputs) + [net for net in model.state_nets if net not in model.outputs]


def vector_name(net, setting):
    """The ngspice vector of a cell net: a port by its top-level node, an inner net inside the instance xdut."""
    if net in setting.ports:
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


def expectations(model, vectors, first, nets):
    """The switch model's values of nets after each vector from index first on, settled from the all-x start, and
    how many distinct input changes from a stable state the vectors after first make."""
    values = model.initial()
    found, changes_made = [], set()
    for index, vector in enumerate(vectors):
        if index > first:
            changes_made.add((tuple(sorted(values.items())), tuple(sorted(vector.items()))))
        values = model.settle(values, vector)
        if index >= first:
            found.append({net: values[net] for net in nets})
    return found, len(changes_made)


# COMPARISON

def reading(volts, vdd):
    """The value a sample reads: 1 above HIGH of vdd, 0 below LOW of vdd, None between."""
    if volts > HIGH * vdd:
        return "1"
    if volts < LOW * vdd:
        return "0"
    return None


def compare(expected, samples, vdd):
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
                mismatches.append(Mismatch(step, net, value, volts))
    return mismatches


# TRANSIENT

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


def transient(setting, vectors, first, nets, gap):
    """The deck and sampler of one transient through vectors, sampled after vector first and every one after it."""
    timeline = Timeline(setting, vectors[0])
    for previous, vector in zip(vectors, vectors[1:]):
        for pin in setting.inputs:
            if vector[pin] != previous[pin]:
                timeline.move(pin, vector[pin], QUICK_RAMP)
        timeline.time += gap

    # vector i holds from START + (i - 1) gap until the next change, at START + i gap
    times = [START + index * gap - LEAD for index in range(first, len(vectors))]
    point = timeline.point(LOAD, max_step(QUICK_RAMP), [])
    pairs = [(net, vector_name(net, setting)) for net in nets]
    deck = deck_for(setting, "playback", [point], [vector for _, vector in pairs])
    return deck, Sampler(pairs, times)


@dataclasses.dataclass
class Plan:
    """A cell's playback before its run: the deck, its sampler and the switch model's expected values."""
    cell: str
    corner: str
    vdd: float
    steps: int
    initialising: int
    gap: float
    nets: list
    expected: list               # per step, the expected value of each net
    visited: int
    deck: ngspice.Deck
    sampler: Sampler
    salt: str

    def request(self):
        """The (deck, measure, salt) that ngspice.run_all takes."""
        return self.deck, self.sampler, self.salt


def plan(model, setting, count=CHANGES, gap=GAP):
    """The transient of the initialising sequence and count seeded single-input changes, with its expectations."""
    if model.name != setting.cell:
        raise PlaybackError(f"the model of {model.name} cannot play back {setting.cell}")
    if sorted(model.inputs) != sorted(setting.inputs) or sorted(model.outputs) != sorted(setting.outputs):
        raise PlaybackError(f"{setting.cell}: the model's pins {model.inputs} -> {model.outputs} differ from the "
                            f"setting's {setting.inputs} -> {setting.outputs}")
    if gap <= 2 * QUICK_RAMP:
        raise PlaybackError(f"a gap of {gap:.3e} s leaves no time to settle after a {QUICK_RAMP:.3e} s edge")

    start = initialising_sequence(list(model.inputs))
    vectors = start + changes(model.inputs, count)
    nets = sampled_nets(model)
    expected, visited = expectations(model, vectors, len(start) - 1, nets)
    deck, sampler = transient(setting, vectors, len(start) - 1, nets, gap)
    return Plan(setting.cell, setting.corner, setting.vdd, count, len(start), gap, nets, expected, visited, deck,
                sampler, salt())


def judge(planned, run):
    """The PlaybackResult of a plan from the DeckResult of its deck."""
    if len(run.points) != 1:
        raise PlaybackError(f"{planned.cell}: the playback deck gave {len(run.points)} points, expected 1")
    mismatches = compare(planned.expected, run.points[0], planned.vdd)
    return PlaybackResult(cell=planned.cell, corner=planned.corner, seed=SEED, steps=planned.steps,
                          initialising=planned.initialising, gap=planned.gap, load=LOAD, nets=planned.nets,
                          visited=planned.visited, mismatches=mismatches, origin=run.origin, cached=run.cached)


def play(model, setting, origin, root=Path("build"), count=CHANGES, gap=GAP):
    """The switch model against the cell's netlist in one ngspice transient; a failed run raises SimulationError."""
    planned = plan(model, setting, count, gap)
    return judge(planned, ngspice.run(planned.deck, planned.sampler, root, salt=planned.salt, origin=origin))
