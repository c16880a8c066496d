import itertools
import math

import numpy as np

from .records import HeldoutPoint, HeldoutReport, LimitedCell

EDGE_TOLERANCE = 1e-9  # relative, for points on the table's edge
TIE_TOLERANCE = 1e-9  # in units of the bound, for comparing curvature estimates


# AXES

def _axis(values, name: str) -> np.ndarray:
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{name} needs at least two values in one dimension, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} holds a value that is not finite: {axis.tolist()}")
    if not np.all(np.diff(axis) > 0):
        raise ValueError(f"{name} is not strictly increasing: {axis.tolist()}")
    return axis


def geometric_axis(low: float, high: float, count: int) -> np.ndarray:
    """Return count geometrically spaced values from low to high, both ends exact."""
    if count < 2:
        raise ValueError(f"a geometric axis needs at least two points, got {count}")
    if not (0 < low < high) or not math.isfinite(high):
        raise ValueError(f"a geometric axis needs 0 < low < high, got {low} and {high}")
    axis = np.geomspace(low, high, count)
    axis[0] = low
    axis[-1] = high
    return axis


def _bracket(axis: np.ndarray, value: float, name: str) -> tuple[int, float]:
    if not math.isfinite(value):
        raise ValueError(f"{name} {value} is not finite")
    tolerance = EDGE_TOLERANCE * max(abs(axis[0]), abs(axis[-1]))
    if value < axis[0] - tolerance or value > axis[-1] + tolerance:
        raise ValueError(f"{name} {value:.6g} lies outside the table, {axis[0]:.6g} to {axis[-1]:.6g}")
    value = min(max(value, axis[0]), axis[-1])
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(max(index, 0), axis.size - 2)
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


# LOOKUP

def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """Return the table value at (x, y), linear in each index between its bracketing values."""
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    table = np.asarray(values, dtype=float)
    if table.shape != (axis_1.size, axis_2.size):
        raise ValueError(f"table shape {table.shape} does not match the indices ({axis_1.size}, {axis_2.size})")

    i, t = _bracket(axis_1, float(x), "index_1 value")
    j, u = _bracket(axis_2, float(y), "index_2 value")
    corners = table[i:i + 2, j:j + 2]
    if not np.all(np.isfinite(corners)):
        raise ValueError(f"table cell ({i}, {j}) holds a value that is not finite")
    low = corners[0, 0] * (1 - u) + corners[0, 1] * u
    high = corners[1, 0] * (1 - u) + corners[1, 1] * u
    return float(low * (1 - t) + high * t)


# BOUNDS

def bound(measured: float, pct: float, floor: float) -> float:
    """Return the allowed error: pct percent of the measured value or the floor, the larger."""
    if not math.isfinite(measured):
        raise ValueError(f"measured value {measured} is not finite")
    if pct < 0 or floor < 0:
        raise ValueError(f"the percentage and the floor must not be negative, got {pct} and {floor}")
    return max(pct / 100.0 * abs(measured), floor)


def error_within(table_value: float, measured: float, pct: float, floor: float) -> tuple[bool, float, float]:
    """Return (ok, |error|, bound) for a table value against a direct measurement."""
    if not math.isfinite(table_value):
        raise ValueError(f"table value {table_value} is not finite")
    limit = bound(measured, pct, floor)
    error = abs(table_value - measured)
    return error <= limit, error, limit


def _ratio(error: float, limit: float) -> float:
    if limit > 0:
        return error / limit
    return math.inf if error > 0 else 0.0


# REFINEMENT

def _second_derivative(axis: np.ndarray, samples: np.ndarray, first: int) -> float:
    x0, x1, x2 = axis[first:first + 3]
    f0, f1, f2 = samples[first:first + 3]
    divided = ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)
    return 2.0 * divided


