"""Writes a PNG of the drawn core (make core-png): the built GDS, all levels, the kit's layer colours.

    $PYTHON_EXE layout/png.py build/layout/core.gds doc/core_layout.png [WIDTH_PX]
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 440

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(lyp)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = max(1, round(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"png.py: generated {png} ({width} x {height} px) from {gds}")
