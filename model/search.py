"""The calibration search: the FSM's own RTL in Icarus against the model, case by case."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIELDS = ["vrise", "vfall", "trough", "error", "margin", "abort", "filter"]


def compile_bench(workdir):
    """Icarus image of rtl/tb_cal_search.sv with the FSM's RTL and the kit's cell models."""
    image = Path(workdir) / "tb_cal_search.vvp"
    sources = [ROOT / "rtl/tb_cal_search.sv", ROOT / "rtl/cal_fsm.sv",
               CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    command = ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
               "-s", "tb_cal_search", "-o", str(image)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("iverilog failed\n" + result.stderr[-3000:])
    return image


def run(cases, workdir):
    """Lock results of each case: {name: (tap or None, clocks, falls, lowest VOUT)}.

    A case is a dict with the FIELDS and the lists vout_cal, vout_idle and tau, each
    indexed by TAP (7 to 13 stages).
    """
    workdir = Path(workdir)
    image = compile_bench(workdir)
    lines = []
    for name, case in cases.items():
        values = [case[field] for field in FIELDS] + case["vout_cal"] + case["vout_idle"] + case["tau"]
        lines.append(name + " " + " ".join(f"{value:.9g}" for value in values))
    path = workdir / "search_cases.txt"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+cases={path}"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "search.log").write_text(log)
    results = {}
    for name, tap, clocks, falls, lowest in re.findall(
            r"^case (\S+) locked (\d|none) clocks (\d+) falls (\d+) lowest (\S+)$", log, re.M):
        results[name] = (None if tap == "none" else int(tap), int(clocks), int(falls), float(lowest))
    counted = re.search(r"^cases = (\d+)$", log, re.M)
    if result.returncode != 0 or "ERROR" in log or counted is None or int(counted.group(1)) != len(cases) \
            or set(results) != set(cases):
        raise RuntimeError("calibration search did not finish\n" + log[-3000:])
    return results
