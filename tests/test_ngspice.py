import dataclasses
import hashlib
import json
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from catra import arcs, ngspice
from catra.records import RecordError, RunOrigin, to_json

from conftest import TEST_ORIGIN

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FF = 1e-15

# Log texts below are excerpts of ngspice 45 runs on small decks of our own.
CLEAN_LOG = """
Note: Compatibility modes selected: hs a


Circuit: * flow_rc tt rc

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
a                                            0
y                                            0
va#branch                                    0


No. of Data Rows : 1507
binary raw file "p1.raw"
ngspice-45 done
"""

UNKNOWN_SUBCKT = """Error: unknown subckt: x1 a 0 nocell
    in line no. 3 from file subckt.sp
    Simulation interrupted due to error!
"""

TIMESTEP = """doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 4.52024e-26: trouble with node "b"
"""

ABORTED = """tran simulation(s) aborted
"""

UNKNOWN_MODEL = """Error on line 3 or its substitute:
  m.xdut.m1 y a vpwr vpb nofet_p w=1u l=0.15u
could not find a valid modelname
"""


# POOL SIZE

def test_pool_size_follows_narrowed_affinity():
    probe = "import os; from catra.ngspice import pool_size; print(pool_size(), os.cpu_count())"
    result = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", probe], capture_output=True, text=True,
                            cwd=Path(__file__).parent.parent)
    assert result.returncode == 0, result.stderr
    workers, cpu_count = (int(word) for word in result.stdout.split())
    assert workers == 1
    assert cpu_count == os.cpu_count()


def test_pool_size_default_is_the_affinity():
    assert ngspice.pool_size() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("requested", [1, 3, 64])
def test_pool_size_explicit_request(requested):
    assert ngspice.pool_size(requested) == requested


@pytest.mark.parametrize("requested", [0, -2])
def test_pool_size_needs_a_worker(requested):
    with pytest.raises(ValueError, match="at least one worker"):
        ngspice.pool_size(requested)


# LOG CHECK

def test_check_log_clean():
    ngspice.check_log(CLEAN_LOG, 0, "deck.sp")


def test_check_log_nonzero_exit():
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        ngspice.check_log(CLEAN_LOG, 1, "deck.sp")


@pytest.mark.parametrize("excerpt, line", [
    (UNKNOWN_SUBCKT, "Error: unknown subckt: x1 a 0 nocell"),
    (TIMESTEP, "doAnalyses: TRAN:  Timestep too small"),
    (ABORTED, "tran simulation(s) aborted"),
    (UNKNOWN_MODEL, "Error on line 3 or its substitute:"),
], ids=["unknown subckt", "timestep too small", "aborted", "unknown model"])
def test_check_log_error_line_with_zero_exit(excerpt, line):
    head, tail = CLEAN_LOG.split("No. of Data Rows")
    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.check_log(head + excerpt + "\nNo. of Data Rows" + tail, 0, "deck.sp")
    assert line in str(failure.value)


# RUNS AND THE CACHE

def rc_deck(setting, planner, sides, job, loads=(100 * FF,), slew=10 * PS):
    # a settled transient for the rise and one for the fall at each load
    pair = (sides["rise"][0], sides["fall"][0])
    points = [point for load in loads for point in arcs.build_points(setting, planner, pair, slew, load, 6e4)]
    return arcs.edge_request(setting, job, points)


def cache_entries(root):
    return sorted((root / "cache").glob("*")) if (root / "cache").exists() else []


@pytest.fixture
def rc_setting(flow_setting):
    return flow_setting("flow_rc", CASES / "flow_rc.spice")


@pytest.mark.ngspice
def test_run_unknown_model(tmp_path, flow_setting, rc_planner, rc_sides):
    setting = flow_setting("flow_unknown_model", CASES / "flow_unknown_model.spice")
    deck, measure, salt = rc_deck(setting, rc_planner, rc_sides, "unknown")
    with pytest.raises(ngspice.SimulationError, match="could not find a valid modelname"):
        ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN)
    assert cache_entries(tmp_path) == []


@pytest.mark.ngspice
def test_run_raw_file_never_written(tmp_path, rc_setting, rc_planner, rc_sides):
    deck, measure, salt = rc_deck(rc_setting, rc_planner, rc_sides, "missing")
    assert deck.raws == ["p0.raw", "p1.raw"]
    deck = dataclasses.replace(deck, raws=deck.raws + ["p2.raw"])
    with pytest.raises(ngspice.SimulationError, match="wrote no p2.raw"):
        ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN)
    assert cache_entries(tmp_path) == []


