import dataclasses
import math
import time
from pathlib import Path

from . import ngspice
from .kit import Kit, corner
from .playback import reading
from .records import FightReading, StrengthCalibration
from .stimulus import OPTIONS
from .switchlevel import MOBILITY_RATIO, WIN_RATIO, Switch, resolve, series_conductance

P_MODEL = "sky130_fd_pr__pfet_01v8_hvt"
N_MODEL = "sky130_fd_pr__nfet_01v8"
WIDTH, LENGTH = 0.42, 0.15                            # um, the kit's usual smallest device
SCALES = tuple(2 ** (step / 2) for step in range(11))   # 1 to 32 by factors of root 2
AGREEMENT = 0.01                                      # committed ratios against the chosen ones, relative
SAME = 1e-9                                           # ratios closer than this, relative, are one ratio

# the fights of the kit: (name, cell, pull-up devices in series from VPWR, pull-down devices from VGND, size edits,
# where the fight happens)
KIT_FIGHTS = (
    ("sdfxtp_4-clock-overlap", "sky130_fd_sc_hd__sdfxtp_4", ("X28", "X16", "X9"), ("X20",), {},
     "a_1099_183# for one unit step of a rising clock, while both clock phases are low"),
    ("sdlclkp_2-matched", "sky130_fd_sc_hd__sdlclkp_2", ("X16", "X22"), ("X21",), {},
     "a_27_47# with GATE=0 and SCE=1 in a copy whose X16 takes GATE for its gate"),
    ("sdlclkp_2-ratioed", "sky130_fd_sc_hd__sdlclkp_2", ("X16", "X22"), ("X21",), {"X21": 4.0},
     "a_27_47# with GATE=0 and SCE=1 in a copy whose X16 takes GATE for its gate and whose X21 is 4 um long"),
)


class CalibrationError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class CalibrationFight:
    """Two paths fighting over one net with every switch closed: p switches from VPWR, n switches from VGND."""
    name: str
    cell: str                    # the kit cell it comes from, or empty
    origin: str
    high: tuple                  # groups of switches in parallel, in series from VPWR to the net
    low: tuple                   # from VGND to the net

    def __post_init__(self):
        for groups, kind, rail in ((self.high, "p", "VPWR"), (self.low, "n", "VGND")):
            if not groups or any(not group or any(switch.kind != kind for switch in group) for group in groups):
                raise CalibrationError(f"fight {self.name}: the path from {rail} must be {kind} switches only")

    def ratio(self):
        """Pull-up over pull-down conductance by W/L alone, with no mobility ratio."""
        return series_conductance(self.high, 1.0) / series_conductance(self.low, 1.0)

    def level(self, mobility_ratio, win_ratio):
        """The level the switch model's rule gives the net."""
        both = {"1": series_conductance(self.high, mobility_ratio), "0": series_conductance(self.low, mobility_ratio)}
        return resolve(both, both, win_ratio)

    def describe(self):
        def path(groups):
            return " + ".join(" | ".join(f"{switch.name} {switch.kind} {switch.w:g}/{switch.l:g}" for switch in group)
                              for group in groups)
        return path(self.high), path(self.low)


# FIGHTS

def _device(name, kind, width, length, model=None):
    """A switch of a calibration fight; its gate and ends are the fight netlist's, not the switch's."""
    return Switch(name, "on", kind, ("", ""), model or (P_MODEL if kind == "p" else N_MODEL), width, length)


def kit_fights(kit):
    """The calibration fights read from the kit's own devices, with their size edits."""
    fights = []
    for name, cell, high, low, lengths, origin in KIT_FIGHTS:
        devices = {device.name: device for device in kit.subckt(cell).devices}
        missing = [device for device in high + low if device not in devices]
        if missing:
            raise CalibrationError(f"fight {name}: {cell} has no device {', '.join(missing)}")

        def switch(device_name):
            device = devices[device_name]
            return _device(device.name, device.kind, device.w, lengths.get(device_name, device.l), device.model)
        fights.append(CalibrationFight(name, cell, origin, tuple((switch(device),) for device in high),
                                       tuple((switch(device),) for device in low)))
    return fights


