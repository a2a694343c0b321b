#!/usr/bin/env python3
"""Highest VOUT, phase amplitude and frequency per forced tap, from the clamp_taps run."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import amplitude_frequency, read_wrdata  # noqa: E402

STAGES = {3: 13, 2: 11, 1: 9, 0: 7}


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    highest = None
    for code, stages in STAGES.items():
        wave = read_wrdata(workdir / f"osc_tap{code}.txt", ["pha", "vout"])
        t = wave["x"]
        amplitude, frequency = amplitude_frequency(t, wave["pha"], t[-1] - 20e-6, t[-1])
        print(f"amp_{stages}_mv = {amplitude * 1e3:.1f}")
        print(f"freq_{stages}_mhz = {frequency / 1e6:.3f}")
        print(f"vout_{stages}_v = {wave['vout'][-1]:.3f}")
        peak = float(wave["vout"].max())
        highest = peak if highest is None else max(highest, peak)
    print(f"vout_max_v = {highest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