@pytest.mark.ngspice
def test_run_raw_file_no_point_expects(tmp_path, rc_setting, rc_planner, rc_sides):
    deck, measure, salt = rc_deck(rc_setting, rc_planner, rc_sides, "extra", loads=(100 * FF, 50 * FF))
    deck = dataclasses.replace(deck, raws=deck.raws[:1])
    with pytest.raises(ngspice.SimulationError, match=r"no point expects: \['p1.raw', 'p2.raw', 'p3.raw'\]"):
        ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN)
    assert cache_entries(tmp_path) == []


@pytest.mark.ngspice
def test_run_caches_under_the_deck_hash(tmp_path, rc_setting, rc_planner, rc_sides, monkeypatch):
    deck, measure, salt = rc_deck(rc_setting, rc_planner, rc_sides, "cached")
    first = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN)
    points = first.points
    assert not first.cached and first.origin == TEST_ORIGIN
    assert first.cpu_seconds > 0

    digest = hashlib.sha256()
    for part in (deck.text, "\n".join(ngspice.SPICEINIT), deck.netlist.read_text(), deck.models.digest,
                 ngspice.version(), salt + repr(measure)):
        digest.update(part.encode() + b"\0")
    entry = tmp_path / "cache" / f"{digest.hexdigest()}.json"
    assert cache_entries(tmp_path) == [entry]
    stored = json.loads(entry.read_text())
    assert stored["points"] == points
    assert stored["cpu_seconds"] == first.cpu_seconds

    # a second run must come from the cache alone
    def no_ngspice(*args, **kwargs):
        raise AssertionError(f"ngspice started again: {args}")
    monkeypatch.setattr(ngspice.subprocess, "run", no_ngspice)
    monkeypatch.setattr(ngspice.subprocess, "Popen", no_ngspice)
    shutil.rmtree(tmp_path / "runs")
    later = RunOrigin(commit="later", date="2026-12-21 00:00:00 UTC", cpus="0-7", workers=8)
    second = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=later)
    assert second.points == points
    assert second.cached and second.origin == TEST_ORIGIN
    assert second.cpu_seconds == first.cpu_seconds
    assert not (tmp_path / "runs").exists()


@pytest.mark.ngspice
def test_run_times_the_ngspice_process(tmp_path, rc_setting, rc_planner, rc_sides):
    deck, measure, salt = rc_deck(rc_setting, rc_planner, rc_sides, "timed", loads=(100 * FF, 50 * FF))
    ngspice.version()

    def children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    before = children()
    result = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN)
    assert result.cpu_seconds > 0
    assert result.cpu_seconds == pytest.approx(children() - before, abs=1e-5)


def planted_entry(root, deck, measure, salt, stored):
    """A cache entry of our own under the deck's key; a str is written as it is, anything else as JSON."""
    entry = root / "cache" / f"{ngspice.deck_key(deck, salt + repr(measure))}.json"
    entry.parent.mkdir(parents=True, exist_ok=True)
    entry.write_text(stored if isinstance(stored, str) else json.dumps(stored))
    return entry


@pytest.mark.ngspice
@pytest.mark.parametrize("seconds", [12.5, 0, 3])
def test_cached_run_returns_the_stored_cpu_seconds(tmp_path, rc_setting, rc_planner, rc_sides, seconds):
    deck, measure, salt = rc_deck(rc_setting, rc_planner, rc_sides, "stored")
    planted_entry(tmp_path, deck, measure, salt,
                  {"origin": to_json(TEST_ORIGIN), "cpu_seconds": seconds, "points": [[{"delay": 1e-11}]]})
    result = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN)
    assert result == ngspice.DeckResult([[{"delay": 1e-11}]], TEST_ORIGIN, True, seconds)
    assert not (tmp_path / "runs").exists()


GOOD_ENTRY = {"origin": to_json(TEST_ORIGIN), "cpu_seconds": 12.5, "points": []}


