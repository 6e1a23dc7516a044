# Driver layout

import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "driver.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "driver.gds")

# column of nine npn13G2 by slot from the centre
# Half b is half a turned by 180 degrees about the centre, so it takes the negated slots and
# every wire of b is a turned copy of the matching wire of a. Three devices cannot share a
# centroid in a plain row of six, but slots -3, 1 and 2 sum to zero, so a dummy in the
# middle slot gives both halves the centre as their centroid.
SLOTS = {"xqa1": -3, "xqa2": 1, "xqa3": 2}
DUMMY_SLOTS = [4]
CENTRE_DUMMY = 0
# Turned and upright devices face each other with their taller side, and 7.9 um keeps
# their pSD 0.34 um apart (pSD.b).
PITCH = 7.9

# npn13G2 of nine emitters, relative to its middle emitter
EMITTER_X = 7.4
COLLECTOR_Y = 1.24
BASE_Y = -1.14
DEVICE_TOP = 3.78

# vertical Metal3 buses between emitter fingers, in the frame of half a
# Each collector runs beside the other half's base, so the wiring between them adds to the
# neutralisation rather than to a side's own Cbc.
COLLECTOR_BUS = -4.625
BASE_BUS = 2.775
GROUND_BUSES = [-6.475, -0.925, 0.925, 6.475]
BUS_WIDTH = 0.8
# pads on the collector and base strips, three vias wide
PAD_WIDTH = 1.6

# substrate ties either side of the column
TIE_X = 12.0
TIE_WIDTH = 1.0
STRAP_WIDTH = 1.0
GROUND_STRAP_SLOTS = [-4, 0, 4]

# neutralisation MIM left of the column, base resistor right of it, in the frame of half a
MIM_GAP = 2.0
MIM_Y = 1.0
RESISTOR_X = 14.0

VIA_PITCH = 0.5
VIA_MARGIN = 0.05


class Half:
    """Drawing steps through one transformation, so that half b is drawn as half a."""

    def __init__(self, layout, cell, trans, names):
        self.layout, self.cell, self.trans, self.names = layout, cell, trans, names

    def rect(self, x1, y1, x2, y2):
        return pya.DBox(x1, y1, x2, y2).transformed(self.trans)

    def box(self, name, x1, y1, x2, y2):
        shape = self.rect(x1, y1, x2, y2)
        kit.box(self.cell, self.layout, name, shape.left, shape.bottom, shape.right, shape.top)

    def wire(self, name, x1, y1, x2, y2, width):
        """A straight wire between two points, either horizontal or vertical."""
        half = width / 2
        self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def place(self, device, params, x, y):
        pcell = self.layout.create_cell(device, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), self.trans * pya.DCplxTrans(1, 0, False, x, y)))

    def vias(self, via, x1, y1, x2, y2):
        """Fill a box with a centred array of vias, at least one."""
        shape = self.rect(x1, y1, x2, y2)
        columns = max(1, int((shape.width() - 2 * VIA_MARGIN - kit.VIA_SIZE) / VIA_PITCH + 1e-6) + 1)
        rows = max(1, int((shape.height() - 2 * VIA_MARGIN - kit.VIA_SIZE) / VIA_PITCH + 1e-6) + 1)
        left = shape.center().x - (columns - 1) * VIA_PITCH / 2 - kit.VIA_SIZE / 2
        bottom = shape.center().y - (rows - 1) * VIA_PITCH / 2 - kit.VIA_SIZE / 2
        for column in range(columns):
            for row in range(rows):
                x = round(left + column * VIA_PITCH, 3)
                y = round(bottom + row * VIA_PITCH, 3)
                kit.box(self.cell, self.layout, via, x, y, x + kit.VIA_SIZE, y + kit.VIA_SIZE)

    def stack(self, x, y, bottom, top, width=0.4, height=0.4):
        """Via arrays from metal `bottom` to metal `top`, each metal padded to width by height."""
        first, last = kit.METALS.index(bottom), kit.METALS.index(top)
        x1, y1, x2, y2 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
        for level in range(first, last):
            self.vias(kit.VIAS[level], x1, y1, x2, y2)
        for level in range(first, last + 1):
            self.box(kit.METALS[level], x1, y1, x2, y2)

    def label(self, metal, text, x1, y1, x2, y2):
        shape = self.rect(x1, y1, x2, y2)
        kit.label(self.cell, self.layout, metal, text, shape.left, shape.bottom, shape.right, shape.top)


