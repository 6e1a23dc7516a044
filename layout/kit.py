# Kit layers and small drawing steps

import os
import re
import sys

import pya

PDK_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(PDK_KLAYOUT, "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
VIA_SIZE = 0.19


def new_layout(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, layout, device, params, x, y, mirror=False):
    pcell = layout.create_cell(device, "SG13_dev", params)
    trans = pya.DCplxTrans(1, 180 if mirror else 0, mirror, x, y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
    return pcell


def via_stack(cell, layout, x, y, bottom, top, pad=(0.40, 0.40)):
    """Stack single vias from metal `bottom` to metal `top` at (x, y), each with a pad.

    The default pad meets the minimum metal area (0.144 um2) with room for the endcap.
    """
    first, last = METALS.index(bottom), METALS.index(top)
    half = VIA_SIZE / 2
    width, height = pad
    for level in range(first, last):
        box(cell, layout, VIAS[level], x - half, y - half, x + half, y + half)
    for level in range(first, last + 1):
        box(cell, layout, METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layout, metal, text, x1, y1, x2, y2):
    """Draw a pin shape and its text on one metal of the top cell."""
    number, _ = LAYERS[metal]
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def schematic_size(path, instance, key):
    """Read one size of one instance from a block's SPICE subcircuit, in um."""
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == instance.lower():
                match = re.search(rf"\b{key}=([0-9.]+)u", line)
                if match:
                    return float(match.group(1))
    raise SystemExit(f"error: no {key} for {instance} in {path}")


def read_sizes(path):
    """Read w, l, ng and b of every instance of a block's SPICE subcircuit, in um and counts."""
    sizes = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower().startswith("x"):
                values = dict(re.findall(r"\b(w|l|ng|b)=([0-9.]+)u?", line))
                sizes[words[0].lower()] = {key: float(value) for key, value in values.items()}
    return sizes


def write(layout, cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}: {cell.name} {cell.dbbox()}")
