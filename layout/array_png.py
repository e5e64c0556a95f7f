"""Picture of the drawn array for the documentation: $PYTHON_EXE layout/array_png.py [GDS] [PNG]."""

import os
import sys

import klayout.lay as lay

# TopMetal1, the cap, Metal5 plates and shield, Metal4 tracks
SHOWN = {(126, 0), (36, 0), (67, 0), (66, 0)}


def main(argv):
    gds = argv[0] if argv else "build/layout/array.gds"
    png = argv[1] if len(argv) > 1 else "doc/array_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()
    view.save_image(png, 900, 720)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
