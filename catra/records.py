import dataclasses
import json
import types
import typing
from pathlib import Path


class RecordError(ValueError):
    pass


# JSON CODEC

def to_json(record):
    return dataclasses.asdict(record)


def _decode(kind, value, where):
    origin, arguments = typing.get_origin(kind), typing.get_args(kind)
    if origin in (typing.Union, types.UnionType):
        if value is None and type(None) in arguments:
            return None
        (kind,) = [argument for argument in arguments if argument is not type(None)]
        return _decode(kind, value, where)
    if dataclasses.is_dataclass(kind):
        return from_json(kind, value, where)
    if origin is list:
        if not isinstance(value, list):
            raise RecordError(f"{where}: expected a list, got {type(value).__name__}")
        return [_decode(arguments[0], item, f"{where}[{index}]") for index, item in enumerate(value)]
    if origin is tuple:
        if not isinstance(value, (list, tuple)) or len(value) != len(arguments):
            raise RecordError(f"{where}: expected {len(arguments)} values, got {value!r}")
        return tuple(_decode(argument, item, where) for argument, item in zip(arguments, value))
    if origin is dict:
        if not isinstance(value, dict):
            raise RecordError(f"{where}: expected a mapping, got {type(value).__name__}")
        return {key: _decode(arguments[1], item, f"{where}.{key}") for key, item in value.items()}
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RecordError(f"{where}: expected a number, got {value!r}")
        return float(value)
    if kind is typing.Any:
        return value
    if not isinstance(value, kind):
        raise RecordError(f"{where}: expected {kind.__name__}, got {value!r}")
    return value


def from_json(kind, data, where=None):
    """The record of class kind from its JSON form; a missing, unknown or mistyped field is an error."""
    where = where or kind.__name__
    if not isinstance(data, dict):
        raise RecordError(f"{where}: expected a mapping, got {type(data).__name__}")
    hints = typing.get_type_hints(kind)
    names = {field.name for field in dataclasses.fields(kind)}
    unknown = sorted(set(data) - names)
    if unknown:
        raise RecordError(f"{where}: unknown fields {', '.join(unknown)}")
    values = {}
    for field in dataclasses.fields(kind):
        if field.name in data:
            values[field.name] = _decode(hints[field.name], data[field.name], f"{where}.{field.name}")
        elif field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING:
            raise RecordError(f"{where}: missing field {field.name}")
    return kind(**values)


def stage_file(path, stage):
    """path, which the stage names must have written; a missing file names that stage."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist; run `{stage}` first")
    return path


def read_json(path, stage):
    path = stage_file(path, stage)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None


def load(kind, path, stage):
    """The record in a stage's output file; a missing or garbled file is an error."""
    return from_json(kind, read_json(path, stage), str(path))


def save(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(to_json(record), indent=1) + "\n")
    return path


# KIT VIEWS

@dataclasses.dataclass(frozen=True)
class Thresholds:
    """Delay and slew thresholds as fractions of the supply, by edge, and the slew derate."""
    input: dict[str, float]
    output: dict[str, float]
    slew: dict[str, tuple[float, float]]
    derate: float


@dataclasses.dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    temperature: float
    voltage: float
    tree_type: str = "balanced_tree"


HEADER_UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
HEADER_THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                     "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                     "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