def scaled_fights():
    """Two-switch fights at the smallest size, and with one switch scaled in width or in length."""
    smallest = {"p": _device("P", "p", WIDTH, LENGTH), "n": _device("N", "n", WIDTH, LENGTH)}
    fights = [CalibrationFight("smallest-pair", "", "two switches of the smallest size", ((smallest["p"],),),
                               ((smallest["n"],),))]
    for scale in SCALES[1:]:
        for family, kind, width, length, what in (("p-width", "p", WIDTH * scale, LENGTH, "a wider pull-up"),
                                                  ("n-length", "n", WIDTH, LENGTH * scale, "a longer pull-down"),
                                                  ("n-width", "n", WIDTH * scale, LENGTH, "a wider pull-down"),
                                                  ("p-length", "p", WIDTH, LENGTH * scale, "a longer pull-up")):
            switches = dict(smallest, **{kind: _device(kind.upper(), kind, width, length)})
            fights.append(CalibrationFight(f"{family}-x{scale:.2f}", "", f"two switches, {what} scaled by {scale:.2f}",
                                           ((switches["p"],),), ((switches["n"],),)))
    return fights


def calibration_fights(kit):
    fights = kit_fights(kit) + scaled_fights()
    names = [fight.name for fight in fights]
    if len(set(names)) != len(names):
        raise CalibrationError("two calibration fights share a name")
    return fights


# NGSPICE

def fight_netlist(fights):
    """Instance lines of every fight, each on its own nets; the net fought over in fight i is f{i}."""
    lines = []
    for index, fight in enumerate(fights):
        lines.append(f"* {fight.name}")
        for side, groups, rail in (("h", fight.high, "vpwr"), ("l", fight.low, "0")):
            nodes = [rail] + [f"{side}{index}_{step}" for step in range(1, len(groups))] + [f"f{index}"]
            for step, group in enumerate(groups):
                for position, switch in enumerate(group):
                    gate, bulk = ("vpwr", "0") if switch.kind == "n" else ("0", "vpwr")
                    lines.append(f"x{side}{index}_{step}_{position} {nodes[step + 1]} {gate} {nodes[step]} {bulk} "
                                 f"{switch.model} w={switch.w:.6g} l={switch.l:.6g}")
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class OperatingPoint:
    """Volts of each vector in a deck's one operating point."""
    vectors: list

    def __call__(self, index, plots):
        if len(plots) != 1 or plots[0].data.shape[0] != 1:
            raise ngspice.SimulationError(f"point {index} is not one operating point")
        missing = [vector for vector in self.vectors if vector not in plots[0]]
        if missing:
            raise ngspice.SimulationError(f"point {index} has no vector {', '.join(missing)}")
        return [float(plots[0][vector][0]) for vector in self.vectors]


def measure(fights, corner_name, origin, root=Path("build"), kit=None):
    """Volts of the net of every fight at the corner's operating point, from one ngspice deck, and whether the deck
    came from the cache."""
    kit = kit or Kit()
    settings = corner(corner_name)
    folder = Path(root) / "fights" / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "fights.spice"
    netlist.write_text(fight_netlist(fights))
    vectors = [f"v(f{index})" for index in range(len(fights))]
    models = ngspice.model_section(kit.models, settings.section)
    text = ngspice.render("fights.sp", title=f"calibration fights {corner_name}", models=models,
                          netlist=netlist.resolve(), temp=settings.temp, options=OPTIONS,
                          vdd=settings.vdd, vectors=vectors, raw="fights.raw")
    deck = ngspice.Deck("calibration", corner_name, "fights", text, ["fights.raw"], netlist, models)
    run = ngspice.run(deck, OperatingPoint(vectors), Path(root), origin=origin)
    return run.points[0], run


# RATIOS

