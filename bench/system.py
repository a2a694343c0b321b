#!/usr/bin/env python3
"""Whole circuit from zero charge: PGOOD time, calibration, settled VOUT, input power and a load step.

The FSM's core runs in Icarus through d_cosim and its port buffers stay
transistors from VOUT (module cosim); its own current is measured first on
transistors at the corner (module fsm_current) and drawn from VOUT. With
--fsm-transistors the whole netlist is transistors instead, and the run counts
flip-flop outputs that change with no clock edge.

After LOCK the run waits four slowest pump time constants, reads VOUT and the
input power over whole oscillator cycles, then steps the load up by
SIGNOFF_ISTEP (4 uA unless set, 0 for none), waits two and reads VOUT. No
figure of the locked state is printed unless LOCK rises and PGOOD stays high
from its rise to the end of the run.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from measure import cycle_average, read_vcd, read_wrdata, tap_pair_faults, unknown_after  # noqa: E402
import cosim  # noqa: E402
import fsm_current  # noqa: E402

# tap_step's slowest pump time constant is 53.9 us (ss_cold, extracted pump)
SLOWEST_TIME_CONSTANT = 60e-6
SETTLE_AFTER_LOCK = 4 * SLOWEST_TIME_CONSTANT
# the clamp conducts at 200 mV and 1 uA and takes up most of the step, so VOUT settles
# faster than the pump alone; the drift over the last time constant is printed
SETTLE_AFTER_STEP = 2 * SLOWEST_TIME_CONSTANT
READ_WINDOW = 20e-6
# the control block prints its stop times to a few digits, so each part of the run goes on
# a little past its last read window
RUN_MARGIN = 1e-6
DEFAULT_STEP = 4e-6
LONGEST_RUN = 2.0e-3
# each window end is read over the last 4 us before its sample, about eight oscillator cycles
SAMPLE_READ = 4e-6
# TAP is decoded from BYP one gate later, and at the lowest VOUT a boundary buffer takes
# a few nanoseconds, so the pair check skips this long after each change
PAIR_SETTLE = 50e-9
KICK_STEP = 50e-9
KICK_LENGTH = 10e-6
TOP_LEVEL = ROOT / "spice/rigstart.spice"
PUMP = "xpump"
FSM = "xfsm"
FSM_PORTS = ["CLK", "PGOOD", "CMP", "TAP0", "TAP1", "LOCK", "BYP0", "BYP1", "BYP2",
             "RST", "SMPA", "SMPB", "MARGIN", "CMPCLK", "VOUT", "VSS"]
# In a hand run at ff_hot every output of the FSM on transistors crossed half of VOUT within
# 0.6 ns of its clock's crossing, while the flops that flipped with no edge (design note
# "System bench solver settings") did so 7 to 9 ns after it; a change later than this, with
# reset released, has no clock edge to cause it.
LATE_CHANGE = 5e-9
# the state runs on every second clock, and every calibration holds the reference
# and the final tap for a settling window each at least, so an earlier LOCK means
# the logic went wrong
STATE_PERIOD = 2e-6
SHORTEST_WINDOWS = 2
WAVES = ["v(VOUT)", "v(VIN)", "v(PHA)", "v(PGOOD)", "v(LOCK)", "v(TAP0)", "v(TAP1)",
         "v(BYP0)", "v(BYP1)", "v(BYP2)", "v(SMPA)", "v(SMPB)", "i(vteg)"]
NAMES = ["vout", "vin", "pha", "pgood", "lock", "tap0", "tap1", "byp0", "byp1", "byp2",
         "smpa", "smpb", "isource"]

# Solver (design note "System bench solver settings"). klu: a quarter of the run time of the
# default solver; pivrel=0.1 keeps its refactored matrix accurate above 1.3 V. No bypass:
# bypassed devices lifted VOUT by 50 to 100 mV. Step limit and method from the 60 us fine-step
# reference at 150 mV and 0.1 uA, where the pump and not the clamp sets VOUT: Gear at 50 ns
# read VOUT 49 mV low at ss_cold, the trapezoidal rule at 10 ns within 2 mV (design note
# "System bench step limit").
SOLVER = {"method": "trap", "trtol": 20, "step_limit": 10e-9}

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

.options klu pivrel=0.1 trtol={trtol} method={method}

.control
set num_threads=1
save {waves} {extra_waves}
{run}
rusage all
wrdata system.txt {waves}
{extra_write}
.endc
.end
"""

