import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import (amplitude_frequency, cycle_average, oscillation_start,  # noqa: E402
                     phase_margin, read_wrdata, settling_time, thresholds,
                     unity_gain_frequency)

PERIOD = 0.5e-6
FREQUENCY = 1 / PERIOD


def grid(stop, points_per_period=200, start=0.0):
    return np.arange(start, stop, PERIOD / points_per_period)


# read_wrdata

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_wrdata_pairs(tmp_path):
    path = write(tmp_path,
                 " 0.00000000e+00  1.00000000e+00  0.00000000e+00  2.00000000e+00 \n"
                 " 1.00000000e-06  3.00000000e+00  1.00000000e-06 -4.00000000e+00 \n"
                 "\n")
    data = read_wrdata(path, ["v(a)", "v(b)"])
    assert np.allclose(data["x"], [0, 1e-6])
    assert np.allclose(data["v(a)"], [1, 3])
    assert np.allclose(data["v(b)"], [2, -4])


def test_wrdata_single_scale(tmp_path):
    path = write(tmp_path, " 0 1 2\n 1e-6 3 -4\n")
    data = read_wrdata(path, ["v(a)", "v(b)"])
    assert np.allclose(data["v(a)"], [1, 3])
    assert np.allclose(data["v(b)"], [2, -4])


def test_wrdata_complex(tmp_path):
    path = write(tmp_path, " 1e3 1 0 1e3 0.5 -0.25\n 1e4 1 0 1e4 0.1 -0.75\n")
    data = read_wrdata(path, ["v(a)", "v(b)"], complex_values=True)
    assert np.allclose(data["x"], [1e3, 1e4])
    assert np.allclose(data["v(b)"], [0.5 - 0.25j, 0.1 - 0.75j])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 0 1 0 2\n 1e-6 3 1e-6\n",
    " 0 1 2 3 4\n",
    " time v(a) time v(b)\n 0 1 0 2\n",
    " 0 1 0 2\n 1e-6 3 1e-6 4garbled\n",
    " 0 1 0 2\n 1e-6 3 2e-6 4\n",
    " 0 nan 0 2\n",
])
def test_wrdata_rejects_bad_file(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), ["v(a)", "v(b)"])


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# oscillation_start

def growing_sine(t, start_amplitude=1e-3, time_constant=5e-6):
    return start_amplitude * np.exp(t / time_constant) * np.sin(2 * np.pi * FREQUENCY * t)


def test_oscillation_start_growing():
    t = grid(40e-6)
    expected = 5e-6 * np.log(50e-3 / 1e-3)
    result = oscillation_start(t, 0.2 + growing_sine(t), 50e-3, 40e-6)
    assert expected - 0.5 * PERIOD <= result <= expected + 1.5 * PERIOD


def test_oscillation_start_ignores_drift():
    t = grid(40e-6)
    expected = 5e-6 * np.log(50e-3 / 1e-3)
    result = oscillation_start(t, 0.1e6 * t + growing_sine(t), 50e-3, 40e-6)
    assert expected - 0.5 * PERIOD <= result <= expected + 1.5 * PERIOD


def test_oscillation_start_limit_and_step():
    t = grid(40e-6)
    assert oscillation_start(t, growing_sine(t), 50e-3, 15e-6) is None
    assert oscillation_start(t, np.where(t > 1e-6, 1.0, 0.0), 50e-3, 40e-6) is None


def bursts(t, first, second):
    v = np.zeros_like(t)
    for start, amplitude in ((5e-6, first), (15e-6, second)):
        inside = (t >= start) & (t < start + 3 * PERIOD)
        v[inside] = amplitude * np.sin(2 * np.pi * FREQUENCY * (t[inside] - start))
    return v


