"""Small PNG of a drawn block, with the kit's layer colours.

    python3 layout/plot.py build/layout/ea.gds doc/layout_ea.png
    python3 layout/plot.py build/layout/picorail.gds doc/layout_picorail.png --pins

With --pins the top cell's pins are drawn over the rest: TopMetal1 and TopMetal2 are shown, and
the labels on TopMetal2 are written at their places, so the picture is also the macro's pin map.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawn layers worth seeing at this scale: active, poly, metals, MIM, well
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (31, 0)}
# TopMetal1, TopMetal2 and TopMetal2's labels, for the pin map
PINS = {(126, 0), (134, 0), (134, 25)}


def drop_child_labels(layout):
    """Only the top cell's labels are pins; the blocks' own labels would hide them.

    The labels of pins along the top edge, which stand close together, are turned to run down
    into the cell from their pins.
    """
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
    edge = top.dbbox().top - 5.0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_dpos.y > edge:
                shape.text_rot = 3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    parser.add_argument("--pins", action="store_true", help="show the top metals and the pin labels")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"plot: no layout at {args.gds}", file=sys.stderr)
        return 1
    if not os.path.isfile(PROPERTIES):
        print(f"plot: no layer properties at {PROPERTIES}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    layout = db.Layout()
    layout.read(args.gds)
    if args.pins:
        drop_child_labels(layout)
    view.show_layout(layout, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    shown = SHOWN | PINS if args.pins else SHOWN
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
        layer.dither_pattern = 5
        layer.width = 1
    if args.pins:
        view.set_config("text-visible", "true")
        view.set_config("text-color", "#000000")
        view.set_config("default-text-size", "5")
        view.set_config("text-font", "1")
        view.set_config("apply-text-trans", "true")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    if args.pins:
        # room for the labels of the pins at the edges
        box = box.enlarged(db.DVector(0.07 * box.width(), 0.04 * box.height()))
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    print(f"plot: {args.png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
