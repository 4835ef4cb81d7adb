import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be vectors of one length")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    t, v = _waveform(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _times(times, least):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < least:
        raise MeasureError(f"need at least {least} edges, got {times.size if times.ndim == 1 else 'a non-vector'}")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    return times


def periods(times):
    return np.diff(_times(times, 2))


def frequency(t, v, level, cycles=None):
    edges = crossings(t, v, level, "rise")
    edges = _times(edges, 2)
    if cycles is not None:
        if edges.size < cycles + 1:
            raise MeasureError(f"need {cycles + 1} rising edges, got {edges.size}")
        edges = edges[-(cycles + 1):]
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycles(t, v, level):
    rises = _times(crossings(t, v, level, "rise"), 2)
    falls = crossings(t, v, level, "fall")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"cycle from {start:.6e} s has {inside.size} falling edges")
        duties.append(100.0 * (inside[0] - start) / (stop - start))
    return np.array(duties)


def edge_offsets(ref_times, fb_times):
    ref = _times(ref_times, 1)
    fb = _times(fb_times, 1)
    nearest = np.searchsorted(ref, fb)
    left = ref[np.clip(nearest - 1, 0, ref.size - 1)]
    right = ref[np.clip(nearest, 0, ref.size - 1)]
    closer = np.where(np.abs(fb - left) <= np.abs(fb - right), left, right)
    return fb - closer


def count_between(times, bounds):
    times = np.asarray(times, dtype=float)
    bounds = _times(bounds, 2)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError("event times must be a finite vector")
    counts = np.searchsorted(times, bounds[1:], side="left") - np.searchsorted(times, bounds[:-1], side="left")
    return counts


def edge_phases(times, bounds):
    """Position of each bound within the period of the clock edges around it, 0 at an edge, 1 at the next."""
    times = _times(times, 2)
    bounds = _times(bounds, 1)
    index = np.searchsorted(times, bounds, side="right") - 1
    if index[0] < 0 or index[-1] >= times.size - 1:
        raise MeasureError("every bound must lie between two clock edges")
    return (bounds - times[index]) / (times[index + 1] - times[index])


def count_centred(times, bounds):
    """Clock edges in each interval of a divided clock, with every bound moved by one delay so that the bounds sit
    half a clock period from the edges on average. A divider's output sits a fixed delay after the clock edge that
    made it, so where that delay is close to a whole number of periods a drift of a few ps would move an edge from
    one interval into the next; with the bounds centred, only a drift of half a period can. Returns the counts and
    the largest distance of a bound's phase from the mean, in periods."""
    times = _times(times, 2)
    bounds = _times(bounds, 2)
    angles = 2 * np.pi * edge_phases(times, bounds)
    mean = np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) % 1.0
    spread = float(np.max(np.abs((angles / (2 * np.pi) - mean + 0.5) % 1.0 - 0.5)))
    period = float(np.median(np.diff(times)))
    shifted = bounds - (mean - 0.5) * period
    if shifted[0] < times[0] or shifted[-1] > times[-1]:
        raise MeasureError("the centred bounds leave the span of the clock edges")
    return count_between(times, shifted), spread


def local_slope(x, y, at):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("slope needs two vectors of one length, at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("slope input holds a value that is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("slope needs distinct x values")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < x[0]) or np.any(at > x[-1]):
        raise MeasureError(f"slope asked outside {x[0]}..{x[-1]}")
    return np.interp(at, x, np.gradient(y, x))