@pytest.mark.parametrize("first, second", [(60e-3, 100e-3), (100e-3, 60e-3)])
def test_oscillation_start_takes_first(first, second):
    t = grid(25e-6)
    v = bursts(t, first, second)
    early = oscillation_start(t, v, 50e-3, 25e-6)
    assert 5e-6 < early < 5e-6 + 3 * PERIOD
    late = oscillation_start(t, v, 80e-3, 25e-6)
    start = 5e-6 if first > second else 15e-6
    assert start < late < start + 3 * PERIOD


def test_oscillation_start_rejects_bad_input():
    with pytest.raises(ValueError):
        oscillation_start(np.arange(10.0), np.zeros(9), 0.05, 5.0)


# amplitude_frequency

@pytest.mark.parametrize("amplitude, frequency", [(0.15, 2.0e6), (0.4, 1.6e6)])
def test_amplitude_frequency(amplitude, frequency):
    t = np.arange(0, 10e-6, 1e-9)
    noise = np.random.default_rng(1).normal(0, 1e-3, t.size)
    v = 0.2 + amplitude * np.sin(2 * np.pi * frequency * t + 0.3) + noise
    measured_amplitude, measured_frequency = amplitude_frequency(t, v, 1.13e-6, 9.4e-6)
    assert measured_amplitude == pytest.approx(amplitude, rel=0.02)
    assert measured_frequency == pytest.approx(frequency, rel=0.002)


def test_amplitude_frequency_needs_two_cycles():
    t = grid(10e-6)
    v = np.sin(2 * np.pi * FREQUENCY * t)
    with pytest.raises(ValueError):
        amplitude_frequency(t, v, 1e-6, 1e-6 + 1.8 * PERIOD)


# cycle_average

def test_cycle_average():
    t = grid(10e-6)
    reference = np.sin(2 * np.pi * FREQUENCY * t + 1.0)
    current = (1 + reference) ** 2
    assert np.mean(current[(t > 0.3e-6) & (t < 2.7e-6)]) != pytest.approx(1.5, abs=0.05)
    assert cycle_average(t, current, reference, 0.3e-6, 2.7e-6) == pytest.approx(1.5, rel=1e-3)
    assert cycle_average(t, 3 - 2 * reference, reference, 0.3e-6, 2.7e-6) == pytest.approx(3, rel=1e-3)


def test_cycle_average_needs_whole_cycle():
    t = grid(10e-6)
    reference = np.sin(2 * np.pi * FREQUENCY * t)
    with pytest.raises(ValueError):
        cycle_average(t, reference, reference, 1e-6, 1e-6 + 0.8 * PERIOD)


# thresholds

def hysteresis_run(cycles):
    level = []
    for peak in [1.6] * len(cycles):
        level += list(np.linspace(0, peak, 1601)) + list(np.linspace(peak, 0, 1601))
    level = np.array(level)
    output = np.zeros_like(level)
    state = False
    cycle = -1
    for i in range(1, len(level)):
        if level[i] > level[i - 1] and level[i - 1] == 0:
            cycle += 1
        rise, fall = cycles[cycle]
        if not state and level[i] >= rise:
            state = True
        elif state and level[i] <= fall:
            state = False
        output[i] = level[i] if state else 0.0
    return np.arange(len(level)) * 1e-6, level, output


def test_thresholds():
    t, level, output = hysteresis_run([(1.2, 1.0)])
    rising, falling = thresholds(t, level, output, 0.5)
    assert rising == pytest.approx(1.2, abs=2e-3)
    assert falling == pytest.approx(1.0, abs=2e-3)
    rising, falling = thresholds(t, level, output, level / 2)
    assert (rising, falling) == pytest.approx((1.2, 1.0), abs=2e-3)


@pytest.mark.parametrize("cycles", [[(1.2, 1.0), (1.3, 0.9)], [(1.3, 0.9), (1.2, 1.0)]])
def test_thresholds_first_cycle(cycles):
    t, level, output = hysteresis_run(cycles)
    assert thresholds(t, level, output, 0.5) == pytest.approx(cycles[0], abs=2e-3)


