#!/usr/bin/env python3
"""Render a drawn cell to PNG with the kit's layer colours: plot_layout.py GDS CELL PNG [WIDTH_PX]."""
import os
import sys

import klayout.lay as lay

# layers worth seeing in a picture of the core; the rest of the kit's list is hidden
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}


def main():
    gds, name, png = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 1200

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.cellview(index).set_cell_name(name)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()

    box = view.cellview(index).cell.dbbox().enlarged(0.2, 0.2)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
