"""Picture of the drawn array for the documentation: $PYTHON_EXE layout/array_png.py [GDS] [PNG].

Three copies of the array side by side, each with its own layers: the bottom-plate tracks among
the Metal4 shield strips, the top plates with their TopMetal1 rings, fingers
and buses, and the TopMetal2 plane with its TopVia2 ties.
"""

import sys

import klayout.db as db
import klayout.lay as lay

PANELS = [
    ("Metal4 tracks and shield strips under the units", [((50, 0), "#2060c0", 1), ((36, 0), "#909090", 1)]),
    ("MIM, TopMetal1 rings, fingers and buses", [((36, 0), "#909090", 0), ((126, 0), "#c03030", 1)]),
    ("TopMetal2 plane and TopVia2", [((134, 0), "#30a060", 0), ((133, 0), "#202020", 0)]),
]


def main(argv):
    gds = argv[0] if argv else "build/layout/array.gds"
    png = argv[1] if len(argv) > 1 else "doc/array_layout.png"
    source = db.Layout()
    source.read(gds)
    top = source.top_cell()
    box = top.dbbox()
    step = box.width() * 1.08

    picture = db.Layout()
    picture.dbu = source.dbu
    cell = picture.create_cell("panels")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    layers = []
    for index, (title, shown) in enumerate(PANELS):
        shift = db.DCplxTrans(index * step, 0)
        for number, ((layer, datatype), colour, pattern) in enumerate(shown):
            target = picture.layer(1000 + 10 * index + number, 0)
            region = db.Region(top.begin_shapes_rec(source.layer(layer, datatype)))
            cell.shapes(target).insert(region.merged().transformed(shift.to_itrans(picture.dbu)))
            layers.append((target, colour, pattern))
        label = picture.layer(2000 + index, 0)
        cell.shapes(label).insert(db.DText(title, db.DTrans(index * step + box.left, box.top + 4)))
        layers.append((label, "#000000", 0))

    view.show_layout(picture, False)
    for target, colour, pattern in layers:
        node = lay.LayerPropertiesNode()
        node.source = f"{picture.get_info(target).layer}/0@1"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1500, 420)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
