#!/usr/bin/env python3
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {                      # layer: fill colour, the last drawn on top
    (69, 20): 0x3f7fbf,        # met2 tracks
    (70, 20): 0x7fbf3f,        # met3 plates and buses
    (89, 44): 0xbf8f3f,        # capm
    (71, 20): 0xbf3f7f,        # met4 top plate
}

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cap_array.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/cap_array.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
index = view.load_layout(source, True)
layout = view.cellview(index).layout()

view.clear_layers()
for (layer, datatype), colour in SHOWN.items():
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5 if layer == 89 else 0
    view.insert_layer(view.end_layers(), properties)

view.max_hier()
view.zoom_fit()
width = 800
box = layout.top_cell().dbbox()
height = int(width * box.height() / box.width())
view.save_image_with_options(target, width, height, 0, 1, 0, db.DBox(), False)
print(f"{box.width():.2f} x {box.height():.2f} um")
