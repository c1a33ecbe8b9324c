"""Render a GDS layout to PNG with KLayout and the PDK's layer colours.

Usage: $PYTHON_EXE layout/render.py build/layout/delay_cell.gds doc/delay_cell_layout.png
"""
import os
import sys

import klayout.lay as lay

# Marker, implant and boundary layers hide the devices at this scale
HIDDEN = {(81, 4), (93, 44), (94, 20), (95, 20), (125, 44), (235, 4), (236, 0)}


def render(gds, png, scale=50, largest=1600):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(pdk_root, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    # width from the cell size, capped for wide cells
    width = min(largest, int(scale * box.width()))
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds OUTPUT.png")
    render(sys.argv[1], sys.argv[2])