@pytest.mark.ngspice
@pytest.mark.parametrize("stored, message", [
    ({key: value for key, value in GOOD_ENTRY.items() if key != "cpu_seconds"}, "lacks the CPU time"),
    (dict(GOOD_ENTRY, cpu_seconds="12.5"), "lacks the CPU time"),
    (dict(GOOD_ENTRY, cpu_seconds=True), "lacks the CPU time"),
    (dict(GOOD_ENTRY, cpu_seconds=None), "lacks the CPU time"),
    ({key: value for key, value in GOOD_ENTRY.items() if key != "origin"}, "lacks the run that simulated it"),
    ([GOOD_ENTRY], "lacks the run that simulated it"),
    (json.dumps(GOOD_ENTRY)[:-1], "is not JSON"),
], ids=["no cpu_seconds", "text", "bool", "null", "no origin", "list", "cut short"])
def test_garbled_cache_entry_is_an_error(tmp_path, rc_setting, rc_planner, rc_sides, stored, message):
    deck, measure, salt = rc_deck(rc_setting, rc_planner, rc_sides, "garbled")
    entry = planted_entry(tmp_path, deck, measure, salt, stored)
    with pytest.raises(RecordError, match=message) as failure:
        ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN)
    assert str(failure.value).startswith(f"cache entry {entry} ")
    assert "\n" not in str(failure.value)
    assert not (tmp_path / "runs").exists()


@pytest.mark.ngspice
def test_deck_key_follows_the_netlist_text(tmp_path, flow_setting, rc_planner, rc_sides):
    netlist = tmp_path / "flow_rc.spice"
    shutil.copy(CASES / "flow_rc.spice", netlist)
    deck, _, salt = rc_deck(flow_setting("flow_rc", netlist), rc_planner, rc_sides, "key")
    first = ngspice.deck_key(deck, salt)
    assert ngspice.deck_key(deck, salt) == first
    assert ngspice.deck_key(deck, salt + "x") != first

    netlist.write_text(netlist.read_text().replace("10k", "10.1k"))
    edited, _, _ = rc_deck(flow_setting("flow_rc", netlist), rc_planner, rc_sides, "key")
    assert edited.text == deck.text
    assert ngspice.deck_key(edited, salt) != first


@pytest.mark.ngspice
@pytest.mark.parametrize("keep_raw", [False, True])
def test_run_raw_files_kept_only_when_asked(tmp_path, rc_setting, rc_planner, rc_sides, keep_raw):
    deck, measure, salt = rc_deck(rc_setting, rc_planner, rc_sides, "raw", loads=(100 * FF, 50 * FF))
    ngspice.run(deck, measure, root=tmp_path, keep_raw=keep_raw, salt=salt, origin=TEST_ORIGIN)
    folder = tmp_path / "runs" / deck.cell / deck.corner / deck.job
    assert (folder / "ngspice.log").is_file()
    kept = [f"p{index}.raw" for index in range(4)] if keep_raw else []
    assert sorted(path.name for path in folder.glob("*.raw")) == kept


@pytest.mark.ngspice
def test_run_all_keeps_request_order(tmp_path, rc_setting, rc_planner, rc_sides):
    # the first request is the longest, so that the pool finishes the second one first
    requests = [rc_deck(rc_setting, rc_planner, rc_sides, "slow", loads=(100 * FF, 80 * FF, 60 * FF)),
                rc_deck(rc_setting, rc_planner, rc_sides, "fast", loads=(10 * FF,))]
    pooled = [result.points for result in ngspice.run_all(requests, jobs=2, root=tmp_path / "pool", origin=TEST_ORIGIN)]
    serial = [ngspice.run(deck, measure, tmp_path / "serial", salt=salt, origin=TEST_ORIGIN).points
              for deck, measure, salt in requests]
    assert pooled == serial
    assert [len(points) for points in pooled] == [6, 2]
    assert pooled[0][0][0]["delay"] > 5 * pooled[1][0][0]["delay"]