def read_emitters(path):
    """Return Nx of every npn13G2 instance of the schematic."""
    emitters = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower().startswith("x") and "npn13g2" in line.lower():
                match = re.search(r"\bNx=(\d+)", line, re.IGNORECASE)
                if not match:
                    raise SystemExit(f"error: no Nx for {words[0]} in {path}")
                emitters[words[0].lower()] = int(match.group(1))
    return emitters


def draw():
    layout, top = kit.new_layout("driver")
    sizes = kit.read_sizes(SCHEMATIC)
    emitters = read_emitters(SCHEMATIC)

    # check the schematic against the column
    own = sorted(SLOTS)
    other = [name.replace("xqa", "xqb") for name in own]
    if sorted(emitters) != sorted(own + other):
        raise SystemExit(f"error: the column holds {own + other}, the schematic {sorted(emitters)}")
    nx = emitters[own[0]]
    if set(emitters.values()) != {nx}:
        raise SystemExit(f"error: the column needs one emitter count, the schematic has {emitters}")
    if abs(EMITTER_X - 1.85 * (nx - 1) / 2) > 1e-6:
        raise SystemExit(f"error: the buses are placed for Nx = 9, the schematic has Nx = {nx}")

    centre = Half(layout, top, pya.DCplxTrans(), {})
    halves = [
        Half(layout, top, pya.DCplxTrans(), {"col": "col_a", "base": "base_a"}),
        Half(layout, top, pya.DCplxTrans(1, 180, False, 0, 0), {"col": "col_b", "base": "base_b"}),
    ]
    column_top = max(DUMMY_SLOTS) * PITCH + DEVICE_TOP
    mim_side = sizes["xcn_a"]["w"]
    resistor = sizes["xrba"]

    # devices, dummies and buses of both halves
    for half in halves:
        draw_devices(half, nx, mim_side)
        draw_resistor(half, resistor)
        draw_mim(half, mim_side)

    # centre dummy, drawn once
    draw_device(centre, nx, CENTRE_DUMMY * PITCH, GROUND_BUSES[0], GROUND_BUSES[-1])

    # ground buses over the whole column
    for x in GROUND_BUSES:
        centre.wire("Metal3", x, -column_top, x, column_top, BUS_WIDTH)

    # tie the substrate and strap it to the ground buses
    for x in (-TIE_X, TIE_X):
        length = 2 * column_top - 1.0
        centre.place("ptap1", {"w": f"{TIE_WIDTH}u", "l": f"{length:.2f}u"}, x - TIE_WIDTH / 2, -column_top + 0.5)
    for slot in GROUND_STRAP_SLOTS:
        y = slot * PITCH
        centre.wire("Metal4", -TIE_X, y, TIE_X, y, STRAP_WIDTH)
        for x in (-TIE_X, TIE_X):
            centre.stack(x, y, "Metal1", "Metal4")
        for x in GROUND_BUSES:
            centre.stack(x, y, "Metal3", "Metal4", width=BUS_WIDTH)
    centre.label("Metal3", "gnd", GROUND_BUSES[1] - BUS_WIDTH / 2, column_top - 1.0,
                 GROUND_BUSES[1] + BUS_WIDTH / 2, column_top)

    kit.write(layout, top, OUTPUT)


def draw_device(half, nx, y, collector_x, base_x):
    """One npn13G2 with its collector, base and emitter dropped onto the buses at collector_x, base_x and ground."""
    half.place("npn13G2", {"Nx": nx}, -EMITTER_X, y)
    half.stack(collector_x, y + COLLECTOR_Y, "Metal1", "Metal3", width=PAD_WIDTH)
    half.stack(base_x, y + BASE_Y, "Metal1", "Metal3", width=PAD_WIDTH, height=0.2)
    for x in GROUND_BUSES:
        half.stack(x, y, "Metal2", "Metal3", width=BUS_WIDTH, height=1.2)


