#!/usr/bin/env python3
# kpm_maxcore cell view from its GDS, in the kit's layer colours
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/kpm_maxcore.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/kpm_maxcore.png"
WIDTH = 640

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# implants and the contact marker hide the devices at this scale
hidden = {(93, 44), (94, 20), (95, 20)}
layer = view.begin_layers()
while not layer.at_end():
    if (layer.current().source_layer, layer.current().source_datatype) in hidden:
        props = layer.current().dup()
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(2, 2))
view.save_image(png, WIDTH, round(WIDTH * (box.height() + 4) / (box.width() + 4)))
