# Power stage layout picture
# Generates doc/power_stage_layout.png from the GDS (make plot).

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = (1, 5, 8, 10, 30, 31, 36, 50, 67, 126, 134)  # Activ, GatPoly, Metal1 to TopMetal2, NWell, MIM


def main():
    gds, png = sys.argv[1], sys.argv[2]
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)

    # Keep the drawing layers that show the floor plan, and draw them without their texts.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_layer in SHOWN and node.source_datatype == 0
        layers.next()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's aspect ratio.
    box = view.active_cellview().cell.dbbox()
    height = 1000
    width = int(height * box.width() / box.height()) + 1
    view.save_image(png, width, height)
    print(f"plot: wrote {png} ({width} x {height}, {os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
