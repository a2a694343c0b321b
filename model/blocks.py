"""Block simulations at one corner for the pump model's fit."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
BOLTZMANN_OVER_Q = 8.617333262e-5

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|not available",
                        re.IGNORECASE | re.MULTILINE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# pump diode, 10 um of the pump's device
DIODE = ("sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58")
VSB_STOP = 10.5
VSB_STEP = 0.5
FORWARD_START = 0.05
FORWARD_STOP = 0.25
FORWARD_STEP = 0.01
REVERSE = 0.2

# clamp sweep; under ngbehavior=hs most dc points fall back to gmin stepping (about 45 ms each),
# so the grid is coarse and the crossings are interpolated in log current
CLAMP_START = 1.0
CLAMP_STOP = 2.2
CLAMP_STEP = 0.01

# comparator bisection, 0.1 mV wide at the end; a search pinned at its edge is repeated wider
OFFSET_SEARCHES = ((6.4e-3, 7), (102.4e-3, 11))
CLOCK_EDGE = 20e-9
DECISION_DELAY = 850e-9

# detector supply through 10 kohm, as bench/pgood.sp: 0.2 V/ms up to 1.5 V, 1 ms hold, up to the
# larger of 1.6 V and the corner's vout, down to 0.6 V
RAMP = """.param rate=0.2k vpeak={max(1.6, vout)} vidle=1.5 hold=1m
.param t1={vidle/rate} t2={t1+hold} t3={t2+(vpeak-vidle)/rate} t4={t3+(vpeak-0.6)/rate}
vsrc src 0 pwl(0 0 {t1} {vidle} {t2} {vidle} {t3} {vpeak} {t4} 0.6)
"""


def ngspice(deck, workdir, name):
    """Run a deck in batch mode and return its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR_LINE.search(log):
        tail = "\n".join(log.splitlines()[-30:])
        raise RuntimeError(f"ngspice failed on {name}.sp (exit {result.returncode}):\n{tail}")
    return log


def figures(log, names, name):
    """Named figures printed by a deck, each required and finite."""
    found = dict(FIGURE_LINE.findall(log))
    values = {}
    for key in names:
        try:
            values[key] = float(found[key])
        except (KeyError, ValueError):
            values[key] = float("nan")
        if not np.isfinite(values[key]):
            tail = "\n".join(log.splitlines()[-30:])
            raise RuntimeError(f"{name}: no figure {key}:\n{tail}")
    return values


def table(path, columns, name):
    """Columns written by wrdata with vector names."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{name}: unreadable data in {path}")
    return data


def head(title, header, netlist, seed=None):
    """Title, models, cells and, for a seed, mismatch."""
    lines = [title]
    # ngspice keeps the first .option seed it reads, so a seed goes ahead of the header's own
    if seed is not None:
        lines.append(f".option seed={seed}")
    # ngspice runs in the work folder, so relative paths are resolved here
    lines += [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    if seed is not None:
        lines.append(".param MC_MM_SWITCH=1")
    return "\n".join(lines) + "\n"


def kit_cell(cell, netlist):
    """A kit cell's subcircuit, unless the netlist holds it already."""
    if re.search(rf"^\.subckt\s+{cell}\s", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE):
        return ""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends.*?$", KIT_CELLS.read_text(),
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise RuntimeError(f"{cell} is not in {KIT_CELLS}")
    return found.group(0) + "\n"


def diode(header, netlist, workdir):
    """Saturation current and slope factor of the pump diode against source-bulk voltage."""
    name = "block_diode"
    deck = head("pump diode against source-bulk voltage", header, netlist) + f"""
* both devices have their source at vsb; vgs = 0 in reverse, gate on drain forward
vsb s 0 0
vreverse reverse s {REVERSE}
xreverse reverse s s 0 {DIODE}
vforward forward s {FORWARD_START}
xforward forward forward s 0 {DIODE}
bthermal thermal 0 v={BOLTZMANN_OVER_Q}*(temper+273.15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(s) v(thermal) i(vforward) i(vreverse)
dc vforward {FORWARD_START} {FORWARD_STOP} {FORWARD_STEP} vsb 0 {VSB_STOP} {VSB_STEP}
let forward_a = -i(vforward)
let reverse_a = -i(vreverse)
wrdata {name}.txt v(s) forward_a reverse_a v(thermal)
.endc
.end
"""
    ngspice(deck, workdir, name)
    data = table(Path(workdir) / f"{name}.txt", 5, name)
    bias, vsb, forward, reverse, thermal = data.T

    points = int(round((FORWARD_STOP - FORWARD_START) / FORWARD_STEP)) + 1
    steps = int(round(VSB_STOP / VSB_STEP)) + 1
    if len(bias) != points * steps:
        raise RuntimeError(f"{name}: {len(bias)} points, {points * steps} expected")
    ut = float(thermal[0])
    if not 0.02 < ut < 0.035:
        raise RuntimeError(f"{name}: thermal voltage {ut} V")

    # the inner sweep is the forward bias, one block of rows per vsb
    bias = bias.reshape(steps, points)
    vsb = vsb.reshape(steps, points)
    forward = forward.reshape(steps, points)
    reverse = reverse.reshape(steps, points)
    isat = reverse[:, 0]
    if np.any(isat <= 0) or np.any(forward <= 0):
        raise RuntimeError(f"{name}: diode current of the wrong sign")

    # slope factor from ln(I/Isat + 1) = V / (n UT), fitted through the origin
    x = bias / ut
    y = np.log(forward / isat[:, None] + 1)
    slope = np.sum(x * y, axis=1) / np.sum(x * x, axis=1)
    return {"vsb": [float(v) for v in vsb[:, 0]],
            "isat_a_per_um": [float(i) for i in isat / 10],
            "n": [float(s) for s in 1 / slope],
            "ut_v": ut}


