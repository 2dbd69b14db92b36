#!/usr/bin/env python3
"""Bandgap core layout plot"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers shown, as GDS layer and datatype: n-well, diffusion and tap, poly, local interconnect,
# metal 1 to 4 with their vias, and the MIM top plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (89, 44)}


def main(gds, output):
    # read the layout and its top cell
    print(f"plot_layout: reading {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    print(f"plot_layout: {top.name} is {box.width():.1f} x {box.height():.1f} um")

    # show the kit's colours for the layers that carry the design
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.max_hier()
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        properties.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.active_cellview_index = index
    view.zoom_fit()

    # write a small image
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), 900, 810, 0, 0, 0, db.DBox(), False)
    size = output.stat().st_size
    print(f"plot_layout: wrote {output} ({size / 1024:.0f} kB)")
    if size > 200 * 1024:
        print("plot_layout: the image is over 200 kB")
        return 1
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:] or ["build/layout/bgr_core.gds", "doc/bgr_core_layout.png"]
    if len(arguments) != 2:
        print("usage: plot_layout.py LAYOUT.gds IMAGE.png")
        sys.exit(2)
    sys.exit(main(Path(arguments[0]), Path(arguments[1])))
