import contextlib
import dataclasses
import hashlib
import json
import os
import re
import shutil
import signal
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


class ModelError(ValueError):
    pass


# MODEL LIBRARY SECTIONS

# .include and .inc take a path, .lib a path and a section; a .lib with one word opens a section
REFERENCE = re.compile(r"""^\s*\.(?:(?:include|inc)\s+(?P<include>"[^"]+"|'[^']+'|\S+)"""
                       r"""|lib\s+(?P<library>"[^"]+"|'[^']+'|\S+)\s+(?P<section>\S+))""", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class ModelSection:
    """A corner's section of a model library, as the lines a deck takes in place of .lib."""
    library: Path
    section: str
    lines: tuple             # the section's .param, .include and .lib lines, paths made absolute
    files: tuple             # every file those lines reach, directly or through the files they include
    digest: str              # SHA-256 over the path and content of every reached file


def _reference(line, folder):
    """The absolute path a .include, .inc or two-word .lib line names, and the line rewritten with it; else None."""
    found = REFERENCE.match(line)
    if not found:
        return None
    named = (found["include"] or found["library"]).strip("\"'")
    path = Path(named) if Path(named).is_absolute() else folder / named
    if found["include"]:
        return path, f'.include "{path}"'
    return path, f'.lib "{path}" {found["section"]}'


@cache
def model_section(library: Path, section: str) -> ModelSection:
    """The lines of section in library with absolute paths, and a digest of every file they reach.

    Loading the section's own lines takes ngspice a fraction of a second, where .lib of the combined library takes
    several seconds a deck."""
    library = Path(library).resolve()
    if not library.is_file():
        raise ModelError(f"model library {library} does not exist")
    text = library.read_text(errors="replace").splitlines()
    opening = [number for number, line in enumerate(text)
               if re.fullmatch(rf"\s*\.lib\s+{re.escape(section)}\s*", line, re.IGNORECASE)]
    if not opening:
        raise ModelError(f"model library {library} has no section {section}")

    lines, starts = [], []
    for number in range(opening[0] + 1, len(text)):
        line = text[number].strip()
        if re.match(r"\.endl\b", line, re.IGNORECASE):
            break
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        reference = _reference(line, library.parent)
        if reference:
            starts.append(reference[0])
            lines.append(reference[1])
        elif re.match(r"\.param\b", line, re.IGNORECASE):
            lines.append(line)
        else:
            raise ModelError(f"line {number + 1} of {library}, in section {section}, is not a .param, .include or "
                             f".lib line: {line}")
    else:
        raise ModelError(f"section {section} of model library {library} has no .endl")

    # every reached file, read once
    contents, queue = {}, [(path, library) for path in starts]
    while queue:
        path, parent = queue.pop(0)
        path = path.resolve()
        if path in contents:
            continue
        if not path.is_file():
            raise ModelError(f"{path}, reached from {parent} by section {section}, does not exist")
        contents[path] = path.read_bytes()
        for line in contents[path].decode(errors="replace").splitlines():
            reference = _reference(line, path.parent)
            if reference:
                queue.append((reference[0], path))
    digest = hashlib.sha256()
    for path in sorted(contents):
        digest.update(str(path).encode() + b"\0" + contents[path] + b"\0")
    return ModelSection(library, section, tuple(lines), tuple(sorted(contents)), digest.hexdigest())


@dataclasses.dataclass
class Deck:
    cell: str
    corner: str
    job: str                 # unique name of this deck within its cell and corner
    text: str
    raws: list[str]          # raw files the control script writes, one for each point
    netlist: Path
    models: ModelSection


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
    """SHA-256 of the deck, .spiceinit, the netlist, every model file the deck reaches, ngspice's version and the
    salt."""
    digest = hashlib.sha256()
    for part in (deck.text, "\n".join(SPICEINIT), deck.netlist.read_text(), deck.models.digest, version(), salt):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def cache_entry(deck: Deck, measure, salt: str, root: Path) -> Path:
    """Where the measurements of the deck are cached, whether or not they are there yet."""
    return Path(root) / "cache" / f"{deck_key(deck, salt + repr(measure))}.json"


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
    entry = cache_entry(deck, measure, salt, root)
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

    extra = sorted(path.name for path in folder.glob("*.raw") if path.name not in deck.raws)
    if extra:
        raise SimulationError(f"{folder / 'deck.sp'} wrote raw files that no point expects: {extra}")
    if hasattr(measure, "read_deck"):
        # a deck that decides in its own control script prints its results, and writes raw files only for some runs
        points = measure.read_deck(folder, (folder / "ngspice.log").read_text(errors="replace"))
        if not keep_raw:
            for name in deck.raws:
                (folder / name).unlink(missing_ok=True)
    else:
        points = []
        for index, name in enumerate(deck.raws):
            path = folder / name
            if not path.exists():
                raise SimulationError(f"{folder / 'deck.sp'} wrote no {name}; the deck is void")
            plots = rawfile.read(path)
            points.append(measure(index, plots))
            if not keep_raw:
                path.unlink()

    entry.parent.mkdir(parents=True, exist_ok=True)
    temporary = entry.with_suffix(".tmp")
    temporary.write_text(json.dumps({"cell": deck.cell, "corner": deck.corner, "job": deck.job,
                                     "origin": to_json(origin), "cpu_seconds": cpu_seconds, "points": points}))
    temporary.replace(entry)
    return DeckResult(points, origin, False, cpu_seconds)


def _default_interrupt():
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def simulate(folder: Path, deck: str = "deck.sp", environment: dict = None):
    """Run ngspice on deck from folder, its output in folder/ngspice.log; returns its exit code and CPU seconds."""
    with open(folder / "ngspice.log", "wb") as log:
        # A pool worker ignores SIGINT and an ignored signal stays ignored across exec, so the child takes the
        # default back. Ctrl-C then ends ngspice, and the deck is void.
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT, preexec_fn=_default_interrupt)

        # Popen's wait drops the child's resource usage, so wait4 reaps it instead
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def read_entry(entry: Path) -> DeckResult:
    """The DeckResult of a cache entry; an entry that is not JSON or lacks a field is an error."""
    try:
        stored = json.loads(entry.read_text())
    except json.JSONDecodeError:
        raise RecordError(f"cache entry {entry} is not JSON; delete that file") from None
    if not isinstance(stored, dict) or "origin" not in stored or "points" not in stored:
        raise RecordError(f"cache entry {entry} lacks the run that simulated it; delete that file")
    seconds = stored.get("cpu_seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)):
        raise RecordError(f"cache entry {entry} lacks the CPU time of its run; delete that file")
    return DeckResult(stored["points"], from_json(RunOrigin, stored["origin"], str(entry)), True, float(seconds))


def _ignore_interrupt():
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})


