"""Small PNG of a drawn block, with the kit's layer colours.

    python3 layout/plot.py build/layout/ea.gds doc/layout_ea.png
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"plot: no layout at {args.gds}", file=sys.stderr)
        return 1
    if not os.path.isfile(PROPERTIES):
        print(f"plot: no layer properties at {PROPERTIES}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
        layer.dither_pattern = 5
        layer.width = 1
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    print(f"plot: {args.png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
