import subprocess
import types

import pytest

from catra import constraints, flow, ngspice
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

def fake_run_all(requests, workers, root, keep_raw, origin, progress=None):
    """DeckResults of requests made by point makers; the first deck of each round comes from the cache of an earlier
    run, and progress hears of each deck in order."""
    results = [ngspice.DeckResult(points, EARLIER, True, 1.0) if number == 0
               else ngspice.DeckResult(points, origin, False, 1.0)
               for number, (points, _) in enumerate(requests)]
    for index, result in enumerate(results):
        if progress:
            progress(index, result)
    return results


def test_round_says_what_was_simulated_and_what_came_from_the_cache(monkeypatch):
    monkeypatch.setattr(ngspice, "run_all", fake_run_all)

    def cell():
        found = yield {"a": ("job", [1, 2], lambda job, points: (points, job)),
                       "b": ("job", [3, 4, 5], lambda job, points: (points, job))}
        return found

    log = []
    driver = flow.Driver(1, root=None, origin=TEST_ORIGIN, log=log.append)
    shares = driver.run({"cell": cell()})
    assert round_lines(log)[0].startswith("round 0: 2 decks, 5 points (3 simulated, 2 from the cache), ")
    assert shares == {"cell": {EARLIER: 2, TEST_ORIGIN: 3}}


# PROGRESS

def point_maker(job, points):
    return points, job


def asking_rounds(decks_by_round):
    """A flow that asks, in each round, for the given number of decks of DECK_POINTS points."""
    for decks in decks_by_round:
        yield {"a": ("job", list(range(decks * flow.DECK_POINTS)), point_maker)}


def progress_lines(log):
    return [line for line in log if "decks done" in line]


def round_lines(log):
    """The log without the lines that each deck or quarter of a round prints as it finishes."""
    return [line for line in log if "decks done" not in line]


@pytest.mark.parametrize("decks, lines", [
    (flow.PROGRESS_DECKS, ["round 0: 2 of 8 decks done", "round 0: 4 of 8 decks done", "round 0: 6 of 8 decks done"]),
    (9, ["round 0: 3 of 9 decks done", "round 0: 5 of 9 decks done", "round 0: 7 of 9 decks done"]),
    (44, ["round 0: 11 of 44 decks done", "round 0: 22 of 44 decks done", "round 0: 33 of 44 decks done"])])
def test_a_round_prints_each_quarter_of_its_decks(monkeypatch, decks, lines):
    monkeypatch.setattr(ngspice, "run_all", fake_run_all)
    log = []
    flow.Driver(1, root=None, origin=TEST_ORIGIN, log=log.append).run({"cell": asking_rounds([decks])})
    assert [line.rsplit(",", 1)[0] for line in progress_lines(log)] == lines
    assert log[len(lines)].startswith(f"round 0: {decks} decks, {decks * flow.DECK_POINTS} points")


def test_a_runner_of_its_own_hears_no_progress():
    def runner(requests, workers, root, keep_raw, origin):
        return [ngspice.DeckResult(points, origin, False, 1.0) for points, _ in requests]
    log = []
    flow.Driver(1, root=None, origin=TEST_ORIGIN, log=log.append, runner=runner).run(
        {"cell": asking_rounds([flow.PROGRESS_DECKS * 2])})
    assert progress_lines(log) == [] and log[0].startswith("round 0: 16 decks")


# the first deck of every round is read from the cache, and the short flow's deck comes first while it asks
@pytest.mark.parametrize("first, second, lines", [
    (1, 3, ["short: flow finished after 1 round, {0} points (0 simulated, {0} from the cache)",
            "long: flow finished after 3 rounds, {2} points ({0} simulated, {1} from the cache)"]),
    (3, 1, ["long: flow finished after 1 round, {0} points ({0} simulated, 0 from the cache)",
            "short: flow finished after 3 rounds, {2} points (0 simulated, {2} from the cache)"])])
def test_each_cell_says_when_its_flow_finishes(monkeypatch, first, second, lines):
    monkeypatch.setattr(ngspice, "run_all", fake_run_all)
    lines = [line.format(*(flow.DECK_POINTS * decks for decks in (1, 2, 3))) for line in lines]
    log = []
    flow.Driver(1, root=None, origin=TEST_ORIGIN, log=log.append).run(
        {"short": asking_rounds([1] * first), "long": asking_rounds([1] * second)})
    assert [line for line in log if "flow finished" in line] == lines

    # each line comes after its flow's last round and before the next round
    for line, rounds in zip(lines, sorted((first, second))):
        assert len([earlier for earlier in round_lines(log[:log.index(line)]) if earlier.startswith("round ")]) == rounds