@pytest.mark.ngspice
def test_measure_settings_enter_the_key(tmp_path, rc_setting, rc_planner, rc_sides):
    deck, measure, salt = rc_deck(rc_setting, rc_planner, rc_sides, "thresholds")
    first = ngspice.run(deck, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points
    thresholds = dataclasses.replace(measure.thresholds, output={"rise": 0.4, "fall": 0.4})
    second = ngspice.run(deck, dataclasses.replace(measure, thresholds=thresholds), root=tmp_path, salt=salt,
                         origin=TEST_ORIGIN).points
    assert len(cache_entries(tmp_path)) == 2
    assert first[0][0]["delay"] != second[0][0]["delay"]


# MODEL LIBRARY SECTIONS

LIBRARY = CASES / "model_library"


def section_copy(tmp_path):
    copy = tmp_path / "model_library"
    shutil.copytree(LIBRARY, copy)
    return copy


def test_section_lines_with_absolute_paths():
    section = ngspice.model_section(LIBRARY / "library.spice", "tt")
    root = LIBRARY.resolve()
    assert section.lines == (
        ".param corner_factor=1", ".param long_value=1 2",
        f'.include "{root / "corners/tt.spice"}"', f'.include "{root / "shared/common.spice"}"',
        f'.lib "{root / "shared/extra.spice"}" typical')


def test_section_reaches_nested_files():
    section = ngspice.model_section(LIBRARY / "library.spice", "tt")
    root = LIBRARY.resolve()
    assert section.files == tuple(sorted(root / name for name in (
        "corners/tt.spice", "shared/common.spice", "shared/extra.spice", "shared/nested.spice")))


def test_one_byte_of_a_nested_file_changes_the_digest_and_the_deck_key(tmp_path, rc_setting, rc_planner, rc_sides):
    copy = section_copy(tmp_path)
    first = ngspice.model_section(copy / "library.spice", "tt")
    nested = copy / "shared" / "nested.spice"
    nested.write_text(nested.read_text().replace("rvia=2", "rvia=3"))
    ngspice.model_section.cache_clear()
    second = ngspice.model_section(copy / "library.spice", "tt")
    assert second.lines == first.lines and second.digest != first.digest

    deck, measure, salt = rc_deck(rc_setting, rc_planner, rc_sides, "digest")
    keys = [ngspice.deck_key(dataclasses.replace(deck, models=models), salt) for models in (first, second)]
    assert keys[0] != keys[1]


def test_a_section_is_read_once_in_a_process(tmp_path):
    copy = section_copy(tmp_path)
    first = ngspice.model_section(copy / "library.spice", "tt")
    (copy / "shared" / "nested.spice").write_text("* changed after the first read\n")
    assert ngspice.model_section(copy / "library.spice", "tt") is first


def test_missing_reached_file_is_one_line():
    with pytest.raises(ngspice.ModelError, match=r"missing.spice, reached from .*ss.spice by section ss, does not exist"):
        ngspice.model_section(LIBRARY / "library.spice", "ss")


@pytest.mark.parametrize("section, message", [
    ("xx", "has no section xx"),
    ("broken", r"line 21 of .*library.spice, in section broken, is not a .param, .include or .lib line"),
    ("unclosed", "section unclosed of model library .* has no .endl")])
def test_unusable_section_is_one_line(section, message):
    with pytest.raises(ngspice.ModelError, match=message) as raised:
        ngspice.model_section(LIBRARY / "library.spice", section)
    assert "\n" not in str(raised.value)


def test_missing_library_is_one_line(tmp_path):
    with pytest.raises(ngspice.ModelError, match="does not exist"):
        ngspice.model_section(tmp_path / "nokit.lib.spice", "tt")


@pytest.mark.ngspice
def test_section_lines_give_the_delay_of_lib(tmp_path, sample_views):
    # the same D to Q point of dlxtp_1, once with the section's lines and once by .lib
    from catra import flow
    from catra.kit import Kit

    kit = Kit()
    cell = "sky130_fd_sc_hd__dlxtp_1"
    models = flow.corner_models("tt", kit)
    work = flow.prepare(cell, "tt", sample_views, models)
    arc = next(item for item in work.arcs if item.pin == "D")
    sides = arcs.all_sides(work.planner, arc)
    points = arcs.build_points(work.setting, work.planner, (sides["rise"][0], sides["fall"][0]), 23 * PS, 3.3 * FF,
                               arcs.SWEEP_SCALE)
    deck, measure, salt = arcs.edge_request(work.setting, "section", points)
    by_lib = dataclasses.replace(deck, job="lib", text=deck.text.replace(
        "\n".join(models.lines), f'.lib "{kit.models}" tt'))
    assert f'.lib "{kit.models}" tt' in by_lib.text and not any(line in by_lib.text for line in models.lines)

    found = [[event for events in ngspice.run(one, measure, root=tmp_path, salt=salt, origin=TEST_ORIGIN).points
              for event in events] for one in (deck, by_lib)]
    for events in found:
        assert [event["output_edge"] for event in events] == ["rise", "fall"]
    for section_event, lib_event in zip(*found):
        assert section_event["delay"] == pytest.approx(lib_event["delay"], rel=0, abs=1e-16)
        assert section_event["transition"] == pytest.approx(lib_event["transition"], rel=0, abs=1e-16)
