"""Operating points of the Verilog-A pump model, many at once.

Every point is its own instance of the model with its own load, so one .op solves a
whole sweep.
"""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PUMP_SOURCE = ROOT / "spice/pump.spice"

POINT = """model point {index}
.temp {temp}
.model pm rigstart_pump {parameters}
npump out 0 sense pm
iload out 0 {load:.9g}
.end
"""

STEP = """source {circuit}
op
echo "point {index} = $&v(out)"
remcirc
"""

def diode_widths():
    """Widths of the 14 pump diodes in um, node 1 to VOUT, from the schematic."""
    widths = {}
    for line in PUMP_SOURCE.read_text().splitlines():
        match = re.match(r"XD(\d+)\s.*\bw=([\d.]+)", line)
        if match:
            widths[int(match.group(1))] = float(match.group(2))
    if sorted(widths) != list(range(1, 15)):
        raise RuntimeError("spice/pump.spice does not hold diodes XD1 to XD14")
    return [widths[k] for k in range(1, 15)]


def operating_points(points, temp, workdir, name, osdi):
    """VOUT of the model at each point.

    A point is a dict of model parameters plus 'load' (A), the current that the
    bench draws from VOUT besides the model's own-current and clamp terms. Each point is its own circuit, solved
    alone, because one stiff point stops a joint operating point of them all.
    """
    if not Path(osdi).exists():
        raise RuntimeError(f"{osdi} is missing")
    widths = diode_widths()
    folder = Path(workdir) / name
    folder.mkdir(exist_ok=True)
    steps = []
    for index, point in enumerate(points):
        parameters = {f"w{k + 1}": width for k, width in enumerate(widths)}
        parameters.update({key: value for key, value in point.items() if key != "load"})
        text = " ".join(f"{key}={value:.9g}" if isinstance(value, float) else f"{key}={value}"
                        for key, value in parameters.items())
        circuit = folder / f"p{index}.cir"
        circuit.write_text(POINT.format(index=index, temp=temp, parameters=text, load=point["load"]))
        steps.append(STEP.format(circuit=circuit.name, index=index))
    driver = folder / "run.sp"
    driver.write_text(f"model operating points\n.control\nset num_threads=1\npre_osdi {Path(osdi).resolve()}\n"
                      + "".join(steps) + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", driver.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    values = {int(index): float(value)
              for index, value in re.findall(r"^point (\d+) = (\S+)$", log, re.M)}
    missing = [index for index in range(len(points)) if index not in values]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"model operating points {name}: no value at {missing[:10]}\n{log[-3000:]}")
    return [values[index] for index in range(len(points))]