@contextlib.contextmanager
def worker_pool(workers: int):
    """A process pool whose workers ignore SIGINT, so that Ctrl-C reaches this process alone and no worker prints a
    traceback. On any exception, work not started is cancelled and running work is awaited."""
    pool = ProcessPoolExecutor(max_workers=workers, initializer=_ignore_interrupt)

    # The first submit forks every worker. SIGINT is held back meanwhile, so that no worker takes it before its
    # initializer ignores it; this process gets it once the mask is restored.
    held = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        pool.submit(int)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, held)
    try:
        yield pool
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)


def run_all(requests, jobs: int | None = None, root: Path = Path("build"), keep_raw: bool = False,
            origin: RunOrigin = None, progress=None):
    """Run (deck, measure, salt) requests in a pool of worker processes; returns their DeckResults in order.

    progress(index, result), when given, is called in this process as each request finishes."""
    workers = pool_size(jobs)
    results = [None] * len(requests)
    if workers == 1 or len(requests) == 1:
        for index, (deck, measure, salt) in enumerate(requests):
            results[index] = run(deck, measure, root, keep_raw, salt, origin)
            if progress:
                progress(index, results[index])
        return results
    with worker_pool(min(workers, len(requests))) as pool:
        futures = {pool.submit(run, deck, measure, root, keep_raw, salt, origin): index
                   for index, (deck, measure, salt) in enumerate(requests)}
        while futures:
            done, _ = wait(futures, return_when=FIRST_COMPLETED)
            for future in done:
                index = futures.pop(future)
                results[index] = future.result()
                if progress:
                    progress(index, results[index])
    return results
