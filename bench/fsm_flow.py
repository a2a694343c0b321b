#!/usr/bin/env python3
"""Place and route cal_fsm through the OpenROAD flow and check the result.

Prints the worst setup and hold slack over the flow's slow and fast corners, the
detailed-routing violations and the equivalence failures between the routed
netlist and build/cal_fsm/cal_fsm.v. Exits non-zero when the flow fails or a
report that it reads is missing or cannot be parsed.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

# the final report rounds to 10 ps and the corner report to 1 ps
AGREEMENT_NS = 0.006


class CheckError(Exception):
    pass


def run_flow(work):
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run([str(ROOT / "flow/run.sh"), str(work / "flow")],
                                cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace")[-3000:]
        raise CheckError(f"the flow failed (exit {result.returncode}), see {log}\n{tail}")


def read(path):
    if not path.is_file():
        raise CheckError(f"missing {path}")
    return path.read_text(errors="replace")


def section(text, title, path):
    """Body of a section of ORFS' final report, between its title and the next rule."""
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", text, re.M | re.S)
    if match is None:
        raise CheckError(f"no section '{title}' in {path}")
    return match.group(1)


def corner_slacks(path):
    """{(corner, check): worst slack over the path groups} from the corner report."""
    text = read(path)
    slacks = {}
    for block in re.split(r"^corner ", text, flags=re.M)[1:]:
        heading, _, body = block.partition("\n")
        corner, check = heading.split()
        values = []
        for line in body.splitlines():
            if not line.strip() or line.startswith(("Group", "---")):
                continue
            match = re.fullmatch(r"\S.*?\s+(-?\d+\.\d+)\s*", line)
            if match is None:
                raise CheckError(f"cannot read '{line}' in {path}")
            values.append(float(match.group(1)))
        if not values:
            raise CheckError(f"no path group in {path} for {corner} {check}")
        slacks[corner, check] = min(values)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise CheckError(f"no {check} slack at the {corner} corner in {path}")
    return slacks


