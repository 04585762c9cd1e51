"""Render the feedback array's GDS, as `make layout` writes it, to a PNG.

    $PYTHON_EXE doc/layout_plot.py [build/layout/feedback_array.gds] [doc/img/layout.png]
"""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/feedback_array.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/layout.png"
if not os.path.exists(gds):
    sys.exit(f"{gds} is missing: run make layout")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 560)
