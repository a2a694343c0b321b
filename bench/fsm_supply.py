#!/usr/bin/env python3
"""cal_fsm on transistors from VOUT against its RTL, clock by clock, and its current.

The RTL runs first in Icarus with the same clock, PGOOD and comparator script
(bench/fsm_supply.sv). The deck then drives the synthesised netlist with the
comparator answers at the RTL's times, and every output is compared with the
RTL at the end of every state clock and while the logic rests. Prints
failures = N, the currents and the lock time. Exits non-zero when a tool fails.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import read_wrdata  # noqa: E402

CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
OUTPUTS = ["TAP1", "TAP0", "LOCK", "BYP2", "BYP1", "BYP0", "RST", "SMPA", "SMPB", "MARGIN", "CMPCLK"]
PERIOD = 1e-6
FIRST_RISE = 0.25e-6
PGOOD_AT = 9.95e-6
DECIDE_AFTER = 1.1e-6
RUN_AFTER_LOCK = 24e-6
SHORT_SETTLE_CLOCKS = 4
# D1: 50 mV below the lowest falling PGOOD threshold at ss_cold over 20 seeds (0.914 V)
LOWEST_SUPPLY = 0.86
# outputs settle within this time after a state edge at the lowest supply
STABLE_AFTER = 1.9e-6
EDGE_STEP = 0.5e-9
EDGE_WINDOW = 3e-9
# at a low supply the gated clocks rise 45 to 200 ns after CLK and slowly, and the solver
# must not step across their edges, so points are added after every rising CLK edge while
# the gates are open
SLOW_STEP = 5e-9
SLOW_WINDOW = 300e-9
SLOW_SUPPLY = 1.2


def edge_points(start, rise, slow):
    """Times (s) and levels (0 to 1) of one resolved edge of a reference PWL."""
    points = []
    steps = int(round(EDGE_WINDOW / EDGE_STEP))
    for index in range(steps + 1):
        t = start + index * EDGE_STEP
        fraction = min(1.0, index * EDGE_STEP / 1e-9)
        points.append((t, fraction if rise else 1.0 - fraction))
    if slow:
        t = start + 2 * SLOW_STEP
        while t <= start + SLOW_WINDOW:
            points.append((t, 1.0 if rise else 0.0))
            t += SLOW_STEP
    return points


def clock_reference(end, slow_from=None, slow_to=None):
    points = [(0.0, 0.0)]
    rise = FIRST_RISE
    while rise < end:
        slow = slow_from is not None and slow_from <= rise <= slow_to
        points += edge_points(rise, True, slow)
        points += edge_points(rise + PERIOD / 2, False, False)
        rise += PERIOD
    return pwl(points)


def step_reference(changes, initial):
    """PWL of a logic input from a list of (time, level) changes, each edge resolved."""
    points = [(0.0, float(initial))]
    level = initial
    for time, new in changes:
        if new == level:
            continue
        points.append((time, float(level)))
        points += edge_points(time, new == 1, False)[1:]
        level = new
    return pwl(points)


def pwl(points):
    text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
    return "pwl(" + text + ")"


def reference(settle_clocks, workdir):
    """RTL run: output changes, comparator answers, state edges and the lock time (s)."""
    sources = [ROOT / "bench/fsm_supply.sv", ROOT / "rtl/cal_fsm.sv",
               CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    image = workdir / "fsm_supply_reference.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
               "-s", "fsm_supply_reference", "-o", str(image),
               f"-Pfsm_supply_reference.SETTLE_CLOCKS={settle_clocks}",
               f"-Pfsm_supply_reference.PGOOD_AT={PGOOD_AT * 1e9:.1f}",
               f"-Pfsm_supply_reference.DECIDE_AFTER={DECIDE_AFTER * 1e9:.1f}",
               f"-Pfsm_supply_reference.RUN_AFTER_LOCK={RUN_AFTER_LOCK * 1e9:.1f}"]
    result = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("iverilog failed\n" + result.stderr[-2000:])
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    changes, answers, edges = [], [], []
    lock = end = None
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["out"]:
            changes.append((float(fields[1]) * 1e-9, fields[2]))
        elif fields[:1] == ["cmp"]:
            answers.append((float(fields[1]) * 1e-9, int(fields[2])))
        elif fields[:1] == ["edge"]:
            edges.append(float(fields[1]) * 1e-9)
        elif fields[:1] == ["lock"]:
            lock = float(fields[1]) * 1e-9
        elif fields[:1] == ["end"]:
            end = float(fields[1]) * 1e-9
    if result.returncode != 0 or lock is None or end is None or not changes:
        raise RuntimeError("RTL reference did not lock\n" + result.stdout[-2000:])
    return changes, answers, edges, lock, end


def expected_at(changes, time):
    value = None
    for when, bits in changes:
        if when > time:
            break
        value = bits
    return value


def sample_times(changes, edges, end):
    """End of every state clock, and every 2 us while no output moved for STABLE_AFTER."""
    times = [edge + 0.975 * 2 * PERIOD for edge in edges if edge + 2 * PERIOD < end]
    change_times = np.array([when for when, _ in changes])
    t = 2e-6
    while t < end - 1e-6:
        earlier = change_times[change_times <= t]
        if not (earlier.size and t - earlier[-1] < STABLE_AFTER):
            times.append(t)
        t += 2e-6
    return sorted(set(round(time, 12) for time in times))


def compare(changes, times, data, level):
    """Count output bits that differ from the RTL at the given times, with the first one.

    A level between 30 and 70 % of the supply counts as a difference.
    """
    failures = 0
    first_failure = None
    for time in times:
        expected = expected_at(changes, time)
        for index, name in enumerate(OUTPUTS):
            value = float(np.interp(time, data["x"], data[f"v({name})"]))
            if value > 0.7 * level:
                bit = "1"
            elif value < 0.3 * level:
                bit = "0"
            else:
                bit = "x"
            want = expected[index] if expected is not None else "0"
            if bit != want:
                failures += 1
                if first_failure is None:
                    first_failure = f"{name} is {bit} at {time * 1e6:.3f} us, RTL {want}"
    return failures, first_failure


DECK = """fsm_supply: cal_fsm at {level} V against its RTL
.include {header}
.include {netlist}
.include {fsm}