def final_slacks(path):
    """Worst setup and hold slack over every corner, as ORFS' final report gives them."""
    text = read(path)
    worst = section(text, "report_worst_slack", path)
    match = re.search(r"^worst slack max (-?\d+\.\d+)", worst, re.M)
    if match is None:
        raise CheckError(f"no worst setup slack in {path}")
    setup = float(match.group(1))
    hold_paths = section(text, "report_checks -path_delay min", path)
    values = [float(value) for value in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \(", hold_paths, re.M)]
    if not values:
        raise CheckError(f"no hold path in {path}")
    return setup, min(values)


def check_derates(path):
    text = read(path)
    for side, factor in DERATE.items():
        match = re.search(rf"^set_timing_derate -{side} (\d+\.\d+)\s*$", text, re.M)
        if match is None:
            raise CheckError(f"no {side} derate in {path}")
        value = float(match.group(1))
        if (side == "early" and value > factor) or (side == "late" and value < factor):
            raise CheckError(f"{side} derate {value} in {path} is weaker than {factor}")


def route_violations(reports, logs):
    report = reports / "5_route_drc.rpt"
    count = len(re.findall(r"^\s*violation type:", read(report), re.M))
    totals = re.findall(r"Number of violations = (\d+)", read(logs / "5_2_route.log"))
    if not totals:
        raise CheckError(f"no violation count in {logs / '5_2_route.log'}")
    if int(totals[-1]) != count:
        raise CheckError(f"{report} lists {count} violations and the router's log {totals[-1]}")
    return count


def liberty_cells(names):
    """{cell: (pins as (name, direction), sequential)} for the named kit cells."""
    text = read(LIBERTY)
    starts = [(match.start(), match.group(1)) for match in re.finditer(r'^\s*cell \("([^"]+)"\)', text, re.M)]
    cells = {}
    for index, (start, name) in enumerate(starts):
        if name not in names:
            continue
        end = starts[index + 1][0] if index + 1 < len(starts) else len(text)
        body = text[start:end]
        pins = []
        pin_starts = list(re.finditer(r'^\s*pin \("([^"]+)"\)', body, re.M))
        for number, pin in enumerate(pin_starts):
            stop = pin_starts[number + 1].start() if number + 1 < len(pin_starts) else len(body)
            direction = re.search(r'direction\s*:\s*"(\w+)"', body[pin.end():stop])
            if direction is None:
                raise CheckError(f"pin {pin.group(1)} of {name} has no direction in {LIBERTY}")
            # state variables of a statetable are internal pins
            if direction.group(1) != "internal":
                pins.append((pin.group(1), direction.group(1)))
        sequential = re.search(r"^\s*(ff|latch|statetable) \(|clock_gating_integrated_cell",
                               body, re.M) is not None
        cells[name] = (pins, sequential)
    missing = set(names) - set(cells)
    if missing:
        raise CheckError(f"cells not in {LIBERTY}: {', '.join(sorted(missing))}")
    return cells


def instances(netlist):
    """{instance: cell} of a flat gate netlist."""
    found = {}
    for cell, name in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(", read(netlist), re.M):
        found[name.lstrip("\\")] = cell
    if not found:
        raise CheckError(f"no kit cell in {netlist}")
    return found


def output_bits(netlist):
    bits = 0
    for width, _ in re.findall(r"^\s*output\s+(\[\d+:\d+\])?\s*(\w+)\s*;", read(netlist), re.M):
        high, low = (map(int, width[1:-1].split(":")) if width else (0, 0))
        bits += abs(high - low) + 1
    return bits


def family(cell):
    return re.sub(r"_\d+$", "", cell)


def equivalence(gold, gate, work):
    """Failures of a combinational check with every flip-flop and clock gate as a cut point.

    Registers and clock gates are matched by instance name and cell function, so the
    clock tree, hold buffers and resized gates between them are all compared.
    """
    work.mkdir(parents=True, exist_ok=True)
    gold_cells, gate_cells = instances(gold), instances(gate)
    cells = liberty_cells(set(gold_cells.values()) | set(gate_cells.values()))
    stateful = {name for name, (_, sequential) in cells.items() if sequential}

    gold_state = {name: family(cell) for name, cell in gold_cells.items() if cell in stateful}
    gate_state = {name: family(cell) for name, cell in gate_cells.items() if cell in stateful}
    unmatched = sorted(set(gold_state) ^ set(gate_state))
    unmatched += sorted(name for name in set(gold_state) & set(gate_state)
                        if gold_state[name] != gate_state[name])
    if unmatched:
        print(f"fsm_flow: registers or clock gates that do not match: {' '.join(unmatched)}",
              file=sys.stderr)
        return len(unmatched)

    # sequential cells are left as black boxes, the rest take their Liberty function
    stubs = []
    for name in sorted(stateful):
        pins, _ = cells[name]
        stubs.append("(* blackbox *)")
        stubs.append(f"module {name} (" + ", ".join(pin for pin, _ in pins) + ");")
        stubs += [f"  {direction} {pin};" for pin, direction in pins]
        stubs.append("endmodule")
    (work / "sequential_cells.v").write_text("\n".join(stubs) + "\n")

    cuts = " ".join(f"{module}/t:{name}" for module in ("gold", "gate") for name in sorted(stateful))
    script = f"""
read_verilog {work / 'sequential_cells.v'}
read_liberty -nooverwrite -ignore_miss_func {LIBERTY}
read_verilog {gold}
rename cal_fsm gold
read_verilog {gate}
rename cal_fsm gate
hierarchy -check
flatten gold gate
expose -evert {cuts}
rename -hide gold/w:* gold/x:* %d
rename -hide gate/w:* gate/x:* %d
opt_clean gold gate
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_status
"""
    (work / "equivalence.ys").write_text(script)
    log = work / "equivalence.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(work / "equivalence.ys")],
                            cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"yosys failed, see {log}\n{result.stderr[-2000:]}")
    match = re.search(r"Found (\d+) \$equiv cells in equiv:\s*\n\s*Of those cells (\d+) are proven "
                      r"and (\d+) are unproven", read(log))
    if match is None:
        raise CheckError(f"no equivalence status in {log}")
    total, proven, unproven = map(int, match.groups())

    # one comparison for each output bit and each input pin of a register or clock gate
    expected = output_bits(gold) + sum(
        sum(1 for _, direction in cells[gold_cells[name]][0] if direction == "input")
        for name in gold_state)
    if total != expected or proven + unproven != total:
        raise CheckError(f"{log} compares {total} signals where {expected} were expected")
    return unproven


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if args.work is None:
        parser.error("give --work or set SIGNOFF_DIR")
    work = args.work.resolve()
    netlist = ROOT / "build/cal_fsm/cal_fsm.v"

    try:
        if not netlist.is_file():
            raise CheckError(f"missing {netlist}: run make fsm first")
        work.mkdir(parents=True, exist_ok=True)
        shutil.rmtree(work / "flow", ignore_errors=True)
        run_flow(work)

        base = Path("sky130hd/cal_fsm/base")
        reports = work / "flow/reports" / base
        results = work / "flow/results" / base
        logs = work / "flow/logs" / base

        by_corner = corner_slacks(reports / "6_corner_slack.rpt")
        setup = min(by_corner[corner, "setup"] for corner in CORNERS)
        hold = min(by_corner[corner, "hold"] for corner in CORNERS)
        final_setup, final_hold = final_slacks(reports / "6_finish.rpt")
        if abs(setup - final_setup) > AGREEMENT_NS or abs(hold - final_hold) > AGREEMENT_NS:
            raise CheckError(f"corner report ({setup}, {hold} ns) and final report "
                             f"({final_setup}, {final_hold} ns) disagree")
        check_derates(results / "6_final.sdc")
        violations = route_violations(reports, logs)
        failures = equivalence(netlist, results / "6_final.v", work / "equivalence")
    except (CheckError, OSError) as error:
        print(f"fsm_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {by_corner[corner, 'setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {by_corner[corner, 'hold']:.3f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"equivalence_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
