#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0)}


def snapshot(gds, cell, box, path, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()

    # only the drawn layers, not the kit's markers and text
    for properties in view.each_layer():
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(path, width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw PNG views of the bit cell and a corner of the array.")
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "gds", "array.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"error: no layout file {args.gds}", file=sys.stderr)
        return 2

    snapshot(args.gds, "bitcell", db.DBox(-0.4, -0.4, 4.7, 3.45), os.path.join(args.out, "layout_cell.png"), 700)
    snapshot(args.gds, "array", db.DBox(-1.0, -0.5, 14.0, 11.0), os.path.join(args.out, "layout_corner.png"), 900)
    return 0


if __name__ == "__main__":
    sys.exit(main())
