#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py  small PNG of the drawn core
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, pixels=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)
    print(f"{png}: drawn from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
