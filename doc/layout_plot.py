"""Render the feedback arrays' GDS, as `make layout` writes them, to PNG.

Generator of doc/img/layout.png (feedback_array) and doc/img/layout_wide.png
(feedback_array_wide). Each PNG names this script and its GDS in a text chunk.

    $PYTHON_EXE doc/layout_plot.py
    $PYTHON_EXE doc/layout_plot.py build/layout/feedback_array.gds doc/img/layout.png
"""

import os
import sys

import klayout.lay as lay
from PIL import Image, PngImagePlugin

PLOTS = [("build/layout/feedback_array.gds", "doc/img/layout.png", 900, 560),
         ("build/layout/feedback_array_wide.gds", "doc/img/layout_wide.png", 560, 320)]


def render(gds, png, width, height):
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)

    image = Image.open(png)
    info = PngImagePlugin.PngInfo()
    for key, value in image.info.items():
        if isinstance(value, str):
            info.add_text(key, value)
    info.add_text("Software", f"doc/layout_plot.py from {gds}")
    image.save(png, pnginfo=info)


if len(sys.argv) == 3:
    render(sys.argv[1], sys.argv[2], 900, 560)
elif len(sys.argv) == 1:
    for plot in PLOTS:
        render(*plot)
else:
    sys.exit(__doc__)
