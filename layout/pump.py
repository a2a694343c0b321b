#!/usr/bin/env python3
"""gdstk layout of the Dickson pump (spice/pump.spice)."""
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/pump.gds"

GRID = 0.005

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "lvtn": (125, 44), "lvid": (81, 60), "npc": (95, 20),
}
LABELS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}

# diodes and switches, as in the schematic
DIODE_WIDTHS = [4, 6, 9, 14, 20, 30, 45, 65, 90, 100, 100, 100, 100, 100]
DIODE_LENGTH = 0.9
FINGER_MAX = 13.0
SWITCH_WIDTH = 10.0
SWITCH_LENGTH = 0.15
SWITCH_GATES = ["BYP0", "BYP0", "BYP1", "BYP1", "BYP2", "BYP2"]

# capacitors
FLYING = 70.0
RESERVOIR = 32.0
PITCH = 76.0
PLATE_MARGIN = 0.2
TOP_INSET = 0.195
VIA3_PITCH = 2.0
COMB_WIDTH = 1.0
COMB_PITCH = 14.0

# source and drain strips
SD = 0.6

# rows of the device strip, bottom up (um)
PAD_GAP = 1.5
PAD_HEIGHT = 3.0
PAD_WIDTH = 4.0
RISER = 1.0
Y_TAP_LOW = 76.0
Y_VIN = (77.5, 78.5)
Y_SWITCH = 80.0
Y_BYP = {"BYP0": (92.0, 92.6), "BYP1": (93.2, 93.8), "BYP2": (94.4, 95.0)}
Y_HVI = (96.5, 116.5)
Y_TAP_MID = 97.5
Y_DIODE = 100.0
Y_TAP_HIGH = 115.0
TAP_HEIGHT = 0.5
Y_TOP_ROW = 122.0


def snap(value):
    return round(value / GRID) * GRID


