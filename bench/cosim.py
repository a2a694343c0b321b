"""The FSM's gate netlist in Icarus inside ngspice, and its boundary cells on transistors.

The SPICE netlist's cal_fsm holds the port buffers and the core (cal_fsm_core).
The buffers stay transistors, supplied from VOUT; the core runs in Icarus from
build/cal_fsm/cal_fsm_core.v through d_cosim.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CORE_VERILOG = ROOT / "build/cal_fsm/cal_fsm_core.v"
INPUTS = ["CLK", "PGOOD", "CMP"]
OUTPUTS = ["TAP1", "TAP0", "LOCK", "BYP2", "BYP1", "BYP0", "RST", "SMPA", "SMPB", "MARGIN", "CMPCLK"]
# the tick clock gate's enable, high from the gate's opening to LOCK
CALIBRATING = "core.tick_gate.GATE"

# the kit buffers' outputs swing from VSS to VOUT; no unknown band, since a clock edge
# through it leaves the kit's flip-flops unknown
INPUT_THRESHOLD = 0.5
INPUT_DELAY = 10e-12
# above every VOUT, so the boundary cells' PMOS are fully off; an unknown shows at 1.0 V
OUTPUT_HIGH = 2.0
OUTPUT_UNKNOWN = 1.0
OUTPUT_EDGE = 0.5e-9

CLOCK_PERIOD = 1e-6
CLOCK_EDGE = 1e-9
EDGE_WINDOW = 3e-9
EDGE_STEP = 0.5e-9


def clock_reference(resolved, name="vclkref", node="clkref"):
    """1 MHz reference from 0 to 1 with 1 ns edges.

    Resolved edges carry 0.5 ns points through their first 3 ns. They are
    breakpoints, so the solver follows the races inside flip-flops on transistors
    at each edge. With the FSM's core in Icarus they only cost time: a plain clock
    gave the same VOUT within 10 uV over 200 us at ff_hot with 15 % less CPU.
    """
    if not resolved:
        return (f"{name} {node} 0 pulse(0 1 {CLOCK_PERIOD / 4:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
                f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:g} {CLOCK_PERIOD:g})")
    points = [(0.0, 0.0)]
    for start, low, high in ((CLOCK_PERIOD / 4, 0.0, 1.0), (3 * CLOCK_PERIOD / 4, 1.0, 0.0)):
        points.append((start, low))
        for time in np.arange(EDGE_STEP, EDGE_WINDOW + EDGE_STEP / 2, EDGE_STEP):
            level = high if time >= CLOCK_EDGE else low + (high - low) * time / CLOCK_EDGE
            points.append((start + time, level))
    points.append((CLOCK_PERIOD, 0.0))
    text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
    return f"{name} {node} 0 pwl({text}) r=0"


def subcircuits(netlist_path):
    """{name: (pins, body lines)} of every subcircuit in a SPICE file."""
    result, name = {}, None
    for line in Path(netlist_path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            result[name] = ([field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            name = None
        elif name is not None and not keyword.startswith("*"):
            result[name][1].append(fields)
    return result


def boundary_cells(netlist_path, nets, supply, prefix):
    """cal_fsm's port buffers and wire loads as instance lines, without its core.

    nets maps the ports of cal_fsm to the bench's nets; the core's side of each
    port becomes {prefix}{PORT}_core, the supply is the given net and VSS is
    ground. Returns the lines and the core's port nets in the core's order.
    """
    cells = subcircuits(netlist_path)
    for name in ("cal_fsm", "cal_fsm_core"):
        if name not in cells:
            raise RuntimeError(f"{netlist_path} has no subcircuit {name}")
    pins, body = cells["cal_fsm"]
    missing = [pin for pin in pins if pin not in nets and pin not in ("VOUT", "VSS")]
    if missing:
        raise RuntimeError(f"no bench net for cal_fsm pins {missing}")

    def net(node):
        if node == "VSS":
            return "0"
        if node == "VOUT":
            return supply
        return nets.get(node, f"{prefix}{node}")

    lines, core = [], None
    for fields in body:
        if fields[-1] == "cal_fsm_core":
            core = [net(node) for node in fields[1:-1]]
            continue
        # subcircuit instances end in their cell, the wire-load capacitors in their value
        last = len(fields) - 1 if fields[0][0] in "xX" else 3
        name = fields[0] + "_" + prefix.strip("_")
        lines.append(" ".join([name, *map(net, fields[1:last]), *fields[last:]]))
    if core is None:
        raise RuntimeError("cal_fsm does not instantiate cal_fsm_core")
    core_pins = cells["cal_fsm_core"][0]
    if core_pins != pins:
        raise RuntimeError("cal_fsm_core's pins differ from cal_fsm's")
    return lines, dict(zip(core_pins, core))


def core_cell_count(netlist_path):
    """Kit cells of cal_fsm_core in the SPICE netlist, by type."""
    counts = {}
    for fields in subcircuits(netlist_path)["cal_fsm_core"][1]:
        if fields[0][0] in "xX":
            counts[fields[-1]] = counts.get(fields[-1], 0) + 1
    return counts


def verilog_cell_count(path):
    counts = {}
    for match in re.finditer(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", Path(path).read_text(), re.M):
        counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


def wrapper():
    """Top module for d_cosim: one input vector and one output vector, MSB first."""
    return "\n".join([
        "`timescale 1ns / 1ps",
        f"module cal_fsm_cosim(input [{len(INPUTS) - 1}:0] fsm_in, output [{len(OUTPUTS)}:0] fsm_out);",
        "  cal_fsm_core core (",
        "      " + ",\n      ".join(_vector_ports()),
        "  );",
        f"  assign fsm_out[0] = {CALIBRATING};",
        "endmodule",
        "",
    ])


def _vector_ports():
    """Connections of the core's ports, whose buses Yosys writes as TAP[1:0] and BYP[2:0]."""
    width = len(OUTPUTS) + 1
    inputs = {name: f"fsm_in[{len(INPUTS) - 1 - index}]" for index, name in enumerate(INPUTS)}
    outputs = {name: f"fsm_out[{width - 1 - index}]" for index, name in enumerate(OUTPUTS)}
    connections = [f".{name}({bit})" for name, bit in inputs.items()]
    buses = {}
    for name, bit in outputs.items():
        match = re.fullmatch(r"(TAP|BYP)(\d)", name)
        if match:
            buses.setdefault(match.group(1), {})[int(match.group(2))] = bit
        else:
            connections.append(f".{name}({bit})")
    for bus, bits in buses.items():
        ordered = ", ".join(bits[index] for index in sorted(bits, reverse=True))
        connections.append(f".{bus}({{{ordered}}})")
    return connections


