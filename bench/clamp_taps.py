#!/usr/bin/env python3
"""Highest VOUT, settled VOUT, drift, phase amplitude and frequency per forced tap, from the clamp_taps run."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import amplitude_frequency, cycle_average, read_wrdata  # noqa: E402

# schedule of bench/clamp_taps.sp
HOLD = 3.5e-3
DWELL = 300e-6
WINDOWS = {13: (0.0, HOLD), 11: (HOLD, HOLD + DWELL), 9: (HOLD + DWELL, HOLD + 2 * DWELL),
           7: (HOLD + 2 * DWELL, HOLD + 3 * DWELL)}

READ = 20e-6
SETTLE_SPAN = 100e-6
SETTLE_LIMIT = 1e-3


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(workdir / "clamp_taps.txt", ["pha", "vout"])
    t, pha, vout = wave["x"], wave["pha"], wave["vout"]
    end = WINDOWS[7][1]
    if t[-1] < end - 1e-9:
        raise ValueError(f"the run stops at {t[-1] * 1e6:.1f} us, before {end * 1e6:.1f} us")

    drifts = {}
    for stages, (start, stop) in WINDOWS.items():
        settled = cycle_average(t, vout, pha, stop - READ, stop)
        earlier = cycle_average(t, vout, pha, stop - SETTLE_SPAN - READ, stop - SETTLE_SPAN)
        drifts[stages] = settled - earlier
        inside = (t >= start) & (t <= stop)
        amplitude, frequency = amplitude_frequency(t, pha, stop - READ, stop)
        print(f"amp_{stages}_mv = {amplitude * 1e3:.1f}")
        print(f"freq_{stages}_mhz = {frequency / 1e6:.3f}")
        print(f"vout_{stages}_v = {settled:.4f}")
        print(f"drift_{stages}_mv = {drifts[stages] * 1e3:.2f}")
        print(f"peak_{stages}_v = {vout[inside].max():.4f}")

    # an unsettled hold is judged by its own row on drift_13_mv, so the highest VOUT
    # of the run still comes out with it
    if abs(drifts[13]) >= SETTLE_LIMIT:
        print(f"13 stages still move {drifts[13] * 1e3:.2f} mV in 100 us after the hold", file=sys.stderr)
    print(f"vout_max_v = {vout.max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
