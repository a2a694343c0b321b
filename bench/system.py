#!/usr/bin/env python3
"""Whole circuit from zero charge: PGOOD time, locked tap, VOUT and input power.

The run stops 130 us after LOCK, or, with a load step (SIGNOFF_ISTEP), runs on
for STEP_RUN after the step. No figure is printed unless LOCK rises and PGOOD
stays high from its rise to the end of the read window (to the end of the run
with a load step).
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
STEP_RUN = 300e-6
TOP_LEVEL = ROOT / "spice/rigstart.spice"
PUMP = "xpump"
FSM = "xfsm"
# In a hand run at ff_hot every output of the FSM crossed half of VOUT within 0.6 ns of its
# clock's crossing, while the flops that flipped with no edge (design note "System bench
# solver settings") did so 7 to 9 ns after it, with VOUT at 1.66 V or more; a change later
# than this, with reset released, has no clock edge to cause it. The run prints its
# slowest on-time change, so the margin is seen at each corner.
LATE_CHANGE = 5e-9
# the state runs on every second clock, and every calibration holds the reference
# and the final tap for a settling window each at least, so an earlier LOCK means
# the logic went wrong
STATE_PERIOD = 2e-6
SHORTEST_WINDOWS = 2
WAVES = ["v(VOUT)", "v(VIN)", "v(PHA)", "v(PGOOD)", "v(LOCK)", "v(TAP0)", "v(TAP1)", "i(vteg)"]
NAMES = ["vout", "vin", "pha", "pgood", "lock", "tap0", "tap1", "isource"]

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
.param vdd={vdd} iload={iload}
{coils}
{kick}
{clock}
bclk clkraw 0 v = v(VOUT) * v(clkref)
rclk clkraw CLK 1k

* top level placed flat, each VOUT pin through its own probe
{top_level}

cload VOUT 0 20p
.include {root}/bench/load.inc
xsink VOUT 0 sink current={{iload}}
* load step, switched on by the control block
vstepon stepon 0 dc 0
bstep VOUT 0 i = {istep} * v(stepon) * (1 - exp(-max(v(VOUT), 0) / 20m))

* klu: a quarter of the run time of the default solver on this netlist. Its default pivot
* tolerance let the refactored matrix go inaccurate once VOUT passed 1.3 V, at 8 Newton
* iterations a point; pivrel=0.1 keeps 3.3. No bypass: bypassed devices lifted VOUT by
* 50 to 100 mV within 110 us, and took it to 0.4 V with a 2 ns step. trtol=20 and a 50 ns
* step limit take 30 % fewer points and agree with a 2 ns step within 1 mV of VOUT
* (design note "System bench solver settings").
* Gear: with the trapezoidal rule at trtol=20 the FSM's supply current rang from step to step
* after clock edges; Gear has no such ringing and keeps VOUT within 2 mV of the trapezoidal
* 2 ns reference from 50 us on, with PGOOD 1.2 us later.
* Gear did not end the FSM flops that change state between clock edges, a solver artefact
* (a master latch changed with its clock closed); trtol 10, trtol 7 with plain falling clock
* edges, chgtol=1e-15 and itl4=5 let them flip too in some hand runs, the first three at 26
* to 51 % more Newton iterations (design note "System bench solver settings"). The run
* counts such changes (fsm_late_changes), and signoff/pending lists them.
.options klu pivrel=0.1 trtol=20 method=gear

.control
set num_threads=1
save {waves} {flop_waves}
stop when v(LOCK) > 0.75
tran 50n {longest}
let last = length(time) - 1
let tend = time[last] + {after}
delete all
stop when time > $&tend
resume
{step}
rusage all
wrdata system.txt {waves}
set wr_singlescale
wrdata system_fsm.txt {flop_waves}
.endc
.end
"""

STEP_CONTROL = """let tstep = time[length(time) - 1]
let tend = tstep + {run}
echo "t_step_us = $&tstep"
alter vstepon dc=1
delete all
stop when time > $&tend
resume"""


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


