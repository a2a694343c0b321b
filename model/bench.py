#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the Verilog-A pump model, its agreement
with the extracted pump, the tap-versus-load sweep and the calibration search.

With --monitor it runs only the comparator's offsets and the detector's rise and prints
the monitor's decision error, a short bench for its own row.

Prints cal_ratio_min_pct, agree_err_pct and the project's own figures, and leaves in its
folder the settled VOUT per tap at each search point (fsm_table.txt, for make fsm-table)
and the tap-versus-load sweep (model_curves.csv, for the datasheet's plots).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, diode, drive, search  # noqa: E402
sys.path.insert(0, str(ROOT / "bench"))
import fsm_current  # noqa: E402
from model.evaluate import operating_points  # noqa: E402

TAPS = [7, 9, 11, 13]
PHI = 0.8
# the output capacitance for the ripple is the bench's 20 pF and the pump's reservoir; the
# reservoir and the flying capacitors are the kit's MIM at the corner (block_mim)
BENCH_LOAD_CAPACITANCE = 20e-12

# VOUT blocks' own current while calibrating at their budgets, the FSM 0.5 uA and the
# detector 0.1 uA, for the monitor's ripple in decision_error
CALIBRATING_CURRENT = 0.6e-6
# The search draws the FSM core's current as measured here at the corner, a function of
# VOUT in each state, as the whole-circuit benches do, plus the detector, comparator and
# sampler at 0.15 uA, above the 0.14 uA that the system bench read for them locked at
# 1 uA and ff_hot (CI run of 78fcc05)
OTHER_BLOCKS = 0.15e-6

# monitor: the sense filter (135 kohm, 20 pF), the A divider's MIM ratio (30 um over 22 um
# of hold), and the trial's acceptance margin and abort step over corners, from the DC runs
# of the sampler (design note "Sampler margin node")
SENSE_FILTER = 2.7e-6
RATIO_A = 900.0 / (900.0 + 484.0)
MARGIN_RANGE = (0.012, 0.0135)
ABORT_RANGE = (0.028, 0.035)

# search grid, with a sweep of VIN in 5 mV steps across PGOOD's threshold at the ends of the load range
VIN_GRID = [0.15, 0.18, 0.21, 0.24, 0.27, 0.30]
LOAD_GRID = [0.1e-6, 0.3e-6, 0.6e-6, 1e-6, 2e-6, 3.5e-6, 5e-6]
THRESHOLD_SWEEP = 0.005
THRESHOLD_SPAN = 0.025
# bisection steps of the crossing at every load: 150 mV over 2^9 is 0.3 mV
CROSSING_STEPS = 9
VIN_RANGE = (0.15, 0.30)


def extracted_parasitic(netlist):
    """Mean top-plate capacitance of the extracted pump's nodes to everything but their phase."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt pump .*?^\.ends", text, re.S | re.M)
    if body is None:
        raise RuntimeError("no pump subcircuit in the netlist")
    totals = {}
    for first, second, value in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)", body.group(0), re.M):
        for node, other in ((first, second), (second, first)):
            match = re.fullmatch(r"n(\d+)", node)
            if match is None:
                continue
            phase = "PHA" if int(match.group(1)) % 2 else "PHB"
            if other != phase:
                totals[node] = totals.get(node, 0.0) + float(value)
    if len(totals) != 13:
        raise RuntimeError(f"extracted pump: wiring found on {len(totals)} of the 13 nodes")
    return float(np.mean(list(totals.values())))


def amplitude_table(segments):
    """Phase amplitude and frequency at any VIN and tap, from the clamped schedule."""
    def at(stages, vin):
        return segments[f"n{stages}_v{round(vin * 1e3)}"]

    vins = [0.15, 0.20, 0.25, 0.30]
    long_amplitude = [at(13, v)["amplitude"] for v in vins]
    short_amplitude = [at(7, v)["amplitude"] for v in vins]
    long_frequency = [at(13, v)["frequency"] for v in vins]
    short_frequency = [at(7, v)["frequency"] for v in vins]
    # the middle taps sit between 13 and 7 stages as they do at 150 mV
    share = {13: 0.0, 7: 1.0}
    for stages in (11, 9):
        share[stages] = ((at(13, 0.15)["amplitude"] - at(stages, 0.15)["amplitude"])
                         / (at(13, 0.15)["amplitude"] - at(7, 0.15)["amplitude"]))

    def drive_at(stages, vin):
        long = np.interp(vin, vins, long_amplitude), np.interp(vin, vins, long_frequency)
        short = np.interp(vin, vins, short_amplitude), np.interp(vin, vins, short_frequency)
        return tuple(float(a + (b - a) * share[stages]) for a, b in zip(long, short))

    return drive_at, share


def table_check(rows, committed):
    """The FSM bench's committed table at this corner against this run's points.

    Prints the points found in only one of them and, over the points in both, the largest
    difference of a tap's VOUT in mV; with no point in both, no difference is printed.
    """
    def points(lines):
        table = {}
        for line in lines:
            fields = line.split()
            if line.strip() and not line.startswith("#"):
                table[(fields[5], fields[6])] = [float(x) for x in fields[:4]]
        return table

    fresh = points(rows)
    if committed.exists():
        old = points(committed.read_text().splitlines())
    else:
        print(f"{committed.name} is missing", file=sys.stderr)
        old = {}
    both = fresh.keys() & old.keys()
    print(f"fsm_table_unmatched = {len(fresh.keys() ^ old.keys())}")
    if both:
        drift = max(abs(a - b) for key in both for a, b in zip(fresh[key], old[key]))
        print(f"fsm_table_drift_mv = {drift * 1e3:.1f}")


def cpu_seconds():
    """User and system time of this process and the simulators it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def worst_offset(offsets):
    """The comparator's worst offset in V at its input: the larger of the worst of the seeds
    and their mean's magnitude plus 3 sigma (design review M7)."""
    values = np.array(offsets["offsets_mv"]) * 1e-3
    return max(np.max(np.abs(values)), abs(values.mean()) + 3 * values.std(ddof=1))


def decision_error(offsets, vrise, output_capacitance):
    """The monitor's worst decision error as a share of VOUT at PGOOD's rise, in %.

    The comparator's worst offset is referred to VOUT through divider A, and the ripple
    left after the sense filter is taken at the heaviest load while calibrating.
    """
    offset = worst_offset(offsets) / RATIO_A
    swing = (LOAD_GRID[-1] + CALIBRATING_CURRENT) / (2e6 * output_capacitance)
    residual = swing / np.sqrt(1 + (2 * np.pi * 4e6 * SENSE_FILTER) ** 2)
    return 100 * (offset + residual) / vrise


def monitor(header, netlist, workdir, corner_vout):
    """Short form of the bench for the monitor's figures alone."""
    offsets = blocks.comparator_offset(header, netlist, workdir, corner_vout)
    detector = blocks.pgood_thresholds(header, netlist, workdir, seeds=[])
    mim = blocks.mim_capacitance(header, workdir)
    print(f"offset_max_mv = {offsets['offset_max_mv']:.2f}")
    print(f"offset_min_mv = {offsets['offset_min_mv']:.2f}")
    error = decision_error(offsets, detector["vrise_nominal"], BENCH_LOAD_CAPACITANCE + mim["reservoir"])
    print(f"decision_error_pct = {error:.3f}")
    return 0


def main():
    started = cpu_seconds()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vout = float(os.environ["SIGNOFF_VOUT"])
    if sys.argv[1:] == ["--monitor"]:
        return monitor(header, netlist, workdir, corner_vout)

    # compiled here, so the bench takes no result from elsewhere
    osdi = workdir / "pump.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model/pump.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise RuntimeError("openvaf failed\n" + result.stdout + result.stderr)

    # block simulations
    diodes = diode.fit(diode.parameters(header, workdir), PHI)
    clamp = blocks.clamp_iv(header, netlist, workdir)
    offsets = blocks.comparator_offset(header, netlist, workdir, corner_vout)
    detector = blocks.pgood_thresholds(header, netlist, workdir)
    mim = blocks.mim_capacitance(header, workdir)
    flying = mim["flying"]
    output_capacitance = BENCH_LOAD_CAPACITANCE + mim["reservoir"]
    parasitic = extracted_parasitic(netlist)
    agreement_run = drive.figures(drive.AGREEMENT, drive.run(drive.AGREEMENT, "agree", False, header,
                                                             netlist, workdir), rise=True)
    schedule = drive.figures(drive.SCHEDULE, drive.run(drive.SCHEDULE, "schedule", True, header,
                                                       netlist, workdir))
    print(f"block_cpu_s = {cpu_seconds() - started:.1f}")
    print(f"offset_max_mv = {offsets['offset_max_mv']:.2f}")
    print(f"offset_min_mv = {offsets['offset_min_mv']:.2f}")
    print(f"decision_error_pct = "
          f"{decision_error(offsets, detector['vrise_nominal'], output_capacitance):.3f}")
    print(f"flying_pf = {flying * 1e12:.3f}")
    print(f"reservoir_pf = {mim['reservoir'] * 1e12:.3f}")
    for name, segment in {**agreement_run, **schedule}.items():
        print(f"{name}_vout_v = {segment['vout']:.4f}")
        print(f"{name}_amp_mv = {segment['amplitude'] * 1e3:.1f}")
        print(f"{name}_freq_mhz = {segment['frequency'] / 1e6:.3f}")
        if "tau" in segment:
            print(f"{name}_tau_us = {segment['tau'] * 1e6:.1f}")

    vfold = (clamp["v_10u"] - clamp["v_1u"]) / np.log(10)
    base = dict(diodes, cfly=flying, cpar=parasitic, vclamp=clamp["v_1u"], vfold=vfold, ratio=RATIO_A)
    drive_at, _ = amplitude_table(schedule)

    # the VOUT blocks' own current per state against VOUT, a term of the model: the core's
    # measured current at 0.9, 1.4 and 1.95 V, falling to the other blocks' alone at 0 V and
    # held above 1.95 V
    currents = fsm_current.measure(workdir, header, netlist)
    fsm_current.print_currents(currents)
    own_levels = fsm_current.LEVELS
    own = {state: dict(own_v1=own_levels[0], own_v2=own_levels[1], own_v3=own_levels[2],
                       own_i0=OTHER_BLOCKS,
                       **{f"own_i{k + 1}": OTHER_BLOCKS + currents[(state, level)]
                          for k, level in enumerate(own_levels)})
           for state in fsm_current.STATES}

    def own_at(state, vout):
        table = own[state]
        return float(np.interp(vout, [0.0] + list(own_levels),
                               [table[f"own_i{k}"] for k in range(4)]))

    def point(stages, vin, load, clamp_on, state=None):
        amplitude, frequency = drive_at(stages, vin)
        return dict(base, vin=vin, vp=amplitude, freq=frequency, stages=stages,
                    clamp=1 if clamp_on else 0, load=load, **(own[state] if state else {}))

    # agreement: clamp off against pump_drive's conditions, and clamp on against the
    # clamped schedule's 13 stages at 200 mV
    agree = agreement_run["agree"]
    checks = [dict(base, vin=0.2, vp=agree["amplitude"], freq=agree["frequency"], stages=13, clamp=0,
                   load=1e-6),
              point(13, 0.2, 1e-6, True)]
    plain, clamped = operating_points(checks, temp, workdir, "agreement", osdi)
    print(f"model_vout_v = {plain:.4f}")
    print(f"agree_err_pct = {100 * (plain / agree['vout'] - 1):.2f}")
    print(f"agree_clamp_err_pct = {100 * (clamped / schedule['n13_v200']['vout'] - 1):.2f}")
    for stages in (11, 9, 7):
        value, = operating_points([point(stages, 0.15, 1e-6, True)], temp, workdir, f"tap{stages}", osdi)
        print(f"agree_{stages}_v150_err_pct = "
              f"{100 * (value / schedule[f'n{stages}_v150']['vout'] - 1):.2f}")

    # The detector's thresholds belong together, one pair a chip: the search runs with the
    # seed of least hysteresis and with the seed that rises lowest, which starts calibrating
    # at the weakest VOUT.
    pairs = list(zip(detector["vrise"], detector["vfall"])) + \
        [(detector["vrise_nominal"], detector["vfall_nominal"])]
    detectors = {"narrow": min(pairs, key=lambda pair: pair[0] - pair[1]), "low": min(pairs)}
    vrise = min(pair[0] for pair in pairs)
    for name, (rise, fall) in detectors.items():
        print(f"pgood_{name}_rise_v = {rise:.4f}")
        print(f"pgood_{name}_fall_v = {fall:.4f}")
    scan = np.round(np.arange(0.10, 0.3001, THRESHOLD_SWEEP), 4)
    sweep_vins = set()
    for load in (LOAD_GRID[0], LOAD_GRID[-1]):
        levels = operating_points([point(13, vin, load, True, "idle") for vin in scan],
                                  temp, workdir, f"threshold_{load:.0e}", osdi)
        above = [vin for vin, level in zip(scan, levels) if level > vrise]
        crossing = above[0] if above else VIN_RANGE[1]
        for vin in np.arange(crossing - THRESHOLD_SPAN, crossing + THRESHOLD_SPAN + 1e-6, THRESHOLD_SWEEP):
            if VIN_RANGE[0] - 1e-6 <= vin <= VIN_RANGE[1] + 1e-6:
                sweep_vins.add((round(float(vin), 4), load))
        print(f"pgood_vin_{load * 1e6:.1f}u_mv = {crossing * 1e3:.0f}")

    # At every load and for each detector pair, the VIN where the 13-stage VOUT in reset
    # crosses the pair's rise, found by bisection to 0.3 mV, and the search point just above
    # it, where the FSM's current step at PGOOD's rise meets the least margin (review M1)
    brackets = {}
    ends = [(name, load) for name in detectors for load in LOAD_GRID]
    for vin_end in VIN_RANGE:
        levels = operating_points([point(13, vin_end, load, True, "idle") for _, load in ends],
                                  temp, workdir, f"crossing_{vin_end * 1e3:.0f}", osdi)
        for key, level in zip(ends, levels):
            brackets.setdefault(key, []).append(level > detectors[key[0]][0])
    brackets = {key: [VIN_RANGE[0], VIN_RANGE[1]] for key, above in brackets.items()
                if above == [False, True]}
    for iteration in range(CROSSING_STEPS):
        keys = list(brackets)
        if not keys:
            break
        middles = [0.5 * sum(brackets[key]) for key in keys]
        levels = operating_points([point(13, vin, key[1], True, "idle") for key, vin in zip(keys, middles)],
                                  temp, workdir, f"crossing_{iteration}", osdi)
        for key, vin, level in zip(keys, middles, levels):
            brackets[key][1 if level > detectors[key[0]][0] else 0] = vin
    for (name, load), (_, above) in sorted(brackets.items()):
        # rounded up to 0.1 mV, so the point stays above the crossing
        sweep_vins.add((float(np.ceil(above * 1e4) / 1e4), load))
        print(f"crossing_{name}_{load * 1e6:.1f}u_mv = {above * 1e3:.1f}")
    print(f"crossing_points = {len(brackets)}")
    grid = sorted({(vin, load) for vin in VIN_GRID for load in LOAD_GRID} | sweep_vins)

    # tap-versus-load sweep, calibrating and idle
    requests = []
    for vin, load in grid:
        for state in fsm_current.STATES:
            requests += [point(stages, vin, load, True, state) for stages in TAPS]
    levels = np.array(operating_points(requests, temp, workdir, "sweep", osdi)).reshape(len(grid), 2, 4)

    # The pump's time response per tap is the Elmore delay of its RC ladder, 1/(f C) a stage
    # with C a node and the output capacitance, at the tap's frequency at 150 mV. In the
    # schedule the clamp holds 13, 11 and 9 stages at 150 mV and 1 uA, so their steps show
    # the clamp and not the pump.
    tau = []
    for stages in TAPS:
        frequency = schedule[f"n{stages}_v150"]["frequency"]
        resistance = 1 / (frequency * flying)
        tau.append(resistance * flying * stages * (stages + 1) / 2 + stages * resistance * output_capacitance)
        print(f"tau_{stages}_us = {tau[-1] * 1e6:.1f}")
    offset = worst_offset(offsets) / RATIO_A
    print(f"offset_3sigma_mv = {worst_offset(offsets) * 1e3:.2f}")

    cases, points = {}, {}
    for index, (vin, load) in enumerate(grid):
        calibrating, idle = levels[index]
        # the output diode passes the load and the clamp's current once a cycle
        total = (load + own_at("calibrating", max(calibrating))
                 + 1e-6 * np.exp((max(calibrating) - base["vclamp"]) / vfold))
        swing = total / (drive_at(13, vin)[1] * output_capacitance)
        residual = swing / np.sqrt(1 + (2 * np.pi * 4e6 * SENSE_FILTER) ** 2)
        for pgood, (rise, fall) in detectors.items():
            if idle[3] <= rise:
                continue
            points[index] = (vin, load, idle)
            for sign, margin, abort in ((1, MARGIN_RANGE[0], ABORT_RANGE[1]),
                                        (-1, MARGIN_RANGE[1], ABORT_RANGE[0])):
                cases[f"p{index}_{pgood}_{'accept' if sign > 0 else 'reject'}"] = {
                    "vrise": rise, "vfall": fall, "trough": swing / 2,
                    "error": sign * (offset + residual), "margin": margin, "abort": abort,
                    "filter": SENSE_FILTER * 1e9, "vout_cal": [float(x) for x in calibrating],
                    "vout_idle": [float(x) for x in idle], "tau": [x * 1e9 for x in tau]}
    results = search.run(cases, workdir)

    rows = [" ".join(f"{x:.4f}" for x in idle) + f" {int(np.argmax(idle))} {vin:.4f} {load:.2e}"
            for vin, load, idle in points.values()]
    (workdir / "fsm_table.txt").write_text("\n".join(rows) + "\n")
    table_check(rows, ROOT / f"rtl/cal_table_{os.environ['SIGNOFF_CORNER']}.txt")
    with open(workdir / "model_curves.csv", "w") as curves:
        curves.write("vin_v,load_a,state," + ",".join(f"vout_{n}_v" for n in TAPS) + "\n")
        for (vin, load), (calibrating, idle) in zip(grid, levels):
            for state, values in (("calibrating", calibrating), ("idle", idle)):
                curves.write(f"{vin:.4f},{load:.3e},{state}," + ",".join(f"{x:.4f}" for x in values) + "\n")

    worst, worst_name, fall_points, unlocked, locked_worst = 200.0, "", set(), 0, 200.0
    for name, (tap, clocks, falls, lowest) in results.items():
        index = int(name[1:].split("_")[0])
        vin, load, idle = points[index]
        if falls:
            fall_points.add(index)
        if tap is None:
            unlocked += 1
        share = 0.0 if tap is None else 100 * idle[tap] / max(idle)
        if tap is not None:
            locked_worst = min(locked_worst, share)
        if share < worst:
            worst, worst_name = share, f"{vin * 1e3:.0f} mV, {load * 1e6:.1f} uA, {' '.join(name.split('_')[1:])}"
    print(f"search_points = {len(points)}")
    print(f"search_cases = {len(cases)}")
    print(f"search_unlocked = {unlocked}")
    print(f"pgood_falls = {len(fall_points)}")
    print(f"worst case: {worst_name}", file=sys.stderr)
    # a point that never locks counts as 0 %; the least share where it locks is printed beside it
    print(f"cal_ratio_locked_min_pct = {locked_worst:.2f}")
    print(f"cal_ratio_min_pct = {worst:.2f}")
    print(f"model_cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