class Refinement:
    """Midpoint refinement of one arc's tables on a shared slew by load grid."""

    def __init__(self, slews, loads, tables, max_points: int = 12, pct: float = 3.0, floor: float = 1e-12,
                 per_round: int | None = None, line_pct: float | None = 1.5, line_floor: float = 0.5e-12):
        self.slews = _axis(slews, "slews")
        self.loads = _axis(loads, "loads")
        self.tables = list(tables)
        if not self.tables or len(set(self.tables)) != len(self.tables):
            raise ValueError(f"refinement needs distinct table names, got {self.tables}")
        if max_points < 2:
            raise ValueError(f"max_points must be at least 2, got {max_points}")
        for name, axis in (("slew", self.slews), ("load", self.loads)):
            if axis.size > max_points:
                raise ValueError(f"the starting {name} axis has {axis.size} points, more than max_points {max_points}")
        self.max_points = max_points
        self.per_round = per_round  # new points an axis in one step, the worst cells first; None for no limit
        self.pct = pct
        self.floor = floor
        # Grid-line midpoints are run where the second differences predict more error than line_pct percent or
        # line_floor, because a surface that curves in opposite directions along its two axes can meet its cell
        # centres and miss between them on the grid lines. The defaults are half the delay tables' split bound; None
        # runs cell centres alone.
        if line_pct is not None and (line_pct < 0 or line_floor < 0):
            raise ValueError(f"the grid-line percentage and floor must not be negative, got {line_pct} and "
                             f"{line_floor}")
        self.line_pct = line_pct
        self.line_floor = line_floor
        self.results: dict[tuple[float, float], dict[str, float]] = {}
        self.checked: dict[tuple[float, float], dict[str, float]] = {}
        self.limited: list[LimitedCell] = []
        self._checked_as: dict[tuple[float, float], str] = {}  # cell, slew or load: what a point was checked as

    @property
    def fit_points(self) -> list[tuple[float, float]]:
        """Return every point run directly so far, grid and midpoints."""
        return sorted(self.results)

    def _grid(self) -> list[tuple[float, float]]:
        return [(float(s), float(l)) for s in self.slews for l in self.loads]

    def _cells(self):
        for i in range(self.slews.size - 1):
            for j in range(self.loads.size - 1):
                centre = (float((self.slews[i] + self.slews[i + 1]) / 2),
                          float((self.loads[j] + self.loads[j + 1]) / 2))
                yield i, j, centre

    def _corners_known(self, i: int, j: int) -> bool:
        return all((float(self.slews[a]), float(self.loads[b])) in self.results
                   for a in (i, i + 1) for b in (j, j + 1))

    def grid_points(self) -> list[tuple[float, float]]:
        """Return the grid points that still need a direct run."""
        return [point for point in self._grid() if point not in self.results]

    def midpoints(self) -> list[tuple[float, float]]:
        """Return the centres of cells with known corners whose centre has not been run."""
        return [centre for i, j, centre in self._cells()
                if centre not in self.results and self._corners_known(i, j)]

    def _lines(self):
        # (axis, interval, line, midpoint): the midpoint of an interval of one axis on a grid line of the other
        for i in range(self.slews.size - 1):
            middle = float((self.slews[i] + self.slews[i + 1]) / 2)
            for j, load in enumerate(self.loads):
                yield "slew", i, j, (middle, float(load))
        for j in range(self.loads.size - 1):
            middle = float((self.loads[j] + self.loads[j + 1]) / 2)
            for i, slew in enumerate(self.slews):
                yield "load", j, i, (float(slew), middle)

    def _line_estimate(self, grid: np.ndarray, axis: str, interval: int, line: int) -> tuple[float | None, float]:
        # (predicted error, linear value) at the midpoint of an interval of one axis on a grid line of the other
        if axis == "slew":
            estimate = self._axis_estimate(self.slews, interval, (line,), lambda column: grid[:, column])
            return estimate, float(grid[interval:interval + 2, line].mean())
        if axis == "load":
            estimate = self._axis_estimate(self.loads, interval, (line,), lambda row: grid[row, :])
            return estimate, float(grid[line, interval:interval + 2].mean())
        raise ValueError(f"unknown axis {axis!r}, expected slew or load")

    def predicted(self, table: str, axis: str, interval: int, line: int) -> float | None:
        """Return the error that the table's second differences predict at the midpoint of an interval of one axis on
        a grid line of the other; None on an axis of two points."""
        return self._line_estimate(self.values(table), axis, interval, line)[0]

    def _line_wanted(self, grids, axis: str, interval: int, line: int) -> bool:
        # An axis of two points shows no curvature, so its grid-line midpoints are run rather than assumed straight.
        for grid in grids.values():
            estimate, value = self._line_estimate(grid, axis, interval, line)
            if estimate is None or estimate > bound(value, self.line_pct, self.line_floor):
                return True
        return False

    def line_midpoints(self) -> list[tuple[float, float]]:
        """Return the grid-line midpoints whose predicted error exceeds the grid-line bound and that have not been
        run; empty while a grid point has no direct result or when only cell centres are run."""
        if self.line_pct is None or self.grid_points():
            return []
        grids = {table: self.values(table) for table in self.tables}
        return [point for axis, interval, line, point in self._lines()
                if point not in self.results and self._line_wanted(grids, axis, interval, line)]

    def pending(self) -> list[tuple[float, float]]:
        """Return the grid points, cell centres and wanted grid-line midpoints that still need a direct run, so that
        one batch serves them all; grid-line midpoints follow once the grid points are known."""
        centres = [centre for _, _, centre in self._cells() if centre not in self.results]
        return self.grid_points() + centres + self.line_midpoints()

    def add(self, points) -> None:
        """Record direct results for grid points, cell centres or wanted grid-line midpoints."""
        allowed = (set(self.grid_points()) | {centre for _, _, centre in self._cells() if centre not in self.results}
                   | set(self.line_midpoints()))
        for point, result in points.items():
            key = (float(point[0]), float(point[1]))
            if key in self.results:
                raise ValueError(f"point {key} already has a direct result")
            if key not in allowed:
                raise ValueError(f"point {key} is neither a grid point, a cell centre nor a wanted grid-line midpoint "
                                 f"of the current grid")
            if set(result) != set(self.tables):
                raise ValueError(f"point {key} has results for {sorted(result)}, expected {sorted(self.tables)}")
            values = {name: float(result[name]) for name in self.tables}
            bad = [name for name, value in values.items() if not math.isfinite(value)]
            if bad:
                raise ValueError(f"point {key} has a value that is not finite in {bad}")
            self.results[key] = values

    def values(self, table: str) -> np.ndarray:
        """Return the table's values over the current grid."""
        if table not in self.tables:
            raise ValueError(f"unknown table {table!r}, expected one of {self.tables}")
        missing = self.grid_points()
        if missing:
            raise ValueError(f"{len(missing)} grid points have no direct result, first {missing[0]}")
        return np.array([[self.results[(float(s), float(l))][table] for l in self.loads] for s in self.slews])

    def _axis_estimate(self, axis: np.ndarray, index: int, lines, samples) -> float | None:
        # Centre error of linear interpolation, h^2/8 * |f''|, from each three-line run that holds the interval.
        if axis.size < 3:
            return None
        step = axis[index + 1] - axis[index]
        firsts = [first for first in (index - 1, index) if 0 <= first and first + 2 < axis.size]
        return max(step ** 2 / 8 * abs(_second_derivative(axis, samples(line), first))
                   for line in lines for first in firsts)

    def _split_axes(self, i: int, j: int, failing: dict[str, tuple[float, float]], grids) -> list[str]:
        ratios = {"slew": 0.0, "load": 0.0}
        for table, (error, limit) in failing.items():
            grid = grids[table]
            slew_estimate = self._axis_estimate(self.slews, i, (j, j + 1), lambda column: grid[:, column])
            load_estimate = self._axis_estimate(self.loads, j, (i, i + 1), lambda row: grid[row, :])

            # An axis too short to show curvature is charged with the whole miss, so it is split.
            for axis, estimate in (("slew", slew_estimate), ("load", load_estimate)):
                ratio = _ratio(error if estimate is None else estimate, limit)
                ratios[axis] = max(ratios[axis], ratio)

        # Estimates that differ only by rounding cannot pick an axis, so both are split.
        if abs(ratios["slew"] - ratios["load"]) <= TIE_TOLERANCE:
            return ["slew", "load"]
        first, second = sorted(ratios, key=ratios.get, reverse=True)
        return [first, second] if ratios[second] > 1 else [first]

    def _due(self):
        # (kind, i, j, point) of every run midpoint: a cell centre, or a grid-line midpoint along the slew or the load
        # axis. A centre whose cell split on one axis lies on the new grid line and is checked again there.
        for i, j, centre in self._cells():
            yield "cell", i, j, centre
        if self.line_pct is None:
            return
        for axis, interval, line, point in self._lines():
            if point in self.results:
                yield (axis, interval, line, point) if axis == "slew" else (axis, line, interval, point)

    def _limited(self, kind: str, axis: str, i: int, j: int, point, failing) -> LimitedCell:
        # a grid-line midpoint's interval on the other axis is its one grid value
        slew_end = i + 1 if kind in ("cell", "slew") else i
        load_end = j + 1 if kind in ("cell", "load") else j
        slew_interval = (float(self.slews[i]), float(self.slews[slew_end]))
        load_interval = (float(self.loads[j]), float(self.loads[load_end]))
        return LimitedCell(axis=axis, midpoint=point, slew_interval=slew_interval, load_interval=load_interval,
                           errors={table: float(error) for table, (error, _) in failing.items()},
                           bounds={table: float(limit) for table, (_, limit) in failing.items()},
                           measured={table: self.results[point][table] for table in failing})

    def step(self) -> bool:
        """Check the new cell centres and grid-line midpoints and split failing intervals; return True while more
        points are to be run, when the grid grew or wanted grid-line midpoints have no direct result yet."""
        if self.grid_points():
            raise ValueError(f"{len(self.grid_points())} grid points still need a direct run")
        if self.midpoints():
            raise ValueError(f"{len(self.midpoints())} cell centres still need a direct run")
        # Every wanted grid-line midpoint is run before any split, so that the worst misses claim the points first.
        if self.line_midpoints():
            return True

        # CHECK MIDPOINTS
        grids = {table: self.values(table) for table in self.tables}
        failures = []
        for kind, i, j, point in self._due():
            if self._checked_as.get(point) == kind:
                continue
            errors, failing = {}, {}
            for table in self.tables:
                estimate = bilinear(self.slews, self.loads, grids[table], *point)
                ok, error, limit = error_within(estimate, self.results[point][table], self.pct, self.floor)
                errors[table] = error
                if not ok:
                    failing[table] = (error, limit)
            self.checked[point] = errors
            self._checked_as[point] = kind
            if failing:
                worst = max(_ratio(error, limit) for error, limit in failing.values())
                failures.append((worst, point, kind, i, j, failing))

        # SPLIT INTERVALS
        # Worst misses claim the remaining axis points first, so the cap keeps the splits that matter most. A
        # grid-line midpoint splits the interval it lies in; a centre splits the axes its curvature names.
        failures.sort(key=lambda failure: (-failure[0], failure[1]))
        new_points = {"slew": set(), "load": set()}
        sizes = {"slew": self.slews.size, "load": self.loads.size}
        for worst, point, kind, i, j, failing in failures:
            axes = self._split_axes(i, j, failing, grids) if kind == "cell" else [kind]
            for axis in axes:
                value = point[0] if axis == "slew" else point[1]
                if value in new_points[axis]:
                    continue
                if self.per_round is not None and len(new_points[axis]) >= self.per_round:
                    # checked again after the split, when it may no longer fail or may claim a point of its own
                    self.checked.pop(point, None)
                    self._checked_as.pop(point, None)
                    continue
                if sizes[axis] + len(new_points[axis]) >= self.max_points:
                    self.limited.append(self._limited(kind, axis, i, j, point, failing))
                    continue
                new_points[axis].add(value)

        if not new_points["slew"] and not new_points["load"]:
            return False
        self.slews = np.array(sorted(set(self.slews.tolist()) | new_points["slew"]))
        self.loads = np.array(sorted(set(self.loads.tolist()) | new_points["load"]))
        return True


