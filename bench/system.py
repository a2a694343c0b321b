#!/usr/bin/env python3
"""Figures of the whole-circuit run: PGOOD time, locked VOUT, input power."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import cycle_average, read_wrdata  # noqa: E402

READ_WINDOW = 20e-6
LATE_READ = 100e-6
NAMES = ["vout", "vin", "pha", "pgood", "lock", "tap0", "tap1", "isource"]


def first_high(t, signal, supply, after=0.0):
    high = (signal > supply / 2) & (supply > 0.5) & (t >= after)
    if not high.any():
        return None
    return float(t[np.argmax(high)])


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    load = float(os.environ.get("SIGNOFF_ILOAD", "1e-6"))
    wave = read_wrdata(workdir / "system.txt", NAMES)
    t, vout = wave["x"], wave["vout"]

    t_pgood = first_high(t, wave["pgood"], vout)
    if t_pgood is None:
        print("PGOOD never rose", file=sys.stderr)
        return 1
    print(f"t_pgood_us = {t_pgood * 1e6:.2f}")

    t_lock = first_high(t, wave["lock"], vout, after=t_pgood)
    if t_lock is None:
        print("LOCK never rose", file=sys.stderr)
        return 1
    t_read = t_lock + READ_WINDOW
    if t_read > t[-1]:
        print("the run ends inside the read window", file=sys.stderr)
        return 1
    span = (t >= t_pgood) & (t <= t_read)
    if np.any(wave["pgood"][span] < vout[span] / 2):
        print("PGOOD fell between its rise and the end of the read window", file=sys.stderr)
        return 1

    tap = int(wave["tap1"][t <= t_lock][-1] > vout[t <= t_lock][-1] / 2) * 2 \
        + int(wave["tap0"][t <= t_lock][-1] > vout[t <= t_lock][-1] / 2)
    vout_read = cycle_average(t, vout, wave["pha"], t_lock, t_read)
    power_in = cycle_average(t, wave["vin"] * -wave["isource"], wave["pha"], t_lock, t_read)
    print(f"t_lock_us = {t_lock * 1e6:.2f}")
    print(f"tap = {tap}")
    print(f"vout_v = {vout_read:.4f}")
    print(f"pin_uw = {power_in * 1e6:.2f}")
    print(f"eff_pct = {100 * vout_read * load / power_in:.3f}")

    if t_lock + LATE_READ + READ_WINDOW <= t[-1]:
        late = cycle_average(t, vout, wave["pha"], t_lock + LATE_READ,
                             t_lock + LATE_READ + READ_WINDOW)
        print(f"vout_drift_mv = {(late - vout_read) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
