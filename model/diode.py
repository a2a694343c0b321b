"""The pump diode against source-bulk voltage: Isat, n and zero-bias conductance per um."""
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

# the unclamped 13-stage pump's top node reaches about 9.7 V at 200 mV and 1 uA
SOURCE_BULK = np.arange(0.0, 10.51, 0.5)
WIDTH = 10.0
# the top diodes carry about 10 nA/um on average at 1 uA, so Isat and n are fitted over
# 0.2 V of forward voltage around where the current reaches 1 nA/um. The window starts
# no lower than four UT, where the reverse term of the channel current has died out.
FIT_CURRENT = 1e-9
FIT_SPAN = 0.2
# below about 4 V the zero-bias conductance is the channel's; above it is the simulator's gmin
CONDUCTANCE_FLOOR = 1e-12

DECK = """model diode: nfet_03v3_nvt as a pump diode, forward sweep at each source-bulk voltage
.include {header}
vsweep sweep 0 0
{devices}
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)
.control
set num_threads=1
dc vsweep -0.2 1.5 0.01
wrdata diode.txt v(thermal) {currents}
.endc
.end
"""


def sweep(header, workdir):
    """Forward and reverse current per um against V at each source-bulk voltage."""
    devices, currents = [], []
    area = 0.29 * WIDTH
    perimeter = 2 * WIDTH + 0.58
    for index, vsb in enumerate(SOURCE_BULK):
        devices += [f"vs{index} s{index} 0 {vsb:.3f}",
                    f"e{index} d{index} s{index} sweep 0 1",
                    f"vm{index} d{index} g{index} 0",
                    f"x{index} g{index} g{index} s{index} 0 sky130_fd_pr__nfet_03v3_nvt w={WIDTH} l=0.9 "
                    f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}"]
        currents.append(f"i(vm{index})")
    deck = DECK.format(header=header, devices="\n".join(devices), currents=" ".join(currents))
    path = Path(workdir) / "diode.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    (Path(workdir) / "diode.log").write_text(result.stdout + result.stderr)
    table = Path(workdir) / "diode.txt"
    if result.returncode != 0 or not table.exists():
        raise RuntimeError("diode sweep failed\n" + (result.stdout + result.stderr)[-3000:])
    data = np.loadtxt(table)
    voltage = data[:, 0]
    thermal = data[0, 1]
    per_um = data[:, 3::2] / WIDTH
    if per_um.shape[1] != len(SOURCE_BULK):
        raise RuntimeError("diode sweep: a current column is missing")
    return voltage, thermal, per_um


def parameters(header, workdir):
    """Isat, n and g0 per um at each source-bulk voltage, with UT."""
    voltage, thermal, per_um = sweep(header, workdir)
    isat, slope, conductance = [], [], []
    zero = int(np.argmin(abs(voltage)))
    for column in per_um.T:
        forward = voltage > 0
        if column[forward].max() < FIT_CURRENT:
            raise RuntimeError("the diode never reaches its fit current")
        start = max(float(np.interp(FIT_CURRENT, column[forward], voltage[forward])) - FIT_SPAN / 2,
                    4 * thermal)
        window = (voltage >= start - 1e-9) & (voltage <= start + FIT_SPAN + 1e-9)
        gain, intercept = np.polyfit(voltage[window], np.log(column[window]), 1)
        isat.append(np.exp(intercept))
        slope.append(1 / (gain * thermal))
        conductance.append((column[zero + 1] - column[zero - 1]) / (voltage[zero + 1] - voltage[zero - 1]))
    return {"vsb": SOURCE_BULK, "isat": np.array(isat), "n": np.array(slope),
            "g0": np.array(conductance), "ut": thermal}


def fit(table, phi):
    """Fits in the body term s = sqrt(phi + vsb) - sqrt(phi), as the model takes them.

    ln Isat and ln g0 are quadratic in s, and n falls from its near-threshold value
    at low s towards its subthreshold value: n = n_far + n_near exp(-s / s_n).
    """
    body = np.sqrt(phi + table["vsb"]) - np.sqrt(phi)
    lnisat = np.polyfit(body, np.log(table["isat"]), 2)
    (slope_far, slope_near, decay), _ = curve_fit(
        lambda x, far, near, decay: far + near * np.exp(-x / decay), body, table["n"],
        p0=(1.1, 2.5, 0.3), maxfev=20000)
    channel = table["g0"] > CONDUCTANCE_FLOOR
    if np.count_nonzero(channel) < 4:
        raise RuntimeError("too few points of zero-bias conductance above the floor")
    lngzero = np.polyfit(body[channel], np.log(table["g0"][channel]), 2)
    return {"phi": phi,
            "lnisat0": lnisat[2], "lnisat1": lnisat[1], "lnisat2": lnisat[0],
            "slope0": slope_far, "slope1": slope_near, "slope2": decay,
            "lngzero0": lngzero[2], "lngzero1": lngzero[1], "lngzero2": lngzero[0]}
