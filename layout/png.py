# ----------------------------------------------------------------
# png.py : small picture of a drawn cell for the docs
# ----------------------------------------------------------------
import os
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=800):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                       "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py CELL.gds CELL.png")
    main(sys.argv[1], sys.argv[2])
