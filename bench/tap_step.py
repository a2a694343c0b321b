#!/usr/bin/env python3
"""Settling times of VOUT after the tap steps of the tap_step run."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import amplitude_frequency, read_wrdata, settling_time  # noqa: E402

STEPS = {"settle_13_11_us": (400e-6, 800e-6), "settle_11_13_us": (800e-6, 1200e-6)}
TOLERANCE = 0.005


def cycle_smoothed(t, v, period):
    """VOUT averaged over whole oscillator cycles, on a uniform grid."""
    step = period / 50
    grid = np.arange(t[0], t[-1], step)
    uniform = np.interp(grid, t, v)
    width = 50 * 2
    kernel = np.ones(width) / width
    return grid[width - 1:], np.convolve(uniform, kernel, mode="valid")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(workdir / "tap_step.txt", ["vout", "pha"])
    t = wave["x"]
    _, frequency = amplitude_frequency(t, wave["pha"], 380e-6, 400e-6)
    grid, vout = cycle_smoothed(t, wave["vout"], 1 / frequency)
    for name, (start, stop) in STEPS.items():
        # the smoothed record starts one cycle early, so that it holds the step time
        window = (grid >= start - 1 / frequency) & (grid <= stop)
        settle = settling_time(grid[window], vout[window], start, TOLERANCE)
        print(f"{name} = {settle * 1e6:.1f}")
        print(f"{name.replace('settle', 'vout')}_v = {vout[window][-1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
