import os
import sys

import klayout.lay as lay

WIDTH = 900
WIDE = 1800  # for a long strip, whose devices would be a few pixels high at WIDTH


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    width = WIDE if box.width() > 3 * box.height() else WIDTH
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    plot(sys.argv[1], sys.argv[2])