LOCKED_RUN = """stop when v(LOCK) > 0.75
tran {step_limit} {longest}
let tlock = time[length(time) - 1]
let tend = tlock + {after}
echo "t_lock_stop_s = $&tlock"
delete all
stop when time > $&tend
resume"""

STEP_CONTROL = """let tstep = time[length(time) - 1]
let tend = tstep + {after}
echo "t_step_s = $&tstep"
alter vstepon dc=1
delete all
stop when time > $&tend
resume"""

FIXED_RUN = "tran {step_limit} {stop}"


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


def flat_top_level():
    """Instances of the top level with VSS on ground and a probe in every VOUT pin.

    The pump's devices are renumbered by extraction, so the currents of the
    VOUT domain are read at the blocks' pins. Returns the netlist lines, the
    probe names (the pump's first) and the FSM's instance fields.
    """
    lines = TOP_LEVEL.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt rigstart"))
    end = next(i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends"))
    netlist, probes, fsm = [], [], None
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
        if instance == FSM:
            fsm = [instance, *nodes, *fields[last_node:]]
        netlist.append(" ".join([instance, *nodes, *fields[last_node:]]))
    if not probes or probes[0] != f"vprobe_{PUMP}" or len(probes) < 2:
        raise RuntimeError("the top level has no pump or no VOUT block to probe")
    if fsm is None or fsm[-1] != "cal_fsm" or len(fsm) != len(FSM_PORTS) + 2:
        raise RuntimeError(f"the top level has no {FSM} of cal_fsm with its {len(FSM_PORTS)} pins")
    return netlist, probes, fsm


def cosimulated_fsm(netlist, fsm, workdir, currents):
    """Lines that take the place of the FSM's instance: its port buffers on transistors,
    the bridges, the core in Icarus and the core's current. Returns the lines and the
    digital nodes of the PGOOD input and of the outputs."""
    nets = dict(zip(FSM_PORTS, fsm[1:-1]))
    supply = nets.pop("VOUT")
    nets.pop("VSS")
    buffers, core_nets = cosim.boundary_cells(netlist, nets, supply, "fsm_")
    image = cosim.compile_image(workdir, netlist)
    bridges, digital_in, digital_out = cosim.bridge_lines(image, core_nets, "fsm_calibrating")
    lines = ["* FSM: port buffers on transistors, core in Icarus, core current from VOUT",
             *buffers, *bridges,
             fsm_current.source_line("bfsm_core", supply, "fsm_calibrating", currents)]
    return lines, digital_in[cosim.INPUTS.index("PGOOD")], digital_out


def fsm_flops(netlist_path, fsm):
    """Clock, reset and output nodes of every flip-flop of the FSM, named at the top level.

    The flip-flops are the kit cells with a Q pin and a clock pin in cal_fsm_core,
    with or without RESET_B and SET_B, reached through cal_fsm's core instance. A
    flip-flop on a falling clock (CLK_N) is refused, since the check reads rising
    edges. Returns a list of (clock, asynchronous controls, output) node names.
    """
    cells = cosim.subcircuits(netlist_path)
    pins, body = cells["cal_fsm"]
    outer = dict(zip(pins, fsm[1:-1]))
    core = next((fields for fields in body if fields[-1] == "cal_fsm_core"), None)
    if core is None:
        raise RuntimeError("cal_fsm does not instantiate cal_fsm_core")
    core_pins, core_body = cells["cal_fsm_core"]
    inner = {pin: outer.get(net, f"{FSM}.{net}") for pin, net in zip(core_pins, core[1:-1])}

    def top(net):
        return inner.get(net, f"{FSM}.{core[0]}.{net}")

    flops = []
    for fields in core_body:
        kind = fields[-1]
        if kind not in cells or "Q" not in cells[kind][0]:
            continue
        if "CLK_N" in cells[kind][0]:
            raise RuntimeError(f"{kind} takes a falling clock, which the late-change check does not read")
        if "CLK" not in cells[kind][0]:
            continue
        nets = dict(zip(cells[kind][0], fields[1:-1]))
        controls = tuple(top(nets[pin]) for pin in ("RESET_B", "SET_B") if pin in nets)
        flops.append((top(nets["CLK"]), controls, top(nets["Q"])))
    if not flops:
        raise RuntimeError("no flip-flops found in cal_fsm_core")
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


def falls(t, signal, supply, after):
    """Times at which a signal falls below half the supply after the given time."""
    high = (signal > supply / 2) & (t >= after)
    return t[1:][high[:-1] & ~high[1:]]


def own_current(t, wave, blocks, start, stop):
    """Current into the VOUT blocks, the sum of their probes, averaged over whole cycles."""
    total = sum(wave[name] for name in blocks)
    return cycle_average(t, total, wave["pha"], start, stop)


def window_ends(t, wave, t_pgood):
    """Sample times at the end of every full settling window after PGOOD.

    Sample A (SMPA falling) follows the reference's window. SMPB rises with sample
    A and stays high through a trial, so its fall ends a full trial window only
    when it was high for a whole window; an abandoned trial ends it sooner.
    """
    vout = wave["vout"]
    ends = list(falls(t, wave["smpa"], vout, t_pgood))
    window = settle_clocks() * STATE_PERIOD
    for fall in falls(t, wave["smpb"], vout, t_pgood):
        high = (wave["smpb"] > vout / 2) & (t <= fall)
        low_before = np.nonzero(~high & (t < fall))[0]
        rise = t[low_before[-1] + 1] if low_before.size else t[0]
        if fall - rise >= window:
            ends.append(fall)
    return sorted(ends)


def marks(log):
    """Times (s) at which the control block stopped on LOCK and stepped the load."""
    found = {}
    for name in ("t_lock_stop_s", "t_step_s"):
        values = re.findall(rf"^{name} = ([0-9.eE+-]+)$", log, re.M)
        if values:
            found[name] = float(values[-1])
    return found


def report(workdir, load, step, probes, digital, flops, stops):
    blocks = [probe for probe in probes if probe != f"vprobe_{PUMP}"]
    wave = read_wrdata(workdir / "system.txt", NAMES + probes)
    t, vout = wave["x"], wave["vout"]
    print(f"vout_start_v = {vout[0]:.4f}")
    print(f"vout_lowest_v = {vout.min():.4f}")

    t_pgood = first_high(t, wave["pgood"], vout)
    if t_pgood is None:
        print("PGOOD never rose", file=sys.stderr)
        print(f"vout_highest_v = {vout.max():.4f}")
        return 1
    print(f"t_pgood_us = {t_pgood * 1e6:.2f}")
    print(f"vout_at_pgood_v = {np.interp(t_pgood, t, vout):.4f}")
    print(f"i_own_before_pgood_ua = {own_current(t, wave, blocks, t_pgood - 10e-6, t_pgood) * 1e6:.3f}")
    pgood_falls = falls(t, wave["pgood"], vout, t_pgood)
    print(f"pgood_falls = {len(pgood_falls)}")
    for when in pgood_falls:
        print(f"PGOOD fell at {when * 1e6:.2f} us", file=sys.stderr)

    if digital is not None:
        pgood_node, outputs = digital
        changes = read_vcd(workdir / "fsm_outputs.vcd")
        released = [time for time, value in changes[pgood_node] if value == "1"]
        if not released:
            print("PGOOD never reached the co-simulated FSM", file=sys.stderr)
            return 1
        unknown = unknown_after(changes, outputs, released[0])
        print(f"fsm_unknown_outputs = {len(unknown)}")
        if unknown:
            for name, when in unknown:
                print(f"{name} unknown at {when * 1e6:.4f} us", file=sys.stderr)
            return 1
    if flops is not None:
        late, slowest = late_changes(workdir, flops, t_pgood)
        for when, output, delay in late:
            print(f"{output} changed at {when * 1e6:.4f} us, {delay * 1e9:.1f} ns after its clock",
                  file=sys.stderr)
        print(f"fsm_late_changes = {len(late)}")
        if slowest is not None:
            print(f"fsm_slowest_change_ns = {slowest * 1e9:.2f}")

    faults, seen = tap_pair_faults(t, vout, (wave["tap1"], wave["tap0"]),
                                   (wave["byp0"], wave["byp1"], wave["byp2"]), t_pgood, PAIR_SETTLE)
    print(f"tap_pair_faults = {len(faults)}")
    print(f"taps_held = {len(seen)}")
    if faults:
        for start, stop, code, held in faults:
            print(f"TAP {code} with pairs {list(held)} held from {start * 1e6:.3f} to {stop * 1e6:.3f} us",
                  file=sys.stderr)
        return 1

    t_lock = first_high(t, wave["lock"], vout, after=t_pgood)
    if t_lock is None:
        print("LOCK never rose", file=sys.stderr)
        return 1
    print(f"t_lock_us = {t_lock * 1e6:.2f}")
    shortest = SHORTEST_WINDOWS * settle_clocks() * STATE_PERIOD
    if t_lock - t_pgood < shortest:
        print(f"LOCK rose {(t_lock - t_pgood) * 1e6:.1f} us after PGOOD, sooner than "
              f"{shortest * 1e6:.0f} us of settling windows", file=sys.stderr)
        return 1
    # the read windows count from the control block's stop on LOCK, which the load step follows
    if "t_lock_stop_s" not in stops or stops["t_lock_stop_s"] > t_lock + 10e-9:
        print("the control block did not stop on LOCK", file=sys.stderr)
        return 1
    t_read = stops["t_lock_stop_s"] + SETTLE_AFTER_LOCK
    if t_read + READ_WINDOW > t[-1] + 10e-9:
        print("the run ends inside the read window", file=sys.stderr)
        return 1
    print(f"vout_calibrating_lowest_v = {vout[(t >= t_pgood) & (t <= t_lock)].min():.4f}")
    print(f"i_own_calibrating_ua = {own_current(t, wave, blocks, t_pgood, t_lock) * 1e6:.3f}")
    if len(pgood_falls):
        print("PGOOD fell after its rise, so no figure of the locked state is given", file=sys.stderr)
        return 0

    before = t <= t_lock
    tap = int(wave["tap1"][before][-1] > vout[before][-1] / 2) * 2 \
        + int(wave["tap0"][before][-1] > vout[before][-1] / 2)
    print(f"tap = {tap}")
    print(f"vout_at_lock_v = {cycle_average(t, vout, wave['pha'], t_lock - READ_WINDOW, t_lock):.4f}")
    vout_read = cycle_average(t, vout, wave["pha"], t_read, t_read + READ_WINDOW)
    earlier = cycle_average(t, vout, wave["pha"], t_read - SLOWEST_TIME_CONSTANT,
                            t_read - SLOWEST_TIME_CONSTANT + READ_WINDOW)
    power_in = cycle_average(t, wave["vin"] * -wave["isource"], wave["pha"], t_read, t_read + READ_WINDOW)
    read = (t >= t_read) & (t <= t_read + READ_WINDOW)
    print(f"vout_v = {vout_read:.4f}")
    print(f"vout_drift_mv = {(vout_read - earlier) * 1e3:.2f}")
    print(f"vout_ripple_mv = {(vout[read].max() - vout[read].min()) * 1e3:.1f}")
    print(f"pin_uw = {power_in * 1e6:.2f}")
    print(f"eff_pct = {100 * vout_read * load / power_in:.3f}")
    print(f"i_own_locked_ua = {own_current(t, wave, blocks, t_read, t_read + READ_WINDOW) * 1e6:.3f}")
    for probe in blocks:
        block = probe.removeprefix("vprobe_x")
        current = cycle_average(t, wave[probe], wave["pha"], t_read, t_read + READ_WINDOW)
        print(f"i_{block}_locked_ua = {current * 1e6:.3f}")

    ends = window_ends(t, wave, t_pgood)
    if not ends:
        print("no settling window ended after PGOOD", file=sys.stderr)
        return 1
    best = max(cycle_average(t, vout, wave["pha"], end - SAMPLE_READ, end) for end in ends)
    print(f"windows_ended = {len(ends)}")
    print(f"vout_best_window_v = {best:.4f}")
    print(f"cal_share_pct = {100 * vout_read / best:.2f}")

    if step:
        if "t_step_s" not in stops:
            print("the control block did not step the load", file=sys.stderr)
            return 1
        t_step = stops["t_step_s"]
        t_after = t_step + SETTLE_AFTER_STEP
        if t_after + READ_WINDOW > t[-1] + 10e-9:
            print("the run ends before the load step has settled", file=sys.stderr)
            return 1
        stepped = cycle_average(t, vout, wave["pha"], t_after, t_after + READ_WINDOW)
        earlier = cycle_average(t, vout, wave["pha"], t_after - SLOWEST_TIME_CONSTANT,
                                t_after - SLOWEST_TIME_CONSTANT + READ_WINDOW)
        print(f"vout_after_step_v = {stepped:.4f}")
        print(f"vout_after_step_drift_mv = {(stepped - earlier) * 1e3:.2f}")
        print(f"vout_after_step_lowest_v = {vout[t > t_step].min():.4f}")
    return 0


def fixed_report(workdir, probes, stop):
    """The step-limit reference: cycle-averaged VOUT and phase amplitude over the last 10 us."""
    from measure import amplitude_frequency
    wave = read_wrdata(workdir / "system.txt", NAMES + probes)
    t = wave["x"]
    if t[-1] < stop * (1 - 1e-9):
        print("the run ended early", file=sys.stderr)
        return 1
    amplitude, frequency = amplitude_frequency(t, wave["pha"], stop - 10e-6, stop)
    print(f"vout_end_v = {cycle_average(t, wave['vout'], wave['pha'], stop - 10e-6, stop):.4f}")
    print(f"pha_amplitude_v = {amplitude:.4f}")
    print(f"frequency_mhz = {frequency * 1e-6:.4f}")
    return 0


def cpu_seconds(log):
    """Total analysis time that ngspice's rusage printed, or None."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    return float(found[-1]) if found else None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fsm-transistors", action="store_true",
                        help="simulate the FSM's whole netlist on transistors, outside CI")
    args = parser.parse_args()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    load = float(os.environ.get("SIGNOFF_ILOAD") or 1e-6)
    step = float(os.environ.get("SIGNOFF_ISTEP") or DEFAULT_STEP)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    # step-limit reference: a fixed run length with the given limit, truncation tolerance
    # and method (1 for Gear)
    stop = float(os.environ.get("SIGNOFF_TSTOP") or 0)
    solver = dict(SOLVER)
    if os.environ.get("SIGNOFF_TMAX"):
        solver["step_limit"] = float(os.environ["SIGNOFF_TMAX"])
    if os.environ.get("SIGNOFF_TRTOL"):
        solver["trtol"] = float(os.environ["SIGNOFF_TRTOL"])
    if os.environ.get("SIGNOFF_GEAR"):
        solver["method"] = "gear" if float(os.environ["SIGNOFF_GEAR"]) else "trap"

    sigma = kick_sigma(vdd, workdir)
    print(f"kick_na = {sigma * 1e9:.1f}")
    top_level, probes, fsm = flat_top_level()
    waves = " ".join(WAVES + [f"i({probe})" for probe in probes])
    digital = flops = None
    extra_waves = extra_write = ""
    if args.fsm_transistors:
        flops = fsm_flops(netlist, fsm)
        extra_waves = " ".join(f"v({node})" for node in ["VOUT"] + flop_nodes(flops))
        extra_write = f"set wr_singlescale\nwrdata system_fsm.txt {extra_waves}"
    else:
        currents = fsm_current.measure(workdir, header, netlist)
        fsm_current.print_currents(currents)
        lines, pgood_node, outputs = cosimulated_fsm(netlist, fsm, workdir, currents)
        top_level = [line for line in top_level if line.split()[0] != FSM] + lines
        digital = (pgood_node, outputs)
        extra_write = f"eprvcd {pgood_node} {' '.join(outputs)} > fsm_outputs.vcd"

    if stop:
        run = FIXED_RUN.format(step_limit=solver["step_limit"], stop=stop)
    else:
        run = LOCKED_RUN.format(step_limit=solver["step_limit"], longest=LONGEST_RUN,
                                after=SETTLE_AFTER_LOCK + READ_WINDOW + RUN_MARGIN)
        if step:
            run += "\n" + STEP_CONTROL.format(after=SETTLE_AFTER_STEP + READ_WINDOW + RUN_MARGIN)
    deck = RUN_DECK.format(vdd=vdd, iload=load, istep=step, root=ROOT, header=header, netlist=netlist,
                           coils=(ROOT / "bench/coils.inc").read_text(),
                           kick=kick_sources(sigma, seed),
                           clock=cosim.clock_reference(resolved=args.fsm_transistors),
                           top_level="\n".join(top_level), waves=waves, extra_waves=extra_waves,
                           extra_write=extra_write, run=run, method=solver["method"],
                           trtol=solver["trtol"])
    for name in ("system.txt", "system_fsm.txt", "fsm_outputs.vcd"):
        (workdir / name).unlink(missing_ok=True)
    log = ngspice(deck, "system_run", workdir)
    seconds = cpu_seconds(log)
    if seconds is not None:
        print(f"run_cpu_s = {seconds:.1f}")
    if stop:
        return fixed_report(workdir, probes, stop)
    return report(workdir, load, step, probes, digital, flops, marks(log))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"system: {error}", file=sys.stderr)
        sys.exit(1)
