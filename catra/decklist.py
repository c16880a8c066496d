import argparse
import dataclasses
import json
import re
import shlex
import sys
import types
import typing
from pathlib import Path

import numpy as np

from . import arcs, capacitance, constraints, flow, ngspice, stimulus
from .kit import CORNERS, Kit, corner
from .records import RecordError, RunOrigin, Thresholds

LIST_DEFAULTS = {"corner": "tt", "views": "build/views", "build": "build", "predictions": "build/predictions"}
JOB_FIELDS = ("deck", "measure", "salt", "origin", "root", "key")

# A job file names its classes from these lists alone, so reading one never imports what the file chooses. The
# measures are those of the requests that flow.cell_flow makes, the only ones a ListingRunner sees.
MEASURES = {kind.__name__: kind for kind in (arcs.EdgeMeasure, capacitance.ChargeMeasure, constraints.ConstraintMeasure)}
PARTS = {kind.__name__: kind for kind in (ngspice.Deck, ngspice.ModelSection, RunOrigin, Thresholds, constraints.Check,
                                          stimulus.Situation)}
NUMPY_SCALARS = {kind.__name__: kind for kind in (np.float64, np.float32, np.int64, np.int32, np.bool_)}


class _Listed(Exception):
    """Ends a drive at the first round whose decks are not all in the cache."""

    def __init__(self, lines, decks):
        super().__init__(f"{len(lines)} of {decks} decks are not in the cache")
        self.lines = lines
        self.decks = decks


# JOB FILES

def run_line(job: Path) -> str:
    """The shell line that runs one job file from the checkout, with this interpreter."""
    command = [sys.executable, "-m", "catra", "decks", "--run", str(job)]
    return f"cd {shlex.quote(str(flow.ROOT))} && {shlex.join(command)}"


class _Garbled(Exception):
    """What makes a job file's text no job; read_job names it after the path."""


def _encode(value):
    """value as JSON, with each tuple, mapping, path, numpy scalar and registered dataclass tagged by its own object, so
    that the value read back has the same repr and so the same cache key."""
    kind = type(value)
    if value is None or kind in (bool, int, float, str):
        return value
    if kind is list:
        return [_encode(item) for item in value]
    if kind is tuple:
        return {"tuple": [_encode(item) for item in value]}
    if kind is dict:
        return {"dict": [[_encode(key), _encode(item)] for key, item in value.items()]}
    if isinstance(value, Path):
        return {"path": str(value)}

    # numpy scalars keep their type, because their repr, and so the cache key, names it
    if NUMPY_SCALARS.get(kind.__name__) is kind:
        return {"numpy": [kind.__name__, value.item()]}
    if MEASURES.get(kind.__name__) is kind or PARTS.get(kind.__name__) is kind:
        return {"class": kind.__name__, "fields": {field.name: _encode(getattr(value, field.name))
                                                   for field in dataclasses.fields(value)}}
    raise TypeError(f"a job file cannot hold a {kind.__module__}.{kind.__qualname__}; add its class to MEASURES or "
                    f"PARTS in catra/decklist.py")


def _fits(value, hint):
    origin, arguments = typing.get_origin(hint), typing.get_args(hint)
    if origin in (typing.Union, types.UnionType):
        return any(_fits(value, argument) for argument in arguments)
    if hint in (bool, int, float, str):
        return type(value) is hint
    if origin is list:
        return type(value) is list and all(_fits(item, arguments[0]) for item in value)
    if origin is tuple:
        return (type(value) is tuple and len(value) == len(arguments)
                and all(_fits(item, argument) for item, argument in zip(value, arguments)))
    if origin is dict:
        return type(value) is dict and all(_fits(key, arguments[0]) and _fits(item, arguments[1])
                                           for key, item in value.items())
    return isinstance(value, origin or hint)


