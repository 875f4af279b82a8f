# ---------------------------------------------------------------------------
# olibuf_png.py  Generated layout pictures for doc/layout_CELL.png
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/olibuf_png.py -rd cells="olibuf_pass ..."

import os

import pya

CELLS = cells.split() if "cells" in globals() else ["olibuf_pass", "olibuf_outstage", "olibuf_r2rdet"]
PROPS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIDE = 800

for name in CELLS:
    gds = f"build/layout/{name}.gds"
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = SIDE / max(box.width(), box.height())
    width = max(200, int(box.width() * scale))
    height = max(200, int(box.height() * scale))
    view.save_image(f"doc/layout_{name}.png", width, height)
    print(f"doc/layout_{name}.png {width}x{height}")