class Pump:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("pump")

    def rect(self, layer, x0, y0, x1, y1):
        lay, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=lay, datatype=datatype))

    def label(self, layer, text, x0, y0, x1, y1):
        number = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=number, texttype=5))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=16))

    def array(self, layer, x0, y0, x1, y1, size, space, margin, pitch=None):
        """Cuts of one size in a box, centred, each at least margin inside it."""
        pitch = pitch or size + space
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
        start_x = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        start_y = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(start_x + i * pitch)
                y = snap(start_y + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    # cut stacks between a lower and an upper layer over one box
    def mcon(self, *box, pitch=None):
        self.array("mcon", *box, 0.17, 0.19, 0.06, pitch)

    def via1(self, *box):
        self.array("via", *box, 0.15, 0.17, 0.085)

    def via2(self, *box):
        self.array("via2", *box, 0.2, 0.2, 0.085)

    def via3(self, *box, pitch=None):
        self.array("via3", *box, 0.2, 0.2, 0.09, pitch)

    # substrate tie along a row
    def tap_row(self, x0, x1, y):
        self.rect("tap", x0, y, x1, y + TAP_HEIGHT)
        self.rect("psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_HEIGHT + 0.125)
        middle = y + TAP_HEIGHT / 2
        self.array("licon", x0 + 0.1, middle - 0.085, x1 - 0.1, middle + 0.085,
                   0.17, 0.17, 0.0, pitch=1.0)
        self.rect("li", x0, middle - 0.165, x1, middle + 0.165)
        self.mcon(x0, middle - 0.165, x1, middle + 0.165, pitch=1.0)
        self.rect("met1", x0, middle - 0.3, x1, middle + 0.3)
        return middle - 0.3, middle + 0.3

    def sd_contacts(self, x0, y0, height):
        """Licons up one source or drain strip; returns the span of the cuts."""
        count = int((height - 0.2 - 0.17) / 0.34) + 1
        first = y0 + (height - ((count - 1) * 0.34 + 0.17)) / 2
        left = x0 + (SD - 0.17) / 2
        for index in range(count):
            bottom = snap(first + index * 0.34)
            self.rect("licon", left, bottom, left + 0.17, bottom + 0.17)
        return snap(first), snap(first + (count - 1) * 0.34 + 0.17)

    def diode(self, x_center, width):
        """Diode-connected native device, fingers side by side; returns the rails."""
        fingers = next(n for n in range(math.ceil(width / FINGER_MAX), 64)
                       if abs(width / n / GRID - round(width / n / GRID)) < 1e-6)
        finger = width / fingers
        length = fingers * DIODE_LENGTH + (fingers + 1) * SD
        x0 = snap(x_center - length / 2)
        y0 = Y_DIODE
        top = y0 + finger
        self.rect("diff", x0, y0, x0 + length, top)
        self.rect("nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, top + 0.125)
        for layer in ("lvtn", "lvid"):
            self.rect(layer, x0 - 0.3, y0 - 0.3, x0 + length + 0.3, top + 0.3)

        # gates joined by a poly bar above the channel
        bar = (top + 0.3, top + 0.63)
        for index in range(fingers):
            gate = x0 + SD + index * (SD + DIODE_LENGTH)
            self.rect("poly", gate, y0 - 0.13, gate + DIODE_LENGTH, bar[1])
            middle = gate + DIODE_LENGTH / 2
            self.rect("licon", middle - 0.085, bar[0] + 0.08, middle + 0.085, bar[0] + 0.25)
        self.rect("poly", x0 + SD, bar[0], x0 + length - SD, bar[1])
        self.rect("npc", x0 + SD, bar[0] - 0.02, x0 + length - SD, bar[1] + 0.02)

        # drain strips rise into the gate bar, source strips fall to their own bar
        low_bar = (y0 - 0.8, y0 - 0.45)
        for index in range(fingers + 1):
            left = x0 + index * (SD + DIODE_LENGTH)
            first, last = self.sd_contacts(left, y0, finger)
            if index % 2 == 0:
                self.rect("li", left + 0.155, first - 0.08, left + SD - 0.155, bar[1])
            else:
                self.rect("li", left + 0.155, low_bar[0], left + SD - 0.155, last + 0.08)
        self.rect("li", x0 + 0.155, bar[0], x0 + length - 0.155, bar[1])
        sources = [x0 + i * (SD + DIODE_LENGTH) for i in range(1, fingers + 1, 2)]
        self.rect("li", sources[0] + 0.155, low_bar[0], sources[-1] + SD - 0.155, low_bar[1])
        self.mcon(x0 + 0.155, bar[0], x0 + length - 0.155, bar[1], pitch=0.5)
        self.mcon(sources[0] + 0.155, low_bar[0], sources[-1] + SD - 0.155, low_bar[1], pitch=0.5)
        return (x0, x0 + length, (bar[0] - 0.04, bar[1] + 0.04),
                (low_bar[0] - 0.05, low_bar[1] + 0.05))

    def switch(self, x0):
        """Bypass switch, drain strip on the left; returns drain, source and gate boxes."""
        y0 = Y_SWITCH
        top = y0 + SWITCH_WIDTH
        length = 2 * SD + SWITCH_LENGTH
        self.rect("diff", x0, y0, x0 + length, top)
        self.rect("nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, top + 0.125)
        gate = x0 + SD
        middle = gate + SWITCH_LENGTH / 2
        self.rect("poly", gate, y0 - 0.13, gate + SWITCH_LENGTH, top + 0.4)
        self.rect("poly", middle - 0.165, top + 0.35, middle + 0.165, top + 0.62)
        self.rect("licon", middle - 0.085, top + 0.4, middle + 0.085, top + 0.57)
        self.rect("npc", middle - 0.2, top + 0.3, middle + 0.2, top + 0.67)
        self.rect("li", middle - 0.225, top + 0.26, middle + 0.225, top + 0.71)
        self.rect("mcon", middle - 0.085, top + 0.4, middle + 0.085, top + 0.57)
        self.rect("met1", middle - 0.175, top + 0.31, middle + 0.175, top + 0.66)
        self.rect("via", middle - 0.075, top + 0.41, middle + 0.075, top + 0.56)

        boxes = []
        for left in (x0, x0 + SD + SWITCH_LENGTH):
            first, last = self.sd_contacts(left, y0, SWITCH_WIDTH)
            box = (left + 0.155, first - 0.08, left + SD - 0.155, last + 0.08)
            self.rect("li", *box)
            self.mcon(*box, pitch=0.5)
            boxes.append(box)
        drain, source = boxes
        self.rect("met1", drain[0], drain[1], drain[2], drain[3])
        self.rect("met1", source[0], Y_VIN[0], source[2], source[3])
        return drain, (middle - 0.16, top + 0.31, middle + 0.16, top + 0.66)

    def flying_cap(self, x_center, y0, side, size, plate_name=None):
        """MIM capacitor with its top plate led out to a met3 pad beside it.

        side is +1 when the pad lies above the capacitor and -1 when below.
        Returns the pad box.
        """
        x0 = x_center - size / 2
        y1 = y0 + size
        self.rect("capm", x0, y0, x0 + size, y1)

        # the top plate is reached through a met4 comb: Magic counts met4 over met3
        # as parasitic even where capm screens it, so a full met4 sheet reads 0.4 pF
        inner = (x0 + TOP_INSET, y0 + TOP_INSET, x0 + size - TOP_INSET, y1 - TOP_INSET)
        if side > 0:
            spine = (inner[0], inner[3] - COMB_WIDTH, inner[2], inner[3])
        else:
            spine = (inner[0], inner[1], inner[2], inner[1] + COMB_WIDTH)
        self.rect("met4", *spine)
        teeth = max(2, round(size / COMB_PITCH))
        step = (inner[2] - inner[0] - COMB_WIDTH) / (teeth - 1)
        for index in range(teeth):
            left = snap(inner[0] + index * step)
            self.rect("met4", left, inner[1], left + COMB_WIDTH, inner[3])
            if side > 0:
                self.via3(left, inner[1], left + COMB_WIDTH, spine[1], pitch=VIA3_PITCH)
            else:
                self.via3(left, spine[3], left + COMB_WIDTH, inner[3], pitch=VIA3_PITCH)
        if side > 0:
            pad = (x_center - PAD_WIDTH / 2, y1 + PAD_GAP,
                   x_center + PAD_WIDTH / 2, y1 + PAD_GAP + PAD_HEIGHT)
            self.rect("met4", pad[0], spine[1], pad[2], pad[3])
        else:
            pad = (x_center - PAD_WIDTH / 2, y0 - PAD_GAP - PAD_HEIGHT,
                   x_center + PAD_WIDTH / 2, y0 - PAD_GAP)
            self.rect("met4", pad[0], pad[1], pad[2], spine[3])
        self.rect("met3", *pad)
        self.via3(*pad)
        return pad


def node_x(node):
    """Centre of node k's capacitor and riser; node 0 is VIN and node 14 VOUT."""
    return FLYING / 2 + 5.0 + (node - 1) * PITCH / 2


def build():
    pump = Pump()
    left = node_x(0) - 3.0
    right = node_x(14) + RESERVOIR / 2 + 6.0

    # phase rows, plates joined by equal straps
    strap = 10.0
    for phase, nodes, y0 in (("PHA", range(1, 14, 2), Y_TOP_ROW),
                             ("PHB", range(2, 13, 2), Y_TOP_ROW - 122.0)):
        xs = [node_x(node) for node in nodes]
        for x in xs:
            pump.rect("met3", x - FLYING / 2 - PLATE_MARGIN, y0 - PLATE_MARGIN,
                      x + FLYING / 2 + PLATE_MARGIN, y0 + FLYING + PLATE_MARGIN)
        middle = y0 + FLYING / 2
        for a, b in zip(xs, xs[1:]):
            pump.rect("met3", a + FLYING / 2, middle - strap / 2, b - FLYING / 2, middle + strap / 2)
        pump.label("met3", phase, xs[0] + FLYING / 2 + 1.0, middle - 1.0,
                   xs[0] + FLYING / 2 + 3.0, middle + 1.0)

    pads = {}
    for node in range(1, 14):
        if node % 2:
            pads[node] = pump.flying_cap(node_x(node), Y_TOP_ROW, -1, FLYING)
        else:
            pads[node] = pump.flying_cap(node_x(node), 0.0, +1, FLYING)

    # output reservoir, its plate tied to the low tap row
    x = node_x(14)
    y0 = FLYING - RESERVOIR
    pads[14] = pump.flying_cap(x, y0, +1, RESERVOIR)
    pump.rect("met3", x - RESERVOIR / 2 - PLATE_MARGIN, y0 - PLATE_MARGIN,
              x + RESERVOIR / 2 + PLATE_MARGIN, y0 + RESERVOIR + PLATE_MARGIN)
    tie = (x + RESERVOIR / 2 - 2.0, y0, x + RESERVOIR / 2 + 3.0, Y_TAP_LOW + TAP_HEIGHT + 0.6)
    pump.rect("met3", *tie)
    tie_via = (tie[0], Y_TAP_LOW - 0.55, tie[2], Y_TAP_LOW + TAP_HEIGHT + 0.55)
    pump.rect("met2", *tie_via)
    pump.via2(*tie_via)
    pump.via1(tie[0], Y_TAP_LOW - 0.05, tie[2], Y_TAP_LOW + TAP_HEIGHT + 0.05)

    # substrate ties
    rails = [pump.tap_row(left + 1.0, right - 1.0, y)
             for y in (Y_TAP_LOW, Y_TAP_MID, Y_TAP_HIGH)]
    pump.rect("hvi", left, Y_HVI[0], right, Y_HVI[1])
    pump.label("met1", "VSS", left + 1.0, rails[0][0], left + 3.0, rails[0][1])

    # node risers from the pads into the device strip
    risers = {}
    for node in range(0, 15):
        x = node_x(node)
        if node == 0:
            span = (Y_VIN[0], Y_DIODE + FINGER_MAX + 1.0)
        elif node % 2:
            span = (Y_SWITCH if node <= 6 else Y_DIODE - 1.0, pads[node][3])
        else:
            span = (pads[node][1], Y_DIODE + FINGER_MAX + 1.0)
        riser = (x - RISER / 2, span[0], x + RISER / 2, span[1])
        pump.rect("met2", *riser)
        risers[node] = riser
        if node:
            pad = pads[node]
            pump.via2(riser[0], pad[1], riser[2], pad[3])
    pump.label("met2", "VOUT", *risers[14][:2], risers[14][2], risers[14][1] + 2.0)

    # diodes between neighbouring risers
    for index, width in enumerate(DIODE_WIDTHS):
        node = index + 1
        x_center = (node_x(node - 1) + node_x(node)) / 2
        x0, x1, drain_rail, source_rail = pump.diode(x_center, width)
        low = risers[node - 1]
        high = risers[node]
        pump.rect("met1", low[0], drain_rail[0], x1, drain_rail[1])
        pump.via1(low[0], drain_rail[0], low[2], drain_rail[1])
        pump.rect("met1", x0, source_rail[0], high[2], source_rail[1])
        pump.via1(high[0], source_rail[0], high[2], source_rail[1])

    # VIN and bypass tracks along the input end
    vin_end = node_x(6) + 4.0
    pump.rect("met1", left, Y_VIN[0], vin_end, Y_VIN[1])
    pump.via1(risers[0][0], Y_VIN[0], risers[0][2], Y_VIN[1])
    pump.label("met1", "VIN", left, Y_VIN[0], left + 2.0, Y_VIN[1])
    for name, (y0, y1) in Y_BYP.items():
        last = 2 * int(name[-1]) + 2
        pump.rect("met1", left, y0, node_x(last) + 4.0, y1)
        pump.label("met1", name, left, y0, left + 2.0, y1)

    # bypass switches right of their risers
    for index, gate_name in enumerate(SWITCH_GATES):
        node = index + 1
        riser = risers[node]
        drain, gate = pump.switch(riser[2] + 1.0)
        pump.rect("met1", riser[0], Y_SWITCH + 0.3, drain[2], Y_SWITCH + 0.8)
        pump.via1(riser[0], Y_SWITCH + 0.3, riser[2], Y_SWITCH + 0.8)
        track = Y_BYP[gate_name]
        pump.rect("met2", gate[0], gate[1], gate[2], track[1])
        pump.via1(gate[0], track[0], gate[2], track[1])

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    pump.library.write_gds(OUTPUT)
    x0, y0 = pump.cell.bounding_box()[0]
    x1, y1 = pump.cell.bounding_box()[1]
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um, "
          f"{(x1 - x0) * (y1 - y0) * 1e-6:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(build())
