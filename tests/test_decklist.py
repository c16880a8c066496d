import argparse
import dataclasses
import json
import pickle
import re
import shlex
import shutil
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from catra import arcs, capacitance, cli, constraints, decklist, flow, ngspice, vericell
from catra.kit import Kit, KitError
from catra.records import CellTables, RecordError
from catra.stimulus import Planner

from conftest import CASES, TEST_ORIGIN, unchecked_predictions

LATCH = "sky130_fd_sc_hd__dlxtp_1"
UNKNOWN = "sky130_fd_sc_hd__nokit_1"
PS = 1e-12
FF = 1e-15
ROUNDS = 20                  # listing rounds after which the parallel test gives up


def parse(*words):
    """The decks command's arguments, through a parser of our own that add_command fills."""
    top = argparse.ArgumentParser(prog="catra")
    decklist.add_command(top.add_subparsers(dest="command", required=True))
    return top.parse_args(["decks", *words])


def job_path(line):
    return Path(shlex.split(line)[-1])


def files(folder):
    return {path: path.stat().st_mtime_ns for path in Path(folder).rglob("*")}


def rc_request(setting, planner, sides, job):
    pair = (sides["rise"][0], sides["fall"][0])
    points = [point for load in (100 * FF, 50 * FF)
              for point in arcs.build_points(setting, planner, pair, 10 * PS, load, 6e4)]
    return arcs.edge_request(setting, job, points)


def list_one(root, request):
    """The job file and shell line of a round of one request that is not in the cache."""
    with pytest.raises(decklist._Listed) as listing:
        decklist.ListingRunner()([request], 1, root, False, TEST_ORIGIN)
    (line,) = listing.value.lines
    return job_path(line), line


# COMMAND LINE

def test_list_and_run_exclude_each_other():
    with pytest.raises(SystemExit):
        parse("--list", "--run", "job.json", LATCH)
    with pytest.raises(SystemExit):
        parse(LATCH)


@pytest.mark.parametrize("extra", [[LATCH], ["--corner", "tt"], ["--views", "views"], ["--build", "build"]],
                         ids=["cell", "corner", "views", "build"])
def test_run_refuses_the_options_of_list(tmp_path, extra):
    with pytest.raises(ValueError, match="takes the job file alone") as failure:
        decklist.run_command(parse("--run", str(tmp_path / "job.json"), *extra))
    assert "\n" not in str(failure.value)


def test_list_needs_cells(tmp_path):
    with pytest.raises(ValueError, match="needs the cells"):
        decklist.list_command(parse("--list", "--build", str(tmp_path)))


def test_list_at_an_unknown_corner(tmp_path, sample_views):
    with pytest.raises(KitError, match="nokit") as failure:
        decklist.list_command(parse("--list", "--corner", "nokit", "--views", str(sample_views), "--build",
                                    str(tmp_path), LATCH))
    assert "\n" not in str(failure.value)
    assert files(tmp_path) == {}


def test_list_of_a_cell_without_views(tmp_path):
    with pytest.raises(RecordError, match="catra views") as failure:
        decklist.list_command(parse("--list", "--views", str(tmp_path / "views"), "--build", str(tmp_path / "build"),
                                    LATCH))
    assert "\n" not in str(failure.value)
    assert not (tmp_path / "build").exists()


def test_list_of_an_unknown_cell(tmp_path, sample_views, capsys):
    build = tmp_path / "build"
    assert cli.main(["decks", "--list", "--views", str(sample_views), "--build", str(build), LATCH, UNKNOWN]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"catra decks: unknown cell {UNKNOWN}: no such subcircuit in ")
    assert captured.err.count("\n") == 1
    assert files(tmp_path) == {}


# JOB FILES