def _decode(data, classes):
    """The value that _encode gave data; classes are those its outermost object may name."""
    if data is None or type(data) in (bool, int, float, str):
        return data
    if type(data) is list:
        return [_decode(item, PARTS) for item in data]
    if type(data) is dict and set(data) == {"class", "fields"}:
        name, fields = data["class"], data["fields"]
        if type(name) is not str or name not in classes:
            what = "measure class" if classes is MEASURES else "class"
            raise _Garbled(f"it names the unknown {what} {str(name)[:40]}")
        kind = classes[name]
        names = [field.name for field in dataclasses.fields(kind)]
        if type(fields) is not dict or sorted(fields) != sorted(names):
            raise _Garbled(f"its {name} does not have exactly the fields {', '.join(names)}")
        values = {field: _decode(fields[field], PARTS) for field in names}

        # A measure's own fields are left to the cache key, which run_command computes again from their repr.
        if classes is PARTS:
            hints = typing.get_type_hints(kind)
            for field, value in values.items():
                if not _fits(value, hints[field]):
                    raise _Garbled(f"its {name}.{field} is not a {getattr(hints[field], '__name__', hints[field])}")
        return kind(**values)
    tag, body = next(iter(data.items())) if type(data) is dict and len(data) == 1 else (None, None)
    if tag == "tuple" and type(body) is list:
        return tuple(_decode(item, PARTS) for item in body)
    if tag == "dict" and type(body) is list and all(type(pair) is list and len(pair) == 2 for pair in body):
        try:
            return {_decode(key, PARTS): _decode(item, PARTS) for key, item in body}
        except TypeError:
            raise _Garbled("it holds a mapping whose key cannot be one") from None
    if tag == "path" and type(body) is str:
        return Path(body)
    if (tag == "numpy" and type(body) is list and len(body) == 2 and body[0] in NUMPY_SCALARS
            and type(body[1]) in (bool, int, float)):
        return NUMPY_SCALARS[body[0]](body[1])
    raise _Garbled(f"it holds the unknown value {str(data)[:40]}")


def write_job(root: Path, key: str, request, origin: RunOrigin) -> Path:
    """The deck text in its run folder and the request as a JSON job file under root/decks, named by its cache key."""
    deck, measure, salt = request
    deck = dataclasses.replace(deck, netlist=deck.netlist.resolve())
    text = json.dumps({"deck": _encode(deck), "measure": _encode(measure), "salt": salt, "origin": _encode(origin),
                       "root": str(root), "key": key}) + "\n"

    folder = root / "runs" / deck.cell / deck.corner / deck.job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.text)
    job = root / "decks" / f"{key}.json"
    job.parent.mkdir(parents=True, exist_ok=True)
    temporary = job.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(job)
    return job


def read_job(path: Path) -> dict:
    """The request of a job file; a missing file or one that is not a job is a one-line error."""
    if not path.is_file():
        raise RecordError(f"job file {path} does not exist; list the round again with catra decks --list")
    try:
        return _job(path.read_bytes())
    except _Garbled as error:
        raise RecordError(f"job file {path} is not a job written by catra decks --list: {error}") from None


def _job(content):
    # a pickle of protocol 2 or later starts with the PROTO opcode 0x80, and JSON text never does
    if content.startswith(b"\x80"):
        raise _Garbled("it is a pickle, which catra no longer reads; list the round again to write JSON jobs")
    try:
        data = json.loads(content)
    except (ValueError, RecursionError):
        raise _Garbled("it is not JSON") from None
    if type(data) is not dict or sorted(data) != sorted(JOB_FIELDS):
        raise _Garbled(f"it does not have exactly the fields {', '.join(JOB_FIELDS)}")
    for name in ("salt", "root", "key"):
        if type(data[name]) is not str:
            raise _Garbled(f"its {name} is not a text")
    if not re.fullmatch(r"[0-9a-f]{64}", data["key"]):
        raise _Garbled("its key is not a SHA-256 in hex")
    if type(data["measure"]) is not dict or "class" not in data["measure"]:
        raise _Garbled("its measure names no class")
    try:
        job = {"deck": _decode(data["deck"], PARTS), "measure": _decode(data["measure"], MEASURES),
               "salt": data["salt"], "origin": _decode(data["origin"], PARTS), "root": Path(data["root"]),
               "key": data["key"]}
    except RecursionError:
        raise _Garbled("it nests too deep") from None
    if not isinstance(job["deck"], ngspice.Deck) or not isinstance(job["origin"], RunOrigin):
        raise _Garbled("its deck or origin is not one")
    return job


# ROUNDS FROM THE CACHE

class ListingRunner:
    """A Driver's runner that answers each round from the cache alone.

    The first round with a deck missing from the cache is written out as job files, one shell line each, and the
    drive stops there."""

    def __init__(self):
        self.rounds = 0                  # rounds answered from the cache

    def __call__(self, requests, workers, root, keep_raw, origin):
        root = Path(root).resolve()
        entries = [ngspice.cache_entry(deck, measure, salt, root) for deck, measure, salt in requests]
        missing = [(entry.stem, request) for entry, request in zip(entries, requests) if not entry.exists()]
        if missing:
            lines = [run_line(write_job(root, key, request, origin)) for key, request in missing]
            raise _Listed(lines, len(requests))
        self.rounds += 1
        return [ngspice.read_entry(entry) for entry in entries]


