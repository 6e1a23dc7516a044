# Tripler core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "tripler_core.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "tripler_core.gds")

# column of ten npn13G2, dummies at both ends, halves in ABBA BAAB order
ORDER = ["dummy", "a", "b", "b", "a", "b", "a", "a", "b", "dummy"]
PITCH = 7.6
NX = 8

# device strips relative to the PCell origin
COLLECTOR_Y = 1.24
BASE_Y = -1.14
DEVICE_BOTTOM = -3.33
DEVICE_TOP = 3.78

# vertical Metal3 buses between emitter fingers, mirrored about the middle one
# Each half's collector sits next to its own base and ground, so the wiring adds the
# same capacitance to both halves.
BUS = {"col_a": 2.775, "base_a": 4.625, "base_b": 8.325, "col_b": 10.175}
GROUND_BUSES = [0.925, 6.475, 12.025]
BUS_WIDTH = 0.8

# substrate ties either side of the column
TIE_X = [-4.6, 17.6]
TIE_WIDTH = 1.0
STRAP_WIDTH = 0.5


def draw():
    layout, top = kit.new_layout("tripler_core")
    column_top = (len(ORDER) - 1) * PITCH + DEVICE_TOP
    column_bottom = DEVICE_BOTTOM

    # place the devices
    for index, half in enumerate(ORDER):
        y = index * PITCH
        kit.place(top, layout, "npn13G2", {"Nx": NX}, 0, y)
        if half == "dummy":
            collector_x, base_x = GROUND_BUSES[0], GROUND_BUSES[2]
        else:
            collector_x, base_x = BUS[f"col_{half}"], BUS[f"base_{half}"]
        kit.via_stack(top, layout, collector_x, y + COLLECTOR_Y, "Metal1", "Metal3")
        kit.via_stack(top, layout, base_x, y + BASE_Y, "Metal1", "Metal3", pad=(0.76, 0.20))
        for ground_x in GROUND_BUSES:
            for offset in (-0.3, 0.3):
                kit.via_stack(top, layout, ground_x, y + offset, "Metal2", "Metal3")

    # run the buses
    for x in list(BUS.values()) + GROUND_BUSES:
        kit.box(top, layout, "Metal3", x - BUS_WIDTH / 2, column_bottom, x + BUS_WIDTH / 2, column_top)

    # tie the substrate
    for x in TIE_X:
        tie_bottom = column_bottom + 0.5
        kit.place(top, layout, "ptap1", {"w": f"{TIE_WIDTH}u", "l": f"{column_top - column_bottom - 1.0:.2f}u"},
                  x - TIE_WIDTH / 2, tie_bottom)
    for y in (0.0, 1.5 * PITCH, (len(ORDER) - 1) * PITCH):
        kit.box(top, layout, "Metal4", TIE_X[0], y - STRAP_WIDTH / 2, TIE_X[1], y + STRAP_WIDTH / 2)
        for x in TIE_X:
            kit.via_stack(top, layout, x, y, "Metal1", "Metal4")
        for x in GROUND_BUSES:
            kit.via_stack(top, layout, x, y, "Metal3", "Metal4")

    # neutralisation capacitors, each beside the other half's buses
    # Their straps cross the column, so the second one sits higher to keep them apart.
    side = kit.schematic_size(SCHEMATIC, "xcn_a", "w")
    mim_y = 2.5 * PITCH
    draw_mim(top, layout, side, TIE_X[1] + 4.0, 1, mim_y, BUS["col_a"], BUS["base_b"])
    draw_mim(top, layout, side, TIE_X[0] - 4.0, -1, mim_y + side + 3.0, BUS["col_b"], BUS["base_a"])

    # label the ports
    for name, x in BUS.items():
        kit.label(top, layout, "Metal3", name, x - BUS_WIDTH / 2, column_top - 1.0, x + BUS_WIDTH / 2, column_top)
    kit.label(top, layout, "Metal3", "gnd", GROUND_BUSES[1] - BUS_WIDTH / 2, column_top - 1.0,
              GROUND_BUSES[1] + BUS_WIDTH / 2, column_top)

    kit.write(layout, top, OUTPUT)


def draw_mim(top, layout, side, inner_x, direction, y, top_bus_x, bottom_bus_x):
    """Draw one MIM from its edge nearest the column, outwards in `direction` (+1 or -1)."""
    def outward(distance):
        return inner_x + direction * distance

    kit.place(top, layout, "cmim", {"w": f"{side}u", "l": f"{side}u"}, min(inner_x, outward(side)), y)

    # top plate out to a Metal5 island beyond the outer edge
    island_x = outward(side + 1.6)
    island_y = y + 1.3
    kit.box(top, layout, "TopMetal1", outward(0.48), y + 0.48, outward(side + 2.5), y + 0.48 + 1.64)
    kit.box(top, layout, "Metal5", island_x - 0.7, island_y - 0.7, island_x + 0.7, island_y + 0.7)
    kit.box(top, layout, "TopVia1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    kit.via_stack(top, layout, island_x, island_y, "Metal4", "Metal5")
    kit.box(top, layout, "Metal4", top_bus_x, island_y - STRAP_WIDTH / 2, island_x, island_y + STRAP_WIDTH / 2)
    kit.via_stack(top, layout, top_bus_x, island_y, "Metal3", "Metal4")

    # bottom plate down through its inner margin
    plate_x = outward(-0.3)
    plate_y = y + side - 0.8
    kit.via_stack(top, layout, plate_x, plate_y, "Metal4", "Metal5")
    kit.box(top, layout, "Metal4", bottom_bus_x, plate_y - STRAP_WIDTH / 2, plate_x, plate_y + STRAP_WIDTH / 2)
    kit.via_stack(top, layout, bottom_bus_x, plate_y, "Metal3", "Metal4")


draw()
