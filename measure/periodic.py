"""Measurements on oscillating waveforms."""
import numpy as np


def _check(t, *vectors):
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(v) for v in vectors]
    if t.ndim != 1 or t.size < 3:
        raise ValueError("time vector must be 1-D with at least 3 points")
    for array in arrays:
        if array.shape != t.shape:
            raise ValueError("vectors must have the shape of the time vector")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return (t, *arrays)


def _window(t, v, t_start, t_stop):
    mask = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(mask) < 3:
        raise ValueError("window holds fewer than 3 points")
    return t[mask], v[mask]


def _rising_crossings(t, v, level, hysteresis):
    """Interpolated times where v rises through level after being below level - hysteresis."""
    times = []
    armed = False
    for i in range(len(v) - 1):
        if v[i] < level - hysteresis:
            armed = True
        if armed and v[i] < level <= v[i + 1]:
            fraction = (level - v[i]) / (v[i + 1] - v[i])
            times.append(t[i] + fraction * (t[i + 1] - t[i]))
            armed = False
    return np.array(times)


def _time_mean(t, v):
    return np.trapezoid(v, t) / (t[-1] - t[0])


def _cycle_edges(t, v):
    """Rising crossings of the mean over whole cycles, with noise hysteresis."""
    hysteresis = 0.1 * (np.max(v) - np.min(v)) / 2
    level = _time_mean(t, v)
    edges = _rising_crossings(t, v, level, hysteresis)
    if len(edges) >= 2:
        level = _segment_mean(t, v, edges[0], edges[-1])
        edges = _rising_crossings(t, v, level, hysteresis)
    return edges, level


def _segment(t, x, t0, t1):
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return times, values


def _segment_mean(t, x, t0, t1):
    times, values = _segment(t, x, t0, t1)
    return np.trapezoid(values, times) / (t1 - t0)


def _extrema(t, v, hysteresis):
    """Alternating peaks and troughs, ignoring reversals smaller than hysteresis."""
    points = []
    index_max = index_min = 0
    direction = 0
    for i in range(1, len(v)):
        if v[i] > v[index_max]:
            index_max = i
        if v[i] < v[index_min]:
            index_min = i
        if direction >= 0 and v[index_max] - v[i] > hysteresis:
            points.append(index_max)
            direction = -1
            index_min = i
        elif direction <= 0 and v[i] - v[index_min] > hysteresis:
            points.append(index_min)
            direction = 1
            index_max = i
    return points


def oscillation_start(t, v, threshold, t_limit):
    """Time at which the oscillation amplitude first reaches threshold, or None.

    The amplitude of a cycle is half the distance from its middle extremum to
    the mean of the two extrema around it, so a linear drift of the mean does
    not count. The time returned is the end of the first such cycle, and only
    cycles that end by t_limit count.
    """
    t, v = _check(t, v)
    if threshold <= 0:
        raise ValueError("threshold must be positive")
    points = [index for index in _extrema(t, v, threshold / 2) if index > 0]
    for first, middle, last in zip(points, points[1:], points[2:]):
        if t[last] > t_limit:
            break
        amplitude = abs((v[first] + v[last]) / 2 - v[middle]) / 2
        if amplitude >= threshold:
            return float(t[last])
    return None


def amplitude_frequency(t, v, t_start, t_stop):
    """(amplitude, frequency) of a periodic signal over the whole cycles in a window.

    The amplitude is half the peak-to-peak value of each cycle, averaged.
    Cycles run between rising crossings of the mean level. Raises ValueError
    with fewer than 2 whole cycles.
    """
    t, v = _check(t, v)
    t, v = _window(t, v, t_start, t_stop)
    edges, _ = _cycle_edges(t, v)
    if len(edges) < 3:
        raise ValueError("fewer than 2 whole cycles in the window")

    amplitudes = []
    for t0, t1 in zip(edges, edges[1:]):
        _, values = _segment(t, v, t0, t1)
        amplitudes.append((values.max() - values.min()) / 2)
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return float(np.mean(amplitudes)), float(frequency)


def cycle_average(t, x, reference, t_start, t_stop):
    """Mean of x over the whole cycles of reference inside a window.

    The trapezoidal integral runs from the first to the last rising crossing
    of the reference's mean level. Raises ValueError without a whole cycle.
    """
    t, x, reference = _check(t, x, reference)
    window_t, window_reference = _window(t, reference, t_start, t_stop)
    edges, _ = _cycle_edges(window_t, window_reference)
    if len(edges) < 2:
        raise ValueError("no whole cycle of the reference in the window")
    return float(_segment_mean(t, x, edges[0], edges[-1]))
