#!/usr/bin/env python3
"""Run the self-checking cal_fsm bench in Icarus and print its failure count.

Exits non-zero when the bench cannot be compiled or does not finish.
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


def run(settle_clocks=None, tables=None):
    """Return (failures, log) of one bench run."""
    sources = [ROOT / "rtl/tb_cal_fsm.sv", ROOT / "rtl/cal_fsm.sv",
               CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    with tempfile.TemporaryDirectory(prefix="tb_cal_fsm_") as workdir:
        image = Path(workdir) / "tb.vvp"
        command = ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                   "-s", "tb_cal_fsm", "-o", str(image)]
        if settle_clocks is not None:
            command.append(f"-Ptb_cal_fsm.SETTLE_CLOCKS={settle_clocks}")
        result = subprocess.run(command + [str(source) for source in sources],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError("iverilog failed\n" + result.stderr[-3000:])
        simulate = ["vvp", "-n", str(image)]
        if tables is not None:
            # the bench reads numbers only, so the table's comment lines stay here
            rows = [line for table in tables for line in Path(table).read_text().splitlines()
                    if line.strip() and not line.startswith("#")]
            cases = Path(workdir) / "tables.txt"
            cases.write_text("\n".join(rows) + "\n")
            simulate.append(f"+tables={cases}")
        result = subprocess.run(simulate, capture_output=True, text=True)
    match = re.search(r"^failures = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or match is None:
        raise RuntimeError("bench did not finish\n" + result.stdout[-3000:] + result.stderr[-3000:])
    return int(match.group(1)), result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--settle-clocks", type=int)
    parser.add_argument("--tables", type=Path, nargs="+",
                        help="cases files, one case a line: VOUT at 7, 9, 11 and 13 stages, the best TAP, VIN and load")
    parser.add_argument("--verbose", action="store_true")
    args = parser.parse_args()
    try:
        failures, log = run(args.settle_clocks, args.tables)
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        sys.stderr.write(f"tb_cal_fsm: {error}\n")
        return 1
    if args.verbose or failures:
        sys.stderr.write(log)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