# VALIDATION POINTS

def _third_points(axis: np.ndarray) -> list[float]:
    intervals = axis.size - 1
    chosen = sorted({0, (intervals - 1) // 2, intervals - 1})
    return [float(axis[k] + (axis[k + 1] - axis[k]) / 3) for k in chosen]


def _line_values(axis: np.ndarray) -> list[float]:
    chosen = sorted({0, (axis.size - 1) // 2, axis.size - 1})
    return [float(axis[k]) for k in chosen]


def heldout_points(slews, loads, lines: bool = False) -> list[tuple[float, float]]:
    """Return the points one third across the first, a middle and the last cell of each axis; with lines, also the
    points one third along those intervals of each axis on the first, a middle and the last grid line of the other."""
    slew_axis = _axis(slews, "slews")
    load_axis = _axis(loads, "loads")
    slew_thirds, load_thirds = _third_points(slew_axis), _third_points(load_axis)
    points = list(itertools.product(slew_thirds, load_thirds))
    if lines:
        points += itertools.product(slew_thirds, _line_values(load_axis))
        points += itertools.product(_line_values(slew_axis), load_thirds)
    return points


def _direct_result(direct, point: tuple[float, float]) -> dict[str, float]:
    if point in direct:
        return direct[point]
    for key, result in direct.items():
        if all(math.isclose(float(a), b, rel_tol=EDGE_TOLERANCE) for a, b in zip(key, point)):
            return result
    raise ValueError(f"no direct result for the held-out point {point}")


def heldout_report(slews, loads, values, direct, pct: float = 5.0, floor: float = 2e-12,
                   lines: bool = False) -> dict[str, HeldoutReport]:
    """Return, per table, the held-out point with the largest error against its bound; lines as heldout_points."""
    slew_axis = _axis(slews, "slews")
    load_axis = _axis(loads, "loads")
    points = heldout_points(slew_axis, load_axis, lines)
    results = {point: _direct_result(direct, point) for point in points}
    if not values:
        raise ValueError("no tables to compare at the held-out points")

    report = {}
    for table, grid in values.items():
        rows = []
        for point in points:
            if table not in results[point]:
                raise ValueError(f"the direct result at {point} has no value for {table}")
            measured = float(results[point][table])
            table_value = bilinear(slew_axis, load_axis, grid, *point)
            ok, error, limit = error_within(table_value, measured, pct, floor)
            rows.append(HeldoutPoint(point=tuple(point), table_value=table_value, measured=measured,
                                     error=float(error), bound=float(limit), ok=bool(ok)))

        worst = max(rows, key=lambda row: _ratio(row.error, row.bound))
        report[table] = HeldoutReport(worst_error=worst.error, worst_point=worst.point, bound=worst.bound,
                                      ok=worst.ok, points=rows)
    return report
