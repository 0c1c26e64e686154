"""A PNG of the drawn gic core: python layout/plot.py build/layout/gic.gds doc/gic_layout.png
Run with the Python that has KLayout's module ($PYTHON_EXE); colours from the kit's layer file."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers worth seeing at this scale: wells, diffusion, poly, metals 1 to 5, MIM plates
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (97, 44)}


def main(gds, png, width=1800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