@dataclasses.dataclass(frozen=True)
class KitHeader:
    """What the library header takes from the kit's Liberty of a corner."""
    library: str
    units: dict[str, str]
    capacitive_load_unit: tuple[float, str]
    threshold_pct: dict[str, float]
    slew_derate_from_library: float
    default_max_transition: float          # in the kit's time unit
    nominal: dict[str, float]              # nom_process, nom_temperature, nom_voltage
    operating_conditions: OperatingConditions

    @classmethod
    def from_kit(cls, attributes, where="the kit header"):
        """The header from the attributes that catra.kit read out of the kit's Liberty."""
        def get(name):
            if name not in attributes:
                raise RecordError(f"{where} lacks {name}")
            return attributes[name]

        def number(name):
            value = get(name)
            try:
                return float(value)
            except (TypeError, ValueError):
                raise RecordError(f"{where}: {name} is not a number: {value!r}") from None

        conditions = get("operating_conditions")
        missing = [name for name in ("name", "process", "temperature", "voltage") if name not in conditions]
        if missing:
            raise RecordError(f"{where}: operating_conditions lacks {', '.join(missing)}")
        value, unit = get("capacitive_load_unit")
        return cls(library=str(get("library")), units={name: str(get(name)) for name in HEADER_UNITS},
                   capacitive_load_unit=(float(value), str(unit)),
                   threshold_pct={name: number(name) for name in HEADER_THRESHOLDS},
                   slew_derate_from_library=number("slew_derate_from_library"),
                   default_max_transition=number("default_max_transition"),
                   nominal={name: number(name) for name in ("nom_process", "nom_temperature", "nom_voltage")},
                   operating_conditions=OperatingConditions(
                       name=str(conditions["name"]), process=float(conditions["process"]),
                       temperature=float(conditions["temperature"]), voltage=float(conditions["voltage"]),
                       tree_type=str(conditions.get("tree_type", "balanced_tree"))))

    @classmethod
    def load(cls, path):
        return cls.from_kit(read_json(path, "catra views"), str(path))

    @property
    def thresholds(self):
        fraction = lambda name: self.threshold_pct[name] / 100
        return Thresholds(
            input={edge: fraction(f"input_threshold_pct_{edge}") for edge in ("rise", "fall")},
            output={edge: fraction(f"output_threshold_pct_{edge}") for edge in ("rise", "fall")},
            slew={edge: (fraction(f"slew_lower_threshold_pct_{edge}"), fraction(f"slew_upper_threshold_pct_{edge}"))
                  for edge in ("rise", "fall")},
            derate=self.slew_derate_from_library)

    @property
    def max_transition(self):
        """default_max_transition in seconds."""
        scale = {"1ns": 1e-9, "1ps": 1e-12}.get(self.units["time_unit"])
        if scale is None:
            raise RecordError(f"unsupported time_unit {self.units['time_unit']!r} in {self.library}")
        return self.default_max_transition * scale


@dataclasses.dataclass(frozen=True)
class DeclaredPath:
    """A module path of the kit's specify block."""
    source: str
    target: str
    edge: str | None = None                # posedge or negedge for an edge-sensitive path
    sense: str | None = None               # positive, negative or None
    data: str | None = None
    condition: str | None = None           # the specify condition as written
    when: str | None = None                # the condition over the cell's pins, None when always true


@dataclasses.dataclass(frozen=True)
class DeclaredCheck:
    """A timing check or pulse width of the kit's specify block."""
    kind: str                              # setuphold, setup, hold, recrem, recovery, removal or width
    pin: str
    pin_edge: str | None = None
    reference: str | None = None
    reference_edge: str | None = None
    condition: str | None = None           # the specify condition as written
    when: str | None = None                # the condition over the cell's pins, None when always true


@dataclasses.dataclass(frozen=True)
class CellView:
    name: str
    ports: list[str]
    directions: dict[str, str]
    power_pins: list[str]
    width: float
    height: float
    area: float
    paths: list[DeclaredPath]
    checks: list[DeclaredCheck]

    @classmethod
    def load(cls, path):
        """The view that catra.kit wrote; its specify entries become typed paths and checks."""
        data = read_json(path, "catra views")
        paths, checks = [], []
        for entry in data.pop("declared", None) or []:
            entry = dict(entry)
            kind = entry.pop("kind", None)
            if kind == "path":
                entry["source"], entry["target"] = entry.pop("from", None), entry.pop("to", None)
                paths.append(from_json(DeclaredPath, entry, f"{path} path"))
            elif kind == "width":
                entry["pin_edge"] = entry.pop("edge", None)
                checks.append(from_json(DeclaredCheck, dict(entry, kind=kind), f"{path} width"))
            else:
                checks.append(from_json(DeclaredCheck, dict(entry, kind=kind), f"{path} {kind}"))
        data.pop("devices", None)
        view = from_json(cls, dict(data, paths=[], checks=[]), str(path))
        return dataclasses.replace(view, paths=paths, checks=checks)


