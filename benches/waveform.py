import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be 1-D arrays of equal length, at least 2 points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, by linear interpolation."""
    t, v = _check(t, v)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def phase_errors(ref_edges, div_edges, period):
    """Divider minus reference edge time, for each reference edge with a divider edge within half a period.

    Positive means the divider lags the reference (the ring is slow in phase).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no reference or divider edges")
    times, errors = [], []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) <= 0.5 * period:
            times.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no reference edge has a divider edge within half a period")
    return np.array(times), np.array(errors)


def periods_in_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval between successive slow edges."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise MeasureError("fewer than two slow edges")
    return np.diff(np.searchsorted(fast_edges, slow_edges))


def count_errors(fast_edges, slow_edges, ratio):
    """Slow periods that do not hold exactly `ratio` fast periods."""
    counts = periods_in_counts(fast_edges, slow_edges)
    return int(np.count_nonzero(counts != ratio)), counts


def spur_from_edges(edges, carrier_hz, offset_hz):
    """Sideband at carrier +- offset in dBc, from the phase modulation of a clock's edges.

    Edge times are detrended by a straight line; the phase deviation's component at the
    offset, taken over whole offset periods, gives beta and each sideband is beta/2.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("need at least 8 rising edge times in order")
    periods = int(np.floor((edges[-1] - edges[0]) * offset_hz))
    if periods < 2:
        raise MeasureError("edges span fewer than two offset periods")
    edges = edges[edges >= edges[-1] - periods / offset_hz - 0.25 / carrier_hz]
    index = np.arange(edges.size)
    residual = edges - np.polyval(np.polyfit(index, edges, 1), index)
    phase = 2 * np.pi * carrier_hz * residual
    component = 2 * np.mean(phase * np.exp(-2j * np.pi * offset_hz * edges))
    beta = abs(component)
    if beta == 0:
        return -np.inf
    return 20 * np.log10(beta / 2)


def worst_abs(values):
    """Largest magnitude; an empty or non-finite input raises."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(values)))


def last_entry(times, values, bound):
    """Time of the first sample after which |value| stays within bound; raises if the last is outside."""
    times, values = _check(times, values)
    outside = np.flatnonzero(np.abs(values) > bound)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == values.size - 1:
        raise MeasureError(f"the last value {values[-1]:+.4g} is outside +-{bound:g}")
    return float(times[outside[-1] + 1])
