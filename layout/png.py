# Layout picture of one block

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDTH = 800

# hidden layers (PCell markers and text)
HIDDEN = {(63, 0), (52, 0), (40, 0), (111, 0), (128, 0)}


def main():
    # read the cell name from the command line or from -rd cell=NAME
    name = globals().get("cell") or (sys.argv[-1] if len(sys.argv) > 1 else "")
    # make layout runs every script here, so a run without a cell draws nothing
    if not name or name.endswith(".py"):
        print("png.py: no cell given (klayout -zz -r layout/png.py -rd cell=CELL), nothing drawn")
        return
    source = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    target = os.path.join(ROOT, "doc", f"{name}_layout.png")

    view = pya.LayoutView()
    view.load_layout(source, False)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if (props.source_layer, props.source_datatype) in HIDDEN or props.source_datatype in (2, 25):
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()

    # fit the cell and keep its aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(100, int(WIDTH * box.height() / box.width()) + 40)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(target, WIDTH, height)
    print(f"wrote {target}: {WIDTH} x {height}")


main()