@pytest.mark.ngspice
def test_listed_job_runs_into_the_cache_and_then_does_nothing(tmp_path, flow_setting, rc_planner, rc_sides, capsys,
                                                              monkeypatch):
    request = rc_request(flow_setting("flow_rc", CASES / "flow_rc.spice"), rc_planner, rc_sides, "listed")
    deck, measure, salt = request
    job, line = list_one(tmp_path, request)
    key = ngspice.deck_key(deck, salt + repr(measure))
    assert job == tmp_path.resolve() / "decks" / f"{key}.json"
    assert line == f"cd {flow.ROOT} && {sys.executable} -m catra decks --run {job}"
    assert (tmp_path / "runs" / "flow_rc" / "tt" / "listed" / "deck.sp").read_text() == deck.text

    assert decklist.run_command(parse("--run", str(job))) == 0
    assert capsys.readouterr().out.startswith("flow_rc tt listed: 4 points, ")
    direct = ngspice.run(deck, measure, tmp_path / "direct", salt=salt, origin=TEST_ORIGIN)
    (answered,) = decklist.ListingRunner()([request], 1, tmp_path, False, TEST_ORIGIN)
    assert answered.cached and answered.origin == TEST_ORIGIN
    assert answered.points == direct.points

    # a second run of the same job must leave every file alone and start no ngspice
    def no_ngspice(*args, **kwargs):
        raise AssertionError(f"ngspice started again: {args}")
    monkeypatch.setattr(ngspice, "run", no_ngspice)
    monkeypatch.setattr(ngspice.subprocess, "run", no_ngspice)
    monkeypatch.setattr(ngspice.subprocess, "Popen", no_ngspice)
    before = files(tmp_path)
    assert decklist.run_command(parse("--run", str(job))) == 0
    assert capsys.readouterr().out == ""
    assert files(tmp_path) == before


@pytest.mark.ngspice
def test_job_on_a_machine_with_another_netlist(tmp_path, flow_setting, rc_planner, rc_sides):
    netlist = tmp_path / "flow_rc.spice"
    shutil.copy(CASES / "flow_rc.spice", netlist)
    job, _ = list_one(tmp_path / "build", rc_request(flow_setting("flow_rc", netlist), rc_planner, rc_sides, "moved"))
    netlist.write_text(netlist.read_text().replace("10k", "10.1k"))
    with pytest.raises(RecordError, match="cache key") as failure:
        decklist.run_command(parse("--run", str(job)))
    assert str(failure.value).startswith(f"job file {job}: ")
    assert "\n" not in str(failure.value)
    assert not (tmp_path / "build" / "cache").exists()


def kit_requests(views):
    """The three kinds of request a listing writes, for the latch of the kit: a charge deck, a setup check's delay deck
    and its bisection deck."""
    model = vericell.load(views / f"{LATCH}.v")
    setting = flow.cell_setting(LATCH, "tt", views, flow.corner_models("tt", Kit()), model)
    planner = Planner(model)
    predicted = types.SimpleNamespace(pin="D", pin_edge="rise", reference="GATE", reference_edge="fall", when=None)
    check = constraints.plan_check(LATCH, planner, predicted, "setup_falling")
    frame = constraints.frame(setting, planner, check, 10 * PS, 10 * PS)
    return [capacitance.charge_request(setting, "charge", capacitance.pin_points(setting, planner, "D", 10 * PS, FF)),
            constraints.delay_request(setting, "delay", [constraints.delay_point(setting, frame)]),
            constraints.constraint_request(setting, check, "bisect", [constraints.deck_point(setting, frame, 100 * PS)])]


def test_job_file_gives_back_the_request_and_its_key(tmp_path, sample_views):
    requests = kit_requests(sample_views)
    assert [type(measure) for _, measure, _ in requests] == [capacitance.ChargeMeasure, arcs.EdgeMeasure,
                                                             constraints.ConstraintMeasure]

    # the charge decks of a cell's flow end some events at a numpy float, whose repr the key takes in
    deck, measure, salt = requests[0]
    events = [[dict(event, end=np.float64(event["end"])) for event in point] for point in measure.events]
    requests.append((dataclasses.replace(deck, job="numpy"), dataclasses.replace(measure, events=events), salt))
    for request in requests:
        deck, measure, salt = request
        job, _ = list_one(tmp_path, request)
        assert job.suffix == ".json" and json.loads(job.read_text())["measure"]["class"] == type(measure).__name__
        read = decklist.read_job(job)
        assert read["deck"] == dataclasses.replace(deck, netlist=deck.netlist.resolve())
        assert read["measure"] == measure and repr(read["measure"]) == repr(measure)
        assert (read["salt"], read["origin"], read["root"]) == (salt, TEST_ORIGIN, tmp_path.resolve())
        assert ngspice.cache_entry(read["deck"], read["measure"], read["salt"], read["root"]).stem == read["key"]
        assert read["key"] == job.stem


