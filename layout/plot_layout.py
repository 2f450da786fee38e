#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 760
HEIGHT = 800
# implants, markers and the texts of labels only clutter a small picture
HIDDEN = {(81, 4), (93, 44), (94, 20), (125, 44), (235, 4), (65, 44), (66, 44), (64, 16), (67, 5), (68, 5), (69, 5),
          (70, 5), (71, 5), (68, 16), (69, 16), (70, 16), (71, 16), (72, 16)}


def main(gds, png):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise SystemExit(f"plot_layout: no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    colours = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if colours.is_file():
        view.load_layer_props(str(colours))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layers.next()
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH, HEIGHT, 0, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
