# Sense resistors layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "sense_resistors.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "sense_resistors.gds")

# one row of units, by slot from the centre
# Half b is half a turned by 180 degrees about the row's centre, so its units sit at the
# negated slots and every wire of b is a turned copy of the matching wire of a. Each
# group sums to slot zero, so a, b and rref share the centroid.
SENSE_A = {"xra1": 6, "xra2": 2, "xra3": -1, "xra4": -3, "xra5": -4}
SENSE_B = {name.replace("xra", "xrb"): -slot for name, slot in SENSE_A.items()}
DUMMIES = [-9, 0, 9]

# rref chain in slot order, each unit with its (top, bottom) nets
REFERENCE = [
    ("xrr1", -8, "vcc", "ref1"),
    ("xrr2", -7, "ref2", "ref1"),
    ("xrr3", -5, "ref2", "ref3"),
    ("xrr4", 5, "ref4", "ref3"),
    ("xrr5", 7, "ref4", "ref5"),
    ("xrr6", 8, "vref", "ref5"),
]

# bands above the row, mirrored below, as offsets from the unit's own contact edge
# inner carries the half's centre tap, middle vcc, outer the rref chain
GAP = 0.9
INNER = (GAP, GAP + 4.0)
MIDDLE = (GAP + 4.5, GAP + 8.5)
OUTER = (GAP + 9.0, GAP + 11.0)
TAP = (GAP + 11.6, GAP + 12.6)
UNIT_SPACE = 1.0
VIA_PITCH = 0.5
STRAP_WIDTH = 8.0



class Side:
    """Drawing steps through one transformation, so that half b is drawn as half a."""

    def __init__(self, layout, cell, trans):
        self.layout, self.cell, self.trans = layout, cell, trans

    def rect(self, x1, y1, x2, y2):
        return pya.DBox(x1, y1, x2, y2).transformed(self.trans)

    def box(self, name, x1, y1, x2, y2):
        shape = self.rect(x1, y1, x2, y2)
        kit.box(self.cell, self.layout, name, shape.left, shape.bottom, shape.right, shape.top)

    def vias(self, via, x1, y1, x2, y2, margin=0.1):
        """Fill a box with a centred array of vias."""
        shape = self.rect(x1, y1, x2, y2)
        columns = int((shape.width() - 2 * margin - kit.VIA_SIZE) / VIA_PITCH + 1e-6) + 1
        rows = int((shape.height() - 2 * margin - kit.VIA_SIZE) / VIA_PITCH + 1e-6) + 1
        left = shape.center().x - (columns - 1) * VIA_PITCH / 2 - kit.VIA_SIZE / 2
        bottom = shape.center().y - (rows - 1) * VIA_PITCH / 2 - kit.VIA_SIZE / 2
        for column in range(columns):
            for row in range(rows):
                x = round(left + column * VIA_PITCH, 3)
                y = round(bottom + row * VIA_PITCH, 3)
                kit.box(self.cell, self.layout, via, x, y, x + kit.VIA_SIZE, y + kit.VIA_SIZE)

    def place(self, device, params, x, y, rotation=0):
        pcell = self.layout.create_cell(device, "SG13_dev", params)
        trans = self.trans * pya.DCplxTrans(1, rotation, False, x, y)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))

    def stack(self, x, y, bottom, top, pad=(0.4, 0.4)):
        point = self.trans * pya.DPoint(x, y)
        kit.via_stack(self.cell, self.layout, point.x, point.y, bottom, top, pad)

    def label(self, metal, text, x1, y1, x2, y2):
        shape = self.rect(x1, y1, x2, y2)
        kit.label(self.cell, self.layout, metal, text, shape.left, shape.bottom, shape.right, shape.top)


