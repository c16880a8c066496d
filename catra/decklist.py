import argparse
import dataclasses
import pickle
import shlex
import sys
from pathlib import Path

from . import flow, ngspice
from .kit import CORNERS, Kit, corner
from .records import RecordError, RunOrigin

LIST_DEFAULTS = {"corner": "tt", "views": "build/views", "build": "build", "predictions": "build/predictions"}
JOB_FIELDS = {"deck": ngspice.Deck, "measure": object, "salt": str, "origin": RunOrigin, "root": Path, "key": str}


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


def write_job(root: Path, key: str, request, origin: RunOrigin) -> Path:
    """The deck text in its run folder and the request as a job file under root/decks, named by its cache key."""
    deck, measure, salt = request
    deck = dataclasses.replace(deck, netlist=deck.netlist.resolve())
    folder = root / "runs" / deck.cell / deck.corner / deck.job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.text)

    job = root / "decks" / f"{key}.pickle"
    job.parent.mkdir(parents=True, exist_ok=True)
    temporary = job.with_suffix(".tmp")
    temporary.write_bytes(pickle.dumps({"deck": deck, "measure": measure, "salt": salt, "origin": origin,
                                        "root": root, "key": key}))
    temporary.replace(job)
    return job


def read_job(path: Path) -> dict:
    """The request of a job file; a missing file or one that is not a job is a one-line error."""
    if not path.is_file():
        raise RecordError(f"job file {path} does not exist; list the round again with catra decks --list")
    garbled = RecordError(f"job file {path} is not a job written by catra decks --list")

    # unpickling arbitrary bytes can raise almost any exception, so every one of them means a garbled file
    try:
        job = pickle.loads(path.read_bytes())
    except Exception:
        raise garbled from None
    if not isinstance(job, dict) or set(job) != set(JOB_FIELDS):
        raise garbled
    if not all(isinstance(job[name], kind) for name, kind in JOB_FIELDS.items()):
        raise garbled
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