def ivlng_library():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    library = Path(ngspice).resolve().parent.parent / "lib/ngspice/ivlng.so"
    if not library.is_file():
        raise RuntimeError(f"ngspice's Icarus library {library} is missing, so d_cosim cannot run the FSM")
    return library


def compile_image(workdir, netlist_path, core_verilog=CORE_VERILOG):
    """Compile the wrapper and the core's gate netlist with the kit's functional models.

    The core's cells must be those of the SPICE netlist's cal_fsm_core, so a stale
    build is refused. Returns the image's path.
    """
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on PATH, so the FSM cannot be co-simulated")
    ivlng_library()
    core_verilog = Path(core_verilog)
    if not core_verilog.is_file():
        raise RuntimeError(f"{core_verilog} is missing; run make fsm")
    if verilog_cell_count(core_verilog) != core_cell_count(netlist_path):
        raise RuntimeError(f"{core_verilog} and the SPICE netlist's cal_fsm_core hold different cells")
    workdir = Path(workdir)
    top = workdir / "cal_fsm_cosim.v"
    top.write_text(wrapper())
    image = workdir / "cal_fsm_cosim.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
               "-s", "cal_fsm_cosim", "-o", str(image), str(top), str(core_verilog),
               str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError("iverilog could not compile the co-simulated FSM\n" + result.stderr[-2000:])
    return image


def bridge_lines(image, core_nets, state_net, prefix="fsm_"):
    """adc bridges into Icarus, the d_cosim instance, and dac bridges back.

    Returns the lines and the names of the digital output nodes, in OUTPUTS
    order, for the unknown check.
    """
    digital_in = [f"{prefix}d_{name.lower()}" for name in INPUTS]
    digital_out = [f"{prefix}d_{name.lower()}" for name in OUTPUTS]
    digital_state = f"{prefix}d_calibrating"
    analog_in = [core_nets[name] for name in INPUTS]
    analog_out = [core_nets[name] for name in OUTPUTS]
    lines = [
        f"a{prefix}in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {prefix}in_bridge",
        f".model {prefix}in_bridge adc_bridge in_low={INPUT_THRESHOLD} in_high={INPUT_THRESHOLD}"
        f" rise_delay={INPUT_DELAY:g} fall_delay={INPUT_DELAY:g}",
        f"a{prefix}core [{' '.join(digital_in)}] [{' '.join(digital_out + [digital_state])}] {prefix}core",
        f'.model {prefix}core d_cosim simulation="ivlng" sim_args=["{image}"]',
        f"a{prefix}out [{' '.join(digital_out)}] [{' '.join(analog_out)}] {prefix}out_bridge",
        f".model {prefix}out_bridge dac_bridge out_low=0 out_high={OUTPUT_HIGH:g}"
        f" out_undef={OUTPUT_UNKNOWN:g} t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
        f"a{prefix}state [{digital_state}] [{state_net}] {prefix}state_bridge",
        f".model {prefix}state_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5"
        f" t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
    ]
    return lines, digital_in, digital_out
