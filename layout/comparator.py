# Comparator layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "comparator.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "comparator.gds")

# preamplifier row, left half from the outer end to the centre line
# The right half is its mirror image. ABBA repeats, so the row is one common centroid and
# each finger of xpa and xpb is wired by the same steps.
PRE_ROW = ["dummy", "a", "b", "b", "a", "a", "b", "b", "a", "a", "b"]
PRE_PITCH = 2.4

# heights of the horizontal buses and rails
PRE_BUS = {"pre_s": 1.6, "pre_a": 8.5, "pre_b": 11.5}
SENSE_BUS = {"a": 22.0, "b": 23.0}
PRE_RAILS = (-1.6, 24.5)
LOAD_Y = 28.0
LATCH_RAIL = 51.0
ROW_END = 26.5

# latch rows
TAIL_Y = 54.0
INPUT_Y = 56.0
CROSS_Y = 61.5
PMOS_Y = 68.0
NTAP_Y = 71.5
OUT_CROSSING = 65.0
GATE_CROSSING = 66.0

# vertical wires of the a half, mirrored for b
PRE_RISER = -15.5
INT_JOIN = -4.0
OUT_JOIN = -3.0
GATE_RISER = -4.0
PULL_UP_X = -4.8
INVERTER_X = -13.0
INVERTER_NMOS_Y = 64.0
INVERTER_INPUT_Y = 62.9
CLK_N_LINE = 53.55

BUS = 0.4
NWELL = (31, 0)



class Frame:
    """Drawing steps through one transformation, so that half b is drawn as half a."""

    def __init__(self, layout, cell, trans):
        self.layout, self.cell, self.trans = layout, cell, trans

    def moved(self, x, y, flip=False):
        return Frame(self.layout, self.cell, self.trans * pya.DCplxTrans(1, 0, flip, x, y))

    def box(self, name, x1, y1, x2, y2):
        shape = pya.DBox(x1, y1, x2, y2).transformed(self.trans)
        if name == "NWell":
            self.cell.shapes(self.layout.layer(*NWELL)).insert(shape)
            return
        kit.box(self.cell, self.layout, name, shape.left, shape.bottom, shape.right, shape.top)

    def place(self, device, params):
        pcell = self.layout.create_cell(device, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), self.trans))

    def stack(self, x, y, bottom, top):
        point = self.trans * pya.DPoint(x, y)
        kit.via_stack(self.cell, self.layout, point.x, point.y, bottom, top)

    def via1(self, x, y):
        """Via from a 0.16 um MOS strip up to Metal2, on a Metal1 pad that meets the endcap rule."""
        half = kit.VIA_SIZE / 2
        self.box("Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def wire(self, name, x1, y1, x2, y2, width=BUS):
        """A straight wire between two points, either horizontal or vertical."""
        half = width / 2
        self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, metal, text, x, y, size=0.3):
        shape = pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2).transformed(self.trans)
        kit.label(self.cell, self.layout, metal, text, shape.left, shape.bottom, shape.right, shape.top)


class Mos:
    """One MOS PCell in its own frame, gate strap above its fingers."""

    def __init__(self, frame, device, size):
        self.frame = frame
        self.length = size["l"]
        self.fingers = int(size["ng"])
        self.height = size["w"] / self.fingers
        self.pitch = self.length + 0.38
        frame.place(device, {"w": f"{size['w']}u", "l": f"{size['l']}u", "ng": self.fingers})

    def strip(self, index):
        """Centre of source or drain strip `index`, sources even and drains odd."""
        return 0.15 + index * self.pitch

    def strips(self, parity):
        return [self.strip(index) for index in range(self.fingers + 1) if index % 2 == parity]

    def gate(self):
        """Strap the gate fingers above the active and contact them, returns the pad's centre."""
        frame, top = self.frame, self.height
        centres = [0.34 + self.length / 2 + index * self.pitch for index in range(self.fingers)]
        reach = max(self.length / 2, 0.15)
        frame.box("GatPoly", centres[0] - reach, top + 0.10, centres[-1] + reach, top + 0.60)
        for x in centres:
            frame.box("Cont", x - 0.08, top + 0.37, x + 0.08, top + 0.53)
        frame.box("Metal1", centres[0] - 0.15, top + 0.30, centres[-1] + 0.15, top + 0.60)
        return centres, top + 0.45

    def bus(self, parity, y):
        """Drop every source (parity 0) or drain (parity 1) strip onto a Metal2 bus at height y."""
        xs = self.strips(parity)
        for x in xs:
            self.frame.via1(x, y)
        self.frame.wire("Metal2", xs[0], y, xs[-1], y)
        return xs


