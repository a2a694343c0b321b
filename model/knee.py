#!/usr/bin/env python3
"""The extracted pump on 13 stages under an ideal clock, for the model's knee (make knee).

Drives PHA and PHB with antiphase sines of the given amplitude and frequency, no clamp,
20 pF on VOUT and a load that steps through the given currents, from zero charge. Prints
VOUT averaged over 10 us at given times and, over the last 30 cycles, each node's level
and the fundamental of its swing as a share of the clock's, with its phase lead.

    knee.py RUN_FOLDER VIN AMPLITUDE FREQUENCY LOADS_UA STEP_US STOP_US [--nodes]

RUN_FOLDER is a model bench's run folder at the corner (its header.spice and cells.spice).
"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import read_wrdata  # noqa: E402

DECK = """knee: extracted pump, ideal clock
.include {folder}/header.spice
.include {folder}/cells.spice
vin VIN 0 {vin}
vpa PHA 0 sin({vin} {amplitude} {frequency})
vpb PHB 0 sin({vin} {negative} {frequency})
xp VIN PHA PHB 0 0 0 VOUT 0 pump
cl VOUT 0 20p
vprog prog 0 pwl({program})
bload VOUT 0 i = v(prog) * 1e-6 * (1 - exp(-max(v(VOUT), 0) / 20m))
.control
set num_threads=1
save v(VOUT) {nodes}
tran 5n {stop}
wrdata knee.txt v(VOUT) {nodes}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("vin", type=float)
    parser.add_argument("amplitude", type=float)
    parser.add_argument("frequency", type=float)
    parser.add_argument("loads", help="load currents in uA, comma-separated, one a step")
    parser.add_argument("step_us", type=float, help="length of each load step")
    parser.add_argument("stop_us", type=float)
    args = parser.parse_args()
    loads = [float(x) for x in args.loads.split(",")]
    program = []
    for index, load in enumerate(loads):
        start = index * args.step_us * 1e-6
        program += [(start + (1e-6 if index else 0.0), load), (start + args.step_us * 1e-6, load)]
    program.append((max(args.stop_us * 1e-6, program[-1][0]) + 1e-6, loads[-1]))
    nodes = [f"v(xp.n{k})" for k in range(1, 14)]
    deck = DECK.format(folder=args.folder.resolve(), vin=args.vin, amplitude=args.amplitude,
                       negative=-args.amplitude, frequency=args.frequency,
                       program=" ".join(f"{t:.9g} {i:g}" for t, i in program),
                       nodes=" ".join(nodes), stop=f"{args.stop_us * 1e-6:.9g}")
    workdir = ROOT / "build/knee"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "knee.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "knee.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "knee.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (workdir / "knee.txt").exists():
        sys.stderr.write("knee: ngspice failed, see build/knee/knee.log\n")
        return 1
    wave = read_wrdata(workdir / "knee.txt", ["vout"] + [f"n{k}" for k in range(1, 14)])
    t = wave["x"]
    for stop in np.arange(args.step_us, args.stop_us + 1e-9, args.step_us / 2):
        inside = (t > (stop - 10) * 1e-6) & (t <= stop * 1e-6)
        print(f"vout_at_{stop:.0f}us_v = {wave['vout'][inside].mean():.4f}")
    grid = np.linspace(t[-1] - 30 / args.frequency, t[-1], 30000)
    clock = args.amplitude * np.sin(2 * np.pi * args.frequency * grid)
    reference = 2 * np.mean(clock * np.exp(-2j * np.pi * args.frequency * grid))
    for k in range(1, 14):
        value = np.interp(grid, t, wave[f"n{k}"])
        fundamental = 2 * np.mean((value - value.mean()) * np.exp(-2j * np.pi * args.frequency * grid))
        share = fundamental / reference * (1 if k % 2 else -1)
        print(f"n{k}_level_v = {value.mean():.4f}")
        print(f"n{k}_swing_share = {abs(share):.3f}")
        print(f"n{k}_lead_deg = {np.degrees(np.angle(share)):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