def test_a_cell_says_each_stage_it_enters(monkeypatch):
    def first_stage(work):
        yield {"a": ("job", [1], point_maker)}

    def second_stage(work):
        yield {"a": ("job", [2], point_maker)}
        yield {"a": ("job", [3], point_maker)}

    monkeypatch.setattr(ngspice, "run_all", fake_run_all)
    monkeypatch.setattr(flow, "STAGES", (first_stage, second_stage))
    log = []
    work = types.SimpleNamespace(cell="cell")
    flow.Driver(1, root=None, origin=TEST_ORIGIN, log=log.append).run({"cell": flow.cell_flow(work, log.append)})
    assert [line.split(" (")[0] if line.startswith("round") else line for line in round_lines(log)] == [
        "cell: first stage", "round 0: 1 decks, 1 points", "cell: second stage", "round 1: 1 decks, 1 points",
        "round 2: 1 decks, 1 points", "cell: flow finished after 3 rounds, 3 points (0 simulated, 3 from the cache)"]


# DECKS THAT DO NOT DEPEND ON THE WORKER COUNT

def recording_runner(seen):
    def runner(requests, workers, root, keep_raw, origin):
        seen.append([job for _, job in requests])
        return [ngspice.DeckResult(points, origin, False, 1.0) for points, _ in requests]
    return runner


def test_decks_are_the_same_for_any_worker_count():
    decks = {}
    for workers in (1, 3, 8):
        seen = []
        driver = flow.Driver(workers, root=None, origin=TEST_ORIGIN, log=lambda text: None,
                             runner=recording_runner(seen))
        driver.run({"cell": asking_rounds([3, 1]), "other": asking_rounds([1])})
        decks[workers] = seen
    assert decks[1] == decks[3] == decks[8]
    assert [len(jobs) for jobs in decks[1]] == [4, 1]


@pytest.mark.parametrize("count, sizes", [(flow.DECK_POINTS - 1, [flow.DECK_POINTS - 1]),
                                          (flow.DECK_POINTS + 1, [flow.DECK_POINTS, 1])])
def test_points_go_into_decks_of_the_fixed_count_in_plan_order(count, sizes):
    chunks = flow.split(list(range(count)))
    assert [len(chunk) for chunk in chunks] == sizes
    assert [point for chunk in chunks for point in chunk] == list(range(count))


def test_a_constraint_table_round_stays_in_one_deck():
    """Review finding W6: every point of a table's round goes into one deck, so each can seed the next."""
    def maker(job, points):
        return points, job
    maker.deck_points = None
    count = 3 * flow.DECK_POINTS + 1

    def table():
        yield "grid0", list(range(count)), maker
        yield "grid1", list(range(2)), maker

    seen = []
    flow.Driver(2, root=None, origin=TEST_ORIGIN, log=lambda text: None, runner=recording_runner(seen)).run(
        {"cell": flow.parallel({"table": table()})})
    assert seen == [["table-grid0-0"], ["table-grid1-0"]]
    assert flow.split(list(range(count)), None) == [list(range(count))]
    assert constraints.TableDeck.deck_points is None


@pytest.mark.ngspice
def test_a_run_with_another_worker_count_simulates_nothing(tmp_path, flow_setting, rc_planner, rc_sides):
    from catra import arcs

    setting = flow_setting("flow_rc", flow.ROOT / "tests" / "cases" / "flow_rc.spice")
    pair = (rc_sides["rise"][0], rc_sides["fall"][0])
    points = [point for slew in (10, 20, 40, 80, 160, 320, 640, 1280, 1500, 1000, 500)
              for point in arcs.build_points(setting, rc_planner, pair, slew * 1e-12, 10e-15, 60e3)]
    assert len(points) == 22

    def cell():
        yield {"rc": ("grid", points, lambda job, chunk: arcs.edge_request(setting, job, chunk))}

    logs = {}
    for workers in (2, 3):
        logs[workers] = []
        flow.Driver(workers, root=tmp_path, origin=TEST_ORIGIN, log=logs[workers].append).run({"flow_rc": cell()})
    rounds = {workers: [line for line in round_lines(log) if line.startswith("round 0:")]
              for workers, log in logs.items()}
    assert rounds[2][0].startswith("round 0: 3 decks, 22 points (22 simulated, 0 from the cache)")
    assert rounds[3][0].startswith("round 0: 3 decks, 22 points (0 simulated, 22 from the cache)")
