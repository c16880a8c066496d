import dataclasses
import hashlib
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from functools import cache
from pathlib import Path

import jinja2

from . import rawfile
from .records import RecordError, RunOrigin, from_json, to_json

DECKS = Path(__file__).parent / "decks"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set filetype=binary"]

# ngspice keeps going after many failures inside a .control script, so the log is read as well as the exit code
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|simulation interrupted|could not find|"
    r"unknown (subckt|model|device|parameter)|no such vector|singular matrix|not a valid|can't find|cannot find|"
    r"no convergence|gmin stepping failed|source stepping failed",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Deck:
    cell: str
    corner: str
    job: str                 # unique name of this deck within its cell and corner
    text: str
    raws: list[str]          # raw files the control script writes, one for each point
    netlist: Path
    models: Path


@dataclasses.dataclass
class DeckResult:
    points: list             # one measurement for each point of the deck
    origin: RunOrigin        # the run that simulated the deck
    cached: bool             # read from the cache rather than simulated by this run
    cpu_seconds: float       # user and system time of the ngspice process that simulated the deck


def pool_size(requested: int | None = None) -> int:
    """Workers for the deck pool: the cores this process may run on, unless asked for fewer."""
    cores = len(os.sched_getaffinity(0))
    if requested is None:
        return cores
    if requested < 1:
        raise ValueError(f"the pool needs at least one worker, not {requested}")
    return requested


@cache
def version() -> str:
    found = shutil.which("ngspice")
    if not found:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run([found, "--version"], capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if "ngspice" in line.lower()]
    if result.returncode != 0 or not lines:
        raise SimulationError(f"ngspice --version failed: {result.stdout}{result.stderr}")
    return lines[0].strip(" *")


def render(template: str, **context) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return environment.get_template(template).render(**context)


def deck_key(deck: Deck, salt: str = "") -> str:
    """SHA-256 of the deck, .spiceinit, the netlist, the model file's path and size, ngspice's version and the salt."""
    digest = hashlib.sha256()
    for part in (deck.text, "\n".join(SPICEINIT), deck.netlist.read_text(), str(deck.models),
                 str(deck.models.stat().st_size), version(), salt):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def check_log(text: str, returncode: int, where: str) -> None:
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode} in {where}: {tail(text)}")
    found = FAILURES.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise SimulationError(f"ngspice reported '{line.strip()}' in {where}")


def tail(text: str, lines: int = 8) -> str:
    return " | ".join(text.strip().splitlines()[-lines:])


def run(deck: Deck, measure, root: Path = Path("build"), keep_raw: bool = False, salt: str = "",
        origin: RunOrigin = None) -> DeckResult:
    """Measurements of every point of the deck, from the cache or from a fresh ngspice run by origin.

    measure(index, plots) turns the plots of point index into a JSON-able value. Any ngspice error, a missing raw file
    or a failed measurement voids the whole deck and writes no cache entry."""
    if origin is None:
        raise ValueError("a deck runs on behalf of a run; give its origin")
    key = deck_key(deck, salt + repr(measure))
    entry = root / "cache" / f"{key}.json"
    if entry.exists():
        return read_entry(entry)

    folder = root / "runs" / deck.cell / deck.corner / deck.job
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(deck.text)
    returncode, cpu_seconds = simulate(folder)
    check_log((folder / "ngspice.log").read_text(errors="replace"), returncode, str(folder / "deck.sp"))

    points = []
    for index, name in enumerate(deck.raws):
        path = folder / name
        if not path.exists():
            raise SimulationError(f"{folder / 'deck.sp'} wrote no {name}; the deck is void")
        plots = rawfile.read(path)
        points.append(measure(index, plots))
        if not keep_raw:
            path.unlink()
    extra = sorted(path.name for path in folder.glob("*.raw") if path.name not in deck.raws)
    if extra:
        raise SimulationError(f"{folder / 'deck.sp'} wrote raw files that no point expects: {extra}")

    entry.parent.mkdir(parents=True, exist_ok=True)
    temporary = entry.with_suffix(".tmp")
    temporary.write_text(json.dumps({"cell": deck.cell, "corner": deck.corner, "job": deck.job,
                                     "origin": to_json(origin), "cpu_seconds": cpu_seconds, "points": points}))
    temporary.replace(entry)
    return DeckResult(points, origin, False, cpu_seconds)


def simulate(folder: Path):
    """Run ngspice on deck.sp in folder, its output in ngspice.log; returns its exit code and CPU seconds."""
    with open(folder / "ngspice.log", "wb") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)

        # Popen's wait drops the child's resource usage, so wait4 reaps it instead
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def read_entry(entry: Path) -> DeckResult:
    """The DeckResult of a cache entry; an entry that is not JSON or lacks a field is an error."""
    try:
        stored = json.loads(entry.read_text())
    except json.JSONDecodeError:
        raise RecordError(f"cache entry {entry} is not JSON; delete build/cache") from None
    if not isinstance(stored, dict) or "origin" not in stored or "points" not in stored:
        raise RecordError(f"cache entry {entry} lacks the run that simulated it; delete build/cache")
    seconds = stored.get("cpu_seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)):
        raise RecordError(f"cache entry {entry} lacks the CPU time of its run; delete build/cache")
    return DeckResult(stored["points"], from_json(RunOrigin, stored["origin"], str(entry)), True, float(seconds))


def run_all(requests, jobs: int | None = None, root: Path = Path("build"), keep_raw: bool = False,
            origin: RunOrigin = None):
    """Run (deck, measure, salt) requests in a pool of worker processes; returns their DeckResults in order."""
    workers = pool_size(jobs)
    results = [None] * len(requests)
    if workers == 1 or len(requests) == 1:
        for index, (deck, measure, salt) in enumerate(requests):
            results[index] = run(deck, measure, root, keep_raw, salt, origin)
        return results
    with ProcessPoolExecutor(max_workers=min(workers, len(requests))) as pool:
        futures = {pool.submit(run, deck, measure, root, keep_raw, salt, origin): index
                   for index, (deck, measure, salt) in enumerate(requests)}
        while futures:
            done, _ = wait(futures, return_when=FIRST_COMPLETED)
            for future in done:
                results[futures.pop(future)] = future.result()
    return results