def crossing(v, current, level, name):
    """VOUT where the current first reaches a level, interpolated in log current."""
    above = np.nonzero(current >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise RuntimeError(f"{name}: the current does not cross {level:g} A in the sweep")
    k = above[0]
    low, high = current[k - 1], current[k]
    if low > 0:
        share = np.log(level / low) / np.log(high / low)
    else:
        share = (level - low) / (high - low)
    return float(v[k - 1] + share * (v[k] - v[k - 1]))


def clamp_iv(header, netlist, workdir):
    """DC current of the clamp against VOUT."""
    name = "block_clamp_iv"
    deck = head("clamp current against VOUT", header, netlist) + f"""
vsrc src 0 0
rsrc src vpin 100
vsense vpin vclamp 0
xdut vclamp 0 clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vclamp) i(vsense)
dc vsrc {CLAMP_START} {CLAMP_STOP} {CLAMP_STEP}
let iclamp = i(vsense)
wrdata {name}.txt v(vclamp) iclamp
.endc
.end
"""
    ngspice(deck, workdir, name)
    _, v, current = table(Path(workdir) / f"{name}.txt", 3, name).T
    points = int(round((CLAMP_STOP - CLAMP_START) / CLAMP_STEP)) + 1
    if len(v) != points:
        raise RuntimeError(f"{name}: {len(v)} points, {points} expected")
    return {"v": [float(x) for x in v], "i_a": [float(x) for x in current],
            "v_1u": crossing(v, current, 1e-6, name),
            "v_10u": crossing(v, current, 10e-6, name)}


def offset_search(header, netlist, workdir, vout, seed, span, steps):
    """Bisection of one seed's offset from +-span in a given number of steps."""
    name = f"block_comparator_{seed}"
    edge = CLOCK_EDGE
    read = edge + DECISION_DELAY
    deck = head(f"comparator offset, seed {seed}", header, netlist, seed) + f"""
.param vd=0 vcm={vout / 2}

* at the default reltol and 1 ns steps the decision wanders by about 0.5 mV near the offset
* (ff_hot). reltol = 1e-5 gives the same offsets as 0.1 ns steps, and lets the step grow to 10 ns
* once the latch has decided.
.option reltol=1e-5

* supply with the VOUT load
vsupply supply 0 {vout}
rsupply supply vrail 100
cload vrail 0 20p

* inputs through the hold capacitance
vinp inp_src 0 {{vcm+vd/2}}
rinp inp_src inp 10k
xholdp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vinn inn_src 0 {{vcm-vd/2}}
rinn inn_src inn 10k
xholdn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* the operating point settles the precharge, so the clock can rise early
vclock clock_src 0 pulse(0 {vout} {edge} 5n 5n 1u 4u)
rclock clock_src clk 1k

xdut vrail inp inn clk out 0 comparator
cout out 0 5f

.control
set num_threads=1
save v(out) v(xdut.x) v(xdut.y) v(vrail)
let low = {-span}
let high = {span}
let unresolved = 0
repeat {steps}
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 1n {read + 5e-9} 0 10n
  meas tran decided find v(out) at={read}
  meas tran xnode find v(xdut.x) at={read}
  meas tran ynode find v(xdut.y) at={read}
  meas tran rail find v(vrail) at={read}
  if abs(xnode - ynode) < 0.5 * rail
    let unresolved = unresolved + 1
  end
  if decided > 0.5 * rail
    let high = middle
  else
    let low = middle
  end
  destroy all
end
echo "low_v = $&low"
echo "high_v = $&high"
echo "unresolved = $&unresolved"
.endc
.end
"""
    log = ngspice(deck, workdir, name)
    found = figures(log, ["low_v", "high_v", "unresolved"], name)
    if found["unresolved"] > 0:
        raise RuntimeError(f"{name}: the comparator did not resolve in "
                           f"{found['unresolved']:.0f} of {steps} trials")
    pinned = min(found["low_v"] + span, span - found["high_v"]) < 1e-9
    return (found["low_v"] + found["high_v"]) / 2, pinned


def comparator_offset(header, netlist, workdir, vout, seeds=range(1, 21)):
    """Input-referred offset of the comparator with mismatch, one figure a seed."""
    offsets = []
    for seed in seeds:
        for span, steps in OFFSET_SEARCHES:
            offset, pinned = offset_search(header, netlist, workdir, vout, seed, span, steps)
            if not pinned:
                break
        else:
            raise RuntimeError(f"comparator offset of seed {seed} beyond {1e3 * span:.1f} mV")
        offsets.append(1e3 * offset)
    if len(offsets) > 1 and np.ptp(offsets) == 0:
        raise RuntimeError("comparator offset is the same at every seed, so mismatch is off")
    return {"offsets_mv": offsets, "offset_max_mv": max(offsets),
            "offset_min_mv": min(offsets)}


def pgood_run(header, netlist, workdir, seed=None):
    """Rising and falling thresholds of the detector on one ramp."""
    name = "block_pgood_nominal" if seed is None else f"block_pgood_{seed}"
    title = "detector thresholds" + ("" if seed is None else f", seed {seed}")
    deck = head(title, header, netlist, seed) + kit_cell("sky130_fd_sc_hd__inv_1", netlist) + f"""
* supply from zero charge through 10 kohm
{RAMP}rsrc src vout 10k
vsense vout vdut 0
xdut vdut pgood 0 pgood

* flip-flop input as load
xload pgood 0 0 vout vout load sky130_fd_sc_hd__inv_1
bhalf half 0 v=0.5*v(vout)

* the thresholds move by a few mV with any change to the deck, even to the last digit of the
* stop time, so every element and parameter of bench/pgood.sp is kept, this one included
vvin vin 0 {{vdd}}
rvin vin 0 1meg

.tran 2u {{t4}}

.control
set num_threads=1
save v(vout) v(pgood) v(half) i(vsense)
run

* crossings above 0.3 V of supply only, where the logic can first hold a level
meas tran t03 when v(vout)=0.3 rise=1
meas tran tfirst when v(pgood)=v(half) rise=1
meas tran vrise find v(vout) when v(pgood)=v(half) rise=1
meas tran tfall when v(pgood)=v(half) fall=1 td=$&tfirst
meas tran vfall find v(vout) when v(pgood)=v(half) fall=1 td=$&tfirst
if tfirst > t03
  echo "vrise_v = $&vrise"
  echo "vfall_v = $&vfall"
end
.endc
.end
"""
    log = ngspice(deck, workdir, name)
    found = figures(log, ["vrise_v", "vfall_v"], name)
    return found["vrise_v"], found["vfall_v"]


def pgood_thresholds(header, netlist, workdir, seeds=range(1, 21)):
    """Rising and falling thresholds of the detector, nominal and with mismatch."""
    vrise_nominal, vfall_nominal = pgood_run(header, netlist, workdir)
    rises, falls = [], []
    for seed in seeds:
        vrise, vfall = pgood_run(header, netlist, workdir, seed)
        rises.append(vrise)
        falls.append(vfall)
    if len(rises) > 1 and np.ptp(rises) == 0:
        raise RuntimeError("detector threshold is the same at every seed, so mismatch is off")
    return {"vrise_nominal": vrise_nominal, "vfall_nominal": vfall_nominal,
            "vrise": rises, "vfall": falls}


MIM_DECK = """block mim: the pump's flying and reservoir capacitors at the corner
.include {header}
vfly fly 0 dc 0 ac 1
xfly fly 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
vres res 0 dc 0 ac 1
xres res 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.control
set num_threads=1
ac lin 1 1meg 1meg
let flying = mag(i(vfly)) / (2 * pi * 1e6)
let reservoir = mag(i(vres)) / (2 * pi * 1e6)
echo "flying = $&flying"
echo "reservoir = $&reservoir"
.endc
.end
"""


def mim_capacitance(header, workdir):
    """The pump's 70 x 70 um flying and 32 x 32 um reservoir MIM capacitors at the corner, in F."""
    log = ngspice(MIM_DECK.format(header=header), workdir, "block_mim")
    return figures(log, ["flying", "reservoir"], "block_mim")
