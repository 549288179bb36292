# $PYTHON_EXE doc/dbg_core_layout.py build/layout/dbg_core.gds doc/dbg_core_layout.png
import os
import sys

import klayout.lay as lay

WIDTH = 800

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.load_layout(gds, os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"), True)
view.max_hier()

# implants and markers hide the devices under them
hidden = {(14, 0), (28, 0), (52, 0), (63, 0), (111, 0), (26, 0), (7, 21), (51, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

box = view.active_cellview().cell.dbbox()
view.zoom_fit()
view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
