#!/usr/bin/env python3
"""Settled VOUT of the pump_drive run, averaged over whole oscillator cycles."""
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import cycle_average, read_wrdata  # noqa: E402

AVERAGE = 10e-6
STEP = 2e-6
DRIFT_LIMIT = 0.01


def settling(t, vout, phase):
    """(final VOUT, time constant, drift over the last time constant).

    The time constant is the larger of two estimates: the time at which the
    cycle average first reaches 1 - 1/e of its final value, counted from the
    input step, and the decay of the last two equal steps of the tail, which
    holds the ladder's slowest mode.
    """
    stop = t[-1]

    def average(end):
        return cycle_average(t, vout, phase, end - AVERAGE, end)

    final = average(stop)
    if final <= 0:
        raise ValueError("VOUT did not rise")
    level = (1 - 1 / math.e) * final
    rise = None
    for start in np.arange(0.0, stop - STEP, STEP):
        try:
            value = cycle_average(t, vout, phase, start, start + STEP)
        except ValueError:
            continue
        if value >= level:
            rise = start + STEP / 2
            break
    if rise is None or 2 * rise + AVERAGE >= stop:
        raise ValueError("VOUT rose too late for its time constant to be judged")

    first = average(stop - rise) - average(stop - 2 * rise)
    second = final - average(stop - rise)
    tau = rise
    if second > 0:
        if second >= first:
            raise ValueError("VOUT is not settling: its last step is no smaller than the one before")
        tau = max(rise, rise / math.log(first / second))
    if tau + AVERAGE >= stop:
        raise ValueError("the run is shorter than one time constant")
    return final, tau, abs(final - average(stop - tau)) / final


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(workdir / "pump_drive.txt", ["vout", "pha"])
    final, tau, drift = settling(wave["x"], wave["vout"], wave["pha"])
    print(f"tau_us = {tau * 1e6:.1f}")
    print(f"drift_pct = {drift * 100:.3f}")
    if drift >= DRIFT_LIMIT:
        print(f"VOUT still drifts {drift * 100:.2f} % over the last {tau * 1e6:.0f} us",
              file=sys.stderr)
        return 1
    print(f"vout_v = {final:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
