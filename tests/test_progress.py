import re
from pathlib import Path

import pytest

from catra import cli, fights, flow, ngspice
from catra.kit import Kit

from conftest import CASES, TEST_ORIGIN
from test_ngspice import FF, rc_deck

ROOT = Path(__file__).parent.parent


@pytest.fixture
def requests(flow_setting, rc_planner, rc_sides):
    setting = flow_setting("flow_rc", CASES / "flow_rc.spice")
    return [rc_deck(setting, rc_planner, rc_sides, "slow", loads=(100 * FF, 80 * FF, 60 * FF)),
            rc_deck(setting, rc_planner, rc_sides, "fast", loads=(10 * FF,)),
            rc_deck(setting, rc_planner, rc_sides, "middle", loads=(50 * FF, 40 * FF))]


@pytest.mark.ngspice
@pytest.mark.parametrize("jobs", [1, 2])
def test_run_all_tells_each_deck_as_it_finishes(tmp_path, requests, jobs):
    heard = []
    results = ngspice.run_all(requests, jobs, tmp_path, origin=TEST_ORIGIN,
                              progress=lambda index, result: heard.append((index, result)))
    assert sorted(index for index, _ in heard) == [0, 1, 2]
    assert all(results[index] is result for index, result in heard)
    if jobs == 1:
        assert [index for index, _ in heard] == [0, 1, 2]

    # a second run reads every deck from the cache and tells each one too
    heard.clear()
    ngspice.run_all(requests, jobs, tmp_path, origin=TEST_ORIGIN,
                    progress=lambda index, result: heard.append((index, result)))
    assert sorted(index for index, _ in heard) == [0, 1, 2] and all(result.cached for _, result in heard)


@pytest.mark.ngspice
def test_a_failed_progress_call_stops_the_pool(tmp_path, requests):
    def refuse(index, result):
        raise ValueError(f"deck {index} refused")

    with pytest.raises(ValueError, match="refused"):
        ngspice.run_all(requests, 2, tmp_path, origin=TEST_ORIGIN, progress=refuse)


# ROUNDS OF THE DRIVER

def point_maker(job, points):
    return points, job


def backwards_run_all(requests, workers, root, keep_raw, origin, progress=None):
    """DeckResults of requests made by point_maker; progress hears of the last deck first."""
    results = [ngspice.DeckResult(points, origin, False, 1.0) for points, _ in requests]
    for index in reversed(range(len(results))):
        if progress:
            progress(index, results[index])
    return results


def driven(monkeypatch, decks_by_round, runner=None):
    """The log of a Driver over one cell that asks for the given number of decks in each round."""
    monkeypatch.setattr(ngspice, "run_all", backwards_run_all)

    def cell():
        for decks in decks_by_round:
            yield {"a": ("job", list(range(decks * flow.DECK_POINTS)), point_maker)}

    log = []
    flow.Driver(1, root=None, origin=TEST_ORIGIN, log=log.append, runner=runner).run({"cell": cell()})
    return log


def progress_lines(log):
    """The lines that tell finished decks, without their elapsed seconds."""
    found = [line for line in log if "decks done" in line]
    assert all(re.search(r", \d+\.\d s$", line) for line in found), found
    return [line.rsplit(", ", 1)[0] for line in found]


@pytest.mark.parametrize("decks, lines", [
    (1, ["round 0: 1 of 1 decks done (a-job-0)"]),
    (flow.PROGRESS_DECKS - 1, [f"round 0: {count} of 7 decks done (a-job-{7 - count})" for count in range(1, 8)]),
    (flow.PROGRESS_DECKS, ["round 0: 2 of 8 decks done", "round 0: 4 of 8 decks done", "round 0: 6 of 8 decks done"])])
def test_a_small_round_prints_every_deck_and_a_large_one_its_quarters(monkeypatch, decks, lines):
    log = driven(monkeypatch, [decks])
    assert progress_lines(log) == lines
    assert log[len(lines)].startswith(f"round 0: {decks} decks, {decks * flow.DECK_POINTS} points")


def test_each_round_numbers_its_own_decks(monkeypatch):
    log = driven(monkeypatch, [2, flow.PROGRESS_DECKS, 1])
    assert progress_lines(log) == ["round 0: 1 of 2 decks done (a-job-1)", "round 0: 2 of 2 decks done (a-job-0)",
                                   "round 1: 2 of 8 decks done", "round 1: 4 of 8 decks done",
                                   "round 1: 6 of 8 decks done", "round 2: 1 of 1 decks done (a-job-0)"]
    rounds = [line for line in log if re.match(r"round \d: \d decks,", line)]
    assert [log.index(line) for line in rounds] == [2, 6, 8]


def test_a_small_round_of_a_runner_of_its_own_prints_no_deck(monkeypatch):
    def runner(requests, workers, root, keep_raw, origin):
        return [ngspice.DeckResult(points, origin, False, 1.0) for points, _ in requests]
    log = driven(monkeypatch, [flow.PROGRESS_DECKS - 1], runner)
    assert progress_lines(log) == [] and log[0].startswith("round 0: 7 decks")


# CALIBRATION

@pytest.mark.ngspice
def test_calibrate_prints_its_deck_simulated_then_from_the_cache(tmp_path, capsys):
    count = len(fights.calibration_fights(Kit()))
    arguments = ["calibrate", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "models"),
                 "--pending", str(ROOT / "signoff" / "pending")]
    heard = []
    for _ in range(2):
        assert cli.main(arguments) == 0
        lines = capsys.readouterr().out.splitlines()
        assert len(lines) == 2 and lines[1].startswith("strengths at tt: "), lines
        assert re.search(r", \d+\.\d s$", lines[0]), lines[0]
        heard.append(lines[0].rsplit(", ", 1)[0])
    assert heard == [f"calibrate: 1 of 1 decks done (fights at tt, {count} fights, {source})"
                     for source in ("simulated", "from the cache")]