# MEASURED TABLES

@dataclasses.dataclass
class ChargeEdge:
    pin_edge: str
    state: str                             # the other inputs, as NAME=VALUE words
    capacitance: float


@dataclasses.dataclass
class PinCapacitance:
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float
    states: list[ChargeEdge]


@dataclasses.dataclass
class MaxCapacitance:
    max_capacitance: float
    slew: float                            # the output slew measured at max_capacitance
    loads: list[float]
    slews: list[float]


@dataclasses.dataclass
class HeldoutPoint:
    point: tuple[float, float]
    table_value: float
    measured: float
    error: float
    bound: float
    ok: bool


@dataclasses.dataclass
class HeldoutReport:
    """The held-out point of one table with the largest error against its bound, and every point."""
    worst_error: float
    worst_point: tuple[float, float]
    bound: float
    ok: bool
    points: list[HeldoutPoint]


@dataclasses.dataclass
class LimitedCell:
    """A grid cell that refinement wanted to split but could not, at the point limit."""
    axis: str
    midpoint: tuple[float, float]
    slew_interval: tuple[float, float]
    load_interval: tuple[float, float]
    errors: dict[str, float]
    bounds: dict[str, float]
    measured: dict[str, float]


@dataclasses.dataclass
class RefinementSummary:
    rounds: int
    fit_points: int
    midpoints: int
    limited: list[LimitedCell]


@dataclasses.dataclass
class ScanRow:
    """One side state's delays and output transitions at the grid corners."""
    edge: str                              # output edge
    side: str                              # its label: other inputs and state bits
    when: str                              # the condition on the other inputs
    delays: list[float]
    transitions: list[float]


@dataclasses.dataclass
class ScanRecord:
    corners: list[tuple[float, float]]     # (slew, load) of each delay in a row
    rows: list[ScanRow]


@dataclasses.dataclass
class ArcTables:
    """One timing group of an arc: its side states, final grid, tables and their checks."""
    cell: str
    pin: str
    output: str
    timing_type: str
    timing_sense: str
    data: str | None
    when: str | None
    sides: dict[str, str]                  # output edge -> side-state label
    scan: ScanRecord                       # rows of this group's side states only
    slews: list[float]
    loads: list[float]
    values: dict[str, list[list[float]]]
    heldout: dict[str, HeldoutReport]
    convergence: dict[str, float]
    refinement: RefinementSummary

    def kept(self):
        """The tables that passed their held-out check."""
        return {name: values for name, values in self.values.items() if self.heldout[name].ok}


@dataclasses.dataclass
class ConstraintPoint:
    """One bisected constraint: the passing and failing ends of its final bracket, or why it is void."""
    related_slew: float
    constrained_slew: float
    value: float | None                    # the passing end, None when void
    failing: float | None                  # the failing end of the final bracket, None when void
    runs: int                              # transients of this point, confirmations included
    void: str                              # why the point is void, or empty


@dataclasses.dataclass
class ConstraintTable:
    """One constraint table: a timing check of one constrained edge against its reference edge."""
    cell: str
    pin: str                               # the constrained pin
    pin_edge: str                          # rise (rise_constraint) or fall (fall_constraint)
    reference: str                         # related_pin
    reference_edge: str
    timing_type: str                       # such as setup_falling or hold_rising
    when: str | None
    kind: str                              # switch: the output must switch; stay: it must stay on its rail
    side: str                              # the state before the two edges
    load: float                            # on every output
    related_slews: list[float]             # index_1
    constrained_slews: list[float]         # index_2
    values: list[list[float]] | None       # [related][constrained]; None while a grid point is void
    points: list[ConstraintPoint]          # every bisected point: grid, midpoints and held-out points
    heldout: HeldoutReport | None          # None when the table could not be finished
    refinement: RefinementSummary
    transients: int                        # ngspice transients of the table, confirmations included
    start_error: float | None              # worst midpoint error of the start grid, None when it was not finished
    void: list[str]                        # why the table could not be finished, one line a void point
    kit_error: float | None                # median error in percent against the kit's table at our grid points,
                                           # None when the kit has no such table or the table is not finished

    @property
    def name(self):
        return f"{self.pin}_{self.pin_edge}_{self.timing_type}"


