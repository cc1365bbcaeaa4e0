"""Draws a GDS as a small PNG with the kit's layer colours (run with $PYTHON_EXE):

    $PYTHON_EXE tools/layout_png.py build/layout/vistaglimiter.gds doc/layout.png
"""
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    raise SystemExit(__doc__)
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    raise SystemExit(f"layout_png: no {gds}")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
for layer in view.each_layer():   # device names and thermal markers only clutter the picture
    if layer.source_layer in (63, 51, 52):
        layer.visible = False
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 420)
