#!/usr/bin/env python3
"""Least VIN at which the oscillator starts, by bisection to 1 mV.

A start is a phase amplitude that grows to 50 mV within 100 us from zero
charge, with the pump (13 stages), 20 pF and 1 uA as load.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import oscillation_start, read_wrdata  # noqa: E402

THRESHOLD = 0.05
WINDOW = 100e-6
RESOLUTION = 1e-3

DECK = """osc_start trial at {vin} V
.include {header}
.include {netlist}
.param vdd={vin}
{coils}
xosc VIN LA LB PHA PHB 0 esro
xpump VIN PHA PHB 0 0 0 VOUT 0 pump
cload VOUT 0 20p
.include {root}/bench/load.inc
xsink VOUT 0 sink current=1u
{kick}
.control
set num_threads=1
{kick_size}
save v(PHA)
tran 5n {window}
wrdata phase.txt v(PHA)
.endc
.end
"""


def starts(vin, workdir):
    deck = DECK.format(vin=f"{vin:.4f}", header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"],
                       coils=(ROOT / "bench/coils.inc").read_text(),
                       kick=(ROOT / "bench/kick.inc").read_text(),
                       kick_size=(ROOT / "bench/kick_size.inc").read_text(),
                       root=ROOT, window=WINDOW)
    path = workdir / "osc_start_trial.sp"
    path.write_text(deck)
    (workdir / "phase.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"osc_start_{vin * 1e3:.0f}mV.log").write_text(log)
    if result.returncode != 0 or "kick_na" not in log:
        raise RuntimeError(f"ngspice failed at {vin} V")
    wave = read_wrdata(workdir / "phase.txt", ["pha"])
    start = oscillation_start(wave["x"], wave["pha"], THRESHOLD, WINDOW)
    print(f"trial vin_mv = {vin * 1e3:.1f} start_us = "
          f"{'none' if start is None else f'{start * 1e6:.1f}'}", file=sys.stderr)
    return start is not None


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    high = float(os.environ["SIGNOFF_VDD"]) + 0.1
    low = 0.02
    if not starts(high, workdir):
        print(f"no start at {high * 1e3:.0f} mV", file=sys.stderr)
        return 1
    if starts(low, workdir):
        print(f"starts at the search floor of {low * 1e3:.0f} mV", file=sys.stderr)
        return 1
    while high - low > RESOLUTION:
        middle = (high + low) / 2
        if starts(middle, workdir):
            high = middle
        else:
            low = middle
    print(f"vin_start_mv = {high * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