@dataclasses.dataclass(frozen=True)
class WidthPoint:
    """One bisected pulse width of one stored case: the passing and failing ends of its final bracket."""
    slew: float                            # of both edges of the pulse
    case: str                              # the state before the pulse
    value: float | None                    # the least passing width, threshold to threshold; None when void
    failing: float | None                  # the failing end of the final bracket, None when void
    runs: int                              # transients of this point, delay runs and confirmations included
    void: str                              # why the point is void, or empty
    swing: float                           # the least width whose pulse reaches the far rail, threshold to threshold


@dataclasses.dataclass(frozen=True)
class WidthHeldout:
    """One held-out slew of a pulse-width table: the table's value there against a direct bisection."""
    slew: float
    table: float
    direct: float
    error: float


@dataclasses.dataclass
class WidthTable:
    """The min_pulse_width of one pin at one level: at each slew, the greatest width over the stored cases."""
    cell: str
    pin: str                               # related_pin as well
    level: str                             # high (rise_constraint) or low (fall_constraint)
    output: str                            # related_output_pin: the output judged
    cases: list[str]                       # the states before the pulse, one for each value it stores
    slews: list[float]                     # index_1, related_pin_transition
    values: list[float] | None             # None while a point is void
    scalar: bool                           # every value lies within the held-out bound of the greatest
    points: list[WidthPoint]               # every bisected point: grid, midpoints and held-out slews
    heldout: list[WidthHeldout] | None     # None when the table could not be finished
    limited: list[WidthHeldout]            # midpoints above the split bound left at the point limit
    rounds: int
    transients: int
    void: list[str]                        # why the table could not be finished, one line a void point
    kit_error: float | None                # median error in percent against the kit's table; None without one

    @property
    def name(self):
        return f"{self.pin}_{self.level}_min_pulse_width"


@dataclasses.dataclass(frozen=True)
class RunOrigin:
    """The characterisation run that simulated a deck."""
    commit: str                            # short hash, with -dirty when the tree differed from it
    date: str                              # UTC, to the second
    cpus: str                              # the affinity list, as taskset prints it
    workers: int

    def describe(self):
        workers = f"{self.workers} {'worker' if self.workers == 1 else 'workers'}"
        return f"commit {self.commit} on CPUs {self.cpus} ({workers}), {self.date}"


@dataclasses.dataclass
class RunShare:
    origin: RunOrigin
    points: int


@dataclasses.dataclass
class CellTables:
    cell: str
    corner: str
    inputs: list[str]
    outputs: list[str]
    capacitance: dict[str, PinCapacitance]
    max_capacitance: dict[str, MaxCapacitance]
    arcs: list[ArcTables]
    constraints: list[ConstraintTable]
    widths: list[WidthTable]
    read_by: RunOrigin                     # the run that wrote this record
    simulated_by: list[RunShare]           # the runs whose ngspice decks gave its points, cache included

    @classmethod
    def load(cls, folder, corner, cell):
        return load(cls, Path(folder) / corner / f"{cell}.json", f"catra characterise --corner {corner} {cell}")


# EQUIVALENCE

