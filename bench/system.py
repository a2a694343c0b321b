#!/usr/bin/env python3
"""Whole circuit from zero charge: PGOOD time, locked tap, VOUT and input power.

The run stops 130 us after LOCK. No figure is printed unless LOCK rises and
PGOOD stays high from its rise to the end of the read window.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import cycle_average, read_wrdata  # noqa: E402

READ_WINDOW = 20e-6
LATE_READ = 100e-6
RUN_AFTER_LOCK = 130e-6
LONGEST_RUN = 1.6e-3
CLOCK_PERIOD = 1e-6
CLOCK_EDGE = 1e-9
EDGE_WINDOW = 3e-9
EDGE_STEP = 0.5e-9
KICK_STEP = 50e-9
KICK_LENGTH = 10e-6
LOAD_CAPACITANCE = 20e-12
RESERVOIR = 2.1e-12
PUMP_OUT = "@m.xdut.xpump.xd14.msky130_fd_pr__nfet_03v3_nvt[id]"
# every calibration holds the reference, one trial and the final tap for a
# settling window each at least, so an earlier LOCK means the logic went wrong
SHORTEST_WINDOWS = 3
NAMES = ["vout", "vin", "pha", "pgood", "lock", "tap0", "tap1", "isource", "ipump"]

NOISE_DECK = """system kick sizing at {vdd} V
.include {header}
.include {netlist}
vkickbias kickbias 0 dc {vdd} ac 1
xkickcore kickbias kickla kicklb kickbias kickbias 0 esro
vkicksense kickla kickbias 0
vkicksenseb kicklb kickbias 0
hkick kickout 0 vkicksense 1
.control
set num_threads=1
noise v(kickout) vkickbias dec 10 1k 10meg
setplot noise2
let kick_na = onoise_total * 1e9
echo "kick_na = $&kick_na"
.endc
.end
"""

RUN_DECK = """system from zero charge at {vdd} V and {iload} A
.include {header}
.include {netlist}
.include {root}/spice/rigstart.spice
.param vdd={vdd} iload={iload}
{coils}
{kick}
{clock}
bclk clkraw 0 v = v(VOUT) * v(clkref)
rclk clkraw CLK 1k
xdut VIN 0 LA LB PHA PHB VOUT PGOOD TAP1 TAP0 LOCK CLK rigstart
cload VOUT 0 20p
.include {root}/bench/load.inc
xsink VOUT 0 sink current={{iload}}

* klu: a quarter of the run time of the default solver on this netlist
.options klu

