"""The FSM core's own current on kit transistors, for the co-simulated benches.

Three copies of the gate netlist run side by side, clocked at 1 MHz from a
supply of 0.9, 1.4 and 1.95 V, first idle in reset with the clock gates
closed, then calibrating after the reset is released. Each core's supply
current is averaged over whole clock periods of each state. Only the core is
measured, since the port buffers stay transistors in the whole-circuit benches.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import read_wrdata  # noqa: E402

LEVELS = (0.9, 1.4, 1.95)
STATES = ("calibrating", "idle")
# the reset is released at 4 us, after the idle window; the synchroniser opens the gates
# at the clock's second rise after it (5.25 us), and the calibrating window starts after that
RELEASE = 4e-6
WINDOWS = {"idle": (1e-6, 4e-6), "calibrating": (6e-6, 10e-6)}
# calibrating and idle budgets of the FSM and its clock buffer at ff_hot and 1.95 V
BUDGET_UA = {"calibrating": 0.5, "idle": 0.1}

DECK = """fsm core current at 0.9, 1.4 and 1.95 V
.include {header}
.include {netlist}
{clock}
{copies}
.options klu
.control
set num_threads=1
save {probes}
tran 5n {stop} 0 20n
wrdata fsm_current.txt {probes}
rusage all
.endc
.end
"""


def label(level):
    return f"{int(round(level * 100)):03d}"


def copy_lines(netlist, level):
    name = label(level)
    supply, core_supply = f"sup_{name}", f"core_{name}"
    nets = {port: f"{port.lower()}_{name}" for port in cosim.INPUTS + cosim.OUTPUTS}
    lines = [
        f"* core at {level} V",
        f"vsup_{name} {supply} 0 dc {level}",
        f"vcore_{name} {supply} {core_supply} 0",
        f"bclk_{name} clkraw_{name} 0 v = {level} * v(clkref)",
        f"rclk_{name} clkraw_{name} {nets['CLK']} 1k",
        f"vcmp_{name} {nets['CMP']} 0 dc 0",
        f"vpgood_{name} {nets['PGOOD']} 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 1e-9:g} {level})",
    ]
    buffers, core_nets = cosim.boundary_cells(netlist, nets, supply, f"{name}_")
    lines += buffers
    core = [core_supply if pin == "VOUT" else core_nets[pin] for pin in cosim.subcircuits(netlist)["cal_fsm_core"][0]]
    lines.append(f"xcore_{name} " + " ".join(core) + " cal_fsm_core")
    return lines


def measure(workdir, header, netlist):
    """{(state, level): amperes} of the core, from one transient of the three copies."""
    workdir = Path(workdir)
    copies, probes = [], []
    for level in LEVELS:
        copies += copy_lines(netlist, level)
        probes.append(f"i(vcore_{label(level)})")
    deck = DECK.format(header=header, netlist=netlist, clock=cosim.clock_reference(resolved=True),
                       copies="\n".join(copies), probes=" ".join(probes),
                       stop=WINDOWS["calibrating"][1])
    path = workdir / "fsm_current.sp"
    path.write_text(deck)
    (workdir / "fsm_current.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    (workdir / "fsm_current.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError("ngspice failed on the FSM current run, see fsm_current.log")
    names = [probe[2:-1] for probe in probes]
    wave = read_wrdata(workdir / "fsm_current.txt", names)
    t = wave["x"]
    if t[-1] < WINDOWS["calibrating"][1] * (1 - 1e-6):
        raise RuntimeError("the FSM current run ended early")
    currents = {}
    for state, (start, stop) in WINDOWS.items():
        for level in LEVELS:
            current = wave[f"vcore_{label(level)}"]
            inside = (t > start) & (t < stop)
            times = np.concatenate(([start], t[inside], [stop]))
            values = np.concatenate(([np.interp(start, t, current)], current[inside],
                                     [np.interp(stop, t, current)]))
            currents[(state, level)] = float(np.trapezoid(values, times) / (stop - start))
    return currents


def print_currents(currents):
    for state in STATES:
        for level in LEVELS:
            print(f"fsm_{state}_ua_at_{int(round(level * 100)):03d} = {currents[(state, level)] * 1e6:.4f}")
        print(f"fsm_{state}_budget_ua = {BUDGET_UA[state]:g}")


def source_line(name, supply, state_net, currents):
    """Behavioural current from the supply: idle, plus the calibrating excess while the state net is high."""
    def table(state):
        points = ["0,0"] + [f"{level:g},{currents[(state, level)]:.5e}" for level in LEVELS]
        return f"pwl(v({supply}), {', '.join(points)})"
    return (f"{name} {supply} 0 i = {table('idle')} + "
            f"max(min(v({state_net}), 1), 0) * ({table('calibrating')} - {table('idle')})")
