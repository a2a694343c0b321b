#!/usr/bin/env python3
"""PNG of the pump layout, captioned with its area and the extracted wiring capacitance."""
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/pump.gds"
EXTRACTED = ROOT / "build/extracted/pump.spice"
OUTPUT = ROOT / "doc/pump_layout.png"

# drawing order, bottom first
STYLE = [
    ((65, 20), "diff", "#2e8b57"),
    ((65, 44), "tap", "#8fbc8f"),
    ((66, 20), "poly", "#d62728"),
    ((67, 20), "li", "#9467bd"),
    ((68, 20), "met1", "#1f77b4"),
    ((69, 20), "met2", "#ff7f0e"),
    ((70, 20), "met3", "#17becf"),
    ((89, 44), "capm", "#7f7f7f"),
    ((71, 20), "met4", "#bcbd22"),
]


def wiring_capacitance(path):
    """Total extracted capacitance on each net, in fF, from the flat netlist."""
    if not path.is_file():
        raise SystemExit(f"{path}: missing, run 'signoff extract signoff/pump.toml pump' first")
    totals = defaultdict(float)
    for line in path.read_text().splitlines():
        match = re.match(r"C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", line)
        if match:
            first, second, value = match.groups()
            totals[first] += float(value) * 1e15
            totals[second] += float(value) * 1e15
    flying = {net: value for net, value in totals.items() if re.fullmatch(r"n\d+", net)}
    if len(flying) != 13:
        raise SystemExit(f"{path}: found {len(flying)} flying nodes, not 13")
    return flying


def main():
    library = gdstk.read_gds(GDS)
    cell = next(c for c in library.top_level() if c.name == "pump")
    (x0, y0), (x1, y1) = cell.bounding_box()
    area = (x1 - x0) * (y1 - y0) * 1e-6
    flying = wiring_capacitance(EXTRACTED)
    worst = max(flying, key=flying.get)

    shapes = defaultdict(list)
    for polygon in cell.get_polygons():
        shapes[(polygon.layer, polygon.datatype)].append(polygon.points)

    figure, axes = plt.subplots(figsize=(9, 3.6), dpi=110)
    for key, name, colour in STYLE:
        if shapes[key]:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=0.45, label=name))
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"pump: {x1 - x0:.1f} x {y1 - y0:.1f} um = {area:.4f} mm2, "
                   f"wiring on flying nodes {min(flying.values()):.0f} to "
                   f"{flying[worst]:.0f} fF ({worst}), Magic C extraction", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: area {area:.4f} mm2, "
          f"largest flying-node wiring {flying[worst]:.1f} fF on {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
