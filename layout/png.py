#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# png.py  picture of a built layout
#-------------------------------------------------------------------------------
# needs KLayout's Python ($PYTHON_EXE)
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [   # GDS layer/datatype, colour, drawn over the previous ones
    ("64/20", "#c8e6c9"),   # nwell
    ("65/20", "#a5d6a7"),   # diffusion
    ("65/44", "#66bb6a"),   # tap
    ("66/20", "#ef5350"),   # poly
    ("67/20", "#9575cd"),   # li
    ("68/20", "#42a5f5"),   # metal1
    ("69/20", "#ffb300"),   # metal2
    ("70/20", "#8d6e63"),   # metal3
    ("89/44", "#f48fb1"),   # MIM top plate
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for spec, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = spec
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