def choose_ratios(readings):
    """The zero and one boundaries, the mobility ratio and the win ratio that fit the readings.

    The rule reads a fight as 0 where its pull-up over pull-down ratio by W/L is at most the zero boundary
    (mobility ratio over win ratio), and as 1 where it is at least the one boundary (their product). Each boundary
    sits midway, on a log scale, across the gap that gives no wrong level and the fewest fights left at X."""
    zeros = [item.ratio for item in readings if item.level == "0"]
    ones = [item.ratio for item in readings if item.level == "1"]
    if not zeros or not ones:
        raise CalibrationError("the calibration needs fights that ngspice reads as 0 and fights it reads as 1")
    weakest_other = min(item.ratio for item in readings if item.level != "0")
    strongest_other = max(item.ratio for item in readings if item.level != "1")
    below = [ratio for ratio in zeros if ratio < weakest_other * (1 - SAME)]
    above = [ratio for ratio in ones if ratio > strongest_other * (1 + SAME)]
    if not below or not above:
        raise CalibrationError("no boundary leaves every fight that ngspice reads as 0 or 1 at a right level")
    zero_boundary = math.sqrt(max(below) * weakest_other)
    one_boundary = math.sqrt(min(above) * strongest_other)
    return (zero_boundary, one_boundary, math.sqrt(zero_boundary * one_boundary),
            math.sqrt(one_boundary / zero_boundary))


def calibrate(corner_name, origin, root=Path("build"), kit=None, mobility_ratio=MOBILITY_RATIO,
              win_ratio=WIN_RATIO, log=lambda text: print(text, flush=True)):
    """The StrengthCalibration of the switch model's rule against ngspice at a corner; log(text) takes a line when its
    deck is done."""
    kit = kit or Kit()
    fights = calibration_fights(kit)
    started = time.monotonic()
    volts, run = measure(fights, corner_name, origin, root, kit)
    log(f"calibrate: 1 of 1 decks done (fights at {corner_name}, {len(fights)} fights, "
        f"{'from the cache' if run.cached else 'simulated'}), {time.monotonic() - started:.1f} s")
    vdd = corner(corner_name).vdd
    readings = []
    for fight, value in zip(fights, volts):
        high, low = fight.describe()
        readings.append(FightReading(fight.name, fight.cell, fight.origin, high, low, fight.ratio(), value,
                                     reading(value, vdd) or "x", fight.level(mobility_ratio, win_ratio)))
    zero_boundary, one_boundary, chosen_mobility, chosen_win = choose_ratios(readings)
    return StrengthCalibration(corner_name, vdd, readings, zero_boundary, one_boundary, chosen_mobility, chosen_win,
                               mobility_ratio, win_ratio, run.origin, run.cached)


def problems(calibration, listed):
    """What fails the calibration: a wrong level, a miss not listed, a listed fight that now agrees, and committed
    ratios apart from the chosen ones. listed holds the names of fights with a pending row."""
    found = []
    for item in calibration.readings:
        if item.verdict == "wrong":
            found.append(f"{item.name}: ngspice reads {item.level} ({item.volts:.3f} V), the rule gives {item.rule}")
        elif item.verdict == "miss" and item.name not in listed:
            found.append(f"{item.name}: the rule leaves X where ngspice reads {item.level} ({item.volts:.3f} V), "
                         f"and no pending row lists it")
        elif item.verdict == "agrees" and item.name in listed:
            found.append(f"{item.name}: now resolves as ngspice does; remove its pending row")
    known = {item.name for item in calibration.readings}
    found += [f"{name}: a pending row names a fight that is not in the calibration set"
              for name in sorted(listed - known)]
    for label, committed, chosen in (("mobility", calibration.mobility_ratio, calibration.chosen_mobility_ratio),
                                     ("win", calibration.win_ratio, calibration.chosen_win_ratio)):
        if abs(committed / chosen - 1) > AGREEMENT:
            found.append(f"the committed {label} ratio {committed:g} is not the chosen {chosen:.3f}")
    return found
