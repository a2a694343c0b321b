#!/usr/bin/env python3
"""Datasheet curves from the run folders of `signoff run signoff/rigstart.toml`.

    python3 doc/plots.py build/signoff/rigstart/spec

writes doc/startup.png, doc/vout_load.png, doc/pgood_seeds.png and doc/clamp_iv.png.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import read_wrdata  # noqa: E402
from bench.system import NAMES  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
TAPS = [7, 9, 11, 13]


def folder(spec, bench, corner):
    """The run folder of a bench at a corner (the nominal run, not a sample)."""
    matches = sorted(path for path in (spec / bench).glob(f"{corner}*") if "sample" not in path.name)
    if not matches:
        raise SystemExit(f"no run of {bench} at {corner} under {spec}")
    return matches[0]


def startup(spec):
    path = folder(spec, "system", "tt") / "system.txt"
    # the current probes of the VOUT blocks follow the named waves
    columns = len(path.open().readline().split()) // 2
    wave = read_wrdata(path, NAMES + [f"probe{index}" for index in range(columns - len(NAMES))])
    t = wave["x"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.5, 5))
    axes[0].plot(t, wave["vin"], label="VIN")
    axes[0].plot(t, wave["pha"], linewidth=0.3, label="PHA")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].plot(t, wave["vout"], linewidth=0.5, label="VOUT")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower right")
    axes[2].plot(t, wave["pgood"], label="PGOOD")
    axes[2].plot(t, wave["lock"], label="LOCK")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="lower right")
    axes[0].set_title("Start-up at 200 mV, 20 pF and 1 uA, load step to 5 uA (tt)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/startup.png", dpi=90)


def vout_load(spec):
    path = folder(spec, "model", "tt")
    rows = list(csv.DictReader(open(path / "model_curves.csv")))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for axis, vin in zip(axes, (0.15, 0.30)):
        for stages in TAPS:
            chosen = [row for row in rows if row["state"] == "idle" and abs(float(row["vin_v"]) - vin) < 1e-6]
            loads = np.array([float(row["load_a"]) for row in chosen]) * 1e6
            vout = np.array([float(row[f"vout_{stages}_v"]) for row in chosen])
            order = np.argsort(loads)
            axis.plot(loads[order], vout[order], marker=".", label=f"{stages} stages (model)")
        axis.set_title(f"VIN = {vin * 1e3:.0f} mV, tt")
        axis.set_xlabel("load (uA)")
        axis.set_ylim(0, 2.0)
    # extracted pump with the clamp at 150 mV and 1 uA, from the model bench's schedule
    printed = {}
    for line in (path / "command.log").read_text().splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            printed[name.strip()] = value.strip()
    for stages in TAPS:
        key = f"n{stages}_v150_vout_v"
        if key in printed:
            axes[0].plot([1.0], [float(printed[key])], marker="x", color="black")
    axes[0].plot([], [], marker="x", color="black", linestyle="none", label="extracted pump, 1 uA")
    axes[0].set_ylabel("settled VOUT (V)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/vout_load.png", dpi=90)


def pgood_seeds(spec):
    rows = list(csv.DictReader(open(spec / "values.csv")))
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for index, corner in enumerate(CORNERS):
        for row_name, marker in (("pgood_rise_mismatch", "^"), ("pgood_fall", "v")):
            levels = [float(row["value"]) for row in rows
                      if row["row"] == row_name and row["where"].startswith(corner + " sample")]
            axis.plot(np.full(len(levels), index) + (0.1 if marker == "v" else -0.1), levels, marker,
                      linestyle="none", label=f"{'rise' if marker == '^' else 'fall'}" if index == 0 else None)
    axis.axhspan(1.0, 1.35, color="green", alpha=0.1)
    axis.axhline(0.9, color="red", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("VOUT (V)")
    axis.set_title("PGOOD thresholds over 20 seeds")
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/pgood_seeds.png", dpi=90)


def clamp_iv(spec):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        data = np.loadtxt(folder(spec, "model", corner) / "block_clamp_iv.txt", skiprows=1)
        voltage, current = data[:, 1], np.abs(data[:, 2])
        axis.semilogy(voltage, np.maximum(current, 1e-13) * 1e6, label=corner)
    axis.axvline(1.95, color="red", linewidth=0.8)
    axis.set_xlabel("VOUT (V)")
    axis.set_ylabel("clamp current (uA)")
    axis.set_ylim(1e-4, 1e3)
    axis.set_title("Clamp I-V")
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/clamp_iv.png", dpi=90)


def main():
    spec = Path(sys.argv[1])
    startup(spec)
    vout_load(spec)
    pgood_seeds(spec)
    clamp_iv(spec)
    return 0


if __name__ == "__main__":
    sys.exit(main())
