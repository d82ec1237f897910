#!/usr/bin/env python3
"""Render a GDS to a small PNG with the kit's layer colours: plot.py GDS PNG [width_px]."""

import os
import sys

import klayout.lay as lay

# drawing layers only; the implant, marker and text layers hide the devices at this scale
SHOWN = {1, 5, 8, 10, 30, 50, 67, 126, 36, 31, 14, 28, 128}


def main(gds, png, width=900):
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = props.source_layer in SHOWN and props.source_datatype == 0
        view.set_layer_properties(layer, props)
        layer.next()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
