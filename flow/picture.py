#!/usr/bin/env python3
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {                      # layer: fill colour, the last drawn on top
    (64, 20): 0xd8d8d8,        # nwell rows
    (67, 20): 0xbfa0d0,        # li1 inside the cells
    (68, 20): 0x3f7fbf,        # met1
    (69, 20): 0xbf3f7f,        # met2
    (70, 20): 0x7fbf3f,        # met3
    (71, 20): 0xbf8f3f,        # met4 straps and routes
    (72, 20): 0x5f5f5f,        # met5 straps
}

source = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/dromu_ctrl/base/6_final.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/dromu_ctrl.png"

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
    properties.dither_pattern = 0 if layer in (64, 72) else 5
    view.insert_layer(view.end_layers(), properties)

view.max_hier()
view.zoom_fit()
width = 600
box = layout.top_cell().dbbox()
height = int(width * box.height() / box.width())
view.save_image_with_options(target, width, height, 0, 1, 0, db.DBox(), False)
print(f"{box.width():.2f} x {box.height():.2f} um")
