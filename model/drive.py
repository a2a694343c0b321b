"""Oscillator and extracted pump in one transient, a schedule of taps, VIN and loads.

Each segment gives the cycle-averaged VOUT at its end and the phase amplitude and
frequency; the agreement run also gives the time constant of VOUT's rise.
"""
import os
import subprocess
from pathlib import Path

import sys

import numpy as np
from scipy.optimize import curve_fit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import amplitude_frequency, cycle_average, read_wrdata  # noqa: E402

# pump_drive's conditions: 13 stages from zero charge at 200 mV, 20 pF plus 1 uA, no clamp
AGREEMENT = [("agree", 13, 0.20, 900e-6)]

# the product's conditions with the clamp, 1 uA, for the phase amplitude and frequency:
# every tap at 150 mV, then VIN on the shortest and the longest pump
SCHEDULE = [
    ("n13_v150", 13, 0.15, 250e-6),
    ("n11_v150", 11, 0.15, 100e-6),
    ("n9_v150", 9, 0.15, 100e-6),
    ("n7_v150", 7, 0.15, 120e-6),
    ("n7_v200", 7, 0.20, 60e-6),
    ("n7_v250", 7, 0.25, 60e-6),
    ("n7_v300", 7, 0.30, 60e-6),
    ("n13_v300", 13, 0.30, 100e-6),
    ("n13_v250", 13, 0.25, 60e-6),
    ("n13_v200", 13, 0.20, 80e-6),
]
READ = 20e-6
# bypass gates at the rail that a kit buffer gives them near 1.8 V of VOUT
GATE_HIGH = 1.8
EDGE = 1e-6
HELD = {13: (), 11: (0,), 9: (1,), 7: (2,)}

DECK = """model drive {name}: oscillator and extracted pump
.include {header}
.include {netlist}
.param vdd={vin}
vteg teg 0 pwl({teg})
rteg teg VIN 2
xl1a VIN LA coil inductance=10u
xl1b VIN LB coil inductance=10u
xl2a LA PHB coil inductance=40u
xl2b LB PHA coil inductance=40u
xosc VIN LA LB PHA PHB 0 esro
xpump VIN PHA PHB BYP0 BYP1 BYP2 VOUT 0 pump
vbyp0 BYP0 0 pwl({byp0})
vbyp1 BYP1 0 pwl({byp1})
vbyp2 BYP2 0 pwl({byp2})
{clamp}
cload VOUT 0 20p
.include {root}/bench/load.inc
xsink VOUT 0 sink current=1u
{kick}
.control
set num_threads=1
{kick_size}
save v(VOUT) v(PHA)
tran 10n {stop}
rusage all
wrdata {name}.txt v(VOUT) v(PHA)
.endc
.end
"""


def _pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def starts(schedule):
    """Start time of each segment, and the end of the last."""
    return np.cumsum([0.0] + [segment[3] for segment in schedule])


def run(schedule, name, clamp, header, netlist, workdir):
    """Run one schedule from zero charge; returns the waveforms."""
    times = starts(schedule)
    teg = [(0.0, 0.0), (1e-6, schedule[0][2])]
    gates = {gate: [(0.0, GATE_HIGH if gate in HELD[schedule[0][1]] else 0.0)] for gate in range(3)}
    for start, previous, segment in zip(times[1:], schedule, schedule[1:]):
        if segment[2] != previous[2]:
            teg += [(start, previous[2]), (start + EDGE, segment[2])]
        for gate in gates:
            was = GATE_HIGH if gate in HELD[previous[1]] else 0.0
            now = GATE_HIGH if gate in HELD[segment[1]] else 0.0
            if was != now:
                gates[gate] += [(start, was), (start + EDGE, now)]
    deck = DECK.format(name=name, header=header, netlist=netlist, root=ROOT, vin=schedule[0][2],
                       teg=_pwl(teg), byp0=_pwl(gates[0]), byp1=_pwl(gates[1]), byp2=_pwl(gates[2]),
                       clamp="xclamp VOUT 0 clamp" if clamp else "",
                       kick=(ROOT / "bench/kick.inc").read_text(),
                       kick_size=(ROOT / "bench/kick_size.inc").read_text(),
                       stop=f"{times[-1]:.9g}")
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    wave_file = Path(workdir) / f"{name}.txt"
    wave_file.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if result.returncode != 0 or not wave_file.exists():
        raise RuntimeError(f"transient {name} failed\n" + log[-3000:])
    return read_wrdata(wave_file, ["vout", "pha"])


def smoothed(t, v, period):
    """VOUT averaged over one oscillator cycle, on a uniform grid of a tenth of a cycle."""
    step = period / 10
    grid = np.arange(t[0], t[-1], step)
    uniform = np.interp(grid, t, v)
    kernel = np.ones(10) / 10
    return grid[9:], np.convolve(uniform, kernel, mode="valid")


def time_constant(t, v, start, stop):
    """Time constant of one exponential fitted to VOUT's approach inside a segment."""
    inside = (t >= start) & (t <= stop)
    time, value = t[inside] - start, v[inside]

    def approach(x, final, initial, tau):
        return final + (initial - final) * np.exp(-x / tau)

    guess = (value[-1], value[0], (stop - start) / 5)
    (final, initial, tau), _ = curve_fit(approach, time, value, p0=guess, maxfev=20000)
    if not 0 < tau < stop - start:
        raise RuntimeError(f"no time constant inside the segment at {start * 1e6:.0f} us")
    return float(tau)


def figures(schedule, wave, rise=False):
    """Per segment: VOUT at its end, its move over the last read, amplitude and frequency,
    and with rise the time constant of the first segment's rise from zero charge."""
    t, vout, pha = wave["x"], wave["vout"], wave["pha"]
    times = starts(schedule)
    if t[-1] < times[-1] - 1e-8:
        raise RuntimeError(f"the run stops at {t[-1] * 1e6:.1f} us, before {times[-1] * 1e6:.1f} us")
    result = {}
    for (name, stages, vin, length), start in zip(schedule, times):
        stop = start + length
        amplitude, frequency = amplitude_frequency(t, pha, stop - READ, stop)
        settled = cycle_average(t, vout, pha, stop - READ, stop)
        earlier = cycle_average(t, vout, pha, stop - 2 * READ, stop - READ)
        result[name] = {"stages": stages, "vin": vin, "vout": settled, "drift": settled - earlier,
                        "amplitude": amplitude, "frequency": frequency}
        if rise and start == 0:
            # the first 10 us hold the oscillator's start
            grid, level = smoothed(t, vout, 1 / frequency)
            result[name]["tau"] = time_constant(grid, level, start + 10e-6, stop)
    return result
