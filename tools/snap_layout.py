"""Render a GDS to a PNG with the kit's layer colours (doc/layout_core.png)."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: snap_layout.py LAYOUT.gds IMAGE.png WIDTH")
    gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, width)


if __name__ == "__main__":
    main()
