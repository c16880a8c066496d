import argparse
import json
import pickle
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from catra import arcs, decklist, flow, ngspice
from catra.kit import KitError
from catra.records import CellTables, RecordError

from conftest import CASES, TEST_ORIGIN, unchecked_predictions

LATCH = "sky130_fd_sc_hd__dlxtp_1"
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
        parse("--list", "--run", "job.pickle", LATCH)
    with pytest.raises(SystemExit):
        parse(LATCH)


@pytest.mark.parametrize("extra", [[LATCH], ["--corner", "tt"], ["--views", "views"], ["--build", "build"]],
                         ids=["cell", "corner", "views", "build"])
def test_run_refuses_the_options_of_list(tmp_path, extra):
    with pytest.raises(ValueError, match="takes the job file alone") as failure:
        decklist.run_command(parse("--run", str(tmp_path / "job.pickle"), *extra))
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
                                    "sky130_fd_sc_hd__nokit_1"))
    assert "\n" not in str(failure.value)
    assert not (tmp_path / "build").exists()


# JOB FILES

@pytest.mark.ngspice
def test_listed_job_runs_into_the_cache_and_then_does_nothing(tmp_path, flow_setting, rc_planner, rc_sides, capsys,
                                                              monkeypatch):
    request = rc_request(flow_setting("flow_rc", CASES / "flow_rc.spice"), rc_planner, rc_sides, "listed")
    deck, measure, salt = request
    job, line = list_one(tmp_path, request)
    key = ngspice.deck_key(deck, salt + repr(measure))
    assert job == tmp_path.resolve() / "decks" / f"{key}.pickle"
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


def garbled_jobs(folder):
    """Job files that --list never writes, by name."""
    good = {"deck": None, "measure": None, "salt": "", "origin": TEST_ORIGIN, "root": folder, "key": "0" * 64}
    contents = {"empty": b"", "text": b"cd build && ngspice deck.sp\n",
                "cut short": pickle.dumps(good)[:-8], "list": pickle.dumps([good]),
                "no key": pickle.dumps({name: value for name, value in good.items() if name != "key"}),
                "no deck": pickle.dumps(good), "extra field": pickle.dumps(dict(good, jobs=3))}
    paths = {}
    for name, content in contents.items():
        paths[name] = folder / f"{name.replace(' ', '_')}.pickle"
        paths[name].write_bytes(content)
    return paths


@pytest.mark.parametrize("name", ["empty", "text", "cut short", "list", "no key", "no deck", "extra field"])
def test_garbled_job_file(tmp_path, name):
    paths = garbled_jobs(tmp_path)
    before = files(tmp_path)
    with pytest.raises(RecordError) as failure:
        decklist.run_command(parse("--run", str(paths[name])))
    assert str(failure.value) == f"job file {paths[name]} is not a job written by catra decks --list"
    assert files(tmp_path) == before


def test_missing_job_file(tmp_path):
    path = tmp_path / "decks" / "absent.pickle"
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
