import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


class CrossingError(ValueError):
    """A threshold crossing that does not exist in the window asked for."""


def _samples(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value must be 1-D arrays of one length, not {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError(f"a waveform needs at least 2 samples, not {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds values that are not finite")
    if np.any(np.diff(t) < 0.0):
        raise ValueError("time samples are not in increasing order")
    return t, v


def crossing(t, v, level, direction, after=None, before=None) -> float:
    """Return the time of the first crossing of level in direction within [after, before]."""
    t, v = _samples(t, v)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if not np.isfinite(level):
        raise ValueError(f"threshold {level} is not finite")
    if after is not None and before is not None and after > before:
        raise ValueError(f"window starts at {after:g} s, after its end at {before:g} s")
    start = t[0] if after is None else float(after)
    stop = t[-1] if before is None else float(before)

    # BRACKETING SAMPLES
    offset = v - level
    if direction == "rise":
        ends = np.flatnonzero((offset[:-1] < 0.0) & (offset[1:] >= 0.0)) + 1
    else:
        ends = np.flatnonzero((offset[:-1] > 0.0) & (offset[1:] <= 0.0)) + 1
    ends = ends[(t[ends] >= start) & (t[ends - 1] <= stop)]

    # FIRST CROSSING IN THE WINDOW
    for end in ends:
        time = _solve(t, v, level, end, start, stop)
        if start <= time <= stop:
            return time
    raise CrossingError(f"no {direction} crossing of {level:g} between {start:g} s and {stop:g} s")


def _solve(t, v, level, end, start, stop) -> float:
    left, right = t[end - 1], t[end]
    if v[end] == level or left == right:
        return float(right)

    # LOCAL INTERPOLANT
    # The two outer samples set the end slopes of the bracketing segment; they are left out when
    # they lie outside the window or repeat a time, so an edge outside the window cannot bend the fit.
    indices = [end - 1, end]
    if end >= 2 and start <= t[end - 2] < left:
        indices.insert(0, end - 2)
    if end + 1 < t.size and right < t[end + 1] <= stop:
        indices.append(end + 1)
    curve = PchipInterpolator(t[indices], v[indices] - level)

    span = right - left
    return float(brentq(curve, left, right, xtol=span * 1e-14, rtol=4 * np.finfo(float).eps))


def transition(t, v, low, high, direction, after=None, before=None) -> float:
    """Return the time from the first to the second threshold crossing of an edge (raw, not derated)."""
    if not low < high:
        raise ValueError(f"low threshold {low:g} is not below high threshold {high:g}")
    if direction == "rise":
        first = crossing(t, v, low, "rise", after, before)
        second = crossing(t, v, high, "rise", first, before)
    elif direction == "fall":
        first = crossing(t, v, high, "fall", after, before)
        second = crossing(t, v, low, "fall", first, before)
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    return second - first


def charge(t, i, t0, t1) -> float:
    """Return the trapezoidal integral of i over [t0, t1]."""
    t, i = _samples(t, i)
    if not t[0] <= t0 <= t1 <= t[-1]:
        raise ValueError(f"charge window {t0:g} s to {t1:g} s lies outside the samples ({t[0]:g} s to {t[-1]:g} s)")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.trapezoid(values, times))