@pytest.mark.parametrize("value", [np.float64(1.4041241452319316e-09), np.float32(0.1), np.int64(-3), np.int32(7),
                                   np.bool_(True), np.float64("inf"), (1, "a", (2.5,)), {1: "a", "b": [None, 0.0]}],
                         ids=repr)
def test_value_read_back_keeps_its_type_and_repr(value):
    read = decklist._decode(json.loads(json.dumps(decklist._encode(value))), decklist.PARTS)
    assert type(read) is type(value) and repr(read) == repr(value)


def test_measure_of_an_unregistered_class_is_not_written(tmp_path, sample_views):
    deck, measure, salt = kit_requests(sample_views)[0]

    @dataclasses.dataclass
    class ChargeMeasure:
        vdd: float
        events: list

    stranger = ChargeMeasure(measure.vdd, measure.events)
    array = dataclasses.replace(measure, vdd=np.array([measure.vdd]))
    for request in ((deck, stranger, salt), (deck, array, salt)):
        with pytest.raises(TypeError, match="a job file cannot hold"):
            decklist.write_job(tmp_path, "0" * 64, request, TEST_ORIGIN)
    assert files(tmp_path) == {}


def garbled_jobs(folder, good):
    """Job files that --list never writes, by name, made from the text of a good one."""
    data = json.loads(good.read_text())
    request = {"deck": None, "measure": None, "salt": "", "origin": TEST_ORIGIN, "root": folder, "key": "0" * 64}
    stranger = dict(data, measure=dict(data["measure"], **{"class": "NokitMeasure"}))
    part_as_measure = dict(data, measure=data["origin"])
    fields = dict(data["measure"]["fields"], vdd={"numpy": ["object_", 1.8]})
    numpy_object = dict(data, measure=dict(data["measure"], fields=fields))
    deck_fields = dict(data, deck={"class": "Deck", "fields": dict(data["deck"]["fields"], netlist="flow_rc.spice")})
    contents = {"empty": b"", "text": b"cd build && ngspice deck.sp\n", "cut short": good.read_bytes()[:-20],
                "list": json.dumps([data]).encode(),
                "no key": json.dumps({name: value for name, value in data.items() if name != "key"}).encode(),
                "no deck": json.dumps(dict(data, deck=None)).encode(),
                "extra field": json.dumps(dict(data, jobs=3)).encode(),
                "unknown measure": json.dumps(stranger).encode(),
                "part as measure": json.dumps(part_as_measure).encode(),
                "numpy object": json.dumps(numpy_object).encode(),
                "netlist as text": json.dumps(deck_fields).encode(),
                "pickle": pickle.dumps(request), "old pickle": pickle.dumps({"deck": None, "key": "0" * 64}, protocol=0)}
    paths = {}
    for name, content in contents.items():
        paths[name] = folder / "garbled" / f"{name.replace(' ', '_')}.json"
        paths[name].parent.mkdir(exist_ok=True)
        paths[name].write_bytes(content)
    return paths


