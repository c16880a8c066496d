import subprocess

import pytest

from catra import flow, ngspice
from catra.records import RunOrigin

from conftest import TEST_ORIGIN

EARLIER = RunOrigin(commit="abc1234", date="2026-12-19 10:00:00 UTC", cpus="0-7", workers=8)


# CPU LISTS AND RUN ORIGIN

@pytest.mark.parametrize("cpus, text", [({0}, "0"), ({0, 1}, "0-1"), ({1, 0, 2, 3, 5, 7, 8}, "0-3,5,7-8"),
                                        ({8, 7, 5, 3, 2, 1, 0}, "0-3,5,7-8"), ({4, 6}, "4,6")])
def test_cpu_list(cpus, text):
    assert flow.cpu_list(cpus) == text


def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=catra", "-c", "user.email=catra@localhost", *arguments], cwd=folder,
                   check=True, capture_output=True)


def test_origin_names_the_commit_and_a_changed_tree(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* first\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    assert flow.current_origin(3, tmp_path).commit == head
    (tmp_path / "other.sp").write_text("* not tracked\n")
    assert flow.current_origin(3, tmp_path).commit == head
    (tmp_path / "deck.sp").write_text("* changed\n")
    origin = flow.current_origin(3, tmp_path)
    assert origin.commit == f"{head}-dirty" and origin.workers == 3


def test_origin_outside_a_checkout(tmp_path):
    assert flow.current_origin(1, tmp_path).commit == "unknown"


# FLOWS SIDE BY SIDE

def counting(name, rounds):
    """A flow that asks for rounds of one point each and returns what it was sent."""
    received = []
    for number in range(rounds):
        received.append((yield f"{name}{number}", [number]))
    return received


def drive(generator, answer):
    """Send answer(asks) until the generator returns; the asks of each round are recorded."""
    asks, rounds = None, []
    try:
        asks = generator.send(None)
        while True:
            rounds.append(asks)
            asks = generator.send(answer(asks))
    except StopIteration as stop:
        return stop.value, rounds


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_parallel_keeps_the_order_of_its_flows(first, second):
    flows = {"short": flow.asking(counting("short", first), "maker"),
             "long": flow.asking(counting("long", second), "maker")}
    results, rounds = drive(flow.parallel(flows), lambda asks: {name: [job] for name, (job, _, _) in asks.items()})
    assert list(results) == ["short", "long"]
    assert results["short"] == [[f"short{number}"] for number in range(first)]
    assert results["long"] == [[f"long{number}"] for number in range(second)]
    assert len(rounds) == max(first, second)
    assert all(maker == "maker" for asks in rounds for _, _, maker in asks.values())


def test_parallel_passes_a_flow_error_on():
    def broken():
        yield "job", [0]
        raise ValueError("no side state lets A move Y")
    with pytest.raises(ValueError, match="no side state"):
        drive(flow.parallel({"broken": flow.asking(broken(), "maker")}), lambda asks: {"broken": [[]]})


# ROUNDS AND THE CACHE

def test_round_says_what_was_simulated_and_what_came_from_the_cache(monkeypatch):
    def fake_run_all(requests, workers, root, keep_raw, origin):
        # the first deck of each round comes from the cache of an earlier run
        return [ngspice.DeckResult(points, EARLIER, True, 1.0) if number == 0
                else ngspice.DeckResult(points, origin, False, 1.0)
                for number, (points, _) in enumerate(requests)]
    monkeypatch.setattr(ngspice, "run_all", fake_run_all)

    def cell():
        found = yield {"a": ("job", [1, 2], lambda job, points: (points, job)),
                       "b": ("job", [3, 4, 5], lambda job, points: (points, job))}
        return found

    log = []
    driver = flow.Driver(1, root=None, origin=TEST_ORIGIN, log=log.append)
    shares = driver.run({"cell": cell()})
    assert log[0].startswith("round 0: 2 decks, 5 points (3 simulated, 2 from the cache), ")
    assert shares == {"cell": {EARLIER: 2, TEST_ORIGIN: 3}}