vsupply VSUP 0 {level}
vsense VSUP VOUT 0

* the sampler and comparator load the outputs from a supply of their own
vaux VAUX 0 {level}
xsampler VAUX RST SMPA SMPB MARGIN HA HB 0 sampler
xcomparator VAUX HB HA CMPCLK CMPOUT 0 comparator
cwcmpout CMPOUT 0 3f

xfsm CLK PGOOD CMP TAP0 TAP1 LOCK BYP0 BYP1 BYP2 RST SMPA SMPB MARGIN CMPCLK VOUT 0 cal_fsm

* bypass switch gates, two nfet_01v8 w=10 l=0.15 on each line
xgate0a 0 BYP0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate0b 0 BYP0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate1a 0 BYP1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate1b 0 BYP1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate2a 0 BYP2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate2b 0 BYP2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads, the bypass lines run to the pump
cwbyp0 BYP0 0 10f
cwbyp1 BYP1 0 10f
cwbyp2 BYP2 0 10f
cwrst RST 0 5f
cwsmpa SMPA 0 5f
cwsmpb SMPB 0 5f
cwmargin MARGIN 0 5f
cwcmpclk CMPCLK 0 5f
cwtap0 TAP0 0 3f
cwtap1 TAP1 0 3f
cwlock LOCK 0 3f
cwclk CLK 0 5f
cwpgood PGOOD 0 3f
cwcmp CMP 0 3f

* inputs at VOUT's level through 1 kohm. Every edge is a run of breakpoints, so the solver
* resolves the flip-flops' internal races, which the trapezoidal rule otherwise steps over.
vclkref CLKREF 0 {clock}
bclk CLKRAW 0 v = {level} * v(CLKREF)
vclksense CLKRAW CLKDRIVE 0
rclk CLKDRIVE CLK 1k
vpgref PGREF 0 {pgood}
bpg PGRAW 0 v = {level} * v(PGREF)
rpg PGRAW PGOOD 1k
vcmpref CMPREF 0 {cmp}
bcmp CMPRAW 0 v = {level} * v(CMPREF)
rcmp CMPRAW CMP 1k

.options klu

