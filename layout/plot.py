"""Draws a layout (GDS) to a PNG with the PDK's layer colours: plot.py GDS PNG [WIDTH HEIGHT]."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/zh_ota.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/zh_ota_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
width, height = (int(size) for size in sys.argv[3:5]) if len(sys.argv) > 4 else (900, 1140)
view.save_image(png, width, height)
