#!/usr/bin/env python3
"""Phase margin, unity-gain frequency and low-frequency gain of the clamp loop."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import phase_margin, unity_gain_frequency  # noqa: E402


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(workdir / "clamp_loop.txt")
    if data.ndim != 2 or data.shape[1] < 3:
        raise ValueError("clamp_loop.txt holds no complex loop gain")
    freq = data[:, 0]
    gain = data[:, 1] + 1j * data[:, 2]
    print(f"loop_gain_db = {20 * np.log10(abs(gain[0])):.2f}")

    # no crossover means no margin figure, so the row fails rather than passing on a guess
    margin = phase_margin(freq, gain)
    ugf = unity_gain_frequency(freq, gain)
    print(f"ugf_hz = {ugf:.4g}")
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
