#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py  draws the built core's GDS as a small PNG
# ---------------------------------------------------------------------------
"""Usage: layout_png.py GDS PNG. Run with a Python that has the klayout module ($PYTHON_EXE)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900

# Nwell, diffusion, poly, li1, met1..met4 and MIM, in the kit's own colours
LAYERS = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(props)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in LAYERS
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