def flat_top_level():
    """Instances of the top level with VSS on ground and a probe in every VOUT pin.

    The pump's devices are renumbered by extraction, so the currents of the
    VOUT domain are read at the blocks' pins. Returns the netlist lines and the
    probe names, the pump's first.
    """
    lines = TOP_LEVEL.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt rigstart"))
    end = next(i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends"))
    netlist, probes = [], []
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        instance = fields[0]
        last_node = next((i for i, field in enumerate(fields) if "=" in field), len(fields)) - 1
        nodes = ["0" if node == "VSS" else node for node in fields[1:last_node]]
        if "VOUT" in nodes:
            probe = f"vprobe_{instance}"
            pin = f"VOUT_{instance}"
            nodes = [pin if node == "VOUT" else node for node in nodes]
            # positive current leaves the pump into VOUT and enters every other block from it
            if instance == PUMP:
                netlist.append(f"{probe} {pin} VOUT 0")
                probes.insert(0, probe)
            else:
                netlist.append(f"{probe} VOUT {pin} 0")
                probes.append(probe)
        netlist.append(" ".join([instance, *nodes, *fields[last_node:]]))
    if not probes or probes[0] != f"vprobe_{PUMP}" or len(probes) < 2:
        raise RuntimeError("the top level has no pump or no VOUT block to probe")
    return "\n".join(netlist), probes


def fsm_flops(netlist_path, top_level):
    """Clock, reset and output nodes of every flip-flop of the FSM, named at the top level.

    The flip-flops are the kit cells with a Q pin and a clock pin in the FSM's
    subcircuit, with or without RESET_B and SET_B; its ports are mapped to the
    nets of its instance, its inner nets are named through the instance. A
    flip-flop on a falling clock (CLK_N) is refused, since the check reads rising
    edges. Returns a list of (clock, asynchronous controls, output) node names.
    """
    text = Path(netlist_path).read_text().splitlines()
    pins, bodies, name = {}, {}, None
    for line in text:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            pins[name] = [field for field in fields[2:] if "=" not in field]
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None and not keyword.startswith("*"):
            bodies[name].append(fields)
    instance = next((line.split() for line in top_level.splitlines()
                     if line.split() and line.split()[0] == FSM), None)
    if instance is None:
        raise RuntimeError(f"the top level has no {FSM}")
    cell = instance[-1]
    if cell not in pins:
        raise RuntimeError(f"{cell} is not in the netlist")
    ports = dict(zip(pins[cell], instance[1:-1]))

    def top(net):
        return ports.get(net, f"{FSM}.{net}")

    flops = []
    for fields in bodies[cell]:
        kind = fields[-1]
        if kind not in pins or "Q" not in pins[kind]:
            continue
        if "CLK_N" in pins[kind]:
            raise RuntimeError(f"{kind} takes a falling clock, which the late-change check does not read")
        if "CLK" not in pins[kind]:
            continue
        nets = dict(zip(pins[kind], fields[1:-1]))
        controls = tuple(top(nets[pin]) for pin in ("RESET_B", "SET_B") if pin in nets)
        flops.append((top(nets["CLK"]), controls, top(nets["Q"])))
    if not flops:
        raise RuntimeError(f"no flip-flops found in {cell}")
    return flops


def flop_nodes(flops):
    nodes = []
    for clock, controls, output in flops:
        for node in (clock, *controls, output):
            if node not in nodes:
                nodes.append(node)
    return nodes


def late_changes(workdir, flops, t_pgood):
    """Changes of a flip-flop's output later than LATE_CHANGE after its clock's rise.

    Changes while or just after one of the flip-flop's asynchronous controls is
    low are that control's own. Returns the list of (time, output, delay after the
    clock) and the longest delay of the changes on time, None when none was on time.
    """
    nodes = flop_nodes(flops)
    wave = read_wrdata(workdir / "system_fsm.txt", ["vout"] + nodes)
    t, half = wave["x"], wave["vout"] / 2
    late, slowest = [], None
    for clock, controls, output in flops:
        high = wave[clock] > half
        rises = t[1:][~high[:-1] & high[1:]]
        in_reset = np.zeros(t.size, dtype=bool)
        for control in controls:
            in_reset |= wave[control] < half
        out = wave[output] > half
        for index in np.nonzero(out[:-1] != out[1:])[0] + 1:
            if t[index] <= t_pgood:
                continue
            recent = (t >= t[index] - 20e-9) & (t <= t[index])
            if in_reset[recent].any():
                continue
            before = rises[rises <= t[index]]
            delay = t[index] - before[-1] if len(before) else np.inf
            if delay > LATE_CHANGE:
                late.append((float(t[index]), output, float(delay)))
            else:
                slowest = float(delay) if slowest is None else max(slowest, float(delay))
    return late, slowest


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


def own_current(t, wave, blocks, start, stop):
    """Current into the VOUT blocks, the sum of their probes, averaged over whole cycles."""
    total = sum(wave[name] for name in blocks)
    return cycle_average(t, total, wave["pha"], start, stop)


def report(workdir, load, probes, step, flops):
    blocks = [probe for probe in probes if probe != f"vprobe_{PUMP}"]
    wave = read_wrdata(workdir / "system.txt", NAMES + probes)
    t, vout = wave["x"], wave["vout"]
    print(f"vout_start_v = {vout[0]:.4f}")
    print(f"vout_lowest_v = {vout.min():.4f}")

    t_pgood = first_high(t, wave["pgood"], vout)
    if t_pgood is None:
        print("PGOOD never rose", file=sys.stderr)
        return 1
    print(f"t_pgood_us = {t_pgood * 1e6:.2f}")
    print(f"vout_at_pgood_v = {np.interp(t_pgood, t, vout):.4f}")
    print(f"i_own_before_pgood_ua = {own_current(t, wave, blocks, t_pgood - 10e-6, t_pgood) * 1e6:.3f}")

    late, slowest = late_changes(workdir, flops, t_pgood)
    for when, output, delay in late:
        print(f"{output} changed at {when * 1e6:.4f} us, {delay * 1e9:.1f} ns after its clock",
              file=sys.stderr)
    print(f"fsm_late_changes = {len(late)}")
    if slowest is None:
        print("no FSM output changed on a clock edge after PGOOD", file=sys.stderr)
        return 1
    print(f"fsm_slowest_change_ns = {slowest * 1e9:.2f}")

    t_lock = first_high(t, wave["lock"], vout, after=t_pgood)
    if t_lock is None:
        print("LOCK never rose", file=sys.stderr)
        return 1
    shortest = SHORTEST_WINDOWS * settle_clocks() * STATE_PERIOD
    if t_lock - t_pgood < shortest:
        print(f"LOCK rose {(t_lock - t_pgood) * 1e6:.1f} us after PGOOD, sooner than "
              f"{shortest * 1e6:.0f} us of settling windows", file=sys.stderr)
        return 1
    t_read = t_lock + READ_WINDOW
    if t_read > t[-1]:
        print("the run ends inside the read window", file=sys.stderr)
        return 1
    span = (t >= t_pgood) & (t <= (t[-1] if step else t_read))
    if np.any(wave["pgood"][span] < vout[span] / 2):
        print("PGOOD fell after its rise", file=sys.stderr)
        return 1
    print(f"vout_calibrating_lowest_v = {vout[(t >= t_pgood) & (t <= t_lock)].min():.4f}")
    print(f"i_own_calibrating_ua = {own_current(t, wave, blocks, t_pgood, t_lock) * 1e6:.3f}")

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
    print(f"i_own_locked_ua = {own_current(t, wave, blocks, t_lock, t_read) * 1e6:.3f}")
    for probe in blocks:
        block = probe.removeprefix("vprobe_x")
        current = cycle_average(t, wave[probe], wave["pha"], t_lock, t_read)
        print(f"i_{block}_locked_ua = {current * 1e6:.3f}")

    if t_lock + LATE_READ + READ_WINDOW <= t[-1]:
        late = cycle_average(t, vout, wave["pha"], t_lock + LATE_READ,
                             t_lock + LATE_READ + READ_WINDOW)
        print(f"vout_drift_mv = {(late - vout_read) * 1e3:.2f}")

    if step:
        # the control block steps the load when the run after LOCK ends
        t_step = t_lock + RUN_AFTER_LOCK
        if t[-1] < t_step + STEP_RUN - 1e-6:
            print("the run ends before the load step has run its length", file=sys.stderr)
            return 1
        after_step = t > t_step
        stepped = cycle_average(t, vout, wave["pha"], t[-1] - READ_WINDOW, t[-1])
        print(f"vout_after_step_v = {stepped:.4f}")
        print(f"vout_after_step_lowest_v = {vout[after_step].min():.4f}")
    return 0


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    load = float(os.environ.get("SIGNOFF_ILOAD", "1e-6"))
    step = float(os.environ.get("SIGNOFF_ISTEP", "0"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    sigma = kick_sigma(vdd, workdir)
    print(f"kick_na = {sigma * 1e9:.1f}")
    top_level, probes = flat_top_level()
    waves = " ".join(WAVES + [f"i({probe})" for probe in probes])
    flops = fsm_flops(os.environ["SIGNOFF_NETLIST"], top_level)
    flop_waves = " ".join(f"v({node})" for node in ["VOUT"] + flop_nodes(flops))
    deck = RUN_DECK.format(vdd=vdd, iload=load, istep=step, root=ROOT,
                           header=os.environ["SIGNOFF_HEADER"],
                           netlist=os.environ["SIGNOFF_NETLIST"],
                           coils=(ROOT / "bench/coils.inc").read_text(),
                           kick=kick_sources(sigma, seed),
                           clock=clock_reference(),
                           top_level=top_level, waves=waves, flop_waves=flop_waves,
                           step=STEP_CONTROL.format(run=STEP_RUN) if step else "",
                           longest=LONGEST_RUN, after=RUN_AFTER_LOCK)
    (workdir / "system.txt").unlink(missing_ok=True)
    (workdir / "system_fsm.txt").unlink(missing_ok=True)
    ngspice(deck, "system_run", workdir)
    return report(workdir, load, probes, step, flops)


if __name__ == "__main__":
    sys.exit(main())