.control
set num_threads=1
save v(VOUT) v(VIN) v(PHA) v(PGOOD) v(LOCK) v(TAP0) v(TAP1) i(vteg) {pump_out}
stop when v(LOCK) > 0.75
tran 10n {longest}
let last = length(time) - 1
let tend = time[last] + {after}
delete all
stop when time > $&tend
resume
wrdata system.txt v(VOUT) v(VIN) v(PHA) v(PGOOD) v(LOCK) v(TAP0) v(TAP1) i(vteg) {pump_out}
.endc
.end
"""


def ngspice(deck, name, workdir):
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}")
    return log


def kick_sigma(vdd, workdir):
    log = ngspice(NOISE_DECK.format(vdd=vdd, header=os.environ["SIGNOFF_HEADER"],
                                    netlist=os.environ["SIGNOFF_NETLIST"]),
                  "system_kick", workdir)
    for line in log.splitlines():
        if line.startswith("kick_na ="):
            return float(line.split("=")[1]) * 1e-9
    raise RuntimeError("the kick sizing run printed no kick_na")


def kick_sources(sigma, seed):
    # seeded gaussian steps for the first 10 us only, so that the rest of the
    # run is not held to the kick's 50 ns breakpoints
    generator = np.random.default_rng(seed)
    times = np.arange(0.0, KICK_LENGTH + KICK_STEP / 2, KICK_STEP)
    lines = []
    for name, node in (("ikicka", "PHA"), ("ikickb", "PHB")):
        values = generator.normal(0.0, sigma, times.size)
        values[-1] = 0.0
        points = " ".join(f"{t:.4e} {v:.4e}" for t, v in zip(times, values))
        lines.append(f"{name} {node} 0 pwl({points})")
    return "\n".join(lines)


def clock_reference():
    """1 MHz reference with 0.5 ns points through the first 3 ns of every edge.

    The points are breakpoints, so the solver resolves the races inside the
    flip-flops at each edge. With the oscillator's own steps of about 7 ns the
    trapezoidal rule lets a slave latch follow its master through an edge.
    """
    points = [(0.0, 0.0)]
    for start, low, high in ((CLOCK_PERIOD / 4, 0.0, 1.0), (3 * CLOCK_PERIOD / 4, 1.0, 0.0)):
        points.append((start, low))
        for time in np.arange(EDGE_STEP, EDGE_WINDOW + EDGE_STEP / 2, EDGE_STEP):
            level = high if time >= CLOCK_EDGE else low + (high - low) * time / CLOCK_EDGE
            points.append((start + time, level))
    points.append((CLOCK_PERIOD, 0.0))
    text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
    return f"vclkref clkref 0 pwl({text}) r=0"


def settle_clocks():
    source = (ROOT / "rtl/cal_fsm.sv").read_text()
    match = re.search(r"parameter int SETTLE_CLOCKS = (\d+)", source)
    if match is None:
        raise RuntimeError("SETTLE_CLOCKS not found in rtl/cal_fsm.sv")
    return int(match.group(1))


def first_high(t, signal, supply, after=0.0):
    high = (signal > supply / 2) & (supply > 0.5) & (t >= after)
    if not high.any():
        return None
    return float(t[np.argmax(high)])


def own_current(t, wave, start, stop):
    """Current into the VOUT blocks: pump output less load and charging of the VOUT capacitance."""
    # ngspice repeats a time point at breakpoints, which np.gradient cannot take
    t, index = np.unique(t, return_index=True)
    wave = {name: values[index] for name, values in wave.items()}
    charging = (LOAD_CAPACITANCE + RESERVOIR) * np.gradient(wave["vout"], t)
    load = float(os.environ.get("SIGNOFF_ILOAD", "1e-6"))
    return cycle_average(t, wave["ipump"] - charging - load, wave["pha"], start, stop)


def report(workdir, load):
    wave = read_wrdata(workdir / "system.txt", NAMES)
    t, vout = wave["x"], wave["vout"]

    t_pgood = first_high(t, wave["pgood"], vout)
    if t_pgood is None:
        print("PGOOD never rose", file=sys.stderr)
        return 1
    print(f"t_pgood_us = {t_pgood * 1e6:.2f}")
    print(f"vout_at_pgood_v = {np.interp(t_pgood, t, vout):.4f}")
    print(f"i_own_before_pgood_ua = {own_current(t, wave, t_pgood - 10e-6, t_pgood) * 1e6:.3f}")

    t_lock = first_high(t, wave["lock"], vout, after=t_pgood)
    if t_lock is None:
        print("LOCK never rose", file=sys.stderr)
        return 1
    shortest = SHORTEST_WINDOWS * settle_clocks() * CLOCK_PERIOD
    if t_lock - t_pgood < shortest:
        print(f"LOCK rose {(t_lock - t_pgood) * 1e6:.1f} us after PGOOD, sooner than "
              f"{shortest * 1e6:.0f} us of settling windows", file=sys.stderr)
        return 1
    t_read = t_lock + READ_WINDOW
    if t_read > t[-1]:
        print("the run ends inside the read window", file=sys.stderr)
        return 1
    span = (t >= t_pgood) & (t <= t_read)
    if np.any(wave["pgood"][span] < vout[span] / 2):
        print("PGOOD fell between its rise and the end of the read window", file=sys.stderr)
        return 1

    before = t <= t_lock
    tap = int(wave["tap1"][before][-1] > vout[before][-1] / 2) * 2 \
        + int(wave["tap0"][before][-1] > vout[before][-1] / 2)
    vout_read = cycle_average(t, vout, wave["pha"], t_lock, t_read)
    power_in = cycle_average(t, wave["vin"] * -wave["isource"], wave["pha"], t_lock, t_read)
    print(f"t_lock_us = {t_lock * 1e6:.2f}")
    print(f"tap = {tap}")
    print(f"vout_v = {vout_read:.4f}")
    print(f"pin_uw = {power_in * 1e6:.2f}")
    print(f"eff_pct = {100 * vout_read * load / power_in:.3f}")
    print(f"i_own_locked_ua = {own_current(t, wave, t_lock, t_read) * 1e6:.3f}")

    if t_lock + LATE_READ + READ_WINDOW <= t[-1]:
        late = cycle_average(t, vout, wave["pha"], t_lock + LATE_READ,
                             t_lock + LATE_READ + READ_WINDOW)
        print(f"vout_drift_mv = {(late - vout_read) * 1e3:.2f}")
    return 0


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    load = float(os.environ.get("SIGNOFF_ILOAD", "1e-6"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    sigma = kick_sigma(vdd, workdir)
    print(f"kick_na = {sigma * 1e9:.1f}")
    deck = RUN_DECK.format(vdd=vdd, iload=load, root=ROOT,
                           header=os.environ["SIGNOFF_HEADER"],
                           netlist=os.environ["SIGNOFF_NETLIST"],
                           coils=(ROOT / "bench/coils.inc").read_text(),
                           kick=kick_sources(sigma, seed),
                           clock=clock_reference(),
                           pump_out=PUMP_OUT, longest=LONGEST_RUN, after=RUN_AFTER_LOCK)
    (workdir / "system.txt").unlink(missing_ok=True)
    ngspice(deck, "system_run", workdir)
    return report(workdir, load)


if __name__ == "__main__":
    sys.exit(main())