def listed(cells, corner_name, views: Path, root: Path, jobs=1, log=lambda text: print(text, file=sys.stderr),
           predictions: Path = None):
    """The shell lines of the current round's decks that are not in the cache; none when every round is there."""
    corner(corner_name)
    models = flow.corner_models(corner_name, Kit())
    works = [flow.prepare(cell, corner_name, Path(views).resolve(), models, predictions) for cell in cells]
    runner = ListingRunner()
    driver = flow.Driver(jobs, Path(root).resolve(), origin=flow.current_origin(1), log=log, runner=runner)
    try:
        driver.run({work.cell: flow.cell_flow(work) for work in works})
    except _Listed as listing:
        log(f"round {runner.rounds}: {listing}; run the lines, then list again")
        return listing.lines
    log("every round is in the cache")
    return []


# COMMANDS

def list_command(arguments):
    if not arguments.cells:
        raise ValueError("decks --list needs the cells to characterise")
    options = dict(LIST_DEFAULTS, **{name: value for name, value in vars(arguments).items() if name in LIST_DEFAULTS})
    lines = listed(arguments.cells, options["corner"], Path(options["views"]), Path(options["build"]),
                   predictions=Path(options["predictions"]).resolve())
    for line in lines:
        print(line, flush=True)
    return 0


def run_command(arguments):
    given = ["cells"] * bool(arguments.cells) + [f"--{name}" for name in LIST_DEFAULTS if name in vars(arguments)]
    if given:
        raise ValueError(f"decks --run takes the job file alone, not {', '.join(given)}")
    path = Path(arguments.run)
    job = read_job(path)
    if (job["root"] / "cache" / f"{job['key']}.json").exists():
        return 0

    # the models are hashed again here, so that another kit at the same path gives another key
    deck = job["deck"]
    deck = dataclasses.replace(deck, models=ngspice.model_section(deck.models.library, deck.models.section))
    key = ngspice.cache_entry(deck, job["measure"], job["salt"], job["root"]).stem
    if key != job["key"]:
        raise RecordError(f"job file {path}: this machine gives the deck the cache key {key[:16]}, not "
                          f"{job['key'][:16]}, because its ngspice, the cell netlist, the model files or catra's "
                          f"code differ from those of the listing machine")
    result = ngspice.run(deck, job["measure"], job["root"], False, job["salt"], job["origin"])
    print(f"{deck.cell} {deck.corner} {deck.job}: {len(result.points)} points, "
          f"{result.cpu_seconds:.1f} s of ngspice CPU", flush=True)
    return 0


def decks_command(arguments):
    if arguments.run:
        return run_command(arguments)
    return list_command(arguments)


def add_command(commands):
    """Add the decks subcommand to the subparsers of catra's command line."""
    text = "list the decks of the current round that are not in the cache, or run one of them"
    command = commands.add_parser("decks", help=text, description=text)
    command.set_defaults(function=decks_command)
    action = command.add_mutually_exclusive_group(required=True)
    action.add_argument("--list", action="store_true",
                        help="print one shell line for each deck of the current round that is not in the cache")
    action.add_argument("--run", metavar="JOB", help="run one job file that --list wrote into the cache")

    # an option that is not given stays out of the namespace and --list fills in its default, so that --run can
    # refuse every option it does not use
    command.add_argument("cells", nargs="*", help="full cell names, such as sky130_fd_sc_hd__dlxtp_1 (--list only)")
    command.add_argument("--corner", default=argparse.SUPPRESS,
                         help=f"corner, one of {', '.join(CORNERS)} (--list only, default tt)")
    command.add_argument("--views", default=argparse.SUPPRESS,
                         help="folder of the extracted kit views (--list only, default build/views)")
    command.add_argument("--build", default=argparse.SUPPRESS,
                         help="folder of the run folders, the deck cache and the job files "
                              "(--list only, default build)")
    command.add_argument("--predictions", default=argparse.SUPPRESS,
                         help="folder of the records of catra predictions, whose checks are measured "
                              "(--list only, default build/predictions)")
    return command