def draw():
    layout, top = kit.new_layout("sense_resistors")
    sizes = kit.read_sizes(SCHEMATIC)
    unit = sizes["xra1"]
    width, length = unit["w"], unit["l"]
    pitch = width + UNIT_SPACE
    centre_y = length / 2
    contact = length + 0.43
    row_right = max(DUMMIES) * pitch + width / 2 + 0.2

    half_a = Side(layout, top, pya.DCplxTrans())
    half_b = Side(layout, top, pya.DCplxTrans(1, 180, False, 0, length))

    def band(side, offsets):
        """A band's y range above the row (side +1) or below it (side -1)."""
        if side > 0:
            return contact + offsets[0], contact + offsets[1]
        return length - contact - offsets[1], length - contact - offsets[0]

    def connect(drawer, slot, side, offsets):
        """Run one unit end out to a band on Metal1 and drop into the band's Metal2."""
        x = slot * pitch
        low, high = band(side, offsets)
        strip = contact - 0.3 if side > 0 else length - contact + 0.3
        drawer.box("Metal1", x - width / 2 + 0.02, min(strip, low), x + width / 2 - 0.02, max(strip, high))
        drawer.vias("Via1", x - width / 2 + 0.02, low, x + width / 2 - 0.02, high)
        drawer.box("Metal2", x - width / 2 + 0.02, low, x + width / 2 - 0.02, high)

    # place the row
    slots = {slot: name for name, slot in list(SENSE_A.items()) + list(SENSE_B.items())}
    slots.update({slot: name for name, slot, _, _ in REFERENCE})
    for slot in range(min(DUMMIES), max(DUMMIES) + 1):
        size = sizes[slots[slot]] if slot in slots else unit
        params = {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": int(size["b"])}
        half_a.place("rppd", params, slot * pitch - width / 2, 0)

    # tie the dummies to vcc at both ends
    for slot in DUMMIES:
        for side in (1, -1):
            connect(half_a, slot, side, MIDDLE)

    # vcc bands on both sides, Metal2 and Metal3 in parallel
    for drawer in (half_a, half_b):
        low, high = band(1, MIDDLE)
        drawer.box("Metal2", -row_right, low, row_right, high)
        drawer.box("Metal3", -row_right, low, row_right, high)
        drawer.vias("Via2", -row_right, low, row_right, high)

    # vcc strap across the row's centre, where the port sits
    for side in (1, -1):
        low, high = band(side, MIDDLE)
        half_a.box("Metal4", -STRAP_WIDTH / 2, low, STRAP_WIDTH / 2, high)
        half_a.vias("Via3", -STRAP_WIDTH / 2, low, STRAP_WIDTH / 2, high)
        half_a.vias("Via4", -STRAP_WIDTH / 2, low, STRAP_WIDTH / 2, high)
    strap_low, strap_high = band(-1, MIDDLE)[0], band(1, MIDDLE)[1]
    half_a.box("Metal5", -STRAP_WIDTH / 2, strap_low, STRAP_WIDTH / 2, strap_high)

    # rref chain, its straps on Metal2 in the outer bands
    straps = {}
    for name, slot, top_net, bottom_net in REFERENCE:
        for side, net in ((1, top_net), (-1, bottom_net)):
            connect(half_a, slot, side, MIDDLE if net == "vcc" else OUTER)
            if net != "vcc":
                straps.setdefault((side, net), []).append(slot)
    for (side, net), members in straps.items():
        low, high = band(side, OUTER)
        half_a.box("Metal2", min(members) * pitch - width / 2 + 0.02, low,
                   max(members) * pitch + width / 2 - 0.02, high)
    vref_low, vref_high = band(1, OUTER)
    vref_x = straps[(1, "vref")][0] * pitch
    half_a.label("Metal2", "vref", vref_x - 1.0, vref_low, vref_x + 1.0, vref_high)

    # both halves, b drawn as a turned copy of a
    filter_x = row_right + 3.0
    for drawer, units, tap, resistor, capacitor, tap_unit in (
            (half_a, SENSE_A, "ct_a", "xrfa", "xcfa", "xrca"),
            (half_b, SENSE_A, "ct_b", "xrfb", "xcfb", "xrcb")):
        draw_half(drawer, sizes, units, tap, resistor, capacitor, tap_unit,
                  pitch, width, band, connect, filter_x)

    # sense_cm across the row's centre line on Metal4
    line_x = filter_x + 5.2 + 0.4
    half_a.box("Metal4", -line_x, centre_y - 0.5, line_x, centre_y + 0.5)
    half_a.label("Metal4", "sense_cm", -1.0, centre_y - 0.5, 1.0, centre_y + 0.5)
    half_a.label("Metal5", "vcc", -1.0, centre_y - 0.5, 1.0, centre_y + 0.5)

    # substrate ties, a strip above and below the row joined by a column at each filter
    column_x = filter_x + 8.5 + 27.0
    for side in (1, -1):
        low, high = band(side, TAP)
        half_a.place("ptap1", {"w": f"{2 * (column_x - 0.6):.2f}u", "l": f"{high - low:.2f}u"},
                     -(column_x - 0.6), low)
    kit.write(layout, top, OUTPUT)


def draw_half(drawer, sizes, units, tap, resistor, capacitor, tap_unit, pitch, width, band, connect, filter_x):
    """Draw one half in the frame of half a: units with vcc above and the centre tap below, then the filter."""
    for slot in units.values():
        connect(drawer, slot, 1, MIDDLE)
        connect(drawer, slot, -1, INNER)

    # centre tap bus below the row, out to the filter, port at the row's centre
    low, high = band(-1, INNER)
    bus_left = min(units.values()) * pitch - width / 2 + 0.02
    drawer.box("Metal2", bus_left, low, filter_x + 2.2, high)
    drawer.box("Metal3", bus_left, low, filter_x + 2.2, high)
    drawer.vias("Via2", bus_left, low, filter_x + 2.2, high)
    drawer.label("Metal3", tap, -1.0, low, 1.0, high)

    # filter resistor hangs from the bus, turned so that its far end sits low
    size = sizes[resistor]
    rf_params = {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": int(size["b"])}
    rf_top = (low + high) / 2 - 0.28
    drawer.place("rppd", rf_params, filter_x + size["w"], rf_top, rotation=180)
    strip_top = rf_top + 0.43
    drawer.box("Metal1", filter_x + 0.02, strip_top - 0.3, filter_x + size["w"] - 0.02, high - 0.3)
    drawer.vias("Via1", filter_x + 0.02, strip_top, filter_x + size["w"] - 0.02, high - 0.3)
    far_strip = rf_top - size["l"] - 0.43

    # tap unit beside it, ends at the bottom
    size = sizes[tap_unit]
    tap_x = filter_x + 3.5
    tap_y = -9.7
    drawer.place("rppd", {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": int(size["b"])}, tap_x, tap_y)
    end_bottom = tap_y - 0.43

    # sense node on Metal1 from the filter's far end to the tap unit's left end
    drawer.box("Metal1", filter_x + 0.02, end_bottom, filter_x + 2.0 - 0.02, far_strip + 0.3)
    drawer.box("Metal1", filter_x + 0.02, end_bottom, tap_x + 0.98, end_bottom + 0.3)

    # common-mode end up to the sense_cm line
    cm_x = tap_x + 1.2 + 0.48
    drawer.stack(cm_x, end_bottom + 0.15, "Metal1", "Metal4")
    drawer.box("Metal4", cm_x - 0.4, end_bottom, cm_x + 0.4, sizes["xra1"]["l"] / 2 + 0.5)

    # MIM to ground, top plate reached through a Metal5 island on its left
    side = sizes[capacitor]["w"]
    mim_x = filter_x + 8.5
    mim_y = -10.0
    drawer.place("cmim", {"w": f"{side}u", "l": f"{sizes[capacitor]['l']}u"}, mim_x, mim_y)
    island_x = mim_x - 1.6
    island_y = mim_y + 1.3
    drawer.box("TopMetal1", island_x - 0.7, mim_y + 0.48, mim_x + 0.48 + 2.0, mim_y + 0.48 + 1.64)
    drawer.box("Metal5", island_x - 0.7, island_y - 0.7, island_x + 0.7, island_y + 0.7)
    drawer.box("TopVia1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    drawer.stack(island_x, island_y, "Metal2", "Metal5")
    sense_x = filter_x + 1.0
    drawer.stack(sense_x, island_y, "Metal1", "Metal2")
    drawer.box("Metal2", sense_x - 0.2, island_y - 0.3, island_x + 0.2, island_y + 0.3)
    drawer.label("Metal2", tap.replace("ct", "sense"), sense_x + 0.5, island_y - 0.3, sense_x + 1.5, island_y + 0.3)

    # bottom plate down to Metal1 in its right margin, then to the tie column
    column_x = mim_x + 27.0
    for y in (mim_y + 3.0, mim_y + side / 2, mim_y + side - 3.0):
        drawer.stack(mim_x + side + 0.3, y, "Metal1", "Metal5")
        drawer.box("Metal1", mim_x + side + 0.1, y - 0.3, column_x + 0.5, y + 0.3)
    low, high = band(-1, TAP)
    top_low, top_high = band(1, TAP)
    drawer.place("ptap1", {"w": "1u", "l": f"{top_low - high - 1.2:.2f}u"}, column_x, high + 0.6)
    drawer.box("Metal1", column_x + 0.08, low + 0.2, column_x + 0.92, top_high - 0.2)
    drawer.box("Metal1", column_x - 0.8, low + 0.2, column_x + 0.92, high - 0.2)
    drawer.box("Metal1", column_x - 0.8, top_low + 0.2, column_x + 0.92, top_high - 0.2)
    if tap == "ct_a":
        drawer.label("Metal1", "gnd", column_x + 0.08, mim_y + 10.0, column_x + 0.92, mim_y + 11.0)


draw()
