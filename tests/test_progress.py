import pytest

from catra import ngspice

from conftest import CASES, TEST_ORIGIN
from test_ngspice import FF, rc_deck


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