GARBLED = {"empty": "it is not JSON", "text": "it is not JSON", "cut short": "it is not JSON",
           "list": "it does not have exactly the fields deck, measure, salt, origin, root, key",
           "no key": "it does not have exactly the fields", "no deck": "its deck or origin is not one",
           "extra field": "it does not have exactly the fields", "unknown measure": "unknown measure class NokitMeasure",
           "part as measure": "unknown measure class RunOrigin", "numpy object": "it holds the unknown value",
           "netlist as text": "its Deck.netlist is not a Path",
           "pickle": "it is a pickle, which catra no longer reads", "old pickle": "it is not JSON"}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_job_file(tmp_path, flow_setting, rc_planner, rc_sides, name, capsys):
    good, _ = list_one(tmp_path, rc_request(flow_setting("flow_rc", CASES / "flow_rc.spice"), rc_planner, rc_sides,
                                            "good"))
    paths = garbled_jobs(tmp_path, good)
    before = files(tmp_path)
    with pytest.raises(RecordError) as failure:
        decklist.run_command(parse("--run", str(paths[name])))
    assert str(failure.value).startswith(f"job file {paths[name]} is not a job written by catra decks --list: ")
    assert GARBLED[name] in str(failure.value) and "\n" not in str(failure.value)
    assert files(tmp_path) == before

    # the command line says it in one line and exits with 2
    assert cli.main(["decks", "--run", str(paths[name])]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == f"catra decks: {failure.value}\n"
    assert files(tmp_path) == before


def test_missing_job_file(tmp_path):
    path = tmp_path / "decks" / "absent.json"
    with pytest.raises(RecordError, match="does not exist") as failure:
        decklist.run_command(parse("--run", str(path)))
    assert str(failure.value).startswith(f"job file {path} ")
    assert "\n" not in str(failure.value)
    assert files(tmp_path) == {}


# ROUNDS

@pytest.mark.ngspice
def test_deck_list_does_not_depend_on_the_workers(tmp_path, sample_views):
    lines = {jobs: decklist.listed([LATCH], "tt", sample_views, tmp_path, jobs=jobs, log=lambda text: None)
             for jobs in (1, 3, 8)}
    assert lines[1]
    assert [job_path(line).name for line in lines[1]] == [job_path(line).name for line in lines[3]]
    assert [job_path(line).name for line in lines[1]] == [job_path(line).name for line in lines[8]]
    assert lines[1] == lines[3] == lines[8]
    assert not (tmp_path / "cache").exists()


@pytest.mark.ngspice
def test_parallel_characterises_a_cell_round_by_round(tmp_path, sample_views, capsys):
    assert shutil.which("parallel"), "GNU parallel is not on PATH; .ci/run installs it"
    hooked = subprocess.run([sys.executable, "-m", "catra", "decks", "--help"], cwd=flow.ROOT, capture_output=True,
                            text=True)
    assert hooked.returncode == 0, f"catra has no decks command; add_command is not in catra/cli.py: {hooked.stderr}"

    # a prediction record with no check keeps the run to the arcs, whose rounds this test counts
    predictions = tmp_path / "predictions"
    predictions.mkdir()
    (predictions / f"{LATCH}.json").write_text(json.dumps(unchecked_predictions(LATCH)))

    root = tmp_path / "build"
    listed = []
    for _ in range(ROUNDS):
        lines = {jobs: decklist.listed([LATCH], "tt", sample_views, root, jobs=jobs, log=lambda text: None,
                                       predictions=predictions)
                 for jobs in (1, 3, 8)}
        assert lines[1] == lines[3] == lines[8]
        if not lines[1]:
            break
        result = subprocess.run(["parallel", "--jobs", str(ngspice.pool_size()), "--halt", "now,fail=1"],
                                input="".join(line + "\n" for line in lines[1]), capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        assert len(result.stdout.splitlines()) == len(lines[1]), result.stdout
        listed.append(len(lines[1]))
    else:
        pytest.fail(f"catra decks --list still printed lines after {ROUNDS} rounds")

    # a finished run lists nothing, and characterise takes every point from the cache
    assert decklist.list_command(parse("--list", "--views", str(sample_views), "--build", str(root),
                                       "--predictions", str(predictions), LATCH)) == 0
    assert capsys.readouterr().out == ""
    log = []
    flow.characterise([LATCH], "tt", sample_views, tmp_path / "tables", jobs=2, root=root, log=log.append,
                      predictions=predictions)
    rounds = [line for line in log if re.match(r"round \d+: \d+ decks, \d+ points \(", line)]
    assert len(rounds) == len(listed)
    assert all("(0 simulated, " in line for line in rounds), rounds
    record = CellTables.load(tmp_path / "tables", "tt", LATCH)
    assert record.arcs
    assert all(share.origin.workers == 1 for share in record.simulated_by)