@dataclasses.dataclass(frozen=True)
class Decision:
    """One decision on whether two models of a cell are equivalent."""
    method: str                            # "exploration" or "yosys sat"
    verdict: str                           # equivalent, different, undecided or error
    detail: str
    counterexample: list[str]              # input changes from the initialised pair, such as "CLK=1"
    seconds: float

    @property
    def equivalent(self):
        return self.verdict == "equivalent"

    def describe(self):
        text = f"{self.method} {self.verdict} ({self.detail}, {self.seconds:.2f} s)"
        if self.counterexample:
            text += f" after {' '.join(self.counterexample)} from the initialised pair"
        return text


@dataclasses.dataclass(frozen=True)
class Race:
    """A stable state and input change after which the ternary settle leaves X where the unit-delay settle does not."""
    state: str                             # inputs and state nets before the change
    change: str                            # such as "CLK=0"
    nets: str                              # the nets at X, with their unit-delay values


@dataclasses.dataclass(frozen=True)
class StableFight:
    """A stable state in which a net still has closed paths to both levels."""
    state: str                             # inputs and state nets
    net: str
    value: str                             # the level the rule gives it
    high: str                              # best path from a 1: switches from the source, parallel joined by |
    low: str
    high_conductance: float                # of each best path, W/L with the mobility ratio on n switches
    low_conductance: float


@dataclasses.dataclass(frozen=True)
class FloatingNet:
    """A net that drives a gate or an output pin and that nothing drives once a change has settled."""
    state: str                             # inputs and state nets
    net: str


@dataclasses.dataclass(frozen=True)
class Playback:
    segment: int                           # most changes in one transient
    segments: int                          # transients of the covering walk
    changes: int                           # single input changes after the initialising sequences, in all
    reachable: int                         # (class of a reachable stable state, input that toggles) pairs
    made: int                              # of those, the ones the segments make
    step: float                            # maximum time step of every segment
    halved_step: float                     # of the first segment's second run
    sampled: list[str]                     # outputs and state nets compared at every step
    mismatches: list[str]                  # "segment S step N: net expected V, read U V"
    differences: list[str]                 # readings of the first segment that differ at half the step
    core_seconds: float                    # CPU time of the cell's ngspice runs, when they were simulated
    simulated_by: RunOrigin
    cached: bool                           # every deck read from build/cache

    @property
    def passed(self):
        return not self.mismatches and not self.differences and self.made == self.reachable


@dataclasses.dataclass(frozen=True)
class FightReading:
    """One calibration fight: its paths, its ngspice level and the switch model's rule beside it."""
    name: str
    cell: str                              # the kit cell it comes from, or empty for a two-switch fight
    origin: str                            # where the fight happens
    high: str                              # pull-up switches from VPWR, "name kind W/L", parallel joined by |
    low: str                               # pull-down switches from VGND
    ratio: float                           # pull-up over pull-down conductance by W/L alone
    volts: float                           # the net at the operating point
    level: str                             # ngspice's reading: 1 above 90% of VDD, 0 below 10%, x between
    rule: str                              # the level the committed ratios give

    @property
    def verdict(self):
        if self.rule == self.level:
            return "agrees"
        return "miss" if self.rule == "x" else "wrong"


@dataclasses.dataclass(frozen=True)
class StrengthCalibration:
    corner: str
    vdd: float
    readings: list[FightReading]
    zero_boundary: float                   # the rule reads 0 up to this pull-up over pull-down ratio
    one_boundary: float                    # and 1 from this one on
    chosen_mobility_ratio: float           # square root of the boundaries' product
    chosen_win_ratio: float                # square root of their quotient
    mobility_ratio: float                  # the committed ratios of catra.switchlevel
    win_ratio: float
    simulated_by: RunOrigin
    cached: bool


@dataclasses.dataclass(frozen=True)
class ModelSummary:
    model: str                             # VeriCell or switch
    state_nets: list[str]
    function: dict[str, str]               # Liberty attribute -> derived string
    error: str                             # why no function was derived, or empty


