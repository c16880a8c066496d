import dataclasses

import numpy as np

from . import ngspice, waveform
from .records import ChargeEdge, PinCapacitance
from .stimulus import check_storage, code_salt, deck_for, max_step, ramp, settled_edge

SETTLE = 1.0e-9              # after the ramp, for the pin's charge to finish flowing


@dataclasses.dataclass
class ChargeMeasure:
    vdd: float
    events: list                 # per point, the list of its measured edges

    def __call__(self, index, plots):
        if len(plots) != 1:
            raise ngspice.SimulationError(f"point {index} wrote {len(plots)} plots, expected 1")
        plot = plots[0]
        found = []
        for event in self.events[index]:
            check_storage(plot, event.get("storage", {}), self.vdd)
            current = plot[f"i(v{event['pin'].lower()})"]
            # the source's branch current flows into its positive node, so the charge given to the pin is its negative
            charge = -waveform.charge(plot.time, current, event["start"], event["end"])
            swing = self.vdd if event["pin_edge"] == "rise" else -self.vdd
            found.append({"pin_edge": event["pin_edge"], "state": event["state"], "capacitance": charge / swing})
        return found


def pin_points(setting, planner, pin, slew, load):
    """Transients that move pin up, and down, once in each combination of the other inputs that the cell can reach,
    each edge from the settled state before it."""
    chosen = {}
    for situation in planner.reachable():
        if not planner.defined(situation) or situation.inputs[planner.inputs.index(pin)] != "0":
            continue
        others = tuple(value for name, value in zip(planner.inputs, situation.inputs) if name != pin)
        chosen.setdefault(others, situation)

    points = []
    for others, situation in sorted(chosen.items()):
        label = " ".join(f"{name}={value}" for name, value in zip(planner.inputs, situation.inputs) if name != pin)
        # each edge starts from the operating point of its own state: pin low for the rise, high for the fall
        for edge, value, start in (("rise", "1", situation), ("fall", "0", planner.apply(situation, pin, "1"))):
            edge_ramp = ramp(slew, setting.thresholds, edge)
            points.append(settled_edge(setting, start, pin, value, edge_ramp, SETTLE, load, max_step(edge_ramp),
                                       {"pin_edge": edge, "state": label}))
    return points


def capacitance_flow(setting, planner, slew, load):
    """A generator of (job, points) requests; returns {pin: capacitances} for every input pin."""
    points, owners = [], []
    for pin in setting.inputs:
        for point in pin_points(setting, planner, pin, slew, load):
            points.append(point)
            owners.append(pin)
    found = yield "capacitance", points
    result = {}
    for pin in setting.inputs:
        edges = [event for owner, events in zip(owners, found) if owner == pin for event in events]
        rise = [event["capacitance"] for event in edges if event["pin_edge"] == "rise"]
        fall = [event["capacitance"] for event in edges if event["pin_edge"] == "fall"]
        result[pin] = summarise(rise, fall, edges)
    return result


def summarise(rise, fall, edges):
    """Liberty's three figures: the largest rise and fall over the states, and their mean as capacitance."""
    if not rise or not fall:
        raise ValueError("a pin needs at least one rising and one falling charge measurement")
    values = np.array(rise + fall)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"pin charges must be positive and finite, got {values.tolist()}")
    rise_capacitance, fall_capacitance = max(rise), max(fall)
    return PinCapacitance(capacitance=(rise_capacitance + fall_capacitance) / 2, rise_capacitance=rise_capacitance,
                          fall_capacitance=fall_capacitance,
                          states=[ChargeEdge(edge["pin_edge"], edge["state"], edge["capacitance"]) for edge in edges])


def charge_request(setting, job, points):
    vectors = [f"v({pin.lower()})" for pin in setting.inputs] + [f"i(v{pin.lower()})" for pin in setting.inputs]
    deck = deck_for(setting, job, points, vectors)
    return deck, ChargeMeasure(setting.vdd, [point["events"] for point in points]), code_salt()
