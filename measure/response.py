"""Measurements on steps, sweeps and loop gains."""
import numpy as np

from measure.periodic import _check


def _crossing_levels(level, deviation, start, rising):
    """Level interpolated where deviation first crosses zero in one sense after index start."""
    for i in range(start, len(deviation) - 1):
        if rising and deviation[i] <= 0 < deviation[i + 1]:
            break
        if not rising and deviation[i] >= 0 > deviation[i + 1]:
            break
    else:
        return None, None
    fraction = deviation[i] / (deviation[i] - deviation[i + 1])
    return level[i] + fraction * (level[i + 1] - level[i]), i + 1


def thresholds(t, level, output, logic_threshold):
    """(rising_threshold, falling_threshold) of a detector with hysteresis.

    Returns the input level where the output first rises through
    logic_threshold and where it first falls through it after that rise.
    logic_threshold can be a scalar or a vector (e.g. half the supply).
    Raises ValueError if the output never rises, or never falls after.
    """
    t, level, output = _check(t, level, output)
    deviation = output - np.broadcast_to(np.asarray(logic_threshold, dtype=float), output.shape)
    rising_threshold, after = _crossing_levels(level, deviation, 0, rising=True)
    if rising_threshold is None:
        raise ValueError("output never rises")
    falling_threshold, _ = _crossing_levels(level, deviation, after, rising=False)
    if falling_threshold is None:
        raise ValueError("output never falls after it rose")
    return float(rising_threshold), float(falling_threshold)


def _unity_crossings(freq, loop_gain_complex):
    """Checked log frequency, log gain and unwrapped phase, and the unity-gain crossings.

    Each crossing is (index, fraction) on log frequency between points index and index + 1.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(loop_gain_complex, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise ValueError("frequency and loop gain must be 1-D and of one length")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing")
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise ValueError("loop gain must be finite and non-zero")

    log_freq = np.log10(freq)
    log_gain = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)

    crossings = []
    for i in range(len(freq) - 1):
        if (log_gain[i] >= 0) != (log_gain[i + 1] >= 0):
            crossings.append((i, log_gain[i] / (log_gain[i] - log_gain[i + 1])))
    if not crossings:
        raise ValueError("loop gain never crosses unity")
    return log_freq, phase, crossings


def phase_margin(freq, loop_gain_complex):
    """Phase margin in degrees, 180 plus the loop-gain phase at unity gain.

    The loop gain T is the one of a closed loop 1 / (1 + T), so its phase
    starts near 0 at low frequency and is unwrapped from there. Unity gain is
    found on log frequency. With several crossings the least margin is
    returned. Raises ValueError if the gain never crosses unity.
    """
    _, phase, crossings = _unity_crossings(freq, loop_gain_complex)
    margins = [180.0 + phase[i] + fraction * (phase[i + 1] - phase[i])
               for i, fraction in crossings]
    return float(min(margins))


def unity_gain_frequency(freq, loop_gain_complex):
    """Frequency of the first unity-gain crossing, interpolated on log frequency.

    Raises ValueError if the gain never crosses unity.
    """
    log_freq, _, crossings = _unity_crossings(freq, loop_gain_complex)
    i, fraction = crossings[0]
    return float(10 ** (log_freq[i] + fraction * (log_freq[i + 1] - log_freq[i])))


def settling_time(t, v, t_step, tolerance):
    """Time after t_step until v stays within a relative tolerance of its final value.

    The final value is the mean of the last 5 % of the record. Raises
    ValueError if v leaves the band inside that last 5 %, or if the final
    value is zero.
    """
    t, v = _check(t, v)
    if not t[0] <= t_step < t[-1]:
        raise ValueError("step time lies outside the record")
    tail_start = t[-1] - 0.05 * (t[-1] - t[0])
    tail = t >= tail_start
    if np.count_nonzero(tail) > 1:
        final = np.trapezoid(v[tail], t[tail]) / (t[-1] - t[tail][0])
    else:
        final = v[-1]
    if final == 0:
        raise ValueError("final value is zero, so a relative band has no width")
    band = abs(tolerance * final)
    excess = np.abs(v - final) - band

    after = np.nonzero(t >= t_step)[0]
    outside = after[excess[after] > 0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if t[last] >= tail_start:
        raise ValueError("signal has not settled before the last 5 % of the record")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t_step)
