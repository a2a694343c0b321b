#!/usr/bin/env python3
"""Reset test of cal_fsm in Icarus, on the RTL and on the synthesised netlist.

Prints unknown_outputs (both runs together) and each run's own count. Exits
non-zero when a run cannot be compiled or simulated.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def simulate(design, workdir, label):
    sources = [ROOT / "bench/fsm_reset.sv", design,
               CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    for source in sources:
        if not source.is_file():
            raise RuntimeError(f"{label}: missing {source}")
    image = Path(workdir) / f"{label}.vvp"
    compile_command = ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                       "-s", "fsm_reset", "-o", str(image)] + [str(source) for source in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{label}: iverilog failed\n{result.stderr[-2000:]}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    match = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or match is None:
        raise RuntimeError(f"{label}: simulation did not finish\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/cal_fsm/cal_fsm.v",
                        help="gate netlist written by rtl/build_netlist.py")
    args = parser.parse_args()
    try:
        with tempfile.TemporaryDirectory(prefix="fsm_reset_") as workdir:
            rtl = simulate(ROOT / "rtl/cal_fsm.sv", workdir, "rtl")
            netlist = simulate(args.netlist.resolve(), workdir, "netlist")
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        sys.stderr.write(f"fsm_reset: {error}\n")
        return 1
    print(f"unknown_outputs_rtl = {rtl}")
    print(f"unknown_outputs_netlist = {netlist}")
    print(f"unknown_outputs = {rtl + netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
