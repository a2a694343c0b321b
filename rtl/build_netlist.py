#!/usr/bin/env python3
"""Synthesise cal_fsm into sky130_fd_sc_hd and write it as a SPICE subcircuit.

Yosys runs rtl/cal_fsm.tcl. The gate netlist (JSON) becomes
build/cal_fsm/cal_fsm.spice, a self-contained file with the kit cells'
subcircuits copied from the kit's SPICE library.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELL_SPICE = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PORTS = ["CLK", "PGOOD", "CMP", "TAP0", "TAP1", "LOCK", "BYP0", "BYP1", "BYP2",
         "RST", "SMPA", "SMPB", "MARGIN", "CMPCLK", "VOUT", "VSS"]
SUPPLIES = {"VPWR": "VOUT", "VPB": "VOUT", "VGND": "VSS", "VNB": "VSS"}
WIRE_LOAD_FF = 2.0
JUNCTION_EXTENSION_UM = 0.29


def synthesise(out, settle_clocks):
    env = dict(os.environ, FSM_OUT=str(out), PDK_ROOT=str(KIT.parent))
    if settle_clocks is not None:
        env["FSM_SETTLE_CLOCKS"] = str(settle_clocks)
    command = ["yosys", "-q", "-l", str(out / "yosys.log"), "-c", str(ROOT / "rtl/cal_fsm.tcl")]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit("yosys failed, see " + str(out / "yosys.log"))
    return json.loads((out / "cal_fsm.json").read_text())["modules"]["cal_fsm"]


def kit_subcircuits():
    """Map of cell name to (pin list, subcircuit text) from the kit's SPICE library."""
    cells = {}
    name = None
    lines = []
    for line in CELL_SPICE.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            name, pins, lines = fields[1], fields[2:], [line]
        elif name is not None:
            lines.append(line)
            if line.lower().startswith(".ends"):
                cells[name] = (pins, lines)
                name = None
    return cells


def with_junctions(line):
    """Add junction areas to a kit MOS line, which carries none."""
    fields = line.split()
    if not (fields and fields[0][0] in "Xx" and "fet" in line):
        return line
    width = re.search(r"\bw=([0-9.e+-]+)u\b", line)
    if width is None or re.search(r"\b(ad|as)=", line):
        return line
    # the kit writes w=640000u, which is 0.64 um under the models' scale of 1u
    w_um = float(width.group(1)) * 1e-6
    area = w_um * JUNCTION_EXTENSION_UM
    perimeter = 2 * (w_um + JUNCTION_EXTENSION_UM)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def node_names(module):
    """Name every bit: ports by their subcircuit name, the rest from Yosys' net names."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}{index}"
    hidden = {}
    for net, info in module["netnames"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            label = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
            label = f"{label}_{index}" if len(info["bits"]) > 1 else label
            if info.get("hide_name"):
                hidden.setdefault(bit, f"n{bit}")
            else:
                names[bit] = label
    for bit, label in hidden.items():
        names.setdefault(bit, label)
    return names


def write_spice(module, out, settle_clocks):
    cells = kit_subcircuits()
    names = node_names(module)
    if sorted(set(names[bit] for port in module["ports"].values() for bit in port["bits"])) \
            != sorted(set(PORTS) - {"VOUT", "VSS"}):
        raise SystemExit("synthesised ports do not match the subcircuit's ports")

    instances = []
    used = {}
    driven = set()
    spare = 0
    for index, (label, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in cells:
            raise SystemExit(f"cell {label} is {kind}, which is not a kit cell")
        pins, _ = cells[kind]
        used[kind] = used.get(kind, 0) + 1
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin, [])
            if not bits:
                spare += 1
                nodes.append(f"open{spare}")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                raise SystemExit(f"cell {label} pin {pin} is tied to constant {bit}")
            nodes.append(names[bit])
            if cell["port_directions"].get(pin) == "output":
                driven.add(names[bit])
        short = kind.replace("sky130_fd_sc_hd__", "")
        instances.append(f"x{short}_{index} " + " ".join(nodes) + f" {kind}")

    generator = Path(__file__).resolve().relative_to(ROOT)
    option = "" if settle_clocks is None else f" with SETTLE_CLOCKS = {settle_clocks}"
    flops = sum(count for kind, count in used.items() if "__df" in kind)
    lines = [
        f"* cal_fsm, generated by {generator} from rtl/cal_fsm.sv{option} through Yosys. Do not edit.",
        f"* {sum(used.values())} cells, {flops} flip-flops. The kit cells below are copied from the",
        "* kit's SPICE library with junction areas added, since the kit gives none.",
        ".subckt cal_fsm " + " ".join(PORTS),
    ]
    lines += instances
    lines.append("* wire load estimate")
    for index, node in enumerate(sorted(driven), start=1):
        lines.append(f"cw{index} {node} VSS {WIRE_LOAD_FF:g}f")
    lines.append(".ends cal_fsm")
    for kind in sorted(used):
        lines.append("")
        lines += [with_junctions(line) for line in cells[kind][1]]
    (out / "cal_fsm.spice").write_text("\n".join(lines) + "\n")
    return used


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build/cal_fsm")
    parser.add_argument("--settle-clocks", type=int,
                        help="override SETTLE_CLOCKS, for short transistor-level checks")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    module = synthesise(args.out.resolve(), args.settle_clocks)
    used = write_spice(module, args.out, args.settle_clocks)
    flops = sum(count for kind, count in used.items() if "__df" in kind)
    print(f"cells = {sum(used.values())}")
    print(f"flip_flops = {flops}")


if __name__ == "__main__":
    main()
