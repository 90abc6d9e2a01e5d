#!/usr/bin/env python3
"""Render the drawn core into a small PNG for doc/layout.md."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# nwell, dnwell, diff, tap, poly, li, met1 to met4 and the MIM layer, as (layer, datatype)
SHOWN = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/core.gds")
    parser.add_argument("-o", "--output", default="doc/layout.png")
    parser.add_argument("--height", type=int, default=1100, help="image height in pixels")
    args = parser.parse_args()

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}, run make layout first")
    if not os.path.isfile(properties):
        sys.exit(f"no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()

    top = view.active_cellview().layout().top_cell()
    box = top.dbbox().enlarged(5.0, 5.0)
    view.zoom_box(box)
    width = round(args.height * box.width() / box.height())
    view.save_image_with_options(args.output, width, args.height, 0, 0, 0, box, False)
    print(f"{args.output}: {width} x {args.height} pixels, {os.path.getsize(args.output) // 1024} kB")


if __name__ == "__main__":
    main()