def draw_devices(half, nx, mim_side):
    """Devices and dummies of one half, and its collector and base buses."""
    for slot in SLOTS.values():
        draw_device(half, nx, slot * PITCH, COLLECTOR_BUS, BASE_BUS)
    for slot in DUMMY_SLOTS:
        draw_device(half, nx, slot * PITCH, GROUND_BUSES[0], GROUND_BUSES[-1])

    # collector bus over its own devices, port at its upper end
    low = min(SLOTS.values()) * PITCH + COLLECTOR_Y - 0.2
    high = max(SLOTS.values()) * PITCH + COLLECTOR_Y + 0.2
    half.wire("Metal3", COLLECTOR_BUS, low, COLLECTOR_BUS, high, BUS_WIDTH)
    half.label("Metal3", half.names["col"], COLLECTOR_BUS - BUS_WIDTH / 2, high - 1.0,
               COLLECTOR_BUS + BUS_WIDTH / 2, high)

    # base bus over its own devices and down to the resistor's strap
    # The other half's MIM strap lands on it at -(MIM_Y + side - 0.8), inside this span.
    low = min(SLOTS.values()) * PITCH + BASE_Y - 0.1
    high = max(SLOTS.values()) * PITCH + BASE_Y + 0.1
    if not low < -(MIM_Y + mim_side - 0.8) < high:
        raise SystemExit("error: the other half's MIM strap misses the base bus")
    half.wire("Metal3", BASE_BUS, low, BASE_BUS, high, BUS_WIDTH)


def draw_resistor(half, size):
    """Base resistor right of the column, level with the lowest device's base strip."""
    width = size["w"]
    strip_y = min(SLOTS.values()) * PITCH + BASE_Y
    half.place("rsil", {"w": f"{width}u", "l": f"{size['l']}u"}, RESISTOR_X, strip_y + 0.2)

    # lower strip up to Metal4 along its length, strapped to the base bus
    x1, x2 = RESISTOR_X + 0.1, RESISTOR_X + width - 0.1
    for via in kit.VIAS[:3]:
        half.vias(via, x1, strip_y - 0.13, x2, strip_y + 0.13)
    for metal in ("Metal2", "Metal3"):
        half.box(metal, x1, strip_y - 0.13, x2, strip_y + 0.13)
    half.wire("Metal4", BASE_BUS, strip_y, x2, strip_y, STRAP_WIDTH)
    half.stack(BASE_BUS, strip_y, "Metal3", "Metal4", width=PAD_WIDTH, height=STRAP_WIDTH)

    # upper strip is the port
    port_y = strip_y + 0.2 + size["l"] + 0.2
    half.label("Metal1", half.names["base"], RESISTOR_X + 0.02, port_y - 0.13,
               RESISTOR_X + width - 0.02, port_y + 0.13)


def draw_mim(half, side):
    """Neutralisation MIM left of the column, top plate to this half's collector, bottom plate to the other base."""
    inner_x = -TIE_X - TIE_WIDTH / 2 - MIM_GAP
    outer_x = inner_x - side
    half.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, outer_x, MIM_Y)

    # top plate out to a Metal5 island beyond the outer edge
    # Every via of this path and of the bottom plate's is an array, because series resistance in
    # the neutralisation path takes mu under 1 (26 ohm did).
    island_x = outer_x - 1.9
    island_y = MIM_Y + 1.3
    half.box("TopMetal1", outer_x - 3.0, MIM_Y + 0.48, inner_x - 0.48, MIM_Y + 0.48 + 1.64)
    for x in (island_x - 0.42, island_x + 0.42):
        half.box("TopVia1", x - 0.21, island_y - 0.21, x + 0.21, island_y + 0.21)
    half.stack(island_x, island_y, "Metal4", "Metal5", width=2.0, height=1.4)
    half.wire("Metal4", island_x, island_y, COLLECTOR_BUS, island_y, STRAP_WIDTH)
    half.stack(COLLECTOR_BUS, island_y, "Metal3", "Metal4", width=PAD_WIDTH, height=STRAP_WIDTH)

    # bottom plate through a row of vias in its inner margin, above the top plate's strap
    plate_x = inner_x + 0.3
    plate_low, plate_high = island_y + STRAP_WIDTH / 2 + 0.6, MIM_Y + side - 0.3
    half.vias("Via4", plate_x - 0.2, plate_low, plate_x + 0.2, plate_high)
    half.box("Metal4", plate_x - 0.2, plate_low, plate_x + 0.2, plate_high)
    plate_y = MIM_Y + side - 0.8
    half.wire("Metal4", plate_x, plate_y, -BASE_BUS, plate_y, STRAP_WIDTH)
    half.stack(-BASE_BUS, plate_y, "Metal3", "Metal4", width=PAD_WIDTH, height=STRAP_WIDTH)


try:
    draw()
except BaseException as error:  # klayout -zz exits 0 on SystemExit, so every error ends here
    message = str(error) if str(error).startswith("error") else f"error: {error!r}"
    print(f"driver.py: {message}", file=sys.stderr, flush=True)
    os._exit(1)