def draw():
    layout, top = kit.new_layout("comparator")
    sizes = kit.read_sizes(SCHEMATIC)
    if 2 * PRE_ROW.count("a") != sizes["xpa"]["ng"]:
        raise SystemExit("error: the preamplifier row does not hold every finger of xpa")
    centre = Frame(layout, top, pya.DCplxTrans())
    halves = {"a": centre, "b": Frame(layout, top, pya.DCplxTrans(1, 180, True, 0, 0))}

    # substrate rails, joined at both row ends
    for y in PRE_RAILS + (LATCH_RAIL,):
        centre.moved(-ROW_END, y).place("ptap1", {"w": f"{2 * ROW_END}u", "l": "1u"})
    for frame in halves.values():
        frame.box("Metal1", -ROW_END + 0.08, PRE_RAILS[0] + 0.5, -25.81, LATCH_RAIL + 0.5)

    # preamplifier row, both halves
    for frame in halves.values():
        for slot, kind in enumerate(PRE_ROW):
            x = (slot - len(PRE_ROW)) * PRE_PITCH + 0.36
            draw_pre_unit(frame.moved(x, 0), sizes, kind)
    for y in PRE_BUS.values():
        centre.wire("Metal2", -ROW_END + 2.4, y, ROW_END - 2.4, y)
    for half, y in SENSE_BUS.items():
        centre.wire("Metal3", -ROW_END + 2.4, y, ROW_END - 2.4, y, width=0.5)
        centre.label("Metal3", f"sense_{half}", 0, y)

    # tail current source below the row, drain on the centre line
    tail = Mos(centre.moved(-1.53, -9.0), "nmos", sizes["xpt"])
    tail.gate()
    tail.frame.via1(tail.strip(1), 4.0)
    centre.wire("Metal2", 0, -5.0, 0, PRE_BUS["pre_s"])
    tail.frame.box("Metal1", tail.strip(0) - 0.08, 5.0, tail.strip(0) + 0.08, 8.6)
    tail.frame.label("Metal1", "nbias", 0.84, 5.45)

    # loads above the row, outer end to the preamplifier output, inner end to vcc
    for half, frame in halves.items():
        load = frame.moved(-17.5, LOAD_Y)
        size = sizes[f"xrl{half}"]
        load.place("rppd", {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": int(size["b"])})
        frame.stack(PRE_RISER, LOAD_Y - 0.28, "Metal1", "Metal4")
        frame.wire("Metal4", PRE_RISER, PRE_BUS["pre_a"] - 0.5, PRE_RISER, INPUT_Y + 4.45)
        frame.stack(PRE_RISER, PRE_BUS[f"pre_{half}"], "Metal2", "Metal4")
    centre.box("Metal1", -4.94, LOAD_Y - 0.43, 4.94, LOAD_Y - 0.13)
    centre.stack(0, LOAD_Y - 0.28, "Metal1", "Metal5")

    # latch tail on the centre line, gate strap below, drain to lat_s
    latch_tail = Mos(centre.moved(-1.03, TAIL_Y + 1.0, flip=True), "nmos", sizes["xlt"])
    latch_tail.gate()
    centre.via1(0, TAIL_Y + 0.5)
    centre.wire("Metal2", 0, TAIL_Y + 0.5, 0, INPUT_Y + 0.5)
    centre.box("Metal1", -0.96, LATCH_RAIL + 0.5, -0.80, TAIL_Y + 1.0)
    centre.box("Metal1", -0.59, CLK_N_LINE - 0.15, 0.1, CLK_N_LINE + 0.15)
    centre.stack(0, CLK_N_LINE, "Metal1", "Metal3")

    # both halves of the latch
    for half, frame in halves.items():
        draw_latch_half(frame, sizes, half)

    # cross the outputs over to the other half's gates
    centre.wire("Metal4", OUT_JOIN, OUT_CROSSING, -GATE_RISER, OUT_CROSSING)
    centre.stack(OUT_JOIN, OUT_CROSSING, "Metal3", "Metal4")
    centre.stack(-GATE_RISER, OUT_CROSSING, "Metal2", "Metal4")
    centre.wire("Metal4", -OUT_JOIN, GATE_CROSSING, GATE_RISER, GATE_CROSSING)
    centre.stack(-OUT_JOIN, GATE_CROSSING, "Metal3", "Metal4")
    centre.stack(GATE_RISER, GATE_CROSSING, "Metal2", "Metal4")

    draw_clock(centre, sizes)
    for half, frame in halves.items():
        draw_inverter(frame, sizes, half)

    # vcc from the loads up to the n-well tie
    centre.wire("Metal5", 0, LOAD_Y - 0.28, 0, NTAP_Y + 0.5)
    centre.wire("Metal5", -3.0, NTAP_Y + 0.5, 3.0, NTAP_Y + 0.5)
    for x in (-3.0, 3.0):
        centre.stack(x, NTAP_Y + 0.5, "Metal1", "Metal5")
    centre.label("Metal5", "vcc", 0, 40.0)
    centre.label("Metal1", "gnd", -ROW_END + 0.3, 30.0)

    kit.write(layout, top, OUTPUT)


def draw_pre_unit(frame, sizes, kind):
    """One finger of the input pair, or a dummy tied to ground."""
    pair = sizes["xpa"]
    unit = Mos(frame, "nmos", dict(pair, w=pair["w"] / pair["ng"], ng=1))
    centres, pad_y = unit.gate()
    source, drain = unit.strip(0), unit.strip(1)
    if kind == "dummy":
        frame.box("Metal1", source - 0.08, unit.height - 0.1, centres[0] + 0.15, pad_y + 0.15)
        for x in (source, drain):
            frame.box("Metal1", x - 0.08, PRE_RAILS[0] + 0.5, x + 0.08, 0)
        return
    frame.via1(source, PRE_BUS["pre_s"])
    frame.via1(drain, PRE_BUS[f"pre_{kind}"])
    frame.stack(centres[0], pad_y, "Metal1", "Metal2")
    frame.wire("Metal2", centres[0], pad_y, centres[0], SENSE_BUS[kind])
    frame.stack(centres[0], SENSE_BUS[kind], "Metal2", "Metal3")


def draw_latch_half(frame, sizes, own):
    """Input device, cross-coupled pair and precharge of one half, in the frame of half a."""
    # input device, lat_s below and int_own above
    device = Mos(frame.moved(-10.5, INPUT_Y), "nmos", sizes[f"xi{own}"])
    device.bus(0, 0.5)
    device.bus(1, 3.5)
    centres, pad_y = device.gate()
    frame.box("Metal1", PRE_RISER - 0.2, INPUT_Y + pad_y - 0.15, -10.5 + centres[0], INPUT_Y + pad_y + 0.15)
    frame.stack(PRE_RISER, INPUT_Y + pad_y, "Metal1", "Metal4")
    frame.wire("Metal2", -10.5 + device.strips(0)[-1], INPUT_Y + 0.5, 0, INPUT_Y + 0.5)

    # cross-coupled NMOS, int_own below and out_own above
    cross = Mos(frame.moved(-5.5, CROSS_Y), "nmos", sizes[f"xn{own}"])
    cross.bus(0, 0.3)
    cross.bus(1, 1.7)
    cross.gate()
    frame.wire("Metal3", INT_JOIN, INPUT_Y + 3.5, INT_JOIN, CROSS_Y + 0.3)
    frame.stack(INT_JOIN, INPUT_Y + 3.5, "Metal2", "Metal3")
    frame.stack(INT_JOIN, CROSS_Y + 0.3, "Metal2", "Metal3")

    # PMOS of the latch, gate straps below so that sources reach the n-well tie above
    pull_up = Mos(frame.moved(PULL_UP_X, PMOS_Y + 2.0, flip=True), "pmos", sizes[f"xq{own}"])
    precharge = Mos(frame.moved(-2.5, PMOS_Y + 1.0, flip=True), "pmos", sizes[f"xs{own}"])
    pull_up.gate()
    precharge_gate, _ = precharge.gate()
    for x in pull_up.strips(0):
        frame.box("Metal1", PULL_UP_X + x - 0.08, PMOS_Y + 2.0, PULL_UP_X + x + 0.08, NTAP_Y + 0.5)
    for x in precharge.strips(0):
        frame.box("Metal1", -2.5 + x - 0.08, PMOS_Y + 1.0, -2.5 + x + 0.08, NTAP_Y + 0.5)
    out_y = PMOS_Y + 0.3
    drains = [PULL_UP_X + pull_up.strip(1), -2.5 + precharge.strip(1)]
    for x in drains:
        frame.via1(x, out_y)
    frame.wire("Metal2", drains[0], out_y, drains[1], out_y)

    # out_own joined on Metal3, the other half's output on the gates
    frame.wire("Metal3", OUT_JOIN, CROSS_Y + 1.7, OUT_JOIN, out_y)
    frame.stack(OUT_JOIN, CROSS_Y + 1.7, "Metal2", "Metal3")
    frame.stack(OUT_JOIN, out_y, "Metal2", "Metal3")
    gate_low, gate_high = CROSS_Y + 2.45, PMOS_Y - 0.45
    frame.stack(GATE_RISER, gate_low, "Metal1", "Metal2")
    frame.stack(GATE_RISER, gate_high, "Metal1", "Metal2")
    frame.wire("Metal2", GATE_RISER, gate_low, GATE_RISER, gate_high)

    # precharge gate onto the clk_n line
    clock_x = -2.5 + precharge_gate[0]
    frame.stack(clock_x, gate_high, "Metal1", "Metal2")
    frame.wire("Metal2", clock_x, gate_high, 0, gate_high)

    # n-well tie
    frame.moved(-4.3, NTAP_Y).place("ntap1", {"w": "1u", "l": "1u"})
    frame.box("Metal1", -5.0, NTAP_Y + 0.08, 0.0, NTAP_Y + 0.92)
    frame.box("NWell", -5.3, PMOS_Y - 0.4, 0.0, NTAP_Y + 1.5)


def draw_clock(centre, sizes):
    """Clock inverter on the centre line and its 50 kohm pull-down to the left of the latch."""
    inverter = Mos(centre.moved(-0.66, PMOS_Y), "pmos", sizes["xck"])
    centres, pad_y = inverter.gate()
    clock_x = -0.66 + centres[0]
    centre.stack(clock_x, PMOS_Y + pad_y, "Metal1", "Metal2")
    centre.wire("Metal2", clock_x, PMOS_Y + pad_y, clock_x, NTAP_Y + 2.0)
    centre.label("Metal2", "clk", clock_x, NTAP_Y + 1.8)

    # cmp_en on the source, clk_n from the drain on the centre line
    enable_x = -0.66 + inverter.strip(0)
    centre.via1(enable_x, PMOS_Y + 1.7)
    centre.wire("Metal2", enable_x, PMOS_Y + 1.7, -1.2, PMOS_Y + 1.7)
    centre.wire("Metal2", -1.2, PMOS_Y + 1.7, -1.2, NTAP_Y + 2.0)
    centre.label("Metal2", "cmp_en", -1.2, NTAP_Y + 1.8)
    centre.via1(0, PMOS_Y + 0.4)
    gate_high = PMOS_Y - 0.45
    centre.wire("Metal2", 0, gate_high, 0, PMOS_Y + 0.4)
    centre.stack(0, gate_high, "Metal2", "Metal3")
    centre.wire("Metal3", 0, CLK_N_LINE, 0, gate_high)

    # pull-down, ground end onto the latch rail
    size = sizes["xrck"]
    pull_down = centre.moved(-22.0, TAIL_Y + 0.5)
    pull_down.place("rppd", {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": int(size["b"])})
    contact_y = TAIL_Y + 0.5 - 0.30
    centre.box("Metal1", -21.98, LATCH_RAIL + 0.5, -21.52, contact_y)
    centre.stack(-19.71, contact_y, "Metal1", "Metal2")
    centre.wire("Metal2", -19.71, contact_y, -19.71, CLK_N_LINE)
    centre.wire("Metal2", -19.71, CLK_N_LINE, 0, CLK_N_LINE)


def draw_inverter(frame, sizes, own):
    """Output inverter on the latch node of one half, NMOS below and PMOS in the latch's n-well.

    Both halves are wired by the same steps, so out_a and out_b carry the same load. Only the
    inverter of half a drives a pin (cmp_out).
    """
    # join both gate straps on Metal1
    nmos = Mos(frame.moved(INVERTER_X, INVERTER_NMOS_Y), "nmos", sizes[f"xbn{own}"])
    pmos = Mos(frame.moved(INVERTER_X, PMOS_Y + 2.0, flip=True), "pmos", sizes[f"xbp{own}"])
    gate_x, low_pad = nmos.gate()
    _, high_pad = pmos.gate()
    x = INVERTER_X + gate_x[0]
    frame.box("Metal1", x - 0.15, INVERTER_NMOS_Y + low_pad - 0.15, x + 0.15, PMOS_Y + 2.0 - high_pad + 0.15)

    # latch node to both gates, on Metal4 from the node's Metal3 riser
    riser_x = INVERTER_X - 0.65
    pad_y = INVERTER_NMOS_Y + low_pad
    frame.box("Metal1", riser_x - 0.15, INVERTER_INPUT_Y, riser_x + 0.15, pad_y + 0.15)
    frame.box("Metal1", riser_x - 0.15, pad_y - 0.15, x, pad_y + 0.15)
    frame.stack(riser_x, INVERTER_INPUT_Y, "Metal1", "Metal4")
    frame.wire("Metal4", riser_x, INVERTER_INPUT_Y, OUT_JOIN, INVERTER_INPUT_Y)
    frame.stack(OUT_JOIN, INVERTER_INPUT_Y, "Metal3", "Metal4")
    frame.wire("Metal3", OUT_JOIN, INVERTER_INPUT_Y, OUT_JOIN, CROSS_Y + 1.7)

    # NMOS source down to the latch rail on Metal3
    source_x = INVERTER_X + nmos.strip(0)
    ground_y = INVERTER_NMOS_Y - 0.9
    frame.box("Metal1", source_x - 0.08, ground_y, source_x + 0.08, INVERTER_NMOS_Y + 0.2)
    frame.stack(source_x, ground_y, "Metal1", "Metal3")
    frame.wire("Metal3", source_x, LATCH_RAIL + 0.5, source_x, ground_y)
    frame.stack(source_x, LATCH_RAIL + 0.5, "Metal1", "Metal3")

    # PMOS source up to the n-well tie
    frame.box("Metal1", source_x - 0.08, PMOS_Y + 2.0, source_x + 0.08, NTAP_Y + 0.5)
    frame.moved(INVERTER_X - 0.3, NTAP_Y).place("ntap1", {"w": "1u", "l": "1u"})
    frame.box("Metal1", INVERTER_X - 0.3, NTAP_Y + 0.08, -5.0, NTAP_Y + 0.92)
    frame.box("NWell", INVERTER_X - 0.9, PMOS_Y - 1.4, -5.3, NTAP_Y + 1.5)

    # drains joined on Metal2
    drain_x = INVERTER_X + nmos.strip(1)
    low, high = INVERTER_NMOS_Y + nmos.height / 2, PMOS_Y + 2.0 - pmos.height / 2
    frame.via1(drain_x, low)
    frame.via1(drain_x, high)
    frame.wire("Metal2", drain_x, low, drain_x, high)
    if own == "a":
        frame.label("Metal2", "cmp_out", drain_x, (low + high) / 2)


draw()
