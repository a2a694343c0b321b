#!/usr/bin/env python3
"""Synthesise cal_fsm into sky130_fd_sc_hd and write it as a SPICE subcircuit.

Yosys runs rtl/cal_fsm.tcl. The gate netlist (JSON) becomes
build/cal_fsm/cal_fsm.spice, a self-contained file with the kit cells'
subcircuits copied from the kit's SPICE library: cal_fsm holds the port
buffers and the core, cal_fsm_core, which the whole-circuit benches run in
Icarus from build/cal_fsm/cal_fsm_core.v.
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
    """Run Yosys. Returns the core module and the module with its port buffers."""
    env = dict(os.environ, FSM_OUT=str(out), PDK_ROOT=str(KIT.parent))
    if settle_clocks is not None:
        env["FSM_SETTLE_CLOCKS"] = str(settle_clocks)
    command = ["yosys", "-q", "-l", str(out / "yosys.log"), "-c", str(ROOT / "rtl/cal_fsm.tcl")]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit("yosys failed, see " + str(out / "yosys.log"))
    core = json.loads((out / "cal_fsm_core.json").read_text())["modules"]["cal_fsm_core"]
    full = json.loads((out / "cal_fsm.json").read_text())["modules"]["cal_fsm"]
    return core, full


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


def cell_lines(module, cells, instance_name, names, driven, spare):
    """SPICE instance lines of a module's kit cells, with the nets that they drive."""
    lines, used = [], {}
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
                spare.append(pin)
                nodes.append(f"open{len(spare)}")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                raise SystemExit(f"cell {label} pin {pin} is tied to constant {bit}")
            nodes.append(names[bit])
            if cell["port_directions"].get(pin) == "output":
                driven.add(names[bit])
        lines.append(f"{instance_name(label, kind, index)} " + " ".join(nodes) + f" {kind}")
    return lines, used


def wire_loads(driven, prefix):
    lines = ["* wire load estimate"]
    for index, node in enumerate(sorted(driven), start=1):
        lines.append(f"c{prefix}{index} {node} VSS {WIRE_LOAD_FF:g}f")
    return lines


def port_buffers(full, core):
    """The port buffers that Yosys' iopadmap added, and names for the core's side of each.

    Returns the module of the buffers alone, a map of bit to net name and a map
    of buffer to port. The core's side of a port is named PORT_core.
    """
    port_bits = {}
    for port, info in full["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            port_bits[bit] = port if len(bits) == 1 else f"{port}{index}"
    buffers = {label: cell for label, cell in full["cells"].items() if label not in core["cells"]}
    names = dict(port_bits)
    ports = {}
    for label, cell in buffers.items():
        if not label.startswith("$iopadmap$"):
            raise SystemExit(f"cell {label} of the buffered netlist is not in the core")
        outer, inner = (cell["connections"]["A"][0], cell["connections"]["X"][0]) \
            if cell["port_directions"]["A"] == "input" and cell["connections"]["A"][0] in port_bits \
            else (cell["connections"]["X"][0], cell["connections"]["A"][0])
        if outer not in port_bits:
            raise SystemExit(f"port buffer {label} reaches no port")
        names[inner] = f"{port_bits[outer]}_core"
        ports[label] = port_bits[outer]
    if sorted(port_bits.values()) != sorted(n for n in names.values() if not n.endswith("_core")) \
            or len(buffers) != len(port_bits):
        raise SystemExit("not every port has exactly one buffer")
    return {"cells": buffers}, names, ports


def write_spice(core, full, out, settle_clocks):
    cells = kit_subcircuits()
    names = node_names(core)
    if sorted(set(names[bit] for port in core["ports"].values() for bit in port["bits"])) \
            != sorted(set(PORTS) - {"VOUT", "VSS"}):
        raise SystemExit("synthesised ports do not match the subcircuit's ports")

    spare = []
    core_driven = set()
    core_lines, used = cell_lines(core, cells, lambda label, kind, index:
                                  f"x{kind.replace('sky130_fd_sc_hd__', '')}_{index}",
                                  names, core_driven, spare)
    buffers, buffer_names, buffer_ports = port_buffers(full, core)
    buffer_driven = set()
    buffer_lines, buffer_used = cell_lines(buffers, cells, lambda label, kind, index:
                                           f"xport_{buffer_ports[label]}",
                                           buffer_names, buffer_driven, spare)
    for kind, count in buffer_used.items():
        used[kind] = used.get(kind, 0) + count

    generator = Path(__file__).resolve().relative_to(ROOT)
    option = "" if settle_clocks is None else f" with SETTLE_CLOCKS = {settle_clocks}"
    flops = sum(count for kind, count in used.items() if "__df" in kind)
    core_ports = [port if port in ("VOUT", "VSS") else f"{port}_core" for port in PORTS]
    lines = [
        f"* cal_fsm, generated by {generator} from rtl/cal_fsm.sv{option} through Yosys. Do not edit.",
        f"* {sum(used.values())} cells, {flops} flip-flops. The kit cells below are copied from the",
        "* kit's SPICE library with junction areas added, since the kit gives none.",
        ".subckt cal_fsm " + " ".join(PORTS),
        *buffer_lines,
        "xcore " + " ".join(core_ports) + " cal_fsm_core",
        *wire_loads(buffer_driven, "wport"),
        ".ends cal_fsm",
        "",
        ".subckt cal_fsm_core " + " ".join(PORTS),
        *core_lines,
        *wire_loads(core_driven, "w"),
        ".ends cal_fsm_core",
    ]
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
    core, full = synthesise(args.out.resolve(), args.settle_clocks)
    used = write_spice(core, full, args.out, args.settle_clocks)
    flops = sum(count for kind, count in used.items() if "__df" in kind)
    print(f"cells = {sum(used.values())}")
    print(f"flip_flops = {flops}")


if __name__ == "__main__":
    main()
