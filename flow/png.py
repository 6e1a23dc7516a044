"""Picture of the routed controller."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sar_ctrl" / "base" / "6_final.gds"
TARGET = ROOT / "doc" / "sar_ctrl_layout.png"
WIDTH = 800

# pin and label datatypes, drawn over the routing
HIDDEN_DATATYPES = {2, 25}


def main():
    if not GDS.is_file():
        print(f"no routed block at {GDS}, run flow/run.sh first")
        return 1

    # Load the routed block with the kit's colours
    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), False)
    properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Hide pins and labels
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if props.source_datatype in HIDDEN_DATATYPES:
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()

    # Fit the die and keep its aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(str(TARGET), WIDTH, height)
    print(f"wrote {TARGET}: {WIDTH} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
