"""Render a GDS file to a PNG with the kit's layer colours, drawing layers only.

usage: $PYTHON_EXE tools/layout_png.py build/layout/biquad.gds doc/biquad_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# nwell, diffusion, poly, li, met1 to met4, capm
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def render(gds, png, width=1400):
    if not os.path.isfile(gds):
        raise SystemExit(f"error: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        visible = (properties.source_layer, properties.source_datatype) in SHOWN
        properties.visible = visible
        properties.transparent = False
        shown += visible
        view.set_layer_properties(layers, properties)
        layers.next()
    if shown == 0:
        raise SystemExit("error: the layer properties name none of the drawing layers")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    render(sys.argv[1], sys.argv[2])
