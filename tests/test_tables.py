import math

import numpy as np
import pytest

from catra.tables import (
    Refinement,
    bilinear,
    bound,
    error_within,
    geometric_axis,
    heldout_points,
    heldout_report,
)

PS = 1e-12
FF = 1e-15

SLEWS = geometric_axis(10 * PS, 1500 * PS, 7)
LOADS = geometric_axis(0.5 * FF, 100 * FF, 7)


# HELPERS

def linear_delay(slew, load):
    return 20 * PS + 0.3 * slew + 2e3 * load + 3e11 * slew * load


def linear_slew(slew, load):
    return 15 * PS + 0.1 * slew + 4e3 * load


def sample(points, functions):
    return {point: {name: function(*point) for name, function in functions.items()} for point in points}


def run_to_end(refinement, functions, rounds=40):
    for _ in range(rounds):
        refinement.add(sample(refinement.grid_points(), functions))
        refinement.add(sample(refinement.midpoints(), functions))
        refinement.add(sample(refinement.line_midpoints(), functions))
        if not refinement.step():
            return
    raise AssertionError("refinement did not finish")


def close(a, b):
    return math.isclose(a, b, rel_tol=1e-9)


def coincides(point, others):
    return any(close(point[0], other[0]) and close(point[1], other[1]) for other in others)


def centres(slews, loads):
    return [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def grid_of(slews, loads, function):
    return np.array([[function(s, l) for l in loads] for s in slews])


def with_bumps(function, bumps):
    # Direct values differ from the smooth function only at the given cell centres
    def bumped(slew, load):
        for (s, l), value in bumps.items():
            if close(slew, s) and close(load, l):
                return value(function(slew, load))
        return function(slew, load)
    return bumped


def missing_by(ratio, pct):
    # Measured value whose error from the table value is ratio times its own percentage bound
    return lambda table_value: table_value / (1 - pct / 100 * ratio)


# GEOMETRIC AXIS

def test_geometric_axis_ends_exact():
    axis = geometric_axis(10 * PS, 1500 * PS, 7)
    assert axis.size == 7
    assert axis[0] == 10 * PS and axis[-1] == 1500 * PS
    assert np.allclose(axis[1:] / axis[:-1], (150) ** (1 / 6))


@pytest.mark.parametrize("low, high, count", [(0.0, 1.0, 5), (2.0, 1.0, 5), (1.0, 2.0, 1)])
def test_geometric_axis_bad_arguments(low, high, count):
    with pytest.raises(ValueError):
        geometric_axis(low, high, count)


# BILINEAR LOOKUP

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0, 100.0]
TABLE = [[1.0, 2.0, 4.0, 7.0],
         [3.0, 5.0, 8.0, 13.0],
         [6.0, 10.0, 15.0, 30.0]]