def test_thresholds_missing_edges():
    t, level, output = hysteresis_run([(1.2, 1.0)])
    with pytest.raises(ValueError):
        thresholds(t, level, np.zeros_like(level), 0.5)
    stuck = np.where(np.arange(len(level)) > 1300, 1.5, 0.0)
    with pytest.raises(ValueError):
        thresholds(t, level, stuck, 0.5)


# phase_margin

def two_pole(freq, second_pole):
    s = 1j * freq
    return 1000 / ((1 + s / 1e3) * (1 + s / second_pole))


@pytest.mark.parametrize("second_pole", [1e6, 3e6])
def test_phase_margin_two_pole(second_pole):
    freq = np.logspace(1, 9, 801)
    crossing = brentq(lambda f: abs(two_pole(f, second_pole)) - 1, 1e4, 1e9)
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / second_pole))
    assert phase_margin(freq, two_pole(freq, second_pole)) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("phases, worst", [((-150, -100), 30), ((-100, -150), 30)])
def test_phase_margin_worst_crossing(phases, worst):
    freq = np.logspace(2, 8, 601)
    log_freq = np.log10(freq)
    log_gain = np.interp(log_freq, [2, 3.5, 4.5, 5.5, 6.5, 8], [2, 0.5, -0.5, 0.5, -0.5, -2])
    phase = np.interp(log_freq, [2, 3.8, 4.2, 4.8, 5.2, 5.8, 6.2, 8],
                      [-20, phases[0], phases[0], -110, -110, phases[1], phases[1], -170])
    gain = 10 ** log_gain * np.exp(1j * np.radians(phase))
    assert phase_margin(freq, gain) == pytest.approx(worst, abs=0.5)


def test_phase_margin_no_crossing():
    freq = np.logspace(1, 6, 101)
    with pytest.raises(ValueError):
        phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))
    with pytest.raises(ValueError):
        phase_margin(freq[:-1], two_pole(freq, 1e6))


@pytest.mark.parametrize("second_pole", [1e6, 3e6])
def test_unity_gain_frequency_two_pole(second_pole):
    freq = np.logspace(1, 9, 801)
    crossing = brentq(lambda f: abs(two_pole(f, second_pole)) - 1, 1e4, 1e9)
    assert unity_gain_frequency(freq, two_pole(freq, second_pole)) == pytest.approx(crossing, rel=0.01)


def test_unity_gain_frequency_no_crossing():
    freq = np.logspace(1, 6, 101)
    with pytest.raises(ValueError):
        unity_gain_frequency(freq, 0.5 / (1 + 1j * freq / 1e3))
    with pytest.raises(ValueError):
        unity_gain_frequency(freq, np.full(freq.shape, np.nan))


# settling_time

@pytest.mark.parametrize("start, final", [(0.0, 1.0), (2.0, 1.0)])
def test_settling_first_order(start, final):
    t = np.arange(0, 200e-6, 10e-9)
    v = np.where(t < 10e-6, start, final + (start - final) * np.exp(-(t - 10e-6) / 5e-6))
    expected = 5e-6 * np.log(abs(start - final) / (0.005 * final))
    assert settling_time(t, v, 10e-6, 0.005) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("bumps", [(0.05, 0.01), (0.01, 0.05)])
def test_settling_last_excursion(bumps):
    t = np.arange(0, 100e-6, 10e-9)
    v = np.ones_like(t)
    for center, height in zip((40e-6, 60e-6), bumps):
        v += height * np.exp(-(((t - center) / 1e-6) ** 2))
    expected = 60e-6 + 1e-6 * np.sqrt(np.log(bumps[1] / 0.005)) - 10e-6
    assert settling_time(t, v, 10e-6, 0.005) == pytest.approx(expected, abs=0.05e-6)


def test_settling_never():
    t = np.arange(0, 100e-6, 10e-9)
    with pytest.raises(ValueError):
        settling_time(t, 1 + 1e4 * t, 10e-6, 0.005)
    with pytest.raises(ValueError):
        settling_time(t, np.ones_like(t), 200e-6, 0.005)