.control
set num_threads=1
save {saved} i(vsense) i(vclksense)
tran 1u {stop} 0
let iclock = i(vclksense) * (i(vclksense) gt 0)
meas tran fsm_reset avg i(vsense) from={reset_from} to={reset_to}
meas tran clock_reset avg iclock from={reset_from} to={reset_to}
meas tran fsm_cal avg i(vsense) from={cal_from} to={cal_to}
meas tran clock_cal avg iclock from={cal_from} to={cal_to}
meas tran fsm_locked avg i(vsense) from={locked_from} to={locked_to}
meas tran clock_locked avg iclock from={locked_from} to={locked_to}
let i_reset_ua = 1e6 * (fsm_reset + clock_reset)
let i_cal_ua = 1e6 * (fsm_cal + clock_cal)
let i_locked_ua = 1e6 * (fsm_locked + clock_locked)
echo "i_reset_ua = $&i_reset_ua"
echo "i_cal_ua = $&i_cal_ua"
echo "i_locked_ua = $&i_locked_ua"
rusage time
linearize {saved}
set wr_singlescale
wrdata {data} {saved}
.endc
.end
"""


def whole_periods(start, stop):
    first = FIRST_RISE + PERIOD * np.ceil((start - FIRST_RISE) / PERIOD)
    last = FIRST_RISE + PERIOD * np.floor((stop - FIRST_RISE) / PERIOD)
    return first, last


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--settle-clocks", type=int, default=SHORT_SETTLE_CLOCKS,
                        help="SETTLE_CLOCKS of the netlist built for the run")
    parser.add_argument("--netlist", type=Path,
                        help="a cal_fsm netlist built before, with the SETTLE_CLOCKS given")
    parser.add_argument("--vout", type=float, help="supply in place of the corner's")
    args = parser.parse_args()

    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="fsm_supply_"))
    workdir.mkdir(parents=True, exist_ok=True)
    corner_vout = float(os.environ.get("SIGNOFF_VOUT", "1.5"))
    # the slow corner's 0.9 V is above the lowest supply that the FSM must work at
    level = args.vout if args.vout is not None else min(corner_vout, LOWEST_SUPPLY) \
        if corner_vout < 1.0 else corner_vout

    try:
        changes, answers, edges, lock, end = reference(args.settle_clocks, workdir)
        fsm = args.netlist
        if fsm is None:
            out = workdir / "cal_fsm"
            result = subprocess.run([sys.executable, str(ROOT / "rtl/build_netlist.py"), "--out", str(out),
                                     "--settle-clocks", str(args.settle_clocks)],
                                    capture_output=True, text=True)
            if result.returncode != 0:
                raise RuntimeError("netlist build failed\n" + result.stdout + result.stderr)
            fsm = out / "cal_fsm.spice"
        if not fsm.is_file():
            raise RuntimeError(f"missing netlist {fsm}")

        slow = level < SLOW_SUPPLY
        saved = " ".join(f"v({name})" for name in OUTPUTS)
        cal_from, cal_to = whole_periods(PGOOD_AT + 2.5e-6, lock)
        locked_from, locked_to = whole_periods(lock + 2e-6, lock + 22e-6)
        deck = DECK.format(level=level, header=os.environ["SIGNOFF_HEADER"],
                           netlist=os.environ["SIGNOFF_NETLIST"], fsm=fsm.resolve(),
                           clock=clock_reference(end, PGOOD_AT, lock + 3 * PERIOD) if slow
                           else clock_reference(end),
                           pgood=step_reference([(PGOOD_AT, 1)], 0),
                           cmp=step_reference(answers, 1),
                           saved=saved, stop=f"{end:.6e}",
                           reset_from="4.25u", reset_to="9.25u",
                           cal_from=f"{cal_from:.6e}", cal_to=f"{cal_to:.6e}",
                           locked_from=f"{locked_from:.6e}", locked_to=f"{locked_to:.6e}",
                           data=workdir / "fsm_supply.txt")
        (workdir / "fsm_supply.cir").write_text(deck)
        (workdir / "fsm_supply.txt").unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", "fsm_supply.cir"], cwd=workdir, capture_output=True, text=True)
        (workdir / "fsm_supply.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError("ngspice failed\n" + result.stdout[-2000:] + result.stderr[-2000:])
        data = read_wrdata(workdir / "fsm_supply.txt", [f"v({name})" for name in OUTPUTS])
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        sys.stderr.write(f"fsm_supply: {error}\n")
        return 1

    times = sample_times(changes, edges, end)
    failures, first_failure = compare(changes, times, data, level)

    for line in result.stdout.splitlines():
        if re.match(r"^i_(reset|cal|locked)_ua = ", line):
            print(line.strip())
    cpu = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", result.stdout)
    if cpu:
        print(f"cpu_s = {float(cpu.group(1)):.0f}")
    print(f"vout_v = {level:g}")
    print(f"settle_clocks = {args.settle_clocks}")
    print(f"samples = {len(times)}")
    print(f"t_lock_us = {(lock - PGOOD_AT) * 1e6:.2f}")
    if first_failure:
        sys.stderr.write(f"fsm_supply: first mismatch: {first_failure}\n")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
