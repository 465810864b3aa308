#!/usr/bin/env python3
"""Draws build/gds/cmp_core.gds as doc/cmp_core.png with the kit's layer colours (KLayout's LayoutView, no window)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS, PNG = "build/gds/cmp_core.gds", "doc/cmp_core.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (14, 0), (128, 0), (10, 25)}  # no implants' clutter but pSD

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
width = int(sys.argv[1]) if len(sys.argv) > 1 else 1000
view.save_image(PNG, width, int(width * box.height() / box.width()))
print(f"wrote {PNG}: {os.path.getsize(PNG) // 1024} kB")
