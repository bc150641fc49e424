#!/usr/bin/env python3
# Renders build/layout/core.gds as a small PNG for the datasheet
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
GDS = os.path.join(ROOT, "build/layout/core.gds")
PNG = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "layout/core_layout.png")
WIDTH = 360

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
view.max_hier()

# The MIM array covers the transistors: draw it as an outline and hide the plates' metals.
OVER = {36: "outline", 67: None, 125: None, 126: None, 129: None}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if props.source_layer in OVER:
        if OVER[props.source_layer] is None:
            props.visible = False
        else:
            props.dither_pattern = 1
            props.width = 2
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(PNG, WIDTH, round(WIDTH * box.height() / box.width()))
print(f"wrote {os.path.relpath(PNG, ROOT)}, {box.width():.1f} x {box.height():.1f} um")