@dataclasses.dataclass(frozen=True)
class CellEquivalence:
    cell: str
    vericell: ModelSummary
    switch: ModelSummary
    functions_compared: str                # how the two derived functions compare
    functions_equal: bool
    races: list[Race]
    transitions: int                       # switch-model steps searched for races
    transitions_by_change: dict[str, int]  # the same, by input change such as "CLK=1"
    exploration: Decision
    yosys: Decision
    fights: list[StableFight]              # of the switch model's reachable stable states
    floating: list[FloatingNet]
    playback: Playback | None
    checked_by: RunOrigin

    @property
    def passed(self):
        return (self.functions_equal and self.exploration.equivalent and self.yosys.equivalent and not self.fights
                and not self.floating and self.playback is not None and self.playback.passed)

    @classmethod
    def load(cls, folder, cell):
        return load(cls, Path(folder) / f"{cell}.json", f"catra equivalence {cell}")


# PREDICTIONS

@dataclasses.dataclass(frozen=True)
class OrderExample:
    """One stable state in which two input changes end differently by their order."""
    state: str                             # pins, then state nets, before the two changes
    read_back: list[str]                   # later input changes that bring the difference to an output
    outcome: str                           # outputs at the end of the read-back, in either order


@dataclasses.dataclass(frozen=True)
class PredictedCheck:
    pin: str
    pin_edge: str                          # rise or fall
    reference: str
    reference_edge: str
    check: str                             # setup and hold, or clock-gating setup and hold
    timing_types: list[str]                # such as setup_rising and hold_rising
    when: str | None                       # condition on the pins before the edges, None when always
    exact: bool                            # False when the pins before the edges do not decide it
    dependent: list[str]                   # pin values before the edges where the order decides
    independent: list[str]                 # pin values before the edges where it does not
    states: int                            # stable states where the order decides
    example: OrderExample


@dataclasses.dataclass(frozen=True)
class PredictedWidth:
    """A pulse on one input that stores: from some reachable state, the input's change and its change back leave a
    state that later inputs tell apart from the one before the pulse."""
    pin: str
    level: str                             # high or low: the pin's level during the pulse
    dependent: list[str]                   # pin values before the pulse where it stores
    states: int                            # stable states from which it stores
    example: OrderExample                  # a state before the pulse, the read-back and the two outcomes


@dataclasses.dataclass(frozen=True)
class UnclassifiedPair:
    """Order-dependent input edges that map to no check type."""
    first: str                             # such as "D rise"
    second: str
    reason: str
    states: int
    example: OrderExample


@dataclasses.dataclass(frozen=True)
class ModulePath:
    source: str
    target: str
    kind: str                              # combinational, rising_edge or falling_edge
    sense: str                             # positive_unate, negative_unate or non_unate
    data: str | None                       # for an edge path, the input the output copies, with ! when inverted
    when: str | None                       # condition on the pins before the change, None when always
    exact: bool
    dependent: list[str]                   # pin values before a source change that moves the target
    independent: list[str]                 # pin values before a source change that leaves it
    changes: dict[str, int]                # states by source edge and target move, such as "rise to fall"


@dataclasses.dataclass(frozen=True)
class OrderAnalysis:
    model: str                             # VeriCell or switch
    function: str                          # the derived function's class, or why none fits
    states: int                            # stable states reached from the initialised state
    classes: int                           # of them, different through the outputs
    pairs: int                             # state and input pairs settled in both orders
    dependent: int                         # of them, order-dependent
    checks: list[PredictedCheck]
    widths: list[PredictedWidth]
    unclassified: list[UnclassifiedPair]
    paths: list[ModulePath]
    seconds: float


@dataclasses.dataclass(frozen=True)
class CellPredictions:
    cell: str
    vericell: OrderAnalysis | None
    switch: OrderAnalysis | None
    errors: list[str]                      # why a model could not be analysed
    declared_checks: list[DeclaredCheck]
    declared_paths: list[DeclaredPath]
    disagreements: list[str]
    analysed_by: RunOrigin

    @classmethod
    def load(cls, folder, cell):
        return load(cls, Path(folder) / f"{cell}.json", f"catra predictions {cell}")