@pytest.mark.parametrize("x, y, expected", [
    (1.25, 12.0, 1.75),  # first interval of both: t 0.25, u 0.2, corners 1 2 3 5
    (3.5, 90.0, 23.25),  # last interval of both: t 0.75, u 0.8, corners 8 13 15 30
    (1.5, 60.0, 6.8),  # first slew, last load: t 0.5, u 0.2, corners 4 7 8 13
    (3.0, 15.0, 6.0),  # last slew, first load: t 0.5, u 0.5, corners 3 5 6 10
    (3.0, 35.0, 9.5),  # last slew, middle load: t 0.5, u 0.5, corners 5 8 10 15
])
def test_bilinear_off_grid(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(expected, rel=1e-12)


def test_bilinear_corners_all_differ():
    corners = np.array(TABLE)
    for i in range(2):
        for j in range(3):
            cell = corners[i:i + 2, j:j + 2].ravel()
            assert len(set(cell.tolist())) == 4


@pytest.mark.parametrize("x, y, expected", [(2.0, 20.0, 5.0), (1.0, 10.0, 1.0), (4.0, 100.0, 30.0), (4.0, 50.0, 15.0)])
def test_bilinear_on_grid(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, TABLE, x, y) == expected


def test_bilinear_edge_tolerance():
    assert bilinear(INDEX_1, INDEX_2, TABLE, 4.0 * (1 + 1e-12), 100.0 * (1 + 1e-12)) == pytest.approx(30.0)
    assert bilinear(INDEX_1, INDEX_2, TABLE, 1.0 * (1 - 1e-12), 10.0) == pytest.approx(1.0)


@pytest.mark.parametrize("x, y", [(0.99, 15.0), (4.01, 15.0), (2.0, 9.9), (2.0, 100.1), (math.nan, 15.0)])
def test_bilinear_outside_raises(x, y):
    with pytest.raises(ValueError):
        bilinear(INDEX_1, INDEX_2, TABLE, x, y)


@pytest.mark.parametrize("index_1, index_2", [
    ([1.0, 2.0, 2.0], INDEX_2),
    ([1.0, 4.0, 2.0], INDEX_2),
    (INDEX_1, [10.0, 50.0, 20.0, 100.0]),
])
def test_bilinear_non_increasing_axis_raises(index_1, index_2):
    with pytest.raises(ValueError):
        bilinear(index_1, index_2, TABLE, 1.5, 15.0)


def test_bilinear_shape_mismatch_raises():
    with pytest.raises(ValueError):
        bilinear(INDEX_1, INDEX_2, np.array(TABLE).T, 1.5, 15.0)


# BOUNDS

def test_bound_larger_of_percentage_and_floor():
    assert bound(100 * PS, 5.0, 2 * PS) == pytest.approx(5 * PS, rel=1e-12, abs=0)
    assert bound(-100 * PS, 5.0, 2 * PS) == pytest.approx(5 * PS, rel=1e-12, abs=0)
    assert bound(10 * PS, 5.0, 2 * PS) == 2 * PS


@pytest.mark.parametrize("table_value, ok", [
    (104.99 * PS, True),  # percentage bound 5 ps
    (105.01 * PS, False),
    (95.01 * PS, True),
    (94.99 * PS, False),
    (11.99 * PS, True),  # floor 2 ps above 5% of 10 ps
    (12.01 * PS, False),
    (8.01 * PS, True),
    (7.99 * PS, False),
])
def test_error_within_limits(table_value, ok):
    measured = 100 * PS if table_value > 50 * PS else 10 * PS
    result, error, limit = error_within(table_value, measured, 5.0, 2 * PS)
    assert result is ok
    assert error == pytest.approx(abs(table_value - measured), rel=1e-12, abs=0)
    assert limit == pytest.approx(max(0.05 * measured, 2 * PS), rel=1e-12, abs=0)


@pytest.mark.parametrize("table_value, measured", [(math.nan, 1 * PS), (1 * PS, math.inf)])
def test_error_within_not_finite_raises(table_value, measured):
    with pytest.raises(ValueError):
        error_within(table_value, measured, 5.0, 2 * PS)


# REFINEMENT

def test_refinement_linear_needs_no_split():
    refinement = Refinement(SLEWS, LOADS, ["cell_rise", "rise_transition"])
    functions = {"cell_rise": linear_delay, "rise_transition": linear_slew}
    assert len(refinement.grid_points()) == 49
    refinement.add(sample(refinement.grid_points(), functions))
    assert refinement.grid_points() == []
    assert len(refinement.midpoints()) == 36
    refinement.add(sample(refinement.midpoints(), functions))
    assert refinement.step() is False
    assert len(refinement.checked) == 36
    assert len(refinement.fit_points) == 49 + 36
    assert refinement.limited == []
    assert np.array_equal(refinement.slews, SLEWS) and np.array_equal(refinement.loads, LOADS)


def test_refinement_curved_in_slew_splits_slew_only():
    def curved(slew, load):
        return 20 * PS + 1.3e8 * slew ** 2 + 2e3 * load

    refinement = Refinement(SLEWS, LOADS, ["cell_rise", "rise_transition"])
    run_to_end(refinement, {"cell_rise": curved, "rise_transition": linear_slew})
    assert np.array_equal(refinement.loads, LOADS)
    assert refinement.slews.size > SLEWS.size
    assert ((SLEWS[-2] + SLEWS[-1]) / 2) in refinement.slews.tolist()
    assert refinement.values("cell_rise").shape == (refinement.slews.size, LOADS.size)


def test_refinement_curved_in_load_splits_load_only():
    def curved(slew, load):
        return 20 * PS + 0.1 * slew + 3e16 * load ** 2

    refinement = Refinement(SLEWS, LOADS, ["fall_transition", "cell_fall"])
    run_to_end(refinement, {"fall_transition": curved, "cell_fall": linear_delay})
    assert np.array_equal(refinement.slews, SLEWS)
    assert refinement.loads.size > LOADS.size
    assert ((LOADS[-2] + LOADS[-1]) / 2) in refinement.loads.tolist()


def test_refinement_cap_respected_and_reported():
    def curved(slew, load):
        return 20 * PS + 1.3e8 * slew ** 2 + 2e3 * load

    refinement = Refinement(SLEWS, LOADS, ["cell_rise"], max_points=8)
    functions = {"cell_rise": curved}
    refinement.add(sample(refinement.grid_points(), functions))
    refinement.add(sample(refinement.midpoints(), functions))
    # The grid-line midpoints that the curvature names are run before anything splits
    assert refinement.step() is True
    assert refinement.slews.size == 7 and refinement.line_midpoints()
    refinement.add(sample(refinement.line_midpoints(), functions))
    assert refinement.step() is True
    assert refinement.slews.size == 8
    # The last interval misses by most, so it takes the one point left
    assert refinement.slews.tolist() == sorted(SLEWS.tolist() + [(SLEWS[-2] + SLEWS[-1]) / 2])

    run_to_end(refinement, functions)
    assert refinement.slews.size == 8
    assert refinement.limited
    for record in refinement.limited:
        assert record.axis == "slew"
        assert record.errors["cell_rise"] > record.bounds["cell_rise"]


SMALL_SLEWS = [100 * PS, 200 * PS, 300 * PS]
SMALL_LOADS = [10 * FF, 20 * FF, 30 * FF]


def small_centre(i, j):
    return ((SMALL_SLEWS[i] + SMALL_SLEWS[i + 1]) / 2, (SMALL_LOADS[j] + SMALL_LOADS[j + 1]) / 2)


def flat(slew, load):
    return 100 * PS + 0.2 * slew + 1e3 * load


def bumped_refinement(bumps, max_points=12, order=1):
    refinement = Refinement(SMALL_SLEWS, SMALL_LOADS, ["cell_rise", "cell_fall"], max_points=max_points)
    functions = {"cell_rise": with_bumps(flat, bumps), "cell_fall": flat}
    refinement.add(sample(refinement.grid_points()[::order], functions))
    refinement.add(sample(refinement.midpoints()[::order], functions))
    return refinement


@pytest.mark.parametrize("ratio, splits", [(1.001, True), (0.999, False)])
def test_refinement_percentage_bound(ratio, splits):
    centre = small_centre(0, 0)
    refinement = bumped_refinement({centre: missing_by(ratio, 3.0)})
    assert refinement.step() is splits
    if splits:
        # A flat grid cannot tell the axes apart, so the cell is split on both
        assert centre[0] in refinement.slews.tolist() and centre[1] in refinement.loads.tolist()
        assert len(refinement.grid_points()) == 4 * 4 - 9 - 1
        assert centre not in refinement.grid_points()
    else:
        assert refinement.slews.tolist() == SMALL_SLEWS and refinement.loads.tolist() == SMALL_LOADS


@pytest.mark.parametrize("offset, splits", [(1.001 * PS, True), (0.999 * PS, False)])
def test_refinement_floor(offset, splits):
    def small(slew, load):
        return 10 * PS + 0.01 * slew + 1e2 * load

    centre = small_centre(1, 1)
    refinement = Refinement(SMALL_SLEWS, SMALL_LOADS, ["rise_transition"])
    functions = {"rise_transition": with_bumps(small, {centre: lambda value: value + offset})}
    refinement.add(sample(refinement.grid_points(), functions))
    refinement.add(sample(refinement.midpoints(), functions))
    assert refinement.step() is splits


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("swap", [False, True])
def test_refinement_worst_cell_splits_first(order, swap):
    first, second = small_centre(0, 0), small_centre(1, 1)
    large, small = missing_by(3.0, 3.0), missing_by(2.0, 3.0)
    bumps = {first: small, second: large} if swap else {first: large, second: small}
    refinement = bumped_refinement(bumps, max_points=4, order=order)
    assert refinement.step() is True

    winner, loser = (second, first) if swap else (first, second)
    assert refinement.slews.tolist() == sorted(SMALL_SLEWS + [winner[0]])
    assert refinement.loads.tolist() == sorted(SMALL_LOADS + [winner[1]])
    assert {record.axis for record in refinement.limited} == {"slew", "load"}
    assert all(record.midpoint == loser for record in refinement.limited)


def test_refinement_keeps_midpoints_as_fit_points():
    passing, failing = small_centre(0, 0), small_centre(1, 0)
    refinement = bumped_refinement({failing: missing_by(2.0, 3.0)})
    assert refinement.step() is True
    for centre in (passing, failing):
        assert centre in refinement.fit_points and centre in refinement.checked
    # New cells are not checked yet, so their centres wait for their corners
    assert refinement.midpoints() == []
    assert refinement.grid_points()


def test_refinement_garbled_input_raises():
    refinement = Refinement(SMALL_SLEWS, SMALL_LOADS, ["cell_rise", "cell_fall"])
    point = (100 * PS, 10 * FF)
    with pytest.raises(ValueError):
        refinement.add({(111 * PS, 10 * FF): {"cell_rise": 1 * PS, "cell_fall": 1 * PS}})
    with pytest.raises(ValueError):
        refinement.add({point: {"cell_rise": 1 * PS}})
    with pytest.raises(ValueError):
        refinement.add({point: {"cell_rise": 1 * PS, "cell_fall": math.nan}})
    with pytest.raises(ValueError):
        refinement.values("cell_rise")
    with pytest.raises(ValueError):
        refinement.step()

    refinement.add({point: {"cell_rise": 1 * PS, "cell_fall": 1 * PS}})
    with pytest.raises(ValueError):
        refinement.add({point: {"cell_rise": 1 * PS, "cell_fall": 1 * PS}})
    with pytest.raises(ValueError):
        refinement.values("nokit_table")


def test_refinement_step_needs_midpoints():
    refinement = Refinement(SMALL_SLEWS, SMALL_LOADS, ["cell_rise"])
    refinement.add(sample(refinement.grid_points(), {"cell_rise": flat}))
    with pytest.raises(ValueError):
        refinement.step()


def test_refinement_start_grid_over_cap_raises():
    with pytest.raises(ValueError):
        Refinement(SLEWS, LOADS, ["cell_rise"], max_points=6)


# GRID-LINE MIDPOINTS

def small_saddle(along_slew, along_load, level=100 * PS):
    """A grid-line midpoint of SMALL_SLEWS by SMALL_LOADS lies along_slew above the straight line along the slew and
    along_load above it along the load; a cell centre their sum above its bilinear value."""
    def value(slew, load):
        u = (slew - 200 * PS) / (50 * PS)
        v = (load - 20 * FF) / (5 * FF)
        return level - along_slew * u ** 2 - along_load * v ** 2
    return value


def test_refinement_line_midpoints_wait_for_the_grid():
    refinement = Refinement(SMALL_SLEWS, SMALL_LOADS, ["cell_rise"])
    functions = {"cell_rise": small_saddle(4 * PS, -4 * PS)}
    assert len(refinement.pending()) == 9 + 4
    refinement.add(sample(refinement.pending(), functions))

    # Every grid line is curved, so all twelve grid-line midpoints are run before anything splits
    assert len(refinement.pending()) == len(refinement.line_midpoints()) == 12
    assert refinement.step() is True
    assert refinement.slews.tolist() == SMALL_SLEWS and refinement.loads.tolist() == SMALL_LOADS
    refinement.add(sample(refinement.pending(), functions))
    assert refinement.step() is True
    assert refinement.slews.size == 4 + 1 and refinement.loads.size == 4 + 1


@pytest.mark.parametrize("lines, splits", [(1.5, True), (None, False)])
def test_refinement_saddle_of_a_delay_table(lines, splits):
    # Centres meet the bilinear value exactly, and grid-line midpoints miss by 4 ps, over the 3 ps bound
    function = small_saddle(4 * PS, -4 * PS)
    start = grid_of(SMALL_SLEWS, SMALL_LOADS, function)
    for centre in centres(SMALL_SLEWS, SMALL_LOADS):
        assert bilinear(SMALL_SLEWS, SMALL_LOADS, start, *centre) == pytest.approx(function(*centre), abs=1e-18)

    refinement = Refinement(SMALL_SLEWS, SMALL_LOADS, ["cell_rise"], line_pct=lines)
    run_to_end(refinement, {"cell_rise": function})
    grew = refinement.slews.size > 3 and refinement.loads.size > 3
    assert grew is splits


@pytest.mark.parametrize("level, ratio, runs", [
    (100 * PS, 1.001, True),  # 1.5% of the linear value
    (100 * PS, 0.999, False),
    (10 * PS, 1.001, True),  # the 0.5 ps floor above 1.5% of 10 ps
    (10 * PS, 0.999, False),
])
def test_refinement_delay_prediction_bound(level, ratio, runs):
    # The linear value at a slew-line midpoint of the first interval is level less twice the miss
    miss = ratio * max(0.015 * level / 1.03, 0.5 * PS)
    refinement = Refinement(SMALL_SLEWS, SMALL_LOADS, ["cell_rise"])
    refinement.add(sample(refinement.grid_points(), {"cell_rise": small_saddle(miss, 0.0, level)}))
    assert refinement.predicted("cell_rise", "slew", 0, 1) == pytest.approx(miss, rel=1e-9)
    expected = [(slew, load) for slew in (150 * PS, 250 * PS) for load in SMALL_LOADS]
    assert sorted(refinement.line_midpoints()) == (expected if runs else [])


def test_refinement_garbled_line_bound_raises():
    with pytest.raises(ValueError, match="must not be negative"):
        Refinement(SMALL_SLEWS, SMALL_LOADS, ["cell_rise"], line_pct=-1.0)
    with pytest.raises(ValueError, match="must not be negative"):
        Refinement(SMALL_SLEWS, SMALL_LOADS, ["cell_rise"], line_floor=-1e-12)


# VALIDATION POINTS

def test_heldout_points_seven_by_seven():
    points = heldout_points(SLEWS, LOADS)
    assert len(points) == 9 and len(set(points)) == 9
    slews = sorted({point[0] for point in points})
    for value, interval in zip(slews, (0, 2, 5)):
        assert close(value, SLEWS[interval] + (SLEWS[interval + 1] - SLEWS[interval]) / 3)


def test_heldout_points_two_intervals():
    points = heldout_points([1.0, 2.0, 4.0], [10.0, 40.0])
    assert len(points) == 2
    assert points[0] == pytest.approx((1.0 + 1 / 3, 20.0))
    assert points[1] == pytest.approx((2.0 + 2 / 3, 20.0))


def test_heldout_points_on_grid_lines_seven_by_seven():
    points = heldout_points(SLEWS, LOADS, lines=True)
    assert len(points) == 27 and len(set(points)) == 27
    assert points[:9] == heldout_points(SLEWS, LOADS)

    # One third along the first, a middle and the last interval, on the first, the middle and the last grid line
    thirds = [SLEWS[k] + (SLEWS[k + 1] - SLEWS[k]) / 3 for k in (0, 2, 5)]
    load_thirds = [LOADS[k] + (LOADS[k + 1] - LOADS[k]) / 3 for k in (0, 2, 5)]
    along_slew = [(s, l) for s in thirds for l in (LOADS[0], LOADS[3], LOADS[6])]
    along_load = [(s, l) for s in (SLEWS[0], SLEWS[3], SLEWS[6]) for l in load_thirds]
    for expected, found in zip(along_slew + along_load, points[9:]):
        assert close(found[0], expected[0]) and close(found[1], expected[1])


def test_heldout_points_on_grid_lines_two_intervals():
    points = heldout_points([1.0, 2.0, 4.0], [10.0, 40.0], lines=True)
    expected = [(4 / 3, 20.0), (8 / 3, 20.0),
                (4 / 3, 10.0), (4 / 3, 40.0), (8 / 3, 10.0), (8 / 3, 40.0),
                (1.0, 20.0), (2.0, 20.0), (4.0, 20.0)]
    assert points == [pytest.approx(point) for point in expected]


@pytest.mark.parametrize("lines, count", [(False, 9), (True, 27)])
def test_heldout_points_avoid_grid_and_fit_points(lines, count):
    def curved(slew, load):
        return 20 * PS + 1.3e8 * slew ** 2 + 3e16 * load ** 2

    refinement = Refinement(SLEWS, LOADS, ["cell_rise"])
    run_to_end(refinement, {"cell_rise": curved})
    assert refinement.slews.size > SLEWS.size and refinement.loads.size > LOADS.size

    slews, loads = refinement.slews.tolist(), refinement.loads.tolist()
    grid = [(s, l) for s in slews for l in loads]
    others = grid + centres(slews, loads) + refinement.fit_points + list(refinement.checked)
    points = heldout_points(slews, loads, lines)
    assert len(points) == count
    for point in points:
        assert not coincides(point, others)


def test_heldout_points_bad_axis_raises():
    with pytest.raises(ValueError):
        heldout_points([1.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        heldout_points([2.0, 1.0], [1.0, 2.0])


def report_for(changes, function=linear_delay, order=1):
    values = {"cell_rise": grid_of(SLEWS, LOADS, function)}
    points = heldout_points(SLEWS, LOADS)
    direct = {}
    for point in points[::order]:
        table_value = bilinear(SLEWS, LOADS, values["cell_rise"], *point)
        direct[point] = {"cell_rise": changes.get(point, lambda value: value)(table_value)}
    return heldout_report(SLEWS, LOADS, values, direct)


@pytest.mark.parametrize("ratio, ok", [(1.001, False), (0.999, True)])
def test_heldout_report_percentage(ratio, ok):
    point = heldout_points(SLEWS, LOADS)[-1]
    entry = report_for({point: missing_by(ratio, 5.0)})["cell_rise"]
    assert entry.ok is ok
    assert entry.worst_point == point
    assert entry.bound > 2 * PS
    assert entry.worst_error / entry.bound == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("offset, ok", [(2.001 * PS, False), (1.999 * PS, True)])
def test_heldout_report_floor(offset, ok):
    def small(slew, load):
        return 5 * PS + 0.002 * slew + 10 * load

    point = heldout_points(SLEWS, LOADS)[0]
    entry = report_for({point: lambda value: value + offset}, function=small)["cell_rise"]
    assert entry.ok is ok
    assert entry.bound == 2 * PS
    assert entry.worst_point == point


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("swap", [False, True])
def test_heldout_report_picks_worst_ratio(order, swap):
    points = heldout_points(SLEWS, LOADS)
    first, last = points[0], points[-1]
    first_ratio, last_ratio = (0.5, 0.95) if swap else (0.95, 0.5)

    # The first point sits on the 2 ps floor and the last on the 5% bound, so the last always misses by more
    changes = {first: lambda value: value + first_ratio * 2 * PS, last: missing_by(last_ratio, 5.0)}
    entry = report_for(changes, order=order)["cell_rise"]
    rows = {row.point: row for row in entry.points}
    assert entry.worst_point == (last if swap else first)
    assert entry.ok is True
    assert len(rows) == 9
    assert rows[last].error > rows[first].error
    assert rows[first].bound == 2 * PS


def test_heldout_report_missing_result_raises():
    values = {"cell_rise": grid_of(SLEWS, LOADS, linear_delay), "cell_fall": grid_of(SLEWS, LOADS, linear_delay)}
    points = heldout_points(SLEWS, LOADS)
    direct = {point: {"cell_rise": 1 * PS, "cell_fall": 1 * PS} for point in points[1:]}
    with pytest.raises(ValueError):
        heldout_report(SLEWS, LOADS, values, direct)

    direct[points[0]] = {"cell_rise": 1 * PS}
    with pytest.raises(ValueError):
        heldout_report(SLEWS, LOADS, values, direct)

    with pytest.raises(ValueError):
        heldout_report(SLEWS, LOADS, {}, direct)


def test_heldout_report_on_grid_lines():
    values = {"cell_rise": grid_of(SLEWS, LOADS, linear_delay)}
    points = heldout_points(SLEWS, LOADS, lines=True)
    direct = {point: {"cell_rise": bilinear(SLEWS, LOADS, values["cell_rise"], *point)} for point in points}
    last = points[-1]
    direct[last] = {"cell_rise": direct[last]["cell_rise"] + 2.5 * PS}
    entry = heldout_report(SLEWS, LOADS, values, direct, pct=0.0, floor=3 * PS, lines=True)["cell_rise"]
    assert len(entry.points) == 27
    assert entry.worst_point == last and entry.worst_error == pytest.approx(2.5 * PS, rel=1e-6)

    # the plain report asks for none of the grid-line points, and the grid-line report for all of them
    assert len(heldout_report(SLEWS, LOADS, values, direct)["cell_rise"].points) == 9
    del direct[last]
    with pytest.raises(ValueError, match="no direct result for the held-out point"):
        heldout_report(SLEWS, LOADS, values, direct, lines=True)
